mod common;

use common::{
    chapter, device_widths, exact, inverter, inverter_of_input, nand2, nor2, printed, widths,
};
use sizer::{retune_branch, size_equal_gain, Path, Technology};

const LIMIT: usize = 1000;

// SECTION 9 EXAMPLE
// Logical effort and path sizing, Section 9: NOR 5/20 um (fixed), inverter 26/13 um with a 200 fF branch, NOR 4/16 um,
// inverter 22.2/11.1 um, 200 fF
fn lecture_branch(nor3_nmos: f64, inverter4_nmos: f64) -> Path {
    Path::new(
        vec![
            nor2(20.0, 5.0),
            inverter(26.0, 13.0),
            nor2(4.0 * nor3_nmos, nor3_nmos),
            inverter(2.0 * inverter4_nmos, inverter4_nmos),
        ],
        200.0,
    )
    .unwrap()
    .with_branch(1, 200.0)
    .unwrap()
}

fn as_drawn() -> Path {
    lecture_branch(4.0, 11.1)
}

// Section 9, last check: inverters of 3, 12, 48 and 192 um on 768 um, 96 um on the second
fn four_inverters() -> Path {
    Path::new(
        [3.0, 12.0, 48.0, 192.0].map(inverter_of_input).to_vec(),
        768.0,
    )
    .unwrap()
    .with_branch(1, 96.0)
    .unwrap()
}

// SECTION 8
#[test]
fn branch_side_load_on_the_sized_path() {
    let technology = chapter();
    let lecture = Path::new(
        vec![inverter(2.4, 1.2), nand2(1.2, 1.2), nor2(4.8, 1.2)],
        1000.0,
    )
    .unwrap();
    let sized = size_equal_gain(&lecture, &technology).unwrap();
    printed(
        "NAND gain before",
        sized.gains(&technology).unwrap()[1],
        "6.76",
    );
    let effort_before = sized.efforts(&technology).unwrap().path;

    let loaded = sized.clone().with_branch(1, 200.0).unwrap();
    let gains = loaded.gains(&technology).unwrap();
    printed("inverter gain", gains[0], "6.76");
    printed("NAND gain with the side load", gains[1], "12.24");
    printed("NOR gain", gains[2], "6.76");

    let nor_input = technology.cap_per_width * sized.stages()[2].gate().input_width(0).unwrap();
    let branching = (nor_input + 200.0) / nor_input;
    let efforts = loaded.efforts(&technology).unwrap();
    exact("branching effort", efforts.branching, branching);
    exact("path effort", efforts.path, effort_before * branching);
}

#[test]
fn branch_effort_of_20_um_and_30_um_next_gates() {
    let technology = widths();
    for (next, expected) in [(20.0, 6.0), (30.0, 130.0 / 30.0)] {
        let path = Path::new(vec![inverter_of_input(3.0), inverter_of_input(next)], 100.0)
            .unwrap()
            .with_branch(0, 100.0)
            .unwrap();
        let efforts = path.efforts(&technology).unwrap();
        exact("branching effort", efforts.branching, expected);
    }
}

#[test]
fn branch_gains_multiply_to_the_path_effort() {
    let technology = chapter();
    for path in [as_drawn(), four_inverters().with_branch(2, 30.0).unwrap()] {
        let product: f64 = path.gains(&technology).unwrap().iter().product();
        exact(
            "path effort",
            path.efforts(&technology).unwrap().path,
            product,
        );
    }
}

// SECTION 9
#[test]
fn branch_as_drawn_11_45() {
    let technology = chapter();
    let gains = as_drawn().gains(&technology).unwrap();
    printed("NOR 1 gain", gains[0], "2.6");
    printed("inverter 2 gain", gains[1], "3.08");
    printed("NOR 3 gain", gains[2], "2.78");
    printed("inverter 4 gain", gains[3], "3.00");
    printed(
        "delay as drawn",
        as_drawn().delay(&technology).unwrap(),
        "11.45",
    );
}

