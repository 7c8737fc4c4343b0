# Settling a disputed path

`ucslew path` takes one path of a real design, the one that STA calls fast and a transistor-level run calls slow, and settles it in one command. It times the design with the calculator (doc/sta.md), cuts the path out of the netlist with the cells that load it, runs the cut in ngspice, and prints STA's delay and slew at every stage under each load model beside ngspice's.

```sh
ucslew path NETLIST.v --sdc FILE --flavour R [--corner tt] [--lib FILE...] [--from PIN] [--through PIN] [--to PIN]
```

| option | meaning |
|---|---|
| `NETLIST.v` | the design's gate netlist, as `ucslew sta` reads it |
| `--sdc` | the SDC that the design's flow uses, read as `ucslew sta` reads it |
| `--flavour`, `--corner` | the kit cells of the cut and the corner of the run (tt unless given) |
| `--lib` | Liberty files to time with instead of the kit's of that flavour and corner |
| `--from`, `--through`, `--to` | pick the path as `ucslew sta` picks it; with none, the setup path with the least slack, or the latest path where the SDC creates no clock |

It also takes `-j N` (simulator workers) and `--build DIR`.

## What it does

| step | what happens |
|---|---|
| path | the calculator times the design under `liberty` and takes the path; each stage is an arc of one instance, from an input or from another output of the same instance (HAxp5 and FAx1 CON to SN) |
| side states | each side input of a path cell sits at DC, at a level of the `when` of the arc that STA used on the instance's first stage, under the design's constants. For a group without `when`, the state of the slowest conditional arc of that pin, where the cell has such arcs. Every stage of the instance must switch on the path's edge. Where several states do, the first in the order of the cell's pins is taken and the report says how many there were. A state that does not let the path switch is an error naming the instance and cell |
| cut | the path's cells and every other receiver of each path net, at transistor level. A receiver's other inputs sit at the state that gave its C_switch, and each of its outputs carries its net's `liberty` load, the larger of rise and fall, as one capacitor. A register pin on a path net is a capacitor of its Liberty capacitance, and an output port a capacitor of its `set_load` |
| start | an input port, or the output net of the register that launches the path, driven by a ramp of STA's slew there. Where STA's slew is under 1 ps, the ramp takes 1 ps: the flow's SDC sets no input transition, so STA gives a port 0 ps, and a zero ramp gives ngspice a zero time step (design review, finding 21) |
| pin figures | the `gate`, `switch` and `miller` models need C_gate, C_switch and C_miller of every receiving cell. They come from ucslew's pins report of the flavour and corner where it holds the cell. Any other cell is measured first in the same simulator pool with the catalogue's method, and the state rows and figures go to build/reports/path_<flavour>_<corner>_caps.csv and _pins.csv with their deck hashes |
| models | the path is timed under `liberty`, `gate`, `switch` and `miller` on the arcs STA took; only the path nets' loads change with the model, and `miller` settles its loads with the slews |
| run | one ngspice run of the cut, one edge, with every net checked at its rail before the edge and at the end; the deck goes to build/spice/ and its hash is printed, so `ucslew deck HASH` gives it back |

Kit cells with several outputs work throughout: a state switches when either output switches, C_gate is measured with both outputs held, and under `miller` a receiver takes the share of the output that has swung most when its driver ends its edge, which is the output that switches first.

## What the cut leaves out

The report's header says it each time:

| left out | stands in |
|---|---|
| wires | nothing: the netlist has none |
| loads beyond the first receivers | each receiver's outputs carry their nets' lumped `liberty` load |
| registers on path nets, and the register that launches the path | a capacitor of the pin's Liberty capacitance; a ramp on the launching register's output net |
| the drivers of side inputs | DC sources |
| the loads of nets off the path under `gate`, `switch` and `miller` | their `liberty` loads, so every model times the same path |

The design-paths check holds the lumping beyond the first receivers to a hand deck (below).

## The report

| section | contents |
|---|---|
| header | path, start ramp beside STA's slew, what the cut leaves out, deck and hash |
| stage delays | per stage: output pin, edge, cell, STA's delay under each model, ngspice's, and each model's error in per cent |
| slews and loads | per stage: STA's output slew under each model, ngspice's slew, and the output net's load under each model |
| receivers | every receiver of every path net with its capacitance under each model for the net's edge, and whether it is a path cell, another cell, a register or a port |
| side inputs | the levels of every path cell and where they come from; the receivers' C_switch states; the deck's lumped capacitors; where each cell's pin figures came from |
| path | per model, the delay from the start's edge to the end, the arrival at the end and the error against ngspice |
| last line | the model whose error is least, and the stage where `liberty` lies farthest from ngspice |

ngspice measures each stage from the input threshold crossing of its source net to the output threshold crossing of its output net, and the path from the start to the end. Its arrival is printed with `liberty`'s start arrival.

## Solver options

Some kit cells outside the catalogue leave ngspice's operating point unsolved at its default current tolerance. AND3x1, FAx1, NAND2x1 and NOR2x1 in R at tt do so in some states: gmin and source stepping fail, and the transient operating point creeps on for minutes. Capacitance decks of cells outside the catalogue and every cut therefore carry `.option abstol=1e-10 noopiter`. With those options all 282 capacitance decks of twelve gcd cells outside the catalogue solved at once. On the 266 that also solve without them, the integrated charges moved by at most 0.09 %. That comparison was a probe with `ngspice -b` on this machine; CI does not repeat it. Catalogue decks and `ucslew spice` decks keep ngspice's defaults.

## The design-paths check

`ucslew check design-paths` runs `ucslew path` on the kit flow's gcd (R, tt, the kit's Liberty, the flow's 1_synth.sdc) for each case of tests/cases/design_paths/gcd.toml, and holds the `miller` path delay to ngspice's within 10 %. The other models are printed beside it. A path that does not switch, or a run that fails, fails the check.

| case | path | why |
|---|---|---|
| worst | the setup path with the least slack: 26 stages from register `\dpath.a_reg.out[0]$_DFFE_PP_` through INVx1, HAxp5 and FAx1 CON outputs, AND3x1, NOR2x1, OR4x1, OA211x2, NAND2x1, OA21x2 and XNOR2x2 to `resp_msg[15]` | half and full adders on a real path |
| port | from `req_msg[22]` through `_450_/B` to a register's D pin | a start at an input port with STA's slew of 0 ps, which must be raised to 1 ps (finding 21); no input port of gcd reaches a HAxp5 or FAx1 pin |

It then runs tests/cases/design_paths/gcd_worst_stage1.sp, a deck written by hand that holds the worst path's first stage (`_287_`, INVx1) with two levels of its fanout at transistor level, nothing lumped before the third level. That deck keeps ngspice's default solver options. The stage's delay there must agree with the cut's within 2 %.

In `ucslew check design-paths` on commit e9cf98c, with a fresh build folder and two workers on this machine, the figures were as below. The check took 1 min 49 s, the flow's synthesis included.

| case | stages | liberty | gate | switch | miller (gated) | ngspice delay | least error | run |
|---|---|---|---|---|---|---|---|---|
| worst | 26 | +5.95 % | −0.48 % | +4.58 % | +1.46 % | 506.9125 ps | gate | 82.9 s, with the pin figures of its 13 receiving cells |
| port | 3 | −0.76 % | −0.87 % | −0.87 % | −0.87 % | 72.7390 ps | liberty | 3.9 s |

The hand deck gave 8.0282 ps for stage 1 against the cut's 8.0311 ps (+0.04 %).
