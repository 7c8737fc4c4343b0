// Static delay calculator

pub mod sdc;
pub mod verilog;

use std::fmt;

use anyhow::{Result, bail};

/// Signal edge at a pin.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub const BOTH: [Edge; 2] = [Edge::Rise, Edge::Fall];

    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    pub fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }
}

impl fmt::Display for Edge {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        formatter.write_str(self.name())
    }
}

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
