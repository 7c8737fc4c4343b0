// Timing groups of a catalogue cell

use anyhow::{Context, Result, bail};

use crate::config::CellEntry;
use crate::liberty::timing::TimingSense;
use crate::liberty::writer::Condition;
use crate::logic::Expression;
use crate::kit::states::{State, states};

impl Condition {
    /// The condition of a state's side levels, or None for a one-input cell.
    ///
    /// Every side input appears, in the catalogue's order: `!` and `~` mark a low
    /// level, ` * ` and ` & ` join the levels, and brackets enclose two or more.
    pub fn of(state: &State) -> Option<Condition> {
        if state.side.is_empty() {
            return None;
        }
        let join = |low: &str, and: &str| {
            let text = state
                .side
                .iter()
                .map(|(name, high)| if *high { name.clone() } else { format!("{low}{name}") })
                .collect::<Vec<_>>()
                .join(and);
            if state.side.len() > 1 { format!("({text})") } else { text }
        };
        Some(Condition { when: join("!", " * "), sdf_cond: join("~", " & ") })
    }
}

/// One timing group: a pin switching in one side state.
#[derive(Debug, Clone, PartialEq)]
pub struct ArcGroup {
    pub pin: String,
    pub output: String,
    pub state: State,
    pub sense: TimingSense,
    /// None when the pin has one sensitising state, as the kit writes it.
    pub condition: Option<Condition>,
}

/// The timing groups of one input pin, in the kit's order.
#[derive(Debug, Clone, PartialEq)]
pub struct PinArcs {
    pub pin: String,
    pub groups: Vec<ArcGroup>,
    /// True when a group without `when` follows the conditional groups: a pin
    /// with two or more states that all share one sense.
    pub default_group: bool,
}

impl PinArcs {
    /// The sense of the default group, if the pin has one.
    pub fn default_sense(&self) -> Option<TimingSense> {
        if self.default_group { self.groups.first().map(|group| group.sense) } else { None }
    }
}

/// The timing groups of one input pin.
///
/// Sensitising states run from all side inputs high downwards, as the kit lists them.
pub fn arcs_of_pin(entry: &CellEntry, pin: &str) -> Result<PinArcs> {
    // Keep the sensitising states, highest first
    let mut sensitising: Vec<State> = states(entry, pin)
        .with_context(|| format!("cell {} pin {pin}", entry.name))?
        .into_iter()
        .filter(State::switches)
        .collect();
    sensitising.reverse();
    if sensitising.is_empty() {
        bail!(
            "cell {} input {pin} never changes output {} (function \"{}\")",
            entry.name,
            entry.output,
            entry.function
        );
    }

    // Give each state its sense, and a condition when there are two or more
    let conditional = sensitising.len() > 1;
    let groups: Vec<ArcGroup> = sensitising
        .into_iter()
        .map(|state| ArcGroup {
            pin: pin.to_string(),
            output: entry.output.clone(),
            sense: if state.output_high_pin {
                TimingSense::PositiveUnate
            } else {
                TimingSense::NegativeUnate
            },
            condition: if conditional { Condition::of(&state) } else { None },
            state,
        })
        .collect();
    let default_group = conditional && groups.iter().all(|group| group.sense == groups[0].sense);
    Ok(PinArcs { pin: pin.to_string(), groups, default_group })
}

