mod abut;
mod antenna;
mod build;
mod cell;
mod gds;
mod rect;

pub use abut::{abutment_check, AbutmentFault, Flip};
pub use antenna::{antenna_areas, AntennaArea};
pub use build::{contact_column, poly_contact, via1, RuleSet, Via};
pub use cell::{Cell, Label, LayerKind, LayerMap, Shape};
pub use gds::{read_gds_boxes, to_library, write_gds, GdsBoxes};
pub use rect::{nm, Rect};

#[derive(Debug)]
pub struct GeomError(pub String);

impl std::fmt::Display for GeomError {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for GeomError {}

impl From<rules::RulesError> for GeomError {
    fn from(err: rules::RulesError) -> Self {
        GeomError(err.0)
    }
}
