// Pin capacitance rewrite of a written library

use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use anyhow::{Context, Result, bail};

use crate::edge::PerEdge;
use crate::liberty::header::Header;
use crate::liberty::library::{Direction, Library};
use crate::liberty::parser::{self, Group};
use crate::liberty::writer::format_number;

/// Capacitances to write on one input pin, in fF. `capacitance` is written as
/// the larger edge value, as ucslew's writer does.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PinValues {
    pub edges: PerEdge<f64>,
    /// (least, greatest) per edge; None leaves the pin without ranges.
    pub ranges: Option<PerEdge<(f64, f64)>>,
}

/// Values per (cell, input pin).
pub type PinValueMap = BTreeMap<(String, String), PinValues>;

/// The five attributes rewritten on an input pin, in the writer's order.
const ATTRIBUTES: [&str; 5] =
    ["capacitance", "rise_capacitance", "fall_capacitance", "rise_capacitance_range", "fall_capacitance_range"];

impl PinValues {
    /// Refuses a value that is not a number >= 0, or an edge outside its range.
    fn check(&self) -> Result<()> {
        for (edge, value) in [("rise", self.edges.rise), ("fall", self.edges.fall)] {
            if !(value.is_finite() && value >= 0.0) {
                bail!("{edge} capacitance {value} fF is not a number >= 0");
            }
        }
        if let Some(ranges) = self.ranges {
            for (edge, value, (low, high)) in
                [("rise", self.edges.rise, ranges.rise), ("fall", self.edges.fall, ranges.fall)]
            {
                if !(low.is_finite() && high.is_finite() && 0.0 <= low && low <= value && value <= high) {
                    bail!("{edge} capacitance {value} fF does not lie in its range ({low}, {high})");
                }
            }
        }
        Ok(())
    }

    /// Each attribute's value as written, in library units; None for an absent range.
    fn written(&self, per_femtofarad: f64) -> [Option<String>; 5] {
        let number = |femtofarads: f64| format_number(femtofarads * per_femtofarad);
        let range = |(low, high): (f64, f64)| format!("{}, {}", number(low), number(high));
        [
            Some(number(self.edges.rise.max(self.edges.fall))),
            Some(number(self.edges.rise)),
            Some(number(self.edges.fall)),
            self.ranges.map(|ranges| range(ranges.rise)),
            self.ranges.map(|ranges| range(ranges.fall)),
        ]
    }
}

/// True when a line holds the one attribute `name` and nothing else.
fn holds_only(line: &str, name: &str) -> bool {
    let trimmed = line.trim();
    let Some(rest) = trimmed.strip_prefix(name) else {
        return false;
    };
    let rest = rest.trim_start();
    (rest.starts_with(':') || rest.starts_with('('))
        && trimmed.ends_with(';')
        && trimmed.matches(';').count() == 1
        && !trimmed.contains(['{', '}'])
}

/// A written library's text with the capacitances of its input pins replaced.
/// Every input pin must have values and every value a pin; each rewritten
/// attribute must stand on a line of its own, as ucslew's writer puts it.
pub fn rewrite_text(text: &str, origin: &str, values: &PinValueMap) -> Result<String> {
    let tree = parser::parse(text, origin)?;
    let library = Library::from_tree(tree, origin)?;
    let per_femtofarad = 1e-15 / Header::from_library(&library)?.capacitance_farads()?;
    let lines: Vec<&str> = text.lines().collect();

    // Plan the new text of each rewritten line
    let mut replaced: BTreeMap<usize, Option<String>> = BTreeMap::new();
    let mut used = BTreeSet::new();
    for cell in library.tree.groups_of("cell") {
        let cell_name = cell.arguments.join(", ");
        for pin in cell.groups_of("pin") {
            let input = pin.simple("direction", origin)?.is_some_and(|(direction, _)| direction == "input");
            if !input {
                continue;
            }
            let [pin_name] = pin.arguments.as_slice() else {
                bail!(
                    "{origin}:{}: cell {cell_name} {}: cannot rewrite a group of several pins",
                    pin.line,
                    pin.title()
                );
            };
            let key = (cell_name.clone(), pin_name.clone());
            let context = format!("{origin}:{}: cell {cell_name} pin {pin_name}", pin.line);
            let pin_values =
                values.get(&key).with_context(|| format!("{context}: an input pin with no values to write"))?;
            pin_values.check().with_context(|| context.clone())?;
            used.insert(key);
            plan_pin(pin, pin_values.written(per_femtofarad), &lines, origin, &context, &mut replaced)?;
        }
    }

    // Refuse values for pins the file lacks
    let unused: Vec<String> =
        values.keys().filter(|key| !used.contains(*key)).map(|(cell, pin)| format!("{cell} pin {pin}")).collect();
    if !unused.is_empty() {
        bail!("{origin} has no input pin for the values of {}", unused.join(", "));
    }

    // Join the kept and rewritten lines
    let mut rewritten = String::with_capacity(text.len());
    for (index, line) in lines.iter().enumerate() {
        match replaced.get(&(index + 1)) {
            None => {
                rewritten.push_str(line);
                rewritten.push('\n');
            }
            Some(Some(line)) => {
                rewritten.push_str(line);
                rewritten.push('\n');
            }
            Some(None) => {}
        }
    }
    Ok(rewritten)
}

