use crate::{fail, Error};

/// The slowest of several side states of one arc, each measured at the same points (the
/// four corners of the table). Each point weighs the same: at each point the states'
/// delays are scaled from 0 (the least) to 1 (the greatest), and a state's scores are
/// summed over the points. A delay may be negative (an enable that drives its output
/// before its own 50% point). On a tie the state listed first is taken.
pub fn slowest(delays: &[Vec<f64>]) -> Result<usize, Error> {
    let Some(first) = delays.first() else {
        return fail("no side state to choose from");
    };
    let points = first.len();
    if points == 0 {
        return fail("side states measured at no point");
    }
    for (index, row) in delays.iter().enumerate() {
        if row.len() != points {
            return fail(format!(
                "side state {index} has {} delays, the first has {points}",
                row.len()
            ));
        }
        if let Some(bad) = row.iter().find(|d| !d.is_finite()) {
            return fail(format!("side state {index} has a delay of {bad:e} s"));
        }
    }
    let mut scores = vec![0.0; delays.len()];
    for point in 0..points {
        let least = delays
            .iter()
            .map(|row| row[point])
            .fold(f64::INFINITY, f64::min);
        let greatest = delays
            .iter()
            .map(|row| row[point])
            .fold(f64::NEG_INFINITY, f64::max);
        if greatest > least {
            for (score, row) in scores.iter_mut().zip(delays) {
                *score += (row[point] - least) / (greatest - least);
            }
        }
    }
    let mut best = 0;
    for (index, score) in scores.iter().enumerate() {
        if *score > scores[best] {
            best = index;
        }
    }
    Ok(best)
}

#[cfg(test)]
mod tests {
    use super::*;

    const PS: f64 = 1e-12;

    fn check(delays: Vec<Vec<f64>>, expected: usize) {
        let picked = slowest(&delays).unwrap();
        assert_eq!(
            picked,
            expected,
            "picked side state {picked} ({:.1} ps at the first point), the slowest is side state {expected} ({:.1} ps)",
            delays[picked][0] / PS,
            delays[expected][0] / PS
        );
    }

    #[test]
    fn worst_state_is_the_slowest_in_either_order() {
        let fast = vec![100.0 * PS, 120.0 * PS, 900.0 * PS, 1100.0 * PS];
        let slow = vec![104.0 * PS, 125.0 * PS, 910.0 * PS, 1130.0 * PS];
        check(vec![fast.clone(), slow.clone()], 1);
        check(vec![slow, fast], 0);
    }

    #[test]
    fn worst_state_among_three_with_mixed_corners() {
        // the second is slower at three of four points; the third only at one, by little
        let a = vec![50.0 * PS, 60.0 * PS, 700.0 * PS, 800.0 * PS];
        let b = vec![58.0 * PS, 66.0 * PS, 760.0 * PS, 790.0 * PS];
        let c = vec![52.0 * PS, 61.0 * PS, 705.0 * PS, 805.0 * PS];
        check(vec![a.clone(), b.clone(), c.clone()], 1);
        check(vec![c, b, a], 1);
    }

    #[test]
    fn worst_state_refuses_bad_input() {
        assert!(slowest(&[]).is_err());
        assert!(slowest(&[vec![]]).is_err());
        assert!(slowest(&[vec![1.0, 2.0], vec![1.0]]).is_err());
        assert!(slowest(&[vec![1.0, f64::NAN]]).is_err());
        assert!(slowest(&[vec![1.0, f64::INFINITY]]).is_err());
    }

    #[test]
    fn worst_state_with_negative_delays() {
        let early = vec![-150.0 * PS, 20.0 * PS, -90.0 * PS, 400.0 * PS];
        let late = vec![-140.0 * PS, 26.0 * PS, -85.0 * PS, 410.0 * PS];
        check(vec![early.clone(), late.clone()], 1);
        check(vec![late, early], 0);
    }
}
