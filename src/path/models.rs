// The path under each load model

use anyhow::{Context, Result, anyhow, bail};

use super::cut::{FigureLookup, ReceiverKind, Traced};
use crate::edge::{Edge, PerEdge};
use crate::kit::thresholds::Thresholds;
use crate::sta::LoadModel;
use crate::sta::loads::{LibertyLoads, Loads};
use crate::sta::sdc::Constraints;
use crate::sta::timer::{Graph, Kind, LOAD_TOLERANCE, MAX_ITERATIONS, Timed, largest_change};

/// STA's figures of one stage under one model, in ps and fF.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct StageFigures {
    pub delay_ps: f64,
    /// Slew at the stage's output, the largest over its arcs as STA takes it.
    pub slew_ps: f64,
    /// Load on the stage's output net for its edge.
    pub load_ff: f64,
}

/// The path timed under one load model. Nets off the path keep their
/// `liberty` loads, so every model times the same path.
#[derive(Debug, Clone)]
pub struct ModelPath {
    pub model: LoadModel,
    pub start_arrival_ps: f64,
    pub start_slew_ps: f64,
    pub stages: Vec<StageFigures>,
    /// Per path net, each receiver's capacitance for the net's edge, in fF.
    pub receivers: Vec<Vec<f64>>,
    /// Load iterations, for the miller model; 1 otherwise.
    pub iterations: usize,
}

impl ModelPath {
    /// Arrival at the path's end.
    pub fn arrival_ps(&self) -> f64 {
        self.start_arrival_ps + self.delay_ps()
    }

    /// Delay from the start's edge to the end.
    pub fn delay_ps(&self) -> f64 {
        self.stages.iter().map(|stage| stage.delay_ps).sum()
    }
}

/// Capacitance of one receiver of a path net for an edge. The miller model
/// needs a timed run and the loads it ran with.
#[allow(clippy::too_many_arguments)]
fn receiver_capacitance(
    graph: &Graph,
    constraints: &Constraints,
    traced: &Traced,
    net: usize,
    receiver: usize,
    edge: Edge,
    model: LoadModel,
    figures: FigureLookup,
    run: Option<(&Timed, &[PerEdge<f64>], &Thresholds)>,
) -> Result<f64> {
    let path_net = &traced.nets[net];
    let found = &path_net.receivers[receiver];
    match found.kind {
        ReceiverKind::Port => return Ok(constraints.load.get(&found.name).copied().unwrap_or(0.0)),
        ReceiverKind::Register | ReceiverKind::Path | ReceiverKind::Cell => {}
    }
    let Kind::CellInput { instance } = graph.nodes[found.node].kind else {
        bail!("{}: receiver {} is not a cell input", graph.origin, found.name);
    };
    let placed = &graph.instances[instance];
    if found.kind == ReceiverKind::Register || model == LoadModel::Liberty {
        return LibertyLoads.capacitance(placed.cell, &found.pin, edge);
    }
    let figure = figures(&found.cell, &found.pin, edge)
        .ok_or_else(|| anyhow!("no pin figures for {} pin {} {edge} (receiver {})", found.cell, found.pin, found.name))?;
    Ok(match (model, run) {
        (LoadModel::Gate, _) => figure.gate.value_ff,
        (LoadModel::Switch, _) | (LoadModel::Miller, None) => figure.switch.value_ff,
        (LoadModel::Miller, Some((timed, loads, thresholds))) => {
            let slew = timed.slew(path_net.driver, edge);
            let share = graph.receiver_share(placed, found.node, edge, slew, timed, loads, thresholds)?;
            figure.gate.value_ff + share * figure.miller_ff
        }
        (LoadModel::Liberty, _) => unreachable!("taken above"),
    })
}

/// Net loads with every path net's receivers under the model.
fn path_loads(
    graph: &Graph,
    constraints: &Constraints,
    traced: &Traced,
    base: &[PerEdge<f64>],
    model: LoadModel,
    figures: FigureLookup,
    run: Option<(&Timed, &[PerEdge<f64>], &Thresholds)>,
) -> Result<Vec<PerEdge<f64>>> {
    let mut loads = base.to_vec();
    for (index, path_net) in traced.nets.iter().enumerate() {
        for edge in Edge::BOTH {
            let mut total = 0.0;
            for receiver in 0..path_net.receivers.len() {
                total += receiver_capacitance(graph, constraints, traced, index, receiver, edge, model, figures, run)?;
            }
            loads[path_net.net].set(edge, total);
        }
    }
    Ok(loads)
}

