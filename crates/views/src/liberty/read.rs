use std::collections::BTreeMap;

use super::{
    check_library, InternalPower, Latch, Leakage, LibCell, LibPin, Library, PinDirection, Table,
    TableKind, Timing, TimingSense, TimingType, THRESHOLDS, UNITS,
};
use crate::ViewsError;

// KNOWN BUT NOT READ
// Attributes and groups of the kit's files that the model has no place for. Each one
// is skipped by name; anything else that the reader does not take is an error. The
// wire-load models and fanout limits are lost this way, and the rest are annotations
// (dates, footprints, capacitance ranges, SDF conditions).
const IGNORED_IN_LIBRARY: [&str; 15] = [
    "comment",
    "date",
    "revision",
    "default_cell_leakage_power",
    "default_fanout_load",
    "default_inout_pin_cap",
    "default_leakage_power_density",
    "default_max_fanout",
    "default_wire_load_area",
    "default_wire_load_capacitance",
    "default_wire_load_mode",
    "default_wire_load_resistance",
    "default_wire_load",
    "default_wire_load_selection",
    "in_place_swap_mode",
];
const IGNORED_GROUPS_IN_LIBRARY: [&str; 2] = ["wire_load", "wire_load_selection"];
const IGNORED_IN_CELL: [&str; 1] = ["cell_footprint"];
const IGNORED_IN_PIN: [&str; 3] = [
    "min_capacitance",
    "rise_capacitance_range",
    "fall_capacitance_range",
];
const IGNORED_IN_TIMING: [&str; 2] = ["sdf_edges", "sdf_cond"];

/// Reads a whole Liberty file into the model. Every cell must be one that the model can
/// hold.
pub fn read_liberty(text: &str) -> Result<Library, ViewsError> {
    read(text, None)
}

/// Reads the header and the named cells of a Liberty file, in the order named. The
/// other cells are parsed as text but not taken into the model.
pub fn read_liberty_cells(text: &str, cells: &[&str]) -> Result<Library, ViewsError> {
    read(text, Some(cells))
}

fn read(text: &str, cells: Option<&[&str]>) -> Result<Library, ViewsError> {
    let statements = parse(text).map_err(ViewsError)?;
    let library = match statements.as_slice() {
        [only] if only.name == "library" => only,
        _ => {
            return Err(ViewsError(
                "a Liberty file holds exactly one library group".to_string(),
            ))
        }
    };
    let read = convert_library(library, cells).map_err(ViewsError)?;
    check_library(&read)?;
    Ok(read)
}

// SYNTAX

#[derive(Debug, Clone, PartialEq)]
struct Value {
    text: String,
    quoted: bool,
}

#[derive(Debug)]
enum Body {
    Simple(Value),
    Complex(Vec<Value>),
    Group(Vec<Value>, Vec<Statement>),
}

#[derive(Debug)]
struct Statement {
    name: String,
    line: usize,
    body: Body,
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Word(String),
    Quoted(String),
    Punctuation(char),
}

