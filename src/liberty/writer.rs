// Liberty pin library writer

use std::fmt::Write as _;
use std::path::Path;

use anyhow::{Context, Result, anyhow, bail};

use crate::liberty::header::Header;
use crate::liberty::timing::{TimingSense, time_unit_ps};
use crate::logic::Expression;

/// A library of cells with measured pin capacitances and, where measured,
/// delay and slew tables.
#[derive(Debug, Clone)]
pub struct PinLibrary {
    pub name: String,
    /// The ucslew command line that made the file.
    pub command: String,
    pub corner: String,
    /// Further lines for the opening comment.
    pub comment: Vec<String>,
    pub header: Header,
    /// Supply in volts.
    pub vdd: f64,
    pub cells: Vec<PinCell>,
}

#[derive(Debug, Clone)]
pub struct PinCell {
    pub name: String,
    /// Area in um2.
    pub area: f64,
    pub inputs: Vec<InputPin>,
    pub output: OutputPin,
}

/// Input capacitances in fF; each range is (least, greatest).
#[derive(Debug, Clone)]
pub struct InputPin {
    pub name: String,
    pub rise: f64,
    pub fall: f64,
    pub rise_range: (f64, f64),
    pub fall_range: (f64, f64),
}

#[derive(Debug, Clone)]
pub struct OutputPin {
    pub name: String,
    pub function: String,
    /// Delay arcs into the pin, written in this order; empty for a library
    /// of pin capacitances alone.
    pub timing: Vec<TimingGroup>,
}

/// A delay arc from one input to the output pin, under an optional
/// condition on the other inputs. Tables are in ps, one row per input slew
/// (index_1) and one column per load (index_2).
#[derive(Debug, Clone, PartialEq)]
pub struct TimingGroup {
    pub related_pin: String,
    pub sense: TimingSense,
    pub condition: Option<Condition>,
    /// Input slew, ps.
    pub index_1: Vec<f64>,
    /// Load, fF.
    pub index_2: Vec<f64>,
    pub cell_rise: Vec<Vec<f64>>,
    pub cell_fall: Vec<Vec<f64>>,
    pub rise_transition: Vec<Vec<f64>>,
    pub fall_transition: Vec<Vec<f64>>,
}

/// The state of the other inputs under which a timing group holds.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Condition {
    /// Liberty Boolean expression over input pins, such as "!B".
    pub when: String,
    /// The same state in SDF syntax, such as "~B".
    pub sdf_cond: String,
}

impl TimingGroup {
    /// The four tables with their Liberty names, in the kit's order.
    fn tables(&self) -> [(&'static str, &Vec<Vec<f64>>); 4] {
        [
            ("cell_rise", &self.cell_rise),
            ("rise_transition", &self.rise_transition),
            ("cell_fall", &self.cell_fall),
            ("fall_transition", &self.fall_transition),
        ]
    }

    fn tables_mut(&mut self) -> [&mut Vec<Vec<f64>>; 4] {
        [
            &mut self.cell_rise,
            &mut self.rise_transition,
            &mut self.cell_fall,
            &mut self.fall_transition,
        ]
    }

    /// Names the group in errors, such as `timing from A when "!B"`.
    pub fn label(&self) -> String {
        match &self.condition {
            Some(condition) => format!(
                "timing from {} when \"{}\"",
                self.related_pin, condition.when
            ),
            None => format!("timing from {} without condition", self.related_pin),
        }
    }

    /// Checks the axes and the shape and values of each table.
    pub fn check(&self) -> Result<()> {
        // Check each axis is positive and strictly increasing
        for (name, index) in [
            ("index_1 (input slew, ps)", &self.index_1),
            ("index_2 (load, fF)", &self.index_2),
        ] {
            if index.is_empty() {
                bail!("{name} is empty");
            }
            if let Some(point) = index.iter().find(|point| !(point.is_finite() && **point > 0.0)) {
                bail!("{name} holds {point}, which is not a positive number");
            }
            if let Some(pair) = index.windows(2).find(|pair| pair[1] <= pair[0]) {
                bail!(
                    "{name} is not strictly increasing ({} then {})",
                    pair[0],
                    pair[1]
                );
            }
        }

        // Check each table's shape and values; a delay may be negative
        let (rows, columns) = (self.index_1.len(), self.index_2.len());
        for (name, table) in self.tables() {
            if table.len() != rows || table.iter().any(|row| row.len() != columns) {
                let lengths: Vec<usize> = table.iter().map(Vec::len).collect();
                bail!(
                    "{name} has rows of {lengths:?} values where index_1 and index_2 give {rows} rows of {columns}"
                );
            }
            let slew = name.ends_with("transition");
            for (row, values) in table.iter().enumerate() {
                for (column, &value) in values.iter().enumerate() {
                    if !value.is_finite() || (slew && value <= 0.0) {
                        bail!(
                            "{name} at {} ps, {} fF is {value}, which is not a {} number",
                            self.index_1[row],
                            self.index_2[column],
                            if slew { "positive" } else { "finite" }
                        );
                    }
                }
            }
        }
        Ok(())
    }
}

/// The group without condition for one related pin: entry by entry the
/// largest delay and the largest slew over that pin's `when` groups, each of
/// the four tables on its own. None where the groups' senses differ, as on
/// XNOR2xp5, where no one sense holds in every state; the kit gives such a
/// pin no default group either. Groups from different related pins or over
/// different grids are an error.
pub fn default_group(groups: &[TimingGroup]) -> Result<Option<TimingGroup>> {
    let Some(first) = groups.first() else {
        bail!("no timing groups to take a default group from");
    };
    for group in groups {
        group.check().with_context(|| group.label())?;
        if group.related_pin != first.related_pin {
            bail!(
                "{} and {} come from different related pins",
                first.label(),
                group.label()
            );
        }
        if group.index_1 != first.index_1 || group.index_2 != first.index_2 {
            bail!(
                "{} and {} have different grids (index_1 {:?} and {:?}, index_2 {:?} and {:?})",
                first.label(),
                group.label(),
                first.index_1,
                group.index_1,
                first.index_2,
                group.index_2
            );
        }
    }
    if groups.iter().any(|group| group.sense != first.sense) {
        return Ok(None);
    }

    // Take the largest of each entry
    let mut merged = TimingGroup {
        condition: None,
        ..first.clone()
    };
    for group in &groups[1..] {
        for (target, (_, source)) in merged.tables_mut().into_iter().zip(group.tables()) {
            for (target_row, source_row) in target.iter_mut().zip(source) {
                for (value, &other) in target_row.iter_mut().zip(source_row) {
                    *value = value.max(other);
                }
            }
        }
    }
    Ok(Some(merged))
}

/// Library units per ps and per fF.
#[derive(Debug, Clone, Copy)]
struct Units {
    per_picosecond: f64,
    per_femtofarad: f64,
}

impl Units {
    fn of(header: &Header) -> Result<Units> {
        let picoseconds = time_unit_ps(&header.time_unit).ok_or_else(|| {
            anyhow!(
                "{}: time_unit \"{}\" is not a time unit such as 1ps or 1ns",
                header.source,
                header.time_unit
            )
        })?;
        Ok(Units {
            per_picosecond: 1.0 / picoseconds,
            per_femtofarad: 1e-15 / header.capacitance_farads()?,
        })
    }

