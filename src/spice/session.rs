// Simulator session: one private copy of libngspice

use std::cell::RefCell;
use std::collections::{BTreeMap, HashSet};
use std::ffi::{CStr, c_char, c_int, c_void};
use std::path::{Path, PathBuf};
use std::sync::{Arc, Condvar, Mutex, MutexGuard, Once, OnceLock};

use anyhow::{Context, Result, bail};

use super::ffi::{Callbacks, Library, NgBool, VecInfoAll, VecValuesAll};
use super::format_value;

/// Environment variable naming the libngspice to copy.
pub const LIBRARY_VARIABLE: &str = "UCSLEW_LIBNGSPICE";

/// libngspice used when the variable is unset.
pub const DEFAULT_LIBRARY: &str = "/usr/local/lib/libngspice.so";

/// Error lines kept in a failure's reason.
const REASON_LINES: usize = 6;

/// The libngspice to copy: the explicit path, else $UCSLEW_LIBNGSPICE, else the default.
pub fn library_source(explicit: Option<&Path>) -> PathBuf {
    match explicit {
        Some(path) => path.to_path_buf(),
        None => std::env::var_os(LIBRARY_VARIABLE)
            .map(PathBuf::from)
            .unwrap_or_else(|| PathBuf::from(DEFAULT_LIBRARY)),
    }
}

/// Polls of ngspice's running flag after a run's end callback, 100 us apart.
const THREAD_EXIT_POLLS: usize = 100_000;

/// What ngspice's background thread is doing.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Background {
    Idle,
    Requested,
    Running,
    Ended,
}

/// Everything the callbacks report, per step (load, point, command).
#[derive(Debug)]
struct State {
    log: Vec<String>,
    first_error: Option<usize>,
    dead: bool,
    exit_status: Option<i32>,
    vectors: Vec<String>,
    accepted: usize,
    budget: Option<usize>,
    over_budget: bool,
    background: Background,
    threads: usize,
    /// Latest status text of the background thread, not yet passed on.
    status: Option<String>,
}

impl State {
    fn new() -> State {
        State {
            log: Vec::new(),
            first_error: None,
            dead: false,
            exit_status: None,
            vectors: Vec::new(),
            accepted: 0,
            budget: None,
            over_budget: false,
            background: Background::Idle,
            threads: 0,
            status: None,
        }
    }

    /// Clear everything but the dead flag.
    fn begin(&mut self, budget: Option<usize>) {
        self.log.clear();
        self.first_error = None;
        self.vectors.clear();
        self.accepted = 0;
        self.budget = budget;
        self.over_budget = false;
        self.status = None;
    }
}

/// State shared with ngspice's threads through the callbacks' user data.
struct Shared {
    state: Mutex<State>,
    changed: Condvar,
}

impl Shared {
    fn lock(&self) -> MutexGuard<'_, State> {
        self.state
            .lock()
            .unwrap_or_else(|poisoned| poisoned.into_inner())
    }
}

/// The session behind a callback's user data.
///
/// # Safety
/// `user` is the `Arc<Shared>` pointer given to ngSpice_Init; the session keeps
/// one count of it for as long as the copy is loaded.
unsafe fn shared<'a>(user: *mut c_void) -> &'a Shared {
    unsafe { &*(user as *const Shared) }
}

/// Counts a background thread out when the thread exits.
///
/// ngspice's background threads are detached and still run library code after
/// they report their end, so a copy is unloaded only once every such thread
/// has run its thread-local destructors.
struct ThreadExit(Arc<Shared>);

impl Drop for ThreadExit {
    fn drop(&mut self) {
        let mut state = self.0.lock();
        state.threads -= 1;
        self.0.changed.notify_all();
    }
}

thread_local! {
    static THREAD_EXIT: RefCell<Option<ThreadExit>> = const { RefCell::new(None) };
}

