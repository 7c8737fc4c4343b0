# Simulator pool benchmark

`make bench JOBS=2` runs `ucslew -j 2 bench`, which prepares the capacitance decks of the whole catalogue (three flavours, tt) and runs every point twice: once through the simulator pool with the cache off, and once as one `ngspice -b` process per point, two at a time. Both runs use the same expanded decks, and the values agree to the figure in the last line of the table.

The figures below are from one run of that command on this machine (8 cores, nothing else running), for the commit that added this file.

| run | seconds | ms per point | CPU ms per point | points/s | peak memory (MiB) |
|---|---|---|---|---|---|
| pool | 29.994 | 119.0 | 214.3 | 8.40 | 9.2 per worker (growth of VmHWM over 2 workers) |
| batch | 30.197 | 119.8 | 233.2 | 8.35 | 18.2 (largest that one ngspice process reported) |

252 points; pool/batch speed 1.01; largest relative difference of a value 3.55e-7. A run of `ucslew -j 1 bench --flavours R` (84 points) gave 1.27.

The issue asks for the pool to be at least 10 times faster. It is not, and `signoff/pending` lists the miss. Each point is a 400 ps transient of an extracted cell with about 1 600 accepted time points, which costs about 200 ms of CPU in either form. Starting ngspice, loading the OSDI model and parsing the model card and netlist cost about 20 ms per point, and that is all that the pool can save on these decks.

The pool's memory is the growth of the process's peak resident size over the run (the peak is reset through `/proc/self/clear_refs` first), divided by the workers. A batch process's memory is the peak that ngspice prints for itself at the end of the run. The child's own `ru_maxrss` is not used, because Linux carries the parent's high-water mark across the spawn. Both stay far under the 300 MB per worker that the issue allows.

## Pool against batch at one, two and eight workers

