// Timing graph and arrival propagation

use std::collections::{BTreeMap, HashMap};

use anyhow::{Context, Result, anyhow, bail};

use super::loads::Loads;
use super::miller::MillerCaps;
use super::sdc::{Clock, Constraints, DrivingCell};
use super::verilog::{Connection, Netlist, PortDirection};
use super::{EdgeTiming, PinTiming, Timing};
use crate::edge::{Edge, PerEdge};
use crate::kit::thresholds::Thresholds;
use crate::liberty::library::Direction;
use crate::liberty::timing::{Table, TimingArc, TimingCell, TimingLibrary, TimingSense};
use crate::logic::{Expression, assignments};

/// Largest relative move of any net load that ends the iteration.
pub const LOAD_TOLERANCE: f64 = 0.001;

/// Most load iterations before a run fails.
pub const MAX_ITERATIONS: usize = 20;

/// What a pin of the graph is.
#[derive(Debug, Clone, PartialEq)]
pub(crate) enum Kind {
    InputPort,
    OutputPort,
    CellInput { instance: usize },
    CellOutput { instance: usize },
}

/// One pin: a port or an instance pin.
#[derive(Debug, Clone)]
pub(crate) struct Node {
    pub(crate) name: String,
    /// The pin's name on its cell (the port name for a port).
    pub(crate) pin: String,
    pub(crate) kind: Kind,
    pub(crate) net: Option<usize>,
}

/// What drives a net.
#[derive(Debug, Clone, Copy, PartialEq)]
pub(crate) enum Driver {
    Node(usize),
    Constant(bool),
}

#[derive(Debug, Clone)]
pub(crate) struct Net {
    pub(crate) name: String,
    pub(crate) driver: Option<Driver>,
    pub(crate) receivers: Vec<usize>,
}

/// An instance with its cell and its pins' nodes.
pub(crate) struct Placed<'a> {
    pub(crate) name: String,
    pub(crate) cell: &'a TimingCell,
    pub(crate) line: usize,
    pub(crate) inputs: Vec<usize>,
    pub(crate) outputs: Vec<usize>,
    /// Input pins tied straight to a constant in the instance line.
    pub(crate) tied: BTreeMap<String, bool>,
    /// True for a register: an output timed from a clock edge.
    pub(crate) sequential: bool,
    /// The cell's functions and conditions, shared by its instances.
    parsed: std::sync::Arc<Parsed>,
}

/// True for an arc that launches from a clock edge.
fn is_clock_arc(arc: &TimingArc) -> bool {
    arc.timing_type == "rising_edge" || arc.timing_type == "falling_edge"
}

/// What the constants leave of an instance: known inputs, free inputs, and
/// the function of the output pin in question.
struct InstanceState<'p> {
    known: BTreeMap<String, bool>,
    free: Vec<String>,
    function: Option<&'p Expression>,
    /// True when no input is constant, so that the cell's answers for all
    /// inputs free stand.
    all_free: bool,
}

/// A cell's output functions and arc conditions, parsed once for every
/// instance of it; a text that does not parse keeps the parser's message.
#[derive(Debug, Default)]
struct Parsed {
    functions: HashMap<String, std::result::Result<Expression, String>>,
    /// By the arc's address within its cell.
    whens: HashMap<usize, std::result::Result<Expression, String>>,
    /// With every input free: each output function's settled value, whether
    /// it depends on each input, and each condition's settled value. Most
    /// instances have no constant input, and these spare them the work.
    settled: HashMap<String, Option<bool>>,
    depends: HashMap<(String, String), bool>,
    whens_settled: HashMap<usize, Option<bool>>,
}

impl Parsed {
    fn of(cell: &TimingCell) -> Parsed {
        let parse = |text: &str| Expression::parse(text).map_err(|error| format!("{error:#}"));
        let inputs: Vec<String> =
            cell.pins.values().filter(|pin| pin.direction == Direction::Input).map(|pin| pin.name.clone()).collect();
        let none = BTreeMap::new();
        let mut parsed = Parsed::default();
        for pin in cell.pins.values() {
            if let Some(function) = &pin.function {
                let expression = parse(function);
                if let Ok(expression) = &expression {
                    // Keep only what settles without error; the slow path gives the error
                    if let Ok(value) = settle(expression, &none, &inputs) {
                        parsed.settled.insert(pin.name.clone(), value);
                    }
                    for input in &inputs {
                        if let Ok(depends) = depends_on(expression, &none, &inputs, input) {
                            parsed.depends.insert((pin.name.clone(), input.clone()), depends);
                        }
                    }
                }
                parsed.functions.insert(pin.name.clone(), expression);
            }
            for arc in &pin.arcs {
                if let Some(when) = &arc.when {
                    let key = arc as *const TimingArc as usize;
                    let expression = parse(when);
                    if let Ok(Ok(value)) = expression.as_ref().map(|expression| settle(expression, &none, &inputs)) {
                        parsed.whens_settled.insert(key, value);
                    }
                    parsed.whens.insert(key, expression);
                }
            }
        }
        parsed
    }
}

/// Where a loop is opened: the node and the timing it takes.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Cut {
    pub node: usize,
    pub timing: PerEdge<EdgeTiming>,
}

/// The step that set an arrival, for the path report.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Step {
    pub from: Option<(usize, Edge)>,
    pub delay_ps: f64,
}

/// A netlist bound to its cells, ready to time.
pub struct Graph<'a> {
    pub(crate) origin: String,
    pub(crate) nodes: Vec<Node>,
    pub(crate) nets: Vec<Net>,
    pub(crate) instances: Vec<Placed<'a>>,
    /// The libraries, for set_driving_cell's cells.
    pub(crate) libraries: &'a [TimingLibrary],
}

/// Union-find over net names.
struct Aliases {
    index: HashMap<String, usize>,
    parent: Vec<usize>,
}

impl Aliases {
    fn new() -> Aliases {
        Aliases { index: HashMap::new(), parent: Vec::new() }
    }

    fn id(&mut self, name: &str) -> usize {
        if let Some(&id) = self.index.get(name) {
            return id;
        }
        let id = self.parent.len();
        self.parent.push(id);
        self.index.insert(name.to_string(), id);
        id
    }

    fn root(&mut self, mut id: usize) -> usize {
        while self.parent[id] != id {
            self.parent[id] = self.parent[self.parent[id]];
            id = self.parent[id];
        }
        id
    }

    fn join(&mut self, first: &str, second: &str) {
        let (first, second) = (self.id(first), self.id(second));
        let (first, second) = (self.root(first), self.root(second));
        if first != second {
            self.parent[second.max(first)] = second.min(first);
        }
    }
}

/// The library that holds a cell of a name, and the cell; two libraries that
/// hold it are an error.
fn find_cell<'a>(libraries: &'a [TimingLibrary], name: &str) -> Result<Option<(&'a TimingLibrary, &'a TimingCell)>> {
    let holders: Vec<&TimingLibrary> = libraries.iter().filter(|library| library.cells.contains_key(name)).collect();
    match holders.as_slice() {
        [] => Ok(None),
        [one] => Ok(Some((one, &one.cells[name]))),
        [first, second, ..] => bail!("cell {name} is in both {} and {}", first.origin, second.origin),
    }
}

/// Refuses an output that inputs drive but no timing group times; without one
/// the arrival would stop there and the report come out empty. A library of
/// pin capacitances alone fails here.
///
/// An output with a function needs a group from every input the function
/// names; one without (a bundle member or a clock gate's `state_function`
/// output in the kit) needs at least one group.
fn check_arcs(library: &TimingLibrary, cell: &TimingCell) -> Result<()> {
    let inputs: Vec<&str> =
        cell.pins.values().filter(|pin| pin.direction == Direction::Input).map(|pin| pin.name.as_str()).collect();
    for pin in cell.pins.values().filter(|pin| pin.direction == Direction::Output) {
        // Take the inputs the function names
        let driving: Vec<&str> = match &pin.function {
            Some(function) => {
                let expression = Expression::parse(function)
                    .with_context(|| format!("{}: function of cell {} pin {}", library.origin, cell.name, pin.name))?;
                let variables = expression.variables();
                inputs.iter().copied().filter(|input| variables.iter().any(|name| name == input)).collect()
            }
            None => Vec::new(),
        };
        let driven = !driving.is_empty() || (pin.function.is_none() && !inputs.is_empty());
        if pin.arcs.is_empty() && driven {
            bail!(
                "{}: cell {} has no timing group on its output {}, so the calculator has no delay or slew for it",
                library.origin,
                cell.name,
                pin.name
            );
        }
        if let Some(input) = driving.iter().find(|input| pin.arcs_from(input).next().is_none()) {
            bail!(
                "{}: cell {} has no timing group from {input} to its output {}, so the calculator has no delay or slew for that arc",
                library.origin,
                cell.name,
                pin.name
            );
        }
    }
    Ok(())
}

