mod function;
mod read;

use std::collections::BTreeMap;

use crate::ViewsError;
pub(crate) use function::Expr;
use function::{unateness, Unateness};

pub use read::{read_liberty, read_liberty_cells};

// Liberty in the kit's units: ns, pF, pW, V, C, and pJ for internal energy.

#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub name: String,     // ixbank_tt_1p20V_25C
    pub process: f64,     // nom_process
    pub voltage: f64,     // V
    pub temperature: f64, // C
    pub cells: Vec<LibCell>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct LibCell {
    pub name: String,
    pub area: f64,             // um2
    pub leakage: Vec<Leakage>, // one per state
    pub latch: Option<Latch>,
    pub pins: Vec<LibPin>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Leakage {
    pub when: String, // "!D&WE&RE", Liberty boolean syntax
    pub value: f64,   // pW
}

#[derive(Debug, Clone, PartialEq)]
pub struct Latch {
    pub state: String,          // IQ
    pub state_inverted: String, // IQN
    pub enable: String,         // WE
    pub data_in: String,        // D
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PinDirection {
    Input,
    Output,
}

#[derive(Debug, Clone, PartialEq)]
pub struct LibPin {
    pub name: String,
    pub direction: PinDirection,
    pub clock: bool,
    pub capacitance: f64, // pF; on a three-state output, measured with the driver off
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub function: Option<String>,    // outputs: "IQ"
    pub three_state: Option<String>, // outputs: the condition under which the pin floats, "!RE"
    pub max_capacitance: Option<f64>,
    pub max_transition: Option<f64>,
    pub timings: Vec<Timing>,
    pub powers: Vec<InternalPower>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum TimingType {
    Combinational,
    RisingEdge,
    FallingEdge,
    SetupRising,
    SetupFalling,
    HoldRising,
    HoldFalling,
    ThreeStateEnable,
    ThreeStateDisable,
    MinPulseWidth,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum TimingSense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

/// A table group. `index_2` is empty for a one-dimensional table; `values` has one row
/// per `index_1` value.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub template: String, // TIMING_DELAY_7x7ds1, CONSTRAINT_4x4, ...
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Timing {
    pub related_pin: String,
    pub timing_type: TimingType,
    pub timing_sense: Option<TimingSense>,
    pub when: Option<String>,
    pub cell_rise: Option<Table>,
    pub cell_fall: Option<Table>,
    pub rise_transition: Option<Table>,
    pub fall_transition: Option<Table>,
    pub rise_constraint: Option<Table>,
    pub fall_constraint: Option<Table>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct InternalPower {
    pub related_pin: Option<String>,
    pub when: Option<String>,
    pub rise_power: Option<Table>, // pJ
    pub fall_power: Option<Table>, // pJ
}

// NAMES IN THE TEXT

const TIMING_TYPES: [TimingType; 10] = [
    TimingType::Combinational,
    TimingType::RisingEdge,
    TimingType::FallingEdge,
    TimingType::SetupRising,
    TimingType::SetupFalling,
    TimingType::HoldRising,
    TimingType::HoldFalling,
    TimingType::ThreeStateEnable,
    TimingType::ThreeStateDisable,
    TimingType::MinPulseWidth,
];

impl TimingType {
    pub fn liberty_name(self) -> &'static str {
        match self {
            TimingType::Combinational => "combinational",
            TimingType::RisingEdge => "rising_edge",
            TimingType::FallingEdge => "falling_edge",
            TimingType::SetupRising => "setup_rising",
            TimingType::SetupFalling => "setup_falling",
            TimingType::HoldRising => "hold_rising",
            TimingType::HoldFalling => "hold_falling",
            TimingType::ThreeStateEnable => "three_state_enable",
            TimingType::ThreeStateDisable => "three_state_disable",
            TimingType::MinPulseWidth => "min_pulse_width",
        }
    }

    pub fn from_liberty_name(name: &str) -> Option<TimingType> {
        TIMING_TYPES
            .into_iter()
            .find(|kind| kind.liberty_name() == name)
    }

    /// Setup, hold and pulse width, whose tables are constraints on the pin itself.
    pub fn is_constraint(self) -> bool {
        matches!(
            self,
            TimingType::SetupRising
                | TimingType::SetupFalling
                | TimingType::HoldRising
                | TimingType::HoldFalling
                | TimingType::MinPulseWidth
        )
    }

    pub fn is_three_state(self) -> bool {
        matches!(
            self,
            TimingType::ThreeStateEnable | TimingType::ThreeStateDisable
        )
    }
}

impl TimingSense {
    pub fn liberty_name(self) -> &'static str {
        match self {
            TimingSense::PositiveUnate => "positive_unate",
            TimingSense::NegativeUnate => "negative_unate",
            TimingSense::NonUnate => "non_unate",
        }
    }

    pub fn from_liberty_name(name: &str) -> Option<TimingSense> {
        [
            TimingSense::PositiveUnate,
            TimingSense::NegativeUnate,
            TimingSense::NonUnate,
        ]
        .into_iter()
        .find(|sense| sense.liberty_name() == name)
    }
}

impl PinDirection {
    pub fn liberty_name(self) -> &'static str {
        match self {
            PinDirection::Input => "input",
            PinDirection::Output => "output",
        }
    }
}

impl Table {
    /// The entry at `row` of index_1 and `column` of index_2 (column 0 in a
    /// one-dimensional table).
    pub fn value(&self, row: usize, column: usize) -> Option<f64> {
        self.values.get(row)?.get(column).copied()
    }

    /// The least and the greatest entry.
    pub fn range(&self) -> Option<(f64, f64)> {
        let mut entries = self.values.iter().flatten().copied();
        let first = entries.next()?;
        Some(entries.fold((first, first), |(low, high), v| (low.min(v), high.max(v))))
    }
}

impl LibCell {
    pub fn pin(&self, name: &str) -> Option<&LibPin> {
        self.pins.iter().find(|pin| pin.name == name)
    }

    /// The cell_leakage_power attribute: the mean of the leakage states, which is how
    /// every cell of the kit's typical library that lists its states gives it.
    pub fn cell_leakage_power(&self) -> Result<f64, ViewsError> {
        if self.leakage.is_empty() {
            return Err(ViewsError(format!(
                "cell {} has no leakage state",
                self.name
            )));
        }
        let total: f64 = self.leakage.iter().map(|state| state.value).sum();
        Ok(total / self.leakage.len() as f64)
    }
}

// UNITS AND THRESHOLDS
// Every figure of the model is in these units and measured at these thresholds, so the
// writer states them and the reader refuses a file with any other.

pub(crate) const UNITS: [(&str, &str); 5] = [
    ("time_unit", "1ns"),
    ("voltage_unit", "1V"),
    ("current_unit", "1uA"),
    ("leakage_power_unit", "1pW"),
    ("pulling_resistance_unit", "1kohm"),
];

pub(crate) const THRESHOLDS: [(&str, f64); 9] = [
    ("input_threshold_pct_fall", 50.0),
    ("input_threshold_pct_rise", 50.0),
    ("output_threshold_pct_fall", 50.0),
    ("output_threshold_pct_rise", 50.0),
    ("slew_derate_from_library", 1.0),
    ("slew_lower_threshold_pct_fall", 20.0),
    ("slew_lower_threshold_pct_rise", 20.0),
    ("slew_upper_threshold_pct_fall", 80.0),
    ("slew_upper_threshold_pct_rise", 80.0),
];

// TABLE KINDS
// The variables are the kit's: a delay or slew table runs over the input slew and the
// load, a constraint over the constrained and then the related pin's slew (a pulse
// width over the constrained pin's alone), a power table over the input slew and load.

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub(crate) enum TableKind {
    Delay,
    Constraint,
    Power,
}

impl TableKind {
    pub(crate) fn template_group(self) -> &'static str {
        match self {
            TableKind::Delay | TableKind::Constraint => "lu_table_template",
            TableKind::Power => "power_lut_template",
        }
    }

    pub(crate) fn variables(self) -> [&'static str; 2] {
        match self {
            TableKind::Delay => ["input_net_transition", "total_output_net_capacitance"],
            TableKind::Constraint => ["constrained_pin_transition", "related_pin_transition"],
            TableKind::Power => ["input_transition_time", "total_output_net_capacitance"],
        }
    }

    fn of(timing_type: TimingType) -> TableKind {
        if timing_type.is_constraint() {
            TableKind::Constraint
        } else {
            TableKind::Delay
        }
    }
}

impl Timing {
    pub(crate) fn tables(&self) -> [(&'static str, Option<&Table>); 6] {
        [
            ("cell_rise", self.cell_rise.as_ref()),
            ("rise_transition", self.rise_transition.as_ref()),
            ("cell_fall", self.cell_fall.as_ref()),
            ("fall_transition", self.fall_transition.as_ref()),
            ("rise_constraint", self.rise_constraint.as_ref()),
            ("fall_constraint", self.fall_constraint.as_ref()),
        ]
    }
}

impl InternalPower {
    pub(crate) fn tables(&self) -> [(&'static str, Option<&Table>); 2] {
        [
            ("rise_power", self.rise_power.as_ref()),
            ("fall_power", self.fall_power.as_ref()),
        ]
    }
}

#[derive(Debug, Clone, PartialEq)]
struct Template {
    kind: TableKind,
    index_1: Vec<f64>,
    index_2: Vec<f64>,
}

// One template group per name that the tables use. Its index values are those of the
// first table that names it, and every table also carries its own.
fn templates(library: &Library) -> Result<BTreeMap<String, Template>, String> {
    let mut templates: BTreeMap<String, Template> = BTreeMap::new();
    let mut add = |table: &Table, kind: TableKind| -> Result<(), String> {
        let shape = |one: usize, two: usize| {
            if two == 0 {
                format!("{one}")
            } else {
                format!("{one}x{two}")
            }
        };
        match templates.get(&table.template) {
            Some(known) if known.kind != kind => Err(format!(
                "template {} is named by both {:?} and {:?} tables",
                table.template, known.kind, kind
            )),
            Some(known)
                if (known.index_1.len(), known.index_2.len())
                    != (table.index_1.len(), table.index_2.len()) =>
            {
                Err(format!(
                    "template {} is named by tables of {} and of {} entries",
                    table.template,
                    shape(known.index_1.len(), known.index_2.len()),
                    shape(table.index_1.len(), table.index_2.len())
                ))
            }
            Some(_) => Ok(()),
            None => {
                templates.insert(
                    table.template.clone(),
                    Template {
                        kind,
                        index_1: table.index_1.clone(),
                        index_2: table.index_2.clone(),
                    },
                );
                Ok(())
            }
        }
    };
    for cell in &library.cells {
        for pin in &cell.pins {
            for timing in &pin.timings {
                for (_, table) in timing.tables() {
                    if let Some(table) = table {
                        add(table, TableKind::of(timing.timing_type))?;
                    }
                }
            }
            for power in &pin.powers {
                for (_, table) in power.tables() {
                    if let Some(table) = table {
                        add(table, TableKind::Power)?;
                    }
                }
            }
        }
    }
    Ok(templates)
}

// CHECKS

/// Everything the writer requires of a library: names that Liberty can carry, finite
/// numbers, tables that fill their indices, pins that exist, and senses that fit the
/// function. A sense is not checked against a function of a latch's state.
pub fn check_library(library: &Library) -> Result<(), ViewsError> {
    check_library_inner(library).map_err(|e| ViewsError(format!("library {}: {e}", library.name)))
}

/// The checks of `check_library` that concern one cell alone.
pub fn check_cell(cell: &LibCell) -> Result<(), ViewsError> {
    check_cell_inner(cell).map_err(|e| ViewsError(format!("cell {}: {e}", cell.name)))
}

fn check_library_inner(library: &Library) -> Result<(), String> {
    check_name("library", &library.name)?;
    finite("nom_process", library.process)?;
    positive("nom_voltage", library.voltage)?;
    finite("nom_temperature", library.temperature)?;
    if library.cells.is_empty() {
        return Err("has no cell".to_string());
    }
    for (index, cell) in library.cells.iter().enumerate() {
        if library.cells[..index].iter().any(|c| c.name == cell.name) {
            return Err(format!("cell {} is listed twice", cell.name));
        }
        check_cell_inner(cell).map_err(|e| format!("cell {}: {e}", cell.name))?;
    }
    templates(library)?;
    Ok(())
}

fn check_cell_inner(cell: &LibCell) -> Result<(), String> {
    check_name("cell", &cell.name)?;
    positive("area", cell.area)?;
    if cell.pins.is_empty() {
        return Err("has no pin".to_string());
    }
    for (index, pin) in cell.pins.iter().enumerate() {
        check_name("pin", &pin.name)?;
        if cell.pins[..index].iter().any(|p| p.name == pin.name) {
            return Err(format!("pin {} is listed twice", pin.name));
        }
    }
    let inputs: Vec<&str> = cell
        .pins
        .iter()
        .filter(|p| p.direction == PinDirection::Input)
        .map(|p| p.name.as_str())
        .collect();
    let mut states: Vec<&str> = Vec::new();
    if let Some(latch) = &cell.latch {
        check_name("latch state", &latch.state)?;
        check_name("latch state", &latch.state_inverted)?;
        if latch.state == latch.state_inverted {
            return Err(format!("the latch names {} twice", latch.state));
        }
        for state in [&latch.state, &latch.state_inverted] {
            if cell.pin(state).is_some() {
                return Err(format!("latch state {state} is also a pin"));
            }
        }
        expression(&latch.enable, "latch enable", &inputs, "an input")?;
        expression(&latch.data_in, "latch data_in", &inputs, "an input")?;
        states = vec![latch.state.as_str(), latch.state_inverted.as_str()];
    }
    let mut known: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
    known.extend(&states);
    let sources: Vec<&str> = inputs.iter().chain(&states).copied().collect();

    if cell.leakage.is_empty() {
        return Err("has no leakage state".to_string());
    }
    let mut conditions = Vec::new();
    for state in &cell.leakage {
        non_negative("leakage_power value", state.value)?;
        let when = expression(&state.when, "leakage when", &known, "a pin or latch state")?;
        if conditions.contains(&when) {
            return Err(format!("two leakage states are when {:?}", state.when));
        }
        conditions.push(when);
    }

    let names = Names {
        cell,
        inputs: &inputs,
        known: &known,
        sources: &sources,
        states: &states,
    };
    for pin in &cell.pins {
        check_pin(pin, &names).map_err(|e| format!("pin {}: {e}", pin.name))?;
    }
    Ok(())
}

struct Names<'a> {
    cell: &'a LibCell,
    inputs: &'a [&'a str],
    known: &'a [&'a str],   // pins and latch states, which a when may name
    sources: &'a [&'a str], // inputs and latch states, which a function may name
    states: &'a [&'a str],
}

