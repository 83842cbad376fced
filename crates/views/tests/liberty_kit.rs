mod liberty_cases;

use liberty_cases::{kit_liberty, run, scratch, sta_read};
use views::liberty::{LibCell, PinDirection, Table, TimingSense, TimingType};
use views::{read_liberty_cells, write_liberty};

// TEXT OF THE KIT
// Values are picked out of the kit's file here line by line, apart from the reader.

fn cell_text<'a>(kit: &'a str, name: &str) -> Vec<&'a str> {
    let lines: Vec<&str> = kit.lines().collect();
    let start = lines
        .iter()
        .position(|l| *l == format!("  cell ({name}) {{"))
        .unwrap_or_else(|| panic!("no cell {name} in the kit"));
    block(&lines, start)
}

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

// The value of `name : value;` among the group's own lines.
fn attribute(lines: &[&str], name: &str) -> String {
    let prefix = format!("{name} : ");
    lines
        .iter()
        .map(|l| l.trim())
        .find_map(|l| l.strip_prefix(&prefix))
        .unwrap_or_else(|| panic!("no {name} in {lines:?}"))
        .trim_end_matches(';')
        .trim_matches('"')
        .to_string()
}

fn number(lines: &[&str], name: &str) -> f64 {
    attribute(lines, name).parse().unwrap()
}

fn list(text: &str) -> Vec<f64> {
    text.trim()
        .trim_end_matches('\\')
        .trim()
        .trim_end_matches(',')
        .trim_matches('"')
        .split(',')
        .map(|word| word.trim().parse().unwrap())
        .collect()
}

fn text_table(lines: &[&str], name: &str) -> (Vec<f64>, Vec<f64>, Vec<Vec<f64>>) {
    let start = lines
        .iter()
        .position(|l| l.trim().starts_with(&format!("{name} (")))
        .unwrap_or_else(|| panic!("no {name}"));
    let table = block(lines, start);
    let index = |key: &str| {
        table
            .iter()
            .find_map(|l| l.trim().strip_prefix(&format!("{key} (")))
            .map(|rest| list(rest.trim_end_matches(");")))
            .unwrap_or_default()
    };
    let values = table
        .iter()
        .position(|l| l.trim() == "values ( \\")
        .unwrap();
    let rows = table[values + 1..]
        .iter()
        .take_while(|l| l.trim() != ");")
        .map(|l| list(l))
        .collect();
    (index("index_1"), index("index_2"), rows)
}

fn timing_text<'a>(pin: &[&'a str], related: &str, kind: &str) -> Vec<&'a str> {
    groups(pin, "timing () {")
        .into_iter()
        .find(|g| attribute(g, "related_pin") == related && attribute(g, "timing_type") == kind)
        .unwrap_or_else(|| panic!("no {kind} arc from {related}"))
}

fn pin<'a>(cell: &'a LibCell, name: &str) -> &'a views::liberty::LibPin {
    cell.pin(name).unwrap()
}

fn arc<'a>(
    cell: &'a LibCell,
    pin_name: &str,
    related: &str,
    kind: TimingType,
) -> &'a views::liberty::Timing {
    pin(cell, pin_name)
        .timings
        .iter()
        .find(|t| t.related_pin == related && t.timing_type == kind)
        .unwrap()
}

fn same_table(read: &Table, text: (Vec<f64>, Vec<f64>, Vec<Vec<f64>>)) {
    let (index_1, index_2, rows) = text;
    assert_eq!(read.index_1, index_1);
    assert_eq!(read.index_2, index_2);
    if index_2.is_empty() {
        let column: Vec<f64> = read.values.iter().map(|row| row[0]).collect();
        assert_eq!(vec![column], rows);
    } else {
        assert_eq!(read.values, rows);
    }
}

