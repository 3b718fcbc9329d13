bitcell read static noise margin, butterfly from two open-loop halves

.include cells/bitcell.sp

* SUPPLIES AND READ CONDITION
* Word line and bit lines sit at VDD, as during a read with the loads on.
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* OPEN-LOOP HALVES
* Both halves see the same input sweep, which runs 0.1 V past each rail so the
* curves cross beyond both stable points. The input drives gates only.
vsweep sweep 0 0
xleft vdd vdd sweep q vdda 0 bitcell_half
xright vdd vdd sweep qb vdda 0 bitcell_half

.dc vsweep -0.1 {vdd+0.1} 1m

* SWEEP FILE
.control
run
wrdata snm_sweep.txt v(q) v(qb)
.endc

.end