fn tokens(text: &str) -> Result<Vec<(Token, usize)>, String> {
    let chars: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut line = 1;
    let mut index = 0;
    while index < chars.len() {
        let c = chars[index];
        match c {
            '\n' => {
                line += 1;
                index += 1;
            }
            _ if c.is_whitespace() => index += 1,
            '\\' => {
                // A line continuation: the backslash ends its line, trailing blanks aside.
                let mut next = index + 1;
                while next < chars.len() && chars[next] != '\n' && chars[next].is_whitespace() {
                    next += 1;
                }
                if next < chars.len() && chars[next] != '\n' {
                    return Err(format!(
                        "line {line}: a backslash that does not end its line"
                    ));
                }
                index = next;
            }
            '/' if chars.get(index + 1) == Some(&'*') => {
                let start = line;
                index += 2;
                loop {
                    match chars.get(index) {
                        None => return Err(format!("line {start}: a comment is not closed")),
                        Some('*') if chars.get(index + 1) == Some(&'/') => {
                            index += 2;
                            break;
                        }
                        Some('\n') => line += 1,
                        _ => {}
                    }
                    index += 1;
                }
            }
            '"' => {
                // A backslash at the end of a line continues the string on the next.
                let start = line;
                let mut string = String::new();
                index += 1;
                loop {
                    match chars.get(index) {
                        None => return Err(format!("line {start}: a string is not closed")),
                        Some('"') => break,
                        Some('\n') => {
                            return Err(format!(
                                "line {line}: a string runs past the end of its line"
                            ))
                        }
                        Some('\\') => {
                            let mut next = index + 1;
                            while chars
                                .get(next)
                                .is_some_and(|c| *c != '\n' && c.is_whitespace())
                            {
                                next += 1;
                            }
                            if chars.get(next) != Some(&'\n') {
                                return Err(format!(
                                    "line {line}: a backslash in a string that does not end its line"
                                ));
                            }
                            line += 1;
                            index = next;
                        }
                        Some(c) => string.push(*c),
                    }
                    index += 1;
                }
                tokens.push((Token::Quoted(string), start));
                index += 1;
            }
            '{' | '}' | '(' | ')' | ':' | ';' | ',' => {
                tokens.push((Token::Punctuation(c), line));
                index += 1;
            }
            _ => {
                let start = index;
                while index < chars.len() {
                    let d = chars[index];
                    let comment = d == '/' && chars.get(index + 1) == Some(&'*');
                    if d.is_whitespace() || "{}():;,\"\\".contains(d) || comment {
                        break;
                    }
                    index += 1;
                }
                tokens.push((Token::Word(chars[start..index].iter().collect()), line));
            }
        }
    }
    Ok(tokens)
}

struct Parser {
    tokens: Vec<(Token, usize)>,
    next: usize,
}

impl Parser {
    fn line(&self) -> usize {
        match self.tokens.get(self.next).or(self.tokens.last()) {
            Some((_, line)) => *line,
            None => 1,
        }
    }

    fn take(&mut self) -> Option<Token> {
        let token = self.tokens.get(self.next).map(|(t, _)| t.clone());
        self.next += 1;
        token
    }

    fn expect(&mut self, punctuation: char) -> Result<(), String> {
        let line = self.line();
        match self.take() {
            Some(Token::Punctuation(p)) if p == punctuation => Ok(()),
            Some(other) => Err(format!(
                "line {line}: {punctuation:?} expected, {other:?} found"
            )),
            None => Err(format!(
                "line {line}: {punctuation:?} expected at the end of the file"
            )),
        }
    }

    fn value(&mut self) -> Result<Value, String> {
        let line = self.line();
        match self.take() {
            Some(Token::Word(text)) => Ok(Value {
                text,
                quoted: false,
            }),
            Some(Token::Quoted(text)) => Ok(Value { text, quoted: true }),
            Some(other) => Err(format!("line {line}: a value expected, {other:?} found")),
            None => Err(format!(
                "line {line}: a value expected at the end of the file"
            )),
        }
    }

    // Statements up to a closing brace (inside a group) or the end of the text.
    fn statements(&mut self, inside: bool) -> Result<Vec<Statement>, String> {
        let mut statements = Vec::new();
        loop {
            let line = self.line();
            let name = match self.take() {
                None if inside => return Err(format!("line {line}: a group is not closed")),
                None => return Ok(statements),
                Some(Token::Punctuation('}')) if inside => return Ok(statements),
                Some(Token::Word(name)) => name,
                Some(other) => {
                    return Err(format!(
                        "line {line}: a statement cannot begin with {other:?}"
                    ))
                }
            };
            let body = match self.take() {
                Some(Token::Punctuation(':')) => {
                    let value = self.value()?;
                    self.expect(';')?;
                    Body::Simple(value)
                }
                Some(Token::Punctuation('(')) => {
                    let mut arguments = Vec::new();
                    if self.tokens.get(self.next).map(|(t, _)| t) == Some(&Token::Punctuation(')'))
                    {
                        self.next += 1;
                    } else {
                        loop {
                            arguments.push(self.value()?);
                            let line = self.line();
                            match self.take() {
                                Some(Token::Punctuation(',')) => {}
                                Some(Token::Punctuation(')')) => break,
                                other => {
                                    return Err(format!(
                                        "line {line}: ',' or ')' expected, {other:?} found"
                                    ))
                                }
                            }
                        }
                    }
                    let line = self.line();
                    match self.take() {
                        Some(Token::Punctuation(';')) => Body::Complex(arguments),
                        Some(Token::Punctuation('{')) => {
                            Body::Group(arguments, self.statements(true)?)
                        }
                        other => {
                            return Err(format!(
                            "line {line}: ';' or '{{' expected after {name} (...), {other:?} found"
                        ))
                        }
                    }
                }
                other => {
                    return Err(format!(
                        "line {line}: ':' or '(' expected after {name}, {other:?} found"
                    ))
                }
            };
            statements.push(Statement { name, line, body });
        }
    }
}

