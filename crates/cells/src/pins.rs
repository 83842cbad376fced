use geom::{Cell, LayerKind, Rect};

/// Where a Via1 landing pad (`long` by `short`, either way round) fits inside one of the
/// net's pin shapes with `space` to the Metal1 of every other net. The pad is tried on
/// the grid, and the first place found is returned.
pub fn via_landing(
    cell: &Cell,
    net: &str,
    long: i64,
    short: i64,
    space: i64,
    grid: i64,
) -> Option<Rect> {
    let others: Vec<Rect> = cell
        .on(LayerKind::Metal1)
        .filter(|s| s.net.as_deref() != Some(net))
        .map(|s| s.rect)
        .collect();
    let clear = |pad: &Rect| {
        others
            .iter()
            .all(|other| pad.distance_sq(other) >= space * space)
    };
    for pin in cell
        .on(LayerKind::Metal1Pin)
        .filter(|s| s.net.as_deref() == Some(net))
    {
        for (width, height) in [(long, short), (short, long)] {
            let mut y = pin.rect.y0;
            while y + height <= pin.rect.y1 {
                let mut x = pin.rect.x0;
                while x + width <= pin.rect.x1 {
                    let pad = Rect::new(x, y, x + width, y + height);
                    if clear(&pad) {
                        return Some(pad);
                    }
                    x += grid;
                }
                y += grid;
            }
        }
    }
    None
}

#[cfg(test)]
mod tests {
    use super::*;

    const LONG: i64 = 290;
    const SHORT: i64 = 210;
    const SPACE: i64 = 180;

    fn cell_with_pin(pin: Rect) -> Cell {
        let mut cell = Cell::new("c", 4000, 4000);
        cell.add_net(LayerKind::Metal1, pin, "A");
        cell.add_net(LayerKind::Metal1Pin, pin, "A");
        cell
    }

    #[test]
    fn pad_fits_a_pin_of_its_own_size_either_way_round() {
        let tall = cell_with_pin(Rect::new(1000, 1000, 1000 + SHORT, 1000 + LONG));
        assert!(via_landing(&tall, "A", LONG, SHORT, SPACE, 5).is_some());
        let wide = cell_with_pin(Rect::new(1000, 1000, 1000 + LONG, 1000 + SHORT));
        assert!(via_landing(&wide, "A", LONG, SHORT, SPACE, 5).is_some());
    }

    #[test]
    fn pin_one_grid_step_too_narrow_fails() {
        let narrow = cell_with_pin(Rect::new(1000, 1000, 1000 + SHORT - 5, 2000));
        assert_eq!(via_landing(&narrow, "A", LONG, SHORT, SPACE, 5), None);
        let short = cell_with_pin(Rect::new(1000, 1000, 1000 + SHORT, 1000 + LONG - 5));
        assert_eq!(via_landing(&short, "A", LONG, SHORT, SPACE, 5), None);
    }

    #[test]
    fn other_net_at_the_spacing_passes_and_one_step_closer_fails() {
        let pin = Rect::new(1000, 1000, 1000 + SHORT, 1000 + LONG);
        let mut at = cell_with_pin(pin);
        at.add_net(
            LayerKind::Metal1,
            Rect::new(1000 + SHORT + SPACE, 0, 2000, 3000),
            "B",
        );
        assert!(via_landing(&at, "A", LONG, SHORT, SPACE, 5).is_some());
        let mut closer = cell_with_pin(pin);
        closer.add_net(
            LayerKind::Metal1,
            Rect::new(1000 + SHORT + SPACE - 5, 0, 2000, 3000),
            "B",
        );
        assert_eq!(via_landing(&closer, "A", LONG, SHORT, SPACE, 5), None);
    }

    #[test]
    fn wider_pin_finds_room_away_from_a_close_neighbour_on_either_side() {
        for side in [-1, 1] {
            let pin = Rect::new(1000, 1000, 1000 + SHORT + 100, 1000 + LONG);
            let mut cell = cell_with_pin(pin);
            let neighbour = if side < 0 {
                Rect::new(0, 0, 1000 - SPACE + 60, 3000)
            } else {
                Rect::new(pin.x1 + SPACE - 60, 0, 4000, 3000)
            };
            cell.add_net(LayerKind::Metal1, neighbour, "B");
            let pad = via_landing(&cell, "A", LONG, SHORT, SPACE, 5).unwrap();
            assert!(pad.distance_sq(&neighbour) >= SPACE * SPACE);
        }
    }

    #[test]
    fn net_without_pin_shape_has_no_landing() {
        let cell = cell_with_pin(Rect::new(1000, 1000, 2000, 2000));
        assert_eq!(via_landing(&cell, "Z", LONG, SHORT, SPACE, 5), None);
    }
}
