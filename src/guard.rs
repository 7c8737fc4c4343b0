// Hang guard for external programs

use std::collections::BTreeMap;
use std::ffi::OsString;
use std::fs::OpenOptions;
use std::path::Path;
use std::process::{Child, Command, ExitStatus, Stdio};
use std::sync::atomic::{AtomicU64, Ordering};
use std::sync::mpsc::{self, RecvTimeoutError};
use std::time::{Duration, Instant};

use anyhow::{Context, Result, bail};

/// Idle period of the embedded configuration, in seconds.
pub const DEFAULT_PERIOD_S: f64 = 300.0;

/// Idle period that the program-running code takes, in milliseconds.
static PERIOD_MS: AtomicU64 = AtomicU64::new(300_000);

/// Sets the idle period for every later guarded run of this process.
pub fn set_period(period: Duration) {
    PERIOD_MS.store(period.as_millis().max(1) as u64, Ordering::Relaxed);
}

/// The idle period for guarded runs.
pub fn period() -> Duration {
    Duration::from_millis(PERIOD_MS.load(Ordering::Relaxed))
}

/// How a guarded run ended.
#[derive(Debug, Clone, Copy)]
pub struct Ended {
    pub status: ExitStatus,
    /// User and system CPU time of the process and the children it waited for.
    pub cpu_seconds: f64,
}

/// A command line as a shell would take it, for messages.
pub fn command_line(command: &Command) -> String {
    // Give the variables the command removes, then those it sets, as env takes them
    let mut removed = Vec::new();
    let mut set = Vec::new();
    for (name, value) in command.get_envs() {
        let name = name.to_string_lossy();
        match value {
            Some(value) => set.push(format!("{name}={}", quote(&value.to_string_lossy()))),
            None => removed.extend(["-u".to_string(), quote(&name)]),
        }
    }
    let mut words = Vec::new();
    if !removed.is_empty() || !set.is_empty() {
        words.push("env".to_string());
        words.extend(removed);
        words.extend(set);
    }
    words.push(quote(&command.get_program().to_string_lossy()));
    words.extend(command.get_args().map(|argument| quote(&argument.to_string_lossy())));
    let line = words.join(" ");
    match command.get_current_dir() {
        Some(folder) => format!("cd {} && {line}", quote(&folder.to_string_lossy())),
        None => line,
    }
}

/// Quotes a word that a shell would split.
pub(crate) fn quote(word: &str) -> String {
    let plain = !word.is_empty()
        && word.chars().all(|c| c.is_ascii_alphanumeric() || "-_./=+:,@%".contains(c));
    if plain { word.to_string() } else { format!("'{}'", word.replace('\'', "'\\''")) }
}

/// Starts a command and waits for it under the hang guard.
///
/// The caller points the command's output at `log`. When the process and
/// every process below it have used no CPU time for `idle`, the whole tree is
/// killed and the run fails with the program, its command line and its log.
/// A slow run still uses CPU, so only a deadlock or a wait on input ends.
pub fn run(command: &mut Command, program: &str, log: &Path, idle: Duration) -> Result<Ended> {
    let line = command_line(command);
    let child = command.spawn().with_context(|| match command.get_program().to_str() {
        Some(name) if !name.contains('/') => format!("cannot start {program} ({name}; is it on PATH?): {line}"),
        _ => format!("cannot start {program}: {line}"),
    })?;
    wait(child, program, &line, log, idle)
}

/// Runs a program for `ucslew guard`, with its output appended to `log`.
///
/// Gives the exit code a shell would: the program's own, or 128 plus the
/// number of the signal that ended it, which is also printed. The program
/// reads no input, so one that waits on it sees the end at once.
pub fn run_logged(words: &[OsString], log: &Path, idle: Duration) -> Result<u8> {
    use std::os::unix::process::ExitStatusExt;
    let Some((program, arguments)) = words.split_first() else { bail!("no program to run") };

    // Name the program by its file name in messages
    let name = Path::new(program).file_name().unwrap_or(program).to_string_lossy().into_owned();

    // Open the log for appending
    if let Some(folder) = log.parent().filter(|folder| !folder.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    }
    let file = OpenOptions::new()
        .create(true)
        .append(true)
        .open(log)
        .with_context(|| format!("cannot write {}", log.display()))?;
    let mut command = Command::new(program);
    command
        .args(arguments)
        .stdin(Stdio::null())
        .stdout(file.try_clone().with_context(|| format!("cannot write {}", log.display()))?)
        .stderr(file);
    let status = run(&mut command, &name, log, idle)?.status;

    // Pass the code on, or name the signal
    if let Some(code) = status.code() {
        // Linux keeps the low eight bits of an exit code
        return Ok(code as u8);
    }
    let Some(signal) = status.signal() else { bail!("{name} ended with {status} (log {})", log.display()) };
    eprintln!("ucslew: {name} was ended by signal {signal} ({}); log: {}", signal_name(signal), log.display());
    Ok(128 + signal as u8)
}

