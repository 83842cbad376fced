use std::collections::BTreeMap;

use crate::cell::{Cell, LayerKind};
use crate::GeomError;

/// Gate and drain or source diffusion area on one net, in nm².
#[derive(Debug, Clone, Copy, Default, PartialEq, Eq)]
pub struct AntennaArea {
    pub gate_nm2: i64,
    pub diffusion_nm2: i64,
}

impl AntennaArea {
    pub fn gate_um2(&self) -> f64 {
        self.gate_nm2 as f64 / 1e6
    }

    pub fn diffusion_um2(&self) -> f64 {
        self.diffusion_nm2 as f64 / 1e6
    }
}

// Net cover of one grid cell on GatPoly or Cont.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Cover {
    Empty,
    Net(usize),
    Unnamed,
    Short(usize, usize),
}

impl Cover {
    fn add(self, net: Option<usize>) -> Cover {
        match (self, net) {
            (Cover::Empty, Some(n)) => Cover::Net(n),
            (Cover::Empty, None) => Cover::Unnamed,
            (Cover::Net(a), Some(b)) if a != b => Cover::Short(a.min(b), a.max(b)),
            (Cover::Net(_), None) => Cover::Unnamed,
            (other, _) => other,
        }
    }
}

/// Gate and diffusion area of every net of a drawn cell.
///
/// Activ is device diffusion where pSD and NWell agree (NMOS outside both, PMOS inside
/// both) and a tap where they differ, which is how LVS tells them apart. The net on an
/// Activ shape is not used. A gate is GatPoly over device diffusion and counts for the
/// GatPoly's net. Each device diffusion piece left between the gates counts for the net
/// of the contacts inside it, and a piece with no contact is an inner stack node that
/// counts for no net. Overlapping shapes are merged before measuring.
pub fn antenna_areas(cell: &Cell) -> Result<BTreeMap<String, AntennaArea>, GeomError> {
    let fail = |message: String| Err(GeomError(format!("{}: {message}", cell.name)));
    let layers = [
        LayerKind::Activ,
        LayerKind::GatPoly,
        LayerKind::Cont,
        LayerKind::PSd,
        LayerKind::NWell,
    ];

    // NETS
    let mut names: Vec<&str> = Vec::new();
    for shape in cell.shapes.iter().filter(|s| layers.contains(&s.layer)) {
        if shape.rect.is_empty() {
            return fail(format!("empty {:?} shape at {:?}", shape.layer, shape.rect));
        }
        if let Some(net) = shape.net.as_deref() {
            if !names.contains(&net) {
                names.push(net);
            }
        }
    }
    names.sort_unstable();
    let index_of = |net: Option<&str>| net.map(|n| names.binary_search(&n).unwrap());

    // GRID
    let mut xs = Vec::new();
    let mut ys = Vec::new();
    for shape in cell.shapes.iter().filter(|s| layers.contains(&s.layer)) {
        xs.extend([shape.rect.x0, shape.rect.x1]);
        ys.extend([shape.rect.y0, shape.rect.y1]);
    }
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    let columns = xs.len().saturating_sub(1);
    let rows = ys.len().saturating_sub(1);
    let at = |column: usize, row: usize| row * columns + column;
    let mut activ = vec![false; columns * rows];
    let mut well = vec![false; columns * rows];
    let mut implant = vec![false; columns * rows];
    let mut poly = vec![Cover::Empty; columns * rows];
    let mut cont = vec![Cover::Empty; columns * rows];
    for shape in cell.shapes.iter().filter(|s| layers.contains(&s.layer)) {
        let r = shape.rect;
        let (c0, c1) = (span(&xs, r.x0), span(&xs, r.x1));
        let (r0, r1) = (span(&ys, r.y0), span(&ys, r.y1));
        let net = index_of(shape.net.as_deref());
        for row in r0..r1 {
            for column in c0..c1 {
                let i = at(column, row);
                match shape.layer {
                    LayerKind::Activ => activ[i] = true,
                    LayerKind::NWell => well[i] = true,
                    LayerKind::PSd => implant[i] = true,
                    LayerKind::GatPoly => poly[i] = poly[i].add(net),
                    LayerKind::Cont => cont[i] = cont[i].add(net),
                    _ => {}
                }
            }
        }
    }
    let device = |i: usize| activ[i] && well[i] == implant[i];
    let area = |i: usize| {
        (xs[i % columns + 1] - xs[i % columns]) * (ys[i / columns + 1] - ys[i / columns])
    };
    let place = |i: usize| format!("({}, {}) nm", xs[i % columns], ys[i / columns]);

    // GATES
    let mut areas: BTreeMap<String, AntennaArea> = BTreeMap::new();
    for i in 0..columns * rows {
        if !activ[i] || poly[i] == Cover::Empty {
            continue;
        }
        if !device(i) {
            return fail(format!("GatPoly crosses tap Activ at {}", place(i)));
        }
        if cont[i] != Cover::Empty {
            return fail(format!("Cont on a gate at {}", place(i)));
        }
        match poly[i] {
            Cover::Net(n) => areas.entry(names[n].to_string()).or_default().gate_nm2 += area(i),
            Cover::Unnamed => {
                return fail(format!("GatPoly with no net crosses Activ at {}", place(i)))
            }
            Cover::Short(a, b) => {
                return fail(format!(
                    "GatPoly of {} and {} overlap on Activ at {}",
                    names[a],
                    names[b],
                    place(i)
                ))
            }
            Cover::Empty => unreachable!(),
        }
    }

    // DIFFUSION PIECES
    let diffusion = |i: usize| device(i) && poly[i] == Cover::Empty;
    let mut seen = vec![false; columns * rows];
    for start in 0..columns * rows {
        if seen[start] || !diffusion(start) {
            continue;
        }
        seen[start] = true;
        let mut stack = vec![start];
        let mut total = 0;
        let mut owner: Option<(usize, usize)> = None;
        while let Some(i) = stack.pop() {
            total += area(i);
            match cont[i] {
                Cover::Empty => {}
                Cover::Net(n) => match owner {
                    Some((m, first)) if m != n => {
                        let (a, b) = (names[m].min(names[n]), names[m].max(names[n]));
                        return fail(format!(
                            "a diffusion piece holds contacts of {a} and {b}, at {} and {}",
                            place(first),
                            place(i)
                        ));
                    }
                    Some(_) => {}
                    None => owner = Some((n, i)),
                },
                Cover::Unnamed => {
                    return fail(format!("Cont with no net on Activ at {}", place(i)))
                }
                Cover::Short(a, b) => {
                    return fail(format!(
                        "Cont of {} and {} overlap on Activ at {}",
                        names[a],
                        names[b],
                        place(i)
                    ))
                }
            }
            let (column, row) = (i % columns, i / columns);
            let mut next = Vec::with_capacity(4);
            if column > 0 {
                next.push(i - 1);
            }
            if column + 1 < columns {
                next.push(i + 1);
            }
            if row > 0 {
                next.push(i - columns);
            }
            if row + 1 < rows {
                next.push(i + columns);
            }
            for j in next {
                if !seen[j] && diffusion(j) {
                    seen[j] = true;
                    stack.push(j);
                }
            }
        }
        if let Some((n, _)) = owner {
            areas.entry(names[n].to_string()).or_default().diffusion_nm2 += total;
        }
    }
    Ok(areas)
}

// Index of a coordinate that is on the grid.
fn span(grid: &[i64], value: i64) -> usize {
    grid.binary_search(&value)
        .expect("every shape edge is a grid line")
}
