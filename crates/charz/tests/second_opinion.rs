use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;

use charz::corner::{kit_root, read_corners, Corner};
use views::liberty::{LibCell, Table, TimingType};

const CELL: &str = "ix_lat_x1";
const PORTS: [&str; 6] = ["D", "WE", "RE", "Z", "VDD", "VSS"];

// Edges of 18.6 ps (20 to 80%), the first slew index, as straight 0 to 100% ramps.
const SLEW: f64 = 18.6e-12;
const RAMP: f64 = SLEW / 0.6;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

// INPUTS

struct Bench {
    kit: PathBuf,
    corners: Vec<Corner>,
    folder: PathBuf,
}

fn bench(test: &str) -> Bench {
    let kit = kit_root().unwrap_or_else(|e| panic!("{e}"));
    let corners =
        read_corners(&root().join("signoff/ixbank.limits.toml")).unwrap_or_else(|e| panic!("{e}"));
    for name in ["tt", "ss"] {
        assert!(
            corners.iter().any(|c| c.name == name),
            "signoff/ixbank.limits.toml has no corner {name}"
        );
    }
    let folder = std::env::temp_dir().join(format!("second-opinion-{test}-{}", std::process::id()));
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    Bench {
        kit,
        corners,
        folder,
    }
}

fn read(path: &Path, hint: &str) -> String {
    std::fs::read_to_string(path).unwrap_or_else(|e| panic!("{}: {e}{hint}", path.display()))
}

fn check_ports(text: &str, path: &Path) {
    check_ports_of(text, path, CELL, &PORTS);
}

fn check_ports_of(text: &str, path: &Path, cell: &str, expected: &[&str]) {
    let line = text
        .lines()
        .find(|l| {
            l.to_ascii_lowercase()
                .starts_with(&format!(".subckt {cell} "))
        })
        .unwrap_or_else(|| panic!("{}: no .subckt {cell}", path.display()));
    let ports: Vec<String> = line
        .split_whitespace()
        .skip(2)
        .map(str::to_ascii_uppercase)
        .collect();
    assert_eq!(ports, expected, "{}: ports of {cell}", path.display());
}

/// The extracted netlist that charz characterised.
fn extracted() -> PathBuf {
    extracted_of(CELL, &PORTS)
}

fn extracted_of(cell: &str, ports: &[&str]) -> PathBuf {
    let path = root().join(format!("build/extracted/{cell}.spice"));
    let text = read(&path, " (make extract writes it)");
    check_ports_of(&text, &path, cell, ports);
    path.canonicalize().unwrap()
}

/// The committed schematic with every MOSFET as an instance of the kit's subcircuit.
fn schematic(folder: &Path) -> PathBuf {
    let path = root().join(format!("cdl/{CELL}.cdl"));
    let text = read(&path, "");
    check_ports(&text, &path);
    let mut out = String::new();
    for line in text.lines().filter(|l| !l.starts_with('*')) {
        if line.starts_with('M') {
            writeln!(out, "X{line}").unwrap();
        } else {
            writeln!(out, "{line}").unwrap();
        }
    }
    std::fs::create_dir_all(folder).unwrap();
    let written = folder.join("schematic.spice");
    std::fs::write(&written, out).unwrap();
    written
}

fn corner<'a>(bench: &'a Bench, name: &str) -> &'a Corner {
    bench.corners.iter().find(|c| c.name == name).unwrap()
}

/// Our Liberty cell at a corner, as charz wrote it.
fn ours(corner: &Corner) -> LibCell {
    ours_of(corner, CELL)
}

fn ours_of(corner: &Corner, cell: &str) -> LibCell {
    let path = root().join(format!("lib/ixbank_{}.lib", corner.suffix()));
    let text = read(&path, &format!(" (ixbank charz {cell} writes it)"));
    let library = views::read_liberty(&text).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    library
        .cells
        .into_iter()
        .find(|c| c.name == cell)
        .unwrap_or_else(|| panic!("{}: no cell {cell}", path.display()))
}

fn first_entry(table: Option<&Table>, index_1: f64, index_2: Option<f64>, what: &str) -> f64 {
    let table = table.unwrap_or_else(|| panic!("{what}: no table"));
    assert!(
        (table.index_1[0] - index_1).abs() < 1e-9,
        "{what}: index_1 starts at {}",
        table.index_1[0]
    );
    if let Some(index_2) = index_2 {
        assert!(
            (table.index_2[0] - index_2).abs() < 1e-9,
            "{what}: index_2 starts at {}",
            table.index_2[0]
        );
    }
    table
        .value(0, 0)
        .unwrap_or_else(|| panic!("{what}: no first entry"))
}

// NGSPICE

fn models(kit: &Path, corner: &Corner) -> String {
    let models = kit.join("libs.tech/ngspice/models");
    format!(
        ".lib {0}/cornerMOSlv.lib mos_{1}\n.lib {0}/cornerRES.lib res_{2}\n.lib {0}/cornerCAP.lib cap_{3}\n.temp {4}\n",
        models.display(),
        corner.process,
        corner.res.as_deref().unwrap_or("typ"),
        corner.cap.as_deref().unwrap_or("typ"),
        corner.temp
    )
}

fn spiceinit(kit: &Path) -> String {
    let mut text = "set num_threads=1\nset rndseed=1\nset ng_nomodcheck\n".to_string();
    for file in ["psp103.osdi", "psp103_nqs.osdi"] {
        let path = kit.join("libs.tech/ngspice/osdi").join(file);
        assert!(path.is_file(), "kit file not found: {}", path.display());
        writeln!(text, "osdi '{}'", path.display()).unwrap();
    }
    text
}

struct Run {
    folder: PathBuf,
    deck: String,
}

fn simulate(kit: &Path, run: &Run) -> String {
    std::fs::create_dir_all(&run.folder).unwrap();
    std::fs::write(run.folder.join(".spiceinit"), spiceinit(kit)).unwrap();
    std::fs::write(run.folder.join("deck.cir"), &run.deck).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "deck.cir"])
        .current_dir(&run.folder)
        .output()
        .unwrap_or_else(|e| panic!("{}: ngspice did not start: {e}", run.folder.display()));
    let log = format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    std::fs::write(run.folder.join("ngspice.log"), &log).unwrap();
    assert!(
        output.status.success(),
        "{}: ngspice exited with {}",
        run.folder.display(),
        output.status
    );
    // A failed measure or a lost run leaves the exit code at 0.
    for line in log.lines() {
        if line.contains("Error") || line.contains("failed") || line.contains("too small") {
            panic!("{}: {line}", run.folder.display());
        }
    }
    log
}

/// Every run on its own worker, at most one per core.
fn simulate_all(kit: &Path, runs: &[Run]) -> Vec<String> {
    let workers = std::thread::available_parallelism()
        .map_or(2, |n| n.get())
        .min(runs.len());
    let next = Mutex::new(0usize);
    let logs: Mutex<Vec<Option<String>>> = Mutex::new(vec![None; runs.len()]);
    std::thread::scope(|scope| {
        for _ in 0..workers {
            scope.spawn(|| loop {
                let index = {
                    let mut next = next.lock().unwrap();
                    let index = *next;
                    *next += 1;
                    index
                };
                let Some(run) = runs.get(index) else { break };
                let log = simulate(kit, run);
                logs.lock().unwrap()[index] = Some(log);
            });
        }
    });
    logs.into_inner()
        .unwrap()
        .into_iter()
        .map(|log| log.expect("every run was simulated"))
        .collect()
}

/// The numbers of every line "IXSO tag ..." of a log, each line with exactly `count`.
fn read_tagged(log: &str, tag: &str, count: usize) -> Result<Vec<Vec<f64>>, String> {
    let prefix = format!("IXSO {tag} ");
    let mut rows = Vec::new();
    for line in log.lines().filter(|l| l.starts_with(&prefix)) {
        let mut fields = Vec::new();
        for word in line[prefix.len()..].split_whitespace() {
            match word.parse::<f64>() {
                Ok(value) if value.is_finite() => fields.push(value),
                _ => return Err(format!("{line:?}: {word} is not a number")),
            }
        }
        if fields.len() != count {
            return Err(format!(
                "{line:?} holds {} numbers, expected {count}",
                fields.len()
            ));
        }
        rows.push(fields);
    }
    if rows.is_empty() {
        return Err(format!("no IXSO {tag} line"));
    }
    Ok(rows)
}

fn tagged(log: &str, tag: &str, count: usize, run: &Run) -> Vec<Vec<f64>> {
    read_tagged(log, tag, count).unwrap_or_else(|e| panic!("{}: {e}", run.folder.display()))
}

fn deck_head(kit: &Path, corner: &Corner, netlist: &Path, title: &str) -> String {
    deck_head_of(kit, corner, netlist, title, CELL, &PORTS)
}

fn deck_head_of(
    kit: &Path,
    corner: &Corner,
    netlist: &Path,
    title: &str,
    cell: &str,
    ports: &[&str],
) -> String {
    let nodes: Vec<String> = ports.iter().map(|p| p.to_ascii_lowercase()).collect();
    format!(
        "* {cell} {title} at {}\n{}.include \"{}\"\nxdut {} {cell}\nvvdd vdd 0 {}\nvvss vss 0 0\n",
        corner.name,
        models(kit, corner),
        netlist.display(),
        nodes.join(" "),
        corner.vdd
    )
}

// COMPARISONS

struct Misses(Vec<String>);

impl Misses {
    fn within(&mut self, what: &str, ours: f64, second: f64, limit: f64) {
        let apart = (ours - second).abs();
        if apart.is_nan() || apart > limit {
            self.0.push(format!(
                "{what}: {ours:.4e} against {second:.4e}, {apart:.3e} apart, limit {limit:.3e}"
            ));
        }
    }

    fn share(&mut self, what: &str, ours: f64, second: f64, share: f64) {
        self.within(what, ours, second, share * second.abs());
    }

    fn check(self) {
        assert!(self.0.is_empty(), "misses:\n{}", self.0.join("\n"));
    }
}

#[test]
fn comparisons_and_logs_fail_just_past_their_limits() {
    let mut misses = Misses(Vec::new());
    misses.within("inside", 1.0, 1.1, 0.1000001);
    misses.share("inside", 0.9, 1.0, 0.1000001);
    assert!(misses.0.is_empty(), "{:?}", misses.0);
    misses.within("just past", 1.0, 1.1, 0.0999999);
    misses.within("just past, other order", 1.1, 1.0, 0.0999999);
    misses.share("just past", 1.1, 1.0, 0.0999999);
    misses.within("not a number", f64::NAN, 1.0, 1.0);
    assert_eq!(misses.0.len(), 4, "{:?}", misses.0);

    let log = "IXSO cap 1 2.5E-15\nIXSO other 3\n";
    assert_eq!(read_tagged(log, "cap", 2), Ok(vec![vec![1.0, 2.5e-15]]));
    for (log, says) in [
        ("IXSO cap 1 \n", "holds 1 numbers"),
        ("IXSO cap 1 2 3\n", "holds 3 numbers"),
        ("IXSO cap 1 x\n", "x is not a number"),
        ("IXSO cap 1 nan\n", "nan is not a number"),
        ("IXSO other 1 2\n", "no IXSO cap line"),
    ] {
        let error = read_tagged(log, "cap", 2).unwrap_err();
        assert!(error.contains(says), "{log:?}: {error}");
    }
    assert_eq!(trapezoid(&[0.0, 0.5, 1.0], &[1.0, 3.0, 1.0]), 2.0);
}

// SETUP AND HOLD
// doc/write_skew.md, ix_lat_x1 on its schematic with 18.6 ps edges, RE low and Z on 5 fF.
const WRITE_SKEW_SETUP_PS: [(&str, bool, f64); 4] = [
    ("tt", true, 20.5),
    ("tt", false, 37.1),
    ("ss", true, 30.2),
    ("ss", false, 53.5),
];

