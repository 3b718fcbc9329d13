import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import plot_read  # noqa: E402
import snm_post  # noqa: E402
import waves  # noqa: E402

SIZE = (7.5, 5.0)     # inches at DPI: 600 x 400 pixels
DPI = 80
ADDRESS = [f"v(a{bit})" for bit in range(4)]
Q = [f"v(q{bit})" for bit in range(waves.WORD_BITS)]
MODEL_COLUMNS = ["corner", "code", "split_mv", "access_ns", "p_fail_word"]
TRANSISTOR_COLUMNS = ["corner", "code", "split_mv", "access_ns"]
CODES = range(8)
P_FLOOR = 1e-12
P_BOTTOM = 1e-300


class PlotError(Exception):
    pass


def figure(run, rows=1, columns=1, height=SIZE[1], **options):
    shape, axes = plt.subplots(rows, columns, figsize=(SIZE[0], height), **options)
    shape.text(0.99, 0.005, run, ha="right", va="bottom", fontsize=7, color="0.35")
    return shape, axes


def save(shape, png):
    shape.savefig(png, dpi=DPI)
    plt.close(shape)


# ONE READ FROM THE MEASURING TRANSIENT

def last_read(wave):
    """The last address edge of a transient and the read it starts.

    Returns (edge, stop, vdd, previous, expected, access) in seconds, volts and words:
    the latest vdd/2 crossing of any address pin, the end of the data, CE's high level
    at the end, Q at the edge and at the end, and the access time of that read.
    """
    for name in ADDRESS + Q + ["time", "v(ce)"]:
        if name not in wave:
            raise PlotError(f"no {name} in the transient")
    t = wave["time"]
    stop = float(t[-1])
    vdd = float(wave["v(ce)"][-1])
    if vdd < 0.8:
        raise PlotError(f"CE ends at {vdd:.2f} V, so the macro is not enabled at the end")

    edges = []
    for name in ADDRESS:
        v = wave[name]
        index = np.flatnonzero((v[1:] > vdd / 2) != (v[:-1] > vdd / 2))
        if len(index):
            k = index[-1]
            edges.append(float(t[k] + (vdd / 2 - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])))
    if not edges:
        raise PlotError("no address edge in the transient")
    edge = max(edges)

    # Q at the edge is the word of the read before, and Q at the end the word read
    words = []
    for time in (edge, stop):
        bits = [waves.logic_level(waves.value_at(t, wave[name], time), vdd) for name in Q]
        if None in bits:
            raise PlotError(f"Q{bits.index(None)} is undecided at {time * 1e9:.2f} ns")
        words.append(sum(bit << k for k, bit in enumerate(bits)))
    previous, expected = words
    access = waves.access_time(t, [wave[name] for name in Q], edge, expected, previous, vdd, stop)
    return edge, stop, vdd, previous, expected, access


def plot_read_wave(raw, png, run, before_ns):
    wave = waves.load_raw(raw)
    edge, stop, vdd, previous, expected, access = last_read(wave)
    names = dict((label, name) for name, label in plot_read.SIGNALS)
    panels = [("A[3:0]", ADDRESS), ("ATR", [names["ATR"]]), ("WLEN", [names["WLEN"]]),
              ("SEQ", [names["SEQ"]]), ("BL0, BLB0", [names["BL0"], names["BLB0"]]), ("Q[15:0]", Q)]
    for _, signals in panels:
        for name in signals:
            if name not in wave:
                raise PlotError(f"no {name} in {raw}")

    t = wave["time"] * 1e9
    window = t >= edge * 1e9 - before_ns
    shape, axes = figure(run, len(panels), 1, sharex=True)
    for axis, (label, signals) in zip(axes, panels):
        for name in signals:
            axis.plot(t[window], wave[name][window], linewidth=0.8)
        axis.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
        axis.set_ylim(-0.1, vdd + 0.15)
        axis.set_yticks([])
        axis.grid(alpha=0.3)
        axis.axvline(edge * 1e9, color="0.5", linewidth=0.6)
        axis.axvline((edge + access) * 1e9, color="0.5", linewidth=0.6, linestyle="--")
    axes[0].set_title(f"word {previous:#06x} to {expected:#06x}, access {access * 1e9:.2f} ns "
                      f"(last Q bit at {vdd / 2:.2f} V)", fontsize=9)
    axes[-1].set_xlabel("time (ns)", fontsize=8)
    axes[-1].tick_params(labelsize=8)
    shape.subplots_adjust(left=0.14, right=0.98, top=0.93, bottom=0.12, hspace=0.08)
    save(shape, png)
    return access


