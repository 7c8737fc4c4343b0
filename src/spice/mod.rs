// Simulator: libngspice sessions, worker pool, result cache

pub mod batch;
pub mod bench;
pub mod bound;
pub mod cache;
pub mod edges;
pub mod ffi;
pub mod pool;
pub mod session;
pub mod template;

use std::collections::{BTreeMap, BTreeSet};
use std::path::PathBuf;

use anyhow::{Context, Result, bail};
use sha2::{Digest, Sha256};

/// Version of the measurement definitions; enters every deck hash.
pub const MEASUREMENT_VERSION: &str = "caps-1";

/// Solver options of decks that hold kit cells outside the catalogue.
///
/// Some kit cells (AND3x1, FAx1, NAND2x1 and NOR2x1 in R at tt) leave
/// ngspice's operating point unsolved at the default current tolerance of
/// 1 pA: gmin and source stepping fail, and the transient operating point
/// creeps on for minutes. A 100 pA tolerance, with the first plain Newton
/// pass skipped, solves every state of those cells at once. Catalogue decks
/// keep the defaults, so their deck hashes stay as they are.
pub const KIT_CELL_OPTIONS: &str = ".option abstol=1e-10 noopiter";

/// One circuit, loaded once into a session and run at many points.
///
/// `text` is a complete ngspice netlist (title line first, `.end` last) that holds
/// exactly one line `{point}`. The pool replaces that line with a `.param` line
/// carrying a point's values; later points of the same job are set with
/// `alterparam` and `reset`. Each entry of `measures` is a `meas` command without
/// the word `meas` (for example `tran q_rise integ i(vpin) from=48p to=210p`),
/// sent after each run; a batch deck carries them as `.meas` lines.
#[derive(Debug, Clone)]
pub struct DeckJob {
    pub name: String,
    pub text: String,
    pub parameters: Vec<String>,
    pub points: Vec<Point>,
    pub measures: Vec<String>,
    pub includes: Vec<PathBuf>,
    pub point_budget: usize,
    /// Relative cost of one point, for scheduling only (the transistor count of
    /// a cell deck); it enters no hash.
    pub point_cost: usize,
}

/// Values for the job's parameters, in the same order.
#[derive(Debug, Clone)]
pub struct Point {
    pub label: String,
    pub values: Vec<f64>,
}

/// Named numbers measured at one point, with the hash of the deck that made them.
#[derive(Debug, Clone, PartialEq)]
pub struct PointResult {
    pub hash: String,
    pub values: BTreeMap<String, f64>,
}

/// A failed point names its job, point and deck hash, and carries the reason.
#[derive(Debug, Clone)]
pub struct PointError {
    pub job: String,
    pub point: String,
    pub hash: String,
    pub reason: String,
}

impl std::fmt::Display for PointError {
    fn fmt(&self, formatter: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        // Name the deck where one was planned
        if self.hash.is_empty() {
            write!(formatter, "{} at {} (no deck planned): {}", self.job, self.point, self.reason)
        } else {
            write!(formatter, "{} at {} (deck {}): {}", self.job, self.point, self.hash, self.reason)
        }
    }
}

impl std::error::Error for PointError {}

/// Line of a job's text that a point's `.param` line replaces.
pub const POINT_MARKER: &str = "{point}";

impl DeckJob {
    /// Check the job's shape: one `{point}` line, one value per parameter,
    /// named measures without repeats, a point budget above zero that the
    /// transient's stop time over its largest step does not pass.
    pub fn check(&self) -> Result<()> {
        let markers = self
            .text
            .lines()
            .filter(|line| line.trim() == POINT_MARKER)
            .count();
        if markers != 1 {
            bail!(
                "job {}: the deck holds {} lines {}, not one",
                self.name,
                markers,
                POINT_MARKER
            );
        }
        for name in &self.parameters {
            if name.is_empty()
                || name.contains(|character: char| {
                    character.is_whitespace() || matches!(character, '=' | '{' | '}')
                })
            {
                bail!(
                    "job {}: parameter name {:?} is not a plain word",
                    self.name,
                    name
                );
            }
        }
        for point in &self.points {
            if point.values.len() != self.parameters.len() {
                bail!(
                    "job {} point {}: {} values for {} parameters",
                    self.name,
                    point.label,
                    point.values.len(),
                    self.parameters.len()
                );
            }
            if let Some(value) = point.values.iter().find(|value| !value.is_finite()) {
                bail!(
                    "job {} point {}: value {} is not finite",
                    self.name,
                    point.label,
                    value
                );
            }
        }
        let mut seen = BTreeSet::new();
        for name in self.measure_names()? {
            if !seen.insert(name.clone()) {
                bail!("job {}: measure {} appears twice", self.name, name);
            }
        }
        if self.point_budget == 0 {
            bail!("job {}: point budget is 0", self.name);
        }
        // Check the bound per point where the transient takes parameters
        if self.text.lines().any(|line| line.trim_start().to_ascii_lowercase().starts_with(".tran") && line.contains('{')) {
            for point in &self.points {
                let name = format!("{} point {}", self.name, point.label);
                bound::check_point_bound(&name, &self.expand_transient(point), self.point_budget)?;
            }
        } else {
            bound::check_point_bound(&self.name, &self.text, self.point_budget)?;
        }
        Ok(())
    }

