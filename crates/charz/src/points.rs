use std::collections::BTreeMap;

use crate::cell::{ArcKind, Cell, ConstraintKind, State};
use crate::deck::{Bench, Point, Setup};
use crate::grid::{LOADS_PF, SLEWS_NS};
use crate::measure::{edge_timing, settled, stored_level, Edges, Trace};
use crate::rounds::Done;
use crate::wave::{ramp_of_slew, Stimulus, LEAD};
use crate::{fail, Error};

// TIME STEPS AND WINDOWS
// A swept point's largest step is its predicted output slew over STEP_SHARE, and its
// window follows the predicted delay and slew. The corner points that predict them use
// bounds from the load alone.
pub(crate) const STEP_SHARE: f64 = 8.0;
pub(crate) const MIN_STEP: f64 = 1e-12;
const MAX_STEP: f64 = 20e-12;
const SETTLE_MARGIN: f64 = 150e-12;
const CORNER_SETTLE: f64 = 1e-9;
const CORNER_SETTLE_PER_FARAD: f64 = 0.08e-9 / 1e-15;
const CORNER_SLEW: f64 = 20e-12;
const CORNER_SLEW_PER_FARAD: f64 = 4e-12 / 1e-15;
// The corner points only choose a side state and predict the sweep, so they take
// larger steps than the sweep.
const CORNER_MAX_STEP: f64 = 100e-12;

const CAPACITANCE_SLEW: f64 = 0.0966e-9;
const CAPACITANCE_SETTLE: f64 = 1e-9;
const CAPACITANCE_STEP: f64 = 20e-12;
const PASSIVE_SETTLE: f64 = 1e-9;
const PASSIVE_STEP: f64 = 20e-12;
const CONSTRAINT_SETTLE: f64 = 1e-9;
const CONSTRAINT_STEP: f64 = 100e-12;
const DISABLE_SETTLE: f64 = 1e-9;
const DISABLE_STEP: f64 = 10e-12;

// A driver is disabled below the first share of its current at the edge, and must be
// below the second at the end of the window.
const DISABLED_SHARE: f64 = 0.1;
const OFF_SHARE: f64 = 0.02;

pub(crate) const NS: f64 = 1e-9;
pub(crate) const PF: f64 = 1e-12;

// LEAKAGE

#[derive(Debug, Clone, Copy, PartialEq)]
pub(crate) struct Leak {
    pub total: f64,  // W, from every source, the Liberty figure
    pub supply: f64, // W, from the supply alone, taken off energies
}

pub(crate) fn read_leakage(
    done: &Done,
    cell: &Cell,
    setup: &Setup,
) -> Result<BTreeMap<State, Leak>, Error> {
    let states = cell.states()?;
    let vdd = setup.corner.vdd;
    let trace = &done.trace;
    let mut found = BTreeMap::new();
    for (index, state) in states.iter().enumerate() {
        let value = |name: String| -> Result<f64, Error> { trace.column(&name).map(|c| c[0]) };
        let supply = -vdd * value(format!("i(v{}_{index})", cell.power.to_ascii_lowercase()))?;
        let mut total = supply;
        for (pin, level) in cell.inputs.iter().zip(&state.inputs) {
            let volts = if *level { vdd } else { 0.0 };
            total -= volts * value(format!("i(v_{}_{index})", pin.to_ascii_lowercase()))?;
        }
        for output in &cell.outputs {
            let level = value(format!("v({}_{index})", output.name.to_ascii_lowercase()))?;
            if let Some(expected) = cell.output_level(state, output)? {
                if stored_level(level, vdd) != Some(expected) {
                    return fail(format!(
                        "{}: state {}: {} is {level:.3} V",
                        done.name(),
                        cell.describe(state),
                        output.name
                    ));
                }
            }
        }
        if let (Some(node), Some(stored)) = (&cell.state_net, state.stored) {
            let level = value(format!("v(xdut_{index}.{})", node.to_ascii_lowercase()))?;
            if stored_level(level, vdd) != Some(stored) {
                return fail(format!(
                    "{}: state {}: the stored node {node} is {level:.3} V",
                    done.name(),
                    cell.describe(state)
                ));
            }
        }
        if !(total >= 0.0 && supply.is_finite()) {
            return fail(format!(
                "{}: state {} draws {total:e} W",
                done.name(),
                cell.describe(state)
            ));
        }
        found.insert(state.clone(), Leak { total, supply });
    }
    Ok(found)
}

