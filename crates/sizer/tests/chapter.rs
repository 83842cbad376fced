mod common;

use common::{
    chapter, device_widths, exact, inverter, inverter_of_input, nand2, nor2, printed, widths,
};
use sizer::{
    best_stage_count, delay_for_stages, size_equal_gain, size_path, stage_count_estimate, Gate,
    Network, Path, Technology,
};

const PICOFARAD: f64 = 1000.0; // fF

// LECTURE PATH
// Logical effort and path sizing, Section 5: inverter 2.4/1.2 um (fixed), NAND2 all 1.2 um, NOR2 1.2 um NFETs and 4.8 um PFETs, 1 pF
fn lecture_path() -> Path {
    Path::new(
        vec![inverter(2.4, 1.2), nand2(1.2, 1.2), nor2(4.8, 1.2)],
        PICOFARAD,
    )
    .unwrap()
}

// Section 2 check: NAND2 all 2 um (fixed), NOR2, inverter, 360 um of gate
fn nand_nor_inverter() -> Path {
    Path::new(
        vec![nand2(2.0, 2.0), nor2(4.0, 1.0), inverter(2.0, 1.0)],
        360.0,
    )
    .unwrap()
}

// SECTION 1
#[test]
fn chapter_s1_nand_driving_two_nands() {
    let technology = widths();
    let nand = nand2(2.0, 2.0);
    let normalized = nand.normalized_inverter(&technology);
    printed("normalized PFET", normalized.pmos_width, "2");
    printed("normalized NFET", normalized.nmos_width, "1");
    printed("normalized input", normalized.input_width(), "3");
    printed("one NAND input", nand.input_width(0).unwrap(), "4");

    let gain = nand.gain(8.0, &technology).unwrap();
    exact("gain into two NANDs", gain, 8.0 / 3.0);
    let logical = nand.logical_effort(0, &technology).unwrap();
    exact("g h", logical * 8.0 / nand.input_width(0).unwrap(), gain);
}

#[test]
fn chapter_s1_three_um_nand_driving_20_um() {
    let technology = widths();
    let nand = nand2(3.0, 3.0);
    let normalized = nand.normalized_inverter(&technology);
    printed("normalized PFET", normalized.pmos_width, "3");
    printed("normalized NFET", normalized.nmos_width, "1.5");
    printed("normalized input", normalized.input_width(), "4.5");
    printed("NAND input", nand.input_width(0).unwrap(), "6");

    let gain = nand.gain(20.0, &technology).unwrap();
    exact("gain", gain, 20.0 / 4.5);
    let logical = nand.logical_effort(0, &technology).unwrap();
    exact("g h", logical * 20.0 / 6.0, gain);
}

#[test]
fn chapter_s1_equal_strength_logical_efforts() {
    let technology = Technology::new(1.0, 1.0, 1.0).unwrap();
    let inverter = inverter(1.0, 1.0);
    let nand = nand2(1.0, 2.0);
    let nor = nor2(2.0, 1.0);
    exact(
        "inverter g",
        inverter.logical_effort(0, &technology).unwrap(),
        1.0,
    );
    exact("NAND2 g", nand.logical_effort(0, &technology).unwrap(), 1.5);
    exact("NOR2 g", nor.logical_effort(0, &technology).unwrap(), 1.5);
    let normalized = nand.normalized_inverter(&technology);
    exact("NAND2 normalized PFET", normalized.pmos_width, 1.0);
    exact("NAND2 normalized NFET", normalized.nmos_width, 1.0);
}

#[test]
fn chapter_s1_aoi22_normalized_inverter() {
    let technology = widths();
    let aoi22 = Gate::aoi22(2.0, 1.0).unwrap();
    let normalized = aoi22.normalized_inverter(&technology);
    exact("AOI22 normalized PFET", normalized.pmos_width, 1.0);
    exact("AOI22 normalized NFET", normalized.nmos_width, 0.5);
    exact("AOI22 normalized input", normalized.input_width(), 1.5);
    for input in 0..4 {
        exact(
            "AOI22 g",
            aoi22.logical_effort(input, &technology).unwrap(),
            2.0,
        );
    }
    let nand_input = nand2(1.0, 1.0).input_width(0).unwrap();
    exact(
        "AOI22 gain into a NAND",
        aoi22.gain(nand_input, &technology).unwrap(),
        4.0 / 3.0,
    );
}

