// Threshold-crossing measures

use std::collections::BTreeMap;

use anyhow::{Result, anyhow, bail};

use crate::edge::Edge;
use crate::spice::format_value;

/// One signal edge to measure: the prefix of its measure names, the node, the
/// edge's direction, and the time after which the node moves (the `td` of
/// every crossing).
#[derive(Debug, Clone, PartialEq)]
pub struct Probe {
    pub name: String,
    pub node: String,
    pub edge: Edge,
    pub after: f64,
}

/// Delay and slew figures of one output edge, in seconds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EdgeFigures {
    /// Crossing of the output threshold.
    pub crossing: f64,
    /// Between the kit's slew thresholds, divided by the derate.
    pub slew: f64,
    /// Between 20 % and 80 %, not derated.
    pub slew_20_80: f64,
    /// Between 10 % and 90 %, not derated.
    pub slew_10_90: f64,
}

/// ngspice measure of the `number`th crossing of `volts` in an edge's
/// direction after `after` seconds; ngspice interpolates the crossing between
/// accepted time points, and a crossing that never comes fails the measure.
pub fn crossing_measure(name: &str, node: &str, volts: f64, edge: Edge, number: usize, after: f64) -> String {
    // Round to 1 nV so that 90 % of 0.7 V reads 6.3e-1
    let volts = (volts * 1e9).round() / 1e9;
    format!("tran {name} when v({node})={} {}={number} td={}", format_value(volts), edge.name(), format_value(after))
}

/// A percentage as a measure-name word: 50 is `50`, 12.5 is `12p5`.
fn percent_word(percent: f64) -> String {
    format!("{percent}").replace('.', "p").replace('-', "m")
}

impl Probe {
    /// Measure name of the crossing at a percentage.
    pub fn measure_name(&self, percent: f64) -> String {
        format!("{}_{}", self.name, percent_word(percent))
    }

    /// Measure of the first crossing of a percentage after `after`.
    pub(crate) fn crossing_measure(&self, percent: f64, vdd: f64) -> String {
        crossing_measure(&self.measure_name(percent), &self.node, vdd * percent / 100.0, self.edge, 1, self.after)
    }

    /// Crossing time at a percentage; a missing value, one that is not finite
    /// or one before the probe's start fails.
    pub fn crossing(&self, values: &BTreeMap<String, f64>, percent: f64) -> Result<f64> {
        let name = self.measure_name(percent);
        let value = *values
            .get(&name)
            .ok_or_else(|| anyhow!("node {}: measure {name} ({}% {}) is missing", self.node, percent, self.edge))?;
        if !value.is_finite() || value < self.after {
            bail!(
                "node {}: measure {name} ({}% {}) is {value:e} s, not a time after {:e} s",
                self.node,
                percent,
                self.edge,
                self.after
            );
        }
        Ok(value)
    }

    /// Time between two thresholds in the edge's order; a slew that is not
    /// positive fails.
    pub(crate) fn between(&self, values: &BTreeMap<String, f64>, lower: f64, upper: f64) -> Result<f64> {
        let (first, second) = match self.edge {
            Edge::Rise => (lower, upper),
            Edge::Fall => (upper, lower),
        };
        let slew = self.crossing(values, second)? - self.crossing(values, first)?;
        if slew <= 0.0 {
            bail!("node {}: {} edge crosses {second}% {slew:e} s after {first}%, not later", self.node, self.edge);
        }
        Ok(slew)
    }
}

/// Appends measures that the list does not hold yet (two probes of one node
/// and edge share their crossings).
pub fn push_unique(list: &mut Vec<String>, measures: Vec<String>) {
    for measure in measures {
        if !list.contains(&measure) {
            list.push(measure);
        }
    }
}
