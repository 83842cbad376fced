use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use views::liberty::LibCell;

use crate::cell::{ArcKind, Cell, ConstraintKind, State};
use crate::corner::Corner;
use crate::deck::Point;
use crate::grid::{CONSTRAINT_SLEWS_NS, LOADS_PF, SLEWS_NS};
use crate::library::{assemble, CornerResults, DelayTables, DisableTables, PassiveTables};
use crate::netlist::Netlist;
use crate::points::{
    bilinear, capacitance_point, charges, constraint_point, delay_point, disable_point,
    measure_delay, measure_disable, measure_timing, off_capacitance_point, passes, passive_energy,
    passive_point, read_leakage, Leak, Prediction, Segment, Window, MIN_STEP, NS, PF, STEP_SHARE,
};
use crate::rounds::{Done, Executor, Task};
use crate::search::{Search, LIMITS};
use crate::wave::ramp_of_slew;
use crate::worst::slowest;
use crate::{fail, Error};

// SEARCHES

const NEIGHBOUR_WIDTH: f64 = 16e-12;
const NEIGHBOUR_SHARE: f64 = 0.25;
const PARTNER_WIDTH: f64 = 8e-12;
// The swept points are shared out over this many search rounds.
const SWEEP_ROUNDS: usize = 20;
const FIRST_WIDTH: f64 = 64e-12;
const PULSE_FLOOR: f64 = 1e-12;

pub struct Request {
    pub cell: Cell,
    pub netlist: Netlist,
    pub corners: Vec<Corner>,
    pub kit: PathBuf,
    pub area: f64,
    pub folder: PathBuf, // build/charz/CELL
    pub workers: usize,
}

pub struct Outcome {
    pub cells: Vec<LibCell>, // one per corner, in the request's order
    pub counts: Counts,
}

#[derive(Debug, Default, Clone, PartialEq)]
pub struct Counts {
    pub rounds: usize,
    pub processes: usize,
    pub transients: usize,
    pub operating_points: usize,
    pub corner_runs: usize,  // the side states at the table's corners
    pub table_runs: usize,   // swept points, one run for each direction of its arc
    pub table_points: usize, // entries of delay, slew, energy and disable tables
    pub capacitance_runs: usize,
    pub searches: usize,
    pub bracket_runs: usize, // both ends of each bracket, and each doubling
    pub bisection_steps: usize,
    pub round_seconds: Vec<f64>, // wall time of each round
}

// CONSTRAINTS

#[derive(Debug, Clone)]
struct Chain {
    corner: usize,
    constraint: usize,
    level: bool,
    row: usize,
    column: usize,
    search: Option<Search>,
    partner: Option<usize>, // the setup chain that a hold chain starts from
    values: Vec<f64>,
    probes: Vec<(usize, f64, f64)>, // task index, value, time of the verdict
}

fn chain_slews(cell: &Cell, chain: &Chain) -> (f64, f64) {
    let constraint = &cell.constraints[chain.constraint];
    let column = CONSTRAINT_SLEWS_NS[chain.column] * NS;
    match constraint.kind {
        ConstraintKind::Pulse => (column, column),
        _ => (CONSTRAINT_SLEWS_NS[chain.row] * NS, column),
    }
}

fn first_search(
    cell: &Cell,
    chain_constraint: usize,
    pin_slew: f64,
    related_slew: f64,
) -> Result<Search, Error> {
    let constraint = &cell.constraints[chain_constraint];
    let (pin_ramp, related_ramp) = (ramp_of_slew(pin_slew), ramp_of_slew(related_slew));
    let width = FIRST_WIDTH + 0.25 * (pin_ramp + related_ramp);
    match constraint.kind {
        ConstraintKind::Pulse => {
            Search::with_floor(related_ramp + 100e-12, width, LIMITS, PULSE_FLOOR)
        }
        _ => Search::new(0.0, width, LIMITS),
    }
}

