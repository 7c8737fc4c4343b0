// Transistor-level run of a path's cut

use std::collections::BTreeMap;
use std::path::PathBuf;

use anyhow::{Result, anyhow, bail};

use super::cut::Traced;
use crate::edge::Edge;
use crate::spice::edges::{Probe, push_unique};
use crate::spice::{DeckJob, format_value};
use crate::sta::timer::Graph;
use crate::transistor::Setup;

/// Lead before the ramp, in seconds.
const LEAD: f64 = 20e-12;

/// The window over the calculator's path delay plus the largest slew and the ramp.
const WINDOW_FACTOR: f64 = 3.0;

/// Parts of the fastest transition per time step, and the smallest step.
const STEPS_PER_TRANSITION: f64 = 40.0;
const SMALLEST_STEP: f64 = 0.5e-12;

/// The shortest start ramp, as a slew in ps: a zero slew would give ngspice a
/// zero step (design review, finding 21).
pub const LEAST_START_SLEW_PS: f64 = 1.0;

/// A net counts as settled within this fraction of VDD of its rail.
const SETTLE_FRACTION: f64 = 0.01;

/// The start's ramp: STA's slew, and the slew that drives the deck.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct StartRamp {
    pub sta_slew_ps: f64,
    pub slew_ps: f64,
}

impl StartRamp {
    /// STA's slew, raised to the least ramp where it is under it.
    pub fn of(sta_slew_ps: f64) -> StartRamp {
        StartRamp { sta_slew_ps, slew_ps: sta_slew_ps.max(LEAST_START_SLEW_PS) }
    }

    pub fn raised(&self) -> bool {
        self.slew_ps > self.sta_slew_ps
    }
}

/// A planned run of the cut.
pub struct PlannedRun {
    pub job: DeckJob,
    /// Signal of each path node's net: the start, then each stage's output.
    signals: Vec<usize>,
    probes: Vec<Probe>,
    before: Vec<bool>,
    after: Vec<bool>,
    settle_times: [f64; 2],
    pub step: f64,
    pub stop: f64,
}

/// ngspice's figures of the path, in ps.
#[derive(Debug, Clone, PartialEq)]
pub struct SpicePath {
    /// Per stage: delay from the input threshold crossing of its source to
    /// the output threshold crossing of its output, and its output's slew.
    pub stages: Vec<(f64, f64)>,
    /// From the start's input threshold crossing to the end's output crossing.
    pub delay_ps: f64,
    pub deck: PathBuf,
    pub hash: String,
}

/// The cut's node of a path point: its net's signal, or the open output's own node.
fn signal_of(setup: &Setup, graph: &Graph, node: usize) -> Result<usize> {
    let name = match graph.nodes[node].net {
        Some(net) => graph.nets[net].name.clone(),
        None => graph.nodes[node].name.clone(),
    };
    setup.circuit.signal(&name).ok_or_else(|| anyhow!("{}: the cut has no node for {name}", setup.circuit.origin))
}

