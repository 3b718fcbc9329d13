Records outside CI
==================

These runs are too long for CI or need their own corners. Each table names its make target
and the design it ran on. Runs were made while the design was still moving, so a record
made before a later change says so.

The sections from "Trim delay against code" to "The model against the transistors" were run
on commit 6dfcdac, before the read path was reworked for margin (faster word line, SEQ and
sense amplifier, four replica paths on the trim ramp with no base capacitor, shorter address
ATR). They were not repeated on the present design, except where a section after them says
so. The sections from "Where the access went" on are of the present design (commit bab7bef
and its successors up to 3e1bb26, which change no circuit), unless they say otherwise.
The retention mode (3cfecb9) and then the trim delay's clearing device came after them; the
clearing device moves the release by 10 ps at ss and 7 ps at tt in a deck of the delay alone
(doc/failures.rst, "A stale release after a write"). Of the sections of the retention mode,
only "Five mismatch samples with the header" and the line on tt below its table were run
with it.

Trim delay against code
-----------------------

``make trim-sweep`` runs the delay_code bench (the trim delay with the timing block as its
load, ATR falling to DLY rising) and the trim_sweep bench (the whole macro on the extracted
slice; at each code both search words are written, each checked by the read that WE falling
starts, and then read by address edges). Both ran on the present design (three base
capacitors, 0.9 um units). Delay in ns from delay_code; the rows for tt and fs_hot come from the
same bench run outside the target (``signoff sim signoff/fesram.toml delay_code --corner tt``).

.. list-table::
   :header-rows: 1

   * - Corner
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - Step
   * - tt
     - 0.550
     - 0.586
     - 0.621
     - 0.656
     - 0.689
     - 0.725
     - 0.758
     - 0.793
     - 0.035
   * - ss_cold
     - 0.975
     - 1.035
     - 1.097
     - 1.157
     - 1.220
     - 1.279
     - 1.339
     - 1.398
     - 0.060
   * - ff_hot
     - 0.379
     - 0.407
     - 0.434
     - 0.461
     - 0.486
     - 0.513
     - 0.539
     - 0.565
     - 0.027
   * - fs_hot
     - 0.699
     - 0.746
     - 0.790
     - 0.835
     - 0.876
     - 0.921
     - 0.963
     - 1.007
     - 0.044

Split at release (smallest of the two address reads) and access (slowest), from
trim_sweep on the extracted slice:

.. list-table::
   :header-rows: 1

   * - Code
     - ss_cold split (mV)
     - ss_cold access (ns)
     - ff_hot split (mV)
     - ff_hot access (ns)
   * - 0
     - 291
     - 4.05
     - 204
     - 2.05
   * - 1
     - 345
     - 4.11
     - 267
     - 2.05
   * - 2
     - 390
     - 4.16
     - 329
     - 2.06
   * - 3
     - 437
     - 4.23
     - 399
     - 2.08
   * - 4
     - 487
     - 4.29
     - 446
     - 2.10
   * - 5
     - 532
     - 4.36
     - 510
     - 2.12
   * - 6
     - 577
     - 4.41
     - 561
     - 2.14
   * - 7
     - 620
     - 4.46
     - 615
     - 2.17

Every code read every bit right at both corners, including the reads that WE falling starts
after a write to the same word, so pass and fail are monotonic in code (figure monotonic = 1).
Code 7 at ss_cold reads in 4.46 ns, inside the 4.5 ns budget. A step is 43 to 54 mV of
split at ss_cold and 47 to 69 mV at ff_hot, under the plan's 110 mV. The 90 mV of bl_split
is held by the base delay instead: code 0 alone gives 291 mV at ss_cold and 204 mV at
ff_hot, and the search keeps code 1. The sweeps took 13.1 (ss_cold) and 14.9 (ff_hot) CPU
minutes.

CE pulse
--------

``make ce-pulse`` runs the ce_pulse bench at ss_cold, tt and fs_hot, code 4, extracted slice.
The figures are of commit 620f219, with the ATD on its schematic, and were not repeated
since. At ss_cold:

.. list-table::
   :header-rows: 1

   * - CE low width
     - ATR peak (V)
     - ATR high (ns)
     - WLEN highest (V)
   * - 0.1 ns
     - 0.001
     - 0
     - 0.000
   * - 0.2 ns
     - 1.104
     - 0.80
     - 1.134
   * - 0.3 ns
     - 1.107
     - 0.91
     - 1.125
   * - 0.3 ns, address moved while CE is low
     - 1.119
     - 1.01
     - 1.136

At every corner a pulse gave either no ATR at all or a full one, with no runt (figure
runts = 0), and the read after the 0.3 ns pulse with the address moved read right, in
4.04 ns at ss_cold, 2.56 ns at tt and 3.35 ns at fs_hot. At fs_hot the 0.1 ns pulse gave no
ATR either; at tt it gave a full one (1.22 V, 0.45 ns). The bench took 1.9 to 2.4 CPU
minutes a corner. Its tt run first stopped because the last window ended exactly at the end
of the transient and fell outside the data by rounding; the transient now runs 0.2 ns past
it.

Address pulses
--------------

``make address-pulse`` runs the address_pulse bench at ss_cold, tt, ff_hot and fs_hot, code
4, extracted slice, schematic periphery, on commit df1c2f2 with the bench added. The macro
reads word 0 (the checkerboard) and each address pulse leaves word 0 and returns to it: A0
alone high for 0.1 to 0.3 ns, and all four bits high for 0.1 and 0.3 ns. Words 1 and 15, which
the pulses reach, hold the inverse, so a pulse that reached the decoder moves Q; both are read
back at the end. Width is at the macro's pin, ATR and WLEN are the highest levels in the
pulse's cycle.

.. list-table::
   :header-rows: 1

   * - Pulse
     - ss_cold: ATR peak (V), WLEN highest (V)
     - tt
     - ff_hot
     - fs_hot
   * - A0, 0.10 ns
     - 0.001, 0.000
     - 0.001, 0.000
     - 0.024, 0.001
     - 0.000, 0.000
   * - A0, 0.15 ns
     - 0.000, 0.000
     - 0.076, 0.001
     - 0.683, 0.007
     - 0.002, 0.000
   * - A0, 0.20 ns
     - 0.003, 0.000
     - 0.909, 0.004
     - 1.327, 1.318
     - 0.156, 0.002
   * - A0, 0.25 ns
     - 0.043, 0.001
     - 1.213, 1.218
     - 1.328, 1.319
     - 0.597, 0.004
   * - A0, 0.30 ns
     - 1.049, 1.113
     - 1.210, 1.218
     - 1.329, 1.316
     - 1.091, 1.090
   * - A0 to A3, 0.10 ns
     - 0.003, 0.001
     - 0.194, 0.002
     - 0.978, 0.772
     - 0.003, 0.001
   * - A0 to A3, 0.30 ns
     - 1.095, 1.113
     - 1.213, 1.217
     - 1.329, 1.319
     - 1.089, 1.090

Every read was right and Q never moved at any corner (errors = 0, glitches = 0), and words 15
and 1 read back right after the pulses. A band of widths just under the one that gives a full
ATR gives a partial one (runts = 2 at tt, ff_hot and fs_hot, 0 at ss_cold): ATR to 0.68 V at
ff_hot for 0.15 ns on A0, to 0.60 V at fs_hot for 0.25 ns, to 0.91 V at tt for 0.20 ns. Only
one partial ATR went on to a partial WLEN, 0.77 V at ff_hot for a 0.1 ns pulse on all four
bits, and that read still held Q. The bench took 2.2 to 2.7 CPU minutes a corner.

Plain deck
----------

``make plain`` runs benches/plain.sp, the macro as a new user would simulate it: ss_cold,
KLU and otherwise default options, no .ic, kit buffers on the pins, the schematic slice, one
thread. The operating point solved, with the cells balanced and drawing 239 uA from VDDA
before the first access. Word 3 written with 0x1234 (4660) read back as 4660 both after WE
fell and after an address edge. The run took 56 CPU seconds.

With the default solver in place of KLU the operating point failed on the present design
("Transient op failed, timestep too small", every node NaN), also with method=gear. With the
default solver it solved on the earlier trim delay (one base capacitor, 1.2 um units), with
two base capacitors in place of three, at code 0, and at tt, and on the present design with
KLU. The trim delay's variants differ in DC only through the kit's capacitor model, whose
55 mOhm series resistor adds a node for each capacitor, so the default solver's operating
point is fragile rather than broken by one block (doc/failures.rst).

