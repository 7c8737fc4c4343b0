* NAND3xp33_ASAP7_75t_R pin A, B = C = 1, 30 ps input slew, 4 fF: hand deck of the unseen check
*
* The unit test replaces @NETLIST@ with the prepared cell netlist and
* @MODEL_CARD@ with the kit's TT model card, and loads the OSDI model through
* .spiceinit. Thresholds are the kit's: delays at 50 %, slews 10 % to 90 %,
* no derate, at 0.7 V.

.include "@NETLIST@"
.include "@MODEL_CARD@"
.temp 25

* supplies
vvdd vdd 0 0.7
vvss vss 0 0

* side inputs held high
vb b 0 0.7
vc c 0 0.7

* input A: 30 ps between 10 and 90 % is a 37.5 ps ramp; rise at 50 ps, fall at 650 ps
va a 0 pwl(0 0 50p 0 87.5p 0.7 650p 0.7 687.5p 0)

* cell and load
x1 vss vdd a b c y NAND3xp33_ASAP7_75t_R
cload y 0 4f

* transient at a fixed 0.05 ps largest step
.tran 0.05p 1300p 0 0.05p

* A rises, Y falls
.meas tran a_rise_50 when v(a)=0.35 rise=1
.meas tran y_fall_90 when v(y)=0.63 fall=1
.meas tran y_fall_50 when v(y)=0.35 fall=1
.meas tran y_fall_10 when v(y)=0.07 fall=1

* A falls, Y rises
.meas tran a_fall_50 when v(a)=0.35 fall=1
.meas tran y_rise_10 when v(y)=0.07 rise=1
.meas tran y_rise_50 when v(y)=0.35 rise=1
.meas tran y_rise_90 when v(y)=0.63 rise=1
.end
