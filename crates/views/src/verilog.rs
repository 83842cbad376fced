use crate::liberty::{
    check_cell, check_command, number, Expr, LibCell, PinDirection, Table, Timing, TimingType,
};
use crate::ViewsError;

/// The table entry that each specify value is read at. A path delay takes the first
/// input slew (index_1[0]) and the index_2 load nearest `load`, the lighter load on a
/// tie. Setup, hold and pulse width take the first slew of each pin (index_1[0] and
/// index_2[0]). A value is always an entry as it stands in its table, never an
/// interpolation, so it lies within the table's range.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct TablePoint {
    pub load: f64, // pF
}

/// A behavioural Verilog model of a Liberty cell: its latch, its functions and
/// three-state conditions, and a specify block read from its tables at `point`.
///
/// A three-state path carries six delays (01, 10, 0z, z1, 1z, z0). The enable arc gives
/// z1 and z0 from its cell_rise and cell_fall, and the disable arc gives 0z and 1z from
/// its cell_rise and cell_fall. A select pin never moves the output between 0 and 1, so
/// 01 and 10 repeat the enable delays.
pub fn write_verilog(
    cell: &LibCell,
    point: &TablePoint,
    command: &str,
) -> Result<String, ViewsError> {
    check_command(command, "\n")?;
    check_cell(cell)?;
    verilog_text(cell, point, command).map_err(|e| ViewsError(format!("cell {}: {e}", cell.name)))
}

fn verilog_text(cell: &LibCell, point: &TablePoint, command: &str) -> Result<String, String> {
    if !point.load.is_finite() || point.load < 0.0 {
        return Err(format!(
            "the table point's load {} pF is not a finite number at or above zero",
            point.load
        ));
    }
    let mut used: Vec<&str> = vec![cell.name.as_str()];
    used.extend(cell.pins.iter().map(|p| p.name.as_str()));
    if let Some(latch) = &cell.latch {
        used.push(&latch.state);
        used.push(&latch.state_inverted);
    }
    for name in &used {
        if KEYWORDS.contains(name) {
            return Err(format!("{name} is a Verilog keyword"));
        }
    }

    let mut lines = vec![
        format!("// Written by {command}. Do not edit."),
        format!(
            "// Model of {} from its Liberty cell, timed at the first input slew and the load nearest {} pF.",
            cell.name,
            number(point.load)
        ),
        "`timescale 1ns/1ps".to_string(),
        "`celldefine".to_string(),
    ];
    let ports: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
    lines.push(format!("module {} ({});", cell.name, ports.join(", ")));
    for pin in &cell.pins {
        lines.push(format!("  {} {};", pin.direction.liberty_name(), pin.name));
    }

    // STATE
    if let Some(latch) = &cell.latch {
        let enable = parse(&latch.enable)?;
        let data = parse(&latch.data_in)?;
        lines.push(String::new());
        lines.push("  // LATCH".to_string());
        lines.push(format!("  reg {};", latch.state));
        lines.push(format!("  wire {};", latch.state_inverted));
        lines.push(format!(
            "  assign {} = ~{};",
            latch.state_inverted, latch.state
        ));
        lines.push("  always @*".to_string());
        lines.push(format!(
            "    if ({}) {} = {};",
            enable.verilog(),
            latch.state,
            data.verilog()
        ));
    }

    // OUTPUTS
    lines.push(String::new());
    lines.push("  // OUTPUTS".to_string());
    for pin in cell
        .pins
        .iter()
        .filter(|p| p.direction == PinDirection::Output)
    {
        let function = parse(pin.function.as_deref().unwrap_or_default())?;
        // bufif0 floats its output while the control is high, as three_state does.
        match &pin.three_state {
            Some(three_state) => lines.push(format!(
                "  bufif0 ({}, {}, {});",
                pin.name,
                function.verilog(),
                parse(three_state)?.verilog()
            )),
            None => lines.push(format!("  assign {} = {};", pin.name, function.verilog())),
        }
    }

    // TIMING
    let mut conditions: Vec<(String, Expr)> = Vec::new();
    let mut specify = Vec::new();
    for pin in cell
        .pins
        .iter()
        .filter(|p| p.direction == PinDirection::Output)
    {
        specify.extend(paths(cell, &pin.name, &pin.timings, point)?);
    }
    for pin in cell
        .pins
        .iter()
        .filter(|p| p.direction == PinDirection::Input)
    {
        specify.extend(checks(&pin.name, &pin.timings, &mut conditions, &used)?);
    }
    if !conditions.is_empty() {
        lines.push(String::new());
        lines.push("  // CHECK CONDITIONS".to_string());
        for (name, expr) in &conditions {
            lines.push(format!("  wire {name} = {};", expr.verilog()));
        }
    }
    lines.push(String::new());
    lines.push("  specify".to_string());
    lines.extend(specify.into_iter().map(|line| format!("    {line}")));
    lines.push("  endspecify".to_string());
    lines.push("endmodule".to_string());
    lines.push("`endcelldefine".to_string());
    Ok(lines.join("\n") + "\n")
}

