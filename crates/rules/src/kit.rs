use std::collections::BTreeMap;
use std::fmt::Display;
use std::fs;
use std::path::Path;

use crate::{LayerEntry, RuleEntry, RulesError};

// KIT FILES
pub(crate) const JSON_FILE: &str = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
pub(crate) const DECK_FILE: &str = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc";
pub(crate) const MAP_FILE: &str = "libs.tech/klayout/tech/sg13g2.map";
pub(crate) const LYP_FILE: &str = "libs.tech/klayout/tech/sg13g2.lyp";
pub(crate) const STDCELL_LEF_FILE: &str = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";
pub(crate) const TECH_LEF_FILE: &str = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef";

pub(crate) enum Source {
    Json(&'static str),
    Deck(&'static str),
}

use Source::{Deck, Json};

// RULE SOURCES
// The JSON has the generic Mn keys for Metal2 to Metal5 and no endcap
// enclosure for them, so M2.c1 is taken from the text of the maximal deck.
pub(crate) const RULES: &[(&str, Source)] = &[
    ("grid", Json("grid")),
    ("Act.a", Json("Act_a")),
    ("Act.b", Json("Act_b")),
    ("Act.c", Json("Act_c")),
    ("Act.d", Json("Act_d")),
    ("Gat.a", Json("Gat_a")),
    ("Gat.b", Json("Gat_b")),
    ("Gat.c", Json("Gat_c")),
    ("Gat.d", Json("Gat_d")),
    ("Gat.e", Json("Gat_e")),
    ("Cnt.a", Json("Cnt_a")),
    ("Cnt.b", Json("Cnt_b")),
    ("Cnt.c", Json("Cnt_c")),
    ("Cnt.d", Json("Cnt_d")),
    ("Cnt.e", Json("Cnt_e")),
    ("Cnt.f", Json("Cnt_f")),
    ("M1.a", Json("M1_a")),
    ("M1.b", Json("M1_b")),
    ("M1.c", Json("M1_c")),
    ("M1.c1", Json("M1_c1")),
    ("M1.d", Json("M1_d")),
    ("M1.e", Json("M1_e")),
    ("V1.a", Json("V1_a")),
    ("V1.b", Json("V1_b")),
    ("V1.c", Json("V1_c")),
    ("V1.c1", Json("V1_c1")),
    ("M2.a", Json("Mn_a")),
    ("M2.b", Json("Mn_b")),
    ("M2.c", Json("Mn_c")),
    ("M2.c1", Deck("M2.c1")),
    ("M2.d", Json("Mn_d")),
    ("pSD.b", Json("pSD_b")),
    ("pSD.c", Json("pSD_c")),
    ("pSD.d", Json("pSD_d")),
    ("pSD.i", Json("pSD_i")),
    ("pSD.j", Json("pSD_j")),
    ("NW.b", Json("NW_b")),
    ("NW.c", Json("NW_c")),
    ("NW.d", Json("NW_d")),
    ("NW.e", Json("NW_e")),
    ("NW.f", Json("NW_f")),
];

// LAYER SOURCES
pub(crate) const MAP_LAYERS: &[(&str, &str, &str)] = &[
    ("Metal1", "Metal1", "NET,SPNET,PIN,LEFPIN,VIA"),
    ("Metal1.pin", "Metal1", "PIN,LEFPIN"),
    ("Metal1.text", "NAME", "Metal1/PIN"),
    ("Via1", "Via1", "VIA"),
    ("Metal2", "Metal2", "NET,SPNET,PIN,LEFPIN,VIA"),
    ("Metal2.pin", "Metal2", "PIN,LEFPIN"),
    ("Metal2.text", "NAME", "Metal2/PIN"),
    ("Via2", "Via2", "VIA"),
    ("Metal3", "Metal3", "NET,SPNET,PIN,LEFPIN,VIA"),
    ("Metal3.pin", "Metal3", "PIN,LEFPIN"),
    ("Metal3.text", "NAME", "Metal3/PIN"),
];

// The map holds no front-end layers. Standard cells draw their outline on
// prBoundary.boundary (189/4), not on prBoundary.drawing.
pub(crate) const LYP_LAYERS: &[(&str, &str)] = &[
    ("Activ", "Activ.drawing"),
    ("GatPoly", "GatPoly.drawing"),
    ("Cont", "Cont.drawing"),
    ("pSD", "pSD.drawing"),
    ("NWell", "NWell.drawing"),
    ("prBoundary", "prBoundary.boundary"),
];

// TEMPLATE SOURCES
pub(crate) const SITE: &str = "CoreSite";
pub(crate) const RAIL_CELL: &str = "sg13g2_inv_1";
pub(crate) const RAIL_PIN: &str = "VDD";
pub(crate) const PIN_PIN: &str = "Y";
pub(crate) const TEMPLATE_NAMES: &[&str] = &["pin.width", "rail.width", "row.height", "site.width"];

// VIA1 PAD SOURCES
pub(crate) const PAD_VIA: &str = "Via1_XX";
pub(crate) const PAD_LAYER: &str = "Metal1";
pub(crate) const PAD_NAMES: [&str; 2] = ["via1.pad.long", "via1.pad.short"];

fn fail(file: &str, message: impl Display) -> RulesError {
    RulesError(format!("{file}: {message}"))
}

fn read(kit_root: &Path, file: &str) -> Result<String, RulesError> {
    let path = kit_root.join(file);
    fs::read_to_string(&path).map_err(|err| RulesError(format!("{}: {err}", path.display())))
}

fn entry(value: f64, file: &str, key: &str) -> Result<RuleEntry, RulesError> {
    if !value.is_finite() || value < 0.0 {
        return Err(fail(
            file,
            format!("key {key} has the value {value}, which is not a length or area"),
        ));
    }
    Ok(RuleEntry {
        value,
        file: file.to_string(),
        key: key.to_string(),
    })
}

// NUMBERS
pub(crate) fn plain_decimal(text: &str) -> Option<f64> {
    let (whole, fraction) = text.split_once('.').unwrap_or((text, ""));
    let digits = |part: &str| part.bytes().all(|byte| byte.is_ascii_digit());
    if whole.is_empty() || !digits(whole) || !digits(fraction) || text.ends_with('.') {
        return None;
    }
    text.parse().ok()
}

pub(crate) fn decimal_nm(text: &str) -> Option<i64> {
    let (negative, magnitude) = match text.strip_prefix('-') {
        Some(rest) => (true, rest),
        None => (false, text),
    };
    let (whole, fraction) = magnitude.split_once('.').unwrap_or((magnitude, ""));
    let digits = |part: &str| part.bytes().all(|byte| byte.is_ascii_digit());
    if whole.is_empty()
        || whole.len() > 9
        || !digits(whole)
        || !digits(fraction)
        || fraction.len() > 3
    {
        return None;
    }
    if magnitude.ends_with('.') {
        return None;
    }
    let padded = format!("{fraction:0<3}");
    let nm = whole.parse::<i64>().ok()? * 1000 + padded.parse::<i64>().ok()?;
    Some(if negative { -nm } else { nm })
}

pub(crate) fn layer_number(text: &str) -> Option<u16> {
    if text.is_empty() || !text.bytes().all(|byte| byte.is_ascii_digit()) {
        return None;
    }
    text.parse().ok()
}

// RULE VALUES
pub(crate) fn read_rules(kit_root: &Path) -> Result<BTreeMap<String, RuleEntry>, RulesError> {
    let json = read(kit_root, JSON_FILE)?;
    let values = parse_json(&json)?;
    let deck = read(kit_root, DECK_FILE)?;

    let mut rules = BTreeMap::new();
    for (name, source) in RULES {
        let (value, file, key) = match source {
            Json(key) => (json_value(&values, key)?, JSON_FILE, *key),
            Deck(key) => (deck_value(&deck, key)?, DECK_FILE, *key),
        };
        rules.insert(name.to_string(), entry(value, file, key)?);
    }
    rules.extend(read_via_pad(kit_root)?);
    Ok(rules)
}

pub(crate) fn parse_json(
    text: &str,
) -> Result<serde_json::Map<String, serde_json::Value>, RulesError> {
    let document: serde_json::Value =
        serde_json::from_str(text).map_err(|err| fail(JSON_FILE, err))?;
    match document.get("drc_rules") {
        Some(serde_json::Value::Object(values)) => Ok(values.clone()),
        _ => Err(fail(JSON_FILE, "there is no drc_rules object")),
    }
}

fn json_value(
    values: &serde_json::Map<String, serde_json::Value>,
    key: &str,
) -> Result<f64, RulesError> {
    let value = values
        .get(key)
        .ok_or_else(|| fail(JSON_FILE, format!("key {key} is missing")))?;
    value
        .as_f64()
        .ok_or_else(|| fail(JSON_FILE, format!("key {key} is not a number ({value})")))
}

// The deck prints each rule as output("NAME", "description = VALUE").
pub(crate) fn deck_value(deck: &str, rule: &str) -> Result<f64, RulesError> {
    let opener = format!("output(\"{rule}\", \"");
    let lines: Vec<&str> = deck.lines().filter(|line| line.contains(&opener)).collect();
    let line = match lines.as_slice() {
        [line] => line.trim_end(),
        [] => return Err(fail(DECK_FILE, format!("rule {rule} is missing"))),
        _ => {
            return Err(fail(
                DECK_FILE,
                format!("rule {rule} is printed {} times", lines.len()),
            ))
        }
    };

    let garbled = || {
        fail(
            DECK_FILE,
            format!("rule {rule} has no value in line: {}", line.trim()),
        )
    };
    let start = line.find(&opener).ok_or_else(garbled)? + opener.len();
    let description = line[start..].strip_suffix("\")").ok_or_else(garbled)?;
    let (_, number) = description.rsplit_once(" = ").ok_or_else(garbled)?;
    plain_decimal(number).ok_or_else(garbled)
}

// LAYER MAP
pub(crate) type MapTable = BTreeMap<(String, String), (u16, u16)>;

pub(crate) fn parse_map(text: &str) -> Result<MapTable, RulesError> {
    let word = |field: &str| {
        !field.is_empty()
            && field
                .chars()
                .all(|c| c.is_ascii_alphanumeric() || matches!(c, '_' | ',' | '/'))
    };

    let mut table = MapTable::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let garbled = || {
            fail(
                MAP_FILE,
                format!(
                    "line {} is not NAME TYPES LAYER DATATYPE: {line}",
                    index + 1
                ),
            )
        };
        let fields: Vec<&str> = line.split_whitespace().collect();
        let [name, types, layer, datatype] = fields.as_slice() else {
            return Err(garbled());
        };
        if !word(name) || !word(types) {
            return Err(garbled());
        }
        let numbers = (
            layer_number(layer).ok_or_else(garbled)?,
            layer_number(datatype).ok_or_else(garbled)?,
        );
        if table
            .insert((name.to_string(), types.to_string()), numbers)
            .is_some()
        {
            return Err(fail(
                MAP_FILE,
                format!("line {} repeats {name} {types}", index + 1),
            ));
        }
    }
    if table.is_empty() {
        return Err(fail(MAP_FILE, "no layer lines"));
    }
    Ok(table)
}

// LAYER PROPERTIES
pub(crate) fn parse_lyp(text: &str) -> Result<BTreeMap<String, (u16, u16)>, RulesError> {
    const OPEN: &str = "<properties>";
    const CLOSE: &str = "</properties>";
    if !text.contains("<layer-properties>") || !text.trim_end().ends_with("</layer-properties>") {
        return Err(fail(LYP_FILE, "not a complete <layer-properties> document"));
    }

    let mut table = BTreeMap::new();
    let mut rest = text;
    while let Some(open) = rest.find(OPEN) {
        if rest[..open].contains(CLOSE) {
            return Err(fail(LYP_FILE, "</properties> without <properties>"));
        }
        let after = &rest[open + OPEN.len()..];
        let close = after
            .find(CLOSE)
            .ok_or_else(|| fail(LYP_FILE, "<properties> is not closed"))?;
        let block = &after[..close];
        if block.contains(OPEN) {
            return Err(fail(LYP_FILE, "nested <properties> are not supported"));
        }

        let name = element(block, "name")?;
        let source = element(block, "source")?;
        let garbled = || {
            fail(
                LYP_FILE,
                format!("{name} has the source {source}, not LAYER/DATATYPE"),
            )
        };
        let (layer, datatype) = source.split_once('/').ok_or_else(garbled)?;
        let numbers = (
            layer_number(layer).ok_or_else(garbled)?,
            layer_number(datatype).ok_or_else(garbled)?,
        );
        if table.insert(name.to_string(), numbers).is_some() {
            return Err(fail(LYP_FILE, format!("{name} is listed twice")));
        }
        rest = &after[close + CLOSE.len()..];
    }
    if rest.contains(CLOSE) {
        return Err(fail(LYP_FILE, "</properties> without <properties>"));
    }
    if table.is_empty() {
        return Err(fail(LYP_FILE, "no <properties> entries"));
    }
    Ok(table)
}

fn element<'a>(block: &'a str, tag: &str) -> Result<&'a str, RulesError> {
    let open = format!("<{tag}>");
    let close = format!("</{tag}>");
    let context = || block.split_whitespace().collect::<Vec<_>>().join(" ");
    if block.matches(&open).count() != 1 || block.matches(&close).count() != 1 {
        return Err(fail(
            LYP_FILE,
            format!(
                "need exactly one <{tag}> in <properties>{}</properties>",
                context()
            ),
        ));
    }
    let start = block
        .find(&open)
        .map(|at| at + open.len())
        .unwrap_or_default();
    let end = block.find(&close).unwrap_or_default();
    let text = block.get(start..end).unwrap_or("").trim();
    if text.is_empty() || text.contains('<') {
        return Err(fail(
            LYP_FILE,
            format!("bad <{tag}> in <properties>{}</properties>", context()),
        ));
    }
    Ok(text)
}

