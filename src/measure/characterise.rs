// Characterisation of the cell catalogue

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use super::figures::split;
use super::plan::{Plan, plan};
use crate::config::{CellEntry, Config};
use crate::edge::Edge;
use crate::kit::capacitance_reports::{self, PinFigures, StateValue};
use crate::kit::header::KitLibrary;
use crate::kit::lef::Lef;
use crate::kit::netlist::prepare_cells;
use crate::kit::{KitFiles, cell_name};
use crate::liberty::header::Header;
use crate::liberty::writer::{InputPin, OutputPin, PinCell, PinLibrary, TimingGroup, default_group};
use crate::kit::thresholds::Thresholds;
use crate::measure::effective::effective;
use crate::measure::tables::{ArcTable, CellTables, arcs_report, arcs_report_path};
use crate::spice::cache::Cache;
use crate::spice::pool::{Pool, PoolOptions};

/// What to characterise and where to put it.
#[derive(Debug, Clone)]
pub struct Selection {
    pub flavours: Vec<String>,
    pub corners: Vec<String>,
    /// Catalogue names; empty means every cell.
    pub cells: Vec<String>,
    pub build: PathBuf,
    pub workers: usize,
    pub use_cache: bool,
}

impl Selection {
    /// The catalogue entries selected, in catalogue order.
    pub fn entries<'a>(&self, config: &'a Config) -> Result<Vec<&'a CellEntry>> {
        for name in &self.cells {
            config.cell(name)?;
        }
        Ok(config
            .cells
            .iter()
            .filter(|cell| self.cells.is_empty() || self.cells.contains(&cell.name))
            .collect())
    }
}

/// Everything known about one flavour at one corner before simulation.
pub struct Prepared {
    pub plan: Plan,
    pub header: Header,
    pub kit: KitFiles,
    pub areas: BTreeMap<String, f64>,
}

/// Output paths of one flavour and corner.
pub fn library_path(build: &Path, flavour: &str, corner: &str) -> PathBuf {
    build.join("lib").join(format!("ucslew_{flavour}_{corner}.lib"))
}

pub fn states_report_path(build: &Path, flavour: &str, corner: &str) -> PathBuf {
    build.join("reports").join(format!("caps_{flavour}_{corner}.csv"))
}

pub fn pins_report_path(build: &Path, flavour: &str, corner: &str) -> PathBuf {
    build.join("reports").join(format!("pins_{flavour}_{corner}.csv"))
}

/// Reads the kit files of one flavour and corner, prepares the cells and lays out the runs.
pub fn prepare(config: &Config, selection: &Selection, flavour_name: &str, corner_name: &str) -> Result<Prepared> {
    let flavour = config.flavour(flavour_name)?;
    let corner = config.corner(corner_name)?;
    let kit = KitFiles::locate(config, flavour, corner)?;
    let entries = selection.entries(config)?;
    let names: Vec<String> = entries.iter().map(|entry| cell_name(&entry.name, flavour)).collect();

    // Read thresholds from the kit's own Liberty
    let kit_library = KitLibrary::load(&config.kit.liberty, &flavour.vt, &corner.process, &names)
        .with_context(|| format!("kit Liberty of flavour {flavour_name} at {corner_name}"))?;
    let header = kit_library.header.clone();
    let ramp_ps = crate::measure::cap::ramp_ps(&config.capacitance, &header)?;

    // Prepare netlists and read areas
    let folder = selection.build.join("kit").join(flavour_name);
    let prepared = prepare_cells(&kit.netlist, &names, &folder)?;
    let lef = Lef::read(&kit.lef)?;
    let mut areas = BTreeMap::new();
    for name in &names {
        areas.insert(name.clone(), lef.area(name)?);
    }

    let pairs: Vec<(&CellEntry, &crate::kit::netlist::PreparedCell)> =
        entries.iter().copied().zip(prepared.iter()).collect();
    let plan = plan(&config.capacitance, flavour_name, corner, &kit, &pairs, ramp_ps)?;
    Ok(Prepared { plan, header, kit, areas })
}

