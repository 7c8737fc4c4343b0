#!/usr/bin/env python3
# Calculator benchmark against OpenSTA

import argparse
import glob
import gzip
import os
import random
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OPENSTA_SCRIPT = "sta/bench.tcl"  # reads build/bench/ from the project root
OPENSTA_LIBERTY_SCRIPT = "sta/bench_liberty.tcl"  # reads build/bench/libraries.txt alone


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


def write_liberty_netlist(directory, cells):
    # One instance of the first cell, every input on one port, for a run that reads little but Liberty
    cell, pins, output = cells[0]
    connections = ", ".join([f".{pin}(in0)" for pin in pins] + [f".{output}(out0)"])
    path = directory / "liberty.v"
    path.write_text(
        "// One instance, for timing the Liberty reading\n\n"
        f"module liberty (\n    input  in0,\n    output out0\n);\n\n    {cell} g0 ({connections});\n\nendmodule\n"
    )
    return path


def guarded(ucslew, config, log, command):
    # Wrap a command in ucslew's hang guard
    return [str(ucslew), "guard", "--config", str(config), "--log", str(log)] + [str(part) for part in command]


def timed_runs(ucslew, config, opensta, netlist, sdc, libraries, directory, liberty_netlist):
    # Build each tool's full run and its run on one instance, each under the guard so all carry its cost
    def sta(design):
        command = [ucslew, "sta", str(design)]
        for path in libraries:
            command += ["--lib", path]
        return command + ["--sdc", str(sdc), "--path-only"]

    def opensta_script(script):
        return [opensta, "-no_init", "-no_splash", "-exit", script]

    runs = [
        ("ucslew sta", sta(netlist), directory / "ucslew.txt"),
        ("OpenSTA", opensta_script(OPENSTA_SCRIPT), directory / "opensta.txt"),
        ("ucslew sta, Liberty only", sta(liberty_netlist), directory / "ucslew_liberty.txt"),
        ("OpenSTA, Liberty only", opensta_script(OPENSTA_LIBERTY_SCRIPT), directory / "opensta_liberty.txt"),
    ]
    return [(label, guarded(ucslew, config, log, command), log) for label, command, log in runs]


def run_timed(label, command, log):
    # Run one guarded tool once: wall time, its output from the log, and its peak resident size
    progress(f"running {label}: {' '.join(str(part) for part in command)}")
    log.unlink(missing_ok=True)  # the guard appends
    start = time.monotonic()
    with tempfile.TemporaryFile() as messages:
        try:
            process = subprocess.Popen(command, cwd=ROOT, stdout=messages, stderr=subprocess.STDOUT)
        except OSError as error:
            fail(f"{label} did not start: {error}")
        # Reap it here, since wait4 gives the largest resident size of the guard and the tool it waited for
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        seconds = time.monotonic() - start
        messages.seek(0)
        guard_text = messages.read().decode(errors="replace")
    try:
        text = log.read_text(errors="replace")
    except FileNotFoundError:
        text = ""
    if process.returncode != 0:
        # Show the log's tail, then the guard's own message
        tail = "\n".join(text.strip().splitlines()[-20:] + guard_text.strip().splitlines())
        fail(f"{label} exited with status {process.returncode} after {seconds:.2f} s (output in {log}):\n{tail}")
    peak = peak_mib(usage.ru_maxrss, resource.getrusage(resource.RUSAGE_SELF).ru_maxrss)
    shown = "unknown" if peak is None else f"{peak:.1f} MiB"
    progress(f"{label} finished in {seconds:.2f} s, peak resident size {shown} (output in {log})")
    return seconds, text, peak


def peak_mib(child_kib, own_kib):
    # Linux starts a spawned process's high-water mark at its parent's, so a
    # figure at or under this script's own peak says nothing of the tool: None
    if child_kib <= own_kib:
        return None
    return child_kib / 1024


