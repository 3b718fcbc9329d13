# fesram

fesram is a 16-word by 16-bit asynchronous SRAM macro for IHP SG13G2 at 1.2 V, built on the
kit's sg13_lv devices for the always-on domain of a low-power microcontroller. A read starts
at any address edge, a rising chip enable or either edge of write enable, with no clock. It
carries the dynamic bit-line loads and address transition detection of Miyaji et al., "A
25-ns 4-Mbit CMOS SRAM with Dynamic Bit-Line Loads" (IEEE JSSC, October 1989, sections II.A
and II.B), with a 6T cell, one sense stage per column and a sense delay trimmed by a
power-up search.

Everything is hand-written SPICE in `cells/`, one block a file. Every leaf is drawn by its
own script in `layout/` from the kit's parametric cells, and the macro is simulated with all
of them extracted from those layouts; the top level is not drawn yet. `model/` is a Python
model of the read (split, access and read-failure probability against trim code) whose
parameters come from block simulations at each corner. `rtl/trim_search.sv` is the power-up
search that finds the trim code, with its cocotb testbench in `tb/` and its pass through the
kit's stock OpenROAD flow in `flow/`. The datasheet for a chip team that integrates the
macro is `doc/datasheet.rst`.

```
  A[3:0] CE WE                                 T[2:0]
     |                                            |
  +--v-------+   AT/AF   +---------+ WL0..15 +----v-------------------------------+
  |   atd    |---------->| rowdec  |-------->| 16 x colslice                      |
  | (edge    |           | (latch, |         |  16 bitcells, dbl_load (Q1..Q5),   |
  |  pulses, |---ATR-+   |  2+2    |         |  write_driver, sense_amp           |
  |  NOR)    |       |   |  NOR2)  |         +--^--------^--------^-------^-------+
  +----------+       |   +----^----+            |PRE_N   |OFQ     |SEQ,SAE|WEN  |VB
                     v        |WLEN          +--+--------+--------+-------+-+  +-+-------+
               +-----------+  +--------------|          timing            |  | sa_bias |
               | trim_delay|--DLY----------->| (release latch, window,    |  +---------+
               | (replica  |                 |  write qualifier)          |
               |  ramp)    |                 +----------------------------+
               +-----------+                        D[15:0] in, Q[15:0] out (10 fF)
```

## Results

"Run" names the bench and corner of the `signoff run` in `.ci/run` on a clean clone that
made the figure. "Extracted" means the macro with its sixteen column slices and all ten of
its other leaves extracted from their drawn layouts (capacitance only).

Every figure below comes from the clean-clone CI run of commit cc277c9, with all ten leaves
extracted in the macro and the trim delay's enable NOR resized so that a lone late A3 edge
restarts it in full; the full table at every corner is in `doc/datasheet.rst`. Against the
run of ac23ebf, before that resizing, access fell by 8 to 23 ps (4.34 to 4.32 ns at
ss_cold), the least split from 415 to 387 mV at tt, and the measuring transient gained the
read with A3 2.2 ns late (below). The highest bit line rose to 98 mV at tt and 104 mV at
ss_cold: it now comes in that read at ss_cold, sf_cold and fs_hot, and at tt in the late-A0
read that follows it.