#[test]
fn chapter_s1_aoi22_and_oai22_are_two_either_way() {
    let oai22 = |pmos: f64, nmos: f64| {
        let pair = |first: usize, width: f64| {
            vec![
                Network::device(first, width),
                Network::device(first + 1, width),
            ]
        };
        Gate::new(
            "oai22",
            Network::Parallel(vec![
                Network::Series(pair(0, pmos)),
                Network::Series(pair(2, pmos)),
            ]),
            Network::Series(vec![
                Network::Parallel(pair(0, nmos)),
                Network::Parallel(pair(2, nmos)),
            ]),
        )
        .unwrap()
    };
    for ratio in [2.0, 1.0] {
        let technology = Technology::new(ratio, 1.0, 1.0).unwrap();
        let aoi22 = Gate::aoi22(2.0 * ratio, 2.0).unwrap();
        exact(
            "AOI22 g",
            aoi22.logical_effort(0, &technology).unwrap(),
            2.0,
        );
        exact(
            "OAI22 g",
            oai22(2.0 * ratio, 2.0)
                .logical_effort(0, &technology)
                .unwrap(),
            2.0,
        );
    }
}

// SECTION 2
#[test]
fn chapter_s2_path_effort_with_load_64_times_input() {
    let technology = widths();
    let path = Path::new(
        vec![
            inverter(2.0, 1.0),
            nor2(4.0, 1.0),
            nand2(2.0, 2.0),
            inverter(2.0, 1.0),
        ],
        64.0 * 3.0,
    )
    .unwrap();
    let efforts = path.efforts(&technology).unwrap();
    exact("G", efforts.logical, 20.0 / 9.0);
    exact("H", efforts.electrical, 64.0);
    exact("F", efforts.path, 1280.0 / 9.0);
    exact("B", efforts.branching, 1.0);
}

#[test]
fn chapter_s2_check_nand_nor_inverter() {
    let efforts = nand_nor_inverter().efforts(&widths()).unwrap();
    exact("G", efforts.logical, 20.0 / 9.0);
    exact("H", efforts.electrical, 90.0);
    exact("F", efforts.path, 200.0);
}

// SECTION 3
#[test]
fn chapter_s3_two_stage_delays_against_the_split() {
    let technology = Technology::new(2.0, 1.0, 48.0).unwrap();
    let delay = |second: f64| {
        Path::new(vec![inverter(2.0, 1.0), inverter_of_input(second)], 48.0)
            .unwrap()
            .delay(&technology)
            .unwrap()
    };
    for (second, tau, picoseconds) in [(3.0, "17", "816"), (6.0, "10", "480"), (12.0, "8", "384")] {
        printed("delay", delay(second), tau);
        printed(
            "delay in ps",
            delay(second) * technology.tau_inv,
            picoseconds,
        );
    }
    printed(
        "16 um costs over the best, %",
        100.0 * (delay(16.0) / 8.0 - 1.0),
        "4",
    );
    printed(
        "2 and 8 cost over the best, %",
        100.0 * (delay(6.0) / 8.0 - 1.0),
        "25",
    );

    let sized = size_equal_gain(
        &Path::new(vec![inverter(2.0, 1.0), inverter(2.0, 1.0)], 48.0).unwrap(),
        &technology,
    )
    .unwrap();
    printed(
        "second inverter input",
        sized.stages()[1].gate().input_width(0).unwrap(),
        "12",
    );
}

