mod liberty_cases;

use liberty_cases::{arc, delay, delay_arc, input, latch_cell, latch_library};
use views::liberty::{Leakage, LibCell, LibPin, Library, PinDirection, TimingSense, TimingType};
use views::{read_liberty, read_liberty_cells, write_liberty};

fn write(library: &Library) -> String {
    write_liberty(library, "ixbank test").unwrap_or_else(|e| panic!("{e}"))
}

fn refused(library: &Library) -> String {
    match write_liberty(library, "ixbank test") {
        Ok(_) => panic!("the library was written"),
        Err(e) => e.to_string(),
    }
}

fn assert_refused(library: &Library, fragment: &str) {
    let error = refused(library);
    assert!(
        error.contains(fragment),
        "{error:?} does not say {fragment:?}"
    );
}

fn with_cell(change: impl FnOnce(&mut LibCell)) -> Library {
    let mut library = latch_library();
    change(&mut library.cells[0]);
    library
}

fn with_pin(name: &str, change: impl FnOnce(&mut LibPin)) -> Library {
    with_cell(|cell| change(cell.pins.iter_mut().find(|p| p.name == name).unwrap()))
}

// WRITER

#[test]
fn written_latch_reads_back_as_built() {
    let library = latch_library();
    let text = write(&library);
    assert_eq!(
        text.lines().next(),
        Some("/* Written by ixbank test. Do not edit. */")
    );
    assert_eq!(read_liberty(&text).unwrap(), library);
    for line in [
        "delay_model : table_lookup;",
        "capacitive_load_unit (1,pf);",
        "time_unit : \"1ns\";",
        "voltage_unit : \"1V\";",
        "current_unit : \"1uA\";",
        "leakage_power_unit : \"1pW\";",
        "pulling_resistance_unit : \"1kohm\";",
        "input_threshold_pct_rise : 50;",
        "output_threshold_pct_fall : 50;",
        "slew_lower_threshold_pct_rise : 20;",
        "slew_upper_threshold_pct_fall : 80;",
        "slew_derate_from_library : 1;",
        "nom_voltage : 1.2;",
        "operating_conditions (ixbank_tt_1p20V_25C) {",
        "default_operating_conditions : ixbank_tt_1p20V_25C;",
        "latch (IQ,IQN) {",
        "three_state : \"!RE\";",
        "timing_type : three_state_disable;",
    ] {
        assert!(
            text.lines().any(|l| l.trim() == line),
            "no line {line:?} in\n{text}"
        );
    }
}

// Each template group carries the kit's variables for its use, read from the text.
#[test]
fn templates_take_the_kit_variables() {
    let text = write(&latch_library());
    let mut groups: Vec<(String, Vec<String>)> = Vec::new();
    for line in text.lines().map(str::trim) {
        if line.starts_with("lu_table_template (") || line.starts_with("power_lut_template (") {
            groups.push((line.to_string(), Vec::new()));
        } else if line.starts_with("variable_") {
            groups.last_mut().unwrap().1.push(line.to_string());
        }
    }
    let expected = [
        (
            "lu_table_template (CONSTRAINT_4x4) {",
            &[
                "variable_1 : constrained_pin_transition;",
                "variable_2 : related_pin_transition;",
            ][..],
        ),
        (
            "power_lut_template (POWER_7x7) {",
            &[
                "variable_1 : input_transition_time;",
                "variable_2 : total_output_net_capacitance;",
            ][..],
        ),
        (
            "lu_table_template (TIMING_DELAY_7x7) {",
            &[
                "variable_1 : input_net_transition;",
                "variable_2 : total_output_net_capacitance;",
            ][..],
        ),
        (
            "lu_table_template (mpw_CONSTRAINT_4) {",
            &["variable_1 : constrained_pin_transition;"][..],
        ),
        (
            "power_lut_template (passive_POWER_7) {",
            &["variable_1 : input_transition_time;"][..],
        ),
    ];
    let expected: Vec<(String, Vec<String>)> = expected
        .iter()
        .map(|(g, v)| (g.to_string(), v.iter().map(|s| s.to_string()).collect()))
        .collect();
    assert_eq!(groups, expected);
}

// Leakage states 180, 197.5, 215 and 232.5 pW.
#[test]
fn cell_leakage_power_is_the_mean_of_the_states() {
    let text = write(&latch_library());
    assert!(
        text.contains("    cell_leakage_power : 206.25;\n"),
        "{text}"
    );
    assert_eq!(latch_cell().cell_leakage_power().unwrap(), 206.25);
    let mut empty = latch_cell();
    empty.leakage.clear();
    assert!(empty.cell_leakage_power().is_err());
}

