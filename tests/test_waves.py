import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import waves  # noqa: E402

VDD = 1.2
NS = 1e-9
WORD_BEFORE = 0x5A0F
WORD_READ = 0x3CF0  # 0x66ff apart: bits 0 to 7, 9, 10, 13 and 14 change


# KNOWN WAVEFORMS
# Each Q bit starts at its level in WORD_BEFORE and toggles at each listed time,
# with a 0.2 ns linear ramp centred on the crossing.

def q_crossings():
    changing = [bit for bit in range(16) if (WORD_BEFORE ^ WORD_READ) >> bit & 1]
    crossings = {bit: [] for bit in range(16)}

    # read 1 at 1 ns, to WORD_READ, bit 14 last at 2.45 ns
    for k, bit in enumerate(changing):
        crossings[bit].append(2.45 if bit == 14 else 1.4 + 0.02 * k)
    crossings[12] += [1.9, 2.2]

    # read 2 at 4 ns, back to WORD_BEFORE, bit 1 right, wrong and right again
    for k, bit in enumerate(changing):
        crossings[bit] += [4.5, 5.0, 5.6] if bit == 1 else [4.4 + 0.02 * k]

    # read 3 at 7 ns, same word, two glitches and a bump under vdd/2
    crossings[8] += [7.5, 7.8]
    crossings[12] += [8.0, 8.3]
    return crossings


def pwl(points):
    return "pwl(" + " ".join(f"{time:.4g}n {value:.4g}" for time, value in points) + ")"


def q_source(bit, times):
    level = VDD * (WORD_BEFORE >> bit & 1)
    points = [(0, level)]
    for time in times:
        points += [(time - 0.1, level), (time + 0.1, VDD - level)]
        level = VDD - level
    if bit == 15:
        points += [(8.4, 0), (8.5, 0.5), (8.6, 0)]
    return f"vq{bit} q{bit} 0 {pwl(points)}"


def deck():
    q_names = " ".join(f"v(q{bit})" for bit in range(16))
    lines = ["waves known answers", ""]
    lines += [q_source(bit, times) for bit, times in q_crossings().items()]
    lines += [
        "",
        ".subckt bitlines p",
        "vbl bl 0 " + pwl([(0, 1.2), (4, 1.2), (5, 1.1)]),
        "vblb blb 0 " + pwl([(0, 1.2), (1, 1.2), (2, 0.9), (2.5, 0.9), (3, 1.2)]),
        "rtie bl p 1k",
        ".ends",
        "xdut tie bitlines",
        "",
        "vdd supply 0 " + pwl([(0, 1.2), (3, 1.2), (3.1, 0.6)]),
        "rload supply 0 1k",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "tran 10p 10n 0 10p",
        f"write waves.raw {q_names} v(xdut.bl) v(xdut.blb) v(supply) i(vdd)",
        "set filetype=ascii",
        f"write waves.txt {q_names} v(xdut.bl) v(xdut.blb) v(supply) i(vdd)",
        "set filetype=binary",
        "write two.raw v(q0) v(q1)",
        "set appendwrite",
        "tran 20p 3n",
        "write two.raw v(supply) i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngspice")
    (folder / "waves.sp").write_text(deck())

    # run in the empty folder with HOME there too, so no .spiceinit is read
    result = subprocess.run(
        ["ngspice", "-b", "waves.sp"], cwd=folder, env={**os.environ, "HOME": str(folder)},
        capture_output=True, text=True, timeout=120,
    )
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "error" not in log.lower(), log
    return folder


@pytest.fixture(scope="module")
def raw(run):
    return waves.load_raw(run / "waves.raw")


@pytest.fixture(scope="module")
def word(raw):
    return raw["time"], [raw[f"v(q{bit})"] for bit in range(16)]


# RAW FILES

