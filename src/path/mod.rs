// ucslew path: one path of a design at transistor level

pub mod cut;
pub mod models;
pub mod report;
pub mod run;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{Context, Result, anyhow, bail};

use crate::config::Config;
use crate::edge::Edge;
use crate::kit::capacitance_reports::{PinFigures, read_pins};
use crate::measure::characterise::pins_report_path;
use crate::sta::loads::LibertyLoads;
use crate::sta::sdc::Constraints;
use crate::sta::timer::Graph;
use crate::sta::{Design, LoadModel, PathSelection, checked_path, kit_libraries, read_liberty_design};
use crate::transistor::{KitCells, Setup, SpiceDesign, open_pool};
use models::time_model;
use report::PathReport;
use run::StartRamp;

/// What one `ucslew path` run reads.
#[derive(Debug, Clone)]
pub struct PathRequest {
    pub netlist: PathBuf,
    pub sdc: PathBuf,
    pub flavour: String,
    pub corner: String,
    /// Liberty files for the timing; empty for the kit's own.
    pub libraries: Vec<PathBuf>,
    pub selection: PathSelection,
}

/// Pin figures by cell, pin and edge, with where each cell's came from.
struct Figures {
    values: BTreeMap<(String, String, Edge), PinFigures>,
    sources: Vec<(String, String)>,
}

/// Prints a progress line with the time since the run began.
fn progress(begun: Instant, text: &str) {
    eprintln!("path: {text} ({:.1} s)", begun.elapsed().as_secs_f64());
}

/// Gives every receiving cell its pin figures: from ucslew's pins report of
/// the flavour and corner where it holds the cell, else measured now in the
/// pool, with the state rows and figures written under build/reports/.
fn figures_for(
    config: &Config,
    kit: &KitCells,
    cells: &[String],
    build: &Path,
    pool: &crate::spice::pool::Pool,
) -> Result<Figures> {
    let mut values = BTreeMap::new();
    let mut sources = Vec::new();
    let report = pins_report_path(build, &kit.flavour.name, &kit.corner.name);
    let known = if report.is_file() { read_pins(&report)? } else { Vec::new() };
    let mut missing = Vec::new();
    for cell in cells {
        let found: Vec<&PinFigures> = known.iter().filter(|figure| figure.cell == *cell).collect();
        if found.is_empty() {
            missing.push(cell.clone());
            continue;
        }
        for figure in found {
            values.insert((figure.cell.clone(), figure.pin.clone(), figure.edge), figure.clone());
        }
        sources.push((cell.clone(), report.display().to_string()));
    }
    if !missing.is_empty() {
        let models: Vec<&crate::transistor::deck::CellModel> = missing
            .iter()
            .map(|cell| kit.cells.get(cell).ok_or_else(|| anyhow!("cell {cell} was not prepared")))
            .collect::<Result<_>>()?;
        let ramp_ps = crate::measure::cap::ramp_ps(&config.capacitance, &kit.header)?;
        let catalogue: Vec<String> = config.cells.iter().map(|cell| crate::kit::cell_name(&cell.name, &kit.flavour)).collect();
        let measured = crate::measure::kit_cell::measure_cells(
            pool,
            &models,
            &config.capacitance,
            &kit.flavour.name,
            &kit.corner,
            &kit.files,
            ramp_ps,
            &catalogue,
        )
        .context("capacitances of the path's receiving cells")?;
        let folder = build.join("reports");
        let stem = format!("path_{}_{}", kit.flavour.name, kit.corner.name);
        let states = folder.join(format!("{stem}_caps.csv"));
        let pins = folder.join(format!("{stem}_pins.csv"));
        crate::kit::capacitance_reports::write_states(&states, &measured.rows)?;
        crate::kit::capacitance_reports::write_pins(&pins, &measured.figures)?;
        for figure in &measured.figures {
            values.insert((figure.cell.clone(), figure.pin.clone(), figure.edge), figure.clone());
        }
        for cell in missing {
            sources.push((cell, pins.display().to_string()));
        }
    }
    Ok(Figures { values, sources })
}

