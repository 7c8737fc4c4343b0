# Delay calculator

`ucslew sta` times a gate-level netlist the way OpenSTA 3.1.0 times it with NLDM tables and lumped loads, so that you can then swap the receivers' capacitances for ucslew's measured ones and see what moves. `ucslew ring` gives a ring oscillator's period from the same tables, and `ucslew spice` times the same netlist at transistor level in ngspice. It reads one structural Verilog module, one or more Liberty files and an SDC file, and gives every pin its rise and fall arrival and slew. Rise and fall are kept apart everywhere: in the loads, the tables and the arrivals.

## Running it

```sh
ucslew sta NETLIST.v --lib FILE... --sdc FILE [--load-model liberty|gate|switch|miller] [--caps REPORT.csv] [--path-only] [--from PIN] [--through PIN] [--to PIN]
ucslew sta NETLIST.v --flavour R|L|SL [--corner tt] --sdc FILE [...]
ucslew ring NETLIST.v --lib FILE... --sdc FILE [--load-model ...] [--caps REPORT.csv]
```

| input | form |
|---|---|
| `NETLIST.v` | structural Verilog as Yosys writes it, attributes included, or as written by hand: `input`, `output`, `wire` (scalar and bus), instances with named or positional connections, `assign` of a net, a bit or `1'b0`/`1'b1`. Several modules are flattened below the top, the one module that no other instantiates. A positional connection takes the Liberty cell's `pin` and `pg_pin` groups in file order, as OpenSTA 3.1.0 does, and a connection to a power pin is left out. Names print as Verilog writes them: bit 0 of bus `a` is `a[0]`, the escaped scalar `\a[0] ` keeps its backslash and space, and pin A of `g3` in instance `u1` is `u1/g3/A` |
| `--lib` | Liberty files with the cells' tables, plain or gzip: the kit's, or ucslew's written libraries; a cell may be in one of them only, and a cell without a timing group from an input its output's function names is refused, naming the file and the cell |
| `--sdc` | OpenSTA-style SDC, read as Tcl (below); values in the library's units (ps and fF for ASAP7) |
| `--load-model` | where a receiving pin's capacitance comes from (below); `liberty` by default |
| `--caps` | ucslew's pins report of the same flavour and corner (`build/reports/pins_<flavour>_<corner>.csv`), for `gate`, `switch` and `miller` |
| `--flavour`, `--corner` | instead of `--lib`: the kit's Liberty files of that flavour and corner (tt unless given) that hold every cell the netlist uses, sequential cells included, found as `ucslew spice` finds them; a cell in no file is an error |
| `--path-only` | print only the path, not the pin table |
| `--from`, `--through`, `--to` | pick the setup path to report (Registers, required times and slack, below) |

Give the same SDC file to OpenSTA. An input port whose transition the SDC does not set, and that has no driving cell, has a 0 ps slew on that edge, as OpenSTA then assumes; `ucslew sta` and `ucslew ring` print a note on stderr that names those ports. Anything outside the subset, such as an unknown command, an option ucslew does not take or a port that the netlist lacks, is an error with the file and line. So is a cell that no library holds, a pin that the cell lacks, an unconnected input, a net with two drivers and a garbled Liberty table. A combinational loop is an error that names the pins around it.

## How SDC is read

OpenSTA's SDC is Tcl, so ucslew has Tcl evaluate it. The system's `tclsh` (Tcl 8.6; `$UCSLEW_TCLSH` names another) runs under the hang guard with a prelude, src/sta/sdc.tcl, that reads the file as OpenSTA 3.1.0's `read_sdc` does: line by line, each complete command at global level, stopping at the first error. The prelude defines each command of the table below as a procedure that records its evaluated arguments and the line of the call, and the object commands as lists of the netlist's ports and pins and of the clocks created so far; src/sta/sdc.rs gives the records OpenSTA's meaning. Variables, `expr`, `foreach`, `if` and procedures work as in OpenSTA. Any other command is an error that names it and its line, and so is a Tcl error, at the line of the command it broke.

