// Pin capacitance of any combinational kit cell

use anyhow::{Result, bail};

use super::cap::CapacitanceCell;
use super::characterise::collect;
use super::plan::{Plan, plan_cells};
use crate::config::{CapacitanceSettings, Corner};
use crate::kit::KitFiles;
use crate::kit::capacitance_reports::{PinFigures, StateValue};
use crate::spice::pool::Pool;
use crate::spice::{DeckJob, KIT_CELL_OPTIONS, PointError, PointResult};
use crate::transistor::deck::CellModel;

/// The measured capacitances of kit cells: the plan that was run, every
/// state row with its deck hash, and the figures of every pin and edge.
#[derive(Debug, Clone)]
pub struct KitCellCapacitances {
    pub plan: Plan,
    pub rows: Vec<StateValue>,
    pub figures: Vec<PinFigures>,
}

/// A kit cell as its capacitance jobs see it, with the deck's solver option
/// line (empty for a catalogue cell, whose decks stay the catalogue's).
///
/// The deck ties the supplies to the nodes vdd and vss, so a cell whose
/// supply pins have other names is refused rather than left floating.
pub fn capacitance_cell(model: &CellModel, options: &str) -> Result<CapacitanceCell> {
    if !model.power.eq_ignore_ascii_case("vdd") || !model.ground.eq_ignore_ascii_case("vss") {
        bail!(
            "cell {}: supplies {} and {} are not VDD and VSS, which the capacitance deck drives",
            model.name,
            model.power,
            model.ground
        );
    }
    if model.outputs.is_empty() {
        bail!("cell {} has no output", model.name);
    }
    Ok(CapacitanceCell {
        prepared: model.prepared.clone(),
        inputs: model.inputs.clone(),
        outputs: model.outputs.clone(),
        options: options.to_string(),
    })
}

/// Turns pool results into rows and figures. Any failed point or pin fails
/// the whole set, naming each cell with its first failure.
pub fn collect_all(plan: Plan, results: &[Vec<Result<PointResult, PointError>>]) -> Result<KitCellCapacitances> {
    let collected = collect(&plan, results);
    if !collected.failed.is_empty() {
        let reasons: Vec<String> = collected.failed.iter().map(|(cell, reason)| format!("{cell}: {reason}")).collect();
        bail!("capacitance of {} kit cells failed:\n{}", collected.failed.len(), reasons.join("\n"));
    }
    Ok(KitCellCapacitances { plan, rows: collected.rows, figures: collected.figures })
}

