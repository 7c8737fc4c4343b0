// Liberty library header

use std::path::Path;

use anyhow::{Result, anyhow, bail};

use crate::liberty::library::{Library, parse_number};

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

/// A complete sample header, for tests.
#[cfg(test)]
pub(crate) const HEADER: &str = r#"library (sample) {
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

#[cfg(test)]
mod tests {
    use std::path::PathBuf;

    use super::*;
    use crate::liberty::parser;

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
}
