// pending: no signoff/pending row names an accuracy check

use std::path::Path;

use anyhow::{Context, Result};

use crate::kit::header::wildcard_match;

use super::{ACCURACY_CHECKS, CheckContext, Log, SIGNOFF_ACCURACY_CHECKS};

/// signoff's configuration name (`name` in signoff/ucslew.toml).
pub const SIGNOFF_NAME: &str = "ucslew";

/// One row of the pending file.
#[derive(Debug, Clone, PartialEq)]
pub struct PendingRow {
    pub line: usize,
    pub key: String,
    pub reason: String,
}

/// Reads the rows; a row without a reason or a key without `:` is a problem.
pub fn parse(text: &str, origin: &str) -> (Vec<PendingRow>, Vec<String>) {
    let mut rows = Vec::new();
    let mut problems = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let line_number = index + 1;
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }
        let (key, reason) = match trimmed.split_once(char::is_whitespace) {
            Some((key, reason)) => (key, reason.trim()),
            None => (trimmed, ""),
        };
        if !key.contains(':') {
            problems.push(format!("{origin}:{line_number}: key {key} has no ':'"));
            continue;
        }
        if reason.is_empty() {
            problems.push(format!("{origin}:{line_number}: row {key} gives no reason"));
            continue;
        }
        rows.push(PendingRow { line: line_number, key: key.to_string(), reason: reason.to_string() });
    }
    (rows, problems)
}

/// Matches a name against a pattern in which `*` stands for any text, ignoring case.
pub fn matches(pattern: &str, name: &str) -> bool {
    wildcard_match(&pattern.to_ascii_lowercase(), &name.to_ascii_lowercase())
}

/// The accuracy check that a key part covers, if any.
fn covered(part: &str) -> Option<&'static str> {
    ACCURACY_CHECKS.iter().chain(SIGNOFF_ACCURACY_CHECKS).copied().find(|check| matches(part, check))
}

/// The accuracy check a key names, if any.
pub fn names_accuracy_check(key: &str) -> Option<&'static str> {
    let parts: Vec<&str> = key.split(':').collect();
    let name = parts[0];
    let is_signoff_key = matches(name, SIGNOFF_NAME)
        || name.to_ascii_lowercase().starts_with(&format!("{SIGNOFF_NAME}-"));
    if is_signoff_key {
        // CHECK by name or wildcard; an ITEM only by its literal name
        let check = parts.get(1).and_then(|check| covered(check));
        let item = parts.iter().skip(2).find_map(|item| if item.contains('*') { None } else { covered(item) });
        check.or(item)
    } else {
        parts.iter().find_map(|part| covered(part))
    }
}

/// Judges every row; true when no row names an accuracy check and none is garbled.
pub fn judge(text: &str, origin: &str, log: &mut Log) -> bool {
    let (rows, problems) = parse(text, origin);
    let mut failed = Vec::new();
    log.say("| line | key | verdict | reason |");
    log.say("|---|---|---|---|");
    for row in &rows {
        let verdict = match names_accuracy_check(&row.key) {
            Some(check) => {
                failed.push(format!("{origin}:{}: {} names the accuracy check {check}", row.line, row.key));
                format!("FAIL: names {check}")
            }
            None if row.key.starts_with("sensitivity:") => "ok: an arc that misses the sensitivity rule".to_string(),
            None => "ok: a part not built".to_string(),
        };
        log.say(format!("| {} | {} | {verdict} | {} |", row.line, row.key, row.reason));
    }
    log.say(format!("{} rows, {} naming an accuracy check, {} garbled", rows.len(), failed.len(), problems.len()));
    failed.extend(problems);
    if !failed.is_empty() {
        log.say("failed:");
        log.list(&failed);
    }
    failed.is_empty()
}

/// pending: reads signoff/pending under the project's root.
pub fn pending(context: &CheckContext, log: &mut Log) -> Result<bool> {
    let path = context.root.join("signoff").join("pending");
    let text = read(&path)?;
    Ok(judge(&text, &path.display().to_string(), log))
}

fn read(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("cannot read the pending list {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn verdict(text: &str) -> bool {
        judge(text, "pending", &mut Log::default())
    }

    #[test]
    fn parts_not_built_pass() {
        let text = "# parts not built yet\n\nplan:ring  no ring yet\nplan:miller-load  release 2\nsensitivity:SL:INVx1:A:-  ratio 12 %\nucslew:liberty:NAND3xp33_ASAP7_75t_R/ff/present  corner not characterised\nucslew:liberty:*  tables come in release 4\n";
        assert!(verdict(text));
    }

    #[test]
    fn accuracy_checks_fail() {
        for key in [
            "ucslew:arcs",
            "ucslew:reference:tt",
            "ucslew:caps-rerun",
            "ucslew-base:arcs:INVx1",
            "ucslew:*",
            "*:*",
            "ucs*:arc*",
            "plan:kit-caps",
            "plan:miller-rerun:R",
            "kit-caps:plan",
            "plan:*",
            "ucslew:goals:caps-rerun",
            "PLAN:Kit-Caps",
            "plan:opensta",
            "ucslew:opensta:chain12_spec_order",
        ] {
            assert!(!verdict(&format!("{key}  a reason\n")), "{key}");
            assert!(names_accuracy_check(key).is_some(), "{key}");
        }
    }

    #[test]
    fn garbled_rows_fail() {
        // No reason
        let (_, problems) = parse("plan:ring\n", "pending");
        assert_eq!(problems, ["pending:1: row plan:ring gives no reason"]);
        assert!(!verdict("plan:ring   \n"));
        // No ':'
        let (_, problems) = parse("# c\nopensta  no calculator yet\n", "pending");
        assert_eq!(problems, ["pending:2: key opensta has no ':'"]);
    }

    #[test]
    fn missing_file_fails() {
        let error = read(Path::new("/nonexistent/nokit/signoff/pending")).unwrap_err();
        assert!(format!("{error:#}").contains("/nonexistent/nokit/signoff/pending"), "{error:#}");
    }

    #[test]
    fn wildcard_matching() {
        assert!(matches("*", "arcs"));
        assert!(matches("a*s", "arcs"));
        assert!(!matches("a*x", "arcs"));
        assert!(matches("ucslew", "UCSLEW"));
        assert!(!matches("ucslew", "ucslew2"));
    }
}