/// Measures the pin capacitances of kit cells in the pool, at one corner,
/// with the jobs, method and deck of the catalogue. `ramp_ps` comes from
/// [`super::cap::ramp_ps`].
pub fn measure_cells(
    pool: &Pool,
    models: &[&CellModel],
    settings: &CapacitanceSettings,
    flavour: &str,
    corner: &Corner,
    kit: &KitFiles,
    ramp_ps: f64,
    catalogue: &[String],
) -> Result<KitCellCapacitances> {
    // Lay out the jobs; cells outside the catalogue take the kit cell options
    let options = |model: &CellModel| if catalogue.contains(&model.name) { "" } else { KIT_CELL_OPTIONS };
    let cells = models.iter().map(|model| capacitance_cell(model, options(model))).collect::<Result<Vec<_>>>()?;
    let plan = plan_cells(settings, flavour, corner, kit, &cells, ramp_ps)?;
    eprintln!(
        "kit cell capacitance: {flavour} {}: {} cells, {} jobs, {} points",
        corner.name,
        models.len(),
        plan.jobs.len(),
        plan.points()
    );

    // Run every point and split the rows
    let jobs: Vec<DeckJob> = plan.jobs.iter().map(|planned| planned.job.clone()).collect();
    let results = pool.run(&jobs);
    let measured = collect_all(plan, &results)?;
    eprintln!(
        "kit cell capacitance: {flavour} {}: {} rows, {} pin figures",
        corner.name,
        measured.rows.len(),
        measured.figures.len()
    );
    Ok(measured)
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeMap;
    use std::path::Path;

    use super::*;
    use crate::check::direct::run_point;
    use crate::config::Config;
    use crate::edge::Edge;
    use crate::kit::capacitance_reports::Output;
    use crate::kit::header::KitLibrary;
    use crate::kit::netlist::prepare_cells;
    use crate::measure::cap::{Mode, ramp_ps};
    use crate::spice::cache::Cache;
    use crate::spice::pool::PoolOptions;
    use crate::transistor::KitCells;

    const HALF_ADDER: &str = "HAxp5_ASAP7_75t_R";

    /// Kit cells of flavour R at tt, prepared into build/kit/R.
    fn kit_cells(names: &[&str], build: &Path) -> (Config, KitCells, f64) {
        let config = Config::load(None).unwrap();
        let names: Vec<String> = names.iter().map(|name| name.to_string()).collect();
        eprintln!("loading {} at R tt", names.join(", "));
        let kit = KitCells::load(&config, "R", "tt", &names, build).unwrap();
        let ramp = ramp_ps(&config.capacitance, &kit.header).unwrap();
        (config, kit, ramp)
    }

    /// The jobs that measure_cells runs for the named cells.
    fn kit_plan(config: &Config, kit: &KitCells, names: &[&str], ramp: f64) -> Plan {
        let cells: Vec<CapacitanceCell> = names.iter().map(|name| capacitance_cell(&kit.cells[*name], "").unwrap()).collect();
        plan_cells(&config.capacitance, "R", &kit.corner, &kit.files, &cells, ramp).unwrap()
    }

    /// The plan of HAxp5 at R tt, with the folder that holds its netlist.
    fn half_adder_plan() -> (tempfile::TempDir, Plan) {
        let build = tempfile::tempdir().unwrap();
        let (config, kit, ramp) = kit_cells(&[HALF_ADDER], build.path());
        let plan = kit_plan(&config, &kit, &[HALF_ADDER], ramp);
        (build, plan)
    }

    fn job<'a>(plan: &'a Plan, pin: &str, mode: Mode) -> &'a crate::measure::plan::PlannedJob {
        plan.jobs.iter().find(|planned| planned.pin == pin && planned.mode == mode).unwrap()
    }

    #[test]
    fn one_output_jobs_match_the_catalogue() {
        let build = tempfile::tempdir().unwrap();
        let (config, kit, ramp) = kit_cells(&["NAND2xp33_ASAP7_75t_R", "AOI22xp5_ASAP7_75t_R"], build.path());
        for cell in ["NAND2xp33", "AOI22xp5"] {
            let name = format!("{cell}_ASAP7_75t_R");
            let entry = config.cell(cell).unwrap();

            // Prepare the catalogue side as characterise does
            let prepared = prepare_cells(&kit.files.netlist, std::slice::from_ref(&name), &build.path().join("kit/R")).unwrap();
            let catalogue =
                crate::measure::plan::plan(&config.capacitance, "R", &kit.corner, &kit.files, &[(entry, &prepared[0])], ramp)
                    .unwrap();
            let kit_side = kit_plan(&config, &kit, &[&name], ramp);
            eprintln!("{name}: {} catalogue jobs, {} kit-cell jobs", catalogue.jobs.len(), kit_side.jobs.len());
            assert_eq!(catalogue.jobs.len(), kit_side.jobs.len(), "{name}");

            // Compare every field that enters a deck hash
            for (ours, theirs) in catalogue.jobs.iter().zip(&kit_side.jobs) {
                let (a, b) = (&ours.job, &theirs.job);
                assert_eq!(a.name, b.name);
                assert_eq!(a.text, b.text, "{}", a.name);
                assert_eq!(a.parameters, b.parameters, "{}", a.name);
                assert_eq!(a.measures, b.measures, "{}", a.name);
                assert_eq!(a.includes, b.includes, "{}", a.name);
                assert_eq!((a.point_budget, a.point_cost), (b.point_budget, b.point_cost), "{}", a.name);
                assert_eq!(ours.states, theirs.states, "{}", a.name);
                assert_eq!(a.points.len(), b.points.len(), "{}", a.name);
                for (x, y) in a.points.iter().zip(&b.points) {
                    assert_eq!((&x.label, &x.values), (&y.label, &y.values), "{}", a.name);
                    assert_eq!(a.deck_hash(x, "ngspice").unwrap(), b.deck_hash(y, "ngspice").unwrap(), "{}", a.name);
                }
                eprintln!("{}: {} points identical", a.name, a.points.len());
            }
        }
    }

    #[test]
    fn half_adder_states_and_hold_job() {
        let (_build, plan) = half_adder_plan();

        // Pin A: B=0 swings SN alone, B=1 swings CON and SN
        let free = job(&plan, "A", Mode::Free);
        assert_eq!(free.outputs, ["CON", "SN"]);
        for state in &free.states {
            eprintln!(
                "A {}: CON {} -> {}, SN {} -> {}",
                state.label(),
                u8::from(state.outputs_low_pin[0]),
                u8::from(state.outputs_high_pin[0]),
                u8::from(state.outputs_low_pin[1]),
                u8::from(state.outputs_high_pin[1])
            );
        }
        let labels: Vec<String> = free.states.iter().map(|state| state.label()).collect();
        assert_eq!(labels, ["B=0", "B=1"]);
        assert!(free.states.iter().all(|state| state.switches()));
        assert_eq!(free.states[0].outputs_low_pin, [true, true]);
        assert_eq!(free.states[0].outputs_high_pin, [true, false]);
        assert_eq!(free.states[1].outputs_high_pin, [false, true]);
        assert!(free.job.text.contains("cload_con con 0 0.72f\ncload_sn sn 0 0.72f\n"), "{}", free.job.text);
        assert!(free.job.text.contains(".save i(vpin) v(con) v(sn)\n"));
        assert!(!free.job.text.contains("vhold"));

        // Source-hold job: each output held by its own source, both states
        let held = job(&plan, "A", Mode::SourceHold);
        eprintln!("hold parameters {:?}", held.job.parameters);
        assert_eq!(held.job.parameters, ["side_b", "hold_rise_con", "hold_fall_con", "hold_rise_sn", "hold_fall_sn"]);
        assert!(held.job.text.contains("vhold_con con 0 pwl(0 {hold_rise_con} "), "{}", held.job.text);
        assert!(held.job.text.contains("vhold_sn sn 0 pwl(0 {hold_rise_sn} "), "{}", held.job.text);
        assert_eq!(held.job.points.len(), 2);
        assert_eq!(held.job.points[1].values, [0.7, 0.7, 0.0, 0.0, 0.7]);
        for output in ["con", "sn"] {
            for edge in ["rise", "fall"] {
                let name = format!("vout_{output}_{edge}");
                assert!(held.job.measures.iter().any(|measure| measure.starts_with(&format!("tran {name} find v({output}) "))), "{name}");
            }
        }
    }

    #[test]
    fn half_adder_measured() {
        let build = tempfile::tempdir().unwrap();
        let (config, kit, ramp) = kit_cells(&[HALF_ADDER], build.path());
        let pool = Pool::new(PoolOptions {
            workers: 2,
            run_root: build.path().join("run"),
            osdi: vec![kit.files.osdi.clone()],
            library: None,
            cache: Some(Cache::open(build.path().join("cache")).unwrap()),
        })
        .unwrap();
        let model = &kit.cells[HALF_ADDER];
        let measured = measure_cells(&pool, &[model], &config.capacitance, "R", &kit.corner, &kit.files, ramp, &[]).unwrap();
        assert_eq!(measured.rows.len(), 2 * 2 * (2 + 2));
        assert!(measured.rows.iter().all(|row| row.hash.len() == 64));
        assert_eq!(measured.rows.iter().filter(|row| row.output == Output::HeldBySource).count(), 8);

        // Hold each edge's C_switch within a factor of 1.35 of the kit's edge value
        let library = KitLibrary::load(&config.kit.liberty, "RVT", "TT", &[HALF_ADDER.to_string()]).unwrap();
        let cell = &library.cells[0].cell;
        for pin in ["A", "B"] {
            let liberty = cell.pins.iter().find(|found| found.name == pin).unwrap();
            for edge in Edge::BOTH {
                let figures =
                    measured.figures.iter().find(|figures| figures.pin == pin && figures.edge == edge).unwrap();
                let kit_ff = match edge {
                    Edge::Rise => liberty.rise_capacitance.unwrap(),
                    Edge::Fall => liberty.fall_capacitance.unwrap(),
                };
                let ratio = figures.switch.value_ff / kit_ff;
                eprintln!(
                    "{pin} {edge}: C_switch {:.4} fF ({}), C_gate {:.4} fF, C_miller {:.4} fF, C_low {:.4} fF; kit {kit_ff:.4} fF, ratio {ratio:.3}",
                    figures.switch.value_ff,
                    figures.switch.state,
                    figures.gate.value_ff,
                    figures.miller_ff,
                    figures.low.value_ff
                );
                assert!((1.0 / 1.35..=1.35).contains(&ratio), "{pin} {edge}: ratio {ratio}");
            }
        }

        // Run the A rise C_switch state once more as its own ngspice process
        let switch = measured.figures.iter().find(|figures| figures.pin == "A" && figures.edge == Edge::Rise).unwrap();
        let plan = &measured.plan;
        let free = job(plan, "A", Mode::Free);
        let point = free.states.iter().position(|state| state.label() == switch.switch.state).unwrap();
        eprintln!("running A state {} in ngspice -b", switch.switch.state);
        let folder = build.path().join("direct");
        let rows = run_point(plan, free, point, &folder).unwrap();
        assert!(folder.join("deck.log").is_file(), "ngspice -b left no log in {}", folder.display());
        let direct = rows.iter().find(|row| row.edge == Edge::Rise).unwrap();
        let error = (direct.value_ff - switch.switch.value_ff) / switch.switch.value_ff;
        eprintln!("A rise: pool {:.8} fF, batch {:.8} fF, {:+.5} %", switch.switch.value_ff, direct.value_ff, 100.0 * error);
        assert!(error.abs() <= 0.005, "{error}");
    }

    #[test]
    fn sequential_cell_is_refused() {
        let build = tempfile::tempdir().unwrap();
        let config = Config::load(None).unwrap();
        let names = ["DFFHQx4_ASAP7_75t_R".to_string()];
        let error = match KitCells::load(&config, "R", "tt", &names, build.path()) {
            Ok(_) => panic!("DFFHQx4_ASAP7_75t_R was loaded"),
            Err(error) => format!("{error:#}"),
        };
        eprintln!("{error}");
        assert!(error.contains("cell DFFHQx4_ASAP7_75t_R"), "{error}");
    }

    #[test]
    fn other_supplies_or_no_output_are_refused() {
        let build = tempfile::tempdir().unwrap();
        let (_, kit, _) = kit_cells(&[HALF_ADDER], build.path());
        let mut model = kit.cells[HALF_ADDER].clone();
        assert!(capacitance_cell(&model, "").is_ok());
        model.power = "VDDX".to_string();
        let error = capacitance_cell(&model, "").unwrap_err().to_string();
        eprintln!("{error}");
        assert!(error.contains("HAxp5_ASAP7_75t_R: supplies VDDX and VSS"), "{error}");
        let mut model = kit.cells[HALF_ADDER].clone();
        model.outputs.clear();
        let error = capacitance_cell(&model, "").unwrap_err().to_string();
        eprintln!("{error}");
        assert!(error.contains("HAxp5_ASAP7_75t_R has no output"), "{error}");
    }

    /// Measures of HAxp5 A in state B=1 (CON falls, SN rises) that pass.
    fn settled(plan: &Plan) -> BTreeMap<String, f64> {
        let free = job(plan, "A", Mode::Free);
        let mut values: BTreeMap<String, f64> =
            free.job.measure_names().unwrap().into_iter().map(|name| (name, 0.0)).collect();
        values.insert("vout_sn_rise".to_string(), 0.7);
        values.insert("vout_con_fall".to_string(), 0.7);
        values
    }

    #[test]
    fn every_output_must_settle() {
        let (_build, plan) = half_adder_plan();
        let free = job(&plan, "A", Mode::Free);
        let hash = "ab".repeat(32);
        assert!(plan.state_values(free, 1, &settled(&plan), &hash).is_ok());

        // SN 1 % of VDD off its rail passes, just past it fails
        for (level, passes) in [(0.7 - 0.0069, true), (0.7 - 0.0071, false)] {
            let mut values = settled(&plan);
            values.insert("vout_sn_rise".to_string(), level);
            let outcome = plan.state_values(free, 1, &values, &hash);
            eprintln!("SN at {level:.4} V: {}", outcome.as_ref().map(|_| "passes".to_string()).unwrap_or_else(|error| format!("{error:#}")));
            assert_eq!(outcome.is_ok(), passes, "{level}");
        }

        // CON at the wrong rail fails, naming it
        let mut values = settled(&plan);
        values.insert("vout_con_fall".to_string(), 0.0);
        let error = format!("{:#}", plan.state_values(free, 1, &values, &hash).unwrap_err());
        assert!(error.contains("output CON at 0.0000 V"), "{error}");
    }

    #[test]
    fn garbled_or_missing_measure_fails() {
        let (_build, plan) = half_adder_plan();
        let free = job(&plan, "A", Mode::Free);
        let hash = "ab".repeat(32);

        // A missing output level names the measure, job, state and deck
        let mut values = settled(&plan);
        values.remove("vout_sn_rise");
        let error = format!("{:#}", plan.state_values(free, 1, &values, &hash).unwrap_err());
        eprintln!("{error}");
        assert!(error.contains(&format!("HAxp5_ASAP7_75t_R/A/free state B=1 (deck {hash})")), "{error}");
        assert!(error.contains("measure vout_sn_rise is missing"), "{error}");

        // A garbled output level
        let mut values = settled(&plan);
        values.insert("vout_con_fall".to_string(), f64::NAN);
        let error = format!("{:#}", plan.state_values(free, 1, &values, &hash).unwrap_err());
        eprintln!("{error}");
        assert!(error.contains("measure vout_con_fall is NaN"), "{error}");

        // A failed point fails the whole set, naming cell, pin, state and deck
        let mut results: Vec<Vec<Result<PointResult, PointError>>> = plan
            .jobs
            .iter()
            .map(|planned| planned.job.points.iter().map(|_| Ok(PointResult { hash: hash.clone(), values: BTreeMap::new() })).collect())
            .collect();
        let first = plan.jobs.iter().position(|planned| planned.job.name == free.job.name).unwrap();
        assert_eq!(first, 0, "the cell's first failure is reported");
        results[0][0] = Err(PointError {
            job: free.job.name.clone(),
            point: "B=0".to_string(),
            hash: "cd".repeat(32),
            reason: "no convergence".to_string(),
        });
        let error = format!("{:#}", collect_all(plan.clone(), &results).unwrap_err());
        eprintln!("{error}");
        assert!(error.contains("capacitance of 1 kit cells failed"), "{error}");
        let named = format!("HAxp5_ASAP7_75t_R: HAxp5_ASAP7_75t_R/A/free at B=0 (deck {}): no convergence", "cd".repeat(32));
        assert!(error.contains(&named), "{error}");
    }
}
