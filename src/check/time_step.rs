// time-step: the table runs' step rule against a 0.05 ps step

use std::path::Path;

use anyhow::{Result, anyhow, bail};

use crate::config::Config;
use crate::edge::Edge;
use crate::kit::thresholds::Thresholds;
use crate::measure::arcs::arcs_of_pin;
use crate::measure::characterise::{Selection, open_pool};
use crate::measure::sense::{INPUT_SLEW_PS, LoadPoint};
use crate::measure::tables::{
    ArcCase, ArcFigures, ArcSetup, ArcTimeline, FlavourKit, Grid, PlannedPoint, STEP_CEILING_PS, STEP_FLOOR_PS, STEP_SHARE,
    estimate_window_ps,
};
use crate::spice::DeckJob;
use crate::spice::pool::Pool;

use super::{CheckContext, Log};

/// The flavour and corner the check runs; the rule is the same for every flavour.
pub const FLAVOUR: &str = "R";
pub const CORNER: &str = "tt";

/// Largest time step of the reference runs, in ps.
pub const FINE_STEP_PS: f64 = 0.05;

/// Bound of a figure: this share of the 0.05 ps run's value or 0.05 ps, the larger.
pub const BOUND_SHARE: f64 = 0.001;
pub const BOUND_PS: f64 = 0.05;

/// Point budget of a 0.05 ps run: stop time over the step, times this margin
/// for the extra points ngspice accepts around the ramps' corners.
const FINE_BUDGET_MARGIN: f64 = 1.5;

/// A 0.05 ps run never gets more points than this; one that needs more fails.
const FINE_BUDGET_CAP: usize = 2_000_000;

const PICO: f64 = 1e-12;

/// Where a point sits in the kit's grid.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Place {
    /// The fastest slew with the lightest load.
    Fastest,
    /// The reference slew with the middle load.
    Reference,
    /// The slowest slew with the heaviest load.
    Slowest,
}

impl Place {
    pub const ALL: [Place; 3] = [Place::Fastest, Place::Reference, Place::Slowest];

    pub fn name(self) -> &'static str {
        match self {
            Place::Fastest => "fastest",
            Place::Reference => "reference",
            Place::Slowest => "slowest",
        }
    }

    /// Input slew and load of the place in a grid, in ps and fF.
    pub fn point(self, grid: &Grid) -> (f64, f64) {
        let slews = &grid.slews_ps;
        match self {
            Place::Fastest => (slews[0], LoadPoint::Lightest.pick(&grid.loads_ff)),
            Place::Reference => (INPUT_SLEW_PS, LoadPoint::Reference.pick(&grid.loads_ff)),
            Place::Slowest => (slews[slews.len() - 1], LoadPoint::Heaviest.pick(&grid.loads_ff)),
        }
    }
}

/// Bound of one figure, in ps.
pub fn bound_ps(fine_ps: f64) -> f64 {
    (BOUND_SHARE * fine_ps.abs()).max(BOUND_PS)
}

/// One figure at the rule's step against the 0.05 ps step.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Difference {
    pub rule_ps: f64,
    pub fine_ps: f64,
    pub bound_ps: f64,
}

impl Difference {
    pub fn ps(&self) -> f64 {
        self.rule_ps - self.fine_ps
    }

    pub fn percent(&self) -> f64 {
        100.0 * self.ps() / self.fine_ps.abs()
    }

    /// The difference as a share of its bound; over 1 misses.
    pub fn share(&self) -> f64 {
        self.ps().abs() / self.bound_ps
    }

    pub fn within(&self) -> bool {
        self.ps().abs() <= self.bound_ps
    }
}

/// Compares one figure; a value that is not a number fails.
pub fn compare(rule_ps: f64, fine_ps: f64) -> Result<Difference> {
    if !rule_ps.is_finite() || !fine_ps.is_finite() {
        bail!("{rule_ps} ps at the rule's step against {fine_ps} ps at {FINE_STEP_PS} ps is not a pair of numbers");
    }
    Ok(Difference { rule_ps, fine_ps, bound_ps: bound_ps(fine_ps) })
}

/// One point run at both steps, or why a run failed.
#[derive(Debug, Clone)]
pub struct PointRuns {
    pub cell: String,
    pub arc: String,
    pub place: Place,
    pub slew_ps: f64,
    pub load_ff: f64,
    /// The rule's step, or None when the estimate run failed.
    pub step_ps: Option<f64>,
    pub rule: std::result::Result<ArcFigures, String>,
    pub fine: std::result::Result<ArcFigures, String>,
}

