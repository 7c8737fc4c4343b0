// Ring oscillator period in ngspice

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Result, anyhow, bail};

use super::deck::{Driver, Terminal};
use super::run::SMALLEST_STEP;
use super::{Setup, SpiceDesign};
use crate::config::Config;
use crate::edge::Edge;
use crate::spice::edges::{crossing_measure, push_unique};
use crate::spice::{DeckJob, PointError, PointResult};

/// Periods that must pass, and the crossing from which the mean is taken.
/// Period k ends at the reference net's k-th rising crossing.
const PERIODS: usize = 20;
const MEAN_FROM: usize = 10;

/// The periods that the mean spans, as printed beside it.
pub fn mean_label() -> String {
    format!("mean of periods {} to {PERIODS}, between rising crossings {MEAN_FROM} and {PERIODS}", MEAN_FROM + 1)
}

/// Stop time in expected periods: the 20 periods and two to start, with half
/// again for a ring slower than expected.
const STOP_PERIODS: f64 = 33.0;

/// Output crossing at which each stage's delays are measured, late in the run;
/// the input crossings two before to one after it are measured to pair with it.
const STAGE_CROSSING: usize = 15;
const INPUT_CROSSINGS: std::ops::RangeInclusive<usize> = STAGE_CROSSING - 2..=STAGE_CROSSING + 1;

/// Largest relative difference between the stage-delay sum and the period.
const SUM_AGREEMENT: f64 = 0.02;

/// Period of a ring oscillator from one transistor-level run.
#[derive(Debug, Clone)]
pub struct RingPeriod {
    /// Mean over the last periods, in ps.
    pub period_ps: f64,
    /// Periods the mean is taken over.
    pub periods: usize,
    /// Sum over the stages of the rise and fall delays, in ps.
    pub stage_delay_sum_ps: f64,
    pub stages: Vec<StageDelay>,
    /// The deck that ran, with its measures.
    pub deck: PathBuf,
}

/// Delays of one stage, from the input's threshold crossing to the output's,
/// named by the output edge, in ps.
#[derive(Debug, Clone, PartialEq)]
pub struct StageDelay {
    pub instance: String,
    pub rise_ps: f64,
    pub fall_ps: f64,
}

/// One stage of the loop: the instance, the signal at its switching input,
/// the signal at its output, and whether it inverts.
#[derive(Debug, Clone, PartialEq)]
pub(crate) struct Stage {
    pub instance: usize,
    pub input: usize,
    pub output: usize,
    pub inverting: bool,
}

