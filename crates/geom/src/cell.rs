use crate::rect::Rect;
use crate::GeomError;
use rules::Rules;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum LayerKind {
    Activ,
    GatPoly,
    Cont,
    PSd,
    NWell,
    Metal1,
    Metal1Pin,
    Metal1Text,
    Via1,
    Metal2,
    Metal2Pin,
    Metal2Text,
    Boundary,
}

impl LayerKind {
    pub const ALL: [LayerKind; 13] = [
        LayerKind::Activ,
        LayerKind::GatPoly,
        LayerKind::Cont,
        LayerKind::PSd,
        LayerKind::NWell,
        LayerKind::Metal1,
        LayerKind::Metal1Pin,
        LayerKind::Metal1Text,
        LayerKind::Via1,
        LayerKind::Metal2,
        LayerKind::Metal2Pin,
        LayerKind::Metal2Text,
        LayerKind::Boundary,
    ];

    /// Name of the layer in the rules table.
    pub fn table_name(self) -> &'static str {
        match self {
            LayerKind::Activ => "Activ",
            LayerKind::GatPoly => "GatPoly",
            LayerKind::Cont => "Cont",
            LayerKind::PSd => "pSD",
            LayerKind::NWell => "NWell",
            LayerKind::Metal1 => "Metal1",
            LayerKind::Metal1Pin => "Metal1.pin",
            LayerKind::Metal1Text => "Metal1.text",
            LayerKind::Via1 => "Via1",
            LayerKind::Metal2 => "Metal2",
            LayerKind::Metal2Pin => "Metal2.pin",
            LayerKind::Metal2Text => "Metal2.text",
            LayerKind::Boundary => "prBoundary",
        }
    }

    /// Rule that gives the least space between two shapes of this layer, where one applies.
    pub fn space_rule(self) -> Option<&'static str> {
        match self {
            LayerKind::Activ => Some("Act.b"),
            LayerKind::GatPoly => Some("Gat.b"),
            LayerKind::Cont => Some("Cnt.b"),
            LayerKind::PSd => Some("pSD.b"),
            LayerKind::NWell => Some("NW.b"),
            LayerKind::Metal1 => Some("M1.b"),
            LayerKind::Via1 => Some("V1.b"),
            LayerKind::Metal2 => Some("M2.b"),
            _ => None,
        }
    }
}

/// GDS layer and datatype of each layer kind, taken from the rules table.
#[derive(Debug, Clone)]
pub struct LayerMap {
    entries: Vec<(LayerKind, (u16, u16))>,
}

impl LayerMap {
    pub fn from_rules(rules: &Rules) -> Result<LayerMap, GeomError> {
        let mut entries = Vec::new();
        for kind in LayerKind::ALL {
            entries.push((kind, rules.layer(kind.table_name())?));
        }
        Ok(LayerMap { entries })
    }

    pub fn get(&self, kind: LayerKind) -> (u16, u16) {
        self.entries
            .iter()
            .find(|(k, _)| *k == kind)
            .map(|(_, v)| *v)
            .expect("every layer kind is in the map")
    }

    #[cfg(test)]
    pub(crate) fn fixed_for_tests() -> LayerMap {
        let numbers = [
            (1, 0),
            (5, 0),
            (6, 0),
            (14, 0),
            (31, 0),
            (8, 0),
            (8, 2),
            (8, 25),
            (19, 0),
            (10, 0),
            (10, 2),
            (10, 25),
            (189, 4),
        ];
        LayerMap {
            entries: LayerKind::ALL.iter().copied().zip(numbers).collect(),
        }
    }

