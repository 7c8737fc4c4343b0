// Ring oscillator period

use anyhow::{Result, anyhow, bail};

use super::timer::{Cut, Graph, Timed};
use super::EdgeTiming;
use crate::edge::{Edge, PerEdge};

/// Largest slew move in a lap that ends the iteration, in ps.
pub const SLEW_TOLERANCE_PS: f64 = 0.001;

/// Most laps before the period fails.
pub const MAX_LAPS: usize = 100;

/// Slew at the opened loop input on the first lap, in ps.
const START_SLEW_PS: f64 = 10.0;

/// One stage of the ring with its delays and output slews per output edge.
#[derive(Debug, Clone, PartialEq)]
pub struct StageTiming {
    pub instance: String,
    pub cell: String,
    pub inverting: bool,
    pub delay_ps: PerEdge<f64>,
    pub slew_ps: PerEdge<f64>,
}

/// The calculator's ring period: the sum over the stages of the rise and fall delays.
#[derive(Debug, Clone, PartialEq)]
pub struct RingTiming {
    pub stages: Vec<StageTiming>,
    pub period_ps: f64,
    pub laps: usize,
}

/// Counts the ring's inverting stages under the constants of a run; an even
/// count latches and is refused.
pub fn check_parity(graph: &Graph, timed: &Timed) -> Result<usize> {
    let ring = graph.ring_loop()?.ok_or_else(|| anyhow!("the netlist has no loop, so it is no ring"))?;
    let mut inverting = 0;
    for stage in &ring.stages {
        if graph.stage_inverts(stage, timed)? {
            inverting += 1;
        }
    }
    if inverting % 2 == 0 {
        let names: Vec<String> = ring.stages.iter().map(|stage| graph.stage_label(stage).0).collect();
        bail!(
            "the ring {} has {inverting} inverting stages of {}, an even count, which latches instead of oscillating",
            names.join(" -> "),
            ring.stages.len()
        );
    }
    Ok(inverting)
}

/// Times a ring: slews are carried around the opened loop until no slew at
/// the opening moves by more than the tolerance. `time` times the graph with
/// the loop opened at a cut.
pub fn ring_timing(graph: &Graph, time: &dyn Fn(&Cut) -> Result<Timed>) -> Result<RingTiming> {
    let ring = graph.ring_loop()?.ok_or_else(|| anyhow!("the netlist has no loop, so it is no ring"))?;
    let last = ring.stages.last().expect("a loop holds a stage").output;
    let start = EdgeTiming { arrival_ps: 0.0, slew_ps: START_SLEW_PS };
    let mut cut = Cut { node: ring.cut, timing: PerEdge { rise: start, fall: start } };

    for lap in 1..=MAX_LAPS {
        let timed = time(&cut)?;
        if lap == 1 {
            check_parity(graph, &timed)?;
        }

        // Carry the last stage's slews to the opening
        let mut moved: f64 = 0.0;
        let mut next = cut;
        for edge in Edge::BOTH {
            let slew = timed.slew(last, edge);
            moved = moved.max((slew - cut.timing.get(edge).slew_ps).abs());
            next.timing.set(edge, EdgeTiming { arrival_ps: 0.0, slew_ps: slew });
        }
        if moved > SLEW_TOLERANCE_PS {
            cut = next;
            continue;
        }

        // Sum the stage delays
        let mut stages = Vec::with_capacity(ring.stages.len());
        let mut period = 0.0;
        for stage in &ring.stages {
            let (instance, cell) = graph.stage_label(stage);
            let mut delay = PerEdge::default();
            let mut slew = PerEdge::default();
            for edge in Edge::BOTH {
                let value = timed
                    .step_delay(stage.output, edge)
                    .ok_or_else(|| anyhow!("ring stage {instance} has no {edge} arrival at {}", graph.node_name(stage.output)))?;
                delay.set(edge, value);
                slew.set(edge, timed.slew(stage.output, edge));
                period += value;
            }
            stages.push(StageTiming { instance, cell, inverting: graph.stage_inverts(stage, &timed)?, delay_ps: delay, slew_ps: slew });
        }
        return Ok(RingTiming { stages, period_ps: period, laps: lap });
    }
    bail!("the ring's slews still moved by more than {SLEW_TOLERANCE_PS} ps after {MAX_LAPS} laps")
}

