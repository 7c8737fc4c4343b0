// yosys-map: Yosys maps a design with every written library

use std::collections::BTreeMap;
use std::ffi::OsString;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

use anyhow::{Context, Result, bail};

use super::left_out::{LeftOutCase, left_out_verdict, missing_cells};
use super::{CheckContext, Log};
use crate::config::Flavour;
use crate::liberty::library::{Direction, Library};
use crate::logic::Expression;

/// The project's design that every written library maps. Its top module has
/// the file's stem as its name.
pub const MAP_DESIGN: &str = "tests/cases/map/adder_vote.v";

/// The design's constraints for OpenSTA and the calculator.
pub const MAP_SDC: &str = "tests/cases/map/adder_vote.sdc";

/// ABC's mapping script. With Yosys's default script (ending in `&nf`),
/// yosys-abc crashes on a library without BUFx8 (design review finding 13;
/// Yosys 0.69 prints "ABC failed with status B"); `map` needs no buffer.
pub const ABC_SCRIPT: &str = "+strash;map;topo";

/// Yosys, looked up on PATH.
const YOSYS_PROGRAM: &str = "yosys";

/// The line by which Yosys's SAT pass reports a proof.
const PROOF_PASSED: &str = "SAT proof finished - no model found: SUCCESS!";

/// A mapped netlist and the library cells it instantiates.
#[derive(Debug, Clone, PartialEq)]
pub struct MappedDesign {
    pub netlist: PathBuf,
    /// Instances per cell name.
    pub cells: BTreeMap<String, usize>,
    pub instances: usize,
}

/// Runs the check on every selected library and writes build/check/yosys-map/report.txt.
pub fn run(context: &CheckContext) -> Result<bool> {
    let mut log = Log::default();
    let result = check(context, &mut log);
    let path = context.build.join("check").join("yosys-map").join("report.txt");
    let mut text = String::from("ucslew check yosys-map\n\n");
    for line in &log.report {
        text.push_str(line);
        text.push('\n');
    }
    if let Err(error) = &result {
        text.push_str(&format!("yosys-map: cannot run: {error:#}\n"));
    }
    if let Some(folder) = path.parent() {
        fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    }
    crate::files::write_atomically(&path, text.as_bytes())?;
    println!("report: {}", path.display());
    result
}

/// Maps the design with each selected library; true when every one passed.
pub fn check(context: &CheckContext, log: &mut Log) -> Result<bool> {
    let sets = context.sets()?;
    let design = context.root.join(MAP_DESIGN);
    let stem = design.file_stem().map_or("map".to_string(), |stem| stem.to_string_lossy().into_owned());
    log.say(format!("design {}, ABC script {ABC_SCRIPT}", design.display()));
    let mut table = Vec::new();
    let mut reasons = Vec::new();
    for (flavour, corner) in sets {
        let name = &flavour.name;
        let library = context.liberty_path(name, corner);
        let folder = context.build.join("check").join("yosys-map").join(format!("{name}_{corner}"));

        // Judge a library that leaves out a cell the mapping needs; an
        // unreadable library fails in the mapping below, as before
        if let Ok(cells) = mapping_left_out(&library, flavour)
            && !cells.is_empty()
        {
            let case = LeftOutCase {
                name: stem.clone(),
                action: "mapped",
                flavour: name.clone(),
                corner: corner.to_string(),
                library: library.clone(),
                cells,
            };
            match left_out_verdict(&context.root, &case) {
                Ok(verdict) => {
                    for line in &verdict.lines {
                        log.say(line.clone());
                    }
                    let text = if verdict.listed() { "not mapped, listed" } else { "FAIL" };
                    table.push(format!("| {name} | {corner} | - | - | - | - | {text} |"));
                    reasons.extend(verdict.failures.iter().map(|failure| format!("{name} {corner}: FAIL: {failure}")));
                }
                Err(error) => {
                    table.push(format!("| {name} | {corner} | - | - | - | - | FAIL |"));
                    reasons.push(format!("{name} {corner}: FAIL: {error:#}"));
                }
            }
            continue;
        }

        // Map, list and prove
        log.say(format!("{name} {corner}: mapping with {}", library.display()));
        let start = Instant::now();
        let result = map_design(&library, &design, &folder);
        let seconds = start.elapsed().as_secs_f64();
        match result {
            Ok(mapped) => {
                let used: Vec<String> = mapped.cells.iter().map(|(cell, count)| format!("{cell} {count}")).collect();
                let warnings = yosys_warnings(&folder);
                table.push(format!(
                    "| {name} | {corner} | {} | {} | {} | {seconds:.2} | PASS |",
                    mapped.instances,
                    used.join(", "),
                    warnings.len()
                ));
                log.figure(format!("{name} {corner} instances"), mapped.instances as f64, "");
                log.detail(format!(
                    "{name} {corner}: scripts map.ys and prove.ys, logs map.log and prove.log, netlist {}",
                    mapped.netlist.display()
                ));
                for warning in warnings {
                    log.detail(format!("{name} {corner}: {warning}"));
                }
            }
            Err(error) => {
                table.push(format!("| {name} | {corner} | - | - | - | {seconds:.2} | FAIL |"));
                reasons.push(format!("{name} {corner}: FAIL: {error:#}"));
            }
        }
    }

    // Tabulate every library
    log.say("| flavour | corner | instances | cells used | Yosys warnings | time (s) | verdict |");
    log.say("|---|---|---|---|---|---|---|");
    for row in table {
        log.say(row);
    }
    for reason in &reasons {
        log.say(reason.clone());
    }
    Ok(reasons.is_empty())
}