pub(crate) fn read_layers(kit_root: &Path) -> Result<BTreeMap<String, LayerEntry>, RulesError> {
    let map = parse_map(&read(kit_root, MAP_FILE)?)?;
    let lyp = parse_lyp(&read(kit_root, LYP_FILE)?)?;

    let mut layers = BTreeMap::new();
    for (name, map_name, types) in MAP_LAYERS {
        let key = format!("{map_name} {types}");
        let (layer, datatype) = map
            .get(&(map_name.to_string(), types.to_string()))
            .ok_or_else(|| fail(MAP_FILE, format!("key {key} is missing")))?;
        layers.insert(
            name.to_string(),
            LayerEntry {
                layer: *layer,
                datatype: *datatype,
                file: MAP_FILE.to_string(),
                key,
            },
        );
    }
    for (name, lyp_name) in LYP_LAYERS {
        let (layer, datatype) = lyp
            .get(*lyp_name)
            .ok_or_else(|| fail(LYP_FILE, format!("key {lyp_name} is missing")))?;
        layers.insert(
            name.to_string(),
            LayerEntry {
                layer: *layer,
                datatype: *datatype,
                file: LYP_FILE.to_string(),
                key: lyp_name.to_string(),
            },
        );
    }
    Ok(layers)
}

// MAP AGAINST LAYER PROPERTIES
// Pins on a via go to the via's drawing datatype, and NAME X/PIN is the
// text purpose. Obstructions, DEF outlines and NAME COMP have no purpose of
// the same name in the layer properties.
pub(crate) fn lyp_name(map_name: &str, types: &str) -> Result<Option<String>, RulesError> {
    let purpose = match (map_name, types) {
        ("NAME", "COMP") | ("COMP", "ALL") | ("DIEAREA", "ALL") => return Ok(None),
        ("NAME", label) => {
            let layer = label
                .strip_suffix("/PIN")
                .ok_or_else(|| fail(MAP_FILE, format!("NAME {label} has no known purpose")))?;
            return Ok(Some(format!("{layer}.text")));
        }
        (_, "LEFOBS") => return Ok(None),
        (_, "NET,SPNET,PIN,LEFPIN,VIA") | (_, "VIA") | (_, "PIN") | (_, "LEFPIN") => "drawing",
        (_, "PIN,LEFPIN") => "pin",
        (_, "FILL") => "filler",
        _ => {
            return Err(fail(
                MAP_FILE,
                format!("{map_name} {types} has no known purpose"),
            ))
        }
    };
    Ok(Some(format!("{map_name}.{purpose}")))
}