/// The ring report: one row per stage, then the period.
pub fn report(timing: &RingTiming) -> String {
    let mut text = String::from("stage            cell                      inverts  rise_ps   fall_ps   rise_slew  fall_slew\n");
    for stage in &timing.stages {
        text += &format!(
            "{:<16} {:<25} {:<8} {:>8.4} {:>9.4} {:>10.4} {:>10.4}\n",
            stage.instance,
            stage.cell,
            if stage.inverting { "yes" } else { "no" },
            stage.delay_ps.rise,
            stage.delay_ps.fall,
            stage.slew_ps.rise,
            stage.slew_ps.fall
        );
    }
    text += &format!("period {:.4} ps (sum of the stages' rise and fall delays), {} laps\n", timing.period_ps, timing.laps);
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parser::parse;
    use crate::liberty::timing::TimingLibrary;
    use crate::sta::loads::LibertyLoads;
    use crate::sta::sdc::parse_sdc;
    use crate::sta::verilog::parse_verilog;

    /// An inverter with one-axis tables: delay and slew grow with the input slew.
    const RING_LIBRARY: &str = r#"
library (ringlib) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  lu_table_template (slew_only) { variable_1 : input_net_transition; index_1 ("0, 20"); }
  cell (INVR) {
    pin (A) { direction : input; capacitance : 1.0; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (slew_only) { values ("10, 14"); }
        cell_fall (slew_only) { values ("8, 10"); }
        rise_transition (slew_only) { values ("10, 15"); }
        fall_transition (slew_only) { values ("6, 8"); }
      }
    }
  }
  cell (BUFR) {
    pin (A) { direction : input; capacitance : 1.0; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (slew_only) { values ("5, 5"); }
        cell_fall (slew_only) { values ("5, 5"); }
        rise_transition (slew_only) { values ("4, 4"); }
        fall_transition (slew_only) { values ("4, 4"); }
      }
    }
  }
}
"#;

    fn ring(verilog: &str) -> Result<RingTiming> {
        let tree = parse(RING_LIBRARY, "ring.lib")?;
        let libraries = vec![TimingLibrary::from_tree(&tree, "ring.lib")?];
        let netlist = parse_verilog(verilog, "ring.v")?;
        let constraints = parse_sdc("", "ring.sdc", &netlist)?;
        let graph = Graph::build(&netlist, &libraries)?;
        let loads = graph.net_loads(&constraints, &LibertyLoads)?;
        ring_timing(&graph, &|cut| graph.time_with(&constraints, &loads, Some(cut)))
    }

    #[test]
    fn three_inverters_by_hand() {
        eprintln!("timing a ring of three INVR");
        let verilog = "module r;\n  wire a, b, c;\n  INVR u1 (.A(c), .Y(a));\n  INVR u2 (.A(a), .Y(b));\n  INVR u3 (.A(b), .Y(c));\nendmodule\n";
        let timed = ring(verilog).unwrap();
        // A rising output of INVR (slew r) is driven by a falling input (slew f) and
        // the reverse: r = 10 + f / 4, f = 6 + r / 10, so r = 11.5 / 0.975 and f = 6 + r / 10
        let rise_slew = 11.5 / 0.975;
        let fall_slew = 6.0 + rise_slew / 10.0;
        let stage = &timed.stages[0];
        assert!((stage.slew_ps.rise - rise_slew).abs() < 1e-3, "{stage:?}");
        assert!((stage.slew_ps.fall - fall_slew).abs() < 1e-3, "{stage:?}");
        // Delays: rise 10 + f / 5, fall 8 + r / 10; period three times their sum
        let period = 3.0 * (10.0 + fall_slew / 5.0 + 8.0 + rise_slew / 10.0);
        assert!((timed.period_ps - period).abs() < 1e-3, "{} against {period}", timed.period_ps);
        assert_eq!(timed.stages.iter().filter(|stage| stage.inverting).count(), 3);
        eprintln!("{}", report(&timed));
    }

    #[test]
    fn even_ring_is_refused() {
        let verilog = "module r;\n  wire a, b, c;\n  INVR u1 (.A(c), .Y(a));\n  INVR u2 (.A(a), .Y(b));\n  BUFR u3 (.A(b), .Y(c));\nendmodule\n";
        let error = ring(verilog).unwrap_err().to_string();
        eprintln!("{error}");
        assert!(error.contains("2 inverting stages of 3") && error.contains("latches"), "{error}");
    }

    #[test]
    fn no_loop_and_two_loops_fail() {
        let open = "module r (a, y);\n  input a;\n  output y;\n  INVR u1 (.A(a), .Y(y));\nendmodule\n";
        assert!(ring(open).unwrap_err().to_string().contains("no loop"));
        let two = "module r;\n  wire a, b, c, d;\n  INVR u1 (.A(b), .Y(a));\n  INVR u2 (.A(a), .Y(b));\n  INVR u3 (.A(d), .Y(c));\n  INVR u4 (.A(c), .Y(d));\nendmodule\n";
        let error = ring(two).unwrap_err().to_string();
        assert!(error.contains("second loop"), "{error}");
    }
}
