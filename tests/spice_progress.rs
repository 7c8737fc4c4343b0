// ucslew spice: progress lines off a terminal

use std::path::Path;
use std::process::Command;

#[test]
fn spice_prints_each_tenth_of_the_simulated_time() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let build = tempfile::tempdir().unwrap();
    let chain = root.join("tests/cases/chains/nand3_fanout1");

    // Run the smallest chain with stderr piped, so not a terminal
    eprintln!("ucslew spice {} in {}", chain.display(), build.path().display());
    let output = Command::new(env!("CARGO_BIN_EXE_ucslew"))
        .current_dir(root)
        .arg("spice")
        .arg(chain.with_extension("v"))
        .arg("--sdc")
        .arg(chain.with_extension("sdc"))
        .args(["--flavour", "R", "-j", "1", "--build"])
        .arg(build.path())
        .output()
        .expect("ucslew runs");
    let stderr = String::from_utf8_lossy(&output.stderr);
    eprintln!("{stderr}");
    assert!(output.status.success(), "ucslew spice failed");

    // One line per tenth, in order
    let tenths: Vec<&str> = stderr.lines().filter(|line| line.contains("% of the simulated time")).collect();
    let expected: Vec<String> =
        (1..=10).map(|tenth| format!("spice/nand3_fanout1: {} % of the simulated time", tenth * 10)).collect();
    assert_eq!(tenths, expected);
}
