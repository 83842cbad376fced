use crate::{positive, SizerError, Technology};

// Inputs are numbered from 0 within a gate.
#[derive(Debug, Clone, PartialEq)]
pub enum Network {
    Device { input: usize, width: f64 },
    Series(Vec<Network>),
    Parallel(Vec<Network>),
}

impl Network {
    pub fn device(input: usize, width: f64) -> Network {
        Network::Device { input, width }
    }

    fn check(&self, gate: &str) -> Result<(), SizerError> {
        match self {
            Network::Device { input, width } => {
                positive(&format!("width of gate {gate} input {input}"), *width)?;
                Ok(())
            }
            Network::Series(parts) | Network::Parallel(parts) => {
                if parts.is_empty() {
                    return Err(SizerError::EmptyNetwork {
                        gate: gate.to_string(),
                    });
                }
                parts.iter().try_for_each(|part| part.check(gate))
            }
        }
    }

    // One input switching, so only the weakest conducting path counts: in a parallel
    // group one branch conducts, and n devices in series act like one of 1/n the width.
    pub fn equivalent_width(&self) -> f64 {
        match self {
            Network::Device { width, .. } => *width,
            Network::Series(parts) => {
                1.0 / parts
                    .iter()
                    .map(|part| 1.0 / part.equivalent_width())
                    .sum::<f64>()
            }
            Network::Parallel(parts) => parts
                .iter()
                .map(Network::equivalent_width)
                .fold(f64::INFINITY, f64::min),
        }
    }

    // Inverse of the stack rule: every device of a stack of n is n times the target.
    fn sized(&self, target: f64) -> Network {
        match self {
            Network::Device { input, .. } => Network::Device {
                input: *input,
                width: target,
            },
            Network::Series(parts) => {
                let stacked = target * parts.len() as f64;
                Network::Series(parts.iter().map(|part| part.sized(stacked)).collect())
            }
            Network::Parallel(parts) => {
                Network::Parallel(parts.iter().map(|part| part.sized(target)).collect())
            }
        }
    }

    fn scaled(&self, factor: f64) -> Network {
        match self {
            Network::Device { input, width } => Network::Device {
                input: *input,
                width: width * factor,
            },
            Network::Series(parts) => {
                Network::Series(parts.iter().map(|part| part.scaled(factor)).collect())
            }
            Network::Parallel(parts) => {
                Network::Parallel(parts.iter().map(|part| part.scaled(factor)).collect())
            }
        }
    }

    pub fn input_width(&self, input: usize) -> f64 {
        self.devices()
            .filter(|(device_input, _)| *device_input == input)
            .map(|(_, width)| width)
            .sum()
    }

    pub fn total_width(&self) -> f64 {
        self.devices().map(|(_, width)| width).sum()
    }

