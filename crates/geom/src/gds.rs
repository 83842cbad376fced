use std::path::Path;

use chrono::NaiveDate;
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits,
};

use crate::cell::{Cell, LayerMap};
use crate::rect::Rect;
use crate::GeomError;

/// Fixed dates, so that the same cell always gives the same bytes.
fn fixed_dates() -> GdsDateTimes {
    let stamp = NaiveDate::from_ymd_opt(2000, 1, 1)
        .and_then(|d| d.and_hms_opt(0, 0, 0))
        .expect("a valid fixed date");
    GdsDateTimes {
        modified: stamp,
        accessed: stamp,
    }
}

fn coord(value: i64) -> Result<i32, GeomError> {
    i32::try_from(value)
        .map_err(|_| GeomError(format!("coordinate {value} nm is out of GDS range")))
}

fn boundary(layer: u16, datatype: u16, r: &Rect) -> Result<GdsElement, GeomError> {
    let (x0, y0, x1, y1) = (coord(r.x0)?, coord(r.y0)?, coord(r.x1)?, coord(r.y1)?);
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer: layer as i16,
        datatype: datatype as i16,
        xy: vec![
            GdsPoint::new(x0, y0),
            GdsPoint::new(x1, y0),
            GdsPoint::new(x1, y1),
            GdsPoint::new(x0, y1),
            GdsPoint::new(x0, y0),
        ],
        ..Default::default()
    }))
}

/// The cell as a GDS library of one structure, in nm database units, with the
/// placement boundary drawn on prBoundary.
pub fn to_library(cell: &Cell, map: &LayerMap) -> Result<GdsLibrary, GeomError> {
    let mut structure = GdsStruct::new(cell.name.clone());
    structure.dates = fixed_dates();

    for shape in &cell.shapes {
        if shape.rect.is_empty() {
            return Err(GeomError(format!(
                "{}: empty {:?} shape at {:?}",
                cell.name, shape.layer, shape.rect
            )));
        }
        let (layer, datatype) = map.get(shape.layer);
        structure
            .elems
            .push(boundary(layer, datatype, &shape.rect)?);
    }

    let (layer, datatype) = map.get(crate::cell::LayerKind::Boundary);
    structure
        .elems
        .push(boundary(layer, datatype, &cell.boundary())?);

    for label in &cell.labels {
        let (layer, texttype) = map.get(label.layer);
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: layer as i16,
            texttype: texttype as i16,
            xy: GdsPoint::new(coord(label.x)?, coord(label.y)?),
            ..Default::default()
        }));
    }

    let mut library = GdsLibrary::new(cell.name.clone());
    library.dates = fixed_dates();
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(structure);
    Ok(library)
}

pub fn write_gds(cell: &Cell, map: &LayerMap, path: &Path) -> Result<(), GeomError> {
    if let Some(dir) = path.parent() {
        std::fs::create_dir_all(dir).map_err(|e| GeomError(format!("{}: {e}", dir.display())))?;
    }
    to_library(cell, map)?
        .save(path)
        .map_err(|e| GeomError(format!("{}: {e:?}", path.display())))
}

/// Every rectangle of one structure, as (layer, datatype, rect), and every text
/// as (layer, texttype, string, x, y). A polygon that is not an axis-parallel
/// rectangle is an error, since our cells draw none.
pub type GdsBoxes = (Vec<(u16, u16, Rect)>, Vec<(u16, u16, String, i64, i64)>);

pub fn read_gds_boxes(path: &Path, structure: &str) -> Result<GdsBoxes, GeomError> {
    let library =
        GdsLibrary::load(path).map_err(|e| GeomError(format!("{}: {e:?}", path.display())))?;
    if (library.units.db_unit() - 1e-9).abs() > 1e-15 {
        return Err(GeomError(format!(
            "{}: database unit is not 1 nm",
            path.display()
        )));
    }
    let found = library
        .structs
        .iter()
        .find(|s| s.name == structure)
        .ok_or_else(|| GeomError(format!("{}: no structure {structure}", path.display())))?;

    let mut boxes = Vec::new();
    let mut texts = Vec::new();
    for element in &found.elems {
        match element {
            GdsElement::GdsBoundary(b) => {
                let rect = rectangle_of(&b.xy).ok_or_else(|| {
                    GeomError(format!(
                        "{}: {structure} has a polygon on {}/{} that is not a rectangle",
                        path.display(),
                        b.layer,
                        b.datatype
                    ))
                })?;
                boxes.push((b.layer as u16, b.datatype as u16, rect));
            }
            GdsElement::GdsTextElem(t) => {
                texts.push((
                    t.layer as u16,
                    t.texttype as u16,
                    t.string.clone(),
                    t.xy.x as i64,
                    t.xy.y as i64,
                ));
            }
            other => {
                return Err(GeomError(format!(
                    "{}: {structure} holds an element that is not read here: {other:?}",
                    path.display()
                )))
            }
        }
    }
    Ok((boxes, texts))
}

