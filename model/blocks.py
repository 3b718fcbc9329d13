import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class ModelError(Exception):
    """A block simulation's output that is missing or can't be read."""


# OUTPUT FILES

def read_columns(path, count):
    """The value columns of an ngspice wrdata file holding `count` vectors.

    wrdata writes the scale before every vector, so a row has 2 * count numbers.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError as error:
            raise ModelError(f"{path}:{number}: not a number in {line!r}") from error
        if len(values) != 2 * count:
            raise ModelError(f"{path}:{number}: {len(values)} numbers, not {2 * count}")
        rows.append(values)
    if len(rows) < 2:
        raise ModelError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: a value that is not finite")
    return [table[:, 0]] + [table[:, 2 * index + 1] for index in range(count)]


def printed(text, names, source="log"):
    """Values printed as 'name = number'; every name must appear once and be finite."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ModelError(f"{source}: {name} printed {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError as error:
            raise ModelError(f"{source}: {name} = {found[0]!r} is not a number") from error
        if not math.isfinite(value):
            raise ModelError(f"{source}: {name} is not finite")
        values[name] = value
    return values


# CELL AND LOAD CURRENTS

def bilinear(x_axis, y_axis, grid, x, y):
    """Bilinear interpolation in a table; x and y are clipped to its range. A grid with a
    leading axis holds one table a sample, and x then holds one value a sample."""
    x = np.clip(x, x_axis[0], x_axis[-1])
    y = np.clip(y, y_axis[0], y_axis[-1])
    i = np.clip(np.searchsorted(x_axis, x) - 1, 0, len(x_axis) - 2)
    j = np.clip(np.searchsorted(y_axis, y) - 1, 0, len(y_axis) - 2)
    u = (x - x_axis[i]) / (x_axis[i + 1] - x_axis[i])
    v = (y - y_axis[j]) / (y_axis[j + 1] - y_axis[j])
    if grid.ndim == 3:
        samples = np.arange(len(grid))

        def at(a, b):
            return grid[samples, a, b]
    else:
        def at(a, b):
            return grid[a, b]
    return ((1 - u) * (1 - v) * at(i, j) + u * (1 - v) * at(i + 1, j)
            + (1 - u) * v * at(i, j + 1) + u * v * at(i + 1, j + 1))


@dataclass
class Currents:
    levels: np.ndarray       # V, bit line below VDD
    wordlines: np.ndarray    # V, word-line level
    cell: np.ndarray         # A, cell read current [level, word line]
    precharges: np.ndarray   # V, PRE_N level
    load: np.ndarray         # A, current of the loads and precharge into the line [level, PRE_N]

    def cell_at(self, level, wordline):
        return bilinear(self.levels, self.wordlines, self.cell, level, wordline)

    def load_at(self, level, precharge):
        return bilinear(self.levels, self.precharges, self.load, level, precharge)


def grid(path):
    """A table written by wrdata of (level, swept level, current) over a full grid."""
    _, level, swept, current = read_columns(path, 3)
    levels = np.unique(np.round(level, 6))
    sweeps = np.unique(np.round(swept, 6))
    if len(levels) < 3 or len(sweeps) < 3 or len(levels) * len(sweeps) != len(level):
        raise ModelError(f"{path}: not a full grid")
    table = np.full((len(levels), len(sweeps)), np.nan)
    table[np.searchsorted(levels, np.round(level, 6)), np.searchsorted(sweeps, np.round(swept, 6))] = current
    if np.any(np.isnan(table)):
        raise ModelError(f"{path}: a point of the grid is missing")
    return levels, sweeps, table


def stack(tables):
    """Several samples' Currents as one, whose tables have a leading sample axis."""
    if not tables:
        raise ModelError("no current tables to stack")
    first = tables[0]
    for table in tables[1:]:
        if not (np.allclose(table.levels, first.levels) and np.allclose(table.wordlines, first.wordlines)
                and np.allclose(table.precharges, first.precharges)):
            raise ModelError("current tables on different grids")
    return Currents(first.levels, first.wordlines, np.stack([table.cell for table in tables]),
                    first.precharges, np.stack([table.load for table in tables]))


def currents(cell_path, load_path):
    """The cell bench's two tables: cell current by word line, load current by PRE_N."""
    levels, wordlines, cell = grid(cell_path)
    load_levels, precharges, load = grid(load_path)
    if not np.allclose(levels, load_levels):
        raise ModelError(f"{cell_path}, {load_path}: the two tables sweep different levels")
    if np.any(cell[:, -1] <= 0):
        raise ModelError(f"{cell_path}: no read current with the word line up")
    return Currents(levels, wordlines, cell, precharges, load)


# SENSE POINTS

@dataclass
class SensePoint:
    release_ns: float        # ATR falling to SEQ falling
    split_mv: float          # the smaller split of the two slices at release
    sense_ns: float          # release to the later Q crossing, or nan if a Q never crossed
    right: bool              # both Q ended on the cells' data


def sense_points(text, vdd, source="sense log"):
    """The 'point' lines of the sense bench, one for each release time."""
    points = []
    for line in text.splitlines():
        if not line.startswith("point"):
            continue
        words = line.split()[1:]
        if len(words) != 10:
            raise ModelError(f"{source}: {line!r} has {len(words)} values, not 10")
        try:
            fall, release, bl_a, blb_a, bl_b, blb_b, q_a, q_b, end_a, end_b = map(float, words)
        except ValueError as error:
            raise ModelError(f"{source}: can't read {line!r}") from error
        if release <= fall:
            raise ModelError(f"{source}: release before ATR falls in {line!r}")
        split = min(blb_a - bl_a, bl_b - blb_b)
        right = end_a < 0.2 * vdd and end_b > 0.8 * vdd
        crossed = q_a > release and q_b > release
        sense = (max(q_a, q_b) - release) * 1e9 if crossed and right else math.nan
        points.append(SensePoint((release - fall) * 1e9, split * 1e3, sense, right))
    if not points:
        raise ModelError(f"{source}: no point lines")
    return points


# OFFSET SAMPLES

def offsets(texts):
    """offset_mv from each mismatch sample's log; every sample must print one."""
    values = [printed(text, ["offset_mv"], f"offset sample {index}")["offset_mv"]
              for index, text in enumerate(texts, 1)]
    if len(values) < 3:
        raise ModelError(f"{len(values)} offset samples, too few for a sigma")
    return np.array(values)


# TIMING SAMPLES

TIMES = ("delay", "seq")


def timing_samples(text, count, source="delay log"):
    """The 'sample' lines of the delay bench, in ns: ATR falling to DLY rising (delay) and DLY
    rising to SEQ falling (seq); each sample once."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("sample"):
            continue
        words = line.split()[1:]
        if len(words) != 1 + len(TIMES):
            raise ModelError(f"{source}: {line!r} has {len(words)} values, not {1 + len(TIMES)}")
        try:
            number = int(words[0])
            values = [float(word) * 1e9 for word in words[1:]]
        except ValueError as error:
            raise ModelError(f"{source}: can't read {line!r}") from error
        if number in found:
            raise ModelError(f"{source}: sample {number} printed twice")
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise ModelError(f"{source}: a time that is not positive in {line!r}")
        found[number] = values
    if sorted(found) != list(range(1, count + 1)):
        raise ModelError(f"{source}: samples {sorted(found)}, not 1 to {count}")
    table = np.array([found[number] for number in range(1, count + 1)])
    return {name: table[:, index] for index, name in enumerate(TIMES)}


def window(path, vdd):
    """One copy's word line and PRE_N from ATR falling on, in ns and V."""
    time, atr, wordline, precharge = read_columns(path, 3)
    below = np.nonzero(atr < vdd / 2)[0]
    if not len(below) or below[0] == 0 or atr[0] < vdd / 2:
        raise ModelError(f"{path}: ATR does not fall from high")
    index = below[0]
    share = (atr[index - 1] - vdd / 2) / (atr[index - 1] - atr[index])
    fall = time[index - 1] + share * (time[index] - time[index - 1])
    after = time >= fall
    return (time[after] - fall) * 1e9, wordline[after], precharge[after]
