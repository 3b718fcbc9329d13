import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import macro  # noqa: E402
import search  # noqa: E402
import sequences  # noqa: E402
import standby  # noqa: E402

VDD = 1.2
NS = 1e-9


# STIMULUS

def test_pwl_holds_each_level_until_its_edge():
    program = macro.Program()
    program.drive("A0", 2.0, 1)
    program.drive("A0", 5.0, 0)
    assert program.pwl("A0", VDD) == "0 0 2.0000n 0 2.0500n 1.2 5.0000n 1.2 5.0500n 0"


def test_a_level_at_time_zero_is_the_start_level():
    program = macro.Program()
    program.code(0.0, 5)
    assert program.pwl("T0", VDD) == "0 1.2"
    assert program.pwl("T1", VDD) == "0 0"
    assert program.pwl("T2", VDD) == "0 1.2"


def test_overlapping_edges_are_refused():
    program = macro.Program()
    program.drive("WE", 1.0, 1)
    program.drive("WE", 1.02, 0)
    with pytest.raises(ValueError):
        program.pwl("WE", VDD)


def test_skewed_address_spreads_the_bits_over_the_skew():
    program = macro.Program()
    program.address(3.0, 0b1111, skew=0.3)
    edges = [program.levels[f"A{bit}"][-1][0] for bit in range(4)]
    assert edges == pytest.approx([3.0, 3.1, 3.2, 3.3])


def test_write_with_moving_address_ends_on_the_new_word():
    program = macro.Program()
    op = sequences.write(program, 2.0, 15, 0xAAAA, 2.0, "w", next_word=5, next_data=0x1234)
    assert (op.address, op.expected) == (5, 0x1234)
    assert op.pins == ("A1", "A3")                    # 15 to 5 changes bits 1 and 3
    fall = 2.0 + sequences.SETUP + 2.0
    assert program.level("WE", fall - 0.01) == 1 and program.level("WE", fall + 0.01) == 0
    assert program.word_at(fall + 0.01) == 5


def test_search_words_toggle_every_address_bit():
    assert sequences.SEARCH_WORDS[0] ^ sequences.SEARCH_WORDS[1] == 0b1111


def test_checkerboard_alternates_by_row():
    assert sequences.checkerboard(0) == 0x5555
    assert sequences.checkerboard(1) == 0xAAAA
    assert sequences.checkerboard(6) ^ sequences.checkerboard(7) == 0xFFFF


# SEARCH RULE

@pytest.mark.parametrize("first, kept", [(0, 1), (3, 4), (6, 7), (7, 7), (None, 7)])
def test_kept_code_is_first_pass_plus_one_saturating(first, kept):
    assert macro.kept_code(first) == kept


@pytest.mark.parametrize("first", [-1, 8])
def test_kept_code_refuses_a_code_out_of_range(first):
    with pytest.raises(ValueError):
        macro.kept_code(first)


# JUDGING READS

def ramp(t, start_level, edges):
    """A 0/1 waveform in volts that toggles at each edge time (ns) with a 0.1 ns ramp."""
    level = np.full_like(t, start_level * VDD)
    current = start_level
    for edge in edges:
        target = 1 - current
        fraction = np.clip((t - (edge - 0.05) * NS) / (0.1 * NS), 0, 1)
        after = t >= (edge - 0.05) * NS
        level[after] = (current + (target - current) * fraction[after]) * VDD
        current = target
    return level


def wave_of_two_reads(order):
    """Two reads: 0x0000 to 0xFFFF at 2 ns, then back to 0x0000 at 7 ns.

    Bit 9 is the slowest in the first read (4.1 ns), bit 3 in the second (9.6 ns).
    Splits at release: 150 mV in the first read, 95 mV in the second, or the other
    way round when order is reversed.
    """
    t = np.linspace(0, 12 * NS, 12001)
    wave = {"time": t}
    for bit in range(16):
        first = 4.1 if bit == 9 else 3.0
        second = 9.6 if bit == 3 else 8.0
        wave[f"v(q{bit})"] = ramp(t, 0, [first, second])
    wave["v(a0)"] = ramp(t, 0, [2.0, 7.0])
    wave["v(xdut.seq)"] = ramp(t, 1, [2.6, 3.2, 7.6, 8.2])
    wave["v(xdut.atr)"] = ramp(t, 0, [2.2, 2.4, 7.2, 7.4])
    split_one, split_two = (0.150, 0.095) if order == "forward" else (0.095, 0.150)
    for column in range(16):
        # first read holds 1s (BL high, BLB low), the second 0s (BL low)
        bl = np.where(t < 5 * NS, VDD, VDD - split_two)
        blb = np.where(t < 5 * NS, VDD - split_one, VDD)
        wave[f"v(xdut.xcol{column}.bl)"] = bl
        wave[f"v(xdut.xcol{column}.blb)"] = blb
    ops = [macro.Op("read", 2.0, 15, 0xFFFF, "first", ("A0",), end=7.0),
           macro.Op("read", 7.0, 0, 0x0000, "second", ("A0",), end=12.0)]
    return wave, ops


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_judge_takes_the_last_bit_and_the_split_of_each_read(order):
    wave, ops = wave_of_two_reads(order)
    first, second = macro.judge(wave, ops, VDD, previous=0x0000)
    assert first["errors"] == second["errors"] == 0
    assert first["access"] == pytest.approx(2.1 * NS, abs=5e-12)
    assert second["access"] == pytest.approx(2.6 * NS, abs=5e-12)
    expected = (0.150, 0.095) if order == "forward" else (0.095, 0.150)
    assert first["split"] == pytest.approx([expected[0]], abs=1e-6)
    assert second["split"] == pytest.approx([expected[1]], abs=1e-6)

    figures = search.summarize([first, second])
    assert figures["t_access_ns"] == pytest.approx(2.6, abs=0.01)
    assert figures["split_mv"] == pytest.approx(95, abs=0.1)
    assert figures["errors"] == 0


