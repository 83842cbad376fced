use std::collections::BTreeMap;
use std::path::PathBuf;

use crate::corner::spiceinit;
use crate::deck::{Point, Setup};
use crate::measure::Trace;
use crate::plan::{Counts, Request};
use crate::runner::{run_pool, Job, Output};
use crate::Error;

// ROUNDS
// Every round gathers the runs that are ready, at every corner, into decks that the
// pool runs in parallel. Searches take a step each round.

pub(crate) enum Task {
    Transient { corner: usize, point: Point },
    Op { corner: usize },
}

pub(crate) struct Done {
    pub(crate) trace: Trace,
    pub(crate) deck: PathBuf,
    pub(crate) label: String,
}

impl Done {
    pub(crate) fn name(&self) -> String {
        format!("{} ({})", self.deck.display(), self.label)
    }
}

pub(crate) struct Executor<'a> {
    pub(crate) request: &'a Request,
    pub(crate) counts: Counts,
}

impl Executor<'_> {
    pub(crate) fn setup(&self, corner: usize) -> Setup<'_> {
        Setup {
            cell: &self.request.cell,
            netlist: &self.request.netlist,
            corner: &self.request.corners[corner],
            kit: &self.request.kit,
        }
    }

    pub(crate) fn run(&mut self, tasks: Vec<Task>) -> Result<Vec<Done>, Error> {
        let round = self.counts.rounds;
        self.counts.rounds += 1;
        let workers = self.request.workers.max(1);

        // GROUPS
        // A deck steers a closed latch to one stored level, so its points share it.
        let mut groups: BTreeMap<(usize, u8, Option<bool>), Vec<usize>> = BTreeMap::new();
        for (index, task) in tasks.iter().enumerate() {
            let key = match task {
                Task::Transient { corner, point } => (*corner, point.bench as u8, point.stored),
                Task::Op { corner } => (*corner, 2, None),
            };
            groups.entry(key).or_default().push(index);
        }
        let cost = |index: usize| match &tasks[index] {
            Task::Transient { point, .. } => point.cost(),
            Task::Op { .. } => 500.0,
        };
        let total: f64 = (0..tasks.len()).map(cost).sum();
        let target_decks = if tasks.len() > 24 * workers {
            2 * workers
        } else {
            workers
        };

        let mut jobs: Vec<Job> = Vec::new();
        let mut members: Vec<Vec<usize>> = Vec::new();
        for ((corner, kind, stored), indices) in &groups {
            let share: f64 = indices.iter().map(|i| cost(*i)).sum();
            let decks =
                ((share / total * target_decks as f64).round() as usize).clamp(1, indices.len());
            let mut sorted = indices.clone();
            sorted.sort_by(|a, b| cost(*b).total_cmp(&cost(*a)));
            let mut bins: Vec<(f64, Vec<usize>)> = vec![(0.0, Vec::new()); decks];
            for index in sorted {
                let lightest = bins
                    .iter_mut()
                    .min_by(|a, b| a.0.total_cmp(&b.0))
                    .expect("a deck");
                lightest.0 += cost(index);
                lightest.1.push(index);
            }
            for (number, (bin_cost, mut bin)) in bins.into_iter().enumerate() {
                bin.sort();
                let corner_name = &self.request.corners[*corner].name;
                let kind_name = ["drive", "held", "op"][*kind as usize];
                let level = match stored {
                    Some(true) => "_q1",
                    Some(false) => "_q0",
                    None => "",
                };
                let folder = self
                    .request
                    .folder
                    .join(corner_name)
                    .join(format!("round{round:02}_{kind_name}{level}_{number:02}"));
                let setup = self.setup(*corner);
                let (deck, outputs) = if *kind == 2 {
                    let states = self.request.cell.states()?;
                    let vectors = setup.op_vectors(states.len());
                    (
                        setup.op_deck(&states)?,
                        vec![Output {
                            file: "leakage.txt".to_string(),
                            vectors,
                            halt: None,
                        }],
                    )
                } else {
                    let points: Vec<Point> = bin
                        .iter()
                        .map(|i| match &tasks[*i] {
                            Task::Transient { point, .. } => point.clone(),
                            Task::Op { .. } => unreachable!("op tasks have their own group"),
                        })
                        .collect();
                    let bench = points[0].bench;
                    let vectors = setup.vectors(bench);
                    let outputs = points
                        .iter()
                        .enumerate()
                        .map(|(k, p)| Output {
                            file: format!("p{k}.txt"),
                            vectors: vectors.clone(),
                            halt: Some(p.halt),
                        })
                        .collect();
                    (setup.transient_deck(bench, &points)?, outputs)
                };
                jobs.push(Job {
                    folder,
                    deck,
                    spiceinit: spiceinit(&self.request.kit),
                    outputs,
                    cost: bin_cost,
                });
                members.push(bin);
            }
        }

        // RUN
        self.counts.processes += jobs.len();
        for task in &tasks {
            match task {
                Task::Transient { .. } => self.counts.transients += 1,
                Task::Op { .. } => self.counts.operating_points += 1,
            }
        }
        let start = std::time::Instant::now();
        let results = run_pool(&jobs, workers);
        self.counts
            .round_seconds
            .push(start.elapsed().as_secs_f64());
        let mut done: Vec<Option<Done>> = (0..tasks.len()).map(|_| None).collect();
        for ((job, bin), result) in jobs.iter().zip(&members).zip(results) {
            let traces = result?;
            for ((index, trace), position) in bin.iter().zip(traces).zip(0..) {
                let label = match &tasks[*index] {
                    Task::Transient { point, .. } => format!("point {position}: {}", point.label),
                    Task::Op { .. } => "operating point".to_string(),
                };
                done[*index] = Some(Done {
                    trace,
                    deck: job.deck_path(),
                    label,
                });
            }
        }
        done.into_iter()
            .map(|d| d.ok_or_else(|| Error("a run gave no result".to_string())))
            .collect()
    }
}
