# Conditional arcs

Two one-cell cases in which a side input's constants make one `when` arc of the switching pin true and leave other arcs of the same pin false. OpenSTA 3.1.0 times the arrival through the true arc alone, but takes the slew as the largest over every arc from the switching pin, false `when` arcs included (design review finding 11). The opensta check's unit tests run `sta/arrivals.tcl` on both cases with the kit's RVT TT Liberty and hold OpenSTA's figures below; the calculator is held to the same figures.

| case | cell | switching pin | ties | input transition | load at `y` |
|---|---|---|---|---|---|
| aoi22xp5_a1 | AOI22xp5_ASAP7_75t_R | A1 | A2 = 1, B1 = B2 = 0 | 20 ps | 2.88 fF |
| majixp5_a | MAJIxp5_ASAP7_75t_R | A | B = 1, C = 0 | 20 ps | 2.88 fF |

OpenSTA's figures at port `y`, in ps, as `sta/arrivals.tcl` printed them (the tests `conditional_aoi22_slew_from_the_false_arc` and `conditional_maji_slew_from_the_false_arc` in src/check/opensta.rs):

| case | rise arrival | fall arrival | rise slew | fall slew | slew from |
|---|---|---|---|---|---|
| aoi22xp5_a1 | 29.266897 | 27.044399 | 58.233398 | 43.228500 | fall: the A2·B1'·B2 arc, whose `when` is false; the true arc A2·B1'·B2' gives 42.1356 |
| majixp5_a | 35.903198 | 27.430500 | 58.982800 | 42.868801 | rise: the B'·C arc, whose `when` is false; the true arc B·C' gives 57.6192 |

The design review gives 43.29 ps (against 42.20 ps) for AOI22xp5 and 58.98 ps (against 57.62 ps) for MAJIxp5 without the input transition. Runs of the same cases at the kit's grid points 5, 10, 20, 40, 80, 160 and 320 ps and at 15, 25 and 30 ps matched MAJIxp5 at 20 ps only; no grid point or round value gives the AOI22xp5 figures, which OpenSTA printed at 20.53 ps (43.289719). Both cases therefore use 20 ps, and the AOI22xp5 figures are OpenSTA's at 20 ps.

A probe with a copy of the kit file under build/, in which only the false arc's table was scaled by 1.5, moved OpenSTA's slew by exactly 1.5 at 20 ps and left the arrivals unchanged: AOI22xp5 fall slew 43.228500 to 64.842751 (`fall_transition` of the A2·B1'·B2 arc), MAJIxp5 rise slew 58.982800 to 88.474197 (`rise_transition` of the B'·C arc).
