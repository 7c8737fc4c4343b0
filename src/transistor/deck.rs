// Transistor-level deck of a gate netlist

use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use anyhow::{Context, Result, anyhow, bail};

use crate::kit::netlist::PreparedCell;
use crate::liberty::library::{Cell, Direction};
use crate::logic::Expression;
use crate::spice::format_value;
use crate::spice::template::fill_template;
use crate::sta::verilog::{Connection, Netlist, opensta_name};

/// The deck template of every transistor-level run.
pub const TEMPLATE: &str = include_str!("../../decks/netlist.sp");

/// A library cell as the deck needs it: its prepared subcircuit, its pins
/// from the kit's Liberty and the function of each output.
#[derive(Debug, Clone)]
pub struct CellModel {
    pub name: String,
    pub prepared: PreparedCell,
    pub inputs: Vec<String>,
    pub outputs: Vec<(String, Expression)>,
    pub power: String,
    pub ground: String,
}

impl CellModel {
    /// Binds a Liberty cell to its subcircuit: every subcircuit port must be a
    /// pin or a supply of the cell, and every pin a port.
    pub fn new(cell: &Cell, prepared: PreparedCell, origin: &str) -> Result<CellModel> {
        let at = format!("{origin}:{}: cell {}", cell.line, cell.name);

        // Find one power and one ground pin
        let supply = |kind: &str| -> Result<String> {
            let found: Vec<&str> = cell
                .pg_pins
                .iter()
                .filter(|pin| pin.pg_type.as_deref() == Some(kind))
                .map(|pin| pin.name.as_str())
                .collect();
            match found.as_slice() {
                [one] => Ok(one.to_string()),
                _ => bail!("{at} has {} pg_pins of pg_type {kind}, not one", found.len()),
            }
        };
        let power = supply("primary_power")?;
        let ground = supply("primary_ground")?;

        // Sort pins and parse functions
        let mut inputs = Vec::new();
        let mut outputs = Vec::new();
        for pin in &cell.pins {
            match pin.direction {
                Direction::Input => inputs.push(pin.name.clone()),
                Direction::Output => {
                    let text =
                        pin.function.as_deref().ok_or_else(|| anyhow!("{at}: output {} has no function", pin.name))?;
                    let function =
                        Expression::parse(text).with_context(|| format!("{at}: function of output {}", pin.name))?;
                    for variable in function.variables() {
                        if !cell.pins.iter().any(|other| other.name == variable && other.direction == Direction::Input)
                        {
                            bail!("{at}: function of output {} names {variable}, which is not an input", pin.name);
                        }
                    }
                    outputs.push((pin.name.clone(), function));
                }
                Direction::Inout | Direction::Internal => {
                    bail!(
                        "{at}: pin {} is neither input nor output, which a transistor-level run does not drive",
                        pin.name
                    )
                }
            }
        }

        // Hold the subcircuit's ports to the pins
        let known: BTreeSet<&str> = inputs
            .iter()
            .chain(outputs.iter().map(|(name, _)| name))
            .chain([&power, &ground])
            .map(String::as_str)
            .collect();
        let ports: BTreeSet<&str> = prepared.ports.iter().map(String::as_str).collect();
        if let Some(port) = ports.iter().find(|port| !known.contains(*port)) {
            bail!("{}: port {port} of {} is no pin of {at}", prepared.path.display(), prepared.name);
        }
        if let Some(pin) = known.iter().find(|pin| !ports.contains(*pin)) {
            bail!("{at}: pin {pin} is no port of the subcircuit in {}", prepared.path.display());
        }
        Ok(CellModel { name: cell.name.clone(), prepared, inputs, outputs, power, ground })
    }

    /// Output levels for input levels, in output order.
    pub fn evaluate(&self, levels: &BTreeMap<String, bool>) -> Result<Vec<bool>> {
        self.outputs
            .iter()
            .map(|(name, function)| {
                function.evaluate(levels).with_context(|| format!("cell {} output {name}", self.name))
            })
            .collect()
    }

