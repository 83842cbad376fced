use crate::{fail, Error};

// Output thresholds of the kit's Liberty: 50% for delays, 20 and 80% for slews.
pub const DELAY_SHARE: f64 = 0.5;
pub const SLEW_LOW: f64 = 0.2;
pub const SLEW_HIGH: f64 = 0.8;

// A settled node is within this share of the supply of its rail.
pub const SETTLED: f64 = 0.02;
// A stored level counts as written or kept within this share of the supply of its rail.
pub const STORED: f64 = 0.1;

/// One run's waveforms as ngspice's wrdata writes them with one scale column and a
/// header of vector names.
#[derive(Debug, Clone, PartialEq)]
pub struct Trace {
    pub names: Vec<String>,
    pub scale: Vec<f64>,
    pub columns: Vec<Vec<f64>>,
}

impl Trace {
    /// Reads a wrdata file; the header must name exactly `expected`, in order, after the
    /// scale, and every row must hold one finite number per column.
    pub fn parse(text: &str, expected: &[String], source: &str) -> Result<Trace, Error> {
        let mut lines = text.lines().filter(|l| !l.trim().is_empty());
        let header: Vec<String> = lines
            .next()
            .ok_or_else(|| Error(format!("{source}: no header")))?
            .split_whitespace()
            .map(|w| w.to_ascii_lowercase())
            .collect();
        let wanted: Vec<String> = expected.iter().map(|n| n.to_ascii_lowercase()).collect();
        if header.len() != wanted.len() + 1 || header[1..] != wanted[..] {
            return fail(format!(
                "{source}: header {:?}, expected a scale and {:?}",
                header, wanted
            ));
        }
        let mut scale = Vec::new();
        let mut columns = vec![Vec::new(); wanted.len()];
        for (number, line) in lines.enumerate() {
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.len() != header.len() {
                return fail(format!(
                    "{source}: row {} holds {} fields, expected {}",
                    number + 1,
                    fields.len(),
                    header.len()
                ));
            }
            let mut values = Vec::with_capacity(fields.len());
            for field in fields {
                let value: f64 = field.parse().map_err(|_| {
                    Error(format!(
                        "{source}: row {}: {field:?} is not a number",
                        number + 1
                    ))
                })?;
                if !value.is_finite() {
                    return fail(format!(
                        "{source}: row {}: {field} is not finite",
                        number + 1
                    ));
                }
                values.push(value);
            }
            scale.push(values[0]);
            for (column, value) in columns.iter_mut().zip(&values[1..]) {
                column.push(*value);
            }
        }
        if scale.is_empty() {
            return fail(format!("{source}: no rows"));
        }
        Ok(Trace {
            names: wanted,
            scale,
            columns,
        })
    }

    /// A transient trace: its scale must rise from time zero.
    pub fn check_time(&self, source: &str) -> Result<(), Error> {
        if self.scale[0] != 0.0 {
            return fail(format!("{source}: time starts at {}", self.scale[0]));
        }
        for pair in self.scale.windows(2) {
            if pair[1] <= pair[0] {
                return fail(format!("{source}: time does not rise at {:e} s", pair[0]));
            }
        }
        Ok(())
    }

    pub fn end(&self) -> f64 {
        *self.scale.last().unwrap_or(&0.0)
    }

    pub fn column(&self, name: &str) -> Result<&[f64], Error> {
        let name = name.to_ascii_lowercase();
        self.names
            .iter()
            .position(|n| *n == name)
            .map(|index| self.columns[index].as_slice())
            .ok_or_else(|| Error(format!("no vector {name} in the trace")))
    }

    /// The value at time `at`, linear between samples.
    pub fn at(&self, name: &str, at: f64) -> Result<f64, Error> {
        let values = self.column(name)?;
        if at < self.scale[0] || at > self.end() {
            return fail(format!(
                "{name} at {at:e} s is outside the run (0 to {:e} s)",
                self.end()
            ));
        }
        let index = self
            .scale
            .partition_point(|t| *t <= at)
            .max(1)
            .min(self.scale.len() - 1);
        let (t0, t1) = (self.scale[index - 1], self.scale[index]);
        let (v0, v1) = (values[index - 1], values[index]);
        Ok(if t1 == t0 {
            v1
        } else {
            v0 + (v1 - v0) * (at - t0) / (t1 - t0)
        })
    }

    /// Every time the vector crosses `level` between `from` and `to`, with its direction
    /// (true for rising), linear between samples.
    pub fn crossings(
        &self,
        name: &str,
        level: f64,
        from: f64,
        to: f64,
    ) -> Result<Vec<(f64, bool)>, Error> {
        let values = self.column(name)?;
        let mut found = Vec::new();
        for index in 1..self.scale.len() {
            let (t0, t1) = (self.scale[index - 1], self.scale[index]);
            if t1 < from || t0 > to {
                continue;
            }
            let (v0, v1) = (values[index - 1] - level, values[index] - level);
            if (v0 < 0.0 && v1 >= 0.0) || (v0 > 0.0 && v1 <= 0.0) {
                let at = t0 + (t1 - t0) * v0 / (v0 - v1);
                if at >= from && at <= to {
                    found.push((at, v1 > v0));
                }
            }
        }
        Ok(found)
    }

