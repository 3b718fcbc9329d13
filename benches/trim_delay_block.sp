trim delay alone: IN falling to OUT rising at codes 0 and 7

.include cells/trim_delay.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tr=50p

* SUPPLY
vdd vdd 0 {vdd}

* IN AND CE THROUGH KIT BUFFERS
* IN is high from the start, so both ramps are reset at the operating point, and falls after
* 1.5 ns, longer than an ATR pulse.
vin in_drive 0 pwl(0 {vdd} 1.5n {vdd} '1.5n+tr' 0)
xbin in in_drive vdd 0 sg13g2_buf_4
xcin in 0 cparasitic c=20f                     ; ATD wire and the other loads of ATR
vce ce_drive 0 {vdd}
xbce ce ce_drive vdd 0 sg13g2_buf_1

* CODES 0 AND 7
xcode0 in out0 0 0 0 ce vdd 0 trim_delay
xcode7 in out7 vdd vdd vdd ce vdd 0 trim_delay
* DLY's gates in timing.sp (xs1p, xs1n, xl2p and xl3n, 10.4 um) take about 21 fF with their
* Miller charge, and the wire to them about 1 fF.
xload0 out0 0 cparasitic c=22f
xload7 out7 0 cparasitic c=22f

* FIGURES
.tran 5p 4.5n
.meas tran delay0 trig v(in) val='vdd/2' fall=1 targ v(out0) val='vdd/2' rise=1
.meas tran delay7 trig v(in) val='vdd/2' fall=1 targ v(out7) val='vdd/2' rise=1
.meas tran delay0_ns param='delay0*1e9'
.meas tran delay7_ns param='delay7*1e9'
.meas tran span_ns param='(delay7-delay0)*1e9'
.end