    pub fn is_input(&self, pin: &str) -> bool {
        self.inputs.iter().any(|input| input == pin)
    }

    pub fn is_output(&self, pin: &str) -> bool {
        self.outputs.iter().any(|(output, _)| output == pin)
    }
}

/// What an instance pin or an assign source is tied to.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Terminal {
    Signal(usize),
    Constant(bool),
}

/// A node of the deck: a net of the netlist, or an unconnected output pin,
/// named `instance/PIN`.
#[derive(Debug, Clone, PartialEq)]
pub struct Signal {
    pub name: String,
    pub node: String,
}

/// One instance with its cell and every pin's terminal, in the cell's pin order.
#[derive(Debug, Clone, PartialEq)]
pub struct Placed {
    pub name: String,
    pub element: String,
    pub cell: String,
    pub line: usize,
    pub pins: Vec<(String, Terminal)>,
}

impl Placed {
    pub fn terminal(&self, pin: &str) -> Option<Terminal> {
        self.pins.iter().find(|(name, _)| name == pin).map(|(_, terminal)| *terminal)
    }
}

/// What drives a signal.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Driver {
    InputPort,
    Assign(Terminal),
    Instance { instance: usize },
}

/// A gate netlist bound to its cells, with a node per signal.
#[derive(Debug, Clone)]
pub struct Circuit {
    pub origin: String,
    pub signals: Vec<Signal>,
    pub drivers: Vec<Driver>,
    pub instances: Vec<Placed>,
    pub assigns: Vec<(usize, Terminal)>,
    pub input_ports: Vec<(String, usize)>,
    pub output_ports: Vec<(String, usize)>,
}

/// A name that ngspice reads as one word whatever its case: lower-case
/// letters, digits and underscores; every other character becomes `_`. An
/// escaped Verilog name counts without its backslash and closing space.
pub fn plain_name(prefix: &str, name: &str) -> String {
    let mut text = prefix.to_string();
    for character in opensta_name(name).chars() {
        if character.is_ascii_alphanumeric() {
            text.push(character.to_ascii_lowercase());
        } else {
            text.push('_');
        }
    }
    text
}

/// Plain names made unique with `_2`, `_3` and so on, in the given order.
fn unique_names(prefix: &str, names: &[String]) -> Vec<String> {
    let mut used = BTreeSet::new();
    names
        .iter()
        .map(|name| {
            let base = plain_name(prefix, name);
            let mut candidate = base.clone();
            let mut serial = 1;
            while !used.insert(candidate.clone()) {
                serial += 1;
                candidate = format!("{base}_{serial}");
            }
            candidate
        })
        .collect()
}

