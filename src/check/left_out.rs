// left_out: cases that need a cell a written library leaves out

use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use crate::liberty::library::Library;

use super::pending::{SIGNOFF_NAME, matches, parse};

/// signoff's check of a written library's cells, as named in a pending key.
const LIBERTY_CHECK: &str = "liberty";

/// A case of a check that needs cells its written library leaves out.
#[derive(Debug, Clone, PartialEq)]
pub struct LeftOutCase {
    /// The case's name, such as "chain nand3_fanout1".
    pub name: String,
    /// What the check does with a case: "timed" or "mapped".
    pub action: &'static str,
    pub flavour: String,
    pub corner: String,
    /// The written library.
    pub library: PathBuf,
    /// Full kit names of the needed cells that the library lacks.
    pub cells: Vec<String>,
}

/// What a left-out case prints, and why it fails, if it does.
#[derive(Debug, Clone, PartialEq)]
pub struct LeftOutVerdict {
    pub lines: Vec<String>,
    /// One sentence per left-out cell that no pending row lists.
    pub failures: Vec<String>,
}

impl LeftOutVerdict {
    /// True when a pending row lists every left-out cell.
    pub fn listed(&self) -> bool {
        self.failures.is_empty()
    }
}

/// Needed cells that a library lacks, in the order given.
pub fn missing_cells(needed: &[String], library: &Library) -> Vec<String> {
    needed.iter().filter(|cell| library.cell(cell).is_none()).cloned().collect()
}

/// The pending key that lists a cell left out of a corner's library.
pub fn row_key(cell: &str, corner: &str) -> String {
    format!("{SIGNOFF_NAME}:{LIBERTY_CHECK}:{cell}/{corner}/present")
}

/// True when a pending key lists a cell left out at a corner. As in signoff's
/// keys, NAME and ITEM may hold `*`, and a NAME:CHECK key covers every item.
pub fn covers(key: &str, cell: &str, corner: &str) -> bool {
    let mut parts = key.splitn(3, ':');
    let (Some(name), Some(check)) = (parts.next(), parts.next()) else {
        return false;
    };
    let item = parts.next().unwrap_or("*");
    matches(name, SIGNOFF_NAME)
        && check.eq_ignore_ascii_case(LIBERTY_CHECK)
        && matches(item, &format!("{cell}/{corner}/present"))
}

/// Judges a left-out case against the pending list's text; a garbled list is an error.
pub fn judge(case: &LeftOutCase, pending: &str, origin: &str) -> Result<LeftOutVerdict> {
    let label = format!("{} {} {}", case.name, case.flavour, case.corner);
    if case.cells.is_empty() {
        bail!("{label}: a left-out case names no cell");
    }
    let (rows, problems) = parse(pending, origin);
    if !problems.is_empty() {
        bail!(
            "{label}: the pending list cannot be read, so its left-out cells cannot be judged:\n{}",
            problems.join("\n")
        );
    }

    // Name the cells, then find each one's row
    let (noun, verb) = if case.cells.len() == 1 { ("cell", "is") } else { ("cells", "are") };
    let mut lines = vec![format!(
        "{label}: not {}, {noun} {} {verb} left out of {}",
        case.action,
        case.cells.join(", "),
        case.library.display()
    )];
    let mut failures = Vec::new();
    for cell in &case.cells {
        let key = row_key(cell, &case.corner);
        match rows.iter().find(|row| covers(&row.key, cell, &case.corner)) {
            Some(row) => lines.push(format!("  {cell}: listed at {origin}:{}: {}  {}", row.line, row.key, row.reason)),
            None => {
                lines.push(format!("  {cell}: FAIL, {origin} has no row {key}"));
                failures.push(format!(
                    "{cell} is left out of {} and {origin} has no row {key}",
                    case.library.display()
                ));
            }
        }
    }
    Ok(LeftOutVerdict { lines, failures })
}

/// Judges a left-out case against signoff/pending under the project's root.
pub fn left_out_verdict(root: &Path, case: &LeftOutCase) -> Result<LeftOutVerdict> {
    let path = root.join("signoff").join("pending");
    let text = fs::read_to_string(&path).with_context(|| format!("cannot read the pending list {}", path.display()))?;
    judge(case, &text, &path.display().to_string())
}

/// A library's text without one cell group, found by the parser's line.
#[cfg(test)]
pub(crate) fn text_without_cell(text: &str, cell: &str) -> String {
    let tree = crate::liberty::parser::parse(text, "library").unwrap();
    let group = tree.groups_of("cell").find(|group| group.arguments == [cell.to_string()]).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    let mut depth = 0i32;
    let mut last = group.line - 1;
    for (index, line) in lines.iter().enumerate().skip(group.line - 1) {
        depth += line.matches('{').count() as i32 - line.matches('}').count() as i32;
        if depth == 0 {
            last = index;
            break;
        }
    }
    assert!(last > group.line - 1, "no end of {cell}");
    let kept: Vec<&str> = lines[..group.line - 1].iter().chain(&lines[last + 1..]).copied().collect();
    assert!(!kept.join("\n").contains(cell));
    kept.join("\n") + "\n"
}

