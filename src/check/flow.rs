// flow: designs that the kit's flow synthesises, for the opensta check

use std::ffi::OsStr;
use std::fs::{self, File};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::Mutex;
use std::time::Duration;

use anyhow::{Context, Result, anyhow, bail};
use serde::Deserialize;

use super::opensta::{CaseLiberty, OpenstaCase, files_ending};

/// Folder below the project root with one case file per flow design.
pub const FLOW_FOLDER: &str = "tests/cases/flow";

/// The flow's make target that ends with the synthesised netlist.
pub const FLOW_TARGET: &str = "synth";

/// One flow design, as its case file gives it.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FlowCase {
    /// The case file's stem.
    #[serde(skip)]
    pub name: String,
    /// DESIGN_CONFIG, below the flow's folder.
    pub config: String,
    /// The synthesised netlist, below the run's WORK_HOME.
    pub netlist: String,
    /// The flow's constraints after synthesis, below the run's WORK_HOME.
    pub sdc: String,
    /// The flavour whose cells the netlist uses; the case is timed in each selected corner.
    pub flavour: String,
}

/// Every case file (`*.toml`) of the flow folder below the root, sorted by
/// name; an empty folder holds none.
pub fn flow_cases(root: &Path) -> Result<Vec<FlowCase>> {
    files_ending(&root.join(FLOW_FOLDER), "toml")?.iter().map(|path| read_case(path)).collect()
}

/// Reads one case file.
pub fn read_case(path: &Path) -> Result<FlowCase> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let mut case: FlowCase = toml::from_str(&text).with_context(|| format!("cannot read {}", path.display()))?;
    case.name = path
        .file_stem()
        .and_then(OsStr::to_str)
        .ok_or_else(|| anyhow!("{}: the file name is not text", path.display()))?
        .to_string();
    Ok(case)
}

/// The flow's folder, from FLOW_HOME.
pub fn flow_home() -> Result<PathBuf> {
    match std::env::var_os("FLOW_HOME") {
        Some(folder) if !folder.is_empty() => Ok(PathBuf::from(folder)),
        _ => bail!("FLOW_HOME is not set; the flow cases need the kit's flow"),
    }
}

/// build/flow/<case>: the run's WORK_HOME.
pub fn work_folder(build: &Path, case: &FlowCase) -> PathBuf {
    build.join("flow").join(&case.name)
}

/// Synthesises a case with the flow under the build folder and gives it as
/// an opensta case, timed with the kit's files for the netlist's cells.
pub fn synthesise(case: &FlowCase, build: &Path) -> Result<OpenstaCase> {
    synthesise_with(case, build, &flow_home()?, FLOW_TARGET, crate::guard::period())
}

/// Cases this process has synthesised, with the build folder and the result.
static SYNTHESISED: Mutex<Vec<(FlowCase, PathBuf, OpenstaCase)>> = Mutex::new(Vec::new());

/// As [`synthesise`], once per process: a second check of the same run takes
/// the netlist that the first wrote to the same work folder while it is
/// there. A new process synthesises afresh, so that a netlist left by an
/// earlier run is never timed.
pub fn synthesise_once(case: &FlowCase, build: &Path) -> Result<OpenstaCase> {
    let mut done = SYNTHESISED.lock().map_err(|_| anyhow!("a thread failed while it synthesised a flow case"))?;
    if let Some((_, _, found)) = done.iter().find(|(earlier, folder, _)| earlier == case && folder == build)
        && found.netlist.is_file()
        && found.sdc.is_file()
    {
        eprintln!("flow {}: {} was synthesised earlier in this run", case.name, found.netlist.display());
        return Ok(found.clone());
    }
    let synthesised = synthesise(case, build)?;
    done.retain(|(earlier, folder, _)| !(earlier == case && folder == build));
    done.push((case.clone(), build.to_path_buf(), synthesised.clone()));
    Ok(synthesised)
}

