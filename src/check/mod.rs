// The project's own accuracy checks

pub mod caps;
pub mod default_groups;
pub mod design_paths;
pub mod direct;
pub mod flow;
pub mod kit_caps;
pub mod kit_tables;
pub mod left_out;
pub mod opensta;
pub mod pending;
pub mod sensitivity;
pub mod spice_paths;
pub mod time_step;
pub mod unseen;
pub mod written_paths;
pub mod yosys_map;

use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use crate::config::{Config, Flavour};
use crate::measure::characterise::{Selection, library_path, pins_report_path, prepare, states_report_path};
use crate::measure::plan::Plan;

use direct::DirectSet;
use left_out::LeftOutCase;

/// The file, below the project's root, that marks the root.
pub const PROJECT_MARK: &str = "signoff/pending";

/// The current folder, which must be the project's root: the checks and
/// `ucslew sense` read the pending list and the test cases below it. Called
/// before the build lock, so a run started elsewhere leaves nothing behind.
pub fn project_root() -> Result<PathBuf> {
    let root = std::env::current_dir().context("cannot read the current folder")?;
    if !root.join(PROJECT_MARK).is_file() {
        bail!(
            "{} is not the root of the ucslew repository (it has no {PROJECT_MARK}); \
             run checks and sense from the repository's top folder",
            root.display()
        );
    }
    Ok(root)
}

/// Every check that `ucslew check` knows, in the order `all` runs them.
pub const CHECKS: &[&str] =
    &["caps-rerun", "miller-rerun", "kit-caps", "default-groups", "yosys-map", "opensta", "spice-paths", "written-paths", "design-paths", "sensitivity", "time-step", "unseen", "pending"];

/// Checks that read signoff's output, so `all` leaves them out and `make
/// check` runs them after signoff.
pub const AFTER_SIGNOFF: &[&str] = &["kit-tables"];

/// The project's own accuracy checks that are built. A signoff/pending row
/// may not name one of these.
pub const ACCURACY_CHECKS: &[&str] =
    &["caps-rerun", "miller-rerun", "kit-caps", "default-groups", "opensta", "spice-paths", "written-paths", "design-paths", "time-step", "unseen"];

/// signoff's accuracy checks for Liberty models (`signoff help models`).
pub const SIGNOFF_ACCURACY_CHECKS: &[&str] = &["arcs", "reference"];

/// Share of the direct value in the re-run bound.
pub const RELATIVE_BOUND: f64 = 0.05;

/// Least re-run bound, in fF.
pub const ABSOLUTE_BOUND_FF: f64 = 0.02;

/// Failing rows printed per table; the report holds all of them.
const PRINTED_ROWS: usize = 20;

/// Re-run bound of one value: 5 % of the direct value or 0.02 fF, the larger.
pub fn bound_ff(direct_ff: f64) -> f64 {
    (RELATIVE_BOUND * direct_ff.abs()).max(ABSOLUTE_BOUND_FF)
}

/// Gives the checks the plan of a flavour and corner.
pub type PlanSource<'a> = dyn Fn(&str, &str) -> Result<Plan> + 'a;

/// What the checks need from the command line.
pub struct CheckContext<'a> {
    pub config: &'a Config,
    /// Flavour names, as in the configuration.
    pub flavours: Vec<String>,
    /// Corner names, as in the configuration.
    pub corners: Vec<String>,
    /// Catalogue cell names (without flavour suffix); None is the whole catalogue.
    pub cells: Option<Vec<String>>,
    /// The build folder (lib/, reports/ and check/ below it).
    pub build: PathBuf,
    /// Parallel ngspice processes.
    pub workers: usize,
    /// The project's root, which holds signoff/.
    pub root: PathBuf,
    /// The plan of a flavour and corner.
    pub plan: &'a PlanSource<'a>,
}

/// A catalogue cell in one flavour: its full kit name and input pins.
#[derive(Debug, Clone, PartialEq)]
pub struct CellPins {
    pub cell: String,
    pub inputs: Vec<String>,
}

