// PMOS threshold sensitivity of rise and fall slew

use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};

use crate::config::{CellEntry, Config};
use crate::kit::cell_name;
use crate::kit::stages::{CellNetwork, StageClass};
use crate::liberty::timing::{TimingLibrary, Variable};
use crate::measure::cap::{State, states};
use crate::logic::Expression;
use crate::measure::card::write_shifted;
use crate::spice::batch::deck_with_measures;
use crate::spice::cache::Cache;
use crate::spice::pool::{Pool, PoolOptions};
use crate::spice::DeckJob;
use crate::sta::sdc::read_sdc;
use crate::sta::verilog::read_verilog;
use crate::sta::{Edge, PerEdge, Timing, time_read};
use crate::transistor::run::{Layout, Planned, collect, plan};
use crate::transistor::{KitCells, Setup, SpiceDesign};

/// Input slew of every point, in ps: the reference point's.
pub const INPUT_SLEW_PS: f64 = 20.0;

/// Lowest rise-slew change, as a fraction of the nominal rise slew.
pub const RISE_FLOOR: f64 = 0.005;

/// Highest fall-slew change, as a fraction of the rise-slew change.
pub const FALL_RATIO: f64 = 0.10;

/// A load of the kit's grid at which an arc runs.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum LoadPoint {
    Lightest,
    Reference,
    Heaviest,
}

impl LoadPoint {
    pub const ALL: [LoadPoint; 3] = [LoadPoint::Reference, LoadPoint::Heaviest, LoadPoint::Lightest];

    pub fn name(self) -> &'static str {
        match self {
            LoadPoint::Lightest => "lightest",
            LoadPoint::Reference => "reference",
            LoadPoint::Heaviest => "heaviest",
        }
    }

    /// The load of a grid: its first, middle or last value. The middle of an
    /// even grid is the lower of the two middle values.
    pub fn pick(self, grid: &[f64]) -> f64 {
        match self {
            LoadPoint::Lightest => grid[0],
            LoadPoint::Reference => grid[(grid.len() - 1) / 2],
            LoadPoint::Heaviest => grid[grid.len() - 1],
        }
    }
}

impl fmt::Display for LoadPoint {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        formatter.write_str(self.name())
    }
}

/// Which flavours run at which loads.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sample {
    /// CI's fixed sample: R at the reference point and the heaviest load,
    /// every other flavour at the reference point.
    Ci,
    /// Every load of every flavour, as `make release` runs.
    Full,
}

/// The flavour that CI runs at the heaviest load as well.
const CI_HEAVY_FLAVOUR: &str = "R";

impl Sample {
    pub fn parse(text: &str) -> Result<Sample> {
        match text {
            "ci" => Ok(Sample::Ci),
            "full" => Ok(Sample::Full),
            _ => bail!("unknown sample {text}; the samples are ci and full"),
        }
    }

    pub fn loads(self, flavour: &str) -> Vec<LoadPoint> {
        match self {
            Sample::Full => LoadPoint::ALL.to_vec(),
            Sample::Ci if flavour == CI_HEAVY_FLAVOUR => vec![LoadPoint::Reference, LoadPoint::Heaviest],
            Sample::Ci => vec![LoadPoint::Reference],
        }
    }
}

/// One timing arc: a pin of a cell in one sensitising state.
#[derive(Debug, Clone)]
pub struct Arc {
    /// Catalogue name, without the flavour suffix.
    pub cell: String,
    pub pin: String,
    pub state: State,
    pub output: String,
    pub class: StageClass,
    /// The kit's load axis of the arc's tables, in library capacitance units.
    pub grid: Vec<f64>,
}

impl Arc {
    /// Side levels without spaces: "B=1,C=1", or "-".
    pub fn state_word(&self) -> String {
        self.state.label().replace(' ', ",")
    }

    /// Pending-list key of the arc in a flavour.
    pub fn key(&self, flavour: &str) -> String {
        format!("sensitivity:{flavour}:{}:{}:{}", self.cell, self.pin, self.state_word())
    }
}

/// Delay and slews of one output edge, in ps.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct EdgeSet {
    pub delay_ps: f64,
    /// At the kit's slew thresholds, derated.
    pub slew_ps: f64,
    pub slew_20_80_ps: f64,
    pub slew_10_90_ps: f64,
}