/// The search of the next column starts from its neighbour's result, moved on along the
/// line through the two results before it where there are two, in a bracket that widens
/// with the step between the neighbour and the start.
fn next_search(cell: &Cell, chain: &Chain) -> Result<Search, Error> {
    let ramp = |column: usize| ramp_of_slew(CONSTRAINT_SLEWS_NS[column] * NS);
    let column = chain.column;
    let neighbour = chain.values[column - 1];
    let centre = if column >= 2 {
        let slope = (neighbour - chain.values[column - 2]) / (ramp(column - 1) - ramp(column - 2));
        neighbour + slope * (ramp(column) - ramp(column - 1))
    } else {
        neighbour
    };
    let spread = if column >= 2 {
        (centre - neighbour).abs()
    } else {
        ramp(column) - ramp(column - 1)
    };
    let width = NEIGHBOUR_WIDTH + NEIGHBOUR_SHARE * spread;
    match cell.constraints[chain.constraint].kind {
        ConstraintKind::Pulse => {
            Search::with_floor(centre.max(PULSE_FLOOR), width, LIMITS, PULSE_FLOOR)
        }
        _ => Search::new(centre, width, LIMITS),
    }
}

// SIDE STATES AT THE TABLE'S CORNERS

const CORNERS: [(usize, usize); 4] = [(0, 0), (0, 6), (6, 0), (6, 6)];

struct CornerEntry {
    corner: usize,
    arc: usize,
    high: bool,
    state: usize,
    point: (usize, usize),
    task: usize,
    window: Window,
}

/// Runs of an arc's side states at the table's corners, one for each state and
/// direction. Returns the number of runs.
fn push_arc_corners(
    cell: &Cell,
    corner: usize,
    arc_index: usize,
    tasks: &mut Vec<Task>,
    entries: &mut Vec<CornerEntry>,
) -> Result<usize, Error> {
    let mut runs = 0;
    for (high, states) in cell.side_states(&cell.arcs[arc_index])?.iter().rev() {
        for (state_index, state) in states.iter().enumerate() {
            let segment = Segment {
                before: state.clone(),
                high: *high,
            };
            for (i, j) in CORNERS {
                let (point, window) = delay_point(
                    cell,
                    arc_index,
                    &segment,
                    SLEWS_NS[i] * NS,
                    LOADS_PF[j] * PF,
                    None,
                )?;
                entries.push(CornerEntry {
                    corner,
                    arc: arc_index,
                    high: *high,
                    state: state_index,
                    point: (i, j),
                    task: tasks.len(),
                    window,
                });
                runs += 1;
                tasks.push(Task::Transient { corner, point });
            }
        }
    }
    Ok(runs)
}

/// The slowest side state of each direction of an arc, from its corner runs, and the
/// corner timings of that state, which predict the sweep's windows and steps.
fn plan_arc(
    cell: &Cell,
    corner: &Corner,
    corner_index: usize,
    arc_index: usize,
    entries: &[CornerEntry],
    done: &[Done],
) -> Result<ArcPlan, Error> {
    let arc = &cell.arcs[arc_index];
    let sides = cell.side_states(arc)?;
    let mut plan = ArcPlan {
        arc: arc_index,
        chosen: [None, None],
        predictions: [[[Prediction {
            delay: 0.0,
            slew: 0.0,
        }; 2]; 2]; 2],
    };
    for (high, states) in sides.iter() {
        if states.is_empty() {
            continue;
        }
        let direction = usize::from(*high);
        let mut delays: Vec<Vec<f64>> = vec![Vec::new(); states.len()];
        let mut measured: Vec<BTreeMap<(usize, usize), Prediction>> =
            vec![BTreeMap::new(); states.len()];
        for entry in entries {
            if entry.corner == corner_index && entry.arc == arc_index && entry.high == *high {
                let timing = measure_timing(
                    &done[entry.task],
                    cell,
                    arc_index,
                    corner.vdd,
                    &entry.window,
                )?;
                delays[entry.state].push(timing.delay);
                measured[entry.state].insert(entry.point, timing);
            }
        }
        let pick = slowest(&delays).map_err(|e| {
            Error(format!(
                "{} at {}: arc {}->{}: {e}",
                cell.name, corner.name, arc.related, arc.output
            ))
        })?;
        plan.chosen[direction] = Some(states[pick].clone());
        for (a, i) in [0, 6].into_iter().enumerate() {
            for (b, j) in [0, 6].into_iter().enumerate() {
                plan.predictions[direction][a][b] = *measured[pick]
                    .get(&(i, j))
                    .ok_or_else(|| Error("a corner point is missing".to_string()))?;
            }
        }
    }
    Ok(plan)
}