/// The C library's description of a signal.
fn signal_name(signal: i32) -> String {
    // SAFETY: strsignal returns a C string or null; the guard's thread has ended by now
    let text = unsafe { libc::strsignal(signal) };
    if text.is_null() {
        return "unknown signal".to_string();
    }
    unsafe { std::ffi::CStr::from_ptr(text) }.to_string_lossy().into_owned()
}

/// Waits for a started child under the hang guard (see [`run`]).
pub fn wait(child: Child, program: &str, line: &str, log: &Path, idle: Duration) -> Result<Ended> {
    let pid = child.id() as libc::pid_t;
    let (stop, stopped) = mpsc::channel::<()>();

    // Watch the tree's CPU time from a second thread
    let watcher = std::thread::spawn(move || watch(pid, idle, stopped));

    // Wait for the exit without reaping, so the watcher never signals a reused pid
    let waited = wait_exit(pid);
    drop(stop);
    let hung = watcher.join().unwrap_or(false);
    let (status, cpu_seconds) = reap(pid)?;
    waited?;

    if hung {
        bail!(
            "hang guard: {program} used no CPU time in its process or its children for {} s and was ended\n  command: {line}\n  log: {}",
            format_seconds(idle),
            log.display()
        );
    }
    Ok(Ended { status, cpu_seconds })
}

/// Seconds without trailing zeros.
fn format_seconds(period: Duration) -> String {
    let seconds = period.as_secs_f64();
    if seconds.fract() == 0.0 { format!("{seconds:.0}") } else { format!("{seconds}") }
}

/// Samples the tree until told to stop; kills it and returns true once it idles for `idle`.
fn watch(root: libc::pid_t, idle: Duration, stopped: mpsc::Receiver<()>) -> bool {
    let tick = (idle / 10).clamp(Duration::from_millis(50), Duration::from_secs(5));
    let mut last_ticks = tree_cpu_ticks(root);
    let mut last_change = Instant::now();
    loop {
        match stopped.recv_timeout(tick) {
            Err(RecvTimeoutError::Timeout) => {}
            _ => return false,
        }
        let ticks = tree_cpu_ticks(root);
        if ticks != last_ticks {
            last_ticks = ticks;
            last_change = Instant::now();
            continue;
        }
        if last_change.elapsed() >= idle {
            kill_tree(root);
            return true;
        }
    }
}

/// Blocks until the child has exited, leaving it unreaped.
fn wait_exit(pid: libc::pid_t) -> Result<()> {
    loop {
        // SAFETY: siginfo_t is plain data filled by the kernel
        let mut info: libc::siginfo_t = unsafe { std::mem::zeroed() };
        let result = unsafe { libc::waitid(libc::P_PID, pid as libc::id_t, &mut info, libc::WEXITED | libc::WNOWAIT) };
        if result == 0 {
            return Ok(());
        }
        let error = std::io::Error::last_os_error();
        if error.kind() != std::io::ErrorKind::Interrupted {
            return Err(error).context("waitid");
        }
    }
}

/// Reaps an exited child and takes its CPU time (std's wait gives none).
fn reap(pid: libc::pid_t) -> Result<(ExitStatus, f64)> {
    use std::os::unix::process::ExitStatusExt;
    let mut status: libc::c_int = 0;
    // SAFETY: rusage is plain data filled by the kernel
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    loop {
        let result = unsafe { libc::wait4(pid, &mut status, 0, &mut usage) };
        if result == pid {
            break;
        }
        let error = std::io::Error::last_os_error();
        if error.kind() != std::io::ErrorKind::Interrupted {
            return Err(error).context("wait4");
        }
    }
    let seconds = |time: libc::timeval| time.tv_sec as f64 + 1e-6 * time.tv_usec as f64;
    Ok((ExitStatus::from_raw(status), seconds(usage.ru_utime) + seconds(usage.ru_stime)))
}

/// One process as /proc/PID/stat gives it.
#[derive(Debug, Clone, Copy, PartialEq)]
struct ProcessTimes {
    parent: libc::pid_t,
    /// utime, stime, cutime and cstime, in clock ticks.
    ticks: u64,
}

