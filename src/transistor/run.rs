// Transistor-level timing of a gate netlist

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Result, anyhow, bail};

use super::deck::{Circuit, Driver, Terminal};
use super::{Setup, SpiceDesign};
use crate::config::Config;
use crate::edge::{Edge, PerEdge};
use crate::spice::edges::{EdgeFigures, Probe, push_unique};
use crate::spice::{DeckJob, PointError, PointResult, format_value};
use crate::sta::{Design, EdgeTiming, LoadModel, PinTiming, Timing, time_design};

/// Lead before the rising ramp, in seconds.
const LEAD: f64 = 20e-12;

/// Each edge's window over the calculator's latest arrival plus the largest
/// slew and the input ramp.
const WINDOW_FACTOR: f64 = 3.0;

/// Parts of the fastest transition per time step, and the smallest step.
const STEPS_PER_TRANSITION: f64 = 40.0;
pub(crate) const SMALLEST_STEP: f64 = 0.5e-12;

/// A net counts as settled within this fraction of VDD of its rail.
const SETTLE_FRACTION: f64 = 0.01;

/// Rise and fall timing of every pin from one transistor-level run.
#[derive(Debug, Clone)]
pub struct SpiceTiming {
    /// Arrivals and slews in ps, pins named and ordered as the calculator's.
    pub timing: Timing,
    /// The deck that ran, with its measures.
    pub deck: PathBuf,
    /// Slews between 20 % and 80 % per pin, in ps, not derated.
    pub slews_20_80: BTreeMap<String, PerEdge<Option<f64>>>,
    /// Slews between 10 % and 90 % per pin, in ps, not derated.
    pub slews_10_90: BTreeMap<String, PerEdge<Option<f64>>>,
}

/// Times of a run, in seconds.
#[derive(Debug, Clone, PartialEq)]
pub(crate) struct Timeline {
    /// Start of each input ramp, which opens its window.
    pub start: PerEdge<f64>,
    /// Rail-to-rail time of each input ramp.
    pub ramp: PerEdge<f64>,
    pub step: f64,
    pub stop: f64,
}

impl Timeline {
    /// Lays out both edges from the calculator's estimate and the input's
    /// delay, both in library time units of `unit` seconds, and the input's
    /// slews and ramps in seconds.
    pub fn new(
        estimate: &Timing,
        unit: f64,
        input_delay: f64,
        ramp: PerEdge<f64>,
        input_slews: PerEdge<f64>,
    ) -> Timeline {
        let edges = estimate.pins.iter().flat_map(|pin| [pin.rise, pin.fall]).flatten();
        let latest = edges.clone().map(|timing| timing.arrival_ps).fold(0.0, f64::max) - input_delay;
        let largest_slew = edges.clone().map(|timing| timing.slew_ps).fold(0.0, f64::max);
        let fastest = edges.map(|timing| timing.slew_ps * unit).fold(input_slews.rise.min(input_slews.fall), f64::min);
        // Round the window up to a whole ps so that the deck's times read plainly
        let window = WINDOW_FACTOR * (ramp.rise.max(ramp.fall) + (latest.max(0.0) + largest_slew) * unit);
        let window = (window * 1e12).ceil() / 1e12;
        let rise = LEAD;
        let fall = rise + window;
        Timeline {
            start: PerEdge { rise, fall },
            ramp,
            step: (fastest / STEPS_PER_TRANSITION).max(SMALLEST_STEP),
            stop: fall + window,
        }
    }

    /// The switching input's source: low, a rising ramp, high, a falling ramp.
    fn source(&self, node: &str) -> String {
        let times =
            [self.start.rise, self.start.rise + self.ramp.rise, self.start.fall, self.start.fall + self.ramp.fall]
                .map(format_value);
        format!("vin_{node} {node} 0 pwl(0 0 {} 0 {} {{vdd}} {} {{vdd}} {} 0)", times[0], times[1], times[2], times[3])
    }
}

/// Where every net must sit at its rail: before each ramp and at the end.
const SETTLE_POINTS: [&str; 3] = ["before the rising edge", "before the falling edge", "at the end"];

/// A moment at which every net must sit at its rail: its time in seconds,
/// each signal's level, and the words that name it in an error.
pub(crate) struct SettlePoint<'a> {
    pub time: f64,
    pub levels: &'a [bool],
    pub words: &'a str,
}

/// Measures of every signal's voltage at each settle point.
pub(crate) fn settle_measures(circuit: &Circuit, points: &[SettlePoint]) -> Vec<String> {
    let mut measures = Vec::new();
    for (point, settle) in points.iter().enumerate() {
        for (signal, item) in circuit.signals.iter().enumerate() {
            measures.push(format!("tran level{signal}_{point} find v({}) at={}", item.node, format_value(settle.time)));
        }
    }
    measures
}