/// Writes build/lib/ucslew_R_tt.lib as the committed sample without one cell; gives its path.
#[cfg(test)]
pub(crate) fn sample_without_cell(build: &Path, cell: &str) -> PathBuf {
    let sample = Path::new(env!("CARGO_MANIFEST_DIR")).join("lib/ucslew_R_tt.lib");
    let library = crate::measure::characterise::library_path(build, "R", "tt");
    fs::create_dir_all(library.parent().unwrap()).unwrap();
    fs::write(&library, text_without_cell(&fs::read_to_string(sample).unwrap(), cell)).unwrap();
    library
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(cells: &[&str]) -> LeftOutCase {
        LeftOutCase {
            name: "chain nand3_fanout1".to_string(),
            action: "timed",
            flavour: "R".to_string(),
            corner: "tt".to_string(),
            library: PathBuf::from("build/lib/ucslew_R_tt.lib"),
            cells: cells.iter().map(|cell| cell.to_string()).collect(),
        }
    }

    #[test]
    fn keys_with_wildcards_cover_their_corner_only() {
        let cell = "BUFx8_ASAP7_75t_R";
        assert_eq!(row_key(cell, "tt"), "ucslew:liberty:BUFx8_ASAP7_75t_R/tt/present");
        for key in [
            "ucslew:liberty:BUFx8_ASAP7_75t_R/tt/present",
            "ucslew:liberty:BUFx8_*/tt/present",
            "ucslew:liberty:*/tt/*",
            "ucslew:liberty:*",
            "ucslew:liberty",
            "ucs*:liberty:BUFx8_ASAP7_75t_R/tt/present",
            "UCSLEW:Liberty:bufx8_asap7_75t_r/TT/present",
        ] {
            assert!(covers(key, cell, "tt"), "{key}");
        }
        for key in [
            "ucslew:liberty:BUFx8_ASAP7_75t_R/ss/present",
            "ucslew:liberty:*/ff/present",
            "ucslew:liberty:ff/present",
            "ucslew:liberty:BUFx8_ASAP7_75t_L/tt/present",
            "ucslew:liberty:BUFx8_ASAP7_75t_R/tt",
            "ucslew:arcs:BUFx8_ASAP7_75t_R/tt/present",
            "ucslew:*:BUFx8_ASAP7_75t_R/tt/present",
            "nokit:liberty:BUFx8_ASAP7_75t_R/tt/present",
            "plan:liberty:BUFx8_ASAP7_75t_R/tt/present",
            "ucslew",
        ] {
            assert!(!covers(key, cell, "tt"), "{key}");
        }
    }

    #[test]
    fn listed_cell_passes_and_unlisted_fails_by_name() {
        let pending = "# rows\nucslew:liberty:BUFx8_*/tt/present  left out in this test\n";
        let verdict = judge(&case(&["BUFx8_ASAP7_75t_R"]), pending, "pending").unwrap();
        assert!(verdict.listed(), "{verdict:?}");
        assert_eq!(
            verdict.lines,
            [
                "chain nand3_fanout1 R tt: not timed, cell BUFx8_ASAP7_75t_R is left out of build/lib/ucslew_R_tt.lib",
                "  BUFx8_ASAP7_75t_R: listed at pending:2: ucslew:liberty:BUFx8_*/tt/present  \
                 left out in this test",
            ]
        );

        // A second cell without its row fails the case
        let verdict = judge(&case(&["BUFx8_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]), pending, "pending").unwrap();
        assert!(!verdict.listed());
        assert_eq!(
            verdict.lines[0],
            "chain nand3_fanout1 R tt: not timed, cells BUFx8_ASAP7_75t_R, INVx1_ASAP7_75t_R are left out of \
             build/lib/ucslew_R_tt.lib"
        );
        assert_eq!(
            verdict.lines[2],
            "  INVx1_ASAP7_75t_R: FAIL, pending has no row ucslew:liberty:INVx1_ASAP7_75t_R/tt/present"
        );
        assert_eq!(
            verdict.failures,
            ["INVx1_ASAP7_75t_R is left out of build/lib/ucslew_R_tt.lib and pending has no row \
              ucslew:liberty:INVx1_ASAP7_75t_R/tt/present"]
        );
    }

    #[test]
    fn row_for_another_corner_does_not_count() {
        let pending = "ucslew:liberty:BUFx8_ASAP7_75t_R/ss/present  left out in this test\n";
        let verdict = judge(&case(&["BUFx8_ASAP7_75t_R"]), pending, "pending").unwrap();
        assert!(!verdict.listed(), "{verdict:?}");
    }

    #[test]
    fn garbled_or_missing_pending_list_fails() {
        // The row is there, but another row has no reason
        let pending = "ucslew:liberty:BUFx8_ASAP7_75t_R/tt/present  off ngspice\nplan:ring\n";
        let error = format!("{:#}", judge(&case(&["BUFx8_ASAP7_75t_R"]), pending, "pending").unwrap_err());
        assert!(error.contains("pending:2: row plan:ring gives no reason"), "{error}");
        let error = format!("{:#}", judge(&case(&[]), "", "pending").unwrap_err());
        assert!(error.contains("names no cell"), "{error}");
        let folder = tempfile::tempdir().unwrap();
        let error = format!("{:#}", left_out_verdict(folder.path(), &case(&["BUFx8_ASAP7_75t_R"])).unwrap_err());
        assert!(error.contains("cannot read the pending list"), "{error}");
    }
}
