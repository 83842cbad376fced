use std::path::PathBuf;

use topology::{netlist, parse_spec, read_spec, Kind, SpecError, KINDS};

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

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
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
    let error = parse_spec(text, FILE).expect_err("spec must be refused");
    assert_eq!(error.file, FILE);
    assert_eq!(error.key.as_deref(), Some(key), "{error}");
    let shown = error.to_string();
    assert!(shown.contains(FILE) && shown.contains(key), "{shown}");
    error
}

// COMMITTED SPEC

#[test]
fn committed_latch_spec_reads() {
    let spec = read_spec(&root().join("specs/ix_lat_x1.toml")).unwrap();
    assert_eq!(spec.cell, "ix_lat_x1");
    assert_eq!(spec.kind, Kind::Latch);
    assert_eq!(spec.load_ff, 10.0);
    assert_eq!(spec.devices.length_um, 0.13);
    assert_eq!(spec.devices.nmos_width_um, 0.64);
    assert_eq!(spec.devices.pmos_width_um, 0.92);
    assert_eq!(spec.data, None);
    assert_eq!(spec.mux_width, None);
}

// WHOLE FILE

#[test]
fn missing_file_fails() {
    let path = root().join("specs/no_such_cell.toml");
    let error = read_spec(&path).unwrap_err();
    assert!(error.to_string().contains("no_such_cell.toml"), "{error}");
}

#[test]
fn garbled_toml_fails() {
    let error = parse_spec("cell = \"ix_lat_x1\"\nkind = latch\n[devices\n", FILE).unwrap_err();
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
    let spec = parse_spec(&with_kind("cam", ""), FILE).unwrap();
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
    assert_eq!(parse_spec(&with_load("1.0"), FILE).unwrap().load_ff, 1.0);
    assert_eq!(parse_spec(&with_load("40.0"), FILE).unwrap().load_ff, 40.0);
    assert_eq!(parse_spec(&with_load("40"), FILE).unwrap().load_ff, 40.0);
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
    assert!(parse_spec(&wldrv("5.0"), FILE).is_ok());
    assert!(parse_spec(&wldrv("200.0"), FILE).is_ok());
    fails_at(&wldrv("200.001"), "load_ff");

    let rdmux4 = |load: &str| {
        with_kind("rdmux4", "").replacen("load_ff = 10.0", &format!("load_ff = {load}"), 1)
    };
    assert!(parse_spec(&rdmux4("80.0"), FILE).is_ok());
    fails_at(&rdmux4("80.001"), "load_ff");
}

// ROM DATA WORD

#[test]
fn rom_word_reads() {
    let spec = parse_spec(&with_kind("rom_slice", "data = \"10110001\""), FILE).unwrap();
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
    let spec = parse_spec(&with_kind("rdmux4", "mux_width = 4"), FILE).unwrap();
    assert_eq!(spec.mux_width, Some(4));
    assert_eq!(
        parse_spec(&with_kind("rdmux4", ""), FILE)
            .unwrap()
            .mux_width,
        None
    );
}

#[test]
fn mux_width_other_than_four_fails() {
    fails_at(&with_kind("rdmux4", "mux_width = 8"), "mux_width");
    fails_at(&with_kind("rdmux4", "mux_width = 4.0"), "mux_width");
}

#[test]
fn mux_width_on_latch_fails() {
    fails_at(
        &with("load_ff = 10.0", "load_ff = 10.0\nmux_width = 4"),
        "mux_width",
    );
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
    assert!(parse_spec(&with("nmos_width = 0.64", "nmos_width = 0.645"), FILE).is_ok());
}

#[test]
fn width_below_minimum_fails() {
    fails_at(
        &with("pmos_width = 0.92", "pmos_width = 0.145"),
        "devices.pmos_width",
    );
    let spec = parse_spec(&with("pmos_width = 0.92", "pmos_width = 0.15"), FILE).unwrap();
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
