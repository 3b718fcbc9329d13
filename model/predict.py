from dataclasses import dataclass

import numpy as np

from model import read, search
from model.blocks import Currents, ModelError


@dataclass
class Edges:
    wordline_ns: np.ndarray  # time after ATR falls at code 7, ns
    wordline_v: np.ndarray   # word line, V
    precharge_v: np.ndarray  # PRE_N, V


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
    p_fail_word: float
    passes: bool


def early(params, code):
    """How much sooner than at code 7 the trim delay ends at a code."""
    return params.delays_ns[-1] - params.delays_ns[code]


def release_at(params, code):
    return params.release_ns - early(params, code)


def row(params, code):
    release = release_at(params, code)
    split_mv = 1e3 * read.split(release, early(params, code), params.edges, params.currents,
                                params.lines)
    access = read.access(params.atd_ns, params.atr_ns, release,
                         read.sense_delay(split_mv, params.sense))
    failure = read.word_failure(split_mv, params.offset_mean_mv, params.offset_sigma_mv)
    # With no mismatch, a read fails only where the split is under the amplifier's own offset.
    passes = split_mv > abs(params.offset_mean_mv)
    return Row(code, release, split_mv, access, failure, passes)


def table(params):
    return [row(params, code) for code in range(search.CODES)]


def prediction(params):
    """The search's result on the model: first passing code, kept code and the rows."""
    rows = table(params)
    first = search.first_pass([entry.passes for entry in rows])
    return first, search.kept_code(first), rows
