mod lef;
pub mod liberty;
mod verilog;

pub use lef::{cell_lef, read_lef, site_lef, to_nm, Direction, PinSpec, PinUse, SiteSpec};
pub use lef21;
pub use liberty::{check_library, read_liberty, read_liberty_cells, write_liberty};
pub use verilog::{write_verilog, TablePoint};

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct ViewsError(pub String);

impl std::fmt::Display for ViewsError {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for ViewsError {}
