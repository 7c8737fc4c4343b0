// Path stages and the cut around them

use std::collections::{BTreeMap, BTreeSet};

use anyhow::{Context, Result, anyhow, bail};

use crate::edge::{Edge, PerEdge};
use crate::kit::capacitance_reports::PinFigures;
use crate::liberty::timing::{TimingArc, TimingCell};
use crate::logic::{Expression, assignments};
use crate::sta::loads::{LibertyLoads, Loads};
use crate::sta::sdc::Constraints;
use crate::sta::timer::{Driver, Graph, Kind, PathPoint, Timed};
use crate::sta::verilog::{Connection, Instance, Netlist, Port, PortDirection};

/// One stage: the arc of one instance from a pin on the path (an input, or
/// another output of the same instance) to an output.
#[derive(Debug, Clone, PartialEq)]
pub struct Stage {
    pub instance: usize,
    pub name: String,
    pub cell: String,
    pub from: usize,
    pub from_edge: Edge,
    pub to: usize,
    pub to_edge: Edge,
    /// `when` of the arc that set STA's delay; None for a group without one.
    pub when: Option<String>,
    /// Address of that arc, so that every model times the same arc.
    pub arc: usize,
}

/// The side levels of one path instance and where they come from.
#[derive(Debug, Clone, PartialEq)]
pub struct SideState {
    pub instance: usize,
    pub name: String,
    pub cell: String,
    /// The input on the path.
    pub pin: String,
    /// Every other input: its level, and true where a constant of the design sets it.
    pub levels: Vec<(String, bool, bool)>,
    pub source: String,
}

impl SideState {
    /// Side levels as "B=1 CI=0", constants marked with `*`; "-" for none.
    pub fn label(&self) -> String {
        if self.levels.is_empty() {
            return "-".to_string();
        }
        self.levels
            .iter()
            .map(|(pin, level, fixed)| format!("{pin}={}{}", u8::from(*level), if *fixed { "*" } else { "" }))
            .collect::<Vec<_>>()
            .join(" ")
    }
}

/// What a receiving pin of a path net becomes in the cut.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum ReceiverKind {
    /// The next stage's input pin.
    Path,
    /// Another combinational cell, at transistor level with its outputs lumped.
    Cell,
    /// A register's pin, lumped at its Liberty capacitance.
    Register,
    /// An output port, lumped at its set_load.
    Port,
}

impl ReceiverKind {
    pub fn name(self) -> &'static str {
        match self {
            ReceiverKind::Path => "path",
            ReceiverKind::Cell => "cell",
            ReceiverKind::Register => "register",
            ReceiverKind::Port => "port",
        }
    }
}

/// One receiving pin of a path net.
#[derive(Debug, Clone, PartialEq)]
pub struct Receiver {
    pub node: usize,
    pub name: String,
    /// Cell name; "out" for a port.
    pub cell: String,
    pub pin: String,
    pub kind: ReceiverKind,
}

/// One net of the path, with the edge it carries and its receivers.
#[derive(Debug, Clone, PartialEq)]
pub struct PathNet {
    pub net: usize,
    pub name: String,
    /// The node that drives it on the path: the start, or a stage's output.
    pub driver: usize,
    pub edge: Edge,
    pub receivers: Vec<Receiver>,
}

/// A path traced through the graph: its start, its stages and its nets.
#[derive(Debug, Clone)]
pub struct Traced {
    /// The path as the calculator reports it, start first.
    pub points: Vec<PathPoint>,
    /// The node the ramp drives: an input port, or a register's output.
    pub start: usize,
    pub start_edge: Edge,
    /// The register whose output starts the path, if any.
    pub register: Option<String>,
    pub end: usize,
    pub stages: Vec<Stage>,
    pub nets: Vec<PathNet>,
    pub states: Vec<SideState>,
}

impl Traced {
    /// Every combinational cell whose input pins load a path net, by cell name.
    pub fn receiving_cells(&self) -> BTreeSet<String> {
        self.nets
            .iter()
            .flat_map(|net| &net.receivers)
            .filter(|receiver| matches!(receiver.kind, ReceiverKind::Path | ReceiverKind::Cell))
            .map(|receiver| receiver.cell.clone())
            .collect()
    }

    /// The path net a node drives, if any.
    pub fn net_of_driver(&self, node: usize) -> Option<&PathNet> {
        self.nets.iter().find(|net| net.driver == node)
    }
}

/// Parses a pin's function, naming the cell on failure.
fn function(cell: &TimingCell, pin: &str) -> Result<Expression> {
    let text = cell.pins[pin].function.as_deref().ok_or_else(|| anyhow!("cell {} output {pin} has no function", cell.name))?;
    Expression::parse(text).with_context(|| format!("function of cell {} output {pin}", cell.name))
}

