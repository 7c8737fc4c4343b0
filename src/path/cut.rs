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

    // Build the instances with their connections; one level per net, the first set
    let mut net_levels: BTreeMap<usize, bool> = BTreeMap::new();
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
                    let level = match (graph.nets[net].driver, timed.constants[input], net_levels.get(&net), wanted.get(&node.pin)) {
                        (Some(Driver::Constant(level)), _, _, _) => level,
                        (_, Some(level), _, _) => level,
                        (_, None, Some(level), _) => *level,
                        (_, None, None, Some(level)) => *level,
                        (_, None, None, None) => bail!(
                            "{origin}: input {} of {} ({}) has no level: neither a constant nor the state names it",
                            node.pin,
                            placed.name,
                            placed.cell.name
                        ),
                    };
                    net_levels.insert(net, level);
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
pub(crate) mod tests {
    use super::*;
    use crate::kit::capacitance_reports::{Output, Pick};
    use crate::liberty::parser::parse;
    use crate::liberty::timing::TimingLibrary;
    use crate::sta::sdc::parse_sdc;
    use crate::sta::verilog::parse_verilog;

    /// Hand library: INVP; NDP, a NAND whose `!B` arc contradicts its function
    /// and whose group without `when` is the slowest; OAP, an OAI21 whose A arcs
    /// carry three conditions with delays @D1@ and @D2@ on the first two; HAP,
    /// a half adder whose SN has an arc from its other output CON.
    pub(crate) const PATH_LIBRARY: &str = r#"
library (pathlib) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  cell (INVP) {
    pin (A) { direction : input; rise_capacitance : 1.0; fall_capacitance : 1.5; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A"; timing_sense : negative_unate;
        cell_rise (scalar) { values ("10"); } cell_fall (scalar) { values ("9"); }
        rise_transition (scalar) { values ("5"); } fall_transition (scalar) { values ("4"); } } }
  }
  cell (NDP) {
    pin (A) { direction : input; capacitance : 1.0; }
    pin (B) { direction : input; capacitance : 1.0; }
    pin (Y) { direction : output; function : "!(A * B)";
      timing () { related_pin : "A"; timing_sense : negative_unate; when : "B";
        cell_rise (scalar) { values ("10"); } cell_fall (scalar) { values ("11"); }
        rise_transition (scalar) { values ("5"); } fall_transition (scalar) { values ("6"); } }
      timing () { related_pin : "A"; timing_sense : negative_unate; when : "!B";
        cell_rise (scalar) { values ("20"); } cell_fall (scalar) { values ("21"); }
        rise_transition (scalar) { values ("5"); } fall_transition (scalar) { values ("6"); } }
      timing () { related_pin : "A"; timing_sense : negative_unate;
        cell_rise (scalar) { values ("30"); } cell_fall (scalar) { values ("31"); }
        rise_transition (scalar) { values ("5"); } fall_transition (scalar) { values ("6"); } }
      timing () { related_pin : "B"; timing_sense : negative_unate;
        cell_rise (scalar) { values ("1"); } cell_fall (scalar) { values ("1"); }
        rise_transition (scalar) { values ("1"); } fall_transition (scalar) { values ("1"); } } }
  }
  cell (OAP) {
    pin (A) { direction : input; capacitance : 1.0; }
    pin (B) { direction : input; capacitance : 1.0; }
    pin (C) { direction : input; capacitance : 1.0; }
    pin (Y) { direction : output; function : "!(A * (B + C))";
      timing () { related_pin : "A"; timing_sense : negative_unate; when : "(B * !C)";
        cell_rise (scalar) { values ("@D1@"); } cell_fall (scalar) { values ("@D1@"); }
        rise_transition (scalar) { values ("5"); } fall_transition (scalar) { values ("5"); } }
      timing () { related_pin : "A"; timing_sense : negative_unate; when : "(!B * C)";
        cell_rise (scalar) { values ("@D2@"); } cell_fall (scalar) { values ("@D2@"); }
        rise_transition (scalar) { values ("5"); } fall_transition (scalar) { values ("5"); } }
      timing () { related_pin : "A"; timing_sense : negative_unate; when : "(B * C)";
        cell_rise (scalar) { values ("5"); } cell_fall (scalar) { values ("5"); }
        rise_transition (scalar) { values ("5"); } fall_transition (scalar) { values ("5"); } }
      timing () { related_pin : "A"; timing_sense : negative_unate;
        cell_rise (scalar) { values ("40"); } cell_fall (scalar) { values ("40"); }
        rise_transition (scalar) { values ("5"); } fall_transition (scalar) { values ("5"); } }
      timing () { related_pin : "B"; timing_sense : negative_unate;
        cell_rise (scalar) { values ("1"); } cell_fall (scalar) { values ("1"); }
        rise_transition (scalar) { values ("1"); } fall_transition (scalar) { values ("1"); } }
      timing () { related_pin : "C"; timing_sense : negative_unate;
        cell_rise (scalar) { values ("1"); } cell_fall (scalar) { values ("1"); }
        rise_transition (scalar) { values ("1"); } fall_transition (scalar) { values ("1"); } } }
  }
  cell (HAP) {
    pin (A) { direction : input; capacitance : 1.0; }
    pin (B) { direction : input; capacitance : 1.0; }
    pin (CON) { direction : output; function : "!(A * B)";
      timing () { related_pin : "A"; timing_sense : negative_unate;
        cell_rise (scalar) { values ("12"); } cell_fall (scalar) { values ("12"); }
        rise_transition (scalar) { values ("5"); } fall_transition (scalar) { values ("5"); } }
      timing () { related_pin : "B"; timing_sense : negative_unate;
        cell_rise (scalar) { values ("12"); } cell_fall (scalar) { values ("12"); }
        rise_transition (scalar) { values ("5"); } fall_transition (scalar) { values ("5"); } } }
    pin (SN) { direction : output; function : "(A * B) + (!A * !B)";
      timing () { related_pin : "A"; timing_sense : positive_unate; when : "B";
        cell_rise (scalar) { values ("3"); } cell_fall (scalar) { values ("3"); }
        rise_transition (scalar) { values ("5"); } fall_transition (scalar) { values ("5"); } }
      timing () { related_pin : "A"; timing_sense : negative_unate; when : "!B";
        cell_rise (scalar) { values ("3"); } cell_fall (scalar) { values ("3"); }
        rise_transition (scalar) { values ("5"); } fall_transition (scalar) { values ("5"); } }
      timing () { related_pin : "B"; timing_sense : non_unate;
        cell_rise (scalar) { values ("3"); } cell_fall (scalar) { values ("3"); }
        rise_transition (scalar) { values ("5"); } fall_transition (scalar) { values ("5"); } }
      timing () { related_pin : "CON"; timing_sense : negative_unate;
        cell_rise (scalar) { values ("20"); } cell_fall (scalar) { values ("20"); }
        rise_transition (scalar) { values ("6"); } fall_transition (scalar) { values ("6"); } } }
  }
}
"#;

    pub(crate) const SDC: &str = "set_input_transition 10 [all_inputs]\nset_load 2 [all_outputs]\n";

    /// Times a netlist on the hand library and traces its latest path.
    fn traced(verilog: &str, sdc: &str, delays: (&str, &str)) -> Result<Traced> {
        let text = PATH_LIBRARY.replace("@D1@", delays.0).replace("@D2@", delays.1);
        let libraries = vec![TimingLibrary::from_tree(&parse(&text, "path.lib")?, "path.lib")?];
        let netlist = parse_verilog(verilog, "case.v")?;
        let constraints = parse_sdc(sdc, "case.sdc", &netlist)?;
        let graph = Graph::build(&netlist, &libraries)?;
        let loads = graph.net_loads(&constraints, &LibertyLoads)?;
        let timed = graph.time_with(&constraints, &loads, None)?;
        let points = timed.worst_path().ok_or_else(|| anyhow!("no path"))?;
        trace(&graph, &timed, &loads, &points)
    }

    const NAND: &str = "module nd (a, b, y);\n  input a, b;\n  output y;\n  NDP u1 (.A(a), .B(b), .Y(y));\nendmodule\n";

    #[test]
    fn a_state_that_does_not_switch_fails_naming_the_cell() {
        // The group without when is slowest; its slowest conditional arc, !B, holds Y high
        eprintln!("NDP with B free");
        let error = traced(NAND, SDC, ("1", "1")).unwrap_err().to_string();
        eprintln!("{error}");
        assert!(error.contains("u1 (NDP): no state of its side inputs lets the path switch from A"), "{error}");
        assert!(error.contains("when !B"), "{error}");

        // With B held high by case analysis the true arc, when B, carries the path
        eprintln!("NDP with set_case_analysis 1 on b");
        let held = traced(NAND, &format!("{SDC}set_case_analysis 1 [get_ports b]\n"), ("1", "1")).unwrap();
        assert_eq!(held.states.len(), 1);
        eprintln!("{}: {}", held.states[0].label(), held.states[0].source);
        assert_eq!(held.states[0].label(), "B=1*");
        assert_eq!(held.states[0].source, "when B");
        assert_eq!(held.stages[0].when.as_deref(), Some("B"));
    }

    #[test]
    fn a_side_input_on_the_path_fails_naming_the_cell() {
        // u2's side input B sits on the start net a, which the path drives
        let netlist = "module rc (a, y);\n  input a;\n  output y;\n  wire n1;\n  INVP u1 (.A(a), .Y(n1));\n  NDP u2 (.A(n1), .B(a), .Y(y));\nendmodule\n";
        let error = traced(netlist, SDC, ("1", "1")).unwrap_err().to_string();
        eprintln!("{error}");
        assert!(error.contains("input B of u2 (NDP) is on the path's net a"), "{error}");
    }

    #[test]
    fn group_without_when_takes_the_slowest_condition_in_both_orders() {
        let netlist = "module oa (a, b, c, y);\n  input a, b, c;\n  output y;\n  OAP u1 (.A(a), .B(b), .C(c), .Y(y));\nendmodule\n";
        for (delays, expected) in [(("20", "15"), "B=1 C=0"), (("15", "20"), "B=0 C=1")] {
            let found = traced(netlist, SDC, delays).unwrap();
            let state = &found.states[0];
            eprintln!("delays {delays:?}: {} ({})", state.label(), state.source);
            assert_eq!(state.label(), expected);
            assert!(state.source.starts_with("group without when; the slowest conditional arc"), "{}", state.source);
            assert_eq!(found.stages[0].when, None);
        }
    }

    #[test]
    fn sibling_output_stage_shares_its_instance_state() {
        // a -> INVP -> HAP.A; SN's arc from CON makes A -> CON -> SN the latest path
        let netlist = "module ha (a, b, y, s);\n  input a, b;\n  output y, s;\n  wire n1, c1;\n  INVP u0 (.A(a), .Y(n1));\n  HAP u1 (.A(n1), .B(b), .CON(c1), .SN(s));\n  INVP u2 (.A(c1), .Y(y));\nendmodule\n";
        let found = traced(netlist, SDC, ("1", "1")).unwrap();
        let stages: Vec<String> = found.stages.iter().map(|stage| format!("{} {} {}", stage.name, stage.from_edge, stage.to_edge)).collect();
        eprintln!("{stages:?}");
        assert_eq!(found.stages.len(), 3);
        assert_eq!((found.stages[1].instance, found.stages[2].instance), (1, 1));
        // One state for the half adder, B high so that CON follows A
        assert_eq!(found.states.len(), 2);
        eprintln!("{}: {} ({})", found.states[1].name, found.states[1].label(), found.states[1].source);
        assert_eq!(found.states[1].label(), "B=1");

        // CON's net carries u2 as a cell receiver; the path ends at port s
        let con = found.nets.iter().find(|net| net.name == "c1").unwrap();
        let kinds: Vec<(&str, ReceiverKind)> = con.receivers.iter().map(|receiver| (receiver.name.as_str(), receiver.kind)).collect();
        assert_eq!(kinds, [("u2/A", ReceiverKind::Cell)]);
        assert_eq!(found.points.last().unwrap().pin, "s");
        let cells: Vec<String> = found.receiving_cells().into_iter().collect();
        assert_eq!(cells, ["HAP", "INVP"]);
    }

    /// Hand pin figures with the C_switch state given: C_switch 1.2 fF, C_gate 0.8 fF.
    pub(crate) fn figure(cell: &str, pin: &str, edge: Edge, state: &str) -> PinFigures {
        let pick = |value_ff: f64, output: Output| Pick { value_ff, state: state.to_string(), output };
        PinFigures {
            cell: cell.to_string(),
            pin: pin.to_string(),
            edge,
            switch: pick(1.2, Output::Switch),
            gate: pick(0.8, Output::HeldBySource),
            miller_ff: 0.4,
            low: pick(0.7, Output::HeldBySide),
            effective: None,
        }
    }

    #[test]
    fn cut_holds_receivers_and_lumps_their_outputs() {
        // a -> u1 (NDP, B held) -> n1 -> u2 (INVP, path) -> y; n1 also feeds u3 (OAP) and port z
        let netlist = "module cutcase (a, b, c, y, z, w);\n  input a, b, c;\n  output y, z, w;\n  wire n1;\n  NDP u1 (.A(a), .B(b), .Y(n1));\n  INVP u2 (.A(n1), .Y(y));\n  OAP u3 (.A(c), .B(n1), .C(c), .Y(w));\n  assign z = n1;\nendmodule\n";
        let sdc = format!("{SDC}set_case_analysis 1 [get_ports b]\nset_load 3 [get_ports z]\n");
        let libraries = vec![TimingLibrary::from_tree(&parse(&PATH_LIBRARY.replace("@D1@", "1").replace("@D2@", "1"), "path.lib").unwrap(), "path.lib").unwrap()];
        let parsed = parse_verilog(netlist, "cutcase.v").unwrap();
        let constraints = parse_sdc(&sdc, "cutcase.sdc", &parsed).unwrap();
        let graph = Graph::build(&parsed, &libraries).unwrap();
        let loads = graph.net_loads(&constraints, &LibertyLoads).unwrap();
        let timed = graph.time_with(&constraints, &loads, None).unwrap();
        let to_y = timed.path_to(timed.node("y").unwrap(), Edge::Rise).unwrap();
        let found = trace(&graph, &timed, &loads, &to_y).unwrap();
        let figures = [figure("OAP", "B", Edge::Fall, "A=1 C=0"), figure("OAP", "B", Edge::Rise, "A=1 C=0")];
        let lookup = |cell: &str, pin: &str, edge: Edge| figures.iter().find(|item| item.cell == cell && item.pin == pin && item.edge == edge);
        let cut = cut(&graph, &timed, &found, &constraints, &loads, &lookup).unwrap();
        for instance in &cut.netlist.instances {
            eprintln!("{} {}: {:?}", instance.name, instance.cell, instance.connections);
        }
        for load in &cut.loads {
            eprintln!("load {load:?}");
        }

        // The receiver u3 keeps the path net (named z after its port) on B; its A
        // and C share net c, which takes the first level the state gives, A's
        let u3 = cut.netlist.instances.iter().find(|instance| instance.name == "u3").unwrap();
        assert_eq!(u3.connections[1], ("B".to_string(), Connection::Net("z".to_string())));
        assert_eq!(u3.connections[0], ("A".to_string(), Connection::Constant(true)));
        assert_eq!(u3.connections[2], ("C".to_string(), Connection::Constant(true)));

        // Lumped: port z's set_load on the path net, and w's set_load at u3's output
        let load = |port: &str| cut.loads.iter().find(|(name, _, _)| name == port).map(|(_, value, _)| *value);
        assert_eq!(load("z"), Some(3.0));
        assert_eq!(load("w"), Some(2.0));
        assert_eq!(load("y"), Some(2.0));
        assert_eq!(cut.start_port, "a");
        assert_eq!(cut.netlist.instances.len(), 3);

        // A receiver with no figures fails by name
        let none = |_: &str, _: &str, _: Edge| None;
        let error = super::cut(&graph, &timed, &found, &constraints, &loads, &none).unwrap_err().to_string();
        eprintln!("{error}");
        assert!(error.contains("no pin figures for OAP pin B fall, receiver u3"), "{error}");
    }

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
