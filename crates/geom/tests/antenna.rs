use std::collections::BTreeMap;

use geom::{antenna_areas, AntennaArea, Cell, LayerKind, Rect};

// INVERTER
// Device widths and drain length are those of sg13g2_inv_1 (NMOS 0.74 um, PMOS 1.12 um,
// drains 0.34 um long), so A and Y come out at the kit's 0.2418 and 0.6324 um². The
// sources are 0.40 um long so that they differ from the drains.
const NMOS: Rect = Rect {
    x0: -60,
    y0: 400,
    x1: 810,
    y1: 1140,
};
const PMOS: Rect = Rect {
    x0: -60,
    y0: 2000,
    x1: 810,
    y1: 3120,
};
const PTAP: Rect = Rect {
    x0: -60,
    y0: -150,
    x1: 810,
    y1: 150,
};
const NTAP: Rect = Rect {
    x0: -60,
    y0: 3630,
    x1: 810,
    y1: 3930,
};
const PTAP_IMPLANT: Rect = Rect {
    x0: -130,
    y0: -180,
    x1: 880,
    y1: 180,
};

fn inverter() -> Cell {
    let mut cell = Cell::new("inv", 960, 3780);
    cell.add(LayerKind::NWell, Rect::new(-240, 1750, 1200, 4500));
    cell.add(LayerKind::PSd, Rect::new(-130, 1760, 880, 3600));
    cell.add(LayerKind::PSd, PTAP_IMPLANT);

    cell.add(LayerKind::Activ, NMOS);
    cell.add(LayerKind::Activ, PMOS);
    cell.add_net(LayerKind::Activ, PTAP, "VSS");
    cell.add(LayerKind::Activ, NTAP);

    cell.add_net(LayerKind::GatPoly, Rect::new(340, 250, 470, 3300), "A");
    cell.add_net(LayerKind::GatPoly, Rect::new(300, 1450, 510, 1760), "A");
    cell.add_net(LayerKind::Cont, Rect::new(325, 1525, 485, 1685), "A");

    for (x0, net) in [(80, "VSS"), (560, "Y")] {
        for y0 in [500, 880] {
            cell.add_net(LayerKind::Cont, Rect::new(x0, y0, x0 + 160, y0 + 160), net);
        }
    }
    for (x0, net) in [(80, "VDD"), (560, "Y")] {
        for y0 in [2100, 2480, 2860] {
            cell.add_net(LayerKind::Cont, Rect::new(x0, y0, x0 + 160, y0 + 160), net);
        }
    }
    cell.add_net(LayerKind::Cont, Rect::new(320, -80, 480, 80), "VSS");
    cell.add_net(LayerKind::Cont, Rect::new(320, 3700, 480, 3860), "VDD");
    cell
}

fn area(gate_nm2: i64, diffusion_nm2: i64) -> AntennaArea {
    AntennaArea {
        gate_nm2,
        diffusion_nm2,
    }
}

fn inverter_areas() -> BTreeMap<String, AntennaArea> {
    BTreeMap::from([
        ("A".to_string(), area(130 * (740 + 1120), 0)),
        ("Y".to_string(), area(0, 340 * 740 + 340 * 1120)),
        ("VSS".to_string(), area(0, 400 * 740)),
        ("VDD".to_string(), area(0, 400 * 1120)),
    ])
}

#[test]
fn inverter_worked_by_hand() {
    let areas = antenna_areas(&inverter()).unwrap();
    assert_eq!(areas, inverter_areas());
    assert_eq!(areas["A"].gate_nm2, 241_800);
    assert_eq!(areas["Y"].diffusion_nm2, 632_400);
    assert!((areas["A"].gate_um2() - 0.2418).abs() < 1e-12);
    assert!((areas["Y"].diffusion_um2() - 0.6324).abs() < 1e-12);
}

#[test]
fn shape_order_does_not_matter() {
    let mut cell = inverter();
    cell.shapes.reverse();
    assert_eq!(antenna_areas(&cell).unwrap(), inverter_areas());
}

#[test]
fn empty_cell_has_no_areas() {
    let cell = Cell::new("empty", 480, 3780);
    assert!(antenna_areas(&cell).unwrap().is_empty());
    let mut cell = Cell::new("metal", 480, 3780);
    cell.add_net(LayerKind::Metal1, Rect::new(0, 0, 480, 200), "A");
    assert!(antenna_areas(&cell).unwrap().is_empty());
}

