#![allow(dead_code)]

use std::path::{Path, PathBuf};
use std::process::Command;

use views::liberty::{
    InternalPower, Latch, Leakage, LibCell, LibPin, Library, PinDirection, Table, Timing,
    TimingSense, TimingType,
};

// The kit's index values, so that the hand-built tables have the shape charz writes.
pub const SLEWS: [f64; 7] = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074];
pub const LOADS: [f64; 7] = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3];
pub const CONSTRAINT_SLEWS: [f64; 4] = [0.0186, 0.51636, 1.263, 2.5074];

// A smooth surface with a distinct entry at every point: base + slope_slew * slew +
// slope_load * load, nudged by the position so that no two entries are equal.
pub fn delay(template: &str, base: f64, slope_slew: f64, slope_load: f64) -> Table {
    Table {
        template: template.to_string(),
        index_1: SLEWS.to_vec(),
        index_2: LOADS.to_vec(),
        values: SLEWS
            .iter()
            .enumerate()
            .map(|(row, slew)| {
                LOADS
                    .iter()
                    .enumerate()
                    .map(|(column, load)| {
                        base + slope_slew * slew
                            + slope_load * load
                            + 1e-6 * (row * 7 + column) as f64
                    })
                    .collect()
            })
            .collect(),
    }
}

pub fn constraint(base: f64, slope_data: f64, slope_clock: f64) -> Table {
    Table {
        template: "CONSTRAINT_4x4".to_string(),
        index_1: CONSTRAINT_SLEWS.to_vec(),
        index_2: CONSTRAINT_SLEWS.to_vec(),
        values: CONSTRAINT_SLEWS
            .iter()
            .map(|data| {
                CONSTRAINT_SLEWS
                    .iter()
                    .map(|clock| base + slope_data * data + slope_clock * clock)
                    .collect()
            })
            .collect(),
    }
}

pub fn one_index(template: &str, index: &[f64], base: f64, slope: f64) -> Table {
    Table {
        template: template.to_string(),
        index_1: index.to_vec(),
        index_2: Vec::new(),
        values: index.iter().map(|x| vec![base + slope * x]).collect(),
    }
}

pub fn arc(related: &str, timing_type: TimingType, sense: Option<TimingSense>) -> Timing {
    Timing {
        related_pin: related.to_string(),
        timing_type,
        timing_sense: sense,
        when: None,
        cell_rise: None,
        cell_fall: None,
        rise_transition: None,
        fall_transition: None,
        rise_constraint: None,
        fall_constraint: None,
    }
}

pub fn delay_arc(
    related: &str,
    timing_type: TimingType,
    sense: TimingSense,
    rise: f64,
    fall: f64,
) -> Timing {
    let template = "TIMING_DELAY_7x7";
    Timing {
        cell_rise: Some(delay(template, rise, 0.3, 4.0)),
        rise_transition: Some(delay(template, 0.015, 0.05, 6.0)),
        cell_fall: Some(delay(template, fall, 0.25, 3.0)),
        fall_transition: Some(delay(template, 0.012, 0.04, 4.5)),
        ..arc(related, timing_type, Some(sense))
    }
}

pub fn input(name: &str, capacitance: f64) -> LibPin {
    LibPin {
        name: name.to_string(),
        direction: PinDirection::Input,
        clock: false,
        capacitance,
        rise_capacitance: Some(capacitance * 1.02),
        fall_capacitance: Some(capacitance * 0.98),
        function: None,
        three_state: None,
        max_capacitance: None,
        max_transition: Some(2.5074),
        timings: Vec::new(),
        powers: vec![InternalPower {
            related_pin: None,
            when: None,
            rise_power: Some(one_index("passive_POWER_7", &SLEWS, 0.003, 0.002)),
            fall_power: Some(one_index("passive_POWER_7", &SLEWS, 0.0031, 0.0021)),
        }],
    }
}

