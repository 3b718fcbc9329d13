.subckt sa_bias CE VB VDD VSS

* ENABLE
* cen is slow to rise, so a CE low of a few tenths of a nanosecond leaves VB alone. A longer one
* shuts the bias off, and the start pulse then always follows.
xi1p cen CE VDD VDD sg13_lv_pmos w=0.15u l=1u
xi1n cen CE VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* BIAS DIODE
xf1 VB cen VDD VDD sg13_lv_pmos w=0.55u l=1u        ; 15 uA at tt, 10 to 19 uA over the corners
xd1 VB VB VSS VSS sg13_lv_nmos w=0.15u l=0.26u       ; one tenth of a sense tail
xd2 VB cen VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* START PULSE
* High for about 0.8 ns after CE rises (0.9 ns at ss_cold). The chain is slow only on the edges
* that end the pulse and fast on those that reset it, so any CE low that lifts cen resets it in
* five fast edges and the next CE rise gets the whole pulse. The two short inverters sharpen the
* end of the pulse, which has to stop both halves of the boost together.
xp1p cd1 cen VDD VDD sg13_lv_pmos w=0.15u l=0.7u
xp1n cd1 cen VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xp2p cd2 cd1 VDD VDD sg13_lv_pmos w=0.3u l=0.15u
xp2n1 cd2 cd1 cm2a VSS sg13_lv_nmos w=0.15u l=0.13u   ; a stack of short NMOS in place of one long one, which leaked 6 nA at ff_hot
xp2n2 cm2a cd1 cm2b VSS sg13_lv_nmos w=0.15u l=0.13u
xp2n3 cm2b cd1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xp3p cd3 cd2 VDD VDD sg13_lv_pmos w=0.15u l=0.7u
xp3n cd3 cd2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xp4p cd4 cd3 VDD VDD sg13_lv_pmos w=0.3u l=0.15u
xp4n1 cd4 cd3 cm4 VSS sg13_lv_nmos w=0.3u l=0.13u
xp4n2 cm4 cd3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xp5p ced cd4 VDD VDD sg13_lv_pmos w=0.6u l=0.2u
xp5n ced cd4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xp6p pm ced VDD VDD sg13_lv_pmos w=1u l=0.2u
xp7p start cen pm VDD sg13_lv_pmos w=1u l=0.2u
xp6n start cen VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xp7n start ced VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xp8p startn start VDD VDD sg13_lv_pmos w=2u l=0.13u
xp8n1 startn start sm VSS sg13_lv_nmos w=1.5u l=0.13u
xp8n2 sm start VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xp9p startd startn VDD VDD sg13_lv_pmos w=0.6u l=0.2u
xp9n startd startn VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* START BOOST
* About fifteen copies of the feed and of the diode run during the pulse at the diode's
* current density, so VB reaches its final value quickly and stays near it when they stop.
* Half of the copied diode stops a stage before the copied feed and half a stage after, so the
* two kicks at the end of the pulse cancel. One half alone left VB 0.1 to 0.25 V off.
xb1 VB startn VDD VDD sg13_lv_pmos w=3.6u l=0.5u
xb2 VB VB bs1 VSS sg13_lv_nmos w=1.1u l=0.26u
xb3 bs1 start VSS VSS sg13_lv_nmos w=2u l=0.13u
xb4 VB VB bs2 VSS sg13_lv_nmos w=1.1u l=0.26u
xb5 bs2 startd VSS VSS sg13_lv_nmos w=2u l=0.13u

.ends sa_bias