impl CheckContext<'_> {
    /// The selected catalogue cells in one flavour.
    pub fn cell_pins(&self, flavour: &Flavour) -> Result<Vec<CellPins>> {
        if let Some(names) = &self.cells {
            for name in names {
                self.config.cell(name).with_context(|| "in the cell selection")?;
            }
            if names.is_empty() {
                bail!("the cell selection is empty");
            }
        }
        Ok(self
            .config
            .cells
            .iter()
            .filter(|entry| self.cells.as_ref().is_none_or(|names| names.contains(&entry.name)))
            .map(|entry| CellPins {
                cell: crate::kit::cell_name(&entry.name, flavour),
                inputs: entry.inputs.clone(),
            })
            .collect())
    }

    /// Every selected flavour and corner, flavour by flavour.
    pub fn sets(&self) -> Result<Vec<(&Flavour, &str)>> {
        if self.flavours.is_empty() || self.corners.is_empty() {
            bail!("no flavour or no corner selected");
        }
        let mut sets = Vec::new();
        for flavour in &self.flavours {
            let flavour = self.config.flavour(flavour)?;
            for corner in &self.corners {
                self.config.corner(corner)?;
                sets.push((flavour, corner.as_str()));
            }
        }
        Ok(sets)
    }

    /// build/lib/ucslew_<flavour>_<corner>.lib
    pub fn liberty_path(&self, flavour: &str, corner: &str) -> PathBuf {
        library_path(&self.build, flavour, corner)
    }

    /// build/reports/caps_<flavour>_<corner>.csv
    pub fn states_report(&self, flavour: &str, corner: &str) -> PathBuf {
        states_report_path(&self.build, flavour, corner)
    }

    /// build/reports/pins_<flavour>_<corner>.csv
    pub fn pins_report(&self, flavour: &str, corner: &str) -> PathBuf {
        pins_report_path(&self.build, flavour, corner)
    }
}

/// One headline figure of a check.
#[derive(Debug, Clone, PartialEq)]
pub struct Figure {
    pub name: String,
    pub value: f64,
    pub unit: String,
}

/// The result of a check that ran.
#[derive(Debug, Clone)]
pub struct CheckOutcome {
    pub name: String,
    pub passed: bool,
    /// The lines the check printed to stdout (already printed).
    pub lines: Vec<String>,
    pub figures: Vec<Figure>,
}

/// Printed lines and report-only lines of one check.
#[derive(Debug, Default)]
pub struct Log {
    printed: Vec<String>,
    report: Vec<String>,
    figures: Vec<Figure>,
}

impl Log {
    /// Prints a line and keeps it for the report.
    pub fn say(&mut self, line: impl Into<String>) {
        let line = line.into();
        println!("{line}");
        self.printed.push(line.clone());
        self.report.push(line);
    }

    /// Keeps a line for the report only.
    pub fn detail(&mut self, line: impl Into<String>) {
        self.report.push(line.into());
    }

    /// Prints the first rows of a list and keeps all of them for the report.
    pub fn list(&mut self, rows: &[String]) {
        for (index, row) in rows.iter().enumerate() {
            if index < PRINTED_ROWS {
                self.say(row.clone());
            } else {
                self.detail(row.clone());
            }
        }
        if rows.len() > PRINTED_ROWS {
            self.say(format!("  ... {} more in the report", rows.len() - PRINTED_ROWS));
        }
    }

    pub fn figure(&mut self, name: impl Into<String>, value: f64, unit: &str) {
        self.figures.push(Figure { name: name.into(), value, unit: unit.to_string() });
    }
}

/// Runs one check by name, or every check for `all`.
pub fn run(name: &str, context: &CheckContext) -> Result<CheckOutcome> {
    let mut direct = None;
    if name == "all" {
        return run_all(context, &mut direct);
    }
    if !CHECKS.contains(&name) && !AFTER_SIGNOFF.contains(&name) {
        bail!(
            "unknown check {name}; the checks are {}, {} and all",
            CHECKS.join(", "),
            AFTER_SIGNOFF.join(", ")
        );
    }
    run_named(name, context, &mut direct)
}