/// The measured results of one flavour and corner.
pub struct Characterised {
    pub rows: Vec<StateValue>,
    pub figures: Vec<PinFigures>,
    /// Cells left out of the library, each with the reason.
    pub failed: Vec<(String, String)>,
}

/// Turns pool results into rows and figures; a cell with any failed point or pin is left out.
pub fn collect(
    plan: &Plan,
    results: &[Vec<Result<crate::spice::PointResult, crate::spice::PointError>>],
) -> Characterised {
    let mut rows = Vec::new();
    let mut failed: BTreeMap<String, String> = BTreeMap::new();
    for (planned, outcomes) in plan.jobs.iter().zip(results) {
        for (index, outcome) in outcomes.iter().enumerate() {
            let converted = match outcome {
                Ok(result) => plan.state_values(planned, index, &result.values, &result.hash),
                Err(error) => Err(anyhow::anyhow!("{error}")),
            };
            match converted {
                Ok(values) => rows.extend(values),
                Err(error) => {
                    failed.entry(planned.cell.clone()).or_insert(format!("{error:#}"));
                }
            }
        }
    }

    // Split each pin and edge
    let mut groups: BTreeMap<(String, String, Edge), Vec<&StateValue>> = BTreeMap::new();
    for row in &rows {
        groups.entry((row.cell.clone(), row.pin.clone(), row.edge)).or_default().push(row);
    }
    let mut figures = Vec::new();
    for ((cell, _, _), group) in &groups {
        if failed.contains_key(cell) {
            continue;
        }
        match split(group) {
            Ok(pin) => figures.push(pin),
            Err(error) => {
                failed.insert(cell.clone(), format!("{error:#}"));
            }
        }
    }
    figures.retain(|pin| !failed.contains_key(&pin.cell));
    Characterised { rows, figures, failed: failed.into_iter().collect() }
}

/// Gives every pin figure of a cell with tables its C_eff; a cell whose C_eff
/// cannot be found is left out with the reason.
pub fn add_effective(characterised: &mut Characterised, tables: &[&CellTables], thresholds: &Thresholds) {
    for figures in characterised.figures.iter_mut() {
        if characterised.failed.iter().any(|(cell, _)| *cell == figures.cell) {
            continue;
        }
        let Some(Ok(pins)) = tables.iter().find(|cell| cell.cell == figures.cell).map(|cell| cell.pins.as_ref()) else {
            continue;
        };
        let arc_tables: Vec<ArcTable> = pins.iter().flat_map(|(_, tables)| tables.iter().cloned()).collect();
        match effective(figures, &arc_tables, thresholds) {
            Ok(found) => figures.effective = Some(found),
            Err(error) => characterised.failed.push((figures.cell.clone(), format!("effective capacitance: {error:#}"))),
        }
    }
    let failed = &characterised.failed;
    characterised.figures.retain(|figures| !failed.iter().any(|(cell, _)| *cell == figures.cell));
}

/// The timing groups of a cell from its measured tables: one per arc, in the
/// kit's order, and after a pin's `when` groups the default group where the
/// pin's states share a sense. A cell without tables is an error.
pub fn timing_groups(tables: &[&CellTables], cell: &str) -> Result<Vec<TimingGroup>> {
    let found = tables.iter().find(|found| found.cell == cell).with_context(|| format!("no timing tables for {cell}"))?;
    let pins = found.pins.as_ref().map_err(|reason| anyhow::anyhow!("{cell} has no timing tables: {reason}"))?;
    let mut groups = Vec::new();
    for (arcs, tables) in pins {
        let mut pin_groups: Vec<TimingGroup> = tables
            .iter()
            .map(|table| TimingGroup {
                related_pin: arcs.pin.clone(),
                sense: table.group.sense,
                condition: table.group.condition.clone(),
                index_1: table.grid.slews_ps.clone(),
                index_2: table.grid.loads_ff.clone(),
                cell_rise: table.delay_ps.rise.clone(),
                cell_fall: table.delay_ps.fall.clone(),
                rise_transition: table.slew_ps.rise.clone(),
                fall_transition: table.slew_ps.fall.clone(),
            })
            .collect();
        if arcs.default_group {
            let default = default_group(&pin_groups)?
                .with_context(|| format!("{cell} pin {}: states of one sense gave no default group", arcs.pin))?;
            pin_groups.push(default);
        }
        groups.extend(pin_groups);
    }
    Ok(groups)
}

