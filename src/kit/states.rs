// Side states of a cell's pin

use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

use crate::config::CellEntry;
use crate::logic::{Expression, assignments};

/// One assignment of the side inputs, with the output it gives at each pin level.
#[derive(Debug, Clone, PartialEq)]
pub struct State {
    pub side: Vec<(String, bool)>,
    pub output_low_pin: bool,
    pub output_high_pin: bool,
}

impl State {
    pub fn switches(&self) -> bool {
        self.output_low_pin != self.output_high_pin
    }

    /// Side levels as "B=1 C=0", or "-" for a one-input cell.
    pub fn label(&self) -> String {
        side_label(&self.side)
    }
}

/// One assignment of the side inputs, with every output's level at each pin
/// level, in output order.
#[derive(Debug, Clone, PartialEq)]
pub struct PinState {
    pub side: Vec<(String, bool)>,
    pub outputs_low_pin: Vec<bool>,
    pub outputs_high_pin: Vec<bool>,
}

impl PinState {
    /// True when any output differs between the pin low and the pin high.
    pub fn switches(&self) -> bool {
        self.outputs_low_pin != self.outputs_high_pin
    }

    pub fn label(&self) -> String {
        side_label(&self.side)
    }
}

/// Side levels as "B=1 C=0", or "-" without side inputs.
fn side_label(side: &[(String, bool)]) -> String {
    if side.is_empty() {
        return "-".to_string();
    }
    side.iter()
        .map(|(name, level)| format!("{name}={}", u8::from(*level)))
        .collect::<Vec<_>>()
        .join(" ")
}

/// Every side state of one pin of a cell with any number of outputs, side
/// inputs in the given input order.
pub fn pin_states(cell: &str, inputs: &[String], functions: &[&Expression], pin: &str) -> Result<Vec<PinState>> {
    if !inputs.iter().any(|input| input == pin) {
        bail!("cell {cell} has no input {pin}");
    }
    let side_inputs: Vec<String> = inputs.iter().filter(|input| *input != pin).cloned().collect();
    let evaluate = |values: &BTreeMap<String, bool>| -> Result<Vec<bool>> {
        functions
            .iter()
            .map(|function| function.evaluate(values).with_context(|| format!("function of cell {cell}")))
            .collect()
    };

    let mut result = Vec::new();
    for assignment in assignments(&side_inputs) {
        let mut values = assignment.clone();
        values.insert(pin.to_string(), false);
        let outputs_low_pin = evaluate(&values)?;
        values.insert(pin.to_string(), true);
        let outputs_high_pin = evaluate(&values)?;
        let side = side_inputs.iter().map(|name| (name.clone(), assignment[name])).collect();
        result.push(PinState { side, outputs_low_pin, outputs_high_pin });
    }
    Ok(result)
}

/// Every side state of one pin, in the catalogue's input order.
pub fn states(cell: &CellEntry, pin: &str) -> Result<Vec<State>> {
    let function = Expression::parse(&cell.function)
        .with_context(|| format!("function of cell {}", cell.name))?;
    Ok(pin_states(&cell.name, &cell.inputs, &[&function], pin)?
        .into_iter()
        .map(|state| State {
            output_low_pin: state.outputs_low_pin[0],
            output_high_pin: state.outputs_high_pin[0],
            side: state.side,
        })
        .collect())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::Config;

    #[test]
    fn nand3_states() {
        let config = Config::load(None).unwrap();
        let cell = config.cell("NAND3xp33").unwrap();
        let all = states(cell, "A").unwrap();
        assert_eq!(all.len(), 4);
        let switching: Vec<String> =
            all.iter().filter(|state| state.switches()).map(State::label).collect();
        assert_eq!(switching, ["B=1 C=1"]);
        assert_eq!(all[0].label(), "B=0 C=0");
        assert!(all[0].output_low_pin && all[0].output_high_pin);
    }

    #[test]
    fn xnor2_always_switches() {
        let config = Config::load(None).unwrap();
        let cell = config.cell("XNOR2xp5").unwrap();
        let all = states(cell, "B").unwrap();
        assert!(all.iter().all(State::switches));
        // XNOR with A=0: B rising takes Y from 1 to 0
        assert!(all[0].output_low_pin && !all[0].output_high_pin);
    }

    #[test]
    fn any_output_switches_a_state() {
        // Y = A * B and Z = B: with B=0 neither output follows A, with B=1 Y does
        let inputs = ["A".to_string(), "B".to_string()];
        let (and, buffer) = (Expression::parse("A * B").unwrap(), Expression::parse("B").unwrap());
        for functions in [[&and, &buffer], [&buffer, &and]] {
            let all = pin_states("nokit", &inputs, &functions, "A").unwrap();
            let switching: Vec<(String, bool)> = all.iter().map(|state| (state.label(), state.switches())).collect();
            eprintln!("{switching:?}");
            assert_eq!(switching, [("B=0".to_string(), false), ("B=1".to_string(), true)]);
        }
        assert!(pin_states("nokit", &inputs, &[&and], "C").is_err());
    }

    #[test]
    fn unknown_pin_fails() {
        let config = Config::load(None).unwrap();
        assert!(states(config.cell("INVx1").unwrap(), "Z").is_err());
    }
}
