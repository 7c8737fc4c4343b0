// Static delay calculator

pub mod loads;
pub mod miller;
pub mod plan;
pub mod report;
pub mod ring;
pub mod sdc;
pub mod timer;
pub mod verilog;

use std::collections::BTreeMap;
use std::path::PathBuf;

use anyhow::{Result, bail};

use crate::edge::{Edge, PerEdge};
use crate::kit::thresholds::Thresholds;
use crate::liberty::header::Header;
use crate::liberty::library::Library;
use crate::liberty::timing::TimingLibrary;
use loads::{LibertyLoads, Loads, ReportLoads};
use miller::MillerCaps;
pub use ring::RingTiming;
use sdc::{Constraints, read_sdc};
use timer::{Cut, Graph, Timed, time_miller};
use verilog::{Netlist, liberty_pin_orders, read_verilog_with};

/// Where a receiving pin's capacitance comes from.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum LoadModel {
    /// The Liberty that holds the tables, as OpenSTA 3.1.0 reads it for max analysis.
    Liberty,
    /// C_gate from ucslew's pins report.
    Gate,
    /// C_switch from ucslew's pins report.
    Switch,
    /// C_gate plus the share of C_miller that each receiver's output has
    /// swung when its driver crosses its end threshold.
    Miller,
}

impl LoadModel {
    pub const ALL: [LoadModel; 4] = [LoadModel::Liberty, LoadModel::Gate, LoadModel::Switch, LoadModel::Miller];

    pub fn name(self) -> &'static str {
        match self {
            LoadModel::Liberty => "liberty",
            LoadModel::Gate => "gate",
            LoadModel::Switch => "switch",
            LoadModel::Miller => "miller",
        }
    }

    pub fn parse(text: &str) -> Result<LoadModel> {
        match LoadModel::ALL.iter().find(|model| model.name() == text) {
            Some(model) => Ok(*model),
            None => bail!("unknown load model '{text}' (liberty, gate, switch or miller)"),
        }
    }
}

/// Arrival and slew of one edge at one pin, in ps.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EdgeTiming {
    pub arrival_ps: f64,
    pub slew_ps: f64,
}

/// Timing of one pin: an input port, an instance pin (`instance/PIN`) or an
/// output port. An edge with no arrival (a constant pin, or a pin that no live
/// arc reaches) is `None`.
#[derive(Debug, Clone, PartialEq)]
pub struct PinTiming {
    pub name: String,
    pub rise: Option<EdgeTiming>,
    pub fall: Option<EdgeTiming>,
    /// Load that the pin drives per edge, in fF (drivers only).
    pub load_ff: Option<PerEdge<f64>>,
    /// Setup required time per edge, in ps, where a check or an output delay
    /// constrains the pin; slack is required less arrival.
    pub required_ps: PerEdge<Option<f64>>,
}

impl PinTiming {
    pub fn edge(&self, edge: Edge) -> Option<EdgeTiming> {
        match edge {
            Edge::Rise => self.rise,
            Edge::Fall => self.fall,
        }
    }
}

/// Every pin of a timed netlist, in topological order.
#[derive(Debug, Clone, PartialEq)]
pub struct Timing {
    pub pins: Vec<PinTiming>,
}

impl Timing {
    pub fn pin(&self, name: &str) -> Option<&PinTiming> {
        self.pins.iter().find(|pin| pin.name == name)
    }
}

/// What one calculator run reads.
#[derive(Debug, Clone)]
pub struct Design {
    pub netlist: PathBuf,
    pub libraries: Vec<PathBuf>,
    pub sdc: PathBuf,
    pub load_model: LoadModel,
    /// ucslew's pins report, for the gate, switch and miller models.
    pub caps: Option<PathBuf>,
}

/// How receivers load their nets in a run.
enum Receivers {
    Fixed(Box<dyn Loads>),
    Miller(MillerCaps, Thresholds),
}

/// A design read from its files.
struct ReadDesign {
    netlist: Netlist,
    libraries: Vec<TimingLibrary>,
    constraints: Constraints,
    receivers: Receivers,
}

