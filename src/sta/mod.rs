// Static delay calculator

pub mod loads;
pub mod miller;
pub mod report;
pub mod ring;
pub mod sdc;
pub mod timer;
pub mod verilog;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use crate::config::{Config, Corner, Flavour};
use crate::edge::{Edge, PerEdge};
use crate::kit::header::kit_liberty_files;
use crate::kit::thresholds::Thresholds;
use crate::liberty::header::Header;
use crate::liberty::library::Library;
use crate::liberty::timing::TimingLibrary;
use loads::{LibertyLoads, Loads, ReportLoads};
use miller::MillerCaps;
pub use ring::RingTiming;
use sdc::{Constraints, read_sdc};
use timer::{Cut, Graph, PathPoint, Timed, time_miller};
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

/// The kit's Liberty files of one flavour and corner that hold every cell a
/// netlist uses, sequential cells included; a cell in no file is an error.
pub fn kit_libraries(config: &Config, flavour: &Flavour, corner: &Corner, netlist: &Path) -> Result<Vec<PathBuf>> {
    // Name the cells before their pin orders are known, for positional netlists
    let cells = verilog::cell_names(netlist)?;
    if cells.is_empty() {
        bail!("{} instantiates no cell", netlist.display());
    }
    kit_liberty_files(config, flavour, corner, &cells).with_context(|| {
        format!("the kit's Liberty of flavour {} at {} for {}", flavour.name, corner.name, netlist.display())
    })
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

/// Reads a design for the `liberty` load model: its netlist, libraries and
/// constraints, noting input slews that the SDC leaves at 0 ps.
pub(crate) fn read_liberty_design(design: &Design) -> Result<(Netlist, Vec<TimingLibrary>, Constraints)> {
    if design.load_model != LoadModel::Liberty {
        bail!("a design read for the liberty model has the {} model", design.load_model.name());
    }
    let read = read_noted(design)?;
    Ok((read.netlist, read.libraries, read.constraints))
}

/// Times a design: rise and fall arrival and slew at every pin.
pub fn time_design(design: &Design) -> Result<Timing> {
    let read = read_design(design)?;
    let graph = Graph::build(&read.netlist, &read.libraries)?;
    Ok(read.time(&graph, None)?.timing)
}

/// Times a design and gives the path its report prints, start first: the
/// setup path with the least slack where the SDC creates a clock, else the
/// latest path to an output port.
pub fn time_design_with_path(design: &Design) -> Result<(Timing, Option<Vec<PathPoint>>)> {
    let read = read_design(design)?;
    let graph = Graph::build(&read.netlist, &read.libraries)?;
    let loads = read.loads(&graph)?;
    let timed = graph.time_with(&read.constraints, &loads, None)?;
    let path = match timed.clock() {
        Some(_) => checked_path(&graph, &read.constraints, &loads, &timed, &PathSelection::default())?.map(|path| path.points),
        None => timed.worst_path(),
    };
    Ok((timed.timing, path))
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
        points.remove(0);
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

#[cfg(test)]
mod tests {
    use super::*;

    const ROOT: &str = env!("CARGO_MANIFEST_DIR");

    #[test]
    fn kit_libraries_hold_every_cell_of_the_netlist() {
        let config = Config::load(None).unwrap();
        let (flavour, corner) = (config.flavour("R").unwrap(), config.corner("tt").unwrap());

        // Flip-flops come from the sequential file
        let netlist = Path::new(ROOT).join("tests/cases/opensta/clocked.v");
        let files = kit_libraries(&config, flavour, corner, &netlist).unwrap();
        let names: Vec<String> =
            files.iter().map(|path| path.file_name().unwrap().to_string_lossy().into_owned()).collect();
        assert_eq!(
            names,
            [
                "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz",
                "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib",
                "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz"
            ]
        );

        // Positional connections: the cells are named before their pin orders are known
        let positional = Path::new(ROOT).join("tests/cases/verilog/positional.v");
        let files = kit_libraries(&config, flavour, corner, &positional).unwrap();
        assert_eq!(files.len(), 3, "{files:?}");

        // A cell in no file, and a netlist of no cell
        let folder = tempfile::tempdir().unwrap();
        let missing = folder.path().join("missing.v");
        std::fs::write(
            &missing,
            "module missing (a, y);\n  input a;\n  output y;\n  nokit_ASAP7_75t_R u1 (.A(a), .Y(y));\nendmodule\n",
        )
        .unwrap();
        let error = format!("{:#}", kit_libraries(&config, flavour, corner, &missing).unwrap_err());
        assert!(error.contains("the kit's Liberty of flavour R at tt for") && error.contains("missing.v"), "{error}");
        assert!(error.contains("kit cell nokit_ASAP7_75t_R is in none of the"), "{error}");
        let empty = folder.path().join("empty.v");
        std::fs::write(&empty, "module empty (a, y);\n  input a;\n  output y;\n  assign y = a;\nendmodule\n").unwrap();
        let error = kit_libraries(&config, flavour, corner, &empty).unwrap_err().to_string();
        assert!(error.contains("empty.v instantiates no cell"), "{error}");
    }
}
