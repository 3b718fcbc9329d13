.subckt rowdec AT0 AT1 AT2 AT3 AF0 AF1 AF2 AF3 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* ENABLE BUFFERS
xen1p off WLEN VDD VDD sg13_lv_pmos w=8u l=0.15u      ; sixteen NOR2 inputs and about 40 um of wire (PMOS at 0.15 um leak half as much at ff_hot)
xen1n off WLEN VSS VSS sg13_lv_nmos w=6u l=0.13u

* LATCH CLOCKS
* open and openb follow WLEN falling in one and two fast stages, and WLEN rising a few tenths
* of a nanosecond later, through the narrow NMOS. An address edge that lands as WLEN rises
* then still reaches the decoder, and the latch never closes on a half-flipped bit.
xop1 open WLEN VDD VDD sg13_lv_pmos w=3u l=0.15u
xon1 open WLEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u    ; sets how long the latches stay open after WLEN rises
xop2 openb open VDD VDD sg13_lv_pmos w=1u l=0.15u
xon2 openb open VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* ADDRESS LATCHES
* Open while WLEN is low and closed while a word line may be on, so an address edge
* late in a write or a read cannot reach the decoder before ATR turns the word line off.
xl0t1 t0 AF0 lp0t VDD sg13_lv_pmos w=1u l=0.15u     ; 12 to 17 fF of drawn wiring on t and f
xl0t2 lp0t openb VDD VDD sg13_lv_pmos w=1u l=0.15u
xl0t3 t0 AF0 ln0t VSS sg13_lv_nmos w=0.8u l=0.13u
xl0t4 ln0t open VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xl0f1 f0 AT0 lp0f VDD sg13_lv_pmos w=1u l=0.15u
xl0f2 lp0f openb VDD VDD sg13_lv_pmos w=1u l=0.15u
xl0f3 f0 AT0 ln0f VSS sg13_lv_nmos w=0.8u l=0.13u
xl0f4 ln0f open VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xk0t1 t0 f0 kp0t VDD sg13_lv_pmos w=0.3u l=0.2u
xk0t2 kp0t open VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xk0t3 t0 f0 kn0t VSS sg13_lv_nmos w=0.15u l=0.13u
xk0t4 kn0t openb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xk0f1 f0 t0 kp0f VDD sg13_lv_pmos w=0.3u l=0.2u
xk0f2 kp0f open VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xk0f3 f0 t0 kn0f VSS sg13_lv_nmos w=0.15u l=0.13u
xk0f4 kn0f openb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

xl1t1 t1 AF1 lp1t VDD sg13_lv_pmos w=1u l=0.15u
xl1t2 lp1t openb VDD VDD sg13_lv_pmos w=1u l=0.15u
xl1t3 t1 AF1 ln1t VSS sg13_lv_nmos w=0.8u l=0.13u
xl1t4 ln1t open VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xl1f1 f1 AT1 lp1f VDD sg13_lv_pmos w=1u l=0.15u
xl1f2 lp1f openb VDD VDD sg13_lv_pmos w=1u l=0.15u
xl1f3 f1 AT1 ln1f VSS sg13_lv_nmos w=0.8u l=0.13u
xl1f4 ln1f open VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xk1t1 t1 f1 kp1t VDD sg13_lv_pmos w=0.3u l=0.2u
xk1t2 kp1t open VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xk1t3 t1 f1 kn1t VSS sg13_lv_nmos w=0.15u l=0.13u
xk1t4 kn1t openb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xk1f1 f1 t1 kp1f VDD sg13_lv_pmos w=0.3u l=0.2u
xk1f2 kp1f open VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xk1f3 f1 t1 kn1f VSS sg13_lv_nmos w=0.15u l=0.13u
xk1f4 kn1f openb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

xl2t1 t2 AF2 lp2t VDD sg13_lv_pmos w=1u l=0.15u
xl2t2 lp2t openb VDD VDD sg13_lv_pmos w=1u l=0.15u
xl2t3 t2 AF2 ln2t VSS sg13_lv_nmos w=0.8u l=0.13u
xl2t4 ln2t open VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xl2f1 f2 AT2 lp2f VDD sg13_lv_pmos w=1u l=0.15u
xl2f2 lp2f openb VDD VDD sg13_lv_pmos w=1u l=0.15u
xl2f3 f2 AT2 ln2f VSS sg13_lv_nmos w=0.8u l=0.13u
xl2f4 ln2f open VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xk2t1 t2 f2 kp2t VDD sg13_lv_pmos w=0.3u l=0.2u
xk2t2 kp2t open VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xk2t3 t2 f2 kn2t VSS sg13_lv_nmos w=0.15u l=0.13u
xk2t4 kn2t openb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xk2f1 f2 t2 kp2f VDD sg13_lv_pmos w=0.3u l=0.2u
xk2f2 kp2f open VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xk2f3 f2 t2 kn2f VSS sg13_lv_nmos w=0.15u l=0.13u
xk2f4 kn2f openb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

