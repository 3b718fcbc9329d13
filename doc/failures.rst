Design failures
===============

Each failure met while building the first cut, with the run that showed it. Runs named
"scratch" were block or macro decks outside signoff, at the corner given; the others are
``signoff sim signoff/fesram.toml BENCH --corner C``.

Read SNM under the limit at fs_hot
----------------------------------

- Symptom: the first cell (pull-down 0.3/0.13, pull-up 0.15/0.2) gave a read SNM of
  106 mV as mean minus three sigma over 30 samples at fs_hot, under the 110 mV limit.
- Cause: the cell ratio was too low against a slow, minimum pull-up at fast n and slow p.
- Fix: access 0.2/0.13, pull-down 0.35/0.13, pull-up 0.4/0.3. The row now holds at every
  corner, worst 144.7 mV at fs_hot.
- Run: snm bench at fs_hot, 50 samples.

SEQ never released
------------------

- Symptom: in the first macro transient SEQ stayed high and Q never moved.
- Cause: timing.sp named an internal node ``sae`` and drove the port ``SAE`` from its
  inverse. SPICE names are not case sensitive, so both drivers fought on one node.
- Fix: the internal nodes are ``sense`` and ``sensen``.
- Run: scratch macro deck at tt, code 3.

Word line on for 0.8 ns after release
-------------------------------------

- Symptom: at tt, code 3, the word line stayed on 0.78 ns and the low bit line fell to
  0.1 V, so the split was never frozen at release.
- Cause: DLY reached WLEN through the release latch and three more stages, and the
  word-line drivers were NOR3 gates with three PMOS in series.
- Fix: DLY acts on WLEN in one complex gate, the drivers are NOR2 gates on a strong
  enable inverter, and SEQ waits for WLEN to fall.
- Run: scratch macro deck at tt, code 3.

Operating point failed at ss_cold
---------------------------------

- Symptom: "Transient op failed, timestep too small" on the whole macro at ss_cold.
- Cause: the trim capacitors switched out by their transmission gates had no DC path,
  and at -40 C the junction leakage left them undetermined.
- Fix: each switched-out unit is tied to VDD by a small PMOS, which is also the level of
  the reset ramp, so a unit joins without charge sharing.
- Run: scratch block operating points at ss_cold, trim_delay alone.

Unequal trim steps
------------------

- Symptom: delay against code rose 59, 87 and 225 ps for T0, T1 and T2 alone at tt, where
  equal units should give 1, 2 and 4 steps.
- Cause: the on resistance of the narrow transmission gates against the step time kept the
  larger groups from following the ramp.
- Fix: the switches are sized with their group (0.4, 0.8 and 1.6 um), and the steps are
  equal within 10% at tt and ss_cold.
- Run: scratch trim_delay deck at tt and ss_cold, codes 0 to 7.

Cells and sense latches balanced at the operating point
-------------------------------------------------------

- Symptom: the standby transient drew 2 mA from VDD and 5.6 mA from VDDA for its first
  1.8 ns, and a node set line left row 15 of every column holding the wrong data.
- Cause: the operating point solved the cross-coupled pairs to their balanced point; the
  node sets were dropped when gmin stepping took over.
- Fix: every bench holds each cell and each sense latch at a set level with ``.ic`` while
  the operating point is solved, then releases them.
- Run: standby bench at ff_hot; search bench at tt.

Word line on before ATR when CE rises
-------------------------------------

- Symptom: in the CE pulse case at tt the read after CE rose had no split at release but
  still read right, and its access time was the slowest of the bench.
- Cause: CE rising enabled WLEN and the trim ramp 0.5 ns before ATR rose, so a word line
  pulse developed the lines, and the short CE pulse then left the ramp partly discharged.
- Fix: ATR is held high whenever CE is low, so every stage rests until the CE pulse ends.
- Run: search bench at tt.

Standby over the limit at ff_hot
--------------------------------

- Symptom: 1.20 uA from both supplies at ff_hot, 0.93 uA of it from the periphery.
- Cause: minimum-length PMOS leak 4.3 nA/um at ff_hot, and the word-line drivers, timing
  drivers and sense amplifiers hold tens of micrometres of them off in standby.
- Fix so far: periphery PMOS at 0.15 um (2.2 nA/um, 13% less drive at ss_cold), stacked
  minimum NMOS in place of long NMOS in the delay chains, and the sense amplifier's standby
  PMOS at 0.15 um. The figure is 1.12 uA, so the row stays open in signoff/pending.
- Run: standby bench at ff_hot, three times.

Sense amplifier outputs too close to the latch
----------------------------------------------

- Symptom: a current-mirror stage feeding a set-reset latch directly gave 36 mV at the
  detector for 100 mV of split at tt, so the latch never set.
- Cause: with the bit lines near VDD the low output only reaches about CM - Vgs (0.6 V).
- Fix: a cross-coupled regeneration pair on the two outputs, enabled one and two gate
  delays after SAE, with equal inverters between the outputs and the latch.
- Run: scratch sense amplifier delay deck at tt.

Sense amplifier offset from its own structure
---------------------------------------------

- Symptom: separate tails gave about 10 mV of offset sigma alone, the regeneration NMOS at
  0.26 um gave 8.9 mV, and the uneven load of the Q driver on one detector gave 5 to 7 mV of
  systematic offset.
- Cause: each of these mismatches acts while the latch decides.
- Fix: one shared tail, regeneration NMOS at 0.5 um, and a 0.3 um gate on the lighter
  output. The offset sigma is 9.7 mV at tt over 50 samples.
- Run: sa_offset bench at tt, 12 and 50 samples.

Bias start boost kicked VB at the end of the pulse
--------------------------------------------------

