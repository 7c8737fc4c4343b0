# Held-side cases

Each case of `cases.toml` is a structural Verilog netlist of catalogue cells (R names) under one SDC of this folder. Unlike the chains, a side input here is an input port that `set_case_analysis` holds, so OpenSTA sets slews from the held pin's arcs as well, and `ucslew spice` holds the port at the constant. Only the written-paths check times these cases.

| case | netlist | SDC | covers |
|---|---|---|---|
| xnor2_parity_10ps | xnor2_parity.v | xnor2_parity_10ps.sdc | five XNOR2xp5 in series, each passing pin B with pin A held high (`s` = 1), after two INVx1; an input edge of 10 ps |
| xnor2_parity_80ps | xnor2_parity.v | xnor2_parity_80ps.sdc | the same chain with an input edge of 80 ps |

In xnor2_parity.v, port `a` switches and drives `stage1` and `stage2` (INVx1), then `stage3` to `stage7` (XNOR2xp5) on pin B. Every XNOR2xp5 output also drives three side receivers `sideKa` to `sideKc` (XNOR2xp5 on pin B, pin A on `s`), each with 1.44 fF on its own port `yKa` to `yKc`. The last stage drives port `y`, which carries 0.72 fF. With pin A high every XNOR2xp5 is non-inverting, so every pin B on the path switches on the same edge as `y`.
