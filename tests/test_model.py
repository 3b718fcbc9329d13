import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, predict, read, search  # noqa: E402
from model.blocks import Currents, ModelError, SensePoint  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


AXIS = np.linspace(0.0, 1.2, 31)
LEVELS = np.linspace(0.0, 0.6, 31)


def flat_currents(cell=20e-6, load=0.0):
    """A cell current and a load current that are the same at every level."""
    return Currents(LEVELS, AXIS, np.full((31, 31), cell), AXIS, np.full((31, 31), load))


def gated_currents(cell=25e-6, vdd=1.2):
    """A cell current that follows the word-line level, from 0 to `cell` at VDD, and no load."""
    grid = np.outer(np.ones(31), cell * AXIS / vdd)
    return Currents(LEVELS, AXIS, grid, AXIS, np.zeros((31, 31)))


def steady_edges(wordline=1.2):
    times = np.array([0.0, 0.01, 5.0])
    return predict.Edges(times, np.full(3, wordline), np.full(3, 1.2))


# BIT LINE

def test_capacitance_known_answer():
    currents = flat_currents(20e-6)
    time = np.linspace(0, 1e-9, 201)
    level = 20e-6 * time / 25e-15          # 25 fF
    assert read.bitline_capacitance(time, level, currents) == pytest.approx(25e-15, rel=0.01)


def test_capacitance_needs_a_falling_line():
    currents = flat_currents()
    with pytest.raises(ModelError):
        read.bitline_capacitance(np.linspace(0, 1e-9, 10), np.zeros(10), currents)


def test_coupling_share():
    level = np.linspace(0, 0.3, 50)
    assert read.coupling(level, 0.07 * level) == pytest.approx(0.07)


def test_development_is_charge_over_capacitance():
    currents = flat_currents(cell=30e-6, load=5e-6)
    pulse = np.full(1001, 1.2)
    # (30 - 5) uA for 0.5 ns on 25 fF is 0.5 V
    assert read.development(0.5, pulse, pulse, currents, 25e-15) == pytest.approx(0.5, rel=0.01)


def test_development_against_a_rising_precharge():
    levels = LEVELS
    load = np.outer(np.ones(31), np.where(AXIS < 0.6, 40e-6, 0.0))   # precharge on below 0.6 V
    currents = Currents(levels, AXIS, np.full((31, 31), 30e-6), AXIS, load)
    pulse = np.full(1001, 1.2)
    early_off = np.where(np.arange(1001) < 200, 0.0, 1.2)            # PRE_N up after 0.2 ns
    assert read.development(0.5, pulse, early_off, currents, 30e-15) == pytest.approx(0.3, rel=0.02)


def test_wordline_falls_early_at_a_lower_code():
    times = np.arange(0, 3, 0.01)
    recorded_ns = np.array([0.0, 0.5, 1.0, 2.0, 2.2, 3.0])
    recorded_v = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    at_seven = read.wordline(times, recorded_ns, recorded_v, 0.0)
    sooner = read.wordline(times, recorded_ns, recorded_v, 0.5)
    assert at_seven[np.searchsorted(times, 1.8)] == pytest.approx(1.2)
    assert sooner[np.searchsorted(times, 1.8)] < 0.1
    assert sooner[np.searchsorted(times, 1.2)] == pytest.approx(1.2)
    # a fall that comes before the rise has ended cuts the pulse short
    short = read.wordline(times, recorded_ns, recorded_v, 1.4)
    assert short.max() < 1.0


def test_split_takes_off_the_coupling():
    currents = flat_currents(cell=25e-6)
    whole = read.split(0.4, 0.0, steady_edges(), currents, [(25e-15, 0.0), (25e-15, 0.0)])
    coupled = read.split(0.4, 0.0, steady_edges(), currents, [(25e-15, 0.1), (25e-15, 0.1)])
    assert whole == pytest.approx(0.4, rel=0.02)
    assert coupled == pytest.approx(0.9 * whole)


def test_a_release_before_atr_falls_develops_nothing():
    currents = flat_currents(cell=25e-6)
    lines = [(25e-15, 0.0), (25e-15, 0.0)]
    assert read.split(-0.3, 0.0, steady_edges(), currents, lines) == 0.0
    assert read.split(0.0, 0.0, steady_edges(), currents, lines) == 0.0
    assert read.sense_delay(1e3 * read.split(-0.3, 0.0, steady_edges(), currents, lines), (0.5, 20.0)) == float("inf")