pub(crate) fn compare_map_lyp(
    map: &MapTable,
    lyp: &BTreeMap<String, (u16, u16)>,
) -> Result<usize, RulesError> {
    let mut compared = 0;
    let mut problems = Vec::new();
    for ((map_name, types), map_numbers) in map {
        let Some(name) = lyp_name(map_name, types)? else {
            continue;
        };
        match lyp.get(&name) {
            Some(lyp_numbers) if lyp_numbers == map_numbers => compared += 1,
            Some((layer, datatype)) => problems.push(format!(
                "{MAP_FILE} gives {map_name} {types} as {}/{} but {LYP_FILE} gives {name} as {layer}/{datatype}",
                map_numbers.0, map_numbers.1
            )),
            None => problems.push(format!("{MAP_FILE} has {map_name} {types} but {LYP_FILE} has no {name}")),
        }
    }
    if !problems.is_empty() {
        return Err(RulesError(problems.join("\n")));
    }
    if compared == 0 {
        return Err(RulesError(format!(
            "{MAP_FILE} and {LYP_FILE} have no layer in common"
        )));
    }
    Ok(compared)
}

pub(crate) fn check_layer_files(kit_root: &Path) -> Result<usize, RulesError> {
    let map = parse_map(&read(kit_root, MAP_FILE)?)?;
    let lyp = parse_lyp(&read(kit_root, LYP_FILE)?)?;
    compare_map_lyp(&map, &lyp)
}