fn check_pin(pin: &LibPin, names: &Names) -> Result<(), String> {
    non_negative("capacitance", pin.capacitance)?;
    if let Some(value) = pin.rise_capacitance {
        non_negative("rise_capacitance", value)?;
    }
    if let Some(value) = pin.fall_capacitance {
        non_negative("fall_capacitance", value)?;
    }
    if let Some(value) = pin.max_capacitance {
        positive("max_capacitance", value)?;
    }
    if let Some(value) = pin.max_transition {
        positive("max_transition", value)?;
    }
    match pin.direction {
        PinDirection::Input => {
            if pin.capacitance <= 0.0 {
                return Err("an input needs a capacitance above zero".to_string());
            }
            if pin.function.is_some() {
                return Err("an input has no function".to_string());
            }
            if pin.three_state.is_some() {
                return Err("an input cannot be three_state".to_string());
            }
            if pin.max_capacitance.is_some() {
                return Err("an input has no max_capacitance".to_string());
            }
        }
        PinDirection::Output => {
            if pin.clock {
                return Err("an output cannot be a clock".to_string());
            }
            if pin.function.is_none() {
                return Err("an output needs a function".to_string());
            }
            if pin.three_state.is_some() && pin.capacitance <= 0.0 {
                return Err(
                    "a three-state output needs its capacitance with the driver off".to_string(),
                );
            }
        }
    }
    let function = match &pin.function {
        Some(text) => Some(expression(
            text,
            "function",
            names.sources,
            "an input or latch state",
        )?),
        None => None,
    };
    let three_state = match &pin.three_state {
        Some(text) => Some(expression(text, "three_state", names.inputs, "an input")?),
        None => None,
    };
    let stateless = function.as_ref().filter(|f| {
        f.names()
            .iter()
            .all(|n| !names.states.contains(&n.as_str()))
    });

    let mut arcs: Vec<(&str, TimingType, Option<Expr>)> = Vec::new();
    for timing in &pin.timings {
        let key = format!(
            "{} arc from {}",
            timing.timing_type.liberty_name(),
            timing.related_pin
        );
        let when = check_timing(pin, timing, stateless, three_state.as_ref(), names)
            .map_err(|e| format!("{key}: {e}"))?;
        let arc = (timing.related_pin.as_str(), timing.timing_type, when);
        if arcs.contains(&arc) {
            return Err(format!("{key} is given twice for the same when"));
        }
        arcs.push(arc);
    }

    let mut powers: Vec<(Option<&str>, Option<Expr>)> = Vec::new();
    for power in &pin.powers {
        let key = match &power.related_pin {
            Some(related) => format!("internal_power from {related}"),
            None => "internal_power".to_string(),
        };
        if let Some(related) = &power.related_pin {
            if names.cell.pin(related).is_none() {
                return Err(format!(
                    "{key}: related_pin {related} is not a pin of the cell"
                ));
            }
        }
        let when = match &power.when {
            Some(text) => Some(
                expression(text, "when", names.known, "a pin or latch state")
                    .map_err(|e| format!("{key}: {e}"))?,
            ),
            None => None,
        };
        if power.rise_power.is_none() && power.fall_power.is_none() {
            return Err(format!("{key} has no rise_power or fall_power"));
        }
        for (name, table) in power.tables() {
            if let Some(table) = table {
                check_table(table).map_err(|e| format!("{key}: {name}: {e}"))?;
            }
        }
        let entry = (power.related_pin.as_deref(), when);
        if powers.contains(&entry) {
            return Err(format!("{key} is given twice for the same when"));
        }
        powers.push(entry);
    }
    Ok(())
}