/// Traces the calculator's path: its start, stages, nets, receivers and the
/// side state of every path instance.
pub fn trace(graph: &Graph, timed: &Timed, net_loads: &[PerEdge<f64>], points: &[PathPoint]) -> Result<Traced> {
    let origin = &graph.origin;
    let Some(first) = points.first() else { bail!("{origin}: the path is empty") };

    // Find the start: an input port, or the output of the register clocked at the path's first pin
    let (start, start_edge, register, first_stage) = match &graph.nodes[first.node].kind {
        Kind::InputPort => (first.node, first.edge, None, 1),
        Kind::CellInput { instance } if graph.instances[*instance].sequential => {
            let Some(output) = points.get(1) else { bail!("{origin}: the path ends at register clock pin {}", first.pin) };
            (output.node, output.edge, Some(graph.instances[*instance].name.clone()), 2)
        }
        _ => bail!("{origin}: the path starts at {}, which is neither an input port nor a register clock pin", first.pin),
    };
    let end = points.last().expect("not empty").node;

    // Pair each output on the path with the pin before it
    let mut stages = Vec::new();
    let mut index = first_stage;
    while index < points.len() {
        let point = &points[index];
        match &graph.nodes[point.node].kind {
            Kind::CellInput { .. } | Kind::OutputPort => {}
            Kind::CellOutput { instance } => {
                let previous = &points[index - 1];
                let placed = &graph.instances[*instance];
                if placed.sequential {
                    bail!("{origin}: the path passes through register {} at {}; a path ends at a register", placed.name, point.pin);
                }
                let to_net = graph.nodes[point.node].net;
                let load = to_net.map(|net| net_loads[net]).unwrap_or_default();
                let arcs = graph.stage_arcs(timed, previous.node, previous.edge, point.node, point.edge, load)?;

                // Take the arc with the greatest delay, the first of equals, as the timer does
                let mut chosen: Option<(&TimingArc, f64)> = None;
                for (arc, delay) in &arcs {
                    if chosen.is_none_or(|(_, best)| *delay > best) {
                        chosen = Some((arc, *delay));
                    }
                }
                let (arc, _) = chosen.ok_or_else(|| {
                    anyhow!("{origin}: no arc of {} carries {} {} to {} {}", placed.cell.name, previous.pin, previous.edge, point.pin, point.edge)
                })?;
                stages.push(Stage {
                    instance: *instance,
                    name: placed.name.clone(),
                    cell: placed.cell.name.clone(),
                    from: previous.node,
                    from_edge: previous.edge,
                    to: point.node,
                    to_edge: point.edge,
                    when: arc.when.clone(),
                    arc: arc as *const TimingArc as usize,
                });
            }
            Kind::InputPort => bail!("{origin}: input port {} lies inside the path", point.pin),
        }
        index += 1;
    }
    if stages.is_empty() {
        bail!("{origin}: the path from {} to {} passes through no cell", first.pin, points.last().expect("not empty").pin);
    }

    // Collect the path nets in order, each with its edge
    let mut drivers = vec![(start, start_edge)];
    drivers.extend(stages.iter().map(|stage| (stage.to, stage.to_edge)));
    let path_instances: BTreeSet<usize> = stages.iter().map(|stage| stage.instance).collect();
    let path_pins: BTreeSet<usize> = stages.iter().map(|stage| stage.from).collect();
    let mut nets = Vec::new();
    for (driver, edge) in drivers {
        let Some(net) = graph.nodes[driver].net else {
            // A stage output with no net feeds only its own instance's next output
            continue;
        };
        let mut receivers = Vec::new();
        for &node in &graph.nets[net].receivers {
            let current = &graph.nodes[node];
            let (cell, kind) = match &current.kind {
                Kind::OutputPort => ("out".to_string(), ReceiverKind::Port),
                Kind::CellInput { instance } => {
                    let placed = &graph.instances[*instance];
                    let kind = if path_pins.contains(&node) {
                        ReceiverKind::Path
                    } else if path_instances.contains(instance) {
                        bail!(
                            "{origin}: input {} of {} ({}) is on the path's net {} but is not the path's pin; the path reconverges, and the cut cannot hold the pin at DC",
                            current.pin,
                            placed.name,
                            placed.cell.name,
                            graph.nets[net].name
                        );
                    } else if placed.sequential {
                        ReceiverKind::Register
                    } else {
                        ReceiverKind::Cell
                    };
                    (placed.cell.name.clone(), kind)
                }
                _ => continue,
            };
            receivers.push(Receiver { node, name: current.name.clone(), cell, pin: current.pin.clone(), kind });
        }
        nets.push(PathNet { net, name: graph.nets[net].name.clone(), driver, edge, receivers });
    }

    // Set each path instance's side inputs from its first stage
    let mut states = Vec::new();
    for stage in &stages {
        if states.iter().any(|state: &SideState| state.instance == stage.instance) {
            continue;
        }
        states.push(side_state(graph, timed, net_loads, &stages, stage)?);
    }
    Ok(Traced { points: points.to_vec(), start, start_edge, register, end, stages, nets, states })
}

