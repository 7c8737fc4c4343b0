// Stage classing of cell arcs

use std::collections::BTreeMap;
use std::fmt;

use anyhow::{Context, Result, bail};

use crate::kit::netlist::PreparedCell;
use crate::kit::polarity::Polarity;
use crate::logic::Expression;

/// How an arc's input pin reaches the transistors that switch the output.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum StageClass {
    /// The pin gates every switching transistor of the output stage.
    Single,
    /// An internal net that the pin drives gates a switching transistor of the output stage.
    Multi,
}

impl fmt::Display for StageClass {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        formatter.write_str(match self {
            StageClass::Single => "single-stage",
            StageClass::Multi => "multi-stage",
        })
    }
}

#[derive(Debug, Clone)]
struct Transistor {
    name: String,
    drain: usize,
    gate: usize,
    source: usize,
    polarity: Polarity,
}

impl Transistor {
    /// True when the channel conducts at this gate level.
    fn conducts(&self, gate: bool) -> bool {
        gate == (self.polarity == Polarity::Nmos)
    }

    fn other_end(&self, net: usize) -> usize {
        if self.drain == net { self.source } else { self.drain }
    }
}

/// Node names joined into logical nets, case-insensitive as in ngspice.
#[derive(Default)]
struct Nodes {
    index: BTreeMap<String, usize>,
    spelling: Vec<String>,
    parent: Vec<usize>,
}

impl Nodes {
    fn id(&mut self, name: &str) -> usize {
        let key = name.to_ascii_lowercase();
        if let Some(&id) = self.index.get(&key) {
            return id;
        }
        let id = self.parent.len();
        self.index.insert(key, id);
        self.spelling.push(name.to_string());
        self.parent.push(id);
        id
    }

    fn root(&mut self, mut node: usize) -> usize {
        while self.parent[node] != node {
            self.parent[node] = self.parent[self.parent[node]];
            node = self.parent[node];
        }
        node
    }

    fn join(&mut self, first: usize, second: usize) {
        let (first, second) = (self.root(first), self.root(second));
        self.parent[second] = first;
    }
}

/// Switch-level view of one cell: its logical nets and the transistors between them.
#[derive(Debug, Clone)]
pub struct CellNetwork {
    cell: String,
    origin: String,
    ports: Vec<String>,
    /// Net of each port, by lowercase port name
    port_nets: BTreeMap<String, usize>,
    nets: Vec<String>,
    vdd: usize,
    vss: usize,
    transistors: Vec<Transistor>,
    /// Transistors whose channel touches each net
    channels: Vec<Vec<usize>>,
}

/// The cell's own subcircuit with continuations joined, each line with its first line number.
fn cell_lines(text: &str, cell: &str, origin: &str) -> Result<Vec<(usize, String)>> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let line = raw.trim();

        // Skip to the cell's .subckt
        if lines.is_empty() {
            let mut words = line.split_whitespace();
            let opens = words.next().is_some_and(|word| word.eq_ignore_ascii_case(".subckt"));
            if opens && words.next().is_some_and(|word| word.eq_ignore_ascii_case(cell)) {
                lines.push((number, line.to_string()));
            }
            continue;
        }

        // Join continuations, drop comments, stop at .ends
        if let Some(rest) = line.strip_prefix('+') {
            let (_, last) = lines.last_mut().expect("the .subckt line comes first");
            last.push(' ');
            last.push_str(rest);
        } else if line.to_ascii_lowercase().starts_with(".ends") {
            return Ok(lines);
        } else if !line.is_empty() && !line.starts_with('*') {
            lines.push((number, line.to_string()));
        }
    }
    match lines.first() {
        None => bail!("{origin}: no .subckt {cell}"),
        Some((start, _)) => bail!("{origin}:{start}: subcircuit {cell} has no .ends"),
    }
}

/// Side levels as "B=1 C=0", or "-" when there are none.
fn state_label(levels: &BTreeMap<String, bool>) -> String {
    if levels.is_empty() {
        return "-".to_string();
    }
    let pairs: Vec<String> =
        levels.iter().map(|(name, level)| format!("{name}={}", u8::from(*level))).collect();
    pairs.join(" ")
}

impl CellNetwork {
    /// Reads a cell file written by `prepare_cells`.
    pub fn read(prepared: &PreparedCell) -> Result<CellNetwork> {
        let path = &prepared.path;
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read prepared cell {}", path.display()))?;
        CellNetwork::parse(&text, &prepared.name, &path.display().to_string())
    }

