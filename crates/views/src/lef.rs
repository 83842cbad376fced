use std::collections::BTreeMap;
use std::io::Write;
use std::panic::{catch_unwind, AssertUnwindSafe};
use std::path::PathBuf;
use std::sync::atomic::{AtomicU64, Ordering};

use geom::{AntennaArea, Cell, LayerKind, Rect};
use lef21::{
    LefDecimal, LefError, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro,
    LefMacroClass, LefPin, LefPinDirection, LefPinShape, LefPinUse, LefPoint, LefPort, LefShape,
    LefSite, LefSiteClass, LefSymmetry, Unsupported,
};

use crate::ViewsError;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    OutputTristate,
    Inout,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct PinSpec {
    pub name: String,
    pub direction: Direction,
    pub use_: PinUse,
}

impl PinSpec {
    pub fn new(name: &str, direction: Direction, use_: PinUse) -> PinSpec {
        PinSpec {
            name: name.to_string(),
            direction,
            use_,
        }
    }
}

/// Placement site, sizes in nm.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct SiteSpec {
    pub name: String,
    pub width: i64,
    pub height: i64,
}

impl SiteSpec {
    pub fn new(name: &str, width: i64, height: i64) -> SiteSpec {
        SiteSpec {
            name: name.to_string(),
            width,
            height,
        }
    }
}

/// LEF of one CORE macro. Metal1 shapes on a listed pin's net form its port, and
/// every other Metal1 and Metal2 shape is an obstruction. Each signal pin carries the
/// gate and diffusion area that `antenna` gives for its net.
pub fn cell_lef(
    cell: &Cell,
    pins: &[PinSpec],
    antenna: &BTreeMap<String, AntennaArea>,
    site: &SiteSpec,
    command: &str,
) -> Result<String, ViewsError> {
    let fail = |message: String| Err(ViewsError(format!("{}: {message}", cell.name)));

    // OUTLINE AND SITE
    check_command(command)?;
    check_name("cell", &cell.name)?;
    check_site(&site.name, site.width, site.height)?;
    if cell.width <= 0 || cell.height <= 0 {
        return fail(format!(
            "size {} by {} nm is not above zero",
            cell.width, cell.height
        ));
    }
    if cell.width % site.width != 0 || cell.height % site.height != 0 {
        return fail(format!(
            "size {} by {} nm is not a whole number of {} sites ({} by {} nm)",
            cell.width, cell.height, site.name, site.width, site.height
        ));
    }

    // PIN LIST
    for (index, pin) in pins.iter().enumerate() {
        check_name("pin", &pin.name)?;
        if pins[..index].iter().any(|p| p.name == pin.name) {
            return fail(format!("pin {} is listed twice", pin.name));
        }
    }
    for label in cell
        .labels
        .iter()
        .filter(|l| l.layer == LayerKind::Metal1Text)
    {
        if !pins.iter().any(|p| p.name == label.text) {
            return fail(format!("Metal1 label {} is not a listed pin", label.text));
        }
    }

    // PORTS AND OBSTRUCTIONS
    let mut ports: Vec<Vec<Rect>> = vec![Vec::new(); pins.len()];
    let mut obs_metal1 = Vec::new();
    let mut obs_metal2 = Vec::new();
    for shape in &cell.shapes {
        if shape.layer != LayerKind::Metal1 && shape.layer != LayerKind::Metal2 {
            continue;
        }
        if shape.rect.is_empty() {
            return fail(format!("empty {:?} shape at {:?}", shape.layer, shape.rect));
        }
        let pin = match (shape.layer, shape.net.as_deref()) {
            (LayerKind::Metal1, Some(net)) => pins.iter().position(|p| p.name == net),
            _ => None,
        };
        match (pin, shape.layer) {
            (Some(index), _) => ports[index].push(shape.rect),
            (None, LayerKind::Metal1) => obs_metal1.push(shape.rect),
            (None, _) => obs_metal2.push(shape.rect),
        }
    }
    for (pin, rects) in pins.iter().zip(&ports) {
        if rects.is_empty() {
            return fail(format!("pin {} has no Metal1 shape on its net", pin.name));
        }
    }

    // ANTENNA
    let mut statements = Vec::new();
    for pin in pins.iter().filter(|p| p.use_ == PinUse::Signal) {
        let area = antenna.get(&pin.name).copied().unwrap_or_default();
        if area.gate_nm2 < 0 || area.diffusion_nm2 < 0 {
            return fail(format!("pin {} has a negative antenna area", pin.name));
        }
        let driven = matches!(pin.direction, Direction::Output | Direction::OutputTristate);
        if driven && area.diffusion_nm2 == 0 {
            return fail(format!("output {} has no diffusion area", pin.name));
        }
        if area.gate_nm2 == 0 && area.diffusion_nm2 == 0 {
            return fail(format!("pin {} has no gate or diffusion area", pin.name));
        }
        statements.push((pin.name.as_str(), area));
    }

    // MACRO
    let mut lef_pins = Vec::new();
    for (pin, rects) in pins.iter().zip(&ports) {
        lef_pins.push(LefPin {
            name: pin.name.clone(),
            ports: vec![LefPort {
                class: None,
                layers: vec![layer_geometries(LayerKind::Metal1, rects)],
            }],
            direction: Some(match pin.direction {
                Direction::Input => LefPinDirection::Input,
                Direction::Output => LefPinDirection::Output { tristate: false },
                Direction::OutputTristate => LefPinDirection::Output { tristate: true },
                Direction::Inout => LefPinDirection::Inout,
            }),
            use_: Some(match pin.use_ {
                PinUse::Signal => LefPinUse::Signal,
                PinUse::Power => LefPinUse::Power,
                PinUse::Ground => LefPinUse::Ground,
            }),
            shape: match pin.use_ {
                PinUse::Signal => None,
                PinUse::Power | PinUse::Ground => Some(LefPinShape::Abutment),
            },
            ..Default::default()
        });
    }
    let mut obs = Vec::new();
    if !obs_metal1.is_empty() {
        obs.push(layer_geometries(LayerKind::Metal1, &obs_metal1));
    }
    if !obs_metal2.is_empty() {
        obs.push(layer_geometries(LayerKind::Metal2, &obs_metal2));
    }
    let mac = LefMacro {
        name: cell.name.clone(),
        pins: lef_pins,
        obs,
        class: Some(LefMacroClass::Core { tp: None }),
        foreign: Some(LefForeign {
            cell_name: cell.name.clone(),
            pt: Some(point(0, 0)),
            orient: Unsupported,
        }),
        origin: Some(point(0, 0)),
        size: Some((um(cell.width), um(cell.height))),
        symmetry: Some(vec![LefSymmetry::X, LefSymmetry::Y]),
        site: Some(site.name.clone()),
        ..Default::default()
    };
    let mut library = header();
    library.macros.push(mac);

    // TEXT
    let written = library
        .to_string()
        .map_err(|e| lef_error("lef21 could not write the macro", e))?;
    let mut body = repair(
        &written,
        &[
            (
                &format!("MACRO {} ;", cell.name),
                &format!("MACRO {}", cell.name),
            ),
            ("    CLASS CORE  ;", "    CLASS CORE ;"),
        ],
    )?;
    for (pin, area) in &statements {
        body = insert_antenna(&body, pin, &antenna_lines(area))?;
    }
    let counts: Vec<(&str, usize)> = statements
        .iter()
        .map(|(pin, area)| {
            let count = usize::from(area.diffusion_nm2 > 0) + usize::from(area.gate_nm2 > 0);
            (*pin, count)
        })
        .collect();
    finish(&library, &body, command, &counts)
}

