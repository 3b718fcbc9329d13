.subckt timing ATR DLY CE WE PRE_N WLEN OFQ SEQ SAE WEN VDD VSS

* INPUT INVERSIONS
xa1p atrn ATR VDD VDD sg13_lv_pmos w=0.6u l=0.15u   ; PMOS here are 0.15 um long: half the leakage at ff_hot for 13% less drive
xa1n atrn ATR VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* cen is slow to rise and quick to fall. Every CE low that moves it far also sets the hold latch
* in atd, so ATR is already high and WLEN and the release latch are held by ATR. A raw CE here gave
* WLEN a 0.5 ns dip to mid-rail on a 0.3 ns CE pulse. cen is still needed to stack off the WLEN and
* release pull-ups in standby.
xc1p cen CE VDD VDD sg13_lv_pmos w=0.15u l=1u
xc1n cen CE VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* PRECHARGE DRIVE
xp1p pre1 atrn VDD VDD sg13_lv_pmos w=1u l=0.15u
xp1n pre1 atrn VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xp2p PRE_N pre1 VDD VDD sg13_lv_pmos w=3.8u l=0.2u     ; 48 load gates and about 60 um of wire
xp2n PRE_N pre1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* WRITE QUALIFIER
* The write is enabled from a copy of WE delayed past ATR's rise, so a write whose address
* moves with WE rising never reaches the old word. WE falling ends it directly. CE is not needed
* here, because ATR stays high while CE is low, and WEN and WLEN wait for ATR to fall.
xw1p wd1 WE VDD VDD sg13_lv_pmos w=0.15u l=0.5u     ; long PMOS and stacked NMOS set the delay
xw1n1 wd1 WE xw1nm VSS sg13_lv_nmos w=0.15u l=0.13u
xw1n2 xw1nm WE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xw2p wd2 wd1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xw2n1 wd2 wd1 xw2nm VSS sg13_lv_nmos w=0.15u l=0.13u
xw2n2 xw2nm wd1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xw3p wd3 wd2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xw3n1 wd3 wd2 xw3nm VSS sg13_lv_nmos w=0.15u l=0.13u
xw3n2 xw3nm wd2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xw4p wed wd3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xw4n1 wed wd3 xw4nm VSS sg13_lv_nmos w=0.15u l=0.13u
xw4n2 xw4nm wd3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xw5p wrn WE VDD VDD sg13_lv_pmos w=0.3u l=0.15u
xw6p wrn wed VDD VDD sg13_lv_pmos w=0.3u l=0.15u
xw5n wrn WE wm1 VSS sg13_lv_nmos w=0.3u l=0.13u
xw6n wm1 wed VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* RELEASE LATCH
* Set by DLY only while ATR is low; ATR or CE low resets it and wins.
xr1p rm1 ATR VDD VDD sg13_lv_pmos w=2u l=0.15u
xr2p rm2 cen rm1 VDD sg13_lv_pmos w=2u l=0.15u
xr3p rel relb rm2 VDD sg13_lv_pmos w=2u l=0.15u
xr1n rel ATR VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xr2n rel cen VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xr3n rel relb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xs1p sm1 DLY VDD VDD sg13_lv_pmos w=0.6u l=0.15u
xs2p sm1 atrn VDD VDD sg13_lv_pmos w=0.6u l=0.15u
xs3p relb rel sm1 VDD sg13_lv_pmos w=0.6u l=0.15u
xs1n relb DLY sm2 VSS sg13_lv_nmos w=0.8u l=0.13u
xs2n sm2 atrn VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xs3n relb rel VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* SENSE WINDOW
* Seven stages, so the window holds the drawn slices' slower decision at ss_cold.
xd1p rd1 rel VDD VDD sg13_lv_pmos w=0.15u l=0.5u      ; long PMOS and stacked NMOS set the sense window
xd1n1 rd1 rel xd1nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd1n2 xd1nm rel VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xd2p rd2 rd1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xd2n1 rd2 rd1 xd2nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd2n2 xd2nm rd1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xd3p rd3 rd2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xd3n1 rd3 rd2 xd3nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd3n2 xd3nm rd2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xd4p rd4 rd3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xd4n1 rd4 rd3 xd4nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd4n2 xd4nm rd3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xd5p rd5 rd4 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xd5n1 rd5 rd4 xd5nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd5n2 xd5nm rd4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xd6p rd6 rd5 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xd6n1 rd6 rd5 xd6nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd6n2 xd6nm rd5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xd7p rd7 rd6 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xd7n1 rd7 rd6 xd7nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd7n2 xd7nm rd6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* SENSE DRIVERS
* SEQ also waits for WLEN to fall, so equalization lets go as the word line turns off
* and the split is taken where it stops growing. SAE follows one stage later.
xg1p wlenn WLEN VDD VDD sg13_lv_pmos w=1u l=0.15u
xg1n wlenn WLEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xq1p sensen rel VDD VDD sg13_lv_pmos w=0.3u l=0.15u
xq2p sensen rd7 VDD VDD sg13_lv_pmos w=0.3u l=0.15u
xq3p sensen wrn VDD VDD sg13_lv_pmos w=0.3u l=0.15u
xq4p sensen wlenn VDD VDD sg13_lv_pmos w=0.3u l=0.15u
xq1n sensen wlenn qm1 VSS sg13_lv_nmos w=1.2u l=0.13u
xq2n qm1 rel qm2 VSS sg13_lv_nmos w=1.2u l=0.13u
xq3n qm2 rd7 qm3 VSS sg13_lv_nmos w=1.2u l=0.13u
xq4n qm3 wrn VSS VSS sg13_lv_nmos w=1.2u l=0.13u
xq5p sense sensen VDD VDD sg13_lv_pmos w=2u l=0.15u
xq5n sense sensen VSS VSS sg13_lv_nmos w=1u l=0.13u
xq6p SEQ sense VDD VDD sg13_lv_pmos w=6u l=0.15u         ; 16 local inverters, the SAE driver and wire
xq6n SEQ sense VSS VSS sg13_lv_nmos w=3u l=0.13u
* SAE carries about 190 fF in the drawn slices. At 3 um it reached 0.77 V at ss_cold only as the
* window closed, so the regeneration never started.
xq7p SAE SEQ VDD VDD sg13_lv_pmos w=8u l=0.15u
xq7n SAE SEQ VSS VSS sg13_lv_nmos w=4u l=0.13u