/// Runs a check with the command line's selection; true when it passed.
pub fn run_from_cli(name: &str, config: &Config, selection: &Selection, root: &Path) -> Result<bool> {
    // Direct runs start in their own folders, so the build folder must be absolute
    if !selection.build.is_absolute() {
        bail!("the build folder {} is not absolute", selection.build.display());
    }
    let root = root.to_path_buf();
    let plan = |flavour: &str, corner: &str| -> Result<Plan> { Ok(prepare(config, selection, flavour, corner)?.plan) };
    let context = CheckContext {
        config,
        flavours: selection.flavours.clone(),
        corners: selection.corners.clone(),
        cells: if selection.cells.is_empty() { None } else { Some(selection.cells.clone()) },
        build: selection.build.clone(),
        workers: selection.workers,
        root,
        plan: &plan,
    };
    Ok(run(name, &context)?.passed)
}

/// Direct runs of caps-rerun, kept for miller-rerun; a failure is kept as its message.
type SharedDirect = Option<std::result::Result<Vec<DirectSet>, String>>;

fn direct_sets<'a>(context: &CheckContext, shared: &'a mut SharedDirect) -> Result<&'a [DirectSet]> {
    if shared.is_none() {
        *shared = Some(direct::run_direct(context).map_err(|error| format!("{error:#}")));
    }
    match shared.as_ref().expect("filled above") {
        Ok(sets) => Ok(sets),
        Err(message) => bail!("direct runs failed: {message}"),
    }
}

/// The opensta check's cases: the chains, the opened ring, the conditional-arc
/// cases, the map design as Yosys mapped it with each written library, and
/// each flow design of a selected flavour as the kit's flow synthesises it.
/// A mapping that needs a cell its library leaves out is a left-out case.
fn opensta_cases(context: &CheckContext) -> Result<(Vec<opensta::OpenstaCase>, Vec<LeftOutCase>)> {
    let mut cases = opensta::chain_cases(&context.root)?;
    let mut left_out = Vec::new();
    let design = context.root.join(yosys_map::MAP_DESIGN);
    let stem = design.file_stem().and_then(|stem| stem.to_str()).unwrap_or("map").to_string();
    for (flavour, corner) in context.sets()? {
        let library = library_path(&context.build, &flavour.name, corner);
        let name = format!("{stem}_mapped_{}_{corner}", flavour.name);

        // Leave out a mapping that needs a cell the library lacks; an
        // unreadable library fails in the mapping below, as before
        if let Ok(cells) = yosys_map::mapping_left_out(&library, flavour)
            && !cells.is_empty()
        {
            eprintln!("opensta: {name} is not mapped, {} leaves out {}", library.display(), cells.join(", "));
            left_out.push(LeftOutCase {
                name,
                action: "timed",
                flavour: flavour.name.clone(),
                corner: corner.to_string(),
                library,
                cells,
            });
            continue;
        }

        // Map
        let folder = context.build.join("check").join("opensta").join("map").join(format!("{}_{corner}", flavour.name));
        eprintln!("opensta: mapping {} with {}", design.display(), library.display());
        let mapped = yosys_map::map_design(&library, &design, &folder)
            .with_context(|| format!("mapping the opensta case {stem} for {} {corner}", flavour.name))?;
        cases.push(opensta::OpenstaCase {
            name,
            netlist: mapped.netlist,
            sdc: context.root.join(yosys_map::MAP_SDC),
            flavour_specific: true,
            liberty: opensta::CaseLiberty::Catalogue,
        });
    }

    // Time the chains with each written library too
    let chains = opensta::chain_cases_in(&context.root, &[spice_paths::CHAIN_FOLDER])?;
    for (flavour, corner) in context.sets()? {
        let library = library_path(&context.build, &flavour.name, corner);
        let cells: Vec<String> = match crate::liberty::library::Library::read(&library) {
            Ok(read) => read.cells.iter().map(|cell| cell.name.clone()).collect(),
            Err(error) => {
                return Err(error).with_context(|| format!("the opensta check times the chains with {}", library.display()));
            }
        };
        let folder = context.build.join("check").join("opensta").join("written").join(format!("{}_{corner}", flavour.name));
        for chain in &chains {
            let name = format!("{}_written_{}_{corner}", chain.name, flavour.name);
            let netlist = opensta::flavour_netlist(chain, context.config, flavour, &folder)?
                .with_context(|| format!("{}: no netlist for flavour {}", chain.name, flavour.name))?;
            let read = crate::sta::verilog::read_verilog(&netlist)?;
            let mut missing: Vec<String> =
                read.instances.iter().map(|instance| instance.cell.clone()).filter(|cell| !cells.contains(cell)).collect();
            missing.sort();
            missing.dedup();
            if !missing.is_empty() {
                left_out.push(LeftOutCase {
                    name,
                    action: "timed",
                    flavour: flavour.name.clone(),
                    corner: corner.to_string(),
                    library: library.clone(),
                    cells: missing,
                });
                continue;
            }
            cases.push(opensta::OpenstaCase {
                name,
                netlist,
                sdc: chain.sdc.clone(),
                flavour_specific: true,
                liberty: opensta::CaseLiberty::Written,
            });
        }
    }

    // Synthesise each flow design whose flavour is selected
    for flow_case in flow::flow_cases(&context.root)? {
        if !context.flavours.contains(&flow_case.flavour) {
            eprintln!(
                "opensta: flow case {} is for flavour {}, which is not selected",
                flow_case.name, flow_case.flavour
            );
            continue;
        }
        cases.push(flow::synthesise_once(&flow_case, &context.build)?);
    }
    Ok((cases, left_out))
}

