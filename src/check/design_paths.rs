// design-paths: ucslew path on the flow's gcd against ngspice

use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};
use serde::Deserialize;

use super::flow::{FLOW_FOLDER, read_case, synthesise_once};
use super::opensta::OpenstaCase;
use super::spice_paths::{GATED_MODEL, RELATIVE_LIMIT};
use super::{CheckContext, Log};
use crate::config::Config;
use crate::edge::Edge;
use crate::liberty::timing::TimingLibrary;
use crate::path::cut::state_levels;
use crate::path::report::{PathReport, error_pct};
use crate::path::run::StartRamp;
use crate::path::{PathRequest, run_path};
use crate::spice::batch::run_batch;
use crate::spice::format_value;
use crate::sta::loads::LibertyLoads;
use crate::sta::sdc::Constraints;
use crate::sta::timer::{Driver, Graph, Kind};
use crate::sta::verilog::{Netlist, opensta_name};
use crate::sta::{Design, LoadModel, PathSelection, kit_libraries, read_liberty_design};
use crate::transistor::KitCells;
use crate::transistor::deck::CellModel;

/// The case file, below the project root.
pub const CASE_FILE: &str = "tests/cases/design_paths/gcd.toml";

/// Largest share of the hand deck's stage delay that the cut's may differ by.
pub const STAGE_LIMIT: f64 = 0.02;

/// Measures of the hand deck: the ramp's crossing and the stage output's.
pub const RAMP_MEASURE: &str = "ramp_50";
pub const STAGE_MEASURE: &str = "stage_50";

/// The heading of the hand deck's node table.
const NODE_TABLE: &str = "Nodes of the netlist's nets:";

/// Supply nodes of the hand deck.
const POWER_NODE: &str = "vdd";
const GROUND_NODE: &str = "vss";

/// Index of the gated model in `LoadModel::ALL`.
fn gated_index() -> usize {
    LoadModel::ALL.iter().position(|model| *model == GATED_MODEL).expect("the gated model is a load model")
}

/// The case file: the flow design, its paths and the hand deck of one stage.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CaseFile {
    /// The flow case, tests/cases/flow/<flow>.toml; its flavour is the cases'.
    pub flow: String,
    pub corner: String,
    #[serde(rename = "case")]
    pub cases: Vec<PathCase>,
    pub stage: StageCase,
}

/// One path of the design, picked as `ucslew path` picks it.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PathCase {
    pub name: String,
    pub from: Option<String>,
    pub through: Option<String>,
    pub to: Option<String>,
    /// True where the start's ramp must be raised to the least slew, so that
    /// the case covers design review finding 21.
    #[serde(default)]
    pub raised_ramp: bool,
}

impl PathCase {
    pub fn selection(&self) -> PathSelection {
        PathSelection { from: self.from.clone(), through: self.through.clone(), to: self.to.clone() }
    }

    /// The case's options as the command line takes them.
    fn options(&self) -> String {
        let options: Vec<String> = [("from", &self.from), ("through", &self.through), ("to", &self.to)]
            .iter()
            .filter_map(|(name, value)| value.as_ref().map(|value| format!("--{name} {value}")))
            .collect();
        if options.is_empty() { "the worst path".to_string() } else { options.join(" ") }
    }
}

/// The hand deck of the first stage of one case's path.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StageCase {
    pub case: String,
    /// The deck, beside the case file.
    pub deck: String,
}

/// Reads the case file. A missing or garbled file, no case, two cases of one
/// name, a stage of no case or no case that covers finding 21 fails.
pub fn read_cases(path: &Path) -> Result<CaseFile> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read the case file {}", path.display()))?;
    let file: CaseFile = toml::from_str(&text).with_context(|| format!("cannot read the case file {}", path.display()))?;
    let at = path.display();
    if file.cases.is_empty() {
        bail!("{at} has no case");
    }
    let mut names = BTreeSet::new();
    for case in &file.cases {
        if case.name.trim().is_empty() {
            bail!("{at}: a case has an empty name");
        }
        if !names.insert(case.name.as_str()) {
            bail!("{at}: two cases are named {}", case.name);
        }
    }
    if !names.contains(file.stage.case.as_str()) {
        bail!("{at}: the stage deck is of case {}, which the file lacks", file.stage.case);
    }
    if !file.cases.iter().any(|case| case.raised_ramp) {
        bail!("{at}: no case has raised_ramp = true, so none covers design review finding 21");
    }
    Ok(file)
}

/// A case's figures, as the gate reads them.
#[derive(Debug, Clone, PartialEq)]
pub struct PathFigures {
    pub stages: usize,
    /// Path delay per model, in the order of `LoadModel::ALL`, in ps.
    pub delay_ps: [f64; 4],
    pub spice_delay_ps: f64,
    pub ramp: StartRamp,
    /// The model closest to ngspice and its error in per cent.
    pub least: (LoadModel, f64),
    pub seconds: f64,
}

impl PathFigures {
    pub fn of(report: &PathReport) -> PathFigures {
        PathFigures {
            stages: report.stages.len(),
            delay_ps: report.delay_ps,
            spice_delay_ps: report.spice_delay_ps,
            ramp: report.ramp,
            least: report.least_error(),
            seconds: report.seconds,
        }
    }

    /// Each model's path delay error against ngspice, in per cent.
    pub fn errors_pct(&self) -> [f64; 4] {
        self.delay_ps.map(|delay| error_pct(delay, self.spice_delay_ps))
    }
}

/// True when an error in per cent is inside a limit given as a share.
pub fn within_pct(error_pct: f64, limit: f64) -> bool {
    error_pct.abs() <= 100.0 * limit
}

/// Why a case fails, empty when it passes: ngspice's delay must be a
/// positive number, the gated model's within 10 % of it, and a case that
/// covers finding 21 must start from a raised ramp.
pub fn judge_path(case: &PathCase, figures: &PathFigures) -> Vec<String> {
    let mut reasons = Vec::new();
    if figures.spice_delay_ps.is_finite() && figures.spice_delay_ps > 0.0 {
        let error = figures.errors_pct()[gated_index()];
        if !within_pct(error, RELATIVE_LIMIT) {
            reasons.push(format!(
                "the {} path delay {:.4} ps is {error:+.2} % off ngspice's {:.4} ps, past the {} % limit",
                GATED_MODEL.name(),
                figures.delay_ps[gated_index()],
                figures.spice_delay_ps,
                100.0 * RELATIVE_LIMIT
            ));
        }
    } else {
        reasons.push(format!("ngspice gives the path a delay of {} ps", figures.spice_delay_ps));
    }
    if case.raised_ramp && !figures.ramp.raised() {
        reasons.push(format!(
            "the start ramp is not raised (STA's slew {:.4} ps, the deck's {:.4} ps), so the case no longer covers design review finding 21",
            figures.ramp.sta_slew_ps, figures.ramp.slew_ps
        ));
    }
    reasons
}

/// The cut's stage delay against the hand deck's: the error in per cent, or
/// why it fails. Both delays must be positive numbers.
pub fn judge_stage(hand_ps: f64, cut_ps: f64) -> std::result::Result<f64, String> {
    for (side, value) in [("the hand deck", hand_ps), ("the cut", cut_ps)] {
        if !(value.is_finite() && value > 0.0) {
            return Err(format!("{side} gives the stage a delay of {value} ps"));
        }
    }
    let error = error_pct(cut_ps, hand_ps);
    if within_pct(error, STAGE_LIMIT) {
        Ok(error)
    } else {
        Err(format!(
            "the cut's stage delay {cut_ps:.4} ps is {error:+.2} % off the hand deck's {hand_ps:.4} ps, past the {} % limit",
            100.0 * STAGE_LIMIT
        ))
    }
}

/// A case run and judged.
pub struct CaseOutcome {
    pub name: String,
    pub report: Option<PathReport>,
    /// Why the case fails, empty when it passes.
    pub reasons: Vec<String>,
}

