use std::fmt;
use std::path::Path;

use rules::{RuleEntry, Rules};
use toml::{Table, Value};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Latch,
    Rf1r1w,
    Rf2r1w,
    RomSlice,
    Cam,
    Rdmux4,
    Wldrv,
    MatchAnd4,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct KindLimits {
    pub kind: Kind,
    pub name: &'static str,
    pub min_load_ff: f64,
    pub max_load_ff: f64,
}

const fn row(kind: Kind, name: &'static str, min_load_ff: f64, max_load_ff: f64) -> KindLimits {
    KindLimits {
        kind,
        name,
        min_load_ff,
        max_load_ff,
    }
}

// Stated output load range per kind in fF, both ends inclusive
pub const KINDS: [KindLimits; 8] = [
    row(Kind::Latch, "latch", 1.0, 40.0),
    row(Kind::Rf1r1w, "rf1r1w", 1.0, 40.0),
    row(Kind::Rf2r1w, "rf2r1w", 1.0, 40.0),
    row(Kind::RomSlice, "rom_slice", 1.0, 40.0),
    row(Kind::Cam, "cam", 1.0, 40.0),
    row(Kind::Rdmux4, "rdmux4", 1.0, 80.0),
    row(Kind::Wldrv, "wldrv", 5.0, 200.0),
    row(Kind::MatchAnd4, "match_and4", 1.0, 40.0),
];

impl Kind {
    pub fn limits(self) -> &'static KindLimits {
        KINDS
            .iter()
            .find(|limits| limits.kind == self)
            .expect("every kind has a row in KINDS")
    }

    pub fn name(self) -> &'static str {
        self.limits().name
    }

    pub fn from_name(name: &str) -> Option<Kind> {
        KINDS
            .iter()
            .find(|limits| limits.name == name)
            .map(|limits| limits.kind)
    }
}

impl fmt::Display for Kind {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        formatter.write_str(self.name())
    }
}

pub const ROM_WORDS: usize = 8;
pub const MUX_WIDTH: i64 = 4;

// RULES TABLE NAMES
pub const WIDTH_RULE: &str = "Act.a";
pub const LENGTH_RULE: &str = "Gat.a";
pub const GRID_RULE: &str = "grid";

#[derive(Debug, Clone, PartialEq)]
pub struct Devices {
    pub length_um: f64,
    pub nmos_width_um: f64,
    pub pmos_width_um: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Spec {
    pub file: String,
    pub cell: String,
    pub kind: Kind,
    pub load_ff: f64,
    pub data: Option<String>,   // rom_slice only
    pub mux_width: Option<u32>, // rdmux4 only
    pub devices: Devices,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct SpecError {
    pub file: String,
    pub key: Option<String>,
    pub message: String,
}

impl SpecError {
    fn at(file: &str, key: &str, message: impl Into<String>) -> SpecError {
        SpecError {
            file: file.to_string(),
            key: Some(key.to_string()),
            message: message.into(),
        }
    }

    fn whole(file: &str, message: impl Into<String>) -> SpecError {
        SpecError {
            file: file.to_string(),
            key: None,
            message: message.into(),
        }
    }
}

impl fmt::Display for SpecError {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        match &self.key {
            Some(key) => write!(formatter, "{}: key {}: {}", self.file, key, self.message),
            None => write!(formatter, "{}: {}", self.file, self.message),
        }
    }
}

impl std::error::Error for SpecError {}

const TOP_KEYS: [&str; 6] = ["cell", "kind", "load_ff", "data", "mux_width", "devices"];
const DEVICE_KEYS: [&str; 3] = ["length", "nmos_width", "pmos_width"];

pub fn load_spec(path: &Path, rules: &Rules) -> Result<Spec, SpecError> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path)
        .map_err(|error| SpecError::whole(&file, format!("cannot read: {error}")))?;
    parse_spec(&text, &file, rules)
}

