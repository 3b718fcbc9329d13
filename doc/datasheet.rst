fesram datasheet
================

fesram is a 16-word by 16-bit asynchronous SRAM macro for IHP SG13G2, built on the kit's
sg13_lv devices for the always-on domain of a low-power microcontroller. It runs from 1.08
to 1.32 V and -40 to 85 C. A read starts at any address edge, a rising chip enable or either
edge of write enable, with no clock, and Q holds the word until the next read decides.

The column follows the dynamic bit-line loads and address transition detection of Miyaji et
al., "A 25-ns 4-Mbit CMOS SRAM with Dynamic Bit-Line Loads" (IEEE JSSC, October 1989,
sections II.A and II.B). We use a 6T cell, one sense stage a column and a sense delay that
is trimmed by a 3-bit code. The code comes from a search that runs at power-up in a small
logic block beside the macro.

Unless a figure says otherwise, it comes from the sign-off run of the clean-clone CI of
commit cc277c9, on the macro with its sixteen column slices and all ten other leaves
extracted from their drawn layouts (capacitance only). We call that source "extracted"
below.

Read
----

Every read runs the same sequence, whatever edge started it.

- Address transition detection. An edge on any of A[3:0] fires that bit's own pulse, and a
  rising CE and both edges of WE fire pulses of their own. The NOR of the seven pulses is
  ATR. ATR is also held high while CE is low.
- Precharge under ATR. While ATR is high the bit lines are precharged and equalized to VDD,
  the sense amplifiers are equalized with their tails off, every word line is held low and
  the trim delay rests. The row decoder settles under this cover.
- Development. When ATR falls, the word-line enable rises and the addressed row pulls one
  line of each pair down against the two weak loads. The same edge starts the trim delay, a
  ramp that four copies of the cell's read path discharge in parallel, so that the mismatch
  of any one copy moves the release of every column by a quarter as much. At code 0 the ramp
  carries only its own capacitance, and T switches in capacitor units in groups of 1, 2 and
  4, so the development time follows the cell current over process, supply and temperature,
  and each code adds one equal step.
- Release. The delay's edge turns the word line off in one stage and sets the release latch
  (OFQ), which can set only while ATR is low and cuts the loads. Sense equalization (SEQ)
  lets go two stages after the word-line enable falls, and the sense enable follows one
  stage later. The split is frozen at this instant, which is where the specification
  measures it. An address edge that comes during the sense window ends it three stages after
  ATR rises.
- Sense and latch. The current-mirror amplifier, with a regeneration pair behind it, drives
  a set-reset latch from both of its outputs, so equal outputs keep the old bit and a
  repeated read of one word does not glitch Q. After the sense window the tail turns off,
  OFQ resets and the loads hold the bit lines at VDD until the next ATR.

An edge that arrives during a read starts a new one, and Q then settles to the new word
within the access time counted from that last edge. The row address is latched while the
word line is on, from a few tenths of a nanosecond after the word-line enable rises until it
falls. An edge that lands as the word line turns on therefore still reaches the decoder at
once, and a later one reaches it only after its own ATR pulse has turned the word line off.
``make late-edge`` on cc277c9 reads right with the last address bit up to 2.4 ns behind the
others, at every corner and at ss 1.08 V 85 C, and so does each read from CE rising whose A3
falls 2.0 to 2.4 ns (in 0.05 ns steps) behind A0 to A2, across the word-line enable's rise at
ss_cold, with at least 438.8 mV of split at its release.

.. figure:: read_ss_cold.png

   The last read of the search bench's measuring transient at ss_cold (word 0xAAAA to
   0x5555, every address bit falling), code 1, extracted. Access is 4.28 ns; the slowest
   read of that bench, 4.32 ns, is the read after a write whose address moves 0.5 ns after
   WE falls. Made by ``doc/plots.py read`` from the clean-clone CI run of cc277c9.

Write
-----

- WE rising fires ATR, which precharges the columns. The write itself is enabled by a copy
  of WE delayed past the rise of ATR and gated by ATR low, so a write whose address moves
  together with WE never reaches the old row.
- Once ATR has fallen, with CE and WE high, the word line of A is on, OFQ is held set (loads
  cut), precharge is off, and each column's driver pulls BL or BLB low from its D bit.