/// LEF of one CORE site with X and Y symmetry, sizes in nm.
pub fn site_lef(
    name: &str,
    width_nm: i64,
    height_nm: i64,
    command: &str,
) -> Result<String, ViewsError> {
    check_command(command)?;
    check_site(name, width_nm, height_nm)?;

    let mut library = header();
    library.sites.push(LefSite {
        name: name.to_string(),
        class: LefSiteClass::Core,
        size: (um(width_nm), um(height_nm)),
        symmetry: Some(vec![LefSymmetry::X, LefSymmetry::Y]),
        row_pattern: Unsupported,
    });

    let written = library
        .to_string()
        .map_err(|e| lef_error("lef21 could not write the site", e))?;
    let body = repair(
        &written,
        &[
            (&format!("SITE {name} ;"), &format!("SITE {name}")),
            ("    CLASS CORE;", "    CLASS CORE ;"),
            (&format!("END {name} ;"), &format!("END {name}")),
        ],
    )?;
    finish(&library, &body, command, &[])
}

/// Parses LEF text with lef21.
pub fn read_lef(text: &str) -> Result<LefLibrary, ViewsError> {
    let readable = drop_unread_statements(text)?;
    let file = ScratchFile::create(&readable)?;
    match catch_unwind(AssertUnwindSafe(|| LefLibrary::open(&file.path))) {
        Ok(Ok(library)) => Ok(library),
        Ok(Err(e)) => Err(lef_error("lef21 could not read the LEF", e)),
        Err(_) => Err(ViewsError(
            "lef21 panicked while reading the LEF".to_string(),
        )),
    }
}

/// A LEF length in um as whole nm. A length off the 1 nm grid is an error.
pub fn to_nm(value: &LefDecimal) -> Result<i64, ViewsError> {
    let exact = value.normalize();
    if exact.scale() > 3 {
        return Err(ViewsError(format!(
            "{value} um is not a whole number of nm"
        )));
    }
    let nm = exact.mantissa() * 10i128.pow(3 - exact.scale());
    i64::try_from(nm).map_err(|_| ViewsError(format!("{value} um is out of range")))
}

fn um(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn point(x: i64, y: i64) -> LefPoint {
    LefPoint::new(um(x), um(y))
}

fn layer_geometries(layer: LayerKind, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.table_name().to_string(),
        geometries: rects
            .iter()
            .map(|r| LefGeometry::Shape(LefShape::Rect(point(r.x0, r.y0), point(r.x1, r.y1))))
            .collect(),
        ..Default::default()
    }
}

fn header() -> LefLibrary {
    LefLibrary {
        version: Some(LefDecimal::new(58, 1)),
        bus_bit_chars: Some(('[', ']')),
        divider_char: Some('/'),
        ..Default::default()
    }
}

fn check_command(command: &str) -> Result<(), ViewsError> {
    if command.trim().is_empty() || command.contains(['\n', '\r']) {
        return Err(ViewsError(format!(
            "the generating command {command:?} must be one line of text"
        )));
    }
    Ok(())
}

// Anything that would split a LEF token or open a comment or string.
fn check_name(what: &str, name: &str) -> Result<(), ViewsError> {
    if name.is_empty()
        || name
            .chars()
            .any(|c| c.is_whitespace() || matches!(c, ';' | '#' | '"'))
    {
        return Err(ViewsError(format!(
            "{what} name {name:?} cannot be written to LEF"
        )));
    }
    Ok(())
}

