// Transistor-level runs of gate netlists

pub mod cli;
pub mod deck;
pub mod ring;
pub mod run;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use crate::config::{Config, Corner, Flavour};
use crate::kit::KitFiles;
use crate::kit::header::KitLibrary;
use crate::kit::netlist::prepare_cells;
use crate::kit::thresholds::Thresholds;
use crate::liberty::header::Header;
use crate::spice::cache::Cache;
use crate::spice::pool::{Pool, PoolOptions};
use crate::spice::{DeckJob, Point, PointResult};
use crate::sta::sdc::{Constraints, read_sdc};
use crate::sta::verilog::{Netlist, read_verilog};
use deck::{CellModel, Circuit, DeckFields, deck_text};

pub use ring::{RingPeriod, RingRun, StageDelay, ring_period};
pub use run::{SpiceTiming, TimingRun, time_transistor_level};

/// A gate netlist to run at transistor level.
#[derive(Debug, Clone)]
pub struct SpiceDesign {
    pub netlist: PathBuf,
    pub sdc: PathBuf,
    pub flavour: String,
    pub corner: String,
    /// The input port that switches, needed when the netlist has several.
    pub input: Option<String>,
}

#[cfg(test)]
impl SpiceDesign {
    /// A test case at R and tt, with the SDC of the same stem.
    pub(crate) fn r_tt(netlist: PathBuf) -> SpiceDesign {
        SpiceDesign {
            sdc: netlist.with_extension("sdc"),
            netlist,
            flavour: "R".to_string(),
            corner: "tt".to_string(),
            input: None,
        }
    }
}

/// Everything a run of a design reads: the netlist bound to its cells, the
/// constraints, and the kit's files and thresholds at the flavour and corner.
pub(crate) struct Setup {
    pub design: SpiceDesign,
    pub netlist: Netlist,
    pub constraints: Constraints,
    pub kit: KitCells,
    /// The netlist's own cells, a part of the kit side's.
    pub cells: BTreeMap<String, CellModel>,
    pub circuit: Circuit,
    pub build: PathBuf,
}

/// The kit's side of a run at one flavour and corner: the named cells
/// prepared and bound to their Liberty pins, and the thresholds.
#[derive(Clone)]
pub(crate) struct KitCells {
    pub flavour: Flavour,
    pub corner: Corner,
    pub files: KitFiles,
    pub header: Header,
    pub thresholds: Thresholds,
    /// Kit Liberty files that hold the cells.
    pub liberty_files: Vec<PathBuf>,
    pub cells: BTreeMap<String, CellModel>,
    pub point_budget: usize,
}

impl KitCells {
    /// Reads pins, functions and thresholds from the kit's Liberty, and
    /// prepares the cells' subcircuits into build/kit/<flavour>/.
    pub fn load(config: &Config, flavour: &str, corner: &str, names: &[String], build: &Path) -> Result<KitCells> {
        let flavour = config.flavour(flavour)?.clone();
        let corner = config.corner(corner)?.clone();
        let kit = KitFiles::locate(config, &flavour, &corner)?;
        let library = KitLibrary::load(&config.kit.liberty, &flavour.vt, &corner.process, names)
            .with_context(|| format!("kit Liberty of flavour {} at {}", flavour.name, corner.name))?;
        let thresholds = Thresholds::from_header(&library.header)?;
        let mut liberty_files: Vec<PathBuf> = library.cells.iter().map(|kept| kept.source.clone()).collect();
        liberty_files.sort();
        liberty_files.dedup();

        // Prepare subcircuits and bind them to the pins
        let prepared = prepare_cells(&kit.netlist, names, &build.join("kit").join(&flavour.name))?;
        let mut cells = BTreeMap::new();
        for subcircuit in prepared {
            let kept =
                library.cells.iter().find(|kept| kept.cell.name == subcircuit.name).expect("every cell was loaded");
            let model = CellModel::new(&kept.cell, subcircuit, &kept.source.display().to_string())?;
            cells.insert(model.name.clone(), model);
        }
        Ok(KitCells {
            flavour,
            corner,
            files: kit,
            header: library.header,
            thresholds,
            liberty_files,
            cells,
            point_budget: config.capacitance.point_budget,
        })
    }
}