fn check_timing(
    pin: &LibPin,
    timing: &Timing,
    function: Option<&Expr>,
    three_state: Option<&Expr>,
    names: &Names,
) -> Result<Option<Expr>, String> {
    let kind = timing.timing_type;
    let related = names.cell.pin(&timing.related_pin).ok_or_else(|| {
        format!(
            "related_pin {} is not a pin of the cell",
            timing.related_pin
        )
    })?;
    if related.direction != PinDirection::Input {
        return Err(format!("related_pin {} is not an input", related.name));
    }
    let when = match &timing.when {
        Some(text) => Some(expression(
            text,
            "when",
            names.known,
            "a pin or latch state",
        )?),
        None => None,
    };
    match (pin.direction, kind.is_constraint()) {
        (PinDirection::Input, false) => return Err("an input has no delay arc".to_string()),
        (PinDirection::Output, true) => return Err("an output has no constraint".to_string()),
        _ => {}
    }
    if kind.is_three_state() && three_state.is_none() {
        return Err("the pin has no three_state".to_string());
    }
    if kind == TimingType::MinPulseWidth && related.name != pin.name {
        return Err("a pulse width is related to its own pin".to_string());
    }

    // SENSE
    match (kind, timing.timing_sense) {
        (TimingType::RisingEdge | TimingType::FallingEdge, _) => {}
        (_, Some(_)) if kind.is_constraint() => {
            return Err("a constraint has no timing_sense".to_string())
        }
        (_, None) if !kind.is_constraint() => return Err("timing_sense is missing".to_string()),
        _ => {}
    }
    let enabled = three_state.map(|t| Expr::Not(Box::new(t.clone())));
    let (subject, what) = match kind {
        TimingType::Combinational => (function.cloned(), "the function"),
        TimingType::ThreeStateEnable => (enabled, "the enable (not three_state)"),
        TimingType::ThreeStateDisable => (three_state.cloned(), "three_state"),
        _ => (None, ""),
    };
    if let (Some(subject), Some(sense)) = (subject, timing.timing_sense) {
        let found = unateness(&subject, &related.name, when.as_ref())?;
        let fits = matches!(
            (found, sense),
            (Unateness::Positive, TimingSense::PositiveUnate)
                | (Unateness::Negative, TimingSense::NegativeUnate)
                | (Unateness::Non, TimingSense::NonUnate)
        );
        if !fits {
            let found = match found {
                Unateness::Positive => "positive_unate",
                Unateness::Negative => "negative_unate",
                Unateness::Non => "non_unate",
                Unateness::Independent => "independent of it",
            };
            return Err(format!(
                "timing_sense {} does not fit {what}, which is {found} in {}",
                sense.liberty_name(),
                related.name
            ));
        }
    }

    // TABLES
    let tables = timing.tables();
    let (delays, constraints) = tables.split_at(4);
    if kind.is_constraint() {
        if let Some((name, _)) = delays.iter().find(|(_, t)| t.is_some()) {
            return Err(format!("a constraint has no {name} table"));
        }
        if constraints.iter().all(|(_, t)| t.is_none()) {
            return Err("rise_constraint and fall_constraint are both missing".to_string());
        }
    } else {
        if let Some((name, _)) = constraints.iter().find(|(_, t)| t.is_some()) {
            return Err(format!("a delay arc has no {name} table"));
        }
        if timing.cell_rise.is_none() && timing.cell_fall.is_none() {
            return Err("cell_rise and cell_fall are both missing".to_string());
        }
        if timing.cell_rise.is_some() != timing.rise_transition.is_some() {
            return Err("cell_rise and rise_transition come together".to_string());
        }
        if timing.cell_fall.is_some() != timing.fall_transition.is_some() {
            return Err("cell_fall and fall_transition come together".to_string());
        }
    }
    for (name, table) in tables {
        if let Some(table) = table {
            check_table(table).map_err(|e| format!("{name}: {e}"))?;
            if kind == TimingType::MinPulseWidth && !table.index_2.is_empty() {
                return Err(format!("{name}: a pulse width has one index"));
            }
        }
    }
    Ok(when)
}

