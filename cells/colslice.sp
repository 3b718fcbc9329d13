.include bitcell.sp
.include dbl_load.sp
.include write_driver.sp
.include sense_amp.sp

.subckt colslice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N OFQ SEQ SAE VB WEN D Q VDD VDDA VSS

* CELLS
xcell0 BL BLB WL0 VDDA VSS bitcell
xcell1 BL BLB WL1 VDDA VSS bitcell
xcell2 BL BLB WL2 VDDA VSS bitcell
xcell3 BL BLB WL3 VDDA VSS bitcell
xcell4 BL BLB WL4 VDDA VSS bitcell
xcell5 BL BLB WL5 VDDA VSS bitcell
xcell6 BL BLB WL6 VDDA VSS bitcell
xcell7 BL BLB WL7 VDDA VSS bitcell
xcell8 BL BLB WL8 VDDA VSS bitcell
xcell9 BL BLB WL9 VDDA VSS bitcell
xcell10 BL BLB WL10 VDDA VSS bitcell
xcell11 BL BLB WL11 VDDA VSS bitcell
xcell12 BL BLB WL12 VDDA VSS bitcell
xcell13 BL BLB WL13 VDDA VSS bitcell
xcell14 BL BLB WL14 VDDA VSS bitcell
xcell15 BL BLB WL15 VDDA VSS bitcell

* BIT-LINE LOAD, WRITE AND SENSE
xload BL BLB PRE_N OFQ VDD dbl_load
xwrite BL BLB D WEN VDD VSS write_driver
xsense BL BLB SEQ SAE VB Q VDD VSS sense_amp

* MATCHING DUMMIES
* The drawn slice flanks the sense amplifier's input pairs and regeneration pairs with copies of
* their devices. Every terminal of a copy is tied to its rail.
xdummy1 VSS VSS VSS VSS sg13_lv_nmos w=1.2u l=0.38u
xdummy2 VSS VSS VSS VSS sg13_lv_nmos w=1.2u l=0.38u
xdummy3 VSS VSS VSS VSS sg13_lv_nmos w=1.2u l=0.38u
xdummy4 VSS VSS VSS VSS sg13_lv_nmos w=1.2u l=0.38u
xdummy5 VSS VSS VSS VSS sg13_lv_nmos w=1.5u l=0.5u
xdummy6 VSS VSS VSS VSS sg13_lv_nmos w=1.5u l=0.5u
xdummy7 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=0.26u
xdummy8 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=0.26u

.ends colslice
