// unseen: written tables between their grid points against ngspice

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

use anyhow::{Context, Result, anyhow, bail};
use rayon::prelude::*;

use super::{CheckContext, Log};
use crate::config::CellEntry;
use crate::digest::sha256_hex;
use crate::liberty::timing::{Table, TimingArc, TimingLibrary, Variable};
use crate::measure::arcs::{ArcGroup, arcs_of_pin};
use crate::measure::characterise::{Selection, library_path};
use crate::measure::tables::{ArcCase, ArcFigures, ArcSetup, ArcTimeline, FlavourKit, Grid, PlannedPoint};
use crate::spice::batch::{deck_with_measures, run_batch};
use crate::spice::bench::with_fixed_step;

/// Seed of the drawn points; each group mixes in its own name.
pub const SEED: u64 = 0x7563_736c_6577_0015;

/// Points drawn per timing group.
pub const POINTS_PER_GROUP: usize = 3;

/// Bound of a figure: this share of the direct run's value or 2 ps, the larger.
pub const BOUND_SHARE: f64 = 0.05;
pub const BOUND_PS: f64 = 2.0;

/// A drawn point keeps this share of its interval from either index value,
/// so it tests interpolation rather than the grid point next to it.
const MARGIN: f64 = 0.1;

/// Drawn slews are rounded to 0.01 ps and loads to 0.001 fF, so the deck and
/// the report hold the same numbers.
const SLEW_STEP_PS: f64 = 0.01;
const LOAD_STEP_FF: f64 = 0.001;

/// The four tables of a group, in the order of `figures`.
pub const TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// Bound of one figure, in ps.
pub fn bound_ps(direct_ps: f64) -> f64 {
    (BOUND_SHARE * direct_ps.abs()).max(BOUND_PS)
}

/// One table value against the direct run at the same point.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Difference {
    pub table_ps: f64,
    pub direct_ps: f64,
    pub bound_ps: f64,
}

impl Difference {
    pub fn ps(&self) -> f64 {
        self.table_ps - self.direct_ps
    }