/// The timing groups of every input of a cell, in the catalogue's input order.
pub fn pin_arcs(entry: &CellEntry) -> Result<Vec<PinArcs>> {
    // Check the function reads only the cell's inputs
    let function = Expression::parse(&entry.function)
        .with_context(|| format!("function of cell {}", entry.name))?;
    if let Some(stranger) = function.variables().into_iter().find(|name| !entry.inputs.contains(name)) {
        bail!(
            "function \"{}\" of cell {} reads {stranger}, which is not one of its inputs ({})",
            entry.function,
            entry.name,
            entry.inputs.join(", ")
        );
    }
    entry.inputs.iter().map(|pin| arcs_of_pin(entry, pin)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::header::kit_liberty_files;
    use crate::config::Config;
    use crate::liberty::parser::{Group, read_file};

    /// One timing group as the kit and this module give it.
    #[derive(Debug, Clone, PartialEq)]
    struct Written {
        related_pin: String,
        timing_sense: String,
        when: Option<String>,
        sdf_cond: Option<String>,
    }

    /// The groups this module gives a cell, in the kit's order.
    fn ours(entry: &CellEntry) -> Vec<Written> {
        let mut written = Vec::new();
        for pin in pin_arcs(entry).unwrap() {
            for group in &pin.groups {
                written.push(Written {
                    related_pin: group.pin.clone(),
                    timing_sense: group.sense.name().to_string(),
                    when: group.condition.as_ref().map(|condition| condition.when.clone()),
                    sdf_cond: group.condition.as_ref().map(|condition| condition.sdf_cond.clone()),
                });
            }
            if let Some(sense) = pin.default_sense() {
                written.push(Written {
                    related_pin: pin.pin.clone(),
                    timing_sense: sense.name().to_string(),
                    when: None,
                    sdf_cond: None,
                });
            }
        }
        written
    }

    /// The timing groups of a kit cell's output pin, in file order.
    fn kits(cell: &Group, output: &str, origin: &str) -> Vec<Written> {
        let title = cell.title();
        let pin = cell
            .groups_of("pin")
            .find(|pin| pin.arguments == [output])
            .unwrap_or_else(|| panic!("{origin}: {title} has no pin {output}"));
        let text = |group: &Group, name: &str| {
            group.simple(name, origin).unwrap().map(|(text, _)| text.to_string())
        };
        pin.groups_of("timing")
            .map(|timing| {
                let timing_type = text(timing, "timing_type");
                assert!(
                    timing_type.as_deref().is_none_or(|kind| kind == "combinational"),
                    "{origin}:{}: {title} timing_type {timing_type:?}",
                    timing.line
                );
                Written {
                    related_pin: text(timing, "related_pin").expect("related_pin"),
                    timing_sense: text(timing, "timing_sense").expect("timing_sense"),
                    when: text(timing, "when"),
                    sdf_cond: text(timing, "sdf_cond"),
                }
            })
            .collect()
    }

    #[test]
    fn counts_per_cell() {
        let config = Config::load(None).unwrap();
        let expected = [
            ("NAND3xp33", 3),
            ("AOI22xp5", 12),
            ("OAI21xp5", 5),
            ("XNOR2xp5", 4),
            ("MAJIxp5", 6),
            ("BUFx8", 1),
            ("INVx1", 1),
            ("NAND2xp33", 2),
        ];
        assert_eq!(config.cells.len(), expected.len());
        let mut total = 0;
        for (name, count) in expected {
            let pins = pin_arcs(config.cell(name).unwrap()).unwrap();
            let groups: usize = pins.iter().map(|pin| pin.groups.len()).sum();
            let labels: Vec<String> = pins
                .iter()
                .map(|pin| format!("{}:{}", pin.pin, pin.groups.len()))
                .collect();
            eprintln!("{name}: {groups} arcs ({})", labels.join(" "));
            assert_eq!(groups, count, "{name}");
            total += groups;
        }
        eprintln!("total: {total} arcs per flavour");
        assert_eq!(total, 34);
    }

    #[test]
    fn senses_and_default_groups() {
        let config = Config::load(None).unwrap();

        // XNOR2xp5: mixed senses, no default group
        let xnor = pin_arcs(config.cell("XNOR2xp5").unwrap()).unwrap();
        let b = &xnor[1];
        eprintln!("XNOR2xp5 B: {:?}", b.groups.iter().map(|group| group.sense).collect::<Vec<_>>());
        assert_eq!(b.pin, "B");
        assert_eq!(b.groups[0].sense, TimingSense::PositiveUnate);
        assert_eq!(b.groups[1].sense, TimingSense::NegativeUnate);
        assert!(!b.default_group);
        assert_eq!(b.default_sense(), None);

        // AOI22xp5 A1: three negative states and a default group
        let aoi = pin_arcs(config.cell("AOI22xp5").unwrap()).unwrap();
        assert_eq!(aoi[0].groups.len(), 3);
        assert_eq!(aoi[0].default_sense(), Some(TimingSense::NegativeUnate));

        // BUFx8 A: one positive state, no condition, no default group
        let buffer = pin_arcs(config.cell("BUFx8").unwrap()).unwrap();
        assert_eq!(buffer[0].groups[0].sense, TimingSense::PositiveUnate);
        assert_eq!(buffer[0].groups[0].condition, None);
        assert!(!buffer[0].default_group);

        // OAI21xp5 A1: one state with side inputs still has no condition
        let oai = pin_arcs(config.cell("OAI21xp5").unwrap()).unwrap();
        assert_eq!(oai[0].groups[0].state.label(), "A2=0 B=1");
        assert_eq!(oai[0].groups[0].condition, None);
    }

    #[test]
    fn condition_by_hand() {
        // AOI22xp5 A1 with A2=1, B1=0, B2=0
        let side = |levels: &[(&str, bool)]| {
            levels.iter().map(|(name, high)| (name.to_string(), *high)).collect::<Vec<_>>()
        };
        let state = State {
            side: side(&[("A2", true), ("B1", false), ("B2", false)]),
            output_low_pin: true,
            output_high_pin: false,
        };
        let condition = Condition::of(&state).unwrap();
        eprintln!("A2=1 B1=0 B2=0: when {} sdf_cond {}", condition.when, condition.sdf_cond);
        assert_eq!(condition.when, "(A2 * !B1 * !B2)");
        assert_eq!(condition.sdf_cond, "(A2 & ~B1 & ~B2)");

        // One side input: no brackets
        let state = State { side: side(&[("B", false)]), output_low_pin: true, output_high_pin: false };
        let condition = Condition::of(&state).unwrap();
        assert_eq!((condition.when.as_str(), condition.sdf_cond.as_str()), ("!B", "~B"));

        // No side input: no condition
        let state = State { side: Vec::new(), output_low_pin: true, output_high_pin: false };
        assert_eq!(Condition::of(&state), None);
    }

    #[test]
    fn garbled_entries_fail() {
        let entry = |inputs: &[&str], function: &str| CellEntry {
            name: "nokit".to_string(),
            inputs: inputs.iter().map(|name| name.to_string()).collect(),
            output: "Y".to_string(),
            function: function.to_string(),
        };
        let failure = |entry: &CellEntry| format!("{:#}", pin_arcs(entry).unwrap_err());

        // Unbalanced bracket
        let message = failure(&entry(&["A", "B"], "!(A * B"));
        eprintln!("garbled function: {message}");
        assert!(message.contains("function of cell nokit"), "{message}");

        // A function that reads a name the cell lacks
        let message = failure(&entry(&["A", "B"], "!(A * C)"));
        eprintln!("stranger in function: {message}");
        assert!(message.contains("reads C"), "{message}");

        // An input the output never follows
        let message = failure(&entry(&["A", "B"], "!A"));
        eprintln!("idle input: {message}");
        assert!(message.contains("input B never changes output Y"), "{message}");

        // An unknown pin
        let config = Config::load(None).unwrap();
        let message = format!("{:#}", arcs_of_pin(config.cell("NAND2xp33").unwrap(), "C").unwrap_err());
        eprintln!("unknown pin: {message}");
        assert!(message.contains("has no input C"), "{message}");
    }

    #[test]
    fn groups_match_kit() {
        let config = Config::load(None).unwrap();
        let corner = config.corner("tt").unwrap();
        for flavour in &config.flavours {
            // Find and read the kit files that hold the cells
            let names: Vec<String> =
                config.cells.iter().map(|entry| format!("{}{}", entry.name, flavour.suffix)).collect();
            let files = kit_liberty_files(&config, flavour, corner, &names).unwrap();
            let mut kit_cells: Vec<(Group, String)> = Vec::new();
            for file in &files {
                eprintln!("flavour {}: reading {}", flavour.name, file.display());
                let tree = read_file(file).unwrap();
                let origin = file.display().to_string();
                for cell in tree.groups.into_iter().filter(|group| group.kind == "cell") {
                    if names.contains(&cell.arguments[0]) {
                        kit_cells.push((cell, origin.clone()));
                    }
                }
            }

            // Read the committed sample of the flavour, which characterise wrote
            let sample = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("lib/ucslew_{}_tt.lib", flavour.name));
            eprintln!("flavour {}: reading {}", flavour.name, sample.display());
            let written = read_file(&sample).unwrap();
            let sample_origin = sample.display().to_string();

            // Hold each cell's groups to the kit's, both ways and in order
            for entry in &config.cells {
                let name = format!("{}{}", entry.name, flavour.suffix);
                let (cell, origin) = kit_cells
                    .iter()
                    .find(|(cell, _)| cell.arguments[0] == name)
                    .unwrap_or_else(|| panic!("kit cell {name} not found"));
                let theirs = kits(cell, &entry.output, origin);
                let mine = ours(entry);
                let missing: Vec<&Written> = theirs.iter().filter(|group| !mine.contains(group)).collect();
                let extra: Vec<&Written> = mine.iter().filter(|group| !theirs.contains(group)).collect();
                assert!(missing.is_empty(), "{name}: kit groups not given here: {missing:#?}");
                assert!(extra.is_empty(), "{name}: groups not in the kit: {extra:#?}");
                assert_eq!(mine, theirs, "{name}: group order differs from the kit ({origin})");
                eprintln!("{name}: {} groups match {origin}", mine.len());

                // The written file carries the same groups
                let cell = written
                    .groups
                    .iter()
                    .find(|cell| cell.kind == "cell" && cell.arguments[0] == name)
                    .unwrap_or_else(|| panic!("{sample_origin}: no cell {name}"));
                assert_eq!(kits(cell, &entry.output, &sample_origin), theirs, "{name}: the groups of {sample_origin}");
            }
        }
    }
}
