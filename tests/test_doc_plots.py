import sys
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "doc"
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "tests"))

import plots  # noqa: E402
from test_snm import SWEEP, inverter, write_sweep  # noqa: E402

VDD = 1.08
NS = 1e-9
PREVIOUS = 0xAAAA
READ = 0x5555


# KNOWN TRANSIENT
# A read at 1 ns, then the read timed here: address bits fall at 4.0 to 4.3 ns, every Q
# bit moves with a 0.2 ns ramp centred 1.5 ns later, bit 6 last at 7.8 ns.

def ramp(t, start, stop, centre):
    return start + (stop - start) * np.clip((t - centre + 0.1 * NS) / (0.2 * NS), 0, 1)


def transient(address_order=range(4), q6_centre=7.8):
    t = np.linspace(0, 10 * NS, 5001)
    wave = {"time": t, "v(ce)": np.full_like(t, VDD)}
    for k, bit in enumerate(address_order):
        wave[f"v(a{bit})"] = ramp(t, 0.0, VDD, 1 * NS) - ramp(t, 0.0, VDD, (4.0 + 0.1 * k) * NS)
    for bit in range(16):
        before, after = (PREVIOUS >> bit) & 1, (READ >> bit) & 1
        centre = q6_centre if bit == 6 else 5.5 + 0.05 * bit
        wave[f"v(q{bit})"] = VDD * ramp(t, before, after, centre * NS)
    return wave


def test_last_read_is_timed_from_the_latest_address_edge():
    edge, stop, vdd, previous, expected, access = plots.last_read(transient())
    assert edge == pytest.approx(4.3 * NS, abs=5e-12)
    assert stop == pytest.approx(10 * NS)
    assert vdd == pytest.approx(VDD)
    assert (previous, expected) == (PREVIOUS, READ)
    assert access == pytest.approx(3.5 * NS, abs=5e-12)


def test_last_read_with_the_address_bits_in_the_other_order():
    edge, *_, access = plots.last_read(transient(address_order=[3, 2, 1, 0]))
    assert edge == pytest.approx(4.3 * NS, abs=5e-12)
    assert access == pytest.approx(3.5 * NS, abs=5e-12)


def test_last_read_with_another_bit_last():
    *_, access = plots.last_read(transient(q6_centre=6.0))
    assert access == pytest.approx((5.5 + 0.05 * 15 - 4.3) * NS, abs=5e-12)


def test_last_read_with_an_undecided_q_fails():
    wave = transient()
    wave["v(q3)"] = np.full_like(wave["time"], VDD / 2)
    with pytest.raises(plots.PlotError):
        plots.last_read(wave)


def test_last_read_with_ce_low_or_a_missing_pin_fails():
    wave = transient()
    wave["v(ce)"] = np.zeros_like(wave["time"])
    with pytest.raises(plots.PlotError):
        plots.last_read(wave)
    wave = transient()
    del wave["v(q15)"]
    with pytest.raises(plots.PlotError):
        plots.last_read(wave)


@pytest.mark.parametrize("raw", [CASES / "truncated.raw", CASES / "none.raw"])
def test_read_of_a_truncated_or_missing_raw_file_fails(tmp_path, raw):
    png = tmp_path / "read.png"
    assert plots.main(["read", str(raw), str(png), "--run", "test"]) == 1
    assert not png.exists()


# BUTTERFLY

def sweeps(tmp_path, thresholds):
    paths = []
    for number, threshold in enumerate(thresholds, start=1):
        folder = tmp_path / f"fs_hot_sample_{number}"
        folder.mkdir()
        paths.append(write_sweep(folder / "snm_sweep.txt", inverter(threshold, 1000.0), inverter(0.5, 1000.0)))
    return paths


@pytest.mark.parametrize("thresholds, worst", [((0.45, 0.3), 2), ((0.3, 0.45), 1)])
def test_worst_sample_in_both_orders(tmp_path, thresholds, worst):
    nominal = write_sweep(tmp_path / "nominal.txt", inverter(0.5, 4.0), inverter(0.5, 4.0))
    first, samples = plots.read_butterflies(nominal, sweeps(tmp_path, thresholds))
    assert first[3] == pytest.approx(0.375, abs=2e-3)
    chosen = plots.worst_sample(samples)
    assert chosen[4] == worst
    assert chosen[3] == pytest.approx(0.3, abs=3e-3)


def test_butterfly_with_a_truncated_sample_fails(tmp_path):
    nominal = write_sweep(tmp_path / "nominal.txt", inverter(0.5, 4.0), inverter(0.5, 4.0))
    paths = sweeps(tmp_path, (0.45, 0.3))
    paths[1].write_text("\n".join(paths[1].read_text().splitlines()[:20]) + "\n")
    png = tmp_path / "butterfly.png"
    assert plots.main(["butterfly", str(png), "--run", "test", "--nominal", str(nominal)]
                      + [str(path) for path in paths]) == 1
    assert not png.exists()


# CURVES AGAINST CODE