| Row | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| access time | at most 4.5 ns | 4.32 ns | ss_cold (worst of five) | extracted | search at each corner |
| bit-line split at release | at least 90 mV | 387 mV | tt (worst of five) | extracted | search at each corner |
| sense offset sigma | at most 12 mV | 9.1 mV | tt, 50 samples | schematic | sa_offset at tt |
| read SNM, mean minus 3 sigma | at least 110 mV | 144.7 mV | fs_hot (worst of five), 50 samples | schematic | snm at each corner |
| standby leakage | at most 1.0 uA | 0.967 uA | ff_hot | extracted | standby at ff_hot |
| read energy | at most 8 pJ | 7.40 pJ | tt | extracted | search at tt |
| function, every corner | 0 wrong bits | 0 | all five | extracted | search at each corner |
| function, typical | 0 wrong bits | 0 | tt | extracted | pattern at tt |
| glitches on a repeated read | 0 | 0 | all five | extracted | search at each corner |
| model's access against the macro's | at most 10% | 3.8% | ss_cold (worst of five) | model against extracted | model at each corner |
| model's access (project row) | at most 4.5 ns | 4.15 ns | ss_cold | model | model at ss_cold |
| search logic's bench | 0 failed checks | 0 | one run | RTL in Icarus | logic |
| search logic after reset | 0 unknown outputs | 0 | one run | RTL in Icarus | logic |
| flow violations | 0 | 0 | routed | stock OpenROAD flow | flow |
| flow setup slack | at least 0 | 0.42 ns | slow and fast, 5% derate | stock OpenROAD flow | flow |
| flow hold slack | at least 0 | 0.06 ns | slow and fast, 5% derate | stock OpenROAD flow | flow |
| access time at typical (stretch) | at most 2.5 ns | 2.72 ns, not met (signoff/pending) | tt | extracted | search at tt |
| checkerboard at 0.9 V (stretch) | 0 wrong bits | 0 (access 5.71 ns) | tt, 0.9 V | extracted | search at tt, 0.9 V |
| hold SNM at 0.50 V, mean minus 3 sigma (project row) | at least 50 mV | 161.6 mV | sf_cold (worst of five), 50 samples | schematic | snm_hold at each corner |
| array rail in retention (project row) | at least 0.55 V | 0.583 V | fs_hot (worst of five), five samples | extracted | retention_hold at each corner |
| current in retention (project row) | at most 0.25 uA | 0.283 uA, not met (signoff/pending) | ff_hot | extracted | retention_hold at ff_hot |
| wrong bits after waking (project row) | 0 | 0 | ss_cold, ff_hot, fs_hot | extracted | retention_wake |
| peak current from VDD while waking (project row) | at most 5 mA | 2.76 mA | ff_hot | extracted | retention_wake at ff_hot |
| wrong bits after RET rises in a write (project row) | 0 | 0 | ss_cold, ff_hot | extracted | retention_misuse |

The search keeps the first passing code plus one step at each corner:

| Corner | First code | Kept code | Split at first code | Access | Split at kept code | Highest bit line over VDD |
|---|---|---|---|---|---|---|
| tt | 0 | 1 | 445 mV | 2.72 ns | 387 mV | 98 mV |
| ss_cold | 0 | 1 | 423 mV | 4.32 ns | 451 mV | 104 mV |
| ff_hot | 0 | 1 | 472 mV | 1.98 ns | 498 mV | 44 mV |
| sf_cold | 0 | 1 | 394 mV | 3.40 ns | 417 mV | 59 mV |
| fs_hot | 0 | 1 | 427 mV | 3.55 ns | 463 mV | 77 mV |

Access is the slowest and split the smallest over every read of the measuring transient
that ends on a new word, which includes the first read after CE rises, reads right after
writes, reads whose address moves during development, the CE pulse, the read after a write
whose address moves to another word as WE falls, a read whose A3 falls 2.2 ns after the other
bits and one whose A0 comes 1.35 ns after them. At ss_cold the slowest is the read after a
write whose address moves 0.5 ns after WE falls, timed from that edge. The highest bit line
(bl_over_vdd_mv) is over the whole
measuring transient; the aim of at most 30 mV above VDD is not met and is on
`signoff/pending`. Delay, split and access against every code are in `doc/records.rst`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| A[3:0] | in | word address; any edge starts a read |
| CE | in | chip enable, active high; rising starts a read, low holds every bias off |
| WE | in | write enable, active high; D is written into the addressed word, and WE falling starts a read of it |
| RET | in | retention, active high, from the always-on domain: the periphery's header and the array's header turn off, and the word lines and Q are clamped low |
| T[2:0] | in | trim code of the sense delay, from the power-up search |
| D[15:0] | in | write data |
| Q[15:0] | out | read data, held between reads, rated into 10 fF |
| VDD, VDDA, VSS | supply | always-on supply (the RET stage, and the periphery through its header), array (cells and their n-well, through the array switch) and ground |

