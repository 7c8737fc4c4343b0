// Liberty typed view

use std::path::Path;

use anyhow::{Result, bail};

use super::parser::{self, Group};

/// One Liberty file: its tree and the cells read from it.
#[derive(Debug, Clone)]
pub struct Library {
    pub name: String,
    /// The file or text the library came from, as named in errors.
    pub origin: String,
    pub tree: Group,
    pub cells: Vec<Cell>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub area: Option<f64>,
    pub pg_pins: Vec<PgPin>,
    pub pins: Vec<Pin>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PgPin {
    pub name: String,
    pub pg_type: Option<String>,
    pub voltage_name: Option<String>,
    pub line: usize,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
    Internal,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub function: Option<String>,
    pub related_power_pin: Option<String>,
    pub related_ground_pin: Option<String>,
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub rise_capacitance_range: Option<(f64, f64)>,
    pub fall_capacitance_range: Option<(f64, f64)>,
    /// The bus or bundle that holds the pin, if any.
    pub bundle: Option<String>,
    pub line: usize,
}

impl Library {
    /// Reads a Liberty file, gzip or plain.
    pub fn read(path: &Path) -> Result<Library> {
        Library::from_tree(parser::read_file(path)?, &path.display().to_string())
    }

    /// Builds the typed view of a parsed tree.
    pub fn from_tree(tree: Group, origin: &str) -> Result<Library> {
        if tree.kind != "library" || tree.arguments.len() != 1 {
            bail!(
                "{origin}:{}: expected library (NAME), found {}",
                tree.line,
                tree.title()
            );
        }
        let name = tree.arguments[0].clone();
        let cells = tree
            .groups_of("cell")
            .map(|group| read_cell(group, origin))
            .collect::<Result<Vec<_>>>()?;

        // Refuse a cell given twice
        for (index, cell) in cells.iter().enumerate() {
            if let Some(first) = cells[..index].iter().find(|other| other.name == cell.name) {
                bail!(
                    "{origin}:{}: cell {} is defined twice (lines {} and {})",
                    cell.line,
                    cell.name,
                    first.line,
                    cell.line
                );
            }
        }
        Ok(Library {
            name,
            origin: origin.to_string(),
            tree,
            cells,
        })
    }

    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|cell| cell.name == name)
    }
}

impl Cell {
    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|pin| pin.name == name)
    }

    /// Pins of the given direction, in file order.
    pub fn pins_of(&self, direction: Direction) -> impl Iterator<Item = &Pin> {
        self.pins
            .iter()
            .filter(move |pin| pin.direction == direction)
    }
}

fn read_cell(group: &Group, origin: &str) -> Result<Cell> {
    let [name] = group.arguments.as_slice() else {
        bail!(
            "{origin}:{}: expected cell (NAME), found {}",
            group.line,
            group.title()
        );
    };
    let context = format!("cell {name}");
    let area = number(group, "area", origin, &context)?;

    // Read power pins
    let mut pg_pins = Vec::new();
    for pg in group.groups_of("pg_pin") {
        let [pg_name] = pg.arguments.as_slice() else {
            bail!(
                "{origin}:{}: expected pg_pin (NAME), found {}",
                pg.line,
                pg.title()
            );
        };
        pg_pins.push(PgPin {
            name: pg_name.clone(),
            pg_type: text(pg, "pg_type", origin)?,
            voltage_name: text(pg, "voltage_name", origin)?,
            line: pg.line,
        });
    }

    // Read signal pins, bus and bundle members included
    let mut pins = Vec::new();
    for child in &group.groups {
        match child.kind.as_str() {
            "pin" => read_pins(child, None, origin, name, &mut pins)?,
            "bus" | "bundle" => {
                let [bundle] = child.arguments.as_slice() else {
                    bail!("{origin}:{}: expected {} (NAME)", child.line, child.title());
                };
                let inherited = Inherited {
                    bundle: bundle.clone(),
                    direction: text(child, "direction", origin)?,
                    related_power_pin: text(child, "related_power_pin", origin)?,
                    related_ground_pin: text(child, "related_ground_pin", origin)?,
                };
                for member in child.groups_of("pin") {
                    read_pins(member, Some(&inherited), origin, name, &mut pins)?;
                }
            }
            _ => {}
        }
    }

    // Refuse a pin given twice
    for (index, pin) in pins.iter().enumerate() {
        if let Some(first) = pins[..index].iter().find(|other| other.name == pin.name) {
            bail!(
                "{origin}:{}: pin {} of {context} is defined twice (lines {} and {})",
                pin.line,
                pin.name,
                first.line,
                pin.line
            );
        }
    }
    Ok(Cell {
        name: name.clone(),
        area,
        pg_pins,
        pins,
        line: group.line,
    })
}

