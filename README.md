# fesram

fesram is a 16-word by 16-bit asynchronous SRAM macro for IHP SG13G2 at 1.2 V, built on the
kit's sg13_lv devices for the always-on domain of a low-power microcontroller. A read starts
at any address edge, a rising chip enable or either edge of write enable, with no clock. It
carries the dynamic bit-line loads and address transition detection of Miyaji et al., "A
25-ns 4-Mbit CMOS SRAM with Dynamic Bit-Line Loads" (IEEE JSSC, October 1989, sections II.A
and II.B), with a 6T cell, one sense stage per column and a sense delay trimmed by a
power-up search.

Everything is hand-written SPICE in `cells/`, one block a file. The column slice is drawn
by `layout/colslice.py` from the kit's parametric cells, and the macro is simulated with
the slice extracted from that layout. `model/` is a Python model of the read (split, access
and read-failure probability against trim code) whose parameters come from block
simulations at each corner. `rtl/trim_search.sv` is the power-up search that finds the trim
code, with its cocotb testbench in `tb/` and its pass through the kit's stock OpenROAD flow
in `flow/`. The datasheet for a chip team that integrates the macro is
`doc/datasheet.rst`.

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
made the figure. "Extracted" means the macro with its sixteen column slices extracted from
the drawn layout (capacitance only) and the rest on schematic transistors.

Every figure below comes from the clean-clone CI run of commit 28fa6e3 (three base
capacitors on the trim ramp, units of 0.9 um); the runs of 1c3f2f3, def5ab5 and 7e65a98,
with the same circuits, gave the same transistor figures, as did the run of 2dfc855. The
full table at every corner is in `doc/datasheet.rst`.

| Row | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| access time | at most 4.5 ns | 4.11 ns | ss_cold (worst of five) | extracted | search at each corner |
| bit-line split at release | at least 90 mV | 184 mV | fs_hot (worst of five) | extracted | search at each corner |
| sense offset sigma | at most 12 mV | 8.9 mV | tt, 50 samples | schematic | sa_offset at tt |
| read SNM, mean minus 3 sigma | at least 110 mV | 144.7 mV | fs_hot (worst of five), 50 samples | schematic | snm at each corner |
| standby leakage | at most 1.0 uA | 0.83 uA | ff_hot | extracted | standby at ff_hot |
| read energy | at most 8 pJ | 7.77 pJ | tt | extracted | search at tt |
| function, every corner | 0 wrong bits | 0 | all five | extracted | search at each corner |
| function, typical | 0 wrong bits | 0 | tt | extracted | pattern at tt |
| glitches on a repeated read | 0 | 0 | all five | extracted | search at each corner |
| model's access against the macro's | at most 10% | 1.5% | ff_hot (worst of five) | model against extracted | model at each corner |
| model's access (project row) | at most 4.5 ns | 4.18 ns | ss_cold | model | model at ss_cold |
| search logic's bench | 0 failed checks | 0 | one run | RTL in Icarus | logic |
| search logic after reset | 0 unknown outputs | 0 | one run | RTL in Icarus | logic |
| flow violations | 0 | 0 | routed | stock OpenROAD flow | flow |
| flow setup slack | at least 0 | 0.42 ns | slow and fast, 5% derate | stock OpenROAD flow | flow |
| flow hold slack | at least 0 | 0.06 ns | slow and fast, 5% derate | stock OpenROAD flow | flow |
| access time at typical (stretch) | at most 2.5 ns | 2.70 ns, not met | tt | extracted | search at tt |
| checkerboard at 0.9 V (stretch) | 0 wrong bits | 0 (access 5.49 ns) | tt, 0.9 V | extracted | search at tt, 0.9 V |

The search keeps the first passing code plus one step at each corner:

