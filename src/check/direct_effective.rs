// Direct runs of C_eff

use std::path::PathBuf;
use std::sync::atomic::{AtomicUsize, Ordering};

use anyhow::{Context, Result, anyhow, bail};
use rayon::prelude::*;

use super::caps::direct_figures;
use super::unseen::{match_group, planned_point, run_point, written_tables};
use super::{CellPins, CheckContext};
use crate::edge::Edge;
use crate::kit::capacitance_reports::{PinFigures, StateValue};
use crate::kit::thresholds::Thresholds;
use crate::liberty::timing::TimingLibrary;
use crate::measure::arcs::{ArcGroup, arcs_of_pin};
use crate::measure::characterise::{Selection, library_path};
use crate::measure::sense::{INPUT_SLEW_PS, LoadPoint};
use crate::measure::tables::{ArcCase, ArcFigures, FlavourKit};

/// C_eff of one pin and input edge from direct runs alone.
#[derive(Debug, Clone, PartialEq)]
pub struct DirectEffective {
    pub cell: String,
    pub pin: String,
    pub edge: Edge,
    /// The direct runs' C_switch state.
    pub state: String,
    pub share: f64,
    pub load_ff: f64,
    pub delay_ps: f64,
    pub output_slew_ps: f64,
    pub value_ff: f64,
    /// Deck hash of the direct arc run.
    pub hash: String,
}

impl DirectEffective {
    pub fn describe(&self) -> String {
        format!(
            "{} {} {} C_eff direct {:.5} fF: state {}, share {:.4} (delay {:.3} ps, slew {:.3} ps at {} ps and {} fF), arc deck {}",
            self.cell,
            self.pin,
            self.edge,
            self.value_ff,
            self.state,
            self.share,
            self.delay_ps,
            self.output_slew_ps,
            INPUT_SLEW_PS,
            self.load_ff,
            self.hash
        )
    }
}

/// C_eff from a direct split and a direct arc run of the split's C_switch
/// state: C_gate plus (C_switch - C_gate) times the share of the output's
/// swing when the reference input edge reaches its end threshold.
pub fn direct_value(
    figures: &PinFigures,
    run: &ArcFigures,
    output_edge: Edge,
    thresholds: &Thresholds,
) -> (f64, f64) {
    let delay_ps = run.delay_ps.get(output_edge);
    let slew_ps = run.slew_ps.get(output_edge);
    let share = thresholds.swung_share(INPUT_SLEW_PS, figures.edge, delay_ps, slew_ps, output_edge);
    let miller = figures.switch.value_ff - figures.gate.value_ff;
    (figures.gate.value_ff + share * miller, share)
}

/// One arc run: a pin in one state at the reference point.
struct Planned<'a> {
    case: ArcCase<'a>,
    kit: usize,
    load_ff: f64,
    planned: crate::measure::tables::PlannedPoint,
    folder: PathBuf,
    /// The pin's split per input edge whose C_switch came from this state.
    edges: Vec<PinFigures>,
}

