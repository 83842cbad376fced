use std::path::PathBuf;

use cells::template::{
    NTAP, NWELL, NWELL_OVERHANG, PSD_OVERHANG, PSD_PMOS_LOWER, PSD_PMOS_UPPER, PSD_PTAP_LOWER,
    PSD_PTAP_UPPER, PTAP_LOWER, PTAP_UPPER,
};
use gds21::{GdsElement, GdsLibrary};

fn kit_gds() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder");
    PathBuf::from(root).join("ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
}

/// Bounding boxes of every polygon on one layer of a kit cell, in nm.
fn kit_boxes(
    library: &GdsLibrary,
    cell: &str,
    layer: i16,
    datatype: i16,
) -> Vec<(i64, i64, i64, i64)> {
    let structure = library
        .structs
        .iter()
        .find(|s| s.name == cell)
        .unwrap_or_else(|| panic!("{cell} is not in the kit GDS"));
    structure
        .elems
        .iter()
        .filter_map(|element| match element {
            GdsElement::GdsBoundary(b) if b.layer == layer && b.datatype == datatype => {
                let xs = b.xy.iter().map(|p| p.x as i64);
                let ys = b.xy.iter().map(|p| p.y as i64);
                Some((xs.clone().min()?, ys.clone().min()?, xs.max()?, ys.max()?))
            }
            _ => None,
        })
        .collect()
}

fn mirror((y0, y1): (i64, i64)) -> (i64, i64) {
    (7560 - y1, 7560 - y0)
}

#[test]
fn template_edges_are_those_of_the_kit_inverter() {
    let library = GdsLibrary::load(kit_gds()).expect("kit GDS reads");
    let boundary = kit_boxes(&library, "sg13g2_inv_1", 189, 4);
    assert_eq!(boundary.len(), 1, "one placement boundary in the kit cell");
    let width = boundary[0].2 - boundary[0].0;
    assert_eq!((boundary[0].0, boundary[0].1, boundary[0].3), (0, 0, 3780));

    let activ = kit_boxes(&library, "sg13g2_inv_1", 1, 0);
    for (y0, y1) in [PTAP_LOWER, NTAP] {
        assert!(
            activ.contains(&(0, y0, width, y1)),
            "tap strip {y0}..{y1} not in the kit cell: {activ:?}"
        );
    }
    assert_eq!(PTAP_UPPER, mirror(PTAP_LOWER));

    let psd = kit_boxes(&library, "sg13g2_inv_1", 14, 0);
    for (y0, y1) in [PSD_PTAP_LOWER, PSD_PMOS_LOWER] {
        let expected = (-PSD_OVERHANG, y0, width + PSD_OVERHANG, y1);
        assert!(
            psd.contains(&expected),
            "pSD {expected:?} not in the kit cell: {psd:?}"
        );
    }
    assert_eq!(PSD_PTAP_UPPER, mirror(PSD_PTAP_LOWER));
    assert_eq!(PSD_PMOS_UPPER, mirror(PSD_PMOS_LOWER));

    let nwell = kit_boxes(&library, "sg13g2_inv_1", 31, 0);
    assert_eq!(nwell.len(), 1);
    let (x0, y0, x1, _) = nwell[0];
    assert_eq!(
        (x0, y0, x1),
        (-NWELL_OVERHANG, NWELL.0, width + NWELL_OVERHANG)
    );
    assert_eq!(
        NWELL.1,
        7560 - NWELL.0,
        "one NWell shape, mirrored about the middle rail"
    );
}