# WAKE FROM RETENTION

WAKE_PANELS = [("RET", ["v(ret)"]), ("VDDP, VDDAR", ["v(xdut.vddp)", "v(xdut.vddar)"]),
               ("word-line clamp", ["v(xdut.clamp)"]), ("VDD current (mA)", ["i(vdd)"]),
               ("Q[15:0]", Q)]


def wake_window(wave, stop_ns):
    """RET's high level, the time CE rises (s) and the peak current from VDD (mA) before it."""
    for name in [name for _, signals in WAKE_PANELS for name in signals] + ["time", "v(ce)"]:
        if name not in wave:
            raise PlotError(f"no {name} in the transient")
    t = wave["time"]
    if t[-1] < stop_ns * 1e-9:
        raise PlotError(f"the transient ends at {t[-1] * 1e9:.1f} ns, before {stop_ns:g} ns")
    vdd = float(np.max(wave["v(ret)"]))
    access = waves.crossing(t, wave["v(ce)"], vdd / 2, "rise", 0.0, stop_ns * 1e-9)
    if access is None:
        raise PlotError(f"CE does not rise before {stop_ns:g} ns")
    peak = float(np.max(-wave["i(vdd)"][t < access])) * 1e3
    return vdd, access, peak


def plot_wake(raw, png, run, stop_ns):
    """RET falling, the rails coming back, the clamps letting go and the first reads."""
    wave = waves.load_raw(raw)
    vdd, access, peak = wake_window(wave, stop_ns)
    t = wave["time"] * 1e9
    window = t <= stop_ns
    shape, axes = figure(run, len(WAKE_PANELS), 1, sharex=True)
    for axis, (label, signals) in zip(axes, WAKE_PANELS):
        for name in signals:
            values = -wave[name] * 1e3 if name == "i(vdd)" else wave[name]
            axis.plot(t[window], values[window], linewidth=0.8)
        axis.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
        if name == "i(vdd)":
            axis.tick_params(labelsize=7)
        else:
            axis.set_ylim(-0.1, vdd + 0.15)
            axis.set_yticks([])
        axis.grid(alpha=0.3)
        axis.axvline(access * 1e9, color="0.5", linewidth=0.6, linestyle="--")
    axes[0].set_title(f"waking from retention: peak {peak:.2f} mA from VDD before CE rises", fontsize=9)
    axes[-1].set_xlabel("time (ns)", fontsize=8)
    axes[-1].tick_params(labelsize=8)
    shape.subplots_adjust(left=0.2, right=0.98, top=0.93, bottom=0.12, hspace=0.08)
    save(shape, png)
    return peak


# READ BUTTERFLY

def sample_number(path):
    found = re.search(r"_sample_(\d+)", str(path))
    return int(found.group(1)) if found else None


def read_butterflies(nominal, samples):
    """The nominal sweep and every sample's, each with its SNM in volts.

    Returns (nominal, samples) where each entry is (sweep, left, right, snm) and each
    sample entry also carries its number; a file that snm_post can't read fails.
    """
    if not samples:
        raise PlotError("no mismatch samples")
    sweep = snm_post.read_sweep(nominal)
    first = (*sweep, snm_post.snm(*sweep))
    others = []
    for path in samples:
        sweep = snm_post.read_sweep(path)
        others.append((*sweep, snm_post.snm(*sweep), sample_number(path)))
    return first, others


def worst_sample(samples):
    return min(samples, key=lambda sample: sample[3])


