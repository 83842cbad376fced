mod liberty_cases;

use liberty_cases::{kit_liberty, latch_cell, latch_library, run, scratch, sta_read};
use views::{read_liberty_cells, write_liberty, write_verilog, TablePoint};

fn no_warning(log: &str) -> bool {
    let lower = log.to_lowercase();
    !lower.contains("warning") && !lower.contains("error")
}

// OPENSTA AND YOSYS ON THE LIBERTY

// A copy whose function names a pin the cell lacks shows that a warning is seen.
#[test]
fn opensta_reads_the_written_latch_without_a_warning() {
    let folder = scratch("sta-latch");
    let text = write_liberty(&latch_library(), "ixbank test").unwrap();
    std::fs::write(folder.join("latch.lib"), &text).unwrap();
    let (success, log) = sta_read(&folder, "latch.lib");
    let broken = text.replacen("function : \"IQ\";", "function : \"IQX\";", 1);
    std::fs::write(folder.join("broken.lib"), broken).unwrap();
    let (_, broken_log) = sta_read(&folder, "broken.lib");
    std::fs::remove_dir_all(&folder).unwrap();

    assert!(success, "{log}");
    assert!(no_warning(&log), "{log}");
    assert_eq!(log.trim(), "cell ix_lat_x1", "{log}");
    assert!(broken_log.contains("Warning"), "{broken_log}");
}

#[test]
fn yosys_reads_the_written_latch() {
    let folder = scratch("yosys-latch");
    let text = write_liberty(&latch_library(), "ixbank test").unwrap();
    std::fs::write(folder.join("latch.lib"), &text).unwrap();
    std::fs::write(folder.join("broken.lib"), &text[..text.len() / 2]).unwrap();
    let (success, log) = run(
        "yosys",
        &["-q", "-p", "read_liberty -lib latch.lib"],
        &folder,
    );
    let (broken, _) = run(
        "yosys",
        &["-q", "-p", "read_liberty -lib broken.lib"],
        &folder,
    );
    std::fs::remove_dir_all(&folder).unwrap();
    assert!(success, "{log}");
    assert!(no_warning(&log), "{log}");
    assert!(!broken);
}

// Kit cells read from the kit's Liberty and written back by our writer.
#[test]
fn opensta_and_yosys_read_kit_cells_written_back() {
    let (_, kit) = kit_liberty();
    let library = read_liberty_cells(&kit, &["sg13g2_dlhq_1", "sg13g2_ebufn_2"]).unwrap();
    let text = write_liberty(&library, "ixbank test").unwrap();
    let folder = scratch("sta-kit-pair");
    std::fs::write(folder.join("kit.lib"), &text).unwrap();
    let (success, log) = sta_read(&folder, "kit.lib");
    let (yosys, yosys_log) = run("yosys", &["-q", "-p", "read_liberty -lib kit.lib"], &folder);
    std::fs::remove_dir_all(&folder).unwrap();
    assert!(success && no_warning(&log), "{log}");
    assert_eq!(
        log.trim(),
        "cell sg13g2_dlhq_1\ncell sg13g2_ebufn_2",
        "{log}"
    );
    assert!(yosys && no_warning(&yosys_log), "{yosys_log}");
}

// VERILOG IN ICARUS AND YOSYS

const LATCH_BENCH: &str = "\
`timescale 1ns/1ps
module bench;
  reg D = 0, WE = 0, RE = 0;
  wire Z;
  ix_lat_x1 latch (.Z(Z), .D(D), .WE(WE), .RE(RE));
  initial begin
    #1 D = 1; WE = 1;
    #1 WE = 0;
    #1 $display(\"read off %b\", Z);
    RE = 1;
    #1 $display(\"read on %b\", Z);
    D = 0;
    #1 $display(\"held %b\", Z);
    WE = 1;
    #1 $display(\"open %b\", Z);
    D = 1;
    #0.119 $display(\"before the D to Z rise delay %b\", Z);
    #0.002 $display(\"after it %b\", Z);
    $finish;
  end
endmodule
";