fn check_table(table: &Table) -> Result<(), String> {
    check_name("template", &table.template)?;
    if table.index_1.is_empty() {
        return Err("index_1 is empty".to_string());
    }
    check_index("index_1", &table.index_1)?;
    check_index("index_2", &table.index_2)?;
    if table.values.len() != table.index_1.len() {
        return Err(format!(
            "{} rows of values for {} index_1 values",
            table.values.len(),
            table.index_1.len()
        ));
    }
    let width = table.index_2.len().max(1);
    for (row, entries) in table.values.iter().enumerate() {
        if entries.len() != width {
            return Err(if table.index_2.is_empty() {
                format!(
                    "row {} holds {} values in a table of one index",
                    row + 1,
                    entries.len()
                )
            } else {
                format!(
                    "row {} holds {} values for {} index_2 values",
                    row + 1,
                    entries.len(),
                    width
                )
            });
        }
        for (column, value) in entries.iter().enumerate() {
            if !value.is_finite() {
                return Err(format!(
                    "value {value} at row {}, column {} is not a finite number",
                    row + 1,
                    column + 1
                ));
            }
        }
    }
    Ok(())
}

fn check_index(what: &str, index: &[f64]) -> Result<(), String> {
    for (position, value) in index.iter().enumerate() {
        if !value.is_finite() || *value < 0.0 {
            return Err(format!(
                "{what} value {value} is not a finite number at or above zero"
            ));
        }
        if position > 0 && *value <= index[position - 1] {
            return Err(format!(
                "{what} does not rise: {} then {value}",
                index[position - 1]
            ));
        }
    }
    Ok(())
}