/// Runs a path: times the design, cuts the path, measures what the models
/// lack, runs the cut in ngspice and compares.
pub fn run_path(config: &Config, request: &PathRequest, build: &Path, workers: usize) -> Result<PathReport> {
    let begun = Instant::now();
    let flavour = config.flavour(&request.flavour)?.clone();
    let corner = config.corner(&request.corner)?.clone();
    let libraries = if request.libraries.is_empty() {
        kit_libraries(config, &flavour, &corner, &request.netlist)?
    } else {
        request.libraries.clone()
    };

    // Time the design under liberty and take its path
    let design = Design {
        netlist: request.netlist.clone(),
        libraries: libraries.clone(),
        sdc: request.sdc.clone(),
        load_model: LoadModel::Liberty,
        caps: None,
    };
    let (netlist, timing_libraries, constraints) = read_liberty_design(&design)?;
    let graph = Graph::build(&netlist, &timing_libraries)?;
    let loads = graph.net_loads(&constraints, &LibertyLoads)?;
    let timed = graph.time_with(&constraints, &loads, None)?;
    let points = match timed.clock() {
        Some(_) => checked_path(&graph, &constraints, &loads, &timed, &request.selection)?.map(|path| path.points),
        None if request.selection.is_empty() => timed.worst_path(),
        None => bail!("--from, --through and --to pick a setup path, and the SDC creates no clock"),
    };
    let points = points.ok_or_else(|| anyhow!("{}: no path to time", request.netlist.display()))?;
    let traced = cut::trace(&graph, &timed, &loads, &points)?;
    progress(begun, &format!("timed {} pins; the path has {} stages", timed.timing.pins.len(), traced.stages.len()));

    // Prepare the cut's cells and their figures
    let cells: Vec<String> = traced.receiving_cells().into_iter().collect();
    let kit = KitCells::load(config, &flavour.name, &corner.name, &cells, build)?;
    let pool = open_pool(build, std::slice::from_ref(&kit.files.osdi), workers)?;
    let figures = figures_for(config, &kit, &cells, build, &pool)?;
    progress(begun, &format!("pin figures of {} cells", cells.len()));
    let lookup = |cell: &str, pin: &str, edge: Edge| figures.values.get(&(cell.to_string(), pin.to_string(), edge));

    // Time the path under every model
    let header = crate::liberty::header::Header::read(&libraries[0])?;
    let thresholds = crate::kit::thresholds::Thresholds::from_header(&header)?;
    let mut timed_models = Vec::new();
    for model in LoadModel::ALL {
        timed_models.push(
            time_model(&graph, &constraints, &traced, &loads, model, &lookup, &thresholds)
                .with_context(|| format!("the path under the {} model", model.name()))?,
        );
    }
    let liberty = &timed_models[0];
    // Hold the stages to the arrival that the calculator's path report gives
    let end_arrival = traced.points.last().expect("a path").arrival_ps;
    if (liberty.arrival_ps() - end_arrival).abs() > 1e-6 * end_arrival.abs().max(1.0) {
        bail!(
            "the path's stages add up to {:.4} ps under liberty, and the calculator's path reaches its end at {end_arrival:.4} ps",
            liberty.arrival_ps()
        );
    }

    // Cut the path and plan its run
    let cut = cut::cut(&graph, &timed, &traced, &constraints, &loads, &lookup)?;
    let deck_constraints =
        Constraints { load: cut.loads.iter().map(|(port, value, _)| (port.clone(), *value)).collect(), ..Constraints::default() };
    let spice_design = SpiceDesign {
        netlist: request.netlist.clone(),
        sdc: request.sdc.clone(),
        flavour: flavour.name.clone(),
        corner: corner.name.clone(),
        input: Some(cut.start_port.clone()),
    };
    let setup = Setup::assemble(spice_design, cut.netlist.clone(), deck_constraints, &kit, build)?;
    let ramp = StartRamp::of(liberty.start_slew_ps);
    let slews: Vec<f64> = liberty.stages.iter().map(|stage| stage.slew_ps).collect();
    let planned = run::plan(&setup, &graph, &traced, &cut.start_port, ramp, liberty.delay_ps(), &slews)?;
    let deck = setup.write_deck(&planned.job, "_path")?;
    progress(
        begun,
        &format!(
            "cut of {} cells, {} nets; running {} in ngspice",
            setup.circuit.instances.len(),
            setup.circuit.signals.len(),
            deck.display()
        ),
    );

    // Run it
    let result = pool.run_one(&planned.job).map_err(|error| anyhow!("{error}"))?;
    let spice = planned.read(&setup, &result.values, deck, result.hash.clone())?;
    progress(begun, "ngspice run read");
    Ok(PathReport::new(
        request,
        &graph,
        &traced,
        &cut,
        timed_models,
        spice,
        ramp,
        figures.sources,
        begun.elapsed().as_secs_f64(),
    ))
}
