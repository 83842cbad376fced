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
}

impl Template {
    pub fn from_rules(rules: &Rules) -> Result<Template, GeomError> {
        Ok(Template {
            site_width: rules.nm("site.width")?,
            row_height: rules.nm("row.height")?,
            rail_width: rules.nm("rail.width")?,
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
    /// full-width tap strips with a contact under each site, pSD edges and the shared NWell.
    pub fn base(&self, name: &str, sites: i64, rules: &RuleSet) -> Result<Cell, GeomError> {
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
        let taps = [(PTAP_LOWER, "VSS"), (NTAP, "VDD"), (PTAP_UPPER, "VSS")];
        for ((y0, y1), net) in taps {
            cell.add_net(LayerKind::Activ, Rect::new(0, y0, width, y1), net);
            for site in 0..sites {
                let cx = site * self.site_width + self.site_width / 2;
                for cont in contact_column(rules, cx, y0, y1)? {
                    cell.add_net(LayerKind::Cont, cont, net);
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