/// Checks every net at its rail, within 1 % of VDD, at each settle point. A
/// missing or garbled measure fails naming the net; nets away from their
/// rail fail together.
pub(crate) fn check_settled(circuit: &Circuit, vdd: f64, values: &BTreeMap<String, f64>, points: &[SettlePoint]) -> Result<()> {
    let origin = &circuit.origin;
    let mut unsettled = Vec::new();
    for (point, settle) in points.iter().enumerate() {
        for (signal, item) in circuit.signals.iter().enumerate() {
            let name = format!("level{signal}_{point}");
            let value = *values.get(&name).ok_or_else(|| anyhow!("{origin}: net {}: measure {name} is missing", item.name))?;
            if !value.is_finite() {
                bail!("{origin}: net {}: measure {name} is {value}", item.name);
            }
            let rail = if settle.levels[signal] { vdd } else { 0.0 };
            if (value - rail).abs() > SETTLE_FRACTION * vdd {
                unsettled.push(format!("{} at {value:.4} V {} (rail {rail} V)", item.name, settle.words));
            }
        }
    }
    if !unsettled.is_empty() {
        let mut times: Vec<String> = points.iter().map(|settle| format!("{:.1} ps", settle.time * 1e12)).collect();
        let last = times.pop().unwrap_or_default();
        let times = if times.is_empty() { last } else { format!("{} and {last}", times.join(", ")) };
        bail!("{origin}: {} nets had not settled (checked at {times}): {}", unsettled.len(), unsettled.join("; "));
    }
    Ok(())
}

/// What the measures of a run mean: its timeline, its switching input and
/// the level of every signal on either side of the input's edges.
pub(crate) struct Layout {
    pub timeline: Timeline,
    /// Switching input port and its signal.
    pub input: (String, usize),
    /// Every signal's level with the input low and high.
    pub low: Vec<bool>,
    pub high: Vec<bool>,
    /// Input delay per input edge, in ps.
    pub input_delay: PerEdge<f64>,
}

/// A planned run: its job and its layout.
pub(crate) struct Planned {
    pub job: DeckJob,
    pub layout: Layout,
}

impl Layout {
    /// Probe of a signal in the window of an input edge; `None` where the
    /// signal holds its level.
    pub fn probe(&self, setup: &Setup, signal: usize, input_edge: Edge) -> Option<Probe> {
        if self.low[signal] == self.high[signal] {
            return None;
        }
        // A signal that the rising input raises falls on the falling input
        let rises_with_input = self.high[signal];
        let edge = if rises_with_input == (input_edge == Edge::Rise) { Edge::Rise } else { Edge::Fall };
        Some(Probe {
            name: format!("s{signal}{}", &input_edge.name()[..1]),
            node: setup.circuit.signals[signal].node.clone(),
            edge,
            after: self.timeline.start.get(input_edge),
        })
    }

    /// Settle times and the level expected at each. The last is a step before
    /// the stop time, which the last accepted point may fall short of by a rounding.
    fn settle_points(&self) -> [SettlePoint<'_>; 3] {
        let end = ((self.timeline.stop - self.timeline.step) * 1e15).round() / 1e15;
        let times = [self.timeline.start.rise, self.timeline.start.fall, end];
        let levels = [&self.low, &self.high, &self.low];
        std::array::from_fn(|point| SettlePoint { time: times[point], levels: levels[point], words: SETTLE_POINTS[point] })
    }
}

/// The constant that set_case_analysis gives each input port. A constant on
/// an instance pin fails, because the deck can only hold a port.
fn held_ports(setup: &Setup) -> Result<BTreeMap<String, bool>> {
    let sdc = setup.design.sdc.display();
    let mut held = BTreeMap::new();
    for (name, value) in &setup.constraints.case_analysis {
        if !setup.circuit.input_ports.iter().any(|(port, _)| port == name) {
            bail!("{sdc}: set_case_analysis on {name}: a transistor-level run holds input ports only");
        }
        held.insert(name.clone(), *value);
    }
    Ok(held)
}

/// The switching input: the only input port that set_case_analysis does not
/// hold, or the one the design names.
fn switching_input(setup: &Setup) -> Result<(String, usize)> {
    let held = held_ports(setup)?;
    let ports: Vec<(String, usize)> =
        setup.circuit.input_ports.iter().filter(|(name, _)| !held.contains_key(name)).cloned().collect();
    let origin = &setup.circuit.origin;
    if let Some(name) = &setup.design.input
        && held.contains_key(name)
    {
        bail!("{origin}: input port {name} is held by set_case_analysis and cannot switch");
    }
    match (&setup.design.input, ports.as_slice()) {
        (_, []) if !held.is_empty() => bail!("{origin}: set_case_analysis holds every input port; none is left to switch"),
        (_, []) => bail!("{origin}: the netlist has no input port to switch (a ring is timed by its period)"),
        (None, [one]) => Ok(one.clone()),
        (None, _) => {
            let names: Vec<&str> = ports.iter().map(|(name, _)| name.as_str()).collect();
            bail!("{origin}: {} input ports ({}); name the one that switches", ports.len(), names.join(", "))
        }
        (Some(name), _) => ports
            .iter()
            .find(|(port, _)| port == name)
            .cloned()
            .ok_or_else(|| anyhow!("{origin}: no input port {name} to switch")),
    }
}