Every bench applies these minima exactly, over 1.08 to 1.32 V and -40 to 85 C:

| Parameter | Minimum |
|---|---|
| CE low width | 0.3 ns |
| WE high width | 2.0 ns |
| address and data set-up to WE rising | 0.1 ns |
| address hold after WE falling | 0 ns |
| data hold after WE falling | until Q shows the written word (a D that moves as WE falls is written instead) |
| CE falling to RET rising | 1 ns |
| RET falling to the first access (wake time) | 20 ns |

CE must be low from 1 ns before RET rises until the wake time after RET falls. The wake bench
applies both minima exactly: from retention it reads all sixteen words back from CE rising
20 ns after RET falls; then it writes word 10, lets CE fall one read cycle after WE, raises
RET exactly 1 ns after CE falls, lowers it 10 ns later and reads words 10, 9 and 11 from CE
rising exactly 20 ns after that. The misuse bench raises RET during a write, a violated
minimum, and reads the fifteen other words back.

On the design before the ATD was drawn, a CE low pulse shorter than the minimum gave either
no ATR pulse or a full one (0.1 ns gave none and 0.2 ns a full one at ss_cold, in the record
of commit 620f219, `doc/records.rst`); that was not repeated with the drawn ATD.
The WE minimum is set by the ATR pulse that WE rising starts, because the write is enabled
only once it has ended. At every corner the search bench writes five words with WE high for
exactly 2.0 ns, and `make late-edge` four more whose address moves as WE falls or up to 0.5
ns after. How far under 2.0 ns a write still succeeds was last swept on commit d387f9a
(`make we-pulse`), before the ATD and timing block were drawn, and is not known for the
present design. The address set-up is specified at 0.1 ns, although every corner bench also
writes one word whose address moves with WE rising.

## The column slice

| | Value |
|---|---|
| width (pitch) | 7.40 um |
| height | 102.36 um (array 37.76 um, periphery 64.2 um) |
| area per bit | 48.4 um2 (17.5 um2 for the cell alone) |
| bit-line wiring, extracted | BL 19.8 fF, BLB 20.5 fF |

The sense amplifier's input and regeneration pairs are flanked by dummy copies, which
appear in `cells/colslice.sp` with every terminal on a rail. `signoff/colslice.toml` holds
the slice alone to zero DRC errors, an LVS match and one read row on its extracted netlist.

## The drawn blocks

