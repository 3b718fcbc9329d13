.subckt timing ATR DLY CE WE PRE_N WLEN OFQ SEQ SAE WEN VDD VSS

* INPUT INVERSIONS
xa1p atrn ATR VDD VDD sg13_lv_pmos w=3u l=0.15u     ; PMOS here are 0.15 um long: half the leakage at ff_hot for 13% less drive
xa1n atrn ATR VSS VSS sg13_lv_nmos w=2u l=0.13u       ; ATR rising must end a window while precharge is still on
* cen is slow to rise and quick to fall. Every CE low that moves it far also sets the hold latch
* in atd, so ATR is already high and WLEN and the release latch are held by ATR. A raw CE here gave
* WLEN a 0.5 ns dip to mid-rail on a 0.3 ns CE pulse. cen is still needed to stack off the WLEN and
* release pull-ups in standby.
xc1p cen CE VDD VDD sg13_lv_pmos w=0.15u l=1u
xc1n cen CE VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* PRECHARGE DRIVE
xp1p pre1 atrn VDD VDD sg13_lv_pmos w=2u l=0.15u
xp1n pre1 atrn VSS VSS sg13_lv_nmos w=1u l=0.13u
xp2p PRE_N pre1 VDD VDD sg13_lv_pmos w=7u l=0.2u       ; 48 load gates and about 60 um of wire, off before the word line rises
xp2n PRE_N pre1 VSS VSS sg13_lv_nmos w=2.5u l=0.13u

