use std::path::{Path, PathBuf};
use std::process::Command;

use geom::{Cell, LayerKind, Rect};
use views::{cell_lef, read_lef, site_lef, to_nm, Direction, PinSpec, PinUse, SiteSpec};

fn kit_root() -> PathBuf {
    rules::kit_root().unwrap_or_else(|e| panic!("the kit's LEF cannot be found: {e}"))
}

fn stdcell_lef(kit: &Path, name: &str) -> PathBuf {
    kit.join("libs.ref/sg13g2_stdcell/lef").join(name)
}

#[test]
fn kit_stdcell_lef_gives_core_site() {
    let path = stdcell_lef(&kit_root(), "sg13g2_stdcell.lef");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let library = read_lef(&text).unwrap_or_else(|e| panic!("{}: {e}", path.display()));

    let site = library
        .sites
        .iter()
        .find(|s| s.name == "CoreSite")
        .expect("SITE CoreSite");
    assert_eq!(
        (to_nm(&site.size.0).unwrap(), to_nm(&site.size.1).unwrap()),
        (480, 3780)
    );

    let latch = library
        .macros
        .iter()
        .find(|m| m.name == "sg13g2_dlhq_1")
        .expect("MACRO sg13g2_dlhq_1");
    assert_eq!(latch.site.as_deref(), Some("CoreSite"));
    let vss = latch
        .pins
        .iter()
        .find(|p| p.name == "VSS")
        .expect("pin VSS");
    assert!(!vss.ports.is_empty());
}

// OpenROAD is the consumer of these files, so both are read by it beside the kit's
// technology LEF.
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
    cell.add(LayerKind::Metal2, Rect::new(200, 4500, 400, 6500));
    let pins = [
        PinSpec::new("Z", Direction::OutputTristate, PinUse::Signal),
        PinSpec::new("VDD", Direction::Inout, PinUse::Power),
        PinSpec::new("VSS", Direction::Inout, PinUse::Ground),
    ];
    let site = site_lef("IxbankSite2H", 480, 7560, "ixbank lef").unwrap();
    let macro_text = cell_lef(
        &cell,
        &pins,
        &SiteSpec::new("IxbankSite2H", 480, 7560),
        "ixbank lef",
    )
    .unwrap();
    std::fs::write(folder.join("site.lef"), site).unwrap();
    std::fs::write(folder.join("cell.lef"), macro_text).unwrap();

    let (success, log) = openroad_read(&kit, &folder, "cell.lef");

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
         }}\n",
        tech = stdcell_lef(kit, "sg13g2_tech.lef").display(),
        site = folder.join("site.lef").display(),
        cell = folder.join(cell_file).display(),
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
