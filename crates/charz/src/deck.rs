use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use crate::cell::{Cell, State};
use crate::corner::Corner;
use crate::netlist::Netlist;
use crate::wave::Wave;
use crate::{fail, Error};

// rshunt ties every node to ground through 1e15 ohm, 1.2 fA at VDD, so that the node
// between two off devices of a stack (ix_rdmux4_x1) does not make KLU's operating point
// singular.
pub const OPTIONS: &str = "noinit klu rshunt=1e15 method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16";

// Presets are ideal switches to a rail, opened before the edge they prepare.
const PRESET_ON_OHMS: f64 = 50.0;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Bench {
    Drive, // outputs loaded by capacitors and presets
    Held,  // outputs held by voltage sources
}

/// One transient run: the waveform of every input, and of each output's load or source.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub bench: Bench,
    pub label: String,
    pub inputs: Vec<Wave>,
    pub loads: Vec<f64>, // F, one per output (Drive)
    pub presets: BTreeMap<String, Vec<(f64, f64, bool)>>, // output: (from, to, level) (Drive)
    pub held: Vec<Vec<(f64, f64)>>, // PWL points per output (Held)
    pub halt: f64,       // the last time a measure reads
    pub step: f64,       // the largest time step
    pub stored: Option<bool>, // a closed latch's level at the operating point (.nodeset)
}

impl Point {
    /// Estimated cost in time steps, for sharing runs out between decks.
    pub fn cost(&self) -> f64 {
        self.halt / self.step + 200.0
    }
}

pub struct Setup<'a> {
    pub cell: &'a Cell,
    pub netlist: &'a Netlist,
    pub corner: &'a Corner,
    pub kit: &'a Path,
}

fn net(name: &str) -> String {
    name.to_ascii_lowercase()
}

fn pwl(points: &[(f64, f64)]) -> String {
    let words: Vec<String> = points
        .iter()
        .map(|(t, v)| format!("{t:.9e} {v:.6}"))
        .collect();
    words.join(" ")
}

