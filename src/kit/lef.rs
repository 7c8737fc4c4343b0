// Kit LEF cell sizes

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};

/// The macros of one LEF file and their sizes in um.
#[derive(Debug, Clone)]
pub struct Lef {
    pub source: PathBuf,
    pub macros: BTreeMap<String, Macro>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Macro {
    /// Width and height in um, if the macro gives a SIZE.
    pub size: Option<(f64, f64)>,
    pub line: usize,
}

impl Lef {
    pub fn read(path: &Path) -> Result<Lef> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read LEF file {}", path.display()))?;
        Lef::parse(&text, path)
    }

    pub fn parse(text: &str, source: &Path) -> Result<Lef> {
        let origin = source.display();
        let mut macros = BTreeMap::new();
        let mut open: Option<(String, Macro)> = None;
        for (index, raw) in text.lines().enumerate() {
            let line = index + 1;
            let content = raw.split('#').next().unwrap_or("");
            let words: Vec<&str> = content.split_whitespace().collect();
            match (words.as_slice(), &mut open) {
                (["MACRO", name], None) => {
                    open = Some((name.to_string(), Macro { size: None, line }));
                }
                (["MACRO", ..], Some((name, _))) => {
                    bail!("{origin}:{line}: MACRO inside MACRO {name}, which has no END");
                }
                (["SIZE", ..], Some((name, current))) => {
                    let ["SIZE", width, "BY", height, ";"] = words.as_slice() else {
                        bail!(
                            "{origin}:{line}: expected SIZE w BY h ; in MACRO {name}, found \"{}\"",
                            content.trim()
                        );
                    };
                    if current.size.is_some() {
                        bail!("{origin}:{line}: MACRO {name} gives SIZE twice");
                    }
                    current.size = Some((
                        length(width, &origin, line)?,
                        length(height, &origin, line)?,
                    ));
                }
                (["END", end], Some((name, _))) if end == name => {
                    let (name, current) = open.take().expect("macro is open");
                    if let Some(earlier) = macros.get(&name) {
                        let earlier: &Macro = earlier;
                        bail!(
                            "{origin}:{}: MACRO {name} is defined twice (lines {} and {})",
                            current.line,
                            earlier.line,
                            current.line
                        );
                    }
                    macros.insert(name, current);
                }
                _ => {}
            }
        }
        if let Some((name, current)) = open {
            bail!("{origin}:{}: MACRO {name} has no END {name}", current.line);
        }
        Ok(Lef {
            source: source.to_path_buf(),
            macros,
        })
    }

    /// Width and height of a cell in um.
    pub fn size(&self, cell: &str) -> Result<(f64, f64)> {
        let origin = self.source.display();
        let found = self
            .macros
            .get(cell)
            .ok_or_else(|| anyhow!("{origin}: no MACRO {cell}"))?;
        found
            .size
            .ok_or_else(|| anyhow!("{origin}:{}: MACRO {cell} has no SIZE", found.line))
    }

    /// Cell area in um2, width times height.
    pub fn area(&self, cell: &str) -> Result<f64> {
        let (width, height) = self.size(cell)?;
        Ok(width * height)
    }
}

fn length(text: &str, origin: &impl std::fmt::Display, line: usize) -> Result<f64> {
    match text.parse::<f64>() {
        Ok(value) if value.is_finite() && value > 0.0 => Ok(value),
        _ => bail!("{origin}:{line}: SIZE \"{text}\" is not a positive number"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SAMPLE: &str = "# sample
SITE core
  SIZE 0.054 BY 0.27 ;
END core
MACRO INV
  CLASS CORE ;
  SIZE 0.162 BY 0.27 ; # one track
  PIN A
    DIRECTION INPUT ;
  END A
END INV
MACRO FILL
  CLASS CORE ;
END FILL
END LIBRARY
";

    fn parse(text: &str) -> Result<Lef> {
        Lef::parse(text, Path::new("s.lef"))
    }

    #[test]
    fn sample_sizes_read() {
        let lef = parse(SAMPLE).unwrap();
        assert_eq!(lef.size("INV").unwrap(), (0.162, 0.27));
        assert_eq!(lef.macros.len(), 2);
        assert!(!lef.macros.contains_key("core"));
    }

    #[test]
    fn missing_macro_and_size_are_named() {
        let lef = parse(SAMPLE).unwrap();
        let error = lef.area("NAND").unwrap_err().to_string();
        assert_eq!(error, "s.lef: no MACRO NAND");
        let error = lef.area("FILL").unwrap_err().to_string();
        assert_eq!(error, "s.lef:12: MACRO FILL has no SIZE");
    }

    #[test]
    fn garbled_input_fails() {
        let error = parse(&SAMPLE.replace("0.162 BY", "0.1x2 BY"))
            .unwrap_err()
            .to_string();
        assert!(
            error.starts_with("s.lef:7:") && error.contains("0.1x2"),
            "{error}"
        );
        let error = parse(&SAMPLE.replace("0.27 ; # one", "0.27 # one"))
            .unwrap_err()
            .to_string();
        assert!(
            error.starts_with("s.lef:7:") && error.contains("SIZE w BY h"),
            "{error}"
        );
        let error = parse(&SAMPLE.replace("END INV\n", ""))
            .unwrap_err()
            .to_string();
        assert!(
            error.starts_with("s.lef:11:") && error.contains("MACRO inside MACRO INV"),
            "{error}"
        );
        let error = parse(&SAMPLE.replace("END FILL\n", ""))
            .unwrap_err()
            .to_string();
        assert!(
            error.starts_with("s.lef:12:") && error.contains("no END FILL"),
            "{error}"
        );
        let error = parse(&format!("{SAMPLE}MACRO INV\nEND INV\n"))
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("MACRO INV is defined twice (lines 5 and 16)"),
            "{error}"
        );
    }

    #[test]
    fn missing_file_is_named() {
        let error = Lef::read(Path::new("/nonexistent/nokit.lef"))
            .unwrap_err()
            .to_string();
        assert!(error.contains("/nonexistent/nokit.lef"), "{error}");
    }

    #[test]
    fn kit_nand3_area() {
        let config = crate::config::Config::load(None).unwrap();
        let path = crate::config::kit_file(&config.kit.lef, &[("flavour", "R")]).unwrap();
        let lef = Lef::read(&path).unwrap();
        let area = lef.area("NAND3xp33_ASAP7_75t_R").unwrap();
        assert!((area - 0.0729).abs() < 1e-12, "{area}");
        let error = lef
            .area("NAND3xp33_ASAP7_75t_nokit")
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("asap7sc7p5t_28_R_1x_220121a.lef")
                && error.contains("NAND3xp33_ASAP7_75t_nokit"),
            "{error}"
        );
    }
}
