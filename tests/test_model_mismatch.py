import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from model import blocks, budget, mismatch, predict, read  # noqa: E402
from model.blocks import ModelError  # noqa: E402
from test_model import flat_currents, gated_currents, parameters  # noqa: E402


# SAMPLE STATISTICS

def test_sigma_known_answer():
    assert mismatch.sigma([1, 2, 3, 4, 5]) == pytest.approx(math.sqrt(2.5))


@pytest.mark.parametrize("values", [[1.0, 2.0], [1.0, float("nan"), 3.0], [[1.0, 2.0, 3.0]]])
def test_sigma_needs_three_finite_values(values):
    with pytest.raises(ModelError):
        mismatch.sigma(values)


def test_sigma_bounds():
    low, high = mismatch.sigma_bounds(10.0, 16)
    # chi-square with 15 degrees of freedom at 16% and 84%: 9.68 and 20.31
    assert low == pytest.approx(8.59, abs=0.01) and high == pytest.approx(12.45, abs=0.01)
    wide_low, wide_high = mismatch.sigma_bounds(10.0, 4)
    assert wide_low < low and wide_high > high
    with pytest.raises(ModelError):
        mismatch.sigma_bounds(10.0, 1)


def test_budget_adds_in_quadrature():
    spread = mismatch.Budget(cell=12.0, delay=3.0, release=4.0)
    assert spread.common == pytest.approx(5.0)
    assert spread.column == pytest.approx(13.0)


# WORST COLUMN

def test_worst_column_of_sixteen_known_answer():
    # the least of 16 standard normal values has mean -1.766 and sigma 0.543
    spread = mismatch.Budget(cell=10.0, delay=0.0, release=0.0)
    mean, sigma = mismatch.worst_column([100.0], spread)
    assert mean == pytest.approx(100 - 17.66, abs=0.02)
    assert sigma == pytest.approx(5.43, abs=0.01)


def test_worst_column_of_cells_alone():
    spread = mismatch.Budget(cell=10.0, delay=0.0, release=0.0)
    assert mismatch.worst_column([200.0], spread, columns=1) == pytest.approx((200.0, 10.0), abs=0.01)
    mean, sigma = mismatch.worst_column([200.0], spread, columns=2)
    assert mean == pytest.approx(200 - 10 / math.sqrt(math.pi), abs=0.01)
    assert sigma == pytest.approx(10 * math.sqrt(1 - 1 / math.pi), abs=0.01)


def test_worst_column_with_a_shared_offset():
    # the shared part moves every column together, so it adds to the sigma, not to the mean
    spread = mismatch.Budget(cell=1.0, delay=30.0, release=40.0)
    mean, sigma = mismatch.worst_column([200.0], spread, columns=16)
    assert mean == pytest.approx(200 - 1.766, abs=0.05)
    assert sigma == pytest.approx(50.0, rel=0.01)


def test_worst_column_against_sampling():
    spread = mismatch.Budget(cell=10.0, delay=20.0, release=3.0)
    random = np.random.default_rng(7)
    dies = 200 + random.normal(0, spread.common, 100000) + random.normal(0, 10, (100000, 16)).min(axis=1)
    mean, sigma = mismatch.worst_column([200.0], spread)
    assert mean == pytest.approx(dies.mean(), abs=0.3)
    assert sigma == pytest.approx(dies.std(), rel=0.02)
    least, greatest = mismatch.worst_of_dies(5, [200.0], spread)
    groups = dies.reshape(-1, 5)
    assert least == pytest.approx(groups.min(axis=1).mean(), abs=0.5)
    assert greatest == pytest.approx(groups.max(axis=1).mean(), abs=0.5)


def test_worst_column_takes_the_lower_read_either_way():
    spread = mismatch.Budget(cell=5.0, delay=0.0, release=0.0)
    first = mismatch.worst_column([150.0, 400.0], spread)
    second = mismatch.worst_column([400.0, 150.0], spread)
    alone = mismatch.worst_column([150.0], spread)
    assert first == pytest.approx(second) and first == pytest.approx(alone, abs=0.01)
    # two reads of equal split are 32 columns
    assert mismatch.worst_column([150.0, 150.0], spread)[0] == pytest.approx(
        mismatch.worst_column([150.0], spread, columns=32)[0], abs=0.01)


