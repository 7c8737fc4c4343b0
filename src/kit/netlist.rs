// Cell netlist preparation

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

/// One cell's subcircuit, ready for ngspice with the OSDI BSIM-CMG model.
#[derive(Debug, Clone)]
pub struct PreparedCell {
    pub name: String,
    pub ports: Vec<String>,
    pub path: PathBuf,
    /// Transistors in the cell body.
    pub transistors: usize,
}

/// Subcircuits of a kit netlist by name, each with its source lines.
struct Subcircuits {
    bodies: BTreeMap<String, Vec<String>>,
}

fn split_subcircuits(text: &str, source: &Path) -> Result<Subcircuits> {
    let mut bodies = BTreeMap::new();
    let mut current: Option<(String, Vec<String>, usize)> = None;
    for (index, line) in text.lines().enumerate() {
        let lower = line.trim_start().to_ascii_lowercase();
        if lower.starts_with(".subckt") {
            if let Some((name, _, start)) = &current {
                bail!(
                    "{}:{}: .subckt inside {name}, opened at line {start}",
                    source.display(),
                    index + 1
                );
            }
            let name = match line.split_whitespace().nth(1) {
                Some(name) => name.to_string(),
                None => bail!("{}:{}: .subckt without a name", source.display(), index + 1),
            };
            current = Some((name, vec![line.to_string()], index + 1));
        } else if let Some((_, lines, _)) = current.as_mut() {
            lines.push(line.to_string());
            if lower.starts_with(".ends") {
                let (name, lines, _) = current.take().unwrap();
                bodies.insert(name, lines);
            }
        }
    }
    if let Some((name, _, start)) = current {
        bail!("{}: subcircuit {name} opened at line {start} has no .ends", source.display());
    }
    Ok(Subcircuits { bodies })
}

/// Rewrites a transistor line for OSDI: ngspice takes OSDI devices on N lines, and
/// BSIM-CMG sizes by NFIN, so W= is dropped.
fn rewrite_device(line: &str) -> String {
    let mut words: Vec<&str> = line.split_whitespace().collect();
    words.retain(|word| !word.to_ascii_uppercase().starts_with("W="));
    format!("N{}", words.join(" "))
}

/// Ports of a `.subckt` line, continuation lines included.
fn ports_of(lines: &[String]) -> Vec<String> {
    let mut words: Vec<String> =
        lines[0].split_whitespace().skip(2).map(str::to_string).collect();
    for line in &lines[1..] {
        match line.strip_prefix('+') {
            Some(rest) => words.extend(rest.split_whitespace().map(str::to_string)),
            None => break,
        }
    }
    words
}

/// Extracts the named cells from one flavour's kit netlist into `folder`, one file each.
///
/// Each file holds the cell's `PM_` RC subcircuits and the cell itself, and starts
/// with a comment naming the source and its SHA-256.
pub fn prepare_cells(source: &Path, cells: &[String], folder: &Path) -> Result<Vec<PreparedCell>> {
    let bytes =
        fs::read(source).with_context(|| format!("cannot read kit netlist {}", source.display()))?;
    let digest = crate::digest::sha256_hex(&bytes);
    let text = String::from_utf8_lossy(&bytes);
    let subcircuits = split_subcircuits(&text, source)?;
    fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;

    let mut prepared = Vec::new();
    for cell in cells {
        let body = match subcircuits.bodies.get(cell) {
            Some(body) => body,
            None => bail!("cell {cell} is not in kit netlist {}", source.display()),
        };

        // Gather the cell's RC networks
        let prefix = format!("PM_{cell}%");
        let mut lines = vec![
            format!("* {cell} prepared by ucslew for ngspice with OSDI BSIM-CMG"),
            format!("* source {} sha256 {digest}", source.display()),
        ];
        let networks: Vec<&String> =
            subcircuits.bodies.keys().filter(|name| name.starts_with(&prefix)).collect();
        if networks.is_empty() {
            bail!("cell {cell} has no {prefix}* subcircuits in {}", source.display());
        }
        for name in networks {
            lines.extend(subcircuits.bodies[name].iter().cloned());
        }

        // Rename transistors and drop widths
        let mut devices = 0;
        for line in body {
            if line.starts_with('M') || line.starts_with('m') {
                lines.push(rewrite_device(line));
                devices += 1;
            } else {
                lines.push(line.clone());
            }
        }
        if devices == 0 {
            bail!("cell {cell} has no transistors in {}", source.display());
        }

        // Write only on change
        let path = folder.join(format!("{cell}.sp"));
        let content = lines.join("\n") + "\n";
        if fs::read_to_string(&path).ok().as_deref() != Some(content.as_str()) {
            crate::files::write_atomically(&path, content.as_bytes())?;
        }
        prepared.push(PreparedCell { name: cell.clone(), ports: ports_of(body), path, transistors: devices });
    }
    Ok(prepared)
}