impl<'a> Graph<'a> {
    /// Binds a netlist to the libraries' cells and joins its nets.
    pub fn build(netlist: &Netlist, libraries: &'a [TimingLibrary]) -> Result<Graph<'a>> {
        let origin = netlist.origin.clone();

        // Join aliased nets
        let mut aliases = Aliases::new();
        let mut ties: Vec<(String, bool, usize)> = Vec::new();
        for port in &netlist.ports {
            aliases.id(&port.name);
        }
        for assign in &netlist.assigns {
            match &assign.source {
                Connection::Net(source) => aliases.join(&assign.target, source),
                Connection::Constant(value) => {
                    aliases.id(&assign.target);
                    ties.push((assign.target.clone(), *value, assign.line));
                }
                Connection::Open => bail!("{origin}:{}: assign to {} has no source", assign.line, assign.target),
            }
        }
        let mut net_of_root: HashMap<usize, usize> = HashMap::new();
        let mut nets: Vec<Net> = Vec::new();
        let mut net_index = |aliases: &mut Aliases, name: &str, nets: &mut Vec<Net>| -> usize {
            let id = aliases.id(name);
            let root = aliases.root(id);
            *net_of_root.entry(root).or_insert_with(|| {
                nets.push(Net { name: name.to_string(), driver: None, receivers: Vec::new() });
                nets.len() - 1
            })
        };

        // Add a driver, refusing a second one
        fn drive(nets: &mut [Net], nodes: &[Node], net: usize, driver: Driver, origin: &str, line: usize) -> Result<()> {
            if let Some(first) = nets[net].driver {
                let describe = |driver: Driver| match driver {
                    Driver::Node(node) => nodes[node].name.clone(),
                    Driver::Constant(value) => format!("1'b{}", u8::from(value)),
                };
                bail!("{origin}:{line}: net {} has two drivers, {} and {}", nets[net].name, describe(first), describe(driver));
            }
            nets[net].driver = Some(driver);
            Ok(())
        }

        // Ports
        let mut nodes: Vec<Node> = Vec::new();
        for port in &netlist.ports {
            let net = net_index(&mut aliases, &port.name, &mut nets);
            let node = nodes.len();
            match port.direction {
                PortDirection::Input => {
                    nodes.push(Node { name: port.name.clone(), pin: port.name.clone(), kind: Kind::InputPort, net: Some(net) });
                    drive(&mut nets, &nodes, net, Driver::Node(node), &origin, port.line)?;
                }
                PortDirection::Output => {
                    nodes.push(Node { name: port.name.clone(), pin: port.name.clone(), kind: Kind::OutputPort, net: Some(net) });
                    nets[net].receivers.push(node);
                }
                PortDirection::Inout => bail!("{origin}:{}: inout port {} is not supported", port.line, port.name),
            }
        }
        for (target, value, line) in &ties {
            let net = net_index(&mut aliases, target, &mut nets);
            drive(&mut nets, &nodes, net, Driver::Constant(*value), &origin, *line)?;
        }

        // Instances, each cell parsed once
        let mut instances = Vec::new();
        let mut parsed_cells: HashMap<usize, std::sync::Arc<Parsed>> = HashMap::new();
        for instance in &netlist.instances {
            let (library, cell) = find_cell(libraries, &instance.cell)?
                .ok_or_else(|| anyhow!("{origin}:{}: no library holds cell {} of instance {}", instance.line, instance.cell, instance.name))?;
            check_arcs(library, cell).with_context(|| format!("{origin}:{}: instance {}", instance.line, instance.name))?;
            for (pin, _) in &instance.connections {
                if !cell.pins.contains_key(pin) {
                    bail!("{origin}:{}: cell {} has no pin {pin} (instance {})", instance.line, cell.name, instance.name);
                }
            }
            let index = instances.len();
            let mut placed = Placed {
                name: instance.name.clone(),
                cell,
                line: instance.line,
                inputs: Vec::new(),
                outputs: Vec::new(),
                tied: BTreeMap::new(),
                sequential: cell.pins.values().any(|pin| pin.arcs.iter().any(is_clock_arc)),
                parsed: parsed_cells
                    .entry(cell as *const TimingCell as usize)
                    .or_insert_with(|| std::sync::Arc::new(Parsed::of(cell)))
                    .clone(),
            };
            for (pin_name, pin) in &cell.pins {
                let connection = instance.connections.iter().find(|(name, _)| name == pin_name).map(|(_, connection)| connection);
                let name = format!("{}/{pin_name}", instance.name);
                match pin.direction {
                    Direction::Input => {
                        let node = nodes.len();
                        let net = match connection {
                            Some(Connection::Net(net_name)) => {
                                let net = net_index(&mut aliases, net_name, &mut nets);
                                nets[net].receivers.push(node);
                                Some(net)
                            }
                            Some(Connection::Constant(value)) => {
                                placed.tied.insert(pin_name.clone(), *value);
                                None
                            }
                            Some(Connection::Open) | None => bail!(
                                "{origin}:{}: input {pin_name} of instance {} ({}) is not connected",
                                instance.line,
                                instance.name,
                                cell.name
                            ),
                        };
                        nodes.push(Node { name, pin: pin_name.clone(), kind: Kind::CellInput { instance: index }, net });
                        placed.inputs.push(node);
                    }
                    Direction::Output => {
                        let node = nodes.len();
                        nodes.push(Node { name, pin: pin_name.clone(), kind: Kind::CellOutput { instance: index }, net: None });
                        match connection {
                            Some(Connection::Net(net_name)) => {
                                let net = net_index(&mut aliases, net_name, &mut nets);
                                nodes[node].net = Some(net);
                                drive(&mut nets, &nodes, net, Driver::Node(node), &origin, instance.line)?;
                            }
                            Some(Connection::Constant(_)) => bail!(
                                "{origin}:{}: output {pin_name} of instance {} is tied to a constant",
                                instance.line,
                                instance.name
                            ),
                            Some(Connection::Open) | None => {}
                        }
                        placed.outputs.push(node);
                    }
                    Direction::Inout | Direction::Internal => bail!(
                        "{origin}:{}: pin {pin_name} of cell {} is neither input nor output, which the calculator does not time",
                        instance.line,
                        cell.name
                    ),
                }
            }
            instances.push(placed);
        }

        // Refuse a net that receivers read but nothing drives
        for net in &nets {
            if net.driver.is_none() && !net.receivers.is_empty() {
                let readers: Vec<&str> = net.receivers.iter().map(|&node| nodes[node].name.as_str()).collect();
                bail!("{origin}: net {} drives {} but has no driver", net.name, readers.join(", "));
            }
        }
        Ok(Graph { origin, nodes, nets, instances, libraries })
    }

    /// Successors of a node: the receivers of the net it drives, or the
    /// outputs of its instance. A cut node has no predecessor.
    fn successors(&self, node: usize, cut: Option<usize>) -> Vec<usize> {
        match &self.nodes[node].kind {
            Kind::InputPort => match self.nodes[node].net {
                Some(net) if self.nets[net].driver == Some(Driver::Node(node)) => {
                    self.nets[net].receivers.iter().copied().filter(|&next| Some(next) != cut).collect()
                }
                _ => Vec::new(),
            },
            Kind::CellOutput { instance } => {
                let mut next: Vec<usize> = match self.nodes[node].net {
                    Some(net) if self.nets[net].driver == Some(Driver::Node(node)) => {
                        self.nets[net].receivers.iter().copied().filter(|&next| Some(next) != cut).collect()
                    }
                    _ => Vec::new(),
                };
                // Follow an arc from this output to another, such as HAxp5's CON to SN
                next.extend(self.sibling_outputs(*instance, node));
                next
            }
            Kind::CellInput { instance } => {
                // Follow only the arcs from this pin, so a register's data pin ends a path
                let placed = &self.instances[*instance];
                let pin = &self.nodes[node].pin;
                placed
                    .outputs
                    .iter()
                    .copied()
                    .filter(|&output| placed.cell.pins[&self.nodes[output].pin].arcs_from(pin).next().is_some())
                    .collect()
            }
            Kind::OutputPort => Vec::new(),
        }
    }

    /// The outputs of an instance that have an arc from another of its outputs.
    fn sibling_outputs(&self, instance: usize, node: usize) -> Vec<usize> {
        let placed = &self.instances[instance];
        let pin = &self.nodes[node].pin;
        placed
            .outputs
            .iter()
            .copied()
            .filter(|&output| output != node && placed.cell.pins[&self.nodes[output].pin].arcs_from(pin).next().is_some())
            .collect()
    }

    /// Pins whose arcs can reach an output of an instance: its inputs, and its
    /// other outputs.
    fn sources(&self, placed: &Placed, node: usize) -> Vec<usize> {
        placed.inputs.iter().chain(placed.outputs.iter()).copied().filter(|&source| source != node).collect()
    }

    /// Nodes in topological order; a loop is an error naming its pins.
    fn order(&self, cut: Option<usize>) -> Result<Vec<usize>> {
        self.order_or_loop(cut)?.map_err(|pins| {
            let names: Vec<&str> = pins.iter().map(|&node| self.nodes[node].name.as_str()).collect();
            anyhow!("{}: combinational loop through {}", self.origin, names.join(" -> "))
        })
    }

    /// Nodes in topological order, or the nodes of a loop in loop order.
    fn order_or_loop(&self, cut: Option<usize>) -> Result<std::result::Result<Vec<usize>, Vec<usize>>> {
        let count = self.nodes.len();
        let successors: Vec<Vec<usize>> = (0..count).map(|node| self.successors(node, cut)).collect();
        let mut incoming = vec![0usize; count];
        for list in &successors {
            for &next in list {
                incoming[next] += 1;
            }
        }
        let mut ready: Vec<usize> = (0..count).rev().filter(|&node| incoming[node] == 0).collect();
        let mut order = Vec::with_capacity(count);
        while let Some(node) = ready.pop() {
            order.push(node);
            for &next in successors[node].iter().rev() {
                incoming[next] -= 1;
                if incoming[next] == 0 {
                    ready.push(next);
                }
            }
        }
        if order.len() == count {
            return Ok(Ok(order));
        }

        // Strip leftover nodes that lead nowhere, so every one left is on or before a loop
        let mut left: Vec<bool> = (0..count).map(|node| incoming[node] > 0).collect();
        let mut changed = true;
        while changed {
            changed = false;
            for node in 0..count {
                if left[node] && !successors[node].iter().any(|&next| left[next]) {
                    left[node] = false;
                    changed = true;
                }
            }
        }

        // Walk until a node repeats: the walk from its first visit is the loop
        let mut seen: HashMap<usize, usize> = HashMap::new();
        let mut walk = Vec::new();
        let mut node = (0..count).find(|&node| left[node]).expect("a node on a loop");
        loop {
            if let Some(&start) = seen.get(&node) {
                return Ok(Err(walk[start..].to_vec()));
            }
            seen.insert(node, walk.len());
            walk.push(node);
            node = *successors[node].iter().find(|&&next| left[next]).expect("every node left has a successor left");
        }
    }

    /// Times every pin.
    pub fn time(&self, constraints: &Constraints, loads: &dyn Loads) -> Result<Timed> {
        let net_load = self.net_loads(constraints, loads)?;
        self.time_with(constraints, &net_load, None)
    }

    /// Load of each net per edge: its receivers' capacitance under a model plus port loads.
    pub fn net_loads(&self, constraints: &Constraints, loads: &dyn Loads) -> Result<Vec<PerEdge<f64>>> {
        let mut net_load: Vec<PerEdge<f64>> = vec![PerEdge::default(); self.nets.len()];
        for (index, net) in self.nets.iter().enumerate() {
            for edge in Edge::BOTH {
                let mut total = 0.0;
                for &receiver in &net.receivers {
                    let node = &self.nodes[receiver];
                    total += match &node.kind {
                        Kind::CellInput { instance } => {
                            let cell = self.instances[*instance].cell;
                            loads.capacitance(cell, &node.pin, edge).with_context(|| format!("load of {}", node.name))?
                        }
                        Kind::OutputPort => constraints.load.get(&node.name).copied().unwrap_or(0.0),
                        _ => 0.0,
                    };
                }
                net_load[index].set(edge, total);
            }
        }
        Ok(net_load)
    }

    /// Times every pin with given net loads. A cut node takes the given timing
    /// in place of its driver's, which opens a loop there.
    pub fn time_with(&self, constraints: &Constraints, net_load: &[PerEdge<f64>], cut: Option<&Cut>) -> Result<Timed> {
        self.time_from(constraints, net_load, cut, None)
    }

    /// Times every pin as `time_with` does, with only the listed start nodes
    /// (input ports and register clock pins) launching, where a list is given.
    pub fn time_from(
        &self,
        constraints: &Constraints,
        net_load: &[PerEdge<f64>],
        cut: Option<&Cut>,
        starts: Option<&[usize]>,
    ) -> Result<Timed> {
        let silent = |node: usize| starts.is_some_and(|starts| !starts.contains(&node));
        let order = self.order(cut.map(|cut| cut.node))?;
        let count = self.nodes.len();
        let mut constant: Vec<Option<bool>> = vec![None; count];
        let mut timing: Vec<PerEdge<Option<EdgeTiming>>> = vec![PerEdge::default(); count];
        let mut steps: Vec<PerEdge<Option<Step>>> = vec![PerEdge::default(); count];
        let mut load_ff: Vec<Option<PerEdge<f64>>> = vec![None; count];
        let mut slews: Vec<PerEdge<f64>> = vec![PerEdge::default(); count];
        if net_load.len() != self.nets.len() {
            bail!("{}: {} net loads for {} nets", self.origin, net_load.len(), self.nets.len());
        }
        let clock = single_clock(constraints)?;
        let mut phase: Vec<PerEdge<Option<Edge>>> = vec![PerEdge::default(); count];
        let mut drive: Vec<PerEdge<f64>> = vec![PerEdge::default(); count];

        for &node in &order {
            let current = &self.nodes[node];
            if let Some(cut) = cut
                && cut.node == node
            {
                timing[node] = PerEdge { rise: Some(cut.timing.rise), fall: Some(cut.timing.fall) };
                slews[node] = PerEdge { rise: cut.timing.rise.slew_ps, fall: cut.timing.fall.slew_ps };
                for edge in Edge::BOTH {
                    steps[node].set(edge, Some(Step { from: None, delay_ps: cut.timing.get(edge).arrival_ps }));
                }
                continue;
            }
            match &current.kind {
                Kind::InputPort if clock.is_some_and(|clock| clock.ports.contains(&current.name)) => {
                    // Give a clock source its ideal edges, with the port's transition
                    let clock = clock.expect("checked above");
                    for edge in Edge::BOTH {
                        let arrival = clock_edge_ps(clock, edge);
                        let slew = constraints.input_transition.get(&current.name).map_or(0.0, |pair| pair.get(edge));
                        timing[node].set(edge, Some(EdgeTiming { arrival_ps: arrival, slew_ps: slew }));
                        slews[node].set(edge, slew);
                        steps[node].set(edge, Some(Step { from: None, delay_ps: arrival }));
                        phase[node].set(edge, Some(edge));
                    }
                    if silent(node) {
                        timing[node] = PerEdge::default();
                        steps[node] = PerEdge::default();
                    }
                    load_ff[node] = current.net.map(|net| net_load[net]);
                }
                Kind::InputPort => {
                    let launch = input_launch_ps(constraints, clock, &current.name)?;
                    let load = current.net.map(|net| net_load[net]).unwrap_or_default();
                    let driven = match constraints.driving_cells.get(&current.name) {
                        Some(cell) => Some(self.driving(&current.name, cell, load)?),
                        None => None,
                    };
                    let mut value = PerEdge::default();
                    for edge in Edge::BOTH {
                        let arrival =
                            launch + constraints.input_delay.get(&current.name).map_or(0.0, |pair| pair.get(edge));
                        let slew = match driven {
                            Some((_, slew)) => slew.get(edge),
                            None => constraints.input_transition.get(&current.name).map_or(0.0, |pair| pair.get(edge)),
                        };
                        value.set(edge, Some(EdgeTiming { arrival_ps: arrival, slew_ps: slew }));
                        steps[node].set(edge, Some(Step { from: None, delay_ps: arrival }));
                    }
                    if let Some((delay, _)) = driven {
                        drive[node] = delay;
                    }
                    constant[node] = constraints.case_analysis.get(&current.name).copied();
                    timing[node] = if silent(node) { PerEdge::default() } else { value };
                    slews[node] = PerEdge {
                        rise: value.rise.map_or(0.0, |timing| timing.slew_ps),
                        fall: value.fall.map_or(0.0, |timing| timing.slew_ps),
                    };
                    load_ff[node] = current.net.map(|net| net_load[net]);
                }
                Kind::CellInput { instance } => {
                    let placed = &self.instances[*instance];
                    if let Some(&value) = placed.tied.get(&current.pin) {
                        constant[node] = Some(value);
                    } else if let Some(&value) = constraints.case_analysis.get(&current.name) {
                        // Hold a pin that set_case_analysis names: its slew stays, its arrival goes
                        self.copy_from_driver(node, &mut constant, &mut timing, &mut slews, &mut steps, &drive);
                        constant[node] = Some(value);
                        timing[node] = PerEdge::default();
                        steps[node] = PerEdge::default();
                    } else {
                        self.copy_from_driver(node, &mut constant, &mut timing, &mut slews, &mut steps, &drive);
                        if let Some(Driver::Node(driver)) = current.net.map(|net| self.nets[net].driver).flatten() {
                            phase[node] = phase[driver];
                        }
                    }

                    // Give a register's clock pin the ideal clock: its edge time, and no
                    // slew for its arcs and checks, while the slew it prints is the one
                    // that reaches it, as OpenSTA 3.1.0 prints it
                    if let (Some(clock), true) = (clock, placed.sequential && placed.cell.pins[&current.pin].clock) {
                        for edge in Edge::BOTH {
                            if let Some(source) = phase[node].get(edge) {
                                let arrival = clock_edge_ps(clock, source);
                                let printed = slews[node].get(edge);
                                let launched = (!silent(node)).then_some(EdgeTiming { arrival_ps: arrival, slew_ps: printed });
                                timing[node].set(edge, launched);
                                steps[node].set(edge, launched.map(|_| Step { from: None, delay_ps: arrival }));
                                slews[node].set(edge, 0.0);
                            }
                        }
                    }
                }
                Kind::OutputPort => self.copy_from_driver(node, &mut constant, &mut timing, &mut slews, &mut steps, &drive),
                Kind::CellOutput { instance } => {
                    let placed = &self.instances[*instance];
                    let load = current.net.map(|net| net_load[net]).unwrap_or_default();
                    load_ff[node] = Some(load);
                    slews[node] = self.output_slew(placed, node, load, &slews)?;
                    let (value, step, fixed) = if placed.sequential {
                        self.time_register_output(placed, node, load, &timing, &slews)?
                    } else {
                        phase[node] = self.output_phase(placed, node, &phase);
                        self.time_output(placed, node, load, &constant, &timing, &slews)?
                    };
                    constant[node] = fixed;
                    timing[node] = value;
                    steps[node] = step;
                }
            }
        }

        // Take required times back from the checks
        let (mut required, checks) = match clock {
            Some(clock) => self.required(constraints, clock, &order, net_load, &constant, &slews, &drive)?,
            None => (vec![PerEdge::default(); count], vec![PerEdge::default(); count]),
        };

        // OpenSTA 3.1.0 reports a required time of 0 at a port that
        // set_case_analysis holds, clock or not; give the same
        for (node, current) in self.nodes.iter().enumerate() {
            if current.kind == Kind::InputPort && constraints.case_analysis.contains_key(&current.name) {
                required[node] = PerEdge { rise: Some(0.0), fall: Some(0.0) };
            }
        }

        let pins = order
            .iter()
            .map(|&node| PinTiming {
                name: self.nodes[node].name.clone(),
                rise: timing[node].rise,
                fall: timing[node].fall,
                load_ff: load_ff[node],
                required_ps: required[node],
            })
            .collect();
        let mut position = vec![0; count];
        for (index, &node) in order.iter().enumerate() {
            position[node] = index;
        }
        Ok(Timed {
            timing: Timing { pins },
            position,
            names: self.nodes.iter().map(|node| node.name.clone()).collect(),
            order,
            steps,
            cells: self.nodes.iter().map(|node| self.cell_label(node)).collect(),
            outputs: self.nodes.iter().map(|node| node.kind == Kind::OutputPort).collect(),
            arrivals: timing,
            slews,
            constants: constant,
            required,
            checks,
            clock: clock.cloned(),
            starts: self
                .nodes
                .iter()
                .map(|node| match &node.kind {
                    Kind::CellInput { instance } => {
                        let placed = &self.instances[*instance];
                        placed.sequential && placed.cell.pins[&node.pin].clock
                    }
                    Kind::InputPort => true,
                    _ => false,
                })
                .collect(),
            instances: self.nodes.iter().map(|node| self.instance_name(node)).collect(),
        })
    }

    /// Instance name of an instance pin; None for a port.
    fn instance_name(&self, node: &Node) -> Option<String> {
        match &node.kind {
            Kind::CellInput { instance } | Kind::CellOutput { instance } => Some(self.instances[*instance].name.clone()),
            _ => None,
        }
    }

    /// Setup required times of every node and edge, taken back in reverse
    /// topological order from the endpoints: output ports with
    /// set_output_delay and register data pins with setup checks, both
    /// captured by the clock's next rising edge. Returns the required times and
    /// what constrains each endpoint edge.
    #[allow(clippy::too_many_arguments)]
    fn required(
        &self,
        constraints: &Constraints,
        clock: &Clock,
        order: &[usize],
        net_load: &[PerEdge<f64>],
        constant: &[Option<bool>],
        slews: &[PerEdge<f64>],
        drive: &[PerEdge<f64>],
    ) -> Result<(Vec<PerEdge<Option<f64>>>, Vec<PerEdge<Option<Check>>>)> {
        let origin = &self.origin;
        let count = self.nodes.len();
        let capture_ps = clock_edge_ps(clock, Edge::Rise) + clock.period_ps;
        let mut required: Vec<PerEdge<Option<f64>>> = vec![PerEdge::default(); count];
        let mut checks: Vec<PerEdge<Option<Check>>> = vec![PerEdge::default(); count];
        let earlier = |slot: &mut PerEdge<Option<f64>>, edge: Edge, value: f64| {
            if slot.get(edge).is_none_or(|kept| value < kept) {
                slot.set(edge, Some(value));
            }
        };

        for &node in order.iter().rev() {
            let current = &self.nodes[node];
            match &current.kind {
                Kind::OutputPort => {
                    // Take the largest external delay per edge
                    let Some(delays) = constraints.output_delays.get(&current.name) else { continue };
                    for delay in delays {
                        if delay.clock != clock.name {
                            bail!("set_output_delay of {} (SDC line {}) names clock {}, which is not created", current.name, delay.line, delay.clock);
                        }
                        if delay.clock_fall {
                            bail!(
                                "set_output_delay of {} (SDC line {}): -clock_fall is not timed; the calculator captures on the clock's rising edge",
                                current.name,
                                delay.line
                            );
                        }
                        for edge in Edge::BOTH {
                            let Some(value) = delay.max_ps.get(edge) else { continue };
                            if checks[node].get(edge).is_none_or(|kept: Check| value > kept.margin_ps) {
                                checks[node].set(edge, Some(Check { capture_ps, margin_ps: value, kind: CheckKind::OutputDelay }));
                            }
                        }
                    }
                    for edge in Edge::BOTH {
                        if let Some(check) = checks[node].get(edge) {
                            required[node].set(edge, Some(check.capture_ps - check.margin_ps));
                        }
                    }
                }
                Kind::CellInput { instance } => {
                    let placed = &self.instances[*instance];
                    if placed.sequential {
                        // Take the largest setup time per data edge
                        let pin = &placed.cell.pins[&current.pin];
                        for check in &pin.checks {
                            if check.clock_edge() != Edge::Rise {
                                bail!(
                                    "{origin}:{}: register {} ({}) has a {} check on {}, which the calculator does not time",
                                    placed.line,
                                    placed.name,
                                    placed.cell.name,
                                    check.timing_type,
                                    current.pin
                                );
                            }
                            let Some(&clock_pin) = placed.inputs.iter().find(|&&input| self.nodes[input].pin == check.related_pin) else {
                                continue;
                            };
                            for edge in Edge::BOTH {
                                let table = match edge {
                                    Edge::Rise => &check.rise_constraint,
                                    Edge::Fall => &check.fall_constraint,
                                };
                                let Some(table) = table else { continue };
                                let setup = table.lookup_check(slews[node].get(edge), slews[clock_pin].get(Edge::Rise));
                                if checks[node].get(edge).is_none_or(|kept: Check| setup > kept.margin_ps) {
                                    checks[node].set(edge, Some(Check { capture_ps, margin_ps: setup, kind: CheckKind::Setup }));
                                }
                            }
                        }
                        for edge in Edge::BOTH {
                            if let Some(check) = checks[node].get(edge) {
                                required[node].set(edge, Some(check.capture_ps - check.margin_ps));
                            }
                        }

                        // Take a clock arc's delay off its output's required time, as OpenSTA does
                        for &output in &placed.outputs {
                            let arcs: Vec<&TimingArc> = placed.cell.pins[&self.nodes[output].pin]
                                .arcs_from(&current.pin)
                                .filter(|arc| is_clock_arc(arc))
                                .collect();
                            self.take_back(node, output, &arcs, net_load, slews, &mut required)?;
                        }
                        continue;
                    }

                    // Take each arc's delay off its output's required time
                    for &output in &placed.outputs {
                        let pin_name = &self.nodes[output].pin;
                        let state = self.instance_state(placed, pin_name, constant)?;
                        let arcs = self.arcs_carrying(placed, pin_name, node, &state, constant)?;
                        self.take_back(node, output, &arcs, net_load, slews, &mut required)?;
                    }
                }
                Kind::CellOutput { .. } | Kind::InputPort => {
                    // Take each arc's delay off a sibling output's required time
                    if let Kind::CellOutput { instance } = &current.kind {
                        let placed = &self.instances[*instance];
                        for output in self.sibling_outputs(*instance, node) {
                            let pin_name = &self.nodes[output].pin;
                            let state = self.instance_state(placed, pin_name, constant)?;
                            let arcs = self.arcs_carrying(placed, pin_name, node, &state, constant)?;
                            self.take_back(node, output, &arcs, net_load, slews, &mut required)?;
                        }
                    }

                    // Take the earliest of the net's receivers
                    let Some(net) = current.net else { continue };
                    if self.nets[net].driver != Some(Driver::Node(node)) {
                        continue;
                    }
                    for &receiver in &self.nets[net].receivers {
                        for edge in Edge::BOTH {
                            if let Some(value) = required[receiver].get(edge) {
                                earlier(&mut required[node], edge, value - drive[node].get(edge));
                            }
                        }
                    }
                }
            }
        }
        Ok((required, checks))
    }

    /// Takes each arc's delay, at the source's slew and the output's load, off
    /// the output's required time, keeping the earliest at the source. A clock
    /// arc counts from its clock edge only.
    fn take_back(
        &self,
        source: usize,
        output: usize,
        arcs: &[&TimingArc],
        net_load: &[PerEdge<f64>],
        slews: &[PerEdge<f64>],
        required: &mut [PerEdge<Option<f64>>],
    ) -> Result<()> {
        let load = self.nodes[output].net.map(|net| net_load[net]).unwrap_or_default();
        for arc in arcs {
            for input_edge in launching_edges(arc) {
                for output_edge in arc_output_edges(arc, input_edge) {
                    let Some(later) = required[output].get(output_edge) else { continue };
                    let delay = table(arc, output_edge, true)?.lookup(slews[source].get(input_edge), load.get(output_edge));
                    let value = later - delay;
                    if required[source].get(input_edge).is_none_or(|kept| value < kept) {
                        required[source].set(input_edge, Some(value));
                    }
                }
            }
        }
        Ok(())
    }

    /// The single loop of a ring, opened at the loop input of the first stage
    /// in netlist order; None when the netlist has no loop, and an error when
    /// it has more than one.
    pub fn ring_loop(&self) -> Result<Option<RingLoop>> {
        let cycle = match self.order_or_loop(None)? {
            Ok(_) => return Ok(None),
            Err(cycle) => cycle,
        };

        // Pair each loop input with its instance's output
        let mut stages = Vec::new();
        for (position, &node) in cycle.iter().enumerate() {
            if let Kind::CellInput { instance } = self.nodes[node].kind {
                let output = cycle[(position + 1) % cycle.len()];
                if self.nodes[output].kind != (Kind::CellOutput { instance }) {
                    bail!("{}: the loop through {} leaves its instance by no output", self.origin, self.nodes[node].name);
                }
                stages.push(RingStage { instance, input: node, output });
            }
        }
        let first = (0..stages.len()).min_by_key(|&index| stages[index].instance).expect("a loop holds a stage");
        stages.rotate_left(first);
        let cut = stages[0].input;
        if let Err(cycle) = self.order_or_loop(Some(cut))? {
            let names: Vec<&str> = cycle.iter().map(|&node| self.nodes[node].name.as_str()).collect();
            bail!("{}: a second loop, through {}; a ring has one", self.origin, names.join(" -> "));
        }
        Ok(Some(RingLoop { cut, stages }))
    }

    /// Name of a node.
    pub fn node_name(&self, node: usize) -> &str {
        &self.nodes[node].name
    }

    /// Instance name and cell of a stage.
    pub fn stage_label(&self, stage: &RingStage) -> (String, String) {
        let placed = &self.instances[stage.instance];
        (placed.name.clone(), placed.cell.name.clone())
    }

    /// Whether a stage inverts its loop input under the constants of a timed run.
    pub fn stage_inverts(&self, stage: &RingStage, timed: &Timed) -> Result<bool> {
        let placed = &self.instances[stage.instance];
        let output_pin = &self.nodes[stage.output].pin;
        let loop_pin = self.nodes[stage.input].pin.clone();
        let function = placed.cell.pins[output_pin]
            .function
            .as_ref()
            .ok_or_else(|| anyhow!("{}: cell {} pin {output_pin} has no function", self.origin, placed.cell.name))?;
        let expression = Expression::parse(function)?;
        let mut values = BTreeMap::new();
        for &input in &placed.inputs {
            if input == stage.input {
                continue;
            }
            let pin = self.nodes[input].pin.clone();
            match timed.constants[input] {
                Some(value) => {
                    values.insert(pin, value);
                }
                None => bail!(
                    "{}: ring stage {} has the free input {pin}; a ring stage's side inputs must be constant",
                    self.origin,
                    placed.name
                ),
            }
        }
        values.insert(loop_pin.clone(), false);
        let low = expression.evaluate(&values)?;
        values.insert(loop_pin, true);
        let high = expression.evaluate(&values)?;
        if low == high {
            bail!("{}: ring stage {} holds its output at {} whatever its loop input", self.origin, placed.name, u8::from(low));
        }
        Ok(low)
    }

    /// Net loads under the miller model from one timed run: each receiver adds
    /// C_gate plus the share of C_miller that its own output has swung when the
    /// driver crosses its end threshold. A receiver's output timing is its own
    /// arc's at the driver's slew and the load its output drove in the run.
    pub fn miller_loads(
        &self,
        constraints: &Constraints,
        timed: &Timed,
        net_load: &[PerEdge<f64>],
        caps: &MillerCaps,
        thresholds: &Thresholds,
    ) -> Result<Vec<PerEdge<f64>>> {
        let mut loads = vec![PerEdge::default(); self.nets.len()];
        for (index, net) in self.nets.iter().enumerate() {
            let driver = match net.driver {
                Some(Driver::Node(driver)) => Some(driver),
                _ => None,
            };
            for edge in Edge::BOTH {
                let mut total = 0.0;
                for &receiver in &net.receivers {
                    let node = &self.nodes[receiver];
                    let instance = match &node.kind {
                        Kind::CellInput { instance } => *instance,
                        Kind::OutputPort => {
                            total += constraints.load.get(&node.name).copied().unwrap_or(0.0);
                            continue;
                        }
                        _ => continue,
                    };
                    let placed = &self.instances[instance];
                    let (gate, miller) =
                        caps.split(placed.cell, &node.pin, edge).with_context(|| format!("load of {}", node.name))?;
                    let share = match driver {
                        Some(driver) => self.receiver_share(placed, receiver, edge, timed.slew(driver, edge), timed, net_load, thresholds)?,
                        None => 1.0,
                    };
                    total += gate + share * miller;
                }
                loads[index].set(edge, total);
            }
        }
        Ok(loads)
    }

    /// The largest share of its swing that a receiver's output has made when
    /// its driver crosses the end threshold of an edge; 0 when no arc carries it.
    #[allow(clippy::too_many_arguments)]
    pub(crate) fn receiver_share(
        &self,
        placed: &Placed,
        receiver: usize,
        edge: Edge,
        driver_slew: f64,
        timed: &Timed,
        net_load: &[PerEdge<f64>],
        thresholds: &Thresholds,
    ) -> Result<f64> {
        let mut share: f64 = 0.0;
        for &output in &placed.outputs {
            let pin_name = &self.nodes[output].pin;
            let state = self.instance_state(placed, pin_name, &timed.constants)?;
            if let Some(expression) = &state.function
                && Self::settled(placed, pin_name, expression, &state)?.is_some()
            {
                continue;
            }
            let load = self.nodes[output].net.map(|net| net_load[net]).unwrap_or_default();
            for arc in self.arcs_carrying(placed, pin_name, receiver, &state, &timed.constants)? {
                for output_edge in arc_output_edges(arc, edge) {
                    let delay = table(arc, output_edge, true)?.lookup(driver_slew, load.get(output_edge));
                    let slew = table(arc, output_edge, false)?.lookup(driver_slew, load.get(output_edge));
                    share = share.max(thresholds.swung_share(driver_slew, edge, delay, slew, output_edge));
                }
            }
        }
        Ok(share)
    }

    /// Cell name of an instance pin, "in" or "out" for a port.
    fn cell_label(&self, node: &Node) -> String {
        match &node.kind {
            Kind::InputPort => "in".to_string(),
            Kind::OutputPort => "out".to_string(),
            Kind::CellInput { instance } | Kind::CellOutput { instance } => self.instances[*instance].cell.name.clone(),
        }
    }

    /// A receiver takes its driver's arrival, slew and constant: wires have no delay.
    /// A receiver takes its driver's arrival, slew and constant, plus the delay
    /// of a driving cell on an input port; a constant driver passes no arrival.
    fn copy_from_driver(
        &self,
        node: usize,
        constant: &mut [Option<bool>],
        timing: &mut [PerEdge<Option<EdgeTiming>>],
        slews: &mut [PerEdge<f64>],
        steps: &mut [PerEdge<Option<Step>>],
        drive: &[PerEdge<f64>],
    ) {
        let Some(net) = self.nodes[node].net else { return };
        match self.nets[net].driver {
            Some(Driver::Constant(value)) => constant[node] = Some(value),
            Some(Driver::Node(driver)) => {
                constant[node] = constant[driver];
                slews[node] = slews[driver];
                if constant[driver].is_some() {
                    return;
                }
                for edge in Edge::BOTH {
                    let Some(incoming) = timing[driver].get(edge) else { continue };
                    let delay = drive[driver].get(edge);
                    timing[node].set(edge, Some(EdgeTiming { arrival_ps: incoming.arrival_ps + delay, slew_ps: incoming.slew_ps }));
                    steps[node].set(edge, Some(Step { from: Some((driver, edge)), delay_ps: delay }));
                }
            }
            None => {}
        }
    }

    /// Delay and slew per edge that a set_driving_cell gives an input port:
    /// the largest over the cell's arcs into its output pin (from `-from_pin`
    /// alone where given), at the given input transition and the port's load.
    fn driving(&self, port: &str, cell: &DrivingCell, load: PerEdge<f64>) -> Result<(PerEdge<f64>, PerEdge<f64>)> {
        let context = format!("set_driving_cell of {port} (SDC line {})", cell.line);
        let (_, found) = find_cell(self.libraries, &cell.cell)?.with_context(|| format!("{context}: no library holds cell {}", cell.cell))?;
        let outputs: Vec<&str> =
            found.pins.values().filter(|pin| pin.direction == Direction::Output).map(|pin| pin.name.as_str()).collect();
        let output = match (&cell.pin, outputs.as_slice()) {
            (Some(pin), _) if outputs.contains(&pin.as_str()) => pin.as_str(),
            (Some(pin), _) => bail!("{context}: {pin} is not an output of cell {}", cell.cell),
            (None, [one]) => one,
            (None, _) => bail!("{context}: cell {} has {} outputs; name one with -pin", cell.cell, outputs.len()),
        };
        let mut delay: PerEdge<Option<f64>> = PerEdge::default();
        let mut slew: PerEdge<Option<f64>> = PerEdge::default();
        for arc in &found.pins[output].arcs {
            if cell.from_pin.as_ref().is_some_and(|from| *from != arc.related_pin) || arc.timing_type != "combinational" {
                continue;
            }
            for input_edge in Edge::BOTH {
                for edge in output_edges(arc.sense, input_edge) {
                    let at = |table: &Table| table.lookup(cell.transition_ps.get(input_edge), load.get(edge));
                    // Take the delay the load adds over no load, as OpenSTA 3.1.0 does
                    let delay_table = table(arc, edge, true).with_context(|| context.clone())?;
                    let found_delay = at(delay_table) - delay_table.lookup(cell.transition_ps.get(input_edge), 0.0);
                    let found_slew = at(table(arc, edge, false).with_context(|| context.clone())?);
                    if delay.get(edge).is_none_or(|kept| found_delay > kept) {
                        delay.set(edge, Some(found_delay));
                    }
                    if slew.get(edge).is_none_or(|kept| found_slew > kept) {
                        slew.set(edge, Some(found_slew));
                    }
                }
            }
        }
        let (Some(rise), Some(fall), Some(rise_slew), Some(fall_slew)) = (delay.rise, delay.fall, slew.rise, slew.fall) else {
            bail!("{context}: cell {} has no combinational arc into {output} for both edges", cell.cell);
        };
        Ok((PerEdge { rise, fall }, PerEdge { rise: rise_slew, fall: fall_slew }))
    }

    /// Slew of an instance output per edge: the largest over every arc into it
    /// and every input edge, whatever the constants and `when` conditions say.
    ///
    /// OpenSTA 3.1.0's delay calculation works that way: a pin held constant
    /// by the gates before it still passes its slew on, and a false `when` arc
    /// still sets the slew (design review finding 11). Only arrivals follow
    /// the constants. A pin tied to 1'b0 or 1'b1 has no driver, and its arcs
    /// set no slew.
    fn output_slew(&self, placed: &Placed, node: usize, load: PerEdge<f64>, slews: &[PerEdge<f64>]) -> Result<PerEdge<f64>> {
        let origin = &self.origin;
        let pin_name = &self.nodes[node].pin;
        let pin = &placed.cell.pins[pin_name];
        let mut slew: PerEdge<f64> = PerEdge::default();
        let sources = self.sources(placed, node);
        for arc in &pin.arcs {
            let Some(&input) = sources.iter().find(|&&input| self.nodes[input].pin == arc.related_pin) else {
                continue;
            };
            if self.tied(placed, input) {
                continue;
            }
            for input_edge in launching_edges(arc) {
                for output_edge in arc_output_edges(arc, input_edge) {
                    let transition = table(arc, output_edge, false).with_context(|| {
                        format!("{origin}:{}: cell {} arc {} to {pin_name}", placed.line, placed.cell.name, arc.related_pin)
                    })?;
                    let value = transition.lookup(slews[input].get(input_edge), load.get(output_edge));
                    if value > slew.get(output_edge) {
                        slew.set(output_edge, value);
                    }
                }
            }
        }
        Ok(slew)
    }

    /// True for an input tied to 1'b0 or 1'b1, directly or through its net.
    fn tied(&self, placed: &Placed, input: usize) -> bool {
        let node = &self.nodes[input];
        placed.tied.contains_key(&node.pin)
            || node.net.is_some_and(|net| matches!(self.nets[net].driver, Some(Driver::Constant(_))))
    }

    /// Constant inputs of an instance, its free inputs, and an output pin's function.
    fn instance_state<'p>(&self, placed: &'p Placed, pin_name: &str, constant: &[Option<bool>]) -> Result<InstanceState<'p>> {
        let origin = &self.origin;
        let mut known: BTreeMap<String, bool> = BTreeMap::new();
        let mut free = Vec::new();
        let all_free = placed.inputs.iter().all(|&input| constant[input].is_none());
        for &input in placed.inputs.iter().filter(|_| !all_free) {
            let name = &self.nodes[input].pin;
            match constant[input] {
                Some(value) => {
                    known.insert(name.clone(), value);
                }
                None => free.push(name.clone()),
            }
        }
        let function = match (&placed.cell.pins[pin_name].function, placed.parsed.functions.get(pin_name)) {
            (Some(_), Some(Ok(expression))) => Some(expression),
            (Some(function), Some(Err(error))) => bail!(
                "{origin}:{}: function of {}/{pin_name} ({}): {error} in {function}",
                placed.line,
                placed.name,
                placed.cell.name
            ),
            _ => None,
        };
        Ok(InstanceState { known, free, function, all_free })
    }

    /// An output's function settled under the constants, from the cell's
    /// answer where no input is constant.
    fn settled(placed: &Placed, pin_name: &str, expression: &Expression, state: &InstanceState) -> Result<Option<bool>> {
        match placed.parsed.settled.get(pin_name) {
            Some(value) if state.all_free => Ok(*value),
            _ => settle(expression, &state.known, &state.free),
        }
    }

    /// The arcs from one input to an output that carry an arrival under the
    /// constants: none from a constant input or one that the constants leave
    /// with no say; else the true conditional arcs alone where there is one,
    /// or every arc whose `when` is not false.
    fn arcs_carrying<'c>(
        &self,
        placed: &Placed<'c>,
        pin_name: &str,
        input: usize,
        state: &InstanceState,
        constant: &[Option<bool>],
    ) -> Result<Vec<&'c TimingArc>> {
        let origin = &self.origin;
        let related = self.nodes[input].pin.as_str();
        if constant[input].is_some() {
            return Ok(Vec::new());
        }
        // An arc from another output stands apart from the function
        let from_output = matches!(self.nodes[input].kind, Kind::CellOutput { .. });
        if let Some(expression) = &state.function
            && !from_output
            && !match placed.parsed.depends.get(&(pin_name.to_string(), related.to_string())) {
                Some(depends) if state.all_free => *depends,
                _ => depends_on(expression, &state.known, &state.free, related)?,
            }
        {
            return Ok(Vec::new());
        }
        let mut arcs = Vec::new();
        for arc in placed.cell.pins[pin_name].arcs.iter().filter(|arc| arc.related_pin == related) {
            if !is_combinational(arc) {
                bail!(
                    "{origin}:{}: cell {} pin {pin_name} has a {} arc from {related}, which the calculator does not time",
                    placed.line,
                    placed.cell.name,
                    arc.timing_type
                );
            }
            let when = match (&arc.when, placed.parsed.whens.get(&(arc as *const TimingArc as usize))) {
                (Some(_), Some(Ok(expression))) => match placed.parsed.whens_settled.get(&(arc as *const TimingArc as usize)) {
                    Some(value) if state.all_free => *value,
                    _ => settle(expression, &state.known, &state.free)?,
                },
                (Some(when), Some(Err(error))) => {
                    bail!("{origin}:{}: when of an arc of cell {} ({when}): {error}", placed.line, placed.cell.name)
                }
                _ => None,
            };
            arcs.push((arc, when));
        }
        let any_true = arcs.iter().any(|(_, when)| *when == Some(true));
        Ok(arcs
            .into_iter()
            .filter(|(_, when)| if any_true { *when == Some(true) } else { *when != Some(false) })
            .map(|(arc, _)| arc)
            .collect())
    }

    /// Which clock edge reaches each edge of a combinational output, through
    /// the arcs from inputs on the clock network.
    fn output_phase(&self, placed: &Placed, node: usize, phase: &[PerEdge<Option<Edge>>]) -> PerEdge<Option<Edge>> {
        let pin = &placed.cell.pins[&self.nodes[node].pin];
        let mut found: PerEdge<Option<Edge>> = PerEdge::default();
        for &input in &placed.inputs {
            for arc in pin.arcs_from(&self.nodes[input].pin) {
                for input_edge in Edge::BOTH {
                    let Some(source) = phase[input].get(input_edge) else { continue };
                    for output_edge in arc_output_edges(arc, input_edge) {
                        if found.get(output_edge).is_none() {
                            found.set(output_edge, Some(source));
                        }
                    }
                }
            }
        }
        found
    }

    /// Arrival and slew of a register output: each clock arc's launching clock
    /// edge plus the arc's delay at the clock pin's slew and the output's load.
    /// Constants do not pass a register.
    fn time_register_output(
        &self,
        placed: &Placed,
        node: usize,
        load: PerEdge<f64>,
        timing: &[PerEdge<Option<EdgeTiming>>],
        slews: &[PerEdge<f64>],
    ) -> Result<(PerEdge<Option<EdgeTiming>>, PerEdge<Option<Step>>, Option<bool>)> {
        let origin = &self.origin;
        let pin_name = &self.nodes[node].pin;
        let mut best: PerEdge<Option<(f64, Step)>> = PerEdge::default();
        for arc in &placed.cell.pins[pin_name].arcs {
            let Some(&input) = placed.inputs.iter().find(|&&input| self.nodes[input].pin == arc.related_pin) else {
                continue;
            };
            if !is_clock_arc(arc) {
                bail!(
                    "{origin}:{}: register {} ({}) has a {} arc from {} to {pin_name}, which the calculator does not time",
                    placed.line,
                    placed.name,
                    placed.cell.name,
                    arc.timing_type,
                    arc.related_pin
                );
            }
            for input_edge in launching_edges(arc) {
                let Some(incoming) = timing[input].get(input_edge) else { continue };
                for output_edge in arc_output_edges(arc, input_edge) {
                    let delay = table(arc, output_edge, true)
                        .with_context(|| format!("{origin}:{}: cell {} arc {} to {pin_name}", placed.line, placed.cell.name, arc.related_pin))?
                        .lookup(slews[input].get(input_edge), load.get(output_edge));
                    let arrival = incoming.arrival_ps + delay;
                    if best.get(output_edge).as_ref().is_none_or(|(kept, _)| arrival > *kept) {
                        best.set(output_edge, Some((arrival, Step { from: Some((input, input_edge)), delay_ps: delay })));
                    }
                }
            }
        }
        let mut value: PerEdge<Option<EdgeTiming>> = PerEdge::default();
        let mut steps: PerEdge<Option<Step>> = PerEdge::default();
        for edge in Edge::BOTH {
            if let Some((arrival, step)) = best.get(edge) {
                value.set(edge, Some(EdgeTiming { arrival_ps: arrival, slew_ps: slews[node].get(edge) }));
                steps.set(edge, Some(step));
            }
        }
        Ok((value, steps, None))
    }

    /// The arcs that carry an arrival from one pin of an instance (an input or
    /// another output) to one of its outputs for one output edge under a run's
    /// constants, each with its delay at the run's slew on the source pin and
    /// the given load, in the cell's order.
    pub(crate) fn stage_arcs(
        &self,
        timed: &Timed,
        from: usize,
        from_edge: Edge,
        to: usize,
        to_edge: Edge,
        load: PerEdge<f64>,
    ) -> Result<Vec<(&'a TimingArc, f64)>> {
        let origin = &self.origin;
        let Kind::CellOutput { instance } = self.nodes[to].kind else {
            bail!("{origin}: {} is not a cell output", self.nodes[to].name);
        };
        let placed = &self.instances[instance];
        let pin_name = &self.nodes[to].pin;
        let state = self.instance_state(placed, pin_name, &timed.constants)?;
        let mut found = Vec::new();
        for arc in self.arcs_carrying(placed, pin_name, from, &state, &timed.constants)? {
            if !arc_output_edges(arc, from_edge).contains(&to_edge) {
                continue;
            }
            let delay = table(arc, to_edge, true)
                .with_context(|| format!("{origin}:{}: cell {} arc {} to {pin_name}", placed.line, placed.cell.name, arc.related_pin))?
                .lookup(timed.slew(from, from_edge), load.get(to_edge));
            found.push((arc, delay));
        }
        Ok(found)
    }

    /// Arrival, slew and constant value of one instance output.
    fn time_output(
        &self,
        placed: &Placed,
        node: usize,
        load: PerEdge<f64>,
        constant: &[Option<bool>],
        timing: &[PerEdge<Option<EdgeTiming>>],
        slews: &[PerEdge<f64>],
    ) -> Result<(PerEdge<Option<EdgeTiming>>, PerEdge<Option<Step>>, Option<bool>)> {
        let origin = &self.origin;
        let pin_name = &self.nodes[node].pin;
        let state = self.instance_state(placed, pin_name, constant)?;

        // Fold the function over the constants
        if let Some(expression) = &state.function
            && let Some(value) = Self::settled(placed, pin_name, expression, &state)?
        {
            return Ok((PerEdge::default(), PerEdge::default(), Some(value)));
        }

        // Refuse an arc from a pin the cell lacks. An arc from another output
        // (HAxp5's CON to SN) is timed: OpenSTA 3.1.0 warns of it (Warning 1212)
        // and keeps it
        for arc in &placed.cell.pins[pin_name].arcs {
            if !placed.cell.pins.contains_key(&arc.related_pin) {
                bail!(
                    "{origin}:{}: cell {} has an arc from {}, which is not one of its pins",
                    placed.line,
                    placed.cell.name,
                    arc.related_pin
                );
            }
        }

        let mut value: PerEdge<Option<EdgeTiming>> = PerEdge::default();
        let mut best_arrival: PerEdge<Option<(f64, Step)>> = PerEdge::default();
        for input in self.sources(placed, node) {
            for arc in self.arcs_carrying(placed, pin_name, input, &state, constant)? {
                for input_edge in Edge::BOTH {
                    let Some(incoming) = timing[input].get(input_edge) else { continue };
                    for output_edge in arc_output_edges(arc, input_edge) {
                        let delay_table = table(arc, output_edge, true).with_context(|| {
                            format!("{origin}:{}: cell {} arc {} to {pin_name}", placed.line, placed.cell.name, arc.related_pin)
                        })?;
                        let delay = delay_table.lookup(slews[input].get(input_edge), load.get(output_edge));
                        let arrival = incoming.arrival_ps + delay;
                        if best_arrival.get(output_edge).as_ref().is_none_or(|(best, _)| arrival > *best) {
                            best_arrival.set(output_edge, Some((arrival, Step { from: Some((input, input_edge)), delay_ps: delay })));
                        }
                    }
                }
            }
        }

        let mut steps: PerEdge<Option<Step>> = PerEdge::default();
        for edge in Edge::BOTH {
            if let Some((arrival, step)) = best_arrival.get(edge) {
                value.set(edge, Some(EdgeTiming { arrival_ps: arrival, slew_ps: slews[node].get(edge) }));
                steps.set(edge, Some(step));
            }
        }
        Ok((value, steps, None))
    }
}

