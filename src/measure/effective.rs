// Effective input capacitance at the reference point

use anyhow::{Context, Result, bail};

use super::sense::{INPUT_SLEW_PS, LoadPoint};
use super::tables::ArcTable;
use crate::edge::Edge;
use crate::kit::capacitance_reports::{Effective, PinFigures};
use crate::kit::thresholds::Thresholds;

/// The reference point of an arc's table: the reference input slew and the
/// middle load of the kit's grid, refinement's added loads left out.
pub fn reference_point(table: &ArcTable) -> Result<(usize, usize)> {
    let kit_loads: Vec<f64> =
        table.grid.loads_ff.iter().filter(|load| !table.added_loads_ff.contains(load)).copied().collect();
    if kit_loads.is_empty() {
        bail!("{}: no kit loads in the grid", table.name);
    }
    let load = LoadPoint::Reference.pick(&kit_loads);
    let slew = table
        .grid
        .slews_ps
        .iter()
        .position(|slew| *slew == INPUT_SLEW_PS)
        .with_context(|| format!("{}: the grid has no {INPUT_SLEW_PS} ps slew", table.name))?;
    let load = table.grid.loads_ff.iter().position(|value| *value == load).expect("a kit load is in the grid");
    Ok((slew, load))
}

/// Output edge that an input edge gives in a table's state.
pub fn output_edge(table: &ArcTable, input: Edge) -> Edge {
    if table.group.state.output_high_pin { input } else { input.opposite() }
}