/// The side levels of a path instance: those of the `when` of the arc that
/// STA used on its first stage, under the design's constants, that let every
/// stage of the instance switch on the path's edges.
fn side_state(graph: &Graph, timed: &Timed, net_loads: &[PerEdge<f64>], stages: &[Stage], first: &Stage) -> Result<SideState> {
    let placed = &graph.instances[first.instance];
    let cell = placed.cell;
    let at = format!("{} ({})", placed.name, cell.name);
    let Kind::CellInput { .. } = graph.nodes[first.from].kind else {
        bail!("{at}: the path enters at output {}, not at an input", graph.nodes[first.from].pin);
    };
    let pin = graph.nodes[first.from].pin.clone();
    let own: Vec<&Stage> = stages.iter().filter(|stage| stage.instance == first.instance).collect();

    // Pick the condition: the arc's own, or for a group without one the slowest conditional arc
    let load = graph.nodes[first.to].net.map(|net| net_loads[net]).unwrap_or_default();
    let arcs = graph.stage_arcs(timed, first.from, first.from_edge, first.to, first.to_edge, load)?;
    let (condition, mut source) = match &first.when {
        Some(when) => (Some(when.clone()), format!("when {when}")),
        None => {
            let mut slowest: Option<(&TimingArc, f64)> = None;
            for (arc, delay) in arcs.iter().filter(|(arc, _)| arc.when.is_some()) {
                if slowest.is_none_or(|(_, best)| *delay > best) {
                    slowest = Some((arc, *delay));
                }
            }
            match slowest {
                Some((arc, _)) => {
                    let when = arc.when.clone().expect("filtered");
                    (Some(when.clone()), format!("group without when; the slowest conditional arc, when {when}"))
                }
                None => (None, "group without when".to_string()),
            }
        }
    };
    let condition = condition
        .map(|text| Expression::parse(&text).with_context(|| format!("{at}: when {text}")))
        .transpose()?;

    // Split the side inputs into constants and free ones
    let mut fixed: BTreeMap<String, bool> = BTreeMap::new();
    let mut free: Vec<String> = Vec::new();
    for &input in &placed.inputs {
        let name = &graph.nodes[input].pin;
        if *name == pin {
            continue;
        }
        match timed.constants[input] {
            Some(level) => {
                fixed.insert(name.clone(), level);
            }
            None => free.push(name.clone()),
        }
    }

    // Keep the states that meet the condition and switch every stage on its edge
    let functions: Vec<(Expression, &Stage)> =
        own.iter().map(|stage| Ok((function(cell, &graph.nodes[stage.to].pin)?, *stage))).collect::<Result<_>>()?;
    let before = first.from_edge == Edge::Fall;
    let mut kept = Vec::new();
    for assignment in assignments(&free) {
        let mut levels = fixed.clone();
        levels.extend(assignment);
        if let Some(condition) = &condition {
            levels.insert(pin.clone(), before);
            if !condition.evaluate(&levels)? {
                continue;
            }
        }
        let mut switches = true;
        for (expression, stage) in &functions {
            levels.insert(pin.clone(), before);
            let low = expression.evaluate(&levels)?;
            levels.insert(pin.clone(), !before);
            let high = expression.evaluate(&levels)?;
            switches &= low != high && high == (stage.to_edge == Edge::Rise);
        }
        if switches {
            levels.remove(&pin);
            kept.push(levels);
        }
    }
    let outputs: Vec<String> = own.iter().map(|stage| format!("{} {}", graph.nodes[stage.to].pin, stage.to_edge)).collect();
    let Some(levels) = kept.first().cloned() else {
        bail!(
            "{at}: no state of its side inputs lets the path switch from {pin} {} to {} ({}{})",
            first.from_edge,
            outputs.join(", "),
            source,
            if fixed.is_empty() {
                String::new()
            } else {
                format!(
                    "; constants {}",
                    fixed.iter().map(|(name, level)| format!("{name}={}", u8::from(*level))).collect::<Vec<_>>().join(" ")
                )
            }
        );
    };
    if kept.len() > 1 {
        source = format!("{source}; the first of {} states that switch", kept.len());
    }
    let levels = placed
        .inputs
        .iter()
        .map(|&input| &graph.nodes[input].pin)
        .filter(|name| **name != pin)
        .map(|name| (name.clone(), levels[name], fixed.contains_key(name)))
        .collect();
    Ok(SideState { instance: first.instance, name: placed.name.clone(), cell: cell.name.clone(), pin, levels, source })
}

