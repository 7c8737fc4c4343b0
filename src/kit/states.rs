// Side states of a cell's pin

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
        if self.side.is_empty() {
            return "-".to_string();
        }
        self.side
            .iter()
            .map(|(name, level)| format!("{name}={}", u8::from(*level)))
            .collect::<Vec<_>>()
            .join(" ")
    }
}

/// Every side state of one pin, in the catalogue's input order.
pub fn states(cell: &CellEntry, pin: &str) -> Result<Vec<State>> {
    if !cell.inputs.iter().any(|input| input == pin) {
        bail!("cell {} has no input {pin}", cell.name);
    }
    let function = Expression::parse(&cell.function)
        .with_context(|| format!("function of cell {}", cell.name))?;
    let side_inputs: Vec<String> =
        cell.inputs.iter().filter(|input| *input != pin).cloned().collect();

    let mut result = Vec::new();
    for assignment in assignments(&side_inputs) {
        let mut values = assignment.clone();
        values.insert(pin.to_string(), false);
        let output_low_pin = function.evaluate(&values)?;
        values.insert(pin.to_string(), true);
        let output_high_pin = function.evaluate(&values)?;
        let side = side_inputs.iter().map(|name| (name.clone(), assignment[name])).collect();
        result.push(State { side, output_low_pin, output_high_pin });
    }
    Ok(result)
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
    fn unknown_pin_fails() {
        let config = Config::load(None).unwrap();
        assert!(states(config.cell("INVx1").unwrap(), "Z").is_err());
    }
}