/// C_eff of a pin and input edge from its figures and its pin's tables:
/// C_gate plus C_miller times the share of the output's swing made when the
/// driver, an edge of the reference slew, crosses its end threshold. The
/// output's delay and slew are the measured point of the table of the state
/// that gave C_switch.
pub fn effective(figures: &PinFigures, tables: &[ArcTable], thresholds: &Thresholds) -> Result<Effective> {
    let place = format!("{} pin {} {} edge", figures.cell, figures.pin, figures.edge);
    let state = &figures.switch.state;
    let table = tables
        .iter()
        .find(|table| table.group.pin == figures.pin && table.group.state.label() == *state)
        .with_context(|| format!("{place}: no timing table of state {state}, which gave C_switch"))?;
    let (i, j) = reference_point(table)?;

    // Read the output at the reference point
    let output_edge = output_edge(table, figures.edge);
    let delay_ps = table.delay_ps.of(output_edge)[i][j];
    let output_slew_ps = table.slew_ps.of(output_edge)[i][j];
    let share = thresholds.swung_share(INPUT_SLEW_PS, figures.edge, delay_ps, output_slew_ps, output_edge);
    Ok(Effective {
        value_ff: figures.gate.value_ff + share * figures.miller_ff,
        share,
        input_slew_ps: INPUT_SLEW_PS,
        load_ff: table.grid.loads_ff[j],
        output_edge,
        delay_ps,
        output_slew_ps,
        hash: table.hashes[i][j].clone(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::edge::PerEdge;
    use crate::kit::capacitance_reports::{Output, Pick};
    use crate::kit::states::State;
    use crate::liberty::timing::TimingSense;
    use crate::measure::arcs::ArcGroup;
    use crate::measure::tables::Grid;

    fn table(state: &[(&str, bool)], output_high_pin: bool, added_loads_ff: Vec<f64>) -> ArcTable {
        let grid = Grid { slews_ps: vec![5.0, 20.0, 80.0], loads_ff: vec![0.5, 1.0, 1.5, 2.0, 4.0] };
        let values = |base: f64| -> Vec<Vec<f64>> {
            (0..3).map(|i| (0..5).map(|j| base + 10.0 * i as f64 + j as f64).collect()).collect()
        };
        ArcTable {
            name: "NAND2_nokit/A".to_string(),
            group: ArcGroup {
                pin: "A".to_string(),
                output: "Y".to_string(),
                state: State {
                    side: state.iter().map(|(name, level)| (name.to_string(), *level)).collect(),
                    output_low_pin: !output_high_pin,
                    output_high_pin,
                },
                sense: if output_high_pin { TimingSense::PositiveUnate } else { TimingSense::NegativeUnate },
                condition: None,
            },
            grid,
            delay_ps: PerEdge { rise: values(100.0), fall: values(200.0) },
            slew_ps: PerEdge { rise: values(300.0), fall: values(400.0) },
            steps_ps: vec![vec![0.5; 5]; 3],
            hashes: (0..3).map(|i| (0..5).map(|j| format!("{i}{j}")).collect()).collect(),
            added_slews_ps: Vec::new(),
            added_loads_ff,
        }
    }

    fn figures(state: &str, edge: Edge) -> PinFigures {
        let pick = |value_ff, output| Pick { value_ff, state: state.to_string(), output };
        PinFigures {
            cell: "NAND2_nokit".to_string(),
            pin: "A".to_string(),
            edge,
            switch: pick(0.6, Output::Switch),
            gate: pick(0.4, Output::HeldBySource),
            miller_ff: 0.2,
            low: pick(0.35, Output::HeldBySide),
            effective: None,
        }
    }

    #[test]
    fn reference_point_skips_added_loads() {
        // Kit loads 0.5, 1.0, 2.0, 4.0: the middle is 1.0; with 1.5 counted it would be 1.5
        assert_eq!(reference_point(&table(&[], false, vec![1.5])).unwrap(), (1, 1));
        assert_eq!(reference_point(&table(&[], false, Vec::new())).unwrap(), (1, 2));
    }

    #[test]
    fn grid_without_the_reference_slew_fails() {
        let mut without = table(&[], false, Vec::new());
        without.grid.slews_ps = vec![5.0, 10.0, 80.0];
        let error = reference_point(&without).unwrap_err().to_string();
        assert!(error.contains("no 20 ps slew"), "{error}");
    }

    #[test]
    fn effective_by_hand() {
        let thresholds = Thresholds::kit_like();
        // Inverting state: a rising input gives a falling output, read from the
        // fall tables at slew 20 ps (row 1) and load 1.5 fF (column 2)
        let tables = [table(&[("B", false)], false, Vec::new()), table(&[("B", true)], false, Vec::new())];
        let found = effective(&figures("B=1", Edge::Rise), &tables, &thresholds).unwrap();
        assert_eq!(found.output_edge, Edge::Fall);
        assert_eq!((found.delay_ps, found.output_slew_ps, found.load_ff), (212.0, 412.0, 1.5));
        assert_eq!(found.hash, "12");
        let share = thresholds.swung_share(20.0, Edge::Rise, 212.0, 412.0, Edge::Fall);
        assert!((found.value_ff - (0.4 + share * 0.2)).abs() < 1e-12);
        assert_eq!(found.share, share);

        // The same figures on the falling edge read the rise tables
        let found = effective(&figures("B=1", Edge::Fall), &tables, &thresholds).unwrap();
        assert_eq!((found.output_edge, found.delay_ps), (Edge::Rise, 112.0));
    }

    #[test]
    fn share_moves_the_value_between_gate_and_switch() {
        // Kit-like thresholds: a 20 ps (10-90) driver edge swings in 25 ps and ends
        // 10 ps after its 50 % point. An output 50 % at 0 ps with a 16 ps slew
        // swings from -10 to 10 ps, so it is done by then; one 50 % at 40 ps has
        // not started.
        let thresholds = Thresholds::kit_like();
        let mut early = table(&[], true, Vec::new());
        early.delay_ps.rise[1][2] = 0.0;
        early.slew_ps.rise[1][2] = 16.0;
        let found = effective(&figures("-", Edge::Rise), &[early.clone()], &thresholds).unwrap();
        assert_eq!(found.share, 1.0);
        assert!((found.value_ff - 0.6).abs() < 1e-12);
        early.delay_ps.rise[1][2] = 40.0;
        let found = effective(&figures("-", Edge::Rise), &[early], &thresholds).unwrap();
        assert_eq!(found.share, 0.0);
        assert!((found.value_ff - 0.4).abs() < 1e-12);
    }

    #[test]
    fn state_without_a_table_fails() {
        let tables = [table(&[("B", true)], false, Vec::new())];
        let error = effective(&figures("B=0", Edge::Rise), &tables, &Thresholds::kit_like()).unwrap_err().to_string();
        assert!(error.contains("no timing table of state B=0"), "{error}");
    }
}