// LEF BLOCKS
fn words(line: &str) -> Vec<&str> {
    line.split_whitespace().collect()
}

// The keyword is matched in any case (the tech LEF writes Via), the name
// exactly, and a via may be marked DEFAULT.
fn lef_block<'a>(
    lines: &[&'a str],
    file: &str,
    kind: &str,
    name: &str,
) -> Result<Vec<&'a str>, RulesError> {
    let header = |line: &str| match words(line).as_slice() {
        [keyword, found] | [keyword, found, "DEFAULT"] => {
            keyword.eq_ignore_ascii_case(kind) && *found == name
        }
        _ => false,
    };
    let footer = |line: &str| words(line) == ["END", name];

    let starts: Vec<usize> = (0..lines.len()).filter(|&at| header(lines[at])).collect();
    let start = match starts.as_slice() {
        [start] => *start,
        [] => return Err(fail(file, format!("{kind} {name} is missing"))),
        _ => {
            return Err(fail(
                file,
                format!("{kind} {name} appears {} times", starts.len()),
            ))
        }
    };
    let length = lines[start + 1..]
        .iter()
        .position(|line| footer(line))
        .ok_or_else(|| fail(file, format!("{kind} {name} has no END {name}")))?;
    Ok(lines[start + 1..start + 1 + length].to_vec())
}