/// A C string as text (empty for null).
unsafe fn text(pointer: *const c_char) -> String {
    if pointer.is_null() {
        String::new()
    } else {
        unsafe { CStr::from_ptr(pointer) }
            .to_string_lossy()
            .into_owned()
    }
}

// Collect output lines
unsafe extern "C" fn on_char(line: *mut c_char, _id: c_int, user: *mut c_void) -> c_int {
    let shared = unsafe { shared(user) };
    let line = unsafe { text(line) };
    let mut state = shared.lock();
    let failed = line.starts_with("stderr Error")
        || line.contains("simulation(s) aborted")
        || line.contains("Timestep too small");
    if failed && state.first_error.is_none() {
        state.first_error = Some(state.log.len());
    }
    // ngspice prints these just before it asks to be detached
    if line.contains("cannot recover and awaits to be reset or detached")
        || line.contains("'quit' asks for resetting or detaching")
    {
        state.dead = true;
        shared.changed.notify_all();
    }
    state.log.push(line);
    0
}

// Keep status text and wake the waiting run
unsafe extern "C" fn on_status(status: *mut c_char, _id: c_int, user: *mut c_void) -> c_int {
    let shared = unsafe { shared(user) };
    let status = unsafe { text(status) };
    let mut state = shared.lock();
    state.log.push(format!("status {status}"));
    state.status = Some(status);
    shared.changed.notify_all();
    0
}

// Mark the session dead
unsafe extern "C" fn on_exit(
    status: c_int,
    _immediate: NgBool,
    quit: NgBool,
    _id: c_int,
    user: *mut c_void,
) -> c_int {
    let shared = unsafe { shared(user) };
    let mut state = shared.lock();
    state.dead = true;
    state.exit_status = Some(status);
    state
        .log
        .push(format!("controlled exit, status {status}, quit {quit}"));
    shared.changed.notify_all();
    0
}

// Count accepted time points
unsafe extern "C" fn on_data(
    _values: *mut VecValuesAll,
    _count: c_int,
    _id: c_int,
    user: *mut c_void,
) -> c_int {
    let shared = unsafe { shared(user) };
    let mut state = shared.lock();
    state.accepted += 1;
    if let Some(budget) = state.budget
        && state.accepted > budget
        && !state.over_budget
    {
        state.over_budget = true;
        shared.changed.notify_all();
    }
    0
}

// Record vector names
unsafe extern "C" fn on_init_data(plot: *mut VecInfoAll, _id: c_int, user: *mut c_void) -> c_int {
    let shared = unsafe { shared(user) };
    let mut names = Vec::new();
    if !plot.is_null() {
        let plot = unsafe { &*plot };
        for index in 0..plot.count.max(0) as usize {
            let vector = unsafe { *plot.vectors.add(index) };
            if !vector.is_null() {
                names.push(unsafe { text((*vector).name) });
            }
        }
    }
    shared.lock().vectors = names;
    0
}

// Track the background thread: false when it starts, true when it ends
unsafe extern "C" fn on_background(ended: NgBool, _id: c_int, user: *mut c_void) -> c_int {
    let shared = unsafe { shared(user) };
    if !ended {
        // Count this thread in until it exits
        let owner = unsafe {
            Arc::increment_strong_count(user as *const Shared);
            Arc::from_raw(user as *const Shared)
        };
        shared.lock().threads += 1;
        THREAD_EXIT.with(|slot| *slot.borrow_mut() = Some(ThreadExit(owner)));
    }
    let mut state = shared.lock();
    state.background = if ended {
        Background::Ended
    } else {
        Background::Running
    };
    shared.changed.notify_all();
    0
}

/// Paths loaded by this process; dlopen of a loaded path returns the old copy.
fn loaded_paths() -> &'static Mutex<HashSet<PathBuf>> {
    static LOADED: OnceLock<Mutex<HashSet<PathBuf>>> = OnceLock::new();
    LOADED.get_or_init(Default::default)
}