/// Plans the five lines of one input pin: replaced, or dropped for an absent range.
fn plan_pin(
    pin: &Group,
    written: [Option<String>; 5],
    lines: &[&str],
    origin: &str,
    context: &str,
    replaced: &mut BTreeMap<usize, Option<String>>,
) -> Result<()> {
    for (name, value) in ATTRIBUTES.iter().zip(written) {
        let Some(attribute) = pin.attribute(name, origin)? else {
            bail!("{context}: no {name} line to rewrite");
        };
        let line = lines[attribute.line - 1];
        if !holds_only(line, name) {
            bail!("{origin}:{}: cannot read '{}' as one {name} attribute on its own line", attribute.line, line.trim());
        }
        let indent = &line[..line.len() - line.trim_start().len()];
        let new_line = value.map(|value| match name.ends_with("_range") {
            true => format!("{indent}{name} ({value});"),
            false => format!("{indent}{name} : {value};"),
        });
        replaced.insert(attribute.line, new_line);
    }
    Ok(())
}

/// Writes `target` as the written library `source` with new input pin
/// capacitances, then reads it back and checks that every value landed.
pub fn write_with_capacitances(source: &Path, target: &Path, values: &PinValueMap) -> Result<()> {
    let text = std::fs::read_to_string(source).with_context(|| format!("cannot read {}", source.display()))?;
    let rewritten = rewrite_text(&text, &source.display().to_string(), values)?;
    if let Some(folder) = target.parent() {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    }
    crate::files::write_atomically(target, rewritten.as_bytes())?;
    check_landed(&Library::read(target)?, values)
}

