// Build-folder lock

use std::fs::{File, OpenOptions};
use std::io::{Read, Seek, SeekFrom, Write};
use std::os::fd::AsRawFd;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

/// Name of the lock file in a build folder.
pub const LOCK_FILE: &str = ".lock";

/// An advisory lock (flock) on a build folder, held until it is dropped or the
/// process ends. The kernel releases it when the descriptor closes, also after
/// a crash, so a lock file left behind blocks no later run. The file is opened
/// close-on-exec (Rust's default), so ngspice, Yosys and OpenSTA children do
/// not inherit the lock and keep it past a killed run.
#[derive(Debug)]
pub struct BuildLock {
    _file: File,
    path: PathBuf,
}

impl BuildLock {
    /// Takes the lock of `build`, creating the folder, and records this
    /// process's pid and command line in the lock file. Refuses at once, naming
    /// the holder, while another run holds it; a second take in the same
    /// process is refused too, so only the command dispatch takes it.
    pub fn take(build: &Path) -> Result<BuildLock> {
        let build = std::path::absolute(build).with_context(|| format!("cannot resolve {}", build.display()))?;
        std::fs::create_dir_all(&build).with_context(|| format!("cannot create {}", build.display()))?;
        let path = build.join(LOCK_FILE);
        // Open without truncating, so a refused run keeps the holder's record
        let mut file = OpenOptions::new()
            .read(true)
            .write(true)
            .create(true)
            .truncate(false)
            .open(&path)
            .with_context(|| format!("cannot open the lock file {}", path.display()))?;
        if unsafe { libc::flock(file.as_raw_fd(), libc::LOCK_EX | libc::LOCK_NB) } != 0 {
            let error = std::io::Error::last_os_error();
            if error.raw_os_error() != Some(libc::EWOULDBLOCK) {
                return Err(error).with_context(|| format!("cannot lock {}", path.display()));
            }
            let mut record = Vec::new();
            file.read_to_end(&mut record).with_context(|| format!("cannot read the lock file {}", path.display()))?;
            bail!(
                "the build folder {} is in use by another ucslew run: {} (lock file {}); \
                 wait for that run to end, or give this one another --build",
                build.display(),
                holder(&String::from_utf8_lossy(&record)),
                path.display()
            );
        }
        // Record the holder
        let record = format!("pid {}\ncommand {}\n", std::process::id(), command_line());
        file.set_len(0).with_context(|| format!("cannot write the lock file {}", path.display()))?;
        file.seek(SeekFrom::Start(0)).with_context(|| format!("cannot write the lock file {}", path.display()))?;
        file.write_all(record.as_bytes()).with_context(|| format!("cannot write the lock file {}", path.display()))?;
        Ok(BuildLock { _file: file, path })
    }

    /// The lock file.
    pub fn path(&self) -> &Path {
        &self.path
    }
}

/// This process's command line, quoted as a shell would take it.
fn command_line() -> String {
    std::env::args_os().map(|argument| crate::guard::quote(&argument.to_string_lossy())).collect::<Vec<_>>().join(" ")
}

/// The holder as a lock file's record names it.
fn holder(record: &str) -> String {
    let field = |key: &str| record.lines().find_map(|line| line.strip_prefix(key)).map(str::trim);
    match (field("pid "), field("command ")) {
        (Some(pid), Some(command)) => format!("pid {pid}, command `{command}`"),
        // The holder takes the lock before it writes its record
        _ if record.trim().is_empty() => "a process that has not written its pid yet".to_string(),
        _ => format!("a process whose record is unreadable: {record:?}"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn second_take_is_refused_and_names_the_holder() {
        let folder = tempfile::tempdir().unwrap();
        let build = folder.path().join("build");
        let lock_path = build.join(LOCK_FILE);

        eprintln!("first take creates the folder and records this process");
        let first = BuildLock::take(&build).unwrap();
        assert_eq!(first.path(), lock_path);
        let record = std::fs::read_to_string(&lock_path).unwrap();
        assert!(record.starts_with(&format!("pid {}\ncommand ", std::process::id())), "{record}");

        eprintln!("second take while held is refused");
        let error = format!("{:#}", BuildLock::take(&build).unwrap_err());
        assert!(error.contains(&format!("pid {},", std::process::id())), "{error}");
        assert!(error.contains(&format!("lock file {}", lock_path.display())), "{error}");
        assert!(error.contains("command `"), "{error}");
        assert_eq!(std::fs::read_to_string(&lock_path).unwrap(), record, "a refused take keeps the record");

        eprintln!("the file left after release blocks nothing");
        drop(first);
        assert!(lock_path.exists());
        let again = BuildLock::take(&build).unwrap();
        drop(again);
    }

    #[test]
    fn empty_or_garbled_record_is_refused_and_shown() {
        let folder = tempfile::tempdir().unwrap();
        let held = BuildLock::take(folder.path()).unwrap();

        eprintln!("empty record");
        std::fs::write(held.path(), "").unwrap();
        let error = format!("{:#}", BuildLock::take(folder.path()).unwrap_err());
        assert!(error.contains("has not written its pid yet"), "{error}");

        eprintln!("garbled record");
        std::fs::write(held.path(), "pid 12\n\u{0}").unwrap();
        let error = format!("{:#}", BuildLock::take(folder.path()).unwrap_err());
        assert!(error.contains("record is unreadable: \"pid 12\\n\\0\""), "{error}");
    }

    #[test]
    fn folder_that_cannot_be_made_fails() {
        let folder = tempfile::tempdir().unwrap();
        let file = folder.path().join("file");
        std::fs::write(&file, "").unwrap();
        eprintln!("build folder below a plain file");
        let error = format!("{:#}", BuildLock::take(&file.join("build")).unwrap_err());
        assert!(error.contains("cannot create"), "{error}");
    }

    #[test]
    fn holder_reads_both_fields() {
        assert_eq!(holder("pid 7\ncommand ucslew check all\n"), "pid 7, command `ucslew check all`");
        assert_eq!(holder("command ucslew bench\npid 8\n"), "pid 8, command `ucslew bench`");
        assert!(holder("pid 7\n").contains("unreadable"));
    }
}
