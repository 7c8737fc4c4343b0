// written-paths: OpenSTA on ucslew's written Liberty against ngspice

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use serde::Deserialize;

use super::left_out::{LeftOutCase, left_out_verdict};
use super::opensta::{CaseLiberty, OpenstaCase, SCRIPT, StaInputs, StaOutput, chain_cases_in, flavour_netlist};
use super::spice_paths::{CHAIN_FOLDER, JobResult, PlannedRun, Reader, SpiceRun, Transistor, output_ports};
use super::{CheckContext, Log};
use crate::config::Flavour;
use crate::edge::{Edge, PerEdge};
use crate::kit::capacitance_reports::{PinFigures, read_pins};
use crate::liberty::library::{Cell, Direction, Library};
use crate::liberty::rewrite::{PinValueMap, PinValues, write_with_capacitances};
use crate::spice::DeckJob;
use crate::sta::sdc::read_sdc;
use crate::sta::verilog::{Connection, Netlist, read_verilog};
use crate::sta::{Design, LoadModel, Timing};

/// Largest share of the ngspice figure that OpenSTA on the written library
/// may differ by.
pub const RELATIVE_LIMIT: f64 = 0.10;

/// Largest late error of OpenSTA on the written library at a path end whose
/// fan-in holds an XNOR2xp5 with one input held by set_case_analysis and the
/// other switching; early errors there stay held to `RELATIVE_LIMIT`.
pub const HELD_XNOR2_LATE_LIMIT: f64 = 0.15;

/// The cell name prefix of the held-side class, any flavour.
const XNOR2_PREFIX: &str = "XNOR2xp5_";

/// The ring of the six specification cells opened into a chain, below the root.
pub const RING_NETLIST: &str = "tests/cases/ring/ring_open.v";

/// Cases whose side inputs are held by set_case_analysis, below the root:
/// each names a netlist and an SDC beside the file.
pub const HELD_CASES: &str = "tests/cases/held_side/cases.toml";

/// Calculator models in the order of the table's columns.
const MODELS: [LoadModel; 4] = [LoadModel::Liberty, LoadModel::Gate, LoadModel::Switch, LoadModel::Miller];

/// One option of the capacitance study: a variant of the written library
/// whose input pins carry other values, timed in OpenSTA and not gated.
pub struct StudyOption {
    pub label: &'static str,
    pub description: &'static str,
    /// The values of a pin from its rise and fall figures.
    pub values: fn(&PinFigures, &PinFigures) -> Result<PinValues>,
}

/// The study's options, in the order of the table's columns.
pub const STUDY: [StudyOption; 3] = [
    StudyOption {
        label: "a",
        description: "edges C_switch, ranges (C_low, C_switch)",
        values: |rise, fall| pin_values(rise, fall, switch_ff, true),
    },
    StudyOption {
        label: "b",
        description: "edges C_eff, no ranges",
        values: |rise, fall| pin_values(rise, fall, effective_ff, false),
    },
    StudyOption {
        label: "c",
        description: "edges C_eff, ranges (C_low, C_eff)",
        values: |rise, fall| pin_values(rise, fall, effective_ff, true),
    },
];

/// C_switch of a pin and edge.
fn switch_ff(figures: &PinFigures) -> Result<f64> {
    Ok(figures.switch.value_ff)
}

/// C_eff of a pin and edge: the largest charge per volt of the reference runs.
pub fn effective_ff(figures: &PinFigures) -> Result<f64> {
    match &figures.effective {
        Some(effective) => Ok(effective.value_ff),
        None => bail!("{} pin {} {}: no effective capacitance in the pins report", figures.cell, figures.pin, figures.edge),
    }
}

/// A pin's values with each edge from `edge_ff`, and ranges up to it from
/// C_low, or from the edge value where that lies lower.
fn pin_values(
    rise: &PinFigures,
    fall: &PinFigures,
    edge_ff: fn(&PinFigures) -> Result<f64>,
    ranges: bool,
) -> Result<PinValues> {
    let edges = PerEdge { rise: edge_ff(rise)?, fall: edge_ff(fall)? };
    let ranges = ranges.then_some(PerEdge {
        rise: (rise.low.value_ff.min(edges.rise), edges.rise),
        fall: (fall.low.value_ff.min(edges.fall), edges.fall),
    });
    Ok(PinValues { edges, ranges })
}

/// The tools the check drives: ngspice through the transistor side, OpenSTA
/// on one netlist, and the calculator.
pub struct Tools<'a> {
    pub transistor: &'a Transistor<'a>,
    pub opensta: &'a dyn Fn(&StaInputs) -> Result<StaOutput>,
    pub calculator: &'a dyn Fn(&Design) -> Result<Timing>,
}

/// True when an error is inside the limit.
pub fn within(error: f64) -> bool {
    error.abs() <= RELATIVE_LIMIT
}

/// The limit of one path end's gated figure.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Limit {
    /// `RELATIVE_LIMIT` either way.
    General,
    /// `HELD_XNOR2_LATE_LIMIT` late, `RELATIVE_LIMIT` early.
    HeldXnor2,
}

impl Limit {
    /// True when an error is inside the limit.
    pub fn admits(self, error: f64) -> bool {
        match self {
            Limit::General => within(error),
            Limit::HeldXnor2 => within(error) || (error > 0.0 && error <= HELD_XNOR2_LATE_LIMIT),
        }
    }

    /// The limit as printed in the tables.
    pub fn label(self) -> String {
        match self {
            Limit::General => format!("{:.0} %", 100.0 * RELATIVE_LIMIT),
            Limit::HeldXnor2 => format!("{:+.0} % late", 100.0 * HELD_XNOR2_LATE_LIMIT),
        }
    }
}

/// One path end and edge on every side, in ps.
#[derive(Debug, Clone, PartialEq)]
pub struct EndFigure {
    pub end: String,
    pub edge: Edge,
    pub spice_ps: f64,
    /// OpenSTA on the written library; the gated figure.
    pub written_ps: f64,
    /// OpenSTA on each study option's library, None where it was not timed.
    pub study_ps: Vec<Option<f64>>,
    /// The calculator on the written library, in the order of MODELS.
    pub calculated_ps: Vec<f64>,
    /// The limit of the gated figure.
    pub limit: Limit,
}

impl EndFigure {
    /// Error of a figure as a share of ngspice's.
    pub fn error(&self, value_ps: f64) -> f64 {
        (value_ps - self.spice_ps) / self.spice_ps
    }

    fn label(&self) -> String {
        format!("{} {}", self.end, self.edge)
    }
}

/// An error at one place: case, path end and edge, with the end's limit.
#[derive(Debug, Clone, PartialEq)]
pub struct Placed {
    pub place: String,
    pub error: f64,
    pub limit: Limit,
}

/// The largest error by size, the first of equals.
pub fn worst(errors: impl IntoIterator<Item = Placed>) -> Option<Placed> {
    errors.into_iter().fold(None, |worst: Option<Placed>, placed| match worst {
        Some(found) if found.error.abs() >= placed.error.abs() => Some(found),
        _ => Some(placed),
    })
}

/// The gate over a case's or a set's gated errors.
#[derive(Debug, Clone, PartialEq)]
pub struct Gate {
    /// The largest error by size.
    pub worst: Option<Placed>,
    /// The largest error by size of those past their end's limit.
    pub past: Option<Placed>,
}

impl Gate {
    /// Gate of the given errors
    pub fn of(errors: &[Placed]) -> Gate {
        Gate {
            worst: worst(errors.iter().cloned()),
            past: worst(errors.iter().filter(|placed| !placed.limit.admits(placed.error)).cloned()),
        }
    }

    /// True when there are errors and none is past its limit.
    pub fn passed(&self) -> bool {
        self.worst.is_some() && self.past.is_none()
    }

