.subckt clamps CLAMP QCLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VSS

* WORD LINES
* Each holds its line against the leakage of a collapsed driver and any glitch of the
* decoder while VDDP comes back, and adds under 1 fF to the line.
xwl0 WL0 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xwl1 WL1 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xwl2 WL2 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xwl3 WL3 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xwl4 WL4 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xwl5 WL5 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xwl6 WL6 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xwl7 WL7 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xwl8 WL8 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xwl9 WL9 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xwl10 WL10 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xwl11 WL11 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xwl12 WL12 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xwl13 WL13 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xwl14 WL14 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xwl15 WL15 CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* OUTPUTS
xq0 Q0 QCLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq1 Q1 QCLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq2 Q2 QCLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq3 Q3 QCLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq4 Q4 QCLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq5 Q5 QCLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq6 Q6 QCLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq7 Q7 QCLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq8 Q8 QCLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq9 Q9 QCLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq10 Q10 QCLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq11 Q11 QCLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq12 Q12 QCLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq13 Q13 QCLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq14 Q14 QCLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq15 Q15 QCLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends clamps
