/// Converts um to integer nm, the database unit of every layout here.
pub fn nm(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// Rectangle from two corners in nm, in any order.
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    pub fn um(xa: f64, ya: f64, xb: f64, yb: f64) -> Rect {
        Rect::new(nm(xa), nm(ya), nm(xb), nm(yb))
    }

    /// Rectangle of the given size centred on a point.
    pub fn centred(cx: i64, cy: i64, width: i64, height: i64) -> Rect {
        Rect::new(
            cx - width / 2,
            cy - height / 2,
            cx - width / 2 + width,
            cy - height / 2 + height,
        )
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    pub fn is_empty(&self) -> bool {
        self.x1 <= self.x0 || self.y1 <= self.y0
    }

    pub fn grow(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn grow_xy(&self, bx: i64, by: i64) -> Rect {
        Rect::new(self.x0 - bx, self.y0 - by, self.x1 + bx, self.y1 + by)
    }

    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    /// Mirror about the vertical line x = axis.
    pub fn mirror_x_about(&self, axis: i64) -> Rect {
        Rect::new(2 * axis - self.x0, self.y0, 2 * axis - self.x1, self.y1)
    }

    /// Mirror about the horizontal line y = axis.
    pub fn mirror_y_about(&self, axis: i64) -> Rect {
        Rect::new(self.x0, 2 * axis - self.y0, self.x1, 2 * axis - self.y1)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    /// Overlap of two rectangles, empty when they only touch or are apart.
    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let r = Rect {
            x0: self.x0.max(other.x0),
            y0: self.y0.max(other.y0),
            x1: self.x1.min(other.x1),
            y1: self.y1.min(other.y1),
        };
        if r.is_empty() {
            None
        } else {
            Some(r)
        }
    }

    /// True when the rectangles overlap or share part of an edge or a corner.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    /// Squared Euclidean distance between the nearest points of two rectangles.
    pub fn distance_sq(&self, other: &Rect) -> i64 {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0);
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0);
        dx * dx + dy * dy
    }

    pub fn on_grid(&self, grid: i64) -> bool {
        [self.x0, self.y0, self.x1, self.y1]
            .iter()
            .all(|v| v.rem_euclid(grid) == 0)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn corners_in_any_order() {
        assert_eq!(Rect::new(5, 7, 1, 2), Rect::new(1, 2, 5, 7));
        assert_eq!(Rect::um(0.5, 0.2, 0.1, 0.3), Rect::new(100, 200, 500, 300));
    }

    #[test]
    fn distance_side_and_corner() {
        let a = Rect::new(0, 0, 100, 100);
        assert_eq!(a.distance_sq(&Rect::new(150, 0, 200, 100)), 2500);
        assert_eq!(
            a.distance_sq(&Rect::new(130, 140, 200, 200)),
            30 * 30 + 40 * 40
        );
        assert_eq!(a.distance_sq(&Rect::new(100, 0, 200, 100)), 0);
        assert!(a.touches(&Rect::new(100, 100, 200, 200)));
        assert!(a.intersection(&Rect::new(100, 0, 200, 100)).is_none());
    }

    #[test]
    fn mirror_twice_is_identity() {
        let a = Rect::new(10, 20, 40, 90);
        assert_eq!(a.mirror_x_about(500).mirror_x_about(500), a);
        assert_eq!(a.mirror_y_about(0), Rect::new(10, -90, 40, -20));
    }

    #[test]
    fn grid_check() {
        assert!(Rect::new(0, 5, 10, 15).on_grid(5));
        assert!(!Rect::new(0, 5, 12, 15).on_grid(5));
        assert!(Rect::new(-5, -10, 0, 5).on_grid(5));
    }
}
