// Miller-aware receiver load

use std::collections::HashMap;
use std::path::Path;

use anyhow::{Context, Result, anyhow};

use super::loads::Loads;
use crate::edge::Edge;
use crate::kit::capacitance_reports::read_pins;
use crate::kit::thresholds::Thresholds;
use crate::liberty::timing::TimingCell;

/// C_gate and C_miller per cell, pin and edge, from ucslew's pins report.
pub struct MillerCaps {
    origin: String,
    values: HashMap<(String, String, Edge), (f64, f64)>,
}

impl MillerCaps {
    pub fn read(path: &Path) -> Result<MillerCaps> {
        let figures = read_pins(path).context("capacitance report for the miller load model")?;
        let values = figures
            .into_iter()
            .map(|figure| ((figure.cell, figure.pin, figure.edge), (figure.gate.value_ff, figure.miller_ff)))
            .collect();
        Ok(MillerCaps { origin: path.display().to_string(), values })
    }

    /// C_gate and C_miller of a pin for an edge on its net, in fF.
    pub fn split(&self, cell: &TimingCell, pin: &str, edge: Edge) -> Result<(f64, f64)> {
        self.values.get(&(cell.name.clone(), pin.to_string(), edge)).copied().ok_or_else(|| {
            anyhow!("{} holds no {edge} value of {} pin {pin} for the miller load model", self.origin, cell.name)
        })
    }
}

/// The starting load is the whole switching capacitance, C_gate + C_miller.
impl Loads for MillerCaps {
    fn capacitance(&self, cell: &TimingCell, pin: &str, edge: Edge) -> Result<f64> {
        let (gate, miller) = self.split(cell, pin, edge)?;
        Ok(gate + miller)
    }
}

/// The share of a receiver's swing, on the edge figures' thresholds.
impl Thresholds {
    /// Time from a linear edge's output-threshold crossing to its end
    /// threshold: the upper one on a rising edge, the lower one on a falling edge.
    pub fn end_after_threshold_ps(&self, slew_ps: f64, edge: Edge) -> f64 {
        let full = self.ramp_time(edge, slew_ps);
        match edge {
            Edge::Rise => full * (self.slew_upper_pct.rise - self.output_pct.rise) / 100.0,
            Edge::Fall => full * (self.output_pct.fall - self.slew_lower_pct.fall) / 100.0,
        }
    }

    /// Share of a receiver's output swing done when the driver crosses its
    /// end threshold. Both edges are taken as linear; times count from the
    /// driver's output-threshold crossing, which is the receiver's input
    /// threshold crossing, so the receiver's output crosses its own threshold
    /// at its delay.
    pub fn swung_share(&self, driver_slew_ps: f64, driver_edge: Edge, delay_ps: f64, slew_ps: f64, edge: Edge) -> f64 {
        let end = self.end_after_threshold_ps(driver_slew_ps, driver_edge);
        let full = self.ramp_time(edge, slew_ps);
        if full <= 0.0 {
            return if end >= delay_ps { 1.0 } else { 0.0 };
        }
        let before_threshold = match edge {
            Edge::Rise => full * self.output_pct.rise / 100.0,
            Edge::Fall => full * (100.0 - self.output_pct.fall) / 100.0,
        };
        ((end - (delay_ps - before_threshold)) / full).clamp(0.0, 1.0)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::edge::PerEdge;

    #[test]
    fn share_by_hand() {
        let thresholds = Thresholds::kit_like();
        // A 16 ps (10-90) driver edge swings rail to rail in 20 ps and reaches its
        // end threshold 8 ps after its 50 % point, on either edge
        assert!((thresholds.end_after_threshold_ps(16.0, Edge::Rise) - 8.0).abs() < 1e-12);
        assert!((thresholds.end_after_threshold_ps(16.0, Edge::Fall) - 8.0).abs() < 1e-12);
        // Receiver: 50 % at 10 ps, 40 ps slew, so 50 ps full swing starting at -15 ps;
        // at 8 ps it has swung 23 / 50 = 0.46
        let share = thresholds.swung_share(16.0, Edge::Rise, 10.0, 40.0, Edge::Fall);
        assert!((share - 0.46).abs() < 1e-12, "{share}");
        // Not started yet, and done already
        assert_eq!(thresholds.swung_share(16.0, Edge::Fall, 60.0, 8.0, Edge::Rise), 0.0);
        assert_eq!(thresholds.swung_share(16.0, Edge::Fall, -30.0, 8.0, Edge::Rise), 1.0);
    }

    #[test]
    fn unequal_thresholds_take_the_edge_of_each_side() {
        // Rising driver ends at its upper threshold 80 %, falling driver at its lower 30 %
        let thresholds = Thresholds {
            input_pct: PerEdge { rise: 50.0, fall: 50.0 },
            output_pct: PerEdge { rise: 50.0, fall: 50.0 },
            slew_lower_pct: PerEdge { rise: 20.0, fall: 30.0 },
            slew_upper_pct: PerEdge { rise: 80.0, fall: 70.0 },
            slew_derate: 1.0,
        };
        // Rise: full swing 12 / 0.6 = 20 ps, end 20 * 0.3 = 6 ps; fall: full 12 / 0.4 = 30 ps, end 30 * 0.2 = 6 ps
        assert!((thresholds.end_after_threshold_ps(12.0, Edge::Rise) - 6.0).abs() < 1e-12);
        assert!((thresholds.end_after_threshold_ps(12.0, Edge::Fall) - 6.0).abs() < 1e-12);
        assert!((thresholds.end_after_threshold_ps(24.0, Edge::Fall) - 12.0).abs() < 1e-12);
    }
}