/// One compared figure of a point.
#[derive(Debug, Clone)]
pub struct Compared<'a> {
    pub point: &'a PointRuns,
    pub figure: String,
    pub difference: Difference,
}

/// The four figures of a point: delay and slew of both output edges.
fn figures(figures: &ArcFigures) -> [(String, f64); 4] {
    let [rise, fall] = Edge::BOTH;
    [
        (format!("delay {rise}"), figures.delay_ps.get(rise)),
        (format!("delay {fall}"), figures.delay_ps.get(fall)),
        (format!("slew {rise}"), figures.slew_ps.get(rise)),
        (format!("slew {fall}"), figures.slew_ps.get(fall)),
    ]
}

/// The compared figure with the largest share of its bound; ties keep the first.
pub fn worst<'a, 'b>(rows: &'b [Compared<'a>]) -> Option<&'b Compared<'a>> {
    let mut worst: Option<&Compared> = None;
    for row in rows {
        if worst.is_none_or(|found| row.difference.share() > found.difference.share()) {
            worst = Some(row);
        }
    }
    worst
}

/// Prints a table per point and judges every figure; a failed run, a figure
/// that is not a number or no point at all fails.
pub fn judge(points: &[PointRuns], log: &mut Log) -> bool {
    log.say(format!(
        "Rule: each table point runs at a largest step of 1/{:.0} of the faster of its input slew and output transition, {STEP_FLOOR_PS} to {STEP_CEILING_PS} ps. \
         Every delay and slew of both output edges at that step (rule_ps) must lie within {} % or {BOUND_PS} ps, the larger, of the same run at {FINE_STEP_PS} ps (fine_ps).",
        1.0 / STEP_SHARE,
        BOUND_SHARE * 100.0
    ));
    let mut compared = Vec::new();
    let mut failed = Vec::new();
    for point in points {
        log.say(format!("{} {} at the {} point:", point.cell, point.arc, point.place.name()));
        let step = point.step_ps.map_or("-".to_string(), |step| format!("{step:.3}"));
        let pair = match (&point.rule, &point.fine) {
            (Ok(rule), Ok(fine)) => Some((rule, fine)),
            (rule, fine) => {
                for (run, result) in [("rule's step", rule), ("0.05 ps", fine)] {
                    if let Err(reason) = result {
                        let line = format!("{} {} at the {} point, run at the {run}: {reason}", point.cell, point.arc, point.place.name());
                        log.say(format!("  failed: {line}"));
                        failed.push(line);
                    }
                }
                None
            }
        };
        let Some((rule, fine)) = pair else { continue };
        log.say("| cell | arc | slew_ps | load_ff | step_ps | figure | rule_ps | fine_ps | difference_ps | difference_pct | bound_ps | verdict |");
        log.say("|---|---|---|---|---|---|---|---|---|---|---|---|");
        for ((figure, rule_ps), (_, fine_ps)) in figures(rule).into_iter().zip(figures(fine)) {
            let prefix = format!("| {} | {} | {} | {} | {step} | {figure} |", point.cell, point.arc, point.slew_ps, point.load_ff);
            match compare(rule_ps, fine_ps) {
                Ok(difference) => {
                    let verdict = if difference.within() { "pass" } else { "FAIL" };
                    log.say(format!(
                        "{prefix} {:.4} | {:.4} | {:+.4} | {:+.4} | {:.4} | {verdict} |",
                        difference.rule_ps,
                        difference.fine_ps,
                        difference.ps(),
                        difference.percent(),
                        difference.bound_ps
                    ));
                    if !difference.within() {
                        failed.push(format!(
                            "{} {} at the {} point: {figure} {:+.4} ps ({:+.4} %), past its bound of {:.4} ps",
                            point.cell,
                            point.arc,
                            point.place.name(),
                            difference.ps(),
                            difference.percent(),
                            difference.bound_ps
                        ));
                    }
                    compared.push(Compared { point, figure, difference });
                }
                Err(error) => {
                    log.say(format!("{prefix} {rule_ps} | {fine_ps} | - | - | - | FAIL |"));
                    failed.push(format!("{} {} at the {} point: {figure}: {error:#}", point.cell, point.arc, point.place.name()));
                }
            }
        }
    }

    // Worst figure
    if let Some(row) = worst(&compared) {
        let point = row.point;
        log.say(format!(
            "worst figure: {} of {} {} at the {} point (slew {} ps, load {} fF): {:+.4} ps ({:+.4} %), {:.1} % of its bound",
            row.figure,
            point.cell,
            point.arc,
            point.place.name(),
            point.slew_ps,
            point.load_ff,
            row.difference.ps(),
            row.difference.percent(),
            100.0 * row.difference.share()
        ));
        log.figure("worst difference", row.difference.ps().abs(), "ps");
        log.figure("worst share of bound", 100.0 * row.difference.share(), "%");
    }
    log.say(format!("{} points, {} figures compared, {} failures", points.len(), compared.len(), failed.len()));
    if compared.is_empty() {
        failed.push("no figure was compared".to_string());
    }
    if !failed.is_empty() {
        log.say("failed:");
        log.list(&failed);
    }
    failed.is_empty()
}