def test_worst_column_scales_the_cell_sigma_from_a_reference():
    spread = mismatch.Budget(cell=10.0, delay=0.0, release=0.0)
    half = mismatch.worst_column([100.0], spread, columns=1, reference=200.0)
    assert half == pytest.approx((100.0, 5.0), abs=0.01)


def test_worst_of_one_die_is_the_mean():
    spread = mismatch.Budget(cell=8.0, delay=15.0, release=2.0)
    mean, _ = mismatch.worst_column([180.0], spread)
    assert mismatch.worst_of_dies(1, [180.0], spread) == pytest.approx((mean, mean), abs=0.01)


def test_worst_column_needs_a_cell_sigma():
    with pytest.raises(ModelError):
        mismatch.worst_column([200.0], mismatch.Budget(cell=0.0, delay=10.0, release=0.0))
    with pytest.raises(ModelError):
        mismatch.worst_column([-5.0], mismatch.Budget(cell=5.0, delay=10.0, release=0.0))


# READ FAILURE

def test_word_failure_without_a_budget_is_the_offsets():
    for split in (20.0, 60.0, 200.0):
        assert mismatch.word_failure(split, 3.0, 9.0) == pytest.approx(read.word_failure(split, 3.0, 9.0),
                                                                      rel=1e-9)


def test_word_failure_with_cells_alone_known_answer():
    spread = mismatch.Budget(cell=12.0, delay=0.0, release=0.0)
    bit = norm.sf(60.0 / 15.0)   # offset 9 mV and cell 12 mV in quadrature
    assert mismatch.word_failure(60.0, 0.0, 9.0, spread) == pytest.approx(1 - (1 - bit) ** 16, rel=1e-6)
    assert mismatch.word_failure(0.0, 0.0, 9.0, spread) == pytest.approx(1 - 0.5 ** 16)


def test_word_failure_takes_the_worse_polarity_either_way():
    spread = mismatch.Budget(cell=12.0, delay=0.0, release=0.0)
    high = mismatch.word_failure(60.0, 6.0, 9.0, spread)
    low = mismatch.word_failure(60.0, -6.0, 9.0, spread)
    assert high == pytest.approx(low, rel=1e-9)
    assert high == pytest.approx(1 - (1 - norm.sf(54.0 / 15.0)) ** 16, rel=1e-6)


def test_word_failure_with_a_shared_offset_against_sampling():
    spread = mismatch.Budget(cell=10.0, delay=20.0, release=0.0)
    random = np.random.default_rng(3)
    dies = 400000
    split = 40 + random.normal(0, 20, (dies, 1)) + random.normal(0, 10, (dies, 16))
    offset = random.normal(5, 9, (dies, 16))
    sampled = (offset > split).any(axis=1).mean()
    assert mismatch.word_failure(40.0, 5.0, 9.0, spread) == pytest.approx(sampled, rel=0.02)


def test_word_failure_far_out_in_the_shared_tail():
    # a split of 12 sigmas of the shared part fails on dies far in its tail; the integral must reach
    spread = mismatch.Budget(cell=1.0, delay=20.0, release=0.0)
    expected = norm.sf(240.0 / 20.0)   # the shared offset alone takes the split under zero
    assert mismatch.word_failure(240.0, 0.0, 1.0, spread) == pytest.approx(expected, rel=0.05)


def test_word_failure_needs_an_offset_sigma():
    with pytest.raises(ModelError):
        mismatch.word_failure(50.0, 0.0, 0.0)


# PREDICTION WITH A SPREAD

def window(**change):
    values = dict(code=1, split_mv=1200.0, cell_mv=60.0, delay_ns=0.02, delay_mv=30.0, release_mv=40.0)
    values.update(change)
    return predict.Window(**values)