#[test]
fn kit_latch_reads_as_its_text_says() {
    let (_, kit) = kit_liberty();
    let library = read_liberty_cells(&kit, &["sg13g2_dlhq_1"]).unwrap();
    assert_eq!(library.name, "sg13g2_stdcell_typ_1p20V_25C");
    assert_eq!(
        (library.process, library.voltage, library.temperature),
        (1.0, 1.2, 25.0)
    );
    let cell = &library.cells[0];
    let text = cell_text(&kit, "sg13g2_dlhq_1");

    assert_eq!(cell.area, number(&text, "area"));
    let states = groups(&text, "leakage_power () {");
    assert_eq!(cell.leakage.len(), states.len());
    for (read, state) in cell.leakage.iter().zip(&states) {
        assert_eq!(read.value, number(state, "value"));
        assert_eq!(read.when, attribute(state, "when"));
    }

    let names: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(names, ["Q", "D", "GATE"]);
    let latch = cell.latch.as_ref().unwrap();
    let latch_text = groups(&text, "latch (IQ,IQN) {").remove(0);
    assert_eq!(
        (latch.state.as_str(), latch.state_inverted.as_str()),
        ("IQ", "IQN")
    );
    assert_eq!(latch.data_in, attribute(&latch_text, "data_in"));
    assert_eq!(latch.enable, attribute(&latch_text, "enable"));

    let q_text = groups(&text, "pin (Q) {").remove(0);
    let d_text = groups(&text, "pin (D) {").remove(0);
    let gate_text = groups(&text, "pin (GATE) {").remove(0);
    assert_eq!(pin(cell, "Q").function.as_deref(), Some("IQ"));
    assert_eq!(
        pin(cell, "Q").max_capacitance,
        Some(number(&q_text, "max_capacitance"))
    );
    assert!(pin(cell, "GATE").clock);
    assert_eq!(pin(cell, "D").capacitance, number(&d_text, "capacitance"));
    assert_eq!(
        pin(cell, "GATE").fall_capacitance,
        Some(number(&gate_text, "fall_capacitance"))
    );

    let through = arc(cell, "Q", "D", TimingType::Combinational);
    assert_eq!(through.timing_sense, Some(TimingSense::PositiveUnate));
    let through_text = timing_text(&q_text, "D", "combinational");
    same_table(
        through.cell_rise.as_ref().unwrap(),
        text_table(&through_text, "cell_rise"),
    );
    same_table(
        through.fall_transition.as_ref().unwrap(),
        text_table(&through_text, "fall_transition"),
    );
    let opening = arc(cell, "Q", "GATE", TimingType::RisingEdge);
    let (_, _, rows) = text_table(&timing_text(&q_text, "GATE", "rising_edge"), "cell_fall");
    assert_eq!(
        opening.cell_fall.as_ref().unwrap().value(6, 6),
        Some(rows[6][6])
    );

    let setup = arc(cell, "D", "GATE", TimingType::SetupFalling);
    same_table(
        setup.rise_constraint.as_ref().unwrap(),
        text_table(
            &timing_text(&d_text, "GATE", "setup_falling"),
            "rise_constraint",
        ),
    );
    let hold = arc(cell, "D", "GATE", TimingType::HoldFalling);
    let (_, _, rows) = text_table(
        &timing_text(&d_text, "GATE", "hold_falling"),
        "fall_constraint",
    );
    assert_eq!(
        hold.fall_constraint.as_ref().unwrap().value(0, 3),
        Some(rows[0][3])
    );
    let width = arc(cell, "GATE", "GATE", TimingType::MinPulseWidth);
    same_table(
        width.rise_constraint.as_ref().unwrap(),
        text_table(
            &timing_text(&gate_text, "GATE", "min_pulse_width"),
            "rise_constraint",
        ),
    );

    // Three internal_power groups on D: two with a when and a default one.
    let powers = &pin(cell, "D").powers;
    let power_text = groups(&d_text, "internal_power () {");
    assert_eq!(powers.len(), power_text.len());
    assert_eq!(powers[0].when.as_deref(), Some("(!GATE * Q)"));
    assert_eq!(powers[2].when, None);
    same_table(
        powers[1].fall_power.as_ref().unwrap(),
        text_table(&power_text[1], "fall_power"),
    );
}