xl3t1 t3 AF3 lp3t VDD sg13_lv_pmos w=1u l=0.15u
xl3t2 lp3t openb VDD VDD sg13_lv_pmos w=1u l=0.15u
xl3t3 t3 AF3 ln3t VSS sg13_lv_nmos w=0.8u l=0.13u
xl3t4 ln3t open VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xl3f1 f3 AT3 lp3f VDD sg13_lv_pmos w=1u l=0.15u
xl3f2 lp3f openb VDD VDD sg13_lv_pmos w=1u l=0.15u
xl3f3 f3 AT3 ln3f VSS sg13_lv_nmos w=0.8u l=0.13u
xl3f4 ln3f open VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xk3t1 t3 f3 kp3t VDD sg13_lv_pmos w=0.3u l=0.2u
xk3t2 kp3t open VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xk3t3 t3 f3 kn3t VSS sg13_lv_nmos w=0.15u l=0.13u
xk3t4 kn3t openb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xk3f1 f3 t3 kp3f VDD sg13_lv_pmos w=0.3u l=0.2u
xk3f2 kp3f open VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xk3f3 f3 t3 kn3f VSS sg13_lv_nmos w=0.15u l=0.13u
xk3f4 kn3f openb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* PREDECODE
xp001 p0n0 f1 VDD VDD sg13_lv_pmos w=0.8u l=0.2u
xp002 p0n0 f0 VDD VDD sg13_lv_pmos w=0.8u l=0.2u
xp003 p0n0 f1 pm00 VSS sg13_lv_nmos w=0.8u l=0.13u
xp004 pm00 f0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xp005 p0_0 p0n0 VDD VDD sg13_lv_pmos w=3u l=0.2u     ; 24 to 34 fF: the line runs the block's height
xp006 p0_0 p0n0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xp011 p0n1 f1 VDD VDD sg13_lv_pmos w=0.8u l=0.2u
xp012 p0n1 t0 VDD VDD sg13_lv_pmos w=0.8u l=0.2u
xp013 p0n1 f1 pm01 VSS sg13_lv_nmos w=0.8u l=0.13u
xp014 pm01 t0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xp015 p0_1 p0n1 VDD VDD sg13_lv_pmos w=3u l=0.2u
xp016 p0_1 p0n1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xp021 p0n2 t1 VDD VDD sg13_lv_pmos w=0.8u l=0.2u
xp022 p0n2 f0 VDD VDD sg13_lv_pmos w=0.8u l=0.2u
xp023 p0n2 t1 pm02 VSS sg13_lv_nmos w=0.8u l=0.13u
xp024 pm02 f0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xp025 p0_2 p0n2 VDD VDD sg13_lv_pmos w=3u l=0.2u
xp026 p0_2 p0n2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xp031 p0n3 t1 VDD VDD sg13_lv_pmos w=0.8u l=0.2u
xp032 p0n3 t0 VDD VDD sg13_lv_pmos w=0.8u l=0.2u
xp033 p0n3 t1 pm03 VSS sg13_lv_nmos w=0.8u l=0.13u
xp034 pm03 t0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xp035 p0_3 p0n3 VDD VDD sg13_lv_pmos w=3u l=0.2u
xp036 p0_3 p0n3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xp101 p1n0 f3 VDD VDD sg13_lv_pmos w=0.8u l=0.2u
xp102 p1n0 f2 VDD VDD sg13_lv_pmos w=0.8u l=0.2u
xp103 p1n0 f3 pm10 VSS sg13_lv_nmos w=0.8u l=0.13u
xp104 pm10 f2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xp105 p1_0 p1n0 VDD VDD sg13_lv_pmos w=3u l=0.2u
xp106 p1_0 p1n0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xp111 p1n1 f3 VDD VDD sg13_lv_pmos w=0.8u l=0.2u
xp112 p1n1 t2 VDD VDD sg13_lv_pmos w=0.8u l=0.2u
xp113 p1n1 f3 pm11 VSS sg13_lv_nmos w=0.8u l=0.13u
xp114 pm11 t2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xp115 p1_1 p1n1 VDD VDD sg13_lv_pmos w=3u l=0.2u
xp116 p1_1 p1n1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xp121 p1n2 t3 VDD VDD sg13_lv_pmos w=0.8u l=0.2u
xp122 p1n2 f2 VDD VDD sg13_lv_pmos w=0.8u l=0.2u
xp123 p1n2 t3 pm12 VSS sg13_lv_nmos w=0.8u l=0.13u
xp124 pm12 f2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xp125 p1_2 p1n2 VDD VDD sg13_lv_pmos w=3u l=0.2u
xp126 p1_2 p1n2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xp131 p1n3 t3 VDD VDD sg13_lv_pmos w=0.8u l=0.2u
xp132 p1n3 t2 VDD VDD sg13_lv_pmos w=0.8u l=0.2u
xp133 p1n3 t3 pm13 VSS sg13_lv_nmos w=0.8u l=0.13u
xp134 pm13 t2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xp135 p1_3 p1n3 VDD VDD sg13_lv_pmos w=3u l=0.2u
xp136 p1_3 p1n3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* ROW SELECT AND WORD-LINE DRIVERS
xr01 s0 p0_0 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr02 s0 p1_0 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr03 s0 p0_0 rm0 VSS sg13_lv_nmos w=0.6u l=0.13u
xr04 rm0 p1_0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xw01 wm0 s0 VDD VDD sg13_lv_pmos w=3u l=0.2u   ; two in series drive 16 access gates and the word-line wire
xw02 WL0 off wm0 VDD sg13_lv_pmos w=3u l=0.2u
xw03 WL0 s0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xw04 WL0 off VSS VSS sg13_lv_nmos w=1u l=0.13u
xr11 s1 p0_1 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr12 s1 p1_0 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr13 s1 p0_1 rm1 VSS sg13_lv_nmos w=0.6u l=0.13u
xr14 rm1 p1_0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xw11 wm1 s1 VDD VDD sg13_lv_pmos w=3u l=0.2u
xw12 WL1 off wm1 VDD sg13_lv_pmos w=3u l=0.2u
xw13 WL1 s1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xw14 WL1 off VSS VSS sg13_lv_nmos w=1u l=0.13u
xr21 s2 p0_2 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr22 s2 p1_0 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr23 s2 p0_2 rm2 VSS sg13_lv_nmos w=0.6u l=0.13u
xr24 rm2 p1_0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xw21 wm2 s2 VDD VDD sg13_lv_pmos w=3u l=0.2u
xw22 WL2 off wm2 VDD sg13_lv_pmos w=3u l=0.2u
xw23 WL2 s2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xw24 WL2 off VSS VSS sg13_lv_nmos w=1u l=0.13u
xr31 s3 p0_3 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr32 s3 p1_0 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr33 s3 p0_3 rm3 VSS sg13_lv_nmos w=0.6u l=0.13u
xr34 rm3 p1_0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xw31 wm3 s3 VDD VDD sg13_lv_pmos w=3u l=0.2u
xw32 WL3 off wm3 VDD sg13_lv_pmos w=3u l=0.2u
xw33 WL3 s3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xw34 WL3 off VSS VSS sg13_lv_nmos w=1u l=0.13u
xr41 s4 p0_0 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr42 s4 p1_1 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr43 s4 p0_0 rm4 VSS sg13_lv_nmos w=0.6u l=0.13u
xr44 rm4 p1_1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xw41 wm4 s4 VDD VDD sg13_lv_pmos w=3u l=0.2u
xw42 WL4 off wm4 VDD sg13_lv_pmos w=3u l=0.2u
xw43 WL4 s4 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xw44 WL4 off VSS VSS sg13_lv_nmos w=1u l=0.13u
xr51 s5 p0_1 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr52 s5 p1_1 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr53 s5 p0_1 rm5 VSS sg13_lv_nmos w=0.6u l=0.13u
xr54 rm5 p1_1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xw51 wm5 s5 VDD VDD sg13_lv_pmos w=3u l=0.2u
xw52 WL5 off wm5 VDD sg13_lv_pmos w=3u l=0.2u
xw53 WL5 s5 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xw54 WL5 off VSS VSS sg13_lv_nmos w=1u l=0.13u
xr61 s6 p0_2 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr62 s6 p1_1 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr63 s6 p0_2 rm6 VSS sg13_lv_nmos w=0.6u l=0.13u
xr64 rm6 p1_1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xw61 wm6 s6 VDD VDD sg13_lv_pmos w=3u l=0.2u
xw62 WL6 off wm6 VDD sg13_lv_pmos w=3u l=0.2u
xw63 WL6 s6 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xw64 WL6 off VSS VSS sg13_lv_nmos w=1u l=0.13u
xr71 s7 p0_3 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr72 s7 p1_1 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr73 s7 p0_3 rm7 VSS sg13_lv_nmos w=0.6u l=0.13u
xr74 rm7 p1_1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xw71 wm7 s7 VDD VDD sg13_lv_pmos w=3u l=0.2u
xw72 WL7 off wm7 VDD sg13_lv_pmos w=3u l=0.2u
xw73 WL7 s7 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xw74 WL7 off VSS VSS sg13_lv_nmos w=1u l=0.13u
xr81 s8 p0_0 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr82 s8 p1_2 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr83 s8 p0_0 rm8 VSS sg13_lv_nmos w=0.6u l=0.13u
xr84 rm8 p1_2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xw81 wm8 s8 VDD VDD sg13_lv_pmos w=3u l=0.2u
xw82 WL8 off wm8 VDD sg13_lv_pmos w=3u l=0.2u
xw83 WL8 s8 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xw84 WL8 off VSS VSS sg13_lv_nmos w=1u l=0.13u
xr91 s9 p0_1 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr92 s9 p1_2 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr93 s9 p0_1 rm9 VSS sg13_lv_nmos w=0.6u l=0.13u
xr94 rm9 p1_2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xw91 wm9 s9 VDD VDD sg13_lv_pmos w=3u l=0.2u
xw92 WL9 off wm9 VDD sg13_lv_pmos w=3u l=0.2u
xw93 WL9 s9 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xw94 WL9 off VSS VSS sg13_lv_nmos w=1u l=0.13u
xr101 s10 p0_2 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr102 s10 p1_2 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr103 s10 p0_2 rm10 VSS sg13_lv_nmos w=0.6u l=0.13u
xr104 rm10 p1_2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xw101 wm10 s10 VDD VDD sg13_lv_pmos w=3u l=0.2u
xw102 WL10 off wm10 VDD sg13_lv_pmos w=3u l=0.2u
xw103 WL10 s10 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xw104 WL10 off VSS VSS sg13_lv_nmos w=1u l=0.13u
xr111 s11 p0_3 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr112 s11 p1_2 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr113 s11 p0_3 rm11 VSS sg13_lv_nmos w=0.6u l=0.13u
xr114 rm11 p1_2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xw111 wm11 s11 VDD VDD sg13_lv_pmos w=3u l=0.2u
xw112 WL11 off wm11 VDD sg13_lv_pmos w=3u l=0.2u
xw113 WL11 s11 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xw114 WL11 off VSS VSS sg13_lv_nmos w=1u l=0.13u
xr121 s12 p0_0 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr122 s12 p1_3 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr123 s12 p0_0 rm12 VSS sg13_lv_nmos w=0.6u l=0.13u
xr124 rm12 p1_3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xw121 wm12 s12 VDD VDD sg13_lv_pmos w=3u l=0.2u
xw122 WL12 off wm12 VDD sg13_lv_pmos w=3u l=0.2u
xw123 WL12 s12 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xw124 WL12 off VSS VSS sg13_lv_nmos w=1u l=0.13u
xr131 s13 p0_1 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr132 s13 p1_3 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr133 s13 p0_1 rm13 VSS sg13_lv_nmos w=0.6u l=0.13u
xr134 rm13 p1_3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xw131 wm13 s13 VDD VDD sg13_lv_pmos w=3u l=0.2u
xw132 WL13 off wm13 VDD sg13_lv_pmos w=3u l=0.2u
xw133 WL13 s13 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xw134 WL13 off VSS VSS sg13_lv_nmos w=1u l=0.13u
xr141 s14 p0_2 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr142 s14 p1_3 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr143 s14 p0_2 rm14 VSS sg13_lv_nmos w=0.6u l=0.13u
xr144 rm14 p1_3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xw141 wm14 s14 VDD VDD sg13_lv_pmos w=3u l=0.2u
xw142 WL14 off wm14 VDD sg13_lv_pmos w=3u l=0.2u
xw143 WL14 s14 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xw144 WL14 off VSS VSS sg13_lv_nmos w=1u l=0.13u
xr151 s15 p0_3 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr152 s15 p1_3 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
xr153 s15 p0_3 rm15 VSS sg13_lv_nmos w=0.6u l=0.13u
xr154 rm15 p1_3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xw151 wm15 s15 VDD VDD sg13_lv_pmos w=3u l=0.2u
xw152 WL15 off wm15 VDD sg13_lv_pmos w=3u l=0.2u
xw153 WL15 s15 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xw154 WL15 off VSS VSS sg13_lv_nmos w=1u l=0.13u

.ends rowdec