    pub fn percent(&self) -> f64 {
        100.0 * self.ps() / self.direct_ps.abs()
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
pub fn compare(table_ps: f64, direct_ps: f64) -> Result<Difference> {
    if !table_ps.is_finite() || !direct_ps.is_finite() {
        bail!("{table_ps} ps in the table against {direct_ps} ps from ngspice is not a pair of numbers");
    }
    Ok(Difference { table_ps, direct_ps, bound_ps: bound_ps(direct_ps) })
}

/// Deterministic 64-bit generator (splitmix64).
#[derive(Debug, Clone)]
pub struct SplitMix(u64);

impl SplitMix {
    /// A generator for one group: the seed mixed with the group's name (FNV-1a).
    pub fn for_name(seed: u64, name: &str) -> SplitMix {
        let mut hash: u64 = 0xcbf2_9ce4_8422_2325;
        for byte in name.bytes() {
            hash = (hash ^ u64::from(byte)).wrapping_mul(0x0000_0100_0000_01b3);
        }
        SplitMix(seed ^ hash)
    }

    pub fn next(&mut self) -> u64 {
        self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^ (z >> 31)
    }

    /// A number in [0, 1).
    pub fn unit(&mut self) -> f64 {
        (self.next() >> 11) as f64 / (1u64 << 53) as f64
    }
}

/// A value inside interval `index` of an axis, off both ends by the margin, rounded to `step`.
fn inside(axis: &[f64], index: usize, random: &mut SplitMix, step: f64) -> Result<f64> {
    let (low, high) = (axis[index], axis[index + 1]);
    let share = MARGIN + (1.0 - 2.0 * MARGIN) * random.unit();
    let value = ((low + share * (high - low)) / step).round() * step;
    // Round the printed form too, so 12.340000000000002 reads 12.34
    let value: f64 = format!("{value:.6}").parse().expect("a formatted number reads back");
    if !(value > low && value < high) {
        bail!("the drawn value {value} is not inside the interval {low} to {high}; the interval is under {step} wide");
    }
    Ok(value)
}

/// Draws a group's points (slew in ps, load in fF): the first in the last
/// interval of both axes, the others in any interval; none on an index value
/// and none outside the grid. The same name gives the same points.
pub fn draw_points(grid: &Grid, name: &str) -> Result<Vec<(f64, f64)>> {
    grid.check()?;
    let mut random = SplitMix::for_name(SEED, name);
    let (slews, loads) = (&grid.slews_ps, &grid.loads_ff);
    let mut points = Vec::new();
    for point in 0..POINTS_PER_GROUP {
        let (slew_interval, load_interval) = if point == 0 {
            (slews.len() - 2, loads.len() - 2)
        } else {
            ((random.next() % (slews.len() as u64 - 1)) as usize, (random.next() % (loads.len() as u64 - 1)) as usize)
        };
        let slew = inside(slews, slew_interval, &mut random, SLEW_STEP_PS)?;
        let load = inside(loads, load_interval, &mut random, LOAD_STEP_FF)?;
        points.push((slew, load));
    }
    Ok(points)
}

/// The four tables of a written group and their common grid; a missing
/// table, another axis order or tables of different grids fail.
pub fn written_tables(arc: &TimingArc, name: &str) -> Result<([Table; 4], Grid)> {
    let pick = |table: &Option<Table>, label: &str| -> Result<Table> {
        table.clone().ok_or_else(|| anyhow!("{name}: the group has no {label}"))
    };
    let tables = [
        pick(&arc.cell_rise, TABLES[0])?,
        pick(&arc.cell_fall, TABLES[1])?,
        pick(&arc.rise_transition, TABLES[2])?,
        pick(&arc.fall_transition, TABLES[3])?,
    ];
    let [(Variable::InputNetTransition, slews), (Variable::TotalOutputNetCapacitance, loads)] = tables[0].axes.as_slice() else {
        bail!("{name}: {} does not run over input slew then load", TABLES[0]);
    };
    let grid = Grid { slews_ps: slews.clone(), loads_ff: loads.clone() };
    for (table, label) in tables.iter().zip(TABLES) {
        if table.axes != tables[0].axes || table.values.len() != slews.len() * loads.len() {
            bail!("{name}: {label} has another grid than {}", TABLES[0]);
        }
    }
    grid.check().with_context(|| format!("{name}: grid"))?;
    Ok((tables, grid))
}

/// The arcs a written group stands for: the one whose `when` it carries, the
/// pin's single state, or, for a pin's default group, every state.
pub fn match_group(entry: &CellEntry, related_pin: &str, when: Option<&str>) -> Result<Vec<ArcGroup>> {
    let arcs = arcs_of_pin(entry, related_pin)?;
    match when {
        Some(when) => {
            let found: Vec<ArcGroup> = arcs
                .groups
                .into_iter()
                .filter(|group| group.condition.as_ref().is_some_and(|condition| condition.when == when))
                .collect();
            if found.len() != 1 {
                bail!("cell {} pin {related_pin}: when \"{when}\" matches {} arcs, not one", entry.name, found.len());
            }
            Ok(found)
        }
        None if arcs.groups.len() == 1 && arcs.groups[0].condition.is_none() => Ok(arcs.groups),
        None if arcs.default_group => Ok(arcs.groups),
        None => bail!(
            "cell {} pin {related_pin}: a group without when, but the pin has {} states and no default group",
            entry.name,
            arcs.groups.len()
        ),
    }
}

/// Delay and slew of both output edges, in the order of `TABLES`.
pub fn figures(figures: &ArcFigures) -> [f64; 4] {
    [figures.delay_ps.rise, figures.delay_ps.fall, figures.slew_ps.rise, figures.slew_ps.fall]
}

/// One drawn point of a group: the tables' values there and the direct runs'.
#[derive(Debug, Clone)]
pub struct PointOutcome {
    pub slew_ps: f64,
    pub load_ff: f64,
    /// Interpolated in the written tables, in the order of `TABLES`.
    pub table_ps: [f64; 4],
    /// From ngspice; for a default group the largest over its states.
    pub direct: std::result::Result<[f64; 4], String>,
    /// Deck hash of each run, with its state.
    pub hashes: Vec<String>,
}

/// One written timing group and its drawn points.
#[derive(Debug, Clone)]
pub struct GroupOutcome {
    pub flavour: String,
    pub corner: String,
    pub cell: String,
    pub pin: String,
    pub when: Option<String>,
    pub points: Vec<PointOutcome>,
}

impl GroupOutcome {
    pub fn label(&self) -> String {
        match &self.when {
            Some(when) => format!("{} {} when \"{when}\"", self.cell, self.pin),
            None => format!("{} {}", self.cell, self.pin),
        }
    }
}

/// One compared table of a group at one point.
#[derive(Debug, Clone)]
pub struct Compared<'a> {
    pub group: &'a GroupOutcome,
    pub point: &'a PointOutcome,
    pub table: &'static str,
    pub difference: Difference,
}

impl Compared<'_> {
    fn describe(&self) -> String {
        let difference = &self.difference;
        format!(
            "{} {} at {} ps, {} fF: table {:.4} ps, ngspice {:.4} ps, {:+.4} ps ({:+.3} %), {:.1} % of its bound of {:.4} ps",
            self.group.label(),
            self.table,
            self.point.slew_ps,
            self.point.load_ff,
            difference.table_ps,
            difference.direct_ps,
            difference.ps(),
            difference.percent(),
            100.0 * difference.share(),
            difference.bound_ps
        )
    }
}