/// Runs `ucslew path` on one case of a design and judges it; a run that
/// fails is a failed case with ucslew path's message.
pub fn run_case(context: &CheckContext, flavour: &str, corner: &str, design: &OpenstaCase, case: &PathCase) -> CaseOutcome {
    let request = PathRequest {
        netlist: design.netlist.clone(),
        sdc: design.sdc.clone(),
        flavour: flavour.to_string(),
        corner: corner.to_string(),
        libraries: Vec::new(),
        selection: case.selection(),
    };
    eprintln!("design-paths {}: ucslew path on {} at {flavour} {corner}, {}", case.name, design.name, case.options());
    match run_path(context.config, &request, &context.build, context.workers) {
        Ok(report) => {
            let reasons = judge_path(case, &PathFigures::of(&report));
            CaseOutcome { name: case.name.clone(), report: Some(report), reasons }
        }
        Err(error) => {
            CaseOutcome { name: case.name.clone(), report: None, reasons: vec![format!("ucslew path failed: {error:#}")] }
        }
    }
}

/// The summary row of a case.
pub fn summary_row(name: &str, figures: Option<&PathFigures>, passed: bool) -> String {
    let verdict = if passed { "PASS" } else { "FAIL" };
    let Some(figures) = figures else {
        return format!("| {name} | - | - | - | - | - | - | - | {verdict} |");
    };
    let errors = figures.errors_pct();
    let others: Vec<String> = LoadModel::ALL
        .iter()
        .enumerate()
        .filter(|(index, _)| *index != gated_index())
        .map(|(index, _)| format!("{:+.2} %", errors[index]))
        .collect();
    format!(
        "| {name} | {} | {:+.2} % | {} | {} ({:+.2} %) | {:.1} s | {verdict} |",
        figures.stages,
        errors[gated_index()],
        others.join(" | "),
        figures.least.0.name(),
        figures.least.1,
        figures.seconds
    )
}

/// The summary table's heading.
fn summary_heading() -> [String; 2] {
    let others: Vec<&str> =
        LoadModel::ALL.iter().filter(|model| **model != GATED_MODEL).map(|model| model.name()).collect();
    [
        format!("| case | stages | {} (gated) | {} | least error | run time | verdict |", GATED_MODEL.name(), others.join(" | ")),
        format!("|---|---|---|{}---|---|---|", "---|".repeat(others.len())),
    ]
}

/// The stage that a hand deck holds, as a path report gives it.
#[derive(Debug, Clone, PartialEq)]
pub struct StageSpec {
    pub instance: String,
    /// The input on the path and the output.
    pub input: String,
    pub output: String,
    pub start_edge: Edge,
    pub edge: Edge,
    pub ramp: StartRamp,
    /// Side levels of the cut's instances, by instance and pin.
    pub levels: BTreeMap<String, BTreeMap<String, bool>>,
}

/// Reads side levels as the path report prints them, "A=1* B=0" (`*` marks
/// a constant of the design); "-" is none.
pub fn report_levels(label: &str) -> Result<BTreeMap<String, bool>> {
    state_levels(&label.replace('*', ""))
}

impl StageSpec {
    /// The first stage of a report's path, with the side levels of the cut.
    pub fn of(report: &PathReport) -> Result<StageSpec> {
        let first = report.stages.first().ok_or_else(|| anyhow!("the path of {} has no stage", report.design))?;
        let (instance, output) =
            first.pin.rsplit_once('/').ok_or_else(|| anyhow!("stage pin {} names no instance", first.pin))?;
        let mut levels = BTreeMap::new();
        for (name, _, label, _) in &report.states {
            levels.insert(name.clone(), report_levels(label).with_context(|| format!("side levels of {name}"))?);
        }
        for (name, _, state) in &report.receiver_states {
            // Take "A rise: B=1" after its pin and edge
            let (_, label) = state.split_once(": ").ok_or_else(|| anyhow!("receiver state {state:?} of {name}"))?;
            levels.insert(name.clone(), report_levels(label).with_context(|| format!("side levels of {name}"))?);
        }
        Ok(StageSpec {
            instance: instance.to_string(),
            input: first.from.clone(),
            output: output.to_string(),
            start_edge: report.start_edge,
            edge: first.edge,
            ramp: report.ramp,
            levels,
        })
    }
}

/// One x line of a hand deck.
#[derive(Debug, Clone, PartialEq)]
pub struct DeckInstance {
    pub name: String,
    pub cell: String,
    pub nodes: Vec<String>,
    pub line: usize,
}

/// What a capacitor of a hand deck stands for.
#[derive(Debug, Clone, PartialEq)]
pub enum DeckLoad {
    /// A net's liberty load, the larger of rise and fall.
    Liberty(String),
    /// An output port's set_load.
    Port(String),
}

/// One capacitor to ground of a hand deck.
#[derive(Debug, Clone, PartialEq)]
pub struct DeckCapacitor {
    pub node: String,
    pub load: DeckLoad,
    pub line: usize,
}

/// A crossing measure: `when v(NODE)=VOLTS rise=1` or `fall=1`.
#[derive(Debug, Clone, PartialEq)]
pub struct Crossing {
    pub node: String,
    pub volts: f64,
    pub edge: Edge,
}

/// A hand deck as read: its node table, x lines, capacitors and measures.
#[derive(Debug, Clone)]
pub struct HandDeck {
    pub origin: String,
    pub text: String,
    /// Node and net of each row of the node table.
    pub table: Vec<(String, String)>,
    pub instances: Vec<DeckInstance>,
    pub capacitors: Vec<DeckCapacitor>,
    pub ramp: Crossing,
    pub stage: Crossing,
    pub vdd: f64,
    pub temperature: f64,
}

/// Reads a placeholder's name and argument: "LIBERTY_LOAD _015_" for `@LIBERTY_LOAD _015_@`.
fn placeholder(text: &str) -> Option<&str> {
    text.strip_prefix('@').and_then(|rest| rest.strip_suffix('@'))
}

/// Reads a crossing measure's words after its name.
fn crossing(words: &[&str], at: &str) -> Result<Crossing> {
    let [when, probe, count] = words else { bail!("{at}: a crossing reads `when v(NODE)=VOLTS rise=1` or `fall=1`") };
    if !when.eq_ignore_ascii_case("when") {
        bail!("{at}: a crossing reads `when v(NODE)=VOLTS rise=1` or `fall=1`");
    }
    let (node, volts) = probe
        .strip_prefix("v(")
        .and_then(|rest| rest.split_once(")="))
        .ok_or_else(|| anyhow!("{at}: {probe} is not v(NODE)=VOLTS"))?;
    let volts: f64 = volts.parse().map_err(|_| anyhow!("{at}: {volts} is not a voltage"))?;
    let edge = match count.to_ascii_lowercase().as_str() {
        "rise=1" => Edge::Rise,
        "fall=1" => Edge::Fall,
        _ => bail!("{at}: {count} is not rise=1 or fall=1"),
    };
    Ok(Crossing { node: node.to_ascii_lowercase(), volts, edge })
}

