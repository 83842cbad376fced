use std::path::PathBuf;

use geom::{abutment_check, LayerKind};
use rules::Rules;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn rules() -> Rules {
    Rules::load(&root().join(rules::TABLE_PATH)).expect("committed rules table")
}

fn netlist() -> topology::Netlist {
    let spec = topology::read_spec(&root().join("specs/ix_lat_x1.toml")).expect("spec");
    topology::netlist(&spec).expect("netlist")
}

#[test]
fn latch_is_nine_sites_on_the_grid() {
    let cell = cells::draw(&netlist(), &rules()).unwrap();
    assert_eq!((cell.width, cell.height), (9 * 480, 7560));
    for shape in &cell.shapes {
        assert!(shape.rect.on_grid(5), "{shape:?} is off the 5 nm grid");
        assert!(!shape.rect.is_empty(), "{shape:?} is empty");
    }
}

#[test]
fn every_port_has_a_pin_shape_and_a_label() {
    let cell = cells::draw(&netlist(), &rules()).unwrap();
    for port in &netlist().ports {
        let pin = cell
            .on(LayerKind::Metal1Pin)
            .find(|s| s.net.as_deref() == Some(port.as_str()))
            .unwrap_or_else(|| panic!("{port} has no pin shape"));
        let label = cell
            .labels
            .iter()
            .find(|l| l.text == *port)
            .unwrap_or_else(|| panic!("{port} has no label"));
        assert_eq!(label.layer, LayerKind::Metal1Text);
        let inside = cell.on(LayerKind::Metal1Pin).any(|s| {
            s.net.as_deref() == Some(port.as_str())
                && (s.rect.x0..=s.rect.x1).contains(&label.x)
                && (s.rect.y0..=s.rect.y1).contains(&label.y)
        });
        assert!(inside, "label {port} is not on its pin {pin:?}");
    }
}

#[test]
fn signal_pins_are_vertical_bars_of_a_site_or_more() {
    let cell = cells::draw(&netlist(), &rules()).unwrap();
    for port in ["D", "WE", "RE", "Z"] {
        let pin = cell
            .on(LayerKind::Metal1Pin)
            .find(|s| s.net.as_deref() == Some(port))
            .unwrap();
        assert!(
            pin.rect.height() >= 480,
            "{port} pin is {} nm long",
            pin.rect.height()
        );
        assert!(pin.rect.height() > pin.rect.width());
    }
}

#[test]
fn drawn_latch_abuts_itself_in_every_flip() {
    let rules = rules();
    let cell = cells::draw(&netlist(), &rules).unwrap();
    assert_eq!(abutment_check(&cell, &rules).unwrap(), vec![]);
}

#[test]
fn width_that_the_band_does_not_hold_is_refused() {
    let mut wide = netlist();
    let device = wide
        .devices
        .iter_mut()
        .find(|d| d.name == "MP_FWD")
        .unwrap();
    device.width_um = 0.925;
    let error = cells::draw(&wide, &rules()).unwrap_err();
    assert!(error.0.contains("MP_FWD"), "{}", error.0);
}

#[test]
fn device_with_no_placement_is_refused() {
    let mut extra = netlist();
    let mut device = extra.devices[0].clone();
    device.name = "MN_EXTRA".to_string();
    extra.devices.push(device);
    assert!(cells::draw(&extra, &rules())
        .unwrap_err()
        .0
        .contains("MN_EXTRA"));

    let mut short = netlist();
    short.devices.retain(|d| d.name != "MN_RDS");
    assert!(cells::draw(&short, &rules())
        .unwrap_err()
        .0
        .contains("MN_RDS"));
}

#[test]
fn gate_on_another_net_than_the_netlist_is_refused() {
    let mut swapped = netlist();
    for device in swapped.devices.iter_mut().filter(|d| d.name == "MN_RDS") {
        device.gate = "qb".to_string();
    }
    let error = cells::draw(&swapped, &rules()).unwrap_err();
    assert!(error.0.contains("MN_RDS"), "{}", error.0);
}

#[test]
fn cell_without_a_generator_is_refused() {
    let mut other = netlist();
    other.name = "ix_cam_x1".to_string();
    assert!(cells::draw(&other, &rules()).is_err());
}