    /// The deck's text with each `{name}` of a parameter replaced by the
    /// point's value, for the transient's bound; an expression is left as it
    /// is, so the bound refuses it.
    fn expand_transient(&self, point: &Point) -> String {
        let mut text = self.text.clone();
        for (name, value) in self.parameters.iter().zip(&point.values) {
            text = text.replace(&format!("{{{name}}}"), &format_value(*value));
        }
        text
    }

    /// Result names: the second word of each measure, lower case as ngspice keeps it.
    pub fn measure_names(&self) -> Result<Vec<String>> {
        self.measures
            .iter()
            .map(|measure| {
                measure
                    .split_whitespace()
                    .nth(1)
                    .map(str::to_lowercase)
                    .with_context(|| {
                        format!("job {}: measure {:?} has no name", self.name, measure)
                    })
            })
            .collect()
    }

    /// The `.param` line of a point.
    pub fn parameter_line(&self, point: &Point) -> String {
        if self.parameters.is_empty() {
            return "* no parameters".to_string();
        }
        let assignments: Vec<String> = self
            .parameters
            .iter()
            .zip(&point.values)
            .map(|(name, value)| format!("{name}={}", format_value(*value)))
            .collect();
        format!(".param {}", assignments.join(" "))
    }

    /// The deck text of a point: the `{point}` line replaced by its `.param` line.
    pub fn expand(&self, point: &Point) -> String {
        let parameter_line = self.parameter_line(point);
        let mut text = String::with_capacity(self.text.len() + parameter_line.len());
        for line in self.text.lines() {
            if line.trim() == POINT_MARKER {
                text.push_str(&parameter_line);
            } else {
                text.push_str(line);
            }
            text.push('\n');
        }
        text
    }

    /// Deck hash of a point: SHA-256 over the expanded deck, the measures, the
    /// bytes of every include, the ngspice version and `MEASUREMENT_VERSION`.
    pub fn deck_hash(&self, point: &Point, ngspice_version: &str) -> Result<String> {
        let mut hasher = Sha256::new();
        let mut field = |bytes: &[u8]| {
            hasher.update((bytes.len() as u64).to_le_bytes());
            hasher.update(bytes);
        };
        field(b"ucslew deck");
        field(MEASUREMENT_VERSION.as_bytes());
        field(ngspice_version.as_bytes());
        field(self.expand(point).as_bytes());
        for measure in &self.measures {
            field(measure.as_bytes());
        }
        for include in &self.includes {
            let digest = cache::file_digest(include)
                .with_context(|| format!("job {}: include file", self.name))?;
            field(digest.as_bytes());
        }
        Ok(crate::digest::hex(&hasher.finalize()))
    }
}

/// One finite measure of a run's values; a missing or non-finite one fails.
pub fn measure(values: &BTreeMap<String, f64>, name: &str) -> Result<f64> {
    let value = *values.get(name).ok_or_else(|| anyhow::anyhow!("measure {name} is missing"))?;
    if !value.is_finite() {
        bail!("measure {name} is {value}, not a number");
    }
    Ok(value)
}

/// A number as ngspice reads it back exactly (shortest round-trip form).
pub fn format_value(value: f64) -> String {
    format!("{value:e}")
}

/// Decks shared by the simulator tests.
#[cfg(test)]
pub(crate) mod fixtures {
    use super::{DeckJob, Point};
    use std::path::{Path, PathBuf};

    /// A 1 ns ramp to `v` into 1 kOhm and 1 pF: after 20 time constants the
    /// source has delivered C x v, which ngspice reports as -C x v.
    pub const RC_DECK: &str = "rc charge\n{point}\nv1 in 0 pwl(0 0 1n {v})\nr1 in out 1k\nc1 out 0 1p\n.tran 10p 20n\n.save i(v1)\n.end\n";

    pub const RC_FARAD: f64 = 1e-12;

