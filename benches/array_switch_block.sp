array switch alone: the array rail in retention, with the 256 cells as its load

.include cells/array_switch.sp
.include cells/bitcell.sp

.param vdda=1.2

* SUPPLY
* RET high: the header's gate at VDDA, the periphery collapsed, so the bit lines and word lines
* rest at 0 V.
vdda vdda 0 {vdda}
varr arr_n 0 {vdda}

* DEVICE UNDER TEST
xdut arr_n vdda vddar array_switch

* ARRAY
* Each cell starts from its low node alone, since an .ic on a high node pins the rail.
.subckt held_cell VDDAR
xcell 0 0 0 VDDAR 0 bitcell
.ic v(xcell.q)=0
.ends held_cell

.subckt held_row VDDAR
x0 VDDAR held_cell
x1 VDDAR held_cell
x2 VDDAR held_cell
x3 VDDAR held_cell
x4 VDDAR held_cell
x5 VDDAR held_cell
x6 VDDAR held_cell
x7 VDDAR held_cell
x8 VDDAR held_cell
x9 VDDAR held_cell
x10 VDDAR held_cell
x11 VDDAR held_cell
x12 VDDAR held_cell
x13 VDDAR held_cell
x14 VDDAR held_cell
x15 VDDAR held_cell
.ends held_row

xrow0 vddar held_row
xrow1 vddar held_row
xrow2 vddar held_row
xrow3 vddar held_row
xrow4 vddar held_row
xrow5 vddar held_row
xrow6 vddar held_row
xrow7 vddar held_row
xrow8 vddar held_row
xrow9 vddar held_row
xrow10 vddar held_row
xrow11 vddar held_row
xrow12 vddar held_row
xrow13 vddar held_row
xrow14 vddar held_row
xrow15 vddar held_row

* FIGURES
* The operating point settles the rail; the transient only releases it.
.tran 1p 20p
.meas tran vddar_v find v(vddar) at=20p
.meas tran i_vdda find i(vdda) at=20p
.meas tran i_switch_na param='-1e9*i_vdda'
.end