    /// Times in ps as a Liberty list in library units.
    fn times(self, values: &[f64]) -> String {
        number_list(values.iter().map(|value| value * self.per_picosecond))
    }

    /// Capacitances in fF as a Liberty list in library units.
    fn capacitances(self, values: &[f64]) -> String {
        number_list(values.iter().map(|value| value * self.per_femtofarad))
    }
}

/// Numbers joined as in a Liberty list, "5, 10, 20".
fn number_list(values: impl Iterator<Item = f64>) -> String {
    values.map(format_number).collect::<Vec<_>>().join(", ")
}

/// One lu_table_template: a grid as written and its name.
struct Template {
    size: String,
    name: String,
    index_1: String,
    index_2: String,
}

/// One template per grid as printed, in order of first use, named from the
/// grid's size and an ordinal among grids of that size.
fn templates(cells: &[PinCell], units: Units) -> Vec<Template> {
    let mut templates: Vec<Template> = Vec::new();
    for group in cells.iter().flat_map(|cell| &cell.output.timing) {
        let index_1 = units.times(&group.index_1);
        let index_2 = units.capacitances(&group.index_2);
        if find_template(&templates, &index_1, &index_2).is_some() {
            continue;
        }
        let size = format!("{}x{}", group.index_1.len(), group.index_2.len());
        let ordinal = templates.iter().filter(|template| template.size == size).count() + 1;
        let name = format!("delay_template_{size}_{ordinal}");
        templates.push(Template {
            size,
            name,
            index_1,
            index_2,
        });
    }
    templates
}

/// The template of a grid as printed.
fn find_template<'a>(templates: &'a [Template], index_1: &str, index_2: &str) -> Option<&'a Template> {
    templates
        .iter()
        .find(|template| template.index_1 == index_1 && template.index_2 == index_2)
}

/// Writes one timing group inside an output pin in the kit's layout.
fn write_timing(out: &mut String, group: &TimingGroup, templates: &[Template], units: Units) -> Result<()> {
    let index_1 = units.times(&group.index_1);
    let index_2 = units.capacitances(&group.index_2);
    let template = find_template(templates, &index_1, &index_2)
        .expect("templates are gathered from every group");
    writeln!(out, "      timing () {{")?;
    writeln!(out, "        related_pin : \"{}\";", group.related_pin)?;
    writeln!(out, "        timing_sense : {};", group.sense.name())?;
    writeln!(out, "        timing_type : combinational;")?;
    if let Some(condition) = &group.condition {
        writeln!(out, "        when : \"{}\";", condition.when)?;
        writeln!(out, "        sdf_cond : \"{}\";", condition.sdf_cond)?;
    }
    for (name, table) in group.tables() {
        writeln!(out, "        {name} ({}) {{", template.name)?;
        writeln!(out, "          index_1 (\"{index_1}\");")?;
        writeln!(out, "          index_2 (\"{index_2}\");")?;
        writeln!(out, "          values ( \\")?;
        for (row, values) in table.iter().enumerate() {
            let comma = if row + 1 < table.len() { "," } else { "" };
            writeln!(out, "            \"{}\"{comma} \\", units.times(values))?;
        }
        writeln!(out, "          );")?;
        writeln!(out, "        }}")?;
    }
    writeln!(out, "      }}")?;
    Ok(())
}

/// Checks one group against the cell's inputs and the printed precision.
fn check_group(group: &TimingGroup, inputs: &[&str], units: Units) -> Result<()> {
    if !inputs.contains(&group.related_pin.as_str()) {
        bail!("related pin {} is not an input of the cell", group.related_pin);
    }
    group.check()?;

    // Check the condition names only the other inputs
    if let Some(condition) = &group.condition {
        for (name, text) in [("when", &condition.when), ("sdf_cond", &condition.sdf_cond)] {
            if text.trim().is_empty() || text.contains(['"', '\\', '\n']) {
                bail!("{name} \"{text}\" is empty or holds a quote, backslash or line break");
            }
        }
        let expression = Expression::parse(&condition.when).context("when")?;
        for variable in expression.variables() {
            if variable == group.related_pin || !inputs.contains(&variable.as_str()) {
                bail!(
                    "when \"{}\" names {variable}, which is not one of the other inputs",
                    condition.when
                );
            }
        }
    }

    // Check the axes stay apart at six digits
    for (name, printed) in [
        ("index_1", units.times(&group.index_1)),
        ("index_2", units.capacitances(&group.index_2)),
    ] {
        let points: Vec<f64> = printed
            .split(", ")
            .map(|point| point.parse().expect("format_number writes numbers"))
            .collect();
        if points.windows(2).any(|pair| pair[1] <= pair[0]) {
            bail!("{name} points print alike at six digits (\"{printed}\")");
        }
    }
    Ok(())
}

/// Formats a number with 6 significant digits, trailing zeros dropped.
pub fn format_number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    // Take the exponent after rounding, so 9.9999996 counts as 10
    let scientific = format!("{value:.5e}");
    let exponent: i32 = scientific
        .split_once('e')
        .and_then(|(_, exponent)| exponent.parse().ok())
        .expect("Rust formats {:e} with an exponent");
    if (-4..6).contains(&exponent) {
        let decimals = (5 - exponent).max(0) as usize;
        let fixed = format!("{value:.decimals$}");
        trim_zeros(&fixed).to_string()
    } else {
        let (mantissa, exponent) = scientific.split_once('e').expect("exponent present");
        format!("{}e{exponent}", trim_zeros(mantissa))
    }
}