/// Seconds per time unit of a kit header.
pub(crate) fn time_unit(header: &Header) -> Result<f64> {
    match crate::spice::bound::spice_number(&header.time_unit) {
        Some(seconds) if seconds > 0.0 => Ok(seconds),
        _ => bail!("{}: time_unit {} is not a time", header.source, header.time_unit),
    }
}

impl Setup {
    /// Reads the design and the kit, and prepares the netlist's cells into
    /// build/kit/<flavour>/.
    pub fn new(config: &Config, design: &SpiceDesign, build: &Path) -> Result<Setup> {
        let flavour = config.flavour(&design.flavour)?;
        let netlist = read_verilog(&design.netlist)?;
        let constraints = read_sdc(&design.sdc, &netlist)?;

        // Collect the cells, each of the flavour
        let mut names: Vec<String> = Vec::new();
        for instance in &netlist.instances {
            if !instance.cell.ends_with(&flavour.suffix) {
                bail!(
                    "{}:{}: cell {} of instance {} is not of flavour {} (suffix {})",
                    netlist.origin,
                    instance.line,
                    instance.cell,
                    instance.name,
                    flavour.name,
                    flavour.suffix
                );
            }
            if !names.contains(&instance.cell) {
                names.push(instance.cell.clone());
            }
        }
        if names.is_empty() {
            bail!("{}: the netlist has no instances", netlist.origin);
        }
        let kit = KitCells::load(config, &design.flavour, &design.corner, &names, build)?;
        Setup::assemble(design.clone(), netlist, constraints, &kit, build)
    }

    /// Binds a read netlist to cells already prepared; a cell of the netlist
    /// that the kit side lacks fails by name.
    pub fn assemble(
        design: SpiceDesign,
        netlist: Netlist,
        constraints: Constraints,
        kit: &KitCells,
        build: &Path,
    ) -> Result<Setup> {
        let mut cells = BTreeMap::new();
        for instance in &netlist.instances {
            let model = kit.cells.get(&instance.cell).ok_or_else(|| {
                anyhow::anyhow!("{}:{}: cell {} was not prepared", netlist.origin, instance.line, instance.cell)
            })?;
            cells.insert(instance.cell.clone(), model.clone());
        }
        let circuit = Circuit::new(&netlist, &cells)?;
        Ok(Setup { design, netlist, constraints, kit: kit.clone(), cells, circuit, build: build.to_path_buf() })
    }

    /// Seconds per library time unit.
    pub fn time_unit(&self) -> Result<f64> {
        time_unit(&self.kit.header)
    }

    /// Capacitor value per output port with a load, from the SDC's `set_load`:
    /// in fF or pF as written where the library unit is 1 fF or 1 pF.
    pub fn loads(&self) -> Result<Vec<(String, String)>> {
        let farads = self.kit.header.capacitance_farads()?;
        let suffix = match farads {
            1e-15 => Some("f"),
            1e-12 => Some("p"),
            _ => None,
        };
        Ok(self
            .constraints
            .load
            .iter()
            .filter(|(_, load)| **load > 0.0)
            .map(|(port, load)| {
                let value = match suffix {
                    Some(suffix) => format!("{load}{suffix}"),
                    None => crate::spice::format_value(load * farads),
                };
                (port.clone(), value)
            })
            .collect())
    }

    /// The deck fields that every run of the design shares.
    pub fn fields<'a>(&'a self, purpose: &'a str) -> Result<DeckFields<'a>> {
        Ok(DeckFields {
            purpose,
            netlist: &self.design.netlist,
            flavour: &self.kit.flavour.name,
            corner: &self.kit.corner.name,
            model_card: &self.kit.files.model_card,
            osdi: &self.kit.files.osdi,
            vdd: self.kit.corner.vdd,
            temperature: self.kit.corner.temperature,
            options: "",
            inputs: Vec::new(),
            loads: self.loads()?,
            start: Vec::new(),
            saved: Vec::new(),
            step: 0.0,
            stop: 0.0,
        })
    }