/// The value of an expression over constants when every free input gives the
/// same result, else None.
fn settle(expression: &Expression, known: &BTreeMap<String, bool>, free: &[String]) -> Result<Option<bool>> {
    let used: Vec<String> = expression.variables().into_iter().filter(|name| free.contains(name)).collect();
    let mut result = None;
    for assignment in assignments(&used) {
        let mut values = known.clone();
        values.extend(assignment);
        let value = expression.evaluate(&values)?;
        match result {
            None => result = Some(value),
            Some(previous) if previous != value => return Ok(None),
            Some(_) => {}
        }
    }
    Ok(result)
}

/// True when some assignment of the other free inputs makes the output follow `pin`.
fn depends_on(expression: &Expression, known: &BTreeMap<String, bool>, free: &[String], pin: &str) -> Result<bool> {
    let others: Vec<String> = expression.variables().into_iter().filter(|name| name != pin && free.contains(name)).collect();
    for assignment in assignments(&others) {
        let mut values = known.clone();
        values.extend(assignment);
        values.insert(pin.to_string(), false);
        let low = expression.evaluate(&values)?;
        values.insert(pin.to_string(), true);
        if expression.evaluate(&values)? != low {
            return Ok(true);
        }
    }
    Ok(false)
}

/// Output edges that an input edge makes through an arc: its sense's, less
/// the edge that a `combinational_rise` or `combinational_fall` group leaves out.
fn arc_output_edges(arc: &TimingArc, input: Edge) -> Vec<Edge> {
    let edges = output_edges(arc.sense, input);
    match arc.timing_type.as_str() {
        "combinational_rise" => edges.into_iter().filter(|edge| *edge == Edge::Rise).collect(),
        "combinational_fall" => edges.into_iter().filter(|edge| *edge == Edge::Fall).collect(),
        _ => edges,
    }
}