    pub fn rc_job(name: &str, volts: &[f64]) -> DeckJob {
        DeckJob {
            name: name.to_string(),
            text: RC_DECK.to_string(),
            parameters: vec!["v".to_string()],
            points: volts
                .iter()
                .map(|volts| Point {
                    label: format!("v={volts}"),
                    values: vec![*volts],
                })
                .collect(),
            measures: vec!["tran q integ i(v1) from=0 to=20n".to_string()],
            includes: Vec::new(),
            point_budget: 100_000,
            point_cost: 1,
        }
    }

    /// The kit folder ($PDK_ROOT/asap7); a missing variable fails the test.
    pub fn kit() -> PathBuf {
        let root = std::env::var_os("PDK_ROOT")
            .expect("PDK_ROOT is not set; the kit test needs the ASAP7 kit");
        PathBuf::from(root).join("asap7")
    }

    pub const NAND3: &str = "NAND3xp33_ASAP7_75t_R";

    /// Prepare NAND3xp33_ASAP7_75t_R from the kit's R netlist: its .subckt and
    /// its PM_ subcircuits, M lines renamed to N, W= dropped.
    pub fn nand3_netlist(folder: &Path) -> PathBuf {
        let source = kit().join("netlist/asap7sc7p5t_28_R.sp");
        let text = std::fs::read_to_string(&source)
            .unwrap_or_else(|error| panic!("cannot read {}: {error}", source.display()));
        let cell_header = format!(".subckt {NAND3} ");
        let parasitic_header = format!(".subckt PM_{NAND3}%");
        let mut netlist = String::new();
        let mut inside = false;
        for line in text.lines() {
            if line.starts_with(&cell_header) || line.starts_with(&parasitic_header) {
                inside = true;
            }
            if inside {
                let line = match line.strip_prefix('M') {
                    Some(rest) => format!("N{rest}"),
                    None => line.to_string(),
                };
                let words: Vec<&str> = line
                    .split_whitespace()
                    .filter(|word| !word.starts_with("W="))
                    .collect();
                netlist.push_str(&words.join(" "));
                netlist.push('\n');
                if line.trim_start().to_lowercase().starts_with(".ends") {
                    inside = false;
                }
            }
        }
        assert!(
            netlist.contains(&cell_header),
            "{NAND3} not found in {}",
            source.display()
        );
        assert_eq!(
            netlist.matches(".ends").count(),
            7,
            "cell and six PM_ subcircuits"
        );
        let path = folder.join("nand3.sp");
        std::fs::write(&path, netlist).unwrap();
        path
    }

    /// Pin A of NAND3xp33 with B = C = VDD = 0.7 V: one rising and one falling
    /// 10 ps edge (12.5 ps rail to rail), the output loaded with `load`.
    pub fn nand3_job(folder: &Path, loads: &[f64]) -> (DeckJob, Vec<PathBuf>) {
        let netlist = nand3_netlist(folder);
        let model = kit().join("models/ngspice/7nm_TT.pm");
        let osdi = kit().join("models/osdi/bsimcmg.osdi");
        let text = format!(
            "NAND3xp33 pin A charge\n.include {}\n.include {}\n{{point}}\n.param vdd=0.7 ramp=12.5p\n\
             vdd vdd 0 {{vdd}}\nvss vss 0 0\nvb b 0 {{vdd}}\nvc c 0 {{vdd}}\n\
             vpin a 0 pwl(0 0 50p 0 {{50p+ramp}} {{vdd}} 300p {{vdd}} {{300p+ramp}} 0)\n\
             x1 vss vdd a b c y {NAND3}\ncl y 0 {{load}}\n.tran 0.25p 550p\n.save i(vpin)\n.end\n",
            model.display(),
            netlist.display()
        );
        let job = DeckJob {
            name: format!("{NAND3}/A/switch"),
            text,
            parameters: vec!["load".to_string()],
            points: loads
                .iter()
                .map(|load| Point {
                    label: format!("load={load:e}"),
                    values: vec![*load],
                })
                .collect(),
            measures: vec![
                "tran q_rise integ i(vpin) from=48p to=212.5p".to_string(),
                "tran q_fall integ i(vpin) from=298p to=462.5p".to_string(),
            ],
            includes: vec![model, netlist, osdi.clone()],
            point_budget: 200_000,
            point_cost: 12,
        };
        (job, vec![osdi])
    }
}

#[cfg(test)]
mod tests {
    use super::fixtures::rc_job;
    use super::*;

    #[test]
    fn expand_replaces_the_point_line() {
        let job = rc_job("rc", &[0.5, 7e-13]);
        let deck = job.expand(&job.points[1]);
        assert!(
            deck.starts_with("rc charge\n.param v=7e-13\nv1 in 0"),
            "{deck}"
        );
        assert_eq!(job.measure_names().unwrap(), ["q"]);
        job.check().unwrap();
    }

