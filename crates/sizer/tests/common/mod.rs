#![allow(dead_code)]

use sizer::{Gate, Technology};

// To half a unit of the last digit printed in the chapter
pub fn printed(what: &str, got: f64, printed: &str) {
    let expected: f64 = printed.parse().expect("a printed number");
    let decimals = printed.split('.').nth(1).map_or(0, str::len) as i32;
    let half_unit = 0.5 * 10f64.powi(-decimals);
    assert!(
        (got - expected).abs() <= half_unit,
        "{what} = {printed} expected, got {got}"
    );
}

// For a value whose digits the chapter's text lost, worked out exactly by hand
pub fn exact(what: &str, got: f64, expected: f64) {
    assert!(
        (got - expected).abs() <= 1e-9 * expected.abs().max(1.0),
        "{what} = {expected} expected, got {got}"
    );
}

pub fn chapter() -> Technology {
    Technology::chapter()
}

// Technology with loads given straight in um of gate
pub fn widths() -> Technology {
    Technology::new(2.0, 1.0, 1.0).unwrap()
}

pub fn inverter(pmos: f64, nmos: f64) -> Gate {
    Gate::inverter(pmos, nmos).unwrap()
}

// A balanced inverter by its input width at Rp = 2 Rn
pub fn inverter_of_input(input: f64) -> Gate {
    inverter(input * 2.0 / 3.0, input / 3.0)
}

pub fn nand2(pmos: f64, nmos: f64) -> Gate {
    Gate::nand(2, pmos, nmos).unwrap()
}

pub fn nor2(pmos: f64, nmos: f64) -> Gate {
    Gate::nor(2, pmos, nmos).unwrap()
}

pub fn device_widths(gate: &Gate) -> (f64, f64) {
    (
        gate.pull_up().input_width(0),
        gate.pull_down().input_width(0),
    )
}
