// Gate and Miller split of pin capacitance

use anyhow::{Result, bail};

use crate::kit::capacitance_reports::{Effective, Output, Pick, PinFigures, StateValue};

/// C_miller below this fails the pin: the states were labelled wrong.
pub const MILLER_FLOOR_FF: f64 = -0.02;

/// Splits one pin and edge into C_switch, C_gate, C_miller, C_low and C_eff.
///
/// C_switch is the largest switching value. C_gate is the value with the output
/// held by an ideal source in the state that gave C_switch, so that C_miller,
/// their difference, is the charge of the output's swing alone; a state in which
/// side inputs hold the output would also change the charge of the cell's
/// internal nodes. C_low is the smallest of the full-window rows. C_eff is the
/// largest reference row, over every switching state and both charge points,
/// or none where the pin has no reference run.
pub fn split(rows: &[&StateValue]) -> Result<PinFigures> {
    let Some(first) = rows.first() else { bail!("no measured rows") };
    let context = format!("{} pin {} {} edge", first.cell, first.pin, first.edge);
    if rows.iter().any(|row| row.cell != first.cell || row.pin != first.pin || row.edge != first.edge) {
        bail!("{context}: rows of other pins or edges mixed in");
    }

    // Pick the largest switching value
    let switch = rows
        .iter()
        .filter(|row| row.output == Output::Switch)
        .max_by(|a, b| a.value_ff.total_cmp(&b.value_ff))
        .map(|row| Pick::of(row));
    let Some(switch) = switch else { bail!("{context}: no switching state") };

    // Pick the source-held value of the switching state
    let gate = match rows.iter().find(|row| row.output == Output::HeldBySource && row.state == switch.state) {
        Some(row) => Pick::of(row),
        None => bail!("{context}: no source-held run of state {}, which gave C_switch", switch.state),
    };

    // Pick the least full-window row
    let low = rows
        .iter()
        .filter(|row| !row.output.is_reference())
        .min_by(|a, b| a.value_ff.total_cmp(&b.value_ff))
        .map(|row| Pick::of(row))
        .expect("a switching row is a full-window row");

    // Pick the largest reference row, the first of equals
    let effective = rows.iter().filter(|row| row.output.is_reference()).fold(None, |best: Option<&&StateValue>, row| {
        match best {
            Some(found) if found.value_ff >= row.value_ff => Some(found),
            _ => Some(row),
        }
    });
    let effective = effective.map(|row| Effective {
        value_ff: row.value_ff,
        state: row.state.clone(),
        output: row.output,
        hash: row.hash.clone(),
    });

    let miller_ff = switch.value_ff - gate.value_ff;
    if miller_ff < MILLER_FLOOR_FF {
        bail!(
            "{context}: C_miller {miller_ff:.4} fF is below {MILLER_FLOOR_FF} fF (C_switch {:.4} in {}, C_gate {:.4} in {})",
            switch.value_ff,
            switch.state,
            gate.value_ff,
            gate.state
        );
    }
    Ok(PinFigures {
        cell: first.cell.clone(),
        pin: first.pin.clone(),
        edge: first.edge,
        switch,
        gate,
        miller_ff,
        low,
        effective,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::edge::Edge;

    fn row(state: &str, output: Output, value_ff: f64) -> StateValue {
        StateValue {
            cell: "NAND3xp33_ASAP7_75t_R".to_string(),
            pin: "A".to_string(),
            edge: Edge::Rise,
            state: state.to_string(),
            output,
            value_ff,
            hash: "0".repeat(64),
        }
    }

    #[test]
    fn gate_is_source_held_in_the_switching_state() {
        let rows = [
            row("B=1 C=1", Output::Switch, 0.51),
            row("B=1 C=1", Output::HeldBySource, 0.36),
            row("B=0 C=1", Output::HeldBySide, 0.30),
            row("B=1 C=0", Output::HeldBySide, 0.29),
            row("B=0 C=0", Output::HeldBySide, 0.31),
        ];
        let figures = split(&rows.iter().collect::<Vec<_>>()).unwrap();
        assert_eq!(figures.switch.value_ff, 0.51);
        // Not the least side-held value, 0.29
        assert_eq!((figures.gate.state.as_str(), figures.gate.value_ff), ("B=1 C=1", 0.36));
        assert!((figures.miller_ff - 0.15).abs() < 1e-12);
        assert_eq!(figures.low.value_ff, 0.29);
    }

    #[test]
    fn picks_in_both_orders() {
        let high = row("A=0", Output::Switch, 0.9);
        let low = row("A=1", Output::Switch, 0.8);
        let source_high = row("A=0", Output::HeldBySource, 0.7);
        let source_low = row("A=1", Output::HeldBySource, 0.6);
        for rows in [
            vec![&high, &low, &source_high, &source_low],
            vec![&source_low, &source_high, &low, &high],
        ] {
            let figures = split(&rows).unwrap();
            assert_eq!(figures.switch.state, "A=0");
            // C_gate follows the state of C_switch, not the least source-held value
            assert_eq!(figures.gate.value_ff, 0.7);
            assert_eq!(figures.low.value_ff, 0.6);
        }
        // A side-held row lower than the source-held one is never C_gate
        let side = row("A=1", Output::HeldBySide, 0.2);
        for rows in [vec![&side, &source_high, &high], vec![&high, &source_high, &side]] {
            assert_eq!(split(&rows).unwrap().gate.value_ff, 0.7);
        }
    }

    #[test]
    fn effective_is_the_largest_reference_row_in_both_orders() {
        let switch = row("A=0", Output::Switch, 0.83);
        let gate = row("A=0", Output::HeldBySource, 0.68);
        let inverting_end = row("A=0", Output::ReferenceEnd, 0.69);
        let following_input = row("A=1", Output::ReferenceInput, 0.79);
        let following_end = row("A=1", Output::ReferenceEnd, 0.86);
        for rows in [
            vec![&switch, &gate, &inverting_end, &following_input, &following_end],
            vec![&following_end, &following_input, &inverting_end, &gate, &switch],
        ] {
            let figures = split(&rows).unwrap();
            let effective = figures.effective.unwrap();
            eprintln!("C_eff {} fF from {} in state {}", effective.value_ff, effective.output.name(), effective.state);
            // From the state that did not give C_switch
            assert_eq!((effective.value_ff, effective.state.as_str()), (0.86, "A=1"));
            assert_eq!(effective.output, Output::ReferenceEnd);
            // Reference rows below C_gate never become C_low
            assert_eq!(figures.low.value_ff, 0.68);
        }
        let low_reference = row("A=1", Output::ReferenceInput, 0.2);
        assert_eq!(split(&[&switch, &gate, &low_reference]).unwrap().low.value_ff, 0.68);

        // No reference run gives no C_eff
        assert!(split(&[&switch, &gate]).unwrap().effective.is_none());
    }

    #[test]
    fn miller_floor() {
        let switch = row("B=1 C=1", Output::Switch, 0.50);
        let just_inside = row("B=1 C=1", Output::HeldBySource, 0.5199);
        assert!(split(&[&switch, &just_inside]).is_ok());
        let just_past = row("B=1 C=1", Output::HeldBySource, 0.5201);
        let error = split(&[&switch, &just_past]).unwrap_err();
        assert!(error.to_string().contains("C_miller"), "{error}");
    }

    #[test]
    fn missing_rows_fail() {
        assert!(split(&[]).is_err());
        let held = row("B=0 C=1", Output::HeldBySide, 0.3);
        assert!(split(&[&held]).is_err());
        // Side-held rows alone give no C_gate
        let switching = row("B=1 C=1", Output::Switch, 0.5);
        assert!(split(&[&switching, &held]).unwrap_err().to_string().contains("no source-held run"));
        let switch = row("A=0", Output::Switch, 0.9);
        let other_state = row("A=1", Output::HeldBySource, 0.6);
        assert!(split(&[&switch, &other_state]).is_err());
    }
}