/// True for an arc the calculator times between two pins of a combinational cell.
fn is_combinational(arc: &TimingArc) -> bool {
    matches!(arc.timing_type.as_str(), "combinational" | "combinational_rise" | "combinational_fall")
}

/// The input edges that launch through an arc: the clock edge of a clock arc, else both.
fn launching_edges(arc: &TimingArc) -> Vec<Edge> {
    match arc.timing_type.as_str() {
        "rising_edge" => vec![Edge::Rise],
        "falling_edge" => vec![Edge::Fall],
        _ => Edge::BOTH.to_vec(),
    }
}

/// The run's clock; the calculator times one ideal clock, launching and
/// capturing on its rising edge.
fn single_clock(constraints: &Constraints) -> Result<Option<&Clock>> {
    match constraints.clocks.as_slice() {
        [] => Ok(None),
        [clock] => Ok(Some(clock)),
        [_, second, ..] => bail!(
            "clock {} (SDC line {}): the calculator times one clock, and {} is the first",
            second.name,
            second.line,
            constraints.clocks[0].name
        ),
    }
}

/// Time of a clock's rising or falling edge in its first period, in ps.
fn clock_edge_ps(clock: &Clock, edge: Edge) -> f64 {
    match edge {
        Edge::Rise => clock.waveform_ps.0,
        Edge::Fall => clock.waveform_ps.1,
    }
}