- Symptom: VB went to 0.93 V against a final 0.69 V when the boost pulse ended, and the
  opposite order of its switches undershot to 0.61 V.
- Cause: the copied diode and the copied feed stopped at different times.
- Fix: the copied diode is split in two halves that stop one stage before and one stage
  after the feed, so the two kicks cancel. VB settles within 5% in 1.0 ns at ss_cold.
- Run: scratch bias deck at ss_cold with 16 amplifiers.

Code 0 failed with every bit wrong at warm corners
--------------------------------------------------

- Symptom: at tt, ff_hot and fs_hot the search failed code 0 with all sixteen bits wrong,
  and Q glitched, while code 1 passed with 270 to 340 mV of split.
- Cause: at code 0 DLY rose about 0.33 ns (tt) after ATR fell, while WLEN, which rises
  through three PMOS in series, was still rising. WLEN peaked near 0.8 V, no word line rose,
  and the sense amplifier decided on zero split.
- Fix: an always-on base capacitor on the trim ramp (one 1.45 um cap_cmim) sets code 0 at
  0.44 ns (tt), 0.75 ns (ss_cold) and 0.30 ns (ff_hot), after WLEN is fully up.
- Run: search bench at tt (code 0 failed before, passes with 322 mV now); delay_code bench
  at tt, ss_cold and ff_hot.

Trim steps twice the planned split
----------------------------------

- Symptom: one code step gave 200 to 230 mV of split, against 110 mV in the plan.
- Cause: the 5.4 fF unit capacitor was sized before the cell read current was known.
- Fix: 1.2 um units of about 2.3 fF. A step is 49 ps at tt, 84 ps at ss_cold and 37 ps at
  ff_hot.
- Run: delay_code bench at tt, ss_cold and ff_hot.

Trim delay shortened at the highest codes
-----------------------------------------

- Symptom: with a 1 ns ATR pulse the delay at ss_cold rose to 1.02 ns at code 4 and then
  fell to 0.89 ns at code 7.
- Cause: the 0.6 um precharge device could not recharge the full ramp capacitance from 0 V
  inside the pulse, so the ramp started low and reached the inverter threshold early. At
  code 7 after a write the ramp could stay below the threshold through ATR, so DLY was
  already high when ATR fell and the read released with no development.
- Fix: the precharge device is 1.5 um wide at minimum length. Delay now rises by equal
  steps to 1.34 ns at code 7 at ss_cold.
- Run: delay_code bench at ss_cold, before and after.

Writes lost on the drawn slice at ss_cold
-----------------------------------------

- Symptom: on the extracted slice the search failed every code at ss_cold with all sixteen
  bits wrong, while the same sequence read right at tt and on the schematic slice.
- Cause: the write is enabled only after ATR from WE rising has ended, about 1.3 ns at
  ss_cold, so a 1.4 ns WE pulse left 0.1 ns of write. The schematic lines (10 fF of wire)
  flipped the cells in that time, and the drawn lines (20 fF) did not.
- Fix: the pin table's WE high minimum is 2.5 ns, and every bench writes at exactly that
  width. A longer sense window and a stronger SAE driver were tried first and did not help.
- Run: search bench at ss_cold on the extracted slice, three times.

SAE late on the drawn slices
----------------------------

- Symptom: with the extracted load on SAE (about 190 fF for 16 slices), SAE lagged SEQ by
  0.5 ns at ss_cold inside a 0.86 ns window.
- Cause: the SAE inverter was sized for the schematic's gate load and a 7 fF wire estimate.
- Fix: SAE driver 8 um and 4 um, SEQ driver 6 um and 3 um, and a sense window of seven
  stages of 0.5 um PMOS.
- Run: timing block alone with 16 drawn slices as load, at ss_cold; search bench at ss_cold.

Layout: wells, implants, vias and metal area
--------------------------------------------

- Symptom: LVS reported 28 PMOS bodies off VDD, and DRC reported pSD.b, M2.b, V2.a, V2.b,
  M3.b and M2.d on the first drawings of the slice.
- Cause: the well and substrate ties had no Metal1 to Metal2 via, the implants of mirrored
  rows were 0.08 um apart, shared tracks put vias 0.38 um apart, two tracks of one net left a
  notch, and the Metal2 drops were too short.
- Fix: a via on every tie, one implant box per row pair, a track shared only by contacts in
  one column or over 0.55 um apart, fill between tracks of one net, drops of at least 0.75 um.
- Run: signoff run signoff/colslice.toml, --only drc,lvs, on each drawing.

Slow first floorplan of the slice
---------------------------------

- Symptom: the extracted slice sensed in 0.87 ns against 0.40 ns on the schematic at tt.
- Cause: the periphery was 86 um tall, and the sense outputs carried 38 fF and 34 fF.
- Fix: tracks over the device rows and regrouped rows. The outputs now carry 17.7 fF and
  17.2 fF, and the periphery is 63.7 um tall.
- Run: colslice_read bench at tt.

Estimated loads refused by LVS
------------------------------

- Symptom: LVS of the drawn slice refused the two cparasitic bit-line loads in colslice.sp.
- Cause: the kit's wire load is an ideal element with no layout.
- Fix: the loads are gone from colslice.sp, and the macro simulates the extracted slice,
  whose bit lines carry 19.8 fF and 20.5 fF of wire against the 10 fF estimate.
- Run: signoff run signoff/colslice.toml.

Split under the limit at fs_hot on the drawn slice
--------------------------------------------------

- Symptom: the CI run on the drawn slice gave 29 mV of split at code 0 and 66 mV at the kept
  code 1 at fs_hot, under the 90 mV limit.