def test_raw_names_and_values(raw):
    assert set(raw) == {"time", "v(xdut.bl)", "v(xdut.blb)", "v(supply)", "i(vdd)"} | {
        f"v(q{bit})" for bit in range(16)}
    assert raw["time"][0] == 0 and raw["time"][-1] == pytest.approx(10 * NS, abs=1e-15)
    assert all(len(vector) == len(raw["time"]) for vector in raw.values())


def test_ascii_matches_binary(run, raw):
    text = waves.load_raw(run / "waves.txt")
    assert set(text) == set(raw)
    for name in raw:
        np.testing.assert_allclose(text[name], raw[name], rtol=1e-12, atol=1e-18)


def test_last_plot_is_read(run):
    plot = waves.load_raw(run / "two.raw")
    assert set(plot) == {"time", "v(supply)", "i(vdd)"}
    assert plot["time"][-1] == pytest.approx(3 * NS, abs=1e-15)


def garble(run, tmp_path, old, new):
    data = (run / "waves.raw").read_bytes()
    assert old in data
    path = tmp_path / "garbled.raw"
    path.write_bytes(data.replace(old, new, 1))
    return path


def patch_value(run, tmp_path, row, column, value):
    data = bytearray((run / "waves.raw").read_bytes())
    offset = data.index(b"Binary:\n") + len(b"Binary:\n") + (row * 21 + column) * 8
    data[offset:offset + 8] = np.float64(value).tobytes()
    path = tmp_path / "patched.raw"
    path.write_bytes(bytes(data))
    return path


def test_raw_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such raw file"):
        waves.load_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("cut", [100, 8, 1])
