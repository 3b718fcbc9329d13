capacitance of one column slice at each control pin, from the charge that a ramp draws

.include cells/colslice.sp

* SUPPLIES
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* RAMPS
* Each pin rises from 0 to VDD in 0.1 ns, one every 0.5 ns, and stays up; the precharge and
* equalization pins fall instead, from VDD to 0. The charge each source delivers over its
* ramp and the settling after it gives the pin's capacitance.
vwl wl0 0 pwl(0 0 0.5n 0 0.6n {vdd})
vpre pre_n 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vofq ofq 0 pwl(0 0 1.5n 0 1.6n {vdd})
vseq seq 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vsae sae 0 pwl(0 0 2.5n 0 2.6n {vdd})
vvb vb 0 pwl(0 0 3n 0 3.1n {vdd})
vwen wen 0 pwl(0 0 3.5n 0 3.6n {vdd})

* SLICE
xs wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n ofq seq sae vb wen 0 q vdd vdda 0 colslice
xcq q 0 cparasitic c=10f

* START STATE
.ic v(xs.xcell0_q)=0 v(xs.xcell0_qb)={vdda} v(xs.xsense_bit)={vdd} v(xs.xsense_bitn)=0

* CHARGE A PIN
.control
save i(vwl) i(vpre) i(vofq) i(vseq) i(vsae) i(vvb) i(vwen) v(vdd)
tran 2p 4n
let swing = v(vdd)[0]
meas tran q_wl integ i(vwl) from=0.45n to=0.95n
meas tran q_pre integ i(vpre) from=0.95n to=1.45n
meas tran q_ofq integ i(vofq) from=1.45n to=1.95n
meas tran q_seq integ i(vseq) from=1.95n to=2.45n
meas tran q_sae integ i(vsae) from=2.45n to=2.95n
meas tran q_vb integ i(vvb) from=2.95n to=3.45n
meas tran q_wen integ i(vwen) from=3.45n to=3.95n
let c_wl_ff = -1e15 * q_wl / swing
let c_pre_ff = 1e15 * q_pre / swing
let c_ofq_ff = -1e15 * q_ofq / swing
let c_seq_ff = 1e15 * q_seq / swing
let c_sae_ff = -1e15 * q_sae / swing
let c_vb_ff = -1e15 * q_vb / swing
let c_wen_ff = -1e15 * q_wen / swing
print c_wl_ff c_pre_ff c_ofq_ff c_seq_ff c_sae_ff c_vb_ff c_wen_ff
.endc

.end
