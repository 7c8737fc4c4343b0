// SDC constraint reader
//
// Reads SDC as OpenSTA 3.1.0 reads it, as Tcl. The system tclsh evaluates the
// file under the prelude sdc.tcl beside this file, which turns each call of an
// SDC command into a record of its evaluated arguments, with ports, pins and
// clocks resolved against the netlist; this module gives the records
// OpenSTA's meaning. The commands are current_design, set_units,
// create_clock, set_input_delay, set_output_delay, set_input_transition,
// set_driving_cell, set_load and set_case_analysis. Each accepted form was
// run through OpenSTA 3.1.0's read_sdc and write_sdc on small netlists of the
// kit's INVx1, NAND2xp33 and DFFHQNx1 and means the same there.
//
// Forms that OpenSTA refuses, or takes with another meaning or none, are
// errors here: any other command, an option outside the subset or shortened,
// -min with -max, a negative transition or load, a transition, input delay or
// driving cell on an output port, a load or output delay on an input port, a
// delay relative to a clock on the clock's own port, a port whose input delays
// leave an edge without a max arrival, an output delay without a clock,
// current_design of another module, set_units other than ps and fF, a second
// clock of a name or on a port, a clock on an instance pin, and numbers that
// are not decimal (OpenSTA reads 0x10 as 16). A pattern that matches no port
// is an error, where OpenSTA warns and goes on.

use std::collections::BTreeMap;
use std::ffi::OsString;
use std::fs::{self, File};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicU64, Ordering};

use anyhow::{Context, Result, bail};

use super::verilog::{Netlist, Port, opensta_name};
use crate::edge::{Edge, PerEdge};
use crate::liberty::library::parse_number;

/// The Tcl shell that evaluates SDC, looked up on PATH unless the variable
/// [`TCL_VARIABLE`] names another.
pub const TCL_PROGRAM: &str = "tclsh";

/// The environment variable that gives the Tcl shell's path.
pub const TCL_VARIABLE: &str = "UCSLEW_TCLSH";

/// The prelude that defines the SDC commands in Tcl.
const PRELUDE: &str = include_str!("sdc.tcl");

/// Port constraints in the library's units (ps and fF for the ASAP7 kit).
/// Every input port (inputs and inouts) has a transition and a delay, every
/// output port (outputs and inouts) a load; a port that no command names gets 0.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Constraints {
    /// Per input port, max.
    pub input_transition: BTreeMap<String, PerEdge<f64>>,
    /// Per input port, max, the value as given: the largest over the port's
    /// delays, clocked or not.
    pub input_delay: BTreeMap<String, PerEdge<f64>>,
    /// Per output port, fF.
    pub load: BTreeMap<String, f64>,
    /// Per input port, min.
    pub input_transition_min: BTreeMap<String, PerEdge<f64>>,
    /// Per input port, min: the least over the port's delays. `None` where
    /// OpenSTA has no min arrival: a port whose delays were all given with -max.
    pub input_delay_min: BTreeMap<String, PerEdge<Option<f64>>>,
    /// Per input port that lacks one, the edges with no max transition set.
    pub unset_transition: BTreeMap<String, Vec<Edge>>,
    /// The module that current_design names.
    pub design: Option<String>,
    /// Clocks in the order created.
    pub clocks: Vec<Clock>,
    /// Clocked set_input_delay per input port that has one.
    pub input_delays: BTreeMap<String, Vec<ClockedDelay>>,
    /// set_output_delay per output port that has one.
    pub output_delays: BTreeMap<String, Vec<ClockedDelay>>,
    /// set_driving_cell per input port that has one.
    pub driving_cells: BTreeMap<String, DrivingCell>,
    /// set_case_analysis per port, or instance pin as `inst/PIN`; true for 1.
    pub case_analysis: BTreeMap<String, bool>,
}

/// An ideal clock from create_clock, in ps.
#[derive(Debug, Clone, PartialEq)]
pub struct Clock {
    pub name: String,
    pub period_ps: f64,
    /// Rise and fall edge times.
    pub waveform_ps: (f64, f64),
    /// Source ports; none for a virtual clock.
    pub ports: Vec<String>,
    pub line: usize,
}

/// A port delay relative to a clock edge; per data edge, max and min.
#[derive(Debug, Clone, PartialEq)]
pub struct ClockedDelay {
    pub clock: String,
    /// Relative to the clock's falling edge (-clock_fall).
    pub clock_fall: bool,
    pub max_ps: PerEdge<Option<f64>>,
    pub min_ps: PerEdge<Option<f64>>,
    /// The last line that set it.
    pub line: usize,
}

/// set_driving_cell of an input port.
#[derive(Debug, Clone, PartialEq)]
pub struct DrivingCell {
    pub cell: String,
    /// The output pin (-pin), as given.
    pub pin: Option<String>,
    /// The input pin (-from_pin), as given.
    pub from_pin: Option<String>,
    /// The slew at the cell's input; 0 where not given, as in OpenSTA.
    pub transition_ps: PerEdge<f64>,
    pub line: usize,
}

impl Constraints {
    /// The note that input slews the SDC leaves unset are 0 ps, naming the
    /// ports (and the edge where one is set); `None` when every input port
    /// has both. A port with a driving cell takes its slew from the cell.
    pub fn transition_note(&self) -> Option<String> {
        let unset: Vec<(&String, &Vec<Edge>)> =
            self.unset_transition.iter().filter(|(name, _)| !self.driving_cells.contains_key(*name)).collect();
        if unset.is_empty() {
            return None;
        }
        let every = unset.len() == self.input_transition.len()
            && unset.iter().all(|(_, edges)| edges.len() == Edge::BOTH.len());
        let ports = if every {
            "every input port".to_string()
        } else {
            let named: Vec<String> = unset
                .iter()
                .map(|(name, edges)| match edges.as_slice() {
                    [edge] => format!("{name} ({edge})"),
                    _ => name.to_string(),
                })
                .collect();
            named.join(", ")
        };
        Some(format!(
            "note: input slews are 0 ps, as OpenSTA then assumes, where the SDC sets no input transition: {ports}"
        ))
    }
}

/// Reads an SDC file for a netlist.
pub fn read_sdc(path: &Path, netlist: &Netlist) -> Result<Constraints> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read SDC file {}", path.display()))?;
    parse_sdc(&text, &path.display().to_string(), netlist)
}

/// Reads SDC text for a netlist; `origin` names the file in messages.
pub fn parse_sdc(text: &str, origin: &str, netlist: &Netlist) -> Result<Constraints> {
    read_with(&tcl_program(std::env::var_os(TCL_VARIABLE)), text, origin, netlist)
}

/// The Tcl shell: the variable's value where set, else `tclsh` on PATH.
fn tcl_program(setting: Option<OsString>) -> PathBuf {
    setting.filter(|value| !value.is_empty()).map(PathBuf::from).unwrap_or_else(|| PathBuf::from(TCL_PROGRAM))
}

/// Evaluates SDC text with a given Tcl shell and gives it its meaning.
fn read_with(program: &Path, text: &str, origin: &str, netlist: &Netlist) -> Result<Constraints> {
    // Refuse a byte order mark, which Tcl takes into the first command's name
    if text.starts_with('\u{feff}') {
        bail!("{origin}:1: the file begins with a byte order mark, which OpenSTA reads as part of the first command");
    }
    let records = evaluate(program, text, origin, netlist)?;
    let records = parse_records(&records).with_context(|| format!("{origin}: garbled record from the SDC prelude"))?;

    // Apply the calls made before any failure, which may fail first
    let mut settings = Settings::new(origin, netlist);
    for call in &records.calls {
        settings.run(call)?;
    }
    match records.ending {
        Ending::End => settings.finish(),
        Ending::Error { line, message } => bail!("{origin}:{line}: {message}"),
        Ending::Missing => bail!(
            "{origin}: tclsh stopped before the end of the SDC without an error, as on an exit command; its last call was on line {}",
            records.calls.last().map_or("-".to_string(), |call| call.line.to_string())
        ),
    }
}

// Evaluation

/// A folder of its own under the system's temporary folder, removed when
/// dropped unless kept for a log that a message names.
struct Scratch {
    path: PathBuf,
    keep: bool,
}

impl Scratch {
    fn new() -> Result<Scratch> {
        static SERIAL: AtomicU64 = AtomicU64::new(0);
        let path = std::env::temp_dir().join(format!(
            "ucslew-sdc-{}-{}",
            std::process::id(),
            SERIAL.fetch_add(1, Ordering::Relaxed)
        ));
        // Clear what a process of the same id left behind
        let _ = fs::remove_dir_all(&path);
        fs::create_dir(&path).with_context(|| format!("cannot create {}", path.display()))?;
        Ok(Scratch { path, keep: false })
    }

    /// Writes a file into the folder and gives its path.
    fn write(&self, name: &str, text: &str) -> Result<PathBuf> {
        let path = self.path.join(name);
        fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
        Ok(path)
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        if !self.keep {
            let _ = fs::remove_dir_all(&self.path);
        }
    }
}

/// Runs the prelude on the SDC text under the hang guard and gives the records.
fn evaluate(program: &Path, text: &str, origin: &str, netlist: &Netlist) -> Result<String> {
    let mut scratch = Scratch::new()?;
    let prelude = scratch.write("sdc.tcl", PRELUDE)?;
    let design = scratch.write("design.txt", &design_text(netlist)?)?;
    let sdc = scratch.write("constraints.sdc", text)?;
    let records = scratch.path.join("records.txt");
    let log = scratch.path.join("tclsh.log");

    // Run tclsh with its output in the log
    let file = File::create(&log).with_context(|| format!("cannot write {}", log.display()))?;
    let mut command = Command::new(program);
    command
        .arg(&prelude)
        .arg(&design)
        .arg(&sdc)
        .arg(&records)
        .stdin(Stdio::null())
        .stdout(file.try_clone().with_context(|| format!("cannot write {}", log.display()))?)
        .stderr(file);
    let ended = match crate::guard::run(&mut command, "tclsh", &log, crate::guard::period()) {
        Ok(ended) => ended,
        Err(error) => {
            // Keep the log that the hang guard's message names; a start failure has none
            scratch.keep = !error.root_cause().is::<std::io::Error>();
            return Err(
                error.context(format!("{origin}: cannot evaluate the SDC (tclsh from ${TCL_VARIABLE} or PATH)"))
            );
        }
    };
    let printed = fs::read_to_string(&log).with_context(|| format!("cannot read {}", log.display()))?;
    if !ended.status.success() {
        let last: Vec<&str> = printed.lines().rev().take(5).collect::<Vec<_>>().into_iter().rev().collect();
        bail!(
            "{origin}: {} ended with {} while evaluating the SDC; its last lines:\n{}",
            program.display(),
            ended.status,
            last.join("\n")
        );
    }

    // Pass on what the SDC printed
    if !printed.is_empty() {
        eprint!("{printed}");
    }
    fs::read_to_string(&records).with_context(|| format!("{origin}: tclsh wrote no records ({})", records.display()))
}