    /// The one crossing of `level` in the window, in the given direction; none, more
    /// than one, or one the other way is an error.
    pub fn one_crossing(
        &self,
        name: &str,
        level: f64,
        rising: bool,
        from: f64,
        to: f64,
    ) -> Result<f64, Error> {
        let found = self.crossings(name, level, from, to)?;
        match found.as_slice() {
            [(at, direction)] if *direction == rising => Ok(*at),
            [] => fail(format!(
                "{name} never crosses {level:.4} V between {from:e} and {to:e} s"
            )),
            _ => fail(format!(
                "{name} crosses {level:.4} V {} times between {from:e} and {to:e} s, expected once {}",
                found.len(),
                if rising { "rising" } else { "falling" }
            )),
        }
    }

    /// The last crossing of `level` in the window, which must be in the given direction:
    /// the time after which the vector stays on the far side of the level.
    pub fn last_crossing(
        &self,
        name: &str,
        level: f64,
        rising: bool,
        from: f64,
        to: f64,
    ) -> Result<f64, Error> {
        match self.crossings(name, level, from, to)?.last() {
            Some((at, direction)) if *direction == rising => Ok(*at),
            Some(_) => fail(format!(
                "{name} ends the window on the wrong side of {level:e} between {from:e} and {to:e} s"
            )),
            None => fail(format!("{name} never crosses {level:e} between {from:e} and {to:e} s")),
        }
    }

    /// The integral of the vector over the window, trapezoidal between samples and
    /// linear at the window's ends.
    pub fn integral(&self, name: &str, from: f64, to: f64) -> Result<f64, Error> {
        if from.is_nan() || to.is_nan() || from >= to {
            return fail(format!(
                "integral of {name} over an empty window {from:e} to {to:e} s"
            ));
        }
        let values = self.column(name)?;
        let start = self.at(name, from)?;
        self.at(name, to)?;
        let mut total = 0.0;
        let mut previous = (from, start);
        for (t, v) in self.scale.iter().zip(values) {
            if *t <= from {
                continue;
            }
            if *t >= to {
                break;
            }
            total += (t - previous.0) * (v + previous.1) / 2.0;
            previous = (*t, *v);
        }
        let end = self.at(name, to)?;
        total += (to - previous.0) * (end + previous.1) / 2.0;
        Ok(total)
    }
}

/// Delay and slew of an output edge that follows an input edge, by the library's
/// thresholds. The input crosses its threshold once in the window. The output is timed
/// at the last crossing of each threshold, after which it stays beyond it, because the
/// input edge can couple into a light load and cross a threshold early (an enable that
/// kicks a floating output up before its driver turns on). It must end settled.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Timing {
    pub delay: f64,
    pub slew: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Edges<'a> {
    pub input: &'a str,
    pub input_rises: bool,
    pub output: &'a str,
    pub output_rises: bool,
}

pub fn edge_timing(
    trace: &Trace,
    edges: Edges,
    vdd: f64,
    from: f64,
    to: f64,
) -> Result<Timing, Error> {
    let Edges {
        input,
        input_rises,
        output,
        output_rises,
    } = edges;
    let input_at = trace.one_crossing(input, DELAY_SHARE * vdd, input_rises, from, to)?;
    let output_at = trace.last_crossing(output, DELAY_SHARE * vdd, output_rises, from, to)?;
    let low = trace.last_crossing(output, SLEW_LOW * vdd, output_rises, from, to)?;
    let high = trace.last_crossing(output, SLEW_HIGH * vdd, output_rises, from, to)?;
    settled(trace, output, output_rises, vdd, to)?;
    Ok(Timing {
        delay: output_at - input_at,
        slew: if output_rises { high - low } else { low - high },
    })
}

pub fn settled(trace: &Trace, name: &str, high: bool, vdd: f64, at: f64) -> Result<(), Error> {
    let value = trace.at(name, at)?;
    let rail = if high { vdd } else { 0.0 };
    if (value - rail).abs() > SETTLED * vdd {
        return fail(format!(
            "{name} is {value:.4} V at {at:e} s, not settled at {rail} V: the window is too short"
        ));
    }
    Ok(())
}

