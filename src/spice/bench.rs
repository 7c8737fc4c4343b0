// Benchmark: session pool against one ngspice process per point

use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{Context, Result, bail};
use rayon::prelude::*;

use super::batch::{BatchUsage, run_batch_measured};
use super::pool::{Pool, PoolOptions};
use super::{DeckJob, PointError, PointResult, format_value};

/// Figures of one comparison.
#[derive(Debug, Clone)]
pub struct BenchReport {
    pub workers: usize,
    pub points: usize,
    /// Wall time of `Pool::new` and `Pool::run` (every session opened inside).
    pub pool_seconds: f64,
    /// Wall time of all batch processes.
    pub batch_seconds: f64,
    /// Growth of this process's peak resident size over the pool run, per
    /// worker: VmHWM after the run less VmRSS before it, over the worker count.
    pub pool_peak_rss_kib: u64,
    /// Largest peak size that one batch ngspice process reported for itself.
    pub batch_peak_rss_kib: u64,
    /// CPU time of this process during the pool run (all its threads).
    pub pool_cpu_seconds: f64,
    /// CPU time of all batch processes.
    pub batch_cpu_seconds: f64,
    /// Largest relative difference of a value between pool and batch.
    pub largest_relative_difference: f64,
}

impl BenchReport {
    pub fn pool_points_per_second(&self) -> f64 {
        self.points as f64 / self.pool_seconds
    }

    pub fn batch_points_per_second(&self) -> f64 {
        self.points as f64 / self.batch_seconds
    }

    /// Pool speed over batch speed.
    pub fn speedup(&self) -> f64 {
        self.pool_points_per_second() / self.batch_points_per_second()
    }
}

impl fmt::Display for BenchReport {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        writeln!(
            formatter,
            "{} points, {} workers",
            self.points, self.workers
        )?;
        writeln!(
            formatter,
            "| run | seconds | ms per point | CPU ms per point | points/s | peak memory (MiB) |"
        )?;
        writeln!(formatter, "|---|---|---|---|---|---|")?;
        writeln!(
            formatter,
            "| pool | {:.3} | {:.1} | {:.1} | {:.2} | {:.1} per worker (growth of VmHWM over {} workers) |",
            self.pool_seconds,
            1e3 * self.pool_seconds / self.points as f64,
            1e3 * self.pool_cpu_seconds / self.points as f64,
            self.pool_points_per_second(),
            self.pool_peak_rss_kib as f64 / 1024.0,
            self.workers
        )?;
        writeln!(
            formatter,
            "| batch | {:.3} | {:.1} | {:.1} | {:.2} | {:.1} (largest that one ngspice process reported) |",
            self.batch_seconds,
            1e3 * self.batch_seconds / self.points as f64,
            1e3 * self.batch_cpu_seconds / self.points as f64,
            self.batch_points_per_second(),
            self.batch_peak_rss_kib as f64 / 1024.0
        )?;
        write!(
            formatter,
            "pool/batch speed {:.2}; largest relative difference of a value {:.2e}",
            self.speedup(),
            self.largest_relative_difference
        )
    }
}

/// A size field of this process's status (VmHWM, VmRSS), in KiB.
pub fn process_status_kib(field: &str) -> Result<u64> {
    let status =
        std::fs::read_to_string("/proc/self/status").context("cannot read /proc/self/status")?;
    let line = status
        .lines()
        .find(|line| line.starts_with(&format!("{field}:")))
        .with_context(|| format!("/proc/self/status has no {field} line"))?;
    line.split_whitespace()
        .nth(1)
        .and_then(|value| value.parse().ok())
        .with_context(|| format!("cannot read {line:?}"))
}

/// Largest |a - b| / max(|a|, |b|) over pairs (0 where both are 0).
fn largest_relative_difference(pairs: &[(f64, f64)]) -> f64 {
    pairs
        .iter()
        .map(|&(first, second)| {
            let scale = first.abs().max(second.abs());
            if scale > 0.0 {
                (first - second).abs() / scale
            } else {
                0.0
            }
        })
        .fold(0.0, f64::max)
}

/// User and system CPU time of this process so far.
pub fn process_cpu_seconds() -> f64 {
    // SAFETY: rusage is plain data filled by the kernel
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    unsafe { libc::getrusage(libc::RUSAGE_SELF, &mut usage) };
    let seconds = |time: libc::timeval| time.tv_sec as f64 + 1e-6 * time.tv_usec as f64;
    seconds(usage.ru_utime) + seconds(usage.ru_stime)
}

/// A pool run with its wall time and this process's CPU time.
pub struct TimedPool {
    pub results: Vec<Vec<Result<PointResult, PointError>>>,
    pub seconds: f64,
    pub cpu_seconds: f64,
}

