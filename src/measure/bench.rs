// Pool benchmarks on capacitance and table decks

use std::collections::BTreeMap;
use std::fmt;
use std::path::Path;

use anyhow::{Context, Result, anyhow, bail};

use super::arcs::arcs_of_pin;
use super::characterise::{Selection, prepare};
use super::tables::{
    ArcCase, ArcFigures, FlavourKit, PlannedPoint, STEP_CEILING_PS, STEP_FLOOR_PS, estimate_points, grid_points, key,
    measured_point,
};
use crate::config::Config;
use crate::edge::Edge;
use crate::spice::DeckJob;
use crate::spice::bench::{BatchDeck, compare, time_batch, time_pool, with_fixed_step};

/// What `ucslew bench` times.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sample {
    /// The capacitance decks of the selected flavours and corners.
    Capacitance,
    /// The table points of a fixed set of arcs against a fixed-step baseline.
    Tables,
}

impl Sample {
    pub fn parse(text: &str) -> Result<Sample> {
        match text {
            "capacitance" => Ok(Sample::Capacitance),
            "tables" => Ok(Sample::Tables),
            _ => bail!("unknown sample {text}; the samples are capacitance and tables"),
        }
    }

    /// Report file of the sample.
    pub fn report_path(self, build: &Path) -> std::path::PathBuf {
        let name = match self {
            Sample::Capacitance => "bench_capacitance.md",
            Sample::Tables => "bench_tables.md",
        };
        build.join("reports").join(name)
    }
}

/// Times the chosen sample, prints the figures and writes them into the
/// build folder's reports.
pub fn run(config: &Config, selection: &Selection, sample: Sample) -> Result<()> {
    let report = match sample {
        Sample::Capacitance => run_capacitance(config, selection)?,
        Sample::Tables => run_tables(config, selection)?,
    };
    println!("{report}");
    let path = sample.report_path(&selection.build);
    let folder = path.parent().expect("a report path has a folder");
    std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    std::fs::write(&path, format!("{report}\n")).with_context(|| format!("cannot write {}", path.display()))?;
    eprintln!("bench: wrote {}", path.display());
    Ok(())
}

/// Times the selected capacitance points through the pool and through one
/// `ngspice -b` process per point.
fn run_capacitance(config: &Config, selection: &Selection) -> Result<String> {
    let mut jobs = Vec::new();
    let mut osdi = None;
    for corner in &selection.corners {
        for flavour in &selection.flavours {
            let prepared = prepare(config, selection, flavour, corner)?;
            osdi.get_or_insert(prepared.kit.osdi.clone());
            jobs.extend(prepared.plan.jobs.into_iter().map(|planned| planned.job));
        }
    }
    let Some(osdi) = osdi else { bail!("nothing selected to time") };
    eprintln!("bench: {} jobs on {} workers", jobs.len(), selection.workers);
    let report = compare(&jobs, selection.workers, &selection.build.join("bench"), &[osdi], None)?;
    Ok(report.to_string())
}

/// The table sample's flavour and corner.
pub const TABLE_FLAVOUR: &str = "R";
pub const TABLE_CORNER: &str = "tt";

/// The table sample's arcs: catalogue cell and pin, each in the pin's first
/// sensitising state, at every point of the kit's grid.
pub const TABLE_ARCS: [(&str, &str); 2] = [("NAND2xp33", "A"), ("AOI22xp5", "A1")];

/// Time step and largest step of the baseline runs, in ps.
pub const BASELINE_STEP_PS: f64 = 0.25;

/// Point budget of a baseline run: stop time over the step, times this
/// margin for the extra points ngspice takes around the ramps' corners.
const BASELINE_BUDGET_MARGIN: f64 = 1.5;

/// A baseline run never gets more points than this; one that needs more fails.
const BASELINE_BUDGET_CAP: usize = 1_000_000;

const PICO: f64 = 1e-12;

/// Point budget of a baseline run with this stop time, in seconds.
pub fn baseline_budget(stop: f64) -> usize {
    let needed = (BASELINE_BUDGET_MARGIN * stop / (BASELINE_STEP_PS * PICO)).ceil();
    if needed >= BASELINE_BUDGET_CAP as f64 { BASELINE_BUDGET_CAP } else { needed as usize }
}

