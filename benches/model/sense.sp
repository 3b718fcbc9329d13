split at release and sense delay against the release time, two column slices under the decoder and timing

.include cells/colslice.sp
.include cells/rowdec.sp
.include cells/timing.sp
.include cells/sa_bias.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* LOADS OF THE FOURTEEN OTHER SLICES
* Each pin's capacitance from the pins bench, plus the 2 fF run from each block as in the top.
.param cwl16=31f cwl14=27f cpre=97f cofq=155f cseq=123f csae=153f cvb=94f cwen=62f
.param tdly=0.6n
.param tr=50p

* SUPPLIES
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}
vdrive vdrive 0 {vdd}

* DRIVE
* ATR falls at 1 ns, after precharge from the start; DLY rises tdly later. Word 0 is addressed
* throughout, CE is high and WE low.
vatr atrin 0 pwl(0 {vdd} 1n {vdd} '1n+tr' 0)
vdly dlyin 0 pwl(0 0 '1n+tdly' 0 '1n+tdly+tr' {vdd})
xbatr atr atrin vdrive 0 sg13g2_buf_4
xbdly dly dlyin vdrive 0 sg13g2_buf_2
xcatr atr 0 cparasitic c=20f                ; the trim delay's input and the ATD wire
xbce ce vdd vdrive 0 sg13g2_buf_2
xbwe we 0 vdrive 0 sg13g2_buf_2
xbat at 0 vdrive 0 sg13g2_buf_2
xbaf af vdd vdrive 0 sg13g2_buf_2

* DECODER, TIMING AND BIAS
xdec at at at at af af af af wlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 rowdec
xtim atr dly ce we pre_n wlen ofq seq sae wen vdd 0 timing
xbias ce vb vdd 0 sa_bias

* TWO SLICES
* Row 0 holds 0 in slice a and 1 in slice b, and each sense latch starts on the other value,
* so both Q edges are timed.
xa wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n ofq seq sae vb wen 0 qa vdd vdda 0 colslice
xb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n ofq seq sae vb wen 0 qb vdd vdda 0 colslice
xcqa qa 0 cparasitic c=10f
xcqb qb 0 cparasitic c=10f

* OTHER SLICES
xcwl0 wl0 0 cparasitic c={cwl14}
xcwl1 wl1 0 cparasitic c={cwl16}
xcwl2 wl2 0 cparasitic c={cwl16}
xcwl3 wl3 0 cparasitic c={cwl16}
xcwl4 wl4 0 cparasitic c={cwl16}
xcwl5 wl5 0 cparasitic c={cwl16}
xcwl6 wl6 0 cparasitic c={cwl16}
xcwl7 wl7 0 cparasitic c={cwl16}
xcwl8 wl8 0 cparasitic c={cwl16}
xcwl9 wl9 0 cparasitic c={cwl16}
xcwl10 wl10 0 cparasitic c={cwl16}
xcwl11 wl11 0 cparasitic c={cwl16}
xcwl12 wl12 0 cparasitic c={cwl16}
xcwl13 wl13 0 cparasitic c={cwl16}
xcwl14 wl14 0 cparasitic c={cwl16}
xcwl15 wl15 0 cparasitic c={cwl16}
xcpre pre_n 0 cparasitic c={cpre}
xcofq ofq 0 cparasitic c={cofq}
xcseq seq 0 cparasitic c={cseq}
xcsae sae 0 cparasitic c={csae}
xcvb vb 0 cparasitic c={cvb}
xcwen wen 0 cparasitic c={cwen}

* START STATE
.ic v(xa.bl)={vdd} v(xa.blb)={vdd} v(xb.bl)={vdd} v(xb.blb)={vdd}
.ic v(xa.xcell0_q)=0 v(xa.xcell0_qb)={vdda} v(xb.xcell0_q)={vdda} v(xb.xcell0_qb)=0
.ic v(xa.xsense_bit)={vdd} v(xa.xsense_bitn)=0 v(xb.xsense_bit)=0 v(xb.xsense_bitn)={vdd}

* RELEASE TIMES
* One transient for each DLY time in the list; the bench writes the list and the stop time.
* Each prints ATR falling, SEQ falling (the release), both lines of both slices at release,
* each Q's crossing after release and each Q at the end. A Q that never crosses keeps -1, so
* its measure may fail.
.control
save v(atr) v(seq) v(qa) v(qb) v(xa.bl) v(xa.blb) v(xb.bl) v(xb.blb) v(vdd)
set stop = 4.5n
set ending = 4.45n
foreach delay 0.3n 0.6n 1n
  alterparam tdly = $delay
  reset
  tran 5p $stop
  let half = v(vdd)[0] / 2
  let t_qa = -1
  let t_qb = -1
  meas tran t_fall when v(atr)=$&half fall=1
  meas tran t_release when v(seq)=$&half fall=1 from=1n
  meas tran bl_a find v(xa.bl) at=t_release
  meas tran blb_a find v(xa.blb) at=t_release
  meas tran bl_b find v(xb.bl) at=t_release
  meas tran blb_b find v(xb.blb) at=t_release
  meas tran t_qa when v(qa)=$&half fall=1 from=t_release
  meas tran t_qb when v(qb)=$&half rise=1 from=t_release
  meas tran end_a find v(qa) at=$ending
  meas tran end_b find v(qb) at=$ending
  echo "point $&t_fall $&t_release $&bl_a $&blb_a $&bl_b $&blb_b $&t_qa $&t_qb $&end_a $&end_b"
  destroy all
end
.endc

.end
