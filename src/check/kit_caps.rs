// kit-caps: measured pin capacitances against the kit's Liberty

use anyhow::{Result, bail};

use super::{CellPins, CheckContext, Log};
use crate::edge::Edge;
use crate::kit::capacitance_reports::{PinFigures, read_pins};
use crate::kit::header::KitLibrary;
use crate::liberty::library::{Cell, Pin};

/// Largest median |error| per flavour, in per cent. The kit's cell netlists
/// carry extracted RC (PM_ subcircuits and coupling capacitors), so the
/// specification's 10 % median for extracted netlists applies, not the 25 %
/// for plain ones. Rows past it are listed as well.
pub const KIT_MEDIAN_LIMIT_PCT: f64 = 10.0;

/// Lower edges of the histogram bins, in per cent; the first bin is below the first edge.
const BIN_EDGES_PCT: [f64; 9] = [-25.0, -10.0, -5.0, -2.5, 0.0, 2.5, 5.0, 10.0, 25.0];

/// Reads one capacitance of a pin.
type PinValue = fn(&Pin) -> Option<f64>;

/// Reads one figure of the pins report.
type ReportValue = fn(&PinFigures) -> f64;

/// The compared quantities: the kit's Liberty name, the report's edge and
/// figure, and how to read each. C_switch is what the kit's edge values stand
/// for, and C_low its lower range ends; the written edge values are C_eff.
const QUANTITIES: [(&str, Edge, ReportValue, PinValue); 4] = [
    ("rise_capacitance (C_switch)", Edge::Rise, |figures| figures.switch.value_ff, |pin| pin.rise_capacitance),
    ("fall_capacitance (C_switch)", Edge::Fall, |figures| figures.switch.value_ff, |pin| pin.fall_capacitance),
    ("rise_capacitance_range low (C_low)", Edge::Rise, |figures| figures.low.value_ff, |pin| {
        pin.rise_capacitance_range.map(|(low, _)| low)
    }),
    ("fall_capacitance_range low (C_low)", Edge::Fall, |figures| figures.low.value_ff, |pin| {
        pin.fall_capacitance_range.map(|(low, _)| low)
    }),
];

/// One measured value against the kit's, in fF.
#[derive(Debug, Clone, PartialEq)]
pub struct KitRow {
    pub cell: String,
    pub pin: String,
    pub quantity: &'static str,
    pub written_ff: f64,
    pub kit_ff: f64,
}

impl KitRow {
    /// (written − kit) / kit, in per cent.
    pub fn error_pct(&self) -> f64 {
        100.0 * (self.written_ff - self.kit_ff) / self.kit_ff
    }

    pub fn describe(&self) -> String {
        format!(
            "{} {} {}: ucslew {:.4} fF, kit {:.4} fF, error {:+.2} %",
            self.cell,
            self.pin,
            self.quantity,
            self.written_ff,
            self.kit_ff,
            self.error_pct()
        )
    }
}

/// Median of a list; the mean of the middle two for an even count.
pub fn median(values: &[f64]) -> Option<f64> {
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    match sorted.len() {
        0 => None,
        count if count % 2 == 1 => Some(sorted[middle]),
        _ => Some(0.5 * (sorted[middle - 1] + sorted[middle])),
    }
}

/// The row with the largest |error|; the first of equals.
pub fn worst(rows: &[KitRow]) -> Option<&KitRow> {
    rows.iter().fold(None, |worst: Option<&KitRow>, row| match worst {
        Some(kept) if kept.error_pct().abs() >= row.error_pct().abs() => Some(kept),
        _ => Some(row),
    })
}

/// Counts per bin of signed errors; a bin holds low <= error < high.
pub fn histogram(errors_pct: &[f64]) -> Vec<(String, usize)> {
    let mut bins: Vec<(String, usize)> = Vec::new();
    bins.push((format!("< {}", BIN_EDGES_PCT[0]), 0));
    for pair in BIN_EDGES_PCT.windows(2) {
        bins.push((format!("{}..{}", pair[0], pair[1]), 0));
    }
    bins.push((format!(">= {}", BIN_EDGES_PCT[BIN_EDGES_PCT.len() - 1]), 0));
    for error in errors_pct {
        let index = BIN_EDGES_PCT.iter().take_while(|edge| *error >= **edge).count();
        bins[index].1 += 1;
    }
    bins
}