/// The netlist as the prelude reads it: the module, each port bit, each
/// instance pin. Pins come last, since the prelude reads them only when a
/// pattern needs them.
fn design_text(netlist: &Netlist) -> Result<String> {
    let mut text = String::new();
    // Add a line of fields; names never hold blanks, so refuse one that would split a line
    let mut line = |fields: &[&str]| -> Result<()> {
        if let Some(field) = fields.iter().find(|field| field.contains(['\t', '\n', '\r'])) {
            bail!("{}: the name {field:?} holds a tab or line break", netlist.origin);
        }
        for (index, field) in fields.iter().enumerate() {
            if index > 0 {
                text.push('\t');
            }
            text.push_str(field);
        }
        text.push('\n');
        Ok(())
    };
    line(&["module", &netlist.module])?;

    // Give each name as ucslew prints it and as OpenSTA matches it
    for port in &netlist.ports {
        let held = opensta_name(&port.name);
        match &port.bus {
            Some(bit) => {
                line(&["port", &port.name, port.direction.name(), &held, &opensta_name(&bit.bus), &bit.index.to_string()])?
            }
            None => line(&["port", &port.name, port.direction.name(), &held])?,
        }
    }
    for instance in &netlist.instances {
        let held = opensta_name(&instance.name);
        for (pin, _) in &instance.connections {
            line(&["pin", &instance.name, pin, &held])?;
        }
    }
    Ok(text)
}

// Records

/// A word of a recorded argument: text as given, or an object the prelude resolved.
#[derive(Debug, Clone, PartialEq)]
enum Item {
    Text(String),
    Port(String),
    /// An instance pin, `inst/PIN`.
    Pin(String),
    Clock(String),
}

impl Item {
    fn describe(&self) -> String {
        match self {
            Item::Text(text) => format!("\"{text}\""),
            Item::Port(name) => format!("port {name}"),
            Item::Pin(name) => format!("pin {name}"),
            Item::Clock(name) => format!("clock {name}"),
        }
    }
}

/// One call of an SDC command, as the prelude records it.
#[derive(Debug, Clone, PartialEq)]
struct Call {
    line: usize,
    command: String,
    flags: Vec<String>,
    /// Options with their values.
    keys: Vec<(String, Vec<Item>)>,
    /// Positional arguments.
    arguments: Vec<Vec<Item>>,
}

/// How the prelude's records end.
#[derive(Debug, Clone, PartialEq)]
enum Ending {
    /// The SDC was read to its end.
    End,
    /// The SDC failed on a line.
    Error { line: usize, message: String },
    /// Neither: tclsh stopped early.
    Missing,
}

#[derive(Debug, Clone, PartialEq)]
struct Records {
    calls: Vec<Call>,
    ending: Ending,
}

/// Reads the prelude's records (their form is in sdc.tcl).
fn parse_records(text: &str) -> Result<Records> {
    let mut calls: Vec<Call> = Vec::new();
    let mut ending = Ending::Missing;
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        if ending != Ending::Missing {
            bail!("record {number} follows the last record");
        }
        let fields = line.split('\t').map(unescape).collect::<Option<Vec<String>>>();
        let Some(fields) = fields else { bail!("record {number} holds a bad escape: {line:?}") };
        let garbled = || anyhow::anyhow!("record {number} is garbled: {line:?}");
        let fields: Vec<&str> = fields.iter().map(String::as_str).collect();
        match fields.as_slice() {
            ["call", line, command] => {
                let line = line.parse().map_err(|_| garbled())?;
                calls.push(Call {
                    line,
                    command: command.to_string(),
                    flags: Vec::new(),
                    keys: Vec::new(),
                    arguments: Vec::new(),
                });
            }
            ["flag", name] => calls.last_mut().ok_or_else(garbled)?.flags.push(name.to_string()),
            ["key", name, items @ ..] => {
                let items = parse_items(items).ok_or_else(garbled)?;
                calls.last_mut().ok_or_else(garbled)?.keys.push((name.to_string(), items));
            }
            ["argument", items @ ..] => {
                let items = parse_items(items).ok_or_else(garbled)?;
                calls.last_mut().ok_or_else(garbled)?.arguments.push(items);
            }
            ["end", count] => {
                if count.parse::<usize>().map_err(|_| garbled())? != calls.len() {
                    bail!("record {number} counts {count} calls, but {} were recorded", calls.len());
                }
                ending = Ending::End;
            }
            ["error", line, message] => {
                ending = Ending::Error { line: line.parse().map_err(|_| garbled())?, message: message.to_string() };
            }
            _ => return Err(garbled()),
        }
    }
    Ok(Records { calls, ending })
}

/// Items from fields taken in pairs of kind and text.
fn parse_items(fields: &[&str]) -> Option<Vec<Item>> {
    if !fields.len().is_multiple_of(2) {
        return None;
    }
    fields
        .chunks(2)
        .map(|pair| {
            let text = pair[1].to_string();
            match pair[0] {
                "text" => Some(Item::Text(text)),
                "port" => Some(Item::Port(text)),
                "pin" => Some(Item::Pin(text)),
                "clock" => Some(Item::Clock(text)),
                _ => None,
            }
        })
        .collect()
}

/// Undoes the prelude's escapes of backslash, tab, carriage return and newline.
fn unescape(field: &str) -> Option<String> {
    let mut text = String::with_capacity(field.len());
    let mut characters = field.chars();
    while let Some(character) = characters.next() {
        if character != '\\' {
            text.push(character);
            continue;
        }
        text.push(match characters.next()? {
            '\\' => '\\',
            't' => '\t',
            'r' => '\r',
            'n' => '\n',
            _ => return None,
        });
    }
    Some(text)
}

impl Call {
    fn flag(&self, name: &str) -> bool {
        self.flags.iter().any(|flag| flag == name)
    }

    fn key(&self, name: &str) -> Option<&[Item]> {
        self.keys.iter().find(|(key, _)| key == name).map(|(_, items)| items.as_slice())
    }
}

// Commands

/// A value per analysis, set or not.
#[derive(Debug, Clone, Copy, Default)]
struct Slot {
    max: Option<f64>,
    min: Option<f64>,
}

/// The delays of a port relative to one clock edge, or to none.
#[derive(Debug, Clone)]
struct PortDelay {
    /// Clock and -clock_fall.
    clock: Option<(String, bool)>,
    values: PerEdge<Slot>,
    line: usize,
}

struct Settings<'a> {
    origin: &'a str,
    netlist: &'a Netlist,
    design: Option<String>,
    transitions: BTreeMap<String, PerEdge<Slot>>,
    input_delays: BTreeMap<String, Vec<PortDelay>>,
    output_delays: BTreeMap<String, Vec<PortDelay>>,
    loads: BTreeMap<String, f64>,
    clocks: Vec<Clock>,
    driving_cells: BTreeMap<String, DrivingCell>,
    case_analysis: BTreeMap<String, bool>,
}

/// Edge and analysis options a command takes.
#[derive(Default)]
struct Options {
    rise: bool,
    fall: bool,
    max: bool,
    min: bool,
}

impl Options {
    fn of(call: &Call) -> Options {
        Options { rise: call.flag("-rise"), fall: call.flag("-fall"), max: call.flag("-max"), min: call.flag("-min") }
    }

    fn edges(&self) -> Vec<Edge> {
        match (self.rise, self.fall) {
            (true, false) => vec![Edge::Rise],
            (false, true) => vec![Edge::Fall],
            _ => Edge::BOTH.to_vec(),
        }
    }

    /// Sets the value in the slots the options name.
    fn apply(&self, setting: &mut PerEdge<Slot>, value: f64) {
        self.update(setting, |_| value, |_| value);
    }

    /// Merges the value into the slots the options name, as OpenSTA's
    /// -add_delay does: the greater max and the lesser min.
    fn merge(&self, setting: &mut PerEdge<Slot>, value: f64) {
        self.update(
            setting,
            |old| old.map_or(value, |old| old.max(value)),
            |old| old.map_or(value, |old| old.min(value)),
        );
    }

    fn update(&self, setting: &mut PerEdge<Slot>, max: impl Fn(Option<f64>) -> f64, min: impl Fn(Option<f64>) -> f64) {
        for edge in self.edges() {
            let mut slot = setting.get(edge);
            if !self.min {
                slot.max = Some(max(slot.max));
            }
            if !self.max {
                slot.min = Some(min(slot.min));
            }
            setting.set(edge, slot);
        }
    }
}

