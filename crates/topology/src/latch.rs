use crate::netlist::{
    Device, Direction, Netlist, Polarity, TopologyError, GROUND, NMOS_MODEL, PMOS_MODEL, POWER,
};
use crate::spec::{Kind, Spec};

pub const PORTS: [(&str, Direction); 6] = [
    ("D", Direction::Input),
    ("WE", Direction::Input),
    ("RE", Direction::Input),
    ("Z", Direction::Tristate),
    ("VDD", Direction::Supply),
    ("VSS", Direction::Supply),
];

// name, polarity, drain, gate, source
const DEVICES: [(&str, Polarity, &str, &str, &str); 16] = [
    // LOCAL WE_N
    ("MN_WEN", Polarity::Nmos, "we_n", "WE", "VSS"),
    ("MP_WEN", Polarity::Pmos, "we_n", "WE", "VDD"),
    // WRITE GATE
    ("MN_TG", Polarity::Nmos, "q", "WE", "D"),
    ("MP_TG", Polarity::Pmos, "q", "we_n", "D"),
    // CLOCKED KEEPER
    ("MN_FBD", Polarity::Nmos, "q", "qb", "nfb"),
    ("MN_FBC", Polarity::Nmos, "nfb", "we_n", "VSS"),
    ("MP_FBD", Polarity::Pmos, "q", "qb", "pfb"),
    ("MP_FBC", Polarity::Pmos, "pfb", "WE", "VDD"),
    // FORWARD INVERTER
    ("MN_FWD", Polarity::Nmos, "qb", "q", "VSS"),
    ("MP_FWD", Polarity::Pmos, "qb", "q", "VDD"),
    // LOCAL RE_N
    ("MN_REN", Polarity::Nmos, "re_n", "RE", "VSS"),
    ("MP_REN", Polarity::Pmos, "re_n", "RE", "VDD"),
    // THREE-STATE READ
    ("MN_RDD", Polarity::Nmos, "nrd", "qb", "VSS"),
    ("MN_RDS", Polarity::Nmos, "Z", "RE", "nrd"),
    ("MP_RDD", Polarity::Pmos, "prd", "qb", "VDD"),
    ("MP_RDS", Polarity::Pmos, "Z", "re_n", "prd"),
];

pub fn netlist(spec: &Spec) -> Result<Netlist, TopologyError> {
    if spec.kind != Kind::Latch {
        return Err(TopologyError(format!(
            "{}: kind {} is not a latch",
            spec.cell, spec.kind
        )));
    }

    let sizes = &spec.devices;
    let devices = DEVICES
        .iter()
        .map(|&(name, polarity, drain, gate, source)| {
            let (model, bulk, width_um) = match polarity {
                Polarity::Nmos => (NMOS_MODEL, GROUND, sizes.nmos_width_um),
                Polarity::Pmos => (PMOS_MODEL, POWER, sizes.pmos_width_um),
            };
            Device {
                name: name.to_string(),
                model: model.to_string(),
                drain: drain.to_string(),
                gate: gate.to_string(),
                source: source.to_string(),
                bulk: bulk.to_string(),
                width_um,
                length_um: sizes.length_um,
            }
        })
        .collect();

    let netlist = Netlist {
        name: spec.cell.clone(),
        ports: PORTS.iter().map(|(name, _)| name.to_string()).collect(),
        directions: PORTS.iter().map(|(_, direction)| *direction).collect(),
        devices,
    };
    netlist.check()?;
    Ok(netlist)
}