Every leaf is drawn by its own short KLayout script in `layout/` (the kit's parametric cells
placed one at a time, wired on fixed tracks; `layout/draw.py` holds the drawing code that
they share), and `make layout` builds each into `build/`. Each has a configuration of kind
analog in `signoff/` with zero DRC errors, an LVS match, capacitance extraction and its own
rows from a short block bench at tt, ss_cold and ff_hot (`doc/records.rst`, "The leaves
drawn"). The top level is not drawn yet: the macro's benches join the extracted leaves through
`cells/fesram.sp`, whose wire loads between blocks are still estimates.

| Block | Size (um) | Area (um2) | Devices | Block rows | In the macro |
|---|---|---|---|---|---|
| colslice (each of 16) | 7.40 x 102.4 (7.56 with its wells) | 773.8 | 159 | slice_read | extracted |
| rowdec | 17.4 x 132.6 | 2,308.1 | 246 | word_line_rise, word_line_after_address: not met | extracted |
| atd | 26.4 x 25.2 | 665.7 | 174 | atr_width, ce_pulse | extracted |
| trim_delay | 23.8 x 35.5 | 843.7 | 37 and 7 MIM | trim_span | extracted |
| timing | 16.3 x 51.8 | 845.8 | 87 | timing_wlen_to_seq, timing_we_enable | extracted |
| sa_bias | 15.3 x 16.5 | 253.6 | 32 | bias_settling | extracted |
| ret_stage | 21.1 x 8.3 | 175.2 | 32 and 4 MIM | clamp_release | extracted |
| periph_header | 47.6 x 55.3 | 2,631.3 | 2 thick-oxide PMOS (164 fingers) | header_leakage, header_drop | extracted |
| array_switch | 6.5 x 6.7 | 43.2 | 2 | switch_rail | extracted |
| clamps | 10.0 x 20.3 | 202.7 | 32 | clamp_load | extracted |

Every macro bench simulates all ten leaves extracted. The decoder's address latches are
closed while a word line may be on, so that an address edge late in a read or a write
reaches the decoder only after ATR has turned the line off. Their clocks close a few tenths
of a nanosecond after WLEN rises, so an edge that lands as the word line turns on still gets
in at once, and a later edge is let in by its own ATR pulse, within which the latches and the
predecoded lines settle with their drawn wiring. `make late-edge` sweeps such edges at every
corner (`doc/records.rst`, "All ten leaves in the macro"). The decoder's own rows are not met:
its word-line driver rises in 0.503 ns at ss_cold against 0.35 ns (signoff/pending).

The leaves alone come to 20,350 um2 (the sixteen slices 12,381), over the 18,000 um2 that the
whole macro is budgeted, before any top-level wiring: the header and the decoder's latches and
predecoders are the places to win it back (signoff/pending).

## Using the macro in a deck

A deck around the macro needs the kit's corner libraries, the OSDI models (`pre_osdi` or a
`.spiceinit`), every file of `cells/` that `cells/fesram.sp` uses, and 1.2 V (1.08 to 1.32 V)
on VDD and VDDA. Use KLU (`.options klu`). With the default solver (SPARSE) the operating
point at ss_cold is fragile: it solved on an earlier form of the macro and failed on this
one, after a change of trim capacitors alone, while KLU solves it with no `.ic`.
`benches/plain.sp` is such a deck, and `make plain` runs it at ss_cold with KLU, no `.ic`
and otherwise default options: a word written then reads back right. Note that with no
`.ic` every cell starts balanced and the array draws about 240 uA until it is written, and
the contents are undefined. Our benches set every cell and sense latch with `.ic` and use
`method=gear` with KLU, which avoided "timestep too small" stops in the kit's MOS models, at
reltol 3e-4 for the macro and 1e-4 for the block benches.

## Set-up

On a fresh machine of this kind (Debian with ngspice 45, the IHP SG13G2 kit in
`$PDK_ROOT` and `signoff` on the path):

    make demo           # one write and one read of the macro at tt, code 1, with its plot
    make -j2 -O check   # the tests and the sign-off, as CI runs them

Each works alone on a fresh clone: both first build the Python venv in `build/venv` from
`requirements.txt` (`make venv`) and draw the slice with KLayout (`make layout`). `make demo`
needs no search: it holds the code at 1, writes one word, reads it back as WE falls and
reads another, prints access and split, and leaves `build/demo/read.png` (pins, word lines,
bit lines and Q). On a fresh clone of cc277c9 with an empty HOME and 8 cores it took 3.9
minutes in all (3 min 55 s of wall time, venv and layouts included), with a run of the tests
beside it for part of that time, and read every bit right (access 2.49 to 2.73 ns).

`make bench BENCH=standby CORNER=ff_hot` runs one bench at one corner. `make logic` runs the
search logic's testbench in Icarus and `make flow` its pass through the stock OpenROAD flow
(in `$FLOW_HOME`, work files in a new folder under `/tmp`). `make datasheet
RUN=build/signoff/fesram LABEL="..."` remakes the datasheet's table and plots from a sign-off
run and the model's records.

## Power-up search

`rtl/trim_search.sv` sits between the system and the macro's pins. After reset it writes the
checkerboard into word 0 and its inverse into word 15, reads both at each code from 0, and
keeps the first code that reads both right plus one step, saturating at 7 (`fail` is raised
when no code passes). Then it hands the pins back and holds the code on T. It runs on the
always-on clock of 200 MHz, and its wait from an address edge to sampling Q is
`WaitCycles = 2`: 10 ns covers the 4.5 ns access plus 1 ns for the clock-to-pin and
Q-to-flop paths, where one cycle would not. Set it again for another clock. The ports and
the integration notes are in `doc/datasheet.rst`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. `make -j2 -O check`
runs the tests in `tests/` beside `signoff run` on each configuration in `signoff/` (the
configurations side by side, each into `build/NAME.signoff.log`), prints
`signoff/pending`, and fails unless every verdict is SIGNOFF PASS or SIGNOFF OPEN. Only
SIGNOFF PASS is signed off: SIGNOFF OPEN means that everything that failed is on the pending
list, which also holds every part not built yet.

