// opensta: calculator against OpenSTA at every pin and on the worst path

use std::collections::{BTreeMap, BTreeSet};
use std::ffi::OsStr;
use std::fs::{self, File};
use std::os::unix::process::ExitStatusExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use anyhow::{Context, Result, anyhow, bail};

use super::left_out::{LeftOutCase, LeftOutVerdict, left_out_verdict};
use super::{CheckContext, Log, write_report};
use crate::config::{Config, Flavour};
use crate::edge::{Edge, PerEdge};
use crate::kit::header::kit_liberty_files;
use crate::liberty::library::parse_number;
use crate::measure::characterise::library_path;
use crate::sta::verilog::opensta_name;
use crate::sta::timer::PathPoint;
use crate::sta::{Design, LoadModel, PinTiming, Timing, kit_libraries};

/// Largest share of OpenSTA's value (for a slack, of its required time) that
/// the calculator may differ by; half a unit of OpenSTA's last printed digit
/// is allowed on top for rounding.
pub const RELATIVE_LIMIT: f64 = 0.01;

/// The OpenSTA program, looked up on PATH.
pub const STA_PROGRAM: &str = "sta";

/// The script that prints every pin's figures and the worst paths, below the project root.
pub const SCRIPT: &str = "sta/arrivals.tcl";

/// Folders below the project root whose netlists `chain_cases` collects: the
/// chains, the opened ring, the conditional-arc cases, a driving cell with
/// case analysis, and a generated netlist.
pub const CHAIN_FOLDERS: [&str; 5] =
    ["tests/cases/chains", "tests/cases/ring", "tests/cases/conditional", "tests/cases/drive", "tests/cases/random"];

/// The flavour that cases are written for, unless flavour-specific.
pub const CASE_FLAVOUR: &str = "R";

/// One netlist and its constraints.
#[derive(Debug, Clone, PartialEq)]
pub struct OpenstaCase {
    pub name: String,
    pub netlist: PathBuf,
    pub sdc: PathBuf,
    /// Written for one flavour (such as a Yosys-mapped netlist): timed with
    /// that flavour's files only, and not renamed.
    pub flavour_specific: bool,
    pub liberty: CaseLiberty,
}

/// Where a case's Liberty files come from.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum CaseLiberty {
    /// The kit's files that hold the catalogue's cells.
    Catalogue,
    /// The kit's files that hold every cell the netlist uses, sequential cells included.
    Netlist,
    /// The flavour's written library instead of the kit's.
    Written,
}

/// Every chain and ring netlist with its same-stem SDC, sorted by folder and name.
pub fn chain_cases(root: &Path) -> Result<Vec<OpenstaCase>> {
    chain_cases_in(root, &CHAIN_FOLDERS)
}

/// The files of a folder with the given extension, sorted by name.
pub fn files_ending(folder: &Path, extension: &str) -> Result<Vec<PathBuf>> {
    let entries = fs::read_dir(folder).with_context(|| format!("cannot list {}", folder.display()))?;
    let mut files = Vec::new();
    for entry in entries {
        let path = entry.with_context(|| format!("cannot list {}", folder.display()))?.path();
        if path.extension() == Some(OsStr::new(extension)) {
            files.push(path);
        }
    }
    files.sort();
    Ok(files)
}

/// Every netlist with its same-stem SDC in the given folders below the root.
pub fn chain_cases_in(root: &Path, folders: &[&str]) -> Result<Vec<OpenstaCase>> {
    let mut cases = Vec::new();
    for folder in folders {
        let folder = root.join(folder);
        let netlists = files_ending(&folder, "v")?;
        if netlists.is_empty() {
            bail!("{} holds no .v netlist", folder.display());
        }
        for netlist in netlists {
            let sdc = netlist.with_extension("sdc");
            if !sdc.is_file() {
                bail!("{}: its constraints {} are missing", netlist.display(), sdc.display());
            }
            let name = netlist
                .file_stem()
                .and_then(OsStr::to_str)
                .ok_or_else(|| anyhow!("{}: the file name is not text", netlist.display()))?
                .to_string();
            cases.push(OpenstaCase { name, netlist, sdc, flavour_specific: false, liberty: CaseLiberty::Catalogue });
        }
    }
    Ok(cases)
}

/// A number as OpenSTA printed it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Printed {
    pub value: f64,
    /// Half a unit of the last printed digit.
    pub rounding: f64,
}

impl Printed {
    pub fn parse(text: &str, origin: &str, line: usize, what: &str) -> Result<Printed> {
        let value = parse_number(text, origin, line, what)?;
        let (mantissa, exponent) = match text.find(['e', 'E']) {
            Some(at) => (&text[..at], parse_number(&text[at + 1..], origin, line, what)?),
            None => (text, 0.0),
        };
        let decimals = mantissa.find('.').map_or(0, |at| mantissa.len() - at - 1) as f64;
        Ok(Printed { value, rounding: 0.5 * 10f64.powf(exponent - decimals) })
    }
}

/// One pin of OpenSTA's output, in ps.
#[derive(Debug, Clone, PartialEq)]
pub struct StaPin {
    pub name: String,
    /// Line in OpenSTA's output.
    pub line: usize,
    /// Max arrival per edge; None where OpenSTA has none.
    pub arrival: PerEdge<Option<Printed>>,
    /// Max slew per edge, also on pins with no arrival.
    pub slew: PerEdge<Printed>,
    /// Setup required time per edge; None where no check or output delay constrains the pin.
    pub required: PerEdge<Option<Printed>>,
    /// Setup slack per edge, where there is a required time.
    pub slack: PerEdge<Option<Printed>>,
}

/// One pin of a path, with its edge.
#[derive(Debug, Clone, PartialEq)]
pub struct PathPin {
    pub name: String,
    pub edge: Edge,
    pub arrival: Printed,
}

/// A setup path as report_checks prints it, in ps.
#[derive(Debug, Clone, PartialEq)]
pub struct StaPath {
    /// Line of its `path` line in OpenSTA's output.
    pub line: usize,
    /// Startpoint and Endpoint as OpenSTA names them (an instance for a register).
    pub startpoint: String,
    pub endpoint: String,
    pub required: Printed,
    pub arrival: Printed,
    pub slack: Printed,
    /// Start first: a register's clock pin or an input port, to the endpoint's pin.
    pub pins: Vec<PathPin>,
}

/// What one run of the script printed.
#[derive(Debug, Clone, PartialEq)]
pub struct StaOutput {
    pub version: String,
    pub pins: Vec<StaPin>,
    /// The worst path of each path group; none in a design without constraints.
    pub paths: Vec<StaPath>,
    /// OpenSTA's warnings on the kit's Liberty files, which do not fail.
    pub kit_warnings: Vec<String>,
}

impl StaOutput {
    /// The path of least slack; the first of equals.
    pub fn worst_path(&self) -> Option<&StaPath> {
        self.paths.iter().fold(None, |worst: Option<&StaPath>, path| match worst {
            Some(kept) if kept.slack.value <= path.slack.value => Some(kept),
            _ => Some(path),
        })
    }
}

/// Reads the script's output. Liberty files are those read, so that their
/// warnings are told from others. An error or other warning, an unread line,
/// a time unit other than 1 ps or a missing end line is an error naming
/// every such line.
pub fn parse_output(text: &str, origin: &str, liberty: &[PathBuf]) -> Result<StaOutput> {
    let liberty: Vec<String> = liberty.iter().map(|path| path.display().to_string()).collect();
    let mut version = None;
    let mut time_unit = None;
    let mut end = None;
    let mut pins = Vec::new();
    let mut paths: Vec<StaPath> = Vec::new();
    let mut no_path = None;
    let mut kit_warnings = Vec::new();
    let mut problems = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let fields: Vec<&str> = line.split('\t').collect();
        if end.is_some() {
            problems.push(format!("{origin}:{number}: line after the end line: {line}"));
            continue;
        }
        if line.trim_start().starts_with("Error") {
            problems.push(format!("{origin}:{number}: OpenSTA error: {line}"));
            continue;
        }
        if line.starts_with("Warning") {
            if liberty.iter().any(|file| line.contains(file.as_str())) {
                kit_warnings.push(line.to_string());
            } else {
                problems.push(format!("{origin}:{number}: OpenSTA warning not on the kit's Liberty: {line}"));
            }
            continue;
        }
        match fields.as_slice() {
            ["opensta", text] => version = Some(text.to_string()),
            ["time_unit", text] => match parse_number(text, origin, number, "time_unit") {
                Ok(seconds) if (seconds / 1e-12 - 1.0).abs() < 1e-6 => time_unit = Some(seconds),
                Ok(seconds) => {
                    problems.push(format!("{origin}:{number}: OpenSTA's time unit is {seconds} s, not 1 ps"))
                }
                Err(error) => problems.push(error.to_string()),
            },
            ["pin", name, figures @ ..] if figures.len() == 8 => match read_pin(name, figures, origin, number) {
                Ok(pin) => pins.push(pin),
                Err(error) => problems.push(error.to_string()),
            },
            ["path", "-"] => {
                if no_path.is_some() || !paths.is_empty() {
                    problems.push(format!("{origin}:{number}: 'path -' beside another path line"));
                }
                no_path = Some(number);
            }
            ["path", start, end, required, arrival, slack] => {
                if no_path.is_some() {
                    problems.push(format!("{origin}:{number}: a path after 'path -'"));
                }
                match read_path([start, end, required, arrival, slack], origin, number) {
                    Ok(path) => paths.push(path),
                    Err(error) => problems.push(error.to_string()),
                }
            }
            ["path_pin", name, edge, arrival] => match paths.last_mut() {
                Some(path) => match read_path_pin([name, edge, arrival], origin, number) {
                    Ok(pin) => path.pins.push(pin),
                    Err(error) => problems.push(error.to_string()),
                },
                None => problems.push(format!("{origin}:{number}: a path pin before any path line: {line}")),
            },
            ["end", count] => match count.parse::<usize>() {
                Ok(count) => end = Some(count),
                Err(_) => problems.push(format!("{origin}:{number}: cannot read the pin count of: {line}")),
            },
            _ => problems.push(format!("{origin}:{number}: cannot read: {line}")),
        }
    }

    // Require the head, path and end lines
    if version.is_none() {
        problems.push(format!("{origin}: no opensta line"));
    }
    if time_unit.is_none() {
        problems.push(format!("{origin}: no time_unit line"));
    }
    if paths.is_empty() && no_path.is_none() {
        problems.push(format!("{origin}: no path line"));
    }
    for path in paths.iter().filter(|path| path.pins.is_empty()) {
        problems.push(format!("{origin}:{}: the path to {} has no pin", path.line, path.endpoint));
    }
    match end {
        None => problems.push(format!("{origin}: no end line; OpenSTA stopped before printing every pin")),
        Some(count) if count != pins.len() => {
            problems.push(format!("{origin}: the end line counts {count} pins, {} were read", pins.len()))
        }
        Some(_) => {}
    }
    if !problems.is_empty() {
        bail!("{}", problems.join("\n"));
    }
    Ok(StaOutput { version: version.unwrap_or_default(), pins, paths, kit_warnings })
}

/// A value that may be `-`, for none.
fn optional(text: &str, origin: &str, line: usize, what: &str) -> Result<Option<Printed>> {
    match text {
        "-" => Ok(None),
        _ => Printed::parse(text, origin, line, what).map(Some),
    }
}

fn read_pin(name: &str, fields: &[&str], origin: &str, line: usize) -> Result<StaPin> {
    let [rise, fall, rise_slew, fall_slew, rise_required, fall_required, rise_slack, fall_slack] = fields else {
        bail!("{origin}:{line}: a pin line of {} figures, not 8", fields.len());
    };
    if name.is_empty() {
        bail!("{origin}:{line}: a pin line with no name");
    }
    let both = |rise: &str, fall: &str, what: &str| -> Result<PerEdge<Option<Printed>>> {
        Ok(PerEdge {
            rise: optional(rise, origin, line, &format!("{name} rise {what}"))?,
            fall: optional(fall, origin, line, &format!("{name} fall {what}"))?,
        })
    };
    let slew = |text: &str, edge: Edge| Printed::parse(text, origin, line, &format!("{name} {edge} slew"));
    let pin = StaPin {
        name: name.to_string(),
        line,
        arrival: both(rise, fall, "arrival")?,
        slew: PerEdge { rise: slew(rise_slew, Edge::Rise)?, fall: slew(fall_slew, Edge::Fall)? },
        required: both(rise_required, fall_required, "required time")?,
        slack: both(rise_slack, fall_slack, "slack")?,
    };

    // Hold required time and slack together
    for edge in Edge::BOTH {
        if pin.required.get(edge).is_some() != pin.slack.get(edge).is_some() {
            bail!("{origin}:{line}: {name} {edge}: a required time without a slack, or a slack without one");
        }
    }
    Ok(pin)
}

