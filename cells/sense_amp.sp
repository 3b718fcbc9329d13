.subckt sense_amp BL BLB SEQ SAE VB Q VDD VSS

* EQUALIZATION
xe1p seqn SEQ VDD VDD sg13_lv_pmos w=1.2u l=0.2u    ; releases equalization as SAE turns the tail on
xe1n seqn SEQ VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xe2 da seqn VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xe3 oa seqn VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xe4 db seqn VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xe5 ob seqn VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* STAGE A (OA HIGH WHEN BL ABOVE BLB)
xa1 da BL ta VSS sg13_lv_nmos w=1.2u l=0.38u        ; Pelgrom area, about 6 mV of the offset
xa2 oa BLB ta VSS sg13_lv_nmos w=1.2u l=0.38u
xa3 da da VDD VDD sg13_lv_pmos w=1.5u l=0.13u       ; small, so the mirror keeps up with the outputs
xa4 oa da VDD VDD sg13_lv_pmos w=1.5u l=0.13u

* STAGE B (OB HIGH WHEN BLB ABOVE BL)
xb1 db BLB ta VSS sg13_lv_nmos w=1.2u l=0.38u
xb2 ob BL ta VSS sg13_lv_nmos w=1.2u l=0.38u
xb3 db db VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xb4 ob db VDD VDD sg13_lv_pmos w=1.5u l=0.13u

* SHARED TAIL
* Both stages draw from one tail. With a tail each, tail mismatch made one stage's outputs fall
* faster than the other's while the latch decided, which alone gave 10 mV of offset sigma.
xt1 ta SAE tm VSS sg13_lv_nmos w=1u l=0.13u         ; wide enough for the tail current, narrow for the standby stack
xt2 tm VB VSS VSS sg13_lv_nmos w=1.5u l=0.26u       ; ten times the bias diode

* LINE FEEDBACK
* The bit lines float while the amplifier decides, and at ss_cold the split lost 45% before
* the decision. The tail turning on took 40% of that. The rest came from each input device
* whose drain is an output, which couples that output's fall onto its gate, the higher line.
* These caps put the same fall onto the lower line.
xf1 oa BL cap_cmim w=1.4u l=1.14u
xf2 ob BLB cap_cmim w=1.4u l=1.14u

* REGENERATION DELAY
xd1p enn SAE VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xd1n enn SAE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xd2p en enn VDD VDD sg13_lv_pmos w=2u l=0.2u
xd2n en enn VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* REGENERATION
* The latch on the outputs starts one and two gate delays after SAE, once the amplifier has
* begun to split them. The NMOS foot is a stack whose lower device follows seqn, which is high
* well before en rises. In standby the stack leaks 40% of what xk3 alone would.
xk1 oa ob kn VSS sg13_lv_nmos w=1.5u l=0.5u         ; long: at l=0.26u this pair alone gave 9 mV sigma
xk2 ob oa kn VSS sg13_lv_nmos w=1.5u l=0.5u
xk3 kn en kfoot VSS sg13_lv_nmos w=2u l=0.13u
xk7 kfoot seqn VSS VSS sg13_lv_nmos w=4u l=0.13u
xk4 oa ob kp VDD sg13_lv_pmos w=1.5u l=0.26u
xk5 ob oa kp VDD sg13_lv_pmos w=1.5u l=0.26u
xk6 kp enn VDD VDD sg13_lv_pmos w=2u l=0.15u

* OUTPUT SENSING
* PMOS that sit off in standby with the whole supply across them are 0.2 um long, for a
* quarter of the leakage at ff_hot.
* Equal inverters give both amplifier outputs the same load whatever the latch holds, so the
* last bit does not bias the next decision. A latch driven from the outputs directly kept its
* old bit for splits up to 16 mV.
xi1p sdec ob VDD VDD sg13_lv_pmos w=2.4u l=0.2u
xi1n sdec ob VSS VSS sg13_lv_nmos w=0.2u l=0.13u     ; narrow, so the inverter trips early as ob falls
xi2p rdec oa VDD VDD sg13_lv_pmos w=2.4u l=0.2u
xi2n rdec oa VSS VSS sg13_lv_nmos w=0.2u l=0.13u

* SET-RESET LATCH
xl1p lm1 rdec VDD VDD sg13_lv_pmos w=0.5u l=0.15u
xl2p bit bitn lm1 VDD sg13_lv_pmos w=0.5u l=0.2u
xl1n bit rdec VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xl2n bit bitn VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xl3p lm2 sdec VDD VDD sg13_lv_pmos w=0.5u l=0.15u
xl4p bitn bit lm2 VDD sg13_lv_pmos w=0.5u l=0.2u
xl3n bitn sdec VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xl4n bitn bit VSS VSS sg13_lv_nmos w=0.2u l=0.13u

* OUTPUT DRIVER
* A NOR of the latch and the reset request lets a 0 reach Q one stage before the latch turns.
xo1p qm rdec VDD VDD sg13_lv_pmos w=3.2u l=0.15u
xo2p Q bitn qm VDD sg13_lv_pmos w=3.2u l=0.2u
xo1n Q bitn VSS VSS sg13_lv_nmos w=0.3u l=0.13u      ; only holds a 0 that xo2n has already made
xo2n Q rdec VSS VSS sg13_lv_nmos w=1u l=0.13u

.ends sense_amp