fn expression(text: &str, what: &str, allowed: &[&str], kind: &str) -> Result<Expr, String> {
    let expr = Expr::parse(text).map_err(|e| format!("{what}: {e}"))?;
    for name in expr.names() {
        if !allowed.contains(&name.as_str()) {
            return Err(format!(
                "{what} {text:?} names {name}, which is not {kind} of the cell"
            ));
        }
    }
    Ok(expr)
}

fn finite(what: &str, value: f64) -> Result<(), String> {
    if value.is_finite() {
        Ok(())
    } else {
        Err(format!("{what} {value} is not a finite number"))
    }
}

fn positive(what: &str, value: f64) -> Result<(), String> {
    if value.is_finite() && value > 0.0 {
        Ok(())
    } else {
        Err(format!("{what} {value} is not a finite number above zero"))
    }
}

fn non_negative(what: &str, value: f64) -> Result<(), String> {
    if value.is_finite() && value >= 0.0 {
        Ok(())
    } else {
        Err(format!(
            "{what} {value} is not a finite number at or above zero"
        ))
    }
}

// Liberty and Verilog both take these as bare names.
pub(crate) fn check_name(what: &str, name: &str) -> Result<(), String> {
    let mut chars = name.chars();
    let first_fits = chars
        .next()
        .is_some_and(|c| c.is_ascii_alphabetic() || c == '_');
    if !first_fits || !chars.all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(format!(
            "{what} name {name:?} is not a letter or underscore followed by letters, digits and underscores"
        ));
    }
    Ok(())
}