/// Maps a design with a library into a folder, checks that every instance
/// is a cell of that library, and proves the netlist equivalent to the design.
pub fn map_design(library: &Path, design: &Path, folder: &Path) -> Result<MappedDesign> {
    let yosys = Yosys::on_path();
    map_with(&yosys, library, design, folder)
}

/// Yosys as found on a search path, with the hang guard's idle period.
struct Yosys {
    search_path: OsString,
    idle: Duration,
}

/// Sets the terminal that yosys-abc's line editor sees, whatever the caller's.
///
/// Yosys sends each ABC script as `source DIR/abc.script` down a pipe, and
/// yosys-abc echoes it through readline. On a dumb terminal (TERM unset or
/// `dumb`) readline scrolls a line longer than 80 columns sideways, and Yosys
/// 0.69 then reads on past ABC's end marker while ABC waits for input, both at
/// 0 % CPU. A width of 8192 columns holds any path (PATH_MAX is 4096), so the
/// line never scrolls.
fn abc_terminal(command: &mut Command) {
    command.env_remove("TERM").env("COLUMNS", "8192").env("INPUTRC", "/dev/null");
}

/// Files that a run writes; removed first so a stale one never passes.
const OUTPUTS: [&str; 9] =
    ["map.ys", "map.log", "map.out", "mapped.v", "prove.ys", "prove.log", "prove.out", "cells.json", "tmp"];

fn map_with(yosys: &Yosys, library_path: &Path, design: &Path, folder: &Path) -> Result<MappedDesign> {
    // Clear the previous run
    fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    for name in OUTPUTS {
        let path = folder.join(name);
        if path.is_dir() {
            fs::remove_dir_all(&path).with_context(|| format!("cannot remove {}", path.display()))?;
        } else if path.exists() {
            fs::remove_file(&path).with_context(|| format!("cannot remove {}", path.display()))?;
        }
    }

    // Refuse a library that ABC cannot map with
    let library = Library::read(library_path)?;
    required_cells(&library)?;

    // Map
    if !design.is_file() {
        bail!("design {} not found", design.display());
    }
    let top = top_name(design)?;
    let netlist = folder.join("mapped.v");
    let script = format!(
        "read_verilog {design}\nsynth -flatten -top {top}\nabc -liberty {library} -script {ABC_SCRIPT}\n\
         opt_clean\nwrite_verilog -noattr -noexpr {netlist}\n",
        design = script_path(design)?,
        library = script_path(library_path)?,
        netlist = script_path(&netlist)?,
    );
    yosys.run(folder, "map", &script)?;
    if !netlist.is_file() {
        bail!("yosys wrote no {} (log {})", netlist.display(), folder.join("map.log").display());
    }

    // List and prove
    let cells = prove(yosys, &library, library_path, design, &netlist, folder)?;
    let instances = cells.values().sum();
    Ok(MappedDesign { netlist, cells, instances })
}

/// The functions ABC needs, as a failure names them, each with the catalogue
/// cell that gives it.
const NEEDED_FUNCTIONS: [(&str, &str); 2] = [
    ("no inverter (a one-input cell with function !A)", "INVx1"),
    ("no two-input NAND (a two-input cell with function !(A * B))", "NAND2xp33"),
];

/// Which of the needed functions the library lacks, in the order of `NEEDED_FUNCTIONS`.
fn lacking_functions(library: &Library) -> Result<[bool; 2]> {
    let inverter = |inputs: &[String]| Expression::Not(Box::new(Expression::Variable(inputs[0].clone())));
    let nand = |inputs: &[String]| {
        Expression::Not(Box::new(Expression::And(
            Box::new(Expression::Variable(inputs[0].clone())),
            Box::new(Expression::Variable(inputs[1].clone())),
        )))
    };
    Ok([!has_function(library, 1, inverter)?, !has_function(library, 2, nand)?])
}

