use crate::cell::{Cell, LayerKind};
use crate::rect::Rect;
use crate::GeomError;
use rules::Rules;

/// Orientation of a placed copy: R0, flipped about the vertical axis (MY),
/// about the horizontal axis (MX), or both (R180).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Flip {
    R0,
    MY,
    MX,
    R180,
}

impl Flip {
    pub const ALL: [Flip; 4] = [Flip::R0, Flip::MY, Flip::MX, Flip::R180];

    pub fn apply(self, cell: &Cell) -> Cell {
        match self {
            Flip::R0 => cell.clone(),
            Flip::MY => cell.flipped_y(),
            Flip::MX => cell.flipped_x(),
            Flip::R180 => cell.flipped_x().flipped_y(),
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub enum AbutmentFault {
    Space {
        left: Flip,
        right: Flip,
        layer: LayerKind,
        rule: &'static str,
        found_nm: f64,
        rule_nm: i64,
        a: Rect,
        b: Rect,
    },
    Short {
        left: Flip,
        right: Flip,
        layer: LayerKind,
        nets: (String, String),
        a: Rect,
        b: Rect,
    },
}

impl std::fmt::Display for AbutmentFault {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match self {
            AbutmentFault::Space { left, right, layer, rule, found_nm, rule_nm, a, b } => write!(
                f,
                "{left:?}|{right:?}: {} space {:.0} nm under {rule} ({rule_nm} nm) between {a:?} and {b:?}",
                layer.table_name(),
                found_nm
            ),
            AbutmentFault::Short { left, right, layer, nets, a, b } => write!(
                f,
                "{left:?}|{right:?}: {} shorts {} to {} at {a:?} and {b:?}",
                layer.table_name(),
                nets.0,
                nets.1
            ),
        }
    }
}

/// Places two copies of the cell side by side in every pair of flips and lists each
/// pair of shapes, one from each copy, that is closer than its layer's space rule,
/// or that touches a shape of another net.
pub fn abutment_check(cell: &Cell, rules: &Rules) -> Result<Vec<AbutmentFault>, GeomError> {
    let mut faults = Vec::new();
    for left in Flip::ALL {
        for right in Flip::ALL {
            let a = left.apply(cell);
            let b = right.apply(cell).shifted(cell.width, 0);
            check_pair(&a, &b, left, right, rules, &mut faults)?;
        }
    }
    Ok(faults)
}

fn check_pair(
    a: &Cell,
    b: &Cell,
    left: Flip,
    right: Flip,
    rules: &Rules,
    faults: &mut Vec<AbutmentFault>,
) -> Result<(), GeomError> {
    for layer in LayerKind::ALL {
        let Some(rule) = layer.space_rule() else {
            continue;
        };
        let rule_nm = rules.nm(rule)?;

        // shapes far from the shared edge cannot interact
        let edge = a.width;
        let near = |r: &Rect| r.x1 >= edge - rule_nm && r.x0 <= edge + rule_nm;
        let from_a: Vec<_> = a.on(layer).filter(|s| near(&s.rect)).collect();
        let from_b: Vec<_> = b.on(layer).filter(|s| near(&s.rect)).collect();

        for sa in &from_a {
            for sb in &from_b {
                if sa.rect.touches(&sb.rect) {
                    if let (Some(na), Some(nb)) = (&sa.net, &sb.net) {
                        if na != nb {
                            faults.push(AbutmentFault::Short {
                                left,
                                right,
                                layer,
                                nets: (na.clone(), nb.clone()),
                                a: sa.rect,
                                b: sb.rect,
                            });
                        }
                    }
                    continue;
                }
                let d2 = sa.rect.distance_sq(&sb.rect);
                if d2 < rule_nm * rule_nm {
                    faults.push(AbutmentFault::Space {
                        left,
                        right,
                        layer,
                        rule,
                        found_nm: (d2 as f64).sqrt(),
                        rule_nm,
                        a: sa.rect,
                        b: sb.rect,
                    });
                }
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use rules::RuleEntry;
    use std::collections::BTreeMap;

    fn rules() -> Rules {
        let mut map = BTreeMap::new();
        for (name, value) in [
            ("Act.b", 0.21),
            ("Gat.b", 0.18),
            ("Cnt.b", 0.18),
            ("pSD.b", 0.31),
            ("NW.b", 0.62),
            ("M1.b", 0.18),
            ("V1.b", 0.22),
            ("M2.b", 0.21),
        ] {
            map.insert(
                name.to_string(),
                RuleEntry {
                    value,
                    file: "test".into(),
                    key: name.into(),
                },
            );
        }
        Rules {
            rules: map,
            layers: BTreeMap::new(),
            template: BTreeMap::new(),
        }
    }

    fn clean_cell() -> Cell {
        let mut c = Cell::new("t", 960, 7560);
        c.add_net(LayerKind::Metal1, Rect::new(0, -220, 960, 220), "VSS");
        c.add_net(LayerKind::Metal1, Rect::new(90, 500, 250, 1500), "A");
        c.add_net(LayerKind::Metal1, Rect::new(710, 500, 870, 1500), "Y");
        c.add(LayerKind::Activ, Rect::new(110, 480, 850, 1120));
        c
    }

    #[test]
    fn clean_cell_abuts_in_every_flip() {
        let faults = abutment_check(&clean_cell(), &rules()).unwrap();
        assert!(faults.is_empty(), "{faults:?}");
    }

    #[test]
    fn planted_space_error_at_the_shared_edge_is_found() {
        let mut c = clean_cell();
        // Metal1 0.05 um inside the right edge: 0.14 um from the left-edge wire of a copy
        c.add_net(LayerKind::Metal1, Rect::new(750, 2000, 910, 2600), "B");
        let faults = abutment_check(&c, &rules()).unwrap();
        assert!(faults
            .iter()
            .any(|f| matches!(f, AbutmentFault::Space { rule: "M1.b", .. })));
    }

    #[test]
    fn just_at_the_rule_passes_and_just_under_fails() {
        let mut at = clean_cell();
        at.add(LayerKind::Activ, Rect::new(110, 2000, 855, 2600));
        // 105 + 105 nm = Act.b exactly in R0|R0, since the copy's Activ starts 105 nm in
        at.add(LayerKind::Activ, Rect::new(105, 2000, 300, 2600));
        let faults = abutment_check(&at, &rules()).unwrap();
        assert!(
            faults.iter().all(|f| !matches!(
                f,
                AbutmentFault::Space {
                    rule: "Act.b",
                    left: Flip::R0,
                    right: Flip::R0,
                    ..
                }
            )),
            "{faults:?}"
        );
        let mut under = clean_cell();
        under.add(LayerKind::Activ, Rect::new(110, 2000, 860, 2600));
        under.add(LayerKind::Activ, Rect::new(105, 2000, 300, 2600));
        let faults = abutment_check(&under, &rules()).unwrap();
        assert!(faults.iter().any(|f| matches!(
            f,
            AbutmentFault::Space {
                rule: "Act.b",
                left: Flip::R0,
                right: Flip::R0,
                ..
            }
        )));
    }

    #[test]
    fn touching_wires_of_two_nets_are_a_short() {
        let mut c = clean_cell();
        c.add_net(LayerKind::Metal1, Rect::new(800, 3000, 960, 3400), "Y");
        c.add_net(LayerKind::Metal1, Rect::new(0, 3000, 160, 3400), "A");
        let faults = abutment_check(&c, &rules()).unwrap();
        assert!(faults
            .iter()
            .any(|f| matches!(f, AbutmentFault::Short { .. })));
    }

    #[test]
    fn missing_rule_is_an_error() {
        let mut r = rules();
        r.rules.remove("M2.b");
        assert!(abutment_check(&clean_cell(), &r).is_err());
    }
}