pub(crate) fn check_command(command: &str, comment_end: &str) -> Result<(), ViewsError> {
    if command.trim().is_empty() || command.contains(['\n', '\r']) || command.contains(comment_end)
    {
        return Err(ViewsError(format!(
            "the generating command {command:?} must be one line of text that cannot end a comment"
        )));
    }
    Ok(())
}

/// Shortest text that reads back as the same number.
pub(crate) fn number(value: f64) -> String {
    format!("{value}")
}

// WRITER

/// Liberty text of `library` in the kit's header form, with one template group for
/// each template that its tables name. The text is read back and compared with the
/// library before it is returned.
pub fn write_liberty(library: &Library, command: &str) -> Result<String, ViewsError> {
    check_command(command, "*/")?;
    check_library(library)?;
    let templates =
        templates(library).map_err(|e| ViewsError(format!("library {}: {e}", library.name)))?;

    let mut text = Text::default();
    text.line(0, format!("/* Written by {command}. Do not edit. */"));
    text.line(0, format!("library ({}) {{", library.name));
    text.line(1, "delay_model : table_lookup;");
    text.line(1, "capacitive_load_unit (1,pf);");
    for (name, value) in UNITS {
        text.line(1, format!("{name} : \"{value}\";"));
    }
    for (name, value) in THRESHOLDS {
        text.line(1, format!("{name} : {};", number(value)));
    }
    text.line(1, format!("nom_process : {};", number(library.process)));
    text.line(
        1,
        format!("nom_temperature : {};", number(library.temperature)),
    );
    text.line(1, format!("nom_voltage : {};", number(library.voltage)));
    text.line(1, format!("operating_conditions ({}) {{", library.name));
    text.line(2, format!("process : {};", number(library.process)));
    text.line(2, format!("temperature : {};", number(library.temperature)));
    text.line(2, format!("voltage : {};", number(library.voltage)));
    text.line(1, "}");
    text.line(
        1,
        format!("default_operating_conditions : {};", library.name),
    );

    // TEMPLATES
    for (name, template) in &templates {
        text.line(1, format!("{} ({name}) {{", template.kind.template_group()));
        let variables = template.kind.variables();
        text.line(2, format!("variable_1 : {};", variables[0]));
        if !template.index_2.is_empty() {
            text.line(2, format!("variable_2 : {};", variables[1]));
        }
        text.line(2, format!("index_1 (\"{}\");", numbers(&template.index_1)));
        if !template.index_2.is_empty() {
            text.line(2, format!("index_2 (\"{}\");", numbers(&template.index_2)));
        }
        text.line(1, "}");
    }

    for cell in &library.cells {
        write_cell(&mut text, cell)?;
    }
    text.line(0, "}");

    let written = text.out;
    let back = read_liberty(&written).map_err(|e| {
        ViewsError(format!(
            "library {}: the written text does not read back: {e}",
            library.name
        ))
    })?;
    if back != *library {
        return Err(ViewsError(format!(
            "library {}: the written text reads back as another library",
            library.name
        )));
    }
    Ok(written)
}