fn check_site(name: &str, width: i64, height: i64) -> Result<(), ViewsError> {
    check_name("site", name)?;
    if width <= 0 || height <= 0 {
        return Err(ViewsError(format!(
            "site {name}: size {width} by {height} nm is not above zero"
        )));
    }
    Ok(())
}

fn lef_error(context: &str, error: LefError) -> ViewsError {
    let detail = match error {
        LefError::Parse {
            tp,
            token,
            line_num,
            ..
        } => format!("line {line_num}, token {token:?}: {tp:?}"),
        LefError::Lex {
            next_char, line, ..
        } => format!("line {line}: unexpected character {next_char:?}"),
        other => format!("{other:?}"),
    };
    ViewsError(format!("{context}: {detail}"))
}

// Each fix replaces exactly one whole line of the writer's output, after trailing
// blanks are trimmed. lef21 0.2 writes a semicolon after the SITE and MACRO names,
// after the END of a site and none before it in a site's CLASS, and both its own
// reader and OpenROAD reject that text. A line that is missing or repeated fails,
// so a changed lef21 cannot slip through.
fn repair(written: &str, fixes: &[(&str, &str)]) -> Result<String, ViewsError> {
    let mut lines: Vec<String> = written.lines().map(|l| l.trim_end().to_string()).collect();
    for (from, to) in fixes {
        let found: Vec<usize> = (0..lines.len()).filter(|&i| lines[i] == *from).collect();
        if found.len() != 1 {
            return Err(ViewsError(format!(
                "lef21 output holds the line {from:?} {} times, expected once",
                found.len()
            )));
        }
        lines[found[0]] = to.to_string();
    }
    while lines.last().is_some_and(|l| l.is_empty()) {
        lines.pop();
    }
    Ok(lines.join("\n") + "\n")
}

// Kit order: diffusion first, then the oxide model and the gate area under it.
fn antenna_lines(area: &AntennaArea) -> Vec<String> {
    let mut lines = Vec::new();
    if area.diffusion_nm2 > 0 {
        lines.push(format!(
            "        ANTENNADIFFAREA {} LAYER Metal1 ;",
            square_um(area.diffusion_nm2)
        ));
    }
    if area.gate_nm2 > 0 {
        lines.push("        ANTENNAMODEL OXIDE1 ;".to_string());
        lines.push(format!(
            "          ANTENNAGATEAREA {} LAYER Metal1 ;",
            square_um(area.gate_nm2)
        ));
    }
    lines
}

fn square_um(nm2: i64) -> LefDecimal {
    LefDecimal::new(nm2, 6).normalize()
}

// lef21 0.2 has no public way to build a pin's antenna areas, so they are put into
// the written text right after the pin's USE line. The PIN line must be found once and
// be followed by its DIRECTION and USE SIGNAL lines, or nothing is written.
fn insert_antenna(body: &str, pin: &str, lines: &[String]) -> Result<String, ViewsError> {
    let mut text: Vec<&str> = body.lines().collect();
    let header = format!("    PIN {pin}");
    let found: Vec<usize> = (0..text.len()).filter(|&i| text[i] == header).collect();
    if found.len() != 1 {
        return Err(ViewsError(format!(
            "lef21 output holds the line {header:?} {} times, expected once",
            found.len()
        )));
    }
    let at = found[0];
    let direction = text
        .get(at + 1)
        .is_some_and(|l| l.starts_with("        DIRECTION "));
    let use_signal = text.get(at + 2) == Some(&"        USE SIGNAL ;");
    if !direction || !use_signal {
        return Err(ViewsError(format!(
            "lef21 output has no DIRECTION and USE SIGNAL lines after {header:?}"
        )));
    }
    text.splice(at + 3..at + 3, lines.iter().map(String::as_str));
    Ok(text.join("\n") + "\n")
}

// Antenna areas are in the text only, so each pin's count of area statements is checked
// on the way back and then cleared before the rest is compared.
fn finish(
    library: &LefLibrary,
    body: &str,
    command: &str,
    antenna_counts: &[(&str, usize)],
) -> Result<String, ViewsError> {
    let text = format!("# Generated by {command}. Do not edit.\n{body}");
    let mut back = read_lef(&text)?;
    for pin in back.macros.iter_mut().flat_map(|m| m.pins.iter_mut()) {
        let expected = antenna_counts
            .iter()
            .find(|(name, _)| *name == pin.name)
            .map_or(0, |(_, count)| *count);
        if pin.antenna_attrs.len() != expected {
            return Err(ViewsError(format!(
                "pin {} reads back with {} antenna areas, expected {expected}",
                pin.name,
                pin.antenna_attrs.len()
            )));
        }
        pin.antenna_attrs.clear();
    }
    if back != *library {
        return Err(ViewsError(
            "the written LEF does not read back as the library it was written from".to_string(),
        ));
    }
    Ok(text)
}

