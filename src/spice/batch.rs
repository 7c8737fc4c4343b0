// Batch runs: one ngspice process per deck

use std::collections::BTreeMap;
use std::fs::File;
use std::os::unix::process::ExitStatusExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use anyhow::{Context, Result, bail};

/// ngspice program run in batch mode (looked up on PATH).
pub const NGSPICE_PROGRAM: &str = "ngspice";

/// Digits after the point in printed `.meas` results (ngspice prints 5 by
/// default, too few to hold a batch value against a session value).
const MEASURE_PRECISION: &str = "16";

/// Resources of one batch process.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct BatchUsage {
    /// Peak size that ngspice reports for itself at the end of a batch run
    /// ("Maximum ngspice program size"), in KiB.
    pub peak_rss_kib: u64,
    /// User and system CPU time of the process.
    pub cpu_seconds: f64,
}

/// A deck with each measure as a `.meas` line before its `.end` line.
pub fn deck_with_measures(deck: &str, measures: &[String]) -> Result<String> {
    let lines: Vec<&str> = deck.lines().collect();
    let end = lines
        .iter()
        .rposition(|line| line.trim().eq_ignore_ascii_case(".end"))
        .context("the deck has no .end line")?;
    let mut text = String::with_capacity(deck.len() + 64 * measures.len());
    for line in &lines[..end] {
        text.push_str(line);
        text.push('\n');
    }
    for measure in measures {
        text.push_str(".meas ");
        text.push_str(measure);
        text.push('\n');
    }
    for line in &lines[end..] {
        text.push_str(line);
        text.push('\n');
    }
    Ok(text)
}

/// Run a deck in its own ngspice process and read every measure.
///
/// A batch process can't count its points as it runs, so a deck whose stop time
/// over its largest step passes `point_budget` fails before ngspice starts.
pub fn run_batch(
    deck: &str,
    measures: &[String],
    osdi: &[PathBuf],
    folder: &Path,
    point_budget: usize,
) -> Result<BTreeMap<String, f64>> {
    run_batch_measured(deck, measures, osdi, folder, point_budget).map(|(values, _)| values)
}

/// As [`run_batch`], with the process's peak memory.
pub fn run_batch_measured(
    deck: &str,
    measures: &[String],
    osdi: &[PathBuf],
    folder: &Path,
    point_budget: usize,
) -> Result<(BTreeMap<String, f64>, BatchUsage)> {
    let program = Program { name: NGSPICE_PROGRAM, idle: crate::guard::period() };
    run_program(&program, deck, measures, osdi, folder, point_budget)
}

/// The batch program and its hang guard's idle period.
struct Program<'a> {
    name: &'a str,
    idle: std::time::Duration,
}

/// Runs a deck with the given program.
fn run_program(
    program: &Program,
    deck: &str,
    measures: &[String],
    osdi: &[PathBuf],
    folder: &Path,
    point_budget: usize,
) -> Result<(BTreeMap<String, f64>, BatchUsage)> {
    // Bound the run by count
    let deck_path = folder.join("deck.sp");
    super::bound::check_point_bound(&deck_path.display().to_string(), deck, point_budget)?;

    // Write deck and .spiceinit
    std::fs::create_dir_all(folder)
        .with_context(|| format!("cannot create batch folder {}", folder.display()))?;
    let text = deck_with_measures(deck, measures)
        .with_context(|| format!("cannot write {}", deck_path.display()))?;
    std::fs::write(&deck_path, text)
        .with_context(|| format!("cannot write {}", deck_path.display()))?;
    // One thread per run: ngspice sets two OpenMP threads unless told
    let mut init = String::from("set num_threads=1\n");
    for file in osdi {
        let file = std::path::absolute(file).with_context(|| {
            format!(
                "{}: cannot resolve OSDI path {}",
                deck_path.display(),
                file.display()
            )
        })?;
        if !file.is_file() {
            bail!(
                "{}: OSDI file {} not found",
                deck_path.display(),
                file.display()
            );
        }
        init.push_str(&format!("osdi {}\n", file.display()));
    }
    std::fs::write(folder.join(".spiceinit"), init)
        .with_context(|| format!("cannot write {}", folder.join(".spiceinit").display()))?;

    // Run ngspice with its output in deck.log
    let log_path = folder.join("deck.log");
    let log =
        File::create(&log_path).with_context(|| format!("cannot write {}", log_path.display()))?;
    let mut command = Command::new(program.name);
    command
        .arg("-b")
        .arg("deck.sp")
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .env("NGSPICE_MEAS_PRECISION", MEASURE_PRECISION)
        .stdin(Stdio::null())
        .stdout(
            log.try_clone()
                .with_context(|| format!("cannot write {}", log_path.display()))?,
        )
        .stderr(log);
    let ended = crate::guard::run(&mut command, NGSPICE_PROGRAM, &log_path, program.idle)
        .with_context(|| format!("{}: running {}", deck_path.display(), program.name))?;
    let (status, cpu_seconds) = (ended.status, ended.cpu_seconds);
    let output = std::fs::read_to_string(&log_path)
        .with_context(|| format!("cannot read {}", log_path.display()))?;

    // Check status and error lines
    if !status.success() {
        let how = match status.code() {
            Some(code) => format!("exit status {code}"),
            None => format!("signal {}", status.signal().unwrap_or(0)),
        };
        bail!(
            "{}: ngspice ended with {} (log {})\n{}",
            deck_path.display(),
            how,
            log_path.display(),
            error_lines(&output).join("\n")
        );
    }
    let errors = error_lines(&output);
    if !errors.is_empty() {
        bail!(
            "{}: ngspice reported errors (log {})\n{}",
            deck_path.display(),
            log_path.display(),
            errors.join("\n")
        );
    }

    // Read one printed value per measure
    let values = read_values(&output, measures)
        .with_context(|| format!("{} (log {})", deck_path.display(), log_path.display()))?;
    let usage = BatchUsage {
        peak_rss_kib: reported_peak_kib(&output)
            .with_context(|| format!("{} (log {})", deck_path.display(), log_path.display()))?,
        cpu_seconds,
    };
    Ok((values, usage))
}

