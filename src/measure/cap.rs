// Pin capacitance by charge

use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

use crate::config::{CapacitanceSettings, CellEntry, Corner};
use crate::edge::{Edge, PerEdge};
use crate::kit::KitFiles;
use crate::kit::capacitance_reports::Output;
use crate::kit::netlist::PreparedCell;
use crate::kit::states::{PinState, pin_states};
use crate::kit::thresholds::Thresholds;
use crate::liberty::header::Header;
use crate::logic::Expression;
use crate::spice::template::fill_template;
use crate::spice::{DeckJob, Point, measure};

/// The deck template behind every capacitance point.
pub const TEMPLATE: &str = include_str!("../../decks/pin_cap.sp");

/// How the output is treated while the pin switches.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Mode {
    /// The output is free: it switches or a side input holds it.
    Free,
    /// An ideal source holds the output at its starting level.
    SourceHold,
    /// The reference run of C_eff: the output switches under the reference
    /// input edge and the middle load of the kit's grid.
    Reference,
}

impl Mode {
    pub fn name(self) -> &'static str {
        match self {
            Mode::Free => "free",
            Mode::SourceHold => "source-hold",
            Mode::Reference => "reference",
        }
    }
}

/// Times of one capacitance run, in seconds.
#[derive(Debug, Clone, PartialEq)]
pub struct Timeline {
    pub rise_start: f64,
    pub rise_end: f64,
    pub fall_start: f64,
    pub fall_end: f64,
    pub hold_move_start: f64,
    pub hold_move_end: f64,
    pub step: f64,
    pub stop: f64,
    lead: f64,
    window: f64,
}

const PICO: f64 = 1e-12;

impl Timeline {
    /// Lays out both edges for a rail-to-rail ramp time.
    ///
    /// The rising ramp starts 20 ps in, after a lead and a margin. The falling ramp
    /// follows the rising window by the gap, in which a hold source may move.
    pub fn new(settings: &CapacitanceSettings, ramp_ps: f64) -> Timeline {
        let lead = settings.lead_ps * PICO;
        let window = settings.window_ps * PICO;
        let ramp = ramp_ps * PICO;
        let rise_start = 20.0 * PICO;
        let rise_end = rise_start + ramp;
        let rise_window_end = rise_end + window;
        let fall_start = rise_window_end + settings.gap_ps * PICO;
        let fall_end = fall_start + ramp;
        let gap = fall_start - lead - rise_window_end;
        Timeline {
            rise_start,
            rise_end,
            fall_start,
            fall_end,
            hold_move_start: rise_window_end + 0.2 * gap,
            hold_move_end: rise_window_end + 0.4 * gap,
            step: (ramp / 40.0).max(0.5 * PICO),
            stop: fall_end + window,
            lead,
            window,
        }
    }

    /// Integration window of an edge: from the lead before the ramp to the settle time after it.
    pub fn window(&self, edge: Edge) -> (f64, f64) {
        match edge {
            Edge::Rise => (self.rise_start - self.lead, self.rise_end + self.window),
            Edge::Fall => (self.fall_start - self.lead, self.fall_end + self.window),
        }
    }

    pub fn midpoint(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => 0.5 * (self.rise_start + self.rise_end),
            Edge::Fall => 0.5 * (self.fall_start + self.fall_end),
        }
    }
}

/// Formats a time in seconds as picoseconds for a deck.
fn picoseconds(seconds: f64) -> String {
    let value = (seconds / PICO * 1e6).round() / 1e6;
    format!("{value}p")
}

/// Rail-to-rail ramp time of the pin's source: the settings' slew over the
/// span between the kit header's slew thresholds, in ps.
pub fn ramp_ps(settings: &CapacitanceSettings, header: &Header) -> Result<f64> {
    let lower = header.slew_lower_threshold_pct_rise;
    let upper = header.slew_upper_threshold_pct_rise;
    if lower != header.slew_lower_threshold_pct_fall || upper != header.slew_upper_threshold_pct_fall {
        bail!(
            "{}: rise and fall slew thresholds differ; the capacitance ramp needs one pair",
            header.source
        );
    }
    if !(upper > lower) {
        bail!("{}: slew thresholds {lower} and {upper} are not ordered", header.source);
    }
    Ok(settings.slew_ps / ((upper - lower) / 100.0))
}