// lef21 0.2 rejects PROPERTYDEFINITIONS, PROPERTY and NETEXPR, which the kit's LEF
// uses, and its ANTENNAMODEL leaves the semicolon unread. None of them carries
// geometry, so each such one-line statement is blanked before parsing. Line numbers
// are kept for error messages.
fn drop_unread_statements(text: &str) -> Result<String, ViewsError> {
    let mut out = String::with_capacity(text.len());
    let mut in_definitions = false;
    for (index, line) in text.lines().enumerate() {
        let words: Vec<String> = line
            .split_whitespace()
            .take(2)
            .map(|w| w.to_ascii_uppercase())
            .collect();
        let first = words.first().map(String::as_str);
        let second = words.get(1).map(String::as_str);
        let keep = match first {
            Some("PROPERTYDEFINITIONS") if !in_definitions => {
                in_definitions = true;
                false
            }
            Some("END") if in_definitions && second == Some("PROPERTYDEFINITIONS") => {
                in_definitions = false;
                false
            }
            _ if in_definitions => false,
            Some("PROPERTY" | "NETEXPR" | "ANTENNAMODEL") => {
                if !line.trim_end().ends_with(';') {
                    return Err(ViewsError(format!(
                        "line {}: {} statement does not end on its own line",
                        index + 1,
                        words[0]
                    )));
                }
                false
            }
            _ => true,
        };
        if keep {
            out.push_str(line);
        }
        out.push('\n');
    }
    if in_definitions {
        return Err(ViewsError(
            "PROPERTYDEFINITIONS has no END PROPERTYDEFINITIONS".to_string(),
        ));
    }
    Ok(out)
}

// lef21 0.2 parses only from a file, so the text goes through a scratch file that
// is removed on drop.
struct ScratchFile {
    path: PathBuf,
}

impl ScratchFile {
    fn create(text: &str) -> Result<ScratchFile, ViewsError> {
        static COUNT: AtomicU64 = AtomicU64::new(0);
        let path = std::env::temp_dir().join(format!(
            "views-lef-{}-{}.lef",
            std::process::id(),
            COUNT.fetch_add(1, Ordering::Relaxed)
        ));
        let mut file = std::fs::OpenOptions::new()
            .write(true)
            .create_new(true)
            .open(&path)
            .map_err(|e| ViewsError(format!("cannot create {}: {e}", path.display())))?;
        let scratch = ScratchFile { path };
        file.write_all(text.as_bytes())
            .map_err(|e| ViewsError(format!("cannot write {}: {e}", scratch.path.display())))?;
        Ok(scratch)
    }
}

impl Drop for ScratchFile {
    fn drop(&mut self) {
        let _ = std::fs::remove_file(&self.path);
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SITE_WIDTH: i64 = 480;
    const SITE_HEIGHT: i64 = 7560;

    fn site() -> SiteSpec {
        SiteSpec::new("IxbankSite2H", SITE_WIDTH, SITE_HEIGHT)
    }

    fn pins() -> Vec<PinSpec> {
        vec![
            PinSpec::new("A", Direction::Input, PinUse::Signal),
            PinSpec::new("Z", Direction::OutputTristate, PinUse::Signal),
            PinSpec::new("VDD", Direction::Inout, PinUse::Power),
            PinSpec::new("VSS", Direction::Inout, PinUse::Ground),
        ]
    }

    fn area(gate_nm2: i64, diffusion_nm2: i64) -> AntennaArea {
        AntennaArea {
            gate_nm2,
            diffusion_nm2,
        }
    }

    // Supplies and the inner net n1 carry areas that must never be written.
    fn antenna() -> BTreeMap<String, AntennaArea> {
        BTreeMap::from([
            ("A".to_string(), area(241_800, 0)),
            ("Z".to_string(), area(0, 706_800)),
            ("n1".to_string(), area(83_200, 217_600)),
            ("VDD".to_string(), area(0, 448_000)),
            ("VSS".to_string(), area(0, 296_000)),
        ])
    }

    fn sample() -> Cell {
        let mut c = Cell::new("ix_test", 960, 7560);
        c.add_net(LayerKind::Metal1, Rect::new(0, -220, 960, 220), "VSS");
        c.add_net(LayerKind::Metal1, Rect::new(0, 3560, 960, 4000), "VDD");
        c.add_net(LayerKind::Metal1, Rect::new(0, 7340, 960, 7780), "VSS");
        c.add_net(LayerKind::Metal1, Rect::new(155, 1370, 395, 1850), "A");
        c.add_net(LayerKind::Metal1, Rect::new(635, 5000, 805, 5965), "Z");
        c.add_net(LayerKind::Metal1, Rect::new(600, 1000, 805, 1160), "Z");
        c.add_net(LayerKind::Metal1, Rect::new(480, 2200, 640, 2900), "n1");
        c.add(LayerKind::Metal1, Rect::new(100, 6000, 300, 6200));
        c.add_net(LayerKind::Metal2, Rect::new(0, 2400, 960, 2600), "A");
        c.add(LayerKind::Metal2, Rect::new(200, 4500, 400, 6500));
        c.add(LayerKind::Via1, Rect::new(185, 2405, 375, 2595));
        c.add(LayerKind::Activ, Rect::new(0, -150, 960, 150));
        c.add(LayerKind::Metal1Pin, Rect::new(155, 1370, 395, 1850));
        c.label(LayerKind::Metal1Text, "A", 275, 1610);
        c
    }

    fn nm_rect(geometry: &LefGeometry) -> Rect {
        match geometry {
            LefGeometry::Shape(LefShape::Rect(a, b)) => Rect::new(
                to_nm(&a.x).unwrap(),
                to_nm(&a.y).unwrap(),
                to_nm(&b.x).unwrap(),
                to_nm(&b.y).unwrap(),
            ),
            other => panic!("not a rectangle: {other:?}"),
        }
    }

    fn rects_on(layers: &[LefLayerGeometries], name: &str) -> Vec<Rect> {
        layers
            .iter()
            .filter(|l| l.layer_name == name)
            .flat_map(|l| l.geometries.iter().map(nm_rect))
            .collect()
    }

    fn written(cell: &Cell) -> LefLibrary {
        read_lef(&cell_lef(cell, &pins(), &antenna(), &site(), "ixbank lef").unwrap()).unwrap()
    }

    #[test]
    fn round_trip_keeps_pins_rects_and_outline() {
        let cell = sample();
        let text = cell_lef(&cell, &pins(), &antenna(), &site(), "ixbank lef").unwrap();
        assert_eq!(
            text.lines().next(),
            Some("# Generated by ixbank lef. Do not edit.")
        );

        let library = read_lef(&text).unwrap();
        assert_eq!(library.macros.len(), 1);
        let mac = &library.macros[0];
        assert_eq!(mac.name, "ix_test");
        assert_eq!(mac.class, Some(LefMacroClass::Core { tp: None }));
        assert_eq!(mac.site.as_deref(), Some("IxbankSite2H"));
        assert_eq!(mac.symmetry, Some(vec![LefSymmetry::X, LefSymmetry::Y]));
        let size = mac.size.as_ref().unwrap();
        assert_eq!(
            (to_nm(&size.0).unwrap(), to_nm(&size.1).unwrap()),
            (960, 7560)
        );
        assert_eq!(mac.foreign.as_ref().unwrap().cell_name, "ix_test");

        let names: Vec<&str> = mac.pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, ["A", "Z", "VDD", "VSS"]);
        assert_eq!(mac.pins[0].direction, Some(LefPinDirection::Input));
        assert_eq!(
            mac.pins[1].direction,
            Some(LefPinDirection::Output { tristate: true })
        );
        assert_eq!(mac.pins[2].use_, Some(LefPinUse::Power));
        assert_eq!(mac.pins[3].use_, Some(LefPinUse::Ground));
        assert_eq!(mac.pins[3].shape, Some(LefPinShape::Abutment));
        assert_eq!(mac.pins[0].shape, None);

        for pin in &mac.pins {
            assert_eq!(pin.ports.len(), 1);
            let expected: Vec<Rect> = cell
                .on(LayerKind::Metal1)
                .filter(|s| s.net.as_deref() == Some(pin.name.as_str()))
                .map(|s| s.rect)
                .collect();
            assert_eq!(
                rects_on(&pin.ports[0].layers, "Metal1"),
                expected,
                "pin {}",
                pin.name
            );
            assert!(pin.ports[0].layers.iter().all(|l| l.layer_name == "Metal1"));
        }
        assert_eq!(
            rects_on(&mac.pins[3].ports[0].layers, "Metal1"),
            [Rect::new(0, -220, 960, 220), Rect::new(0, 7340, 960, 7780)]
        );
    }