fn read_path(fields: [&str; 5], origin: &str, line: usize) -> Result<StaPath> {
    let [startpoint, endpoint, required, arrival, slack] = fields;
    if startpoint.is_empty() || endpoint.is_empty() {
        bail!("{origin}:{line}: a path line with no startpoint or endpoint");
    }
    let figure = |text: &str, what: &str| Printed::parse(text, origin, line, &format!("path to {endpoint} {what}"));
    Ok(StaPath {
        line,
        startpoint: startpoint.to_string(),
        endpoint: endpoint.to_string(),
        required: figure(required, "required time")?,
        arrival: figure(arrival, "arrival")?,
        slack: figure(slack, "slack")?,
        pins: Vec::new(),
    })
}

fn read_path_pin(fields: [&str; 3], origin: &str, line: usize) -> Result<PathPin> {
    let [name, edge, arrival] = fields;
    if name.is_empty() {
        bail!("{origin}:{line}: a path pin with no name");
    }
    let edge = Edge::parse(edge).with_context(|| format!("{origin}:{line}: path pin {name}"))?;
    Ok(PathPin {
        name: name.to_string(),
        edge,
        arrival: Printed::parse(arrival, origin, line, &format!("path pin {name} {edge} arrival"))?,
    })
}

/// The files of one OpenSTA run.
#[derive(Debug, Clone)]
pub struct StaInputs<'a> {
    pub script: &'a Path,
    pub liberty: &'a [PathBuf],
    pub netlist: &'a Path,
    pub sdc: &'a Path,
    /// Where OpenSTA's output goes.
    pub log: &'a Path,
}

/// Runs the script in OpenSTA and reads its output. `search_path` replaces
/// PATH for the lookup of `sta` when given.
pub fn run_sta(inputs: &StaInputs, search_path: Option<&OsStr>) -> Result<StaOutput> {
    run_sta_guarded(inputs, search_path, crate::guard::period())
}

/// As [`run_sta`], with the hang guard's idle period.
fn run_sta_guarded(inputs: &StaInputs, search_path: Option<&OsStr>, idle: std::time::Duration) -> Result<StaOutput> {
    let log = inputs.log;
    for path in
        [inputs.script, inputs.netlist, inputs.sdc].into_iter().chain(inputs.liberty.iter().map(PathBuf::as_path))
    {
        if !path.is_file() {
            bail!("{} is missing", path.display());
        }
    }

    // Join the Liberty files as the script reads them
    let mut joined = Vec::new();
    for path in inputs.liberty {
        let text = path.to_str().ok_or_else(|| anyhow!("{}: the path is not text", path.display()))?;
        if text.contains(':') {
            bail!("{text}: a Liberty path with ':' cannot be passed in UCSLEW_LIBERTY");
        }
        joined.push(text);
    }
    if joined.is_empty() {
        bail!("no Liberty file to read for {}", inputs.netlist.display());
    }

    // Start OpenSTA with its output in the log
    if let Some(folder) = log.parent() {
        fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    }
    let file = File::create(log).with_context(|| format!("cannot write {}", log.display()))?;
    let mut command = Command::new(STA_PROGRAM);
    command
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(inputs.script)
        .env("UCSLEW_LIBERTY", joined.join(":"))
        .env("UCSLEW_NETLIST", inputs.netlist)
        .env("UCSLEW_SDC", inputs.sdc)
        .stdin(Stdio::null())
        .stdout(file.try_clone().with_context(|| format!("cannot write {}", log.display()))?)
        .stderr(file);
    if let Some(search_path) = search_path {
        command.env("PATH", search_path);
    }
    let line = crate::guard::command_line(&command);
    let child = command.spawn().map_err(|error| match error.kind() {
        std::io::ErrorKind::NotFound => anyhow!("OpenSTA ({STA_PROGRAM}) is not on PATH: {error}"),
        _ => anyhow!("cannot start OpenSTA ({STA_PROGRAM}): {error}"),
    })?;

    // Wait for the run under the hang guard
    let status = crate::guard::wait(child, "OpenSTA", &line, log, idle)?.status;
    let text = fs::read_to_string(log).with_context(|| format!("cannot read {}", log.display()))?;

    // Refuse a crash or a failed run
    if !status.success() {
        let how = match (status.code(), status.signal()) {
            (Some(code), _) => format!("exit status {code}"),
            (None, Some(11)) => "a crash (signal 11, segmentation fault)".to_string(),
            (None, Some(signal)) => format!("a crash (signal {signal})"),
            (None, None) => "an unknown status".to_string(),
        };
        let last: Vec<&str> = text.lines().rev().take(5).collect::<Vec<_>>().into_iter().rev().collect();
        bail!(
            "OpenSTA ended with {how} on {} (log {}); its last lines:\n{}",
            inputs.netlist.display(),
            log.display(),
            last.join("\n")
        );
    }
    parse_output(&text, &log.display().to_string(), inputs.liberty)
}

/// The compared figure.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Quantity {
    Arrival,
    Slew,
    Required,
    Slack,
}

impl Quantity {
    pub const ALL: [Quantity; 4] = [Quantity::Arrival, Quantity::Slew, Quantity::Required, Quantity::Slack];

    pub fn name(self) -> &'static str {
        match self {
            Quantity::Arrival => "arrival",
            Quantity::Slew => "slew",
            Quantity::Required => "required",
            Quantity::Slack => "slack",
        }
    }
}

/// One calculator value against OpenSTA's, in ps.
#[derive(Debug, Clone, PartialEq)]
pub struct Compared {
    pub pin: String,
    pub edge: Edge,
    pub quantity: Quantity,
    pub calculated_ps: f64,
    pub opensta: Printed,
    /// What the limit is a share of: OpenSTA's value, or for a slack
    /// OpenSTA's required time, since a slack near zero is no scale.
    pub reference_ps: f64,
}

impl Compared {
    /// A value held to a share of OpenSTA's own.
    pub fn new(pin: &str, edge: Edge, quantity: Quantity, calculated_ps: f64, opensta: Printed) -> Compared {
        Compared { pin: pin.to_string(), edge, quantity, calculated_ps, opensta, reference_ps: opensta.value }
    }

    /// A slack, held to a share of OpenSTA's required time.
    pub fn slack(pin: &str, edge: Edge, calculated_ps: f64, opensta: Printed, required: Printed) -> Compared {
        Compared { reference_ps: required.value, ..Compared::new(pin, edge, Quantity::Slack, calculated_ps, opensta) }
    }

    pub fn error_ps(&self) -> f64 {
        self.calculated_ps - self.opensta.value
    }

    /// 1 % of the reference plus half OpenSTA's last printed digit.
    pub fn bound_ps(&self) -> f64 {
        RELATIVE_LIMIT * self.reference_ps.abs() + self.opensta.rounding
    }

    pub fn share_of_bound(&self) -> f64 {
        self.error_ps().abs() / self.bound_ps()
    }

    pub fn passes(&self) -> bool {
        self.error_ps().abs() <= self.bound_ps()
    }

    /// Error in per cent of the reference; None where that is zero.
    pub fn error_pct(&self) -> Option<f64> {
        (self.reference_ps != 0.0).then(|| 100.0 * self.error_ps() / self.reference_ps)
    }

    fn error_pct_text(&self) -> String {
        // Show small errors in three significant digits, not as a rounded zero
        let error = self.error_pct().map_or("n/a".to_string(), |error| format!("{error:+.2e} %"));
        match self.quantity {
            Quantity::Slack => format!("{error} of required"),
            _ => error,
        }
    }

    pub fn describe(&self) -> String {
        format!(
            "{} {} {}: calculator {:.6} ps, OpenSTA {:.6} ps, error {:+.6} ps ({}), bound {:.7} ps",
            self.pin,
            self.edge,
            self.quantity.name(),
            self.calculated_ps,
            self.opensta.value,
            self.error_ps(),
            self.error_pct_text(),
            self.bound_ps()
        )
    }

    /// Pin, edge, both values and error, for the table.
    pub fn brief(&self) -> String {
        format!(
            "{} {} {:.4} / {:.4} ({})",
            self.pin,
            self.edge,
            self.calculated_ps,
            self.opensta.value,
            self.error_pct_text()
        )
    }
}

/// The value nearest to or furthest past its bound; the first of equals.
pub fn worst(values: &[Compared], quantity: Quantity) -> Option<&Compared> {
    values.iter().filter(|value| value.quantity == quantity).fold(None, |worst: Option<&Compared>, value| match worst {
        Some(kept) if kept.share_of_bound() >= value.share_of_bound() => Some(kept),
        _ => Some(value),
    })
}

/// What the calculator gives for one design.
#[derive(Debug, Clone, PartialEq)]
pub struct Calculated {
    pub timing: Timing,
    /// Its worst path, start first: the least slack where there are required times.
    pub path: Option<Vec<PathPoint>>,
}

/// Times a design with the calculator and gives its worst path.
pub fn calculate(design: &Design) -> Result<Calculated> {
    let (timing, path) = crate::sta::time_design_with_path(design)?;
    Ok(Calculated { timing, path })
}

/// OpenSTA's worst path against the calculator's.
#[derive(Debug, Clone, PartialEq)]
pub struct PathMatch {
    pub startpoint: String,
    pub endpoint: String,
    /// Pins on OpenSTA's path.
    pub pins: usize,
    pub opensta_slack: Printed,
    /// Required less arrival at the last pin and edge of the calculator's path.
    pub calculated_slack_ps: Option<f64>,
    /// The same pins with the same edges, in the same order.
    pub same: bool,
}

impl PathMatch {
    pub fn describe(&self) -> String {
        format!(
            "worst path {} to {}, {} pins, slack OpenSTA {:.6} ps, calculator {}: {}",
            self.startpoint,
            self.endpoint,
            self.pins,
            self.opensta_slack.value,
            self.calculated_slack_ps.map_or("-".to_string(), |slack| format!("{slack:.6} ps")),
            if self.same { "the same path" } else { "another path" }
        )
    }
}

/// Every value compared, every disagreement on pins or on which edges have
/// a value, and the worst path.
#[derive(Debug, Clone, Default)]
pub struct Comparison {
    pub values: Vec<Compared>,
    pub problems: Vec<String>,
    /// None where OpenSTA has no constrained path.
    pub path: Option<PathMatch>,
}

impl Comparison {
    pub fn passes(&self) -> bool {
        self.problems.is_empty()
            && !self.values.is_empty()
            && self.values.iter().all(Compared::passes)
            && self.path.as_ref().is_none_or(|path| path.same)
    }
}

/// Compares each pin-edge that has an arrival or a required time, and the
/// worst path where OpenSTA has one. `origin` names OpenSTA's output.
pub fn compare(opensta: &StaOutput, calculated: &Calculated, origin: &str) -> Comparison {
    let mut comparison = Comparison::default();
    let timing = &calculated.timing;

    // Index the calculator's pins by the names OpenSTA prints; two that print alike are a problem
    let mut by_name: BTreeMap<String, &PinTiming> = BTreeMap::new();
    for pin in &timing.pins {
        let printed = opensta_name(&pin.name);
        if let Some(first) = by_name.insert(printed.clone(), pin) {
            comparison.problems.push(format!("pin {}: twice in the calculator's timing as OpenSTA names it ({printed}), also as {}", pin.name, first.name));
        }
    }

    // Walk OpenSTA's pins
    let mut seen = BTreeSet::new();
    for pin in &opensta.pins {
        if !seen.insert(pin.name.as_str()) {
            comparison.problems.push(format!("pin {}: twice in OpenSTA's output ({origin}:{})", pin.name, pin.line));
            continue;
        }
        let Some(calculated) = by_name.get(pin.name.as_str()) else {
            comparison.problems.push(format!(
                "pin {}: in OpenSTA's output ({origin}:{}), not in the calculator's timing",
                pin.name, pin.line
            ));
            continue;
        };
        for edge in Edge::BOTH {
            compare_edge(pin, calculated, edge, &mut comparison);
        }
    }

    // Name the calculator's pins that OpenSTA did not print
    for pin in &timing.pins {
        if !seen.contains(opensta_name(&pin.name).as_str()) {
            comparison
                .problems
                .push(format!("pin {}: in the calculator's timing, not in OpenSTA's output ({origin})", pin.name));
        }
    }

    // Hold the worst paths together
    if let Some(worst) = opensta.worst_path() {
        let (path, problem) = compare_path(worst, calculated.path.as_deref(), timing, origin);
        comparison.problems.extend(problem);
        comparison.path = Some(path);
    }
    comparison
}