/// Wall and CPU time of one side of the table bench, in seconds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct SideTimes {
    pub seconds: f64,
    pub cpu_seconds: f64,
}

/// One figure of one point from both sides, in ps.
#[derive(Debug, Clone, PartialEq)]
pub struct FigureDifference {
    /// Arc and point.
    pub point: String,
    /// Delay or slew and the output edge.
    pub figure: String,
    pub pool_ps: f64,
    pub baseline_ps: f64,
}

impl FigureDifference {
    /// Pool less baseline.
    pub fn ps(&self) -> f64 {
        self.pool_ps - self.baseline_ps
    }

    /// Pool less baseline, as a share of the baseline's value.
    pub fn percent(&self) -> f64 {
        100.0 * self.ps() / self.baseline_ps.abs()
    }
}

/// The four figures of a point from both sides: delay and slew of both output edges.
pub fn figure_differences(point: &str, pool: &ArcFigures, baseline: &ArcFigures) -> Vec<FigureDifference> {
    let mut rows = Vec::new();
    for (kind, pool_edges, baseline_edges) in
        [("delay", &pool.delay_ps, &baseline.delay_ps), ("slew", &pool.slew_ps, &baseline.slew_ps)]
    {
        for edge in Edge::BOTH {
            rows.push(FigureDifference {
                point: point.to_string(),
                figure: format!("{kind} {edge}"),
                pool_ps: pool_edges.get(edge),
                baseline_ps: baseline_edges.get(edge),
            });
        }
    }
    rows
}

/// The row whose `measure` is largest in size; ties keep the first.
pub fn largest(rows: &[FigureDifference], measure: fn(&FigureDifference) -> f64) -> Option<&FigureDifference> {
    let mut found: Option<&FigureDifference> = None;
    for row in rows {
        if found.is_none_or(|seen| measure(row).abs() > measure(seen).abs()) {
            found = Some(row);
        }
    }
    found
}

/// Figures of one table bench run.
#[derive(Debug, Clone, PartialEq)]
pub struct TableBenchReport {
    pub workers: usize,
    pub points: usize,
    pub pool: SideTimes,
    pub baseline: SideTimes,
    pub largest_ps: FigureDifference,
    pub largest_percent: FigureDifference,
}

impl TableBenchReport {
    /// The report of `points` points from their compared figures; none fails.
    pub fn new(workers: usize, points: usize, pool: SideTimes, baseline: SideTimes, rows: &[FigureDifference]) -> Result<TableBenchReport> {
        if points == 0 {
            bail!("no table point was timed");
        }
        let largest_ps = largest(rows, FigureDifference::ps).ok_or_else(|| anyhow!("no figure was compared"))?.clone();
        let largest_percent = largest(rows, FigureDifference::percent).expect("rows are not empty").clone();
        Ok(TableBenchReport { workers, points, pool, baseline, largest_ps, largest_percent })
    }

    pub fn pool_points_per_second(&self) -> f64 {
        self.points as f64 / self.pool.seconds
    }

    pub fn baseline_points_per_second(&self) -> f64 {
        self.points as f64 / self.baseline.seconds
    }

    /// Pool points per second over baseline points per second.
    pub fn ratio(&self) -> f64 {
        self.pool_points_per_second() / self.baseline_points_per_second()
    }
}