impl EdgeSet {
    fn minus(&self, other: &EdgeSet) -> EdgeSet {
        EdgeSet {
            delay_ps: self.delay_ps - other.delay_ps,
            slew_ps: self.slew_ps - other.slew_ps,
            slew_20_80_ps: self.slew_20_80_ps - other.slew_20_80_ps,
            slew_10_90_ps: self.slew_10_90_ps - other.slew_10_90_ps,
        }
    }
}

/// The output's rise and fall figures from one card, and the run's deck hash.
#[derive(Debug, Clone, PartialEq)]
pub struct CardFigures {
    pub edges: PerEdge<EdgeSet>,
    pub hash: String,
}

/// One arc at one load with both cards.
#[derive(Debug, Clone)]
pub struct SensePoint {
    pub flavour: String,
    pub corner: String,
    pub arc: Arc,
    pub load: LoadPoint,
    pub load_value: f64,
    pub nominal: CardFigures,
    pub shifted: CardFigures,
}

/// The rule's verdict on one point.
#[derive(Debug, Clone, PartialEq)]
pub enum Judgement {
    Pass,
    Miss(Vec<String>),
    NotJudged(&'static str),
}

/// Why the lightest load is printed and not judged.
pub const LIGHTEST_REASON: &str =
    "lightest load not judged: the output follows the input ramp there, and probes gave fall-to-rise ratios of 15 to 21 % on clean single-stage cells";

impl SensePoint {
    /// Shifted less nominal, per output edge: ps per 0.01 V.
    pub fn change(&self) -> PerEdge<EdgeSet> {
        PerEdge {
            rise: self.shifted.edges.rise.minus(&self.nominal.edges.rise),
            fall: self.shifted.edges.fall.minus(&self.nominal.edges.fall),
        }
    }

    /// Rise-slew change in percent of the nominal rise slew.
    pub fn rise_percent(&self) -> f64 {
        100.0 * self.change().rise.slew_ps.abs() / self.nominal.edges.rise.slew_ps
    }

    /// Fall-slew change over rise-slew change, in percent, both as magnitudes.
    pub fn ratio_percent(&self) -> f64 {
        let change = self.change();
        100.0 * change.fall.slew_ps.abs() / change.rise.slew_ps.abs()
    }

