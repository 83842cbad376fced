mod common;

use rules::Rules;
use topology::{load_spec, netlist, parse_spec, Kind, Spec, SpecError, KINDS};

use common::{case, rules, rules_with, JSON_FILE};

const FILE: &str = "case.toml";

const LATCH: &str = r#"
cell = "ix_lat_x1"
kind = "latch"
load_ff = 10.0
[devices]
length = 0.13
nmos_width = 0.64
pmos_width = 0.92
"#;

fn parse(text: &str) -> Result<Spec, SpecError> {
    parse_spec(text, FILE, &rules())
}

fn with(old: &str, new: &str) -> String {
    assert!(LATCH.contains(old), "case text lacks {old:?}");
    LATCH.replacen(old, new, 1)
}

fn with_kind(kind: &str, extra: &str) -> String {
    with("kind = \"latch\"", &format!("kind = \"{kind}\"\n{extra}"))
}

fn with_load(load: &str) -> String {
    with("load_ff = 10.0", &format!("load_ff = {load}"))
}

fn fails_at(text: &str, key: &str) -> SpecError {
    fails_under(text, key, &rules())
}

fn fails_under(text: &str, key: &str, rules: &Rules) -> SpecError {
    let error = parse_spec(text, FILE, rules).expect_err("spec must be refused");
    assert_eq!(error.file, FILE);
    assert_eq!(error.key.as_deref(), Some(key), "{error}");
    let shown = error.to_string();
    assert!(shown.contains(FILE) && shown.contains(key), "{shown}");
    error
}

// WHOLE FILE

#[test]
fn spec_file_reads() {
    let path = case("latch.toml");
    let spec = load_spec(&path, &rules()).unwrap();
    assert_eq!(spec.file, path.display().to_string());
    assert_eq!(spec.cell, "ix_lat_x1");
    assert_eq!(spec.kind, Kind::Latch);
    assert_eq!(spec.load_ff, 10.0);
    assert_eq!(spec.devices.length_um, 0.13);
    assert_eq!(spec.devices.nmos_width_um, 0.64);
    assert_eq!(spec.devices.pmos_width_um, 0.92);
    assert_eq!(spec.data, None);
    assert_eq!(spec.mux_width, None);
}

#[test]
fn missing_file_fails() {
    let path = case("no_such_cell.toml");
    let error = load_spec(&path, &rules()).unwrap_err();
    assert!(error.to_string().contains("no_such_cell.toml"), "{error}");
}

#[test]
fn garbled_toml_fails() {
    let error = parse("cell = \"ix_lat_x1\"\nkind = latch\n[devices\n").unwrap_err();
    assert_eq!(error.key, None);
    assert!(error.to_string().starts_with(FILE), "{error}");
}

#[test]
fn empty_file_fails() {
    fails_at("", "cell");
}

// KEYS

#[test]
fn missing_top_key_fails() {
    fails_at(&with("load_ff = 10.0\n", ""), "load_ff");
}

#[test]
fn missing_devices_table_fails() {
    let text = LATCH.split("[devices]").next().unwrap();
    fails_at(text, "devices");
}

#[test]
fn missing_device_key_fails() {
    fails_at(&with("pmos_width = 0.92\n", ""), "devices.pmos_width");
}

#[test]
fn unknown_top_key_fails() {
    fails_at(
        &with("load_ff = 10.0", "load_ff = 10.0\nload_pf = 0.01"),
        "load_pf",
    );
}

#[test]
fn unknown_device_key_fails() {
    fails_at(
        &with("length = 0.13", "length = 0.13\nfingers = 2"),
        "devices.fingers",
    );
}

#[test]
fn devices_not_a_table_fails() {
    let text = LATCH
        .split("[devices]")
        .next()
        .unwrap()
        .replacen("cell", "devices = 3\ncell", 1);
    fails_at(&text, "devices");
}

// CELL NAME

#[test]
fn cell_without_ix_prefix_fails() {
    fails_at(&with("\"ix_lat_x1\"", "\"lat_x1\""), "cell");
}

#[test]
fn cell_with_space_fails() {
    fails_at(&with("\"ix_lat_x1\"", "\"ix_lat x1\""), "cell");
}

#[test]
fn cell_not_a_string_fails() {
    fails_at(&with("\"ix_lat_x1\"", "7"), "cell");
}

// KIND

#[test]
fn unknown_kind_fails() {
    fails_at(&with("\"latch\"", "\"flop\""), "kind");
}

#[test]
fn every_kind_reads_by_name() {
    for limits in KINDS {
        assert_eq!(Kind::from_name(limits.name), Some(limits.kind));
        assert_eq!(limits.kind.name(), limits.name);
        assert!(limits.min_load_ff < limits.max_load_ff);
    }
    let names: std::collections::BTreeSet<_> = KINDS.iter().map(|limits| limits.name).collect();
    assert_eq!(names.len(), KINDS.len());
}