// DELAY ARCS

#[derive(Debug, Clone, Copy, PartialEq)]
pub(crate) struct Prediction {
    pub(crate) delay: f64,
    pub(crate) slew: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub(crate) struct Segment {
    pub(crate) before: State,
    pub(crate) high: bool, // the output's level after an edge; before a disable
}

#[derive(Debug, Clone, PartialEq)]
pub(crate) struct Window {
    pub(crate) before: State,
    pub(crate) after: State,
    pub(crate) high: bool,
    pub(crate) input_rises: bool,
    pub(crate) from: f64,
    pub(crate) to: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub(crate) struct EdgeResult {
    pub(crate) delay: f64,
    pub(crate) slew: f64,
    pub(crate) energy: f64,
}

pub(crate) fn corner_bounds(load: f64, ramp: f64) -> (f64, f64) {
    let settle = ramp + CORNER_SETTLE + CORNER_SETTLE_PER_FARAD * load;
    let step = ((CORNER_SLEW + CORNER_SLEW_PER_FARAD * load) / STEP_SHARE)
        .clamp(MIN_STEP, CORNER_MAX_STEP);
    (settle, step)
}

/// The largest time step of a swept point, from its predicted output slew.
pub(crate) fn swept_step(slew: f64) -> f64 {
    (slew / STEP_SHARE).clamp(MIN_STEP, MAX_STEP)
}

/// How long after the input's 50% point a swept point's output has settled: an output
/// that settles like an RC node is within 2% of its rail some 2.3 slews after its own
/// 50% point.
pub(crate) fn swept_settle(prediction: &Prediction) -> f64 {
    1.2 * prediction.delay.max(0.0) + 3.0 * prediction.slew + SETTLE_MARGIN
}

pub(crate) fn loads(cell: &Cell, output: &str, load: f64) -> Vec<f64> {
    cell.outputs
        .iter()
        .map(|o| {
            if o.name == output {
                load
            } else {
                LOADS_PF[0] * PF
            }
        })
        .collect()
}

/// One measured edge of an arc, alone in its run: the cell starts at the operating point
/// of the edge's side state, so that every node has settled as it does once the inputs
/// have held for long.
pub(crate) fn delay_point(
    cell: &Cell,
    arc_index: usize,
    segment: &Segment,
    slew: f64,
    load: f64,
    prediction: Option<Prediction>,
) -> Result<(Point, Window), Error> {
    let arc = &cell.arcs[arc_index];
    let ramp = ramp_of_slew(slew);
    let mut stimulus = Stimulus::settled(cell, &segment.before)?;
    if arc.kind == ArcKind::Enable {
        stimulus.preset(&arc.output, !segment.high)?;
    }
    let start = stimulus.now + LEAD;
    let input_rises = !stimulus.state.inputs[cell.input_index(&arc.related)?];
    let edge = stimulus.edge(&arc.related, start + ramp / 2.0, ramp)?;
    let (to, step) = match prediction {
        Some(p) => (
            (edge.at + swept_settle(&p)).max(edge.end() + SETTLE_MARGIN),
            swept_step(p.slew),
        ),
        None => {
            let (settle, step) = corner_bounds(load, ramp);
            (edge.end() + settle, step)
        }
    };
    let window = Window {
        before: segment.before.clone(),
        after: stimulus.state.clone(),
        high: segment.high,
        input_rises,
        from: start - LEAD / 2.0,
        to,
    };
    let label = format!(
        "{}->{} {:?} from {}, slew {} ns, load {} pF",
        arc.related,
        arc.output,
        arc.kind,
        cell.describe(&segment.before),
        slew / NS,
        load / PF
    );
    let point = Point {
        bench: Bench::Drive,
        label,
        inputs: stimulus.inputs.clone(),
        loads: loads(cell, &arc.output, load),
        presets: stimulus.presets.clone(),
        held: Vec::new(),
        halt: to,
        step,
        stored: segment.before.stored,
    };
    Ok((point, window))
}

pub(crate) fn leak_between(leaks: &BTreeMap<State, Leak>, window: &Window) -> Result<f64, Error> {
    let get = |state: &State| {
        leaks
            .get(state)
            .map(|l| l.supply)
            .ok_or_else(|| Error("a state has no leakage".to_string()))
    };
    Ok((get(&window.before)? + get(&window.after)?) / 2.0)
}

pub(crate) fn supply_energy(
    trace: &Trace,
    cell: &Cell,
    vdd: f64,
    from: f64,
    to: f64,
) -> Result<f64, Error> {
    let name = format!("i(v{})", cell.power.to_ascii_lowercase());
    Ok(-vdd * trace.integral(&name, from, to)?)
}

/// A latch's stored node must keep the level of the side state from the operating point
/// up to the measured edge.
pub(crate) fn held_from_the_start(
    trace: &Trace,
    cell: &Cell,
    vdd: f64,
    window: &Window,
) -> Result<(), Error> {
    if let (Some(node), Some(stored)) = (&cell.state_net, window.before.stored) {
        let name = format!("v(xdut.{})", node.to_ascii_lowercase());
        for at in [0.0, window.from] {
            let level = trace.at(&name, at)?;
            if stored_level(level, vdd) != Some(stored) {
                return fail(format!(
                    "the stored node {node} is at {level:.3} V at {at:e} s, not at the level of {}",
                    cell.describe(&window.before)
                ));
            }
        }
    }
    Ok(())
}

pub(crate) fn measure_timing(
    done: &Done,
    cell: &Cell,
    arc_index: usize,
    vdd: f64,
    window: &Window,
) -> Result<Prediction, Error> {
    let arc = &cell.arcs[arc_index];
    let input = format!("v({})", arc.related.to_ascii_lowercase());
    let output = format!("v({})", arc.output.to_ascii_lowercase());
    let edges = Edges {
        input: &input,
        input_rises: window.input_rises,
        output: &output,
        output_rises: window.high,
    };
    let timing = edge_timing(&done.trace, edges, vdd, window.from, window.to)
        .map_err(|e| Error(format!("{}: {e}", done.name())))?;
    held_from_the_start(&done.trace, cell, vdd, window)
        .map_err(|e| Error(format!("{}: {e}", done.name())))?;
    Ok(Prediction {
        delay: timing.delay,
        slew: timing.slew,
    })
}

/// The load capacitance that the supply charges in a delay window: the arc's own load
/// when its output rises, and the first load of every other output that rises with it.
pub(crate) fn charged_load(
    cell: &Cell,
    arc_index: usize,
    load: f64,
    window: &Window,
) -> Result<f64, Error> {
    let arc = &cell.arcs[arc_index];
    let mut charged = 0.0;
    for (output, output_load) in cell.outputs.iter().zip(loads(cell, &arc.output, load)) {
        let rises = if output.name == arc.output {
            window.high
        } else {
            cell.output_level(&window.before, output)? == Some(false)
                && cell.output_level(&window.after, output)? == Some(true)
        };
        if rises {
            charged += output_load;
        }
    }
    Ok(charged)
}

/// Every other output that the edge moves must have reached its rail by the end of the
/// window, or its supply charge would be cut short.
pub(crate) fn others_settled(
    trace: &Trace,
    cell: &Cell,
    arc_index: usize,
    vdd: f64,
    window: &Window,
) -> Result<(), Error> {
    let arc = &cell.arcs[arc_index];
    for output in cell.outputs.iter().filter(|o| o.name != arc.output) {
        let before = cell.output_level(&window.before, output)?;
        if let Some(level) = cell.output_level(&window.after, output)? {
            if before != Some(level) {
                let name = format!("v({})", output.name.to_ascii_lowercase());
                settled(trace, &name, level, vdd, window.to)?;
            }
        }
    }
    Ok(())
}

pub(crate) fn measure_delay(
    done: &Done,
    cell: &Cell,
    arc_index: usize,
    vdd: f64,
    load: f64,
    window: &Window,
    leaks: &BTreeMap<State, Leak>,
) -> Result<EdgeResult, Error> {
    let timing = measure_timing(done, cell, arc_index, vdd, window)?;
    others_settled(&done.trace, cell, arc_index, vdd, window)
        .map_err(|e| Error(format!("{}: {e}", done.name())))?;
    let energy = supply_energy(&done.trace, cell, vdd, window.from, window.to)?
        - leak_between(leaks, window)? * (window.to - window.from)
        - charged_load(cell, arc_index, load, window)? * vdd * vdd;
    Ok(EdgeResult {
        delay: timing.delay,
        slew: timing.slew,
        energy,
    })
}

pub(crate) fn bilinear(corners: &[[f64; 2]; 2], slew: f64, load: f64) -> f64 {
    let (s0, s1) = (SLEWS_NS[0] * NS, SLEWS_NS[SLEWS_NS.len() - 1] * NS);
    let (l0, l1) = (LOADS_PF[0] * PF, LOADS_PF[LOADS_PF.len() - 1] * PF);
    let u = (slew - s0) / (s1 - s0);
    let v = (load - l0) / (l1 - l0);
    (1.0 - u) * (1.0 - v) * corners[0][0]
        + u * (1.0 - v) * corners[1][0]
        + (1.0 - u) * v * corners[0][1]
        + u * v * corners[1][1]
}

// DISABLE

pub(crate) fn held_levels(
    cell: &Cell,
    vdd: f64,
    output: &str,
    level: f64,
    end: f64,
) -> Vec<Vec<(f64, f64)>> {
    cell.outputs
        .iter()
        .map(|o| {
            let volts = if o.name == output { level } else { 0.0 };
            vec![(0.0, volts), (end * 2.0 + 1e-9, volts)]
        })
        .map(|points| points.into_iter().map(|(t, v)| (t, v.min(vdd))).collect())
        .collect()
}

pub(crate) fn disable_point(
    cell: &Cell,
    arc_index: usize,
    vdd: f64,
    before: &State,
    high: bool,
    slew: f64,
) -> Result<(Point, Window), Error> {
    let arc = &cell.arcs[arc_index];
    let ramp = ramp_of_slew(slew);
    let mut stimulus = Stimulus::new(cell, before)?;
    stimulus.go_to(before)?;
    let start = stimulus.now + LEAD;
    let input_rises = !stimulus.state.inputs[cell.input_index(&arc.related)?];
    let edge = stimulus.edge(&arc.related, start + ramp / 2.0, ramp)?;
    let to = edge.end() + DISABLE_SETTLE;
    let window = Window {
        before: before.clone(),
        after: stimulus.state.clone(),
        high,
        input_rises,
        from: start - LEAD / 2.0,
        to,
    };
    let point = Point {
        bench: Bench::Held,
        label: format!(
            "{}->{} disable from {}, slew {} ns, {} held at mid-rail",
            arc.related,
            arc.output,
            cell.describe(before),
            slew / NS,
            arc.output
        ),
        inputs: stimulus.inputs,
        loads: Vec::new(),
        presets: BTreeMap::new(),
        held: held_levels(cell, vdd, &arc.output, vdd / 2.0, to),
        halt: to,
        step: DISABLE_STEP,
        stored: None,
    };
    Ok((point, window))
}

/// The driver's current into the held output falls from its value at the input edge.
/// The driver counts as off once the current stays below a tenth of that value, and the
/// delay runs from the input's 50% point to then; the transition runs between the same
/// times at 80% and 20% of it. The input edge couples into the held output, so the
/// current may cross a level more than once.
pub(crate) fn measure_disable(
    done: &Done,
    cell: &Cell,
    arc_index: usize,
    vdd: f64,
    window: &Window,
) -> Result<(f64, f64), Error> {
    let arc = &cell.arcs[arc_index];
    let name = format!("i(v_hold_{})", arc.output.to_ascii_lowercase());
    let trace = &done.trace;
    let wrap = |e: Error| Error(format!("{}: {e}", done.name()));
    let on = trace.at(&name, window.from).map_err(wrap)?;
    // The source sinks the current of a driver that pulls high (positive) and gives it
    // to one that pulls low (negative).
    if (on > 0.0) != window.high || on == 0.0 {
        return Err(wrap(Error(format!(
            "{} carries {on:e} A before the edge, not the current of a driver pulling {}",
            name,
            if window.high { "high" } else { "low" }
        ))));
    }
    let input = format!("v({})", arc.related.to_ascii_lowercase());
    let input_at = trace
        .one_crossing(
            &input,
            0.5 * vdd,
            window.input_rises,
            window.from,
            window.to,
        )
        .map_err(wrap)?;
    let crossing = |share: f64| {
        trace
            .last_crossing(&name, share * on, !window.high, window.from, window.to)
            .map_err(wrap)
    };
    let off = crossing(DISABLED_SHARE)?;
    let transition = crossing(0.2)? - crossing(0.8)?;
    let left = trace.at(&name, window.to).map_err(wrap)?;
    if left.abs() > OFF_SHARE * on.abs() {
        return Err(wrap(Error(format!(
            "{name} still carries {:.1}% of its current at the end of the window",
            100.0 * left.abs() / on.abs()
        ))));
    }
    Ok((off - input_at, transition))
}

// CAPACITANCE

pub(crate) struct ChargeWindows {
    pub(crate) rise: (f64, f64),
    pub(crate) fall: (f64, f64),
}

pub(crate) fn capacitance_point(
    cell: &Cell,
    pin: &str,
    state: &State,
) -> Result<(Point, ChargeWindows), Error> {
    let ramp = ramp_of_slew(CAPACITANCE_SLEW);
    let mut stimulus = Stimulus::new(cell, state)?;
    stimulus.go_to(state)?;
    let rise = stimulus.edge(pin, stimulus.now + LEAD + ramp / 2.0, ramp)?;
    let fall = stimulus.edge(pin, rise.end() + CAPACITANCE_SETTLE + ramp / 2.0, ramp)?;
    let end = fall.end() + CAPACITANCE_SETTLE;
    let point = Point {
        bench: Bench::Drive,
        label: format!("capacitance of {pin} from {}", cell.describe(state)),
        inputs: stimulus.inputs,
        loads: cell.outputs.iter().map(|_| LOADS_PF[0] * PF).collect(),
        presets: BTreeMap::new(),
        held: Vec::new(),
        halt: end,
        step: CAPACITANCE_STEP,
        stored: None,
    };
    let windows = ChargeWindows {
        rise: (rise.start() - LEAD / 2.0, fall.start() - LEAD / 2.0),
        fall: (fall.start() - LEAD / 2.0, end),
    };
    Ok((point, windows))
}

/// Charge over swing of a source's current in both windows, as (rise, fall).
pub(crate) fn charges(
    done: &Done,
    name: &str,
    vdd: f64,
    windows: &ChargeWindows,
) -> Result<(f64, f64), Error> {
    let wrap = |e: Error| Error(format!("{}: {e}", done.name()));
    let rise = -done
        .trace
        .integral(name, windows.rise.0, windows.rise.1)
        .map_err(wrap)?
        / vdd;
    let fall = done
        .trace
        .integral(name, windows.fall.0, windows.fall.1)
        .map_err(wrap)?
        / vdd;
    if !(rise > 0.0 && fall > 0.0) {
        return Err(wrap(Error(format!(
            "{name} carries {rise:e} F rising and {fall:e} F falling, not a capacitance"
        ))));
    }
    Ok((rise, fall))
}

pub(crate) fn off_capacitance_point(
    cell: &Cell,
    vdd: f64,
    output: &str,
    state: &State,
) -> Result<(Point, ChargeWindows), Error> {
    let ramp = ramp_of_slew(CAPACITANCE_SLEW);
    let mut stimulus = Stimulus::new(cell, state)?;
    stimulus.go_to(state)?;
    let rise_start = stimulus.now + LEAD;
    let fall_start = rise_start + ramp + CAPACITANCE_SETTLE;
    let end = fall_start + ramp + CAPACITANCE_SETTLE;
    let held = cell
        .outputs
        .iter()
        .map(|o| {
            if o.name == output {
                vec![
                    (0.0, 0.0),
                    (rise_start, 0.0),
                    (rise_start + ramp, vdd),
                    (fall_start, vdd),
                    (fall_start + ramp, 0.0),
                    (end + 1e-9, 0.0),
                ]
            } else {
                vec![(0.0, 0.0), (end + 1e-9, 0.0)]
            }
        })
        .collect();
    let point = Point {
        bench: Bench::Held,
        label: format!(
            "capacitance of {output} with its driver off, from {}",
            cell.describe(state)
        ),
        inputs: stimulus.inputs,
        loads: Vec::new(),
        presets: BTreeMap::new(),
        held,
        halt: end,
        step: CAPACITANCE_STEP,
        stored: None,
    };
    let windows = ChargeWindows {
        rise: (rise_start - LEAD / 2.0, fall_start - LEAD / 2.0),
        fall: (fall_start - LEAD / 2.0, end),
    };
    Ok((point, windows))
}

// PASSIVE ENERGY

pub(crate) fn passive_point(
    cell: &Cell,
    pin: &str,
    state: &State,
    slew: f64,
) -> Result<(Point, [Window; 2]), Error> {
    let ramp = ramp_of_slew(slew);
    let mut stimulus = Stimulus::new(cell, state)?;
    stimulus.go_to(state)?;
    let before = stimulus.state.clone();
    let rise = stimulus.edge(pin, stimulus.now + LEAD + ramp / 2.0, ramp)?;
    let middle = stimulus.state.clone();
    let fall = stimulus.edge(pin, rise.end() + PASSIVE_SETTLE + ramp / 2.0, ramp)?;
    let end = fall.end() + PASSIVE_SETTLE;
    let windows = [
        Window {
            before: before.clone(),
            after: middle.clone(),
            high: true,
            input_rises: true,
            from: rise.start() - LEAD / 2.0,
            to: fall.start() - LEAD / 2.0,
        },
        Window {
            before: middle,
            after: stimulus.state.clone(),
            high: false,
            input_rises: false,
            from: fall.start() - LEAD / 2.0,
            to: end,
        },
    ];
    let point = Point {
        bench: Bench::Drive,
        label: format!(
            "energy of {pin} from {}, slew {} ns",
            cell.describe(state),
            slew / NS
        ),
        inputs: stimulus.inputs,
        loads: cell.outputs.iter().map(|_| LOADS_PF[0] * PF).collect(),
        presets: BTreeMap::new(),
        held: Vec::new(),
        halt: end,
        step: PASSIVE_STEP,
        stored: None,
    };
    Ok((point, windows))
}

pub(crate) fn passive_energy(
    done: &Done,
    cell: &Cell,
    vdd: f64,
    windows: &[Window; 2],
    leaks: &BTreeMap<State, Leak>,
) -> Result<[f64; 2], Error> {
    let mut energies = [0.0; 2];
    for (slot, window) in energies.iter_mut().zip(windows) {
        for output in &cell.outputs {
            let level = cell.output_level(&window.after, output)?;
            if let Some(high) = level {
                let name = format!("v({})", output.name.to_ascii_lowercase());
                settled(&done.trace, &name, high, vdd, window.to)
                    .map_err(|e| Error(format!("{}: {e}", done.name())))?;
            }
        }
        *slot = supply_energy(&done.trace, cell, vdd, window.from, window.to)?
            - leak_between(leaks, window)? * (window.to - window.from);
    }
    Ok(energies)
}

/// A run of a setup, hold or pulse-width search at `value`, which writes (setup, pulse
/// width) or keeps (hold) `level`, and the time at which its verdict is read.
pub(crate) fn constraint_point(
    cell: &Cell,
    constraint: usize,
    level: bool,
    (pin_slew, related_slew): (f64, f64),
    value: f64,
) -> Result<(Point, f64), Error> {
    let constraint = &cell.constraints[constraint];
    let states = cell.constraint_states(constraint)?;
    let start = &states[usize::from(level)];
    let data = cell.data_pin(constraint)?;
    let (pin_ramp, related_ramp) = (ramp_of_slew(pin_slew), ramp_of_slew(related_slew));
    let mut stimulus = Stimulus::new(cell, start)?;
    let last_end = match constraint.kind {
        ConstraintKind::Setup => {
            let related_at = LEAD + (related_ramp / 2.0).max(pin_ramp / 2.0 + value);
            let pin = stimulus.edge(&data, related_at - value, pin_ramp)?;
            let related = stimulus.edge(&constraint.related, related_at, related_ramp)?;
            pin.end().max(related.end())
        }
        ConstraintKind::Hold => {
            let related_at = LEAD + (related_ramp / 2.0).max(pin_ramp / 2.0 - value);
            let related = stimulus.edge(&constraint.related, related_at, related_ramp)?;
            let pin = stimulus.edge(&data, related_at + value, pin_ramp)?;
            pin.end().max(related.end())
        }
        ConstraintKind::Pulse => {
            let mut closed = cell.with_input(start, &constraint.pin, false)?;
            closed = cell.with_input(&closed, &data, level)?;
            stimulus.go_to(&closed)?;
            let rise_at = stimulus.now + LEAD + related_ramp / 2.0;
            stimulus.edge(&constraint.pin, rise_at, related_ramp)?;
            let fall = stimulus.edge(&constraint.pin, rise_at + value, related_ramp)?;
            fall.end()
        }
    };
    let evaluate = last_end + CONSTRAINT_SETTLE;
    let kind = match constraint.kind {
        ConstraintKind::Setup => "setup",
        ConstraintKind::Hold => "hold",
        ConstraintKind::Pulse => "pulse width",
    };
    let point = Point {
        bench: Bench::Drive,
        label: format!(
            "{kind} of {} against {} at {:.3} ps, {} to {}, slews {} and {} ns",
            constraint.pin,
            constraint.related,
            value * 1e12,
            cell.describe(start),
            u8::from(level),
            pin_slew / NS,
            related_slew / NS
        ),
        inputs: stimulus.inputs,
        loads: cell.outputs.iter().map(|_| LOADS_PF[0] * PF).collect(),
        presets: BTreeMap::new(),
        held: Vec::new(),
        halt: evaluate,
        step: CONSTRAINT_STEP,
        stored: None,
    };
    Ok((point, evaluate))
}

/// A search run passes when, after the window, the stored node and every driven output
/// stand within 10% of the supply of the rails they must hold: the written level for
/// setup and pulse width, the kept level for hold.
pub(crate) fn passes(
    trace: &Trace,
    cell: &Cell,
    vdd: f64,
    wanted: bool,
    at: f64,
) -> Result<bool, Error> {
    let node = cell
        .state_net
        .as_ref()
        .ok_or_else(|| Error("a search needs the stored node".to_string()))?;
    let stored = trace.at(&format!("v(xdut.{})", node.to_ascii_lowercase()), at)?;
    if stored_level(stored, vdd) != Some(wanted) {
        return Ok(false);
    }
    let state = State {
        inputs: cell
            .inputs
            .iter()
            .map(|pin| Ok(trace.at(&format!("v({})", pin.to_ascii_lowercase()), at)? > vdd / 2.0))
            .collect::<Result<Vec<bool>, Error>>()?,
        stored: Some(wanted),
    };
    for output in &cell.outputs {
        if let Some(expected) = cell.output_level(&state, output)? {
            let value = trace.at(&format!("v({})", output.name.to_ascii_lowercase()), at)?;
            if stored_level(value, vdd) != Some(expected) {
                return Ok(false);
            }
        }
    }
    Ok(true)
}

#[cfg(test)]
mod tests {
    use super::*;

