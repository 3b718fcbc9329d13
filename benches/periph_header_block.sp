periph header alone: leakage with VDDP collapsed, and the drop at a read's average current

.include cells/periph_header.sp

.param vdd=1.2
.param iread=1.5m        ; back-to-back reads at ss_cold: about 6.9 pJ in 4.4 ns at 1.08 V

* SUPPLY
vdd vdd 0 {vdd}

* RETENTION: BOTH HEADERS OFF, VDDP COLLAPSED
xoff vdd vdd vdd vddp_off periph_header
vcollapse vddp_off 0 0

* ACTIVE: BOTH HEADERS ON, THE PERIPHERY AS A CURRENT
vweak weak_n 0 0
vmain main_n 0 0
xon weak_n main_n vdd vddp_on periph_header
iload vddp_on 0 {iread}

* FIGURES
* The operating point settles both; the transient only releases it.
.tran 1p 10p
.meas tran i_off find i(vcollapse) at=10p
.meas tran i_leak_ua param='1e6*i_off'
.meas tran v_on find v(vddp_on) at=10p
.meas tran drop_mv param='1000*(vdd - v_on)'
.end