/// Where a node stands against the two rails: Some(level) within STORED of one.
pub fn stored_level(value: f64, vdd: f64) -> Option<bool> {
    if value <= STORED * vdd {
        Some(false)
    } else if value >= (1.0 - STORED) * vdd {
        Some(true)
    } else {
        None
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    fn edges(output_rises: bool) -> Edges<'static> {
        Edges {
            input: "v(a)",
            input_rises: true,
            output: "v(y)",
            output_rises,
        }
    }

    const TEXT: &str =
        " time v(a) v(y)\n 0 0 1.2\n 1e-9 0.6 1.2\n 2e-9 1.2 0.6\n 3e-9 1.2 0\n 4e-9 1.2 0\n";

    #[test]
    fn reads_and_measures_a_trace() {
        let trace = Trace::parse(TEXT, &names(&["v(a)", "v(y)"]), "t").unwrap();
        trace.check_time("t").unwrap();
        let timing = edge_timing(&trace, edges(false), 1.2, 0.0, 4e-9).unwrap();
        assert!((timing.delay - 1e-9).abs() < 1e-18, "{timing:?}");
        // 80% at 1.4e-9 + ... the output falls 1.2 V per ns from 1 ns
        assert!((timing.slew - 1.2e-9).abs() < 1e-18, "{timing:?}");
        assert!((trace.integral("v(a)", 0.0, 2e-9).unwrap() - 1.2e-9).abs() < 1e-21);
        assert!((trace.integral("v(a)", 0.5e-9, 1e-9).unwrap() - 0.225e-9).abs() < 1e-21);
        assert!((trace.at("v(y)", 2.5e-9).unwrap() - 0.3).abs() < 1e-12);
    }

    #[test]
    fn garbled_traces_fail() {
        let cases = [
            ("", "no header"),
            (" time v(a)\n 0 0\n", "header"),
            (" time v(a) v(y)\n", "no rows"),
            (" time v(a) v(y)\n 0 0\n", "holds 2 fields"),
            (" time v(a) v(y)\n 0 0 x\n", "not a number"),
            (" time v(a) v(y)\n 0 0 nan\n", "not finite"),
        ];
        for (text, says) in cases {
            let error = Trace::parse(text, &names(&["v(a)", "v(y)"]), "t").unwrap_err();
            assert!(error.0.contains(says), "{text:?}: {error}");
        }
        let backwards = " time v(a) v(y)\n 0 0 0\n 2e-9 0 0\n 1e-9 0 0\n";
        let trace = Trace::parse(backwards, &names(&["v(a)", "v(y)"]), "t").unwrap();
        assert!(trace
            .check_time("t")
            .unwrap_err()
            .0
            .contains("does not rise"));
    }

    #[test]
    fn measurement_limits() {
        let trace = Trace::parse(TEXT, &names(&["v(a)", "v(y)"]), "t").unwrap();
        // the window ends before the output has settled
        let error = edge_timing(&trace, edges(false), 1.2, 0.0, 2.9e-9).unwrap_err();
        assert!(error.0.contains("not settled"), "{error}");
        // just inside the limit of a settled node, and just past it
        // (0.6 V per ns to 0 V at 3 ns, a limit of 24 mV)
        assert!(settled(&trace, "v(y)", false, 1.2, 2.965e-9).is_ok());
        assert!(settled(&trace, "v(y)", false, 1.2, 2.955e-9).is_err());
        // the output moves the other way
        let error = edge_timing(&trace, edges(true), 1.2, 0.0, 4e-9).unwrap_err();
        assert!(error.0.contains("wrong side"), "{error}");
        // no crossing in the window
        assert!(trace
            .one_crossing("v(y)", 0.6, false, 2.5e-9, 4e-9)
            .is_err());
        assert!(trace.at("v(y)", 4.1e-9).is_err());
        let bumpy = " time i\n 0 1\n 1e-9 0.4\n 2e-9 0.9\n 3e-9 0.1\n 4e-9 0\n";
        let trace = Trace::parse(bumpy, &names(&["i"]), "t").unwrap();
        assert_eq!(trace.crossings("i", 0.5, 0.0, 4e-9).unwrap().len(), 3);
        let last = trace.last_crossing("i", 0.5, false, 0.0, 4e-9).unwrap();
        assert!((last - 2.5e-9).abs() < 1e-18, "{last}");
        assert!(trace.last_crossing("i", 0.5, true, 0.0, 4e-9).is_err());
        assert!(trace.last_crossing("i", 0.05, false, 0.0, 2e-9).is_err());
        assert!(trace.integral("v(y)", 1e-9, 1e-9).is_err());
        assert!(trace.column("v(b)").is_err());
    }

    #[test]
    fn stored_level_limits() {
        assert_eq!(stored_level(0.119, 1.2), Some(false));
        assert_eq!(stored_level(0.121, 1.2), None);
        assert_eq!(stored_level(1.081, 1.2), Some(true));
        assert_eq!(stored_level(1.079, 1.2), None);
    }
}