fn trim_zeros(text: &str) -> &str {
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.')
    } else {
        text
    }
}

fn is_name(text: &str) -> bool {
    !text.is_empty() && text.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
}

impl PinLibrary {
    /// Writes the library to a file through a temporary name.
    pub fn write(&self, path: &Path) -> Result<()> {
        crate::files::write_atomically(path, self.to_text()?.as_bytes())
    }

    /// The Liberty text; refuses values that would make a wrong library.
    pub fn to_text(&self) -> Result<String> {
        self.validate()
            .with_context(|| format!("pin library {}", self.name))?;
        let header = &self.header;
        let units = Units::of(header)?;
        let vdd = self.vdd / header.voltage_volts()?;
        let number = |value: f64| format_number(value);
        let capacitance = |femtofarads: f64| format_number(femtofarads * units.per_femtofarad);

        let mut text = String::new();
        let out = &mut text;

        // Write the opening comment
        writeln!(out, "/*")?;
        writeln!(
            out,
            "  Generated by ucslew {} with \"{}\" for corner {}.",
            env!("CARGO_PKG_VERSION"),
            self.command,
            self.corner
        )?;
        writeln!(
            out,
            "  Do not edit this file; run the command again to remake it."
        )?;
        for line in &self.comment {
            writeln!(out, "  {line}")?;
        }
        writeln!(
            out,
            "  Units, thresholds and nominal conditions are read from {}.",
            header.source
        )?;
        writeln!(out, "*/")?;

        // Write the library header
        writeln!(out, "library ({}) {{", self.name)?;
        writeln!(out, "  delay_model : table_lookup;")?;
        writeln!(out, "  time_unit : \"{}\";", header.time_unit)?;
        writeln!(out, "  voltage_unit : \"{}\";", header.voltage_unit)?;
        writeln!(out, "  current_unit : \"{}\";", header.current_unit)?;
        let (scale, unit) = &header.capacitive_load_unit;
        writeln!(out, "  capacitive_load_unit ({}, {unit});", number(*scale))?;
        writeln!(
            out,
            "  leakage_power_unit : \"{}\";",
            header.leakage_power_unit
        )?;
        writeln!(
            out,
            "  pulling_resistance_unit : \"{}\";",
            header.pulling_resistance_unit
        )?;
        for (name, value) in [
            ("input_threshold_pct_rise", header.input_threshold_pct_rise),
            ("input_threshold_pct_fall", header.input_threshold_pct_fall),
            (
                "output_threshold_pct_rise",
                header.output_threshold_pct_rise,
            ),
            (
                "output_threshold_pct_fall",
                header.output_threshold_pct_fall,
            ),
            (
                "slew_lower_threshold_pct_rise",
                header.slew_lower_threshold_pct_rise,
            ),
            (
                "slew_lower_threshold_pct_fall",
                header.slew_lower_threshold_pct_fall,
            ),
            (
                "slew_upper_threshold_pct_rise",
                header.slew_upper_threshold_pct_rise,
            ),
            (
                "slew_upper_threshold_pct_fall",
                header.slew_upper_threshold_pct_fall,
            ),
            ("slew_derate_from_library", header.slew_derate_from_library),
            ("nom_process", header.nom_process),
            ("nom_temperature", header.nom_temperature),
            ("nom_voltage", header.nom_voltage),
        ] {
            writeln!(out, "  {name} : {};", number(value))?;
        }
        writeln!(out, "  voltage_map (VDD, {});", number(vdd))?;
        writeln!(out, "  voltage_map (VSS, 0);")?;
        let conditions = &header.operating_conditions;
        writeln!(out, "  operating_conditions ({}) {{", conditions.name)?;
        writeln!(out, "    process : {};", number(conditions.process))?;
        writeln!(out, "    temperature : {};", number(conditions.temperature))?;
        writeln!(out, "    voltage : {};", number(conditions.voltage))?;
        writeln!(out, "  }}")?;
        writeln!(out, "  default_operating_conditions : {};", conditions.name)?;

        // Write one table template per grid
        let templates = templates(&self.cells, units);
        for template in &templates {
            writeln!(out, "  lu_table_template ({}) {{", template.name)?;
            writeln!(out, "    variable_1 : input_net_transition;")?;
            writeln!(out, "    variable_2 : total_output_net_capacitance;")?;
            writeln!(out, "    index_1 (\"{}\");", template.index_1)?;
            writeln!(out, "    index_2 (\"{}\");", template.index_2)?;
            writeln!(out, "  }}")?;
        }

        // Write each cell
        for cell in &self.cells {
            writeln!(out, "  cell ({}) {{", cell.name)?;
            writeln!(out, "    area : {};", number(cell.area))?;
            for (name, pg_type) in [("VDD", "primary_power"), ("VSS", "primary_ground")] {
                writeln!(out, "    pg_pin ({name}) {{")?;
                writeln!(out, "      pg_type : {pg_type};")?;
                writeln!(out, "      voltage_name : \"{name}\";")?;
                writeln!(out, "    }}")?;
            }
            for pin in &cell.inputs {
                writeln!(out, "    pin ({}) {{", pin.name)?;
                writeln!(out, "      direction : input;")?;
                writeln!(out, "      related_power_pin : VDD;")?;
                writeln!(out, "      related_ground_pin : VSS;")?;
                writeln!(
                    out,
                    "      capacitance : {};",
                    capacitance(pin.rise.max(pin.fall))
                )?;
                writeln!(out, "      rise_capacitance : {};", capacitance(pin.rise))?;
                writeln!(out, "      fall_capacitance : {};", capacitance(pin.fall))?;
                let (low, high) = pin.rise_range;
                writeln!(
                    out,
                    "      rise_capacitance_range ({}, {});",
                    capacitance(low),
                    capacitance(high)
                )?;
                let (low, high) = pin.fall_range;
                writeln!(
                    out,
                    "      fall_capacitance_range ({}, {});",
                    capacitance(low),
                    capacitance(high)
                )?;
                writeln!(out, "    }}")?;
            }
            writeln!(out, "    pin ({}) {{", cell.output.name)?;
            writeln!(out, "      direction : output;")?;
            writeln!(out, "      function : \"{}\";", cell.output.function)?;
            writeln!(out, "      related_power_pin : VDD;")?;
            writeln!(out, "      related_ground_pin : VSS;")?;
            for group in &cell.output.timing {
                write_timing(out, group, &templates, units)?;
            }
            writeln!(out, "    }}")?;
            writeln!(out, "  }}")?;
        }
        writeln!(out, "}}")?;
        Ok(text)
    }