#[test]
fn chapter_s3_two_inverters_between_2_and_200_um() {
    let technology = widths();
    let path = Path::new(vec![inverter_of_input(2.0), inverter_of_input(2.0)], 200.0).unwrap();
    let sized = size_equal_gain(&path, &technology).unwrap();
    printed(
        "second inverter input",
        sized.stages()[1].gate().input_width(0).unwrap(),
        "20",
    );
    printed("delay", sized.delay(&technology).unwrap(), "20");

    let at_10 = Path::new(vec![inverter_of_input(2.0), inverter_of_input(10.0)], 200.0).unwrap();
    let delay = at_10.delay(&technology).unwrap();
    printed("delay with 10 um", delay, "25");
    printed("slower, %", 100.0 * (delay / 20.0 - 1.0), "25");
}

#[test]
fn chapter_s3_check_equal_gains_against_4_and_4() {
    let technology = widths();
    let sized = size_equal_gain(&nand_nor_inverter(), &technology).unwrap();
    let best = sized.delay(&technology).unwrap();
    exact("equal-gain delay", best, 3.0 * 200f64.cbrt());

    let fours = Path::new(
        vec![nand2(2.0, 2.0), nor2(9.6, 2.4), inverter_of_input(28.8)],
        360.0,
    )
    .unwrap();
    let gains = fours.gains(&technology).unwrap();
    exact("first gain", gains[0], 4.0);
    exact("second gain", gains[1], 4.0);
    exact("third gain", gains[2], 12.5);
    let delay = fours.delay(&technology).unwrap();
    printed("slower, %", 100.0 * (delay / best - 1.0), "17");
}

#[test]
fn chapter_s3_resizing_gate_2_of_2_8_4_4() {
    let technology = widths();
    let path = Path::new(
        [1.0, 2.0, 16.0, 64.0].map(inverter_of_input).to_vec(),
        256.0,
    )
    .unwrap();
    printed("delay before", path.delay(&technology).unwrap(), "18");
    let balanced = path.balance_gate(1, &technology).unwrap();
    for gain in balanced.gains(&technology).unwrap() {
        exact("gain", gain, 4.0);
    }
    exact("delay after", balanced.delay(&technology).unwrap(), 16.0);
}

#[test]
fn chapter_s3_lecture_path_best_delay() {
    let technology = chapter();
    let efforts = lecture_path().efforts(&technology).unwrap();
    exact("G", efforts.logical, 20.0 / 9.0);
    printed("H", efforts.electrical, "138.9");
    printed("F", efforts.path, "308.6");
    let best = delay_for_stages(efforts.path, 3, &technology).unwrap();
    printed("delay in ps", best * technology.tau_inv, "973");
}

// SECTION 4
#[test]
fn chapter_s4_chain_of_1000() {
    let technology = widths();
    let estimate = stage_count_estimate(1000.0, &technology).unwrap();
    exact("N-hat", estimate, 1000f64.ln());
    printed("N-hat, about", estimate, "7");
    assert_eq!(
        best_stage_count(1000.0, 1, &technology),
        Ok(7),
        "7 stages expected"
    );
    let seven = delay_for_stages(1000.0, 7, &technology).unwrap();
    let four = delay_for_stages(1000.0, 4, &technology).unwrap();
    printed("4 stages slower, %", 100.0 * (four / seven - 1.0), "20");
}

// SECTION 5
#[test]
fn chapter_s5_as_drawn() {
    let technology = chapter();
    let path = lecture_path();
    let nand = path.stages()[1].gate().normalized_inverter(&technology);
    printed("NAND normalized PFET", nand.pmos_width, "1.2");
    printed("NAND normalized NFET", nand.nmos_width, "0.6");
    printed("NAND normalized input", nand.input_width(), "1.8");
    let nor = path.stages()[2].gate().normalized_inverter(&technology);
    printed("NOR normalized PFET", nor.pmos_width, "2.4");
    printed("NOR normalized NFET", nor.nmos_width, "1.2");
    printed("NOR normalized input", nor.input_width(), "3.6");

    let gains = path.gains(&technology).unwrap();
    printed("inverter gain", gains[0], "0.667");
    printed("NAND gain", gains[1], "3.33");
    printed("NOR gain", gains[2], "138.9");
    let delay = path.delay(&technology).unwrap();
    printed("delay as drawn", delay, "142.9");
    printed(
        "delay as drawn in ns",
        delay * technology.tau_inv / 1000.0,
        "6.86",
    );
}

