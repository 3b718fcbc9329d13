import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sample_stats  # noqa: E402


def write_samples(folder, splits, accesses=None):
    accesses = accesses or [3.0] * len(splits)
    for index, (split, access) in enumerate(zip(splits, accesses), start=1):
        sample = folder / f"fs_hot_sample_{index}"
        sample.mkdir()
        (sample / "command.log").write_text(
            f"code 0: 0 wrong bits\ntrim_code = 1\nsplit_mv = {split}\nt_access_ns = {access}\nerrors = 0\n")


def test_spread_has_the_known_mean_and_sample_sigma():
    stats = sample_stats.spread([100.0, 200.0, 300.0])
    assert stats["mean"] == pytest.approx(200.0)
    assert stats["sigma"] == pytest.approx(100.0)
    assert stats["mean_3sigma"] == pytest.approx(-100.0)


@pytest.mark.parametrize("values", [[90.0, 250.0, 140.0], [250.0, 140.0, 90.0]])
def test_least_and_greatest_in_either_order(values):
    stats = sample_stats.spread(values)
    assert (stats["least"], stats["greatest"]) == (90.0, 250.0)


def test_figures_are_read_from_each_sample(tmp_path):
    write_samples(tmp_path, [150.0, 170.0], [3.5, 3.6])
    samples = sample_stats.sample_figures(tmp_path, "fs_hot", 2)
    assert sample_stats.column(samples, "split_mv") == [150.0, 170.0]
    assert sample_stats.column(samples, "t_access_ns") == [3.5, 3.6]


def test_main_prints_mean_minus_three_sigma(tmp_path, capsys):
    write_samples(tmp_path, [100.0, 200.0, 300.0])
    assert sample_stats.main([str(tmp_path), "fs_hot", "3"]) == 0
    assert "split_mv_mean_3sigma = -100" in capsys.readouterr().out


def test_a_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [150.0, 170.0])
    with pytest.raises(sample_stats.StatsError):
        sample_stats.sample_figures(tmp_path, "fs_hot", 3)
    assert sample_stats.main([str(tmp_path), "fs_hot", "3"]) == 1


def test_a_garbled_figure_fails(tmp_path):
    write_samples(tmp_path, [150.0])
    log = tmp_path / "fs_hot_sample_1" / "command.log"
    log.write_text(log.read_text().replace("split_mv = 150.0", "split_mv = 1x5"))
    with pytest.raises(sample_stats.StatsError):
        sample_stats.figures(log)


def test_a_sample_without_the_figure_fails(tmp_path):
    write_samples(tmp_path, [150.0, 170.0])
    log = tmp_path / "fs_hot_sample_2" / "command.log"
    log.write_text("search: ngspice ended\n")
    samples = sample_stats.sample_figures(tmp_path, "fs_hot", 2)
    with pytest.raises(sample_stats.StatsError):
        sample_stats.column(samples, "split_mv")


def test_one_value_has_no_spread():
    with pytest.raises(sample_stats.StatsError):
        sample_stats.spread([120.0])