/// The clock edge an input port's delays count from: the clock's rising edge
/// where set_input_delay names the clock, else 0.
fn input_launch_ps(constraints: &Constraints, clock: Option<&Clock>, port: &str) -> Result<f64> {
    let Some(delays) = constraints.input_delays.get(port) else { return Ok(0.0) };
    let mut launch = None;
    for delay in delays {
        let Some(clock) = clock.filter(|clock| clock.name == delay.clock) else {
            bail!("set_input_delay of {port} (SDC line {}) names clock {}, which is not created", delay.line, delay.clock);
        };
        if delay.clock_fall {
            bail!(
                "set_input_delay of {port} (SDC line {}): -clock_fall is not timed; the calculator launches on the clock's rising edge",
                delay.line
            );
        }
        launch = Some(clock_edge_ps(clock, Edge::Rise));
    }
    Ok(launch.unwrap_or(0.0))
}

/// Output edges that an input edge makes through an arc of this sense.
fn output_edges(sense: TimingSense, input: Edge) -> Vec<Edge> {
    match sense {
        TimingSense::PositiveUnate => vec![input],
        TimingSense::NegativeUnate => vec![input.opposite()],
        TimingSense::NonUnate => vec![Edge::Rise, Edge::Fall],
    }
}

/// The delay or slew table of an arc for an output edge.
fn table(arc: &TimingArc, edge: Edge, delay: bool) -> Result<&Table> {
    let (found, name) = match (edge, delay) {
        (Edge::Rise, true) => (&arc.cell_rise, "cell_rise"),
        (Edge::Fall, true) => (&arc.cell_fall, "cell_fall"),
        (Edge::Rise, false) => (&arc.rise_transition, "rise_transition"),
        (Edge::Fall, false) => (&arc.fall_transition, "fall_transition"),
    };
    found.as_ref().ok_or_else(|| anyhow!("the arc at line {} has no {name} table", arc.line))
}

/// What sets an endpoint's required time.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum CheckKind {
    /// set_output_delay at an output port.
    OutputDelay,
    /// A register's setup time.
    Setup,
}

/// One endpoint edge's check: required time is capture less margin, in ps.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Check {
    pub capture_ps: f64,
    pub margin_ps: f64,
    pub kind: CheckKind,
}

/// A timed netlist with what the path report needs.
pub struct Timed {
    pub timing: Timing,
    /// Index of each node's pin in `timing.pins`.
    pub(crate) position: Vec<usize>,
    pub(crate) required: Vec<PerEdge<Option<f64>>>,
    pub(crate) checks: Vec<PerEdge<Option<Check>>>,
    pub(crate) clock: Option<Clock>,
    /// Nodes where a path starts: input ports and register clock pins.
    pub(crate) starts: Vec<bool>,
    pub(crate) instances: Vec<Option<String>>,
    pub(crate) order: Vec<usize>,
    pub(crate) names: Vec<String>,
    pub(crate) steps: Vec<PerEdge<Option<Step>>>,
    pub(crate) cells: Vec<String>,
    pub(crate) outputs: Vec<bool>,
    pub(crate) arrivals: Vec<PerEdge<Option<EdgeTiming>>>,
    pub(crate) slews: Vec<PerEdge<f64>>,
    pub(crate) constants: Vec<Option<bool>>,
}

/// A ring's loop: its stages in loop order, opened at the first stage's input.
#[derive(Debug, Clone, PartialEq)]
pub struct RingLoop {
    pub cut: usize,
    pub stages: Vec<RingStage>,
}

/// One stage of a ring: its instance, loop input node and output node.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct RingStage {
    pub instance: usize,
    pub input: usize,
    pub output: usize,
}

/// One point of a path: pin, cell label, edge, incremental delay and arrival.
#[derive(Debug, Clone, PartialEq)]
pub struct PathPoint {
    /// The pin's node in the graph.
    pub node: usize,
    pub pin: String,
    pub cell: String,
    pub edge: Edge,
    pub delay_ps: f64,
    pub arrival_ps: f64,
}

impl Timed {
    /// Slew of a node's edge, whether or not it has an arrival.
    pub fn slew(&self, node: usize, edge: Edge) -> f64 {
        self.slews[node].get(edge)
    }

    /// Delay of the arc that set a node's arrival on an edge.
    pub fn step_delay(&self, node: usize, edge: Edge) -> Option<f64> {
        self.steps[node].get(edge).map(|step| step.delay_ps)
    }

    /// Timing of a node's pin.
    pub fn pin(&self, node: usize) -> &PinTiming {
        &self.timing.pins[self.position[node]]
    }

    /// Printed name of a node.
    pub fn name(&self, node: usize) -> &str {
        &self.names[node]
    }

    /// Index of a node by its printed name.
    pub fn node(&self, name: &str) -> Option<usize> {
        self.names.iter().position(|found| found == name)
    }

    /// Nodes that a name stands for as a path's start or end: a port or an
    /// instance pin, or an instance's register clock pins (start) or checked
    /// data pins (end).
    pub fn resolve(&self, name: &str, start: bool) -> Vec<usize> {
        if let Some(node) = self.node(name) {
            return vec![node];
        }
        (0..self.names.len())
            .filter(|&node| self.instances[node].as_deref() == Some(name))
            .filter(|&node| if start { self.starts[node] } else { Edge::BOTH.iter().any(|&edge| self.checks[node].get(edge).is_some()) })
            .collect()
    }

    /// Arrival of a node's edge, in ps.
    pub fn arrival(&self, node: usize, edge: Edge) -> Option<f64> {
        self.arrivals[node].get(edge).map(|timing| timing.arrival_ps)
    }

    /// Required time of a node's edge, in ps.
    pub fn required(&self, node: usize, edge: Edge) -> Option<f64> {
        self.required[node].get(edge)
    }

    /// The clock of the run, if the SDC creates one.
    pub fn clock(&self) -> Option<&Clock> {
        self.clock.as_ref()
    }

    /// True for an input port or a register clock pin.
    pub fn is_start(&self, node: usize) -> bool {
        self.starts[node]
    }

    /// Instance of an instance pin.
    pub fn instance_of(&self, node: usize) -> Option<&str> {
        self.instances[node].as_deref()
    }

    /// The endpoint edge with the least slack among `ends` (every checked
    /// endpoint where None), the first in order of equals, with its check and slack.
    pub fn worst_end(&self, ends: Option<&[usize]>) -> Option<(usize, Edge, Check, f64)> {
        let mut worst: Option<(usize, Edge, Check, f64)> = None;
        for &node in &self.order {
            if ends.is_some_and(|ends| !ends.contains(&node)) {
                continue;
            }
            for edge in Edge::BOTH {
                let (Some(check), Some(timing), Some(required)) =
                    (self.checks[node].get(edge), self.arrivals[node].get(edge), self.required[node].get(edge))
                else {
                    continue;
                };
                let slack = required - timing.arrival_ps;
                if worst.as_ref().is_none_or(|(_, _, _, least)| slack < *least) {
                    worst = Some((node, edge, check, slack));
                }
            }
        }
        worst
    }

    /// The path that set a node edge's arrival, start first.
    pub fn path_to(&self, mut node: usize, mut edge: Edge) -> Option<Vec<PathPoint>> {
        let mut points = Vec::new();
        loop {
            let step = self.steps[node].get(edge)?;
            let arrival = self.arrivals[node].get(edge)?.arrival_ps;
            points.push(PathPoint {
                node,
                pin: self.names[node].clone(),
                cell: self.cells[node].clone(),
                edge,
                delay_ps: step.delay_ps,
                arrival_ps: arrival,
            });
            match step.from {
                Some((previous, previous_edge)) => {
                    node = previous;
                    edge = previous_edge;
                }
                None => break,
            }
        }
        points.reverse();
        Some(points)
    }

    /// The path to the latest arrival at an output port, start first.
    pub fn worst_path(&self) -> Option<Vec<PathPoint>> {
        // Find the latest output edge; the first in order wins a tie
        let mut worst: Option<(usize, Edge, f64)> = None;
        for &node in &self.order {
            if !self.outputs[node] {
                continue;
            }
            for edge in Edge::BOTH {
                if let Some(timing) = self.arrivals[node].get(edge)
                    && worst.is_none_or(|(_, _, best)| timing.arrival_ps > best)
                {
                    worst = Some((node, edge, timing.arrival_ps));
                }
            }
        }
        let (node, edge, _) = worst?;
        self.path_to(node, edge)
    }
}