The clean-clone CI run of commit cc277c9 ended SIGNOFF OPEN for fesram: 21 of its 22 rows
and all four planted faults passed, and the one that failed, the current in retention
(0.283 uA against 0.25 at ff_hot), is on `signoff/pending`; the stretch row of access at tt
(2.72 ns against 2.5) was missed and is on the list too. There was no `../shared/lock`
beside that clone, so the lock check was not applicable; the run of ac23ebf, with the lock
beside its clone, compared the locked limits (2 of 2) and passed them. The slice and eight
other leaves ended SIGNOFF PASS (DRC, LVS, extraction and their rows, and the planted faults
of the slice and the trim delay), and the decoder SIGNOFF OPEN, its two unmet rows on the
list. So fesram is not signed off. The run before the retention mode, of 3e1bb26, ended
SIGNOFF PASS on both configurations.

`signoff/pending` holds the current in retention (0.283 uA against 0.25 uA, best 0.267 uA,
three attempts); the decoder's two unmet block rows with their attempts; the top level, which
is not drawn (with the area budget); the access at tt against the 2.5 ns stretch row; and
three of the project's own budgets: the 6 pJ read-energy budget (7.40 pJ), the bit lines'
rise above VDD (44 to 104 mV at the corners of CI and 119.5 mV at ss 1.32 V -40 C, against
30 mV), and CI's CPU minutes against 65% of 6dfcdac's (301.7
against 62.4 on one machine), with its wall time and the benches nearest their time-outs.

The Python is a venv with the packages pinned in `requirements.txt` (numpy, scipy, pytest,
matplotlib, cocotb), built by `make venv`, on which the demo, the tests and the sign-off
depend. The logic bench needs Icarus Verilog and the flow bench OpenROAD-flow-scripts in
`$FLOW_HOME`, both on the machine.

## What the macro transients simulate

Every macro bench drives the pins through kit buffers, loads each Q with 10 fF and starts
from a set state (`.ic` on every cell and sense latch), so no transient spends time writing
a background or settling the array. Reads are spaced by the access that the search saw plus
0.7 ns, writes hold WE high for the pin table's 2.0 ns, and each transient ends 0.2 ns after
its last operation. Lengths below are at tt, ss_cold and ff_hot at the nominal supply and
at tt at 0.9 V, for the kept code 1, read from the end of each transient's raw file in the
clean-clone CI run of cc277c9 for the search bench and of 3e1bb26 for the others (the demo's
is from its program).