/// The stages around the netlist's loop, starting with the one first in the
/// file. A loop stage must have exactly one input driven by a net, and the
/// constants on its other inputs must let that input through.
pub(crate) fn loop_stages(setup: &Setup) -> Result<Vec<Stage>> {
    let circuit = &setup.circuit;
    let origin = &circuit.origin;
    if circuit.instances.is_empty() {
        bail!("{origin}: the netlist has no instances");
    }

    // The instance that drives a signal, and its output there, through assigns
    let driver_of = |mut signal: usize| -> Result<(usize, usize)> {
        for _ in 0..=circuit.signals.len() {
            match circuit.drivers[signal] {
                Driver::Instance { instance } => return Ok((instance, signal)),
                Driver::Assign(Terminal::Signal(source)) => signal = source,
                Driver::Assign(Terminal::Constant(_)) | Driver::InputPort => {
                    bail!(
                        "{origin}: net {} is not driven by a stage, so the netlist is no ring",
                        circuit.signals[signal].name
                    )
                }
            }
        }
        bail!("{origin}: assigns around net {} form a loop", circuit.signals[signal].name)
    };

    // Walk back from the first instance until one repeats
    struct Step {
        instance: usize,
        input: usize,
        driver_output: usize,
    }
    let mut steps: Vec<Step> = Vec::new();
    let mut seen: BTreeMap<usize, usize> = BTreeMap::new();
    let mut current = 0;
    let start = loop {
        if let Some(&start) = seen.get(&current) {
            break start;
        }
        seen.insert(current, steps.len());
        let placed = &circuit.instances[current];
        let cell = &setup.cells[&placed.cell];
        let driven: Vec<usize> = placed
            .pins
            .iter()
            .filter(|(pin, _)| cell.is_input(pin))
            .filter_map(|(_, terminal)| match terminal {
                Terminal::Signal(id) => Some(*id),
                Terminal::Constant(_) => None,
            })
            .collect();
        let [input] = driven.as_slice() else {
            bail!(
                "{origin}:{}: ring stage {} has {} inputs driven by nets, not one",
                placed.line,
                placed.name,
                driven.len()
            );
        };
        let (driver, driver_output) = driver_of(*input)?;
        steps.push(Step { instance: current, input: *input, driver_output });
        current = driver;
    };

    // Turn the walk into stages in signal order
    let cycle = &steps[start..];
    let mut stages = Vec::new();
    for (index, step) in cycle.iter().enumerate() {
        // The step before this one reached this instance from its output
        let before = &cycle[(index + cycle.len() - 1) % cycle.len()];
        let placed = &circuit.instances[step.instance];
        let cell = &setup.cells[&placed.cell];
        let mut levels: BTreeMap<String, bool> = BTreeMap::new();
        let mut switching = String::new();
        for (pin, terminal) in &placed.pins {
            match terminal {
                Terminal::Constant(level) => {
                    levels.insert(pin.clone(), *level);
                }
                Terminal::Signal(id) if *id == step.input => switching = pin.clone(),
                Terminal::Signal(_) => {}
            }
        }
        let output = cell
            .outputs
            .iter()
            .position(|(pin, _)| placed.terminal(pin) == Some(Terminal::Signal(before.driver_output)))
            .expect("the driver's output is a pin");
        levels.insert(switching.clone(), false);
        let low = cell.evaluate(&levels)?[output];
        levels.insert(switching.clone(), true);
        let high = cell.evaluate(&levels)?[output];
        if low == high {
            bail!(
                "{origin}:{}: ring stage {} holds its output at {} whatever {switching} does",
                placed.line,
                placed.name,
                u8::from(low)
            );
        }
        stages.push(Stage {
            instance: step.instance,
            input: step.input,
            output: before.driver_output,
            inverting: !high,
        });
    }
    stages.reverse();
    let first = stages
        .iter()
        .enumerate()
        .min_by_key(|(_, stage)| stage.instance)
        .map(|(index, _)| index)
        .expect("a loop has stages");
    stages.rotate_left(first);
    Ok(stages)
}

/// Measure names: the reference net's rising crossings, and each loop
/// signal's crossings per edge.
fn count_name(number: usize) -> String {
    format!("ring_rise_{number:02}")
}

fn output_name(signal: usize, edge: Edge) -> String {
    format!("out{signal}{}", &edge.name()[..1])
}

fn input_name(signal: usize, edge: Edge, number: usize) -> String {
    format!("in{signal}{}_{number}", &edge.name()[..1])
}

