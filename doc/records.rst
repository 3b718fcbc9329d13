Records outside CI
==================

These runs are too long for CI or need their own corners. Each table names its make target
and the design it ran on. Runs were made while the design was still moving, so a record
made before a later change says so.

Trim delay against code
-----------------------

``make trim-sweep`` runs the delay_code bench (the trim delay with the timing block as its
load, ATR falling to DLY rising) and the trim_sweep bench (the whole macro on the extracted
slice, with one base capacitor on the ramp; at each code both search words are written, each checked by the read that WE falling
starts, and then read by address edges). Delay in ns, from delay_code on the present design:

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
     - 0.442
     - 0.492
     - 0.541
     - 0.591
     - 0.640
     - 0.688
     - 0.735
     - 0.783
     - 0.049
   * - ss_cold
     - 0.758
     - 0.842
     - 0.930
     - 1.012
     - 1.107
     - 1.186
     - 1.270
     - 1.348
     - 0.084
   * - ff_hot
     - 0.306
     - 0.344
     - 0.382
     - 0.420
     - 0.455
     - 0.492
     - 0.527
     - 0.563
     - 0.037

Split at release (smallest of the two address reads) and access (slowest), from
trim_sweep on the extracted slice. These two sweeps ran before the decoder's standby PMOS
went from 0.15 um to 0.2 um long, which slows the decoder a little.

.. list-table::
   :header-rows: 1

   * - Code
     - ss_cold split (mV)
     - ss_cold access (ns)
     - ff_hot split (mV)
     - ff_hot access (ns)
   * - 0
     - 113
     - 3.89
     - 85
     - 2.06
   * - 1
     - 193
     - 3.92
     - 188
     - 2.03
   * - 2
     - 271
     - 4.00
     - 287
     - 2.02
   * - 3
     - 337
     - 4.08
     - 381
     - 2.04
   * - 4
     - 412
     - 4.17
     - 462
     - 2.07
   * - 5
     - 474
     - 4.25
     - 543
     - 2.10
   * - 6
     - 538
     - 4.33
     - 615
     - 2.13
   * - 7
     - 597
     - 4.41
     - 689
     - 2.17

Every code read every bit right at both corners, including the reads that WE falling starts
after a write to the same word, so pass and fail are monotonic in code (figure monotonic = 1).
A step is 70 to 80 mV of split at ss_cold and 75 to 100 mV at ff_hot. Code 7 at ss_cold
reads in 4.41 ns, inside the 4.5 ns budget with little margin, before the second base capacitor, which adds about 0.1 ns. Each sweep took about 18 CPU
minutes.

CE pulse
--------

``make ce-pulse`` runs the ce_pulse bench. At ss_cold, code 4, extracted slice:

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
     - 1.105
     - 0.87
     - 1.135
   * - 0.3 ns
     - 1.117
     - 0.97
     - 1.137
   * - 0.3 ns, address moved while CE is low
     - 1.126
     - 1.03
     - 1.138

A pulse gives either no ATR at all or a full one, with no runt (figure runts = 0), and the
read after the 0.3 ns pulse with the address moved read right in 3.94 ns.

Plain deck
----------

``make plain`` runs benches/plain.sp, the macro as a new user would simulate it: ss_cold,
the default solver and options, no .ic, kit buffers on the pins. The operating point
solved, with the cells balanced and drawing 239 uA from VDDA until the first accesses. Word
3 written with 0x1234 (4660) read back as 4660 both after WE fell and after an address
edge. The run took 224 CPU seconds, on the schematic slice.

Not run
-------

The targets mismatch-search (five fixed-seed mismatch samples at ss_cold and fs_hot),
crossings, drift and loads exist, but were not run on the present design, so they have no
record yet (signoff/pending, records).

WE high width
-------------

``make we-pulse`` runs the we_pulse bench: one write for each WE high width, each into its
own word over opposite data and checked by the read that WE falling starts, at code 4 on
the extracted slice, with reltol at 1e-4 (before the macro benches moved to 3e-4). A write
either overturned all sixteen bits or none.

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
     - pass
     - pass
     - pass
     - pass

The least width that wrote was 1.75 ns at ss_cold, so the pin table's minimum went from
2.5 to 2.0 ns, which every corner bench now applies. The bench took 4.1 to 4.8 CPU minutes
a corner.

Crossings of the ranges
-----------------------

``make crossings`` runs search, snm, sa_offset and standby at four crossings of the
specification's ranges: ss at 1.08 V and 85 C with wcs passives (ss_hot), ff at 1.08 V and
85 C with bcs passives (ff_hot_low), ss_cold with bcs passives (ss_cold_bcs) and ff_hot with
wcs passives (ff_hot_wcs). These ran on the circuits of this release with the benches of the
commit before it (reltol 1e-4, WE high 2.5 ns), on the extracted slice.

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
     - 4.29
     - 204
     - 0
     - 193
     - 8.35
     - 0.020
   * - ff_hot_low
     - 1
     - 2.81
     - 146
     - 0
     - 140
     - 10.4
     - 0.711
   * - ss_cold_bcs
     - 1
     - 3.94
     - 207
     - 0
     - 218
     - 7.91
     - 0.0014
   * - ff_hot_wcs
     - 1
     - 2.05
     - 227
     - 0
     - 156
     - 11.4
     - 0.827

Every row held at every crossing, and no block stopped working. The closest are the
offset at ff_hot_wcs (11.4 mV against 12) and access at ss_hot (4.29 ns against 4.5).
Code 0 passed at each crossing, so each kept code 1.

The search bench also runs its 0.9 V stretch case at whatever corner it is given. At 0.9 V
the macro read right at ff_hot_low and ff_hot_wcs (access 4.05 and 4.09 ns) and failed at
both ss crossings: at ss_hot no code read both words right and a read of the measuring
transient was still undecided at its end, and at ss_cold_bcs the read whose address moves
late in development never settled. The 0.9 V row is specified at tt alone, so this is a
record of where the stretch ends, not a miss.

Search with mismatch
--------------------

``make mismatch-search`` runs the search bench with five fixed-seed mismatch samples at
ss_cold and at fs_hot (seed of the signoff default), on the circuits of this release, with
the benches of the commit before it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - Kept code
     - Access (ns)
     - Split (mV)
     - Errors
   * - fs_hot
     - 1
     - 1
     - 3.54
     - 83.2
     - 0
   * - fs_hot
     - 2
     - 1
     - 3.50
     - 74.5
     - 0
   * - fs_hot
     - 3
     - 1
     - 3.52
     - 195
     - 0
   * - fs_hot
     - 4
     - 1
     - 3.50
     - 81.9
     - 0
   * - fs_hot
     - 5
     - 1
     - 3.51
     - 125
     - 0

At ss_cold every sample kept code 1 and read right, with access from 3.99 to 4.17 ns and
split from 173 to 343 mV. At fs_hot every sample read right at the kept code, but three of
the five gave less than the 90 mV of bl_split, which is therefore open over mismatch at
fs_hot (signoff/pending, doc/failures.rst). Within a sample the split moves together over
every read, which points at the trim delay rather than at the cells. Ten samples of the
delay_code bench at fs_hot put code 0 anywhere from 0.61 to 0.68 ns, about one step.