impl HandDeck {
    /// Reads a hand deck. A node table row, x line, capacitor or measure that
    /// does not read fails with its line.
    pub fn parse(text: &str, origin: &str) -> Result<HandDeck> {
        let mut table = Vec::new();
        let mut instances = Vec::new();
        let mut capacitors = Vec::new();
        let mut crossings: BTreeMap<String, Crossing> = BTreeMap::new();
        let mut vdd = None;
        let mut temperature = None;
        let mut in_table = false;
        for (index, line) in text.lines().enumerate() {
            let at = format!("{origin}:{}", index + 1);
            let trimmed = line.trim();

            // Read the node table in the comments
            if let Some(comment) = trimmed.strip_prefix('*') {
                let comment = comment.trim();
                if comment == NODE_TABLE {
                    in_table = true;
                } else if in_table {
                    match comment.split_once(" = ") {
                        Some((node, net)) if !node.trim().is_empty() && !net.trim().is_empty() => {
                            table.push((node.trim().to_ascii_lowercase(), net.trim().to_string()))
                        }
                        _ => in_table = false,
                    }
                }
                continue;
            }
            in_table = false;
            let words: Vec<&str> = trimmed.split_whitespace().collect();
            let Some(first) = words.first() else { continue };
            let lower = first.to_ascii_lowercase();

            // Instances, capacitors, measures and the supply
            if lower.starts_with('x') {
                if words.len() < 3 || first.len() < 2 {
                    bail!("{at}: an x line reads `xINSTANCE NODE... CELL`");
                }
                instances.push(DeckInstance {
                    name: first[1..].to_string(),
                    cell: words[words.len() - 1].to_string(),
                    nodes: words[1..words.len() - 1].iter().map(|node| node.to_ascii_lowercase()).collect(),
                    line: index + 1,
                });
            } else if lower.starts_with('c') {
                if words.len() < 4 || words[2] != "0" {
                    bail!("{at}: a capacitor reads `cNAME NODE 0 @LIBERTY_LOAD NET@` or `@PORT_LOAD PORT@`");
                }
                let value = words[3..].join(" ");
                let load = match placeholder(&value).and_then(|inner| inner.split_once(' ')) {
                    Some(("LIBERTY_LOAD", net)) => DeckLoad::Liberty(net.trim().to_string()),
                    Some(("PORT_LOAD", port)) => DeckLoad::Port(port.trim().to_string()),
                    _ => bail!("{at}: the capacitor's value {value} is not @LIBERTY_LOAD NET@ or @PORT_LOAD PORT@"),
                };
                capacitors.push(DeckCapacitor { node: words[1].to_ascii_lowercase(), load, line: index + 1 });
            } else if lower == ".meas" && words.len() > 2 {
                let name = words[2].to_ascii_lowercase();
                if name == RAMP_MEASURE || name == STAGE_MEASURE {
                    crossings.insert(name, crossing(&words[3..], &at)?);
                }
            } else if lower == ".param" && words.len() == 4 && words[1].eq_ignore_ascii_case("vdd") && words[2] == "=" {
                vdd = Some(words[3].parse::<f64>().map_err(|_| anyhow!("{at}: vdd = {} is not a number", words[3]))?);
            } else if lower == ".temp" && words.len() == 2 {
                temperature = Some(words[1].parse::<f64>().map_err(|_| anyhow!("{at}: .temp {} is not a number", words[1]))?);
            }
        }
        if table.is_empty() {
            bail!("{origin} has no node table (a comment line `* {NODE_TABLE}` and rows `*   NODE = NET`)");
        }
        let mut take = |name: &str| crossings.remove(name).ok_or_else(|| anyhow!("{origin} has no measure {name}"));
        let ramp = take(RAMP_MEASURE)?;
        let stage = take(STAGE_MEASURE)?;
        Ok(HandDeck {
            origin: origin.to_string(),
            text: text.to_string(),
            table,
            instances,
            capacitors,
            ramp,
            stage,
            vdd: vdd.ok_or_else(|| anyhow!("{origin} has no `.param vdd = VOLTS` line"))?,
            temperature: temperature.ok_or_else(|| anyhow!("{origin} has no `.temp` line"))?,
        })
    }

    /// The cells of the x lines, each once.
    pub fn cells(&self) -> Vec<String> {
        let cells: BTreeSet<String> = self.instances.iter().map(|instance| instance.cell.clone()).collect();
        cells.into_iter().collect()
    }

    /// The deck with every placeholder outside comments filled, and its
    /// measures apart, as the batch run takes them. A placeholder without a
    /// value fails.
    pub fn filled(&self, values: &BTreeMap<String, String>) -> Result<(String, Vec<String>)> {
        let mut deck = String::new();
        let mut measures = Vec::new();
        for (index, line) in self.text.lines().enumerate() {
            if line.trim_start().starts_with('*') {
                deck.push_str(line);
                deck.push('\n');
                continue;
            }

            // Fill from the left, each @NAME@ in turn
            let mut filled = String::new();
            let mut rest = line;
            while let Some(open) = rest.find('@') {
                let close = rest[open + 1..]
                    .find('@')
                    .ok_or_else(|| anyhow!("{}:{}: an @ opens no placeholder", self.origin, index + 1))?;
                let name = &rest[open + 1..open + 1 + close];
                let value = values
                    .get(name)
                    .ok_or_else(|| anyhow!("{}:{}: no value for the placeholder @{name}@", self.origin, index + 1))?;
                filled.push_str(&rest[..open]);
                filled.push_str(value);
                rest = &rest[open + close + 2..];
            }
            filled.push_str(rest);
            match filled.trim_start().strip_prefix(".meas ") {
                Some(measure) => measures.push(measure.trim().to_string()),
                None => {
                    deck.push_str(&filled);
                    deck.push('\n');
                }
            }
        }
        Ok((deck, measures))
    }
}

/// Two names of one net, port or instance: as the netlist prints them, or as
/// a deck writes them without an escaped name's closing space.
fn same_name(left: &str, right: &str) -> bool {
    opensta_name(left) == opensta_name(right)
}

/// The instance of a graph by name.
fn instance_index(graph: &Graph, name: &str) -> Option<usize> {
    graph.instances.iter().position(|placed| same_name(&placed.name, name))
}

/// Holds the deck's instances to the netlist: each must be there, of the
/// deck's cell, or the check fails naming it.
pub fn check_instances(deck: &HandDeck, graph: &Graph) -> Result<()> {
    for instance in &deck.instances {
        let at = format!("{}:{}", deck.origin, instance.line);
        let Some(index) = instance_index(graph, &instance.name) else {
            bail!("{at}: instance {} of the hand deck is not in {}", instance.name, graph.origin);
        };
        let cell = &graph.instances[index].cell.name;
        if *cell != instance.cell {
            bail!("{at}: instance {} is a {} in the deck and a {cell} in {}", instance.name, instance.cell, graph.origin);
        }
    }
    Ok(())
}

/// Two levels of a stage's fanout in the netlist.
#[derive(Debug, Clone, PartialEq)]
pub struct Fanout {
    /// The stage, then each level's receivers, with what each is.
    pub instances: Vec<(usize, String)>,
    pub start: usize,
    pub output: usize,
    /// Every net the node table must map: the start, the stage's outputs and
    /// both levels' outputs.
    pub nets: BTreeSet<usize>,
    /// The second level's output nets, each lumped at its liberty load.
    pub lumped: BTreeSet<usize>,
    /// Output ports on the nets before the third level, with their nets.
    pub ports: Vec<(String, usize)>,
}

/// The net on an instance's pin.
fn pin_net(graph: &Graph, instance: usize, pin: &str) -> Result<usize> {
    let placed = &graph.instances[instance];
    let node = placed
        .inputs
        .iter()
        .chain(&placed.outputs)
        .find(|&&node| graph.nodes[node].pin == pin)
        .ok_or_else(|| anyhow!("{} ({}) has no pin {pin}", placed.name, placed.cell.name))?;
    graph.nodes[*node].net.ok_or_else(|| anyhow!("pin {pin} of {} is on no net", placed.name))
}

