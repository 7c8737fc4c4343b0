// Capacitance reports and their rows

use std::fs;
use std::path::Path;

use anyhow::{Context, Result, bail};

use crate::edge::Edge;

/// What held the output while the pin switched, if anything, and for the
/// reference run, where along the input ramp its charge was read.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Output {
    Switch,
    HeldBySide,
    HeldBySource,
    /// The output switches under the reference edge and load; the charge is
    /// read at the ramp's input threshold.
    ReferenceInput,
    /// As ReferenceInput, with the charge read at the ramp's end threshold.
    ReferenceEnd,
}

impl Output {
    pub fn name(self) -> &'static str {
        match self {
            Output::Switch => "switch",
            Output::HeldBySide => "held-by-side",
            Output::HeldBySource => "held-by-source",
            Output::ReferenceInput => "reference-input",
            Output::ReferenceEnd => "reference-end",
        }
    }

    pub fn parse(text: &str) -> Result<Output> {
        match text {
            "switch" => Ok(Output::Switch),
            "held-by-side" => Ok(Output::HeldBySide),
            "held-by-source" => Ok(Output::HeldBySource),
            "reference-input" => Ok(Output::ReferenceInput),
            "reference-end" => Ok(Output::ReferenceEnd),
            _ => bail!("unknown output treatment '{text}'"),
        }
    }

    /// True for a row of the reference run, which gives C_eff.
    pub fn is_reference(self) -> bool {
        matches!(self, Output::ReferenceInput | Output::ReferenceEnd)
    }
}

/// One measured value: a pin, an input edge and a side state.
#[derive(Debug, Clone, PartialEq)]
pub struct StateValue {
    pub cell: String,
    pub pin: String,
    pub edge: Edge,
    pub state: String,
    pub output: Output,
    pub value_ff: f64,
    pub hash: String,
}

/// A chosen value and the row that gave it.
#[derive(Debug, Clone, PartialEq)]
pub struct Pick {
    pub value_ff: f64,
    pub state: String,
    pub output: Output,
}

impl Pick {
    pub(crate) fn of(row: &StateValue) -> Pick {
        Pick { value_ff: row.value_ff, state: row.state.clone(), output: row.output }
    }
}

/// C_eff of one pin and input edge: the largest charge per volt of swing that
/// the pin's source has delivered in the reference run, over the switching
/// states and the two points of the ramp at which it is read.
#[derive(Debug, Clone, PartialEq)]
pub struct Effective {
    pub value_ff: f64,
    pub state: String,
    /// ReferenceInput or ReferenceEnd: where the charge was read.
    pub output: Output,
    /// Deck hash of the reference run.
    pub hash: String,
}

/// The figures of one pin and input edge.
#[derive(Debug, Clone, PartialEq)]
pub struct PinFigures {
    pub cell: String,
    pub pin: String,
    pub edge: Edge,
    pub switch: Pick,
    pub gate: Pick,
    pub miller_ff: f64,
    pub low: Pick,
    /// None until the pin's timing tables are measured.
    pub effective: Option<Effective>,
}

const STATE_HEADER: &str = "cell,pin,edge,state,output,value_ff,hash";
pub const PIN_HEADER: &str = "cell,pin,edge,c_switch_ff,switch_state,switch_output,c_gate_ff,gate_state,gate_output,c_miller_ff,c_low_ff,low_state,low_output,c_effective_ff,effective_state,effective_output,effective_hash";

/// Columns of C_eff in the per-pin report; all "-" where it is not measured.
const EFFECTIVE_COLUMNS: usize = 4;

fn write_atomic(path: &Path, text: &str) -> Result<()> {
    if let Some(folder) = path.parent() {
        fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    }
    crate::files::write_atomically(path, text.as_bytes())
}

/// Writes one row per pin, edge and state.
pub fn write_states(path: &Path, rows: &[StateValue]) -> Result<()> {
    let mut text = format!("{STATE_HEADER}\n");
    for row in rows {
        text += &format!(
            "{},{},{},{},{},{},{}\n",
            row.cell,
            row.pin,
            row.edge,
            row.state,
            row.output.name(),
            row.value_ff,
            row.hash
        );
    }
    write_atomic(path, &text)
}