#[test]
fn kit_three_state_buffer_reads_as_its_text_says() {
    let (_, kit) = kit_liberty();
    let library = read_liberty_cells(&kit, &["sg13g2_ebufn_2"]).unwrap();
    let cell = &library.cells[0];
    let text = cell_text(&kit, "sg13g2_ebufn_2");
    let z_text = groups(&text, "pin (Z) {").remove(0);
    let z = pin(cell, "Z");
    assert_eq!(z.direction, PinDirection::Output);
    assert_eq!(z.three_state, Some(attribute(&z_text, "three_state")));
    assert_eq!(z.capacitance, number(&z_text, "capacitance"));
    assert_eq!(
        z.rise_capacitance,
        Some(number(&z_text, "rise_capacitance"))
    );

    let enable = arc(cell, "Z", "TE_B", TimingType::ThreeStateEnable);
    let disable = arc(cell, "Z", "TE_B", TimingType::ThreeStateDisable);
    assert_eq!(enable.timing_sense, Some(TimingSense::NegativeUnate));
    assert_eq!(disable.timing_sense, Some(TimingSense::PositiveUnate));
    let enable_text = timing_text(&z_text, "TE_B", "three_state_enable");
    same_table(
        enable.cell_fall.as_ref().unwrap(),
        text_table(&enable_text, "cell_fall"),
    );
    same_table(
        disable.rise_transition.as_ref().unwrap(),
        text_table(
            &timing_text(&z_text, "TE_B", "three_state_disable"),
            "rise_transition",
        ),
    );

    // The kit's loads in these tables are offset by the pin's own capacitance, and
    // differ between rise and fall.
    let buffer = arc(cell, "Z", "A", TimingType::Combinational);
    let buffer_text = timing_text(&z_text, "A", "combinational");
    let (_, rise_loads, _) = text_table(&buffer_text, "cell_rise");
    let (_, fall_loads, _) = text_table(&buffer_text, "cell_fall");
    assert_ne!(rise_loads, fall_loads);
    assert_eq!(buffer.cell_rise.as_ref().unwrap().index_2, rise_loads);
    assert_eq!(buffer.cell_fall.as_ref().unwrap().index_2, fall_loads);

    let te_text = groups(&text, "pin (TE_B) {").remove(0);
    let passive = &pin(cell, "TE_B").powers[0];
    same_table(
        passive.rise_power.as_ref().unwrap(),
        text_table(&te_text, "rise_power"),
    );
}

// Every kit cell that lists its leakage states gives cell_leakage_power as their mean,
// rounded to six significant digits.
#[test]
fn kit_cell_leakage_power_is_the_mean_of_its_states() {
    let (_, kit) = kit_liberty();
    let names: Vec<&str> = kit
        .lines()
        .filter_map(|l| l.strip_prefix("  cell (")?.strip_suffix(") {"))
        .collect();
    let mut checked = 0;
    for name in &names {
        let text = cell_text(&kit, name);
        let states: Vec<f64> = groups(&text, "leakage_power () {")
            .iter()
            .map(|g| number(g, "value"))
            .collect();
        if states.is_empty() {
            continue;
        }
        let given = number(&text, "cell_leakage_power");
        let mean = states.iter().sum::<f64>() / states.len() as f64;
        let digit = 10f64.powf(mean.log10().floor() - 5.0);
        assert!(
            (given - mean).abs() <= 0.5 * digit * (1.0 + 1e-9),
            "{name}: {given} against a mean of {mean}"
        );
        checked += 1;
    }
    assert_eq!((names.len(), checked), (84, 76));
}