/// Fails unless the library has an inverter and a two-input NAND, found by function.
fn required_cells(library: &Library) -> Result<()> {
    let lacking = lacking_functions(library)?;
    let missing: Vec<&str> =
        NEEDED_FUNCTIONS.iter().zip(lacking).filter(|(_, lacks)| *lacks).map(|((text, _), _)| *text).collect();
    if !missing.is_empty() {
        let name = Path::new(&library.origin)
            .file_name()
            .map_or(library.origin.clone(), |name| name.to_string_lossy().into_owned());
        bail!(
            "{name} has {}; ABC cannot map without it, so Yosys was not started ({})",
            missing.join(" and "),
            library.origin
        );
    }
    Ok(())
}

/// The catalogue cells that a mapping with this library needs and the library
/// leaves out: the cell of each function that ABC lacks. Empty when no
/// function is lacking, or when a lacking function's cell is there (the
/// mapping then fails by function as before).
pub fn mapping_left_out(library_path: &Path, flavour: &Flavour) -> Result<Vec<String>> {
    let library = Library::read(library_path)?;
    let needed: Vec<String> = NEEDED_FUNCTIONS
        .iter()
        .zip(lacking_functions(&library)?)
        .filter(|(_, lacks)| *lacks)
        .map(|((_, cell), _)| crate::kit::cell_name(cell, flavour))
        .collect();
    let missing = missing_cells(&needed, &library);
    Ok(if missing.len() == needed.len() { missing } else { Vec::new() })
}

/// True when a cell has this many inputs and one output whose function is
/// the wanted one of them. A function that does not read fails with its pin's line.
fn has_function(library: &Library, count: usize, wanted: impl Fn(&[String]) -> Expression) -> Result<bool> {
    let mut found = false;
    for cell in &library.cells {
        let inputs: Vec<String> = cell.pins_of(Direction::Input).map(|pin| pin.name.clone()).collect();
        let outputs: Vec<_> = cell.pins_of(Direction::Output).collect();
        for pin in &outputs {
            let Some(text) = &pin.function else { continue };
            let function = Expression::parse(text)
                .with_context(|| format!("{}:{}: pin {} of cell {}", library.origin, pin.line, pin.name, cell.name))?;
            if inputs.len() != count || outputs.len() != 1 || cell.pins.len() != count + 1 {
                continue;
            }
            let equal = function
                .equivalent(&wanted(&inputs), &inputs)
                .with_context(|| format!("{}:{}: pin {} of cell {}", library.origin, pin.line, pin.name, cell.name))?;
            found |= equal;
        }
    }
    Ok(found)
}

/// Lists the netlist's cells and proves it equivalent to the design; a
/// cell that the library lacks is named before a proof failure.
fn prove(
    yosys: &Yosys,
    library: &Library,
    library_path: &Path,
    design: &Path,
    netlist: &Path,
    folder: &Path,
) -> Result<BTreeMap<String, usize>> {
    let top = top_name(design)?;
    let census = folder.join("cells.json");

    // Read the cells as modules with their functions, so that miter can flatten them
    let script = format!(
        "read_verilog {design}\nhierarchy -check -top {top}\nproc\nrename {top} gold\n\
         read_verilog {netlist}\nrename {top} gate\ntee -q -o {census} stat -json gate\n\
         read_liberty {library}\nmiter -equiv -flatten gold gate miter\nhierarchy -check -top miter\n\
         sat -verify -prove trigger 0 miter\n",
        design = script_path(design)?,
        netlist = script_path(netlist)?,
        census = script_path(&census)?,
        library = script_path(library_path)?,
    );
    let proof = yosys.run(folder, "prove", &script);

    // Name foreign cells first
    let cells = read_census(&census);
    if let Ok(cells) = &cells {
        let foreign: Vec<String> = cells
            .iter()
            .filter(|(cell, _)| library.cell(cell).is_none())
            .map(|(cell, count)| format!("{cell} ({count})"))
            .collect();
        if !foreign.is_empty() {
            bail!("{}: instances of cells that {} lacks: {}", netlist.display(), library.origin, foreign.join(", "));
        }
    }
    let log = proof.with_context(|| format!("proving {} equivalent to {}", netlist.display(), design.display()))?;
    if !log.contains(PROOF_PASSED) {
        bail!("{}: no line \"{PROOF_PASSED}\"", folder.join("prove.log").display());
    }
    let cells = cells?;
    if cells.is_empty() {
        bail!("{}: the mapped netlist has no instances", netlist.display());
    }
    Ok(cells)
}