/// Compares one edge of one pin: arrival and slew, required time and slack.
fn compare_edge(pin: &StaPin, calculated: &PinTiming, edge: Edge, comparison: &mut Comparison) {
    let name = pin.name.as_str();
    let one_side = |what: &str, side: &str, value: f64, other: &str| {
        format!("pin {name} {edge}: {side} has {what} ({value} ps), {other} none")
    };

    // Arrival and slew
    match (pin.arrival.get(edge), calculated.edge(edge)) {
        (Some(arrival), Some(timing)) => {
            comparison.values.push(Compared::new(name, edge, Quantity::Arrival, timing.arrival_ps, arrival));
            comparison.values.push(Compared::new(name, edge, Quantity::Slew, timing.slew_ps, pin.slew.get(edge)));
        }
        (Some(arrival), None) => {
            comparison.problems.push(one_side("an arrival", "OpenSTA", arrival.value, "the calculator"))
        }
        (None, Some(timing)) => {
            comparison.problems.push(one_side("an arrival", "the calculator", timing.arrival_ps, "OpenSTA"))
        }
        (None, None) => {}
    }

    // Required time, and the slack where both sides have an arrival
    match (pin.required.get(edge), calculated.required_ps.get(edge)) {
        (Some(required), Some(calculated_required)) => {
            comparison.values.push(Compared::new(name, edge, Quantity::Required, calculated_required, required));
            if let (Some(slack), Some(timing)) = (pin.slack.get(edge), calculated.edge(edge)) {
                let calculated_slack = calculated_required - timing.arrival_ps;
                comparison.values.push(Compared::slack(name, edge, calculated_slack, slack, required));
            }
        }
        (Some(required), None) => {
            comparison.problems.push(one_side("a required time", "OpenSTA", required.value, "the calculator"))
        }
        (None, Some(required)) => {
            comparison.problems.push(one_side("a required time", "the calculator", required, "OpenSTA"))
        }
        (None, None) => {}
    }
}

/// Holds the calculator's worst path to OpenSTA's: the same pins with the
/// same edges. Gives the match and, where they differ, where.
pub fn compare_path(
    opensta: &StaPath,
    calculated: Option<&[PathPoint]>,
    timing: &Timing,
    origin: &str,
) -> (PathMatch, Option<String>) {
    let mut path = PathMatch {
        startpoint: opensta.startpoint.clone(),
        endpoint: opensta.endpoint.clone(),
        pins: opensta.pins.len(),
        opensta_slack: opensta.slack,
        calculated_slack_ps: None,
        same: false,
    };
    let head = format!(
        "worst path: OpenSTA's {} to {} ({origin}:{}, slack {} ps)",
        opensta.startpoint, opensta.endpoint, opensta.line, opensta.slack.value
    );
    let Some(points) = calculated else {
        return (path, Some(format!("{head}; the calculator gives no path")));
    };

    // Slack at the calculator's endpoint
    path.calculated_slack_ps = points.last().and_then(|last| {
        let pin = timing.pin(&last.pin)?;
        Some(pin.required_ps.get(last.edge)? - pin.edge(last.edge)?.arrival_ps)
    });

    // Find the first pin or edge that differs
    let pin_text = |name: &str, edge: Edge| format!("{name} {edge}");
    let sizes = format!("OpenSTA {} pins, the calculator {}", opensta.pins.len(), points.len());
    for index in 0..opensta.pins.len().max(points.len()) {
        let difference = match (opensta.pins.get(index), points.get(index)) {
            (Some(theirs), Some(ours)) if theirs.name == opensta_name(&ours.pin) && theirs.edge == ours.edge => continue,
            (Some(theirs), Some(ours)) => format!(
                "pin {} is {} in OpenSTA, {} in the calculator",
                index + 1,
                pin_text(&theirs.name, theirs.edge),
                pin_text(&ours.pin, ours.edge)
            ),
            (Some(theirs), None) => {
                format!("OpenSTA's goes on to {} after the calculator's last pin", pin_text(&theirs.name, theirs.edge))
            }
            (None, _) => {
                let ours = &points[index];
                format!("the calculator's goes on to {} after OpenSTA's last pin", pin_text(&ours.pin, ours.edge))
            }
        };
        return (path, Some(format!("{head} is not the calculator's: {difference} ({sizes})")));
    }
    path.same = true;
    (path, None)
}

/// Byte offsets at which `suffix` ends a cell name: not followed by a name character.
fn suffix_places(text: &str, suffix: &str) -> Vec<usize> {
    text.match_indices(suffix)
        .map(|(at, _)| at)
        .filter(|at| {
            text[at + suffix.len()..]
                .chars()
                .next()
                .is_none_or(|next| !(next.is_ascii_alphanumeric() || next == '_' || next == '$'))
        })
        .collect()
}

/// The flavours whose cell suffix a netlist uses, in configuration order.
pub fn netlist_flavours<'a>(text: &str, config: &'a Config) -> Vec<&'a Flavour> {
    config.flavours.iter().filter(|flavour| !suffix_places(text, &flavour.suffix).is_empty()).collect()
}

/// A netlist with every cell suffix `from` replaced by `to`.
pub fn rename_cells(text: &str, from: &str, to: &str) -> String {
    let mut renamed = String::with_capacity(text.len());
    let mut copied = 0;
    for at in suffix_places(text, from) {
        renamed.push_str(&text[copied..at]);
        renamed.push_str(to);
        copied = at + from.len();
    }
    renamed.push_str(&text[copied..]);
    renamed
}

/// The netlist that a flavour times for a case: the case's own, or a renamed
/// copy in `folder`. None when a flavour-specific case is for another flavour.
pub fn flavour_netlist(
    case: &OpenstaCase,
    config: &Config,
    flavour: &Flavour,
    folder: &Path,
) -> Result<Option<PathBuf>> {
    let text = fs::read_to_string(&case.netlist).with_context(|| format!("cannot read {}", case.netlist.display()))?;
    let used: Vec<&str> = netlist_flavours(&text, config).iter().map(|used| used.name.as_str()).collect();
    if case.flavour_specific {
        let [only] = used.as_slice() else {
            bail!(
                "{}: a flavour-specific netlist must use one flavour's cells, it uses [{}]",
                case.netlist.display(),
                used.join(", ")
            );
        };
        return Ok((*only == flavour.name).then(|| case.netlist.clone()));
    }
    if used != [CASE_FLAVOUR] {
        bail!(
            "{}: cases are written with flavour {CASE_FLAVOUR} cells, it uses [{}]",
            case.netlist.display(),
            used.join(", ")
        );
    }
    if flavour.name == CASE_FLAVOUR {
        return Ok(Some(case.netlist.clone()));
    }

    // Write the renamed copy
    let from = &config.flavour(CASE_FLAVOUR)?.suffix;
    fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let copy = folder.join(format!("{}.v", case.name));
    crate::files::write_atomically(&copy, rename_cells(&text, from, &flavour.suffix).as_bytes())?;
    Ok(Some(copy))
}

/// The case's constraints for a netlist that `flavour_netlist` renamed: a
/// copy beside it with the cell names of `set_driving_cell` renamed the same
/// way, or the case's own file where the netlist is the case's or the SDC
/// names no cell.
pub fn flavour_sdc(case: &OpenstaCase, config: &Config, netlist: &Path) -> Result<PathBuf> {
    if netlist == case.netlist {
        return Ok(case.sdc.clone());
    }
    let text = fs::read_to_string(&case.sdc).with_context(|| format!("cannot read {}", case.sdc.display()))?;
    let copied = fs::read_to_string(netlist).with_context(|| format!("cannot read {}", netlist.display()))?;
    let from = &config.flavour(CASE_FLAVOUR)?.suffix;
    let Some(flavour) = netlist_flavours(&copied, config).into_iter().next() else {
        bail!("{}: the netlist uses no flavour's cells", netlist.display());
    };
    if suffix_places(&text, from).is_empty() || flavour.suffix == *from {
        return Ok(case.sdc.clone());
    }
    let copy = netlist.with_extension("sdc");
    crate::files::write_atomically(&copy, rename_cells(&text, from, &flavour.suffix).as_bytes())?;
    Ok(copy)
}

/// One case in one flavour and corner: its comparison, or why it cannot run.
struct SetResult {
    case: String,
    flavour: String,
    corner: String,
    pins: usize,
    outcome: Result<Comparison>,
}

/// Times one case with both tools and compares them.
fn time_case(
    context: &CheckContext,
    case: &OpenstaCase,
    netlist: &Path,
    libraries: &[PathBuf],
    log_path: &Path,
    calculator: &dyn Fn(&Design) -> Result<Calculated>,
    log: &mut Log,
) -> Result<(usize, Comparison)> {
    let script = context.root.join(SCRIPT);
    let sdc = flavour_sdc(case, context.config, netlist)?;
    let output = run_sta(&StaInputs { script: &script, liberty: libraries, netlist, sdc: &sdc, log: log_path }, None)?;
    summarise_warnings(&output.kit_warnings, log);

    // Give OpenSTA's worst path before the calculator runs
    if let Some(path) = output.worst_path() {
        log.say(format!(
            "  OpenSTA worst path {} to {}: {} pins, required {} ps, arrival {} ps, slack {} ps",
            path.startpoint,
            path.endpoint,
            path.pins.len(),
            path.required.value,
            path.arrival.value,
            path.slack.value
        ));
        for pin in &path.pins {
            log.detail(format!("    {} {} {}", pin.name, pin.edge, pin.arrival.value));
        }
    }
    let design = Design {
        netlist: netlist.to_path_buf(),
        libraries: libraries.to_vec(),
        sdc,
        load_model: LoadModel::Liberty,
        caps: None,
    };
    let calculated =
        calculator(&design).with_context(|| format!("the calculator cannot time {}", netlist.display()))?;
    Ok((output.pins.len(), compare(&output, &calculated, &log_path.display().to_string())))
}

/// Prints each kind of kit warning once with its count; the report keeps every line.
fn summarise_warnings(warnings: &[String], log: &mut Log) {
    let mut kinds: BTreeMap<String, usize> = BTreeMap::new();
    for warning in warnings {
        // Drop the line number so that one kind counts once
        let kind = match (warning.find(" line "), warning.find(", ")) {
            (Some(start), Some(end)) if start < end => format!("{}{}", &warning[..start], &warning[end..]),
            _ => warning.clone(),
        };
        *kinds.entry(kind).or_default() += 1;
    }
    for (kind, count) in kinds {
        log.say(format!("  kit warning, {count} times: {kind}"));
    }
    for warning in warnings {
        log.detail(format!("    {warning}"));
    }
}