#[test]
fn conditions_and_extra_groups_read_back() {
    let library = with_cell(|cell| {
        let z = &mut cell.pins[0];
        z.timings[0].when = Some("RE".to_string());
        z.powers[0].when = Some("!WE&RE".to_string());
        z.rise_capacitance = Some(0.0013);
        z.fall_capacitance = Some(0.0015);
        cell.pins[1].timings[0].when = Some("RE".to_string());
        cell.pins[1].timings[1].when = Some("RE".to_string());
    });
    let text = write(&library);
    assert_eq!(read_liberty(&text).unwrap(), library);
    assert!(text.contains("when : \"!WE&RE\";"), "{text}");
}

#[test]
fn tables_that_do_not_fill_their_indices_are_refused() {
    let cases: Vec<(Library, &str)> = vec![
        (
            with_pin("Z", |z| {
                z.timings[0].cell_rise.as_mut().unwrap().values.pop();
            }),
            "6 rows of values for 7 index_1 values",
        ),
        (
            with_pin("Z", |z| {
                let table = z.timings[0].cell_rise.as_mut().unwrap();
                table.values.push(table.values[0].clone());
            }),
            "8 rows of values for 7 index_1 values",
        ),
        (
            with_pin("Z", |z| {
                z.timings[0].cell_fall.as_mut().unwrap().values[2].pop();
            }),
            "row 3 holds 6 values for 7 index_2 values",
        ),
        (
            with_pin("Z", |z| {
                z.timings[0].cell_fall.as_mut().unwrap().values[6].push(1.0);
            }),
            "row 7 holds 8 values for 7 index_2 values",
        ),
        (
            with_pin("WE", |we| {
                we.timings[0].rise_constraint.as_mut().unwrap().values[0].push(1.0);
            }),
            "row 1 holds 2 values in a table of one index",
        ),
        (
            with_pin("Z", |z| {
                z.timings[0].cell_rise.as_mut().unwrap().index_1.clear();
            }),
            "index_1 is empty",
        ),
        (
            with_pin("Z", |z| {
                z.timings[0].cell_rise.as_mut().unwrap().index_2[3] = 0.039;
            }),
            "index_2 does not rise: 0.039 then 0.039",
        ),
        (
            with_pin("Z", |z| {
                z.timings[0].cell_rise.as_mut().unwrap().index_1[1] = 0.01;
            }),
            "index_1 does not rise: 0.0186 then 0.01",
        ),
    ];
    for (library, fragment) in cases {
        assert_refused(&library, fragment);
    }
}

#[test]
fn numbers_that_are_not_finite_are_refused() {
    for bad in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
        assert_refused(
            &with_pin("Z", |z| {
                z.timings[1].cell_rise.as_mut().unwrap().values[4][5] = bad;
            }),
            "at row 5, column 6 is not a finite number",
        );
        assert_refused(
            &with_pin("D", |d| {
                d.timings[0].rise_constraint.as_mut().unwrap().index_2[1] = bad;
            }),
            "index_2 value",
        );
        assert_refused(&with_pin("RE", |re| re.capacitance = bad), "capacitance");
        assert_refused(
            &with_pin("Z", |z| z.max_transition = Some(bad)),
            "max_transition",
        );
        assert_refused(&with_cell(|cell| cell.area = bad), "area");
        assert_refused(
            &with_cell(|cell| cell.leakage[2].value = bad),
            "leakage_power value",
        );
        let mut library = latch_library();
        library.voltage = bad;
        assert_refused(&library, "nom_voltage");
        let mut library = latch_library();
        library.temperature = bad;
        assert_refused(&library, "nom_temperature");
    }
}