/// A latch bit shaped as ix_lat_x1: transparent while WE is high, Z = RE ? IQ : z.
pub fn latch_cell() -> LibCell {
    let mut d = input("D", 0.0021);
    let mut setup = arc("WE", TimingType::SetupFalling, None);
    setup.rise_constraint = Some(constraint(0.06, 0.12, -0.02));
    setup.fall_constraint = Some(constraint(0.05, 0.1, -0.03));
    let mut hold = arc("WE", TimingType::HoldFalling, None);
    hold.rise_constraint = Some(constraint(-0.04, -0.1, 0.03));
    hold.fall_constraint = Some(constraint(-0.03, -0.09, 0.04));
    d.timings = vec![setup, hold];

    let mut we = input("WE", 0.0032);
    we.clock = true;
    let mut width = arc("WE", TimingType::MinPulseWidth, None);
    width.rise_constraint = Some(one_index("mpw_CONSTRAINT_4", &CONSTRAINT_SLEWS, 0.07, 1.5));
    we.timings = vec![width];

    let re = input("RE", 0.0027);

    let power = |related: &str| InternalPower {
        related_pin: Some(related.to_string()),
        when: None,
        rise_power: Some(delay("POWER_7x7", 0.004, 0.001, 0.01)),
        fall_power: Some(delay("POWER_7x7", 0.005, 0.001, 0.012)),
    };
    let z = LibPin {
        name: "Z".to_string(),
        direction: PinDirection::Output,
        clock: false,
        capacitance: 0.0014,
        rise_capacitance: None,
        fall_capacitance: None,
        function: Some("IQ".to_string()),
        three_state: Some("!RE".to_string()),
        max_capacitance: Some(0.3),
        max_transition: Some(2.5074),
        timings: vec![
            delay_arc(
                "D",
                TimingType::Combinational,
                TimingSense::PositiveUnate,
                0.11,
                0.09,
            ),
            delay_arc(
                "WE",
                TimingType::RisingEdge,
                TimingSense::NonUnate,
                0.13,
                0.12,
            ),
            delay_arc(
                "RE",
                TimingType::ThreeStateEnable,
                TimingSense::PositiveUnate,
                0.05,
                0.045,
            ),
            delay_arc(
                "RE",
                TimingType::ThreeStateDisable,
                TimingSense::NegativeUnate,
                0.03,
                0.028,
            ),
        ],
        powers: vec![power("D"), power("WE"), power("RE")],
    };

    let mut leakage = Vec::new();
    for (index, state) in ["!D&!WE&!RE", "!D&WE&RE", "D&!WE&RE", "D&WE&!RE"]
        .iter()
        .enumerate()
    {
        leakage.push(Leakage {
            when: state.to_string(),
            value: 180.0 + 17.5 * index as f64,
        });
    }
    LibCell {
        name: "ix_lat_x1".to_string(),
        area: 45.36,
        leakage,
        latch: Some(Latch {
            state: "IQ".to_string(),
            state_inverted: "IQN".to_string(),
            enable: "WE".to_string(),
            data_in: "D".to_string(),
        }),
        pins: vec![z, d, we, re],
    }
}

pub fn latch_library() -> Library {
    Library {
        name: "ixbank_tt_1p20V_25C".to_string(),
        process: 1.0,
        voltage: 1.2,
        temperature: 25.0,
        cells: vec![latch_cell()],
    }
}

pub fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("views-{name}-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

pub fn run(program: &str, args: &[&str], folder: &Path) -> (bool, String) {
    let output = Command::new(program)
        .args(args)
        .current_dir(folder)
        .output()
        .unwrap_or_else(|e| panic!("{program} cannot be run: {e}"));
    let log = format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    (output.status.success(), log)
}

/// OpenSTA reads the file and lists its cells; the log is returned whole.
pub fn sta_read(folder: &Path, liberty: &str) -> (bool, String) {
    let script = format!(
        "read_liberty {liberty}\n\
         foreach cell [get_lib_cells */*] {{ puts \"cell [get_name $cell]\" }}\n"
    );
    std::fs::write(folder.join("read.tcl"), script).unwrap();
    run(
        "sta",
        &["-no_init", "-no_splash", "-exit", "read.tcl"],
        folder,
    )
}

pub fn kit_liberty() -> (PathBuf, String) {
    let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT is not set");
    let path = PathBuf::from(root)
        .join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    (path, text)
}
