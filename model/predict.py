from dataclasses import dataclass

import numpy as np

from model import mismatch, read, search
from model.blocks import Currents, ModelError

SLOPE_NS = 0.01          # half the release shift over which the split's slope is taken


@dataclass
class Edges:
    wordline_ns: np.ndarray  # time after ATR falls at code 7, ns
    wordline_v: np.ndarray   # word line, V
    precharge_v: np.ndarray  # PRE_N, V


@dataclass
class Window:
    """The split that the blocks' own word line gives at one code, nominal and over sampled
    dies, with the nominal cell; its cell sigma is taken on the nominal word line."""
    code: int
    split_mv: float          # nominal
    cell_mv: float           # sigma from each column's own cell and load
    delay_ns: float          # sigma of ATR falling to DLY
    delay_mv: float          # sigma of the split that follows the delay
    release_mv: float        # sigma of the rest, the timing block and decoder

    def budget(self):
        return mismatch.Budget(cell=self.cell_mv, delay=self.delay_mv, release=self.release_mv)


@dataclass
class Spread:
    """Mismatch behind the split: the model's cell sigma at each code and a sampled window."""
    cell_split_mv: list      # sigma of one column's split at each code, model word line
    window: Window

    def __post_init__(self):
        if len(self.cell_split_mv) != search.CODES:
            raise ModelError(f"{len(self.cell_split_mv)} cell split sigmas, not {search.CODES}")
        if not 0 <= self.window.code < search.CODES:
            raise ModelError(f"window sampled at code {self.window.code}")


@dataclass
class Parameters:
    currents: Currents
    lines: list              # (capacitance in F, coupling onto the other line) for BL and BLB
    edges: Edges
    atd_ns: float            # address edge to ATR rising
    atr_ns: float            # ATR width
    release_ns: float        # ATR falling to release at code 7
    delays_ns: list          # trim delay at each code
    sense: tuple             # sense delay = a + b / split (ns, ns mV)
    offset_mean_mv: float
    offset_sigma_mv: float
    spread: Spread = None    # none: the amplifier's offset is the only mismatch

    def __post_init__(self):
        if len(self.delays_ns) != search.CODES:
            raise ModelError(f"{len(self.delays_ns)} trim delays, not {search.CODES}")
        if len(self.lines) != 2 or any(capacitance <= 0 for capacitance, _ in self.lines):
            raise ModelError("two bit lines, each with a positive capacitance, are needed")


@dataclass
class Row:
    code: int
    release_ns: float
    split_mv: float
    access_ns: float
    p_fail_word: float       # with the cells, delay and release timing where a spread is given
    passes: bool
    p_fail_offset: float     # the amplifier's offset alone
    budget: mismatch.Budget = None


def early(params, code):
    """How much sooner than at code 7 the trim delay ends at a code."""
    return params.delays_ns[-1] - params.delays_ns[code]


def release_at(params, code):
    return params.release_ns - early(params, code)


def row(params, code, spread=None):
    """One code's prediction; spread is the split's mismatch budget there, if any."""
    release = release_at(params, code)
    split_mv = 1e3 * read.split(release, early(params, code), params.edges, params.currents,
                                params.lines)
    access = read.access(params.atd_ns, params.atr_ns, release,
                         read.sense_delay(split_mv, params.sense))
    offset_only = read.word_failure(split_mv, params.offset_mean_mv, params.offset_sigma_mv)
    failure = offset_only
    if spread:
        failure = mismatch.word_failure(split_mv, params.offset_mean_mv, params.offset_sigma_mv, spread)
    # With no mismatch, a read fails only where the split is under the amplifier's own offset.
    passes = split_mv > abs(params.offset_mean_mv)
    return Row(code, release, split_mv, access, failure, passes, offset_only, spread)


def table(params):
    spreads = budgets(params) if params.spread else [None] * search.CODES
    return [row(params, code, spreads[code]) for code in range(search.CODES)]


def prediction(params):
    """The search's result on the model: first passing code, kept code and the rows."""
    rows = table(params)
    first = search.first_pass([entry.passes for entry in rows])
    return first, search.kept_code(first), rows


# MISMATCH

def split_at(params, code, currents=None):
    """The split at a code in mV, one a sample for stacked currents."""
    return 1e3 * read.split(release_at(params, code), early(params, code), params.edges,
                            params.currents if currents is None else currents, params.lines)


def slope(params, code):
    """Growth of the split with a later release at a code, mV/ns."""
    release, sooner = release_at(params, code), early(params, code)
    later = read.split(release + SLOPE_NS, sooner - SLOPE_NS, params.edges, params.currents, params.lines)
    earlier = read.split(release - SLOPE_NS, sooner + SLOPE_NS, params.edges, params.currents, params.lines)
    return 1e3 * (later - earlier) / (2 * SLOPE_NS)


def cell_split_sigmas(params, stacked):
    """Sigma of the split at each code over sampled cell and load tables, mV."""
    return [mismatch.sigma(split_at(params, code, stacked), "cell samples") for code in range(search.CODES)]


def budgets(params):
    """Sigma of one column's split at each code by source, for the model's split.

    At the sampled window's code each source is the same fraction of the model's split as of
    the window's. At the other codes the cells follow the model's own cell sigma, and the
    delay and release follow the model's slope times the delay's sigma, taken in proportion
    to the delay.
    """
    spread = params.spread
    if spread is None:
        raise ModelError("no mismatch spread in the parameters")
    window = spread.window
    sampled = window.code
    shared = [slope(params, code) * window.delay_ns * params.delays_ns[code] / params.delays_ns[sampled]
              for code in range(search.CODES)]
    if shared[sampled] <= 0 or spread.cell_split_mv[sampled] <= 0 or window.split_mv <= 0:
        raise ModelError(f"no growth of the split or no cell sigma at code {sampled}")
    scale = split_at(params, sampled) / window.split_mv
    cells = scale * window.cell_mv / spread.cell_split_mv[sampled]
    return [mismatch.Budget(cell=cells * spread.cell_split_mv[code],
                            delay=scale * window.delay_mv * shared[code] / shared[sampled],
                            release=scale * window.release_mv * shared[code] / shared[sampled])
            for code in range(search.CODES)]
