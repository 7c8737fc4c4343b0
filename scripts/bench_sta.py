#!/usr/bin/env python3
# Calculator benchmark against OpenSTA

import argparse
import glob
import gzip
import os
import random
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OPENSTA_SCRIPT = "sta/bench.tcl"  # reads build/bench/ from the project root


def fail(message):
    print(f"bench-sta: error: {message}", file=sys.stderr)
    sys.exit(1)


def progress(message):
    print(f"bench-sta: {message}", flush=True)


def expand(pattern, fields):
    # Fill kit variables and fields
    for variable in ("PDK_ROOT", "FLOW_HOME"):
        token = "$" + variable
        if token in pattern:
            value = os.environ.get(variable)
            if not value:
                fail(f"{variable} is not set, so the kit path {pattern} cannot be expanded")
            pattern = pattern.replace(token, value)
    for key, value in fields.items():
        pattern = pattern.replace("{" + key + "}", value)
    if "{" in pattern:
        fail(f"kit path {pattern} keeps a field that nothing fills")
    return pattern


def read_catalogue(config_path, flavour_name, corner_name):
    # Read cells, flavour suffix and Liberty pattern
    try:
        with open(config_path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"{config_path}: {error}")
    try:
        flavours = {entry["name"]: entry for entry in config.get("flavour", [])}
        corners = {entry["name"]: entry for entry in config.get("corner", [])}
        if flavour_name not in flavours:
            fail(f"{config_path}: no flavour {flavour_name}")
        if corner_name not in corners:
            fail(f"{config_path}: no corner {corner_name}")
        flavour = flavours[flavour_name]
        cells = [(entry["name"] + flavour["suffix"], entry["inputs"], entry["output"]) for entry in config.get("cell", [])]
        fields = {"vt": flavour["vt"], "process": corners[corner_name]["process"]}
        pattern = expand(config["kit"]["liberty"], fields)
    except KeyError as error:
        fail(f"{config_path}: missing key {error}")
    if not cells:
        fail(f"{config_path}: no [[cell]] entries")
    return cells, pattern


def open_text(path):
    if path.endswith(".gz"):
        return gzip.open(path, "rt", errors="replace")
    return open(path, errors="replace")


def find_libraries(pattern, cells):
    # Find the kit files that hold the cells
    names = {cell for cell, _, _ in cells}
    holders = {}
    files = sorted(glob.glob(pattern))
    if not files:
        fail(f"no Liberty file matches {pattern}")
    for path in files:
        try:
            with open_text(path) as handle:
                for line in handle:
                    match = re.match(r"\s*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)", line)
                    if match and match.group(1) in names:
                        holders.setdefault(match.group(1), path)
        except (OSError, EOFError) as error:
            fail(f"{path}: {error}")
    missing = sorted(names - holders.keys())
    if missing:
        fail(f"no file matching {pattern} holds {', '.join(missing)}")
    return sorted(set(holders.values()))