/// Reads the parent and CPU ticks from the text of /proc/PID/stat.
fn parse_stat(text: &str) -> Option<ProcessTimes> {
    // Skip the command name, which may hold blanks and parentheses
    let rest = &text[text.rfind(')')? + 1..];
    let fields: Vec<&str> = rest.split_whitespace().collect();

    // Fields from the state on: parent is 4th of the file, utime to cstime 14th to 17th
    let parent = fields.get(1)?.parse().ok()?;
    let mut ticks = 0u64;
    for index in 11..15 {
        ticks += fields.get(index)?.parse::<u64>().ok()?;
    }
    Some(ProcessTimes { parent, ticks })
}

/// Every process on the machine, by pid.
fn processes() -> BTreeMap<libc::pid_t, ProcessTimes> {
    let mut table = BTreeMap::new();
    let Ok(entries) = std::fs::read_dir("/proc") else { return table };
    for entry in entries.flatten() {
        let Some(pid) = entry.file_name().to_str().and_then(|name| name.parse::<libc::pid_t>().ok()) else {
            continue;
        };
        // A process may end between the listing and the read
        if let Some(times) = std::fs::read_to_string(entry.path().join("stat")).ok().as_deref().and_then(parse_stat) {
            table.insert(pid, times);
        }
    }
    table
}

/// The root and every process below it.
fn tree(root: libc::pid_t, table: &BTreeMap<libc::pid_t, ProcessTimes>) -> Vec<libc::pid_t> {
    let mut members = vec![root];
    let mut index = 0;
    while index < members.len() {
        let parent = members[index];
        members.extend(table.iter().filter(|(_, times)| times.parent == parent).map(|(pid, _)| *pid));
        index += 1;
    }
    members
}

/// CPU ticks of the tree, with the children each member has reaped.
fn tree_cpu_ticks(root: libc::pid_t) -> u64 {
    let table = processes();
    tree(root, &table).iter().filter_map(|pid| table.get(pid)).map(|times| times.ticks).sum()
}