A separate shell is used rather than a Tcl crate or libtcl linked in: it needs no C library or binding at build time, its records are plain text, and the hang guard can end an SDC that waits for ever.

| command | what ucslew takes |
|---|---|
| `current_design NAME` | the netlist's module; another name is an error (OpenSTA ignores it) |
| `set_units [-time T] [-capacitance C]` | units that match the library's, ps and fF (`ps`, `1ps`, `1000fs`, `fF`, `1ff`) |
| `create_clock -period P [-name N] [-waveform {R F}] [PORTS]` | an ideal clock on input ports, or a virtual one without ports; named after its first port without `-name`; waveform `{0 P/2}` by default; one clock a name and a port |
| `set_input_delay D [-clock C [-clock_fall]] [-add_delay] [-rise] [-fall] [-max \| -min] PORTS` | per port, clock edge, data edge and max or min; without `-add_delay` a delay replaces the port's delays to other clock edges, with it the greater max and the lesser min stay |
| `set_output_delay D -clock C ...` | the same options, on output ports, always with a clock |
| `set_input_transition T [-rise] [-fall] [-max \| -min] PORTS` | the slew at an input port |
| `set_driving_cell -lib_cell CELL [-pin PIN] [-from_pin PIN] [-input_transition_rise T] [-input_transition_fall T] PORTS` | the cell that drives an input port, transitions 0 ps unless given |
| `set_load [-pin_load] L PORTS` | the load on an output port |
| `set_case_analysis 0\|1\|zero\|one PORTS_OR_PINS` | a constant on a port or an instance pin |

Objects are `[get_ports PATTERNS]`, `[get_pins INSTANCE/PIN]`, `[get_clocks PATTERNS]`, `[all_inputs [-no_clocks]]`, `[all_outputs]`, or names and patterns where OpenSTA takes them; `*` and `?` are the wildcards, `b[3:0]` takes bits of a bus, and a pattern that matches nothing is an error (OpenSTA warns). A clock's source port is not in `all_inputs -no_clocks`. An input port's delay for the calculator is the greatest max and the least min over its delays, clocked or not, as the SDC gives them. The SDC's own `puts` output goes to stderr.

## Output

The pin table lists every pin in topological order: input ports, instance pins (`instance/PIN`) and output ports, with each edge's arrival and slew in ps and, for drivers, the load per edge in fF. A pin with no arrival (a constant, or a pin that no live arc reaches) shows `-`. The path report follows in the form of OpenSTA's `report_checks -unconstrained -fields {slew cap input_pins}`. From the R flavour at tt, on tests/cases/chains/nand3_fanout1.v:

```
pin          rise_arr_ps   rise_slew fall_arr_ps   fall_slew    rise_ff    fall_ff
a                 0.0000     10.0000      0.0000     10.0000     0.6199     0.6196
shape/A           0.0000     10.0000      0.0000     10.0000          -          -
shape/Y           7.8741      8.1238      7.0226      6.5326     0.5163     0.5168
driver/A          7.8741      8.1238      7.0226      6.5326          -          -
driver/B               -           -           -           -          -          -
...
receiver1/Y      46.9312     42.5594     48.4160     57.6393     2.8800     2.8800
y1               46.9312     42.5594     48.4160     57.6393          -          -

Startpoint: a (input port)
Endpoint: y1 (output port)
...
   2.8800   57.6393   32.1019   48.4160 v receiver1/Y (NAND3xp33_ASAP7_75t_R)
            57.6393    0.0000   48.4160 v y1 (out)
                                48.4160   data arrival time
```

## How it times

