// Cells bound by pin position
//
// The calculator binds each cell of a netlist once: its input pins get
// positions, its functions and `when` conditions are parsed and bound to those
// positions, and its arcs are grouped by the input they start from. Timing an
// instance then compares no names and parses nothing.

use anyhow::{Result, bail};

use crate::liberty::library::Direction;
use crate::liberty::timing::{TimingArc, TimingCell, TimingPin};
use crate::logic::Expression;

/// Most input pins of a cell that the calculator binds; input values are bits of a u64.
pub const MAX_INPUTS: usize = 64;

/// A Boolean function over a cell's input positions.
#[derive(Debug, Clone, PartialEq)]
pub enum Logic {
    Constant(bool),
    Input(usize),
    /// A name that is no input of the cell; evaluating it fails.
    Other(String),
    Not(Box<Logic>),
    And(Box<Logic>, Box<Logic>),
    Or(Box<Logic>, Box<Logic>),
    Xor(Box<Logic>, Box<Logic>),
}

impl Logic {
    /// Binds an expression to the positions of the named inputs.
    fn bind(expression: &Expression, inputs: &[&str]) -> Logic {
        let bind = |inner: &Expression| Box::new(Logic::bind(inner, inputs));
        match expression {
            Expression::Constant(value) => Logic::Constant(*value),
            Expression::Variable(name) => match inputs.iter().position(|input| input == name) {
                Some(position) => Logic::Input(position),
                None => Logic::Other(name.clone()),
            },
            Expression::Not(inner) => Logic::Not(bind(inner)),
            Expression::And(a, b) => Logic::And(bind(a), bind(b)),
            Expression::Or(a, b) => Logic::Or(bind(a), bind(b)),
            Expression::Xor(a, b) => Logic::Xor(bind(a), bind(b)),
        }
    }

    /// Value with input `i` at bit `i` of `values`. Evaluates as
    /// `Expression::evaluate` does, short cuts and the error for a name with no value included.
    pub fn value(&self, values: u64) -> Result<bool> {
        Ok(match self {
            Logic::Constant(value) => *value,
            Logic::Input(position) => values >> position & 1 == 1,
            Logic::Other(name) => bail!("no value for {name}"),
            Logic::Not(inner) => !inner.value(values)?,
            Logic::And(a, b) => a.value(values)? && b.value(values)?,
            Logic::Or(a, b) => a.value(values)? || b.value(values)?,
            Logic::Xor(a, b) => a.value(values)? ^ b.value(values)?,
        })
    }
}

/// A bound function with the inputs it reads.
#[derive(Debug, Clone, PartialEq)]
pub struct Function {
    pub logic: Logic,
    /// Input positions that the expression names, in first-seen order.
    pub reads: Vec<usize>,
}

impl Function {
    fn bind(expression: &Expression, inputs: &[&str]) -> Function {
        let reads = expression
            .variables()
            .iter()
            .filter_map(|name| inputs.iter().position(|input| input == name))
            .collect();
        Function { logic: Logic::bind(expression, inputs), reads }
    }
}

/// The `when` of an arc, parsed once.
#[derive(Debug, Clone, PartialEq)]
pub enum Condition {
    Always,
    When(Function),
    /// The text does not parse: the parser's message, which the calculator
    /// gives where it needs the condition.
    Unreadable(String),
}

/// An arc with its condition.
#[derive(Debug, Clone)]
pub struct BoundArc<'a> {
    pub arc: &'a TimingArc,
    pub condition: Condition,
}

/// An output pin with its function and arcs bound.
#[derive(Debug, Clone)]
pub struct OutputPlan<'a> {
    pub pin: &'a TimingPin,
    pub function: Option<Function>,
    /// Input position of each arc's related pin, in arc order; None for a
    /// related pin that is no input.
    pub sources: Vec<Option<usize>>,
    /// Arcs from each input position, in file order.
    pub from: Vec<Vec<BoundArc<'a>>>,
    /// Related pin of the first arc from a pin that the cell lacks.
    pub stranger: Option<&'a str>,
}

/// A cell with its pins in the order an instance's nodes take them.
#[derive(Debug, Clone)]
pub struct CellPlan<'a> {
    pub cell: &'a TimingCell,
    /// Input pins in pin order.
    pub inputs: Vec<&'a TimingPin>,
    /// Output pins in pin order.
    pub outputs: Vec<OutputPlan<'a>>,
    /// True for a register: an output timed from a clock edge.
    pub sequential: bool,
}