    pub fn kind_of(&self, layer: u16, datatype: u16) -> Option<LayerKind> {
        self.entries
            .iter()
            .find(|(_, v)| *v == (layer, datatype))
            .map(|(k, _)| *k)
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Shape {
    pub layer: LayerKind,
    pub rect: Rect,
    pub net: Option<String>,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Label {
    pub layer: LayerKind,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

/// A flat layout cell. The origin is the lower left corner of the placement boundary.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    pub width: i64,
    pub height: i64,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
}

impl Cell {
    pub fn new(name: &str, width: i64, height: i64) -> Cell {
        Cell {
            name: name.to_string(),
            width,
            height,
            shapes: Vec::new(),
            labels: Vec::new(),
        }
    }

    pub fn boundary(&self) -> Rect {
        Rect::new(0, 0, self.width, self.height)
    }

    pub fn add(&mut self, layer: LayerKind, rect: Rect) {
        self.shapes.push(Shape {
            layer,
            rect,
            net: None,
        });
    }

    pub fn add_net(&mut self, layer: LayerKind, rect: Rect, net: &str) {
        self.shapes.push(Shape {
            layer,
            rect,
            net: Some(net.to_string()),
        });
    }

    /// A Manhattan wire of the given width through the points, each segment
    /// extended by half the width at both ends so that corners are filled.
    pub fn path(
        &mut self,
        layer: LayerKind,
        points: &[(i64, i64)],
        width: i64,
        net: &str,
    ) -> Result<(), GeomError> {
        if points.len() < 2 || width <= 0 || width % 2 != 0 {
            return Err(GeomError(format!(
                "{}: a path needs two points or more and an even width above zero",
                self.name
            )));
        }
        let half = width / 2;
        for pair in points.windows(2) {
            let ((xa, ya), (xb, yb)) = (pair[0], pair[1]);
            if xa != xb && ya != yb {
                return Err(GeomError(format!(
                    "{}: path segment ({xa}, {ya}) to ({xb}, {yb}) is not horizontal or vertical",
                    self.name
                )));
            }
            self.add_net(layer, Rect::new(xa, ya, xb, yb).grow(half), net);
        }
        Ok(())
    }

    pub fn label(&mut self, layer: LayerKind, text: &str, x: i64, y: i64) {
        self.labels.push(Label {
            layer,
            text: text.to_string(),
            x,
            y,
        });
    }

    pub fn on(&self, layer: LayerKind) -> impl Iterator<Item = &Shape> {
        self.shapes.iter().filter(move |s| s.layer == layer)
    }

    /// Bounding box of every shape.
    pub fn extent(&self) -> Option<Rect> {
        self.shapes
            .iter()
            .map(|s| s.rect)
            .reduce(|a, b| a.union(&b))
    }

    /// The cell flipped about its vertical centre line, keeping the origin at the lower left.
    pub fn flipped_y(&self) -> Cell {
        let mut out = self.clone();
        for s in &mut out.shapes {
            s.rect = s.rect.mirror_x_about(0).shift(self.width, 0);
        }
        for l in &mut out.labels {
            l.x = self.width - l.x;
        }
        out
    }

    /// The cell flipped about its horizontal centre line, keeping the origin at the lower left.
    pub fn flipped_x(&self) -> Cell {
        let mut out = self.clone();
        for s in &mut out.shapes {
            s.rect = s.rect.mirror_y_about(0).shift(0, self.height);
        }
        for l in &mut out.labels {
            l.y = self.height - l.y;
        }
        out
    }

    /// Every shape and label moved by (dx, dy).
    pub fn shifted(&self, dx: i64, dy: i64) -> Cell {
        let mut out = self.clone();
        for s in &mut out.shapes {
            s.rect = s.rect.shift(dx, dy);
        }
        for l in &mut out.labels {
            l.x += dx;
            l.y += dy;
        }
        out
    }

    /// A flat array of copies, columns side by side and rows stacked, each at the cell's own pitch.
    pub fn array(&self, name: &str, columns: usize, rows: usize) -> Cell {
        let mut out = Cell::new(name, self.width * columns as i64, self.height * rows as i64);
        for row in 0..rows {
            for column in 0..columns {
                let copy = self.shifted(self.width * column as i64, self.height * row as i64);
                out.shapes.extend(copy.shapes);
                out.labels.extend(copy.labels);
            }
        }
        out
    }

    /// Places another cell's shapes into this one, moved by (dx, dy).
    pub fn merge_from(&mut self, other: &Cell, dx: i64, dy: i64) {
        let copy = other.shifted(dx, dy);
        self.shapes.extend(copy.shapes);
        self.labels.extend(copy.labels);
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample() -> Cell {
        let mut c = Cell::new("c", 1000, 2000);
        c.add_net(LayerKind::Metal1, Rect::new(100, 200, 300, 500), "A");
        c.label(LayerKind::Metal1Text, "A", 200, 300);
        c
    }

    #[test]
    fn flips_keep_the_boundary() {
        let c = sample();
        let y = c.flipped_y();
        assert_eq!(y.shapes[0].rect, Rect::new(700, 200, 900, 500));
        assert_eq!((y.labels[0].x, y.labels[0].y), (800, 300));
        let x = c.flipped_x();
        assert_eq!(x.shapes[0].rect, Rect::new(100, 1500, 300, 1800));
        assert_eq!(c.flipped_y().flipped_y(), c);
        assert_eq!(c.flipped_x().flipped_x(), c);
    }

    #[test]
    fn path_fills_corners_and_refuses_diagonals() {
        let mut c = Cell::new("p", 1000, 1000);
        c.path(
            LayerKind::Metal1,
            &[(100, 100), (500, 100), (500, 600)],
            200,
            "N",
        )
        .unwrap();
        assert_eq!(c.shapes[0].rect, Rect::new(0, 0, 600, 200));
        assert_eq!(c.shapes[1].rect, Rect::new(400, 0, 600, 700));
        assert!(c
            .path(LayerKind::Metal1, &[(0, 0), (100, 100)], 200, "N")
            .is_err());
        assert!(c.path(LayerKind::Metal1, &[(0, 0)], 200, "N").is_err());
        assert!(c
            .path(LayerKind::Metal1, &[(0, 0), (0, 100)], 0, "N")
            .is_err());
    }

    #[test]
    fn array_places_copies_at_pitch() {
        let a = sample().array("a", 3, 2);
        assert_eq!((a.width, a.height), (3000, 4000));
        assert_eq!(a.shapes.len(), 6);
        assert!(a
            .shapes
            .iter()
            .any(|s| s.rect == Rect::new(2100, 2200, 2300, 2500)));
    }
}