/// Opens a pool of `workers` without a cache and runs the jobs; the times
/// cover `Pool::new` and `Pool::run` (every session opened inside).
pub fn time_pool(jobs: &[DeckJob], workers: usize, run_root: &Path, osdi: &[PathBuf], library: Option<&Path>) -> Result<TimedPool> {
    let cpu_start = process_cpu_seconds();
    let start = Instant::now();
    let pool = Pool::new(PoolOptions {
        workers,
        run_root: run_root.to_path_buf(),
        osdi: osdi.to_vec(),
        library: library.map(Path::to_path_buf),
        cache: None,
    })?;
    let results = pool.run(jobs);
    Ok(TimedPool { results, seconds: start.elapsed().as_secs_f64(), cpu_seconds: process_cpu_seconds() - cpu_start })
}

/// One deck for its own `ngspice -b` process.
pub struct BatchDeck<'a> {
    /// Names the deck in errors.
    pub label: String,
    pub text: String,
    pub measures: &'a [String],
    pub folder: PathBuf,
    pub point_budget: usize,
}

/// Batch runs in the order of their decks, with the wall time of all.
pub struct TimedBatch {
    pub results: Vec<Result<(BTreeMap<String, f64>, BatchUsage)>>,
    pub seconds: f64,
}

impl TimedBatch {
    /// CPU time of the processes that ended well.
    pub fn cpu_seconds(&self) -> f64 {
        self.results.iter().flatten().map(|(_, usage)| usage.cpu_seconds).sum()
    }
}

/// Runs each deck as one `ngspice -b` process under the hang guard,
/// `workers` processes at a time.
pub fn time_batch(decks: &[BatchDeck], workers: usize, osdi: &[PathBuf]) -> Result<TimedBatch> {
    let threads = rayon::ThreadPoolBuilder::new()
        .num_threads(workers)
        .build()
        .context("cannot start the batch threads")?;
    let start = Instant::now();
    let results = threads.install(|| {
        decks
            .par_iter()
            .map(|deck| {
                run_batch_measured(&deck.text, deck.measures, osdi, &deck.folder, deck.point_budget)
                    .with_context(|| format!("batch: {}", deck.label))
            })
            .collect()
    });
    Ok(TimedBatch { results, seconds: start.elapsed().as_secs_f64() })
}

/// A deck with its one `.tran` line replaced by a fixed step: `step` as both
/// the print step and the largest step, from 0 to `stop`, in seconds. A deck
/// with no `.tran` line or more than one fails.
pub fn with_fixed_step(deck: &str, step: f64, stop: f64) -> Result<String> {
    let is_transient =
        |line: &str| line.split_whitespace().next().is_some_and(|word| word.eq_ignore_ascii_case(".tran"));
    let count = deck.lines().filter(|line| is_transient(line)).count();
    if count != 1 {
        bail!("the deck has {count} .tran lines, not one");
    }
    if !(step > 0.0 && stop > step && stop.is_finite()) {
        bail!("a fixed step of {step:e} s to {stop:e} s is not a transient");
    }
    let mut text = String::with_capacity(deck.len() + 32);
    for line in deck.lines() {
        if is_transient(line) {
            let (step, stop) = (format_value(step), format_value(stop));
            text.push_str(&format!(".tran {step} {stop} 0 {step}"));
        } else {
            text.push_str(line);
        }
        text.push('\n');
    }
    Ok(text)
}