    /// Parses the `.subckt` of `cell` in `text`; other subcircuits are passed over.
    pub fn parse(text: &str, cell: &str, origin: &str) -> Result<CellNetwork> {
        let lines = cell_lines(text, cell, origin)?;
        let (header_line, header) = &lines[0];
        let ports: Vec<String> = header.split_whitespace().skip(2).map(str::to_string).collect();
        let mut nodes = Nodes::default();
        for port in &ports {
            nodes.id(port);
        }

        // Read transistors and RC instances
        let mut devices = Vec::new();
        let mut labels = Vec::new();
        for (line, text) in &lines[1..] {
            let words: Vec<&str> = text.split_whitespace().collect();
            let name = words[0];
            match name.chars().next().map(|first| first.to_ascii_lowercase()) {
                Some('m' | 'n') => {
                    if words.len() < 6 || words[1..6].iter().any(|word| word.contains('=')) {
                        bail!(
                            "{origin}:{line}: transistor {name} has too few nodes; expected drain gate source bulk model"
                        );
                    }
                    let model = words[5].to_ascii_lowercase();
                    let Some(polarity) = Polarity::of_model(&model) else {
                        bail!("{origin}:{line}: transistor {name} has model {}, neither nmos nor pmos", words[5]);
                    };
                    let [drain, gate, source] = [words[1], words[2], words[3]].map(|node| nodes.id(node));
                    devices.push((name.to_string(), [drain, gate, source], polarity));
                }
                Some('x') => {
                    let model = words[words.len() - 1];
                    if !model.to_ascii_lowercase().starts_with("pm_") {
                        bail!("{origin}:{line}: instance {name} of {model} is not an extracted-RC PM_ subcircuit");
                    }
                    let Some((_, label)) = model.split_once('%') else {
                        bail!("{origin}:{line}: instance {name} of {model} has no % net name");
                    };
                    // Join every node after the capacitor reference
                    let members = &words[1..words.len() - 1];
                    if members.len() < 2 || !members[0].eq_ignore_ascii_case("vss") {
                        bail!("{origin}:{line}: instance {name} of {model} must list VSS and then its net's nodes");
                    }
                    let first = nodes.id(members[1]);
                    for member in &members[2..] {
                        let node = nodes.id(member);
                        nodes.join(first, node);
                    }
                    labels.push((first, format!("%{label}")));
                }
                // Coupling capacitors do not join nets
                Some('c') => {}
                _ => bail!("{origin}:{line}: unsupported element {name} in cell {cell}"),
            }
        }
        if devices.is_empty() {
            bail!("{origin}:{header_line}: cell {cell} has no transistors");
        }

        // Number nets; name each after its port, else its RC net, else its node
        let mut net_of_root = BTreeMap::new();
        let mut names: Vec<Option<String>> = Vec::new();
        let mut net_of_node = Vec::new();
        for node in 0..nodes.parent.len() {
            let root = nodes.root(node);
            let net = *net_of_root.entry(root).or_insert_with(|| {
                names.push(None);
                names.len() - 1
            });
            net_of_node.push(net);
        }
        for port in &ports {
            let net = net_of_node[nodes.id(port)];
            names[net].get_or_insert_with(|| port.clone());
        }
        for (node, label) in labels {
            names[net_of_node[node]].get_or_insert(label);
        }
        for node in 0..nodes.parent.len() {
            names[net_of_node[node]].get_or_insert_with(|| nodes.spelling[node].clone());
        }
        let nets: Vec<String> = names.into_iter().map(Option::unwrap_or_default).collect();

        // Find the rails
        let port_nets: BTreeMap<String, usize> = ports
            .iter()
            .map(|port| (port.to_ascii_lowercase(), net_of_node[nodes.id(port)]))
            .collect();
        let rail = |name: &str| match port_nets.get(&name.to_ascii_lowercase()) {
            Some(&net) => Ok(net),
            None => bail!("{origin}:{header_line}: cell {cell} has no {name} port"),
        };
        let (vdd, vss) = (rail("VDD")?, rail("VSS")?);
        if vdd == vss {
            bail!("{origin}: cell {cell} joins VDD and VSS in net {}", nets[vdd]);
        }

        // Map transistors onto nets
        let mut channels = vec![Vec::new(); nets.len()];
        let mut transistors = Vec::new();
        for (name, [drain, gate, source], polarity) in devices {
            let [drain, gate, source] = [drain, gate, source].map(|node| net_of_node[node]);
            channels[drain].push(transistors.len());
            if source != drain {
                channels[source].push(transistors.len());
            }
            transistors.push(Transistor { name, drain, gate, source, polarity });
        }
        Ok(CellNetwork {
            cell: cell.to_string(),
            origin: origin.to_string(),
            ports,
            port_nets,
            nets,
            vdd,
            vss,
            transistors,
            channels,
        })
    }