/// What a bus or bundle passes to its member pins.
struct Inherited {
    bundle: String,
    direction: Option<String>,
    related_power_pin: Option<String>,
    related_ground_pin: Option<String>,
}

fn read_pins(
    group: &Group,
    inherited: Option<&Inherited>,
    origin: &str,
    cell: &str,
    pins: &mut Vec<Pin>,
) -> Result<()> {
    if group.arguments.is_empty() {
        bail!(
            "{origin}:{}: pin group of cell {cell} has no name",
            group.line
        );
    }
    let context = format!("cell {cell} {}", group.title());

    // Take the direction from the pin, else from its bundle
    let direction = match text(group, "direction", origin)? {
        Some(direction) => Some(direction),
        None => inherited.and_then(|bundle| bundle.direction.clone()),
    };
    let direction = match direction.as_deref() {
        Some("input") => Direction::Input,
        Some("output") => Direction::Output,
        Some("inout") => Direction::Inout,
        Some("internal") => Direction::Internal,
        Some(other) => bail!(
            "{origin}:{}: {context}: unknown direction {other}",
            group.line
        ),
        None => bail!("{origin}:{}: {context} has no direction", group.line),
    };
    let related_power_pin = match text(group, "related_power_pin", origin)? {
        Some(pin) => Some(pin),
        None => inherited.and_then(|bundle| bundle.related_power_pin.clone()),
    };
    let related_ground_pin = match text(group, "related_ground_pin", origin)? {
        Some(pin) => Some(pin),
        None => inherited.and_then(|bundle| bundle.related_ground_pin.clone()),
    };

    let pin = Pin {
        name: String::new(),
        direction,
        function: text(group, "function", origin)?,
        related_power_pin,
        related_ground_pin,
        capacitance: number(group, "capacitance", origin, &context)?,
        rise_capacitance: number(group, "rise_capacitance", origin, &context)?,
        fall_capacitance: number(group, "fall_capacitance", origin, &context)?,
        rise_capacitance_range: range(group, "rise_capacitance_range", origin, &context)?,
        fall_capacitance_range: range(group, "fall_capacitance_range", origin, &context)?,
        bundle: inherited.map(|bundle| bundle.bundle.clone()),
        line: group.line,
    };

    // Give each named pin of `pin (A, B)` the same attributes
    for name in &group.arguments {
        pins.push(Pin {
            name: name.clone(),
            ..pin.clone()
        });
    }
    Ok(())
}

fn text(group: &Group, name: &str, origin: &str) -> Result<Option<String>> {
    Ok(group
        .simple(name, origin)?
        .map(|(value, _)| value.to_string()))
}

/// Parses one Liberty number; `what` names it in the error.
pub fn parse_number(text: &str, origin: &str, line: usize, what: &str) -> Result<f64> {
    match text.trim().parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => bail!("{origin}:{line}: {what}: \"{text}\" is not a number"),
    }
}

fn number(group: &Group, name: &str, origin: &str, context: &str) -> Result<Option<f64>> {
    match group.simple(name, origin)? {
        None => Ok(None),
        Some((value, line)) => {
            parse_number(value, origin, line, &format!("{context} {name}")).map(Some)
        }
    }
}

fn range(group: &Group, name: &str, origin: &str, context: &str) -> Result<Option<(f64, f64)>> {
    let Some((values, line)) = group.complex(name, origin)? else {
        return Ok(None);
    };
    let [low, high] = values else {
        bail!(
            "{origin}:{line}: {context} {name} must hold two numbers, found {}",
            values.len()
        );
    };
    let what = format!("{context} {name}");
    Ok(Some((
        parse_number(low, origin, line, &what)?,
        parse_number(high, origin, line, &what)?,
    )))
}

#[cfg(test)]
mod tests {
    use super::*;

