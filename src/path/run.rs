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
use crate::transistor::run::{SettlePoint, check_settled, settle_measures};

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
        format_value(((LEAD + ramp_time) * 1e18).round() / 1e18)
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
    measures.extend(settle_measures(circuit, &settle_points(&settle_times, &before, &after)));

    let mut fields = setup.fields("path run: one edge from the path's start")?;
    fields.options = crate::spice::KIT_CELL_OPTIONS;
    fields.inputs = vec![source];
    fields.saved = (0..circuit.signals.len()).collect();
    fields.step = step;
    fields.stop = stop;
    let job = setup.job(&format!("path/{}", setup.netlist.module), &fields, measures)?;
    Ok(PlannedRun { job, signals, probes, before, after, settle_times, step, stop })
}

/// Every net at its level before the edge, and at its level after it at the end.
fn settle_points<'a>(times: &[f64; 2], before: &'a [bool], after: &'a [bool]) -> [SettlePoint<'a>; 2] {
    [
        SettlePoint { time: times[0], levels: before, words: "before the edge" },
        SettlePoint { time: times[1], levels: after, words: "at the end" },
    ]
}

impl PlannedRun {
    /// Reads the run's measures: every net at its rail before the edge and at
    /// the end, then each stage's delay and slew. A missing or garbled
    /// measure fails naming the net.
    pub(crate) fn read(&self, setup: &Setup, values: &BTreeMap<String, f64>, deck: PathBuf, hash: String) -> Result<SpicePath> {
        let circuit = &setup.circuit;
        let thresholds = &setup.kit.thresholds;
        let origin = &circuit.origin;

        // Check levels
        check_settled(circuit, setup.kit.corner.vdd, values, &settle_points(&self.settle_times, &self.before, &self.after))?;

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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::Config;
    use crate::path::cut::{cut, trace};
    use crate::sta::loads::LibertyLoads;
    use crate::sta::sdc::read_sdc;
    use crate::sta::verilog::read_verilog;
    use crate::sta::{kit_libraries, time_read};
    use crate::transistor::{KitCells, SpiceDesign};
    use std::path::Path;

    #[test]
    fn start_ramp_is_raised_just_under_its_floor() {
        for (sta, slew, raised) in [(0.0, 1.0, true), (0.999, 1.0, true), (1.0, 1.0, false), (1.001, 1.001, false), (11.28, 11.28, false)] {
            let ramp = StartRamp::of(sta);
            eprintln!("STA {sta} ps: ramp {} ps, raised {}", ramp.slew_ps, ramp.raised());
            assert_eq!((ramp.slew_ps, ramp.raised()), (slew, raised));
        }
    }

    /// Times nand3_fanout1 on the kit's R Liberty, cuts its path and plans the run.
    fn planned(build: &Path) -> (Setup, PlannedRun) {
        let config = Config::load(None).unwrap();
        let case = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/chains/nand3_fanout1.v");
        let (flavour, corner) = (config.flavour("R").unwrap(), config.corner("tt").unwrap());
        let files = kit_libraries(&config, flavour, corner, &case).unwrap();
        let libraries: Vec<_> = files
            .iter()
            .map(|path| crate::liberty::timing::TimingLibrary::from_library(&crate::liberty::library::Library::read(path).unwrap()).unwrap())
            .collect();
        let netlist = read_verilog(&case).unwrap();
        let constraints = read_sdc(&case.with_extension("sdc"), &netlist).unwrap();
        let graph = Graph::build(&netlist, &libraries).unwrap();
        let loads = graph.net_loads(&constraints, &LibertyLoads).unwrap();
        let timed = graph.time_with(&constraints, &loads, None).unwrap();
        assert_eq!(timed.timing, time_read(&netlist, &constraints, &libraries).unwrap());
        let points = timed.worst_path().unwrap();
        let traced = trace(&graph, &timed, &loads, &points).unwrap();
        let none = |_: &str, _: &str, _: Edge| None;
        let cut = cut(&graph, &timed, &traced, &constraints, &loads, &none).unwrap();
        let names: Vec<String> = traced.receiving_cells().into_iter().collect();
        let kit = KitCells::load(&config, "R", "tt", &names, build).unwrap();
        let deck_constraints = crate::sta::sdc::Constraints {
            load: cut.loads.iter().map(|(port, value, _)| (port.clone(), *value)).collect(),
            ..Default::default()
        };
        let design = SpiceDesign::r_tt(case.clone());
        let setup = Setup::assemble(design, cut.netlist.clone(), deck_constraints, &kit, build).unwrap();
        let slews: Vec<f64> = traced.stages.iter().map(|stage| timed.slew(stage.to, stage.to_edge)).collect();
        let run = plan(&setup, &graph, &traced, &cut.start_port, StartRamp::of(0.0), 40.0, &slews).unwrap();
        (setup, run)
    }

    #[test]
    fn stage_delays_by_hand_and_bad_measures_fail() {
        let build = tempfile::tempdir().unwrap();
        let (setup, run) = planned(build.path());
        let deck = run.job.expand(&run.job.points[0]);
        eprintln!("{deck}");

        // A 1 ps ramp, at the smallest step
        let source = deck.lines().find(|line| line.starts_with("vin_")).unwrap();
        eprintln!("{source}");
        assert!(source.ends_with("pwl(0 0 2e-11 0 2.125e-11 {vdd})") || source.ends_with("pwl(0 {vdd} 2e-11 {vdd} 2.125e-11 0)"), "{source}");
        assert_eq!(run.step, 0.5e-12);

        // Fill every measure: levels at their rails, crossings 1 ps apart per percent step
        let vdd = setup.kit.corner.vdd;
        let mut values = BTreeMap::new();
        for (signal, level) in run.before.iter().enumerate() {
            values.insert(format!("level{signal}_0"), if *level { vdd } else { 0.0 });
            values.insert(format!("level{signal}_1"), if run.after[signal] { vdd } else { 0.0 });
        }
        // Put probe k's 50 % crossing at 30 + 10 k ps, with slew thresholds 2 ps either side
        for (index, probe) in run.probes.iter().enumerate() {
            let middle = 30e-12 + 10e-12 * index as f64;
            for (percent, offset) in [(50.0, 0.0), (10.0, -2e-12), (90.0, 2e-12), (20.0, -1.5e-12), (80.0, 1.5e-12)] {
                let shift = if probe.edge == Edge::Rise { offset } else { -offset };
                values.insert(probe.measure_name(percent), middle + shift);
            }
        }
        let read = run.read(&setup, &values, PathBuf::from("deck.sp"), "0".repeat(64)).unwrap();
        eprintln!("{read:?}");
        // Two stages of 10 ps each, slews 4 ps between 10 and 90 %
        assert_eq!(read.stages.len(), run.probes.len() - 1);
        for (delay, slew) in &read.stages {
            assert!((delay - 10.0).abs() < 1e-9 && (slew - 4.0).abs() < 1e-9, "{delay} {slew}");
        }
        assert!((read.delay_ps - 10.0 * read.stages.len() as f64).abs() < 1e-9);

        // A missing crossing, a garbled one and an unsettled net fail by net
        let last = run.probes.last().unwrap().measure_name(50.0);
        let mut missing = values.clone();
        missing.remove(&last);
        let error = run.read(&setup, &missing, PathBuf::from("deck.sp"), String::new()).unwrap_err().to_string();
        eprintln!("{error}");
        assert!(error.contains("net y1") && error.contains("missing"), "{error}");
        let mut garbled = values.clone();
        garbled.insert(last, f64::NAN);
        let error = run.read(&setup, &garbled, PathBuf::from("deck.sp"), String::new()).unwrap_err().to_string();
        eprintln!("{error}");
        assert!(error.contains("net y1"), "{error}");
        let mut unsettled = values.clone();
        unsettled.insert("level0_1".to_string(), 0.5 * vdd);
        let error = run.read(&setup, &unsettled, PathBuf::from("deck.sp"), String::new()).unwrap_err().to_string();
        eprintln!("{error}");
        assert!(error.contains("1 nets had not settled") && error.contains("at the end"), "{error}");
    }
}