    /// The rise-only rule at the kit's slew thresholds: the rise slew moves
    /// by at least 0.5 % of its nominal value and the fall slew by at most
    /// 10 % of the rise slew's change. The lightest load is not judged.
    pub fn judge(&self) -> Judgement {
        if self.load == LoadPoint::Lightest {
            return Judgement::NotJudged(LIGHTEST_REASON);
        }
        let change = self.change();
        let nominal = self.nominal.edges.rise.slew_ps;
        let mut misses = Vec::new();
        if !(change.rise.slew_ps.abs() >= RISE_FLOOR * nominal) {
            misses.push(format!(
                "rise slew moved {:+.5} ps, {:.3} % of its nominal {:.3} ps, under the {} % rise floor",
                change.rise.slew_ps,
                self.rise_percent(),
                nominal,
                RISE_FLOOR * 100.0
            ));
        }
        if !(change.fall.slew_ps.abs() <= FALL_RATIO * change.rise.slew_ps.abs()) {
            misses.push(format!(
                "fall slew moved {:+.5} ps, {:.1} % of the rise slew's change, over the {} % bound",
                change.fall.slew_ps,
                self.ratio_percent(),
                FALL_RATIO * 100.0
            ));
        }
        if misses.is_empty() { Judgement::Pass } else { Judgement::Miss(misses) }
    }
}

/// The kit's load axis of every arc from `pin` to the cell's output. Arcs
/// whose grids differ fail, naming the cell.
fn load_grid(libraries: &[TimingLibrary], cell: &str, pin: &str, output: &str) -> Result<Vec<f64>> {
    let library = libraries
        .iter()
        .find(|library| library.cells.contains_key(cell))
        .ok_or_else(|| anyhow!("no kit Liberty file holds {cell}"))?;
    let origin = &library.origin;
    let timing_cell = library.cell(cell)?;
    let output_pin = timing_cell.pin(output)?;
    let mut grid: Option<Vec<f64>> = None;
    for arc in output_pin.arcs_from(pin) {
        for table in [&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition].into_iter().flatten()
        {
            let axis = table
                .axes
                .iter()
                .find(|(variable, _)| *variable == Variable::TotalOutputNetCapacitance)
                .map(|(_, values)| values.clone())
                .ok_or_else(|| anyhow!("{origin}:{}: {cell} table from {pin} has no load axis", table.line))?;
            match &grid {
                None => grid = Some(axis),
                Some(seen) if *seen != axis => {
                    bail!("{origin}:{}: {cell} tables from {pin} have different load grids", table.line)
                }
                Some(_) => {}
            }
        }
    }
    let grid = grid.ok_or_else(|| anyhow!("{origin}: {cell} has no table from {pin} to {output}"))?;
    if grid.is_empty() || grid.iter().any(|value| !(*value > 0.0)) {
        bail!("{origin}: {cell} load grid from {pin} is {grid:?}, not positive loads");
    }
    Ok(grid)
}

/// Every sensitising arc of the cells, in catalogue order, with its class
/// from the netlist and its load grid from the kit's tables.
pub(crate) fn arcs(
    cells: &[&CellEntry],
    kit: &KitCells,
    libraries: &[TimingLibrary],
) -> Result<Vec<Arc>> {
    let mut arcs = Vec::new();
    for entry in cells {
        let name = cell_name(&entry.name, &kit.flavour);
        let model = kit.cells.get(&name).ok_or_else(|| anyhow!("cell {name} was not prepared"))?;
        let network = CellNetwork::read(&model.prepared)?;
        let function = Expression::parse(&entry.function).with_context(|| format!("function of cell {}", entry.name))?;
        for pin in &entry.inputs {
            let grid = load_grid(libraries, &name, pin, &entry.output)?;
            for state in states(entry, pin)?.into_iter().filter(State::switches) {
                let side: BTreeMap<String, bool> = state.side.iter().cloned().collect();
                let class = network
                    .class(pin, &side, &entry.output, &function)
                    .with_context(|| format!("stage class of {name} pin {pin} at {}", state.label()))?;
                arcs.push(Arc {
                    cell: entry.name.clone(),
                    pin: pin.clone(),
                    state,
                    output: entry.output.clone(),
                    class,
                    grid: grid.clone(),
                });
            }
        }
    }
    Ok(arcs)
}

/// Writes the arc's one-instance netlist, with its side inputs tied.
fn write_bench(arc: &Arc, kit_cell: &str, module: &str, path: &Path) -> Result<()> {
    let mut connections: Vec<String> = vec![format!(".{}({})", arc.pin, arc.pin)];
    for (name, level) in &arc.state.side {
        connections.push(format!(".{name}(1'b{})", u8::from(*level)));
    }
    connections.push(format!(".{}({})", arc.output, arc.output));
    let text = format!(
        "// Sensitising bench of {kit_cell} pin {} at {}, written by ucslew sense\n\nmodule {module} (\n    input  {},\n    output {}\n);\n\n    {kit_cell} cell (\n        {}\n    );\n\nendmodule\n",
        arc.pin,
        arc.state.label(),
        arc.pin,
        arc.output,
        connections.join(",\n        ")
    );
    crate::files::write_atomically(path, text.as_bytes())
}

/// Writes the constraints of one load: the reference input slew, no input
/// delay, and the load on the output.
fn write_constraints(slew: f64, load: f64, path: &Path) -> Result<()> {
    let text = format!(
        "# Sensitivity point, written by ucslew sense\n\nset_input_transition {slew} [all_inputs]\nset_input_delay 0 [all_inputs]\nset_load {load} [all_outputs]\n"
    );
    crate::files::write_atomically(path, text.as_bytes())
}

/// The two cards, in report order.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Card {
    Nominal,
    Shifted,
}

impl Card {
    fn name(self) -> &'static str {
        match self {
            Card::Nominal => "nominal",
            Card::Shifted => "shifted",
        }
    }
}

/// A planned run and what it needs to be read back.
struct PlannedRun {
    point: usize,
    card: Card,
    setup: Setup,
    layout: Layout,
    estimate: Timing,
    deck: PathBuf,
}

/// The selection of a sensitivity run.
#[derive(Debug, Clone)]
pub struct SenseSelection {
    pub flavours: Vec<String>,
    pub corners: Vec<String>,
    /// Catalogue names; None is the whole catalogue.
    pub cells: Option<Vec<String>>,
    pub sample: Sample,
    pub build: PathBuf,
    pub workers: usize,
}

