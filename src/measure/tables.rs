// NLDM delay and slew tables from ngspice

use std::collections::{BTreeMap, BTreeSet};

use anyhow::{Context, Result, anyhow, bail};

use crate::config::{CellEntry, Config, Corner};
use crate::kit::header::KitLibrary;
use crate::kit::netlist::{PreparedCell, prepare_cells};
use crate::kit::{KitFiles, cell_name};
use crate::measure::characterise::Selection;
use crate::liberty::timing::{TimingLibrary, Variable};
use crate::liberty::writer::format_number;
use crate::measure::arcs::{ArcGroup, PinArcs, arcs_of_pin};
use crate::edge::{Edge, PerEdge};
use crate::kit::thresholds::Thresholds;
use crate::spice::edges::{Probe, push_unique};
use crate::spice::template::fill_template;
use crate::spice::pool::Pool;
use crate::spice::{DeckJob, Point, PointError, PointResult};

/// The deck template of every table run.
pub const TEMPLATE: &str = include_str!("../../decks/arc.sp");

/// Largest time step: this share of the faster of the input and output
/// transitions. A tenth missed the 0.05 ps comparison of `check time-step` at
/// the reference point on five of eight R cells (INVx1 fall slew 41.90 ps
/// against 41.82 ps at a 2 ps step, 0.18 %); a twentieth passed on all.
pub const STEP_SHARE: f64 = 0.05;

/// Largest time step never above this, in ps.
pub const STEP_CEILING_PS: f64 = 8.0;

/// Largest time step never below this, in ps.
pub const STEP_FLOOR_PS: f64 = 0.5;

/// Settle test: the output within this share of the supply of its rail.
pub const SETTLE_OUTPUT: f64 = 0.01;

/// Settle test: the supply current within this share of its peak.
pub const SETTLE_CURRENT: f64 = 0.01;

/// Refinement bound between points: half the arc bound (5 % or 2 ps).
pub const REFINE_SHARE: f64 = 0.025;
pub const REFINE_PS: f64 = 1.0;

/// Refinement rounds at most; each round may halve an interval again.
pub const REFINE_ROUNDS: usize = 3;

/// A point whose step is over the rule for the transitions it measured by
/// more than this factor is run again at the rule's step.
pub const STEP_AGAIN: f64 = 1.1;

/// Time before the rising ramp, in ps.
const LEAD_PS: f64 = 10.0;

/// Settle window after a ramp: this many expected output transitions plus a margin.
const SETTLE_TRANSITIONS: f64 = 4.0;
const SETTLE_MARGIN_PS: f64 = 20.0;

/// Time between a settle mark and the next edge, in ps.
const MARK_GAP_PS: f64 = 2.0;

const PICO: f64 = 1e-12;
const FEMTO: f64 = 1e-15;

/// The largest time step for an input slew and the faster expected output
/// transition: a twentieth of the faster, never over 8 ps and never under 0.5 ps.
pub fn time_step_ps(slew_ps: f64, output_ps: f64) -> f64 {
    (STEP_SHARE * slew_ps.min(output_ps)).clamp(STEP_FLOOR_PS, STEP_CEILING_PS)
}

/// Input slews and loads of a table, in ps and fF.
#[derive(Debug, Clone, PartialEq)]
pub struct Grid {
    pub slews_ps: Vec<f64>,
    pub loads_ff: Vec<f64>,
}

impl Grid {
    /// Checks both axes are positive and strictly increasing.
    pub fn check(&self) -> Result<()> {
        for (name, axis) in [("slew", &self.slews_ps), ("load", &self.loads_ff)] {
            if axis.len() < 2 {
                bail!("the {name} axis {axis:?} has under two points");
            }
            if axis.iter().any(|value| !(*value > 0.0 && value.is_finite())) {
                bail!("the {name} axis {axis:?} holds a value that is not positive");
            }
            if axis.windows(2).any(|pair| pair[1] <= pair[0]) {
                bail!("the {name} axis {axis:?} does not increase");
            }
        }
        Ok(())
    }
}

/// The kit's grid of the tables from `pin` to `output` of a cell; only the
/// axes are read. Tables of the pin with other grids fail, naming the cell.
pub fn kit_grid(libraries: &[TimingLibrary], cell: &str, pin: &str, output: &str) -> Result<Grid> {
    let library = libraries
        .iter()
        .find(|library| library.cells.contains_key(cell))
        .ok_or_else(|| anyhow!("no kit Liberty file holds {cell}"))?;
    let origin = &library.origin;
    let output_pin = library.cell(cell)?.pin(output)?;
    let mut grid: Option<Grid> = None;
    for arc in output_pin.arcs_from(pin) {
        for table in [&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition].into_iter().flatten()
        {
            let axis = |variable: Variable| {
                table
                    .axes
                    .iter()
                    .find(|(name, _)| *name == variable)
                    .map(|(_, values)| values.clone())
                    .ok_or_else(|| anyhow!("{origin}:{}: {cell} table from {pin} has no {} axis", table.line, variable.name()))
            };
            let found = Grid { slews_ps: axis(Variable::InputNetTransition)?, loads_ff: axis(Variable::TotalOutputNetCapacitance)? };
            match &grid {
                None => grid = Some(found),
                Some(seen) if *seen != found => bail!("{origin}:{}: {cell} tables from {pin} have different grids", table.line),
                Some(_) => {}
            }
        }
    }
    let grid = grid.ok_or_else(|| anyhow!("{origin}: {cell} has no table from {pin} to {output}"))?;
    grid.check().with_context(|| format!("{origin}: {cell} grid from {pin}"))?;
    Ok(grid)
}

/// Times of one table point, in seconds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ArcTimeline {
    pub rise_start: f64,
    pub rise_end: f64,
    pub fall_start: f64,
    pub fall_end: f64,
    pub check_first: f64,
    pub check_last: f64,
    pub step: f64,
    pub stop: f64,
}

impl ArcTimeline {
    /// Lays out both edges of a point: the input ramps of `slew_ps`, each
    /// followed by a settle window sized from the slower expected output
    /// transition, and the step from the faster.
    pub fn new(thresholds: &Thresholds, slew_ps: f64, faster_ps: f64, slower_ps: f64) -> ArcTimeline {
        let settle = (SETTLE_TRANSITIONS * slower_ps + SETTLE_MARGIN_PS) * PICO;
        let rise_start = LEAD_PS * PICO;
        let rise_end = rise_start + thresholds.ramp_time(Edge::Rise, slew_ps) * PICO;
        let check_first = rise_end + settle;
        let fall_start = check_first + MARK_GAP_PS * PICO;
        let fall_end = fall_start + thresholds.ramp_time(Edge::Fall, slew_ps) * PICO;
        let check_last = fall_end + settle;
        ArcTimeline {
            rise_start,
            rise_end,
            fall_start,
            fall_end,
            check_first,
            check_last,
            step: time_step_ps(slew_ps, faster_ps) * PICO,
            stop: check_last + MARK_GAP_PS * PICO,
        }
    }

    /// The window of the output edge that follows an input edge.
    fn window(&self, input: Edge) -> (f64, f64) {
        match input {
            Edge::Rise => (self.rise_start, self.check_first),
            Edge::Fall => (self.fall_start, self.check_last),
        }
    }
}

