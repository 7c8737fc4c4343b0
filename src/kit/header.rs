// Kit Liberty header and cells

use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};

use crate::liberty::library::{Cell, Library, parse_number};

/// The library-level attributes that ucslew copies from the kit.
#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    /// The Liberty file the header was read from.
    pub source: String,
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    /// Scale and unit, as in `capacitive_load_unit (1, ff)`.
    pub capacitive_load_unit: (f64, String),
    pub leakage_power_unit: String,
    pub pulling_resistance_unit: String,
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub nom_process: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    /// The group named by `default_operating_conditions`.
    pub operating_conditions: OperatingConditions,
}

#[derive(Debug, Clone, PartialEq)]
pub struct OperatingConditions {
    pub name: String,
    pub process: f64,
    pub temperature: f64,
    pub voltage: f64,
}

impl Header {
    /// Reads the header of one kit Liberty file.
    pub fn read(path: &Path) -> Result<Header> {
        Header::from_library(&Library::read(path)?)
    }

    /// Takes the header from a library read earlier.
    pub fn from_library(library: &Library) -> Result<Header> {
        let tree = &library.tree;
        let origin = library.origin.as_str();
        let missing = |name: &str| anyhow!("{origin}: the library header has no {name}");
        let text = |name: &str| -> Result<String> {
            Ok(tree
                .simple(name, origin)?
                .ok_or_else(|| missing(name))?
                .0
                .to_string())
        };
        let number = |name: &str| -> Result<f64> {
            let (value, line) = tree.simple(name, origin)?.ok_or_else(|| missing(name))?;
            parse_number(value, origin, line, name)
        };

        // Read the capacitive load unit
        let (values, line) = tree
            .complex("capacitive_load_unit", origin)?
            .ok_or_else(|| missing("capacitive_load_unit"))?;
        let [scale, unit] = values else {
            bail!("{origin}:{line}: capacitive_load_unit must hold a number and a unit");
        };
        let capacitive_load_unit = (
            parse_number(scale, origin, line, "capacitive_load_unit")?,
            unit.trim().to_string(),
        );

        // Find the default operating conditions group
        let default_name = text("default_operating_conditions")?;
        let group = tree
            .groups_of("operating_conditions")
            .find(|group| group.arguments.len() == 1 && group.arguments[0] == default_name)
            .ok_or_else(|| {
                anyhow!("{origin}: the library header has no operating_conditions ({default_name})")
            })?;
        let condition = |name: &str| -> Result<f64> {
            let (value, line) = group.simple(name, origin)?.ok_or_else(|| {
                anyhow!(
                    "{origin}:{}: operating_conditions ({default_name}) has no {name}",
                    group.line
                )
            })?;
            parse_number(value, origin, line, name)
        };
        let operating_conditions = OperatingConditions {
            name: default_name.clone(),
            process: condition("process")?,
            temperature: condition("temperature")?,
            voltage: condition("voltage")?,
        };

        let header = Header {
            source: origin.to_string(),
            time_unit: text("time_unit")?,
            voltage_unit: text("voltage_unit")?,
            current_unit: text("current_unit")?,
            capacitive_load_unit,
            leakage_power_unit: text("leakage_power_unit")?,
            pulling_resistance_unit: text("pulling_resistance_unit")?,
            input_threshold_pct_rise: number("input_threshold_pct_rise")?,
            input_threshold_pct_fall: number("input_threshold_pct_fall")?,
            output_threshold_pct_rise: number("output_threshold_pct_rise")?,
            output_threshold_pct_fall: number("output_threshold_pct_fall")?,
            slew_lower_threshold_pct_rise: number("slew_lower_threshold_pct_rise")?,
            slew_lower_threshold_pct_fall: number("slew_lower_threshold_pct_fall")?,
            slew_upper_threshold_pct_rise: number("slew_upper_threshold_pct_rise")?,
            slew_upper_threshold_pct_fall: number("slew_upper_threshold_pct_fall")?,
            slew_derate_from_library: number("slew_derate_from_library")?,
            nom_process: number("nom_process")?,
            nom_voltage: number("nom_voltage")?,
            nom_temperature: number("nom_temperature")?,
            operating_conditions,
        };
        header.capacitance_farads()?;
        header.voltage_volts()?;
        Ok(header)
    }