const WE_FALL: f64 = 1.5e-9; // 50% point
const SAMPLE: f64 = 2.995e-9;
const HALT: f64 = 3.0e-9;
const BRACKET: (f64, f64) = (-150e-12, 300e-12);
const HALVINGS: usize = 12;
const RESOLUTION: f64 = 0.2e-12; // above 450 ps over 2^12

/// One bisection in the control block: D moves to the new level `t` before the 50% point
/// of the WE fall, and the write is taken from q against VDD/2 at SAMPLE.
fn setup_deck(kit: &Path, corner: &Corner, netlist: &Path, rising: bool) -> String {
    let vdd = corner.vdd;
    let (old, new) = if rising { (0.0, vdd) } else { (vdd, 0.0) };
    let written = if rising { ">" } else { "<" };
    let mut text = deck_head(kit, corner, netlist, "setup of D");
    writeln!(text, "vre re 0 0\ncz z 0 5f").unwrap();
    writeln!(
        text,
        "vwe we 0 pwl(0 {vdd} {:.6e} {vdd} {:.6e} 0)",
        WE_FALL - RAMP / 2.0,
        WE_FALL + RAMP / 2.0
    )
    .unwrap();
    writeln!(text, "vd d 0 pwl(0 {old} 1 {old})").unwrap();
    writeln!(
        text,
        ".control\nstop when time > {HALT:.6e}\nlet low = {:.6e}\nlet high = {:.6e}\nlet k = 0\nrepeat {}",
        BRACKET.0,
        BRACKET.1,
        HALVINGS + 2
    )
    .unwrap();
    writeln!(
        text,
        "if k = 0\nlet t = low\nelse\nif k = 1\nlet t = high\nelse\nlet t = (low + high) / 2\nend\nend"
    )
    .unwrap();
    writeln!(
        text,
        "let a = {WE_FALL:.6e} - t - {:.6e}\nlet b = a + {RAMP:.6e}\nalter @vd[pwl] = [ 0 {old} $&a {old} $&b {new} ]",
        RAMP / 2.0
    )
    .unwrap();
    writeln!(
        text,
        "tran 2e-12 {:.6e} 0 2e-12\nmeas tran qend find v(xdut.q) at={SAMPLE:.6e}\necho \"IXSO probe $&k $&t $&qend\"",
        HALT + 0.1e-9
    )
    .unwrap();
    writeln!(
        text,
        "if k > 1\nif qend {written} {}\nlet high = t\nelse\nlet low = t\nend\nend\nlet k = k + 1\ndestroy all\nend\necho \"IXSO setup $&low $&high\"\nquit\n.endc\n.end",
        vdd / 2.0
    )
    .unwrap();
    text
}

/// The least t that writes, from the probes of one search, after checking that the
/// bracket's ends disagree and that every probe agrees with the result.
fn read_setup(log: &str, vdd: f64, rising: bool) -> Result<f64, String> {
    let probes = read_tagged(log, "probe", 3)?;
    if probes.len() != HALVINGS + 2 {
        return Err(format!(
            "{} probes, expected {}",
            probes.len(),
            HALVINGS + 2
        ));
    }
    let written = |q: f64| if rising { q > vdd / 2.0 } else { q < vdd / 2.0 };
    if written(probes[0][2]) || !written(probes[1][2]) {
        return Err("the bracket's ends do not disagree".to_string());
    }
    let ends = &read_tagged(log, "setup", 2)?[0];
    let (low, high) = (ends[0], ends[1]);
    if !(high - low > 0.0 && high - low < RESOLUTION) {
        return Err(format!("the search ends at {low:e} to {high:e} s"));
    }
    for probe in &probes {
        if written(probe[2]) != (probe[1] >= high) {
            return Err(format!(
                "the probe at {:e} s does not agree with a setup of {high:e} s",
                probe[1]
            ));
        }
    }
    Ok(high)
}

fn setup_log(probes: &[(f64, f64)], low: f64, high: f64) -> String {
    let mut log = String::new();
    for (k, (t, q)) in probes.iter().enumerate() {
        writeln!(log, "IXSO probe {k} {t:e} {q}").unwrap();
    }
    writeln!(log, "IXSO setup {low:e} {high:e}").unwrap();
    log
}

#[test]
fn setup_searches_are_read_and_checked() {
    // a rising D that writes from 20 ps, probed as the deck's bisection does
    let (mut low, mut high) = BRACKET;
    let mut probes = vec![(low, 0.0), (high, 1.2)];
    for _ in 0..HALVINGS {
        let t = (low + high) / 2.0;
        let q = if t >= 20e-12 { 1.2 } else { 0.0 };
        probes.push((t, q));
        if q > 0.6 {
            high = t;
        } else {
            low = t;
        }
    }
    let log = setup_log(&probes, low, high);
    let found = read_setup(&log, 1.2, true).unwrap();
    assert!((found - 20e-12).abs() < RESOLUTION, "{found:e}");
    // the same probes read as a falling D disagree at the ends
    assert!(read_setup(&log, 1.2, false).unwrap_err().contains("ends"));

    let mut wrong = probes.clone();
    wrong[5].1 = 1.2 - wrong[5].1;
    assert!(read_setup(&setup_log(&wrong, low, high), 1.2, true)
        .unwrap_err()
        .contains("does not agree"));
    assert!(
        read_setup(&setup_log(&probes[..HALVINGS + 1], low, high), 1.2, true)
            .unwrap_err()
            .contains("probes")
    );
    assert!(read_setup(
        &setup_log(&probes, high - RESOLUTION * 1.01, high),
        1.2,
        true
    )
    .unwrap_err()
    .contains("ends at"));
    assert!(read_setup(
        &setup_log(&probes, high - RESOLUTION * 0.99, high),
        1.2,
        true
    )
    .is_ok());
    assert!(read_setup(&log.replace("IXSO setup", "IXSO set"), 1.2, true).is_err());
}

#[test]
fn setup_and_hold_of_d_against_the_write_skew_bench() {
    let bench = bench("setup");
    let netlists = [schematic(&bench.folder), extracted()];
    let mut runs = Vec::new();
    for (name, rising, _) in WRITE_SKEW_SETUP_PS {
        for (netlist, which) in netlists.iter().zip(["schematic", "extracted"]) {
            runs.push(Run {
                folder: bench.folder.join(format!(
                    "{name}-{}-{which}",
                    if rising { "rise" } else { "fall" }
                )),
                deck: setup_deck(&bench.kit, corner(&bench, name), netlist, rising),
            });
        }
    }
    let logs = simulate_all(&bench.kit, &runs);

    let mut misses = Misses(Vec::new());
    println!("setup and hold of D to the WE fall at 18.6 ps edges (ps)");
    println!("corner edge | write_skew.md | this bench, schematic | this bench, extracted | charz setup | charz hold | -(this bench, extracted)");
    for (index, (name, rising, doc)) in WRITE_SKEW_SETUP_PS.into_iter().enumerate() {
        let corner = corner(&bench, name);
        let doc = doc * 1e-12;
        let setup_of = |run: usize| {
            read_setup(&logs[run], corner.vdd, rising)
                .unwrap_or_else(|e| panic!("{}: {e}", runs[run].folder.display()))
        };
        let on_schematic = setup_of(2 * index);
        let on_extracted = setup_of(2 * index + 1);
        let cell = ours(corner);
        let pin = cell.pin("D").expect("pin D");
        let table = |kind: TimingType| {
            let timing = pin
                .timings
                .iter()
                .find(|t| t.related_pin == "WE" && t.timing_type == kind)
                .unwrap_or_else(|| panic!("no {} of D to WE", kind.liberty_name()));
            let table = if rising {
                timing.rise_constraint.as_ref()
            } else {
                timing.fall_constraint.as_ref()
            };
            first_entry(table, 0.0186, Some(0.0186), kind.liberty_name()) * 1e-9
        };
        let setup = table(TimingType::SetupFalling);
        let hold = table(TimingType::HoldFalling);
        let edge = if rising { "rise" } else { "fall" };
        println!(
            "{name} {edge} | {:.1} | {:.2} | {:.2} | {:.2} | {:.2} | {:.2}",
            doc * 1e12,
            on_schematic * 1e12,
            on_extracted * 1e12,
            setup * 1e12,
            hold * 1e12,
            -on_extracted * 1e12
        );
        // this bench reproduces the write-skew bench on the same schematic
        misses.within(
            &format!("{name} {edge}: this bench against write_skew.md"),
            on_schematic,
            doc,
            1e-12,
        );
        // the same netlist, with charz's criterion, RE high and its 1 ps resolution
        misses.within(
            &format!("{name} {edge}: charz setup against this bench"),
            setup,
            on_extracted,
            3e-12,
        );
        // a hold keeps the level that a setup at the negated time would have written
        misses.within(
            &format!("{name} {edge}: charz hold against this bench"),
            hold,
            -on_extracted,
            3e-12,
        );
        // extraction moves setup by about a tenth; a factor of 2 or a swapped edge is
        // 45% or more
        misses.share(
            &format!("{name} {edge}: charz setup against write_skew.md"),
            setup,
            doc,
            0.25,
        );
    }
    misses.check();
    std::fs::remove_dir_all(&bench.folder).ok();
}

// PIN CAPACITANCE

// Quasi-static: at 100 MHz D under-read by up to 4.5%, because the write gate's node is
// cut short near its pole.
const AC_FREQUENCY: f64 = 1e6;
const BIAS_STEPS: usize = 60;

fn trapezoid(x: &[f64], y: &[f64]) -> f64 {
    x.windows(2)
        .zip(y.windows(2))
        .map(|(x, y)| (x[1] - x[0]) * (y[0] + y[1]) / 2.0)
        .sum()
}

/// Small-signal capacitance of one pin at 1 MHz, at DC biases from 0 to VDD, with the
/// other inputs at their levels and the stored node started at its level.
fn capacitance_deck(kit: &Path, corner: &Corner, netlist: &Path, case: &CapacitanceCase) -> String {
    let vdd = corner.vdd;
    let pin = case.pin;
    let mut text = deck_head(kit, corner, netlist, &format!("capacitance of {pin}"));
    for (name, level) in &case.levels {
        writeln!(text, "v{name} {name} 0 {}", if *level { vdd } else { 0.0 }).unwrap();
    }
    writeln!(text, "v{pin} {pin} 0 dc 0 ac 1").unwrap();
    if pin != "z" {
        writeln!(text, "cz z 0 1f").unwrap();
    }
    writeln!(
        text,
        ".nodeset v(xdut.q)={}\n.control",
        if case.stored { vdd } else { 0.0 }
    )
    .unwrap();
    for step in 0..=BIAS_STEPS {
        let bias = vdd * step as f64 / BIAS_STEPS as f64;
        writeln!(
            text,
            "alter v{pin} dc = {bias:.6}\nop\nlet qdc = v(xdut.q)\necho \"IXSO level {step} $&qdc\"\nac lin 1 {AC_FREQUENCY:e} {AC_FREQUENCY:e}\nlet c = -imag(i(v{pin})) / (2 * pi * {AC_FREQUENCY:e})\necho \"IXSO cap {step} {bias:.6} $&c\"\ndestroy all"
        )
        .unwrap();
    }
    text += "quit\n.endc\n.end\n";
    text
}

struct CapacitanceCase {
    corner: &'static str,
    pin: &'static str,
    levels: Vec<(&'static str, bool)>, // the other inputs, and Z when it is held
    stored: bool,
}

impl CapacitanceCase {
    fn describe(&self) -> String {
        let mut words: Vec<String> = self
            .levels
            .iter()
            .map(|(name, level)| format!("{}={}", name.to_ascii_uppercase(), u8::from(*level)))
            .collect();
        words.push(format!("IQ={}", u8::from(self.stored)));
        words.join(" ")
    }

