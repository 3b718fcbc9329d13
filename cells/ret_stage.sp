.subckt ret_stage RET VDDP WEAK_N MAIN_N CLAMP QCLAMP VDD VSS

* INPUT
xi1p retn RET VDD VDD sg13_lv_pmos w=0.6u l=0.5u
xi1n retn RET VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xi2p retd retn VDD VDD sg13_lv_pmos w=1.2u l=0.2u
xi2n retd retn VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* WEAK HEADER, ARRAY SWITCH AND OUTPUT CLAMPS
* These follow RET at once both ways. NMOS that are off in retention are narrow and of minimum
* length, since a longer one leaks more at ff_hot. Q is let go as soon as waking starts, since it is
* undefined until the first read anyway, and a clamp held against the output drivers while
* VDDP comes back would add their current to the wake peak.
xw1p WEAK_N retn VDD VDD sg13_lv_pmos w=1u l=0.2u
xw1n WEAK_N retn VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq1p QCLAMP retn VDD VDD sg13_lv_pmos w=1u l=0.2u
xq1n QCLAMP retn VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* MAIN HEADER DELAY
* Slow only as RET falls: a long PMOS, then a long NMOS, each node loaded by a MIM capacitor.
* Gate capacitors of the same value leaked 35 nA through their oxide at ff_hot.
xd1p d1 retd VDD VDD sg13_lv_pmos w=0.15u l=1u
xd1n d1 retd VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xc1 d1 VSS cap_cmim w=2.5u l=2.5u
xd2p d2 d1 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xd2n d2 d1 VSS VSS sg13_lv_nmos w=0.15u l=1u
xc2 d2 VSS cap_cmim w=2.5u l=2.5u

* MAIN HEADER GATE
* The OR of RET and the delay. The last pull-down is weak on purpose: MAIN_N then falls over a
* few nanoseconds and the main header turns on gradually.
xm1p mm1 retd VDD VDD sg13_lv_pmos w=0.6u l=0.2u
xm2p mainp d2 mm1 VDD sg13_lv_pmos w=0.6u l=0.2u
xm1n mainp retd VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm2n mainp d2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm3p MAIN_N mainp VDD VDD sg13_lv_pmos w=4u l=0.2u       ; turns the header off within a few ns of RET
xm3n MAIN_N mainp m3 VSS sg13_lv_nmos w=2u l=0.13u
xm4n m3 mainp VSS VSS sg13_lv_nmos w=2u l=0.13u      ; stacked, for a fifth of the leakage in retention

* VDDP DETECTOR
* An inverter on VDD whose input is VDDP. Skewed high, it trips at 55% of VDD at ss_cold and
* 75% at ff_hot, when the bit lines, which follow VDDP through the precharge, are close behind.
xv1p vlow VDDP VDD VDD sg13_lv_pmos w=2u l=0.2u
xv1n vlow VDDP vm VSS sg13_lv_nmos w=0.15u l=2u
xv2n vm VDDP VSS VSS sg13_lv_nmos w=0.15u l=2u

* CLAMP DELAY
* Covers the rest of VDDP's rise after the detector trips.
xd3p d3 vlow VDD VDD sg13_lv_pmos w=0.15u l=1u
xd3n d3 vlow VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xc3 d3 VSS cap_cmim w=3u l=3u
xd4p d4 d3 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xd4n d4 d3 VSS VSS sg13_lv_nmos w=0.15u l=1u
xc4 d4 VSS cap_cmim w=3u l=3u

* WORD-LINE CLAMP GATE
xk1p km1 retd VDD VDD sg13_lv_pmos w=0.6u l=0.2u
xk2p clampn d4 km1 VDD sg13_lv_pmos w=0.6u l=0.2u
xk1n clampn retd VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xk2n clampn d4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xk3p CLAMP clampn VDD VDD sg13_lv_pmos w=1u l=0.2u
xk3n CLAMP clampn VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends ret_stage
