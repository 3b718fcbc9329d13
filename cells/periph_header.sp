.subckt periph_header WEAK_N MAIN_N VDD VDDP

* WEAK HEADER
* Turned on first when waking, it charges VDDP (about 4 pF of gates, junctions and bit lines)
* at a bounded current, so the always-on rail never sees the main header's inrush.
xweak VDDP WEAK_N VDD VDD sg13_hv_pmos w=32u l=0.45u ng=4      ; brings VDDP up before the main header at ff_hot

* MAIN HEADER
* Thick oxide, because a thin-oxide header of the same resistance leaks about eight times as
* much with VDDP collapsed at ff_hot.
xmain VDDP MAIN_N VDD VDD sg13_hv_pmos w=1600u l=0.45u ng=160  ; 0.15 ns of access at ss_cold; 15 nA with the weak one off at ff_hot

.ends periph_header