impl fmt::Display for TableBenchReport {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        writeln!(formatter, "{} table points, {} workers", self.points, self.workers)?;
        writeln!(formatter, "| run | largest step | wall s | CPU s | points/s |")?;
        writeln!(formatter, "|---|---|---|---|---|")?;
        let rows = [
            ("pool", format!("the rule's, {STEP_FLOOR_PS} to {STEP_CEILING_PS} ps"), self.pool, self.pool_points_per_second()),
            ("baseline", format!("{BASELINE_STEP_PS} ps"), self.baseline, self.baseline_points_per_second()),
        ];
        for (run, step, times, speed) in rows {
            writeln!(formatter, "| {run} | {step} | {:.3} | {:.3} | {speed:.3} |", times.seconds, times.cpu_seconds)?;
        }
        writeln!(formatter, "pool/baseline points per second {:.2}", self.ratio())?;
        for (what, row) in [("ps", &self.largest_ps), ("%", &self.largest_percent)] {
            writeln!(
                formatter,
                "largest difference in {what}: {} of {}: {:.4} ps against {:.4} ps, {:+.4} ps ({:+.3} %)",
                row.figure,
                row.point,
                row.pool_ps,
                row.baseline_ps,
                row.ps(),
                row.percent()
            )?;
        }
        Ok(())
    }
}