/// Runs every arc of the selection at the sample's loads with the nominal
/// and the shifted card, through one simulator pool. A run that fails, a
/// missing crossing or a net that does not settle fails the whole run, naming
/// every failed point.
pub fn sense(config: &Config, selection: &SenseSelection) -> Result<Vec<SensePoint>> {
    let planned = plan_runs(config, selection)?;
    run_and_collect(planned, selection)
}

/// Every point of a selection with its two runs planned and its decks
/// written, in the order the runs' jobs are listed.
struct PlannedSense {
    points: Vec<SensePoint>,
    runs: Vec<PlannedRun>,
    jobs: Vec<DeckJob>,
    osdi: Vec<PathBuf>,
}

/// Writes each arc's bench, constraints, shifted card and decks under
/// build/sense/<flavour>_<corner>/, and plans the runs.
fn plan_runs(config: &Config, selection: &SenseSelection) -> Result<PlannedSense> {
    let cells: Vec<&CellEntry> = match &selection.cells {
        None => config.cells.iter().collect(),
        Some(names) => names
            .iter()
            .map(|name| {
                config.cells.iter().find(|cell| cell.name == *name).ok_or_else(|| anyhow!("no catalogue cell {name}"))
            })
            .collect::<Result<_>>()?,
    };
    let mut points: Vec<SensePoint> = Vec::new();
    let mut runs: Vec<PlannedRun> = Vec::new();
    let mut jobs: Vec<DeckJob> = Vec::new();
    let mut osdi: Vec<PathBuf> = Vec::new();
    for flavour_name in &selection.flavours {
        for corner_name in &selection.corners {
            let flavour = config.flavour(flavour_name)?;
            let names: Vec<String> = cells.iter().map(|cell| cell_name(&cell.name, flavour)).collect();
            let kit = KitCells::load(config, flavour_name, corner_name, &names, &selection.build)?;
            let libraries = kit
                .liberty_files
                .iter()
                .map(|path| TimingLibrary::read(path))
                .collect::<Result<Vec<_>>>()?;
            let folder = selection.build.join("sense").join(format!("{flavour_name}_{corner_name}"));
            let shifted_card = write_shifted(&kit.kit.model_card, &folder.join("card"))?;
            if !osdi.contains(&kit.kit.osdi) {
                osdi.push(kit.kit.osdi.clone());
            }
            let unit = crate::transistor::time_unit(&kit.header)?;
            let slew = INPUT_SLEW_PS * 1e-12 / unit;
            let arcs = arcs(&cells, &kit, &libraries)?;
            eprintln!(
                "sense: {flavour_name} {corner_name}: {} arcs at {} loads, two cards",
                arcs.len(),
                selection.sample.loads(flavour_name).len()
            );

            for (number, arc) in arcs.iter().enumerate() {
                let kit_cell = cell_name(&arc.cell, flavour);
                let stem = format!("{}_{}_{number}", arc.cell, arc.pin);
                let module = format!("sense_{stem}");
                let netlist_path = folder.join(format!("{stem}.v"));
                write_bench(arc, &kit_cell, &module, &netlist_path)?;
                let netlist = read_verilog(&netlist_path)?;
                for load in selection.sample.loads(flavour_name) {
                    let load_value = load.pick(&arc.grid);
                    let sdc_path = folder.join(format!("{stem}_{load}.sdc"));
                    write_constraints(slew, load_value, &sdc_path)?;
                    let constraints = read_sdc(&sdc_path, &netlist)?;
                    let design = SpiceDesign {
                        netlist: netlist_path.clone(),
                        sdc: sdc_path.clone(),
                        flavour: flavour_name.clone(),
                        corner: corner_name.clone(),
                        input: None,
                    };
                    let estimate = time_read(&netlist, &constraints, &libraries)?;
                    points.push(SensePoint {
                        flavour: flavour_name.clone(),
                        corner: corner_name.clone(),
                        arc: arc.clone(),
                        load,
                        load_value,
                        nominal: CardFigures { edges: PerEdge::default(), hash: String::new() },
                        shifted: CardFigures { edges: PerEdge::default(), hash: String::new() },
                    });
                    for card in [Card::Nominal, Card::Shifted] {
                        let mut setup =
                            Setup::assemble(design.clone(), netlist.clone(), constraints.clone(), &kit, &selection.build)?;
                        if card == Card::Shifted {
                            setup.kit.model_card = shifted_card.clone();
                        }
                        let Planned { mut job, layout } = plan(&setup, &estimate)?;
                        job.name = format!("sense/{flavour_name}_{corner_name}/{stem}/{load}/{}", card.name());
                        let deck = folder.join(format!("{stem}_{load}_{}.sp", card.name()));
                        let text = deck_with_measures(&job.expand(&job.points[0]), &job.measures)?;
                        crate::files::write_atomically(&deck, text.as_bytes())?;
                        runs.push(PlannedRun {
                            point: points.len() - 1,
                            card,
                            setup,
                            layout,
                            estimate: estimate.clone(),
                            deck,
                        });
                        jobs.push(job);
                    }
                }
            }
        }
    }
    Ok(PlannedSense { points, runs, jobs, osdi })
}