/// Hands `check` the transistor-level side: chains and rings planned from the
/// build's kit files, and their jobs run through one simulator pool.
fn with_transistor(context: &CheckContext, check: impl FnOnce(&spice_paths::Transistor) -> Result<bool>) -> Result<bool> {
    use crate::transistor::{RingRun, SpiceDesign, TimingRun, run_jobs};
    use spice_paths::PlannedRun;
    let design = |run: &spice_paths::SpiceRun| SpiceDesign {
        netlist: run.netlist.to_path_buf(),
        sdc: run.sdc.to_path_buf(),
        flavour: run.flavour.name.clone(),
        corner: run.corner.to_string(),
        input: None,
    };
    let chain = |run: &spice_paths::SpiceRun| -> Result<PlannedRun<crate::sta::Timing>> {
        let planned = TimingRun::plan(context.config, &design(run), &context.build)?;
        Ok(PlannedRun {
            job: planned.job().clone(),
            osdi: planned.osdi().to_path_buf(),
            read: Box::new(move |result| Ok(planned.read(result)?.timing)),
        })
    };
    let ring = |run: &spice_paths::SpiceRun, expected: f64| -> Result<PlannedRun<f64>> {
        let planned = RingRun::plan(context.config, &design(run), &context.build, expected)?;
        Ok(PlannedRun {
            job: planned.job().clone(),
            osdi: planned.osdi().to_path_buf(),
            read: Box::new(move |result| Ok(planned.read(result)?.period_ps)),
        })
    };
    let run = |jobs: &[crate::spice::DeckJob], osdi: &[PathBuf]| run_jobs(&context.build, osdi, context.workers, jobs);
    check(&spice_paths::Transistor { chain: &chain, ring: &ring, run: &run })
}

/// The spice-paths check with ngspice and the calculator.
fn spice_paths_with_ngspice(context: &CheckContext, log: &mut Log) -> Result<bool> {
    let period = |design: &crate::sta::Design| -> Result<f64> { Ok(crate::sta::time_ring(design)?.period_ps) };
    let calculator = spice_paths::Calculator { chain: &crate::sta::time_design, ring: &period };
    with_transistor(context, |transistor| spice_paths::spice_paths(context, transistor, &calculator, log))
}

/// The written-paths check with ngspice, OpenSTA and the calculator.
fn written_paths_with_tools(context: &CheckContext, log: &mut Log) -> Result<bool> {
    let opensta = |inputs: &opensta::StaInputs| opensta::run_sta(inputs, None);
    with_transistor(context, |transistor| {
        let tools = written_paths::Tools { transistor, opensta: &opensta, calculator: &crate::sta::time_design };
        written_paths::written_paths(context, &tools, log)
    })
}