/// True for an arc that launches from a clock edge.
pub fn is_clock_arc(arc: &TimingArc) -> bool {
    arc.timing_type == "rising_edge" || arc.timing_type == "falling_edge"
}

impl<'a> CellPlan<'a> {
    /// Binds a cell whose output functions parse (the graph checks them first).
    pub fn bind(cell: &'a TimingCell) -> Result<CellPlan<'a>> {
        let inputs: Vec<&TimingPin> = cell.pins.values().filter(|pin| pin.direction == Direction::Input).collect();
        if inputs.len() > MAX_INPUTS {
            bail!("cell {} has {} input pins; the calculator times cells of at most {MAX_INPUTS}", cell.name, inputs.len());
        }
        let names: Vec<&str> = inputs.iter().map(|pin| pin.name.as_str()).collect();
        let mut outputs = Vec::new();
        for pin in cell.pins.values().filter(|pin| pin.direction == Direction::Output) {
            // Bind the function and each arc's condition
            let function = match &pin.function {
                Some(text) => Some(Function::bind(&Expression::parse(text)?, &names)),
                None => None,
            };
            let mut from: Vec<Vec<BoundArc>> = vec![Vec::new(); inputs.len()];
            let mut sources = Vec::with_capacity(pin.arcs.len());
            for arc in &pin.arcs {
                let source = names.iter().position(|name| *name == arc.related_pin);
                sources.push(source);
                let Some(position) = source else { continue };
                let condition = match &arc.when {
                    None => Condition::Always,
                    Some(text) => match Expression::parse(text) {
                        Ok(expression) => Condition::When(Function::bind(&expression, &names)),
                        Err(error) => Condition::Unreadable(error.to_string()),
                    },
                };
                from[position].push(BoundArc { arc, condition });
            }
            let stranger =
                pin.arcs.iter().find(|arc| !cell.pins.contains_key(&arc.related_pin)).map(|arc| arc.related_pin.as_str());
            outputs.push(OutputPlan { pin, function, sources, from, stranger });
        }
        let sequential = cell.pins.values().any(|pin| pin.arcs.iter().any(is_clock_arc));
        Ok(CellPlan { cell, inputs, outputs, sequential })
    }
}

/// The value of a function over the known inputs when every free input it
/// reads gives the same result, else None. Assignments run as
/// `crate::logic::assignments` orders them, the first input read as the most
/// significant bit.
pub fn settle(function: &Function, known: u64, free: u64) -> Result<Option<bool>> {
    let mut buffer = [0; MAX_INPUTS];
    let used = pick(&function.reads, |position| free >> position & 1 == 1, &mut buffer);
    let mut result = None;
    for bits in 0..1u64 << used.len() {
        let value = function.logic.value(known | spread(used, bits))?;
        match result {
            None => result = Some(value),
            Some(previous) if previous != value => return Ok(None),
            Some(_) => {}
        }
    }
    Ok(result)
}

/// True when some assignment of the other free inputs makes the function follow input `pin`.
pub fn depends_on(function: &Function, known: u64, free: u64, pin: usize) -> Result<bool> {
    let mut buffer = [0; MAX_INPUTS];
    let others = pick(&function.reads, |position| position != pin && free >> position & 1 == 1, &mut buffer);
    for bits in 0..1u64 << others.len() {
        let values = (known | spread(others, bits)) & !(1 << pin);
        let low = function.logic.value(values)?;
        if function.logic.value(values | 1 << pin)? != low {
            return Ok(true);
        }
    }
    Ok(false)
}

/// The positions that a test keeps, in order, copied into a buffer.
fn pick<'b>(positions: &[usize], keep: impl Fn(usize) -> bool, buffer: &'b mut [usize; MAX_INPUTS]) -> &'b [usize] {
    let mut count = 0;
    for &position in positions.iter().filter(|&&position| keep(position)) {
        buffer[count] = position;
        count += 1;
    }
    &buffer[..count]
}