/// Plans the run of a design from the calculator's estimate.
pub(crate) fn plan(setup: &Setup, estimate: &Timing) -> Result<Planned> {
    let circuit = &setup.circuit;
    let thresholds = &setup.kit.thresholds;
    let vdd = setup.kit.corner.vdd;
    let unit = setup.time_unit()?;
    let input = switching_input(setup)?;
    let held = held_ports(setup)?;

    // Evaluate every net with the input low and high
    let mut inputs: BTreeMap<String, bool> = circuit
        .input_ports
        .iter()
        .map(|(name, _)| (name.clone(), held.get(name).copied().unwrap_or(false)))
        .collect();
    let low = circuit.levels(&setup.cells, &inputs)?;
    inputs.insert(input.0.clone(), true);
    let high = circuit.levels(&setup.cells, &inputs)?;

    // Ramps from the SDC's transitions
    let sdc = setup.design.sdc.display();
    let transition = *setup
        .constraints
        .input_transition
        .get(&input.0)
        .ok_or_else(|| anyhow!("{sdc}: no input transition for port {}", input.0))?;
    let delay = *setup
        .constraints
        .input_delay
        .get(&input.0)
        .ok_or_else(|| anyhow!("{sdc}: no input delay for port {}", input.0))?;
    let mut ramp = PerEdge::default();
    let mut slews = PerEdge::default();
    for edge in Edge::BOTH {
        let slew = transition.get(edge) * unit;
        if slew <= 0.0 {
            bail!("{sdc}: input {} has a {edge} transition of {slew:e} s; an ideal ramp needs a positive one", input.0);
        }
        slews.set(edge, slew);
        ramp.set(edge, thresholds.ramp_time(edge, slew));
    }
    let timeline = Timeline::new(estimate, unit, delay.rise.max(delay.fall), ramp, slews);
    let input_delay = PerEdge { rise: delay.rise * unit * 1e12, fall: delay.fall * unit * 1e12 };

    // Hold the other inputs at their case-analysis constant, else low
    let mut sources = vec![timeline.source(&circuit.signals[input.1].node)];
    for (name, id) in &circuit.input_ports {
        if *id != input.1 {
            let node = &circuit.signals[*id].node;
            let level = if held.get(name).copied().unwrap_or(false) { "{vdd}" } else { "0" };
            sources.push(format!("vhold_{node} {node} 0 {level}"));
        }
    }

    let layout = Layout { timeline, input, low, high, input_delay };

    // Measure crossings of every moving signal and the input's own
    let mut measures = Vec::new();
    for edge in Edge::BOTH {
        let input_probe = layout.probe(setup, layout.input.1, edge).expect("the input moves");
        push_unique(&mut measures, input_probe.input_measures(thresholds, vdd));
        for signal in 0..circuit.signals.len() {
            if let Some(probe) = layout.probe(setup, signal, edge) {
                push_unique(&mut measures, probe.output_measures(thresholds, vdd));
            }
        }
    }

    // Check every level before each edge and at the end
    measures.extend(settle_measures(circuit, &layout.settle_points()));

    let mut fields = setup.fields("timing run: a rising input edge, then a falling one")?;
    fields.inputs = sources;
    fields.saved = (0..circuit.signals.len()).collect();
    fields.step = layout.timeline.step;
    fields.stop = layout.timeline.stop;
    let job = setup.job(&format!("spice/{}", setup.netlist.module), &fields, measures)?;
    Ok(Planned { job, layout })
}

/// Figures of one signal per edge of its own: arrival in ps, and the three slews.
#[derive(Debug, Clone, Copy, Default)]
struct SignalFigures {
    rise: Option<(f64, EdgeFigures)>,
    fall: Option<(f64, EdgeFigures)>,
}

