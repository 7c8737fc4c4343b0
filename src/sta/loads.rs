// Receiver capacitance by load model

use std::collections::HashMap;
use std::path::Path;

use anyhow::{Context, Result, anyhow};

use super::LoadModel;
use crate::edge::Edge;
use crate::kit::capacitance_reports::read_pins;
use crate::liberty::timing::TimingCell;

/// The capacitance that a receiving pin presents to an edge on its net, in fF.
pub trait Loads {
    fn capacitance(&self, cell: &TimingCell, pin: &str, edge: Edge) -> Result<f64>;
}

/// The Liberty's own values, as OpenSTA 3.1.0 takes them for max analysis: the
/// upper end of the edge's range, else the edge value, else `capacitance`.
pub struct LibertyLoads;

impl Loads for LibertyLoads {
    fn capacitance(&self, cell: &TimingCell, pin: &str, edge: Edge) -> Result<f64> {
        let found = cell.pins.get(pin).ok_or_else(|| anyhow!("cell {} has no pin {pin}", cell.name))?;
        let (range, value) = match edge {
            Edge::Rise => (found.rise_capacitance_range, found.rise_capacitance),
            Edge::Fall => (found.fall_capacitance_range, found.fall_capacitance),
        };
        // OpenSTA reads a pin with no value as 0 fF
        Ok(range.map(|(_, upper)| upper).or(value).or(found.capacitance).unwrap_or(0.0))
    }
}

/// C_gate or C_switch per cell, pin and edge from ucslew's pins report.
pub struct ReportLoads {
    model: LoadModel,
    origin: String,
    values: HashMap<(String, String, Edge), f64>,
}

impl ReportLoads {
    /// Reads a pins report for the `gate` or `switch` model.
    pub fn read(path: &Path, model: LoadModel) -> Result<ReportLoads> {
        if model == LoadModel::Liberty {
            anyhow::bail!("the liberty load model reads no capacitance report");
        }
        let figures = read_pins(path).with_context(|| format!("capacitance report for the {} load model", model.name()))?;
        let mut values = HashMap::new();
        for figure in figures {
            let edge = figure.edge;
            let value = match model {
                LoadModel::Gate => figure.gate.value_ff,
                _ => figure.switch.value_ff,
            };
            values.insert((figure.cell, figure.pin, edge), value);
        }
        Ok(ReportLoads { model, origin: path.display().to_string(), values })
    }
}

impl Loads for ReportLoads {
    fn capacitance(&self, cell: &TimingCell, pin: &str, edge: Edge) -> Result<f64> {
        self.values.get(&(cell.name.clone(), pin.to_string(), edge)).copied().ok_or_else(|| {
            anyhow!("{} holds no {edge} value of {} pin {pin} for the {} load model", self.origin, cell.name, self.model.name())
        })
    }
}
