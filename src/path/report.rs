// The path report

use std::fmt::Write;
use std::path::PathBuf;

use super::PathRequest;
use super::cut::{CutNetlist, ReceiverKind, Traced};
use super::models::ModelPath;
use super::run::{SpicePath, StartRamp};
use crate::edge::Edge;
use crate::sta::LoadModel;
use crate::sta::timer::Graph;

/// One stage as the report prints it.
#[derive(Debug, Clone, PartialEq)]
pub struct StageRow {
    pub pin: String,
    pub from: String,
    pub cell: String,
    pub edge: Edge,
    /// Side levels, on an instance's first stage.
    pub state: String,
    /// STA's delay, slew and load per model, in the order of `LoadModel::ALL`.
    pub delay_ps: [f64; 4],
    pub slew_ps: [f64; 4],
    pub load_ff: [f64; 4],
    /// ngspice's delay and slew.
    pub spice_delay_ps: f64,
    pub spice_slew_ps: f64,
}

/// One receiver of a path net with its capacitance per model.
#[derive(Debug, Clone, PartialEq)]
pub struct ReceiverRow {
    pub net: String,
    pub edge: Edge,
    pub pin: String,
    pub cell: String,
    pub kind: ReceiverKind,
    pub capacitance_ff: [f64; 4],
}

/// Everything `ucslew path` prints.
#[derive(Debug, Clone)]
pub struct PathReport {
    pub design: String,
    pub flavour: String,
    pub corner: String,
    pub start: String,
    pub start_edge: Edge,
    pub register: Option<String>,
    pub end: String,
    pub end_edge: Edge,
    pub ramp: StartRamp,
    pub stages: Vec<StageRow>,
    pub receivers: Vec<ReceiverRow>,
    /// Side states of the path's instances: instance, cell, levels, source.
    pub states: Vec<(String, String, String, String)>,
    /// Receiver cells' side levels: instance, cell, state.
    pub receiver_states: Vec<(String, String, String)>,
    /// The deck's lumped capacitors: port, fF, what they stand for.
    pub lumped: Vec<(String, f64, String)>,
    /// Start arrival and path delay per model, in ps; miller's load iterations.
    pub start_arrival_ps: [f64; 4],
    pub delay_ps: [f64; 4],
    pub miller_iterations: usize,
    pub spice_delay_ps: f64,
    pub deck: PathBuf,
    pub hash: String,
    pub cut_cells: usize,
    /// Where each cell's pin figures came from.
    pub figure_sources: Vec<(String, String)>,
    pub seconds: f64,
}

/// Error in per cent of a reference.
pub fn error_pct(value: f64, reference: f64) -> f64 {
    100.0 * (value / reference - 1.0)
}

impl PathReport {
    #[allow(clippy::too_many_arguments)]
    pub fn new(
        request: &PathRequest,
        graph: &Graph,
        traced: &Traced,
        cut: &CutNetlist,
        models: Vec<ModelPath>,
        spice: SpicePath,
        ramp: StartRamp,
        figure_sources: Vec<(String, String)>,
        seconds: f64,
    ) -> PathReport {
        let per_model = |pick: &dyn Fn(&ModelPath) -> f64| -> [f64; 4] { std::array::from_fn(|index| pick(&models[index])) };
        let mut stages = Vec::new();
        for (index, stage) in traced.stages.iter().enumerate() {
            let first = traced.stages.iter().position(|other| other.instance == stage.instance) == Some(index);
            let state = match traced.states.iter().find(|state| state.instance == stage.instance) {
                Some(state) if first => state.label(),
                _ => String::new(),
            };
            stages.push(StageRow {
                pin: graph.nodes[stage.to].name.clone(),
                from: graph.nodes[stage.from].pin.clone(),
                cell: stage.cell.clone(),
                edge: stage.to_edge,
                state,
                delay_ps: per_model(&|model| model.stages[index].delay_ps),
                slew_ps: per_model(&|model| model.stages[index].slew_ps),
                load_ff: per_model(&|model| model.stages[index].load_ff),
                spice_delay_ps: spice.stages[index].0,
                spice_slew_ps: spice.stages[index].1,
            });
        }
        let mut receivers = Vec::new();
        for (net_index, net) in traced.nets.iter().enumerate() {
            for (receiver_index, receiver) in net.receivers.iter().enumerate() {
                receivers.push(ReceiverRow {
                    net: net.name.clone(),
                    edge: net.edge,
                    pin: receiver.name.clone(),
                    cell: receiver.cell.clone(),
                    kind: receiver.kind,
                    capacitance_ff: per_model(&|model| model.receivers[net_index][receiver_index]),
                });
            }
        }
        let end = traced.points.last().expect("a path");
        PathReport {
            design: request.netlist.display().to_string(),
            flavour: request.flavour.clone(),
            corner: request.corner.clone(),
            start: graph.nodes[traced.start].name.clone(),
            start_edge: traced.start_edge,
            register: traced.register.clone(),
            end: end.pin.clone(),
            end_edge: end.edge,
            ramp,
            stages,
            receivers,
            states: traced
                .states
                .iter()
                .map(|state| (state.name.clone(), state.cell.clone(), state.label(), state.source.clone()))
                .collect(),
            receiver_states: cut.receiver_states.clone(),
            lumped: cut.loads.clone(),
            start_arrival_ps: per_model(&|model| model.start_arrival_ps),
            delay_ps: per_model(&|model| model.delay_ps()),
            miller_iterations: models[3].iterations,
            spice_delay_ps: spice.delay_ps,
            deck: spice.deck.clone(),
            hash: spice.hash.clone(),
            cut_cells: cut.netlist.instances.len(),
            figure_sources,
            seconds,
        }
    }