/// The timeline of an estimate run: the step from the input slew alone and
/// the window of the tables' estimate runs.
fn estimate_timeline(thresholds: &Thresholds, grid: &Grid, slew_ps: f64, load_ff: f64) -> ArcTimeline {
    ArcTimeline::new(thresholds, slew_ps, slew_ps, estimate_window_ps(grid, slew_ps, load_ff))
}

/// Point budget of a 0.05 ps run, from its stop time.
fn fine_budget(timeline: &ArcTimeline) -> usize {
    let needed = (FINE_BUDGET_MARGIN * timeline.stop / (FINE_STEP_PS * PICO)).ceil();
    if needed >= FINE_BUDGET_CAP as f64 { FINE_BUDGET_CAP } else { needed as usize }
}

/// One cell's first arc and its kit grid.
struct CellCase<'a> {
    arc: ArcCase<'a>,
    grid: Grid,
}

/// One point of one cell, run as its own job with its own point budget.
struct Run {
    cell: usize,
    point: PlannedPoint,
    budget: usize,
    purpose: String,
}

/// Runs every point through the pool; each gets its figures or why it failed.
fn run_points(pool: &Pool, cases: &[CellCase], setup: &ArcSetup, runs: &[Run]) -> Vec<std::result::Result<ArcFigures, String>> {
    let mut jobs: Vec<DeckJob> = Vec::new();
    let mut outcomes: Vec<Option<std::result::Result<ArcFigures, String>>> = Vec::new();
    for run in runs {
        let budgeted = ArcSetup { point_budget: run.budget, ..*setup };
        match cases[run.cell].arc.job(&budgeted, std::slice::from_ref(&run.point), &run.purpose) {
            Ok(job) => {
                jobs.push(job);
                outcomes.push(None);
            }
            Err(error) => outcomes.push(Some(Err(format!("{error:#}")))),
        }
    }
    eprintln!("time-step: {} runs", jobs.len());
    let mut results = pool.run(&jobs).into_iter();
    runs.iter()
        .zip(outcomes)
        .map(|(run, outcome)| {
            outcome.unwrap_or_else(|| {
                let arc = &cases[run.cell].arc;
                let found = results.next().expect("a result per job").remove(0).map_err(|error| error.to_string())?;
                arc.read(&found.values, &run.point, setup.thresholds, setup.corner.vdd)
                    .map_err(|error| format!("{} {} (deck {}): {error:#}", arc.name(), run.purpose, found.hash))
            })
        })
        .collect()
}

/// time-step: R at tt on the selected cells, whatever flavours and corners are selected.
pub fn time_step(context: &CheckContext, log: &mut Log) -> Result<bool> {
    if !context.flavours.iter().any(|flavour| flavour == FLAVOUR) {
        log.say(format!(
            "Note: flavour {FLAVOUR} is not selected ({}); the check runs {FLAVOUR} anyway, since the step rule is the same for every flavour.",
            context.flavours.join(", ")
        ));
    }
    if !context.corners.iter().any(|corner| corner == CORNER) {
        log.say(format!("Note: corner {CORNER} is not selected ({}); the check runs {CORNER} anyway.", context.corners.join(", ")));
    }
    run_time_step(context.config, context.cells.as_deref(), &context.build, context.workers, log)
}

