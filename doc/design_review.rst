Design review
=============

The plan was reviewed before design work by working concrete cases through it. The table
keeps each fault found, the fix now in the design, and the bench case or run that covers
it.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - The word line stayed on after release, so the split grew through the latch window, a
       code with no split still read right, and a full-swing bit line could write the old
       row's data into the next row.
     - WLEN falls one gate after DLY, SEQ waits for WLEN, the loads are cut by OFQ through
       the sense window, and the row address is latched while WLEN is high.
     - search bench: split_first_mv and split_mv at release; the edge late in development,
       the address moving as WE falls, and the read-back of every word.
   * - 2
     - high
     - The delay started on ATR rising, so skewed address bits, an edge just after ATR fell
       or a CE pulse could release on a stale edge or lose the release.
     - The trim ramp starts on ATR falling and rests while ATR is high or CE is low; the
       release latch sets only while ATR is low; ATR is held high while CE is low.
     - search bench cases: address bits skewed by 0.4 ns, edge just after ATR falls, CE
       pulse during a read, read 0.5 ns after WE falls.
   * - 3
     - high
     - One trim step gave under 90 mV, so first pass plus one step could fall short at the
       slow corners.
     - The step is a capacitor unit on a ramp discharged by a replica of the cell's read
       path, so it gives the same fraction of split at every corner; the loads are 3 um long.
     - search bench prints split_first_mv and split_mv at every corner.
   * - 4
     - high
     - A binary-weighted starving current made the delay go as 1/I, so code 7 was far too
       slow.
     - Binary groups of equal capacitor units (1, 2 and 4) on one ramp give eight equal
       steps.
     - scratch trim_delay run of delay against code at tt and ss_cold (doc/failures.rst);
       make trim-sweep (delay, split and access at every code, code 7 included, at ss_cold
       and ff_hot); the model bench's delay against code at every corner.
   * - 5
     - high
     - A poly-resistor bias did not follow the cells over corners and temperature, and a
       search that runs out wrapped to code 0.
     - The ramp current is a replica of the cell's read path; the kept code saturates at 7.
     - search bench at every corner (first_code); kept_code tests in tests/test_benches.py;
       make crossings and make drift (doc/records.rst); the logic bench's cases with a pass
       only at code 7 and with no pass (fail flag), the rule test over all 256 pass and
       fail sequences, and the planted fault kept_code_wraps.
   * - 6
     - high
     - With A and WE moving together, the drivers wrote the new word's data into the old
       row before the decoder moved.
     - WE rising fires ATR, the write is enabled from a copy of WE delayed past ATR's rise and
       gated by ATR low, and it ends directly when WE falls.
     - search bench cases: word 15 written with the address moving with WE, word 0 written
       with the address 0.1 ns ahead, then the read-back of both words.
   * - 7
     - high
     - The benches as planned took 135 to 270 CPU minutes.
     - One search transient stops at the first passing code; the second transient measures
       at the kept code.
     - CPU minutes of each bench in the README, from the CI run.
   * - 8
     - medium
     - The model left out 1.4 ns of the access time.
     - The model takes ATD to ATR, ATR width and word-line rise from block runs.
     - model bench at every corner (model_agreement); within 2.4% at codes 0, 1, 3 and 7
       at every corner in make model-records (doc/records.rst).
   * - 9
     - medium
     - The first read after CE rose ran on a bias still settling, and no bench raised CE.
     - sa_bias presets VB during a pulse made from CE rising.
     - search bench case: CE rising with the address, counted in t_access_ns.
   * - 10
     - medium
     - Equalized amplifier outputs passed their level to Q at release, so a repeated read
       glitched.
     - A set-reset latch driven by both amplifier outputs keeps the old bit while they are
       equal.
     - search bench case: repeated read of one word, counted in glitches.

Second round
------------

