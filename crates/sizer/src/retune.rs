use crate::{least, Path, SizerError, Technology};

// A resize that lowers the delay by less than this fraction ends the retuning.
pub const RETUNE_TOLERANCE: f64 = 1e-12;

#[derive(Debug, Clone, PartialEq)]
pub struct Retuned {
    pub path: Path,
    pub delay: f64,          // tau_inv
    pub resized: Vec<usize>, // the gate resized at each step, in order
}

// The resize of one gate after the first that lowers the delay most
pub(crate) fn best_resize(
    path: &Path,
    technology: &Technology,
) -> Result<Option<(Path, usize, f64)>, SizerError> {
    let mut trials = Vec::new();
    for stage in 1..path.stages().len() {
        let trial = path.balance_gate(stage, technology)?;
        let delay = trial.delay(technology)?;
        trials.push(((trial, stage), delay));
    }
    Ok(least(trials).map(|((trial, stage), delay)| (trial, stage, delay)))
}

// The gate after the branch is resized first where that lowers the delay. Then the best
// single resize is taken, step after step, until none lowers the delay. Every gate after
// the first may move. A resize still lowering the delay after `limit` of them is an error.
pub fn retune_branch(
    path: &Path,
    branch: usize,
    limit: usize,
    technology: &Technology,
) -> Result<Retuned, SizerError> {
    technology.check()?;
    path.check_stage(branch)?;
    if path.stages()[branch].branch() == 0.0 {
        return Err(SizerError::NoBranch { stage: branch });
    }
    if branch + 1 == path.stages().len() {
        return Err(SizerError::NoGateAfterBranch { stage: branch });
    }

    let mut current = path.clone();
    let mut delay = current.delay(technology)?;
    let mut resized = Vec::new();
    let after = current.balance_gate(branch + 1, technology)?;
    let mut next = Some((after.clone(), branch + 1, after.delay(technology)?));
    loop {
        let lowers = |step: &Option<(Path, usize, f64)>| matches!(step, Some((_, _, trial)) if *trial < delay * (1.0 - RETUNE_TOLERANCE));
        if !lowers(&next) {
            next = best_resize(&current, technology)?;
        }
        if !lowers(&next) {
            return Ok(Retuned {
                path: current,
                delay,
                resized,
            });
        }
        if resized.len() == limit {
            return Err(SizerError::RetuneLimit { limit, delay });
        }
        let (trial, stage, trial_delay) = next.take().expect("a step that lowers the delay");
        current = trial;
        delay = trial_delay;
        resized.push(stage);
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::Gate;

    fn inverters(inputs: &[f64], load: f64) -> Path {
        let gates = inputs
            .iter()
            .map(|input| Gate::inverter(input * 2.0 / 3.0, input / 3.0).unwrap())
            .collect();
        Path::new(gates, load).unwrap()
    }

    // Four inverters of inputs 3, 12, 48 and 192 on 768, with 96 on the second's output
    fn four_inverters() -> Path {
        inverters(&[3.0, 12.0, 48.0, 192.0], 768.0)
            .with_branch(1, 96.0)
            .unwrap()
    }

    fn unit() -> Technology {
        Technology::new(2.0, 1.0, 1.0).unwrap()
    }

    #[test]
    fn best_resize_picks_the_gate_that_helps_most_in_either_order() {
        let technology = unit();
        let second_bad = inverters(&[3.0, 3.0, 48.0], 192.0);
        let third_bad = inverters(&[3.0, 12.0, 12.0], 192.0);
        let (_, stage, _) = best_resize(&second_bad, &technology).unwrap().unwrap();
        assert_eq!(stage, 1);
        let (_, stage, _) = best_resize(&third_bad, &technology).unwrap().unwrap();
        assert_eq!(stage, 2);
    }

    #[test]
    fn limit_at_the_step_count_passes_and_one_less_fails() {
        let technology = unit();
        let free = retune_branch(&four_inverters(), 1, 100_000, &technology).unwrap();
        let steps = free.resized.len();
        assert!(steps > 1, "{steps}");

        let at_limit = retune_branch(&four_inverters(), 1, steps, &technology).unwrap();
        assert_eq!(at_limit, free);

        let error = retune_branch(&four_inverters(), 1, steps - 1, &technology).unwrap_err();
        assert!(
            matches!(error, SizerError::RetuneLimit { limit, .. } if limit == steps - 1),
            "{error}"
        );
    }

    #[test]
    fn limit_of_zero_fails_while_a_step_remains() {
        let error = retune_branch(&four_inverters(), 1, 0, &unit()).unwrap_err();
        assert!(
            matches!(error, SizerError::RetuneLimit { limit: 0, .. }),
            "{error}"
        );
    }

    #[test]
    fn retuning_a_tuned_path_takes_no_step_even_at_limit_zero() {
        let technology = unit();
        let tuned = retune_branch(&four_inverters(), 1, 100_000, &technology).unwrap();
        let again = retune_branch(&tuned.path, 1, 0, &technology).unwrap();
        assert!(again.resized.is_empty());
        assert_eq!(again.delay, tuned.delay);
    }

    #[test]
    fn first_step_is_the_gate_after_the_branch_where_that_helps() {
        let technology = unit();
        let weak_second = inverters(&[3.0, 1.0, 12.0, 192.0], 768.0)
            .with_branch(1, 96.0)
            .unwrap();
        let (_, greedy, _) = best_resize(&weak_second, &technology).unwrap().unwrap();
        assert_eq!(greedy, 1);
        let tuned = retune_branch(&weak_second, 1, 100_000, &technology).unwrap();
        assert_eq!(tuned.resized[0], 2);
    }

    // The third inverter already has its best size on 12 and 192, so the first step
    // is the best resize anywhere.
    #[test]
    fn first_step_falls_back_to_the_best_resize() {
        let tuned = retune_branch(&four_inverters(), 1, 100_000, &unit()).unwrap();
        assert_eq!(tuned.resized[0], 1);
    }

    #[test]
    fn branch_stage_must_exist_carry_a_branch_and_have_a_gate_after_it() {
        let technology = unit();
        let path = four_inverters();
        assert_eq!(
            retune_branch(&path, 4, 10, &technology).unwrap_err(),
            SizerError::NoSuchStage {
                stage: 4,
                stages: 4
            }
        );
        assert_eq!(
            retune_branch(&path, 2, 10, &technology).unwrap_err(),
            SizerError::NoBranch { stage: 2 }
        );
        let on_last = path.clone().with_branch(3, 10.0).unwrap();
        assert_eq!(
            retune_branch(&on_last, 3, 10, &technology).unwrap_err(),
            SizerError::NoGateAfterBranch { stage: 3 }
        );
        let on_third = path.with_branch(2, 10.0).unwrap();
        assert!(retune_branch(&on_third, 2, 100_000, &technology).is_ok());
    }
}
