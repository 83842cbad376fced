use crate::{least, positive, Gate, SizerError, Technology};

#[derive(Debug, Clone, PartialEq)]
pub struct Stage {
    gate: Gate,
    input: usize, // the gate's input on the path
    branch: f64,  // capacitance hanging off the stage's output besides the path
}

impl Stage {
    pub fn gate(&self) -> &Gate {
        &self.gate
    }

    pub fn input(&self) -> usize {
        self.input
    }

    pub fn branch(&self) -> f64 {
        self.branch
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Efforts {
    pub logical: f64,    // G
    pub branching: f64,  // B
    pub electrical: f64, // H
    pub path: f64,       // F = G B H
}

// The first gate is fixed and sets the path's input capacitance.
#[derive(Debug, Clone, PartialEq)]
pub struct Path {
    stages: Vec<Stage>,
    load: f64,
}

impl Path {
    pub fn new(gates: Vec<Gate>, load: f64) -> Result<Path, SizerError> {
        if gates.is_empty() {
            return Err(SizerError::EmptyPath);
        }
        positive("path load", load)?;
        for gate in &gates {
            gate.input_width(0)?;
        }
        let stages = gates
            .into_iter()
            .map(|gate| Stage {
                gate,
                input: 0,
                branch: 0.0,
            })
            .collect();
        Ok(Path { stages, load })
    }

    pub fn with_input(mut self, stage: usize, input: usize) -> Result<Path, SizerError> {
        self.check_stage(stage)?;
        self.stages[stage].gate.input_width(input)?;
        self.stages[stage].input = input;
        Ok(self)
    }

    pub fn with_branch(mut self, stage: usize, branch: f64) -> Result<Path, SizerError> {
        self.check_stage(stage)?;
        positive(&format!("branch on stage {stage}"), branch)?;
        self.stages[stage].branch = branch;
        Ok(self)
    }

    pub fn stages(&self) -> &[Stage] {
        &self.stages
    }

    pub fn load(&self) -> f64 {
        self.load
    }

    pub(crate) fn check_stage(&self, stage: usize) -> Result<(), SizerError> {
        if stage < self.stages.len() {
            Ok(())
        } else {
            Err(SizerError::NoSuchStage {
                stage,
                stages: self.stages.len(),
            })
        }
    }

    fn input_cap_of(&self, stage: usize, technology: &Technology) -> Result<f64, SizerError> {
        let stage = &self.stages[stage];
        Ok(technology.cap_per_width * stage.gate.input_width(stage.input)?)
    }

    pub fn input_cap(&self, technology: &Technology) -> Result<f64, SizerError> {
        technology.check()?;
        self.input_cap_of(0, technology)
    }

    fn on_path_load(&self, stage: usize, technology: &Technology) -> Result<f64, SizerError> {
        if stage + 1 < self.stages.len() {
            self.input_cap_of(stage + 1, technology)
        } else {
            Ok(self.load)
        }
    }

    pub fn stage_load(&self, stage: usize, technology: &Technology) -> Result<f64, SizerError> {
        technology.check()?;
        self.check_stage(stage)?;
        Ok(self.on_path_load(stage, technology)? + self.stages[stage].branch)
    }

    pub fn gains(&self, technology: &Technology) -> Result<Vec<f64>, SizerError> {
        (0..self.stages.len())
            .map(|stage| {
                self.stages[stage]
                    .gate
                    .gain(self.stage_load(stage, technology)?, technology)
            })
            .collect()
    }

    // In tau_inv
    pub fn delay(&self, technology: &Technology) -> Result<f64, SizerError> {
        let gains = self.gains(technology)?;
        let delay = gains.iter().sum::<f64>() + technology.parasitic * gains.len() as f64;
        positive("path delay", delay)
    }

    pub fn efforts(&self, technology: &Technology) -> Result<Efforts, SizerError> {
        technology.check()?;
        let mut logical = 1.0;
        for stage in &self.stages {
            logical *= stage.gate.logical_effort(stage.input, technology)?;
        }
        let mut branching = 1.0;
        for stage in 0..self.stages.len() {
            branching *=
                self.stage_load(stage, technology)? / self.on_path_load(stage, technology)?;
        }
        let electrical = self.load / self.input_cap(technology)?;
        Ok(Efforts {
            logical,
            branching,
            electrical,
            path: positive("path effort", logical * branching * electrical)?,
        })
    }

    pub fn total_width(&self) -> f64 {
        self.stages
            .iter()
            .map(|stage| stage.gate.total_width())
            .sum()
    }

    pub fn scale_gate(&self, stage: usize, factor: f64) -> Result<Path, SizerError> {
        self.check_stage(stage)?;
        let mut scaled = self.clone();
        scaled.stages[stage].gate = self.stages[stage].gate.scaled(factor)?;
        Ok(scaled)
    }

    // Best size of one gate with every other gate held: only the gains of the stage
    // before it (its load) and its own (its strength) move.
    pub fn balance_gate(&self, stage: usize, technology: &Technology) -> Result<Path, SizerError> {
        technology.check()?;
        self.check_stage(stage)?;
        if stage == 0 {
            return Err(SizerError::FixedFirstGate);
        }
        let normalized = |index: usize| {
            technology.cap_per_width
                * self.stages[index]
                    .gate
                    .normalized_inverter(technology)
                    .input_width()
        };
        let load = self.stage_load(stage, technology)?;
        let input = self.input_cap_of(stage, technology)?;
        let factor = (load * normalized(stage - 1) / (input * normalized(stage))).sqrt();
        self.scale_gate(stage, factor)
    }

    // Inverters added at the load keep the gates that carry branches where they are.
    pub fn with_stage_count(
        &self,
        stages: usize,
        technology: &Technology,
    ) -> Result<Path, SizerError> {
        technology.check()?;
        let base = self.stages.len();
        if stages < base || !(stages - base).is_multiple_of(2) {
            return Err(SizerError::Polarity { stages, base });
        }
        let mut longer = self.clone();
        for _ in base..stages {
            longer.stages.push(Stage {
                gate: Gate::inverter(technology.strength_ratio, 1.0)?,
                input: 0,
                branch: 0.0,
            });
        }
        Ok(longer)
    }

    // Sizes every gate after the first for this gain, back from the load, and returns
    // the gain that the fixed first gate then has.
    fn sized_back(&self, gain: f64, technology: &Technology) -> Result<(Path, f64), SizerError> {
        let per_nmos = technology.cap_per_width * technology.inverter_input_per_nmos();
        let mut sized = self.clone();
        let mut next_input = self.load;
        for index in (1..self.stages.len()).rev() {
            let stage = &mut sized.stages[index];
            let nmos_width = (next_input + stage.branch) / (gain * per_nmos);
            stage.gate = stage.gate.sized(nmos_width, technology)?;
            next_input = technology.cap_per_width * stage.gate.input_width(stage.input)?;
        }
        let first = &sized.stages[0];
        let first_gain = first.gate.gain(next_input + first.branch, technology)?;
        Ok((sized, first_gain))
    }
}

const BISECTIONS: usize = 200;

// Equal gains from the load back to the fixed first gate. With a branch the gain is not
// F^(1/N) of any sizing known beforehand, so it is found by bisection on the gain that
// the first gate is left with.
pub fn size_equal_gain(path: &Path, technology: &Technology) -> Result<Path, SizerError> {
    technology.check()?;
    let stages = path.stages.len();
    if stages == 1 {
        return Ok(path.clone());
    }

    let mut logical = path.stages[0]
        .gate
        .logical_effort(path.stages[0].input, technology)?;
    for stage in &path.stages[1..] {
        let balanced = stage.gate.sized(1.0, technology)?;
        logical *= balanced.logical_effort(stage.input, technology)?;
    }
    let electrical = path.load / path.input_cap(technology)?;
    let start = positive(
        "equal gain",
        (logical * electrical).powf(1.0 / stages as f64),
    )?;

    let left_over = |gain: f64| -> Result<f64, SizerError> {
        let (_, first_gain) = path.sized_back(gain, technology)?;
        Ok(first_gain - gain)
    };
    let (mut low, mut high) = (start, start);
    for _ in 0..BISECTIONS {
        if left_over(low)? >= 0.0 {
            break;
        }
        low /= 2.0;
    }
    for _ in 0..BISECTIONS {
        if left_over(high)? <= 0.0 {
            break;
        }
        high *= 2.0;
    }
    for _ in 0..BISECTIONS {
        if high / low - 1.0 <= 4.0 * f64::EPSILON {
            break;
        }
        let middle = (low * high).sqrt();
        if left_over(middle)? > 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok(path.sized_back((low * high).sqrt(), technology)?.0)
}

// Best gain per stage rho from p + rho (1 - ln rho) = 0, which is e when the parasitic
// delay p is zero.
fn best_stage_gain(parasitic: f64) -> f64 {
    let excess = |gain: f64| parasitic + gain * (1.0 - gain.ln());
    let (mut low, mut high) = (std::f64::consts::E, parasitic + std::f64::consts::E.powi(2));
    if parasitic == 0.0 {
        return low;
    }
    for _ in 0..BISECTIONS {
        let middle = 0.5 * (low + high);
        if excess(middle) > 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    0.5 * (low + high)
}

// N-hat = ln F / ln rho, so ln F in the chapter's model.
pub fn stage_count_estimate(path_effort: f64, technology: &Technology) -> Result<f64, SizerError> {
    technology.check()?;
    positive("path effort", path_effort)?;
    Ok(path_effort.ln() / best_stage_gain(technology.parasitic).ln())
}

// In tau_inv, equal gains and no branch
pub fn delay_for_stages(
    path_effort: f64,
    stages: usize,
    technology: &Technology,
) -> Result<f64, SizerError> {
    technology.check()?;
    positive("path effort", path_effort)?;
    if stages == 0 {
        return Err(SizerError::EmptyPath);
    }
    let count = stages as f64;
    Ok(count * (path_effort.powf(1.0 / count) + technology.parasitic))
}

// The delay is convex in the stage count, so the allowed counts on either side of
// N-hat hold the best one.
fn candidate_counts(base: usize, estimate: f64) -> impl Iterator<Item = usize> {
    let top = base.max(estimate.max(0.0).ceil() as usize + 2);
    (base..=top).step_by(2)
}

pub fn best_stage_count(
    path_effort: f64,
    base: usize,
    technology: &Technology,
) -> Result<usize, SizerError> {
    let estimate = stage_count_estimate(path_effort, technology)?;
    let delays = candidate_counts(base, estimate)
        .map(|count| Ok((count, delay_for_stages(path_effort, count, technology)?)))
        .collect::<Result<Vec<_>, SizerError>>()?;
    least(delays)
        .map(|(count, _)| count)
        .ok_or(SizerError::EmptyPath)
}

#[derive(Debug, Clone, PartialEq)]
pub struct SizedPath {
    pub path: Path,
    pub path_effort: f64, // F of the path as given, sized for equal gains
    pub estimate: f64,    // N-hat
    pub added_inverters: usize,
    pub delay: f64, // tau_inv
}

// Each allowed stage count is sized and the fastest kept, because with a branch F
// moves with the sizes and the formula for the delay no longer holds.
pub fn size_path(path: &Path, technology: &Technology) -> Result<SizedPath, SizerError> {
    let base = path.stages.len();
    let path_effort = size_equal_gain(path, technology)?.efforts(technology)?.path;
    let estimate = stage_count_estimate(path_effort, technology)?;
    let mut sizings = Vec::new();
    for count in candidate_counts(base, estimate) {
        let sized = size_equal_gain(&path.with_stage_count(count, technology)?, technology)?;
        let delay = sized.delay(technology)?;
        sizings.push((sized, delay));
    }
    let (sized, delay) = least(sizings).ok_or(SizerError::EmptyPath)?;
    Ok(SizedPath {
        added_inverters: sized.stages.len() - base,
        path: sized,
        path_effort,
        estimate,
        delay,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALLEST: f64 = 5e-324;

    fn inverter() -> Gate {
        Gate::inverter(2.0, 1.0).unwrap()
    }

    fn three_inverters() -> Path {
        Path::new(vec![inverter(), inverter(), inverter()], 100.0).unwrap()
    }

    #[test]
    fn empty_path_is_refused() {
        assert_eq!(Path::new(vec![], 1.0), Err(SizerError::EmptyPath));
    }

    #[test]
    fn load_takes_the_smallest_positive_value_and_refuses_zero() {
        assert!(Path::new(vec![inverter()], SMALLEST).is_ok());
        for bad in [0.0, -SMALLEST, f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
            assert!(Path::new(vec![inverter()], bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn branch_on_the_last_stage_passes_and_one_past_it_fails() {
        assert!(three_inverters().with_branch(2, 1.0).is_ok());
        assert_eq!(
            three_inverters().with_branch(3, 1.0),
            Err(SizerError::NoSuchStage {
                stage: 3,
                stages: 3
            })
        );
    }

    #[test]
    fn branch_takes_the_smallest_positive_value_and_refuses_zero() {
        assert!(three_inverters().with_branch(1, SMALLEST).is_ok());
        for bad in [0.0, -SMALLEST, f64::NAN, f64::INFINITY] {
            assert!(three_inverters().with_branch(1, bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn input_must_exist_on_the_gate() {
        let nand = Gate::nand(2, 1.0, 1.0).unwrap();
        let path = Path::new(vec![inverter(), nand], 10.0).unwrap();
        assert!(path.clone().with_input(1, 1).is_ok());
        assert!(matches!(
            path.clone().with_input(1, 2),
            Err(SizerError::NoSuchInput { input: 2, .. })
        ));
        assert!(matches!(
            path.with_input(2, 0),
            Err(SizerError::NoSuchStage { stage: 2, .. })
        ));
    }

    #[test]
    fn stage_count_keeps_the_polarity() {
        let technology = Technology::chapter();
        let path = three_inverters();
        assert_eq!(
            path.with_stage_count(3, &technology).unwrap().stages.len(),
            3
        );
        assert_eq!(
            path.with_stage_count(5, &technology).unwrap().stages.len(),
            5
        );
        for stages in [1, 2, 4, 6] {
            assert_eq!(
                path.with_stage_count(stages, &technology),
                Err(SizerError::Polarity { stages, base: 3 })
            );
        }
    }

    #[test]
    fn first_gate_is_never_balanced_and_the_last_is() {
        let technology = Technology::chapter();
        let path = three_inverters();
        assert_eq!(
            path.balance_gate(0, &technology),
            Err(SizerError::FixedFirstGate)
        );
        assert!(path.balance_gate(2, &technology).is_ok());
        assert!(matches!(
            path.balance_gate(3, &technology),
            Err(SizerError::NoSuchStage { stage: 3, .. })
        ));
    }

    #[test]
    fn balancing_a_gate_without_branch_equalizes_its_pair() {
        let technology = Technology::chapter();
        let gains = three_inverters()
            .balance_gate(2, &technology)
            .unwrap()
            .gains(&technology)
            .unwrap();
        assert!((gains[1] - gains[2]).abs() < 1e-12, "{gains:?}");
    }

    #[test]
    fn best_count_picks_the_lower_or_the_higher_count() {
        let technology = Technology::chapter();
        assert!(
            delay_for_stages(20.0, 3, &technology).unwrap()
                < delay_for_stages(20.0, 5, &technology).unwrap()
        );
        assert_eq!(best_stage_count(20.0, 3, &technology), Ok(3));
        assert!(
            delay_for_stages(300.0, 5, &technology).unwrap()
                < delay_for_stages(300.0, 3, &technology).unwrap()
        );
        assert_eq!(best_stage_count(300.0, 3, &technology), Ok(5));
    }

    #[test]
    fn best_count_never_goes_below_the_logic() {
        let technology = Technology::chapter();
        assert_eq!(best_stage_count(1.5, 4, &technology), Ok(4));
        assert_eq!(best_stage_count(0.5, 1, &technology), Ok(1));
    }

    #[test]
    fn stage_count_functions_refuse_bad_input() {
        let technology = Technology::chapter();
        assert_eq!(
            delay_for_stages(10.0, 0, &technology),
            Err(SizerError::EmptyPath)
        );
        assert!(delay_for_stages(10.0, 1, &technology).is_ok());
        assert_eq!(
            best_stage_count(10.0, 0, &technology),
            Err(SizerError::EmptyPath)
        );
        for bad in [0.0, -1.0, f64::NAN, f64::INFINITY] {
            assert!(stage_count_estimate(bad, &technology).is_err(), "{bad}");
            assert!(delay_for_stages(bad, 3, &technology).is_err(), "{bad}");
            assert!(best_stage_count(bad, 3, &technology).is_err(), "{bad}");
        }
        assert!(stage_count_estimate(SMALLEST, &technology).is_ok());
    }

    #[test]
    fn parasitic_delay_raises_the_best_gain() {
        assert_eq!(best_stage_gain(0.0), std::f64::consts::E);
        let gain = best_stage_gain(1.0);
        assert!((gain - 3.5911).abs() < 5e-5, "{gain}");
        assert!((1.0 + gain * (1.0 - gain.ln())).abs() < 1e-12);
    }

    #[test]
    fn equal_gain_sizing_with_a_branch_gives_equal_gains() {
        let technology = Technology::chapter();
        let path = three_inverters().with_branch(1, 300.0).unwrap();
        let sized = size_equal_gain(&path, &technology).unwrap();
        let gains = sized.gains(&technology).unwrap();
        for gain in &gains {
            assert!((gain / gains[0] - 1.0).abs() < 1e-12, "{gains:?}");
        }
        assert_eq!(sized.stages[0], path.stages[0]);
    }

    #[test]
    fn a_single_stage_has_nothing_to_size() {
        let technology = Technology::chapter();
        let path = Path::new(vec![inverter()], 30.0).unwrap();
        assert_eq!(size_equal_gain(&path, &technology), Ok(path.clone()));
        let sized = size_path(&path, &technology).unwrap();
        assert_eq!(sized.added_inverters, 0);
    }

    #[test]
    fn size_path_adds_inverters_in_pairs_at_the_load() {
        let technology = Technology::chapter();
        let nand = Gate::nand(2, 1.0, 1.0).unwrap();
        let path = Path::new(vec![inverter(), nand.clone()], 3000.0).unwrap();
        let sized = size_path(&path, &technology).unwrap();
        assert_eq!(sized.added_inverters % 2, 0);
        assert!(sized.added_inverters > 0);
        assert_eq!(sized.path.stages[1].gate.name(), "nand2");
        for stage in &sized.path.stages[2..] {
            assert_eq!(stage.gate.name(), "inverter");
        }
    }

    #[test]
    fn bad_technology_stops_every_entry() {
        let mut technology = Technology::chapter();
        technology.tau_inv = f64::NAN;
        let path = three_inverters();
        assert!(path.delay(&technology).is_err());
        assert!(path.efforts(&technology).is_err());
        assert!(size_equal_gain(&path, &technology).is_err());
        assert!(size_path(&path, &technology).is_err());
        assert!(stage_count_estimate(10.0, &technology).is_err());
    }
}
