column slice alone: write 0 and 1 into two words, read both back

.include cells/colslice.sp
.include cells/sa_bias.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.param vdda=1.2
.param tr=50p
.param stretch='(1.2/vdd)*(1.2/vdd)'
.param atr=0.7n                                 ; ATR pulse: precharge, word lines off
.param width='1.3n*stretch'                     ; write pulse after ATR
.param dev='vdd < 1.14 ? 0.55n : vdd > 1.26 ? 0.25n : 0.35n'   ; ATR end to release
.param twin='vdd < 1.14 ? 0.85n : vdd > 1.26 ? 0.48n : 0.6n'   ; sense window of the timing block with 16 drawn slices
.param cyc='4n*stretch'

* OPERATIONS
* Write 0 into word 3, write 1 into word 12, read word 3, read word 12.
.param w1=1.5n
.param w2='w1+atr+width+1n'
.param r1='w2+atr+width+1n'
.param r2='r1+cyc'
.param stop='r2+cyc'
.param rel1='r1+atr+dev'
.param rel2='r2+atr+dev'

* SUPPLIES
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* CONTROLS THROUGH KIT BUFFERS
* Each line also carries the gates and wire of the other 15 slices, as cparasitic.
vpre pre_in 0 pwl(0 0
+ 'w1+atr' 0 'w1+atr+tr' {vdd} 'w1+atr+width' {vdd} 'w1+atr+width+tr' 0
+ 'w2+atr' 0 'w2+atr+tr' {vdd} 'w2+atr+width' {vdd} 'w2+atr+width+tr' 0
+ 'r1+atr' 0 'r1+atr+tr' {vdd} r2 {vdd} 'r2+tr' 0 'r2+atr' 0 'r2+atr+tr' {vdd})
xbpre pre_n pre_in vdd 0 sg13g2_buf_4
xcpre pre_n 0 cparasitic c=130f                 ; 15 more slices, 9 fF each of gate and extracted wire

vofq ofq_in 0 pwl(0 0
+ 'w1+atr' 0 'w1+atr+tr' {vdd} 'w1+atr+width' {vdd} 'w1+atr+width+tr' 0
+ 'w2+atr' 0 'w2+atr+tr' {vdd} 'w2+atr+width' {vdd} 'w2+atr+width+tr' 0
+ rel1 0 'rel1+tr' {vdd} 'rel1+twin+0.2n' {vdd} 'rel1+twin+0.2n+tr' 0
+ rel2 0 'rel2+tr' {vdd} 'rel2+twin+0.2n' {vdd} 'rel2+twin+0.2n+tr' 0)
xbofq ofq ofq_in vdd 0 sg13g2_buf_4
xcofq ofq 0 cparasitic c=170f                   ; 15 more slices, 11 fF each

vseq seq_in 0 pwl(0 {vdd}
+ rel1 {vdd} 'rel1+tr' 0 'rel1+twin' 0 'rel1+twin+tr' {vdd}
+ rel2 {vdd} 'rel2+tr' 0 'rel2+twin' 0 'rel2+twin+tr' {vdd})
xbseq seq seq_in vdd 0 sg13g2_buf_4
xbsae sae seq vdd 0 sg13g2_inv_4
xcseq seq 0 cparasitic c=105f                   ; 15 more slices, 7 fF each
xcsae sae 0 cparasitic c=185f                   ; 15 more slices, 12 fF each

vwen wen_in 0 pwl(0 0
+ 'w1+atr' 0 'w1+atr+tr' {vdd} 'w1+atr+width-0.1n' {vdd} 'w1+atr+width-0.1n+tr' 0
+ 'w2+atr' 0 'w2+atr+tr' {vdd} 'w2+atr+width-0.1n' {vdd} 'w2+atr+width-0.1n+tr' 0)
xbwen wen wen_in vdd 0 sg13g2_buf_4
xcwen wen 0 cparasitic c=80f                    ; 15 more slices, 5 fF each

vd d_in 0 pwl(0 0 w2 0 'w2+tr' {vdd})
xbd d d_in vdd 0 sg13g2_buf_2

* BIAS
vce ce_in 0 pwl(0 0 0.2n 0 '0.2n+tr' {vdd})
xbce ce ce_in vdd 0 sg13g2_buf_1
xbias ce vb vdd 0 sa_bias
xcvb vb 0 cparasitic c=90f                      ; 15 more slices, 6 fF each

