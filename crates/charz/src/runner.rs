use std::path::PathBuf;
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

use crate::measure::Trace;
use crate::{fail, Error};

pub const DECK: &str = "deck.cir";
pub const LOG: &str = "ngspice.log";

/// One ngspice process: its run folder, deck, and the files it must write.
#[derive(Debug, Clone, PartialEq)]
pub struct Job {
    pub folder: PathBuf,
    pub deck: String,
    pub spiceinit: String,
    pub outputs: Vec<Output>,
    pub cost: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Output {
    pub file: String,
    pub vectors: Vec<String>,
    pub halt: Option<f64>, // a transient, halted just after this time
}

impl Job {
    pub fn deck_path(&self) -> PathBuf {
        self.folder.join(DECK)
    }
}

// Lines of an ngspice log that void a run. A failed measure or a missing vector leaves
// ngspice's exit code at 0, so the log is read for them.
const FAULTS: [&str; 14] = [
    "error",
    "warning",
    "fail",
    "too small",
    "abort",
    "fatal",
    "singular",
    "no such",
    "not found",
    "cannot",
    "can't",
    "unknown",
    "not available",
    "interrupted by",
];
const HALTED: &str = "condition met: stop";
const MARKER: &str = "IXC done ";

/// Reads a finished run's log: no fault line, one halt per transient, and every
/// marker exactly once and in order.
pub fn check_log(log: &str, outputs: &[Output]) -> Result<(), Error> {
    let mut halts = 0;
    let mut markers = Vec::new();
    for (number, line) in log.lines().enumerate() {
        let lower = line.to_ascii_lowercase();
        if let Some(word) = FAULTS.iter().find(|word| lower.contains(*word)) {
            return fail(format!("log line {}: {word}: {}", number + 1, line.trim()));
        }
        if lower.contains(HALTED) {
            halts += 1;
        }
        // ngspice's progress figure has no line end, so a marker may follow it.
        if let Some(at) = line.find("IXC") {
            let rest = &line[at..];
            let index = rest
                .strip_prefix(MARKER)
                .and_then(|rest| rest.trim().parse::<usize>().ok())
                .ok_or_else(|| {
                    Error(format!(
                        "log line {}: unparsed line {:?}",
                        number + 1,
                        line.trim()
                    ))
                })?;
            markers.push(index);
        }
    }
    let expected: Vec<usize> = (0..outputs.len()).collect();
    if markers != expected {
        return fail(format!(
            "the runs finished as {markers:?}, expected each of {expected:?} once and in order"
        ));
    }
    let transients = outputs.iter().filter(|o| o.halt.is_some()).count();
    if halts != transients {
        return fail(format!(
            "{halts} runs reached their stop condition, expected {transients}"
        ));
    }
    Ok(())
}

/// Reads the files a run wrote, once its log has passed.
pub fn read_outputs(job: &Job) -> Result<Vec<Trace>, Error> {
    job.outputs
        .iter()
        .map(|output| {
            let path = job.folder.join(&output.file);
            let text = std::fs::read_to_string(&path)
                .map_err(|e| Error(format!("{}: {e}", output.file)))?;
            let trace = Trace::parse(&text, &output.vectors, &output.file)?;
            if let Some(halt) = output.halt {
                trace.check_time(&output.file)?;
                if trace.end() < halt {
                    return fail(format!(
                        "{}: the run ended at {:e} s, before its last sample at {halt:e} s",
                        output.file,
                        trace.end()
                    ));
                }
            }
            Ok(trace)
        })
        .collect()
}

pub fn run_job(job: &Job) -> Result<Vec<Trace>, Error> {
    let name = job.deck_path().display().to_string();
    let result = (|| {
        if job.folder.exists() {
            std::fs::remove_dir_all(&job.folder).map_err(|e| Error(e.to_string()))?;
        }
        std::fs::create_dir_all(&job.folder).map_err(|e| Error(e.to_string()))?;
        std::fs::write(job.folder.join(".spiceinit"), &job.spiceinit)
            .map_err(|e| Error(e.to_string()))?;
        std::fs::write(job.deck_path(), &job.deck).map_err(|e| Error(e.to_string()))?;
        let done = Command::new("ngspice")
            .arg("-b")
            .arg(DECK)
            .current_dir(&job.folder)
            .output()
            .map_err(|e| Error(format!("ngspice did not start: {e}")))?;
        let log = String::from_utf8_lossy(&done.stdout).to_string()
            + &String::from_utf8_lossy(&done.stderr);
        std::fs::write(job.folder.join(LOG), &log).map_err(|e| Error(e.to_string()))?;
        if !done.status.success() {
            return fail(format!("ngspice exited with {}", done.status));
        }
        check_log(&log, &job.outputs)?;
        read_outputs(job)
    })();
    result.map_err(|e| Error(format!("{name}: {e}")))
}

pub type Finished = Result<Vec<Trace>, Error>;

/// Runs the jobs on `workers` threads, one ngspice process each, costliest first.
pub fn run_pool(jobs: &[Job], workers: usize) -> Vec<Finished> {
    let mut order: Vec<usize> = (0..jobs.len()).collect();
    order.sort_by(|a, b| jobs[*b].cost.total_cmp(&jobs[*a].cost));
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<Finished>>> = Mutex::new((0..jobs.len()).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1).min(jobs.len().max(1)) {
            scope.spawn(|| loop {
                let position = next.fetch_add(1, Ordering::SeqCst);
                let Some(index) = order.get(position) else {
                    break;
                };
                let result = run_job(&jobs[*index]);
                results.lock().unwrap()[*index] = Some(result);
            });
        }
    });
    results
        .into_inner()
        .unwrap()
        .into_iter()
        .map(|r| r.unwrap_or_else(|| fail("a job was never run")))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn outputs(count: usize, transient: bool) -> Vec<Output> {
        (0..count)
            .map(|index| Output {
                file: format!("p{index}.txt"),
                vectors: vec!["v(a)".to_string()],
                halt: transient.then_some(1e-9),
            })
            .collect()
    }

    const GOOD: &str = "Circuit: * x\n1 : condition met: stop  when time > 1e-09\n Reference value :  3.07519e-09IXC done 0\n2 : condition met: stop  when time > 1e-09\nIXC done 1\n";

    #[test]
    fn a_clean_log_passes() {
        check_log(GOOD, &outputs(2, true)).unwrap();
    }

    #[test]
    fn garbled_or_faulty_logs_fail() {
        let cases = [
            (GOOD.replace("IXC done 1", "IXC done 0"), "expected each"),
            (GOOD.replace("IXC done 1\n", ""), "expected each"),
            (
                GOOD.replace("IXC done 1", "IXC done 1\nIXC done 1"),
                "expected each",
            ),
            (GOOD.replace("IXC done 1", "IXC dune 1"), "unparsed line"),
            (GOOD.replace("IXC done 1", "IXC done one"), "unparsed line"),
            (
                GOOD.replace("2 : condition met", "2 : condition"),
                "1 runs reached",
            ),
            (
                GOOD.to_string() + "Error: measure  tz  when(WHEN) : out of interval\n",
                "error",
            ),
            (
                GOOD.to_string() + " meas tran tz when v(z)=0.6 cross=1 failed!\n",
                "fail",
            ),
            (
                GOOD.to_string() + "doAnalyses: TRAN:  Timestep too small; time = 1e-10\n",
                "too small",
            ),
            (
                GOOD.to_string() + "Warning from checkvalid: vector tz is not available\n",
                "warning",
            ),
        ];
        for (log, says) in cases {
            let error = check_log(&log, &outputs(2, true)).unwrap_err();
            assert!(error.0.contains(says), "{log:?}: {error}");
        }
    }

    #[test]
    fn a_short_run_fails() {
        let folder = std::env::temp_dir().join(format!("charz-runner-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("p0.txt"), " time v(a)\n 0 0\n 0.9e-9 1\n").unwrap();
        let job = Job {
            folder: folder.clone(),
            deck: String::new(),
            spiceinit: String::new(),
            outputs: outputs(1, true),
            cost: 1.0,
        };
        let error = read_outputs(&job).unwrap_err();
        std::fs::remove_dir_all(&folder).unwrap();
        assert!(error.0.contains("before its last sample"), "{error}");
    }
}
