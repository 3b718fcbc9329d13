clamps alone: what a clamp adds to its word line and its output

.include cells/clamps.sp

.param vdd=1.2
.param icharge=1u        ; slow enough that the ramp is set by capacitance alone

* SUPPLY
* Active mode: both clamps off.
vdd vdd 0 {vdd}
vclamp clamp 0 0
vqclamp qclamp 0 0

* DEVICE UNDER TEST
* WL0 and Q0 are charged by a constant current from 0 V, the other lines are held low.
xdut clamp qclamp wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ q0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clamps
iwl 0 wl0 {icharge}
iq 0 q0 {icharge}
.ic v(wl0)=0 v(q0)=0

* FIGURES
* C = I dt / dV over the middle of the supply, so the junctions count at their mean bias.
.tran 1p 10n
.meas tran twl trig v(wl0) val='0.25*vdd' rise=1 targ v(wl0) val='0.75*vdd' rise=1
.meas tran tq trig v(q0) val='0.25*vdd' rise=1 targ v(q0) val='0.75*vdd' rise=1
.meas tran c_wl_ff param='1e15*icharge*twl/(0.5*vdd)'
.meas tran c_q_ff param='1e15*icharge*tq/(0.5*vdd)'
.end