    const SAMPLE: &str = r#"library (sample) {
  cell (NAND2) {
    area : 0.0583;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pin (A, B) {
      direction : input;
      related_power_pin : VDD;
      capacitance : 0.51;
      rise_capacitance : 0.5;
      fall_capacitance : 0.51;
      rise_capacitance_range (0.29, 0.5);
      fall_capacitance_range (0.3, 0.51);
    }
    pin (Y) {
      direction : output;
      function : "!(A * B)";
    }
  }
  cell (DFF) {
    bundle (D) {
      members (D0, D1);
      direction : input;
      related_ground_pin : VSS;
      pin (D0) {
        capacitance : 0.55;
      }
      pin (D1) {
        direction : input;
      }
    }
  }
}
"#;

    #[test]
    fn cells_and_pins_read() {
        let library = Library::from_tree(parser::parse(SAMPLE, "s.lib").unwrap(), "s.lib").unwrap();
        assert_eq!(library.name, "sample");
        let nand = library.cell("NAND2").unwrap();
        assert_eq!(nand.area, Some(0.0583));
        assert_eq!(nand.pg_pins[0].pg_type.as_deref(), Some("primary_power"));
        assert_eq!(nand.pg_pins[0].voltage_name.as_deref(), Some("VDD"));
        let b = nand.pin("B").unwrap();
        assert_eq!(b.direction, Direction::Input);
        assert_eq!(b.rise_capacitance, Some(0.5));
        assert_eq!(b.fall_capacitance_range, Some((0.3, 0.51)));
        assert_eq!(b.related_power_pin.as_deref(), Some("VDD"));
        assert_eq!(nand.pins_of(Direction::Input).count(), 2);
        let y = nand.pin("Y").unwrap();
        assert_eq!(y.function.as_deref(), Some("!(A * B)"));
        assert_eq!(y.capacitance, None);

        let dff = library.cell("DFF").unwrap();
        assert_eq!(dff.area, None);
        let d0 = dff.pin("D0").unwrap();
        assert_eq!(d0.direction, Direction::Input);
        assert_eq!(d0.bundle.as_deref(), Some("D"));
        assert_eq!(d0.related_ground_pin.as_deref(), Some("VSS"));
        assert_eq!(d0.capacitance, Some(0.55));
    }

    fn error_of(text: &str) -> String {
        let tree = parser::parse(text, "bad.lib").unwrap();
        format!("{:#}", Library::from_tree(tree, "bad.lib").unwrap_err())
    }

    #[test]
    fn bad_number_names_line() {
        let error =
            error_of(&SAMPLE.replace("fall_capacitance : 0.51;", "fall_capacitance : 0.5x;"));
        assert!(error.starts_with("bad.lib:13:"), "{error}");
        assert!(
            error.contains("fall_capacitance: \"0.5x\" is not a number"),
            "{error}"
        );
        let error = error_of(&SAMPLE.replace("(0.3, 0.51)", "(0.3, nan)"));
        assert!(error.starts_with("bad.lib:15:"), "{error}");
    }

    #[test]
    fn range_with_one_value_fails() {
        let error = error_of(&SAMPLE.replace("(0.3, 0.51)", "(0.3)"));
        assert!(
            error.starts_with("bad.lib:15:") && error.contains("two numbers"),
            "{error}"
        );
    }

    #[test]
    fn pin_without_direction_fails() {
        let error = error_of(&SAMPLE.replace("      direction : output;\n", ""));
        assert!(
            error.starts_with("bad.lib:17:") && error.contains("no direction"),
            "{error}"
        );
    }

    #[test]
    fn twice_defined_cell_fails() {
        let error = error_of(&SAMPLE.replace("cell (DFF)", "cell (NAND2)"));
        assert!(
            error.contains("cell NAND2 is defined twice (lines 2 and 22)"),
            "{error}"
        );
    }

    #[test]
    fn kit_nand3_reads() {
        let path = crate::config::kit_file(
            "$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz",
            &[],
        )
        .unwrap();
        let library = Library::read(&path).unwrap();
        assert_eq!(library.name, "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120");
        let cell = library.cell("NAND3xp33_ASAP7_75t_R").unwrap();
        let pin = cell.pin("A").unwrap();
        assert_eq!(pin.direction, Direction::Input);
        assert_eq!(pin.rise_capacitance, Some(0.516279));
        assert_eq!(
            cell.pin("Y").unwrap().function.as_deref(),
            Some("(!A) + (!B) + (!C)")
        );
    }
}
