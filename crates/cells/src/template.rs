use geom::{contact_column, Cell, GeomError, LayerKind, Rect, RuleSet};
use rules::Rules;

// TEMPLATE HEIGHTS (nm)
// Rails and row height come from the kit's stdcell LEF through the rules table.
// Tap strips, pSD and NWell edges are those of the kit's sg13g2_inv_1 GDS and its
// mirror about the middle rail; a test reads them back from the kit.
pub const PTAP_LOWER: (i64, i64) = (-150, 150);
pub const NTAP: (i64, i64) = (3630, 3930);
pub const PTAP_UPPER: (i64, i64) = (7410, 7710);
pub const PSD_PTAP_LOWER: (i64, i64) = (-180, 180);
pub const PSD_PMOS_LOWER: (i64, i64) = (1760, 3600);
pub const PSD_PMOS_UPPER: (i64, i64) = (3960, 5800);
pub const PSD_PTAP_UPPER: (i64, i64) = (7380, 7740);
pub const NWELL: (i64, i64) = (1750, 5810);
pub const PSD_OVERHANG: i64 = 70; // past both side edges, as the kit's cells
pub const NWELL_OVERHANG: i64 = 240;
pub const SITE_NAME: &str = "IxbankSite2H";

/// Site width, row height and rail width from the rules table.
#[derive(Debug, Clone, Copy)]
pub struct Template {
    pub site_width: i64,
    pub row_height: i64,
    pub rail_width: i64,
    pub pin_width: i64, // narrowest signal pin where a via may land
}

impl Template {
    pub fn from_rules(rules: &Rules) -> Result<Template, GeomError> {
        Ok(Template {
            site_width: rules.nm("site.width")?,
            row_height: rules.nm("row.height")?,
            rail_width: rules.nm("rail.width")?,
            pin_width: rules.nm("pin.width")?,
        })
    }

    pub fn height(&self) -> i64 {
        2 * self.row_height
    }

    /// Rails of a cell `width` wide: lower VSS, middle VDD, upper VSS.
    pub fn rails(&self, width: i64) -> [(Rect, &'static str); 3] {
        let half = self.rail_width / 2;
        let rail = |y: i64| Rect::new(0, y - half, width, y + half);
        [
            (rail(0), "VSS"),
            (rail(self.row_height), "VDD"),
            (rail(self.height()), "VSS"),
        ]
    }

    /// An empty double-height cell of `sites` sites: rails with their pins and labels,
    /// tap strips with a contact under each site (or one per middle piece that misses them), pSD edges and the shared NWell.
    /// `crossings` are the centre lines of gates that cross the middle rail; the middle
    /// tap strip is cut around them (see `middle_taps`).
    pub fn base(
        &self,
        name: &str,
        sites: i64,
        crossings: &[i64],
        rules: &RuleSet,
    ) -> Result<Cell, GeomError> {
        if sites < 1 {
            return Err(GeomError(format!("{name}: a cell needs one site or more")));
        }
        let width = sites * self.site_width;
        let mut cell = Cell::new(name, width, self.height());

        // rails
        for (rect, net) in self.rails(width) {
            cell.add_net(LayerKind::Metal1, rect, net);
            cell.add_net(LayerKind::Metal1Pin, rect, net);
            let centre_y = (rect.y0 + rect.y1) / 2;
            cell.label(LayerKind::Metal1Text, net, width / 2, centre_y);
        }

        // tap strips
        let middle = middle_taps(name, width, crossings, rules)?;
        let strips = [
            (PTAP_LOWER, "VSS", vec![(0, width)]),
            (NTAP, "VDD", middle),
            (PTAP_UPPER, "VSS", vec![(0, width)]),
        ];
        for ((y0, y1), net, pieces) in strips {
            for (x0, x1) in pieces {
                cell.add_net(LayerKind::Activ, Rect::new(x0, y0, x1, y1), net);
                let reach = rules.cont_size / 2 + rules.activ_over_cont;
                let mut centres: Vec<i64> = (0..sites)
                    .map(|site| site * self.site_width + self.site_width / 2)
                    .filter(|cx| cx - reach >= x0 && cx + reach <= x1)
                    .collect();
                // a piece between two gaps may miss every site centre
                if centres.is_empty() {
                    let middle = (x0 + x1) / 2;
                    centres.push(middle - middle.rem_euclid(rules.grid));
                }
                for cx in centres {
                    for cont in contact_column(rules, cx, y0, y1)? {
                        cell.add_net(LayerKind::Cont, cont, net);
                    }
                }
            }
        }

        // implant and well
        for (y0, y1) in [
            PSD_PTAP_LOWER,
            PSD_PMOS_LOWER,
            PSD_PMOS_UPPER,
            PSD_PTAP_UPPER,
        ] {
            cell.add(
                LayerKind::PSd,
                Rect::new(-PSD_OVERHANG, y0, width + PSD_OVERHANG, y1),
            );
        }
        cell.add_net(
            LayerKind::NWell,
            Rect::new(-NWELL_OVERHANG, NWELL.0, width + NWELL_OVERHANG, NWELL.1),
            "VDD",
        );
        Ok(cell)
    }
}

/// Pieces of the middle tap strip, as x ranges, for a cell `width` wide whose gates cross
/// the middle rail at `crossings`. Each crossing clears Gat.d on both sides of the gate.
/// A piece that would be too short to hold a contact and meet Act.d is dropped, so
/// crossings close together share one gap and a gap near a side edge runs to the edge.
/// The strip must keep at least one piece.
pub fn middle_taps(
    name: &str,
    width: i64,
    crossings: &[i64],
    rules: &RuleSet,
) -> Result<Vec<(i64, i64)>, GeomError> {
    let half_gap = rules.poly_width / 2 + rules.poly_to_activ;
    let height = NTAP.1 - NTAP.0;
    let by_area = (rules.activ_area + height - 1) / height;
    let by_contact = rules.cont_size + 2 * rules.activ_over_cont;
    let shortest = by_area.max(by_contact);
    let shortest = (shortest + rules.grid - 1) / rules.grid * rules.grid;

    let mut sorted = crossings.to_vec();
    sorted.sort_unstable();
    let mut pieces = Vec::new();
    let mut start = 0;
    for x in sorted {
        if x - half_gap < 0 || x + half_gap > width {
            return Err(GeomError(format!(
                "{name}: a gate crossing the middle rail at x = {x} nm leaves the cell"
            )));
        }
        if x - half_gap - start >= shortest {
            pieces.push((start, x - half_gap));
        }
        start = start.max(x + half_gap);
    }
    if width - start >= shortest {
        pieces.push((start, width));
    }
    if pieces.is_empty() {
        return Err(GeomError(format!(
            "{name}: the middle tap strip keeps no piece long enough for a contact"
        )));
    }
    Ok(pieces)
}
