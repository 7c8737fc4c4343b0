// Two runs on one build folder

use std::os::unix::process::ExitStatusExt;
use std::path::Path;
use std::process::{Command, Output, Stdio};
use std::time::{Duration, Instant};

use ucslew::build_lock::{BuildLock, LOCK_FILE};

const UCSLEW: &str = env!("CARGO_BIN_EXE_ucslew");

/// The built binary on `build` with one worker.
fn command(build: &Path, arguments: &[&str]) -> Command {
    let mut command = Command::new(UCSLEW);
    command.current_dir(env!("CARGO_MANIFEST_DIR")).args(["-j", "1", "--build"]).arg(build).args(arguments);
    command
}

/// Runs the built binary to its end.
fn ucslew(build: &Path, arguments: &[&str]) -> Output {
    command(build, arguments).output().expect("ucslew starts")
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

#[test]
fn build_lock_refused_runs_name_the_holder_and_keep_the_library() {
    let folder = tempfile::tempdir().unwrap();
    let build = folder.path();
    let library = build.join("lib/ucslew_R_tt.lib");
    let lock_path = build.join(LOCK_FILE);
    std::fs::create_dir_all(library.parent().unwrap()).unwrap();
    std::fs::write(&library, "library (held) {\n}\n").unwrap();

    eprintln!("holding {} in this process", lock_path.display());
    let held = BuildLock::take(build).unwrap();
    let writers: [&[&str]; 5] = [
        &["characterise", "--flavours", "R", "--cells", "NAND3xp33,AOI22xp5"],
        &["check", "caps-rerun", "--flavours", "R", "--cells", "NAND3xp33"],
        &["check", "all", "--flavours", "R", "--cells", "NAND3xp33"],
        &["sense", "--flavours", "R", "--cells", "NAND3xp33", "--sample", "ci"],
        &["bench", "--flavours", "R", "--cells", "NAND3xp33"],
    ];
    for arguments in writers {
        eprintln!("ucslew {} must be refused", arguments.join(" "));
        let output = ucslew(build, arguments);
        let text = stderr(&output);
        assert!(!output.status.success(), "{text}");
        assert!(
            text.contains(&format!("is in use by another ucslew run: pid {}, command `", std::process::id())),
            "{text}"
        );
        assert!(text.contains(&format!("(lock file {})", lock_path.display())), "{text}");
    }
    assert_eq!(std::fs::read_to_string(&library).unwrap(), "library (held) {\n}\n");
    let mut entries: Vec<String> = std::fs::read_dir(build)
        .unwrap()
        .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
        .collect();
    entries.sort();
    assert_eq!(entries, [LOCK_FILE, "lib"], "a refused run writes nothing");

    eprintln!("ucslew deck reads only and is not refused");
    let output = ucslew(build, &["deck", &"0".repeat(64)]);
    assert!(!stderr(&output).contains("in use"), "{}", stderr(&output));

    eprintln!("after release, a run takes the lock and ends");
    drop(held);
    let output = ucslew(build, &["check", "nokit"]);
    assert!(stderr(&output).contains("unknown check nokit"), "{}", stderr(&output));
    let record = std::fs::read_to_string(&lock_path).unwrap();
    assert!(record.starts_with("pid ") && record.contains(" check nokit\n"), "{record}");
    assert!(!record.starts_with(&format!("pid {}\n", std::process::id())), "{record}");

    eprintln!("the file that ended run left blocks neither a run nor this process");
    let output = ucslew(build, &["check", "nokit"]);
    assert!(stderr(&output).contains("unknown check nokit"), "{}", stderr(&output));
    drop(BuildLock::take(build).unwrap());
}

#[test]
fn build_lock_two_characterise_runs_on_one_folder() {
    let folder = tempfile::tempdir().unwrap();
    let build = folder.path();
    let library = build.join("lib/ucslew_R_tt.lib");
    let lock_path = build.join(LOCK_FILE);

    // Hold the first run at a known point: after it takes the lock, characterise
    // reads its prepared copy of each cell, and reading a FIFO blocks until a
    // writer opens it. No writer ever does, so the test does not depend on speed.
    let prepared = build.join("kit/R/NAND3xp33_ASAP7_75t_R.sp");
    std::fs::create_dir_all(prepared.parent().unwrap()).unwrap();
    let path = std::ffi::CString::new(prepared.to_str().unwrap()).unwrap();
    assert_eq!(unsafe { libc::mkfifo(path.as_ptr(), 0o600) }, 0, "mkfifo {}", prepared.display());

    eprintln!("first run: characterise NAND3xp33, held at the FIFO {}", prepared.display());
    let mut first = command(build, &["characterise", "--no-cache", "--flavours", "R", "--cells", "NAND3xp33"])
        .stdout(Stdio::null())
        .stderr(Stdio::null())
        .spawn()
        .expect("ucslew starts");
    let record = format!("pid {}\n", first.id());
    let start = Instant::now();
    while !std::fs::read_to_string(&lock_path).is_ok_and(|text| text.starts_with(&record)) {
        assert!(first.try_wait().unwrap().is_none(), "the first run ended before it recorded itself");
        assert!(start.elapsed() < Duration::from_secs(30), "the first run wrote no record in 30 s");
        std::thread::sleep(Duration::from_millis(5));
    }

    eprintln!("second run while the first holds the folder");
    let output = ucslew(build, &["characterise", "--flavours", "R", "--cells", "NAND3xp33,OAI21xp5"]);
    let text = stderr(&output);
    assert!(!output.status.success(), "{text}");
    assert!(
        text.contains(&format!(
            "pid {}, command `{UCSLEW} -j 1 --build {} characterise --no-cache --flavours R --cells NAND3xp33` (lock file {})",
            first.id(),
            build.display(),
            lock_path.display()
        )),
        "{text}"
    );
    assert!(first.try_wait().unwrap().is_none(), "the first run ended before the second was refused");

    eprintln!("first run killed; its lock file stays");
    first.kill().unwrap();
    assert_eq!(first.wait().unwrap().signal(), Some(libc::SIGKILL));
    assert!(std::fs::read_to_string(&lock_path).unwrap().starts_with(&record));
    std::fs::remove_file(&prepared).unwrap();

    eprintln!("third run after the crash writes what it reports");
    let output = ucslew(build, &["characterise", "--flavours", "R", "--cells", "INVx1,NAND2xp33"]);
    let text = stderr(&output);
    assert!(output.status.success(), "{text}");
    assert!(text.contains(&format!("wrote {} (2 cells)", library.display())), "{text}");
    let written = std::fs::read_to_string(&library).unwrap();
    let cells: Vec<&str> =
        written.lines().filter(|line| line.trim_start().starts_with("cell (")).map(str::trim).collect();
    assert_eq!(cells, ["cell (INVx1_ASAP7_75t_R) {", "cell (NAND2xp33_ASAP7_75t_R) {"]);
}
