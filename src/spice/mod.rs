// Simulator: libngspice sessions, worker pool, result cache

pub mod batch;
pub mod cache;
pub mod ffi;
pub mod pool;
pub mod session;

use std::collections::BTreeMap;
use std::path::PathBuf;

/// Version of the measurement definitions; enters every deck hash.
pub const MEASUREMENT_VERSION: &str = "caps-1";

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
        write!(
            formatter,
            "{} at {} (deck {}): {}",
            self.job, self.point, self.hash, self.reason
        )
    }
}

impl std::error::Error for PointError {}
