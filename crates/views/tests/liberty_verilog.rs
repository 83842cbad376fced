mod liberty_cases;

use liberty_cases::{arc, constraint, delay_arc, input, latch_cell, run, scratch};
use views::liberty::{Leakage, LibCell, LibPin, PinDirection, Table, TimingSense, TimingType};
use views::{write_verilog, TablePoint};

fn model(cell: &LibCell, load: f64) -> String {
    write_verilog(cell, &TablePoint { load }, "ixbank test").unwrap_or_else(|e| panic!("{e}"))
}

fn refused(cell: &LibCell, load: f64, fragment: &str) {
    match write_verilog(cell, &TablePoint { load }, "ixbank test") {
        Ok(text) => panic!("the model was written:\n{text}"),
        Err(e) => assert!(
            e.to_string().contains(fragment),
            "{:?} does not say {fragment:?}",
            e.to_string()
        ),
    }
}

fn latch_with(change: impl FnOnce(&mut LibCell)) -> LibCell {
    let mut cell = latch_cell();
    change(&mut cell);
    cell
}

fn pin_mut<'a>(cell: &'a mut LibCell, name: &str) -> &'a mut LibPin {
    cell.pins.iter_mut().find(|p| p.name == name).unwrap()
}

// A buffer whose delay tables run over loads of 0.25 and 0.75 pF, both exact in binary,
// with the rise delay equal to the load's column number.
fn buffer() -> LibCell {
    let table = |values: [f64; 2]| Table {
        template: "DELAY_2x2".to_string(),
        index_1: vec![0.0186, 0.1],
        index_2: vec![0.25, 0.75],
        values: vec![values.to_vec(), vec![values[0] + 0.5, values[1] + 0.5]],
    };
    let mut timing = arc(
        "A",
        TimingType::Combinational,
        Some(TimingSense::PositiveUnate),
    );
    timing.cell_rise = Some(table([1.0, 2.0]));
    timing.rise_transition = Some(table([0.1, 0.2]));
    timing.cell_fall = Some(table([3.0, 4.0]));
    timing.fall_transition = Some(table([0.3, 0.4]));
    LibCell {
        name: "buffer".to_string(),
        area: 3.6,
        leakage: vec![Leakage {
            when: "A".to_string(),
            value: 20.0,
        }],
        latch: None,
        pins: vec![
            LibPin {
                name: "Y".to_string(),
                direction: PinDirection::Output,
                clock: false,
                capacitance: 0.0,
                rise_capacitance: None,
                fall_capacitance: None,
                function: Some("A".to_string()),
                three_state: None,
                max_capacitance: Some(1.0),
                max_transition: None,
                timings: vec![timing],
                powers: Vec::new(),
            },
            input("A", 0.002),
        ],
    }
}

fn path(text: &str) -> String {
    text.lines()
        .map(str::trim)
        .find(|l| l.starts_with("(A => Y)"))
        .unwrap()
        .to_string()
}

// The nearest load wins from either side, a tie goes to the lighter load, and a load
// outside the index takes the end it lies beyond.
#[test]
fn delays_are_read_at_the_nearest_load() {
    let cell = buffer();
    assert_eq!(path(&model(&cell, 0.49)), "(A => Y) = (1, 3);");
    assert_eq!(path(&model(&cell, 0.51)), "(A => Y) = (2, 4);");
    assert_eq!(path(&model(&cell, 0.5)), "(A => Y) = (1, 3);");
    assert_eq!(path(&model(&cell, 0.0)), "(A => Y) = (1, 3);");
    assert_eq!(path(&model(&cell, 5.0)), "(A => Y) = (2, 4);");
    assert!(model(&cell, 0.5)
        .lines()
        .nth(1)
        .unwrap()
        .contains("load nearest 0.5 pF"));
}

#[test]
fn table_points_that_are_not_loads_are_refused() {
    for load in [f64::NAN, f64::INFINITY, -0.001] {
        refused(&buffer(), load, "is not a finite number at or above zero");
    }
}