/// Suffix of an output's load, hold source, hold parameters and level measure.
///
/// A one-output cell takes none, so that its decks, and with them their hashes,
/// stay those of the catalogue; with several outputs each takes `_<node>`.
fn output_suffix(output: &str, outputs: usize) -> String {
    if outputs == 1 { String::new() } else { format!("_{}", net(output)) }
}

/// The measures of one run: per edge the charge, the currents that set the
/// leakage baseline and the settle test, and each output's level at the window's end.
pub fn measures(timeline: &Timeline, outputs: &[String]) -> Vec<String> {
    let mut lines = Vec::new();
    for edge in Edge::BOTH {
        let (start, end) = timeline.window(edge);
        let (from, to) = (picoseconds(start), picoseconds(end));
        let name = edge.name();
        lines.push(format!("tran q_{name} integ i(vpin) from={from} to={to}"));
        lines.push(format!("tran ibefore_{name} find i(vpin) at={from}"));
        lines.push(format!("tran iafter_{name} find i(vpin) at={to}"));
        lines.push(format!("tran imax_{name} max i(vpin) from={from} to={to}"));
        lines.push(format!("tran imin_{name} min i(vpin) from={from} to={to}"));
        for output in outputs {
            let suffix = output_suffix(output, outputs.len());
            lines.push(format!("tran vout{suffix}_{name} find v({}) at={to}", net(output)));
        }
    }
    lines
}

/// Where the reference run reads its charge: per edge, the share of the ramp
/// that has passed, which is also the share of the swing, at the ramp's input
/// threshold and at its end threshold (the upper slew threshold rising, the
/// lower one falling).
#[derive(Debug, Clone, PartialEq)]
pub struct ChargePoints {
    pub input: PerEdge<f64>,
    pub end: PerEdge<f64>,
}

impl ChargePoints {
    pub fn from_thresholds(thresholds: &Thresholds) -> ChargePoints {
        let passed = |edge: Edge, percent: f64| match edge {
            Edge::Rise => percent / 100.0,
            Edge::Fall => 1.0 - percent / 100.0,
        };
        ChargePoints {
            input: PerEdge {
                rise: passed(Edge::Rise, thresholds.input_pct.rise),
                fall: passed(Edge::Fall, thresholds.input_pct.fall),
            },
            end: PerEdge {
                rise: passed(Edge::Rise, thresholds.slew_upper_pct.rise),
                fall: passed(Edge::Fall, thresholds.slew_lower_pct.fall),
            },
        }
    }

    /// The share of the ramp at a reference row's point.
    pub fn share(&self, edge: Edge, output: Output) -> Result<f64> {
        match output {
            Output::ReferenceInput => Ok(self.input.get(edge)),
            Output::ReferenceEnd => Ok(self.end.get(edge)),
            other => bail!("{} is not a point of the reference run", other.name()),
        }
    }
}

/// Measure name of a reference row's charge on an edge.
fn reference_measure(output: Output, edge: Edge) -> String {
    let point = if output == Output::ReferenceInput { "input" } else { "end" };
    format!("q{point}_{}", edge.name())
}

/// Time of a reference row's point on an edge, in seconds.
fn reference_time(timeline: &Timeline, points: &ChargePoints, edge: Edge, output: Output) -> Result<f64> {
    let (start, end) = match edge {
        Edge::Rise => (timeline.rise_start, timeline.rise_end),
        Edge::Fall => (timeline.fall_start, timeline.fall_end),
    };
    Ok(start + points.share(edge, output)? * (end - start))
}

/// The measures of a reference run: those of a free run, and per edge the
/// charge from the window's start to each point of the ramp.
pub fn reference_measures(timeline: &Timeline, points: &ChargePoints, outputs: &[String]) -> Result<Vec<String>> {
    let mut lines = measures(timeline, outputs);
    for edge in Edge::BOTH {
        let from = picoseconds(timeline.window(edge).0);
        for output in [Output::ReferenceInput, Output::ReferenceEnd] {
            let to = picoseconds(reference_time(timeline, points, edge, output)?);
            lines.push(format!("tran {} integ i(vpin) from={from} to={to}", reference_measure(output, edge)));
        }
    }
    Ok(lines)
}