#[test]
fn chapter_s5_nor_ten_times_larger() {
    let technology = chapter();
    let path = lecture_path().scale_gate(2, 10.0).unwrap();
    let nor = path.stages()[2].gate().normalized_inverter(&technology);
    printed("NOR normalized PFET", nor.pmos_width, "24");
    printed("NOR normalized NFET", nor.nmos_width, "12");
    printed("NOR normalized input", nor.input_width(), "36");
    let gains = path.gains(&technology).unwrap();
    exact("NOR gain", gains[2], 500.0 / 36.0);
    exact("NAND gain", gains[1], 60.0 / 1.8);
    exact("inverter gain", gains[0], 2.4 / 3.6);
}

// SECTION 6
#[test]
fn chapter_s6_nand_12_16_and_nor_24_66_98_65() {
    let technology = chapter();
    let sized = size_equal_gain(&lecture_path(), &technology).unwrap();
    let (nand_pmos, nand_nmos) = device_widths(sized.stages()[1].gate());
    printed("NAND PFETs", nand_pmos, "12.16");
    printed("NAND NFETs", nand_nmos, "12.16");
    let (nor_pmos, nor_nmos) = device_widths(sized.stages()[2].gate());
    printed("NOR NFETs", nor_nmos, "24.66");
    printed("NOR PFETs", nor_pmos, "98.65");
    assert_eq!(
        sized.stages()[0],
        lecture_path().stages()[0],
        "first gate moved"
    );
}

#[test]
fn chapter_s6_delay_142_9_to_20_3() {
    let technology = chapter();
    printed(
        "delay as drawn",
        lecture_path().delay(&technology).unwrap(),
        "142.9",
    );
    let sized = size_equal_gain(&lecture_path(), &technology).unwrap();
    for gain in sized.gains(&technology).unwrap() {
        printed("gain", gain, "6.758");
    }
    let delay = sized.delay(&technology).unwrap();
    printed("delay sized", delay, "20.3");
    printed("delay sized in ps", delay * technology.tau_inv, "973");
    printed("F", sized.efforts(&technology).unwrap().path, "308.6");
}

#[test]
fn chapter_s6_check_nand_nor_inverter_sized() {
    let technology = widths();
    let sized = size_equal_gain(&nand_nor_inverter(), &technology).unwrap();
    let (inverter_pmos, inverter_nmos) = device_widths(sized.stages()[2].gate());
    printed("inverter PFET", inverter_pmos, "41.0");
    printed("inverter NFET", inverter_nmos, "20.5");
    printed(
        "NOR load",
        sized.stage_load(1, &technology).unwrap(),
        "61.6",
    );
    let (_, nor_nmos) = device_widths(sized.stages()[1].gate());
    printed("NOR NFETs", nor_nmos, "3.51");
    printed(
        "NOR input",
        sized.stages()[1].gate().input_width(0).unwrap(),
        "17.5",
    );
    printed("NAND gain", sized.gains(&technology).unwrap()[0], "5.85");
}

#[test]
fn chapter_s6_check_equal_strength_path() {
    let technology = Technology::new(1.0, 1.0, 50.0).unwrap();
    let path = Path::new(
        vec![inverter(1.0, 1.0), nand2(1.0, 2.0), inverter(1.0, 1.0)],
        400.0,
    )
    .unwrap();
    let efforts = path.efforts(&technology).unwrap();
    exact("G", efforts.logical, 1.5);
    exact("H", efforts.electrical, 200.0);
    exact("F", efforts.path, 300.0);

    let sized = size_equal_gain(&path, &technology).unwrap();
    let (inverter_pmos, inverter_nmos) = device_widths(sized.stages()[2].gate());
    printed("last inverter PFET", inverter_pmos, "29.9");
    printed("last inverter NFET", inverter_nmos, "29.9");
    printed(
        "NAND input",
        sized.stages()[1].gate().input_width(0).unwrap(),
        "13.4",
    );
    for gain in sized.gains(&technology).unwrap() {
        exact("gain", gain, 300f64.cbrt());
    }
}

