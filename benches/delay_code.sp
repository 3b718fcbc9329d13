trim delay against code, ATR falling to DLY rising, each copy loaded by the timing block

.include cells/trim_delay.sp
.include cells/timing.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tr=50p

* SUPPLY
vdd vdd 0 {vdd}

* ATR
* High from the start, so the release latches and the ramps are reset at the operating point,
* then low after 1.5 ns, longer than the ATD's pulse.
vatr atrin 0 pwl(0 {vdd} 1.5n {vdd} '1.5n+tr' 0)
xbatr atr atrin vdd 0 sg13g2_buf_4
xcatr atr 0 cparasitic c=20f               ; ATD wire and the other loads of ATR

* ONE COPY A CODE
xdly0 atr dly0 0 0 0 vdd vdd 0 trim_delay
xdly1 atr dly1 vdd 0 0 vdd vdd 0 trim_delay
xdly2 atr dly2 0 vdd 0 vdd vdd 0 trim_delay
xdly3 atr dly3 vdd vdd 0 vdd vdd 0 trim_delay
xdly4 atr dly4 0 0 vdd vdd vdd 0 trim_delay
xdly5 atr dly5 vdd 0 vdd vdd vdd 0 trim_delay
xdly6 atr dly6 0 vdd vdd vdd vdd 0 trim_delay
xdly7 atr dly7 vdd vdd vdd vdd vdd 0 trim_delay

* NEXT STAGE
xtim0 atr dly0 vdd 0 pre0 wlen0 ofq0 seq0 sae0 wen0 vdd 0 timing
xtim1 atr dly1 vdd 0 pre1 wlen1 ofq1 seq1 sae1 wen1 vdd 0 timing
xtim2 atr dly2 vdd 0 pre2 wlen2 ofq2 seq2 sae2 wen2 vdd 0 timing
xtim3 atr dly3 vdd 0 pre3 wlen3 ofq3 seq3 sae3 wen3 vdd 0 timing
xtim4 atr dly4 vdd 0 pre4 wlen4 ofq4 seq4 sae4 wen4 vdd 0 timing
xtim5 atr dly5 vdd 0 pre5 wlen5 ofq5 seq5 sae5 wen5 vdd 0 timing
xtim6 atr dly6 vdd 0 pre6 wlen6 ofq6 seq6 sae6 wen6 vdd 0 timing
xtim7 atr dly7 vdd 0 pre7 wlen7 ofq7 seq7 sae7 wen7 vdd 0 timing

* DECODER ENABLE INVERTERS
xcwl0 wlen0 0 cparasitic c=15f
xcwl1 wlen1 0 cparasitic c=15f
xcwl2 wlen2 0 cparasitic c=15f
xcwl3 wlen3 0 cparasitic c=15f
xcwl4 wlen4 0 cparasitic c=15f
xcwl5 wlen5 0 cparasitic c=15f
xcwl6 wlen6 0 cparasitic c=15f
xcwl7 wlen7 0 cparasitic c=15f

.tran 5p 5n

* DELAY A CODE
.control
run
let half = v(vdd)[0] / 2
meas tran delay_ns_c0 trig v(atr) val=$&half fall=1 targ v(dly0) val=$&half rise=1
meas tran delay_ns_c1 trig v(atr) val=$&half fall=1 targ v(dly1) val=$&half rise=1
meas tran delay_ns_c2 trig v(atr) val=$&half fall=1 targ v(dly2) val=$&half rise=1
meas tran delay_ns_c3 trig v(atr) val=$&half fall=1 targ v(dly3) val=$&half rise=1
meas tran delay_ns_c4 trig v(atr) val=$&half fall=1 targ v(dly4) val=$&half rise=1
meas tran delay_ns_c5 trig v(atr) val=$&half fall=1 targ v(dly5) val=$&half rise=1
meas tran delay_ns_c6 trig v(atr) val=$&half fall=1 targ v(dly6) val=$&half rise=1
meas tran delay_ns_c7 trig v(atr) val=$&half fall=1 targ v(dly7) val=$&half rise=1
meas tran wlen_ns_c0 trig v(atr) val=$&half fall=1 targ v(wlen0) val=$&half rise=1
meas tran wlen_peak_c0 max v(wlen0) from=1.5n to=4n
meas tran wlen_peak_c1 max v(wlen1) from=1.5n to=4n
let delay_ns_c0 = delay_ns_c0 * 1e9
let delay_ns_c1 = delay_ns_c1 * 1e9
let delay_ns_c2 = delay_ns_c2 * 1e9
let delay_ns_c3 = delay_ns_c3 * 1e9
let delay_ns_c4 = delay_ns_c4 * 1e9
let delay_ns_c5 = delay_ns_c5 * 1e9
let delay_ns_c6 = delay_ns_c6 * 1e9
let delay_ns_c7 = delay_ns_c7 * 1e9
let wlen_ns_c0 = wlen_ns_c0 * 1e9
let step_ns = (delay_ns_c7 - delay_ns_c0) / 7
print delay_ns_c0 delay_ns_c1 delay_ns_c2 delay_ns_c3 delay_ns_c4 delay_ns_c5 delay_ns_c6 delay_ns_c7
print step_ns wlen_ns_c0 wlen_peak_c0 wlen_peak_c1
.endc

.end
