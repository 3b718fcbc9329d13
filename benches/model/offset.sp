sense amplifier input offset for one mismatch sample, bit lines as their measured capacitance

.include cells/sense_amp.sp
.include cells/sa_bias.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param cm='vdd-0.06'                       ; bit-line common mode
.param big=0.1                             ; preset split
.param dvu=0.05 dvd=-0.05                  ; searched splits, after a preset to 0 and to 1
.param twin='vdd < 1.14 ? 0.6n : 0.4n'     ; sense window
.param tr=50p
.param cbl=30f

* SUPPLIES
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* SENSE CONTROL
* Releases at 1.5, 3.5, 5.5 and 7.5 ns preset to 0, test dvu, preset to 1 and test dvd. SAE
* follows SEQ through one inverter, as in the timing block. The other 15 amplifiers load SEQ,
* SAE and VB as cparasitic sized from their gate area.
vseq seqin 0 pwl(0 {vdd}
+ 1.5n {vdd} '1.5n+tr' 0 '1.5n+twin' 0 '1.5n+twin+tr' {vdd}
+ 3.5n {vdd} '3.5n+tr' 0 '3.5n+twin' 0 '3.5n+twin+tr' {vdd}
+ 5.5n {vdd} '5.5n+tr' 0 '5.5n+twin' 0 '5.5n+twin+tr' {vdd}
+ 7.5n {vdd} '7.5n+tr' 0 '7.5n+twin' 0 '7.5n+twin+tr' {vdd})
xbseq seq seqin vdd 0 sg13g2_buf_4
xbsae sae seq vdd 0 sg13g2_inv_4
xcseq seq 0 cparasitic c=38f               ; 15 more amplifiers (31 fF) and about 60 um of wire
xcsae sae 0 cparasitic c=63f               ; 15 more amplifiers (56 fF) and about 60 um of wire

* BIAS
vce cein 0 {vdd}
xbce ce cein vdd 0 sg13g2_buf_1
xbias ce vb vdd 0 sa_bias
xcvb vb 0 cparasitic c=85f                 ; 15 more amplifiers' tails (78 fF) and about 40 um of wire

* BIT LINES
* Each line is the capacitance that the bitline bench measured on the drawn slice.
xcbl bl 0 cparasitic c={cbl}
xcblb blb 0 cparasitic c={cbl}

* PRESET
* Each split is applied 0.9 ns before its release through a PMOS switch on each line. The
* switches open 0.2 ns before release and close again 0.8 ns after it, so the lines float
* through the whole decision as they do in the macro, and return to VDD between reads.
* Opening the switches lifts both lines by 30 to 50 mV, so at release they sit about 20 mV
* under VDD, and the split moves by about 1%.
vbl blin 0 pwl(0 {vdd}
+ 0.5n {vdd} 0.6n 'cm-big/2' 2.3n 'cm-big/2' 2.4n {vdd}
+ 2.5n {vdd} 2.6n 'cm+dvu/2' 4.3n 'cm+dvu/2' 4.4n {vdd}
+ 4.5n {vdd} 4.6n 'cm+big/2' 6.3n 'cm+big/2' 6.4n {vdd}
+ 6.5n {vdd} 6.6n 'cm+dvd/2' 8.3n 'cm+dvd/2' 8.4n {vdd})
vblb blbin 0 pwl(0 {vdd}
+ 0.5n {vdd} 0.6n 'cm+big/2' 2.3n 'cm+big/2' 2.4n {vdd}
+ 2.5n {vdd} 2.6n 'cm-dvu/2' 4.3n 'cm-dvu/2' 4.4n {vdd}
+ 4.5n {vdd} 4.6n 'cm-big/2' 6.3n 'cm-big/2' 6.4n {vdd}
+ 6.5n {vdd} 6.6n 'cm-dvd/2' 8.3n 'cm-dvd/2' 8.4n {vdd})
vopen openin 0 pwl(0 0
+ 1.3n 0 '1.3n+tr' {vdd} 2.3n {vdd} '2.3n+tr' 0
+ 3.3n 0 '3.3n+tr' {vdd} 4.3n {vdd} '4.3n+tr' 0
+ 5.3n 0 '5.3n+tr' {vdd} 6.3n {vdd} '6.3n+tr' 0
+ 7.3n 0 '7.3n+tr' {vdd} 8.3n {vdd} '8.3n+tr' 0)
xbopen open openin vdd 0 sg13g2_buf_1
xsbl blin open bl vdd sg13_lv_pmos w=1u l=0.13u       ; settles the preset to 0.1 mV at ss_cold
xsblb blbin open blb vdd sg13_lv_pmos w=1u l=0.13u

* DEVICE UNDER TEST
xsense bl blb seq sae vb q vdd 0 sense_amp
xcq q 0 cparasitic c=10f

* START STATE
.ic v(xsense.bit)={vdd} v(xsense.bitn)=0

* SEARCH
* Two bisections share each transient: the split at which Q leaves 0, and the one at which it
* leaves 1. The offset is their mean. The first run must flip Q both ways at the bounds, and
* every measure must succeed, else no figure is printed. Near the threshold the latch may still
* be resolving when Q is read, so later runs are judged at half the supply.
.control
set num_threads=1
save v(q) v(vdd)
set lowup = -0.05
set highup = 0.05
set lowdown = -0.05
set highdown = 0.05
set failed = 0
set step = 0

repeat 6
  if $step = 0
    set tryup = $highup
    set trydown = $lowdown
  else
    let middle = ($lowup + $highup)/2
    set tryup = "$&middle"
    let middle = ($lowdown + $highdown)/2
    set trydown = "$&middle"
  end
  alterparam dvu = $tryup
  alterparam dvd = $trydown
  reset
  tran 20p 8.8n
  let qup = -1
  let qdown = -1
  let supply = -1
  meas tran qup find v(q) at=5.4n
  meas tran qdown find v(q) at=8.75n
  meas tran supply find v(vdd) at=1n
  if supply < 0.5 | qup < -0.5 | qdown < -0.5
    set failed = 1
  end
  if $step = 0
    if qup < 0.85*supply | qdown > 0.15*supply
      set failed = 1
    end
  else
    if qup > 0.5*supply
      set highup = $tryup
    else
      set lowup = $tryup
    end
    if qdown < 0.5*supply
      set lowdown = $trydown
    else
      set highdown = $trydown
    end
  end
  destroy all
  let next = $step + 1
  set step = "$&next"
end

if $failed = 0
  let offset = 1000*($lowup + $highup + $lowdown + $highdown)/4
  let hysteresis = 1000*(($lowup + $highup) - ($lowdown + $highdown))/2
  echo "offset_mv = $&offset"
  echo "hysteresis_mv = $&hysteresis"
else
  echo "sa_offset: no decision at the search bounds or Q left between the rails"
end
.endc

.end
