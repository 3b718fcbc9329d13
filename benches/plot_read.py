import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

import waves

# Labels of the macro's inner nets, also used by doc/plots.py.
SIGNALS = [("v(a0)", "A0"), ("v(xdut.atr)", "ATR"), ("v(xdut.wlen)", "WLEN"), ("v(xdut.seq)", "SEQ"),
           ("v(xdut.xcol0.bl)", "BL0"), ("v(xdut.xcol0.blb)", "BLB0"), ("v(q0)", "Q0")]
ADDRESS = [f"v(a{bit})" for bit in range(4)]
WORD_LINES = [f"v(xdut.wl{row})" for row in range(16)]
Q = [f"v(q{bit})" for bit in range(waves.WORD_BITS)]


def panels(wave):
    """Pins, word lines (or their enable, when the run saved no word line), column 0 and Q."""
    rows = [("A[3:0]", ADDRESS), ("CE", ["v(ce)"]), ("WE", ["v(we)"]), ("ATR", ["v(xdut.atr)"])]
    if any(name in wave for name in WORD_LINES):
        rows.append(("WL", [name for name in WORD_LINES if name in wave]))
    else:
        rows.append(("WLEN", ["v(xdut.wlen)"]))
    rows += [("BL0, BLB0", ["v(xdut.xcol0.bl)", "v(xdut.xcol0.blb)"]), ("Q[15:0]", Q)]
    for _, names in rows:
        for name in names:
            if name not in wave:
                raise ValueError(f"no {name} in the transient")
    return rows


def main(raw, png, start_ns=None, stop_ns=None):
    wave = waves.load_raw(raw)
    t = wave["time"] * 1e9
    start_ns = t[0] if start_ns is None else start_ns
    stop_ns = t[-1] if stop_ns is None else stop_ns
    window = (t >= start_ns) & (t <= stop_ns)
    if window.sum() < 2:
        raise ValueError(f"no data between {start_ns:g} and {stop_ns:g} ns")
    rows = panels(wave)
    figure, axes = plt.subplots(len(rows), 1, sharex=True, figsize=(7, 8))
    for axis, (label, names) in zip(axes, rows):
        for name in names:
            axis.plot(t[window], wave[name][window], linewidth=0.8)
        axis.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
        axis.set_ylim(-0.1, 1.4)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    plt.close(figure)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if len(arguments) not in (2, 4):
        sys.exit("usage: plot_read.py RAW PNG [START_NS STOP_NS]")
    try:
        main(arguments[0], arguments[1], *(float(value) for value in arguments[2:]))
    except ValueError as error:
        sys.exit(f"plot_read: {error}")