| Transient | Length (ns) | What it simulates, and why |
|---|---|---|
| search, search | 14.0, 16.7, 11.9, 23.3 | CE rising on word 15, then at each code from 0 the read of word 0 (checkerboard) and of word 15 (inverse), every address bit toggling, stopped at the first code that reads both right. This is what the power-up search does, and it gives the code and the edge-to-release timing that the measuring transient uses. The two words start written, because the measuring transient checks every write. |
| search, measuring | 85.9, 97.7, 59.5, 132.6 | At the kept code: CE rising with an address edge (the first read after enable); four writes, each overturning every cell of its word and each checked by the read that WE falling starts (address at its minimum set-up, address moving with WE rising, moving as WE falls, and 0.5 ns after); the mode changes of the design review (address bits skewed by 0.4 ns, an edge just after ATR falls, an edge late in development, a CE low pulse of minimum width); the cases of address edges as the decoder's latches close (a fifth write, at the minimum set-up, whose address moves to word 1 as WE falls, a read from word 15 to 0 with A3 falling 2.2 ns after A0 to A2, where at ss_cold it lands just after the word-line enable rises, and a read from word 0 to 15 with A0 1.35 ns after A1 to A3, where at tt it lands as the word-line enable rises); a repeated read of one word with A0 low for 0.3 ns, for glitches; and the read-back of word 0, whose period gives the energy at tt. At tt that last read comes 10 ns after the one before it and its window is 10 ns, as the specification's access every 10 ns asks; at the other corners both are one read period. These give access, split, errors, glitches, energy and the highest bit line. |
| pattern, two passes side by side | 85.8 each at tt | After its own search (as above), the checkerboard and then its inverse written into all sixteen words, each from the opposite data, and each write checked by the read that WE falling starts: every cell is written and read with both values (function at typical). |
| model, macro read | 8.7 at tt | CE rising on word 15 and one read of word 0 at the code the model predicts: the transistor access that the model's access is judged against. The model's other runs are block decks. |
| standby | 4.0 | The macro with CE low from the operating point: 2 ns to settle, then 2 ns over which the supply current is averaged. |
| retention_hold | 0.02 | The macro in retention (RET high, CE low) from its operating point, with only each cell's low node and VDDP (at 0 V) set, so that VDDAR settles where the cells and the array switch put it. The figures are those of the operating point; the transient only releases it. |
| retention_wake | 152.5 at ss_cold | From the retention operating point (as retention_hold), RET falls at 1 ns with VDD fed through 2 ohm, CE rises on word 0 exactly 20 ns later, and the fifteen other words are read in turn, one default read cycle apart. Every row holds a different word, so a wrong row shows. Then the entry at its minimum: word 10 overturned by a write, CE falling one read cycle after WE, RET rising exactly 1 ns later and falling 10 ns after that, and words 10, 9 and 11 read from CE rising exactly 20 ns after RET falls. Gives the wrong bits over all nineteen reads and the peak current from VDD between RET falling and CE rising, the higher of the two wakes. |
| retention_misuse | 110.6 at ss_cold | From the active mode, a write to word 5 with RET rising 1 ns after WE and CE still high, RET high for 10 ns, then the wake as above, reading the fifteen other words. VDDP does not collapse in 10 ns, so this is the race between the clamps and a word line still driven. |
| demo (make demo, outside CI) | 15.5 at tt | CE rising, one write and the read of another word at code 1, with no search. |

A larger maximum step saved nothing: the ss_cold measuring transient took 337 s of CPU with
the step capped at the print step and with a larger maximum step given. The cost is in the
length simulated and the devices that switch in it.

## Bench cost

CPU minutes of each bench in the CI run of cc277c9 on a clean clone in a new temporary folder
with an empty HOME and CI=true (8 cores), timed by `time` around `.ci/run`, beside those of
7cdb1d9 (the circuits and benches of ac23ebf) and of 6dfcdac, the design that the cost budget
is set against. Those two ran the same way in earlier sessions, on machines of the same kind
that may not be this one, and were not run again here, so the comparison carries the up to
twofold spread between machines of one kind. Two records runs of ``make
late-edge`` (reads from CE at tt and ss 1.08 V 85 C) shared the machine for the first 18
minutes of the run of cc277c9. cc277c9 took 56.4 minutes of wall time and 301.7 CPU minutes
(299.0 user, 2.7 system); 7cdb1d9 took 56.9 and 308.9; 6dfcdac 19.5 and 96.0. The sign-off
of fesram took 48.2 minutes for its rows and 7.4 for its four faults; the tests and the other
ten configurations run beside it, each configuration into its own log. There is no
`../shared/lock` beside that clone, so its lock check was not applicable; the runs of
ac23ebf and c172abe in a clone beside it compared the lock and passed. The command benches
print their own `cpu_min`; the deck benches (snm, snm_hold, sa_offset) do not, and their
figure below is the sum of their runs' spans in the run folder, an upper bound on their CPU.
Wall minutes against the time-out are given where a bench uses more than half of it.