impl<'a> Settings<'a> {
    fn new(origin: &'a str, netlist: &'a Netlist) -> Settings<'a> {
        Settings {
            origin,
            netlist,
            design: None,
            transitions: BTreeMap::new(),
            input_delays: BTreeMap::new(),
            output_delays: BTreeMap::new(),
            loads: BTreeMap::new(),
            clocks: Vec::new(),
            driving_cells: BTreeMap::new(),
            case_analysis: BTreeMap::new(),
        }
    }

    fn fail<T>(&self, line: usize, message: impl std::fmt::Display) -> Result<T> {
        bail!("{}:{line}: {message}", self.origin)
    }

    fn run(&mut self, call: &Call) -> Result<()> {
        match call.command.as_str() {
            "current_design" => self.current_design(call),
            "set_units" => self.set_units(call),
            "create_clock" => self.create_clock(call),
            "set_input_delay" | "set_output_delay" => self.port_delay(call),
            "set_input_transition" | "set_load" => self.port_value(call),
            "set_driving_cell" => self.driving_cell(call),
            "set_case_analysis" => self.case_analysis(call),
            other => {
                self.fail(call.line, format!("the SDC prelude recorded a call of {other}, which the reader lacks"))
            }
        }
    }

    /// The positional arguments, refusing another count.
    fn arguments<'c>(&self, call: &'c Call, wanted: &[usize], what: &str) -> Result<&'c [Vec<Item>]> {
        let count = call.arguments.len();
        if !wanted.contains(&count) {
            return self.fail(
                call.line,
                format!("{} takes {what}, found {count} argument{}", call.command, if count == 1 { "" } else { "s" }),
            );
        }
        Ok(&call.arguments)
    }

    /// The one word of a value.
    fn text<'c>(&self, call: &Call, items: &'c [Item], what: &str) -> Result<&'c str> {
        match items {
            [Item::Text(text)] => Ok(text),
            _ => {
                let words: Vec<String> = items.iter().map(Item::describe).collect();
                self.fail(call.line, format!("{what} must be one word, found {}", words.join(" ")))
            }
        }
    }

    /// A decimal number.
    fn number(&self, call: &Call, items: &[Item], what: &str) -> Result<f64> {
        parse_number(self.text(call, items, what)?, self.origin, call.line, what)
    }

    /// A number that may not be negative.
    fn size(&self, call: &Call, items: &[Item], what: &str) -> Result<f64> {
        let value = self.number(call, items, what)?;
        if value < 0.0 {
            return self.fail(call.line, format!("{what} {value} is negative"));
        }
        Ok(value)
    }

    /// The netlist ports that a resolved object list names; pins are refused.
    fn ports(&self, call: &Call, items: &[Item]) -> Result<Vec<&'a Port>> {
        let mut ports = Vec::new();
        for item in items {
            let found = match item {
                Item::Port(name) => self.netlist.port(name),
                _ => None,
            };
            match (found, item) {
                (Some(port), _) => ports.push(port),
                (None, Item::Pin(name)) => {
                    return self.fail(
                        call.line,
                        format!("{} names instance pin {name}; ucslew takes ports here", call.command),
                    );
                }
                (None, other) => {
                    return self.fail(
                        call.line,
                        format!(
                            "{} names {}, which is no port of module {}",
                            call.command,
                            other.describe(),
                            self.netlist.module
                        ),
                    );
                }
            }
        }
        if ports.is_empty() {
            return self.fail(call.line, format!("{} names no port", call.command));
        }
        Ok(ports)
    }

    fn current_design(&mut self, call: &Call) -> Result<()> {
        let [name] = self.arguments(call, &[1], "the design's name")? else { unreachable!("one argument") };
        let name = self.text(call, name, "current_design")?;
        if name != self.netlist.module {
            return self.fail(
                call.line,
                format!(
                    "current_design {name}: the netlist's module is {}, and OpenSTA ignores another",
                    self.netlist.module
                ),
            );
        }
        self.design = Some(name.to_string());
        Ok(())
    }

    /// Checks units as OpenSTA's set_units does, against ps and fF.
    fn set_units(&mut self, call: &Call) -> Result<()> {
        self.arguments(call, &[0], "no arguments")?;
        for (option, quantity, suffix, scale, unit) in
            [("-time", "time", 's', 1e-12, "ps"), ("-capacitance", "capacitance", 'f', 1e-15, "fF")]
        {
            let Some(items) = call.key(option) else { continue };
            let text = self.text(call, items, &format!("set_units {option}"))?;
            match unit_scale(text, suffix) {
                None => {
                    return self.fail(
                        call.line,
                        format!("set_units {option} {text} is not a {quantity} unit that OpenSTA reads"),
                    );
                }
                Some(given) if ((given / scale) - 1.0).abs() > 1e-9 => {
                    return self.fail(
                        call.line,
                        format!("set_units {option} {text} does not match the library's {quantity} unit, {unit}, which the calculator reads SDC values in"),
                    );
                }
                Some(_) => {}
            }
        }
        Ok(())
    }

    fn create_clock(&mut self, call: &Call) -> Result<()> {
        let line = call.line;
        let arguments = self.arguments(call, &[0, 1], "at most one list of source ports")?;
        let ports = match arguments {
            [] => Vec::new(),
            [items] => {
                if let Some(Item::Pin(name)) = items.iter().find(|item| matches!(item, Item::Pin(_))) {
                    return self
                        .fail(line, format!("create_clock names instance pin {name}; ucslew takes clocks on ports"));
                }
                self.ports(call, items)?
            }
            _ => unreachable!("at most one argument"),
        };
        if let Some(port) = ports.iter().find(|port| !port.direction.is_input()) {
            return self.fail(
                line,
                format!("create_clock names output port {}; ucslew takes clocks on input ports", port.name),
            );
        }

        // Name it by -name or by its first port
        let name = match call.key("-name") {
            Some(items) => self.text(call, items, "create_clock -name")?.to_string(),
            None => match ports.first() {
                Some(port) => port.name.clone(),
                None => return self.fail(line, "create_clock is given neither -name nor a port"),
            },
        };
        let Some(period) = call.key("-period") else { return self.fail(line, "create_clock is given no -period") };
        let period = self.number(call, period, "create_clock -period")?;
        if period <= 0.0 {
            return self.fail(line, format!("create_clock -period {period} is not above 0"));
        }

        // Take the two edges, rising then falling
        let waveform = match call.key("-waveform") {
            None => (0.0, period / 2.0),
            Some(items) => {
                let [rise, fall] = items else {
                    return self.fail(
                        line,
                        format!("create_clock -waveform has {} edges; ucslew takes one rise and one fall", items.len()),
                    );
                };
                let rise = self.number(call, std::slice::from_ref(rise), "create_clock -waveform edge")?;
                let fall = self.number(call, std::slice::from_ref(fall), "create_clock -waveform edge")?;
                if fall < rise {
                    return self.fail(
                        line,
                        format!(
                            "create_clock -waveform {{{rise} {fall}}} falls before it rises, which OpenSTA refuses"
                        ),
                    );
                }
                if rise.max(fall) > 2.0 * period {
                    return self.fail(
                        line,
                        format!(
                            "create_clock -waveform {{{rise} {fall}}} reaches past two periods, which OpenSTA refuses"
                        ),
                    );
                }
                (rise, fall)
            }
        };

        // Refuse a second clock of a name or on a port, which OpenSTA takes as a redefinition
        if let Some(clock) = self.clocks.iter().find(|clock| clock.name == name) {
            return self.fail(
                line,
                format!("clock {name} is already created on line {}; ucslew takes each clock once", clock.line),
            );
        }
        for port in &ports {
            if let Some(clock) = self.clocks.iter().find(|clock| clock.ports.contains(&port.name)) {
                return self.fail(
                    line,
                    format!(
                        "port {} is already the source of clock {} (line {}); ucslew takes one clock a port",
                        port.name, clock.name, clock.line
                    ),
                );
            }
        }
        let ports = ports.iter().map(|port| port.name.clone()).collect();
        self.clocks.push(Clock { name, period_ps: period, waveform_ps: waveform, ports, line });
        Ok(())
    }

    /// set_input_delay and set_output_delay. Without -add_delay a delay
    /// replaces the port's delays relative to other clock edges and sets the
    /// named slots of its own; with it, it merges into its own.
    fn port_delay(&mut self, call: &Call) -> Result<()> {
        let line = call.line;
        let command = call.command.as_str();
        let input = command == "set_input_delay";
        let options = Options::of(call);
        if options.max && options.min {
            return self.fail(
                line,
                format!("{command} is given both -min and -max, which OpenSTA refuses; give two commands"),
            );
        }
        let clock = match call.key("-clock") {
            None => None,
            Some([Item::Clock(name)]) => match self.clocks.iter().find(|clock| &clock.name == name) {
                Some(clock) => Some(clock),
                None => return self.fail(line, format!("{command} -clock {name}: no such clock")),
            },
            Some(items) => {
                let words: Vec<String> = items.iter().map(Item::describe).collect();
                return self.fail(line, format!("{command} -clock takes one clock, found {}", words.join(" ")));
            }
        };
        let clock_fall = call.flag("-clock_fall");
        if clock_fall && clock.is_none() {
            return self.fail(line, format!("{command} -clock_fall is given without -clock"));
        }
        if clock.is_none() && !input {
            return self
                .fail(line, "set_output_delay is given no -clock; ucslew takes output delays relative to a clock");
        }
        let [value, objects] = self.arguments(call, &[2], "a value and one object list")? else {
            unreachable!("two arguments")
        };
        let value = self.number(call, value, &format!("{command} value"))?;

        // Check every port before setting any
        let ports = self.ports(call, objects)?;
        for port in &ports {
            let name = &port.name;
            if input && !port.direction.is_input() {
                return self.fail(line, format!("set_input_delay names output port {name}, which OpenSTA ignores"));
            }
            if !input && !port.direction.is_output() {
                return self.fail(line, format!("set_output_delay names input port {name}, which OpenSTA ignores"));
            }
            if let Some(clock) = clock.filter(|clock| clock.ports.contains(name)) {
                return self.fail(
                    line,
                    format!(
                        "{command} -clock {} names port {name}, the clock's own source, which OpenSTA ignores",
                        clock.name
                    ),
                );
            }
        }
        let key = clock.map(|clock| (clock.name.clone(), clock_fall));
        let add = call.flag("-add_delay");
        let delays = if input { &mut self.input_delays } else { &mut self.output_delays };
        for port in ports {
            let list = delays.entry(port.name.clone()).or_default();
            if !add {
                list.retain(|delay| delay.clock == key);
            }
            let index = match list.iter().position(|delay| delay.clock == key) {
                Some(index) => index,
                None => {
                    list.push(PortDelay { clock: key.clone(), values: PerEdge::default(), line });
                    list.len() - 1
                }
            };
            let delay = &mut list[index];
            if add {
                options.merge(&mut delay.values, value);
            } else {
                options.apply(&mut delay.values, value);
            }
            delay.line = line;
        }
        Ok(())
    }

    /// set_input_transition and set_load.
    fn port_value(&mut self, call: &Call) -> Result<()> {
        let line = call.line;
        let command = call.command.as_str();
        let options = Options::of(call);
        if options.max && options.min {
            return self.fail(
                line,
                format!("{command} is given both -min and -max, which OpenSTA refuses; give two commands"),
            );
        }
        let [value, objects] = self.arguments(call, &[2], "a value and one object list")? else {
            unreachable!("two arguments")
        };
        let value = self.size(call, value, &format!("{command} value"))?;

        // Apply it to every port named
        for port in self.ports(call, objects)? {
            let name = port.name.clone();
            match command {
                "set_load" if port.direction.is_output() => {
                    self.loads.insert(name, value);
                }
                "set_load" => {
                    return self.fail(
                        line,
                        format!("set_load names input port {name}; the calculator loads output ports only"),
                    );
                }
                _ if !port.direction.is_input() => {
                    return self.fail(line, format!("{command} names output port {name}, which OpenSTA ignores"));
                }
                _ => options.apply(self.transitions.entry(name).or_default(), value),
            }
        }
        Ok(())
    }

    fn driving_cell(&mut self, call: &Call) -> Result<()> {
        let line = call.line;
        let [objects] = self.arguments(call, &[1], "one object list")? else { unreachable!("one argument") };
        let Some(cell) = call.key("-lib_cell") else {
            return self.fail(line, "set_driving_cell is given no -lib_cell");
        };
        let cell = self.text(call, cell, "set_driving_cell -lib_cell")?.to_string();
        let mut pins = [None, None];
        for (slot, option) in pins.iter_mut().zip(["-pin", "-from_pin"]) {
            if let Some(items) = call.key(option) {
                *slot = Some(self.text(call, items, &format!("set_driving_cell {option}"))?.to_string());
            }
        }
        let [pin, from_pin] = pins;
        let mut transition_ps = PerEdge { rise: 0.0, fall: 0.0 };
        for edge in Edge::BOTH {
            let option = format!("-input_transition_{edge}");
            if let Some(items) = call.key(&option) {
                transition_ps.set(edge, self.size(call, items, &format!("set_driving_cell {option}"))?);
            }
        }

        // A later setting replaces an earlier one
        for port in self.ports(call, objects)? {
            if !port.direction.is_input() {
                return self.fail(
                    line,
                    format!("set_driving_cell names output port {}; a driving cell drives input ports", port.name),
                );
            }
            let driving_cell =
                DrivingCell { cell: cell.clone(), pin: pin.clone(), from_pin: from_pin.clone(), transition_ps, line };
            self.driving_cells.insert(port.name.clone(), driving_cell);
        }
        Ok(())
    }

    fn case_analysis(&mut self, call: &Call) -> Result<()> {
        let line = call.line;
        let [value, objects] = self.arguments(call, &[2], "a value and one object list")? else {
            unreachable!("two arguments")
        };
        let value = match self.text(call, value, "set_case_analysis value")? {
            "0" | "zero" => false,
            "1" | "one" => true,
            other => {
                return self
                    .fail(line, format!("set_case_analysis {other}: ucslew takes the constants 0, 1, zero and one"));
            }
        };
        if objects.is_empty() {
            return self.fail(line, "set_case_analysis names no port or pin");
        }
        for item in objects {
            let name = match item {
                Item::Port(name) if self.netlist.port(name).is_some() => name,
                Item::Pin(name) => name,
                other => {
                    return self
                        .fail(line, format!("set_case_analysis names {}, which is no port or pin", other.describe()));
                }
            };
            self.case_analysis.insert(name.clone(), value);
        }
        Ok(())
    }

    /// Fills in every port, refusing input delays that leave an edge without a max arrival.
    fn finish(self) -> Result<Constraints> {
        let mut constraints = Constraints::default();
        let netlist = self.netlist;
        for port in &netlist.ports {
            let name = &port.name;
            if port.direction.is_output() {
                constraints.load.insert(name.clone(), self.loads.get(name).copied().unwrap_or(0.0));
            }
            if !port.direction.is_input() {
                continue;
            }

            // Unset transitions are 0, as in OpenSTA
            let transition = self.transitions.get(name).copied().unwrap_or_default();
            let value = |edge: Edge, max: bool| {
                let slot = transition.get(edge);
                if max { slot.max } else { slot.min }.unwrap_or(0.0)
            };
            constraints.input_transition.insert(name.clone(), per_edge(|edge| value(edge, true)));
            constraints.input_transition_min.insert(name.clone(), per_edge(|edge| value(edge, false)));
            let unset: Vec<Edge> = Edge::BOTH.into_iter().filter(|edge| transition.get(*edge).max.is_none()).collect();
            if !unset.is_empty() {
                constraints.unset_transition.insert(name.clone(), unset);
            }

            // A port with no delay arrives at 0; one with some delays only where they are given
            let (maximum, minimum) = match self.input_delays.get(name).filter(|delays| !delays.is_empty()) {
                None => (PerEdge { rise: 0.0, fall: 0.0 }, PerEdge { rise: Some(0.0), fall: Some(0.0) }),
                Some(delays) => {
                    let line = delays.iter().map(|delay| delay.line).max().unwrap_or(0);
                    let mut maximum = PerEdge::default();
                    for edge in Edge::BOTH {
                        let values = delays.iter().filter_map(|delay| delay.values.get(edge).max);
                        match values.reduce(f64::max) {
                            Some(value) => maximum.set(edge, value),
                            None => {
                                return self.fail(
                                    line,
                                    format!(
                                        "port {name} is given an input delay but no max {edge} delay; OpenSTA 3.1.0 then gives it no max {edge} arrival, which the calculator does not model"
                                    ),
                                );
                            }
                        }
                    }
                    let least =
                        |edge: Edge| delays.iter().filter_map(|delay| delay.values.get(edge).min).reduce(f64::min);
                    (maximum, per_edge(least))
                }
            };
            constraints.input_delay.insert(name.clone(), maximum);
            constraints.input_delay_min.insert(name.clone(), minimum);
        }

        // Keep the clocked delays as set
        for (delays, target) in
            [(&self.input_delays, &mut constraints.input_delays), (&self.output_delays, &mut constraints.output_delays)]
        {
            for (name, list) in delays {
                let clocked: Vec<ClockedDelay> = list
                    .iter()
                    .filter_map(|delay| {
                        let (clock, clock_fall) = delay.clock.clone()?;
                        Some(ClockedDelay {
                            clock,
                            clock_fall,
                            max_ps: per_edge(|edge| delay.values.get(edge).max),
                            min_ps: per_edge(|edge| delay.values.get(edge).min),
                            line: delay.line,
                        })
                    })
                    .collect();
                if !clocked.is_empty() {
                    target.insert(name.clone(), clocked);
                }
            }
        }
        constraints.design = self.design;
        constraints.clocks = self.clocks;
        constraints.driving_cells = self.driving_cells;
        constraints.case_analysis = self.case_analysis;
        Ok(constraints)
    }
}

