use std::path::{Path, PathBuf};

use crate::cell::Cell;
use crate::{fail, Error};

/// The extracted netlist of a cell: its file, which decks include as it is, and the
/// port order of its subcircuit.
#[derive(Debug, Clone, PartialEq)]
pub struct Netlist {
    pub path: PathBuf,
    pub ports: Vec<String>,
    pub nets: Vec<String>, // lower case, every net named inside the subcircuit
}

pub fn read_netlist(path: &Path, cell: &Cell) -> Result<Netlist, Error> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| Error(format!("netlist of {}: {}: {e}", cell.name, path.display())))?;
    let path = path
        .canonicalize()
        .map_err(|e| Error(format!("netlist {}: {e}", path.display())))?;
    parse_netlist(&text, cell, path)
}

pub fn parse_netlist(text: &str, cell: &Cell, path: PathBuf) -> Result<Netlist, Error> {
    let source = path.display().to_string();
    let mut ports = None;
    let mut nets: Vec<String> = Vec::new();
    let mut inside = false;
    let mut ended = false;
    for (number, line) in text.lines().enumerate() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = fields.first() else {
            continue;
        };
        let first = first.to_ascii_lowercase();
        if first == ".subckt"
            && fields.get(1).map(|n| n.to_ascii_lowercase()) == Some(cell.name.to_ascii_lowercase())
        {
            if ports.is_some() {
                return fail(format!("{source}: two definitions of {}", cell.name));
            }
            ports = Some(
                fields[2..]
                    .iter()
                    .map(|p| p.to_string())
                    .collect::<Vec<_>>(),
            );
            inside = true;
        } else if first == ".ends" && inside {
            inside = false;
            ended = true;
        } else if inside && first.starts_with('+') {
            return fail(format!(
                "{source}: continuation line {} is not read",
                number + 1
            ));
        } else if inside && !first.starts_with('*') {
            let terminals = match first.chars().next() {
                Some('x') | Some('m') => fields.len().saturating_sub(2).min(4),
                Some('c') | Some('r') => 2,
                _ => 0,
            };
            for net in fields.iter().skip(1).take(terminals) {
                let net = net.to_ascii_lowercase();
                if !nets.contains(&net) {
                    nets.push(net);
                }
            }
        }
    }
    let ports = match (ports, ended) {
        (Some(ports), true) => ports,
        _ => return fail(format!("{source}: no complete .subckt {}", cell.name)),
    };
    let lower: Vec<String> = ports.iter().map(|p| p.to_ascii_lowercase()).collect();
    let mut wanted: Vec<&str> = cell.inputs.iter().map(String::as_str).collect();
    wanted.extend(cell.outputs.iter().map(|o| o.name.as_str()));
    wanted.push(&cell.power);
    wanted.push(&cell.ground);
    for pin in &wanted {
        if !lower.contains(&pin.to_ascii_lowercase()) {
            return fail(format!("{source}: {} has no port {pin}", cell.name));
        }
    }
    for port in &lower {
        if !wanted.iter().any(|w| w.to_ascii_lowercase() == *port) {
            return fail(format!(
                "{source}: port {port} is not a pin of the cell description"
            ));
        }
    }
    if let Some(state) = &cell.state_net {
        if !nets.contains(&state.to_ascii_lowercase()) {
            return fail(format!(
                "{source}: the stored node {state} is not a net of {}",
                cell.name
            ));
        }
    }
    Ok(Netlist { path, ports, nets })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::tests_support::latch;

    const TEXT: &str = "* x\n.subckt ix_lat_x1 D WE RE Z VDD VSS\nX0 Z re_n prd VDD sg13_lv_pmos w=1u l=0.13u\nX8 q WE D VSS sg13_lv_nmos w=1u l=0.13u\nCw0 D RE 1e-18\n.ends ix_lat_x1\n";

    #[test]
    fn reads_ports_and_nets() {
        let netlist = parse_netlist(TEXT, &latch(), PathBuf::from("x.spice")).unwrap();
        assert_eq!(netlist.ports, ["D", "WE", "RE", "Z", "VDD", "VSS"]);
        assert!(netlist.nets.contains(&"q".to_string()));
    }

    #[test]
    fn bad_netlists_fail() {
        for (from, to, says) in [
            (".ends ix_lat_x1\n", "", "no complete"),
            (" Z VDD", " VDD", "no port Z"),
            (" VSS\n", " VSS EXTRA\n", "EXTRA"),
            ("X8 q WE", "X8 qq WE", "stored node q"),
            ("Cw0 D RE 1e-18\n", "Cw0 D RE\n+ 1e-18\n", "continuation"),
        ] {
            let text = TEXT.replace(from, to);
            let error = parse_netlist(&text, &latch(), PathBuf::from("x.spice")).unwrap_err();
            assert!(
                error.0.to_lowercase().contains(&says.to_lowercase()),
                "{error}"
            );
        }
    }

    #[test]
    fn missing_netlist_fails() {
        let error = read_netlist(Path::new("/nonexistent/ix_lat_x1.spice"), &latch()).unwrap_err();
        assert!(error.0.contains("/nonexistent/ix_lat_x1.spice"), "{error}");
    }
}
