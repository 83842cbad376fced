mod gate;
mod path;
mod retune;
mod technology;

use std::fmt;

pub use gate::{Gate, Network, NormalizedInverter};
pub use path::{
    best_stage_count, delay_for_stages, size_equal_gain, size_path, stage_count_estimate, Efforts,
    Path, SizedPath, Stage,
};
pub use retune::{retune_branch, Retuned, RETUNE_TOLERANCE};
pub use technology::Technology;

#[derive(Debug, Clone, PartialEq)]
pub enum SizerError {
    NotPositive { what: String, value: f64 },
    Negative { what: String, value: f64 },
    EmptyPath,
    EmptyNetwork { gate: String },
    NoSuchInput { gate: String, input: usize },
    NoSuchStage { stage: usize, stages: usize },
    FixedFirstGate,
    Polarity { stages: usize, base: usize },
    NoBranch { stage: usize },
    NoGateAfterBranch { stage: usize },
    RetuneLimit { limit: usize, delay: f64 },
}

impl fmt::Display for SizerError {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            SizerError::NotPositive { what, value } => {
                write!(formatter, "{what} is {value}, not a finite positive number")
            }
            SizerError::Negative { what, value } => {
                write!(
                    formatter,
                    "{what} is {value}, not a finite number of zero or more"
                )
            }
            SizerError::EmptyPath => formatter.write_str("the path has no stages"),
            SizerError::EmptyNetwork { gate } => {
                write!(
                    formatter,
                    "gate {gate} has an empty series or parallel group"
                )
            }
            SizerError::NoSuchInput { gate, input } => {
                write!(formatter, "gate {gate} has no device on input {input}")
            }
            SizerError::NoSuchStage { stage, stages } => write!(
                formatter,
                "stage {stage} does not exist (the path has stages 0 to {})",
                stages.saturating_sub(1)
            ),
            SizerError::FixedFirstGate => {
                formatter.write_str("the first gate sets the path's input and is never resized")
            }
            SizerError::Polarity { stages, base } => write!(
                formatter,
                "{stages} stages cannot keep the polarity of a {base}-stage path \
                 (inverters come in pairs)"
            ),
            SizerError::NoBranch { stage } => write!(formatter, "stage {stage} has no branch"),
            SizerError::NoGateAfterBranch { stage } => write!(
                formatter,
                "the branch on stage {stage} is on the last stage, with no gate after it"
            ),
            SizerError::RetuneLimit { limit, delay } => write!(
                formatter,
                "retuning still lowered the delay ({delay} tau_inv) after its limit of \
                 {limit} resizes"
            ),
        }
    }
}

impl std::error::Error for SizerError {}

pub(crate) fn positive(what: &str, value: f64) -> Result<f64, SizerError> {
    if value.is_finite() && value > 0.0 {
        Ok(value)
    } else {
        Err(SizerError::NotPositive {
            what: what.to_string(),
            value,
        })
    }
}

pub(crate) fn not_negative(what: &str, value: f64) -> Result<f64, SizerError> {
    if value.is_finite() && value >= 0.0 {
        Ok(value)
    } else {
        Err(SizerError::Negative {
            what: what.to_string(),
            value,
        })
    }
}

// Ties go to the earlier candidate.
pub(crate) fn least<T>(candidates: impl IntoIterator<Item = (T, f64)>) -> Option<(T, f64)> {
    let mut best: Option<(T, f64)> = None;
    for (item, value) in candidates {
        if best.as_ref().is_none_or(|(_, least)| value < *least) {
            best = Some((item, value));
        }
    }
    best
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALLEST: f64 = 5e-324;

    #[test]
    fn positive_takes_the_smallest_positive_value() {
        assert_eq!(positive("x", SMALLEST), Ok(SMALLEST));
        assert_eq!(positive("x", f64::MAX), Ok(f64::MAX));
    }

    #[test]
    fn positive_refuses_zero_negative_nan_and_infinity() {
        for value in [
            0.0,
            -0.0,
            -SMALLEST,
            f64::NAN,
            f64::INFINITY,
            f64::NEG_INFINITY,
        ] {
            let error = positive("load", value).unwrap_err();
            assert!(matches!(error, SizerError::NotPositive { .. }), "{value}");
            assert!(error.to_string().starts_with("load is "), "{error}");
        }
    }

    #[test]
    fn not_negative_takes_zero_and_refuses_just_below() {
        assert_eq!(not_negative("p", 0.0), Ok(0.0));
        assert_eq!(not_negative("p", SMALLEST), Ok(SMALLEST));
        for value in [-SMALLEST, f64::NAN, f64::INFINITY] {
            assert!(not_negative("p", value).is_err(), "{value}");
        }
    }

    #[test]
    fn least_picks_the_smaller_in_either_order() {
        assert_eq!(least([("a", 3.0), ("b", 1.0)]), Some(("b", 1.0)));
        assert_eq!(least([("b", 1.0), ("a", 3.0)]), Some(("b", 1.0)));
        assert_eq!(
            least([("a", 2.0), ("b", 5.0), ("c", 4.0)]),
            Some(("a", 2.0))
        );
        assert_eq!(
            least([("c", 4.0), ("b", 5.0), ("a", 2.0)]),
            Some(("a", 2.0))
        );
    }

    #[test]
    fn least_keeps_the_first_of_a_tie_and_nothing_from_none() {
        assert_eq!(least([("a", 1.0), ("b", 1.0)]), Some(("a", 1.0)));
        assert_eq!(least(Vec::<(&str, f64)>::new()), None);
    }
}
