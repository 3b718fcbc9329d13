import sys

import numpy as np

import waves
from macro import (CHECKERBOARD, INVERSE, Op, Program, corner_from_env, figure, figure_cpu, judge,
                   macro_session, run_bench)
from sequences import cycle

WIDTHS = (0.1, 0.2, 0.3)   # ns, CE low pulses with the macro idle
MINIMUM = 0.3              # ns, the shortest CE low the macro is specified for
RUNT = (0.1, 0.9)          # fractions of VDD; a peak between them is neither none nor full
STORED_WORD = 15           # holds the inverse of every other word
CODE = 4                   # passes at every corner, with time to spare in the cycle


# MEASUREMENT

def _window(t, v, start, stop):
    """The samples of v inside [start, stop] with both ends interpolated in."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or len(t) < 2:
        raise ValueError(f"waveform of shape {v.shape} against time of shape {t.shape}")
    if not np.all(np.isfinite(v)):
        raise ValueError("non-finite value in the waveform")
    if not np.all(np.diff(t) > 0):
        raise ValueError("time is not strictly increasing")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is outside the data ({t[0]:g} to {t[-1]:g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    return times, np.interp(times, t, v)


def time_above(t, v, level, start, stop):
    """Seconds that v spends above level in [start, stop], linear between samples."""
    times, values = _window(t, v, start, stop)
    above = values > level
    change = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - values[change]) / (values[change + 1] - values[change])
    cuts = times[change] + fraction * (times[change + 1] - times[change])
    edges = np.sort(np.concatenate((times, cuts)))
    middles = (edges[1:] + edges[:-1]) / 2
    return float(np.sum(np.diff(edges)[np.interp(middles, times, values) > level]))


def pulse_response(wave, start, stop, vdd, pin="ce", polarity="low"):
    """What one pulse on pin did in [start, stop]: its width at the pin, ATR and WLEN. polarity
    is the pulse's level, low for CE and high for an address bit that leaves its word and returns."""
    if polarity not in ("low", "high"):
        raise ValueError(f"polarity {polarity!r} is neither low nor high")
    t = wave["time"]
    _, atr = _window(t, wave["v(xdut.atr)"], start, stop)
    _, wlen = _window(t, wave["v(xdut.wlen)"], start, stop)
    high = time_above(t, wave[f"v({pin})"], vdd / 2, start, stop)
    return {
        f"{pin}_{polarity}_ns": (high if polarity == "high" else stop - start - high) * 1e9,
        "atr_peak_v": float(atr.max()),
        "atr_high_ns": time_above(t, wave["v(xdut.atr)"], vdd / 2, start, stop) * 1e9,
        "wlen_min_v": float(wlen.min()),
        "wlen_max_v": float(wlen.max()),
    }


def figure_pulses(wave, windows, vdd, polarity="low"):
    """Each pulse's response as figures named after its window. windows: (name, pin, start,
    stop) in ns."""
    responses = []
    for name, pin, start, stop in windows:
        response = pulse_response(wave, start * 1e-9, stop * 1e-9, vdd, pin=pin, polarity=polarity)
        responses.append(response)
        for key, value in response.items():
            figure(f"{key}_{name}", value)
    return responses


def runts(responses, vdd):
    """Pulses whose ATR peak or WLEN extremes stop between the rails."""
    low, high = RUNT[0] * vdd, RUNT[1] * vdd
    return sum(any(low < response[key] < high for key in ("atr_peak_v", "wlen_min_v", "wlen_max_v"))
               for response in responses)


# STIMULUS

def program_for(vdd, widths=WIDTHS, minimum=MINIMUM, code=CODE):
    """CE rises reading word 0, CE low pulses with the macro idle, then the minimum pulse with the
    address moving to the stored word while CE is low. Returns the program and, for each pulse,
    its name and window in ns."""
    period = cycle(vdd)
    program = Program()
    program.code(0.0, code)
    time = 1.0
    program.drive("CE", time, 1)
    program.add(Op("ce", time, 0, CHECKERBOARD, "CE rising, word 0", ("CE",)))
    time += period
    windows = []
    for width in widths:
        program.drive("CE", time, 0)
        program.drive("CE", time + width, 1)
        program.add(Op("ce", time, 0, CHECKERBOARD, f"CE low {width:g} ns", ("CE",), glitch_free=True))
        windows.append((f"{round(width * 1000):d}ps", time, time + period))
        time += period
    program.drive("CE", time, 0)
    program.address(time + minimum / 2, STORED_WORD)
    program.drive("CE", time + minimum, 1)
    program.add(Op("ce", time, STORED_WORD, INVERSE, f"CE low {minimum:g} ns, address moved while low",
                   ("CE",), after=time + minimum / 2))
    windows.append(("minimum", time, time + period))
    time += period
    program.close(time)
    return program, windows


# BENCH

def main():
    corner = corner_from_env()
    program, windows = program_for(corner.vdd)
    rows = [INVERSE if row == STORED_WORD else CHECKERBOARD for row in range(16)]
    session = macro_session(corner, program, "ce_pulse", background=rows, q_start=INVERSE)
    try:
        session.advance(program.stop)
        wave = session.snapshot()
    finally:
        session.close()

    results = judge(wave, program.ops, corner.vdd, previous=INVERSE)
    for result in results:
        print(f"{result['op'].label}: {result['errors']} wrong, access {result['access']}, "
              f"glitches {result['glitches']}", file=sys.stderr)
    responses = figure_pulses(wave, [(name, "ce", start, stop) for name, start, stop in windows], corner.vdd)
    after = results[-1]
    if after["access"] is None:
        raise ValueError(f"{after['op'].label}: the read after the minimum pulse was not timed")
    figure("minimum_ns", MINIMUM)
    figure("errors_after_minimum", after["errors"])
    figure("t_access_after_minimum_ns", after["access"] * 1e9)
    figure("errors", sum(result["errors"] for result in results))
    figure("glitches", sum(result["glitches"] for result in results))
    figure("runts", runts(responses, corner.vdd))
    figure_cpu()


if __name__ == "__main__":
    run_bench(main, "ce_pulse")
