// Pin capacitance by charge

use std::collections::BTreeMap;

use anyhow::{Result, anyhow, bail};

use crate::config::{CapacitanceSettings, CellEntry, Corner};
use crate::edge::Edge;
use crate::kit::KitFiles;
use crate::kit::netlist::PreparedCell;
use crate::kit::states::states;
use crate::spice::template::fill_template;
use crate::spice::{DeckJob, Point};

/// The deck template behind every capacitance point.
pub const TEMPLATE: &str = include_str!("../../decks/pin_cap.sp");

/// How the output is treated while the pin switches.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Mode {
    /// The output is free: it switches or a side input holds it.
    Free,
    /// An ideal source holds the output at its starting level.
    SourceHold,
}

impl Mode {
    pub fn name(self) -> &'static str {
        match self {
            Mode::Free => "free",
            Mode::SourceHold => "source-hold",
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

/// The measures of one run: per edge the charge, the currents that set the
/// leakage baseline and the settle test, and the output level at the window's end.
pub fn measures(timeline: &Timeline, output_net: &str) -> Vec<String> {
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
        lines.push(format!("tran vout_{name} find v({output_net}) at={to}"));
    }
    lines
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
/// Free mode runs every side state; source-hold mode runs the switching states, with
/// the output held at its level before each edge.
pub fn pin_job(
    setup: &Setup,
    cell: &CellEntry,
    prepared: &PreparedCell,
    pin: &str,
    mode: Mode,
) -> Result<DeckJob> {
    let all_states = states(cell, pin)?;
    let vdd = setup.corner.vdd;
    let timeline = &setup.timeline;

    // Check the netlist carries the catalogue's pins
    for port in cell.inputs.iter().chain([&cell.output]) {
        if !prepared.ports.contains(port) {
            bail!("cell {} has no port {port} in {}", prepared.name, prepared.path.display());
        }
    }

    // Collect parameters and points
    let side_inputs: Vec<String> = cell.inputs.iter().filter(|input| *input != pin).cloned().collect();
    let mut parameters: Vec<String> = side_inputs.iter().map(|input| side_parameter(input)).collect();
    if mode == Mode::SourceHold {
        parameters.push("hold_rise".to_string());
        parameters.push("hold_fall".to_string());
    }
    let level = |high: bool| if high { vdd } else { 0.0 };
    let mut points = Vec::new();
    for state in &all_states {
        if mode == Mode::SourceHold && !state.switches() {
            continue;
        }
        let mut values: Vec<f64> = state.side.iter().map(|(_, high)| level(*high)).collect();
        if mode == Mode::SourceHold {
            values.push(level(state.output_low_pin));
            values.push(level(state.output_high_pin));
        }
        points.push(Point { label: state.label(), values });
    }
    if points.is_empty() {
        bail!("cell {} pin {pin} has no states in {} mode", cell.name, mode.name());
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
    let output_net = net(&cell.output);
    let hold_source = match mode {
        Mode::Free => String::new(),
        Mode::SourceHold => format!(
            "vhold {output_net} 0 pwl(0 {{hold_rise}} {} {{hold_rise}} {} {{hold_fall}})",
            picoseconds(timeline.hold_move_start),
            picoseconds(timeline.hold_move_end)
        ),
    };
    let fields = [
        ("cell", prepared.name.clone()),
        ("pin", pin.to_string()),
        ("mode", mode.name().to_string()),
        ("netlist", prepared.path.display().to_string()),
        ("model_card", setup.kit.model_card.display().to_string()),
        ("vdd", format!("{vdd}")),
        ("temperature", format!("{}", setup.corner.temperature)),
        ("pin_net", net(pin)),
        ("rise_start", picoseconds(timeline.rise_start)),
        ("rise_end", picoseconds(timeline.rise_end)),
        ("fall_start", picoseconds(timeline.fall_start)),
        ("fall_end", picoseconds(timeline.fall_end)),
        ("side_sources", side_sources),
        ("instance", instance),
        ("output_net", output_net.clone()),
        ("load", format!("{}f", setup.settings.load_ff)),
        ("hold_source", hold_source),
        ("step", picoseconds(timeline.step)),
        ("stop", picoseconds(timeline.stop)),
    ];
    let text = fill_template(TEMPLATE, &fields)?;

    Ok(DeckJob {
        name: format!("{}/{pin}/{}", prepared.name, mode.name()),
        text,
        parameters,
        points,
        measures: measures(timeline, &output_net),
        includes: vec![prepared.path.clone(), setup.kit.model_card.clone(), setup.kit.osdi.clone()],
        point_budget: setup.settings.point_budget,
        point_cost: prepared.transistors,
    })
}

/// Capacitance of one edge from a run's measures, in fF.
///
/// Gate leakage is taken out as a baseline: the current before the edge up to the
/// ramp's midpoint, and the current at the window's end after it. The run fails
/// unless the output has settled to the expected rail and the pin current has
/// fallen to the settle fraction of its peak.
pub fn capacitance(
    values: &BTreeMap<String, f64>,
    edge: Edge,
    timeline: &Timeline,
    vdd: f64,
    expected_output_high: bool,
    settings: &CapacitanceSettings,
) -> Result<f64> {
    let name = edge.name();
    let value = |key: &str| -> Result<f64> {
        let full = format!("{key}_{name}");
        let number = *values.get(&full).ok_or_else(|| anyhow!("measure {full} is missing"))?;
        if !number.is_finite() {
            bail!("measure {full} is {number}");
        }
        Ok(number)
    };
    let charge = value("q")?;
    let before = value("ibefore")?;
    let after = value("iafter")?;
    let peak = value("imax")?.abs().max(value("imin")?.abs());
    let output = value("vout")?;

    // Check the settle conditions
    let expected = if expected_output_high { vdd } else { 0.0 };
    if (output - expected).abs() > settings.settle_output_pct / 100.0 * vdd {
        bail!(
            "{name} edge: output at {output:.4} V at the window's end, expected {expected} V within {}%",
            settings.settle_output_pct
        );
    }
    if after.abs() > settings.settle_current_pct / 100.0 * peak {
        bail!(
            "{name} edge: pin current {after:.3e} A at the window's end is over {}% of its peak {peak:.3e} A",
            settings.settle_current_pct
        );
    }

    // Remove the leakage baseline
    let (start, end) = timeline.window(edge);
    let middle = timeline.midpoint(edge);
    let corrected = charge - before * (middle - start) - after * (end - middle);

    // Convert to fF; i(vpin) flows into the source, so a rising edge gives negative charge
    let farads = match edge {
        Edge::Rise => -corrected / vdd,
        Edge::Fall => corrected / vdd,
    };
    Ok(farads * 1e15)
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
        let farads = capacitance(&values, Edge::Rise, &timeline, 0.7, false, &settings()).unwrap();
        assert!((farads - 0.5).abs() < 1e-12, "{farads}");

        // Falling edge: 0.21 fC out of the pin is 0.3 fF, and the opposite sign is negative
        let values = run_values(Edge::Fall, 0.21e-15, 0.0, 0.0, 0.7);
        let farads = capacitance(&values, Edge::Fall, &timeline, 0.7, true, &settings()).unwrap();
        assert!((farads - 0.3).abs() < 1e-12, "{farads}");
        let values = run_values(Edge::Fall, -0.21e-15, 0.0, 0.0, 0.7);
        let farads = capacitance(&values, Edge::Fall, &timeline, 0.7, true, &settings()).unwrap();
        assert!((farads + 0.3).abs() < 1e-12, "{farads}");
    }

    #[test]
    fn leakage_baseline_by_hand() {
        // 1 nA before the edge over 8.25 ps and 2 nA after it over 156.25 ps
        let timeline = Timeline::new(&settings(), 12.5);
        let leak = 1e-9 * 8.25e-12 + 2e-9 * 156.25e-12;
        let values = run_values(Edge::Rise, -0.35e-15 + leak, 1e-9, 2e-9, 0.0);
        let farads = capacitance(&values, Edge::Rise, &timeline, 0.7, false, &settings()).unwrap();
        assert!((farads - 0.5).abs() < 1e-9, "{farads}");
    }

    #[test]
    fn settle_limits() {
        let timeline = Timeline::new(&settings(), 12.5);
        let peak = 3e-5;
        // Output 1 % of VDD off the rail passes, just past it fails
        let values = run_values(Edge::Rise, -0.35e-15, 0.0, 0.0, 0.0069);
        assert!(capacitance(&values, Edge::Rise, &timeline, 0.7, false, &settings()).is_ok());
        let values = run_values(Edge::Rise, -0.35e-15, 0.0, 0.0, 0.0071);
        assert!(capacitance(&values, Edge::Rise, &timeline, 0.7, false, &settings()).is_err());
        // Output at the wrong rail fails
        let values = run_values(Edge::Rise, -0.35e-15, 0.0, 0.0, 0.7);
        assert!(capacitance(&values, Edge::Rise, &timeline, 0.7, false, &settings()).is_err());
        // Pin current just under and just over 1 % of its peak
        let values = run_values(Edge::Rise, -0.35e-15, 0.0, 0.0099 * peak, 0.0);
        assert!(capacitance(&values, Edge::Rise, &timeline, 0.7, false, &settings()).is_ok());
        let values = run_values(Edge::Rise, -0.35e-15, 0.0, 0.0101 * peak, 0.0);
        assert!(capacitance(&values, Edge::Rise, &timeline, 0.7, false, &settings()).is_err());
    }

    #[test]
    fn missing_or_garbled_measure_fails() {
        let timeline = Timeline::new(&settings(), 12.5);
        let mut values = run_values(Edge::Rise, -0.35e-15, 0.0, 0.0, 0.0);
        values.remove("q_rise");
        let error = capacitance(&values, Edge::Rise, &timeline, 0.7, false, &settings()).unwrap_err();
        assert!(error.to_string().contains("q_rise"), "{error}");
        let values = run_values(Edge::Rise, f64::NAN, 0.0, 0.0, 0.0);
        assert!(capacitance(&values, Edge::Rise, &timeline, 0.7, false, &settings()).is_err());
    }
}
