timing block alone: one read from CE rising, WLEN falling to SEQ falling with sixteen slices' loads, then WE rising

.include cells/timing.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.param tr=50p
.param atr_fall=1.5n                    ; CE rises at 0.2 ns under ATR
.param dly_rise='atr_fall+1n'           ; DLY after the development budget
.param atr_rise='dly_rise+8n'           ; late, so that the window ends by its own chain
.param we_rise='atr_rise+1n'            ; under the ATR that the read's end left high
.param stop='we_rise+2.5n'

* SUPPLY
vdd vdd 0 {vdd}

* INPUTS THROUGH KIT BUFFERS
* DLY comes from a 0.6 um inverter in the trim delay, so a buf_1 drives it here. The delay
* resets while ATR is high, so DLY falls 0.3 ns after ATR rises.
vatr atr_in 0 pwl(0 {vdd} atr_fall {vdd} 'atr_fall+tr' 0 atr_rise 0 'atr_rise+tr' {vdd})
vdly dly_in 0 pwl(0 0 dly_rise 0 'dly_rise+tr' {vdd} 'atr_rise+0.3n' {vdd} 'atr_rise+0.3n+tr' 0)
vce ce_in 0 pwl(0 0 0.2n 0 '0.2n+tr' {vdd})
xbatr atr atr_in vdd 0 sg13g2_buf_4
xbdly dly dly_in vdd 0 sg13g2_buf_1
xbce ce ce_in vdd 0 sg13g2_buf_1
vwe we_in 0 pwl(0 0 we_rise 0 'we_rise+tr' {vdd})
xbwe we we_in vdd 0 sg13g2_buf_1

* BLOCK AND ITS LOADS
* Each slice's pin capacitance, as the pins bench measures it on the extracted slice, times
* sixteen, plus the 2 fF run from the control block to the first column.
xdut atr dly ce we pre_n wlen ofq seq sae wen vdd 0 timing
xcpre pre_n 0 cparasitic c=111f         ; 3 um of precharge PMOS gates a slice
xcofq ofq 0 cparasitic c=177f           ; two 0.15 x 3 um load gates a slice
xcseq seq 0 cparasitic c=140f           ; equalization inverter, 1.2 and 0.6 um
xcsae sae 0 cparasitic c=175f           ; tail switch and enable inverter, 2.3 um
xcwen wen 0 cparasitic c=71f            ; two 1 um write pull-downs
xcwlen wlen 0 cparasitic c=32f          ; the decoder's 8 and 6 um enable inverter (30 fF) and 10 um of wire

* FIGURES
* WLEN, SEQ and SAE are timed at half the supply. The window is SEQ's low time, which the
* five-stage chain sets, and is printed only when SEQ has risen again before ATR does. The write
* qualifier's delay runs from WE rising to wrn falling, which enables WEN once ATR is low, so ATR
* must have risen from the same edge by then.
.csparam stop='stop'
.csparam atr_fall='atr_fall'
.csparam atr_rise='atr_rise'
.csparam we_rise='we_rise'
.control
save v(wlen) v(seq) v(sae) v(dly) v(vdd) v(we) v(xdut.wrn)
tran 5p $&stop
let supply = -1
let t_dly = -1
let t_wlen_up = -1
let t_wlen = -1
let t_seq = -1
let t_sae = -1
let t_end = -1
let t_we = -1
let t_enable = -1
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran t_dly when v(dly)=$&half rise=1
meas tran t_wlen_up when v(wlen)=$&half rise=1 from=$&atr_fall
meas tran t_wlen when v(wlen)=$&half fall=1 from=$&atr_fall
meas tran t_seq when v(seq)=$&half fall=1 from=$&atr_fall
meas tran t_sae when v(sae)=$&half rise=1 from=$&atr_fall
meas tran t_end when v(seq)=$&half rise=1 from=$&atr_fall
meas tran t_we when v(we)=$&half rise=1
meas tran t_enable when v(xdut.wrn)=$&half fall=1 from=$&we_rise
if supply < 0.5 | t_dly < 0 | t_wlen_up < 0 | t_wlen < t_wlen_up | t_seq < t_wlen | t_sae < t_seq
  echo "timing_block: a measure failed or the read did not run in order"
else
  let wlen_seq = 1e9*(t_seq - t_wlen)
  let dly_wlen = 1e9*(t_wlen - t_dly)
  let seq_sae = 1e9*(t_sae - t_seq)
  let dly_sae = 1e9*(t_sae - t_dly)
  echo "wlen_seq_ns = $&wlen_seq"
  echo "dly_wlen_ns = $&dly_wlen"
  echo "seq_sae_ns = $&seq_sae"
  echo "dly_sae_ns = $&dly_sae"
  if t_end > t_seq & t_end < atr_rise
    let window = 1e9*(t_end - t_seq)
    echo "window_ns = $&window"
  end
  if t_we > 0 & t_enable > t_we
    let we_enable = 1e9*(t_enable - t_we)
    echo "we_enable_ns = $&we_enable"
  end
end
.endc

.end