- WE falling ends the write and fires ATR again. At ss_cold the word line turns off about
  0.85 ns after WE falls and the drivers' enable about 1.3 ns after it, while ATR still
  holds the precharge on (a scratch deck of the drawn periphery on commit 85ecf4d, not
  kept in the repository). The columns are then precharged and the word just written is read
  back onto Q (write recovery), with the timing of an ordinary read. The row address stays
  latched until the word line is off, so an address that moves as WE falls does not reach
  the written word.

Bit-line loads
--------------

Each bit line has a weak PMOS load to VDD, 0.15 um wide and 3 um long, whose gate is OFQ.
The loads conduct between reads and through development, and OFQ cuts them from release
through the sense window and during a write. Cutting them at release changed split and
access by under 1% against never cutting them (``make loads``). ``make loads-hold`` reads a
row, idles 1 us with fifteen or sixteen cells of a column leaking onto one line, and reads
again, with the loads and with OFQ held high (loads held off) in the same transient, at
every corner (read path of commit 6dfcdac):

- After a read, the low line is back within 10 mV of VDD 19 to 28 ns after the sense window
  ends (27.6 ns at fs_hot). With the loads held off it never got there before the next edge.
- Over the 1 us idle at ff_hot the lines drooped at most 1.8 mV with the loads, against
  416 mV for the line the cells pull and 164 mV for the other with the loads held off.
- The loads cost split: held off, the first read developed 8 to 11% more (252 against
  231 mV at tt, 205 against 189 mV at fs_hot), because they conduct through development.
- The read after the idle was right in every case, with the loads or without; for idles up
  to 1 us the precharge alone restores the lines. The loads keep idle lines at VDD, within a
  few mV at ff_hot, where a held-off line drifts by hundreds of mV.

Retention
---------

With RET high the periphery is switched off and the array holds its data on a lowered rail.
The periphery (decoder, ATD, trim delay, timing, bias, loads, write drivers and sense
amplifiers) runs on VDDP, fed from VDD through a thick-oxide header of 1600 um in 0.45 um
and a weak one of 32 um beside it. The array runs on VDDAR, fed from VDDA through a 4 um
header and, in retention, through a thick-oxide PMOS diode alone. A RET stage on VDD drives
the header gates and the clamps, one NMOS on each word line and one on each Q.

- Entering: RET rising turns both headers and the array header off and clamps every word
  line and every Q low at once. As the main header's gate rises, VDDP first rises with it,
  by up to 78 mV over VDD at the corners of the wake bench (commit 3cfecb9, before the
  periphery was drawn); it then decays on the
  periphery's leakage, and VDDAR falls to where the array's leakage is what the diode
  passes.
- Waking: RET falling turns on the weak header, the array header and releases Q. The main
  header follows after a delay in the RET stage, and its gate falls over a few nanoseconds.
  The word-line clamps let go once an inverter on VDD sees VDDP up, and a delay after, when
  the precharge has restored the bit lines. Q is undefined until the first read.
- CE must be low from 1 ns before RET rises until 20 ns after RET falls (the wake time).
  The wake bench (retention_wake) applies both minima exactly: it wakes from the settled
  retention state and reads all sixteen words from CE rising 20 ns after RET falls, then
  enters again 1 ns after CE falls, straight after a write that overturned word 10, and
  reads that word and its neighbours 20 ns after the second wake, with no wrong bit at
  ss_cold, ff_hot and fs_hot in the clean-clone CI of cc277c9. On commit 3cfecb9, before
  the periphery was drawn, VDDP reached 90% of VDD 11.3 ns after RET fell from the settled
  state at ss_cold and the word-line clamps let go at 15.9 ns; those times were not taken
  again with the drawn leaves. Smaller minima have not been tried, so these are the
  figures to design to.

.. image:: wake_ss_cold.png
   :alt: RET falling, VDDP and VDDAR coming back, the word-line clamp letting go and the first reads at ss_cold