/// opensta: each case in each selected flavour and corner, calculator against
/// OpenSTA. A left-out case, which needs a cell that its written library
/// lacks, is not timed and passes only while signoff/pending lists the cell.
pub fn opensta(
    context: &CheckContext,
    cases: &[OpenstaCase],
    left_out: &[LeftOutCase],
    calculator: &dyn Fn(&Design) -> Result<Calculated>,
    log: &mut Log,
) -> Result<bool> {
    if cases.is_empty() && left_out.is_empty() {
        bail!("no case to time");
    }
    let mut names = BTreeSet::new();
    for case in cases {
        if !names.insert(case.name.as_str()) {
            bail!("two cases are named {} ({})", case.name, case.netlist.display());
        }
    }
    let sets = context.sets()?;
    for case in left_out {
        if !sets.iter().any(|(flavour, corner)| flavour.name == case.flavour && *corner == case.corner) {
            bail!("left-out case {} is for {} {}, which is not selected", case.name, case.flavour, case.corner);
        }
    }

    let mut rows = Vec::new();
    for (flavour, corner_name) in sets {
        let corner = context.config.corner(corner_name)?;
        let folder = context.build.join("check").join("opensta").join(&flavour.name);
        eprintln!("opensta {} {corner_name}: finding the kit's Liberty files", flavour.name);
        let cells: Vec<String> =
            context.config.cells.iter().map(|cell| crate::kit::cell_name(&cell.name, flavour)).collect();
        let libraries = kit_liberty_files(context.config, flavour, corner, &cells)?;
        log.say(format!("{} {corner_name}: Liberty {}", flavour.name, joined_paths(&libraries)));

        let mut elsewhere = Vec::new();
        for case in cases {
            let outcome = match flavour_netlist(case, context.config, flavour, &folder) {
                Ok(None) => {
                    elsewhere.push(case.name.as_str());
                    continue;
                }
                Ok(Some(netlist)) => {
                    eprintln!("opensta {} {} {corner_name}: OpenSTA and the calculator", case.name, flavour.name);
                    log.say(format!("{} {} {corner_name}: {}", case.name, flavour.name, netlist.display()));
                    let log_path = folder.join(format!("{}_{corner_name}.log", case.name));
                    let libraries = match case.liberty {
                        CaseLiberty::Catalogue => Ok(libraries.clone()),
                        CaseLiberty::Netlist => kit_libraries(context.config, flavour, corner, &netlist),
                        CaseLiberty::Written => Ok(vec![library_path(&context.build, &flavour.name, corner_name)]),
                    };
                    if let (CaseLiberty::Netlist, Ok(files)) = (case.liberty, &libraries) {
                        log.say(format!("  Liberty {}", joined_paths(files)));
                    }
                    libraries.and_then(|libraries| {
                        time_case(context, case, &netlist, &libraries, &log_path, calculator, log)
                    })
                }
                Err(error) => Err(error),
            };
            let (pins, outcome) = match outcome {
                Ok((pins, comparison)) => (pins, Ok(comparison)),
                Err(error) => (0, Err(error)),
            };
            let result = SetResult {
                case: case.name.clone(),
                flavour: flavour.name.clone(),
                corner: corner_name.to_string(),
                pins,
                outcome,
            };
            rows.push(report_set(&result, log));
        }
        if !elsewhere.is_empty() {
            log.say(format!(
                "{} {corner_name}: {} cases written for another flavour are timed there, not here",
                flavour.name,
                elsewhere.len()
            ));
        }

        // Judge the cases that need a cell their written library lacks
        for case in left_out.iter().filter(|case| case.flavour == flavour.name && case.corner == corner_name) {
            rows.push(report_left_out(case, left_out_verdict(&context.root, case), log));
        }
    }
    if rows.is_empty() {
        bail!("no case was timed in the selected flavours");
    }
    finish(&rows, log)
}

/// Paths joined by commas, for a line.
fn joined_paths(paths: &[PathBuf]) -> String {
    paths.iter().map(|path| path.display().to_string()).collect::<Vec<_>>().join(", ")
}

/// A case in one flavour and corner as a table row.
struct SetRow {
    row: String,
    passed: bool,
    /// Why the set cannot run, if it cannot.
    cannot_run: Option<String>,
}

/// Prints one set's worst values, failing values and problems; gives its row.
fn report_set(result: &SetResult, log: &mut Log) -> SetRow {
    let label = format!("{} {} {}", result.case, result.flavour, result.corner);
    let comparison = match &result.outcome {
        Ok(comparison) => comparison,
        Err(error) => {
            log.say(format!("{label}: cannot run: {error:#}"));
            return SetRow {
                row: format!(
                    "| {} | {} | {} | - | - | - | - | - | - | - | cannot run |",
                    result.case, result.flavour, result.corner
                ),
                passed: false,
                cannot_run: Some(format!("{label}: {error:#}")),
            };
        }
    };
    let failing: Vec<&Compared> = comparison.values.iter().filter(|value| !value.passes()).collect();
    log.say(format!(
        "{label}: {} pins, {} values compared, {} past the bound, {} problems",
        result.pins,
        comparison.values.len(),
        failing.len(),
        comparison.problems.len()
    ));
    if comparison.values.is_empty() {
        log.say("  no pin-edge has an arrival in both tools");
    }

    // Worst of each quantity
    let mut worst_text = Vec::new();
    for quantity in Quantity::ALL {
        match worst(&comparison.values, quantity) {
            Some(value) => {
                log.say(format!("  worst {}", value.describe()));
                log.figure(format!("{label} worst {} error", quantity.name()), value.error_pct().unwrap_or(0.0), "%");
                worst_text.push(value.brief());
            }
            None => worst_text.push("-".to_string()),
        }
    }

    // Worst path
    let path_text = match &comparison.path {
        Some(path) => {
            log.say(format!("  {}", path.describe()));
            if path.same { format!("same, {} pins", path.pins) } else { "another path".to_string() }
        }
        None => "-".to_string(),
    };

    // Failing values and problems
    let rows: Vec<String> = failing.iter().map(|value| format!("  past the bound: {}", value.describe())).collect();
    log.list(&rows);
    let rows: Vec<String> = comparison.problems.iter().map(|problem| format!("  problem: {problem}")).collect();
    log.list(&rows);
    log.detail("  every compared value:");
    for value in &comparison.values {
        log.detail(format!("    {}", value.describe()));
    }
    let passed = comparison.passes();
    SetRow {
        row: format!(
            "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |",
            result.case,
            result.flavour,
            result.corner,
            result.pins,
            worst_text[0],
            worst_text[1],
            worst_text[2],
            worst_text[3],
            path_text,
            failing.len() + comparison.problems.len(),
            if passed { "PASS" } else { "FAIL" }
        ),
        passed,
        cannot_run: None,
    }
}

/// Prints a left-out case's lines and gives its row; it passes only when
/// every left-out cell is listed.
fn report_left_out(case: &LeftOutCase, verdict: Result<LeftOutVerdict>, log: &mut Log) -> SetRow {
    let label = format!("{} {} {}", case.name, case.flavour, case.corner);
    let verdict = match verdict {
        Ok(verdict) => verdict,
        Err(error) => {
            log.say(format!("{label}: cannot run: {error:#}"));
            return SetRow {
                row: format!(
                    "| {} | {} | {} | - | - | - | - | - | - | - | cannot run |",
                    case.name, case.flavour, case.corner
                ),
                passed: false,
                cannot_run: Some(format!("{label}: {error:#}")),
            };
        }
    };
    for line in &verdict.lines {
        log.say(line.clone());
    }
    SetRow {
        row: format!(
            "| {} | {} | {} | - | - | - | - | - | - | {} | {} |",
            case.name,
            case.flavour,
            case.corner,
            verdict.failures.len(),
            if verdict.listed() { "not timed, listed" } else { "FAIL" }
        ),
        passed: verdict.listed(),
        cannot_run: None,
    }
}

/// Prints the table; fails after it when a set cannot run.
fn finish(rows: &[SetRow], log: &mut Log) -> Result<bool> {
    log.say(
        "| case | flavour | corner | pins | worst arrival (pin edge calculator / OpenSTA ps) \
         | worst slew | worst required | worst slack (error of required) | worst path | failing | verdict |",
    );
    log.say("|---|---|---|---|---|---|---|---|---|---|---|");
    for row in rows {
        log.say(row.row.clone());
    }
    let cannot_run: Vec<&str> = rows.iter().filter_map(|row| row.cannot_run.as_deref()).collect();
    if !cannot_run.is_empty() {
        bail!("{} of {} case runs cannot run:\n{}", cannot_run.len(), rows.len(), cannot_run.join("\n"));
    }
    Ok(rows.iter().all(|row| row.passed))
}

/// build/check/opensta/report.txt
pub fn report_path(build: &Path) -> PathBuf {
    build.join("check").join("opensta").join("report.txt")
}

/// Runs the check and writes its report, also when it cannot run; true when it passed.
pub fn run(
    context: &CheckContext,
    cases: &[OpenstaCase],
    left_out: &[LeftOutCase],
    calculator: &dyn Fn(&Design) -> Result<Calculated>,
) -> Result<bool> {
    println!("== check opensta");
    let mut log = Log::default();
    let result = opensta(context, cases, left_out, calculator, &mut log);
    let path = report_path(&context.build);
    match result {
        Ok(passed) => {
            log.say(format!("opensta: {}", if passed { "PASS" } else { "FAIL" }));
            write_report(&path, "opensta", &log.report)?;
            Ok(passed)
        }
        Err(error) => {
            log.detail(format!("opensta: cannot run: {error:#}"));
            write_report(&path, "opensta", &log.report)?;
            Err(error.context("check opensta cannot run"))
        }
    }
}

#[cfg(test)]
mod tests {
    use std::os::unix::fs::PermissionsExt;

    use super::*;
    use crate::measure::plan::Plan;
    use crate::sta::{EdgeTiming, PinTiming};

    const ROOT: &str = env!("CARGO_MANIFEST_DIR");

    fn printed(value: f64) -> Printed {
        Printed { value, rounding: 0.5e-6 }
    }

    /// One OpenSTA pin with both edges timed and no required time.
    fn sta_pin(name: &str, arrival: f64, slew: f64) -> StaPin {
        StaPin {
            name: name.to_string(),
            line: 1,
            arrival: PerEdge { rise: Some(printed(arrival)), fall: Some(printed(arrival)) },
            slew: PerEdge { rise: printed(slew), fall: printed(slew) },
            required: PerEdge { rise: None, fall: None },
            slack: PerEdge { rise: None, fall: None },
        }
    }

    /// One OpenSTA pin with both edges timed and constrained.
    fn constrained(name: &str, arrival: f64, required: f64, slack: f64) -> StaPin {
        StaPin {
            required: PerEdge { rise: Some(printed(required)), fall: Some(printed(required)) },
            slack: PerEdge { rise: Some(printed(slack)), fall: Some(printed(slack)) },
            ..sta_pin(name, arrival, 10.0)
        }
    }

    /// OpenSTA's output of the given pins, with no path.
    fn output(pins: &[StaPin]) -> StaOutput {
        StaOutput { version: "3.1.0".to_string(), pins: pins.to_vec(), paths: Vec::new(), kit_warnings: Vec::new() }
    }

    /// One calculator pin with both edges timed.
    fn calculated(name: &str, arrival_ps: f64, slew_ps: f64) -> PinTiming {
        let edge = Some(EdgeTiming { arrival_ps, slew_ps });
        PinTiming { name: name.to_string(), rise: edge, fall: edge, load_ff: None, required_ps: PerEdge::default() }
    }

    /// One calculator pin with both edges timed and constrained.
    fn calculated_required(name: &str, arrival_ps: f64, required_ps: f64) -> PinTiming {
        PinTiming {
            required_ps: PerEdge { rise: Some(required_ps), fall: Some(required_ps) },
            ..calculated(name, arrival_ps, 10.0)
        }
    }

    /// A calculator run of the given pins, with no path.
    fn timed(pins: Vec<PinTiming>) -> Calculated {
        Calculated { timing: Timing { pins }, path: None }
    }

    fn compared(quantity: Quantity, calculated_ps: f64, opensta: f64) -> Compared {
        Compared::new("u1/Y", Edge::Rise, quantity, calculated_ps, printed(opensta))
    }

    #[test]
    fn printed_rounding_follows_the_digits() {
        let value = Printed::parse("43.228500", "out", 1, "slew").unwrap();
        assert_eq!(value.value, 43.2285);
        assert!((value.rounding - 0.5e-6).abs() < 1e-18);
        assert!((Printed::parse("20", "out", 1, "slew").unwrap().rounding - 0.5).abs() < 1e-15);
        assert!((Printed::parse("1.25e-3", "out", 1, "slew").unwrap().rounding - 0.5e-5).abs() < 1e-18);
        let error = Printed::parse("4x", "out", 9, "u1/Y rise slew").unwrap_err().to_string();
        assert!(error.contains("out:9") && error.contains("u1/Y rise slew"), "{error}");
    }