/// Times a graph under the miller model: loads and slews are iterated together
/// until no net load moves by more than the tolerance. Returns the run, the
/// iterations it took and the loads it settled on.
pub fn time_miller(
    graph: &Graph,
    constraints: &Constraints,
    caps: &MillerCaps,
    thresholds: &Thresholds,
    cut: Option<&Cut>,
) -> Result<(Timed, usize, Vec<PerEdge<f64>>)> {
    let mut loads = graph.net_loads(constraints, caps)?;
    let mut last_change = f64::INFINITY;
    for iteration in 1..=MAX_ITERATIONS {
        let timed = graph.time_with(constraints, &loads, cut)?;
        let next = graph.miller_loads(constraints, &timed, &loads, caps, thresholds)?;
        last_change = largest_change(&loads, &next);
        loads = next;
        if last_change < LOAD_TOLERANCE {
            return Ok((graph.time_with(constraints, &loads, cut)?, iteration, loads));
        }
    }
    bail!(
        "the miller loads moved by {:.3} % in the last of {MAX_ITERATIONS} iterations, more than {} %",
        100.0 * last_change,
        100.0 * LOAD_TOLERANCE
    )
}

/// Largest relative move between two sets of net loads.
pub fn largest_change(before: &[PerEdge<f64>], after: &[PerEdge<f64>]) -> f64 {
    let mut largest: f64 = 0.0;
    for (old, new) in before.iter().zip(after) {
        for edge in Edge::BOTH {
            let (old, new) = (old.get(edge), new.get(edge));
            let change = if old == 0.0 { if new == 0.0 { 0.0 } else { f64::INFINITY } } else { ((new - old) / old).abs() };
            largest = largest.max(change);
        }
    }
    largest
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parser::parse;
    use crate::sta::LoadModel;
    use crate::sta::loads::{LibertyLoads, ReportLoads};
    use crate::sta::sdc::parse_sdc;
    use crate::sta::verilog::parse_verilog;

    /// Hand library: INVH with unequal rise and fall pin capacitance and
    /// tables whose rise, fall and axes all differ; CND, a NAND whose A arcs
    /// carry when conditions; LOADS, pins with and without capacitance ranges.
    const HAND_LIBRARY: &str = r#"
library (handlib) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  lu_table_template (grid) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 30");
    index_2 ("1, 5");
  }
  cell (INVH) {
    pin (A) { direction : input; capacitance : 2.5; rise_capacitance : 2.0; fall_capacitance : 3.0; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid) { values ("10, 30", "14, 40"); }
        cell_fall (grid) { values ("8, 20", "12, 30"); }
        rise_transition (grid) { values ("6, 26", "10, 34"); }
        fall_transition (grid) { values ("4, 16", "8, 24"); }
      }
    }
  }
  cell (CND) {
    pin (A) { direction : input; capacitance : 1.0; }
    pin (B) { direction : input; capacitance : 1.0; }
    pin (Y) {
      direction : output;
      function : "!(A * B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        cell_rise (scalar) { values ("10"); }
        cell_fall (scalar) { values ("11"); }
        rise_transition (scalar) { values ("5"); }
        fall_transition (scalar) { values ("6"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!B";
        cell_rise (scalar) { values ("20"); }
        cell_fall (scalar) { values ("21"); }
        rise_transition (scalar) { values ("7"); }
        fall_transition (scalar) { values ("3"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("30"); }
        cell_fall (scalar) { values ("31"); }
        rise_transition (scalar) { values ("4"); }
        fall_transition (scalar) { values ("9"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("1"); }
        cell_fall (scalar) { values ("1"); }
        rise_transition (scalar) { values ("1"); }
        fall_transition (scalar) { values ("1"); }
      }
    }
  }
  cell (ND2H) {
    pin (A) { direction : input; capacitance : 1.0; }
    pin (B) { direction : input; capacitance : 1.0; }
    pin (Y) {
      direction : output;
      function : "!(A * B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid) { values ("10, 30", "14, 40"); }
        cell_fall (grid) { values ("8, 20", "12, 30"); }
        rise_transition (grid) { values ("6, 26", "10, 34"); }
        fall_transition (grid) { values ("4, 16", "8, 24"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (grid) { values ("10, 30", "14, 40"); }
        cell_fall (grid) { values ("8, 20", "12, 30"); }
        rise_transition (grid) { values ("60, 260", "100, 340"); }
        fall_transition (grid) { values ("40, 160", "80, 240"); }
      }
    }
  }
  cell (OAH) {
    pin (A1) { direction : input; capacitance : 1.0; }
    pin (A2) { direction : input; capacitance : 1.0; }
    pin (B) { direction : input; capacitance : 1.0; }
    pin (Y) {
      direction : output;
      function : "!((A1 + A2) * B)";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("50"); }
        cell_fall (scalar) { values ("50"); }
        rise_transition (scalar) { values ("5"); }
        fall_transition (scalar) { values ("5"); }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("50"); }
        cell_fall (scalar) { values ("50"); }
        rise_transition (scalar) { values ("5"); }
        fall_transition (scalar) { values ("5"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("3"); }
        cell_fall (scalar) { values ("4"); }
        rise_transition (scalar) { values ("5"); }
        fall_transition (scalar) { values ("5"); }
      }
    }
  }
  cell (FAST) {
    pin (A) { direction : input; capacitance : 1.0; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("2"); }
        cell_fall (scalar) { values ("2"); }
        rise_transition (scalar) { values ("40"); }
        fall_transition (scalar) { values ("40"); }
      }
    }
  }
  lu_table_template (check) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("4, 12");
    index_2 ("0, 10");
  }
  cell (DFFH) {
    pin (CLK) { direction : input; clock : true; capacitance : 1.0; }
    pin (D) {
      direction : input;
      capacitance : 1.0;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (check) { values ("3, 5", "7, 9"); }
        fall_constraint (check) { values ("2, 4", "6, 8"); }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (scalar) { values ("30"); }
        cell_fall (scalar) { values ("35"); }
        rise_transition (scalar) { values ("10"); }
        fall_transition (scalar) { values ("10"); }
      }
    }
  }
  cell (HAH) {
    pin (A) { direction : input; capacitance : 1.0; }
    pin (B) { direction : input; capacitance : 1.0; }
    pin (CON) {
      direction : output;
      function : "!(A * B)";
      timing () {
        related_pin : "A B";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("10"); }
        cell_fall (scalar) { values ("12"); }
        rise_transition (scalar) { values ("6"); }
        fall_transition (scalar) { values ("8"); }
      }
    }
    pin (SN) {
      direction : output;
      function : "(A * B) + (!A * !B)";
      timing () {
        related_pin : "A B";
        timing_sense : non_unate;
        cell_rise (scalar) { values ("5"); }
        cell_fall (scalar) { values ("4"); }
        rise_transition (scalar) { values ("3"); }
        fall_transition (scalar) { values ("3"); }
      }
      timing () {
        related_pin : "CON";
        timing_sense : negative_unate;
        timing_type : combinational_rise;
        cell_rise (scalar) { values ("7"); }
        rise_transition (scalar) { values ("9"); }
      }
    }
  }
  cell (LOADS) {
    pin (R) { direction : input; capacitance : 1.0; rise_capacitance : 1.5; fall_capacitance : 0.5;
              rise_capacitance_range (1.0, 2.5); fall_capacitance_range (0.25, 0.75); }
    pin (E) { direction : input; capacitance : 1.0; rise_capacitance : 1.5; fall_capacitance : 0.5; }
    pin (C) { direction : input; capacitance : 1.25; }
    pin (Y) {
      direction : output;
      function : "R * E * C";
      timing () {
        related_pin : "R E C";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("2"); }
        cell_fall (scalar) { values ("2"); }
        rise_transition (scalar) { values ("5"); }
        fall_transition (scalar) { values ("5"); }
      }
    }
  }
}
"#;

    fn library() -> Vec<TimingLibrary> {
        let tree = parse(HAND_LIBRARY, "hand.lib").unwrap();
        vec![TimingLibrary::from_tree(&tree, "hand.lib").unwrap()]
    }

    fn time(verilog: &str, sdc: &str) -> Result<Timed> {
        let libraries = library();
        let netlist = parse_verilog(verilog, "case.v")?;
        let constraints = parse_sdc(sdc, "case.sdc", &netlist)?;
        let graph = Graph::build(&netlist, &libraries)?;
        graph.time(&constraints, &LibertyLoads)
    }

    /// An input through INVH into a register, and the register through INVH
    /// to an output: clock `clk` of 100 ps, input delay 5 ps, output delay 10 ps.
    const REGISTERED: &str = "module reg1 (clk, a, y);\n  input clk, a;\n  output y;\n  wire n1, q;\n  INVH u1 (.A(a), .Y(n1));\n  DFFH r1 (.CLK(clk), .D(n1), .Q(q));\n  INVH u2 (.A(q), .Y(y));\nendmodule\n";

    /// REGISTERED's constraints, the clock and the clocked delays set here
    /// until the SDC reader reads them.
    fn registered_constraints(netlist: &Netlist) -> Constraints {
        use super::super::sdc::{Clock, ClockedDelay};
        let sdc = "set_input_transition 20 [all_inputs]\nset_input_delay 5 [get_ports a]\nset_load 1 [all_outputs]\n";
        let mut constraints = parse_sdc(sdc, "reg1.sdc", netlist).unwrap();
        constraints.clocks.push(Clock { name: "core".to_string(), period_ps: 100.0, waveform_ps: (0.0, 50.0), ports: vec!["clk".to_string()], line: 1 });
        let delay = |value: f64| ClockedDelay {
            clock: "core".to_string(),
            clock_fall: false,
            max_ps: PerEdge { rise: Some(value), fall: Some(value) },
            min_ps: PerEdge { rise: Some(value), fall: Some(value) },
            line: 2,
        };
        constraints.input_delays.insert("a".to_string(), vec![delay(5.0)]);
        constraints.output_delays.insert("y".to_string(), vec![delay(10.0)]);
        constraints
    }

    fn time_registered(constraints: impl Fn(&mut Constraints)) -> Result<Timed> {
        let libraries = library();
        let netlist = parse_verilog(REGISTERED, "reg1.v")?;
        let mut found = registered_constraints(&netlist);
        constraints(&mut found);
        Graph::build(&netlist, &libraries)?.time(&found, &LibertyLoads)
    }

    #[test]
    fn register_paths_by_hand() {
        eprintln!("timing INVH into DFFH and DFFH into INVH against a hand calculation");
        let timed = time_registered(|_| {}).unwrap();
        let arrival = |pin: &str, edge: Edge| edge_timing(&timed, pin, edge).arrival_ps;
        let required = |pin: &str, edge: Edge| timed.required(timed.node(pin).unwrap(), edge).unwrap();

        // u1 at 20 ps and 1 fF: rise 12, fall 10 ps, slews 8 and 6 ps
        assert!((arrival("r1/D", Edge::Rise) - 17.0).abs() < 1e-9);
        assert!((arrival("r1/D", Edge::Fall) - 15.0).abs() < 1e-9);
        // Setup at clock slew 0: rise at D slew 8 is 5, fall at 6 is 3
        assert!((required("r1/D", Edge::Rise) - 95.0).abs() < 1e-9);
        assert!((required("r1/D", Edge::Fall) - 97.0).abs() < 1e-9);
        // The clock pin launches at 0 and prints the port's 20 ps, while its
        // arcs and checks take the ideal 0 ps (the setup above would be 9 and
        // 7 ps at 20 ps); Q rises at 30 and falls at 35
        assert_eq!(edge_timing(&timed, "r1/CLK", Edge::Rise), EdgeTiming { arrival_ps: 0.0, slew_ps: 20.0 });
        assert!((arrival("r1/Q", Edge::Rise) - 30.0).abs() < 1e-9);
        assert!((arrival("r1/Q", Edge::Fall) - 35.0).abs() < 1e-9);
        // u2 at 10 ps and 1 fF: fall 8, rise 10; y is required at 100 - 10
        assert!((arrival("y", Edge::Fall) - 38.0).abs() < 1e-9);
        assert!((arrival("y", Edge::Rise) - 45.0).abs() < 1e-9);
        assert!((required("y", Edge::Rise) - 90.0).abs() < 1e-9);
        // Back through u2 and u1
        assert!((required("r1/Q", Edge::Rise) - 82.0).abs() < 1e-9);
        assert!((required("r1/Q", Edge::Fall) - 80.0).abs() < 1e-9);
        assert!((required("a", Edge::Rise) - 87.0).abs() < 1e-9);
        assert!((required("a", Edge::Fall) - 83.0).abs() < 1e-9);
        // The clock pin takes Q's required times back through the clock arc: 82 - 30 and 80 - 35
        assert!((required("r1/CLK", Edge::Rise) - 45.0).abs() < 1e-9);
        assert_eq!(timed.required(timed.node("r1/CLK").unwrap(), Edge::Fall), None);

        // The least slack: y rising, 45 ps, launched by the clock's rising edge
        let (end, edge, check, slack) = timed.worst_end(None).unwrap();
        assert_eq!((timed.name(end), edge, check.kind), ("y", Edge::Rise, CheckKind::OutputDelay));
        assert!((slack - 45.0).abs() < 1e-9);
        let path: Vec<(String, Edge)> = timed.path_to(end, edge).unwrap().into_iter().map(|point| (point.pin, point.edge)).collect();
        assert_eq!(
            path,
            [
                ("r1/CLK".to_string(), Edge::Rise),
                ("r1/Q".to_string(), Edge::Fall),
                ("u2/A".to_string(), Edge::Fall),
                ("u2/Y".to_string(), Edge::Rise),
                ("y".to_string(), Edge::Rise)
            ]
        );
        // Only r1/D among the ends: its rising edge, 78 ps
        let (end, edge, _, slack) = timed.worst_end(Some(&[timed.node("r1/D").unwrap()])).unwrap();
        assert_eq!((timed.name(end), edge), ("r1/D", Edge::Rise));
        assert!((slack - 78.0).abs() < 1e-9);
    }

    #[test]
    fn path_selection_and_report() {
        use super::super::report::checked_report;
        use super::super::{PathSelection, checked_path};
        let libraries = library();
        let netlist = parse_verilog(REGISTERED, "reg1.v").unwrap();
        let constraints = registered_constraints(&netlist);
        let graph = Graph::build(&netlist, &libraries).unwrap();
        let loads = graph.net_loads(&constraints, &LibertyLoads).unwrap();
        let timed = graph.time_with(&constraints, &loads, None).unwrap();
        let pick = |from: Option<&str>, through: Option<&str>, to: Option<&str>| {
            let selection = PathSelection { from: from.map(str::to_string), through: through.map(str::to_string), to: to.map(str::to_string) };
            checked_path(&graph, &constraints, &loads, &timed, &selection)
        };
        let pins = |path: &super::super::report::CheckedPath| path.points.iter().map(|point| point.pin.clone()).collect::<Vec<_>>();

        eprintln!("the least slack, then from a, through u1/Y, to r1 and to y");
        let worst = pick(None, None, None).unwrap().unwrap();
        assert_eq!(pins(&worst), ["r1/CLK", "r1/Q", "u2/A", "u2/Y", "y"]);
        let from_a = pick(Some("a"), None, None).unwrap().unwrap();
        assert_eq!(pins(&from_a), ["a", "u1/A", "u1/Y", "r1/D"]);
        assert!((from_a.slack_ps - 78.0).abs() < 1e-9);
        let through = pick(None, Some("u1/Y"), None).unwrap().unwrap();
        assert_eq!(pins(&through), pins(&from_a));
        assert!((through.slack_ps - 78.0).abs() < 1e-9);
        // The through pin keeps its own step's delay, not its arrival
        assert_eq!(through.points, from_a.points);
        let to_register = pick(None, None, Some("r1")).unwrap().unwrap();
        assert_eq!(pins(&to_register), pins(&from_a));
        assert!(pick(Some("a"), None, Some("y")).unwrap().is_none());
        let error = pick(Some("nokit_pin"), None, None).unwrap_err().to_string();
        assert!(error.contains("--from nokit_pin names no port, pin or register"), "{error}");

        // The report's figures, in OpenSTA's layout
        let report = checked_report(&timed, &from_a);
        eprintln!("{report}");
        for line in [
            "Startpoint: a (input port clocked by core)",
            "Endpoint: r1\n          (rising edge-triggered flip-flop clocked by core)",
            "                       5.0000    5.0000 v input external delay",
            "   1.0000    8.0000   12.0000   17.0000 ^ u1/Y (INVH)",
            "                               100.0000 ^ r1/CLK (DFFH)",
            "                      -5.0000   95.0000   library setup time",
            "                                78.0000   slack (MET)",
            "Min and hold analysis are not timed.",
        ] {
            assert!(report.contains(line), "{line}\n{report}");
        }
        let report = checked_report(&timed, &worst);
        assert!(report.contains("Startpoint: r1\n            (rising edge-triggered flip-flop clocked by core)"), "{report}");
        assert!(report.contains("                     -10.0000   90.0000   output external delay"), "{report}");
    }

    #[test]
    fn driving_cell_and_case_analysis_by_hand() {
        eprintln!("an INVH driving cell on a, and b held at 1");
        let sdc = "set_driving_cell -lib_cell INVH -input_transition_rise 10 -input_transition_fall 30 [get_ports a]\n\
                   set_input_delay 0 [all_inputs]\nset_case_analysis 1 [get_ports b]\nset_load 3 [all_outputs]\n";
        let verilog = "module held (a, b, y);\n  input a, b;\n  output y;\n  wire n1;\n  INVH u1 (.A(a), .Y(n1));\n  ND2H u2 (.A(n1), .B(b), .Y(y));\nendmodule\n";
        let timed = time(verilog, sdc).unwrap();
        // a rises through INVH from a 30 ps fall into u1/A's 2 fF: 20.5 ps against
        // 7.5 ps with no load, so 13 ps; slew 16 ps. It falls from a 10 ps rise into
        // 3 fF: 14 against 5 ps, so 9 ps; slew 10 ps. The port keeps its own arrival.
        assert_eq!(edge_timing(&timed, "a", Edge::Rise), EdgeTiming { arrival_ps: 0.0, slew_ps: 16.0 });
        assert_eq!(edge_timing(&timed, "u1/A", Edge::Rise), EdgeTiming { arrival_ps: 13.0, slew_ps: 16.0 });
        assert_eq!(edge_timing(&timed, "u1/A", Edge::Fall), EdgeTiming { arrival_ps: 9.0, slew_ps: 10.0 });
        // b held: no arrival at u2/B, and y follows n1 alone; the port itself
        // keeps an arrival and a required time of 0, as OpenSTA prints them
        let held = timed.timing.pin("u2/B").unwrap();
        assert!(held.rise.is_none() && held.fall.is_none());
        let port = timed.timing.pin("b").unwrap();
        assert_eq!((port.rise.unwrap().arrival_ps, port.required_ps), (0.0, PerEdge { rise: Some(0.0), fall: Some(0.0) }));
        assert!(timed.timing.pin("y").unwrap().rise.is_some());

        // A driving cell with two outputs and no -pin, and one no library holds
        for (cell, message) in [("ND2H -pin A", "A is not an output of cell ND2H"), ("nokit_cell", "no library holds cell nokit_cell")] {
            let error = time(verilog, &format!("set_driving_cell -lib_cell {cell} [get_ports a]\n")).err().unwrap();
            assert!(format!("{error:#}").contains(message), "{error:#}");
        }
    }

    #[test]
    fn arc_from_another_output_is_timed() {
        eprintln!("HAH's SN rises through CON, 12 + 7 ps after A, later than A's own 5 ps arc");
        let verilog = "module half (a, b, c, s);\n  input a, b;\n  output c, s;\n  HAH u1 (.A(a), .B(b), .CON(c), .SN(s));\nendmodule\n";
        let timed = time(verilog, TWO_STAGES_SDC).unwrap();
        assert_eq!(edge_timing(&timed, "u1/CON", Edge::Fall).arrival_ps, 12.0);
        // The rise comes through CON falling, with its slew; the fall only from A and B
        assert_eq!(edge_timing(&timed, "u1/SN", Edge::Rise), EdgeTiming { arrival_ps: 19.0, slew_ps: 9.0 });
        assert_eq!(edge_timing(&timed, "u1/SN", Edge::Fall), EdgeTiming { arrival_ps: 4.0, slew_ps: 3.0 });
        let path: Vec<String> = timed.worst_path().unwrap().into_iter().map(|point| point.pin).collect();
        assert_eq!(path, ["a", "u1/A", "u1/CON", "u1/SN", "s"]);
    }

    #[test]
    fn least_slack_in_both_orders() {
        // Make D's fall the least slack, then its rise, by the setup tables' order
        let timed = time_registered(|constraints| {
            constraints.output_delays.clear();
        })
        .unwrap();
        let (end, edge, _, slack) = timed.worst_end(None).unwrap();
        assert_eq!((timed.name(end), edge), ("r1/D", Edge::Rise));
        assert!((slack - 78.0).abs() < 1e-9);
        let timed = time_registered(|constraints| {
            constraints.output_delays.clear();
            constraints.input_delay.insert("a".to_string(), PerEdge { rise: 9.0, fall: 5.0 });
        })
        .unwrap();
        // a rising at 9 makes n1 fall at 19: slack 97 - 19 = 78 against 95 - 17 = 78; the first in order stays
        let (_, edge, _, _) = timed.worst_end(None).unwrap();
        assert_eq!(edge, Edge::Rise);
        let timed = time_registered(|constraints| {
            constraints.output_delays.clear();
            constraints.input_delay.insert("a".to_string(), PerEdge { rise: 9.5, fall: 5.0 });
        })
        .unwrap();
        let (_, edge, _, slack) = timed.worst_end(None).unwrap();
        assert_eq!(edge, Edge::Fall);
        assert!((slack - 77.5).abs() < 1e-9);
    }

    #[test]
    fn clocks_the_calculator_cannot_time_are_refused() {
        use super::super::sdc::Clock;
        let error = time_registered(|constraints| {
            let second = Clock { name: "other".to_string(), period_ps: 50.0, waveform_ps: (0.0, 25.0), ports: Vec::new(), line: 7 };
            constraints.clocks.push(second);
        })
        .err()
        .unwrap()
        .to_string();
        assert!(error.contains("clock other (SDC line 7): the calculator times one clock"), "{error}");
        let error = time_registered(|constraints| {
            constraints.output_delays.get_mut("y").unwrap()[0].clock_fall = true;
        })
        .err()
        .unwrap()
        .to_string();
        assert!(error.contains("set_output_delay of y (SDC line 2): -clock_fall is not timed"), "{error}");
        let error = time_registered(|constraints| {
            constraints.input_delays.get_mut("a").unwrap()[0].clock = "nokit_clock".to_string();
        })
        .err()
        .unwrap()
        .to_string();
        assert!(error.contains("names clock nokit_clock, which is not created"), "{error}");
    }

    const TWO_STAGES: &str = "module two (a, y);\n  input a;\n  output y;\n  wire n1;\n  INVH u1 (.A(a), .Y(n1));\n  INVH u2 (.A(n1), .Y(y));\nendmodule\n";
    const TWO_STAGES_SDC: &str = "set_input_transition 20 [all_inputs]\nset_input_delay 0 [all_inputs]\nset_load 3 [all_outputs]\n";

    fn edge_timing(timed: &Timed, pin: &str, edge: Edge) -> EdgeTiming {
        timed.timing.pin(pin).unwrap().edge(edge).unwrap()
    }

    #[test]
    fn two_stage_arrival_by_hand() {
        eprintln!("timing two INVH stages against a hand calculation");
        let timed = time(TWO_STAGES, TWO_STAGES_SDC).unwrap();

        // a rises (20 ps): u1/Y falls into u2/A's fall_capacitance, 3 fF.
        // cell_fall at slew 20, load 3: (8 + 12 * 2/4 + 12 + 18 * 2/4) / 2 = 17.5 ps
        // fall_transition there: (4 + 12 * 0.5 + 8 + 16 * 0.5) / 2 = 13 ps
        let n1 = edge_timing(&timed, "u1/Y", Edge::Fall);
        assert!((n1.arrival_ps - 17.5).abs() < 1e-9 && (n1.slew_ps - 13.0).abs() < 1e-9, "{n1:?}");
        // u2/Y rises into the 3 fF port load at slew 13:
        // cell_rise 20 + (27 - 20) * 3/20 = 21.05 ps, so y rises at 38.55 ps
        let rise = edge_timing(&timed, "y", Edge::Rise);
        assert!((rise.arrival_ps - 38.55).abs() < 1e-9, "{rise:?}");

        // a falls: u1/Y rises into u2/A's rise_capacitance, 2 fF.
        // cell_rise at (20, 2) = (15 + 20.5) / 2 = 17.75 ps, rise_transition (11 + 16) / 2 = 13.5 ps;
        // u2/Y falls at slew 13.5: cell_fall 14 + 7 * 3.5/20 = 15.225 ps, so y falls at 32.975 ps
        let fall = edge_timing(&timed, "y", Edge::Fall);
        assert!((fall.arrival_ps - 32.975).abs() < 1e-9, "{fall:?}");
        let load = timed.timing.pin("u1/Y").unwrap().load_ff.unwrap();
        assert_eq!((load.rise, load.fall), (2.0, 3.0));

        // The path report ends at the later edge
        let path = timed.worst_path().unwrap();
        let pins: Vec<&str> = path.iter().map(|point| point.pin.as_str()).collect();
        assert_eq!(pins, ["a", "u1/A", "u1/Y", "u2/A", "u2/Y", "y"]);
        assert_eq!(path.last().unwrap().edge, Edge::Rise);
        assert!((path[4].delay_ps - 21.05).abs() < 1e-9);
    }

    #[test]
    fn true_conditional_arc_carries_the_arrival_and_every_arc_the_slew() {
        eprintln!("timing CND with B tied high");
        let tied = "module c (a, y);\n  input a;\n  output y;\n  CND u1 (.A(a), .B(1'b1), .Y(y));\nendmodule\n";
        let timed = time(tied, "set_input_transition 10 [all_inputs]\n").unwrap();
        let rise = edge_timing(&timed, "y", Edge::Rise);
        let fall = edge_timing(&timed, "y", Edge::Fall);
        // Arrival through the when-B arc alone (10 and 11 ps), not the false
        // arc (20, 21) or the default arc (30, 31)
        assert_eq!((rise.arrival_ps, fall.arrival_ps), (10.0, 11.0));
        // Slew the largest of all three: rise 7 from the false arc, fall 9 from the default arc
        assert_eq!((rise.slew_ps, fall.slew_ps), (7.0, 9.0));
        assert!(timed.timing.pin("u1/B").unwrap().rise.is_none(), "a tied pin has no arrival");

        eprintln!("timing CND with B free");
        let free = "module c (a, b, y);\n  input a, b;\n  output y;\n  CND u1 (.A(a), .B(b), .Y(y));\nendmodule\n";
        let timed = time(free, "set_input_transition 10 [all_inputs]\n").unwrap();
        let rise = edge_timing(&timed, "y", Edge::Rise);
        assert_eq!((rise.arrival_ps, rise.slew_ps), (30.0, 7.0));

        eprintln!("timing CND with B tied low: the output is constant");
        let low = "module c (a, y);\n  input a;\n  output y;\n  CND u1 (.A(a), .B(1'b0), .Y(y));\nendmodule\n";
        let timed = time(low, "").unwrap();
        let y = timed.timing.pin("y").unwrap();
        assert!(y.rise.is_none() && y.fall.is_none());
    }

    #[test]
    fn tied_pins_set_no_slew_and_held_pins_do() {
        // ND2H's B arcs have ten times A's slews; y is 3 fF, a rises and falls in 20 ps
        eprintln!("timing ND2H with B tied to 1'b1");
        let tied = "module t (a, y);\n  input a;\n  output y;\n  ND2H u1 (.A(a), .B(1'b1), .Y(y));\nendmodule\n";
        let timed = time(tied, TWO_STAGES_SDC).unwrap();
        // Slew from A alone at (20 ps, 3 fF): rise (6 + 20 * 0.5 + 10 + 24 * 0.5) / 2 = 19 ps,
        // fall (4 + 12 * 0.5 + 8 + 16 * 0.5) / 2 = 13 ps
        let y = timed.timing.pin("y").unwrap();
        assert_eq!((y.rise.unwrap().slew_ps, y.fall.unwrap().slew_ps), (19.0, 13.0));

        // B held at 1 by an INVH whose input is tied low: B has a driver, so its
        // arcs set the slew at B's slew of 0 ps, extrapolated from the first slew
        // interval at 3 fF: rise 160 - (220 - 160) / 2 = 130 ps, fall 100 - (160 - 100) / 2
        // = 70 ps; the arrival still comes through A
        eprintln!("timing ND2H with B held high by a gate");
        let held = "module t (a, y);\n  input a;\n  output y;\n  wire high;\n  INVH u0 (.A(1'b0), .Y(high));\n  ND2H u1 (.A(a), .B(high), .Y(y));\nendmodule\n";
        let timed = time(held, TWO_STAGES_SDC).unwrap();
        let y = timed.timing.pin("y").unwrap();
        assert_eq!((y.rise.unwrap().slew_ps, y.fall.unwrap().slew_ps), (130.0, 70.0));
        assert!(timed.timing.pin("u1/B").unwrap().rise.is_none());
        let path = timed.worst_path().unwrap();
        assert_eq!(path[0].pin, "a");
    }

    #[test]
    fn garbled_when_fails_where_an_arrival_needs_it() {
        let mut libraries = library();
        let cell = libraries[0].cells.get_mut("CND").unwrap();
        cell.pins.get_mut("Y").unwrap().arcs[0].when = Some("B +".to_string());
        let timed = |verilog: &str| -> Result<Timed> {
            let netlist = parse_verilog(verilog, "case.v")?;
            let constraints = parse_sdc("", "case.sdc", &netlist)?;
            Graph::build(&netlist, &libraries)?.time(&constraints, &LibertyLoads)
        };

        eprintln!("timing CND with B free and a garbled when on an A arc");
        let free = "module c (a, b, y);\n  input a, b;\n  output y;\n  CND u1 (.A(a), .B(b), .Y(y));\nendmodule\n";
        let error = format!("{:#}", timed(free).err().unwrap());
        eprintln!("{error}");
        assert!(error.starts_with("case.v:4: when of an arc of cell CND (B +): "), "{error}");

        eprintln!("timing it with B tied low, which settles Y");
        let low = free.replace(".B(b)", ".B(1'b0)").replace("a, b, y", "a, y").replace("input a, b", "input a");
        let y = timed(&low).unwrap().timing.pin("y").unwrap().clone();
        assert!(y.rise.is_none() && y.fall.is_none());
    }

    #[test]
    fn cell_answers_for_free_inputs_match_the_slow_path() {
        // Each kit-like cell of the hand library: the parsed answers with every
        // input free against settle and depends_on worked out afresh
        for cell in library()[0].cells.values() {
            let parsed = Parsed::of(cell);
            let inputs: Vec<String> =
                cell.pins.values().filter(|pin| pin.direction == Direction::Input).map(|pin| pin.name.clone()).collect();
            for pin in cell.pins.values().filter(|pin| pin.function.is_some()) {
                let Ok(expression) = Expression::parse(pin.function.as_ref().unwrap()) else { continue };
                let fresh = settle(&expression, &BTreeMap::new(), &inputs).ok();
                assert_eq!(parsed.settled.get(&pin.name).copied(), fresh, "{} {}", cell.name, pin.name);
                for input in &inputs {
                    let fresh = depends_on(&expression, &BTreeMap::new(), &inputs, input).ok();
                    assert_eq!(parsed.depends.get(&(pin.name.clone(), input.clone())).copied(), fresh, "{} {} {input}", cell.name, pin.name);
                }
            }
        }
    }

    #[test]
    fn input_that_constants_leave_without_say_carries_no_arrival() {
        // With A2 tied high, OAH's Y is !B: the late A1 (100 ps, 50 ps arc) is not a path
        eprintln!("timing OAH with A2 tied high");
        let netlist = "module o (a1, b, y);\n  input a1, b;\n  output y;\n  OAH u1 (.A1(a1), .A2(1'b1), .B(b), .Y(y));\nendmodule\n";
        let timed = time(netlist, "set_input_delay 100 [get_ports a1]\n").unwrap();
        let y = timed.timing.pin("y").unwrap();
        assert_eq!((y.rise.unwrap().arrival_ps, y.fall.unwrap().arrival_ps), (3.0, 4.0));
        // With A2 low, A1 and B both count, and A1 is later
        let netlist = netlist.replace("1'b1", "1'b0");
        let timed = time(&netlist, "set_input_delay 100 [get_ports a1]\n").unwrap();
        assert_eq!(timed.timing.pin("y").unwrap().rise.unwrap().arrival_ps, 150.0);
    }

    #[test]
    fn liberty_loads_take_the_upper_range_end() {
        let libraries = library();
        let cell = &libraries[0].cells["LOADS"];
        let load = |pin: &str, edge: Edge| LibertyLoads.capacitance(cell, pin, edge).unwrap();
        // Range end over edge value, edge value over capacitance
        assert_eq!((load("R", Edge::Rise), load("R", Edge::Fall)), (2.5, 0.75));
        assert_eq!((load("E", Edge::Rise), load("E", Edge::Fall)), (1.5, 0.5));
        assert_eq!((load("C", Edge::Rise), load("C", Edge::Fall)), (1.25, 1.25));

        // A driver of pin R sees the range ends, not the edge values
        let netlist = "module l (a, y);\n  input a;\n  output y;\n  wire n1;\n  INVH u1 (.A(a), .Y(n1));\n  LOADS u2 (.R(n1), .E(a), .C(a), .Y(y));\nendmodule\n";
        let timed = time(netlist, "").unwrap();
        let driven = timed.timing.pin("u1/Y").unwrap().load_ff.unwrap();
        assert_eq!((driven.rise, driven.fall), (2.5, 0.75));
    }

    #[test]
    fn miller_load_by_hand() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("pins.csv");
        let header = crate::kit::capacitance_reports::PIN_HEADER;
        let rows = [
            "FAST,A,rise,3.0,-,switch,1.0,-,held-by-source,2.0,1.0,-,held-by-source,-,-,-,-",
            "FAST,A,fall,3.5,-,switch,1.5,-,held-by-source,2.0,1.5,-,held-by-source,-,-,-,-",
            "INVH,A,rise,2.0,-,switch,2.0,-,held-by-source,0.0,2.0,-,held-by-source,-,-,-,-",
            "INVH,A,fall,3.0,-,switch,3.0,-,held-by-source,0.0,3.0,-,held-by-source,-,-,-,-",
        ];
        std::fs::write(&path, format!("{header}\n{}\n", rows.join("\n"))).unwrap();
        let caps = MillerCaps::read(&path).unwrap();
        let thresholds = Thresholds::kit_like();
        let libraries = library();
        let verilog = "module f (a, y);\n  input a;\n  output y;\n  wire n1;\n  INVH u1 (.A(a), .Y(n1));\n  FAST u2 (.A(n1), .Y(y));\nendmodule\n";
        let netlist = parse_verilog(verilog, "fast.v").unwrap();
        let constraints = parse_sdc(TWO_STAGES_SDC, "fast.sdc", &netlist).unwrap();
        let graph = Graph::build(&netlist, &libraries).unwrap();

        eprintln!("iterating the miller load of INVH driving FAST");
        let (timed, iterations, _) = time_miller(&graph, &constraints, &caps, &thresholds, None).unwrap();
        let load = timed.timing.pin("u1/Y").unwrap().load_ff.unwrap();
        eprintln!("u1/Y load rise {:.6} fF, fall {:.6} fF after {iterations} iterations", load.rise, load.fall);
        // Rising n1 (slew S, 10-90): it ends S / 2 after its 50 % point. FAST's output
        // falls 2 ps after it over a 50 ps swing, so it started 23 ps before, and has
        // swung (S / 2 + 23) / 50. INVH's rise slew at 20 ps is 8 + 5.5 (L - 1), so
        // L = 1 + 2 (S / 2 + 23) / 50 settles at L - 1 = 27 / 22.25.
        assert!((load.rise - (1.0 + 27.0 / 22.25)).abs() < 0.005, "{load:?}");
        // Falling n1: fall slew 6 + 3.5 (L - 1), L = 1.5 + 2 (S / 2 + 23) / 50,
        // so 0.93 (L - 1) = 1.54
        assert!((load.fall - (1.0 + 1.54 / 0.93)).abs() < 0.005, "{load:?}");
    }

    #[test]
    fn largest_change_in_both_orders() {
        let first = vec![PerEdge { rise: 1.0, fall: 2.0 }, PerEdge { rise: 4.0, fall: 1.0 }];
        let second = vec![PerEdge { rise: 1.01, fall: 2.0 }, PerEdge { rise: 4.0, fall: 1.002 }];
        assert!((largest_change(&first, &second) - 0.01).abs() < 1e-12);
        let swapped = vec![PerEdge { rise: 1.002, fall: 2.0 }, PerEdge { rise: 4.04, fall: 1.0 }];
        assert!((largest_change(&first, &swapped) - 0.01).abs() < 1e-12);
    }

    #[test]
    fn gate_and_switch_loads_come_from_the_pins_report() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("pins_R_tt.csv");
        let header = crate::kit::capacitance_reports::PIN_HEADER;
        let rows = [
            "INVH,A,rise,0.6,-,switch,0.4,-,held-by-source,0.2,0.4,-,held-by-source,-,-,-,-",
            "INVH,A,fall,0.7,-,switch,0.5,-,held-by-source,0.2,0.5,-,held-by-source,-,-,-,-",
        ];
        std::fs::write(&path, format!("{header}\n{}\n", rows.join("\n"))).unwrap();
        let libraries = library();
        let cell = &libraries[0].cells["INVH"];
        for (model, rise, fall) in [(LoadModel::Gate, 0.4, 0.5), (LoadModel::Switch, 0.6, 0.7)] {
            let loads = ReportLoads::read(&path, model).unwrap();
            assert_eq!(loads.capacitance(cell, "A", Edge::Rise).unwrap(), rise, "{}", model.name());
            assert_eq!(loads.capacitance(cell, "A", Edge::Fall).unwrap(), fall, "{}", model.name());
        }
        // A pin the report lacks, and a garbled report
        let loads = ReportLoads::read(&path, LoadModel::Gate).unwrap();
        let error = loads.capacitance(&libraries[0].cells["CND"], "A", Edge::Rise).unwrap_err().to_string();
        assert!(error.contains("CND pin A"), "{error}");
        std::fs::write(&path, format!("{header}\nINVH,A,rise,0.6\n")).unwrap();
        assert!(ReportLoads::read(&path, LoadModel::Gate).is_err());
    }

    #[test]
    fn loop_is_named() {
        let looped = "module l (a, y);\n  input a;\n  output y;\n  wire n1, n2;\n  INVH u1 (.A(n2), .Y(n1));\n  INVH u2 (.A(n1), .Y(n2));\n  INVH u3 (.A(n1), .Y(y));\nendmodule\n";
        let error = time(looped, "").err().unwrap().to_string();
        eprintln!("{error}");
        assert!(error.contains("combinational loop") && error.contains("u1/Y") && error.contains("u2/A"), "{error}");
    }

    #[test]
    fn written_library_without_timing_is_refused() {
        use crate::liberty::writer::tests::{kit_header, sample, sample_with_timing};
        let verilog = "module w (a, b, y);\n  input a, b;\n  output y;\n  wire n1;\n  NAND2xp33_ASAP7_75t_R u1 (.A(a), .B(b), .Y(n1));\n  INVx1_ASAP7_75t_R u2 (.A(n1), .Y(y));\nendmodule\n";
        let netlist = parse_verilog(verilog, "written.v").unwrap();
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("ucslew_R_tt.lib");
        let build_error = |library: &crate::liberty::writer::PinLibrary| {
            library.write(&path).unwrap();
            let libraries = vec![TimingLibrary::read(&path).unwrap()];
            format!("{:#}", Graph::build(&netlist, &libraries).err().unwrap())
        };

        eprintln!("binding a netlist to a written library of pin capacitances alone");
        let error = build_error(&sample(kit_header()));
        eprintln!("{error}");
        let place = format!("written.v:5: instance u1: {}: cell NAND2xp33_ASAP7_75t_R", path.display());
        assert!(error.contains(&format!("{place} has no timing group on its output Y")), "{error}");

        eprintln!("binding it to a written library that lacks the arc from B");
        let mut library = sample_with_timing(kit_header());
        library.cells[0].output.timing.retain(|group| group.related_pin != "B");
        let error = build_error(&library);
        assert!(error.contains(&format!("{place} has no timing group from B to its output Y")), "{error}");

        eprintln!("timing it against the written library with every arc");
        sample_with_timing(kit_header()).write(&path).unwrap();
        let libraries = vec![TimingLibrary::read(&path).unwrap()];
        let graph = Graph::build(&netlist, &libraries).unwrap();
        let constraints = parse_sdc("set_input_transition 10 [all_inputs]\n", "written.sdc", &netlist).unwrap();
        let timed = graph.time(&constraints, &LibertyLoads).unwrap();
        let y = timed.timing.pin("y").unwrap();
        assert!(y.rise.is_some() && y.fall.is_some(), "{y:?}");
    }

    #[test]
    fn outputs_need_timing_by_their_function() {
        // A tie output names no input and needs no group; an output without a
        // function needs one, and with one it passes
        let text = "library (ties) {\n  time_unit : \"1ps\";\n  capacitive_load_unit (1, ff);\n  cell (TIE) {\n    pin (H) { direction : output; function : \"1\"; }\n  }\n  cell (BARE) {\n    pin (A) { direction : input; capacitance : 1.0; }\n    pin (Y) { direction : output; }\n  }\n}\n";
        let library = TimingLibrary::from_tree(&parse(text, "ties.lib").unwrap(), "ties.lib").unwrap();
        check_arcs(&library, &library.cells["TIE"]).unwrap();
        let error = check_arcs(&library, &library.cells["BARE"]).unwrap_err().to_string();
        assert!(error.contains("ties.lib: cell BARE has no timing group on its output Y"), "{error}");
        let libraries = self::library();
        check_arcs(&libraries[0], &libraries[0].cells["INVH"]).unwrap();
    }

    #[test]
    fn bad_netlists_name_file_and_line() {
        let cases = [
            ("module m (a, y);\n  input a;\n  output y;\n  NOCELL u1 (.A(a), .Y(y));\nendmodule\n", "case.v:4", "no library holds cell NOCELL"),
            ("module m (a, y);\n  input a;\n  output y;\n  INVH u1 (.A(a), .Z(y));\nendmodule\n", "case.v:4", "has no pin Z"),
            ("module m (a, y);\n  input a;\n  output y;\n  CND u1 (.A(a), .Y(y));\nendmodule\n", "case.v:4", "input B of instance u1"),
        ];
        for (verilog, place, what) in cases {
            let error = format!("{:#}", time(verilog, "").err().unwrap());
            eprintln!("{error}");
            assert!(error.contains(place) && error.contains(what), "{error}");
        }
    }
}
