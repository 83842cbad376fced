use geom::{contact_column, poly_contact, Cell, GeomError, LayerKind, Rect, RuleSet};

/// Shapes of one cell, drawn from the rules table.
pub struct Draw<'a> {
    pub cell: Cell,
    pub rules: &'a RuleSet,
}

impl Draw<'_> {
    pub fn m1(&mut self, rect: Rect, net: &str) {
        self.cell.add_net(LayerKind::Metal1, rect, net);
    }

    /// A straight gate column from y0 to y1, of the drawn length.
    pub fn gate(&mut self, x: i64, y0: i64, y1: i64, net: &str) {
        let half = self.rules.poly_width / 2;
        self.cell.add_net(
            LayerKind::GatPoly,
            Rect::new(x - half, y0, x + half, y1),
            net,
        );
    }

    /// A contact on a square poly pad centred at (x, y), with a Metal1 pad that takes its
    /// end caps above and below. Returns the Metal1 pad.
    pub fn poly_pad(&mut self, x: i64, y: i64, net: &str) -> Rect {
        let (cont, pad) = poly_contact(self.rules, x, y);
        self.cell.add_net(LayerKind::GatPoly, pad, net);
        self.cell.add_net(LayerKind::Cont, cont, net);
        let metal = cont.grow_xy(self.rules.m1_over_cont, self.rules.m1_endcap_cont);
        self.m1(metal, net);
        metal
    }

    /// Diffusion contacts in a column across a band and the Metal1 strap over them.
    /// Returns the strap.
    pub fn diffusion(&mut self, x: i64, band: (i64, i64), net: &str) -> Result<Rect, GeomError> {
        let conts = contact_column(self.rules, x, band.0, band.1)?;
        let bottom = conts.iter().map(|c| c.y0).min().unwrap_or(band.0);
        let top = conts.iter().map(|c| c.y1).max().unwrap_or(band.1);
        for cont in conts {
            self.cell.add_net(LayerKind::Cont, cont, net);
        }
        let half = self.rules.cont_size / 2;
        let strap = Rect::new(
            x - half - self.rules.m1_over_cont,
            bottom - self.rules.m1_endcap_cont,
            x + half + self.rules.m1_over_cont,
            top + self.rules.m1_endcap_cont,
        );
        self.m1(strap, net);
        Ok(strap)
    }

    pub fn activ(&mut self, x0: i64, x1: i64, band: (i64, i64)) {
        self.cell
            .add(LayerKind::Activ, Rect::new(x0, band.0, x1, band.1));
    }

    /// A vertical Metal1 wire of the narrowest width, centred on x.
    pub fn riser(&mut self, x: i64, y0: i64, y1: i64, net: &str) {
        let half = self.rules.m1_width / 2;
        self.m1(Rect::new(x - half, y0, x + half, y1), net);
    }

    /// A horizontal Metal1 wire of the narrowest width, centred on y.
    pub fn track(&mut self, y: i64, x0: i64, x1: i64, net: &str) {
        let half = self.rules.m1_width / 2;
        self.m1(Rect::new(x0, y - half, x1, y + half), net);
    }

    /// A pin shape labelled at its centre.
    pub fn pin(&mut self, rect: Rect, net: &str) {
        self.m1(rect, net);
        self.cell.add_net(LayerKind::Metal1Pin, rect, net);
        self.cell.label(
            LayerKind::Metal1Text,
            net,
            (rect.x0 + rect.x1) / 2,
            (rect.y0 + rect.y1) / 2,
        );
    }
}
