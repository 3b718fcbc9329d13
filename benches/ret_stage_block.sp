retention stage alone: RET falling to MAIN_N and to the word-line clamps letting go, VDDP brought up by a ramp

.include cells/ret_stage.sp
.include cells/periph_header.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.param tr=50p
.param fall=20n          ; RET falls after the stage has settled in retention
.param ramp=10n          ; VDDP from 0 V to VDD, about what the weak header gives at ss_cold

* SUPPLY
vdd vdd 0 {vdd}

* RET AND VDDP
* VDDP is collapsed while RET is high and rises once RET falls.
vret ret_in 0 pwl(0 {vdd} {fall} {vdd} '{fall}+{tr}' 0)
xbret ret ret_in vdd 0 sg13g2_buf_1
vvddp vddp 0 pwl(0 0 {fall} 0 '{fall}+{ramp}' {vdd})

* DEVICE UNDER TEST
* The headers themselves load WEAK_N and MAIN_N. The clamp lines carry sixteen clamp gates
* (about 10 fF) and the top's 5 fF of wire each.
xdut ret vddp weak_n main_n clamp qclamp vdd 0 ret_stage
xhead weak_n main_n vdd vddp periph_header
xcclamp clamp 0 cparasitic c=15f
xcqclamp qclamp 0 cparasitic c=15f

* FIGURES
.tran 10p 60n
.meas tran tret when v(ret)='vdd/2' fall=1
.meas tran tvddp when v(vddp)='0.9*vdd' rise=1
.meas tran tclamp when v(clamp)='vdd/2' fall=1
.meas tran tmain when v(main_n)='vdd/2' fall=1
.meas tran t_release_ns param='1e9*(tclamp - tret)'
.meas tran t_after_vddp_ns param='1e9*(tclamp - tvddp)'
.meas tran t_main_ns param='1e9*(tmain - tret)'
.end