/// The stage's fanout: every receiver of its outputs, every receiver of
/// theirs, and the nets that the third level stands on.
pub fn fanout(graph: &Graph, spec: &StageSpec) -> Result<Fanout> {
    let stage = instance_index(graph, &spec.instance)
        .ok_or_else(|| anyhow!("the stage's instance {} is not in {}", spec.instance, graph.origin))?;
    let start = pin_net(graph, stage, &spec.input)?;
    let output = pin_net(graph, stage, &spec.output)?;
    let outputs_of =
        |instance: usize| -> Vec<usize> { graph.instances[instance].outputs.iter().filter_map(|&node| graph.nodes[node].net).collect() };

    // Walk two levels of receivers
    let mut instances = vec![(stage, "the stage".to_string())];
    let mut nets = BTreeSet::from([start]);
    let mut ports = Vec::new();
    let mut level = outputs_of(stage);
    for depth in 1..=2 {
        let mut next = Vec::new();
        for &net in &level {
            nets.insert(net);
            for &receiver in &graph.nets[net].receivers {
                let node = &graph.nodes[receiver];
                match node.kind {
                    Kind::CellInput { instance } if !instances.iter().any(|(chosen, _)| *chosen == instance) => {
                        instances.push((instance, format!("a level {depth} receiver, of net {}", graph.nets[net].name)));
                        next.extend(outputs_of(instance));
                    }
                    Kind::OutputPort if !ports.iter().any(|(port, _)| *port == node.name) => ports.push((node.name.clone(), net)),
                    _ => {}
                }
            }
        }
        level = next;
    }
    let lumped: BTreeSet<usize> = level.into_iter().filter(|net| !nets.contains(net)).collect();
    nets.extend(&lumped);
    Ok(Fanout { instances, start, output, nets, lumped, ports })
}

/// The rail node of a level.
fn rail(level: bool) -> &'static str {
    if level { POWER_NODE } else { GROUND_NODE }
}

/// What one port of an x line must connect to.
enum Expected {
    Node(String),
    Level(bool),
    /// A side input: either rail.
    Side,
}

/// Holds a hand deck to the netlist's graph, the prepared cells and the
/// stage: the deck must hold the stage and two levels of its fanout and no
/// other instance, map every net of them in its node table, connect every
/// port as the netlist does (side inputs to a rail, at the cut's level where
/// the cut holds the instance), lump each third-level load as its net's
/// liberty load, put each port's set_load on its net, and measure the ramp
/// and the stage output. Gives the fanout.
pub fn check_deck(deck: &HandDeck, graph: &Graph, cells: &BTreeMap<String, CellModel>, spec: &StageSpec) -> Result<Fanout> {
    let origin = &deck.origin;
    check_instances(deck, graph)?;
    let fanout = fanout(graph, spec)?;

    // Hold the instances to the fanout
    for (index, why) in &fanout.instances {
        let name = &graph.instances[*index].name;
        if !deck.instances.iter().any(|instance| same_name(&instance.name, name)) {
            bail!("{origin} leaves out {name} ({}), {why}", graph.instances[*index].cell.name);
        }
    }
    for instance in &deck.instances {
        let index = instance_index(graph, &instance.name).expect("checked above");
        if !fanout.instances.iter().any(|(chosen, _)| *chosen == index) {
            bail!("{origin}:{}: {} is neither the stage nor a receiver within two levels of it", instance.line, instance.name);
        }
    }

    // Map the node table to nets
    let mut node_of: BTreeMap<usize, String> = BTreeMap::new();
    let mut net_of: BTreeMap<String, usize> = BTreeMap::new();
    for (node, net_name) in &deck.table {
        let net = graph
            .nets
            .iter()
            .position(|net| same_name(&net.name, net_name))
            .ok_or_else(|| anyhow!("{origin}: the node table maps {node} to net {net_name}, which {} lacks", graph.origin))?;
        if !fanout.nets.contains(&net) {
            bail!("{origin}: the node table maps {node} to net {net_name}, which is not the start's, the stage's or a receiver's output");
        }
        if [POWER_NODE, GROUND_NODE, "0"].contains(&node.as_str()) || net_of.insert(node.clone(), net).is_some() {
            bail!("{origin}: the node table gives node {node} twice or to a supply");
        }
        if node_of.insert(net, node.clone()).is_some() {
            bail!("{origin}: the node table maps net {net_name} twice");
        }
    }
    for net in &fanout.nets {
        if !node_of.contains_key(net) {
            bail!("{origin}: the node table has no node for net {}", graph.nets[*net].name);
        }
    }

    // Hold each x line's nodes to the netlist's pins
    for instance in &deck.instances {
        let at = format!("{origin}:{}", instance.line);
        let placed = &graph.instances[instance_index(graph, &instance.name).expect("checked above")];
        let model = cells.get(&instance.cell).ok_or_else(|| anyhow!("{at}: cell {} was not prepared", instance.cell))?;
        let ports = &model.prepared.ports;
        if ports.len() != instance.nodes.len() {
            bail!("{at}: x{} has {} nodes, and {} has the ports {}", instance.name, instance.nodes.len(), instance.cell, ports.join(" "));
        }
        let mut held = BTreeMap::new();
        for (port, node) in ports.iter().zip(&instance.nodes) {
            let expected = if *port == model.power {
                Expected::Node(POWER_NODE.to_string())
            } else if *port == model.ground {
                Expected::Node(GROUND_NODE.to_string())
            } else {
                let pin = placed
                    .inputs
                    .iter()
                    .chain(&placed.outputs)
                    .find(|&&node| graph.nodes[node].pin == *port)
                    .ok_or_else(|| anyhow!("{at}: port {port} of {} is no pin of {} in the netlist", instance.cell, instance.name))?;
                match (placed.tied.get(port), graph.nodes[*pin].net) {
                    (Some(level), _) => Expected::Level(*level),
                    (None, Some(net)) => match (node_of.get(&net), graph.nets[net].driver) {
                        (Some(node), _) => Expected::Node(node.clone()),
                        (None, Some(Driver::Constant(level))) => Expected::Level(level),
                        (None, _) => Expected::Side,
                    },
                    (None, None) => bail!("{at}: pin {port} of {} is on no net, which the deck cannot hold", instance.name),
                }
            };
            match expected {
                Expected::Node(wanted) if *node != wanted => {
                    bail!("{at}: port {port} of {} is on node {node}, and the netlist puts it on {wanted}", instance.name)
                }
                Expected::Level(level) if node != rail(level) => {
                    bail!("{at}: port {port} of {} is on node {node}, and the netlist ties it to {}", instance.name, rail(level))
                }
                Expected::Side if node != POWER_NODE && node != GROUND_NODE => {
                    bail!("{at}: side input {port} of {} is on node {node}, not held at {POWER_NODE} or {GROUND_NODE}", instance.name)
                }
                Expected::Side | Expected::Level(_) => {
                    held.insert(port.clone(), node == POWER_NODE);
                }
                Expected::Node(_) => {}
            }
        }

        // Hold the side levels to the cut's
        let cut = spec.levels.iter().find(|(name, _)| same_name(name, &instance.name)).map(|(_, levels)| levels);
        for (pin, level) in cut.into_iter().flatten() {
            match held.get(pin) {
                Some(found) if found == level => {}
                Some(_) => bail!("{at}: {} holds {pin} at {}, and the cut at {}", instance.name, u8::from(!*level), u8::from(*level)),
                None => bail!("{at}: the cut holds {pin} of {} at {}, and the deck does not hold it at DC", instance.name, u8::from(*level)),
            }
        }
    }

    // Hold the capacitors to the third level's loads and the ports
    let mut lumped = BTreeSet::new();
    let mut loaded_ports = BTreeSet::new();
    for capacitor in &deck.capacitors {
        let at = format!("{origin}:{}", capacitor.line);
        let net = *net_of.get(&capacitor.node).ok_or_else(|| anyhow!("{at}: node {} is not in the node table", capacitor.node))?;
        let net_name = &graph.nets[net].name;
        match &capacitor.load {
            DeckLoad::Liberty(named) if same_name(named, net_name) && fanout.lumped.contains(&net) => {
                if !lumped.insert(net) {
                    bail!("{at}: net {net_name} carries its liberty load twice");
                }
            }
            DeckLoad::Liberty(named) => {
                bail!("{at}: a liberty load of {named} on node {}, which is net {net_name}; only the second level's outputs carry their nets' loads", capacitor.node)
            }
            DeckLoad::Port(port) => match fanout.ports.iter().find(|(name, _)| same_name(name, port)) {
                Some((name, on)) if *on == net => {
                    if !loaded_ports.insert(name.clone()) {
                        bail!("{at}: port {name} carries its set_load twice");
                    }
                }
                _ => bail!("{at}: port {port} is not an output port on net {net_name} within two levels"),
            },
        }
    }
    for net in &fanout.lumped {
        if !lumped.contains(net) {
            bail!("{origin}: net {} of the third level carries no @LIBERTY_LOAD {}@ capacitor", graph.nets[*net].name, graph.nets[*net].name);
        }
    }
    for (port, _) in &fanout.ports {
        if !loaded_ports.contains(port) {
            bail!("{origin}: output port {port} carries no @PORT_LOAD {port}@ capacitor");
        }
    }

    // Measure the ramp on the start and the stage's output
    for (name, crossing, net, edge) in [
        (RAMP_MEASURE, &deck.ramp, fanout.start, spec.start_edge),
        (STAGE_MEASURE, &deck.stage, fanout.output, spec.edge),
    ] {
        if net_of.get(&crossing.node) != Some(&net) || crossing.edge != edge {
            bail!(
                "{origin}: measure {name} takes the {} of node {}, and the path has a {edge} on net {}",
                crossing.edge,
                crossing.node,
                graph.nets[net].name
            );
        }
    }
    Ok(fanout)
}