| step | rule |
|---|---|
| loads | a rising edge on a net sees the sum of its receivers' rising-edge capacitances plus the port's `set_load`; a falling edge the falling ones |
| delay and slew | the arc's `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` at the input pin's slew and the net's load, by bilinear interpolation in the template's variable order, extrapolated linearly from the end intervals outside the grid |
| edges | positive unate keeps the edge, negative unate turns it, non-unate gives both; a `combinational_rise` or `combinational_fall` group gives only its own output edge |
| cells with two outputs | each output is timed from its own groups; a group whose related pin is the cell's other output (HAxp5 and FAx1, CON to SN) is timed from that output's arrival and slew |
| arrival | the largest over the live arcs into the pin of the input's arrival plus the arc's delay |
| slew | the largest over every arc into the pin (see below), taken apart from the arrival |
| wires | no delay: a receiver has its driver's arrival and slew |
| driving cell | an input port with `set_driving_cell` takes the cell's transition at the port's load as its slew; its receivers arrive later by the cell's delay at that load less its delay at no load, the largest over the cell's arcs into the output pin, as OpenSTA 3.1.0 times it (tests/cases/drive/, held to OpenSTA by the opensta check) |
| case analysis | a port or pin that `set_case_analysis` names is a constant: its receivers carry no arrival, and the constant folds through the cells' functions like `1'b0` and `1'b1`; the port itself keeps its arrival and gets a required time of 0, which is what OpenSTA 3.1.0 prints there |

The load models:

| model | a receiving pin's capacitance on a rising (falling) edge |
|---|---|
| `liberty` | the upper end of `rise_capacitance_range` (`fall_capacitance_range`) where the pin has one, else `rise_capacitance` (`fall_capacitance`), else `capacitance`: what OpenSTA 3.1.0 uses for max analysis |
| `gate` | C_gate of the pin and edge from ucslew's pins report |
| `switch` | C_switch of the pin and edge from ucslew's pins report |
| `miller` | C_gate plus the share of C_miller that the receiver's own output has swung when the driver's output crosses its end threshold: the upper slew threshold on a rising edge, the lower one on a falling edge |

Under `miller` the receiver's output timing comes from its own arc at the driver's slew and the load that its output drives, so loads and slews are iterated together: every net starts at C_gate + C_miller, and the run stops when no net load moves by more than 0.1 %, or fails after 20 iterations. Both edges are taken as linear between the rails for the share.

Under `liberty`, what a library writes as the upper end of a range is what OpenSTA's setup timing uses; the edge values alone move nothing while a range is there.

### Registers, required times and slack

Where the SDC creates a clock, `ucslew sta` times setup the way OpenSTA 3.1.0 does with ideal clocks, and reports the path with the least slack instead of the latest arrival:

| part | rule |
|---|---|
| clock | one ideal clock from `create_clock`: its ports arrive at the waveform's edges, and every register clock pin (`clock : true`) it reaches gets the clock edge itself, with no network delay; the clock-to-output arcs and setup checks take a clock slew of 0, while the pins print the slew that reaches them (the port's `set_input_transition`), as OpenSTA 3.1.0 prints it |
| launch | a register output from its `rising_edge` or `falling_edge` arc, at the clock pin's edge and slew and the output's load; an input port at the clock's rising edge plus its `set_input_delay` |
| register data pins | a path ends there; the arcs from data to output are not followed |
| capture | the clock's next rising edge, one period after launch |
| required time | at an output port, capture less the largest `set_output_delay -max`; at a register data pin, capture less the largest `setup_rising` table value at the data pin's slew and the clock pin's slew; taken back to every pin as the least, over the arcs that carry an arrival, of the next pin's required time less the arc's delay |
| slack | required time less arrival, per edge |

The path report has OpenSTA's `report_checks -path_delay max -fields {slew cap input_pins}` layout: the launching clock edge, the input's external delay or the register's clock pin, every pin with its load, slew, delay and arrival, then the capturing edge, the external delay or library setup time, the required time and the slack. You pick another path with:

