// default-groups: each group without `when` holds its pin's slowest state

use std::collections::BTreeMap;

use anyhow::{Result, bail};

use super::{CheckContext, Log};
use crate::liberty::timing::{Table, TimingArc, TimingLibrary};
use crate::measure::characterise::library_path;

/// Largest relative difference taken as equal; both sides are printed with
/// six significant digits from the same number.
const EQUAL_SHARE: f64 = 1e-9;

/// One entry of a default group that is not the largest of its `when` groups.
#[derive(Debug, Clone, PartialEq)]
pub struct Mismatch {
    pub cell: String,
    pub related_pin: String,
    pub table: &'static str,
    pub slew_ps: f64,
    pub load_ff: f64,
    pub default_ps: f64,
    pub slowest_ps: f64,
    pub slowest_when: String,
}

impl Mismatch {
    fn describe(&self) -> String {
        format!(
            "{} {}: {} at {} ps and {} fF is {} ps in the group without when, but {} ps under when \"{}\"",
            self.cell, self.related_pin, self.table, self.slew_ps, self.load_ff, self.default_ps, self.slowest_ps, self.slowest_when
        )
    }
}

/// The four tables of an arc by name; a missing table is an error.
fn tables<'a>(arc: &'a TimingArc, cell: &str) -> Result<[(&'static str, &'a Table); 4]> {
    let pick = |name: &'static str, table: &'a Option<Table>| match table {
        Some(table) => Ok((name, table)),
        None => bail!("{cell} {}: the group has no {name}", arc.related_pin),
    };
    Ok([
        pick("cell_rise", &arc.cell_rise)?,
        pick("cell_fall", &arc.cell_fall)?,
        pick("rise_transition", &arc.rise_transition)?,
        pick("fall_transition", &arc.fall_transition)?,
    ])
}

/// Checks every pin of a library: where a related pin has `when` groups of
/// one sense there is exactly one group without `when`, and each of its
/// entries equals the largest over the `when` groups; where their senses
/// differ there is none. Returns the mismatches; a malformed pin is an error.
pub fn judge_library(library: &TimingLibrary) -> Result<(usize, Vec<Mismatch>)> {
    let mut checked = 0;
    let mut mismatches = Vec::new();
    for cell in library.cells.values() {
        for pin in cell.pins.values() {
            let mut by_related: BTreeMap<&str, Vec<&TimingArc>> = BTreeMap::new();
            for arc in &pin.arcs {
                by_related.entry(arc.related_pin.as_str()).or_default().push(arc);
            }
            for (related, arcs) in by_related {
                let conditional: Vec<&TimingArc> = arcs.iter().copied().filter(|arc| arc.when.is_some()).collect();
                let defaults: Vec<&TimingArc> = arcs.iter().copied().filter(|arc| arc.when.is_none()).collect();
                if conditional.is_empty() {
                    continue;
                }
                let one_sense = conditional.iter().all(|arc| arc.sense == conditional[0].sense);
                let default = match (one_sense, defaults.as_slice()) {
                    (true, [default]) => *default,
                    (true, found) => bail!(
                        "{}: {} {related}: {} groups without when beside states of one sense, not one",
                        library.origin,
                        cell.name,
                        found.len()
                    ),
                    (false, []) => continue,
                    (false, _) => bail!(
                        "{}: {} {related}: a group without when beside states of different senses",
                        library.origin,
                        cell.name
                    ),
                };
                if default.sense != conditional[0].sense {
                    bail!("{}: {} {related}: the group without when has another sense", library.origin, cell.name);
                }
                checked += 1;

                // Hold each entry to the largest over the states
                let default_tables = tables(default, &cell.name)?;
                for (index, (name, table)) in default_tables.iter().enumerate() {
                    for arc in &conditional {
                        let other = tables(arc, &cell.name)?[index].1;
                        if other.axes != table.axes || other.values.len() != table.values.len() {
                            bail!("{}: {} {related} {name}: the states' grids differ", library.origin, cell.name);
                        }
                    }
                    let loads = table.axes.get(1).map_or(1, |(_, axis)| axis.len());
                    for (entry, value) in table.values.iter().enumerate() {
                        let (slowest_ps, slowest_when) = conditional
                            .iter()
                            .map(|arc| (tables(arc, &cell.name).expect("checked above")[index].1.values[entry], arc))
                            .fold((f64::NEG_INFINITY, ""), |(best, when), (found, arc)| {
                                if found > best { (found, arc.when.as_deref().unwrap_or("")) } else { (best, when) }
                            });
                        if (value - slowest_ps).abs() > EQUAL_SHARE * slowest_ps.abs().max(1.0) {
                            let axis = |position: usize, at: usize| table.axes.get(position).map_or(f64::NAN, |(_, axis)| axis[at]);
                            mismatches.push(Mismatch {
                                cell: cell.name.clone(),
                                related_pin: related.to_string(),
                                table: name,
                                slew_ps: axis(0, entry / loads),
                                load_ff: axis(1, entry % loads),
                                default_ps: *value,
                                slowest_ps,
                                slowest_when: slowest_when.to_string(),
                            });
                        }
                    }
                }
            }
        }
    }
    Ok((checked, mismatches))
}