    #[test]
    fn obstructions_hold_inner_metal1_and_all_metal2() {
        let library = written(&sample());
        let mac = &library.macros[0];
        assert_eq!(
            rects_on(&mac.obs, "Metal1"),
            [
                Rect::new(480, 2200, 640, 2900),
                Rect::new(100, 6000, 300, 6200)
            ]
        );
        assert_eq!(
            rects_on(&mac.obs, "Metal2"),
            [
                Rect::new(0, 2400, 960, 2600),
                Rect::new(200, 4500, 400, 6500)
            ]
        );
        assert!(mac
            .obs
            .iter()
            .all(|l| l.layer_name == "Metal1" || l.layer_name == "Metal2"));

        let pin_rects: Vec<Rect> = sample()
            .on(LayerKind::Metal1)
            .filter(|s| {
                pins()
                    .iter()
                    .any(|p| Some(p.name.as_str()) == s.net.as_deref())
            })
            .map(|s| s.rect)
            .collect();
        for rect in rects_on(&mac.obs, "Metal1") {
            assert!(!pin_rects.contains(&rect), "pin shape {rect:?} in OBS");
        }
    }

    #[test]
    fn no_cut_front_end_or_pin_layers() {
        let text = cell_lef(&sample(), &pins(), &antenna(), &site(), "ixbank lef").unwrap();
        for line in text.lines().filter(|l| l.trim_start().starts_with("LAYER")) {
            assert!(
                line.trim() == "LAYER Metal1 ;" || line.trim() == "LAYER Metal2 ;",
                "{line}"
            );
        }
    }

    #[test]
    fn text_of_a_small_cell() {
        let mut cell = Cell::new("ix_small", 480, 7560);
        cell.add_net(LayerKind::Metal1, Rect::new(0, -220, 480, 220), "VSS");
        cell.add_net(LayerKind::Metal1, Rect::new(105, 1000, 375, 1485), "Z");
        cell.add(LayerKind::Metal2, Rect::new(5, 2000, 200, 2200));
        let pins = [
            PinSpec::new("Z", Direction::OutputTristate, PinUse::Signal),
            PinSpec::new("VSS", Direction::Inout, PinUse::Ground),
        ];
        let text = cell_lef(&cell, &pins, &antenna(), &site(), "ixbank lef").unwrap();
        let expected = "\
# Generated by ixbank lef. Do not edit.
VERSION 5.8 ;
BUSBITCHARS \"[]\" ;
DIVIDERCHAR \"/\" ;
MACRO ix_small
    CLASS CORE ;
    FOREIGN ix_small 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.48 BY 7.56 ;
    SYMMETRY X Y ;
    SITE IxbankSite2H ;
    PIN Z
        DIRECTION OUTPUT TRISTATE ;
        USE SIGNAL ;
        ANTENNADIFFAREA 0.7068 LAYER Metal1 ;
        PORT
            LAYER Metal1 ;
                RECT 0.105 1 0.375 1.485 ;
        END
    END Z
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 0.48 0.22 ;
        END
    END VSS
    OBS
        LAYER Metal2 ;
            RECT 0.005 2 0.2 2.2 ;
    END
END ix_small
END LIBRARY
";
        assert_eq!(text, expected);
    }