fn per_edge<T>(value: impl Fn(Edge) -> T) -> PerEdge<T> {
    PerEdge { rise: value(Edge::Rise), fall: value(Edge::Fall) }
}

/// The scale in seconds or farads of a set_units value, read as OpenSTA
/// 3.1.0's check_unit reads it: an optional 1, 10, 100 ... (a point and zeros
/// may follow), an optional prefix of M, k, m, u, n, p or f, and the unit's
/// letter in either case. `None` for another form.
fn unit_scale(text: &str, suffix: char) -> Option<f64> {
    let prefix = text.strip_suffix(|last: char| last.eq_ignore_ascii_case(&suffix))?;
    let (multiplier, letter) = match prefix.char_indices().last() {
        Some((at, letter)) if "Mkmunpf".contains(letter) => (&prefix[..at], Some(letter)),
        _ => (prefix, None),
    };
    // Check the multiplier's form, 10*\.?0*
    let (whole, fraction) = multiplier.split_once('.').unwrap_or((multiplier, ""));
    let plain = whole.starts_with('1')
        && whole[1..].chars().all(|digit| digit == '0')
        && fraction.chars().all(|digit| digit == '0');
    if !multiplier.is_empty() && !plain {
        return None;
    }
    let multiplier = if multiplier.is_empty() { 1.0 } else { multiplier.parse::<f64>().ok()? };
    let scale = match letter {
        None => 1.0,
        Some('M') => 1e6,
        Some('k') => 1e3,
        Some('m') => 1e-3,
        Some('u') => 1e-6,
        Some('n') => 1e-9,
        Some('p') => 1e-12,
        Some(_) => 1e-15,
    };
    Some(multiplier * scale)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sta::verilog::{parse_verilog, read_verilog};

    /// Ports a, a2, b[3:0], inout d, y, z[1:0] and an escaped out/inv.
    fn netlist() -> Netlist {
        let text = "module top (a, a2, b, d, y, z, \\out/inv );\n\
                    input a;\ninput a2;\ninput [3:0] b;\ninout d;\n\
                    output y;\noutput [1:0] z;\noutput \\out/inv ;\nendmodule\n";
        parse_verilog(text, "top.v").unwrap()
    }

    /// A file below the project root.
    fn project_file(path: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
    }

    /// tests/cases/sdc/clocked.v: a flop between kit gates.
    fn clocked() -> Netlist {
        read_verilog(&project_file("tests/cases/sdc/clocked.v")).unwrap()
    }

    fn read(text: &str) -> Constraints {
        parse_sdc(text, "top.sdc", &netlist()).unwrap()
    }

    fn read_clocked(text: &str) -> Constraints {
        parse_sdc(text, "clocked.sdc", &clocked()).unwrap()
    }

    /// A case of tests/cases/sdc read with clocked.v.
    fn read_case(name: &str) -> Constraints {
        eprintln!("reading tests/cases/sdc/{name}");
        read_sdc(&project_file(&format!("tests/cases/sdc/{name}")), &clocked()).unwrap()
    }

    fn edges<T>(rise: T, fall: T) -> PerEdge<T> {
        PerEdge { rise, fall }
    }

    /// The message of SDC text that must fail.
    fn refused_by(text: &str, netlist: &Netlist) -> String {
        let error = parse_sdc(text, "bad.sdc", netlist).expect_err("the SDC must be refused");
        let message = format!("{error:#}");
        eprintln!("refused: {message}");
        message
    }

    fn refused(text: &str) -> String {
        refused_by(text, &netlist())
    }

    /// Checks each case of (what, SDC text, place, words) is refused with the place and words.
    fn refuses_each(netlist: &Netlist, cases: &[(&str, &str, &str, &str)]) {
        for (what, text, place, words) in cases {
            eprintln!("case: {what}");
            let message = refused_by(text, netlist);
            assert!(message.starts_with(place) && message.contains(words), "{what}: {message}");
        }
    }

    #[test]
    fn every_form() {
        let constraints = read(
            "# input slews\n\
             set_input_transition 20 [all_inputs]\n\
             set_input_transition -rise 30 [get_ports a]\n\
             set_input_transition -fall -max 40 [get_ports {a2 b[3]}]\n\
             \n\
             set_input_transition -min 5 b[0]\n\
             set_input_delay 7 [all_inputs]\n\
             set_input_delay -max -rise 9 [get_ports {a*}]\n\
             set_input_delay -fall -12 \\\n    b[1]\n\
             set_input_delay -min 3 [get_ports d]\n\
             set_load 2.88 [all_outputs]\n\
             set_load -pin_load 1.5 [get_ports z]\n\
             set_load 4 y\n",
        );
        eprintln!("{constraints:?}");
        let transition = |name: &str| constraints.input_transition[name];
        let transition_min = |name: &str| constraints.input_transition_min[name];
        assert_eq!(transition("a"), edges(30.0, 20.0));
        assert_eq!(transition_min("a"), edges(30.0, 20.0));
        assert_eq!(transition("a2"), edges(20.0, 40.0));
        assert_eq!(transition_min("a2"), edges(20.0, 20.0));
        assert_eq!(transition("b[3]"), edges(20.0, 40.0));
        assert_eq!(transition("b[0]"), edges(20.0, 20.0));
        assert_eq!(transition_min("b[0]"), edges(5.0, 5.0));
        assert_eq!(transition("d"), edges(20.0, 20.0));

        let delay = |name: &str| constraints.input_delay[name];
        let delay_min = |name: &str| constraints.input_delay_min[name];
        assert_eq!(delay("a"), edges(9.0, 7.0));
        assert_eq!(delay_min("a"), edges(Some(7.0), Some(7.0)));
        assert_eq!(delay("a2"), edges(9.0, 7.0));
        assert_eq!(delay("b[1]"), edges(7.0, -12.0));
        assert_eq!(delay_min("b[1]"), edges(Some(7.0), Some(-12.0)));
        assert_eq!(delay("b[2]"), edges(7.0, 7.0));
        assert_eq!(delay_min("d"), edges(Some(3.0), Some(3.0)));

        // Inputs and inouts take slews and delays, outputs and inouts loads
        let inputs: Vec<&str> = constraints.input_transition.keys().map(String::as_str).collect();
        assert_eq!(inputs, ["a", "a2", "b[0]", "b[1]", "b[2]", "b[3]", "d"]);
        assert_eq!(constraints.input_delay.len(), 7);
        let loads: Vec<(&str, f64)> = constraints.load.iter().map(|(name, load)| (name.as_str(), *load)).collect();
        assert_eq!(loads, [("\\out/inv ", 2.88), ("d", 2.88), ("y", 4.0), ("z[0]", 1.5), ("z[1]", 1.5)]);

        // No clock, no clocked delay
        assert!(constraints.clocks.is_empty() && constraints.input_delays.is_empty(), "{constraints:?}");
        assert!(constraints.output_delays.is_empty() && constraints.driving_cells.is_empty());
        assert!(constraints.case_analysis.is_empty() && constraints.design.is_none());
    }

    #[test]
    fn port_patterns() {
        // Read which ports a pattern names from the constants set on them
        let names = |pattern: &str| -> Vec<String> {
            let constraints = read(&format!("set_case_analysis 0 [get_ports {{{pattern}}}]\n"));
            constraints.case_analysis.keys().cloned().collect()
        };
        assert_eq!(names("a"), ["a"]);
        assert_eq!(names("a*"), ["a", "a2"]);
        assert_eq!(names("?"), ["a", "b[0]", "b[1]", "b[2]", "b[3]", "d", "y", "z[0]", "z[1]"]);
        assert_eq!(names("b"), ["b[0]", "b[1]", "b[2]", "b[3]"]);
        assert_eq!(names("b[*]"), ["b[0]", "b[1]", "b[2]", "b[3]"]);
        assert_eq!(names("b[2:1]"), ["b[1]", "b[2]"]);
        assert_eq!(names("b[1:2]"), ["b[1]", "b[2]"]);
        assert_eq!(names("?[1]"), ["b[1]", "z[1]"]);
        // OpenSTA holds '/' escaped: only '*' reaches it
        assert_eq!(names("out*"), ["\\out/inv "]);

        // A pattern that matches nothing is refused
        for pattern in ["b[9]", "q", "out/inv", "out?inv"] {
            let message = refused(&format!("set_case_analysis 0 [get_ports {{{pattern}}}]\n"));
            assert!(
                message.starts_with("bad.sdc:1:")
                    && message.contains(&format!("no port of module top matches {pattern}")),
                "{message}"
            );
        }
    }

    #[test]
    fn later_lines_override() {
        let constraints = read(
            "set_input_transition 10 [get_ports a]\n\
             set_input_transition -rise 15 a\n\
             set_input_delay 1 [get_ports a]\n\
             set_input_delay -fall 2 [get_ports a]\n\
             set_load 1 y\n\
             set_load 2 [get_ports y]\n",
        );
        assert_eq!(constraints.input_transition["a"], edges(15.0, 10.0));
        assert_eq!(constraints.input_delay["a"], edges(1.0, 2.0));
        assert_eq!(constraints.load["y"], 2.0);
        // The earlier setting goes when a later line sets both edges
        let constraints = read("set_input_transition -rise 15 a\nset_input_transition 12 [all_inputs]\n");
        assert_eq!(constraints.input_transition["a"], edges(12.0, 12.0));
    }

    #[test]
    fn rise_only_setting() {
        let constraints = read("set_input_transition -rise 30 [get_ports a]\n");
        assert_eq!(constraints.input_transition["a"], edges(30.0, 0.0));
        assert_eq!(constraints.input_transition_min["a"], edges(30.0, 0.0));
        assert_eq!(constraints.input_transition["a2"], edges(0.0, 0.0));
        assert_eq!(constraints.input_delay["a"], edges(0.0, 0.0));
    }

    #[test]
    fn unset_ports_get_zero() {
        let constraints = read("# nothing set\n\n");
        assert!(constraints.input_transition.values().all(|value| *value == edges(0.0, 0.0)));
        assert!(constraints.input_delay.values().all(|value| *value == edges(0.0, 0.0)));
        assert!(constraints.input_delay_min.values().all(|value| *value == edges(Some(0.0), Some(0.0))));
        assert_eq!(constraints.load.len(), 5);
        assert!(constraints.load.values().all(|value| *value == 0.0));
        // Max delays alone leave no min arrival, as in OpenSTA
        let constraints = read("set_input_delay -max 5 [get_ports a]\n");
        assert_eq!(constraints.input_delay["a"], edges(5.0, 5.0));
        assert_eq!(constraints.input_delay_min["a"], edges(None, None));
    }

    #[test]
    fn unset_transitions_are_noted() {
        let note = |text: &str| {
            let note = read(text).transition_note();
            eprintln!("{text:?}: {note:?}");
            note
        };
        let start = "note: input slews are 0 ps, as OpenSTA then assumes, where the SDC sets no input transition: ";
        assert_eq!(
            note("set_input_delay 0 [all_inputs]\nset_load 1 [all_outputs]\n"),
            Some(format!("{start}every input port"))
        );
        // One edge set, a min alone, and a port named by no command
        assert_eq!(
            note(
                "set_input_transition -rise 30 a\nset_input_transition 5 [get_ports {a2 b}]\nset_input_transition -min 5 d\n"
            ),
            Some(format!("{start}a (fall), d"))
        );
        assert_eq!(note("set_input_transition 5 [get_ports {a a2 b}]\n"), Some(format!("{start}d")));
        assert_eq!(note("set_input_transition 20 [all_inputs]\nset_input_transition -fall 10 a\n"), None);
        // A driving cell gives its port a slew
        assert_eq!(note("set_input_transition 5 [get_ports {a a2 b}]\nset_driving_cell -lib_cell INVx1 d\n"), None);
        assert_eq!(note("set_driving_cell -lib_cell INVx1 [get_ports {a2 b d}]\n"), Some(format!("{start}a")));
    }

    #[test]
    fn backslashes_inside_braces() {
        // A continued line inside braces joins with a space
        let constraints = read("set_input_transition 5 [get_ports {a\\\na2}]\nset_load 1 [get_ports {y \\\n  z}]\n");
        assert_eq!(constraints.input_transition["a"], edges(5.0, 5.0));
        assert_eq!(constraints.input_transition["a2"], edges(5.0, 5.0));
        assert_eq!(constraints.input_transition["d"], edges(0.0, 0.0));
        eprintln!("continued: {constraints:?}");
        assert_eq!(constraints.load["y"], 1.0);
        assert_eq!(constraints.load["z[0]"], 1.0);

        // A backslash before any other character stays in the pattern, as OpenSTA keeps it
        let message = refused("set_input_transition 5 [get_ports {a\\b}]\n");
        assert!(
            message.starts_with("bad.sdc:1:") && message.contains("no port of module top matches a\\b"),
            "{message}"
        );
    }

    #[test]
    fn continuation_right_after_a_bracket_or_brace() {
        // A backslash straight after ']' ends the command's line
        let constraints = read("set_input_transition -rise 30 [get_ports a]\\\n\nset_load 2 [get_ports {y}\\\n]\n");
        eprintln!("continued after ] and }}: {constraints:?}");
        assert_eq!(constraints.input_transition["a"], edges(30.0, 0.0));
        assert_eq!(constraints.load["y"], 2.0);
        // A word after the continued line belongs to the same command
        let message = refused("set_load 1 [get_ports y]\\\n  z\n");
        assert!(message.contains("found 3 arguments"), "{message}");

        // A backslash before a blank there joins the next word to the list
        let message = refused("set_load 1 [get_ports y]\\ 23456789\nset_load 2 z\n");
        assert!(message.starts_with("bad.sdc:1:") && message.contains("matches 23456789"), "{message}");
    }

    #[test]
    fn missing_file_fails() {
        let error = read_sdc(Path::new("/nonexistent/nokit/top.sdc"), &netlist()).unwrap_err();
        assert!(format!("{error:#}").contains("/nonexistent/nokit/top.sdc"), "{error:#}");
    }

    #[test]
    fn errors_name_file_and_line() {
        let head = "# constraints\nset_load 1 y\n";
        let cases = [
            ("unknown command", "set_max_fanout 10 top\n", "bad.sdc:3:", "unknown command set_max_fanout"),
            ("unknown option", "set_load -wire_load 1 y\n", "bad.sdc:3:", "set_load has no option -wire_load"),
            ("unknown option of a slew", "set_input_transition -foo 1 a\n", "bad.sdc:3:", "has no option -foo"),
            ("shortened option", "set_input_transition -ri 1 a\n", "bad.sdc:3:", "has no option -ri"),
            ("clock never created", "set_input_delay 5 -clock clk [get_ports a]\n", "bad.sdc:3:", "no clock named clk"),
            ("port the netlist lacks", "set_load 1 q\n", "bad.sdc:3:", "no port of module top matches q"),
            ("get_ports of a missing port", "set_load 1 [get_ports {y q}]\n", "bad.sdc:3:", "matches q"),
            ("pattern matching nothing", "set_input_transition 1 [get_ports {x*}]\n", "bad.sdc:3:", "matches x*"),
            ("bit past a bus", "set_input_transition 1 [get_ports {b[4]}]\n", "bad.sdc:3:", "matches b[4]"),
            (
                "range past a bus",
                "set_input_transition 1 [get_ports {b[5:0]}]\n",
                "bad.sdc:3:",
                "reaches past the bits of bus b",
            ),
            ("bracket not a subscript", "set_input_transition -min 5 b[x]\n", "bad.sdc:3:", "unknown command x"),
            ("unique prefix", "set_input_tran 5 a\n", "bad.sdc:3:", "unknown command set_input_tran"),
            ("min with max", "set_input_transition -min -max 1 a\n", "bad.sdc:3:", "both -min and -max"),
            ("value missing", "set_load 1\n", "bad.sdc:3:", "found 1 argument"),
            ("two object lists", "set_load 1 y [get_ports z]\n", "bad.sdc:3:", "found 3 arguments"),
            ("value not a number", "set_load 0x10 y\n", "bad.sdc:3:", "\"0x10\" is not a number"),
            ("value a list", "set_load {1 2} y\n", "bad.sdc:3:", "\"1 2\" is not a number"),
            ("negative slew", "set_input_transition -2 a\n", "bad.sdc:3:", "value -2 is negative"),
            ("negative load", "set_load -1 y\n", "bad.sdc:3:", "value -1 is negative"),
            ("load on an input", "set_load 1 [all_inputs]\n", "bad.sdc:3:", "set_load names input port a"),
            ("delay on an output", "set_input_delay 1 [all_outputs]\n", "bad.sdc:3:", "names output port y"),
            ("slew on an output", "set_input_transition 1 z\n", "bad.sdc:3:", "names output port z[1]"),
            ("delay for one edge", "set_input_delay -rise 5 a\nset_load 1 y\n", "bad.sdc:3:", "no max fall delay"),
            ("min delay alone", "set_input_delay -min 5 a\n", "bad.sdc:3:", "no max rise delay"),
            ("comment inside a command", "set_load 1 y # note\n", "bad.sdc:3:", "found 4 arguments"),
            ("variable never set", "set_load $cap y\n", "bad.sdc:3:", "can't read \"cap\": no such variable"),
            ("brace never closed", "set_load 1 [get_ports {y\n\n", "bad.sdc:3:", "incomplete command at end of file"),
            ("bracket never closed", "set_load 1 [get_ports y\n", "bad.sdc:3:", "incomplete command at end of file"),
            ("get_ports option", "set_load 1 [get_ports -quiet y]\n", "bad.sdc:3:", "get_ports has no option -quiet"),
            ("get_ports of nothing", "set_load 1 [get_ports {}]\n", "bad.sdc:3:", "get_ports is given no port"),
            ("pin for a port", "set_load 1 [get_pins u1/A]\n", "bad.sdc:3:", "no pin of module top matches u1/A"),
            ("text after a bracket", "set_load 1 [all_outputs]x\n", "bad.sdc:3:", "is not a list"),
            ("return at the top", "return\n", "bad.sdc:3:", "invoked \"return\" outside of a proc"),
            ("break at the top", "break\n", "bad.sdc:3:", "invoked \"break\" outside of a loop"),
        ];
        let cases: Vec<(&str, String, &str, &str)> =
            cases.into_iter().map(|(what, body, place, words)| (what, format!("{head}{body}"), place, words)).collect();
        let cases: Vec<(&str, &str, &str, &str)> =
            cases.iter().map(|(what, text, place, words)| (*what, text.as_str(), *place, *words)).collect();
        refuses_each(&netlist(), &cases);

        // A continued command reports the line it begins on
        let message = refused("set_load 1 \\\n  \\\n  q\n");
        assert!(message.starts_with("bad.sdc:1:") && message.contains("matches q"), "{message}");
    }

    #[test]
    fn tcl_forms() {
        // Variables, expr, lists, loops and procs evaluate as in OpenSTA's Tcl
        let constraints = read(
            "set slew 10\n\
             set ports [list a a2]\n\
             set_input_transition [expr {$slew * 2}] [get_ports $ports]\n\
             foreach port [all_outputs] {\n\
             \x20   set_load [expr 1.5] $port\n\
             }\n\
             proc loaded {value} { set_load $value [get_ports y] }\n\
             loaded 3 ;# a comment after a semicolon\n\
             set_input_delay 4 [get_ports \"b d\"]\n\
             set_load 2 {z[0] z[1]}\n\
             set_input_transition 6 b[3:2]\n\
             set_input_transition -fall 8 b[*]\n\
             if {[llength [all_inputs]] != 7} { error \"all_inputs gives [llength [all_inputs]] ports\" }\n\
             # a comment that goes on \\\n\
             set_load 9 y\n",
        );
        eprintln!("{constraints:?}");
        assert_eq!(constraints.input_transition["a"], edges(20.0, 20.0));
        assert_eq!(constraints.input_transition["a2"], edges(20.0, 20.0));
        // Bare bus subscripts stay text, as OpenSTA keeps them
        assert_eq!(constraints.input_transition["b[0]"], edges(0.0, 8.0));
        assert_eq!(constraints.input_transition["b[2]"], edges(6.0, 8.0));
        assert_eq!(constraints.input_transition["b[3]"], edges(6.0, 8.0));
        assert_eq!(constraints.input_delay["b[3]"], edges(4.0, 4.0));
        assert_eq!(constraints.input_delay["d"], edges(4.0, 4.0));
        // The line after a comment that ends in a backslash is part of the comment
        assert_eq!(constraints.load["y"], 3.0);
        assert_eq!(constraints.load["z[0]"], 2.0);
        assert_eq!(constraints.load["\\out/inv "], 1.5);
        assert_eq!(constraints.load["d"], 1.5);
    }

    #[test]
    fn unknown_command_and_tcl_error_name_their_line() {
        // The line of the call inside a loop, not of the loop
        let message =
            refused("set_load 1 y\n\nforeach port {a a2} {\n  set_input_delay 1 $port\n  report_checks $port\n}\n");
        assert!(
            message.starts_with("bad.sdc:5: unknown command report_checks (the SDC reader takes current_design,"),
            "{message}"
        );
        // A call in a proc names the line that calls the proc
        let message = refused("proc load {} {\n  set_load 1 q\n}\nset_load 1 y\nload\n");
        assert!(message.starts_with("bad.sdc:5: no port of module top matches q"), "{message}");
        // A Tcl error names the line of its command
        let message = refused("set_load 1 y\nset_load [expr {1 +}] y\n");
        assert!(message.starts_with("bad.sdc:2: missing operand"), "{message}");
        let message = refused("set x 1\nforeach port {a a2} {\n  set_input_delay 1 $port\n  expr {$x +}\n}\n");
        assert!(message.starts_with("bad.sdc:2: missing operand"), "{message}");
        let message = refused("set_load 1 y\nerror \"stop here\"\n");
        assert!(message.starts_with("bad.sdc:2: stop here"), "{message}");
    }

    #[test]
    fn first_failure_in_the_file_is_reported() {
        // A call refused for its meaning comes before a later Tcl error
        let message = refused("set_load -1 y\nnosuch\n");
        assert!(message.starts_with("bad.sdc:1:") && message.contains("value -1 is negative"), "{message}");
        let message = refused("nosuch\nset_load -1 y\n");
        assert!(message.starts_with("bad.sdc:1: unknown command nosuch"), "{message}");
    }

    #[test]
    fn printed_text_and_byte_order_mark() {
        // What the SDC prints does not reach the records
        let constraints = read("puts \"call\\t1\\tset_load\"\nputs stderr end\nset_load 2 y\n");
        assert_eq!(constraints.load["y"], 2.0);
        let message = refused("\u{feff}set_load 1 y\n");
        assert!(message.starts_with("bad.sdc:1: the file begins with a byte order mark"), "{message}");
    }

    #[test]
    fn missing_tclsh_is_named() {
        let error =
            read_with(Path::new("/nonexistent/nokit/tclsh"), "set_load 1 y\n", "top.sdc", &netlist()).unwrap_err();
        let message = format!("{error:#}");
        eprintln!("{message}");
        assert!(
            message.contains("top.sdc: cannot evaluate the SDC") && message.contains("/nonexistent/nokit/tclsh"),
            "{message}"
        );

        // The variable names the program, else PATH's tclsh
        assert_eq!(tcl_program(None), PathBuf::from("tclsh"));
        assert_eq!(tcl_program(Some(OsString::new())), PathBuf::from("tclsh"));
        assert_eq!(tcl_program(Some(OsString::from("/opt/nokit/tclsh8.6"))), PathBuf::from("/opt/nokit/tclsh8.6"));
    }

    #[test]
    fn tclsh_ending_early_fails() {
        let message = refused("set_load 1 y\nexit 3\n");
        assert!(message.contains("bad.sdc: tclsh ended with exit status: 3 while evaluating the SDC"), "{message}");
        let message = refused("set_load 1 y\nexit 0\nset_load 2 y\n");
        assert!(
            message.contains("bad.sdc: tclsh stopped before the end of the SDC")
                && message.contains("last call was on line 1"),
            "{message}"
        );
    }

    #[test]
    fn garbled_records_fail() {
        let good = "call\t3\tset_load\nargument\ttext\t1\nargument\tport\ty\tport\tz[0]\nend\t1\n";
        let records = parse_records(good).unwrap();
        assert_eq!(records.ending, Ending::End);
        let call = &records.calls[0];
        assert_eq!((call.line, call.command.as_str()), (3, "set_load"));
        assert_eq!(call.arguments[1], [Item::Port("y".into()), Item::Port("z[0]".into())]);
        let escaped =
            parse_records("call\t1\tcurrent_design\nargument\ttext\ta\\\\b\\tc\\nd\nerror\t2\tno\\tgood\n").unwrap();
        assert_eq!(escaped.calls[0].arguments[0], [Item::Text("a\\b\tc\nd".into())]);
        assert_eq!(escaped.ending, Ending::Error { line: 2, message: "no\tgood".into() });
        assert_eq!(parse_records("call\t1\tset_load\n").unwrap().ending, Ending::Missing);

        for (what, text, words) in [
            ("unknown record", "call\t1\tset_load\nvalue\t1\nend\t1\n", "record 2 is garbled"),
            ("odd items", "call\t1\tset_load\nargument\tport\nend\t1\n", "record 2 is garbled"),
            ("unknown item kind", "call\t1\tset_load\nargument\tnet\tn1\nend\t1\n", "record 2 is garbled"),
            ("flag before a call", "flag\t-rise\nend\t0\n", "record 1 is garbled"),
            ("line not a number", "call\tone\tset_load\nend\t1\n", "record 1 is garbled"),
            ("bad escape", "call\t1\tset_load\nargument\ttext\t1\\x\nend\t1\n", "record 2 holds a bad escape"),
            ("count short", "call\t1\tset_load\nend\t2\n", "record 2 counts 2 calls, but 1 were recorded"),
            ("after the end", "end\t0\ncall\t1\tset_load\n", "record 2 follows the last record"),
        ] {
            let message = format!("{:#}", parse_records(text).unwrap_err());
            eprintln!("{what}: {message}");
            assert!(message.contains(words), "{what}: {message}");
        }

        // A record the reader cannot use fails with the SDC's name and line
        let netlist = netlist();
        let mut settings = Settings::new("top.sdc", &netlist);
        let call = Call { line: 4, command: "set_max_fanout".into(), flags: vec![], keys: vec![], arguments: vec![] };
        let message = format!("{:#}", settings.run(&call).unwrap_err());
        assert!(message.starts_with("top.sdc:4: the SDC prelude recorded a call of set_max_fanout"), "{message}");
        let call = Call {
            line: 5,
            command: "set_load".into(),
            flags: vec![],
            keys: vec![],
            arguments: vec![vec![Item::Text("1".into())], vec![Item::Port("q".into())]],
        };
        let message = format!("{:#}", settings.run(&call).unwrap_err());
        assert!(message.starts_with("top.sdc:5: set_load names port q, which is no port of module top"), "{message}");
    }

    #[test]
    fn clocks() {
        let constraints = read_case("clocks.sdc");
        assert_eq!(constraints.design.as_deref(), Some("clocked"));
        assert_eq!(
            constraints.clocks,
            [
                Clock {
                    name: "core".into(),
                    period_ps: 100.0,
                    waveform_ps: (10.0, 60.0),
                    ports: vec!["clk".into()],
                    line: 5
                },
                Clock { name: "virtual".into(), period_ps: 50.0, waveform_ps: (0.0, 25.0), ports: vec![], line: 6 },
            ]
        );

        // A clock without -name takes its port's name
        let constraints = read_clocked("create_clock -period 310.5 clk\nset_input_delay 1 -clock clk a\n");
        assert_eq!(constraints.clocks[0].name, "clk");
        assert_eq!(constraints.clocks[0].waveform_ps, (0.0, 155.25));
        assert_eq!(constraints.input_delays["a"][0].clock, "clk");

        // Edges may coincide and reach two periods, as OpenSTA takes them
        let constraints = read_clocked("create_clock -name c -period 100 -waveform {-10 -10} clk\n");
        assert_eq!(constraints.clocks[0].waveform_ps, (-10.0, -10.0));
        let constraints = read_clocked("create_clock -name c -period 100 -waveform {150 200} clk\n");
        assert_eq!(constraints.clocks[0].waveform_ps, (150.0, 200.0));
        let constraints = read_clocked("create_clock -name c -period 0.001 clk\n");
        assert_eq!(constraints.clocks[0].period_ps, 0.001);

        refuses_each(
            &clocked(),
            &[
                ("no period", "create_clock -name c clk\n", "bad.sdc:1:", "create_clock is given no -period"),
                ("no name", "create_clock -period 10\n", "bad.sdc:1:", "neither -name nor a port"),
                ("zero period", "create_clock -name c -period 0 clk\n", "bad.sdc:1:", "-period 0 is not above 0"),
                ("negative period", "create_clock -name c -period -5 clk\n", "bad.sdc:1:", "-period -5 is not above 0"),
                (
                    "one edge",
                    "create_clock -name c -period 10 -waveform {0} clk\n",
                    "bad.sdc:1:",
                    "-waveform has 1 edges",
                ),
                (
                    "four edges",
                    "create_clock -name c -period 10 -waveform {0 5 6 8} clk\n",
                    "bad.sdc:1:",
                    "-waveform has 4 edges",
                ),
                (
                    "falling first",
                    "create_clock -name c -period 100 -waveform {60 59.9} clk\n",
                    "bad.sdc:1:",
                    "falls before it rises",
                ),
                (
                    "past two periods",
                    "create_clock -name c -period 100 -waveform {150 200.1} clk\n",
                    "bad.sdc:1:",
                    "reaches past two periods",
                ),
                (
                    "edge not a number",
                    "create_clock -name c -period 10 -waveform {0 x} clk\n",
                    "bad.sdc:1:",
                    "\"x\" is not a number",
                ),
                (
                    "same name",
                    "create_clock -name c -period 10 clk\n\ncreate_clock -name c -period 20\n",
                    "bad.sdc:3:",
                    "clock c is already created on line 1",
                ),
                (
                    "same port",
                    "create_clock -name c -period 10 clk\ncreate_clock -name e -period 20 [get_ports {clk}]\n",
                    "bad.sdc:2:",
                    "port clk is already the source of clock c (line 1)",
                ),
                (
                    "instance pin",
                    "create_clock -name c -period 10 [get_pins register/CLK]\n",
                    "bad.sdc:1:",
                    "instance pin register/CLK",
                ),
                ("output port", "create_clock -name c -period 10 y\n", "bad.sdc:1:", "names output port y"),
                ("two port lists", "create_clock -name c -period 10 clk a\n", "bad.sdc:1:", "found 2 arguments"),
                ("add", "create_clock -name c -period 10 -add clk\n", "bad.sdc:1:", "create_clock has no option -add"),
                (
                    "period missing its value",
                    "create_clock -name c -period\n",
                    "bad.sdc:1:",
                    "create_clock -period is given no value",
                ),
            ],
        );
    }

    #[test]
    fn port_delays() {
        let constraints = read_case("port_delays.sdc");
        let delay = |clock: &str,
                     clock_fall: bool,
                     max: (Option<f64>, Option<f64>),
                     min: (Option<f64>, Option<f64>),
                     line: usize| {
            ClockedDelay {
                clock: clock.into(),
                clock_fall,
                max_ps: edges(max.0, max.1),
                min_ps: edges(min.0, min.1),
                line,
            }
        };
        let inputs = &constraints.input_delays;
        eprintln!("{inputs:#?}");
        assert_eq!(inputs["a"], [delay("core", false, (Some(7.0), Some(5.0)), (Some(3.0), Some(3.0)), 9)]);
        assert_eq!(
            inputs["b[0]"],
            [
                delay("core", true, (Some(8.0), Some(8.0)), (Some(8.0), Some(8.0)), 13),
                delay("virtual", false, (Some(4.0), Some(4.0)), (Some(4.0), Some(4.0)), 14)
            ]
        );
        assert_eq!(inputs["b[1]"], [delay("virtual", false, (Some(9.0), Some(9.0)), (Some(2.0), Some(2.0)), 19)]);
        assert_eq!(inputs["d"], [delay("core", false, (Some(11.0), Some(11.0)), (Some(11.0), Some(11.0)), 23)]);
        assert!(!inputs.contains_key("clk"));

        // The unclocked view takes the greatest max and least min, as given
        assert_eq!(constraints.input_delay["a"], edges(7.0, 5.0));
        assert_eq!(constraints.input_delay_min["a"], edges(Some(3.0), Some(3.0)));
        assert_eq!(constraints.input_delay["b[0]"], edges(8.0, 8.0));
        assert_eq!(constraints.input_delay_min["b[0]"], edges(Some(4.0), Some(4.0)));
        assert_eq!(constraints.input_delay["d"], edges(11.0, 11.0));
        assert_eq!(constraints.input_delay["clk"], edges(0.0, 0.0));

        let outputs = &constraints.output_delays;
        eprintln!("{outputs:#?}");
        assert_eq!(outputs["y"], [delay("core", false, (Some(25.0), Some(20.0)), (Some(20.0), Some(20.0)), 27)]);
        assert_eq!(outputs["z[0]"], [delay("core", false, (Some(20.0), Some(20.0)), (Some(20.0), Some(20.0)), 26)]);
        assert_eq!(
            outputs["z[1]"],
            [
                delay("core", false, (Some(20.0), Some(20.0)), (Some(20.0), Some(20.0)), 26),
                delay("virtual", true, (Some(15.0), Some(15.0)), (Some(15.0), Some(15.0)), 28)
            ]
        );
        assert_eq!(outputs["d"].len(), 1);
        assert_eq!(outputs.len(), 4);
    }

    #[test]
    fn delays_pick_the_greatest_and_least_in_either_order() {
        let clocks = "create_clock -name c -period 100 clk\ncreate_clock -name e -period 50\n";
        for (first, second) in [(("c", 3.0), ("e", 9.0)), (("c", 9.0), ("e", 3.0))] {
            let text = format!(
                "{clocks}set_input_delay {} -clock {} a\nset_input_delay {} -clock {} -add_delay a\n",
                first.1, first.0, second.1, second.0
            );
            let constraints = read_clocked(&text);
            eprintln!("{text}{:?} {:?}", constraints.input_delay["a"], constraints.input_delay_min["a"]);
            assert_eq!(constraints.input_delay["a"], edges(9.0, 9.0));
            assert_eq!(constraints.input_delay_min["a"], edges(Some(3.0), Some(3.0)));
            assert_eq!(constraints.input_delays["a"].len(), 2);
        }
        // -add_delay on one clock merges in either order
        for (first, second) in [(3.0, 9.0), (9.0, 3.0)] {
            let constraints = read_clocked(&format!(
                "{clocks}set_input_delay {first} -clock c a\nset_input_delay {second} -clock c -add_delay a\n"
            ));
            let delay = &constraints.input_delays["a"][0];
            assert_eq!((delay.max_ps, delay.min_ps), (edges(Some(9.0), Some(9.0)), edges(Some(3.0), Some(3.0))));
        }
    }

    #[test]
    fn delays_replace_and_add_across_clocks() {
        let clocks = "create_clock -name c -period 100 clk\n";
        // A clocked delay without -add_delay replaces an unclocked one and back
        let constraints = read_clocked(&format!("{clocks}set_input_delay 4 a\nset_input_delay 5 -clock c a\n"));
        assert_eq!(constraints.input_delay["a"], edges(5.0, 5.0));
        assert_eq!(constraints.input_delays["a"].len(), 1);
        let constraints = read_clocked(&format!("{clocks}set_input_delay 5 -clock c a\nset_input_delay 4 a\n"));
        assert_eq!(constraints.input_delay["a"], edges(4.0, 4.0));
        assert!(!constraints.input_delays.contains_key("a"));
        // With -add_delay both stay
        let constraints =
            read_clocked(&format!("{clocks}set_input_delay 4 a\nset_input_delay 5 -clock c -add_delay a\n"));
        assert_eq!(constraints.input_delay["a"], edges(5.0, 5.0));
        assert_eq!(constraints.input_delay_min["a"], edges(Some(4.0), Some(4.0)));
        // all_inputs -no_clocks leaves out the clock's port
        let constraints =
            read_clocked(&format!("{clocks}set_input_delay 5 -clock [get_clocks c] [all_inputs -no_clocks]\n"));
        let ports: Vec<&str> = constraints.input_delays.keys().map(String::as_str).collect();
        assert_eq!(ports, ["a", "b[0]", "b[1]", "d"]);
        // An unclocked delay may name the clock's port
        let constraints = read_clocked(&format!("{clocks}set_input_delay 2 [all_inputs]\n"));
        assert_eq!(constraints.input_delay["clk"], edges(2.0, 2.0));

        refuses_each(
            &clocked(),
            &[
                (
                    "clock's own port",
                    "create_clock -name c -period 10 clk\nset_input_delay 1 -clock c [all_inputs]\n",
                    "bad.sdc:2:",
                    "names port clk, the clock's own source",
                ),
                (
                    "output delay without a clock",
                    "set_output_delay 1 y\n",
                    "bad.sdc:1:",
                    "set_output_delay is given no -clock",
                ),
                (
                    "output delay on an input",
                    "create_clock -name c -period 10 clk\nset_output_delay 1 -clock c a\n",
                    "bad.sdc:2:",
                    "set_output_delay names input port a",
                ),
                (
                    "input delay on an output",
                    "create_clock -name c -period 10 clk\nset_input_delay 1 -clock c y\n",
                    "bad.sdc:2:",
                    "set_input_delay names output port y",
                ),
                (
                    "clock_fall alone",
                    "set_input_delay 1 -clock_fall a\n",
                    "bad.sdc:1:",
                    "-clock_fall is given without -clock",
                ),
                (
                    "two clocks",
                    "create_clock -name c -period 10 clk\ncreate_clock -name e -period 10\nset_input_delay 1 -clock [get_clocks *] a\n",
                    "bad.sdc:3:",
                    "-clock takes one clock",
                ),
                (
                    "clock pattern",
                    "create_clock -name core -period 10 clk\nset_input_delay 1 -clock c* a\n",
                    "bad.sdc:2:",
                    "no clock named c*",
                ),
                (
                    "port for a clock",
                    "set_input_delay 1 -clock [get_ports a] a\n",
                    "bad.sdc:1:",
                    "a is a port, not a clock",
                ),
                ("instance pin", "set_input_delay 1 gate/B\n", "bad.sdc:1:", "names instance pin gate/B"),
                (
                    "min with max",
                    "create_clock -name c -period 10 clk\nset_output_delay 1 -clock c -min -max y\n",
                    "bad.sdc:2:",
                    "both -min and -max",
                ),
                (
                    "reference pin",
                    "set_input_delay 1 -reference_pin gate/A a\n",
                    "bad.sdc:1:",
                    "has no option -reference_pin",
                ),
                (
                    "clocked delay for one edge",
                    "create_clock -name c -period 10 clk\nset_input_delay 1 -clock c -fall a\n",
                    "bad.sdc:2:",
                    "no max rise delay",
                ),
            ],
        );
    }

    #[test]
    fn driving_cells() {
        let constraints = read_case("drive.sdc");
        let cells = &constraints.driving_cells;
        eprintln!("{cells:#?}");
        assert_eq!(
            cells["a"],
            DrivingCell {
                cell: "INVx1_ASAP7_75t_R".into(),
                pin: None,
                from_pin: None,
                transition_ps: edges(0.0, 0.0),
                line: 4
            }
        );
        assert_eq!(
            cells["b[0]"],
            DrivingCell {
                cell: "NAND2xp33_ASAP7_75t_R".into(),
                pin: Some("Y".into()),
                from_pin: Some("B".into()),
                transition_ps: edges(20.0, 30.0),
                line: 5
            }
        );
        // A later setting replaces the earlier one
        assert_eq!(
            cells["b[1]"],
            DrivingCell {
                cell: "BUFx2_ASAP7_75t_R".into(),
                pin: None,
                from_pin: None,
                transition_ps: edges(0.0, 4.0),
                line: 7
            }
        );
        assert_eq!(cells.len(), 3);
        // The input transition stays beside it, as in OpenSTA
        assert_eq!(constraints.input_transition["a"], edges(7.0, 7.0));

        let constraints = read_clocked("set_driving_cell -lib_cell INVx1_ASAP7_75t_R -input_transition_rise 0 a\n");
        assert_eq!(constraints.driving_cells["a"].transition_ps, edges(0.0, 0.0));
        refuses_each(
            &clocked(),
            &[
                ("no cell", "set_driving_cell -pin Y a\n", "bad.sdc:1:", "set_driving_cell is given no -lib_cell"),
                (
                    "negative transition",
                    "set_driving_cell -lib_cell INVx1_ASAP7_75t_R -input_transition_rise -0.001 a\n",
                    "bad.sdc:1:",
                    "set_driving_cell -input_transition_rise -0.001 is negative",
                ),
                (
                    "output port",
                    "set_driving_cell -lib_cell INVx1_ASAP7_75t_R y\n",
                    "bad.sdc:1:",
                    "names output port y",
                ),
                (
                    "edge flag",
                    "set_driving_cell -lib_cell INVx1_ASAP7_75t_R -rise a\n",
                    "bad.sdc:1:",
                    "set_driving_cell has no option -rise",
                ),
                (
                    "no port",
                    "set_driving_cell -lib_cell INVx1_ASAP7_75t_R\n",
                    "bad.sdc:1:",
                    "takes one object list, found 0 arguments",
                ),
                ("cell alias", "set_driving_cell -cell INVx1_ASAP7_75t_R a\n", "bad.sdc:1:", "has no option -cell"),
            ],
        );
    }

    #[test]
    fn pins_follow_ports_beyond_ascii() {
        // The prelude skips to the pin lines by their offset in the design
        // file, after port names of several bytes a character
        let text = "module top (\\é/1 , \\ü[2] , y);\n  input \\é/1 , \\ü[2] ;\n  output y;\n  \
                    NAND2xp33_ASAP7_75t_R \\gâte  (.A(\\é/1 ), .B(\\ü[2] ), .Y(y));\nendmodule\n";
        let netlist = parse_verilog(text, "top.v").unwrap();
        let sdc = "set_case_analysis 1 [get_pins {gâte/A}]\nset_case_analysis 0 [get_pins gâte/B]\n";
        let constraints = parse_sdc(sdc, "top.sdc", &netlist).unwrap();
        let constants: Vec<(&str, bool)> =
            constraints.case_analysis.iter().map(|(name, value)| (name.as_str(), *value)).collect();
        assert_eq!(constants, [("\\gâte /A", true), ("\\gâte /B", false)]);
        let message = refused_by("set_case_analysis 1 [get_pins gâte/C]\n", &netlist);
        assert!(message.contains("no pin of module top matches gâte/C"), "{message}");
    }

    #[test]
    fn case_analysis() {
        let constraints = read_case("case.sdc");
        let constants: Vec<(&str, bool)> =
            constraints.case_analysis.iter().map(|(name, value)| (name.as_str(), *value)).collect();
        assert_eq!(constants, [("a", false), ("b[1]", true), ("gate/B", false), ("out_z0/A", true)]);
        refuses_each(
            &clocked(),
            &[
                (
                    "rising",
                    "set_case_analysis rise a\n",
                    "bad.sdc:1:",
                    "set_case_analysis rise: ucslew takes the constants 0, 1, zero and one",
                ),
                ("other value", "set_case_analysis 2 a\n", "bad.sdc:1:", "set_case_analysis 2:"),
                (
                    "missing pin",
                    "set_case_analysis 0 gate/C\n",
                    "bad.sdc:1:",
                    "no port or pin of module clocked matches gate/C",
                ),
                (
                    "clock object",
                    "create_clock -name c -period 10 clk\nset_case_analysis 0 [get_clocks c]\n",
                    "bad.sdc:2:",
                    "c is a clock, not a port or pin",
                ),
                ("no objects", "set_case_analysis 0 {}\n", "bad.sdc:1:", "names no port or pin"),
            ],
        );
    }

    #[test]
    fn design_and_units() {
        let constraints = read_clocked(
            "current_design clocked\nset_units -time 1ps -capacitance 1fF\nset_units -time 1000fs -capacitance 1.0ff\nset_units\n",
        );
        assert_eq!(constraints.design.as_deref(), Some("clocked"));
        refuses_each(
            &clocked(),
            &[
                (
                    "other design",
                    "current_design gcd\n",
                    "bad.sdc:1:",
                    "current_design gcd: the netlist's module is clocked",
                ),
                (
                    "no design",
                    "current_design\n",
                    "bad.sdc:1:",
                    "current_design takes the design's name, found 0 arguments",
                ),
                (
                    "nanoseconds",
                    "set_units -time ns\n",
                    "bad.sdc:1:",
                    "set_units -time ns does not match the library's time unit, ps",
                ),
                ("100 fs", "set_units -time 100fs\n", "bad.sdc:1:", "-time 100fs does not match"),
                (
                    "picofarads",
                    "set_units -capacitance pF\n",
                    "bad.sdc:1:",
                    "-capacitance pF does not match the library's capacitance unit, fF",
                ),
                (
                    "not a unit",
                    "set_units -time 2ps\n",
                    "bad.sdc:1:",
                    "set_units -time 2ps is not a time unit that OpenSTA reads",
                ),
                ("resistance", "set_units -resistance kohm\n", "bad.sdc:1:", "set_units has no option -resistance"),
            ],
        );
    }

    #[test]
    fn unit_forms() {
        for (text, suffix, scale) in [
            ("ps", 's', Some(1e-12)),
            ("1ps", 's', Some(1e-12)),
            ("1.0PS", 's', None),
            ("1.0pS", 's', Some(1e-12)),
            ("10ns", 's', Some(1e-8)),
            ("1000fs", 's', Some(1e-12)),
            ("s", 's', Some(1.0)),
            ("2ps", 's', None),
            ("1.5ps", 's', None),
            ("ff", 'f', Some(1e-15)),
            ("fF", 'f', Some(1e-15)),
            ("kF", 'f', Some(1e3)),
            ("xF", 'f', None),
            ("ps", 'f', None),
            ("", 's', None),
        ] {
            let found = unit_scale(text, suffix);
            eprintln!("{text:?}: {found:?}");
            match (found, scale) {
                (Some(found), Some(scale)) => assert!((found / scale - 1.0).abs() < 1e-12, "{text}: {found}"),
                (found, scale) => assert_eq!(found, scale, "{text}"),
            }
        }
    }

    #[test]
    fn flow_constraints_of_gcd() {
        let netlist = read_verilog(&project_file("tests/cases/sdc/gcd_ports.v")).unwrap();
        let own = read_sdc(&project_file("tests/fixtures/sdc/gcd_constraint.sdc"), &netlist).unwrap();
        let written = read_sdc(&project_file("tests/fixtures/sdc/gcd_1_synth.sdc"), &netlist).unwrap();
        for (name, constraints) in [("gcd_constraint.sdc", &own), ("gcd_1_synth.sdc", &written)] {
            eprintln!(
                "{name}: {} clocks, {} input and {} output ports with delays",
                constraints.clocks.len(),
                constraints.input_delays.len(),
                constraints.output_delays.len()
            );
            assert_eq!(constraints.design.as_deref(), Some("gcd"));
            let [clock] = constraints.clocks.as_slice() else { panic!("{name}: {:?}", constraints.clocks) };
            assert_eq!((clock.name.as_str(), clock.period_ps, clock.waveform_ps), ("core_clock", 310.0, (0.0, 155.0)));
            assert_eq!(clock.ports, ["clk"]);

            // 35 inputs and 18 outputs at 20 % of the period, none on the clock
            assert_eq!(constraints.input_delays.len() + constraints.output_delays.len(), 53);
            assert_eq!((constraints.input_delays.len(), constraints.output_delays.len()), (35, 18));
            assert!(!constraints.input_delays.contains_key("clk"));
            for delays in constraints.input_delays.values().chain(constraints.output_delays.values()) {
                let [delay] = delays.as_slice() else { panic!("{name}: {delays:?}") };
                assert_eq!((delay.clock.as_str(), delay.clock_fall), ("core_clock", false));
                assert_eq!(
                    (delay.max_ps, delay.min_ps),
                    (edges(Some(62.0), Some(62.0)), edges(Some(62.0), Some(62.0)))
                );
            }
            assert_eq!(constraints.input_delay["req_msg[31]"], edges(62.0, 62.0));
            assert_eq!(constraints.input_delay["clk"], edges(0.0, 0.0));
        }

        // Both give the same constraints but for their lines
        assert_eq!(own.input_delays["reset"][0].line, 14);
        assert_eq!(written.input_delays["reset"][0].line, 42);
        let without_lines = |constraints: &Constraints| {
            let mut constraints = constraints.clone();
            constraints.clocks.iter_mut().for_each(|clock| clock.line = 0);
            for delays in constraints.input_delays.values_mut().chain(constraints.output_delays.values_mut()) {
                delays.iter_mut().for_each(|delay| delay.line = 0);
            }
            constraints
        };
        assert_eq!(without_lines(&own), without_lines(&written));
    }
}
