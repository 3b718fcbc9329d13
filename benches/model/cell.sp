cell read current and bit-line load current against the bit-line level

.include cells/bitcell.sp
.include cells/dbl_load.sp

* SUPPLIES
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* READ PATH
* The half cell that holds 0, its input held at VDDA. The bit line and the word line are
* swept, and the load hangs on the bit line through vmeas.
vbl bl 0 {vdd}
vwl wl 0 {vdd}
xread bl wl vdda out vdda 0 bitcell_half

* LOAD
* The loads on (OFQ low) and the other line at VDD. PRE_N is swept too, because the
* precharge and equalizing devices still conduct while PRE_N rises in the first part of a read.
vpre pre 0 {vdd}
vmeas bl lbl 0
xload lbl vdd pre 0 vdd dbl_load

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
let i_cell = -i(vbl) - i(vmeas)
wrdata cell_currents.txt level wordline i_cell
alter vwl dc = 0
dc vbl $bottom $top 0.02 vpre 0 $top $step
let level = v(vdd) - v(bl)
let precharge = v(pre)
let i_load = -i(vmeas)
wrdata load_currents.txt level precharge i_load
.endc

.end