WE high width
-------------

``make we-pulse`` runs the we_pulse bench: one write for each WE high width, each into its
own word over opposite data and checked by the read that WE falling starts, at code 4 on
the extracted slice. The figures are of commit d387f9a, with the ATD and timing block on
their schematics, and were not repeated since. A write either overturned all sixteen bits or
none.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.0 ns
     - 1.25 ns
     - 1.5 ns
     - 1.75 ns
     - 2.0 ns
     - 2.5 ns
   * - ss_cold
     - fail
     - fail
     - fail
     - pass
     - pass
     - pass
   * - sf_cold
     - fail
     - fail
     - pass
     - pass
     - pass
     - pass
   * - tt
     - fail
     - pass
     - pass
     - pass
     - pass
     - pass
   * - fs_hot
     - fail
     - fail
     - fail
     - pass
     - pass
     - pass

The least width that wrote was 1.75 ns at ss_cold and fs_hot, so the pin table's minimum
of 2.0 ns, which every corner bench applies, has 0.25 ns of margin. An earlier run at reltol
1e-4, before the third base capacitor, gave 1.5 ns at fs_hot and the same elsewhere. The
bench took 3.0 to 3.4 CPU minutes a corner.

Crossings of the ranges
-----------------------

``make crossings`` runs search, snm, sa_offset and standby at four crossings of the
specification's ranges: ss at 1.08 V and 85 C with wcs passives (ss_hot), ff at 1.08 V and
85 C with bcs passives (ff_hot_low), ss_cold with bcs passives (ss_cold_bcs) and ff_hot with
wcs passives (ff_hot_wcs). All sixteen runs are of the present design, with the slice
extracted in search and standby.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Kept code
     - Access (ns)
     - Split (mV)
     - Errors
     - SNM, 3 sigma (mV)
     - Offset sigma (mV)
     - Standby (uA)
   * - ss_hot
     - 1
     - 4.38
     - 269
     - 0
     - 192.6
     - 8.35
     - 0.020
   * - ff_hot_low
     - 1
     - 2.85
     - 196
     - 0
     - 139.8
     - 10.4
     - 0.711
   * - ss_cold_bcs
     - 1
     - 4.03
     - 268
     - 0
     - 217.9
     - 7.91
     - 0.0014
   * - ff_hot_wcs
     - 1
     - 2.07
     - 297
     - 0
     - 155.7
     - 11.4
     - 0.827

Every row held at every crossing, and no block stopped working. The closest are the
offset at ff_hot_wcs (11.4 mV against 12) and access at ss_hot (4.38 ns against 4.5).
Code 0 passed at each crossing, so each kept code 1. Each search took 6.3 to 7.1 CPU
minutes.

The search bench also runs its 0.9 V stretch case at whatever corner it is given. At 0.9 V
the macro read right at ff_hot_low and ff_hot_wcs (access 4.10 and 4.16 ns) and failed at
both ss crossings: at ss_cold_bcs no code read both search words right and the measuring
transient at code 7 gave 96 wrong bits and 8 glitches, and at ss_hot the bench stopped
because Q0 was not at its start level before a read. The 0.9 V row is specified at tt
alone, so this is a record of where the stretch ends, not a miss.

Temperature drift of the code
-----------------------------

``make drift`` runs a search at -40 C and then the measuring transient at 85 C with the
code it kept, and the reverse, at ss (1.08 V) and at ff (1.32 V), all on the extracted
slice. The corners are ss_cold and ss_hot (wcs passives) and ff_cold and ff_hot (bcs
passives) of benches/crossings.toml.

.. list-table::
   :header-rows: 1

   * - Searched at
     - Kept code
     - Read at
     - Code the search there keeps
     - Access (ns)
     - Split (mV)
     - Errors
   * - ss, -40 C
     - 1
     - ss, 85 C
     - 1
     - 4.38
     - 269
     - 0
   * - ss, 85 C
     - 1
     - ss, -40 C
     - 1
     - 4.11
     - 309
     - 0
   * - ff, -40 C
     - 1
     - ff, 85 C
     - 1
     - 2.05
     - 253
     - 0
   * - ff, 85 C
     - 1
     - ff, -40 C
     - 1
     - 1.78
     - 230
     - 0

The search keeps code 1 at both ends of the range, so a code found at power-up cold still
holds hot and the reverse, with at least 230 mV of split. The replica in the trim delay
tracks the cell current over temperature; the split moves by 40 mV at ss and 23 mV at ff
over 125 C.

Worth of the dynamic loads
--------------------------

``make loads`` runs the trim sweep at tt on the macro as it is and on a copy patched by
benches/loads_never_cut.patch, whose slices have OFQ tied to VSS so their loads stay on
through the whole read, as in a static-load column. Both run on the extracted slice.

.. list-table::
   :header-rows: 1

   * - Code
     - Split, as is (mV)
     - Split, never cut (mV)
     - Access, as is (ns)
     - Access, never cut (ns)
   * - 0
     - 201.3
     - 201.9
     - 2.679
     - 2.682
   * - 1
     - 257.6
     - 261.0
     - 2.699
     - 2.704
   * - 2
     - 314.8
     - 315.2
     - 2.725
     - 2.729
   * - 3
     - 368.3
     - 368.8
     - 2.756
     - 2.760
   * - 4
     - 421.6
     - 421.9
     - 2.788
     - 2.792
   * - 5
     - 472.1
     - 473.4
     - 2.824
     - 2.829
   * - 6
     - 521.0
     - 521.3
     - 2.853
     - 2.858
   * - 7
     - 570.4
     - 568.6
     - 2.888
     - 2.894

Never cut against as is, the split per step over codes 0 to 7 is 52.4 against 52.7 mV
(ratio 0.99), and access at the kept code 1 is 2.704 against 2.699 ns (ratio 1.002). The
loads are 0.15 um by 3 um and return under 1 uA, against a cell read current of 15 uA or
more, and the word line turns off at the same release that cuts them, so on this macro their
cut is worth about 1% of split and of access. Their own worth is in holding idle lines at
VDD, which no bench here isolates. An earlier form of the patch tied the load gates to a
VSS node inside dbl_load, which has no VSS pin, so the gates floated; that run was
discarded.

Search with mismatch
--------------------

