// Command-line refusals of the built binary

use std::path::Path;
use std::process::Command;

#[test]
fn spice_with_zero_jobs_leaves_the_build_folder_empty() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let chain = root.join("tests/cases/chains/nand3_fanout1.v");
    let build = tempfile::tempdir().unwrap();
    for jobs in ["-j", "--jobs"] {
        eprintln!("ucslew spice {} {jobs} 0 --build {}", chain.display(), build.path().display());
        let output = Command::new(env!("CARGO_BIN_EXE_ucslew"))
            .current_dir(build.path())
            .arg("spice")
            .arg(&chain)
            .arg("--sdc")
            .arg(chain.with_extension("sdc"))
            .args(["--flavour", "R", jobs, "0", "--build"])
            .arg(build.path())
            .output()
            .unwrap();
        let stderr = String::from_utf8_lossy(&output.stderr);
        eprintln!("{stderr}");
        assert_eq!(output.status.code(), Some(2), "a command-line error exits with 2");
        assert!(stderr.contains("--jobs") && stderr.contains("at least 1"), "{stderr}");
        assert!(output.stdout.is_empty());

        // Nothing written: no kit copy, deck, run or cache
        let left: Vec<_> = std::fs::read_dir(build.path()).unwrap().map(|entry| entry.unwrap().file_name()).collect();
        assert!(left.is_empty(), "left in the build folder: {left:?}");
    }
}

#[test]
fn checks_outside_the_repository_leave_nothing() {
    let folder = tempfile::tempdir().unwrap();
    for arguments in [&["check", "pending"][..], &["check", "all"], &["sense", "--sample", "ci"]] {
        eprintln!("ucslew {} in {}", arguments.join(" "), folder.path().display());
        let output = Command::new(env!("CARGO_BIN_EXE_ucslew")).current_dir(folder.path()).args(arguments).output().unwrap();
        let stderr = String::from_utf8_lossy(&output.stderr);
        eprintln!("{stderr}");
        assert!(!output.status.success());
        assert!(
            stderr.contains(&format!(
                "{} is not the root of the ucslew repository (it has no signoff/pending)",
                folder.path().display()
            )),
            "{stderr}"
        );
        // No build folder, lock file or report
        let left: Vec<_> = std::fs::read_dir(folder.path()).unwrap().map(|entry| entry.unwrap().file_name()).collect();
        assert!(left.is_empty(), "left behind: {left:?}");
    }
}

/// Runs `ucslew guard` with the words given and returns its exit code and error output.
fn guard(words: &[&str]) -> (Option<i32>, String) {
    eprintln!("ucslew guard {}", words.join(" "));
    let output = Command::new(env!("CARGO_BIN_EXE_ucslew")).arg("guard").args(words).output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    eprintln!("exit {:?}\n{stderr}", output.status.code());
    assert!(output.stdout.is_empty(), "the program's output belongs in the log");
    (output.status.code(), stderr)
}

#[test]
fn guard_passes_the_exit_code_and_logs_both_streams() {
    let folder = tempfile::tempdir().unwrap();
    let log = folder.path().join("runs/probe.log");
    let (code, stderr) = guard(&["--log", log.to_str().unwrap(), "sh", "-c", "echo printed; echo warned >&2; exit 3"]);
    assert_eq!(code, Some(3));
    assert!(stderr.is_empty(), "{stderr}");
    assert_eq!(std::fs::read_to_string(&log).unwrap(), "printed\nwarned\n");
}

#[test]
fn guard_ends_a_sleeping_program_after_the_configured_period() {
    // Copy the repository's configuration with a one-second guard
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let text = std::fs::read_to_string(root.join("ucslew.toml")).unwrap();
    assert!(text.contains("\nhang_guard_s = 300\n"), "ucslew.toml no longer sets hang_guard_s = 300");
    let folder = tempfile::tempdir().unwrap();
    let config = folder.path().join("ucslew.toml");
    std::fs::write(&config, text.replace("\nhang_guard_s = 300\n", "\nhang_guard_s = 1\n")).unwrap();

    // Run sleep 100 under it
    let log = folder.path().join("sleep.log");
    let started = std::time::Instant::now();
    let (code, stderr) = guard(&["--config", config.to_str().unwrap(), "--log", log.to_str().unwrap(), "sleep", "100"]);
    let elapsed = started.elapsed();
    eprintln!("the guard ended sleep after {:.2} s", elapsed.as_secs_f64());
    assert_eq!(code, Some(1));
    assert!(stderr.starts_with("ucslew: error: hang guard: sleep used no CPU time"), "{stderr}");
    assert!(stderr.contains("for 1 s"), "{stderr}");
    assert!(stderr.contains("command: sleep 100\n"), "{stderr}");
    assert!(stderr.contains(&format!("log: {}", log.display())), "{stderr}");
    assert!(elapsed < std::time::Duration::from_secs(30), "{elapsed:?}");
}

#[test]
fn guard_names_a_program_that_does_not_exist() {
    let folder = tempfile::tempdir().unwrap();
    let log = folder.path().join("missing.log");
    let (code, stderr) = guard(&["--log", log.to_str().unwrap(), "nokit-no-such-program", "deck.sp"]);
    assert_eq!(code, Some(1));
    assert!(stderr.starts_with("ucslew: error: cannot start nokit-no-such-program"), "{stderr}");
    assert!(stderr.contains("is it on PATH?"), "{stderr}");
}

#[test]
fn guard_without_a_log_or_a_program_is_refused() {
    let folder = tempfile::tempdir().unwrap();
    let log = folder.path().join("refused.log");
    for (words, missing) in [(&["true"][..], "--log <LOG>"), (&["--log", log.to_str().unwrap()], "<PROGRAM>")] {
        let (code, stderr) = guard(words);
        assert_eq!(code, Some(2), "a command-line error exits with 2");
        assert!(stderr.contains("required arguments were not provided") && stderr.contains(missing), "{stderr}");
    }
    assert!(!log.exists(), "a refused command wrote its log");
}

#[test]
fn sta_with_a_flavour_times_as_with_the_kit_files() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let chain = root.join("tests/cases/chains/nand3_fanout1.v");
    let sta = |words: &[&str]| {
        eprintln!("ucslew sta {} --sdc ... {}", chain.display(), words.join(" "));
        Command::new(env!("CARGO_BIN_EXE_ucslew"))
            .arg("sta")
            .arg(&chain)
            .arg("--sdc")
            .arg(chain.with_extension("sdc"))
            .args(words)
            .output()
            .unwrap()
    };

    // The kit's files that hold INVx1 and NAND3xp33, given by hand
    let flow = std::env::var("FLOW_HOME").expect("FLOW_HOME is set");
    let folder = format!("{flow}/platforms/asap7/lib/NLDM");
    let file = |name: &str, date: &str| format!("{folder}/asap7sc7p5t_{name}_RVT_TT_nldm_{date}.lib.gz");
    let by_hand = sta(&["--lib", &file("INVBUF", "220122"), &file("SIMPLE", "211120")]);
    let by_flavour = sta(&["--flavour", "R"]);
    for output in [&by_hand, &by_flavour] {
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    }
    assert!(String::from_utf8_lossy(&by_flavour.stdout).contains("receiver1/Y"));
    assert_eq!(by_flavour.stdout, by_hand.stdout);

    // A corner that the configuration lacks
    let output = sta(&["--flavour", "R", "--corner", "nokit"]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success() && stderr.contains("nokit"), "{stderr}");
}