/// Stage delays and the period from a run's measures.
pub(crate) fn collect(
    setup: &Setup,
    stages: &[Stage],
    values: &BTreeMap<String, f64>,
    deck: &Path,
) -> Result<RingPeriod> {
    let origin = &setup.circuit.origin;
    let value = |name: &str| -> Result<f64> {
        match values.get(name) {
            Some(value) if value.is_finite() => Ok(*value),
            Some(value) => bail!("{origin}: ring measure {name} is {value}"),
            None => bail!("{origin}: ring measure {name} is missing"),
        }
    };

    // Mean period of the last ten
    let first = value(&count_name(MEAN_FROM))?;
    let last = value(&count_name(PERIODS))?;
    let periods = PERIODS - MEAN_FROM;
    let period = (last - first) / periods as f64;
    if period <= 0.0 {
        bail!("{origin}: rising crossings {MEAN_FROM} and {PERIODS} at {first:e} s and {last:e} s give no period");
    }

    // Pair each output crossing with the input crossing before it
    let mut delays = Vec::new();
    for stage in stages {
        let placed = &setup.circuit.instances[stage.instance];
        let delay = |edge: Edge| -> Result<f64> {
            let output = value(&output_name(stage.output, edge))?;
            let input_edge = if stage.inverting { edge.opposite() } else { edge };
            let mut before = None;
            for number in INPUT_CROSSINGS {
                let input = value(&input_name(stage.input, input_edge, number))?;
                if input < output {
                    before = Some(before.map_or(input, |earlier: f64| earlier.max(input)));
                }
            }
            let input = before.ok_or_else(|| {
                anyhow!(
                    "{origin}: stage {}: no {input_edge} input crossing before its {edge} output crossing at {:.3} ps",
                    placed.name,
                    output * 1e12
                )
            })?;
            let delay = output - input;
            if delay >= period {
                bail!("{origin}: stage {}: {edge} delay {delay:e} s is not under the period {period:e} s", placed.name);
            }
            Ok(delay * 1e12)
        };
        delays.push(StageDelay {
            instance: placed.name.clone(),
            rise_ps: delay(Edge::Rise)?,
            fall_ps: delay(Edge::Fall)?,
        });
    }

    // Hold the sum to the period
    let period_ps = period * 1e12;
    let sum: f64 = delays.iter().map(|stage| stage.rise_ps + stage.fall_ps).sum();
    if (sum / period_ps - 1.0).abs() > SUM_AGREEMENT {
        bail!(
            "{origin}: the stage delays sum to {sum:.4} ps against a period of {period_ps:.4} ps, {:+.2} %, past {} %",
            (sum / period_ps - 1.0) * 100.0,
            SUM_AGREEMENT * 100.0
        );
    }
    Ok(RingPeriod { period_ps, periods, stage_delay_sum_ps: sum, stages: delays, deck: deck.to_path_buf() })
}

/// A ring run sized from the expected period, its deck written, waiting for
/// the result of its job.
pub struct RingRun {
    setup: Setup,
    stages: Vec<Stage>,
    job: DeckJob,
    deck: PathBuf,
    /// Stop time, in seconds.
    stop: f64,
}

impl RingRun {
    /// Reads the design and the kit, finds the loop, sizes the run from the
    /// expected period and writes the deck to build/spice/.
    pub fn plan(config: &Config, design: &SpiceDesign, build: &Path, expected_period_ps: f64) -> Result<RingRun> {
        if !(expected_period_ps > 0.0 && expected_period_ps.is_finite()) {
            bail!("expected ring period {expected_period_ps} ps is not a positive time");
        }
        let setup = Setup::new(config, design, build)?;
        let stages = loop_stages(&setup)?;
        let circuit = &setup.circuit;
        let thresholds = &setup.kit.thresholds;
        let vdd = setup.kit.corner.vdd;

        // Count the reference net's rising crossings first, so that the first
        // missing one is the measure that fails
        let reference = stages[0].input;
        let reference_node = &circuit.signals[reference].node;
        let count_volts = vdd * thresholds.output_pct.rise / 100.0;
        let mut measures: Vec<String> = (1..=PERIODS)
            .map(|number| crossing_measure(&count_name(number), reference_node, count_volts, Edge::Rise, number, 0.0))
            .collect();

        // Then every loop signal's crossings per edge
        for stage in &stages {
            for edge in Edge::BOTH {
                let node = &circuit.signals[stage.output].node;
                let volts = vdd * thresholds.output_pct.get(edge) / 100.0;
                push_unique(
                    &mut measures,
                    vec![crossing_measure(&output_name(stage.output, edge), node, volts, edge, STAGE_CROSSING, 0.0)],
                );
                let node = &circuit.signals[stage.input].node;
                let volts = vdd * thresholds.input_pct.get(edge) / 100.0;
                for number in INPUT_CROSSINGS {
                    push_unique(
                        &mut measures,
                        vec![crossing_measure(&input_name(stage.input, edge, number), node, volts, edge, number, 0.0)],
                    );
                }
            }
        }

        // Hold inputs low and start off balance
        let mut fields = setup.fields("ring oscillator run from an initial condition")?;
        for (_, id) in &circuit.input_ports {
            let node = &circuit.signals[*id].node;
            fields.inputs.push(format!("vhold_{node} {node} 0 0"));
        }
        fields.start.push(format!(".ic v({reference_node})={vdd}"));
        let mut saved: Vec<usize> = stages.iter().flat_map(|stage| [stage.input, stage.output]).collect();
        saved.sort();
        saved.dedup();
        fields.saved = saved;
        // No calculator slews are at hand, so the step is the rule's smallest
        fields.step = SMALLEST_STEP;
        fields.stop = STOP_PERIODS * expected_period_ps * 1e-12;
        let stop = fields.stop;
        let job = setup.job(&format!("ring/{}", setup.netlist.module), &fields, measures)?;
        let deck = setup.write_deck(&job, "_ring")?;
        eprintln!(
            "ring: {} ({} {}): {} stages, stop {:.1} ps for an expected period of {expected_period_ps:.1} ps, deck {}",
            setup.netlist.module,
            setup.kit.flavour.name,
            setup.kit.corner.name,
            stages.len(),
            stop * 1e12,
            deck.display()
        );
        Ok(RingRun { setup, stages, job, deck, stop })
    }

