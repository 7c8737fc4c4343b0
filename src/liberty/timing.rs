// Liberty timing view

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Result, anyhow, bail};

use super::library::{Cell, Direction, Library, parse_number};
use super::parser::Group;

/// The delay arcs and pin capacitances of one Liberty file, in ps and fF.
#[derive(Debug, Clone, PartialEq)]
pub struct TimingLibrary {
    pub name: String,
    /// The file or text the library came from, as named in errors.
    pub origin: String,
    pub cells: BTreeMap<String, TimingCell>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct TimingCell {
    pub name: String,
    pub pins: BTreeMap<String, TimingPin>,
    pub line: usize,
}

/// A signal pin; capacitances in fF.
#[derive(Debug, Clone, PartialEq)]
pub struct TimingPin {
    pub name: String,
    pub direction: Direction,
    pub function: Option<String>,
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub rise_capacitance_range: Option<(f64, f64)>,
    pub fall_capacitance_range: Option<(f64, f64)>,
    /// Delay arcs that end at this pin, one per related pin of each timing
    /// group, in file order. Constraint groups (setup, hold, recovery,
    /// removal, pulse width and the like) carry no delay and are left out.
    pub arcs: Vec<TimingArc>,
    /// Setup checks at this pin, in file order; hold and the other constraint
    /// groups are left out.
    pub checks: Vec<CheckArc>,
    /// True for a pin with `clock : true`.
    pub clock: bool,
    pub line: usize,
}

/// A setup check at a data pin against an edge of `related_pin`; tables in ps
/// over the data pin's slew (constrained) and the clock pin's slew (related).
#[derive(Debug, Clone, PartialEq)]
pub struct CheckArc {
    pub related_pin: String,
    /// `setup_rising` or `setup_falling`.
    pub timing_type: String,
    pub when: Option<String>,
    /// For a rising data edge.
    pub rise_constraint: Option<Table>,
    /// For a falling data edge.
    pub fall_constraint: Option<Table>,
    pub line: usize,
}

impl CheckArc {
    /// The clock edge the check is against.
    pub fn clock_edge(&self) -> crate::edge::Edge {
        if self.timing_type == "setup_falling" { crate::edge::Edge::Fall } else { crate::edge::Edge::Rise }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum TimingSense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

/// One delay arc from `related_pin` to the pin that holds it; tables in ps.
#[derive(Debug, Clone, PartialEq)]
pub struct TimingArc {
    pub related_pin: String,
    pub sense: TimingSense,
    /// The Liberty Boolean condition as written; see `crate::logic::Expression`.
    pub when: Option<String>,
    /// `combinational` when the group gives none.
    pub timing_type: String,
    pub cell_rise: Option<Table>,
    pub cell_fall: Option<Table>,
    pub rise_transition: Option<Table>,
    pub fall_transition: Option<Table>,
    pub line: usize,
}

/// An axis quantity of a delay or transition table. Only templates that such
/// a table names are read, so constraint, power and waveform templates with
/// other variables do not stop a library from reading.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Variable {
    /// Input slew, ps.
    InputNetTransition,
    /// Load, fF.
    TotalOutputNetCapacitance,
    /// Slew at a check's data pin, ps.
    ConstrainedPinTransition,
    /// Slew at a check's clock pin, ps.
    RelatedPinTransition,
}

/// An NLDM table: 0, 1 or 2 axes in the template's variable order, values in
/// ps, row-major over index_1 then index_2.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub axes: Vec<(Variable, Vec<f64>)>,
    pub values: Vec<f64>,
    pub line: usize,
}

/// Delay groups, read as arcs
const DELAY_TYPES: [&str; 13] = [
    "combinational",
    "combinational_rise",
    "combinational_fall",
    "three_state_enable",
    "three_state_enable_rise",
    "three_state_enable_fall",
    "three_state_disable",
    "three_state_disable_rise",
    "three_state_disable_fall",
    "rising_edge",
    "falling_edge",
    "preset",
    "clear",
];

/// Constraint groups read as setup checks
const SETUP_TYPES: [&str; 2] = ["setup_rising", "setup_falling"];

/// Constraint groups, left out
const CONSTRAINT_TYPES: [&str; 20] = [
    "hold_rising",
    "hold_falling",
    "recovery_rising",
    "recovery_falling",
    "removal_rising",
    "removal_falling",
    "skew_rising",
    "skew_falling",
    "non_seq_setup_rising",
    "non_seq_setup_falling",
    "non_seq_hold_rising",
    "non_seq_hold_falling",
    "nochange_high_high",
    "nochange_high_low",
    "nochange_low_high",
    "nochange_low_low",
    "min_pulse_width",
    "minimum_period",
    "max_clock_tree_path",
    "min_clock_tree_path",
];

impl TimingLibrary {
    /// Reads a Liberty file, gzip or plain.
    pub fn read(path: &Path) -> Result<TimingLibrary> {
        TimingLibrary::from_library(&Library::read(path)?)
    }

    /// Builds the timing view of a parsed tree, which it copies once.
    pub fn from_tree(tree: &Group, origin: &str) -> Result<TimingLibrary> {
        TimingLibrary::from_library(&Library::from_tree(tree.clone(), origin)?)
    }

    /// Builds the timing view of a library read earlier, such as a kit file.
    pub fn from_library(library: &Library) -> Result<TimingLibrary> {
        let tree = &library.tree;
        let origin = library.origin.as_str();
        let units = Units::read(tree, origin)?;

        // Index the table templates, refusing one given twice
        let mut templates: BTreeMap<&str, &Group> = BTreeMap::new();
        for template in tree.groups_of("lu_table_template") {
            let [name] = template.arguments.as_slice() else {
                bail!(
                    "{origin}:{}: expected lu_table_template (NAME), found {}",
                    template.line,
                    template.title()
                );
            };
            if let Some(first) = templates.insert(name, template) {
                bail!(
                    "{origin}:{}: lu_table_template ({name}) is defined twice (lines {} and {})",
                    template.line,
                    first.line,
                    template.line
                );
            }
        }
        let reader = Reader {
            origin,
            units,
            templates,
        };

        // Pair typed cells with their groups; both keep file order
        let mut cells = BTreeMap::new();
        for (cell, group) in library.cells.iter().zip(tree.groups_of("cell")) {
            debug_assert_eq!(group.arguments, [cell.name.as_str()]);
            let mut arcs = reader.cell_arcs(group, cell)?;
            let mut checks = reader.cell_checks(group, cell)?;
            let clocks = reader.clock_pins(group)?;
            let mut pins = BTreeMap::new();
            for pin in &cell.pins {
                let scale = |value: f64| value * units.capacitance_ff;
                let pair = |(low, high): (f64, f64)| (scale(low), scale(high));
                let timing_pin = TimingPin {
                    name: pin.name.clone(),
                    direction: pin.direction,
                    function: pin.function.clone(),
                    capacitance: pin.capacitance.map(scale),
                    rise_capacitance: pin.rise_capacitance.map(scale),
                    fall_capacitance: pin.fall_capacitance.map(scale),
                    rise_capacitance_range: pin.rise_capacitance_range.map(pair),
                    fall_capacitance_range: pin.fall_capacitance_range.map(pair),
                    arcs: arcs.remove(&pin.name).unwrap_or_default(),
                    checks: checks.remove(&pin.name).unwrap_or_default(),
                    clock: clocks.contains(&pin.name),
                    line: pin.line,
                };
                pins.insert(pin.name.clone(), timing_pin);
            }
            let timing_cell = TimingCell {
                name: cell.name.clone(),
                pins,
                line: cell.line,
            };
            cells.insert(cell.name.clone(), timing_cell);
        }
        Ok(TimingLibrary {
            name: library.name.clone(),
            origin: origin.to_string(),
            cells,
        })
    }