#[test]
fn pins_that_are_not_in_the_cell_are_refused() {
    assert_refused(
        &with_pin("Z", |z| z.timings[0].related_pin = "Q".to_string()),
        "related_pin Q is not a pin of the cell",
    );
    assert_refused(
        &with_pin("D", |d| d.timings[0].related_pin = "Z".to_string()),
        "related_pin Z is not an input",
    );
    assert_refused(
        &with_pin("Z", |z| z.timings[0].when = Some("RE & CLK".to_string())),
        "when \"RE & CLK\" names CLK, which is not a pin or latch state of the cell",
    );
    assert_refused(
        &with_cell(|cell| cell.leakage[0].when = "!D&!EN".to_string()),
        "names EN",
    );
    assert_refused(
        &with_pin("Z", |z| z.powers[1].when = Some("S".to_string())),
        "names S",
    );
    assert_refused(
        &with_pin("Z", |z| z.powers[1].related_pin = Some("S".to_string())),
        "related_pin S is not a pin of the cell",
    );
    assert_refused(
        &with_pin("Z", |z| z.three_state = Some("!OE".to_string())),
        "three_state \"!OE\" names OE, which is not an input of the cell",
    );
    assert_refused(
        &with_pin("Z", |z| z.function = Some("Q".to_string())),
        "names Q, which is not an input or latch state",
    );
    assert_refused(
        &with_cell(|cell| cell.latch.as_mut().unwrap().enable = "G".to_string()),
        "latch enable \"G\" names G",
    );
    assert_refused(
        &with_pin("Z", |z| z.timings[0].when = Some("RE &".to_string())),
        "the expression ends",
    );
}

#[test]
fn three_state_on_an_input_is_refused() {
    assert_refused(
        &with_pin("D", |d| d.three_state = Some("!RE".to_string())),
        "pin D: an input cannot be three_state",
    );
}

#[test]
fn empty_and_repeated_cells_and_pins_are_refused() {
    assert_refused(
        &with_cell(|cell| cell.pins.clear()),
        "cell ix_lat_x1: has no pin",
    );
    let mut library = latch_library();
    library.cells.clear();
    assert_refused(&library, "has no cell");
    assert_refused(
        &with_cell(|cell| cell.pins.push(input("RE", 0.002))),
        "pin RE is listed twice",
    );
    let mut library = latch_library();
    library.cells.push(latch_cell());
    assert_refused(&library, "cell ix_lat_x1 is listed twice");
    assert_refused(
        &with_cell(|cell| cell.leakage.clear()),
        "has no leakage state",
    );
    assert_refused(
        &with_cell(|cell| {
            cell.leakage.push(Leakage {
                when: "!D & !WE & !RE".to_string(),
                value: 1.0,
            })
        }),
        "two leakage states are when",
    );
    assert_refused(
        &with_cell(|cell| {
            let latch = cell.latch.as_mut().unwrap();
            latch.state = "RE".to_string();
        }),
        "latch state RE is also a pin",
    );
}

// R15: a three-state pin carries its capacitance, and an input must have one.
#[test]
fn capacitance_is_required_above_zero() {
    assert_refused(
        &with_pin("Z", |z| z.capacitance = 0.0),
        "a three-state output needs its capacitance with the driver off",
    );
    assert_refused(
        &with_pin("RE", |re| re.capacitance = 0.0),
        "an input needs a capacitance above zero",
    );
    assert_refused(&with_pin("RE", |re| re.capacitance = -1e-9), "capacitance");
    write(&with_pin("Z", |z| z.capacitance = 1e-9));
    write(&with_pin("RE", |re| re.capacitance = 1e-9));
    let plain = with_pin("Z", |z| {
        z.three_state = None;
        z.capacitance = 0.0;
        z.timings.truncate(2);
    });
    write(&plain);
}

#[test]
fn arcs_that_do_not_fit_the_pin_are_refused() {
    assert_refused(
        &with_pin("Z", |z| z.function = None),
        "an output needs a function",
    );
    assert_refused(
        &with_pin("Z", |z| z.three_state = None),
        "the pin has no three_state",
    );
    assert_refused(
        &with_pin("Z", |z| z.timings[0].timing_sense = None),
        "timing_sense is missing",
    );
    assert_refused(
        &with_pin("D", |d| {
            d.timings[0].timing_sense = Some(TimingSense::PositiveUnate)
        }),
        "a constraint has no timing_sense",
    );
    assert_refused(
        &with_pin("Z", |z| z.timings[0].rise_transition = None),
        "cell_rise and rise_transition come together",
    );
    assert_refused(
        &with_pin("Z", |z| {
            z.timings[0].cell_rise = None;
            z.timings[0].rise_transition = None;
            z.timings[0].cell_fall = None;
            z.timings[0].fall_transition = None;
        }),
        "cell_rise and cell_fall are both missing",
    );
    assert_refused(
        &with_pin("D", |d| {
            d.timings[0].cell_rise = Some(delay("TIMING_DELAY_7x7", 0.1, 0.1, 1.0))
        }),
        "a constraint has no cell_rise table",
    );
    assert_refused(
        &with_pin("D", |d| {
            d.timings.push(delay_arc(
                "WE",
                TimingType::Combinational,
                TimingSense::PositiveUnate,
                0.1,
                0.1,
            ))
        }),
        "an input has no delay arc",
    );
    assert_refused(
        &with_pin("Z", |z| {
            let mut setup = arc("WE", TimingType::SetupRising, None);
            setup.rise_constraint = Some(liberty_cases::constraint(0.1, 0.1, 0.1));
            z.timings.push(setup);
        }),
        "an output has no constraint",
    );
    assert_refused(
        &with_pin("WE", |we| we.timings[0].related_pin = "D".to_string()),
        "a pulse width is related to its own pin",
    );
    assert_refused(
        &with_pin("Z", |z| {
            let again = z.timings[2].clone();
            z.timings.push(again);
        }),
        "pin Z: three_state_enable arc from RE is given twice for the same when",
    );
    assert_refused(
        &with_pin("D", |d| d.function = Some("WE".to_string())),
        "an input has no function",
    );
    assert_refused(
        &with_pin("D", |d| d.max_capacitance = Some(0.1)),
        "an input has no max_capacitance",
    );
    assert_refused(
        &with_pin("Z", |z| z.clock = true),
        "an output cannot be a clock",
    );
}

