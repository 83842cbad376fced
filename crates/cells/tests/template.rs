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

fn rule_set() -> geom::RuleSet {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..");
    let rules = rules::Rules::load(&root.join(rules::TABLE_PATH)).unwrap();
    geom::RuleSet::from_rules(&rules).unwrap()
}

// Gat.a 0.13 and Gat.d 0.07 give a gap of 135 nm each side of a crossing; Act.d over a
// 300 nm strip and a contact with Cnt.c give a shortest piece of 410 nm.
#[test]
fn middle_strip_is_cut_around_each_crossing() {
    let r = rule_set();
    let pieces = cells::template::middle_taps("c", 4320, &[1000, 3000], &r).unwrap();
    assert_eq!(pieces, vec![(0, 865), (1135, 2865), (3135, 4320)]);
}

#[test]
fn piece_of_the_shortest_length_stays_and_one_step_shorter_goes() {
    let r = rule_set();
    let kept = cells::template::middle_taps("c", 4320, &[1000, 1000 + 270 + 410], &r).unwrap();
    assert!(kept.contains(&(1135, 1545)), "{kept:?}");
    let merged = cells::template::middle_taps("c", 4320, &[1000, 1000 + 270 + 405], &r).unwrap();
    assert!(
        merged.iter().all(|&(x0, x1)| x1 <= 865 || x0 >= 1675),
        "{merged:?}"
    );
    // the order of the crossings does not matter
    let reversed = cells::template::middle_taps("c", 4320, &[1000 + 270 + 405, 1000], &r).unwrap();
    assert_eq!(merged, reversed);
}

#[test]
fn gap_near_a_side_edge_runs_to_the_edge() {
    let r = rule_set();
    let pieces = cells::template::middle_taps("c", 4320, &[4320 - 135 - 405], &r).unwrap();
    assert_eq!(pieces, vec![(0, 4320 - 135 - 405 - 135)]);
    let pieces = cells::template::middle_taps("c", 4320, &[4320 - 135 - 410], &r).unwrap();
    assert_eq!(pieces.last(), Some(&(4320 - 410, 4320)));
}

#[test]
fn crossing_outside_the_cell_or_no_piece_left_fails() {
    let r = rule_set();
    assert!(cells::template::middle_taps("c", 4320, &[100], &r).is_err());
    assert!(cells::template::middle_taps("c", 960, &[480], &r).is_err());
}