``make mismatch-search`` runs the search bench with five fixed-seed mismatch samples at
ss_cold and at fs_hot (signoff's default seed) on the present design, extracted slice. The
row "none" is the same bench without mismatch, from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - First pass
     - Kept code
     - Access (ns)
     - Split (mV)
     - Errors
   * - fs_hot
     - none
     - 0
     - 1
     - 3.53
     - 183.6
     - 0
   * - fs_hot
     - 1
     - 0
     - 1
     - 3.52
     - 137.1
     - 0
   * - fs_hot
     - 2
     - 0
     - 1
     - 3.58
     - 147.8
     - 0
   * - fs_hot
     - 3
     - 0
     - 1
     - 3.60
     - 234.0
     - 0
   * - fs_hot
     - 4
     - 0
     - 1
     - 3.54
     - 133.5
     - 0
   * - fs_hot
     - 5
     - 0
     - 1
     - 3.56
     - 177.7
     - 0
   * - ss_cold
     - none
     - 0
     - 1
     - 4.11
     - 308.6
     - 0
   * - ss_cold
     - 1
     - 0
     - 1
     - 4.10
     - 242.3
     - 0
   * - ss_cold
     - 2
     - 0
     - 1
     - 4.13
     - 243.9
     - 0
   * - ss_cold
     - 3
     - 0
     - 1
     - 4.32
     - 391.0
     - 0
   * - ss_cold
     - 4
     - 0
     - 1
     - 4.08
     - 234.9
     - 0
   * - ss_cold
     - 5
     - 0
     - 1
     - 4.16
     - 284.0
     - 0

Every sample passed code 0, kept code 1, read every bit right with no glitch, and held both
rows: the least split is 133.5 mV (fs_hot, sample 4) and the slowest access 4.32 ns
(ss_cold, sample 3). The same target on the design before the third base capacitor gave
74.5 to 195 mV at fs_hot (doc/failures.rst). Each sample took 7.4 to 8.7 CPU minutes.

The bench also ran its 0.9 V case at each corner. At fs_hot it read right (access 5.40 ns,
split 171 mV). At ss_cold at 0.9 V no code read both search words right (32 wrong bits at
code 7) and a read of the measuring transient never settled. The 0.9 V row is specified at
tt alone, so this records where the stretch ends.

The model against the transistors
---------------------------------

``make model-records`` runs the model bench at every corner with the macro read at codes 0,
3 and 7 as well as at the kept code (``FESRAM_CODES=0,3,7``), and collects the model's curves
(``doc/model_curves.csv``), the transistor points (``doc/model_points.csv``) and the logic
bench's tables (``tb/model_tables.csv``). All three files are generated by
``model/collect.py`` and say so. The run was made on the present design, extracted slice.

The model's parameters at each corner, from its block runs:

========  ========  ========  ==========  =========  =========  ==========  ============
Corner    I_cell    C_bl      coupling    ATD        ATR        step        offset
========  ========  ========  ==========  =========  =========  ==========  ============
tt        57.1 uA   29.7 fF   7.8%        0.33 ns    0.65 ns    0.035 ns    0.0 / 10.4 mV
ss_cold   31.0 uA   30.2 fF   7.6%        0.50 ns    0.90 ns    0.060 ns    -5.0 / 9.3 mV
ff_hot    83.1 uA   29.6 fF   7.7%        0.24 ns    0.53 ns    0.027 ns    12.2 / 14.3 mV
sf_cold   35.6 uA   30.0 fF   7.6%        0.39 ns    0.76 ns    0.045 ns    1.9 / 9.7 mV
fs_hot    44.2 uA   29.7 fF   7.8%        0.43 ns    0.86 ns    0.044 ns    5.9 / 9.8 mV
========  ========  ========  ==========  =========  =========  ==========  ============

I_cell is the read current with the word line at VDD and the line at VDD, C_bl the larger of
the two lines, coupling the larger share of a line's fall that reaches the floating other
line, step the mean trim delay per code, offset the mean and sigma over five mismatch
samples of the amplifier (a small count, so the sigma is known to about 30%).

Access and split at release, transistors (the macro read) against the model:

========  ====  ==============  ==============  ======  ============  ============  =====
Corner    Code  Access, macro   Access, model   Error   Split, macro  Split, model  Error
========  ====  ==============  ==============  ======  ============  ============  =====
tt        0     2.685 ns        2.691 ns        +0.2%   202 mV        226 mV        +12%
tt        1     2.706 ns        2.718 ns        +0.4%   260 mV        280 mV        +8%
tt        3     2.763 ns        2.778 ns        +0.6%   368 mV        387 mV        +5%
tt        7     2.895 ns        2.906 ns        +0.4%   570 mV        603 mV        +6%
ss_cold   0     4.075 ns        4.129 ns        +1.3%   290 mV        278 mV        -4%
ss_cold   1     4.130 ns        4.183 ns        +1.3%   339 mV        328 mV        -3%
ss_cold   3     4.248 ns        4.296 ns        +1.1%   434 mV        426 mV        -2%
ss_cold   7     4.492 ns        4.528 ns        +0.8%   617 mV        622 mV        +1%
ff_hot    0     2.047 ns        1.998 ns        -2.4%   200 mV        261 mV        +31%
ff_hot    1     2.051 ns        2.019 ns        -1.5%   266 mV        324 mV        +22%
ff_hot    3     2.082 ns        2.066 ns        -0.8%   399 mV        444 mV        +11%
ff_hot    7     2.172 ns        2.162 ns        -0.4%   616 mV        682 mV        +11%
sf_cold   0     3.278 ns        3.290 ns        +0.3%   258 mV        269 mV        +4%
sf_cold   1     3.321 ns        3.331 ns        +0.3%   305 mV        313 mV        +2%
sf_cold   3     3.408 ns        3.416 ns        +0.2%   385 mV        397 mV        +3%
sf_cold   7     3.583 ns        3.590 ns        +0.2%   540 mV        567 mV        +5%
fs_hot    0     3.522 ns        3.510 ns        -0.3%   158 mV        192 mV        +22%
fs_hot    1     3.535 ns        3.541 ns        +0.2%   215 mV        244 mV        +14%
fs_hot    3     3.597 ns        3.614 ns        +0.5%   328 mV        348 mV        +6%
fs_hot    7     3.760 ns        3.771 ns        +0.3%   524 mV        554 mV        +6%
========  ====  ==============  ==============  ======  ============  ============  =====

The macro's split is the smallest over its sixteen columns and both polarities, the model's
the smaller of its two polarities. Access agrees within 2.4% at every point, so the access
row (model_agreement, at most 10%) holds with room. The split agrees within 12% at tt,
ss_cold and sf_cold, but runs 11 to 31% high at the two hot corners, worst at code 0, where
the development is shortest. The model builds the word line at a lower code by starting the
recorded fall sooner, and at short developments that shape is least like the decoder's own
(``split_check_mv``, the largest gap between the model's split and the sense bench's at the
same release, is 41 to 54 mV at every corner). We have left this alone: the model's split
only enters its access through the sense delay, which moves little with split, and its
failure probability, which is then optimistic at the hot corners.

The failure probability of a word (sixteen columns, each at its worse polarity, offset
normal with the samples' mean and sigma) is under 1e-60 at every corner and code, and under
1e-100 at the kept code. Code 0, one below the kept code, is the worst at every corner:
2.5e-67 at ff_hot, where the offset samples gave the largest sigma.

The plots of this run were replaced by those of the present design, in the section "The
model against the transistors, present design".

Each corner's model bench with the three extra reads took 7.8 to 8.4 CPU minutes; the
bench alone, as CI runs it, 3.6 to 4.0 (README).

Where the access went
---------------------

The read-back of word 0 (0xAAAA to 0x5555, every address bit falling) in the search bench's
measuring transient at ss_cold, code 1, before (commit 6dfcdac) and after the rework. Times
are from the address edge at the macro pin, at half the supply. ATR, WLEN, SEQ and Q come
from the macro's transient (extracted slices); the word line, DLY and SAE are not saved by
the bench and come from the model's periphery deck at the same corner and code (the
periphery with each slice as its pin capacitance), which put ATR, WLEN and SEQ within 15 ps
of the macro in both designs. The "after" macro run is the nominal of
``make mismatch-search``; the "before" one a copy of the CI run's deck with more nodes saved.

=================================  ==========  ==========  =========
Stage                              Before      After       Change
=================================  ==========  ==========  =========
address edge to ATR rising         503 ps      551 ps      +48 ps
ATR width                          901 ps      758 ps      -143 ps
ATR falling to word line at 50%    800 ps      661 ps      -139 ps
ATR falling to DLY                 1001 ps     797 ps      -204 ps
DLY to WLEN falling                160 ps      184 ps      +24 ps
WLEN falling to SEQ falling        494 ps      293 ps      -201 ps
SEQ falling to the last Q bit      1047 ps     932 ps      -115 ps
address edge to the last Q bit     4106 ps     3515 ps     -591 ps
=================================  ==========  ==========  =========

- ATR rises later because ATR now drives a larger atrn inverter, which ends a sense window
  quickly when an address edge arrives.
- ATR is shorter because the address bits' pulse chains use 0.25 um PMOS in place of 0.35 um.
  The WE and CE pulses keep their length, since WE falling must restore a line that a write
  pulled to 0 V.
- The word line rises 140 ps sooner after ATR: the WLEN stack has 5 um PMOS with the ATR
  device at the output, the decoder's enable inverter has a 6 um NMOS, and each NOR2 driver
  has 3 um PMOS. WLEN rises in 0.39 ns (10 to 90%) against 0.51 ns.
- The trim delay is 204 ps shorter: with the word line up sooner, the base capacitors went
  and code 0 rests on the ramp's own parasitics. The split at release is still larger than
  before (331 against 309 mV at ss_cold, 354 against 184 mV at fs_hot).
- SEQ falls two stages after WLEN (NOR2 of WLEN and zn) in place of four.
- The sense amplifier's equalization inverter, regeneration enable and Q driver are larger,
  and SAE follows a stronger SEQ driver.

At tt the same read went from 2.70 ns to 2.33 ns (``make energy-breakdown``'s search, which
runs the search bench at tt). Code 7 at ss_cold reads in 3.91 ns
(``FESRAM_CODE=7 signoff sim signoff/fesram.toml search --corner ss_cold``, split 608 mV,
0 errors), against 4.46 to 4.49 ns before.

Search with mismatch, present design
------------------------------------

``make mismatch-search`` on commit bab7bef: the search bench with five fixed-seed mismatch
samples at ss_cold and fs_hot (signoff's default seed), extracted slice. The row "none" is
the same bench without mismatch, from the same run; the spread comes from
``benches/sample_stats.py``.

=======  ======  =========  ===========  ==========  ========  ====================
Corner   Sample  Kept code  Access (ns)  Split (mV)  Errors    Line over VDD (mV)
=======  ======  =========  ===========  ==========  ========  ====================
ss_cold  none    1          3.52         331.2       0         89.4
ss_cold  1       1          3.53         235.6       0         93.7
ss_cold  2       1          3.55         277.8       0         93.3
ss_cold  3       1          3.51         279.1       0         97.3
ss_cold  4       1          3.55         311.6       0         100.7
ss_cold  5       1          3.52         288.5       0         97.8
fs_hot   none    1          3.06         354.1       0         74.7
fs_hot   1       1          3.04         285.8       0         78.0
fs_hot   2       1          3.05         327.4       0         78.1
fs_hot   3       1          3.07         294.1       0         79.2
fs_hot   4       1          3.07         334.2       0         82.7
fs_hot   5       1          3.05         315.1       0         81.6
=======  ======  =========  ===========  ==========  ========  ====================

Every sample passed code 0, kept code 1 and read every bit right with no glitch. The slowest
access at ss_cold is 3.55 ns, inside the 4.0 ns budget, and the least split 235.6 mV. Over
the five samples the split at fs_hot has a mean of 311 mV and a sigma of 21 mV, at ss_cold
279 and 28 mV. Each sample took 5.8 to 6.9 CPU minutes.

The highest bit line rose 75 to 101 mV above VDD, against the 30 mV aim. Two causes remain.
Every read starts development 35 to 60 mV above VDD, coupled through the precharge devices
as the faster PRE_N turns them off; and the read whose address moves late in development
still ends its window only about 0.5 ns after ATR rises at ss_cold (down from 0.75 ns before
atrn was made stronger), so the amplifier's return couples onto lines whose precharge has
ended. Before the rework the same figure was 114 to 157 mV.

Read energy by block
--------------------

``make energy-breakdown`` makes a copy of the top, from ``cells/fesram.sp`` and
``cells/colslice.sp`` at run time, that feeds each block from its own source. It reads
word 0 (0x5555) 10 ns after word 15 (0xAAAA), at code 1 at tt, and takes the energy of each
source over the 10 ns period of that read. The kit buffers on the pins are left out. The
split inside the slices uses the schematic slice, because the extracted slice is flat with
one VDD net; a second transient gives the total on the extracted slice.

=================  ==================  ==================  ==================
Block              6dfcdac, schematic  present, schematic  present, extracted
=================  ==================  ==================  ==================
atd                0.166 pJ            0.174 pJ
rowdec             0.260 pJ            0.303 pJ
trim_delay         0.065 pJ            0.120 pJ
timing             0.728 pJ            0.937 pJ            1.272 pJ
sa_bias            0.177 pJ            0.177 pJ            0.176 pJ
dbl_load           0.269 pJ            0.293 pJ
sense_amp          3.281 pJ            3.118 pJ
 - while SAE high  2.590 pJ            2.289 pJ
 - while SAE low   0.692 pJ            0.829 pJ
 - into Q loads    0.124 pJ            0.125 pJ
cells, VDDA        0.000 pJ            0.000 pJ            0.000 pJ
slices, VDD        3.550 pJ            3.411 pJ            4.834 pJ
whole              4.947 pJ            5.132 pJ            6.914 pJ
=================  ==================  ==================  ==================

The extracted column for 6dfcdac is 7.36 pJ; on the same machine the search bench's
e_access_pj was 7.77 pJ, because its energy read then came 3.4 ns after the read before it,
whose sense amplifiers were still recovering. The bench now spaces those two reads 10 ns
apart, as the specification's access every 10 ns asks, and its e_access_pj in the same run as
the present breakdown is 6.92 pJ.

The sense amplifiers take three fifths of a read (schematic). While SAE is high the sixteen
draw 2.7 mA on average for 0.72 ns (schematic), and much of that flows after Q has settled:
with one output held low by the regeneration latch, current runs from the diode loads
through the input pair's common source into that output. Three attempts to stop it are in
doc/failures.rst ("Sense current after the decision"); none was kept. The five-stage window,
down from seven, is what cut the sense amplifiers' share. In the drawn slice the amplifier's
internal nets carry 6 to 18 fF of wire each, so the extracted slices draw 1.4 pJ more than
the schematic ones; SAE and en also couple onto VB (2.2 of its 2.75 fF of wire per slice),
which lifts the tails' current during sensing (with those couplings moved to VSS in a copy
of the extracted netlist of 6dfcdac, the read took 6.95 pJ in place of 7.36 pJ). The 6 pJ
budget is not met.

Bit lines after a read and over an idle
---------------------------------------

``make loads-hold`` runs benches/loads_hold.py at every corner, on commit 19f90a6 (the read
path of 6dfcdac). Its deck holds the periphery with the pins driven through kit buffers, four
extracted slices and the pin capacitance of the other twelve. Slices a and b keep their loads
on OFQ, and c and d have OFQ tied to VDD, in the same transient. CE rises on row 0, which
holds 0 everywhere. In a and c all sixteen cells leak BL, and in b and d fifteen cells leak
BLB, the line the read leaves high. After 1 us A0 rises and row 1 is read, which needs BL of
b and d high.

=======  ==============  ================  ======================  ======================  ==================  ==================  ========
Corner   Recovery (ns)   Read line at      Read line after 1 us,   High line after 1 us,   Split, first read,  Split, after idle,  OFQ peak
                         window end (mV)   with / held off (mV)    with / held off (mV)    with / off (mV)     with / off (mV)     (V)
=======  ==============  ================  ======================  ======================  ==================  ==================  ========
tt       20.2            441               0.01 / 242              0.01 / -10.7            231 / 252           263 / 286           0.78
ss_cold  22.1            502               0.00 / 334              0.00 / -2.4             303 / 334           335 / 367           0.64
ff_hot   23.1            500               1.80 / 416              1.41 / 164              273 / 294           289 / 313           0.93
sf_cold  18.9            483               0.00 / 320              0.00 / -2.9             289 / 321           317 / 349           0.61
fs_hot   27.6            376               0.87 / 272              0.66 / 59               189 / 205           215 / 233           0.76
=======  ==============  ================  ======================  ======================  ==================  ==================  ========

Recovery is timed from the end of the sense window (SEQ rising) to within 10 mV of VDD; with
the loads held off the line never got there before the next edge. "After 1 us" is read at the
next address edge, and a negative value is a line sitting above VDD. The first-read split in
a and b matches the search bench's split at code 1 on the same design (231 against 228 mV at
tt, 189 against 184 mV at fs_hot). With the loads held off the split is 8 to 11% larger:
the loads conduct through development, and OFQ there was a short pulse after the word line
fell, peaking at 0.61 to 0.93 V. ``make loads`` compared loads cut with loads never cut, both conducting
during development, so its 1% values only the cut after release. The read after the idle
was right in every slice, and its split was larger with the loads held off, so for idles up
to 1 us the precharge alone restores the lines. On the present design OFQ is held for the
whole sense window; this bench was not repeated on it.