/// Times the table sample: every grid point of the sample's arcs through
/// one pool at the rule's step, and as one `ngspice -b` process per point at
/// the baseline's step, and compares their figures. A point that fails on
/// either side fails the bench.
fn run_tables(config: &Config, selection: &Selection) -> Result<String> {
    if !selection.cells.is_empty() {
        bail!("the tables sample is a fixed set of arcs; --cells does not apply to it");
    }
    for (kind, chosen, fixed) in [("flavour", &selection.flavours, TABLE_FLAVOUR), ("corner", &selection.corners, TABLE_CORNER)] {
        if !chosen.iter().any(|name| name == fixed) {
            eprintln!("bench: note: {kind} {fixed} is not selected ({}); the tables sample runs {fixed} anyway", chosen.join(", "));
        }
    }
    let root = selection.build.join("bench").join("tables");

    // Read the kit and pick each arc's first state
    let entries = TABLE_ARCS.iter().map(|(cell, _)| config.cell(cell)).collect::<Result<Vec<_>>>()?;
    let kit = FlavourKit::read(config, &entries, TABLE_FLAVOUR, TABLE_CORNER, &selection.build)?;
    let setup = kit.setup();
    let mut arcs = Vec::new();
    for ((_, pin), (entry, prepared, grids)) in TABLE_ARCS.iter().zip(&kit.cells) {
        let grid = grids
            .iter()
            .find(|(name, _)| name == pin)
            .map(|(_, grid)| grid.clone())
            .ok_or_else(|| anyhow!("cell {} has no input {pin}", entry.name))?;
        let group = arcs_of_pin(entry, pin)?.groups.into_iter().next().ok_or_else(|| anyhow!("cell {} pin {pin} has no arc", entry.name))?;
        arcs.push((ArcCase { entry, prepared, group }, grid));
    }
    let osdi = [kit.kit.osdi.clone()];

    // Estimate from each grid's corners, as the tables do, untimed
    let mut jobs = Vec::new();
    let mut planned = Vec::new();
    for (arc, grid) in &arcs {
        let points = estimate_points(grid, setup.thresholds);
        jobs.push(arc.job(&setup, &points, "bench estimate")?);
        planned.push(points);
    }
    eprintln!("bench: tables: estimate runs of {} arcs", arcs.len());
    let estimated = time_pool(&jobs, selection.workers, &root.join("estimate"), &osdi, None)?;
    let mut knowns = Vec::new();
    for (((arc, _), points), results) in arcs.iter().zip(&planned).zip(estimated.results) {
        let mut known = BTreeMap::new();
        for (point, result) in points.iter().zip(results) {
            let found = measured_point(arc, &setup, point, result).map_err(|reason| anyhow!("estimate run failed: {reason}"))?;
            known.insert(key(point.slew_ps, point.load_ff), found);
        }
        knowns.push(known);
    }

    // Plan every grid point as the tables' grid round does
    let mut jobs: Vec<DeckJob> = Vec::new();
    let mut planned: Vec<Vec<PlannedPoint>> = Vec::new();
    for ((arc, grid), known) in arcs.iter().zip(&knowns) {
        let points = grid_points(known, grid, grid, setup.thresholds, false);
        eprintln!("bench: tables: {} {} points, state {}", arc.name(), points.len(), arc.group.state.label());
        jobs.push(arc.job(&setup, &points, "bench grid")?);
        planned.push(points);
    }
    let points: usize = planned.iter().map(Vec::len).sum();

    // Time the pool
    eprintln!("bench: tables: {points} points through a pool of {} workers", selection.workers);
    let pooled = time_pool(&jobs, selection.workers, &root.join("pool"), &osdi, None)?;

    // Time one baseline process per point
    let mut decks = Vec::new();
    for (index, (job, points)) in jobs.iter().zip(&planned).enumerate() {
        for (point_index, (point, plan)) in job.points.iter().zip(points).enumerate() {
            let label = format!("{} at {}", job.name, point.label);
            let text = with_fixed_step(&job.expand(point), BASELINE_STEP_PS * PICO, plan.timeline.stop)
                .with_context(|| format!("baseline deck of {label}"))?;
            decks.push(BatchDeck {
                label,
                text,
                measures: &job.measures,
                folder: root.join("baseline").join(format!("{index:04}-{point_index:04}")),
                point_budget: baseline_budget(plan.timeline.stop),
            });
        }
    }
    eprintln!("bench: tables: {points} points as one ngspice -b process each at {BASELINE_STEP_PS} ps, {} at a time", selection.workers);
    let baseline = time_batch(&decks, selection.workers, &osdi)?;
    let baseline_times = SideTimes { seconds: baseline.seconds, cpu_seconds: baseline.cpu_seconds() };

    // Read both sides through the arcs and compare
    let mut failures = Vec::new();
    let mut rows = Vec::new();
    let mut baseline_results = baseline.results.into_iter();
    for (((arc, _), points), pool_results) in arcs.iter().zip(&planned).zip(pooled.results) {
        for (point, pool_result) in points.iter().zip(pool_results) {
            let name = format!("{} at {}", arc.name(), point.label());
            let pool_side = measured_point(arc, &setup, point, pool_result).map(|found| found.figures);
            let baseline_side = baseline_results
                .next()
                .expect("a baseline run per point")
                .and_then(|(values, _)| arc.read(&values, point, setup.thresholds, setup.corner.vdd))
                .map_err(|error| format!("{name}: {error:#}"));
            match (pool_side, baseline_side) {
                (Ok(pool), Ok(baseline)) => rows.extend(figure_differences(&name, &pool, &baseline)),
                (pool, baseline) => {
                    for (side, result) in [("pool", pool), ("baseline", baseline)] {
                        if let Err(reason) = result {
                            failures.push(format!("{side}: {reason}"));
                        }
                    }
                }
            }
        }
    }
    if !failures.is_empty() {
        for failure in &failures {
            eprintln!("bench: failed: {failure}");
        }
        bail!("{} failures among {points} table points; the bench fails", failures.len());
    }
    let pool_times = SideTimes { seconds: pooled.seconds, cpu_seconds: pooled.cpu_seconds };
    let report = TableBenchReport::new(selection.workers, points, pool_times, baseline_times, &rows)?;
    let arcs_named: Vec<String> = arcs.iter().map(|(arc, _)| arc.name()).collect();
    Ok(format!("table sample: {} at {TABLE_FLAVOUR} {TABLE_CORNER}\n{report}", arcs_named.join(" and ")))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::edge::PerEdge;

    fn row(point: &str, pool_ps: f64, baseline_ps: f64) -> FigureDifference {
        FigureDifference { point: point.to_string(), figure: "delay rise".to_string(), pool_ps, baseline_ps }
    }

    const TIMES: SideTimes = SideTimes { seconds: 4.0, cpu_seconds: 7.5 };

    #[test]
    fn samples_parse() {
        assert_eq!(Sample::parse("capacitance").unwrap(), Sample::Capacitance);
        assert_eq!(Sample::parse("tables").unwrap(), Sample::Tables);
        for wrong in ["table", "Tables", ""] {
            assert!(Sample::parse(wrong).is_err(), "{wrong:?}");
        }
        assert!(Sample::Tables.report_path(Path::new("/b")).ends_with("reports/bench_tables.md"));
    }

    #[test]
    fn largest_in_both_orders() {
        // Larger in ps, smaller in %: 100 to 102 ps against 10 to 10.5 ps
        let wide = row("wide", 102.0, 100.0);
        let narrow = row("narrow", 10.5, 10.0);
        for order in [[wide.clone(), narrow.clone()], [narrow.clone(), wide.clone()]] {
            eprintln!("{} first", order[0].point);
            assert_eq!(largest(&order, FigureDifference::ps).unwrap().point, "wide");
            assert_eq!(largest(&order, FigureDifference::percent).unwrap().point, "narrow");
        }
        // A negative difference counts by its size
        let below = row("below", 97.0, 100.0);
        assert_eq!(largest(&[wide.clone(), below.clone()], FigureDifference::ps).unwrap().point, "below");
        assert!(largest(&[], FigureDifference::ps).is_none());
    }

    #[test]
    fn four_figures_per_point() {
        let figures = |delay: f64, slew: f64| ArcFigures {
            delay_ps: PerEdge { rise: delay, fall: delay + 1.0 },
            slew_ps: PerEdge { rise: slew, fall: slew + 1.0 },
        };
        let rows = figure_differences("p", &figures(10.0, 20.0), &figures(11.0, 22.0));
        let names: Vec<&str> = rows.iter().map(|row| row.figure.as_str()).collect();
        assert_eq!(names, ["delay rise", "delay fall", "slew rise", "slew fall"]);
        assert_eq!(rows[3].pool_ps, 21.0);
        assert_eq!(rows[3].baseline_ps, 23.0);
        assert_eq!(rows[3].ps(), -2.0);
    }

    #[test]
    fn ratio_and_table() {
        let baseline = SideTimes { seconds: 40.0, cpu_seconds: 79.0 };
        let rows = [row("NAND2xp33/A/B=1 at slew=5ps", 10.02, 10.0), row("AOI22xp5 at slew=320ps", 100.1, 100.0)];
        let report = TableBenchReport::new(2, 98, TIMES, baseline, &rows).unwrap();
        // 24.5 points/s against 2.45 points/s
        assert!((report.pool_points_per_second() - 24.5).abs() < 1e-12);
        assert!((report.baseline_points_per_second() - 2.45).abs() < 1e-12);
        assert!((report.ratio() - 10.0).abs() < 1e-12);
        let text = report.to_string();
        eprintln!("{text}");
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], "98 table points, 2 workers");
        assert_eq!(lines[3], "| pool | the rule's, 0.5 to 8 ps | 4.000 | 7.500 | 24.500 |");
        assert_eq!(lines[4], "| baseline | 0.25 ps | 40.000 | 79.000 | 2.450 |");
        assert_eq!(lines[5], "pool/baseline points per second 10.00");
        assert!(lines[6].starts_with("largest difference in ps: delay rise of AOI22xp5 at slew=320ps:"), "{}", lines[6]);
        assert!(lines[7].contains("of NAND2xp33/A/B=1 at slew=5ps") && lines[7].ends_with("+0.0200 ps (+0.200 %)"), "{}", lines[7]);
    }

    #[test]
    fn no_points_or_no_figures_fail() {
        assert!(TableBenchReport::new(2, 0, TIMES, TIMES, &[row("p", 1.0, 1.0)]).is_err());
        assert!(TableBenchReport::new(2, 1, TIMES, TIMES, &[]).is_err());
    }

    #[test]
    fn baseline_budget_from_stop_time() {
        // 2 ns at 0.25 ps is 8000 steps, 12000 with the margin (the ceiling of
        // a quotient that rounds just above it may add one)
        let budget = baseline_budget(2e-9);
        eprintln!("2 ns: budget {budget}");
        assert!((12_000..=12_001).contains(&budget), "{budget}");
        // Just under and past the cap
        let at_cap = BASELINE_BUDGET_CAP as f64 * BASELINE_STEP_PS * PICO / BASELINE_BUDGET_MARGIN;
        assert!(baseline_budget(0.999 * at_cap) < BASELINE_BUDGET_CAP);
        assert_eq!(baseline_budget(1.001 * at_cap), BASELINE_BUDGET_CAP);
    }
}
