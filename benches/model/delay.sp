trim delay and word-line window at one code, one copy of the delay, timing and decoder a sample

.include cells/trim_delay.sp
.include cells/timing.sp
.include cells/rowdec.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* CODE AND PIN LOADS
* bit0 to bit2 are the code. Word line 0 and the timing block's outputs carry sixteen slices'
* worth of each pin, from the pins bench, plus the 2 fF run from the block as in the top.
.param bit0=1 bit1=0 bit2=0
.param cwl=31f cpre=111f cofq=177f cseq=140f csae=175f cwen=71f
.param tr=50p

* SUPPLIES
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* ATR AND CODE
* ATR is high from the start, so the ramps and release latches rest at the operating point, and
* falls at 1.5 ns. Each copy has its own buffer, and every delay is timed from its own ATR. A
* buf_1 into the ATD's 8 fF of wire gave the periphery bench's delay at code 7 within 2 ps at
* fs_hot; a buf_4 gave 40 ps less, because the delay's enable stage follows the ATR edge.
vatr atrin 0 pwl(0 {vdd} 1.5n {vdd} '1.5n+tr' 0)
vt0 t0in 0 {bit0*vdd}
vt1 t1in 0 {bit1*vdd}
vt2 t2in 0 {bit2*vdd}
xbt0 t0 t0in vdrive 0 sg13g2_buf_2
xbt1 t1 t1in vdrive 0 sg13g2_buf_2
xbt2 t2 t2in vdrive 0 sg13g2_buf_2
xbat at 0 vdrive 0 sg13g2_buf_2             ; word 0 addressed throughout
xbaf af vdd vdrive 0 sg13g2_buf_2

* ONE COPY A SAMPLE
* The bench writes these lines once for each sample, with % replaced by its number. Each copy
* draws its own devices under mismatch, replica included, so its window is one die's. The other
* fifteen word lines stay low and carry no load.
xbatr% atr% atrin vdrive 0 sg13g2_buf_1
xcatr% atr% 0 cparasitic c=8f                ; about 60 um of Metal2, as in the ATD
xdly% atr% dly% t0 t1 t2 vdd vdd 0 trim_delay
xtim% atr% dly% vdd 0 pre% wlen% ofq% seq% sae% wen% vdd 0 timing
xdec% at at at at af af af af wlen% wl%_0 wl%_1 wl%_2 wl%_3 wl%_4 wl%_5 wl%_6 wl%_7 wl%_8 wl%_9 wl%_10 wl%_11 wl%_12 wl%_13 wl%_14 wl%_15 vdd 0 rowdec
xcwl% wl%_0 0 cparasitic c={cwl}
xcpre% pre% 0 cparasitic c={cpre}
xcofq% ofq% 0 cparasitic c={cofq}
xcseq% seq% 0 cparasitic c={cseq}
xcsae% sae% 0 cparasitic c={csae}
xcwen% wen% 0 cparasitic c={cwen}

* TIMES AND WAVES OF EACH COPY
* ATR falling to DLY rising, and DLY rising to SEQ falling (release). Word line 0 and PRE_N go
* to a file of each copy's own, from which the bench takes the split that the window gives.
* At the low codes of the warm corners the word line turns off before it reaches half the
* supply, so no crossing of it is measured. The bench writes the stop time and the samples.
.control
set stop = 6n
save v(vdd) v(atr%) v(dly%) v(wl%_0) v(pre%) v(seq%)
tran 20p $stop
let half = v(vdd)[0] / 2
foreach sample 1 2 3
  meas tran t_delay trig v(atr$sample) val=$&half fall=1 targ v(dly$sample) val=$&half rise=1
  meas tran t_seq trig v(dly$sample) val=$&half rise=1 targ v(seq$sample) val=$&half fall=1
  echo "sample $sample $&t_delay $&t_seq"
  wrdata window_{$sample}.txt v(atr$sample) v(wl{$sample}_0) v(pre$sample)
end
.endc

.end