fn lef_size(lines: &[&str], owner: &str) -> Result<(i64, i64), RulesError> {
    let sizes: Vec<&str> = lines
        .iter()
        .copied()
        .filter(|line| words(line).first() == Some(&"SIZE"))
        .collect();
    let [line] = sizes.as_slice() else {
        return Err(fail(
            STDCELL_LEF_FILE,
            format!("{owner} needs exactly one SIZE, found {}", sizes.len()),
        ));
    };
    let garbled = || {
        fail(
            STDCELL_LEF_FILE,
            format!("{owner} has a garbled SIZE: {}", line.trim()),
        )
    };
    let fields = words(line);
    let ["SIZE", width, "BY", height, ";"] = fields.as_slice() else {
        return Err(garbled());
    };
    Ok((
        decimal_nm(width).ok_or_else(garbled)?,
        decimal_nm(height).ok_or_else(garbled)?,
    ))
}

// RECT x1 y1 x2 y2 ; in nm, with the text of the line up to the semicolon
fn lef_rect(line: &str, file: &str, owner: &str) -> Result<([i64; 4], String), RulesError> {
    let line = line.trim();
    let garbled = || fail(file, format!("{owner} has a garbled RECT: {line}"));
    let fields = words(line);
    let ["RECT", x1, y1, x2, y2, ";"] = fields.as_slice() else {
        return Err(garbled());
    };
    let corners = [x1, y1, x2, y2].map(|field| decimal_nm(field));
    let [Some(x1), Some(y1), Some(x2), Some(y2)] = corners else {
        return Err(garbled());
    };
    Ok(([x1, y1, x2, y2], fields[..5].join(" ")))
}