/// The parameters of the deck, in the order of a point's values.
const PARAMETERS: [&str; 9] =
    ["rise_start", "rise_end", "fall_start", "fall_end", "check_first", "check_last", "load", "step", "stop"];

/// One planned point: where it sits and how it is run.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PlannedPoint {
    pub slew_ps: f64,
    pub load_ff: f64,
    pub timeline: ArcTimeline,
}

impl PlannedPoint {
    pub fn label(&self) -> String {
        format!("slew={}ps load={}fF step={}ps", self.slew_ps, self.load_ff, self.timeline.step / PICO)
    }

    fn values(&self) -> Vec<f64> {
        let timeline = &self.timeline;
        vec![
            timeline.rise_start,
            timeline.rise_end,
            timeline.fall_start,
            timeline.fall_end,
            timeline.check_first,
            timeline.check_last,
            self.load_ff * FEMTO,
            timeline.step,
            timeline.stop,
        ]
    }
}

/// Everything a table deck needs besides the arc.
pub struct ArcSetup<'a> {
    pub corner: &'a Corner,
    pub kit: &'a KitFiles,
    pub thresholds: &'a Thresholds,
    pub point_budget: usize,
}

/// One arc: a cell's pin with one sensitising state of the other inputs.
#[derive(Debug, Clone)]
pub struct ArcCase<'a> {
    pub entry: &'a CellEntry,
    pub prepared: &'a PreparedCell,
    pub group: ArcGroup,
}

/// Node name of a port.
fn net(port: &str) -> String {
    port.to_ascii_lowercase()
}

impl ArcCase<'_> {
    /// Job name: cell, pin and side state.
    pub fn name(&self) -> String {
        format!("{}/{}/{}", self.prepared.name, self.group.pin, self.group.state.label().replace(' ', ","))
    }

    /// The output edge that follows an input edge: the same edge where the
    /// output is high with the pin high.
    pub fn output_edge(&self, input: Edge) -> Edge {
        if self.group.state.output_high_pin { input } else { input.opposite() }
    }

    /// The input edge that makes an output edge.
    pub fn input_edge(&self, output: Edge) -> Edge {
        if self.group.state.output_high_pin { output } else { output.opposite() }
    }

    fn probes(&self) -> [(Probe, Probe); 2] {
        let pin = net(&self.group.pin);
        let output = net(&self.entry.output);
        Edge::BOTH.map(|input| {
            let output_edge = self.output_edge(input);
            (
                Probe { name: format!("in_{}", input.name()), node: pin.clone(), edge: input, after: 0.0 },
                Probe { name: format!("out_{}", output_edge.name()), node: output.clone(), edge: output_edge, after: 0.0 },
            )
        })
    }

    /// The measures of every point: crossings of both edges, the settle
    /// levels at the two marks and the supply current's extremes.
    fn measures(&self, thresholds: &Thresholds, vdd: f64) -> Vec<String> {
        let mut measures = Vec::new();
        for (input, output) in self.probes() {
            push_unique(&mut measures, input.input_measures(thresholds, vdd));
            push_unique(&mut measures, output.output_measures(thresholds, vdd));
        }
        let output = net(&self.entry.output);
        measures.extend([
            format!("tran vout_first find v({output}) when v(mark)=0.5 rise=1"),
            format!("tran vout_last find v({output}) when v(mark)=0.5 fall=1"),
            "tran idd_first find i(vvdd) when v(mark)=0.5 rise=1".to_string(),
            "tran idd_last find i(vvdd) when v(mark)=0.5 fall=1".to_string(),
            "tran idd_max max i(vvdd)".to_string(),
            "tran idd_min min i(vvdd)".to_string(),
        ]);
        measures
    }

    /// The job of a set of points of this arc.
    pub fn job(&self, setup: &ArcSetup, points: &[PlannedPoint], purpose: &str) -> Result<DeckJob> {
        let (entry, prepared) = (self.entry, self.prepared);
        for port in entry.inputs.iter().chain([&entry.output]) {
            if !prepared.ports.contains(port) {
                bail!("cell {} has no port {port} in {}", prepared.name, prepared.path.display());
            }
        }
        if points.is_empty() {
            bail!("{}: no points to run", self.name());
        }
        let vdd = setup.corner.vdd;

        // Fill the template
        let side_sources = self
            .group
            .state
            .side
            .iter()
            .map(|(input, high)| format!("vside_{} {} 0 {}", net(input), net(input), if *high { "{vdd}" } else { "0" }))
            .collect::<Vec<_>>()
            .join("\n");
        let instance =
            format!("x1 {} {}", prepared.ports.iter().map(|port| net(port)).collect::<Vec<_>>().join(" "), prepared.name);
        let fields = [
            ("cell", prepared.name.clone()),
            ("pin", self.group.pin.clone()),
            ("state", self.group.state.label()),
            ("netlist", prepared.path.display().to_string()),
            ("model_card", setup.kit.model_card.display().to_string()),
            ("vdd", format!("{vdd}")),
            ("temperature", format!("{}", setup.corner.temperature)),
            ("pin_net", net(&self.group.pin)),
            ("side_sources", side_sources),
            ("instance", instance),
            ("output_net", net(&entry.output)),
        ];
        let text = fill_template(TEMPLATE, &fields)?;
        let job = DeckJob {
            name: format!("{}/{purpose}", self.name()),
            text,
            parameters: PARAMETERS.iter().map(|name| name.to_string()).collect(),
            points: points.iter().map(|point| Point { label: point.label(), values: point.values() }).collect(),
            measures: self.measures(setup.thresholds, vdd),
            includes: vec![prepared.path.clone(), setup.kit.model_card.clone(), setup.kit.osdi.clone()],
            point_budget: setup.point_budget,
            point_cost: prepared.transistors,
        };
        job.check()?;
        Ok(job)
    }

    /// Delay and slew of both output edges from a point's measures, in ps.
    /// A missing crossing, an edge outside its window or an output or supply
    /// that has not settled at a mark fails.
    pub fn read(&self, values: &BTreeMap<String, f64>, point: &PlannedPoint, thresholds: &Thresholds, vdd: f64) -> Result<ArcFigures> {
        let timeline = &point.timeline;
        let measure = |name: &str| crate::spice::measure(values, name);

        // Settle test at both marks
        let peak = measure("idd_max")?.abs().max(measure("idd_min")?.abs());
        for (mark, input) in [("first", Edge::Rise), ("last", Edge::Fall)] {
            let level = if (input == Edge::Rise) == self.group.state.output_high_pin { vdd } else { 0.0 };
            let output = measure(&format!("vout_{mark}"))?;
            if (output - level).abs() > SETTLE_OUTPUT * vdd {
                bail!("output {} at {output:.4} V before the {mark} mark's edge, not within 1 % of {level} V: not settled", self.entry.output);
            }
            let current = measure(&format!("idd_{mark}"))?;
            if current.abs() > SETTLE_CURRENT * peak {
                bail!("supply current {current:e} A at the {mark} mark, over 1 % of its peak {peak:e} A: not settled");
            }
        }

        // Delay and slew per output edge, each inside its window
        let mut delay = PerEdge { rise: 0.0, fall: 0.0 };
        let mut slew = PerEdge { rise: 0.0, fall: 0.0 };
        for (input, output) in self.probes() {
            let (start, end) = timeline.window(input.edge);
            let began = input.input_crossing(values, thresholds)?;
            let figures = output.output_figures(values, thresholds)?;
            if began < start || figures.crossing < start || figures.crossing + figures.slew_10_90 > end {
                bail!(
                    "output {} edge at {:e} s falls outside its window {start:e} to {end:e} s",
                    output.edge,
                    figures.crossing
                );
            }
            delay.set(output.edge, (figures.crossing - began) / PICO);
            slew.set(output.edge, figures.slew / PICO);
        }
        Ok(ArcFigures { delay_ps: delay, slew_ps: slew })
    }
}