/// As [`synthesise`], with the flow's folder, the make target and the hang guard's idle period.
fn synthesise_with(case: &FlowCase, build: &Path, flow: &Path, target: &str, idle: Duration) -> Result<OpenstaCase> {
    // Start from an empty WORK_HOME, so that a stale result never passes; make
    // runs in the flow's folder, so the path must be absolute
    let work = std::path::absolute(work_folder(build, case)).context("cannot find the current folder")?;
    if work.exists() {
        fs::remove_dir_all(&work).with_context(|| format!("cannot remove {}", work.display()))?;
    }
    fs::create_dir_all(&work).with_context(|| format!("cannot create {}", work.display()))?;

    // Run the flow's step with its output in the log
    let log = work.join(format!("{target}.log"));
    let file = File::create(&log).with_context(|| format!("cannot write {}", log.display()))?;
    let mut command = Command::new("make");
    command
        .arg("-C")
        .arg(flow)
        .arg(format!("DESIGN_CONFIG={}", case.config))
        .arg(format!("WORK_HOME={}", work.display()))
        .arg(target)
        // Yosys's ABC hangs when TERM is unset or dumb
        .env("TERM", "xterm")
        .stdin(Stdio::null())
        .stdout(file.try_clone().with_context(|| format!("cannot write {}", log.display()))?)
        .stderr(file);
    eprintln!("flow {}: make {target} of {}, log {}", case.name, case.config, log.display());
    let status = crate::guard::run(&mut command, "make", &log, idle)?.status;

    // Refuse a failed step, with the log's last lines
    if !status.success() {
        let text = fs::read_to_string(&log).unwrap_or_default();
        let last: Vec<&str> = text.lines().rev().take(5).collect::<Vec<_>>().into_iter().rev().collect();
        bail!(
            "the flow's {target} step of {} failed ({status}); log {}; its last lines:\n{}",
            case.name,
            log.display(),
            last.join("\n")
        );
    }

    // Require the netlist and the constraints
    let netlist = work.join(&case.netlist);
    let sdc = work.join(&case.sdc);
    for path in [&netlist, &sdc] {
        if !path.is_file() {
            bail!("the flow's {target} step of {} wrote no {} (log {})", case.name, path.display(), log.display());
        }
    }
    Ok(OpenstaCase { name: case.name.clone(), netlist, sdc, flavour_specific: true, liberty: CaseLiberty::Netlist })
}

#[cfg(test)]
mod tests {
    use super::*;

    const ROOT: &str = env!("CARGO_MANIFEST_DIR");

    fn gcd() -> FlowCase {
        read_case(&Path::new(ROOT).join(FLOW_FOLDER).join("gcd.toml")).unwrap()
    }

    #[test]
    fn case_files_read_and_garbled_ones_fail() {
        let cases = flow_cases(Path::new(ROOT)).unwrap();
        assert_eq!(cases, [gcd()]);
        assert_eq!(cases[0].name, "gcd");
        assert_eq!(cases[0].flavour, "R");

        // An unknown field, a missing field and a missing folder
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("nokit.toml");
        fs::write(&path, "config = \"a\"\nnetlist = \"b\"\nsdc = \"c\"\nflavour = \"R\"\nstep = \"x\"\n").unwrap();
        let error = format!("{:#}", read_case(&path).unwrap_err());
        assert!(error.contains("nokit.toml") && error.contains("unknown field `step`"), "{error}");
        fs::write(&path, "config = \"a\"\nnetlist = \"b\"\nflavour = \"R\"\n").unwrap();
        let error = format!("{:#}", read_case(&path).unwrap_err());
        assert!(error.contains("missing field `sdc`"), "{error}");
        let error = flow_cases(folder.path()).unwrap_err().to_string();
        assert!(error.contains("cannot list") && error.contains(FLOW_FOLDER), "{error}");
    }