| option | names |
|---|---|
| `--from` | an input port, a register (its clock pins) or a register's clock pin: only these launch |
| `--through` | a pin the path must pass: the paths to it are timed first, then only it launches, at its arrival |
| `--to` | an output port, a register (its checked data pins) or a data pin |

Of the paths left, the report shows the one with the least slack; where none is left it prints `No paths found.` A name that stands for no port, pin or register is an error.

What the calculator leaves out, and the report says so in its last line: min analysis and hold checks. A second clock, a `-clock_fall` delay, a `falling_edge` register with `setup_falling` checks, and a register arc of another type (`preset`, `clear`) are errors that name the SDC line or the cell, not silent approximations.

### Rings

`ucslew ring` takes a netlist with one combinational loop, such as tests/cases/ring_closed/ring.v. It opens the loop at the loop input of the first stage in netlist order, counts the stages that invert under the constants and refuses an even count, which latches. It then carries the last stage's output slews back to the opening, lap after lap, until no slew moves by more than 0.001 ps (at most 100 laps, else it fails). The period is the sum over the stages of the rise and the fall delay, and the report lists each stage with both delays and output slews.

### Constants and conditional arcs

Constants (`1'b0`, `1'b1`) are carried through the cells' functions first. Arrivals then follow OpenSTA 3.1.0's rules:

| case | arrival |
|---|---|
| the arc's related pin is constant | none through the arc |
| the constants leave the related pin with no say in the output (OAI21xp5 A1 when A2 = 1) | none through the pin's arcs |
| the arc's `when` is false under the constants | none through the arc |
| one of the arcs between two pins has a `when` that is true under the constants | through the true arcs alone, not the default arc |
| the output is constant | none |

Slews follow OpenSTA's delay calculation, which ignores the constants: every arc into a pin sets its slew, false `when` arcs and arcs from pins that gates hold constant included, at the slews that those pins carry. Only an arc from a pin tied straight to `1'b0` or `1'b1` sets no slew, since that pin has no driver. So on AOI22xp5 with A1 switching, A2 = 1 and B1 = B2 = 0, the fall slew at Y comes from the A2·B1'·B2 arc, whose `when` is false: 43.2285 ps against 42.1356 ps from the true arc, at 20 ps and 2.88 fF (tests/cases/conditional/). The check below compares slews only where a pin has an arrival, because OpenSTA reports a slew on constant pins too.

## The opensta check

`ucslew check opensta` (part of `ucslew check all`) runs the calculator under `liberty` and OpenSTA (`sta/arrivals.tcl`) on the same netlist, the kit's Liberty of one flavour at tt, and the same SDC, and compares at every pin both edges' arrival and slew and, where a clock constrains the pin, its setup required time and slack. Where OpenSTA reports a constrained path, the calculator's worst path must be OpenSTA's: the same pins with the same edges, in order.