- Cause: the drawn bit lines carry twice the estimated wire, while the trim ramp's
  capacitance did not change, so each code gives about half the split it gave on the
  schematic.
- Fix: a second base capacitor on the ramp. Code 1 now gives 147 mV at fs_hot, and access at
  ss_cold is 4.10 ns. The unit capacitors were left as they are, because code 7 at ss_cold
  is already near the 4.5 ns budget.
- Run: CI search at fs_hot (before); search bench at fs_hot and ss_cold (after).

Split under the limit at fs_hot with mismatch
---------------------------------------------

- Symptom: the search with five fixed-seed mismatch samples at fs_hot kept code 1 in every
  sample and read right, but gave 74.5, 81.9 and 83.2 mV of split in three of them, under
  the 90 mV of bl_split. The trim sweep at ss_cold on the same design read code 7 in
  4.51 ns, just over the 4.5 ns budget.
- Cause: the trim delay's own mismatch. Within a sample the split moved together over every
  read, and ten samples of delay_code at fs_hot spread code 0 over 0.61 to 0.68 ns, about
  one step. Two base capacitors left too little split at fs_hot to absorb that.
- Tried: four replica cells into four times the capacitance, with a four times wider
  output inverter. The spread of code 0 fell to 16 ps over ten samples, but the units came
  out 17% short of four times, split at fs_hot fell to 105 mV without mismatch and to 76 mV
  with it, and two of five samples left Q undecided after the repeated read. Not kept.
- Tried: a third base capacitor. Every fs_hot sample then gave 149 to 254 mV, but code 7 at
  ss_cold read in 4.61 ns.
- Fix: the third base capacitor, with units of 0.9 um in place of 1.2 um, so that a step is
  0.060 ns at ss_cold instead of 0.080 ns and code 7 stays inside the budget. The five fs_hot
  samples now give 133 to 234 mV, and code 7 at ss_cold reads in 4.46 ns.
- Run: make mismatch-search and make trim-sweep, before and after (doc/records.rst).

Plain deck's operating point failed again
-----------------------------------------

- Symptom: the plain deck at ss_cold, default solver and no .ic, stopped at the operating
  point ("Transient op failed, timestep too small", every node NaN) on the design with three
  base capacitors, where it had solved on the design with one.
- Cause: not one block. The default solver solved the same deck with the earlier trim delay,
  with two base capacitors, at code 0 and at tt, and failed with method=gear. The trim
  delay's variants differ in DC only through the kit's capacitor model, whose 55 mOhm series
  resistor adds a node for each capacitor, so the default solver's operating point on this
  macro is fragile.
- Fix: a deck around the macro uses KLU, which solves the present design with no .ic. The
  plain deck carries ``.options klu``, and the README says so.
- Run: make plain with each variant of the deck, then with KLU (doc/records.rst).

Model's split twice the transistors'
------------------------------------

