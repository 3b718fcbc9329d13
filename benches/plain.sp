fesram in a plain deck: default solver, no .ic, write one word and read it back

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/colslice.sp
.include cells/rowdec.sp
.include cells/atd.sp
.include cells/trim_delay.sp
.include cells/timing.sp
.include cells/sa_bias.sp
.include cells/ret_stage.sp
.include cells/periph_header.sp
.include cells/array_switch.sp
.include cells/clamps.sp
.include cells/fesram.sp

.temp -40
.param vdd=1.08

* SUPPLIES
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* PINS THROUGH KIT BUFFERS
* CE rises at 1 ns on word 3, word 3 is written at 5 ns, the address moves to word 12 at
* 12 ns and back to word 3 at 18 ns. The trim code is 3.
vce ce_in 0 pwl(0 0 1n 0 1.05n {vdd})
vwe we_in 0 pwl(0 0 5n 0 5.05n {vdd} 7n {vdd} 7.05n 0)
va0 a0_in 0 pwl(0 {vdd} 12n {vdd} 12.05n 0 18n 0 18.05n {vdd})
va1 a1_in 0 pwl(0 {vdd} 12n {vdd} 12.05n 0 18n 0 18.05n {vdd})
va2 a2_in 0 pwl(0 0 12n 0 12.05n {vdd} 18n {vdd} 18.05n 0)
va3 a3_in 0 pwl(0 0 12n 0 12.05n {vdd} 18n {vdd} 18.05n 0)
xbce CE ce_in vdd 0 sg13g2_buf_2
xbwe WE we_in vdd 0 sg13g2_buf_2
xba0 A0 a0_in vdd 0 sg13g2_buf_2
xba1 A1 a1_in vdd 0 sg13g2_buf_2
xba2 A2 a2_in vdd 0 sg13g2_buf_2
xba3 A3 a3_in vdd 0 sg13g2_buf_2
xbret RET 0 vdd 0 sg13g2_buf_2
xbt0 T0 vdd vdd 0 sg13g2_buf_2
xbt1 T1 vdd vdd 0 sg13g2_buf_2
xbt2 T2 0 vdd 0 sg13g2_buf_2
xbd0 D0 0 vdd 0 sg13g2_buf_2
xbd1 D1 0 vdd 0 sg13g2_buf_2
xbd2 D2 vdd vdd 0 sg13g2_buf_2
xbd3 D3 0 vdd 0 sg13g2_buf_2
xbd4 D4 vdd vdd 0 sg13g2_buf_2
xbd5 D5 vdd vdd 0 sg13g2_buf_2
xbd6 D6 0 vdd 0 sg13g2_buf_2
xbd7 D7 0 vdd 0 sg13g2_buf_2
xbd8 D8 0 vdd 0 sg13g2_buf_2
xbd9 D9 vdd vdd 0 sg13g2_buf_2
xbd10 D10 0 vdd 0 sg13g2_buf_2
xbd11 D11 0 vdd 0 sg13g2_buf_2
xbd12 D12 vdd vdd 0 sg13g2_buf_2
xbd13 D13 0 vdd 0 sg13g2_buf_2
xbd14 D14 0 vdd 0 sg13g2_buf_2
xbd15 D15 0 vdd 0 sg13g2_buf_2

* MACRO AND LOADS
xdut A0 A1 A2 A3 CE WE RET T0 T1 T2 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 vdd vdda 0 fesram
xcq0 Q0 0 cparasitic c=10f
xcq1 Q1 0 cparasitic c=10f
xcq2 Q2 0 cparasitic c=10f
xcq3 Q3 0 cparasitic c=10f
xcq4 Q4 0 cparasitic c=10f
xcq5 Q5 0 cparasitic c=10f
xcq6 Q6 0 cparasitic c=10f
xcq7 Q7 0 cparasitic c=10f
xcq8 Q8 0 cparasitic c=10f
xcq9 Q9 0 cparasitic c=10f
xcq10 Q10 0 cparasitic c=10f
xcq11 Q11 0 cparasitic c=10f
xcq12 Q12 0 cparasitic c=10f
xcq13 Q13 0 cparasitic c=10f
xcq14 Q14 0 cparasitic c=10f
xcq15 Q15 0 cparasitic c=10f

