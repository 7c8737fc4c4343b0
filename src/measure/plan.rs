// Capacitance runs of one flavour and corner

use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

use super::cap::{self, Edge, Mode, Setup, State, Timeline};
use super::figures::{Output, StateValue};
use crate::config::{CapacitanceSettings, CellEntry, Corner};
use crate::kit::KitFiles;
use crate::kit::netlist::PreparedCell;
use crate::spice::DeckJob;

/// One deck job with the cell, pin and states behind its points.
#[derive(Debug, Clone)]
pub struct PlannedJob {
    pub cell: String,
    pub pin: String,
    pub mode: Mode,
    pub states: Vec<State>,
    pub job: DeckJob,
}

/// Every capacitance run of one flavour at one corner.
#[derive(Debug, Clone)]
pub struct Plan {
    pub flavour: String,
    pub corner: String,
    pub vdd: f64,
    pub timeline: Timeline,
    pub settings: CapacitanceSettings,
    pub jobs: Vec<PlannedJob>,
}

/// Cells without a side state that holds the output need a source-held run.
fn needs_source_hold(cell: &CellEntry, pin: &str) -> Result<bool> {
    Ok(!cap::states(cell, pin)?.iter().any(|state| !state.switches()))
}

/// Lays out the jobs: per cell and pin a free job over every side state, and a
/// source-hold job where no side state holds the output.
pub fn plan(
    settings: &CapacitanceSettings,
    flavour: &str,
    corner: &Corner,
    kit: &KitFiles,
    cells: &[(&CellEntry, &PreparedCell)],
    ramp_ps: f64,
) -> Result<Plan> {
    let timeline = Timeline::new(settings, ramp_ps);
    let setup = Setup { settings, corner, kit, timeline: timeline.clone() };
    let mut jobs = Vec::new();
    for (entry, prepared) in cells {
        for pin in &entry.inputs {
            let mut modes = vec![Mode::Free];
            if needs_source_hold(entry, pin)? {
                modes.push(Mode::SourceHold);
            }
            for mode in modes {
                let job = cap::pin_job(&setup, entry, prepared, pin, mode)?;
                let states: Vec<State> = cap::states(entry, pin)?
                    .into_iter()
                    .filter(|state| mode == Mode::Free || state.switches())
                    .collect();
                if states.len() != job.points.len() {
                    bail!("job {}: {} states for {} points", job.name, states.len(), job.points.len());
                }
                jobs.push(PlannedJob {
                    cell: prepared.name.clone(),
                    pin: pin.clone(),
                    mode,
                    states,
                    job,
                });
            }
        }
    }
    Ok(Plan {
        flavour: flavour.to_string(),
        corner: corner.name.clone(),
        vdd: corner.vdd,
        timeline,
        settings: settings.clone(),
        jobs,
    })
}

impl Plan {
    /// Turns one point's measures into its rise and fall rows.
    pub fn state_values(
        &self,
        planned: &PlannedJob,
        point: usize,
        values: &BTreeMap<String, f64>,
        hash: &str,
    ) -> Result<Vec<StateValue>> {
        let state = &planned.states[point];
        let output = match (planned.mode, state.switches()) {
            (Mode::Free, true) => Output::Switch,
            (Mode::Free, false) => Output::HeldBySide,
            (Mode::SourceHold, _) => Output::HeldBySource,
        };
        let mut rows = Vec::new();
        for edge in Edge::BOTH {
            // Expect the output where the edge leaves it, or where the source holds it
            let expected_high = match (planned.mode, edge) {
                (Mode::Free, Edge::Rise) => state.output_high_pin,
                (Mode::Free, Edge::Fall) => state.output_low_pin,
                (Mode::SourceHold, Edge::Rise) => state.output_low_pin,
                (Mode::SourceHold, Edge::Fall) => state.output_high_pin,
            };
            let value_ff = cap::capacitance(
                values,
                edge,
                &self.timeline,
                self.vdd,
                expected_high,
                &self.settings,
            )
            .with_context(|| format!("{} state {} (deck {hash})", planned.job.name, state.label()))?;
            rows.push(StateValue {
                cell: planned.cell.clone(),
                pin: planned.pin.clone(),
                edge,
                state: state.label(),
                output,
                value_ff,
                hash: hash.to_string(),
            });
        }
        Ok(rows)
    }

    /// Number of points over all jobs.
    pub fn points(&self) -> usize {
        self.jobs.iter().map(|planned| planned.job.points.len()).sum()
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::Config;

    #[test]
    fn source_hold_only_where_no_state_holds() {
        let config = Config::load(None).unwrap();
        for (cell, expected) in [
            ("NAND3xp33", false),
            ("AOI22xp5", false),
            ("OAI21xp5", false),
            ("MAJIxp5", false),
            ("NAND2xp33", false),
            ("XNOR2xp5", true),
            ("BUFx8", true),
            ("INVx1", true),
        ] {
            let entry = config.cell(cell).unwrap();
            assert_eq!(needs_source_hold(entry, &entry.inputs[0]).unwrap(), expected, "{cell}");
        }
    }
}
