sense amplifier input offset, transient search on the latch decision

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include cells/sense_amp.sp
.include cells/sa_bias.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.param cm='vdd-0.06'                       ; bit-line common mode
.param big=0.1                             ; preset split
.param dvu=0.05 dvd=-0.05                  ; searched splits, after a preset to 0 and to 1
.param twin='vdd < 1.14 ? 0.6n : 0.4n'     ; sense window
.param tr=50p

* SUPPLY
vdd vdd 0 {vdd}

* SENSE CONTROL
* Releases at 1.5, 3.5, 5.5 and 7.5 ns preset to 0, test dvu, preset to 1 and test dvd. The
* other 15 amplifiers load SEQ, SAE and VB as cparasitic equal to their gate charge at tt.
vseq seqin 0 pwl(0 {vdd}
+ 1.5n {vdd} '1.5n+tr' 0 '1.5n+twin' 0 '1.5n+twin+tr' {vdd}
+ 3.5n {vdd} '3.5n+tr' 0 '3.5n+twin' 0 '3.5n+twin+tr' {vdd}
+ 5.5n {vdd} '5.5n+tr' 0 '5.5n+twin' 0 '5.5n+twin+tr' {vdd}
+ 7.5n {vdd} '7.5n+tr' 0 '7.5n+twin' 0 '7.5n+twin+tr' {vdd})
vsae saein 0 pwl(0 0
+ 1.5n 0 '1.5n+tr' {vdd} '1.5n+twin' {vdd} '1.5n+twin+tr' 0
+ 3.5n 0 '3.5n+tr' {vdd} '3.5n+twin' {vdd} '3.5n+twin+tr' 0
+ 5.5n 0 '5.5n+tr' {vdd} '5.5n+twin' {vdd} '5.5n+twin+tr' 0
+ 7.5n 0 '7.5n+tr' {vdd} '7.5n+twin' {vdd} '7.5n+twin+tr' 0)
xbseq seq seqin vdd 0 sg13g2_buf_4
xbsae sae saein vdd 0 sg13g2_buf_4
xcseq seq 0 cparasitic c=43f               ; 15 more amplifiers (36 fF) and about 60 um of wire
xcsae sae 0 cparasitic c=81f               ; 15 more amplifiers (74 fF) and about 60 um of wire

* BIAS
vce cein 0 {vdd}
xbce ce cein vdd 0 sg13g2_buf_1
xbias ce vb vdd 0 sa_bias
xcvb vb 0 cparasitic c=85f                 ; 15 more amplifiers' tails (78 fF) and about 40 um of wire

* BIT LINES
* Each split is applied 0.9 ns before its release, and the lines return to VDD between reads.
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
xrbl blin bl 0 rhigh w=0.5u l=1.6u         ; 5.5 kohm, 0.17 ns with the line
xrblb blbin blb 0 rhigh w=0.5u l=1.6u
xcbl bl 0 cparasitic c=30f
xcblb blb 0 cparasitic c=30f

* DEVICE UNDER TEST
xsense bl blb seq sae vb q vdd 0 sense_amp
xcq q 0 cparasitic c=10f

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

repeat 8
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
