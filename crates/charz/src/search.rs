use crate::{fail, Error};

// A search finds the least value (setup, hold or pulse width, in seconds) at which a run
// passes, where every larger value passes too. It first simulates both ends of its
// bracket, and doubles the bracket away from the end that does not decide until one end
// passes and the other fails. It then halves the bracket to the resolution and gives the
// passing end, so the value it gives has been simulated and passed.

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Limits {
    pub doublings: usize,
    pub halvings: usize,
    pub resolution: f64,
}

pub const LIMITS: Limits = Limits {
    doublings: 10,
    halvings: 24,
    resolution: 1e-12,
};

#[derive(Debug, Clone, Copy, PartialEq)]
enum Phase {
    Ends,
    Widening,
    Bisecting,
    Done,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Search {
    low: f64,
    high: f64,
    low_passes: Option<bool>,
    high_passes: Option<bool>,
    phase: Phase,
    pub doublings: usize,
    pub halvings: usize,
    pub runs: usize,
    limits: Limits,
    floor: Option<f64>,
}

impl Search {
    pub fn new(centre: f64, width: f64, limits: Limits) -> Result<Search, Error> {
        if !(centre.is_finite() && width.is_finite() && width > limits.resolution) {
            return fail(format!(
                "a search needs a finite centre and a bracket wider than its resolution, not {centre:e} and {width:e} s"
            ));
        }
        Ok(Search {
            low: centre - width / 2.0,
            high: centre + width / 2.0,
            low_passes: None,
            high_passes: None,
            phase: Phase::Ends,
            doublings: 0,
            halvings: 0,
            runs: 0,
            limits,
            floor: None,
        })
    }

    /// A search whose values cannot go below `floor` (a pulse width above zero). Its
    /// bracket starts and widens no lower, and a run that passes at the floor fails the
    /// search.
    pub fn with_floor(
        centre: f64,
        width: f64,
        limits: Limits,
        floor: f64,
    ) -> Result<Search, Error> {
        let mut search = Search::new(centre, width, limits)?;
        if search.high <= floor + limits.resolution {
            search.high = floor + width;
        }
        search.low = search.low.max(floor);
        search.floor = Some(floor);
        Ok(search)
    }

    /// The values to simulate next; empty once the search is done.
    pub fn probes(&self) -> Vec<f64> {
        match self.phase {
            Phase::Ends => vec![self.low, self.high],
            Phase::Widening if self.low_passes.is_none() => vec![self.low],
            Phase::Widening => vec![self.high],
            Phase::Bisecting => vec![(self.low + self.high) / 2.0],
            Phase::Done => Vec::new(),
        }
    }

    pub fn done(&self) -> bool {
        self.phase == Phase::Done
    }

    /// The least passing value found, once the search is done.
    pub fn result(&self) -> Option<f64> {
        self.done().then_some(self.high)
    }

    /// Takes the verdicts of the values that `probes` gave, in the same order.
    pub fn feed(&mut self, verdicts: &[(f64, bool)]) -> Result<(), Error> {
        let probes = self.probes();
        if verdicts.len() != probes.len()
            || verdicts
                .iter()
                .zip(&probes)
                .any(|((value, _), probe)| value != probe)
        {
            return fail(format!(
                "search fed {} verdicts for the probes {:?}",
                verdicts.len(),
                probes
            ));
        }
        self.runs += verdicts.len();
        match self.phase {
            Phase::Ends => {
                self.low_passes = Some(verdicts[0].1);
                self.high_passes = Some(verdicts[1].1);
                self.decide()
            }
            Phase::Widening => {
                if self.low_passes.is_none() {
                    self.low_passes = Some(verdicts[0].1);
                } else {
                    self.high_passes = Some(verdicts[0].1);
                }
                self.decide()
            }
            Phase::Bisecting => {
                let (middle, passes) = verdicts[0];
                self.halvings += 1;
                if passes {
                    self.high = middle;
                } else {
                    self.low = middle;
                }
                self.settle()
            }
            Phase::Done => fail("search fed after it was done"),
        }
    }

    fn decide(&mut self) -> Result<(), Error> {
        let (Some(low), Some(high)) = (self.low_passes, self.high_passes) else {
            return fail("search decided with an end not simulated");
        };
        let width = self.high - self.low;
        match (low, high) {
            (false, true) => {
                self.phase = Phase::Bisecting;
                self.settle()
            }
            (true, false) => fail(format!(
                "the lower end {:e} s passes and the upper end {:e} s fails",
                self.low, self.high
            )),
            (agree, _) => {
                if self.doublings == self.limits.doublings {
                    return fail(format!(
                        "bracket ends agree ({}) after {} doublings, at {:e} and {:e} s",
                        if agree { "both pass" } else { "both fail" },
                        self.doublings,
                        self.low,
                        self.high
                    ));
                }
                if agree && self.floor.is_some_and(|floor| self.low <= floor) {
                    return fail(format!("the search passes at its floor, {:e} s", self.low));
                }
                self.doublings += 1;
                self.phase = Phase::Widening;
                if agree {
                    self.high = self.low;
                    self.low = self.high - 2.0 * width;
                    if let Some(floor) = self.floor {
                        self.low = self.low.max(floor);
                    }
                    self.low_passes = None;
                } else {
                    self.low = self.high;
                    self.high = self.low + 2.0 * width;
                    self.high_passes = None;
                }
                Ok(())
            }
        }
    }

