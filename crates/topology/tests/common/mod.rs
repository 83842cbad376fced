#![allow(dead_code)]

use std::collections::BTreeMap;
use std::path::PathBuf;

use rules::{RuleEntry, Rules};
use topology::{load_spec, netlist, Netlist};

pub const JSON_FILE: &str = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";

pub fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("../../tests/cases/spec")
        .join(name)
}

// The three rules that the spec reader uses, at the kit's values
pub fn rules() -> Rules {
    rules_with(&[])
}

pub fn rules_with(values: &[(&str, f64)]) -> Rules {
    let mut table = BTreeMap::new();
    for (name, key, value) in [
        ("Act.a", "Act_a", 0.15),
        ("Gat.a", "Gat_a", 0.13),
        ("grid", "grid", 0.005),
    ] {
        let entry = RuleEntry {
            value,
            file: JSON_FILE.to_string(),
            key: key.to_string(),
        };
        table.insert(name.to_string(), entry);
    }
    for (name, value) in values {
        table
            .get_mut(*name)
            .unwrap_or_else(|| panic!("no rule {name}"))
            .value = *value;
    }
    Rules {
        rules: table,
        layers: BTreeMap::new(),
        template: BTreeMap::new(),
    }
}

pub fn latch() -> Netlist {
    netlist(&load_spec(&case("latch.toml"), &rules()).unwrap()).unwrap()
}