The retention figures of the sign-off are in Results. The current in retention at ff_hot
misses its 0.25 uA budget, because the cells leak about 0.85 nA each at that corner
whatever their rail.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - A[3:0]
     - in
     - word address, any edge starts a read
   * - CE
     - in
     - chip enable, active high. Rising starts a read, and low holds every bias off
   * - WE
     - in
     - write enable, active high. D is written into the word at A, and WE falling starts a
       read of it
   * - D[15:0]
     - in
     - write data
   * - RET
     - in
     - retention, active high, from the always-on domain. CE must be low before RET rises and
       stay low until the wake time after RET falls
   * - T[2:0]
     - in
     - trim code of the sense delay, static, from the power-up search
   * - Q[15:0]
     - out
     - read data, held between reads, rated into 10 fF
   * - VDD
     - supply
     - always-on supply, 1.08 to 1.32 V: the RET stage, and the periphery through its header
   * - VDDA
     - supply
     - array (cells and their n-well) through the array switch, equal to VDD
   * - VSS
     - supply
     - ground

Every transistor bench applies these limits exactly, at every corner from 1.08 to 1.32 V
and -40 to 85 C.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Evidence
   * - CE low width
     - at least 0.3 ns
     - the search bench pulls CE low for exactly 0.3 ns during a read at every corner, and
       the read after it is right
   * - WE high width
     - at least 2.0 ns
     - the search bench writes five words at exactly this width at every corner, and
       ``make late-edge`` four more whose address moves as WE falls or up to 0.5 ns after
   * - A and D set-up to WE rising
     - at least 0.1 ns
     - the search bench writes word 0 at this set-up and word 15 with A moving together
       with WE, at every corner
   * - A hold after WE falling
     - at least 0 ns
     - the search bench moves A as WE falls, and 0.5 ns after it, at every corner, and
       ``make late-edge`` 0.1 and 0.3 ns after it
   * - D hold after WE falling
     - until the read that WE falling starts has put the written word on Q
     - D that moves as WE falls is written in place of the data held during WE, at tt,
       ss_cold and ff_hot
   * - T ahead of an address edge
     - at least 0.5 ns, and never moved during a read
     - the search bench steps T 0.5 ns ahead of each read pair
   * - Q load
     - 10 fF
     - every bench loads each Q with 10 fF of the kit's wire capacitor
   * - CE falling to RET rising
     - at least 1 ns
     - the wake bench enters retention at exactly this time after a write; the word written
       and its neighbours read back right
   * - RET falling to the first access (wake time)
     - at least 20 ns
     - the wake bench starts both read-backs exactly 20 ns after RET falls, at ss_cold,
       ff_hot and fs_hot
   * - access time, address edge to the last Q bit
     - at most 4.5 ns
     - 4.34 ns at ss_cold, the slowest corner (rows below)

The WE minimum is set by the ATR pulse that WE rising starts, because the write is enabled
only once that pulse has ended. On the design before the ATD was drawn, a CE low pulse
shorter than 0.3 ns gave either no ATR pulse or a full one, never a runt (``make ce-pulse``,
commit 620f219), and an address pulse of 0.1 to 0.3 ns that returns to the word being read
gave a partial ATR, and once (ff_hot, all four bits for 0.1 ns) a partial WLEN of 0.77 V,
but Q held and every word read right at ss_cold, tt, ff_hot and fs_hot (``make
address-pulse``). Neither record was repeated with the drawn ATD, whose pulses are shorter.

.. figure:: timing.png

   A read started by CE, a read started by A, and a write with its read-back, with the pin
   limits. Drawn by ``doc/plots.py timing``, not simulated and not to scale.

Power-up search
---------------

The trim code comes from ``rtl/trim_search.sv`` (module ``trim_search``), which sits between
the system and the macro's pins. It runs on an always-on 200 MHz clock and starts when reset
is released.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - always-on clock, 200 MHz (5 ns)
   * - rst_n
     - in
     - 1
     - reset, asserted asynchronously, active low. The search starts when it is released
   * - sys_a, sys_d, sys_ce, sys_we
     - in
     - 4, 16, 1, 1
     - the system's macro pins, passed through once the search is done
   * - mem_a, mem_d, mem_ce, mem_we
     - out
     - 4, 16, 1, 1
     - to the macro's A, D, CE and WE
   * - mem_t
     - out
     - 3
     - to the macro's T[2:0]
   * - mem_q
     - in
     - 16
     - from the macro's Q
   * - busy
     - out
     - 1
     - high from reset until the search ends. The macro's pins belong to the search while
       it is high
   * - fail
     - out
     - 1
     - high after a search in which no code read both words right (the code is then 7)
   * - code
     - out
     - 3
     - the kept code, also driven on mem_t

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - WaitCycles
     - 2
     - clock cycles from an address edge to sampling Q. Two cycles at 5 ns cover the 4.5 ns
       access plus the clock-to-pin and Q-to-flop allowance
   * - FirstWord
     - 4'd0
     - the row farthest from the sense amplifiers
   * - SecondWord
     - 4'd15
     - every address bit toggles from word 0, the slowest case for the edge detectors