    fn settle(&mut self) -> Result<(), Error> {
        if self.high - self.low <= self.limits.resolution {
            self.phase = Phase::Done;
            return Ok(());
        }
        if self.halvings == self.limits.halvings {
            return fail(format!(
                "search still {:e} s wide after {} halvings",
                self.high - self.low,
                self.halvings
            ));
        }
        Ok(())
    }
}

/// Runs a search to its end against a verdict function, as the unit tests and a single
/// search need it.
pub fn run(
    mut search: Search,
    passes: &mut dyn FnMut(f64) -> Result<bool, Error>,
) -> Result<Search, Error> {
    while !search.done() {
        let verdicts = search
            .probes()
            .into_iter()
            .map(|value| Ok((value, passes(value)?)))
            .collect::<Result<Vec<_>, Error>>()?;
        search.feed(&verdicts)?;
    }
    Ok(search)
}

#[cfg(test)]
mod tests {
    use super::*;

    const PS: f64 = 1e-12;

    fn find(boundary: f64, centre: f64, width: f64) -> Result<(f64, Vec<f64>), Error> {
        let mut tried = Vec::new();
        let search = run(Search::new(centre, width, LIMITS)?, &mut |value| {
            tried.push(value);
            Ok(value >= boundary)
        })?;
        Ok((search.result().unwrap(), tried))
    }

    #[test]
    fn bracket_ends_are_simulated_first() {
        let (_, tried) = find(30.3 * PS, 40.0 * PS, 16.0 * PS).unwrap();
        let first: Vec<f64> = tried[..2].iter().map(|v| (v / PS).round()).collect();
        assert_eq!(first, [32.0, 48.0], "both bracket ends come first");
    }

    #[test]
    fn bracket_widens_to_a_boundary_far_from_the_neighbour() {
        // a neighbour at 40 ps and a true value of 120 ps: five halvings of a 64 ps
        // bracket around 40 ps alone would end near 72 ps
        let (result, _) = find(120.3 * PS, 40.0 * PS, 64.0 * PS).unwrap();
        assert!(
            (120.3 * PS..=121.3 * PS).contains(&result),
            "search ended at {:.2} ps, the boundary is at 120.3 ps",
            result / PS
        );
        let (result, _) = find(-250.6 * PS, 40.0 * PS, 16.0 * PS).unwrap();
        assert!(
            (-250.6 * PS..=-249.6 * PS).contains(&result),
            "search ended at {:.2} ps, the boundary is at -250.6 ps",
            result / PS
        );
    }

    #[test]
    fn bracket_result_is_a_passing_run_within_the_resolution() {
        for boundary in [-3.7, 0.0, 12.25, 47.99] {
            let (result, tried) = find(boundary * PS, 10.0 * PS, 16.0 * PS).unwrap();
            assert!(result >= boundary * PS && result - boundary * PS <= LIMITS.resolution);
            assert!(tried.contains(&result), "the result was simulated");
        }
    }

    #[test]
    fn bracket_whose_ends_agree_after_the_limit_fails() {
        let error = run(Search::new(0.0, 16.0 * PS, LIMITS).unwrap(), &mut |_| {
            Ok(true)
        })
        .unwrap_err();
        assert!(
            error
                .0
                .contains("bracket ends agree (both pass) after 10 doublings"),
            "{error}"
        );
        let error = run(Search::new(0.0, 16.0 * PS, LIMITS).unwrap(), &mut |_| {
            Ok(false)
        })
        .unwrap_err();
        assert!(error.0.contains("both fail"), "{error}");
        // one doubling short of the limit still finds the boundary
        let far = 16.0 * PS * (1u64 << LIMITS.doublings) as f64 - 9.0 * PS;
        assert!(find(far, 0.0, 16.0 * PS).is_ok());
        assert!(find(
            far + 20.0 * PS * (1u64 << LIMITS.doublings) as f64,
            0.0,
            16.0 * PS
        )
        .is_err());
    }

    #[test]
    fn bracket_that_passes_below_and_fails_above_fails() {
        let error = run(Search::new(0.0, 16.0 * PS, LIMITS).unwrap(), &mut |v| {
            Ok(v < 0.0)
        })
        .unwrap_err();
        assert!(error.0.contains("lower end"), "{error}");
    }

    #[test]
    fn bracket_halving_limit() {
        let tight = Limits {
            halvings: 3,
            ..LIMITS
        };
        let error = run(Search::new(0.0, 64.0 * PS, tight).unwrap(), &mut |v| {
            Ok(v >= 1.5 * PS)
        })
        .unwrap_err();
        assert!(error.0.contains("after 3 halvings"), "{error}");
        let enough = Limits {
            halvings: 6,
            ..LIMITS
        };
        assert!(
            run(Search::new(0.0, 64.0 * PS, enough).unwrap(), &mut |v| Ok(
                v >= 1.5 * PS
            ))
            .is_ok()
        );
    }

    #[test]
    fn bracket_with_a_floor() {
        let search = Search::with_floor(5.0 * PS, 64.0 * PS, LIMITS, PS).unwrap();
        let first: Vec<f64> = search.probes().iter().map(|v| (v / PS).round()).collect();
        assert_eq!(first, [1.0, 37.0]);
        let found = run(search, &mut |v| Ok(v >= 2.5 * PS))
            .unwrap()
            .result()
            .unwrap();
        assert!((2.5 * PS..=3.5 * PS).contains(&found), "{found}");
        let search = Search::with_floor(200.0 * PS, 16.0 * PS, LIMITS, PS).unwrap();
        let error = run(search, &mut |_| Ok(true)).unwrap_err();
        assert!(error.0.contains("passes at its floor"), "{error}");
    }

    #[test]
    fn bracket_refuses_wrong_verdicts() {
        let mut search = Search::new(0.0, 16.0 * PS, LIMITS).unwrap();
        assert!(search.feed(&[(1.0, true)]).is_err());
        assert!(Search::new(f64::NAN, 16.0 * PS, LIMITS).is_err());
        assert!(Search::new(0.0, 0.5 * PS, LIMITS).is_err());
    }
}
