rowdec alone: WLEN rising to the selected word line, loaded as in the array, with the address steady and after address edges

.include cells/rowdec.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tr=50p
* In the macro WLEN rises at a fixed delay after an edge on AT and AF (the rest of ATR's delay,
* its width, and ATR falling to WLEN rising) and does not wait for the decoder. The delays here
* are a little shorter than the drawn ATD and timing blocks give (1.54, 0.96 and 0.68 ns at
* ss_cold, tt and ff_hot). The corners differ in supply, so the supply picks the delay.
.param delay='vdd < 1.14 ? 1.3n : (vdd < 1.26 ? 0.9n : 0.65n)'
.param edge1=5n edge2=10n edge3=15n edge4=20n stop=24n
.param on=2n                            ; WLEN high time after each edge

* SUPPLY
vdd vdd 0 {vdd}

* ADDRESS THROUGH KIT BUFFERS
* Word 15 first, steady, with the latches open. Then A0 falls and rises (words 14 and 15), and
* all four bits fall and rise (words 0 and 15). AF is the inverse of AT.
vbit0 bit0 0 pwl(0 {vdd} edge1 {vdd} 'edge1+tr' 0 edge2 0 'edge2+tr' {vdd}
+ edge3 {vdd} 'edge3+tr' 0 edge4 0 'edge4+tr' {vdd})
vbitn0 bitn0 0 pwl(0 0 edge1 0 'edge1+tr' {vdd} edge2 {vdd} 'edge2+tr' 0
+ edge3 0 'edge3+tr' {vdd} edge4 {vdd} 'edge4+tr' 0)
vbit bit 0 pwl(0 {vdd} edge3 {vdd} 'edge3+tr' 0 edge4 0 'edge4+tr' {vdd})
vbitn bitn 0 pwl(0 0 edge3 0 'edge3+tr' {vdd} edge4 {vdd} 'edge4+tr' 0)
xat0 at0 bit0 vdd 0 sg13g2_buf_1
xat1 at1 bit vdd 0 sg13g2_buf_1
xat2 at2 bit vdd 0 sg13g2_buf_1
xat3 at3 bit vdd 0 sg13g2_buf_1
xaf0 af0 bitn0 vdd 0 sg13g2_buf_1
xaf1 af1 bitn vdd 0 sg13g2_buf_1
xaf2 af2 bitn vdd 0 sg13g2_buf_1
xaf3 af3 bitn vdd 0 sg13g2_buf_1

* WLEN THROUGH A KIT BUFFER
vwlen wlen_drive 0 pwl(0 0 1n 0 '1n+tr' {vdd} 3n {vdd} '3n+tr' 0
+ 'edge1+delay' 0 'edge1+delay+tr' {vdd} 'edge1+delay+on' {vdd} 'edge1+delay+on+tr' 0
+ 'edge2+delay' 0 'edge2+delay+tr' {vdd} 'edge2+delay+on' {vdd} 'edge2+delay+on+tr' 0
+ 'edge3+delay' 0 'edge3+delay+tr' {vdd} 'edge3+delay+on' {vdd} 'edge3+delay+on+tr' 0
+ 'edge4+delay' 0 'edge4+delay+tr' {vdd} 'edge4+delay+on' {vdd} 'edge4+delay+on+tr' 0)
xbwlen wlen wlen_drive vdd 0 sg13g2_buf_4

* DEVICE UNDER TEST
xdut at0 at1 at2 at3 af0 af1 af2 af3 wlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 rowdec

