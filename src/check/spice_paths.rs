// spice-paths: calculator against transistor-level ngspice on chains and the ring

use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use super::opensta::{CaseLiberty, OpenstaCase, chain_cases_in, flavour_netlist};
use super::{CheckContext, Log};
use crate::config::Flavour;
use crate::edge::Edge;
use crate::kit::header::kit_liberty_files;
use crate::measure::characterise::pins_report_path;
use crate::spice::{DeckJob, PointError, PointResult};
use crate::sta::verilog::read_verilog;
use crate::sta::{Design, LoadModel, Timing};

/// Largest share of the ngspice figure that the calculator may differ by
/// under the gated model.
pub const RELATIVE_LIMIT: f64 = 0.10;

/// The model that the check gates on; the others are printed beside it.
pub const GATED_MODEL: LoadModel = LoadModel::Miller;

/// Folders of the chains and of the closed ring, below the project root.
pub const CHAIN_FOLDER: &str = "tests/cases/chains";
pub const RING_FOLDER: &str = "tests/cases/ring_closed";

/// The ring of the six specification cells, below the ring folder.
pub const RING_NETLIST: &str = "ring.v";

/// Models in the order of the table's columns.
const MODELS: [LoadModel; 4] = [LoadModel::Miller, LoadModel::Liberty, LoadModel::Gate, LoadModel::Switch];

/// One netlist timed in ngspice for a flavour and corner.
pub struct SpiceRun<'a> {
    pub netlist: &'a Path,
    pub sdc: &'a Path,
    pub flavour: &'a Flavour,
    pub corner: &'a str,
}

/// A transistor-level run planned but not yet run: its one-point job, the
/// OSDI file its sessions load, and how its result reads.
pub struct PlannedRun<T> {
    pub job: DeckJob,
    pub osdi: PathBuf,
    pub read: Reader<T>,
}

/// The result of a run's one-point job.
pub type JobResult = Result<PointResult, PointError>;

/// Reads a run's figure from its job's result.
pub type Reader<T> = Box<dyn FnOnce(JobResult) -> Result<T>>;

/// The transistor-level side: a chain's run, a ring's run given the
/// calculator's period, and one pass over every planned job.
pub struct Transistor<'a> {
    pub chain: &'a dyn Fn(&SpiceRun) -> Result<PlannedRun<Timing>>,
    pub ring: &'a dyn Fn(&SpiceRun, f64) -> Result<PlannedRun<f64>>,
    pub run: &'a JobPass<'a>,
}

/// Runs jobs together, their sessions loading the OSDI files; results in job order.
pub type JobPass<'a> = dyn Fn(&[DeckJob], &[PathBuf]) -> Vec<JobResult> + 'a;

/// The calculator side: a chain's timing and a ring's period under a design.
pub struct Calculator<'a> {
    pub chain: &'a dyn Fn(&Design) -> Result<Timing>,
    pub ring: &'a dyn Fn(&Design) -> Result<f64>,
}

/// One compared figure: an arrival at a path end, or a ring period.
#[derive(Debug, Clone, PartialEq)]
pub struct PathFigure {
    pub end: String,
    pub edge: Option<Edge>,
    /// False for a figure printed beside the path ends, such as a stage delay.
    pub gated: bool,
    pub spice_ps: f64,
    /// The calculator's figure per model, in the order of MODELS.
    pub calculated_ps: Vec<f64>,
}

impl PathFigure {
    /// Error of a model's figure, as a share of ngspice's.
    pub fn error(&self, model: usize) -> f64 {
        (self.calculated_ps[model] - self.spice_ps) / self.spice_ps
    }

    fn label(&self) -> String {
        match self.edge {
            Some(edge) => format!("{} {edge}", self.end),
            None => self.end.clone(),
        }
    }
}

/// The gated figure with the largest error under a model, the first of equals.
pub fn worst(figures: &[PathFigure], model: usize) -> Option<&PathFigure> {
    figures.iter().filter(|figure| figure.gated).fold(None, |worst: Option<&PathFigure>, figure| match worst {
        Some(found) if found.error(model).abs() >= figure.error(model).abs() => Some(found),
        _ => Some(figure),
    })
}