fn parse(text: &str) -> Result<Vec<Statement>, String> {
    let mut parser = Parser {
        tokens: tokens(text)?,
        next: 0,
    };
    parser.statements(false)
}

// MODEL

fn simple(statement: &Statement) -> Result<&Value, String> {
    match &statement.body {
        Body::Simple(value) => Ok(value),
        _ => Err(format!(
            "line {}: {} is an attribute of the form name : value",
            statement.line, statement.name
        )),
    }
}

fn complex(statement: &Statement) -> Result<&[Value], String> {
    match &statement.body {
        Body::Complex(values) => Ok(values),
        _ => Err(format!(
            "line {}: {} is an attribute of the form name (values)",
            statement.line, statement.name
        )),
    }
}

fn group(statement: &Statement) -> Result<(&[Value], &[Statement]), String> {
    match &statement.body {
        Body::Group(arguments, body) => Ok((arguments, body)),
        _ => Err(format!(
            "line {}: {} is a group",
            statement.line, statement.name
        )),
    }
}

// A group's single name argument, as in cell (NAME).
fn group_name(statement: &Statement) -> Result<String, String> {
    match group(statement)?.0 {
        [name] => Ok(name.text.clone()),
        _ => Err(format!(
            "line {}: {} takes one name",
            statement.line, statement.name
        )),
    }
}

fn number_text(text: &str, line: usize) -> Result<f64, String> {
    let shape_fits = text.chars().any(|c| c.is_ascii_digit())
        && text
            .chars()
            .all(|c| c.is_ascii_digit() || matches!(c, '+' | '-' | '.' | 'e' | 'E'));
    match text.parse::<f64>() {
        Ok(value) if shape_fits && value.is_finite() => Ok(value),
        _ => Err(format!("line {line}: {text:?} is not a finite number")),
    }
}

fn number(statement: &Statement) -> Result<f64, String> {
    let value = simple(statement)?;
    if value.quoted {
        return Err(format!(
            "line {}: {} is a number, not a string",
            statement.line, statement.name
        ));
    }
    number_text(&value.text, statement.line)
}

fn text(statement: &Statement) -> Result<String, String> {
    Ok(simple(statement)?.text.clone())
}

fn numbers(statement: &Statement) -> Result<Vec<f64>, String> {
    match complex(statement)? {
        [list] if list.quoted => list_numbers(&list.text, statement.line),
        _ => Err(format!(
            "line {}: {} takes one quoted list of numbers",
            statement.line, statement.name
        )),
    }
}

fn list_numbers(text: &str, line: usize) -> Result<Vec<f64>, String> {
    text.split(',')
        .map(|word| number_text(word.trim(), line))
        .collect()
}

fn set<T>(slot: &mut Option<T>, value: T, statement: &Statement) -> Result<(), String> {
    if slot.is_some() {
        return Err(format!(
            "line {}: {} is given twice",
            statement.line, statement.name
        ));
    }
    *slot = Some(value);
    Ok(())
}

fn unknown(statement: &Statement, place: &str) -> String {
    format!(
        "line {}: {} in {place} is not read by ixbank",
        statement.line, statement.name
    )
}

fn required<T>(slot: Option<T>, name: &str, place: &str) -> Result<T, String> {
    slot.ok_or_else(|| format!("{place} has no {name}"))
}