/// The row with the largest share of its bound; ties keep the first.
pub fn worst<'a, 'b>(rows: impl IntoIterator<Item = &'b Compared<'a>>) -> Option<&'b Compared<'a>>
where
    'a: 'b,
{
    let mut worst: Option<&Compared> = None;
    for row in rows {
        if worst.is_none_or(|found| row.difference.share() > found.difference.share()) {
            worst = Some(row);
        }
    }
    worst
}

/// Judges every table on its worst point and prints, per flavour, the worst
/// delay and slew; every point goes to the report with its deck hashes. A
/// failed run, a figure that is not a number, a table past its bound, a
/// problem found before the runs, or nothing compared at all fails.
pub fn judge(groups: &[GroupOutcome], problems: &[String], log: &mut Log) -> bool {
    log.say(format!(
        "Rule: at {POINTS_PER_GROUP} points per timing group off both axes of its grid (one in the last interval of both), \
         each table interpolated (table_ps) must lie within {:.0} % or {BOUND_PS} ps, the larger, of a direct ngspice run (direct_ps); \
         a table is judged on its worst point.",
        100.0 * BOUND_SHARE
    ));
    let mut failed: Vec<String> = problems.to_vec();
    let mut flavours: Vec<(&str, &str)> = Vec::new();
    for group in groups {
        if !flavours.contains(&(group.flavour.as_str(), group.corner.as_str())) {
            flavours.push((&group.flavour, &group.corner));
        }
    }
    log.detail("| flavour | corner | group | slew_ps | load_ff | table | table_ps | direct_ps | difference_ps | difference_pct | bound_ps | decks |");
    log.detail("|---|---|---|---|---|---|---|---|---|---|---|---|");
    let mut all_compared = 0;
    for (flavour, corner) in flavours {
        let mut compared: Vec<Compared> = Vec::new();
        let mut flavour_failed = 0;
        let members: Vec<&GroupOutcome> = groups.iter().filter(|group| group.flavour == flavour && group.corner == corner).collect();
        let points: usize = members.iter().map(|group| group.points.len()).sum();
        for group in &members {
            let mut group_rows: Vec<Compared> = Vec::new();
            for point in &group.points {
                let decks = point.hashes.join(" ");
                let prefix = format!("| {flavour} | {corner} | {} | {} | {} |", group.label(), point.slew_ps, point.load_ff);
                let direct = match &point.direct {
                    Ok(direct) => direct,
                    Err(reason) => {
                        log.detail(format!("{prefix} - | - | - | - | - | - | {decks} |"));
                        failed.push(format!("{flavour} {corner} {} at {} ps, {} fF: {reason}", group.label(), point.slew_ps, point.load_ff));
                        flavour_failed += 1;
                        continue;
                    }
                };
                for (index, table) in TABLES.into_iter().enumerate() {
                    match compare(point.table_ps[index], direct[index]) {
                        Ok(difference) => {
                            log.detail(format!(
                                "{prefix} {table} | {:.4} | {:.4} | {:+.4} | {:+.3} | {:.4} | {decks} |",
                                difference.table_ps,
                                difference.direct_ps,
                                difference.ps(),
                                difference.percent(),
                                difference.bound_ps
                            ));
                            group_rows.push(Compared { group, point, table, difference });
                        }
                        Err(error) => {
                            log.detail(format!("{prefix} {table} | {} | {} | - | - | - | {decks} |", point.table_ps[index], direct[index]));
                            failed.push(format!("{flavour} {corner} {} {table} at {} ps, {} fF: {error:#}", group.label(), point.slew_ps, point.load_ff));
                            flavour_failed += 1;
                        }
                    }
                }
            }

            // Judge each table on its worst point
            for table in TABLES {
                if let Some(row) = worst(group_rows.iter().filter(|row| row.table == table))
                    && !row.difference.within()
                {
                    failed.push(format!("{flavour} {corner}: {}, past its bound", row.describe()));
                    flavour_failed += 1;
                }
            }
            compared.extend(group_rows);
        }

        // Worst delay and slew of the flavour
        log.say(format!("{flavour} {corner}: {} groups, {points} points, {} figures compared", members.len(), compared.len()));
        for (figure, tables) in [("delay", &TABLES[..2]), ("slew", &TABLES[2..])] {
            if let Some(row) = worst(compared.iter().filter(|row| tables.contains(&row.table))) {
                log.say(format!("  worst {figure}: {}", row.describe()));
                log.figure(format!("{flavour} {corner} worst {figure} error"), row.difference.percent().abs(), "%");
            }
        }
        let verdict = if flavour_failed == 0 && !compared.is_empty() { "pass" } else { "FAIL" };
        log.say(format!("  {flavour} {corner}: {verdict}"));
        all_compared += compared.len();
    }
    if all_compared == 0 {
        failed.push("no figure was compared".to_string());
    }
    if !failed.is_empty() {
        log.say(format!("failed ({}):", failed.len()));
        log.list(&failed);
    }
    failed.is_empty()
}