/// Delay and slew of both output edges of one point, in ps.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ArcFigures {
    pub delay_ps: PerEdge<f64>,
    pub slew_ps: PerEdge<f64>,
}

/// One measured point with the run behind it.
#[derive(Debug, Clone, PartialEq)]
pub struct MeasuredPoint {
    pub figures: ArcFigures,
    pub step_ps: f64,
    pub hash: String,
}

/// Bilinear interpolation in a table over (x, y), with linear extrapolation
/// from the end intervals. `values[i][j]` belongs to `xs[i]`, `ys[j]`.
pub fn bilinear(xs: &[f64], ys: &[f64], values: &[Vec<f64>], x: f64, y: f64) -> f64 {
    let interval = |axis: &[f64], at: f64| -> (usize, f64) {
        let last = axis.len() - 2;
        let index = axis.windows(2).position(|pair| at <= pair[1]).unwrap_or(last).min(last);
        (index, (at - axis[index]) / (axis[index + 1] - axis[index]))
    };
    let (i, u) = interval(xs, x);
    let (j, v) = interval(ys, y);
    let low = values[i][j] + v * (values[i][j + 1] - values[i][j]);
    let high = values[i + 1][j] + v * (values[i + 1][j + 1] - values[i + 1][j]);
    low + u * (high - low)
}

/// Intervals of one axis that need a midpoint: where the second difference
/// of `values` says that linear interpolation between the interval's ends
/// would be off at its middle by more than 2.5 % of the value or 1 ps,
/// whichever is larger.
pub fn intervals_to_split(axis: &[f64], values: &[f64]) -> Vec<usize> {
    let count = axis.len();
    // Second derivative estimated on each inner point's triple
    let curvature = |k: usize| -> f64 {
        let left = (values[k] - values[k - 1]) / (axis[k] - axis[k - 1]);
        let right = (values[k + 1] - values[k]) / (axis[k + 1] - axis[k]);
        2.0 * (right - left) / (axis[k + 1] - axis[k - 1])
    };
    let mut split = Vec::new();
    for interval in 0..count.saturating_sub(1) {
        let mut largest: f64 = 0.0;
        for k in [interval, interval + 1] {
            if k >= 1 && k + 1 < count {
                largest = largest.max(curvature(k).abs());
            }
        }
        let width = axis[interval + 1] - axis[interval];
        let error = largest * width * width / 8.0;
        let middle = 0.5 * (values[interval] + values[interval + 1]);
        if error > (REFINE_SHARE * middle.abs()).max(REFINE_PS) {
            split.push(interval);
        }
    }
    split
}

/// Midpoints to add to a grid so that every table in `tables` (each over
/// the grid, `[slew][load]`) interpolates within the refinement bound.
pub fn refine(grid: &Grid, tables: &[&Vec<Vec<f64>>]) -> (Vec<f64>, Vec<f64>) {
    let mut slews: BTreeSet<usize> = BTreeSet::new();
    let mut loads: BTreeSet<usize> = BTreeSet::new();
    for table in tables {
        // Along the slew axis at each load, then along the load axis at each slew
        for load in 0..grid.loads_ff.len() {
            let column: Vec<f64> = table.iter().map(|row| row[load]).collect();
            slews.extend(intervals_to_split(&grid.slews_ps, &column));
        }
        for row in table.iter() {
            loads.extend(intervals_to_split(&grid.loads_ff, row));
        }
    }
    let middle = |axis: &[f64], interval: &usize| 0.5 * (axis[*interval] + axis[*interval + 1]);
    (
        slews.iter().map(|interval| middle(&grid.slews_ps, interval)).collect(),
        loads.iter().map(|interval| middle(&grid.loads_ff, interval)).collect(),
    )
}

/// A grid with points added, sorted.
fn merged(axis: &[f64], added: &[f64]) -> Vec<f64> {
    let mut values: Vec<f64> = axis.iter().chain(added).copied().collect();
    values.sort_by(f64::total_cmp);
    values.dedup();
    values
}

/// The measured tables of one arc.
#[derive(Debug, Clone, PartialEq)]
pub struct ArcTable {
    pub name: String,
    pub group: ArcGroup,
    pub grid: Grid,
    /// Per output edge, `[slew][load]`, in ps.
    pub delay_ps: PerEdge<Vec<Vec<f64>>>,
    pub slew_ps: PerEdge<Vec<Vec<f64>>>,
    pub steps_ps: Vec<Vec<f64>>,
    pub hashes: Vec<Vec<String>>,
    /// Slews and loads added to the kit's grid by refinement.
    pub added_slews_ps: Vec<f64>,
    pub added_loads_ff: Vec<f64>,
}

impl ArcTable {
    /// Builds the tables over a grid from measured points keyed by (slew, load).
    fn from_points(arc: &ArcCase, grid: &Grid, kit: &Grid, points: &BTreeMap<(u64, u64), MeasuredPoint>) -> Result<ArcTable> {
        let name = &arc.name();
        let shape = || vec![vec![0.0; grid.loads_ff.len()]; grid.slews_ps.len()];
        let mut table = ArcTable {
            name: name.to_string(),
            group: arc.group.clone(),
            grid: grid.clone(),
            delay_ps: PerEdge { rise: shape(), fall: shape() },
            slew_ps: PerEdge { rise: shape(), fall: shape() },
            steps_ps: shape(),
            hashes: vec![vec![String::new(); grid.loads_ff.len()]; grid.slews_ps.len()],
            added_slews_ps: grid.slews_ps.iter().filter(|value| !kit.slews_ps.contains(value)).copied().collect(),
            added_loads_ff: grid.loads_ff.iter().filter(|value| !kit.loads_ff.contains(value)).copied().collect(),
        };
        for (i, slew) in grid.slews_ps.iter().enumerate() {
            for (j, load) in grid.loads_ff.iter().enumerate() {
                let point = points
                    .get(&key(*slew, *load))
                    .ok_or_else(|| anyhow!("{name}: no measured point at {slew} ps and {load} fF"))?;
                for edge in Edge::BOTH {
                    table.delay_ps.set_at(edge, i, j, point.figures.delay_ps.get(edge));
                    table.slew_ps.set_at(edge, i, j, point.figures.slew_ps.get(edge));
                }
                table.steps_ps[i][j] = point.step_ps;
                table.hashes[i][j] = point.hash.clone();
            }
        }
        Ok(table)
    }

    /// The four tables, for refinement.
    fn all(&self) -> [&Vec<Vec<f64>>; 4] {
        [&self.delay_ps.rise, &self.delay_ps.fall, &self.slew_ps.rise, &self.slew_ps.fall]
    }
}