#[derive(Debug)]
struct TemplateGroup {
    group: String,
    variables: Vec<String>,
    index_1: Option<Vec<f64>>,
    index_2: Option<Vec<f64>>,
    line: usize,
}

#[derive(Default)]
struct Defaults {
    input_capacitance: Option<f64>,
    output_capacitance: Option<f64>,
    max_transition: Option<f64>,
    max_capacitance: Option<f64>,
}

fn convert_library(statement: &Statement, only: Option<&[&str]>) -> Result<Library, String> {
    let name = group_name(statement)?;
    let (_, body) = group(statement)?;
    let place = format!("library {name}");
    let mut units: BTreeMap<&str, String> = BTreeMap::new();
    let mut thresholds: BTreeMap<&str, f64> = BTreeMap::new();
    let (mut delay_model, mut load_unit) = (None, None);
    let (mut process, mut temperature, mut voltage) = (None, None, None);
    let (mut conditions, mut default_conditions) = (None, None);
    let mut defaults = Defaults::default();
    let mut templates: BTreeMap<String, TemplateGroup> = BTreeMap::new();
    let mut cell_groups = Vec::new();

    for item in body {
        let key = item.name.as_str();
        if let Some((unit, _)) = UNITS.iter().find(|(unit, _)| *unit == key) {
            if units.insert(unit, text(item)?).is_some() {
                return Err(format!("line {}: {key} is given twice", item.line));
            }
            continue;
        }
        if let Some((threshold, _)) = THRESHOLDS.iter().find(|(t, _)| *t == key) {
            if thresholds.insert(threshold, number(item)?).is_some() {
                return Err(format!("line {}: {key} is given twice", item.line));
            }
            continue;
        }
        match key {
            "delay_model" => set(&mut delay_model, text(item)?, item)?,
            "capacitive_load_unit" => {
                let values = complex(item)?;
                let unit = match values {
                    [scale, unit] => (number_text(&scale.text, item.line)?, unit.text.clone()),
                    _ => {
                        return Err(format!(
                            "line {}: {key} takes a scale and a unit",
                            item.line
                        ))
                    }
                };
                set(&mut load_unit, unit, item)?;
            }
            "nom_process" => set(&mut process, number(item)?, item)?,
            "nom_temperature" => set(&mut temperature, number(item)?, item)?,
            "nom_voltage" => set(&mut voltage, number(item)?, item)?,
            "default_input_pin_cap" => set(&mut defaults.input_capacitance, number(item)?, item)?,
            "default_output_pin_cap" => set(&mut defaults.output_capacitance, number(item)?, item)?,
            "default_max_transition" => set(&mut defaults.max_transition, number(item)?, item)?,
            "default_max_capacitance" => set(&mut defaults.max_capacitance, number(item)?, item)?,
            "operating_conditions" => set(&mut conditions, operating_conditions(item)?, item)?,
            "default_operating_conditions" => set(&mut default_conditions, text(item)?, item)?,
            "lu_table_template" | "power_lut_template" => {
                let template = template_group(item)?;
                let name = group_name(item)?;
                if templates.insert(name.clone(), template).is_some() {
                    return Err(format!(
                        "line {}: template {name} is defined twice",
                        item.line
                    ));
                }
            }
            "cell" => cell_groups.push(item),
            _ if IGNORED_IN_LIBRARY.contains(&key) => {
                simple(item)?;
            }
            _ if IGNORED_GROUPS_IN_LIBRARY.contains(&key) => {
                group(item)?;
            }
            _ => return Err(unknown(item, &place)),
        }
    }

    // UNITS AND THRESHOLDS
    if delay_model.as_deref() != Some("table_lookup") {
        return Err(format!("{place}: delay_model is not table_lookup"));
    }
    match &load_unit {
        Some((scale, unit)) if *scale == 1.0 && unit.eq_ignore_ascii_case("pf") => {}
        _ => return Err(format!("{place}: capacitive_load_unit is not (1,pf)")),
    }
    for (unit, expected) in UNITS {
        let found = units.get(unit);
        if found.map(String::as_str) != Some(expected) {
            return Err(format!(
                "{place}: {unit} is {found:?}, where the model needs {expected:?}"
            ));
        }
    }
    for (threshold, expected) in THRESHOLDS {
        let found = thresholds.get(threshold);
        if found != Some(&expected) {
            return Err(format!(
                "{place}: {threshold} is {found:?}, where the model needs {expected}"
            ));
        }
    }

    // CONDITIONS
    let process = required(process, "nom_process", &place)?;
    let temperature = required(temperature, "nom_temperature", &place)?;
    let voltage = required(voltage, "nom_voltage", &place)?;
    let (conditions_name, conditions) = required(conditions, "operating_conditions group", &place)?;
    if conditions != (process, temperature, voltage) {
        return Err(format!(
            "{place}: operating_conditions {conditions_name} differ from nom_process, nom_temperature and nom_voltage"
        ));
    }
    if let Some(default) = &default_conditions {
        if *default != conditions_name {
            return Err(format!(
                "{place}: default_operating_conditions names {default}, not {conditions_name}"
            ));
        }
    }

    // CELLS
    let mut cells = Vec::new();
    for item in &cell_groups {
        let cell_name = group_name(item)?;
        if only.is_some_and(|names| !names.contains(&cell_name.as_str())) {
            continue;
        }
        let cell = convert_cell(item, &templates, &defaults)
            .map_err(|e| format!("cell {cell_name}: {e}"))?;
        cells.push(cell);
    }
    if let Some(names) = only {
        let mut ordered = Vec::new();
        for name in names {
            let position = cells.iter().position(|c: &LibCell| c.name == *name);
            match position {
                Some(position) => ordered.push(cells.remove(position)),
                None if ordered.iter().any(|c: &LibCell| c.name == *name) => {
                    return Err(format!("cell {name} is asked for twice"))
                }
                None => return Err(format!("{place} has no cell {name}")),
            }
        }
        cells = ordered;
    }
    Ok(Library {
        name,
        process,
        voltage,
        temperature,
        cells,
    })
}