    pub fn cell(&self, name: &str) -> Result<&TimingCell> {
        self.cells
            .get(name)
            .ok_or_else(|| anyhow!("cell {name} is not in {}", self.origin))
    }
}

impl TimingCell {
    pub fn pin(&self, name: &str) -> Result<&TimingPin> {
        self.pins
            .get(name)
            .ok_or_else(|| anyhow!("pin {name} is not a pin of cell {}", self.name))
    }
}

impl TimingPin {
    /// Arcs from one related pin, in file order.
    pub fn arcs_from<'a>(&'a self, related_pin: &'a str) -> impl Iterator<Item = &'a TimingArc> {
        self.arcs
            .iter()
            .filter(move |arc| arc.related_pin == related_pin)
    }
}

impl TimingSense {
    pub fn name(self) -> &'static str {
        match self {
            TimingSense::PositiveUnate => "positive_unate",
            TimingSense::NegativeUnate => "negative_unate",
            TimingSense::NonUnate => "non_unate",
        }
    }

    pub fn parse(text: &str) -> Option<TimingSense> {
        [
            TimingSense::PositiveUnate,
            TimingSense::NegativeUnate,
            TimingSense::NonUnate,
        ]
        .into_iter()
        .find(|sense| sense.name() == text)
    }
}

impl Variable {
    pub fn name(self) -> &'static str {
        match self {
            Variable::InputNetTransition => "input_net_transition",
            Variable::TotalOutputNetCapacitance => "total_output_net_capacitance",
            Variable::ConstrainedPinTransition => "constrained_pin_transition",
            Variable::RelatedPinTransition => "related_pin_transition",
        }
    }

    /// True for the variables of a check's table.
    pub fn of_check(self) -> bool {
        matches!(self, Variable::ConstrainedPinTransition | Variable::RelatedPinTransition)
    }

    pub fn parse(text: &str) -> Option<Variable> {
        [
            Variable::InputNetTransition,
            Variable::TotalOutputNetCapacitance,
            Variable::ConstrainedPinTransition,
            Variable::RelatedPinTransition,
        ]
        .into_iter()
        .find(|variable| variable.name() == text)
    }
}

impl Table {
    /// Delay or slew at an input slew (ps) and a load (fF).
    ///
    /// Bilinear in the grid cell that holds the point; outside the grid the
    /// end interval of each axis is extended linearly, as OpenSTA 3.1.0 does,
    /// so a point beyond the grid is extrapolated and never clamped. An axis
    /// with one index point is constant along it.
    pub fn lookup(&self, input_slew_ps: f64, load_ff: f64) -> f64 {
        self.value_at(|variable| match variable {
            Variable::InputNetTransition => input_slew_ps,
            Variable::TotalOutputNetCapacitance => load_ff,
            // Refused when the table is read
            Variable::ConstrainedPinTransition | Variable::RelatedPinTransition => f64::NAN,
        })
    }

    /// A check's value at the data pin's slew and the clock pin's slew, in ps,
    /// interpolated and extrapolated as `lookup` does.
    pub fn lookup_check(&self, data_slew_ps: f64, clock_slew_ps: f64) -> f64 {
        self.value_at(|variable| match variable {
            Variable::ConstrainedPinTransition => data_slew_ps,
            Variable::RelatedPinTransition => clock_slew_ps,
            // Refused when the table is read
            Variable::InputNetTransition | Variable::TotalOutputNetCapacitance => f64::NAN,
        })
    }

    fn value_at(&self, coordinate: impl Fn(Variable) -> f64) -> f64 {
        match self.axes.as_slice() {
            [] => self.values[0],
            [(variable, index)] => stencil(index, coordinate(*variable))
                .iter()
                .map(|&(position, weight)| weight * self.values[position])
                .sum(),
            [(first_variable, first), (second_variable, second)] => {
                let rows = stencil(first, coordinate(*first_variable));
                let columns = stencil(second, coordinate(*second_variable));
                let mut value = 0.0;
                for &(row, row_weight) in &rows {
                    for &(column, column_weight) in &columns {
                        value +=
                            row_weight * column_weight * self.values[row * second.len() + column];
                    }
                }
                value
            }
            _ => unreachable!("tables are read with at most two axes"),
        }
    }
}

/// The two index points around `x` with their weights; outside the index the
/// end interval is used, which gives a weight below 0 or above 1.
fn stencil(index: &[f64], x: f64) -> [(usize, f64); 2] {
    if index.len() == 1 {
        return [(0, 1.0), (0, 0.0)];
    }
    // Find the interval, clamped to the end ones
    let low = index
        .partition_point(|&point| point <= x)
        .clamp(1, index.len() - 1)
        - 1;
    let weight = (x - index[low]) / (index[low + 1] - index[low]);
    [(low, 1.0 - weight), (low + 1, weight)]
}

/// Picoseconds per unit of a time_unit such as "1ps", "10ps" or "1ns".
pub fn time_unit_ps(text: &str) -> Option<f64> {
    let lower = text.trim().to_ascii_lowercase();
    [("fs", 1e-3), ("ps", 1.0), ("ns", 1e3), ("us", 1e6)]
        .into_iter()
        .find_map(|(unit, base)| {
            let scale = lower.strip_suffix(unit)?.trim().parse::<f64>().ok()?;
            (scale.is_finite() && scale > 0.0).then_some(scale * base)
        })
}

/// Library units as ps and fF per unit.
#[derive(Debug, Clone, Copy)]
struct Units {
    time_ps: f64,
    capacitance_ff: f64,
}