/// The cut as a gate netlist: the path's cells and every other receiver of
/// each path net, side inputs tied to constants, and one output port per
/// net that carries a lumped capacitor.
#[derive(Debug, Clone)]
pub struct CutNetlist {
    pub netlist: Netlist,
    /// The input port the ramp drives: the start's net.
    pub start_port: String,
    /// Lumped capacitor per output port, in fF, with what it stands for.
    pub loads: Vec<(String, f64, String)>,
    /// Receiver cells' side levels, by instance.
    pub receiver_states: Vec<(String, String, String)>,
}

/// Parses a state label such as "B=1 C=0" into levels.
pub(crate) fn state_levels(label: &str) -> Result<BTreeMap<String, bool>> {
    let mut levels = BTreeMap::new();
    if label == "-" {
        return Ok(levels);
    }
    for word in label.split_whitespace() {
        let (name, level) = word.split_once('=').ok_or_else(|| anyhow!("state {label:?}: {word:?} is not PIN=LEVEL"))?;
        let level = match level {
            "0" => false,
            "1" => true,
            _ => bail!("state {label:?}: level {level:?} of {name} is not 0 or 1"),
        };
        levels.insert(name.to_string(), level);
    }
    Ok(levels)
}

/// Looks up a receiver's figures for an edge on its net.
pub type FigureLookup<'f> = &'f dyn Fn(&str, &str, Edge) -> Option<&'f PinFigures>;