fn operating_conditions(statement: &Statement) -> Result<(String, (f64, f64, f64)), String> {
    let name = group_name(statement)?;
    let (_, body) = group(statement)?;
    let place = format!("operating_conditions {name}");
    let (mut process, mut temperature, mut voltage) = (None, None, None);
    for item in body {
        match item.name.as_str() {
            "process" => set(&mut process, number(item)?, item)?,
            "temperature" => set(&mut temperature, number(item)?, item)?,
            "voltage" => set(&mut voltage, number(item)?, item)?,
            _ => return Err(unknown(item, &place)),
        }
    }
    Ok((
        name,
        (
            required(process, "process", &place)?,
            required(temperature, "temperature", &place)?,
            required(voltage, "voltage", &place)?,
        ),
    ))
}

fn template_group(statement: &Statement) -> Result<TemplateGroup, String> {
    let name = group_name(statement)?;
    let (_, body) = group(statement)?;
    let place = format!("{} {name}", statement.name);
    let (mut variable_1, mut variable_2, mut index_1, mut index_2) = (None, None, None, None);
    for item in body {
        match item.name.as_str() {
            "variable_1" => set(&mut variable_1, text(item)?, item)?,
            "variable_2" => set(&mut variable_2, text(item)?, item)?,
            "index_1" => set(&mut index_1, numbers(item)?, item)?,
            "index_2" => set(&mut index_2, numbers(item)?, item)?,
            _ => return Err(unknown(item, &place)),
        }
    }
    let mut variables = vec![required(variable_1, "variable_1", &place)?];
    variables.extend(variable_2);
    if index_2.is_some() && variables.len() < 2 {
        return Err(format!("{place} has an index_2 and no variable_2"));
    }
    Ok(TemplateGroup {
        group: statement.name.clone(),
        variables,
        index_1,
        index_2,
        line: statement.line,
    })
}

