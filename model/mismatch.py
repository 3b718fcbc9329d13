import math
from dataclasses import dataclass

import numpy as np
from scipy.stats import chi2, norm

from model.blocks import ModelError

COLUMNS = 16
SPAN = 10.0              # sigmas each side of a distribution that the integrals cover
POINTS = 1601            # points of a split grid
STEPS = 40               # integration steps over the narrowest feature of an integrand
MOST = 4001              # integration points at most


# SAMPLE STATISTICS

def sigma(values, source="samples"):
    """Sample standard deviation; three finite values at least."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 3:
        raise ModelError(f"{source}: {values.size} values, too few for a sigma")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{source}: a value that is not finite")
    return float(np.std(values, ddof=1))


def sigma_bounds(value, count, confidence=0.68):
    """Two-sided confidence bounds of a normal sigma estimated from count samples."""
    if count < 2:
        raise ModelError(f"{count} samples give no bounds")
    tail = (1 - confidence) / 2
    low = value * math.sqrt((count - 1) / chi2.ppf(1 - tail, count - 1))
    high = value * math.sqrt((count - 1) / chi2.ppf(tail, count - 1))
    return low, high


def combined(*sigmas):
    return math.sqrt(sum(value * value for value in sigmas))


def parts(values, causes):
    """Sigma of values split into the part that follows causes linearly and the rest, with
    the slope of that line: (slope, part, rest)."""
    values, causes = np.asarray(values, dtype=float), np.asarray(causes, dtype=float)
    total, spread = sigma(values), sigma(causes)
    if values.shape != causes.shape:
        raise ModelError(f"{values.size} values against {causes.size} causes")
    if spread == 0:
        raise ModelError("the causes do not vary")
    slope = float(np.cov(values, causes)[0, 1]) / spread ** 2
    part = abs(slope) * spread
    return slope, part, math.sqrt(max(total ** 2 - part ** 2, 0.0))


# SPLIT OF A DIE

@dataclass
class Budget:
    """Sigma of one column's split at release, in mV, by source. The cell term is each
    column's own (read path and load); the trim delay (replica and its own devices) and the
    release timing are shared by every column of a word."""
    cell: float
    delay: float
    release: float

    @property
    def common(self):
        return combined(self.delay, self.release)

    @property
    def column(self):
        return combined(self.cell, self.common)


def _grid(center, spread):
    return np.linspace(center - SPAN * spread, center + SPAN * spread, POINTS)


def _over_common(function, common, finest, reach=0.0):
    """Mean of function(c) over a normal shared offset c with sigma `common`; function maps an
    array of offsets to an array of values along the first axis. The offsets run SPAN sigmas
    each side, and down to -reach (mV) where a tail far out still counts, in steps of a
    STEPS-th of `finest`, the narrowest feature of the function in mV."""
    if common < 0 or finest <= 0:
        raise ModelError("a negative sigma")
    if common == 0:
        return function(np.zeros(1))[0]
    low = -max(SPAN * common, reach)
    high = SPAN * common
    step = min(common, finest) / STEPS
    offsets = np.linspace(low, high, min(MOST, int(math.ceil((high - low) / step)) + 1))
    weight = norm.pdf(offsets / common) / common
    values = function(offsets)
    return np.trapezoid(values * weight.reshape((-1,) + (1,) * (values.ndim - 1)), offsets, axis=0)


def worst_survival(levels, nominals, budget, columns=COLUMNS, reference=None):
    """P(the die's worst column is above each level), for reads of `columns` columns each with
    the nominal splits in `nominals` (mV); every column draws its own cell, every die one
    shared offset. budget.cell holds at every read, or with a reference split (mV) goes in
    proportion to each read's nominal."""
    nominals = np.atleast_1d(np.asarray(nominals, dtype=float))
    if budget.cell <= 0 or np.any(nominals <= 0):
        raise ModelError("the cell sigma and every nominal split must be positive")
    cells = budget.cell * (nominals / reference if reference else np.ones_like(nominals))
    levels = np.asarray(levels, dtype=float)

    def given(common):
        total = np.zeros((len(common), len(levels)))
        for nominal, cell in zip(nominals, cells):
            total += norm.logcdf((nominal + common[:, None] - levels[None, :]) / cell)
        return np.exp(columns * total)

    return _over_common(given, budget.common, cells.min())


def _moments(levels, survival):
    """Mean and sigma of a variable from its survival function on a grid that spans it."""
    if survival[0] < 1 - 1e-9 or survival[-1] > 1e-9:
        raise ModelError("the grid does not span the distribution")
    start = levels[0]
    mean = start + np.trapezoid(survival, levels)
    square = start * start + np.trapezoid(2 * levels * survival, levels)
    return mean, math.sqrt(max(square - mean * mean, 0.0))


def worst_column(nominals, budget, columns=COLUMNS, reference=None):
    """Mean and sigma over dies of the worst column's split (mV)."""
    nominals = np.atleast_1d(np.asarray(nominals, dtype=float))
    levels = _grid(nominals.min(), budget.column)
    return _moments(levels, worst_survival(levels, nominals, budget, columns, reference))


def worst_of_dies(dies, nominals, budget, columns=COLUMNS, reference=None):
    """Expected least and greatest worst-column split (mV) over `dies` dies."""
    nominals = np.atleast_1d(np.asarray(nominals, dtype=float))
    levels = _grid(nominals.min(), budget.column)
    survival = worst_survival(levels, nominals, budget, columns, reference)
    least, _ = _moments(levels, survival ** dies)
    greatest, _ = _moments(levels, 1 - (1 - survival) ** dies)
    return least, greatest


# READ FAILURE

def word_failure(split_mv, offset_mean_mv, offset_sigma_mv, budget=None, columns=COLUMNS):
    """Chance that a word reads wrong: any of its columns whose amplifier offset beats its split,
    each column at its worse polarity. With a budget, every column's split draws its own cell
    and every die one shared offset, over which the chance is averaged."""
    if offset_sigma_mv <= 0:
        raise ModelError("offset sigma must be positive")
    cell = budget.cell if budget else 0.0
    common = budget.common if budget else 0.0
    spread = combined(offset_sigma_mv, cell)

    def given(shift):
        split = split_mv + shift
        high = norm.logsf((split - offset_mean_mv) / spread)
        low = norm.logcdf((-split - offset_mean_mv) / spread)
        bit = np.exp(np.maximum(high, low))
        return -np.expm1(columns * np.log1p(-np.clip(bit, 0.0, 1 - 1e-16)))

    # A word fails mostly on dies whose shared offset takes the split down to the amplifier's
    # offset, which can lie far out in that offset's tail.
    reach = abs(split_mv) + abs(offset_mean_mv) + SPAN * spread
    return float(_over_common(given, common, spread, reach))