/// Runs every job in one pool and fills the points' figures.
fn run_and_collect(planned: PlannedSense, selection: &SenseSelection) -> Result<Vec<SensePoint>> {
    let PlannedSense { mut points, runs, jobs, osdi } = planned;
    eprintln!("sense: {} runs on {} workers", jobs.len(), selection.workers);
    let pool = Pool::new(PoolOptions {
        workers: selection.workers,
        run_root: selection.build.join("run"),
        osdi,
        library: None,
        cache: Some(Cache::open(selection.build.join("cache"))?),
    })?;
    let results = pool.run(&jobs);
    let mut failures = Vec::new();
    for ((run, job), mut result) in runs.iter().zip(&jobs).zip(results) {
        let figures = match result.remove(0) {
            Ok(point) => output_figures(run, &point.values).map(|edges| CardFigures { edges, hash: point.hash }),
            Err(error) => Err(anyhow!("{error}")),
        };
        match figures {
            Ok(figures) => {
                let slot = &mut points[run.point];
                match run.card {
                    Card::Nominal => slot.nominal = figures,
                    Card::Shifted => slot.shifted = figures,
                }
            }
            Err(error) => failures.push(format!("{} (deck {}): {error:#}", job.name, run.deck.display())),
        }
    }
    if !failures.is_empty() {
        bail!("{} of {} sensitivity runs failed:\n{}", failures.len(), jobs.len(), failures.join("\n"));
    }
    Ok(points)
}

/// The output port's rise and fall figures from a run's measures.
fn output_figures(run: &PlannedRun, values: &BTreeMap<String, f64>) -> Result<PerEdge<EdgeSet>> {
    let timing = collect(&run.setup, &run.layout, &run.estimate, values, &run.deck)?;
    let output = run
        .setup
        .circuit
        .output_ports
        .first()
        .map(|(name, _)| name.clone())
        .ok_or_else(|| anyhow!("{}: the bench has no output port", run.deck.display()))?;
    let pin = timing
        .timing
        .pin(&output)
        .ok_or_else(|| anyhow!("{}: no figures for output {output}", run.deck.display()))?;
    let mut edges = PerEdge::default();
    for edge in Edge::BOTH {
        let missing = || anyhow!("{}: output {output} has no {edge} edge", run.deck.display());
        let timed = pin.edge(edge).ok_or_else(missing)?;
        let slew_20_80 = timing.slews_20_80.get(&output).and_then(|slews| slews.get(edge)).ok_or_else(missing)?;
        let slew_10_90 = timing.slews_10_90.get(&output).and_then(|slews| slews.get(edge)).ok_or_else(missing)?;
        edges.set(
            edge,
            EdgeSet { delay_ps: timed.arrival_ps, slew_ps: timed.slew_ps, slew_20_80_ps: slew_20_80, slew_10_90_ps: slew_10_90 },
        );
    }
    Ok(edges)
}

/// Header of the points report.
const CSV_HEADER: &str = "flavour,corner,cell,pin,state,class,load,load,input_slew_ps,card,rise_delay_ps,fall_delay_ps,rise_slew_ps,fall_slew_ps,rise_slew_20_80_ps,fall_slew_20_80_ps,rise_slew_10_90_ps,fall_slew_10_90_ps,deck_hash";