fn convert_cell(
    statement: &Statement,
    templates: &BTreeMap<String, TemplateGroup>,
    defaults: &Defaults,
) -> Result<LibCell, String> {
    let name = group_name(statement)?;
    let (_, body) = group(statement)?;
    let place = format!("cell {name}");
    let (mut area, mut leakage_power, mut latch) = (None, None, None);
    let mut leakage = Vec::new();
    let mut pins = Vec::new();
    for item in body {
        match item.name.as_str() {
            "area" => set(&mut area, number(item)?, item)?,
            "cell_leakage_power" => set(&mut leakage_power, number(item)?, item)?,
            "leakage_power" => leakage.push(leakage_state(item)?),
            "pin" => {
                let pin_name = group_name(item)?;
                let pin = convert_pin(item, templates, defaults)
                    .map_err(|e| format!("pin {pin_name}: {e}"))?;
                pins.push(pin);
            }
            "latch" => set(&mut latch, latch_group(item)?, item)?,
            key if IGNORED_IN_CELL.contains(&key) => {
                simple(item)?;
            }
            _ => return Err(unknown(item, &place)),
        }
    }
    let cell = LibCell {
        name,
        area: required(area, "area", &place)?,
        leakage,
        latch,
        pins,
    };

    // The kit rounds cell_leakage_power to six significant digits.
    match (leakage_power, cell.leakage.is_empty()) {
        (Some(_), true) => {
            return Err("a cell_leakage_power with no leakage state cannot be held".to_string())
        }
        (None, false) => return Err("cell_leakage_power is missing".to_string()),
        (Some(given), false) => {
            let mean = cell.cell_leakage_power().map_err(|e| e.to_string())?;
            let digit = 10f64.powf(mean.abs().log10().floor() - 5.0);
            if (given - mean).abs() > 0.5 * digit * (1.0 + 1e-9) {
                return Err(format!(
                    "cell_leakage_power {given} is not the mean of its states, {mean}"
                ));
            }
        }
        (None, true) => {}
    }
    Ok(cell)
}

fn leakage_state(statement: &Statement) -> Result<Leakage, String> {
    let (arguments, body) = group(statement)?;
    if !arguments.is_empty() {
        return Err(format!(
            "line {}: leakage_power takes no name",
            statement.line
        ));
    }
    let (mut value, mut when) = (None, None);
    for item in body {
        match item.name.as_str() {
            "value" => set(&mut value, number(item)?, item)?,
            "when" => set(&mut when, text(item)?, item)?,
            _ => return Err(unknown(item, "leakage_power")),
        }
    }
    let place = format!("line {}: leakage_power", statement.line);
    Ok(Leakage {
        when: required(when, "when", &place)?,
        value: required(value, "value", &place)?,
    })
}

fn latch_group(statement: &Statement) -> Result<Latch, String> {
    let (arguments, body) = group(statement)?;
    let (state, state_inverted) = match arguments {
        [state, inverted] => (state.text.clone(), inverted.text.clone()),
        _ => {
            return Err(format!(
                "line {}: latch takes two state names",
                statement.line
            ))
        }
    };
    let (mut enable, mut data_in) = (None, None);
    for item in body {
        match item.name.as_str() {
            "enable" => set(&mut enable, text(item)?, item)?,
            "data_in" => set(&mut data_in, text(item)?, item)?,
            _ => return Err(unknown(item, "latch")),
        }
    }
    Ok(Latch {
        state,
        state_inverted,
        enable: required(enable, "enable", "latch")?,
        data_in: required(data_in, "data_in", "latch")?,
    })
}