/// Times the traced path under one model: every stage's arc is the one STA
/// took under `liberty`, at the slew and load that the model gives.
pub fn time_model(
    graph: &Graph,
    constraints: &Constraints,
    traced: &Traced,
    base: &[PerEdge<f64>],
    model: LoadModel,
    figures: FigureLookup,
    thresholds: &Thresholds,
) -> Result<ModelPath> {
    // Settle the loads; the miller model iterates with the slews
    let mut loads = path_loads(graph, constraints, traced, base, model, figures, None)?;
    let mut iterations = 1;
    if model == LoadModel::Miller {
        let mut change = f64::INFINITY;
        iterations = 0;
        while change >= LOAD_TOLERANCE {
            if iterations == MAX_ITERATIONS {
                bail!(
                    "the miller loads of the path moved by {:.3} % in the last of {MAX_ITERATIONS} iterations, more than {} %",
                    100.0 * change,
                    100.0 * LOAD_TOLERANCE
                );
            }
            let timed = graph.time_with(constraints, &loads, None)?;
            let next = path_loads(graph, constraints, traced, base, model, figures, Some((&timed, &loads, thresholds)))?;
            change = largest_change(&loads, &next);
            loads = next;
            iterations += 1;
        }
    }
    let timed = graph.time_with(constraints, &loads, None)?;

    // Time each stage on the arc STA took
    let mut stages = Vec::new();
    for stage in &traced.stages {
        let load = graph.nodes[stage.to].net.map(|net| loads[net]).unwrap_or_default();
        let arcs = graph.stage_arcs(&timed, stage.from, stage.from_edge, stage.to, stage.to_edge, load)?;
        let (_, delay) = arcs
            .iter()
            .find(|(arc, _)| std::ptr::eq(*arc, stage.arc as *const _))
            .ok_or_else(|| anyhow!("{} ({}): the arc STA took no longer carries the path under the {} model", stage.name, stage.cell, model.name()))?;
        stages.push(StageFigures { delay_ps: *delay, slew_ps: timed.slew(stage.to, stage.to_edge), load_ff: load.get(stage.to_edge) });
    }

    // Collect each receiver's capacitance at the settled run
    let run = Some((&timed, loads.as_slice(), thresholds));
    let mut receivers = Vec::new();
    for (index, path_net) in traced.nets.iter().enumerate() {
        let values = (0..path_net.receivers.len())
            .map(|receiver| {
                receiver_capacitance(graph, constraints, traced, index, receiver, path_net.edge, model, figures, run)
                    .with_context(|| format!("receiver of net {}", path_net.name))
            })
            .collect::<Result<Vec<f64>>>()?;
        receivers.push(values);
    }
    let start_arrival_ps = timed
        .arrival(traced.start, traced.start_edge)
        .ok_or_else(|| anyhow!("{}: the start {} has no {} arrival", graph.origin, timed.name(traced.start), traced.start_edge))?;
    Ok(ModelPath {
        model,
        start_arrival_ps,
        start_slew_ps: timed.slew(traced.start, traced.start_edge),
        stages,
        receivers,
        iterations,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parser::parse;
    use crate::liberty::timing::TimingLibrary;
    use crate::path::cut::tests::{PATH_LIBRARY, SDC, figure};
    use crate::path::cut::trace;
    use crate::sta::sdc::parse_sdc;
    use crate::sta::verilog::parse_verilog;

    #[test]
    fn miller_receiver_by_hand() {
        // a -> u1 (INVP) -> n1 -> u2 (OAP pin A, B = 1, C = 0 by case analysis) -> y
        let text = PATH_LIBRARY.replace("@D1@", "4").replace("@D2@", "3");
        let libraries = vec![TimingLibrary::from_tree(&parse(&text, "path.lib").unwrap(), "path.lib").unwrap()];
        let verilog = "module mc (a, b, c, y);\n  input a, b, c;\n  output y;\n  wire n1;\n  INVP u1 (.A(a), .Y(n1));\n  OAP u2 (.A(n1), .B(b), .C(c), .Y(y));\nendmodule\n";
        let netlist = parse_verilog(verilog, "mc.v").unwrap();
        let sdc = format!("{SDC}set_case_analysis 1 [get_ports b]\nset_case_analysis 0 [get_ports c]\n");
        let constraints = parse_sdc(&sdc, "mc.sdc", &netlist).unwrap();
        let graph = Graph::build(&netlist, &libraries).unwrap();
        let loads = graph.net_loads(&constraints, &LibertyLoads).unwrap();
        let timed = graph.time_with(&constraints, &loads, None).unwrap();
        let points = timed.path_to(timed.node("y").unwrap(), Edge::Rise).unwrap();
        let traced = trace(&graph, &timed, &loads, &points).unwrap();
        let figures: Vec<_> = Edge::BOTH
            .into_iter()
            .flat_map(|edge| [figure("OAP", "A", edge, "B=1 C=0"), figure("INVP", "A", edge, "-")])
            .collect();
        let lookup = |cell: &str, pin: &str, edge: Edge| figures.iter().find(|item| item.cell == cell && item.pin == pin && item.edge == edge);
        let thresholds = Thresholds::kit_like();

        // n1 falls with u1's 4 ps slew, which ends its 5 ps swing 2 ps after 50 %; u2's
        // output rises 4 ps after it over 6.25 ps, 3.125 ps of them before 50 %, so it
        // has swung (2 - (4 - 3.125)) / 6.25 = 0.18 of its way
        let share: f64 = (2.0 - (4.0 - 3.125)) / 6.25;
        let expected = [1.0, 0.8, 1.2, 0.8 + share * 0.4];
        for (model, expected) in LoadModel::ALL.into_iter().zip(expected) {
            let timed_model = time_model(&graph, &constraints, &traced, &loads, model, &lookup, &thresholds).unwrap();
            let net = traced.nets.iter().position(|net| net.name == "n1").unwrap();
            let value = timed_model.receivers[net][0];
            eprintln!("{}: u2/A {value:.6} fF, by hand {expected:.6} fF; path delay {} ps", model.name(), timed_model.delay_ps());
            assert!((value - expected).abs() < 1e-12, "{}", model.name());
            // Scalar tables: 9 ps of u1's fall and 4 ps of u2's rise under every load
            assert!((timed_model.delay_ps() - 13.0).abs() < 1e-12);
            assert!((timed_model.stages[0].load_ff - expected).abs() < 1e-12);
        }
    }
}
