// Kit Liberty files and cells

use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};

use crate::config::{Config, Corner, Flavour};
use crate::liberty::header::Header;
use crate::liberty::library::{Cell, Library};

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

/// The kit's Liberty files of one flavour and corner that hold the given cells, sorted.
pub fn kit_liberty_files(
    config: &Config,
    flavour: &Flavour,
    corner: &Corner,
    cells: &[String],
) -> Result<Vec<PathBuf>> {
    let kit = KitLibrary::load(&config.kit.liberty, &flavour.vt, &corner.process, cells)?;
    let mut files: Vec<PathBuf> = kit.cells.iter().map(|kept| kept.source.clone()).collect();
    files.sort();
    files.dedup();
    Ok(files)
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
    use crate::liberty::header::HEADER;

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