// The enable arc follows the complement of three_state and the disable arc follows
// three_state itself; both wrong senses fail, and so do both orders on a plain gate.
#[test]
fn senses_must_fit_the_function() {
    assert_refused(
        &with_pin("Z", |z| z.timings[2].timing_sense = Some(TimingSense::NegativeUnate)),
        "timing_sense negative_unate does not fit the enable (not three_state), which is positive_unate in RE",
    );
    assert_refused(
        &with_pin("Z", |z| {
            z.timings[3].timing_sense = Some(TimingSense::PositiveUnate)
        }),
        "timing_sense positive_unate does not fit three_state, which is negative_unate in RE",
    );
    assert_refused(
        &with_pin("Z", |z| {
            z.timings[3].timing_sense = Some(TimingSense::NonUnate)
        }),
        "does not fit three_state",
    );

    let nand = |sense_a: TimingSense, sense_b: TimingSense| {
        let mut library = latch_library();
        let mut y = library.cells[0].pins[0].clone();
        y.name = "Y".to_string();
        y.function = Some("!(A & B)".to_string());
        y.three_state = None;
        y.timings = vec![
            delay_arc("A", TimingType::Combinational, sense_a, 0.02, 0.03),
            delay_arc("B", TimingType::Combinational, sense_b, 0.025, 0.035),
        ];
        y.powers.clear();
        library.cells[0] = LibCell {
            name: "nand2".to_string(),
            area: 5.4,
            leakage: vec![Leakage {
                when: "A&B".to_string(),
                value: 40.0,
            }],
            latch: None,
            pins: vec![y, input("A", 0.002), input("B", 0.002)],
        };
        library
    };
    write(&nand(
        TimingSense::NegativeUnate,
        TimingSense::NegativeUnate,
    ));
    assert_refused(
        &nand(TimingSense::PositiveUnate, TimingSense::NegativeUnate),
        "arc from A: timing_sense positive_unate does not fit the function, which is negative_unate in A",
    );
    assert_refused(
        &nand(TimingSense::NegativeUnate, TimingSense::PositiveUnate),
        "arc from B: timing_sense positive_unate does not fit the function",
    );
    let mut held = nand(TimingSense::NegativeUnate, TimingSense::NegativeUnate);
    held.cells[0].pins[0].timings[0].when = Some("!B".to_string());
    assert_refused(&held, "which is independent of it in A");
}

#[test]
fn a_template_name_holds_one_shape_and_one_use() {
    assert_refused(
        &with_pin("D", |d| {
            d.timings[0].rise_constraint.as_mut().unwrap().template = "TIMING_DELAY_7x7".to_string()
        }),
        "template TIMING_DELAY_7x7 is named by both",
    );
    assert_refused(
        &with_pin("Z", |z| {
            let table = z.timings[0].cell_rise.as_mut().unwrap();
            table.index_2.pop();
            for row in &mut table.values {
                row.pop();
            }
        }),
        "template TIMING_DELAY_7x7 is named by tables of 7x6 and of 7x7 entries",
    );
    assert_refused(
        &with_pin("WE", |we| {
            let table = we.timings[0].rise_constraint.as_mut().unwrap();
            table.index_2 = vec![0.1];
        }),
        "a pulse width has one index",
    );
}

