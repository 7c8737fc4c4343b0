// Capacitance runs of one flavour and corner

use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

use super::cap::{self, CapacitanceCell, Mode, Setup, Timeline};
use crate::config::{CapacitanceSettings, CellEntry, Corner};
use crate::edge::Edge;
use crate::kit::KitFiles;
use crate::kit::capacitance_reports::{Output, StateValue};
use crate::kit::netlist::PreparedCell;
use crate::kit::states::PinState;
use crate::spice::DeckJob;

/// One deck job with the cell, pin, outputs and states behind its points.
#[derive(Debug, Clone)]
pub struct PlannedJob {
    pub cell: String,
    pub pin: String,
    pub mode: Mode,
    pub outputs: Vec<String>,
    pub states: Vec<PinState>,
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

/// Lays out the jobs of catalogue cells.
pub fn plan(
    settings: &CapacitanceSettings,
    flavour: &str,
    corner: &Corner,
    kit: &KitFiles,
    cells: &[(&CellEntry, &PreparedCell)],
    ramp_ps: f64,
) -> Result<Plan> {
    let cells = cells
        .iter()
        .map(|(entry, prepared)| CapacitanceCell::from_entry(entry, prepared))
        .collect::<Result<Vec<_>>>()?;
    plan_cells(settings, flavour, corner, kit, &cells, ramp_ps)
}

/// Lays out the jobs: per cell and pin a free job over every side state, and a
/// source-hold job over the switching states, which gives C_gate.
pub fn plan_cells(
    settings: &CapacitanceSettings,
    flavour: &str,
    corner: &Corner,
    kit: &KitFiles,
    cells: &[CapacitanceCell],
    ramp_ps: f64,
) -> Result<Plan> {
    let timeline = Timeline::new(settings, ramp_ps);
    let setup = Setup { settings, corner, kit, timeline: timeline.clone() };
    let mut jobs = Vec::new();
    for cell in cells {
        for pin in &cell.inputs {
            for mode in [Mode::Free, Mode::SourceHold] {
                let job = cap::pin_job(&setup, cell, pin, mode)?;
                let states = cell.states(pin, mode)?;
                if states.len() != job.points.len() {
                    bail!("job {}: {} states for {} points", job.name, states.len(), job.points.len());
                }
                jobs.push(PlannedJob {
                    cell: cell.name().to_string(),
                    pin: pin.clone(),
                    mode,
                    outputs: cell.output_names(),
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
            // Expect each output where the edge leaves it, or where its source holds it
            let levels = match (planned.mode, edge) {
                (Mode::Free, Edge::Rise) | (Mode::SourceHold, Edge::Fall) => &state.outputs_high_pin,
                (Mode::Free, Edge::Fall) | (Mode::SourceHold, Edge::Rise) => &state.outputs_low_pin,
            };
            let expected: Vec<(String, bool)> = planned.outputs.iter().cloned().zip(levels.iter().copied()).collect();
            let value_ff = cap::capacitance(
                values,
                edge,
                &self.timeline,
                self.vdd,
                &expected,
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
    fn every_pin_gets_a_source_held_job_over_its_switching_states() {
        let config = Config::load(None).unwrap();
        let flavour = config.flavour("R").unwrap();
        let corner = config.corner("tt").unwrap();
        let kit = KitFiles::locate(&config, flavour, corner).unwrap();
        let folder = tempfile::tempdir().unwrap();
        for (cell, switching) in [("NAND3xp33", 1), ("AOI22xp5", 3), ("XNOR2xp5", 2), ("INVx1", 1)] {
            let entry = config.cell(cell).unwrap();
            let name = crate::kit::cell_name(&entry.name, flavour);
            let prepared = crate::kit::netlist::prepare_cells(&kit.netlist, std::slice::from_ref(&name), folder.path()).unwrap();
            let plan = plan(&config.capacitance, "R", corner, &kit, &[(entry, &prepared[0])], 12.5).unwrap();
            let pin = &entry.inputs[0];
            let held: Vec<&PlannedJob> =
                plan.jobs.iter().filter(|job| &job.pin == pin && job.mode == Mode::SourceHold).collect();
            eprintln!("{cell} {pin}: {} source-held states", held[0].states.len());
            assert_eq!(held.len(), 1, "{cell}");
            assert_eq!(held[0].states.len(), switching, "{cell}");
            assert!(held[0].states.iter().all(PinState::switches), "{cell}");
        }
    }
}