    const DRIVER: &str = include_str!("../cells/ix_wldrv_x4.toml");

    fn driver() -> Cell {
        Cell::parse(DRIVER).unwrap()
    }

    fn state(a: bool, en: bool) -> State {
        State {
            inputs: vec![a, en],
            stored: None,
        }
    }

    // A toggles with EN high; `high` is the level of the arc's own output after the edge.
    fn window(a_rises: bool, high: bool) -> Window {
        Window {
            before: state(!a_rises, true),
            after: state(a_rises, true),
            high,
            input_rises: a_rises,
            from: 0.0,
            to: 4e-9,
        }
    }

    const LOAD: f64 = 54.3e-15;

    #[test]
    fn charged_load_counts_every_rising_output() {
        let cell = driver();
        let first = LOADS_PF[0] * PF;
        let wl_from_a = 0;
        let wl_n_from_a = 2;
        assert_eq!(cell.arcs[wl_n_from_a].output, "WL_N");
        // WL rises and WL_N falls, then the other way round
        assert_eq!(
            charged_load(&cell, wl_from_a, LOAD, &window(true, true)).unwrap(),
            LOAD
        );
        assert_eq!(
            charged_load(&cell, wl_from_a, LOAD, &window(false, false)).unwrap(),
            first
        );
        assert_eq!(
            charged_load(&cell, wl_n_from_a, LOAD, &window(true, false)).unwrap(),
            first
        );
        assert_eq!(
            charged_load(&cell, wl_n_from_a, LOAD, &window(false, true)).unwrap(),
            LOAD
        );
    }