#[test]
fn names_and_commands_that_cannot_be_written_are_refused() {
    assert_refused(
        &with_cell(|cell| cell.name = "ix lat".to_string()),
        "cell name \"ix lat\"",
    );
    assert_refused(
        &with_pin("D", |d| d.name = "1D".to_string()),
        "pin name \"1D\"",
    );
    assert_refused(
        &with_pin("Z", |z| {
            z.timings[0].cell_rise.as_mut().unwrap().template = "T\"".to_string()
        }),
        "template name",
    );
    let library = latch_library();
    for command in ["", "ixbank\ncharz", "ixbank */ charz"] {
        let error = write_liberty(&library, command).unwrap_err().to_string();
        assert!(error.contains("generating command"), "{error}");
    }
}

// READER

fn written() -> String {
    write(&latch_library())
}

fn unread(text: &str, fragment: &str) {
    match read_liberty(text) {
        Ok(_) => panic!("the text was read:\n{text}"),
        Err(e) => assert!(
            e.to_string().contains(fragment),
            "{:?} does not say {fragment:?}",
            e.to_string()
        ),
    }
}

fn replaced(from: &str, to: &str) -> String {
    let text = written();
    assert_eq!(text.matches(from).count(), 1, "{from:?}");
    text.replacen(from, to, 1)
}

#[test]
fn garbled_text_is_refused() {
    let text = written();
    unread(&text[..text.len() - 2], "a group is not closed");
    unread(&replaced("area : 45.36;", "area : 45.36"), "';' expected");
    unread(
        &replaced("area : 45.36;", "area 45.36;"),
        "':' or '(' expected after area",
    );
    unread(
        &replaced("area : 45.36;", "area : \"45.36\";"),
        "area is a number, not a string",
    );
    unread(
        &replaced("area : 45.36;", "area : nan;"),
        "\"nan\" is not a finite number",
    );
    unread(
        &replaced("area : 45.36;", "area : inf;"),
        "\"inf\" is not a finite number",
    );
    unread(
        &replaced("area : 45.36;", "area : 45.36; area : 45.36;"),
        "area is given twice",
    );
    unread(
        &replaced("area : 45.36;", "/* area : 45.36;"),
        "a comment is not closed",
    );
    unread(
        &replaced("\"!RE\"", "\"!RE"),
        "a string runs past the end of its line",
    );
    unread(
        &format!("{text}library (x) {{ }}\n"),
        "exactly one library group",
    );
    unread("", "exactly one library group");
    unread(
        &text.replacen("values ( \\\n", "values ( \\ x\n", 1),
        "a backslash that does not end its line",
    );
}

#[test]
fn attributes_not_in_the_model_are_refused() {
    unread(
        &replaced("clock : true;", "clock : true;\n      foo : 1;"),
        "foo in pin WE is not read by ixbank",
    );
    unread(
        &replaced("area : 45.36;", "area : 45.36;\n    dont_use : true;"),
        "dont_use in cell ix_lat_x1 is not read by ixbank",
    );
    unread(
        &replaced(
            "timing_type : rising_edge;",
            "timing_type : recovery_rising;",
        ),
        "timing_type recovery_rising is not read by ixbank",
    );
    unread(
        &replaced("enable : \"WE\";", "enable : \"WE\";\n      clear : \"D\";"),
        "clear in latch is not read by ixbank",
    );
    unread(
        &replaced("direction : output;", "direction : inout;"),
        "direction inout is not read by ixbank",
    );
    // An attribute that the kit carries and the model has no place for is skipped by name.
    let skipped = replaced(
        "clock : true;",
        "clock : true;\n      min_capacitance : 0.001;",
    );
    assert_eq!(read_liberty(&skipped).unwrap(), latch_library());
}

#[test]
fn units_and_thresholds_other_than_the_kits_are_refused() {
    unread(
        &replaced("time_unit : \"1ns\";", "time_unit : \"1ps\";"),
        "time_unit",
    );
    unread(&replaced("time_unit : \"1ns\";", ""), "time_unit is None");
    unread(
        &replaced(
            "capacitive_load_unit (1,pf);",
            "capacitive_load_unit (1,ff);",
        ),
        "capacitive_load_unit is not (1,pf)",
    );
    unread(
        &replaced(
            "slew_lower_threshold_pct_rise : 20;",
            "slew_lower_threshold_pct_rise : 10;",
        ),
        "slew_lower_threshold_pct_rise is Some(10.0), where the model needs 20",
    );
    unread(
        &replaced("delay_model : table_lookup;", "delay_model : generic_cmos;"),
        "delay_model is not table_lookup",
    );
    unread(
        &replaced("    voltage : 1.2;", "    voltage : 1.08;"),
        "differ from nom_process",
    );
}