A second reading of the plan found four more cases. Their fixes went into the first cut,
so the plan without them was not simulated; each case is a bench case now and counts in
the search bench's errors or figures at every corner.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 11
     - high
     - An address edge at the end of a write, or late in development, reached the decoder
       while the lines still carried full swing, and wrote the old data into the new row.
     - The row decoder latches its address while WLEN is high, and WLEN falls directly when
       WE falls once the write has run its delay.
     - search bench cases: word 15 written with the address moving to word 5 as WE falls, and
       word 5 written with the address moving to word 10 0.5 ns after WE falls, each new word
       holding data unlike the word written; the edge late in development, which is timed.
   * - 12
     - high
     - With A and WE rising together, CE = WE = 1 and ATR = 0 before ATR rose, so the write
       started on the old word.
     - The write is enabled from WE delayed past ATR's rise (four long stages in timing).
     - search bench cases: word 15 written with the address moving with WE (word 0, the
       previous address, is read back later), and word 0 written with the address 0.1 ns ahead
       (word 10, the previous address, is read back later).
   * - 13
     - medium
     - No corner bench overwrote a cell that holds the opposite value, so a write-margin
       failure at sf_cold would go unseen.
     - Every corner writes four words, each over a start state that holds the opposite of every
       bit, and reads each back; the pattern bench starts from the inverse pattern, so both its
       passes overturn every cell.
     - search bench: words 0, 15, 5 and 10, counted in errors at every corner; tests in
       tests/test_benches.py check that every write overturns its word.
   * - 14
     - medium
     - Access time and split were taken from one read, not from the hardest ones.
     - t_access_ns is the slowest and split_mv the smallest over every completed read of the
       second transient, including the first read after CE rises and reads after writes.
     - search bench; tests in tests/test_benches.py take the worst in both orders.

Third round
-----------

A reading of the landed netlists and of an ss_cold measuring transient found eight more
faults, and the mismatch records a ninth (row 23). The trim and window changes below add no
block, port or signal between blocks, so none needed a review of the architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 15
     - high
     - CI on a clean clone timed out in the pattern bench; search took 22 CPU minutes a corner
       on a busy machine.
     - Reads follow the searched access plus 0.7 ns, four writes over an opposite start state
       replace eight, one period carries the energy, and writes use the pin table's minimum
       set-up. Then the WE high minimum went from 2.5 to 2.0 ns after a sweep of widths, the
       macro transients to reltol 3e-4, the pattern's two passes to two transients side by
       side, and the two configurations are signed off side by side.
     - Bench cost table in the README, from the clean-clone CI run; make we-pulse, recorded
       in doc/records.rst.
   * - 16
     - high
     - Standby was 1.12 uA at ff_hot against 1.0 uA.
     - Longer PMOS where they sit off in the sense amplifier, decoder and ATD, a stacked
       regeneration foot, and stacks of short NMOS in place of long ones in the bias.
     - standby bench at ff_hot (row standby_leakage).
   * - 17
     - high
     - Code 0 failed with every bit wrong at warm corners, a step was twice the planned split,
       code 7 at ss_cold had never run, and a read after a write at code 7 returned 0x0000.
     - A base capacitor on the ramp, units of 2.3 fF, and a precharge device that recharges
       the full ramp inside ATR.
     - delay_code and trim_sweep benches (make trim-sweep), recorded in doc/records.rst; the
       sweep includes a WE-falling read at every code.
   * - 18
     - medium
     - The offset bench drove its lines through 5.5 kohm, which hid the kick of the amplifier
       onto floating lines.
     - The bench carries one slice's lines, preset and then floating; the amplifier puts the
       same coupling onto the lower line through two small capacitors.
     - sa_offset bench (row sa_offset_sigma) and its kick_mv figure.
   * - 19
     - medium
     - A 0.3 ns CE low pulse gave a runt ATR and WLEN between the rails.
     - The ATD holds its pulse once CE has moved far, and cen in timing is slow to rise.
     - ce_pulse bench at ss_cold (make ce-pulse), recorded in doc/records.rst; the CE pulse of
       minimum width in the search bench at every corner.
   * - 20
     - medium
     - The read whose address moves late in development was left untimed.
     - Every read that ends on a new word is timed from its last starting edge, and one that
       can't be timed fails the bench.
     - search bench; tests in tests/test_benches.py.
   * - 21
     - low
     - The benches fell back to a fixed kit folder when PDK_ROOT was unset.
     - benches/macro.py and .ci/run stop with a message.
     - tests/test_benches.py.
   * - 22
     - low
     - A plain deck at ss_cold stopped at the operating point.
     - The operating point solves with no .ic. It solved with the default solver until the
       third base capacitor, and now needs KLU, which the README states with the rest of what a
       deck needs.
     - make plain, recorded in doc/records.rst.
   * - 23
     - high
     - The search with five mismatch samples at fs_hot gave under 90 mV of split in three of
       them, and code 7 at ss_cold read in 4.51 ns.
     - A third base capacitor on the ramp, and units of 0.9 um for a smaller step.
     - make mismatch-search and make trim-sweep, recorded in doc/records.rst.