impl Circuit {
    /// Binds every instance to its cell model and names the nodes. A cell
    /// without a model, an unknown pin, an unconnected input, an output tied
    /// to a constant and a net with no driver or two drivers are errors with
    /// the file and line.
    pub fn new(netlist: &Netlist, cells: &BTreeMap<String, CellModel>) -> Result<Circuit> {
        let origin = netlist.origin.clone();
        let mut names: Vec<String> = Vec::new();
        let mut index: BTreeMap<String, usize> = BTreeMap::new();
        let mut signal = |name: &str, names: &mut Vec<String>| -> usize {
            *index.entry(name.to_string()).or_insert_with(|| {
                names.push(name.to_string());
                names.len() - 1
            })
        };
        // Each signal's drivers with their lines
        let mut driven: Vec<(usize, Driver, usize)> = Vec::new();

        // Ports
        let mut input_ports = Vec::new();
        let mut output_ports = Vec::new();
        for port in &netlist.ports {
            let id = signal(&port.name, &mut names);
            if port.direction.is_input() && port.direction.is_output() {
                bail!("{origin}:{}: inout port {} is not driven by a transistor-level run", port.line, port.name);
            }
            if port.direction.is_input() {
                input_ports.push((port.name.clone(), id));
                driven.push((id, Driver::InputPort, port.line));
            } else {
                output_ports.push((port.name.clone(), id));
            }
        }

        // Assigns
        let mut assigns = Vec::new();
        for assign in &netlist.assigns {
            let target = signal(&assign.target, &mut names);
            let source = match &assign.source {
                Connection::Net(net) => Terminal::Signal(signal(net, &mut names)),
                Connection::Constant(value) => Terminal::Constant(*value),
                Connection::Open => bail!("{origin}:{}: assign to {} has no source", assign.line, assign.target),
            };
            assigns.push((target, source));
            driven.push((target, Driver::Assign(source), assign.line));
        }

        // Instances, pins in the cell's order
        let mut instances = Vec::new();
        for instance in &netlist.instances {
            let at = format!("{origin}:{}: instance {}", instance.line, instance.name);
            let cell = cells.get(&instance.cell).ok_or_else(|| anyhow!("{at}: no model of cell {}", instance.cell))?;
            for (pin, _) in &instance.connections {
                if !cell.is_input(pin) && !cell.is_output(pin) {
                    bail!("{at}: cell {} has no pin {pin}", cell.name);
                }
            }
            let connection =
                |pin: &str| instance.connections.iter().find(|(name, _)| name == pin).map(|(_, connection)| connection);
            let mut pins = Vec::new();
            for pin in &cell.inputs {
                let terminal = match connection(pin) {
                    Some(Connection::Net(net)) => Terminal::Signal(signal(net, &mut names)),
                    Some(Connection::Constant(value)) => Terminal::Constant(*value),
                    Some(Connection::Open) | None => bail!("{at}: input {pin} of {} is not connected", cell.name),
                };
                pins.push((pin.clone(), terminal));
            }
            for (pin, _) in &cell.outputs {
                let id = match connection(pin) {
                    Some(Connection::Net(net)) => signal(net, &mut names),
                    Some(Connection::Constant(_)) => bail!("{at}: output {pin} is tied to a constant"),
                    // An open output gets a node of its own
                    Some(Connection::Open) | None => signal(&format!("{}/{pin}", instance.name), &mut names),
                };
                driven.push((id, Driver::Instance { instance: instances.len() }, instance.line));
                pins.push((pin.clone(), Terminal::Signal(id)));
            }
            instances.push(Placed {
                name: instance.name.clone(),
                element: String::new(),
                cell: cell.name.clone(),
                line: instance.line,
                pins,
            });
        }

        // One driver per signal
        let mut drivers: Vec<Option<(Driver, usize)>> = vec![None; names.len()];
        for (id, driver, line) in driven {
            if let Some((_, first)) = drivers[id] {
                bail!("{origin}:{line}: net {} has a second driver (the first at line {first})", names[id]);
            }
            drivers[id] = Some((driver, line));
        }
        let drivers = drivers
            .into_iter()
            .enumerate()
            .map(|(id, driver)| {
                driver.map(|(driver, _)| driver).ok_or_else(|| anyhow!("{origin}: net {} has no driver", names[id]))
            })
            .collect::<Result<Vec<_>>>()?;

        // Name nodes and elements
        let nodes = unique_names("net_", &names);
        let signals = names.into_iter().zip(nodes).map(|(name, node)| Signal { name, node }).collect();
        let instance_names: Vec<String> = instances.iter().map(|placed| placed.name.clone()).collect();
        for (placed, element) in instances.iter_mut().zip(unique_names("x", &instance_names)) {
            placed.element = element;
        }
        Ok(Circuit { origin, signals, drivers, instances, assigns, input_ports, output_ports })
    }

    pub fn signal(&self, name: &str) -> Option<usize> {
        self.signals.iter().position(|signal| signal.name == name)
    }