// SECTION 7
#[test]
fn chapter_s7_five_stages_at_3_147() {
    let technology = chapter();
    let sized = size_path(&lecture_path(), &technology).unwrap();
    assert_eq!(sized.added_inverters, 2, "2 added inverters expected");
    for gain in sized.path.gains(&technology).unwrap() {
        printed("gain", gain, "3.147");
    }
    printed("delay in ps", sized.delay * technology.tau_inv, "755");

    let stages = sized.path.stages();
    let (pmos, nmos) = device_widths(stages[4].gate());
    printed("last inverter PFET", pmos, "106");
    printed("last inverter NFET", nmos, "53.0");
    let (pmos, nmos) = device_widths(stages[3].gate());
    printed("inverter before it, PFET", pmos, "33.7");
    printed("inverter before it, NFET", nmos, "16.8");
    let (pmos, nmos) = device_widths(stages[2].gate());
    printed("NOR NFETs", nmos, "5.35");
    printed("NOR PFETs", pmos, "21.4");
    let (pmos, nmos) = device_widths(stages[1].gate());
    printed("NAND PFETs", pmos, "5.66");
    printed("NAND NFETs", nmos, "5.66");
}

#[test]
fn chapter_s7_stage_counts_for_308_6() {
    let technology = chapter();
    let path_effort = lecture_path().efforts(&technology).unwrap().path;
    for (stages, picoseconds) in [(3, "973"), (5, "755"), (7, "762"), (9, "817")] {
        let delay = delay_for_stages(path_effort, stages, &technology).unwrap();
        printed(
            &format!("{stages} stages in ps"),
            delay * technology.tau_inv,
            picoseconds,
        );
    }
    assert_eq!(
        best_stage_count(path_effort, 3, &technology),
        Ok(5),
        "5 stages expected"
    );
    exact(
        "N-hat",
        stage_count_estimate(path_effort, &technology).unwrap(),
        path_effort.ln(),
    );
}

#[test]
fn chapter_s7_total_width_289_with_inverters_at_the_load() {
    let technology = chapter();
    let sized = size_path(&lecture_path(), &technology).unwrap();
    printed("total width", sized.path.total_width(), "289");
}

#[test]
fn chapter_s7_total_width_805_with_inverters_after_the_first() {
    let technology = chapter();
    let path = Path::new(
        vec![
            inverter(2.4, 1.2),
            inverter(2.0, 1.0),
            inverter(2.0, 1.0),
            nand2(1.2, 1.2),
            nor2(4.8, 1.2),
        ],
        PICOFARAD,
    )
    .unwrap();
    let sized = size_equal_gain(&path, &technology).unwrap();
    printed(
        "delay in ps",
        sized.delay(&technology).unwrap() * technology.tau_inv,
        "755",
    );
    printed("total width", sized.total_width(), "805");
}

#[test]
fn chapter_s7_homework_555_6() {
    let technology = Technology::new(2.0, 2.0, 24.0).unwrap();
    for (stages, picoseconds) in [(3, "592"), (5, "425"), (7, "414"), (9, "436")] {
        let delay = delay_for_stages(555.6, stages, &technology).unwrap();
        printed(
            &format!("{stages} stages in ps"),
            delay * technology.tau_inv,
            picoseconds,
        );
    }
    assert_eq!(
        best_stage_count(555.6, 3, &technology),
        Ok(7),
        "7 stages expected"
    );
    printed("gain at 7 stages", 555.6f64.powf(1.0 / 7.0), "2.47");
}