Split at fs_hot over sixteen samples
------------------------------------

``make split-mismatch`` on commit bab7bef: the search bench at fs_hot with sixteen
fixed-seed mismatch samples (signoff's default seed, so samples 1 to 5 are those of
``make mismatch-search``), extracted slice, and ``benches/sample_stats.py`` over them. The
split is the bench's split_mv: the smallest over every column, both polarities and every read
of the measuring transient, taken at release.

======  ===========  ==========  ==================
Sample  Access (ns)  Split (mV)  Line over VDD (mV)
======  ===========  ==========  ==================
1       3.042        285.8       78.0
2       3.048        327.4       78.1
3       3.068        294.1       79.2
4       3.071        334.2       82.7
5       3.054        315.1       81.6
6       3.042        286.1       77.5
7       3.084        314.5       77.9
8       3.055        309.5       86.4
9       3.049        301.2       82.2
10      3.070        306.4       79.3
11      3.031        262.2       77.1
12      3.067        318.1       74.0
13      3.046        304.2       71.0
14      3.085        337.3       73.7
15      3.056        331.5       74.9
16      3.051        325.8       77.7
======  ===========  ==========  ==================

Every sample passed code 0, kept code 1 and read every bit right with no glitch. The worst
column's split has a mean of 309.6 mV and a sigma of 20.5 mV, so mean minus three sigma is
248.2 mV against the 90 mV that the specification asks at the corner; the least sample is
262.2 mV. Access ranged from 3.031 to 3.085 ns. On commit 6dfcdac a run of sixteen samples
(other seeds) gave a mean of 161 mV and a sigma of 37 mV, about 50 mV as mean minus three
sigma. Four replica paths on the ramp in place of one cut the replica's share, which was
0.88 of the release delay's variance (``make mismatch-budget`` on 6dfcdac), and the larger
split at release does the rest. Each sample took 5.7 to 7.3 CPU minutes.