* WORD-LINE LOADS
* Sixteen cells in a read on each line: in each, one access device from a precharged bit line to
* the low node and one to the high node. The wire crosses sixteen slices (118 um of Metal3),
* 1.33 fF a slice as extracted from the drawn slice.
xg0a vdd wl0 0 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xg0b vdd wl0 vdd 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xw0 wl0 0 cparasitic c=21.3f
xg1a vdd wl1 0 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xg1b vdd wl1 vdd 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xw1 wl1 0 cparasitic c=21.3f
xg2a vdd wl2 0 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xg2b vdd wl2 vdd 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xw2 wl2 0 cparasitic c=21.3f
xg3a vdd wl3 0 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xg3b vdd wl3 vdd 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xw3 wl3 0 cparasitic c=21.3f
xg4a vdd wl4 0 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xg4b vdd wl4 vdd 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xw4 wl4 0 cparasitic c=21.3f
xg5a vdd wl5 0 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xg5b vdd wl5 vdd 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xw5 wl5 0 cparasitic c=21.3f
xg6a vdd wl6 0 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xg6b vdd wl6 vdd 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xw6 wl6 0 cparasitic c=21.3f
xg7a vdd wl7 0 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xg7b vdd wl7 vdd 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xw7 wl7 0 cparasitic c=21.3f
xg8a vdd wl8 0 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xg8b vdd wl8 vdd 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xw8 wl8 0 cparasitic c=21.3f
xg9a vdd wl9 0 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xg9b vdd wl9 vdd 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xw9 wl9 0 cparasitic c=21.3f
xg10a vdd wl10 0 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xg10b vdd wl10 vdd 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xw10 wl10 0 cparasitic c=21.3f
xg11a vdd wl11 0 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xg11b vdd wl11 vdd 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xw11 wl11 0 cparasitic c=21.3f
xg12a vdd wl12 0 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xg12b vdd wl12 vdd 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xw12 wl12 0 cparasitic c=21.3f
xg13a vdd wl13 0 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xg13b vdd wl13 vdd 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xw13 wl13 0 cparasitic c=21.3f
xg14a vdd wl14 0 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xg14b vdd wl14 vdd 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xw14 wl14 0 cparasitic c=21.3f
xg15a vdd wl15 0 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xg15b vdd wl15 vdd 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xw15 wl15 0 cparasitic c=21.3f

* FIGURES
* WLEN and the address are timed at half the supply, the new word line at 90% of it. The old
* word line's peak is taken from the address edge to 1 ns after WLEN rises, and the rise after
* an address edge is printed only when the old line stayed under 10% of the supply. The new
* line's level is also printed 0.35 ns after WLEN rises.
.csparam delay='delay'
.csparam edge1='edge1'
.csparam edge2='edge2'
.csparam edge3='edge3'
.csparam edge4='edge4'
.csparam stop='stop'
.control
save v(vdd) v(at0) v(wlen) v(wl0) v(wl14) v(wl15)
tran 2p $&stop
let supply = -1
meas tran supply find v(vdd) at=0.5n
let high = 0.9*supply
let half = supply/2

* steady address
let t_on = -1
let t_up = -1
meas tran t_on when v(wlen)=$&half rise=1
meas tran t_up when v(wl15)=$&high rise=1
if supply < 0.5 | t_on < 0 | t_up < t_on
  echo "rowdec_block: WL15 did not rise with the address steady"
else
  let steady = 1e9*(t_up - t_on)
  echo "wl_rise_ns = $&steady"
end

* address edges: time, new line, old line
let edges = vector(4)
let edges[0] = edge1
let edges[1] = edge2
let edges[2] = edge3
let edges[3] = edge4
let new = vector(4)
let old = vector(4)
compose lines values 14 15 0 15
compose previous values 15 14 15 0
let index = 0
while index < 4
  let edge = edges[index]
  let after = edge + delay - 0.2n
  let stop_at = edge + delay + 1n
  let new_line = lines[index]
  let old_line = previous[index]
  let t_address = -1
  let t_enable = -1
  let t_word = -1
  let t_level = -1
  let peak = -1
  meas tran t_address when v(at0)=$&half cross=1 from=$&edge
  meas tran t_enable when v(wlen)=$&half rise=1 from=$&after
  meas tran t_word when v(wl$&new_line)=$&high rise=1 from=$&after
  meas tran peak max v(wl$&old_line) from=$&edge to=$&stop_at
  if t_address < 0 | t_enable < t_address
    echo "rowdec_block: WLEN or the address did not move after edge $&index"
  else
    let delay_ns = 1e9*(t_enable - t_address)
    echo "enable_delay_ns = $&delay_ns"
    let at_limit = t_enable + 0.35n
    meas tran t_level find v(wl$&new_line) at=$&at_limit
    let level = 100*t_level/supply
    echo "new_wl_at_limit_pct = $&level"
    let old_pct = 100*peak/supply
    echo "old_wl_peak_pct = $&old_pct"
    if t_word < t_enable
      echo "rowdec_block: WL$&new_line did not reach 90% after edge $&index"
    else
      if old_pct < 10
        let rise = 1e9*(t_word - t_enable)
        echo "address_wl_rise_ns = $&rise"
      else
        echo "rowdec_block: WL$&old_line rose above 10% after edge $&index"
      end
    end
  end
  let index = index + 1
end
.endc

.end