def test_judge_counts_a_wrong_word_and_does_not_time_it():
    wave, ops = wave_of_two_reads("forward")
    ops[1].expected = 0x00FF                      # the lower byte should have stayed high
    _, second = macro.judge(wave, ops, VDD, previous=0x0000)
    assert second["errors"] == 8
    assert second["access"] is None


def test_judge_sign_of_split_follows_the_expected_data():
    wave, ops = wave_of_two_reads("forward")
    ops[0].expected = 0x0000                      # claims 0s where the lines favour 1s
    first = macro.judge(wave, ops[:1], VDD, previous=0x0000)[0]
    assert first["split"] == pytest.approx([-0.150], abs=1e-6)


def test_release_before_the_last_atr_belongs_to_the_old_word():
    wave, ops = wave_of_two_reads("forward")
    t = wave["time"]
    # a second ATR after the first release, as when the address moves late in development
    wave["v(xdut.atr)"] = ramp(t, 0, [2.2, 2.4, 2.8, 3.0, 7.2, 7.4])
    wave["v(xdut.seq)"] = ramp(t, 1, [2.6, 2.7, 3.3, 3.6, 7.6, 8.2])
    for column in range(16):
        wave[f"v(xdut.xcol{column}.blb)"] = np.where(t < 3.1 * NS, VDD, VDD - 0.150)
        wave[f"v(xdut.xcol{column}.blb)"][t >= 5 * NS] = VDD
    first = macro.judge(wave, ops[:1], VDD, previous=0x0000)[0]
    assert first["split"] == pytest.approx([0.150], abs=1e-6)


def test_summary_refuses_a_bench_with_no_timed_read():
    with pytest.raises(ValueError):
        search.summarize([{"access": None, "split": [0.1], "errors": 0, "glitches": 0}])


def test_start_edge_missing_fails():
    wave, ops = wave_of_two_reads("forward")
    ops[0].pins = ("A1",)
    wave["v(a1)"] = np.zeros_like(wave["time"])
    with pytest.raises(macro.BenchError):
        macro.judge(wave, ops, VDD, previous=0x0000)


# STANDBY CURRENT

def test_average_current_from_source_current():
    t = np.linspace(0, 4 * NS, 401)
    source = np.where(t < 2 * NS, -5e-6, -0.4e-6)   # ngspice's sign: negative while supplying
    assert standby.average_current(t, source, 1.32, 2 * NS, 4 * NS) == pytest.approx(0.4e-6, rel=1e-3)
    assert standby.average_current(t, source, 1.32, 0, 2 * NS) == pytest.approx(5e-6, rel=1e-2)


def test_average_current_with_the_wrong_sign_fails():
    t = np.linspace(0, 4 * NS, 401)
    with pytest.raises(ValueError):
        standby.average_current(t, np.full_like(t, 1e-6), 1.32, 0, 4 * NS)


# CORNER AND SIMULATOR

def test_corner_outside_signoff_fails():
    with pytest.raises(macro.BenchError):
        macro.corner_from_env({"SIGNOFF_CORNER": "tt"})


def test_corner_with_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_HEADER": str(header),
               "SIGNOFF_NETLIST": str(tmp_path / "none.spice"), "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(macro.BenchError):
        macro.corner_from_env(environ)


def run_session(tmp_path, body, stop_ns=2.0):
    os.environ["HOME"] = str(tmp_path)
    session = macro.Session(tmp_path / "run", "probe", f"session probe\n{body}\n.end\n", stop_ns)
    try:
        session.advance(stop_ns / 2)
        session.advance(stop_ns)
        return session.snapshot()
    finally:
        session.close()


def test_session_runs_in_steps_and_reads_back(tmp_path, monkeypatch):
    monkeypatch.setattr(macro, "probes", lambda: ["v(out)"])
    wave = run_session(tmp_path, "v1 in 0 pwl(0 0 1n 0 1.1n 1)\nr1 in out 1k\nc1 out 0 100f")
    assert wave["time"][-1] == pytest.approx(2 * NS, rel=1e-3)
    assert wave["v(out)"][-1] == pytest.approx(1.0, abs=1e-3)


def test_session_with_a_broken_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(macro, "probes", lambda: ["v(out)"])
    with pytest.raises(macro.BenchError):
        run_session(tmp_path, "v1 in 0 pwl(0 0 1n 1)\nx1 in out nosuchcell")


# PATTERN TIMING

def test_pattern_read_period_follows_the_search_access():
    import pattern
    assert pattern.read_period({"access": 2.21}) == pytest.approx(2.9)
    assert pattern.read_period({"access": 3.36}) == pytest.approx(4.1)
    assert pattern.read_period({"access": None}) is None
    assert pattern.read_period(None) is None