| Corner | First code | Kept code | Split at first code | Access | Split at kept code |
|---|---|---|---|---|---|
| tt | 0 | 1 | 201 mV | 2.70 ns | 228 mV |
| ss_cold | 0 | 1 | 291 mV | 4.11 ns | 309 mV |
| ff_hot | 0 | 1 | 203 mV | 2.05 ns | 253 mV |
| sf_cold | 0 | 1 | 259 mV | 3.30 ns | 277 mV |
| fs_hot | 0 | 1 | 157 mV | 3.53 ns | 184 mV |

Access is the slowest and split the smallest over every read of the measuring transient
that ends on a new word, which includes the first read after CE rises, reads right after
writes, reads whose address moves during development and the CE pulse. Delay, split and
access against every code are in `doc/records.rst`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| A[3:0] | in | word address; any edge starts a read |
| CE | in | chip enable, active high; rising starts a read, low holds every bias off |
| WE | in | write enable, active high; D is written into the addressed word, and WE falling starts a read of it |
| T[2:0] | in | trim code of the sense delay, from the power-up search |
| D[15:0] | in | write data |
| Q[15:0] | out | read data, held between reads, rated into 10 fF |
| VDD, VDDA, VSS | supply | periphery, array (cells and their n-well) and ground |

Every bench applies these minima exactly, over 1.08 to 1.32 V and -40 to 85 C:

| Parameter | Minimum |
|---|---|
| CE low width | 0.3 ns |
| WE high width | 2.0 ns |
| address and data set-up to WE rising | 0.1 ns |
| address hold after WE falling | 0 ns |

A CE low pulse shorter than the minimum gives either no ATR pulse or a full one (0.1 ns
gave none and 0.2 ns a full one at ss_cold, `doc/records.rst`). The WE minimum is set by the
ATR pulse that WE rising starts, because the write is enabled only once it has ended. The
least WE high that wrote was 1.75 ns at ss_cold and fs_hot, 1.5 ns at sf_cold and 1.25 ns
at tt (`make we-pulse`, `doc/records.rst`). The address set-up is specified at 0.1 ns,
although every corner bench also writes one word whose address moves with WE rising.

## The column slice

| | Value |
|---|---|
| width (pitch) | 7.40 um |
| height | 101.85 um (array 37.76 um, periphery 63.7 um) |
| area per bit | 48.1 um2 (17.5 um2 for the cell alone) |
| bit-line wiring, extracted | BL 19.8 fF, BLB 20.5 fF |

The sense amplifier's input and regeneration pairs are flanked by dummy copies, which
appear in `cells/colslice.sp` with every terminal on a rail. `signoff/colslice.toml` holds
the slice alone to zero DRC errors, an LVS match and one read row on its extracted netlist.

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
bit lines and Q). On a fresh clone with an empty HOME and 8 cores it took about 2.6 minutes
in all.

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

`signoff run signoff/fesram.toml --release` on commit 28fa6e3, from this working tree beside
the locked limits in `../shared/lock` (so its lock check compared them), ended SIGNOFF PASS:
the lock, all sixteen rows at their corners and the three planted faults passed, in 20.9
minutes of wall time and 107 CPU minutes. `signoff run signoff/colslice.toml --release` on
the same commit ended SIGNOFF PASS too. `signoff/pending` is empty. The CI run on a clean
clone has no `../shared/lock` beside it, so there the lock check is not applicable.

The Python is a venv with the packages pinned in `requirements.txt` (numpy, scipy, pytest,
matplotlib, cocotb), built by `make venv`, on which the demo, the tests and the sign-off
depend. The logic bench needs Icarus Verilog and the flow
bench OpenROAD-flow-scripts in `$FLOW_HOME`, both on the machine.

## Bench cost

CPU minutes of each bench in the CI run of 2dfc855 on a clean clone with an empty HOME
(8 cores, nothing else running). The whole run took 23.3 minutes of wall time and 122 CPU
minutes; the sign-off of fesram took 19.3 minutes for its rows and 3.6 for its three faults.
From the times its logs were written, each bench ended well inside its time-out: a search in
about 8 minutes of wall time (time-out 40), the pattern in at most 19.3 (60), a model bench
in about 5 (20) and the flow in 1.2 (10). The tests run beside the sign-off, and the two
configurations are signed off side by side. The command benches print their own `cpu_min`,
except the logic bench.

