// Static delay calculator

pub mod loads;
pub mod report;
pub mod sdc;
pub mod timer;
pub mod verilog;

use std::path::PathBuf;

use anyhow::{Result, bail};

use crate::liberty::timing::TimingLibrary;
use loads::{LibertyLoads, Loads, ReportLoads};
use sdc::{Constraints, read_sdc};
use timer::Graph;
use verilog::{Netlist, read_verilog};

/// Signal edge at a pin: the measurement's edge type.
pub use crate::measure::cap::Edge;

/// A figure per edge.
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct PerEdge<T> {
    pub rise: T,
    pub fall: T,
}

impl<T: Copy> PerEdge<T> {
    pub fn get(&self, edge: Edge) -> T {
        match edge {
            Edge::Rise => self.rise,
            Edge::Fall => self.fall,
        }
    }

    pub fn set(&mut self, edge: Edge, value: T) {
        match edge {
            Edge::Rise => self.rise = value,
            Edge::Fall => self.fall = value,
        }
    }
}

/// Where a receiving pin's capacitance comes from.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum LoadModel {
    /// The Liberty that holds the tables, as OpenSTA 3.1.0 reads it for max analysis.
    Liberty,
    /// C_gate from ucslew's pins report.
    Gate,
    /// C_switch from ucslew's pins report.
    Switch,
}

impl LoadModel {
    pub const ALL: [LoadModel; 3] = [LoadModel::Liberty, LoadModel::Gate, LoadModel::Switch];

    pub fn name(self) -> &'static str {
        match self {
            LoadModel::Liberty => "liberty",
            LoadModel::Gate => "gate",
            LoadModel::Switch => "switch",
        }
    }

    pub fn parse(text: &str) -> Result<LoadModel> {
        match LoadModel::ALL.iter().find(|model| model.name() == text) {
            Some(model) => Ok(*model),
            None => bail!("unknown load model '{text}' (liberty, gate or switch)"),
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
    /// ucslew's pins report, for the gate and switch models.
    pub caps: Option<PathBuf>,
}

/// Reads a design's files and builds the model's loads.
fn read_design(design: &Design) -> Result<(Netlist, Vec<TimingLibrary>, Constraints, Box<dyn Loads>)> {
    if design.libraries.is_empty() {
        bail!("no Liberty file given");
    }
    let netlist = read_verilog(&design.netlist)?;
    let libraries = design.libraries.iter().map(|path| TimingLibrary::read(path)).collect::<Result<Vec<_>>>()?;
    let constraints = read_sdc(&design.sdc, &netlist)?;
    let loads: Box<dyn Loads> = match (design.load_model, &design.caps) {
        (LoadModel::Liberty, None) => Box::new(LibertyLoads),
        (LoadModel::Liberty, Some(path)) => {
            bail!("--caps {} is read only by the gate and switch load models", path.display())
        }
        (model, Some(path)) => Box::new(ReportLoads::read(path, model)?),
        (model, None) => bail!("the {} load model needs ucslew's pins report (--caps)", model.name()),
    };
    Ok((netlist, libraries, constraints, loads))
}

/// Times a design: rise and fall arrival and slew at every pin.
pub fn time_design(design: &Design) -> Result<Timing> {
    let (netlist, libraries, constraints, loads) = read_design(design)?;
    let graph = Graph::build(&netlist, &libraries)?;
    Ok(graph.time(&constraints, loads.as_ref())?.timing)
}

/// `ucslew sta`: prints the pin table (unless `path_only`) and the latest path.
pub fn run_cli(design: &Design, path_only: bool) -> Result<()> {
    let (netlist, libraries, constraints, loads) = read_design(design)?;
    let graph = Graph::build(&netlist, &libraries)?;
    let timed = graph.time(&constraints, loads.as_ref())?;
    if !path_only {
        println!("Load model: {}\n", design.load_model.name());
        print!("{}", report::pin_table(&timed.timing));
        println!();
    }
    print!("{}", report::path_report(&timed));
    Ok(())
}
