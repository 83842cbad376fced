use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use geom::{AntennaArea, Cell, LayerKind, Rect};
use views::{cell_lef, read_lef, site_lef, to_nm, Direction, PinSpec, PinUse, SiteSpec};

fn kit_root() -> PathBuf {
    rules::kit_root().unwrap_or_else(|e| panic!("the kit's LEF cannot be found: {e}"))
}

fn stdcell_lef(kit: &Path, name: &str) -> PathBuf {
    kit.join("libs.ref/sg13g2_stdcell/lef").join(name)
}

// Counts and names are taken from the text, so that every macro, pin and antenna area
// of the kit's file must come through the reader.
#[test]
fn reader_takes_every_macro_pin_and_antenna_area_of_the_kit() {
    let path = stdcell_lef(&kit_root(), "sg13g2_stdcell.lef");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let library = read_lef(&text).unwrap_or_else(|e| panic!("{}: {e}", path.display()));

    let nm = |value: &str| (value.parse::<f64>().unwrap() * 1000.0).round() as i64;
    let mut macros: Vec<(String, Vec<String>, usize)> = Vec::new();
    let mut sites: Vec<(String, Option<(i64, i64)>)> = Vec::new();
    let mut in_site = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name] => macros.push((name.to_string(), Vec::new(), 0)),
            ["SITE", name] if !line.starts_with(' ') => {
                sites.push((name.to_string(), None));
                in_site = true;
            }
            ["END", _] if !line.starts_with(' ') => in_site = false,
            ["SIZE", width, "BY", height, ";"] if in_site => {
                sites.last_mut().unwrap().1 = Some((nm(width), nm(height)))
            }
            ["PIN", name] => macros.last_mut().unwrap().1.push(name.to_string()),
            [key, ..] if key.starts_with("ANTENNA") && *key != "ANTENNAMODEL" => {
                macros.last_mut().unwrap().2 += 1
            }
            _ => {}
        }
    }
    assert!(!macros.is_empty() && !sites.is_empty());
    assert!(macros.iter().any(|(_, _, count)| *count > 0));

    let read_sites: Vec<(String, Option<(i64, i64)>)> = library
        .sites
        .iter()
        .map(|s| {
            let size = (to_nm(&s.size.0).unwrap(), to_nm(&s.size.1).unwrap());
            (s.name.clone(), Some(size))
        })
        .collect();
    assert_eq!(read_sites, sites);
    assert_eq!(library.macros.len(), macros.len());
    for (read, (name, pins, antenna)) in library.macros.iter().zip(&macros) {
        assert_eq!(&read.name, name);
        let read_pins: Vec<&str> = read.pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(read_pins, *pins, "{name}");
        let read_antenna: usize = read.pins.iter().map(|p| p.antenna_attrs.len()).sum();
        assert_eq!(read_antenna, *antenna, "{name}");
        assert!(read.pins.iter().all(|p| !p.ports.is_empty()), "{name}");
    }
}