/// The runs of one swept point of an arc, one for each direction's slowest side state,
/// with the window and step that the corner runs predict, or a fixed step.
fn sweep_point(
    cell: &Cell,
    plan: &ArcPlan,
    i: usize,
    j: usize,
    step: Option<f64>,
) -> Result<Vec<(Point, Window)>, Error> {
    let (slew, load) = (SLEWS_NS[i] * NS, LOADS_PF[j] * PF);
    let mut runs = Vec::new();
    for direction in [1, 0] {
        let Some(state) = &plan.chosen[direction] else {
            continue;
        };
        let table = &plan.predictions[direction];
        let delays = [
            [table[0][0].delay, table[0][1].delay],
            [table[1][0].delay, table[1][1].delay],
        ];
        let edges = [
            [table[0][0].slew, table[0][1].slew],
            [table[1][0].slew, table[1][1].slew],
        ];
        let prediction = Prediction {
            delay: bilinear(&delays, slew, load),
            slew: bilinear(&edges, slew, load).max(MIN_STEP * STEP_SHARE),
        };
        let segment = Segment {
            before: state.clone(),
            high: direction == 1,
        };
        let (mut point, window) =
            delay_point(cell, plan.arc, &segment, slew, load, Some(prediction))?;
        if let Some(step) = step {
            point.step = step;
        }
        runs.push((point, window));
    }
    Ok(runs)
}

/// Delay and slew, in that order, of the falling and the rising output.
pub type Swept = [Option<(f64, f64)>; 2];

/// Delay and slew of the given grid points of one arc at
/// one corner, as the characterisation sweeps them, or with a fixed largest time step.
/// The time-step test compares the two.
pub fn sweep_arc(
    request: &Request,
    corner: usize,
    arc: usize,
    points: &[(usize, usize)],
    step: Option<f64>,
) -> Result<Vec<Swept>, Error> {
    let cell = &request.cell;
    if matches!(
        cell.arcs.get(arc).map(|a| a.kind),
        None | Some(ArcKind::Disable)
    ) {
        return fail(format!("arc {arc} of {} is not a delay arc", cell.name));
    }
    let mut executor = Executor {
        request,
        counts: Counts::default(),
    };
    let mut tasks = Vec::new();
    let mut entries = Vec::new();
    push_arc_corners(cell, corner, arc, &mut tasks, &mut entries)?;
    let done = executor.run(tasks)?;
    let plan = plan_arc(cell, &request.corners[corner], corner, arc, &entries, &done)?;
    let mut tasks = Vec::new();
    let mut windows = Vec::new();
    for (number, (i, j)) in points.iter().enumerate() {
        for (point, window) in sweep_point(cell, &plan, *i, *j, step)? {
            windows.push((number, window));
            tasks.push(Task::Transient { corner, point });
        }
    }
    let done = executor.run(tasks)?;
    let mut found: Vec<Swept> = vec![[None, None]; points.len()];
    for (result, (number, window)) in done.iter().zip(&windows) {
        let timing = measure_timing(result, cell, arc, request.corners[corner].vdd, window)?;
        found[*number][usize::from(window.high)] = Some((timing.delay, timing.slew));
    }
    Ok(found)
}

// SWEPT TABLES