    /// The error past its limit, when it is not the worst itself.
    fn other_past(&self) -> Option<&Placed> {
        self.past.as_ref().filter(|past| Some(*past) != self.worst.as_ref())
    }
}

/// A value that must be a positive time.
fn positive(value: Option<f64>, side: &str, port: &str, edge: Edge) -> Result<f64> {
    match value {
        None => bail!("{side} has no {edge} arrival at {port}"),
        Some(value) if !value.is_finite() || value <= 0.0 => {
            bail!("{side} gives {port} a {edge} arrival of {value} ps")
        }
        Some(value) => Ok(value),
    }
}

/// OpenSTA's arrival at a port and edge.
fn sta_arrival(output: &StaOutput, port: &str, edge: Edge, side: &str) -> Result<f64> {
    let pin = output.pins.iter().find(|pin| pin.name == port).with_context(|| format!("{side} has no pin {port}"))?;
    positive(pin.arrival.get(edge).map(|printed| printed.value), side, port, edge)
}

/// A timing's arrival at a port and edge.
fn timing_arrival(timing: &Timing, port: &str, edge: Edge, side: &str) -> Result<f64> {
    let pin = timing.pin(port).with_context(|| format!("{side} has no pin {port}"))?;
    positive(pin.edge(edge).map(|value| value.arrival_ps), side, port, edge)
}

/// Every side's arrival at every output port, both edges, each port in
/// `held` under the held XNOR2xp5 limit. A missing port or edge fails, except
/// on a study option, whose figures then stay out with the reason kept.
pub fn end_figures(
    outputs: &[String],
    held: &BTreeSet<String>,
    spice: &Timing,
    written: &StaOutput,
    study: &[Option<Result<StaOutput>>],
    calculated: &[Timing],
) -> Result<(Vec<EndFigure>, Vec<String>)> {
    if outputs.is_empty() {
        bail!("the netlist has no output port to compare");
    }

    // Study options: all of an option's arrivals, or why it has none
    let mut notes = Vec::new();
    let mut study_ps: Vec<Option<Vec<f64>>> = Vec::new();
    for (option, output) in STUDY.iter().zip(study) {
        let side = format!("OpenSTA on ({})", option.label);
        let arrivals = output.as_ref().map(|output| match output {
            Ok(output) => outputs
                .iter()
                .flat_map(|port| Edge::BOTH.map(|edge| (port, edge)))
                .map(|(port, edge)| sta_arrival(output, port, edge, &side))
                .collect::<Result<Vec<f64>>>(),
            Err(error) => Err(anyhow::anyhow!("{error:#}")),
        });
        match arrivals {
            Some(Err(error)) => {
                notes.push(format!("({}) not timed: {error:#}", option.label));
                study_ps.push(None);
            }
            Some(Ok(arrivals)) => study_ps.push(Some(arrivals)),
            None => study_ps.push(None),
        }
    }

    // Pair every side at each port and edge
    let mut figures = Vec::new();
    for port in outputs {
        for edge in Edge::BOTH {
            let index = figures.len();
            let mut calculated_ps = Vec::with_capacity(MODELS.len());
            for (model, timing) in MODELS.iter().zip(calculated) {
                calculated_ps.push(timing_arrival(
                    timing,
                    port,
                    edge,
                    &format!("the calculator under {}", model.name()),
                )?);
            }
            figures.push(EndFigure {
                end: port.clone(),
                edge,
                spice_ps: timing_arrival(spice, port, edge, "ngspice")?,
                written_ps: sta_arrival(written, port, edge, "OpenSTA on the written library")?,
                study_ps: study_ps.iter().map(|arrivals| arrivals.as_ref().map(|arrivals| arrivals[index])).collect(),
                calculated_ps,
                limit: if held.contains(port) { Limit::HeldXnor2 } else { Limit::General },
            });
        }
    }
    Ok((figures, notes))
}

/// An error as printed in the tables.
fn percent(error: f64) -> String {
    format!("{:+.2} %", 100.0 * error)
}

/// One case's table: a row per path end and edge.
pub fn table(figures: &[EndFigure]) -> Vec<String> {
    let study: Vec<String> = STUDY.iter().map(|option| format!("({})", option.label)).collect();
    let models: Vec<&str> = MODELS.iter().map(|model| model.name()).collect();
    let mut rows = vec![
        format!(
            "| path end | ngspice ps | OpenSTA written ps (error) | {} | {} | limit |",
            study.join(" | "),
            models.join(" | ")
        ),
        format!("|---|---|---|{}", "---|".repeat(STUDY.len() + MODELS.len() + 1)),
    ];
    for figure in figures {
        let study: Vec<String> = figure
            .study_ps
            .iter()
            .map(|value| value.map_or("-".to_string(), |value| percent(figure.error(value))))
            .collect();
        let models: Vec<String> = figure.calculated_ps.iter().map(|value| percent(figure.error(*value))).collect();
        rows.push(format!(
            "| {} | {:.2} | {:.2} ({}) | {} | {} | {} |",
            figure.label(),
            figure.spice_ps,
            figure.written_ps,
            percent(figure.error(figure.written_ps)),
            study.join(" | "),
            models.join(" | "),
            figure.limit.label()
        ));
    }
    rows
}

/// The files that a flavour's cases share.
struct FlavourFiles {
    /// Where the renamed netlists, the study's libraries and OpenSTA's logs go.
    folder: PathBuf,
    library: PathBuf,
    /// The written library's cells, for their names and pin directions.
    cells: Vec<Cell>,
    pins: PathBuf,
    /// Per study option, its library or why it has none.
    study: Vec<Result<PathBuf>>,
}

/// Reads a flavour's written library and pins report, and writes the study's
/// libraries into `folder`. A missing or unreadable library or report is an error.
fn flavour_files(context: &CheckContext, flavour: &Flavour, corner: &str, folder: PathBuf) -> Result<FlavourFiles> {
    let library = context.liberty_path(&flavour.name, corner);
    let read = Library::read(&library).with_context(|| format!("the written library {}", library.display()))?;
    let pins = context.pins_report(&flavour.name, corner);
    let figures = read_pins(&pins)?;

    let mut study = Vec::new();
    for option in &STUDY {
        let target = folder.join(format!("ucslew_{}_{corner}_{}.lib", flavour.name, option.label));
        eprintln!("written-paths {} {corner}: writing ({}) {}", flavour.name, option.label, target.display());
        let written = study_values(&read, &figures, option, &pins)
            .and_then(|values| write_with_capacitances(&library, &target, &values))
            .map(|()| target);
        study.push(written);
    }
    Ok(FlavourFiles { folder, library, cells: read.cells, pins, study })
}

/// An option's values for every input pin of a written library.
fn study_values(library: &Library, figures: &[PinFigures], option: &StudyOption, report: &Path) -> Result<PinValueMap> {
    let mut values = PinValueMap::new();
    for cell in &library.cells {
        for pin in cell.pins_of(Direction::Input) {
            let edge = |edge: Edge| -> Result<&PinFigures> {
                figures
                    .iter()
                    .find(|figures| figures.cell == cell.name && figures.pin == pin.name && figures.edge == edge)
                    .with_context(|| {
                        format!("{} has no {edge} figures for {} pin {}", report.display(), cell.name, pin.name)
                    })
            };
            let pin_values = (option.values)(edge(Edge::Rise)?, edge(Edge::Fall)?)?;
            values.insert((cell.name.clone(), pin.name.clone()), pin_values);
        }
    }
    Ok(values)
}

/// A case timed by OpenSTA and the calculator, waiting for its ngspice job.
struct Waiting {
    outputs: Vec<String>,
    /// Output ports in the held XNOR2xp5 class.
    held: BTreeSet<String>,
    written: StaOutput,
    study: Vec<Option<Result<StaOutput>>>,
    calculated: Vec<Timing>,
    read: Reader<Timing>,
    job: usize,
}

