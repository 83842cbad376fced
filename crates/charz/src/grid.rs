// Index values of the kit's typical Liberty (sg13g2_stdcell_typ_1p20V_25C.lib): the
// lu_table_template groups TIMING_DELAY_7x7ds1 and CONSTRAINT_4x4. The power tables
// (POWER_7x7ds1, passive_POWER_7x1ds1) use the same slews and loads.

pub const SLEWS_NS: [f64; 7] = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074];
pub const LOADS_PF: [f64; 7] = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3];
pub const CONSTRAINT_SLEWS_NS: [f64; 4] = [0.0186, 0.51636, 1.263, 2.5074];

pub const DELAY_TEMPLATE: &str = "TIMING_DELAY_7x7ds1";
pub const DISABLE_TEMPLATE: &str = "TIMING_DELAY_7x1ds1";
pub const CONSTRAINT_TEMPLATE: &str = "CONSTRAINT_4x4";
pub const PULSE_TEMPLATE: &str = "mpw_CONSTRAINT_4x4";
pub const POWER_TEMPLATE: &str = "POWER_7x7ds1";
pub const PASSIVE_TEMPLATE: &str = "passive_POWER_7x1ds1";

pub const KIT_LIBERTY: &str = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";

/// The index lines of template `name` in the text of a Liberty file.
pub fn template_indices(text: &str, name: &str) -> Option<Vec<Vec<f64>>> {
    let start = text.find(&format!("lu_table_template ({name})"))?;
    let body = &text[start..start + text[start..].find('}')?];
    let mut indices = Vec::new();
    for line in body.lines() {
        let line = line.trim();
        if let Some(rest) = line.strip_prefix("index_") {
            let open = rest.find("(\"")? + 2;
            let close = rest.find("\")")?;
            let values: Result<Vec<f64>, _> = rest[open..close]
                .split(',')
                .map(|v| v.trim().parse::<f64>())
                .collect();
            indices.push(values.ok()?);
        }
    }
    Some(indices)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_a_template() {
        let text = "lu_table_template (T) {\n variable_1 : x;\n index_1 (\"0.1, 0.2\");\n index_2 (\"1, 2, 3\");\n}\n";
        assert_eq!(
            template_indices(text, "T"),
            Some(vec![vec![0.1, 0.2], vec![1.0, 2.0, 3.0]])
        );
        assert_eq!(template_indices(text, "U"), None);
        let garbled = "lu_table_template (T) {\n index_1 (\"0.1, x\");\n}\n";
        assert_eq!(template_indices(garbled, "T"), None);
    }
}
