use std::collections::BTreeMap;

use views::liberty::{
    InternalPower, Latch, Leakage, LibCell, LibPin, PinDirection, Table, Timing, TimingType,
};

use crate::cell::{ArcKind, Cell, ConstraintKind, State, STATE, STATE_INVERTED};
use crate::corner::Corner;
use crate::grid::{
    CONSTRAINT_SLEWS_NS, CONSTRAINT_TEMPLATE, DELAY_TEMPLATE, DISABLE_TEMPLATE, LOADS_PF,
    PASSIVE_TEMPLATE, POWER_TEMPLATE, PULSE_TEMPLATE, SLEWS_NS,
};
use crate::{fail, Error};

const NS: f64 = 1e-9;
const PF: f64 = 1e-12;
const PJ: f64 = 1e-12;
const PW: f64 = 1e-12;

/// Everything measured of a cell at one corner, in SI units. Tables are indexed by the
/// output's level after the edge (before it, for a disable): [low, high].
#[derive(Debug, Clone, PartialEq)]
pub struct CornerResults {
    pub leakage: BTreeMap<State, f64>,
    pub capacitance: BTreeMap<String, (f64, f64)>, // pin: (rise, fall)
    pub delays: BTreeMap<usize, DelayTables>,      // arc index
    pub disables: BTreeMap<usize, DisableTables>,
    pub passives: BTreeMap<usize, PassiveTables>, // passive index
    pub constraints: BTreeMap<(usize, bool), Vec<Vec<f64>>>, // (constraint, level): rows of values
}

#[derive(Debug, Clone, PartialEq)]
pub struct DelayTables {
    pub delay: [Option<Vec<Vec<f64>>>; 2],
    pub slew: [Option<Vec<Vec<f64>>>; 2],
    pub energy: [Option<Vec<Vec<f64>>>; 2],
}

#[derive(Debug, Clone, PartialEq)]
pub struct DisableTables {
    pub delay: [Option<Vec<f64>>; 2],
    pub transition: [Option<Vec<f64>>; 2],
}

#[derive(Debug, Clone, PartialEq)]
pub struct PassiveTables {
    pub rise: Vec<f64>,
    pub fall: Vec<f64>,
}

fn scaled(values: &[Vec<f64>], unit: f64, what: &str) -> Result<Vec<Vec<f64>>, Error> {
    let mut rows = Vec::new();
    for row in values {
        let mut out = Vec::new();
        for value in row {
            if !value.is_finite() {
                return fail(format!("{what} has an entry that was not measured"));
            }
            out.push(value / unit);
        }
        rows.push(out);
    }
    Ok(rows)
}

fn delay_table(template: &str, values: &[Vec<f64>], unit: f64, what: &str) -> Result<Table, Error> {
    Ok(Table {
        template: template.to_string(),
        index_1: SLEWS_NS.to_vec(),
        index_2: LOADS_PF.to_vec(),
        values: scaled(values, unit, what)?,
    })
}

fn column_table(
    template: &str,
    index: &[f64],
    values: &[f64],
    unit: f64,
    what: &str,
) -> Result<Table, Error> {
    let rows: Vec<Vec<f64>> = values.iter().map(|v| vec![*v]).collect();
    Ok(Table {
        template: template.to_string(),
        index_1: index.to_vec(),
        index_2: Vec::new(),
        values: scaled(&rows, unit, what)?,
    })
}

fn timing_type(kind: ArcKind) -> TimingType {
    match kind {
        ArcKind::Combinational => TimingType::Combinational,
        ArcKind::RisingEdge => TimingType::RisingEdge,
        ArcKind::FallingEdge => TimingType::FallingEdge,
        ArcKind::Enable => TimingType::ThreeStateEnable,
        ArcKind::Disable => TimingType::ThreeStateDisable,
    }
}

