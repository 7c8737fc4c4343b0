// caps-rerun and miller-rerun

use std::collections::{BTreeMap, BTreeSet};

use anyhow::{Result, anyhow, bail};

use super::direct::DirectSet;
use super::{CellPins, CheckContext, Log, bound_ff};
use crate::edge::Edge;
use crate::kit::capacitance_reports::{PinFigures, StateValue, read_pins, read_states};
use crate::liberty::library::{Direction, Library};
use crate::measure::figures::split;

/// One written value against its direct value, in fF.
#[derive(Debug, Clone, PartialEq)]
pub struct Compared {
    pub cell: String,
    pub pin: String,
    /// None for `capacitance`, which covers both edges.
    pub edge: Option<Edge>,
    pub quantity: String,
    pub written_ff: f64,
    pub direct_ff: f64,
}

impl Compared {
    pub fn error_ff(&self) -> f64 {
        self.written_ff - self.direct_ff
    }

    pub fn bound_ff(&self) -> f64 {
        bound_ff(self.direct_ff)
    }

    pub fn passes(&self) -> bool {
        self.error_ff().abs() <= self.bound_ff()
    }

    /// Error as a share of the bound; above 1 fails.
    pub fn share_of_bound(&self) -> f64 {
        self.error_ff().abs() / self.bound_ff()
    }

    /// Error in per cent of the direct value.
    pub fn error_pct(&self) -> f64 {
        100.0 * self.error_ff() / self.direct_ff
    }

    pub fn place(&self) -> String {
        let edge = self.edge.map_or("-", Edge::name);
        format!("{} {} {edge} {}", self.cell, self.pin, self.quantity)
    }

    pub fn describe(&self) -> String {
        format!(
            "{}: written {:.5} fF, direct {:.5} fF, error {:+.2e} fF ({:+.3} %), bound {:.4} fF",
            self.place(),
            self.written_ff,
            self.direct_ff,
            self.error_ff(),
            self.error_pct(),
            self.bound_ff()
        )
    }
}

/// The row nearest to or furthest past its bound; the first of equals.
pub fn worst<'a>(rows: impl IntoIterator<Item = &'a Compared>) -> Option<&'a Compared> {
    rows.into_iter().fold(None, |worst: Option<&Compared>, row| match worst {
        Some(kept) if kept.share_of_bound() >= row.share_of_bound() => Some(kept),
        _ => Some(row),
    })
}

/// fF per capacitance unit of a Liberty file (`capacitive_load_unit`).
pub fn capacitance_unit_ff(library: &Library) -> Result<f64> {
    let origin = &library.origin;
    let (values, line) = library
        .tree
        .complex("capacitive_load_unit", origin)?
        .ok_or_else(|| anyhow!("{origin}: the library has no capacitive_load_unit"))?;
    let [scale, unit] = values else {
        bail!("{origin}:{line}: capacitive_load_unit must hold a number and a unit");
    };
    let scale = crate::liberty::library::parse_number(scale, origin, line, "capacitive_load_unit")?;
    let base = match unit.trim().to_ascii_lowercase().as_str() {
        "ff" => 1.0,
        "pf" => 1e3,
        other => bail!("{origin}:{line}: capacitive_load_unit {other} is neither ff nor pf"),
    };
    if scale <= 0.0 {
        bail!("{origin}:{line}: capacitive_load_unit scale {scale} is not positive");
    }
    Ok(scale * base)
}