Fourth round
------------

A reading of the landed netlists (commit 6dfcdac), of the ss_cold and tt measuring transients
of a clean-clone CI run, and runs made on that design found eight items of margin and cost;
a review of the reworked netlists and runs on them found two more (rows 32 and 33). The
rework changes blocks' insides and the timing block's internal gates, but adds no block,
port or signal between blocks.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 24
     - high
     - CI took about twice the README's CPU minutes on another machine, which a 2-core
       machine would need two hours for; the pattern bench started late and set the wall
       time.
     - The measuring transient and the pattern read at the shorter searched access plus
       0.7 ns. A larger maximum step, in the macro's and in the offset bench's decks, and a
       looser reltol were tried and not kept (doc/records.rst,
       "Cost of the macro transients"). The 65% target is not met and is a row of
       signoff/pending (ci_cpu).
     - README, "Bench cost", from the clean-clone CI run of 3e1bb26 (139.0 CPU minutes
       against 86.5, 65% of 6dfcdac's 133.0 on the same machine; 26.6 minutes of wall time,
       the pattern started 9 minutes in and not last), and
       "What the macro transients simulate".
   * - 25
     - high
     - Access at ss_cold reached 4.32 ns in the worst of five mismatch samples and 4.49 ns at
       code 7, against 4.5; tt was 2.70 ns. The word line rose slowly through three PMOS in
       series into the decoder's enable, and sense to Q took 1.05 ns.
     - A WLEN stack of 5 um PMOS with the ATR device at the output, a 6 um NMOS in the
       decoder's enable inverter and NOR2 word-line drivers with 3 um PMOS; SEQ two stages
       after WLEN; shorter address ATR; four replica paths on the trim ramp with no base
       capacitor; a faster amplifier equalization release, regeneration enable and Q driver.
     - make mismatch-search: 3.51 to 3.55 ns at ss_cold in all five samples; code 7 at
       ss_cold 3.91 ns (search bench with FESRAM_CODE=7); tt 2.34 ns (search bench, row
       access_time_typical_stretch). Stage by stage before and after in doc/records.rst
       ("Where the access went").
   * - 26
     - high
     - Read energy was 7.77 pJ at tt with no account of where it went.
     - A copy of the top with each block on its own supply (make energy-breakdown). The energy
       read now comes 10 ns after the read before it, as the specification's access every
       10 ns asks. The sense window is five stages in place of seven. Three attempts to stop
       the amplifiers' current after the decision were not kept (doc/failures.rst).
     - make energy-breakdown, recorded in doc/records.rst ("Read energy by block"): 6.91 pJ
       on the extracted slices, 5.13 pJ on the schematic. The 6 pJ budget is not met and is
       a row of signoff/pending.
   * - 27
     - medium
     - The bit lines rose 114 to 157 mV above VDD in the read whose address moves late in
       development: the window ended after precharge had, and the amplifier's return coupled
       onto floating lines.
     - SEQ ends three stages after ATR rises (through atrn and zn), with a stronger atrn.
     - bl_over_vdd_mv of the search bench: 75 to 101 mV over the mismatch samples of make
       mismatch-search. The 30 mV aim is not met and is a row of signoff/pending; the rest
       is PRE_N coupling at every read and a window that still ends about 0.5 ns after ATR
       rises at ss_cold. A slower PRE_N rise cut the kick but cost split and was not kept
       (doc/records.rst, "A slower PRE_N rise").
   * - 28
     - medium
     - The model's failure probability counted only the amplifier's offset (under 1e-100 at
       the kept code).
     - The model bench samples cells and copies of the trim delay, timing and decoder with
       mismatch at each corner, and adds their spread to the split (model/mismatch.py).
     - model bench figures (p_fail_kept, worst_split_3sigma_mv and the sigmas by source);
       make mismatch-budget; compared with the mismatch records in doc/records.rst.
   * - 29
     - high
     - Sixteen mismatch samples at fs_hot gave the worst column's split a mean of 161 mV and a
       sigma of 37 mV, mean minus three sigma about 50 mV against 90. The single replica cell
       held 0.88 of the release delay's variance.
     - Four replica paths on the trim ramp, which also made the split at release larger.
     - make split-mismatch: mean 309.6 mV, sigma 20.5 mV, mean minus three sigma 248.2 mV
       over sixteen samples at fs_hot, code 1, access 3.03 to 3.09 ns, recorded in
       doc/records.rst.
   * - 30
     - low
     - The datasheet did not say what the dynamic loads do.
     - A bench with the loads and with them held off in one transient.
     - make loads-hold, recorded in doc/records.rst and summed up in the datasheet.
   * - 31
     - high
     - make demo on a fresh clone ran the search at two supplies for 14 minutes and stopped
       without matplotlib, which only .ci/run installed.
     - A Makefile rule builds the venv that demo, test and the sign-off depend on; make demo
       writes and reads the macro once at code 1 with no search.
     - make demo on a fresh clone with an empty HOME (README); tests/test_demo_loads.py.
   * - 32
     - low
     - At ff_hot, when ATR rises just as DLY does, SEQ dipped to 41% of the supply for a
       moment (Q held). Nothing but WLEN holds SEQ high during development.
     - None; Q held in the run, and the late-edge read of the search bench reads right at
       every corner.
     - A review run on a scratch copy of the ff_hot measuring deck with the edge moved onto
       DLY; the search bench's late-edge read (row function_corners).
   * - 33
     - medium
     - A review run reported a runt ATR of 0.61 V at ss_cold after a 0.3 ns pulse on A0 that
       returned to the same word. In the search bench's repeated read (A0 low for 0.3 ns)
       ATR rose fully at every corner at the nominal supplies (1.09 V of 1.08 V at ss_cold)
       and not at all at tt and ss_cold at 0.9 V, where Q held; the reported runt was not
       found again there. No bench sweeps the width of an address pulse.
     - None to the circuit. The address_pulse bench sweeps A0 from 0.1 to 0.3 ns and all
       four bits at 0.1 and 0.3 ns: partial ATR pulses at tt, ff_hot and fs_hot and one
       partial WLEN (0.77 V, ff_hot), with Q held, no wrong bit and the words the pulses
       reached read back right at every corner swept.
     - make address-pulse on commit df1c2f2 (doc/records.rst, "Address pulses"); the search
       bench's measuring transient (glitches and errors at every corner).