/// Kills the tree, children first.
fn kill_tree(root: libc::pid_t) {
    let members = tree(root, &processes());
    for pid in members.iter().rev() {
        // SAFETY: kill takes plain integers; the root is unreaped, so its pid is still ours
        unsafe {
            libc::kill(*pid, libc::SIGKILL);
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::process::Stdio;

    const SHORT: Duration = Duration::from_secs(2);

    fn shell(script: &str, log: &Path) -> Command {
        let mut command = Command::new("sh");
        command
            .args(["-c", script])
            .stdin(Stdio::null())
            .stdout(std::fs::File::create(log).unwrap())
            .stderr(Stdio::null());
        command
    }

    #[test]
    fn stat_line_is_read_past_a_command_with_blanks() {
        let text = "4242 (a (b) c) S 17 4242 4242 0 -1 4194304 100 0 0 0 7 3 11 2 20 0 1 0 5 0 0";
        assert_eq!(parse_stat(text), Some(ProcessTimes { parent: 17, ticks: 23 }));
        assert_eq!(parse_stat("4242 (x) S 17 4242"), None);
        assert_eq!(parse_stat("4242 (x) S 17 4242 4242 0 -1 4194304 100 0 0 0 7 q 11 2"), None);
        assert_eq!(parse_stat("garbled"), None);
    }

    #[test]
    fn sleeping_program_is_ended_with_the_guard_message() {
        let folder = tempfile::tempdir().unwrap();
        let log = folder.path().join("stand-in.log");
        eprintln!("running a stand-in that sleeps for ever, under a 2 s guard");
        let started = Instant::now();
        let error = run(&mut shell("sleep 100000", &log), "stand-in", &log, SHORT).unwrap_err().to_string();
        eprintln!("{error}");
        assert!(error.starts_with("hang guard: stand-in used no CPU time"), "{error}");
        assert!(error.contains("for 2 s"), "{error}");
        assert!(error.contains("command: sh -c 'sleep 100000'"), "{error}");
        assert!(error.contains(&format!("log: {}", log.display())), "{error}");
        assert!(started.elapsed() < Duration::from_secs(20), "{:?}", started.elapsed());
    }

    #[test]
    fn sleeping_grandchild_is_ended_with_its_parent() {
        let folder = tempfile::tempdir().unwrap();
        let log = folder.path().join("tree.log");
        eprintln!("running a shell that waits on a sleeping child, under a 2 s guard");
        let error = run(&mut shell("sleep 100000 & echo $! > child.pid; wait", &log).current_dir(folder.path()), "tree", &log, SHORT)
            .unwrap_err()
            .to_string();
        assert!(error.contains("hang guard: tree"), "{error}");
        let child: libc::pid_t = std::fs::read_to_string(folder.path().join("child.pid")).unwrap().trim().parse().unwrap();
        std::thread::sleep(Duration::from_millis(200));
        let state = std::fs::read_to_string(format!("/proc/{child}/stat")).ok().and_then(|text| {
            text.rsplit(')').next().and_then(|rest| rest.split_whitespace().next().map(str::to_string))
        });
        eprintln!("state of the sleeping child after the guard: {state:?}");
        assert!(state.is_none() || state.as_deref() == Some("Z"), "the child {child} is still running");
    }

    #[test]
    fn busy_child_keeps_an_idle_parent_alive() {
        let folder = tempfile::tempdir().unwrap();
        let log = folder.path().join("busy.log");
        // Spin the child past the period by the clock, so a fast machine cannot finish early
        eprintln!("running a shell that waits on a child busy for 3 to 4 s, under a 2 s guard");
        let script = "sh -c 'end=$(( $(date +%s) + 4 )); while [ $(date +%s) -lt $end ]; do :; done' & wait; echo done";
        let started = Instant::now();
        let ended = run(&mut shell(script, &log), "busy", &log, SHORT).unwrap();
        let elapsed = started.elapsed();
        assert!(ended.status.success());
        assert_eq!(std::fs::read_to_string(&log).unwrap(), "done\n");
        eprintln!("busy run took {:.2} s and used {:.2} s of CPU", elapsed.as_secs_f64(), ended.cpu_seconds);
        assert!(elapsed > SHORT + Duration::from_millis(500), "{elapsed:?}");
        assert!(ended.cpu_seconds > 0.5, "{}", ended.cpu_seconds);
    }

    #[test]
    fn quick_program_gives_its_status() {
        let folder = tempfile::tempdir().unwrap();
        let log = folder.path().join("quick.log");
        let ended = run(&mut shell("echo out; exit 3", &log), "quick", &log, SHORT).unwrap();
        assert_eq!(ended.status.code(), Some(3));
        assert_eq!(std::fs::read_to_string(&log).unwrap(), "out\n");
    }

    fn words(script: &str) -> Vec<OsString> {
        ["sh", "-c", script].into_iter().map(OsString::from).collect()
    }

    #[test]
    fn logged_run_appends_to_a_new_folder() {
        let folder = tempfile::tempdir().unwrap();
        let log = folder.path().join("runs/first/quick.log");
        eprintln!("running two quick programs into {}", log.display());
        assert_eq!(run_logged(&words("echo out; echo error >&2; exit 3"), &log, SHORT).unwrap(), 3);
        assert_eq!(run_logged(&words("echo again"), &log, SHORT).unwrap(), 0);
        assert_eq!(std::fs::read_to_string(&log).unwrap(), "out\nerror\nagain\n");
    }

    #[test]
    fn logged_run_gives_128_and_the_signal() {
        let folder = tempfile::tempdir().unwrap();
        let log = folder.path().join("signal.log");
        for (signal, name) in [(libc::SIGTERM, "TERM"), (libc::SIGSEGV, "SEGV")] {
            eprintln!("running a shell that sends itself SIG{name}");
            let code = run_logged(&words(&format!("kill -{name} $$")), &log, SHORT).unwrap();
            assert_eq!(i32::from(code), 128 + signal);
        }
        assert_eq!(signal_name(libc::SIGSEGV), "Segmentation fault");
    }

    #[test]
    fn logged_run_without_a_program_fails() {
        let folder = tempfile::tempdir().unwrap();
        let error = run_logged(&[], &folder.path().join("none.log"), SHORT).unwrap_err().to_string();
        assert_eq!(error, "no program to run");
    }

    #[test]
    fn missing_program_is_named() {
        let folder = tempfile::tempdir().unwrap();
        let log = folder.path().join("missing.log");
        let mut command = Command::new("nokit-no-such-program");
        command.arg("deck.sp");
        let error = format!("{:#}", run(&mut command, "ngspice", &log, SHORT).unwrap_err());
        assert!(error.contains("cannot start ngspice (nokit-no-such-program; is it on PATH?)"), "{error}");
    }

    #[test]
    fn command_line_quotes_what_a_shell_would_split() {
        let mut command = Command::new("yosys");
        command.args(["-s", "map script.ys", "it's"]).current_dir("/tmp/a b");
        assert_eq!(command_line(&command), "cd '/tmp/a b' && yosys -s 'map script.ys' 'it'\\''s'");
        command.env("COLUMNS", "8192").env_remove("TERM");
        assert_eq!(command_line(&command), "cd '/tmp/a b' && env -u TERM COLUMNS=8192 yosys -s 'map script.ys' 'it'\\''s'");
    }
}