fn convert_pin(
    statement: &Statement,
    templates: &BTreeMap<String, TemplateGroup>,
    defaults: &Defaults,
) -> Result<LibPin, String> {
    let name = group_name(statement)?;
    let (_, body) = group(statement)?;
    let place = format!("pin {name}");
    let (mut direction, mut clock, mut capacitance) = (None, None, None);
    let (mut rise_capacitance, mut fall_capacitance) = (None, None);
    let (mut function, mut three_state) = (None, None);
    let (mut max_capacitance, mut max_transition) = (None, None);
    let mut timings = Vec::new();
    let mut powers = Vec::new();
    for item in body {
        match item.name.as_str() {
            "direction" => {
                let value = match text(item)?.as_str() {
                    "input" => PinDirection::Input,
                    "output" => PinDirection::Output,
                    other => {
                        return Err(format!(
                            "line {}: direction {other} is not read by ixbank",
                            item.line
                        ))
                    }
                };
                set(&mut direction, value, item)?;
            }
            "clock" => {
                let value = match text(item)?.as_str() {
                    "true" => true,
                    "false" => false,
                    other => return Err(format!("line {}: clock is {other}", item.line)),
                };
                set(&mut clock, value, item)?;
            }
            "capacitance" => set(&mut capacitance, number(item)?, item)?,
            "rise_capacitance" => set(&mut rise_capacitance, number(item)?, item)?,
            "fall_capacitance" => set(&mut fall_capacitance, number(item)?, item)?,
            "function" => set(&mut function, text(item)?, item)?,
            "three_state" => set(&mut three_state, text(item)?, item)?,
            "max_capacitance" => set(&mut max_capacitance, number(item)?, item)?,
            "max_transition" => set(&mut max_transition, number(item)?, item)?,
            "timing" => timings.push(convert_timing(item, templates)?),
            "internal_power" => powers.push(convert_power(item, templates)?),
            key if IGNORED_IN_PIN.contains(&key) => {}
            _ => return Err(unknown(item, &place)),
        }
    }
    let direction = required(direction, "direction", &place)?;
    let default_capacitance = match direction {
        PinDirection::Input => defaults.input_capacitance,
        PinDirection::Output => defaults.output_capacitance,
    };
    if direction == PinDirection::Output {
        max_capacitance = max_capacitance.or(defaults.max_capacitance);
    }
    Ok(LibPin {
        name,
        direction,
        clock: clock.unwrap_or(false),
        capacitance: capacitance.or(default_capacitance).unwrap_or(0.0),
        rise_capacitance,
        fall_capacitance,
        function,
        three_state,
        max_capacitance,
        max_transition: max_transition.or(defaults.max_transition),
        timings,
        powers,
    })
}

fn convert_timing(
    statement: &Statement,
    templates: &BTreeMap<String, TemplateGroup>,
) -> Result<Timing, String> {
    let (arguments, body) = group(statement)?;
    if !arguments.is_empty() {
        return Err(format!("line {}: timing takes no name", statement.line));
    }
    let place = format!("line {}: timing", statement.line);
    let (mut related_pin, mut sense, mut kind, mut when) = (None, None, None, None);
    let mut tables: BTreeMap<&str, &Statement> = BTreeMap::new();
    for item in body {
        match item.name.as_str() {
            "related_pin" => set(&mut related_pin, text(item)?, item)?,
            "timing_sense" => {
                let name = text(item)?;
                let value = TimingSense::from_liberty_name(&name)
                    .ok_or_else(|| format!("line {}: timing_sense {name} is unknown", item.line))?;
                set(&mut sense, value, item)?;
            }
            "timing_type" => {
                let name = text(item)?;
                let value = TimingType::from_liberty_name(&name).ok_or_else(|| {
                    format!(
                        "line {}: timing_type {name} is not read by ixbank",
                        item.line
                    )
                })?;
                set(&mut kind, value, item)?;
            }
            "when" => set(&mut when, text(item)?, item)?,
            table @ ("cell_rise" | "cell_fall" | "rise_transition" | "fall_transition"
            | "rise_constraint" | "fall_constraint") => {
                if tables.insert(table, item).is_some() {
                    return Err(format!("line {}: {table} is given twice", item.line));
                }
            }
            key if IGNORED_IN_TIMING.contains(&key) => {
                simple(item)?;
            }
            _ => return Err(unknown(item, "timing")),
        }
    }
    let related_pin: String = required(related_pin, "related_pin", &place)?;
    if related_pin.split_whitespace().count() != 1 {
        return Err(format!(
            "{place}: related_pin {related_pin:?} is not one pin"
        ));
    }
    let timing_type = kind.unwrap_or(TimingType::Combinational);
    let table_kind = TableKind::of(timing_type);
    let mut take = |name: &str| -> Result<Option<Table>, String> {
        match tables.remove(name) {
            Some(item) => Ok(Some(convert_table(item, table_kind, templates)?)),
            None => Ok(None),
        }
    };
    Ok(Timing {
        related_pin,
        timing_type,
        timing_sense: sense,
        when,
        cell_rise: take("cell_rise")?,
        cell_fall: take("cell_fall")?,
        rise_transition: take("rise_transition")?,
        fall_transition: take("fall_transition")?,
        rise_constraint: take("rise_constraint")?,
        fall_constraint: take("fall_constraint")?,
    })
}