/// Turns a run's measures into the pin table. A missing or garbled measure,
/// and a net away from its rail at a settle point, fail naming the net.
pub(crate) fn collect(
    setup: &Setup,
    layout: &Layout,
    estimate: &Timing,
    values: &BTreeMap<String, f64>,
    deck: &Path,
) -> Result<SpiceTiming> {
    let circuit = &setup.circuit;
    let vdd = setup.kit.corner.vdd;
    let origin = &circuit.origin;

    // Check levels
    check_settled(circuit, vdd, values, &layout.settle_points())?;

    // Arrivals from the input's crossing in each window
    let mut figures = vec![SignalFigures::default(); circuit.signals.len()];
    for input_edge in Edge::BOTH {
        let input_probe = layout.probe(setup, layout.input.1, input_edge).expect("the input moves");
        let reference = input_probe.input_crossing(values, &setup.kit.thresholds)?;
        for (signal, item) in circuit.signals.iter().enumerate() {
            let Some(probe) = layout.probe(setup, signal, input_edge) else { continue };
            let edge_figures = probe
                .output_figures(values, &setup.kit.thresholds)
                .map_err(|error| anyhow!("{origin}: net {}: {error}", item.name))?;
            let arrival = (edge_figures.crossing - reference) * 1e12 + layout.input_delay.get(input_edge);
            let slot = match probe.edge {
                Edge::Rise => &mut figures[signal].rise,
                Edge::Fall => &mut figures[signal].fall,
            };
            *slot = Some((arrival, edge_figures));
        }
    }

    // Fill the tables
    let mut timing = Timing { pins: Vec::new() };
    let mut slews_20_80 = BTreeMap::new();
    let mut slews_10_90 = BTreeMap::new();
    for PinRow { name, signal, load_ff } in pin_rows(setup, estimate)? {
        let found = signal.map(|id| figures[id]).unwrap_or_default();
        let edge_timing = |figure: Option<(f64, EdgeFigures)>| {
            figure.map(|(arrival, edge)| EdgeTiming { arrival_ps: arrival, slew_ps: edge.slew * 1e12 })
        };
        let slew = |figure: Option<(f64, EdgeFigures)>, pick: fn(&EdgeFigures) -> f64| {
            figure.map(|(_, edge)| pick(&edge) * 1e12)
        };
        slews_20_80.insert(
            name.clone(),
            PerEdge { rise: slew(found.rise, |edge| edge.slew_20_80), fall: slew(found.fall, |edge| edge.slew_20_80) },
        );
        slews_10_90.insert(
            name.clone(),
            PerEdge { rise: slew(found.rise, |edge| edge.slew_10_90), fall: slew(found.fall, |edge| edge.slew_10_90) },
        );
        timing.pins.push(PinTiming {
            name,
            rise: edge_timing(found.rise),
            fall: edge_timing(found.fall),
            load_ff,
            required_ps: PerEdge::default(),
        });
    }
    Ok(SpiceTiming { timing, deck: deck.to_path_buf(), slews_20_80, slews_10_90 })
}

/// One pin of the table before the run: its signal, and for a driver (an
/// input port or a cell output) the deck's capacitance on its net, in fF.
pub(crate) struct PinRow {
    pub name: String,
    pub signal: Option<usize>,
    pub load_ff: Option<PerEdge<f64>>,
}

/// The pins in the calculator's order, each driver with the load capacitors
/// that the deck puts on its net, read back from the values the deck writes.
/// Cell receivers load a net through their transistors, which no figure here holds.
pub(crate) fn pin_rows(setup: &Setup, estimate: &Timing) -> Result<Vec<PinRow>> {
    let circuit = &setup.circuit;
    let origin = &circuit.origin;

    // Sum the capacitors per net, through assigns to the net's driver
    let mut capacitance = vec![0.0; circuit.signals.len()];
    for (port, value) in setup.loads()? {
        let farads = crate::spice::bound::spice_number(&value)
            .ok_or_else(|| anyhow!("{origin}: load {value} of port {port} is not a capacitance"))?;
        let mut signal = circuit
            .output_ports
            .iter()
            .find(|(name, _)| *name == port)
            .map(|(_, id)| *id)
            .ok_or_else(|| anyhow!("{origin}: no output port {port} to load"))?;
        let mut steps = 0;
        while let Driver::Assign(Terminal::Signal(source)) = circuit.drivers[signal] {
            signal = source;
            steps += 1;
            if steps > circuit.signals.len() {
                bail!("{origin}: assigns around net {} form a loop", circuit.signals[signal].name);
            }
        }
        capacitance[signal] += farads * 1e15;
    }
    let load = |signal: Option<usize>| signal.map(|id| PerEdge { rise: capacitance[id], fall: capacitance[id] });

    // List pins as the calculator does
    let mut rows = Vec::new();
    for (name, id) in &circuit.input_ports {
        rows.push(PinRow { name: name.clone(), signal: Some(*id), load_ff: load(Some(*id)) });
    }
    for placed in &circuit.instances {
        let cell = &setup.cells[&placed.cell];
        for (pin, terminal) in &placed.pins {
            let signal = match terminal {
                Terminal::Signal(id) => Some(*id),
                Terminal::Constant(_) => None,
            };
            let load_ff = if cell.is_output(pin) { load(signal) } else { None };
            rows.push(PinRow { name: format!("{}/{pin}", placed.name), signal, load_ff });
        }
    }
    for (name, id) in &circuit.output_ports {
        rows.push(PinRow { name: name.clone(), signal: Some(*id), load_ff: None });
    }
    let position: BTreeMap<&str, usize> =
        estimate.pins.iter().enumerate().map(|(index, pin)| (pin.name.as_str(), index)).collect();
    rows.sort_by_key(|row| position.get(row.name.as_str()).copied().unwrap_or(usize::MAX));
    Ok(rows)
}