// TAPS
#[test]
fn tap_is_told_by_implant_not_by_net() {
    // nets on Activ change nothing
    let mut cell = inverter();
    for shape in cell.shapes.iter_mut() {
        if shape.layer == LayerKind::Activ {
            shape.net = Some("VDD".to_string());
        }
    }
    assert_eq!(antenna_areas(&cell).unwrap(), inverter_areas());

    // without its pSD the lower tap is NMOS diffusion on VSS
    let mut cell = inverter();
    cell.shapes
        .retain(|s| !(s.layer == LayerKind::PSd && s.rect == PTAP_IMPLANT));
    let mut expected = inverter_areas();
    expected.get_mut("VSS").unwrap().diffusion_nm2 += PTAP.area();
    assert_eq!(antenna_areas(&cell).unwrap(), expected);

    // an NMOS drawn inside NWell without pSD is a tap
    let mut cell = inverter();
    cell.add(LayerKind::NWell, Rect::new(-240, 300, 1200, 1200));
    let mut expected = inverter_areas();
    expected.get_mut("A").unwrap().gate_nm2 = 130 * 1120;
    expected.get_mut("Y").unwrap().diffusion_nm2 = 340 * 1120;
    expected.remove("VSS");
    assert!(antenna_areas(&cell).unwrap_err().0.contains("tap Activ"));
    cell.shapes
        .retain(|s| !(s.layer == LayerKind::GatPoly && s.rect.y0 == 250));
    cell.add_net(LayerKind::GatPoly, Rect::new(340, 1450, 470, 3300), "A");
    assert_eq!(antenna_areas(&cell).unwrap(), expected);
}

#[test]
fn gate_over_a_tap_fails() {
    let mut cell = inverter();
    cell.add_net(LayerKind::GatPoly, Rect::new(340, 3300, 470, 4000), "A");
    let error = antenna_areas(&cell).unwrap_err();
    assert!(error.0.contains("GatPoly crosses tap Activ"), "{error}");
}

// NETS OF A PIECE
#[test]
fn piece_with_two_nets_fails() {
    let stray = Rect::new(560, 700, 720, 860);
    let mut after = inverter();
    after.add_net(LayerKind::Cont, stray, "VDD");
    let mut before = inverter();
    before.shapes.insert(
        0,
        geom::Shape {
            layer: LayerKind::Cont,
            rect: stray,
            net: Some("VDD".to_string()),
        },
    );
    for cell in [after, before] {
        let error = antenna_areas(&cell).unwrap_err();
        assert!(error.0.contains("holds contacts of VDD and Y"), "{error}");
    }
}

#[test]
fn uncontacted_piece_is_a_stack_node() {
    // NMOS stack: VSS 340 long, gate A, inner node 210 long, gate B, Y 400 long
    let stack = |left: &str, right: &str| {
        let mut cell = Cell::new("nand", 1440, 3780);
        cell.add(LayerKind::Activ, Rect::new(0, 400, 1210, 1140));
        cell.add_net(LayerKind::GatPoly, Rect::new(340, 250, 470, 1290), "A");
        cell.add_net(LayerKind::GatPoly, Rect::new(680, 250, 810, 1290), "B");
        cell.add_net(LayerKind::Cont, Rect::new(90, 600, 250, 760), left);
        cell.add_net(LayerKind::Cont, Rect::new(960, 600, 1120, 760), right);
        cell
    };
    let areas = antenna_areas(&stack("VSS", "Y")).unwrap();
    assert_eq!(
        areas,
        BTreeMap::from([
            ("A".to_string(), area(130 * 740, 0)),
            ("B".to_string(), area(130 * 740, 0)),
            ("VSS".to_string(), area(0, 340 * 740)),
            ("Y".to_string(), area(0, 400 * 740)),
        ])
    );
    let swapped = antenna_areas(&stack("Y", "VSS")).unwrap();
    assert_eq!(swapped["Y"].diffusion_nm2, 340 * 740);
    assert_eq!(swapped["VSS"].diffusion_nm2, 400 * 740);

    let total: i64 = areas.values().map(|a| a.gate_nm2 + a.diffusion_nm2).sum();
    assert_eq!(total + 210 * 740, 1210 * 740);
}