/// What planning gave a case.
enum Planned {
    Waiting(Box<Waiting>),
    LeftOut(LeftOutCase),
}

struct PlannedCase {
    name: String,
    planned: Result<Planned>,
}

/// The cases of one flavour and corner, or why the flavour cannot run.
struct PlannedSet {
    flavour: String,
    corner: String,
    cases: Result<Vec<PlannedCase>>,
}

/// The file of held-side cases.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
struct HeldCaseFile {
    #[serde(rename = "case")]
    cases: Vec<HeldCase>,
}

/// One netlist under one SDC, both named relative to the case file.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
struct HeldCase {
    name: String,
    netlist: String,
    sdc: String,
}

/// Reads the held-side cases. A missing or garbled file, no case, an empty
/// or repeated name and a missing netlist or SDC fail.
fn held_cases(path: &Path) -> Result<Vec<OpenstaCase>> {
    let at = path.display();
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the case file {at}"))?;
    let file: HeldCaseFile = toml::from_str(&text).with_context(|| format!("cannot read the case file {at}"))?;
    if file.cases.is_empty() {
        bail!("{at} has no case");
    }
    let folder = path.parent().unwrap_or(Path::new("."));
    let mut cases: Vec<OpenstaCase> = Vec::new();
    for case in file.cases {
        if case.name.trim().is_empty() {
            bail!("{at}: a case has an empty name");
        }
        if cases.iter().any(|known| known.name == case.name) {
            bail!("{at}: two cases are named {}", case.name);
        }
        let (netlist, sdc) = (folder.join(&case.netlist), folder.join(&case.sdc));
        for file in [&netlist, &sdc] {
            if !file.is_file() {
                bail!("{at}: case {}: {} is missing", case.name, file.display());
            }
        }
        cases.push(OpenstaCase { name: case.name, netlist, sdc, flavour_specific: false, liberty: CaseLiberty::Written });
    }
    Ok(cases)
}

/// What an input pin of an instance sees in a case.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Side {
    Held,
    Tied,
    Switching,
    Open,
}

/// Nets that `assign` joins, each group named by one member, and the groups
/// tied to a constant.
struct JoinedNets {
    parent: BTreeMap<String, String>,
    tied: BTreeSet<String>,
}

impl JoinedNets {
    fn new(netlist: &Netlist) -> JoinedNets {
        let mut nets = JoinedNets { parent: BTreeMap::new(), tied: BTreeSet::new() };

        // Join each assign's target to its source net
        for assign in &netlist.assigns {
            if let Connection::Net(source) = &assign.source {
                let (target, source) = (nets.root(&assign.target), nets.root(source));
                if target != source {
                    nets.parent.insert(target, source);
                }
            }
        }

        // Mark groups tied to a constant
        for assign in &netlist.assigns {
            if let Connection::Constant(_) = assign.source {
                let root = nets.root(&assign.target);
                nets.tied.insert(root);
            }
        }
        nets
    }

    /// The name of a net's group.
    fn root(&self, net: &str) -> String {
        let mut net = net;
        while let Some(parent) = self.parent.get(net) {
            net = parent;
        }
        net.to_string()
    }
}

/// The output ports of a netlist whose fan-in holds an XNOR2xp5 (any
/// flavour) with one of A and B held by the SDC's set_case_analysis and the
/// other neither held nor tied. A pin is held when the SDC names it as
/// `instance/PIN`, or names an input port whose net reaches it directly or
/// through `assign`; 1'b0 and 1'b1 in the netlist tie a pin, not hold it.
/// Pin directions come from `cells`. A missing or unreadable SDC, an unknown
/// cell or pin, and a pin neither input nor output fail.
fn held_xnor2_ends(netlist: &Netlist, sdc: &Path, cells: &[Cell]) -> Result<BTreeSet<String>> {
    let constraints = read_sdc(sdc, netlist)?;
    let nets = JoinedNets::new(netlist);
    let held_nets: BTreeSet<String> = netlist
        .ports
        .iter()
        .filter(|port| port.direction.is_input() && constraints.case_analysis.contains_key(&port.name))
        .map(|port| nets.root(&port.name))
        .collect();

    // Find each net's driver, each instance's input nets, and the class instances
    let mut drivers: BTreeMap<String, usize> = BTreeMap::new();
    let mut fan_in: Vec<Vec<String>> = Vec::new();
    let mut in_class: Vec<bool> = Vec::new();
    for (index, instance) in netlist.instances.iter().enumerate() {
        let at = format!("{}:{}: instance {}", netlist.origin, instance.line, instance.name);
        let cell = cells
            .iter()
            .find(|cell| cell.name == instance.cell)
            .with_context(|| format!("{at}: the written library has no cell {}", instance.cell))?;
        let mut inputs = Vec::new();
        for (pin, connection) in &instance.connections {
            let direction =
                cell.pin(pin).with_context(|| format!("{at}: cell {} has no pin {pin}", cell.name))?.direction;
            match (direction, connection) {
                (Direction::Output, Connection::Net(net)) => {
                    drivers.insert(nets.root(net), index);
                }
                (Direction::Input, Connection::Net(net)) => inputs.push(nets.root(net)),
                (Direction::Input | Direction::Output, _) => {}
                (Direction::Inout | Direction::Internal, _) => {
                    bail!("{at}: pin {pin} of cell {} is neither input nor output", cell.name)
                }
            }
        }
        fan_in.push(inputs);
        let side = |pin: &str| -> Side {
            if constraints.case_analysis.contains_key(&format!("{}/{pin}", instance.name)) {
                return Side::Held;
            }
            match instance.connections.iter().find(|(name, _)| name == pin).map(|(_, connection)| connection) {
                Some(Connection::Net(net)) => {
                    let root = nets.root(net);
                    if held_nets.contains(&root) {
                        Side::Held
                    } else if nets.tied.contains(&root) {
                        Side::Tied
                    } else {
                        Side::Switching
                    }
                }
                Some(Connection::Constant(_)) => Side::Tied,
                Some(Connection::Open) | None => Side::Open,
            }
        };
        in_class.push(
            instance.cell.starts_with(XNOR2_PREFIX)
                && matches!((side("A"), side("B")), (Side::Held, Side::Switching) | (Side::Switching, Side::Held)),
        );
    }

    // Walk each output port's fan-in back to the input ports
    let mut ends = BTreeSet::new();
    for port in netlist.ports.iter().filter(|port| port.direction.is_output()) {
        let mut seen = BTreeSet::new();
        let mut queue = vec![nets.root(&port.name)];
        while let Some(net) = queue.pop() {
            let Some(&index) = drivers.get(&net) else { continue };
            if !seen.insert(index) {
                continue;
            }
            if in_class[index] {
                ends.insert(port.name.clone());
                break;
            }
            queue.extend(fan_in[index].iter().cloned());
        }
    }
    Ok(ends)
}

/// The chains, the opened ring and the held-side cases.
fn cases(root: &Path) -> Result<Vec<OpenstaCase>> {
    let mut cases = chain_cases_in(root, &[CHAIN_FOLDER])?;
    let ring = root.join(RING_NETLIST);
    let sdc = ring.with_extension("sdc");
    for path in [&ring, &sdc] {
        if !path.is_file() {
            bail!("{} is missing", path.display());
        }
    }
    let name = ring.file_stem().and_then(|stem| stem.to_str()).unwrap_or("ring_open").to_string();
    cases.push(OpenstaCase { name, netlist: ring, sdc, flavour_specific: false, liberty: CaseLiberty::Written });
    cases.extend(held_cases(&root.join(HELD_CASES))?);
    Ok(cases)
}

