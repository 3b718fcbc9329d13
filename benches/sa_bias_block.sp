sense bias alone: VB settling after CE rises, sixteen sense tails as its load

.include cells/sa_bias.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.param tr=50p

* SAE rising after CE rising in the macro's first read at code 0, the search's first code
.param tsae='vdd < 1.14 ? 2.45n : vdd > 1.26 ? 1.15n : 1.58n'

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
vce ce_in 0 pwl(0 0 1n 0 '1n+tr' {vdd})
xbce ce ce_in vdd 0 sg13g2_buf_1

* BLOCK AND ITS LOAD
xdut ce vb vdd 0 sa_bias
xcvb vb 0 cparasitic c=91f         ; 16 tail gates of 1.5/0.26 um at 5.1 fF, and 60 um of wire

* FIGURES
* The band is 5% of VB at the end of the run, and VB has settled once it last leaves the band.
* It may never cross the upper edge, so thi keeps its zero then. The spare is what is left of
* the time to SAE rising.
.csparam tsae='tsae'
.control
save v(ce) v(vb) v(vdd)
tran 10p 8n
let supply = -1
let tce = -1
let vend = -1
let vlate = -1
let tlo = -1
let thi = 0
meas tran supply find v(vdd) at=0.5n
let half = supply/2
meas tran tce when v(ce)=$&half rise=1
meas tran vend find v(vb) at=8n
meas tran vlate find v(vb) at=6n
let lower = 0.95*vend
let upper = 1.05*vend
meas tran tlo when v(vb)=$&lower cross=last
meas tran thi when v(vb)=$&upper cross=last
if supply < 0.5 | tce < 0 | vend < 0.1 | tlo < 0 | abs(vend - vlate) > 0.01*vend
  echo "sa_bias_block: CE did not rise, VB did not settle or a measure failed"
else
  let settle = tlo
  if thi > tlo
    let settle = thi
  end
  let t_settle_ns = 1e9*(settle - tce)
  let t_spare_ns = 1e9*tsae - t_settle_ns
  let vb_mv = 1000*vend
  echo "t_settle_ns = $&t_settle_ns"
  echo "t_spare_ns = $&t_spare_ns"
  echo "vb_mv = $&vb_mv"
end
.endc

.end
