// Run configuration

use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};
use serde::Deserialize;

/// The embedded default run, the same text as ucslew.toml at the root.
pub const DEFAULT_CONFIG: &str = include_str!("../ucslew.toml");

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Config {
    pub kit: KitPaths,
    #[serde(rename = "corner")]
    pub corners: Vec<Corner>,
    #[serde(rename = "flavour")]
    pub flavours: Vec<Flavour>,
    #[serde(rename = "cell")]
    pub cells: Vec<CellEntry>,
    pub run: RunSelection,
    pub capacitance: CapacitanceSettings,
    #[serde(default)]
    pub programs: ProgramSettings,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct KitPaths {
    pub name: String,
    pub netlist: String,
    pub model_card: String,
    pub osdi: String,
    pub liberty: String,
    pub lef: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temperature: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Flavour {
    pub name: String,
    pub suffix: String,
    pub vt: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellEntry {
    pub name: String,
    pub inputs: Vec<String>,
    pub output: String,
    pub function: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RunSelection {
    pub corners: Vec<String>,
    pub flavours: Vec<String>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CapacitanceSettings {
    pub slew_ps: f64,
    pub load_ff: f64,
    pub lead_ps: f64,
    pub window_ps: f64,
    pub gap_ps: f64,
    pub settle_output_pct: f64,
    pub settle_current_pct: f64,
    pub point_budget: usize,
}

/// Settings for the external programs (ngspice -b, OpenSTA, Yosys).
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ProgramSettings {
    /// A run whose process and children use no CPU time for this long is ended, in s.
    pub hang_guard_s: f64,
}

impl Default for ProgramSettings {
    fn default() -> ProgramSettings {
        ProgramSettings { hang_guard_s: crate::guard::DEFAULT_PERIOD_S }
    }
}

impl Config {
    /// Reads a configuration file, or the embedded default when no path is given.
    pub fn load(path: Option<&Path>) -> Result<Config> {
        let (text, origin) = match path {
            Some(path) => (
                std::fs::read_to_string(path)
                    .with_context(|| format!("cannot read configuration {}", path.display()))?,
                path.display().to_string(),
            ),
            None => (DEFAULT_CONFIG.to_string(), "embedded ucslew.toml".to_string()),
        };
        let config: Config =
            toml::from_str(&text).with_context(|| format!("cannot parse {origin}"))?;
        config.validate().with_context(|| format!("in {origin}"))?;
        Ok(config)
    }

    fn validate(&self) -> Result<()> {
        // Check selections name known entries
        for name in &self.run.corners {
            self.corner(name)?;
        }
        for name in &self.run.flavours {
            self.flavour(name)?;
        }

        // Check each catalogue function names only its own pins
        for cell in &self.cells {
            let expression = crate::logic::Expression::parse(&cell.function)
                .with_context(|| format!("function of cell {}", cell.name))?;
            for variable in expression.variables() {
                if !cell.inputs.contains(&variable) {
                    bail!("function of cell {} names {variable}, which is not an input", cell.name);
                }
            }
        }

        // Check capacitance settings are physical
        let settings = &self.capacitance;
        for (name, value) in [
            ("slew_ps", settings.slew_ps),
            ("load_ff", settings.load_ff),
            ("window_ps", settings.window_ps),
            ("gap_ps", settings.gap_ps),
            ("settle_output_pct", settings.settle_output_pct),
            ("settle_current_pct", settings.settle_current_pct),
        ] {
            if !(value > 0.0 && value.is_finite()) {
                bail!("capacitance setting {name} must be positive, not {value}");
            }
        }
        if settings.point_budget == 0 {
            bail!("capacitance setting point_budget must be positive");
        }

        // Check the hang guard's period
        let period = self.programs.hang_guard_s;
        if !(period >= 1.0 && period.is_finite()) {
            bail!("programs setting hang_guard_s must be at least 1 s, not {period}");
        }
        Ok(())
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        named("corner", name, &self.corners, |corner| &corner.name)
    }

    pub fn flavour(&self, name: &str) -> Result<&Flavour> {
        named("flavour", name, &self.flavours, |flavour| &flavour.name)
    }

    pub fn cell(&self, name: &str) -> Result<&CellEntry> {
        named("cell", name, &self.cells, |cell| &cell.name)
    }
}

/// The entry of that name, or an error that lists the known names in order.
fn named<'a, T>(kind: &str, name: &str, entries: &'a [T], key: fn(&T) -> &String) -> Result<&'a T> {
    entries.iter().find(|entry| key(entry) == name).ok_or_else(|| {
        let known: Vec<&str> = entries.iter().map(|entry| key(entry).as_str()).collect();
        anyhow!("unknown {kind} {name} (known: {})", known.join(", "))
    })
}

/// Expands $PDK_ROOT, $FLOW_HOME and {key} fields in a kit path.
pub fn expand_path(pattern: &str, fields: &[(&str, &str)]) -> Result<String> {
    let mut text = pattern.to_string();
    for variable in ["PDK_ROOT", "FLOW_HOME"] {
        let token = format!("${variable}");
        if text.contains(&token) {
            let value = std::env::var(variable).map_err(|_| {
                anyhow!("environment variable {variable} is not set (needed for {pattern})")
            })?;
            text = text.replace(&token, &value);
        }
    }
    for (key, value) in fields {
        text = text.replace(&format!("{{{key}}}"), value);
    }
    if let Some(start) = text.find('{') {
        bail!("kit path {pattern} has an unknown field at {}", &text[start..]);
    }
    Ok(text)
}

/// Expands a kit path and requires the file to exist.
pub fn kit_file(pattern: &str, fields: &[(&str, &str)]) -> Result<PathBuf> {
    let path = PathBuf::from(expand_path(pattern, fields)?);
    if !path.is_file() {
        bail!("kit file {} is missing (from {pattern})", path.display());
    }
    Ok(path)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn embedded_default_reads() {
        let config = Config::load(None).unwrap();
        assert_eq!(config.cells.len(), 8);
        assert_eq!(config.run.flavours, ["R", "L", "SL"]);
        assert_eq!(config.corner("tt").unwrap().vdd, 0.70);
    }

    #[test]
    fn unknown_names_list_the_known_ones() {
        let config = Config::load(None).unwrap();
        let cells = "NAND3xp33, AOI22xp5, OAI21xp5, XNOR2xp5, MAJIxp5, BUFx8, INVx1, NAND2xp33";
        for (error, expected) in [
            (config.flavour("XL").err(), "unknown flavour XL (known: R, L, SL)"),
            (config.flavour("nokit").err(), "unknown flavour nokit (known: R, L, SL)"),
            (config.flavour("r").err(), "unknown flavour r (known: R, L, SL)"),
            (config.corner("nokit").err(), "unknown corner nokit (known: tt, ff, ss)"),
            (config.cell("nokit").err(), &format!("unknown cell nokit (known: {cells})")),
        ] {
            let error = error.expect("an unknown name must fail").to_string();
            eprintln!("{error}");
            assert_eq!(error, expected);
        }
        // Known names, first and last of each list
        assert_eq!(config.flavour("R").unwrap().name, "R");
        assert_eq!(config.flavour("SL").unwrap().name, "SL");
        assert_eq!(config.corner("ss").unwrap().name, "ss");
        assert_eq!(config.cell("NAND2xp33").unwrap().name, "NAND2xp33");
    }

    #[test]
    fn unknown_key_fails() {
        let text = DEFAULT_CONFIG.replace("[run]", "[run]\nspeed = 3");
        let error = toml::from_str::<Config>(&text).unwrap_err();
        assert!(error.to_string().contains("speed"), "{error}");
    }

    #[test]
    fn hang_guard_period_reads_and_is_held_to_one_second() {
        assert_eq!(Config::load(None).unwrap().programs.hang_guard_s, 300.0);
        let text = DEFAULT_CONFIG.replace("hang_guard_s = 300", "hang_guard_s = 2");
        let config: Config = toml::from_str(&text).unwrap();
        config.validate().unwrap();
        assert_eq!(config.programs.hang_guard_s, 2.0);

        // Absent section, too short, not a number
        let start = DEFAULT_CONFIG.find("[programs]").unwrap();
        let without: Config = toml::from_str(&DEFAULT_CONFIG[..start]).unwrap();
        assert_eq!(without.programs.hang_guard_s, crate::guard::DEFAULT_PERIOD_S);
        let text = DEFAULT_CONFIG.replace("hang_guard_s = 300", "hang_guard_s = 0.5");
        let error = toml::from_str::<Config>(&text).unwrap().validate().unwrap_err();
        assert!(error.to_string().contains("at least 1 s, not 0.5"), "{error}");
        let text = DEFAULT_CONFIG.replace("hang_guard_s = 300", "hang_guard_s = \"long\"");
        assert!(toml::from_str::<Config>(&text).is_err());
    }

    #[test]
    fn function_with_foreign_pin_fails() {
        let mut config = Config::load(None).unwrap();
        config.cells[0].function = "!(A * D)".to_string();
        let error = config.validate().unwrap_err();
        assert!(format!("{error:#}").contains("names D"), "{error:#}");
    }

    #[test]
    fn missing_kit_file_is_named() {
        let error = kit_file("/nonexistent/nokit/{flavour}.sp", &[("flavour", "R")]).unwrap_err();
        assert!(error.to_string().contains("/nonexistent/nokit/R.sp"), "{error}");
    }

    #[test]
    fn unknown_field_fails() {
        let error = expand_path("/x/{corner}.pm", &[("process", "TT")]).unwrap_err();
        assert!(error.to_string().contains("{corner}"), "{error}");
    }
}