/// The value printed for each measure: exactly one `name = value` line each.
pub fn read_values(output: &str, measures: &[String]) -> Result<BTreeMap<String, f64>> {
    let mut values = BTreeMap::new();
    for measure in measures {
        let name = measure
            .split_whitespace()
            .nth(1)
            .with_context(|| format!("measure {measure:?} has no name"))?
            .to_lowercase();
        let found: Vec<&str> = output
            .lines()
            .filter_map(|line| {
                let mut words = line.split_whitespace();
                let first = words.next()?;
                (first.eq_ignore_ascii_case(&name) && words.next() == Some("="))
                    .then(|| words.next().unwrap_or(""))
            })
            .collect();
        let text = match found.as_slice() {
            [one] => *one,
            [] => bail!("measure {name} was not printed"),
            _ => bail!("measure {name} was printed {} times", found.len()),
        };
        let value: f64 = text
            .parse()
            .map_err(|_| anyhow::anyhow!("measure {name} printed {text:?}, not a number"))?;
        if !value.is_finite() {
            bail!("measure {name} = {value}");
        }
        values.insert(name, value);
    }
    Ok(values)
}

/// Lines that mark a failed run: `Error` lines and aborted analyses.
fn error_lines(output: &str) -> Vec<String> {
    output
        .lines()
        .filter(|line| {
            let line = line.trim_start();
            line.starts_with("Error")
                || line.contains("simulation(s) aborted")
                || line.contains("Timestep too small")
        })
        .map(str::to_string)
        .collect()
}