impl ReadDesign {
    /// Times the graph, with the loop opened at a cut where there is one.
    fn time(&self, graph: &Graph, cut: Option<&Cut>) -> Result<Timed> {
        match &self.receivers {
            Receivers::Fixed(loads) => {
                let net_loads = graph.net_loads(&self.constraints, loads.as_ref())?;
                graph.time_with(&self.constraints, &net_loads, cut)
            }
            Receivers::Miller(caps, thresholds) => {
                Ok(time_miller(graph, &self.constraints, caps, thresholds, cut)?.0)
            }
        }
    }
}

/// Reads a design's files and the model's capacitances.
fn read_design(design: &Design) -> Result<ReadDesign> {
    if design.libraries.is_empty() {
        bail!("no Liberty file given");
    }
    // Read the libraries, keeping each cell's pin order for positional connections
    let mut pin_orders = BTreeMap::new();
    let mut libraries = Vec::new();
    for path in &design.libraries {
        let library = Library::read(path)?;
        for (cell, order) in liberty_pin_orders(&library) {
            pin_orders.entry(cell).or_insert(order);
        }
        libraries.push(TimingLibrary::from_library(&library)?);
    }
    let netlist = read_verilog_with(&design.netlist, None, &|cell| pin_orders.get(cell).cloned())?;
    let constraints = read_sdc(&design.sdc, &netlist)?;
    let receivers = match (design.load_model, &design.caps) {
        (LoadModel::Liberty, None) => Receivers::Fixed(Box::new(LibertyLoads)),
        (LoadModel::Liberty, Some(path)) => {
            bail!("--caps {} is read only by the gate, switch and miller load models", path.display())
        }
        (LoadModel::Miller, Some(path)) => {
            // Thresholds of the first library, which holds the tables' measurement
            let header = Header::read(&design.libraries[0])?;
            Receivers::Miller(MillerCaps::read(path)?, Thresholds::from_header(&header)?)
        }
        (model, Some(path)) => Receivers::Fixed(Box::new(ReportLoads::read(path, model)?)),
        (model, None) => bail!("the {} load model needs ucslew's pins report (--caps)", model.name()),
    };
    Ok(ReadDesign { netlist, libraries, constraints, receivers })
}

/// Times a design: rise and fall arrival and slew at every pin.
pub fn time_design(design: &Design) -> Result<Timing> {
    let read = read_design(design)?;
    let graph = Graph::build(&read.netlist, &read.libraries)?;
    Ok(read.time(&graph, None)?.timing)
}

/// Times a netlist already read against libraries already read, under the
/// `liberty` load model, for callers that time many small netlists.
pub(crate) fn time_read(netlist: &Netlist, constraints: &Constraints, libraries: &[TimingLibrary]) -> Result<Timing> {
    let graph = Graph::build(netlist, libraries)?;
    let net_loads = graph.net_loads(constraints, &LibertyLoads)?;
    Ok(graph.time_with(constraints, &net_loads, None)?.timing)
}

/// Times a ring: the period as the sum of its stages' rise and fall delays.
pub fn time_ring(design: &Design) -> Result<RingTiming> {
    ring_of(&read_design(design)?)
}

/// The ring of a design already read.
fn ring_of(read: &ReadDesign) -> Result<RingTiming> {
    let graph = Graph::build(&read.netlist, &read.libraries)?;
    ring::ring_timing(&graph, &|cut| read.time(&graph, Some(cut)))
}

/// Reads a design for a command, noting input slews the SDC leaves at 0 ps.
fn read_noted(design: &Design) -> Result<ReadDesign> {
    let read = read_design(design)?;
    if let Some(note) = read.constraints.transition_note() {
        eprintln!("{note}");
    }
    Ok(read)
}

/// Pins that pick the reported path: a port, an instance pin, or an
/// instance (its clock pins as a start, its checked data pins as an end).
#[derive(Debug, Clone, Default, PartialEq)]
pub struct PathSelection {
    pub from: Option<String>,
    pub through: Option<String>,
    pub to: Option<String>,
}

impl PathSelection {
    pub fn is_empty(&self) -> bool {
        self.from.is_none() && self.through.is_none() && self.to.is_none()
    }
}