    /// The one-point job to run.
    pub fn job(&self) -> &DeckJob {
        &self.job
    }

    /// The OSDI file that the job's sessions load.
    pub fn osdi(&self) -> &Path {
        &self.setup.kit.files.osdi
    }

    /// Turns the job's result into stage delays and the period. A missing
    /// count means the ring stopped short of 20 periods.
    pub fn read(&self, result: Result<PointResult, PointError>) -> Result<RingPeriod> {
        let circuit = &self.setup.circuit;
        let result = match result {
            Ok(result) => result,
            Err(error) => {
                if let Some(number) = (1..=PERIODS)
                    .find(|number| error.reason.starts_with(&format!("measure {} failed", count_name(*number))))
                {
                    bail!(
                        "{}: does not oscillate within {PERIODS} periods: {} rising crossings of net {} in {:.1} ps (deck {})",
                        circuit.origin,
                        number - 1,
                        circuit.signals[self.stages[0].input].name,
                        self.stop * 1e12,
                        self.deck.display()
                    );
                }
                bail!("{error}");
            }
        };
        collect(&self.setup, &self.stages, &result.values, &self.deck)
    }
}

/// Period of a ring oscillator netlist in ngspice.
///
/// The run starts from an initial condition that holds the first stage's
/// input high while the operating point is solved, runs for 33 expected
/// periods, and takes the mean period of the last 10 of 20 from the rising
/// crossings of that net. Each stage's rise and fall delay is measured at
/// the 15th crossing, and their sum must be within 2 % of the period.
pub fn ring_period(
    config: &Config,
    design: &SpiceDesign,
    build: &Path,
    workers: usize,
    expected_period_ps: f64,
) -> Result<RingPeriod> {
    let run = RingRun::plan(config, design, build, expected_period_ps)?;
    run.read(run.setup.run(&run.job, workers))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sta::{Design, LoadModel, time_design};

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    fn design(name: &str) -> SpiceDesign {
        SpiceDesign::r_tt(root().join("tests/cases/ring_closed").join(name))
    }

    #[test]
    fn stages_of_both_rings() {
        let config = Config::load(None).unwrap();
        let build = tempfile::tempdir().unwrap();
        for (name, inverting) in [("ring.v", 5), ("ring_six.v", 6)] {
            let setup = Setup::new(&config, &design(name), build.path()).unwrap();
            let stages = loop_stages(&setup).unwrap();
            let names: Vec<&str> =
                stages.iter().map(|stage| setup.circuit.instances[stage.instance].name.as_str()).collect();
            let count = stages.iter().filter(|stage| stage.inverting).count();
            eprintln!("{name}: {names:?}, {count} inverting");
            assert_eq!(names, ["stage1", "stage2", "stage3", "stage4", "stage5", "stage6"]);
            assert_eq!(count, inverting);
            // Each stage's output is the next one's input
            for (stage, next) in stages.iter().zip(stages.iter().cycle().skip(1)) {
                assert_eq!(stage.output, next.input);
            }
        }
    }

    #[test]
    fn ring_period_against_the_opened_ring() {
        let config = Config::load(None).unwrap();
        let build = tempfile::tempdir().unwrap();
        let design = design("ring.v");

        // The opened ring's arrivals at y: one lap of each edge
        let setup = Setup::new(&config, &design, build.path()).unwrap();
        let open = root().join("tests/cases/ring/ring_open.v");
        let timing = time_design(&Design {
            netlist: open.clone(),
            libraries: setup.kit.liberty_files.clone(),
            sdc: open.with_extension("sdc"),
            load_model: LoadModel::Liberty,
            caps: None,
        })
        .unwrap();
        let y = timing.pin("y").unwrap();
        let expected = y.rise.unwrap().arrival_ps + y.fall.unwrap().arrival_ps;
        eprintln!(
            "opened ring: y rise {:.4} ps + fall {:.4} ps = {expected:.4} ps",
            y.rise.unwrap().arrival_ps,
            y.fall.unwrap().arrival_ps
        );

        let ring = ring_period(&config, &design, build.path(), 1, expected).unwrap();
        for stage in &ring.stages {
            eprintln!("{}: rise {:.4} ps, fall {:.4} ps", stage.instance, stage.rise_ps, stage.fall_ps);
        }
        eprintln!(
            "period {:.4} ps (mean of {}), stage-delay sum {:.4} ps ({:+.3} %), calculator's opened ring {expected:.4} ps ({:+.2} %)",
            ring.period_ps,
            ring.periods,
            ring.stage_delay_sum_ps,
            (ring.stage_delay_sum_ps / ring.period_ps - 1.0) * 100.0,
            (expected / ring.period_ps - 1.0) * 100.0
        );
        assert_eq!(ring.stages.len(), 6);
        assert!((ring.stage_delay_sum_ps / ring.period_ps - 1.0).abs() < 0.02);

        // A stop time of about 8 periods fails with the count
        let error = ring_period(&config, &design, build.path(), 1, ring.period_ps / 4.0).unwrap_err().to_string();
        eprintln!("{error}");
        assert!(error.contains("does not oscillate within 20 periods: "), "{error}");
        let seen: usize = error.split("periods: ").nth(1).unwrap().split(' ').next().unwrap().parse().unwrap();
        assert!((6..=9).contains(&seen), "{seen}");
    }

    /// Measures of an ideal ring whose stage delays are 10 ps plus the stage
    /// index (rise) and 12 ps plus the index (fall), started by a rising
    /// edge on the first stage's input at 5 ps.
    fn ideal_values(stages: &[Stage]) -> (BTreeMap<String, f64>, f64) {
        let delay = |index: usize, edge: Edge| match edge {
            Edge::Rise => 10.0 + index as f64,
            Edge::Fall => 12.0 + index as f64,
        };
        let period: f64 = (0..stages.len()).map(|index| delay(index, Edge::Rise) + delay(index, Edge::Fall)).sum();

        // Walk the edge around the loop for 25 periods
        let mut crossings: BTreeMap<(usize, Edge), Vec<f64>> = BTreeMap::new();
        let (mut time, mut edge) = (5.0, Edge::Rise);
        crossings.entry((stages[0].input, edge)).or_default().push(time);
        for step in 0..25 * 2 * stages.len() {
            let index = step % stages.len();
            edge = if stages[index].inverting { edge.opposite() } else { edge };
            time += delay(index, edge);
            crossings.entry((stages[index].output, edge)).or_default().push(time);
        }
        let mut values = BTreeMap::new();
        for ((signal, edge), times) in &crossings {
            let at = |number: usize| times[number - 1] * 1e-12;
            values.insert(output_name(*signal, *edge), at(STAGE_CROSSING));
            for number in INPUT_CROSSINGS {
                values.insert(input_name(*signal, *edge, number), at(number));
            }
            if *signal == stages[0].input && *edge == Edge::Rise {
                for number in 1..=PERIODS {
                    values.insert(count_name(number), at(number));
                }
            }
        }
        (values, period)
    }

    #[test]
    fn ring_figures_by_hand() {
        let config = Config::load(None).unwrap();
        let build = tempfile::tempdir().unwrap();
        let setup = Setup::new(&config, &design("ring.v"), build.path()).unwrap();
        let stages = loop_stages(&setup).unwrap();
        let deck = Path::new("ring.sp");
        let (values, period) = ideal_values(&stages);
        let ring = collect(&setup, &stages, &values, deck).unwrap();
        eprintln!(
            "ideal ring: period {:.6} ps against {period} ps, sum {:.6} ps",
            ring.period_ps, ring.stage_delay_sum_ps
        );
        assert!((ring.period_ps - period).abs() < 1e-9);
        for (index, stage) in ring.stages.iter().enumerate() {
            assert!((stage.rise_ps - 10.0 - index as f64).abs() < 1e-9, "{stage:?}");
            assert!((stage.fall_ps - 12.0 - index as f64).abs() < 1e-9, "{stage:?}");
        }

        // One output crossing late by 1.9 % of the period passes, by 2.1 % fails
        let name = output_name(stages[2].output, Edge::Rise);
        for (share, passes) in [(0.019, true), (0.021, false)] {
            let mut shifted = values.clone();
            *shifted.get_mut(&name).unwrap() += share * period * 1e-12;
            let outcome = collect(&setup, &stages, &shifted, deck);
            eprintln!(
                "{name} late by {:.1} % of the period: {:?}",
                share * 100.0,
                outcome.as_ref().map(|ring| ring.stage_delay_sum_ps)
            );
            assert_eq!(outcome.is_ok(), passes);
            if let Err(error) = outcome {
                assert!(error.to_string().contains("past 2 %"), "{error}");
            }
        }

        // Missing and garbled measures fail by name
        let mut missing = values.clone();
        missing.remove(&input_name(stages[4].input, Edge::Fall, STAGE_CROSSING));
        let error = collect(&setup, &stages, &missing, deck).unwrap_err().to_string();
        assert!(error.contains("missing"), "{error}");
        let mut garbled = values.clone();
        garbled.insert(count_name(PERIODS), f64::INFINITY);
        let error = collect(&setup, &stages, &garbled, deck).unwrap_err().to_string();
        assert!(error.contains("ring_rise_20 is inf"), "{error}");
        // Input crossings all after the output crossing: no pair
        let mut late = values.clone();
        for number in INPUT_CROSSINGS {
            *late.get_mut(&input_name(stages[1].input, Edge::Rise, number)).unwrap() += 10.0 * period * 1e-12;
        }
        let error = collect(&setup, &stages, &late, deck).unwrap_err().to_string();
        eprintln!("{error}");
        assert!(error.contains("no rise input crossing before"), "{error}");
    }

    #[test]
    fn mean_label_names_the_periods_averaged() {
        let config = Config::load(None).unwrap();
        let build = tempfile::tempdir().unwrap();
        let setup = Setup::new(&config, &design("ring.v"), build.path()).unwrap();
        let stages = loop_stages(&setup).unwrap();
        let (mut values, period) = ideal_values(&stages);

        // Period k lasts 1 + k/10000 times the ideal one and ends at crossing k
        let length = |k: usize| period * (1.0 + k as f64 * 1e-4);
        let mut time = 0.0;
        for number in 1..=PERIODS {
            time += length(number);
            values.insert(count_name(number), time * 1e-12);
        }
        let ring = collect(&setup, &stages, &values, Path::new("ring.sp")).unwrap();

        // Read the span from the label
        let label = mean_label();
        eprintln!("label: {label}");
        let words: Vec<&str> = label.split(' ').collect();
        let at = words.iter().position(|word| *word == "periods").expect("the label names periods");
        let first: usize = words[at + 1].parse().unwrap();
        assert_eq!(words[at + 2], "to");
        let last: usize = words[at + 3].trim_end_matches(',').parse().unwrap();
        assert_eq!((first, last), (MEAN_FROM + 1, PERIODS));
        assert_eq!(last - first + 1, ring.periods);

        // The labelled periods' mean is the one taken
        let mean = (first..=last).map(length).sum::<f64>() / ring.periods as f64;
        eprintln!("periods {first} to {last}: mean {mean:.6} ps, collected {:.6} ps", ring.period_ps);
        assert!((ring.period_ps - mean).abs() < 1e-9);
    }
}