/// The Liberty cell of one corner.
pub fn assemble(cell: &Cell, area: f64, results: &CornerResults) -> Result<LibCell, Error> {
    let wrap = |e: Error| Error(format!("{}: {e}", cell.name));

    // LEAKAGE
    let mut leakage = Vec::new();
    for state in cell.states()? {
        let value = results
            .leakage
            .get(&state)
            .ok_or_else(|| wrap(Error(format!("no leakage for {}", cell.describe(&state)))))?;
        leakage.push(Leakage {
            when: cell.condition(&state),
            value: value / PW,
        });
    }

    let capacitance = |pin: &str| -> Result<(f64, f64), Error> {
        results
            .capacitance
            .get(pin)
            .map(|(rise, fall)| (rise / PF, fall / PF))
            .ok_or_else(|| wrap(Error(format!("no capacitance for {pin}"))))
    };

    // INPUTS
    let mut pins = Vec::new();
    for pin in &cell.inputs {
        let (rise, fall) = capacitance(pin)?;
        let mut timings = Vec::new();
        for (index, constraint) in cell.constraints.iter().enumerate() {
            if constraint.pin != *pin {
                continue;
            }
            let values = |level: bool| {
                results
                    .constraints
                    .get(&(index, level))
                    .ok_or_else(|| wrap(Error(format!("no search results for constraint {index}"))))
            };
            let (low, high) = (values(false)?, values(true)?);
            let mut timing = Timing {
                related_pin: constraint.related.clone(),
                timing_type: match (constraint.kind, constraint.related_rises) {
                    (ConstraintKind::Setup, true) => TimingType::SetupRising,
                    (ConstraintKind::Setup, false) => TimingType::SetupFalling,
                    (ConstraintKind::Hold, true) => TimingType::HoldRising,
                    (ConstraintKind::Hold, false) => TimingType::HoldFalling,
                    (ConstraintKind::Pulse, _) => TimingType::MinPulseWidth,
                },
                timing_sense: None,
                when: None,
                cell_rise: None,
                cell_fall: None,
                rise_transition: None,
                fall_transition: None,
                rise_constraint: None,
                fall_constraint: None,
            };
            if constraint.kind == ConstraintKind::Pulse {
                // the pulse must write either level
                let widest: Vec<f64> = low[0]
                    .iter()
                    .zip(&high[0])
                    .map(|(a, b)| a.max(*b))
                    .collect();
                timing.rise_constraint = Some(column_table(
                    PULSE_TEMPLATE,
                    &CONSTRAINT_SLEWS_NS,
                    &widest,
                    NS,
                    "pulse width",
                )?);
            } else {
                let table = |values: &Vec<Vec<f64>>| -> Result<Table, Error> {
                    Ok(Table {
                        template: CONSTRAINT_TEMPLATE.to_string(),
                        index_1: CONSTRAINT_SLEWS_NS.to_vec(),
                        index_2: CONSTRAINT_SLEWS_NS.to_vec(),
                        values: scaled(values, NS, "constraint")?,
                    })
                };
                // A setup writes the level D moves to, a hold keeps the level D leaves.
                let (rising, falling) = match constraint.kind {
                    ConstraintKind::Hold => (low, high),
                    _ => (high, low),
                };
                timing.rise_constraint = Some(table(rising)?);
                timing.fall_constraint = Some(table(falling)?);
            }
            timings.push(timing);
        }
        let mut powers = Vec::new();
        for (index, passive) in cell.passives.iter().enumerate() {
            if passive.pin != *pin {
                continue;
            }
            let tables = results
                .passives
                .get(&index)
                .ok_or_else(|| wrap(Error(format!("no energy for {pin}"))))?;
            powers.push(InternalPower {
                related_pin: None,
                when: Some(passive.when_text.clone()),
                rise_power: Some(column_table(
                    PASSIVE_TEMPLATE,
                    &SLEWS_NS,
                    &tables.rise,
                    PJ,
                    "energy",
                )?),
                fall_power: Some(column_table(
                    PASSIVE_TEMPLATE,
                    &SLEWS_NS,
                    &tables.fall,
                    PJ,
                    "energy",
                )?),
            });
        }
        pins.push(LibPin {
            name: pin.clone(),
            direction: PinDirection::Input,
            clock: cell.clocks.contains(pin),
            capacitance: rise.max(fall),
            rise_capacitance: Some(rise),
            fall_capacitance: Some(fall),
            function: None,
            three_state: None,
            max_capacitance: None,
            max_transition: Some(SLEWS_NS[SLEWS_NS.len() - 1]),
            timings,
            powers,
        });
    }

    // OUTPUTS
    for output in &cell.outputs {
        let (rise, fall, total) = if output.three_state.is_some() {
            let (rise, fall) = capacitance(&output.name)?;
            (Some(rise), Some(fall), rise.max(fall))
        } else {
            (None, None, 0.0)
        };
        let mut timings = Vec::new();
        let mut powers = Vec::new();
        for (index, arc) in cell.arcs.iter().enumerate() {
            if arc.output != output.name {
                continue;
            }
            let mut timing = Timing {
                related_pin: arc.related.clone(),
                timing_type: timing_type(arc.kind),
                timing_sense: Some(cell.sense(arc)?),
                when: arc.when_text.clone(),
                cell_rise: None,
                cell_fall: None,
                rise_transition: None,
                fall_transition: None,
                rise_constraint: None,
                fall_constraint: None,
            };
            if arc.kind == ArcKind::Disable {
                let tables = results
                    .disables
                    .get(&index)
                    .ok_or_else(|| wrap(Error(format!("no disable tables for {}", arc.related))))?;
                let one = |values: &Option<Vec<f64>>| -> Result<Option<Table>, Error> {
                    values
                        .as_ref()
                        .map(|v| column_table(DISABLE_TEMPLATE, &SLEWS_NS, v, NS, "disable"))
                        .transpose()
                };
                timing.cell_rise = one(&tables.delay[0])?;
                timing.rise_transition = one(&tables.transition[0])?;
                timing.cell_fall = one(&tables.delay[1])?;
                timing.fall_transition = one(&tables.transition[1])?;
            } else {
                let tables = results
                    .delays
                    .get(&index)
                    .ok_or_else(|| wrap(Error(format!("no delay tables for {}", arc.related))))?;
                let one =
                    |values: &Option<Vec<Vec<f64>>>, template: &str, unit: f64, what: &str| {
                        values
                            .as_ref()
                            .map(|v| delay_table(template, v, unit, what))
                            .transpose()
                    };
                timing.cell_rise = one(&tables.delay[1], DELAY_TEMPLATE, NS, "cell_rise")?;
                timing.rise_transition =
                    one(&tables.slew[1], DELAY_TEMPLATE, NS, "rise_transition")?;
                timing.cell_fall = one(&tables.delay[0], DELAY_TEMPLATE, NS, "cell_fall")?;
                timing.fall_transition =
                    one(&tables.slew[0], DELAY_TEMPLATE, NS, "fall_transition")?;
                if !powers
                    .iter()
                    .any(|p: &InternalPower| p.related_pin.as_deref() == Some(&arc.related))
                {
                    powers.push(InternalPower {
                        related_pin: Some(arc.related.clone()),
                        when: arc.when_text.clone(),
                        rise_power: one(&tables.energy[1], POWER_TEMPLATE, PJ, "rise_power")?,
                        fall_power: one(&tables.energy[0], POWER_TEMPLATE, PJ, "fall_power")?,
                    });
                }
            }
            timings.push(timing);
        }
        pins.push(LibPin {
            name: output.name.clone(),
            direction: PinDirection::Output,
            clock: false,
            capacitance: total,
            rise_capacitance: rise,
            fall_capacitance: fall,
            function: Some(output.function_text.clone()),
            three_state: output.three_state_text.clone(),
            max_capacitance: Some(LOADS_PF[LOADS_PF.len() - 1]),
            max_transition: None,
            timings,
            powers,
        });
    }

    let latch = cell.latch.as_ref().map(|latch| Latch {
        state: STATE.to_string(),
        state_inverted: STATE_INVERTED.to_string(),
        enable: latch.enable_text.clone(),
        data_in: latch.data_in_text.clone(),
    });
    let lib_cell = LibCell {
        name: cell.name.clone(),
        area,
        leakage,
        latch,
        pins,
    };
    views::liberty::check_cell(&lib_cell).map_err(|e| Error(e.to_string()))?;
    Ok(lib_cell)
}

/// The library of one corner: its name follows the kit's (ixbank_tt_1p20V_25C).
pub fn library(name: &str, corner: &Corner, cells: Vec<LibCell>) -> views::liberty::Library {
    views::liberty::Library {
        name: format!("{name}_{}", corner.suffix()),
        process: 1.0,
        voltage: corner.vdd,
        temperature: corner.temp,
        cells,
    }
}