trait SetAt {
    fn set_at(&mut self, edge: Edge, i: usize, j: usize, value: f64);
}

impl SetAt for PerEdge<Vec<Vec<f64>>> {
    fn set_at(&mut self, edge: Edge, i: usize, j: usize, value: f64) {
        match edge {
            Edge::Rise => self.rise[i][j] = value,
            Edge::Fall => self.fall[i][j] = value,
        }
    }
}

/// A point's key: its slew and load, exactly.
pub fn key(slew_ps: f64, load_ff: f64) -> (u64, u64) {
    (slew_ps.to_bits(), load_ff.to_bits())
}

/// The arcs of one pin, which share a grid.
pub struct PinCases<'a> {
    pub setup: &'a ArcSetup<'a>,
    pub cases: Vec<ArcCase<'a>>,
    pub kit_grid: Grid,
}

/// The result of one pin: its tables, or why it failed.
pub type PinTables = std::result::Result<Vec<ArcTable>, String>;

/// Measures every pin's tables through the pool: the grid's four corners
/// first, as the estimate that sets windows and steps, then every grid point,
/// then the midpoints that refinement adds, in at most three rounds. A point
/// whose step was over the rule for the transitions it measured by more than
/// 10 % is run again at the rule's step. A failed point is run once more,
/// alone, and the run prints that it was; a second failure fails its pin,
/// naming the deck. Two points of about 50 000 in this project's runs ended
/// their transient early with no error in a pool session, while the same
/// deck ran to its end in `ngspice -b` and in later runs.
pub fn measure_tables(pool: &Pool, pins: &[PinCases]) -> Vec<PinTables> {
    let started = std::time::Instant::now();
    let cpu_before = crate::spice::bench::process_cpu_seconds();
    let submitted = std::cell::Cell::new(0usize);
    let mut failed: Vec<Option<String>> = vec![None; pins.len()];
    let mut measured: Vec<Vec<BTreeMap<(u64, u64), MeasuredPoint>>> =
        pins.iter().map(|pin| vec![BTreeMap::new(); pin.cases.len()]).collect();
    let mut grids: Vec<Grid> = pins.iter().map(|pin| pin.kit_grid.clone()).collect();

    // Run a round of points per arc and keep what was measured
    let run_round = |plans: Vec<(usize, usize, Vec<PlannedPoint>)>,
                         purpose: &str,
                         failed: &mut Vec<Option<String>>,
                         measured: &mut Vec<Vec<BTreeMap<(u64, u64), MeasuredPoint>>>| {
        let mut jobs = Vec::new();
        let mut owners = Vec::new();
        for (pin, case, points) in plans {
            if failed[pin].is_some() || points.is_empty() {
                continue;
            }
            match pins[pin].cases[case].job(pins[pin].setup, &points, purpose) {
                Ok(job) => {
                    jobs.push(job);
                    owners.push((pin, case, points));
                }
                Err(error) => failed[pin] = Some(format!("{}: {error:#}", pins[pin].cases[case].name())),
            }
        }
        let count: usize = owners.iter().map(|(_, _, points)| points.len()).sum();
        submitted.set(submitted.get() + count);
        eprintln!("tables: {purpose}: {} jobs, {count} points", jobs.len());
        let results = pool.run(&jobs);
        let mut again = Vec::new();
        for ((pin, case, points), results) in owners.into_iter().zip(results) {
            let arc = &pins[pin].cases[case];
            for (point, result) in points.iter().zip(results) {
                match measured_point(arc, pins[pin].setup, point, result) {
                    Ok(point_found) => {
                        measured[pin][case].insert(key(point.slew_ps, point.load_ff), point_found);
                    }
                    Err(reason) => again.push((pin, case, *point, reason)),
                }
            }
        }

        // Run each failed point once more, alone, from a fresh load of its deck
        if again.is_empty() {
            return;
        }
        let mut jobs = Vec::new();
        let mut owners = Vec::new();
        for (pin, case, point, reason) in again {
            match pins[pin].cases[case].job(pins[pin].setup, &[point], &format!("{purpose}, run again")) {
                Ok(job) => {
                    jobs.push(job);
                    owners.push((pin, case, point, reason));
                }
                Err(error) => {
                    failed[pin].get_or_insert(format!("{reason}; cannot run it again: {error:#}"));
                }
            }
        }
        eprintln!("tables: {purpose}: {} failed points run once more", jobs.len());
        submitted.set(submitted.get() + jobs.len());
        for ((pin, case, point, reason), mut results) in owners.into_iter().zip(pool.run(&jobs)) {
            let arc = &pins[pin].cases[case];
            match measured_point(arc, pins[pin].setup, &point, results.remove(0)) {
                Ok(point_found) => {
                    eprintln!("tables: {} at {} failed and passed when run again; the first run: {reason}", arc.name(), point.label());
                    measured[pin][case].insert(key(point.slew_ps, point.load_ff), point_found);
                }
                Err(second) => {
                    failed[pin].get_or_insert(format!("{reason}; run again: {second}"));
                }
            }
        }
    };

    // Estimate from the grid's corners at a step set by the input slew alone
    let mut plans = Vec::new();
    for (pin_index, pin) in pins.iter().enumerate() {
        let corners = estimate_points(&pin.kit_grid, pin.setup.thresholds);
        for case in 0..pin.cases.len() {
            plans.push((pin_index, case, corners.clone()));
        }
    }
    run_round(plans, "estimate", &mut failed, &mut measured);

    // Every grid point, then the refinement rounds
    for round in 0..=REFINE_ROUNDS {
        let mut plans = Vec::new();
        for (pin_index, pin) in pins.iter().enumerate() {
            if failed[pin_index].is_some() {
                continue;
            }
            for case in 0..pin.cases.len() {
                let known = &measured[pin_index][case];
                let points = grid_points(known, &pin.kit_grid, &grids[pin_index], pin.setup.thresholds, round > 0);
                plans.push((pin_index, case, points));
            }
        }
        let purpose = if round == 0 { "grid".to_string() } else { format!("refinement {round}") };
        run_round(plans, &purpose, &mut failed, &mut measured);

        // Run again any point whose step passed the rule for what it measured
        let mut plans = Vec::new();
        for (pin_index, pin) in pins.iter().enumerate() {
            if failed[pin_index].is_some() {
                continue;
            }
            let thresholds = pin.setup.thresholds;
            for case in 0..pin.cases.len() {
                let points: Vec<PlannedPoint> = measured[pin_index][case]
                    .values()
                    .zip(measured[pin_index][case].keys())
                    .filter_map(|(point, (slew_bits, load_bits))| {
                        let slew = f64::from_bits(*slew_bits);
                        let faster = faster_output(&point.figures);
                        let rule = time_step_ps(slew, faster);
                        (point.step_ps > STEP_AGAIN * rule).then(|| PlannedPoint {
                            slew_ps: slew,
                            load_ff: f64::from_bits(*load_bits),
                            timeline: ArcTimeline::new(thresholds, slew, faster, slower_output(&point.figures)),
                        })
                    })
                    .collect();
                plans.push((pin_index, case, points));
            }
        }
        run_round(plans, &format!("{purpose}, step again"), &mut failed, &mut measured);
        if round == REFINE_ROUNDS {
            break;
        }

        // Add midpoints where any table of the pin needs them
        let mut grew = false;
        for (pin_index, pin) in pins.iter().enumerate() {
            if failed[pin_index].is_some() {
                continue;
            }
            let grid = grids[pin_index].clone();
            let mut tables = Vec::new();
            for case in 0..pin.cases.len() {
                match ArcTable::from_points(&pin.cases[case], &grid, &pin.kit_grid, &measured[pin_index][case]) {
                    Ok(table) => tables.push(table),
                    Err(error) => failed[pin_index] = Some(format!("{error:#}")),
                }
            }
            let all: Vec<&Vec<Vec<f64>>> = tables.iter().flat_map(ArcTable::all).collect();
            let (slews, loads) = refine(&grid, &all);
            if !slews.is_empty() || !loads.is_empty() {
                grew = true;
                grids[pin_index] =
                    Grid { slews_ps: merged(&grid.slews_ps, &slews), loads_ff: merged(&grid.loads_ff, &loads) };
            }
        }
        if !grew {
            break;
        }
    }

    // Report the cost; cached points count but cost almost nothing
    let points = submitted.get();
    let cpu = crate::spice::bench::process_cpu_seconds() - cpu_before;
    eprintln!(
        "tables: {points} points in {:.1} s wall and {cpu:.1} s of CPU ({:.3} s per point, cached points included)",
        started.elapsed().as_secs_f64(),
        cpu / points.max(1) as f64
    );

    // Assemble each pin's tables
    pins.iter()
        .enumerate()
        .map(|(pin_index, pin)| {
            if let Some(reason) = &failed[pin_index] {
                return Err(reason.clone());
            }
            pin.cases
                .iter()
                .enumerate()
                .map(|(case, arc)| {
                    ArcTable::from_points(arc, &grids[pin_index], &pin.kit_grid, &measured[pin_index][case])
                        .map_err(|error| format!("{error:#}"))
                })
                .collect()
        })
        .collect()
}