    /// Every compared attribute with its value, in Liberty's names.
    pub fn entries(&self) -> Vec<(&'static str, String)> {
        let conditions = &self.operating_conditions;
        vec![
            ("time_unit", self.time_unit.clone()),
            ("voltage_unit", self.voltage_unit.clone()),
            ("current_unit", self.current_unit.clone()),
            (
                "capacitive_load_unit",
                format!(
                    "{}, {}",
                    self.capacitive_load_unit.0, self.capacitive_load_unit.1
                ),
            ),
            ("leakage_power_unit", self.leakage_power_unit.clone()),
            (
                "pulling_resistance_unit",
                self.pulling_resistance_unit.clone(),
            ),
            (
                "input_threshold_pct_rise",
                self.input_threshold_pct_rise.to_string(),
            ),
            (
                "input_threshold_pct_fall",
                self.input_threshold_pct_fall.to_string(),
            ),
            (
                "output_threshold_pct_rise",
                self.output_threshold_pct_rise.to_string(),
            ),
            (
                "output_threshold_pct_fall",
                self.output_threshold_pct_fall.to_string(),
            ),
            (
                "slew_lower_threshold_pct_rise",
                self.slew_lower_threshold_pct_rise.to_string(),
            ),
            (
                "slew_lower_threshold_pct_fall",
                self.slew_lower_threshold_pct_fall.to_string(),
            ),
            (
                "slew_upper_threshold_pct_rise",
                self.slew_upper_threshold_pct_rise.to_string(),
            ),
            (
                "slew_upper_threshold_pct_fall",
                self.slew_upper_threshold_pct_fall.to_string(),
            ),
            (
                "slew_derate_from_library",
                self.slew_derate_from_library.to_string(),
            ),
            ("nom_process", self.nom_process.to_string()),
            ("nom_voltage", self.nom_voltage.to_string()),
            ("nom_temperature", self.nom_temperature.to_string()),
            ("default_operating_conditions", conditions.name.clone()),
            (
                "operating_conditions process",
                conditions.process.to_string(),
            ),
            (
                "operating_conditions temperature",
                conditions.temperature.to_string(),
            ),
            (
                "operating_conditions voltage",
                conditions.voltage.to_string(),
            ),
        ]
    }

    /// Fails on the first attribute where two headers differ, naming both files.
    pub fn agree(&self, other: &Header) -> Result<()> {
        for ((name, mine), (_, theirs)) in self.entries().into_iter().zip(other.entries()) {
            if mine != theirs {
                bail!(
                    "kit Liberty headers disagree on {name}: {} has {mine}, {} has {theirs}",
                    self.source,
                    other.source
                );
            }
        }
        Ok(())
    }

    /// Farads per library capacitance unit.
    pub fn capacitance_farads(&self) -> Result<f64> {
        let (scale, unit) = &self.capacitive_load_unit;
        let base = match unit.to_ascii_lowercase().as_str() {
            "ff" => 1e-15,
            "pf" => 1e-12,
            _ => bail!(
                "{}: capacitive_load_unit {unit} is neither ff nor pf",
                self.source
            ),
        };
        if !scale.is_finite() || *scale <= 0.0 {
            bail!(
                "{}: capacitive_load_unit scale {scale} is not positive",
                self.source
            );
        }
        Ok(scale * base)
    }

    /// Volts per library voltage unit.
    pub fn voltage_volts(&self) -> Result<f64> {
        let text = self.voltage_unit.trim();
        let (digits, base) = if let Some(digits) = text.strip_suffix("mV") {
            (digits, 1e-3)
        } else if let Some(digits) = text.strip_suffix('V') {
            (digits, 1.0)
        } else {
            bail!("{}: voltage_unit {text} is neither V nor mV", self.source);
        };
        match digits.parse::<f64>() {
            Ok(scale) if scale > 0.0 => Ok(scale * base),
            _ => bail!("{}: voltage_unit {text} has no positive scale", self.source),
        }
    }
}

