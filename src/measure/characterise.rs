// Characterisation of the cell catalogue

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use super::figures::split;
use super::plan::{Plan, ReferenceCell, add_reference, plan};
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
use crate::measure::tables::{CellTables, arcs_report, arcs_report_path};
use crate::spice::cache::Cache;
use crate::spice::pool::{Pool, PoolOptions};
use crate::measure::sense::{INPUT_SLEW_PS, LoadPoint};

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
    let mut plan = plan(&config.capacitance, flavour_name, corner, &kit, &pairs, ramp_ps)?;

    // Add the reference runs at each pin's middle kit load
    let thresholds = Thresholds::from_header(&header)?;
    let grids = crate::measure::tables::kit_grids(&kit_library, &entries, &names)?;
    let reference: Vec<ReferenceCell> = pairs
        .iter()
        .zip(&grids)
        .map(|((entry, prepared), grids)| ReferenceCell {
            entry,
            prepared,
            loads_ff: grids.iter().map(|(pin, grid)| (pin.clone(), LoadPoint::Reference.pick(&grid.loads_ff))).collect(),
        })
        .collect();
    let reference_ramp_ps = reference_ramp_ps(&thresholds)?;
    add_reference(&mut plan, corner, &kit, &reference, reference_ramp_ps, &thresholds)?;
    Ok(Prepared { plan, header, kit, areas })
}