    /// Every signal's level with the input ports at the given levels; a
    /// signal that no level reaches (a loop) is an error naming it.
    pub fn levels(&self, cells: &BTreeMap<String, CellModel>, inputs: &BTreeMap<String, bool>) -> Result<Vec<bool>> {
        let mut levels: Vec<Option<bool>> = vec![None; self.signals.len()];
        for (name, id) in &self.input_ports {
            let level = inputs.get(name).ok_or_else(|| anyhow!("{}: no level for input port {name}", self.origin))?;
            levels[*id] = Some(*level);
        }
        let value = |levels: &[Option<bool>], terminal: Terminal| match terminal {
            Terminal::Signal(id) => levels[id],
            Terminal::Constant(level) => Some(level),
        };

        // Sweep until nothing changes
        let mut changed = true;
        while changed {
            changed = false;
            for (target, source) in &self.assigns {
                if levels[*target].is_none()
                    && let Some(level) = value(&levels, *source)
                {
                    levels[*target] = Some(level);
                    changed = true;
                }
            }
            for placed in &self.instances {
                let cell = &cells[&placed.cell];
                let mut known = BTreeMap::new();
                let mut outputs = Vec::new();
                for (pin, terminal) in &placed.pins {
                    if cell.is_input(pin) {
                        if let Some(level) = value(&levels, *terminal) {
                            known.insert(pin.clone(), level);
                        }
                    } else if let Terminal::Signal(id) = terminal {
                        outputs.push(*id);
                    }
                }
                if known.len() < cell.inputs.len() || outputs.iter().all(|id| levels[*id].is_some()) {
                    continue;
                }
                for (id, level) in outputs.iter().zip(cell.evaluate(&known)?) {
                    levels[*id] = Some(level);
                }
                changed = true;
            }
        }
        let unknown: Vec<&str> = self
            .signals
            .iter()
            .zip(&levels)
            .filter(|(_, level)| level.is_none())
            .map(|(signal, _)| signal.name.as_str())
            .collect();
        if !unknown.is_empty() {
            bail!("{}: no steady level for nets {} (a combinational loop)", self.origin, unknown.join(", "));
        }
        Ok(levels.into_iter().map(|level| level.expect("every level is known")).collect())
    }

    /// Node of a terminal: the signal's node or a supply.
    fn node(&self, terminal: Terminal) -> &str {
        match terminal {
            Terminal::Signal(id) => &self.signals[id].node,
            Terminal::Constant(true) => "vdd",
            Terminal::Constant(false) => "vss",
        }
    }

    /// X line of each instance, ports in the subcircuit's order.
    fn instance_lines(&self, cells: &BTreeMap<String, CellModel>) -> Vec<String> {
        self.instances
            .iter()
            .map(|placed| {
                let cell = &cells[&placed.cell];
                let mut words = vec![placed.element.clone()];
                for port in &cell.prepared.ports {
                    let node = if *port == cell.power {
                        "vdd"
                    } else if *port == cell.ground {
                        "vss"
                    } else {
                        self.node(placed.terminal(port).expect("every port is a pin"))
                    };
                    words.push(node.to_string());
                }
                words.push(cell.prepared.name.clone());
                words.join(" ")
            })
            .collect()
    }

    /// Each assign as a 0 V source from its target to its source.
    fn assign_lines(&self) -> Vec<String> {
        self.assigns
            .iter()
            .enumerate()
            .map(|(index, (target, source))| {
                format!("vassign{} {} {} 0", index + 1, self.signals[*target].node, self.node(*source))
            })
            .collect()
    }
}

/// What a deck holds besides the circuit.
pub struct DeckFields<'a> {
    pub purpose: &'a str,
    pub netlist: &'a Path,
    pub flavour: &'a str,
    pub corner: &'a str,
    pub model_card: &'a Path,
    pub osdi: &'a Path,
    pub vdd: f64,
    pub temperature: f64,
    /// Solver option line; empty for the netlists of `ucslew spice`.
    pub options: &'a str,
    pub inputs: Vec<String>,
    /// Capacitor value per loaded output port, as ngspice reads it.
    pub loads: Vec<(String, String)>,
    pub start: Vec<String>,
    /// Signals whose voltages the measures read.
    pub saved: Vec<usize>,
    pub step: f64,
    pub stop: f64,
}

/// Lines of a section, or a comment that says it is empty.
fn section(lines: &[String]) -> String {
    if lines.is_empty() { "* none".to_string() } else { lines.join("\n") }
}