/// The estimate points of a pin: the grid's four corners, each with a step
/// from the input slew alone and a generous window.
pub fn estimate_points(grid: &Grid, thresholds: &Thresholds) -> Vec<PlannedPoint> {
    [grid.slews_ps[0], *grid.slews_ps.last().unwrap()]
        .into_iter()
        .flat_map(|slew| {
            [grid.loads_ff[0], *grid.loads_ff.last().unwrap()].map(|load| {
                // Step from the input slew alone: a step past a fast ramp's tenth
                // made L and SL runs stop on "Timestep too small"
                let generous = estimate_window_ps(grid, slew, load);
                PlannedPoint { slew_ps: slew, load_ff: load, timeline: ArcTimeline::new(thresholds, slew, generous, generous) }
            })
        })
        .collect()
}

/// The points of `grid`, each with the window and step of the output
/// transitions expected from the points in `known`; with `skip_known`,
/// points already in `known` are left out.
pub fn grid_points(
    known: &BTreeMap<(u64, u64), MeasuredPoint>,
    kit: &Grid,
    grid: &Grid,
    thresholds: &Thresholds,
    skip_known: bool,
) -> Vec<PlannedPoint> {
    let mut points = Vec::new();
    for slew in &grid.slews_ps {
        for load in &grid.loads_ff {
            if skip_known && known.contains_key(&key(*slew, *load)) {
                continue;
            }
            let (faster, slower) = expected(known, kit, grid, *slew, *load);
            points.push(PlannedPoint { slew_ps: *slew, load_ff: *load, timeline: ArcTimeline::new(thresholds, *slew, faster, slower) });
        }
    }
    points
}

/// A point's figures from its pool result, or why it failed, naming the
/// arc, the point and the deck.
pub fn measured_point(
    arc: &ArcCase,
    setup: &ArcSetup,
    point: &PlannedPoint,
    result: std::result::Result<PointResult, PointError>,
) -> std::result::Result<MeasuredPoint, String> {
    let found = result.map_err(|error| error.to_string())?;
    arc.read(&found.values, point, setup.thresholds, setup.corner.vdd)
        .map(|figures| MeasuredPoint { figures, step_ps: point.timeline.step / PICO, hash: found.hash.clone() })
        .map_err(|error| format!("{} at {} (deck {}): {error:#}", arc.name(), point.label(), found.hash))
}

/// A generous output transition for the estimate runs, in ps. The kit sizes
/// each template's loads to the cell's drive, so the slowest output edge of
/// a catalogue cell at its largest load is under 1 ns plus the slew; the
/// settle test fails a run whose window was still too short.
pub fn estimate_window_ps(grid: &Grid, slew_ps: f64, load_ff: f64) -> f64 {
    let largest = *grid.loads_ff.last().expect("a checked grid has loads");
    slew_ps + 1000.0 * load_ff / largest + 20.0
}

fn faster_output(figures: &ArcFigures) -> f64 {
    figures.slew_ps.rise.min(figures.slew_ps.fall)
}

fn slower_output(figures: &ArcFigures) -> f64 {
    figures.slew_ps.rise.max(figures.slew_ps.fall)
}

/// Expected output transitions at a point (faster, slower), in ps: bilinear
/// over the points measured so far where they cover the grid, else over the
/// estimate's four corners.
fn expected(known: &BTreeMap<(u64, u64), MeasuredPoint>, kit: &Grid, grid: &Grid, slew: f64, load: f64) -> (f64, f64) {
    let lookup = |axis_x: &[f64], axis_y: &[f64]| -> Option<(f64, f64)> {
        let mut faster = Vec::new();
        let mut slower = Vec::new();
        for x in axis_x {
            let mut faster_row = Vec::new();
            let mut slower_row = Vec::new();
            for y in axis_y {
                let point = known.get(&key(*x, *y))?;
                faster_row.push(faster_output(&point.figures));
                slower_row.push(slower_output(&point.figures));
            }
            faster.push(faster_row);
            slower.push(slower_row);
        }
        Some((bilinear(axis_x, axis_y, &faster, slew, load), bilinear(axis_x, axis_y, &slower, slew, load)))
    };
    // Measured grid points around the point, where all are known
    let around = |axis: &[f64], at: f64| -> Vec<f64> {
        let measured: Vec<f64> = axis.iter().copied().filter(|value| *value != at).collect();
        let index = measured.iter().position(|value| *value > at).unwrap_or(measured.len() - 1).max(1);
        vec![measured[index - 1], measured[index]]
    };
    let found = lookup(&around(&grid.slews_ps, slew), &around(&grid.loads_ff, load));
    let (faster, slower) = found.or_else(|| {
        let corners = |axis: &[f64]| vec![axis[0], *axis.last().unwrap()];
        lookup(&corners(&kit.slews_ps), &corners(&kit.loads_ff))
    })
    .unwrap_or((slew, estimate_window_ps(kit, slew, load)));
    // Interpolation may undershoot near a fast corner
    (faster.max(0.1 * slew).max(1.0), slower.max(faster).max(1.0))
}

/// The tables of one cell at one flavour and corner, or why it failed.
#[derive(Debug, Clone)]
pub struct CellTables {
    pub flavour: String,
    pub corner: String,
    /// Kit name.
    pub cell: String,
    /// Per input pin in catalogue order: its arcs, and one table per arc in their order.
    pub pins: std::result::Result<Vec<(PinArcs, Vec<ArcTable>)>, String>,
}

