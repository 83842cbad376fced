use std::collections::{BTreeMap, VecDeque};

use crate::cell::{Cell, State};
use crate::{fail, Error};

// Times are in seconds. A ramp is the full 0 to 100% duration of a straight edge, so a
// 20 to 80% slew s is a ramp of s / 0.6.
pub const SLEW_SHARE: f64 = 0.6;

// Edges that only bring the cell into a state are fast, and the next edge waits until
// the cell has settled.
pub const FAST_RAMP: f64 = 0.0186e-9 / SLEW_SHARE;
pub const SETTLE_GAP: f64 = 0.4e-9;
pub const LEAD: f64 = 50e-12; // from the end of a preamble to the start of a measured ramp
pub const PRESET: f64 = 0.3e-9; // a floating output held at a rail before an enable

pub fn ramp_of_slew(slew: f64) -> f64 {
    slew / SLEW_SHARE
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Edge {
    pub at: f64, // 50% point
    pub high: bool,
    pub ramp: f64,
}

impl Edge {
    pub fn start(&self) -> f64 {
        self.at - self.ramp / 2.0
    }

    pub fn end(&self) -> f64 {
        self.at + self.ramp / 2.0
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Wave {
    pub initial: bool,
    pub edges: Vec<Edge>,
}

impl Wave {
    pub fn new(initial: bool) -> Wave {
        Wave {
            initial,
            edges: Vec::new(),
        }
    }

    pub fn level(&self) -> bool {
        self.edges.last().map_or(self.initial, |e| e.high)
    }

    /// Adds an edge to the other level. It may start before the last edge has ended, as
    /// a pulse narrower than its ramp does, if its 50% point comes later; the two ramps
    /// then meet short of the rail.
    pub fn push(&mut self, at: f64, ramp: f64) -> Result<Edge, Error> {
        if !(at.is_finite() && ramp.is_finite() && ramp > 0.0) {
            return fail(format!("edge at {at} s with ramp {ramp} s"));
        }
        let edge = Edge {
            at,
            high: !self.level(),
            ramp,
        };
        if edge.start() < 0.0 {
            return fail(format!("edge at {at:e} s starts before time zero"));
        }
        if let Some(last) = self.edges.last() {
            if edge.at <= last.at {
                return fail(format!(
                    "edge at {:e} s does not come after the edge at {:e} s",
                    at, last.at
                ));
            }
            if edge.start() <= last.end() {
                let before = self.edges.len().checked_sub(2).map(|i| self.edges[i]);
                if before.is_some_and(|b| last.start() <= b.end()) {
                    return fail(format!("edge at {at:e} s overlaps two earlier edges"));
                }
            }
        }
        self.edges.push(edge);
        Ok(edge)
    }

    /// Points of a PWL source from time zero, in seconds and volts.
    pub fn points(&self, vdd: f64) -> Vec<(f64, f64)> {
        let volts = |high: bool| if high { vdd } else { 0.0 };
        let mut points = vec![(0.0, volts(self.initial))];
        let mut level = self.initial;
        for (index, edge) in self.edges.iter().enumerate() {
            let next = self.edges.get(index + 1);
            let clipped = index > 0 && edge.start() <= self.edges[index - 1].end();
            if !clipped && edge.start() > 0.0 {
                points.push((edge.start(), volts(level)));
            }
            match next {
                Some(next) if next.start() <= edge.end() => {
                    // where this ramp and the next one meet
                    let (s1, r1, s2, r2) = (edge.start(), edge.ramp, next.start(), next.ramp);
                    let meet = (1.0 + s1 / r1 + s2 / r2) / (1.0 / r1 + 1.0 / r2);
                    let share = (meet - s1) / r1;
                    let from = volts(level);
                    points.push((meet, from + (volts(edge.high) - from) * share));
                }
                _ => points.push((edge.end(), volts(edge.high))),
            }
            level = edge.high;
        }
        points
    }
}

/// The inputs, presets and state of one run as it is built, edge by edge.
#[derive(Debug, Clone)]
pub struct Stimulus<'a> {
    pub cell: &'a Cell,
    pub initial: State,
    pub state: State,
    pub now: f64,
    pub inputs: Vec<Wave>,
    pub presets: BTreeMap<String, Vec<(f64, f64, bool)>>, // output: (from, to, level)
}

impl<'a> Stimulus<'a> {
    /// A run that starts in a state that a DC solution settles: with a latch, the
    /// enabled state nearest to `first` that already stores its level.
    pub fn new(cell: &'a Cell, first: &State) -> Result<Stimulus<'a>, Error> {
        let initial = if cell.latch.is_some() && !cell.enabled(first)? {
            let mut best: Option<(usize, State)> = None;
            for state in cell.states()? {
                if state.stored == first.stored && cell.enabled(&state)? {
                    let distance = state
                        .inputs
                        .iter()
                        .zip(&first.inputs)
                        .filter(|(a, b)| a != b)
                        .count();
                    if best.as_ref().is_none_or(|(d, _)| distance < *d) {
                        best = Some((distance, state));
                    }
                }
            }
            best.map(|(_, s)| s).ok_or_else(|| {
                Error(format!(
                    "{}: no enabled state stores the level of {}",
                    cell.name,
                    cell.describe(first)
                ))
            })?
        } else {
            first.clone()
        };
        Stimulus::settled(cell, &initial)
    }

    /// A run that starts in `state` itself, so that the transient's operating point is
    /// the state settled. A closed latch needs its stored level steered by the deck
    /// (`Point::stored`).
    pub fn settled(cell: &'a Cell, state: &State) -> Result<Stimulus<'a>, Error> {
        if !cell.valid(state)? {
            return fail(format!(
                "{}: {} is not a valid state",
                cell.name,
                cell.describe(state)
            ));
        }
        Ok(Stimulus {
            cell,
            inputs: state.inputs.iter().map(|level| Wave::new(*level)).collect(),
            state: state.clone(),
            initial: state.clone(),
            now: 0.0,
            presets: BTreeMap::new(),
        })
    }

    /// Toggles an input with its 50% point at `at`, and follows the latch.
    pub fn edge(&mut self, pin: &str, at: f64, ramp: f64) -> Result<Edge, Error> {
        let index = self.cell.input_index(pin)?;
        let edge = self.inputs[index].push(at, ramp)?;
        let toggled = self.cell.with_input(&self.state, pin, edge.high)?;
        self.state = self.cell.settle(&toggled)?;
        self.now = self.now.max(edge.end());
        Ok(edge)
    }

    /// Moves the cell into `target` by fast edges, one input at a time, by the shortest
    /// path through valid states, and lets it settle after the last of them.
    pub fn go_to(&mut self, target: &State) -> Result<(), Error> {
        let path = self.path(target)?;
        for pin in &path {
            let at = self.now + SETTLE_GAP + FAST_RAMP / 2.0;
            self.edge(pin, at, FAST_RAMP)?;
        }
        // A measured edge right after the last setting edge would find the cell still
        // switching, and its supply charge would hold part of the earlier edge's.
        if !path.is_empty() {
            self.now += SETTLE_GAP;
        }
        if self.state != *target {
            return fail(format!(
                "{}: the run reached {} instead of {}",
                self.cell.name,
                self.cell.describe(&self.state),
                self.cell.describe(target)
            ));
        }
        Ok(())
    }

    fn path(&self, target: &State) -> Result<Vec<String>, Error> {
        let mut seen: BTreeMap<State, Option<(State, usize)>> = BTreeMap::new();
        seen.insert(self.state.clone(), None);
        let mut queue = VecDeque::from([self.state.clone()]);
        while let Some(state) = queue.pop_front() {
            if state == *target {
                let mut pins = Vec::new();
                let mut at = state;
                while let Some(Some((previous, index))) = seen.get(&at).cloned() {
                    pins.push(self.cell.inputs[index].clone());
                    at = previous;
                }
                pins.reverse();
                return Ok(pins);
            }
            for index in 0..self.cell.inputs.len() {
                let mut next = state.clone();
                next.inputs[index] = !next.inputs[index];
                let next = self.cell.settle(&next)?;
                if self.cell.valid(&next)? && !seen.contains_key(&next) {
                    seen.insert(next.clone(), Some((state.clone(), index)));
                    queue.push_back(next);
                }
            }
        }
        fail(format!(
            "{}: no sequence of inputs reaches {} from {}",
            self.cell.name,
            self.cell.describe(target),
            self.cell.describe(&self.state)
        ))
    }

    /// Holds a floating output at a rail from now for PRESET, and returns the release.
    pub fn preset(&mut self, output: &str, high: bool) -> Result<f64, Error> {
        self.cell.output(output)?;
        let from = self.now + SETTLE_GAP / 2.0;
        let to = from + PRESET;
        self.presets
            .entry(output.to_string())
            .or_default()
            .push((from, to, high));
        self.now = to;
        Ok(to)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::tests_support::latch;

    #[test]
    fn wave_points_and_overlap() {
        let mut wave = Wave::new(false);
        wave.push(1e-9, 0.2e-9).unwrap();
        wave.push(2e-9, 0.2e-9).unwrap();
        let expected = [
            (0.0, 0.0),
            (0.9e-9, 0.0),
            (1.1e-9, 1.2),
            (1.9e-9, 1.2),
            (2.1e-9, 0.0),
        ];
        let points = wave.points(1.2);
        assert_eq!(points.len(), expected.len());
        for (point, wanted) in points.iter().zip(expected) {
            assert!(
                (point.0 - wanted.0).abs() < 1e-18 && point.1 == wanted.1,
                "{points:?}"
            );
        }
        assert!(
            wave.push(2.0e-9, 0.2e-9).is_err(),
            "not after the last edge"
        );
        assert!(Wave::new(true).push(0.05e-9, 0.2e-9).is_err());
        assert!(Wave::new(true).push(1e-9, f64::NAN).is_err());
    }

    #[test]
    fn a_pulse_narrower_than_its_ramp_is_clipped() {
        let mut wave = Wave::new(false);
        wave.push(1e-9, 0.4e-9).unwrap();
        wave.push(1.2e-9, 0.4e-9).unwrap();
        let points = wave.points(1.0);
        assert_eq!(points.len(), 4, "{points:?}");
        let (meet, level) = points[2];
        assert!(
            (meet - 1.1e-9).abs() < 1e-18 && (level - 0.75).abs() < 1e-9,
            "{points:?}"
        );
        assert!(
            (points[3].0 - 1.4e-9).abs() < 1e-18 && points[3].1 == 0.0,
            "{points:?}"
        );
        let error = wave.push(1.3e-9, 0.4e-9).unwrap_err();
        assert!(error.0.contains("overlaps two earlier edges"), "{error}");
    }

    #[test]
    fn preamble_closes_the_latch_before_the_data_moves() {
        let cell = latch();
        // WE to Z rising: D=1 WE=0 RE=1 IQ=0
        let target = crate::cell::State {
            inputs: vec![true, false, true],
            stored: Some(false),
        };
        let mut stimulus = Stimulus::new(&cell, &target).unwrap();
        assert_eq!(cell.describe(&stimulus.initial), "D=0 WE=1 RE=1 IQ=0");
        stimulus.go_to(&target).unwrap();
        let we = &stimulus.inputs[1].edges;
        let d = &stimulus.inputs[0].edges;
        assert_eq!((we.len(), d.len()), (1, 1));
        assert!(we[0].end() < d[0].start(), "WE falls before D rises");
        stimulus.edge("WE", stimulus.now + 1e-9, 0.1e-9).unwrap();
        assert_eq!(stimulus.state.stored, Some(true));
    }

    #[test]
    fn go_to_leaves_the_settling_gap_after_its_last_edge() {
        let cell = latch();
        let target = crate::cell::State {
            inputs: vec![true, false, true],
            stored: Some(false),
        };
        let mut stimulus = Stimulus::new(&cell, &target).unwrap();
        stimulus.go_to(&target).unwrap();
        let last = stimulus.inputs[0].edges[0].end();
        assert!(stimulus.now - last >= SETTLE_GAP - 1e-18);

        // already there: no edge and no gap
        let mut settled = Stimulus::new(&cell, &stimulus.initial.clone()).unwrap();
        settled.go_to(&stimulus.initial.clone()).unwrap();
        assert_eq!(settled.now, 0.0);
    }

    #[test]
    fn a_settled_run_starts_in_its_state_and_refuses_an_invalid_one() {
        let cell = latch();
        // WE low holds either level; D=1 WE=0 RE=1 IQ=0 is a closed latch
        let closed = crate::cell::State {
            inputs: vec![true, false, true],
            stored: Some(false),
        };
        let stimulus = Stimulus::settled(&cell, &closed).unwrap();
        assert_eq!(stimulus.initial, closed);
        assert_eq!(stimulus.now, 0.0);
        assert!(stimulus.inputs.iter().all(|w| w.edges.is_empty()));
        // WE high with the stored level against D cannot hold
        let open = crate::cell::State {
            inputs: vec![true, true, true],
            stored: Some(false),
        };
        let error = Stimulus::settled(&cell, &open).unwrap_err();
        assert!(error.0.contains("not a valid state"), "{error}");
        let short = crate::cell::State {
            inputs: vec![true, false],
            stored: Some(false),
        };
        assert!(Stimulus::settled(&cell, &short).is_err());
    }
}