    #[test]
    fn malformed_jobs_are_refused() {
        let mut job = rc_job("rc", &[0.5]);
        job.text = job.text.replace("{point}\n", "");
        assert!(
            job.check()
                .unwrap_err()
                .to_string()
                .contains("0 lines {point}")
        );
        let mut job = rc_job("rc", &[0.5]);
        job.text = job.text.replace("{point}\n", "{point}\n{point}\n");
        assert!(
            job.check()
                .unwrap_err()
                .to_string()
                .contains("2 lines {point}")
        );
        let mut job = rc_job("rc", &[0.5]);
        job.points[0].values.push(1.0);
        assert!(
            job.check()
                .unwrap_err()
                .to_string()
                .contains("2 values for 1 parameters")
        );
        let mut job = rc_job("rc", &[f64::NAN]);
        assert!(job.check().is_err());
        job.points[0].values[0] = 0.5;
        job.measures.push("tran Q find v(out) at=1n".to_string());
        assert!(
            job.check()
                .unwrap_err()
                .to_string()
                .contains("measure q appears twice")
        );
        let mut job = rc_job("rc", &[0.5]);
        job.measures = vec!["tran".to_string()];
        assert!(job.check().unwrap_err().to_string().contains("has no name"));
        let mut job = rc_job("rc", &[0.5]);
        job.point_budget = 0;
        assert!(job.check().is_err());

        // Parameter names that are not one plain word
        for name in ["", "a b", "a=b", "{v}", "v\t"] {
            eprintln!("parameter name {name:?}");
            let mut job = rc_job("rc", &[0.5]);
            job.parameters = vec![name.to_string()];
            let message = job.check().unwrap_err().to_string();
            assert!(message.contains(&format!("parameter name {name:?} is not a plain word")), "{message}");
        }
        let mut job = rc_job("rc", &[0.5]);
        job.parameters = vec!["v_in2".to_string()];
        job.check().unwrap();
    }

    #[test]
    fn parameter_transients_are_bounded_per_point() {
        // 100 steps past a budget of 100 000 at the second point only
        let mut job = rc_job("rc", &[0.5]);
        job.text = job.text.replace(".tran 10p 20n", ".tran {step} {stop} 0 {step}");
        job.parameters = vec!["v".to_string(), "step".to_string(), "stop".to_string()];
        job.points = vec![
            Point { label: "fine".to_string(), values: vec![0.5, 1e-12, 100e-9] },
            Point { label: "long".to_string(), values: vec![0.5, 1e-12, 100.1e-9] },
        ];
        let message = job.check().unwrap_err().to_string();
        eprintln!("{message}");
        assert!(message.starts_with("deck rc point long:") && message.contains("100100 time points"), "{message}");
        job.points.pop();
        job.check().unwrap();
        // An expression is not read
        job.text = job.text.replace("{stop}", "{stop*2}");
        assert!(job.check().unwrap_err().to_string().contains("cannot read"));
    }

    #[test]
    fn hash_covers_deck_measures_includes_and_version() {
        let folder = tempfile::tempdir().unwrap();
        let include = folder.path().join("model.pm");
        std::fs::write(&include, "* model A\n").unwrap();
        let mut job = rc_job("rc", &[0.5, 0.8]);
        job.includes = vec![include.clone()];
        let base = job.deck_hash(&job.points[0], "ngspice-45").unwrap();
        assert_eq!(base.len(), 64);
        assert_eq!(base, job.deck_hash(&job.points[0], "ngspice-45").unwrap());
        assert_ne!(base, job.deck_hash(&job.points[1], "ngspice-45").unwrap());
        assert_ne!(base, job.deck_hash(&job.points[0], "ngspice-44").unwrap());
        let mut other = job.clone();
        other.measures[0] = "tran q integ i(v1) from=0 to=10n".to_string();
        assert_ne!(
            base,
            other.deck_hash(&other.points[0], "ngspice-45").unwrap()
        );
        // A file with other bytes (files are hashed once per process and path)
        let second = folder.path().join("model_b.pm");
        std::fs::write(&second, "* model B\n").unwrap();
        let mut other = job.clone();
        other.includes = vec![second];
        assert_ne!(
            base,
            other.deck_hash(&other.points[0], "ngspice-45").unwrap()
        );
        // A missing include names the job and the file
        let mut other = job.clone();
        other.includes = vec![PathBuf::from("/nonexistent/nokit/7nm_TT.pm")];
        let error = format!(
            "{:#}",
            other.deck_hash(&other.points[0], "ngspice-45").unwrap_err()
        );
        assert!(
            error.contains("rc") && error.contains("/nonexistent/nokit/7nm_TT.pm"),
            "{error}"
        );
    }
}
