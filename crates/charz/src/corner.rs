use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::{fail, Error};

pub const KIT: &str = "ihp-sg13g2";
const MODELS: &str = "libs.tech/ngspice/models";
// The RF variants of the kit's MOS models are PSP with non-quasi-static effects.
const OSDI: [&str; 2] = [
    "libs.tech/ngspice/osdi/psp103.osdi",
    "libs.tech/ngspice/osdi/psp103_nqs.osdi",
];

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub res: Option<String>,
    pub cap: Option<String>,
}

#[derive(Debug, Deserialize)]
struct Limits {
    #[serde(default)]
    corner: Vec<Corner>,
}

/// The corners of a signoff limits file, the same that signoff simulates.
pub fn read_corners(path: &Path) -> Result<Vec<Corner>, Error> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| Error(format!("corners: {}: {e}", path.display())))?;
    parse_corners(&text).map_err(|e| Error(format!("corners: {}: {e}", path.display())))
}

pub fn parse_corners(text: &str) -> Result<Vec<Corner>, Error> {
    let value: toml::Value = toml::from_str(text).map_err(|e| Error(e.to_string()))?;
    let corners = value
        .get("corner")
        .cloned()
        .ok_or_else(|| Error("no [[corner]] entry".to_string()))?;
    let limits: Limits =
        toml::Value::Table([("corner".to_string(), corners)].into_iter().collect())
            .try_into()
            .map_err(|e: toml::de::Error| Error(e.to_string()))?;
    for corner in &limits.corner {
        corner.check()?;
    }
    Ok(limits.corner)
}

impl Corner {
    fn check(&self) -> Result<(), Error> {
        if !["tt", "ss", "ff", "sf", "fs"].contains(&self.process.as_str()) {
            return fail(format!(
                "corner {}: unknown process {}",
                self.name, self.process
            ));
        }
        if !self.vdd.is_finite() || self.vdd <= 0.0 || self.vdd > 2.0 {
            return fail(format!(
                "corner {}: vdd {} is not a low-voltage supply",
                self.name, self.vdd
            ));
        }
        if !self.temp.is_finite() || !(-60.0..=200.0).contains(&self.temp) {
            return fail(format!(
                "corner {}: temperature {} is out of range",
                self.name, self.temp
            ));
        }
        for (what, value) in [("res", &self.res), ("cap", &self.cap)] {
            if let Some(value) = value {
                if !["typ", "wcs", "bcs"].contains(&value.as_str()) {
                    return fail(format!(
                        "corner {}: {what} {value} is not typ, wcs or bcs",
                        self.name
                    ));
                }
            }
        }
        Ok(())
    }

    /// The library name suffix of the kit's own files: tt_1p20V_25C, ss_1p08V_125C.
    pub fn suffix(&self) -> String {
        let millivolts = (self.vdd * 1000.0).round() as i64;
        let volts = format!("{}p{:02}", millivolts / 1000, (millivolts % 1000) / 10);
        let temp = if self.temp < 0.0 {
            format!("m{}", (-self.temp).round() as i64)
        } else {
            format!("{}", self.temp.round() as i64)
        };
        format!("{}_{volts}V_{temp}C", self.process)
    }

    /// Model lines of a deck: the low-voltage MOS section of the process, and the
    /// resistor and capacitor sections the corner names (typical where it names none).
    pub fn model_lines(&self, kit: &Path) -> String {
        let models = kit.join(MODELS);
        let res = self.res.as_deref().unwrap_or("typ");
        let cap = self.cap.as_deref().unwrap_or("typ");
        format!(
            ".lib {}/cornerMOSlv.lib mos_{}\n.lib {}/cornerRES.lib res_{res}\n.lib {}/cornerCAP.lib cap_{cap}\n",
            models.display(),
            self.process,
            models.display(),
            models.display()
        )
    }
}

/// The kit folder under $PDK_ROOT, with the files every deck needs.
pub fn kit_root() -> Result<PathBuf, Error> {
    let root = std::env::var("PDK_ROOT").map_err(|_| {
        Error(format!(
            "PDK_ROOT is not set, so the {KIT} kit cannot be found"
        ))
    })?;
    let kit = Path::new(&root).join(KIT);
    for file in [
        format!("{MODELS}/cornerMOSlv.lib"),
        format!("{MODELS}/cornerRES.lib"),
        format!("{MODELS}/cornerCAP.lib"),
        OSDI[0].to_string(),
        OSDI[1].to_string(),
    ] {
        if !kit.join(&file).is_file() {
            return fail(format!("kit file not found: {}", kit.join(file).display()));
        }
    }
    Ok(kit)
}

/// The .spiceinit of every run folder: one thread, and the PSP model.
pub fn spiceinit(kit: &Path) -> String {
    let mut text = "set num_threads=1\nset rndseed=1\nset ng_nomodcheck\n".to_string();
    for file in OSDI {
        text += &format!("osdi '{}'\n", kit.join(file).display());
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIMITS: &str = r#"
kind = "cells"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"

[[goal]]
figure = "x.area_um2"
max = 1
"#;

    #[test]
    fn corners_of_the_limits_file() {
        let corners = parse_corners(LIMITS).unwrap();
        assert_eq!(corners.len(), 2);
        assert_eq!(corners[0].suffix(), "tt_1p20V_25C");
        assert_eq!(corners[1].suffix(), "ss_1p08V_125C");
        let lines = corners[1].model_lines(Path::new("/kit"));
        assert!(lines.contains("cornerMOSlv.lib mos_ss\n"), "{lines}");
        assert!(lines.contains("cornerRES.lib res_wcs\n"), "{lines}");
        assert!(lines.contains("cornerCAP.lib cap_wcs\n"), "{lines}");
        assert!(corners[0]
            .model_lines(Path::new("/kit"))
            .contains("res_typ"));
    }

    #[test]
    fn bad_corners_fail() {
        for (from, to, says) in [
            ("process = \"ss\"", "process = \"xx\"", "unknown process"),
            ("vdd = 1.08", "vdd = nan", "not a low-voltage"),
            ("res = \"wcs\"", "res = \"high\"", "not typ, wcs or bcs"),
            ("temp = 125", "temp = 125\nseed = 3", "unknown field"),
        ] {
            let error = parse_corners(&LIMITS.replace(from, to)).unwrap_err();
            assert!(error.0.contains(says), "{error}");
        }
        assert!(parse_corners("kind = \"cells\"\n")
            .unwrap_err()
            .0
            .contains("no [[corner]]"));
    }
}