    fn level(&self, name: &str) -> bool {
        self.levels.iter().any(|(n, level)| *n == name && *level)
    }
}

/// Charge over swing from the small-signal capacitances, after checking the state at
/// every bias: q keeps its level while WE is low and follows D while WE is high.
fn charge_over_swing(log: &str, case: &CapacitanceCase, vdd: f64) -> Result<f64, String> {
    let levels = read_tagged(log, "level", 2)?;
    let points = read_tagged(log, "cap", 3)?;
    if points.len() != BIAS_STEPS + 1 || levels.len() != BIAS_STEPS + 1 {
        return Err(format!(
            "{} biases and {} levels, expected {}",
            points.len(),
            levels.len(),
            BIAS_STEPS + 1
        ));
    }
    for (step, (level, point)) in levels.iter().zip(&points).enumerate() {
        if level[0] != step as f64 || point[0] != step as f64 {
            return Err(format!("bias {step} is out of order"));
        }
        let expected = if case.level("we") && case.pin == "d" {
            point[1]
        } else if case.stored {
            vdd
        } else {
            0.0
        };
        if !at_level(level[1], expected, vdd) {
            return Err(format!(
                "q is {} V at a bias of {} V, expected {expected} V",
                level[1], point[1]
            ));
        }
        if point[2] <= 0.0 {
            return Err(format!(
                "{} F at a bias of {} V is not a capacitance",
                point[2], point[1]
            ));
        }
    }
    let bias: Vec<f64> = points.iter().map(|p| p[1]).collect();
    let capacitance: Vec<f64> = points.iter().map(|p| p[2]).collect();
    Ok(trapezoid(&bias, &capacitance) / vdd)
}

/// A node stands at a level within a tenth of the supply.
fn at_level(value: f64, level: f64, vdd: f64) -> bool {
    (value - level).abs() < 0.1 * vdd
}

fn capacitance_log(level: f64, capacitance: f64, vdd: f64) -> String {
    let mut log = String::new();
    for step in 0..=BIAS_STEPS {
        let bias = vdd * step as f64 / BIAS_STEPS as f64;
        writeln!(
            log,
            "IXSO level {step} {level}\nIXSO cap {step} {bias} {capacitance:e}"
        )
        .unwrap();
    }
    log
}

#[test]
fn charge_over_swing_is_read_and_checked() {
    let held = CapacitanceCase {
        corner: "tt",
        pin: "z",
        levels: vec![("d", false), ("we", false), ("re", false)],
        stored: true,
    };
    let log = capacitance_log(1.2, 2e-15, 1.2);
    let value = charge_over_swing(&log, &held, 1.2).unwrap();
    assert!((value - 2e-15).abs() < 1e-24, "{value:e}");
    // q just inside and just past a tenth of the supply from its level
    assert!(charge_over_swing(&capacitance_log(1.0801, 2e-15, 1.2), &held, 1.2).is_ok());
    assert!(
        charge_over_swing(&capacitance_log(1.0799, 2e-15, 1.2), &held, 1.2)
            .unwrap_err()
            .contains("q is")
    );
    // while WE is high q follows D, and a q that stays low fails
    let open = CapacitanceCase {
        corner: "tt",
        pin: "d",
        levels: vec![("we", true), ("re", false)],
        stored: false,
    };
    assert!(
        charge_over_swing(&capacitance_log(0.0, 2e-15, 1.2), &open, 1.2)
            .unwrap_err()
            .contains("q is")
    );
    assert!(
        charge_over_swing(&capacitance_log(1.2, -2e-15, 1.2), &held, 1.2)
            .unwrap_err()
            .contains("not a capacitance")
    );
    let short: String = log
        .lines()
        .take(2 * BIAS_STEPS)
        .map(|l| format!("{l}\n"))
        .collect();
    assert!(charge_over_swing(&short, &held, 1.2)
        .unwrap_err()
        .contains("biases"));
    assert!(
        charge_over_swing(&log.replace("IXSO cap 3 ", "IXSO cap 4 "), &held, 1.2)
            .unwrap_err()
            .contains("out of order")
    );
}

/// The greatest value and its label; the first of equal values.
fn largest(values: &[(f64, String)]) -> Result<(f64, String), String> {
    let mut found: Option<&(f64, String)> = None;
    for entry in values {
        if !entry.0.is_finite() {
            return Err(format!("{}: {} is not a number", entry.1, entry.0));
        }
        if found.is_none_or(|f| entry.0 > f.0) {
            found = Some(entry);
        }
    }
    found.cloned().ok_or_else(|| "no value".to_string())
}

#[test]
fn largest_takes_the_greatest_in_either_order() {
    let a = (2.0, "a".to_string());
    let b = (3.0, "b".to_string());
    assert_eq!(largest(&[a.clone(), b.clone()]).unwrap().1, "b");
    assert_eq!(largest(&[b.clone(), a.clone()]).unwrap().1, "b");
    assert_eq!(
        largest(&[a.clone(), (2.0, "c".to_string())]).unwrap().1,
        "a"
    );
    assert!(largest(&[a.clone(), (f64::NAN, "c".to_string())]).is_err());
    assert!(largest(&[(f64::NAN, "c".to_string()), a.clone()]).is_err());
    assert!(largest(&[]).is_err());
}

#[test]
fn pin_capacitance_of_d_and_of_z_with_the_driver_off_by_small_signal() {
    let bench = bench("capacitance");
    let netlist = extracted();
    let mut cases = Vec::new();
    for corner in ["tt", "ss"] {
        // every state with D low, as charz measures D from each
        for (we, re, stored) in [
            (false, false, false),
            (false, false, true),
            (false, true, false),
            (false, true, true),
            (true, false, false),
            (true, true, false),
        ] {
            cases.push(CapacitanceCase {
                corner,
                pin: "d",
                levels: vec![("we", we), ("re", re)],
                stored,
            });
        }
        // every state with the driver off
        for (d, we, stored) in [
            (false, false, false),
            (false, false, true),
            (true, false, false),
            (true, false, true),
            (false, true, false),
            (true, true, true),
        ] {
            cases.push(CapacitanceCase {
                corner,
                pin: "z",
                levels: vec![("d", d), ("we", we), ("re", false)],
                stored,
            });
        }
    }
    let runs: Vec<Run> = cases
        .iter()
        .enumerate()
        .map(|(index, case)| Run {
            folder: bench
                .folder
                .join(format!("{index}-{}-{}", case.corner, case.pin)),
            deck: capacitance_deck(&bench.kit, corner(&bench, case.corner), &netlist, case),
        })
        .collect();
    let logs = simulate_all(&bench.kit, &runs);

    let mut misses = Misses(Vec::new());
    println!(
        "pin capacitance: charge over swing of the 1 MHz capacitance at {} biases, and charz (fF)",
        BIAS_STEPS + 1
    );
    for corner_name in ["tt", "ss"] {
        let corner = corner(&bench, corner_name);
        let cell = ours(corner);
        for pin in ["d", "z"] {
            let mut values = Vec::new();
            for (index, case) in cases.iter().enumerate() {
                if case.corner != corner_name || case.pin != pin {
                    continue;
                }
                let value = charge_over_swing(&logs[index], case, corner.vdd)
                    .unwrap_or_else(|e| panic!("{}: {e}", runs[index].folder.display()));
                println!(
                    "{corner_name} {} from {}: {:.3}",
                    pin.to_ascii_uppercase(),
                    case.describe(),
                    value * 1e15
                );
                values.push((value, case.describe()));
            }
            let (second, state) =
                largest(&values).unwrap_or_else(|e| panic!("{corner_name} {pin}: {e}"));
            let name = pin.to_ascii_uppercase();
            let charz = cell
                .pin(&name)
                .unwrap_or_else(|| panic!("no pin {name}"))
                .capacitance
                * 1e-12;
            println!(
                "{corner_name} {name}: largest {:.3} ({state}), charz {:.3}",
                second * 1e15,
                charz * 1e15
            );
            misses.share(
                &format!("{corner_name} capacitance of {name}"),
                charz,
                second,
                0.1,
            );
        }
    }
    misses.check();
    std::fs::remove_dir_all(&bench.folder).ok();
}

// LEAKAGE

const SETTLE: f64 = 50e-6;

/// D&!WE&RE&!IQ by its history: a 0 written, WE closed, then D and RE raised, and held
/// long enough for every floating node to settle.
fn leakage_deck(kit: &Path, corner: &Corner, netlist: &Path) -> String {
    let vdd = corner.vdd;
    let mut text = deck_head(kit, corner, netlist, "leakage of D&!WE&RE&!IQ");
    writeln!(
        text,
        "vwe we 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)\nvd d 0 pwl(0 0 0.5n 0 0.55n {vdd})\nvre re 0 pwl(0 0 0.5n 0 0.55n {vdd})\ncz z 0 1f\n.option method=gear"
    )
    .unwrap();
    let (early, late) = (SETTLE - 10e-6, SETTLE - 5e-6);
    writeln!(
        text,
        ".control\nstop when time > {SETTLE:.6e}\ntran 1e-12 {:.6e} 0 20e-9",
        SETTLE + 0.1e-6
    )
    .unwrap();
    for (name, from, to) in [("early", early, late), ("late", late, SETTLE)] {
        for source in ["vvdd", "vd", "vwe", "vre"] {
            writeln!(
                text,
                "meas tran {name}_{source} avg i({source}) from={from:.6e} to={to:.6e}"
            )
            .unwrap();
        }
        writeln!(
            text,
            "echo \"IXSO {name} $&{name}_vvdd $&{name}_vd $&{name}_vwe $&{name}_vre\""
        )
        .unwrap();
    }
    writeln!(
        text,
        "meas tran q find v(xdut.q) at={SETTLE:.6e}\nmeas tran z find v(z) at={SETTLE:.6e}\necho \"IXSO levels $&q $&z\"\nquit\n.endc\n.end"
    )
    .unwrap();
    text
}

/// Power that the sources deliver, from the current into each source's positive node.
fn source_power(currents: &[f64], volts: &[f64]) -> f64 {
    assert_eq!(currents.len(), volts.len(), "a current for every source");
    -currents.iter().zip(volts).map(|(i, v)| i * v).sum::<f64>()
}

#[test]
fn leakage_of_one_state_by_a_settled_transient() {
    let bench = bench("leakage");
    let netlist = extracted();
    let names = ["tt", "ss"];
    let runs: Vec<Run> = names
        .iter()
        .map(|name| Run {
            folder: bench.folder.join(name),
            deck: leakage_deck(&bench.kit, corner(&bench, name), &netlist),
        })
        .collect();
    let logs = simulate_all(&bench.kit, &runs);

    let mut misses = Misses(Vec::new());
    println!("leakage of D&!WE&RE&!IQ: power from every source after a 50 us transient, and charz's operating point (pW)");
    for ((name, log), run) in names.iter().zip(&logs).zip(&runs) {
        let corner = corner(&bench, name);
        let vdd = corner.vdd;
        // VDD, D, WE and RE
        let volts = [vdd, vdd, 0.0, vdd];
        let early = source_power(&tagged(log, "early", 4, run)[0], &volts);
        let late = source_power(&tagged(log, "late", 4, run)[0], &volts);
        let levels = &tagged(log, "levels", 2, run)[0];
        assert!(
            at_level(levels[0], 0.0, vdd) && at_level(levels[1], 0.0, vdd),
            "{}: q and Z are at {levels:?} V, not low",
            run.folder.display()
        );
        let cell = ours(corner);
        let charz = cell
            .leakage
            .iter()
            .find(|l| l.when == "D&!WE&RE&!IQ")
            .expect("a leakage state D&!WE&RE&!IQ")
            .value
            * 1e-12;
        println!(
            "{name}: transient {:.2} (the 5 us before {:.2}), charz {:.2}",
            late * 1e12,
            early * 1e12,
            charz * 1e12
        );
        misses.share(&format!("{name} transient settled"), early, late, 0.001);
        misses.share(&format!("{name} leakage"), charz, late, 0.01);
    }
    misses.check();
    std::fs::remove_dir_all(&bench.folder).ok();
}

// ENERGY AND DELAY OF D TO Z

const LOAD: f64 = 1e-15; // the first load index
const D_RISE: f64 = 0.5e-9; // 50% point of the measured edge
const WINDOW: f64 = 2.5e-9; // from 0.1 ns before the edge
const ENERGY_STEP: f64 = 1e-12;

/// PWL points of an input that starts at the other level and crosses 50% at `at`.
fn edge_pwl(vdd: f64, rises: bool, at: f64, ramp: f64) -> String {
    let (from, to) = if rises { (0.0, vdd) } else { (vdd, 0.0) };
    format!(
        "0 {from} {:.6e} {from} {:.6e} {to}",
        at - ramp / 2.0,
        at + ramp / 2.0
    )
}

/// Control lines of one run that moves `source` once at D_RISE from the operating point
/// of its other level, so that every node has settled before the edge. The supply's
/// charge over the window is measured as `energy`, and `measures` follow.
fn edge_run(source: &str, vdd: f64, rises: bool, ramp: f64, measures: &str) -> String {
    let end = D_RISE - 0.1e-9 + WINDOW;
    format!(
        "alter @{source}[pwl] = [ {} ]\nstop when time > {end:.6e}\ntran {ENERGY_STEP:e} {:.6e} 0 {ENERGY_STEP:e}\nmeas tran energy integ i(vvdd) from={:.6e} to={end:.6e}\n{measures}",
        edge_pwl(vdd, rises, D_RISE, ramp),
        end + 0.1e-9,
        D_RISE - 0.1e-9
    )
}

/// D rises in one run and falls in another with WE and RE high, Z on the first load
/// index. The supply's leakage in both states comes from operating points of the same
/// deck.
fn energy_deck(kit: &Path, corner: &Corner, netlist: &Path) -> String {
    let vdd = corner.vdd;
    let half = vdd / 2.0;
    let end = D_RISE - 0.1e-9 + WINDOW;
    let mut text = deck_head(kit, corner, netlist, "energy of D to Z");
    writeln!(
        text,
        "vwe we 0 {vdd}\nvre re 0 {vdd}\nvd d 0 pwl(0 0 1 0)\ncz z 0 {LOAD:e}\n.option method=gear"
    )
    .unwrap();
    writeln!(
        text,
        ".control\nalter @vd[pwl] = [ 0 0 1 0 ]\nop\nlet low = i(vvdd)\necho \"IXSO leak 0 $&low\"\ndestroy all\nalter @vd[pwl] = [ 0 {vdd} 1 {vdd} ]\nop\nlet high = i(vvdd)\necho \"IXSO leak 1 $&high\"\ndestroy all"
    )
    .unwrap();
    for (rises, edge) in [(true, "rise"), (false, "fall")] {
        let measures = format!(
            "meas tran delay trig v(d) val={half} {edge}=1 targ v(z) val={half} {edge}=1\nmeas tran level find v(z) at={end:.6e}\nset s_{edge} = \"$&energy\"\nset s_{edge}_delay = \"$&delay\"\nset s_{edge}_level = \"$&level\"\ndestroy all"
        );
        writeln!(text, "{}", edge_run("vd", vdd, rises, RAMP, &measures)).unwrap();
    }
    writeln!(
        text,
        "echo \"IXSO edges $s_rise $s_fall $s_rise_delay $s_fall_delay $s_rise_level $s_fall_level\"\nquit\n.endc\n.end"
    )
    .unwrap();
    text
}

/// Internal energy of an edge: the supply's energy over the window, less its leakage
/// and the energy left on a load that the edge charges.
fn edge_energy(supply_charge: f64, vdd: f64, leakage: f64, charged: f64) -> f64 {
    source_power(&[supply_charge], &[vdd]) - leakage * WINDOW - charged * vdd * vdd
}

#[test]
fn energy_arithmetic() {
    // 10 fC from a 1.2 V supply, 100 pW over 2.5 ns, 1 fF charged
    let energy = edge_energy(-10e-15, 1.2, 100e-12, 1e-15);
    assert!(
        (energy - (12e-15 - 0.25e-18 - 1.44e-15)).abs() < 1e-24,
        "{energy:e}"
    );
    assert_eq!(source_power(&[-1e-9, 2e-9], &[1.2, 0.0]), 1.2e-9);
    assert!(std::panic::catch_unwind(|| source_power(&[1.0], &[1.0, 2.0])).is_err());
    assert!(at_level(0.1199, 0.0, 1.2) && !at_level(0.1201, 0.0, 1.2));
    assert!(at_level(1.0801, 1.2, 1.2) && !at_level(1.0799, 1.2, 1.2));
}

#[test]
fn energy_and_delay_of_d_to_z_over_long_windows() {
    let bench = bench("energy");
    let netlist = extracted();
    let names = ["tt", "ss"];
    let runs: Vec<Run> = names
        .iter()
        .map(|name| Run {
            folder: bench.folder.join(name),
            deck: energy_deck(&bench.kit, corner(&bench, name), &netlist),
        })
        .collect();
    let logs = simulate_all(&bench.kit, &runs);

    let mut misses = Misses(Vec::new());
    println!("D to Z at 18.6 ps and 1 fF: supply energy over 2.5 ns windows less leakage (and C V² when Z rises), delay 50% to 50%, and charz");
    for ((name, log), run) in names.iter().zip(&logs).zip(&runs) {
        let corner = corner(&bench, name);
        let vdd = corner.vdd;
        let leak = tagged(log, "leak", 2, run);
        assert_eq!(leak.len(), 2, "{}: leakage states", run.folder.display());
        let leakage =
            (source_power(&[leak[0][1]], &[vdd]) + source_power(&[leak[1][1]], &[vdd])) / 2.0;
        let edges = &tagged(log, "edges", 6, run)[0];
        assert!(
            at_level(edges[4], vdd, vdd) && at_level(edges[5], 0.0, vdd),
            "{}: Z is {} V and {} V at the ends of the windows",
            run.folder.display(),
            edges[4],
            edges[5]
        );
        let rise = edge_energy(edges[0], vdd, leakage, LOAD);
        let fall = edge_energy(edges[1], vdd, leakage, 0.0);

        let cell = ours(corner);
        let z = cell.pin("Z").expect("pin Z");
        let power = z
            .powers
            .iter()
            .find(|p| p.related_pin.as_deref() == Some("D"))
            .expect("internal power of Z related to D");
        let timing = z
            .timings
            .iter()
            .find(|t| t.related_pin == "D" && t.timing_type == TimingType::Combinational)
            .expect("D to Z");
        let entry =
            |table: Option<&Table>, what: &str| first_entry(table, 0.0186, Some(0.001), what);
        let charz_rise = entry(power.rise_power.as_ref(), "rise_power") * 1e-12;
        let charz_fall = entry(power.fall_power.as_ref(), "fall_power") * 1e-12;
        let charz_up = entry(timing.cell_rise.as_ref(), "cell_rise") * 1e-9;
        let charz_down = entry(timing.cell_fall.as_ref(), "cell_fall") * 1e-9;
        println!(
            "{name}: energy Z rise {:.3} fJ against charz {:.3}, Z fall {:.3} fJ against {:.3}; delay Z rise {:.2} ps against {:.2}, Z fall {:.2} ps against {:.2}; leakage {:.1} pW",
            rise * 1e15,
            charz_rise * 1e15,
            fall * 1e15,
            charz_fall * 1e15,
            edges[2] * 1e12,
            charz_up * 1e12,
            edges[3] * 1e12,
            charz_down * 1e12,
            leakage * 1e12
        );
        // The long window takes in the slow tail of Z and the read stack's inner node,
        // which charz's window ends before: a few percent at most.
        misses.share(&format!("{name} energy, Z rise"), charz_rise, rise, 0.1);
        misses.share(&format!("{name} energy, Z fall"), charz_fall, fall, 0.1);
        misses.within(&format!("{name} delay, Z rise"), charz_up, edges[2], 2e-12);
        misses.within(
            &format!("{name} delay, Z fall"),
            charz_down,
            edges[3],
            2e-12,
        );
    }
    misses.check();
    std::fs::remove_dir_all(&bench.folder).ok();
}

// PASSIVE ENERGY OF WE

const WE_RISE: f64 = 2.5e-9; // 50% points
const WE_DROP: f64 = 4.5e-9;
const WE_END: f64 = 6.5e-9;

/// When the WE fall that closes the latch ends before the measured rise starts, and how
/// long before its 50% point the rise's window opens: settled here, and as charz timed
/// its passive runs before it waited the settling gap after the last setting edge (50 ps,
/// and half of that before the ramp).
#[derive(Clone, Copy)]
struct Timing {
    gap: f64,
    lead: f64,
}

const SETTLED: Timing = Timing {
    gap: 2e-9 - RAMP,
    lead: 0.1e-9,
};
const BEFORE_GAP: Timing = Timing {
    gap: 50e-12,
    lead: RAMP / 2.0 + 25e-12,
};

/// WE rises and falls with D at the stored level, some time after the WE fall that closed
/// the latch. The supply's leakage with WE low and high comes from operating points of
/// the same deck.
fn passive_deck(
    kit: &Path,
    corner: &Corner,
    netlist: &Path,
    (d, re): (bool, bool),
    timing: Timing,
) -> String {
    let vdd = corner.vdd;
    let level = |high: bool| if high { vdd } else { 0.0 };
    let mut edges = format!("0 {vdd}");
    let preamble = WE_RISE - RAMP - timing.gap;
    for (at, to) in [(preamble, 0.0), (WE_RISE, vdd), (WE_DROP, 0.0)] {
        write!(
            edges,
            " {:.6e} {} {:.6e} {to}",
            at - RAMP / 2.0,
            vdd - to,
            at + RAMP / 2.0
        )
        .unwrap();
    }
    let mut text = deck_head(kit, corner, netlist, "energy of WE");
    writeln!(
        text,
        "vd d 0 {}\nvre re 0 {}\nvwe we 0 pwl({edges})\ncz z 0 {LOAD:e}\n.nodeset v(xdut.q)={}\n.option method=gear",
        level(d),
        level(re),
        level(d)
    )
    .unwrap();
    writeln!(
        text,
        ".control\nalter @vwe[pwl] = [ 0 0 1 0 ]\nop\nlet low = i(vvdd)\necho \"IXSO leak 0 $&low\"\ndestroy all\nalter @vwe[pwl] = [ 0 {vdd} 1 {vdd} ]\nop\nlet high = i(vvdd)\necho \"IXSO leak 1 $&high\"\ndestroy all\nalter @vwe[pwl] = [ {edges} ]"
    )
    .unwrap();
    writeln!(
        text,
        "stop when time > {WE_END:.6e}\ntran {ENERGY_STEP:e} {:.6e} 0 {ENERGY_STEP:e}",
        WE_END + 0.1e-9
    )
    .unwrap();
    let (rise, fall) = (WE_RISE - timing.lead, WE_DROP - timing.lead);
    writeln!(
        text,
        "meas tran rise integ i(vvdd) from={rise:.6e} to={fall:.6e}\nmeas tran fall integ i(vvdd) from={fall:.6e} to={WE_END:.6e}\nmeas tran qopen find v(xdut.q) at={fall:.6e}\nmeas tran qclosed find v(xdut.q) at={WE_END:.6e}\necho \"IXSO edges $&rise $&fall $&qopen $&qclosed\"\nquit\n.endc\n.end"
    )
    .unwrap();
    text
}

/// Rise and fall energy of each case, from its log.
fn passive_energies(log: &str, run: &Run, vdd: f64, stored: bool, timing: Timing) -> (f64, f64) {
    let leak = tagged(log, "leak", 2, run);
    assert_eq!(leak.len(), 2, "{}: leakage states", run.folder.display());
    let leakage = (source_power(&[leak[0][1]], &[vdd]) + source_power(&[leak[1][1]], &[vdd])) / 2.0;
    let edges = &tagged(log, "edges", 4, run)[0];
    let stored = if stored { vdd } else { 0.0 };
    assert!(
        at_level(edges[2], stored, vdd) && at_level(edges[3], stored, vdd),
        "{}: q is {} V and {} V, not at the stored level",
        run.folder.display(),
        edges[2],
        edges[3]
    );
    let rise = source_power(&[edges[0]], &[vdd]) - leakage * (WE_DROP - WE_RISE);
    let fall = source_power(&[edges[1]], &[vdd]) - leakage * (WE_END - WE_DROP + timing.lead);
    (rise, fall)
}

#[test]
fn passive_energy_of_we_from_a_settled_state() {
    let bench = bench("passive");
    let netlist = extracted();
    let mut cases = Vec::new();
    for corner in ["tt", "ss"] {
        for timing in [SETTLED, BEFORE_GAP] {
            for d in [false, true] {
                for re in [false, true] {
                    cases.push((corner, timing, d, re));
                }
            }
        }
    }
    let runs: Vec<Run> = cases
        .iter()
        .enumerate()
        .map(|(index, (name, timing, d, re))| Run {
            folder: bench.folder.join(format!("{index}-{name}")),
            deck: passive_deck(
                &bench.kit,
                corner(&bench, name),
                &netlist,
                (*d, *re),
                *timing,
            ),
        })
        .collect();
    let logs = simulate_all(&bench.kit, &runs);

    let mut misses = Misses(Vec::new());
    println!("energy of WE with D at the stored level at 18.6 ps (fJ): settled, 2 ns after the WE fall that closed the latch, over 2 ns windows from 0.1 ns before each edge; and as charz timed it before the settling gap, 50 ps after that fall");
    for name in ["tt", "ss"] {
        let corner = corner(&bench, name);
        let mut energies = Vec::new();
        for (index, (case_corner, timing, d, re)) in cases.iter().enumerate() {
            if *case_corner != name {
                continue;
            }
            let (rise, fall) =
                passive_energies(&logs[index], &runs[index], corner.vdd, *d, *timing);
            let state = format!("D=IQ={} RE={}", u8::from(*d), u8::from(*re));
            if timing.gap == SETTLED.gap {
                println!(
                    "{name} {state}, settled: rise {:.3}, fall {:.3}",
                    rise * 1e15,
                    fall * 1e15
                );
                energies.push((rise, fall, state));
            } else {
                println!(
                    "{name} {state}, as charz timed it before the gap: rise {:.3}, fall {:.3}",
                    rise * 1e15,
                    fall * 1e15
                );
            }
        }
        // charz takes the state of the greatest energy
        let sums: Vec<(f64, String)> = energies
            .iter()
            .map(|(r, f, s)| (r + f, s.clone()))
            .collect();
        let (_, state) = largest(&sums).unwrap_or_else(|e| panic!("{name}: {e}"));
        let (rise, fall, _) = energies.iter().find(|e| e.2 == state).unwrap();

        let cell = ours(corner);
        let power = cell
            .pin("WE")
            .expect("pin WE")
            .powers
            .iter()
            .find(|p| p.when.as_deref() == Some("(D&IQ)|(!D&!IQ)"))
            .expect("passive power of WE");
        let charz_rise = first_entry(power.rise_power.as_ref(), 0.0186, None, "rise_power") * 1e-12;
        let charz_fall = first_entry(power.fall_power.as_ref(), 0.0186, None, "fall_power") * 1e-12;
        println!(
            "{name}: {state} settled, rise {:.3} against charz {:.3}, fall {:.3} against {:.3}",
            rise * 1e15,
            charz_rise * 1e15,
            fall * 1e15,
            charz_fall * 1e15
        );
        // a tenth, or 0.1 fJ where a tenth is less
        for (edge, ours_value, second) in [("rise", charz_rise, *rise), ("fall", charz_fall, *fall)]
        {
            misses.within(
                &format!("{name} energy of WE, {edge}"),
                ours_value,
                second,
                (0.1 * second.abs()).max(0.1e-15),
            );
        }
    }
    misses.check();
    std::fs::remove_dir_all(&bench.folder).ok();
}

// THREE-STATE DISABLE

const RE_DROP: f64 = 1.5e-9; // 50% point
const DISABLE_END: f64 = 2.5e-9;
const DISABLE_STEP: f64 = 0.5e-12;
const ON_AT: f64 = RE_DROP - RAMP / 2.0 - 50e-12;
const OFF_SHARE: f64 = 0.1;
const LEFT_SHARE: f64 = 0.02;
// The second figures come out 1 to 3 ps below charz's, whose two entries lie 26 ps (tt)
// and 34 ps (ss) apart. A swap, a doubled entry (6.7 ps or more away) or a halved 1 to Z
// entry falls outside the limit. A halved 0 to Z entry (1.6 ps at tt, 3.1 at ss) does not.
const DISABLE_LIMIT: f64 = 5e-12;

/// The cell drives Z at the stored level with RE high, and a source holds Z at the other
/// rail, as a second driver holds the line once it has taken over. RE falls, and the
/// source's current is timed until it stays below OFF_SHARE of its value before the edge.
///
/// charz holds Z at mid-rail instead. A Z released onto 1 fF and a resistor is not timed
/// here: the driver's gate overlaps kick it as RE and re_n move, and once released it
/// moves at the resistor's RC, so its voltage times the load more than the driver.
fn disable_deck(kit: &Path, corner: &Corner, netlist: &Path, stored: bool) -> String {
    let vdd = corner.vdd;
    let (level, other) = if stored { (vdd, 0.0) } else { (0.0, vdd) };
    let mut text = deck_head(
        kit,
        corner,
        netlist,
        &format!("disable of Z from {}", u8::from(stored)),
    );
    writeln!(
        text,
        "vd d 0 {level}\nvwe we 0 pwl(0 {vdd} 0.2n {vdd} 0.231n 0)\nvre re 0 pwl(0 {vdd} {:.6e} {vdd} {:.6e} 0)\nvhold z 0 {other}\n.option method=gear",
        RE_DROP - RAMP / 2.0,
        RE_DROP + RAMP / 2.0
    )
    .unwrap();
    writeln!(
        text,
        ".control\ntran {DISABLE_STEP:e} {:.6e} 0 {DISABLE_STEP:e}\nmeas tran on find i(vhold) at={ON_AT:.6e}\nmeas tran qon find v(xdut.q) at={ON_AT:.6e}\nmeas tran edge when v(re)={} fall=1\nlet level = {OFF_SHARE} * on\nmeas tran off when i(vhold)=$&level cross=last\nmeas tran left find i(vhold) at={DISABLE_END:.6e}\nmeas tran qoff find v(xdut.q) at={DISABLE_END:.6e}\necho \"IXSO disable $&on $&edge $&off $&left $&qon $&qoff\"\nquit\n.endc\n.end",
        DISABLE_END + 0.1e-9,
        vdd / 2.0
    )
    .unwrap();
    text
}

/// The delay from RE's 50% point, and the driver's current before the edge, after
/// checking the stored level, the sense of the current and that it has stopped.
fn read_disable(log: &str, vdd: f64, stored: bool) -> Result<(f64, f64), String> {
    let fields = &read_tagged(log, "disable", 6)?[0];
    let (on, edge, off, left, qon, qoff) = (
        fields[0], fields[1], fields[2], fields[3], fields[4], fields[5],
    );
    let level = if stored { vdd } else { 0.0 };
    if !at_level(qon, level, vdd) || !at_level(qoff, level, vdd) {
        return Err(format!("q is {qon} V and {qoff} V, not at {level} V"));
    }
    // the source takes in the current of a driver pulling high
    if on == 0.0 || (on > 0.0) != stored {
        return Err(format!(
            "the holding source carries {on:e} A, not the current of a driver pulling {}",
            if stored { "high" } else { "low" }
        ));
    }
    if (edge - RE_DROP).abs() > 0.1e-12 {
        return Err(format!("RE crosses mid-rail at {edge:e} s"));
    }
    if left.abs() >= LEFT_SHARE * on.abs() {
        return Err(format!(
            "{left:e} A is left of {on:e} A at the end of the window"
        ));
    }
    if off <= edge - RAMP / 2.0 {
        return Err(format!("the current stops at {off:e} s, before RE moves"));
    }
    Ok((off - edge, on))
}

fn disable_log(numbers: [f64; 6]) -> String {
    let words: Vec<String> = numbers.iter().map(|n| format!("{n:e}")).collect();
    format!("IXSO disable {}\n", words.join(" "))
}

#[test]
fn disable_runs_are_read_and_checked() {
    let high = [100e-6, RE_DROP, RE_DROP + 30e-12, 0.0, 1.2, 1.2];
    let (delay, on) = read_disable(&disable_log(high), 1.2, true).unwrap();
    assert!((delay - 30e-12).abs() < 1e-18, "{delay:e}");
    assert_eq!(on, 100e-6);
    let low = [-100e-6, RE_DROP, RE_DROP + 5e-12, 0.0, 0.0, 0.0];
    assert!(read_disable(&disable_log(low), 1.2, false).is_ok());
    let with = |index: usize, value: f64| {
        let mut numbers = high;
        numbers[index] = value;
        read_disable(&disable_log(numbers), 1.2, true)
    };
    let fails = |result: Result<(f64, f64), String>, says: &str| {
        let error = result.unwrap_err();
        assert!(error.contains(says), "{error}");
    };

    // current left just inside and just past 2% of the current before the edge
    assert!(with(3, 1.999e-6).is_ok());
    fails(with(3, 2.001e-6), "left");
    fails(with(3, -2.001e-6), "left");

    // a driver pulling the other way, or none
    fails(with(0, -100e-6), "not the current");
    fails(with(0, 0.0), "not the current");
    let mut wrong = low;
    wrong[0] = 100e-6;
    fails(
        read_disable(&disable_log(wrong), 1.2, false),
        "not the current",
    );

    // q just inside and just past a tenth of the supply from its level
    assert!(with(4, 1.0801).is_ok());
    fails(with(5, 1.0799), "q is");
    fails(read_disable(&disable_log(high), 1.2, false), "q is");

    // another edge, and a current that stops before RE moves
    assert!(with(1, RE_DROP + 0.09e-12).is_ok());
    fails(with(1, RE_DROP + 0.11e-12), "RE crosses");
    assert!(with(2, RE_DROP - RAMP / 2.0 + 0.1e-12).is_ok());
    fails(with(2, RE_DROP - RAMP / 2.0 - 0.1e-12), "before RE");

    // garbled and missing lines
    fails(
        read_disable("IXSO disable 1 2 3\n", 1.2, true),
        "holds 3 numbers",
    );
    fails(
        read_disable(&disable_log(high).replace("1e-4", "nan"), 1.2, true),
        "not a number",
    );
    fails(read_disable("", 1.2, true), "no IXSO disable line");
}

#[test]
fn three_state_disable_of_z_by_a_second_method() {
    let bench = bench("disable");
    let netlist = extracted();
    let mut cases = Vec::new();
    for name in ["tt", "ss"] {
        for stored in [false, true] {
            cases.push((name, stored));
        }
    }
    let runs: Vec<Run> = cases
        .iter()
        .map(|(name, stored)| Run {
            folder: bench.folder.join(format!("{name}-{}", u8::from(*stored))),
            deck: disable_deck(&bench.kit, corner(&bench, name), &netlist, *stored),
        })
        .collect();
    let logs = simulate_all(&bench.kit, &runs);

    let mut misses = Misses(Vec::new());
    println!("three_state_disable of Z from RE at 18.6 ps: Z held at the other rail, RE's 50% point until the holding source's current stays below 10% of its value before the edge, and charz (ps)");
    for (((name, stored), log), run) in cases.iter().zip(&logs).zip(&runs) {
        let corner = corner(&bench, name);
        let (delay, on) = read_disable(log, corner.vdd, *stored)
            .unwrap_or_else(|e| panic!("{}: {e}", run.folder.display()));

        // Liberty keeps a disable from 0 in cell_rise and from 1 in cell_fall (0Z is a
        // rise and 1Z a fall), as the kit's sg13g2_ebufn_2 does and views writes 0z and 1z.
        let cell = ours(corner);
        let timing = cell
            .pin("Z")
            .expect("pin Z")
            .timings
            .iter()
            .find(|t| t.related_pin == "RE" && t.timing_type == TimingType::ThreeStateDisable)
            .expect("three_state_disable of Z related to RE");
        let (entry, table) = if *stored {
            ("cell_fall", timing.cell_fall.as_ref())
        } else {
            ("cell_rise", timing.cell_rise.as_ref())
        };
        let charz = first_entry(table, 0.0186, None, entry) * 1e-9;
        let from = if *stored { "1 to Z" } else { "0 to Z" };
        println!(
            "{name} {from}: second {:.2} ps (driver {:.1} uA), charz {entry} {:.2} ps",
            delay * 1e12,
            on.abs() * 1e6,
            charz * 1e12
        );
        misses.within(
            &format!("{name} {from}, {entry}"),
            charz,
            delay,
            DISABLE_LIMIT,
        );
    }
    misses.check();
    std::fs::remove_dir_all(&bench.folder).ok();
}

// WORD-LINE DRIVER

const DRIVER: &str = "ix_wldrv_x4";
const DRIVER_PORTS: [&str; 6] = ["A", "EN", "WL", "WL_N", "VDD", "VSS"];
const STATES: [(bool, bool); 4] = [(false, false), (false, true), (true, false), (true, true)];

// A table point away from the grid's edges, where the hand check of the delays is made
const MIDDLE: (usize, usize) = (2, 3);
const MIDDLE_SLEW: f64 = 0.174e-9;
const MIDDLE_LOAD: f64 = 0.0648e-12;

/// A rises in one run and falls in another with EN high, WL and WL_N on their own loads.
/// Operating points of all four input states come first, for the function and the
/// supply's leakage.
fn driver_deck(
    kit: &Path,
    corner: &Corner,
    netlist: &Path,
    slew: f64,
    loads: (f64, f64),
) -> String {
    let vdd = corner.vdd;
    let half = vdd / 2.0;
    let ramp = slew / 0.6;
    let mut text = deck_head_of(
        kit,
        corner,
        netlist,
        "edges of A with EN high",
        DRIVER,
        &DRIVER_PORTS,
    );
    writeln!(
        text,
        "va a 0 pwl(0 0 1 0)\nven en 0 pwl(0 {vdd} 1 {vdd})\ncwl wl 0 {:e}\ncwln wl_n 0 {:e}\n.option method=gear\n.control",
        loads.0, loads.1
    )
    .unwrap();
    for (index, (a, en)) in STATES.iter().enumerate() {
        let (a, en) = (
            f64::from(u8::from(*a)) * vdd,
            f64::from(u8::from(*en)) * vdd,
        );
        writeln!(
            text,
            "alter @va[pwl] = [ 0 {a} 1 {a} ]\nalter @ven[pwl] = [ 0 {en} 1 {en} ]\nop\nlet supply = i(vvdd)\nlet wl = v(wl)\nlet wln = v(wl_n)\necho \"IXSO state {index} $&supply $&wl $&wln\"\ndestroy all"
        )
        .unwrap();
    }
    writeln!(text, "alter @ven[pwl] = [ 0 {vdd} 1 {vdd} ]").unwrap();
    let end = D_RISE - 0.1e-9 + WINDOW;
    for (rises, edge, wl, wl_n) in [
        (true, "rise", "rise", "fall"),
        (false, "fall", "fall", "rise"),
    ] {
        let measures = format!(
            "meas tran wl_delay trig v(a) val={half} {edge}=1 targ v(wl) val={half} {wl}=1\nmeas tran wln_delay trig v(a) val={half} {edge}=1 targ v(wl_n) val={half} {wl_n}=1\nmeas tran wl_level find v(wl) at={end:.6e}\nmeas tran wln_level find v(wl_n) at={end:.6e}\nset s_{edge} = \"$&energy\"\nset s_{edge}_wl = \"$&wl_delay\"\nset s_{edge}_wln = \"$&wln_delay\"\nset s_{edge}_wl_level = \"$&wl_level\"\nset s_{edge}_wln_level = \"$&wln_level\"\ndestroy all"
        );
        writeln!(text, "{}", edge_run("va", vdd, rises, ramp, &measures)).unwrap();
    }
    writeln!(
        text,
        "echo \"IXSO edges $s_rise $s_fall $s_rise_wl $s_fall_wl $s_rise_wln $s_fall_wln $s_rise_wl_level $s_rise_wln_level $s_fall_wl_level $s_fall_wln_level\"\nquit\n.endc\n.end"
    )
    .unwrap();
    text
}

/// What one driver run gave: energies of the A rise and the A fall, the four delays
/// (WL up and down, WL_N down and up) and the supply's leakage with EN high.
struct DriverEdges {
    rise: f64,
    fall: f64,
    delays: [f64; 4],
    leakage: f64,
}

/// Reads a driver run after checking WL = A&EN and WL_N = !(A&EN) in every state and at
/// the end of both windows. `loads` are those of WL and WL_N.
fn read_driver(log: &str, vdd: f64, loads: (f64, f64)) -> Result<DriverEdges, String> {
    let states = read_tagged(log, "state", 4)?;
    if states.len() != STATES.len() {
        return Err(format!(
            "{} states, expected {}",
            states.len(),
            STATES.len()
        ));
    }
    let mut supply = [0.0; 4];
    for (index, ((a, en), row)) in STATES.iter().zip(&states).enumerate() {
        if row[0] != index as f64 {
            return Err(format!("state {index} is out of order"));
        }
        let wl = *a && *en;
        let (wl_level, wl_n_level) = (
            f64::from(u8::from(wl)) * vdd,
            f64::from(u8::from(!wl)) * vdd,
        );
        if !at_level(row[2], wl_level, vdd) || !at_level(row[3], wl_n_level, vdd) {
            return Err(format!(
                "A={} EN={}: WL is {} V and WL_N {} V",
                u8::from(*a),
                u8::from(*en),
                row[2],
                row[3]
            ));
        }
        supply[index] = row[1];
    }
    let edges = &read_tagged(log, "edges", 10)?[0];
    if !(at_level(edges[6], vdd, vdd)
        && at_level(edges[7], 0.0, vdd)
        && at_level(edges[8], 0.0, vdd)
        && at_level(edges[9], vdd, vdd))
    {
        return Err(format!(
            "WL and WL_N end the windows at {:?} V",
            &edges[6..10]
        ));
    }
    // EN high, A low and high
    let leakage = (source_power(&[supply[1]], &[vdd]) + source_power(&[supply[3]], &[vdd])) / 2.0;
    Ok(DriverEdges {
        rise: edge_energy(edges[0], vdd, leakage, loads.0),
        fall: edge_energy(edges[1], vdd, leakage, loads.1),
        delays: [edges[2], edges[3], edges[4], edges[5]],
        leakage,
    })
}

fn driver_log(wl_in_state_3: f64, wl_at_end: f64) -> String {
    let mut log = String::new();
    for (index, (a, en)) in STATES.iter().enumerate() {
        let wl = if index == 3 {
            wl_in_state_3
        } else {
            f64::from(u8::from(*a && *en)) * 1.2
        };
        writeln!(log, "IXSO state {index} -1e-9 {wl} {}", 1.2 - wl).unwrap();
    }
    writeln!(
        log,
        "IXSO edges -2e-14 -1e-14 1e-10 9e-11 1.2e-10 1.3e-10 1.2 0 {wl_at_end} 1.2"
    )
    .unwrap();
    log
}

#[test]
fn driver_runs_are_read_and_checked() {
    let read = read_driver(&driver_log(1.2, 0.0), 1.2, (1e-15, 2e-15)).unwrap();
    assert!((read.leakage - 1.2e-9).abs() < 1e-21);
    // 24 fJ from the supply less 2.4 fJ leakage over 2.5 ns less 1.44 fJ on WL
    assert!(
        (read.rise - (24e-15 - 3e-18 - 1.44e-15)).abs() < 1e-22,
        "{:e}",
        read.rise
    );
    assert!(
        (read.fall - (12e-15 - 3e-18 - 2.88e-15)).abs() < 1e-22,
        "{:e}",
        read.fall
    );
    assert_eq!(read.delays, [1e-10, 9e-11, 1.2e-10, 1.3e-10]);
    // WL just inside and just past a tenth of the supply from its level
    assert!(read_driver(&driver_log(1.0801, 0.0), 1.2, (0.0, 0.0)).is_ok());
    let error = read_driver(&driver_log(1.0799, 0.0), 1.2, (0.0, 0.0))
        .err()
        .unwrap();
    assert!(error.contains("A=1 EN=1"), "{error}");
    let error = read_driver(&driver_log(1.2, 0.1201), 1.2, (0.0, 0.0))
        .err()
        .unwrap();
    assert!(error.contains("end the windows"), "{error}");
    let log = driver_log(1.2, 0.0);
    let dropped: String = log.lines().skip(1).map(|l| format!("{l}\n")).collect();
    assert!(read_driver(&dropped, 1.2, (0.0, 0.0))
        .err()
        .unwrap()
        .contains("3 states"));
    let swapped = log.replace("IXSO state 1 ", "IXSO state 2 ");
    assert!(read_driver(&swapped, 1.2, (0.0, 0.0))
        .err()
        .unwrap()
        .contains("out of order"));
    let garbled = log.replace("1.3e-10", "x");
    assert!(read_driver(&garbled, 1.2, (0.0, 0.0))
        .err()
        .unwrap()
        .contains("not a number"));
}

/// One entry of a table, after checking its indices.
fn entry_at(table: Option<&Table>, point: (usize, usize), slew: f64, load: f64, what: &str) -> f64 {
    let table = table.unwrap_or_else(|| panic!("{what}: no table"));
    let (i, j) = point;
    assert!(
        (table.index_1[i] * 1e-9 - slew).abs() < 1e-15
            && (table.index_2[j] * 1e-12 - load).abs() < 1e-18,
        "{what}: the indices at {point:?} are {} ns and {} pF",
        table.index_1[i],
        table.index_2[j]
    );
    table
        .value(i, j)
        .unwrap_or_else(|| panic!("{what}: no entry at {point:?}"))
        * 1e-9
}

/// The delay tables of one output from A, as (cell_rise, cell_fall), and its energy
/// tables, as (rise_power, fall_power).
fn driver_tables(cell: &LibCell, output: &str) -> ((Table, Table), (Table, Table)) {
    let pin = cell
        .pin(output)
        .unwrap_or_else(|| panic!("no pin {output}"));
    let timing = pin
        .timings
        .iter()
        .find(|t| t.related_pin == "A" && t.timing_type == TimingType::Combinational)
        .unwrap_or_else(|| panic!("A to {output}"));
    let power = pin
        .powers
        .iter()
        .find(|p| p.related_pin.as_deref() == Some("A"))
        .unwrap_or_else(|| panic!("internal power of {output} related to A"));
    let take = |table: &Option<Table>, what: &str| {
        table
            .clone()
            .unwrap_or_else(|| panic!("{output}: no {what}"))
    };
    (
        (
            take(&timing.cell_rise, "cell_rise"),
            take(&timing.cell_fall, "cell_fall"),
        ),
        (
            take(&power.rise_power, "rise_power"),
            take(&power.fall_power, "fall_power"),
        ),
    )
}

// Energies and delays at the first entries (18.6 ps, 1 fF on both outputs) over long
// windows, and the delays by hand at one point in the middle of the tables, with the
// measured output on 64.8 fF and the other on 1 fF as charz loads them. charz gives every
// output's table the whole cell's energy less the C V² of every load that the edge
// charges, so WL's rise_power and WL_N's fall_power are the same edge.
#[test]
fn driver_delay_and_energy_of_a_to_wl_and_wl_n() {
    let bench = bench("driver");
    let netlist = extracted_of(DRIVER, &DRIVER_PORTS);
    let cases: [(&str, f64, (f64, f64)); 3] = [
        ("first", SLEW, (LOAD, LOAD)),
        ("wl", MIDDLE_SLEW, (MIDDLE_LOAD, LOAD)),
        ("wl_n", MIDDLE_SLEW, (LOAD, MIDDLE_LOAD)),
    ];
    let mut runs = Vec::new();
    for name in ["tt", "ss"] {
        for (case, slew, loads) in cases {
            runs.push(Run {
                folder: bench.folder.join(format!("{name}-{case}")),
                deck: driver_deck(&bench.kit, corner(&bench, name), &netlist, slew, loads),
            });
        }
    }
    let logs = simulate_all(&bench.kit, &runs);

    let mut misses = Misses(Vec::new());
    println!("A to WL and WL_N with EN high: energy over 2.5 ns windows less leakage and the C V² of the loads charged, delays 50% to 50%, and charz");
    for (corner_index, name) in ["tt", "ss"].iter().enumerate() {
        let corner = corner(&bench, name);
        let vdd = corner.vdd;
        let cell = ours_of(corner, DRIVER);
        let ((wl_rise, wl_fall), (wl_rise_power, wl_fall_power)) = driver_tables(&cell, "WL");
        let ((wl_n_rise, wl_n_fall), (wl_n_rise_power, wl_n_fall_power)) =
            driver_tables(&cell, "WL_N");
        let result = |case: usize| {
            let index = corner_index * cases.len() + case;
            read_driver(&logs[index], vdd, cases[case].2)
                .unwrap_or_else(|e| panic!("{}: {e}", runs[index].folder.display()))
        };

        let first = result(0);
        let at_first =
            |table: &Table, what: &str| first_entry(Some(table), 0.0186, Some(0.001), what);
        let pico = |table: &Table, what: &str| at_first(table, what) * 1e-12;
        let nano = |table: &Table, what: &str| at_first(table, what) * 1e-9;
        println!(
            "{name} first entries: energy of the A rise {:.3} fJ against WL rise_power {:.3} and WL_N fall_power {:.3}, of the A fall {:.3} fJ against WL fall_power {:.3} and WL_N rise_power {:.3}; leakage {:.1} pW",
            first.rise * 1e15,
            pico(&wl_rise_power, "WL rise_power") * 1e15,
            pico(&wl_n_fall_power, "WL_N fall_power") * 1e15,
            first.fall * 1e15,
            pico(&wl_fall_power, "WL fall_power") * 1e15,
            pico(&wl_n_rise_power, "WL_N rise_power") * 1e15,
            first.leakage * 1e12
        );
        for (what, table, second) in [
            ("WL rise_power", &wl_rise_power, first.rise),
            ("WL_N fall_power", &wl_n_fall_power, first.rise),
            ("WL fall_power", &wl_fall_power, first.fall),
            ("WL_N rise_power", &wl_n_rise_power, first.fall),
        ] {
            misses.share(&format!("{name} {what}"), pico(table, what), second, 0.1);
        }
        let delays = [
            ("WL up", &wl_rise),
            ("WL down", &wl_fall),
            ("WL_N down", &wl_n_fall),
            ("WL_N up", &wl_n_rise),
        ];
        for ((what, table), second) in delays.iter().zip(first.delays) {
            let charz = nano(table, what);
            println!(
                "{name} first entries: {what} {:.2} ps against charz {:.2}",
                second * 1e12,
                charz * 1e12
            );
            misses.within(&format!("{name} {what}, first entry"), charz, second, 2e-12);
        }

        // the loaded output's two delays at the middle point
        for (case, pairs) in [(1, &delays[0..2]), (2, &delays[2..4])] {
            let middle = result(case);
            let offset = if case == 1 { 0 } else { 2 };
            for (k, (what, table)) in pairs.iter().enumerate() {
                let charz = entry_at(Some(table), MIDDLE, MIDDLE_SLEW, MIDDLE_LOAD, what);
                let second = middle.delays[offset + k];
                println!(
                    "{name} at 174 ps and 64.8 fF: {what} {:.2} ps against charz {:.2} ({:+.2}%)",
                    second * 1e12,
                    charz * 1e12,
                    (charz / second - 1.0) * 100.0
                );
                misses.share(&format!("{name} {what}, middle"), charz, second, 0.03);
            }
        }
    }
    misses.check();
    std::fs::remove_dir_all(&bench.folder).ok();
}

// A and EN drive the NAND2 node, whose pole lies near 100 MHz where the gate switches,
// so at 100 MHz the Miller charge is cut short (A at ss read 2.826 fF there, 12% under the
// transient's 3.168). 1 MHz is quasi-static for every bias.
const DRIVER_AC_FREQUENCY: f64 = 1e6;

/// Small-signal capacitance of A or EN at 1 MHz over its DC bias, the other input at a
/// level and both outputs on 1 fF.
fn driver_capacitance_deck(
    kit: &Path,
    corner: &Corner,
    netlist: &Path,
    pin: &str,
    other_high: bool,
) -> String {
    let vdd = corner.vdd;
    let other = if pin == "a" { "en" } else { "a" };
    let mut text = deck_head_of(
        kit,
        corner,
        netlist,
        &format!("capacitance of {pin}"),
        DRIVER,
        &DRIVER_PORTS,
    );
    writeln!(
        text,
        "v{other} {other} 0 {}\nv{pin} {pin} 0 dc 0 ac 1\ncwl wl 0 1f\ncwln wl_n 0 1f\n.control",
        if other_high { vdd } else { 0.0 }
    )
    .unwrap();
    for step in 0..=BIAS_STEPS {
        let bias = vdd * step as f64 / BIAS_STEPS as f64;
        writeln!(
            text,
            "alter v{pin} dc = {bias:.6}\nop\nac lin 1 {DRIVER_AC_FREQUENCY:e} {DRIVER_AC_FREQUENCY:e}\nlet c = -imag(i(v{pin})) / (2 * pi * {DRIVER_AC_FREQUENCY:e})\necho \"IXSO cap {step} {bias:.6} $&c\"\ndestroy all"
        )
        .unwrap();
    }
    text += "quit\n.endc\n.end\n";
    text
}

/// Charge over swing from the capacitances at every bias, in order and all positive.
fn swing_charge(log: &str, vdd: f64) -> Result<f64, String> {
    let points = read_tagged(log, "cap", 3)?;
    if points.len() != BIAS_STEPS + 1 {
        return Err(format!(
            "{} biases, expected {}",
            points.len(),
            BIAS_STEPS + 1
        ));
    }
    for (step, point) in points.iter().enumerate() {
        if point[0] != step as f64 {
            return Err(format!("bias {step} is out of order"));
        }
        if point[2] <= 0.0 {
            return Err(format!(
                "{} F at a bias of {} V is not a capacitance",
                point[2], point[1]
            ));
        }
    }
    let bias: Vec<f64> = points.iter().map(|p| p[1]).collect();
    let capacitance: Vec<f64> = points.iter().map(|p| p[2]).collect();
    Ok(trapezoid(&bias, &capacitance) / vdd)
}

#[test]
fn swing_charge_is_read_and_checked() {
    let log = capacitance_log(0.0, 2e-15, 1.2);
    assert!((swing_charge(&log, 1.2).unwrap() - 2e-15).abs() < 1e-24);
    let short: String = log
        .lines()
        .take(2 * BIAS_STEPS)
        .map(|l| format!("{l}\n"))
        .collect();
    assert!(swing_charge(&short, 1.2).unwrap_err().contains("biases"));
    assert!(
        swing_charge(&log.replace("IXSO cap 3 ", "IXSO cap 4 "), 1.2)
            .unwrap_err()
            .contains("out of order")
    );
    assert!(swing_charge(&capacitance_log(0.0, -2e-15, 1.2), 1.2)
        .unwrap_err()
        .contains("not a capacitance"));
    assert!(swing_charge(&log.replace("2e-15", "x"), 1.2)
        .unwrap_err()
        .contains("not a number"));
}

#[test]
fn driver_pin_capacitance_of_a_and_en_by_small_signal() {
    let bench = bench("driver-capacitance");
    let netlist = extracted_of(DRIVER, &DRIVER_PORTS);
    let mut cases = Vec::new();
    for name in ["tt", "ss"] {
        for pin in ["a", "en"] {
            for other_high in [false, true] {
                cases.push((name, pin, other_high));
            }
        }
    }
    let runs: Vec<Run> = cases
        .iter()
        .map(|(name, pin, other_high)| Run {
            folder: bench
                .folder
                .join(format!("{name}-{pin}-{}", u8::from(*other_high))),
            deck: driver_capacitance_deck(
                &bench.kit,
                corner(&bench, name),
                &netlist,
                pin,
                *other_high,
            ),
        })
        .collect();
    let logs = simulate_all(&bench.kit, &runs);

    let mut misses = Misses(Vec::new());
    println!("driver pin capacitance: charge over swing of the 1 MHz capacitance, and charz (fF)");
    for name in ["tt", "ss"] {
        let corner = corner(&bench, name);
        let cell = ours_of(corner, DRIVER);
        for pin in ["a", "en"] {
            let mut values = Vec::new();
            for (index, (case_corner, case_pin, other_high)) in cases.iter().enumerate() {
                if *case_corner != name || *case_pin != pin {
                    continue;
                }
                let value = swing_charge(&logs[index], corner.vdd)
                    .unwrap_or_else(|e| panic!("{}: {e}", runs[index].folder.display()));
                let state = format!("other input {}", u8::from(*other_high));
                println!(
                    "{name} {} with {state}: {:.3}",
                    pin.to_ascii_uppercase(),
                    value * 1e15
                );
                values.push((value, state));
            }
            let (second, state) = largest(&values).unwrap_or_else(|e| panic!("{name} {pin}: {e}"));
            let upper = pin.to_ascii_uppercase();
            let charz = cell
                .pin(&upper)
                .unwrap_or_else(|| panic!("no pin {upper}"))
                .capacitance
                * 1e-12;
            println!(
                "{name} {upper}: largest {:.3} ({state}), charz {:.3}",
                second * 1e15,
                charz * 1e15
            );
            misses.share(
                &format!("{name} capacitance of {upper}"),
                charz,
                second,
                0.1,
            );
        }
    }
    misses.check();
    std::fs::remove_dir_all(&bench.folder).ok();
}

// READ MUX

const MUX: &str = "ix_rdmux4_x1";
const MUX_PORTS: [&str; 11] = [
    "D0", "D1", "D2", "D3", "S0", "S1", "S2", "S3", "Y", "VDD", "VSS",
];
const MUX_SIDES: usize = 8; // D1, D2 and D3 at each level, counted up from all low

/// Levels of D1 to D3 in side state `side`, D1 the most significant.
fn mux_side(side: usize) -> [bool; 3] {
    [side & 4 != 0, side & 2 != 0, side & 1 != 0]
}

/// `moving` (D0 or S0) rises in one run and falls in another with the other pin of the
/// pair high, S1 to S3 low and Y on the first load index, for each level of D1 to D3.
/// Operating points at both levels of the moving pin come first, for the function and
/// the supply's leakage.
fn mux_deck(kit: &Path, corner: &Corner, netlist: &Path, moving: &str) -> String {
    let vdd = corner.vdd;
    let half = vdd / 2.0;
    let held = if moving == "D0" { "S0" } else { "D0" };
    let mut text = deck_head_of(
        kit,
        corner,
        netlist,
        &format!("edges of {moving} with {held} high"),
        MUX,
        &MUX_PORTS,
    );
    for port in &MUX_PORTS[..8] {
        let node = port.to_ascii_lowercase();
        writeln!(text, "v{node} {node} 0 pwl(0 0 1 0)").unwrap();
    }
    writeln!(text, "cy y 0 {LOAD:e}\n.option method=gear\n.control").unwrap();
    let source = format!("v{}", moving.to_ascii_lowercase());
    let level = |on: bool| if on { vdd } else { 0.0 };
    let end = D_RISE - 0.1e-9 + WINDOW;
    // A stop condition stays set and would be read during a later operating point, so
    // every operating point comes before the first transient.
    let side_levels = |side: usize| {
        let mut levels = vec![(format!("v{}", held.to_ascii_lowercase()), vdd)];
        for (pin, on) in ["vd1", "vd2", "vd3"].iter().zip(mux_side(side)) {
            levels.push((pin.to_string(), level(on)));
        }
        levels
            .iter()
            .map(|(name, value)| format!("alter @{name}[pwl] = [ 0 {value} 1 {value} ]\n"))
            .collect::<String>()
    };
    for side in 0..MUX_SIDES {
        text.push_str(&side_levels(side));
        for on in [false, true] {
            let value = level(on);
            writeln!(
                text,
                "alter @{source}[pwl] = [ 0 {value} 1 {value} ]\nop\nlet supply = i(vvdd)\nlet out = v(y)\necho \"IXSO leak {side} {} $&supply $&out\"\ndestroy all",
                u8::from(on)
            )
            .unwrap();
        }
    }
    let pin = moving.to_ascii_lowercase();
    for side in 0..MUX_SIDES {
        text.push_str(&side_levels(side));
        for (rises, edge) in [(true, "rise"), (false, "fall")] {
            let measures = format!(
                "meas tran delay trig v({pin}) val={half} {edge}=1 targ v(y) val={half} {edge}=1\nmeas tran level find v(y) at={end:.6e}\nset s_{edge} = \"$&energy\"\nset s_{edge}_delay = \"$&delay\"\nset s_{edge}_level = \"$&level\"\ndestroy all"
            );
            writeln!(text, "{}", edge_run(&source, vdd, rises, RAMP, &measures)).unwrap();
        }
        writeln!(
            text,
            "echo \"IXSO edges {side} $s_rise $s_fall $s_rise_delay $s_fall_delay $s_rise_level $s_fall_level\""
        )
        .unwrap();
    }
    writeln!(text, "quit\n.endc\n.end").unwrap();
    text
}

/// One side state's run: energies of the rising and the falling Y, the two delays, and
/// the supply's leakage.
#[derive(Debug)]
struct MuxEdges {
    rise: f64,
    fall: f64,
    up: f64,
    down: f64,
    leakage: f64,
}

/// Reads a mux run after checking that Y follows the moving pin in every side state, at
/// both operating points and at the ends of both windows.
fn read_mux(log: &str, vdd: f64) -> Result<Vec<MuxEdges>, String> {
    let leaks = read_tagged(log, "leak", 4)?;
    let edges = read_tagged(log, "edges", 7)?;
    if leaks.len() != 2 * MUX_SIDES || edges.len() != MUX_SIDES {
        return Err(format!(
            "{} operating points and {} runs, expected {} and {MUX_SIDES}",
            leaks.len(),
            edges.len(),
            2 * MUX_SIDES
        ));
    }
    let mut found = Vec::new();
    for (side, row) in edges.iter().enumerate() {
        let points = &leaks[2 * side..2 * side + 2];
        for (on, point) in points.iter().enumerate() {
            if point[0] != side as f64 || point[1] != on as f64 {
                return Err(format!(
                    "operating point {on} of side state {side} is out of order"
                ));
            }
            if !at_level(point[3], on as f64 * vdd, vdd) {
                return Err(format!(
                    "side state {side}: Y is {} V with the moving pin at {on}",
                    point[3]
                ));
            }
        }
        if row[0] != side as f64 {
            return Err(format!("run of side state {side} is out of order"));
        }
        if !(at_level(row[5], vdd, vdd) && at_level(row[6], 0.0, vdd)) {
            return Err(format!(
                "side state {side}: Y ends the windows at {} V and {} V",
                row[5], row[6]
            ));
        }
        let leakage =
            (source_power(&[points[0][2]], &[vdd]) + source_power(&[points[1][2]], &[vdd])) / 2.0;
        found.push(MuxEdges {
            rise: edge_energy(row[1], vdd, leakage, LOAD),
            fall: edge_energy(row[2], vdd, leakage, 0.0),
            up: row[3],
            down: row[4],
            leakage,
        });
    }
    Ok(found)
}

fn mux_log(y_high_in_side_5: f64, y_at_end: f64) -> String {
    let mut log = String::new();
    for side in 0..MUX_SIDES {
        writeln!(log, "IXSO leak {side} 0 -1e-9 0").unwrap();
        let high = if side == 5 { y_high_in_side_5 } else { 1.2 };
        writeln!(log, "IXSO leak {side} 1 -3e-9 {high}").unwrap();
        writeln!(
            log,
            "IXSO edges {side} -2e-14 -1e-14 {:e} 5e-11 1.2 {y_at_end}",
            6e-11 + side as f64 * 1e-12
        )
        .unwrap();
    }
    log
}

/// The greatest of the figures, and the least, over the side states.
fn spread(values: impl Iterator<Item = f64>) -> (f64, f64) {
    values.fold((f64::NEG_INFINITY, f64::INFINITY), |(most, least), v| {
        (most.max(v), least.min(v))
    })
}

#[test]
fn mux_runs_are_read_and_checked() {
    let read = read_mux(&mux_log(1.2, 0.0), 1.2).unwrap();
    assert_eq!(read.len(), MUX_SIDES);
    // 24 fJ from the supply, less 2.4 nW leakage over 2.5 ns, less 1.44 fJ on Y
    assert!((read[0].leakage - 2.4e-9).abs() < 1e-21);
    assert!(
        (read[0].rise - (24e-15 - 6e-18 - 1.44e-15)).abs() < 1e-22,
        "{:e}",
        read[0].rise
    );
    assert!((read[0].fall - (12e-15 - 6e-18)).abs() < 1e-22);
    assert_eq!(read[7].up, 6.7e-11);
    assert_eq!(read[7].down, 5e-11);
    // Y just inside and just past a tenth of the supply from its level
    assert!(read_mux(&mux_log(1.0801, 0.0), 1.2).is_ok());
    let error = read_mux(&mux_log(1.0799, 0.0), 1.2).unwrap_err();
    assert!(error.contains("side state 5"), "{error}");
    let error = read_mux(&mux_log(1.2, 0.1201), 1.2).unwrap_err();
    assert!(error.contains("ends the windows"), "{error}");
    let log = mux_log(1.2, 0.0);
    let dropped: String = log
        .lines()
        .filter(|l| !l.starts_with("IXSO edges 3 "))
        .map(|l| format!("{l}\n"))
        .collect();
    assert!(read_mux(&dropped, 1.2).unwrap_err().contains("7 runs"));
    let swapped = log.replace("IXSO edges 2 ", "IXSO edges 6 ");
    assert!(read_mux(&swapped, 1.2)
        .unwrap_err()
        .contains("out of order"));
    let garbled = log.replace("5e-11", "x");
    assert!(read_mux(&garbled, 1.2)
        .unwrap_err()
        .contains("not a number"));

    // the greatest and least in either order
    assert_eq!(spread([1.0, 3.0, 2.0].into_iter()), (3.0, 1.0));
    assert_eq!(spread([3.0, 1.0, 2.0].into_iter()), (3.0, 1.0));
}

/// The first entries of the arc from `related` to Y: cell_rise, cell_fall, rise_power and
/// fall_power, in s and J.
fn mux_first_entries(cell: &LibCell, related: &str) -> [f64; 4] {
    let y = cell.pin("Y").expect("pin Y");
    let timing = y
        .timings
        .iter()
        .find(|t| t.related_pin == related && t.timing_type == TimingType::Combinational)
        .unwrap_or_else(|| panic!("{related} to Y"));
    let power = y
        .powers
        .iter()
        .find(|p| p.related_pin.as_deref() == Some(related))
        .unwrap_or_else(|| panic!("internal power of Y related to {related}"));
    let entry = |table: Option<&Table>, what: &str| {
        first_entry(table, 0.0186, Some(0.001), &format!("{related} {what}"))
    };
    [
        entry(timing.cell_rise.as_ref(), "cell_rise") * 1e-9,
        entry(timing.cell_fall.as_ref(), "cell_fall") * 1e-9,
        entry(power.rise_power.as_ref(), "rise_power") * 1e-12,
        entry(power.fall_power.as_ref(), "fall_power") * 1e-12,
    ]
}

// D0 and S0 to Y at 18.6 ps and 1 fF in each of the eight side states, against charz's
// first entries. charz keeps the slowest side state for a delay and the greatest for an
// energy, so each is held against the greatest of the eight.
#[test]
fn mux_delay_and_energy_of_d0_and_s0_to_y() {
    let bench = bench("mux");
    let netlist = extracted_of(MUX, &MUX_PORTS);
    let names = ["tt", "ss"];
    let pins = ["D0", "S0"];
    let mut runs = Vec::new();
    for name in names {
        for pin in pins {
            runs.push(Run {
                folder: bench.folder.join(format!("{name}-{pin}")),
                deck: mux_deck(&bench.kit, corner(&bench, name), &netlist, pin),
            });
        }
    }
    let logs = simulate_all(&bench.kit, &runs);

    let mut misses = Misses(Vec::new());
    println!("D0 and S0 to Y, the other of the pair high, at 18.6 ps and 1 fF: greatest and least over D1 to D3, and charz");
    for (corner_index, name) in names.iter().enumerate() {
        let corner = corner(&bench, name);
        let cell = ours_of(corner, MUX);
        let mut rising = Vec::new();
        for (pin_index, pin) in pins.iter().enumerate() {
            let index = corner_index * pins.len() + pin_index;
            let edges = read_mux(&logs[index], corner.vdd)
                .unwrap_or_else(|e| panic!("{}: {e}", runs[index].folder.display()));
            let charz = mux_first_entries(&cell, pin);
            let figures = [
                (
                    "Y rise delay",
                    spread(edges.iter().map(|e| e.up)),
                    1e12,
                    "ps",
                ),
                (
                    "Y fall delay",
                    spread(edges.iter().map(|e| e.down)),
                    1e12,
                    "ps",
                ),
                (
                    "Y rise energy",
                    spread(edges.iter().map(|e| e.rise)),
                    1e15,
                    "fJ",
                ),
                (
                    "Y fall energy",
                    spread(edges.iter().map(|e| e.fall)),
                    1e15,
                    "fJ",
                ),
            ];
            for ((what, (most, least), scale, unit), ours) in figures.iter().zip(charz) {
                println!(
                    "{name} {pin} to Y, {what}: {:.3} to {:.3} {unit} over the side states, charz {:.3}",
                    least * scale,
                    most * scale,
                    ours * scale
                );
                let label = format!("{name} {pin} {what}");
                if *unit == "ps" {
                    misses.within(&label, ours, *most, 2e-12);
                } else {
                    misses.share(&label, ours, *most, 0.1);
                }
            }
            rising.push((figures[0].1 .0, charz[0]));
        }
        println!(
            "{name}: D0 minus S0 to Y rise, slowest side states: {:+.2} ps by the second simulation, {:+.2} ps in charz",
            (rising[0].0 - rising[1].0) * 1e12,
            (rising[0].1 - rising[1].1) * 1e12
        );
    }
    misses.check();
    std::fs::remove_dir_all(&bench.folder).ok();
}