// STDCELL LEF
pub(crate) fn read_template(kit_root: &Path) -> Result<BTreeMap<String, RuleEntry>, RulesError> {
    let text = read(kit_root, STDCELL_LEF_FILE)?;
    let lines: Vec<&str> = text.lines().collect();

    let site = lef_block(&lines, STDCELL_LEF_FILE, "SITE", SITE)?;
    let (site_width, row_height) = lef_size(&site, &format!("SITE {SITE}"))?;

    let cell = lef_block(&lines, STDCELL_LEF_FILE, "MACRO", RAIL_CELL)?;
    let (cell_width, _) = lef_size(&cell, &format!("MACRO {RAIL_CELL}"))?;
    let pin = lef_block(&cell, STDCELL_LEF_FILE, "PIN", RAIL_PIN)?;

    // rail across the cell, centered on the row edge
    let owner = format!("MACRO {RAIL_CELL} PIN {RAIL_PIN}");
    let mut rails = Vec::new();
    for line in pin {
        if words(line).first() != Some(&"RECT") {
            continue;
        }
        let ([x1, y1, x2, y2], rect) = lef_rect(line, STDCELL_LEF_FILE, &owner)?;
        if x1 == 0 && x2 == cell_width && y1 + y2 == 2 * row_height && y2 > y1 {
            rails.push((y2 - y1, rect));
        }
    }
    let (rail_width, rect) = match rails.as_slice() {
        [rail] => rail.clone(),
        [] => {
            return Err(fail(
                STDCELL_LEF_FILE,
                format!("{owner} has no RECT across the cell on the row edge"),
            ))
        }
        _ => {
            return Err(fail(
                STDCELL_LEF_FILE,
                format!(
                    "{owner} has {} RECTs across the cell on the row edge",
                    rails.len()
                ),
            ))
        }
    };

    // narrowest signal pin: the inverter's output bar
    let pin_owner = format!("MACRO {RAIL_CELL} PIN {PIN_PIN}");
    let output = lef_block(&cell, STDCELL_LEF_FILE, "PIN", PIN_PIN)?;
    let bars: Vec<&str> = output
        .iter()
        .copied()
        .filter(|line| words(line).first() == Some(&"RECT"))
        .collect();
    let [bar] = bars.as_slice() else {
        return Err(fail(
            STDCELL_LEF_FILE,
            format!("{pin_owner} has {} RECTs, not one", bars.len()),
        ));
    };
    let ([x1, y1, x2, y2], bar_rect) = lef_rect(bar, STDCELL_LEF_FILE, &pin_owner)?;
    let pin_width = (x2 - x1).min(y2 - y1);
    if pin_width <= 0 {
        return Err(fail(
            STDCELL_LEF_FILE,
            format!("{pin_owner} has an empty RECT: {bar_rect}"),
        ));
    }

    let mut template = BTreeMap::new();
    template.insert(
        "pin.width".to_string(),
        entry(
            um(pin_width),
            STDCELL_LEF_FILE,
            &format!("{pin_owner} {bar_rect}"),
        )?,
    );
    template.insert(
        "site.width".to_string(),
        entry(
            um(site_width),
            STDCELL_LEF_FILE,
            &format!("SITE {SITE} SIZE"),
        )?,
    );
    template.insert(
        "row.height".to_string(),
        entry(
            um(row_height),
            STDCELL_LEF_FILE,
            &format!("SITE {SITE} SIZE BY"),
        )?,
    );
    template.insert(
        "rail.width".to_string(),
        entry(um(rail_width), STDCELL_LEF_FILE, &format!("{owner} {rect}"))?,
    );
    Ok(template)
}

