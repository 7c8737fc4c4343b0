// Worker pool: one libngspice session per rayon thread

use std::cmp::Reverse;
use std::collections::{BTreeMap, VecDeque};
use std::io::IsTerminal;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};

use anyhow::{Context, Result, bail};
use indicatif::{ProgressBar, ProgressStyle};

use super::cache::Cache;
use super::session::{Session, library_source};
use super::{DeckJob, PointError, PointResult};

/// How a pool is set up.
#[derive(Debug, Clone)]
pub struct PoolOptions {
    /// Worker count (`-j N`).
    pub workers: usize,
    /// Folder of the workers' run folders (build/run).
    pub run_root: PathBuf,
    /// OSDI files every session loads.
    pub osdi: Vec<PathBuf>,
    /// libngspice to copy; `None` takes $UCSLEW_LIBNGSPICE or the default.
    pub library: Option<PathBuf>,
    /// Result cache; `None` simulates every point.
    pub cache: Option<Cache>,
}

/// Cores this process may use: the default worker count.
pub fn default_workers() -> usize {
    std::thread::available_parallelism()
        .map(|count| count.get())
        .unwrap_or(1)
}

/// One worker's session and folder.
struct Worker {
    folder: PathBuf,
    session: Option<Session>,
    sessions_opened: usize,
}

impl Worker {
    /// The worker's session, opened (again) when it has none or it exited.
    fn session(&mut self, library: &Path, osdi: &[PathBuf]) -> Result<&mut Session> {
        if self.session.as_ref().is_some_and(Session::is_dead) {
            self.session = None;
        }
        if self.session.is_none() {
            self.session = Some(Session::open(&self.folder, library, osdi)?);
            self.sessions_opened += 1;
        }
        Ok(self.session.as_mut().expect("session just opened"))
    }
}

/// A point's index in its job and its result.
type PointOutcome = (usize, Result<PointResult, PointError>);

/// Points left to run, handed out one at a time.
///
/// A worker keeps to the job whose circuit it has loaded. When that job has no
/// point left, it takes the job with the most work left (points times point
/// cost), first among jobs that no worker runs, so long jobs start first and
/// the last points of a job are shared instead of left to one worker.
struct Scheduler {
    state: Mutex<SchedulerState>,
    costs: Vec<usize>,
}

struct SchedulerState {
    left: Vec<VecDeque<usize>>,
    runners: Vec<usize>,
}

impl Scheduler {
    fn new(pending: &[Vec<usize>], costs: &[usize]) -> Scheduler {
        Scheduler {
            state: Mutex::new(SchedulerState {
                left: pending.iter().map(|points| points.iter().copied().collect()).collect(),
                runners: vec![0; pending.len()],
            }),
            costs: costs.to_vec(),
        }
    }

    /// The next job and point for a worker that ran `current` last.
    fn next(&self, current: Option<usize>) -> Option<(usize, usize)> {
        let mut state = self.state.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        // Stay on the loaded job
        if let Some(job) = current {
            if let Some(point) = state.left[job].pop_front() {
                return Some((job, point));
            }
            state.runners[job] -= 1;
        }
        // Take the largest job, unrun jobs first, lower index on a tie
        let job = (0..state.left.len())
            .filter(|&job| !state.left[job].is_empty())
            .max_by_key(|&job| {
                (state.runners[job] == 0, state.left[job].len() * self.costs[job], Reverse(job))
            })?;
        state.runners[job] += 1;
        let point = state.left[job].pop_back().expect("chosen jobs have points left");
        Some((job, point))
    }
}

/// Per-job bookkeeping of a run.
struct Plan {
    names: Vec<String>,
    decks: Vec<String>,
    hashes: Vec<String>,
}

/// Reads a status text of ngspice's background thread: the percent of the
/// simulated time ("tran: 45.3%", or "--ready--" once the analysis has ended)
/// and the whole tenths reached, never fewer than the `printed` ones. Any
/// other text is no progress.
pub(crate) fn read_status(status: &str, printed: u32) -> Option<(f64, u32)> {
    let percent = match status.trim() {
        "--ready--" => 100.0,
        text => {
            let number = text.strip_prefix("tran:")?.trim().strip_suffix('%')?;
            number.trim().parse::<f64>().ok().filter(|percent| (0.0..=100.0).contains(percent))?
        }
    };
    Some((percent, printed.max((percent / 10.0).floor() as u32)))
}