def spread(**change):
    values = dict(cell_split_mv=[10.0 * (code + 1) for code in range(8)], window=window())
    values.update(change)
    return predict.Spread(**values)


def test_slope_is_the_cell_current_over_the_line():
    # 25 uA into 25 fF with the word line up is 1 V/ns
    assert predict.slope(parameters(), 1) == pytest.approx(1000.0, rel=0.01)


def test_budgets_hold_the_windows_fractions_at_its_code():
    params = parameters(spread=spread())
    split = predict.split_at(params, 1)            # 1400 mV, against the window's 1200
    at_one = predict.budgets(params)[1]
    assert at_one.cell == pytest.approx(60.0 * split / 1200, rel=1e-6)
    assert at_one.delay == pytest.approx(30.0 * split / 1200, rel=1e-6)
    assert at_one.release == pytest.approx(40.0 * split / 1200, rel=1e-6)


def test_budgets_follow_the_model_at_other_codes():
    params = parameters(spread=spread())
    spreads = predict.budgets(params)
    # the cells go with the model's own cell sigma; the shared part with slope times delay,
    # and the slope is the same at every code here, so the delay's 0.8 ns against 0.6 ns
    assert spreads[3].cell / spreads[1].cell == pytest.approx(40.0 / 20.0)
    assert spreads[3].delay / spreads[1].delay == pytest.approx(0.8 / 0.6, rel=0.01)
    assert spreads[3].release / spreads[1].release == pytest.approx(0.8 / 0.6, rel=0.01)


def test_budgets_need_a_spread():
    with pytest.raises(ModelError):
        predict.budgets(parameters())


@pytest.mark.parametrize("change", [{"cell_split_mv": [10.0] * 7}, {"window": window(code=8)}])
def test_spread_is_checked(change):
    with pytest.raises(ModelError):
        spread(**change)


def test_window_budget():
    assert window().budget() == mismatch.Budget(cell=60.0, delay=30.0, release=40.0)


def test_cell_split_sigmas_from_stacked_tables():
    tables = [gated_currents(cell=25e-6 * scale) for scale in (0.9, 1.0, 1.1)]
    params = parameters()
    sigmas = predict.cell_split_sigmas(params, blocks.stack(tables))
    splits = [row.split_mv for row in predict.table(params)]
    assert sigmas == pytest.approx([0.1 * value for value in splits], rel=0.01)
    stacked = predict.split_at(params, 7, blocks.stack(tables))
    assert stacked == pytest.approx([0.9 * splits[7], splits[7], 1.1 * splits[7]], rel=0.01)


def test_rows_carry_both_failures():
    plain = predict.table(parameters())
    with_spread = predict.table(parameters(spread=spread(window=window(cell_mv=300.0))))
    for before, after in zip(plain, with_spread):
        assert before.p_fail_word == before.p_fail_offset and before.budget is None
        assert after.p_fail_offset == pytest.approx(before.p_fail_word)
        assert after.p_fail_word > after.p_fail_offset


def test_recorded_split_known_answer():
    # a word line at VDD from 0.1 ns, 25 uA into 25 fF: 1 V/ns for 0.4 ns
    edges = predict.Edges(np.array([0.0, 0.1, 0.101, 3.0]), np.array([0.0, 0.0, 1.2, 1.2]), np.full(4, 1.2))
    lines = [(25e-15, 0.0), (25e-15, 0.0)]
    assert read.recorded_split(0.5, edges, gated_currents(), lines) == pytest.approx(0.4, rel=0.01)
    assert read.recorded_split(0.5, edges, gated_currents(), [(25e-15, 0.0), (50e-15, 0.0)]) == pytest.approx(
        0.2, rel=0.01)