/// Copy a file into place through a temporary name, so a copy that another
/// process has mapped is never rewritten in place.
fn copy_into(source: &Path, target: &Path) -> Result<()> {
    let bytes = std::fs::read(source).with_context(|| format!("cannot read {}", source.display()))?;
    crate::files::write_atomically(target, &bytes)
}

/// File name of a copy: `stem.ext` for the first load, `stem-N.ext` after.
fn copy_name(source: &Path, generation: usize) -> Result<String> {
    let name = source
        .file_name()
        .and_then(|name| name.to_str())
        .with_context(|| format!("{} has no file name", source.display()))?;
    if generation == 0 {
        return Ok(name.to_string());
    }
    Ok(match name.split_once('.') {
        Some((stem, extension)) => format!("{stem}-{generation}.{extension}"),
        None => format!("{name}-{generation}"),
    })
}

/// One loaded simulator.
pub struct Session {
    library: Option<Library>,
    shared: Arc<Shared>,
    folder: PathBuf,
    circuit_loaded: bool,
    copies: Vec<PathBuf>,
}

impl Session {
    /// Copy libngspice and the OSDI files into `folder`, load the copy,
    /// initialise it and load each OSDI file once.
    pub fn open(folder: &Path, library: &Path, osdi: &[PathBuf]) -> Result<Session> {
        // Check sources
        if !library.is_file() {
            bail!(
                "libngspice not found: {} (set {} to its path)",
                library.display(),
                LIBRARY_VARIABLE
            );
        }
        for file in osdi {
            if !file.is_file() {
                bail!("OSDI file not found: {}", file.display());
            }
        }
        std::fs::create_dir_all(folder)
            .with_context(|| format!("cannot create run folder {}", folder.display()))?;
        let folder = std::path::absolute(folder)
            .with_context(|| format!("cannot resolve run folder {}", folder.display()))?;

        // Pick copy names not loaded before. libngspice keeps its circuit and plot
        // state in globals, so each session loads its own copy with RTLD_LOCAL; the
        // OSDI files are copied too, since a shared handle would share their log pointer.
        let (library_copy, osdi_copies) = {
            let mut loaded = loaded_paths()
                .lock()
                .unwrap_or_else(|poisoned| poisoned.into_inner());
            let mut generation = 0;
            loop {
                let library_copy = folder.join(copy_name(library, generation)?);
                let osdi_copies = osdi
                    .iter()
                    .map(|file| Ok(folder.join(copy_name(file, generation)?)))
                    .collect::<Result<Vec<_>>>()?;
                if !loaded.contains(&library_copy)
                    && osdi_copies.iter().all(|copy| !loaded.contains(copy))
                {
                    loaded.insert(library_copy.clone());
                    loaded.extend(osdi_copies.iter().cloned());
                    break (library_copy, osdi_copies);
                }
                generation += 1;
            }
        };

        // Copy files
        copy_into(library, &library_copy)?;
        for (source, copy) in osdi.iter().zip(&osdi_copies) {
            copy_into(source, copy)?;
        }

        // Load the copy
        set_single_thread();
        let loaded = unsafe { Library::open(&library_copy)? };
        let shared = Arc::new(Shared {
            state: Mutex::new(State::new()),
            changed: Condvar::new(),
        });
        let user_data = Arc::as_ptr(&shared) as *mut c_void;
        let mut session = Session {
            library: Some(loaded),
            shared,
            folder,
            circuit_loaded: false,
            copies: std::iter::once(library_copy.clone()).chain(osdi_copies.iter().cloned()).collect(),
        };
        let callbacks = Callbacks {
            send_char: on_char,
            send_stat: on_status,
            controlled_exit: on_exit,
            send_data: on_data,
            send_init_data: on_init_data,
            background_running: on_background,
            user_data,
        };
        session.state().begin(None);
        let status = unsafe { session.library()?.init(&callbacks) };
        if status != 0 {
            bail!(
                "{}: ngSpice_Init returned {}",
                library_copy.display(),
                status
            );
        }
        session.check_step().map_err(|reason| {
            anyhow::anyhow!("{}: ngSpice_Init: {}", library_copy.display(), reason)
        })?;

        // Run on one thread (ngspice sets two OpenMP threads unless told)
        session.command("set num_threads=1")?;

        // Load the OSDI copies
        for copy in &osdi_copies {
            session
                .command(&format!("osdi {}", copy.display()))
                .with_context(|| format!("cannot load OSDI file {}", copy.display()))?;
        }
        Ok(session)
    }