/// Every compared quantity of each catalogue input pin: the pins report's
/// figures against the kit's Liberty. A missing report row, kit cell, pin or
/// attribute, or a kit value that is not positive, is a problem.
pub fn compare_kit(
    figures: &[PinFigures],
    report_origin: &str,
    kit: &[&Cell],
    kit_origin: &str,
    kit_unit_ff: f64,
    cells: &[CellPins],
) -> (Vec<KitRow>, Vec<String>) {
    let mut rows = Vec::new();
    let mut problems = Vec::new();
    for catalogued in cells {
        let Some(kit_cell) = kit.iter().find(|cell| cell.name == catalogued.cell) else {
            problems.push(format!("{kit_origin}: kit cell {} is missing", catalogued.cell));
            continue;
        };
        for pin_name in &catalogued.inputs {
            let Some(kit_pin) = kit_cell.pin(pin_name) else {
                problems.push(format!("{kit_origin}: kit cell {} has no pin {pin_name}", catalogued.cell));
                continue;
            };
            for (quantity, edge, measured, read) in QUANTITIES {
                let Some(found) = figures.iter().find(|row| row.cell == catalogued.cell && row.pin == *pin_name && row.edge == edge) else {
                    problems.push(format!("{report_origin}: no {edge} row for pin {pin_name} of {}", catalogued.cell));
                    continue;
                };
                let Some(kit_value) = read(kit_pin) else {
                    let attribute = quantity.split(' ').next().unwrap_or(quantity);
                    problems.push(format!("{kit_origin}: pin {pin_name} of {} has no {attribute}", catalogued.cell));
                    continue;
                };
                if kit_value <= 0.0 {
                    problems.push(format!(
                        "{kit_origin}: kit pin {pin_name} of {} has {quantity} {kit_value}, which gives no relative error",
                        catalogued.cell
                    ));
                    continue;
                }
                rows.push(KitRow {
                    cell: catalogued.cell.clone(),
                    pin: pin_name.clone(),
                    quantity,
                    written_ff: measured(found),
                    kit_ff: kit_value * kit_unit_ff,
                });
            }
        }
    }
    // Name each missing row once
    problems.dedup();
    (rows, problems)
}