fn parse(text: &str) -> Result<Expr, String> {
    Expr::parse(text)
}

/// Index of the value in `index` nearest `target`, the first of equals.
pub(crate) fn nearest(index: &[f64], target: f64) -> Option<usize> {
    let mut best: Option<(usize, f64)> = None;
    for (position, value) in index.iter().enumerate() {
        let distance = (value - target).abs();
        if best.is_none_or(|(_, least)| distance < least) {
            best = Some((position, distance));
        }
    }
    best.map(|(position, _)| position)
}

fn delay_at(table: &Table, point: &TablePoint, what: &str) -> Result<f64, String> {
    let column = if table.index_2.is_empty() {
        0
    } else {
        nearest(&table.index_2, point.load).unwrap_or(0)
    };
    let value = table
        .value(0, column)
        .ok_or_else(|| format!("{what} has no entry at row 1, column {}", column + 1))?;
    if value < 0.0 {
        return Err(format!(
            "{what} is {value} ns at the table point, and a path delay below zero cannot be written"
        ));
    }
    Ok(value)
}

fn constraint_at(table: &Table, what: &str) -> Result<f64, String> {
    table
        .value(0, 0)
        .ok_or_else(|| format!("{what} has no entry at row 1, column 1"))
}

fn when_of(timing: &Timing) -> Result<Option<Expr>, String> {
    timing.when.as_deref().map(parse).transpose()
}

fn required<'a>(table: Option<&'a Table>, what: &str) -> Result<&'a Table, String> {
    table.ok_or_else(|| format!("{what} is missing, and the path needs it"))
}

// PATHS

struct Path {
    related: String,
    edge: Option<&'static str>,
    when: Option<Expr>,
    statement: String, // everything after the condition
}