impl ReadDesign {
    /// Net loads under the design's model; the miller model's settled loads.
    fn loads(&self, graph: &Graph) -> Result<Vec<PerEdge<f64>>> {
        match &self.receivers {
            Receivers::Fixed(loads) => graph.net_loads(&self.constraints, loads.as_ref()),
            Receivers::Miller(caps, thresholds) => Ok(time_miller(graph, &self.constraints, caps, thresholds, None)?.2),
        }
    }
}

/// The setup path with the least slack among those the selection allows,
/// or None where no checked path is left. A name that stands for no node
/// is an error.
pub fn checked_path(
    graph: &Graph,
    constraints: &Constraints,
    loads: &[PerEdge<f64>],
    timed: &Timed,
    selection: &PathSelection,
) -> Result<Option<report::CheckedPath>> {
    let named = |name: &str, start: bool, what: &str| -> Result<Vec<usize>> {
        let nodes = timed.resolve(name, start);
        if nodes.is_empty() {
            bail!("{what} {name} names no port, pin or {}", if start { "register" } else { "checked register" });
        }
        Ok(nodes)
    };

    // Launch from the --from starts only
    let launched = match &selection.from {
        Some(name) => graph.time_from(constraints, loads, None, Some(&named(name, true, "--from")?))?,
        None => graph.time_with(constraints, loads, None)?,
    };

    // Through a pin: launch again from it alone, at the arrival it had
    let through = match &selection.through {
        Some(name) => {
            let node = named(name, false, "--through")?[0];
            let edge = |edge: Edge| EdgeTiming {
                arrival_ps: launched.arrival(node, edge).unwrap_or(f64::NEG_INFINITY),
                slew_ps: launched.slew(node, edge),
            };
            let cut = Cut { node, timing: PerEdge { rise: edge(Edge::Rise), fall: edge(Edge::Fall) } };
            Some((node, graph.time_from(constraints, loads, Some(&cut), Some(&[]))?))
        }
        None => None,
    };
    let last = through.as_ref().map_or(&launched, |(_, run)| run);

    // Pick the end with the least slack
    let ends = selection.to.as_deref().map(|name| named(name, false, "--to")).transpose()?;
    let Some((end, edge, check, slack)) = last.worst_end(ends.as_deref()) else { return Ok(None) };
    if !slack.is_finite() {
        return Ok(None);
    }
    let mut points = last.path_to(end, edge).expect("an end with an arrival has a path");

    // Join the path up to the through pin in front
    if let Some((node, _)) = &through {
        let mut before = launched.path_to(*node, points[0].edge).expect("the through pin had an arrival");
        before.pop();
        before.extend(points);
        points = before;
    }
    Ok(Some(report::CheckedPath { points, check, slack_ps: slack }))
}

/// `ucslew sta`: prints the pin table (unless `path_only`) and a path: the
/// setup path with the least slack where the SDC creates a clock, else the
/// latest path to an output port.
pub fn run_cli(design: &Design, path_only: bool, selection: &PathSelection) -> Result<()> {
    let read = read_noted(design)?;
    let graph = Graph::build(&read.netlist, &read.libraries)?;
    let loads = read.loads(&graph)?;
    let timed = graph.time_with(&read.constraints, &loads, None)?;
    if !path_only {
        println!("Load model: {}\n", design.load_model.name());
        print!("{}", report::pin_table(&timed.timing));
        println!();
    }
    if timed.clock().is_none() {
        if !selection.is_empty() {
            bail!("--from, --through and --to pick a setup path, and the SDC creates no clock");
        }
        print!("{}", report::path_report(&timed));
        return Ok(());
    }
    match checked_path(&graph, &read.constraints, &loads, &timed, selection)? {
        Some(path) => print!("{}", report::checked_report(&timed, &path)),
        None => println!("No paths found."),
    }
    Ok(())
}

/// `ucslew ring`: prints the stages and the period.
pub fn ring_cli(design: &Design) -> Result<()> {
    let timing = ring_of(&read_noted(design)?)?;
    println!("Load model: {}\n", design.load_model.name());
    print!("{}", ring::report(&timing));
    Ok(())
}
