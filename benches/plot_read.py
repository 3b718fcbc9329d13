import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

import waves

# The read-back of word 0 and of word 15 in the search bench's second transient.
SIGNALS = [("v(a0)", "A0"), ("v(xdut.atr)", "ATR"), ("v(xdut.wlen)", "WLEN"), ("v(xdut.seq)", "SEQ"),
           ("v(xdut.xcol0.bl)", "BL0"), ("v(xdut.xcol0.blb)", "BLB0"), ("v(q0)", "Q0")]


def main(raw, png, start_ns=None, stop_ns=None):
    wave = waves.load_raw(raw)
    t = wave["time"] * 1e9
    if start_ns is None:
        start_ns, stop_ns = t[-1] - 4 * (t[-1] - t[0]) / 10, t[-1]
    window = (t >= start_ns) & (t <= stop_ns)
    figure, axes = plt.subplots(len(SIGNALS), 1, sharex=True, figsize=(6, 7))
    for axis, (name, label) in zip(axes, SIGNALS):
        axis.plot(t[window], wave[name][window], linewidth=1)
        axis.set_ylabel(label, rotation=0, labelpad=20)
        axis.set_ylim(-0.1, 1.4)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(png, dpi=80)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if len(arguments) not in (2, 4):
        sys.exit("usage: plot_read.py RAW PNG [START_NS STOP_NS]")
    main(arguments[0], arguments[1], *(float(value) for value in arguments[2:]))
