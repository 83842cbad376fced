use std::path::PathBuf;

use cells::pins::via_landing;
use geom::{LayerKind, RuleSet};
use rules::Rules;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn rules() -> Rules {
    Rules::load(&root().join(rules::TABLE_PATH)).expect("committed rules table")
}

fn netlist() -> topology::Netlist {
    let spec = topology::load_spec(&root().join("specs/ix_lat_x1.toml"), &rules()).expect("spec");
    topology::netlist(&spec).expect("netlist")
}

#[test]
fn latch_is_whole_sites_on_the_grid() {
    let cell = cells::draw(&netlist(), &rules()).unwrap();
    assert_eq!(cell.width % 480, 0);
    assert_eq!(cell.height, 7560);
    for shape in &cell.shapes {
        assert!(shape.rect.on_grid(5), "{shape:?} is off the 5 nm grid");
        assert!(!shape.rect.is_empty(), "{shape:?} is empty");
    }
}

#[test]
fn no_cell_draws_metal2() {
    let rules = rules();
    for name in cells::CELLS {
        let spec = topology::load_spec(&root().join(format!("specs/{name}.toml")), &rules).unwrap();
        let cell = cells::draw(&topology::netlist(&spec).unwrap(), &rules).unwrap();
        let upper: Vec<_> = cell
            .shapes
            .iter()
            .filter(|s| {
                matches!(
                    s.layer,
                    LayerKind::Via1 | LayerKind::Metal2 | LayerKind::Metal2Pin
                )
            })
            .collect();
        assert!(upper.is_empty(), "{name} draws {upper:?}");
        assert!(cell.labels.iter().all(|l| l.layer == LayerKind::Metal1Text));
    }
}

#[test]
fn every_port_has_a_pin_shape_and_a_label_on_it() {
    let cell = cells::draw(&netlist(), &rules()).unwrap();
    for port in &netlist().ports {
        let label = cell
            .labels
            .iter()
            .find(|l| l.text == *port)
            .unwrap_or_else(|| panic!("{port} has no label"));
        let inside = cell.on(LayerKind::Metal1Pin).any(|s| {
            s.net.as_deref() == Some(port.as_str())
                && (s.rect.x0..=s.rect.x1).contains(&label.x)
                && (s.rect.y0..=s.rect.y1).contains(&label.y)
        });
        assert!(inside, "label {port} is not on a pin shape of its net");
    }
}

#[test]
fn every_signal_pin_holds_the_kits_via_pad() {
    let rules = rules();
    let set = RuleSet::from_rules(&rules).unwrap();
    let cell = cells::draw(&netlist(), &rules).unwrap();
    for port in ["D", "WE", "RE", "Z"] {
        let pin_width = cell
            .on(LayerKind::Metal1Pin)
            .filter(|s| s.net.as_deref() == Some(port))
            .map(|s| s.rect.width().min(s.rect.height()))
            .max()
            .unwrap();
        let least = rules.nm("pin.width").unwrap();
        assert!(pin_width >= least, "{port} pin is {pin_width} nm wide");
        let (long, short) = (
            rules.nm("via1.pad.long").unwrap(),
            rules.nm("via1.pad.short").unwrap(),
        );
        let landing = via_landing(&cell, port, long, short, set.m1_space, set.grid);
        assert!(landing.is_some(), "{port} has no room for a Via1 pad");
    }
}

#[test]
fn unequal_nmos_widths_are_refused() {
    let mut wide = netlist();
    let device = wide
        .devices
        .iter_mut()
        .find(|d| d.name == "MN_FWD")
        .unwrap();
    device.width_um = 0.645;
    let error = cells::draw(&wide, &rules()).unwrap_err();
    assert!(error.0.contains("MN_FWD"), "{}", error.0);
}

#[test]
fn pmos_wider_than_its_band_is_refused() {
    let mut wide = netlist();
    for device in wide
        .devices
        .iter_mut()
        .filter(|d| d.name.starts_with("MP_"))
    {
        device.width_um = 1.2;
    }
    let error = cells::draw(&wide, &rules()).unwrap_err();
    assert!(error.0.contains("PMOS"), "{}", error.0);
}

#[test]
fn gate_length_other_than_drawn_is_refused() {
    let mut long = netlist();
    long.devices[0].length_um = 0.15;
    assert!(cells::draw(&long, &rules()).is_err());
}

#[test]
fn cell_without_a_generator_is_refused() {
    let mut other = netlist();
    other.name = "ix_cam_x1".to_string();
    assert!(cells::draw(&other, &rules()).is_err());
}