// The D to Z rise delay of the model is 0.11958 ns at the first slew and the load nearest
// 10 fF (the first load, 0.001 pF), which the bench brackets.
#[test]
fn latch_model_behaves_as_its_liberty_says() {
    let folder = scratch("iverilog-latch");
    let model = write_verilog(&latch_cell(), &TablePoint { load: 0.01 }, "ixbank test").unwrap();
    assert!(model.contains("(D => Z) = (0.11958, "), "{model}");
    std::fs::write(folder.join("ix_lat_x1.v"), &model).unwrap();
    std::fs::write(folder.join("bench.v"), LATCH_BENCH).unwrap();
    let (built, build_log) = run(
        "iverilog",
        &[
            "-g2012",
            "-gspecify",
            "-o",
            "bench.vvp",
            "ix_lat_x1.v",
            "bench.v",
        ],
        &folder,
    );
    let (ran, log) = run("vvp", &["-n", "bench.vvp"], &folder);
    let (yosys, yosys_log) = run("yosys", &["-q", "-p", "read_verilog ix_lat_x1.v"], &folder);
    std::fs::remove_dir_all(&folder).unwrap();

    assert!(built, "{build_log}");
    assert!(ran, "{log}");
    let shown: Vec<&str> = log.lines().filter(|l| !l.contains("$finish")).collect();
    assert_eq!(
        shown,
        [
            "read off z",
            "read on 1",
            "held 1",
            "open 0",
            "before the D to Z rise delay 0",
            "after it 1"
        ],
        "{log}"
    );
    assert!(yosys, "{yosys_log}");
    assert!(no_warning(&yosys_log), "{yosys_log}");
}

#[test]
fn kit_cell_models_compile_in_icarus_and_yosys() {
    let (_, kit) = kit_liberty();
    let names = [
        "sg13g2_dlhq_1",
        "sg13g2_ebufn_2",
        "sg13g2_mux2_1",
        "sg13g2_nand2_1",
    ];
    let library = read_liberty_cells(&kit, &names).unwrap();
    let folder = scratch("iverilog-kit");
    let mut results = Vec::new();
    for cell in &library.cells {
        let model = write_verilog(cell, &TablePoint { load: 0.01 }, "ixbank test").unwrap();
        let file = format!("{}.v", cell.name);
        std::fs::write(folder.join(&file), &model).unwrap();
        let icarus = run("iverilog", &["-g2012", "-o", "model.vvp", &file], &folder);
        let yosys = run(
            "yosys",
            &[
                "-q",
                "-p",
                &format!("read_verilog {file}; hierarchy -top {}", cell.name),
            ],
            &folder,
        );
        results.push((cell.name.clone(), model, icarus, yosys));
    }
    std::fs::remove_dir_all(&folder).unwrap();
    for (name, model, (icarus, icarus_log), (yosys, yosys_log)) in results {
        assert!(icarus, "{name}: {icarus_log}\n{model}");
        assert!(
            yosys && no_warning(&yosys_log),
            "{name}: {yosys_log}\n{model}"
        );
    }
}

// SPECIFY AGAINST LIBERTY
// Both files are written, then each is read as plain text here, apart from the reader.

fn block<'a>(lines: &[&'a str], start: usize) -> Vec<&'a str> {
    let mut depth = 0;
    let mut out = Vec::new();
    for line in &lines[start..] {
        depth += line.matches('{').count() as i64 - line.matches('}').count() as i64;
        out.push(*line);
        if depth == 0 {
            break;
        }
    }
    out
}

fn groups<'a>(lines: &[&'a str], header: &str) -> Vec<Vec<&'a str>> {
    (0..lines.len())
        .filter(|&i| lines[i].trim() == header)
        .map(|i| block(lines, i))
        .collect()
}

fn row_numbers(line: &str) -> Vec<f64> {
    line.trim()
        .trim_end_matches('\\')
        .trim()
        .trim_end_matches(',')
        .trim_matches('"')
        .split(',')
        .map(|word| word.trim().parse().unwrap())
        .collect()
}

struct TextTable {
    index_2: Vec<f64>,
    rows: Vec<Vec<f64>>,
}

fn text_table(timing: &[&str], name: &str) -> TextTable {
    let start = timing
        .iter()
        .position(|l| l.trim().starts_with(&format!("{name} (")))
        .unwrap_or_else(|| panic!("no {name} in {timing:?}"));
    let table = block(timing, start);
    let index_2 = table
        .iter()
        .find(|l| l.trim().starts_with("index_2"))
        .map(|l| {
            row_numbers(
                l.trim()
                    .trim_start_matches("index_2 (")
                    .trim_end_matches(");"),
            )
        })
        .unwrap_or_default();
    let values = table
        .iter()
        .position(|l| l.trim() == "values ( \\")
        .unwrap();
    let rows = table[values + 1..]
        .iter()
        .take_while(|l| l.trim() != ");")
        .map(|l| row_numbers(l))
        .collect();
    TextTable { index_2, rows }
}

