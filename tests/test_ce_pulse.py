import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ce_pulse  # noqa: E402

VDD = 1.2
NS = 1e-9
T = np.linspace(0, 10 * NS, 10001)


def pulse(t, rise, fall, high=VDD, low=0.0, edge=0.1):
    """A trapezoid from low to high, its 50% points at rise and fall (ns), edges of `edge` ns."""
    up = np.clip((t / NS - (rise - edge / 2)) / edge, 0, 1)
    down = np.clip((t / NS - (fall - edge / 2)) / edge, 0, 1)
    return low + (high - low) * (up - down)


def macro_wave(ce_low=(2.0, 2.3), atr=(2.1, 3.3), atr_peak=VDD, wlen=None):
    wave = {"time": T, "v(ce)": VDD - pulse(T, *ce_low)}
    wave["v(xdut.atr)"] = pulse(T, *atr, high=atr_peak)
    wave["v(xdut.wlen)"] = np.zeros_like(T) if wlen is None else wlen
    return wave


# TIME ABOVE A LEVEL

def test_time_above_is_the_width_at_the_level():
    v = pulse(T, 2.0, 3.0)
    assert ce_pulse.time_above(T, v, VDD / 2, 1.0 * NS, 5.0 * NS) == pytest.approx(1.0 * NS, abs=1e-12)


def test_time_above_counts_only_the_window():
    v = pulse(T, 2.0, 3.0)
    assert ce_pulse.time_above(T, v, VDD / 2, 2.5 * NS, 5.0 * NS) == pytest.approx(0.5 * NS, abs=1e-12)
    assert ce_pulse.time_above(T, v, VDD / 2, 1.0 * NS, 2.25 * NS) == pytest.approx(0.25 * NS, abs=1e-12)


def test_time_above_a_level_the_pulse_never_reaches_is_zero():
    v = pulse(T, 2.0, 3.0, high=0.4)
    assert ce_pulse.time_above(T, v, VDD / 2, 1.0 * NS, 5.0 * NS) == 0.0


# ONE PULSE

def test_pulse_response_of_a_full_atr_pulse():
    wave = macro_wave(wlen=pulse(T, 3.5, 4.4))
    response = ce_pulse.pulse_response(wave, 1.5 * NS, 6.0 * NS, VDD)
    assert response["ce_low_ns"] == pytest.approx(0.3, abs=1e-3)
    assert response["atr_high_ns"] == pytest.approx(1.2, abs=1e-3)
    assert response["atr_peak_v"] == pytest.approx(VDD, abs=1e-6)
    assert response["wlen_min_v"] == pytest.approx(0.0, abs=1e-6)
    assert response["wlen_max_v"] == pytest.approx(VDD, abs=1e-6)
    assert ce_pulse.runts([response], VDD) == 0


def test_pulse_response_of_an_address_pulse_high():
    wave = macro_wave(atr=(2.3, 3.5), wlen=pulse(T, 3.7, 4.6))
    wave["v(a0)"] = pulse(T, 2.0, 2.2)
    response = ce_pulse.pulse_response(wave, 1.5 * NS, 6.0 * NS, VDD, pin="a0", polarity="high")
    assert response["a0_high_ns"] == pytest.approx(0.2, abs=1e-3)
    assert response["atr_high_ns"] == pytest.approx(1.2, abs=1e-3)
    low = ce_pulse.pulse_response(wave, 1.5 * NS, 6.0 * NS, VDD, pin="a0", polarity="low")
    assert low["a0_low_ns"] == pytest.approx(4.3, abs=1e-3)


def test_a_polarity_that_is_neither_low_nor_high_fails():
    with pytest.raises(ValueError):
        ce_pulse.pulse_response(macro_wave(), 1.5 * NS, 6.0 * NS, VDD, polarity="rising")


def test_pulse_response_shows_a_runt():
    wave = macro_wave(atr_peak=0.47, wlen=VDD - pulse(T, 2.2, 2.7, high=0.45))
    response = ce_pulse.pulse_response(wave, 1.5 * NS, 6.0 * NS, VDD)
    assert response["atr_peak_v"] == pytest.approx(0.47, abs=1e-6)
    assert response["atr_high_ns"] == 0.0
    assert response["wlen_min_v"] == pytest.approx(VDD - 0.45, abs=1e-6)
    assert ce_pulse.runts([response], VDD) == 1


@pytest.mark.parametrize("order", ["higher first", "higher last"])
def test_pulse_response_takes_the_highest_and_lowest_of_two_bumps(order):
    first, second = (0.9, 0.3) if order == "higher first" else (0.3, 0.9)
    wlen = pulse(T, 2.5, 2.8, high=first) + pulse(T, 4.0, 4.3, high=second)
    wave = macro_wave(wlen=0.2 + wlen)
    response = ce_pulse.pulse_response(wave, 1.5 * NS, 6.0 * NS, VDD)
    assert response["wlen_max_v"] == pytest.approx(1.1, abs=1e-6)
    assert response["wlen_min_v"] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("order", ["runt first", "runt last"])
def test_runts_counts_every_pulse_between_the_rails(order):
    clean = {"atr_peak_v": VDD, "wlen_min_v": 0.0, "wlen_max_v": VDD}
    none = {"atr_peak_v": 0.02, "wlen_min_v": 0.0, "wlen_max_v": 0.01}
    runt = {"atr_peak_v": VDD, "wlen_min_v": 0.0, "wlen_max_v": 0.7}
    responses = [runt, clean, none] if order == "runt first" else [clean, none, runt]
    assert ce_pulse.runts(responses, VDD) == 1


def test_a_missing_waveform_fails():
    wave = macro_wave()
    del wave["v(xdut.wlen)"]
    with pytest.raises(KeyError):
        ce_pulse.pulse_response(wave, 1.5 * NS, 6.0 * NS, VDD)


@pytest.mark.parametrize("fault", ["nan", "time", "shape", "window"])
def test_a_garbled_waveform_fails(fault):
    wave = macro_wave()
    start, stop = 1.5 * NS, 6.0 * NS
    if fault == "nan":
        wave["v(xdut.atr)"][5000] = np.nan
    elif fault == "time":
        wave["time"] = T.copy()
        wave["time"][3000] = wave["time"][2999]
    elif fault == "shape":
        wave["v(xdut.atr)"] = wave["v(xdut.atr)"][:-1]
    else:
        stop = 12 * NS
    with pytest.raises(ValueError):
        ce_pulse.pulse_response(wave, start, stop, VDD)


# STIMULUS

def test_program_pulses_ce_for_each_width_then_moves_the_address_inside_the_minimum():
    program, windows = ce_pulse.program_for(1.2, widths=(0.1, 0.2), minimum=0.3)
    assert [name for name, _, _ in windows] == ["100ps", "200ps", "minimum"]
    for (name, start, _), width in zip(windows, (0.1, 0.2, 0.3)):
        assert program.level("CE", start - 0.01) == 1
        assert program.level("CE", start + 0.01) == 0
        assert program.level("CE", start + width - 0.01) == 0
        assert program.level("CE", start + width + 0.01) == 1
    last_start = windows[-1][1]
    assert program.word_at(last_start + 0.1) == 0 and program.word_at(last_start + 0.2) == 15
    last = program.ops[-1]
    assert (last.address, last.expected, last.pins) == (15, 0xAAAA, ("CE",))
    assert all(op.expected == 0x5555 for op in program.ops[:-1])


def test_program_runs_past_its_last_window():
    program, windows = ce_pulse.program_for(1.2)
    assert program.ops[-1].end == windows[-1][2]
    assert program.stop >= windows[-1][2] + 0.1
