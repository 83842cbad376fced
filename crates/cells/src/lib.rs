pub mod draw;
pub mod latch;
pub mod pins;
pub mod template;

use geom::{Cell, GeomError, RuleSet};
use rules::Rules;
use topology::Netlist;

pub use template::{Template, SITE_NAME};

/// Cells that have a layout generator.
pub const CELLS: [&str; 1] = ["ix_lat_x1"];

/// Draws a cell from its netlist. The checks of the drawn layout (DRC, LVS, abutment)
/// are signoff's, so a layout fault still reaches them as a written GDS.
pub fn draw(netlist: &Netlist, rules: &Rules) -> Result<Cell, GeomError> {
    let rule_set = RuleSet::from_rules(rules)?;
    let template = Template::from_rules(rules)?;
    match netlist.name.as_str() {
        "ix_lat_x1" => latch::ix_lat_x1(netlist, &template, &rule_set),
        other => Err(GeomError(format!("{other} has no layout generator yet"))),
    }
}