def plot_butterfly(nominal, samples, png, run):
    first, others = read_butterflies(nominal, samples)
    worst = worst_sample(others)
    shape, axis = figure(run)
    for sweep, left, right, *_ in others:
        axis.plot(left, sweep, color="0.75", linewidth=0.5)
        axis.plot(sweep, right, color="0.75", linewidth=0.5)
    sweep, left, right, margin = first
    axis.plot(left, sweep, color="k", linewidth=1.2, label=f"nominal, SNM {margin * 1e3:.0f} mV")
    axis.plot(sweep, right, color="k", linewidth=1.2)
    sweep, left, right, margin, number = worst
    name = f"sample {number}" if number is not None else "worst sample"
    axis.plot(left, sweep, color="tab:red", linewidth=1.0, label=f"{name}, SNM {margin * 1e3:.0f} mV")
    axis.plot(sweep, right, color="tab:red", linewidth=1.0)
    axis.plot([], [], color="0.75", linewidth=0.5, label=f"{len(others)} mismatch samples")
    top = float(max(first[1].max(), first[2].max()))
    axis.set_xlim(0, top)
    axis.set_ylim(0, top)
    axis.set_aspect("equal")
    axis.set_xlabel("Q (V)", fontsize=8)
    axis.set_ylabel("QB (V)", fontsize=8)
    axis.tick_params(labelsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    shape.subplots_adjust(top=0.96, bottom=0.12)
    save(shape, png)
    return first[3], worst[3]


# CURVES AGAINST CODE

def read_table(path, columns):
    """Rows of a model or trim-sweep CSV by corner, sorted by code.

    Returns {corner: {column: array}} with corners in the order of first appearance.
    Lines that begin with # are notes. The header must hold exactly the given columns. A code outside 0 to 7, a repeated
    corner and code, a value that is not a finite number, a negative split, an access
    that is not positive and a probability outside 0 to 1 fail.
    """
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    lines = [line for line in lines if not (line and line[0].startswith("#"))]
    if not lines or sorted(lines[0]) != sorted(columns):
        raise PlotError(f"{path}: the header is not {','.join(columns)}")
    header = lines[0]
    if len(lines) < 2:
        raise PlotError(f"{path}: no rows")

    table = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(header):
            raise PlotError(f"{path}:{number}: {len(line)} fields, not {len(header)}")
        fields = dict(zip(header, line))
        corner = fields.pop("corner").strip()
        try:
            code = int(fields.pop("code"))
            values = {name: float(text) for name, text in fields.items()}
        except ValueError:
            raise PlotError(f"{path}:{number}: a field is not a number") from None
        if not corner or code not in CODES:
            raise PlotError(f"{path}:{number}: corner {corner!r}, code {code}")
        if not all(math.isfinite(value) for value in values.values()):
            raise PlotError(f"{path}:{number}: a value is not finite")
        if values["split_mv"] < 0 or values["access_ns"] <= 0:
            raise PlotError(f"{path}:{number}: split {values['split_mv']}, access {values['access_ns']}")
        if not 0 <= values.get("p_fail_word", 0) <= 1:
            raise PlotError(f"{path}:{number}: p_fail_word {values['p_fail_word']} is not a probability")
        rows = table.setdefault(corner, {})
        if code in rows:
            raise PlotError(f"{path}:{number}: code {code} at {corner} appears twice")
        rows[code] = values

    return {corner: {"code": np.array(sorted(rows)),
                     **{name: np.array([rows[code][name] for code in sorted(rows)])
                        for name in columns if name not in ("corner", "code")}}
            for corner, rows in table.items()}


def plot_code(model_csv, transistor_csv, png, run):
    model = read_table(model_csv, MODEL_COLUMNS)
    transistors = read_table(transistor_csv, TRANSISTOR_COLUMNS)
    unknown = set(transistors) - set(model)
    if unknown:
        raise PlotError(f"{transistor_csv}: corners {', '.join(sorted(unknown))} have no model curve")

    shape, axes = figure(run, 1, 2)
    for k, (corner, curve) in enumerate(model.items()):
        color = f"C{k}"
        for axis, name in zip(axes, ("access_ns", "split_mv")):
            axis.plot(curve["code"], curve[name], color=color, linewidth=1, label=corner)
            if corner in transistors:
                points = transistors[corner]
                axis.plot(points["code"], points[name], "o", color=color, markersize=4)
    axes[0].set_ylabel("access (ns)", fontsize=8)
    axes[1].set_ylabel("split at release (mV)", fontsize=8)
    for axis in axes:
        axis.set_xlabel("trim code", fontsize=8)
        axis.set_xlim(-0.3, 7.3)
        axis.set_xticks(list(CODES))
        axis.tick_params(labelsize=8)
        axis.grid(alpha=0.3)
    axes[0].plot([], [], "o", color="0.4", markersize=4, label="extracted macro")
    axes[0].legend(fontsize=7)
    shape.tight_layout(rect=(0, 0.03, 1, 1))
    save(shape, png)


def plot_failure(model_csv, png, run):
    model = read_table(model_csv, MODEL_COLUMNS)
    shape, axis = figure(run)
    for corner, curve in model.items():
        # A probability that underflowed to 0 is drawn on the bottom line
        axis.semilogy(curve["code"], np.maximum(curve["p_fail_word"], P_BOTTOM), "o-",
                      markersize=3, linewidth=1, label=corner)
    axis.axhline(P_FLOOR, color="0.5", linewidth=0.6, linestyle="--")
    axis.text(7.2, P_FLOOR * 1e6, "1e-12", ha="right", fontsize=7, color="0.35")
    axis.text(7.2, P_BOTTOM * 1e6, "under 1e-300 (0 in the model's table) drawn here", ha="right",
              fontsize=7, color="0.35")
    axis.set_ylim(P_BOTTOM / 1e3, 1e3)
    axis.set_xlim(-0.3, 7.3)
    axis.set_xticks(list(CODES))
    axis.set_xlabel("trim code", fontsize=8)
    axis.set_ylabel("failure probability of a word", fontsize=8)
    axis.tick_params(labelsize=8)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    shape.tight_layout(rect=(0, 0.03, 1, 1))
    save(shape, png)


# TIMING DIAGRAM
# Drawn, not simulated: edges and widths are placed by hand and not to scale.

ROWS = ["A[3:0]", "D[15:0]", "CE", "WE", "T[2:0]", "ATR", "word line", "release", "Q[15:0]"]
EDGE = 0.12
LEVELS = {
    "CE": (1, [0.4, 1.0]),
    "WE": (0, [11.0, 13.0]),
    "ATR": (0, [0.5, 1.7, 5.9, 6.6, 11.4, 12.1, 13.4, 14.1]),
    "word line": (0, [1.7, 2.7, 6.6, 7.6, 12.1, 13.4, 14.1, 15.1]),
    "release": (0, [2.7, 3.5, 7.6, 8.4, 12.1, 13.4, 15.1, 15.9]),
}
BUSES = {
    "A[3:0]": ([5.5, 10.3], ["word 0", "word n", "word m"]),
    "D[15:0]": ([10.3, 13.3], ["", "data", ""]),
    "T[2:0]": ([4.5], ["old code", "kept code"]),
    "Q[15:0]": ([3.6, 8.4, 15.9], ["", "word 0", "word n", "data"]),
}
SPANS = [  # row, start, stop, text, where the text goes
    ("CE", 0.4, 1.0, "low ≥ 0.3 ns", "center"),
    ("T[2:0]", 4.5, 5.5, "≥ 0.5 ns", "center"),
    ("Q[15:0]", 5.5, 8.4, "access ≤ 4.5 ns", "center"),
    ("WE", 10.3, 11.0, "set-up ≥ 0.1 ns", "right"),
    ("WE", 11.0, 13.0, "high ≥ 2.0 ns", "center"),
    ("D[15:0]", 13.0, 13.3, "hold ≥ 0", "left"),
]
PHASES = [(0.7, "read from CE"), (6.0, "read from A"), (10.8, "write, then its read-back")]
END = 17.0


def level_trace(start, edges):
    times, levels = [0.0], [start]
    level = start
    for edge in edges:
        times += [edge, edge + EDGE]
        levels += [level, 1 - level]
        level = 1 - level
    return times + [END], levels + [level]


def plot_timing(png, run):
    shape, axis = figure(run, height=5.4)
    for k, row in enumerate(ROWS):
        base = (len(ROWS) - 1 - k) * 1.4
        if row in LEVELS:
            start, edges = LEVELS[row]
            times, levels = level_trace(start, edges)
            axis.plot(times, [base + 0.8 * level for level in levels], color="k", linewidth=1)
        else:
            changes, labels = BUSES[row]
            bounds = [0.0] + changes + [END]
            for left, right, label in zip(bounds[:-1], bounds[1:], labels):
                x = [left, left + EDGE, right - EDGE, right]
                axis.plot(x, [base + 0.4, base + 0.8, base + 0.8, base + 0.4], color="k", linewidth=1)
                axis.plot(x, [base + 0.4, base, base, base + 0.4], color="k", linewidth=1)
                axis.text((left + right) / 2, base + 0.4, label, ha="center", va="center", fontsize=7)
        axis.text(-0.3, base + 0.4, row, ha="right", va="center", fontsize=8)

    for row, start, stop, text, align in SPANS:
        base = (len(ROWS) - 1 - ROWS.index(row)) * 1.4
        axis.annotate("", xy=(start, base + 1.05), xytext=(stop, base + 1.05),
                      arrowprops=dict(arrowstyle="<->", linewidth=0.6, shrinkA=0, shrinkB=0))
        x = {"center": (start + stop) / 2, "right": start - 0.1, "left": stop + 0.1}[align]
        axis.text(x, base + 1.12, text, ha=align, va="bottom", fontsize=6.5, color="tab:blue")
    for time, text in PHASES:
        axis.text(time, len(ROWS) * 1.4 - 0.1, text, fontsize=7.5, style="italic")

    axis.set_xlim(-3.2, END)
    axis.set_ylim(-0.3, len(ROWS) * 1.4 + 0.3)
    axis.axis("off")
    shape.subplots_adjust(left=0.01, right=0.99, top=0.99, bottom=0.04)
    save(shape, png)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots.py")
    commands = parser.add_subparsers(dest="command", required=True)
    read = commands.add_parser("read", help="the last read of a measuring transient")
    read.add_argument("raw")
    read.add_argument("png")
    read.add_argument("--run", required=True)
    read.add_argument("--before-ns", type=float, default=1.0)
    butterfly = commands.add_parser("butterfly", help="read butterfly, nominal and mismatch samples")
    butterfly.add_argument("png")
    butterfly.add_argument("--run", required=True)
    butterfly.add_argument("--nominal", required=True)
    butterfly.add_argument("samples", nargs="+")
    code = commands.add_parser("code", help="access and split against code")
    code.add_argument("model")
    code.add_argument("transistors")
    code.add_argument("png")
    code.add_argument("--run", required=True)
    failure = commands.add_parser("failure", help="failure probability of a word against code")
    failure.add_argument("model")
    failure.add_argument("png")
    failure.add_argument("--run", required=True)
    wake = commands.add_parser("wake", help="waking from retention and the first reads")
    wake.add_argument("raw")
    wake.add_argument("png")
    wake.add_argument("--run", required=True)
    wake.add_argument("--stop-ns", type=float, default=35.0)
    timing = commands.add_parser("timing", help="the drawn timing diagram")
    timing.add_argument("png")
    timing.add_argument("--run", default="drawn, not simulated")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "read":
            access = plot_read_wave(arguments.raw, arguments.png, arguments.run, arguments.before_ns)
            print(f"access_ns = {access * 1e9:.3f}")
        elif arguments.command == "butterfly":
            nominal, worst = plot_butterfly(arguments.nominal, arguments.samples, arguments.png,
                                            arguments.run)
            print(f"snm_nominal_mv = {nominal * 1e3:.1f}")
            print(f"snm_worst_sample_mv = {worst * 1e3:.1f}")
        elif arguments.command == "code":
            plot_code(arguments.model, arguments.transistors, arguments.png, arguments.run)
        elif arguments.command == "wake":
            peak = plot_wake(arguments.raw, arguments.png, arguments.run, arguments.stop_ns)
            print(f"i_wake_peak_ma = {peak:.3f}")
        elif arguments.command == "failure":
            plot_failure(arguments.model, arguments.png, arguments.run)
        else:
            plot_timing(arguments.png, arguments.run)
    except (PlotError, ValueError, snm_post.SweepError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