/// Writes one row per pin and edge with its gate and Miller split.
pub fn write_pins(path: &Path, figures: &[PinFigures]) -> Result<()> {
    let mut text = format!("{PIN_HEADER}\n");
    for pin in figures {
        let effective = match &pin.effective {
            Some(effective) => format!(
                "{},{},{},{}",
                effective.value_ff,
                effective.state,
                effective.output.name(),
                effective.hash
            ),
            None => vec!["-"; EFFECTIVE_COLUMNS].join(","),
        };
        text += &format!(
            "{},{},{},{},{},{},{},{},{},{},{},{},{},{effective}\n",
            pin.cell,
            pin.pin,
            pin.edge,
            pin.switch.value_ff,
            pin.switch.state,
            pin.switch.output.name(),
            pin.gate.value_ff,
            pin.gate.state,
            pin.gate.output.name(),
            pin.miller_ff,
            pin.low.value_ff,
            pin.low.state,
            pin.low.output.name()
        );
    }
    write_atomic(path, &text)
}

/// Splits a report into fields, checking the header and every row's width.
fn rows<'a>(path: &Path, text: &'a str, header: &str) -> Result<Vec<(usize, Vec<&'a str>)>> {
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, first)) if first == header => {}
        Some((_, first)) => bail!("{}:1: expected header '{header}', found '{first}'", path.display()),
        None => bail!("{}: empty report", path.display()),
    }
    let width = header.split(',').count();
    let mut result = Vec::new();
    for (index, line) in lines {
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != width {
            bail!("{}:{}: expected {width} fields, found {}: '{line}'", path.display(), index + 1, fields.len());
        }
        result.push((index + 1, fields));
    }
    if result.is_empty() {
        bail!("{}: report has no rows", path.display());
    }
    Ok(result)
}

/// True for a 64-digit hexadecimal deck hash.
fn is_hash(text: &str) -> bool {
    text.len() == 64 && text.chars().all(|c| c.is_ascii_hexdigit())
}

fn number(path: &Path, line: usize, text: &str) -> Result<f64> {
    match text.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => bail!("{}:{line}: '{text}' is not a number", path.display()),
    }
}

fn read(path: &Path) -> Result<String> {
    fs::read_to_string(path).with_context(|| format!("cannot read report {}", path.display()))
}

/// Reads a per-state report.
pub fn read_states(path: &Path) -> Result<Vec<StateValue>> {
    let text = read(path)?;
    let mut result = Vec::new();
    for (line, fields) in rows(path, &text, STATE_HEADER)? {
        let context = || format!("{}:{line}", path.display());
        result.push(StateValue {
            cell: fields[0].to_string(),
            pin: fields[1].to_string(),
            edge: Edge::parse(fields[2]).with_context(context)?,
            state: fields[3].to_string(),
            output: Output::parse(fields[4]).with_context(context)?,
            value_ff: number(path, line, fields[5])?,
            hash: fields[6].to_string(),
        });
        if !is_hash(fields[6]) {
            bail!("{}:{line}: '{}' is not a deck hash", path.display(), fields[6]);
        }
    }
    Ok(result)
}

/// Reads a per-pin report.
pub fn read_pins(path: &Path) -> Result<Vec<PinFigures>> {
    let text = read(path)?;
    let mut result = Vec::new();
    for (line, fields) in rows(path, &text, PIN_HEADER)? {
        let context = || format!("{}:{line}", path.display());
        let pick = |value: &str, state: &str, output: &str| -> Result<Pick> {
            Ok(Pick {
                value_ff: number(path, line, value)?,
                state: state.to_string(),
                output: Output::parse(output).with_context(context)?,
            })
        };
        result.push(PinFigures {
            cell: fields[0].to_string(),
            pin: fields[1].to_string(),
            edge: Edge::parse(fields[2]).with_context(context)?,
            switch: pick(fields[3], fields[4], fields[5])?,
            gate: pick(fields[6], fields[7], fields[8])?,
            miller_ff: number(path, line, fields[9])?,
            low: pick(fields[10], fields[11], fields[12])?,
            effective: read_effective(path, line, &fields[13..])?,
        });
    }
    Ok(result)
}

