# Closed rings

The ring of ../ring/ring_open.v with its loop closed, for transistor-level runs and the calculator's ring period. OpenSTA cannot time a loop, so these netlists sit outside the folders that the opensta check collects.

| case | stages | inverting | use |
|---|---|---|---|
| ring | NAND3xp33 (B = C = 1), AOI22xp5 (A2 = 1, B1 = B2 = 0), OAI21xp5 (A2 = 0, B = 1), XNOR2xp5 (B = 0), MAJIxp5 (B = 1, C = 0), BUFx8 | 5 | oscillates: the period in ngspice and from the calculator |
| ring_six | the same with INVx1 in place of BUFx8 | 6 | latches: both commands must refuse it |

Stage K drives net nK, and stage 6 drives n6 back into stage1/A. Neither netlist has an input port. Port `y` is n6 through an `assign`, so that you can watch the ring; its SDC sets a load of 0 on it, so each stage drives only the next stage's pin.