/// The kit Liberty of one flavour and corner: header and the wanted cells.
#[derive(Debug, Clone)]
pub struct KitLibrary {
    pub header: Header,
    /// Every file the pattern matched; each was read in full.
    pub files: Vec<PathBuf>,
    pub cells: Vec<KitCell>,
}

#[derive(Debug, Clone)]
pub struct KitCell {
    pub cell: Cell,
    pub source: PathBuf,
}

impl KitLibrary {
    /// Reads every file that the [kit] liberty pattern matches for one vt
    /// and process, and keeps the wanted cells (full kit names).
    pub fn load(pattern: &str, vt: &str, process: &str, wanted: &[String]) -> Result<KitLibrary> {
        let expanded = crate::config::expand_path(pattern, &[("vt", vt), ("process", process)])?;
        let files = expand_wildcards(&expanded)
            .with_context(|| format!("kit Liberty pattern {pattern}"))?;

        let mut headers: Vec<Header> = Vec::new();
        let mut cells: Vec<KitCell> = Vec::new();
        for file in &files {
            let library = Library::read(file)?;
            headers.push(Header::from_library(&library)?);

            // Keep wanted cells, refusing one found twice
            for cell in library.cells {
                if !wanted.contains(&cell.name) {
                    continue;
                }
                if let Some(earlier) = cells.iter().find(|kept| kept.cell.name == cell.name) {
                    // Say so when one name is a link to the other
                    let same = std::fs::canonicalize(&earlier.source).ok()
                        == std::fs::canonicalize(file).ok();
                    bail!(
                        "kit cell {} is in two files matched by {expanded}: {} and {}{}",
                        cell.name,
                        earlier.source.display(),
                        file.display(),
                        if same {
                            " (both names lead to the same file)"
                        } else {
                            ""
                        }
                    );
                }
                cells.push(KitCell {
                    cell,
                    source: file.clone(),
                });
            }
        }

        // Hold each header to the first
        let mut headers = headers.into_iter();
        let header = headers
            .next()
            .ok_or_else(|| anyhow!("no file matches {expanded}"))?;
        for other in headers {
            header.agree(&other)?;
        }

        // Require every wanted cell
        for name in wanted {
            if !cells.iter().any(|kept| &kept.cell.name == name) {
                bail!(
                    "kit cell {name} is in none of the {} files matched by {expanded}",
                    files.len()
                );
            }
        }
        Ok(KitLibrary {
            header,
            files,
            cells,
        })
    }

    pub fn cell(&self, name: &str) -> Result<&Cell> {
        self.cells
            .iter()
            .find(|kept| kept.cell.name == name)
            .map(|kept| &kept.cell)
            .ok_or_else(|| anyhow!("kit cell {name} was not loaded"))
    }
}

/// Lists the files that a path with `*` wildcards matches, sorted.
pub fn expand_wildcards(pattern: &str) -> Result<Vec<PathBuf>> {
    let mut paths = vec![if pattern.starts_with('/') {
        PathBuf::from("/")
    } else {
        PathBuf::new()
    }];
    for part in pattern.split('/').filter(|part| !part.is_empty()) {
        if !part.contains('*') {
            paths = paths.into_iter().map(|path| path.join(part)).collect();
            continue;
        }
        // List each folder reached so far
        let mut next = Vec::new();
        for path in &paths {
            let folder = if path.as_os_str().is_empty() {
                Path::new(".")
            } else {
                path.as_path()
            };
            if !folder.is_dir() {
                continue;
            }
            let entries = std::fs::read_dir(folder)
                .with_context(|| format!("cannot list {}", folder.display()))?;
            for entry in entries {
                let entry = entry.with_context(|| format!("cannot list {}", folder.display()))?;
                if let Some(name) = entry.file_name().to_str()
                    && wildcard_match(part, name)
                {
                    next.push(path.join(name));
                }
            }
        }
        paths = next;
    }
    let mut files: Vec<PathBuf> = paths.into_iter().filter(|path| path.is_file()).collect();
    files.sort();
    if files.is_empty() {
        bail!("no file matches {pattern}");
    }
    Ok(files)
}