fn convert_power(
    statement: &Statement,
    templates: &BTreeMap<String, TemplateGroup>,
) -> Result<InternalPower, String> {
    let (arguments, body) = group(statement)?;
    if !arguments.is_empty() {
        return Err(format!(
            "line {}: internal_power takes no name",
            statement.line
        ));
    }
    let (mut related_pin, mut when, mut rise_power, mut fall_power) = (None, None, None, None);
    for item in body {
        match item.name.as_str() {
            "related_pin" => set(&mut related_pin, text(item)?, item)?,
            "when" => set(&mut when, text(item)?, item)?,
            "rise_power" => set(
                &mut rise_power,
                convert_table(item, TableKind::Power, templates)?,
                item,
            )?,
            "fall_power" => set(
                &mut fall_power,
                convert_table(item, TableKind::Power, templates)?,
                item,
            )?,
            _ => return Err(unknown(item, "internal_power")),
        }
    }
    Ok(InternalPower {
        related_pin,
        when,
        rise_power,
        fall_power,
    })
}

fn convert_table(
    statement: &Statement,
    kind: TableKind,
    templates: &BTreeMap<String, TemplateGroup>,
) -> Result<Table, String> {
    let line = statement.line;
    let template_name = group_name(statement)?;
    let (_, body) = group(statement)?;
    let place = format!("line {line}: {} ({template_name})", statement.name);
    let template = templates
        .get(&template_name)
        .ok_or_else(|| format!("{place}: template {template_name} is not defined"))?;
    if template.group != kind.template_group() {
        return Err(format!(
            "{place}: template {template_name} is a {}, where a {} is needed",
            template.group,
            kind.template_group()
        ));
    }
    let expected = &kind.variables()[..template.variables.len()];
    if template.variables != expected {
        return Err(format!(
            "{place}: template {template_name} (line {}) runs over {:?}, where this table runs over {:?}",
            template.line, template.variables, expected
        ));
    }

    let (mut index_1, mut index_2, mut rows) = (None, None, None);
    for item in body {
        match item.name.as_str() {
            "index_1" => set(&mut index_1, numbers(item)?, item)?,
            "index_2" => set(&mut index_2, numbers(item)?, item)?,
            "values" => {
                let mut parsed = Vec::new();
                for row in complex(item)? {
                    if !row.quoted {
                        return Err(format!("line {}: values are quoted lists", item.line));
                    }
                    parsed.push(list_numbers(&row.text, item.line)?);
                }
                set(&mut rows, parsed, item)?;
            }
            _ => return Err(unknown(item, &place)),
        }
    }
    let index_1 = index_1
        .or_else(|| template.index_1.clone())
        .ok_or_else(|| format!("{place} has no index_1"))?;
    let two_dimensional = template.variables.len() == 2;
    let index_2 = match (
        index_2.or_else(|| template.index_2.clone()),
        two_dimensional,
    ) {
        (Some(index), true) => index,
        (None, false) => Vec::new(),
        (None, true) => return Err(format!("{place} has no index_2")),
        (Some(_), false) => return Err(format!("{place}: an index_2 in a table of one variable")),
    };
    let rows = required(rows, "values", &place)?;
    let values = if two_dimensional {
        rows
    } else {
        match rows.as_slice() {
            [only] => only.iter().map(|v| vec![*v]).collect(),
            _ => {
                return Err(format!(
                    "{place}: a table of one variable has one quoted list of values"
                ))
            }
        }
    };
    Ok(Table {
        template: template_name,
        index_1,
        index_2,
        values,
    })
}