#[cfg(test)]
mod tests {
    use super::*;

    const SAMPLE: &str = "\
* sample kit netlist
.subckt PM_INVx1_nokit%A vss 2 1
r1 2 1 10.5 $w=1e-08
c1 1 vss 0.01f
.ends
.subckt INVx1_nokit VSS VDD A
+ Y
M0 Y N_A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 Y N_A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.189
x_PM_INVx1_nokit%A vss A N_A PM_INVx1_nokit%A
.ends
.subckt OTHER_nokit A Y
R1 A Y 1
.ends
";

    #[test]
    fn extracts_cell_with_networks() {
        let folder = tempfile::tempdir().unwrap();
        let source = folder.path().join("kit.sp");
        fs::write(&source, SAMPLE).unwrap();
        let cells = prepare_cells(&source, &["INVx1_nokit".to_string()], &folder.path().join("out"))
            .unwrap();
        assert_eq!(cells[0].ports, ["VSS", "VDD", "A", "Y"]);
        let text = fs::read_to_string(&cells[0].path).unwrap();
        assert!(text.contains("sha256 "), "{text}");
        assert!(text.contains(".subckt PM_INVx1_nokit%A"));
        assert!(text.contains("NM0 Y N_A VSS VSS nmos_rvt L=2e-08 nfin=3"), "{text}");
        assert!(!text.contains("W=8.1e-08"));
        assert!(!text.contains("OTHER_nokit"));
    }

    #[test]
    fn missing_cell_is_named() {
        let folder = tempfile::tempdir().unwrap();
        let source = folder.path().join("kit.sp");
        fs::write(&source, SAMPLE).unwrap();
        let error = prepare_cells(&source, &["NAND9_nokit".to_string()], folder.path())
            .unwrap_err();
        assert!(error.to_string().contains("NAND9_nokit"), "{error}");
    }

    #[test]
    fn unterminated_subcircuit_fails() {
        let folder = tempfile::tempdir().unwrap();
        let source = folder.path().join("kit.sp");
        fs::write(&source, SAMPLE.replace(".ends\n.subckt OTHER", ".subckt OTHER")).unwrap();
        let error = prepare_cells(&source, &["INVx1_nokit".to_string()], folder.path())
            .unwrap_err();
        assert!(error.to_string().contains("inside"), "{error}");
    }

    #[test]
    fn open_subcircuit_names_its_line() {
        let folder = tempfile::tempdir().unwrap();
        let source = folder.path().join("kit.sp");

        // Open at line 3 and never closed
        fs::write(&source, "* kit\n* cells\n.subckt OPEN_nokit A Y\nR1 A Y 1\n").unwrap();
        let error = prepare_cells(&source, &[], folder.path()).unwrap_err();
        println!("unclosed: {error}");
        assert!(error.to_string().ends_with("OPEN_nokit opened at line 3 has no .ends"), "{error}");

        // Open at line 3 with another opened at line 5
        fs::write(&source, "* kit\n* cells\n.subckt OPEN_nokit A Y\nR1 A Y 1\n.subckt INNER_nokit A\n.ends\n")
            .unwrap();
        let error = prepare_cells(&source, &[], folder.path()).unwrap_err();
        println!("nested: {error}");
        assert!(error.to_string().ends_with(":5: .subckt inside OPEN_nokit, opened at line 3"), "{error}");
    }

    #[test]
    fn missing_source_is_named() {
        let error = prepare_cells(Path::new("/nonexistent/nokit.sp"), &[], Path::new("/tmp"))
            .unwrap_err();
        assert!(error.to_string().contains("/nonexistent/nokit.sp"), "{error}");
    }
}