/// True when an error is inside the limit.
pub fn within(error: f64) -> bool {
    error.abs() <= RELATIVE_LIMIT
}

/// Arrivals at every output port, both edges, from ngspice and from each model.
/// A port or edge that either side lacks is an error.
pub fn path_figures(outputs: &[String], spice: &Timing, calculated: &[Timing]) -> Result<Vec<PathFigure>> {
    let mut figures = Vec::new();
    for output in outputs {
        for edge in Edge::BOTH {
            let arrival = |timing: &Timing, side: &str| -> Result<f64> {
                let pin = timing.pin(output).with_context(|| format!("{side} has no pin {output}"))?;
                let value = pin.edge(edge).with_context(|| format!("{side} has no {edge} arrival at {output}"))?;
                if !value.arrival_ps.is_finite() || value.arrival_ps <= 0.0 {
                    bail!("{side} gives {output} a {edge} arrival of {} ps", value.arrival_ps);
                }
                Ok(value.arrival_ps)
            };
            let spice_ps = arrival(spice, "ngspice")?;
            let mut calculated_ps = Vec::with_capacity(calculated.len());
            for (model, timing) in MODELS.iter().zip(calculated) {
                calculated_ps.push(arrival(timing, &format!("the calculator under {}", model.name()))?);
            }
            figures.push(PathFigure { end: output.clone(), edge: Some(edge), gated: true, spice_ps, calculated_ps });
        }
    }
    if figures.is_empty() {
        bail!("the netlist has no output port to compare");
    }
    Ok(figures)
}

/// One case's table: a row per path end with each model's figure and error.
pub fn table(figures: &[PathFigure]) -> Vec<String> {
    let mut rows = vec![
        format!(
            "| path end | ngspice ps | {} |",
            MODELS.iter().map(|model| format!("{} ps (error)", model.name())).collect::<Vec<_>>().join(" | ")
        ),
        format!("|---|---|{}", "---|".repeat(MODELS.len())),
    ];
    for figure in figures {
        let cells: Vec<String> = (0..MODELS.len())
            .map(|model| format!("{:.2} ({:+.1} %)", figure.calculated_ps[model], 100.0 * figure.error(model)))
            .collect();
        rows.push(format!("| {} | {:.2} | {} |", figure.label(), figure.spice_ps, cells.join(" | ")));
    }
    rows
}

/// The summary row of one case: the worst error of each model and the verdict
/// on the gated one. `figures` must hold a gated figure.
pub fn summary_row(case: &str, flavour: &str, corner: &str, figures: &[PathFigure]) -> String {
    let mut row = format!("| {case} | {flavour} | {corner} |");
    for model in 0..MODELS.len() {
        let found = worst(figures, model).expect("a case has figures");
        row += &format!(" {:+.1} % ({}) |", 100.0 * found.error(model), found.label());
    }
    let gated = worst(figures, 0).expect("a case has figures");
    let verdict = if within(gated.error(0)) { "PASS" } else { "FAIL" };
    format!("{row} {verdict} |")
}

/// Output port names of a netlist.
pub(crate) fn output_ports(netlist: &Path) -> Result<Vec<String>> {
    let read = read_verilog(netlist)?;
    Ok(read.ports.iter().filter(|port| port.direction.is_output()).map(|port| port.name.clone()).collect())
}

/// A case planned on both sides: the calculator's figures, waiting for the
/// result of its ngspice job.
enum Waiting {
    Chain { netlist: PathBuf, calculated: Vec<Timing>, read: Reader<Timing> },
    Ring { calculated: Vec<f64>, read: Reader<f64> },
}

impl Waiting {
    /// The case's figures from its job's result.
    fn figures(self, result: JobResult) -> Result<Vec<PathFigure>> {
        match self {
            Waiting::Chain { netlist, calculated, read } => {
                let spice = read(result)?;
                let mut figures = path_figures(&output_ports(&netlist)?, &spice, &calculated)?;
                figures.extend(stage_figures(STAGE_INSTANCE, &spice, &calculated)?);
                Ok(figures)
            }
            Waiting::Ring { calculated, read } => {
                let spice_ps = read(result)?;
                if !spice_ps.is_finite() || spice_ps <= 0.0 {
                    bail!("ngspice gives the ring a period of {spice_ps} ps");
                }
                Ok(vec![PathFigure { end: "period".to_string(), edge: None, gated: true, spice_ps, calculated_ps: calculated }])
            }
        }
    }
}