/// Builds the pin library of one flavour and corner from its figures.
pub fn pin_library(
    config: &Config,
    prepared: &Prepared,
    characterised: &Characterised,
    tables: &[&CellTables],
    command: &str,
) -> Result<PinLibrary> {
    let flavour = config.flavour(&prepared.plan.flavour)?;
    let mut cells = Vec::new();
    for entry in &config.cells {
        let name = cell_name(&entry.name, flavour);
        let Some(area) = prepared.areas.get(&name) else { continue };
        if characterised.failed.iter().any(|(cell, _)| *cell == name) {
            continue;
        }
        let mut inputs = Vec::new();
        for pin in &entry.inputs {
            let figure = |edge: Edge| -> Result<&PinFigures> {
                characterised
                    .figures
                    .iter()
                    .find(|figures| figures.cell == name && figures.pin == *pin && figures.edge == edge)
                    .with_context(|| format!("no {edge} figures for {name} pin {pin}"))
            };
            let rise = figure(Edge::Rise)?;
            let fall = figure(Edge::Fall)?;
            let effective = |figures: &PinFigures| -> Result<f64> {
                figures
                    .effective
                    .as_ref()
                    .map(|effective| effective.value_ff)
                    .with_context(|| format!("no effective capacitance for {name} pin {pin} {}", figures.edge))
            };
            // Write C_eff, and C_low as each range's lower end
            inputs.push(InputPin {
                name: pin.clone(),
                rise: effective(rise)?,
                fall: effective(fall)?,
                rise_range: (rise.low.value_ff, effective(rise)?),
                fall_range: (fall.low.value_ff, effective(fall)?),
            });
        }
        let timing = timing_groups(tables, &name)?;
        cells.push(PinCell {
            name,
            area: *area,
            inputs,
            output: OutputPin { name: entry.output.clone(), function: entry.function.clone(), timing },
        });
    }
    Ok(PinLibrary {
        name: format!("ucslew_{}_{}", prepared.plan.flavour, prepared.plan.corner),
        command: command.to_string(),
        corner: prepared.plan.corner.clone(),
        comment: vec![
            format!(
                "Pin capacitances of the {} flavour measured by charge in ngspice; per-state values in caps_{}_{}.csv",
                prepared.plan.flavour, prepared.plan.flavour, prepared.plan.corner
            ),
            format!(
                "rise_capacitance, fall_capacitance and each range's upper end: C_eff, C_gate plus the share of C_miller that the pin's output has swung when a {} ps input edge reaches its end threshold, at the middle load of the kit's grid, in the state of C_switch; lower end: C_low, the least over all states; per pin in pins_{}_{}.csv",
                crate::measure::sense::INPUT_SLEW_PS, prepared.plan.flavour, prepared.plan.corner
            ),
            format!(
                "Delay and slew tables measured in ngspice on the kit's grids, refined where needed; every point with its deck hash in arcs_{}_{}.csv",
                prepared.plan.flavour, prepared.plan.corner
            ),
        ],
        header: prepared.header.clone(),
        vdd: prepared.plan.vdd,
        cells,
    })
}