fn paths(
    cell: &LibCell,
    output: &str,
    timings: &[Timing],
    point: &TablePoint,
) -> Result<Vec<String>, String> {
    let mut found: Vec<Path> = Vec::new();
    for timing in timings {
        let related = timing.related_pin.as_str();
        let arc = format!(
            "{} arc from {related} to {output}",
            timing.timing_type.liberty_name()
        );
        let at = |table: Option<&Table>, name: &str| {
            delay_at(
                required(table, &format!("{arc}: {name}"))?,
                point,
                &format!("{arc}: {name}"),
            )
        };
        let when = when_of(timing)?;
        let (edge, statement) = match timing.timing_type {
            TimingType::Combinational => {
                let rise = at(timing.cell_rise.as_ref(), "cell_rise")?;
                let fall = at(timing.cell_fall.as_ref(), "cell_fall")?;
                (
                    None,
                    format!(
                        "({related} => {output}) = ({}, {});",
                        number(rise),
                        number(fall)
                    ),
                )
            }
            TimingType::RisingEdge | TimingType::FallingEdge => {
                let edge = if timing.timing_type == TimingType::RisingEdge {
                    "posedge"
                } else {
                    "negedge"
                };
                let latch = cell
                    .latch
                    .as_ref()
                    .ok_or_else(|| format!("{arc}: an edge arc needs the cell's latch"))?;
                let data = parse(&latch.data_in)?.verilog();
                let rise = at(timing.cell_rise.as_ref(), "cell_rise")?;
                let fall = at(timing.cell_fall.as_ref(), "cell_fall")?;
                (
                    Some(edge),
                    format!(
                        "({edge} {related} => ({output} : {data})) = ({}, {});",
                        number(rise),
                        number(fall)
                    ),
                )
            }
            TimingType::ThreeStateEnable => {
                let disable = timings
                    .iter()
                    .filter(|t| t.timing_type == TimingType::ThreeStateDisable)
                    .filter(|t| t.related_pin == timing.related_pin)
                    .find(|t| when_of(t).ok() == Some(when.clone()))
                    .ok_or_else(|| format!("{arc}: there is no disable arc to pair with it"))?;
                let disable_arc = format!("three_state_disable arc from {related} to {output}");
                let z1 = at(timing.cell_rise.as_ref(), "cell_rise")?;
                let z0 = at(timing.cell_fall.as_ref(), "cell_fall")?;
                let zero_z = delay_at(
                    required(
                        disable.cell_rise.as_ref(),
                        &format!("{disable_arc}: cell_rise"),
                    )?,
                    point,
                    &format!("{disable_arc}: cell_rise"),
                )?;
                let one_z = delay_at(
                    required(
                        disable.cell_fall.as_ref(),
                        &format!("{disable_arc}: cell_fall"),
                    )?,
                    point,
                    &format!("{disable_arc}: cell_fall"),
                )?;
                let six = [z1, z0, zero_z, z1, one_z, z0].map(number);
                (
                    None,
                    format!("({related} => {output}) = ({});", six.join(", ")),
                )
            }
            TimingType::ThreeStateDisable => {
                let paired = timings.iter().any(|t| {
                    t.timing_type == TimingType::ThreeStateEnable
                        && t.related_pin == timing.related_pin
                        && when_of(t).ok() == Some(when.clone())
                });
                if !paired {
                    return Err(format!("{arc}: there is no enable arc to pair with it"));
                }
                continue;
            }
            _ => return Err(format!("{arc}: an output has no constraint")),
        };
        let duplicate = found
            .iter()
            .any(|p| p.related == related && p.edge == edge && p.when == when);
        if duplicate {
            return Err(format!(
                "{arc} gives a second path from {related} to {output} under the same condition"
            ));
        }
        found.push(Path {
            related: related.to_string(),
            edge,
            when,
            statement,
        });
    }

    // An unconditional arc beside conditional ones of the same path is its ifnone.
    let mut lines = Vec::new();
    for path in &found {
        let conditional_sibling = found
            .iter()
            .any(|p| p.related == path.related && p.edge == path.edge && p.when.is_some());
        match &path.when {
            Some(when) => lines.push(format!("if ({}) {}", when.verilog(), path.statement)),
            None if conditional_sibling && path.edge.is_some() => {
                return Err(format!(
                    "the edge path from {} to {output} is given both with and without a when, which Verilog cannot hold",
                    path.related
                ))
            }
            None if conditional_sibling => lines.push(format!("ifnone {}", path.statement)),
            None => lines.push(path.statement.clone()),
        }
    }
    Ok(lines)
}

// CHECKS