    #[test]
    fn limit_just_inside_and_past() {
        for quantity in [Quantity::Arrival, Quantity::Slew] {
            // 1 % of 50 ps is 0.5 ps, plus 0.5e-6 ps rounding
            assert!(compared(quantity, 50.4995, 50.0).passes());
            assert!(compared(quantity, 49.5005, 50.0).passes());
            assert!(!compared(quantity, 50.501, 50.0).passes());
            assert!(!compared(quantity, 49.499, 50.0).passes());
            // A printed zero allows only its rounding
            assert!(compared(quantity, 0.4e-6, 0.0).passes());
            assert!(!compared(quantity, 0.6e-6, 0.0).passes());
            assert_eq!(compared(quantity, 0.0, 0.0).error_pct(), None);
        }

        // Through compare: arrival and slew each just past on their own
        let opensta = output(&[sta_pin("u1/Y", 50.0, 20.0)]);
        let inside = timed(vec![calculated("u1/Y", 50.4995, 20.1999)]);
        assert!(compare(&opensta, &inside, "out").passes());
        let late = timed(vec![calculated("u1/Y", 50.501, 20.0)]);
        let comparison = compare(&opensta, &late, "out");
        assert!(!comparison.passes());
        assert!(comparison.values.iter().any(|value| value.quantity == Quantity::Arrival && !value.passes()));
        let slow = timed(vec![calculated("u1/Y", 50.0, 20.2002)]);
        let comparison = compare(&opensta, &slow, "out");
        assert!(!comparison.passes());
        assert!(comparison.values.iter().any(|value| value.quantity == Quantity::Slew && !value.passes()));
    }

    #[test]
    fn worst_in_both_orders() {
        let small = compared(Quantity::Slew, 50.1, 50.0);
        let large = compared(Quantity::Slew, 49.6, 50.0);
        let arrival = compared(Quantity::Arrival, 60.0, 50.0);
        for values in [vec![small.clone(), large.clone(), arrival.clone()], vec![arrival.clone(), large.clone(), small]]
        {
            assert_eq!(worst(&values, Quantity::Slew), Some(&large));
            assert_eq!(worst(&values, Quantity::Arrival), Some(&arrival));
        }
        assert_eq!(worst(&[large], Quantity::Arrival), None);
    }

    #[test]
    fn escaped_names_meet_opensta_names() {
        // ucslew prints the escaped instance as written; OpenSTA drops the backslash and space
        let opensta = output(&[sta_pin("a[0]", 0.0, 10.0), sta_pin("r[0]$_DFF_/Q", 20.0, 15.0)]);
        let escaped = timed(vec![calculated("a[0]", 0.0, 10.0), calculated("\\r[0]$_DFF_ /Q", 20.0, 15.0)]);
        let comparison = compare(&opensta, &escaped, "out.log");
        assert!(comparison.passes(), "{:?}", comparison.problems);
        assert_eq!(comparison.values.len(), 8);

        // An escaped scalar and a bus bit that OpenSTA prints alike
        let alike = timed(vec![calculated("a[0]", 0.0, 10.0), calculated("\\a[0] ", 0.0, 10.0), calculated("\\r[0]$_DFF_ /Q", 20.0, 15.0)]);
        let comparison = compare(&opensta, &alike, "out.log");
        assert!(!comparison.passes());
        assert!(comparison.problems[0].contains("twice in the calculator's timing as OpenSTA names it (a[0])"), "{:?}", comparison.problems);
    }

    #[test]
    fn pins_and_edges_must_agree() {
        let opensta = output(&[sta_pin("a", 0.0, 10.0), sta_pin("u1/Y", 20.0, 15.0)]);

        // A pin that OpenSTA did not print
        let extra =
            timed(vec![calculated("a", 0.0, 10.0), calculated("u1/Y", 20.0, 15.0), calculated("u2/Y", 1.0, 1.0)]);
        let comparison = compare(&opensta, &extra, "out.log");
        assert!(!comparison.passes());
        assert_eq!(comparison.problems, ["pin u2/Y: in the calculator's timing, not in OpenSTA's output (out.log)"]);

        // A pin that the calculator did not time
        let missing = timed(vec![calculated("a", 0.0, 10.0)]);
        let comparison = compare(&opensta, &missing, "out.log");
        assert!(!comparison.passes());
        assert_eq!(comparison.problems, ["pin u1/Y: in OpenSTA's output (out.log:1), not in the calculator's timing"]);

        // An edge with an arrival on one side only, in both directions
        let mut constant = sta_pin("u1/Y", 20.0, 15.0);
        constant.arrival.fall = None;
        let comparison = compare(&output(&[constant]), &timed(vec![calculated("u1/Y", 20.0, 15.0)]), "out");
        assert_eq!(comparison.problems, ["pin u1/Y fall: the calculator has an arrival (20 ps), OpenSTA none"]);
        let mut one_edge = calculated("u1/Y", 20.0, 15.0);
        one_edge.rise = None;
        let comparison = compare(&output(&opensta.pins[1..]), &timed(vec![one_edge]), "out");
        assert_eq!(comparison.problems, ["pin u1/Y rise: OpenSTA has an arrival (20 ps), the calculator none"]);

        // No edge with an arrival on both sides
        let mut silent = sta_pin("u1/B", 0.0, 0.0);
        silent.arrival = PerEdge { rise: None, fall: None };
        let none = PinTiming { rise: None, fall: None, ..calculated("u1/B", 0.0, 0.0) };
        let comparison = compare(&output(&[silent]), &timed(vec![none]), "out");
        assert!(comparison.problems.is_empty() && !comparison.passes());
    }

    #[test]
    fn slack_limit_is_a_share_of_the_required_time() {
        // 1 % of a 200 ps required time is 2 ps, plus 0.5e-6 ps rounding, whatever the slack
        let slack = |calculated_ps: f64, opensta: f64| {
            Compared::slack("u1/D", Edge::Fall, calculated_ps, printed(opensta), printed(200.0))
        };
        assert!(slack(13.9995, 12.0).passes());
        assert!(slack(10.0005, 12.0).passes());
        assert!(!slack(14.001, 12.0).passes());
        assert!(!slack(9.999, 12.0).passes());
        assert!(slack(-1.9995, 0.0).passes());
        assert!(!slack(2.001, 0.0).passes());
        assert_eq!(slack(14.0, 12.0).error_pct(), Some(1.0));
        assert!(slack(14.0, 12.0).describe().contains("(+1.00e0 % of required)"), "{}", slack(14.0, 12.0).describe());

        // Through compare: the calculator's slack is its required time less its arrival
        let opensta = output(&[constrained("u1/D", 300.0, 200.0, -100.0)]);
        let inside = compare(&opensta, &timed(vec![calculated_required("u1/D", 301.999, 200.0)]), "out");
        assert!(inside.passes(), "{:?}", inside.values);
        let slack_values: Vec<f64> = inside
            .values
            .iter()
            .filter(|value| value.quantity == Quantity::Slack)
            .map(|value| value.calculated_ps)
            .collect();
        assert_eq!(slack_values.len(), 2);
        assert!(slack_values.iter().all(|value| (value + 101.999).abs() < 1e-9), "{slack_values:?}");

        // An arrival of 302.001 ps is within 1 % of 300 ps, but the slack moves
        // by 2.001 ps, past 1 % of the 200 ps required time
        let past = compare(&opensta, &timed(vec![calculated_required("u1/D", 302.001, 200.0)]), "out");
        assert!(!past.passes());
        let failing: Vec<Quantity> =
            past.values.iter().filter(|value| !value.passes()).map(|value| value.quantity).collect();
        assert_eq!(failing, [Quantity::Slack, Quantity::Slack]);

        // A required time just past 1 % on its own moves the slack by as much
        let late = compare(&opensta, &timed(vec![calculated_required("u1/D", 300.0, 202.001)]), "out");
        let failing: Vec<Quantity> =
            late.values.iter().filter(|value| !value.passes()).map(|value| value.quantity).collect();
        assert_eq!(failing, [Quantity::Required, Quantity::Slack, Quantity::Required, Quantity::Slack]);
        assert!(compare(&opensta, &timed(vec![calculated_required("u1/D", 300.0, 201.999)]), "out").passes());
    }

    #[test]
    fn required_times_must_be_on_both_sides() {
        // OpenSTA constrains the pin, the calculator does not
        let opensta = output(&[constrained("u1/D", 188.0, 200.0, 12.0)]);
        let comparison = compare(&opensta, &timed(vec![calculated("u1/D", 188.0, 10.0)]), "out");
        assert!(!comparison.passes());
        assert_eq!(
            comparison.problems,
            [
                "pin u1/D rise: OpenSTA has a required time (200 ps), the calculator none",
                "pin u1/D fall: OpenSTA has a required time (200 ps), the calculator none"
            ]
        );

        // The calculator constrains it, OpenSTA does not
        let opensta = output(&[sta_pin("u1/D", 188.0, 10.0)]);
        let mut one_edge = calculated_required("u1/D", 188.0, 200.0);
        one_edge.required_ps.rise = None;
        let comparison = compare(&opensta, &timed(vec![one_edge]), "out");
        assert_eq!(comparison.problems, ["pin u1/D fall: the calculator has a required time (200 ps), OpenSTA none"]);
    }

    /// A path of OpenSTA's from pins and edges, with the given slack.
    fn sta_path(pins: &[(&str, Edge)], slack: f64) -> StaPath {
        StaPath {
            line: 30,
            startpoint: "first".to_string(),
            endpoint: pins[pins.len() - 1].0.to_string(),
            required: printed(100.0),
            arrival: printed(100.0 - slack),
            slack: printed(slack),
            pins: pins
                .iter()
                .map(|&(name, edge)| PathPin { name: name.to_string(), edge, arrival: printed(0.0) })
                .collect(),
        }
    }

    /// A calculator path from pins and edges.
    fn path_points(pins: &[(&str, Edge)]) -> Vec<PathPoint> {
        pins.iter()
            .enumerate()
            .map(|(node, &(pin, edge))| PathPoint {
                node,
                pin: pin.to_string(),
                cell: "INVx1_ASAP7_75t_R".to_string(),
                edge,
                delay_ps: 0.0,
                arrival_ps: 0.0,
            })
            .collect()
    }

    const PATH: [(&str, Edge); 4] =
        [("first/CLK", Edge::Rise), ("first/QN", Edge::Fall), ("u1/A", Edge::Fall), ("u1/Y", Edge::Rise)];

    #[test]
    fn worst_path_is_the_least_slack_in_both_orders() {
        let near = sta_path(&PATH, -3.0);
        let far = sta_path(&PATH[..2], -37.0);
        for paths in [vec![near.clone(), far.clone()], vec![far.clone(), near.clone()]] {
            let opensta = StaOutput { paths, ..output(&[]) };
            assert_eq!(opensta.worst_path(), Some(&far));
        }

        // The first of equals, and none without a path
        let equal = sta_path(&PATH[..3], -37.0);
        let opensta = StaOutput { paths: vec![equal.clone(), far.clone()], ..output(&[]) };
        assert_eq!(opensta.worst_path(), Some(&equal));
        assert_eq!(output(&[]).worst_path(), None);
    }

    #[test]
    fn a_path_that_differs_by_one_pin_or_edge_fails() {
        let opensta = sta_path(&PATH, -3.0);
        let timing = Timing { pins: vec![calculated_required("u1/Y", 103.0, 100.0)] };
        let check = |pins: &[(&str, Edge)]| compare_path(&opensta, Some(&path_points(pins)), &timing, "out.log");

        // The same path, with the calculator's slack at its endpoint
        let (path, problem) = check(&PATH);
        assert_eq!(problem, None);
        assert!(path.same && path.pins == 4);
        assert!((path.calculated_slack_ps.unwrap() + 3.0).abs() < 1e-12);

        // Another pin, another edge, one pin fewer and one more
        let mut other_pin = PATH;
        other_pin[2].0 = "u1/B";
        let mut other_edge = PATH;
        other_edge[1].1 = Edge::Rise;
        let longer = [&PATH[..], &[("y", Edge::Rise)]].concat();
        let cases: [(&[(&str, Edge)], &str); 4] = [
            (
                &other_pin,
                "pin 3 is u1/A fall in OpenSTA, u1/B fall in the calculator (OpenSTA 4 pins, the calculator 4)",
            ),
            (&other_edge, "pin 2 is first/QN fall in OpenSTA, first/QN rise in the calculator"),
            (
                &PATH[..3],
                "OpenSTA's goes on to u1/Y rise after the calculator's last pin (OpenSTA 4 pins, the calculator 3)",
            ),
            (&longer, "the calculator's goes on to y rise after OpenSTA's last pin (OpenSTA 4 pins, the calculator 5)"),
        ];
        for (pins, expected) in cases {
            let (path, problem) = check(pins);
            let problem = problem.expect("a different path");
            assert!(!path.same);
            assert!(
                problem.starts_with(
                    "worst path: OpenSTA's first to u1/Y (out.log:30, slack -3 ps) is not the calculator's"
                )
            );
            assert!(problem.contains(expected), "{expected}: {problem}");
        }

        // No path from the calculator
        let (path, problem) = compare_path(&opensta, None, &timing, "out.log");
        assert!(!path.same && path.calculated_slack_ps.is_none());
        assert!(problem.unwrap().ends_with("the calculator gives no path"));

        // Through compare: a different path fails a comparison whose values pass
        let opensta_output =
            StaOutput { paths: vec![opensta.clone()], ..output(&[constrained("u1/Y", 103.0, 100.0, -3.0)]) };
        let same = Calculated { path: Some(path_points(&PATH)), ..timed(timing.pins.clone()) };
        assert!(compare(&opensta_output, &same, "out.log").passes());
        let other = Calculated { path: Some(path_points(&other_pin)), ..timed(timing.pins.clone()) };
        let comparison = compare(&opensta_output, &other, "out.log");
        assert!(comparison.values.iter().all(Compared::passes) && !comparison.passes());
        assert_eq!(comparison.problems.len(), 1, "{:?}", comparison.problems);
    }