fn timing_group<'a>(pin: &[&'a str], related: &str, kind: &str) -> Vec<&'a str> {
    groups(pin, "timing () {")
        .into_iter()
        .find(|g| {
            g.iter()
                .any(|l| l.trim() == format!("related_pin : \"{related}\";"))
                && g.iter()
                    .any(|l| l.trim() == format!("timing_type : {kind};"))
        })
        .unwrap_or_else(|| panic!("no {kind} timing from {related}"))
}

fn specify_values(model: &str, start: &str) -> Vec<f64> {
    let line = model
        .lines()
        .map(str::trim)
        .find(|l| l.starts_with(start))
        .unwrap_or_else(|| panic!("no {start:?} in\n{model}"));
    let inner = &line[line.rfind('(').unwrap() + 1..line.rfind(')').unwrap()];
    inner
        .split(',')
        .map(|w| w.trim().parse().unwrap())
        .collect()
}

// Specify values of $setuphold and $width sit after the two events.
fn check_values(model: &str, start: &str) -> Vec<f64> {
    let line = model
        .lines()
        .map(str::trim)
        .find(|l| l.starts_with(start))
        .unwrap_or_else(|| panic!("no {start:?} in\n{model}"));
    let inner = line
        .trim_start_matches(start)
        .trim_end_matches(");")
        .split(',')
        .map(|w| w.trim().parse().unwrap())
        .collect();
    inner
}

fn within(value: f64, rows: &[Vec<f64>]) -> bool {
    let all: Vec<f64> = rows.iter().flatten().copied().collect();
    let low = all.iter().copied().fold(f64::INFINITY, f64::min);
    let high = all.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    low <= value && value <= high
}

// At 20 fF the nearest load is the second, 0.0234 pF, so the delays are taken from
// column 2 of the first row.
#[test]
fn specify_values_are_the_liberty_entries_at_the_table_point() {
    let liberty = write_liberty(&latch_library(), "ixbank test").unwrap();
    let model = write_verilog(&latch_cell(), &TablePoint { load: 0.02 }, "ixbank test").unwrap();

    let lines: Vec<&str> = liberty.lines().collect();
    let z = groups(&lines, "pin (Z) {").remove(0);
    let d = groups(&lines, "pin (D) {").remove(0);
    let we = groups(&lines, "pin (WE) {").remove(0);

    let from_d = timing_group(&z, "D", "combinational");
    let rise = text_table(&from_d, "cell_rise");
    let fall = text_table(&from_d, "cell_fall");
    assert_eq!(rise.index_2[1], 0.0234);
    let path = specify_values(&model, "(D => Z) = (");
    assert_eq!(path, [rise.rows[0][1], fall.rows[0][1]]);
    assert!(within(path[0], &rise.rows) && within(path[1], &fall.rows));

    let from_we = timing_group(&z, "WE", "rising_edge");
    let path = specify_values(&model, "(posedge WE => (Z : D)) = (");
    assert_eq!(
        path,
        [
            text_table(&from_we, "cell_rise").rows[0][1],
            text_table(&from_we, "cell_fall").rows[0][1]
        ]
    );

    // Six delays: 01, 10, 0z, z1, 1z, z0.
    let enable = timing_group(&z, "RE", "three_state_enable");
    let disable = timing_group(&z, "RE", "three_state_disable");
    let z1 = text_table(&enable, "cell_rise").rows[0][1];
    let z0 = text_table(&enable, "cell_fall").rows[0][1];
    let zero_z = text_table(&disable, "cell_rise").rows[0][1];
    let one_z = text_table(&disable, "cell_fall").rows[0][1];
    assert_eq!(
        specify_values(&model, "(RE => Z) = ("),
        [z1, z0, zero_z, z1, one_z, z0]
    );

    let setup = timing_group(&d, "WE", "setup_falling");
    let hold = timing_group(&d, "WE", "hold_falling");
    for (edge, table) in [
        ("posedge", "rise_constraint"),
        ("negedge", "fall_constraint"),
    ] {
        let values = check_values(&model, &format!("$setuphold(negedge WE, {edge} D,"));
        let setup_rows = text_table(&setup, table).rows;
        let hold_rows = text_table(&hold, table).rows;
        assert_eq!(values, [setup_rows[0][0], hold_rows[0][0]], "{edge}");
        assert!(within(values[0], &setup_rows) && within(values[1], &hold_rows));
    }

    let width = timing_group(&we, "WE", "min_pulse_width");
    let values = check_values(&model, "$width(posedge WE,");
    assert_eq!(values, [text_table(&width, "rise_constraint").rows[0][0]]);
    assert!(!model.contains("$width(negedge"), "{model}");
}