/// Progress output: a bar on a terminal, else one line per finished job.
///
/// A run of one point shows its simulated time instead: a bar of its percent
/// on a terminal, else one line at each tenth.
struct Progress {
    bar: Option<ProgressBar>,
    jobs: usize,
    finished: AtomicUsize,
    /// Tenths of the simulated time shown, for a run that shows its time.
    tenths: Option<Mutex<u32>>,
}

impl Progress {
    fn new(jobs: usize, points: usize) -> Progress {
        let bar = std::io::stderr().is_terminal().then(|| {
            let bar = ProgressBar::new(points as u64);
            if let Ok(style) = ProgressStyle::with_template("{bar:40} {pos}/{len} points {msg}") {
                bar.set_style(style);
            }
            bar
        });
        Progress {
            bar,
            jobs,
            finished: AtomicUsize::new(0),
            tenths: None,
        }
    }

    /// Progress of one point through its simulated time, in per mille.
    fn simulated_time() -> Progress {
        let bar = std::io::stderr().is_terminal().then(|| {
            let bar = ProgressBar::new(1000);
            if let Ok(style) = ProgressStyle::with_template("{bar:40} {percent:>3} % of the simulated time {msg}") {
                bar.set_style(style);
            }
            bar
        });
        Progress {
            bar,
            jobs: 1,
            finished: AtomicUsize::new(0),
            tenths: Some(Mutex::new(0)),
        }
    }

    fn points_done(&self, count: usize) {
        if let Some(bar) = &self.bar
            && self.tenths.is_none()
        {
            bar.inc(count as u64);
        }
    }

    /// Show a status text of the background thread running a point of `job`.
    fn status(&self, job: &DeckJob, status: &str) {
        let Some(tenths) = &self.tenths else { return };
        let mut printed = tenths.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        let Some((percent, reached)) = read_status(status, *printed) else { return };
        match &self.bar {
            Some(bar) => bar.set_position((percent * 10.0).round() as u64),
            None => {
                for tenth in *printed + 1..=reached {
                    eprintln!("{}: {} % of the simulated time", job.name, tenth * 10);
                }
            }
        }
        *printed = reached;
    }

    fn job_done(&self, job: &DeckJob, failed: usize, cached: usize) {
        let finished = self.finished.fetch_add(1, Ordering::Relaxed) + 1;
        let line = format!(
            "[{finished}/{}] {}: {} points, {failed} failed, {cached} cached",
            self.jobs,
            job.name,
            job.points.len()
        );
        match &self.bar {
            Some(bar) => bar.set_message(line),
            None => eprintln!("{line}"),
        }
    }

    fn finish(&self) {
        if let Some(bar) = &self.bar {
            bar.finish();
        }
    }
}

/// A pool of simulator workers.
pub struct Pool {
    threads: rayon::ThreadPool,
    workers: Vec<Mutex<Worker>>,
    library: PathBuf,
    osdi: Vec<PathBuf>,
    cache: Option<Cache>,
    version: String,
}

impl Pool {
    /// Start the pool's threads and ask ngspice for its version (this opens
    /// the first worker's session).
    pub fn new(options: PoolOptions) -> Result<Pool> {
        if options.workers == 0 {
            bail!("worker count is 0");
        }
        let library = library_source(options.library.as_deref());
        let threads = rayon::ThreadPoolBuilder::new()
            .num_threads(options.workers)
            .thread_name(|index| format!("ngspice-w{index:02}"))
            .build()
            .context("cannot start the worker threads")?;
        let workers = (0..options.workers)
            .map(|index| {
                Mutex::new(Worker {
                    folder: options.run_root.join(format!("w{index:02}")),
                    session: None,
                    sessions_opened: 0,
                })
            })
            .collect();
        let mut pool = Pool {
            threads,
            workers,
            library,
            osdi: options.osdi,
            cache: options.cache,
            version: String::new(),
        };
        pool.version = pool.threads.install(|| -> Result<String> {
            let mut worker = pool.worker();
            worker.session(&pool.library, &pool.osdi)?.version()
        })?;
        Ok(pool)
    }

    /// ngspice's version text, part of every deck hash.
    pub fn version(&self) -> &str {
        &self.version
    }

