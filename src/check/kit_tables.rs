// kit-tables: histograms of the written tables against the kit's

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use super::kit_caps::{histogram, median};
use super::pending::SIGNOFF_NAME;
use super::{CheckContext, Log};

/// The columns of signoff's comparison file, in order.
const COLUMNS: [&str; 7] = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"];

/// signoff's comparison of the written tables with the kit's at a corner.
pub fn reference_path(build: &Path, corner: &str) -> PathBuf {
    build.join("signoff").join(SIGNOFF_NAME).join("models").join(format!("reference.{corner}.csv"))
}

/// Which figure a table holds.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Figure {
    Delay,
    Slew,
}

impl Figure {
    fn of(table: &str) -> Option<Figure> {
        match table {
            "cell_rise" | "cell_fall" => Some(Figure::Delay),
            "rise_transition" | "fall_transition" => Some(Figure::Slew),
            _ => None,
        }
    }

    fn name(self) -> &'static str {
        match self {
            Figure::Delay => "delay",
            Figure::Slew => "slew",
        }
    }
}

/// One compared table entry.
#[derive(Debug, Clone, PartialEq)]
pub struct Entry {
    pub cell: String,
    pub figure: Figure,
    pub own_ps: f64,
    pub kit_ps: f64,
}

impl Entry {
    /// Signed error against the kit, in percent of the kit's value.
    pub fn error_pct(&self) -> f64 {
        100.0 * (self.own_ps - self.kit_ps) / self.kit_ps
    }
}

/// Reads signoff's comparison file; a missing column, a row of another
/// width, an unknown table or a value that is not a number fails with its line.
pub fn read_reference(text: &str, origin: &str) -> Result<Vec<Entry>> {
    let mut lines = text.lines().enumerate();
    let Some((_, header)) = lines.next() else { bail!("{origin}: the file is empty") };
    let header: Vec<&str> = header.split(',').map(str::trim).collect();
    if header != COLUMNS {
        bail!("{origin}:1: the columns are {header:?}, not {COLUMNS:?}");
    }
    let mut entries = Vec::new();
    for (index, line) in lines {
        let number = index + 1;
        if line.trim().is_empty() {
            continue;
        }
        // The arc column may hold a comma inside brackets, so split from both ends
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() < COLUMNS.len() {
            bail!("{origin}:{number}: {} fields, not {}", fields.len(), COLUMNS.len());
        }
        let count = fields.len();
        let table = fields[count - 4];
        let figure = Figure::of(table).with_context(|| format!("{origin}:{number}: unknown table {table:?}"))?;
        let value = |text: &str, what: &str| -> Result<f64> {
            match text.trim().parse::<f64>() {
                Ok(value) if value.is_finite() => Ok(value),
                _ => bail!("{origin}:{number}: {what} {text:?} is not a number"),
            }
        };
        let own_ps = value(fields[count - 2], "own_ps")?;
        let kit_ps = value(fields[count - 1], "kit_ps")?;
        if kit_ps == 0.0 {
            bail!("{origin}:{number}: the kit's value is 0, so no error can be taken");
        }
        entries.push(Entry { cell: fields[0].to_string(), figure, own_ps, kit_ps });
    }
    if entries.is_empty() {
        bail!("{origin}: no table entry was compared");
    }
    Ok(entries)
}