#[test]
fn branch_step_1_enlarges_nor_3_to_10_79() {
    let technology = chapter();
    let path = lecture_branch(6.0, 11.1);
    let gains = path.gains(&technology).unwrap();
    printed("NOR 3 gain", gains[2], "1.85");
    printed("inverter 2 gain", gains[1], "3.33");
    printed(
        "delay after step 1",
        path.delay(&technology).unwrap(),
        "10.79",
    );
}

#[test]
fn branch_step_2_rebalances_to_10_66() {
    let technology = chapter();
    let path = lecture_branch(6.0, 15.0);
    let gains = path.gains(&technology).unwrap();
    printed("NOR 3 gain", gains[2], "2.5");
    printed("inverter 4 gain", gains[3], "2.22");
    printed(
        "delay after step 2",
        path.delay(&technology).unwrap(),
        "10.66",
    );
}

// The board's 3.25 and 2.7 come from inverter 2 at 26.7/13.3 um, input 40 um.
#[test]
fn branch_board_gains_with_inverter_2_at_40_um() {
    let technology = chapter();
    let path = Path::new(
        vec![
            nor2(20.0, 5.0),
            inverter_of_input(40.0),
            nor2(16.0, 4.0),
            inverter(22.2, 11.1),
        ],
        200.0,
    )
    .unwrap()
    .with_branch(1, 200.0)
    .unwrap();
    printed("inverter 2 gain", path.gains(&technology).unwrap()[1], "3");
    let step_1 = path.scale_gate(2, 1.5).unwrap();
    let gains = step_1.gains(&technology).unwrap();
    printed("inverter 2 gain after step 1", gains[1], "3.25");
    printed("NOR 1 gain", gains[0], "2.7");
}

#[test]
fn branch_nor_3_at_8_and_12_um() {
    let technology = chapter();
    let step_1 = lecture_branch(6.0, 11.1).delay(&technology).unwrap();
    let at_8 = lecture_branch(8.0, 11.1);
    let gains = at_8.gains(&technology).unwrap();
    exact("inverter 2 gain", gains[1], 140.0 / 39.0);
    exact("NOR 3 gain", gains[2], 33.3 / 24.0);
    printed("NOR 1 gain", gains[0], "2.60");
    printed("inverter 4 gain", gains[3], "3.00");
    let at_8 = at_8.delay(&technology).unwrap();
    assert!(
        at_8 < step_1,
        "8 um better than 6 um expected: {at_8} against {step_1}"
    );
    let at_12 = lecture_branch(12.0, 11.1).delay(&technology).unwrap();
    assert!(
        at_12 > at_8,
        "12 um worse than 8 um expected: {at_12} against {at_8}"
    );
}

#[test]
fn branch_best_single_change_is_nor_3_at_9_3_um() {
    let technology = chapter();
    let resized = as_drawn().balance_gate(2, &technology).unwrap();
    let (_, nmos) = device_widths(resized.stages()[2].gate());
    printed("NOR 3 NFETs", nmos, "9.3");
    printed("delay", resized.delay(&technology).unwrap(), "10.55");

    let tuned = retune_branch(&as_drawn(), 1, LIMIT, &technology).unwrap();
    assert_eq!(tuned.resized[0], 2, "NOR 3 resized first expected");
}

#[test]
fn branch_retuned_to_the_9_81_optimum() {
    let technology = chapter();
    let tuned = retune_branch(&as_drawn(), 1, LIMIT, &technology).unwrap();
    printed("retuned delay", tuned.delay, "9.81");
    let (pmos, nmos) = device_widths(tuned.path.stages()[1].gate());
    printed("inverter 2 PFET", pmos, "34");
    printed("inverter 2 NFET", nmos, "17");
    let gains = tuned.path.gains(&technology).unwrap();
    for (gain, expected) in gains.iter().zip(["3.43", "3.43", "1.48", "1.48"]) {
        printed("gain", *gain, expected);
    }
    assert_eq!(
        tuned.path.stages()[0],
        as_drawn().stages()[0],
        "first gate moved"
    );
}

