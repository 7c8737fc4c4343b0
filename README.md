# ucslew

ucslew measures the input pin capacitance of ASAP7 standard cells in ngspice, keeps the rising and the falling edge apart, and splits each value into a gate part and a Miller part. It also measures each arc's NLDM delay and slew tables. It writes the results as Liberty files that OpenSTA and Yosys read, and every number in them can be traced to the ngspice deck that produced it. A small delay calculator, `ucslew sta`, times gate-level netlists as OpenSTA does, with the kit's capacitances or ucslew's (doc/sta.md).

The first release covers NAND3xp33, AOI22xp5, OAI21xp5, XNOR2xp5, MAJIxp5 and BUFx8, with INVx1 and NAND2xp33 added so that Yosys's ABC can map with the library. Each cell is measured in the R, L and SL flavours at the tt corner (0.70 V, 25 °C). `ucslew sense` measures how each arc's rise and fall slew move under a 0.01 V rise of the PMOS threshold (doc/sensitivity.md). The ff and ss corners come in a later release; `signoff/pending` lists every part not built yet.

## Setting up a fresh machine

You need the tools below on the machine, with `PDK_ROOT` and `FLOW_HOME` set as the chip machines set them. Two commands then do everything:

```sh
cargo run --release -- characterise    # measure the default catalogue and write build/lib/*.lib
make check                             # build, test, characterise, run the checks and signoff
```

The first command runs on the configuration embedded in the binary, which is the same text as `ucslew.toml` in this folder. CI runs `.ci/run`, which checks for the tools, installs `make`, `patch` or `gzip` if they are missing and then runs `make check`.

| tool | used for |
|---|---|
| Rust (cargo) | building ucslew; crates nom, clap and rayon as the specification names, all served by crates.io, so none was replaced |
| libngspice (`/usr/local/lib/libngspice.so`, or `UCSLEW_LIBNGSPICE`) | the simulator pool |
| ngspice | the direct re-runs of the checks, one `ngspice -b` process per deck |
| OpenSTA (`sta`) and Yosys | reading every written library, through signoff; the opensta and yosys-map checks |
| `signoff` | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ASAP7 kit | cell netlists, BSIM-CMG model cards and OSDI model from `$PDK_ROOT/asap7`; the kit's Liberty and LEF from `$FLOW_HOME/platforms/asap7` |

`make` runs ucslew with `-j $(nproc)`, every core of the machine; set `JOBS` to use fewer, for example `make check JOBS=4`.

## Commands

The commands are written below as `ucslew`. To call the binary that way, put it on your PATH, or call it where cargo builds it:

