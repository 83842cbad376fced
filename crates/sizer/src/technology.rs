use crate::{not_negative, positive, SizerError};

// Capacitances, widths and times are in the caller's units, used consistently.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Technology {
    pub strength_ratio: f64, // Rp/Rn at equal width
    pub cap_per_width: f64,  // gate capacitance per unit of device width
    pub tau_inv: f64,        // balanced inverter driving a copy of itself
    pub parasitic: f64,      // added to every stage's delay, in tau_inv
}

impl Technology {
    pub fn new(strength_ratio: f64, cap_per_width: f64, tau_inv: f64) -> Result<Self, SizerError> {
        let technology = Technology {
            strength_ratio,
            cap_per_width,
            tau_inv,
            parasitic: 0.0,
        };
        technology.check()?;
        Ok(technology)
    }

    // Rp = 2 Rn, 2 fF/um and 48 ps, the values of Logical effort and path sizing, Section 5.
    // Drain capacitance is left out, as there.
    pub fn chapter() -> Self {
        Technology {
            strength_ratio: 2.0,
            cap_per_width: 2.0,
            tau_inv: 48.0,
            parasitic: 0.0,
        }
    }

    pub fn with_parasitic(self, parasitic: f64) -> Result<Self, SizerError> {
        let technology = Technology { parasitic, ..self };
        technology.check()?;
        Ok(technology)
    }

    pub fn check(&self) -> Result<(), SizerError> {
        positive("strength ratio Rp/Rn", self.strength_ratio)?;
        positive("gate capacitance per width", self.cap_per_width)?;
        positive("tau_inv", self.tau_inv)?;
        not_negative("parasitic delay", self.parasitic)?;
        Ok(())
    }

    // Input of a balanced inverter per unit of its NFET width
    pub(crate) fn inverter_input_per_nmos(&self) -> f64 {
        1.0 + self.strength_ratio
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALLEST: f64 = 5e-324;

    #[test]
    fn lecture_values_pass_the_check() {
        assert_eq!(Technology::chapter().check(), Ok(()));
        assert_eq!(Technology::new(2.0, 2.0, 48.0), Ok(Technology::chapter()));
    }

    #[test]
    fn every_value_takes_the_smallest_positive_number() {
        assert!(Technology::new(SMALLEST, 2.0, 48.0).is_ok());
        assert!(Technology::new(2.0, SMALLEST, 48.0).is_ok());
        assert!(Technology::new(2.0, 2.0, SMALLEST).is_ok());
    }

    #[test]
    fn every_value_refuses_zero_negative_nan_and_infinity() {
        for bad in [0.0, -SMALLEST, f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
            assert!(Technology::new(bad, 2.0, 48.0).is_err(), "ratio {bad}");
            assert!(
                Technology::new(2.0, bad, 48.0).is_err(),
                "capacitance {bad}"
            );
            assert!(Technology::new(2.0, 2.0, bad).is_err(), "tau {bad}");
        }
    }

    #[test]
    fn parasitic_takes_zero_and_refuses_just_below() {
        let chapter = Technology::chapter();
        assert_eq!(chapter.with_parasitic(0.0).map(|t| t.parasitic), Ok(0.0));
        assert_eq!(chapter.with_parasitic(1.0).map(|t| t.parasitic), Ok(1.0));
        for bad in [-SMALLEST, f64::NAN, f64::INFINITY] {
            assert!(chapter.with_parasitic(bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn a_technology_built_by_hand_is_checked() {
        let mut technology = Technology::chapter();
        technology.cap_per_width = 0.0;
        let error = technology.check().unwrap_err();
        assert_eq!(
            error.to_string(),
            "gate capacitance per width is 0, not a finite positive number"
        );
    }
}
