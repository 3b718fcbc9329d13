Records outside CI
==================

These runs are too long for CI or need their own corners. Each table names its make target
and the design it ran on. Runs were made while the design was still moving, so a record
made before a later change says so.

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

``make ce-pulse`` runs the ce_pulse bench at ss_cold, tt and fs_hot, code 4, extracted slice,
on the present design. At ss_cold:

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
the extracted slice, on the present design. A write either overturned all sixteen bits or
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

========  ====  ==============  ==============  =====  ===========  ===========  =====
Corner    Code  Access, macro   Access, model   Error  Split, macro Split, model Error
========  ====  ==============  ==============  =====  ===========  ===========  =====
tt        0     2.685 ns        2.691 ns        +0.2%  202 mV       226 mV       +12%
tt        1     2.706 ns        2.718 ns        +0.4%  260 mV       280 mV       +8%
tt        3     2.763 ns        2.778 ns        +0.6%  368 mV       387 mV       +5%
tt        7     2.895 ns        2.906 ns        +0.4%  570 mV       603 mV       +6%
ss_cold   0     4.075 ns        4.129 ns        +1.3%  290 mV       278 mV       -4%
ss_cold   1     4.130 ns        4.183 ns        +1.3%  339 mV       328 mV       -3%
ss_cold   3     4.248 ns        4.296 ns        +1.1%  434 mV       426 mV       -2%
ss_cold   7     4.492 ns        4.528 ns        +0.8%  617 mV       622 mV       +1%
ff_hot    0     2.047 ns        1.998 ns        -2.4%  200 mV       261 mV       +31%
ff_hot    1     2.051 ns        2.019 ns        -1.5%  266 mV       324 mV       +22%
ff_hot    3     2.082 ns        2.066 ns        -0.8%  399 mV       444 mV       +11%
ff_hot    7     2.172 ns        2.162 ns        -0.4%  616 mV       682 mV       +11%
sf_cold   0     3.278 ns        3.290 ns        +0.3%  258 mV       269 mV       +4%
sf_cold   1     3.321 ns        3.331 ns        +0.3%  305 mV       313 mV       +2%
sf_cold   3     3.408 ns        3.416 ns        +0.2%  385 mV       397 mV       +3%
sf_cold   7     3.583 ns        3.590 ns        +0.2%  540 mV       567 mV       +5%
fs_hot    0     3.522 ns        3.510 ns        -0.3%  158 mV       192 mV       +22%
fs_hot    1     3.535 ns        3.541 ns        +0.2%  215 mV       244 mV       +14%
fs_hot    3     3.597 ns        3.614 ns        +0.5%  328 mV       348 mV       +6%
fs_hot    7     3.760 ns        3.771 ns        +0.3%  524 mV       554 mV       +6%
========  ====  ==============  ==============  =====  ===========  ===========  =====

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

.. figure:: code.png

   Access and split against code, model curves and macro points. ``doc/plots.py code`` from
   ``make model-records``.

The failure probability of a word (sixteen columns, each at its worse polarity, offset
normal with the samples' mean and sigma) is under 1e-60 at every corner and code, and under
1e-100 at the kept code. Code 0, one below the kept code, is the worst at every corner:
2.5e-67 at ff_hot, where the offset samples gave the largest sigma.

.. figure:: failure.png

   Failure probability of a word against code. ``doc/plots.py failure`` from
   ``make model-records``.

Each corner's model bench with the three extra reads took 7.8 to 8.4 CPU minutes; the
bench alone, as CI runs it, 3.6 to 4.0 (README).