type StateKey = (String, String, Edge, String, &'static str);

fn state_key(row: &StateValue) -> StateKey {
    (row.cell.clone(), row.pin.clone(), row.edge, row.state.clone(), row.output.name())
}

fn state_place(key: &StateKey) -> String {
    format!("{} {} {} state {} ({})", key.0, key.1, key.2, key.3, key.4)
}

/// Every report row against the direct row of the same cell, pin, edge,
/// state and output kind. Rows on one side only are problems.
pub fn compare_states(report: &[StateValue], direct: &[StateValue]) -> (Vec<Compared>, Vec<String>) {
    let mut problems = Vec::new();

    // Index the direct rows
    let mut direct_rows: BTreeMap<StateKey, &StateValue> = BTreeMap::new();
    for row in direct {
        if direct_rows.insert(state_key(row), row).is_some() {
            problems.push(format!("{}: two direct rows", state_place(&state_key(row))));
        }
    }

    // Match report rows
    let mut compared = Vec::new();
    let mut seen = BTreeSet::new();
    for row in report {
        let key = state_key(row);
        if !seen.insert(key.clone()) {
            problems.push(format!("{}: the report gives it twice", state_place(&key)));
            continue;
        }
        match direct_rows.get(&key) {
            Some(direct_row) => compared.push(Compared {
                cell: row.cell.clone(),
                pin: row.pin.clone(),
                edge: Some(row.edge),
                quantity: format!("state {} ({})", row.state, row.output.name()),
                written_ff: row.value_ff,
                direct_ff: direct_row.value_ff,
            }),
            None => problems.push(format!("{}: report row with no direct run", state_place(&key))),
        }
    }
    for key in direct_rows.keys() {
        if !seen.contains(key) {
            problems.push(format!("{}: direct run with no report row", state_place(key)));
        }
    }
    (compared, problems)
}

/// Splits the direct rows of one pin and edge.
pub fn direct_figures(direct: &[StateValue], cell: &str, pin: &str, edge: Edge) -> Result<PinFigures> {
    let rows: Vec<&StateValue> =
        direct.iter().filter(|row| row.cell == cell && row.pin == pin && row.edge == edge).collect();
    if rows.is_empty() {
        bail!("{cell} {pin} {edge}: no direct rows");
    }
    split(&rows)
}

/// Every capacitance of each catalogue input pin in the Liberty file against
/// the figures of the direct rows. A missing cell, pin or attribute is a problem.
pub fn compare_liberty(
    library: &Library,
    unit_ff: f64,
    cells: &[CellPins],
    direct: &[StateValue],
) -> (Vec<Compared>, Vec<String>) {
    let origin = &library.origin;
    let mut compared = Vec::new();
    let mut problems = Vec::new();
    for catalogued in cells {
        let Some(cell) = library.cell(&catalogued.cell) else {
            problems.push(format!("{origin}: cell {} is missing", catalogued.cell));
            continue;
        };
        for pin_name in &catalogued.inputs {
            let Some(pin) = cell.pin(pin_name) else {
                problems.push(format!("{origin}:{}: cell {} has no pin {pin_name}", cell.line, cell.name));
                continue;
            };
            if pin.direction != Direction::Input {
                problems.push(format!("{origin}:{}: pin {pin_name} of {} is not an input", pin.line, cell.name));
                continue;
            }

            // Split the direct rows of each edge, C_eff from its reference rows
            let mut figures = BTreeMap::new();
            for edge in Edge::BOTH {
                match direct_figures(direct, &cell.name, pin_name, edge) {
                    Ok(split) => match &split.effective {
                        Some(effective) => {
                            let effective_ff = effective.value_ff;
                            figures.insert(edge, (split, effective_ff));
                        }
                        None => problems.push(format!("{} {pin_name} {edge}: no direct reference run, so no C_eff", cell.name)),
                    },
                    Err(error) => problems.push(format!("{error:#}")),
                }
            }

            // Pair each attribute with its direct value
            let mut wanted: Vec<(Option<Edge>, &str, Option<f64>, f64)> = Vec::new();
            for edge in Edge::BOTH {
                let Some((split, effective_ff)) = figures.get(&edge) else { continue };
                let (single, range) = match edge {
                    Edge::Rise => (pin.rise_capacitance, pin.rise_capacitance_range),
                    Edge::Fall => (pin.fall_capacitance, pin.fall_capacitance_range),
                };
                let (single_name, range_low, range_high) = match edge {
                    Edge::Rise => {
                        ("rise_capacitance", "rise_capacitance_range low", "rise_capacitance_range high")
                    }
                    Edge::Fall => {
                        ("fall_capacitance", "fall_capacitance_range low", "fall_capacitance_range high")
                    }
                };
                wanted.push((Some(edge), single_name, single, *effective_ff));
                wanted.push((Some(edge), range_low, range.map(|(low, _)| low), split.low.value_ff.min(*effective_ff)));
                wanted.push((Some(edge), range_high, range.map(|(_, high)| high), *effective_ff));
            }
            if let (Some((_, rise)), Some((_, fall))) = (figures.get(&Edge::Rise), figures.get(&Edge::Fall)) {
                wanted.push((None, "capacitance", pin.capacitance, rise.max(*fall)));
            }

            for (edge, quantity, written, direct_ff) in wanted {
                let Some(written) = written else {
                    let attribute = quantity.split(' ').next().unwrap_or(quantity);
                    problems.push(format!(
                        "{origin}:{}: pin {pin_name} of {} has no {attribute}",
                        pin.line, cell.name
                    ));
                    continue;
                };
                compared.push(Compared {
                    cell: cell.name.clone(),
                    pin: pin_name.clone(),
                    edge,
                    quantity: quantity.to_string(),
                    written_ff: written * unit_ff,
                    direct_ff,
                });
            }
        }
    }
    // Name each missing range once
    problems.dedup();
    (compared, problems)
}

/// C_miller of the per-pin report against the direct split of one pin and edge.
#[derive(Debug, Clone)]
pub struct MillerRow {
    pub compared: Compared,
    pub direct: PinFigures,
}

/// The report's C_miller of every catalogue pin and edge against C_switch −
/// C_gate of the direct rows. Missing, repeated or extra report rows are problems.
pub fn compare_miller(report: &[PinFigures], direct: &[StateValue], cells: &[CellPins]) -> (Vec<MillerRow>, Vec<String>) {
    let mut rows = Vec::new();
    let mut problems = Vec::new();
    for catalogued in cells {
        for pin in &catalogued.inputs {
            for edge in Edge::BOTH {
                let place = format!("{} {pin} {edge}", catalogued.cell);
                let found: Vec<&PinFigures> = report
                    .iter()
                    .filter(|row| row.cell == catalogued.cell && &row.pin == pin && row.edge == edge)
                    .collect();
                let reported = match found.as_slice() {
                    [one] => *one,
                    [] => {
                        problems.push(format!("{place}: no row in the per-pin report"));
                        continue;
                    }
                    _ => {
                        problems.push(format!("{place}: {} rows in the per-pin report", found.len()));
                        continue;
                    }
                };
                match direct_figures(direct, &catalogued.cell, pin, edge) {
                    Ok(figures) => rows.push(MillerRow {
                        compared: Compared {
                            cell: catalogued.cell.clone(),
                            pin: pin.clone(),
                            edge: Some(edge),
                            quantity: "C_miller".to_string(),
                            written_ff: reported.miller_ff,
                            direct_ff: figures.switch.value_ff - figures.gate.value_ff,
                        },
                        direct: figures,
                    }),
                    Err(error) => problems.push(format!("{error:#}")),
                }
            }
        }
    }

    // Name report rows of pins outside the catalogue
    for row in report {
        let known = cells.iter().any(|cell| cell.cell == row.cell && cell.inputs.contains(&row.pin));
        if !known {
            problems.push(format!("{} {} {}: report row of a pin outside the catalogue", row.cell, row.pin, row.edge));
        }
    }
    (rows, problems)
}

/// Report rows of the selected cells only.
fn selected<T>(rows: Vec<T>, cells: &[CellPins], cell_of: impl Fn(&T) -> &str) -> Vec<T> {
    rows.into_iter().filter(|row| cells.iter().any(|cell| cell.cell == cell_of(row))).collect()
}

/// caps-rerun: the per-state report and the Liberty file against the direct runs.
pub fn caps_rerun(context: &CheckContext, sets: &[DirectSet], log: &mut Log) -> Result<bool> {
    let mut passed = true;
    let mut listed = Vec::new();
    let mut table = Vec::new();
    let mut details = Vec::new();
    for set in sets {
        let (flavour, corner) = (&set.flavour, &set.corner);

        // Compare the per-state report
        let report = read_states(&context.states_report(flavour, corner))?;
        let report = selected(report, &set.cells, |row| &row.cell);
        let (states, mut problems) = compare_states(&report, &set.rows);

        // Compare the Liberty file
        let library = Library::read(&context.liberty_path(flavour, corner))?;
        let unit_ff = capacitance_unit_ff(&library)?;
        let (liberty, liberty_problems) = compare_liberty(&library, unit_ff, &set.cells, &set.rows);
        problems.extend(liberty_problems);

        let all: Vec<&Compared> = states.iter().chain(&liberty).collect();
        let over: Vec<&&Compared> = all.iter().filter(|row| !row.passes()).collect();
        let set_passed = problems.is_empty() && over.is_empty() && !states.is_empty() && !liberty.is_empty();
        passed &= set_passed;
        if states.is_empty() || liberty.is_empty() {
            problems.push(format!("nothing compared ({} state values, {} Liberty values)", states.len(), liberty.len()));
        }

        // Tabulate the worst row
        let worst_row = worst(all.iter().copied());
        let columns = match worst_row {
            Some(row) => format!(
                "{} | {:+.2e} | {:+.3} | {:.4}",
                row.place(),
                row.error_ff(),
                row.error_pct(),
                row.bound_ff()
            ),
            None => "- | - | - | -".to_string(),
        };
        table.push(format!(
            "| {flavour} | {corner} | {} | {} | {} | {columns} | {} | {} | {} |",
            set.points,
            states.len(),
            liberty.len(),
            over.len(),
            problems.len(),
            if set_passed { "PASS" } else { "FAIL" }
        ));
        if let Some(row) = worst_row {
            log.figure(format!("{flavour} {corner} worst error"), row.error_ff(), "fF");
            log.figure(format!("{flavour} {corner} worst error share of bound"), row.share_of_bound(), "");
        }
        log.figure(format!("{flavour} {corner} compared values"), all.len() as f64, "");
        listed.extend(over.iter().map(|row| format!("{flavour} {corner}: over the bound: {}", row.describe())));
        listed.extend(problems.iter().map(|problem| format!("{flavour} {corner}: {problem}")));
        details.extend(all.iter().map(|row| format!("{flavour} {corner}: {}", row.describe())));

        // Name the state and point of each direct C_eff
        for cell in &set.cells {
            for pin in &cell.inputs {
                for edge in Edge::BOTH {
                    if let Ok(PinFigures { effective: Some(effective), .. }) = direct_figures(&set.rows, &cell.cell, pin, edge) {
                        details.push(format!(
                            "{flavour} {corner}: {} {pin} {edge} C_eff direct {:.5} fF: state {}, {}, deck {}",
                            cell.cell,
                            effective.value_ff,
                            effective.state,
                            effective.output.name(),
                            effective.hash
                        ));
                    }
                }
            }
        }
    }

    log.say("| flavour | corner | points | state values | Liberty values | worst | error (fF) | error (%) | bound (fF) | over bound | problems | verdict |");
    log.say("|---|---|---|---|---|---|---|---|---|---|---|---|");
    for line in table {
        log.say(line);
    }
    log.say(format!("bound: {:.0} % of the direct value or {} fF, the larger", 100.0 * super::RELATIVE_BOUND, super::ABSOLUTE_BOUND_FF));
    if !listed.is_empty() {
        log.say("failed:");
        log.list(&listed);
    }
    log.detail("every compared value:");
    for line in details {
        log.detail(line);
    }
    Ok(passed)
}

/// How C_gate's output was held, in a word.
fn held_by(figures: &PinFigures) -> &'static str {
    match figures.gate.output {
        crate::kit::capacitance_reports::Output::HeldBySide => "side input",
        crate::kit::capacitance_reports::Output::HeldBySource => "source",
        crate::kit::capacitance_reports::Output::Switch
        | crate::kit::capacitance_reports::Output::ReferenceInput
        | crate::kit::capacitance_reports::Output::ReferenceEnd => "not held",
    }
}