/// Charge per volt of swing at one point of a reference run's ramp, in fF,
/// with the leakage baseline taken out up to the point's time.
pub fn reference_capacitance(
    values: &BTreeMap<String, f64>,
    edge: Edge,
    output: Output,
    timeline: &Timeline,
    points: &ChargePoints,
    vdd: f64,
) -> Result<f64> {
    let charge = measure(values, &reference_measure(output, edge))?;
    let before = measure(values, &format!("ibefore_{}", edge.name()))?;
    let after = measure(values, &format!("iafter_{}", edge.name()))?;
    let time = reference_time(timeline, points, edge, output)?;
    let swing = points.share(edge, output)? * vdd;
    Ok(charge_per_volt(charge, before, after, timeline, edge, time, swing))
}

/// The charge of an edge up to `time`, less the leakage baseline, over the
/// swing made by then, in fF. The baseline is the current before the edge up
/// to the ramp's midpoint and the current at the window's end after it.
fn charge_per_volt(charge: f64, before: f64, after: f64, timeline: &Timeline, edge: Edge, time: f64, swing: f64) -> f64 {
    let (start, _) = timeline.window(edge);
    let middle = timeline.midpoint(edge);
    let corrected = charge - before * (time.min(middle) - start) - after * (time - middle).max(0.0);

    // Turn the sign; i(vpin) flows into the source, so a rising edge gives negative charge
    let farads = match edge {
        Edge::Rise => -corrected / swing,
        Edge::Fall => corrected / swing,
    };
    farads * 1e15
}

/// A combinational cell as its capacitance jobs see it: the prepared
/// subcircuit, the inputs in the order of the side parameters, and the
/// outputs in order with their functions.
#[derive(Debug, Clone)]
pub struct CapacitanceCell {
    pub prepared: PreparedCell,
    pub inputs: Vec<String>,
    pub outputs: Vec<(String, Expression)>,
    /// Solver option line of the deck; empty for catalogue cells.
    pub options: String,
}

impl CapacitanceCell {
    /// A catalogue cell, with its one output.
    pub fn from_entry(entry: &CellEntry, prepared: &PreparedCell) -> Result<CapacitanceCell> {
        let function =
            Expression::parse(&entry.function).with_context(|| format!("function of cell {}", entry.name))?;
        Ok(CapacitanceCell {
            prepared: prepared.clone(),
            inputs: entry.inputs.clone(),
            outputs: vec![(entry.output.clone(), function)],
            options: String::new(),
        })
    }

    pub fn name(&self) -> &str {
        &self.prepared.name
    }

    pub fn output_names(&self) -> Vec<String> {
        self.outputs.iter().map(|(name, _)| name.clone()).collect()
    }

    /// The states a pin runs in a mode: every side state when free, the
    /// switching ones when held by sources and in the reference run.
    pub fn states(&self, pin: &str, mode: Mode) -> Result<Vec<PinState>> {
        let functions: Vec<&Expression> = self.outputs.iter().map(|(_, function)| function).collect();
        let mut states = pin_states(self.name(), &self.inputs, &functions, pin)?;
        states.retain(|state| mode == Mode::Free || state.switches());
        Ok(states)
    }
}

/// Everything a capacitance deck needs besides the cell.
pub struct Setup<'a> {
    pub settings: &'a CapacitanceSettings,
    pub corner: &'a Corner,
    pub kit: &'a KitFiles,
    pub timeline: Timeline,
}

/// Node name of a port: the port in lower case.
fn net(port: &str) -> String {
    port.to_ascii_lowercase()
}

/// Parameter carrying a side input's level.
fn side_parameter(input: &str) -> String {
    format!("side_{}", input.to_ascii_lowercase())
}

