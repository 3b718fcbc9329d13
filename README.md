# fesram

fesram is a 16-word by 16-bit asynchronous SRAM macro for IHP SG13G2 at 1.2 V, built on the
kit's sg13_lv devices for the always-on domain of a low-power microcontroller. A read starts
at any address edge, a rising chip enable or either edge of write enable, with no clock. It
carries the dynamic bit-line loads and address transition detection of Miyaji et al., "A
25-ns 4-Mbit CMOS SRAM with Dynamic Bit-Line Loads" (IEEE JSSC, October 1989, sections II.A
and II.B), with a 6T cell, one sense stage per column and a sense delay trimmed by a
power-up search.

Everything is hand-written SPICE in `cells/`, one block a file. This is the first cut on
schematic transistors; the model, the search logic and the drawn column slice come later
(see `signoff/pending`).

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

Every figure comes from the schematic (no layout is drawn yet) at the corner named. "Run"
names the bench and corner of the `signoff run` in `.ci/run` that made it, on a clean clone;
the same figures came out of the single-corner `signoff sim` runs made while designing.

| Row | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| access time | at most 4.5 ns | 3.36 ns | ss_cold (worst of five) | schematic | search at each corner |
| bit-line split at release | at least 90 mV | 244 mV | ss_cold (worst of five) | schematic | search at each corner |
| sense offset sigma | at most 12 mV | 9.69 mV | tt, 50 samples | schematic | sa_offset at tt |
| read SNM, mean minus 3 sigma | at least 110 mV | 144.7 mV | fs_hot (worst of five), 50 samples | schematic | snm at each corner |
| standby leakage | at most 1.0 uA | 1.12 uA, not met | ff_hot | schematic | standby at ff_hot |
| read energy | at most 8 pJ | 4.69 pJ | tt | schematic | search at tt |
| function, every corner | 0 wrong bits | 0 | all five | schematic | search at each corner |
| function, typical | 0 wrong bits | 0 | tt | schematic | pattern at tt |
| glitches on a repeated read | 0 | 0 | all five | schematic | search at each corner |
| access time at typical (stretch) | at most 2.5 ns | 2.30 ns | tt | schematic | search at tt |
| checkerboard at 0.9 V (stretch) | 0 wrong bits | 0 (access 4.53 ns) | tt, 0.9 V | schematic | search at tt, 0.9 V |

The search keeps the first passing code plus one step at each corner:

| Corner | First code | Kept code | Split at first code | Access | Split at kept code |
|---|---|---|---|---|---|
| tt | 1 | 2 | 269 mV | 2.30 ns | 467 mV |
| ss_cold | 0 | 1 | 15 mV | 3.36 ns | 244 mV |
| ff_hot | 1 | 2 | 344 mV | 1.74 ns | 619 mV |
| sf_cold | 0 | 1 | 53 mV | 2.71 ns | 276 mV |
| fs_hot | 1 | 2 | 205 mV | 3.03 ns | 425 mV |

Access is the slowest and split the smallest over every completed read of the measuring
transient, which includes the first read after CE rises, reads right after writes and the
mode-change cases of the search bench.

## Set-up

On a fresh machine of this kind (Debian with ngspice 45, the IHP SG13G2 kit in
`$PDK_ROOT` and `signoff` on the path):

    make demo     # writes and reads the macro at tt, prints access time, split and code, and plots the reads
    make check    # the tests and the sign-off, as CI runs them (.ci/run sets up the Python first)

`make demo` leaves `build/demo/read.png`. `make bench BENCH=standby CORNER=ff_hot` runs one
bench at one corner.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. `make check`
runs the tests in `tests/` and then `signoff run` on each configuration in `signoff/`, prints
`signoff/pending`, and fails unless every verdict is SIGNOFF PASS or SIGNOFF OPEN. Only
SIGNOFF PASS is signed off: SIGNOFF OPEN means that everything that failed is on the pending
list, which also holds every part not built yet.

The Python is a venv with the packages pinned in `requirements.txt` (numpy, scipy, pytest,
matplotlib); `.ci/run` builds it.

## Bench cost

CPU minutes of each bench in the whole run of `.ci/run` on a clean clone (8 cores, 25 minutes
of wall time, 105 CPU minutes in all with the tests and the Python set-up). The command
benches print their own `cpu_min` (the ngspice runs they start); the two decks are the rest
of the run's CPU time.

| Bench | Corner | CPU minutes |
|---|---|---|
| search | tt | 12.9 |
| search | tt at 0.9 V (stretch row) | 11.1 |
| search | ss_cold | 11.8 |
| search | ff_hot | 12.2 |
| search | sf_cold | 12.4 |
| search | fs_hot | 12.5 |
| pattern | tt | 20.9 |
| standby | ff_hot | 0.7 |
| snm and sa_offset | every corner, 50 samples (snm); tt, 50 samples (sa_offset) | about 11 together |

The pattern is just over its 20-minute budget; it is listed in `signoff/pending`.

## Plots

`doc/read_tt.png` is generated by `benches/plot_read.py` from the measuring transient of the
search bench at tt (the read-back of word 15, which follows word 0); `make demo` makes the same plot of its
own run.
