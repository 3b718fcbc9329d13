.subckt write_driver BL BLB D WEN VDD VSS

* DATA COMPLEMENT
xmp1 dn D VDD VDD sg13_lv_pmos w=0.3u l=0.15u   ; PMOS here are 0.15 um long: half the leakage at ff_hot for 13% less drive
xmn1 dn D VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* PULL-DOWNS
xmn2 BL WEN low_bl VSS sg13_lv_nmos w=1u l=0.13u     ; enable next to the line keeps its junction small
xmn3 low_bl dn VSS VSS sg13_lv_nmos w=1u l=0.13u     ; both in series overpower the cell pull-up at sf_cold
xmn4 BLB WEN low_blb VSS sg13_lv_nmos w=1u l=0.13u
xmn5 low_blb D VSS VSS sg13_lv_nmos w=1u l=0.13u

.ends write_driver