    // ANTENNA AREAS
    fn pin_block<'a>(text: &'a str, pin: &str) -> Vec<&'a str> {
        let header = format!("    PIN {pin}");
        text.lines()
            .skip_while(|l| *l != header)
            .skip(1)
            .take_while(|l| l.trim() != "PORT")
            .collect()
    }

    fn antenna_for(pin: &str, area: AntennaArea, direction: Direction) -> Vec<String> {
        let mut cell = sample();
        cell.add_net(LayerKind::Metal1, Rect::new(100, 3000, 340, 3300), pin);
        let mut list = pins();
        list.push(PinSpec::new(pin, direction, PinUse::Signal));
        let mut areas = antenna();
        areas.insert(pin.to_string(), area);
        let text = cell_lef(&cell, &list, &areas, &site(), "ixbank lef").unwrap();
        pin_block(&text, pin)
            .into_iter()
            .map(str::to_string)
            .collect()
    }

    #[test]
    fn antenna_statements_in_the_kit_form() {
        let text = cell_lef(&sample(), &pins(), &antenna(), &site(), "ixbank lef").unwrap();
        assert_eq!(
            pin_block(&text, "A"),
            [
                "        DIRECTION INPUT ;",
                "        USE SIGNAL ;",
                "        ANTENNAMODEL OXIDE1 ;",
                "          ANTENNAGATEAREA 0.2418 LAYER Metal1 ;",
            ]
        );
        assert_eq!(
            pin_block(&text, "Z"),
            [
                "        DIRECTION OUTPUT TRISTATE ;",
                "        USE SIGNAL ;",
                "        ANTENNADIFFAREA 0.7068 LAYER Metal1 ;",
            ]
        );
        for pin in ["VDD", "VSS"] {
            assert!(
                pin_block(&text, pin).iter().all(|l| !l.contains("ANTENNA")),
                "{pin}"
            );
        }
        assert_eq!(text.matches("ANTENNA").count(), 3);
    }

    #[test]
    fn input_with_diffusion_gets_both_areas_diffusion_first() {
        assert_eq!(
            antenna_for("D", area(83_200, 217_600), Direction::Input)[2..],
            [
                "        ANTENNADIFFAREA 0.2176 LAYER Metal1 ;",
                "        ANTENNAMODEL OXIDE1 ;",
                "          ANTENNAGATEAREA 0.0832 LAYER Metal1 ;",
            ]
        );
        assert_eq!(
            antenna_for("D", area(0, 217_600), Direction::Input)[2..],
            ["        ANTENNADIFFAREA 0.2176 LAYER Metal1 ;"]
        );
        assert_eq!(
            antenna_for("Q", area(1, 999_999), Direction::Output)[2..],
            [
                "        ANTENNADIFFAREA 0.999999 LAYER Metal1 ;",
                "        ANTENNAMODEL OXIDE1 ;",
                "          ANTENNAGATEAREA 0.000001 LAYER Metal1 ;",
            ]
        );
    }

    #[test]
    fn signal_pin_without_area_fails() {
        let mut areas = antenna();
        areas.remove("A");
        let error = cell_lef(&sample(), &pins(), &areas, &site(), "ixbank lef").unwrap_err();
        assert!(
            error.0.contains("pin A has no gate or diffusion area"),
            "{error}"
        );

        let mut areas = antenna();
        areas.insert("A".to_string(), area(0, 0));
        assert!(cell_lef(&sample(), &pins(), &areas, &site(), "ixbank lef").is_err());

        let mut areas = antenna();
        areas.insert("Z".to_string(), area(83_200, 0));
        let error = cell_lef(&sample(), &pins(), &areas, &site(), "ixbank lef").unwrap_err();
        assert!(
            error.0.contains("output Z has no diffusion area"),
            "{error}"
        );

        let mut areas = antenna();
        areas.insert("A".to_string(), area(241_800, -1));
        assert!(cell_lef(&sample(), &pins(), &areas, &site(), "ixbank lef").is_err());
    }

    #[test]
    fn supplies_need_no_area() {
        let mut areas = antenna();
        areas.remove("VDD");
        areas.remove("VSS");
        let text = cell_lef(&sample(), &pins(), &areas, &site(), "ixbank lef").unwrap();
        assert_eq!(text.matches("ANTENNA").count(), 3);
    }

    #[test]
    fn antenna_lines_read_back_into_their_pins() {
        let library = written(&sample());
        let pin = |name: &str| {
            library.macros[0]
                .pins
                .iter()
                .find(|p| p.name == name)
                .unwrap()
                .antenna_attrs
                .len()
        };
        assert_eq!((pin("A"), pin("Z"), pin("VDD"), pin("VSS")), (1, 1, 0, 0));
    }

    #[test]
    fn antenna_insertion_needs_its_anchor() {
        let lines = vec!["        ANTENNADIFFAREA 0.1 LAYER Metal1 ;".to_string()];
        let good = "    PIN Z\n        DIRECTION OUTPUT ;\n        USE SIGNAL ;\n        PORT\n";
        assert_eq!(
            insert_antenna(good, "Z", &lines).unwrap(),
            "    PIN Z\n        DIRECTION OUTPUT ;\n        USE SIGNAL ;\n        ANTENNADIFFAREA 0.1 LAYER Metal1 ;\n        PORT\n"
        );
        assert!(insert_antenna(good, "A", &lines).is_err());
        assert!(insert_antenna(&good.repeat(2), "Z", &lines).is_err());
        assert!(insert_antenna(&good.replace("        USE SIGNAL ;\n", ""), "Z", &lines).is_err());
        assert!(insert_antenna(&good.replace("USE SIGNAL", "USE POWER"), "Z", &lines).is_err());
        assert!(insert_antenna(
            &good.replace("        DIRECTION OUTPUT ;\n", ""),
            "Z",
            &lines
        )
        .is_err());
    }

    #[test]
    fn read_back_with_wrong_antenna_count_fails() {
        let text = cell_lef(&sample(), &pins(), &antenna(), &site(), "ixbank lef").unwrap();
        let body = text.split_once('\n').unwrap().1;
        let library = read_lef(&text).unwrap();
        let mut clean = library.clone();
        for pin in clean.macros[0].pins.iter_mut() {
            pin.antenna_attrs.clear();
        }
        assert!(finish(&clean, body, "ixbank lef", &[("A", 1), ("Z", 1)]).is_ok());
        assert!(finish(&clean, body, "ixbank lef", &[("A", 1)]).is_err());
        assert!(finish(&clean, body, "ixbank lef", &[("A", 2), ("Z", 1)]).is_err());
        assert!(finish(&clean, body, "ixbank lef", &[("A", 0), ("Z", 1)]).is_err());
    }

    #[test]
    fn listed_pin_without_shape_fails() {
        let mut list = pins();
        list.push(PinSpec::new("RE", Direction::Input, PinUse::Signal));
        let error = cell_lef(&sample(), &list, &antenna(), &site(), "ixbank lef").unwrap_err();
        assert!(error.0.contains("pin RE has no Metal1 shape"), "{error}");
    }

    #[test]
    fn pin_only_on_metal2_fails() {
        let mut cell = sample();
        cell.add_net(LayerKind::Metal2, Rect::new(0, 3000, 400, 3200), "WE");
        let mut list = pins();
        list.push(PinSpec::new("WE", Direction::Input, PinUse::Signal));
        assert!(cell_lef(&cell, &list, &antenna(), &site(), "ixbank lef").is_err());
    }

    #[test]
    fn pin_listed_twice_fails() {
        let mut list = pins();
        list.push(PinSpec::new("A", Direction::Input, PinUse::Signal));
        assert!(cell_lef(&sample(), &list, &antenna(), &site(), "ixbank lef").is_err());
    }

    #[test]
    fn labelled_pin_missing_from_the_list_fails() {
        let mut cell = sample();
        cell.label(LayerKind::Metal1Text, "n1", 560, 2500);
        let error = cell_lef(&cell, &pins(), &antenna(), &site(), "ixbank lef").unwrap_err();
        assert!(error.0.contains("label n1"), "{error}");
    }

    #[test]
    fn unlisted_net_goes_to_obstructions() {
        let mut cell = sample();
        cell.labels.clear();
        let list: Vec<PinSpec> = pins().into_iter().filter(|p| p.name != "A").collect();
        let library =
            read_lef(&cell_lef(&cell, &list, &antenna(), &site(), "ixbank lef").unwrap()).unwrap();
        assert!(
            rects_on(&library.macros[0].obs, "Metal1").contains(&Rect::new(155, 1370, 395, 1850))
        );
    }

    #[test]
    fn width_must_be_whole_sites() {
        let mut cell = sample();
        cell.width = SITE_WIDTH + 5;
        assert!(cell_lef(&cell, &pins(), &antenna(), &site(), "ixbank lef").is_err());
        cell.width = 3 * SITE_WIDTH;
        assert!(cell_lef(&cell, &pins(), &antenna(), &site(), "ixbank lef").is_ok());
        cell.width = 3 * SITE_WIDTH - 5;
        assert!(cell_lef(&cell, &pins(), &antenna(), &site(), "ixbank lef").is_err());
    }

    #[test]
    fn height_must_be_whole_sites() {
        let mut cell = sample();
        cell.height = SITE_HEIGHT + 5;
        assert!(cell_lef(&cell, &pins(), &antenna(), &site(), "ixbank lef").is_err());
        cell.height = SITE_HEIGHT - 5;
        assert!(cell_lef(&cell, &pins(), &antenna(), &site(), "ixbank lef").is_err());
    }

    #[test]
    fn zero_size_cell_and_site_fail() {
        let mut cell = sample();
        cell.width = 0;
        assert!(cell_lef(&cell, &pins(), &antenna(), &site(), "ixbank lef").is_err());
        let mut cell = sample();
        cell.height = 0;
        assert!(cell_lef(&cell, &pins(), &antenna(), &site(), "ixbank lef").is_err());
        let mut cell = sample();
        cell.width = -SITE_WIDTH;
        assert!(cell_lef(&cell, &pins(), &antenna(), &site(), "ixbank lef").is_err());
        assert!(cell_lef(
            &sample(),
            &pins(),
            &antenna(),
            &SiteSpec::new("S", 0, SITE_HEIGHT),
            "ixbank lef"
        )
        .is_err());
        assert!(site_lef("S", 0, SITE_HEIGHT, "ixbank lef").is_err());
        assert!(site_lef("S", SITE_WIDTH, -1, "ixbank lef").is_err());
    }

    #[test]
    fn empty_metal_shape_fails() {
        let mut cell = sample();
        cell.add(LayerKind::Metal2, Rect::new(100, 100, 100, 400));
        assert!(cell_lef(&cell, &pins(), &antenna(), &site(), "ixbank lef").is_err());
    }

    #[test]
    fn command_and_names_must_fit_one_line() {
        assert!(cell_lef(&sample(), &pins(), &antenna(), &site(), "").is_err());
        assert!(cell_lef(&sample(), &pins(), &antenna(), &site(), "ixbank\nlef").is_err());
        assert!(site_lef("IxbankSite2H", 480, 7560, " ").is_err());
        let mut cell = sample();
        cell.name = "ix test".to_string();
        assert!(cell_lef(&cell, &pins(), &antenna(), &site(), "ixbank lef").is_err());
        let list = vec![PinSpec::new("A;", Direction::Input, PinUse::Signal)];
        assert!(cell_lef(&sample(), &list, &antenna(), &site(), "ixbank lef").is_err());
        assert!(site_lef("Ixbank#Site", 480, 7560, "ixbank lef").is_err());
    }

    #[test]
    fn site_reads_back_with_its_size() {
        let text = site_lef("IxbankSite2H", 480, 7560, "ixbank lef").unwrap();
        assert_eq!(
            text.lines().next(),
            Some("# Generated by ixbank lef. Do not edit.")
        );
        assert!(text.contains("\nSITE IxbankSite2H\n"));
        assert!(text.contains("\n    CLASS CORE ;\n"));
        assert!(text.contains("\nEND IxbankSite2H\n"));
        let library = read_lef(&text).unwrap();
        assert!(library.macros.is_empty());
        assert_eq!(library.sites.len(), 1);
        let site = &library.sites[0];
        assert_eq!(site.name, "IxbankSite2H");
        assert_eq!(site.class, LefSiteClass::Core);
        assert_eq!(
            (to_nm(&site.size.0).unwrap(), to_nm(&site.size.1).unwrap()),
            (480, 7560)
        );
        assert_eq!(site.symmetry, Some(vec![LefSymmetry::X, LefSymmetry::Y]));
    }

    #[test]
    fn garbled_text_fails() {
        let good = site_lef("IxbankSite2H", 480, 7560, "ixbank lef").unwrap();
        assert!(read_lef(&good).is_ok());
        assert!(read_lef("").is_err());
        assert!(read_lef("this is not LEF").is_err());
        assert!(read_lef(&good.replace("END LIBRARY\n", "")).is_err());
        assert!(read_lef(&good.replace("SIZE 0.48 BY 7.56 ;", "SIZE 0.48 7.56 ;")).is_err());
        assert!(read_lef(&good.replace("SIZE 0.48 BY", "SIZE 0.4.8 BY")).is_err());
        assert!(read_lef(&good.replace("END IxbankSite2H", "END OtherSite")).is_err());
        let cell = cell_lef(&sample(), &pins(), &antenna(), &site(), "ixbank lef").unwrap();
        assert!(
            read_lef(&cell.replace("RECT 0 -0.22 0.96 0.22 ;", "RECT 0 -0.22 0.96 ;")).is_err()
        );
        assert!(read_lef(&cell.replace("    END A", "    END B")).is_err());
    }

    #[test]
    fn unread_statements_are_blanked_only_when_whole() {
        let good = site_lef("IxbankSite2H", 480, 7560, "ixbank lef").unwrap();
        let with_definitions = good.replace(
            "SITE IxbankSite2H\n",
            "PROPERTYDEFINITIONS\n  MACRO Kind STRING ;\nEND PROPERTYDEFINITIONS\nSITE IxbankSite2H\n",
        );
        assert_eq!(
            read_lef(&with_definitions).unwrap(),
            read_lef(&good).unwrap()
        );
        let open_definitions = good.replace(
            "SITE IxbankSite2H\n",
            "PROPERTYDEFINITIONS\nSITE IxbankSite2H\n",
        );
        assert!(read_lef(&open_definitions).is_err());

        let cell = cell_lef(&sample(), &pins(), &antenna(), &site(), "ixbank lef").unwrap();
        let with_extras = cell
            .replace(
                "SHAPE ABUTMENT ;\n",
                "SHAPE ABUTMENT ;\n        NETEXPR \"VDD VDD!\" ;\n",
            )
            .replace(
                "USE SIGNAL ;\n",
                "USE SIGNAL ;\n        ANTENNAMODEL OXIDE1 ;\n",
            )
            .replace(
                "END ix_test\n",
                "    PROPERTY CatenaDesignType \"deviceLevel\" ;\nEND ix_test\n",
            );
        assert!(with_extras.contains("NETEXPR") && with_extras.contains("ANTENNAMODEL"));
        assert_eq!(read_lef(&with_extras).unwrap(), read_lef(&cell).unwrap());
        let split_netexpr = cell.replace("SHAPE ABUTMENT ;\n", "NETEXPR \"VDD VDD!\"\n ;\n");
        assert!(read_lef(&split_netexpr).is_err());
    }

    #[test]
    fn nm_conversion_is_exact() {
        assert_eq!(to_nm(&um(-220)).unwrap(), -220);
        assert_eq!(to_nm(&um(7560)).unwrap(), 7560);
        assert_eq!(to_nm(&LefDecimal::new(4810, 4)).unwrap(), 481);
        assert!(to_nm(&LefDecimal::new(48051, 5)).is_err());
        assert!(to_nm(&LefDecimal::new(1, 4)).is_err());
        assert_eq!(um(480).to_string(), "0.48");
        assert_eq!(um(0).to_string(), "0");
    }

    #[test]
    fn repair_needs_each_line_exactly_once() {
        assert_eq!(repair("A ; \nB\n\n", &[("A ;", "A")]).unwrap(), "A\nB\n");
        assert!(repair("B\n", &[("A ;", "A")]).is_err());
        assert!(repair("A ;\nA ;\n", &[("A ;", "A")]).is_err());
    }
}