| Bench | Corner | CPU minutes |
|---|---|---|
| search | tt | 8.0 |
| search | tt at 0.9 V (stretch row) | 6.6 |
| search | ss_cold | 7.2 |
| search | ff_hot | 7.7 |
| search | sf_cold | 7.8 |
| search | fs_hot | 7.7 |
| pattern | tt (its own search, then two passes side by side) | 18.0 |
| standby | ff_hot | 0.9 |
| model | tt | 3.8 |
| model | ss_cold | 3.9 |
| model | ff_hot | 4.0 |
| model | sf_cold | 4.0 |
| model | fs_hot | 4.0 |
| logic | one run | under 0.1 (1.9 s of CPU when run alone) |
| flow | one run | 1.3 (1.2 minutes of wall time, two cores) |

The planted faults rerun their rows: the cell fault the snm bench at five corners, the
circuit fault of the model the model bench at ss_cold, and the logic fault the logic bench.
In the run of 28fa6e3, on the same circuits, the same benches took 5.7 to 6.8 CPU minutes a
search, 15.6 for the pattern and 3.1 to 3.3 for the model, and the whole run 20.4 minutes
and 104 CPU minutes, so a bench's CPU minutes move by up to 25% from run to run. The pattern
bench, at 18.0 against its 20-minute budget, is the first to watch.

The macro transients run at reltol 3e-4 with KLU, which at tt cost a quarter less than
1e-4 and moved access by 20 ps and split by 3 mV. The model's timing decks run at the same
reltol, its other block decks at the kit's 1e-4, all with KLU.

## Records outside CI

| Target | What it runs |
|---|---|
| `make trim-sweep` | delay, split and access against code at ss_cold and ff_hot |
| `make ce-pulse` | CE low pulses of 0.1 to 0.3 ns at ss_cold, tt and fs_hot |
| `make we-pulse` | writes with WE high from 1.0 to 2.5 ns at ss_cold, sf_cold, tt and fs_hot |
| `make plain` | the macro in a plain deck at ss_cold, KLU, no `.ic` |
| `make mismatch-search` | the search bench with five fixed-seed mismatch samples at ss_cold and fs_hot |
| `make crossings` | search, snm, sa_offset and standby at ss 1.08 V 85 C, ff 1.08 V 85 C, ss_cold with bcs and ff_hot with wcs |
| `make drift` | a search at -40 C then reads at 85 C with its code, and the reverse, at ss and ff |
| `make loads` | the trim sweep at tt with the loads never cut, against the macro as it is |
| `make model-records` | the model bench at every corner, with the macro read at codes 0, 3 and 7 too; writes `doc/model_curves.csv`, `doc/model_points.csv` and `tb/model_tables.csv` |

Their results are in `doc/records.rst`, all of them on the present design. With mismatch (five
samples at ss_cold and at fs_hot) every sample kept code 1 and read right, with at least
133 mV of split and at most 4.32 ns of access. At the four crossings every row held, and the
code kept cold also holds hot and the reverse. The model's access agrees with the macro's
within 2.4% at every corner at codes 0, 1, 3 and 7.

## Plots

`doc/read_tt.png` is generated by `benches/plot_read.py` from the measuring transient of the
search bench at tt in an earlier design (schematic slice); `make demo` makes the same plot
of its own run. `doc/colslice.png` is generated by `layout/plot.py` from the drawn slice
(`make layout-plot`). The datasheet's plots (`doc/read_ss_cold.png`,
`doc/butterfly_fs_hot.png`, `doc/timing.png`, `doc/code.png`, `doc/failure.png`) and its
table of rows (`doc/rows.rst`) are generated by `doc/plots.py` and `doc/rows.py` through
`make datasheet`, from the CI run of 28fa6e3 and from `make model-records`.