    /// Net of a port that a source may drive: any port but the supplies.
    fn signal_net(&self, name: &str) -> Result<usize> {
        match self.port_nets.get(&name.to_ascii_lowercase()) {
            Some(&net) if net != self.vdd && net != self.vss => Ok(net),
            _ => bail!(
                "{}: {name} is not among the signal ports of cell {} ({})",
                self.origin,
                self.cell,
                self.ports.join(" ")
            ),
        }
    }

    /// Which driven levels a net reaches through conducting channels, or through
    /// channels that may conduct when `possible`; the walk stops at driven nets.
    fn reach(&self, start: usize, driven: &[Option<bool>], levels: &[Option<bool>], possible: bool) -> [bool; 2] {
        let mut found = [false; 2];
        let mut seen = vec![false; self.nets.len()];
        seen[start] = true;
        let mut pending = vec![start];
        while let Some(net) = pending.pop() {
            for &index in &self.channels[net] {
                let transistor = &self.transistors[index];
                let on = levels[transistor.gate].map_or(possible, |gate| transistor.conducts(gate));
                let other = transistor.other_end(net);
                if !on || seen[other] {
                    continue;
                }
                seen[other] = true;
                match driven[other] {
                    Some(level) => found[usize::from(level)] = true,
                    None => pending.push(other),
                }
            }
        }
        found
    }

    /// Level of every net, `None` where a net floats (a stack node cut off on both sides).
    fn evaluate(&self, inputs: &BTreeMap<String, bool>) -> Result<Vec<Option<bool>>> {
        self.evaluate_within(inputs, self.nets.len() + 1)
    }

    /// As [`evaluate`](Self::evaluate), settling in at most `limit` passes. Each
    /// pass but the last settles a net, so one pass per net plus one always
    /// suffices; reaching the limit means the loop itself is wrong.
    fn evaluate_within(&self, inputs: &BTreeMap<String, bool>, limit: usize) -> Result<Vec<Option<bool>>> {
        let place = format!("{}: cell {} with {}", self.origin, self.cell, state_label(inputs));

        // Drive the rails and the inputs
        let mut driven = vec![None; self.nets.len()];
        driven[self.vdd] = Some(true);
        driven[self.vss] = Some(false);
        for (name, &level) in inputs {
            let net = self.signal_net(name)?;
            if driven[net].is_some_and(|other| other != level) {
                bail!("{place}: inputs drive net {} both ways", self.nets[net]);
            }
            driven[net] = Some(level);
        }

        // Settle the other nets to a fixed point
        let mut levels = driven.clone();
        let mut passes = 0;
        loop {
            if passes == limit {
                let unsettled: Vec<&str> =
                    (0..self.nets.len()).filter(|&net| levels[net].is_none()).map(|net| self.nets[net].as_str()).collect();
                bail!(
                    "{place}: the nets do not settle within the pass limit of {limit}; still unsettled: {}",
                    unsettled.join(" ")
                );
            }
            passes += 1;
            let mut changed = false;
            for net in 0..self.nets.len() {
                if levels[net].is_some() {
                    continue;
                }
                let on = self.reach(net, &driven, &levels, false);
                if on[0] && on[1] {
                    bail!("{place}: net {} is driven to both rails", self.nets[net]);
                }
                let possible = self.reach(net, &driven, &levels, true);
                levels[net] = match (on, possible) {
                    ([_, true], [false, _]) => Some(true),
                    ([true, _], [_, false]) => Some(false),
                    _ => None,
                };
                changed |= levels[net].is_some();
            }
            if !changed || levels.iter().all(Option::is_some) {
                break;
            }
        }

        // Refuse shorts between driven nets, unsettled nets and floating gates
        for transistor in &self.transistors {
            let ends = (driven[transistor.drain], driven[transistor.source]);
            let on = levels[transistor.gate].is_some_and(|gate| transistor.conducts(gate));
            if let (Some(drain), Some(source)) = ends
                && on
                && drain != source
            {
                bail!(
                    "{place}: transistor {} joins {} and {}, driven to opposite levels",
                    transistor.name,
                    self.nets[transistor.drain],
                    self.nets[transistor.source]
                );
            }
        }
        let floating: Vec<bool> = (0..self.nets.len())
            .map(|net| levels[net].is_none() && self.reach(net, &driven, &levels, true) == [false, false])
            .collect();
        for transistor in &self.transistors {
            if floating[transistor.gate] {
                bail!("{place}: net {} floats and gates transistor {}", self.nets[transistor.gate], transistor.name);
            }
        }
        for net in 0..self.nets.len() {
            if levels[net].is_none() && !floating[net] {
                bail!("{place}: net {} is left unknown", self.nets[net]);
            }
        }
        Ok(levels)
    }

