pub mod latch;
pub mod template;

use geom::{abutment_check, Cell, GeomError, RuleSet};
use rules::Rules;
use topology::Netlist;

pub use template::{Template, SITE_NAME};

/// Cells that have a layout generator.
pub const CELLS: [&str; 1] = ["ix_lat_x1"];

/// Draws a cell from its netlist and runs the abutment check on it against itself
/// in every flip. A cell that fails the check is an error, so no GDS is written.
pub fn draw(netlist: &Netlist, rules: &Rules) -> Result<Cell, GeomError> {
    let rule_set = RuleSet::from_rules(rules)?;
    let template = Template::from_rules(rules)?;
    let cell = match netlist.name.as_str() {
        "ix_lat_x1" => latch::ix_lat_x1(netlist, &template, &rule_set)?,
        other => return Err(GeomError(format!("{other} has no layout generator yet"))),
    };
    let faults = abutment_check(&cell, rules)?;
    if !faults.is_empty() {
        let listed: Vec<String> = faults.iter().map(|f| f.to_string()).collect();
        return Err(GeomError(format!(
            "{} fails the abutment check:\n{}",
            cell.name,
            listed.join("\n")
        )));
    }
    Ok(cell)
}