    #[test]
    fn gcd_synthesises_and_opensta_gives_its_worst_path() {
        use crate::check::opensta::{SCRIPT, StaInputs, run_sta};
        use crate::config::Config;
        use crate::edge::Edge;
        use crate::kit::header::kit_liberty_files;

        let build = tempfile::tempdir().unwrap();
        eprintln!("synthesising gcd with the flow, about 10 s");
        let case = synthesise(&gcd(), build.path()).unwrap();
        assert_eq!(case.netlist, build.path().join("flow/gcd/results/asap7/gcd/base/1_2_yosys.v"));
        assert!(case.flavour_specific && case.liberty == CaseLiberty::Netlist);

        // The kit's files for the cells that the netlist names
        let text = fs::read_to_string(&case.netlist).unwrap();
        let mut cells: Vec<String> =
            text.split_whitespace().filter(|word| word.ends_with("_ASAP7_75t_R")).map(str::to_string).collect();
        cells.sort();
        cells.dedup();
        assert_eq!(cells.len(), 27);
        let config = Config::load(None).unwrap();
        let liberty =
            kit_liberty_files(&config, config.flavour("R").unwrap(), config.corner("tt").unwrap(), &cells).unwrap();
        let names: Vec<String> =
            liberty.iter().map(|path| path.file_name().unwrap().to_string_lossy().into_owned()).collect();
        assert_eq!(
            names,
            [
                "asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz",
                "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz",
                "asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz",
                "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib",
                "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz"
            ]
        );

        // OpenSTA's worst path: from a register through the subtractor to an output port
        eprintln!("running OpenSTA on gcd");
        let script = Path::new(ROOT).join(SCRIPT);
        let log = build.path().join("gcd_opensta.log");
        let inputs =
            StaInputs { script: &script, liberty: &liberty, netlist: &case.netlist, sdc: &case.sdc, log: &log };
        let output = run_sta(&inputs, None).unwrap();
        let path = output.worst_path().unwrap();
        eprintln!(
            "worst path {} to {}, slack {} ps, {} pins",
            path.startpoint,
            path.endpoint,
            path.slack.value,
            path.pins.len()
        );
        assert_eq!(output.paths.len(), 1);
        assert_eq!(
            (path.startpoint.as_str(), path.endpoint.as_str()),
            ("dpath.a_reg.out[0]$_DFFE_PP_", "resp_msg[15]")
        );
        assert_eq!((path.required.value, path.arrival.value, path.slack.value), (248.000015, 603.75, -355.75));
        assert_eq!(path.pins.len(), 55);
        let ends = [&path.pins[0], &path.pins[54]];
        let ends: Vec<(&str, Edge)> = ends.iter().map(|pin| (pin.name.as_str(), pin.edge)).collect();
        assert_eq!(ends, [("dpath.a_reg.out[0]$_DFFE_PP_/CLK", Edge::Rise), ("resp_msg[15]", Edge::Fall)]);

        // Every pin on the path has the path's slack on its edge
        for pin in &path.pins {
            let timed = output.pins.iter().find(|timed| timed.name == pin.name).unwrap();
            let slack = timed.slack.get(pin.edge).unwrap();
            assert!((slack.value - path.slack.value).abs() <= 1e-4, "{} {}: {}", pin.name, pin.edge, slack.value);
        }
    }

    #[test]
    fn a_second_check_of_one_run_takes_the_netlist_there() {
        let build = tempfile::tempdir().unwrap();
        eprintln!("synthesising gcd with the flow, about 10 s");
        let first = synthesise_once(&gcd(), build.path()).unwrap();

        // A file that a fresh synthesis would remove stays
        let mark = work_folder(build.path(), &gcd()).join("nokit");
        fs::write(&mark, "").unwrap();
        eprintln!("the same case again");
        assert_eq!(synthesise_once(&gcd(), build.path()).unwrap(), first);
        assert!(mark.is_file());

        // Without the netlist it synthesises again
        fs::remove_file(&first.netlist).unwrap();
        eprintln!("the same case without its netlist, about 10 s");
        assert_eq!(synthesise_once(&gcd(), build.path()).unwrap(), first);
        assert!(first.netlist.is_file() && !mark.exists());
    }

    #[test]
    fn a_failed_flow_step_names_its_log() {
        let flow = flow_home().unwrap();
        let build = tempfile::tempdir().unwrap();
        let idle = crate::guard::period();

        // A design config that the flow lacks
        eprintln!("flow with a missing design config");
        let missing = FlowCase { config: "./designs/asap7/nokit/config.mk".to_string(), ..gcd() };
        let error = format!("{:#}", synthesise_with(&missing, build.path(), &flow, FLOW_TARGET, idle).unwrap_err());
        eprintln!("{error}");
        let log = build.path().join("flow/gcd/synth.log");
        assert!(
            error.contains(&format!("the flow's synth step of gcd failed (exit status: 2); log {}", log.display()))
        );
        assert!(error.contains("PLATFORM variable not set"), "{error}");

        // A make target that the flow lacks
        eprintln!("flow with a made-up make target");
        let error = format!("{:#}", synthesise_with(&gcd(), build.path(), &flow, "nokit", idle).unwrap_err());
        eprintln!("{error}");
        let log = build.path().join("flow/gcd/nokit.log");
        assert!(error.contains(&format!("step of gcd failed (exit status: 2); log {}", log.display())), "{error}");
        assert!(error.contains("No rule to make target 'nokit'"), "{error}");
    }
}
