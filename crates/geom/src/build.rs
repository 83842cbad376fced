use crate::rect::Rect;
use crate::GeomError;
use rules::Rules;

/// The rule values that drawing needs, in nm, read once from the rules table.
#[derive(Debug, Clone)]
pub struct RuleSet {
    pub grid: i64,
    pub activ_width: i64,
    pub activ_space: i64,
    pub activ_extension: i64,
    pub activ_area: i64,
    pub poly_width: i64,
    pub poly_space: i64,
    pub poly_endcap: i64,
    pub poly_to_activ: i64,
    pub poly_area: i64,
    pub cont_size: i64,
    pub cont_space: i64,
    pub activ_over_cont: i64,
    pub poly_over_cont: i64,
    pub poly_cont_to_activ: i64,
    pub cont_to_gate: i64,
    pub m1_width: i64,
    pub m1_space: i64,
    pub m1_over_cont: i64,
    pub m1_endcap_cont: i64,
    pub m1_area: i64,
    pub m1_wide_space: i64,
    pub via1_size: i64,
    pub via1_space: i64,
    pub m1_over_via1: i64,
    pub m1_endcap_via1: i64,
    pub m2_width: i64,
    pub m2_space: i64,
    pub m2_over_via1: i64,
    pub m2_endcap_via1: i64,
    pub m2_area: i64,
    pub psd_over_pactiv: i64,
    pub psd_to_nactiv: i64,
    pub psd_over_pgate: i64,
    pub psd_to_ngate: i64,
    pub nwell_over_pactiv: i64,
    pub nwell_to_nactiv: i64,
}

/// Areas are given in um2 in the table, and held here in nm2.
fn area(rules: &Rules, name: &str) -> Result<i64, GeomError> {
    Ok((rules.um(name)? * 1.0e6).round() as i64)
}

impl RuleSet {
    pub fn from_rules(rules: &Rules) -> Result<RuleSet, GeomError> {
        Ok(RuleSet {
            grid: rules.nm("grid")?,
            activ_width: rules.nm("Act.a")?,
            activ_space: rules.nm("Act.b")?,
            activ_extension: rules.nm("Act.c")?,
            activ_area: area(rules, "Act.d")?,
            poly_width: rules.nm("Gat.a")?,
            poly_space: rules.nm("Gat.b")?,
            poly_endcap: rules.nm("Gat.c")?,
            poly_to_activ: rules.nm("Gat.d")?,
            poly_area: area(rules, "Gat.e")?,
            cont_size: rules.nm("Cnt.a")?,
            cont_space: rules.nm("Cnt.b")?,
            activ_over_cont: rules.nm("Cnt.c")?,
            poly_over_cont: rules.nm("Cnt.d")?,
            poly_cont_to_activ: rules.nm("Cnt.e")?,
            cont_to_gate: rules.nm("Cnt.f")?,
            m1_width: rules.nm("M1.a")?,
            m1_space: rules.nm("M1.b")?,
            m1_over_cont: rules.nm("M1.c")?,
            m1_endcap_cont: rules.nm("M1.c1")?,
            m1_area: area(rules, "M1.d")?,
            m1_wide_space: rules.nm("M1.e")?,
            via1_size: rules.nm("V1.a")?,
            via1_space: rules.nm("V1.b")?,
            m1_over_via1: rules.nm("V1.c")?,
            m1_endcap_via1: rules.nm("V1.c1")?,
            m2_width: rules.nm("M2.a")?,
            m2_space: rules.nm("M2.b")?,
            m2_over_via1: rules.nm("M2.c")?,
            m2_endcap_via1: rules.nm("M2.c1")?,
            m2_area: area(rules, "M2.d")?,
            psd_over_pactiv: rules.nm("pSD.c")?,
            psd_to_nactiv: rules.nm("pSD.d")?,
            psd_over_pgate: rules.nm("pSD.i")?,
            psd_to_ngate: rules.nm("pSD.j")?,
            nwell_over_pactiv: rules.nm("NW.c")?,
            nwell_to_nactiv: rules.nm("NW.d")?,
        })
    }

    /// Contact pitch in a column.
    pub fn cont_pitch(&self) -> i64 {
        self.cont_size + self.cont_space
    }

    /// Least distance from a gate's centre line to the centre of a diffusion contact beside it.
    pub fn gate_to_cont(&self) -> i64 {
        self.poly_width / 2 + self.cont_to_gate + self.cont_size / 2
    }
}