    #[test]
    fn charged_load_of_a_single_output_cell_is_its_own_load() {
        let cell = crate::cell::tests_support::latch();
        let window = Window {
            before: State {
                inputs: vec![false, true, true],
                stored: Some(false),
            },
            after: State {
                inputs: vec![true, true, true],
                stored: Some(true),
            },
            high: true,
            input_rises: true,
            from: 0.0,
            to: 1e-9,
        };
        assert_eq!(charged_load(&cell, 0, LOAD, &window).unwrap(), LOAD);
        let falling = Window {
            high: false,
            ..window
        };
        assert_eq!(charged_load(&cell, 0, LOAD, &falling).unwrap(), 0.0);
    }

    fn trace(wl_n_at_end: f64) -> Trace {
        let text = format!(
            " time v(a) v(wl) v(wl_n)\n 0 0 0 1.2\n 2e-9 1.2 1.2 0.6\n 4e-9 1.2 1.2 {wl_n_at_end}\n"
        );
        Trace::parse(
            &text,
            &["v(a)".into(), "v(wl)".into(), "v(wl_n)".into()],
            "test",
        )
        .unwrap()
    }

    #[test]
    fn the_other_output_must_settle_in_the_window() {
        let cell = driver();
        // WL_N falls from A's rise; the limit is 2% of 1.2 V
        others_settled(&trace(0.0), &cell, 0, 1.2, &window(true, true)).unwrap();
        others_settled(&trace(0.023), &cell, 0, 1.2, &window(true, true)).unwrap();
        let error = others_settled(&trace(0.025), &cell, 0, 1.2, &window(true, true)).unwrap_err();
        assert!(error.0.contains("v(wl_n)"), "{error}");
        // a trace without the other output
        let text = " time v(a) v(wl)\n 0 0 0\n 4e-9 1.2 1.2\n";
        let short = Trace::parse(text, &["v(a)".into(), "v(wl)".into()], "test").unwrap();
        assert!(others_settled(&short, &cell, 0, 1.2, &window(true, true)).is_err());
    }