/// Rail-to-rail time of the reference input edge, in ps: the reference slew
/// over the kit's slew thresholds, which must span the same share of the rail
/// on both edges.
pub fn reference_ramp_ps(thresholds: &Thresholds) -> Result<f64> {
    let rise = thresholds.ramp_time(Edge::Rise, INPUT_SLEW_PS);
    let fall = thresholds.ramp_time(Edge::Fall, INPUT_SLEW_PS);
    if (rise - fall).abs() > 1e-9 * rise {
        bail!("the reference ramp needs one rail-to-rail time, but the rising edge takes {rise} ps and the falling {fall} ps");
    }
    Ok(rise)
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
            // Write C_eff, and C_low or C_eff below it as each range's lower end
            inputs.push(InputPin {
                name: pin.clone(),
                rise: effective(rise)?,
                fall: effective(fall)?,
                rise_range: (rise.low.value_ff.min(effective(rise)?), effective(rise)?),
                fall_range: (fall.low.value_ff.min(effective(fall)?), effective(fall)?),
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
                "rise_capacitance, fall_capacitance and each range's upper end: C_eff, the largest charge per volt of swing that the pin's source has delivered when a {INPUT_SLEW_PS} ps input edge reaches its input threshold or its end threshold, with the output at the middle load of the kit's grid, over every switching state; lower end: C_low, the least over all states, or C_eff where that lies lower; per pin in pins_{}_{}.csv",
                prepared.plan.flavour, prepared.plan.corner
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

        // Write the per-pin report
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::capacitance_reports::Output;
    use crate::measure::cap::Mode;
    use crate::spice::batch::run_batch;

    #[test]
    fn reference_ramp_over_the_kit_thresholds() {
        // 20 ps between 10 % and 90 % is 25 ps rail to rail
        assert!((reference_ramp_ps(&Thresholds::kit_like()).unwrap() - 25.0).abs() < 1e-9);
        let mut uneven = Thresholds::kit_like();
        uneven.slew_upper_pct.fall = 80.0;
        let error = reference_ramp_ps(&uneven).unwrap_err().to_string();
        eprintln!("{error}");
        assert!(error.contains("one rail-to-rail time"), "{error}");
    }

    /// An instance line of a prepared cell with its ports on the given nets.
    fn instance(name: &str, cell: &crate::kit::netlist::PreparedCell, nets: &[(&str, &str)]) -> String {
        let nodes: Vec<&str> = cell
            .ports
            .iter()
            .map(|port| nets.iter().find(|(name, _)| *name == port.as_str()).map_or("unconnected", |(_, net)| *net))
            .collect();
        format!("{name} {} {}", nodes.join(" "), cell.name)
    }

    /// The second simulation of C_eff: an INVx1 driven by a 20 ps ramp into
    /// four XNOR2xp5 B pins with A high, each with 2.88 fF on its output, has
    /// the delay that four lumped capacitors of some value give it. The
    /// written falling C_eff of pin B, from the reference run of state A=1,
    /// must lie at or above that value, and within 15 % of it.
    #[test]
    fn effective_bounds_the_lumped_load_of_a_real_driver() {
        let config = Config::load(None).unwrap();
        let folder = tempfile::tempdir().unwrap();
        let selection = Selection {
            flavours: vec!["R".to_string()],
            corners: vec!["tt".to_string()],
            cells: vec!["XNOR2xp5".to_string(), "INVx1".to_string()],
            build: folder.path().to_path_buf(),
            workers: 1,
            use_cache: false,
        };

        eprintln!("step 1: plan R tt and run XNOR2xp5 B's reference run in ngspice -b");
        let prepared = prepare(&config, &selection, "R", "tt").unwrap();
        let plan = &prepared.plan;
        let reference = plan
            .jobs
            .iter()
            .find(|planned| planned.cell == "XNOR2xp5_ASAP7_75t_R" && planned.pin == "B" && planned.mode == Mode::Reference)
            .unwrap();
        assert!(reference.job.text.contains("cload y 0 2.88f"), "{}", reference.job.text);
        let osdi = [prepared.kit.osdi.clone()];
        let mut rows = Vec::new();
        for (index, point) in reference.job.points.iter().enumerate() {
            let deck = reference.job.expand(point);
            let values = run_batch(&deck, &reference.job.measures, &osdi, &folder.path().join(format!("reference{index}")), 200_000).unwrap();
            rows.extend(plan.state_values(reference, index, &values, &"0".repeat(64)).unwrap());
        }
        let falling: Vec<&StateValue> = rows.iter().filter(|row| row.edge == Edge::Fall).collect();
        for row in &falling {
            eprintln!("  {} {}: {:.4} fF", row.state, row.output.name(), row.value_ff);
        }
        let best = falling.iter().max_by(|a, b| a.value_ff.total_cmp(&b.value_ff)).unwrap();
        assert_eq!((best.state.as_str(), best.output), ("A=1", Output::ReferenceEnd));
        let effective_ff = best.value_ff;

        eprintln!("step 2: INVx1 into four real pins, then into four lumped capacitors");
        let cells = crate::kit::netlist::prepare_cells(
            &prepared.kit.netlist,
            &["INVx1_ASAP7_75t_R".to_string(), "XNOR2xp5_ASAP7_75t_R".to_string()],
            &folder.path().join("kit"),
        )
        .unwrap();
        let (inverter, xnor) = (&cells[0], &cells[1]);
        let header = format!(
            "* second simulation of C_eff\n.include \"{}\"\n.include \"{}\"\n.include \"{}\"\n.temp 25\nvvdd vdd 0 0.7\nvvss vss 0 0\nvin in 0 pwl(0 0 20p 0 45p 0.7)\n{}\n",
            inverter.path.display(),
            xnor.path.display(),
            prepared.kit.model_card.display(),
            instance("xdriver", inverter, &[("VSS", "vss"), ("VDD", "vdd"), ("A", "in"), ("Y", "net")])
        );
        let measures = ["tran input when v(in)=0.35 rise=1".to_string(), "tran output when v(net)=0.35 fall=1".to_string()];
        let mut runs = 0;
        let mut delay = |load: &str| -> f64 {
            runs += 1;
            let deck = format!("{header}{load}\n.tran 0.05p 300p 0 0.05p\n.end\n");
            let values = run_batch(&deck, &measures, &osdi, &folder.path().join(format!("driver{runs}")), 200_000).unwrap();
            (values["output"] - values["input"]) * 1e12
        };
        let receivers: Vec<String> = (1..=4)
            .map(|index| {
                let output = format!("y{index}");
                format!(
                    "{}\nc{index} {output} 0 2.88f",
                    instance(&format!("xreceiver{index}"), xnor, &[("VSS", "vss"), ("VDD", "vdd"), ("A", "vdd"), ("B", "net"), ("Y", &output)])
                )
            })
            .collect();
        let real_ps = delay(&receivers.join("\n"));
        let (mut low, mut high) = (0.3, 1.5);
        for _ in 0..14 {
            let middle = 0.5 * (low + high);
            if delay(&format!("clumped net 0 {}f", 4.0 * middle)) < real_ps { low = middle } else { high = middle }
        }
        let lumped_ff = 0.5 * (low + high);
        eprintln!(
            "step 3: real load {real_ps:.3} ps, the same delay from 4 x {lumped_ff:.4} fF; C_eff {effective_ff:.4} fF ({:+.1} %)",
            100.0 * (effective_ff / lumped_ff - 1.0)
        );
        assert!(effective_ff >= lumped_ff && effective_ff <= 1.15 * lumped_ff, "{effective_ff} against {lumped_ff}");
    }
}
