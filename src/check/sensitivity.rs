// sensitivity: the rise-only rule of the PMOS threshold shift

use std::collections::{BTreeMap, BTreeSet};

use anyhow::{Context, Result};

use crate::measure::sense::{
    FALL_RATIO, Judgement, RISE_FLOOR, Sample, SensePoint, SenseSelection, sense, write_reports,
};

use super::pending::parse;
use super::{CheckContext, Log};

/// Key prefix of the pending rows that list arcs missing the rule.
const ROW_PREFIX: &str = "sensitivity:";

/// One printed row of a point.
fn row(point: &SensePoint, verdict: &str) -> String {
    let change = point.change();
    let nominal = &point.nominal.edges;
    format!(
        "| {} | {} | {} | {} | {} | {} | {:.2} | {:.3} | {:+.4} | {:.3} | {:.3} | {:+.4} | {} | {verdict} |",
        point.flavour,
        point.arc.cell,
        point.arc.pin,
        point.arc.state.label(),
        point.arc.class,
        point.load,
        point.load_value,
        nominal.rise.slew_ps,
        change.rise.slew_ps,
        point.rise_percent(),
        nominal.fall.slew_ps,
        change.fall.slew_ps,
        point.ratio_text(),
    )
}

/// The judged point with the largest fall-to-rise ratio and the one with the
/// smallest rise change; ties keep the first.
pub fn extremes(points: &[SensePoint]) -> (Option<&SensePoint>, Option<&SensePoint>) {
    let judged = points.iter().filter(|point| !matches!(point.judge(), Judgement::NotJudged(_)));
    let mut worst_ratio: Option<&SensePoint> = None;
    let mut least_rise: Option<&SensePoint> = None;
    for point in judged {
        if worst_ratio.is_none_or(|worst| point.ratio_percent() > worst.ratio_percent()) {
            worst_ratio = Some(point);
        }
        if least_rise.is_none_or(|least| point.rise_percent() < least.rise_percent()) {
            least_rise = Some(point);
        }
    }
    (worst_ratio, least_rise)
}

/// Prints every point and judges it; an arc that misses passes only when a
/// pending row lists it, and a row whose arc ran and passed at every judged
/// load fails as out of date.
pub fn judge_points(points: &[SensePoint], pending: &str, origin: &str, log: &mut Log) -> bool {
    let (rows, problems) = parse(pending, origin);
    let listed: BTreeMap<&str, usize> = rows
        .iter()
        .filter(|row| row.key.starts_with(ROW_PREFIX))
        .map(|row| (row.key.as_str(), row.line))
        .collect();

    log.say(format!(
        "Rule at the kit's slew thresholds: the rise slew moves by at least {} % of its nominal value and the fall slew by at most {} % of the rise slew's change, per 0.01 V on the pmos threshold.",
        RISE_FLOOR * 100.0,
        FALL_RATIO * 100.0
    ));
    log.say("| flavour | cell | pin | state | class | load | load_ff | rise_slew_ps | rise_change_ps | rise_change_pct | fall_slew_ps | fall_change_ps | ratio_pct | verdict |");
    log.say("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|");
    let mut failed = Vec::new();
    let mut listed_misses = Vec::new();
    let mut missed_keys = BTreeSet::new();
    let mut passed_keys = BTreeSet::new();
    let mut not_judged = None;
    for point in points {
        let key = point.arc.key(&point.flavour);
        let verdict = match point.judge() {
            Judgement::Pass => {
                passed_keys.insert(key.clone());
                "pass".to_string()
            }
            Judgement::NotJudged(reason) => {
                not_judged = Some(reason);
                "not judged".to_string()
            }
            Judgement::Miss(reasons) => {
                missed_keys.insert(key.clone());
                let text = format!("{key} at the {} load ({}): {}", point.load, point.arc.class, reasons.join("; "));
                match listed.get(key.as_str()) {
                    Some(line) => {
                        listed_misses.push(format!("{text} (listed at {origin}:{line})"));
                        "miss, listed".to_string()
                    }
                    None => {
                        failed.push(text);
                        "MISS".to_string()
                    }
                }
            }
        };
        log.say(row(point, &verdict));
    }
    if let Some(reason) = not_judged {
        log.say(format!("Note: {reason}."));
    }

    // Out-of-date rows
    for (key, line) in &listed {
        if passed_keys.contains(*key) && !missed_keys.contains(*key) {
            failed.push(format!("{origin}:{line}: {key} lists an arc that passes at every judged load; remove the row"));
        }
    }
    failed.extend(problems);

    // Summary
    let (worst_ratio, least_rise) = extremes(points);
    if let Some(point) = worst_ratio {
        log.say(format!(
            "largest fall-to-rise ratio: {} % on {} at the {} load",
            point.ratio_text(),
            point.arc.key(&point.flavour),
            point.load
        ));
        log.figure("largest ratio", point.ratio_percent(), "%");
    }
    if let Some(point) = least_rise {
        log.say(format!(
            "smallest rise change: {:.3} % on {} at the {} load",
            point.rise_percent(),
            point.arc.key(&point.flavour),
            point.load
        ));
        log.figure("smallest rise change", point.rise_percent(), "%");
    }
    let judged = points.iter().filter(|point| !matches!(point.judge(), Judgement::NotJudged(_))).count();
    log.say(format!(
        "{} points, {judged} judged, {} listed misses, {} failures",
        points.len(),
        listed_misses.len(),
        failed.len()
    ));
    if !listed_misses.is_empty() {
        log.say("listed misses:");
        log.list(&listed_misses);
    }
    if judged == 0 {
        failed.push("no point was judged".to_string());
    }
    if !failed.is_empty() {
        log.say("failed:");
        log.list(&failed);
    }
    failed.is_empty()
}