    /// Error of each model's path delay against ngspice, in per cent.
    pub fn delay_errors_pct(&self) -> [f64; 4] {
        std::array::from_fn(|index| error_pct(self.delay_ps[index], self.spice_delay_ps))
    }

    /// The model whose path delay lies closest to ngspice's, the first of equals.
    pub fn least_error(&self) -> (LoadModel, f64) {
        let errors = self.delay_errors_pct();
        let mut best = 0;
        for index in 1..4 {
            if errors[index].abs() < errors[best].abs() {
                best = index;
            }
        }
        (LoadModel::ALL[best], errors[best])
    }

    /// The stage whose `liberty` delay lies farthest from ngspice's, the first of equals.
    pub fn largest_gap(&self) -> Option<(usize, &StageRow)> {
        let gap = |row: &StageRow| (row.delay_ps[0] - row.spice_delay_ps).abs();
        let mut found: Option<(usize, &StageRow)> = None;
        for (index, row) in self.stages.iter().enumerate() {
            if found.is_none_or(|(_, kept)| gap(row) > gap(kept)) {
                found = Some((index, row));
            }
        }
        found
    }

    /// The printed report.
    pub fn text(&self) -> String {
        let mut text = String::new();
        let names = LoadModel::ALL.map(LoadModel::name);
        let _ = writeln!(text, "Path: {} {} to {} {} in {} ({} {})", self.start, self.start_edge, self.end, self.end_edge, self.design, self.flavour, self.corner);
        if let Some(register) = &self.register {
            let _ = writeln!(text, "Start: the output of register {register}, which the cut leaves out; a ramp drives its net");
        }
        let _ = writeln!(
            text,
            "Cut: {} stages, {} cells at transistor level: the path's cells and every other receiver of each path net",
            self.stages.len(),
            self.cut_cells
        );
        let _ = writeln!(text, "Left out:");
        for line in [
            "wires, which the netlist does not have",
            "loads beyond the first receivers: each receiver's outputs carry their nets' liberty load, the larger of rise and fall, as one capacitor",
            "register pins on path nets: each is a capacitor of its Liberty capacitance for the net's edge",
            "the drivers of side inputs: every side input sits at DC",
            "nets off the path keep their liberty loads under every model",
        ] {
            let _ = writeln!(text, "  {line}");
        }
        let raised = if self.ramp.raised() {
            format!(" (STA's slew {:.4} ps is under the 1 ps floor)", self.ramp.sta_slew_ps)
        } else {
            String::new()
        };
        let _ = writeln!(text, "Start ramp: {:.4} ps slew, STA's {:.4} ps{raised}", self.ramp.slew_ps, self.ramp.sta_slew_ps);
        let _ = writeln!(text, "Deck: {} (sha256 {}; `ucslew deck {}` prints it)", self.deck.display(), self.hash, self.hash);
        let _ = writeln!(text);

        // Stages
        let _ = writeln!(text, "Stage delays in ps; error against ngspice in %");
        let _ = writeln!(
            text,
            "{:>3}  {:<28} {:<4} {:<18} {:>9} {:>9} {:>9} {:>9} {:>9} {:>8} {:>8} {:>8} {:>8}",
            "#", "pin", "edge", "cell", names[0], names[1], names[2], names[3], "ngspice", "liberty%", "gate%", "switch%", "miller%"
        );
        for (index, row) in self.stages.iter().enumerate() {
            let _ = write!(
                text,
                "{:>3}  {:<28} {:<4} {:<18} {:>9.4} {:>9.4} {:>9.4} {:>9.4} {:>9.4}",
                index + 1,
                row.pin,
                row.edge.name(),
                row.cell.trim_end_matches(&format!("_ASAP7_75t_{}", self.flavour)),
                row.delay_ps[0],
                row.delay_ps[1],
                row.delay_ps[2],
                row.delay_ps[3],
                row.spice_delay_ps
            );
            for value in row.delay_ps {
                let _ = write!(text, " {:>+8.2}", error_pct(value, row.spice_delay_ps));
            }
            let _ = writeln!(text);
        }
        let _ = writeln!(text);
        let _ = writeln!(text, "Stage output slews in ps and loads in fF");
        let _ = writeln!(
            text,
            "{:>3}  {:<28} {:>9} {:>9} {:>9} {:>9} {:>9} {:>8} {:>8} {:>8} {:>8}",
            "#", "pin", names[0], names[1], names[2], names[3], "ngspice", "load_lib", "gate", "switch", "miller"
        );
        for (index, row) in self.stages.iter().enumerate() {
            let _ = writeln!(
                text,
                "{:>3}  {:<28} {:>9.4} {:>9.4} {:>9.4} {:>9.4} {:>9.4} {:>8.4} {:>8.4} {:>8.4} {:>8.4}",
                index + 1,
                row.pin,
                row.slew_ps[0],
                row.slew_ps[1],
                row.slew_ps[2],
                row.slew_ps[3],
                row.spice_slew_ps,
                row.load_ff[0],
                row.load_ff[1],
                row.load_ff[2],
                row.load_ff[3]
            );
        }
        let _ = writeln!(text);

        // Receivers and states
        let _ = writeln!(text, "Receivers of the path nets, capacitance in fF for the net's edge");
        let _ = writeln!(
            text,
            "{:<28} {:<4} {:<28} {:<18} {:<8} {:>8} {:>8} {:>8} {:>8}",
            "net", "edge", "pin", "cell", "in cut", names[0], names[1], names[2], names[3]
        );
        for row in &self.receivers {
            let _ = writeln!(
                text,
                "{:<28} {:<4} {:<28} {:<18} {:<8} {:>8.4} {:>8.4} {:>8.4} {:>8.4}",
                row.net,
                row.edge.name(),
                row.pin,
                row.cell.trim_end_matches(&format!("_ASAP7_75t_{}", self.flavour)),
                row.kind.name(),
                row.capacitance_ff[0],
                row.capacitance_ff[1],
                row.capacitance_ff[2],
                row.capacitance_ff[3]
            );
        }
        let _ = writeln!(text);
        let _ = writeln!(text, "Side inputs of the path's cells (* a constant of the design)");
        for (instance, cell, levels, source) in &self.states {
            let _ = writeln!(text, "  {instance} ({cell}): {levels}; {source}");
        }
        if !self.receiver_states.is_empty() {
            let _ = writeln!(text, "Side inputs of the other receivers: the state of their C_switch");
            for (instance, cell, state) in &self.receiver_states {
                let _ = writeln!(text, "  {instance} ({cell}): {state}");
            }
        }
        let _ = writeln!(text, "Lumped capacitors of the deck, fF");
        for (port, value, what) in &self.lumped {
            let _ = writeln!(text, "  {port}: {value:.4} ({what})");
        }
        let _ = writeln!(text, "Pin figures");
        for (cell, source) in &self.figure_sources {
            let _ = writeln!(text, "  {cell}: {source}");
        }
        let _ = writeln!(text);

        // Arrival per model
        let _ = writeln!(text, "Path delay from the start's edge to the end, and arrival at the end, in ps");
        let errors = self.delay_errors_pct();
        for (index, name) in names.iter().enumerate() {
            let iterations = if LoadModel::ALL[index] == LoadModel::Miller {
                format!(" (loads settled in {} runs)", self.miller_iterations)
            } else {
                String::new()
            };
            let _ = writeln!(
                text,
                "  {name:<8} delay {:>10.4}  arrival {:>10.4}  error {:>+7.2} %{iterations}",
                self.delay_ps[index],
                self.start_arrival_ps[index] + self.delay_ps[index],
                errors[index]
            );
        }
        let _ = writeln!(
            text,
            "  {:<8} delay {:>10.4}  arrival {:>10.4}  (start arrival of liberty)",
            "ngspice",
            self.spice_delay_ps,
            self.start_arrival_ps[0] + self.spice_delay_ps
        );
        let _ = writeln!(text, "Run time: {:.1} s", self.seconds);
        let (model, error) = self.least_error();
        let gap = match self.largest_gap() {
            Some((index, row)) => format!(
                "; largest gap: stage {} {} {}, liberty {:.4} ps against ngspice {:.4} ps ({:+.4} ps)",
                index + 1,
                row.pin,
                row.edge.name(),
                row.delay_ps[0],
                row.spice_delay_ps,
                row.delay_ps[0] - row.spice_delay_ps
            ),
            None => String::new(),
        };
        let _ = writeln!(text, "Least error: {} ({error:+.2} %){gap}", model.name());
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A report of two stages with the given liberty and ngspice stage delays and path delays.
    fn report(stage_delays: [(f64, f64); 2], delays: [f64; 4], spice: f64) -> PathReport {
        let row = |(liberty, spice): (f64, f64)| StageRow {
            pin: "u1/Y".to_string(),
            from: "A".to_string(),
            cell: "INVx1_ASAP7_75t_R".to_string(),
            edge: Edge::Rise,
            state: String::new(),
            delay_ps: [liberty; 4],
            slew_ps: [5.0; 4],
            load_ff: [1.0; 4],
            spice_delay_ps: spice,
            spice_slew_ps: 5.0,
        };
        PathReport {
            design: "case.v".to_string(),
            flavour: "R".to_string(),
            corner: "tt".to_string(),
            start: "a".to_string(),
            start_edge: Edge::Rise,
            register: None,
            end: "y".to_string(),
            end_edge: Edge::Fall,
            ramp: StartRamp::of(0.0),
            stages: stage_delays.into_iter().map(row).collect(),
            receivers: Vec::new(),
            states: Vec::new(),
            receiver_states: Vec::new(),
            lumped: Vec::new(),
            start_arrival_ps: [62.0; 4],
            delay_ps: delays,
            miller_iterations: 3,
            spice_delay_ps: spice,
            deck: PathBuf::from("deck.sp"),
            hash: "0".repeat(64),
            cut_cells: 2,
            figure_sources: Vec::new(),
            seconds: 1.0,
        }
    }

    #[test]
    fn errors_by_hand() {
        let found = report([(10.0, 11.0), (20.0, 18.0)], [110.0, 95.0, 108.0, 101.0], 100.0);
        let errors = found.delay_errors_pct();
        eprintln!("{errors:?}");
        for (error, expected) in errors.iter().zip([10.0, -5.0, 8.0, 1.0]) {
            assert!((error - expected).abs() < 1e-9, "{error} {expected}");
        }
        assert_eq!(found.least_error().0, LoadModel::Miller);
        let text = found.text();
        eprintln!("{text}");
        assert!(text.contains("(STA's slew 0.0000 ps is under the 1 ps floor)"), "{text}");
        assert!(text.lines().last().unwrap().starts_with("Least error: miller (+1.00 %); largest gap: stage 2 u1/Y rise"), "{text}");
    }

    #[test]
    fn least_error_and_largest_gap_in_both_orders() {
        // Equal sizes of error, either sign: the first model in order wins
        for (delays, expected) in [
            ([104.0, 96.0, 110.0, 120.0], LoadModel::Liberty),
            ([120.0, 96.0, 110.0, 103.0], LoadModel::Miller),
            ([120.0, 97.0, 110.0, 103.0], LoadModel::Gate),
        ] {
            let found = report([(10.0, 11.0), (20.0, 18.0)], delays, 100.0);
            eprintln!("{delays:?}: {:?}", found.least_error());
            assert_eq!(found.least_error().0, expected);
        }
        for (stages, expected) in [([(10.0, 13.0), (20.0, 18.0)], 0), ([(10.0, 11.0), (20.0, 23.0)], 1), ([(10.0, 12.0), (20.0, 18.0)], 0)] {
            let found = report(stages, [100.0; 4], 100.0);
            let (index, _) = found.largest_gap().unwrap();
            eprintln!("{stages:?}: stage {}", index + 1);
            assert_eq!(index, expected);
        }
    }
}