- Symptom: the model bench's first run at tt predicted 480 mV of split at code 1, where the
  macro read on the extracted slice gave 258 mV (split_check 264 mV against the sense
  bench's own splits). Access still agreed within 0.4%, because the sense delay moves little
  with split.
- Cause: the model held the word line up from its rise until release. The word line turns
  off when DLY rises, one stage after the trim delay ends, and SEQ lets go only after it has
  fallen, so the cells develop for about 0.3 ns at tt code 0, not until release.
- Fix: the periphery bench records the word line at code 7, and at a lower code the model
  starts the recorded fall sooner by the trim delay's difference, from wherever the rise has
  reached. The model also takes the worse of the two polarities, each line with its own
  capacitance and coupling, and the precharge devices' current while PRE_N rises. The split
  at code 1 is now 278 mV against 260 mV at tt.
- Run: signoff sim signoff/fesram.toml model --corner tt, before and after.

Periphery's operating point at ss_cold
--------------------------------------

- Symptom: the model bench's periphery deck stopped at ss_cold with "Transient op failed,
  timestep too small" (gmin and source stepping failed), at tt it solved.
- Cause: the same fragile operating point as the plain deck's, with the default solver.
- Fix: every block deck of the model bench runs with KLU, which solves it.
- Run: signoff sim signoff/fesram.toml model --corner ss_cold, before and after.

Flow stopped under make check
-----------------------------

- Symptom: in the clean-clone CI run of 074a45d the flow bench exited 1 ("No rule to make
  target ... 2_1_floorplan.sdc"), so the three flow rows gave no value. The same script had
  run clean from a shell and under signoff sim.
- Cause: the flow's make inherited MAKEFLAGS (-j2 -O and the job server) from the make check
  that runs the sign-off, and ORFS's targets broke under it.
- Fix: flow/run.py starts the flow with MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES
  removed; a test holds it, and the script ran clean under make -j2 -O.
- Run: .ci/run on a clean clone of 074a45d, then of the fix.

Word line slow to fall with a shared decoder footer
---------------------------------------------------

- Symptom: with NAND word-line drivers on one shared WLEN footer, the word line at ss_cold
  fell 0.4 to 1.1 ns after WLEN, so development ran on well past the trim delay.
- Cause: as WLEN fell, the selected row's NAND output had to charge the footer's node (the
  8 um footer and sixteen stacks) through its own small PMOS. A footer pull-up and per-row
  stacks both moved the load onto WLEN instead, which slowed the rise by as much as they
  saved.
- Fix: the NOR2 drivers stayed, with 3 um PMOS, a stronger enable inverter and a stronger
  WLEN gate whose ATR device sits at the output.
- Run: scratch periphery deck (the model's periphery deck at ss_cold and tt, code 1).

SEQ held by the window chain's slow reset
-----------------------------------------

- Symptom: after SEQ was taken from NOR2(WLEN, zn), SEQ fell 0.5 ns after WLEN at fs_hot
  instead of with the word line.
- Cause: zn waited for rd7, and each stage of the window chain was slow on both edges, so rd7
  was still low from the previous read's reset when the next release came.
- Fix: each stage is slow only on the edge that runs the window and fast on the edge that
  resets it.
- Run: scratch periphery deck at fs_hot, code 1.

Sense current after the decision
--------------------------------

- Symptom: the energy breakdown at tt showed the sixteen amplifiers drawing 2.1 to 2.7 mA for
  the whole sense window, long after Q had settled, and read energy stayed at 7.1 to 8.3 pJ
  against the 6 pJ budget.
- Cause: with one output held low by the regeneration latch, current runs from the diode
  loads through the input pair's common source into that output and the latch, so cutting
  the tail alone changed nothing. A self-timed cut that also opened the latch foot and
  equalized the amplifier again acted too late: its condition waited for the latch's slow
  side, and the extra devices and their wires in the drawn slice cost more switching energy
  than the cut saved.
- Fix: none kept. The cut was removed and the window shortened from seven stages to five,
  which with the rest of the rework gives 6.91 pJ at tt on the extracted slices. The 6 pJ
  budget stays open in signoff/pending.
- Run: make energy-breakdown and its script on three variants (tail cut 7.05 pJ, self-timed
  cut 7.83 pJ, self-timed cut with a stronger detector 8.29 pJ, all extracted), and a scratch
  copy of the breakdown's schematic deck with the amplifier's nodes saved.

Standby over the limit with the faster drivers
----------------------------------------------

- Symptom: standby at ff_hot rose from 0.83 to 0.97 uA, and then to 1.0014 uA, over the
  1.0 uA limit.
- Cause: wider minimum-length NMOS that sit off in standby (about 10 nA/um at ff_hot), the
  self-timed cut's detector, 0.15 um PMOS in the new PRE_N, SAE and word-line drivers, and
  then a regeneration foot whose lower device stayed on in standby.
- Fix: those PMOS at 0.2 um, the NMOS widenings undone where they bought little, and the
  self-timed cut removed. Standby is 0.896 uA at ff_hot.
- Run: standby bench at ff_hot (signoff sim, extracted and --schematic), and a scratch
  operating point of the periphery with each block on its own source.

Smaller split after an edge just after ATR falls
------------------------------------------------

- Symptom: with ATR after an address edge shortened to 0.52 ns at tt, the read whose address
  moves just after ATR falls developed 172 mV at sf_cold and 211 mV at tt, against 300 to
  350 mV in every other read.
- Cause: the row address reaches the decoder only once the latches open as WLEN falls, and
  the weak latch, predecoder and row NAND had not settled the new row when the shorter ATR
  fell, so its word line rose late.
- Fix: stronger address latches, predecode gates and row NAND gates; the case now develops
  295 mV at sf_cold and 353 mV at tt.
- Run: search bench at sf_cold and tt on the variant, before and after.

Q kept the old bit in the slice bench
-------------------------------------

- Symptom: with the self-timed cut, the slice's own read bench (colslice_read) read a 0 as 1
  at tt and ss_cold.
- Cause: first the cut came on an output inverter alone, during the common-mode dip as the tail
  turned on and before the set-reset latch had flipped; then en was gated through two PMOS in
  series and started regeneration too late for the bench's 0.6 ns window.
- Fix: the cut was removed (above); the amplifier is the landed one with a faster equalization
  release, regeneration enable and Q driver.
- Run: signoff run signoff/colslice.toml, before and after.

Bit lines kicked above the supply
---------------------------------

- Symptom: in the read whose address moves late in development the lines rose 120 mV above
  VDD at ss_cold, and every read starts development 35 to 60 mV above VDD.
- Cause: ATR rising ends the window through atrn, zn and SEQ, and a weak atrn inverter made
  that 0.75 ns at ss_cold, so the amplifier returned to VDD after precharge had ended and
  coupled onto floating lines. The 35 to 60 mV at every read is the faster PRE_N edge
  coupling through the precharge devices as they turn off.
- Fix: SEQ now follows ATR in three stages (zn), and atrn and the sense driver's pull-down are
  stronger. The figure bl_over_vdd_mv of the search bench prints the highest level; the
  30 mV aim is not met and stays in signoff/pending.
- Run: search bench at ss_cold, and a scratch copy of its measuring deck with the timing
  block's nodes saved.

Planted ATD fault no longer applied
-----------------------------------

- Symptom: the clean-clone CI run of c35643a was red: the fault atd_long_pulse ended in
  error, "1 out of 1 hunk FAILED", so the sign-off of fesram failed on its faults.
- Cause: the address pulse chains' PMOS went from 0.35 to 0.25 um, and the patch's context
  lines still named 0.35 um.
- Fix: the patch made again against the present cells/atd.sp, the same device drawn 3.5 um
  long. On a patched copy the model gives ATR 2.39 ns and access 5.23 ns at ss_cold, over
  the 4.5 ns of model_access.
- Run: .ci/run on a clean clone of c35643a; signoff sim signoff/fesram.toml model --corner
  ss_cold on the patched copy.

A slower PRE_N cost split
-------------------------

- Symptom: with the PRE_N driver's pull-up narrowed from 7 um to 2 um, the lines' rise over
  VDD fell from 66 to 89 mV to 27 to 52 mV over the corners, but the split at ff_hot fell
  from 401 to 308 mV; at 1 um the rise was under 30 mV at ss_cold and tt and the split at tt
  fell from 350 to 130 mV.
- Cause: a slow PRE_N rise keeps the precharge devices conducting after the word line has
  risen, so they feed the line that the cell pulls down. The late-edge read keeps 52 mV at
  ss_cold, because the amplifier's return to VDD ends just before the precharge turns off.
- Fix: none kept; the 7 um pull-up stays and the 30 mV aim stays in signoff/pending.
- Run: search bench at every corner on scratch copies of 3e1bb26 with the pull-up at 3.5, 2
  and 1 um (doc/records.rst, "A slower PRE_N rise").

A floating VDDP in the retention operating point
------------------------------------------------

- Symptom: at ss_cold the retention operating point put VDDAR at 0.46 to 0.48 V, under its
  0.55 V floor, with 3 to 6 nA drawn from VDDA, where the array at that corner leaks tens of
  picoamperes.
- Cause: with VDDP left floating on the leakage of the off header and of the periphery,
  ngspice's Newton, gmin and source stepping all failed, and its transient fallback left the
  cells part-way between their states (0.29 and 0.21 V), drawing crowbar current. A single
  slice run on for 2 us from that state settled back towards a held cell.
- Fix: the retention bench sets VDDP to 0 V for the operating point, its collapsed level
  within 13 mV at ff_hot, and fails when the log shows the transient fallback or when any
  cell does not hold. The rail is then 0.60 to 0.61 V at ss_cold.
- Run: scratch decks of the macro at ss_cold with VDDP floating and at 0 V; signoff sim
  signoff/fesram.toml retention_hold --corner ss_cold.

Oxide and long-channel leakage in the RET stage
-----------------------------------------------

- Symptom: the first cut of the RET stage drew 57 nA from VDD at ff_hot in retention, and
  standby rose from 0.900 to 0.967 uA, against the 1.0 uA limit.
- Cause: the delay's MOS capacitors sat with the supply across their oxide in one state or
  the other, and a pull-down drawn 0.5 um long to leak less leaked seven times more (1.9 nA/um
  at 0.13 um, 13 nA/um at 0.5 um at ff_hot).
- Fix: MIM capacitors in the delay, minimum-length narrow pull-downs and a stacked MAIN_N
  pull-down. The stage now draws 19 nA in retention and 18 nA in the active mode.
- Run: a deck of the RET stage alone at ff_hot in both states; signoff sim
  signoff/fesram.toml standby --corner ff_hot (0.927 uA).

A stale release after a write
-----------------------------

- Symptom: with the header in, one of the five mismatch samples of ``make mismatch-search``
  at ss_cold (sample 4) read two of the four write checks wrong (8 and 16 wrong bits): the
  read that WE falling starts gave no SEQ pulse and Q kept its old word. The word itself was
  written, since the bench's last read of word 0 was right.
- Cause: in a write, the trim delay fires about 0.5 ns before WE falling raises ATR. Its
  output then falls only after the ramp has recharged and three inverters have followed,
  about 0.6 ns at ss_cold, against an ATR pulse of about 0.7 ns. In sample 4 DLY was still
  at 0.26 V as ATR fell, so the release latch set at once, and the sense window had ended
  when the real release came with WLEN falling. DLY passed mid-supply 67 ps after ATR fell
  in sample 4, and 9 ps after in sample 1, which read right. The header only changed which
  mismatch each device drew; the race was there before.
- Fix: ATR (the trim delay's IN) now pulls the first output node low through a 0.6 um NMOS
  ratioed against the ramp's PMOS, so DLY falls three stages after ATR rises, without
  waiting for the ramp. The ramp's PMOS went from 0.3 to 0.4 um to win back the release time
  that the NMOS's drain adds. In a deck of the trim delay alone with the timing block as
  load (ATR falling, then rising 3.5 ns later, long after DLY fired; ss MOS at 1.08 V and
  -40 C with typical passives), DLY fell 376 ps after ATR rose against 556 ps before, and
  the release came 10 ps later (784 against 774 ps at code 1); with tt MOS at 1.2 V and
  27 C, 7 ps later. A first try, a NOR of the ramp and IN with a 0.6 um PMOS in series,
  cleared DLY as early (368 to 376 ps after ATR rose in scratch copies of samples 1 and 4)
  but delayed the release by 84 ps in the deck of the delay alone, and was not kept.
- Run: ``signoff sim signoff/fesram.toml search --corner ss_cold --samples 5`` on 3cfecb9;
  scratch copies of its measuring deck for samples 1 and 4, saving the timing block's nodes,
  with and without the first try; scratch decks of the trim delay alone with ss, tt and ff
  MOS for each variant; ``make mismatch-search`` with the fix: every sample at ss_cold and
  fs_hot read right, sample 4 at ss_cold in 3.718 ns.

Operating point of the ss_cold mismatch samples
-----------------------------------------------

- Symptom: with the trim delay's clearing device in, the measuring transient of sample 4 of
  ``make mismatch-search`` at ss_cold stopped at its operating point ("Transient op failed,
  timestep too small", after dynamic gmin, true gmin and source stepping had failed). A
  plain ``op`` of the same deck, which leaves out the ``.ic`` lines, solved in 19 s.
- Cause: not the circuit's DC solution, which the clearing device leaves as it was (ATR
  high, the ramp at VDD and DLY low whether or not xo1r conducts). Which sample failed moved
  with changes that keep the solution: with the first try of the fix (a series PMOS) sample
  4 solved, and with each sense latch held by its bit node alone in place of both nodes,
  sample 4 solved and samples 1 and 2 failed in their search transients. The warnings of
  gmin stepping named internal nodes of the slices' transistors (#GP, #NOI) and
  sense-amplifier nodes. No cause in the circuit was found.
- Fix: a bench that holds the sense latches starts its transient again from a second deck
  when the operating point fails: the same circuit and start state, with each latch held by
  its bit node alone (``retry_deck`` in benches/macro.py), and its stderr says so. Each
  sample solved one way or the other, and where both solved (samples 3 and 5) every figure
  agreed to the printed digit. Tried and not kept: 10 TOhm from every node to ground
  (``.options rshunt=1e13``) solved samples 1 and 4 in scratch decks, then failed sample 1's
  search transient in ``make mismatch-search``; node sets from the free operating point
  solved sample 4 but not sample 1; ngspice's transient operating point (``optran``, 10 ps
  steps for 5 ns) ended with ATR at 0.69 to 0.71 V and Q0 at 0.12 to 0.16 V, not a DC
  state.
- Run: ``make mismatch-search`` at ss_cold with each way of holding the latches; scratch
  copies of the sample decks with a 0.2 ns transient; ``make mismatch-search`` at ss_cold
  with the second deck: sample 4's measuring transient started again from it and read
  right, and the five samples gave the figures of the two runs before.

A planted fault that stopped its bench
--------------------------------------

- Symptom: in the clean-clone CI run of c3966e8 the faults check failed for
  retention_diode_gate: with the retention diode cut, retention_hold exited with "99 cells do
  not hold at the operating point" in 16 of 25 runs, so row retention_rail gave no value
  rather than failing. In the same run row hold_snm_0v5 stopped because its deck never uses
  the corners' VDD.
- Cause: the hold bench treated any cell that did not hold as a broken operating point,
  even with the rail collapsed, where the cells are not asked to hold. The snm_hold deck
  holds the array at 0.50 V at every corner, and the row did not say so.
- Fix: the bench stops on a lost cell only with the rail at or above the 0.55 V floor; under
  it, the rail and the count of lost cells (cells_lost) are its figures. The row's reason
  now says that the corners set the process and temperature, not the supply.
- Run: the clean-clone CI of c3966e8; that of 9c9346f passed all four faults, and hold_snm_0v5
  at every corner (161.6 mV at sf_cold, the least).

The RET input stage's buffer drove its own input
------------------------------------------------

- Symptom: LVS of the first drawn retention stage found one net fewer in the schematic than
  in the layout: the pin RET carried the gates that the buffered node was meant to drive.
- Cause: cells/ret_stage.sp named the buffered node ``ret`` beside the pin ``RET``. SPICE
  node names ignore case, so the second inverter of the input stage drove the pin, and the
  two inverters formed a latch on RET that its driver had to overturn at every edge. Every
  macro bench since the retention mode simulated that latch.
- Fix: the buffered node is ``retd``. No other block has an internal node that equals one of
  its ports but for case (a scan of every subcircuit in cells/).
- Run: ``signoff run signoff/ret_stage.toml`` on the first drawn stage (LVS failed); the
  same after the rename, LVS matched.

Drawn leaves that broke the macro
---------------------------------

- Symptom: with the drawn ATD in the macro, single-bit address changes read the previous
  word (36 wrong bits in retention_misuse at ss_cold) while its chain PMOS were 0.18 um on the
  schematic that the macro still used; once the drawn ATD itself was in, the read whose address
  moves just after ATR falls released with a 60.6 mV split at ss_cold. With the drawn timing
  block in, three of the search bench's four writes wrote nothing at ss_cold. With the drawn
  decoder in, no word line rose after an address change at tt (8 wrong bits at every code of
  the power-up search), and with its latches resized a write whose address moves 0.5 ns after
  WE falls left Q undecided at ss_cold.
- Cause: slow nodes drawn with more wiring than their schematic was sized for: the ATD's and
  the write qualifier's chains and the decoder's latch outputs (12 to 28 fF through two
  series 0.4 um PMOS). Each block passed its own rows, which did not hold the case that broke.
- Fix: the three blocks were resized for their wiring and went into the macro together
  (next note). The decoder's bench holds the address change (row word_line_after_address).
- Run: the search bench at ss_cold and tt and retention_misuse at ss_cold with each block's
  layout key in signoff/fesram.toml; a transient of the macro at tt with the word lines saved.

Decoder latches closed on the old address
-----------------------------------------

- Symptom: with the ATD, timing block and decoder extracted like the other leaves, the search
  bench failed at every corner (tt 40 wrong bits and 8 glitches, ss_cold 180, ff_hot 32,
  sf_cold 40, fs_hot 32, ss 1.08 V 85 C 172). At tt a read from word 0 to 15 with A0 1.35 ns
  behind A1 to A3 kept word 14 on Q, and the read after a write whose address moves to word 1
  as WE falls returned word 5. At ss_cold no write wrote.
- Cause: an address edge that lands as WLEN rises finds the latches closing and reaches the
  decoder only when its own ATR pulse opens them again. The drawn latches (two 0.4/0.2 um PMOS
  in series into 12 to 17 fF, the PMOS half opened by a second inverter into 35 fF) and
  predecoded lines (24 to 34 fF) took longer than that pulse, so the latches closed on the
  old bit and the old row rose again. Writes: in the drawn timing block WEN rose 1.06 ns after
  ATR fell at ss_cold (wen0's 0.6 um series PMOS into 10 fF), so WEN was high for 0.67 ns of
  a 2.0 ns WE.
- Fix: latch stacks of 1/0.15 um PMOS and 0.8 um NMOS; predecoders of 0.8 um and inverters
  of 3/1.5 um; latch clocks from two inverters on WLEN that open in two fast stages and close
  a few tenths of a nanosecond after WLEN rises, in place of the enable's second inverter.
  The ATD's chains went to 0.18 um and its CE delay to 0.15 um, which the faster decoder
  now allows, and its address buffers' PMOS to 0.9 um; the timing block's write-enable path
  doubled and its qualifier chain went to 0.45 um.
- Tried and not kept:
  - the latch sizes with a buffered latch clock and the ATD at 0.25 um: every late edge read
    right, but at ss 1.08 V 85 C access was 4.83 ns and one write failed (not looked into);
  - the same with the ATD at 0.18 um: late edges as WLEN rose left the intermediate row's
    word line at 0.26 to 0.34 V after ATR fell at tt;
  - WLEN itself on the latch clocks, with the word-line PMOS at 0.15 um and the ATD buffers'
    NMOS at 0.45 um: 4.49 ns at ss 1.08 V 85 C. The last two failed DRC in the drawn rows
    (pSD.b and M1.b, NW.d and Gat.d), and without them the 9 um of latch gate on WLEN slowed
    its fall by 0.07 ns and SEQ by 0.1 ns at ss 1.08 V 85 C;
  - the trim delay's output PMOS at 0.6 um, 35 ps sooner at ss 1.08 V 85 C, and too little
    to keep;
  - the ATD's ATR driver at 2.4 um (ATR shorted to VSS in the drawn row), and wrn's NAND
    widened in the drawn qualifier row, whose extraction Magic did not finish.
- Run: the search bench at every corner and at ss_hot (benches/crossings.toml) before and
  after; scratch periphery decks (the five blocks extracted, the slices as loads) sweeping
  the late edge at tt, ss_cold, ff_hot, sf_cold, fs_hot and ss_hot for each variant;
  ``signoff run`` of the three block configurations.

Release latch left set by a short ATR
-------------------------------------

- Symptom: with the decoder and ATD above, ``make late-edge`` read 12 wrong bits at ss_cold in
  the read from word 15 to 0 with A3 2.4 ns late: Q kept word 8. Every other corner read right.
- Cause: A3's edge came just before the first read's release, and its ATR pulse lasted 0.7 ns.
  The release latch is reset by ATR through xr1n, then 0.15 um wide, which pulled rel down to
  only a third of the supply before ATR fell, so the latch stayed set and the window chain ran
  out. The second read then had no sense window at all. A scratch periphery deck of the
  original schematic ATD, timing block and decoder did the same at 2.2 to 3.0 ns, so the
  fault came with the first cut; the drawn ATD's shorter pulse brought it into the sweep.
- Fix: xr1n 0.5 um. The periphery deck released with a full window (1.19 ns) from 2.2 to 2.8
  ns late at ss_cold, and ``make late-edge`` read right at every corner.
- Run: ``make late-edge`` at ss_cold; scratch periphery decks with rel, relb, rd5, zn and the
  trim delay's nodes saved.

A late A3 edge whose ATR did not recharge the trim ramp
-------------------------------------------------------

- Symptom: at ss_cold, a read from CE rising on word 15 whose A0 to A2 fall 8 ns later and A3
  2.15 to 2.25 ns after them read 8 of the 16 bits of 0x5555 wrong, and 2.1 ns released
  with 85.6 mV of split: no word line rose in the second development. At a 50 ps step, as
  the macro benches run, every such read from 2.0 to 2.4 ns read right, and so did the same
  sweep after an ordinary read of word 15 (the main transient of ``make late-edge``) at
  20 ps; with the node shunts left out and reltol 1e-4, 2.2 ns read right at 20 ps. The fault
  sat on a margin that the step, the shunts and the read before it moved.
- Cause: three bits falling together gave ATR 0.91 ns wide at half the supply with a peak of
  1.05 V; A3 alone gave 0.63 ns and 0.84 to 0.89 V, although the two bits' own pulses were
  equally wide (0.54 and 0.56 ns). sumx, the NOR of the pulses, fell more slowly through one
  NMOS and rose sooner after A3's pulse (0.25 ns against 0.34), whose PMOS is the bottom of
  its series stack (read from the waveforms, not isolated). Landing after the first read's
  DLY had risen, that pulse had to recharge the trim ramp from 0 V, but the enable NOR's
  0.6 um xen3 pulled en only to 0.32 V within it. The ramp came back to 0.72 V, DLY fell late
  and rose again 0.44 ns later, WLEN reached 0.72 V for 0.3 ns, and the release latch, set by
  DLY, released the amplifiers onto lines with no split (9.7 to 12.9 mV).
- Fix: xen3 at 2.4 um (two fingers), and xen1 and xen2 at 3.2 um for the rise of en that
  xen3's drain slowed. xen3 alone cost access: the search read in 4.511 ns at ss 1.08 V 85 C
  (4.484 before) and 4.370 ns at ss_cold (4.344). In a schematic trim-delay deck at ss_cold,
  code 1, xen3 at 2.4 um delayed IN falling to OUT rising by 21.5 ps, and with xen1 and xen2
  at 3.2 um it is 2 ps sooner than at first; a pulse on IN peaking at 0.75 V then recharges
  the ramp to 1.12 V, where 0.6 um left it at 0.01 V (0.19 V for a 0.86 V pulse). In the
  macro the word line now stays on 0.90 ns after CE rises at ss_cold, against 0.94. The reads
  from CE then read right from 2.0 to 2.4 ns at every corner and at ss 1.08 V 85 C, with at
  least 438.8 mV of split (ss_cold); the search read in 4.32 ns at ss_cold (clean-clone CI of
  cc277c9) and in 4.456 ns at ss 1.08 V 85 C.
- Run: a scratch macro deck of 0d6d5ee at ss_cold with ATR, sumx, the pulses, en, the ramp,
  DLY, WLEN, rel and SEQ saved, at 20 and 50 ps, reltol 1e-4 and 3e-4, with and without the
  shunts; ``signoff sim signoff/fesram.toml late_edge_ce --corner ss_cold`` on 7a4ed1d and on
  the fix; the schematic trim-delay deck over xen1, xen2 and xen3; the main late-edge
  transient at the six corners and the search at ss 1.08 V 85 C on each form of the fix, the
  search at ss_cold on the first, and on cc277c9 ``make late-edge`` and its clean-clone CI.

Operating points that took minutes or failed
--------------------------------------------

- Symptom: the clean-clone CI of e7c7cdc failed. The search bench at ff_hot ran out of its
  40 minutes: the operating point of its measuring deck failed dynamic and true gmin
  stepping and solved by source stepping after about ten minutes. At sf_cold the search
  deck's operating point failed every method and solved on the retry deck, 13 minutes for
  the search, and the measuring deck's failed on both decks ("timestep too small" at the
  initial time point), so the bench exited 1.
- Cause: not found. The failures came with the decoder, ATD and timing block extracted and
  resized; the circuit's state is set by .ic on every cell and sense latch, and ngspice
  reported a singular matrix at a sense latch's foot and at internal nodes of PSP devices.
- Fix: every macro deck puts 1 TOhm from each node to ground (.options rshunt=1e12, as the
  model bench's block decks already did), except those of standby and retention hold, whose
  currents in nA it would raise by a few nA. Dynamic gmin stepping then solved the ff_hot
  measuring deck in 82 s. The search bench took 10.4 CPU minutes at ff_hot (17.7 before),
  with access and split unchanged to the printed digit and the highest bit line 0.4 uV
  higher, and 11.3 at sf_cold, where it read every bit right (access 3.41 ns).
- Still costly: shunted, the search's measuring deck at tt, both of its decks at 0.9 V and
  the model's read at ff_hot fail dynamic and true gmin stepping and solve by source
  stepping. The 0.9 V search deck cut
  to 0.3 ns took 504 s shunted, 114 s unshunted (gmin stepping solved), and 90 s shunted and
  66 s unshunted with gmin stepping skipped (``.options gminsteps=0``); with gmin stepping
  skipped, the ff_hot measuring deck took 73 s, but the sf_cold search deck failed source
  stepping either way (224 s shunted). Over the macro decks of the clean-clone CI of ac23ebf,
  each cut to 0.3 ns and shunted with gmin stepping skipped, source stepping solved every
  deck at tt, ff_hot and fs_hot and all three wakes in 25 to 96 s, and failed the model's
  reads at ss_cold and sf_cold and the misuse deck at ss_cold after 176 to 286 s (the search
  decks at ss_cold, sf_cold and 0.9 V were stopped unfinished). No one setting was quickest at every deck, so the
  shunt alone was kept: the 0.9 V search took 23.9 CPU minutes of its 40 and the model
  bench at ff_hot 12.6 of its 20.
- Seen again: in the clean-clone CI of cc277c9 the model bench's read deck at sf_cold failed
  its operating point after 10.8 minutes and solved from its retry deck, so the bench used
  17.3 of its 20 minutes; its time-out is now 30 minutes, and the search's 60 (README, "Bench
  cost").
- Run: ``signoff sim signoff/fesram.toml search`` at ff_hot and sf_cold before and after;
  the decks of the clean-clone CI of ac23ebf cut to 0.3 ns, with and without the shunt and
  gmin stepping.

Two checks that stopped seeing the drawn blocks
-----------------------------------------------

- Symptom: in the clean-clone CI run of 72a34ac the model bench stopped at sf_cold ("delay:
  ngspice exited with 1"): the transient's operating point of one mismatch sample of the delay
  deck (sixteen copies of the trim delay, timing block and decoder) failed. In the same run
  the planted fault retention_diode_gate was not caught: retention_rail passed with it.
- Cause: the delay deck now holds sixteen copies of the extracted trim delay, and one seed at
  sf_cold had no operating point that ngspice found. The fault patched cells/array_switch.sp,
  which the macro no longer simulates once the switch is drawn and extracted.
- Fix: a block deck of the model bench whose operating point fails runs once more with 1 TOhm
  from every node (``.options rshunt=1e12``), and says so on stderr; a scratch copy of the
  failing sample solved with it, while more gmin and source steps did not. The fault now
  patches layout/array_switch.py and the schematic alike (LVS still matches), and
  retention_hold at ss_cold then gave a rail of 0.008 V in all five samples.
- Run: the clean-clone CI of 72a34ac; the failing deck and its variants in scratch copies;
  retention_hold at ss_cold on a patched copy; the clean-clone CI of c00304e.

First cuts of the leaves drawn as generic rows
----------------------------------------------

- Symptom: drawn entirely as layout/draw.py rows, every leaf with a slow chain missed its own
  row or its schematic by far: the bias start pulse 2.6 ns against 0.8 ns, the trim delay's
  code 0 0.91 against 0.47 ns at tt, ATR 0.92 and 1.08 ns at ss_cold against 0.53 and 0.66,
  the sense window 6.08 against 1.04 ns, the clamps' release 20.8 against 13.7 ns. The
  retention stage's first cut also failed DRC NBL.a beside a tie at the start of a row.
- Cause: each net of a row gets its own Metal3 track and Metal4 trunk, 5 to 28 fF, on chain
  nodes sized for 1 to 2 fF; tracks of a stage's input and output run side by side. The tie
  gap that draw.py meant to leave (0.45 um) was never applied, because its test compared a
  name with a tuple's members.
- Fix: the chains drawn by hand as compact rows joined on Metal1 and poly (doc/records.rst,
  "The leaves drawn"); draw.py now says that ties stand 0.25 um from their neighbours, and the
  block scripts keep ties off the left end of a well's lowest row.
- Run: ``signoff run signoff/BLOCK.toml`` on each first cut and each redraw, with
  ``signoff sim ... --schematic`` for the schematic's figures.