enum Sweep {
    Delay {
        corner: usize,
        arc: usize,
        i: usize,
        j: usize,
        window: Window,
    },
    Disable {
        corner: usize,
        arc: usize,
        direction: usize,
        i: usize,
        window: Window,
    },
    Passive {
        corner: usize,
        passive: usize,
        i: usize,
        windows: [Window; 2],
    },
}

impl Sweep {
    fn corner(&self) -> usize {
        match self {
            Sweep::Delay { corner, .. }
            | Sweep::Disable { corner, .. }
            | Sweep::Passive { corner, .. } => *corner,
        }
    }
}

#[allow(clippy::too_many_arguments)]
fn record(
    sweep: &Sweep,
    done: &Done,
    cell: &Cell,
    request: &Request,
    leaks: &[BTreeMap<State, Leak>],
    results: &mut [CornerResults],
    size: (usize, usize),
    loads: &[f64],
) -> Result<(), Error> {
    let vdd = request.corners[sweep.corner()].vdd;
    match sweep {
        Sweep::Delay {
            corner,
            arc,
            i,
            j,
            window,
        } => {
            let tables = results[*corner]
                .delays
                .entry(*arc)
                .or_insert_with(|| DelayTables {
                    delay: [None, None],
                    slew: [None, None],
                    energy: [None, None],
                });
            let direction = usize::from(window.high);
            let result = measure_delay(done, cell, *arc, vdd, loads[*j], window, &leaks[*corner])?;
            for (table, value) in [
                (&mut tables.delay, result.delay),
                (&mut tables.slew, result.slew),
                (&mut tables.energy, result.energy),
            ] {
                table[direction].get_or_insert_with(|| vec![vec![f64::NAN; size.1]; size.0])[*i]
                    [*j] = value;
            }
        }
        Sweep::Disable {
            corner,
            arc,
            direction,
            i,
            window,
        } => {
            let (delay, transition) = measure_disable(done, cell, *arc, vdd, window)?;
            let tables = results[*corner]
                .disables
                .entry(*arc)
                .or_insert_with(|| DisableTables {
                    delay: [None, None],
                    transition: [None, None],
                });
            tables.delay[*direction].get_or_insert_with(|| vec![f64::NAN; size.0])[*i] = delay;
            tables.transition[*direction].get_or_insert_with(|| vec![f64::NAN; size.0])[*i] =
                transition;
        }
        Sweep::Passive {
            corner,
            passive,
            i,
            windows,
        } => {
            let energies = passive_energy(done, cell, vdd, windows, &leaks[*corner])?;
            let tables = results[*corner]
                .passives
                .entry(*passive)
                .or_insert_with(|| PassiveTables {
                    rise: vec![f64::NAN; size.0],
                    fall: vec![f64::NAN; size.0],
                });
            tables.rise[*i] = energies[0];
            tables.fall[*i] = energies[1];
        }
    }
    Ok(())
}

// CHARACTERISATION

struct ArcPlan {
    arc: usize,
    chosen: [Option<State>; 2],
    predictions: [[[Prediction; 2]; 2]; 2], // direction, slew corner, load corner
}

