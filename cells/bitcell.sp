* HALF CELL
* One inverter and its access device. The snm bench opens the loop between two
* halves, so every device keeps its own mismatch draw there as here.
.subckt bitcell_half BL WL IN OUT VDDA VSS
xpu OUT IN VDDA VDDA sg13_lv_pmos w=0.4u l=0.3u   ; long for leakage, wide to hold read margin at fs_hot
xpd OUT IN VSS VSS sg13_lv_nmos w=0.35u l=0.13u  ; minimum length, because a longer NMOS leaks more here
xpg BL WL OUT VSS sg13_lv_nmos w=0.2u l=0.13u     ; 0.2 um leaks less than 0.15 um and is no stronger
.ends bitcell_half

* CELL
.subckt bitcell BL BLB WL VDDA VSS
xleft BL WL qb q VDDA VSS bitcell_half
xright BLB WL q qb VDDA VSS bitcell_half
.ends bitcell