/// Times one case in OpenSTA and the calculator and plans its ngspice job,
/// unless it needs a cell the written library leaves out.
fn plan_case(
    context: &CheckContext,
    case: &OpenstaCase,
    flavour: &Flavour,
    corner: &str,
    files: &FlavourFiles,
    tools: &Tools,
    jobs: &mut Jobs,
) -> Result<Planned> {
    let folder = &files.folder;
    let netlist = flavour_netlist(case, context.config, flavour, folder)?
        .with_context(|| format!("{}: no netlist for flavour {}", case.name, flavour.name))?;

    // Leave out a case that needs a cell the library lacks
    let read = read_verilog(&netlist)?;
    let mut missing: Vec<String> = read
        .instances
        .iter()
        .map(|instance| instance.cell.clone())
        .filter(|name| !files.cells.iter().any(|cell| cell.name == *name))
        .collect();
    missing.sort();
    missing.dedup();
    if !missing.is_empty() {
        return Ok(Planned::LeftOut(LeftOutCase {
            name: case.name.clone(),
            action: "timed",
            flavour: flavour.name.clone(),
            corner: corner.to_string(),
            library: files.library.clone(),
            cells: missing,
        }));
    }

    // Find the ends of the held XNOR2xp5 class
    let held = held_xnor2_ends(&read, &case.sdc, &files.cells)
        .with_context(|| format!("{}: cannot tell the held XNOR2xp5 ends", case.name))?;

    // OpenSTA on the written library and on each study library
    let script = context.root.join(SCRIPT);
    let opensta = |liberty: &Path, suffix: &str| -> Result<StaOutput> {
        let log = folder.join(format!("{}_{suffix}.log", case.name));
        let liberty = [liberty.to_path_buf()];
        (tools.opensta)(&StaInputs { script: &script, liberty: &liberty, netlist: &netlist, sdc: &case.sdc, log: &log })
    };
    let written = opensta(&files.library, "written")?;
    let study = STUDY
        .iter()
        .zip(&files.study)
        .map(|(option, library)| library.as_ref().ok().map(|library| opensta(library, option.label)))
        .collect();

    // The calculator under each model
    let calculated = MODELS
        .iter()
        .map(|model| {
            let design = Design {
                netlist: netlist.clone(),
                libraries: vec![files.library.clone()],
                sdc: case.sdc.clone(),
                load_model: *model,
                caps: (*model != LoadModel::Liberty).then(|| files.pins.clone()),
            };
            (tools.calculator)(&design).with_context(|| format!("the calculator under {}", model.name()))
        })
        .collect::<Result<Vec<_>>>()?;

    // The ngspice job
    let run = SpiceRun { netlist: &netlist, sdc: &case.sdc, flavour, corner };
    let PlannedRun { job, osdi, read } = (tools.transistor.chain)(&run)?;
    jobs.push((job, osdi));
    Ok(Planned::Waiting(Box::new(Waiting {
        outputs: output_ports(&netlist)?,
        held,
        written,
        study,
        calculated,
        read,
        job: jobs.len() - 1,
    })))
}

/// Planned ngspice jobs, each with the OSDI file its session loads.
type Jobs = Vec<(DeckJob, PathBuf)>;

/// Plans every case of every selected flavour and corner.
fn plan_sets(context: &CheckContext, tools: &Tools, log: &mut Log) -> Result<(Vec<PlannedSet>, Jobs)> {
    let all_cases = cases(&context.root)?;
    let mut sets = Vec::new();
    let mut jobs = Vec::new();
    for (flavour, corner) in context.sets()? {
        let folder = context.build.join("check").join("written-paths").join(format!("{}_{corner}", flavour.name));
        let files = flavour_files(context, flavour, corner, folder);
        let cases = files.map(|files| {
            log.say(format!(
                "{} {corner}: written library {}, pins report {}",
                flavour.name,
                files.library.display(),
                files.pins.display()
            ));
            for (option, library) in STUDY.iter().zip(&files.study) {
                match library {
                    Ok(library) => {
                        log.say(format!("  ({}) {}: {}", option.label, option.description, library.display()))
                    }
                    Err(error) => {
                        log.say(format!("  ({}) {}: not written: {error:#}", option.label, option.description))
                    }
                }
            }
            all_cases
                .iter()
                .map(|case| {
                    eprintln!(
                        "written-paths {} {} {corner}: OpenSTA, calculator and the ngspice deck",
                        case.name, flavour.name
                    );
                    PlannedCase {
                        name: case.name.clone(),
                        planned: plan_case(context, case, flavour, corner, &files, tools, &mut jobs),
                    }
                })
                .collect()
        });
        sets.push(PlannedSet { flavour: flavour.name.clone(), corner: corner.to_string(), cases });
    }
    Ok((sets, jobs))
}

/// The worst errors of one flavour and corner, and its failures.
struct Tally {
    gated: Vec<Placed>,
    study: Vec<Vec<Placed>>,
    models: Vec<Vec<Placed>>,
    compared: usize,
    left_out: usize,
    failed: usize,
}

impl Tally {
    fn new() -> Tally {
        Tally {
            gated: Vec::new(),
            study: STUDY.iter().map(|_| Vec::new()).collect(),
            models: MODELS.iter().map(|_| Vec::new()).collect(),
            compared: 0,
            left_out: 0,
            failed: 0,
        }
    }

    fn add(&mut self, case: &str, figures: &[EndFigure]) {
        for figure in figures {
            let place = |error: f64| Placed { place: format!("{case} {}", figure.label()), error, limit: figure.limit };
            self.gated.push(place(figure.error(figure.written_ps)));
            for (found, value) in self.study.iter_mut().zip(&figure.study_ps) {
                if let Some(value) = value {
                    found.push(place(figure.error(*value)));
                }
            }
            for (found, value) in self.models.iter_mut().zip(&figure.calculated_ps) {
                found.push(place(figure.error(*value)));
            }
        }
    }

    /// The gate over the set's gated errors and whether the set passes.
    fn verdict(&self) -> (Gate, bool) {
        let gate = Gate::of(&self.gated);
        let passed = self.failed == 0 && gate.passed();
        (gate, passed)
    }
}

/// An error, its place and its limit, as the summary prints them.
fn placed_cell(placed: &Placed) -> String {
    format!("{} ({}, limit {})", percent(placed.error), placed.place, placed.limit.label())
}

/// A worst error as a summary cell.
fn worst_cell(errors: &[Placed]) -> String {
    worst(errors.iter().cloned()).map_or("-".to_string(), |found| format!("{} ({})", percent(found.error), found.place))
}

/// The summary row of one flavour and corner.
fn summary_row(flavour: &str, corner: &str, tally: &Tally) -> String {
    let (gate, passed) = tally.verdict();
    let verdict = match (passed, gate.other_past()) {
        (true, _) => "PASS".to_string(),
        (false, None) => "FAIL".to_string(),
        (false, Some(past)) => format!("FAIL, past its limit: {}", placed_cell(past)),
    };
    let mut row = format!(
        "| {flavour} | {corner} | {} | {} | {} | {verdict} |",
        tally.compared,
        tally.left_out,
        gate.worst.as_ref().map_or("-".to_string(), placed_cell),
    );
    for errors in tally.study.iter().chain(&tally.models) {
        row += &format!(" {} |", worst_cell(errors));
    }
    row
}