| Bench | Corner | cc277c9 | 7cdb1d9 | 6dfcdac |
|---|---|---|---|---|
| search | tt | 16.7 | 20.4 | 6.5 |
| search | tt at 0.9 V (stretch row) | 31.8 (32.8 of wall time of its 40, now 60) | 26.2 | 5.5 |
| search | ss_cold | 10.8 | 13.6 | 5.9 |
| search | ff_hot | 10.4 | 11.1 | 6.2 |
| search | sf_cold | 10.3 | 12.4 | 6.1 |
| search | fs_hot | 9.7 | 10.9 | 6.1 |
| pattern | tt (its own search, then two passes side by side) | 43.2 | 24.6 | 15.6 |
| model | tt | 6.0 | 8.2 | 2.9 |
| model | ss_cold | 6.8 | 9.0 | 2.9 |
| model | ff_hot | 13.8 (14.6 of wall time of its 20, now 30) | 13.4 | 3.0 |
| model | sf_cold | 16.1 (17.3 of wall time of its 20, now 30) | 7.4 | 3.1 |
| model | fs_hot | 5.2 | 8.0 | 3.0 |
| sa_offset | tt, 50 samples | at most 37.7 | at most 38.2 | at most 21.4 |
| snm | five corners, 50 samples each | at most 1.9 | at most 2.3 | at most 1.0 |
| standby | ff_hot | 1.0 | 1.4 | 0.7 |
| retention_hold | five corners, five samples each, and ff_hot nominal | 14.1 | 15.6 | |
| retention_wake | ss_cold, ff_hot, fs_hot | 7.0, 7.7, 6.9 | 8.4, 9.0, 8.2 | |
| retention_misuse | ss_cold, ff_hot | 7.1, 6.9 | 8.1, 8.0 | |
| snm_hold | five corners, 50 samples each | at most 1.7 | at most 2.3 | |
| flow | one run | 1.2 | 1.8 | 1.0 |
| logic | one run | under 0.1 | under 0.1 | under 0.1 |
| faults | planted faults | 7.4 minutes of wall time, four | 11.3, four | 2.9, three |