/// Contacts in one column at x = cx, as many as fit between y0 and y1 of the diffusion,
/// centred in it. An error when not even one fits.
pub fn contact_column(rules: &RuleSet, cx: i64, y0: i64, y1: i64) -> Result<Vec<Rect>, GeomError> {
    let room = y1 - y0 - 2 * rules.activ_over_cont;
    if room < rules.cont_size {
        return Err(GeomError(format!(
            "no contact fits in a diffusion {} nm high (Cnt.a with Cnt.c on both ends)",
            y1 - y0
        )));
    }
    let count = (room - rules.cont_size) / rules.cont_pitch() + 1;
    let used = rules.cont_size + (count - 1) * rules.cont_pitch();
    let mut start = y0 + rules.activ_over_cont + (room - used) / 2;
    start -= start.rem_euclid(rules.grid);
    Ok((0..count)
        .map(|i| {
            let y = start + i * rules.cont_pitch();
            Rect::new(
                cx - rules.cont_size / 2,
                y,
                cx - rules.cont_size / 2 + rules.cont_size,
                y + rules.cont_size,
            )
        })
        .collect())
}

/// A contact on poly centred at (cx, cy) and the poly pad that encloses it by Cnt.d.
pub fn poly_contact(rules: &RuleSet, cx: i64, cy: i64) -> (Rect, Rect) {
    let cont = Rect::centred(cx, cy, rules.cont_size, rules.cont_size);
    (cont, cont.grow(rules.poly_over_cont))
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Via {
    pub cut: Rect,
    pub metal1: Rect,
    pub metal2: Rect,
}

/// A Via1 centred at (cx, cy). The Metal1 and Metal2 pads take their end caps along the
/// direction given (vertical true: end caps above and below).
pub fn via1(rules: &RuleSet, cx: i64, cy: i64, vertical: bool) -> Via {
    let cut = Rect::centred(cx, cy, rules.via1_size, rules.via1_size);
    let (m1x, m1y, m2x, m2y) = if vertical {
        (
            rules.m1_over_via1,
            rules.m1_endcap_via1,
            rules.m2_over_via1,
            rules.m2_endcap_via1,
        )
    } else {
        (
            rules.m1_endcap_via1,
            rules.m1_over_via1,
            rules.m2_endcap_via1,
            rules.m2_over_via1,
        )
    };
    Via {
        cut,
        metal1: cut.grow_xy(m1x, m1y),
        metal2: cut.grow_xy(m2x, m2y),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    pub(crate) fn kit_like() -> RuleSet {
        RuleSet {
            grid: 5,
            activ_width: 150,
            activ_space: 210,
            activ_extension: 230,
            activ_area: 122_000,
            poly_width: 130,
            poly_space: 180,
            poly_endcap: 180,
            poly_to_activ: 70,
            poly_area: 90_000,
            cont_size: 160,
            cont_space: 180,
            activ_over_cont: 70,
            poly_over_cont: 70,
            poly_cont_to_activ: 140,
            cont_to_gate: 110,
            m1_width: 160,
            m1_space: 180,
            m1_over_cont: 0,
            m1_endcap_cont: 50,
            m1_area: 90_000,
            m1_wide_space: 220,
            via1_size: 190,
            via1_space: 220,
            m1_over_via1: 10,
            m1_endcap_via1: 50,
            m2_width: 200,
            m2_space: 210,
            m2_over_via1: 5,
            m2_endcap_via1: 50,
            m2_area: 144_000,
            psd_over_pactiv: 180,
            psd_to_nactiv: 180,
            psd_over_pgate: 300,
            psd_to_ngate: 300,
            nwell_over_pactiv: 310,
            nwell_to_nactiv: 310,
        }
    }

    #[test]
    fn contacts_fill_a_diffusion() {
        let r = kit_like();
        let two = contact_column(&r, 1000, 480, 1120).unwrap();
        assert_eq!(two.len(), 2);
        assert!(two[0].y0 >= 480 + 70 && two[1].y1 <= 1120 - 70);
        assert!(two[1].y0 - two[0].y1 >= 180);
        let one = contact_column(&r, 1000, 480, 1110).unwrap();
        assert_eq!(one.len(), 1);
    }

    #[test]
    fn no_contact_in_a_narrow_diffusion() {
        let r = kit_like();
        assert!(contact_column(&r, 0, 0, 300).is_ok());
        assert!(contact_column(&r, 0, 0, 295).is_err());
    }

    #[test]
    fn via_pads_take_end_caps() {
        let r = kit_like();
        let v = via1(&r, 0, 0, true);
        assert_eq!(v.cut.width(), 190);
        assert_eq!((v.metal1.width(), v.metal1.height()), (210, 290));
        assert_eq!((v.metal2.width(), v.metal2.height()), (200, 290));
        let h = via1(&r, 0, 0, false);
        assert_eq!((h.metal1.width(), h.metal1.height()), (290, 210));
    }

    #[test]
    fn poly_pad_encloses_contact() {
        let r = kit_like();
        let (cont, pad) = poly_contact(&r, 500, 500);
        assert!(pad.contains(&cont));
        assert_eq!(pad.width(), 300);
    }
}