    fn validate(&self) -> Result<()> {
        let header = &self.header;
        let units = Units::of(header)?;

        // Check names and comment text
        if !is_name(&self.name) {
            bail!("library name \"{}\" is not a plain name", self.name);
        }
        for line in self.comment.iter().chain([&self.command, &self.corner]) {
            if line.contains("*/") || line.contains('\n') {
                bail!("comment text \"{line}\" holds */ or a line break");
            }
        }

        // Check the supply against the kit's nominal voltage
        let vdd = self.vdd / header.voltage_volts()?;
        for (name, value) in [
            ("nom_voltage", header.nom_voltage),
            (
                "operating_conditions voltage",
                header.operating_conditions.voltage,
            ),
        ] {
            let close = (vdd - value).abs() <= 1e-6 * value.abs();
            if !close {
                bail!(
                    "vdd {} V differs from the kit's {name} {value} in {}",
                    self.vdd,
                    header.source
                );
            }
        }

        for (index, cell) in self.cells.iter().enumerate() {
            let context = format!("cell {}", cell.name);
            if !is_name(&cell.name) {
                bail!("cell name \"{}\" is not a plain name", cell.name);
            }
            if self.cells[..index]
                .iter()
                .any(|other| other.name == cell.name)
            {
                bail!("{context} is given twice");
            }
            if !(cell.area > 0.0 && cell.area.is_finite()) {
                bail!("{context}: area {} is not a positive number", cell.area);
            }

            // Check pins and their capacitances
            let mut names: Vec<&str> = Vec::new();
            for pin in &cell.inputs {
                let context = format!("{context} pin {}", pin.name);
                if !is_name(&pin.name) || names.contains(&pin.name.as_str()) {
                    bail!("{context}: the name is not plain or is given twice");
                }
                names.push(&pin.name);
                for (edge, value, (low, high)) in [
                    ("rise", pin.rise, pin.rise_range),
                    ("fall", pin.fall, pin.fall_range),
                ] {
                    for figure in [value, low, high] {
                        if !(figure >= 0.0 && figure.is_finite()) {
                            bail!("{context}: {edge} capacitance {figure} fF is not a number >= 0");
                        }
                    }
                    if !(low <= value && value <= high) {
                        bail!(
                            "{context}: {edge} capacitance {value} fF lies outside its range ({low}, {high})"
                        );
                    }
                }
            }
            let output = &cell.output;
            if !is_name(&output.name) || names.contains(&output.name.as_str()) {
                bail!(
                    "{context}: output name {} is not plain or is an input",
                    output.name
                );
            }

            // Check the function names only input pins
            let expression = Expression::parse(&output.function)
                .with_context(|| format!("{context} function"))?;
            for variable in expression.variables() {
                if !names.contains(&variable.as_str()) {
                    bail!(
                        "{context}: function \"{}\" names {variable}, which is not an input",
                        output.function
                    );
                }
            }

            // Check each timing group, and each condition once per related pin
            for (index, group) in output.timing.iter().enumerate() {
                let context = format!("{context} pin {} {}", output.name, group.label());
                check_group(group, &names, units).with_context(|| context.clone())?;
                let when = |group: &TimingGroup| group.condition.as_ref().map(|c| c.when.clone());
                if output.timing[..index]
                    .iter()
                    .any(|other| other.related_pin == group.related_pin && when(other) == when(group))
                {
                    bail!("{context} is given twice");
                }
            }
        }
        Ok(())
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::liberty::library::{Direction, Library};
    use crate::liberty::parser;
    use crate::liberty::timing::{TimingLibrary, Variable};
    use std::process::Command;

    pub(crate) fn kit_header() -> Header {
        let path = crate::config::kit_file(
            "$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz",
            &[],
        )
        .unwrap();
        Header::read(&path).unwrap()
    }

    // Made-up capacitances, chosen so rise > fall on A and fall > rise on B
    pub(crate) fn sample(header: Header) -> PinLibrary {
        let input = |name: &str, rise: f64, fall: f64| InputPin {
            name: name.to_string(),
            rise,
            fall,
            rise_range: (rise * 0.6, rise),
            fall_range: (fall * 0.55, fall),
        };
        PinLibrary {
            name: "ucslew_R_tt".to_string(),
            command: "ucslew characterise".to_string(),
            corner: "tt".to_string(),
            comment: vec!["Sample written by the writer tests.".to_string()],
            vdd: header.nom_voltage,
            header,
            cells: vec![
                PinCell {
                    name: "NAND2xp33_ASAP7_75t_R".to_string(),
                    area: 0.08748,
                    inputs: vec![input("A", 0.61234567, 0.5), input("B", 0.4, 0.6543219)],
                    output: OutputPin {
                        name: "Y".to_string(),
                        function: "!(A * B)".to_string(),
                        timing: Vec::new(),
                    },
                },
                PinCell {
                    name: "INVx1_ASAP7_75t_R".to_string(),
                    area: 0.04374,
                    inputs: vec![input("A", 0.7, 0.7)],
                    output: OutputPin {
                        name: "Y".to_string(),
                        function: "!A".to_string(),
                        timing: Vec::new(),
                    },
                },
            ],
        }
    }

    /// A made-up negative-unate group over the given slews and loads 0.5,
    /// 1.25 and 2.5 fF. Entries grow with slew and load and carry seven
    /// digits, so the rounding to six shows; with offset 0 the first
    /// cell_fall entry is negative, as a delay at a tiny load may be.
    fn made_up_group(related_pin: &str, when: Option<(&str, &str)>, slews: [f64; 2], offset: f64) -> TimingGroup {
        let table = |base: f64| -> Vec<Vec<f64>> {
            (0..2)
                .map(|row| {
                    (0..3)
                        .map(|column| base + offset + 3.1234567 * row as f64 + 7.7654321 * column as f64)
                        .collect()
                })
                .collect()
        };
        TimingGroup {
            related_pin: related_pin.to_string(),
            sense: TimingSense::NegativeUnate,
            condition: when.map(|(when, sdf_cond)| Condition {
                when: when.to_string(),
                sdf_cond: sdf_cond.to_string(),
            }),
            index_1: slews.to_vec(),
            index_2: vec![0.5, 1.25, 2.5],
            cell_rise: table(10.0),
            cell_fall: table(-0.4321),
            rise_transition: table(2.5),
            fall_transition: table(1.75),
        }
    }

    /// The sample with timing: NAND2 Y from A when B and without condition,
    /// and from B, over one grid; INVx1 Y from A over a second grid of the
    /// same size.
    pub(crate) fn sample_with_timing(header: Header) -> PinLibrary {
        let mut library = sample(header);
        library.cells[0].output.timing = vec![
            made_up_group("A", Some(("B", "B")), [5.0, 20.0], 0.0),
            made_up_group("A", None, [5.0, 20.0], 1.5),
            made_up_group("B", None, [5.0, 20.0], 2.25),
        ];
        library.cells[1].output.timing = vec![made_up_group("A", None, [10.0, 40.0], 0.75)];
        library
    }

    fn rounded(value: f64) -> f64 {
        format_number(value).parse().unwrap()
    }

    fn rounded_all(values: &[f64]) -> Vec<f64> {
        values.iter().map(|&value| rounded(value)).collect()
    }

    /// The group of a kind with one argument in a tree.
    fn child<'a>(group: &'a parser::Group, kind: &'a str, argument: &str) -> &'a parser::Group {
        group
            .groups_of(kind)
            .find(|child| child.arguments == [argument])
            .unwrap_or_else(|| panic!("no {kind} ({argument}) in {}", group.title()))
    }

    #[test]
    fn timing_reads_back() {
        let library = sample_with_timing(kit_header());
        let text = library.to_text().unwrap();
        let tree = parser::parse(&text, "written.lib").unwrap();

        // Hold the templates to the two grids
        eprintln!("checking the table templates");
        let simple = |text: &str| parser::Value::Simple(text.to_string());
        let complex = |text: &str| parser::Value::Complex(vec![text.to_string()]);
        let templates: Vec<(Vec<String>, Vec<(String, parser::Value)>)> = tree
            .groups_of("lu_table_template")
            .map(|group| {
                let attributes = group
                    .attributes
                    .iter()
                    .map(|attribute| (attribute.name.clone(), attribute.value.clone()))
                    .collect();
                (group.arguments.clone(), attributes)
            })
            .collect();
        let template = |name: &str, index_1: &str| {
            (
                vec![name.to_string()],
                vec![
                    ("variable_1".to_string(), simple("input_net_transition")),
                    ("variable_2".to_string(), simple("total_output_net_capacitance")),
                    ("index_1".to_string(), complex(index_1)),
                    ("index_2".to_string(), complex("0.5, 1.25, 2.5")),
                ],
            )
        };
        assert_eq!(
            templates,
            [
                template("delay_template_2x3_1", "5, 20"),
                template("delay_template_2x3_2", "10, 40")
            ]
        );

        // Hold each timing group of the tree to what was written
        eprintln!("checking the timing groups through the parser");
        for (written, template) in library.cells.iter().zip(["delay_template_2x3_1", "delay_template_2x3_2"]) {
            let pin = child(child(&tree, "cell", &written.name), "pin", "Y");
            let groups: Vec<&parser::Group> = pin.groups_of("timing").collect();
            assert_eq!(groups.len(), written.output.timing.len(), "{}", written.name);
            for (group, timing) in groups.iter().zip(&written.output.timing) {
                let attribute = |name: &str| group.simple(name, "w").unwrap().map(|(text, _)| text.to_string());
                assert_eq!(attribute("related_pin").as_deref(), Some(timing.related_pin.as_str()));
                assert_eq!(attribute("timing_sense").as_deref(), Some("negative_unate"));
                assert_eq!(attribute("timing_type").as_deref(), Some("combinational"));
                let condition = timing.condition.as_ref();
                assert_eq!(attribute("when"), condition.map(|c| c.when.clone()));
                assert_eq!(attribute("sdf_cond"), condition.map(|c| c.sdf_cond.clone()));
                let tables: Vec<(String, Vec<String>)> = group
                    .groups
                    .iter()
                    .map(|table| (table.kind.clone(), table.arguments.clone()))
                    .collect();
                let expected: Vec<(String, Vec<String>)> =
                    ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
                        .iter()
                        .map(|name| (name.to_string(), vec![template.to_string()]))
                        .collect();
                assert_eq!(tables, expected);
            }
        }

        // Read it through the calculator's view, from the tree and the file
        eprintln!("checking the timing groups through TimingLibrary");
        let from_tree = TimingLibrary::from_tree(&tree, "written.lib").unwrap();
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("ucslew_R_tt.lib");
        library.write(&path).unwrap();
        let from_file = TimingLibrary::read(&path).unwrap();
        assert_eq!(from_file.cells, from_tree.cells);
        for written in &library.cells {
            let pin = from_tree.cell(&written.name).unwrap().pin("Y").unwrap();
            assert_eq!(pin.arcs.len(), written.output.timing.len(), "{}", written.name);
            for (arc, timing) in pin.arcs.iter().zip(&written.output.timing) {
                assert_eq!(arc.related_pin, timing.related_pin);
                assert_eq!(arc.sense, timing.sense);
                assert_eq!(arc.when, timing.condition.as_ref().map(|c| c.when.clone()));
                assert_eq!(arc.timing_type, "combinational");
                for (table, (name, values)) in [
                    &arc.cell_rise,
                    &arc.rise_transition,
                    &arc.cell_fall,
                    &arc.fall_transition,
                ]
                .into_iter()
                .zip(timing.tables())
                {
                    let table = table.as_ref().unwrap_or_else(|| panic!("no {name}"));
                    assert_eq!(
                        table.axes,
                        [
                            (Variable::InputNetTransition, rounded_all(&timing.index_1)),
                            (Variable::TotalOutputNetCapacitance, rounded_all(&timing.index_2))
                        ],
                        "{name}"
                    );
                    let flat: Vec<f64> = values.iter().flatten().copied().collect();
                    assert_eq!(table.values, rounded_all(&flat), "{name}");
                }
            }
        }
        // Keep the negative delay
        let first = &from_tree.cell("NAND2xp33_ASAP7_75t_R").unwrap().pin("Y").unwrap().arcs[0];
        assert_eq!(first.cell_fall.as_ref().unwrap().values[0], -0.4321);
    }

    #[test]
    fn numbers_have_six_digits() {
        assert_eq!(format_number(0.516279449), "0.516279");
        assert_eq!(format_number(0.5), "0.5");
        assert_eq!(format_number(25.0), "25");
        assert_eq!(format_number(-1.25), "-1.25");
        assert_eq!(format_number(9.9999996), "10");
        assert_eq!(format_number(123456.7), "123457");
        assert_eq!(format_number(1234567.0), "1.23457e6");
        assert_eq!(format_number(0.0000123456789), "1.23457e-5");
        assert_eq!(format_number(0.000123456789), "0.000123457");
        assert_eq!(format_number(0.00009999996), "0.0001");
        assert_eq!(format_number(0.0), "0");
    }

    #[test]
    fn written_text_reads_back() {
        let library = sample(kit_header());
        let text = library.to_text().unwrap();
        assert!(
            text.starts_with(
                "/*\n  Generated by ucslew 0.1.0 with \"ucslew characterise\" for corner tt."
            ),
            "{text}"
        );
        assert!(text.contains("Do not edit"), "{text}");
        assert!(!text.contains("timing"), "{text}");

        let tree = parser::parse(&text, "written.lib").unwrap();
        let read = Library::from_tree(tree, "written.lib").unwrap();
        assert_eq!(read.name, "ucslew_R_tt");

        // Hold the header to the kit's
        let header = Header::from_library(&read).unwrap();
        library.header.agree(&header).unwrap();
        let voltage_map: Vec<_> = read
            .tree
            .attributes_named("voltage_map")
            .map(|a| a.value.clone())
            .collect();
        assert_eq!(
            voltage_map,
            [
                parser::Value::Complex(vec!["VDD".into(), "0.7".into()]),
                parser::Value::Complex(vec!["VSS".into(), "0".into()])
            ]
        );
        assert_eq!(
            read.tree.simple("delay_model", "w").unwrap().unwrap().0,
            "table_lookup"
        );

        // Hold every cell and pin to what was written
        assert_eq!(read.cells.len(), library.cells.len());
        for (written, cell) in library.cells.iter().zip(&read.cells) {
            assert_eq!(cell.name, written.name);
            assert_eq!(cell.area, Some(rounded(written.area)));
            let power: Vec<_> = cell
                .pg_pins
                .iter()
                .map(|pg| {
                    (
                        pg.name.as_str(),
                        pg.pg_type.as_deref(),
                        pg.voltage_name.as_deref(),
                    )
                })
                .collect();
            assert_eq!(
                power,
                [
                    ("VDD", Some("primary_power"), Some("VDD")),
                    ("VSS", Some("primary_ground"), Some("VSS"))
                ]
            );
            for input in &written.inputs {
                let pin = cell.pin(&input.name).unwrap();
                assert_eq!(pin.direction, Direction::Input);
                assert_eq!(pin.related_power_pin.as_deref(), Some("VDD"));
                assert_eq!(pin.related_ground_pin.as_deref(), Some("VSS"));
                assert_eq!(pin.rise_capacitance, Some(rounded(input.rise)));
                assert_eq!(pin.fall_capacitance, Some(rounded(input.fall)));
                assert_eq!(pin.capacitance, Some(rounded(input.rise.max(input.fall))));
                let (low, high) = input.rise_range;
                assert_eq!(
                    pin.rise_capacitance_range,
                    Some((rounded(low), rounded(high)))
                );
                let (low, high) = input.fall_range;
                assert_eq!(
                    pin.fall_capacitance_range,
                    Some((rounded(low), rounded(high)))
                );
            }
            let output = cell.pin(&written.output.name).unwrap();
            assert_eq!(output.direction, Direction::Output);
            assert_eq!(
                output.function.as_deref(),
                Some(written.output.function.as_str())
            );
            assert_eq!(output.related_power_pin.as_deref(), Some("VDD"));
            assert_eq!(cell.pins.len(), written.inputs.len() + 1);
        }
    }

    #[test]
    fn capacitance_is_the_larger_edge_in_both_orders() {
        let library = sample(kit_header());
        let read = Library::from_tree(
            parser::parse(&library.to_text().unwrap(), "w").unwrap(),
            "w",
        )
        .unwrap();
        let cell = read.cell("NAND2xp33_ASAP7_75t_R").unwrap();
        let a = cell.pin("A").unwrap();
        assert_eq!(
            (a.capacitance, a.rise_capacitance),
            (Some(0.612346), Some(0.612346))
        );
        let b = cell.pin("B").unwrap();
        assert_eq!(
            (b.capacitance, b.fall_capacitance),
            (Some(0.654322), Some(0.654322))
        );
    }

    fn error_of(change: impl FnOnce(&mut PinLibrary)) -> String {
        let mut library = sample(kit_header());
        change(&mut library);
        format!("{:#}", library.to_text().unwrap_err())
    }

    #[test]
    fn bad_input_is_refused() {
        let error = error_of(|library| library.vdd = 0.77);
        assert!(
            error.contains("vdd 0.77 V differs from the kit's nom_voltage"),
            "{error}"
        );
        let error = error_of(|library| library.cells[0].inputs[1].fall = f64::NAN);
        assert!(
            error.contains("cell NAND2xp33_ASAP7_75t_R pin B: fall capacitance NaN"),
            "{error}"
        );
        let error = error_of(|library| library.cells[0].inputs[0].rise = -0.1);
        assert!(error.contains("pin A: rise capacitance -0.1"), "{error}");
        let error = error_of(|library| library.cells[0].inputs[0].rise_range.1 = 0.6);
        assert!(error.contains("outside its range"), "{error}");
        let error = error_of(|library| library.cells[0].output.function = "!(A * C)".to_string());
        assert!(error.contains("names C"), "{error}");
        let error = error_of(|library| library.cells[1].name = library.cells[0].name.clone());
        assert!(error.contains("given twice"), "{error}");
        let error = error_of(|library| library.comment.push("a */ b".to_string()));
        assert!(error.contains("*/"), "{error}");
        let error = error_of(|library| library.cells[1].area = 0.0);
        assert!(error.contains("area 0"), "{error}");
    }

    #[test]
    fn capacitance_converts_to_the_library_unit() {
        let mut header = kit_header();
        header.capacitive_load_unit = (1.0, "pf".to_string());
        let text = sample(header).to_text().unwrap();
        assert!(text.contains("rise_capacitance : 0.000612346;"), "{text}");
    }

    /// Runs a tool under the hang guard and fails if it is missing, fails or
    /// prints a warning or error.
    fn run_clean(program: &str, arguments: &[&str]) -> String {
        eprintln!("running {program} {}", arguments.join(" "));
        let folder = tempfile::tempdir().unwrap();
        let log = folder.path().join(format!("{program}.log"));
        let file = std::fs::File::create(&log).unwrap();
        let mut command = Command::new(program);
        command.args(arguments).stdin(std::process::Stdio::null()).stdout(file.try_clone().unwrap()).stderr(file);
        let ended = crate::guard::run(&mut command, program, &log, crate::guard::period())
            .unwrap_or_else(|error| panic!("cannot run {program}: {error:#}"));
        let text = std::fs::read_to_string(&log).unwrap();
        assert!(ended.status.success(), "{program} failed:\n{text}");
        for word in ["Warning", "Error", "warning", "error"] {
            assert!(!text.contains(word), "{program} printed {word}:\n{text}");
        }
        text
    }

    /// Writes a library and runs OpenSTA on its read_liberty and the commands.
    fn opensta_on(library: &PinLibrary, commands: &str) -> String {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join(format!("{}.lib", library.name));
        library.write(&path).unwrap();
        let script = folder.path().join("read.tcl");
        std::fs::write(&script, format!("read_liberty {}\n{commands}", path.display())).unwrap();
        run_clean("sta", &["-no_init", "-exit", script.to_str().unwrap()])
    }

    #[test]
    fn opensta_reads_written_library() {
        let commands = "puts \"cells [llength [get_lib_cells ucslew_R_tt/*]]\"\n";
        let text = opensta_on(&sample(kit_header()), commands);
        assert!(text.contains("cells 2"), "{text}");
    }

    #[test]
    fn opensta_reads_written_timing() {
        let folder = tempfile::tempdir().unwrap();
        let netlist = folder.path().join("inverter.v");
        std::fs::write(
            &netlist,
            "module inverter (a, y);\n  input a;\n  output y;\n  INVx1_ASAP7_75t_R u1 (.A(a), .Y(y));\nendmodule\n",
        )
        .unwrap();
        let commands = format!(
            "read_verilog {}\nlink_design inverter\nset_input_transition 10 [all_inputs]\nset_load 1.25 [all_outputs]\nreport_dcalc -from u1/A -to u1/Y -digits 5\n",
            netlist.display()
        );
        let text = opensta_on(&sample_with_timing(kit_header()), &commands);
        // INVx1 cell_fall at 10 ps, 1.25 fF: -0.4321 + 0.75 + 7.7654321, written 8.08333
        assert!(text.contains("A ^ -> Y v") && text.contains("Delay = 8.08333"), "{text}");
    }

    #[test]
    fn yosys_reads_written_library() {
        for library in [sample(kit_header()), sample_with_timing(kit_header())] {
            let folder = tempfile::tempdir().unwrap();
            let path = folder.path().join("ucslew_R_tt.lib");
            library.write(&path).unwrap();
            let text = run_clean(
                "yosys",
                &["-p", &format!("read_liberty -lib {}", path.display())],
            );
            assert!(text.contains("Imported 2 cell types"), "{text}");
        }
    }

    #[test]
    fn timing_converts_to_the_library_units() {
        let mut header = kit_header();
        header.time_unit = "1ns".to_string();
        header.capacitive_load_unit = (1.0, "pf".to_string());
        let library = sample_with_timing(header);
        let text = library.to_text().unwrap();
        assert!(text.contains("    index_1 (\"0.005, 0.02\");"), "{text}");
        assert!(text.contains("    index_2 (\"0.0005, 0.00125, 0.0025\");"), "{text}");
        // NAND2 from A when B: cell_rise 10, 17.7654321, 25.5308642 ps in the first row
        assert!(text.contains("\"0.01, 0.0177654, 0.0255309\", \\"), "{text}");

        // Read back in ps and fF within the six printed digits
        let read = TimingLibrary::from_tree(&parser::parse(&text, "ns.lib").unwrap(), "ns.lib").unwrap();
        let arc = &read.cell("NAND2xp33_ASAP7_75t_R").unwrap().pin("Y").unwrap().arcs[0];
        let table = arc.cell_rise.as_ref().unwrap();
        let written = library.cells[0].output.timing[0].cell_rise.concat();
        for (found, wanted) in table.values.iter().zip(&written) {
            assert!((found - wanted).abs() <= 1e-5 * wanted.abs(), "{found} against {wanted}");
        }
        assert!((table.axes[1].1[1] - 1.25).abs() < 1e-12, "{:?}", table.axes);
    }

    fn timing_error_of(change: impl FnOnce(&mut PinLibrary)) -> String {
        let mut library = sample_with_timing(kit_header());
        change(&mut library);
        format!("{:#}", library.to_text().unwrap_err())
    }

    #[test]
    fn bad_timing_is_refused() {
        // Change NAND2's group from A when B and hold the error to the place and cause
        let place = "cell NAND2xp33_ASAP7_75t_R pin Y timing from A when \"B\": ";
        let cases: Vec<(fn(&mut TimingGroup), &str)> = vec![
            (
                |group| group.cell_fall[1][2] = f64::NAN,
                "cell_fall at 20 ps, 2.5 fF is NaN, which is not a finite number",
            ),
            (
                |group| group.cell_rise[0][0] = f64::INFINITY,
                "cell_rise at 5 ps, 0.5 fF is inf, which is not a finite number",
            ),
            (
                |group| group.rise_transition[0][1] = 0.0,
                "rise_transition at 5 ps, 1.25 fF is 0, which is not a positive number",
            ),
            (
                |group| group.fall_transition[1][0] = -1.0,
                "fall_transition at 20 ps, 0.5 fF is -1",
            ),
            (
                |group| {
                    group.cell_rise[1].pop();
                },
                "cell_rise has rows of [3, 2] values where index_1 and index_2 give 2 rows of 3",
            ),
            (
                |group| group.fall_transition.push(vec![1.0, 2.0, 3.0]),
                "fall_transition has rows of [3, 3, 3] values",
            ),
            (
                |group| group.index_1 = vec![20.0, 5.0],
                "index_1 (input slew, ps) is not strictly increasing (20 then 5)",
            ),
            (
                |group| group.index_2[0] = 0.0,
                "index_2 (load, fF) holds 0, which is not a positive number",
            ),
            (
                |group| group.index_2 = Vec::new(),
                "index_2 (load, fF) is empty",
            ),
            (
                |group| group.index_2[2] = 1.2500001,
                "index_2 points print alike at six digits (\"0.5, 1.25, 1.25\")",
            ),
            (
                |group| group.condition.as_mut().unwrap().sdf_cond = String::new(),
                "sdf_cond \"\" is empty",
            ),
        ];
        for (change, cause) in cases {
            let error = timing_error_of(|library| change(&mut library.cells[0].output.timing[0]));
            eprintln!("{error}");
            assert!(error.contains(&format!("{place}{cause}")), "{error}");
        }

        // Refuse a related pin or condition that names no other input
        let error = timing_error_of(|library| library.cells[0].output.timing[2].related_pin = "C".to_string());
        assert!(
            error.contains("cell NAND2xp33_ASAP7_75t_R pin Y timing from C without condition: related pin C is not an input"),
            "{error}"
        );
        for (when, stranger) in [("A * B", "A"), ("C", "C")] {
            let error = timing_error_of(|library| {
                library.cells[0].output.timing[0].condition.as_mut().unwrap().when = when.to_string()
            });
            assert!(
                error.contains(&format!("when \"{when}\" names {stranger}, which is not one of the other inputs")),
                "{error}"
            );
        }
        let error = timing_error_of(|library| {
            library.cells[0].output.timing[0].condition.as_mut().unwrap().when = "B\"".to_string()
        });
        assert!(error.contains("holds a quote"), "{error}");

        // Refuse a condition given twice for one related pin
        let error = timing_error_of(|library| {
            let again = library.cells[0].output.timing[1].clone();
            library.cells[0].output.timing.push(again);
        });
        assert!(
            error.contains("cell NAND2xp33_ASAP7_75t_R pin Y timing from A without condition is given twice"),
            "{error}"
        );
    }

    /// A group from A over slews 10, 20 ps and loads 1, 2 fF with its four
    /// tables in the order cell_rise, cell_fall, rise_transition, fall_transition.
    fn hand_group(when: &str, tables: [[[f64; 2]; 2]; 4]) -> TimingGroup {
        let table = |index: usize| tables[index].iter().map(|row| row.to_vec()).collect();
        TimingGroup {
            related_pin: "A".to_string(),
            sense: TimingSense::NegativeUnate,
            condition: Some(Condition {
                when: when.to_string(),
                sdf_cond: when.replace('!', "~"),
            }),
            index_1: vec![10.0, 20.0],
            index_2: vec![1.0, 2.0],
            cell_rise: table(0),
            cell_fall: table(1),
            rise_transition: table(2),
            fall_transition: table(3),
        }
    }

    /// Three groups in which each table's largest entry comes from a
    /// different group in different places.
    fn hand_groups() -> [TimingGroup; 3] {
        [
            hand_group(
                "B * C",
                [
                    [[1.0, 5.0], [3.0, 2.0]],
                    [[7.0, 1.0], [1.0, 1.0]],
                    [[2.0, 2.0], [9.0, 1.0]],
                    [[1.0, 1.0], [1.0, 8.0]],
                ],
            ),
            hand_group(
                "B * !C",
                [
                    [[4.0, 2.0], [3.5, 1.0]],
                    [[6.0, 8.0], [1.0, 1.0]],
                    [[3.0, 1.0], [8.0, 1.0]],
                    [[1.0, 2.0], [1.0, 7.0]],
                ],
            ),
            hand_group(
                "!B * C",
                [
                    [[2.0, 3.0], [1.0, 6.0]],
                    [[5.0, -1.0], [2.0, 0.5]],
                    [[1.0, 1.0], [1.0, 1.0]],
                    [[3.0, 1.0], [1.0, 9.0]],
                ],
            ),
        ]
    }

    #[test]
    fn default_group_takes_the_largest_entry_of_each_table() {
        let groups = hand_groups();
        let expected = TimingGroup {
            condition: None,
            cell_rise: vec![vec![4.0, 5.0], vec![3.5, 6.0]],
            cell_fall: vec![vec![7.0, 8.0], vec![2.0, 1.0]],
            rise_transition: vec![vec![3.0, 2.0], vec![9.0, 1.0]],
            fall_transition: vec![vec![3.0, 2.0], vec![1.0, 9.0]],
            ..groups[0].clone()
        };
        // Merge in both orders
        let forward = default_group(&groups).unwrap().unwrap();
        assert_eq!(forward, expected);
        let mut backward = groups.clone();
        backward.reverse();
        assert_eq!(default_group(&backward).unwrap().unwrap(), expected);
        eprintln!("default cell_rise {:?}", forward.cell_rise);

        // One group gives itself without its condition
        let alone = default_group(&groups[1..2]).unwrap().unwrap();
        assert_eq!(
            alone,
            TimingGroup {
                condition: None,
                ..groups[1].clone()
            }
        );
    }

    #[test]
    fn default_group_of_mixed_senses_is_none() {
        let mut groups = hand_groups();
        groups[1].sense = TimingSense::PositiveUnate;
        assert_eq!(default_group(&groups).unwrap(), None);
        groups[1].sense = TimingSense::NonUnate;
        assert_eq!(default_group(&groups[1..]).unwrap(), None);
    }

    #[test]
    fn default_group_refuses_unlike_groups() {
        let error_of = |change: fn(&mut [TimingGroup; 3])| {
            let mut groups = hand_groups();
            change(&mut groups);
            format!("{:#}", default_group(&groups).unwrap_err())
        };
        let error = error_of(|groups| groups[2].index_2 = vec![1.0, 3.0]);
        assert!(
            error.contains("timing from A when \"B * C\" and timing from A when \"!B * C\" have different grids"),
            "{error}"
        );
        let error = error_of(|groups| groups[1].index_1 = vec![10.0, 40.0]);
        assert!(error.contains("different grids"), "{error}");
        // The grid is checked before the senses
        let error = error_of(|groups| {
            groups[1].index_1 = vec![10.0, 40.0];
            groups[2].sense = TimingSense::PositiveUnate;
        });
        assert!(error.contains("different grids"), "{error}");
        let error = error_of(|groups| groups[1].related_pin = "B".to_string());
        assert!(error.contains("different related pins"), "{error}");
        let error = error_of(|groups| groups[2].cell_fall[0][1] = f64::NAN);
        assert!(
            error.contains("timing from A when \"!B * C\": cell_fall at 10 ps, 2 fF is NaN"),
            "{error}"
        );
        let error = format!("{:#}", default_group(&[]).unwrap_err());
        assert!(error.contains("no timing groups"), "{error}");
    }
}
