macro periphery through a read of word 0 after word 15, each column slice a load on its pins

.include cells/atd.sp
.include cells/rowdec.sp
.include cells/trim_delay.sp
.include cells/timing.sp
.include cells/sa_bias.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* PIN LOADS
* Sixteen slices' worth of each pin's capacitance, from the pins bench on the same slice,
* plus the 2 fF run from each block to the first column as in the top.
.param cwl=31f cpre=111f cofq=177f cseq=140f csae=175f cvb=107f cwen=71f
.param tr=50p

* SUPPLIES
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* PINS THROUGH KIT BUFFERS
* The address starts at 15 and CE rises at 0.5 ns, which reads word 15. The address moves to 0
* at 4.5 ns, and that read is timed. T stays at 7, so the word line reaches its full level
* before DLY turns it off.
va0 a0in 0 pwl(0 {vdd} 4.5n {vdd} '4.5n+tr' 0)
va1 a1in 0 pwl(0 {vdd} 4.5n {vdd} '4.5n+tr' 0)
va2 a2in 0 pwl(0 {vdd} 4.5n {vdd} '4.5n+tr' 0)
va3 a3in 0 pwl(0 {vdd} 4.5n {vdd} '4.5n+tr' 0)
vce cein 0 pwl(0 0 0.5n 0 '0.5n+tr' {vdd})
xba0 a0 a0in vdrive 0 sg13g2_buf_2
xba1 a1 a1in vdrive 0 sg13g2_buf_2
xba2 a2 a2in vdrive 0 sg13g2_buf_2
xba3 a3 a3in vdrive 0 sg13g2_buf_2
xbce ce cein vdrive 0 sg13g2_buf_2
xbwe we 0 vdrive 0 sg13g2_buf_2
xbt0 t0 vdd vdrive 0 sg13g2_buf_2
xbt1 t1 vdd vdrive 0 sg13g2_buf_2
xbt2 t2 vdd vdrive 0 sg13g2_buf_2

* PERIPHERY
xatd a0 a1 a2 a3 ce we at0 at1 at2 at3 af0 af1 af2 af3 atr vdd 0 atd
xdec at0 at1 at2 at3 af0 af1 af2 af3 wlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 rowdec
xdly atr dly t0 t1 t2 ce vdd 0 trim_delay
xtim atr dly ce we pre_n wlen ofq seq sae wen vdd 0 timing
xbias ce vb vdd 0 sa_bias

* SLICE LOADS
xcwl0 wl0 0 cparasitic c={cwl}
xcwl1 wl1 0 cparasitic c={cwl}
xcwl2 wl2 0 cparasitic c={cwl}
xcwl3 wl3 0 cparasitic c={cwl}
xcwl4 wl4 0 cparasitic c={cwl}
xcwl5 wl5 0 cparasitic c={cwl}
xcwl6 wl6 0 cparasitic c={cwl}
xcwl7 wl7 0 cparasitic c={cwl}
xcwl8 wl8 0 cparasitic c={cwl}
xcwl9 wl9 0 cparasitic c={cwl}
xcwl10 wl10 0 cparasitic c={cwl}
xcwl11 wl11 0 cparasitic c={cwl}
xcwl12 wl12 0 cparasitic c={cwl}
xcwl13 wl13 0 cparasitic c={cwl}
xcwl14 wl14 0 cparasitic c={cwl}
xcwl15 wl15 0 cparasitic c={cwl}
xcpre pre_n 0 cparasitic c={cpre}
xcofq ofq 0 cparasitic c={cofq}
xcseq seq 0 cparasitic c={cseq}
xcsae sae 0 cparasitic c={csae}
xcvb vb 0 cparasitic c={cvb}
xcwen wen 0 cparasitic c={cwen}

* EDGES OF THE READ OF WORD 0 AT CODE 7
.control
save v(a0) v(atr) v(wl0) v(pre_n) v(dly) v(ofq) v(seq) v(vdd)
tran 5p 12n
let half = v(vdd)[0] / 2
meas tran t_edge when v(a0)=$&half fall=1
meas tran t_atr_rise when v(atr)=$&half rise=1 from=4.5n
meas tran t_atr_fall when v(atr)=$&half fall=1 from=4.5n
meas tran t_wl when v(wl0)=$&half rise=1 from=4.5n
meas tran t_dly when v(dly)=$&half rise=1 from=4.5n
meas tran t_ofq when v(ofq)=$&half rise=1 from=4.5n
meas tran t_seq when v(seq)=$&half fall=1 from=4.5n
let fall_ns = 1e9 * t_atr_fall
let atd_ns = 1e9 * (t_atr_rise - t_edge)
let atr_ns = 1e9 * (t_atr_fall - t_atr_rise)
let wl_ns = 1e9 * (t_wl - t_atr_fall)
let dly_ns = 1e9 * (t_dly - t_atr_fall)
let ofq_ns = 1e9 * (t_ofq - t_atr_fall)
let seq_ns = 1e9 * (t_seq - t_atr_fall)
print fall_ns atd_ns atr_ns wl_ns dly_ns ofq_ns seq_ns
wrdata wordline.txt v(wl0) v(pre_n)
.endc

.end