/// sensitivity: CI's fixed sample of the selected flavours, corners and cells.
pub fn sensitivity(context: &CheckContext, log: &mut Log) -> Result<bool> {
    let selection = SenseSelection {
        flavours: context.flavours.clone(),
        corners: context.corners.clone(),
        cells: context.cells.clone(),
        sample: Sample::Ci,
        build: context.build.clone(),
        workers: context.workers,
    };
    run_and_judge(context.config, &selection, &context.root, log)
}

/// Runs a selection, writes its reports and judges it against the pending list under `root`.
pub fn run_and_judge(
    config: &crate::config::Config,
    selection: &SenseSelection,
    root: &std::path::Path,
    log: &mut Log,
) -> Result<bool> {
    let path = root.join("signoff").join("pending");
    let pending =
        std::fs::read_to_string(&path).with_context(|| format!("cannot read the pending list {}", path.display()))?;
    let points = sense(config, selection)?;
    for report in write_reports(&points, &selection.build)? {
        log.say(format!("report: {}", report.display()));
    }
    Ok(judge_points(&points, &pending, &path.display().to_string(), log))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::measure::sense::{LoadPoint, test_point};

    fn verdict(points: &[SensePoint], pending: &str) -> (bool, Vec<String>) {
        let mut log = Log::default();
        let passed = judge_points(points, pending, "pending", &mut log);
        (passed, log.report)
    }

    #[test]
    fn misses_pass_only_when_listed() {
        let miss = test_point(LoadPoint::Reference, 50.0, 1.0, 0.2);
        let key = miss.arc.key("R");
        assert_eq!(key, "sensitivity:R:NAND2xp33:A:B=1");

        eprintln!("unlisted miss");
        let (passed, report) = verdict(std::slice::from_ref(&miss), "plan:x  a part\n");
        assert!(!passed);
        assert!(report.iter().any(|line| line.contains("20.0 % of the rise slew's change")), "{report:?}");

        eprintln!("listed miss");
        let (passed, report) = verdict(std::slice::from_ref(&miss), &format!("{key}  ratio 20 %\n"));
        assert!(passed, "{report:?}");
        assert!(report.iter().any(|line| line.contains("listed at pending:1")), "{report:?}");

        eprintln!("row of an arc that passes");
        let pass = test_point(LoadPoint::Reference, 50.0, 1.0, 0.05);
        let (passed, report) = verdict(&[pass.clone()], &format!("{key}  ratio 20 %\n"));
        assert!(!passed);
        assert!(report.iter().any(|line| line.contains("pending:1: sensitivity:R:NAND2xp33:A:B=1 lists an arc that passes")));

        eprintln!("row kept while one judged load still misses");
        let (passed, _) = verdict(&[pass, miss], &format!("{key}  ratio 20 %\n"));
        assert!(passed);

        eprintln!("row of an arc not in the sample, and a garbled row");
        let other = test_point(LoadPoint::Reference, 50.0, 1.0, 0.0);
        assert!(verdict(std::slice::from_ref(&other), "sensitivity:SL:INVx1:A:-  ratio 12 %\n").0);
        assert!(!verdict(std::slice::from_ref(&other), "sensitivity:SL:INVx1:A:-\n").0);
    }

    #[test]
    fn rule_line_gives_both_limits() {
        let mut log = Log::default();
        judge_points(&[test_point(LoadPoint::Reference, 50.0, 1.0, 0.05)], "", "pending", &mut log);
        let rule = log.printed.iter().find(|line| line.starts_with("Rule at")).expect("the rule line is printed");
        eprintln!("{rule}");
        assert!(rule.contains("the rise slew moves by at least 0.5 % of its nominal value"), "{rule}");
        assert!(rule.contains("the fall slew by at most 10 % of the rise slew's change"), "{rule}");
    }

    #[test]
    fn lightest_alone_is_not_a_pass() {
        let light = test_point(LoadPoint::Lightest, 50.0, 0.0, 1.0);
        let (passed, report) = verdict(&[light], "");
        assert!(!passed);
        assert!(report.iter().any(|line| line == "no point was judged"), "{report:?}");
        assert!(report.iter().any(|line| line.contains("lightest load not judged")), "{report:?}");
        assert!(!verdict(&[], "").0);
    }

    #[test]
    fn extremes_in_both_orders() {
        let small_ratio = test_point(LoadPoint::Reference, 50.0, 2.0, 0.02);
        let large_ratio = test_point(LoadPoint::Heaviest, 50.0, 0.5, 0.04);
        let light = test_point(LoadPoint::Lightest, 50.0, 0.01, 1.0);
        for points in [
            vec![small_ratio.clone(), large_ratio.clone(), light.clone()],
            vec![light, large_ratio.clone(), small_ratio.clone()],
        ] {
            let (worst, least) = extremes(&points);
            assert_eq!(worst.unwrap().load, LoadPoint::Heaviest, "8 % over 1 %");
            assert_eq!(least.unwrap().load, LoadPoint::Heaviest, "1 % rise change over 4 %");
        }
        let pair = [small_ratio.clone(), test_point(LoadPoint::Heaviest, 50.0, 4.0, 0.01)];
        let (worst, least) = extremes(&pair);
        assert_eq!(worst.unwrap().load, LoadPoint::Reference);
        assert_eq!(least.unwrap().load, LoadPoint::Reference);
        let (worst, least) = extremes(&[]);
        assert!(worst.is_none() && least.is_none());
    }

    #[test]
    fn missing_pending_list_fails_before_running() {
        let config = crate::config::Config::load(None).unwrap();
        let folder = tempfile::tempdir().unwrap();
        let selection = SenseSelection {
            flavours: vec!["R".to_string()],
            corners: vec!["tt".to_string()],
            cells: Some(vec!["INVx1".to_string()]),
            sample: Sample::Ci,
            build: folder.path().join("build"),
            workers: 1,
        };
        let error = run_and_judge(&config, &selection, folder.path(), &mut Log::default()).unwrap_err();
        assert!(format!("{error:#}").contains("cannot read the pending list"), "{error:#}");
        assert!(!folder.path().join("build").exists(), "nothing runs without the list");
    }
}