/// Reads one case's result into its table and the tally; false when it fails.
fn report_case(
    label: &str,
    case: &str,
    planned: Planned,
    result: Option<JobResult>,
    root: &Path,
    tally: &mut Tally,
    log: &mut Log,
) -> Result<bool> {
    let waiting = match planned {
        Planned::LeftOut(left_out) => {
            let verdict = left_out_verdict(root, &left_out)?;
            for line in &verdict.lines {
                log.say(line.clone());
            }
            tally.left_out += 1;
            return Ok(verdict.listed());
        }
        Planned::Waiting(waiting) => *waiting,
    };
    let result = result.context("the ngspice pass gave the case no result")?;
    let spice = (waiting.read)(result)?;
    let (figures, notes) =
        end_figures(&waiting.outputs, &waiting.held, &spice, &waiting.written, &waiting.study, &waiting.calculated)?;
    log.say(format!("{label}:"));
    if !waiting.written.kit_warnings.is_empty() {
        log.say(format!("  OpenSTA warned {} times on the written library", waiting.written.kit_warnings.len()));
        for warning in &waiting.written.kit_warnings {
            log.detail(format!("    {warning}"));
        }
    }
    for row in table(&figures) {
        log.say(row);
    }
    for note in notes {
        log.say(format!("  {note}"));
    }
    tally.add(case, &figures);
    tally.compared += 1;
    let gated: Vec<Placed> = figures
        .iter()
        .map(|figure| Placed { place: figure.label(), error: figure.error(figure.written_ps), limit: figure.limit })
        .collect();
    let gate = Gate::of(&gated);
    let case_worst = gate.worst.as_ref().expect("a compared case has figures");
    let past = gate.other_past().map_or(String::new(), |past| {
        format!("; past its limit: {} at {} (limit {})", percent(past.error), past.place, past.limit.label())
    });
    let passed = gate.passed();
    log.say(format!(
        "{label}: worst OpenSTA written error {} at {} (limit {}){past}: {}\n",
        percent(case_worst.error),
        case_worst.place,
        case_worst.limit.label(),
        if passed { "PASS" } else { "FAIL" }
    ));
    Ok(passed)
}

