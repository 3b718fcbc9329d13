bitcell hold static noise margin with the array at 0.50 V, butterfly from two open-loop halves

.include cells/bitcell.sp

* SUPPLIES AND RETENTION CONDITION
* The array rail sits at 0.50 V, under the retention rail's floor of 0.55 V. The word line is
* low, and the bit lines have fallen with the periphery's supply.
.param vret=0.5
vdda vdda 0 {vret}
vwl wl 0 0
vbl bl 0 0

* OPEN-LOOP HALVES
* Both halves see the same input sweep, which runs 0.1 V past each rail so the
* curves cross beyond both stable points. The input drives gates only.
vsweep sweep 0 0
xleft bl wl sweep q vdda 0 bitcell_half
xright bl wl sweep qb vdda 0 bitcell_half

.dc vsweep -0.1 {vret+0.1} 1m

* SWEEP FILE
.control
run
wrdata snm_sweep.txt v(q) v(qb)
.endc

.end