impl Setup<'_> {
    fn header(&self, what: &str) -> String {
        let cell = self.cell;
        let corner = self.corner;
        let mut text = format!(
            "* {} {what} at {}, {} V, {} C\n",
            cell.name, corner.name, corner.vdd, corner.temp
        );
        text += &corner.model_lines(self.kit);
        writeln!(text, ".temp {}", corner.temp).unwrap();
        writeln!(text, ".include \"{}\"", self.netlist.path.display()).unwrap();
        text
    }

    fn port_nets(&self, suffix: &str) -> Result<Vec<String>, Error> {
        let cell = self.cell;
        self.netlist
            .ports
            .iter()
            .map(|port| {
                let lower = port.to_ascii_lowercase();
                let known = cell
                    .inputs
                    .iter()
                    .chain(cell.outputs.iter().map(|o| &o.name))
                    .chain([&cell.power, &cell.ground])
                    .any(|p| p.to_ascii_lowercase() == lower);
                if known {
                    Ok(format!("{lower}{suffix}"))
                } else {
                    fail(format!("port {port} is not a pin of {}", cell.name))
                }
            })
            .collect()
    }

    /// Vectors that every transient of the bench writes, in order.
    pub fn vectors(&self, bench: Bench) -> Vec<String> {
        let cell = self.cell;
        let mut names: Vec<String> = cell
            .inputs
            .iter()
            .map(|p| format!("v({})", net(p)))
            .collect();
        names.extend(cell.outputs.iter().map(|o| format!("v({})", net(&o.name))));
        names.extend(cell.inputs.iter().map(|p| format!("i(v_{})", net(p))));
        names.push(format!("i(v{})", net(&cell.power)));
        if let Some(state) = &cell.state_net {
            names.push(format!("v(xdut.{})", net(state)));
        }
        if bench == Bench::Held {
            names.extend(
                cell.outputs
                    .iter()
                    .map(|o| format!("i(v_hold_{})", net(&o.name))),
            );
        }
        names
    }

    /// The one stored level that every point of a deck starts from, if any.
    fn stored_level(points: &[Point]) -> Result<Option<bool>, Error> {
        let first = points.first().and_then(|p| p.stored);
        if let Some(other) = points.iter().find(|p| p.stored != first) {
            return fail(format!(
                "point {} starts from another stored level than point {}",
                other.label, points[0].label
            ));
        }
        Ok(first)
    }

    pub fn transient_deck(&self, bench: Bench, points: &[Point]) -> Result<String, Error> {
        let cell = self.cell;
        let vdd = self.corner.vdd;
        let power = net(&cell.power);
        let ground = net(&cell.ground);
        let mut text = self.header(&format!("{bench:?} bench"));
        writeln!(text, "xdut {} {}", self.port_nets("")?.join(" "), cell.name).unwrap();
        writeln!(text, "v{power} {power} 0 {vdd}").unwrap();
        writeln!(text, "v{ground} {ground} 0 0").unwrap();
        for pin in &cell.inputs {
            writeln!(text, "v_{0} {0} 0 pwl(0 0 1 0)", net(pin)).unwrap();
        }
        for output in &cell.outputs {
            let name = net(&output.name);
            match bench {
                Bench::Drive => {
                    writeln!(text, "c_{name} {name} 0 1e-15").unwrap();
                    if output.three_state.is_some() {
                        for (rail, node) in [("high", &power), ("low", &ground)] {
                            writeln!(
                                text,
                                "s_{rail}_{name} {name} {node} k_{rail}_{name} 0 preset"
                            )
                            .unwrap();
                            writeln!(text, "v_k_{rail}_{name} k_{rail}_{name} 0 pwl(0 0 1 0)")
                                .unwrap();
                        }
                    }
                }
                Bench::Held => {
                    writeln!(text, "v_hold_{name} {name} 0 pwl(0 0 1 0)").unwrap();
                }
            }
        }
        writeln!(
            text,
            ".model preset sw vt=0.5 vh=0.2 ron={PRESET_ON_OHMS} roff=1e12\n.option {OPTIONS}"
        )
        .unwrap();
        if let Some(level) = Self::stored_level(points)? {
            let node = cell
                .state_net
                .as_ref()
                .ok_or_else(|| Error(format!("{} has no stored node to steer", cell.name)))?;
            let volts = if level { vdd } else { 0.0 };
            writeln!(text, ".nodeset v(xdut.{})={volts}", net(node)).unwrap();
        }

        // CONTROL
        let vectors = self.vectors(bench).join(" ");
        text += ".control\nset wr_singlescale\nset wr_vecnames\n";
        for (index, point) in points.iter().enumerate() {
            if point.bench != bench {
                return fail(format!(
                    "point {} is not on the {bench:?} bench",
                    point.label
                ));
            }
            if point.inputs.len() != cell.inputs.len() {
                return fail(format!(
                    "point {} drives {} inputs",
                    point.label,
                    point.inputs.len()
                ));
            }
            if !(point.halt.is_finite() && point.halt > 0.0 && point.step > 0.0) {
                return fail(format!("point {} has no window", point.label));
            }
            writeln!(text, "* point {index}: {}", point.label).unwrap();
            // A new stop condition is refused as lying in the past while the last run's
            // time stands, and an op resets it at less cost than reset, which reads the
            // circuit again.
            text += "delete all\nop\n";
            for (pin, wave) in cell.inputs.iter().zip(&point.inputs) {
                writeln!(
                    text,
                    "alter @v_{}[pwl] = [ {} ]",
                    net(pin),
                    pwl(&wave.points(vdd))
                )
                .unwrap();
            }
            for (position, output) in cell.outputs.iter().enumerate() {
                let name = net(&output.name);
                match bench {
                    Bench::Drive => {
                        let load = point.loads.get(position).ok_or_else(|| {
                            Error(format!(
                                "point {} has no load on {}",
                                point.label, output.name
                            ))
                        })?;
                        writeln!(text, "alter c_{name} = {load:.6e}").unwrap();
                        if output.three_state.is_some() {
                            let presets =
                                point.presets.get(&output.name).cloned().unwrap_or_default();
                            for (rail, high) in [("high", true), ("low", false)] {
                                let mut control = vec![(0.0, 0.0)];
                                for (from, to, _) in presets.iter().filter(|p| p.2 == high) {
                                    control.extend([
                                        (*from, 0.0),
                                        (from + 1e-12, 1.0),
                                        (*to, 1.0),
                                        (to + 1e-12, 0.0),
                                    ]);
                                }
                                if control.len() == 1 {
                                    control.push((1.0, 0.0));
                                }
                                writeln!(
                                    text,
                                    "alter @v_k_{rail}_{name}[pwl] = [ {} ]",
                                    pwl(&control)
                                )
                                .unwrap();
                            }
                        } else if point.presets.contains_key(&output.name) {
                            return fail(format!(
                                "point {} presets {}, which always drives",
                                point.label, output.name
                            ));
                        }
                    }
                    Bench::Held => {
                        let held = point.held.get(position).ok_or_else(|| {
                            Error(format!(
                                "point {} holds no level on {}",
                                point.label, output.name
                            ))
                        })?;
                        writeln!(text, "alter @v_hold_{name}[pwl] = [ {} ]", pwl(held)).unwrap();
                    }
                }
            }
            // ngspice 45 with PSP often fails to converge on a run's final time point, so
            // every run is halted just after its last sample and never reaches its end.
            let stop = point.halt * 1.02 + 4.0 * point.step;
            writeln!(text, "stop when time > {:.9e}", point.halt).unwrap();
            writeln!(text, "tran {0:.6e} {1:.9e} 0 {0:.6e}", point.step, stop).unwrap();
            writeln!(text, "wrdata p{index}.txt {vectors}").unwrap();
            writeln!(text, "echo IXC done {index}").unwrap();
            text += "destroy all\n";
        }
        text += "quit\n.endc\n.end\n";
        Ok(text)
    }

    /// Vectors of the operating-point deck, per state: power from the supply, then from
    /// each input, each output's level and the stored node.
    pub fn op_vectors(&self, count: usize) -> Vec<String> {
        let cell = self.cell;
        let mut names = Vec::new();
        for index in 0..count {
            names.push(format!("i(v{}_{index})", net(&cell.power)));
            names.extend(
                cell.inputs
                    .iter()
                    .map(|p| format!("i(v_{}_{index})", net(p))),
            );
            names.extend(
                cell.outputs
                    .iter()
                    .map(|o| format!("v({}_{index})", net(&o.name))),
            );
            if let Some(state) = &cell.state_net {
                names.push(format!("v(xdut_{index}.{})", net(state)));
            }
        }
        names
    }

    /// One copy of the cell per state, all solved by one operating point.
    pub fn op_deck(&self, states: &[State]) -> Result<String, Error> {
        let cell = self.cell;
        let vdd = self.corner.vdd;
        let mut text = self.header("leakage states");
        for (index, state) in states.iter().enumerate() {
            let suffix = format!("_{index}");
            let power = format!("{}{suffix}", net(&cell.power));
            let ground = format!("{}{suffix}", net(&cell.ground));
            writeln!(text, "* state {index}: {}", cell.describe(state)).unwrap();
            writeln!(
                text,
                "xdut{suffix} {} {}",
                self.port_nets(&suffix)?.join(" "),
                cell.name
            )
            .unwrap();
            writeln!(text, "v{power} {power} 0 {vdd}").unwrap();
            writeln!(text, "v{ground} {ground} 0 0").unwrap();
            for (pin, level) in cell.inputs.iter().zip(&state.inputs) {
                let volts = if *level { vdd } else { 0.0 };
                writeln!(
                    text,
                    "v_{}{suffix} {}{suffix} 0 {volts}",
                    net(pin),
                    net(pin)
                )
                .unwrap();
            }
            if let (Some(node), Some(stored)) = (&cell.state_net, state.stored) {
                let volts = if stored { vdd } else { 0.0 };
                writeln!(text, ".nodeset v(xdut{suffix}.{})={volts}", net(node)).unwrap();
            }
        }
        let vectors = self.op_vectors(states.len()).join(" ");
        writeln!(
            text,
            ".control\nset wr_singlescale\nset wr_vecnames\nop\nwrdata leakage.txt {vectors}\necho IXC done 0\nquit\n.endc\n.end"
        )
        .unwrap();
        Ok(text)
    }
}