    fn state(&self) -> MutexGuard<'_, State> {
        self.shared.lock()
    }

    fn library(&self) -> Result<&Library> {
        if self.is_dead() {
            bail!("the session has exited; load a fresh copy");
        }
        self.library.as_ref().context("the session has no library")
    }

    /// The run folder of this session.
    pub fn folder(&self) -> &Path {
        &self.folder
    }

    /// The loaded copy of libngspice.
    pub fn library_path(&self) -> Option<&Path> {
        self.library.as_ref().map(|library| library.path())
    }

    /// True while a circuit is loaded in a live session.
    pub fn has_circuit(&self) -> bool {
        self.circuit_loaded && !self.is_dead()
    }

    /// True once ngspice asked to be detached (ControlledExit).
    pub fn is_dead(&self) -> bool {
        self.state().dead
    }

    /// Output lines of the last step.
    pub fn log(&self) -> Vec<String> {
        self.state().log.clone()
    }

    /// Time points the last run accepted.
    pub fn accepted_points(&self) -> usize {
        self.state().accepted
    }

    /// Vector names of the last run's plot.
    pub fn vectors(&self) -> Vec<String> {
        self.state().vectors.clone()
    }

    /// Failure reason of the step just done, if any.
    fn check_step(&self) -> std::result::Result<(), String> {
        let state = self.state();
        if state.dead {
            let status = state
                .exit_status
                .map(|status| format!(" (status {status})"))
                .unwrap_or_default();
            return Err(format!(
                "ngspice asked to be detached{status}: {}",
                last_lines(&state.log)
            ));
        }
        if let Some(first) = state.first_error {
            let end = (first + REASON_LINES).min(state.log.len());
            return Err(state.log[first..end]
                .iter()
                .map(|line| line.trim())
                .collect::<Vec<_>>()
                .join("; "));
        }
        Ok(())
    }

    /// Send one command as a step of its own; fails on an error line or an exit.
    pub fn command(&mut self, text: &str) -> Result<()> {
        self.state().begin(None);
        let status = self.library()?.command(text)?;
        if let Err(reason) = self.check_step() {
            bail!("command {text:?}: {reason}");
        }
        if status != 0 {
            bail!("command {text:?}: ngspice returned {status}");
        }
        Ok(())
    }

    /// Send a command within a step, keeping the step's log and errors.
    fn send(&self, text: &str) -> std::result::Result<(), String> {
        let library = self.library().map_err(|error| error.to_string())?;
        match library.command(text) {
            Ok(0) => Ok(()),
            Ok(status) => Err(format!("command {text:?}: ngspice returned {status}")),
            Err(error) => Err(error.to_string()),
        }
    }

    /// ngspice's version text: the lines of `version -s` without the
    /// manual and bug-report addresses.
    pub fn version(&mut self) -> Result<String> {
        self.command("version -s")?;
        let lines: Vec<String> = self
            .log()
            .iter()
            .filter_map(|line| line.strip_prefix("stdout "))
            .map(|line| line.trim().to_string())
            .filter(|line| {
                line.chars().any(|character| character.is_alphanumeric())
                    && !line.contains("Please")
            })
            .collect();
        if lines.is_empty() {
            bail!("`version -s` printed nothing");
        }
        Ok(lines.join("\n"))
    }

    /// Load a circuit (replacing the one loaded before).
    pub fn load(&mut self, deck: &str) -> std::result::Result<(), String> {
        self.unload();
        self.state().begin(None);
        let lines: Vec<&str> = deck.lines().collect();
        self.circuit_loaded = true;
        let library = self.library().map_err(|error| error.to_string())?;
        let status = library.circuit(&lines).map_err(|error| error.to_string())?;
        self.check_step()?;
        if status != 0 {
            return Err(format!(
                "ngSpice_Circ returned {status}: {}",
                last_lines(&self.log())
            ));
        }
        Ok(())
    }

    /// Remove the loaded circuit, if any.
    pub fn unload(&mut self) {
        if self.circuit_loaded && !self.is_dead() {
            // An error here (no circuit after a failed load) changes nothing
            let _ = self.command("remcirc");
        }
        self.circuit_loaded = false;
    }

    /// Run the loaded circuit at one point and measure it.
    ///
    /// `assignments` are sent with `alterparam` first (none for the point the
    /// circuit was loaded with). A run past `budget` accepted time points is
    /// halted and fails. `watch` gets the background thread's status texts
    /// ("tran: 45.3%", "--ready--") on the calling thread while the run goes on.
    pub fn run(
        &mut self,
        assignments: &[(&str, f64)],
        measures: &[String],
        budget: usize,
        watch: &dyn Fn(&str),
    ) -> std::result::Result<BTreeMap<String, f64>, String> {
        let outcome = self.run_point(assignments, measures, budget, watch);
        // Keep one plot at a time
        if !self.is_dead() {
            let _ = self.send("destroy all");
        }
        outcome
    }

    fn run_point(
        &mut self,
        assignments: &[(&str, f64)],
        measures: &[String],
        budget: usize,
        watch: &dyn Fn(&str),
    ) -> std::result::Result<BTreeMap<String, f64>, String> {
        if !self.circuit_loaded {
            return Err("no circuit loaded".to_string());
        }
        self.state().begin(Some(budget));

        // Set the point
        for (name, value) in assignments {
            self.send(&format!("alterparam {name}={}", format_value(*value)))?;
        }
        self.send("reset")?;
        self.check_step()?;

        // Run in the background thread and wait for its end
        if self.library().map_err(|error| error.to_string())?.running() {
            return Err("ngspice's background thread is still running".to_string());
        }
        {
            // Pass on only the status of this run
            let mut state = self.state();
            state.background = Background::Requested;
            state.status = None;
        }
        self.send("bg_run")?;
        let mut halted = false;
        {
            let shared = Arc::clone(&self.shared);
            let mut state = shared.lock();
            loop {
                // Pass status on before the end, which follows the last one
                if let Some(status) = state.status.take() {
                    drop(state);
                    watch(&status);
                    state = shared.lock();
                    continue;
                }
                if state.background == Background::Ended || state.dead {
                    break;
                }
                if state.over_budget && !halted {
                    // bg_halt is sent from this thread, never from a callback
                    drop(state);
                    halted = true;
                    self.send("bg_halt")?;
                    state = shared.lock();
                    continue;
                }
                state = shared
                    .changed
                    .wait(state)
                    .unwrap_or_else(|poisoned| poisoned.into_inner());
            }
            if state.background == Background::Ended {
                state.background = Background::Idle;
            }
            if state.over_budget {
                return Err(format!(
                    "point budget of {budget} accepted time points exceeded after {} points; run halted",
                    state.accepted
                ));
            }
        }
        self.wait_for_thread_exit()?;
        self.check_step()?;

        // Read each measure
        let plot = self
            .library()
            .map_err(|error| error.to_string())?
            .current_plot()
            .ok_or_else(|| "ngspice has no current plot".to_string())?;
        let mut values = BTreeMap::new();
        for measure in measures {
            let name = measure
                .split_whitespace()
                .nth(1)
                .ok_or_else(|| format!("measure {measure:?} has no name"))?
                .to_lowercase();
            let before = self.state().log.len();
            self.send(&format!("meas {measure}"))?;
            let vector = self
                .library()
                .map_err(|error| error.to_string())?
                .vector(&format!("{plot}.{name}"))
                .map_err(|error| error.to_string())?;
            let printed = || last_lines(&self.state().log[before..]);
            let value = match vector.as_deref() {
                Some([value, ..]) => *value,
                _ => return Err(format!("measure {name} failed: {}", printed())),
            };
            if !value.is_finite() {
                return Err(format!("measure {name} = {value}: {}", printed()));
            }
            values.insert(name, value);
        }
        self.check_step()?;
        Ok(values)
    }

    /// Waits until ngspice counts its background thread as ended, so that no
    /// command reaches ngspice while the thread is still running; ngspice
    /// halts a running thread when a command arrives. This wait came in after
    /// a table transient ended early with no error, but a later one ended
    /// early with it in place, so it is not the cure; the table runs run a
    /// failed point once more instead.
    fn wait_for_thread_exit(&self) -> std::result::Result<(), String> {
        let library = self.library().map_err(|error| error.to_string())?;
        // Bound by count: the flag clears within microseconds of the callback
        for _ in 0..THREAD_EXIT_POLLS {
            if !library.running() {
                return Ok(());
            }
            std::thread::sleep(std::time::Duration::from_micros(100));
        }
        Err(format!("ngspice's background thread still ran {THREAD_EXIT_POLLS} polls after its end callback"))
    }

    /// Write a failed point's deck (`name.sp`) and the last step's log
    /// (`name.log`) into the run folder; returns the deck's path.
    pub fn save_failure(&self, name: &str, deck: &str) -> Result<PathBuf> {
        let file_name: String = name
            .chars()
            .map(|character| {
                if character.is_ascii_alphanumeric() || matches!(character, '-' | '.') {
                    character
                } else {
                    '_'
                }
            })
            .collect();
        let deck_path = self.folder.join(format!("{file_name}.sp"));
        std::fs::write(&deck_path, deck)
            .with_context(|| format!("cannot write {}", deck_path.display()))?;
        let log_path = self.folder.join(format!("{file_name}.log"));
        let mut text = self.log().join("\n");
        text.push('\n');
        std::fs::write(&log_path, text)
            .with_context(|| format!("cannot write {}", log_path.display()))?;
        Ok(deck_path)
    }
}