    fn devices(&self) -> Box<dyn Iterator<Item = (usize, f64)> + '_> {
        match self {
            Network::Device { input, width } => Box::new(std::iter::once((*input, *width))),
            Network::Series(parts) | Network::Parallel(parts) => {
                Box::new(parts.iter().flat_map(Network::devices))
            }
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct NormalizedInverter {
    pub pmos_width: f64,
    pub nmos_width: f64,
}

impl NormalizedInverter {
    pub fn input_width(&self) -> f64 {
        self.pmos_width + self.nmos_width
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Gate {
    name: String,
    pull_up: Network,
    pull_down: Network,
}

impl Gate {
    pub fn new(name: &str, pull_up: Network, pull_down: Network) -> Result<Gate, SizerError> {
        pull_up.check(name)?;
        pull_down.check(name)?;
        Ok(Gate {
            name: name.to_string(),
            pull_up,
            pull_down,
        })
    }

    pub fn inverter(pmos_width: f64, nmos_width: f64) -> Result<Gate, SizerError> {
        Gate::new(
            "inverter",
            Network::device(0, pmos_width),
            Network::device(0, nmos_width),
        )
    }

    pub fn nand(inputs: usize, pmos_width: f64, nmos_width: f64) -> Result<Gate, SizerError> {
        Gate::new(
            &format!("nand{inputs}"),
            Network::Parallel(row(inputs, pmos_width)),
            Network::Series(row(inputs, nmos_width)),
        )
    }

    pub fn nor(inputs: usize, pmos_width: f64, nmos_width: f64) -> Result<Gate, SizerError> {
        Gate::new(
            &format!("nor{inputs}"),
            Network::Series(row(inputs, pmos_width)),
            Network::Parallel(row(inputs, nmos_width)),
        )
    }

    // Y = !(A&B | C&D) with A, B, C, D on inputs 0 to 3
    pub fn aoi22(pmos_width: f64, nmos_width: f64) -> Result<Gate, SizerError> {
        let devices = |first: usize, width: f64| {
            vec![
                Network::device(first, width),
                Network::device(first + 1, width),
            ]
        };
        Gate::new(
            "aoi22",
            Network::Series(vec![
                Network::Parallel(devices(0, pmos_width)),
                Network::Parallel(devices(2, pmos_width)),
            ]),
            Network::Parallel(vec![
                Network::Series(devices(0, nmos_width)),
                Network::Series(devices(2, nmos_width)),
            ]),
        )
    }

    pub fn name(&self) -> &str {
        &self.name
    }

    pub fn pull_up(&self) -> &Network {
        &self.pull_up
    }

    pub fn pull_down(&self) -> &Network {
        &self.pull_down
    }

    // A gate that is not balanced is held to its weaker network, the slower edge.
    pub fn normalized_inverter(&self, technology: &Technology) -> NormalizedInverter {
        let ratio = technology.strength_ratio;
        let nmos_width = self
            .pull_down
            .equivalent_width()
            .min(self.pull_up.equivalent_width() / ratio);
        NormalizedInverter {
            pmos_width: ratio * nmos_width,
            nmos_width,
        }
    }

    pub fn input_width(&self, input: usize) -> Result<f64, SizerError> {
        let width = self.pull_up.input_width(input) + self.pull_down.input_width(input);
        if width > 0.0 {
            Ok(width)
        } else {
            Err(SizerError::NoSuchInput {
                gate: self.name.clone(),
                input,
            })
        }
    }

    pub fn logical_effort(&self, input: usize, technology: &Technology) -> Result<f64, SizerError> {
        technology.check()?;
        Ok(self.input_width(input)? / self.normalized_inverter(technology).input_width())
    }

    // Load over the normalized inverter's input capacitance
    pub fn gain(&self, load: f64, technology: &Technology) -> Result<f64, SizerError> {
        technology.check()?;
        positive(&format!("load of gate {}", self.name), load)?;
        let input = technology.cap_per_width * self.normalized_inverter(technology).input_width();
        positive(&format!("gain of gate {}", self.name), load / input)
    }

    // The balanced gate whose normalized inverter has this NFET width
    pub fn sized(&self, nmos_width: f64, technology: &Technology) -> Result<Gate, SizerError> {
        technology.check()?;
        positive(
            &format!("normalized NFET width of gate {}", self.name),
            nmos_width,
        )?;
        Gate::new(
            &self.name,
            self.pull_up.sized(technology.strength_ratio * nmos_width),
            self.pull_down.sized(nmos_width),
        )
    }

    pub fn scaled(&self, factor: f64) -> Result<Gate, SizerError> {
        positive(&format!("scale of gate {}", self.name), factor)?;
        Gate::new(
            &self.name,
            self.pull_up.scaled(factor),
            self.pull_down.scaled(factor),
        )
    }

    pub fn total_width(&self) -> f64 {
        self.pull_up.total_width() + self.pull_down.total_width()
    }
}

fn row(inputs: usize, width: f64) -> Vec<Network> {
    (0..inputs)
        .map(|input| Network::device(input, width))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALLEST: f64 = 5e-324;

    fn close(got: f64, expected: f64) {
        assert!(
            (got - expected).abs() < 1e-12,
            "{expected} expected, got {got}"
        );
    }

    #[test]
    fn stack_of_n_acts_like_one_of_one_nth_the_width() {
        for inputs in 1..=4 {
            let nand = Gate::nand(inputs, 1.0, 6.0).unwrap();
            close(nand.pull_down().equivalent_width(), 6.0 / inputs as f64);
            close(nand.pull_up().equivalent_width(), 1.0);
        }
    }

    #[test]
    fn parallel_group_takes_the_narrower_branch_in_either_order() {
        let wide_first = Network::Parallel(vec![Network::device(0, 3.0), Network::device(1, 1.0)]);
        let narrow_first =
            Network::Parallel(vec![Network::device(0, 1.0), Network::device(1, 3.0)]);
        assert_eq!(wide_first.equivalent_width(), 1.0);
        assert_eq!(narrow_first.equivalent_width(), 1.0);
    }

    #[test]
    fn unequal_stack_adds_resistances() {
        let stack = Network::Series(vec![Network::device(0, 2.0), Network::device(1, 6.0)]);
        close(stack.equivalent_width(), 1.5);
    }

    #[test]
    fn normalized_inverter_follows_the_weaker_network_in_either_skew() {
        let technology = Technology::chapter();
        let weak_nmos = Gate::inverter(4.0, 1.0)
            .unwrap()
            .normalized_inverter(&technology);
        assert_eq!((weak_nmos.pmos_width, weak_nmos.nmos_width), (2.0, 1.0));
        let weak_pmos = Gate::inverter(1.0, 4.0)
            .unwrap()
            .normalized_inverter(&technology);
        assert_eq!((weak_pmos.pmos_width, weak_pmos.nmos_width), (1.0, 0.5));
    }

    #[test]
    fn sizing_inverts_the_stack_rule() {
        let technology = Technology::chapter();
        for gate in [
            Gate::nand(3, 1.0, 1.0).unwrap(),
            Gate::nor(2, 1.0, 1.0).unwrap(),
            Gate::aoi22(1.0, 1.0).unwrap(),
        ] {
            let sized = gate.sized(1.5, &technology).unwrap();
            let inverter = sized.normalized_inverter(&technology);
            close(inverter.nmos_width, 1.5);
            close(inverter.pmos_width, 3.0);
            close(sized.pull_down().equivalent_width(), 1.5);
            close(sized.pull_up().equivalent_width(), 3.0);
        }
    }

    #[test]
    fn nand3_devices_are_three_times_the_normalized_nfet() {
        let sized = Gate::nand(3, 1.0, 1.0)
            .unwrap()
            .sized(2.0, &Technology::chapter())
            .unwrap();
        close(sized.pull_down().input_width(0), 6.0);
        close(sized.pull_up().input_width(0), 4.0);
    }

    #[test]
    fn widths_take_the_smallest_positive_value() {
        assert!(Gate::inverter(SMALLEST, SMALLEST).is_ok());
        assert!(Gate::nand(2, SMALLEST, 1.0).is_ok());
    }

    #[test]
    fn widths_refuse_zero_negative_nan_and_infinity() {
        for bad in [0.0, -SMALLEST, f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
            assert!(Gate::inverter(bad, 1.0).is_err(), "pmos {bad}");
            assert!(Gate::inverter(1.0, bad).is_err(), "nmos {bad}");
            assert!(Gate::nor(2, bad, 1.0).is_err(), "nor {bad}");
            assert!(Gate::aoi22(1.0, bad).is_err(), "aoi22 {bad}");
        }
    }

    #[test]
    fn empty_groups_are_refused() {
        let error = Gate::nand(0, 1.0, 1.0).unwrap_err();
        assert_eq!(
            error,
            SizerError::EmptyNetwork {
                gate: "nand0".into()
            }
        );
        let nested = Network::Series(vec![Network::device(0, 1.0), Network::Parallel(vec![])]);
        assert!(Gate::new("odd", nested, Network::device(0, 1.0)).is_err());
    }

    #[test]
    fn an_input_that_gates_nothing_is_refused() {
        let nand = Gate::nand(2, 1.0, 1.0).unwrap();
        assert!(nand.input_width(1).is_ok());
        assert_eq!(
            nand.input_width(2),
            Err(SizerError::NoSuchInput {
                gate: "nand2".into(),
                input: 2
            })
        );
    }

    #[test]
    fn gain_refuses_a_bad_load_and_takes_the_smallest_normal_one() {
        let inverter = Gate::inverter(2.0, 1.0).unwrap();
        let technology = Technology::chapter();
        assert!(inverter.gain(f64::MIN_POSITIVE, &technology).is_ok());
        for bad in [0.0, -1.0, f64::NAN, f64::INFINITY] {
            assert!(inverter.gain(bad, &technology).is_err(), "{bad}");
        }
    }

    // The load passes its check, but the gain rounds to zero and is refused.
    #[test]
    fn gain_that_underflows_is_an_error() {
        let inverter = Gate::inverter(2.0, 1.0).unwrap();
        let error = inverter.gain(SMALLEST, &Technology::chapter()).unwrap_err();
        assert_eq!(
            error.to_string(),
            "gain of gate inverter is 0, not a finite positive number"
        );
    }

    #[test]
    fn sizing_and_scaling_refuse_bad_numbers() {
        let technology = Technology::chapter();
        let inverter = Gate::inverter(2.0, 1.0).unwrap();
        for bad in [0.0, -1.0, f64::NAN, f64::INFINITY] {
            assert!(inverter.sized(bad, &technology).is_err(), "{bad}");
            assert!(inverter.scaled(bad).is_err(), "{bad}");
        }
        let mut broken = technology;
        broken.strength_ratio = f64::NAN;
        assert!(inverter.sized(1.0, &broken).is_err());
        assert!(inverter.logical_effort(0, &broken).is_err());
    }
}