    /// A captured sample, without its first line (the command that made it).
    fn sample_named(name: &str) -> String {
        let text = fs::read_to_string(Path::new(ROOT).join("tests/cases/opensta").join(name)).unwrap();
        let (command, output) = text.split_once('\n').unwrap();
        assert!(command.starts_with("# stdout of"), "{command}");
        output.to_string()
    }

    /// The unclocked sample.
    fn sample() -> String {
        sample_named("aoi22xp5_a1_R.txt")
    }

    /// The clocked sample and the Liberty files it was made with.
    fn clocked_sample() -> (String, Vec<PathBuf>) {
        let liberty =
            ["INVBUF_RVT_TT_nldm_220122.lib.gz", "SEQ_RVT_TT_nldm_220123.lib", "SIMPLE_RVT_TT_nldm_211120.lib.gz"]
                .iter()
                .map(|name| PathBuf::from(format!("/opt/orfs/flow/platforms/asap7/lib/NLDM/asap7sc7p5t_{name}")))
                .collect();
        (sample_named("clocked_R.txt"), liberty)
    }

    /// The Liberty files that the sample was made with.
    fn sample_liberty() -> Vec<PathBuf> {
        ["AO_RVT_TT_nldm_211120", "INVBUF_RVT_TT_nldm_220122", "OA_RVT_TT_nldm_211120", "SIMPLE_RVT_TT_nldm_211120"]
            .iter()
            .map(|name| PathBuf::from(format!("/opt/orfs/flow/platforms/asap7/lib/NLDM/asap7sc7p5t_{name}.lib.gz")))
            .collect()
    }

    #[test]
    fn captured_sample_parses() {
        let output = parse_output(&sample(), "sample", &sample_liberty()).unwrap();
        assert_eq!(output.version, "3.1.0");
        assert_eq!(output.kit_warnings.len(), 10);
        assert!(output.kit_warnings.iter().all(|warning| warning.starts_with("Warning 1212: ")));
        let names: Vec<&str> = output.pins.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(names, ["a", "y", "gate/Y", "gate/A1", "gate/A2", "gate/B1", "gate/B2"]);
        let y = &output.pins[1];
        assert_eq!(y.arrival.rise.unwrap().value, 29.266897);
        assert_eq!(y.arrival.fall.unwrap().value, 27.044399);
        assert_eq!(y.slew.fall.value, 43.2285);
        // An input port: zero arrival, the SDC's slew
        assert_eq!(output.pins[0].arrival.rise.unwrap().value, 0.0);
        assert_eq!(output.pins[0].slew.rise.value, 20.0);
        // A constant pin: no arrival
        assert_eq!(output.pins[4].arrival, PerEdge { rise: None, fall: None });
        // No clock: no required time, slack or path
        assert!(output.pins.iter().all(|pin| pin.required == PerEdge { rise: None, fall: None }));
        assert!(output.pins.iter().all(|pin| pin.slack == PerEdge { rise: None, fall: None }));
        assert!(output.paths.is_empty());
    }

    #[test]
    fn clocked_sample_parses() {
        let (text, liberty) = clocked_sample();
        let output = parse_output(&text, "clocked", &liberty).unwrap();
        assert_eq!(output.pins.len(), 18);
        let find = |name: &str| output.pins.iter().find(|pin| pin.name == name).unwrap();

        // The clock port: both clock edges arrive, only the rise launches a path
        let clk = find("clk");
        assert_eq!((clk.arrival.rise.unwrap().value, clk.arrival.fall.unwrap().value), (0.0, 50.0));
        assert_eq!((clk.required.rise.unwrap().value, clk.required.fall), (12.036053, None));
        assert_eq!((clk.slack.rise.unwrap().value, clk.slack.fall), (12.036053, None));

        // A register's data pin and an output port
        let d = find("second/D");
        assert_eq!(d.arrival.rise.unwrap().value, 66.819817);
        assert_eq!(d.required.fall.unwrap().value, 92.722694);
        assert_eq!(d.slack.rise.unwrap().value, 12.036053);
        assert_eq!(find("y").required.rise.unwrap().value, 90.0);

        // A register's inner pins are left out
        assert!(output.pins.iter().all(|pin| !pin.name.ends_with("/IQN") && !pin.name.ends_with("/IQNN")));

        // The worst path, from the first register's clock pin to the second's data pin
        let path = output.worst_path().unwrap();
        assert_eq!(output.paths.len(), 1);
        assert_eq!((path.startpoint.as_str(), path.endpoint.as_str()), ("first", "second"));
        assert_eq!((path.required.value, path.arrival.value, path.slack.value), (78.855865, 66.819817, 12.036053));
        let pins: Vec<(&str, Edge)> = path.pins.iter().map(|pin| (pin.name.as_str(), pin.edge)).collect();
        assert_eq!(
            pins,
            [
                ("first/CLK", Edge::Rise),
                ("first/QN", Edge::Rise),
                ("inverter/A", Edge::Rise),
                ("inverter/Y", Edge::Fall),
                ("gate/A", Edge::Fall),
                ("gate/Y", Edge::Rise),
                ("second/D", Edge::Rise),
            ]
        );
        assert_eq!(path.pins[3].arrival.value, 52.217903);
    }

    /// Runs the script on the clocked case with the given constraints.
    fn time_clocked(sdc: &str) -> StaOutput {
        let (_, liberty) = clocked_sample();
        let folder = tempfile::tempdir().unwrap();
        let cases = Path::new(ROOT).join("tests/cases/opensta");
        let (netlist, sdc) = (cases.join("clocked.v"), cases.join(sdc));
        let log = folder.path().join("clocked.log");
        eprintln!("running OpenSTA on {} with {}", netlist.display(), sdc.display());
        let script = Path::new(ROOT).join(SCRIPT);
        run_sta(&StaInputs { script: &script, liberty: &liberty, netlist: &netlist, sdc: &sdc, log: &log }, None)
            .unwrap()
    }

    #[test]
    fn calculator_meets_the_clocked_sample() {
        // Ideal clock with a 10 ps transition on its port: the clock pins print
        // it, while clock-to-output and setup take 0 ps, as OpenSTA does
        let (text, liberty) = clocked_sample();
        let sample = parse_output(&text, "clocked", &liberty).unwrap();
        let cases = Path::new(ROOT).join("tests/cases/opensta");
        let design = Design {
            netlist: cases.join("clocked.v"),
            libraries: liberty,
            sdc: cases.join("clocked.sdc"),
            load_model: LoadModel::Liberty,
            caps: None,
        };
        eprintln!("timing the clocked case with the calculator against OpenSTA's sample");
        let comparison = compare(&sample, &calculate(&design).unwrap(), "clocked_R.txt");
        assert!(comparison.problems.is_empty(), "{:?}", comparison.problems);
        let failed: Vec<String> = comparison.values.iter().filter(|value| !value.passes()).map(Compared::describe).collect();
        assert!(failed.is_empty(), "{failed:?}");
        assert!(comparison.path.as_ref().is_some_and(|path| path.same));
        assert!(comparison.values.len() > 100);
    }

    #[test]
    fn clocked_case_in_opensta_gives_the_sample_and_the_worst_group() {
        // One clock: what the sample holds
        let (text, liberty) = clocked_sample();
        let sample = parse_output(&text, "clocked", &liberty).unwrap();
        let output = time_clocked("clocked.sdc");
        assert_eq!((&output.pins, &output.paths), (&sample.pins, &sample.paths));

        // Ports on a second clock: a path per group, the worst from the second register to y
        let output = time_clocked("clocked_io_clock.sdc");
        let ends: Vec<(&str, f64)> =
            output.paths.iter().map(|path| (path.endpoint.as_str(), path.slack.value)).collect();
        assert_eq!(ends, [("second", -25.722969), ("y", -37.05278)]);
        let worst = output.worst_path().unwrap();
        let pins: Vec<(&str, Edge)> = worst.pins.iter().map(|pin| (pin.name.as_str(), pin.edge)).collect();
        assert_eq!(pins, [("second/CLK", Edge::Rise), ("second/QN", Edge::Rise), ("y", Edge::Rise)]);
    }

    #[test]
    fn garbled_clocked_output_fails() {
        let (text, liberty) = clocked_sample();
        let fails = |text: &str, expected: &str| {
            let error = parse_output(text, "clocked", &liberty).unwrap_err().to_string();
            assert!(error.contains(expected), "{expected}: {error}");
        };
        let d = "pin\tsecond/D\t66.819817\t62.848969\t21.504845\t14.484490\t78.855865\t92.722694\t12.036053\t29.873722";
        assert!(text.contains(d));

        // A missing required or slack column
        fails(&text.replacen(d, &d.replacen("\t78.855865", "", 1), 1), "cannot read: pin\tsecond/D");
        fails(&text.replacen(d, &d.replacen("\t29.873722", "", 1), 1), "cannot read: pin\tsecond/D");

        // A required time without a slack, a slack without a required time, a garbled slack
        fails(
            &text.replacen(d, &d.replacen("\t29.873722", "\t-", 1), 1),
            "second/D fall: a required time without a slack",
        );
        fails(
            &text.replacen(d, &d.replacen("\t78.855865", "\t-", 1), 1),
            "second/D rise: a required time without a slack",
        );
        fails(&text.replacen(d, &d.replacen("\t12.036053", "\t12.0.3", 1), 1), "second/D rise slack");

        // Garbled, missing or misplaced path lines
        let path = "path\tfirst\tsecond\t78.855865\t66.819817\t12.036053\n";
        fails(&text.replacen(path, "", 1), "a path pin before any path line");
        fails(&text.replacen(path, "path\t-\n", 1), "a path pin before any path line");
        fails(&text.replacen(path, &format!("path\t-\n{path}"), 1), "a path after 'path -'");
        fails(&text.replacen(path, &path.replacen("12.036053", "x", 1), 1), "path to second slack");
        fails(&text.replacen("\tfirst\tsecond\t78.855865", "\tfirst\tsecond", 1), "cannot read: path\tfirst");
        fails(&text.replacen("first/CLK\trise", "first/CLK\tup", 1), "path pin first/CLK");
        let pins_at = text.find("path_pin").unwrap();
        let end_at = text.find("end\t").unwrap();
        fails(&format!("{}{}", &text[..pins_at], &text[end_at..]), "clocked:31: the path to second has no pin");
        let no_path = text.replacen(path, "", 1);
        let pins_at = no_path.find("path_pin").unwrap();
        let end_at = no_path.find("end\t").unwrap();
        fails(&format!("{}{}", &no_path[..pins_at], &no_path[end_at..]), "clocked: no path line");
    }