impl Units {
    fn read(tree: &Group, origin: &str) -> Result<Units> {
        // Read time_unit such as "1ps" or "1ns"
        let Some((text, line)) = tree.simple("time_unit", origin)? else {
            bail!("{origin}:{}: the library has no time_unit", tree.line);
        };
        let time_ps = time_unit_ps(text).ok_or_else(|| {
            anyhow!("{origin}:{line}: time_unit \"{text}\" is not a time unit such as 1ps, 10ps or 1ns")
        })?;

        // Read capacitive_load_unit (scale, ff or pf)
        let Some((values, line)) = tree.complex("capacitive_load_unit", origin)? else {
            bail!(
                "{origin}:{}: the library has no capacitive_load_unit",
                tree.line
            );
        };
        let unreadable = || {
            anyhow!(
                "{origin}:{line}: capacitive_load_unit ({}) is not a positive scale and ff or pf",
                values.join(", ")
            )
        };
        let [scale, unit] = values else {
            return Err(unreadable());
        };
        let base = match unit.trim().to_ascii_lowercase().as_str() {
            "ff" => 1.0,
            "pf" => 1e3,
            _ => return Err(unreadable()),
        };
        let scale = parse_number(scale, origin, line, "capacitive_load_unit")?;
        if scale <= 0.0 {
            return Err(unreadable());
        }
        Ok(Units {
            time_ps,
            capacitance_ff: scale * base,
        })
    }

    fn of(self, variable: Variable) -> f64 {
        match variable {
            Variable::InputNetTransition | Variable::ConstrainedPinTransition | Variable::RelatedPinTransition => {
                self.time_ps
            }
            Variable::TotalOutputNetCapacitance => self.capacitance_ff,
        }
    }
}

/// What reading timing groups needs from the library level.
struct Reader<'a> {
    origin: &'a str,
    units: Units,
    templates: BTreeMap<&'a str, &'a Group>,
}

/// The pin groups of a cell, those inside buses and bundles included.
fn signal_pins(group: &Group) -> Vec<&Group> {
    let mut pins = Vec::new();
    for child in &group.groups {
        match child.kind.as_str() {
            "pin" => pins.push(child),
            "bus" | "bundle" => pins.extend(child.groups_of("pin")),
            _ => {}
        }
    }
    pins
}