/// Where the hand deck's run goes, below the build folder.
pub fn stage_folder(build: &Path) -> PathBuf {
    build.join("check").join("design-paths").join("stage")
}

/// A netlist read with the kit's Liberty of its cells, as the calculator reads it.
pub struct ReadNetlist {
    pub netlist: Netlist,
    pub libraries: Vec<TimingLibrary>,
    pub constraints: Constraints,
}

/// Reads a design's netlist and constraints with the kit's Liberty.
pub fn read_netlist(config: &Config, flavour: &str, corner: &str, design: &OpenstaCase) -> Result<ReadNetlist> {
    let libraries = kit_libraries(config, config.flavour(flavour)?, config.corner(corner)?, &design.netlist)?;
    let read = Design {
        netlist: design.netlist.clone(),
        libraries,
        sdc: design.sdc.clone(),
        load_model: LoadModel::Liberty,
        caps: None,
    };
    let (netlist, libraries, constraints) = read_liberty_design(&read)?;
    Ok(ReadNetlist { netlist, libraries, constraints })
}

/// Reads a hand deck file.
pub fn read_deck(path: &Path) -> Result<HandDeck> {
    let origin = path.display().to_string();
    let text = fs::read_to_string(path).with_context(|| format!("cannot read the hand deck {origin}"))?;
    HandDeck::parse(&text, &origin)
}

/// Holds the hand deck's instances to a design, for a run without a path
/// report: the check still names an instance that the netlist lost.
pub fn hold_instances(config: &Config, flavour: &str, corner: &str, deck_path: &Path, design: &OpenstaCase) -> Result<()> {
    let deck = read_deck(deck_path)?;
    let read = read_netlist(config, flavour, corner, design)?;
    check_instances(&deck, &Graph::build(&read.netlist, &read.libraries)?)
}

/// Runs the hand deck of a stage: holds it to the netlist, fills its
/// placeholders and runs it in its own ngspice process. Gives the stage's
/// delay from the ramp's crossing to the output's, in ps.
pub fn run_hand_deck(
    config: &Config,
    flavour: &str,
    corner: &str,
    deck_path: &Path,
    design: &OpenstaCase,
    spec: &StageSpec,
    build: &Path,
) -> Result<f64> {
    let deck = read_deck(deck_path)?;
    let origin = &deck.origin;

    // Hold the deck's instances to the netlist before preparing cells
    let read = read_netlist(config, flavour, corner, design)?;
    let graph = Graph::build(&read.netlist, &read.libraries)?;
    check_instances(&deck, &graph)?;
    let kit = KitCells::load(config, flavour, corner, &deck.cells(), build)?;
    let fanout = check_deck(&deck, &graph, &kit.cells, spec)?;

    // Require the corner and thresholds that the deck is written for
    if deck.vdd != kit.corner.vdd || deck.temperature != kit.corner.temperature {
        bail!(
            "{origin} is written for {} V and {} C, and corner {corner} is {} V and {} C",
            deck.vdd,
            deck.temperature,
            kit.corner.vdd,
            kit.corner.temperature
        );
    }
    for (name, crossing, percent) in [
        (RAMP_MEASURE, &deck.ramp, kit.thresholds.input_pct.get(spec.start_edge)),
        (STAGE_MEASURE, &deck.stage, kit.thresholds.output_pct.get(spec.edge)),
    ] {
        let volts = kit.corner.vdd * percent / 100.0;
        if (crossing.volts - volts).abs() > 1e-9 {
            bail!("{origin}: measure {name} is at {} V, and the kit's threshold is {percent} % of {} V", crossing.volts, kit.corner.vdd);
        }
    }

    // Fill the placeholders
    let farads = kit.header.capacitance_farads()?;
    let loads = graph.net_loads(&read.constraints, &LibertyLoads)?;
    let mut values = BTreeMap::new();
    values.insert("MODEL_CARD".to_string(), kit.files.model_card.display().to_string());
    let includes: Vec<String> =
        deck.cells().iter().map(|cell| format!(".include \"{}\"", kit.cells[cell].prepared.path.display())).collect();
    values.insert("CELLS".to_string(), includes.join("\n"));
    values.insert("RAMP_TIME".to_string(), format_value(kit.thresholds.ramp_time(spec.start_edge, spec.ramp.slew_ps * 1e-12)));
    for capacitor in &deck.capacitors {
        let (name, value) = match &capacitor.load {
            DeckLoad::Liberty(net) => {
                let index = fanout.lumped.iter().find(|index| same_name(&graph.nets[**index].name, net)).expect("checked");
                (format!("LIBERTY_LOAD {net}"), loads[*index].rise.max(loads[*index].fall))
            }
            DeckLoad::Port(port) => {
                let (name, _) = fanout.ports.iter().find(|(name, _)| same_name(name, port)).expect("checked");
                (format!("PORT_LOAD {port}"), read.constraints.load.get(name).copied().unwrap_or(0.0))
            }
        };
        values.insert(name, format_value(value * farads));
    }
    let (text, measures) = deck.filled(&values)?;

    // Run it in its own process
    let folder = stage_folder(build);
    if folder.exists() {
        fs::remove_dir_all(&folder).with_context(|| format!("cannot empty {}", folder.display()))?;
    }
    eprintln!("design-paths: the hand deck {origin} in ngspice -b, in {}", folder.display());
    let measured = run_batch(&text, &measures, std::slice::from_ref(&kit.files.osdi), &folder, kit.point_budget)
        .with_context(|| format!("the hand deck {origin}"))?;
    let value = |name: &str| measured.get(name).copied().ok_or_else(|| anyhow!("{origin}: measure {name} is missing"));
    Ok((value(STAGE_MEASURE)? - value(RAMP_MEASURE)?) * 1e12)
}

