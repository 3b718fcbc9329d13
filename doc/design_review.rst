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