def test_split_takes_the_worse_line_either_way():
    currents = flat_currents(cell=25e-6)
    light, heavy = (25e-15, 0.0), (50e-15, 0.0)
    first = read.split(0.4, 0.0, steady_edges(), currents, [light, heavy])
    second = read.split(0.4, 0.0, steady_edges(), currents, [heavy, light])
    assert first == pytest.approx(0.2, rel=0.02)
    assert second == pytest.approx(first)


# SENSE AND ACCESS

def test_sense_fit_recovers_the_curve():
    points = [SensePoint(1.0, s, 0.5 + 20.0 / s, True) for s in (50, 100, 200, 400)]
    points.append(SensePoint(0.5, 10, math.nan, False))
    a, b = read.sense_fit(points)
    assert a == pytest.approx(0.5) and b == pytest.approx(20.0)
    assert read.sense_delay(100, (a, b)) == pytest.approx(0.7)


def test_sense_fit_needs_two_right_points():
    with pytest.raises(ModelError):
        read.sense_fit([SensePoint(1.0, 100, 0.7, True), SensePoint(0.5, 5, math.nan, False)])


def test_access_adds_the_stages():
    assert read.access(0.3, 0.6, 1.0, 0.8) == pytest.approx(2.7)


# READ FAILURE

def test_bit_failure_known_answers():
    assert read.bit_failure(0.0, 0.0, 9.0) == pytest.approx(0.5)
    assert read.bit_failure(27.0, 0.0, 9.0) == pytest.approx(norm.sf(3.0), rel=1e-6)


def test_bit_failure_takes_the_worse_polarity_either_way():
    high = read.bit_failure(30.0, 5.0, 9.0)
    low = read.bit_failure(30.0, -5.0, 9.0)
    assert high == pytest.approx(norm.sf(25.0 / 9.0), rel=1e-6)
    assert low == pytest.approx(high, rel=1e-6)
    assert high > norm.sf(35.0 / 9.0) * 2


def test_word_failure_over_sixteen_columns():
    p = read.bit_failure(60.0, 0.0, 9.0)
    assert read.word_failure(60.0, 0.0, 9.0) == pytest.approx(16 * p, rel=1e-6)
    assert read.word_failure(0.0, 0.0, 9.0) == pytest.approx(1 - 0.5 ** 16)


def test_failure_needs_a_sigma():
    with pytest.raises(ModelError):
        read.bit_failure(50.0, 0.0, 0.0)


# SEARCH RULE

def test_search_rule():
    assert search.kept_code(search.first_pass([False, False, True] + [True] * 5)) == 3
    assert search.kept_code(search.first_pass([False] * 7 + [True])) == 7
    assert search.kept_code(search.first_pass([False] * 8)) == 7
    assert search.kept_code(0) == 1
    with pytest.raises(ValueError):
        search.kept_code(8)
    with pytest.raises(ValueError):
        search.first_pass([True] * 7)


# PREDICTION

def parameters(**change):
    edges = predict.Edges(np.array([0.0, 0.01, 2.0, 2.01, 5.0]),
                          np.array([1.2, 1.2, 1.2, 0.0, 0.0]), np.full(5, 1.2))
    values = dict(currents=gated_currents(), lines=[(25e-15, 0.0), (25e-15, 0.0)], edges=edges,
                  atd_ns=0.3, atr_ns=0.6, release_ns=2.1,
                  delays_ns=[0.5 + 0.1 * code for code in range(8)], sense=(0.5, 20.0),
                  offset_mean_mv=1.0, offset_sigma_mv=9.0)
    values.update(change)
    return predict.Parameters(**values)


def test_prediction_known_answer():
    first, kept, rows = predict.prediction(parameters())
    # code 7 develops for 2.0 ns at 1 V/ns; each code lower, 0.1 ns less
    assert rows[7].split_mv == pytest.approx(2000, rel=0.01)
    assert rows[0].split_mv == pytest.approx(1300, rel=0.01)
    assert rows[0].release_ns == pytest.approx(1.4)
    assert rows[0].access_ns == pytest.approx(0.3 + 0.6 + 1.4 + 0.5 + 20 / rows[0].split_mv)
    assert (first, kept) == (0, 1)