impl Reader<'_> {
    /// Arcs of every pin of one cell group, by pin name.
    fn cell_arcs(&self, group: &Group, cell: &Cell) -> Result<BTreeMap<String, Vec<TimingArc>>> {
        let origin = self.origin;
        let cell_name = &cell.name;
        let mut arcs: BTreeMap<String, Vec<TimingArc>> = BTreeMap::new();
        let mut add = |pin: &Group| -> Result<()> {
            for timing in pin.groups_of("timing") {
                for arc in self.arcs(timing, cell, pin)? {
                    for name in &pin.arguments {
                        arcs.entry(name.clone()).or_default().push(arc.clone());
                    }
                }
            }
            Ok(())
        };
        for child in &group.groups {
            match child.kind.as_str() {
                "pin" => add(child)?,
                "bus" | "bundle" => {
                    // Refuse timing shared by a whole bus
                    if let Some(timing) = child.groups_of("timing").next() {
                        bail!(
                            "{origin}:{}: cell {cell_name} {}: timing groups on a bus or bundle are not read; give them to its pins",
                            timing.line,
                            child.title()
                        );
                    }
                    for member in child.groups_of("pin") {
                        add(member)?;
                    }
                }
                _ => {}
            }
        }
        Ok(arcs)
    }

    /// Setup checks of every pin of one cell group, by pin name.
    fn cell_checks(&self, group: &Group, cell: &Cell) -> Result<BTreeMap<String, Vec<CheckArc>>> {
        let origin = self.origin;
        let mut checks: BTreeMap<String, Vec<CheckArc>> = BTreeMap::new();
        for pin in signal_pins(group) {
            let context = format!("cell {} {} timing group", cell.name, pin.title());
            for timing in pin.groups_of("timing") {
                let Some((timing_type, _)) = timing.simple("timing_type", origin)? else { continue };
                if !SETUP_TYPES.contains(&timing_type) {
                    continue;
                }
                let Some((related, line)) = timing.simple("related_pin", origin)? else {
                    bail!("{origin}:{}: {context} ({timing_type}) has no related_pin", timing.line);
                };
                let when = timing.simple("when", origin)?.map(|(text, _)| text.to_string());
                let table = |kind: &str| -> Result<Option<Table>> {
                    let mut groups = timing.groups_of(kind);
                    let first = groups.next();
                    if let Some(second) = groups.next() {
                        bail!("{origin}:{}: {context}: {kind} is given twice", second.line);
                    }
                    let Some(first) = first else { return Ok(None) };
                    let table = self.table(first)?;
                    if let Some((variable, _)) = table.axes.iter().find(|(variable, _)| !variable.of_check()) {
                        bail!("{origin}:{}: {context}: {kind} runs over {}, not a check's pin transitions", first.line, variable.name());
                    }
                    Ok(Some(table))
                };
                let check = CheckArc {
                    related_pin: String::new(),
                    timing_type: timing_type.to_string(),
                    when,
                    rise_constraint: table("rise_constraint")?,
                    fall_constraint: table("fall_constraint")?,
                    line: timing.line,
                };
                for name in related.split_whitespace() {
                    if cell.pin(name).is_none() {
                        bail!("{origin}:{line}: {context}: related_pin {name} is not a pin of the cell");
                    }
                    for pin_name in &pin.arguments {
                        checks
                            .entry(pin_name.clone())
                            .or_default()
                            .push(CheckArc { related_pin: name.to_string(), ..check.clone() });
                    }
                }
            }
        }
        Ok(checks)
    }

    /// Names of the pins with `clock : true`.
    fn clock_pins(&self, group: &Group) -> Result<Vec<String>> {
        let mut clocks = Vec::new();
        for pin in signal_pins(group) {
            match pin.simple("clock", self.origin)? {
                Some(("true", _)) => clocks.extend(pin.arguments.iter().cloned()),
                Some(("false", _)) | None => {}
                Some((text, line)) => bail!("{}:{line}: {}: clock is {text}, not true or false", self.origin, pin.title()),
            }
        }
        Ok(clocks)
    }

    /// The arcs of one timing group, one per related pin; none for a constraint.
    fn arcs(&self, timing: &Group, cell: &Cell, pin: &Group) -> Result<Vec<TimingArc>> {
        let origin = self.origin;
        let context = format!("cell {} {} timing group", cell.name, pin.title());

        // Leave out constraint groups
        let timing_type = match timing.simple("timing_type", origin)? {
            None => "combinational".to_string(),
            Some((text, _)) if DELAY_TYPES.contains(&text) => text.to_string(),
            Some((text, _)) if CONSTRAINT_TYPES.contains(&text) || SETUP_TYPES.contains(&text) => return Ok(Vec::new()),
            Some((text, line)) => bail!("{origin}:{line}: {context}: unknown timing_type {text}"),
        };

        // Read the related pins
        let Some((related, line)) = timing.simple("related_pin", origin)? else {
            bail!("{origin}:{}: {context} has no related_pin", timing.line);
        };
        let related: Vec<&str> = related.split_whitespace().collect();
        if related.is_empty() {
            bail!("{origin}:{line}: {context}: related_pin is empty");
        }
        if let Some(stranger) = related.iter().find(|name| cell.pin(name).is_none()) {
            bail!("{origin}:{line}: {context}: related_pin {stranger} is not a pin of the cell");
        }

        // Read the sense, which every delay group of the kit gives
        let sense = match timing.simple("timing_sense", origin)? {
            None => bail!(
                "{origin}:{}: {context} ({timing_type}) has no timing_sense",
                timing.line
            ),
            Some((text, line)) => TimingSense::parse(text).ok_or_else(|| {
                anyhow!(
                    "{origin}:{line}: {context}: unknown timing_sense {text} (positive_unate, negative_unate or non_unate)"
                )
            })?,
        };
        let when = timing
            .simple("when", origin)?
            .map(|(text, _)| text.to_string());

        // Read the four tables, each at most once
        let table = |kind: &str| -> Result<Option<Table>> {
            let mut groups = timing.groups_of(kind);
            let first = groups.next();
            if let (Some(first), Some(second)) = (first, groups.next()) {
                bail!(
                    "{origin}:{}: {context}: {kind} is given twice (lines {} and {})",
                    second.line,
                    first.line,
                    second.line
                );
            }
            let Some(first) = first else { return Ok(None) };
            let table = self.table(first)?;
            if let Some((variable, _)) = table.axes.iter().find(|(variable, _)| variable.of_check()) {
                bail!("{origin}:{}: {context}: {kind} runs over {}, a check's variable", first.line, variable.name());
            }
            Ok(Some(table))
        };
        let arc = TimingArc {
            related_pin: String::new(),
            sense,
            when,
            timing_type,
            cell_rise: table("cell_rise")?,
            cell_fall: table("cell_fall")?,
            rise_transition: table("rise_transition")?,
            fall_transition: table("fall_transition")?,
            line: timing.line,
        };
        Ok(related
            .into_iter()
            .map(|name| TimingArc {
                related_pin: name.to_string(),
                ..arc.clone()
            })
            .collect())
    }

    /// Reads one table group against its template, in ps and fF.
    fn table(&self, group: &Group) -> Result<Table> {
        let origin = self.origin;
        let title = group.title();
        let [template_name] = group.arguments.as_slice() else {
            bail!("{origin}:{}: {title} must name one template", group.line);
        };

        // Take the variables from the template; `scalar` has none
        let template = self.templates.get(template_name.as_str()).copied();
        let variables = match template {
            Some(template) => self.variables(template)?,
            None if template_name == "scalar" => Vec::new(),
            None => bail!(
                "{origin}:{}: {title} names template {template_name}, which the library does not define",
                group.line
            ),
        };

        // Refuse an index the template has no variable for
        for number in variables.len() + 1..=3 {
            if let Some((_, line)) = group.complex(&format!("index_{number}"), origin)? {
                bail!(
                    "{origin}:{line}: garbled table {title}: index_{number} given, but template {template_name} has no variable_{number}"
                );
            }
        }

        // Read each index from the table, else from the template
        let mut axes = Vec::new();
        for (position, &variable) in variables.iter().enumerate() {
            let name = format!("index_{}", position + 1);
            let found = match (group.complex(&name, origin)?, template) {
                (Some(found), _) => Some(found),
                (None, Some(template)) => template.complex(&name, origin)?,
                (None, None) => None,
            };
            let Some((texts, line)) = found else {
                bail!(
                    "{origin}:{}: garbled table {title}: no {name} in the table or in template {template_name}",
                    group.line
                );
            };
            let index: Vec<f64> = numbers(texts, origin, line, &format!("{title} {name}"))?
                .into_iter()
                .flatten()
                .map(|value| value * self.units.of(variable))
                .collect();
            if index.is_empty() {
                bail!("{origin}:{line}: garbled table {title}: {name} is empty");
            }
            if let Some(pair) = index.windows(2).find(|pair| pair[1] <= pair[0]) {
                bail!(
                    "{origin}:{line}: garbled table {title}: {name} is not strictly increasing ({} then {})",
                    pair[0] / self.units.of(variable),
                    pair[1] / self.units.of(variable)
                );
            }
            axes.push((variable, index));
        }

        // Read the values and check their shape
        let Some((texts, line)) = group.complex("values", origin)? else {
            bail!("{origin}:{}: garbled table {title}: no values", group.line);
        };
        let rows = numbers(texts, origin, line, &format!("{title} values"))?;
        let lengths: Vec<usize> = axes.iter().map(|(_, index)| index.len()).collect();
        let expected: usize = lengths.iter().product();
        let count: usize = rows.iter().map(Vec::len).sum();
        if count != expected {
            let shape = match lengths.as_slice() {
                [] => "a scalar table holds 1".to_string(),
                [length] => format!("index_1 gives {length}"),
                [first, second] => {
                    format!("index_1 and index_2 give {first} x {second} = {expected}")
                }
                _ => unreachable!("at most two axes"),
            };
            bail!("{origin}:{line}: garbled table {title}: {count} values where {shape}");
        }
        if let [first, second] = lengths.as_slice()
            && (rows.len() != *first || rows.iter().any(|row| row.len() != *second))
        {
            bail!(
                "{origin}:{line}: garbled table {title}: values must be {first} rows (index_1) of {second} (index_2)"
            );
        }
        let values = rows
            .into_iter()
            .flatten()
            .map(|value| value * self.units.time_ps)
            .collect();
        Ok(Table {
            axes,
            values,
            line: group.line,
        })
    }

    /// The variables of a delay table template, in its order.
    fn variables(&self, template: &Group) -> Result<Vec<Variable>> {
        let origin = self.origin;
        let title = template.title();
        let mut variables = Vec::new();
        let mut missing = None;
        for number in 1..=3 {
            let name = format!("variable_{number}");
            let Some((text, line)) = template.simple(&name, origin)? else {
                missing.get_or_insert(name);
                continue;
            };
            // Refuse gaps, a third axis and unknown or repeated variables
            if let Some(missing) = &missing {
                bail!("{origin}:{line}: {title} gives {name} but no {missing}");
            }
            if number == 3 {
                bail!("{origin}:{line}: {title}: three-axis tables are not supported");
            }
            let Some(variable) = Variable::parse(text) else {
                bail!(
                    "{origin}:{line}: {title}: unknown variable {text} for a delay or transition table (input_net_transition or total_output_net_capacitance)"
                );
            };
            if variables.contains(&variable) {
                bail!("{origin}:{line}: {title}: {text} is given twice");
            }
            variables.push(variable);
        }
        // Allow a `scalar` template written out without axes
        if variables.is_empty() && template.arguments != ["scalar"] {
            bail!("{origin}:{}: {title} has no variable_1", template.line);
        }
        Ok(variables)
    }
}