/// Runs the check: synthesises the flow design, runs and judges every case,
/// and holds the stage of the hand deck to the cut's.
pub fn design_paths(context: &CheckContext, log: &mut Log) -> Result<bool> {
    let case_path = context.root.join(CASE_FILE);
    let file = read_cases(&case_path)?;
    let flow_path = context.root.join(FLOW_FOLDER).join(format!("{}.toml", file.flow));
    let flow_case = read_case(&flow_path)?;
    let (flavour, corner) = (flow_case.flavour.as_str(), file.corner.as_str());
    if !context.flavours.iter().any(|name| name == flavour) || !context.corners.iter().any(|name| name == corner) {
        bail!(
            "{} is timed at {flavour} {corner}, which the selection ({} at {}) leaves out",
            case_path.display(),
            context.flavours.join(", "),
            context.corners.join(", ")
        );
    }

    // Synthesise
    let design = synthesise_once(&flow_case, &context.build)?;
    log.say(format!("{}: {} with {}, {flavour} {corner}, the kit's Liberty", flow_case.name, design.netlist.display(), design.sdc.display()));

    // Run and judge each case
    let mut passed = true;
    let mut rows = Vec::new();
    let mut outcomes = Vec::new();
    for case in &file.cases {
        let outcome = run_case(context, flavour, corner, &design, case);
        log.say(format!("== case {}: {}", case.name, case.options()));
        if let Some(report) = &outcome.report {
            for line in report.text().lines() {
                log.say(line);
            }
        }
        let figures = outcome.report.as_ref().map(PathFigures::of);
        let verdict = outcome.reasons.is_empty();
        match &figures {
            Some(figures) if verdict => {
                log.say(format!(
                    "{}: {} error {:+.2} % (limit {} %): PASS\n",
                    case.name,
                    GATED_MODEL.name(),
                    figures.errors_pct()[gated_index()],
                    100.0 * RELATIVE_LIMIT
                ));
            }
            _ => {
                for reason in &outcome.reasons {
                    log.say(format!("{}: FAIL, {reason}", case.name));
                }
                log.say("");
            }
        }
        if let Some(figures) = &figures {
            log.figure(format!("{} {} error", case.name, GATED_MODEL.name()), figures.errors_pct()[gated_index()], "%");
        }
        passed &= verdict;
        rows.push(summary_row(&case.name, figures.as_ref(), verdict));
        outcomes.push(outcome);
    }

    // Hold the first stage of the stage case to the hand deck
    let deck_path = case_path.parent().expect("a file has a folder").join(&file.stage.deck);
    log.say(format!("== stage 1 of case {}: the hand deck {}", file.stage.case, deck_path.display()));
    let report = outcomes.iter().find(|outcome| outcome.name == file.stage.case).and_then(|outcome| outcome.report.as_ref());
    let stage = match report {
        Some(report) => StageSpec::of(report).and_then(|spec| {
            let cut_ps = report.stages[0].spice_delay_ps;
            let hand_ps = run_hand_deck(context.config, flavour, corner, &deck_path, &design, &spec, &context.build)?;
            Ok((spec, hand_ps, cut_ps))
        }),
        None => match hold_instances(context.config, flavour, corner, &deck_path, &design) {
            Ok(()) => Err(anyhow!("case {} has no path report; the deck's instances are in the netlist", file.stage.case)),
            Err(error) => Err(error.context(format!("case {} has no path report", file.stage.case))),
        },
    };
    let stage_row = match stage {
        Ok((spec, hand_ps, cut_ps)) => {
            let label = format!("{}/{} {}", spec.instance, spec.output, spec.edge);
            let verdict = judge_stage(hand_ps, cut_ps);
            match &verdict {
                Ok(error) => {
                    log.say(format!(
                        "stage {label}: hand deck {hand_ps:.4} ps, cut {cut_ps:.4} ps, error {error:+.2} % (limit {} %): PASS",
                        100.0 * STAGE_LIMIT
                    ));
                    log.figure("stage error", *error, "%");
                }
                Err(reason) => {
                    passed = false;
                    log.say(format!("stage {label}: FAIL, {reason}"));
                }
            }
            let error = error_pct(cut_ps, hand_ps);
            let verdict = if verdict.is_ok() { "PASS" } else { "FAIL" };
            format!("| {label} | {hand_ps:.4} | {cut_ps:.4} | {error:+.2} % | {verdict} |")
        }
        Err(error) => {
            passed = false;
            log.say(format!("stage: FAIL, {error:#}"));
            "| - | - | - | - | FAIL |".to_string()
        }
    };

    // Summary
    log.say("");
    log.say(format!("Path delay error against ngspice per case (gated: {}, {} %):", GATED_MODEL.name(), 100.0 * RELATIVE_LIMIT));
    for line in summary_heading() {
        log.say(line);
    }
    for row in rows {
        log.say(row);
    }
    log.say(format!("Stage delay of the cut against the hand deck ({} %):", 100.0 * STAGE_LIMIT));
    log.say("| stage | hand deck ps | cut ps | error | verdict |");
    log.say("|---|---|---|---|---|");
    log.say(stage_row);
    Ok(passed)
}

#[cfg(test)]
mod tests {
    use super::*;

    const ROOT: &str = env!("CARGO_MANIFEST_DIR");

    fn case(raised_ramp: bool) -> PathCase {
        PathCase { name: "port".to_string(), from: Some("a".to_string()), through: None, to: None, raised_ramp }
    }

    /// A path of 100 ps in ngspice whose models lie at the given errors in per
    /// cent: liberty, gate, switch, miller.
    fn figures(errors: [f64; 4], ramp: StartRamp) -> PathFigures {
        PathFigures {
            stages: 3,
            delay_ps: errors.map(|error| 100.0 + error),
            spice_delay_ps: 100.0,
            ramp,
            least: (LoadModel::Gate, errors[1]),
            seconds: 1.0,
        }
    }

    #[test]
    fn the_miller_gate_holds_at_ten_per_cent_in_both_signs() {
        let raised = StartRamp::of(0.0);
        for (miller, passes) in [(10.01, false), (9.99, true), (-10.01, false), (-9.99, true), (0.0, true)] {
            let reasons = judge_path(&case(false), &figures([50.0, -50.0, 30.0, miller], raised));
            eprintln!("miller {miller:+} %: {reasons:?}");
            assert_eq!(reasons.is_empty(), passes, "{miller}: {reasons:?}");
            if !passes {
                assert!(reasons[0].contains(&format!("{miller:+.2} %")) && reasons[0].contains("10 % limit"), "{reasons:?}");
            }
        }

        // The other models are not gated, and a path that did not switch fails
        assert!(judge_path(&case(false), &figures([80.0, -80.0, 80.0, 1.0], raised)).is_empty());
        for spice in [0.0, -5.0, f64::NAN] {
            let mut bad = figures([0.0; 4], raised);
            bad.spice_delay_ps = spice;
            let reasons = judge_path(&case(false), &bad);
            eprintln!("ngspice {spice} ps: {reasons:?}");
            assert!(reasons.len() == 1 && reasons[0].contains("ngspice gives the path a delay"), "{reasons:?}");
        }
    }

    #[test]
    fn a_case_of_finding_21_needs_a_raised_ramp() {
        let raised = StartRamp::of(0.0);
        let kept = StartRamp::of(12.5);
        assert!(raised.raised() && !kept.raised());
        assert!(judge_path(&case(true), &figures([0.0; 4], raised)).is_empty());
        assert!(judge_path(&case(false), &figures([0.0; 4], kept)).is_empty());
        let reasons = judge_path(&case(true), &figures([0.0; 4], kept));
        eprintln!("{reasons:?}");
        assert_eq!(reasons.len(), 1);
        assert!(reasons[0].contains("not raised") && reasons[0].contains("finding 21") && reasons[0].contains("12.5000"), "{reasons:?}");
    }

    #[test]
    fn the_stage_bound_holds_at_two_per_cent_in_both_signs() {
        for (cut, passes) in [(102.01, false), (101.99, true), (97.99, false), (98.01, true), (100.0, true)] {
            let verdict = judge_stage(100.0, cut);
            eprintln!("cut {cut} ps against 100 ps: {verdict:?}");
            assert_eq!(verdict.is_ok(), passes, "{cut}: {verdict:?}");
        }
        let reason = judge_stage(100.0, 102.01).unwrap_err();
        assert!(reason.contains("+2.01 %") && reason.contains("2 % limit"), "{reason}");
        for (hand, cut) in [(0.0, 1.0), (1.0, f64::NAN), (-1.0, -1.0)] {
            assert!(judge_stage(hand, cut).unwrap_err().contains("gives the stage a delay"));
        }
    }