/// One direct run: a state of a group's arc at one drawn point.
struct Run<'a> {
    group: usize,
    point: usize,
    case: ArcCase<'a>,
    setup: &'a ArcSetup<'a>,
    planned: PlannedPoint,
    folder: PathBuf,
}

/// A point's timeline from the written group itself: the interpolated
/// output transitions give the window (slower) and the step (faster).
pub fn planned_point(tables: &[Table; 4], setup: &ArcSetup, slew_ps: f64, load_ff: f64) -> PlannedPoint {
    let rise = tables[2].lookup(slew_ps, load_ff);
    let fall = tables[3].lookup(slew_ps, load_ff);
    PlannedPoint { slew_ps, load_ff, timeline: ArcTimeline::new(setup.thresholds, slew_ps, rise.min(fall), rise.max(fall)) }
}

/// A run's figures from its measures, naming the deck when they are missing or garbled.
pub fn read_run(case: &ArcCase, setup: &ArcSetup, planned: &PlannedPoint, values: &BTreeMap<String, f64>, deck: &Path, hash: &str) -> Result<ArcFigures> {
    case.read(values, planned, setup.thresholds, setup.corner.vdd)
        .with_context(|| format!("{} at {} (deck {}, hash {hash})", case.name(), planned.label(), deck.display()))
}

/// Runs one deck in its own `ngspice -b` process, with no cache, under the
/// point budget: the check's own job of the arc with this one point.
pub fn run_point(case: &ArcCase, setup: &ArcSetup, planned: &PlannedPoint, folder: &Path) -> Result<(ArcFigures, String)> {
    let job = case.job(setup, std::slice::from_ref(planned), "unseen")?;
    if let Some(path) = job.includes.iter().find(|path| path.is_relative()) {
        bail!("job {} includes the relative path {}, which the direct run cannot find", job.name, path.display());
    }
    // Write the .tran line in numbers, the point's own: the batch bound reads no parameters
    let timeline = &planned.timeline;
    let deck = with_fixed_step(&job.expand(&job.points[0]), timeline.step, timeline.stop)?;
    let hash = sha256_hex(deck_with_measures(&deck, &job.measures)?.as_bytes());
    let values = run_batch(&deck, &job.measures, std::slice::from_ref(&setup.kit.osdi), folder, job.point_budget)?;
    let figures = read_run(case, setup, planned, &values, &folder.join("deck.sp"), &hash)?;
    Ok((figures, hash))
}

/// Folder name of a state: its side levels, or `none`.
fn state_folder(group: &ArcGroup) -> String {
    let label = group.state.label();
    if group.state.side.is_empty() { "none".to_string() } else { label.replace(' ', "_") }
}