fn rectangle_of(points: &[GdsPoint]) -> Option<Rect> {
    let mut corners: Vec<(i64, i64)> = points.iter().map(|p| (p.x as i64, p.y as i64)).collect();
    if corners.len() == 5 && corners[0] == corners[4] {
        corners.pop();
    }
    if corners.len() != 4 {
        return None;
    }
    let xs: Vec<i64> = corners.iter().map(|c| c.0).collect();
    let ys: Vec<i64> = corners.iter().map(|c| c.1).collect();
    let rect = Rect::new(
        *xs.iter().min()?,
        *ys.iter().min()?,
        *xs.iter().max()?,
        *ys.iter().max()?,
    );
    let on_corner = corners
        .iter()
        .all(|&(x, y)| (x == rect.x0 || x == rect.x1) && (y == rect.y0 || y == rect.y1));
    let distinct = corners
        .iter()
        .enumerate()
        .all(|(i, a)| corners.iter().skip(i + 1).all(|b| a != b));
    (on_corner && distinct && !rect.is_empty()).then_some(rect)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::LayerKind;

    fn map() -> LayerMap {
        LayerMap::fixed_for_tests()
    }

    fn temp(name: &str) -> std::path::PathBuf {
        let dir = std::env::temp_dir().join(format!("ixbank-geom-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        dir.join(name)
    }

    fn sample() -> Cell {
        let mut c = Cell::new("ix_sample", 960, 7560);
        c.add_net(LayerKind::Metal1, Rect::new(100, 500, 260, 1000), "A");
        c.add_net(LayerKind::Metal1Pin, Rect::new(100, 500, 260, 1000), "A");
        c.label(LayerKind::Metal1Text, "A", 180, 750);
        c
    }

    #[test]
    fn round_trip_keeps_every_box_and_label() {
        let path = temp("round.gds");
        write_gds(&sample(), &map(), &path).unwrap();
        let (boxes, texts) = read_gds_boxes(&path, "ix_sample").unwrap();
        assert_eq!(boxes.len(), 3);
        assert!(boxes.contains(&(8, 0, Rect::new(100, 500, 260, 1000))));
        assert!(boxes.contains(&(8, 2, Rect::new(100, 500, 260, 1000))));
        assert!(boxes.contains(&(189, 4, Rect::new(0, 0, 960, 7560))));
        assert_eq!(texts, vec![(8, 25, "A".to_string(), 180, 750)]);
    }

    #[test]
    fn output_is_reproducible() {
        let first = temp("first.gds");
        let second = temp("second.gds");
        write_gds(&sample(), &map(), &first).unwrap();
        write_gds(&sample(), &map(), &second).unwrap();
        assert_eq!(
            std::fs::read(first).unwrap(),
            std::fs::read(second).unwrap()
        );
    }

    #[test]
    fn empty_shape_is_refused() {
        let mut c = sample();
        c.add(LayerKind::Metal1, Rect::new(10, 10, 10, 50));
        assert!(to_library(&c, &map()).is_err());
    }

    #[test]
    fn missing_structure_and_garbled_file_fail() {
        let path = temp("named.gds");
        write_gds(&sample(), &map(), &path).unwrap();
        assert!(read_gds_boxes(&path, "nothing").is_err());
        let garbled = temp("garbled.gds");
        std::fs::write(&garbled, b"not a gds stream").unwrap();
        assert!(read_gds_boxes(&garbled, "ix_sample").is_err());
        assert!(read_gds_boxes(&temp("absent.gds"), "ix_sample").is_err());
    }

    #[test]
    fn non_rectangles_are_not_read_as_boxes() {
        let l_shape = [(0, 0), (10, 0), (10, 5), (5, 10), (0, 0)];
        let points: Vec<GdsPoint> = l_shape.iter().map(|&(x, y)| GdsPoint::new(x, y)).collect();
        assert!(rectangle_of(&points).is_none());
        let square: Vec<GdsPoint> = [(0, 0), (10, 0), (10, 10), (0, 10), (0, 0)]
            .iter()
            .map(|&(x, y)| GdsPoint::new(x, y))
            .collect();
        assert_eq!(rectangle_of(&square), Some(Rect::new(0, 0, 10, 10)));
    }
}