/// One job: a cell's pin in one mode, with a point per state.
///
/// Free mode runs every side state, with the load on each output; source-hold
/// mode runs the switching states, with each output held by its own source at
/// its level before each edge.
pub fn pin_job(setup: &Setup, cell: &CapacitanceCell, pin: &str, mode: Mode) -> Result<DeckJob> {
    if mode == Mode::Reference {
        bail!("cell {} pin {pin}: the reference run takes its load and charge points from reference_job", cell.name());
    }
    let measures = measures(&setup.timeline, &cell.output_names());
    job_of(setup, cell, pin, mode, setup.settings.load_ff, measures)
}

/// The reference run of a pin: its switching states under the setup's ramp,
/// with `load_ff` on each output and the charge read at both points.
pub fn reference_job(setup: &Setup, cell: &CapacitanceCell, pin: &str, load_ff: f64, points: &ChargePoints) -> Result<DeckJob> {
    let measures = reference_measures(&setup.timeline, points, &cell.output_names())?;
    job_of(setup, cell, pin, Mode::Reference, load_ff, measures)
}

/// Fills the deck of one job.
fn job_of(
    setup: &Setup,
    cell: &CapacitanceCell,
    pin: &str,
    mode: Mode,
    load_ff: f64,
    measures: Vec<String>,
) -> Result<DeckJob> {
    let states = cell.states(pin, mode)?;
    let vdd = setup.corner.vdd;
    let timeline = &setup.timeline;
    let prepared = &cell.prepared;
    let outputs = cell.output_names();
    let suffixes: Vec<String> = outputs.iter().map(|output| output_suffix(output, outputs.len())).collect();

    // Check the netlist carries the cell's pins
    for port in cell.inputs.iter().chain(&outputs) {
        if !prepared.ports.contains(port) {
            bail!("cell {} has no port {port} in {}", prepared.name, prepared.path.display());
        }
    }

    // Collect parameters and points
    let side_inputs: Vec<String> = cell.inputs.iter().filter(|input| *input != pin).cloned().collect();
    let mut parameters: Vec<String> = side_inputs.iter().map(|input| side_parameter(input)).collect();
    if mode == Mode::SourceHold {
        for suffix in &suffixes {
            parameters.push(format!("hold_rise{suffix}"));
            parameters.push(format!("hold_fall{suffix}"));
        }
    }
    let level = |high: bool| if high { vdd } else { 0.0 };
    let mut points = Vec::new();
    for state in &states {
        let mut values: Vec<f64> = state.side.iter().map(|(_, high)| level(*high)).collect();
        if mode == Mode::SourceHold {
            for (low_pin, high_pin) in state.outputs_low_pin.iter().zip(&state.outputs_high_pin) {
                values.push(level(*low_pin));
                values.push(level(*high_pin));
            }
        }
        points.push(Point { label: state.label(), values });
    }
    if points.is_empty() {
        bail!("cell {} pin {pin} has no states in {} mode", prepared.name, mode.name());
    }

    // Fill the template
    let side_sources = side_inputs
        .iter()
        .map(|input| format!("vside_{} {} 0 {{{}}}", net(input), net(input), side_parameter(input)))
        .collect::<Vec<_>>()
        .join("\n");
    let instance = format!(
        "x1 {} {}",
        prepared.ports.iter().map(|port| net(port)).collect::<Vec<_>>().join(" "),
        prepared.name
    );
    let loads = outputs
        .iter()
        .zip(&suffixes)
        .map(|(output, suffix)| format!("cload{suffix} {} 0 {load_ff}f", net(output)))
        .collect::<Vec<_>>()
        .join("\n");
    let hold_sources = match mode {
        Mode::Free | Mode::Reference => String::new(),
        Mode::SourceHold => outputs
            .iter()
            .zip(&suffixes)
            .map(|(output, suffix)| {
                format!(
                    "vhold{suffix} {} 0 pwl(0 {{hold_rise{suffix}}} {} {{hold_rise{suffix}}} {} {{hold_fall{suffix}}})",
                    net(output),
                    picoseconds(timeline.hold_move_start),
                    picoseconds(timeline.hold_move_end)
                )
            })
            .collect::<Vec<_>>()
            .join("\n"),
    };
    let saved = outputs.iter().map(|output| format!("v({})", net(output))).collect::<Vec<_>>().join(" ");
    let fields = [
        ("cell", prepared.name.clone()),
        ("pin", pin.to_string()),
        ("mode", mode.name().to_string()),
        ("netlist", prepared.path.display().to_string()),
        ("model_card", setup.kit.model_card.display().to_string()),
        ("vdd", format!("{vdd}")),
        ("temperature", format!("{}", setup.corner.temperature)),
        ("options", if cell.options.is_empty() { String::new() } else { format!("\n{}", cell.options) }),
        ("pin_net", net(pin)),
        ("rise_start", picoseconds(timeline.rise_start)),
        ("rise_end", picoseconds(timeline.rise_end)),
        ("fall_start", picoseconds(timeline.fall_start)),
        ("fall_end", picoseconds(timeline.fall_end)),
        ("side_sources", side_sources),
        ("instance", instance),
        ("loads", loads),
        ("hold_sources", hold_sources),
        ("saved", saved),
        ("step", picoseconds(timeline.step)),
        ("stop", picoseconds(timeline.stop)),
    ];
    let text = fill_template(TEMPLATE, &fields)?;

    Ok(DeckJob {
        name: format!("{}/{pin}/{}", prepared.name, mode.name()),
        text,
        parameters,
        points,
        measures,
        includes: vec![prepared.path.clone(), setup.kit.model_card.clone(), setup.kit.osdi.clone()],
        point_budget: setup.settings.point_budget,
        point_cost: prepared.transistors,
    })
}