def test_raw_truncated(run, tmp_path, cut):
    data = (run / "waves.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-cut])
    with pytest.raises(ValueError, match="truncated"):
        waves.load_raw(tmp_path / "short.raw")


def test_raw_truncated_in_header(run, tmp_path):
    (tmp_path / "short.raw").write_bytes((run / "waves.raw").read_bytes()[:300])
    with pytest.raises(ValueError):
        waves.load_raw(tmp_path / "short.raw")


def test_ascii_truncated(run, tmp_path):
    lines = (run / "waves.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:-30]) + "\n")
    with pytest.raises(ValueError, match="disagree"):
        waves.load_raw(tmp_path / "short.txt")


def test_raw_trailing_junk(run, tmp_path):
    (tmp_path / "junk.raw").write_bytes((run / "waves.raw").read_bytes() + b"junk")
    with pytest.raises(ValueError):
        waves.load_raw(tmp_path / "junk.raw")


@pytest.mark.parametrize("old, new, message", [
    (b"No. Points:", b"No. Points: lots\nX:", "No. Points"),
    (b"No. Variables: 21", b"No. Variables: 2l", "No. Variables"),
    (b"Variables:\n", b"Variables\n", "can't parse header line"),
    (b"Flags: real", b"Flags: complex", "complex data"),
    (b"Flags: real", b"Flags: rael", "flags"),
    (b"\t0\ttime\t", b"\t0\ttame\t", "no time vector"),
    (b"\t4\tv(q3)", b"\t4\tv(q2)", "twice"),
    (b"\t4\tv(q3)", b"\t5\tv(q3)", "variable line"),
])
def test_raw_broken_header(run, tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        waves.load_raw(garble(run, tmp_path, old, new))


def test_raw_non_finite(run, tmp_path):
    with pytest.raises(ValueError, match=r"non-finite value in v\(q4\)"):
        waves.load_raw(patch_value(run, tmp_path, 5, 5, np.nan))


def test_raw_time_not_increasing(run, tmp_path, raw):
    with pytest.raises(ValueError, match="not strictly increasing"):
        waves.load_raw(patch_value(run, tmp_path, 5, 0, raw["time"][4]))


# CROSSINGS AND VALUES

def test_crossing_known_times(word):
    t, q = word
    assert waves.crossing(t, q[0], VDD / 2, "fall", 0) == pytest.approx(1.4 * NS, abs=1e-12)
    assert waves.crossing(t, q[0], VDD / 2, "rise", 0) == pytest.approx(4.4 * NS, abs=1e-12)
    assert waves.crossing(t, q[0], VDD / 2, "either", 0) == pytest.approx(1.4 * NS, abs=1e-12)
    assert waves.crossing(t, q[0], 0.3, "fall", 0) == pytest.approx(1.45 * NS, abs=1e-12)
    assert waves.crossing(t, q[1], VDD / 2, "fall", 4.6 * NS) == pytest.approx(5.0 * NS, abs=1e-12)
    assert waves.crossing(t, q[1], VDD / 2, "rise", 4.6 * NS) == pytest.approx(5.6 * NS, abs=1e-12)


def test_crossing_window(word):
    t, q = word
    assert waves.crossing(t, q[0], VDD / 2, "fall", 1.5 * NS) is None
    assert waves.crossing(t, q[0], VDD / 2, "rise", 0, stop=4.0 * NS) is None
    assert waves.crossing(t, q[0], VDD / 2, "rise", 0, stop=4.5 * NS) == pytest.approx(4.4 * NS, abs=1e-12)
    assert waves.crossing(t, q[15], VDD / 2, "either", 0) is None


def test_crossing_bad_input(word):
    t, q = word
    with pytest.raises(ValueError):
        waves.crossing(t, q[0], VDD / 2, "up", 0)
    with pytest.raises(ValueError):
        waves.crossing(t, q[0], VDD / 2, "rise", -1 * NS)
    with pytest.raises(ValueError):
        waves.crossing(t, q[0], VDD / 2, "rise", 0, stop=11 * NS)
    with pytest.raises(ValueError):
        waves.crossing(t, q[0][:-1], VDD / 2, "rise", 0)
    with pytest.raises(ValueError):
        waves.crossing(t[::-1], q[0], VDD / 2, "rise", 0)


def test_value_at(word):
    t, q = word
    assert waves.value_at(t, q[0], 1.35 * NS) == pytest.approx(0.9, abs=1e-6)
    assert waves.value_at(t, q[0], 1.45 * NS) == pytest.approx(0.3, abs=1e-6)
    with pytest.raises(ValueError):
        waves.value_at(t, q[0], 10.1 * NS)
    with pytest.raises(ValueError):
        waves.value_at(t, q[0], -0.1 * NS)


def test_split_signs(raw):
    t, bl, blb = raw["time"], raw["v(xdut.bl)"], raw["v(xdut.blb)"]
    assert waves.split_at(t, bl, blb, 1.6 * NS, 1) == pytest.approx(0.18, abs=1e-6)
    assert waves.split_at(t, bl, blb, 1.6 * NS, 0) == pytest.approx(-0.18, abs=1e-6)
    assert waves.split_at(t, bl, blb, 4.5 * NS, 0) == pytest.approx(0.05, abs=1e-6)
    assert waves.split_at(t, bl, blb, 4.5 * NS, 1) == pytest.approx(-0.05, abs=1e-6)
    with pytest.raises(ValueError):
        waves.split_at(t, bl, blb, 4.5 * NS, 2)
    with pytest.raises(ValueError):
        waves.split_at(t, bl, blb, 11 * NS, 1)


# WORDS

def test_logic_level():
    assert waves.logic_level(0.85, VDD) == 1
    assert waves.logic_level(0.83, VDD) is None
    assert waves.logic_level(0.37, VDD) is None
    assert waves.logic_level(0.35, VDD) == 0
    assert waves.logic_level(0.0, VDD) == 0
    with pytest.raises(ValueError):
        waves.logic_level(float("nan"), VDD)


def test_word_errors(word):
    t, q = word
    assert waves.word_errors(t, q, 3 * NS, WORD_READ, VDD) == 0
    assert waves.word_errors(t, q, 3 * NS, WORD_BEFORE, VDD) == 12
    assert waves.word_errors(t, q, 3 * NS, WORD_READ ^ 0x0001, VDD) == 1
    assert waves.word_errors(t, q, 3 * NS, WORD_READ ^ 0x8000, VDD) == 1
    assert waves.word_errors(t, q, 3 * NS, WORD_READ ^ 0x8003, VDD) == 3
    assert waves.word_errors(t, q, 3 * NS, 0x0F3C, VDD) == 8  # WORD_READ with bit order reversed
    assert waves.word_errors(t, q, 6.5 * NS, WORD_BEFORE, VDD) == 0


def test_word_errors_undecided_bit(word):
    t, q = word

    # at 1.9 ns bit 12 sits at vdd/2 and bit 14 has not changed yet
    assert waves.word_errors(t, q, 1.9 * NS, WORD_READ, VDD) == 2
    assert waves.word_errors(t, q, 1.9 * NS, WORD_READ ^ 0x1000, VDD) == 2


def test_word_errors_bad_input(word):
    t, q = word
    with pytest.raises(ValueError):
        waves.word_errors(t, q[:15], 3 * NS, WORD_READ, VDD)
    with pytest.raises(ValueError):
        waves.word_errors(t, q, 3 * NS, 0x10000, VDD)
    with pytest.raises(ValueError):
        waves.word_errors(t, q, 3 * NS, -1, VDD)
    with pytest.raises(ValueError):
        waves.word_errors(t, q, 12 * NS, WORD_READ, VDD)


def test_access_time_last_bit(word):
    t, q = word

    # bit 14 is last in read 1, and bit 1 by its final crossing in read 2
    first = waves.access_time(t, q, 1 * NS, WORD_READ, WORD_BEFORE, VDD, 3.5 * NS)
    second = waves.access_time(t, q, 4 * NS, WORD_BEFORE, WORD_READ, VDD, 6.5 * NS)
    assert first == pytest.approx(1.45 * NS, abs=1e-12)
    assert second == pytest.approx(1.6 * NS, abs=1e-12)


def test_access_time_only_changing_bits(word):
    t, q = word

    # bit 12 glitches in read 1 but must not change, so it is not timed
    expected, previous = WORD_READ & ~0x4000, WORD_BEFORE & ~0x4000
    assert waves.access_time(t, q, 1 * NS, expected, previous, VDD, 3.5 * NS) == pytest.approx(0.6 * NS, abs=1e-12)


def test_access_time_failures(word):
    t, q = word
    with pytest.raises(ValueError, match="no bit must change"):
        waves.access_time(t, q, 7 * NS, WORD_BEFORE, WORD_BEFORE, VDD, 9 * NS)
    with pytest.raises(ValueError, match="Q14 is not at 0"):
        waves.access_time(t, q, 1 * NS, WORD_READ, WORD_BEFORE, VDD, 2.0 * NS)
    with pytest.raises(ValueError, match="Q14 is not at 0"):
        waves.access_time(t, q, 1 * NS, WORD_READ, WORD_BEFORE, VDD, 2.45 * NS)
    with pytest.raises(ValueError, match="Q1 is not at 1"):
        waves.access_time(t, q, 4 * NS, WORD_BEFORE, WORD_READ, VDD, 5.3 * NS)
    with pytest.raises(ValueError, match="does not cross"):
        waves.access_time(t, q, 3 * NS, WORD_READ, WORD_BEFORE, VDD, 3.9 * NS)
    with pytest.raises(ValueError):
        waves.access_time(t, q, 1 * NS, WORD_READ, WORD_BEFORE, VDD, 11 * NS)


def test_count_glitches(word):
    t, q = word
    assert waves.count_glitches(t, q, 7 * NS, 10 * NS, VDD) == 4
    assert waves.count_glitches(t, q, 7 * NS, 7.6 * NS, VDD) == 1
    assert waves.count_glitches(t, q, 7.6 * NS, 10 * NS, VDD) == 3
    assert waves.count_glitches(t, q, 1 * NS, 3.5 * NS, VDD) == 14
    with pytest.raises(ValueError):
        waves.count_glitches(t, q, 7 * NS, 11 * NS, VDD)
    with pytest.raises(ValueError):
        waves.count_glitches(t, q[1:], 7 * NS, 10 * NS, VDD)


# FIGURES

def test_worst_both_orders():
    assert waves.worst([1.0, 2.0], "max") == 2.0
    assert waves.worst([2.0, 1.0], "max") == 2.0
    assert waves.worst([0.18, 0.05], "min") == 0.05
    assert waves.worst([0.05, 0.18], "min") == 0.05
    assert waves.worst([-0.02, 0.05], "min") == -0.02


@pytest.mark.parametrize("values, kind", [
    ([], "max"),
    ([1.0, None], "max"),
    ([None], "min"),
    ([1.0, float("nan")], "min"),
    ([1.0, float("inf")], "max"),
    ([1.0, 2.0], "maximum"),
])
def test_worst_bad_input(values, kind):
    with pytest.raises(ValueError):
        waves.worst(values, kind)


def test_source_current_sign(raw):
    t, current = raw["time"], raw["i(vdd)"]
    assert waves.value_at(t, current, 1 * NS) == pytest.approx(-1.2e-3, rel=1e-6)


def test_energy_known(raw):
    t, supply = raw["time"], [(raw["v(supply)"], -raw["i(vdd)"])]

    def picojoules(pairs, start, stop):
        return waves.energy(t, pairs, start * NS, stop * NS) / 1e-12

    assert picojoules(supply, 1, 2) == pytest.approx(1.44, rel=2e-3)

    # 0.5 ns at 1.2 V, a 0.1 ns ramp to 0.6 V, then 0.4 ns at 0.6 V, into 1 kohm
    assert picojoules(supply, 2.5, 3.5) == pytest.approx(0.948, rel=2e-3)

    # two supplies add, and windows clipped between raw points add up
    assert picojoules(supply * 2, 1, 2) == pytest.approx(2.88, rel=2e-3)
    whole = picojoules(supply, 1, 3.5)
    assert picojoules(supply, 1, 2.0513) + picojoules(supply, 2.0513, 3.5) == pytest.approx(whole, rel=1e-9)


def test_energy_bad_input(raw):
    t, voltage, current = raw["time"], raw["v(supply)"], raw["i(vdd)"]
    with pytest.raises(ValueError, match="negative energy"):
        waves.energy(t, [(voltage, current)], 1 * NS, 2 * NS)
    with pytest.raises(ValueError):
        waves.energy(t, [], 1 * NS, 2 * NS)
    with pytest.raises(ValueError):
        waves.energy(t, [(voltage, -current)], 2 * NS, 1 * NS)
    with pytest.raises(ValueError):
        waves.energy(t, [(voltage, -current)], 1 * NS, 11 * NS)
    with pytest.raises(ValueError):
        waves.energy(t, [(voltage[:-1], -current[:-1])], 1 * NS, 2 * NS)


# HIGHEST LINE LEVEL

def test_highest_takes_the_peak_of_any_line_inside_the_window():
    t = np.linspace(0, 10e-9, 101)
    low = np.full_like(t, 1.2)
    kicked = 1.2 + 0.15 * np.exp(-((t - 6e-9) / 0.5e-9) ** 2)
    assert waves.highest(t, [low, kicked], 0, 10e-9) == pytest.approx(1.35, abs=1e-3)
    assert waves.highest(t, [kicked, low], 0, 10e-9) == pytest.approx(1.35, abs=1e-3)
    assert waves.highest(t, [kicked, low], 0, 3e-9) == pytest.approx(1.2, abs=1e-3)


def test_highest_without_lines_or_outside_the_data_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        waves.highest(t, [], 0, 10e-9)
    with pytest.raises(ValueError):
        waves.highest(t, [np.ones_like(t)], 0, 20e-9)