fn checks(
    pin: &str,
    timings: &[Timing],
    conditions: &mut Vec<(String, Expr)>,
    used: &[&str],
) -> Result<Vec<String>, String> {
    let mut lines = Vec::new();
    let mut condition_name = |when: &Option<Expr>| -> Result<Option<String>, String> {
        let Some(expr) = when else {
            return Ok(None);
        };
        if let Some((name, _)) = conditions.iter().find(|(_, e)| e == expr) {
            return Ok(Some(name.clone()));
        }
        let name = format!("when_{}", conditions.len() + 1);
        if used.contains(&name.as_str()) {
            return Err(format!("the condition net {name} would take a pin's name"));
        }
        conditions.push((name.clone(), expr.clone()));
        Ok(Some(name))
    };
    let event = |edge: &str, name: &str, condition: &Option<String>| match condition {
        Some(condition) => format!("{edge} {name} &&& {condition}"),
        None => format!("{edge} {name}"),
    };

    // SETUP AND HOLD
    let reference_edge = |kind: TimingType| match kind {
        TimingType::SetupRising | TimingType::HoldRising => Some("posedge"),
        TimingType::SetupFalling | TimingType::HoldFalling => Some("negedge"),
        _ => None,
    };
    let is_setup =
        |kind: TimingType| matches!(kind, TimingType::SetupRising | TimingType::SetupFalling);
    let mut done: Vec<usize> = Vec::new();
    for (position, timing) in timings.iter().enumerate() {
        let Some(edge) = reference_edge(timing.timing_type) else {
            continue;
        };
        if done.contains(&position) {
            continue;
        }
        let when = when_of(timing)?;
        let partner = timings.iter().enumerate().find(|(other, t)| {
            *other != position
                && reference_edge(t.timing_type) == Some(edge)
                && is_setup(t.timing_type) != is_setup(timing.timing_type)
                && t.related_pin == timing.related_pin
                && when_of(t).ok() == Some(when.clone())
        });
        done.push(position);
        let (setup, hold) = match partner {
            Some((other, partner)) => {
                done.push(other);
                if is_setup(timing.timing_type) {
                    (Some(timing), Some(partner))
                } else {
                    (Some(partner), Some(timing))
                }
            }
            None if is_setup(timing.timing_type) => (Some(timing), None),
            None => (None, Some(timing)),
        };
        let condition = condition_name(&when)?;
        let reference = event(edge, &timing.related_pin, &condition);
        for (data_edge, pick) in [
            (
                "posedge",
                (|t: &Timing| t.rise_constraint.as_ref()) as fn(&Timing) -> Option<&Table>,
            ),
            ("negedge", |t: &Timing| t.fall_constraint.as_ref()),
        ] {
            let data = event(data_edge, pin, &condition);
            let value = |timing: Option<&Timing>| -> Result<Option<f64>, String> {
                let Some(timing) = timing else {
                    return Ok(None);
                };
                match pick(timing) {
                    Some(table) => Ok(Some(constraint_at(
                        table,
                        &format!(
                            "{} arc from {} to {pin}",
                            timing.timing_type.liberty_name(),
                            timing.related_pin
                        ),
                    )?)),
                    None => Ok(None),
                }
            };
            match (value(setup)?, value(hold)?) {
                (Some(setup), Some(hold)) => lines.push(format!(
                    "$setuphold({reference}, {data}, {}, {});",
                    number(setup),
                    number(hold)
                )),
                (Some(setup), None) => {
                    lines.push(format!("$setup({data}, {reference}, {});", number(setup)))
                }
                (None, Some(hold)) => {
                    lines.push(format!("$hold({reference}, {data}, {});", number(hold)))
                }
                (None, None) => {}
            }
        }
    }

    // PULSE WIDTH
    for timing in timings {
        if timing.timing_type != TimingType::MinPulseWidth {
            continue;
        }
        let condition = condition_name(&when_of(timing)?)?;
        let what = format!("min_pulse_width of {pin}");
        if let Some(table) = &timing.rise_constraint {
            let width = constraint_at(table, &what)?;
            let start = event("posedge", pin, &condition);
            lines.push(format!("$width({start}, {});", number(width)));
        }
        if let Some(table) = &timing.fall_constraint {
            let width = constraint_at(table, &what)?;
            let start = event("negedge", pin, &condition);
            lines.push(format!("$width({start}, {});", number(width)));
        }
    }
    Ok(lines)
}