/// Capacitance of one edge from a run's measures, in fF.
///
/// Gate leakage is taken out as a baseline: the current before the edge up to the
/// ramp's midpoint, and the current at the window's end after it. The run fails
/// unless every output has settled to its expected rail, given per output as
/// (name, high), and the pin current has fallen to the settle fraction of its peak.
pub fn capacitance(
    values: &BTreeMap<String, f64>,
    edge: Edge,
    timeline: &Timeline,
    vdd: f64,
    expected_outputs: &[(String, bool)],
    settings: &CapacitanceSettings,
) -> Result<f64> {
    let name = edge.name();
    let value = |key: &str| measure(values, &format!("{key}_{name}"));
    let charge = value("q")?;
    let before = value("ibefore")?;
    let after = value("iafter")?;
    let peak = value("imax")?.abs().max(value("imin")?.abs());

    // Check the settle conditions
    if expected_outputs.is_empty() {
        bail!("{name} edge: no output to check");
    }
    for (output, high) in expected_outputs {
        let level = value(&format!("vout{}", output_suffix(output, expected_outputs.len())))?;
        let expected = if *high { vdd } else { 0.0 };
        if (level - expected).abs() > settings.settle_output_pct / 100.0 * vdd {
            bail!(
                "{name} edge: output {output} at {level:.4} V at the window's end, expected {expected} V within {}%",
                settings.settle_output_pct
            );
        }
    }
    if after.abs() > settings.settle_current_pct / 100.0 * peak {
        bail!(
            "{name} edge: pin current {after:.3e} A at the window's end is over {}% of its peak {peak:.3e} A",
            settings.settle_current_pct
        );
    }

    // Remove the leakage baseline over the whole window
    let (_, end) = timeline.window(edge);
    Ok(charge_per_volt(charge, before, after, timeline, edge, end, vdd))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::Config;

    fn settings() -> CapacitanceSettings {
        Config::load(None).unwrap().capacitance
    }

    #[test]
    fn timeline_layout() {
        let timeline = Timeline::new(&settings(), 12.5);
        assert!((timeline.rise_end - 32.5e-12).abs() < 1e-18);
        let (start, end) = timeline.window(Edge::Rise);
        assert!((start - 18e-12).abs() < 1e-18 && (end - 182.5e-12).abs() < 1e-18);
        let (fall_window_start, _) = timeline.window(Edge::Fall);
        assert!(timeline.hold_move_end < fall_window_start);
        assert!(timeline.hold_move_start > end);
        assert_eq!(timeline.step, 0.5e-12);
        assert_eq!(picoseconds(182.5e-12), "182.5p");
    }

    #[test]
    fn hold_move_by_hand() {
        // Quiet gap 182.5 ps to 230.5 ps is 48 ps; the move runs over 20 % to 40 % of it
        let timeline = Timeline::new(&settings(), 12.5);
        println!("hold move {:e} s to {:e} s", timeline.hold_move_start, timeline.hold_move_end);
        assert!((timeline.hold_move_start - 192.1e-12).abs() < 1e-18, "{}", timeline.hold_move_start);
        assert!((timeline.hold_move_end - 201.7e-12).abs() < 1e-18, "{}", timeline.hold_move_end);

        // Long lead: quiet gap 182.5 ps to 202.5 ps, the move still ends before it closes
        let mut long_lead = settings();
        long_lead.lead_ps = 30.0;
        long_lead.gap_ps = 50.0;
        let timeline = Timeline::new(&long_lead, 12.5);
        let (fall_window_start, _) = timeline.window(Edge::Fall);
        println!("long lead: hold move ends {:e} s, falling window starts {:e} s",
            timeline.hold_move_end, fall_window_start);
        assert!((fall_window_start - 202.5e-12).abs() < 1e-18, "{fall_window_start}");
        assert!((timeline.hold_move_start - 186.5e-12).abs() < 1e-18, "{}", timeline.hold_move_start);
        assert!((timeline.hold_move_end - 190.5e-12).abs() < 1e-18, "{}", timeline.hold_move_end);
        assert!(timeline.hold_move_end < fall_window_start);
    }

    /// Output Y expected low, or high
    fn low() -> Vec<(String, bool)> {
        vec![("Y".to_string(), false)]
    }

    fn high() -> Vec<(String, bool)> {
        vec![("Y".to_string(), true)]
    }

    fn run_values(edge: Edge, charge: f64, before: f64, after: f64, output: f64) -> BTreeMap<String, f64> {
        let name = edge.name();
        [
            (format!("q_{name}"), charge),
            (format!("ibefore_{name}"), before),
            (format!("iafter_{name}"), after),
            (format!("imax_{name}"), 1e-5),
            (format!("imin_{name}"), -3e-5),
            (format!("vout_{name}"), output),
        ]
        .into_iter()
        .collect()
    }

    #[test]
    fn capacitance_by_hand() {
        // Rising edge: 0.35 fC into the pin at 0.7 V is 0.5 fF
        let timeline = Timeline::new(&settings(), 12.5);
        let values = run_values(Edge::Rise, -0.35e-15, 0.0, 0.0, 0.0);
        let farads = capacitance(&values, Edge::Rise, &timeline, 0.7, &low(), &settings()).unwrap();
        assert!((farads - 0.5).abs() < 1e-12, "{farads}");

        // Falling edge: 0.21 fC out of the pin is 0.3 fF, and the opposite sign is negative
        let values = run_values(Edge::Fall, 0.21e-15, 0.0, 0.0, 0.7);
        let farads = capacitance(&values, Edge::Fall, &timeline, 0.7, &high(), &settings()).unwrap();
        assert!((farads - 0.3).abs() < 1e-12, "{farads}");
        let values = run_values(Edge::Fall, -0.21e-15, 0.0, 0.0, 0.7);
        let farads = capacitance(&values, Edge::Fall, &timeline, 0.7, &high(), &settings()).unwrap();
        assert!((farads + 0.3).abs() < 1e-12, "{farads}");
    }

    #[test]
    fn leakage_baseline_by_hand() {
        // 1 nA before the edge over 8.25 ps and 2 nA after it over 156.25 ps
        let timeline = Timeline::new(&settings(), 12.5);
        let leak = 1e-9 * 8.25e-12 + 2e-9 * 156.25e-12;
        let values = run_values(Edge::Rise, -0.35e-15 + leak, 1e-9, 2e-9, 0.0);
        let farads = capacitance(&values, Edge::Rise, &timeline, 0.7, &low(), &settings()).unwrap();
        assert!((farads - 0.5).abs() < 1e-9, "{farads}");
    }

    #[test]
    fn settle_limits() {
        let timeline = Timeline::new(&settings(), 12.5);
        let peak = 3e-5;
        // Output 1 % of VDD off the rail passes, just past it fails
        let values = run_values(Edge::Rise, -0.35e-15, 0.0, 0.0, 0.0069);
        assert!(capacitance(&values, Edge::Rise, &timeline, 0.7, &low(), &settings()).is_ok());
        let values = run_values(Edge::Rise, -0.35e-15, 0.0, 0.0, 0.0071);
        assert!(capacitance(&values, Edge::Rise, &timeline, 0.7, &low(), &settings()).is_err());
        // Output at the wrong rail fails
        let values = run_values(Edge::Rise, -0.35e-15, 0.0, 0.0, 0.7);
        assert!(capacitance(&values, Edge::Rise, &timeline, 0.7, &low(), &settings()).is_err());
        // Pin current just under and just over 1 % of its peak
        let values = run_values(Edge::Rise, -0.35e-15, 0.0, 0.0099 * peak, 0.0);
        assert!(capacitance(&values, Edge::Rise, &timeline, 0.7, &low(), &settings()).is_ok());
        let values = run_values(Edge::Rise, -0.35e-15, 0.0, 0.0101 * peak, 0.0);
        assert!(capacitance(&values, Edge::Rise, &timeline, 0.7, &low(), &settings()).is_err());
    }

    #[test]
    fn missing_or_garbled_measure_fails() {
        let timeline = Timeline::new(&settings(), 12.5);
        let mut values = run_values(Edge::Rise, -0.35e-15, 0.0, 0.0, 0.0);
        values.remove("q_rise");
        let error = capacitance(&values, Edge::Rise, &timeline, 0.7, &low(), &settings()).unwrap_err();
        assert!(error.to_string().contains("q_rise"), "{error}");
        let values = run_values(Edge::Rise, f64::NAN, 0.0, 0.0, 0.0);
        assert!(capacitance(&values, Edge::Rise, &timeline, 0.7, &low(), &settings()).is_err());
        // No output to check
        let values = run_values(Edge::Rise, -0.35e-15, 0.0, 0.0, 0.0);
        assert!(capacitance(&values, Edge::Rise, &timeline, 0.7, &[], &settings()).is_err());
    }

    /// Kit-like charge points on a 25 ps ramp: 20 ps between 10 % and 90 %.
    fn reference_layout() -> (Timeline, ChargePoints) {
        (Timeline::new(&settings(), 25.0), ChargePoints::from_thresholds(&Thresholds::kit_like()))
    }

    #[test]
    fn charge_points_by_hand() {
        let (timeline, points) = reference_layout();
        // Rising: 50 % and 90 % of the swing; falling: down to 50 % and to 10 %
        assert_eq!(points.input, PerEdge { rise: 0.5, fall: 0.5 });
        assert_eq!(points.end, PerEdge { rise: 0.9, fall: 0.9 });
        let mut asymmetric = Thresholds::kit_like();
        asymmetric.slew_lower_pct.fall = 20.0;
        asymmetric.slew_upper_pct.rise = 70.0;
        let other = ChargePoints::from_thresholds(&asymmetric);
        assert_eq!(other.end, PerEdge { rise: 0.7, fall: 0.8 });

        // The rising ramp runs 20 ps to 45 ps, its window from 18 ps
        let lines = reference_measures(&timeline, &points, &["Y".to_string()]).unwrap();
        for line in &lines[lines.len() - 4..] {
            eprintln!("{line}");
        }
        assert!(lines.contains(&"tran qinput_rise integ i(vpin) from=18p to=32.5p".to_string()), "{lines:?}");
        assert!(lines.contains(&"tran qend_rise integ i(vpin) from=18p to=42.5p".to_string()), "{lines:?}");
        let fall_start = timeline.fall_start / PICO;
        let expected = format!("tran qend_fall integ i(vpin) from={}p to={}p", fall_start - 2.0, fall_start + 22.5);
        assert!(lines.contains(&expected), "{expected} in {lines:?}");
        assert!(points.share(Edge::Rise, Output::Switch).is_err());
    }

    fn reference_values(edge: Edge, input: f64, end: f64, before: f64, after: f64) -> BTreeMap<String, f64> {
        let name = edge.name();
        [
            (format!("qinput_{name}"), input),
            (format!("qend_{name}"), end),
            (format!("ibefore_{name}"), before),
            (format!("iafter_{name}"), after),
        ]
        .into_iter()
        .collect()
    }

    #[test]
    fn reference_capacitance_by_hand() {
        let (timeline, points) = reference_layout();
        let charge = |values: &BTreeMap<String, f64>, edge: Edge, output: Output| {
            reference_capacitance(values, edge, output, &timeline, &points, 0.7).unwrap()
        };

        // Rising: 0.175 fC at 50 % of 0.7 V is 0.5 fF; 0.378 fC at 90 % is 0.6 fF
        let values = reference_values(Edge::Rise, -0.175e-15, -0.378e-15, 0.0, 0.0);
        let (input, end) = (charge(&values, Edge::Rise, Output::ReferenceInput), charge(&values, Edge::Rise, Output::ReferenceEnd));
        eprintln!("rising: {input} fF at the input threshold, {end} fF at the end threshold");
        assert!((input - 0.5).abs() < 1e-12 && (end - 0.6).abs() < 1e-12, "{input} {end}");

        // Falling: charge leaves the pin, so the sign turns; the same values read the other way
        let values = reference_values(Edge::Fall, 0.175e-15, 0.378e-15, 0.0, 0.0);
        assert!((charge(&values, Edge::Fall, Output::ReferenceEnd) - 0.6).abs() < 1e-12);
        let values = reference_values(Edge::Fall, -0.175e-15, -0.378e-15, 0.0, 0.0);
        assert!((charge(&values, Edge::Fall, Output::ReferenceEnd) + 0.6).abs() < 1e-12);

        // Leakage of 1 nA before the midpoint (32.5 ps) and 2 nA after it: the
        // end point at 42.5 ps carries 14.5 ps and 10 ps of them
        let leak = 1e-9 * 14.5e-12 + 2e-9 * 10e-12;
        let values = reference_values(Edge::Rise, -0.175e-15 + 1e-9 * 14.5e-12, -0.378e-15 + leak, 1e-9, 2e-9);
        assert!((charge(&values, Edge::Rise, Output::ReferenceInput) - 0.5).abs() < 1e-9);
        assert!((charge(&values, Edge::Rise, Output::ReferenceEnd) - 0.6).abs() < 1e-9);
    }

    #[test]
    fn reference_capacitance_missing_or_garbled_fails() {
        let (timeline, points) = reference_layout();
        let mut values = reference_values(Edge::Rise, -0.175e-15, -0.378e-15, 0.0, 0.0);
        values.remove("qend_rise");
        let error = reference_capacitance(&values, Edge::Rise, Output::ReferenceEnd, &timeline, &points, 0.7).unwrap_err();
        assert!(error.to_string().contains("qend_rise"), "{error}");
        let values = reference_values(Edge::Rise, f64::NAN, -0.378e-15, 0.0, 0.0);
        assert!(reference_capacitance(&values, Edge::Rise, Output::ReferenceInput, &timeline, &points, 0.7).is_err());
        let values = reference_values(Edge::Rise, -0.175e-15, -0.378e-15, 0.0, 0.0);
        assert!(reference_capacitance(&values, Edge::Rise, Output::Switch, &timeline, &points, 0.7).is_err());
    }

    #[test]
    fn ramp_over_the_kit_thresholds() {
        // 10 ps between the kit's 10 % and 90 % is 12.5 ps rail to rail
        let header = crate::liberty::writer::tests::kit_header();
        eprintln!("kit slew thresholds {} % and {} %", header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise);
        assert!((ramp_ps(&settings(), &header).unwrap() - 12.5).abs() < 1e-9);

        // Rise and fall thresholds that differ, and a pair that is not ordered
        let mut differing = header.clone();
        differing.slew_upper_threshold_pct_fall = 80.0;
        assert!(ramp_ps(&settings(), &differing).unwrap_err().to_string().contains("differ"));
        let mut flat = header.clone();
        for threshold in [&mut flat.slew_upper_threshold_pct_rise, &mut flat.slew_upper_threshold_pct_fall] {
            *threshold = header.slew_lower_threshold_pct_rise;
        }
        assert!(ramp_ps(&settings(), &flat).unwrap_err().to_string().contains("not ordered"));
    }
}