#[test]
fn paths_that_cannot_be_written_are_refused() {
    let mut cell = buffer();
    let y = &mut cell.pins[0].timings[0];
    y.cell_fall = None;
    y.fall_transition = None;
    refused(
        &cell,
        0.5,
        "combinational arc from A to Y: cell_fall is missing",
    );

    let mut cell = buffer();
    cell.pins[0].timings[0].cell_rise.as_mut().unwrap().values[0][0] = -0.001;
    refused(&cell, 0.25, "a path delay below zero cannot be written");
    model(&cell, 0.75);

    let cell = latch_with(|cell| {
        pin_mut(cell, "Z").timings.remove(3);
    });
    refused(&cell, 0.01, "there is no disable arc to pair with it");
    let cell = latch_with(|cell| {
        pin_mut(cell, "Z").timings.remove(2);
    });
    refused(&cell, 0.01, "there is no enable arc to pair with it");

    let cell = latch_with(|cell| {
        pin_mut(cell, "Z").timings.push(delay_arc(
            "RE",
            TimingType::Combinational,
            TimingSense::PositiveUnate,
            0.1,
            0.1,
        ));
    });
    refused(&cell, 0.01, "gives a second path from RE to Z");

    let mut cell = buffer();
    cell.pins[0].timings[0].timing_type = TimingType::RisingEdge;
    refused(&cell, 0.5, "an edge arc needs the cell's latch");

    let cell = latch_with(|cell| {
        let z = pin_mut(cell, "Z");
        let mut conditional = z.timings[1].clone();
        conditional.when = Some("D".to_string());
        z.timings.push(conditional);
    });
    refused(&cell, 0.01, "given both with and without a when");
}

#[test]
fn names_that_verilog_reserves_are_refused() {
    let mut cell = buffer();
    cell.pins[1].name = "wire".to_string();
    cell.pins[0].function = Some("wire".to_string());
    cell.pins[0].timings[0].related_pin = "wire".to_string();
    cell.leakage[0].when = "wire".to_string();
    refused(&cell, 0.5, "wire is a Verilog keyword");
    let mut cell = buffer();
    cell.name = "module".to_string();
    refused(&cell, 0.5, "module is a Verilog keyword");
    let error = write_verilog(&buffer(), &TablePoint { load: 0.5 }, "ixbank\nverilog")
        .unwrap_err()
        .to_string();
    assert!(error.contains("generating command"), "{error}");
}

#[test]
fn liberty_errors_stop_the_model() {
    let cell = latch_with(|cell| pin_mut(cell, "D").three_state = Some("RE".to_string()));
    refused(&cell, 0.01, "an input cannot be three_state");
}

// Conditional arcs become if and ifnone paths, and conditional checks use a named net,
// since &&& takes a single net in some simulators. Icarus and Yosys read the result.
#[test]
fn conditions_reach_paths_and_checks() {
    let mut cell = latch_with(|cell| {
        let z = pin_mut(cell, "Z");
        let mut conditional = z.timings[0].clone();
        conditional.when = Some("RE & !WE".to_string());
        z.timings.push(conditional);
        let d = pin_mut(cell, "D");
        d.timings[0].when = Some("RE".to_string());
        d.timings[1].when = Some("RE".to_string());
        let mut setup_only = arc("WE", TimingType::SetupRising, None);
        setup_only.rise_constraint = Some(constraint(0.02, 0.1, 0.0));
        let mut hold_only = arc("WE", TimingType::HoldRising, None);
        hold_only.fall_constraint = Some(constraint(0.03, 0.1, 0.0));
        d.timings.push(setup_only);
        d.timings.push(hold_only);
    });
    cell.name = "ix_lat_conditions".to_string();
    let text = model(&cell, 0.01);
    for line in [
        "wire when_1 = RE;",
        "ifnone (D => Z) = (0.11958, 0.09765);",
        "if (RE & ~WE) (D => Z) = (0.11958, 0.09765);",
        "$setuphold(negedge WE &&& when_1, posedge D &&& when_1, 0.06186, -0.041302);",
        "$setup(posedge D, posedge WE, 0.02186);",
        "$hold(posedge WE, negedge D, 0.03186);",
    ] {
        assert!(
            text.lines().any(|l| l.trim() == line),
            "no line {line:?} in\n{text}"
        );
    }

    let folder = scratch("iverilog-conditions");
    std::fs::write(folder.join("model.v"), &text).unwrap();
    let icarus = run(
        "iverilog",
        &["-g2012", "-o", "model.vvp", "model.v"],
        &folder,
    );
    let yosys = run("yosys", &["-q", "-p", "read_verilog model.v"], &folder);
    std::fs::remove_dir_all(&folder).unwrap();
    assert!(icarus.0, "{}\n{text}", icarus.1);
    assert!(yosys.0, "{}\n{text}", yosys.1);
}

#[test]
fn first_lines_name_the_command_and_the_cell() {
    let text = model(&latch_cell(), 0.01);
    let lines: Vec<&str> = text.lines().take(3).collect();
    assert_eq!(
        lines,
        [
            "// Written by ixbank test. Do not edit.",
            "// Model of ix_lat_x1 from its Liberty cell, timed at the first input slew and the load nearest 0.01 pF.",
            "`timescale 1ns/1ps",
        ]
    );
    assert!(text.contains("  bufif0 (Z, IQ, ~RE);\n"), "{text}");
    assert!(text.contains("    if (WE) IQ = D;\n"), "{text}");
}