The retention mode
------------------

The plan's retention mode was read against the specification, the plan and the landed
netlists before its blocks were drawn up, with hand estimates and no simulation. Five faults
came back (B1 to B5). Each was accepted and the plan carries its fix. The first cut of the
mode adds four blocks (``cells/ret_stage.sp``, ``cells/periph_header.sp``,
``cells/array_switch.sp``, ``cells/clamps.sp``), the RET pin and the rails VDDP and VDDAR.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - high
     - Waking at ff_hot, one header turned on at once charges about 4 pF on VDDP at 10 to
       28 mA from the shared always-on rail, against a 5 mA budget.
     - A 32 um thick-oxide weak header turns on with RET falling, and the 1600 um main header
       follows a delay in the RET stage, and its gate falls over a few nanoseconds. The word
       lines stay clamped until an inverter on VDD sees VDDP up, and a further delay after.
     - Row wake_peak_current (retention_wake at ff_hot, VDD through 2 ohm, from RET falling
       to CE rising) and row retention_errors at ss_cold, ff_hot and fs_hot, with the first
       read exactly 20 ns after RET falls.
   * - B2
     - medium
     - The rail is VDDA less the element's drop, and VDDA spans 1.08 to 1.32 V, so a window
       of 0.55 to 0.85 V cannot hold at every corner.
     - The rail has a floor of 0.55 V and no ceiling. The element is a 2 um by 0.5 um
       thick-oxide PMOS diode. The operating point sets only the cells' low nodes, and VDDP
       at 0 V (doc/failures.rst, "A floating VDDP in the retention operating point").
     - Row retention_rail (retention_hold, every corner, five mismatch samples), and the
       ss 1.08 V 85 C crossing outside CI (``make retention-crossing``): 0.670 to 0.678 V
       over five mismatch samples (doc/records.rst, "Retention operating point").
   * - B3
     - medium
     - The area budget left too little outside the slices for the periphery and the
       retention blocks.
     - Area budget 18,000 um2 from device count and drawn density.
     - Not yet covered: the whole macro is not drawn.
   * - B4
     - high
     - The drawn-macro access and energy budgets sat below the measured figures while the
       plan only added load.
     - The fourth round's read-path rework; the header's cost is measured with it in.
     - The search bench with the header in (doc/records.rst, "The header's cost"), and
       ``make mismatch-search`` with it: every one of five samples read right at ss_cold and
       fs_hot, and access at ss_cold stayed within 4.0 ns (doc/records.rst, "Five mismatch
       samples with the header").
   * - B5
     - high
     - No thin-oxide header meets both the 0.15 uA retention leakage and the 30 mV read drop.
     - A thick-oxide header, about eight times better in on-current for the same leakage
       than a thin-oxide one of any length tried (0.13 to 1 um).
     - Row retention_current prints the header's own current (i_header_ua). The search at
       ss_cold with the header costs 0.15 ns (doc/records.rst, "The header's cost").

The leaves drawn
----------------

Drawing the periphery's leaves (``layout/*.py``, each with its own configuration in
``signoff/``) and simulating them extracted against their schematics found these faults. Each
block's own row and the schematic's figure for it are in ``doc/records.rst`` ("The leaves
drawn").

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - Delay chains of 0.15 um devices sized for 1 to 2 fF a node picked up 5 to 28 fF of
       track and trunk wiring when drawn as generic rows: the bias start pulse grew from 0.8
       to 2.6 ns, the trim delay's code 0 from 0.47 to 0.91 ns at tt, ATR from 0.53 to 0.92
       ns at ss_cold, the sense window from 1.04 to 6.08 ns at ss_cold, and the clamps'
       release in the retention stage from 13.7 to 20.8 ns at ss_cold, past the 20 ns wake
       time.
     - Each chain drawn by hand as a compact row, stages abutted and joined on Metal1 and
       poly, its nodes at 0.5 to 2.5 fF. The ATD still misses atr_width and ce_pulse at
       ss_cold (0.894 and 1.433 ns), and is not yet in the macro (D4).
     - Each block's row (bias_settling, trim_span, atr_width, ce_pulse, timing_wlen_to_seq,
       clamp_release) on the extracted block at tt, ss_cold and ff_hot.
   * - D2
     - high
     - The retention stage named its buffered RET ``ret``. SPICE node names ignore case, so
       the buffer drove the pin RET itself and the input stage was a latch on RET.
     - The node is ``retd`` (doc/failures.rst, "The RET input stage's buffer drove its own
       input").
     - LVS of the drawn stage, which found it.
   * - D3
     - high
     - The drawn row decoder's address latches drive 17 to 28 fF of drawn wiring through two
       series 0.4 um PMOS. In the macro at tt a latch output was at half the supply when WLEN
       rose, and no word line rose: the power-up search read 8 wrong bits at every code. Its
       block bench held the address still.
     - Latch stacks of 1/0.15 um PMOS and 0.8 um NMOS, wider predecoders, and latch clocks
       of their own (D10). The drawn decoder is in the macro.
     - Row word_line_after_address of the decoder's bench (address changes with the latches
       open, then WLEN); the search bench at every corner; ``make late-edge``.
   * - D4
     - medium
     - The ATD's chain nodes are about 0.5 fF of gate each, so any wiring moves the pulse
       width. Its schematic also gives 0.62 to 0.76 ns from a single address edge to ATR at
       ss_cold, against the plan's 0.4 ns.
     - Chain PMOS of 0.18 um, and xdc1p 0.15 um long, for the drawn wiring. The drawn ATD
       is in the macro, where the faster decoder settles within its shorter pulse (D10).
     - Rows atr_width and ce_pulse; the search bench at every corner.
   * - D5
     - medium
     - The drawn blocks sum to more than the area budget allows for the periphery: the
       periphery header alone is 2,631 um2, and the row decoder's latches and predecoders
       take 94 um of height below its driver column.
     - Open until the whole macro is drawn (B3).
     - The blocks' area_um2 figures; signoff/pending.
   * - D6
     - low
     - layout/draw.py meant to leave 0.45 um around a tie in a row, but its test compared
       the name with a tuple's members and never matched, so every gap was 0.25 um. A tie at
       the left end of a well's lowest row then fails NBL.a.
     - The constant now says what the rows do (0.25 um, ties included); ties at a well's
       row end are avoided in the block scripts.
     - DRC of every drawn block.
   * - D7
     - high
     - The drawn timing block starts a write 0.23 ns later than its schematic at ss_cold
       (WE rising to wrn falling 1.24 against 1.01 ns), mostly on wrn's wiring and the
       qualifier chain's own 0.66 fF a node. With it in the macro, writes at the 2.0 ns WE
       minimum wrote nothing at ss_cold.
     - The qualifier chain at 0.45 um in place of 0.5 um and a write-enable path of twice
       the width, so WEN rises sooner after ATR falls. The drawn block is in the macro.
     - Rows timing_we_enable and timing_wlen_to_seq; the search bench's writes at the WE
       minimum at every corner; ``make late-edge``.
   * - D8
     - medium
     - The decoder's word line rises in 0.50 ns at ss_cold on the schematic (0.52 drawn)
       through two 3 um PMOS in series, against the plan's 0.2 ns.
     - Open: a single-PMOS driver either loads WLEN with more than twice the gate or leaks
       more than standby can take (signoff/pending).
     - Row word_line_rise.
   * - D9
     - medium
     - With the seven leaves extracted, access at tt rose from 2.42 to 2.53 ns, over the
       2.5 ns stretch row and the 2.45 ns budget, and at ss_cold from 3.68 to 3.87 ns; the
       drawn trim delay releases later at every code.
     - Open (signoff/pending, access_typical_stretch).
     - The search bench at every corner in the clean-clone CI of c00304e.
   * - D10
     - high
     - An address edge as WLEN rose reached the drawn decoder only through its own ATR
       pulse, which ended before the latches settled.
     - Faster latches and predecoders; latch clocks that close late.
     - Search bench; ``make late-edge``.
   * - D11
     - high
     - At ss_cold a lone A3 edge 2.15 to 2.25 ns late gave an ATR too weak for the trim
       enable; the ramp half recharged and the release had no split.
     - xen3 at 2.4 um.
     - ``make late-edge``; search bench.
