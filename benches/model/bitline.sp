bit-line capacitance of a column slice, each line discharged by one cell with the loads cut

.include cells/colslice.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tr=50p

* SUPPLIES
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* WORD LINE
* Row 0 rises at 0.2 ns and stays up; precharge is off and the loads are cut from the start.
vwl wlin 0 pwl(0 0 0.2n 0 '0.2n+tr' {vdd})
xbwl wl0 wlin vdd 0 sg13g2_buf_4

* SLICES
* Row 0 holds 0 in slice a, which discharges BL, and 1 in slice b, which discharges BLB.
xa wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd 0 0 0 0 qa vdd vdda 0 colslice
xb wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd 0 0 0 0 qb vdd vdda 0 colslice
xcqa qa 0 cparasitic c=10f
xcqb qb 0 cparasitic c=10f

* START STATE
* The other rows alternate, so their leakage loads both lines alike.
.ic v(xa.bl)={vdd} v(xa.blb)={vdd} v(xb.bl)={vdd} v(xb.blb)={vdd}
.ic v(xa.xcell0_q)=0 v(xa.xcell0_qb)={vdda} v(xb.xcell0_q)={vdda} v(xb.xcell0_qb)=0
.ic v(xa.xcell1_q)={vdda} v(xa.xcell1_qb)=0 v(xa.xcell2_q)=0 v(xa.xcell2_qb)={vdda}
.ic v(xa.xcell3_q)={vdda} v(xa.xcell3_qb)=0 v(xa.xcell4_q)=0 v(xa.xcell4_qb)={vdda}
.ic v(xa.xcell5_q)={vdda} v(xa.xcell5_qb)=0 v(xa.xcell6_q)=0 v(xa.xcell6_qb)={vdda}
.ic v(xa.xcell7_q)={vdda} v(xa.xcell7_qb)=0 v(xa.xcell8_q)=0 v(xa.xcell8_qb)={vdda}
.ic v(xa.xcell9_q)={vdda} v(xa.xcell9_qb)=0 v(xa.xcell10_q)=0 v(xa.xcell10_qb)={vdda}
.ic v(xa.xcell11_q)={vdda} v(xa.xcell11_qb)=0 v(xa.xcell12_q)=0 v(xa.xcell12_qb)={vdda}
.ic v(xa.xcell13_q)={vdda} v(xa.xcell13_qb)=0 v(xa.xcell14_q)=0 v(xa.xcell14_qb)={vdda}
.ic v(xa.xcell15_q)={vdda} v(xa.xcell15_qb)=0
.ic v(xb.xcell1_q)={vdda} v(xb.xcell1_qb)=0 v(xb.xcell2_q)=0 v(xb.xcell2_qb)={vdda}
.ic v(xb.xcell3_q)={vdda} v(xb.xcell3_qb)=0 v(xb.xcell4_q)=0 v(xb.xcell4_qb)={vdda}
.ic v(xb.xcell5_q)={vdda} v(xb.xcell5_qb)=0 v(xb.xcell6_q)=0 v(xb.xcell6_qb)={vdda}
.ic v(xb.xcell7_q)={vdda} v(xb.xcell7_qb)=0 v(xb.xcell8_q)=0 v(xb.xcell8_qb)={vdda}
.ic v(xb.xcell9_q)={vdda} v(xb.xcell9_qb)=0 v(xb.xcell10_q)=0 v(xb.xcell10_qb)={vdda}
.ic v(xb.xcell11_q)={vdda} v(xb.xcell11_qb)=0 v(xb.xcell12_q)=0 v(xb.xcell12_qb)={vdda}
.ic v(xb.xcell13_q)={vdda} v(xb.xcell13_qb)=0 v(xb.xcell14_q)=0 v(xb.xcell14_qb)={vdda}
.ic v(xb.xcell15_q)={vdda} v(xb.xcell15_qb)=0

* DISCHARGE
.control
save v(wl0) v(xa.bl) v(xa.blb) v(xb.bl) v(xb.blb)
tran 5p 1.2n
wrdata bitline.txt v(wl0) v(xa.bl) v(xa.blb) v(xb.blb) v(xb.bl)
.endc

.end