#[test]
fn kind_without_topology_is_refused() {
    let spec = parse(&with_kind("cam", "")).unwrap();
    let error = netlist(&spec).unwrap_err();
    assert!(
        error.to_string().contains("kind cam has no topology yet"),
        "{error}"
    );
}

// LOAD

#[test]
fn load_nan_fails() {
    fails_at(&with_load("nan"), "load_ff");
}

#[test]
fn load_infinity_fails() {
    fails_at(&with_load("inf"), "load_ff");
}

#[test]
fn load_negative_infinity_fails() {
    fails_at(&with_load("-inf"), "load_ff");
}

#[test]
fn load_just_below_range_fails() {
    fails_at(&with_load("0.999"), "load_ff");
}

#[test]
fn load_just_above_range_fails() {
    fails_at(&with_load("40.001"), "load_ff");
}

#[test]
fn load_at_both_ends_passes() {
    assert_eq!(parse(&with_load("1.0")).unwrap().load_ff, 1.0);
    assert_eq!(parse(&with_load("40.0")).unwrap().load_ff, 40.0);
    assert_eq!(parse(&with_load("40")).unwrap().load_ff, 40.0);
}

#[test]
fn load_not_a_number_fails() {
    fails_at(&with_load("\"10 fF\""), "load_ff");
}

#[test]
fn load_range_follows_kind() {
    let wldrv = |load: &str| {
        with_kind("wldrv", "").replacen("load_ff = 10.0", &format!("load_ff = {load}"), 1)
    };
    fails_at(&wldrv("4.999"), "load_ff");
    assert!(parse(&wldrv("5.0")).is_ok());
    assert!(parse(&wldrv("200.0")).is_ok());
    fails_at(&wldrv("200.001"), "load_ff");

    let rdmux4 = |load: &str| {
        with_kind("rdmux4", "mux_width = 4").replacen(
            "load_ff = 10.0",
            &format!("load_ff = {load}"),
            1,
        )
    };
    assert!(parse(&rdmux4("80.0")).is_ok());
    fails_at(&rdmux4("80.001"), "load_ff");
}

// ROM DATA WORD

#[test]
fn rom_word_reads() {
    let spec = parse(&with_kind("rom_slice", "data = \"10110001\"")).unwrap();
    assert_eq!(spec.kind, Kind::RomSlice);
    assert_eq!(spec.data.as_deref(), Some("10110001"));
}

#[test]
fn rom_word_missing_fails() {
    fails_at(&with_kind("rom_slice", ""), "data");
}

#[test]
fn rom_word_one_bit_short_fails() {
    fails_at(&with_kind("rom_slice", "data = \"1011000\""), "data");
}

#[test]
fn rom_word_one_bit_long_fails() {
    fails_at(&with_kind("rom_slice", "data = \"101100011\""), "data");
}

#[test]
fn rom_word_other_character_fails() {
    fails_at(&with_kind("rom_slice", "data = \"1011000x\""), "data");
}

#[test]
fn rom_word_not_a_string_fails() {
    fails_at(&with_kind("rom_slice", "data = 10110001"), "data");
}

#[test]
fn data_on_latch_fails() {
    fails_at(
        &with("load_ff = 10.0", "load_ff = 10.0\ndata = \"10110001\""),
        "data",
    );
}

// MUX WIDTH

#[test]
fn mux_width_four_reads() {
    let spec = parse(&with_kind("rdmux4", "mux_width = 4")).unwrap();
    assert_eq!(spec.kind, Kind::Rdmux4);
    assert_eq!(spec.mux_width, Some(4));
}

#[test]
fn rdmux4_without_mux_width_fails() {
    let error = fails_at(&with_kind("rdmux4", ""), "mux_width");
    assert!(error.message.contains("missing key"), "{error}");

    let path = case("rdmux4_without_mux_width.toml");
    let error = load_spec(&path, &rules()).unwrap_err();
    assert_eq!(error.file, path.display().to_string());
    assert_eq!(error.key.as_deref(), Some("mux_width"), "{error}");
}

#[test]
fn mux_width_other_than_four_fails() {
    fails_at(&with_kind("rdmux4", "mux_width = 3"), "mux_width");
    fails_at(&with_kind("rdmux4", "mux_width = 5"), "mux_width");
    fails_at(&with_kind("rdmux4", "mux_width = 4.0"), "mux_width");
    fails_at(&with_kind("rdmux4", "mux_width = \"4\""), "mux_width");
}