Mismatch budget of the split
----------------------------

``make mismatch-budget`` on commit c4c04ab (the read path of 6dfcdac, before the rework):
the model bench at every corner with four seeds of its mismatch samples, 128 cells and 64
copies of the trim delay, timing block and decoder a corner (schematic blocks, the kit's MOS
mismatch), then ``model/budget.py``. At code 1 the word line never reaches VDD (0.93 V of
1.08 V at fs_hot), so the split follows how high the word line gets before WLEN falls; the
budget takes each sampled copy's own word line, PRE_N and release and integrates the
model's nominal cell on it (the "window" split).

Sigmas at the kept code (68% bounds in brackets):

=======  ================  ============================  ===============
Corner   I_cell            trim delay, ATR to DLY        ATR to SEQ
=======  ================  ============================  ===============
tt       4.1% (3.8-4.4)    18.2 ps (16.8-20.1)           18.9 ps
ss_cold  5.8% (5.5-6.2)    50.2 ps (46.3-55.3)           50.9 ps
ff_hot   3.2% (3.0-3.4)    9.7 ps (9.0-10.7)             10.1 ps
sf_cold  5.5% (5.2-5.9)    35.5 ps (32.7-39.1)           36.1 ps
fs_hot   4.3% (4.1-4.6)    24.6 ps (22.7-27.2)           25.7 ps
=======  ================  ============================  ===============

With every other device's mismatch switched off in a patched copy of the netlist (64 copies
each), the replica cell alone gave 20.8 ps of the delay's sigma at fs_hot and the rest
7.6 ps, so the replica held 0.88 of the delay's variance (0.90 at ss_cold). One column's
split at fs_hot, code 1, had a sigma of 41.4 mV: the replica 34.6, the trim delay's other
devices 12.8, the release timing that does not follow the delay 9.1, and the column's own
cells and load 16.5 mV.

The model's worst column of sixteen, against the recorded searches on the same design:

=======  ===========================  ===================================  ==============
Corner   Model: mean, sigma, mean-3s  Model: least and greatest of five    Recorded
=======  ===========================  ===================================  ==============
ss_cold  260, 47.3, 118 mV            205 to 315 mV                        234.9 to 391.0 mV (five samples)
fs_hot   156, 38.8, 39 mV             110 to 201 mV                        133.5 to 234.0 mV (five samples); mean 161, sigma 37 mV (sixteen)
=======  ===========================  ===================================  ==============

The model's columns here start from the searched reads' nominal split (309 mV at ss_cold,
184 mV at fs_hot). Its spread matches the sixteen-sample record (sigma 38.8 against 37 mV)
and its mean is 5 mV low; the recorded five-sample ranges sit 20 to 30 mV above the model's
at both corners. The budget also showed that one replica path could not reach 90 mV as mean
minus three sigma at fs_hot (39 mV), and that four in parallel would give 81 to 91 mV with
the same nominal split; the rework put four paths on the ramp and raised the nominal split,
and the record above gives 248.2 mV.

Cost of the macro transients
----------------------------

Runs on this machine (8 cores) to find where CI's CPU minutes go and what cuts them; each
pair ran side by side under the same load.

- A larger maximum step: the ss_cold measuring transient took 337 s of CPU with the step
  capped at the print step and with a larger maximum step given. No saving, so not kept.
- reltol 1e-3 in place of 3e-4 for the macro transients (a scratch copy of c35643a, the search
  bench, seven runs side by side): search at tt 7.99 against 5.56 CPU minutes, at ss_cold
  6.64 against 4.62, at tt at 0.9 V 6.66 against 5.63. Access moved from 2.340 to 2.369 ns at
  tt and from 3.515 to 3.556 ns at ss_cold, split by 2 to 3 mV, energy from 6.92 to 6.95 pJ;
  errors stayed 0 at all five corners and at tt at 0.9 V. Not kept: it buys time with accuracy, and
  moves access by twice what the step from 1e-4 to 3e-4 did.
- A maximum step of 0.1 ns in the sense-offset bench's transients (``tran 20p 8.8n 0 0.1n``
  in place of the cap at the 20 ps print step; a scratch copy of 3e1bb26, 50 samples at tt,
  four runs at a time each, side by side): the samples' summed wall time went from 1,480 to
  1,365 s, 8% less, and the row's sigma from 9.120 to 9.127 mV, with 4 of the 50 offsets one
  bisection step apart. Not kept: too little saved for a change to a row's deck.
- The rework's shorter access shortened every read period of the measuring transient and the
  pattern (period = searched access + 0.7 ns): at ss_cold from 4.8 to 4.2 ns. At tt the energy
  read now comes 10 ns after the read before it, which adds about 14 ns to that transient.