* LOAD CUT
xf1p winn rel VDD VDD sg13_lv_pmos w=0.3u l=0.15u
xf2p winn rd5 VDD VDD sg13_lv_pmos w=0.3u l=0.15u
xf1n winn rel fm1 VSS sg13_lv_nmos w=0.3u l=0.13u
xf2n fm1 rd5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xf3p OFQ winn VDD VDD sg13_lv_pmos w=3.8u l=0.2u         ; 32 long load gates, about 150 fF
xf4p OFQ wrn VDD VDD sg13_lv_pmos w=1u l=0.2u
xf3n OFQ winn fm2 VSS sg13_lv_nmos w=2u l=0.13u
xf4n fm2 wrn VSS VSS sg13_lv_nmos w=2u l=0.13u

* WORD-LINE ENABLE
* DLY acts on WLEN in one stage, because every picosecond the word line stays on after
* release adds split that the trim code did not ask for.
xl1p lm1 ATR VDD VDD sg13_lv_pmos w=3u l=0.15u
xl2p lm2 cen lm1 VDD sg13_lv_pmos w=3u l=0.15u
xl3p WLEN DLY lm2 VDD sg13_lv_pmos w=3u l=0.15u        ; three in series into the decoder's enable inverter
xl4p WLEN wrn lm2 VDD sg13_lv_pmos w=3u l=0.15u
xl1n WLEN ATR VSS VSS sg13_lv_nmos w=1u l=0.13u
xl2n WLEN cen VSS VSS sg13_lv_nmos w=1u l=0.13u
xl3n WLEN DLY lm3 VSS sg13_lv_nmos w=2u l=0.13u
xl4n lm3 wrn VSS VSS sg13_lv_nmos w=2u l=0.13u

* WRITE ENABLE
xn1p nm1 wrn VDD VDD sg13_lv_pmos w=0.6u l=0.15u
xn2p wen0 ATR nm1 VDD sg13_lv_pmos w=0.6u l=0.15u
xn1n wen0 wrn VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn2n wen0 ATR VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn3p wen1 wen0 VDD VDD sg13_lv_pmos w=0.6u l=0.15u
xn3n wen1 wen0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xn4p WEN wen1 VDD VDD sg13_lv_pmos w=2.5u l=0.2u         ; 32 driver enables
xn4n WEN wen1 VSS VSS sg13_lv_nmos w=1u l=0.13u

.ends timing