/// Instances per cell type of module gate, from Yosys's `stat -json`.
fn read_census(path: &Path) -> Result<BTreeMap<String, usize>> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let json: serde_json::Value =
        serde_json::from_str(&text).with_context(|| format!("{}: not JSON", path.display()))?;
    let module = &json["modules"]["\\gate"];
    let (Some(total), Some(types)) = (module["num_cells"].as_u64(), module["num_cells_by_type"].as_object()) else {
        bail!("{}: no num_cells and num_cells_by_type for module gate", path.display());
    };
    let mut cells = BTreeMap::new();
    for (cell, count) in types {
        let Some(count) = count.as_u64() else {
            bail!("{}: count of {cell} is not a whole number", path.display());
        };
        cells.insert(cell.clone(), count as usize);
    }
    if cells.values().sum::<usize>() as u64 != total {
        bail!("{}: counts by type do not add up to num_cells {total}", path.display());
    }
    Ok(cells)
}

impl Yosys {
    /// Yosys on this process's PATH, under the configured guard.
    fn on_path() -> Yosys {
        Yosys { search_path: std::env::var_os("PATH").unwrap_or_default(), idle: crate::guard::period() }
    }

    /// Runs a script as folder/NAME.ys with its log in folder/NAME.log; returns the log.
    fn run(&self, folder: &Path, name: &str, script: &str) -> Result<String> {
        let script_file = folder.join(format!("{name}.ys"));
        let log_file = folder.join(format!("{name}.log"));
        fs::write(&script_file, format!("# ucslew check yosys-map: {name}\n{script}"))
            .with_context(|| format!("cannot write {}", script_file.display()))?;

        // Give ABC a temporary folder of its own. yosys-abc caches a library's
        // SCL form under TMPDIR by path and modification second, so a library
        // rewritten within a second would map with the old cells.
        let temporary = folder.join("tmp");
        if temporary.exists() {
            fs::remove_dir_all(&temporary).with_context(|| format!("cannot remove {}", temporary.display()))?;
        }
        fs::create_dir_all(&temporary).with_context(|| format!("cannot create {}", temporary.display()))?;

        // Run Yosys with its printed output in NAME.out
        let printed_file = folder.join(format!("{name}.out"));
        let printed_output =
            fs::File::create(&printed_file).with_context(|| format!("cannot write {}", printed_file.display()))?;
        let mut command = Command::new(YOSYS_PROGRAM);
        command
            .args(["-q", "-l"])
            .arg(&log_file)
            .arg("-s")
            .arg(&script_file)
            .current_dir(folder)
            .env("PATH", &self.search_path)
            .env("TMPDIR", &temporary)
            .stdin(Stdio::null())
            .stdout(printed_output.try_clone().with_context(|| format!("cannot write {}", printed_file.display()))?)
            .stderr(printed_output);
        abc_terminal(&mut command);
        let line = crate::guard::command_line(&command);
        let ended = command
            .spawn()
            .with_context(|| format!("{}: cannot start {YOSYS_PROGRAM} (is it on PATH?)", script_file.display()))
            .and_then(|child| crate::guard::wait(child, YOSYS_PROGRAM, &line, &log_file, self.idle));
        fs::remove_dir_all(&temporary).with_context(|| format!("cannot remove {}", temporary.display()))?;
        let status = ended?.status;
        let log = fs::read_to_string(&log_file).unwrap_or_default();
        let printed = fs::read_to_string(&printed_file).with_context(|| format!("cannot read {}", printed_file.display()))?;

        // Check the status and error lines
        let errors: Vec<&str> = log.lines().chain(printed.lines()).filter(|line| line.contains("ERROR")).collect();
        if !status.success() {
            let how = match status.code() {
                Some(code) => format!("exit status {code}"),
                None => {
                    use std::os::unix::process::ExitStatusExt;
                    format!("signal {}", status.signal().unwrap_or(0))
                }
            };
            bail!(
                "{}: yosys ended with {how} (log {})\n{}",
                script_file.display(),
                log_file.display(),
                errors.join("\n")
            );
        }
        if !errors.is_empty() {
            bail!(
                "{}: yosys printed errors (log {})\n{}",
                script_file.display(),
                log_file.display(),
                errors.join("\n")
            );
        }
        if log.is_empty() {
            bail!("{}: yosys wrote no log {}", script_file.display(), log_file.display());
        }
        Ok(log)
    }
}

/// Warning lines of a folder's Yosys logs, with the log's name.
fn yosys_warnings(folder: &Path) -> Vec<String> {
    let mut warnings = Vec::new();
    for name in ["map.log", "prove.log"] {
        let text = fs::read_to_string(folder.join(name)).unwrap_or_default();
        warnings.extend(text.lines().filter(|line| line.contains("Warning")).map(|line| format!("{name}: {line}")));
    }
    warnings
}

/// The design's top module: its file's stem.
fn top_name(design: &Path) -> Result<String> {
    match design.file_stem().and_then(|stem| stem.to_str()) {
        Some(stem) if !stem.is_empty() && stem.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') => {
            Ok(stem.to_string())
        }
        _ => bail!("{}: the file's stem is not a Verilog module name", design.display()),
    }
}