#[test]
fn overlapping_rectangles_count_once() {
    let mut cell = inverter();
    cell.add(LayerKind::Activ, Rect::new(-60, 400, 500, 1140));
    cell.add(LayerKind::Activ, Rect::new(300, 600, 810, 900));
    cell.add_net(LayerKind::GatPoly, Rect::new(340, 300, 470, 1200), "A");
    cell.add_net(LayerKind::GatPoly, Rect::new(340, 2500, 470, 2600), "A");
    cell.add_net(LayerKind::Cont, Rect::new(560, 500, 720, 660), "Y");
    cell.add_net(LayerKind::Cont, Rect::new(600, 550, 720, 700), "Y");
    cell.add(LayerKind::PSd, Rect::new(0, 2000, 500, 3000));
    cell.add(LayerKind::NWell, Rect::new(0, 2000, 500, 3000));
    assert_eq!(antenna_areas(&cell).unwrap(), inverter_areas());
}

// EDGES
#[test]
fn shapes_that_only_touch_do_not_count() {
    // contact on the drain edge from outside: the drain has no contact
    let mut cell = inverter();
    cell.shapes.retain(|s| {
        !(s.layer == LayerKind::Cont && s.net.as_deref() == Some("Y") && s.rect.y0 < 1200)
    });
    let mut expected = inverter_areas();
    expected.get_mut("Y").unwrap().diffusion_nm2 = 340 * 1120;
    assert_eq!(antenna_areas(&cell).unwrap(), expected);
    cell.add_net(LayerKind::Cont, Rect::new(560, 1140, 720, 1300), "Y");
    assert_eq!(antenna_areas(&cell).unwrap(), expected);
    cell.add_net(LayerKind::Cont, Rect::new(560, 1135, 720, 1295), "Y");
    assert_eq!(antenna_areas(&cell).unwrap(), inverter_areas());

    // poly that ends on the Activ edge is no gate, 5 nm further it is
    let mut cell = inverter();
    cell.add_net(LayerKind::GatPoly, Rect::new(600, 1140, 730, 1400), "B");
    assert_eq!(antenna_areas(&cell).unwrap(), inverter_areas());
    let mut cell = inverter();
    cell.add_net(LayerKind::GatPoly, Rect::new(-60, 1135, 300, 1400), "B");
    let mut expected = inverter_areas();
    expected.insert("B".to_string(), area(5 * 360, 0));
    expected.get_mut("VSS").unwrap().diffusion_nm2 -= 5 * 360;
    assert_eq!(antenna_areas(&cell).unwrap(), expected);
}

// FAULTS
#[test]
fn unnamed_or_shorted_shapes_fail() {
    let mut cell = inverter();
    cell.add(LayerKind::GatPoly, Rect::new(340, 600, 470, 700));
    let error = antenna_areas(&cell).unwrap_err();
    assert!(error.0.contains("GatPoly with no net"), "{error}");

    let mut cell = inverter();
    cell.add_net(LayerKind::GatPoly, Rect::new(340, 600, 470, 700), "B");
    let error = antenna_areas(&cell).unwrap_err();
    assert!(error.0.contains("GatPoly of A and B overlap"), "{error}");

    let mut cell = inverter();
    cell.add(LayerKind::Cont, Rect::new(560, 700, 720, 860));
    let error = antenna_areas(&cell).unwrap_err();
    assert!(error.0.contains("Cont with no net"), "{error}");

    let mut cell = inverter();
    cell.add_net(LayerKind::Cont, Rect::new(560, 880, 720, 1040), "Z");
    let error = antenna_areas(&cell).unwrap_err();
    assert!(error.0.contains("Cont of Y and Z overlap"), "{error}");

    let mut cell = inverter();
    cell.add_net(LayerKind::Cont, Rect::new(360, 600, 450, 700), "A");
    let error = antenna_areas(&cell).unwrap_err();
    assert!(error.0.contains("Cont on a gate"), "{error}");
}

#[test]
fn empty_shape_fails() {
    for layer in [LayerKind::Activ, LayerKind::GatPoly, LayerKind::Cont] {
        let mut cell = inverter();
        cell.add_net(layer, Rect::new(100, 500, 100, 900), "A");
        let error = antenna_areas(&cell).unwrap_err();
        assert!(error.0.contains("empty"), "{error}");
    }
}