#[derive(Default)]
struct Text {
    out: String,
}

impl Text {
    fn line(&mut self, depth: usize, line: impl AsRef<str>) {
        for _ in 0..depth {
            self.out.push_str("  ");
        }
        self.out.push_str(line.as_ref());
        self.out.push('\n');
    }
}

fn numbers(values: &[f64]) -> String {
    let words: Vec<String> = values.iter().map(|v| number(*v)).collect();
    words.join(", ")
}

fn write_cell(text: &mut Text, cell: &LibCell) -> Result<(), ViewsError> {
    text.line(1, format!("cell ({}) {{", cell.name));
    text.line(2, format!("area : {};", number(cell.area)));
    text.line(
        2,
        format!(
            "cell_leakage_power : {};",
            number(cell.cell_leakage_power()?)
        ),
    );
    for state in &cell.leakage {
        text.line(2, "leakage_power () {");
        text.line(3, format!("value : {};", number(state.value)));
        text.line(3, format!("when : \"{}\";", state.when));
        text.line(2, "}");
    }
    for pin in &cell.pins {
        write_pin(text, pin);
    }
    if let Some(latch) = &cell.latch {
        text.line(
            2,
            format!("latch ({},{}) {{", latch.state, latch.state_inverted),
        );
        text.line(3, format!("data_in : \"{}\";", latch.data_in));
        text.line(3, format!("enable : \"{}\";", latch.enable));
        text.line(2, "}");
    }
    text.line(1, "}");
    Ok(())
}