* The default solver's operating point is fragile on this macro: it failed at ss_cold after a
* change of trim capacitors alone, where KLU solves it with no .ic.
.options klu
.tran 50p 24n

* WORD ON Q AFTER EACH READ
.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
run
let half = v(vdd)[0] / 2
let written = 0
let reread = 0
meas tran q0_w find v(Q0) at=11.9n
meas tran q0_r find v(Q0) at=23.9n
let written = written + (q0_w gt half) * 1
let reread = reread + (q0_r gt half) * 1
meas tran q1_w find v(Q1) at=11.9n
meas tran q1_r find v(Q1) at=23.9n
let written = written + (q1_w gt half) * 2
let reread = reread + (q1_r gt half) * 2
meas tran q2_w find v(Q2) at=11.9n
meas tran q2_r find v(Q2) at=23.9n
let written = written + (q2_w gt half) * 4
let reread = reread + (q2_r gt half) * 4
meas tran q3_w find v(Q3) at=11.9n
meas tran q3_r find v(Q3) at=23.9n
let written = written + (q3_w gt half) * 8
let reread = reread + (q3_r gt half) * 8
meas tran q4_w find v(Q4) at=11.9n
meas tran q4_r find v(Q4) at=23.9n
let written = written + (q4_w gt half) * 16
let reread = reread + (q4_r gt half) * 16
meas tran q5_w find v(Q5) at=11.9n
meas tran q5_r find v(Q5) at=23.9n
let written = written + (q5_w gt half) * 32
let reread = reread + (q5_r gt half) * 32
meas tran q6_w find v(Q6) at=11.9n
meas tran q6_r find v(Q6) at=23.9n
let written = written + (q6_w gt half) * 64
let reread = reread + (q6_r gt half) * 64
meas tran q7_w find v(Q7) at=11.9n
meas tran q7_r find v(Q7) at=23.9n
let written = written + (q7_w gt half) * 128
let reread = reread + (q7_r gt half) * 128
meas tran q8_w find v(Q8) at=11.9n
meas tran q8_r find v(Q8) at=23.9n
let written = written + (q8_w gt half) * 256
let reread = reread + (q8_r gt half) * 256
meas tran q9_w find v(Q9) at=11.9n
meas tran q9_r find v(Q9) at=23.9n
let written = written + (q9_w gt half) * 512
let reread = reread + (q9_r gt half) * 512
meas tran q10_w find v(Q10) at=11.9n
meas tran q10_r find v(Q10) at=23.9n
let written = written + (q10_w gt half) * 1024
let reread = reread + (q10_r gt half) * 1024
meas tran q11_w find v(Q11) at=11.9n
meas tran q11_r find v(Q11) at=23.9n
let written = written + (q11_w gt half) * 2048
let reread = reread + (q11_r gt half) * 2048
meas tran q12_w find v(Q12) at=11.9n
meas tran q12_r find v(Q12) at=23.9n
let written = written + (q12_w gt half) * 4096
let reread = reread + (q12_r gt half) * 4096
meas tran q13_w find v(Q13) at=11.9n
meas tran q13_r find v(Q13) at=23.9n
let written = written + (q13_w gt half) * 8192
let reread = reread + (q13_r gt half) * 8192
meas tran q14_w find v(Q14) at=11.9n
meas tran q14_r find v(Q14) at=23.9n
let written = written + (q14_w gt half) * 16384
let reread = reread + (q14_r gt half) * 16384
meas tran q15_w find v(Q15) at=11.9n
meas tran q15_r find v(Q15) at=23.9n
let written = written + (q15_w gt half) * 32768
let reread = reread + (q15_r gt half) * 32768
print written reread

* ARRAY CURRENT BEFORE THE FIRST ACCESS
meas tran i_vdda_ua avg i(vdda) from=0.2n to=0.9n
let i_vdda_ua = -i_vdda_ua * 1e6
print i_vdda_ua
.endc

.end