/// The deck of a circuit from the template.
pub fn deck_text(circuit: &Circuit, cells: &BTreeMap<String, CellModel>, fields: &DeckFields) -> Result<String> {
    // Include each cell once
    let mut includes: Vec<String> = Vec::new();
    for placed in &circuit.instances {
        let line = format!(".include \"{}\"", cells[&placed.cell].prepared.path.display());
        if !includes.contains(&line) {
            includes.push(line);
        }
    }

    // Load output ports
    let mut loads = Vec::new();
    for (port, value) in &fields.loads {
        let id = circuit
            .output_ports
            .iter()
            .find(|(name, _)| name == port)
            .map(|(_, id)| *id)
            .ok_or_else(|| anyhow!("{}: no output port {port} to load", circuit.origin))?;
        let node = &circuit.signals[id].node;
        loads.push(format!("cload_{} {node} 0 {value}", plain_name("", port)));
    }

    // Save the measured nodes, ten to a line
    let saved: Vec<String> = fields.saved.iter().map(|id| format!("v({})", circuit.signals[*id].node)).collect();
    let save: Vec<String> = saved.chunks(10).map(|chunk| format!(".save {}", chunk.join(" "))).collect();

    let node_map: Vec<String> =
        circuit.signals.iter().map(|signal| format!("*   {} = {}", signal.node, signal.name)).collect();
    let template_fields = [
        ("purpose", fields.purpose.to_string()),
        ("netlist", fields.netlist.display().to_string()),
        ("flavour", fields.flavour.to_string()),
        ("corner", fields.corner.to_string()),
        ("osdi", fields.osdi.display().to_string()),
        ("node_map", section(&node_map)),
        ("model_card", fields.model_card.display().to_string()),
        ("cell_includes", includes.join("\n")),
        ("vdd", format!("{}", fields.vdd)),
        ("temperature", format!("{}", fields.temperature)),
        ("options", if fields.options.is_empty() { String::new() } else { format!("\n{}", fields.options) }),
        ("inputs", section(&fields.inputs)),
        ("assigns", section(&circuit.assign_lines())),
        ("instances", section(&circuit.instance_lines(cells))),
        ("loads", section(&loads)),
        ("start", section(&fields.start)),
        ("save", save.join("\n")),
        ("step", format_value(fields.step)),
        ("stop", format_value(fields.stop)),
    ];
    fill_template(TEMPLATE, &template_fields)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sta::verilog::parse_verilog;

    /// Two made-up cells: an inverter and a two-input NAND, with VSS first.
    fn cells() -> BTreeMap<String, CellModel> {
        let inverter = CellModel {
            name: "INV_nokit".to_string(),
            prepared: PreparedCell {
                name: "INV_nokit".to_string(),
                ports: ["VSS", "VDD", "A", "Y"].map(String::from).to_vec(),
                path: "/nonexistent/nokit/INV_nokit.sp".into(),
                transistors: 2,
            },
            inputs: vec!["A".to_string()],
            outputs: vec![("Y".to_string(), Expression::parse("!A").unwrap())],
            power: "VDD".to_string(),
            ground: "VSS".to_string(),
        };
        let nand = CellModel {
            name: "NAND2_nokit".to_string(),
            prepared: PreparedCell {
                name: "NAND2_nokit".to_string(),
                ports: ["VSS", "VDD", "B", "A", "Y"].map(String::from).to_vec(),
                path: "/nonexistent/nokit/NAND2_nokit.sp".into(),
                transistors: 4,
            },
            inputs: vec!["A".to_string(), "B".to_string()],
            outputs: vec![("Y".to_string(), Expression::parse("!(A * B)").unwrap())],
            power: "VDD".to_string(),
            ground: "VSS".to_string(),
        };
        [inverter, nand].into_iter().map(|cell| (cell.name.clone(), cell)).collect()
    }

    const BUS: &str = "module bus (input a, output [1:0] y, output z);
  wire \\odd/name ;
  INV_nokit u1 (.A(a), .Y(y[0]));
  NAND2_nokit u2 (.A(y[0]), .B(1'b1), .Y(y[1]));
  NAND2_nokit \\u3/x  (.A(y[1]), .B(1'b0), .Y(\\odd/name ));
  INV_nokit u4 (.A(\\odd/name ));
  assign z = y[1];
endmodule
";

    #[test]
    fn brackets_and_slashes_map_to_plain_nodes() {
        let netlist = parse_verilog(BUS, "bus.v").unwrap();
        let circuit = Circuit::new(&netlist, &cells()).unwrap();
        let nodes: Vec<(&str, &str)> =
            circuit.signals.iter().map(|signal| (signal.name.as_str(), signal.node.as_str())).collect();
        eprintln!("{nodes:?}");
        for (name, node) in
            [("y[0]", "net_y_0_"), ("y[1]", "net_y_1_"), ("\\odd/name ", "net_odd_name"), ("u4/Y", "net_u4_y")]
        {
            assert!(nodes.contains(&(name, node)), "{name} -> {node} in {nodes:?}");
        }
        let lines = circuit.instance_lines(&cells());
        assert_eq!(lines[1], "xu2 vss vdd vdd net_y_0_ net_y_1_ NAND2_nokit");
        assert_eq!(lines[2], "xu3_x vss vdd vss net_y_1_ net_odd_name NAND2_nokit");
        assert_eq!(circuit.assign_lines(), ["vassign1 net_z net_y_1_ 0"]);

        // Levels with the input low and high
        let low = circuit.levels(&cells(), &[("a".to_string(), false)].into()).unwrap();
        let high = circuit.levels(&cells(), &[("a".to_string(), true)].into()).unwrap();
        let moving: Vec<&str> = circuit
            .signals
            .iter()
            .enumerate()
            .filter(|(id, _)| low[*id] != high[*id])
            .map(|(_, signal)| signal.name.as_str())
            .collect();
        assert_eq!(moving, ["a", "y[1]", "y[0]", "z"]);
    }

    #[test]
    fn colliding_names_get_serials() {
        let names = ["a[0]", "a_0_", "A[0]", "a_0__2"].map(String::from);
        assert_eq!(unique_names("net_", &names), ["net_a_0_", "net_a_0__2", "net_a_0__3", "net_a_0__2_2"]);
    }

    #[test]
    fn wiring_faults_name_file_and_line() {
        for (text, expected) in [
            (
                "module m (input a, output y);\n  wire w;\n  INV_nokit u1 (.A(w));\n  assign y = a;\nendmodule\n",
                "net w has no driver",
            ),
            (
                "module m (input a, output y);\n  INV_nokit u1 (.A(a), .Y(y));\n  INV_nokit u2 (.A(a), .Y(y));\nendmodule\n",
                "m.v:3: net y has a second driver",
            ),
            ("module m (input a, output y);\n  INV_nokit u1 (.Y(y));\nendmodule\n", "m.v:2: instance u1: input A"),
            ("module m (input a, output y);\n  INV_nokit u1 (.A(a), .Q(y));\nendmodule\n", "has no pin Q"),
            (
                "module m (input a, output y);\n  BUF_nokit u1 (.A(a), .Y(y));\nendmodule\n",
                "no model of cell BUF_nokit",
            ),
        ] {
            let netlist = parse_verilog(text, "m.v").unwrap();
            let error = Circuit::new(&netlist, &cells()).unwrap_err().to_string();
            eprintln!("{error}");
            assert!(error.contains(expected), "{error}");
        }

        // A loop has no steady level
        let ring = "module r (output y);\n  wire n, m;\n  INV_nokit u1 (.A(y), .Y(n));\n  INV_nokit u2 (.A(n), .Y(m));\n  INV_nokit u3 (.A(m), .Y(y));\nendmodule\n";
        let netlist = parse_verilog(ring, "r.v").unwrap();
        let circuit = Circuit::new(&netlist, &cells()).unwrap();
        let error = circuit.levels(&cells(), &BTreeMap::new()).unwrap_err().to_string();
        assert!(error.contains("no steady level for nets y, n, m"), "{error}");
    }
}