def test_parts_of_a_sigma():
    causes = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    rest = np.array([0.5, -0.5, 0.0, -0.5, 0.5])
    slope, part, remainder = mismatch.parts(3.0 * causes + rest, causes)
    assert slope == pytest.approx(3.0)
    assert part == pytest.approx(3.0 * math.sqrt(2.5))
    assert remainder == pytest.approx(mismatch.sigma(rest))
    falling, part, _ = mismatch.parts(-2.0 * causes, causes)
    assert falling == pytest.approx(-2.0) and part == pytest.approx(2.0 * math.sqrt(2.5))
    with pytest.raises(ModelError):
        mismatch.parts([1.0, 2.0, 3.0], [1.0, 1.0, 1.0])
    with pytest.raises(ModelError):
        mismatch.parts([1.0, 2.0, 3.0], [1.0, 2.0, 3.0, 4.0])


# BLOCK OUTPUTS

def test_stack_keeps_each_sample():
    stacked = blocks.stack([flat_currents(10e-6), flat_currents(30e-6)])
    assert stacked.cell_at(np.zeros(2), 1.2) == pytest.approx([10e-6, 30e-6])
    assert stacked.cell_at(np.array([0.1, 0.3]), 0.6) == pytest.approx([10e-6, 30e-6])


def test_stack_needs_one_grid():
    other = flat_currents()
    other.levels = other.levels * 2
    with pytest.raises(ModelError):
        blocks.stack([flat_currents(), other])
    with pytest.raises(ModelError):
        blocks.stack([])


TIMES = "sample 1 7.0E-10 5.3E-10\nsample 2 7.5e-10 5.4e-10\n"


def test_timing_samples_known_answer():
    times = blocks.timing_samples("noise\n" + TIMES, 2)
    assert times["delay"] == pytest.approx([0.70, 0.75])
    assert times["seq"] == pytest.approx([0.53, 0.54])


@pytest.mark.parametrize("text", ["", TIMES.splitlines()[0], TIMES + TIMES.splitlines()[1],
                                  TIMES.replace("7.0E-10", "x"), TIMES.replace("5.3E-10", "-5.3E-10"),
                                  TIMES.replace(" 5.4e-10", ""), TIMES.replace("sample 2", "sample 3")])
def test_bad_timing_samples_fail(text):
    with pytest.raises(ModelError):
        blocks.timing_samples(text, 2)


def write_window(path, rows):
    path.write_text("".join(" ".join(f"{value:.6e}" for point in row for value in point) + "\n"
                            for row in rows))


def test_window_starts_at_the_atr_fall(tmp_path):
    # wrdata repeats the scale before each of ATR, word line and PRE_N
    times = [0.0, 1.0e-9, 1.1e-9, 1.5e-9]
    atr = [1.2, 1.2, 0.0, 0.0]
    rows = [[(t, a), (t, w), (t, 1.2)] for t, a, w in zip(times, atr, [0.0, 0.0, 0.3, 1.0])]
    write_window(tmp_path / "window.txt", rows)
    after, wordline, precharge = blocks.window(tmp_path / "window.txt", 1.2)
    # ATR crosses 0.6 V halfway from 1.0 to 1.1 ns
    assert after == pytest.approx([0.05, 0.45])
    assert wordline == pytest.approx([0.3, 1.0])


def test_window_needs_atr_to_fall(tmp_path):
    rows = [[(t, 1.2), (t, 0.0), (t, 1.2)] for t in (0.0, 1e-9, 2e-9)]
    write_window(tmp_path / "high.txt", rows)
    with pytest.raises(ModelError):
        blocks.window(tmp_path / "high.txt", 1.2)
    rows = [[(t, 0.0), (t, 0.0), (t, 1.2)] for t in (0.0, 1e-9, 2e-9)]
    write_window(tmp_path / "low.txt", rows)
    with pytest.raises(ModelError):
        blocks.window(tmp_path / "low.txt", 1.2)
    with pytest.raises(ModelError):
        blocks.window(tmp_path / "missing.txt", 1.2)


# BUDGET REPORT

FIGURES = dict(trim_code=1, split_model_mv=244, t_access_ns=4.1, step_ns=0.06, cell_samples=128,
               delay_samples=64, i_cell_sigma_pct=4.5, delay_sigma_ps=25, access_sigma_ps=26,
               window_split_mv=195, split_cell_sigma_mv=17, split_delay_sigma_mv=40,
               split_release_sigma_mv=8, p_fail_kept=1e-4, p_fail_offset_kept=1e-120)