/// Reads the C_eff columns of a per-pin row: all "-", or all given.
fn read_effective(path: &Path, line: usize, fields: &[&str]) -> Result<Option<Effective>> {
    if fields.iter().all(|field| *field == "-") {
        return Ok(None);
    }
    let effective = Effective {
        value_ff: number(path, line, fields[0])?,
        state: fields[1].to_string(),
        output: Output::parse(fields[2]).with_context(|| format!("{}:{line}", path.display()))?,
        hash: fields[3].to_string(),
    };
    if !effective.output.is_reference() {
        bail!("{}:{line}: C_eff comes from '{}', not from a reference run", path.display(), fields[2]);
    }
    if !is_hash(&effective.hash) {
        bail!("{}:{line}: '{}' is not a deck hash", path.display(), effective.hash);
    }
    Ok(Some(effective))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample() -> (StateValue, PinFigures) {
        let state = StateValue {
            cell: "INVx1_ASAP7_75t_R".to_string(),
            pin: "A".to_string(),
            edge: Edge::Fall,
            state: "-".to_string(),
            output: Output::HeldBySource,
            value_ff: 0.4512345678,
            hash: "ab".repeat(32),
        };
        let pick = |value_ff, output| Pick { value_ff, state: "-".to_string(), output };
        let pin = PinFigures {
            cell: "INVx1_ASAP7_75t_R".to_string(),
            pin: "A".to_string(),
            edge: Edge::Fall,
            switch: pick(0.62, Output::Switch),
            gate: pick(0.45, Output::HeldBySource),
            miller_ff: 0.17,
            low: pick(0.45, Output::HeldBySource),
            effective: Some(Effective {
                value_ff: 0.5065,
                state: "-".to_string(),
                output: Output::ReferenceEnd,
                hash: "cd".repeat(32),
            }),
        };
        (state, pin)
    }

    #[test]
    fn round_trip() {
        let folder = tempfile::tempdir().unwrap();
        let (state, pin) = sample();
        write_states(&folder.path().join("caps.csv"), &[state.clone()]).unwrap();
        write_pins(&folder.path().join("pins.csv"), &[pin.clone()]).unwrap();
        assert_eq!(read_states(&folder.path().join("caps.csv")).unwrap(), [state]);
        assert_eq!(read_pins(&folder.path().join("pins.csv")).unwrap(), [pin.clone()]);

        // Round trip without C_eff
        let bare = PinFigures { effective: None, ..pin };
        write_pins(&folder.path().join("bare.csv"), &[bare.clone()]).unwrap();
        assert_eq!(read_pins(&folder.path().join("bare.csv")).unwrap(), [bare]);
    }

    #[test]
    fn garbled_effective_columns_fail_with_line() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("pins.csv");
        let (_, pin) = sample();
        write_pins(&path, &[pin.clone(), pin]).unwrap();
        let text = fs::read_to_string(&path).unwrap();
        for (garbled, expected) in [
            (text.replacen(",0.5065,", ",-,", 1), ":2: '-' is not a number"),
            (text.replacen(",reference-end,", ",switch,", 1), ":2: C_eff comes from 'switch'"),
            (text.replacen(",reference-end,", ",end,", 1), ":2"),
            (text.replacen(&"cd".repeat(32), "nohash", 1), ":2: 'nohash' is not a deck hash"),
        ] {
            fs::write(&path, garbled).unwrap();
            let error = format!("{:#}", read_pins(&path).unwrap_err());
            assert!(error.contains(expected), "{expected}: {error}");
        }
    }

    #[test]
    fn garbled_reports_fail_with_line() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("caps.csv");
        let (state, _) = sample();
        write_states(&path, &[state.clone(), state]).unwrap();
        let text = fs::read_to_string(&path).unwrap();
        for (garbled, expected) in [
            (text.replacen("0.4512345678", "0.45x", 1), ":2:"),
            (text.replacen(",held-by-source,", ",held,", 1), ":2"),
            (text.replace("cell,pin", "cell,pins"), ":1:"),
            (text.clone() + "INVx1_ASAP7_75t_R,A,rise\n", ":4:"),
            (STATE_HEADER.to_string() + "\n", "no rows"),
            (text.replacen(&"ab".repeat(32), "nohash", 1), ":2:"),
        ] {
            fs::write(&path, garbled).unwrap();
            let error = format!("{:#}", read_states(&path).unwrap_err());
            assert!(error.contains(expected), "{expected}: {error}");
        }
        let error = read_states(&folder.path().join("missing.csv")).unwrap_err();
        assert!(error.to_string().contains("missing.csv"), "{error}");
    }
}
