import math

import numpy as np
from scipy.stats import norm

from model.blocks import ModelError

COLUMNS = 16
STEP_NS = 0.001


# BIT LINE

def bitline_capacitance(time, level, currents, first=0.02, last=0.12):
    """Capacitance of a line discharged by one cell with the loads cut: C = integral(I dt) / dV.

    time in s, level in V below VDD, taken while the level runs from `first` to `last`,
    with the word line fully up, so the cell's current at each level comes from the table.
    """
    inside = (level >= first) & (level <= last)
    if np.count_nonzero(inside) < 3:
        raise ModelError(f"bit line: fewer than three points between {first} and {last} V")
    t = time[inside]
    current = currents.cell_at(level[inside], currents.wordlines[-1])
    charge = np.trapezoid(current, t)
    swing = level[inside][-1] - level[inside][0]
    if swing <= 0:
        raise ModelError("bit line: the level did not fall")
    return charge / swing


def coupling(level, other, first=0.02, last=0.12):
    """Share of the discharged line's fall that couples onto the floating other line."""
    inside = (level >= first) & (level <= last)
    if np.count_nonzero(inside) < 3:
        raise ModelError("bit line: too few points to read the coupling")
    fall = level[inside][-1] - level[inside][0]
    return (other[inside][-1] - other[inside][0]) / fall


def wordline(times, wordline_ns, wordline_v, early_ns):
    """The word line at a code whose DLY comes early_ns before that of the recorded one.

    The recorded pulse is the word line at code 7 after ATR falls. At a lower code it rises
    the same way, and its fall starts early_ns sooner from wherever the rise has reached,
    keeping the recorded fall's shape in proportion.
    """
    top = np.max(wordline_v)
    peak = int(np.nonzero(wordline_v >= 0.99 * top)[0][-1])   # where the fall begins
    rise = np.interp(times, wordline_ns[:peak + 1], wordline_v[:peak + 1], right=top)
    start = wordline_ns[peak] - early_ns
    level = np.interp(start, wordline_ns[:peak + 1], wordline_v[:peak + 1], right=top)
    fall = np.interp(times + early_ns, wordline_ns[peak:], wordline_v[peak:], left=top) / top
    return np.where(times <= start, rise, level * fall)


def development(release_ns, wordline_v, precharge_v, currents, capacitance):
    """Fall of the discharged line from ATR falling to release, in V, one a sample where the
    currents are stacked.

    C dV/dt = I_cell(V_WL(t), V) - I_load(V_PRE_N(t), V), where wordline_v and precharge_v hold
    the word line and PRE_N on a grid of STEP_NS from ATR falling.
    """
    steps = max(1, int(round(release_ns / STEP_NS)))
    dt = release_ns / steps * 1e-9
    level = 0.0
    for index in range(steps):
        at = min(index, len(wordline_v) - 1)
        current = currents.cell_at(level, wordline_v[at]) - currents.load_at(level, precharge_v[at])
        level = np.maximum(level + current * dt / capacitance, 0.0)
    return level


def split(release_ns, early_ns, edges, currents, lines):
    """Split at release in V, the smaller of the two polarities: each line's fall less what
    couples onto the other line.

    edges holds the word line and PRE_N after ATR falls at code 7 (wordline_ns, wordline_v,
    precharge_v); lines holds (capacitance, coupling) for BL and for BLB. A code whose delay
    would end before ATR falls releases with ATR, before any development, so its split is 0.
    """
    if release_ns <= 0:
        return 0.0 * currents.cell_at(0.0, 0.0)   # zero, one a sample where they are stacked
    times = np.arange(0.0, release_ns + STEP_NS, STEP_NS)
    pulse = wordline(times, edges.wordline_ns, edges.wordline_v, early_ns)
    precharge = np.interp(times, edges.wordline_ns, edges.precharge_v)
    return lines_split(release_ns, pulse, precharge, currents, lines)


def recorded_split(release_ns, edges, currents, lines):
    """Split at release in V under a word line and PRE_N recorded up to that release, as
    split does for the word line that it builds."""
    times = np.arange(0.0, release_ns + STEP_NS, STEP_NS)
    pulse = np.interp(times, edges.wordline_ns, edges.wordline_v)
    precharge = np.interp(times, edges.wordline_ns, edges.precharge_v)
    return lines_split(release_ns, pulse, precharge, currents, lines)


def lines_split(release_ns, pulse, precharge, currents, lines):
    falls = [development(release_ns, pulse, precharge, currents, capacitance) * (1 - share)
             for capacitance, share in lines]
    return np.minimum.reduce(falls)


# SENSE

def sense_fit(points):
    """Least squares of sense delay = a + b / split over the points that read right."""
    usable = [point for point in points if point.right and math.isfinite(point.sense_ns)
              and point.split_mv > 0]
    if len(usable) < 2:
        raise ModelError(f"sense: {len(usable)} points read right, need two for the fit")
    inverse = np.array([1.0 / point.split_mv for point in usable])
    delay = np.array([point.sense_ns for point in usable])
    matrix = np.column_stack([np.ones_like(inverse), inverse])
    (a, b), *_ = np.linalg.lstsq(matrix, delay, rcond=None)
    return a, b


def sense_delay(split_mv, fit):
    a, b = fit
    if split_mv <= 0:
        return math.inf
    return a + b / split_mv


# ACCESS

def access(atd_ns, atr_ns, release_ns, sense_ns):
    """Address edge to Q: edge to ATR, ATR width, ATR falling to release, release to Q."""
    return atd_ns + atr_ns + release_ns + sense_ns


# READ FAILURE

def bit_failure(split_mv, offset_mean_mv, offset_sigma_mv):
    """The worse polarity's chance that the offset beats the split.

    A 1 fails when the offset is above the split, a 0 when it is below minus the split.
    """
    if offset_sigma_mv <= 0:
        raise ModelError("offset sigma must be positive")
    high = norm.sf((split_mv - offset_mean_mv) / offset_sigma_mv)
    low = norm.cdf((-split_mv - offset_mean_mv) / offset_sigma_mv)
    return max(high, low)


def word_failure(split_mv, offset_mean_mv, offset_sigma_mv, columns=COLUMNS):
    """Chance that any of the word's columns reads wrong, each at its worse polarity."""
    p = bit_failure(split_mv, offset_mean_mv, offset_sigma_mv)
    return -math.expm1(columns * math.log1p(-p)) if p < 1 else 1.0