#[test]
fn branch_set_to_zero_gives_equal_gains() {
    let technology = chapter();
    let no_branch = Path::new(
        vec![
            nor2(20.0, 5.0),
            inverter(26.0, 13.0),
            nor2(16.0, 4.0),
            inverter(22.2, 11.1),
        ],
        200.0,
    )
    .unwrap();
    let efforts = no_branch.efforts(&technology).unwrap();
    exact("branching effort", efforts.branching, 1.0);
    exact("path effort", efforts.path, 25.0 / 9.0 * 4.0);
    let sized = size_equal_gain(&no_branch, &technology).unwrap();
    for gain in sized.gains(&technology).unwrap() {
        exact("gain", gain, efforts.path.powf(0.25));
    }
}

// FOUR INVERTERS
#[test]
fn branch_four_inverters_24() {
    let technology = widths();
    let path = four_inverters();
    printed(
        "second inverter gain",
        path.gains(&technology).unwrap()[1],
        "12",
    );
    printed("delay", path.delay(&technology).unwrap(), "24");
}

#[test]
fn branch_four_inverters_second_back_at_gain_4_is_still_24() {
    let technology = widths();
    let resized = four_inverters().scale_gate(1, 3.0).unwrap();
    let gains = resized.gains(&technology).unwrap();
    printed("second inverter gain", gains[1], "4");
    printed("first inverter gain", gains[0], "12");
    printed("delay", resized.delay(&technology).unwrap(), "24");
}

#[test]
fn branch_four_inverters_balanced_pair_21_86() {
    let technology = widths();
    let balanced = four_inverters().balance_gate(1, &technology).unwrap();
    let gains = balanced.gains(&technology).unwrap();
    printed("first inverter gain", gains[0], "6.93");
    printed("second inverter gain", gains[1], "6.93");
    printed("delay", balanced.delay(&technology).unwrap(), "21.86");
}

// Every later gate free: the optimum has g1 = g2 and g3 = g4 = a with a solving
// 256/a^3 = a + a^3/8, so the delay is 512/a^3 + 2a.
fn four_inverters_optimum() -> f64 {
    let excess = |a: f64| 256.0 / a.powi(3) - a - a.powi(3) / 8.0;
    let (mut low, mut high) = (1.0, 10.0);
    for _ in 0..200 {
        let middle = 0.5 * (low + high);
        if excess(middle) > 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    let a = 0.5 * (low + high);
    512.0 / a.powi(3) + 2.0 * a
}

// Listed miss: the specification gives 19.86 tau_inv, but the chapter's steps reach
// 21.86 and every later gate free reaches 21.50, so 19.86 is out of reach in this model.
#[test]
fn branch_four_inverters_best_reachable_is_21_50_not_19_86() {
    let technology = widths();
    let tuned = retune_branch(&four_inverters(), 1, LIMIT, &technology).unwrap();
    let optimum = four_inverters_optimum();
    println!(
        "four-inverter branch case: listed 19.86 tau_inv, retuned {:.4}, optimum {:.4}",
        tuned.delay, optimum
    );
    exact("retuned delay against the optimum", tuned.delay, optimum);
    printed("retuned delay", tuned.delay, "21.50");
    assert!(
        tuned.delay > 19.86 + 0.005,
        "19.86 reached: {}",
        tuned.delay
    );
}

#[test]
#[ignore = "listed miss: 19.86 tau_inv is below the 21.50 optimum of the model"]
fn branch_four_inverters_19_86_listed_miss() {
    let technology = widths();
    let tuned = retune_branch(&four_inverters(), 1, LIMIT, &technology).unwrap();
    printed(
        "four-inverter branch case, best delay",
        tuned.delay,
        "19.86",
    );
}

// The first gate's size is the path's input, so retuning never moves it.
#[test]
fn branch_retune_keeps_the_first_gate() {
    let technology = Technology::new(2.0, 1.0, 1.0).unwrap();
    let tuned = retune_branch(&four_inverters(), 1, LIMIT, &technology).unwrap();
    assert_eq!(tuned.path.stages()[0], four_inverters().stages()[0]);
    assert!(tuned.delay < four_inverters().delay(&technology).unwrap());
}
