.subckt dbl_load BL BLB PRE_N OFQ VDD

* PRECHARGE AND EQUALIZE
xq1 BL PRE_N VDD VDD sg13_lv_pmos w=1.2u l=0.13u    ; restores a full write swing on 30 fF inside the ATR pulse
xq2 BLB PRE_N VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xq3 BL PRE_N BLB VDD sg13_lv_pmos w=0.6u l=0.13u

* DYNAMIC LOADS
xq4 BL OFQ VDD VDD sg13_lv_pmos w=0.15u l=3u        ; under 1 uA at 100 mV of split, ff_hot
xq5 BLB OFQ VDD VDD sg13_lv_pmos w=0.15u l=3u

.ends dbl_load