You run `ucslew -j N bench --flavours R` for the R flavour alone (84 points). The pool hands out one point at a time: a worker stays on the job whose circuit it has loaded, and when that job runs out it takes the job with the most work left (points times the cell's transistor count), first among jobs that no worker has started. Before this, the pool handed out whole pins of up to eight points, and at eight workers the last long pins ran alone.

The figures below are from runs of that command on this machine (8 cores) for the commit that added this section. Each row is one run; the ratio is pool speed over batch speed.

| workers | ratio per run | median |
|---|---|---|
| 1 | 1.06, 0.88, 0.83, 1.09, 0.97, 1.10 | 1.02 |
| 2 | 1.04, 0.97, 1.08 | 1.04 |
| 8 | 1.15, 1.04, 1.04 | 1.04 |

Runs on this machine spread by about 10 % either way. In the run at one worker that gave 0.83, batch processes took 174 ms of CPU per point against 219 to 229 ms in the other runs, while the pool took 213 ms, so the machine's speed moved between the two halves of that run. The pool's own saving is what it skips per point: a batch process starts ngspice, loads the OSDI model and parses the netlist and model card (about 20 ms), while the pool sends `alterparam` and `reset` (about 4 ms, read from one instrumented run at one worker) and loads a deck only when a worker changes job (about 10 ms). The transient itself, about 220 ms, is the same in both. So the pool is at batch speed or a few per cent above it at every worker count, and no run of three can show more than that.

## Table runs against a fixed-step baseline

`ucslew bench --sample tables` times the NLDM table runs against hand decks run the plain way. `--sample capacitance`, the default, is the comparison above; the table sample is an option rather than a second section of every run, because its arcs, flavour and corner are fixed and it answers another question (the step rule and the pool together against a fixed step), so `make bench` keeps giving figures that compare with the rows above.

The sample is the tables of two arcs at tt in the R flavour, at every point of the kit's 7 x 7 grid, so 98 points:

| cell | pin | side inputs (the pin's first sensitising state) |
|---|---|---|
| NAND2xp33 | A | B=1 |
| AOI22xp5 | A1 | A2=1, B1=1, B2=0 |

`--flavours` and `--corners` do not change the sample (the command notes when R or tt is not among them), and `--cells` is refused. The run goes through these steps:

1. Estimate: each arc's four grid corners run through a pool of N workers (`-j N`) with the cache off, untimed, as characterise's estimate round.
2. Plan: each grid point gets its window and largest step from the expected output transitions, by the same function that plans characterise's grid round (`grid_points` in src/measure/tables.rs). The step is the rule's, a twentieth of the faster of the input slew and the output transition, 0.5 to 8 ps.
3. Pool: the 98 points run through one new pool of N workers, cache off, each arc as one job, as the tables run them.
4. Baseline: each point's expanded deck, with the same measures as `.meas` lines and its `.tran` line replaced by `.tran 0.25p STOP 0 0.25p` (the point's own stop time), runs as one `ngspice -b` process, N processes at a time, each under the hang guard. A baseline run's point budget is 1.5 times its stop time over 0.25 ps, at most 1 000 000.
5. Compare: both sides are read through the table code's own reading of a point (settle test and edge windows included), and every delay and slew of both output edges is compared.

No bound on the differences is gated. A point that fails on either side fails the command, and every failure is printed.

The command prints the table below and writes it to build/reports/bench_tables.md; the capacitance sample writes build/reports/bench_capacitance.md.

| column | meaning |
|---|---|
| wall s | pool: opening the pool and running the points; baseline: all processes, N at a time |
| CPU s | pool: this process's user and system time over the same span; baseline: the sum of the processes' own user and system time |
| points/s | 98 over the wall time |

Under the table it prints the ratio of points per second (pool over baseline) and the largest difference of a figure in ps and in %, each with its arc and point.

### Figures

One run of `taskset -c 6,7 target/release/ucslew -j 2 --build /tmp/tablebench bench --sample tables` on this machine (other work running on other cores), for commit 855b271:

| run | largest step | wall s | CPU s | points/s |
|---|---|---|---|---|
| pool | the rule's, 0.5 to 8 ps | 7.918 | 15.251 | 12.377 |
| baseline | 0.25 ps | 33.495 | 64.526 | 2.926 |

The pool runs 4.23 times the baseline's points per second. The largest difference in ps is the fall slew of AOI22xp5 A1 at 320 ps and 11.52 fF (8 ps step): 181.1464 ps against 180.8029 ps, +0.3435 ps (+0.190 %). The largest in % is the fall slew of the same arc at 320 ps and 0.36 fF: 47.3281 ps against 47.1875 ps, +0.298 %. The whole command took 46 s of wall time, so the sample is not cut.

Most of the ratio comes from the step rather than the pool: on the capacitance decks, where both sides run the same deck, the pool is at batch speed. The 98 points span stop times of 0.18 to 5.85 ns, and their rule steps run from 0.5 to 8 ps with a median of 1.34 ps, because a fast input slew sets a small step at every load. Stop time over largest step, the least number of time points, sums to about 120 000 on the pool side against about 611 000 at 0.25 ps, a factor of 5.1; the measured ratio is about the same in CPU time as in wall time (156 against 658 ms per point). The sample leaves out the runs that characterise adds after the grid round (points run again at the rule's step, and refinement midpoints).

## Timing tables in CI

`ucslew characterise` measures the tables of all 24 cells at tt after the capacitances, in the same pool: the estimate corners, every grid point, the points run again at the rule's step, and one refinement round. It prints one line with the count of points, its wall time and the process's CPU time over that part.

| run | points | wall | CPU | CPU per point |
|---|---|---|---|---|
| characterise, tables only | 5 905 | 547.9 s | 1 039.5 s | 0.176 s |
| characterise, whole run | 5 905 tables and 336 capacitance points | 578.1 s | 1 091.1 s (user and system) | |

The run was `taskset -c 2,3 ucslew -j 2 --build /tmp/char2 characterise` on an empty build folder, with a binary built from commit bde5baf and the timing line that commit 9cc3042 adds (the table code is the same in both), while CI ran on two other cores. Of the 5 905 points, 408 were estimate runs, 4 998 grid points, 68 ran again at the rule's step and 431 were added by refinement (182 in R, 79 in L, 170 in SL).

### CI on two cores

`.ci/run` on a fresh clone of commit bde5baf with an empty HOME, held to two cores (`taskset -c 0,1`) while other work ran on the other cores, took 31 min 53 s (10:50:22 to 11:22:15). Its unit tests took 92.6 s, the spice-paths check ran all 21 cases in one pool, and signoff's faults section took 552 s for five faults, since each fault rebuilds ucslew in its copy and its characterise finds no cached run there: a deck names its prepared netlist by absolute path, so the copy's decks hash differently. That is under the 50 minutes at which CI would take L's and SL's tables from the committed files, so CI writes all three flavours afresh.

## Calculator against OpenSTA

`make bench-sta` builds ucslew and runs `scripts/bench_sta.py`. The script writes a netlist of 100 000 instances of the eight catalogue cells (R names) into build/bench/bench.v, with its SDC (10 ps input edges, 2.88 fF on every output) in build/bench/bench.sdc. The instances stand in 250 layers of 400. Every instance takes its first input from the layer before and its other inputs mostly from the layer before, sometimes from the layer before that, from one of the 256 input ports or from a constant, so the netlist is acyclic and its deepest path runs through all 250 layers. The last layer drives the 400 output ports. The seed is 1 unless you pass `--seed N`, and `--instances`, `--width`, `--inputs` and `--outputs` change the shape.

The script then times each tool on the same netlist, SDC and Liberty files (the kit's RVT TT files that hold the eight cells, listed in build/bench/libraries.txt). A round runs four commands, one after the other, each through `ucslew guard --config CONFIG --log build/bench/<log>`, so all run under the hang guard of the other OpenSTA runs and all carry the wrapper's small cost:

| run | command | log |
|---|---|---|
| ucslew | `ucslew sta build/bench/bench.v --lib FILE ... --sdc build/bench/bench.sdc --path-only` | ucslew.txt |
| OpenSTA | `sta -no_init -no_splash -exit sta/bench.tcl` (reads build/bench/, then `report_checks -unconstrained`) | opensta.txt |
| ucslew, Liberty only | the ucslew command on build/bench/liberty.v, one instance of the first catalogue cell | ucslew_liberty.txt |
| OpenSTA, Liberty only | `sta -no_init -no_splash -exit sta/bench_liberty.tcl` (reads the Liberty files, which sta/bench.tcl sources) | opensta_liberty.txt |

`--runs N` runs N rounds (an odd count, 1 by default). The script prints one row per round and, for more than one round, the median of each column:

| column | meaning |
|---|---|
| ucslew sta, OpenSTA (s) | wall time of the full run |
| ucslew / OpenSTA | the ratio of the two |
| Liberty only (s) | wall time of the Liberty-only run, which also starts the tool and, for ucslew, runs the SDC through tclsh |
| peak (MiB) | peak resident size of the full run |

The peak resident size comes from `wait4` on the guard, so it is the larger of the guard's and the tool's. Linux starts a spawned process's high-water mark at its parent's, so the script refuses a peak that is not above its own. Above the table it prints the commit, the instance count and OpenSTA's worst arrival.

The run fails if ucslew is missing, if a tool exits with an error or the hang guard ends it, if OpenSTA prints an error, a warning about anything but the kit's Liberty files, or (full run) no path. `python3 scripts/bench_sta.py --generate-only` writes the netlists, SDC and Liberty list and times nothing, and `--self-test` runs the script's own tests, which run the ucslew binary that `--ucslew` names (target/release/ucslew by default).

### Figures

One run of `taskset -c 6,7 python3 scripts/bench_sta.py --runs 3` on this machine (8 cores, helpers' builds and tests on some of the others), for commit 2c2ed43:

| round | ucslew sta (s) | OpenSTA (s) | ucslew / OpenSTA | ucslew Liberty only (s) | OpenSTA Liberty only (s) | ucslew peak (MiB) | OpenSTA peak (MiB) |
|---|---|---|---|---|---|---|---|
| 1 | 3.099 | 8.728 | 0.355 | 0.743 | 1.947 | 360.5 | 379.2 |
| 2 | 3.403 | 6.833 | 0.498 | 0.774 | 2.038 | 360.6 | 379.0 |
| 3 | 3.009 | 7.219 | 0.417 | 0.631 | 1.822 | 360.5 | 379.3 |
| median | 3.099 | 7.219 | 0.417 | 0.743 | 1.947 | 360.5 | 379.2 |

ucslew takes 0.42 of OpenSTA's time, the median of the three rounds' ratios; the slowest round came to 0.498, so the goal of one half holds with little to spare when OpenSTA runs fast. OpenSTA's own time moved from 6.8 to 11.1 s between runs on this machine (11.26 s at c391d69, 10.8 to 11.1 s in an earlier run on the perf branch), more than ucslew's. Reading the four gzip Liberty files (about 45 MB of text) is about a quarter of ucslew's run (0.74 of 3.10 s, medians) and of OpenSTA's (1.95 of 7.22 s). Both end the worst path at out44: 12319.5793 ps in ucslew, 12319.5791 ps in OpenSTA.

At commit c391d69 ucslew took 1.097 times OpenSTA's time (12.36 s against 11.26 s). Since then the calculator parses each cell's output functions and `when` conditions once, and keeps their answers with every input free, which spare an instance with no constant input the search over input values; the path report finds each pin by its node instead of searching all pin names; the Verilog reader borrows its tokens from the file, and the SDC prelude reads instance pins only when a pattern names one. A branch that also bound each cell's functions to input bits ran at 0.311 (commit 228fbea), but it did not carry the arcs from a cell's other output (HAxp5's CON to SN) that gcd needs, and it was not merged. An earlier run at commit 933206f, with the calculator's slews not yet following OpenSTA's rule for held pins, ended its worst path at 12327.3242 ps; that difference led to the generated case in tests/cases/random/.

## Chains and ring in CI

`ucslew check spice-paths` runs each chain of tests/cases/chains/ and the ring of tests/cases/ring_closed/ once in ngspice per flavour (21 transistor-level runs at tt). It plans every case first (the calculator's figures, then the deck and job), runs all 21 jobs in one simulator pool on the `-j` workers, and then reads each case's result.

| commit | runs | wall time | user CPU |
|---|---|---|---|
| d8d0326 (one pool per case, one case at a time) | 2 | 5 min 16 s, 4 min 50 s | 307 s, 283 s |
| 4cac755 (one pool for all cases) | 1 | 3 min 42 s | 328 s |

Each run was held to two cores (`taskset -c 4,5 ucslew -j 2 --build DIR check spice-paths`) on an empty cache, with build/reports/pins_*_tt.csv copied in from one `characterise` run, and other work running on the other cores. Every run wrote the same report. The saving is smaller than the idle worker suggests because planning runs one case after the other: on a filled cache the check takes about 100 s to plan, mostly reading the kit's gzip Liberty files.

## Sensitivity check in CI

`ucslew check sensitivity` runs the fixed sample: 136 points, each with two cards, so 272 one-cell runs through one simulator pool. This was measured with the binary of commit ffc365c, with the process held to two cores (`taskset -c 0,1 ucslew -j 2 --build /tmp/sensetime/build check sensitivity`) on an empty build folder and with CI running on two other cores. The check took 1 min 28 s of wall time and its peak resident size was 112 MB. The full sample of `make samples` is 612 runs (306 points); it was not timed on an empty cache.

## Unseen points in CI

`ucslew check unseen` draws three points in each of the 42 timing groups per flavour, so 378 points at tt, and runs 495 `ngspice -b` processes, since a default group runs each of its states. One run of `taskset -c 6,7 ucslew -j 2 --build /tmp/unseen-build check unseen` with the binary of the commit that adds this section, on a build folder holding only the committed lib/ucslew_*_tt.lib files and with other work on the other cores, took 35.2 s of wall time and 63.0 s of CPU (57.2 s user, 5.8 s system); the direct runs took 30.1 s of that, two at a time.

## Written paths and C_eff in CI

`ucslew check written-paths` ran 21 transistor-level cases (six chains and the opened ring in R, L and SL) through one simulator pool, and OpenSTA 84 times (the written library and the three study variants per case); the held-side cases have since added six more. caps-rerun then ran 71 direct arc runs, one per pin and C_switch state, for C_eff; it now reruns C_eff's reference runs instead, 34 more capacitance points per flavour beside the 112 it had. Both were run with the binary of commit 9f3bb99, held to two cores (`taskset -c 6,7 ucslew -j 2 --build /tmp/wp-build check ...`), on a build folder holding only the written libraries and reports of one `characterise` run and no cache, with other work on the other cores:

| check | wall time |
|---|---|
| written-paths | 1 min 53 s |
| caps-rerun, with its 336 capacitance points and the 71 arc runs | 36 s |

With the unseen check above (35 s), these add under 3 minutes to CI on two cores, so CI runs the unseen check on all three flavours and needs no reduced cell list. The whole of `.ci/run` took 33 min 22 s on commit 20d362c before them, and 43 min 53 s (empty HOME) and 44 min 9 s (`env -i`) on commit aa8734f, the two runs side by side on fresh clones, each held to two cores, while builds and tests ran on the other four. Of the parts the log times, the unit tests took 126.5 s against 92.6 s and signoff's faults section 619 s against 515 to 552 s earlier; the rest of the rise was not broken down by step.