| figure | bound |
|---|---|
| arrival, slew, required time | 1 % of OpenSTA's value |
| slack (the calculator's required time less its arrival) | 1 % of OpenSTA's required time at the same pin and edge, since a slack near zero is no scale |
| worst path | the same pins and edges as OpenSTA's |

Half a unit of OpenSTA's sixth decimal is allowed on top for rounding. The cases are written with R cell names and renamed for L and SL:

| folder | cases |
|---|---|
| tests/cases/chains/ | a NAND3xp33 driving one and four NAND3xp33 A pins, and four mixed chains of 8 to 16 stages with fanouts 1 to 4 |
| tests/cases/ring/ | the ring of the six specification cells, opened into a chain because OpenSTA breaks loops |
| tests/cases/conditional/ | AOI22xp5 and MAJIxp5 with side inputs that make one `when` arc true |
| tests/cases/random/ | a generated netlist of 2000 instances with tied and held inputs |
| tests/cases/map/ | the map design as Yosys maps it with each written library, timed in that library's flavour |
| tests/cases/chains/ again | each chain timed with ucslew's own written library of each flavour (`<chain>_written_<flavour>_tt`), tables and capacitances, instead of the kit's Liberty |
| tests/cases/flow/ | gcd as the kit's flow synthesises it, timed in R with the flow's constraints (below) |

### Flow designs

Each file in tests/cases/flow/ names a design of the kit's flow (`$FLOW_HOME`):

| key | holds |
|---|---|
| `config` | the flow's `DESIGN_CONFIG`, such as `./designs/asap7/gcd/config.mk` |
| `netlist`, `sdc` | the synthesised netlist and the flow's constraints, below the run's `WORK_HOME` |
| `flavour` | the flavour whose cells the netlist uses; the case is timed in each selected corner of it |

When the flavour is selected, the check empties build/flow/<case>/ and runs `make -C $FLOW_HOME DESIGN_CONFIG=... WORK_HOME=build/flow/<case> synth` under the hang guard with `TERM=xterm` (about 10 s for gcd), with make's output in build/flow/<case>/synth.log. A step that fails, or writes no netlist or constraints, stops the check with the log's name and last lines. The case is timed with the kit's Liberty files that hold every cell of the netlist, flip-flops included (for gcd in R at tt: asap7sc7p5t_{AO,INVBUF,OA,SIMPLE}_RVT_TT and asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib). OpenSTA on gcd at tt finds the worst setup path from the flip-flop `dpath.a_reg.out[0]$_DFFE_PP_` (its CLK pin, rising) through 55 pins to the output port `resp_msg[15]` (falling): arrival 603.75 ps against 248.00 ps required (the 310 ps clock less the 62 ps output delay), slack −355.75 ps.

### What OpenSTA gives

The script prints one line per pin: the largest max arrival per edge, the max slews, the least setup required time and the least slack per edge, each of them over the clock edges that report_arrival, report_required and report_slack list, or `-` where there is none. The clock port and the flip-flops' clock pins have the clock's rise at 0 ps and its fall at half the period as arrivals, and the required time of the paths they launch. Without a clock the required time and slack are `-` on every pin and there is no path. For each path group it prints `report_checks -path_delay max`'s worst path: startpoint, endpoint, required time, arrival, slack and every pin with its edge; the check takes the path of least slack. A path from a flip-flop starts at its clock pin.

A case that uses a written library and needs a cell that library leaves out is not timed. For the map design, a library without INVx1 or NAND2xp33 gives ABC no inverter or two-input NAND, so the design is not mapped with it; a written chain is not timed when any of its cells is missing from the library. The check prints the case, the cell and the library:

```
adder_vote_mapped_R_tt R tt: not timed, cell NAND2xp33_ASAP7_75t_R is left out of build/lib/ucslew_R_tt.lib
```

and then, per cell, the signoff/pending row that lists it (`ucslew:liberty:NAND2xp33_ASAP7_75t_R/tt/present`, with its line and reason) or FAIL with the missing row's key. The case passes only while every left-out cell has its row for that corner; a row may use `*` in its name and item, as signoff's keys do, and a row for another corner does not count. A garbled pending list fails the check. A cell left out that no case needs changes nothing, and a library that can't be read fails the check as before.

OpenSTA's Warning 1212 on the kit's SIMPLE library (timing groups from an output pin of FAx1 and HAxp5, such as CON to SN) is printed and named, and does not count against ucslew. OpenSTA keeps those arcs in spite of the warning, and so does the calculator: on gcd the worst path through `_283_/A` runs `_511_/CON` to `_511_/SN`. Any other warning, an error line, a crash, a missing pin, a required time on one side only, a line that the check can't read or a failed flow step fails it. The table gives per case the worst arrival, slew, required time and slack against their bounds and whether the worst path is the same; the report is build/check/opensta/report.txt.

## Transistor-level runs

```sh
ucslew spice NETLIST.v --sdc FILE --flavour R|L|SL [--corner tt] [--input PORT] [--ring]
```

`ucslew spice` writes the netlist as an ngspice deck from decks/netlist.sp into build/spice/, named after the netlist, flavour and corner and the first 12 digits of the deck's SHA-256 (so runs under other constraints never share a file), and runs it through the simulator pool. Each instance is an `X` line of the kit cell's prepared subcircuit (build/kit/), constants go to the supplies, the switching input is an ideal ramp whose time between the kit's slew thresholds is the SDC's input transition, every other input port is held at the constant that `set_case_analysis` gives it or else low, and each output port carries its `set_load`. The switching input is the one input port that `set_case_analysis` leaves free, or the one you name; a constant on an instance pin is an error, since the deck can only hold a port. One run drives a rising and then a falling input edge. The windows come from the calculator's estimate under the kit's Liberty, every net must have settled to its rail within 1 % of VDD before each edge and at the end, and the largest time step is a fortieth of the fastest expected transition, never under 0.5 ps. It prints the same table as `ucslew sta`: the delay of a pin is from the input crossing `input_threshold_pct` to the pin crossing `output_threshold_pct`, and its slew is the time between the kit's slew thresholds over `slew_derate_from_library`, with each crossing interpolated between accepted time points by ngspice's `meas ... when`. The load columns give, at each input port and cell output, the deck's capacitors on its net (the `set_load` of the ports it reaches, through assigns); the receivers load the net through their transistors, which no column holds.

With `--ring`, the netlist is a ring oscillator (tests/cases/ring_closed/ring.v). The calculator's ring period, which also refuses an even inversion count, sets the stop time; the deck starts from an initial condition on one net, and the run must see 20 periods, or it fails with the count of crossings it saw. The period is the mean of the last 10. In the same run each stage's rise and fall delays are measured, and their sum must agree with the period within 2 %.

## The spice-paths check

`ucslew check spice-paths` (part of `ucslew check all`) times every chain of tests/cases/chains/ with the calculator under each load model and with `ucslew spice`, and compares the arrival at every output port, both edges, and the ring's period. The gate is the `miller` model within 10 % of ngspice at every path end, for R, L and SL at tt. The other three models are printed beside it, one table per case and flavour, which shows you which capacitance made STA fast or slow. Beside the path ends, the fanout cases print the NAND3xp33 driver's rise and fall stage delay (not gated). The report is build/reports/check_spice-paths.txt.

## The written-paths check

`ucslew check written-paths` (part of `ucslew check all`) times every chain of tests/cases/chains/, the opened ring (tests/cases/ring/ring_open.v) and the held-side cases of tests/cases/held_side/cases.toml (below) with OpenSTA (`sta/arrivals.tcl`) on ucslew's own written library, build/lib/ucslew_<flavour>_tt.lib, tables and capacitances, and holds the arrival at every output port, both edges, to `ucslew spice` on the same netlist and SDC. The gate is 10 % of ngspice at every path end, for R, L and SL at tt. The check plans every case of every flavour first and runs all their ngspice jobs in one simulator pool. A case that needs a cell its written library leaves out is not timed, and passes only while signoff/pending lists the cell, as in the opensta check. A missing or unreadable library or pins report, a failed OpenSTA or ngspice run, or a port or edge that a side lacks fails the check.

Each case and flavour gets a table with a row per path end and edge:

| column | figure |
|---|---|
| ngspice ps | the transistor-level arrival |
| OpenSTA written ps (error) | OpenSTA on the written library, the gated figure |
| (a), (b), (c) | OpenSTA on a variant of the written library (below), error only; not gated |
| liberty, gate, switch, miller | the calculator on the written library under each load model, with build/reports/pins_<flavour>_tt.csv; error only, not gated |
| limit | the gate of the row: 10 %, or +15 % late for a held XNOR2xp5 path end (below) |

The variants rewrite the input pins' `capacitance`, `rise_capacitance`, `fall_capacitance`, `rise_capacitance_range` and `fall_capacitance_range` lines of the written library from the pins report, and go to build/check/written-paths/<flavour>_tt/:

| variant | edge values | ranges |
|---|---|---|
| (a) | C_switch | (C_low, C_switch) |
| (b) | C_eff | none |
| (c) | C_eff | (C_low, C_eff), or (C_eff, C_eff) where C_eff lies below C_low |

`capacitance` is the larger edge value in each. The rewrite refuses an input pin with no values, values for a pin the file lacks and an attribute that does not stand on a line of its own; the variant is then read back and held to the values. A variant that cannot be written or timed shows `-` and the check prints why. The summary gives per flavour the worst gated error with its case, port and edge, the verdict, and the worst error of each variant and model. The report is build/reports/check_written-paths.txt.

### Held side inputs

In the chains every side input is tied to a constant. The cases of tests/cases/held_side/cases.toml hold one with `set_case_analysis` on an input port instead, which `ucslew spice` honours and OpenSTA treats differently: it still sets slews from the held pin's arcs. xnor2_parity passes an edge through two INVx1 and then five XNOR2xp5 on pin B with pin A held high, each XNOR2xp5 output loaded with three more such B pins, at input edges of 10 and 80 ps (tests/cases/held_side/README.md).

On the rising output OpenSTA is late. Its arrivals follow the true arcs, whose tables hold ngspice's delays, but it takes each output's slew as the largest over every timing group into it: here XNOR2xp5's `when : "!A"` group from B and the groups from the held A. At stage3/Y (R, 10 ps) that gives a rising slew of 61.04 ps, against 32.00 ps with those groups left out, and each later stage inherits the slower edge. The check therefore lets a path end whose fan-in holds an XNOR2xp5 with one input held by `set_case_analysis` and the other switching be up to 15 % late. An early error there is still held to 10 %, and so is every other end. The reason was measured with OpenSTA 3.1.0 and sta/arrivals.tcl on copies of the written libraries from which XNOR2xp5's groups from A and its `when : "!A"` group from B were removed, against the ngspice arrivals of `ucslew -j 7 check all` on commit b75a9a3 (build/reports/check_written-paths.txt); that probe ran outside the project's checks and CI does not repeat it. The worst errors, in per cent:

| flavour | case | rising, written | rising, without those groups | falling, written |
|---|---|---|---|---|
| R | xnor2_parity_10ps | +13.54 | −1.19 | −2.48 |
| R | xnor2_parity_80ps | +13.77 | +1.67 | −0.59 |
| L | xnor2_parity_10ps | +11.69 | +3.06 | +1.15 |
| L | xnor2_parity_80ps | +12.16 | +3.94 | +1.78 |
| SL | xnor2_parity_10ps | +11.23 | +4.88 | +2.67 |
| SL | xnor2_parity_80ps | +11.97 | +5.84 | +3.26 |

The bound covers only what this explains, an output that OpenSTA makes slow. The falling output, which depends on XNOR2xp5 B's written fall capacitance in the state A = 1, is held to 10 % like any other.

## What ucslew writes as an input pin's capacitance

OpenSTA's setup timing loads each driver with the upper end of `rise_capacitance_range` and `fall_capacitance_range` of its receiving pins, so that value decides how far OpenSTA on ucslew's library is from the transistors. ucslew writes C_eff there and as the edge values (README, Measurement): the largest charge per volt of swing that the pin's source has delivered, in the reference run of every switching state, when a 20 ps input edge reaches its input threshold or its end threshold, with the pin's output at the middle load of the kit's grid.

The written-paths check times the three variants above on every path end. The worst arrival error against ngspice per case, from `ucslew -j 7 check all` on commit b75a9a3 after a fresh `characterise` (build/reports/check_written-paths.txt), in per cent:

| case | R (a) | R (b), (c) | L (a) | L (b), (c) | SL (a) | SL (b), (c) |
|---|---|---|---|---|---|---|
| nand3_fanout1 | +2.07 | −5.46 | +3.16 | −4.17 | +3.70 | −2.95 |
| nand3_fanout4 | +7.08 | −7.17 | +8.43 | −5.52 | +9.36 | −3.81 |
| chain08_heavy_buffer | +10.70 | −7.18 | +10.74 | −4.35 | +10.64 | +2.75 |
| chain10_xnor_first | +10.53 | −3.21 | +10.67 | −2.39 | +10.95 | +2.90 |
| chain12_spec_order | +6.72 | −6.21 | +7.12 | −4.45 | +7.23 | −2.75 |
| chain16_all_fanouts | +10.75 | −5.36 | +10.12 | −3.53 | +9.53 | +2.13 |
| ring_open | +5.30 | −3.81 | +5.42 | −2.01 | +5.91 | +0.30 |
| xnor2_parity_10ps | +19.17 | +13.54 | +15.22 | +11.69 | +12.79 | +11.23 |
| xnor2_parity_80ps | +19.52 | +13.77 | +16.01 | +12.16 | +13.84 | +11.97 |

On the chains and the ring the calculator under `miller` on the same tables gave at worst +7.23 % (R), +6.61 % (L) and +6.37 % (SL), and under `gate` −8.73 %, −7.49 % and −6.56 %, in the NAND3xp33 fanout-4 case, chain16 or chain10. The held-side rows are late on the rising output for the reason given above.

| option | OpenSTA's max load | min load | result |
|---|---|---|---|
| (a) C_switch, ranges (C_low, C_switch) | C_switch | C_low | misses 10 % on the chains in every flavour, always slow: a receiver's output moves mostly after its driver's edge, so the whole Miller part overstates the load |
| (b) C_eff, no ranges | C_eff | C_eff | within 7.18 % on the chains and the ring; drops C_low, which min analysis and the xnor2_swapped fault need |
| (c) C_eff, ranges (C_low, C_eff) | C_eff | C_low | the same arrivals as (b) |

ucslew writes (c). Setup arrivals under (b) and (c) are the same, since OpenSTA reads the range's upper end where there is one, and (c) keeps C_low as the lower end for hold timing and for the rise and fall swap fault (doc/design_review.rst, seventh set). On BUFx8 A, C_eff lies below every full-window value, so its lower end is C_eff too.

The charge is read in each switching state, because the state that gives C_switch need not load a driver most. On XNOR2xp5 B with A = 1 the output follows the input through two stages: the run with the output held by a source charges more than the switching run (R, falling: C_gate 0.9746 fF, C_switch 0.8049 fF), yet a driver sees less than either, since the inner stage's charge flows after its edge has ended. Its reference run gives 0.8599 fF at the end threshold, where the state A = 0, which gives C_switch, gives 0.6866 fF (build/reports/caps_R_tt.csv). Where a pin draws most of its charge early in the edge, the value at the input threshold is the larger one, and it is the one that a driver's delay sees, so C_eff takes the larger of the two points; the test `effective_bounds_the_lumped_load_of_a_real_driver` holds the result against a real driver at one point (README, Measurement).

C_eff holds at one point, a 20 ps input edge and the middle load of the kit's grid. Where a design's driving edges are slower, or the receivers' own loads lighter, than at that point, more of each receiver's Miller charge flows within the driving edge and C_eff understates the load; the `miller` model, which takes the share at each net's own slews and loads, shows you how far.

C_eff also lies well above the load that a real driver sees on some pins, most of them on a rising input (NAND2xp33 A, NAND3xp33 B and C, XNOR2xp5 A, BUFx8 A; XNOR2xp5 B falling), so OpenSTA is slow on nets that such pins load. This was found with a probe that matched each pin's C_eff against the lumped load that gives an INVx1 the same delay at the reference point, using decks outside the project; CI does not repeat it.