    /// Worker count.
    pub fn workers(&self) -> usize {
        self.workers.len()
    }

    /// Sessions opened so far, over all workers (more than one per worker
    /// means a session exited and was replaced).
    pub fn sessions_opened(&self) -> usize {
        self.workers
            .iter()
            .map(|worker| {
                worker
                    .lock()
                    .unwrap_or_else(|poisoned| poisoned.into_inner())
                    .sessions_opened
            })
            .sum()
    }

    /// The calling pool thread's worker.
    fn worker(&self) -> std::sync::MutexGuard<'_, Worker> {
        let index = rayon::current_thread_index().expect("called on a pool thread");
        // Only this thread locks its own worker, so the lock never waits
        self.workers[index]
            .lock()
            .unwrap_or_else(|poisoned| poisoned.into_inner())
    }

    /// Run every point of every job; results in job and point order.
    pub fn run(&self, jobs: &[DeckJob]) -> Vec<Vec<Result<PointResult, PointError>>> {
        let points = jobs.iter().map(|job| job.points.len()).sum();
        self.run_with(jobs, &Progress::new(jobs.len(), points))
    }

    /// Run a job of one point, showing its progress through simulated time.
    pub fn run_one(&self, job: &DeckJob) -> Result<PointResult, PointError> {
        assert_eq!(job.points.len(), 1, "job {} has one point", job.name);
        self.run_with(std::slice::from_ref(job), &Progress::simulated_time()).remove(0).remove(0)
    }

    fn run_with(&self, jobs: &[DeckJob], progress: &Progress) -> Vec<Vec<Result<PointResult, PointError>>> {
        let mut results: Vec<Vec<Option<Result<PointResult, PointError>>>> = jobs
            .iter()
            .map(|job| vec![None; job.points.len()])
            .collect();

        // Hash points and look them up
        let mut plans = Vec::with_capacity(jobs.len());
        let mut pending: Vec<Vec<usize>> = Vec::with_capacity(jobs.len());
        let mut cached = vec![0usize; jobs.len()];
        for (job_index, job) in jobs.iter().enumerate() {
            let plan = self.plan(job);
            let mut waiting = Vec::new();
            match &plan {
                Err(error) => {
                    for (index, point) in job.points.iter().enumerate() {
                        results[job_index][index] = Some(Err(PointError {
                            job: job.name.clone(),
                            point: point.label.clone(),
                            hash: String::new(),
                            reason: format!("{error:#}"),
                        }));
                    }
                }
                Ok(plan) => {
                    let decks = plan.hashes.iter().zip(&plan.decks);
                    for (index, ((hash, deck), slot)) in
                        decks.zip(&mut results[job_index]).enumerate()
                    {
                        let hit = self
                            .cache
                            .as_ref()
                            .and_then(|cache| cache.get(hash, deck, &job.measures, &plan.names));
                        match hit {
                            Some(values) => {
                                cached[job_index] += 1;
                                *slot = Some(Ok(PointResult {
                                    hash: hash.clone(),
                                    values,
                                }));
                            }
                            None => waiting.push(index),
                        }
                    }
                }
            }
            plans.push(plan.ok());
            pending.push(waiting);
        }

        // Count points left per job
        let remaining: Vec<AtomicUsize> =
            pending.iter().map(|points| AtomicUsize::new(points.len())).collect();
        let failed: Vec<AtomicUsize> = jobs.iter().map(|_| AtomicUsize::new(0)).collect();
        let costs: Vec<usize> = jobs.iter().map(|job| job.point_cost.max(1)).collect();
        let scheduler = Scheduler::new(&pending, &costs);

        // Report jobs that need no run
        for (job_index, job) in jobs.iter().enumerate() {
            if pending[job_index].is_empty() {
                let failures = results[job_index]
                    .iter()
                    .filter(|result| matches!(result, Some(Err(_))))
                    .count();
                progress.points_done(job.points.len());
                progress.job_done(job, failures, cached[job_index]);
            } else {
                progress.points_done(job.points.len() - pending[job_index].len());
            }
        }

        // Run points on every worker until none is left
        let outcomes: Vec<Vec<(usize, PointOutcome)>> = self.threads.broadcast(|_| {
            let mut worker = self.worker();
            let mut loaded: Option<usize> = None;
            let mut current: Option<usize> = None;
            let mut outcome = Vec::new();
            while let Some((job_index, index)) = scheduler.next(current) {
                current = Some(job_index);
                let job = &jobs[job_index];
                let plan = plans[job_index].as_ref().expect("points come from planned jobs");

                // Load the job's circuit unless it is loaded
                if loaded.is_some_and(|other| other != job_index) {
                    if let Some(session) = worker.session.as_mut() {
                        session.unload();
                    }
                    loaded = None;
                }
                let (result, still_loaded) =
                    self.run_point(&mut worker, job, plan, index, loaded == Some(job_index), progress);
                loaded = still_loaded.then_some(job_index);

                // Count and report
                if result.is_err() {
                    failed[job_index].fetch_add(1, Ordering::Relaxed);
                }
                progress.points_done(1);
                if remaining[job_index].fetch_sub(1, Ordering::AcqRel) == 1 {
                    progress.job_done(job, failed[job_index].load(Ordering::Relaxed), cached[job_index]);
                }
                outcome.push((job_index, (index, result)));
            }
            if loaded.is_some()
                && let Some(session) = worker.session.as_mut()
            {
                session.unload();
            }
            outcome
        });
        progress.finish();

        for (job_index, (index, result)) in outcomes.into_iter().flatten() {
            results[job_index][index] = Some(result);
        }
        results
            .into_iter()
            .map(|points| {
                points
                    .into_iter()
                    .map(|result| result.expect("every point has a result"))
                    .collect()
            })
            .collect()
    }

    /// Check a job and compute each point's deck and hash.
    fn plan(&self, job: &DeckJob) -> Result<Plan> {
        job.check()?;
        let names = job.measure_names()?;
        let decks: Vec<String> = job.points.iter().map(|point| job.expand(point)).collect();
        let hashes = job
            .points
            .iter()
            .map(|point| job.deck_hash(point, &self.version))
            .collect::<Result<Vec<_>>>()?;
        Ok(Plan {
            names,
            decks,
            hashes,
        })
    }

    /// Run one point of a job on a worker. With `loaded`, the job's circuit is in
    /// the session and only the parameters change; else the point's deck is
    /// loaded. Returns the result and whether the circuit stays loaded.
    fn run_point(
        &self,
        worker: &mut Worker,
        job: &DeckJob,
        plan: &Plan,
        index: usize,
        loaded: bool,
        progress: &Progress,
    ) -> (Result<PointResult, PointError>, bool) {
        let point = &job.points[index];
        let hash = &plan.hashes[index];
        let failure = |reason: String| PointError {
            job: job.name.clone(),
            point: point.label.clone(),
            hash: hash.clone(),
            reason,
        };

        // Open a session (again after an exit)
        let session = match worker.session(&self.library, &self.osdi) {
            Ok(session) => session,
            Err(error) => return (Err(failure(format!("{error:#}"))), false),
        };
        // A replaced session holds no circuit
        let loaded = loaded && session.has_circuit();

        // Load or alter the point
        let mut run = || -> std::result::Result<BTreeMap<String, f64>, String> {
            let assignments: Vec<(&str, f64)> = if loaded {
                job.parameters
                    .iter()
                    .map(String::as_str)
                    .zip(point.values.iter().copied())
                    .collect()
            } else {
                session
                    .load(&plan.decks[index])
                    .map_err(|reason| format!("loading the deck: {reason}"))?;
                Vec::new()
            };
            let values =
                session.run(&assignments, &job.measures, job.point_budget, &|status| progress.status(job, status))?;
            for name in &plan.names {
                if !values.contains_key(name) {
                    return Err(format!("measure {name} gave no value"));
                }
            }
            Ok(values)
        };

        match run() {
            Ok(values) => {
                let stored = match &self.cache {
                    Some(cache) => cache
                        .put(hash, &plan.decks[index], &job.measures, &values)
                        .map_err(|error| format!("{error:#}")),
                    None => Ok(()),
                };
                match stored {
                    Ok(()) => (
                        Ok(PointResult {
                            hash: hash.clone(),
                            values,
                        }),
                        true,
                    ),
                    Err(reason) => (Err(failure(reason)), true),
                }
            }
            Err(reason) => {
                // Keep deck and log; reload before the next point
                let saved = match session.save_failure(
                    &format!("failed-{}-{}", job.name, point.label),
                    &plan.decks[index],
                ) {
                    Ok(path) => format!(" (deck kept in {}, log beside it)", path.display()),
                    Err(error) => format!(" (deck and log not kept: {error:#})"),
                };
                (Err(failure(format!("{reason}{saved}"))), false)
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::batch::run_batch;
    use crate::spice::fixtures::{RC_FARAD, nand3_job, rc_job};

    fn pool(root: &Path, workers: usize, cache: Option<Cache>) -> Pool {
        Pool::new(PoolOptions {
            workers,
            run_root: root.to_path_buf(),
            osdi: Vec::new(),
            library: None,
            cache,
        })
        .expect("pool starts")
    }

    fn charge(result: &Result<PointResult, PointError>) -> f64 {
        match result {
            Ok(result) => result.values["q"],
            Err(error) => panic!("point failed: {error}"),
        }
    }

    fn assert_rc(result: &Result<PointResult, PointError>, volts: f64) {
        let value = charge(result);
        assert!(
            (value / (-RC_FARAD * volts) - 1.0).abs() < 1e-3,
            "q = {value:e} at {volts} V"
        );
    }

    #[test]
    fn rc_points_in_both_orders() {
        let root = tempfile::tempdir().unwrap();
        let pool = pool(root.path(), 1, None);
        let results = pool.run(&[rc_job("up", &[0.5, 0.8]), rc_job("down", &[0.8, 0.5])]);
        assert_rc(&results[0][0], 0.5);
        assert_rc(&results[0][1], 0.8);
        assert_rc(&results[1][0], 0.8);
        assert_rc(&results[1][1], 0.5);
        // More charge at the higher voltage, whichever point came first
        assert!(charge(&results[0][1]) < charge(&results[0][0]));
        assert!(charge(&results[1][0]) < charge(&results[1][1]));
        // The same point loaded by .param or set by alterparam
        for (loaded, altered) in [
            (&results[0][0], &results[1][1]),
            (&results[0][1], &results[1][0]),
        ] {
            let (loaded, altered) = (loaded.as_ref().unwrap(), altered.as_ref().unwrap());
            assert_eq!(loaded.hash, altered.hash);
            assert!(
                (loaded.values["q"] / altered.values["q"] - 1.0).abs() < 1e-9,
                "{loaded:?} {altered:?}"
            );
        }
    }

    #[test]
    fn ngspice_error_fails_the_point_and_names_the_deck() {
        let root = tempfile::tempdir().unwrap();
        let pool = pool(root.path(), 1, None);
        let mut garbled = rc_job("garbled", &[0.5, 0.8]);
        garbled.text = garbled
            .text
            .replace("r1 in out 1k", "r1 in out 1k\nq7 garbled ((");
        let results = pool.run(&[garbled, rc_job("clean", &[0.5])]);
        for result in &results[0] {
            let error = result.as_ref().unwrap_err();
            let text = error.to_string();
            eprintln!("{text}");
            assert_eq!(error.hash.len(), 64);
            assert!(
                text.contains(&error.hash) && text.contains("Error on line"),
                "{text}"
            );
            let deck = text
                .split("deck kept in ")
                .nth(1)
                .and_then(|rest| rest.split(',').next())
                .expect("deck path");
            assert!(
                std::fs::read_to_string(deck)
                    .unwrap()
                    .contains("q7 garbled ((")
            );
        }
        assert_rc(&results[1][0], 0.5);
    }

    #[test]
    fn failed_measure_fails_the_point() {
        let root = tempfile::tempdir().unwrap();
        let pool = pool(root.path(), 1, None);
        let mut late = rc_job("late", &[0.5, 0.8]);
        late.measures
            .push("tran late find i(v1) at=30n".to_string());
        let results = pool.run(&[late, rc_job("clean", &[0.8])]);
        for result in &results[0] {
            let error = result.as_ref().unwrap_err();
            assert!(error.reason.contains("measure late failed"), "{error}");
        }
        assert_rc(&results[1][0], 0.8);
    }

    #[test]
    fn status_shows_each_tenth_once_in_order() {
        // A normal status, one at 100 %, the end, and texts that are no progress
        assert_eq!(read_status("tran: 45.3%", 0), Some((45.3, 4)));
        assert_eq!(read_status("tran: 100.0%", 4), Some((100.0, 10)));
        assert_eq!(read_status("--ready--", 9), Some((100.0, 10)));
        for garbled in ["tran: 4x.3%", "tran: 45.3", "tran 45.3%", "dc: 45.3%", "tran: 100.1%", "tran: -1.0%", "tran: nan%", "tran", ""] {
            eprintln!("no progress: {garbled:?}");
            assert_eq!(read_status(garbled, 3), None, "{garbled}");
        }

        // Crossing each tenth: just under and at a tenth, a skip over two,
        // a garbled one, a step back and a second end
        let statuses = [
            "tran", "tran: 0.2%", "tran: 9.9%", "tran: 10.0%", "tran: 19.8%", "tran: 35.1%", "tran: 4?.1%",
            "tran: 41.0%", "tran: 40.0%", "tran: 59.9%", "tran: 60.0%", "tran: 73.7%", "tran: 88.5%",
            "tran: 99.9%", "--ready--", "--ready--",
        ];
        let mut printed = 0;
        let mut shown = Vec::new();
        for status in statuses {
            if let Some((percent, reached)) = read_status(status, printed) {
                eprintln!("{status:?}: {percent} %, tenths {}..={reached}", printed + 1);
                shown.extend(printed + 1..=reached);
                printed = reached;
            }
        }
        assert_eq!(shown, (1..=10).collect::<Vec<u32>>());
    }

    #[test]
    fn scheduler_starts_long_jobs_first_and_shares_the_last() {
        // Largest job in the middle, then first, then last
        for pending in [
            vec![vec![0], vec![0, 1, 2], vec![0, 1]],
            vec![vec![0, 1, 2], vec![0], vec![0, 1]],
            vec![vec![0], vec![0, 1], vec![0, 1, 2]],
        ] {
            let largest = (0..3).max_by_key(|&job| pending[job].len()).unwrap();
            let second = (0..3).find(|&job| pending[job].len() == 2).unwrap();
            let smallest = (0..3).find(|&job| pending[job].len() == 1).unwrap();
            let scheduler = Scheduler::new(&pending, &[1, 1, 1]);
            eprintln!("jobs of {:?} points", pending.iter().map(Vec::len).collect::<Vec<_>>());
            // Three idle workers take the three jobs, largest first
            assert_eq!(scheduler.next(None).unwrap().0, largest);
            assert_eq!(scheduler.next(None).unwrap().0, second);
            assert_eq!(scheduler.next(None), Some((smallest, 0)));
            // The worker done with the smallest job helps the largest
            assert_eq!(scheduler.next(Some(smallest)).unwrap().0, largest);
            // Every point is handed out once
            let mut handed = vec![Vec::new(); 3];
            let mut current = Some(second);
            while let Some((job, point)) = scheduler.next(current) {
                handed[job].push(point);
                current = Some(job);
            }
            assert_eq!(handed.iter().map(Vec::len).sum::<usize>(), 2);
        }
        // A costly one-point job goes before a cheap three-point job, in both orders
        for (pending, costs, first) in [
            (vec![vec![0], vec![0, 1, 2]], [4, 1], 0),
            (vec![vec![0, 1, 2], vec![0]], [1, 4], 1),
            (vec![vec![0], vec![0, 1, 2]], [2, 1], 1),
        ] {
            let scheduler = Scheduler::new(&pending, &costs);
            assert_eq!(scheduler.next(None).unwrap().0, first, "costs {costs:?}");
        }
    }

    #[test]
    fn point_budget_fails_the_point() {
        let root = tempfile::tempdir().unwrap();
        let pool = pool(root.path(), 1, None);
        // Past the bound of 2000 points (20 ns over 10 ps): refused before a run
        let mut refused = rc_job("refused", &[0.5]);
        refused.point_budget = 1999;
        // Inside the bound, under the 2011 points the run accepts: halted while running
        let mut tight = rc_job("tight", &[0.5, 0.8]);
        tight.point_budget = 2005;
        let results = pool.run(&[refused, tight, rc_job("clean", &[0.5])]);
        let error = results[0][0].as_ref().unwrap_err();
        eprintln!("refused: {error}");
        assert!(error.reason.contains("needs 2000 time points, past the point budget of 1999"), "{error}");
        for result in &results[1] {
            let error = result.as_ref().unwrap_err();
            eprintln!("halted: {error}");
            assert!(error.reason.contains("point budget of 2005 accepted time points"), "{error}");
        }
        assert_rc(&results[2][0], 0.5);
    }

    #[test]
    fn garbled_cache_entry_is_recomputed() {
        let root = tempfile::tempdir().unwrap();
        let cache = Cache::open(root.path().join("cache")).unwrap();
        let pool = pool(&root.path().join("run"), 1, Some(cache.clone()));
        let job = rc_job("rc", &[0.5]);
        let first = pool.run(std::slice::from_ref(&job))[0][0].clone().unwrap();
        let entry = cache.path(&first.hash);
        let stored = std::fs::read_to_string(&entry).unwrap();
        assert!(
            stored.contains("\"deck\"") && !stored.contains("time"),
            "values and deck, no waveform"
        );
        // A hit is not simulated: a planted value comes back
        std::fs::write(
            &entry,
            stored.replace(&format!("{:e}", first.values["q"]), "4.2e1"),
        )
        .unwrap();
        assert_eq!(
            pool.run(std::slice::from_ref(&job))[0][0]
                .as_ref()
                .unwrap()
                .values["q"],
            42.0
        );
        // A garbled entry is a miss: simulated again and rewritten
        std::fs::write(&entry, &stored[..stored.len() / 2]).unwrap();
        let again = pool.run(std::slice::from_ref(&job))[0][0].clone().unwrap();
        assert_eq!(again, first);
        assert_eq!(std::fs::read_to_string(&entry).unwrap(), stored);
        assert!(
            cache
                .deck(&first.hash)
                .unwrap()
                .contains(".meas tran q integ")
        );
        // A failed point is never cached
        let mut tight = rc_job("tight", &[0.6]);
        tight.point_budget = 2005;
        let failed = pool.run(&[tight]);
        let error = failed[0][0].as_ref().unwrap_err();
        assert!(!cache.path(&error.hash).exists());
    }

    #[test]
    fn two_workers_match_one() {
        let jobs = [
            rc_job("a", &[0.3, 0.5, 0.7]),
            rc_job("b", &[0.7, 0.2]),
            rc_job("c", &[0.9, 0.4, 0.6, 0.1]),
        ];
        let root = tempfile::tempdir().unwrap();
        let one = pool(&root.path().join("one"), 1, None).run(&jobs);
        let two = pool(&root.path().join("two"), 2, None).run(&jobs);
        assert!(
            root.path().join("two/w01").is_dir(),
            "second worker has its folder"
        );
        for (job, (one, two)) in jobs.iter().zip(one.iter().zip(&two)) {
            for (point, (single, double)) in job.points.iter().zip(one.iter().zip(two)) {
                let (single, double) = (single.as_ref().unwrap(), double.as_ref().unwrap());
                assert_eq!(single.hash, double.hash);
                assert!(
                    (single.values["q"] / double.values["q"] - 1.0).abs() < 1e-9,
                    "{} {}",
                    job.name,
                    point.label
                );
            }
        }
        // A single job is split over both workers
        let single = [rc_job("single", &[0.1, 0.2, 0.3, 0.4])];
        let split = pool(&root.path().join("split"), 2, None).run(&single);
        for (result, volts) in split[0].iter().zip([0.1, 0.2, 0.3, 0.4]) {
            assert_rc(result, volts);
        }
    }

    #[test]
    fn controlled_exit_replaces_the_session() {
        let root = tempfile::tempdir().unwrap();
        let pool = pool(root.path(), 1, None);
        assert_eq!(pool.sessions_opened(), 1);
        // A .control section runs at load; its quit makes ngspice ask to be detached
        let mut quitting = rc_job("quitting", &[0.5]);
        quitting.text = quitting
            .text
            .replace(".end\n", ".control\nquit\n.endc\n.end\n");
        let results = pool.run(&[quitting]);
        let error = results[0][0].as_ref().unwrap_err();
        assert!(error.reason.contains("asked to be detached"), "{error}");
        // The next point runs on a fresh copy
        let results = pool.run(&[rc_job("after", &[0.5, 0.8])]);
        assert_rc(&results[0][0], 0.5);
        assert_rc(&results[0][1], 0.8);
        assert_eq!(pool.sessions_opened(), 2);
        assert!(root.path().join("w00/libngspice-1.so").is_file());
        // The exited copy is unloaded and its file removed
        let first_copy = root.path().join("w00/libngspice.so");
        let maps = std::fs::read_to_string("/proc/self/maps").unwrap();
        let mapped = maps.lines().filter(|line| line.ends_with(&*first_copy.to_string_lossy())).count();
        eprintln!("exited copy {}: file {}, {mapped} mappings", first_copy.display(), first_copy.exists());
        assert!(!first_copy.exists(), "the exited copy's file is gone");
        assert_eq!(mapped, 0, "the exited copy is unmapped");
    }

    #[test]
    fn missing_include_fails_every_point_of_its_job() {
        let root = tempfile::tempdir().unwrap();
        let pool = pool(root.path(), 1, None);
        let mut job = rc_job("missing", &[0.5, 0.8]);
        job.includes = vec![PathBuf::from("/nonexistent/nokit/7nm_TT.pm")];
        let results = pool.run(&[job, rc_job("clean", &[0.5])]);
        for result in &results[0] {
            assert!(
                result
                    .as_ref()
                    .unwrap_err()
                    .reason
                    .contains("/nonexistent/nokit/7nm_TT.pm")
            );
        }
        assert_rc(&results[1][0], 0.5);
    }

    #[test]
    fn missing_library_fails_the_pool() {
        let root = tempfile::tempdir().unwrap();
        let error = Pool::new(PoolOptions {
            workers: 1,
            run_root: root.path().to_path_buf(),
            osdi: Vec::new(),
            library: Some(PathBuf::from("/nonexistent/nokit/libngspice.so")),
            cache: None,
        })
        .err()
        .expect("no library, no pool");
        assert!(format!("{error:#}").contains("/nonexistent/nokit/libngspice.so"));
    }

    #[test]
    fn batch_matches_pool_on_rc() {
        let root = tempfile::tempdir().unwrap();
        let job = rc_job("rc", &[0.5, 0.8]);
        let results = pool(&root.path().join("run"), 1, None).run(std::slice::from_ref(&job));
        for (index, point) in job.points.iter().enumerate() {
            let pooled = charge(&results[0][index]);
            let folder = root.path().join(format!("batch{index}"));
            let batched = run_batch(&job.expand(point), &job.measures, &[], &folder, job.point_budget).unwrap()["q"];
            eprintln!("{}: pool {pooled:e}, batch {batched:e}", point.label);
            assert!((pooled / batched - 1.0).abs() < 1e-6);
        }
    }

    #[test]
    fn nand3_pin_a_charge_in_pool_and_batch() {
        let root = tempfile::tempdir().unwrap();
        let (job, osdi) = nand3_job(root.path(), &[0.72e-15, 1.44e-15]);
        let pool = Pool::new(PoolOptions {
            workers: 1,
            run_root: root.path().join("run"),
            osdi: osdi.clone(),
            library: None,
            cache: None,
        })
        .unwrap();
        let results = pool.run(std::slice::from_ref(&job));
        for (index, point) in job.points.iter().enumerate() {
            let pooled = results[0][index]
                .as_ref()
                .unwrap_or_else(|error| panic!("{error}"));
            let folder = root.path().join(format!("batch{index}"));
            let batched = run_batch(&job.expand(point), &job.measures, &osdi, &folder, job.point_budget).unwrap();
            for name in ["q_rise", "q_fall"] {
                let (pool_value, batch_value) = (pooled.values[name], batched[name]);
                eprintln!(
                    "{} {name}: pool {:.7} fF, batch {:.7} fF (charge over 0.7 V)",
                    point.label,
                    pool_value / 0.7e-15,
                    batch_value / 0.7e-15
                );
                assert!(
                    (pool_value / batch_value - 1.0).abs() < 1e-6,
                    "{name}: pool {pool_value:e}, batch {batch_value:e}"
                );
            }
        }
        // Rise draws charge from vpin (negative), fall returns it; about 0.51 fF at 0.72 fF load
        let first = &results[0][0].as_ref().unwrap().values;
        let rise = -first["q_rise"] / 0.7;
        let fall = first["q_fall"] / 0.7;
        for capacitance in [rise, fall] {
            assert!(
                (capacitance / 0.51e-15 - 1.0).abs() < 0.05,
                "{capacitance:e} F"
            );
        }
    }
}