/// Holds every input pin of a library read back to the values it was written with.
pub fn check_landed(library: &Library, values: &PinValueMap) -> Result<()> {
    let per_femtofarad = 1e-15 / Header::from_library(library)?.capacitance_farads()?;
    for ((cell, pin), pin_values) in values {
        let found = library
            .cell(cell)
            .and_then(|found| found.pin(pin))
            .filter(|found| found.direction == Direction::Input)
            .with_context(|| format!("{}: no input pin {pin} in cell {cell} after the rewrite", library.origin))?;
        let number = |femtofarads: f64| -> f64 {
            format_number(femtofarads * per_femtofarad).parse().expect("format_number writes a number")
        };
        let pair = |(low, high): (f64, f64)| (number(low), number(high));
        let expected = (
            Some(number(pin_values.edges.rise.max(pin_values.edges.fall))),
            Some(number(pin_values.edges.rise)),
            Some(number(pin_values.edges.fall)),
            pin_values.ranges.map(|ranges| pair(ranges.rise)),
            pin_values.ranges.map(|ranges| pair(ranges.fall)),
        );
        let read = (
            found.capacitance,
            found.rise_capacitance,
            found.fall_capacitance,
            found.rise_capacitance_range,
            found.fall_capacitance_range,
        );
        if read != expected {
            bail!(
                "{}:{}: cell {cell} pin {pin} reads back as {read:?} (capacitance, rise, fall, rise range, fall range), \
                 not the {expected:?} written",
                library.origin,
                found.line
            );
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::writer::tests::{kit_header, sample};

    /// The writer's sample library as text: NAND2xp33 with A and B, INVx1 with A.
    fn sample_text() -> String {
        sample(kit_header()).to_text().unwrap()
    }

    fn values(rise: f64, fall: f64, ranges: bool) -> PinValues {
        PinValues {
            edges: PerEdge { rise, fall },
            ranges: ranges.then_some(PerEdge { rise: (0.5 * rise, rise), fall: (0.5 * fall, fall) }),
        }
    }

    /// Values for every input pin of the sample.
    fn every_pin(ranges: bool) -> PinValueMap {
        [
            ("NAND2xp33_ASAP7_75t_R", "A", 0.71234567, 0.8),
            ("NAND2xp33_ASAP7_75t_R", "B", 0.9, 0.65),
            ("INVx1_ASAP7_75t_R", "A", 1.25, 1.5),
        ]
        .into_iter()
        .map(|(cell, pin, rise, fall)| ((cell.to_string(), pin.to_string()), values(rise, fall, ranges)))
        .collect()
    }

    #[test]
    fn rewritten_values_read_back() {
        let folder = tempfile::tempdir().unwrap();
        let source = folder.path().join("written.lib");
        std::fs::write(&source, sample_text()).unwrap();

        // Edges and ranges: every line replaced in place
        eprintln!("rewriting the sample with ranges");
        let target = folder.path().join("ranges.lib");
        write_with_capacitances(&source, &target, &every_pin(true)).unwrap();
        let text = std::fs::read_to_string(&target).unwrap();
        assert_eq!(text.lines().count(), sample_text().lines().count());
        assert!(text.contains("      capacitance : 0.8;\n      rise_capacitance : 0.712346;\n"), "{text}");
        assert!(text.contains("      rise_capacitance_range (0.356173, 0.712346);\n"), "{text}");
        let library = Library::read(&target).unwrap();
        let pin = library.cell("NAND2xp33_ASAP7_75t_R").unwrap().pin("B").unwrap();
        assert_eq!(
            (pin.capacitance, pin.rise_capacitance, pin.fall_capacitance, pin.fall_capacitance_range),
            (Some(0.9), Some(0.9), Some(0.65), Some((0.325, 0.65)))
        );

        // No ranges: the range lines go, all else stays
        eprintln!("rewriting the sample without ranges");
        let target = folder.path().join("edges.lib");
        write_with_capacitances(&source, &target, &every_pin(false)).unwrap();
        let text = std::fs::read_to_string(&target).unwrap();
        assert_eq!(text.lines().count(), sample_text().lines().count() - 6);
        assert!(!text.contains("_range"), "{text}");
        let library = Library::read(&target).unwrap();
        let pin = library.cell("INVx1_ASAP7_75t_R").unwrap().pin("A").unwrap();
        assert_eq!((pin.capacitance, pin.rise_capacitance, pin.rise_capacitance_range), (Some(1.5), Some(1.25), None));
        assert!(library.cell("NAND2xp33_ASAP7_75t_R").unwrap().pin("Y").unwrap().function.is_some());

        // A check against other values fails by pin
        let mut other = every_pin(false);
        other.get_mut(&("INVx1_ASAP7_75t_R".to_string(), "A".to_string())).unwrap().edges.fall = 1.4;
        let error = check_landed(&library, &other).unwrap_err().to_string();
        assert!(error.contains("cell INVx1_ASAP7_75t_R pin A reads back as"), "{error}");
    }

    #[test]
    fn missing_extra_and_unreadable_fail() {
        let text = sample_text();
        let error_of =
            |text: &str, values: &PinValueMap| format!("{:#}", rewrite_text(text, "w.lib", values).unwrap_err());

        // An input pin with no values
        let mut lacking = every_pin(true);
        lacking.remove(&("NAND2xp33_ASAP7_75t_R".to_string(), "B".to_string()));
        let error = error_of(&text, &lacking);
        assert!(error.contains("cell NAND2xp33_ASAP7_75t_R pin B: an input pin with no values"), "{error}");

        // Values for a pin the file lacks, and for an output pin
        for (cell, pin) in [("NAND2xp33_ASAP7_75t_R", "C"), ("NOR9nokit", "A"), ("INVx1_ASAP7_75t_R", "Y")] {
            let mut extra = every_pin(true);
            extra.insert((cell.to_string(), pin.to_string()), values(1.0, 1.0, true));
            let error = error_of(&text, &extra);
            assert!(error.contains(&format!("w.lib has no input pin for the values of {cell} pin {pin}")), "{error}");
        }

        // Two attributes on one line, and a missing range line
        let joined = text.replacen("      rise_capacitance : ", "      max_transition : 320; rise_capacitance : ", 1);
        let error = error_of(&joined, &every_pin(true));
        assert!(error.contains("cannot read 'max_transition : 320; rise_capacitance"), "{error}");
        let line = text.lines().find(|line| line.contains("fall_capacitance_range")).unwrap();
        let error = error_of(&text.replacen(&format!("{line}\n"), "", 1), &every_pin(true));
        assert!(error.contains("pin A: no fall_capacitance_range line to rewrite"), "{error}");

        // A value that is no capacitance, an edge outside its range, and text that is no Liberty
        let mut bad = every_pin(true);
        bad.get_mut(&("INVx1_ASAP7_75t_R".to_string(), "A".to_string())).unwrap().edges.rise = f64::NAN;
        assert!(error_of(&text, &bad).contains("rise capacitance NaN fF"));
        let mut outside = every_pin(true);
        outside.get_mut(&("INVx1_ASAP7_75t_R".to_string(), "A".to_string())).unwrap().edges.fall = 2.0;
        assert!(error_of(&text, &outside).contains("fall capacitance 2 fF does not lie in its range (0.75, 1.5)"));
        assert!(rewrite_text("library (x) {", "w.lib", &every_pin(true)).is_err());

        // A missing source
        let folder = tempfile::tempdir().unwrap();
        let error =
            write_with_capacitances(&folder.path().join("nokit.lib"), &folder.path().join("out.lib"), &every_pin(true))
                .unwrap_err()
                .to_string();
        assert!(error.contains("cannot read"), "{error}");
    }
}