/// Opens the simulator pool with the kit's OSDI model and the result cache.
pub fn open_pool(selection: &Selection, osdi: &Path) -> Result<Pool> {
    let cache = if selection.use_cache {
        Some(Cache::open(selection.build.join("cache"))?)
    } else {
        None
    };
    Pool::new(PoolOptions {
        workers: selection.workers,
        run_root: selection.build.join("run"),
        osdi: vec![osdi.to_path_buf()],
        library: None,
        cache,
    })
}

/// Measures every selected cell, writes the reports and libraries, and fails
/// after writing if any cell had to be left out.
pub fn characterise(config: &Config, selection: &Selection, command: &str) -> Result<()> {
    // Lay out every flavour and corner
    let mut prepared = Vec::new();
    for corner in &selection.corners {
        for flavour in &selection.flavours {
            let item = prepare(config, selection, flavour, corner)?;
            eprintln!(
                "characterise: {flavour} {corner}: {} jobs, {} points",
                item.plan.jobs.len(),
                item.plan.points()
            );
            prepared.push(item);
        }
    }
    let Some(first) = prepared.first() else { bail!("nothing selected to characterise") };

    // Run all jobs in one pool
    let pool = open_pool(selection, &first.kit.osdi)?;
    let jobs: Vec<crate::spice::DeckJob> = prepared
        .iter()
        .flat_map(|item| item.plan.jobs.iter().map(|planned| planned.job.clone()))
        .collect();
    let mut results = pool.run(&jobs).into_iter();

    // Measure the timing tables in the same pool
    let tables = crate::measure::tables::measure(config, selection, &pool)?;

    // Write reports and libraries
    let mut left_out = Vec::new();
    for item in &prepared {
        let outcomes: Vec<_> = results.by_ref().take(item.plan.jobs.len()).collect();
        let mut characterised = collect(&item.plan, &outcomes);
        let (flavour, corner) = (&item.plan.flavour, &item.plan.corner);
        capacitance_reports::write_states(&states_report_path(&selection.build, flavour, corner), &characterised.rows)?;

        // Report the tables and leave out cells whose tables failed
        let cells: Vec<&CellTables> =
            tables.iter().filter(|cell| cell.flavour == *flavour && cell.corner == *corner).collect();
        let path = arcs_report_path(&selection.build, flavour, corner);
        crate::files::write_atomically(&path, arcs_report(&cells).as_bytes())?;
        for cell in &cells {
            match &cell.pins {
                Ok(pins) => {
                    let added: Vec<String> = pins
                        .iter()
                        .map(|(arcs, tables)| {
                            let table = &tables[0];
                            format!("{} +{}x{}", arcs.pin, table.added_slews_ps.len(), table.added_loads_ff.len())
                        })
                        .collect();
                    eprintln!("tables: {flavour} {corner}: {} points added (slews x loads): {}", cell.cell, added.join(", "));
                }
                Err(reason) => {
                    if !characterised.failed.iter().any(|(name, _)| *name == cell.cell) {
                        characterised.failed.push((cell.cell.clone(), format!("timing tables: {reason}")));
                    }
                }
            }
        }

        // Add C_eff from the tables, then write the per-pin report
        let thresholds = Thresholds::from_header(&item.header)?;
        add_effective(&mut characterised, &cells, &thresholds);
        capacitance_reports::write_pins(&pins_report_path(&selection.build, flavour, corner), &characterised.figures)?;

        let library = pin_library(config, item, &characterised, &cells, command)?;
        let path = library_path(&selection.build, flavour, corner);
        if let Some(folder) = path.parent() {
            std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
        }
        library.write(&path)?;
        eprintln!(
            "characterise: {flavour} {corner}: wrote {} ({} cells) and its reports",
            path.display(),
            library.cells.len()
        );
        for (cell, reason) in &characterised.failed {
            eprintln!("characterise: {flavour} {corner}: {cell} left out: {reason}");
            left_out.push(cell.clone());
        }
    }

    if !left_out.is_empty() {
        bail!("{} cells were left out of the libraries: {}", left_out.len(), left_out.join(", "));
    }
    Ok(())
}