impl Drop for Session {
    fn drop(&mut self) {
        let (dead, background) = {
            let state = self.state();
            (state.dead, state.background)
        };
        if matches!(background, Background::Requested | Background::Running) {
            // A background run that never reported its end may still call
            // back, so the copy and its state stay loaded
            std::mem::forget(self.library.take());
            std::mem::forget(Arc::clone(&self.shared));
            return;
        }
        if !dead {
            self.unload();
        }
        // Wait until every background thread has left the library
        let mut state = self.shared.lock();
        while state.threads > 0 {
            state = self
                .shared
                .changed
                .wait(state)
                .unwrap_or_else(|poisoned| poisoned.into_inner());
        }
        drop(state);
        if let Some(library) = self.library.take() {
            // SAFETY: no thread of this copy runs and no callback follows; after
            // a ControlledExit, ngspice asks its caller to unload it like this
            unsafe { library.close() };
        }
        // Remove the copies; their names stay taken for this process
        for copy in &self.copies {
            let _ = std::fs::remove_file(copy);
        }
    }
}

/// The last few log lines, joined.
fn last_lines(log: &[String]) -> String {
    let start = log.len().saturating_sub(REASON_LINES);
    log[start..]
        .iter()
        .map(|line| line.trim())
        .collect::<Vec<_>>()
        .join("; ")
}