    #[test]
    fn summary_rows_name_every_model() {
        let figures = figures([8.0, -0.5, 7.0, 3.25], StartRamp::of(11.0));
        let row = summary_row("worst", Some(&figures), true);
        assert_eq!(row, "| worst | 3 | +3.25 % | +8.00 % | -0.50 % | +7.00 % | gate (-0.50 %) | 1.0 s | PASS |");
        assert_eq!(summary_row("port", None, false), "| port | - | - | - | - | - | - | - | FAIL |");
        let [heading, rule] = summary_heading();
        assert_eq!(heading, "| case | stages | miller (gated) | liberty | gate | switch | least error | run time | verdict |");
        assert_eq!(heading.matches('|').count(), rule.matches('|').count());
    }

    #[test]
    fn the_case_file_reads_and_garbled_ones_fail() {
        let file = read_cases(&Path::new(ROOT).join(CASE_FILE)).unwrap();
        assert_eq!(file.flow, "gcd");
        assert_eq!(file.corner, "tt");
        let names: Vec<&str> = file.cases.iter().map(|case| case.name.as_str()).collect();
        eprintln!("cases {names:?}, stage deck {} of {}", file.stage.deck, file.stage.case);
        assert!(file.cases.iter().any(|case| case.selection().is_empty()), "the worst path");
        assert!(file.cases.iter().any(|case| case.raised_ramp && case.from.is_some()), "a path from a port");
        assert!(Path::new(ROOT).join(CASE_FILE).parent().unwrap().join(&file.stage.deck).is_file());

        // Missing, garbled and inconsistent files
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("nokit.toml");
        let error = format!("{:#}", read_cases(&path).unwrap_err());
        eprintln!("{error}");
        assert!(error.contains("cannot read the case file") && error.contains("nokit.toml"), "{error}");
        let stage = "[stage]\ncase = \"a\"\ndeck = \"d.sp\"\n";
        for (text, wanted) in [
            ("flow = \"gcd\"\ncorner = \"tt\"\n[[case]\nname = \"a\"\n", "cannot read the case file"),
            (&format!("flow = \"gcd\"\ncorner = \"tt\"\n[[case]]\nname = \"a\"\nvia = \"x\"\n{stage}") as &str, "unknown field `via`"),
            (&format!("flow = \"gcd\"\n[[case]]\nname = \"a\"\n{stage}"), "missing field `corner`"),
            (&format!("flow = \"gcd\"\ncorner = \"tt\"\ncase = []\n{stage}"), "has no case"),
            (&format!("flow = \"gcd\"\ncorner = \"tt\"\n[[case]]\nname = \"a\"\nraised_ramp = true\n[[case]]\nname = \"a\"\n{stage}"), "two cases are named a"),
            ("flow = \"gcd\"\ncorner = \"tt\"\n[[case]]\nname = \"a\"\nraised_ramp = true\n[stage]\ncase = \"b\"\ndeck = \"d.sp\"\n", "which the file lacks"),
            (&format!("flow = \"gcd\"\ncorner = \"tt\"\n[[case]]\nname = \"a\"\n{stage}"), "finding 21"),
        ] {
            fs::write(&path, text).unwrap();
            let error = format!("{:#}", read_cases(&path).unwrap_err());
            eprintln!("{wanted}: {error}");
            assert!(error.contains(wanted) && error.contains("nokit.toml"), "{error}");
        }
    }

    #[test]
    fn a_case_whose_pin_does_not_exist_fails_naming_it() {
        let config = Config::load(None).unwrap();
        let build = tempfile::tempdir().unwrap();
        let plan = |_: &str, _: &str| -> Result<crate::measure::plan::Plan> { bail!("no plan in this test") };
        let context = super::super::tests::context(&config, &plan, build.path());
        let netlist = Path::new(ROOT).join("tests/cases/opensta/clocked.v");
        let design = OpenstaCase {
            name: "clocked".to_string(),
            sdc: netlist.with_extension("sdc"),
            netlist,
            flavour_specific: true,
            liberty: super::super::opensta::CaseLiberty::Netlist,
        };
        for (through, to) in [(Some("nokit/A"), None), (None, Some("nokit"))] {
            let named = PathCase {
                name: "port".to_string(),
                from: Some("b".to_string()),
                through: through.map(str::to_string),
                to: to.map(str::to_string),
                raised_ramp: true,
            };
            eprintln!("clocked.v with {}", named.options());
            let outcome = run_case(&context, "R", "tt", &design, &named);
            eprintln!("{:?}", outcome.reasons);
            assert!(outcome.report.is_none());
            let pin = through.or(to).unwrap();
            assert!(outcome.reasons.len() == 1 && outcome.reasons[0].contains(&format!("{pin} names no port, pin")), "{:?}", outcome.reasons);
        }
    }

    #[test]
    fn report_levels_drop_the_constant_marks() {
        let levels = report_levels("A=1* B=0").unwrap();
        assert_eq!(levels, BTreeMap::from([("A".to_string(), true), ("B".to_string(), false)]));
        assert!(report_levels("-").unwrap().is_empty());
        assert!(report_levels("A=2*").unwrap_err().to_string().contains("A=2"));
    }

    /// The committed hand deck and the stage it holds, as the worst path's
    /// report gives it.
    fn stage1() -> (HandDeck, StageSpec) {
        let path = Path::new(ROOT).join(CASE_FILE).parent().unwrap().join("gcd_worst_stage1.sp");
        let deck = HandDeck::parse(&fs::read_to_string(&path).unwrap(), &path.display().to_string()).unwrap();
        let spec = StageSpec {
            instance: "_287_".to_string(),
            input: "A".to_string(),
            output: "Y".to_string(),
            start_edge: Edge::Rise,
            edge: Edge::Fall,
            ramp: StartRamp::of(11.2807),
            levels: BTreeMap::from([
                ("_287_".to_string(), BTreeMap::new()),
                ("_522_".to_string(), BTreeMap::from([("A".to_string(), true)])),
                ("_274_".to_string(), BTreeMap::new()),
            ]),
        };
        (deck, spec)
    }

