.subckt atd A0 A1 A2 A3 CE WE AT0 AT1 AT2 AT3 AF0 AF1 AF2 AF3 ATR VDD VSS

* ADDRESS BIT 0
xaf0p AF0 A0 VDD VDD sg13_lv_pmos w=0.9u l=0.15u   ; PMOS here are 0.15 um long: half the leakage at ff_hot for 13% less drive
* AF and AT also drive a decoder latch and its wiring. Their NMOS stay at 0.3 um, which is what
* the drawn row holds.
xaf0n AF0 A0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xat0p AT0 AF0 VDD VDD sg13_lv_pmos w=0.9u l=0.15u
xat0n AT0 AF0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xd01p d0_1 AT0 VDD VDD sg13_lv_pmos w=0.15u l=0.18u   ; long PMOS and stacked NMOS set the pulse width; the stack leaks less than a long NMOS
xd01n1 d0_1 AT0 xd01nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd01n2 xd01nm AT0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xd02p d0_2 d0_1 VDD VDD sg13_lv_pmos w=0.15u l=0.18u
xd02n1 d0_2 d0_1 xd02nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd02n2 xd02nm d0_1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xd03p d0_3 d0_2 VDD VDD sg13_lv_pmos w=0.15u l=0.18u
xd03n1 d0_3 d0_2 xd03nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd03n2 xd03nm d0_2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xd04p d0_4 d0_3 VDD VDD sg13_lv_pmos w=0.15u l=0.18u
xd04n1 d0_4 d0_3 xd04nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd04n2 xd04nm d0_3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xd05p d0_5 d0_4 VDD VDD sg13_lv_pmos w=0.15u l=0.18u
xd05n1 d0_5 d0_4 xd05nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd05n2 xd05nm d0_4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xx01 x0u AT0 VDD VDD sg13_lv_pmos w=0.6u l=0.15u
xx02 x0u d0_4 VDD VDD sg13_lv_pmos w=0.6u l=0.15u
xx03 p0 AF0 x0u VDD sg13_lv_pmos w=0.6u l=0.15u
xx04 p0 d0_5 x0u VDD sg13_lv_pmos w=0.6u l=0.15u
xx05 p0 AT0 x0a VSS sg13_lv_nmos w=0.3u l=0.13u
xx06 x0a d0_4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xx07 p0 AF0 x0b VSS sg13_lv_nmos w=0.3u l=0.13u
xx08 x0b d0_5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* ADDRESS BIT 1
xaf1p AF1 A1 VDD VDD sg13_lv_pmos w=0.9u l=0.15u
xaf1n AF1 A1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xat1p AT1 AF1 VDD VDD sg13_lv_pmos w=0.9u l=0.15u
xat1n AT1 AF1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xd11p d1_1 AT1 VDD VDD sg13_lv_pmos w=0.15u l=0.18u
xd11n1 d1_1 AT1 xd11nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd11n2 xd11nm AT1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xd12p d1_2 d1_1 VDD VDD sg13_lv_pmos w=0.15u l=0.18u
xd12n1 d1_2 d1_1 xd12nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd12n2 xd12nm d1_1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xd13p d1_3 d1_2 VDD VDD sg13_lv_pmos w=0.15u l=0.18u
xd13n1 d1_3 d1_2 xd13nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd13n2 xd13nm d1_2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xd14p d1_4 d1_3 VDD VDD sg13_lv_pmos w=0.15u l=0.18u
xd14n1 d1_4 d1_3 xd14nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd14n2 xd14nm d1_3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xd15p d1_5 d1_4 VDD VDD sg13_lv_pmos w=0.15u l=0.18u
xd15n1 d1_5 d1_4 xd15nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd15n2 xd15nm d1_4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xx11 x1u AT1 VDD VDD sg13_lv_pmos w=0.6u l=0.15u
xx12 x1u d1_4 VDD VDD sg13_lv_pmos w=0.6u l=0.15u
xx13 p1 AF1 x1u VDD sg13_lv_pmos w=0.6u l=0.15u
xx14 p1 d1_5 x1u VDD sg13_lv_pmos w=0.6u l=0.15u
xx15 p1 AT1 x1a VSS sg13_lv_nmos w=0.3u l=0.13u
xx16 x1a d1_4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xx17 p1 AF1 x1b VSS sg13_lv_nmos w=0.3u l=0.13u
xx18 x1b d1_5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* ADDRESS BIT 2
xaf2p AF2 A2 VDD VDD sg13_lv_pmos w=0.9u l=0.15u
xaf2n AF2 A2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xat2p AT2 AF2 VDD VDD sg13_lv_pmos w=0.9u l=0.15u
xat2n AT2 AF2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xd21p d2_1 AT2 VDD VDD sg13_lv_pmos w=0.15u l=0.18u
xd21n1 d2_1 AT2 xd21nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd21n2 xd21nm AT2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xd22p d2_2 d2_1 VDD VDD sg13_lv_pmos w=0.15u l=0.18u
xd22n1 d2_2 d2_1 xd22nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd22n2 xd22nm d2_1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xd23p d2_3 d2_2 VDD VDD sg13_lv_pmos w=0.15u l=0.18u
xd23n1 d2_3 d2_2 xd23nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd23n2 xd23nm d2_2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xd24p d2_4 d2_3 VDD VDD sg13_lv_pmos w=0.15u l=0.18u
xd24n1 d2_4 d2_3 xd24nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd24n2 xd24nm d2_3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xd25p d2_5 d2_4 VDD VDD sg13_lv_pmos w=0.15u l=0.18u
xd25n1 d2_5 d2_4 xd25nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd25n2 xd25nm d2_4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xx21 x2u AT2 VDD VDD sg13_lv_pmos w=0.6u l=0.15u
xx22 x2u d2_4 VDD VDD sg13_lv_pmos w=0.6u l=0.15u
xx23 p2 AF2 x2u VDD sg13_lv_pmos w=0.6u l=0.15u
xx24 p2 d2_5 x2u VDD sg13_lv_pmos w=0.6u l=0.15u
xx25 p2 AT2 x2a VSS sg13_lv_nmos w=0.3u l=0.13u
xx26 x2a d2_4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xx27 p2 AF2 x2b VSS sg13_lv_nmos w=0.3u l=0.13u
xx28 x2b d2_5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* ADDRESS BIT 3
xaf3p AF3 A3 VDD VDD sg13_lv_pmos w=0.9u l=0.15u
xaf3n AF3 A3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xat3p AT3 AF3 VDD VDD sg13_lv_pmos w=0.9u l=0.15u
xat3n AT3 AF3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xd31p d3_1 AT3 VDD VDD sg13_lv_pmos w=0.15u l=0.18u
xd31n1 d3_1 AT3 xd31nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd31n2 xd31nm AT3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xd32p d3_2 d3_1 VDD VDD sg13_lv_pmos w=0.15u l=0.18u
xd32n1 d3_2 d3_1 xd32nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd32n2 xd32nm d3_1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xd33p d3_3 d3_2 VDD VDD sg13_lv_pmos w=0.15u l=0.18u
xd33n1 d3_3 d3_2 xd33nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd33n2 xd33nm d3_2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xd34p d3_4 d3_3 VDD VDD sg13_lv_pmos w=0.15u l=0.18u
xd34n1 d3_4 d3_3 xd34nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd34n2 xd34nm d3_3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xd35p d3_5 d3_4 VDD VDD sg13_lv_pmos w=0.15u l=0.18u
xd35n1 d3_5 d3_4 xd35nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd35n2 xd35nm d3_4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xx31 x3u AT3 VDD VDD sg13_lv_pmos w=0.6u l=0.15u
xx32 x3u d3_4 VDD VDD sg13_lv_pmos w=0.6u l=0.15u
xx33 p3 AF3 x3u VDD sg13_lv_pmos w=0.6u l=0.15u
xx34 p3 d3_5 x3u VDD sg13_lv_pmos w=0.6u l=0.15u
xx35 p3 AT3 x3a VSS sg13_lv_nmos w=0.3u l=0.13u
xx36 x3a d3_4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xx37 p3 AF3 x3b VSS sg13_lv_nmos w=0.3u l=0.13u
xx38 x3b d3_5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* CHIP ENABLE
* CE low sets the hold latch, and the latch keeps ATR high until a full delay after CE rises.
* This makes the ATR answer to a CE low all or nothing: a CE low too short to set the latch leaves
* ATR low, and one that sets it gives the whole pulse. The delay runs only while CE is high with
* the latch set and resets in two fast edges otherwise, so it always starts from rest.
xcenp cen CE VDD VDD sg13_lv_pmos w=0.6u l=0.15u
xcenn cen CE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xcebp ceb cen VDD VDD sg13_lv_pmos w=0.3u l=0.15u
xcebn ceb cen VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* hold latch, set by cen and cleared by the end of the delay
xh1p hm cen VDD VDD sg13_lv_pmos w=1.2u l=0.15u
xh2p holdn hold hm VDD sg13_lv_pmos w=1.2u l=0.15u
xh3p holdn donen hm VDD sg13_lv_pmos w=1.2u l=0.15u
xh1n holdn cen VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xh2n holdn hold hn VSS sg13_lv_nmos w=0.3u l=0.13u
xh3n hn donen VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xh4p hold holdn VDD VDD sg13_lv_pmos w=1.2u l=0.15u
xh4n hold holdn VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* delay after CE rises
xr1p runn hold VDD VDD sg13_lv_pmos w=0.3u l=0.15u
xr2p runn ceb VDD VDD sg13_lv_pmos w=0.3u l=0.15u
xr1n runn hold rm VSS sg13_lv_nmos w=0.3u l=0.13u
xr2n rm ceb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xdc1p dc_1 runn VDD VDD sg13_lv_pmos w=0.15u l=0.15u   ; slow devices on the running edges, fast ones on the reset edges
xdc1n dc_1 runn VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xdc2p donen dc_1 VDD VDD sg13_lv_pmos w=0.3u l=0.15u
xdc2n1 donen dc_1 xdc2nm VSS sg13_lv_nmos w=0.15u l=0.13u
xdc2n2 xdc2nm dc_1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* WRITE ENABLE, BOTH EDGES
xwenp wen WE VDD VDD sg13_lv_pmos w=0.3u l=0.15u
xwenn wen WE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xwebp web wen VDD VDD sg13_lv_pmos w=0.3u l=0.15u
xwebn web wen VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xdw1p dw_1 web VDD VDD sg13_lv_pmos w=0.15u l=0.25u
xdw1n1 dw_1 web xdw1nm VSS sg13_lv_nmos w=0.15u l=0.13u
xdw1n2 xdw1nm web VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xdw2p dw_2 dw_1 VDD VDD sg13_lv_pmos w=0.15u l=0.25u
xdw2n1 dw_2 dw_1 xdw2nm VSS sg13_lv_nmos w=0.15u l=0.13u
xdw2n2 xdw2nm dw_1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xdw3p dw_3 dw_2 VDD VDD sg13_lv_pmos w=0.15u l=0.25u
xdw3n1 dw_3 dw_2 xdw3nm VSS sg13_lv_nmos w=0.15u l=0.13u
xdw3n2 xdw3nm dw_2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xdw4p dw_4 dw_3 VDD VDD sg13_lv_pmos w=0.15u l=0.25u
xdw4n1 dw_4 dw_3 xdw4nm VSS sg13_lv_nmos w=0.15u l=0.13u
xdw4n2 xdw4nm dw_3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xdw5p dw_5 dw_4 VDD VDD sg13_lv_pmos w=0.15u l=0.25u
xdw5n1 dw_5 dw_4 xdw5nm VSS sg13_lv_nmos w=0.15u l=0.13u
xdw5n2 xdw5nm dw_4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpwr1 pwrm wen VDD VDD sg13_lv_pmos w=0.6u l=0.2u
xpwr2 p5 dw_4 pwrm VDD sg13_lv_pmos w=0.6u l=0.2u
xpwr3 p5 wen VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpwr4 p5 dw_4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpwf1 pwfm web VDD VDD sg13_lv_pmos w=0.6u l=0.2u
xpwf2 p6 dw_5 pwfm VDD sg13_lv_pmos w=0.6u l=0.2u
xpwf3 p6 web VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpwf4 p6 dw_5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* NOR OF THE PULSES
xs0p xs0 p0 VDD VDD sg13_lv_pmos w=1.2u l=0.15u   ; four in series
xs1p xs1 p1 xs0 VDD sg13_lv_pmos w=1.2u l=0.15u
xs2p xs2 p2 xs1 VDD sg13_lv_pmos w=1.2u l=0.15u
xs3p sumx p3 xs2 VDD sg13_lv_pmos w=1.2u l=0.15u
xs0n sumx p0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xs1n sumx p1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xs2n sumx p2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xs3n sumx p3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xt0p ys0 hold VDD VDD sg13_lv_pmos w=0.9u l=0.15u
xt1p ys1 p5 ys0 VDD sg13_lv_pmos w=0.9u l=0.15u
xt2p sumy p6 ys1 VDD sg13_lv_pmos w=0.9u l=0.15u
xtp4n sumy hold VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xtp5n sumy p5 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xtp6n sumy p6 VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* ATR DRIVER
* sumx sits at the bottom of the stack. With CE low, sumy is low and the node between the two
* rests at ground. With sumx on top, that node floated high in standby and its discharge at the
* end of the CE hold pulled sumx down, delaying ATR by 30 ps when an address edge came with CE.
xq1p ATR sumx VDD VDD sg13_lv_pmos w=1.6u l=0.15u   ; the trim delay, timing and about 60 um of wire
xq2p ATR sumy VDD VDD sg13_lv_pmos w=1.6u l=0.15u
xq2n ATR sumy atm VSS sg13_lv_nmos w=1.6u l=0.13u
xq1n atm sumx VSS VSS sg13_lv_nmos w=1.6u l=0.13u

.ends atd