def generate(directory, cells, seed, instances, width, inputs, outputs):
    # Build a layered netlist
    random_source = random.Random(seed)
    layers = -(-instances // width)
    last_size = instances - (layers - 1) * width
    if outputs > last_size:
        fail(f"the last layer has {last_size} instances for {outputs} output ports; change --instances or --width")
    input_ports = [f"in{index}" for index in range(inputs)]
    output_ports = [f"out{index}" for index in range(outputs)]
    lines = [f"// Layered benchmark netlist, seed {seed}", "", "module bench ("]
    ports = [f"    input  {name}" for name in input_ports] + [f"    output {name}" for name in output_ports]
    lines.append(",\n".join(ports))
    lines += [");", ""]

    body = []
    wires = []
    previous = input_ports
    older = []
    count = 0
    for layer in range(layers):
        size = min(width, instances - count)
        last = layer == layers - 1
        current = []
        for index in range(size):
            cell, pins, output = random_source.choice(cells)
            connections = []
            for position, pin in enumerate(pins):
                # First pin from the layer before, so depth equals the layer count
                draw = random_source.random()
                if position == 0 or draw < 0.85:
                    source = random_source.choice(previous)
                elif draw < 0.93 and older:
                    source = random_source.choice(older)
                elif draw < 0.97:
                    source = random_source.choice(input_ports)
                else:
                    source = f"1'b{random_source.randint(0, 1)}"
                connections.append(f".{pin}({source})")
            if last and index < outputs:
                net = output_ports[index]
            else:
                net = f"w{layer}_{index}"
                wires.append(net)
            connections.append(f".{output}({net})")
            body.append(f"    {cell} g{layer}_{index} ({', '.join(connections)});")
            current.append(net)
        count += size
        older = previous if layer > 0 else []
        previous = current

    # Declare wires
    for start in range(0, len(wires), 16):
        lines.append("    wire " + ", ".join(wires[start:start + 16]) + ";")
    lines.append("")
    lines += body
    lines += ["", "endmodule", ""]

    directory.mkdir(parents=True, exist_ok=True)
    netlist = directory / "bench.v"
    netlist.write_text("\n".join(lines))
    sdc = directory / "bench.sdc"
    sdc.write_text(
        "# Benchmark constraints\n\n"
        "set_input_transition 10 [all_inputs]\n"
        "set_input_delay 0 [all_inputs]\n"
        "set_load 2.88 [all_outputs]\n"
    )
    return netlist, sdc, count, layers


def guarded(ucslew, config, log, command):
    # Wrap a command in ucslew's hang guard
    return [str(ucslew), "guard", "--config", str(config), "--log", str(log)] + [str(part) for part in command]


def timed_runs(ucslew, config, opensta, netlist, sdc, libraries, directory):
    # Build both tools' runs, each under the guard so both carry its cost
    sta = ["sta", str(netlist)]
    for path in libraries:
        sta += ["--lib", path]
    sta += ["--sdc", str(sdc), "--path-only"]
    runs = [
        ("ucslew sta", [ucslew] + sta, directory / "ucslew.txt"),
        ("OpenSTA", [opensta, "-no_init", "-no_splash", "-exit", OPENSTA_SCRIPT], directory / "opensta.txt"),
    ]
    return [(label, guarded(ucslew, config, log, command), log) for label, command, log in runs]


def run_timed(label, command, log):
    # Run one guarded tool once and read its output from the log
    progress(f"running {label}: {' '.join(str(part) for part in command)}")
    log.unlink(missing_ok=True)  # the guard appends
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        fail(f"{label} did not start: {error}")
    seconds = time.monotonic() - start
    try:
        text = log.read_text(errors="replace")
    except FileNotFoundError:
        text = ""
    if result.returncode != 0:
        # Show the log's tail, then the guard's own message
        tail = "\n".join(text.strip().splitlines()[-20:] + (result.stdout + result.stderr).strip().splitlines())
        fail(f"{label} exited with status {result.returncode} after {seconds:.2f} s (output in {log}):\n{tail}")
    progress(f"{label} finished in {seconds:.2f} s (output in {log})")
    return seconds, text


def check_opensta(text, log, libraries):
    # Refuse errors, foreign warnings and a missing path
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    if errors:
        fail(f"OpenSTA printed {len(errors)} error lines (output in {log}), first: {errors[0]}")
    warnings = [line for line in text.splitlines() if line.startswith("Warning")]
    foreign = [line for line in warnings if not any(path in line for path in libraries)]
    if foreign:
        fail(f"OpenSTA warned about more than the kit's Liberty (output in {log}): {foreign[0]}")
    if warnings:
        progress(f"OpenSTA printed {len(warnings)} warnings on the kit's Liberty files")
    match = re.search(r"^\s*(-?[0-9.]+)\s+data arrival time", text, re.MULTILINE)
    if not match:
        fail(f"OpenSTA printed no timed path (output in {log})")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser(description="Time ucslew sta against OpenSTA on a generated netlist.")
    parser.add_argument("--seed", type=int, default=1, help="random seed of the netlist (default 1)")
    parser.add_argument("--instances", type=int, default=100_000, help="cell instances (default 100000)")
    parser.add_argument("--width", type=int, default=400, help="instances per layer (default 400)")
    parser.add_argument("--inputs", type=int, default=256, help="input ports (default 256)")
    parser.add_argument("--outputs", type=int, default=400, help="output ports, driven by the last layer (default 400)")
    parser.add_argument("--config", default=str(ROOT / "ucslew.toml"), help="catalogue and kit paths")
    parser.add_argument("--ucslew", default=str(ROOT / "target/release/ucslew"), help="ucslew binary")
    parser.add_argument("--generate-only", action="store_true", help="write the netlist, SDC and Liberty list, time nothing")
    parser.add_argument("--self-test", action="store_true", help="run the script's own tests and stop")
    arguments = parser.parse_args()
    if arguments.self_test:
        run_self_test(Path(arguments.ucslew))
        return
    if arguments.instances < 1 or arguments.width < 1 or arguments.inputs < 1 or arguments.outputs < 1:
        fail("--instances, --width, --inputs and --outputs must be positive")

    # Check both tools before the long steps
    ucslew = Path(arguments.ucslew)
    opensta = shutil.which("sta")
    if not arguments.generate_only:
        if not ucslew.is_file():
            fail(f"ucslew not found at {ucslew}; build it with `make build`")
        if opensta is None:
            fail("OpenSTA (sta) is not on PATH")

    cells, pattern = read_catalogue(arguments.config, "R", "tt")
    progress(f"finding the Liberty files of {len(cells)} cells in {pattern}")
    libraries = find_libraries(pattern, cells)
    for path in libraries:
        progress(f"  {path}")

    directory = ROOT / "build/bench"
    progress(f"generating {arguments.instances} instances with seed {arguments.seed} into {directory}")
    netlist, sdc, count, layers = generate(
        directory, cells, arguments.seed, arguments.instances, arguments.width, arguments.inputs, arguments.outputs
    )
    (directory / "libraries.txt").write_text("".join(path + "\n" for path in libraries))
    progress(f"wrote {netlist} ({count} instances in {layers} layers, {netlist.stat().st_size // 1024} KiB) and {sdc}")
    if arguments.generate_only:
        return

    # Time each tool once
    ucslew_run, opensta_run = timed_runs(ucslew, arguments.config, opensta, netlist, sdc, libraries, directory)
    ucslew_seconds, ucslew_text = run_timed(*ucslew_run)
    opensta_seconds, opensta_text = run_timed(*opensta_run)
    arrival = check_opensta(opensta_text, opensta_run[2], libraries)

    # Report
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0:
        fail(f"git rev-parse failed: {commit.stderr.strip()}")
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True)
    label = commit.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")
    lines = ucslew_text.rstrip().splitlines()
    print()
    print(f"ucslew sta printed {len(lines)} lines" + (", the last 60:" if len(lines) > 60 else ":"))
    print("\n".join(lines[-60:]))
    print()
    print("| commit | instances | ucslew sta (s) | OpenSTA (s) | ucslew / OpenSTA | OpenSTA worst arrival (ps) |")
    print("|---|---|---|---|---|---|")
    print(
        f"| {label} | {count} | {ucslew_seconds:.3f} | {opensta_seconds:.3f} "
        f"| {ucslew_seconds / opensta_seconds:.3f} | {arrival:.4f} |"
    )