def known_peak(label, peak):
    # Refuse a run whose peak the script could not tell
    if peak is None:
        fail(f"the peak resident size of {label} is not above this script's own, so it is not known")
    return peak


def median(values):
    # The middle value of an odd count
    if len(values) % 2 == 0:
        fail(f"a median needs an odd count of runs, not {len(values)}")
    return sorted(values)[len(values) // 2]


def check_opensta_messages(text, log, libraries):
    # Refuse errors and foreign warnings
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    if errors:
        fail(f"OpenSTA printed {len(errors)} error lines (output in {log}), first: {errors[0]}")
    warnings = [line for line in text.splitlines() if line.startswith("Warning")]
    foreign = [line for line in warnings if not any(path in line for path in libraries)]
    if foreign:
        fail(f"OpenSTA warned about more than the kit's Liberty (output in {log}): {foreign[0]}")
    if warnings:
        progress(f"OpenSTA printed {len(warnings)} warnings on the kit's Liberty files")


def check_opensta(text, log, libraries):
    # Refuse errors, foreign warnings and a missing path
    check_opensta_messages(text, log, libraries)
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
    parser.add_argument("--runs", type=int, default=1, help="timed runs of each tool, an odd count (default 1)")
    parser.add_argument("--generate-only", action="store_true", help="write the netlist, SDC and Liberty list, time nothing")
    parser.add_argument("--self-test", action="store_true", help="run the script's own tests and stop")
    arguments = parser.parse_args()
    if arguments.self_test:
        run_self_test(Path(arguments.ucslew))
        return
    if arguments.instances < 1 or arguments.width < 1 or arguments.inputs < 1 or arguments.outputs < 1:
        fail("--instances, --width, --inputs and --outputs must be positive")
    if arguments.runs < 1 or arguments.runs % 2 == 0:
        fail(f"--runs must be an odd count of at least 1, not {arguments.runs}")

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
    liberty_netlist = write_liberty_netlist(directory, cells)
    progress(f"wrote {netlist} ({count} instances in {layers} layers, {netlist.stat().st_size // 1024} KiB), {sdc} and {liberty_netlist}")
    if arguments.generate_only:
        return

    # Time each run in turn, once per round
    runs = timed_runs(ucslew, arguments.config, opensta, netlist, sdc, libraries, directory, liberty_netlist)
    rows = []
    for round_number in range(1, arguments.runs + 1):
        progress(f"round {round_number} of {arguments.runs}")
        (ucslew_seconds, ucslew_text, ucslew_peak), (opensta_seconds, opensta_text, opensta_peak), \
            (ucslew_liberty, _, _), (opensta_liberty, liberty_text, _) = [run_timed(*run) for run in runs]
        arrival = check_opensta(opensta_text, runs[1][2], libraries)
        check_opensta_messages(liberty_text, runs[3][2], libraries)
        rows.append((ucslew_seconds, opensta_seconds, ucslew_seconds / opensta_seconds, ucslew_liberty, opensta_liberty,
                     known_peak(runs[0][0], ucslew_peak), known_peak(runs[1][0], opensta_peak)))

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
    print(f"commit {label}, {count} instances, OpenSTA worst arrival {arrival:.4f} ps")
    print()
    print("| run | ucslew sta (s) | OpenSTA (s) | ucslew / OpenSTA | ucslew Liberty only (s) | OpenSTA Liberty only (s) "
          "| ucslew peak (MiB) | OpenSTA peak (MiB) |")
    print("|---|---|---|---|---|---|---|---|")
    formats = ("{:.3f}", "{:.3f}", "{:.3f}", "{:.3f}", "{:.3f}", "{:.1f}", "{:.1f}")
    for index, row in enumerate(rows, 1):
        print(f"| {index} | " + " | ".join(form.format(value) for form, value in zip(formats, row)) + " |")
    if len(rows) > 1:
        middle = [median([row[column] for row in rows]) for column in range(len(formats))]
        print("| median | " + " | ".join(form.format(value) for form, value in zip(formats, middle)) + " |")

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
            runs = timed_runs(ucslew, "u.toml", "/bin/sta", Path("b.v"), Path("b.sdc"), [library], Path("out"), Path("l.v"))
            labels = [label for label, _, _ in runs]
            self.assertEqual(labels, ["ucslew sta", "OpenSTA", "ucslew sta, Liberty only", "OpenSTA, Liberty only"])
            for _, command, log in runs:
                self.assertEqual(command[:6], [str(ucslew), "guard", "--config", "u.toml", "--log", str(log)])
            self.assertEqual(runs[0][1][6:], [str(ucslew), "sta", "b.v", "--lib", library, "--sdc", "b.sdc", "--path-only"])
            self.assertEqual(runs[1][1][6:], ["/bin/sta", "-no_init", "-no_splash", "-exit", OPENSTA_SCRIPT])
            self.assertEqual(runs[1][2], Path("out/opensta.txt"))
            self.assertEqual(runs[2][1][6:], [str(ucslew), "sta", "l.v", "--lib", library, "--sdc", "b.sdc", "--path-only"])
            self.assertEqual(runs[3][1][6:], ["/bin/sta", "-no_init", "-no_splash", "-exit", OPENSTA_LIBERTY_SCRIPT])
            self.assertEqual(len({log for _, _, log in runs}), 4)

        def test_peak_of_a_large_tool_is_its_own(self):
            with tempfile.TemporaryDirectory() as folder:
                # Touch 300 MiB, far above this script's own peak
                program = "data = bytearray(300 << 20)\nfor at in range(0, len(data), 4096):\n    data[at] = 1\n"
                _, _, peak = run_timed("probe", *self.probe(folder, [sys.executable, "-c", program]))
            self.assertIsNotNone(peak)
            self.assertGreater(peak, 300)
            self.assertLess(peak, 400)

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
                _, text, _ = run_timed("probe", *self.probe(folder, ["sh", "-c", "echo fine; echo noted >&2"]))
            self.assertEqual(text, "fine\nnoted\n")

    class Figures(unittest.TestCase):
        def test_peak_just_above_the_script_counts(self):
            self.assertEqual(peak_mib(2049, 2048), 2049 / 1024)
            self.assertIsNone(peak_mib(2048, 2048))
            self.assertIsNone(peak_mib(1024, 2048))
            self.assertEqual(known_peak("probe", 2.5), 2.5)
            self.assertIn("peak resident size of probe", failure(known_peak, "probe", None))

        def test_median_in_every_order(self):
            for values in ([3.0, 1.0, 2.0], [1.0, 2.0, 3.0], [2.0, 3.0, 1.0], [3.0, 2.0, 1.0]):
                self.assertEqual(median(values), 2.0)
            self.assertEqual(median([7.5]), 7.5)
            self.assertIn("odd count", failure(median, [1.0, 2.0]))
            self.assertIn("odd count", failure(median, []))

        def test_even_or_no_runs_fail(self):
            saved = sys.argv
            try:
                for runs in ("2", "0"):
                    sys.argv = ["bench_sta.py", "--runs", runs]
                    self.assertIn(f"--runs must be an odd count of at least 1, not {runs}", failure(main))
            finally:
                sys.argv = saved

        def test_one_instance_netlist_takes_every_input(self):
            with tempfile.TemporaryDirectory() as folder:
                text = write_liberty_netlist(Path(folder), cells[2:]).read_text()
            self.assertIn("AOI22xp5_ASAP7_75t_R g0 (.A1(in0), .A2(in0), .B1(in0), .B2(in0), .Y(out0));", text)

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
    for case in (Generator, OpenstaOutput, Tools, Figures, Kit):
        suite.addTests(unittest.defaultTestLoader.loadTestsFromTestCase(case))
    result = unittest.TextTestRunner(verbosity=2, stream=sys.stdout).run(suite)
    if not result.wasSuccessful():
        sys.exit(1)


if __name__ == "__main__":
    main()