/// Input values of one assignment: bit `count - 1 - index` of `bits` to input `positions[index]`.
fn spread(positions: &[usize], bits: u64) -> u64 {
    let count = positions.len();
    positions
        .iter()
        .enumerate()
        .filter(|&(index, _)| bits >> (count - 1 - index) & 1 == 1)
        .fold(0, |values, (_, &position)| values | 1 << position)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::logic::assignments;
    use std::collections::BTreeMap;

    /// Evaluates a bound function at an assignment by name.
    fn by_name(function: &Function, names: &[&str], values: &BTreeMap<String, bool>) -> Result<bool> {
        let bits = names
            .iter()
            .enumerate()
            .filter(|(_, name)| values.get(**name) == Some(&true))
            .fold(0u64, |bits, (position, _)| bits | 1 << position);
        function.logic.value(bits)
    }

    #[test]
    fn bound_functions_agree_with_expressions() {
        let names = ["A1", "A2", "B", "C"];
        let inputs: Vec<String> = names.iter().map(|name| name.to_string()).collect();
        for text in ["!((A1 + A2) * B)", "A1 ^ B'", "(A1 A2) + !(B | C)", "1", "!0 * C"] {
            eprintln!("binding {text}");
            let expression = Expression::parse(text).unwrap();
            let function = Function::bind(&expression, &names);
            for assignment in assignments(&inputs) {
                assert_eq!(by_name(&function, &names, &assignment).unwrap(), expression.evaluate(&assignment).unwrap(), "{text}");
            }
        }
        // Reads follow first sight; a name that is no input is left out
        let function = Function::bind(&Expression::parse("C * IQ + A1 * C").unwrap(), &names);
        assert_eq!(function.reads, [3, 0]);
    }

    #[test]
    fn name_without_value_fails_only_where_reached() {
        let names = ["A", "B"];
        let function = Function::bind(&Expression::parse("A * IQ").unwrap(), &names);
        assert!(!function.logic.value(0b00).unwrap(), "A low cuts the AND short");
        let error = function.logic.value(0b01).unwrap_err().to_string();
        assert_eq!(error, "no value for IQ");
    }

    #[test]
    fn settle_and_depends_on_by_hand() {
        // !((A1 + A2) * B) over A1, A2, B
        let names = ["A1", "A2", "B"];
        let function = Function::bind(&Expression::parse("!((A1 + A2) * B)").unwrap(), &names);
        let all = 0b111;
        assert_eq!(settle(&function, 0, all).unwrap(), None);
        // B low settles to 1 whatever A1 and A2 do
        assert_eq!(settle(&function, 0, 0b011).unwrap(), Some(true));
        // A2 high, B high: 0
        assert_eq!(settle(&function, 0b110, 0b001).unwrap(), Some(false));
        // A2 high leaves A1 no say; A2 low gives it one
        assert!(!depends_on(&function, 0b010, 0b101, 0).unwrap());
        assert!(depends_on(&function, 0, 0b101, 0).unwrap());
        // An input the function does not read has no say
        let inverter = Function::bind(&Expression::parse("!A1").unwrap(), &names);
        assert!(!depends_on(&inverter, 0, all, 2).unwrap());
    }

    #[test]
    fn plan_groups_arcs_by_input() {
        // CND's Y: A when B, A when !B, A, then B; one more A arc with a garbled
        // when and one from a pin the cell lacks, which the Liberty reader refuses
        let libraries = crate::sta::timer::tests::library();
        let mut cell = libraries[0].cells["CND"].clone();
        let output = cell.pins.get_mut("Y").unwrap();
        let mut garbled = output.arcs[0].clone();
        garbled.when = Some("B +".to_string());
        let mut stranger = output.arcs[0].clone();
        stranger.related_pin = "Z".to_string();
        output.arcs.extend([garbled, stranger]);

        let plan = CellPlan::bind(&cell).unwrap();
        let names: Vec<&str> = plan.inputs.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(names, ["A", "B"]);
        let output = &plan.outputs[0];
        assert_eq!(output.sources, [Some(0), Some(0), Some(0), Some(1), Some(0), None]);
        assert_eq!((output.from[0].len(), output.from[1].len()), (4, 1));
        assert!(matches!(&output.from[0][0].condition, Condition::When(function) if function.reads == [1]));
        assert_eq!(output.from[0][2].condition, Condition::Always);
        assert!(matches!(&output.from[0][3].condition, Condition::Unreadable(message) if message.contains("B +")));
        assert_eq!(output.stranger, Some("Z"));
        assert!(!plan.sequential);
        assert!(CellPlan::bind(&libraries[0].cells["DFFH"]).unwrap().sequential);
    }
}