def test_prediction_with_a_weak_cell_moves_the_code():
    weak = parameters(currents=gated_currents(cell=25e-9), delays_ns=[1.5 + 0.1 * c for c in range(8)],
                      offset_mean_mv=1.5)
    first, kept, rows = predict.prediction(weak)
    splits = [entry.split_mv for entry in rows]
    assert splits == sorted(splits)
    assert first == next(code for code, value in enumerate(splits) if value > 1.5)
    assert kept == min(first + 1, 7)


def test_prediction_rejects_a_short_delay_list():
    with pytest.raises(ModelError):
        parameters(delays_ns=[0.5] * 7)


# BLOCK OUTPUTS

def test_columns_and_grid():
    currents = blocks.currents(CASES / "cell_currents.txt", CASES / "load_currents.txt")
    assert currents.cell_at(0.0, 1.2) == pytest.approx(50e-6)
    assert currents.cell_at(0.0, 0.6) == pytest.approx(25e-6)
    assert currents.load_at(0.1, 1.2) == pytest.approx(1e-6)
    assert currents.load_at(0.1, 0.6) == pytest.approx(13e-6)


@pytest.mark.parametrize("name", ["missing.txt", "cell_currents_garbled.txt", "cell_currents_short_row.txt",
                                  "cell_currents_hole.txt"])
def test_bad_cell_tables_fail(name):
    with pytest.raises(ModelError):
        blocks.currents(CASES / name, CASES / "load_currents.txt")


def test_tables_on_different_levels_fail():
    with pytest.raises(ModelError):
        blocks.currents(CASES / "cell_currents.txt", CASES / "load_currents_other_levels.txt")


def test_printed_values():
    text = "c_wl_ff = 1.5\nother = 2\n"
    assert blocks.printed(text, ["c_wl_ff"]) == {"c_wl_ff": 1.5}
    for bad in ("c_wl_ff = x\n", "", "c_wl_ff = 1\nc_wl_ff = 2\n", "c_wl_ff = nan\n"):
        with pytest.raises(ModelError):
            blocks.printed(bad, ["c_wl_ff"])


def test_sense_points_take_the_smaller_split_either_way():
    # slice a holds 0 (BL falls), slice b holds 1 (BLB falls)
    a_smaller = "point 1e-9 2e-9 1.10 1.20 1.25 1.00 2.5e-9 2.6e-9 0.0 1.2"
    b_smaller = "point 1e-9 2e-9 1.00 1.20 1.25 1.15 2.5e-9 2.6e-9 0.0 1.2"
    assert blocks.sense_points(a_smaller, 1.2)[0].split_mv == pytest.approx(100)
    assert blocks.sense_points(b_smaller, 1.2)[0].split_mv == pytest.approx(100)
    point = blocks.sense_points(a_smaller, 1.2)[0]
    assert point.release_ns == pytest.approx(1.0)
    assert point.sense_ns == pytest.approx(0.6)
    assert point.right


def test_sense_point_that_read_wrong():
    wrong = "point 1e-9 2e-9 1.10 1.20 1.25 1.00 2.5e-9 -1 0.0 0.0"
    point = blocks.sense_points(wrong, 1.2)[0]
    assert not point.right and math.isnan(point.sense_ns)


@pytest.mark.parametrize("text", ["", "point 1 2 3", "point 1e-9 2e-9 a b c d e f g h",
                                  "point 2e-9 1e-9 1.1 1.2 1.25 1.0 2.5e-9 2.6e-9 0 1.2"])
def test_bad_sense_output_fails(text):
    with pytest.raises(ModelError):
        blocks.sense_points(text, 1.2)


def test_offsets_need_every_sample():
    assert blocks.offsets(["offset_mv = 1\n", "offset_mv = -2\n", "offset_mv = 3\n"]).tolist() == [1, -2, 3]
    with pytest.raises(ModelError):
        blocks.offsets(["offset_mv = 1\n", "sa_offset: no decision\n", "offset_mv = 3\n"])
    with pytest.raises(ModelError):
        blocks.offsets(["offset_mv = 1\n", "offset_mv = 2\n"])