/// unseen: every group of every selected written library at three drawn points.
pub fn unseen(context: &CheckContext, log: &mut Log) -> Result<bool> {
    if context.workers == 0 {
        bail!("worker count is 0");
    }
    if context.cells.as_ref().is_some_and(Vec::is_empty) {
        bail!("the cell selection is empty");
    }
    let selection = Selection {
        flavours: context.flavours.clone(),
        corners: context.corners.clone(),
        cells: context.cells.clone().unwrap_or_default(),
        build: context.build.clone(),
        workers: context.workers,
        use_cache: false,
    };
    let entries = selection.entries(context.config)?;

    // Read each written library, then its kit
    let mut written = Vec::new();
    for (flavour, corner) in context.sets()? {
        let path = library_path(&context.build, &flavour.name, corner);
        let library = TimingLibrary::read(&path).with_context(|| format!("the written library of {} {corner}", flavour.name))?;
        written.push((library, path));
    }
    let mut kits = Vec::new();
    for (flavour, corner) in context.sets()? {
        kits.push(FlavourKit::read(context.config, &entries, &flavour.name, corner, &context.build)?);
    }
    let setups: Vec<ArcSetup> = kits.iter().map(FlavourKit::setup).collect();

    // Match each written group to its arcs and draw its points
    let mut problems = Vec::new();
    let mut groups: Vec<GroupOutcome> = Vec::new();
    let mut runs: Vec<Run> = Vec::new();
    for ((kit, setup), (library, path)) in kits.iter().zip(&setups).zip(&written) {
        let set_folder = context.build.join("check").join("unseen").join(format!("{}_{}", kit.flavour, kit.corner.name));
        if set_folder.exists() {
            std::fs::remove_dir_all(&set_folder).with_context(|| format!("cannot empty {}", set_folder.display()))?;
        }
        for (entry, prepared, _) in &kit.cells {
            let Some(cell) = library.cells.get(&prepared.name) else {
                problems.push(format!("{}: no cell {}", path.display(), prepared.name));
                continue;
            };
            let arcs: Vec<&TimingArc> = cell.pins.values().flat_map(|pin| pin.arcs.iter()).collect();
            if arcs.is_empty() {
                problems.push(format!("{}: cell {} has no timing group", path.display(), prepared.name));
            }
            for arc in arcs {
                let name = match &arc.when {
                    Some(when) => format!("{} {} when \"{when}\"", prepared.name, arc.related_pin),
                    None => format!("{} {}", prepared.name, arc.related_pin),
                };
                let prepared_group = match_group(entry, &arc.related_pin, arc.when.as_deref())
                    .and_then(|states| Ok((states, written_tables(arc, &name)?)))
                    .and_then(|(states, (tables, grid))| Ok((states, tables, draw_points(&grid, &name)?)));
                let (states, tables, drawn) = match prepared_group {
                    Ok(found) => found,
                    Err(error) => {
                        problems.push(format!("{}:{}: {error:#}", path.display(), arc.line));
                        continue;
                    }
                };
                let group_folder = set_folder.join(&prepared.name).join(&arc.related_pin).join(match &arc.when {
                    Some(_) => state_folder(&states[0]),
                    None if states.len() > 1 => "default".to_string(),
                    None => state_folder(&states[0]),
                });
                let index = groups.len();
                let mut points = Vec::new();
                for (point, (slew_ps, load_ff)) in drawn.into_iter().enumerate() {
                    let planned = planned_point(&tables, setup, slew_ps, load_ff);
                    for state in &states {
                        runs.push(Run {
                            group: index,
                            point,
                            case: ArcCase { entry, prepared, group: state.clone() },
                            setup,
                            planned,
                            folder: group_folder.join(format!("{point}_{}", state_folder(state))),
                        });
                    }
                    let table_ps = [0, 1, 2, 3].map(|table| tables[table].lookup(slew_ps, load_ff));
                    points.push(PointOutcome { slew_ps, load_ff, table_ps, direct: Err("not run".to_string()), hashes: Vec::new() });
                }
                groups.push(GroupOutcome {
                    flavour: kit.flavour.clone(),
                    corner: kit.corner.name.clone(),
                    cell: prepared.name.clone(),
                    pin: arc.related_pin.clone(),
                    when: arc.when.clone(),
                    points,
                });
            }
        }
    }

    // Run every deck, `workers` processes at a time
    let started = std::time::Instant::now();
    let count: usize = groups.iter().map(|group| group.points.len()).sum();
    eprintln!("unseen: {} groups, {count} points, {} direct runs with {} workers", groups.len(), runs.len(), context.workers);
    let done = AtomicUsize::new(0);
    let threads = rayon::ThreadPoolBuilder::new()
        .num_threads(context.workers)
        .build()
        .context("cannot start the direct-run threads")?;
    let results: Vec<std::result::Result<(ArcFigures, String), String>> = threads.install(|| {
        runs.par_iter()
            .map(|run| {
                let result = run_point(&run.case, run.setup, &run.planned, &run.folder).map_err(|error| format!("{error:#}"));
                let finished = done.fetch_add(1, Ordering::SeqCst) + 1;
                if let Err(reason) = &result {
                    eprintln!("unseen: FAILED {reason}");
                }
                if finished % 25 == 0 || finished == runs.len() {
                    eprintln!("unseen: {finished}/{} runs", runs.len());
                }
                result
            })
            .collect()
    });
    eprintln!("unseen: {} runs in {:.1} s", runs.len(), started.elapsed().as_secs_f64());

    // Take each point's largest figures over its states
    let mut gathered: BTreeMap<(usize, usize), Vec<std::result::Result<[f64; 4], String>>> = BTreeMap::new();
    for (run, result) in runs.iter().zip(results) {
        let point = &mut groups[run.group].points[run.point];
        let state = run.case.group.state.label();
        let outcome = result.map(|(found, hash)| {
            point.hashes.push(format!("{}:{hash}", state.replace(' ', ",")));
            figures(&found)
        });
        gathered.entry((run.group, run.point)).or_default().push(outcome);
    }
    for ((group, point), outcomes) in gathered {
        groups[group].points[point].direct = largest(outcomes);
    }
    log.say(format!("{} groups, {count} points, {} direct runs", groups.len(), runs.len()));
    Ok(judge(&groups, &problems, log))
}