/// Set OMP_NUM_THREADS=1 before the first copy loads (libgomp reads it when it
/// is loaded), so each ngspice run uses one thread.
fn set_single_thread() {
    static SET: Once = Once::new();
    SET.call_once(|| {
        // SAFETY: set once, before any copy of libngspice or libgomp is loaded
        unsafe { std::env::set_var("OMP_NUM_THREADS", "1") };
    });
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::fixtures::{RC_FARAD, rc_job};

    fn open(folder: &Path) -> Session {
        Session::open(folder, &library_source(None), &[]).expect("libngspice loads")
    }

    #[test]
    fn missing_library_is_named() {
        let folder = tempfile::tempdir().unwrap();
        let missing = Path::new("/nonexistent/nokit/libngspice.so");
        let error = Session::open(folder.path(), missing, &[])
            .err()
            .expect("no library, no session");
        assert!(
            error
                .to_string()
                .contains("/nonexistent/nokit/libngspice.so"),
            "{error}"
        );
    }

    #[test]
    fn alterparam_sets_the_second_point() {
        let folder = tempfile::tempdir().unwrap();
        let mut session = open(folder.path());
        assert!(session.version().unwrap().contains("ngspice"));
        let job = rc_job("rc", &[0.5, 0.8]);
        session.load(&job.expand(&job.points[0])).unwrap();
        let first = session.run(&[], &job.measures, job.point_budget, &|_| {}).unwrap()["q"];
        let second = session
            .run(&[("v", 0.8)], &job.measures, job.point_budget, &|_| {})
            .unwrap()["q"];
        eprintln!("q at 0.5 V {first:e}, at 0.8 V {second:e}");
        assert!((first / (-RC_FARAD * 0.5) - 1.0).abs() < 1e-3);
        assert!((second / (-RC_FARAD * 0.8) - 1.0).abs() < 1e-3);
        assert!(session.vectors().iter().any(|name| name == "v1#branch"));
    }

    #[test]
    fn point_budget_is_a_count_of_accepted_points() {
        let folder = tempfile::tempdir().unwrap();
        let mut session = open(folder.path());
        let job = rc_job("rc", &[0.5]);
        session.load(&job.expand(&job.points[0])).unwrap();
        session.run(&[], &job.measures, job.point_budget, &|_| {}).unwrap();
        let accepted = session.accepted_points();
        eprintln!("RC run accepted {accepted} time points");
        assert!(accepted > 100);
        // At the budget: passes
        session.run(&[], &job.measures, accepted, &|_| {}).unwrap();
        assert_eq!(session.accepted_points(), accepted);
        // One under: halted
        let error = session.run(&[], &job.measures, accepted - 1, &|_| {}).unwrap_err();
        assert!(
            error.contains(&format!("point budget of {}", accepted - 1)),
            "{error}"
        );
        // Reload after the halted run, then run again
        session.load(&job.expand(&job.points[0])).unwrap();
        session.run(&[], &job.measures, accepted, &|_| {}).unwrap();
    }

    #[test]
    fn quit_marks_the_session_dead_and_a_fresh_copy_runs() {
        let folder = tempfile::tempdir().unwrap();
        let mut session = open(folder.path());
        let first_copy = session.library_path().unwrap().to_path_buf();
        assert!(session.command("quit").is_err());
        assert!(session.is_dead());
        assert!(
            session.command("version").is_err(),
            "a dead session takes no command"
        );
        drop(session);
        let mut session = open(folder.path());
        let second_copy = session.library_path().unwrap().to_path_buf();
        assert_ne!(
            first_copy, second_copy,
            "a fresh copy loads under a new name"
        );
        let job = rc_job("rc", &[0.5]);
        session.load(&job.expand(&job.points[0])).unwrap();
        let charge = session.run(&[], &job.measures, job.point_budget, &|_| {}).unwrap()["q"];
        assert!((charge / (-RC_FARAD * 0.5) - 1.0).abs() < 1e-3);
    }
}
