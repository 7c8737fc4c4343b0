// Direct runs of every capacitance point

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};

use anyhow::{Context, Result, bail};
use rayon::prelude::*;

use super::{CellPins, CheckContext};
use crate::digest::sha256_hex;
use crate::kit::capacitance_reports::StateValue;
use crate::measure::plan::{Plan, PlannedJob};
use crate::spice::batch::{deck_with_measures, run_batch};

/// The direct rows of one flavour and corner.
#[derive(Debug, Clone)]
pub struct DirectSet {
    pub flavour: String,
    pub corner: String,
    pub cells: Vec<CellPins>,
    pub rows: Vec<StateValue>,
    pub points: usize,
    pub folder: PathBuf,
}

/// Runs every point of every selected flavour and corner.
pub fn run_direct(context: &CheckContext) -> Result<Vec<DirectSet>> {
    if context.workers == 0 {
        bail!("worker count is 0");
    }
    let mut sets = Vec::new();
    for (flavour, corner) in context.sets()? {
        let cells = context.cell_pins(flavour)?;
        let plan = (context.plan)(&flavour.name, corner)
            .with_context(|| format!("plan of flavour {} corner {corner}", flavour.name))?;
        if plan.flavour != flavour.name || plan.corner != corner {
            bail!("asked for the plan of {} {corner}, got {} {}", flavour.name, plan.flavour, plan.corner);
        }
        let folder = context.build.join("check").join("caps-rerun").join(format!("{}_{corner}", flavour.name));
        let label = format!("caps-rerun {} {corner}", flavour.name);
        let (rows, points) = run_plan(&plan, &cells, &folder, context.workers, &label)?;
        sets.push(DirectSet {
            flavour: flavour.name.clone(),
            corner: corner.to_string(),
            cells,
            rows,
            points,
            folder,
        });
    }
    Ok(sets)
}

/// Folder name of a point: its index and its side levels.
fn point_folder(index: usize, label: &str) -> String {
    let label = if label == "-" { "none".to_string() } else { label.replace(' ', "_") };
    format!("{index:02}_{label}")
}

/// OSDI files among a job's includes.
fn osdi_files(planned: &PlannedJob) -> Result<Vec<PathBuf>> {
    let files: Vec<PathBuf> = planned
        .job
        .includes
        .iter()
        .filter(|path| path.extension().is_some_and(|extension| extension == "osdi"))
        .cloned()
        .collect();
    if files.is_empty() {
        bail!("job {} includes no .osdi file", planned.job.name);
    }
    Ok(files)
}

/// Runs one point as its own ngspice process and turns it into rows.
pub fn run_point(plan: &Plan, planned: &PlannedJob, point: usize, folder: &Path) -> Result<Vec<StateValue>> {
    let job = &planned.job;

    // Refuse relative includes: ngspice runs in the point's folder
    if let Some(path) = job.includes.iter().find(|path| path.is_relative()) {
        bail!("job {} includes the relative path {}, which the direct run cannot find", job.name, path.display());
    }
    let deck = job.expand(&job.points[point]);
    let hash = sha256_hex(deck_with_measures(&deck, &job.measures)?.as_bytes());
    let values = run_batch(&deck, &job.measures, &osdi_files(planned)?, folder, job.point_budget)?;
    plan.state_values(planned, point, &values, &hash)
}

