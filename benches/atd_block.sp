address-transition detector alone: ATR after single address edges, with the macro's loads

.include cells/atd.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.param tr=50p
* KLU: with the default solver the operating point of the drawn block failed at ss_cold
.options klu

* SUPPLY AND INPUTS
* CE rises first, and its own pulse has ended before A0 rises at 6 ns and falls at 10 ns.
vdd vdd 0 {vdd}
vce ce_in 0 pwl(0 0 0.5n 0 '0.5n+tr' {vdd})
va0 a0_in 0 pwl(0 0 6n 0 '6n+tr' {vdd} 10n {vdd} '10n+tr' 0)
xbce ce ce_in vdd 0 sg13g2_buf_1
xba0 a0 a0_in vdd 0 sg13g2_buf_1
xblow low 0 vdd 0 sg13g2_buf_1

* BLOCK
xdut a0 low low low ce low at0 at1 at2 at3 af0 af1 af2 af3 atr vdd 0 atd

* LOADS
xcatr atr 0 cparasitic c=8f    ; about 60 um of Metal2 to the trim delay and the timing block
catim atr 0 29f                ; timing: 10.6 um of 0.15 um PMOS and 3.3 um of NMOS gates
catrim atr 0 8f                ; trim delay: 2.4 um of 0.15 um PMOS and 1.2 um of NMOS gates
cat0 at0 0 1.7f                ; decoder latch: 0.4/0.2 um PMOS and 0.3/0.13 um NMOS gates
caf0 af0 0 1.7f
cat1 at1 0 1.7f
caf1 af1 0 1.7f
cat2 at2 0 1.7f
caf2 af2 0 1.7f
cat3 at3 0 1.7f
caf3 af3 0 1.7f

* FIGURES
* Delays run from A0 at the block's pin to ATR rising, widths from ATR rising to falling, both
* at half the supply. Each edge gives one value of each figure. The CE pulse runs from CE at the
* block's pin to the end of the ATR pulse that CE started.
.control
save v(vdd) v(a0) v(ce) v(atr)
tran 10p 14n
let supply = -1
let tce = -1
let tcr = -1
let tar = -1
let taf = -1
let rise1 = -1
let fall1 = -1
let rise2 = -1
let fall2 = -1
meas tran supply find v(vdd) at=0.2n
let half = supply/2
meas tran tcr when v(ce)=$&half rise=1
meas tran tce when v(atr)=$&half fall=1
meas tran tar when v(a0)=$&half rise=1 td=5n
meas tran taf when v(a0)=$&half fall=1 td=9n
meas tran rise1 when v(atr)=$&half rise=1 td=5n
meas tran fall1 when v(atr)=$&half fall=1 td=5n
meas tran rise2 when v(atr)=$&half rise=1 td=9n
meas tran fall2 when v(atr)=$&half fall=1 td=9n
if supply < 0.5 | tcr < 0 | tce < tcr | tce > 5.5e-9 | tar < 0 | taf < 0 | rise1 < tar | fall1 < rise1 | fall1 > 9e-9 | rise2 < taf | fall2 < rise2
  echo "atd_block: the CE pulse did not end, an edge gave no ATR pulse or a measure failed"
else
  let delay_rise = 1e9*(rise1 - tar)
  let delay_fall = 1e9*(rise2 - taf)
  let width_rise = 1e9*(fall1 - rise1)
  let width_fall = 1e9*(fall2 - rise2)
  echo "atr_delay_ns = $&delay_rise"
  echo "atr_delay_ns = $&delay_fall"
  echo "atr_width_ns = $&width_rise"
  echo "atr_width_ns = $&width_fall"
  let ce_pulse = 1e9*(tce - tcr)
  echo "ce_pulse_ns = $&ce_pulse"
end
.endc

.end