In the clean-clone CI run of 3e1bb26 (README, "Bench cost") the whole run took 139.0 CPU
minutes and 26.6 minutes of wall time: the six searches 42.0, the sense-offset bench at most
30.8 (its 50 samples' summed wall time), the five model benches 29.1, the pattern 20.0, the
faults about 7, and the rest (tests, standby, snm, flow, the slice's checks, the venv) about
10. The same run of 6dfcdac on the same machine took 133.0 CPU minutes and 25.2 minutes: the
searches 47.8, the model benches 21.9, the pattern 19.7, the sense-offset bench at most 30.0.
Against 86.5 CPU minutes, 65% of 6dfcdac's, the run would have to lose 52.5 CPU minutes,
more than four fifths of the searches and the pattern together (62.0), while what those
transients simulate is each a case that a row or a fault of the design review needs (README,
"What the macro transients simulate").

The model against the transistors, present design
-------------------------------------------------

``make model-records`` on commit c35643a: the model bench at every corner with the macro read
at codes 0, 3 and 7 as well as at the kept code, extracted slice. Its curves and points are
in ``doc/model_curves.csv`` and ``doc/model_points.csv`` and the logic bench's tables in
``tb/model_tables.csv``, all three written by ``model/collect.py``. The failure probability
of a word now carries the cells' and the trim delay's mismatch as well as the amplifier's
offset: at each corner the bench samples 32 cells and 16 copies of the trim delay, timing
block and decoder with the kit's mismatch (model/mismatch.py).

========  ====  =============  =============  ======  ============  ============  =====  ==============
Corner    Code  Access, macro  Access, model  Error   Split, macro  Split, model  Error  P(word fails)
========  ====  =============  =============  ======  ============  ============  =====  ==============
tt        0     2.305 ns       2.329 ns       +1.1%   331 mV        336 mV        +2%    5.5e-43
tt        1     2.340 ns       2.364 ns       +1.0%   390 mV        398 mV        +2%    1.6e-51
tt        3     2.415 ns       2.434 ns       +0.8%   500 mV        513 mV        +3%    1.4e-66
tt        7     2.551 ns       2.569 ns       +0.7%   685 mV        732 mV        +7%    1.9e-84
ss_cold   0     3.479 ns       3.528 ns       +1.4%   315 mV        288 mV        -8%    3.6e-25
ss_cold   1     3.547 ns       3.593 ns       +1.3%   370 mV        347 mV        -6%    7.0e-30
ss_cold   3     3.681 ns       3.722 ns       +1.1%   472 mV        457 mV        -3%    1.4e-37
ss_cold   7     3.937 ns       3.972 ns       +0.9%   652 mV        664 mV        +2%    9.9e-46
ff_hot    0     1.722 ns       1.724 ns       +0.1%   359 mV        395 mV        +10%    4.1e-53
ff_hot    1     1.749 ns       1.751 ns       +0.1%   423 mV        461 mV        +9%    2.8e-65
ff_hot    3     1.803 ns       1.804 ns       +0.1%   542 mV        583 mV        +8%    1.3e-86
ff_hot    7     1.905 ns       1.904 ns       0.0%    740 mV        817 mV        +10%    8.9e-116
sf_cold   0     2.815 ns       2.840 ns       +0.9%   295 mV        294 mV        0%     8.4e-31
sf_cold   1     2.862 ns       2.888 ns       +0.9%   342 mV        344 mV        0%     2.1e-35
sf_cold   3     2.964 ns       2.983 ns       +0.6%   432 mV        438 mV        +1%    4.2e-43
sf_cold   7     3.156 ns       3.169 ns       +0.4%   589 mV        617 mV        +5%    4.3e-53
fs_hot    0     2.990 ns       3.029 ns       +1.3%   311 mV        329 mV        +6%    9.1e-37
fs_hot    1     3.037 ns       3.073 ns       +1.2%   370 mV        389 mV        +5%    3.9e-44
fs_hot    3     3.129 ns       3.160 ns       +1.0%   476 mV        500 mV        +5%    8.1e-58
fs_hot    7     3.307 ns       3.327 ns       +0.6%   657 mV        702 mV        +7%    1.0e-74
========  ====  =============  =============  ======  ============  ============  =====  ==============

With four replica paths the trim delay's sigma at the kept code is 7.7 ps at tt, 19.1 at
ss_cold, 4.1 at ff_hot, 14.4 at sf_cold and 10.4 at fs_hot, against 9.7 to 50.2 ps with one
path on 6dfcdac (the cells' read-current sigma, 3.0 to 5.6%, is as before).

Access agrees within 1.4% at every point. The split agrees within 8% at tt, ss_cold, sf_cold
and fs_hot and runs 8 to 10% high at ff_hot, against 11 to 31% high at the hot corners on
6dfcdac: with the word line up sooner and a longer development at code 0, the model's
built word line is closer to the decoder's. The failure probability of a word is under
1e-24 at every corner and code; the largest, 3.6e-25, is at ss_cold, code 0.

.. figure:: code.png

   Access and split against code, model curves and macro points. ``doc/plots.py code`` from
   ``make model-records`` on commit c35643a.

.. figure:: failure.png

   Failure probability of a word against code, with the cells' and trim delay's mismatch.
   ``doc/plots.py failure`` from ``make model-records`` on commit c35643a.

The model's worst column of sixteen over dies (worst_split_mean_mv, worst_split_sigma_mv),
against the records of the same design:

=======  ======================  ==========================================================
Corner   Model: mean, sigma      Recorded
=======  ======================  ==========================================================
ss_cold  342 mV, 21.2 mV         five samples: 235.6 to 311.6 mV, mean 279, sigma 28 mV
fs_hot   378 mV, 18.6 mV         sixteen samples: mean 309.6, sigma 20.5 mV; five: 285.8 to 334.2 mV
=======  ======================  ==========================================================

The model's sigma is within 10% of the sixteen-sample record at fs_hot, and 25% under the
five-sample one at ss_cold, itself known only to about 30%. Its mean is 60 to 70 mV higher,
because the model's columns start from one read of the macro (word 0 after CE rises on word
15, 370 mV at both corners), while the records take the smallest split over every read of the
measuring transient, whose worst read develops less. The model's failure probability is
therefore optimistic for those reads; its mean minus three sigma, 278.6 mV at ss_cold and
322.1 mV at fs_hot, lies 74 to 84 mV above the records' (195 and 248.2 mV).

Each corner's model bench with the three extra reads took 8.9 to 11.4 CPU minutes, run five
side by side.

The retention mode
------------------

The first cut of the retention mode, on the schematic periphery with the extracted slice.
Every figure here is from ``signoff sim signoff/fesram.toml BENCH --corner CORNER`` on the
committed cells unless a line says otherwise.

Retention operating point
~~~~~~~~~~~~~~~~~~~~~~~~~

``retention_hold`` solves the operating point with RET high, CE low, the checkerboard rows
held by an .ic on each cell's low node only, and VDDP at 0 V.

======== ========= ========= ========= =========== ================================
Corner   From VDD  From VDDA Header    VDDAR       Five mismatch samples, VDDAR
======== ========= ========= ========= =========== ================================
ss_cold  52 pA     39 pA     10 pA     0.610 V     0.601 to 0.612 V
ss_hot   1.9 nA    5.1 nA    1.35 nA   0.679 V     0.670 to 0.678 V
ff_hot   0.036 uA  0.247 uA  0.015 uA  0.844 V     0.828 to 0.840 V (first cut)
======== ========= ========= ========= =========== ================================

The ss_cold line is of the first cut of the RET stage; the RET stage does not feed VDDAR.
Each run took 0.2 to 0.55 CPU minutes. The ss_hot line is the crossing of ss at 1.08 V and
85 C, outside CI (``make retention-crossing`` on 3cfecb9, 0.9 to 1.3 CPU minutes a sample
with six other runs beside it). The rail there sits at least 120 mV over its 0.55 V floor,
60 mV above ss_cold's.

Retention current
~~~~~~~~~~~~~~~~~

The budget of 0.25 uA at ff_hot is not met. A single cell at ff_hot draws 0.87 nA with its
bit lines at 0 V and a 0.5 V rail, and 1.46 nA at 1.32 V (a deck of one bitcell), because
nearly all of it is subthreshold current that the drain voltage hardly moves. The array
therefore draws 0.216 uA at a 0.6 V rail and 0.247 uA at 0.84 V, and lowering the rail
further is bounded by the 0.55 V floor at the 1.08 V corners.

========================================================== ============== ===============
Attempt (ff_hot, nominal sample)                            Retention      Kept
========================================================== ============== ===============
first cut                                                   0.322 uA       replaced
RET stage without gate capacitors and wide pull-downs      0.283 uA       yes
and a 1 um by 1 um retention diode (VDDAR 0.717 V)          0.267 uA       no
========================================================== ============== ===============

The third attempt put the ss_cold rail at 0.559 to 0.565 V over five mismatch samples, 9 mV
over the floor, with fs_hot and sf_cold not run, so the 2 um by 0.5 um diode stays.

The header's cost
~~~~~~~~~~~~~~~~~

The search bench with the header in, against the clean-clone CI run of 3e1bb26 without it:

======== ================ ================ ============ ============
Corner   Access without   Access with      Split with   Energy with
======== ================ ================ ============ ============
tt       2.340 ns         2.408 ns         347.2 mV     6.78 pJ
ss_cold  3.515 ns         3.664 ns         328.9 mV
======== ================ ================ ============ ============

The 0.9 V case at tt read every bit right with the header in (access 4.90 ns). Read energy
fell by 0.14 pJ, because the periphery runs a little below VDD. The search at ss_cold took
7.9 CPU minutes and at tt 6.8.

Five mismatch samples with the header
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make mismatch-search``: the search bench on the extracted slice with five fixed-seed
mismatch samples at ss_cold and at fs_hot, beside the nominal sample. On 3cfecb9, sample 4
at ss_cold read two of its write checks wrong, a stale release after a write; the trim
delay's clearing device fixed it (doc/failures.rst, "A stale release after a write").

============================= ============ ================ ============ ============ ==========
Corner and design              Nominal      Five samples,    Wrong bits   Smallest     Highest
                               access       access                        split        line over
                                                                                       VDD
============================= ============ ================ ============ ============ ==========
ss_cold, 3cfecb9               3.664 ns     3.672-3.710 ns   24 (s. 4)                 57.6-71.3
ss_cold, clearing device       3.681 ns     3.655-3.718 ns   0            282.4-299.4  58.2-68.3
fs_hot, 3cfecb9                3.159 ns     3.154-3.208 ns   0                         45.4-51.1
fs_hot, clearing device        3.170 ns     3.139-3.207 ns   0            287.8-314.4  47.0-51.4
============================= ============ ================ ============ ============ ==========

Splits and line levels are in mV, each range over the five samples. The splits of the runs
on 3cfecb9 were not kept in a form that says which of the bench's two splits they are, so
they are left out. The access of every sample at ss_cold is within the 4.0 ns that the fourth
round asks, with 0.28 ns to spare. At ss_cold sample 4's measuring transient failed its
operating point with both nodes of each sense latch held and started again with the bit
nodes alone (doc/failures.rst, "Operating point of the ss_cold mismatch samples"); where
both ways solved, in samples 3 and 5, every figure agreed to the printed digit. The fs_hot
line is from the bench before the second deck was added; no operating point failed there.
A sample took 7.2 to 8.2 CPU minutes at ss_cold with seven runs side by side, and sample 4
13.0 with its failed first try; 6.1 to 7.5 at fs_hot. The 0.9 V case at ss_cold read no code
right, as before; the 0.9 V row is specified at tt alone. At fs_hot 0.9 V read right in
4.88 ns.

With the clearing device the search at tt gave 2.422 ns of access (2.408 without it, within
the 2.45 ns of the fourth round), 366.5 mV of split at the kept code and 6.78 pJ a read, and
4.92 ns at 0.9 V (``signoff sim signoff/fesram.toml search --corner tt``).

Hold noise margin and standby
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``snm_hold`` (the bitcell with its word line low and the array at 0.50 V, 50 samples) gave a
mean minus three sigma of 184.8 mV at ss_cold and 181.2 mV at fs_hot, against 50 mV.
Standby at ff_hot with RET low rose from 0.900 to 0.927 uA: 18 nA in the RET stage and about
5 nA through the output clamps of the Q bits that are high.

Waking
~~~~~~

``retention_wake`` and ``retention_misuse`` at the corners of their rows. Trim code 1 is
applied, the code the search keeps at every corner, since these benches do not search. The
wake bench wakes from the settled retention state and reads all sixteen words from CE rising
exactly 20 ns after RET falls; then it overturns word 10 by a write, lets CE fall one read
cycle after WE, raises RET exactly 1 ns after CE falls (the pin table's least), lowers it
10 ns later and reads words 10, 9 and 11 from CE rising exactly 20 ns after that.

======== ============ ======================= ======================= ============
Corner   Wrong bits   Peak from VDD, waking   Misuse, wrong bits      CPU minutes
======== ============ ======================= ======================= ============
ss_cold  0            1.16 mA                 0                       11.9, 8.5
ff_hot   0            2.03 mA                 0                       12.7, 7.1
fs_hot   0            1.28 mA                                         12.6
======== ============ ======================= ======================= ============

The wake figures are of the bench with both entries, on 3cfecb9 with the uncommitted wake
program (``signoff sim signoff/fesram.toml retention_wake --corner C -j 1``), run eight
transients side by side on eight cores; its CPU minutes are therefore high against the
misuse figures, run four side by side. The first wake alone (the bench of 3cfecb9) gave the
same peaks and took 6.4, 5.9 and 6.0 CPU minutes. From the same raw files:

======== ============================ ============================ =========================
Corner   VDDP at 90% of VDD, after    Word-line clamps let go,     VDDP's highest in the
         RET falls (settled, short)   after RET falls              10 ns stay, over VDD
======== ============================ ============================ =========================
ss_cold  11.3 ns, 0.01 ns             15.9 ns, 0.43 ns             78 mV
ff_hot   5.2 ns, 0.00 ns              9.2 ns, 0.22 ns              65 mV
fs_hot   9.3 ns, 0.01 ns              15.5 ns, 0.36 ns             58 mV
======== ============================ ============================ =========================

So the 20 ns wake time has about 4 ns to spare at ss_cold. In the 10 ns stay VDDP does not
decay: it rises above VDD. A scratch copy of the ss_cold deck that saved MAIN_N and the bit
lines showed MAIN_N rising over about 8 ns (its 4 um pull-up charges the 1600 um header's
gate), and VDDP and the precharged bit lines rising with it step for step, to 1.158 V on
1.08 V, as the header's gate-to-drain capacitance would give (no run has isolated it); they
flow back into VDD through the header when RET falls.
The periphery's PMOS have their wells on VDDP, so no junction is forward-biased; at ff_hot
VDDP reached 1.385 V for a few nanoseconds. Left as it is; a wake after a long stay starts
from VDDP decayed, as the first wake does. The reads after the wake draw up to 6 mA at
ff_hot, as reads do; the 5 mA row holds only while waking.

A planted fault that wires both headers' gates to WEAK_N was tried for this bench and not
kept: the weak header's small driver then charges the main header's gate slowly, and the
peak fell to 1.23 mA. The kept fault (retention_diode_gate) turns the retention diode into
an off PMOS, and VDDAR then sits at 4.6 mV at ff_hot.

The leaves drawn
----------------

Each drawn leaf has its own configuration in ``signoff/`` (DRC, LVS, capacitance extraction
and one or two rows from a short block bench at tt, ss_cold and ff_hot). The figures below
are from ``signoff run signoff/BLOCK.toml`` on the drawn block (extracted) and from
``signoff sim ... --schematic`` on the same deck (schematic), run while the blocks were drawn
on commit df1c2f2 and its successors in the working tree; the clean-clone CI run of the
landing commit repeats the extracted ones (README, "Results"). The decoder, ATD and timing
block have changed since, and their present figures are in "All ten leaves in the macro"
below.

.. list-table::
   :header-rows: 1

   * - Block
     - Row (limit)
     - tt, extracted / schematic
     - ss_cold
     - ff_hot
   * - sa_bias
     - bias_settling: time to spare from VB within 5% to SAE rising (at least 0)
     - 0.188 / 0.525 ns
     - 0.952 / 1.109 ns
     - 0.009 / 0.236 ns
   * - trim_delay
     - trim_span: code 7 less code 0 (0.15 to 0.8 ns)
     - 0.239 / 0.250 ns
     - 0.444 / 0.460 ns
     - 0.170 / 0.178 ns
   * - timing
     - timing_wlen_to_seq: WLEN falling to SEQ falling (at most 0.4 ns)
     - 0.195 / 0.186 ns
     - 0.311 / 0.287 ns
     - 0.136 / 0.133 ns
   * - atd
     - atr_width: ATR for one A0 edge, the wider of the two (at most 0.8 ns); chain PMOS
       0.25 um, as on the schematic the macro uses
     - see below
     - 0.894 ns extracted, not met; 0.66 ns schematic
     - see below
   * - atd
     - ce_pulse: CE rising to the end of its ATR pulse (at most 1.35 ns)
     - see below
     - 1.433 ns extracted, not met; 1.20 ns schematic
     - see below
   * - timing
     - timing_we_enable: WE rising to wrn falling (at most 1.25 ns)
     - 0.865 / 0.727 ns
     - 1.241 / 1.009 ns
     - 0.696 / 0.604 ns
   * - ret_stage
     - clamp_release: RET falling to CLAMP falling, VDDP ramped over 10 ns (10 to 18 ns)
     - 12.74 / 12.17 ns
     - 14.45 / 13.71 ns
     - 12.53 / 12.02 ns
   * - periph_header
     - header_leakage (at most 0.15 uA); header_drop at 1.5 mA (at most 30 mV, ss_cold)
     - 0.00007 uA; 15.5 mV
     - 0.0000003 uA; 24.6 mV
     - 0.0148 uA; 12.1 mV
   * - array_switch
     - switch_rail: VDDAR in retention with the 256 cells (at least 0.55 V)
     - 0.769 V
     - 0.606 V
     - 0.836 V
   * - clamps
     - clamp_load: a clamp's load on its word line (at most 1 fF)
     - 0.713 fF
     - 0.721 fF
     - 0.706 fF
   * - rowdec
     - word_line_rise: WLEN 50% to WL at 90% (at most 0.35 ns)
     - 0.381 / 0.365 ns, not met
     - 0.524 / 0.497 ns, not met
     - 0.288 / 0.278 ns
   * - rowdec
     - word_line_after_address: the new word line after an address change, the old one
       low (at most 0.35 ns)
     - not met
     - 0.995 ns extracted, not met
     - not met

Other figures of the block benches, extracted against schematic at ss_cold: the trim
delay's code 0 0.922 against 0.771 ns and code 7 1.366 against 1.231 ns, with unequal steps
of 44 to 88 ps against 61 to 69 ps in a scratch run of all eight codes (coupling between the
switched capacitor lines); the timing block's sense window 1.207 against 1.043 ns and its
write enable (WE rising to wrn falling) 1.328 against 1.009 ns; the retention stage's RET
falling to MAIN_N falling 9.10 against 8.55 ns; the ATD's edge to ATR rising 0.68 and 0.86
ns for the two A0 edges against 0.62 and 0.76 ns on the schematic at 0.25 um.

Each block was first drawn as draw.py rows alone, and its slow chains were then redrawn by
hand. Figures of those first cuts at ss_cold: the bias start pulse 2.6 ns against 0.8 ns;
the trim delay's code 0 0.91 ns against 0.47 ns at tt; ATR 0.92 and 1.08 ns; the sense
window 6.08 ns; the clamps' release 20.8 ns.

Three leaves were tried in the macro and taken out again. The ATD with its chain PMOS at
0.18 um met atr_width (0.761 and 0.722 ns at ss_cold, 0.466 and 0.438 at tt, 0.337 and 0.328 at
ff_hot) and, with its CE row drawn by hand and xdc1p 0.15 um long, ce_pulse (1.307 ns); in the
search bench at ss_cold the read whose address moves just after ATR falls then released with a
60.6 mV split (access 4.31 ns, no wrong bit). The timing block drawn as above left three of the
search bench's four writes unwritten at ss_cold. The decoder with latch stacks of 1/0.15 um
PMOS and 0.6 um NMOS gave word_line_after_address 0.527 ns at ss_cold on the block, and in the
macro the search bench stopped on a write whose address moves 0.5 ns after WE falls, Q
undecided. With the seven other leaves drawn and these three on their schematics, the search
at ss_cold read right with access 3.868 ns, the model bench agreed within 3.87% (model access
3.739 ns), and retention_wake and retention_misuse at ss_cold read 0 wrong bits, in scratch
copies of the working tree.

In the clean-clone CI run of c00304e, with those seven leaves extracted, the search kept code
1 at every corner with access 2.531 ns at tt (2.422 before the leaves were drawn), 3.868 ns at
ss_cold (3.681), 1.892 ns at ff_hot (1.821), 3.095 ns at sf_cold (2.960) and 3.315 ns at
fs_hot (3.170), and a split of at least 414 mV (tt); the read energy stayed 6.78 pJ, standby
0.928 uA, the current in retention 0.283 uA, and the wake peak at ff_hot rose from 2.03 to
2.43 mA. ``make mismatch-search`` was not run on this design.

All ten leaves in the macro
---------------------------

With the ATD, timing block and decoder extracted like the other leaves and their circuits as
first drawn (commit 893d741), the search bench failed at every corner:

=========  ===========  ========  =====================================================
Corner     Wrong bits   Glitches  Note
=========  ===========  ========  =====================================================
tt         40           8         A0 1.35 ns late kept word 14; the read after a write
                                  whose address moves to word 1 as WE falls gave word 5
ss_cold    180          0         no write wrote
ff_hot     32           0
sf_cold    40           8
fs_hot     32           0
ss_hot     172          0         no write wrote; the first read after CE rose, the only
                                  one timed, took 4.35 ns
=========  ===========  ========  =====================================================

ss_hot is ss at 1.08 V and 85 C (``signoff sim benches/crossings.toml search --corner
ss_hot``). The causes and the variants tried are in ``doc/failures.rst`` ("Decoder latches
closed on the old address" and "Release latch left set by a short ATR").

The mended blocks, extracted, on their own benches (clean-clone CI of ac23ebf):

==========================  =========  =========  =========  ===========
Row (limit)                 tt         ss_cold    ff_hot     first drawn
==========================  =========  =========  =========  ===========
atr_width (0.8 ns)          0.437 ns   0.719 ns   0.327 ns   0.894 ns
ce_pulse (1.35 ns)          0.813 ns   1.307 ns   0.578 ns   1.433 ns
timing_we_enable (1.25 ns)  0.819 ns   1.189 ns   0.658 ns   1.241 ns
timing_wlen_to_seq (0.4)    0.197 ns   0.316 ns   0.138 ns   0.311 ns
word_line_rise (0.35 ns)    0.366 ns   0.503 ns   0.276 ns   0.524 ns
word_line_after_address     0.366 ns   0.504 ns   0.276 ns   0.995 ns
==========================  =========  =========  =========  ===========

The decoder's two rows are not met (signoff/pending); after an address change its word line
now rises as fast as with the address steady, so both are the driver's own rise.

``make late-edge`` (benches/late_edge.py) runs one macro transient at code 1 and a 20 ps step:
reads from word 0 to 15 with A0 0.6 to 2.4 ns behind the other bits, from 15 to 0 with A3
1.2, 1.6 and 2.0 to 2.4 ns (in 0.05 ns steps) behind, and four writes of word 5 at the pin
minima whose address moves to word 1 as WE falls and 0.1, 0.3 and 0.5 ns after, each read
back. It then runs the reads from CE (bench late_edge_ce), nine transients at the same step:
in each, CE rises on word 15 (0xAAAA), and 8 ns later A0 to A2 fall and A3 follows 2.0 to 2.4
ns after them (0.05 ns steps), a read of word 0 (0x5555) through word 8 (0xAAAA). On commit
cc277c9:

=========  ===========  ==============  ==============  ===============  ===============
Corner     Wrong bits   Slowest access  From CE:        From CE:         From CE:
                                        wrong bits      least split      slowest access
=========  ===========  ==============  ==============  ===============  ===============
tt         0            2.704 ns        0               492.6 mV         2.652 ns
ss_cold    0            4.269 ns        0               438.8 mV         4.246 ns
ff_hot     0            1.980 ns        0               508.3 mV         1.897 ns
sf_cold    0            3.355 ns        0               444.6 mV         3.350 ns
fs_hot     0            3.531 ns        0               468.9 mV         3.475 ns
ss_hot     0            4.427 ns        0               441.0 mV         4.370 ns
=========  ===========  ==============  ==============  ===============  ===============

The slowest access is over every read of the main transient, those timed from their late
edge and those after a write included; from CE it is the late read's, timed from A3. At
ss_hot the slowest is the read after a write whose address moves to word 1 as WE falls
(4.427 ns); the reads timed from a late edge took at most 4.364 ns there. At the 20 ps step
the main transient took 19.1 to 32.0 CPU minutes a corner and the reads from CE 21.9 to 83.5
(tt 76.6 and ss_hot 83.5), up to nine runs side by side on 8 cores.

On 7a4ed1d, before the trim delay's enable NOR was resized, the reads from CE at ss_cold
released with 290.0, 215.4 and 85.6 mV at 2.0, 2.05 and 2.1 ns, read 8 wrong bits at 2.15,
2.2 and 2.25 ns, and released with 208.8, 341.2 and 406.8 mV at 2.3, 2.35 and 2.4 ns; its
main transient read every late edge right at ss_cold (4.295 ns), the sweep there following
an ordinary read of word 15 (``doc/failures.rst``, "A late A3 edge whose ATR did not recharge
the trim ramp").

``make access-crossings`` runs the search bench at the ten crossings of tt, ss and ff with
1.08 and 1.32 V and -40 and 85 C that are not corners of CI (res and cap corners as the CI
corner of the same process), on commit 85ecf4d and on ac23ebf (the same circuits, with the
shunts; ss 1.32 V -40 C failed its operating point on both decks of 85ecf4d):

==============================  ==========  ==========  ==========  ===========  ==============  ========
Crossing                        Kept code   Access      Split       Wrong bits   Highest line    Commit
                                                                                 over VDD
==============================  ==========  ==========  ==========  ===========  ==============  ========
ss_hot (1.08 V, 85 C)           1           4.484 ns    459.7 mV    0            42.9 mV         85ecf4d
ss_cold_high (1.32 V, -40 C)    1           2.548 ns    478.8 mV    0            119.5 mV        ac23ebf
ss_hot_high (1.32 V, 85 C)      1           2.869 ns    519.2 mV    0            57.4 mV         85ecf4d
tt_cold_low (1.08 V, -40 C)     1           3.416 ns    442.8 mV    0            48.6 mV         85ecf4d
tt_hot_low (1.08 V, 85 C)       1           3.530 ns    456.6 mV    0            42.3 mV         85ecf4d
tt_cold_high (1.32 V, -40 C)    1           2.132 ns    454.1 mV    0            75.5 mV         85ecf4d
tt_hot_high (1.32 V, 85 C)      1           2.384 ns    506.1 mV    0            73.6 mV         85ecf4d
ff_hot_low (1.08 V, 85 C)       1           2.807 ns    388.9 mV    0            45.3 mV         ac23ebf
ff_cold (1.32 V, -40 C)         1           1.780 ns    473.2 mV    0            50.4 mV         ac23ebf
ff_cold_low (1.08 V, -40 C)     1           2.687 ns    361.6 mV    0            82.0 mV         ac23ebf
==============================  ==========  ==========  ==========  ===========  ==============  ========

These are of the trim delay before its enable NOR was resized (0.6 um xen3, 2.4 um xen1 and
xen2). On cc277c9, which resized it, ss_hot kept code 1 and read every bit right with an
access of 4.456 ns and a split of 430.4 mV (``signoff sim benches/crossings.toml search
--corner ss_hot``); the other nine crossings were not run again.

The search bench also runs its 0.9 V variant at each crossing, because the 0.9 V stretch row
follows the corner given; those runs are outside the specified supply range and are not
recorded here.