    #[test]
    fn the_hand_deck_reads() {
        let (deck, _) = stage1();
        let names: Vec<&str> = deck.instances.iter().map(|instance| instance.name.as_str()).collect();
        assert_eq!(names, ["_287_", "_522_", "_274_", "_474_"]);
        assert_eq!(deck.cells(), ["HAxp5_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "OR2x2_ASAP7_75t_R"]);
        assert_eq!(deck.table[0], ("start".to_string(), "\\dpath.a_lt_b$in0[0]".to_string()));
        assert_eq!(deck.ramp, Crossing { node: "start".to_string(), volts: 0.35, edge: Edge::Rise });
        assert_eq!(deck.stage, Crossing { node: "n080".to_string(), volts: 0.35, edge: Edge::Fall });
        assert_eq!((deck.vdd, deck.temperature), (0.7, 25.0));
        let loads: Vec<(&str, &DeckLoad)> = deck.capacitors.iter().map(|capacitor| (capacitor.node.as_str(), &capacitor.load)).collect();
        assert_eq!(
            loads,
            [
                ("resp0", &DeckLoad::Port("resp_msg[0]".to_string())),
                ("n015", &DeckLoad::Liberty("_015_".to_string())),
                ("n250", &DeckLoad::Liberty("_250_".to_string()))
            ]
        );

        // Fill: comments keep their placeholders, measures come apart, a placeholder without a value fails
        let mut values = BTreeMap::from([
            ("MODEL_CARD".to_string(), "card.pm".to_string()),
            ("CELLS".to_string(), ".include \"a.sp\"\n.include \"b.sp\"".to_string()),
            ("RAMP_TIME".to_string(), "1.4e-11".to_string()),
            ("LIBERTY_LOAD _015_".to_string(), "1.8e-15".to_string()),
            ("LIBERTY_LOAD _250_".to_string(), "4e-16".to_string()),
        ]);
        let error = deck.filled(&values).unwrap_err().to_string();
        assert!(error.contains("no value for the placeholder @PORT_LOAD resp_msg[0]@"), "{error}");
        values.insert("PORT_LOAD resp_msg[0]".to_string(), "0e0".to_string());
        let (text, measures) = deck.filled(&values).unwrap();
        assert!(text.contains("\n.include \"card.pm\"\n.include \"a.sp\"\n.include \"b.sp\"\n"));
        assert!(text.contains("*   @CELLS@ ") && text.contains("cload_015 n015 0 1.8e-15\n"), "{text}");
        assert!(!text.contains(".meas"));
        assert_eq!(measures, ["tran ramp_50 when v(start)=0.35 rise=1", "tran stage_50 when v(n080)=0.35 fall=1"]);

        // Garbled decks
        for (from, to, wanted) in [
            ("* Nodes of the netlist's nets:", "* Nodes:", "has no node table"),
            (".meas tran stage_50", ".meas tran stage_51", "has no measure stage_50"),
            ("v(n080)=0.35 fall=1", "v(n080)=0.35 fall=2", "fall=2 is not rise=1 or fall=1"),
            ("@LIBERTY_LOAD _250_@", "4f", "is not @LIBERTY_LOAD NET@"),
            (".param vdd = 0.7", ".param vdd = high", "vdd = high is not a number"),
        ] {
            assert!(deck.text.contains(from), "{from}");
            let error = HandDeck::parse(&deck.text.replace(from, to), "nokit.sp").unwrap_err().to_string();
            eprintln!("{error}");
            assert!(error.contains("nokit.sp") && error.contains(wanted), "{error}");
        }
    }

    /// gcd as the kit's flow synthesises it, with the flow's SDC.
    const GCD_NETLIST: &str = "tests/fixtures/verilog/gcd_1_2_yosys.v";
    const GCD_SDC: &str = "tests/fixtures/sdc/gcd_1_synth.sdc";

    /// A netlist with gcd's SDC as a design.
    fn gcd(netlist: &Path) -> OpenstaCase {
        OpenstaCase {
            name: "gcd".to_string(),
            netlist: netlist.to_path_buf(),
            sdc: Path::new(ROOT).join(GCD_SDC),
            flavour_specific: true,
            liberty: super::super::opensta::CaseLiberty::Netlist,
        }
    }

    /// Reads a netlist with the kit's Liberty, prepares the deck's cells into
    /// `build` and holds the deck to both.
    fn hold(netlist: &Path, deck: &HandDeck, spec: &StageSpec, build: &Path) -> Result<Fanout> {
        let config = Config::load(None).unwrap();
        let read = read_netlist(&config, "R", "tt", &gcd(netlist)).unwrap();
        let graph = Graph::build(&read.netlist, &read.libraries).unwrap();
        let kit = KitCells::load(&config, "R", "tt", &deck.cells(), build).unwrap();
        check_deck(deck, &graph, &kit.cells, spec)
    }

    /// gcd with one instance renamed, in `folder`.
    fn renamed(folder: &Path, from: &str, to: &str) -> PathBuf {
        let text = fs::read_to_string(Path::new(ROOT).join(GCD_NETLIST)).unwrap();
        assert!(text.contains(from), "{from}");
        let path = folder.join("gcd_renamed.v");
        fs::write(&path, text.replace(from, to)).unwrap();
        path
    }

    #[test]
    fn the_hand_deck_holds_to_gcd() {
        let build = tempfile::tempdir().unwrap();
        let netlist = Path::new(ROOT).join(GCD_NETLIST);
        let (deck, spec) = stage1();
        eprintln!("holding the hand deck to {}", netlist.display());
        let fanout = hold(&netlist, &deck, &spec, build.path()).unwrap();
        assert_eq!(fanout.instances.len(), 4);
        assert_eq!(fanout.nets.len(), 6);
        assert_eq!((fanout.lumped.len(), fanout.ports.len()), (2, 1));

        // A netlist without an instance the deck names fails naming it
        eprintln!("gcd with _474_ renamed");
        let without = renamed(build.path(), "OR2x2_ASAP7_75t_R _474_ (", "OR2x2_ASAP7_75t_R _999_ (");
        let error = hold(&without, &deck, &spec, build.path()).unwrap_err().to_string();
        eprintln!("{error}");
        assert!(error.contains("instance _474_ of the hand deck is not in"), "{error}");

        // Faults of the deck, each named
        for (from, to, wanted) in [
            ("x_522_ vss vdd vdd n080", "x_522_ vss vdd vss n080", "_522_ holds A at 0, and the cut at 1"),
            ("x_474_ vss vdd vss resp0", "x_474_ vss vdd vss n079", "port A of _474_ is on node n079, and the netlist puts it on resp0"),
            ("x_274_ vss vdd n079 n015 INVx1_ASAP7_75t_R\n", "", "leaves out _274_ (INVx1_ASAP7_75t_R), a level 2 receiver, of net _079_"),
            ("cload_250 n250 0 @LIBERTY_LOAD _250_@\n", "", "net _250_ of the third level carries no @LIBERTY_LOAD _250_@"),
            ("cport_resp0 resp0 0 @PORT_LOAD resp_msg[0]@", "cport_resp0 resp0 0 @LIBERTY_LOAD resp_msg[0]@", "only the second level's outputs"),
            ("v(n080)=0.35 fall=1", "v(n080)=0.35 rise=1", "measure stage_50 takes the rise of node n080"),
            ("*   n250 = _250_\n", "", "the node table has no node for net _250_"),
            ("x_287_ vss vdd start n080", "x_287_ vss vdd start n080 n079", "x_287_ has 5 nodes"),
        ] {
            assert!(deck.text.contains(from), "{from}");
            let changed = HandDeck::parse(&deck.text.replace(from, to), &deck.origin).unwrap();
            let error = hold(&netlist, &changed, &spec, build.path()).unwrap_err().to_string();
            eprintln!("{error}");
            assert!(error.contains(wanted), "{error}");
        }
    }

    #[test]
    fn the_hand_deck_runs_on_gcd() {
        let config = Config::load(None).unwrap();
        let build = tempfile::tempdir().unwrap();
        let (deck, spec) = stage1();
        let design = gcd(&Path::new(ROOT).join(GCD_NETLIST));
        let deck_path = PathBuf::from(&deck.origin);

        eprintln!("the hand deck on gcd in ngspice -b, about 10 s");
        let delay = run_hand_deck(&config, "R", "tt", &deck_path, &design, &spec, build.path()).unwrap();
        eprintln!("stage delay {delay:.4} ps");
        assert!(delay.is_finite() && delay > 0.0, "{delay}");
        let written = fs::read_to_string(stage_folder(build.path()).join("deck.sp")).unwrap();
        for line in written.lines().filter(|line| !line.starts_with('*')) {
            assert!(!line.contains('@'), "{line}");
        }
        assert!(written.contains("cport_resp0 resp0 0 0e0\n"), "the flow's SDC sets no load");

        // An instance gone from the netlist fails before the cells are prepared
        let design = gcd(&renamed(build.path(), "HAxp5_ASAP7_75t_R _522_ (", "HAxp5_ASAP7_75t_R _999_ ("));
        let error = format!("{:#}", run_hand_deck(&config, "R", "tt", &deck_path, &design, &spec, &build.path().join("other")).unwrap_err());
        eprintln!("{error}");
        assert!(error.contains("instance _522_ of the hand deck is not in"), "{error}");
        assert!(!build.path().join("other/kit").exists());
    }

    /// The whole check on gcd, as `ucslew check all` runs it: the flow, both
    /// cases through ucslew path and the hand deck.
    #[test]
    #[ignore = "runs gcd through the flow and ngspice for minutes; ucslew check all runs it in CI"]
    fn gcd_end_to_end() {
        let config = Config::load(None).unwrap();
        let build = tempfile::tempdir().unwrap();
        let plan = |_: &str, _: &str| -> Result<crate::measure::plan::Plan> { bail!("no plan in this test") };
        let context = CheckContext { root: PathBuf::from(ROOT), workers: 2, ..super::super::tests::context(&config, &plan, build.path()) };
        let mut log = Log::default();
        let passed = design_paths(&context, &mut log).unwrap();
        assert!(passed, "{}", log.report.join("\n"));
    }
}