    #[test]
    fn garbled_output_fails() {
        let liberty = sample_liberty();
        let fails = |text: &str, expected: &str| {
            let error = parse_output(text, "sample", &liberty).unwrap_err().to_string();
            assert!(error.contains(expected), "{expected}: {error}");
        };
        let text = sample();
        fails(&text.replacen("pin\tgate/A2", "pim\tgate/A2", 1), "sample:17: cannot read: pim\tgate/A2");
        fails(&text.replacen("\t43.228500", "\t43.2x", 1), "y fall slew");
        fails(&text.replacen("\t43.228500", "", 1), "cannot read: pin\ty");
        fails(&text.replacen("\t-\t-\t0.000000", "\t\t-\t0.000000", 1), "gate/A2 rise arrival");
        fails(&text.replacen("end\t7\n", "", 1), "no end line");
        fails(&text.replacen("end\t7", "end\t8", 1), "the end line counts 8 pins, 7 were read");
        fails(&format!("{text}pin\tz\t1\t1\t1\t1\n"), "line after the end line");
        fails(&text.replacen("9.999999960041972e-13", "1e-09", 1), "time unit is 0.000000001 s, not 1 ps");
        fails(&text.replacen("opensta\t3.1.0\n", "", 1), "no opensta line");
        fails(&text.replacen("path\t-\n", "", 1), "no path line");
        fails(&text.replacen("path\t-\n", "path\t-\npath\t-\n", 1), "'path -' beside another path line");
        fails(
            &text.replacen("pin\ty", "Error: arrivals.tcl, 80 report_arrival of y\npin\ty", 1),
            "OpenSTA error: Error: arrivals.tcl",
        );
        fails(
            &text.replacen("pin\ty", "Warning 1140: case.sdc line 3, port z not found.\npin\ty", 1),
            "warning not on the kit's Liberty",
        );
        // A kit warning only counts on a file that was read
        let error = parse_output(&text, "sample", &liberty[..2]).unwrap_err().to_string();
        assert!(error.contains("Warning 1212"), "{error}");
    }

    /// A stand-in `sta` that runs the given shell lines.
    fn fake_sta(folder: &Path, body: &str) {
        let path = folder.join(STA_PROGRAM);
        fs::write(&path, format!("#!/bin/sh\n{body}\n")).unwrap();
        fs::set_permissions(&path, fs::Permissions::from_mode(0o755)).unwrap();
    }

    fn conditional(name: &str) -> (PathBuf, PathBuf) {
        let folder = Path::new(ROOT).join("tests/cases/conditional");
        (folder.join(format!("{name}.v")), folder.join(format!("{name}.sdc")))
    }

    #[test]
    fn failed_runs_fail() {
        let folder = tempfile::tempdir().unwrap();
        let script = Path::new(ROOT).join(SCRIPT);
        let (netlist, sdc) = conditional("aoi22xp5_a1");
        let liberty = vec![folder.path().join("nokit.lib")];
        fs::write(&liberty[0], "library (nokit) {}\n").unwrap();
        let log = folder.path().join("run.log");
        let inputs = StaInputs { script: &script, liberty: &liberty, netlist: &netlist, sdc: &sdc, log: &log };
        let error_of =
            |search_path: &Path| format!("{:#}", run_sta(&inputs, Some(search_path.as_os_str())).unwrap_err());

        // No sta on PATH
        let empty = folder.path().join("empty");
        fs::create_dir(&empty).unwrap();
        let error = error_of(&empty);
        assert!(error.contains("OpenSTA (sta) is not on PATH"), "{error}");

        // Non-zero exit
        let fake = folder.path().join("fake");
        fs::create_dir(&fake).unwrap();
        fake_sta(&fake, "echo 'Error: arrivals.tcl, 41 environment variable UCSLEW_SDC is not set'\nexit 1");
        let error = error_of(&fake);
        assert!(
            error.contains("OpenSTA ended with exit status 1") && error.contains("UCSLEW_SDC is not set"),
            "{error}"
        );

        // Crash part-way
        fake_sta(&fake, "printf 'opensta\\t3.1.0\\n'\nkill -SEGV $$");
        let error = error_of(&fake);
        assert!(error.contains("a crash (signal 11, segmentation fault)"), "{error}");

        // Clean exit with an error line and no end line
        fake_sta(&fake, "printf 'opensta\\t3.1.0\\ntime_unit\\t1e-12\\nError: cannot read file x.\\n'");
        let error = error_of(&fake);
        assert!(error.contains("run.log:3: OpenSTA error") && error.contains("no end line"), "{error}");

        // The inputs are passed through the environment
        fake_sta(
            &fake,
            "printf 'opensta\\t3.1.0\\ntime_unit\\t1e-12\\n\
             pin\\t%s\\t1\\t2\\t3\\t4\\t-\\t-\\t-\\t-\\npath\\t-\\nend\\t1\\n' \"$UCSLEW_LIBERTY\"",
        );
        let output = run_sta(&inputs, Some(fake.as_os_str())).unwrap();
        assert_eq!(output.pins[0].name, liberty[0].display().to_string());

        // Hung run, under a 2 s guard
        eprintln!("running a stand-in sta that sleeps for ever, under a 2 s guard");
        let sleep = std::env::split_paths(&std::env::var_os("PATH").unwrap_or_default())
            .map(|folder| folder.join("sleep"))
            .find(|path| path.is_file())
            .expect("sleep on PATH");
        fake_sta(&fake, &format!("exec {} 100000", sleep.display()));
        let idle = std::time::Duration::from_secs(2);
        let error = format!("{:#}", run_sta_guarded(&inputs, Some(fake.as_os_str()), idle).unwrap_err());
        eprintln!("{error}");
        assert!(error.contains("hang guard: OpenSTA used no CPU time"), "{error}");
        assert!(error.contains(&format!("sta -no_init -no_splash -exit {}", script.display())), "{error}");
        assert!(error.contains(&format!("log: {}", log.display())), "{error}");
    }

    /// Runs the script on a conditional case with the R kit files of its cell.
    fn time_conditional(name: &str, cell: &str) -> StaOutput {
        let config = Config::load(None).unwrap();
        let flavour = config.flavour("R").unwrap();
        let corner = config.corner("tt").unwrap();
        let liberty = kit_liberty_files(&config, flavour, corner, &[cell.to_string()]).unwrap();
        let folder = tempfile::tempdir().unwrap();
        let (netlist, sdc) = conditional(name);
        let log = folder.path().join(format!("{name}.log"));
        eprintln!("running OpenSTA on {name} with {}", liberty[0].display());
        let script = Path::new(ROOT).join(SCRIPT);
        run_sta(&StaInputs { script: &script, liberty: &liberty, netlist: &netlist, sdc: &sdc, log: &log }, None)
            .unwrap()
    }