    /// Level of every net that does not float, by net name, with the named ports driven.
    pub fn levels(&self, inputs: &BTreeMap<String, bool>) -> Result<BTreeMap<String, bool>> {
        let levels = self.evaluate(inputs)?;
        Ok(self
            .nets
            .iter()
            .zip(levels)
            .filter_map(|(name, level)| level.map(|level| (name.clone(), level)))
            .collect())
    }

    /// Classes the arc from `pin` to `output` with the other inputs at `side`, and
    /// holds the netlist's output against `function` at both pin levels.
    pub fn class(
        &self,
        pin: &str,
        side: &BTreeMap<String, bool>,
        output: &str,
        function: &Expression,
    ) -> Result<StageClass> {
        let place = format!("{}: cell {} pin {pin} state {}", self.origin, self.cell, state_label(side));
        let pin_net = self.signal_net(pin)?;
        let output_net = self.signal_net(output)?;
        if pin_net == output_net || side.keys().any(|name| name.eq_ignore_ascii_case(pin)) {
            bail!("{place}: pin {pin} must be an input apart from the side inputs and the output {output}");
        }

        // Evaluate at both pin levels against the function
        let mut inputs = side.clone();
        let mut both = Vec::new();
        for level in [false, true] {
            inputs.insert(pin.to_string(), level);
            let levels = self.evaluate(&inputs)?;
            let expected = function.evaluate(&inputs).with_context(|| format!("{place}: function"))?;
            let Some(found) = levels[output_net] else {
                bail!("{place}: output {output} floats with {pin}={}", u8::from(level));
            };
            if found != expected {
                bail!(
                    "{place}: output {output} is {} in the netlist but {} by the function with {pin}={}",
                    u8::from(found),
                    u8::from(expected),
                    u8::from(level)
                );
            }
            both.push(levels);
        }
        let (low, high) = (&both[0], &both[1]);
        if low[output_net] == high[output_net] {
            bail!("{place}: output {output} does not switch");
        }

        // Gather the output stage, stopping at the rails and the driven pins
        let mut boundary = vec![false; self.nets.len()];
        boundary[self.vdd] = true;
        boundary[self.vss] = true;
        for name in inputs.keys() {
            boundary[self.signal_net(name)?] = true;
        }
        let mut stage = vec![false; self.nets.len()];
        stage[output_net] = true;
        let mut pending = vec![output_net];
        while let Some(net) = pending.pop() {
            for &index in &self.channels[net] {
                let other = self.transistors[index].other_end(net);
                if !boundary[other] && !stage[other] {
                    stage[other] = true;
                    pending.push(other);
                }
            }
        }

        // Find the stage's transistors whose gate changes with the pin
        let switching: Vec<&Transistor> = self
            .transistors
            .iter()
            .filter(|transistor| stage[transistor.drain] || stage[transistor.source])
            .filter(|transistor| low[transistor.gate] != high[transistor.gate])
            .collect();
        if switching.is_empty() {
            bail!("{place}: no transistor of the stage of output {output} changes its gate level");
        }
        if switching.iter().all(|transistor| transistor.gate == pin_net) {
            Ok(StageClass::Single)
        } else {
            Ok(StageClass::Multi)
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::Config;
    use crate::kit::netlist::prepare_cells;
    use crate::kit::states::{State, states};
    use crate::kit::{KitFiles, cell_name};

    const INVERTER: &str = "\
* inverter
.subckt INV_nokit VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3
M1 y a vdd VDD pmos_rvt L=2e-08 nfin=3
.ends
";

    const BUFFER: &str = "\
* two inverters in series
.subckt BUF_nokit VSS VDD A Y
M0 mid A VSS VSS nmos_rvt L=2e-08 nfin=2
M1 mid A VDD VDD pmos_rvt L=2e-08 nfin=2
M2 Y mid VSS VSS nmos_rvt L=2e-08 nfin=3
M3 Y mid VDD VDD pmos_rvt L=2e-08 nfin=3
.ends
";

    // Cross-coupled inverters: q may be fought from VDD through M3 whatever A is
    const LATCH: &str = "\
.subckt LATCH_nokit VSS VDD A Y
M0 Y q VSS VSS nmos_rvt
M1 Y q VDD VDD pmos_rvt
M2 q Y VSS VSS nmos_rvt
M3 q Y VDD VDD pmos_rvt
M4 q A VSS VSS nmos_rvt
.ends
";

    // Laid out as prepare_cells writes a kit cell: RC subcircuits first
    const NAND2: &str = "\
* NAND2_nokit prepared by ucslew for ngspice with OSDI BSIM-CMG
.subckt PM_NAND2_nokit%Y vss 4 1 2 3
r1 1 2 5.0
r2 2 3 5.0
r3 3 4 5.0
c1 1 vss 0.01f
.ends
.subckt PM_NAND2_nokit%A vss 3 1 2
r1 1 3 5.0
r2 2 3 5.0
.ends
.subckt NAND2_nokit VSS VDD A B
+ Y
NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=2
NM1 N_M1_d B N_M1_s VSS nmos_rvt L=2e-08 nfin=2
NM2 N_M2_d N_M2_g VDD VDD pmos_rvt L=2e-08 nfin=2
NM3 VDD B N_M3_s VDD pmos_rvt L=2e-08 nfin=2
x_PM_NAND2_nokit%Y vss Y N_M1_d N_M2_d N_M3_s PM_NAND2_nokit%Y
x_PM_NAND2_nokit%6 vss N_M0_d N_M1_s PM_NAND2_nokit%6
x_PM_NAND2_nokit%A vss A N_M0_g
+ N_M2_g PM_NAND2_nokit%A
cc_1 N_M0_d N_M1_d 0.01f
.ends
";

    fn levels_of(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(name, level)| (name.to_string(), *level)).collect()
    }

    fn function(text: &str) -> Expression {
        Expression::parse(text).unwrap()
    }

    /// Line number of the first line of `text` that holds `part`.
    fn line_of(text: &str, part: &str) -> usize {
        text.lines().position(|line| line.contains(part)).unwrap() + 1
    }

    fn parse_error(text: &str, cell: &str) -> String {
        let error = CellNetwork::parse(text, cell, "case.sp").unwrap_err().to_string();
        eprintln!("refused: {error}");
        error
    }

    fn class_error(network: &CellNetwork, pin: &str, side: &[(&str, bool)], expression: &str) -> String {
        let error = network.class(pin, &levels_of(side), "Y", &function(expression)).unwrap_err();
        eprintln!("refused: {error:#}");
        format!("{error:#}")
    }

    /// Expected class of a kit arc, from reading the R netlists.
    fn expected(cell: &str, state: &str) -> StageClass {
        match (cell, state) {
            // An inverter drives the output inverter
            ("BUFx8", _) => StageClass::Multi,
            // With the other input high the NAND2 node %5 gates the OAI21 output stage
            ("XNOR2xp5", "A=1" | "B=1") => StageClass::Multi,
            // MAJIxp5 is one complex gate: its ten transistors all touch Y or a stack
            // node under Y, and all are gated by A, B or C
            _ => StageClass::Single,
        }
    }

    #[test]
    fn kit_arcs_class_alike_in_every_flavour() {
        let config = Config::load(None).unwrap();
        let corner = config.corner("tt").unwrap();
        let folder = tempfile::tempdir().unwrap();
        let mut tables = Vec::new();
        for flavour in &config.flavours {
            eprintln!("stage classes: flavour {}", flavour.name);
            let files = KitFiles::locate(&config, flavour, corner).unwrap();
            let names: Vec<String> =
                config.cells.iter().map(|cell| cell_name(&cell.name, flavour)).collect();
            let prepared =
                prepare_cells(&files.netlist, &names, &folder.path().join(&flavour.name)).unwrap();
            let mut table = Vec::new();
            for (entry, cell) in config.cells.iter().zip(&prepared) {
                let network = CellNetwork::read(cell).unwrap();
                let expression = function(&entry.function);
                for pin in &entry.inputs {
                    for state in states(entry, pin).unwrap().into_iter().filter(State::switches) {
                        let side: BTreeMap<String, bool> = state.side.iter().cloned().collect();
                        let class = network.class(pin, &side, &entry.output, &expression).unwrap();
                        table.push((entry.name.clone(), pin.clone(), state.label(), class));
                    }
                }
            }
            tables.push((flavour.name.clone(), table));
        }

        // Print and hold R
        let (_, reference) = &tables[0];
        eprintln!("{:<10} {:<4} {:<14} class", "cell", "pin", "side");
        for (cell, pin, state, class) in reference {
            eprintln!("{cell:<10} {pin:<4} {state:<14} {class}");
        }
        assert_eq!(reference.len(), 34);
        for (cell, pin, state, class) in reference {
            assert_eq!(*class, expected(cell, state), "{cell} {pin} {state}");
        }

        // Hold L and SL to R
        for (flavour, table) in &tables[1..] {
            eprintln!("stage classes: flavour {flavour} against R, {} arcs", table.len());
            assert_eq!(table, reference, "flavour {flavour}");
        }
    }

    #[test]
    fn inverter_is_single_stage() {
        let network = CellNetwork::parse(INVERTER, "INV_nokit", "inv.sp").unwrap();
        for level in [false, true] {
            let levels = network.levels(&levels_of(&[("A", level)])).unwrap();
            eprintln!("inverter A={}: {levels:?}", u8::from(level));
            assert_eq!(levels["Y"], !level);
        }
        let class = network.class("A", &BTreeMap::new(), "Y", &function("!A")).unwrap();
        eprintln!("inverter: {class}");
        assert_eq!(class, StageClass::Single);
        assert_eq!(class.to_string(), "single-stage");
    }

    #[test]
    fn two_inverters_are_multi_stage() {
        let network = CellNetwork::parse(BUFFER, "BUF_nokit", "buf.sp").unwrap();
        let levels = network.levels(&levels_of(&[("A", true)])).unwrap();
        assert!(!levels["mid"] && levels["Y"], "{levels:?}");
        let class = network.class("A", &BTreeMap::new(), "Y", &function("A")).unwrap();
        eprintln!("buffer: {class}");
        assert_eq!(class, StageClass::Multi);
        assert_eq!(class.to_string(), "multi-stage");
    }

    #[test]
    fn settling_stops_at_its_pass_limit() {
        // Y comes before mid in net order, so the buffer settles mid, then Y: two passes
        let network = CellNetwork::parse(BUFFER, "BUF_nokit", "buf.sp").unwrap();
        let inputs = levels_of(&[("A", true)]);
        let levels = network.evaluate_within(&inputs, 2).unwrap();
        assert_eq!(levels, network.evaluate(&inputs).unwrap());
        let error = network.evaluate_within(&inputs, 1).unwrap_err().to_string();
        eprintln!("refused: {error}");
        assert_eq!(error, "buf.sp: cell BUF_nokit with A=1: the nets do not settle within the pass limit of 1; still unsettled: Y");
        // The latch changes nothing in its first pass, so it ends at any limit from 1
        let network = CellNetwork::parse(LATCH, "LATCH_nokit", "latch.sp").unwrap();
        let error = network.evaluate_within(&levels_of(&[("A", true)]), 1).unwrap_err().to_string();
        assert!(error.ends_with("net Y is left unknown"), "{error}");
        let error = network.evaluate_within(&levels_of(&[("A", true)]), 0).unwrap_err().to_string();
        assert!(error.ends_with("within the pass limit of 0; still unsettled: Y q"), "{error}");
    }

    #[test]
    fn one_input_named_twice() {
        // Port names match without case, so A and a are one net
        let network = CellNetwork::parse(INVERTER, "INV_nokit", "inv.sp").unwrap();
        let error = network.levels(&levels_of(&[("A", true), ("a", false)])).unwrap_err().to_string();
        eprintln!("refused: {error}");
        assert!(error.ends_with("inputs drive net A both ways"), "{error}");
        let twice = network.levels(&levels_of(&[("A", true), ("a", true)])).unwrap();
        assert_eq!(twice, network.levels(&levels_of(&[("A", true)])).unwrap());
        assert!(!twice["Y"]);
    }

    #[test]
    fn nand2_joins_nodes_through_its_rc_instances() {
        let network = CellNetwork::parse(NAND2, "NAND2_nokit", "nand2.sp").unwrap();
        let expression = function("!(A * B)");
        for inputs in crate::logic::assignments(&["A".to_string(), "B".to_string()]) {
            let levels = network.levels(&inputs).unwrap();
            eprintln!("nand2 {}: {levels:?}", state_label(&inputs));
            assert_eq!(levels["Y"], expression.evaluate(&inputs).unwrap());
        }

        // Stack node: coupled to Y by cc_1, floating with both inputs low
        let levels = network.levels(&levels_of(&[("A", true), ("B", false)])).unwrap();
        assert!(!levels["%6"] && levels["Y"], "{levels:?}");
        let levels = network.levels(&levels_of(&[("A", false), ("B", false)])).unwrap();
        assert!(!levels.contains_key("%6"), "{levels:?}");

        for (pin, side) in [("A", "B"), ("B", "A")] {
            let class = network.class(pin, &levels_of(&[(side, true)]), "Y", &expression).unwrap();
            eprintln!("nand2 {pin} with {side}=1: {class}");
            assert_eq!(class, StageClass::Single);
        }
    }

    #[test]
    fn garbled_lines_fail_with_their_line() {
        let cases = [
            (
                "transistor with too few nodes",
                NAND2.replace("NM1 N_M1_d B N_M1_s VSS nmos_rvt", "NM1 N_M1_d B nmos_rvt"),
                "NM1",
                "too few nodes",
            ),
            (
                "model neither nmos nor pmos",
                NAND2.replace("NM0 N_M0_d N_M0_g VSS VSS nmos_rvt", "NM0 N_M0_d N_M0_g VSS VSS res_rvt"),
                "NM0",
                "neither nmos nor pmos",
            ),
            (
                "RC instance without %",
                NAND2.replace("N_M1_s PM_NAND2_nokit%6", "N_M1_s PM_NAND2_nokit_6"),
                "x_PM_NAND2_nokit%6",
                "has no % net name",
            ),
            (
                "RC instance without its reference",
                NAND2.replace("x_PM_NAND2_nokit%6 vss ", "x_PM_NAND2_nokit%6 "),
                "x_PM_NAND2_nokit%6",
                "must list VSS",
            ),
            (
                "resistor in the cell body",
                NAND2.replace("cc_1 N_M0_d", "r_1 N_M0_d"),
                "r_1",
                "unsupported element r_1",
            ),
        ];
        for (case, text, part, message) in cases {
            eprintln!("garbled: {case}");
            let error = parse_error(&text, "NAND2_nokit");
            let line = line_of(&text, part);
            assert!(error.starts_with(&format!("case.sp:{line}: ")), "{case}: {error}");
            assert!(error.contains(message), "{case}: {error}");
        }
    }

    #[test]
    fn missing_parts_fail() {
        let error = parse_error(&NAND2.replace("cc_1 N_M0_d N_M1_d 0.01f\n.ends", ""), "NAND2_nokit");
        assert_eq!(error, format!("case.sp:{}: subcircuit NAND2_nokit has no .ends", line_of(NAND2, ".subckt NAND2")));
        let error = parse_error(NAND2, "NOR2_nokit");
        assert_eq!(error, "case.sp: no .subckt NOR2_nokit");
        let error = parse_error(&INVERTER.replace("VSS VDD A Y", "VDD A Y"), "INV_nokit");
        assert!(error.contains("has no VSS port"), "{error}");
        let error = parse_error(".subckt EMPTY_nokit VSS VDD A Y\ncc_1 A Y 0.01f\n.ends\n", "EMPTY_nokit");
        assert!(error.contains("has no transistors"), "{error}");
    }

    #[test]
    fn pins_outside_the_ports_fail() {
        let network = CellNetwork::parse(NAND2, "NAND2_nokit", "nand2.sp").unwrap();
        for pin in ["C", "VDD"] {
            let error = network.levels(&levels_of(&[("A", true), (pin, true)])).unwrap_err().to_string();
            eprintln!("refused: {error}");
            assert!(error.contains(&format!("{pin} is not among the signal ports of cell NAND2_nokit")), "{error}");
        }
        let error = class_error(&network, "C", &[("B", true)], "!(A * B)");
        assert!(error.contains("C is not among"), "{error}");
        let error = class_error(&network, "Y", &[("A", true), ("B", true)], "!(A * B)");
        assert!(error.contains("must be an input"), "{error}");
        let error = class_error(&network, "A", &[("a", true), ("B", true)], "!(A * B)");
        assert!(error.contains("must be an input apart from the side inputs"), "{error}");
    }

    #[test]
    fn missing_prepared_file_is_named() {
        let prepared = PreparedCell {
            name: "INV_nokit".to_string(),
            ports: Vec::new(),
            path: "/nonexistent/nokit/INV_nokit.sp".into(),
            transistors: 0,
        };
        let error = CellNetwork::read(&prepared).unwrap_err().to_string();
        eprintln!("refused: {error}");
        assert!(error.contains("/nonexistent/nokit/INV_nokit.sp"), "{error}");
    }

    #[test]
    fn shorted_netlists_fail_naming_the_net() {
        // An always-on NMOS from Y to VSS fights the PMOS when A is low
        let shorted = INVERTER.replace(".ends", "M2 Y VDD VSS VSS nmos_rvt L=2e-08 nfin=3\n.ends");
        let network = CellNetwork::parse(&shorted, "INV_nokit", "inv.sp").unwrap();
        let error = network.levels(&levels_of(&[("A", false)])).unwrap_err().to_string();
        eprintln!("refused: {error}");
        assert_eq!(error, "inv.sp: cell INV_nokit with A=0: net Y is driven to both rails");

        // An RC instance that joins the rails
        let joined = NAND2.replace("cc_1", "x_PM_NAND2_nokit%9 vss VDD VSS PM_NAND2_nokit%9\ncc_1");
        let error = parse_error(&joined, "NAND2_nokit");
        assert_eq!(error, "case.sp: cell NAND2_nokit joins VDD and VSS in net VSS");

        // A transistor straight across the rails
        let across = INVERTER.replace(".ends", "M2 VDD A VSS VSS nmos_rvt L=2e-08 nfin=3\n.ends");
        let network = CellNetwork::parse(&across, "INV_nokit", "inv.sp").unwrap();
        assert!(network.levels(&levels_of(&[("A", false)])).is_ok());
        let error = network.levels(&levels_of(&[("A", true)])).unwrap_err().to_string();
        eprintln!("refused: {error}");
        assert!(error.contains("transistor M2 joins VDD and VSS"), "{error}");
    }

    #[test]
    fn unsettled_and_floating_nets_fail() {
        let network = CellNetwork::parse(LATCH, "LATCH_nokit", "latch.sp").unwrap();
        for level in [false, true] {
            let error = network.levels(&levels_of(&[("A", level)])).unwrap_err().to_string();
            eprintln!("refused: {error}");
            assert!(error.ends_with("is left unknown"), "{error}");
        }

        // A gate on a net that nothing drives
        let open = INVERTER.replace(".ends", "M2 Y open VSS VSS nmos_rvt\n.ends");
        let network = CellNetwork::parse(&open, "INV_nokit", "inv.sp").unwrap();
        let error = network.levels(&levels_of(&[("A", true)])).unwrap_err().to_string();
        eprintln!("refused: {error}");
        assert!(error.ends_with("net open floats and gates transistor M2"), "{error}");
    }

    #[test]
    fn netlist_against_function() {
        let network = CellNetwork::parse(NAND2, "NAND2_nokit", "nand2.sp").unwrap();

        // Wrong function: AND instead of NAND
        let error = class_error(&network, "A", &[("B", true)], "A * B");
        assert!(
            error.ends_with("cell NAND2_nokit pin A state B=1: output Y is 1 in the netlist but 0 by the function with A=0"),
            "{error}"
        );

        // A state that holds the output
        let error = class_error(&network, "A", &[("B", false)], "!(A * B)");
        assert!(error.ends_with("state B=0: output Y does not switch"), "{error}");

        // A side input left out
        let error = class_error(&network, "A", &[], "!(A * B)");
        assert!(error.contains("net B floats"), "{error}");
    }
}