* WORD LINES
* Words 3 and 12 have the decoder's NOR2 driver, with its select and enable inputs through kit
* buffers. The other word lines are held low, as the decoder's pull-downs hold them.
von off_in 0 pwl(0 {vdd}
+ 'w1+atr' {vdd} 'w1+atr+tr' 0 'w1+atr+width' 0 'w1+atr+width+tr' {vdd}
+ 'w2+atr' {vdd} 'w2+atr+tr' 0 'w2+atr+width' 0 'w2+atr+width+tr' {vdd}
+ 'r1+atr' {vdd} 'r1+atr+tr' 0 rel1 0 'rel1+tr' {vdd}
+ 'r2+atr' {vdd} 'r2+atr+tr' 0 rel2 0 'rel2+tr' {vdd})
xboff off off_in vdd 0 sg13g2_buf_8
vs3 s3_in 0 pwl(0 {vdd} w1 {vdd} 'w1+tr' 0 w2 0 'w2+tr' {vdd} r1 {vdd} 'r1+tr' 0 r2 0 'r2+tr' {vdd})
xbs3 s3 s3_in vdd 0 sg13g2_buf_2
vs12 s12_in 0 pwl(0 {vdd} w2 {vdd} 'w2+tr' 0 r1 0 'r1+tr' {vdd} r2 {vdd} 'r2+tr' 0)
xbs12 s12 s12_in vdd 0 sg13g2_buf_2
xw31 wm3 s3 vdd vdd sg13_lv_pmos w=2u l=0.15u
xw32 wl3 off wm3 vdd sg13_lv_pmos w=2u l=0.15u
xw33 wl3 s3 0 0 sg13_lv_nmos w=0.4u l=0.13u
xw34 wl3 off 0 0 sg13_lv_nmos w=1u l=0.13u
xw121 wm12 s12 vdd vdd sg13_lv_pmos w=2u l=0.15u
xw122 wl12 off wm12 vdd sg13_lv_pmos w=2u l=0.15u
xw123 wl12 s12 0 0 sg13_lv_nmos w=0.4u l=0.13u
xw124 wl12 off 0 0 sg13_lv_nmos w=1u l=0.13u
xcwl3 wl3 0 cparasitic c=30f                    ; 15 more slices, 2 fF each of access gates and extracted wire
xcwl12 wl12 0 cparasitic c=30f

* SLICE AND ITS LOAD
xdut 0 0 0 wl3 0 0 0 0 0 0 0 0 wl12 0 0 0
+ pre_n ofq seq sae vb wen d q vdd vdda 0 colslice
xcq q 0 cparasitic c=10f

* START STATE
* Words 3 and 12 start opposite to what is written. The others alternate, so their leakage
* loads both lines alike, and the latch starts at 1 so both reads must move Q.
.ic v(xdut.xcell0.q)=0 v(xdut.xcell1.q)={vdda} v(xdut.xcell2.q)=0 v(xdut.xcell3.q)={vdda}
.ic v(xdut.xcell4.q)=0 v(xdut.xcell5.q)={vdda} v(xdut.xcell6.q)=0 v(xdut.xcell7.q)={vdda}
.ic v(xdut.xcell8.q)=0 v(xdut.xcell9.q)={vdda} v(xdut.xcell10.q)=0 v(xdut.xcell11.q)={vdda}
.ic v(xdut.xcell12.q)=0 v(xdut.xcell13.q)={vdda} v(xdut.xcell14.q)=0 v(xdut.xcell15.q)={vdda}
.ic v(xdut.xcell0.qb)={vdda} v(xdut.xcell1.qb)=0 v(xdut.xcell2.qb)={vdda} v(xdut.xcell3.qb)=0
.ic v(xdut.xcell4.qb)={vdda} v(xdut.xcell5.qb)=0 v(xdut.xcell6.qb)={vdda} v(xdut.xcell7.qb)=0
.ic v(xdut.xcell8.qb)={vdda} v(xdut.xcell9.qb)=0 v(xdut.xcell10.qb)={vdda} v(xdut.xcell11.qb)=0
.ic v(xdut.xcell12.qb)={vdda} v(xdut.xcell13.qb)=0 v(xdut.xcell14.qb)={vdda} v(xdut.xcell15.qb)=0
.ic v(xdut.xsense.bit)={vdd} v(xdut.xsense.bitn)=0

* FIGURES
* The split is taken as SEQ falls, in the direction that the stored bit should give. Q is
* judged 2 ns after each release, and t_sense_ns runs from SEQ falling to Q crossing half the
* supply. Every measure is checked before it is used.
.csparam stop='stop'
.control
save v(q) v(seq) v(xdut.bl) v(xdut.blb) v(wl3) v(wl12) v(vdd)
tran 10p $&stop
let supply = -1
let seq1 = -1
let seq2 = -1
let bl1 = -99
let blb1 = -99
let bl2 = -99
let blb2 = -99
let qa = -99
let qb = -99
let tq1 = -1
let tq2 = -1
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran seq1 when v(seq)=$&half fall=1
meas tran seq2 when v(seq)=$&half fall=2
let done1 = seq1 + 2e-9
let done2 = seq2 + 2e-9
meas tran bl1 find v(xdut.bl) at=$&seq1
meas tran blb1 find v(xdut.blb) at=$&seq1
meas tran bl2 find v(xdut.bl) at=$&seq2
meas tran blb2 find v(xdut.blb) at=$&seq2
meas tran qa find v(q) at=$&done1
meas tran qb find v(q) at=$&done2
meas tran tq1 when v(q)=$&half fall=1
meas tran tq2 when v(q)=$&half rise=1
if supply < 0.5 | seq1 < 0 | seq2 < 0 | bl1 < -1 | blb1 < -1 | bl2 < -1 | blb2 < -1 | qa < -1 | qb < -1
  echo "colslice_read: the controls did not run or a measure failed"
else
  let errors = 0
  if qa > half
    let errors = errors + 1
  end
  if qb < half
    let errors = errors + 1
  end
  let split = 1000*(blb1 - bl1)
  if bl2 - blb2 < blb1 - bl1
    let split = 1000*(bl2 - blb2)
  end
  let tsense = 1e9*(tq1 - seq1)
  if tq2 - seq2 > tq1 - seq1
    let tsense = 1e9*(tq2 - seq2)
  end
  echo "errors = $&errors"
  echo "split_mv = $&split"
  if tq1 > seq1 & tq1 < done1 & tq2 > seq2 & tq2 < done2
    echo "t_sense_ns = $&tsense"
  end
end
.endc

.end