/// miller-rerun: C_miller of the per-pin report against the direct runs.
pub fn miller_rerun(context: &CheckContext, sets: &[DirectSet], log: &mut Log) -> Result<bool> {
    let mut passed = true;
    let mut listed = Vec::new();
    log.say("| flavour | corner | cell | pin | edge | C_miller report (fF) | C_switch direct (fF) | C_gate direct (fF) | C_gate state | held by | error (fF) | bound (fF) | verdict |");
    log.say("|---|---|---|---|---|---|---|---|---|---|---|---|---|");
    let mut summary = Vec::new();
    for set in sets {
        let (flavour, corner) = (&set.flavour, &set.corner);
        let report = read_pins(&context.pins_report(flavour, corner))?;
        let report = selected(report, &set.cells, |row| &row.cell);
        let (rows, problems) = compare_miller(&report, &set.rows, &set.cells);

        for row in &rows {
            let compared = &row.compared;
            log.say(format!(
                "| {flavour} | {corner} | {} | {} | {} | {:.4} | {:.4} | {:.4} | {} | {} | {:+.2e} | {:.4} | {} |",
                compared.cell,
                compared.pin,
                row.direct.edge,
                compared.written_ff,
                row.direct.switch.value_ff,
                row.direct.gate.value_ff,
                row.direct.gate.state,
                held_by(&row.direct),
                compared.error_ff(),
                compared.bound_ff(),
                if compared.passes() { "ok" } else { "FAIL" }
            ));
        }
        let over: Vec<&MillerRow> = rows.iter().filter(|row| !row.compared.passes()).collect();
        let set_passed = problems.is_empty() && over.is_empty() && !rows.is_empty();
        passed &= set_passed;
        if rows.is_empty() {
            listed.push(format!("{flavour} {corner}: nothing compared"));
        }
        let worst_row = worst(rows.iter().map(|row| &row.compared));
        if let Some(row) = worst_row {
            summary.push(format!(
                "{flavour} {corner}: {} values, worst {} error {:+.2e} fF, bound {:.4} fF: {}",
                rows.len(),
                row.place(),
                row.error_ff(),
                row.bound_ff(),
                if set_passed { "PASS" } else { "FAIL" }
            ));
            log.figure(format!("{flavour} {corner} worst C_miller error"), row.error_ff(), "fF");
        }
        listed.extend(over.iter().map(|row| format!("{flavour} {corner}: over the bound: {}", row.compared.describe())));
        listed.extend(problems.iter().map(|problem| format!("{flavour} {corner}: {problem}")));
    }
    for line in summary {
        log.say(line);
    }
    log.say(format!("bound: {:.0} % of the direct C_miller or {} fF, the larger", 100.0 * super::RELATIVE_BOUND, super::ABSOLUTE_BOUND_FF));
    if !listed.is_empty() {
        log.say("failed:");
        log.list(&listed);
    }
    Ok(passed)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parser;
    use crate::kit::capacitance_reports::{Output, Pick};

    fn compared(written_ff: f64, direct_ff: f64) -> Compared {
        Compared {
            cell: "NAND3xp33_ASAP7_75t_R".to_string(),
            pin: "A".to_string(),
            edge: Some(Edge::Rise),
            quantity: "rise_capacitance".to_string(),
            written_ff,
            direct_ff,
        }
    }

    #[test]
    fn bound_just_inside_and_past() {
        // 5 % arm at 1 fF
        assert!(compared(1.049, 1.0).passes());
        assert!(!compared(1.051, 1.0).passes());
        assert!(compared(0.951, 1.0).passes());
        assert!(!compared(0.949, 1.0).passes());
        // 0.02 fF arm at 0.1 fF
        assert!(compared(0.119, 0.1).passes());
        assert!(!compared(0.121, 0.1).passes());
        assert!(compared(0.081, 0.1).passes());
        assert!(!compared(0.079, 0.1).passes());
    }

    #[test]
    fn error_percentage_by_hand() {
        // 0.29 written where 0.51 belongs: -0.22 fF, -43.14 %
        let row = compared(0.29, 0.51);
        assert!((row.error_ff() + 0.22).abs() < 1e-12);
        assert!((row.error_pct() + 43.137254902).abs() < 1e-6, "{}", row.error_pct());
        assert!((row.bound_ff() - 0.0255).abs() < 1e-12);
    }

    #[test]
    fn worst_in_both_orders() {
        let small = compared(1.01, 1.0);
        let large = compared(0.10, 0.13);
        assert_eq!(worst([&small, &large]), Some(&large));
        assert_eq!(worst([&large, &small]), Some(&large));
        assert_eq!(worst(Vec::<&Compared>::new()), None);
    }

    fn state(cell: &str, pin: &str, edge: Edge, state: &str, output: Output, value_ff: f64) -> StateValue {
        StateValue {
            cell: cell.to_string(),
            pin: pin.to_string(),
            edge,
            state: state.to_string(),
            output,
            value_ff,
            hash: "0".repeat(64),
        }
    }

    const NAND3: &str = "NAND3xp33_ASAP7_75t_R";
    const XNOR2: &str = "XNOR2xp5_ASAP7_75t_R";

    /// NAND3xp33 pin A: switching 0.51 (rise) and 0.52 (fall), source-held
    /// 0.33 and 0.36, side-held about 0.29; C_eff 0.37 and 0.40 from the
    /// reference run's end and input points.
    fn nand3_rows() -> Vec<StateValue> {
        let mut rows = Vec::new();
        for (edge, switch, held, effective) in [(Edge::Rise, 0.51, 0.33, 0.37), (Edge::Fall, 0.52, 0.36, 0.40)] {
            rows.push(state(NAND3, "A", edge, "B=0 C=0", Output::HeldBySide, 0.31));
            rows.push(state(NAND3, "A", edge, "B=0 C=1", Output::HeldBySide, 0.30));
            rows.push(state(NAND3, "A", edge, "B=1 C=0", Output::HeldBySide, 0.29));
            rows.push(state(NAND3, "A", edge, "B=1 C=1", Output::Switch, switch));
            rows.push(state(NAND3, "A", edge, "B=1 C=1", Output::HeldBySource, held));
            let (input, end) = if edge == Edge::Rise { (effective - 0.01, effective) } else { (effective, effective - 0.01) };
            rows.push(state(NAND3, "A", edge, "B=1 C=1", Output::ReferenceInput, input));
            rows.push(state(NAND3, "A", edge, "B=1 C=1", Output::ReferenceEnd, end));
        }
        rows
    }

    /// XNOR2xp5 pin B: C_switch rise 0.879 and fall 0.967, 10 % apart, and
    /// reference rows whose largest, `rise_ff` and `fall_ff`, come from state
    /// A=0 on the rise and A=1 on the fall.
    fn xnor2_rows_with(rise_ff: f64, fall_ff: f64) -> Vec<StateValue> {
        let mut rows = Vec::new();
        for (edge, switch, effective) in [(Edge::Rise, 0.879, rise_ff), (Edge::Fall, 0.967, fall_ff)] {
            rows.push(state(XNOR2, "B", edge, "A=0", Output::Switch, switch));
            rows.push(state(XNOR2, "B", edge, "A=1", Output::Switch, switch - 0.03));
            rows.push(state(XNOR2, "B", edge, "A=0", Output::HeldBySource, switch - 0.3));
            rows.push(state(XNOR2, "B", edge, "A=1", Output::HeldBySource, switch - 0.35));
            let (inverting, following) = if edge == Edge::Rise { (effective, effective - 0.05) } else { (effective - 0.08, effective) };
            rows.push(state(XNOR2, "B", edge, "A=0", Output::ReferenceEnd, inverting));
            rows.push(state(XNOR2, "B", edge, "A=0", Output::ReferenceInput, inverting - 0.02));
            rows.push(state(XNOR2, "B", edge, "A=1", Output::ReferenceEnd, following));
            rows.push(state(XNOR2, "B", edge, "A=1", Output::ReferenceInput, following - 0.04));
        }
        rows
    }

    /// XNOR2xp5 pin B's rows with C_eff 0.70 fF rising and 0.78 fF falling.
    fn xnor2_rows() -> Vec<StateValue> {
        xnor2_rows_with(0.70, 0.78)
    }

    fn library(cells: &str) -> Library {
        let text = format!("library (ucslew_R_tt) {{\n  capacitive_load_unit (1, ff);\n{cells}}}\n");
        Library::from_tree(parser::parse(&text, "test.lib").unwrap(), "test.lib").unwrap()
    }

    fn input_pin(name: &str, rise: (f64, f64), fall: (f64, f64)) -> String {
        format!(
            "    pin ({name}) {{\n      direction : input;\n      capacitance : {};\n      rise_capacitance : {};\n      fall_capacitance : {};\n      rise_capacitance_range ({}, {});\n      fall_capacitance_range ({}, {});\n    }}\n",
            rise.1.max(fall.1),
            rise.1,
            fall.1,
            rise.0,
            rise.1,
            fall.0,
            fall.1
        )
    }

    fn cell(name: &str, pins: &str) -> String {
        format!("  cell ({name}) {{\n{pins}    pin (Y) {{\n      direction : output;\n    }}\n  }}\n")
    }

    fn pins(cell: &str, pin: &str) -> Vec<CellPins> {
        vec![CellPins { cell: cell.to_string(), inputs: vec![pin.to_string()] }]
    }

    #[test]
    fn liberty_by_hand() {
        // rise C_eff 0.37, fall 0.40, C_low 0.29 on both edges
        let text = cell(NAND3, &input_pin("A", (0.29, 0.37), (0.29, 0.40)));
        let (rows, problems) = compare_liberty(&library(&text), 1.0, &pins(NAND3, "A"), &nand3_rows());
        assert!(problems.is_empty(), "{problems:?}");
        assert_eq!(rows.len(), 7);
        assert!(rows.iter().all(Compared::passes));
        let capacitance = rows.iter().find(|row| row.quantity == "capacitance").unwrap();
        assert_eq!(capacitance.direct_ff, 0.40);
    }

    #[test]
    fn liberty_catches_gate_or_switch_written_for_effective() {
        // The writer puts C_gate (0.33, 0.36) or C_switch (0.51, 0.52) where C_eff belongs
        for (rise, fall) in [(0.33, 0.36), (0.51, 0.52)] {
            let text = cell(NAND3, &input_pin("A", (0.29, rise), (0.29, fall)));
            let (rows, problems) = compare_liberty(&library(&text), 1.0, &pins(NAND3, "A"), &nand3_rows());
            assert!(problems.is_empty(), "{problems:?}");
            let failed: Vec<&str> = rows.iter().filter(|row| !row.passes()).map(|row| row.quantity.as_str()).collect();
            assert_eq!(
                failed,
                [
                    "rise_capacitance",
                    "rise_capacitance_range high",
                    "fall_capacitance",
                    "fall_capacitance_range high",
                    "capacitance"
                ],
                "{rise} {fall}"
            );
        }
    }

    #[test]
    fn liberty_catches_rise_and_fall_swapped() {
        // C_low: rise 0.529, fall 0.617; the swapped file trades whole edges
        let text = cell(XNOR2, &input_pin("B", (0.617, 0.78), (0.529, 0.70)));
        let (rows, problems) = compare_liberty(&library(&text), 1.0, &pins(XNOR2, "B"), &xnor2_rows());
        assert!(problems.is_empty(), "{problems:?}");
        let rise = rows.iter().find(|row| row.quantity == "rise_capacitance").unwrap();
        assert!(!rise.passes() && (rise.error_ff() - 0.08).abs() < 1e-9, "{}", rise.describe());
        let fall = rows.iter().find(|row| row.quantity == "fall_capacitance").unwrap();
        assert!(!fall.passes());
        // capacitance is the larger of the two either way
        assert!(rows.iter().find(|row| row.quantity == "capacitance").unwrap().passes());
        // The same file unswapped passes
        let text = cell(XNOR2, &input_pin("B", (0.529, 0.70), (0.617, 0.78)));
        let (rows, _) = compare_liberty(&library(&text), 1.0, &pins(XNOR2, "B"), &xnor2_rows());
        assert!(rows.iter().all(Compared::passes));
    }

    #[test]
    fn swap_with_equal_edges_is_caught_on_the_lower_ends() {
        // C_eff 0.7509 and 0.7504 fF, 0.07 % apart, as on ucslew's XNOR2xp5 R pin B:
        // only the lower range ends, C_low 0.529 and 0.617 fF, tell the edges apart
        let equal = xnor2_rows_with(0.7509, 0.7504);
        let text = cell(XNOR2, &input_pin("B", (0.617, 0.7504), (0.529, 0.7509)));
        let (rows, problems) = compare_liberty(&library(&text), 1.0, &pins(XNOR2, "B"), &equal);
        assert!(problems.is_empty(), "{problems:?}");
        let failed: Vec<&str> = rows.iter().filter(|row| !row.passes()).map(|row| row.quantity.as_str()).collect();
        assert_eq!(failed, ["rise_capacitance_range low", "fall_capacitance_range low"]);
    }

    #[test]
    fn range_low_end_is_effective_where_that_lies_below_c_low() {
        // A buffer's pin: the inner stage's Miller charge flows after the reference
        // edge ends, so C_eff (0.655, 0.646) lies below C_low (0.839, 0.838)
        const BUFFER: &str = "BUFx8_ASAP7_75t_R";
        let mut rows = Vec::new();
        for (edge, low, effective) in [(Edge::Rise, 0.839, 0.655), (Edge::Fall, 0.838, 0.646)] {
            rows.push(state(BUFFER, "A", edge, "-", Output::Switch, low + 0.001));
            rows.push(state(BUFFER, "A", edge, "-", Output::HeldBySource, low));
            rows.push(state(BUFFER, "A", edge, "-", Output::ReferenceInput, effective - 0.03));
            rows.push(state(BUFFER, "A", edge, "-", Output::ReferenceEnd, effective));
        }
        let text = cell(BUFFER, &input_pin("A", (0.655, 0.655), (0.646, 0.646)));
        let (compared, problems) = compare_liberty(&library(&text), 1.0, &pins(BUFFER, "A"), &rows);
        assert!(problems.is_empty() && compared.iter().all(Compared::passes), "{problems:?}");
        // C_low written as the lower end lies above the upper end, and fails
        let text = cell(BUFFER, &input_pin("A", (0.839, 0.655), (0.838, 0.646)));
        let (compared, _) = compare_liberty(&library(&text), 1.0, &pins(BUFFER, "A"), &rows);
        let failed: Vec<&str> = compared.iter().filter(|row| !row.passes()).map(|row| row.quantity.as_str()).collect();
        assert_eq!(failed, ["rise_capacitance_range low", "fall_capacitance_range low"]);
    }

    #[test]
    fn liberty_units_scale() {
        // 0.00037 pF is 0.37 fF
        let text = cell(NAND3, &input_pin("A", (0.00029, 0.00037), (0.00029, 0.00040)));
        let (rows, _) = compare_liberty(&library(&text), 1000.0, &pins(NAND3, "A"), &nand3_rows());
        assert!(rows.iter().all(Compared::passes));
        let pf = Library::from_tree(
            parser::parse("library (x) {\n  capacitive_load_unit (1, pf);\n}\n", "x.lib").unwrap(),
            "x.lib",
        )
        .unwrap();
        assert_eq!(capacitance_unit_ff(&pf).unwrap(), 1000.0);
        let none = Library::from_tree(parser::parse("library (x) {\n}\n", "x.lib").unwrap(), "x.lib").unwrap();
        assert!(capacitance_unit_ff(&none).unwrap_err().to_string().contains("capacitive_load_unit"));
    }

    #[test]
    fn liberty_missing_parts_fail() {
        let good = cell(NAND3, &input_pin("A", (0.29, 0.37), (0.29, 0.40)));
        // No catalogue cell
        let (rows, problems) = compare_liberty(&library(""), 1.0, &pins(NAND3, "A"), &nand3_rows());
        assert!(rows.is_empty());
        assert_eq!(problems, [format!("test.lib: cell {NAND3} is missing")]);
        // No pin
        let text = cell(NAND3, "");
        let (_, problems) = compare_liberty(&library(&text), 1.0, &pins(NAND3, "A"), &nand3_rows());
        assert!(problems[0].contains("has no pin A"), "{problems:?}");
        // No attribute
        let text = good.replace("      fall_capacitance : 0.4;\n", "");
        let (_, problems) = compare_liberty(&library(&text), 1.0, &pins(NAND3, "A"), &nand3_rows());
        assert_eq!(problems.len(), 1, "{problems:?}");
        assert!(problems[0].contains("has no fall_capacitance"), "{problems:?}");
        // No direct rows
        let (_, problems) = compare_liberty(&library(&good), 1.0, &pins(NAND3, "A"), &[]);
        assert!(problems.iter().all(|problem| problem.contains("no direct rows")), "{problems:?}");
        // No reference run of the fall edge
        let mut without = nand3_rows();
        without.retain(|row| !(row.edge == Edge::Fall && row.output.is_reference()));
        let (_, problems) = compare_liberty(&library(&good), 1.0, &pins(NAND3, "A"), &without);
        assert_eq!(problems, [format!("{NAND3} A fall: no direct reference run, so no C_eff")]);
    }

    #[test]
    fn missing_liberty_file_fails() {
        let error = Library::read(std::path::Path::new("/nonexistent/nokit/ucslew_R_tt.lib")).unwrap_err();
        assert!(format!("{error:#}").contains("/nonexistent/nokit/ucslew_R_tt.lib"), "{error:#}");
    }

    #[test]
    fn states_match_and_mismatch() {
        let direct = nand3_rows();
        let (rows, problems) = compare_states(&direct, &direct);
        assert!(problems.is_empty());
        assert_eq!(rows.len(), 14);

        // A row missing from the report
        let (_, problems) = compare_states(&direct[1..], &direct);
        assert_eq!(problems.len(), 1);
        assert!(problems[0].contains("B=0 C=0 (held-by-side): direct run with no report row"), "{problems:?}");

        // An extra report row, and one given twice
        let mut report = direct.clone();
        report.push(state(NAND3, "D", Edge::Rise, "B=1 C=1", Output::Switch, 0.5));
        report.push(direct[0].clone());
        let (_, problems) = compare_states(&report, &direct);
        assert_eq!(problems.len(), 2, "{problems:?}");
        assert!(problems[0].contains("report row with no direct run"));
        assert!(problems[1].contains("twice"));

        // The report's output kind disagrees with the plan's
        let mut report = direct.clone();
        report[3].output = Output::HeldBySide;
        let (_, problems) = compare_states(&report, &direct);
        assert_eq!(problems.len(), 2, "{problems:?}");

        // A value past the bound
        let mut report = direct.clone();
        report[3].value_ff = 0.51 * 1.06;
        let (rows, _) = compare_states(&report, &direct);
        assert_eq!(rows.iter().filter(|row| !row.passes()).count(), 1);
    }

    fn reported(cell: &str, pin: &str, edge: Edge, miller_ff: f64) -> PinFigures {
        let pick = |value_ff| Pick { value_ff, state: "-".to_string(), output: Output::Switch };
        PinFigures {
            cell: cell.to_string(),
            pin: pin.to_string(),
            edge,
            switch: pick(0.0),
            gate: pick(0.0),
            miller_ff,
            effective: None,
            low: pick(0.0),
        }
    }

    #[test]
    fn miller_by_hand() {
        // Rise: 0.51 - 0.33 = 0.18 fF, bound 0.02 fF; fall: 0.52 - 0.36 = 0.16 fF
        let direct = nand3_rows();
        let cells = pins(NAND3, "A");
        let report = [reported(NAND3, "A", Edge::Rise, 0.1999), reported(NAND3, "A", Edge::Fall, 0.1801)];
        let (rows, problems) = compare_miller(&report, &direct, &cells);
        assert!(problems.is_empty(), "{problems:?}");
        assert!((rows[0].compared.direct_ff - 0.18).abs() < 1e-12);
        assert_eq!((rows[0].direct.gate.state.as_str(), rows[0].direct.gate.output), ("B=1 C=1", Output::HeldBySource));
        assert!(rows[0].compared.passes());
        assert!(!rows[1].compared.passes());

        // 5 % arm: C_miller of 1 fF
        let big = [
            state(NAND3, "A", Edge::Rise, "B=1 C=1", Output::Switch, 1.5),
            state(NAND3, "A", Edge::Rise, "B=1 C=1", Output::HeldBySource, 0.5),
        ];
        let rise = pins(NAND3, "A");
        for (miller, passes) in [(1.049, true), (1.051, false)] {
            let report = [reported(NAND3, "A", Edge::Rise, miller)];
            let (rows, _) = compare_miller(&report, &big, &rise);
            assert_eq!(rows[0].compared.passes(), passes, "{miller}");
        }
    }

    #[test]
    fn miller_missing_and_extra_rows_fail() {
        let direct = nand3_rows();
        let cells = pins(NAND3, "A");
        let report = [reported(NAND3, "A", Edge::Rise, 0.18)];
        let (_, problems) = compare_miller(&report, &direct, &cells);
        assert_eq!(problems, [format!("{NAND3} A fall: no row in the per-pin report")]);
        let report = [
            reported(NAND3, "A", Edge::Rise, 0.18),
            reported(NAND3, "A", Edge::Fall, 0.16),
            reported(NAND3, "D", Edge::Fall, 0.16),
        ];
        let (_, problems) = compare_miller(&report, &direct, &cells);
        assert!(problems[0].contains("outside the catalogue"), "{problems:?}");
    }

    fn context<'a>(config: &'a crate::config::Config, plan: &'a super::super::PlanSource<'a>, build: &std::path::Path) -> CheckContext<'a> {
        CheckContext {
            config,
            flavours: vec!["R".to_string()],
            corners: vec!["tt".to_string()],
            cells: Some(vec!["NAND3xp33".to_string()]),
            build: build.to_path_buf(),
            workers: 1,
            root: build.to_path_buf(),
            plan,
        }
    }

    /// NAND3xp33 with only pin A in the catalogue entry, and its direct rows.
    fn direct_set(build: &std::path::Path) -> DirectSet {
        DirectSet {
            flavour: "R".to_string(),
            corner: "tt".to_string(),
            cells: pins(NAND3, "A"),
            rows: nand3_rows(),
            points: 4,
            folder: build.join("check"),
        }
    }

    #[test]
    fn checks_on_written_files() {
        use crate::kit::capacitance_reports::{write_pins, write_states};
        let config = crate::config::Config::load(None).unwrap();
        let folder = tempfile::tempdir().unwrap();
        let plan = |_: &str, _: &str| -> Result<crate::measure::plan::Plan> { bail!("no plan in this test") };
        let context = context(&config, &plan, folder.path());
        let sets = [direct_set(folder.path())];

        // Missing files: the checks cannot run
        assert!(caps_rerun(&context, &sets, &mut Log::default()).is_err());
        assert!(miller_rerun(&context, &sets, &mut Log::default()).is_err());

        // Matching files pass
        write_states(&context.states_report("R", "tt"), &nand3_rows()).unwrap();
        let liberty_path = context.liberty_path("R", "tt");
        std::fs::create_dir_all(liberty_path.parent().unwrap()).unwrap();
        let text = cell(NAND3, &input_pin("A", (0.29, 0.37), (0.29, 0.40)));
        std::fs::write(&liberty_path, format!("library (ucslew_R_tt) {{\n  capacitive_load_unit (1, ff);\n{text}}}\n")).unwrap();
        assert!(caps_rerun(&context, &sets, &mut Log::default()).unwrap());
        let figures: Vec<PinFigures> =
            Edge::BOTH.iter().map(|edge| direct_figures(&nand3_rows(), NAND3, "A", *edge).unwrap()).collect();
        write_pins(&context.pins_report("R", "tt"), &figures).unwrap();
        assert!(miller_rerun(&context, &sets, &mut Log::default()).unwrap());

        // A Liberty without the catalogue cell fails
        std::fs::write(&liberty_path, "library (ucslew_R_tt) {\n  capacitive_load_unit (1, ff);\n}\n").unwrap();
        let mut log = Log::default();
        assert!(!caps_rerun(&context, &sets, &mut log).unwrap());
        assert!(log.report.iter().any(|line| line.contains("is missing")), "{:?}", log.report);

        // A per-pin report without one edge fails
        write_pins(&context.pins_report("R", "tt"), &figures[..1]).unwrap();
        assert!(!miller_rerun(&context, &sets, &mut Log::default()).unwrap());
    }
}