fn um(nm: i64) -> f64 {
    nm as f64 / 1000.0
}

// TECH LEF VIA1 PAD
pub(crate) fn read_via_pad(kit_root: &Path) -> Result<BTreeMap<String, RuleEntry>, RulesError> {
    via_pad(&read(kit_root, TECH_LEF_FILE)?)
}

// The pad is the one RECT between LAYER Metal1 and the next LAYER of the
// via. Its longer side is via1.pad.long, whichever axis it lies on.
pub(crate) fn via_pad(text: &str) -> Result<BTreeMap<String, RuleEntry>, RulesError> {
    let lines: Vec<&str> = text.lines().collect();
    let via = lef_block(&lines, TECH_LEF_FILE, "Via", PAD_VIA)?;
    let owner = format!("Via {PAD_VIA} LAYER {PAD_LAYER}");

    let is_layer = |line: &str| {
        words(line)
            .first()
            .is_some_and(|word| word.eq_ignore_ascii_case("LAYER"))
    };
    let starts: Vec<usize> = (0..via.len())
        .filter(|&at| words(via[at]) == ["LAYER", PAD_LAYER, ";"])
        .collect();
    let start = match starts.as_slice() {
        [start] => *start,
        [] => return Err(fail(TECH_LEF_FILE, format!("{owner} is missing"))),
        _ => {
            return Err(fail(
                TECH_LEF_FILE,
                format!("{owner} appears {} times", starts.len()),
            ))
        }
    };
    let rects: Vec<&str> = via[start + 1..]
        .iter()
        .copied()
        .take_while(|line| !is_layer(line))
        .filter(|line| words(line).first() == Some(&"RECT"))
        .collect();
    let line = match rects.as_slice() {
        [line] => *line,
        [] => return Err(fail(TECH_LEF_FILE, format!("{owner} has no RECT"))),
        _ => {
            return Err(fail(
                TECH_LEF_FILE,
                format!("{owner} has {} RECTs", rects.len()),
            ))
        }
    };

    let ([x1, y1, x2, y2], rect) = lef_rect(line, TECH_LEF_FILE, &owner)?;
    if x2 <= x1 || y2 <= y1 {
        return Err(fail(
            TECH_LEF_FILE,
            format!("{owner} has an empty RECT: {}", line.trim()),
        ));
    }
    let (width, height) = (x2 - x1, y2 - y1);
    let key = format!("{owner} {rect}");
    let [long_name, short_name] = PAD_NAMES;
    let mut pad = BTreeMap::new();
    pad.insert(
        long_name.to_string(),
        entry(um(width.max(height)), TECH_LEF_FILE, &key)?,
    );
    pad.insert(
        short_name.to_string(),
        entry(um(width.min(height)), TECH_LEF_FILE, &key)?,
    );
    Ok(pad)
}