/// kit-caps: per flavour and corner, the median |error| against the kit.
pub fn kit_caps(context: &CheckContext, log: &mut Log) -> Result<bool> {
    let mut passed = true;
    let mut table = Vec::new();
    for (flavour, corner_name) in context.sets()? {
        let corner = context.config.corner(corner_name)?;
        let cells = context.cell_pins(flavour)?;
        let label = format!("{} {corner_name}", flavour.name);

        // Read the pins report and the kit's library
        let report = context.pins_report(&flavour.name, corner_name);
        let figures = read_pins(&report)?;
        let wanted: Vec<String> = cells.iter().map(|cell| cell.cell.clone()).collect();
        eprintln!("kit-caps {label}: reading the kit Liberty ({} {})", flavour.vt, corner.process);
        let kit = KitLibrary::load(&context.config.kit.liberty, &flavour.vt, &corner.process, &wanted)?;
        let kit_unit_ff = kit.header.capacitance_farads()? * 1e15;
        let kit_cells: Vec<&Cell> = kit.cells.iter().map(|kept| &kept.cell).collect();
        let kit_origin = kit.files.iter().map(|file| file.display().to_string()).collect::<Vec<_>>().join(", ");
        let kit_origin = if kit.files.len() == 1 { kit_origin } else { format!("kit Liberty ({kit_origin})") };

        let (rows, problems) =
            compare_kit(&figures, &report.display().to_string(), &kit_cells, &kit_origin, kit_unit_ff, &cells);
        let errors: Vec<f64> = rows.iter().map(KitRow::error_pct).collect();
        let absolute: Vec<f64> = errors.iter().map(|error| error.abs()).collect();
        let Some(median_pct) = median(&absolute) else {
            bail!("{label}: no value compared against the kit:\n{}", problems.join("\n"));
        };
        let set_passed = median_pct <= KIT_MEDIAN_LIMIT_PCT && problems.is_empty();
        passed &= set_passed;

        // Print the histogram
        log.say(format!("{label}: signed error (ucslew - kit) / kit over {} values", rows.len()));
        let bins = histogram(&errors);
        let widest = bins.iter().map(|(_, count)| *count).max().unwrap_or(0).max(1);
        for (bin, count) in &bins {
            let bar = "#".repeat((40 * count).div_ceil(widest));
            log.say(format!("  {bin:>12} % | {count:>4} {bar}"));
        }
        let worst_row = worst(&rows).expect("median found rows");
        log.say(format!("  median |error| {median_pct:.2} % (limit {KIT_MEDIAN_LIMIT_PCT} %)"));
        log.say(format!("  worst {}", worst_row.describe()));
        let over: Vec<String> = rows
            .iter()
            .filter(|row| row.error_pct().abs() > KIT_MEDIAN_LIMIT_PCT)
            .map(|row| format!("  over {KIT_MEDIAN_LIMIT_PCT} %: {}", row.describe()))
            .collect();
        log.list(&over);
        let problems: Vec<String> = problems.iter().map(|problem| format!("  missing: {problem}")).collect();
        log.list(&problems);
        log.detail("  every compared value:");
        for row in &rows {
            log.detail(format!("    {}", row.describe()));
        }

        log.figure(format!("{label} median |error|"), median_pct, "%");
        log.figure(format!("{label} worst error"), worst_row.error_pct(), "%");
        table.push(format!(
            "| {} | {corner_name} | {} | {median_pct:.2} | {:+.2} | {} | {} | {} |",
            flavour.name,
            rows.len(),
            worst_row.error_pct(),
            over.len(),
            problems.len(),
            if set_passed { "PASS" } else { "FAIL" }
        ));
    }
    log.say(format!(
        "| flavour | corner | values | median abs error (%) | worst error (%) | over {KIT_MEDIAN_LIMIT_PCT} % | missing | verdict |"
    ));
    log.say("|---|---|---|---|---|---|---|---|");
    for line in table {
        log.say(line);
    }
    Ok(passed)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::library::Library;
    use crate::liberty::parser;

    #[test]
    fn median_by_hand() {
        assert_eq!(median(&[3.0, 1.0, 2.0]), Some(2.0));
        assert_eq!(median(&[4.0, 1.0, 3.0, 2.0]), Some(2.5));
        assert_eq!(median(&[2.0, 3.0, 1.0, 4.0]), Some(2.5));
        assert_eq!(median(&[]), None);
    }

    #[test]
    fn median_limit_just_inside_and_past() {
        assert!(median(&[9.99, 10.0, 30.0]).unwrap() <= KIT_MEDIAN_LIMIT_PCT);
        assert!(median(&[9.99, 10.01, 30.0]).unwrap() > KIT_MEDIAN_LIMIT_PCT);
    }

    fn row(written_ff: f64, kit_ff: f64) -> KitRow {
        KitRow {
            cell: "NAND3xp33_ASAP7_75t_R".to_string(),
            pin: "A".to_string(),
            quantity: "rise_capacitance",
            written_ff,
            kit_ff,
        }
    }

    #[test]
    fn error_percentage_by_hand() {
        // 0.508 against the kit's 0.516279: -1.6036 %
        let error = row(0.508, 0.516279).error_pct();
        assert!((error + 1.603590).abs() < 1e-5, "{error}");
    }

    #[test]
    fn worst_in_both_orders() {
        let small = row(1.01, 1.0);
        let large = row(0.8, 1.0);
        assert_eq!(worst(&[small.clone(), large.clone()]), Some(&large));
        assert_eq!(worst(&[large.clone(), small]), Some(&large));
    }

    #[test]
    fn histogram_bins() {
        let bins = histogram(&[-30.0, -25.0, -0.1, 0.0, 2.5, 24.9, 25.0, 40.0]);
        let counts: Vec<usize> = bins.iter().map(|(_, count)| *count).collect();
        assert_eq!(counts, [1, 1, 0, 0, 1, 1, 1, 0, 1, 2]);
        assert_eq!(bins[0].0, "< -25");
        assert_eq!(bins[4].0, "-2.5..0");
        assert_eq!(bins[9].0, ">= 25");
    }

    fn library(origin: &str, pins: &str) -> Library {
        let text = format!(
            "library (x) {{\n  capacitive_load_unit (1, ff);\n  cell (NAND2xp33_ASAP7_75t_R) {{\n{pins}  }}\n}}\n"
        );
        Library::from_tree(parser::parse(&text, origin).unwrap(), origin).unwrap()
    }

    fn pin(name: &str, rise: f64, fall: f64) -> String {
        format!(
            "    pin ({name}) {{\n      direction : input;\n      rise_capacitance : {rise};\n      fall_capacitance : {fall};\n      rise_capacitance_range ({}, {rise});\n      fall_capacitance_range ({}, {fall});\n    }}\n",
            rise * 0.6,
            fall * 0.6
        )
    }

    /// Report rows of a pin: C_switch per edge, C_low 0.6 of it, C_gate and C_eff below.
    fn report(name: &str, rise: f64, fall: f64) -> Vec<PinFigures> {
        use crate::kit::capacitance_reports::{Output, Pick};
        [(Edge::Rise, rise), (Edge::Fall, fall)]
            .into_iter()
            .map(|(edge, value)| {
                let pick = |value_ff, output| Pick { value_ff, state: "-".to_string(), output };
                PinFigures {
                    cell: "NAND2xp33_ASAP7_75t_R".to_string(),
                    pin: name.to_string(),
                    edge,
                    switch: pick(value, Output::Switch),
                    gate: pick(0.7 * value, Output::HeldBySource),
                    miller_ff: 0.3 * value,
                    low: pick(0.6 * value, Output::HeldBySide),
                    effective: None,
                }
            })
            .collect()
    }

    fn cells() -> Vec<CellPins> {
        vec![CellPins {
            cell: "NAND2xp33_ASAP7_75t_R".to_string(),
            inputs: vec!["A".to_string(), "B".to_string()],
        }]
    }

    #[test]
    fn kit_comparison_by_hand() {
        let figures = [report("A", 0.55, 0.5), report("B", 0.5, 0.5)].concat();
        let kit = library("kit.lib", &(pin("A", 0.5, 0.5) + &pin("B", 0.5, 0.5)));
        let kit_cells: Vec<&Cell> = kit.cells.iter().collect();
        let (rows, problems) = compare_kit(&figures, "pins.csv", &kit_cells, "kit.lib", 1.0, &cells());
        assert!(problems.is_empty(), "{problems:?}");
        assert_eq!(rows.len(), 8);
        // A's rise C_switch and C_low are 10 % high, the rest exact
        let errors: Vec<f64> = rows.iter().map(|row| (row.error_pct() * 1e6).round() / 1e6).collect();
        assert_eq!(errors, [10.0, 0.0, 10.0, 0.0, 0.0, 0.0, 0.0, 0.0]);
        assert_eq!(rows[0].quantity, "rise_capacitance (C_switch)");
        assert!((rows[0].written_ff - 0.55).abs() < 1e-12);
    }

    #[test]
    fn missing_kit_pin_fails() {
        let figures = [report("A", 0.5, 0.5), report("B", 0.5, 0.5)].concat();
        let kit = library("kit.lib", &pin("A", 0.5, 0.5));
        let kit_cells: Vec<&Cell> = kit.cells.iter().collect();
        let (rows, problems) = compare_kit(&figures, "pins.csv", &kit_cells, "kit.lib", 1.0, &cells());
        assert_eq!(rows.len(), 4);
        assert_eq!(problems, ["kit.lib: kit cell NAND2xp33_ASAP7_75t_R has no pin B"]);
        // A kit pin without its range
        let kit = library("kit.lib", &(pin("A", 0.5, 0.5) + &pin("B", 0.5, 0.5).replace("      rise_capacitance_range (0.3, 0.5);\n", "")));
        let kit_cells: Vec<&Cell> = kit.cells.iter().collect();
        let (_, problems) = compare_kit(&figures, "pins.csv", &kit_cells, "kit.lib", 1.0, &cells());
        assert_eq!(problems, ["kit.lib: pin B of NAND2xp33_ASAP7_75t_R has no rise_capacitance_range"]);
        // A report without pin B's falling edge
        let figures = [report("A", 0.5, 0.5), report("B", 0.5, 0.5)[..1].to_vec()].concat();
        let kit = library("kit.lib", &(pin("A", 0.5, 0.5) + &pin("B", 0.5, 0.5)));
        let kit_cells: Vec<&Cell> = kit.cells.iter().collect();
        let (rows, problems) = compare_kit(&figures, "pins.csv", &kit_cells, "kit.lib", 1.0, &cells());
        assert_eq!(rows.len(), 6);
        assert_eq!(problems, ["pins.csv: no fall row for pin B of NAND2xp33_ASAP7_75t_R"]);
    }

    #[test]
    fn wrong_kit_pattern_fails() {
        let error = KitLibrary::load("/nonexistent/nokit/*_{vt}_{process}.lib", "RVT", "TT", &[]).unwrap_err();
        assert!(format!("{error:#}").contains("nokit"), "{error:#}");
    }
}