    fn pin<'a>(output: &'a StaOutput, name: &str) -> &'a StaPin {
        output.pins.iter().find(|pin| pin.name == name).unwrap()
    }

    /// Holds a printed value to a figure, within its rounding.
    fn holds(value: Printed, figure: f64) {
        assert!((value.value - figure).abs() <= value.rounding, "{} against {figure}", value.value);
    }

    #[test]
    fn conditional_aoi22_slew_from_the_false_arc() {
        // 20 ps, 2.88 fF: the A2 B1' B2 arc's fall_transition (when false) against 42.1356 ps of the true arc
        let output = time_conditional("aoi22xp5_a1", "AOI22xp5_ASAP7_75t_R");
        for name in ["y", "gate/Y"] {
            let y = pin(&output, name);
            holds(y.slew.fall, 43.2285);
            holds(y.slew.rise, 58.233398);
            holds(y.arrival.rise.unwrap(), 29.266897);
            holds(y.arrival.fall.unwrap(), 27.044399);
        }
        for name in ["gate/A2", "gate/B1", "gate/B2"] {
            assert_eq!(pin(&output, name).arrival, PerEdge { rise: None, fall: None }, "{name}");
        }
    }

    #[test]
    fn conditional_maji_slew_from_the_false_arc() {
        // 20 ps, 2.88 fF: the B' C arc's rise_transition (when false) against 57.6192 ps of the true arc
        let output = time_conditional("majixp5_a", "MAJIxp5_ASAP7_75t_R");
        let y = pin(&output, "y");
        holds(y.slew.rise, 58.9828);
        holds(y.slew.fall, 42.868801);
        holds(y.arrival.rise.unwrap(), 35.903198);
        holds(y.arrival.fall.unwrap(), 27.4305);
    }

    #[test]
    fn chain_cases_pair_netlists_and_constraints() {
        let folder = tempfile::tempdir().unwrap();
        let root = folder.path();
        for name in [
            "tests/cases/chains/b.v",
            "tests/cases/chains/a.v",
            "tests/cases/ring/ring.v",
            "tests/cases/conditional/when.v",
            "tests/cases/drive/held.v",
            "tests/cases/random/layered.v",
        ] {
            fs::create_dir_all(root.join(name).parent().unwrap()).unwrap();
            fs::write(root.join(name), "").unwrap();
            fs::write(root.join(name).with_extension("sdc"), "").unwrap();
        }
        let cases = chain_cases(root).unwrap();
        let names: Vec<&str> = cases.iter().map(|case| case.name.as_str()).collect();
        assert_eq!(names, ["a", "b", "ring", "when", "held", "layered"]);
        assert_eq!(cases[2].sdc, root.join("tests/cases/ring/ring.sdc"));
        assert!(cases.iter().all(|case| !case.flavour_specific));

        // A netlist without its SDC
        fs::write(root.join("tests/cases/chains/c.v"), "").unwrap();
        let error = chain_cases(root).unwrap_err().to_string();
        assert!(error.contains("chains/c.v: its constraints") && error.contains("c.sdc are missing"), "{error}");

        // A missing folder
        fs::write(root.join("tests/cases/chains/c.sdc"), "").unwrap();
        fs::remove_dir_all(root.join("tests/cases/ring")).unwrap();
        let error = chain_cases(root).unwrap_err().to_string();
        assert!(error.contains("cannot list") && error.contains("ring"), "{error}");
    }

    #[test]
    fn flavours_rename_whole_suffixes() {
        let config = Config::load(None).unwrap();
        let text = "NAND2xp33_ASAP7_75t_R u1 (.A(a));\nINVx1_ASAP7_75t_R\nNOR9_ASAP7_75t_Rx u2;\n";
        let renamed = rename_cells(text, "_ASAP7_75t_R", "_ASAP7_75t_SL");
        assert_eq!(renamed, "NAND2xp33_ASAP7_75t_SL u1 (.A(a));\nINVx1_ASAP7_75t_SL\nNOR9_ASAP7_75t_Rx u2;\n");
        let names = |text: &str| -> Vec<String> {
            netlist_flavours(text, &config).iter().map(|flavour| flavour.name.clone()).collect()
        };
        assert_eq!(names(text), ["R"]);
        assert_eq!(names(&renamed), ["SL"]);
        assert_eq!(names("INVx1_ASAP7_75t_L u1"), ["L"]);
        assert!(names("NOR9_ASAP7_75t_Rx").is_empty());

        // Cases for R are copied for L; a flavour-specific case is timed only in its own flavour
        let folder = tempfile::tempdir().unwrap();
        let netlist = folder.path().join("case.v");
        fs::write(&netlist, text).unwrap();
        let mut case = OpenstaCase {
            name: "case".to_string(),
            netlist: netlist.clone(),
            sdc: netlist.with_extension("sdc"),
            flavour_specific: false,
            liberty: CaseLiberty::Catalogue,
        };
        let copies = folder.path().join("L");
        let copy = flavour_netlist(&case, &config, config.flavour("L").unwrap(), &copies).unwrap().unwrap();
        assert_eq!(copy, copies.join("case.v"));
        assert_eq!(fs::read_to_string(&copy).unwrap(), rename_cells(text, "_ASAP7_75t_R", "_ASAP7_75t_L"));
        assert_eq!(
            flavour_netlist(&case, &config, config.flavour("R").unwrap(), &copies).unwrap(),
            Some(netlist.clone())
        );

        // The SDC's driving cell follows the netlist's copy; an SDC of no cell stays as it is
        fs::write(&case.sdc, "set_driving_cell -lib_cell INVx1_ASAP7_75t_R [get_ports a]\n").unwrap();
        let sdc = flavour_sdc(&case, &config, &copy).unwrap();
        assert_eq!(sdc, copies.join("case.sdc"));
        assert_eq!(fs::read_to_string(&sdc).unwrap(), "set_driving_cell -lib_cell INVx1_ASAP7_75t_L [get_ports a]\n");
        assert_eq!(flavour_sdc(&case, &config, &netlist).unwrap(), case.sdc);
        fs::write(&case.sdc, "set_load 1 [all_outputs]\n").unwrap();
        assert_eq!(flavour_sdc(&case, &config, &copy).unwrap(), case.sdc);
        case.flavour_specific = true;
        assert_eq!(flavour_netlist(&case, &config, config.flavour("SL").unwrap(), &copies).unwrap(), None);
        assert_eq!(
            flavour_netlist(&case, &config, config.flavour("R").unwrap(), &copies).unwrap(),
            Some(netlist.clone())
        );

        // Mixed flavours fail either way
        fs::write(&netlist, format!("{text}INVx1_ASAP7_75t_L u3;\n")).unwrap();
        let error = flavour_netlist(&case, &config, config.flavour("R").unwrap(), &copies).unwrap_err().to_string();
        assert!(error.contains("it uses [R, L]"), "{error}");
        case.flavour_specific = false;
        let error = flavour_netlist(&case, &config, config.flavour("R").unwrap(), &copies).unwrap_err().to_string();
        assert!(error.contains("cases are written with flavour R cells, it uses [R, L]"), "{error}");
    }

    #[test]
    fn a_set_that_cannot_run_fails_after_the_table() {
        let good = Comparison { values: vec![compared(Quantity::Arrival, 50.0, 50.0)], ..Comparison::default() };
        let results = [
            SetResult {
                case: "a".to_string(),
                flavour: "R".to_string(),
                corner: "tt".to_string(),
                pins: 1,
                outcome: Ok(good),
            },
            SetResult {
                case: "b".to_string(),
                flavour: "R".to_string(),
                corner: "tt".to_string(),
                pins: 0,
                outcome: Err(anyhow!("OpenSTA ended with exit status 1")),
            },
        ];
        let mut log = Log::default();
        let rows: Vec<SetRow> = results.iter().map(|result| report_set(result, &mut log)).collect();
        let error = finish(&rows, &mut log).unwrap_err().to_string();
        assert!(error.contains("1 of 2 case runs cannot run") && error.contains("b R tt: OpenSTA ended"), "{error}");
        assert!(
            log.report.iter().any(|line| line == "| b | R | tt | - | - | - | - | - | - | - | cannot run |"),
            "{:?}",
            log.report
        );
        assert!(
            log.report.iter().any(|line| line.starts_with(
                "| a | R | tt | 1 | u1/Y rise 50.0000 / 50.0000 (+0.00e0 %) | - | - | - | - | 0 | PASS |"
            )),
            "{:?}",
            log.report
        );
    }

    /// A calculator that replays OpenSTA, with one slew raised by 1.5 % in flavour SL.
    fn replay(design: &Design, folder: &Path) -> Result<Calculated> {
        let log = folder
            .join(format!("replay_{}.log", design.netlist.parent().unwrap().file_name().unwrap().to_string_lossy()));
        let script = Path::new(ROOT).join(SCRIPT);
        let output = run_sta(
            &StaInputs {
                script: &script,
                liberty: &design.libraries,
                netlist: &design.netlist,
                sdc: &design.sdc,
                log: &log,
            },
            None,
        )?;
        assert_eq!(design.load_model, LoadModel::Liberty);
        let raised = fs::read_to_string(&design.netlist)?.contains("_ASAP7_75t_SL");
        let pins = output
            .pins
            .iter()
            .map(|pin| {
                let edge = |edge: Edge| {
                    let factor = if raised && pin.name == "y" && edge == Edge::Rise { 1.015 } else { 1.0 };
                    pin.arrival.get(edge).map(|arrival| EdgeTiming {
                        arrival_ps: arrival.value,
                        slew_ps: factor * pin.slew.get(edge).value,
                    })
                };
                let required = |edge: Edge| pin.required.get(edge).map(|required| required.value);
                PinTiming {
                    name: pin.name.clone(),
                    rise: edge(Edge::Rise),
                    fall: edge(Edge::Fall),
                    load_ff: None,
                    required_ps: PerEdge { rise: required(Edge::Rise), fall: required(Edge::Fall) },
                }
            })
            .collect();
        let path = output.worst_path().map(|path| {
            let pins: Vec<(&str, Edge)> = path.pins.iter().map(|pin| (pin.name.as_str(), pin.edge)).collect();
            path_points(&pins)
        });
        Ok(Calculated { path, ..timed(pins) })
    }

    /// A context at tt for the given flavours, with the project's root and the build in `build`.
    fn root_context<'a>(
        config: &'a Config,
        plan: &'a crate::check::PlanSource<'a>,
        build: &Path,
        flavours: &[&str],
    ) -> CheckContext<'a> {
        CheckContext {
            flavours: flavours.iter().map(|flavour| flavour.to_string()).collect(),
            root: PathBuf::from(ROOT),
            ..crate::check::tests::context(config, plan, build)
        }
    }

    #[test]
    fn replayed_opensta_passes_and_a_raised_slew_fails() {
        let config = Config::load(None).unwrap();
        let folder = tempfile::tempdir().unwrap();
        let plan = |_: &str, _: &str| -> Result<Plan> { bail!("no plan in this test") };
        let context = root_context(&config, &plan, folder.path(), &["R", "SL"]);
        let (netlist, sdc) = conditional("majixp5_a");
        let cases = [OpenstaCase {
            name: "majixp5_a".to_string(),
            netlist,
            sdc,
            flavour_specific: false,
            liberty: CaseLiberty::Catalogue,
        }];
        let calculator = |design: &Design| replay(design, folder.path());
        assert!(!run(&context, &cases, &[], &calculator).unwrap());

        // R passes, SL fails on the raised slew, and the SL copy has SL cells
        let report = fs::read_to_string(report_path(folder.path())).unwrap();
        assert!(report.contains("| majixp5_a | R | tt | 6 |") && report.contains("| 0 | PASS |"), "{report}");
        assert!(report.contains("| majixp5_a | SL | tt | 6 |") && report.contains("| 1 | FAIL |"), "{report}");
        assert!(report.contains("past the bound: y rise slew"), "{report}");
        assert!(report.contains("kit warning, 10 times: Warning 1212"), "{report}");
        let copy = fs::read_to_string(folder.path().join("check/opensta/SL/majixp5_a.v")).unwrap();
        assert!(copy.contains("MAJIxp5_ASAP7_75t_SL gate"), "{copy}");
    }

    #[test]
    fn replayed_clocked_case_passes_and_another_path_fails() {
        let config = Config::load(None).unwrap();
        let folder = tempfile::tempdir().unwrap();
        let plan = |_: &str, _: &str| -> Result<Plan> { bail!("no plan in this test") };
        let context = root_context(&config, &plan, folder.path(), &["R", "L"]);
        let cases_folder = Path::new(ROOT).join("tests/cases/opensta");
        let cases = [OpenstaCase {
            name: "clocked".to_string(),
            netlist: cases_folder.join("clocked.v"),
            sdc: cases_folder.join("clocked.sdc"),
            flavour_specific: true,
            liberty: CaseLiberty::Netlist,
        }];

        // The calculator replays OpenSTA, path included: the case passes, timed in R only
        eprintln!("opensta check of the clocked case against a replay of OpenSTA");
        let calculator = |design: &Design| replay(design, folder.path());
        assert!(run(&context, &cases, &[], &calculator).unwrap());
        let report = fs::read_to_string(report_path(folder.path())).unwrap();
        assert!(report.contains("asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"), "{report}");
        assert!(report.contains("OpenSTA worst path first to second: 7 pins"), "{report}");
        assert!(
            report.contains("| clocked | R | tt | 18 |") && report.contains("| same, 7 pins | 0 | PASS |"),
            "{report}"
        );
        assert!(report.contains("L tt: 1 cases written for another flavour are timed there, not here"), "{report}");

        // The same values with the path through the NAND's B pin: another path
        eprintln!("opensta check of the clocked case with one path pin changed");
        let calculator = |design: &Design| -> Result<Calculated> {
            let mut calculated = replay(design, folder.path())?;
            let path = calculated.path.as_mut().expect("a path");
            path[4].pin = "gate/B".to_string();
            Ok(calculated)
        };
        assert!(!run(&context, &cases, &[], &calculator).unwrap());
        let report = fs::read_to_string(report_path(folder.path())).unwrap();
        assert!(report.contains("| another path | 1 | FAIL |"), "{report}");
        assert!(report.contains("pin 5 is gate/A fall in OpenSTA, gate/B fall in the calculator"), "{report}");
    }

    #[test]
    fn gcd_from_the_flow_passes_against_a_replay() {
        use crate::check::flow::{FLOW_FOLDER, read_case, synthesise};

        let config = Config::load(None).unwrap();
        let folder = tempfile::tempdir().unwrap();
        let plan = |_: &str, _: &str| -> Result<Plan> { bail!("no plan in this test") };
        let context = root_context(&config, &plan, folder.path(), &["R"]);
        eprintln!("synthesising gcd with the flow, about 10 s");
        let gcd = synthesise(&read_case(&Path::new(ROOT).join(FLOW_FOLDER).join("gcd.toml")).unwrap(), folder.path());
        let cases = [gcd.unwrap()];

        // Every pin, required time, slack and the worst path, as OpenSTA gives them
        eprintln!("opensta check of gcd against a replay of OpenSTA");
        let calculator = |design: &Design| replay(design, folder.path());
        assert!(run(&context, &cases, &[], &calculator).unwrap());
        let report = fs::read_to_string(report_path(folder.path())).unwrap();
        assert!(report.contains("asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"), "{report}");
        assert!(report.contains("OpenSTA worst path dpath.a_reg.out[0]$_DFFE_PP_ to resp_msg[15]: 55 pins"), "{report}");
        assert!(report.contains("| gcd | R | tt | 1067 |") && report.contains("| same, 55 pins | 0 | PASS |"), "{report}");
    }

    #[test]
    fn left_out_rows_pass_only_when_listed() {
        let case = LeftOutCase {
            name: "chain08_heavy_buffer".to_string(),
            action: "timed",
            flavour: "L".to_string(),
            corner: "tt".to_string(),
            library: PathBuf::from("build/lib/ucslew_L_tt.lib"),
            cells: vec!["BUFx8_ASAP7_75t_L".to_string()],
        };
        let listed = crate::check::left_out::judge(&case, "ucslew:liberty:BUFx8_*/tt/present  off\n", "pending");
        let unlisted = crate::check::left_out::judge(&case, "ucslew:liberty:BUFx8_*/ss/present  off\n", "pending");
        let garbled = crate::check::left_out::judge(&case, "ucslew:liberty:BUFx8_*/tt/present\n", "pending");
        let mut log = Log::default();
        let rows = [
            report_left_out(&case, listed, &mut log),
            report_left_out(&case, unlisted, &mut log),
            report_left_out(&case, garbled, &mut log),
        ];
        assert_eq!(rows[0].row, "| chain08_heavy_buffer | L | tt | - | - | - | - | - | - | 0 | not timed, listed |");
        assert!(rows[0].passed && rows[0].cannot_run.is_none());
        assert_eq!(rows[1].row, "| chain08_heavy_buffer | L | tt | - | - | - | - | - | - | 1 | FAIL |");
        assert!(!rows[1].passed && rows[1].cannot_run.is_none());
        assert_eq!(rows[2].row, "| chain08_heavy_buffer | L | tt | - | - | - | - | - | - | - | cannot run |");
        assert!(
            log.printed.contains(
                &"chain08_heavy_buffer L tt: not timed, cell BUFx8_ASAP7_75t_L is left out of build/lib/ucslew_L_tt.lib"
                    .to_string()
            ),
            "{:?}",
            log.printed
        );
        assert!(finish(&rows[..1], &mut log).unwrap());
        assert!(!finish(&rows[..2], &mut log).unwrap());
        let error = finish(&rows, &mut log).unwrap_err().to_string();
        assert!(error.contains("gives no reason"), "{error}");

        // A left-out case for a set that is not selected cannot run
        let config = Config::load(None).unwrap();
        let plan = |_: &str, _: &str| -> Result<Plan> { bail!("no plan in this test") };
        let context = CheckContext {
            config: &config,
            flavours: vec!["R".to_string()],
            corners: vec!["tt".to_string()],
            cells: None,
            build: PathBuf::from("/nonexistent/nokit"),
            workers: 1,
            root: PathBuf::from(ROOT),
            plan: &plan,
        };
        let calculator = |_: &Design| -> Result<Calculated> { bail!("no calculator in this test") };
        let error = opensta(&context, &[], &[case], &calculator, &mut log).unwrap_err().to_string();
        assert!(error.contains("left-out case chain08_heavy_buffer is for L tt, which is not selected"), "{error}");
    }
}