def test_model_table_by_corner_sorted_by_code():
    table = plots.read_table(CASES / "model.csv", plots.MODEL_COLUMNS)
    assert list(table) == ["ss_cold", "tt"]
    assert list(table["ss_cold"]["code"]) == [0, 1, 2]
    assert list(table["ss_cold"]["split_mv"]) == [280, 330, 380]
    assert list(table["ss_cold"]["access_ns"]) == [4.05, 4.10, 4.16]
    assert list(table["tt"]["p_fail_word"]) == [1e-5, 1e-10, 0]


def test_transistor_table_in_the_other_row_order(tmp_path):
    lines = (CASES / "transistors.csv").read_text().splitlines()
    path = tmp_path / "transistors.csv"
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    for source in (CASES / "transistors.csv", path):
        table = plots.read_table(source, plots.TRANSISTOR_COLUMNS)
        assert list(table["ss_cold"]["split_mv"]) == [291, 345, 390]
        assert list(table["ss_cold"]["access_ns"]) == [4.05, 4.11, 4.16]


@pytest.mark.parametrize("old, new", [
    ("corner,code,split_mv,access_ns,p_fail_word", "corner,code,split_mv,access_ns"),
    ("ss_cold,1,330", "ss_cold,9,330"),
    ("ss_cold,1,330", "ss_cold,0,330"),
    ("ss_cold,1,330", "ss_cold,1.5,330"),
    ("4.10,1e-9", "4.10,2"),
    ("4.10,1e-9", "inf,1e-9"),
    ("4.10,1e-9", "4.10"),
    ("tt,0,200", ",0,200"),
    ("tt,0,200", "tt,0,-200"),
])
def test_garbled_model_table_fails(tmp_path, old, new):
    text = (CASES / "model.csv").read_text()
    assert old in text
    path = tmp_path / "model.csv"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(plots.PlotError):
        plots.read_table(path, plots.MODEL_COLUMNS)


def test_missing_or_empty_table_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_table(tmp_path / "none.csv", plots.MODEL_COLUMNS)
    path = tmp_path / "empty.csv"
    path.write_text("corner,code,split_mv,access_ns\n")
    with pytest.raises(plots.PlotError):
        plots.read_table(path, plots.TRANSISTOR_COLUMNS)


def test_transistor_corner_without_a_model_curve_fails(tmp_path):
    path = tmp_path / "transistors.csv"
    path.write_text("corner,code,split_mv,access_ns\nff_hot,0,204,2.05\n")
    assert plots.main(["code", str(CASES / "model.csv"), str(path), str(tmp_path / "code.png"),
                       "--run", "test"]) == 1


# IMAGES

@pytest.mark.parametrize("arguments", [
    ["code", str(CASES / "model.csv"), str(CASES / "transistors.csv")],
    ["failure", str(CASES / "model.csv")],
    ["timing"],
])
def test_images_are_small(tmp_path, arguments):
    png = tmp_path / "plot.png"
    assert plots.main(arguments + [str(png), "--run", "test"]) == 0
    height, width, _ = matplotlib.image.imread(png).shape
    assert 560 <= width <= 640 and 360 <= height <= 450
    assert png.stat().st_size < 80_000


# WAKE

def wake_transient(ce_rise=21.0):
    """RET falls at 1 ns; 2 mA from VDD at 5 ns while waking and 6 mA in a read at 25 ns."""
    t = np.linspace(0, 40 * NS, 4001)
    current = np.where(np.abs(t - 5 * NS) < 0.5 * NS, 2e-3, 0.1e-3)
    current = np.where(np.abs(t - 25 * NS) < 0.5 * NS, 6e-3, current)
    wave = {"time": t, "v(ret)": VDD - ramp(t, 0.0, VDD, 1 * NS), "v(ce)": ramp(t, 0.0, VDD, ce_rise * NS),
            "v(xdut.vddp)": ramp(t, 0.0, VDD, 6 * NS), "v(xdut.vddar)": np.full_like(t, VDD),
            "v(xdut.clamp)": VDD - ramp(t, 0.0, VDD, 10 * NS), "i(vdd)": -current}
    for bit in range(16):
        wave[f"v(q{bit})"] = np.zeros_like(t)
    return wave


def test_wake_peak_is_before_ce_rises():
    vdd, access, peak = plots.wake_window(wake_transient(), 35.0)
    assert vdd == pytest.approx(VDD)
    assert access == pytest.approx(21 * NS, abs=0.02 * NS)
    assert peak == pytest.approx(2.0)


def test_wake_peak_takes_a_read_once_ce_rises_earlier():
    assert plots.wake_window(wake_transient(ce_rise=30.0), 35.0)[2] == pytest.approx(6.0)


def test_wake_without_the_clamp_or_ce_rising_fails():
    wave = wake_transient()
    del wave["v(xdut.clamp)"]
    with pytest.raises(plots.PlotError, match="clamp"):
        plots.wake_window(wave, 35.0)
    with pytest.raises(plots.PlotError, match="CE does not rise"):
        plots.wake_window(wake_transient(ce_rise=38.0), 35.0)


def test_wake_of_a_missing_raw_file_fails(tmp_path):
    png = tmp_path / "wake.png"
    assert plots.main(["wake", str(CASES / "none.raw"), str(png), "--run", "test"]) == 1
    assert not png.exists()