* WRITE QUALIFIER
* The write is enabled from a copy of WE delayed past ATR's rise, so a write whose address
* moves with WE rising never reaches the old word. WE falling ends it directly. CE is not needed
* here, because ATR stays high while CE is low, and WEN and WLEN wait for ATR to fall.
xw1p wd1 WE VDD VDD sg13_lv_pmos w=0.15u l=0.45u     ; long PMOS and stacked NMOS set the delay; wrn falls 0.7 ns after ATR rises at ss_cold
xw1n1 wd1 WE xw1nm VSS sg13_lv_nmos w=0.15u l=0.13u
xw1n2 xw1nm WE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xw2p wd2 wd1 VDD VDD sg13_lv_pmos w=0.15u l=0.45u
xw2n1 wd2 wd1 xw2nm VSS sg13_lv_nmos w=0.15u l=0.13u
xw2n2 xw2nm wd1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xw3p wd3 wd2 VDD VDD sg13_lv_pmos w=0.15u l=0.45u
xw3n1 wd3 wd2 xw3nm VSS sg13_lv_nmos w=0.15u l=0.13u
xw3n2 xw3nm wd2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xw4p wed wd3 VDD VDD sg13_lv_pmos w=0.15u l=0.45u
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
xr1n rel ATR VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; resets the latch inside the shortest ATR, 0.7 ns at ss_cold
xr2n rel cen VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xr3n rel relb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xs1p sm1 DLY VDD VDD sg13_lv_pmos w=0.6u l=0.15u
xs2p sm1 atrn VDD VDD sg13_lv_pmos w=0.6u l=0.15u
xs3p relb rel sm1 VDD sg13_lv_pmos w=0.6u l=0.15u
xs1n relb DLY sm2 VSS sg13_lv_nmos w=0.8u l=0.13u
xs2n sm2 atrn VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xs3n relb rel VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* SENSE WINDOW
* Five stages hold the slowest decision, at ss_cold, with about 0.15 ns to spare. The amplifiers
* draw their tail and latch current for the whole window, so a longer one costs read energy at
* the faster corners. Each stage is slow only on the edge that runs the window (stacked NMOS in
* rd1, rd3 and rd5, long PMOS in the others) and fast on the edge that resets it, so rd5 is back
* high well before the next release, which SEQ waits on.
xd1p rd1 rel VDD VDD sg13_lv_pmos w=0.3u l=0.15u
xd1n1 rd1 rel xd1nm VSS sg13_lv_nmos w=0.15u l=0.13u      ; stacked NMOS and long PMOS set the sense window
xd1n2 xd1nm rel VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xd2p rd2 rd1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xd2n rd2 rd1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xd3p rd3 rd2 VDD VDD sg13_lv_pmos w=0.3u l=0.15u
xd3n1 rd3 rd2 xd3nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd3n2 xd3nm rd2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xd4p rd4 rd3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xd4n rd4 rd3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xd5p rd5 rd4 VDD VDD sg13_lv_pmos w=0.3u l=0.15u
xd5n1 rd5 rd4 xd5nm VSS sg13_lv_nmos w=0.15u l=0.13u
xd5n2 xd5nm rd4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* SENSE DRIVERS
* SEQ lets go as WLEN falls, in two stages, so the split is taken where the word line stops it.
* The window's end, ATR rising and a write all hold SEQ through zn, which is settled low before
* WLEN falls in a read. ATR therefore ends a window in three stages, and the amplifier is
* equalized while the lines are still under precharge.
xz1p zn atrn VDD VDD sg13_lv_pmos w=1u l=0.15u
xz2p zn rd5 VDD VDD sg13_lv_pmos w=1u l=0.15u
xz3p zn wrn VDD VDD sg13_lv_pmos w=1u l=0.15u
xz1n zn atrn zm1 VSS sg13_lv_nmos w=1u l=0.13u
xz2n zm1 rd5 zm2 VSS sg13_lv_nmos w=1u l=0.13u
xz3n zm2 wrn VSS VSS sg13_lv_nmos w=1u l=0.13u
xx1p xm1 zn VDD VDD sg13_lv_pmos w=5u l=0.15u
xx2p sense WLEN xm1 VDD sg13_lv_pmos w=5u l=0.15u          ; WLEN falls last, next to the output
xx1n sense zn VSS VSS sg13_lv_nmos w=3u l=0.13u
xx2n sense WLEN VSS VSS sg13_lv_nmos w=1u l=0.13u
xq6p SEQ sense VDD VDD sg13_lv_pmos w=8u l=0.15u         ; 16 local inverters, the SAE driver and wire
xq6n SEQ sense VSS VSS sg13_lv_nmos w=5u l=0.13u
* SAE carries about 190 fF in the drawn slices. At 3 um it reached 0.77 V at ss_cold only as the
* window closed, so the regeneration never started.
xq7p SAE SEQ VDD VDD sg13_lv_pmos w=12u l=0.2u
xq7n SAE SEQ VSS VSS sg13_lv_nmos w=5u l=0.13u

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
* release adds split that the trim code did not ask for. ATR falls last in a read, so its
* device sits at the output and the stack above it is already charged.
xl1p lm1 cen VDD VDD sg13_lv_pmos w=5u l=0.15u
xl2p lm2 DLY lm1 VDD sg13_lv_pmos w=5u l=0.15u
xl3p lm2 wrn lm1 VDD sg13_lv_pmos w=5u l=0.15u
xl4p WLEN ATR lm2 VDD sg13_lv_pmos w=5u l=0.15u           ; three in series into the decoder's enable inverter and latch clocks
xl1n WLEN ATR VSS VSS sg13_lv_nmos w=1u l=0.13u
xl2n WLEN cen VSS VSS sg13_lv_nmos w=1u l=0.13u
xl3n WLEN DLY lm3 VSS sg13_lv_nmos w=4u l=0.13u
xl4n lm3 wrn VSS VSS sg13_lv_nmos w=4u l=0.13u

* WRITE ENABLE
xn1p nm1 wrn VDD VDD sg13_lv_pmos w=1.2u l=0.15u     ; ATR falling to WEN rising is taken from the write time at the WE minimum
xn2p wen0 ATR nm1 VDD sg13_lv_pmos w=1.2u l=0.15u
xn1n wen0 wrn VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xn2n wen0 ATR VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xn3p wen1 wen0 VDD VDD sg13_lv_pmos w=1.2u l=0.15u
xn3n wen1 wen0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xn4p WEN wen1 VDD VDD sg13_lv_pmos w=4u l=0.2u         ; 32 driver enables
xn4n WEN wen1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u

.ends timing