/// Plans the run: the ramp on the start, a probe on every path net, and the
/// levels each net must hold before the edge and at the end. A stage whose
/// output would not switch on its edge fails, naming the cell.
pub(crate) fn plan(
    setup: &Setup,
    graph: &Graph,
    traced: &Traced,
    start_port: &str,
    ramp: StartRamp,
    sta_delay_ps: f64,
    sta_slews_ps: &[f64],
) -> Result<PlannedRun> {
    let circuit = &setup.circuit;
    let thresholds = &setup.kit.thresholds;
    let vdd = setup.kit.corner.vdd;
    let edge = traced.start_edge;

    // Evaluate every net on both sides of the edge
    let rising = edge == Edge::Rise;
    let before = circuit.levels(&setup.cells, &BTreeMap::from([(start_port.to_string(), !rising)]))?;
    let after = circuit.levels(&setup.cells, &BTreeMap::from([(start_port.to_string(), rising)]))?;
    let mut signals = vec![signal_of(setup, graph, traced.start)?];
    for stage in &traced.stages {
        let signal = signal_of(setup, graph, stage.to)?;
        let switches = before[signal] != after[signal] && after[signal] == (stage.to_edge == Edge::Rise);
        if !switches {
            bail!(
                "{} ({}): output {} does not make its {} edge in the cut ({} before the start's edge, {} after)",
                stage.name,
                stage.cell,
                graph.nodes[stage.to].pin,
                stage.to_edge,
                u8::from(before[signal]),
                u8::from(after[signal])
            );
        }
        signals.push(signal);
    }

    // Lay out the timeline
    let ramp_time = thresholds.ramp_time(edge, ramp.slew_ps * 1e-12);
    let largest = sta_slews_ps.iter().copied().fold(0.0, f64::max) * 1e-12;
    let fastest = sta_slews_ps.iter().map(|slew| slew * 1e-12).fold(ramp.slew_ps * 1e-12, f64::min);
    let window = WINDOW_FACTOR * (ramp_time + (sta_delay_ps.max(0.0) * 1e-12 + largest));
    let window = (window * 1e12).ceil() / 1e12;
    let step = (fastest / STEPS_PER_TRANSITION).max(SMALLEST_STEP);
    let stop = LEAD + window;
    let node = &circuit.signals[signals[0]].node;
    let (low, high) = if rising { ("0", "{vdd}") } else { ("{vdd}", "0") };
    let source = format!(
        "vin_{node} {node} 0 pwl(0 {low} {} {low} {} {high})",
        format_value(LEAD),
        format_value(LEAD + ramp_time)
    );

    // Measure the start's crossing and every stage output's edge
    let mut measures = Vec::new();
    let mut probes = Vec::new();
    let edges = std::iter::once(edge).chain(traced.stages.iter().map(|stage| stage.to_edge));
    for (index, (signal, signal_edge)) in signals.iter().zip(edges).enumerate() {
        let probe =
            Probe { name: format!("p{index}"), node: circuit.signals[*signal].node.clone(), edge: signal_edge, after: LEAD };
        push_unique(&mut measures, probe.input_measures(thresholds, vdd));
        if index > 0 {
            push_unique(&mut measures, probe.output_measures(thresholds, vdd));
        }
        probes.push(probe);
    }

    // Check every level before the edge and at the end
    let settle_times = [LEAD, ((stop - step) * 1e15).round() / 1e15];
    for (point, time) in settle_times.iter().enumerate() {
        for (signal, item) in circuit.signals.iter().enumerate() {
            measures.push(format!("tran level{signal}_{point} find v({}) at={}", item.node, format_value(*time)));
        }
    }

    let mut fields = setup.fields("path run: one edge from the path's start")?;
    fields.inputs = vec![source];
    fields.saved = (0..circuit.signals.len()).collect();
    fields.step = step;
    fields.stop = stop;
    let job = setup.job(&format!("path/{}", setup.netlist.module), &fields, measures)?;
    Ok(PlannedRun { job, signals, probes, before, after, settle_times, step, stop })
}

impl PlannedRun {
    /// Reads the run's measures: every net at its rail before the edge and at
    /// the end, then each stage's delay and slew. A missing or garbled
    /// measure fails naming the net.
    pub(crate) fn read(&self, setup: &Setup, values: &BTreeMap<String, f64>, deck: PathBuf, hash: String) -> Result<SpicePath> {
        let circuit = &setup.circuit;
        let vdd = setup.kit.corner.vdd;
        let thresholds = &setup.kit.thresholds;
        let origin = &circuit.origin;

        // Check levels
        let mut unsettled = Vec::new();
        for (point, levels) in [&self.before, &self.after].into_iter().enumerate() {
            for (signal, item) in circuit.signals.iter().enumerate() {
                let name = format!("level{signal}_{point}");
                let value = *values.get(&name).ok_or_else(|| anyhow!("{origin}: net {}: measure {name} is missing", item.name))?;
                if !value.is_finite() {
                    bail!("{origin}: net {}: measure {name} is {value}", item.name);
                }
                let rail = if levels[signal] { vdd } else { 0.0 };
                if (value - rail).abs() > SETTLE_FRACTION * vdd {
                    let when = if point == 0 { "before the edge" } else { "at the end" };
                    unsettled.push(format!("{} at {value:.4} V {when} (rail {rail} V)", item.name));
                }
            }
        }
        if !unsettled.is_empty() {
            bail!(
                "{origin}: {} nets had not settled (checked at {:.1} ps and {:.1} ps): {}",
                unsettled.len(),
                self.settle_times[0] * 1e12,
                self.settle_times[1] * 1e12,
                unsettled.join("; ")
            );
        }

        // Take each stage from its source's input crossing to its output's crossing
        let net = |index: usize| &circuit.signals[self.signals[index]].name;
        let mut stages = Vec::new();
        let start = self.probes[0].input_crossing(values, thresholds).map_err(|error| anyhow!("{origin}: net {}: {error}", net(0)))?;
        let mut source = start;
        for index in 1..self.probes.len() {
            let figures =
                self.probes[index].output_figures(values, thresholds).map_err(|error| anyhow!("{origin}: net {}: {error}", net(index)))?;
            stages.push(((figures.crossing - source) * 1e12, figures.slew * 1e12));
            if index + 1 < self.probes.len() {
                source = self.probes[index]
                    .input_crossing(values, thresholds)
                    .map_err(|error| anyhow!("{origin}: net {}: {error}", net(index)))?;
            } else {
                let delay_ps = (figures.crossing - start) * 1e12;
                return Ok(SpicePath { stages, delay_ps, deck, hash });
            }
        }
        bail!("{origin}: the path has no stage")
    }
}
