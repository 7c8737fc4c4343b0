// PMOS threshold sensitivity of rise and fall slew

use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};

use crate::config::{CellEntry, Config};
use crate::edge::{Edge, PerEdge};
use crate::kit::cell_name;
use crate::kit::stages::{CellNetwork, StageClass};
use crate::kit::states::{State, states};
use crate::liberty::timing::{TimingLibrary, Variable};
use crate::logic::Expression;
use crate::measure::card::write_shifted;
use crate::spice::batch::deck_with_measures;
use crate::spice::cache::Cache;
use crate::spice::pool::{Pool, PoolOptions};
use crate::spice::DeckJob;
use crate::sta::sdc::read_sdc;
use crate::sta::verilog::read_verilog;
use crate::sta::{Timing, time_read};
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
    /// Every load of every flavour, as `make samples` runs.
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

    /// The ratio as printed: one decimal, or three digits and an exponent
    /// where the rise slew hardly moved.
    pub fn ratio_text(&self) -> String {
        let ratio = self.ratio_percent();
        if ratio.abs() < 1e4 { format!("{ratio:.1}") } else { format!("{ratio:.2e}") }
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
                "fall slew moved {:+.5} ps, {} % of the rise slew's change, over the {} % bound",
                change.fall.slew_ps,
                self.ratio_text(),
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
        Some(names) => names.iter().map(|name| config.cell(name)).collect::<Result<_>>()?,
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
            let shifted_card = write_shifted(&kit.files.model_card, &folder.join("card"))?;
            if !osdi.contains(&kit.files.osdi) {
                osdi.push(kit.files.osdi.clone());
            }
            let unit = crate::transistor::time_unit(&kit.header)?;
            let slew = INPUT_SLEW_PS * 1e-12 / unit;
            let arcs = arcs(&cells, &kit, &libraries)?;
            eprintln!(
                "sense: {flavour_name} {corner_name}: {} arcs at {} loads, two cards",
                arcs.len(),
                selection.sample.loads(flavour_name).len()
            );

            for (index, arc) in arcs.iter().enumerate() {
                let kit_cell = cell_name(&arc.cell, flavour);
                // Number the states of each pin, so that a file's name does not depend on the selection
                let number = arcs[..index].iter().filter(|other| other.cell == arc.cell && other.pin == arc.pin).count();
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
                            setup.kit.files.model_card = shifted_card.clone();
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
const CSV_HEADER: &str = "flavour,corner,cell,pin,state,class,load,load_value,input_slew_ps,card,rise_delay_ps,fall_delay_ps,rise_slew_ps,fall_slew_ps,rise_slew_20_80_ps,fall_slew_20_80_ps,rise_slew_10_90_ps,fall_slew_10_90_ps,deck_hash";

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
        let mut text = format!("{CSV_HEADER}\n");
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

/// The short report of one corner: per flavour, one row per arc with the
/// rise and fall slew change and their ratio at each load that ran.
pub fn summary(points: &[SensePoint], corner: &str) -> String {
    let mut text = format!(
        "# PMOS threshold sensitivity at {corner}\n\nWritten by `ucslew sense` (`make samples` runs `ucslew sense --sample full`); do not edit. Each arc runs at an input slew of {INPUT_SLEW_PS} ps with the nominal model card and a copy with dvtshift raised by 0.01 V on every pmos model. Per load, the table gives the rise-slew change in ps per 0.01 V with its percentage of the nominal rise slew, the fall-slew change, and the fall change over the rise change, at the kit's slew thresholds. The nominal figures, the delays and the slews at 20/80 and 10/90 are in build/reports/sense_<flavour>_{corner}.csv.\n"
    );
    let corner_points: Vec<&SensePoint> = points.iter().filter(|point| point.corner == corner).collect();
    let mut flavours: Vec<&str> = Vec::new();
    let mut loads: Vec<LoadPoint> = Vec::new();
    for point in &corner_points {
        if !flavours.contains(&point.flavour.as_str()) {
            flavours.push(&point.flavour);
        }
        if !loads.contains(&point.load) {
            loads.push(point.load);
        }
    }
    loads.sort_by_key(|load| LoadPoint::ALL.iter().position(|each| each == load));
    for flavour in flavours {
        text.push_str(&format!("\n## {flavour}\n\n| cell | pin | state | class |"));
        for load in &loads {
            text.push_str(&format!(" {load} rise ps (%) | {load} fall ps | {load} ratio % |"));
        }
        text.push_str(" verdict |\n|---|---|---|---|");
        text.push_str(&"---|---|---|".repeat(loads.len()));
        text.push_str("---|\n");
        let rows: Vec<&&SensePoint> = corner_points.iter().filter(|point| point.flavour == flavour).collect();
        let mut seen: Vec<String> = Vec::new();
        for first in &rows {
            let key = first.arc.key(flavour);
            if seen.contains(&key) {
                continue;
            }
            seen.push(key.clone());
            let arc_points: Vec<&&&SensePoint> = rows.iter().filter(|point| point.arc.key(flavour) == key).collect();
            text.push_str(&format!(
                "| {} | {} | {} | {} |",
                first.arc.cell,
                first.arc.pin,
                first.arc.state.label(),
                first.arc.class
            ));
            let mut misses = Vec::new();
            for load in &loads {
                match arc_points.iter().find(|point| point.load == *load) {
                    Some(point) => {
                        let change = point.change();
                        text.push_str(&format!(
                            " {:+.4} ({:.2}) | {:+.4} | {} |",
                            change.rise.slew_ps,
                            point.rise_percent(),
                            change.fall.slew_ps,
                            point.ratio_text()
                        ));
                        if matches!(point.judge(), Judgement::Miss(_)) {
                            misses.push(load.name());
                        }
                    }
                    None => text.push_str(" | | |"),
                }
            }
            let verdict = if misses.is_empty() { "pass".to_string() } else { format!("miss at {}", misses.join(", ")) };
            text.push_str(&format!(" {verdict} |\n"));
        }
    }
    text.push_str(&format!("\n{LIGHTEST_REASON}.\n"));
    text
}

#[cfg(test)]
#[path = "sense_hand.rs"]
mod hand;

/// A point with made-up figures for the rule's tests: nominal slews and the
/// shifted card's changes, in ps.
#[cfg(test)]
pub(crate) fn test_point(load: LoadPoint, rise_slew: f64, rise_change: f64, fall_change: f64) -> SensePoint {
    let edges = |rise: f64, fall: f64| PerEdge {
        rise: EdgeSet { delay_ps: 20.0, slew_ps: rise, slew_20_80_ps: rise * 0.75, slew_10_90_ps: rise },
        fall: EdgeSet { delay_ps: 25.0, slew_ps: fall, slew_20_80_ps: fall * 0.75, slew_10_90_ps: fall },
    };
    SensePoint {
        flavour: "R".to_string(),
        corner: "tt".to_string(),
        arc: Arc {
            cell: "NAND2xp33".to_string(),
            pin: "A".to_string(),
            state: State { side: vec![("B".to_string(), true)], output_low_pin: true, output_high_pin: false },
            output: "Y".to_string(),
            class: StageClass::Single,
            grid: vec![0.36, 2.88, 23.04],
        },
        load,
        load_value: load.pick(&[0.36, 2.88, 23.04]),
        nominal: CardFigures { edges: edges(rise_slew, 40.0), hash: "n".to_string() },
        shifted: CardFigures { edges: edges(rise_slew + rise_change, 40.0 + fall_change), hash: "s".to_string() },
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn selection(cells: &[&str], build: &Path, workers: usize) -> SenseSelection {
        SenseSelection {
            flavours: vec!["R".to_string()],
            corners: vec!["tt".to_string()],
            cells: Some(cells.iter().map(|cell| cell.to_string()).collect()),
            sample: Sample::Ci,
            build: build.to_path_buf(),
            workers,
        }
    }

    #[test]
    fn load_points_pick_grid_ends_and_middle() {
        let grid = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04];
        assert_eq!(LoadPoint::Lightest.pick(&grid), 0.36);
        assert_eq!(LoadPoint::Reference.pick(&grid), 2.88);
        assert_eq!(LoadPoint::Heaviest.pick(&grid), 23.04);
        assert_eq!(LoadPoint::Reference.pick(&[1.0, 2.0, 3.0, 4.0]), 2.0);
        assert_eq!(LoadPoint::Reference.pick(&[5.0]), 5.0);
    }

    #[test]
    fn samples() {
        assert_eq!(Sample::parse("ci").unwrap().loads("R"), [LoadPoint::Reference, LoadPoint::Heaviest]);
        assert_eq!(Sample::parse("ci").unwrap().loads("SL"), [LoadPoint::Reference]);
        assert_eq!(Sample::parse("full").unwrap().loads("L").len(), 3);
        let error = Sample::parse("cii").unwrap_err().to_string();
        assert!(error.contains("unknown sample cii"), "{error}");
    }

    #[test]
    fn rule_limits() {
        eprintln!("ratio either side of 10 %");
        assert_eq!(test_point(LoadPoint::Reference, 50.0, 1.0, 0.0999).judge(), Judgement::Pass);
        assert_eq!(test_point(LoadPoint::Reference, 50.0, 1.0, -0.0999).judge(), Judgement::Pass);
        let Judgement::Miss(reasons) = test_point(LoadPoint::Heaviest, 50.0, 1.0, 0.1001).judge() else {
            panic!("a ratio of 10.01 % must miss")
        };
        assert!(reasons[0].contains("10.0 % of the rise slew's change, over the 10 % bound"), "{reasons:?}");
        assert!(matches!(test_point(LoadPoint::Reference, 50.0, 1.0, -0.1001).judge(), Judgement::Miss(_)));

        eprintln!("rise change either side of 0.5 %");
        assert_eq!(test_point(LoadPoint::Reference, 100.0, 0.5001, 0.0).judge(), Judgement::Pass);
        assert_eq!(test_point(LoadPoint::Reference, 100.0, -0.5001, 0.0).judge(), Judgement::Pass);
        let Judgement::Miss(reasons) = test_point(LoadPoint::Reference, 100.0, 0.4999, 0.0).judge() else {
            panic!("a rise change of 0.4999 % must miss")
        };
        assert_eq!(reasons.len(), 1);
        assert!(reasons[0].contains("0.500 % of its nominal 100.000 ps, under the 0.5 % rise floor"), "{reasons:?}");

        eprintln!("no change at all misses the floor");
        let Judgement::Miss(reasons) = test_point(LoadPoint::Reference, 100.0, 0.0, 0.0).judge() else {
            panic!("no change must miss")
        };
        assert!(reasons[0].contains("rise floor"), "{reasons:?}");

        eprintln!("the lightest load is printed, not judged");
        assert_eq!(test_point(LoadPoint::Lightest, 50.0, 0.0, 1.0).judge(), Judgement::NotJudged(LIGHTEST_REASON));

        eprintln!("a garbled figure misses");
        assert!(matches!(test_point(LoadPoint::Reference, 50.0, f64::NAN, 0.0).judge(), Judgement::Miss(_)));
    }

    #[test]
    fn reports_hold_each_card_and_the_change() {
        let folder = tempfile::tempdir().unwrap();
        let points = [
            test_point(LoadPoint::Reference, 50.0, 1.25, -0.05),
            test_point(LoadPoint::Lightest, 10.0, 0.001, 0.2),
        ];
        let written = write_reports(&points, folder.path()).unwrap();
        assert_eq!(written.len(), 2);
        let csv = std::fs::read_to_string(folder.path().join("reports/sense_R_tt.csv")).unwrap();
        let lines: Vec<&str> = csv.lines().collect();
        assert_eq!(lines.len(), 7);
        assert!(lines[0].starts_with("flavour,corner,cell,pin,state,class,load,load_value,"), "{}", lines[0]);
        // rise slew 50 then 51.25; fall slew 40 then 39.95
        assert!(lines[1].contains(",reference,2.88,20,nominal,20.00000,25.00000,50.00000,40.00000,37.50000,30.00000,"));
        assert!(lines[2].contains(",shifted,20.00000,25.00000,51.25000,39.95000,"), "{}", lines[2]);
        assert!(lines[3].contains(",change,0.00000,0.00000,1.25000,-0.05000,0.93750,-0.03750,1.25000,-0.05000,"), "{}", lines[3]);
        assert!(lines[3].ends_with(','), "a change has no deck: {}", lines[3]);

        let summary = std::fs::read_to_string(folder.path().join("reports/sensitivity_tt.md")).unwrap();
        eprintln!("{summary}");
        assert!(summary.contains("| NAND2xp33 | A | B=1 | single-stage | +1.2500 (2.50) | -0.0500 | 4.0 | +0.0010 (0.01) | +0.2000 | 2.00e4 | pass |"), "{summary}");
    }

    #[test]
    fn missing_cell_and_table_fail() {
        let error = load_grid(&[], "NAND2xp33_ASAP7_75t_R", "A", "Y").unwrap_err().to_string();
        assert!(error.contains("no kit Liberty file holds NAND2xp33_ASAP7_75t_R"), "{error}");
        let config = Config::load(None).unwrap();
        let error = sense(
            &config,
            &SenseSelection { cells: Some(vec!["NAND9".to_string()]), ..selection(&[], Path::new("/tmp"), 1) },
        )
        .unwrap_err()
        .to_string();
        assert!(error.contains("unknown cell NAND9 (known: NAND3xp33, AOI22xp5,"), "{error}");
    }

    #[test]
    fn second_simulation_of_nand3_a() {
        let folder = tempfile::tempdir().unwrap();
        let config = Config::load(None).unwrap();
        eprintln!("product runs of NAND3xp33 R at the reference point and the heaviest load");
        let points = sense(&config, &selection(&["NAND3xp33"], &folder.path().join("build"), 2)).unwrap();
        let point = points
            .iter()
            .find(|point| point.arc.pin == "A" && point.load == LoadPoint::Reference)
            .expect("pin A at the reference point");
        assert_eq!(point.load_value, 2.88);
        assert_eq!(point.arc.state.label(), "B=1 C=1");

        eprintln!("hand deck at a 0.05 ps step");
        let (nominal, shifted) = hand::hand_nand3_a(&folder.path().join("hand")).unwrap();
        let change = point.change();
        let hand_rise = shifted.rise_slew_ps - nominal.rise_slew_ps;
        let hand_fall = shifted.fall_slew_ps - nominal.fall_slew_ps;
        eprintln!(
            "rise slew change {:.5} ps against {hand_rise:.5} ps, fall slew change {:.5} ps against {hand_fall:.5} ps",
            change.rise.slew_ps, change.fall.slew_ps
        );
        eprintln!(
            "nominal rise slew {:.4} ps against {:.4} ps, fall slew {:.4} ps against {:.4} ps",
            point.nominal.edges.rise.slew_ps, nominal.rise_slew_ps, point.nominal.edges.fall.slew_ps, nominal.fall_slew_ps
        );

        // A 1 % bound on the rise change catches a factor of 2 or a shift on the nmos
        assert!((change.rise.slew_ps - hand_rise).abs() <= 0.01 * hand_rise, "rise change");
        assert!(hand_rise > 1.0, "the hand deck's rise change is {hand_rise} ps");
        assert!((change.fall.slew_ps - hand_fall).abs() <= 0.01, "fall change");

        // Delay changes: the rise slows by about 0.82 ps, the fall hardly moves
        let hand_rise_delay = shifted.rise_delay_ps - nominal.rise_delay_ps;
        let hand_fall_delay = shifted.fall_delay_ps - nominal.fall_delay_ps;
        eprintln!(
            "rise delay change {:.5} ps against {hand_rise_delay:.5} ps, fall delay change {:.5} ps against {hand_fall_delay:.5} ps",
            change.rise.delay_ps, change.fall.delay_ps
        );
        assert!((change.rise.delay_ps - hand_rise_delay).abs() <= 0.01 * hand_rise_delay, "rise delay change");
        assert!((change.fall.delay_ps - hand_fall_delay).abs() <= 0.01, "fall delay change");

        // Swapped edges would put 60 ps where 43 ps belongs
        assert!((point.nominal.edges.rise.slew_ps - nominal.rise_slew_ps).abs() <= 0.005 * nominal.rise_slew_ps);
        assert!((point.nominal.edges.fall.slew_ps - nominal.fall_slew_ps).abs() <= 0.005 * nominal.fall_slew_ps);
        assert!((point.nominal.edges.rise.delay_ps - nominal.rise_delay_ps).abs() <= 0.005 * nominal.rise_delay_ps);
        assert!((point.nominal.edges.fall.delay_ps - nominal.fall_delay_ps).abs() <= 0.005 * nominal.fall_delay_ps);
    }

    #[test]
    fn run_over_budget_fails() {
        let folder = tempfile::tempdir().unwrap();
        let mut config = Config::load(None).unwrap();
        config.capacitance.point_budget = 5000;
        eprintln!("INVx1 with a point budget of 5000");
        let error = format!("{:#}", sense(&config, &selection(&["INVx1"], folder.path(), 1)).unwrap_err());
        eprintln!("{error}");
        assert!(error.contains("budget of 5000"), "{error}");
    }

    #[test]
    fn failed_run_fails() {
        let folder = tempfile::tempdir().unwrap();
        let mut config = Config::load(None).unwrap();
        // Right names and dvtshift values, so the guard passes, but no such model type
        let card = folder.path().join("7nm_TT.pm");
        std::fs::write(&card, ".model nmos_rvt nosuchmodel type = 1\n+dvtshift = 0\n.model pmos_rvt nosuchmodel type = -1\n+dvtshift = 0\n").unwrap();
        config.kit.model_card = folder.path().join("7nm_{process}.pm").display().to_string();
        eprintln!("INVx1 with a card of an unknown model type");
        let error = format!("{:#}", sense(&config, &selection(&["INVx1"], &folder.path().join("build"), 1)).unwrap_err());
        eprintln!("{error}");
        assert!(error.contains("4 of 4 sensitivity runs failed"), "{error}");
        assert!(error.contains("sense/R_tt/INVx1_A_0/reference/nominal"), "{error}");
    }

    #[test]
    fn missing_crossing_fails() {
        let folder = tempfile::tempdir().unwrap();
        let config = Config::load(None).unwrap();
        let selection = selection(&["INVx1"], folder.path(), 1);
        let planned = plan_runs(&config, &selection).unwrap();
        eprintln!("{} runs planned; running the first", planned.jobs.len());
        let pool = Pool::new(PoolOptions {
            workers: 1,
            run_root: folder.path().join("run"),
            osdi: planned.osdi.clone(),
            library: None,
            cache: None,
        })
        .unwrap();
        let values = pool.run(&planned.jobs[..1]).remove(0).remove(0).unwrap().values;
        let run = &planned.runs[0];
        let edges = output_figures(run, &values).unwrap();
        eprintln!("INVx1 rise slew {:.3} ps, fall slew {:.3} ps", edges.rise.slew_ps, edges.fall.slew_ps);
        assert!(edges.rise.slew_ps > 0.0 && edges.fall.slew_ps > 0.0);

        // Drop each crossing of the output in turn
        let crossings: Vec<&String> = values.keys().filter(|name| name.starts_with("s1")).collect();
        assert!(crossings.len() >= 10, "{crossings:?}");
        for name in crossings {
            let mut broken = values.clone();
            broken.remove(name);
            let error = format!("{:#}", output_figures(run, &broken).unwrap_err());
            assert!(error.contains(name.as_str()), "{name}: {error}");
        }
    }
}