    // WE to Z rising: D=1 WE=0 RE=1 IQ=0, a closed latch
    fn closed() -> State {
        State {
            inputs: vec![true, false, true],
            stored: Some(false),
        }
    }

    #[test]
    fn a_delay_point_is_one_edge_from_the_side_state() {
        let cell = crate::cell::tests_support::latch();
        let we_to_z = 1;
        assert_eq!(cell.arcs[we_to_z].related, "WE");
        let segment = Segment {
            before: closed(),
            high: true,
        };
        let (point, window) = delay_point(&cell, we_to_z, &segment, 18.6e-12, 1e-15, None).unwrap();
        assert_eq!(point.stored, Some(false));
        let edges: Vec<usize> = point.inputs.iter().map(|w| w.edges.len()).collect();
        assert_eq!(edges, vec![0, 1, 0], "WE alone moves");
        let initial: Vec<bool> = point.inputs.iter().map(|w| w.initial).collect();
        assert_eq!(initial, closed().inputs);
        assert_eq!(window.after.stored, Some(true));
        assert!((point.inputs[1].edges[0].start() - LEAD).abs() < 1e-15);
    }

    fn stored_trace(at_start: f64, before_edge: f64) -> Trace {
        let text = format!(" time v(xdut.q)\n 0 {at_start}\n 1e-10 {before_edge}\n 1e-9 1.2\n");
        Trace::parse(&text, &["v(xdut.q)".into()], "test").unwrap()
    }

    #[test]
    fn the_stored_level_must_hold_until_the_edge() {
        let cell = crate::cell::tests_support::latch();
        let window = Window {
            before: closed(),
            after: closed(),
            high: true,
            input_rises: true,
            from: 1e-10,
            to: 1e-9,
        };
        held_from_the_start(&stored_trace(0.0, 0.119), &cell, 1.2, &window).unwrap();
        for (start, edge) in [(1.2, 0.0), (0.0, 0.121), (0.121, 0.0)] {
            let error =
                held_from_the_start(&stored_trace(start, edge), &cell, 1.2, &window).unwrap_err();
            assert!(error.0.contains("stored node q"), "{error}");
        }
        let text = " time v(z)\n 0 0\n 1e-9 1.2\n";
        let without = Trace::parse(text, &["v(z)".into()], "test").unwrap();
        assert!(held_from_the_start(&without, &cell, 1.2, &window).is_err());
        // a cell without a latch has nothing to hold
        held_from_the_start(&without, &driver(), 1.2, &self::window(true, true)).unwrap();
    }
}