The search writes 16'h5555 into FirstWord and 16'hAAAA into SecondWord, then reads the two
words back at each code from 0 upwards. T is set at least one cycle before the next address
edge. The first code that reads both words right is the first pass, and the search keeps
the first pass plus one step, saturating at 7. The transistor benches apply the same rule
(``benches/macro.py``, ``kept_code()``).

To integrate it:

- Connect mem_t to T[2:0]. The code holds on mem_t after the search, and the code output is
  there for status only.
- Hold the system's accesses until busy falls. The sys_* pins are not passed through while
  busy is high.
- Treat fail as a macro that failed its own test. The code is then 7, the longest
  development, but no code read the two words right, so the contents can't be trusted.
- Expect words 0 and 15 to hold 16'h5555 and 16'hAAAA after the search. Every other word is
  undefined after power-up.
- With a clock other than 200 MHz, set WaitCycles so that it still covers the 4.5 ns access
  plus the allowance.

The search does not need to be repeated after a supply or temperature change. In the drift
record (``make drift``, ``doc/records.rst``) a search at -40 C followed by reads at 85 C with
its code, and the reverse, read right at ss (1.08 V) and ff (1.32 V) with at least 230 mV of
split, and the search kept code 1 at both ends (commit 6dfcdac, before the leaves were
drawn). On the present macro the search kept code 1 at the five corners of CI and at the
ten other crossings of tt, ss and ff with 1.08 and 1.32 V and -40 and 85 C (``make
access-crossings``). Every mismatch sample of ``make mismatch-search`` kept code 1 on the
design with the retention header, before the periphery was drawn (``doc/records.rst``, "Five
mismatch samples with the header"). We have not run a
search at one supply followed by reads at another.

The search takes at most 52 clock cycles after rst_n rises (260 ns at 200 MHz): 17 when
code 0 passes, as at every corner, and 52 when it runs through all eight codes. Reset is
asserted asynchronously and released through a two-flop synchronizer. Through the kit's
stock OpenROAD flow (``flow/run.py``) it synthesizes to 122 cells, 25 of them flip-flops,
and is placed and routed as 200 cells with 2,834 um2 of cell area and no violation. Its
worst slack over the slow and fast corners with a 5% derate is 0.42 ns for setup and
0.06 ns for hold (flow bench, clean-clone CI of cc277c9; the cell counts are from the run of
28fa6e3, on the same logic). Q is constrained as an input that arrives 4.5 ns after the
address that the logic drives, sampled two cycles later. Its testbench (``tb/``, cocotb in
Icarus) runs the search around a stand-in of the macro built from the model's pass and
access against code at every corner, and from typed-in tables for the branches that no
corner reaches (first pass at 2, 3 and 7, no pass, a pass that comes and goes). The bench and
a reset test that counts any unknown output are the logic rows in the table below.

The search on the transistors, which the corner benches run, gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - First pass
     - Kept code
     - Split at the first pass
     - Split at the kept code
     - Access at the kept code
   * - tt
     - 0
     - 1
     - 445 mV
     - 387 mV
     - 2.72 ns
   * - ss_cold
     - 0
     - 1
     - 423 mV
     - 451 mV
     - 4.32 ns
   * - ff_hot
     - 0
     - 1
     - 472 mV
     - 498 mV
     - 1.98 ns
   * - sf_cold
     - 0
     - 1
     - 394 mV
     - 417 mV
     - 3.40 ns
   * - fs_hot
     - 0
     - 1
     - 427 mV
     - 463 mV
     - 3.55 ns

Search bench at each corner, extracted, clean-clone CI of cc277c9. Split is the smallest
over every column, polarity and read of the bench, and access the slowest.

Results
-------

The table below holds every row of the specification with its value at each corner.
Against a lower limit it gives the least value at a corner, and against an upper limit the
greatest. "n/a" marks a corner at which the row is not specified, and "not run" a row that
no bench has measured yet. Source follows the bench: rows on the macro's benches are
extracted, the cell's noise margin and the amplifier's offset are schematic with mismatch,
and the model's rows are the model. Note that the run's own table words the macro rows as
"met on the schematic", although the slice in those benches is the extracted one.

.. include:: rows.rst

The run met every row that gates but one, the current in retention (0.283 uA at ff_hot
against 0.25 uA), which is on ``signoff/pending``, so the macro is not signed off. Of the
two stretch rows it met one: at 0.9 V and tt the macro read every bit right, with an access
of 5.71 ns, but the access time at typical is 2.72 ns against the 2.5 ns stretch (2.53 ns
with the decoder, ATD and timing block on their schematics), also on ``signoff/pending``.

.. figure:: butterfly_fs_hot.png

   Read butterfly of the cell at fs_hot, schematic. The grey curves are the 50 mismatch
   samples of the snm bench in the clean-clone CI run of cc277c9, and the red pair is the
   sample with the smallest margin (157 mV). The black pair is the same bench with no
   mismatch (``signoff sim signoff/fesram.toml snm --corner fs_hot --samples 0``), 190 mV.
   Made by ``doc/plots.py butterfly``. The row's figure over the samples, mean minus three
   sigma, is 144.7 mV.

Read energy
-----------

The read energy row is taken over one 10 ns period: a read of word 0 (0x5555) that comes 10
ns after a read of word 15 (0xAAAA), so every Q bit and one line of every pair moves, from
VDD and VDDA together, at tt and code 1 (search bench: 7.40 pJ in the clean-clone CI of
cc277c9, against the 8 pJ limit). ``make energy-breakdown`` feeds each block of a copy of
the top from a supply of its own for the same read (commit bab7bef, before the periphery
was drawn, when a read took 6.91 pJ; the pin buffers are left out):

======================================  ==========  ==========
Block                                   Schematic   Extracted
======================================  ==========  ==========
sense amplifiers (16)                   3.12 pJ
bit-line precharge and loads (16)       0.29 pJ
slices together, VDD                    3.41 pJ     4.83 pJ
timing (PRE_N, OFQ, SEQ, SAE drivers)   0.94 pJ     1.27 pJ
row decoder and word lines              0.30 pJ
address transition detection            0.17 pJ
sense bias                              0.18 pJ     0.18 pJ
trim delay                              0.12 pJ
cells, VDDA                             0.00 pJ     0.00 pJ
whole read                              5.13 pJ     6.91 pJ
======================================  ==========  ==========

The extracted column has the sixteen drawn slices, whose netlist is flat on one VDD net, so
only the slices' sum is split off there; the other blocks are schematic in both. Three
fifths of a read go to the sense amplifiers: while SAE is high the sixteen draw 2.7 mA on
average for 0.72 ns, and much of that flows after Q has settled. The drawn slices' wiring
adds 1.4 pJ to the slices and 0.3 pJ to the timing block that drives them. The cells draw no
net energy from VDDA in a read.

Trim code
---------

The model (``model/``) predicts split, access and the failure probability of a word against
code from block simulations at each corner: cell and load currents, bit-line capacitance and
coupling, the periphery's edges (address to ATR, ATR width, word line and PRE_N), the trim
delay against code, the sense delay against split, five mismatch samples of the
amplifier's offset, and the spread of the split from 32 cells and 16 copies of the trim
delay, timing block and decoder sampled with mismatch. Access is the sum of address to ATR,
ATR width, ATR falling to release at the code, and the sense delay at the predicted split.

.. figure:: code.png

   Access and split against code at every corner. Lines are the model, points one read of
   the extracted macro at codes 0, 1, 3 and 7. ``make model-records`` on commit c35643a.

On the present macro, at the kept code 1, access from the model agrees with the macro's
within 3.8% at every corner (model bench, clean-clone CI of cc277c9: 4.15 ns against
4.31 ns at ss_cold). The plot above and the next are of commit c35643a, before the
periphery was drawn. There access agreed within 1.4% at every corner and code, the model's
split agreed within 8% at tt, ss_cold, sf_cold and fs_hot and ran up to 10% high at ff_hot
(``doc/records.rst``), one code step added 0.027 ns of delay at ff_hot and 0.066 ns at
ss_cold, and code 7 read in 3.94 ns at ss_cold on the macro.

.. figure:: failure.png

   Failure probability of a word (sixteen columns, each at its worse polarity, with the
   amplifier's offset and the cells' and trim delay's mismatch) against code, model. The
   largest value is 3.6e-25, at ss_cold, code 0. ``make model-records`` on commit c35643a.

The model takes its split from one read of the macro; the smallest split over all the reads
of the search bench's measuring transient is 16 to 40 mV lower, so over those reads the
failure probability is optimistic. Over sixteen mismatch samples at fs_hot the worst
column's split was 309.6 mV in the mean with a sigma of 20.5 mV (``make split-mismatch``).

The column slice
----------------

.. figure:: colslice.png

   The drawn column slice, turned on its side with the array on the right. Made by
   ``layout/plot.py`` from the slice that ``layout/colslice.py`` draws.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - width (pitch)
     - 7.40 um
   * - height
     - 102.36 um (array 37.76 um, periphery 64.2 um)
   * - area per bit
     - 48.4 um2 (17.5 um2 for the cell alone)
   * - bit-line wire, extracted
     - BL 19.8 fF, BLB 20.5 fF

The slice is clean in DRC and matches in LVS (``signoff/colslice.toml``). Every leaf is
drawn, but the top level is not, so the macro's outline and area are not known. Sixteen
slices side by side take 118.4 um by 102.36 um.

Using the macro in a deck
-------------------------

- Include the kit's corner libraries, the OSDI models (``pre_osdi`` or a ``.spiceinit``)
  and every file of ``cells/`` that ``cells/fesram.sp`` uses, and supply 1.08 to 1.32 V on
  VDD and VDDA.
- Use KLU (``.options klu``). With the default solver the operating point at ss_cold is
  fragile. It failed on the present macro after a change of trim capacitors alone, while KLU
  solves it with no ``.ic``.
- With no ``.ic`` every cell starts balanced, the array draws about 240 uA until it is
  written, and the contents are undefined. Our benches set every cell and sense latch with
  ``.ic`` and run ``method=gear`` with KLU, which avoided "timestep too small" stops in the
  kit's MOS models, at reltol 3e-4 for the macro.
- Drive T with a code. The benches use the code that the search keeps at their corner, code
  1 at every corner so far.

``benches/plain.sp`` is such a deck on the schematic slice, and ``make plain`` runs it at
ss_cold with KLU, no ``.ic`` and otherwise default options. A word written there reads back
right.

Not characterised yet
---------------------

- Q into loads other than 10 fF, and the input capacitance of every pin.
- Write energy, and read energy away from tt.
- Standby current away from ff_hot, where the row is specified.
- The macro's area and outline, and the slice's resistance (extraction is capacitance only).
- The search logic's power.
- CE falling to RET rising under 1 ns and wake times under 20 ns.

Known limits
------------

- The bit lines rise above VDD in a read: 35 to 60 mV as PRE_N turns the precharge off at
  every read (figures of the design before the retention mode), and more in a read whose
  address moves late in development or whose A3 comes late (bl_over_vdd_mv of the search
  bench: 44 to 104 mV over the corners of the clean-clone CI of cc277c9, and 58 to 68 mV
  over the ss_cold mismatch samples of ``make mismatch-search`` with the retention header
  in). Development then starts from there. The aim of 30 mV is open in signoff/pending (bitline_over_vdd).
- The current in retention at ff_hot is over its 0.25 uA budget (signoff/pending,
  fesram:spec:retention_current), because the cells leak about 0.85 nA each there whatever
  their rail.
- Read energy is 7.39 pJ at tt against the 8 pJ limit; the budget of 6 pJ that would leave
  room for the whole macro's wiring is open in signoff/pending (read_energy_budget).