/// Time the same points through a pool (no cache) and through batch
/// processes, `workers` at a time. Every point must succeed in both.
pub fn compare(
    jobs: &[DeckJob],
    workers: usize,
    run_root: &Path,
    osdi: &[PathBuf],
    library: Option<&Path>,
) -> Result<BenchReport> {
    let points: usize = jobs.iter().map(|job| job.points.len()).sum();
    if points == 0 {
        bail!("no points to time");
    }

    // Reset the peak resident size, so the kit files read before do not count
    std::fs::write("/proc/self/clear_refs", "5").context("cannot reset VmHWM through /proc/self/clear_refs")?;
    let resident_before = process_status_kib("VmRSS")?;

    // Time the pool
    let pooled = time_pool(jobs, workers, &run_root.join("pool"), osdi, library)?;
    let pool_peak_rss_kib =
        process_status_kib("VmHWM")?.saturating_sub(resident_before) / workers.max(1) as u64;
    let mut pool_values = Vec::with_capacity(points);
    for results in &pooled.results {
        for result in results {
            pool_values.push(
                result
                    .as_ref()
                    .map_err(|error| anyhow::anyhow!("pool: {error}"))?
                    .values
                    .clone(),
            );
        }
    }

    // Time one batch process per point
    let decks: Vec<BatchDeck> = jobs
        .iter()
        .enumerate()
        .flat_map(|(index, job)| {
            job.points.iter().enumerate().map(move |(point_index, point)| BatchDeck {
                label: format!("{} at {}", job.name, point.label),
                text: job.expand(point),
                measures: &job.measures,
                folder: run_root.join("batch").join(format!("{index:04}-{point_index:04}")),
                point_budget: job.point_budget,
            })
        })
        .collect();
    let batched = time_batch(&decks, workers, osdi)?;
    let (batch_seconds, batch_cpu_seconds) = (batched.seconds, batched.cpu_seconds());

    // Compare values
    let mut batch_peak_rss_kib = 0;
    let mut pairs = Vec::new();
    for (result, pool_values) in batched.results.into_iter().zip(&pool_values) {
        let (values, usage) = result?;
        batch_peak_rss_kib = batch_peak_rss_kib.max(usage.peak_rss_kib);
        for (name, pool_value) in pool_values {
            let batch_value = values
                .get(name)
                .with_context(|| format!("batch run lacks {name}"))?;
            pairs.push((*pool_value, *batch_value));
        }
    }
    let largest_relative_difference = largest_relative_difference(&pairs);
    Ok(BenchReport {
        workers,
        points,
        pool_seconds: pooled.seconds,
        batch_seconds,
        pool_peak_rss_kib,
        batch_peak_rss_kib,
        pool_cpu_seconds: pooled.cpu_seconds,
        batch_cpu_seconds,
        largest_relative_difference,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::fixtures::nand3_job;

    #[test]
    fn nand3_pool_against_batch_at_one_and_two_workers() {
        let root = tempfile::tempdir().unwrap();
        let loads: Vec<f64> = (1..=8).map(|step| 0.36e-15 * step as f64).collect();
        let (job, osdi) = nand3_job(root.path(), &loads);
        for workers in [1, 2] {
            eprintln!(
                "timing {} NAND3xp33 points at {workers} workers",
                loads.len()
            );
            let report = compare(
                std::slice::from_ref(&job),
                workers,
                &root.path().join(format!("j{workers}")),
                &osdi,
                None,
            )
            .unwrap();
            eprintln!("{report}");
            assert_eq!(report.points, loads.len());
            assert!(report.pool_seconds > 0.0 && report.batch_seconds > 0.0);
            assert!(report.pool_peak_rss_kib > 0 && report.batch_peak_rss_kib > 0);
            assert!(report.largest_relative_difference < 1e-6, "{report}");
        }
    }

    #[test]
    fn largest_difference_in_either_order() {
        let small = (1.0, 1.0 + 1e-9);
        let large = (2.0, 2.2);
        for pairs in [[small, large], [large, small]] {
            assert!((largest_relative_difference(&pairs) - 0.2 / 2.2).abs() < 1e-15);
        }
        assert_eq!(largest_relative_difference(&[(0.0, 0.0)]), 0.0);
    }

    /// The tail of the table deck, whose transient takes its step and stop from parameters.
    const TABLE_TAIL: &str = "t\n.param step=1e-12 stop=2e-9\nr1 a 0 1\n.tran {step} {stop} 0 {step}\n.end\n";

    #[test]
    fn fixed_step_replaces_the_one_transient() {
        let text = with_fixed_step(TABLE_TAIL, 0.25e-12, 2e-9).unwrap();
        eprintln!("{text}");
        assert_eq!(text, "t\n.param step=1e-12 stop=2e-9\nr1 a 0 1\n.tran 2.5e-13 2e-9 0 2.5e-13\n.end\n");
        let transient = crate::spice::bound::transient(&text).unwrap();
        assert_eq!(transient.stop, 2e-9);
        assert_eq!(transient.largest_step, 0.25e-12);
        // Upper case, after blanks
        let upper = with_fixed_step("t\n  .TRAN 1p 1n\n.end\n", 0.25e-12, 1e-9).unwrap();
        assert_eq!(upper, "t\n.tran 2.5e-13 1e-9 0 2.5e-13\n.end\n");
    }

    #[test]
    fn fixed_step_needs_one_transient_and_a_span() {
        let error = with_fixed_step("t\nr1 a 0 1\n.end\n", 0.25e-12, 2e-9).unwrap_err();
        assert!(error.to_string().contains("0 .tran lines"), "{error}");
        let twice = TABLE_TAIL.replace(".end", ".tran 1p 1n\n.end");
        let error = with_fixed_step(&twice, 0.25e-12, 2e-9).unwrap_err();
        assert!(error.to_string().contains("2 .tran lines"), "{error}");
        // A comment naming .tran is not a transient
        assert!(with_fixed_step(&TABLE_TAIL.replace("r1 a 0 1", "* .tran here"), 0.25e-12, 2e-9).is_ok());
        for (step, stop) in [(0.0, 2e-9), (0.25e-12, 0.25e-12), (0.25e-12, f64::INFINITY), (f64::NAN, 2e-9)] {
            assert!(with_fixed_step(TABLE_TAIL, step, stop).is_err(), "{step} {stop}");
        }
    }

    #[test]
    fn no_points_is_refused() {
        let root = tempfile::tempdir().unwrap();
        assert!(compare(&[], 1, root.path(), &[], None).is_err());
    }
}
