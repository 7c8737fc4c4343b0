* gcd worst path, stage 1 and two levels of its fanout: hand deck of the design-paths check
*
* Written by hand from the gcd netlist that the kit's flow synthesises for the
* check (tests/cases/flow/gcd.toml), read at
* build/flow/gcd/results/asap7/gcd/base/1_2_yosys.v; the unit tests hold it to
* tests/fixtures/verilog/gcd_1_2_yosys.v, the same text.
*
* The stage is _287_ (INVx1), the first after the start of gcd's worst setup
* path: register \dpath.a_reg.out[0]$_DFFE_PP_ launches a rise on its Q net,
* which this deck drives with the ramp of the path's cut. Every receiver of
* the stage's output, and every receiver of theirs, is a kit cell here;
* outputs of the second level carry their nets' liberty load as one capacitor
* each. The Q net's other receivers (_401_ AO21x1, _473_ OR3x1) are left out,
* as the ideal source does not see them.
*
* The check fills the placeholders outside comment lines, and loads the OSDI
* model through .spiceinit:
*   @MODEL_CARD@          the kit's model card of the corner
*   @CELLS@               include lines of the cells prepared under build/kit/R/
*   @RAMP_TIME@           the cut's rail-to-rail ramp time, s
*   @LIBERTY_LOAD NET@    the net's liberty load, the larger of rise and fall, F
*   @PORT_LOAD PORT@      the port's set_load, F
* It holds every x line to the netlist through the node table below and the
* prepared cells' port orders, and the side levels of the cut's instances to
* the path report. Thresholds are the kit's: delays at 50 %, at 0.7 V.
*
* Nodes of the netlist's nets:
*   start = \dpath.a_lt_b$in0[0]
*   n080 = _080_
*   n079 = _079_
*   resp0 = resp_msg[0]
*   n015 = _015_
*   n250 = _250_

.include "@MODEL_CARD@"
@CELLS@
.temp 25
.param vdd = 0.7
.param ramp = @RAMP_TIME@

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* start: the register's Q rises with the cut's ramp
vstart start 0 pwl(0 0 20p 0 {20e-12 + ramp} {vdd})

* stage: _287_ INVx1, A rises and Y falls
x_287_ vss vdd start n080 INVx1_ASAP7_75t_R

* first level: _522_ HAxp5 on the path, B falls; A held at 1, as in the cut,
* so that CON rises and SN falls
x_522_ vss vdd vdd n080 n079 resp0 HAxp5_ASAP7_75t_R

* second level: _274_ INVx1 on the path, from CON; _474_ OR2x2 from SN, with
* B (_196_) held at 0, its only state in which A switches Y
x_274_ vss vdd n079 n015 INVx1_ASAP7_75t_R
x_474_ vss vdd vss resp0 n250 OR2x2_ASAP7_75t_R

* output port resp_msg[0] on SN
cport_resp0 resp0 0 @PORT_LOAD resp_msg[0]@

* third level, lumped: _500_ FAx1 pin A on _015_, _475_ OA211x2 pin C on _250_
cload_015 n015 0 @LIBERTY_LOAD _015_@
cload_250 n250 0 @LIBERTY_LOAD _250_@

* transient at a fixed 0.05 ps largest step
.tran 0.05p 300p 0 0.05p

* the ramp's and the stage output's 50 % crossings
.meas tran ramp_50 when v(start)=0.35 rise=1
.meas tran stage_50 when v(n080)=0.35 fall=1
.end