/// One case at one flavour and corner, with its job's index among the
/// planned jobs, or why it cannot run.
struct PlannedCase {
    label: String,
    name: String,
    flavour: String,
    corner: String,
    waiting: Result<(Waiting, usize)>,
}

/// Every case planned, and the jobs to run for them.
struct Batch {
    cases: Vec<PlannedCase>,
    jobs: Vec<DeckJob>,
    /// OSDI files of the jobs, each once.
    osdi: Vec<PathBuf>,
}

/// Plans the chains and the ring for every selected flavour and corner: the
/// calculator's figures and a written ngspice deck per case. A case that
/// cannot be planned keeps its error; a case without a netlist fails the check.
fn plan_cases(context: &CheckContext, transistor: &Transistor, calculator: &Calculator) -> Result<Batch> {
    let chains = chain_cases_in(&context.root, &[CHAIN_FOLDER])?;
    let ring_netlist = context.root.join(RING_FOLDER).join(RING_NETLIST);
    let ring = OpenstaCase {
        name: "ring".to_string(),
        sdc: ring_netlist.with_extension("sdc"),
        netlist: ring_netlist,
        flavour_specific: false,
        liberty: CaseLiberty::Catalogue,
    };

    let mut batch = Batch { cases: Vec::new(), jobs: Vec::new(), osdi: Vec::new() };
    for (flavour, corner_name) in context.sets()? {
        let corner = context.config.corner(corner_name)?;
        let folder = context.build.join("check").join("spice-paths").join(format!("{}_{corner_name}", flavour.name));
        let cells: Vec<String> =
            context.config.cells.iter().map(|cell| crate::kit::cell_name(&cell.name, flavour)).collect();
        let libraries = kit_liberty_files(context.config, flavour, corner, &cells)?;
        let caps = pins_report_path(&context.build, &flavour.name, corner_name);
        let design = |netlist: &PathBuf, sdc: &PathBuf, model: LoadModel| Design {
            netlist: netlist.clone(),
            libraries: libraries.clone(),
            sdc: sdc.clone(),
            load_model: model,
            caps: (model != LoadModel::Liberty).then(|| caps.clone()),
        };

        for case in chains.iter().chain(std::iter::once(&ring)) {
            let label = format!("{} {} {corner_name}", case.name, flavour.name);
            let netlist = flavour_netlist(case, context.config, flavour, &folder)?
                .with_context(|| format!("{label}: no netlist for the flavour"))?;
            let run = SpiceRun { netlist: &netlist, sdc: &case.sdc, flavour, corner: corner_name };
            eprintln!("spice-paths {label}: calculator, and the ngspice deck");
            let planned = if case.name == ring.name {
                plan_ring(&run, &case.sdc, transistor, calculator, &design)
            } else {
                plan_chain(&run, &case.sdc, transistor, calculator, &design)
            };

            // Keep the job, and its OSDI file once
            let waiting = planned.map(|(waiting, job, osdi)| {
                batch.jobs.push(job);
                if !batch.osdi.contains(&osdi) {
                    batch.osdi.push(osdi);
                }
                (waiting, batch.jobs.len() - 1)
            });
            batch.cases.push(PlannedCase {
                label,
                name: case.name.clone(),
                flavour: flavour.name.clone(),
                corner: corner_name.to_string(),
                waiting,
            });
        }
    }
    Ok(batch)
}