    /// A one-point job of a deck.
    pub fn job(&self, name: &str, fields: &DeckFields, measures: Vec<String>) -> Result<DeckJob> {
        let text = deck_text(&self.circuit, &self.cells, fields)?;
        let mut includes: Vec<PathBuf> = self.cells.values().map(|cell| cell.prepared.path.clone()).collect();
        includes.extend([self.kit.files.model_card.clone(), self.kit.files.osdi.clone()]);
        let job = DeckJob {
            name: name.to_string(),
            text,
            parameters: Vec::new(),
            points: vec![Point { label: format!("{}_{}", self.kit.flavour.name, self.kit.corner.name), values: Vec::new() }],
            measures,
            includes,
            point_budget: self.kit.point_budget,
            point_cost: self.cells.values().map(|cell| cell.prepared.transistors).sum(),
        };
        job.check()?;
        Ok(job)
    }

    /// Writes a job's deck, with its measures as `.meas` lines, to
    /// build/spice/<netlist>_<flavour>_<corner><suffix>_<hash>.sp.
    ///
    /// The name ends in the first 12 digits of the text's SHA-256, so two runs
    /// of one netlist with other constraints never write the same file, and a
    /// printed deck path always holds the deck that was run.
    pub fn write_deck(&self, job: &DeckJob, suffix: &str) -> Result<PathBuf> {
        let stem = self.design.netlist.file_stem().map(|stem| stem.to_string_lossy().into_owned()).unwrap_or_default();
        let folder = self.build.join("spice");
        std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
        let text = crate::spice::batch::deck_with_measures(&job.expand(&job.points[0]), &job.measures)?;
        let hash = crate::digest::sha256_hex(text.as_bytes());
        let path =
            folder.join(format!("{stem}_{}_{}{suffix}_{}.sp", self.kit.flavour.name, self.kit.corner.name, &hash[..12]));
        crate::files::write_atomically(&path, text.as_bytes())?;
        Ok(path)
    }

    /// Runs a one-point job in a pool of `workers` on build/run and build/cache,
    /// showing its progress through simulated time.
    pub fn run(&self, job: &DeckJob, workers: usize) -> Result<PointResult, crate::spice::PointError> {
        match open_pool(&self.build, std::slice::from_ref(&self.kit.files.osdi), workers) {
            Ok(pool) => pool.run_one(job),
            Err(error) => Err(pool_error(job, &error)),
        }
    }
}

/// A pool of `workers` on build/run and build/cache whose sessions load the OSDI files.
pub(crate) fn open_pool(build: &Path, osdi: &[PathBuf], workers: usize) -> Result<Pool> {
    let cache = Cache::open(build.join("cache"))?;
    Pool::new(PoolOptions {
        workers,
        run_root: build.join("run"),
        osdi: osdi.to_vec(),
        library: None,
        cache: Some(cache),
    })
}

/// The failure of a job whose pool did not start.
fn pool_error(job: &DeckJob, error: &anyhow::Error) -> crate::spice::PointError {
    crate::spice::PointError {
        job: job.name.clone(),
        point: job.points[0].label.clone(),
        hash: String::new(),
        reason: format!("{error:#}"),
    }
}

