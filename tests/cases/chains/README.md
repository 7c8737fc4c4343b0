# Chains

Each case is a structural Verilog netlist of the catalogue cells (R names) with an SDC of the same stem. One input port, `a`, switches. Every side input is tied to the constant that lets the switching pin through, so each stage is a single inverting or non-inverting arc:

| cell | switching pin | ties | sense |
|---|---|---|---|
| INVx1 | A | none | inverting |
| NAND2xp33 | A | B = 1 | inverting |
| NAND3xp33 | A | B = C = 1 | inverting |
| AOI22xp5 | A1 | A2 = 1, B1 = B2 = 0 | inverting |
| OAI21xp5 | A1 | A2 = 0, B = 1 | inverting |
| XNOR2xp5 | A | B = 0 | inverting |
| XNOR2xp5 | A | B = 1 | non-inverting |
| MAJIxp5 | A | B = 1, C = 0 | inverting |
| BUFx8 | A | none | non-inverting |

In the nand3 pair, an INVx1 (`shape`) drives the NAND3xp33 `driver`, whose receivers `receiver1` to `receiver4` each drive a port `y1` to `y4`. In the mixed chains, the main path runs through instances `stage1` to `stageN` on nets `n1` to `nN-1` and ends at port `y`. A stage with a fanout above 1 drives side receivers `sideKa`, `sideKb`, … (K is the stage), each a real instance whose output drives its own port `yKa`, `yKb`, …, so every path end is a primary output. Side receivers are tied the same way.

| case | stages | cells on the path | fanouts | switching port | covers |
|---|---|---|---|---|---|
| nand3_fanout1 | 3 | INVx1, NAND3xp33, NAND3xp33 | 1 | a | the first pair of the design review: NAND3xp33 into one NAND3xp33 A pin |
| nand3_fanout4 | 3 | INVx1, NAND3xp33, NAND3xp33 | 1, 4 | a | the same driver into four NAND3xp33 A pins, the case in which a lumped 4 × C_switch overstates the load |
| chain12_spec_order | 12 | INVx1, NAND3xp33, AOI22xp5, OAI21xp5, XNOR2xp5 (B = 0), MAJIxp5, BUFx8, NAND2xp33, XNOR2xp5 (B = 1), INVx1, NAND3xp33, AOI22xp5 | 1, 2, 3 | a | the six specification cells in order, side receivers INVx1, NAND3xp33 and NAND2xp33 |
| chain10_xnor_first | 10 | XNOR2xp5 (B = 1), OAI21xp5, NAND2xp33, MAJIxp5, BUFx8, XNOR2xp5 (B = 0), XNOR2xp5 (B = 1), NAND3xp33, AOI22xp5, INVx1 | 1, 2, 4 | a | the edge parity that chain12_spec_order lacks for OAI21xp5, MAJIxp5, BUFx8, NAND2xp33 and both XNOR2xp5 polarities; an input edge of 20 ps; 1.44 fF on the side ports of stage 7 |
| chain16_all_fanouts | 16 | NAND2xp33, INVx1, MAJIxp5, XNOR2xp5 (B = 0), AOI22xp5, BUFx8, OAI21xp5, NAND3xp33, XNOR2xp5 (B = 1), INVx1, OAI21xp5, NAND2xp33, XNOR2xp5 (B = 0), MAJIxp5, AOI22xp5, BUFx8 | 1, 2, 3, 4 | a | every fanout in one chain, an input edge of 40 ps set through `get_ports` |
| chain08_heavy_buffer | 8 | MAJIxp5, NAND3xp33, XNOR2xp5 (B = 1), OAI21xp5, XNOR2xp5 (B = 0), NAND2xp33, INVx1, BUFx8 | 1, 2, 3, 4 | a | rise and fall input edges of 20 and 40 ps set apart; BUFx8 on 11.52 fF at port `y` |

Together the chains place every cell both after an even and after an odd number of inversions, so each cell switches on both edges when the input rises.

Every SDC uses only `set_input_transition` (with or without `-rise` and `-fall`), `set_input_delay` and `set_load`, on `[all_inputs]`, `[all_outputs]` or `[get_ports {...}]`. Input transitions lie on the kit's slew grid (5 to 320 ps) and port loads in its load grid (0.72 to 46.08 fF). BUFx8's load grid starts at 5.76 fF, so wherever it drives cell pins alone, its delay and slew are extrapolated linearly below the grid, which OpenSTA does as well. Only the last stage of chain08_heavy_buffer loads it inside the grid.

To time a case with OpenSTA, read the kit's RVT TT Liberty files that hold the eight cells (`asap7sc7p5t_{SIMPLE,AO,OA}_RVT_TT_nldm_211120.lib.gz` and `asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz`), then the netlist, `link_design` with the case name, `read_sdc` and `report_checks -unconstrained`. The SDCs set no clock, so a plain `report_checks` prints "No paths found".

The opened ring is in ../ring/.