| you want | run |
|---|---|
| `ucslew` on your PATH | `cargo install --path . --locked`, which copies it to `~/.cargo/bin` (on PATH after rustup's setup) |
| the binary of this folder | `cargo build --release --locked`, then `target/release/ucslew COMMAND` |
| build and run in one step | `cargo run --release -- COMMAND` |

Relative paths, the default build folder `build` among them, are taken from the folder you run it in. `check` also reads the project's test cases and `signoff/pending` from there, and `sense` reads `signoff/pending`, so run those two in this folder.

| command | does |
|---|---|
| `ucslew characterise` | measures every selected cell and writes the Liberty files and reports |
| `ucslew sta NETLIST.v --flavour F --sdc FILE` (or `--lib FILE...`) | times a gate-level netlist as OpenSTA does: rise and fall arrival, slew, required time and slack at every pin, and the setup path with the least slack in OpenSTA's `report_checks` layout, or the latest path where the SDC creates no clock; `--from`, `--through` and `--to` pick a path (doc/sta.md) |
| `ucslew ring NETLIST.v --lib FILE... --sdc FILE` | the calculator's period of a ring oscillator netlist |
| `ucslew spice NETLIST.v --sdc FILE --flavour F` | writes and runs the transistor-level deck of a gate netlist in ngspice and prints the same table as `ucslew sta`; with `--ring`, the ring's period |
| `ucslew path NETLIST.v --sdc FILE --flavour F` | cuts one path of a design out of its netlist with the cells that load it, runs the cut in ngspice and prints STA's delay and slew per stage under each load model beside ngspice's; `--from`, `--through` and `--to` pick the path (doc/path.md) |
| `ucslew sense` | runs every arc with the nominal model card and with `dvtshift` raised by 0.01 V on the pmos models, and reports the rise and fall slew and delay changes (doc/sensitivity.md) |
| `ucslew check NAME` | runs one of the project's checks (`caps-rerun`, `miller-rerun`, `kit-caps`, `default-groups`, `yosys-map`, `opensta`, `spice-paths`, `written-paths`, `design-paths`, `sensitivity`, `time-step`, `unseen`, `pending`) or `all`; `kit-tables` runs after signoff and is not in `all` |
| `ucslew deck HASH` | prints the deck behind a deck hash from a report |
| `ucslew bench` | times the simulator pool against one `ngspice -b` process per point: the capacitance decks, or with `--sample tables` the table points of two arcs against a 0.25 ps hand-deck baseline (doc/benchmark.md) |
| `ucslew guard --log FILE PROGRAM [ARGS...]` | runs any program under the hang guard (see Checks), with no input and its output appended to FILE, and exits with its code, or 128 plus the signal that ended it |
| `make samples` | characterises into `lib/` and writes the full sensitivity report to `doc/sensitivity_tt.md`; commit both |
| `make bench-sta` | times `ucslew sta` against OpenSTA on a generated netlist of 100 000 instances, both under the hang guard through `ucslew guard` (doc/benchmark.md) |

Every command takes `--config FILE`, `-j N` (workers, at least 1; the default is the cores the process may use) and `--build DIR` (default `build`). `characterise`, `check`, `sense` and `bench` also take `--flavours`, `--corners` and `--cells` as comma-separated lists.

`characterise`, `check`, `sense`, `bench` and `path` hold a lock on the build folder for the whole run (`build/.lock`, which records the holder's pid and command line), so a second such run on the same folder is refused at once with the holder named; give it another `--build`. The lock ends with the process, also after a crash, and the file left behind blocks nothing. `sta`, `ring`, `deck`, `spice` and `guard` take no lock.

| output | contents |
|---|---|
| `build/lib/ucslew_<flavour>_<corner>.lib` | one Liberty file per flavour and corner, with pin capacitances and timing tables; the committed copies are in `lib/` |
| `build/reports/arcs_<flavour>_<corner>.csv` | one row per arc, output edge, input slew and load: delay, slew, the run's time step, whether refinement added the point, and the deck hash |
| `build/reports/caps_<flavour>_<corner>.csv` | one row per pin, input edge, side state and run (`switch`, `held-by-side`, `held-by-source`, or `reference-input` and `reference-end` for the reference run's two points), with the deck hash |
| `build/reports/pins_<flavour>_<corner>.csv` | C_switch, C_gate, C_miller, C_low and C_eff per pin and edge, with the states that gave them, the point of the reference run that gave C_eff, and that run's deck hash |
| `build/reports/check_<name>.txt` | each check's printed report |
| `build/reports/sense_<flavour>_<corner>.csv` | per sensitivity point: delay and slew with each card and their change, at the kit's thresholds, 20/80 and 10/90, with deck hashes |
| `build/sense/<flavour>_<corner>/` | the shifted model card and each arc's netlist, SDC and decks |
| `build/cache/` | measured values by deck hash, with the deck text |

## Measurement

Each pin is driven by an ideal ramp (10 ps between the kit's slew thresholds, read from the kit's Liberty header) with one rising and one falling edge. Every other input sits at a side level and the output carries 0.72 fF. The capacitance of an edge is the charge from the pin's source, integrated from 2 ps before the ramp to 150 ps after it, less a gate-leakage baseline, divided by the supply. A run fails unless the output has settled to the rail that the cell's function gives and the pin current has fallen below 1 % of its peak. The deck template is `decks/pin_cap.sp`.

Every assignment of the side inputs is a state. A state switches the output when the function gives different outputs for the two levels of the pin.

Kit cells outside the catalogue, such as those of a synthesised design, are measured the same way by `src/measure/kit_cell.rs`, with their pins and functions from the kit's Liberty. A cell with several outputs (HAxp5, FAx1) carries the load on each output, a state switches when any output changes, every output must settle to the rail its function gives, and in the source-hold run each output has its own source. A catalogue cell gets the catalogue's decks, so it shares their hashes and cached results; a cell outside the catalogue adds the solver options of doc/path.md, without which AND3x1, FAx1, NAND2x1 and NOR2x1 leave ngspice's operating point unsolved.

| figure | definition | written to |
|---|---|---|
| C_switch | the largest value over the switching states | pin report |
| C_gate | the value with an ideal source holding the output at its level before the edge, in the state that gave C_switch | pin report |
| C_miller | C_switch − C_gate, the charge of the output's swing alone; a value below −0.02 fF fails the pin | pin report |
| C_eff | the largest charge per volt of swing that the pin's source has delivered in the reference run (below), over every switching state and both of its points | `rise_capacitance` or `fall_capacitance`, and the upper end of its range |
| C_low | the smallest value over every full-window run of the pin, held or switching | lower end of `rise_capacitance_range` or `fall_capacitance_range`, or C_eff where that lies lower |

The reference run is the same deck in mode `reference`: an ideal ramp of 20 ps between the kit's slew thresholds on the pin, the middle load of the kit's grid for that pin on the output (2.88 fF, 5.76 fF for INVx1, 46.08 fF for BUFx8), and every switching state. Its charge, less the leakage baseline, is read when the ramp crosses the input threshold, where a driver's delay is measured, and when it reaches its end threshold (the upper slew threshold rising, the lower falling), and each is divided by the swing made by then. The full window must still settle as above.

`capacitance` is the larger of the rising and falling C_eff. OpenSTA's setup timing loads each driver with the upper end of each range, which is C_eff; doc/sta.md gives the study behind that choice. The largest value over the switching states is taken so that the written value lies at or above what a driver sees in each of them: where a pin drives an inner stage (BUFx8 A, XNOR2xp5 B with A = 1), C_gate holds charge that flows only after a driving edge ends, and the state that gives C_switch need not be the one that loads a driver most. The test `effective_bounds_the_lumped_load_of_a_real_driver` holds this at one point with a second simulation: an INVx1 driven by a 20 ps ramp into four XNOR2xp5 B pins with A = 1, each with 2.88 fF on its output, has the falling delay that four lumped capacitors of 0.7861 fF give it, against a C_eff of 0.8599 fF (R, tt). C_low stays the lower end, because a rise and fall swap shows there when the edges' C_eff lie close; on BUFx8 A, whose C_eff lies below every full-window value, the lower end is C_eff. The simulator pool loads one private copy of libngspice per worker, loads the BSIM-CMG OSDI model once per session, and runs the states of one pin in one loaded circuit through `alterparam` and `reset`. Results are cached by the SHA-256 of the deck text, the bytes of every included file, the ngspice version and the measurement version.

### Timing tables

An arc is an input pin with one side state in which the output changes when the pin does. Each cell has the arcs and the groups that the kit's Liberty has, 34 arcs per flavour, and a test holds the groups, their senses and their `when` and `sdf_cond` strings to the kit's file. A pin with one such state gets one group without `when`. A pin with several gets a group per state, and where the states share a sense, one more group without `when` that holds entry by entry the slowest state's delay and slew.

Each arc runs `decks/arc.sp`. An ideal ramp on the pin, whose time between the kit's slew thresholds is the table's input slew, rises and, once every net has settled, falls, so one run fills both output edges. The other inputs sit at DC and a capacitor of the table's load is on the output. Delay runs from the input's to the output's `input_threshold_pct` and `output_threshold_pct` crossings, and slew between the slew thresholds over `slew_derate_from_library`. A run fails unless the output is within 1 % of its rail and the supply current under 1 % of its peak before the falling edge and at the end.

| step | what runs |
|---|---|
| estimate | the four corners of the kit's grid, with windows sized generously from the load's share of the grid's largest load |
| grid | every point of the kit's template (index_1 and index_2 only; no kit value is read), with windows and steps from the estimate |
| step again | a point whose step was over the rule for the transitions it measured, by more than 10 %, at the rule's step |
| refinement | the midpoint of every interval where the second difference of any table of the pin says that linear interpolation is off by more than 2.5 % or 1 ps, whichever is larger; at most three rounds, and all arcs of a pin share the grid |

The largest time step is a twentieth of the faster of the input slew and the expected output transition, never over 8 ps and never under 0.5 ps. A failed run, a missing crossing or a net that has not settled leaves the cell out of its library, and `characterise` names it and exits with an error.

The tables lie close to the kit's own. In the CI run of commit bde5baf (`.ci/run` on a fresh clone), signoff's reference check gave a median error of 2.28 % over 26 788 table entries against the bound of 10 % (build/signoff/ucslew/report.json), and `ucslew check kit-tables` gave per flavour:

| flavour | delays | median error | slews | median error |
|---|---|---|---|---|
| R | 4 578 | 2.92 % | 4 578 | 2.29 % |
| L | 4 302 | 2.41 % | 4 302 | 1.75 % |
| SL | 4 514 | 2.64 % | 4 514 | 1.57 % |

## Checks

`make check` runs the unit tests, characterises the whole catalogue at tt afresh, runs `ucslew check all`, then `signoff run signoff/ucslew.toml` and `ucslew check kit-tables`, and prints `signoff/pending`. signoff reads every library in OpenSTA and Yosys, holds pins, functions and areas to the kit's netlists and LEF, simulates each cell's logic, holds every timing table to fresh ngspice runs at a grid point and between points within 5 % or 2 ps (its arcs check), holds the median error against the kit's tables to 10 % (its reference check), compares the pin capacitances roughly with fresh ngspice runs, holds the committed `lib/` files to the fresh ones and plants the faults listed in `signoff/ucslew.toml`. The project's own checks cover what signoff leaves to the project:

| check | compares | bound |
|---|---|---|
| caps-rerun | every value written to the Liberty files and every per-state value of the report, against a fresh `ngspice -b` run of the same deck in its own process, with no cache, the reference runs included; C_eff against the largest of the direct reference runs | 5 % or 0.02 fF, the larger |
| miller-rerun | C_miller of the report against C_switch − C_gate from the same direct runs | 5 % or 0.02 fF, the larger |
| kit-caps | C_switch and C_low against the kit's capacitances and lower range ends, with a histogram per flavour | median 10 % per flavour, because the kit's cell netlists carry extracted RC |
| yosys-map | Yosys maps tests/cases/map/adder_vote.v with each written library (`abc -liberty` with the script `+strash;map;topo`, which needs no buffer cell); every instance must be a cell of that library and a SAT proof must find the mapped netlist equal to the source; a library without an inverter or a two-input NAND fails by name before Yosys starts, unless it leaves out INVx1 or NAND2xp33 altogether: the design is then not mapped with it, and that passes only while `signoff/pending` holds the cell's `ucslew:liberty:CELL/CORNER/present` row | exact |
| spice-paths | the calculator under the `miller` load model against `ucslew spice` at every output port, both edges, of every chain in tests/cases/chains/, and on the ring's period, for R, L and SL; the `liberty`, `gate` and `switch` models are printed beside it with their errors | 10 % |
| written-paths | OpenSTA 3.1.0 on each written library (tables and capacitances) against `ucslew spice` at every output port, both edges, of every chain in tests/cases/chains/, the opened ring and the cases of tests/cases/held_side/cases.toml, for R, L and SL; the calculator's four models and OpenSTA on three variants of the library's input capacitances are printed beside it; a case that needs a cell its written library leaves out passes only while `signoff/pending` holds that cell's row | 10 %; OpenSTA late by up to 15 % behind an XNOR2xp5 whose other input set_case_analysis holds (doc/sta.md) |
| opensta | the calculator under the `liberty` load model against OpenSTA 3.1.0 at every pin, both edges, arrival and slew (and required time and slack where the SDC creates a clock), on the chains, the opened ring, the conditional-arc cases, a driving cell with case analysis, a generated netlist, the Yosys-mapped design and the kit flow's gcd (synthesised under build/flow/gcd, R at tt, its own SDC, the worst setup path pin by pin), with the kit's Liberty of each flavour, and on the chains again with each written library; a case that needs a cell its written library leaves out is not timed, and passes only while `signoff/pending` holds that cell's row | 1 % |
| design-paths | `ucslew path` on the kit flow's gcd (synthesised under build/flow/gcd, once per run, R at tt, the kit's Liberty) for each case of tests/cases/design_paths/gcd.toml: the worst setup path, and a path from an input port whose start ramp must be raised to 1 ps (design review, finding 21); the `miller` path delay against ngspice's run of the path's cut, with `liberty`, `gate` and `switch` printed beside it. Then the cut's delay of the worst path's first stage against a hand deck that holds that stage and two levels of its fanout at transistor level (tests/cases/design_paths/gcd_worst_stage1.sp, held to the netlist instance by instance and run as one `ngspice -b` process) | 10 % per path; 2 % on the stage |
| sensitivity | on a fixed sample (every R arc at the reference point, an input slew of 20 ps and the middle load of the kit's grid, and at the heaviest load; every L and SL arc at the reference point), the rise slew must move by at least 0.5 % of its nominal value and the fall slew by at most 10 % of the rise slew's change; an arc that misses passes only when `signoff/pending` lists it | per arc |
| time-step | on the first arc of every R cell at tt, at the fastest slew with the lightest load, at the reference point and at the slowest slew with the heaviest load: every delay and slew of both output edges run at the table runs' step rule against the same run at a 0.05 ps step | 0.1 % or 0.05 ps, the larger |
| unseen | every timing group of the written libraries at three points drawn with a fixed seed off both axes of its grid (one in the last interval of both axes), each against its own `ngspice -b` run of the table deck with no cache, the timeline sized from the written transitions at the point; a group without `when` that stands for several states takes the largest of their runs; every point and its deck hashes go to build/reports/check_unseen.txt | 5 % or 2 ps, the larger, on the worst point of each table |
| default-groups | every group without `when` in the written libraries against its pin's `when` groups: entry by entry, the largest of them; one such group where the states share a sense and none where they differ | exact |
| kit-tables | run after signoff: signoff's comparison of every written table entry with the kit's (build/signoff/ucslew/models/reference.tt.csv), as the median error and a histogram per flavour and figure | none (printed; signoff's reference check gates the median) |
| pending | no row of `signoff/pending` names an accuracy check that exists | none |

Every run of an external program (`ngspice -b`, OpenSTA, Yosys) is watched by a hang guard. A run whose process and children use no CPU time for `hang_guard_s` seconds (the `[programs]` table of `ucslew.toml`, 300 by default) is killed with its children and fails its check, naming the program, its command line and its log. A slow machine still uses CPU, so the guard ends only deadlocks and no result depends on the machine's speed. Yosys is started without `TERM` and with `COLUMNS=8192`, because yosys-abc's line editor otherwise scrolls a long `source` line sideways on a dumb terminal, after which Yosys and ABC were seen to wait on each other at 0 % CPU (doc/design_review.rst).

A cell that fails to simulate is left out of its library, and `characterise` names it and exits with an error. An accuracy check that is missed fails CI. A cell whose figures miss one is to be left out of its library and listed in `signoff/pending` with its measured error until it passes.

The planted faults are patches in `tests/faults/`. signoff applies each to a copy of the project and rebuilds there. For the first two it characterises one cell and requires caps-rerun to fail on a value; for nmos_shift it runs the sensitivity check on NAND3xp33 and requires the rise-floor message; for default_fastest it characterises AOI22xp5 in R alone and requires its own arcs check to fail:

| fault | patch | caught as |
|---|---|---|
| miller_dropped | the writer puts C_gate where C_eff belongs | NAND3xp33 pin A rise written 0.3198 fF against 0.3455 fF direct (−7.4 %), pin C fall 0.3648 against 0.3877 fF (−5.9 %) |
| xnor2_swapped | rise and fall swapped on XNOR2xp5, ranges included | pin B's rise C_eff, 0.8599 against 0.7498 fF (+14.7 %), its fall C_eff, 0.7498 against 0.8599 fF (−12.8 %), and its lower range ends, 0.6833 against 0.7356 fF (−7.1 %) |
| default_fastest | the default group takes the fastest state's delay and slew instead of the slowest's | default-groups on AOI22xp5 R; signoff's arcs check passes it (the `default_fastest_arcs` entry, open in `signoff/pending` with a `tool:` reason) |
| nmos_shift | the threshold shift goes to the `nmos_*` models, which the card guard then checks | NAND3xp33 pin A's rise slew moves 0.001 % of its nominal 43.065 ps at the reference point, under the 0.5 % floor, while its fall slew moves +1.54 ps |

The fault figures come from the faults section of `signoff run signoff/ucslew.toml` (logs in build/signoff/ucslew/faults/), on the R flavour at tt, from the whole run on commit b75a9a3. XNOR2xp5's rise and fall C_switch lie within 0.1 % of each other, so the swap shows on pin B's C_eff, whose falling value comes from the state A = 1, and on the lower range ends.