/// Runs planned one-point jobs together in one pool of `workers` on
/// build/run and build/cache; results in job order. A pool that does not
/// start fails every job with its reason.
pub fn run_jobs(
    build: &Path,
    osdi: &[PathBuf],
    workers: usize,
    jobs: &[DeckJob],
) -> Vec<Result<PointResult, crate::spice::PointError>> {
    assert!(jobs.iter().all(|job| job.points.len() == 1), "every job has one point");
    if jobs.is_empty() {
        return Vec::new();
    }
    match open_pool(build, osdi, workers) {
        Ok(pool) => pool.run(jobs).into_iter().map(|mut points| points.remove(0)).collect(),
        Err(error) => jobs.iter().map(|job| Err(pool_error(job, &error))).collect(),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use run::{estimate, plan};

    /// Writes the deck of a netlist copy under an SDC with the given input transition.
    fn deck_with_transition(folder: &Path, build: &Path, transition_ps: f64) -> (PathBuf, String) {
        let case = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/chains");
        let netlist = folder.join("nand3_fanout1.v");
        std::fs::copy(case.join("nand3_fanout1.v"), &netlist).unwrap();
        let sdc = std::fs::read_to_string(case.join("nand3_fanout1.sdc")).unwrap();
        std::fs::write(netlist.with_extension("sdc"), sdc.replace("set_input_transition 10", &format!("set_input_transition {transition_ps}")))
            .unwrap();
        let config = Config::load(None).unwrap();
        let setup = Setup::new(&config, &SpiceDesign::r_tt(netlist), build).unwrap();
        let planned = plan(&setup, &estimate(&setup).unwrap()).unwrap();
        let path = setup.write_deck(&planned.job, "").unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        (path, text)
    }

    #[test]
    fn jobs_run_together_in_job_order() {
        use crate::spice::fixtures::{RC_FARAD, rc_job};
        let build = tempfile::tempdir().unwrap();
        let jobs = [rc_job("first", &[0.3]), rc_job("second", &[0.7]), rc_job("third", &[0.5])];

        eprintln!("three jobs on two workers");
        let results = run_jobs(build.path(), &[], 2, &jobs);
        assert_eq!(results.len(), 3);
        for ((job, result), volts) in jobs.iter().zip(&results).zip([0.3, 0.7, 0.5]) {
            let charge = result.as_ref().unwrap_or_else(|error| panic!("{error}")).values["q"];
            eprintln!("{}: q {charge:e} C at {volts} V", job.name);
            assert!((charge / (-RC_FARAD * volts) - 1.0).abs() < 1e-3, "{}", job.name);
        }
        assert!(build.path().join("cache").is_dir() && build.path().join("run/w01").is_dir());

        // No job starts no pool; a pool that does not start fails every job
        assert!(run_jobs(&build.path().join("none"), &[], 2, &[]).is_empty());
        assert!(!build.path().join("none").exists());
        let missing = [PathBuf::from("/nonexistent/nokit/bsimcmg.osdi")];
        let results = run_jobs(&build.path().join("missing"), &missing, 2, &jobs);
        assert_eq!(results.len(), 3);
        for (job, result) in jobs.iter().zip(&results) {
            let error = result.as_ref().unwrap_err();
            eprintln!("{error}");
            assert_eq!(error.job, job.name);
            assert!(error.reason.contains("/nonexistent/nokit/bsimcmg.osdi"), "{error}");
        }
    }

    #[test]
    fn decks_of_one_netlist_under_other_constraints_keep_their_own_files() {
        let folder = tempfile::tempdir().unwrap();
        let build = folder.path().join("build");

        eprintln!("writing nand3_fanout1 under a 10 ps and a 20 ps input transition");
        let (fast, fast_text) = deck_with_transition(folder.path(), &build, 10.0);
        let (slow, slow_text) = deck_with_transition(folder.path(), &build, 20.0);
        eprintln!("{}\n{}", fast.display(), slow.display());
        assert_ne!(fast, slow);
        assert_ne!(fast_text, slow_text);
        assert_eq!(std::fs::read_to_string(&fast).unwrap(), fast_text, "the second run left the first deck alone");

        // Name each deck by its text
        let name = fast.file_name().unwrap().to_string_lossy().into_owned();
        let hash = crate::digest::sha256_hex(fast_text.as_bytes());
        assert_eq!(name, format!("nand3_fanout1_R_tt_{}.sp", &hash[..12]));

        eprintln!("writing the 10 ps deck again");
        let (again, _) = deck_with_transition(folder.path(), &build, 10.0);
        assert_eq!(again, fast);
    }
}
