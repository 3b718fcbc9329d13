cell read current and bit-line load current against the bit-line level, one column a sample

.include cells/bitcell.sp
.include cells/dbl_load.sp

* SUPPLIES
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* SHARED BIT LINE, WORD LINE AND PRE_N
vbl bl 0 {vdd}
vwl wl 0 {vdd}
vpre pre 0 {vdd}

* ONE COLUMN A SAMPLE
* The bench writes these lines once for each sample, with % replaced by its number: once for
* the nominal tables, many times under mismatch, where each instance draws its own devices.
* The half cell holds 0 with its input at VDDA. The loads are on (OFQ low) with the other line
* at VDD, and PRE_N is swept too, because the precharge and equalizing devices still conduct
* while PRE_N rises in the first part of a read.
vcell% bl cell% 0
xread% cell% wl vdda out% vdda 0 bitcell_half
vload% bl load% 0
xload% load% vdd pre 0 vdd dbl_load

* SWEEPS
* The bit line steps down from VDD by 600 mV in 20 mV steps, at each word-line level (PRE_N
* high) and then at each PRE_N level (word line low), from 0 to VDD in 30 steps.
.control
op
let top = v(vdd)
let bottom = top - 0.6
let step = top / 30
set top = "$&top"
set bottom = "$&bottom"
set step = "$&step"
dc vbl $bottom $top 0.02 vwl 0 $top $step
let level = v(vdd) - v(bl)
let wordline = v(wl)
foreach sample 1 2 3
  let i_cell = i(vcell$sample)
  wrdata cell_currents_{$sample}.txt level wordline i_cell
end
alter vwl dc = 0
dc vbl $bottom $top 0.02 vpre 0 $top $step
let level = v(vdd) - v(bl)
let precharge = v(pre)
foreach sample 1 2 3
  let i_load = -i(vload$sample)
  wrdata load_currents_{$sample}.txt level precharge i_load
end
.endc

.end
