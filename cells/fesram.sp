.subckt fesram A0 A1 A2 A3 CE WE RET T0 T1 T2
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VDDA VSS

* RETENTION
xret RET VDDP WEAK_N MAIN_N CLAMP QCLAMP VDD VSS ret_stage
xhead WEAK_N MAIN_N VDD VDDP periph_header
xarray WEAK_N VDDA VDDAR array_switch
xclamp CLAMP QCLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VSS clamps

* CONTROL
xatd A0 A1 A2 A3 CE WE AT0 AT1 AT2 AT3 AF0 AF1 AF2 AF3 ATR VDDP VSS atd
xdec AT0 AT1 AT2 AT3 AF0 AF1 AF2 AF3 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS rowdec
xdly ATR DLY T0 T1 T2 CE VDDP VSS trim_delay
xtim ATR DLY CE WE PRE_N WLEN OFQ SEQ SAE WEN VDDP VSS timing
xbias CE VB VDDP VSS sa_bias

* COLUMNS
xcol0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N OFQ SEQ SAE VB WEN D0 Q0 VDDP VDDAR VSS colslice
xcol1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N OFQ SEQ SAE VB WEN D1 Q1 VDDP VDDAR VSS colslice
xcol2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N OFQ SEQ SAE VB WEN D2 Q2 VDDP VDDAR VSS colslice
xcol3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N OFQ SEQ SAE VB WEN D3 Q3 VDDP VDDAR VSS colslice
xcol4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N OFQ SEQ SAE VB WEN D4 Q4 VDDP VDDAR VSS colslice
xcol5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N OFQ SEQ SAE VB WEN D5 Q5 VDDP VDDAR VSS colslice
xcol6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N OFQ SEQ SAE VB WEN D6 Q6 VDDP VDDAR VSS colslice
xcol7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N OFQ SEQ SAE VB WEN D7 Q7 VDDP VDDAR VSS colslice
xcol8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N OFQ SEQ SAE VB WEN D8 Q8 VDDP VDDAR VSS colslice
xcol9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N OFQ SEQ SAE VB WEN D9 Q9 VDDP VDDAR VSS colslice
xcol10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N OFQ SEQ SAE VB WEN D10 Q10 VDDP VDDAR VSS colslice
xcol11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N OFQ SEQ SAE VB WEN D11 Q11 VDDP VDDAR VSS colslice
xcol12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N OFQ SEQ SAE VB WEN D12 Q12 VDDP VDDAR VSS colslice
xcol13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N OFQ SEQ SAE VB WEN D13 Q13 VDDP VDDAR VSS colslice
xcol14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N OFQ SEQ SAE VB WEN D14 Q14 VDDP VDDAR VSS colslice
xcol15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N OFQ SEQ SAE VB WEN D15 Q15 VDDP VDDAR VSS colslice

* WIRE
* Each slice carries its own share of the lines that cross the array. These loads are the
* runs from the decoder and the control blocks to the first column, about 10 um each.
xcwl0 WL0 VSS cparasitic c=2f
xcwl1 WL1 VSS cparasitic c=2f
xcwl2 WL2 VSS cparasitic c=2f
xcwl3 WL3 VSS cparasitic c=2f
xcwl4 WL4 VSS cparasitic c=2f
xcwl5 WL5 VSS cparasitic c=2f
xcwl6 WL6 VSS cparasitic c=2f
xcwl7 WL7 VSS cparasitic c=2f
xcwl8 WL8 VSS cparasitic c=2f
xcwl9 WL9 VSS cparasitic c=2f
xcwl10 WL10 VSS cparasitic c=2f
xcwl11 WL11 VSS cparasitic c=2f
xcwl12 WL12 VSS cparasitic c=2f
xcwl13 WL13 VSS cparasitic c=2f
xcwl14 WL14 VSS cparasitic c=2f
xcwl15 WL15 VSS cparasitic c=2f
xcatr ATR VSS cparasitic c=8f        ; about 60 um of Metal2 from the ATD to the timing block and trim delay
xcpre_n PRE_N VSS cparasitic c=2f
xcofq OFQ VSS cparasitic c=2f
xcseq SEQ VSS cparasitic c=2f
xcsae SAE VSS cparasitic c=2f
xcwen WEN VSS cparasitic c=2f
xcvb VB VSS cparasitic c=2f
xcclamp CLAMP VSS cparasitic c=5f
xcqclamp QCLAMP VSS cparasitic c=5f
xcweak WEAK_N VSS cparasitic c=2f
xcmain MAIN_N VSS cparasitic c=2f

.ends fesram