// The kit gives cell_leakage_power to six significant digits, so a mean of 206.25 may
// be written 206.250 +/- 0.0005 and no further off.
#[test]
fn cell_leakage_power_must_be_the_mean() {
    for inside in ["206.2505", "206.2495", "206.25"] {
        let text = replaced(
            "cell_leakage_power : 206.25;",
            &format!("cell_leakage_power : {inside};"),
        );
        assert_eq!(read_liberty(&text).unwrap(), latch_library(), "{inside}");
    }
    for outside in ["206.2506", "206.2494"] {
        unread(
            &replaced(
                "cell_leakage_power : 206.25;",
                &format!("cell_leakage_power : {outside};"),
            ),
            "is not the mean of its states",
        );
    }
    unread(
        &replaced("    cell_leakage_power : 206.25;\n", ""),
        "cell_leakage_power is missing",
    );
}

#[test]
fn tables_must_fit_their_templates() {
    unread(
        &replaced(
            "variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
            "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;",
        ),
        "runs over [\"total_output_net_capacitance\", \"input_net_transition\"]",
    );
    unread(
        &replaced(
            "lu_table_template (CONSTRAINT_4x4)",
            "power_lut_template (CONSTRAINT_4x4)",
        ),
        "template CONSTRAINT_4x4 is a power_lut_template, where a lu_table_template is needed",
    );
    unread(
        &replaced(
            "lu_table_template (mpw_CONSTRAINT_4)",
            "lu_table_template (mpw_4)",
        ),
        "template mpw_CONSTRAINT_4 is not defined",
    );
    let text = written();
    let lines: Vec<&str> = text.lines().collect();
    let group = lines
        .iter()
        .position(|l| l.trim() == "rise_constraint (mpw_CONSTRAINT_4) {")
        .expect("the pulse width table");
    assert_eq!(lines[group + 2].trim(), "values ( \\");
    let row = lines[group + 3].to_string();
    let split = row.replacen(", ", "\", \"", 1);
    unread(
        &text.replacen(&row, &split, 1),
        "a table of one variable has one quoted list of values",
    );
}

#[test]
fn chosen_cells_come_in_the_order_asked() {
    let mut library = latch_library();
    let mut second = latch_cell();
    second.name = "ix_lat_x2".to_string();
    library.cells.push(second);
    let text = write(&library);
    let read = read_liberty_cells(&text, &["ix_lat_x2", "ix_lat_x1"]).unwrap();
    let names: Vec<&str> = read.cells.iter().map(|c| c.name.as_str()).collect();
    assert_eq!(names, ["ix_lat_x2", "ix_lat_x1"]);
    let read = read_liberty_cells(&text, &["ix_lat_x1", "ix_lat_x2"]).unwrap();
    assert_eq!(read, library);
    let error = read_liberty_cells(&text, &["ix_lat_x4"])
        .unwrap_err()
        .to_string();
    assert!(error.contains("has no cell ix_lat_x4"), "{error}");
    let error = read_liberty_cells(&text, &["ix_lat_x1", "ix_lat_x1"])
        .unwrap_err()
        .to_string();
    assert!(error.contains("asked for twice"), "{error}");
}

// An output whose pin group lacks a capacitance takes default_output_pin_cap, as Liberty
// has it.
#[test]
fn library_defaults_fill_what_a_pin_leaves_out() {
    let mut library = latch_library();
    library.cells[0].pins[0].three_state = None;
    library.cells[0].pins[0].timings.truncate(2);
    library.cells[0].pins[0].capacitance = 0.0;
    let text = write(&library)
        .replacen("      capacitance : 0;\n", "", 1)
        .replacen("      max_capacitance : 0.3;\n", "", 1)
        .replacen(
            "  delay_model",
            "  default_output_pin_cap : 0.0005;\n  default_max_capacitance : 0.25;\n  delay_model",
            1,
        );
    let read = read_liberty(&text).unwrap();
    let z = &read.cells[0].pins[0];
    assert_eq!(z.direction, PinDirection::Output);
    assert_eq!(z.capacitance, 0.0005);
    assert_eq!(z.max_capacitance, Some(0.25));
}