// KIT CELLS THAT THE MODEL HOLDS
// The model has no flip-flop, reset latch, clock gate, tie or physical-only cell, and
// none of the three_state_*_rise arcs of the inverting three-state drivers.
const OUT_OF_REACH: [(&str, &str); 28] = [
    ("sg13g2_antennanp", "dont_touch in cell"),
    ("sg13g2_decap_4", "dont_touch in cell"),
    ("sg13g2_decap_8", "dont_touch in cell"),
    ("sg13g2_dfrbp_1", "timing_type clear"),
    ("sg13g2_dfrbp_2", "timing_type clear"),
    ("sg13g2_dfrbpq_1", "timing_type clear"),
    ("sg13g2_dfrbpq_2", "timing_type clear"),
    ("sg13g2_dlhr_1", "timing_type clear"),
    ("sg13g2_dlhrq_1", "timing_type clear"),
    ("sg13g2_dllr_1", "timing_type clear"),
    ("sg13g2_dllrq_1", "timing_type clear"),
    ("sg13g2_einvn_2", "timing_type three_state_disable_rise"),
    ("sg13g2_einvn_4", "timing_type three_state_disable_rise"),
    ("sg13g2_einvn_8", "timing_type three_state_disable_rise"),
    ("sg13g2_fill_1", "dont_touch in cell"),
    ("sg13g2_fill_2", "dont_touch in cell"),
    ("sg13g2_fill_4", "dont_touch in cell"),
    ("sg13g2_fill_8", "dont_touch in cell"),
    ("sg13g2_lgcp_1", "clock_gating_integrated_cell in cell"),
    ("sg13g2_sdfbbp_1", "dont_touch in cell"),
    ("sg13g2_sdfrbp_1", "timing_type clear"),
    ("sg13g2_sdfrbp_2", "timing_type clear"),
    ("sg13g2_sdfrbpq_1", "timing_type clear"),
    ("sg13g2_sdfrbpq_2", "timing_type clear"),
    ("sg13g2_sighold", "dont_touch in cell"),
    ("sg13g2_slgcp_1", "clock_gating_integrated_cell in cell"),
    ("sg13g2_tiehi", "driver_type in pin"),
    ("sg13g2_tielo", "driver_type in pin"),
];

// Every other kit cell is read, written back by our writer, read again unchanged, and
// read by OpenSTA with no warning and by Yosys.
#[test]
fn every_kit_cell_the_model_holds_reads_and_writes_back() {
    let (_, kit) = kit_liberty();
    let names: Vec<&str> = kit
        .lines()
        .filter_map(|l| l.strip_prefix("  cell (")?.strip_suffix(") {"))
        .collect();
    let mut held = Vec::new();
    for name in &names {
        let result = read_liberty_cells(&kit, &[name]);
        match OUT_OF_REACH.iter().find(|(cell, _)| cell == name) {
            Some((_, reason)) => {
                let error = result.map(|_| ()).unwrap_err().to_string();
                assert!(error.contains(reason), "{name}: {error}");
            }
            None => {
                result.unwrap_or_else(|e| panic!("{name}: {e}"));
                held.push(*name);
            }
        }
    }
    assert_eq!(held.len(), 56);

    let library = read_liberty_cells(&kit, &held).unwrap();
    let text = write_liberty(&library, "ixbank test").unwrap();
    assert_eq!(views::read_liberty(&text).unwrap(), library);

    let folder = scratch("sta-kit");
    std::fs::write(folder.join("kit.lib"), &text).unwrap();
    let (success, log) = sta_read(&folder, "kit.lib");
    let (yosys, yosys_log) = run("yosys", &["-q", "-p", "read_liberty -lib kit.lib"], &folder);
    std::fs::remove_dir_all(&folder).unwrap();
    assert!(success, "{log}");
    assert!(!log.to_lowercase().contains("warning"), "{log}");
    let listed: Vec<&str> = log
        .lines()
        .filter_map(|l| l.strip_prefix("cell "))
        .collect();
    assert_eq!(listed, held);
    assert!(
        yosys && !yosys_log.to_lowercase().contains("warning"),
        "{yosys_log}"
    );
}

// The reader refuses a whole kit file, since most cells are out of its reach, and says
// which cell stopped it.
#[test]
fn whole_kit_file_names_the_first_cell_out_of_reach() {
    let (_, kit) = kit_liberty();
    let error = views::read_liberty(&kit).unwrap_err().to_string();
    assert!(error.starts_with("cell sg13g2_antennanp: "), "{error}");
}
