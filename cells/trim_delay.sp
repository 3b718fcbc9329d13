.subckt trim_delay IN OUT T0 T1 T2 CE VDD VSS

* ENABLE
xcenp cen CE VDD VDD sg13_lv_pmos w=0.3u l=0.15u   ; PMOS here are 0.15 um long: half the leakage at ff_hot for 13% less drive
xcenn cen CE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xen1 enm IN VDD VDD sg13_lv_pmos w=3.2u l=0.15u       ; en rises as ATR falls and starts the ramp: every ps here is access
xen2 en cen enm VDD sg13_lv_pmos w=3.2u l=0.15u       ; 3.2 um wins back the rise time that xen3's drain adds
xen3 en IN VSS VSS sg13_lv_nmos w=2.4u l=0.13u       ; en falls in full inside the narrowest ATR, A3's alone at ss_cold (0.6 ns, 0.84 V peak)
xen4 en cen VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* RAMP NODE
* Four copies of the cell's read path discharge the ramp, so the mismatch of any one moves the
* release of every column by a quarter as much. The capacitance is four times that of one path.
xpre ramp en VDD VDD sg13_lv_pmos w=6u l=0.13u        ; recharges code 7 from 0 V inside ATR at ss_cold
xrpg1 ramp en rmid1 VSS sg13_lv_nmos w=0.2u l=0.13u   ; cell access device, as drawn in the array
xrpd1 rmid1 VDD VSS VSS sg13_lv_nmos w=0.35u l=0.13u  ; cell pull-down with its gate at the stored one
xrpg2 ramp en rmid2 VSS sg13_lv_nmos w=0.2u l=0.13u
xrpd2 rmid2 VDD VSS VSS sg13_lv_nmos w=0.35u l=0.13u
xrpg3 ramp en rmid3 VSS sg13_lv_nmos w=0.2u l=0.13u
xrpd3 rmid3 VDD VSS VSS sg13_lv_nmos w=0.35u l=0.13u
xrpg4 ramp en rmid4 VSS sg13_lv_nmos w=0.2u l=0.13u
xrpd4 rmid4 VDD VSS VSS sg13_lv_nmos w=0.35u l=0.13u

* TRIM LOADS
* The ramp falls at the cell current into the switched capacitance, so equal capacitor
* units give equal steps of bit-line split at every corner.
xt0p t0n T0 VDD VDD sg13_lv_pmos w=0.3u l=0.15u
xt0n t0n T0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xt1p t1n T1 VDD VDD sg13_lv_pmos w=0.3u l=0.15u
xt1n t1n T1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xt2p t2n T2 VDD VDD sg13_lv_pmos w=0.3u l=0.15u
xt2n t2n T2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xs0n ramp T0 c0 VSS sg13_lv_nmos w=1.6u l=0.13u       ; switch RC well under one step
xs0p ramp t0n c0 VDD sg13_lv_pmos w=1.6u l=0.15u
xs1n ramp T1 c1 VSS sg13_lv_nmos w=3.2u l=0.13u
xs1p ramp t1n c1 VDD sg13_lv_pmos w=3.2u l=0.15u
xs2n ramp T2 c2 VSS sg13_lv_nmos w=6.4u l=0.13u
xs2p ramp t2n c2 VDD sg13_lv_pmos w=6.4u l=0.15u
* A unit switched out rests at VDD, the level of the reset ramp, so it joins without charge sharing.
xh0 c0 T0 VDD VDD sg13_lv_pmos w=0.15u l=0.15u
xh1 c1 T1 VDD VDD sg13_lv_pmos w=0.15u l=0.15u
xh2 c2 T2 VDD VDD sg13_lv_pmos w=0.15u l=0.15u
* Code 0 has no capacitor of its own. The ramp's junctions and switches alone hold its release
* until the word line is past half the supply at fs_hot, now that it rises early, and it still
* peaks near VDD before WLEN falls.
xu0 c0 VSS cap_cmim w=1.8u l=1.8u                 ; a step of about 0.06 ns at ss_cold, so code 7 still reads inside 4.5 ns
xu1 c1 VSS cap_cmim w=1.8u l=1.8u
xu2 c1 VSS cap_cmim w=1.8u l=1.8u
xu3 c2 VSS cap_cmim w=1.8u l=1.8u
xu4 c2 VSS cap_cmim w=1.8u l=1.8u
xu5 c2 VSS cap_cmim w=1.8u l=1.8u
xu6 c2 VSS cap_cmim w=1.8u l=1.8u

* OUTPUT
* IN rising pulls r1 low through xo1r against the ramp's PMOS, so OUT falls inside ATR even
* when it fired just before ATR rose (a write's read-back) and the ramp is still recharging.
xo1p r1 ramp VDD VDD sg13_lv_pmos w=0.4u l=0.15u      ; 0.4 um wins back the release time that xo1r's drain adds
xo1n r1 ramp VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xo1r r1 IN VSS VSS sg13_lv_nmos w=0.6u l=0.13u        ; the clearing device, ratioed to pull r1 to a low against xo1p
xo2p r2 r1 VDD VDD sg13_lv_pmos w=0.3u l=0.15u
xo2n r2 r1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xo3p OUT r2 VDD VDD sg13_lv_pmos w=0.6u l=0.15u
xo3n OUT r2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends trim_delay