/// The line that announces a run: the design, its size, its timeline and its deck.
fn run_line(setup: &Setup, planned: &Planned, deck: &Path) -> String {
    format!(
        "spice: {} ({} {}): {} nets, {} measures, stop {:.1} ps, step {} ps, deck {}",
        setup.netlist.module,
        setup.kit.flavour.name,
        setup.kit.corner.name,
        setup.circuit.signals.len(),
        planned.job.measures.len(),
        planned.layout.timeline.stop * 1e12,
        planned.layout.timeline.step * 1e12,
        deck.display()
    )
}

/// The calculator's timing of the design with the kit's Liberty (load model
/// `liberty`), which lays out the run.
pub(crate) fn estimate(setup: &Setup) -> Result<Timing> {
    time_design(&Design {
        netlist: setup.design.netlist.clone(),
        libraries: setup.kit.liberty_files.clone(),
        sdc: setup.design.sdc.clone(),
        load_model: LoadModel::Liberty,
        caps: None,
    })
}

/// A timing run planned from the calculator's estimate, its deck written,
/// waiting for the result of its job.
pub struct TimingRun {
    setup: Setup,
    estimate: Timing,
    planned: Planned,
    deck: PathBuf,
}

impl TimingRun {
    /// Reads the design and the kit, lays out the run from the calculator's
    /// estimate, and writes the deck to build/spice/.
    pub fn plan(config: &Config, design: &SpiceDesign, build: &Path) -> Result<TimingRun> {
        let setup = Setup::new(config, design, build)?;
        switching_input(&setup)?;
        let estimate = estimate(&setup)?;
        let planned = plan(&setup, &estimate)?;
        let deck = setup.write_deck(&planned.job, "")?;
        eprintln!("{}", run_line(&setup, &planned, &deck));
        Ok(TimingRun { setup, estimate, planned, deck })
    }

    /// The one-point job to run.
    pub fn job(&self) -> &DeckJob {
        &self.planned.job
    }

    /// The OSDI file that the job's sessions load.
    pub fn osdi(&self) -> &Path {
        &self.setup.kit.files.osdi
    }

    /// Turns the job's result into the pin table.
    pub fn read(&self, result: Result<PointResult, PointError>) -> Result<SpiceTiming> {
        let result = result.map_err(|error| anyhow!("{error}"))?;
        collect(&self.setup, &self.planned.layout, &self.estimate, &result.values, &self.deck)
    }
}