/// What one flavour and corner needs to plan its runs.
pub struct FlavourKit {
    pub flavour: String,
    pub corner: Corner,
    pub kit: KitFiles,
    pub thresholds: Thresholds,
    pub point_budget: usize,
    /// Per cell: its entry, its prepared netlist and each input pin's kit grid.
    pub cells: Vec<(CellEntry, PreparedCell, Vec<(String, Grid)>)>,
}

impl FlavourKit {
    /// Reads one flavour's kit at one corner for `entries`: thresholds and
    /// grids from the kit Liberty, netlists prepared under `build`/kit.
    pub fn read(config: &Config, entries: &[&CellEntry], flavour_name: &str, corner_name: &str, build: &std::path::Path) -> Result<FlavourKit> {
        let flavour = config.flavour(flavour_name)?;
        let corner = config.corner(corner_name)?;
        let kit = KitFiles::locate(config, flavour, corner)?;
        let names: Vec<String> = entries.iter().map(|entry| cell_name(&entry.name, flavour)).collect();
        let kit_library = KitLibrary::load(&config.kit.liberty, &flavour.vt, &corner.process, &names)
            .with_context(|| format!("kit Liberty of flavour {flavour_name} at {corner_name}"))?;
        let thresholds = Thresholds::from_header(&kit_library.header)?;
        let grids = kit_grids(&kit_library, entries, &names)?;
        let folder = build.join("kit").join(flavour_name);
        let prepared = prepare_cells(&kit.netlist, &names, &folder)?;
        let cells = entries
            .iter()
            .zip(prepared)
            .zip(grids)
            .map(|((entry, prepared), grids)| ((*entry).clone(), prepared, grids))
            .collect();
        Ok(FlavourKit {
            flavour: flavour_name.to_string(),
            corner: corner.clone(),
            kit,
            thresholds,
            point_budget: config.capacitance.point_budget,
            cells,
        })
    }

    /// The setup of this kit's decks.
    pub fn setup(&self) -> ArcSetup<'_> {
        ArcSetup { corner: &self.corner, kit: &self.kit, thresholds: &self.thresholds, point_budget: self.point_budget }
    }
}

/// Each input pin's grid in the kit's Liberty, per entry in order; `names`
/// are the entries' cell names in the flavour.
pub fn kit_grids(kit_library: &KitLibrary, entries: &[&CellEntry], names: &[String]) -> Result<Vec<Vec<(String, Grid)>>> {
    let mut files: Vec<&std::path::Path> = kit_library.cells.iter().map(|cell| cell.source.as_path()).collect();
    files.sort();
    files.dedup();
    let libraries = files.into_iter().map(TimingLibrary::read).collect::<Result<Vec<_>>>()?;
    entries
        .iter()
        .zip(names)
        .map(|(entry, name)| {
            entry.inputs.iter().map(|pin| Ok((pin.clone(), kit_grid(&libraries, name, pin, &entry.output)?))).collect()
        })
        .collect()
}

/// Measures the tables of every selected cell, flavour and corner in one
/// pool. Grids start from the kit's templates; no kit value is read.
pub fn measure(config: &Config, selection: &Selection, pool: &Pool) -> Result<Vec<CellTables>> {
    // Read each flavour's kit: prepared cells, thresholds and grids
    let entries = selection.entries(config)?;
    let mut kits = Vec::new();
    for corner_name in &selection.corners {
        for flavour_name in &selection.flavours {
            kits.push(FlavourKit::read(config, &entries, flavour_name, corner_name, &selection.build)?);
        }
    }
    let setups: Vec<ArcSetup> = kits.iter().map(FlavourKit::setup).collect();

    // List every pin's arcs
    let mut pins = Vec::new();
    let mut owners = Vec::new();
    for (kit, setup) in kits.iter().zip(&setups) {
        for (cell, (entry, prepared, grids)) in kit.cells.iter().enumerate() {
            for (pin, grid) in grids {
                let arcs = arcs_of_pin(entry, pin)?;
                let cases: Vec<ArcCase> =
                    arcs.groups.iter().map(|group| ArcCase { entry, prepared, group: group.clone() }).collect();
                pins.push(PinCases { setup, cases, kit_grid: grid.clone() });
                owners.push((kit, cell, arcs));
            }
        }
    }

    // Run and gather per cell
    let results = measure_tables(pool, &pins);
    let mut cells: Vec<CellTables> = Vec::new();
    for ((kit, cell, pin), result) in owners.into_iter().zip(results) {
        let name = &kit.cells[cell].1.name;
        let index = match cells.iter().position(|found| found.cell == *name && found.flavour == kit.flavour && found.corner == kit.corner.name) {
            Some(index) => index,
            None => {
                cells.push(CellTables { flavour: kit.flavour.clone(), corner: kit.corner.name.clone(), cell: name.clone(), pins: Ok(Vec::new()) });
                cells.len() - 1
            }
        };
        let entry = &mut cells[index].pins;
        match (entry.as_mut(), result) {
            (Ok(list), Ok(tables)) => list.push((pin, tables)),
            (Ok(_), Err(reason)) => *entry = Err(reason),
            (Err(_), _) => {}
        }
    }
    Ok(cells)
}

/// Report path of one flavour and corner's tables.
pub fn arcs_report_path(build: &std::path::Path, flavour: &str, corner: &str) -> std::path::PathBuf {
    build.join("reports").join(format!("arcs_{flavour}_{corner}.csv"))
}

/// The arcs report: one row per arc, output edge, slew and load, with the
/// deck hash of the run behind it; a failed cell gets one row with its reason.
pub fn arcs_report(cells: &[&CellTables]) -> String {
    let mut text = String::from("cell,pin,state,edge,slew_ps,load_ff,delay_ps,transition_ps,step_ps,added,hash\n");
    for cell in cells {
        let pins = match &cell.pins {
            Ok(pins) => pins,
            Err(reason) => {
                text.push_str(&format!("{},,,,,,,,,,\"failed: {}\"\n", cell.cell, reason.replace('"', "'")));
                continue;
            }
        };
        for (arcs, tables) in pins {
            let pin = &arcs.pin;
            for table in tables {
                let state = table.group.state.label();
                for edge in Edge::BOTH {
                    for (i, slew) in table.grid.slews_ps.iter().enumerate() {
                        for (j, load) in table.grid.loads_ff.iter().enumerate() {
                            let added = table.added_slews_ps.contains(slew) || table.added_loads_ff.contains(load);
                            text.push_str(&format!(
                                "{},{pin},{state},{},{slew},{load},{},{},{},{},{}\n",
                                cell.cell,
                                edge.name(),
                                format_number(table.delay_ps.get_ref(edge)[i][j]),
                                format_number(table.slew_ps.get_ref(edge)[i][j]),
                                format_number(table.steps_ps[i][j]),
                                if added { "yes" } else { "no" },
                                table.hashes[i][j]
                            ));
                        }
                    }
                }
            }
        }
    }
    text
}

trait GetRef {
    fn get_ref(&self, edge: Edge) -> &Vec<Vec<f64>>;
}