def run_self_test(ucslew):
    # Run the tests below
    import contextlib
    import io
    import tempfile
    import unittest

    def failure(call, *values):
        # Return the message of a failing call
        stream = io.StringIO()
        with contextlib.redirect_stderr(stream):
            try:
                call(*values)
            except SystemExit as stop:
                if stop.code != 1:
                    raise AssertionError(f"exit status {stop.code}")
                return stream.getvalue()
        raise AssertionError("the call did not fail")

    cells = [("NAND2xp33_ASAP7_75t_R", ["A", "B"], "Y"), ("INVx1_ASAP7_75t_R", ["A"], "Y"),
             ("AOI22xp5_ASAP7_75t_R", ["A1", "A2", "B1", "B2"], "Y")]
    path_text = "   0.0000   12.5000 v y (out)\n            12.5000   data arrival time\n"
    library = "/kit/asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz"

    class Generator(unittest.TestCase):
        def test_every_input_driven_by_something_earlier(self):
            with tempfile.TemporaryDirectory() as folder:
                netlist, _, count, layers = generate(Path(folder), cells, 5, 1000, 60, 20, 30)
                text = netlist.read_text()
            self.assertEqual((count, layers), (1000, 17))
            driven = {f"in{index}" for index in range(20)} | {"1'b0", "1'b1"}
            instances = re.findall(r"^\s+\S+ g\d+_\d+ \((.*)\);$", text, re.MULTILINE)
            self.assertEqual(len(instances), 1000)
            for connections in instances:
                pins = re.findall(r"\.(\w+)\(([^)]+)\)", connections)
                for _, net in pins[:-1]:
                    self.assertIn(net, driven)
                driven.add(pins[-1][1])
            self.assertEqual({f"out{index}" for index in range(30)} - driven, set())

        def test_seed_fixes_the_netlist(self):
            with tempfile.TemporaryDirectory() as folder:
                texts = []
                for seed in (3, 3, 4):
                    netlist, _, _, _ = generate(Path(folder), cells, seed, 300, 50, 10, 10)
                    texts.append(netlist.read_text().split("\n", 1)[1])
            self.assertEqual(texts[0], texts[1])
            self.assertNotEqual(texts[0], texts[2])

        def test_outputs_past_the_last_layer_fail(self):
            with tempfile.TemporaryDirectory() as folder:
                self.assertIn("last layer has 40 instances for 41", failure(generate, Path(folder), cells, 1, 140, 50, 5, 41))
                generate(Path(folder), cells, 1, 140, 50, 5, 40)

    class OpenstaOutput(unittest.TestCase):
        def test_path_and_kit_warning_pass(self):
            warning = f"Warning 1212: {library} line 13178, timing group from output port.\n"
            self.assertEqual(check_opensta(warning + path_text, "log", [library]), 12.5)

        def test_error_fails(self):
            self.assertIn("error lines", failure(check_opensta, "Error: cannot read file x.v.\n" + path_text, "log", [library]))

        def test_foreign_warning_fails(self):
            message = failure(check_opensta, "Warning 1551: bench.sdc line 3, port y not found.\n" + path_text, "log", [library])
            self.assertIn("more than the kit's Liberty", message)

        def test_missing_path_fails(self):
            self.assertIn("no timed path", failure(check_opensta, "No paths found.\n", "log", [library]))

    class Tools(unittest.TestCase):
        def setUp(self):
            if not ucslew.is_file():
                self.fail(f"ucslew not found at {ucslew}; build it with `make build` or pass --ucslew")

        def probe(self, folder, command, config=ROOT / "ucslew.toml"):
            # Wrap a command as the script wraps a tool, over a stale log
            log = Path(folder) / "probe.log"
            log.write_text("left from an earlier run\n")
            return guarded(ucslew, config, log, command), log

        def test_both_tools_run_under_the_guard(self):
            runs = timed_runs(ucslew, "u.toml", "/bin/sta", Path("b.v"), Path("b.sdc"), [library], Path("out"))
            self.assertEqual([label for label, _, _ in runs], ["ucslew sta", "OpenSTA"])
            for _, command, log in runs:
                self.assertEqual(command[:6], [str(ucslew), "guard", "--config", "u.toml", "--log", str(log)])
            self.assertEqual(runs[0][1][6:], [str(ucslew), "sta", "b.v", "--lib", library, "--sdc", "b.sdc", "--path-only"])
            self.assertEqual(runs[1][1][6:], ["/bin/sta", "-no_init", "-no_splash", "-exit", OPENSTA_SCRIPT])
            self.assertEqual(runs[1][2], Path("out/opensta.txt"))

        def test_non_zero_exit_fails(self):
            with tempfile.TemporaryDirectory() as folder:
                message = failure(run_timed, "probe", *self.probe(folder, ["sh", "-c", "echo broken; exit 3"]))
            self.assertIn("status 3", message)
            self.assertIn("broken", message)
            self.assertNotIn("earlier run", message)

        def test_missing_program_fails(self):
            with tempfile.TemporaryDirectory() as folder:
                message = failure(run_timed, "probe", *self.probe(folder, [folder + "/none"]))
            self.assertIn("status 1", message)
            self.assertIn(f"cannot start none: {folder}/none", message)

        def test_missing_ucslew_fails(self):
            with tempfile.TemporaryDirectory() as folder:
                log = Path(folder) / "probe.log"
                command = guarded(Path(folder) / "none", ROOT / "ucslew.toml", log, ["true"])
                self.assertIn("did not start", failure(run_timed, "probe", command, log))

        def test_sleeping_program_is_ended_by_the_guard(self):
            with tempfile.TemporaryDirectory() as folder:
                config = Path(folder) / "ucslew.toml"
                text = (ROOT / "ucslew.toml").read_text()
                self.assertIn("\nhang_guard_s = 300\n", text)
                config.write_text(text.replace("\nhang_guard_s = 300\n", "\nhang_guard_s = 1\n"))
                progress("running sleep 100 under a 1 s guard")
                start = time.monotonic()
                message = failure(run_timed, "probe", *self.probe(folder, ["sleep", "100"], config))
            self.assertIn("hang guard: sleep used no CPU time", message)
            self.assertLess(time.monotonic() - start, 30)

        def test_clean_exit_passes(self):
            with tempfile.TemporaryDirectory() as folder:
                _, text = run_timed("probe", *self.probe(folder, ["sh", "-c", "echo fine; echo noted >&2"]))
            self.assertEqual(text, "fine\nnoted\n")

    class Kit(unittest.TestCase):
        def test_cell_in_no_file_fails(self):
            with tempfile.TemporaryDirectory() as folder:
                with gzip.open(folder + "/a_RVT_TT.lib.gz", "wt") as handle:
                    handle.write("library (a) {\n  cell (INVx1_ASAP7_75t_R) {\n  }\n}\n")
                Path(folder + "/b_RVT_TT.lib").write_text("library (b) {\n  cell (NAND2xp33_ASAP7_75t_R) {\n  }\n}\n")
                found = find_libraries(folder + "/*_RVT_TT.lib*", cells[:2])
                self.assertEqual(found, [folder + "/a_RVT_TT.lib.gz", folder + "/b_RVT_TT.lib"])
                self.assertIn("AOI22xp5_ASAP7_75t_R", failure(find_libraries, folder + "/*_RVT_TT.lib*", cells))

        def test_garbled_gzip_fails(self):
            with tempfile.TemporaryDirectory() as folder:
                Path(folder + "/a_RVT_TT.lib.gz").write_bytes(b"not gzip")
                self.assertIn("a_RVT_TT.lib.gz", failure(find_libraries, folder + "/*_RVT_TT.lib*", cells))

        def test_pattern_without_files_fails(self):
            self.assertIn("no Liberty file matches", failure(find_libraries, "/nokit/*.lib", cells))

        def test_garbled_config_fails(self):
            with tempfile.TemporaryDirectory() as folder:
                config = Path(folder) / "ucslew.toml"
                config.write_text("[kit\nname = 1\n")
                self.assertIn(str(config), failure(read_catalogue, str(config), "R", "tt"))

        def test_missing_key_fails(self):
            with tempfile.TemporaryDirectory() as folder:
                config = Path(folder) / "ucslew.toml"
                config.write_text('[[flavour]]\nname = "R"\nsuffix = "_R"\n\n[[corner]]\nname = "tt"\nprocess = "TT"\n')
                self.assertIn("missing key 'vt'", failure(read_catalogue, str(config), "R", "tt"))

        def test_unknown_flavour_fails(self):
            self.assertIn("no flavour X", failure(read_catalogue, str(ROOT / "ucslew.toml"), "X", "tt"))

    suite = unittest.TestSuite()
    for case in (Generator, OpenstaOutput, Tools, Kit):
        suite.addTests(unittest.defaultTestLoader.loadTestsFromTestCase(case))
    result = unittest.TextTestRunner(verbosity=2, stream=sys.stdout).run(suite)
    if not result.wasSuccessful():
        sys.exit(1)


if __name__ == "__main__":
    main()