The block configurations (DRC, LVS, extraction and three corners of a short bench each) end
within the first ten minutes. Much of the rise is in operating points: in the
search's measuring deck at tt, both decks of the search at 0.9 V and the model's read at
ff_hot, dynamic and true gmin stepping fail and source stepping solves, about eight minutes
of CPU a deck in a cut-down copy of the 0.9 V search deck (`doc/failures.rst`, "Operating
points that took minutes or failed"). In the run of cc277c9 the model's read at sf_cold
failed its operating point for 10.8 minutes and solved from its retry deck, against 7.4
CPU minutes for the whole bench in the run of 7cdb1d9, and the measuring transient is longer
by the late-A3 read. The wall time, 56.4 minutes, is well over the 30 minutes that CI aims
at on 8 cores. The search at 0.9 V used 32.8 of its 40 minutes and the model bench at
sf_cold 17.3 of its 20, so their time-outs are now 60 and 30 minutes; a time-out is not a
row, and the cost stays on the pending list.

The run's CPU minutes exceed the figure set for them: 65% of 6dfcdac's 96.0, measured in an earlier
session, is 62.4 CPU minutes, and cc277c9 took 301.7 (row ci_cpu of `signoff/pending`). The attempts
are in `doc/records.rst` ("Cost of the macro transients").

The macro transients run at reltol 3e-4 with KLU, which at tt cost a quarter less than
1e-4 and moved access by 20 ps and split by 3 mV. The model's timing decks run at the same
reltol, its other block decks at the kit's 1e-4, all with KLU.

## Records outside CI

| Target | What it runs |
|---|---|
| `make trim-sweep` | delay, split and access against code at ss_cold and ff_hot |
| `make ce-pulse` | CE low pulses of 0.1 to 0.3 ns at ss_cold, tt and fs_hot |
| `make address-pulse` | address pulses of 0.1 to 0.3 ns that return to the word being read, on A0 and on all four bits, at ss_cold, tt, ff_hot and fs_hot |
| `make we-pulse` | writes with WE high from 1.0 to 2.5 ns at ss_cold, sf_cold, tt and fs_hot |
| `make late-edge` | reads from word 0 to 15 with A0 0.6 to 2.4 ns behind the other bits and from 15 to 0 with A3 1.2, 1.6 and 2.0 to 2.4 ns (in 0.05 ns steps) behind, and writes of word 5 whose address moves to word 1 0 to 0.5 ns after WE falls; then nine reads from CE rising on word 15, each a transient of its own, with A3 2.0 to 2.4 ns behind A0 to A2; at the five corners and at ss 1.08 V 85 C, at a 20 ps step |
| `make access-crossings` | the search at the ten crossings of tt, ss and ff with 1.08 and 1.32 V and -40 and 85 C that are not corners of CI |
| `make plain` | the macro in a plain deck at ss_cold, KLU, no `.ic` |
| `make mismatch-search` | the search bench with five fixed-seed mismatch samples at ss_cold and fs_hot |
| `make crossings` | search, snm, sa_offset and standby at ss 1.08 V 85 C, ff 1.08 V 85 C, ss_cold with bcs and ff_hot with wcs |
| `make retention-crossing` | retention_hold at ss 1.08 V 85 C with wcs passives, the nominal sample and five fixed-seed mismatch samples: the array rail's floor where leakage is highest in the slow corner |
| `make drift` | a search at -40 C then reads at 85 C with its code, and the reverse, at ss and ff |
| `make loads` | the trim sweep at tt with the loads never cut, against the macro as it is |
| `make model-records` | the model bench at every corner, with the macro read at codes 0, 3 and 7 too; writes `doc/model_curves.csv`, `doc/model_points.csv` and `tb/model_tables.csv` |
| `make split-mismatch` | the search bench at fs_hot with sixteen fixed-seed mismatch samples, and the spread of the worst column's split |
| `make mismatch-budget` | the model bench at every corner with four seeds of cell and trim-delay samples, and the split's mismatch budget by source |
| `make energy-breakdown` | the search at tt, then a copy of the top with each block on its own supply: read energy by block |
| `make loads-hold` | the bit lines after a read and over a 1 us idle, with the dynamic loads and with them held off, at every corner |

Their results are in `doc/records.rst`, each with the commit it ran on. The late-edge sweeps
are of the present circuits (commit cc277c9): every late edge, every read from CE with A3
late and every write at the pin minima read right at the five corners and at ss 1.08 V
85 C, with at most 4.43 ns of access and at least 438.8 mV of split in the reads from CE. The
access crossings are of ac23ebf and 85ecf4d, before the trim delay's enable NOR was resized:
the search kept code 1 and read right at each of the ten, with at most 4.48 ns of access
(ss 1.08 V 85 C); run again on cc277c9, ss 1.08 V 85 C took 4.456 ns, and the other nine were
not run again. Every other record is of an earlier design and says so: the
mismatch search (five samples at ss_cold and at fs_hot kept code 1 and read right, with at
least 282.4 mV of split), the sixteen-sample split at fs_hot (mean 309.6 mV, sigma 20.5 mV),
the energy breakdown, the model records (access within 1.4% of the macro's at every corner
at codes 0, 1, 3 and 7) and the address-pulse record are of designs before the decoder, ATD
and timing block were drawn, and the drift, trim sweep, CE and WE pulse, `make crossings` and
plain-deck records of 6dfcdac or earlier. None of them was repeated on the present design.

## Plots

`doc/read_tt.png` is generated by `benches/plot_read.py` from the measuring transient of the
search bench at tt in an earlier design (schematic slice); `make demo` makes the same plot
of its own run. `doc/colslice.png` is generated by `layout/plot.py` from the drawn slice
(`make layout-plot`). The datasheet's plots (`doc/read_ss_cold.png`,
`doc/wake_ss_cold.png`, `doc/butterfly_fs_hot.png`, `doc/timing.png`, `doc/code.png`,
`doc/failure.png`) and its table of rows (`doc/rows.rst`) are generated by `doc/plots.py`
and `doc/rows.py` through `make datasheet`, from the clean-clone CI run of cc277c9 and from
`make model-records` on c35643a.