/// Runs the check over the chains and the ring for every selected flavour and
/// corner: plans every case, runs all their ngspice jobs in one pass, and then
/// reads each case's result.
pub fn spice_paths(
    context: &CheckContext,
    transistor: &Transistor,
    calculator: &Calculator,
    log: &mut Log,
) -> Result<bool> {
    let batch = plan_cases(context, transistor, calculator)?;

    // Run every planned job together
    eprintln!("spice-paths: {} ngspice runs for {} cases", batch.jobs.len(), batch.cases.len());
    let results = (transistor.run)(&batch.jobs, &batch.osdi);
    if results.len() != batch.jobs.len() {
        bail!("the ngspice pass gave {} results for {} jobs", results.len(), batch.jobs.len());
    }
    let mut results: Vec<Option<JobResult>> = results.into_iter().map(Some).collect();

    // Read each case in plan order
    let mut summary = Vec::new();
    let mut passed = true;
    for case in batch.cases {
        let PlannedCase { label, name, flavour, corner, waiting } = case;
        let outcome = waiting.and_then(|(waiting, job)| {
            waiting.figures(results[job].take().expect("each job belongs to one case"))
        });
        match outcome {
            Ok(figures) => {
                log.say(format!("{label}:"));
                for row in table(&figures) {
                    log.say(row);
                }
                let gated = worst(&figures, 0).expect("a case has figures");
                let verdict = if within(gated.error(0)) { "PASS" } else { "FAIL" };
                if verdict == "FAIL" {
                    passed = false;
                }
                log.say(format!(
                    "{label}: worst {} error {:+.2} % at {} (limit {} %): {verdict}\n",
                    GATED_MODEL.name(),
                    100.0 * gated.error(0),
                    gated.label(),
                    100.0 * RELATIVE_LIMIT
                ));
                summary.push(summary_row(&name, &flavour, &corner, &figures));
            }
            Err(error) => {
                passed = false;
                log.say(format!("{label}: cannot compare: {error:#}\n"));
                summary.push(format!("| {name} | {flavour} | {corner} | cannot run |||| FAIL |"));
            }
        }
    }

    // Summary: the worst error of each model per case and flavour
    log.say("Worst arrival or period error per case, flavour and load model (gated: miller):");
    log.say(format!(
        "| case | flavour | corner | {} | verdict |",
        MODELS.iter().map(|model| model.name()).collect::<Vec<_>>().join(" | ")
    ));
    log.say(format!("|---|---|---|{}---|", "---|".repeat(MODELS.len())));
    for row in summary {
        log.say(row);
    }
    Ok(passed)
}

type DesignFor<'a> = dyn Fn(&PathBuf, &PathBuf, LoadModel) -> Design + 'a;

/// A chain's calculator timings under every model, and its ngspice job.
fn plan_chain(
    run: &SpiceRun,
    sdc: &Path,
    transistor: &Transistor,
    calculator: &Calculator,
    design: &DesignFor,
) -> Result<(Waiting, DeckJob, PathBuf)> {
    let netlist = run.netlist.to_path_buf();
    let sdc = sdc.to_path_buf();
    let calculated =
        MODELS.iter().map(|model| (calculator.chain)(&design(&netlist, &sdc, *model))).collect::<Result<Vec<_>>>()?;
    let PlannedRun { job, osdi, read } = (transistor.chain)(run)?;
    Ok((Waiting::Chain { netlist, calculated, read }, job, osdi))
}

/// The instance whose stage delays are printed beside the path ends: the
/// NAND3xp33 driver of the fanout cases, which inverts its A input.
pub const STAGE_INSTANCE: &str = "driver";

/// Stage delays of an inverting instance, from its A pin to its Y pin per
/// output edge, where the netlist has it; printed, not gated.
pub fn stage_figures(instance: &str, spice: &Timing, calculated: &[Timing]) -> Result<Vec<PathFigure>> {
    let (input, output) = (format!("{instance}/A"), format!("{instance}/Y"));
    if spice.pin(&output).is_none() {
        return Ok(Vec::new());
    }
    let delay = |timing: &Timing, side: &str, edge: Edge| -> Result<f64> {
        let arrival = |pin: &str, edge: Edge| -> Result<f64> {
            Ok(timing
                .pin(pin)
                .and_then(|found| found.edge(edge))
                .with_context(|| format!("{side} has no {edge} arrival at {pin}"))?
                .arrival_ps)
        };
        Ok(arrival(&output, edge)? - arrival(&input, edge.opposite())?)
    };
    let mut figures = Vec::new();
    for edge in Edge::BOTH {
        let spice_ps = delay(spice, "ngspice", edge)?;
        let calculated_ps = calculated.iter().map(|timing| delay(timing, "the calculator", edge)).collect::<Result<Vec<_>>>()?;
        figures.push(PathFigure { end: format!("{instance} stage (not gated)"), edge: Some(edge), gated: false, spice_ps, calculated_ps });
    }
    Ok(figures)
}