/// Runs one check and writes its report, also when it cannot run.
fn run_named(name: &str, context: &CheckContext, shared: &mut SharedDirect) -> Result<CheckOutcome> {
    println!("== check {name}");
    let mut log = Log::default();
    let result = match name {
        "caps-rerun" => direct_sets(context, shared).and_then(|sets| caps::caps_rerun(context, sets, &mut log)),
        "miller-rerun" => {
            direct_sets(context, shared).and_then(|sets| caps::miller_rerun(context, sets, &mut log))
        }
        "kit-caps" => kit_caps::kit_caps(context, &mut log),
        "kit-tables" => kit_tables::kit_tables(context, &mut log),
        "default-groups" => default_groups::default_groups(context, &mut log),
        "yosys-map" => yosys_map::check(context, &mut log),
        "opensta" => opensta_cases(context).and_then(|(cases, left_out)| {
            opensta::opensta(context, &cases, &left_out, &opensta::calculate, &mut log)
        }),
        "spice-paths" => spice_paths_with_ngspice(context, &mut log),
        "written-paths" => written_paths_with_tools(context, &mut log),
        "design-paths" => design_paths::design_paths(context, &mut log),
        "sensitivity" => sensitivity::sensitivity(context, &mut log),
        "time-step" => time_step::time_step(context, &mut log),
        "unseen" => unseen::unseen(context, &mut log),
        "pending" => pending::pending(context, &mut log),
        _ => bail!("unknown check {name}"),
    };
    let path = context.build.join("reports").join(format!("check_{name}.txt"));
    match result {
        Ok(passed) => {
            let verdict = if passed { "PASS" } else { "FAIL" };
            log.say(format!("{name}: {verdict}"));
            write_report(&path, name, &log.report)?;
            Ok(CheckOutcome { name: name.to_string(), passed, lines: log.printed, figures: log.figures })
        }
        Err(error) => {
            let mut lines = log.report;
            lines.push(format!("{name}: cannot run: {error:#}"));
            write_report(&path, name, &lines)?;
            Err(error.context(format!("check {name} cannot run")))
        }
    }
}

/// Runs every check, goes on past a failure or an error, and fails at the end.
fn run_all(context: &CheckContext, shared: &mut SharedDirect) -> Result<CheckOutcome> {
    let mut log = Log::default();
    let mut summary = Vec::new();
    let mut failed = Vec::new();
    let mut cannot_run = Vec::new();
    for name in CHECKS {
        match run_named(name, context, shared) {
            Ok(outcome) => {
                let verdict = if outcome.passed { "PASS" } else { "FAIL" };
                summary.push(format!("| {name} | {verdict} |"));
                for figure in outcome.figures {
                    log.figures.push(Figure { name: format!("{name} {}", figure.name), ..figure });
                }
                if !outcome.passed {
                    failed.push(*name);
                }
            }
            Err(error) => {
                eprintln!("{error:#}");
                summary.push(format!("| {name} | cannot run |"));
                cannot_run.push(format!("{error:#}"));
            }
        }
    }
    println!("== check all");
    log.say("| check | verdict |");
    log.say("|---|---|");
    for line in summary {
        log.say(line);
    }
    let passed = failed.is_empty() && cannot_run.is_empty();
    log.say(format!("all: {}", if passed { "PASS" } else { "FAIL" }));
    write_report(&context.build.join("reports").join("check_all.txt"), "all", &log.report)?;
    if !cannot_run.is_empty() {
        bail!("{} of {} checks cannot run:\n{}", cannot_run.len(), CHECKS.len(), cannot_run.join("\n"));
    }
    Ok(CheckOutcome { name: "all".to_string(), passed, lines: log.printed, figures: log.figures })
}