pub fn parse_spec(text: &str, file_name: &str, rules: &Rules) -> Result<Spec, SpecError> {
    let file = file_name;
    let table: Table = text
        .parse()
        .map_err(|error| SpecError::whole(file, format!("not valid TOML: {error}")))?;

    for key in table.keys() {
        if !TOP_KEYS.contains(&key.as_str()) {
            return Err(SpecError::at(file, key, "unknown key"));
        }
    }

    // CELL AND KIND
    let cell = required_string(&table, "cell", file)?;
    if !cell.starts_with("ix_") {
        return Err(SpecError::at(
            file,
            "cell",
            format!("cell name {cell:?} must start with ix_"),
        ));
    }
    if !cell
        .chars()
        .all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_')
    {
        return Err(SpecError::at(
            file,
            "cell",
            format!("cell name {cell:?} may hold only lower-case letters, digits and _"),
        ));
    }

    let kind_name = required_string(&table, "kind", file)?;
    let kind = Kind::from_name(&kind_name)
        .ok_or_else(|| SpecError::at(file, "kind", format!("unknown kind {kind_name:?}")))?;

    // LOAD
    let load_ff = required_number(&table, "load_ff", "load_ff", file)?;
    let limits = kind.limits();
    if !load_ff.is_finite() {
        return Err(SpecError::at(
            file,
            "load_ff",
            format!("load {load_ff} is not a finite number"),
        ));
    }
    if load_ff < limits.min_load_ff || load_ff > limits.max_load_ff {
        return Err(SpecError::at(
            file,
            "load_ff",
            format!(
                "load {load_ff} fF is outside {} to {} fF for kind {}",
                limits.min_load_ff, limits.max_load_ff, kind
            ),
        ));
    }

    // KIND OPTIONS
    let data = match (kind, table.get("data")) {
        (Kind::RomSlice, None) => return Err(SpecError::at(file, "data", "missing key")),
        (Kind::RomSlice, Some(value)) => Some(rom_word(value, file)?),
        (_, Some(_)) => {
            return Err(SpecError::at(
                file,
                "data",
                format!("kind {kind} takes no data word"),
            ))
        }
        (_, None) => None,
    };

    let mux_width = match (kind, table.get("mux_width")) {
        (Kind::Rdmux4, None) => {
            return Err(SpecError::at(
                file,
                "mux_width",
                format!("missing key, kind {kind} needs a read-mux width"),
            ))
        }
        (Kind::Rdmux4, Some(Value::Integer(MUX_WIDTH))) => Some(MUX_WIDTH as u32),
        (Kind::Rdmux4, Some(other)) => {
            return Err(SpecError::at(
                file,
                "mux_width",
                format!("mux_width must be the integer {MUX_WIDTH}, found {other}"),
            ))
        }
        (_, Some(_)) => {
            return Err(SpecError::at(
                file,
                "mux_width",
                format!("kind {kind} takes no mux_width"),
            ))
        }
        (_, None) => None,
    };

    // DEVICES
    let devices = match table.get("devices") {
        None => return Err(SpecError::at(file, "devices", "missing key")),
        Some(Value::Table(devices)) => devices,
        Some(_) => return Err(SpecError::at(file, "devices", "must be a table")),
    };
    for key in devices.keys() {
        if !DEVICE_KEYS.contains(&key.as_str()) {
            return Err(SpecError::at(
                file,
                &format!("devices.{key}"),
                "unknown key",
            ));
        }
    }
    let sizes = SizeRules { rules, file };
    let length_um = sizes.size(devices, "length", LENGTH_RULE)?;
    let nmos_width_um = sizes.size(devices, "nmos_width", WIDTH_RULE)?;
    let pmos_width_um = sizes.size(devices, "pmos_width", WIDTH_RULE)?;

    Ok(Spec {
        file: file.to_string(),
        cell,
        kind,
        load_ff,
        data,
        mux_width,
        devices: Devices {
            length_um,
            nmos_width_um,
            pmos_width_um,
        },
    })
}

fn required_string(table: &Table, key: &str, file: &str) -> Result<String, SpecError> {
    match table.get(key) {
        None => Err(SpecError::at(file, key, "missing key")),
        Some(Value::String(text)) => Ok(text.clone()),
        Some(other) => Err(SpecError::at(
            file,
            key,
            format!("must be a string, found {other}"),
        )),
    }
}

fn required_number(table: &Table, key: &str, full_key: &str, file: &str) -> Result<f64, SpecError> {
    match table.get(key) {
        None => Err(SpecError::at(file, full_key, "missing key")),
        Some(Value::Float(number)) => Ok(*number),
        Some(Value::Integer(number)) => Ok(*number as f64),
        Some(other) => Err(SpecError::at(
            file,
            full_key,
            format!("must be a number, found {other}"),
        )),
    }
}

fn rom_word(value: &Value, file: &str) -> Result<String, SpecError> {
    let Value::String(word) = value else {
        return Err(SpecError::at(
            file,
            "data",
            format!("must be a string, found {value}"),
        ));
    };
    if word.chars().count() != ROM_WORDS {
        return Err(SpecError::at(
            file,
            "data",
            format!("data word {word:?} must hold exactly {ROM_WORDS} bits"),
        ));
    }
    if let Some(bad) = word.chars().find(|c| *c != '0' && *c != '1') {
        return Err(SpecError::at(
            file,
            "data",
            format!("data word {word:?} holds {bad:?}, not 0 or 1"),
        ));
    }
    Ok(word.clone())
}

struct SizeRules<'a> {
    rules: &'a Rules,
    file: &'a str,
}

impl SizeRules<'_> {
    // A rule that is not a length would let every size pass, so it stops the read.
    fn rule(&self, name: &str, key: &str) -> Result<&RuleEntry, SpecError> {
        let entry = self.rules.rules.get(name).ok_or_else(|| {
            SpecError::at(self.file, key, format!("the rules table has no {name}"))
        })?;
        if !entry.value.is_finite() || entry.value < 0.0 {
            return Err(SpecError::at(
                self.file,
                key,
                format!(
                    "rule {name} is {} um ({} key {}), which is not a length",
                    entry.value, entry.file, entry.key
                ),
            ));
        }
        Ok(entry)
    }

    fn size(&self, devices: &Table, key: &str, minimum_rule: &str) -> Result<f64, SpecError> {
        let file = self.file;
        let full_key = format!("devices.{key}");
        let size = required_number(devices, key, &full_key, file)?;
        if !size.is_finite() || size <= 0.0 {
            return Err(SpecError::at(
                file,
                &full_key,
                format!("{size} um is not a finite positive size"),
            ));
        }

        let grid = self.rule(GRID_RULE, &full_key)?;
        if grid.value == 0.0 {
            return Err(SpecError::at(
                file,
                &full_key,
                format!(
                    "rule {GRID_RULE} is {} um ({} key {}), which is no grid",
                    grid.value, grid.file, grid.key
                ),
            ));
        }
        let steps = size / grid.value;
        if (steps - steps.round()).abs() > 1e-6 {
            return Err(SpecError::at(
                file,
                &full_key,
                format!(
                    "{size} um is off the {} um grid ({} key {})",
                    grid.value, grid.file, grid.key
                ),
            ));
        }

        let minimum = self.rule(minimum_rule, &full_key)?;
        if size < minimum.value - 1e-9 {
            return Err(SpecError::at(
                file,
                &full_key,
                format!(
                    "{size} um is below {minimum_rule} = {} um ({} key {})",
                    minimum.value, minimum.file, minimum.key
                ),
            ));
        }
        Ok(size)
    }
}