#[cfg(test)]
mod tests {
    use std::path::PathBuf;

    use super::*;
    use crate::cell::tests_support::latch;
    use crate::corner::parse_corners;

    const CORNER: &str =
        "kind = \"cells\"\n[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 25\n";

    fn point(label: &str, stored: Option<bool>) -> Point {
        Point {
            bench: Bench::Drive,
            label: label.to_string(),
            inputs: [true, false, true].into_iter().map(Wave::new).collect(),
            loads: vec![1e-15],
            presets: BTreeMap::new(),
            held: Vec::new(),
            halt: 1e-9,
            step: 1e-12,
            stored,
        }
    }

    fn deck(cell: &Cell, points: &[Point]) -> Result<String, Error> {
        let corner = &parse_corners(CORNER).unwrap()[0];
        let netlist = Netlist {
            path: PathBuf::from("cell.spice"),
            ports: ["D", "WE", "RE", "Z", "VDD", "VSS"]
                .map(String::from)
                .to_vec(),
            nets: Vec::new(),
        };
        let setup = Setup {
            cell,
            netlist: &netlist,
            corner,
            kit: Path::new("kit"),
        };
        setup.transient_deck(Bench::Drive, points)
    }

    #[test]
    fn a_closed_latch_starts_at_its_stored_level() {
        let cell = latch();
        let text = deck(&cell, &[point("one", Some(true)), point("two", Some(true))]).unwrap();
        assert_eq!(text.matches(".nodeset").count(), 1);
        assert!(text.contains(".nodeset v(xdut.q)=1.2\n"), "{text}");
        let low = deck(&cell, &[point("one", Some(false))]).unwrap();
        assert!(low.contains(".nodeset v(xdut.q)=0\n"), "{low}");
        let free = deck(&cell, &[point("one", None)]).unwrap();
        assert!(!free.contains(".nodeset"), "{free}");
    }

    #[test]
    fn points_of_one_deck_share_their_stored_level() {
        let cell = latch();
        for levels in [
            [Some(true), Some(false)],
            [None, Some(true)],
            [Some(false), None],
        ] {
            let points = [point("one", levels[0]), point("two", levels[1])];
            let error = deck(&cell, &points).unwrap_err();
            assert!(error.0.contains("another stored level"), "{error}");
        }
    }

    #[test]
    fn a_cell_without_a_stored_node_cannot_be_steered() {
        let mut cell = latch();
        cell.state_net = None;
        let error = deck(&cell, &[point("one", Some(true))]).unwrap_err();
        assert!(error.0.contains("no stored node"), "{error}");
    }
}
