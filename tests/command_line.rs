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