/// Rise and fall arrival and slew at every net's pins, in the same
/// `crate::sta::Timing` the calculator returns.
///
/// One run drives a rising input edge and, once every net has settled, a
/// falling one. The deck is written to build/spice/ and run in the simulator
/// pool on build/run, with results cached in build/cache.
pub fn time_transistor_level(
    config: &Config,
    design: &SpiceDesign,
    build: &Path,
    workers: usize,
) -> Result<SpiceTiming> {
    let run = TimingRun::plan(config, design, build)?;
    run.read(run.setup.run(run.job(), workers))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sta::report::pin_table;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/chains").join(name)
    }


    /// The deck line that begins with `start`.
    fn line<'a>(deck: &'a str, start: &str) -> &'a str {
        deck.lines().find(|line| line.starts_with(start)).unwrap_or_else(|| panic!("no line {start} in\n{deck}"))
    }

    #[test]
    fn nand3_fanout1_deck() {
        let config = Config::load(None).unwrap();
        let build = tempfile::tempdir().unwrap();

        // Rename net drive to an escaped name with brackets
        let text = std::fs::read_to_string(case("nand3_fanout1.v")).unwrap();
        let renamed = text.replace("wire drive;", "wire \\drive[0] ;").replace("(drive)", "(\\drive[0] )");
        assert_ne!(renamed, text);
        let netlist = build.path().join("nand3_fanout1.v");
        std::fs::write(&netlist, renamed).unwrap();
        std::fs::copy(case("nand3_fanout1.sdc"), netlist.with_extension("sdc")).unwrap();

        let setup = Setup::new(&config, &SpiceDesign::r_tt(netlist), build.path()).unwrap();
        let estimate = estimate(&setup).unwrap();
        let planned = plan(&setup, &estimate).unwrap();
        let deck = planned.job.expand(&planned.job.points[0]);
        eprintln!("{deck}");

        // Instances with the subcircuits' port order: VSS VDD A B C Y
        assert_eq!(line(&deck, "xshape "), "xshape vss vdd net_a net_shaped INVx1_ASAP7_75t_R");
        assert_eq!(line(&deck, "xdriver "), "xdriver vss vdd net_shaped vdd vdd net_drive_0_ NAND3xp33_ASAP7_75t_R");
        assert_eq!(line(&deck, "xreceiver1 "), "xreceiver1 vss vdd net_drive_0_ vdd vdd net_y1 NAND3xp33_ASAP7_75t_R");
        assert!(deck.contains("*   net_drive_0_ = \\drive[0] \n"));

        // 2.88 fF on y1, and a 10 ps slew as a 12.5 ps ramp
        assert_eq!(line(&deck, "cload_y1 "), "cload_y1 net_y1 0 2.88f");
        let timeline = &planned.layout.timeline;
        assert!((timeline.ramp.rise - 12.5e-12).abs() < 1e-21 && (timeline.ramp.fall - 12.5e-12).abs() < 1e-21);
        let source = line(&deck, "vin_net_a ");
        eprintln!("{source}");
        assert_eq!(
            source,
            "vin_net_a net_a 0 pwl(0 0 2e-11 0 3.25e-11 {vdd} 2e-11 {vdd} 2e-11 0)".replace(
                "2e-11 {vdd} 2e-11 0",
                &format!(
                    "{} {{vdd}} {} 0",
                    format_value(timeline.start.fall),
                    format_value(timeline.start.fall + 12.5e-12)
                )
            )
        );
        assert!(line(&deck, "* netlist ").ends_with("nand3_fanout1.v"));
        assert_eq!(line(&deck, "* flavour "), "* flavour R, corner tt");
        assert_eq!(timeline.step, 0.5e-12);
    }

    /// A design's deck, and the load columns of the table printed from its
    /// pin rows, by pin.
    fn deck_and_loads(config: &Config, netlist: PathBuf, build: &Path) -> (String, BTreeMap<String, (String, String)>) {
        let setup = Setup::new(config, &SpiceDesign::r_tt(netlist), build).unwrap();
        let estimate = estimate(&setup).unwrap();
        let planned = plan(&setup, &estimate).unwrap();
        let deck = planned.job.expand(&planned.job.points[0]);
        let rows = pin_rows(&setup, &estimate).unwrap();
        assert_eq!(rows.len(), estimate.pins.len());
        let pins = rows
            .into_iter()
            .map(|row| PinTiming { name: row.name, rise: None, fall: None, load_ff: row.load_ff, required_ps: PerEdge::default() })
            .collect();
        let table = pin_table(&Timing { pins });
        eprintln!("{table}");
        let loads = table
            .lines()
            .skip(1)
            .map(|line| {
                let words: Vec<&str> = line.split_whitespace().collect();
                (words[0].to_string(), (words[5].to_string(), words[6].to_string()))
            })
            .collect();
        (deck, loads)
    }

    /// A port's load capacitor in a deck, in fF as the table prints it.
    fn deck_load(deck: &str, port: &str) -> String {
        let value = line(deck, &format!("cload_{port} ")).split(' ').nth(3).unwrap();
        format!("{:.4}", crate::spice::bound::spice_number(value).unwrap() * 1e15)
    }

    #[test]
    fn spice_table_prints_the_deck_loads() {
        let config = Config::load(None).unwrap();
        let build = tempfile::tempdir().unwrap();
        let pair = |text: &str| (text.to_string(), text.to_string());

        eprintln!("chain08_heavy_buffer: 11.52 fF on y, 2.88 fF on the side ports");
        let (deck, printed) = deck_and_loads(&config, case("chain08_heavy_buffer.v"), build.path());
        assert_eq!((deck_load(&deck, "y"), deck_load(&deck, "y1a")), ("11.5200".to_string(), "2.8800".to_string()));

        // Each port's capacitor at the cell output that drives it
        for (driver, port) in [
            ("stage8/Y", "y"),
            ("side1a/Y", "y1a"),
            ("side1b/Y", "y1b"),
            ("side1c/Y", "y1c"),
            ("side3a/Y", "y3a"),
            ("side6a/Y", "y6a"),
            ("side6b/Y", "y6b"),
        ] {
            let expected = deck_load(&deck, port);
            eprintln!("{driver}: printed {:?}, deck capacitor on {port} {expected}", printed[driver]);
            assert_eq!(printed[driver], pair(&expected));
        }

        // Nets with no capacitor, and pins that drive no net
        for pin in ["a", "stage1/Y", "stage7/Y"] {
            assert_eq!(printed[pin], pair("0.0000"), "{pin}");
        }
        for pin in ["stage8/A", "stage2/B", "y"] {
            assert_eq!(printed[pin], pair("-"), "{pin}");
        }

        eprintln!("nand3_fanout1 with port y9 assigned from y1: both capacitors on receiver1/Y");
        let text = std::fs::read_to_string(case("nand3_fanout1.v")).unwrap();
        let assigned = text
            .replace("output y1\n", "output y1,\n    output y9\n")
            .replace("endmodule", "assign y9 = y1;\n\nendmodule");
        assert_ne!(assigned, text);
        let netlist = build.path().join("nand3_assigned.v");
        std::fs::write(&netlist, assigned).unwrap();
        std::fs::copy(case("nand3_fanout1.sdc"), netlist.with_extension("sdc")).unwrap();
        let (deck, printed) = deck_and_loads(&config, netlist, build.path());
        let (y1, y9) = (deck_load(&deck, "y1"), deck_load(&deck, "y9"));
        let sum = format!("{:.4}", y1.parse::<f64>().unwrap() + y9.parse::<f64>().unwrap());
        eprintln!("receiver1/Y: printed {:?}, deck capacitors {y1} + {y9}", printed["receiver1/Y"]);
        assert_eq!(sum, "5.7600");
        assert_eq!(printed["receiver1/Y"], pair(&sum));
        assert_eq!(printed["driver/Y"], pair("0.0000"));
    }

    #[test]
    fn run_line_gives_the_planned_timeline() {
        let config = Config::load(None).unwrap();
        let build = tempfile::tempdir().unwrap();
        let setup = Setup::new(&config, &SpiceDesign::r_tt(case("nand3_fanout1.v")), build.path()).unwrap();
        let planned = plan(&setup, &estimate(&setup).unwrap()).unwrap();
        let text = run_line(&setup, &planned, Path::new("nand3_fanout1_R_tt.sp"));
        eprintln!("{text}");
        let measures = planned.job.measures.len();
        assert!(text.starts_with(&format!("spice: nand3_fanout1 (R tt): 4 nets, {measures} measures, ")), "{text}");
        assert!(text.ends_with(", deck nand3_fanout1_R_tt.sp"), "{text}");

        // Stop and step in ps, read back against the plan in seconds
        let picoseconds = |name: &str| -> f64 {
            let rest = text.split(&format!(" {name} ")).nth(1).unwrap_or_else(|| panic!("no {name} in {text}"));
            let number = rest.split(" ps").next().unwrap_or_default();
            number.parse().unwrap_or_else(|_| panic!("{name} {number:?} is not a number"))
        };
        let timeline = &planned.layout.timeline;
        eprintln!("planned stop {:e} s, step {:e} s", timeline.stop, timeline.step);
        assert!((picoseconds("stop") * 1e-12 - timeline.stop).abs() <= 0.05e-12, "{text}");
        assert!((picoseconds("step") * 1e-12 / timeline.step - 1.0).abs() < 1e-9, "{text}");
    }

    #[test]
    fn nand3_fanout1_against_the_calculator() {
        let config = Config::load(None).unwrap();
        let build = tempfile::tempdir().unwrap();
        let design = SpiceDesign::r_tt(case("nand3_fanout1.v"));
        let measured = time_transistor_level(&config, &design, build.path(), 1).unwrap();
        let setup = Setup::new(&config, &design, build.path()).unwrap();
        let calculated = estimate(&setup).unwrap();
        println!("ngspice:\n{}", pin_table(&measured.timing));
        println!("calculator (liberty):\n{}", pin_table(&calculated));

        // The same pins in the same order
        let names = |timing: &Timing| timing.pins.iter().map(|pin| pin.name.clone()).collect::<Vec<_>>();
        assert_eq!(names(&measured.timing), names(&calculated));

        // y1 within the test's sanity bound of 15 %
        for edge in Edge::BOTH {
            let spice = measured.timing.pin("y1").unwrap().edge(edge).unwrap();
            let sta = calculated.pin("y1").unwrap().edge(edge).unwrap();
            let error = spice.arrival_ps / sta.arrival_ps - 1.0;
            println!(
                "y1 {edge}: ngspice {:.4} ps, calculator {:.4} ps, {:+.2} %",
                spice.arrival_ps,
                sta.arrival_ps,
                error * 100.0
            );
            assert!(error.abs() < 0.15, "y1 {edge}");
        }

        // Constant pins have no arrival; the input's slew is the SDC's
        assert_eq!(measured.timing.pin("driver/B").unwrap().rise, None);
        let input = measured.timing.pin("a").unwrap().rise.unwrap();
        assert!(input.arrival_ps.abs() < 1e-9 && (input.slew_ps - 10.0).abs() < 1e-6, "{input:?}");

        // The driver's rise delay by hand from the crossings (a cache hit)
        let planned = plan(&setup, &calculated).unwrap();
        let values = setup.run(&planned.job, 1).unwrap().values;
        let shaped = setup.circuit.signal("shaped").unwrap();
        let drive = setup.circuit.signal("drive").unwrap();
        let by_hand = (values[&format!("s{drive}r_50")] - values[&format!("s{shaped}r_50")]) * 1e12;
        let table = measured.timing.pin("driver/Y").unwrap().rise.unwrap().arrival_ps
            - measured.timing.pin("driver/A").unwrap().fall.unwrap().arrival_ps;
        println!("driver rise delay: {by_hand:.6} ps by hand, {table:.6} ps from the table");
        assert!((by_hand - table).abs() < 1e-9);
        assert!(by_hand > 0.0);

        // A missing net, a garbled value and an unsettled net fail by name
        let mut missing = values.clone();
        missing.remove(&format!("s{drive}r_90"));
        let error = collect(&setup, &planned.layout, &calculated, &missing, &measured.deck).unwrap_err().to_string();
        println!("{error}");
        assert!(error.contains("net drive") && error.contains("missing"), "{error}");
        let mut garbled = values.clone();
        garbled.insert(format!("s{drive}f_50"), f64::NAN);
        let error = collect(&setup, &planned.layout, &calculated, &garbled, &measured.deck).unwrap_err().to_string();
        println!("{error}");
        assert!(error.contains("net drive") && error.contains("NaN"), "{error}");
        let mut unsettled = values.clone();
        unsettled.insert(format!("level{drive}_1"), 0.6);
        let error = collect(&setup, &planned.layout, &calculated, &unsettled, &measured.deck).unwrap_err().to_string();
        println!("{error}");
        assert!(
            error.contains("1 nets had not settled") && error.contains("drive at 0.6000 V before the falling edge"),
            "{error}"
        );
        // Just inside the 1 % band passes
        let mut inside = values.clone();
        inside.insert(format!("level{drive}_1"), 0.7 * 0.991);
        collect(&setup, &planned.layout, &calculated, &inside, &measured.deck).unwrap();
    }

    #[test]
    fn switching_input_is_the_only_one_or_named() {
        let config = Config::load(None).unwrap();
        let build = tempfile::tempdir().unwrap();
        let text = std::fs::read_to_string(case("nand3_fanout1.v")).unwrap();
        let netlist = build.path().join("two_inputs.v");
        std::fs::write(&netlist, text.replace("input  a,", "input  a,\n    input  b,")).unwrap();
        std::fs::copy(case("nand3_fanout1.sdc"), netlist.with_extension("sdc")).unwrap();
        let mut design = SpiceDesign::r_tt(netlist.clone());
        let choose = |design: &mut SpiceDesign, cases: &[(Option<&str>, Result<&str, &str>)]| {
            for (input, expected) in cases {
                design.input = input.map(str::to_string);
                let setup = Setup::new(&config, design, build.path()).unwrap();
                let chosen = switching_input(&setup).map(|(name, _)| name).map_err(|error| error.to_string());
                eprintln!("input {input:?}: {chosen:?}");
                match (chosen, expected) {
                    (Ok(name), Ok(expected)) => assert_eq!(name, *expected),
                    (Err(error), Err(expected)) => assert!(error.contains(expected), "{error}"),
                    (chosen, _) => panic!("{chosen:?}"),
                }
            }
        };
        choose(
            &mut design,
            &[
                (None, Err("2 input ports (a, b); name the one that switches")),
                (Some("c"), Err("no input port c to switch")),
                (Some("b"), Ok("b")),
            ],
        );

        // A port held by set_case_analysis does not switch, and its source sits at its constant
        let sdc = std::fs::read_to_string(case("nand3_fanout1.sdc")).unwrap();
        std::fs::write(netlist.with_extension("sdc"), format!("{sdc}set_case_analysis 1 [get_ports b]\n")).unwrap();
        eprintln!("port b held high by set_case_analysis");
        choose(&mut design, &[(None, Ok("a")), (Some("b"), Err("b is held by set_case_analysis"))]);
        design.input = None;
        let setup = Setup::new(&config, &design, build.path()).unwrap();
        let planned = plan(&setup, &estimate(&setup).unwrap()).unwrap();
        assert!(planned.job.text.contains("vhold_net_b net_b 0 {vdd}"), "{}", planned.job.text);
        std::fs::write(netlist.with_extension("sdc"), format!("{sdc}set_case_analysis 0 [get_ports b]\n")).unwrap();
        let setup = Setup::new(&config, &design, build.path()).unwrap();
        let planned = plan(&setup, &estimate(&setup).unwrap()).unwrap();
        assert!(planned.job.text.contains("vhold_net_b net_b 0 0"), "{}", planned.job.text);

        // Both ports held leaves none to switch; a held instance pin cannot be held in the deck
        std::fs::write(netlist.with_extension("sdc"), format!("{sdc}set_case_analysis 1 [get_ports {{a b}}]\n")).unwrap();
        let setup = Setup::new(&config, &design, build.path()).unwrap();
        let error = switching_input(&setup).unwrap_err().to_string();
        assert!(error.contains("holds every input port"), "{error}");
        std::fs::write(netlist.with_extension("sdc"), format!("{sdc}set_case_analysis 1 [get_pins driver/B]\n")).unwrap();
        let setup = Setup::new(&config, &design, build.path()).unwrap();
        let error = switching_input(&setup).unwrap_err().to_string();
        assert!(error.contains("driver/B") && error.contains("input ports only"), "{error}");

        // A ring has no input to switch
        let ring = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/ring_closed/ring.v");
        design.netlist = ring.clone();
        design.sdc = ring.with_extension("sdc");
        design.input = None;
        let error = time_transistor_level(&config, &design, build.path(), 1).unwrap_err();
        assert!(error.to_string().contains("no input port to switch"), "{error}");
    }
}