/// The largest of each figure over a point's states; any failed run fails the point.
pub fn largest(outcomes: Vec<std::result::Result<[f64; 4], String>>) -> std::result::Result<[f64; 4], String> {
    let mut failures = Vec::new();
    let mut found = [f64::NEG_INFINITY; 4];
    for outcome in &outcomes {
        match outcome {
            Ok(values) => {
                // Keep a value that is not a number, so compare refuses it
                for (slot, value) in found.iter_mut().zip(values) {
                    *slot = if slot.is_nan() || value.is_nan() { f64::NAN } else { slot.max(*value) };
                }
            }
            Err(reason) => failures.push(reason.clone()),
        }
    }
    if outcomes.is_empty() {
        return Err("no run".to_string());
    }
    if !failures.is_empty() {
        return Err(failures.join("; "));
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::Config;
    use crate::measure::plan::Plan;

    fn point(table_ps: [f64; 4], direct: [f64; 4]) -> PointOutcome {
        PointOutcome { slew_ps: 30.0, load_ff: 4.0, table_ps, direct: Ok(direct), hashes: vec!["B=1,C=1:h".to_string()] }
    }

    fn group(cell: &str, points: Vec<PointOutcome>) -> GroupOutcome {
        GroupOutcome { flavour: "R".to_string(), corner: "tt".to_string(), cell: cell.to_string(), pin: "A".to_string(), when: None, points }
    }

    const DIRECT: [f64; 4] = [100.0, 10.0, 100.0, 10.0];

    #[test]
    fn bound_edges() {
        // 5 % arm at 100 ps, 2 ps arm at 10 ps, both sides
        for (table, within) in [(104.99, true), (105.01, false), (95.01, true), (94.99, false)] {
            assert_eq!(compare(table, 100.0).unwrap().within(), within, "{table} against 100 ps");
        }
        for (table, within) in [(11.99, true), (12.01, false), (8.01, true), (7.99, false)] {
            assert_eq!(compare(table, 10.0).unwrap().within(), within, "{table} against 10 ps");
        }
        // The arms meet at 40 ps
        assert_eq!(bound_ps(40.0), 2.0);
        assert!((bound_ps(60.0) - 3.0).abs() < 1e-12);
        assert!(compare(f64::NAN, 10.0).is_err());
    }

    #[test]
    fn table_just_past_its_bound_fails() {
        eprintln!("every table within its bound");
        assert!(judge(&[group("pass", vec![point([104.99, 11.99, 95.01, 8.01], DIRECT)])], &[], &mut Log::default()));
        for (index, past) in [(0, 105.01), (1, 12.01), (2, 94.99), (3, 7.99)] {
            let mut table = DIRECT;
            table[index] = past;
            eprintln!("{} at {past} against {} ps", TABLES[index], DIRECT[index]);
            let mut log = Log::default();
            // One good point beside the bad one: the worst point judges the table
            assert!(!judge(&[group("past", vec![point(DIRECT, DIRECT), point(table, DIRECT)])], &[], &mut log));
            assert!(log.report.iter().any(|line| line.contains(TABLES[index]) && line.contains("past its bound")), "{:?}", log.report);
        }
    }

    #[test]
    fn worst_in_both_orders() {
        let small = group("small", vec![point([101.0, 10.0, 100.0, 10.5], DIRECT)]);
        let large = group("large", vec![point([103.0, 10.0, 100.0, 11.5], DIRECT)]);
        for order in [[large.clone(), small.clone()], [small.clone(), large.clone()]] {
            let mut log = Log::default();
            assert!(judge(&order, &[], &mut log));
            let delay = log.report.iter().find(|line| line.contains("worst delay")).unwrap();
            let slew = log.report.iter().find(|line| line.contains("worst slew")).unwrap();
            eprintln!("{} first:\n{delay}\n{slew}", order[0].cell);
            assert!(delay.contains("large A cell_rise"), "{delay}");
            assert!(slew.contains("large A fall_transition"), "{slew}");
            assert!((log.figures[0].value - 3.0).abs() < 1e-9 && (log.figures[1].value - 15.0).abs() < 1e-9, "{:?}", log.figures);
        }
    }

    #[test]
    fn largest_over_states_in_both_orders() {
        let first = [10.0, 25.0, 30.0, 41.0];
        let second = [12.0, 20.0, 33.0, 40.0];
        for order in [vec![Ok(first), Ok(second)], vec![Ok(second), Ok(first)]] {
            assert_eq!(largest(order).unwrap(), [12.0, 25.0, 33.0, 41.0]);
        }
        assert!(largest(vec![Ok(first), Err("deck x failed".to_string())]).unwrap_err().contains("deck x"));
        assert!(largest(Vec::new()).is_err());
        assert!(largest(vec![Ok([f64::NAN, 1.0, 1.0, 1.0]), Ok(first)]).unwrap()[0].is_nan());
    }

    #[test]
    fn drawn_points_lie_between_index_values() {
        // A kit grid with two midpoints added by refinement
        let grid = Grid { slews_ps: vec![5.0, 7.5, 10.0, 20.0, 40.0, 80.0, 160.0, 240.0, 320.0], loads_ff: vec![0.36, 0.54, 0.72, 1.44, 2.88] };
        let points = draw_points(&grid, "NAND3xp33_ASAP7_75t_R A").unwrap();
        eprintln!("{points:?}");
        assert_eq!(points.len(), 3);
        for (slew, load) in &points {
            assert!(!grid.slews_ps.contains(slew) && !grid.loads_ff.contains(load), "({slew}, {load}) on an axis");
            assert!(*slew > 5.0 && *slew < 320.0 && *load > 0.36 && *load < 2.88, "({slew}, {load}) outside the grid");
        }
        assert!(points[0].0 > 240.0 && points[0].1 > 1.44, "{:?} not in the last intervals", points[0]);
        assert_eq!(draw_points(&grid, "NAND3xp33_ASAP7_75t_R A").unwrap(), points);
        assert_ne!(draw_points(&grid, "NAND3xp33_ASAP7_75t_R B").unwrap(), points);
        // Many names: never on an index value, always inside
        for index in 0..500 {
            for (slew, load) in draw_points(&grid, &format!("cell {index}")).unwrap() {
                assert!(!grid.slews_ps.contains(&slew) && !grid.loads_ff.contains(&load));
                assert!(slew > 5.0 && slew < 320.0 && load > 0.36 && load < 2.88);
            }
        }
    }

    #[test]
    fn groups_match_their_arcs() {
        let config = Config::load(None).unwrap();
        let labels = |found: Vec<ArcGroup>| found.iter().map(|group| group.state.label()).collect::<Vec<_>>();
        let nand3 = config.cell("NAND3xp33").unwrap();
        assert_eq!(labels(match_group(nand3, "A", None).unwrap()), ["B=1 C=1"]);
        let aoi = config.cell("AOI22xp5").unwrap();
        assert_eq!(labels(match_group(aoi, "A1", Some("(A2 * !B1 * !B2)")).unwrap()), ["A2=1 B1=0 B2=0"]);
        // The default group stands for every state
        assert_eq!(match_group(aoi, "A1", None).unwrap().len(), 3);
        // A when that matches no arc, and a group without when on a pin of mixed senses
        let message = format!("{:#}", match_group(aoi, "A1", Some("(A2 * B1 * B2)")).unwrap_err());
        eprintln!("{message}");
        assert!(message.contains("matches 0 arcs"), "{message}");
        let xnor = config.cell("XNOR2xp5").unwrap();
        assert!(format!("{:#}", match_group(xnor, "B", None).unwrap_err()).contains("no default group"));
        assert!(match_group(nand3, "D", None).is_err());
    }

    fn context<'a>(config: &'a Config, plan: &'a super::super::PlanSource<'a>, build: &Path, cells: &[&str]) -> CheckContext<'a> {
        CheckContext {
            config,
            flavours: vec!["R".to_string()],
            corners: vec!["tt".to_string()],
            cells: Some(cells.iter().map(|cell| cell.to_string()).collect()),
            build: build.to_path_buf(),
            workers: 2,
            root: build.to_path_buf(),
            plan,
        }
    }

    #[test]
    fn missing_written_library_fails() {
        let config = Config::load(None).unwrap();
        let build = tempfile::tempdir().unwrap();
        let plan = |_: &str, _: &str| -> Result<Plan> { bail!("no plan in this test") };
        let error = format!("{:#}", unseen(&context(&config, &plan, build.path(), &["INVx1"]), &mut Log::default()).unwrap_err());
        eprintln!("{error}");
        assert!(error.contains("ucslew_R_tt.lib"), "{error}");
    }

    /// NAND3xp33 R at tt: its kit, the arc of pin A and the sample's group.
    fn nand3_a(build: &Path) -> (FlavourKit, [Table; 4]) {
        let config = Config::load(None).unwrap();
        let entry = config.cell("NAND3xp33").unwrap();
        let kit = FlavourKit::read(&config, &[entry], "R", "tt", build).unwrap();
        let sample = Path::new(env!("CARGO_MANIFEST_DIR")).join("lib/ucslew_R_tt.lib");
        let library = TimingLibrary::read(&sample).unwrap();
        let arc = library.cell("NAND3xp33_ASAP7_75t_R").unwrap().pin("Y").unwrap().arcs_from("A").next().unwrap().clone();
        (kit, written_tables(&arc, "NAND3xp33_ASAP7_75t_R A").unwrap().0)
    }

    #[test]
    fn garbled_direct_result_fails() {
        let build = tempfile::tempdir().unwrap();
        let (kit, tables) = nand3_a(build.path());
        let (entry, prepared, _) = &kit.cells[0];
        let case = ArcCase { entry, prepared, group: match_group(entry, "A", None).unwrap().remove(0) };
        let setup = kit.setup();
        let planned = planned_point(&tables, &setup, 30.0, 4.0);
        let deck = build.path().join("run/deck.sp");
        let mut values: BTreeMap<String, f64> = case.job(&setup, &[planned], "unseen").unwrap().measures.iter()
            .map(|measure| (measure.split_whitespace().nth(1).unwrap().to_string(), 1e-12))
            .collect();
        values.remove("idd_max");
        let error = format!("{:#}", read_run(&case, &setup, &planned, &values, &deck, "h").unwrap_err());
        eprintln!("{error}");
        assert!(error.contains(&deck.display().to_string()) && error.contains("idd_max"), "{error}");
        let mut garbled = group("garbled", vec![point(DIRECT, DIRECT)]);
        garbled.points[0].direct = Err(error);
        let mut log = Log::default();
        assert!(!judge(&[garbled], &[], &mut log));
        assert!(log.report.iter().any(|line| line.contains("measure idd_max is missing")), "{:?}", log.report);
        // A problem found before the runs fails too, and so does nothing compared
        assert!(!judge(&[group("pass", vec![point(DIRECT, DIRECT)])], &["no cell INVx1".to_string()], &mut Log::default()));
        assert!(!judge(&[], &[], &mut Log::default()));
    }

    /// The hand deck's measures and its text without them, paths filled in.
    fn hand_deck(netlist: &Path, card: &Path) -> (String, Vec<String>) {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/unseen/nand3xp33_r_a_30ps_4ff.sp");
        let text = std::fs::read_to_string(&path).unwrap();
        let text = text.replace("@NETLIST@", &netlist.display().to_string()).replace("@MODEL_CARD@", &card.display().to_string());
        let measures = text.lines().filter_map(|line| line.strip_prefix(".meas ")).map(str::to_string).collect();
        let deck = text.lines().filter(|line| !line.starts_with(".meas ")).collect::<Vec<_>>().join("\n") + "\n";
        (deck, measures)
    }

    #[test]
    fn nand3_a_agrees_with_the_hand_deck() {
        let build = tempfile::tempdir().unwrap();
        let (kit, tables) = nand3_a(build.path());
        let (entry, prepared, _) = &kit.cells[0];
        assert_eq!(prepared.ports, ["VSS", "VDD", "A", "B", "C", "Y"], "the hand deck's x1 line assumes this order");
        assert_eq!((kit.corner.vdd, kit.corner.temperature), (0.7, 25.0), "the hand deck is written for 0.7 V and 25 C");
        let setup = kit.setup();

        eprintln!("the check's run: NAND3xp33 R A, B = C = 1, 30 ps, 4 fF");
        let case = ArcCase { entry, prepared, group: match_group(entry, "A", None).unwrap().remove(0) };
        let planned = planned_point(&tables, &setup, 30.0, 4.0);
        let (check, hash) = run_point(&case, &setup, &planned, &build.path().join("check")).unwrap();
        eprintln!("  step {} ps, deck {hash}: {check:?}", planned.timeline.step / 1e-12);

        eprintln!("the hand deck at 0.05 ps");
        let (deck, measures) = hand_deck(&prepared.path, &kit.kit.model_card);
        let values = run_batch(&deck, &measures, std::slice::from_ref(&kit.kit.osdi), &build.path().join("hand"), setup.point_budget).unwrap();
        let ps = |name: &str| values[name] / 1e-12;
        let hand = [
            ("delay rise", ps("y_rise_50") - ps("a_fall_50"), check.delay_ps.rise),
            ("delay fall", ps("y_fall_50") - ps("a_rise_50"), check.delay_ps.fall),
            ("slew rise", ps("y_rise_90") - ps("y_rise_10"), check.slew_ps.rise),
            ("slew fall", ps("y_fall_10") - ps("y_fall_90"), check.slew_ps.fall),
        ];
        for (figure, hand_ps, check_ps) in hand {
            let percent = 100.0 * (check_ps - hand_ps) / hand_ps;
            eprintln!("  {figure}: check {check_ps:.4} ps, hand {hand_ps:.4} ps, {percent:+.4} %");
            assert!(percent.abs() <= 0.2, "{figure}: {check_ps} ps against {hand_ps} ps");
        }
    }

    #[test]
    fn nand2_passes_on_the_sample() {
        let config = Config::load(None).unwrap();
        let build = tempfile::tempdir().unwrap();
        std::fs::create_dir_all(build.path().join("lib")).unwrap();
        let sample = Path::new(env!("CARGO_MANIFEST_DIR")).join("lib/ucslew_R_tt.lib");
        std::fs::copy(&sample, library_path(build.path(), "R", "tt")).unwrap();
        let plan = |_: &str, _: &str| -> Result<Plan> { bail!("no plan in this test") };
        let mut log = Log::default();
        eprintln!("NAND2xp33 R at tt: two groups, three points each, on the committed sample");
        let passed = unseen(&context(&config, &plan, build.path(), &["NAND2xp33"]), &mut log).unwrap();
        assert!(passed, "{}", log.report.join("\n"));
        assert_eq!(log.report.iter().filter(|line| line.starts_with("| R | tt | NAND2xp33_ASAP7_75t_R")).count(), 24);
    }
}
