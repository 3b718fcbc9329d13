#!/usr/bin/env python3

import math
import os
import sys

import numpy as np

SWEEP_FILE = "snm_sweep.txt"
MIN_POINTS = 50


class SweepError(Exception):
    pass


def read_sweep(path):
    """Return (input, left output, right output) from ngspice wrdata columns."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error}") from error

    try:
        table = np.array(lines, dtype=float)
    except ValueError as error:
        raise SweepError(f"{path}: unparsed line") from error

    if table.ndim != 2 or table.shape[1] != 4:
        raise SweepError(f"{path}: expected four columns (input, left, input, right)")
    if table.shape[0] < MIN_POINTS:
        raise SweepError(f"{path}: only {table.shape[0]} points")
    if not np.all(np.isfinite(table)):
        raise SweepError(f"{path}: non-finite value")
    if not np.array_equal(table[:, 0], table[:, 2]):
        raise SweepError(f"{path}: the two sweeps have different inputs")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise SweepError(f"{path}: input does not rise")
    outputs = table[:, [1, 3]]
    if table[0, 0] > outputs.min() or table[-1, 0] < outputs.max():
        raise SweepError(f"{path}: the input does not span the output swing, so the sweep stopped short")
    return table[:, 0], table[:, 1], table[:, 3]


# Rotated axes after Seevinck, List and Lohstroh, "Static-noise margin analysis of
# MOS SRAM cells", IEEE JSSC, 1987. With the axes turned by 45 degrees, the diagonal
# of the largest square in a lobe is the widest vertical gap between the curves.
def lobe_margins(sweep, left, right):
    """Square sides (V) of the lobe with Q high and the lobe with Q low.

    The left half drives Q from QB, the right half drives QB from Q, and both
    saw the same input sweep. A lobe missing from the butterfly counts as zero.
    """
    root2 = math.sqrt(2.0)

    # ROTATE BOTH CURVES
    # left curve is the points (Q, QB) = (left(s), s), right curve (s, right(s))
    u_left = (left - sweep) / root2
    v_left = (left + sweep) / root2
    u_right = (sweep - right) / root2
    v_right = (sweep + right) / root2
    if np.any(np.diff(u_left) >= 0) or np.any(np.diff(u_right) <= 0):
        raise SweepError("a transfer curve rises, so it is not an inverter")
    u_left, v_left = u_left[::-1], v_left[::-1]

    # COMMON GRID
    low = max(u_left[0], u_right[0])
    high = min(u_left[-1], u_right[-1])
    if high <= low:
        raise SweepError("the rotated curves do not overlap")
    count = 2 * len(sweep)
    u = np.linspace(low, high, count)
    gap = np.interp(u, u_left, v_left) - np.interp(u, u_right, v_right)

    above, below = widest_lobes(gap)
    return above / root2, below / root2


def widest_lobes(gap):
    """Widest positive and widest negative gap over the segments closed at both ends.

    Positive gap means the left curve lies above and right of the right curve,
    which is the lobe around Q high, QB low. The two end segments lie beyond the
    stable points, where the curves part again, so they are no lobe.
    """
    # A sample that lands exactly on a crossing is skipped, not counted as one.
    nonzero = np.flatnonzero(gap)
    if nonzero.size == 0:
        raise SweepError("the two curves coincide")
    sign = np.sign(gap[nonzero])
    crossings = nonzero[np.flatnonzero(sign[:-1] != sign[1:]) + 1]

    widest = {1.0: 0.0, -1.0: 0.0}
    for start, stop in zip(crossings[:-1], crossings[1:]):
        segment = gap[start:stop]
        polarity = float(np.sign(segment[np.argmax(np.abs(segment))]))
        widest[polarity] = max(widest[polarity], float(np.max(np.abs(segment))))
    return widest[1.0], widest[-1.0]


def snm(sweep, left, right):
    return min(lobe_margins(sweep, left, right))


def main(argv):
    if len(argv) > 2:
        print("usage: snm_post.py [SWEEP_FILE]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        path = argv[1]
    elif "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], SWEEP_FILE)
    else:
        print("snm_post: no sweep file and no SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        sweep, left, right = read_sweep(path)
        q_high, q_low = lobe_margins(sweep, left, right)
    except SweepError as error:
        print(f"snm_post: {error}", file=sys.stderr)
        return 1

    print(f"lobe margins: Q high {q_high * 1e3:.1f} mV, Q low {q_low * 1e3:.1f} mV", file=sys.stderr)
    print(f"snm_mv = {min(q_high, q_low) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