/// Matches a name against a pattern in which `*` stands for any text.
pub fn wildcard_match(pattern: &str, name: &str) -> bool {
    let pieces: Vec<&str> = pattern.split('*').collect();
    let (first, rest) = pieces.split_first().expect("split yields a piece");
    let Some(mut remaining) = name.strip_prefix(first) else {
        return false;
    };
    let Some((last, middle)) = rest.split_last() else {
        return remaining.is_empty();
    };
    for piece in middle {
        match remaining.find(piece) {
            Some(at) => remaining = &remaining[at + piece.len()..],
            None => return false,
        }
    }
    remaining.len() >= last.len() && remaining.ends_with(last)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parser;

    const HEADER: &str = r#"library (sample) {
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
}
"#;

    fn header_of(text: &str, origin: &str) -> Result<Header> {
        Header::from_library(&Library::from_tree(parser::parse(text, origin)?, origin)?)
    }

    fn kit_file(name: &str) -> PathBuf {
        crate::config::kit_file(&format!("$FLOW_HOME/platforms/asap7/lib/NLDM/{name}"), &[])
            .unwrap()
    }

    #[test]
    fn kit_tt_rvt_header_reads() {
        let header =
            Header::read(&kit_file("asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz")).unwrap();
        assert_eq!(header.slew_lower_threshold_pct_rise, 10.0);
        assert_eq!(header.slew_lower_threshold_pct_fall, 10.0);
        assert_eq!(header.slew_upper_threshold_pct_rise, 90.0);
        assert_eq!(header.slew_upper_threshold_pct_fall, 90.0);
        assert_eq!(header.input_threshold_pct_rise, 50.0);
        assert_eq!(header.input_threshold_pct_fall, 50.0);
        assert_eq!(header.output_threshold_pct_rise, 50.0);
        assert_eq!(header.output_threshold_pct_fall, 50.0);
        assert_eq!(header.time_unit, "1ps");
        assert_eq!(header.capacitive_load_unit, (1.0, "ff".to_string()));
        assert_eq!(header.capacitance_farads().unwrap(), 1e-15);
        assert_eq!(header.operating_conditions.temperature, 25.0);
    }

    #[test]
    fn sample_header_reads() {
        let header = header_of(HEADER, "h.lib").unwrap();
        assert_eq!(header.nom_voltage, 0.7);
        assert_eq!(header.operating_conditions.name, "PVT_0P7V_25C");
        assert_eq!(header.voltage_volts().unwrap(), 1.0);
    }

    #[test]
    fn every_missing_attribute_is_named() {
        let names = [
            "capacitive_load_unit",
            "current_unit",
            "leakage_power_unit",
            "pulling_resistance_unit",
            "time_unit",
            "voltage_unit",
            "input_threshold_pct_fall",
            "input_threshold_pct_rise",
            "nom_process",
            "nom_temperature",
            "nom_voltage",
            "output_threshold_pct_fall",
            "output_threshold_pct_rise",
            "slew_derate_from_library",
            "slew_lower_threshold_pct_fall",
            "slew_lower_threshold_pct_rise",
            "slew_upper_threshold_pct_fall",
            "slew_upper_threshold_pct_rise",
            "default_operating_conditions",
        ];
        for name in names {
            let text: String = HEADER
                .lines()
                .filter(|line| !line.trim_start().starts_with(&format!("{name} ")))
                .map(|line| format!("{line}\n"))
                .collect();
            assert_ne!(text, HEADER, "{name} not removed");
            let error = format!("{:#}", header_of(&text, "h.lib").unwrap_err());
            assert!(
                error.contains("h.lib") && error.contains(name),
                "{name}: {error}"
            );
        }
        let text = HEADER.replace("    voltage : 0.7;\n", "");
        let error = format!("{:#}", header_of(&text, "h.lib").unwrap_err());
        assert!(
            error.contains("operating_conditions (PVT_0P7V_25C) has no voltage"),
            "{error}"
        );
    }

    #[test]
    fn unknown_units_fail() {
        let text = HEADER.replace("(1,ff)", "(1,nf)");
        let error = format!("{:#}", header_of(&text, "h.lib").unwrap_err());
        assert!(error.contains("capacitive_load_unit nf"), "{error}");
        let text = HEADER.replace("\"1V\"", "\"1kV\"");
        assert!(header_of(&text, "h.lib").is_err());
    }

    #[test]
    fn disagreeing_headers_fail_in_both_orders() {
        let first = header_of(HEADER, "first.lib").unwrap();
        let second = header_of(
            &HEADER.replace(
                "_upper_threshold_pct_fall : 90",
                "_upper_threshold_pct_fall : 80",
            ),
            "second.lib",
        )
        .unwrap();
        for (a, b) in [(&first, &second), (&second, &first)] {
            let error = a.agree(b).unwrap_err().to_string();
            assert!(error.contains("slew_upper_threshold_pct_fall"), "{error}");
            assert!(
                error.contains("first.lib") && error.contains("second.lib"),
                "{error}"
            );
        }
        let renamed = header_of(&HEADER.replace("PVT_0P7V_25C", "PVT_A"), "third.lib").unwrap();
        let error = first.agree(&renamed).unwrap_err().to_string();
        assert!(error.contains("default_operating_conditions"), "{error}");
        first
            .agree(&header_of(HEADER, "copy.lib").unwrap())
            .unwrap();
    }

    #[test]
    fn wildcards_match() {
        assert!(wildcard_match(
            "a_*_RVT_TT_*.lib*",
            "a_SIMPLE_RVT_TT_nldm_1.lib.gz"
        ));
        assert!(!wildcard_match(
            "a_*_LVT_TT_*.lib*",
            "a_SIMPLE_SLVT_TT_nldm_1.lib.gz"
        ));
        assert!(wildcard_match("*", "x"));
        assert!(!wildcard_match("a*b", "ab_"));
        assert!(!wildcard_match("ab*ba", "aba"));
        assert!(wildcard_match("ab*ba", "abba"));
    }

    #[test]
    fn pattern_matching_nothing_fails() {
        let error = format!(
            "{:#}",
            KitLibrary::load("/nonexistent/nokit_*_{vt}_{process}.lib", "RVT", "TT", &[])
                .unwrap_err()
        );
        assert!(
            error.contains("no file matches /nonexistent/nokit_*_RVT_TT.lib"),
            "{error}"
        );
    }

    fn write_family(folder: &Path, name: &str, cells: &[&str], header: &str) {
        let body: String = cells
            .iter()
            .map(|cell| format!("  cell ({cell}) {{\n    area : 1;\n  }}\n"))
            .collect();
        let text = header.replacen(
            "library (sample) {\n",
            &format!("library ({name}) {{\n{body}"),
            1,
        );
        std::fs::write(folder.join(format!("{name}.lib")), text).unwrap();
    }

    #[test]
    fn loader_keeps_wanted_cells_and_refuses_doubles() {
        let folder = tempfile::tempdir().unwrap();
        let pattern = format!("{}/nokit_*_{{vt}}_{{process}}.lib", folder.path().display());
        write_family(folder.path(), "nokit_A_RVT_TT", &["INV", "NAND"], HEADER);
        write_family(folder.path(), "nokit_B_RVT_TT", &["DFF"], HEADER);
        let wanted = vec!["NAND".to_string()];
        let kit = KitLibrary::load(&pattern, "RVT", "TT", &wanted).unwrap();
        assert_eq!(kit.files.len(), 2);
        assert_eq!(kit.cells.len(), 1);
        assert!(kit.cells[0].source.ends_with("nokit_A_RVT_TT.lib"));
        assert_eq!(kit.cell("NAND").unwrap().area, Some(1.0));

        // Refuse a wanted cell that no file holds
        let error = KitLibrary::load(&pattern, "RVT", "TT", &["NOR".to_string()]).unwrap_err();
        assert!(
            error
                .to_string()
                .contains("kit cell NOR is in none of the 2 files"),
            "{error}"
        );

        // Refuse a wanted cell found in two files
        write_family(folder.path(), "nokit_C_RVT_TT", &["NAND"], HEADER);
        let error = KitLibrary::load(&pattern, "RVT", "TT", &wanted)
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("nokit_A_RVT_TT.lib and") && error.contains("nokit_C_RVT_TT.lib"),
            "{error}"
        );
    }

    #[test]
    fn loader_reads_unwanted_files_and_their_headers() {
        let folder = tempfile::tempdir().unwrap();
        let pattern = format!("{}/nokit_*_{{vt}}_{{process}}.lib", folder.path().display());
        write_family(folder.path(), "nokit_A_RVT_TT", &["NAND"], HEADER);
        write_family(
            folder.path(),
            "nokit_B_RVT_TT",
            &["DFF"],
            &HEADER.replace("nom_temperature : 25", "nom_temperature : 26"),
        );
        let error = KitLibrary::load(&pattern, "RVT", "TT", &["NAND".to_string()]).unwrap_err();
        assert!(error.to_string().contains("nom_temperature"), "{error}");

        // Stop on a garbled file that holds no wanted cell
        std::fs::write(folder.path().join("nokit_B_RVT_TT.lib"), "library (b) {\n").unwrap();
        let error = format!(
            "{:#}",
            KitLibrary::load(&pattern, "RVT", "TT", &["NAND".to_string()]).unwrap_err()
        );
        assert!(error.contains("nokit_B_RVT_TT.lib:1:"), "{error}");
    }

    #[test]
    fn kit_tt_rvt_catalogue_loads() {
        let config = crate::config::Config::load(None).unwrap();
        let flavour = config.flavour("R").unwrap();
        let wanted: Vec<String> = config
            .cells
            .iter()
            .map(|cell| crate::kit::cell_name(&cell.name, flavour))
            .collect();
        eprintln!("reading every kit Liberty file for RVT TT");
        let kit = KitLibrary::load(&config.kit.liberty, "RVT", "TT", &wanted).unwrap();
        eprintln!("read {} files", kit.files.len());
        assert_eq!(kit.header.time_unit, "1ps");
        assert_eq!(kit.cells.len(), config.cells.len());
        for entry in &config.cells {
            let cell = kit
                .cell(&crate::kit::cell_name(&entry.name, flavour))
                .unwrap();
            let inputs: Vec<&str> = cell
                .pins_of(crate::liberty::Direction::Input)
                .map(|pin| pin.name.as_str())
                .collect();
            assert_eq!(inputs, entry.inputs, "{}", cell.name);
            let output = cell.pin(&entry.output).unwrap();
            let function =
                crate::logic::Expression::parse(output.function.as_deref().unwrap()).unwrap();
            let catalogue = crate::logic::Expression::parse(&entry.function).unwrap();
            assert!(
                function.equivalent(&catalogue, &entry.inputs).unwrap(),
                "{}",
                cell.name
            );
        }
    }

    #[test]
    fn kit_ff_rvt_doubles_are_refused() {
        let config = crate::config::Config::load(None).unwrap();
        let wanted = vec!["NAND3xp33_ASAP7_75t_R".to_string()];
        let error = KitLibrary::load(&config.kit.liberty, "RVT", "FF", &wanted)
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz"),
            "{error}"
        );
        assert!(
            error.contains("asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407.lib.gz"),
            "{error}"
        );
    }
}
