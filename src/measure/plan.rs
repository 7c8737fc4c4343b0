// Capacitance runs of one flavour and corner

use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

use super::cap::{self, CapacitanceCell, ChargePoints, Mode, Setup, Timeline};
use crate::config::{CapacitanceSettings, CellEntry, Corner};
use crate::edge::Edge;
use crate::kit::KitFiles;
use crate::kit::capacitance_reports::{Output, StateValue};
use crate::kit::netlist::PreparedCell;
use crate::kit::states::PinState;
use crate::kit::thresholds::Thresholds;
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
    /// The layout of the reference runs, where the plan has them.
    pub reference: Option<Reference>,
}

/// The reference runs' timeline and charge points.
#[derive(Debug, Clone)]
pub struct Reference {
    pub timeline: Timeline,
    pub points: ChargePoints,
}

/// A catalogue cell with the output load of each input pin's reference run.
pub struct ReferenceCell<'a> {
    pub entry: &'a CellEntry,
    pub prepared: &'a PreparedCell,
    pub loads_ff: Vec<(String, f64)>,
}

/// Adds a reference run per pin: its switching states under a ramp of
/// `ramp_ps` rail to rail, with the pin's load on the output, read at the
/// ramp's input and end thresholds.
pub fn add_reference(
    plan: &mut Plan,
    corner: &Corner,
    kit: &KitFiles,
    cells: &[ReferenceCell],
    ramp_ps: f64,
    thresholds: &Thresholds,
) -> Result<()> {
    let timeline = Timeline::new(&plan.settings, ramp_ps);
    let points = ChargePoints::from_thresholds(thresholds);
    let setup = Setup { settings: &plan.settings, corner, kit, timeline: timeline.clone() };
    for cell in cells {
        let capacitance_cell = CapacitanceCell::from_entry(cell.entry, cell.prepared)?;
        for pin in &cell.entry.inputs {
            let (_, load_ff) = cell
                .loads_ff
                .iter()
                .find(|(name, _)| name == pin)
                .with_context(|| format!("cell {} pin {pin}: no reference load", cell.prepared.name))?;
            let job = cap::reference_job(&setup, &capacitance_cell, pin, *load_ff, &points)?;
            let states = capacitance_cell.states(pin, Mode::Reference)?;
            if states.len() != job.points.len() {
                bail!("job {}: {} states for {} points", job.name, states.len(), job.points.len());
            }
            plan.jobs.push(PlannedJob {
                cell: cell.prepared.name.clone(),
                pin: pin.clone(),
                mode: Mode::Reference,
                outputs: capacitance_cell.output_names(),
                states,
                job,
            });
        }
    }
    plan.reference = Some(Reference { timeline, points });
    Ok(())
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
        reference: None,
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
        let context = || format!("{} state {} (deck {hash})", planned.job.name, state.label());
        let output = match (planned.mode, state.switches()) {
            (Mode::Free | Mode::Reference, true) => Output::Switch,
            (Mode::Free | Mode::Reference, false) => Output::HeldBySide,
            (Mode::SourceHold, _) => Output::HeldBySource,
        };
        let reference = match planned.mode {
            Mode::Reference => Some(self.reference.as_ref().with_context(|| format!("{}: the plan has no reference layout", context()))?),
            _ => None,
        };
        let timeline = reference.map_or(&self.timeline, |reference| &reference.timeline);
        let row = |edge: Edge, output: Output, value_ff: f64| StateValue {
            cell: planned.cell.clone(),
            pin: planned.pin.clone(),
            edge,
            state: state.label(),
            output,
            value_ff,
            hash: hash.to_string(),
        };
        let mut rows = Vec::new();
        for edge in Edge::BOTH {
            // Expect each output where the edge leaves it, or where its source holds it
            let levels = match (planned.mode, edge) {
                (Mode::Free | Mode::Reference, Edge::Rise) | (Mode::SourceHold, Edge::Fall) => &state.outputs_high_pin,
                (Mode::Free | Mode::Reference, Edge::Fall) | (Mode::SourceHold, Edge::Rise) => &state.outputs_low_pin,
            };
            let expected: Vec<(String, bool)> = planned.outputs.iter().cloned().zip(levels.iter().copied()).collect();
            let value_ff = cap::capacitance(values, edge, timeline, self.vdd, &expected, &self.settings)
                .with_context(context)?;

            // Keep the full window's value, or each reference point's
            match reference {
                None => rows.push(row(edge, output, value_ff)),
                Some(reference) => {
                    for point in [Output::ReferenceInput, Output::ReferenceEnd] {
                        let value_ff =
                            cap::reference_capacitance(values, edge, point, timeline, &reference.points, self.vdd)
                                .with_context(context)?;
                        rows.push(row(edge, point, value_ff));
                    }
                }
            }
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

    #[test]
    fn reference_runs_take_the_switching_states_and_the_pin_load() {
        let config = Config::load(None).unwrap();
        let flavour = config.flavour("R").unwrap();
        let corner = config.corner("tt").unwrap();
        let kit = KitFiles::locate(&config, flavour, corner).unwrap();
        let folder = tempfile::tempdir().unwrap();
        let entry = config.cell("XNOR2xp5").unwrap();
        let name = crate::kit::cell_name(&entry.name, flavour);
        let prepared = crate::kit::netlist::prepare_cells(&kit.netlist, std::slice::from_ref(&name), folder.path()).unwrap();
        let mut plan = plan(&config.capacitance, "R", corner, &kit, &[(entry, &prepared[0])], 12.5).unwrap();
        let jobs = plan.jobs.len();

        eprintln!("step 1: add XNOR2xp5's reference runs, A at 2.88 fF and B at 1.44 fF");
        let loads_ff = vec![("A".to_string(), 2.88), ("B".to_string(), 1.44)];
        let cells = [ReferenceCell { entry, prepared: &prepared[0], loads_ff }];
        add_reference(&mut plan, corner, &kit, &cells, 25.0, &Thresholds::kit_like()).unwrap();
        let added: Vec<&PlannedJob> = plan.jobs[jobs..].iter().collect();
        assert_eq!(added.len(), 2);
        for (planned, load) in added.iter().zip(["2.88f", "1.44f"]) {
            eprintln!("{}: {} states, load {load}", planned.job.name, planned.states.len());
            assert_eq!(planned.mode, Mode::Reference);
            assert_eq!(planned.states.len(), 2);
            assert!(planned.job.text.contains(&format!("cload y 0 {load}")), "{}", planned.job.text);
            // A 25 ps ramp from 20 ps, read at 32.5 ps and at 42.5 ps
            assert!(planned.job.text.contains("pwl(0 0 20p 0 45p {vdd}"), "{}", planned.job.text);
            assert!(planned.job.measures.contains(&"tran qend_rise integ i(vpin) from=18p to=42.5p".to_string()));
        }
        assert!(plan.reference.is_some());

        // A pin with no load fails by name
        let short = [ReferenceCell { entry, prepared: &prepared[0], loads_ff: vec![("A".to_string(), 2.88)] }];
        let error = add_reference(&mut plan.clone(), corner, &kit, &short, 25.0, &Thresholds::kit_like()).unwrap_err();
        assert!(error.to_string().contains("pin B: no reference load"), "{error}");

        // A reference job read without the plan's reference layout fails
        let planned = added[0].clone();
        plan.reference = None;
        let error = plan.state_values(&planned, 0, &BTreeMap::new(), "0").unwrap_err();
        assert!(error.to_string().contains("no reference layout"), "{error}");
    }
}