/// The ring's period under each model, and its ngspice job sized from the
/// gated model's period.
fn plan_ring(
    run: &SpiceRun,
    sdc: &Path,
    transistor: &Transistor,
    calculator: &Calculator,
    design: &DesignFor,
) -> Result<(Waiting, DeckJob, PathBuf)> {
    let netlist = run.netlist.to_path_buf();
    let sdc = sdc.to_path_buf();
    let calculated =
        MODELS.iter().map(|model| (calculator.ring)(&design(&netlist, &sdc, *model))).collect::<Result<Vec<_>>>()?;
    let PlannedRun { job, osdi, read } = (transistor.ring)(run, calculated[0])?;
    Ok((Waiting::Ring { calculated, read }, job, osdi))
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::sta::{EdgeTiming, PinTiming};

    pub(crate) fn timing(pins: &[(&str, f64, f64)]) -> Timing {
        Timing {
            pins: pins
                .iter()
                .map(|&(name, rise, fall)| PinTiming {
                    name: name.to_string(),
                    rise: Some(EdgeTiming { arrival_ps: rise, slew_ps: 10.0 }),
                    fall: Some(EdgeTiming { arrival_ps: fall, slew_ps: 10.0 }),
                    load_ff: None,
                    required_ps: crate::edge::PerEdge::default(),
                })
                .collect(),
        }
    }

    fn figure(spice: f64, miller: f64) -> PathFigure {
        PathFigure { end: "y".to_string(), edge: Some(Edge::Rise), gated: true, spice_ps: spice, calculated_ps: vec![miller; 4] }
    }

    #[test]
    fn limit_just_inside_and_just_past() {
        // 10 % of 100 ps: 109.99 passes, 110.01 fails, on both sides
        for (miller, inside) in [(109.99, true), (110.01, false), (90.01, true), (89.99, false)] {
            assert_eq!(within(figure(100.0, miller).error(0)), inside, "{miller}");
        }
    }

    #[test]
    fn worst_in_both_orders() {
        let small = PathFigure { end: "a".to_string(), ..figure(100.0, 103.0) };
        let large = PathFigure { end: "b".to_string(), ..figure(100.0, 92.0) };
        for figures in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
            assert_eq!(worst(&figures, 0).unwrap().end, "b");
        }
        // A figure printed beside the path ends is never the worst
        let beside = PathFigure { end: "c".to_string(), gated: false, ..figure(100.0, 150.0) };
        assert_eq!(worst(&[small.clone(), beside], 0).unwrap().end, "a");
        assert!(worst(&[], 0).is_none());
    }

    #[test]
    fn figures_pair_every_output_and_edge() {
        eprintln!("pairing path ends of two outputs");
        let spice = timing(&[("y", 50.0, 60.0), ("z", 40.0, 45.0)]);
        let models: Vec<Timing> = (0..4).map(|model| timing(&[("y", 50.0 + model as f64, 66.0), ("z", 40.0, 45.0)])).collect();
        let figures = path_figures(&["y".to_string(), "z".to_string()], &spice, &models).unwrap();
        assert_eq!(figures.len(), 4);
        // The calculator's fall at y is 10 % slow under every model
        assert!((figures[1].error(0) - 0.1).abs() < 1e-12 && (figures[0].error(3) - 0.06).abs() < 1e-12);
        for row in table(&figures) {
            eprintln!("{row}");
        }
    }

    #[test]
    fn printed_rows_against_a_hand_calculation() {
        // ngspice 80 ps rising and 50 ps falling at y
        let rise = PathFigure { calculated_ps: vec![84.0, 72.0, 80.4, 100.0], ..figure(80.0, 0.0) };
        let fall = PathFigure { edge: Some(Edge::Fall), calculated_ps: vec![49.0, 56.0, 49.0, 45.0], ..figure(50.0, 0.0) };
        let figures = [rise, fall];
        let rows = table(&figures);
        for row in &rows {
            eprintln!("{row}");
        }
        // miller (84 - 80) / 80 = +5 %, liberty (72 - 80) / 80 = -10 %, gate +0.5 %, switch +25 %
        assert_eq!(rows[2], "| y rise | 80.00 | 84.00 (+5.0 %) | 72.00 (-10.0 %) | 80.40 (+0.5 %) | 100.00 (+25.0 %) |");
        assert_eq!(rows[3], "| y fall | 50.00 | 49.00 (-2.0 %) | 56.00 (+12.0 %) | 49.00 (-2.0 %) | 45.00 (-10.0 %) |");
        // The worst per model: rise for miller and switch, fall for liberty and gate
        let row = summary_row("chain", "R", "tt", &figures);
        eprintln!("{row}");
        assert_eq!(
            row,
            "| chain | R | tt | +5.0 % (y rise) | +12.0 % (y fall) | -2.0 % (y fall) | +25.0 % (y rise) | PASS |"
        );
        // Miller 12 % slow on the rise fails
        let slow = [PathFigure { calculated_ps: vec![89.6, 80.0, 80.0, 80.0], ..figure(80.0, 0.0) }];
        assert!(summary_row("chain", "R", "tt", &slow).ends_with("| +12.0 % (y rise) | +0.0 % (y rise) | +0.0 % (y rise) | +0.0 % (y rise) | FAIL |"));
    }

    #[test]
    fn stage_delay_takes_the_opposite_input_edge() {
        // driver/A rises at 12 ps and falls at 10 ps; driver/Y rises at 25 and falls at 30
        let spice = timing(&[("driver/A", 12.0, 10.0), ("driver/Y", 25.0, 30.0)]);
        let models: Vec<Timing> = (0..4).map(|_| timing(&[("driver/A", 12.0, 10.0), ("driver/Y", 26.5, 30.0)])).collect();
        let figures = stage_figures("driver", &spice, &models).unwrap();
        assert_eq!((figures[0].edge, figures[0].spice_ps), (Some(Edge::Rise), 15.0));
        assert_eq!((figures[1].edge, figures[1].spice_ps), (Some(Edge::Fall), 18.0));
        assert!((figures[0].error(0) - 0.1).abs() < 1e-12 && !figures[0].gated);
        assert!(stage_figures("absent", &spice, &models).unwrap().is_empty());
    }

    /// A planned run of a one-point job named `name` that reads its result with `read`.
    fn planned<T>(
        name: &str,
        read: impl FnOnce(JobResult) -> Result<T> + 'static,
    ) -> PlannedRun<T> {
        let mut job = crate::spice::fixtures::rc_job(name, &[0.5]);
        job.name = name.to_string();
        PlannedRun { job, osdi: PathBuf::from("nokit.osdi"), read: Box::new(read) }
    }

    /// A result that names the job it came from.
    fn result_of(job: &DeckJob) -> JobResult {
        Ok(PointResult { hash: job.name.clone(), values: std::collections::BTreeMap::new() })
    }

    #[test]
    fn ring_that_does_not_oscillate_fails() {
        let config = crate::config::Config::load(None).unwrap();
        let flavour = config.flavour("R").unwrap();
        let path = PathBuf::from("ring.v");
        let run = SpiceRun { netlist: &path, sdc: &path, flavour, corner: "tt" };
        let chain = |_: &SpiceRun| -> Result<PlannedRun<Timing>> { bail!("not a chain") };
        let no_run = |_: &[DeckJob], _: &[PathBuf]| -> Vec<JobResult> { Vec::new() };
        let calculated = |_: &Design| -> Result<Timing> { bail!("not a chain") };
        let period = |_: &Design| -> Result<f64> { Ok(190.0) };
        let calculator = Calculator { chain: &calculated, ring: &period };
        let design = |netlist: &PathBuf, sdc: &PathBuf, model: LoadModel| Design {
            netlist: netlist.clone(),
            libraries: Vec::new(),
            sdc: sdc.clone(),
            load_model: model,
            caps: None,
        };
        let figures = |ring: &dyn Fn(&SpiceRun, f64) -> Result<PlannedRun<f64>>| -> Result<Vec<PathFigure>> {
            let transistor = Transistor { chain: &chain, ring, run: &no_run };
            let (waiting, job, _) = plan_ring(&run, &path, &transistor, &calculator, &design)?;
            waiting.figures(result_of(&job))
        };
        let still = |_: &SpiceRun, _: f64| -> Result<PlannedRun<f64>> {
            Ok(planned("ring", |_| bail!("does not oscillate within 20 periods: 3 crossings")))
        };
        let error = figures(&still).unwrap_err().to_string();
        assert!(error.contains("does not oscillate"), "{error}");
        // A period that is no time fails too
        let zero = |_: &SpiceRun, _: f64| -> Result<PlannedRun<f64>> { Ok(planned("ring", |_| Ok(0.0))) };
        assert!(figures(&zero).is_err());
        // A period passes through with every model's figure
        let settled = |_: &SpiceRun, expected: f64| -> Result<PlannedRun<f64>> {
            Ok(planned("ring", move |_| Ok(expected * 1.05)))
        };
        let passed = figures(&settled).unwrap();
        assert!((passed[0].error(0) + 0.05 / 1.05).abs() < 1e-12);
    }

    #[test]
    fn every_case_is_planned_before_any_runs() {
        let config = crate::config::Config::load(None).unwrap();
        let build = tempfile::tempdir().unwrap();
        let plan = |_: &str, _: &str| -> Result<crate::measure::plan::Plan> { bail!("no plan in this test") };
        let context = CheckContext {
            config: &config,
            flavours: ["R", "L", "SL"].map(str::to_string).to_vec(),
            corners: vec!["tt".to_string()],
            cells: None,
            build: build.path().to_path_buf(),
            workers: 2,
            root: Path::new(env!("CARGO_MANIFEST_DIR")).to_path_buf(),
            plan: &plan,
        };
        let events = std::rc::Rc::new(std::cell::RefCell::new(Vec::<String>::new()));
        let note = |event: String| {
            eprintln!("{event}");
            events.borrow_mut().push(event);
        };

        // Calculator: 100 ps at every output port and a 200 ps ring
        let at_outputs = |netlist: &Path, arrival: f64| -> Result<Timing> {
            let ports = output_ports(netlist)?;
            Ok(timing(&ports.iter().map(|port| (port.as_str(), arrival, arrival)).collect::<Vec<_>>()))
        };
        let calculated = |design: &Design| at_outputs(&design.netlist, 100.0);
        let period = |_: &Design| -> Result<f64> { Ok(200.0) };
        let calculator = Calculator { chain: &calculated, ring: &period };

        // ngspice: 104 ps at every output and a 208 ps ring; one case fails
        // to plan, one in its run, and each read checks it got its own result
        let reader = |name: String| {
            let events = events.clone();
            move |result: JobResult| -> Result<()> {
                events.borrow_mut().push(format!("read {name}"));
                let result = result.map_err(|error| anyhow::anyhow!("{error}"))?;
                assert_eq!(result.hash, name, "a case reads its own job's result");
                Ok(())
            }
        };
        let chain = |run: &SpiceRun| -> Result<PlannedRun<Timing>> {
            let name = format!("{} {}", run.netlist.file_stem().unwrap().to_string_lossy(), run.flavour.name);
            note(format!("plan {name}"));
            if name == "chain08_heavy_buffer L" {
                bail!("no deck in this test");
            }
            let spice = at_outputs(run.netlist, 104.0)?;
            let read = reader(name.clone());
            Ok(planned(&name, move |result| read(result).map(|()| spice)))
        };
        let ring = |run: &SpiceRun, expected: f64| -> Result<PlannedRun<f64>> {
            let name = format!("ring {}", run.flavour.name);
            note(format!("plan {name}"));
            assert_eq!(expected, 200.0, "the ring is sized from the gated model's period");
            let read = reader(name.clone());
            Ok(planned(&name, move |result| read(result).map(|()| expected * 1.04)))
        };
        let pass = |jobs: &[DeckJob], osdi: &[PathBuf]| -> Vec<JobResult> {
            note(format!("run {} jobs, {} osdi", jobs.len(), osdi.len()));
            jobs.iter()
                .map(|job| match job.name.as_str() {
                    "nand3_fanout4 SL" => Err(PointError {
                        job: job.name.clone(),
                        point: "SL_tt".to_string(),
                        hash: String::new(),
                        reason: "measure failed in this test".to_string(),
                    }),
                    _ => result_of(job),
                })
                .collect()
        };
        let transistor = Transistor { chain: &chain, ring: &ring, run: &pass };
        let mut log = Log::default();
        let passed = spice_paths(&context, &transistor, &calculator, &mut log).unwrap();
        assert!(!passed, "two cases cannot compare");

        // Twenty-one plans, one pass over the 20 jobs, then the reads
        let events = events.borrow().clone();
        let plans = events.iter().filter(|event| event.starts_with("plan ")).count();
        let runs: Vec<usize> =
            events.iter().enumerate().filter(|(_, event)| event.starts_with("run ")).map(|(at, _)| at).collect();
        assert_eq!((plans, runs.len()), (21, 1), "{events:?}");
        assert_eq!(events[runs[0]], "run 20 jobs, 1 osdi");
        assert!(events[..runs[0]].iter().all(|event| event.starts_with("plan ")), "{events:?}");
        assert!(events[runs[0] + 1..].iter().all(|event| event.starts_with("read ")), "{events:?}");
        assert_eq!(events.len(), 21 + 1 + 20);

        // Only the two failed cases cannot compare, each with its own reason
        let report = log.report.join("\n");
        let cannot: Vec<&String> = log.report.iter().filter(|line| line.contains("cannot compare")).collect();
        assert_eq!(cannot.len(), 2, "{report}");
        assert!(report.contains("chain08_heavy_buffer L tt: cannot compare: no deck in this test\n"), "{report}");
        assert!(report.contains("nand3_fanout4 SL tt: cannot compare: nand3_fanout4 SL at SL_tt"), "{report}");
        assert!(report.contains("measure failed in this test"), "{report}");
        let summary: Vec<&String> =
            log.report.iter().filter(|row| row.ends_with("| PASS |") || row.ends_with("| FAIL |")).collect();
        assert_eq!(summary.len(), 21, "{report}");
        assert_eq!(summary.iter().filter(|row| row.ends_with("| PASS |")).count(), 19, "{report}");
        assert!(report.contains("| ring | SL | tt | -3.8 % (period) "), "{report}");
        assert!(report.contains("ring SL tt: worst miller error -3.85 % at period"), "{report}");

        // A pass that loses a result fails the check
        let short = |jobs: &[DeckJob], osdi: &[PathBuf]| pass(&jobs[1..], osdi);
        let transistor = Transistor { chain: &chain, ring: &ring, run: &short };
        let error = spice_paths(&context, &transistor, &calculator, &mut Log::default()).unwrap_err().to_string();
        assert!(error.contains("gave 19 results for 20 jobs"), "{error}");
    }

    #[test]
    fn missing_or_garbled_results_fail() {
        let spice = timing(&[("y", 50.0, 60.0)]);
        let models: Vec<Timing> = (0..4).map(|_| timing(&[("y", 50.0, 60.0)])).collect();
        // A net missing on the ngspice side, and on the calculator's
        let error = path_figures(&["z".to_string()], &spice, &models).unwrap_err().to_string();
        assert!(error.contains("ngspice has no pin z"), "{error}");
        let lacking: Vec<Timing> = (0..4).map(|_| timing(&[("x", 1.0, 1.0)])).collect();
        assert!(path_figures(&["y".to_string()], &spice, &lacking).is_err());
        // An edge with no arrival, and a value that is not a time
        let mut no_edge = spice.clone();
        no_edge.pins[0].fall = None;
        assert!(path_figures(&["y".to_string()], &no_edge, &models).unwrap_err().to_string().contains("no fall arrival"));
        let garbled = timing(&[("y", f64::NAN, 60.0)]);
        assert!(path_figures(&["y".to_string()], &garbled, &models).is_err());
        // No output at all
        assert!(path_figures(&[], &spice, &models).is_err());
    }
}