impl GetRef for PerEdge<Vec<Vec<f64>>> {
    fn get_ref(&self, edge: Edge) -> &Vec<Vec<f64>> {
        match edge {
            Edge::Rise => &self.rise,
            Edge::Fall => &self.fall,
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn step_rule_limits() {
        // A twentieth of the faster, inside 0.5 to 8 ps
        assert_eq!(time_step_ps(20.0, 60.0), 1.0);
        assert_eq!(time_step_ps(60.0, 20.0), 1.0);
        assert_eq!(time_step_ps(320.0, 600.0), 8.0);
        assert_eq!(time_step_ps(160.1, 200.0), 8.0);
        assert!((time_step_ps(159.9, 200.0) - 7.995).abs() < 1e-12);
        assert_eq!(time_step_ps(9.9, 60.0), 0.5);
        assert!((time_step_ps(10.1, 60.0) - 0.505).abs() < 1e-12);
    }

    /// A table whose corners all differ: 1 + 2x + 3y + xy.
    fn plane(xs: &[f64], ys: &[f64]) -> Vec<Vec<f64>> {
        xs.iter().map(|x| ys.iter().map(|y| 1.0 + 2.0 * x + 3.0 * y + x * y).collect()).collect()
    }

    #[test]
    fn bilinear_off_the_grid_and_in_the_last_interval() {
        let xs = [1.0, 2.0, 4.0];
        let ys = [10.0, 20.0, 40.0];
        let table = plane(&xs, &ys);
        // Bilinear is exact on a surface linear in each axis
        for (x, y) in [(1.5, 15.0), (3.0, 30.0), (3.5, 12.0), (1.2, 35.0), (4.0, 40.0)] {
            let value = bilinear(&xs, &ys, &table, x, y);
            eprintln!("bilinear at ({x}, {y}) = {value}");
            assert!((value - (1.0 + 2.0 * x + 3.0 * y + x * y)).abs() < 1e-9, "({x}, {y}): {value}");
        }
        // Extrapolated from the end intervals
        assert!((bilinear(&xs, &ys, &table, 5.0, 50.0) - (1.0 + 10.0 + 150.0 + 250.0)).abs() < 1e-9);
        // A hand value on a curved table in the last interval of both axes
        let curved = vec![vec![0.0, 1.0, 5.0], vec![2.0, 3.0, 11.0], vec![4.0, 9.0, 30.0]];
        // At (3, 30): along x halfway from row 1 to 2, along y halfway from 20 to 40
        let hand = 0.5 * (0.5 * (3.0 + 11.0) + 0.5 * (9.0 + 30.0));
        assert!((bilinear(&xs, &ys, &curved, 3.0, 30.0) - hand).abs() < 1e-12);
    }

    #[test]
    fn split_just_past_the_bound() {
        // Straight values need nothing
        assert!(intervals_to_split(&[1.0, 2.0, 3.0, 4.0], &[10.0, 20.0, 30.0, 40.0]).is_empty());
        // 100 + c x^2 on unit intervals: curvature 2c, so c/4 off at each middle.
        // The first interval's middle is 100 + c/2, so it splits once
        // c/4 > 0.025 (100 + c/2), that is c > 10.526; the second's bound is higher
        let values = |c: f64| [100.0, 100.0 + c, 100.0 + 4.0 * c];
        let axis = [0.0, 1.0, 2.0];
        assert!(intervals_to_split(&axis, &values(10.5)).is_empty());
        assert_eq!(intervals_to_split(&axis, &values(10.55)), vec![0]);
        // Small values: 1 ps is the bound
        let small = [1.0, 1.0 + 3.9, 1.0 + 4.0 * 3.9];
        assert!(intervals_to_split(&axis, &small).is_empty());
        let small = [1.0, 1.0 + 4.1, 1.0 + 4.0 * 4.1];
        assert_eq!(intervals_to_split(&axis, &small), vec![0, 1]);
    }

    #[test]
    fn refinement_splits_only_the_curved_axis() {
        let grid = Grid { slews_ps: vec![5.0, 10.0, 20.0, 40.0], loads_ff: vec![1.0, 2.0, 4.0] };
        // Curved in slew near the top, straight in load
        let table: Vec<Vec<f64>> =
            grid.slews_ps.iter().map(|s| grid.loads_ff.iter().map(|l| 10.0 + 0.05 * s * s + 5.0 * l).collect()).collect();
        let (slews, loads) = refine(&grid, &[&table]);
        eprintln!("added slews {slews:?}, loads {loads:?}");
        // Curvature 0.1 everywhere: 0.31 ps off over 5 to 10, 1.25 ps over 10 to 20
        // (bound 1 ps) and 5 ps over 20 to 40 (bound 1.5 to 2 ps)
        assert!(loads.is_empty());
        assert_eq!(slews, vec![15.0, 30.0]);
        assert_eq!(merged(&grid.slews_ps, &slews), vec![5.0, 10.0, 15.0, 20.0, 30.0, 40.0]);
    }

    #[test]
    fn timeline_orders_edges_and_marks() {
        let thresholds = Thresholds::kit_like();
        let timeline = ArcTimeline::new(&thresholds, 20.0, 30.0, 80.0);
        eprintln!("{timeline:?}");
        // 20 ps between 10 and 90 % is a 25 ps ramp; settle 4 x 80 + 20 ps
        assert!((timeline.rise_end - timeline.rise_start - 25e-12).abs() < 1e-18);
        assert!((timeline.check_first - timeline.rise_end - 340e-12).abs() < 1e-18);
        assert!(timeline.fall_start > timeline.check_first && timeline.fall_end > timeline.fall_start);
        assert!(timeline.stop > timeline.check_last);
        assert!((timeline.step - 1e-12).abs() < 1e-18);
    }

    #[test]
    fn arcs_report_rows_keep_their_columns() {
        use crate::kit::states::State;
        use crate::liberty::timing::TimingSense;
        let state = State {
            side: vec![("A2".to_string(), true), ("B1".to_string(), false), ("B2".to_string(), false)],
            output_low_pin: true,
            output_high_pin: false,
        };
        let group = ArcGroup { pin: "A1".to_string(), output: "Y".to_string(), state, sense: TimingSense::NegativeUnate, condition: None };
        let grid = Grid { slews_ps: vec![5.0, 10.0], loads_ff: vec![1.0, 2.0] };
        let values = |base: f64| vec![vec![base, base + 1.0], vec![base + 2.0, base + 3.0]];
        let table = ArcTable {
            name: "AOI22xp5_ASAP7_75t_R/A1/A2=1,B1=0,B2=0".to_string(),
            group: group.clone(),
            grid: grid.clone(),
            delay_ps: PerEdge { rise: values(10.0), fall: values(20.0) },
            slew_ps: PerEdge { rise: values(30.0), fall: values(40.0) },
            steps_ps: vec![vec![0.5; 2]; 2],
            hashes: vec![vec!["h".to_string(); 2]; 2],
            added_slews_ps: vec![10.0],
            added_loads_ff: Vec::new(),
        };
        let arcs = PinArcs { pin: "A1".to_string(), groups: vec![group], default_group: true };
        let good = CellTables { flavour: "R".to_string(), corner: "tt".to_string(), cell: "AOI22xp5_ASAP7_75t_R".to_string(), pins: Ok(vec![(arcs, vec![table])]) };
        let failed = CellTables { pins: Err("run failed, \"quoted\"".to_string()), cell: "INVx1_ASAP7_75t_R".to_string(), ..good.clone() };
        let text = arcs_report(&[&good, &failed]);
        eprintln!("{text}");
        let lines: Vec<&str> = text.lines().collect();
        // A header, 2 edges x 2 slews x 2 loads, and the failed cell
        assert_eq!(lines.len(), 10);
        for line in &lines[..9] {
            assert_eq!(line.split(',').count(), 11, "{line}");
        }
        assert_eq!(lines[1], "AOI22xp5_ASAP7_75t_R,A1,A2=1 B1=0 B2=0,rise,5,1,10,30,0.5,no,h");
        assert_eq!(lines[8], "AOI22xp5_ASAP7_75t_R,A1,A2=1 B1=0 B2=0,fall,10,2,23,43,0.5,yes,h");
        assert_eq!(lines[9], "INVx1_ASAP7_75t_R,,,,,,,,,,\"failed: run failed, 'quoted'\"");
    }

    #[test]
    fn read_takes_delay_and_slew_and_refuses_bad_runs() {
        let entry = CellEntry {
            name: "NAND2xp33".to_string(),
            inputs: vec!["A".to_string(), "B".to_string()],
            output: "Y".to_string(),
            function: "!(A * B)".to_string(),
        };
        let prepared = PreparedCell {
            name: "NAND2xp33_ASAP7_75t_R".to_string(),
            ports: vec!["VSS".to_string(), "VDD".to_string(), "A".to_string(), "B".to_string(), "Y".to_string()],
            path: std::path::PathBuf::from("nand2.sp"),
            transistors: 4,
        };
        let group = arcs_of_pin(&entry, "A").unwrap().groups.remove(0);
        let arc = ArcCase { entry: &entry, prepared: &prepared, group };
        let thresholds = Thresholds::kit_like();
        // Rise ramp 10 to 35 ps, first mark at 375 ps, fall ramp 377 to 402 ps, last mark at 742 ps
        let point = PlannedPoint { slew_ps: 20.0, load_ff: 2.88, timeline: ArcTimeline::new(&thresholds, 20.0, 30.0, 80.0) };
        let good: BTreeMap<String, f64> = [
            ("in_rise_50", 22.5),
            ("out_fall_50", 57.2),
            ("out_fall_90", 34.9),
            ("out_fall_80", 40.0),
            ("out_fall_20", 80.0),
            ("out_fall_10", 92.8),
            ("in_fall_50", 389.5),
            ("out_rise_50", 436.4),
            ("out_rise_10", 404.7),
            ("out_rise_20", 415.0),
            ("out_rise_80", 470.0),
            ("out_rise_90", 488.1),
        ]
        .into_iter()
        .map(|(name, ps)| (name.to_string(), ps * PICO))
        .chain([("vout_first", 0.0), ("vout_last", 0.7), ("idd_first", 1e-9), ("idd_last", 1e-9), ("idd_max", 2e-5), ("idd_min", -1e-6)].map(|(name, value)| (name.to_string(), value)))
        .collect();
        let read = |values: &BTreeMap<String, f64>| arc.read(values, &point, &thresholds, 0.7);

        // A rising input makes the NAND's output fall: delays and slews by hand
        let figures = read(&good).unwrap();
        eprintln!("{figures:?}");
        assert!((figures.delay_ps.fall - 34.7).abs() < 1e-9 && (figures.slew_ps.fall - 57.9).abs() < 1e-9);
        assert!((figures.delay_ps.rise - 46.9).abs() < 1e-9 && (figures.slew_ps.rise - 83.4).abs() < 1e-9);

        // Settle limits: 1 % of 0.7 V on the output, 1 % of the 20 uA peak on the supply
        let with = |name: &str, value: f64| {
            let mut values = good.clone();
            values.insert(name.to_string(), value);
            values
        };
        assert!(read(&with("vout_first", 0.0069)).is_ok());
        assert!(read(&with("vout_first", 0.0071)).unwrap_err().to_string().contains("not settled"));
        assert!(read(&with("vout_last", 0.6931)).is_ok());
        assert!(read(&with("vout_last", 0.6929)).unwrap_err().to_string().contains("not settled"));
        assert!(read(&with("idd_last", -1.99e-7)).is_ok());
        assert!(read(&with("idd_last", -2.01e-7)).unwrap_err().to_string().contains("not settled"));

        // An edge still moving at the mark, a missing and a garbled measure
        let late = with("out_fall_50", 330.0 * PICO);
        assert!(read(&late).unwrap_err().to_string().contains("outside its window"));
        let mut missing = good.clone();
        missing.remove("out_rise_90");
        assert!(read(&missing).unwrap_err().to_string().contains("out_rise_90"));
        assert!(read(&with("idd_max", f64::NAN)).unwrap_err().to_string().contains("not a number"));
    }

    #[test]
    fn failed_point_runs_once_more_then_fails_its_pin() {
        // A cell netlist that does not exist fails every load of the deck
        let config = Config::load(None).unwrap();
        let corner = config.corner("tt").unwrap();
        let kit = KitFiles::locate(&config, config.flavour("R").unwrap(), corner).unwrap();
        let entry = config.cell("INVx1").unwrap();
        let prepared = PreparedCell {
            name: "INVx1_ASAP7_75t_R".to_string(),
            ports: vec!["VSS".to_string(), "VDD".to_string(), "A".to_string(), "Y".to_string()],
            path: std::path::PathBuf::from("/nonexistent/nokit/INVx1_ASAP7_75t_R.sp"),
            transistors: 2,
        };
        let thresholds = Thresholds::kit_like();
        let setup = ArcSetup { corner, kit: &kit, thresholds: &thresholds, point_budget: 200_000 };
        let group = arcs_of_pin(entry, "A").unwrap().groups.remove(0);
        let grid = Grid { slews_ps: vec![5.0, 10.0], loads_ff: vec![0.72, 1.44] };
        let pins = [PinCases { setup: &setup, cases: vec![ArcCase { entry, prepared: &prepared, group }], kit_grid: grid }];
        let folder = tempfile::tempdir().unwrap();
        let pool = Pool::new(crate::spice::pool::PoolOptions {
            workers: 1,
            run_root: folder.path().to_path_buf(),
            osdi: vec![kit.osdi.clone()],
            library: None,
            cache: None,
        })
        .unwrap();
        let results = measure_tables(&pool, &pins);
        let reason = results[0].as_ref().unwrap_err();
        eprintln!("{reason}");
        assert!(reason.contains("estimate") && reason.contains("; run again: "), "{reason}");
        assert!(reason.contains("nokit"), "{reason}");
    }

    #[test]
    fn grid_limits() {
        let good = Grid { slews_ps: vec![5.0, 10.0], loads_ff: vec![0.36, 0.72] };
        good.check().unwrap();
        for bad in [
            Grid { slews_ps: vec![5.0], loads_ff: vec![0.36, 0.72] },
            Grid { slews_ps: vec![10.0, 5.0], loads_ff: vec![0.36, 0.72] },
            Grid { slews_ps: vec![5.0, 10.0], loads_ff: vec![0.0, 0.72] },
            Grid { slews_ps: vec![5.0, 10.0], loads_ff: vec![0.36, f64::NAN] },
        ] {
            assert!(bad.check().is_err(), "{bad:?}");
        }
    }
}