/// Numbers of a complex attribute, one list per quoted string.
fn numbers(texts: &[String], origin: &str, line: usize, what: &str) -> Result<Vec<Vec<f64>>> {
    texts
        .iter()
        .map(|text| {
            text.split(',')
                .map(|piece| parse_number(piece.trim(), origin, line, what))
                .collect()
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parser;

    /// Tables whose values are not bilinear in the axes, so that a lookup in
    /// the wrong grid cell shows: along the first row the slope in load is 2,
    /// then 2.5, then 2 per fF.
    const SAMPLE: &str = r#"library (sample) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  lu_table_template (slew_by_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20, 40");
    index_2 ("1, 2, 4, 8");
  }
  lu_table_template (load_by_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2, 4, 8");
    index_2 ("10, 20, 40");
  }
  lu_table_template (load_only) {
    variable_1 : total_output_net_capacitance;
  }
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  cell (NAND2) {
    area : 0.0583;
    pin (A, B) {
      direction : input;
      capacitance : 0.5;
      rise_capacitance : 0.48;
      fall_capacitance : 0.52;
      rise_capacitance_range (0.4, 0.48);
      fall_capacitance_range (0.45, 0.52);
    }
    pin (Y) {
      direction : output;
      function : "!(A * B)";
      timing () {
        related_pin : "A B";
        timing_sense : negative_unate;
        when : "!C";
        cell_rise (slew_by_load) {
          values ( \
            "5, 7, 12, 20", \
            "8, 11, 17, 30", \
            "14, 19, 28, 45" \
          );
        }
        cell_fall (load_by_slew) {
          values ( \
            "5, 8, 14", \
            "7, 11, 19", \
            "12, 17, 28", \
            "20, 30, 45" \
          );
        }
        rise_transition (load_only) {
          index_1 ("1, 2, 4");
          values ("3, 5, 11");
        }
        fall_transition (scalar) {
          values ("7");
        }
      }
    }
  }
  cell (DFF) {
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("5, 10");
          index_2 ("5, 10");
          values ("1, 2", "3, 4");
        }
      }
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (slew_by_load) {
          index_1 ("10");
          index_2 ("1, 2");
          values ("1, 3");
        }
      }
    }
  }
}
"#;

    fn library_of(text: &str) -> Result<TimingLibrary> {
        let tree = parser::parse(text, "bad.lib")?;
        TimingLibrary::from_tree(&tree, "bad.lib")
    }

    fn sample() -> TimingLibrary {
        library_of(SAMPLE).unwrap()
    }

    /// The line of the first line of `text` that holds `needle`.
    fn line_of(text: &str, needle: &str) -> usize {
        text.lines()
            .position(|line| line.contains(needle))
            .unwrap_or_else(|| panic!("{needle} is not in the text"))
            + 1
    }

    /// Fails unless the sample with its first `original` replaced is refused
    /// at the line where `original` began, with `message` in the error.
    fn assert_refused(original: &str, replacement: &str, message: &str) {
        let text = SAMPLE.replacen(original, replacement, 1);
        assert_ne!(text, SAMPLE, "{original} is not in the sample");
        let at = SAMPLE.find(original).unwrap();
        let line = SAMPLE[..at].matches('\n').count() + 1;
        assert_refused_at(&text, line, message);
    }

    fn assert_refused_at(text: &str, line: usize, message: &str) {
        let error = format!("{:#}", library_of(text).unwrap_err());
        println!("refused: {error}");
        assert!(error.starts_with(&format!("bad.lib:{line}: ")), "{error}");
        assert!(error.contains(message), "{error}");
    }

    fn assert_close(found: f64, expected: f64) {
        assert!(
            (found - expected).abs() < 1e-9,
            "{found} against {expected}"
        );
    }

    #[test]
    fn sample_reads() {
        let library = sample();
        assert_eq!(library.name, "sample");
        let nand = library.cell("NAND2").unwrap();
        let b = nand.pin("B").unwrap();
        assert_eq!(b.direction, Direction::Input);
        assert_eq!(b.rise_capacitance, Some(0.48));
        assert_eq!(b.fall_capacitance_range, Some((0.45, 0.52)));
        assert!(b.arcs.is_empty());

        // Split "A B" into two arcs of the same group
        let y = nand.pin("Y").unwrap();
        assert_eq!(y.function.as_deref(), Some("!(A * B)"));
        let related: Vec<&str> = y.arcs.iter().map(|arc| arc.related_pin.as_str()).collect();
        assert_eq!(related, ["A", "B"]);
        let arc = y.arcs_from("B").next().unwrap();
        assert_eq!(arc.sense, TimingSense::NegativeUnate);
        assert_eq!(arc.when.as_deref(), Some("!C"));
        assert_eq!(arc.timing_type, "combinational");
        assert_eq!(arc.line, line_of(SAMPLE, "related_pin : \"A B\"") - 1);
        assert_eq!(arc.cell_rise, y.arcs[0].cell_rise);

        // Take the template's indexes, in its variable order
        let rise = arc.cell_rise.as_ref().unwrap();
        assert_eq!(
            rise.axes,
            [
                (Variable::InputNetTransition, vec![10.0, 20.0, 40.0]),
                (
                    Variable::TotalOutputNetCapacitance,
                    vec![1.0, 2.0, 4.0, 8.0]
                ),
            ]
        );
        assert_eq!(rise.values.len(), 12);
        assert_eq!(rise.line, line_of(SAMPLE, "cell_rise (slew_by_load)"));
        let fall = arc.cell_fall.as_ref().unwrap();
        assert_eq!(fall.axes[0].0, Variable::TotalOutputNetCapacitance);
        assert_eq!(arc.fall_transition.as_ref().unwrap().axes, []);

        // Read the setup group as a check, the clock arc as an arc
        let dff = library.cell("DFF").unwrap();
        assert!(dff.pin("D").unwrap().arcs.is_empty());
        let checks = &dff.pin("D").unwrap().checks;
        assert_eq!(checks.len(), 1);
        assert_eq!((checks[0].related_pin.as_str(), checks[0].clock_edge()), ("CLK", crate::edge::Edge::Rise));
        assert!(checks[0].fall_constraint.is_none());
        // Off the grid in both axes and in the last interval: rows 1, 2 at
        // data slew 5 and 3, 4 at 10; data 7.5 and clock 12 extrapolate to 2 + 1.4 = 3.4
        let setup = checks[0].rise_constraint.as_ref().unwrap();
        assert_close(setup.lookup_check(7.5, 7.5), 2.5);
        assert_close(setup.lookup_check(7.5, 12.0), 3.4);
        assert_close(setup.lookup_check(10.0, 5.0), 3.0);
        assert!(!dff.pin("D").unwrap().clock);
        let q = &dff.pin("Q").unwrap().arcs;
        assert_eq!(q.len(), 1);
        assert_eq!(q[0].timing_type, "rising_edge");
        assert_eq!(q[0].sense, TimingSense::NonUnate);
        assert!(q[0].cell_fall.is_none());

        assert!(library.cell("NOR2").is_err());
        assert!(nand.pin("C").is_err());
    }

    #[test]
    fn check_tables_and_clock_pins_are_held_to_their_kind() {
        // A clock flag, a delay table over a check's variables, and the reverse
        let dff = SAMPLE.replace("    pin (CLK) {\n      direction : input;", "    pin (CLK) {\n      direction : input;\n      clock : true;");
        let tree = crate::liberty::parser::parse(&dff, "clock.lib").unwrap();
        let library = TimingLibrary::from_tree(&tree, "clock.lib").unwrap();
        assert!(library.cell("DFF").unwrap().pin("CLK").unwrap().clock);
        let garbled = SAMPLE.replace("    pin (CLK) {\n      direction : input;", "    pin (CLK) {\n      direction : input;\n      clock : maybe;");
        let tree = crate::liberty::parser::parse(&garbled, "clock.lib").unwrap();
        let error = TimingLibrary::from_tree(&tree, "clock.lib").unwrap_err().to_string();
        assert!(error.contains("clock is maybe, not true or false"), "{error}");
        let swapped = SAMPLE.replace("rise_constraint (constraint_template)", "rise_constraint (slew_by_load)");
        let tree = crate::liberty::parser::parse(&swapped, "swap.lib").unwrap();
        let error = TimingLibrary::from_tree(&tree, "swap.lib").unwrap_err().to_string();
        assert!(error.contains("rise_constraint runs over input_net_transition, not a check's pin transitions"), "{error}");
        let swapped = SAMPLE.replace("        cell_rise (slew_by_load) {\n          index_1 (\"10\");", "        cell_rise (constraint_template) {\n          index_1 (\"10\");");
        assert_ne!(swapped, SAMPLE);
        let tree = crate::liberty::parser::parse(&swapped, "swap.lib").unwrap();
        let error = TimingLibrary::from_tree(&tree, "swap.lib").unwrap_err().to_string();
        assert!(error.contains("cell_rise runs over constrained_pin_transition, a check's variable"), "{error}");
    }

    #[test]
    fn interpolation_matches_worked_figures() {
        let library = sample();
        let arc = &library.cell("NAND2").unwrap().pin("Y").unwrap().arcs[0];
        let rise = arc.cell_rise.as_ref().unwrap();
        let fall = arc.cell_fall.as_ref().unwrap();

        // Each figure is worked out below from the 3 x 4 grid of the sample:
        //   slew \ load    1    2    4    8
        //   10             5    7   12   20
        //   20             8   11   17   30
        //   40            14   19   28   45
        // with w1 = (slew - s_low) / (s_high - s_low), w2 likewise for load and
        // value = (1-w1)(1-w2) v00 + (1-w1) w2 v01 + w1 (1-w2) v10 + w1 w2 v11.
        let cases = [
            // Grid points
            (20.0, 4.0, 17.0),
            (40.0, 8.0, 45.0),
            (10.0, 1.0, 5.0),
            // Off the grid in both axes: cell 10..20 x 2..4, w1 = 0.25, w2 = 0.25:
            // 0.5625 * 7 + 0.1875 * 12 + 0.1875 * 11 + 0.0625 * 17 = 9.3125
            (12.5, 2.5, 9.3125),
            // Last interval of both axes: cell 20..40 x 4..8, w1 = 0.75, w2 = 0.25:
            // 0.1875 * 17 + 0.0625 * 30 + 0.5625 * 28 + 0.1875 * 45 = 29.25
            (35.0, 5.0, 29.25),
            // Beyond the top slew and below the least load: cell 20..40 x 1..2,
            // w1 = 1.5, w2 = -0.5: at slew 20, 8 - 0.5 * 3 = 6.5; at slew 40,
            // 14 - 0.5 * 5 = 11.5; at slew 50, 6.5 + 1.5 * 5 = 14
            (50.0, 0.5, 14.0),
            // Below the least slew and beyond the top load: cell 10..20 x 4..8,
            // w1 = -0.5, w2 = 1.5: at slew 10, 12 + 1.5 * 8 = 24; at slew 20,
            // 17 + 1.5 * 13 = 36.5; at slew 5, 24 - 0.5 * 12.5 = 17.75
            (5.0, 10.0, 17.75),
        ];
        for (slew, load, expected) in cases {
            println!(
                "slew {slew} ps, load {load} fF: {} (worked {expected})",
                rise.lookup(slew, load)
            );
            assert_close(rise.lookup(slew, load), expected);
            // Read the same data transposed under the swapped template
            assert_close(fall.lookup(slew, load), expected);
        }

        // One axis (load): 1, 2, 4 fF hold 3, 5, 11; at 3 fF 5 + 0.5 * 6 = 8,
        // at 6 fF 5 + 2 * 6 = 17, at 0 fF 3 - 1 * 2 = 1; the slew is ignored
        let transition = arc.rise_transition.as_ref().unwrap();
        assert_close(transition.lookup(10.0, 3.0), 8.0);
        assert_close(transition.lookup(999.0, 3.0), 8.0);
        assert_close(transition.lookup(10.0, 6.0), 17.0);
        assert_close(transition.lookup(10.0, 0.0), 1.0);

        // One axis (slew): 10, 30 ps hold 4, 8; at 20 ps 6, at 40 ps 10
        let by_slew = Table {
            axes: vec![(Variable::InputNetTransition, vec![10.0, 30.0])],
            values: vec![4.0, 8.0],
            line: 1,
        };
        assert_close(by_slew.lookup(20.0, 100.0), 6.0);
        assert_close(by_slew.lookup(40.0, 0.0), 10.0);

        // Scalar: 7 everywhere
        let scalar = arc.fall_transition.as_ref().unwrap();
        assert_close(scalar.lookup(1.0, 1.0), 7.0);
        assert_close(scalar.lookup(500.0, 80.0), 7.0);

        // One slew point: constant in slew; loads 1, 2 fF hold 1, 3, so
        // 1.5 fF gives 2 and 3 fF gives 1 + 2 * 2 = 5
        let dff = library.cell("DFF").unwrap();
        let single = dff.pin("Q").unwrap().arcs[0].cell_rise.as_ref().unwrap();
        assert_close(single.lookup(10.0, 1.5), 2.0);
        assert_close(single.lookup(300.0, 1.5), 2.0);
        assert_close(single.lookup(0.0, 3.0), 5.0);
    }

    #[test]
    fn units_scale_to_ps_and_ff() {
        // Read every number as ns and pF
        let text = SAMPLE
            .replace("\"1ps\"", "\"1ns\"")
            .replace("(1, ff)", "(1, pf)");
        let library = library_of(&text).unwrap();
        let nand = library.cell("NAND2").unwrap();
        assert_close(nand.pin("A").unwrap().capacitance.unwrap(), 500.0);
        let (low, high) = nand.pin("A").unwrap().rise_capacitance_range.unwrap();
        assert_close(low, 400.0);
        assert_close(high, 480.0);
        let arc = &nand.pin("Y").unwrap().arcs[0];
        assert_close(
            arc.cell_rise.as_ref().unwrap().lookup(12_500.0, 2_500.0),
            9_312.5,
        );
        assert_close(
            arc.cell_fall.as_ref().unwrap().lookup(12_500.0, 2_500.0),
            9_312.5,
        );
        assert_close(
            arc.rise_transition.as_ref().unwrap().lookup(0.0, 3_000.0),
            8_000.0,
        );

        // Read ten-picosecond units
        let library = library_of(&SAMPLE.replace("\"1ps\"", "\"10ps\"")).unwrap();
        let arc = &library.cell("NAND2").unwrap().pin("Y").unwrap().arcs[0];
        assert_close(arc.cell_rise.as_ref().unwrap().lookup(125.0, 2.5), 93.125);
        assert_close(arc.fall_transition.as_ref().unwrap().lookup(0.0, 0.0), 70.0);
    }

    #[test]
    fn unreadable_units_fail() {
        assert_refused(
            "time_unit : \"1ps\"",
            "time_unit : \"1 parsec\"",
            "time_unit \"1 parsec\"",
        );
        assert_refused(
            "time_unit : \"1ps\"",
            "time_unit : \"-1ps\"",
            "is not a time unit",
        );
        assert_refused("(1, ff)", "(1, nf)", "capacitive_load_unit (1, nf)");
        assert_refused("(1, ff)", "(0, ff)", "is not a positive scale");
        assert_refused("(1, ff)", "(1)", "capacitive_load_unit (1)");
        let text = SAMPLE.replace("  time_unit : \"1ps\";\n", "");
        assert_refused_at(&text, 1, "no time_unit");
        let text = SAMPLE.replace("  capacitive_load_unit (1, ff);\n", "");
        assert_refused_at(&text, 1, "no capacitive_load_unit");
    }

    #[test]
    fn garbled_values_fail() {
        // Drop one value
        let text = SAMPLE.replace("\"14, 19, 28, 45\"", "\"14, 19, 28\"");
        let line = line_of(&text, "cell_rise (slew_by_load)") + 1;
        assert_refused_at(
            &text,
            line,
            "garbled table cell_rise (slew_by_load): 11 values where index_1 and index_2 give 3 x 4 = 12",
        );

        // Add one value
        assert_refused(
            "values (\"3, 5, 11\")",
            "values (\"3, 5, 11, 13\")",
            "4 values where index_1 gives 3",
        );
        assert_refused(
            "values (\"7\")",
            "values (\"7, 8\")",
            "2 values where a scalar table",
        );

        // Keep the count but break the rows
        let text = SAMPLE.replace(
            "\"5, 7, 12, 20\", \\\n            \"8,",
            "\"5, 7, 12, 20, 8\", \\\n            \"",
        );
        let line = line_of(&text, "cell_rise (slew_by_load)") + 1;
        assert_refused_at(
            &text,
            line,
            "values must be 3 rows (index_1) of 4 (index_2)",
        );

        // Refuse a word among the values, no values and an index without variable
        let text = SAMPLE.replace("\"8, 11, 17, 30\"", "\"8, 11, x, 30\"");
        let line = line_of(&text, "cell_rise (slew_by_load)") + 1;
        assert_refused_at(&text, line, "values: \"x\" is not a number");
        let text = SAMPLE.replace("values (\"7\");", "area : 1;");
        let line = line_of(&text, "fall_transition (scalar)");
        assert_refused_at(
            &text,
            line,
            "garbled table fall_transition (scalar): no values",
        );
        assert_refused(
            "values (\"3, 5, 11\");",
            "index_2 (\"1, 2\");",
            "index_2 given, but template load_only has no variable_2",
        );
    }

    #[test]
    fn non_increasing_index_fails() {
        assert_refused(
            "index_1 (\"1, 2, 4\")",
            "index_1 (\"1, 4, 4\")",
            "garbled table rise_transition (load_only): index_1 is not strictly increasing (4 then 4)",
        );
        assert_refused(
            "index_2 (\"1, 2, 4, 8\")",
            "index_2 (\"1, 2, 8, 4\")",
            "index_2 is not strictly increasing (8 then 4)",
        );
        assert_refused("index_1 (\"10\")", "index_1 (\"\")", "\"\" is not a number");
    }

    #[test]
    fn unknown_variable_fails() {
        assert_refused(
            "variable_2 : total_output_net_capacitance;",
            "variable_2 : output_net_length;",
            "lu_table_template (slew_by_load): unknown variable output_net_length",
        );
        assert_refused(
            "variable_2 : total_output_net_capacitance;",
            "variable_2 : input_net_transition;",
            "input_net_transition is given twice",
        );
        assert_refused(
            "    variable_1 : total_output_net_capacitance;\n  }",
            "    variable_2 : total_output_net_capacitance;\n  }",
            "gives variable_2 but no variable_1",
        );
        assert_refused(
            "cell_rise (slew_by_load)",
            "cell_rise (no_template)",
            "names template no_template",
        );
    }

    #[test]
    fn unknown_timing_sense_fails() {
        assert_refused(
            "timing_sense : negative_unate;",
            "timing_sense : negative;",
            "unknown timing_sense negative",
        );
        let text = SAMPLE.replace("        timing_sense : negative_unate;\n", "");
        let line = line_of(&text, "related_pin : \"A B\"") - 1;
        assert_refused_at(&text, line, "(combinational) has no timing_sense");
        assert_refused(
            "timing_type : rising_edge;",
            "timing_type : rising;",
            "unknown timing_type rising",
        );
        assert_refused(
            "related_pin : \"A B\";",
            "related_pin : \"A C\";",
            "related_pin C is not a pin of the cell",
        );
        assert_refused(
            "cell_fall (load_by_slew)",
            "cell_rise (load_by_slew)",
            "cell_rise is given twice",
        );
    }

    /// Every `when` in a group and the groups it holds, with its line.
    fn conditions(group: &Group, found: &mut Vec<(String, usize)>) {
        for attribute in group.attributes_named("when") {
            if let parser::Value::Simple(text) = &attribute.value {
                found.push((text.clone(), attribute.line));
            }
        }
        for child in &group.groups {
            conditions(child, found);
        }
    }

    /// Reads the kit's RVT TT files that hold the eight catalogue cells.
    #[test]
    fn kit_rvt_tt_reads() {
        let config = crate::config::Config::load(None).unwrap();
        let flavour = config.flavour("R").unwrap();
        let wanted: Vec<String> = config
            .cells
            .iter()
            .map(|cell| format!("{}{}", cell.name, flavour.suffix))
            .collect();

        // Take the four files that hold the catalogue cells at RVT TT
        let mut holders: BTreeMap<&str, Vec<String>> = BTreeMap::new();
        let mut when_count = 0;
        let mut unparsed = Vec::new();
        let mut libraries = BTreeMap::new();
        for file in [
            "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz",
            "asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz",
            "asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz",
            "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz",
        ] {
            let path = crate::config::kit_file(
                &format!("$FLOW_HOME/platforms/asap7/lib/NLDM/{file}"),
                &[],
            )
            .unwrap();
            let library = Library::read(&path).unwrap();
            let timing = TimingLibrary::from_library(&library).unwrap();
            let arcs: usize = timing
                .cells
                .values()
                .flat_map(|cell| cell.pins.values())
                .map(|pin| pin.arcs.len())
                .sum();
            println!("{file}: {} cells, {arcs} arcs", timing.cells.len());

            // Parse every `when` of the catalogue cells in this file
            for (cell, group) in library.cells.iter().zip(library.tree.groups_of("cell")) {
                if !wanted.contains(&cell.name) {
                    continue;
                }
                let short = cell.name.split('_').next().unwrap().to_string();
                holders.entry(file).or_default().push(short);
                let mut found = Vec::new();
                conditions(group, &mut found);
                when_count += found.len();
                for (text, line) in found {
                    let parsed = crate::logic::Expression::parse(&text).map(|expression| {
                        expression
                            .variables()
                            .into_iter()
                            .filter(|name| cell.pin(name).is_none())
                            .collect::<Vec<_>>()
                    });
                    match parsed {
                        Ok(strangers) if strangers.is_empty() => {}
                        Ok(strangers) => {
                            unparsed.push(format!("{file}:{line}: \"{text}\" names {strangers:?}"))
                        }
                        Err(error) => {
                            unparsed.push(format!("{file}:{line}: \"{text}\": {error:#}"))
                        }
                    }
                }
            }
            libraries.insert(file, timing);
        }
        println!("catalogue cells by file: {holders:?}");
        let held: usize = holders.values().map(Vec::len).sum();
        assert_eq!(held, wanted.len(), "{holders:?}");
        println!(
            "{when_count} when conditions of the catalogue cells, {} refused",
            unparsed.len()
        );
        assert!(when_count > 0);
        assert!(unparsed.is_empty(), "{unparsed:#?}");

        // List the arcs of AOI22xp5 pin Y
        let y = libraries["asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz"]
            .cell("AOI22xp5_ASAP7_75t_R")
            .unwrap()
            .pin("Y")
            .unwrap();
        println!("AOI22xp5_ASAP7_75t_R pin Y, {} arcs:", y.arcs.len());
        for arc in &y.arcs {
            println!(
                "  line {}: from {} {} when {}",
                arc.line,
                arc.related_pin,
                arc.sense.name(),
                arc.when.as_deref().unwrap_or("(none)")
            );
        }
        assert!(
            y.arcs
                .iter()
                .all(|arc| arc.sense == TimingSense::NegativeUnate)
        );

        // Look up a grid point: the file's line 299323 (zcat) is the row
        // index_1 = 40 ps of cell_fall in the arc from A1 when
        // "(A2 * B1 * !B2)" (timing group at line 299284), and its third
        // column, index_2 = 1.44 fF, reads 22.2828. The table's own index_2
        // starts at 0.36 fF where its template's starts at 0.72 fF, so this
        // also holds the table's index over the template's.
        let arc = y
            .arcs_from("A1")
            .find(|arc| arc.when.as_deref() == Some("(A2 * B1 * !B2)"))
            .unwrap();
        assert_eq!(arc.line, 299284);
        let fall = arc.cell_fall.as_ref().unwrap();
        assert_eq!(fall.line, 299316);
        println!(
            "cell_fall at 40 ps, 1.44 fF: {} (file 22.2828)",
            fall.lookup(40.0, 1.44)
        );
        assert_close(fall.lookup(40.0, 1.44), 22.2828);

        // Extrapolate beyond both axes as OpenSTA does: its report_dcalc on
        // INVx1 R (this file, set_input_transition 400, set_load 60) gave
        // A rise to Y fall delay 351.888031 and Y rise slew 557.797546 ps;
        // OpenSTA works in single precision, hence the looser bound
        let inverter = libraries["asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz"]
            .cell("INVx1_ASAP7_75t_R")
            .unwrap()
            .pin("Y")
            .unwrap();
        let [arc] = inverter.arcs.as_slice() else {
            panic!("INVx1 Y has {} arcs", inverter.arcs.len());
        };
        for (table, opensta) in [
            (&arc.cell_fall, 351.888031),
            (&arc.rise_transition, 557.797546),
        ] {
            let found = table.as_ref().unwrap().lookup(400.0, 60.0);
            println!("INVx1 at 400 ps, 60 fF: {found} (OpenSTA {opensta})");
            assert!((found - opensta).abs() < 1e-3, "{found} against {opensta}");
        }
    }

    #[test]
    fn kit_sequential_file_reads() {
        // Leave out setup and hold, which carry no timing_sense in the kit
        let path = crate::config::kit_file(
            "$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib",
            &[],
        )
        .unwrap();
        let library = TimingLibrary::read(&path).unwrap();
        let cell = library.cell("DFFHQNx1_ASAP7_75t_R").unwrap();
        assert!(cell.pin("D").unwrap().arcs.is_empty());
        let arcs = &cell.pin("QN").unwrap().arcs;
        println!("DFFHQNx1_ASAP7_75t_R pin QN: {} arcs", arcs.len());
        assert!(!arcs.is_empty());
        assert!(
            arcs.iter()
                .all(|arc| arc.related_pin == "CLK" && arc.timing_type == "rising_edge")
        );
    }
}