/// Peak size from ngspice's closing lines, in KiB.
///
/// The child's own ru_maxrss is not used: Linux carries the parent's high-water
/// mark across the spawn, so it reports the size of ucslew, not of ngspice.
pub fn reported_peak_kib(log: &str) -> Result<u64> {
    let line = log
        .lines()
        .find(|line| line.trim_start().starts_with("Maximum ngspice program size"))
        .context("ngspice printed no 'Maximum ngspice program size' line")?;
    let megabytes: f64 = line
        .split('=')
        .nth(1)
        .and_then(|rest| rest.split_whitespace().next())
        .and_then(|value| value.parse().ok())
        .with_context(|| format!("cannot read {line:?}"))?;
    Ok((megabytes * 1024.0).round() as u64)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reported_peak_reads_ngspice_closing_lines() {
        let log = "Total elapsed time (seconds) = 0.165 \n\nMaximum ngspice program size =   17.789 MB.\nCurrent ngspice program size =   11.656 MB.\n";
        assert_eq!(reported_peak_kib(log).unwrap(), 18216);
        assert!(reported_peak_kib("Current ngspice program size = 11.6 MB.\n").is_err());
        assert!(reported_peak_kib("Maximum ngspice program size = many MB.\n").is_err());
    }

    /// RC deck: a 1 ns ramp to 0.5 V into 1 kOhm and 1 pF.
    const RC_DECK: &str = "rc charge\n.param v=5e-1\nv1 in 0 pwl(0 0 1n {v})\nr1 in out 1k\nc1 out 0 1p\n.tran 10p 20n\n.save i(v1)\n.end\n";

    /// Point budget of the RC runs (its transient needs 2000 points at least).
    const BUDGET: usize = 100_000;

    fn measures(list: &[&str]) -> Vec<String> {
        list.iter().map(|measure| measure.to_string()).collect()
    }

    #[test]
    fn measures_go_before_end() {
        let text =
            deck_with_measures("t\nr1 a 0 1\n.end\n", &measures(&["tran q integ i(v1)"])).unwrap();
        assert_eq!(text, "t\nr1 a 0 1\n.meas tran q integ i(v1)\n.end\n");
        let error = deck_with_measures("t\nr1 a 0 1\n", &[]).unwrap_err();
        assert!(error.to_string().contains(".end"));
    }

    #[test]
    fn printed_values_are_read_once_each() {
        let list = measures(&["tran q integ i(v1) from=0 to=20n", "tran t find v(a) at=1n"]);
        let output =
            "Q                   =   -5.0000013743274570e-13 from= 0 to= 2e-8\nt = 2.5e-1\n";
        let values = read_values(output, &list).unwrap();
        assert_eq!(
            values["q"],
            "-5.0000013743274570e-13".parse::<f64>().unwrap()
        );
        assert_eq!(values["t"], 0.25);
        // Missing, repeated, garbled, not finite
        let error = read_values("q = 1e-12\n", &list).unwrap_err();
        assert!(error.to_string().contains("measure t was not printed"));
        let error = read_values("q = 1e-12\nt = 1\nt = 2\n", &list).unwrap_err();
        assert!(error.to_string().contains("printed 2 times"));
        let error = read_values("q = 1e-1x2\nt = 1\n", &list).unwrap_err();
        assert!(error.to_string().contains("not a number"));
        let error = read_values("q = nan\nt = 1\n", &list).unwrap_err();
        assert!(error.to_string().contains("q = NaN"));
    }

    #[test]
    fn rc_charge_matches_hand_calculation() {
        let folder = tempfile::tempdir().unwrap();
        let values = run_batch(
            RC_DECK,
            &measures(&["tran q integ i(v1) from=0 to=20n"]),
            &[],
            folder.path(),
            BUDGET,
        )
        .unwrap();
        let charge = values["q"];
        eprintln!("batch RC charge {charge:e} C (expected -5e-13)");
        assert!((charge + 0.5e-12).abs() < 0.5e-15, "{charge}");
        assert!(folder.path().join("deck.log").is_file());
    }

    #[test]
    fn failed_measure_names_the_deck() {
        let folder = tempfile::tempdir().unwrap();
        let error = run_batch(
            RC_DECK,
            &measures(&[
                "tran q integ i(v1) from=0 to=20n",
                "tran never find v(out) when v(out)=5",
            ]),
            &[],
            folder.path(),
            BUDGET,
        )
        .unwrap_err();
        let text = format!("{error:#}");
        assert!(
            text.contains(&folder.path().join("deck.sp").display().to_string()),
            "{text}"
        );
        assert!(text.contains("Error"), "{text}");
    }

    #[test]
    fn garbled_line_names_the_deck() {
        let folder = tempfile::tempdir().unwrap();
        let deck = RC_DECK.replace("r1 in out 1k", "r1 in out 1k\nq7 garbled ((");
        let error = run_batch(
            &deck,
            &measures(&["tran q integ i(v1) from=0 to=20n"]),
            &[],
            folder.path(),
            BUDGET,
        )
        .unwrap_err();
        let text = format!("{error:#}");
        eprintln!("{text}");
        let deck_path = folder.path().join("deck.sp").display().to_string();
        assert!(
            text.contains(&deck_path) && text.contains("Error on line"),
            "{text}"
        );
    }

    #[test]
    fn hung_ngspice_is_ended_by_the_guard() {
        use std::os::unix::fs::PermissionsExt;
        let folder = tempfile::tempdir().unwrap();
        let stand_in = folder.path().join("ngspice");
        std::fs::write(&stand_in, "#!/bin/sh\nexec sleep 100000\n").unwrap();
        std::fs::set_permissions(&stand_in, std::fs::Permissions::from_mode(0o755)).unwrap();
        let name = stand_in.display().to_string();
        let program = Program { name: &name, idle: std::time::Duration::from_secs(2) };
        let run = folder.path().join("run");

        eprintln!("running a stand-in ngspice that sleeps for ever, under a 2 s guard");
        let error = run_program(&program, RC_DECK, &measures(&["tran q integ i(v1) from=0 to=20n"]), &[], &run, BUDGET)
            .unwrap_err();
        let text = format!("{error:#}");
        eprintln!("{text}");
        assert!(text.contains(&run.join("deck.sp").display().to_string()), "{text}");
        assert!(text.contains("hang guard: ngspice used no CPU time"), "{text}");
        assert!(text.contains(&format!("{name} -b deck.sp")), "{text}");
        assert!(text.contains(&format!("log: {}", run.join("deck.log").display())), "{text}");
    }

    #[test]
    fn missing_osdi_file_is_refused() {
        let folder = tempfile::tempdir().unwrap();
        let error = run_batch(
            RC_DECK,
            &[],
            &[PathBuf::from("/nonexistent/nokit/bsimcmg.osdi")],
            folder.path(),
            BUDGET,
        )
        .unwrap_err();
        assert!(format!("{error:#}").contains("/nonexistent/nokit/bsimcmg.osdi"));
    }
}
