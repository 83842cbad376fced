mod common;

use std::collections::BTreeMap;

use topology::{netlist, parse_spec, Device, Direction, Netlist, Polarity};

use common::{case, latch, rules};

fn device<'a>(netlist: &'a mut Netlist, name: &str) -> &'a mut Device {
    netlist
        .devices
        .iter_mut()
        .find(|device| device.name == name)
        .unwrap()
}

// SWITCH-LEVEL EVALUATOR

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Level {
    Low,
    High,
    Unknown,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
struct Node {
    level: Level,
    driven: bool,
}

type State = BTreeMap<String, Node>;

fn level(bit: bool) -> Level {
    if bit {
        Level::High
    } else {
        Level::Low
    }
}

fn find(parent: &mut [usize], mut index: usize) -> usize {
    while parent[index] != index {
        parent[index] = parent[parent[index]];
        index = parent[index];
    }
    index
}

/// One pass: each device is a switch set by the present gate levels, each group of joined nets
/// takes the level of the supplies or inputs it reaches, and an undriven group keeps its charge
/// from `previous`. Returns the new state and the nets of any group that joins both levels.
fn pass(
    netlist: &Netlist,
    sources: &BTreeMap<&str, Level>,
    present: &State,
    previous: &State,
) -> Result<(State, Vec<String>), String> {
    let nets: Vec<String> = present.keys().cloned().collect();
    let index: BTreeMap<&str, usize> = nets
        .iter()
        .enumerate()
        .map(|(i, net)| (net.as_str(), i))
        .collect();
    let mut parent: Vec<usize> = (0..nets.len()).collect();

    for device in &netlist.devices {
        let gate = present[&device.gate].level;
        let on = match device.polarity() {
            Some(Polarity::Nmos) => gate == Level::High,
            Some(Polarity::Pmos) => gate == Level::Low,
            None => {
                return Err(format!(
                    "device {} has unknown model {}",
                    device.name, device.model
                ))
            }
        };
        if on {
            let drain = find(&mut parent, index[device.drain.as_str()]);
            let source = find(&mut parent, index[device.source.as_str()]);
            parent[drain] = source;
        }
    }

    let mut groups: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for i in 0..nets.len() {
        let root = find(&mut parent, i);
        groups.entry(root).or_default().push(i);
    }

    let mut next = State::new();
    let mut conflicts = Vec::new();
    for members in groups.values() {
        let driving: Vec<Level> = members
            .iter()
            .filter_map(|&i| sources.get(nets[i].as_str()).copied())
            .collect();
        let high = driving.contains(&Level::High);
        let low = driving.contains(&Level::Low);
        let node = if high && low {
            conflicts.extend(members.iter().map(|&i| nets[i].clone()));
            Node {
                level: Level::Unknown,
                driven: true,
            }
        } else if high || low {
            Node {
                level: if high { Level::High } else { Level::Low },
                driven: true,
            }
        } else {
            let first = previous[&nets[members[0]]].level;
            let shared = members.iter().all(|&i| previous[&nets[i]].level == first);
            Node {
                level: if shared { first } else { Level::Unknown },
                driven: false,
            }
        };
        for &i in members {
            next.insert(nets[i].clone(), node);
        }
    }
    Ok((next, conflicts))
}

/// Settles the netlist for the given input levels, starting from `previous`. A fight between
/// the supplies or inputs, or a gate left unknown, in the settled state is an error.
fn settle(netlist: &Netlist, inputs: &[(&str, bool)], previous: &State) -> Result<State, String> {
    let mut sources: BTreeMap<&str, Level> =
        BTreeMap::from([("VDD", Level::High), ("VSS", Level::Low)]);
    for (name, bit) in inputs {
        sources.insert(name, level(*bit));
    }
    for (port, direction) in netlist.ports.iter().zip(&netlist.directions) {
        if *direction == Direction::Input && !sources.contains_key(port.as_str()) {
            return Err(format!("input {port} has no level"));
        }
    }

    let mut start = State::new();
    for device in &netlist.devices {
        for net in [&device.drain, &device.gate, &device.source] {
            let node = match sources.get(net.as_str()) {
                Some(level) => Node {
                    level: *level,
                    driven: true,
                },
                None => previous.get(net).copied().unwrap_or(Node {
                    level: Level::Unknown,
                    driven: false,
                }),
            };
            start.insert(net.clone(), node);
        }
    }

    let mut present = start.clone();
    for _ in 0..64 {
        let (next, conflicts) = pass(netlist, &sources, &present, &start)?;
        if next == present {
            if !conflicts.is_empty() {
                return Err(format!(
                    "supplies or inputs fight on {}",
                    conflicts.join(" ")
                ));
            }
            let unknown: Vec<String> = netlist
                .devices
                .iter()
                .filter(|device| present[&device.gate].level == Level::Unknown)
                .map(|device| format!("{} ({})", device.gate, device.name))
                .collect();
            if !unknown.is_empty() {
                return Err(format!("gates settle unknown: {}", unknown.join(" ")));
            }
            return Ok(next);
        }
        present = next;
    }
    Err("no settled state within 64 passes".to_string())
}

fn step(netlist: &Netlist, we: bool, d: bool, re: bool, previous: &State) -> State {
    settle(netlist, &[("WE", we), ("D", d), ("RE", re)], previous).unwrap()
}

fn stored(netlist: &Netlist, bit: bool) -> State {
    let written = step(netlist, true, bit, false, &State::new());
    step(netlist, false, bit, false, &written)
}

fn assert_node(state: &State, net: &str, level: Level, driven: bool) {
    assert_eq!(state[net], Node { level, driven }, "net {net}");
}

// LOGIC

#[test]
fn write_one_and_zero() {
    let netlist = latch();
    for bit in [false, true] {
        for before in [false, true] {
            let state = step(&netlist, true, bit, false, &stored(&netlist, before));
            assert_node(&state, "q", level(bit), true);
            assert_node(&state, "qb", level(!bit), true);
        }
    }
}

#[test]
fn hold_keeps_both_values_while_d_moves() {
    let netlist = latch();
    for bit in [false, true] {
        let held = stored(&netlist, bit);
        for d in [false, true] {
            let state = step(&netlist, false, d, false, &held);
            assert_node(&state, "q", level(bit), true);
            assert_node(&state, "qb", level(!bit), true);
        }
    }
}

#[test]
fn z_floats_while_re_low() {
    let netlist = latch();
    for bit in [false, true] {
        let state = step(&netlist, false, bit, false, &stored(&netlist, bit));
        assert!(!state["Z"].driven);
    }
}

fn every_input_combination(read: fn(bool) -> bool) {
    let netlist = latch();
    for bit in [false, true] {
        let held = stored(&netlist, bit);
        for code in 0..8 {
            let (we, d, re) = (code & 4 != 0, code & 2 != 0, code & 1 != 0);
            let state = step(&netlist, we, d, re, &held);
            let q = if we { d } else { bit };
            assert_node(&state, "q", level(q), true);
            if re {
                assert_node(&state, "Z", level(read(q)), true);
            } else {
                assert!(!state["Z"].driven, "Z driven with RE low, case {code}");
            }
        }
    }
}

// The read stacks are gated by qb, so Z carries q (the data last written) while RE is high.
#[test]
fn z_equals_q_while_re_high() {
    let netlist = latch();
    for bit in [false, true] {
        let state = step(&netlist, false, !bit, true, &stored(&netlist, bit));
        assert_node(&state, "Z", level(bit), true);
    }
}

#[test]
fn every_input_combination_with_z_equal_to_q() {
    every_input_combination(|q| q);
}

#[test]
fn unclocked_keeper_fights_a_write() {
    let mut netlist = latch();
    device(&mut netlist, "MN_FBC").gate = "VDD".to_string();
    device(&mut netlist, "MP_FBC").gate = "VSS".to_string();
    let held = stored(&netlist, false);
    let error = settle(&netlist, &[("WE", true), ("D", true), ("RE", false)], &held).unwrap_err();
    assert!(error.contains("fight") && error.contains('q'), "{error}");
}

#[test]
fn evaluator_refuses_missing_input() {
    let error = settle(&latch(), &[("WE", true), ("D", true)], &State::new()).unwrap_err();
    assert!(error.contains("RE"), "{error}");
}

#[test]
fn evaluator_refuses_unknown_model() {
    let mut netlist = latch();
    device(&mut netlist, "MN_TG").model = "nokit_nmos".to_string();
    assert!(settle(
        &netlist,
        &[("WE", true), ("D", true), ("RE", false)],
        &State::new()
    )
    .is_err());
}

#[test]
fn evaluator_refuses_unknown_gate() {
    let mut netlist = latch();
    device(&mut netlist, "MN_FWD").gate = "floating".to_string();
    let error = settle(
        &netlist,
        &[("WE", true), ("D", true), ("RE", false)],
        &State::new(),
    )
    .unwrap_err();
    assert!(error.contains("floating"), "{error}");
}

// STACK ORDER

/// Every device with a channel end on `output` must have its drain there and a gate in `selects`,
/// and both polarities must have one.
fn select_nearest_output(netlist: &Netlist, output: &str, selects: &[&str]) -> Result<(), String> {
    let mut polarities = Vec::new();
    for device in &netlist.devices {
        if device.drain != output && device.source != output {
            continue;
        }
        if device.drain != output {
            return Err(format!("{} has {output} as source", device.name));
        }
        if !selects.contains(&device.gate.as_str()) {
            return Err(format!(
                "{} next to {output} is gated by {}",
                device.name, device.gate
            ));
        }
        polarities.push(device.polarity());
    }
    for polarity in [Polarity::Nmos, Polarity::Pmos] {
        if !polarities.contains(&Some(polarity)) {
            return Err(format!("no {polarity:?} select device on {output}"));
        }
    }
    Ok(())
}

#[test]
fn read_select_is_nearest_z() {
    select_nearest_output(&latch(), "Z", &["RE", "re_n"]).unwrap();
}

#[test]
fn swapped_nmos_read_stack_is_caught() {
    let mut netlist = latch();
    device(&mut netlist, "MN_RDS").gate = "qb".to_string();
    device(&mut netlist, "MN_RDD").gate = "RE".to_string();
    assert!(select_nearest_output(&netlist, "Z", &["RE", "re_n"]).is_err());
}

#[test]
fn swapped_pmos_read_stack_is_caught() {
    let mut netlist = latch();
    device(&mut netlist, "MP_RDS").gate = "qb".to_string();
    device(&mut netlist, "MP_RDD").gate = "re_n".to_string();
    assert!(select_nearest_output(&netlist, "Z", &["RE", "re_n"]).is_err());
}

#[test]
fn z_as_source_is_caught() {
    let mut netlist = latch();
    let select = device(&mut netlist, "MN_RDS");
    std::mem::swap(&mut select.drain, &mut select.source);
    assert!(select_nearest_output(&netlist, "Z", &["RE", "re_n"]).is_err());
}

#[test]
fn missing_pmos_select_is_caught() {
    let mut netlist = latch();
    netlist
        .devices
        .retain(|device| device.name != "MP_RDS" && device.name != "MP_RDD");
    assert!(select_nearest_output(&netlist, "Z", &["RE", "re_n"]).is_err());
}

// DEVICES

// Unequal widths in both orders, so that a swap of the polarities is seen
#[test]
fn device_sizes_follow_the_spec() {
    let path = case("latch.toml");
    let text = std::fs::read_to_string(&path).unwrap();
    for (nmos, pmos, length) in [(0.5, 1.2, 0.13), (1.2, 0.5, 0.15)] {
        let sized = text
            .replacen("nmos_width = 0.64", &format!("nmos_width = {nmos}"), 1)
            .replacen("pmos_width = 0.92", &format!("pmos_width = {pmos}"), 1)
            .replacen("length = 0.13", &format!("length = {length}"), 1);
        let spec = parse_spec(&sized, &path.display().to_string(), &rules()).unwrap();
        let netlist = netlist(&spec).unwrap();
        assert!(!netlist.devices.is_empty());
        for device in &netlist.devices {
            let width = match device.polarity() {
                Some(Polarity::Nmos) => nmos,
                Some(Polarity::Pmos) => pmos,
                None => panic!("{} has no polarity", device.name),
            };
            assert_eq!(device.width_um, width, "{}", device.name);
            assert_eq!(device.length_um, length, "{}", device.name);
        }
    }
}

// A port that floats in some state must be three-state, and a three-state
// port must float in some state and be driven in another.
#[test]
fn floating_ports_are_three_state() {
    let netlist = latch();
    let mut floated = Vec::new();
    let mut driven = Vec::new();
    for bit in [false, true] {
        let held = stored(&netlist, bit);
        for code in 0..8 {
            let (we, d, re) = (code & 4 != 0, code & 2 != 0, code & 1 != 0);
            let state = step(&netlist, we, d, re, &held);
            for port in &netlist.ports {
                match state.get(port) {
                    Some(node) if !node.driven => floated.push(port.clone()),
                    Some(_) => driven.push(port.clone()),
                    None => {}
                }
            }
        }
    }
    for (port, direction) in netlist.ports.iter().zip(&netlist.directions) {
        let floats = floated.contains(port);
        assert_eq!(floats, *direction == Direction::Tristate, "{port}");
        if floats {
            assert!(driven.contains(port), "{port} is never driven");
        }
    }
}

#[test]
fn unknown_model_has_no_polarity() {
    let mut netlist = latch();
    let transistor = device(&mut netlist, "MN_TG");
    transistor.model = "nokit_nmos".to_string();
    assert_eq!(transistor.polarity(), None);
}

// STRUCTURAL CHECK

fn check_fails(netlist: Netlist, words: &str) {
    let error = netlist.check().unwrap_err();
    assert!(error.to_string().contains(words), "{error}");
}

#[test]
fn dangling_stack_node_fails_check() {
    let mut netlist = latch();
    device(&mut netlist, "MN_RDD").drain = "nrd2".to_string();
    check_fails(netlist, "nrd");
}

#[test]
fn net_with_gate_only_fails_check() {
    let mut netlist = latch();
    device(&mut netlist, "MN_FWD").gate = "qx".to_string();
    check_fails(netlist, "qx has no drain or source");
}

#[test]
fn unknown_model_fails_check() {
    let mut netlist = latch();
    device(&mut netlist, "MP_TG").model = "nokit_pmos".to_string();
    check_fails(netlist, "unknown model");
}

#[test]
fn wrong_bulk_fails_check() {
    let mut netlist = latch();
    device(&mut netlist, "MP_FWD").bulk = "VSS".to_string();
    check_fails(netlist, "bulk");
}

#[test]
fn repeated_device_name_fails_check() {
    let mut netlist = latch();
    netlist.devices[1].name = netlist.devices[0].name.clone();
    check_fails(netlist, "listed twice");
}

#[test]
fn repeated_port_fails_check() {
    let mut netlist = latch();
    netlist.ports[2] = "D".to_string();
    check_fails(netlist, "port D is listed twice");
}

#[test]
fn missing_direction_fails_check() {
    let mut netlist = latch();
    netlist.directions.pop();
    check_fails(netlist, "directions");
}

#[test]
fn unconnected_port_fails_check() {
    let mut netlist = latch();
    netlist
        .devices
        .retain(|device| device.name != "MN_RDS" && device.name != "MP_RDS");
    check_fails(netlist, "port Z");
}

#[test]
fn zero_width_fails_check() {
    let mut netlist = latch();
    device(&mut netlist, "MN_TG").width_um = 0.0;
    check_fails(netlist, "MN_TG");
}

#[test]
fn supply_as_input_fails_check() {
    let mut netlist = latch();
    netlist.directions[5] = Direction::Input;
    check_fails(netlist, "VSS");
}