AT_THREE = dict(window_split_mv_c3=300, split_cell_sigma_mv_c3=20, split_delay_sigma_mv_c3=30,
                split_release_sigma_mv_c3=6)


def write_run(folder, corner, figures=None):
    place = folder / corner / "spec" / "model" / corner
    place.mkdir(parents=True)
    (place / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in (figures or FIGURES).items()))


def test_budget_reads_a_run(tmp_path):
    write_run(tmp_path, "fs_hot", dict(FIGURES, **AT_THREE))
    figures, windows = budget.read_run(tmp_path, "fs_hot")
    assert figures["delay_sigma_ps"] == 25
    assert windows[1] == (195, mismatch.Budget(cell=17, delay=40, release=8))
    assert windows[3] == (300, mismatch.Budget(cell=20, delay=30, release=6))


def test_budget_fails_on_a_missing_or_garbled_run(tmp_path):
    with pytest.raises(ModelError):
        budget.read_run(tmp_path, "fs_hot")
    short = dict(FIGURES)
    del short["p_fail_kept"]
    write_run(tmp_path, "tt", short)
    with pytest.raises(ModelError):
        budget.read_run(tmp_path, "tt")
    write_run(tmp_path, "ss_cold", dict(FIGURES, split_cell_sigma_mv="x"))
    with pytest.raises(ModelError):
        budget.read_run(tmp_path, "ss_cold")
    partial = dict(FIGURES, **AT_THREE)
    del partial["split_release_sigma_mv_c3"]
    write_run(tmp_path, "ff_hot", partial)
    with pytest.raises(ModelError):
        budget.read_run(tmp_path, "ff_hot")
    write_run(tmp_path, "sf_cold", dict(FIGURES, split_cell_sigma_mv=0))
    with pytest.raises(ModelError):
        budget.read_run(tmp_path, "sf_cold")


def test_budget_replicas_average_their_share():
    spread = mismatch.Budget(cell=19.0, delay=24.0, release=5.0)
    assert budget.averaged(spread, 1.0, 1).delay == pytest.approx(24.0)
    assert budget.averaged(spread, 1.0, 4).delay == pytest.approx(12.0)
    assert budget.averaged(spread, 0.0, 4).delay == pytest.approx(24.0)
    assert budget.averaged(spread, 0.5, 2).delay == pytest.approx(24.0 * math.sqrt(0.75))
    assert budget.averaged(spread, 0.5, 2).cell == 19.0 and budget.averaged(spread, 0.5, 2).release == 5.0
    with pytest.raises(ModelError):
        budget.averaged(spread, 1.5, 1)


def test_budget_reads_option():
    assert budget.reads("fs_hot=183.6,214.8") == ("fs_hot", [183.6, 214.8])
    for bad in ("fs_hot=", "nokit=100", "fs_hot=1,x", "fs_hot=-3"):
        with pytest.raises(Exception):
            budget.reads(bad)


def test_budget_report(tmp_path, capsys):
    for corner in ("tt", "ss_cold", "ff_hot", "sf_cold"):
        write_run(tmp_path, corner)
    write_run(tmp_path, "fs_hot", dict(FIGURES, **AT_THREE))
    assert budget.main(["budget.py", str(tmp_path), "--replica-share", "0.9", "--reads", "fs_hot=180,210"]) == 0
    text = capsys.readouterr().out
    assert "replicas in parallel" in text and "Base delay longer" in text
    # two steps from code 1 to code 3 cost two 0.06 ns steps of access at ss_cold
    assert re.search(r"^2 +0\.12 +4\.22 ", text, re.MULTILINE)
    # the replica's part is the delay's times the root of its share
    assert f"{40 * math.sqrt(0.9):.1f}" in text and f"{40 * math.sqrt(0.1):.1f}" in text


def test_budget_report_fails_without_every_corner(tmp_path, capsys):
    write_run(tmp_path, "fs_hot")
    assert budget.main(["budget.py", str(tmp_path)]) == 1