/// Runs the reference point of every selected pin's C_switch state, from a
/// fresh deck in its own `ngspice -b` process, and gives each pin and edge its
/// direct C_eff. The window comes from the written library's table.
pub fn run_effective(
    context: &CheckContext,
    flavour: &str,
    corner: &str,
    cells: &[CellPins],
    rows: &[StateValue],
) -> Result<Vec<DirectEffective>> {
    let selection = Selection {
        flavours: vec![flavour.to_string()],
        corners: vec![corner.to_string()],
        cells: context.cells.clone().unwrap_or_default(),
        build: context.build.clone(),
        workers: context.workers,
        use_cache: false,
    };
    let entries = selection.entries(context.config)?;
    let kits = [FlavourKit::read(context.config, &entries, flavour, corner, &context.build)?];
    let setup = kits[0].setup();
    let path = library_path(&context.build, flavour, corner);
    let library = TimingLibrary::read(&path).with_context(|| format!("the written library of {flavour} {corner}"))?;
    let folder = context.build.join("check").join("caps-rerun").join(format!("{flavour}_{corner}_effective"));
    if folder.exists() {
        std::fs::remove_dir_all(&folder).with_context(|| format!("cannot empty {}", folder.display()))?;
    }

    // Plan one run per pin and C_switch state
    let mut runs: Vec<Planned> = Vec::new();
    for (entry, prepared, grids) in &kits[0].cells {
        if !cells.iter().any(|cell| cell.cell == prepared.name) {
            continue;
        }
        let written = library.cells.get(&prepared.name).with_context(|| format!("{}: no cell {}", path.display(), prepared.name))?;
        for pin in &entry.inputs {
            let (_, grid) = grids.iter().find(|(name, _)| name == pin).with_context(|| format!("{}: no kit grid of pin {pin}", prepared.name))?;
            let load_ff = LoadPoint::Reference.pick(&grid.loads_ff);
            for edge in Edge::BOTH {
                let figures = direct_figures(rows, &prepared.name, pin, edge)?;
                if let Some(run) = runs.iter_mut().find(|run| {
                    run.case.prepared.name == prepared.name && run.case.group.pin == *pin && run.case.group.state.label() == figures.switch.state
                }) {
                    run.edges.push(figures);
                    continue;
                }
                let group = state_group(entry, pin, &figures.switch.state)?;
                let arc = written
                    .pins
                    .values()
                    .flat_map(|output| output.arcs.iter())
                    .find(|arc| {
                        arc.related_pin == *pin
                            && match_group(entry, pin, arc.when.as_deref()).is_ok_and(|states| states == [group.clone()])
                    })
                    .ok_or_else(|| anyhow!("{}: cell {} has no group of pin {pin} in state {}", path.display(), prepared.name, figures.switch.state))?;
                let name = format!("{} {pin} {}", prepared.name, figures.switch.state);
                let (tables, _) = written_tables(arc, &name)?;
                let planned = planned_point(&tables, &setup, INPUT_SLEW_PS, load_ff);
                let state_folder = if group.state.side.is_empty() { "none".to_string() } else { group.state.label().replace(' ', "_") };
                runs.push(Planned {
                    case: ArcCase { entry, prepared, group },
                    kit: 0,
                    load_ff,
                    planned,
                    folder: folder.join(&prepared.name).join(pin).join(state_folder),
                    edges: vec![figures],
                });
            }
        }
    }
    if runs.is_empty() {
        bail!("no C_eff run planned for {flavour} {corner}");
    }

    // Run each deck, `workers` processes at a time
    let label = format!("caps-rerun {flavour} {corner} C_eff");
    eprintln!("{label}: {} arc runs at {INPUT_SLEW_PS} ps and each grid's middle load", runs.len());
    let done = AtomicUsize::new(0);
    let threads = rayon::ThreadPoolBuilder::new()
        .num_threads(context.workers)
        .build()
        .context("cannot start the direct-run threads")?;
    let results: Vec<Result<(ArcFigures, String)>> = threads.install(|| {
        runs.par_iter()
            .map(|run| {
                let result = run_point(&run.case, &kits[run.kit].setup(), &run.planned, &run.folder);
                let finished = done.fetch_add(1, Ordering::SeqCst) + 1;
                if let Err(error) = &result {
                    eprintln!("{label}: FAILED {error:#}");
                }
                if finished.is_multiple_of(10) || finished == runs.len() {
                    eprintln!("{label}: {finished}/{} runs", runs.len());
                }
                result
            })
            .collect()
    });

    // Give each pin and edge its value
    let mut found = Vec::new();
    let mut failures = Vec::new();
    for (run, result) in runs.iter().zip(results) {
        let (figures, hash) = match result {
            Ok(done) => done,
            Err(error) => {
                failures.push(format!("{error:#}"));
                continue;
            }
        };
        for split in &run.edges {
            let output_edge = run.case.output_edge(split.edge);
            let (value_ff, share) = direct_value(split, &figures, output_edge, &kits[run.kit].thresholds);
            found.push(DirectEffective {
                cell: split.cell.clone(),
                pin: split.pin.clone(),
                edge: split.edge,
                state: split.switch.state.clone(),
                share,
                load_ff: run.load_ff,
                delay_ps: figures.delay_ps.get(output_edge),
                output_slew_ps: figures.slew_ps.get(output_edge),
                value_ff,
                hash: hash.clone(),
            });
        }
    }
    if !failures.is_empty() {
        bail!("{label}: {} of {} arc runs failed:\n{}", failures.len(), runs.len(), failures.join("\n"));
    }
    Ok(found)
}

/// The arc group of a pin in the state named by its label.
fn state_group(entry: &crate::config::CellEntry, pin: &str, state: &str) -> Result<ArcGroup> {
    arcs_of_pin(entry, pin)?
        .groups
        .into_iter()
        .find(|group| group.state.label() == state)
        .with_context(|| format!("cell {} pin {pin}: state {state} is not a sensitising state", entry.name))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::edge::PerEdge;
    use crate::kit::capacitance_reports::{Output, Pick};

    #[test]
    fn direct_value_by_hand() {
        // Kit-like thresholds: a 20 ps input edge ends 10 ps after its 50 % point.
        // Output falls with its 50 % at 12 ps and a 16 ps slew (20 ps rail to
        // rail), so it starts at 2 ps and has swung 8 / 20 = 0.4 at 10 ps.
        let pick = |value_ff, output| Pick { value_ff, state: "B=1".to_string(), output };
        let figures = PinFigures {
            cell: "NAND2_nokit".to_string(),
            pin: "A".to_string(),
            edge: Edge::Rise,
            switch: pick(0.50, Output::Switch),
            gate: pick(0.30, Output::HeldBySource),
            miller_ff: 0.20,
            low: pick(0.25, Output::HeldBySide),
            effective: None,
        };
        let run = ArcFigures {
            delay_ps: PerEdge { rise: 40.0, fall: 12.0 },
            slew_ps: PerEdge { rise: 40.0, fall: 16.0 },
        };
        let (value, share) = direct_value(&figures, &run, Edge::Fall, &Thresholds::kit_like());
        assert!((share - 0.4).abs() < 1e-12, "{share}");
        assert!((value - 0.38).abs() < 1e-12, "{value}");

        // The rise figures would give another share: the edge is not swapped
        let (value, _) = direct_value(&figures, &run, Edge::Rise, &Thresholds::kit_like());
        assert!((value - 0.30).abs() < 1e-12, "{value}");
    }
}