/// Prints, per flavour and figure, the count, the median |error| and a
/// histogram of the signed errors. Not a gate: signoff judges the median.
pub fn kit_tables(context: &CheckContext, log: &mut Log) -> Result<bool> {
    for corner in &context.corners {
        let path = reference_path(&context.build, corner);
        let text = std::fs::read_to_string(&path).with_context(|| {
            format!("cannot read {}; run `signoff run signoff/ucslew.toml` on this build folder first", path.display())
        })?;
        let entries = read_reference(&text, &path.display().to_string())?;
        log.say(format!("{corner}: {} table entries from {}", entries.len(), path.display()));

        // Group by flavour suffix and figure
        let mut groups: BTreeMap<(String, Figure), Vec<f64>> = BTreeMap::new();
        for flavour in &context.flavours {
            let flavour = context.config.flavour(flavour)?;
            for entry in entries.iter().filter(|entry| entry.cell.ends_with(&flavour.suffix)) {
                groups.entry((flavour.name.clone(), entry.figure)).or_default().push(entry.error_pct());
            }
        }
        if groups.is_empty() {
            bail!("{}: no entry belongs to a selected flavour", path.display());
        }
        for ((flavour, figure), errors) in &groups {
            let magnitudes: Vec<f64> = errors.iter().map(|error| error.abs()).collect();
            let middle = median(&magnitudes).expect("a group has entries");
            log.say(format!(
                "{flavour} {corner} {}: {} entries, median |error| {middle:.2} %",
                figure.name(),
                errors.len()
            ));
            for (bin, count) in histogram(errors) {
                log.say(format!("  {bin:>10} % | {:<50} {count}", "#".repeat((50 * count).div_ceil(errors.len()))));
            }
        }
    }
    log.say("kit-tables: printed only; signoff's reference check judges the median");
    Ok(true)
}

#[cfg(test)]
mod tests {
    use super::*;

    const HEADER: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps\n";

    #[test]
    fn reads_rows_and_errors_by_hand() {
        let text = format!(
            "{HEADER}AOI22xp5_ASAP7_75t_L,A1-Y@(A2&B1&!B2),combinational,cell_fall,0 0,6.6,6.0\n\
             INVx1_ASAP7_75t_R,A-Y,combinational,rise_transition,1 2,9.0,10.0\n"
        );
        let entries = read_reference(&text, "reference.tt.csv").unwrap();
        eprintln!("{entries:?}");
        assert_eq!(entries.len(), 2);
        assert_eq!(entries[0].figure, Figure::Delay);
        assert_eq!(entries[1].figure, Figure::Slew);
        // (6.6 - 6.0) / 6.0 = +10 %, (9 - 10) / 10 = -10 %
        assert!((entries[0].error_pct() - 10.0).abs() < 1e-9);
        assert!((entries[1].error_pct() + 10.0).abs() < 1e-9);
    }

    #[test]
    fn garbled_files_fail_with_their_line() {
        let cases = [
            ("", "empty"),
            ("cell,arc,table\n", "the columns are"),
            (&format!("{HEADER}INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,0 0,abc,1.0\n")[..], ":2: own_ps"),
            (&format!("{HEADER}INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,0 0,1.0,0\n")[..], ":2: the kit's value is 0"),
            (&format!("{HEADER}INVx1_ASAP7_75t_R,A-Y,combinational,rise_power,0 0,1.0,1.0\n")[..], "unknown table"),
            (&format!("{HEADER}INVx1_ASAP7_75t_R,A-Y,1.0,1.0\n")[..], ":2: 4 fields"),
            (HEADER, "no table entry"),
        ];
        for (text, words) in cases {
            let message = read_reference(text, "reference.tt.csv").unwrap_err().to_string();
            eprintln!("{message}");
            assert!(message.contains(words), "{message}");
        }
    }

    #[test]
    fn missing_file_fails_naming_signoff() {
        let config = crate::config::Config::load(None).unwrap();
        let folder = tempfile::tempdir().unwrap();
        let plan = |_: &str, _: &str| -> Result<crate::measure::plan::Plan> { bail!("not used") };
        let context = CheckContext {
            config: &config,
            flavours: vec!["R".to_string()],
            corners: vec!["tt".to_string()],
            cells: None,
            build: folder.path().to_path_buf(),
            workers: 1,
            root: folder.path().to_path_buf(),
            plan: &plan,
        };
        let message = format!("{:#}", kit_tables(&context, &mut Log::default()).unwrap_err());
        eprintln!("{message}");
        assert!(message.contains("reference.tt.csv") && message.contains("signoff run"), "{message}");
    }
}