// Verilog-2005 keywords and those that SystemVerilog adds under iverilog -g2012.
const KEYWORDS: &[&str] = &[
    "accept_on",
    "alias",
    "always",
    "always_comb",
    "always_ff",
    "always_latch",
    "and",
    "assert",
    "assign",
    "assume",
    "automatic",
    "before",
    "begin",
    "bind",
    "bins",
    "binsof",
    "bit",
    "break",
    "buf",
    "bufif0",
    "bufif1",
    "byte",
    "case",
    "casex",
    "casez",
    "cell",
    "chandle",
    "checker",
    "class",
    "clocking",
    "cmos",
    "config",
    "const",
    "constraint",
    "context",
    "continue",
    "cover",
    "covergroup",
    "coverpoint",
    "cross",
    "deassign",
    "default",
    "defparam",
    "design",
    "disable",
    "dist",
    "do",
    "edge",
    "else",
    "end",
    "endcase",
    "endchecker",
    "endclass",
    "endclocking",
    "endconfig",
    "endfunction",
    "endgenerate",
    "endgroup",
    "endinterface",
    "endmodule",
    "endpackage",
    "endprimitive",
    "endprogram",
    "endproperty",
    "endsequence",
    "endspecify",
    "endtable",
    "endtask",
    "enum",
    "event",
    "eventually",
    "expect",
    "export",
    "extends",
    "extern",
    "final",
    "first_match",
    "for",
    "force",
    "foreach",
    "forever",
    "fork",
    "forkjoin",
    "function",
    "generate",
    "genvar",
    "global",
    "highz0",
    "highz1",
    "if",
    "iff",
    "ifnone",
    "ignore_bins",
    "illegal_bins",
    "implements",
    "implies",
    "import",
    "incdir",
    "include",
    "initial",
    "inout",
    "input",
    "inside",
    "instance",
    "int",
    "integer",
    "interconnect",
    "interface",
    "intersect",
    "join",
    "join_any",
    "join_none",
    "large",
    "let",
    "liblist",
    "library",
    "local",
    "localparam",
    "logic",
    "longint",
    "macromodule",
    "matches",
    "medium",
    "modport",
    "module",
    "nand",
    "negedge",
    "nettype",
    "new",
    "nexttime",
    "nmos",
    "nor",
    "noshowcancelled",
    "not",
    "notif0",
    "notif1",
    "null",
    "or",
    "output",
    "package",
    "packed",
    "parameter",
    "pmos",
    "posedge",
    "primitive",
    "priority",
    "program",
    "property",
    "protected",
    "pull0",
    "pull1",
    "pulldown",
    "pullup",
    "pulsestyle_ondetect",
    "pulsestyle_onevent",
    "pure",
    "rand",
    "randc",
    "randcase",
    "randsequence",
    "rcmos",
    "real",
    "realtime",
    "ref",
    "reg",
    "reject_on",
    "release",
    "repeat",
    "restrict",
    "return",
    "rnmos",
    "rpmos",
    "rtran",
    "rtranif0",
    "rtranif1",
    "s_always",
    "s_eventually",
    "s_nexttime",
    "s_until",
    "s_until_with",
    "scalared",
    "sequence",
    "shortint",
    "shortreal",
    "showcancelled",
    "signed",
    "small",
    "soft",
    "solve",
    "specify",
    "specparam",
    "static",
    "string",
    "strong",
    "strong0",
    "strong1",
    "struct",
    "super",
    "supply0",
    "supply1",
    "sync_accept_on",
    "sync_reject_on",
    "table",
    "tagged",
    "task",
    "this",
    "throughout",
    "time",
    "timeprecision",
    "timeunit",
    "tran",
    "tranif0",
    "tranif1",
    "tri",
    "tri0",
    "tri1",
    "triand",
    "trior",
    "trireg",
    "type",
    "typedef",
    "union",
    "unique",
    "unique0",
    "unsigned",
    "until",
    "until_with",
    "untyped",
    "use",
    "uwire",
    "var",
    "vectored",
    "virtual",
    "void",
    "wait",
    "wait_order",
    "wand",
    "weak",
    "weak0",
    "weak1",
    "while",
    "wildcard",
    "wire",
    "with",
    "within",
    "wor",
    "xnor",
    "xor",
];