/// An absolute path as a Yosys script word; a blank, quote or semicolon would split it.
fn script_path(path: &Path) -> Result<String> {
    let absolute = std::path::absolute(path).with_context(|| format!("cannot resolve {}", path.display()))?;
    let text = absolute.to_string_lossy().into_owned();
    if text.chars().any(|c| c.is_whitespace() || c == '"' || c == ';') {
        bail!("{text}: a path with a blank, quote or semicolon cannot stand in a Yosys script");
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::check::left_out::{sample_without_cell, text_without_cell};
    use crate::config::Config;
    use crate::measure::plan::Plan;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn sample() -> PathBuf {
        root().join("lib/ucslew_R_tt.lib")
    }

    /// The sample library's text without one R cell group.
    fn without_cell(cell: &str) -> String {
        text_without_cell(&fs::read_to_string(sample()).unwrap(), &format!("{cell}_ASAP7_75t_R"))
    }

    /// Writes a library copy as ucslew_R_tt.lib in a folder.
    fn library_copy(folder: &Path, text: &str) -> PathBuf {
        let path = folder.join("ucslew_R_tt.lib");
        fs::write(&path, text).unwrap();
        path
    }

    fn design() -> PathBuf {
        root().join(MAP_DESIGN)
    }

    #[test]
    fn sample_library_maps_and_proves() {
        let folder = tempfile::tempdir().unwrap();
        eprintln!("mapping with {}", sample().display());
        let mapped = map_design(&sample(), &design(), folder.path()).unwrap();
        eprintln!("{mapped:?}");
        let library = Library::read(&sample()).unwrap();
        for cell in mapped.cells.keys() {
            assert!(library.cell(cell).is_some(), "{cell}");
        }
        assert!((20..=60).contains(&mapped.instances), "{mapped:?}");
        assert!(mapped.netlist.is_file());
        assert!(fs::read_to_string(folder.path().join("prove.log")).unwrap().contains(PROOF_PASSED));
        assert!(root().join(MAP_SDC).is_file());
    }

    #[test]
    fn library_without_buffer_maps() {
        let folder = tempfile::tempdir().unwrap();
        let library = library_copy(folder.path(), &without_cell("BUFx8"));
        eprintln!("mapping without BUFx8");
        let mapped = map_design(&library, &design(), &folder.path().join("run")).unwrap();
        assert!(mapped.instances > 0 && !mapped.cells.contains_key("BUFx8_ASAP7_75t_R"), "{mapped:?}");
    }

    #[test]
    fn library_without_inverter_or_nand_fails_by_name() {
        let cases = [
            ("INVx1", "ucslew_R_tt.lib has no inverter (a one-input cell with function !A)"),
            ("NAND2xp33", "ucslew_R_tt.lib has no two-input NAND (a two-input cell with function !(A * B))"),
        ];
        for (cell, message) in cases {
            eprintln!("mapping without {cell}");
            let folder = tempfile::tempdir().unwrap();
            let library = library_copy(folder.path(), &without_cell(cell));
            let run = folder.path().join("run");
            let error = format!("{:#}", map_design(&library, &design(), &run).unwrap_err());
            assert!(error.contains(message) && error.contains("Yosys was not started"), "{error}");
            assert!(!run.join("map.log").exists() && !run.join("map.ys").exists());
        }
    }

    #[test]
    fn garbled_function_fails_with_line() {
        let folder = tempfile::tempdir().unwrap();
        let text = fs::read_to_string(sample()).unwrap().replace("function : \"!A\";", "function : \"!(A\";");
        // The error names the line of the pin group that holds the function
        let function = text.lines().position(|line| line.contains("function : \"!(A\";")).unwrap();
        let line = text.lines().take(function).collect::<Vec<_>>().iter().rposition(|line| line.contains("pin (Y)")).unwrap() + 1;
        let library = library_copy(folder.path(), &text);
        let error = format!("{:#}", map_design(&library, &design(), &folder.path().join("run")).unwrap_err());
        assert!(error.contains(&format!("ucslew_R_tt.lib:{line}: pin Y of cell INVx1_ASAP7_75t_R")), "{error}");
    }

    #[test]
    fn edited_netlists_fail() {
        let folder = tempfile::tempdir().unwrap();
        let run = folder.path().join("run");
        map_design(&sample(), &design(), &run).unwrap();
        let netlist = run.join("mapped.v");
        let good = fs::read_to_string(&netlist).unwrap();
        let library = Library::read(&sample()).unwrap();
        let yosys = Yosys::on_path();
        let nand = "NAND2xp33_ASAP7_75t_R ";
        assert!(good.contains(nand), "{good}");

        // Flip one NAND2 to an XNOR2 of the library
        eprintln!("proving a netlist with one cell flipped");
        fs::write(&netlist, good.replacen(nand, "XNOR2xp5_ASAP7_75t_R ", 1)).unwrap();
        let error = format!("{:#}", prove(&yosys, &library, &sample(), &design(), &netlist, &run).unwrap_err());
        assert!(error.contains("proof did fail"), "{error}");

        // Swap one NAND2 for Yosys's own NAND, which proves equal
        eprintln!("proving a netlist with a Yosys cell");
        fs::write(&netlist, good.replacen(nand, "\\$_NAND_ ", 1)).unwrap();
        let error = format!("{:#}", prove(&yosys, &library, &sample(), &design(), &netlist, &run).unwrap_err());
        assert!(error.contains("instances of cells that") && error.contains("$_NAND_ (1)"), "{error}");
    }

    #[test]
    fn missing_yosys_and_library_fail() {
        let folder = tempfile::tempdir().unwrap();
        let empty = folder.path().join("bin");
        fs::create_dir_all(&empty).unwrap();
        let yosys = Yosys { search_path: empty.into_os_string(), idle: crate::guard::period() };
        let error = format!("{:#}", map_with(&yosys, &sample(), &design(), &folder.path().join("run")).unwrap_err());
        assert!(error.contains("cannot start yosys (is it on PATH?)"), "{error}");

        let missing = folder.path().join("ucslew_R_tt.lib");
        let error = format!("{:#}", map_design(&missing, &design(), &folder.path().join("run")).unwrap_err());
        assert!(error.contains("cannot read Liberty file") && error.contains("ucslew_R_tt.lib"), "{error}");
    }

    #[test]
    fn crashing_or_silent_yosys_fails() {
        use std::os::unix::fs::PermissionsExt;
        let cases = [
            ("kill -SEGV $$", "yosys ended with signal 11"),
            ("exit 0", "yosys wrote no log"),
            ("echo done > \"$3\"", "mapped.v (log"),
        ];
        for (body, message) in cases {
            eprintln!("running a stand-in yosys that does {body}");
            let folder = tempfile::tempdir().unwrap();
            let bin = folder.path().join("bin");
            fs::create_dir_all(&bin).unwrap();
            let program = bin.join("yosys");
            fs::write(&program, format!("#!/bin/sh\n{body}\n")).unwrap();
            fs::set_permissions(&program, fs::Permissions::from_mode(0o755)).unwrap();
            let yosys = Yosys { search_path: bin.into_os_string(), idle: crate::guard::period() };
            let run = folder.path().join("run");
            let error = format!("{:#}", map_with(&yosys, &sample(), &design(), &run).unwrap_err());
            assert!(error.contains(message), "{error}");
        }
        let folder = tempfile::tempdir().unwrap();
        let error = format!("{:#}", map_design(&sample(), &folder.path().join("nokit.v"), folder.path()).unwrap_err());
        assert!(error.contains("nokit.v not found"), "{error}");
    }

    /// A bin folder whose `yosys` runs `body` as a shell script, with this process's PATH.
    fn stand_in(folder: &Path, body: &str) -> Yosys {
        use std::os::unix::fs::PermissionsExt;
        let bin = folder.join("bin");
        fs::create_dir_all(&bin).unwrap();
        let program = bin.join("yosys");
        let path = std::env::var("PATH").unwrap_or_default();
        fs::write(&program, format!("#!/bin/sh\nPATH='{path}'\nexport PATH\n{body}\n")).unwrap();
        fs::set_permissions(&program, fs::Permissions::from_mode(0o755)).unwrap();
        Yosys { search_path: bin.into_os_string(), idle: Duration::from_secs(2) }
    }

    #[test]
    fn real_yosys_maps_without_a_terminal_type() {
        // Use a run folder deep enough that ABC's source line passes 80 columns
        let real = std::env::split_paths(&std::env::var_os("PATH").unwrap_or_default())
            .map(|folder| folder.join("yosys"))
            .find(|path| path.is_file())
            .expect("yosys on PATH");
        let folder = tempfile::tempdir().unwrap();
        let deep = folder.path().join("a-run-folder-deep-enough-for-abc-to-see-a-long-source-line/run");
        let line = format!("abc 01> source {}/yosys-abc-XXXXXX/abc.script", deep.join("tmp").display());
        eprintln!("ABC's source line will take {} columns", line.len());
        assert!(line.len() > 80, "{line}");
        for (label, environment) in [("TERM removed", "env -u TERM"), ("TERM=dumb", "env TERM=dumb")] {
            eprintln!("mapping with the real yosys, {label}, in {}", deep.display());
            let mut yosys = stand_in(folder.path(), &format!("exec {environment} {} \"$@\"", real.display()));
            yosys.idle = Duration::from_secs(30);
            let library = Library::read(&sample()).unwrap();
            let mapped = map_with(&yosys, &sample(), &design(), &deep).unwrap();
            assert!(mapped.cells.keys().all(|cell| library.cell(cell).is_some()), "{mapped:?}");
        }

        // Hold the child's terminal settings
        eprintln!("reading the environment that yosys is given");
        let printed = folder.path().join("environment");
        let yosys = stand_in(folder.path(), &format!("env > {}\nexit 1", printed.display()));
        map_with(&yosys, &sample(), &design(), &folder.path().join("printed")).unwrap_err();
        let environment = fs::read_to_string(&printed).unwrap();
        assert!(!environment.lines().any(|line| line.starts_with("TERM=")), "{environment}");
        assert!(environment.lines().any(|line| line == "COLUMNS=8192"), "{environment}");
    }

    #[test]
    fn hung_yosys_is_ended_by_the_guard() {
        let folder = tempfile::tempdir().unwrap();
        let yosys = stand_in(folder.path(), "exec sleep 100000");
        let run = folder.path().join("run");
        eprintln!("mapping with a stand-in yosys that sleeps for ever, under a 2 s guard");
        let error = format!("{:#}", map_with(&yosys, &sample(), &design(), &run).unwrap_err());
        eprintln!("{error}");
        assert!(error.contains("hang guard: yosys used no CPU time"), "{error}");
        assert!(error.contains(&format!("-s {}", run.join("map.ys").display())), "{error}");
        assert!(error.contains(&format!("log: {}", run.join("map.log").display())), "{error}");
        assert!(!run.join("tmp").exists(), "the temporary folder is removed after a hang");
    }

    #[test]
    fn library_rewritten_within_a_second_maps_with_new_cells() {
        let folder = tempfile::tempdir().unwrap();
        let library = library_copy(folder.path(), &fs::read_to_string(sample()).unwrap());
        let first = map_design(&library, &design(), &folder.path().join("first")).unwrap();
        assert!(first.cells.contains_key("XNOR2xp5_ASAP7_75t_R"), "{first:?}");

        // Rewrite without XNOR2 and keep the modification time
        let modified = fs::metadata(&library).unwrap().modified().unwrap();
        fs::write(&library, without_cell("XNOR2xp5")).unwrap();
        fs::File::options().write(true).open(&library).unwrap().set_modified(modified).unwrap();
        eprintln!("mapping again without XNOR2xp5");
        let second = map_design(&library, &design(), &folder.path().join("second")).unwrap();
        assert!(!second.cells.contains_key("XNOR2xp5_ASAP7_75t_R"), "{second:?}");
    }

    #[test]
    fn run_passes_a_written_library_and_fails_a_missing_one() {
        let config = Config::load(None).unwrap();
        let folder = tempfile::tempdir().unwrap();
        let build = folder.path().to_path_buf();
        fs::create_dir_all(build.join("lib")).unwrap();
        fs::copy(sample(), build.join("lib/ucslew_R_tt.lib")).unwrap();
        let plan = |_: &str, _: &str| -> Result<Plan> { bail!("no plan in this test") };
        let context = CheckContext {
            config: &config,
            flavours: vec!["R".to_string(), "L".to_string()],
            corners: vec!["tt".to_string()],
            cells: None,
            build: build.clone(),
            workers: 1,
            root: root(),
            plan: &plan,
        };
        assert!(!run(&context).unwrap());
        let report = fs::read_to_string(build.join("check/yosys-map/report.txt")).unwrap();
        assert!(report.contains("| R | tt | 26 |") && report.contains("| PASS |"), "{report}");
        assert!(report.contains("L tt: FAIL: cannot read Liberty file"), "{report}");
        assert!(build.join("check/yosys-map/R_tt/mapped.v").is_file());
    }

    #[test]
    fn left_out_mapping_cells() {
        let config = Config::load(None).unwrap();
        let flavour = config.flavour("R").unwrap();
        let folder = tempfile::tempdir().unwrap();
        let left_out = |text: &str| mapping_left_out(&library_copy(folder.path(), text), flavour).unwrap();
        let sample_text = fs::read_to_string(sample()).unwrap();
        assert!(left_out(&sample_text).is_empty());

        // A cell that the mapping does not need changes nothing
        assert!(left_out(&without_cell("BUFx8")).is_empty());
        assert_eq!(left_out(&without_cell("INVx1")), ["INVx1_ASAP7_75t_R"]);
        assert_eq!(left_out(&without_cell("NAND2xp33")), ["NAND2xp33_ASAP7_75t_R"]);
        let neither = text_without_cell(&without_cell("INVx1"), "NAND2xp33_ASAP7_75t_R");
        assert_eq!(left_out(&neither), ["INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R"]);

        // INVx1 there as a buffer: no inverter, but nothing is left out
        let buffer = without_cell("NAND2xp33").replace("function : \"!A\";", "function : \"A\";");
        assert!(left_out(&buffer).is_empty());
        let library = Library::read(&library_copy(folder.path(), &buffer)).unwrap();
        let error = format!("{:#}", required_cells(&library).unwrap_err());
        assert!(error.contains("no inverter") && error.contains("no two-input NAND"), "{error}");

        // An unreadable library is an error, which the check leaves to the mapping
        let error = format!("{:#}", mapping_left_out(&folder.path().join("nokit.lib"), flavour).unwrap_err());
        assert!(error.contains("cannot read Liberty file"), "{error}");
    }

    /// A project root with the map design and a pending list.
    fn root_with_pending(folder: &Path, pending: &str) -> PathBuf {
        let root = folder.join("root");
        let copy = root.join(MAP_DESIGN);
        fs::create_dir_all(copy.parent().unwrap()).unwrap();
        fs::copy(design(), &copy).unwrap();
        fs::create_dir_all(root.join("signoff")).unwrap();
        fs::write(root.join("signoff/pending"), pending).unwrap();
        root
    }

    #[test]
    fn library_without_inverter_passes_only_with_its_row() {
        let config = Config::load(None).unwrap();
        let folder = tempfile::tempdir().unwrap();
        let build = folder.path().join("build");
        let library = sample_without_cell(&build, "INVx1_ASAP7_75t_R");
        fs::copy(root().join("lib/ucslew_L_tt.lib"), build.join("lib/ucslew_L_tt.lib")).unwrap();
        let plan = |_: &str, _: &str| -> Result<Plan> { bail!("no plan in this test") };
        let context = |flavours: &[&str], root: PathBuf| CheckContext {
            config: &config,
            flavours: flavours.iter().map(|flavour| flavour.to_string()).collect(),
            corners: vec!["tt".to_string()],
            cells: None,
            build: build.clone(),
            workers: 1,
            root,
            plan: &plan,
        };
        let not_mapped =
            format!("adder_vote R tt: not mapped, cell INVx1_ASAP7_75t_R is left out of {}", library.display());

        // With the row: R is listed, L still maps and proves
        eprintln!("yosys-map with INVx1 left out of R and its pending row");
        let root = root_with_pending(folder.path(), "ucslew:liberty:INVx1_*/tt/present  left out in this test\n");
        let mut log = Log::default();
        assert!(check(&context(&["R", "L"], root.clone()), &mut log).unwrap(), "{:?}", log.printed);
        let pending = root.join("signoff/pending");
        let listed = format!(
            "  INVx1_ASAP7_75t_R: listed at {}:1: ucslew:liberty:INVx1_*/tt/present  left out in this test",
            pending.display()
        );
        assert!(log.printed.contains(&not_mapped) && log.printed.contains(&listed), "{:?}", log.printed);
        let row = "| R | tt | - | - | - | - | not mapped, listed |".to_string();
        assert!(log.printed.contains(&row), "{:?}", log.printed);
        assert!(log.printed.iter().any(|line| line.starts_with("| L | tt | ") && line.ends_with("| PASS |")));
        assert!(!build.join("check/yosys-map/R_tt/map.ys").exists());

        // Without it, or with a row for another corner: R fails by name
        for pending_text in ["plan:ring  no ring yet\n", "ucslew:liberty:INVx1_ASAP7_75t_R/ss/present  off\n"] {
            eprintln!("yosys-map with INVx1 left out of R and pending holding {}", pending_text.trim());
            let root = root_with_pending(folder.path(), pending_text);
            let mut log = Log::default();
            assert!(!check(&context(&["R"], root.clone()), &mut log).unwrap());
            let missing = format!(
                "R tt: FAIL: INVx1_ASAP7_75t_R is left out of {} and {} has no row \
                 ucslew:liberty:INVx1_ASAP7_75t_R/tt/present",
                library.display(),
                root.join("signoff/pending").display()
            );
            assert!(log.printed.contains(&not_mapped) && log.printed.contains(&missing), "{:?}", log.printed);
            assert!(log.printed.contains(&"| R | tt | - | - | - | - | FAIL |".to_string()), "{:?}", log.printed);
        }

        // A garbled pending list fails
        let root = root_with_pending(folder.path(), "ucslew:liberty:INVx1_ASAP7_75t_R/tt/present\n");
        let mut log = Log::default();
        assert!(!check(&context(&["R"], root), &mut log).unwrap());
        assert!(log.printed.iter().any(|line| line.contains("gives no reason")), "{:?}", log.printed);
    }
}