/// Runs the three points of each selected cell's first arc at the rule's
/// step and at 0.05 ps, R at tt, and judges them; None is every cell.
///
/// The rule's timeline comes from an estimate run of the point (the step
/// from the input slew alone and a generous window): its measured output
/// transitions give the window and the step, as the tables' step-again
/// runs take them from a point's own measurement. The 0.05 ps run keeps that
/// timeline and changes only the step.
pub fn run_time_step(config: &Config, cells: Option<&[String]>, build: &Path, workers: usize, log: &mut Log) -> Result<bool> {
    if cells.is_some_and(<[String]>::is_empty) {
        bail!("the cell selection is empty");
    }
    let selection = Selection {
        flavours: vec![FLAVOUR.to_string()],
        corners: vec![CORNER.to_string()],
        cells: cells.map(<[String]>::to_vec).unwrap_or_default(),
        build: build.to_path_buf(),
        workers,
        use_cache: true,
    };

    // Read the kit: thresholds, prepared cells and grids
    let entries = selection.entries(config)?;
    let flavour_kit = FlavourKit::read(config, &entries, FLAVOUR, CORNER, build)?;
    let thresholds = &flavour_kit.thresholds;

    // Take each cell's first arc: first input pin, first group
    let mut cases = Vec::new();
    for (entry, prepared, grids) in &flavour_kit.cells {
        let (pin, grid) = grids.first().ok_or_else(|| anyhow!("cell {} has no input", entry.name))?;
        let group = arcs_of_pin(entry, pin)?.groups.into_iter().next().ok_or_else(|| anyhow!("cell {} pin {pin} has no arc", entry.name))?;
        cases.push(CellCase { arc: ArcCase { entry, prepared, group }, grid: grid.clone() });
    }
    let setup = flavour_kit.setup();
    let kit = &flavour_kit.kit;
    let pool = open_pool(&selection, &kit.osdi)?;

    // Estimate each point's output transitions
    let mut estimates = Vec::new();
    for (cell, case) in cases.iter().enumerate() {
        for place in Place::ALL {
            let (slew_ps, load_ff) = place.point(&case.grid);
            let timeline = estimate_timeline(thresholds, &case.grid, slew_ps, load_ff);
            let purpose = format!("time-step {}", place.name());
            estimates.push((place, Run { cell, point: PlannedPoint { slew_ps, load_ff, timeline }, budget: setup.point_budget, purpose }));
        }
    }
    eprintln!("time-step: estimate runs");
    let estimate_runs: Vec<Run> = estimates.iter().map(|(_, run)| Run { purpose: format!("{} estimate", run.purpose), ..*run }).collect();
    let estimated = run_points(&pool, &cases, &setup, &estimate_runs);

    // Run each estimated point at the rule's step and at 0.05 ps
    let mut runs = Vec::new();
    for ((_, estimate), figures) in estimates.iter().zip(&estimated) {
        let Ok(figures) = figures else { continue };
        let faster = figures.slew_ps.rise.min(figures.slew_ps.fall);
        let slower = figures.slew_ps.rise.max(figures.slew_ps.fall);
        let rule = PlannedPoint { timeline: ArcTimeline::new(&thresholds, estimate.point.slew_ps, faster, slower), ..estimate.point };
        let fine = PlannedPoint { timeline: ArcTimeline { step: FINE_STEP_PS * PICO, ..rule.timeline }, ..rule };
        let budget = fine_budget(&fine.timeline);
        eprintln!("{}: {} at {FINE_STEP_PS} ps with a point budget of {budget}", estimate.purpose, cases[estimate.cell].arc.prepared.name);
        let purpose = &estimate.purpose;
        runs.push(Run { cell: estimate.cell, point: rule, budget: setup.point_budget, purpose: format!("{purpose} rule") });
        runs.push(Run { cell: estimate.cell, point: fine, budget, purpose: format!("{purpose} {FINE_STEP_PS} ps") });
    }
    eprintln!("time-step: runs at the rule's step and at {FINE_STEP_PS} ps");
    let mut pairs = run_points(&pool, &cases, &setup, &runs).into_iter();
    let mut rule_runs = runs.iter().step_by(2);

    // Pair each point's two runs
    let mut points = Vec::new();
    for ((place, estimate), figures) in estimates.iter().zip(&estimated) {
        let arc = &cases[estimate.cell].arc;
        let mut point = PointRuns {
            cell: arc.prepared.name.clone(),
            arc: format!("{}/{}", arc.group.pin, arc.group.state.label().replace(' ', ",")),
            place: *place,
            slew_ps: estimate.point.slew_ps,
            load_ff: estimate.point.load_ff,
            step_ps: None,
            rule: Err("not run: the estimate run failed".to_string()),
            fine: Err("not run: the estimate run failed".to_string()),
        };
        if let Err(reason) = figures {
            point.rule = Err(format!("estimate run failed: {reason}"));
        } else {
            point.step_ps = rule_runs.next().map(|run| run.point.timeline.step / PICO);
            point.rule = pairs.next().expect("a rule run per estimate");
            point.fine = pairs.next().expect("a fine run per estimate");
        }
        points.push(point);
    }
    Ok(judge(&points, log))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::edge::PerEdge;

    fn arc_figures(delay_rise: f64, delay_fall: f64, slew_rise: f64, slew_fall: f64) -> ArcFigures {
        ArcFigures {
            delay_ps: PerEdge { rise: delay_rise, fall: delay_fall },
            slew_ps: PerEdge { rise: slew_rise, fall: slew_fall },
        }
    }

    fn point(cell: &str, rule: ArcFigures, fine: ArcFigures) -> PointRuns {
        PointRuns {
            cell: cell.to_string(),
            arc: "A/B=1".to_string(),
            place: Place::Reference,
            slew_ps: 20.0,
            load_ff: 2.88,
            step_ps: Some(2.0),
            rule: Ok(rule),
            fine: Ok(fine),
        }
    }

    #[test]
    fn bound_edges() {
        // 0.1 % arm at 100 ps: 0.1 ps
        assert!(compare(100.099, 100.0).unwrap().within());
        assert!(!compare(100.101, 100.0).unwrap().within());
        assert!(!compare(99.899, 100.0).unwrap().within());
        // 0.05 ps arm at 10 ps, where 0.1 % is 0.01 ps
        assert!(compare(10.049, 10.0).unwrap().within());
        assert!(!compare(10.051, 10.0).unwrap().within());
        assert!(!compare(9.949, 10.0).unwrap().within());
        let difference = compare(10.04, 10.0).unwrap();
        eprintln!("10.04 against 10 ps: {:+.4} ps, {:+.4} %, {:.2} of the bound", difference.ps(), difference.percent(), difference.share());
        assert!((difference.percent() - 0.4).abs() < 1e-9);
        assert!((difference.share() - 0.8).abs() < 1e-9);
    }

    #[test]
    fn worst_in_both_orders() {
        let fine = arc_figures(10.0, 20.0, 30.0, 40.0);
        let small = point("small", arc_figures(10.01, 20.0, 30.0, 40.0), fine);
        let large = point("large", arc_figures(10.0, 20.0, 30.0, 40.04), fine);
        for order in [[large.clone(), small.clone()], [small.clone(), large.clone()]] {
            let mut log = Log::default();
            assert!(judge(&order, &mut log));
            let line = log.report.iter().find(|line| line.starts_with("worst figure")).unwrap();
            eprintln!("{} first: {line}", order[0].cell);
            assert!(line.contains("slew fall of large"), "{line}");
            assert!((log.figures[0].value - 0.04).abs() < 1e-9, "{:?}", log.figures);
        }
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn misses_and_garbled_figures_fail() {
        let fine = arc_figures(10.0, 20.0, 30.0, 40.0);
        eprintln!("a figure just past its bound");
        assert!(!judge(&[point("past", arc_figures(10.051, 20.0, 30.0, 40.0), fine)], &mut Log::default()));
        eprintln!("a figure that is not a number");
        let mut log = Log::default();
        assert!(!judge(&[point("nan", arc_figures(10.0, f64::NAN, 30.0, 40.0), fine)], &mut log));
        assert!(log.report.iter().any(|line| line.contains("delay fall") && line.contains("not a pair of numbers")), "{:?}", log.report);
        eprintln!("a run that failed, its figures missing");
        let mut missing = point("missing", fine, fine);
        missing.fine = Err("measure out_fall_50 is missing".to_string());
        let mut log = Log::default();
        assert!(!judge(&[missing], &mut log));
        assert!(log.report.iter().any(|line| line.contains("out_fall_50 is missing")), "{:?}", log.report);
        eprintln!("no point");
        assert!(!judge(&[], &mut Log::default()));
    }

    #[test]
    fn fine_budget_from_stop_time() {
        let thresholds = Thresholds::kit_like();
        let timeline = ArcTimeline::new(&thresholds, 20.0, 30.0, 80.0);
        let budget = fine_budget(&timeline);
        eprintln!("stop {:e} s: budget {budget}", timeline.stop);
        assert_eq!(budget, (1.5 * timeline.stop / 0.05e-12).ceil() as usize);
        // Past the cap the budget stays at the cap, and the deck bound refuses the run
        assert_eq!(fine_budget(&ArcTimeline { stop: 100e-9, ..timeline }), FINE_BUDGET_CAP);
    }

    #[test]
    fn nand2_passes() {
        let config = Config::load(None).unwrap();
        let build = tempfile::tempdir().unwrap();
        let mut log = Log::default();
        eprintln!("NAND2xp33 R at tt: three points at the rule's step and at 0.05 ps");
        let passed = run_time_step(&config, Some(&["NAND2xp33".to_string()]), build.path(), 2, &mut log).unwrap();
        assert!(passed, "{}", log.report.join("\n"));
        assert_eq!(log.report.iter().filter(|line| line.starts_with("| NAND2xp33_ASAP7_75t_R |")).count(), 12);
    }
}