/// Runs the check: plans every case of every selected flavour, runs all
/// ngspice jobs in one pass, then compares each case.
pub fn written_paths(context: &CheckContext, tools: &Tools, log: &mut Log) -> Result<bool> {
    let (sets, jobs) = plan_sets(context, tools, log)?;

    // Run every planned job together
    let (jobs, osdi): (Vec<DeckJob>, Vec<PathBuf>) = jobs.into_iter().unzip();
    let mut osdi_once: Vec<PathBuf> = Vec::new();
    for path in osdi {
        if !osdi_once.contains(&path) {
            osdi_once.push(path);
        }
    }
    eprintln!("written-paths: {} ngspice runs", jobs.len());
    let results = (tools.transistor.run)(&jobs, &osdi_once);
    if results.len() != jobs.len() {
        bail!("the ngspice pass gave {} results for {} jobs", results.len(), jobs.len());
    }
    let mut results: Vec<Option<JobResult>> = results.into_iter().map(Some).collect();

    // Compare each case, flavour by flavour
    let mut summary = Vec::new();
    let mut passed = true;
    for set in sets {
        let cases = match set.cases {
            Ok(cases) => cases,
            Err(error) => {
                log.say(format!("{} {}: cannot run: {error:#}\n", set.flavour, set.corner));
                summary.push(format!(
                    "| {} | {} | - | - | cannot run | FAIL |{}",
                    set.flavour,
                    set.corner,
                    " - |".repeat(STUDY.len() + MODELS.len())
                ));
                passed = false;
                continue;
            }
        };
        let mut tally = Tally::new();
        for case in cases {
            let label = format!("{} {} {}", case.name, set.flavour, set.corner);
            let outcome = case.planned.and_then(|planned| {
                let result = match &planned {
                    Planned::Waiting(waiting) => results[waiting.job].take(),
                    Planned::LeftOut(_) => None,
                };
                report_case(&label, &case.name, planned, result, &context.root, &mut tally, log)
            });
            match outcome {
                Ok(true) => {}
                Ok(false) => tally.failed += 1,
                Err(error) => {
                    log.say(format!("{label}: cannot compare: {error:#}\n"));
                    tally.failed += 1;
                }
            }
        }
        let (gate, set_passed) = tally.verdict();
        if let Some(gated) = gate.worst {
            log.figure(format!("{} {} worst OpenSTA written error", set.flavour, set.corner), 100.0 * gated.error, "%");
        }
        passed &= set_passed;
        summary.push(summary_row(&set.flavour, &set.corner, &tally));
    }

    // Summary per flavour, after the class bound and its reason
    log.say(format!(
        "Class bound: a path end whose fan-in holds an XNOR2xp5 with one input held by set_case_analysis \
         and the other switching may be up to {} against ngspice, because OpenSTA takes each output's slew \
         as the largest over every timing group into it, false `when` groups and groups from a held pin \
         included, while the per-arc tables are exact; this bound covers late errors only, and early \
         errors there stay held to {}.",
        Limit::HeldXnor2.label(),
        Limit::General.label()
    ));
    log.say(format!(
        "Worst arrival error against ngspice per flavour (gated: OpenSTA on the written library, limit {}, \
         or {} at the class's ends):",
        Limit::General.label(),
        Limit::HeldXnor2.label()
    ));
    for option in &STUDY {
        log.say(format!("  ({}) OpenSTA on the written library with {}", option.label, option.description));
    }
    log.say(format!(
        "| flavour | corner | cases compared | left out | worst OpenSTA written error | verdict | {} | {} |",
        STUDY.iter().map(|option| format!("({})", option.label)).collect::<Vec<_>>().join(" | "),
        MODELS.iter().map(|model| format!("calculator {}", model.name())).collect::<Vec<_>>().join(" | ")
    ));
    log.say(format!("|---|---|---|---|---|---|{}", "---|".repeat(STUDY.len() + MODELS.len())));
    for row in summary {
        log.say(row);
    }
    Ok(passed)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::check::opensta::{Printed, StaPin, parse_output};
    use crate::check::spice_paths::tests::timing;
    use crate::kit::capacitance_reports::{Output, Pick, write_pins};
    use crate::measure::plan::Plan;
    use crate::spice::PointResult;

    const ROOT: &str = env!("CARGO_MANIFEST_DIR");

    fn figure(spice: f64, written: f64) -> EndFigure {
        EndFigure {
            end: "y".to_string(),
            edge: Edge::Rise,
            spice_ps: spice,
            written_ps: written,
            study_ps: vec![Some(written), None, None],
            calculated_ps: vec![written; 4],
            limit: Limit::General,
        }
    }

    /// A gated error at `place` under `limit`.
    fn placed(place: &str, error: f64, limit: Limit) -> Placed {
        Placed { place: place.to_string(), error, limit }
    }

    #[test]
    fn limit_just_inside_and_just_past() {
        // 10 % of 100 ps on both sides
        for (written, inside) in [(109.99, true), (110.01, false), (90.01, true), (89.99, false)] {
            let figure = figure(100.0, written);
            assert_eq!(within(figure.error(figure.written_ps)), inside, "{written}");
        }
    }

    #[test]
    fn held_xnor2_limit_just_inside_and_just_past() {
        // 15 % late and 10 % early of 100 ps on a class end, 10 % late elsewhere
        for (written, limit, inside) in [
            (114.99, Limit::HeldXnor2, true),
            (115.01, Limit::HeldXnor2, false),
            (89.99, Limit::HeldXnor2, false),
            (90.01, Limit::HeldXnor2, true),
            (110.01, Limit::General, false),
        ] {
            let figure = EndFigure { limit, ..figure(100.0, written) };
            let error = figure.error(figure.written_ps);
            eprintln!("{written} ps against 100 ps under {}: {}", limit.label(), percent(error));
            assert_eq!(limit.admits(error), inside, "{written} under {limit:?}");
            let gate = Gate::of(&[placed("y rise", error, limit)]);
            assert_eq!(gate.passed(), inside, "{written} under {limit:?}");
        }
        assert_eq!(Limit::General.label(), "10 %");
        assert_eq!(Limit::HeldXnor2.label(), "+15 % late");
    }

    #[test]
    fn gate_names_an_end_past_its_limit_in_both_orders() {
        // +14 % on a class end is the worst and passes; +10.5 % elsewhere is past its limit
        let class = placed("a", 0.14, Limit::HeldXnor2);
        let general = placed("b", 0.105, Limit::General);
        for errors in [vec![class.clone(), general.clone()], vec![general.clone(), class.clone()]] {
            let gate = Gate::of(&errors);
            eprintln!("gate over {:?}: {gate:?}", errors.iter().map(|found| &found.place).collect::<Vec<_>>());
            assert_eq!(gate.worst.as_ref().unwrap().place, "a");
            assert_eq!(gate.other_past().unwrap().place, "b");
            assert!(!gate.passed());
        }

        // The worst past its limit is not named twice; two past their limits give the larger
        let late = placed("c", 0.16, Limit::HeldXnor2);
        for errors in [vec![late.clone(), general.clone()], vec![general.clone(), late.clone()]] {
            let gate = Gate::of(&errors);
            assert_eq!(gate.past.as_ref().unwrap().place, "c");
            assert!(gate.other_past().is_none() && !gate.passed());
        }
        assert!(!Gate::of(&[]).passed());

        // The summary names both, in either order of the cases
        let class = [EndFigure { limit: Limit::HeldXnor2, ..figure(100.0, 114.0) }];
        let general = [figure(100.0, 110.5)];
        for cases in [[("held", &class), ("chain", &general)], [("chain", &general), ("held", &class)]] {
            let mut tally = Tally::new();
            for (case, figures) in cases {
                tally.add(case, figures);
            }
            let row = summary_row("R", "tt", &tally);
            eprintln!("{row}");
            assert!(row.starts_with(
                "| R | tt | 0 | 0 | +14.00 % (held y rise, limit +15 % late) \
                 | FAIL, past its limit: +10.50 % (chain y rise, limit 10 %) |"
            ));
        }
    }

    #[test]
    fn worst_in_both_orders() {
        let small = placed("a", 0.03, Limit::General);
        let large = placed("b", -0.08, Limit::General);
        for errors in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
            assert_eq!(worst(errors).unwrap().place, "b");
        }
        // The first of equals
        let equal = placed("c", 0.08, Limit::General);
        assert_eq!(worst([large.clone(), equal.clone()]).unwrap().place, "b");
        assert_eq!(worst([equal, large]).unwrap().place, "c");
        assert!(worst(Vec::new()).is_none());
    }

    #[test]
    fn printed_error_against_a_hand_calculation() {
        // (52.0 - 47.3) / 47.3 = +9.937 %; (a) 50.0 is +5.708 %, the calculator 45.0 is -4.863 %
        let figures = [
            EndFigure {
                study_ps: vec![Some(50.0), None, None],
                calculated_ps: vec![45.0, 47.3, 49.0, 52.1],
                ..figure(47.3, 52.0)
            },
            EndFigure { end: "y2".to_string(), limit: Limit::HeldXnor2, ..figure(100.0, 112.0) },
        ];
        let rows = table(&figures);
        for row in &rows {
            eprintln!("{row}");
        }
        assert_eq!(
            rows[0],
            "| path end | ngspice ps | OpenSTA written ps (error) | (a) | (b) | (c) | liberty | gate | switch | miller | limit |"
        );
        assert_eq!(
            rows[2],
            "| y rise | 47.30 | 52.00 (+9.94 %) | +5.71 % | - | - | -4.86 % | +0.00 % | +3.59 % | +10.15 % | 10 % |"
        );
        assert_eq!(
            rows[3],
            "| y2 rise | 100.00 | 112.00 (+12.00 %) | +12.00 % | - | - | +12.00 % | +12.00 % | +12.00 % | +12.00 % | +15 % late |"
        );
        assert!(within(figures[0].error(52.0)));
    }

    fn sta_output(pins: &[(&str, Option<f64>, Option<f64>)]) -> StaOutput {
        let printed = |value: f64| Printed { value, rounding: 0.5e-6 };
        StaOutput {
            version: "3.1.0".to_string(),
            pins: pins
                .iter()
                .enumerate()
                .map(|(line, &(name, rise, fall))| StaPin {
                    name: name.to_string(),
                    line: line + 1,
                    arrival: PerEdge { rise: rise.map(printed), fall: fall.map(printed) },
                    slew: PerEdge { rise: printed(10.0), fall: printed(10.0) },
                    required: PerEdge { rise: None, fall: None },
                    slack: PerEdge { rise: None, fall: None },
                })
                .collect(),
            paths: Vec::new(),
            kit_warnings: Vec::new(),
        }
    }

    #[test]
    fn missing_or_garbled_arrivals_fail() {
        let outputs = ["y".to_string()];
        let spice = timing(&[("y", 50.0, 60.0)]);
        let models: Vec<Timing> = (0..4).map(|_| timing(&[("y", 51.0, 61.0)])).collect();
        let written = sta_output(&[("y", Some(52.0), Some(62.0))]);
        let study = [Some(Ok(written.clone())), Some(Err(anyhow::anyhow!("no effective capacitance"))), None];
        let (held, none) = (BTreeSet::from(["y".to_string()]), BTreeSet::new());
        let (figures, notes) = end_figures(&outputs, &held, &spice, &written, &study, &models).unwrap();
        assert_eq!(figures.len(), 2);
        assert!(figures.iter().all(|figure| figure.limit == Limit::HeldXnor2));
        assert_eq!(figures[1].study_ps, [Some(62.0), None, None]);
        assert_eq!(notes, ["(b) not timed: no effective capacitance"]);

        // OpenSTA on the written library without the port, without an edge, or with no time
        let fails = |written: StaOutput, expected: &str| {
            let error = end_figures(&outputs, &none, &spice, &written, &study, &models).unwrap_err().to_string();
            assert!(error.contains(expected), "{expected}: {error}");
        };
        fails(sta_output(&[("z", Some(52.0), Some(62.0))]), "OpenSTA on the written library has no pin y");
        fails(sta_output(&[("y", Some(52.0), None)]), "has no fall arrival at y");
        fails(sta_output(&[("y", Some(f64::NAN), Some(62.0))]), "gives y a rise arrival of NaN ps");

        // A study option without the port stays out of the table, with its reason
        let study = [Some(Ok(sta_output(&[("y", Some(52.0), None)]))), None, None];
        let (figures, notes) = end_figures(&outputs, &none, &spice, &written, &study, &models).unwrap();
        assert_eq!(figures[0].study_ps, [None, None, None]);
        assert_eq!(notes, ["(a) not timed: OpenSTA on (a) has no fall arrival at y"]);

        // ngspice or the calculator without the port, and no port at all
        assert!(end_figures(&outputs, &none, &timing(&[("x", 1.0, 1.0)]), &written, &study, &models).is_err());
        let lacking: Vec<Timing> = (0..4).map(|_| timing(&[("x", 1.0, 1.0)])).collect();
        assert!(end_figures(&outputs, &none, &spice, &written, &study, &lacking).is_err());
        assert!(end_figures(&[], &none, &spice, &written, &study, &models).is_err());
    }

    /// A pins report whose C_switch and C_low are the library's edge values and lower range ends.
    fn pins_report_of(library: &Path, report: &Path) {
        let read = Library::read(library).unwrap();
        let mut figures = Vec::new();
        for cell in &read.cells {
            for pin in cell.pins_of(Direction::Input) {
                for edge in Edge::BOTH {
                    let (value, range) = match edge {
                        Edge::Rise => (pin.rise_capacitance, pin.rise_capacitance_range),
                        Edge::Fall => (pin.fall_capacitance, pin.fall_capacitance_range),
                    };
                    let (value, low) = (value.unwrap(), range.unwrap().0);
                    let pick = |value_ff| Pick { value_ff, state: "-".to_string(), output: Output::Switch };
                    figures.push(PinFigures {
                        cell: cell.name.clone(),
                        pin: pin.name.clone(),
                        edge,
                        switch: pick(value),
                        gate: pick(low),
                        miller_ff: value - low,
                        low: pick(low),
                        effective: None,
                    });
                }
            }
        }
        write_pins(report, &figures).unwrap();
    }

    /// Stand-in tools: ngspice gives 100 ps at every output, OpenSTA on the
    /// written library `written_ps` on nand3_fanout1 and 102 ps elsewhere and
    /// 95 ps on a study library, the calculator 98 ps. OpenSTA on a netlist named `garbled` prints text
    /// that cannot be read.
    fn run_with(context: &CheckContext, written_ps: f64) -> (Result<bool>, Log) {
        let at_outputs = |netlist: &Path, arrival: f64| -> Result<Timing> {
            let ports = output_ports(netlist)?;
            Ok(timing(&ports.iter().map(|port| (port.as_str(), arrival, arrival)).collect::<Vec<_>>()))
        };
        let chain = |run: &SpiceRun| -> Result<PlannedRun<Timing>> {
            let spice = at_outputs(run.netlist, 100.0)?;
            let mut job = crate::spice::fixtures::rc_job("chain", &[0.5]);
            job.name = format!("{} {}", run.netlist.display(), run.flavour.name);
            Ok(PlannedRun { job, osdi: PathBuf::from("nokit.osdi"), read: Box::new(move |_| Ok(spice)) })
        };
        let ring = |_: &SpiceRun, _: f64| -> Result<PlannedRun<f64>> { bail!("no closed ring in written-paths") };
        let pass = |jobs: &[DeckJob], _: &[PathBuf]| -> Vec<JobResult> {
            jobs.iter().map(|job| Ok(PointResult { hash: job.name.clone(), values: Default::default() })).collect()
        };
        let transistor = Transistor { chain: &chain, ring: &ring, run: &pass };
        let opensta = |inputs: &StaInputs| -> Result<StaOutput> {
            assert!(inputs.log.starts_with(context.build.join("check/written-paths")));
            if inputs.netlist.file_stem().unwrap() == "garbled" {
                return parse_output("opensta\t3.1.0\ntime_unit\t1e-12\npin\ty\t1\n", "garbled.log", inputs.liberty);
            }
            let arrival = match (
                inputs.liberty[0] == context.liberty_path("R", "tt"),
                inputs.netlist.ends_with("nand3_fanout1.v"),
            ) {
                (true, true) => written_ps,
                (true, false) => 102.0,
                (false, _) => 95.0,
            };
            let ports = output_ports(inputs.netlist)?;
            Ok(sta_output(&ports.iter().map(|port| (port.as_str(), Some(arrival), Some(arrival))).collect::<Vec<_>>()))
        };
        let calculator = |design: &Design| at_outputs(&design.netlist, 98.0);
        let tools = Tools { transistor: &transistor, opensta: &opensta, calculator: &calculator };
        let mut log = Log::default();
        let result = written_paths(context, &tools, &mut log);
        (result, log)
    }

    /// A project root with two chains, the opened ring and the pending list.
    fn root_with(folder: &Path, garbled: bool) -> PathBuf {
        let root = folder.join("root");
        for (from, to) in [
            ("tests/cases/chains/nand3_fanout1", "tests/cases/chains/nand3_fanout1"),
            ("tests/cases/chains/chain08_heavy_buffer", "tests/cases/chains/chain08_heavy_buffer"),
            ("tests/cases/ring/ring_open", "tests/cases/ring/ring_open"),
        ] {
            std::fs::create_dir_all(root.join(to).parent().unwrap()).unwrap();
            for extension in ["v", "sdc"] {
                std::fs::copy(
                    Path::new(ROOT).join(from).with_extension(extension),
                    root.join(to).with_extension(extension),
                )
                .unwrap();
            }
        }
        let held = root.join(HELD_CASES);
        std::fs::create_dir_all(held.parent().unwrap()).unwrap();
        for name in ["cases.toml", "xnor2_parity.v", "xnor2_parity_10ps.sdc", "xnor2_parity_80ps.sdc"] {
            std::fs::copy(Path::new(ROOT).join(HELD_CASES).with_file_name(name), held.with_file_name(name)).unwrap();
        }
        if garbled {
            let chains = root.join("tests/cases/chains");
            std::fs::copy(chains.join("nand3_fanout1.v"), chains.join("garbled.v")).unwrap();
            std::fs::copy(chains.join("nand3_fanout1.sdc"), chains.join("garbled.sdc")).unwrap();
        }
        std::fs::create_dir_all(root.join("signoff")).unwrap();
        std::fs::copy(Path::new(ROOT).join(crate::check::PROJECT_MARK), root.join(crate::check::PROJECT_MARK)).unwrap();
        root
    }

    #[test]
    fn held_case_file() {
        let cases = held_cases(&Path::new(ROOT).join(HELD_CASES)).unwrap();
        let names: Vec<&str> = cases.iter().map(|case| case.name.as_str()).collect();
        assert_eq!(names, ["xnor2_parity_10ps", "xnor2_parity_80ps"]);
        assert!(cases.iter().all(|case| case.netlist.ends_with("xnor2_parity.v") && case.liberty == CaseLiberty::Written));
        assert!(cases[1].sdc.ends_with("xnor2_parity_80ps.sdc"));

        // Missing, garbled, empty, repeated and dangling files fail
        let folder = tempfile::tempdir().unwrap();
        let file = folder.path().join("cases.toml");
        let refused = |text: Option<&str>| -> String {
            match text {
                Some(text) => std::fs::write(&file, text).unwrap(),
                None => drop(std::fs::remove_file(&file)),
            }
            let error = format!("{:#}", held_cases(&file).unwrap_err());
            eprintln!("refused: {error}");
            error
        };
        std::fs::write(folder.path().join("one.v"), "module one (); endmodule\n").unwrap();
        std::fs::write(folder.path().join("one.sdc"), "\n").unwrap();
        let one = "[[case]]\nname = \"one\"\nnetlist = \"one.v\"\nsdc = \"one.sdc\"\n";
        assert_eq!(held_cases(&{ std::fs::write(&file, one).unwrap(); file.clone() }).unwrap().len(), 1);
        assert!(refused(None).contains("cannot read the case file"));
        assert!(refused(Some("[[case]]\nname = \"one\"\n")).contains("cannot read the case file"));
        assert!(refused(Some("case = []\n")).contains("has no case"));
        assert!(refused(Some(&format!("{one}{one}"))).contains("two cases are named one"));
        assert!(refused(Some(&one.replace("\"one\"\nnetlist", "\" \"\nnetlist"))).contains("empty name"));
        assert!(refused(Some(&one.replace("one.sdc", "two.sdc"))).contains("two.sdc is missing"));
    }

    #[test]
    fn held_xnor2_class_of_each_end() {
        let cells = Library::read(&Path::new(ROOT).join("lib/ucslew_R_tt.lib")).unwrap().cells;
        let held = Path::new(ROOT).join(HELD_CASES).with_file_name("xnor2_parity.v");
        let parity = read_verilog(&held).unwrap();
        let sdc = held.with_file_name("xnor2_parity_10ps.sdc");
        let ends = |netlist: &Netlist, sdc: &Path| -> Result<Vec<String>> {
            let ends: Vec<String> = held_xnor2_ends(netlist, sdc, &cells)?.into_iter().collect();
            eprintln!("{} under {}: {ends:?}", netlist.origin, sdc.display());
            Ok(ends)
        };

        // The parity chain with pin A held by port s: every output port
        let mut every = output_ports(&held).unwrap();
        every.sort();
        assert_eq!(every.len(), 16);
        assert_eq!(ends(&parity, &sdc).unwrap(), every);

        // Without set_case_analysis, no port; held at one pin, the ports below it
        let folder = tempfile::tempdir().unwrap();
        let text = std::fs::read_to_string(&sdc).unwrap();
        let unheld = folder.path().join("unheld.sdc");
        std::fs::write(&unheld, text.replace("set_case_analysis 1 [get_ports s]\n", "")).unwrap();
        assert!(!std::fs::read_to_string(&unheld).unwrap().contains("set_case_analysis"));
        assert!(ends(&parity, &unheld).unwrap().is_empty());
        let pin = folder.path().join("pin.sdc");
        std::fs::write(&pin, text.replace("[get_ports s]", "[get_pins side7b/A]")).unwrap();
        assert_eq!(ends(&parity, &pin).unwrap(), ["y7b"]);

        // A chain whose XNOR2xp5 have B tied by 1'b0 and 1'b1: no port
        let chain = Path::new(ROOT).join("tests/cases/chains/chain10_xnor_first");
        let netlist = read_verilog(&chain.with_extension("v")).unwrap();
        assert!(netlist.instances.iter().any(|instance| instance.cell.starts_with(XNOR2_PREFIX)));
        assert!(ends(&netlist, &chain.with_extension("sdc")).unwrap().is_empty());

        // Held through assign, and tied through assign
        let joined = crate::sta::verilog::parse_verilog(
            "module joined (input a, input s, output y, output z);\n\
             wire h, t;\n\
             assign h = s;\n\
             assign t = 1'b1;\n\
             XNOR2xp5_ASAP7_75t_R held (.A(h), .B(a), .Y(y));\n\
             XNOR2xp5_ASAP7_75t_R tied (.A(a), .B(t), .Y(z));\n\
             endmodule\n",
            "joined.v",
        )
        .unwrap();
        let joined_sdc = folder.path().join("joined.sdc");
        std::fs::write(&joined_sdc, "set_case_analysis 1 [get_ports s]\n").unwrap();
        assert_eq!(ends(&joined, &joined_sdc).unwrap(), ["y"]);

        // A missing or garbled SDC fails
        let refused = |sdc: &Path| {
            let error = format!("{:#}", ends(&parity, sdc).unwrap_err());
            eprintln!("refused: {error}");
            error
        };
        assert!(refused(&folder.path().join("missing.sdc")).contains("cannot read SDC file"));
        let garbled = folder.path().join("garbled.sdc");
        std::fs::write(&garbled, "set_case_analysis 1 [get_ports s\n").unwrap();
        assert!(refused(&garbled).contains("garbled.sdc"));
    }

    #[test]
    fn stand_in_runs_pass_fail_and_refuse_missing_files() {
        let config = crate::config::Config::load(None).unwrap();
        let folder = tempfile::tempdir().unwrap();
        let build = folder.path().join("build");
        let plan = |_: &str, _: &str| -> Result<Plan> { bail!("no plan in this test") };
        let context = CheckContext {
            root: root_with(folder.path(), false),
            ..crate::check::tests::context(&config, &plan, &build)
        };
        let has = |log: &Log, wanted: &str| log.report.iter().any(|line| line.contains(wanted));

        // No library: the flavour cannot run
        eprintln!("written-paths with no written library");
        let (result, log) = run_with(&context, 104.0);
        assert!(!result.unwrap());
        assert!(
            has(&log, "R tt: cannot run: the written library") && has(&log, "| R | tt | - | - | cannot run | FAIL |")
        );

        // A library but no pins report
        eprintln!("written-paths with no pins report");
        let library = context.liberty_path("R", "tt");
        std::fs::create_dir_all(library.parent().unwrap()).unwrap();
        std::fs::copy(Path::new(ROOT).join("lib/ucslew_R_tt.lib"), &library).unwrap();
        let (result, log) = run_with(&context, 104.0);
        assert!(!result.unwrap());
        assert!(has(&log, "R tt: cannot run: cannot read report"), "{:?}", log.report);

        // Both: 4 % slow passes, and (a) is the written library again
        eprintln!("written-paths with stand-in tools, 4 % and 10.5 % slow");
        pins_report_of(&library, &context.pins_report("R", "tt"));
        let (result, log) = run_with(&context, 104.0);
        assert!(result.unwrap(), "{:?}", log.report);
        let study = build.join("check/written-paths/R_tt/ucslew_R_tt_a.lib");
        let same = |path: &Path| {
            let text = std::fs::read_to_string(path).unwrap();
            text.lines().filter(|line| line.contains("capacitance")).map(str::to_string).collect::<Vec<_>>()
        };
        assert_eq!(same(&study), same(&library));
        assert!(
            has(&log, "(b) edges C_eff, no ranges: not written: ")
                && has(&log, "no effective capacitance in the pins report")
        );
        assert!(has(&log, "| y1 rise | 100.00 | 104.00 (+4.00 %) | -5.00 % | - | - | -2.00 % |"), "{:?}", log.report);
        assert!(has(&log, "| y rise | 100.00 | 102.00 (+2.00 %) | -5.00 % | - | - | -2.00 % |"), "{:?}", log.report);
        assert!(has(
            &log,
            "| R | tt | 5 | 0 | +4.00 % (nand3_fanout1 y1 rise, limit 10 %) | PASS | -5.00 % (chain08_heavy_buffer y rise) \
             | - | - |"
        ));
        assert!(has(&log, "ring_open R tt: worst OpenSTA written error +2.00 % at y rise (limit 10 %): PASS"));

        // The held cases' ends are in the class, and the class bound is said once
        assert!(
            has(
                &log,
                "| y7c fall | 100.00 | 102.00 (+2.00 %) | -5.00 % | - | - | -2.00 % | -2.00 % | -2.00 % | -2.00 % \
                 | +15 % late |"
            ),
            "{:?}",
            log.report
        );
        assert!(has(
            &log,
            "xnor2_parity_80ps R tt: worst OpenSTA written error +2.00 % at y3a rise (limit +15 % late): PASS"
        ));
        assert_eq!(log.report.iter().filter(|line| line.starts_with("Class bound: ")).count(), 1);

        // 10.5 % slow fails
        let (result, log) = run_with(&context, 110.5);
        assert!(!result.unwrap());
        assert!(
            has(&log, "| R | tt | 5 | 0 | +10.50 % (nand3_fanout1 y1 rise, limit 10 %) | FAIL |"),
            "{:?}",
            log.report
        );

        // A case whose OpenSTA output cannot be read fails
        eprintln!("written-paths with a garbled OpenSTA output");
        let garbled = CheckContext { root: root_with(&folder.path().join("garbled"), true), ..context };
        let (result, log) = run_with(&garbled, 104.0);
        assert!(!result.unwrap());
        assert!(has(&log, "garbled R tt: cannot compare: garbled.log:3: cannot read: pin\ty\t1"), "{:?}", log.report);
        assert!(
            has(&log, "| R | tt | 5 | 0 | +4.00 % (nand3_fanout1 y1 rise, limit 10 %) | FAIL |"),
            "{:?}",
            log.report
        );

        // A cell left out of the library, with no pending row, fails by name
        eprintln!("written-paths with BUFx8 left out of the library");
        crate::check::left_out::sample_without_cell(&build, "BUFx8_ASAP7_75t_R");
        let context = CheckContext { root: root_with(&folder.path().join("left"), false), ..garbled };
        let (result, log) = run_with(&context, 104.0);
        assert!(!result.unwrap());
        assert!(
            has(&log, "chain08_heavy_buffer R tt: not timed, cell BUFx8_ASAP7_75t_R is left out of"),
            "{:?}",
            log.report
        );
        assert!(
            has(&log, "BUFx8_ASAP7_75t_R: FAIL, ")
                && has(&log, "| R | tt | 3 | 2 | +4.00 % (nand3_fanout1 y1 rise, limit 10 %) | FAIL |")
        );
    }
}