pub fn characterise(request: &Request) -> Result<Outcome, Error> {
    let cell = &request.cell;
    for corner in &request.corners {
        let folder = request.folder.join(&corner.name);
        if folder.exists() {
            std::fs::remove_dir_all(&folder)
                .map_err(|e| Error(format!("{}: {e}", folder.display())))?;
        }
    }
    let mut executor = Executor {
        request,
        counts: Counts::default(),
    };
    let corners = request.corners.len();
    let slews: Vec<f64> = SLEWS_NS.iter().map(|s| s * NS).collect();
    let grid_loads: Vec<f64> = LOADS_PF.iter().map(|l| l * PF).collect();

    // ROUND ONE: leakage, capacitance, the side states at the table's corners, and the
    // first step of every search
    let mut tasks: Vec<Task> = Vec::new();
    let mut op_tasks = Vec::new();
    let mut capacitance_tasks = Vec::new(); // corner, pin, index, windows
    let mut off_tasks = Vec::new();
    let mut arc_corner_entries = Vec::new();
    let mut corner_runs = 0;
    let mut disable_corner_tasks = Vec::new();
    let mut passive_corner_tasks = Vec::new();
    for corner in 0..corners {
        let vdd = request.corners[corner].vdd;
        op_tasks.push(tasks.len());
        tasks.push(Task::Op { corner });
        for pin in &cell.inputs {
            for state in cell.states()? {
                if state.inputs[cell.input_index(pin)?] {
                    continue;
                }
                let (point, windows) = capacitance_point(cell, pin, &state)?;
                capacitance_tasks.push((corner, pin.clone(), tasks.len(), windows));
                tasks.push(Task::Transient { corner, point });
            }
        }
        for output in cell.outputs.iter().filter(|o| o.three_state.is_some()) {
            for state in cell.states()? {
                if cell.output_level(&state, output)?.is_none() {
                    let (point, windows) = off_capacitance_point(cell, vdd, &output.name, &state)?;
                    off_tasks.push((corner, output.name.clone(), tasks.len(), windows));
                    tasks.push(Task::Transient { corner, point });
                }
            }
        }
        for (arc_index, arc) in cell.arcs.iter().enumerate() {
            let sides = cell.side_states(arc)?;
            if arc.kind == ArcKind::Disable {
                for (high, states) in sides.iter() {
                    for (state_index, state) in states.iter().enumerate() {
                        for slew_index in [0, slews.len() - 1] {
                            let (point, window) = disable_point(
                                cell,
                                arc_index,
                                vdd,
                                state,
                                *high,
                                slews[slew_index],
                            )?;
                            disable_corner_tasks.push((
                                corner,
                                arc_index,
                                *high,
                                state_index,
                                slew_index,
                                tasks.len(),
                                window,
                            ));
                            tasks.push(Task::Transient { corner, point });
                        }
                    }
                }
                continue;
            }
            corner_runs +=
                push_arc_corners(cell, corner, arc_index, &mut tasks, &mut arc_corner_entries)?;
        }
        for (passive_index, passive) in cell.passives.iter().enumerate() {
            for (state_index, state) in cell.passive_states(passive)?.iter().enumerate() {
                for slew_index in [0, slews.len() - 1] {
                    let (point, windows) =
                        passive_point(cell, &passive.pin, state, slews[slew_index])?;
                    passive_corner_tasks.push((
                        corner,
                        passive_index,
                        state_index,
                        slew_index,
                        tasks.len(),
                        windows,
                    ));
                    tasks.push(Task::Transient { corner, point });
                }
            }
        }
    }

    // SEARCH CHAINS
    let mut chains: Vec<Chain> = Vec::new();
    for corner in 0..corners {
        for (constraint_index, constraint) in cell.constraints.iter().enumerate() {
            let rows = match constraint.kind {
                ConstraintKind::Pulse => 1,
                _ => CONSTRAINT_SLEWS_NS.len(),
            };
            for level in [false, true] {
                for row in 0..rows {
                    chains.push(Chain {
                        corner,
                        constraint: constraint_index,
                        level,
                        row,
                        column: 0,
                        search: None,
                        partner: None,
                        values: Vec::new(),
                        probes: Vec::new(),
                    });
                }
            }
        }
    }
    // A hold search starts from the setup of the same data edge at the same slews,
    // negated: a rising D before the latch samples it writes a 1, after it keeps the 0,
    // so both searches bound the same instant.
    for index in 0..chains.len() {
        let constraint = &cell.constraints[chains[index].constraint];
        if constraint.kind != ConstraintKind::Hold {
            continue;
        }
        let partner = (0..chains.len()).find(|other| {
            let setup = &cell.constraints[chains[*other].constraint];
            setup.kind == ConstraintKind::Setup
                && setup.pin == constraint.pin
                && setup.related == constraint.related
                && setup.related_rises == constraint.related_rises
                && chains[*other].corner == chains[index].corner
                && chains[*other].level != chains[index].level
                && chains[*other].row == chains[index].row
        });
        chains[index].partner = partner;
    }
    for chain in chains.iter_mut().filter(|c| c.partner.is_none()) {
        let (pin_slew, related_slew) = chain_slews(cell, chain);
        chain.search = Some(first_search(
            cell,
            chain.constraint,
            pin_slew,
            related_slew,
        )?);
    }
    executor.counts.searches = chains.len() * CONSTRAINT_SLEWS_NS.len();
    let issue = |chains: &mut Vec<Chain>, tasks: &mut Vec<Task>| -> Result<(), Error> {
        for index in 0..chains.len() {
            if chains[index].search.is_none() && chains[index].column < CONSTRAINT_SLEWS_NS.len() {
                if let Some(partner) = chains[index].partner {
                    if let Some(setup) = chains[partner].values.get(chains[index].column) {
                        chains[index].search = Some(Search::new(-setup, PARTNER_WIDTH, LIMITS)?);
                    }
                }
            }
        }
        for chain in chains.iter_mut() {
            chain.probes.clear();
            let Some(search) = &chain.search else {
                continue;
            };
            for value in search.probes() {
                let (point, evaluate) = constraint_point(
                    cell,
                    chain.constraint,
                    chain.level,
                    chain_slews(cell, chain),
                    value,
                )
                .map_err(|e| {
                    Error(format!(
                        "{} at {}: {e}",
                        cell.name, request.corners[chain.corner].name
                    ))
                })?;
                chain.probes.push((tasks.len(), value, evaluate));
                tasks.push(Task::Transient {
                    corner: chain.corner,
                    point,
                });
            }
        }
        Ok(())
    };
    issue(&mut chains, &mut tasks)?;
    let done = executor.run(tasks)?;

    // LEAKAGE
    let mut leaks: Vec<BTreeMap<State, Leak>> = Vec::new();
    for (corner, task) in op_tasks.iter().enumerate() {
        let setup = executor.setup(corner);
        leaks.push(read_leakage(&done[*task], cell, &setup)?);
    }

    // CAPACITANCE
    let mut capacitances: Vec<BTreeMap<String, (f64, f64)>> = vec![BTreeMap::new(); corners];
    for (corner, pin, task, windows) in &capacitance_tasks {
        let vdd = request.corners[*corner].vdd;
        let (rise, fall) = charges(
            &done[*task],
            &format!("i(v_{})", pin.to_ascii_lowercase()),
            vdd,
            windows,
        )?;
        let entry = capacitances[*corner]
            .entry(pin.clone())
            .or_insert((0.0, 0.0));
        *entry = (entry.0.max(rise), entry.1.max(fall));
    }
    for (corner, output, task, windows) in &off_tasks {
        let vdd = request.corners[*corner].vdd;
        let (rise, fall) = charges(
            &done[*task],
            &format!("i(v_hold_{})", output.to_ascii_lowercase()),
            vdd,
            windows,
        )?;
        let entry = capacitances[*corner]
            .entry(output.clone())
            .or_insert((0.0, 0.0));
        *entry = (entry.0.max(rise), entry.1.max(fall));
    }
    executor.counts.capacitance_runs = capacitance_tasks.len() + off_tasks.len();

    // SIDE STATES
    executor.counts.corner_runs =
        corner_runs + disable_corner_tasks.len() + passive_corner_tasks.len();
    let mut plans: Vec<Vec<ArcPlan>> = Vec::new();
    for corner in 0..corners {
        let vdd = request.corners[corner].vdd;
        let mut corner_plans = Vec::new();
        for (arc_index, arc) in cell.arcs.iter().enumerate() {
            if arc.kind != ArcKind::Disable {
                corner_plans.push(plan_arc(
                    cell,
                    &request.corners[corner],
                    corner,
                    arc_index,
                    &arc_corner_entries,
                    &done,
                )?);
                continue;
            }
            let mut plan = ArcPlan {
                arc: arc_index,
                chosen: [None, None],
                predictions: [[[Prediction {
                    delay: 0.0,
                    slew: 0.0,
                }; 2]; 2]; 2],
            };
            for (high, states) in cell.side_states(arc)?.iter() {
                if states.is_empty() {
                    continue;
                }
                let mut delays: Vec<Vec<f64>> = vec![Vec::new(); states.len()];
                for (c, a, h, s, _, task, window) in &disable_corner_tasks {
                    if *c == corner && *a == arc_index && h == high {
                        let (delay, _) =
                            measure_disable(&done[*task], cell, arc_index, vdd, window)?;
                        delays[*s].push(delay);
                    }
                }
                let pick = slowest(&delays).map_err(|e| {
                    Error(format!(
                        "{} at {}: arc {}->{}: {e}",
                        cell.name, request.corners[corner].name, arc.related, arc.output
                    ))
                })?;
                plan.chosen[usize::from(*high)] = Some(states[pick].clone());
            }
            corner_plans.push(plan);
        }
        plans.push(corner_plans);
    }

    let mut passive_picks: Vec<Vec<State>> = Vec::new();
    for (corner, leak) in leaks.iter().enumerate() {
        let vdd = request.corners[corner].vdd;
        let mut picks = Vec::new();
        for (passive_index, passive) in cell.passives.iter().enumerate() {
            let states = cell.passive_states(passive)?;
            let mut energies: Vec<Vec<f64>> = vec![Vec::new(); states.len()];
            for (c, p, s, _, task, windows) in &passive_corner_tasks {
                if *c == corner && *p == passive_index {
                    let [rise, fall] = passive_energy(&done[*task], cell, vdd, windows, leak)?;
                    energies[*s].push(rise + fall);
                }
            }
            let pick = slowest(&energies).map_err(|e| {
                Error(format!(
                    "{} at {}: energy of {}: {e}",
                    cell.name, request.corners[corner].name, passive.pin
                ))
            })?;
            picks.push(states[pick].clone());
        }
        passive_picks.push(picks);
    }

    // SEARCH STEP
    let feed = |chains: &mut Vec<Chain>, done: &[Done], counts: &mut Counts| -> Result<(), Error> {
        for chain in chains.iter_mut() {
            if chain.probes.is_empty() {
                continue;
            }
            let vdd = request.corners[chain.corner].vdd;
            let mut verdicts = Vec::new();
            let mut last_deck = String::new();
            for (task, value, evaluate) in &chain.probes {
                let result = &done[*task];
                last_deck = result.name();
                let pass = passes(&result.trace, cell, vdd, chain.level, *evaluate)
                    .map_err(|e| Error(format!("{}: {e}", result.name())))?;
                verdicts.push((*value, pass));
            }
            let search = chain
                .search
                .as_mut()
                .ok_or_else(|| Error("a search was fed before it started".to_string()))?;
            let halvings = search.halvings;
            search
                .feed(&verdicts)
                .map_err(|e| Error(format!("{last_deck}: {e}")))?;
            let halvings = search.halvings - halvings;
            counts.bisection_steps += halvings;
            counts.bracket_runs += verdicts.len() - halvings;
            chain.probes.clear();
            if let Some(result) = search.result() {
                chain.values.push(result);
                chain.column += 1;
                chain.search =
                    if chain.column < CONSTRAINT_SLEWS_NS.len() && chain.partner.is_none() {
                        Some(next_search(cell, chain)?)
                    } else {
                        None
                    };
            }
        }
        Ok(())
    };
    feed(&mut chains, &done, &mut executor.counts)?;

    // SWEPT POINTS
    let mut queue: Vec<(Sweep, Point)> = Vec::new();
    for corner in 0..corners {
        let vdd = request.corners[corner].vdd;
        for plan in &plans[corner] {
            let arc = &cell.arcs[plan.arc];
            if arc.kind == ArcKind::Disable {
                for (direction, chosen) in plan.chosen.iter().enumerate() {
                    if let Some(state) = chosen {
                        for (i, slew) in slews.iter().enumerate() {
                            let (point, window) =
                                disable_point(cell, plan.arc, vdd, state, direction == 1, *slew)?;
                            queue.push((
                                Sweep::Disable {
                                    corner,
                                    arc: plan.arc,
                                    direction,
                                    i,
                                    window,
                                },
                                point,
                            ));
                        }
                    }
                }
                continue;
            }
            for i in 0..slews.len() {
                for j in 0..grid_loads.len() {
                    for (point, window) in sweep_point(cell, plan, i, j, None)? {
                        queue.push((
                            Sweep::Delay {
                                corner,
                                arc: plan.arc,
                                i,
                                j,
                                window,
                            },
                            point,
                        ));
                    }
                }
            }
        }
        for (passive_index, passive) in cell.passives.iter().enumerate() {
            let state = &passive_picks[corner][passive_index];
            for (i, slew) in slews.iter().enumerate() {
                let (point, windows) = passive_point(cell, &passive.pin, state, *slew)?;
                queue.push((
                    Sweep::Passive {
                        corner,
                        passive: passive_index,
                        i,
                        windows,
                    },
                    point,
                ));
            }
        }
    }
    executor.counts.table_runs = queue.len();
    queue.reverse();

    let size = (slews.len(), grid_loads.len());
    let mut results: Vec<CornerResults> = (0..corners)
        .map(|corner| CornerResults {
            leakage: leaks[corner]
                .iter()
                .map(|(s, l)| (s.clone(), l.total))
                .collect(),
            capacitance: capacitances[corner].clone(),
            delays: BTreeMap::new(),
            disables: BTreeMap::new(),
            passives: BTreeMap::new(),
            constraints: BTreeMap::new(),
        })
        .collect();

    // LATER ROUNDS
    // The searches step once a round, and the swept points are shared out over the
    // rounds, so that both workers stay busy while the searches wait on each other.
    let share = queue.len().div_ceil(SWEEP_ROUNDS);
    while !queue.is_empty() || chains.iter().any(|c| c.column < CONSTRAINT_SLEWS_NS.len()) {
        let mut tasks = Vec::new();
        let searching = chains.iter().any(|c| c.column < CONSTRAINT_SLEWS_NS.len());
        let take = if searching {
            share.min(queue.len())
        } else {
            queue.len()
        };
        let mut taken = Vec::new();
        for _ in 0..take {
            let (sweep, point) = queue.pop().expect("a queued point");
            let corner = sweep.corner();
            taken.push((sweep, tasks.len()));
            tasks.push(Task::Transient { corner, point });
        }
        issue(&mut chains, &mut tasks)?;
        if tasks.is_empty() {
            return fail(format!("{}: the searches wait on each other", cell.name));
        }
        let done = executor.run(tasks)?;
        for (sweep, task) in &taken {
            record(
                sweep,
                &done[*task],
                cell,
                request,
                &leaks,
                &mut results,
                size,
                &grid_loads,
            )?;
            executor.counts.table_points += match sweep {
                Sweep::Delay { .. } => 3,
                _ => 2,
            };
        }
        feed(&mut chains, &done, &mut executor.counts)?;
    }
    for chain in &chains {
        let entry = results[chain.corner]
            .constraints
            .entry((chain.constraint, chain.level))
            .or_insert_with(|| {
                vec![vec![f64::NAN; CONSTRAINT_SLEWS_NS.len()]; CONSTRAINT_SLEWS_NS.len()]
            });
        entry[chain.row] = chain.values.clone();
    }

    let cells = (0..corners)
        .map(|corner| assemble(cell, request.area, &results[corner]))
        .collect::<Result<Vec<_>, Error>>()?;
    Ok(Outcome {
        cells,
        counts: executor.counts,
    })
}

/// The run folder of a cell.
pub fn folder(root: &Path, cell: &str) -> PathBuf {
    root.join("build").join("charz").join(cell)
}