/// Runs the points of the selected cells, `workers` processes at a time.
/// Returns the rows in plan order and the number of points.
fn run_plan(plan: &Plan, cells: &[CellPins], folder: &Path, workers: usize, label: &str) -> Result<(Vec<StateValue>, usize)> {
    // Check every selected cell has jobs
    for cell in cells {
        if !plan.jobs.iter().any(|planned| planned.cell == cell.cell) {
            bail!("the plan of {} {} has no job for cell {}", plan.flavour, plan.corner, cell.cell);
        }
    }
    let work: Vec<(&PlannedJob, usize)> = plan
        .jobs
        .iter()
        .filter(|planned| cells.iter().any(|cell| cell.cell == planned.cell))
        .flat_map(|planned| (0..planned.job.points.len()).map(move |point| (planned, point)))
        .collect();

    // Start afresh, so no file of an earlier run is read
    if folder.exists() {
        std::fs::remove_dir_all(folder).with_context(|| format!("cannot empty {}", folder.display()))?;
    }
    eprintln!("{label}: {} points in {} with {workers} workers", work.len(), folder.display());

    // Count points left per cell for progress
    let mut left: BTreeMap<&str, usize> = BTreeMap::new();
    for (planned, _) in &work {
        *left.entry(planned.cell.as_str()).or_default() += 1;
    }
    let left = Mutex::new(left);
    let done = AtomicUsize::new(0);

    let threads = rayon::ThreadPoolBuilder::new()
        .num_threads(workers)
        .build()
        .context("cannot start the direct-run threads")?;
    let results: Vec<Result<Vec<StateValue>>> = threads.install(|| {
        work.par_iter()
            .map(|&(planned, point)| {
                let point_label = &planned.job.points[point].label;
                let run_folder = folder
                    .join(&planned.cell)
                    .join(&planned.pin)
                    .join(planned.mode.name())
                    .join(point_folder(point, point_label));
                let result = run_point(plan, planned, point, &run_folder)
                    .with_context(|| format!("direct run {} at {point_label}", planned.job.name));
                let finished = done.fetch_add(1, Ordering::SeqCst) + 1;
                if let Err(error) = &result {
                    eprintln!("{label}: FAILED {error:#}");
                }
                let mut left = left.lock().expect("no thread panics holding the count");
                let count = left.get_mut(planned.cell.as_str()).expect("counted above");
                *count -= 1;
                if *count == 0 {
                    eprintln!("{label}: {} done ({finished}/{} points)", planned.cell, work.len());
                }
                result
            })
            .collect()
    });

    // Keep every failure
    let mut rows = Vec::new();
    let mut failures = Vec::new();
    for result in results {
        match result {
            Ok(point_rows) => rows.extend(point_rows),
            Err(error) => failures.push(format!("{error:#}")),
        }
    }
    if !failures.is_empty() {
        bail!("{label}: {} of {} direct runs failed:\n{}", failures.len(), work.len(), failures.join("\n"));
    }
    Ok((rows, work.len()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::{CapacitanceSettings, Config};
    use crate::kit::KitFiles;
    use crate::kit::header::KitLibrary;
    use crate::kit::netlist::prepare_cells;
    use crate::edge::Edge;
    use crate::kit::capacitance_reports::Output;
    use crate::measure::cap::Mode;
    use crate::measure::plan::plan;
    use crate::spice::bound::transient;

    #[test]
    fn point_folder_names() {
        assert_eq!(point_folder(3, "B=1 C=1"), "03_B=1_C=1");
        assert_eq!(point_folder(0, "-"), "00_none");
    }

    /// NAND3xp33 R tt pin A in free mode, planned with the given settings: the
    /// plan and the index of state B=1 C=1.
    fn nand3_pin_a(settings: &CapacitanceSettings, folder: &Path) -> (Plan, usize) {
        let config = Config::load(None).unwrap();
        let flavour = config.flavour("R").unwrap();
        let corner = config.corner("tt").unwrap();
        let entry = config.cell("NAND3xp33").unwrap();
        let name = crate::kit::cell_name(&entry.name, flavour);

        eprintln!("step 1: locate kit files and prepare {name}");
        let kit = KitFiles::locate(&config, flavour, corner).unwrap();
        let prepared = prepare_cells(&kit.netlist, std::slice::from_ref(&name), &folder.join("kit")).unwrap();

        eprintln!("step 2: read the slew thresholds from the kit Liberty");
        let library = KitLibrary::load(&config.kit.liberty, &flavour.vt, &corner.process, std::slice::from_ref(&name)).unwrap();
        let ramp_ps = crate::measure::cap::ramp_ps(settings, &library.header).unwrap();

        eprintln!("step 3: plan pin A (ramp {ramp_ps} ps, window {} ps)", settings.window_ps);
        let mut plan = plan(settings, &flavour.name, corner, &kit, &[(entry, &prepared[0])], ramp_ps).unwrap();
        plan.jobs.retain(|planned| planned.pin == "A" && planned.mode == Mode::Free);
        let point = plan.jobs[0].states.iter().position(|state| state.label() == "B=1 C=1").unwrap();
        (plan, point)
    }

    /// One real point through ngspice -b, with the point budget exactly at the
    /// deck's bound.
    #[test]
    fn nand3_switch_point_in_batch() {
        let settings = Config::load(None).unwrap().capacitance;
        let folder = tempfile::tempdir().unwrap();
        let (mut plan, point) = nand3_pin_a(&settings, folder.path());
        let job = &mut plan.jobs[0].job;
        let bound = transient(&job.text).unwrap().minimum_points().ceil() as usize;
        job.point_budget = bound;

        eprintln!("step 4: run state B=1 C=1 with a point budget of {bound}");
        let rows = run_point(&plan, &plan.jobs[0], point, &folder.path().join("run")).unwrap();
        let rise = rows.iter().find(|row| row.edge == Edge::Rise).unwrap();
        eprintln!("step 5: C_switch rise {:.4} fF ({}), deck {}", rise.value_ff, rise.output.name(), rise.hash);
        assert_eq!(rise.output, Output::Switch);
        assert!((0.45..=0.56).contains(&rise.value_ff), "{}", rise.value_ff);
    }

    /// A window of 150 s in place of 150 ps fails before ngspice starts.
    #[test]
    fn window_past_the_point_budget_fails_before_ngspice() {
        let mut settings = Config::load(None).unwrap().capacitance;
        settings.window_ps = 150e12;
        let folder = tempfile::tempdir().unwrap();
        let (plan, point) = nand3_pin_a(&settings, folder.path());
        let run_folder = folder.path().join("run");

        eprintln!("step 4: run state B=1 C=1 with a 150 s window");
        let error = format!("{:#}", run_point(&plan, &plan.jobs[0], point, &run_folder).unwrap_err());
        eprintln!("{error}");
        assert!(error.contains(&run_folder.join("deck.sp").display().to_string()), "{error}");
        assert!(error.contains(&format!("past the point budget of {}", settings.point_budget)), "{error}");
        assert!(!run_folder.join("deck.log").exists(), "ngspice must not start");
    }
}