/// One report line of a card's figures, or of the change with no hash.
fn csv_line(point: &SensePoint, card: &str, edges: &PerEdge<EdgeSet>, hash: &str) -> String {
    let figures = [
        edges.rise.delay_ps,
        edges.fall.delay_ps,
        edges.rise.slew_ps,
        edges.fall.slew_ps,
        edges.rise.slew_20_80_ps,
        edges.fall.slew_20_80_ps,
        edges.rise.slew_10_90_ps,
        edges.fall.slew_10_90_ps,
    ]
    .map(|value| format!("{value:.5}"));
    format!(
        "{},{},{},{},{},{},{},{},{INPUT_SLEW_PS},{card},{},{hash}",
        point.flavour,
        point.corner,
        point.arc.cell,
        point.arc.pin,
        point.arc.state_word().replace(',', " "),
        point.arc.class,
        point.load,
        point.load_value,
        figures.join(",")
    )
}

/// Writes build/reports/sense_<flavour>_<corner>.csv (three lines per point:
/// nominal, shifted, and the change per 0.01 V) and
/// build/reports/sensitivity_<corner>.md, the short table per flavour.
pub fn write_reports(points: &[SensePoint], build: &Path) -> Result<Vec<PathBuf>> {
    let folder = build.join("reports");
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let mut sets: Vec<(&str, &str)> = Vec::new();
    for point in points {
        if !sets.contains(&(point.flavour.as_str(), point.corner.as_str())) {
            sets.push((point.flavour.as_str(), point.corner.as_str()));
        }
    }
    let mut written = Vec::new();
    for (flavour, corner) in &sets {
        let mut text = format!("{CSV_HEADER}\n").replacen("load,load,", "load,load_value,", 1);
        for point in points.iter().filter(|point| point.flavour == *flavour && point.corner == *corner) {
            text.push_str(&csv_line(point, "nominal", &point.nominal.edges, &point.nominal.hash));
            text.push('\n');
            text.push_str(&csv_line(point, "shifted", &point.shifted.edges, &point.shifted.hash));
            text.push('\n');
            text.push_str(&csv_line(point, "change", &point.change(), ""));
            text.push('\n');
        }
        let path = folder.join(format!("sense_{flavour}_{corner}.csv"));
        crate::files::write_atomically(&path, text.as_bytes())?;
        written.push(path);
    }
    let mut corners: Vec<&str> = sets.iter().map(|(_, corner)| *corner).collect();
    corners.dedup();
    for corner in corners {
        let path = folder.join(format!("sensitivity_{corner}.md"));
        crate::files::write_atomically(&path, summary(points, corner).as_bytes())?;
        written.push(path);
    }
    Ok(written)
}

/// The short report of one corner: per flavour and arc, the rise and fall
/// slew change and their ratio at each load that ran.
pub fn summary(points: &[SensePoint], corner: &str) -> String {
    let mut text = format!(
        "# PMOS threshold sensitivity at {corner}\n\nWritten by `ucslew sense`; do not edit. Each arc runs at an input slew of {INPUT_SLEW_PS} ps with the nominal model card and a copy with dvtshift raised by 0.01 V on every pmos model. Changes are shifted less nominal, in ps per 0.01 V, at the kit's slew thresholds; the ratio is the fall change over the rise change. The full figures, at 20/80 and 10/90 too and with the delays, are in build/reports/sense_<flavour>_{corner}.csv.\n"
    );
    let mut flavours: Vec<&str> = Vec::new();
    for point in points.iter().filter(|point| point.corner == corner) {
        if !flavours.contains(&point.flavour.as_str()) {
            flavours.push(&point.flavour);
        }
    }
    for flavour in flavours {
        text.push_str(&format!(
            "\n## {flavour}\n\n| cell | pin | state | class | load | load_ff | rise_slew_ps | rise_change_ps | fall_slew_ps | fall_change_ps | ratio_pct | verdict |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n"
        ));
        for point in points.iter().filter(|point| point.corner == corner && point.flavour == flavour) {
            let change = point.change();
            let verdict = match point.judge() {
                Judgement::Pass => "pass".to_string(),
                Judgement::NotJudged(_) => "not judged".to_string(),
                Judgement::Miss(_) => "miss".to_string(),
            };
            text.push_str(&format!(
                "| {} | {} | {} | {} | {} | {} | {:.3} | {:+.4} | {:.3} | {:+.4} | {:.1} | {verdict} |\n",
                point.arc.cell,
                point.arc.pin,
                point.arc.state.label(),
                point.arc.class,
                point.load,
                point.load_value,
                point.nominal.edges.rise.slew_ps,
                change.rise.slew_ps,
                point.nominal.edges.fall.slew_ps,
                change.fall.slew_ps,
                point.ratio_percent()
            ));
        }
    }
    text
}