// OpenROAD is the consumer of these files, so both are read by it beside the kit's
// technology LEF. Its own LEF writer then shows the antenna areas as it stored them.
#[test]
fn openroad_reads_site_and_cell() {
    let kit = kit_root();
    let folder = std::env::temp_dir().join(format!("views-openroad-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();

    let mut cell = Cell::new("ix_probe", 960, 7560);
    cell.add_net(LayerKind::Metal1, Rect::new(0, -220, 960, 220), "VSS");
    cell.add_net(LayerKind::Metal1, Rect::new(0, 3560, 960, 4000), "VDD");
    cell.add_net(LayerKind::Metal1, Rect::new(0, 7340, 960, 7780), "VSS");
    cell.add_net(LayerKind::Metal1, Rect::new(155, 1370, 395, 1850), "Z");
    cell.add_net(LayerKind::Metal1, Rect::new(155, 2370, 395, 2850), "A");
    cell.add_net(LayerKind::Metal1, Rect::new(555, 2370, 795, 2850), "D");
    cell.add_net(LayerKind::Metal1, Rect::new(555, 5370, 795, 5850), "S");
    cell.add(LayerKind::Metal2, Rect::new(200, 4500, 400, 6500));
    let pins = [
        PinSpec::new("Z", Direction::OutputTristate, PinUse::Signal),
        PinSpec::new("A", Direction::Input, PinUse::Signal),
        PinSpec::new("D", Direction::Input, PinUse::Signal),
        PinSpec::new("S", Direction::Input, PinUse::Signal),
        PinSpec::new("VDD", Direction::Inout, PinUse::Power),
        PinSpec::new("VSS", Direction::Inout, PinUse::Ground),
    ];
    let area = |gate_nm2, diffusion_nm2| AntennaArea {
        gate_nm2,
        diffusion_nm2,
    };
    let antenna = BTreeMap::from([
        ("Z".to_string(), area(0, 706_800)),
        ("A".to_string(), area(241_800, 0)),
        ("D".to_string(), area(0, 217_600)),
        ("S".to_string(), area(97_500, 204_000)),
        ("VSS".to_string(), area(0, 296_000)),
    ]);
    let site = site_lef("IxbankSite2H", 480, 7560, "ixbank lef").unwrap();
    let macro_text = cell_lef(
        &cell,
        &pins,
        &antenna,
        &SiteSpec::new("IxbankSite2H", 480, 7560),
        "ixbank lef",
    )
    .unwrap();
    std::fs::write(folder.join("site.lef"), site).unwrap();
    std::fs::write(folder.join("cell.lef"), macro_text).unwrap();

    let (success, log) = openroad_read(&kit, &folder, "cell.lef");
    let stored = std::fs::read_to_string(folder.join("stored.lef")).unwrap_or_default();

    // A macro header as lef21 0.2 writes it, with a semicolon after the name.
    let raw = std::fs::read_to_string(folder.join("cell.lef"))
        .unwrap()
        .replace("MACRO ix_probe\n", "MACRO ix_probe ;\n");
    std::fs::write(folder.join("raw.lef"), raw).unwrap();
    let (raw_success, raw_log) = openroad_read(&kit, &folder, "raw.lef");
    std::fs::remove_dir_all(&folder).unwrap();

    assert!(!raw_success && raw_log.contains("ERROR"), "{raw_log}");
    assert!(success, "{log}");
    assert!(!log.contains("ERROR") && !log.contains("WARNING"), "{log}");
    for line in [
        "site IxbankSite2H 480 7560",
        "master ix_probe 960 7560 IxbankSite2H",
        "term Z OUTPUT SIGNAL",
        "term VDD INOUT POWER",
        "term VSS INOUT GROUND",
    ] {
        assert!(
            log.lines().any(|l| l.trim() == line),
            "no line {line:?} in\n{log}"
        );
    }

    let mut areas: Vec<(String, String)> = Vec::new();
    let mut pin = String::new();
    for line in stored.lines() {
        match line.split_whitespace().collect::<Vec<_>>().as_slice() {
            ["PIN", name] => pin = name.to_string(),
            [key, value, "LAYER", "Metal1", ";"] if key.starts_with("ANTENNA") => {
                areas.push((pin.clone(), format!("{key} {value}")))
            }
            _ => {}
        }
    }
    let expected = [
        ("Z", "ANTENNADIFFAREA 0.7068"),
        ("A", "ANTENNAGATEAREA 0.2418"),
        ("D", "ANTENNADIFFAREA 0.2176"),
        ("S", "ANTENNADIFFAREA 0.204"),
        ("S", "ANTENNAGATEAREA 0.0975"),
    ];
    let expected: Vec<(String, String)> = expected
        .iter()
        .map(|(p, a)| (p.to_string(), a.to_string()))
        .collect();
    assert_eq!(areas, expected, "{stored}");
}

fn openroad_read(kit: &Path, folder: &Path, cell_file: &str) -> (bool, String) {
    let script = format!(
        "read_lef {tech}\n\
         read_lef {site}\n\
         read_lef {cell}\n\
         foreach lib [[ord::get_db] getLibs] {{\n\
           foreach s [$lib getSites] {{ puts \"site [$s getName] [$s getWidth] [$s getHeight]\" }}\n\
           foreach m [$lib getMasters] {{\n\
             puts \"master [$m getName] [$m getWidth] [$m getHeight] [[$m getSite] getName]\"\n\
             foreach t [$m getMTerms] {{ puts \"term [$t getName] [$t getIoType] [$t getSigType]\" }}\n\
           }}\n\
           if {{[llength [$lib getMasters]] > 0}} {{ odb::write_lef $lib {stored} }}\n\
         }}\n",
        tech = stdcell_lef(kit, "sg13g2_tech.lef").display(),
        site = folder.join("site.lef").display(),
        cell = folder.join(cell_file).display(),
        stored = folder.join("stored.lef").display(),
    );
    let script_path = folder.join("read.tcl");
    std::fs::write(&script_path, script).unwrap();
    let output = Command::new("openroad")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&script_path)
        .output()
        .unwrap_or_else(|e| panic!("openroad cannot be run: {e}"));
    let log = format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    (output.status.success(), log)
}