/// Builds the cut around a traced path. Receivers' side inputs sit at the
/// state that gave their C_switch for the net's edge; constants of the design
/// win over it. Each output that the cut does not hold at transistor level
/// beyond carries the lumped `liberty` load of its net.
pub fn cut(
    graph: &Graph,
    timed: &Timed,
    traced: &Traced,
    constraints: &Constraints,
    net_loads: &[PerEdge<f64>],
    figures: FigureLookup,
) -> Result<CutNetlist> {
    let origin = &graph.origin;
    let path_nets: BTreeMap<usize, &PathNet> = traced.nets.iter().map(|net| (net.net, net)).collect();
    let start_net = graph.nodes[traced.start].net.ok_or_else(|| anyhow!("{origin}: the path's start drives no net"))?;
    let start_port = graph.nets[start_net].name.clone();

    // Choose the instances: the path's, then the other receivers in net order
    let mut chosen: Vec<usize> = Vec::new();
    for stage in &traced.stages {
        if !chosen.contains(&stage.instance) {
            chosen.push(stage.instance);
        }
    }
    let path_count = chosen.len();
    let mut edges: BTreeMap<usize, (usize, Edge)> = BTreeMap::new();
    for net in &traced.nets {
        for receiver in net.receivers.iter().filter(|receiver| receiver.kind == ReceiverKind::Cell) {
            let Kind::CellInput { instance } = graph.nodes[receiver.node].kind else { unreachable!("a cell receiver") };
            if !chosen.contains(&instance) {
                chosen.push(instance);
                edges.insert(instance, (receiver.node, net.edge));
            }
        }
    }

    // Sum the lumped capacitors per net
    let mut lumped: BTreeMap<usize, (f64, Vec<String>)> = BTreeMap::new();
    let mut add = |net: usize, value: f64, what: String| {
        let entry = lumped.entry(net).or_insert((0.0, Vec::new()));
        entry.0 += value;
        entry.1.push(what);
    };
    for net in traced.nets.iter().filter(|net| net.net != start_net) {
        for receiver in &net.receivers {
            match receiver.kind {
                ReceiverKind::Port => {
                    let value = constraints.load.get(&receiver.name).copied().unwrap_or(0.0);
                    add(net.net, value, format!("port {} set_load", receiver.name));
                }
                ReceiverKind::Register => {
                    let Kind::CellInput { instance } = graph.nodes[receiver.node].kind else { unreachable!("a register pin") };
                    let value = LibertyLoads.capacitance(graph.instances[instance].cell, &receiver.pin, net.edge)?;
                    add(net.net, value, format!("register pin {} {}", receiver.name, net.edge));
                }
                ReceiverKind::Path | ReceiverKind::Cell => {}
            }
        }
    }

    // Build the instances with their connections
    let mut instances = Vec::new();
    let mut receiver_states = Vec::new();
    let mut wires: BTreeSet<String> = BTreeSet::new();
    for (position, &instance) in chosen.iter().enumerate() {
        let placed = &graph.instances[instance];
        let on_path = position < path_count;
        let state = traced.states.iter().find(|state| state.instance == instance);
        let wanted: BTreeMap<String, bool> = match (on_path, edges.get(&instance)) {
            (true, _) => state
                .ok_or_else(|| anyhow!("{origin}: path instance {} has no side state", placed.name))?
                .levels
                .iter()
                .map(|(pin, level, _)| (pin.clone(), *level))
                .collect(),
            (false, Some(&(node, edge))) => {
                let pin = &graph.nodes[node].pin;
                let found = figures(&placed.cell.name, pin, edge).ok_or_else(|| {
                    anyhow!("{origin}: no pin figures for {} pin {pin} {edge}, receiver {} of the path", placed.cell.name, placed.name)
                })?;
                let levels = state_levels(&found.switch.state).with_context(|| format!("C_switch state of {} pin {pin}", placed.cell.name))?;
                receiver_states.push((placed.name.clone(), placed.cell.name.clone(), format!("{pin} {edge}: {}", found.switch.state)));
                levels
            }
            (false, None) => unreachable!("every receiver has its net's edge"),
        };
        let mut connections = Vec::new();
        for &input in &placed.inputs {
            let node = &graph.nodes[input];
            let connection = match (placed.tied.get(&node.pin), node.net) {
                (Some(level), _) => Connection::Constant(*level),
                (None, Some(net)) if path_nets.contains_key(&net) => Connection::Net(graph.nets[net].name.clone()),
                (None, Some(net)) => {
                    let level = match (graph.nets[net].driver, timed.constants[input], wanted.get(&node.pin)) {
                        (Some(Driver::Constant(level)), _, _) => level,
                        (_, Some(level), _) => level,
                        (_, None, Some(level)) => *level,
                        (_, None, None) => bail!(
                            "{origin}: input {} of {} ({}) has no level: neither a constant nor the state names it",
                            node.pin,
                            placed.name,
                            placed.cell.name
                        ),
                    };
                    Connection::Constant(level)
                }
                (None, None) => bail!("{origin}: input {} of {} is not connected", node.pin, placed.name),
            };
            connections.push((node.pin.clone(), connection));
        }
        for &output in &placed.outputs {
            let node = &graph.nodes[output];
            let Some(net) = node.net else {
                connections.push((node.pin.clone(), Connection::Open));
                continue;
            };
            let name = graph.nets[net].name.clone();
            if !path_nets.contains_key(&net) {
                // Lump the net's load for the edge the output makes, the larger where it holds
                let load = net_loads[net];
                add(net, load.rise.max(load.fall), format!("net {name} liberty load of {}", node.name));
            }
            wires.insert(name.clone());
            connections.push((node.pin.clone(), Connection::Net(name)));
        }
        instances.push(Instance { name: placed.name.clone(), cell: placed.cell.name.clone(), connections, line: placed.line });
    }

    // Declare the ports: the start, and one per lumped net
    let mut ports = vec![Port { name: start_port.clone(), direction: PortDirection::Input, line: 0, bus: None }];
    let mut loads = Vec::new();
    for (net, (value, what)) in &lumped {
        let name = graph.nets[*net].name.clone();
        wires.remove(&name);
        ports.push(Port { name: name.clone(), direction: PortDirection::Output, line: 0, bus: None });
        loads.push((name, *value, what.join("; ")));
    }
    wires.remove(&start_port);
    let module = format!("{}_path", graph.origin.rsplit('/').next().unwrap_or("design").trim_end_matches(".v"));
    let netlist = Netlist {
        module,
        origin: format!("{origin} (the path's cut)"),
        ports,
        wires: wires.into_iter().collect(),
        instances,
        assigns: Vec::new(),
    };
    Ok(CutNetlist { netlist, start_port, loads, receiver_states })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn state_labels_parse_and_garbled_ones_fail() {
        let levels = state_levels("B=1 CI=0").unwrap();
        assert_eq!(levels, BTreeMap::from([("B".to_string(), true), ("CI".to_string(), false)]));
        assert!(state_levels("-").unwrap().is_empty());
        for garbled in ["B1", "B=2", "B=1 C"] {
            let error = state_levels(garbled).unwrap_err().to_string();
            eprintln!("{garbled:?}: {error}");
            assert!(error.contains(garbled), "{error}");
        }
    }
}