fn write_pin(text: &mut Text, pin: &LibPin) {
    text.line(2, format!("pin ({}) {{", pin.name));
    text.line(3, format!("direction : {};", pin.direction.liberty_name()));
    if pin.clock {
        text.line(3, "clock : true;");
    }
    text.line(3, format!("capacitance : {};", number(pin.capacitance)));
    if let Some(value) = pin.rise_capacitance {
        text.line(3, format!("rise_capacitance : {};", number(value)));
    }
    if let Some(value) = pin.fall_capacitance {
        text.line(3, format!("fall_capacitance : {};", number(value)));
    }
    if let Some(function) = &pin.function {
        text.line(3, format!("function : \"{function}\";"));
    }
    if let Some(three_state) = &pin.three_state {
        text.line(3, format!("three_state : \"{three_state}\";"));
    }
    if let Some(value) = pin.max_capacitance {
        text.line(3, format!("max_capacitance : {};", number(value)));
    }
    if let Some(value) = pin.max_transition {
        text.line(3, format!("max_transition : {};", number(value)));
    }
    for timing in &pin.timings {
        text.line(3, "timing () {");
        text.line(4, format!("related_pin : \"{}\";", timing.related_pin));
        if let Some(sense) = timing.timing_sense {
            text.line(4, format!("timing_sense : {};", sense.liberty_name()));
        }
        text.line(
            4,
            format!("timing_type : {};", timing.timing_type.liberty_name()),
        );
        if let Some(when) = &timing.when {
            text.line(4, format!("when : \"{when}\";"));
        }
        for (name, table) in timing.tables() {
            if let Some(table) = table {
                write_table(text, name, table);
            }
        }
        text.line(3, "}");
    }
    for power in &pin.powers {
        text.line(3, "internal_power () {");
        if let Some(related) = &power.related_pin {
            text.line(4, format!("related_pin : \"{related}\";"));
        }
        if let Some(when) = &power.when {
            text.line(4, format!("when : \"{when}\";"));
        }
        for (name, table) in power.tables() {
            if let Some(table) = table {
                write_table(text, name, table);
            }
        }
        text.line(3, "}");
    }
    text.line(2, "}");
}

fn write_table(text: &mut Text, name: &str, table: &Table) {
    text.line(4, format!("{name} ({}) {{", table.template));
    text.line(5, format!("index_1 (\"{}\");", numbers(&table.index_1)));
    if !table.index_2.is_empty() {
        text.line(5, format!("index_2 (\"{}\");", numbers(&table.index_2)));
        text.line(5, "values ( \\");
        for (row, entries) in table.values.iter().enumerate() {
            let end = if row + 1 == table.values.len() {
                ""
            } else {
                ","
            };
            text.line(6, format!("\"{}\"{end} \\", numbers(entries)));
        }
        text.line(5, ");");
    } else {
        let column: Vec<f64> = table.values.iter().flatten().copied().collect();
        text.line(5, "values ( \\");
        text.line(6, format!("\"{}\" \\", numbers(&column)));
        text.line(5, ");");
    }
    text.line(4, "}");
}