/// Runs the check on every written library of the selection.
pub fn default_groups(context: &CheckContext, log: &mut Log) -> Result<bool> {
    let mut passed = true;
    for (flavour, corner) in context.sets()? {
        let path = library_path(&context.build, &flavour.name, corner);
        let library = TimingLibrary::read(&path)?;
        let (checked, mismatches) = judge_library(&library)?;
        if checked == 0 {
            bail!("{}: no pin has groups with when, so nothing was checked", path.display());
        }
        log.say(format!(
            "{} {corner}: {checked} groups without when held to their states in {}, {} entries differ",
            flavour.name,
            path.display(),
            mismatches.len()
        ));
        for mismatch in mismatches.iter().take(10) {
            log.say(format!("  {}", mismatch.describe()));
        }
        if !mismatches.is_empty() {
            passed = false;
        }
    }
    Ok(passed)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parser;

    /// A group of one pin; `values` are the four tables' two entries (one slew, two loads).
    fn group(when: Option<&str>, sense: &str, values: [[f64; 2]; 4]) -> String {
        let when = when.map_or(String::new(), |when| format!("      when : \"{when}\";\n"));
        let table = |name: &str, pair: [f64; 2]| {
            format!("      {name} (t) {{ index_1 (\"20\"); index_2 (\"1, 2\"); values (\"{}, {}\"); }}\n", pair[0], pair[1])
        };
        format!(
            "    timing () {{\n      related_pin : \"A\";\n      timing_sense : {sense};\n{when}{}{}{}{}    }}\n",
            table("cell_rise", values[0]),
            table("cell_fall", values[1]),
            table("rise_transition", values[2]),
            table("fall_transition", values[3])
        )
    }

    fn library(groups: &[String]) -> TimingLibrary {
        let text = format!(
            "library (l) {{\n  time_unit : \"1ps\";\n  capacitive_load_unit (1, ff);\n  \
             lu_table_template (t) {{ variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; \
             index_1 (\"20\"); index_2 (\"1, 2\"); }}\n  cell (C) {{\n    pin (A) {{ direction : input; }}\n    \
             pin (B) {{ direction : input; }}\n  pin (Y) {{ direction : output; function : \"!(A*B)\";\n{}  }}\n  }}\n}}\n",
            groups.join("")
        );
        TimingLibrary::from_tree(&parser::parse(&text, "case.lib").unwrap(), "case.lib").unwrap()
    }

    const FAST: [[f64; 2]; 4] = [[10.0, 20.0], [8.0, 16.0], [12.0, 22.0], [9.0, 18.0]];
    const SLOW: [[f64; 2]; 4] = [[11.0, 19.0], [9.0, 15.0], [13.0, 21.0], [10.0, 17.0]];
    const LARGEST: [[f64; 2]; 4] = [[11.0, 20.0], [9.0, 16.0], [13.0, 22.0], [10.0, 18.0]];

    #[test]
    fn largest_entry_of_the_states_in_both_orders() {
        // Each state holds the larger value at one load, so both orders are exercised
        for states in [[FAST, SLOW], [SLOW, FAST]] {
            let groups = [group(Some("B"), "negative_unate", states[0]), group(Some("!B"), "negative_unate", states[1]), group(None, "negative_unate", LARGEST)];
            let (checked, mismatches) = judge_library(&library(&groups)).unwrap();
            assert_eq!((checked, mismatches.len()), (1, 0), "{mismatches:?}");
        }
    }

    #[test]
    fn fastest_state_is_named() {
        let mut smallest = LARGEST;
        smallest[0][1] = 19.0;
        let groups = [group(Some("B"), "negative_unate", FAST), group(Some("!B"), "negative_unate", SLOW), group(None, "negative_unate", smallest)];
        let (_, mismatches) = judge_library(&library(&groups)).unwrap();
        eprintln!("{}", mismatches[0].describe());
        assert_eq!(mismatches.len(), 1);
        let found = &mismatches[0];
        assert_eq!((found.table, found.slew_ps, found.load_ff, found.default_ps, found.slowest_ps), ("cell_rise", 20.0, 2.0, 19.0, 20.0));
        assert_eq!(found.slowest_when, "B");
        // Just past equality fails too
        let mut nudged = LARGEST;
        nudged[3][0] = 10.0 + 1e-6;
        let groups = [group(Some("B"), "negative_unate", FAST), group(Some("!B"), "negative_unate", SLOW), group(None, "negative_unate", nudged)];
        assert_eq!(judge_library(&library(&groups)).unwrap().1.len(), 1);
    }

    #[test]
    fn missing_or_unwanted_defaults_fail() {
        let states = [group(Some("B"), "negative_unate", FAST), group(Some("!B"), "negative_unate", SLOW)];
        let message = judge_library(&library(&states)).unwrap_err().to_string();
        assert!(message.contains("0 groups without when"), "{message}");
        // Mixed senses: no default, and one is refused
        let mixed = [group(Some("B"), "negative_unate", FAST), group(Some("!B"), "positive_unate", SLOW)];
        assert_eq!(judge_library(&library(&mixed)).unwrap(), (0, Vec::new()));
        let mut with_default = mixed.to_vec();
        with_default.push(group(None, "negative_unate", LARGEST));
        assert!(judge_library(&library(&with_default)).unwrap_err().to_string().contains("different senses"));
    }
}
