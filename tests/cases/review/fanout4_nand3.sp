* NAND3xp33 driving four NAND3xp33 A pins, against one driving a lumped 4 x C_switch
*
* Run from the project root after ucslew characterise has prepared the R netlists:
*   ngspice -b tests/cases/review/fanout4_nand3.sp
.include "build/kit/R/NAND3xp33_ASAP7_75t_R.sp"
.include "/opt/pdk/asap7/models/ngspice/7nm_TT.pm"
.param vdd=0.7
.temp 25
vvdd vdd 0 {vdd}
vvss vss 0 0
vin a 0 pwl(0 0 50p 0 75p {vdd} 300p {vdd} 325p 0)
* four receivers, each loaded with 2.88 fF
xd vss vdd a vdd vdd y NAND3xp33_ASAP7_75t_R
xr1 vss vdd y vdd vdd o1 NAND3xp33_ASAP7_75t_R
xr2 vss vdd y vdd vdd o2 NAND3xp33_ASAP7_75t_R
xr3 vss vdd y vdd vdd o3 NAND3xp33_ASAP7_75t_R
xr4 vss vdd y vdd vdd o4 NAND3xp33_ASAP7_75t_R
c1 o1 0 2.88f
c2 o2 0 2.88f
c3 o3 0 2.88f
c4 o4 0 2.88f
* lumped load: four times C_switch of pin A (0.5084 fF rising, 0.5075 fF falling)
xl vss vdd a vdd vdd yl NAND3xp33_ASAP7_75t_R
cl yl 0 2.030f
.tran 0.5p 600p 0 0.5p
* delays at 50 %, and receiver output o1 where the driver output crosses 10 % and 90 %
.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
run
meas tran fall_real trig v(a) val=0.35 rise=1 targ v(y) val=0.35 fall=1
meas tran fall_lump trig v(a) val=0.35 rise=1 targ v(yl) val=0.35 fall=1
meas tran rise_real trig v(a) val=0.35 fall=1 targ v(y) val=0.35 rise=1
meas tran rise_lump trig v(a) val=0.35 fall=1 targ v(yl) val=0.35 rise=1
meas tran o_at_fall_lower find v(o1) when v(y)=0.07 fall=1
meas tran o_at_fall_upper find v(o1) when v(y)=0.63 fall=1
meas tran o_at_rise_upper find v(o1) when v(y)=0.63 rise=1
meas tran o_at_rise_lower find v(o1) when v(y)=0.07 rise=1
.endc
.end