fn write_report(path: &Path, name: &str, lines: &[String]) -> Result<()> {
    if let Some(folder) = path.parent() {
        fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    }
    let mut text = format!("ucslew check {name}\n\n");
    for line in lines {
        text.push_str(line);
        text.push('\n');
    }
    fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    #[test]
    fn bound_arms() {
        // 5 % arm: at 1 fF the bound is 0.05 fF
        assert!((bound_ff(1.0) - 0.05).abs() < 1e-15);
        // 0.02 fF arm: at 0.1 fF 5 % would be 0.005 fF
        assert_eq!(bound_ff(0.1), ABSOLUTE_BOUND_FF);
        assert_eq!(bound_ff(-0.1), ABSOLUTE_BOUND_FF);
    }

    pub(crate) fn context<'a>(config: &'a Config, plan: &'a PlanSource<'a>, build: &Path) -> CheckContext<'a> {
        CheckContext {
            config,
            flavours: vec!["R".to_string()],
            corners: vec!["tt".to_string()],
            cells: None,
            build: build.to_path_buf(),
            workers: 1,
            root: build.to_path_buf(),
            plan,
        }
    }

    #[test]
    fn unknown_check_and_cell_fail() {
        let config = Config::load(None).unwrap();
        let folder = tempfile::tempdir().unwrap();
        let plan = |_: &str, _: &str| -> Result<Plan> { bail!("no plan in this test") };
        let mut context = context(&config, &plan, folder.path());
        assert!(run("nokit", &context).is_err());
        context.cells = Some(vec!["NAND9nokit".to_string()]);
        let flavour = config.flavour("R").unwrap();
        let error = context.cell_pins(flavour).unwrap_err();
        assert!(format!("{error:#}").contains("NAND9nokit"), "{error:#}");
        context.cells = Some(vec!["INVx1".to_string()]);
        let cells = context.cell_pins(flavour).unwrap();
        assert_eq!(cells, [CellPins { cell: "INVx1_ASAP7_75t_R".to_string(), inputs: vec!["A".to_string()] }]);
    }

    #[test]
    fn failed_plan_is_an_error_with_report() {
        let config = Config::load(None).unwrap();
        let folder = tempfile::tempdir().unwrap();
        let plan = |_: &str, _: &str| -> Result<Plan> { bail!("no plan in this test") };
        let context = context(&config, &plan, folder.path());
        let error = run("caps-rerun", &context).unwrap_err();
        assert!(format!("{error:#}").contains("no plan in this test"), "{error:#}");
        let report = fs::read_to_string(folder.path().join("reports/check_caps-rerun.txt")).unwrap();
        assert!(report.contains("cannot run"), "{report}");
    }

    #[test]
    fn all_fails_when_a_check_cannot_run() {
        let config = Config::load(None).unwrap();
        let folder = tempfile::tempdir().unwrap();
        let plan = |_: &str, _: &str| -> Result<Plan> { bail!("no plan in this test") };
        let mut context = context(&config, &plan, folder.path());
        // Select an unknown cell, so time-step stops before ngspice
        context.cells = Some(vec!["nokit".to_string()]);
        let error = run("all", &context).unwrap_err();
        let text = format!("{error:#}");
        assert!(text.contains("caps-rerun") && text.contains("pending"), "{text}");
        let summary = fs::read_to_string(folder.path().join("reports/check_all.txt")).unwrap();
        assert!(summary.contains("| miller-rerun | cannot run |"), "{summary}");
        assert!(summary.contains("| time-step | cannot run |"), "{summary}");
    }

    /// A project root with one small case in each opensta folder, the map
    /// design, no flow case, the OpenSTA script and a pending list.
    fn opensta_root(folder: &Path, pending: &str) -> PathBuf {
        let source = Path::new(env!("CARGO_MANIFEST_DIR"));
        let root = folder.join("root");
        let copies = [
            ("tests/cases/chains/nand3_fanout1", "tests/cases/chains/nand3_fanout1"),
            ("tests/cases/ring/ring_open", "tests/cases/ring/ring_open"),
            ("tests/cases/conditional/majixp5_a", "tests/cases/conditional/majixp5_a"),
            ("tests/cases/conditional/aoi22xp5_a1", "tests/cases/random/aoi22xp5_a1"),
            ("tests/cases/drive/inv_nand", "tests/cases/drive/inv_nand"),
            ("tests/cases/map/adder_vote", "tests/cases/map/adder_vote"),
        ];
        for (from, to) in copies {
            fs::create_dir_all(root.join(to).parent().unwrap()).unwrap();
            for extension in ["v", "sdc"] {
                fs::copy(source.join(from).with_extension(extension), root.join(to).with_extension(extension)).unwrap();
            }
        }
        fs::create_dir_all(root.join(flow::FLOW_FOLDER)).unwrap();
        fs::create_dir_all(root.join("sta")).unwrap();
        fs::copy(source.join(opensta::SCRIPT), root.join(opensta::SCRIPT)).unwrap();
        fs::create_dir_all(root.join("signoff")).unwrap();
        fs::write(root.join(PROJECT_MARK), pending).unwrap();
        root
    }

    #[test]
    fn opensta_mapped_case_without_nand_passes_only_with_its_row() {
        let config = Config::load(None).unwrap();
        let folder = tempfile::tempdir().unwrap();
        let build = folder.path().join("build");
        let library = left_out::sample_without_cell(&build, "NAND2xp33_ASAP7_75t_R");
        let plan = |_: &str, _: &str| -> Result<Plan> { bail!("no plan in this test") };
        let not_timed = format!(
            "adder_vote_mapped_R_tt R tt: not timed, cell NAND2xp33_ASAP7_75t_R is left out of {}",
            library.display()
        );
        let has = |lines: &[String], wanted: &str| lines.iter().any(|line| line == wanted);
        let chains_pass = |lines: &[String]| {
            ["nand3_fanout1", "ring_open", "majixp5_a", "aoi22xp5_a1"].iter().all(|case| {
                let start = format!("| {case} | R | tt | ");
                lines.iter().any(|line| line.starts_with(&start) && line.ends_with("| PASS |"))
            })
        };

        // With the row: the chains are timed as before and the mapped case is listed
        eprintln!("opensta with NAND2xp33 left out of R and its pending row");
        let row = "ucslew:liberty:NAND2xp33_ASAP7_75t_R/tt/present  left out in this test";
        let root = opensta_root(folder.path(), &format!("{row}\n"));
        let with_row = CheckContext { root: root.clone(), ..context(&config, &plan, &build) };
        let outcome = run("opensta", &with_row).unwrap();
        assert!(outcome.passed, "{:?}", outcome.lines);
        let listed = format!("  NAND2xp33_ASAP7_75t_R: listed at {}:1: {row}", root.join(PROJECT_MARK).display());
        assert!(has(&outcome.lines, &not_timed) && has(&outcome.lines, &listed), "{:?}", outcome.lines);
        assert!(has(
            &outcome.lines,
            "| adder_vote_mapped_R_tt | R | tt | - | - | - | - | - | - | 0 | not timed, listed |"
        ));
        assert!(chains_pass(&outcome.lines), "{:?}", outcome.lines);
        assert!(!build.join("check/opensta/map/R_tt/map.ys").exists());

        // Without it: the mapped case fails by name, the chains still pass
        eprintln!("opensta with NAND2xp33 left out of R and no pending row");
        let root = opensta_root(folder.path(), "plan:ring  no ring yet\n");
        let without_row = CheckContext { root: root.clone(), ..context(&config, &plan, &build) };
        let outcome = run("opensta", &without_row).unwrap();
        assert!(!outcome.passed);
        let missing = format!(
            "  NAND2xp33_ASAP7_75t_R: FAIL, {} has no row ucslew:liberty:NAND2xp33_ASAP7_75t_R/tt/present",
            root.join(PROJECT_MARK).display()
        );
        assert!(has(&outcome.lines, &not_timed) && has(&outcome.lines, &missing), "{:?}", outcome.lines);
        assert!(has(&outcome.lines, "| adder_vote_mapped_R_tt | R | tt | - | - | - | - | - | - | 1 | FAIL |"));
        assert!(chains_pass(&outcome.lines), "{:?}", outcome.lines);
        assert!(has(&outcome.lines, "opensta: FAIL"));
    }
}