#[test]
fn every_other_kind_refuses_mux_width() {
    for limits in KINDS.iter().filter(|limits| limits.kind != Kind::Rdmux4) {
        let data = if limits.kind == Kind::RomSlice {
            "data = \"10110001\"\n"
        } else {
            ""
        };
        let without = with_kind(limits.name, data);
        assert_eq!(parse(&without).unwrap().mux_width, None, "{}", limits.name);
        let error = fails_at(&format!("mux_width = 4\n{without}"), "mux_width");
        assert!(error.message.contains(limits.name), "{error}");
    }
}

// DEVICE SIZES

#[test]
fn width_nan_fails() {
    fails_at(
        &with("nmos_width = 0.64", "nmos_width = nan"),
        "devices.nmos_width",
    );
}

#[test]
fn width_infinity_fails() {
    fails_at(
        &with("pmos_width = 0.92", "pmos_width = inf"),
        "devices.pmos_width",
    );
}

#[test]
fn width_negative_fails() {
    fails_at(
        &with("nmos_width = 0.64", "nmos_width = -0.64"),
        "devices.nmos_width",
    );
}

#[test]
fn width_zero_fails() {
    fails_at(
        &with("nmos_width = 0.64", "nmos_width = 0.0"),
        "devices.nmos_width",
    );
}

#[test]
fn width_off_grid_fails() {
    fails_at(
        &with("nmos_width = 0.64", "nmos_width = 0.644"),
        "devices.nmos_width",
    );
    assert!(parse(&with("nmos_width = 0.64", "nmos_width = 0.645")).is_ok());
}

#[test]
fn width_below_minimum_fails() {
    fails_at(
        &with("pmos_width = 0.92", "pmos_width = 0.145"),
        "devices.pmos_width",
    );
    let spec = parse(&with("pmos_width = 0.92", "pmos_width = 0.15")).unwrap();
    assert_eq!(spec.devices.pmos_width_um, 0.15);
}

#[test]
fn length_below_minimum_fails() {
    fails_at(&with("length = 0.13", "length = 0.125"), "devices.length");
}

#[test]
fn length_infinity_fails() {
    fails_at(&with("length = 0.13", "length = inf"), "devices.length");
}

// RULES TABLE

#[test]
fn width_minimum_follows_the_table() {
    let wider = rules_with(&[("Act.a", 0.2)]);
    let text = with("pmos_width = 0.92", "pmos_width = 0.195");
    assert!(parse(&text).is_ok());
    let error = fails_under(&text, "devices.pmos_width", &wider);
    assert!(
        error.message.contains("below Act.a = 0.2 um") && error.message.contains(JSON_FILE),
        "{error}"
    );
    let text = with("pmos_width = 0.92", "pmos_width = 0.2");
    assert!(parse_spec(&text, FILE, &wider).is_ok());
}

#[test]
fn length_minimum_follows_the_table() {
    let longer = rules_with(&[("Gat.a", 0.15)]);
    let error = fails_under(LATCH, "devices.length", &longer);
    assert!(error.message.contains("Gat.a = 0.15 um"), "{error}");
    let shorter = rules_with(&[("Gat.a", 0.12)]);
    let text = with("length = 0.13", "length = 0.12");
    assert_eq!(
        parse_spec(&text, FILE, &shorter).unwrap().devices.length_um,
        0.12
    );
    fails_at(&text, "devices.length");
}

#[test]
fn grid_follows_the_table() {
    let coarse = rules_with(&[("grid", 0.01)]);
    let text = with("nmos_width = 0.64", "nmos_width = 0.645");
    assert!(parse(&text).is_ok());
    let error = fails_under(&text, "devices.nmos_width", &coarse);
    assert!(error.message.contains("off the 0.01 um grid"), "{error}");
}

#[test]
fn missing_rule_fails() {
    for name in ["Act.a", "Gat.a", "grid"] {
        let mut partial = rules();
        partial.rules.remove(name);
        let error = parse_spec(LATCH, FILE, &partial).expect_err(name);
        assert_eq!(error.file, FILE);
        assert!(error.key.as_deref().unwrap_or("").starts_with("devices."));
        assert!(
            error
                .message
                .contains(&format!("the rules table has no {name}")),
            "{error}"
        );
    }
}

#[test]
fn rule_that_is_not_a_length_fails() {
    for (name, value) in [
        ("Act.a", f64::NAN),
        ("Gat.a", f64::INFINITY),
        ("grid", -0.005),
        ("grid", f64::NAN),
    ] {
        let error = parse_spec(LATCH, FILE, &rules_with(&[(name, value)])).expect_err(name);
        assert!(
            error.message.contains(&format!("rule {name}"))
                && error.message.contains("not a length"),
            "{error}"
        );
    }
    let error = fails_under(LATCH, "devices.length", &rules_with(&[("grid", 0.0)]));
    assert!(error.message.contains("no grid"), "{error}");
}
