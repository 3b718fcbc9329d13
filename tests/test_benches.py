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
import trim_sweep  # noqa: E402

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


def test_a_read_whose_bits_moved_before_its_edge_fails():
    wave, ops = wave_of_two_reads("forward")
    t = wave["time"]
    wave["v(a1)"] = ramp(t, 0, [8.5])
    ops[1].pins = ("A1",)                             # Q falls at 8.0 ns, before this edge
    with pytest.raises(macro.BenchError):
        macro.judge(wave, ops, VDD, previous=0x0000)


def test_a_read_after_an_undecided_q_fails():
    wave, ops = wave_of_two_reads("forward")
    with pytest.raises(macro.BenchError):
        macro.judge(wave, ops, VDD, previous=None)


def test_moved_read_is_timed_from_the_second_address_edge():
    program = macro.Program()
    op = sequences.moved_read(program, 4.0, 15, 10, 0xC3C3, 0.7, "late")
    assert (op.address, op.expected, op.pins) == (10, 0xC3C3, ("A0", "A2"))
    assert program.word_at(4.5) == 15 and program.word_at(4.8) == 10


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

def test_kit_folder_needs_pdk_root(tmp_path):
    with pytest.raises(macro.BenchError, match="PDK_ROOT"):
        macro.kit_folder({})
    with pytest.raises(macro.BenchError):
        macro.kit_folder({"PDK_ROOT": str(tmp_path)})     # no ihp-sg13g2 under it
    kit = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    assert macro.kit_folder({"PDK_ROOT": str(tmp_path)}) == tmp_path / "ihp-sg13g2"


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


class FirstOpFails(macro.Session):
    """A session whose first operating point fails as ngspice reports it, `failures` times."""
    failures = 1
    message = "ngspice: Error: Transient op failed, timestep too small (during 'tran')"

    def first_run(self):
        if self.failures > 0:
            self.failures -= 1
            raise macro.BenchError(self.message)
        super().first_run()


RC_TO_ONE = "session probe\nv1 in 0 pwl(0 0 1n 0 1.1n 1)\nr1 in out 1k\nc1 out 0 100f\n.end\n"
RC_TO_HALF = "session probe\nv1 in 0 pwl(0 0 1n 0 1.1n 0.5)\nr1 in out 1k\nc1 out 0 100f\n.end\n"


def run_failing(tmp_path, monkeypatch, retry_text, failures=1, message=FirstOpFails.message):
    monkeypatch.setattr(macro, "probes", lambda: ["v(out)"])
    monkeypatch.setattr(FirstOpFails, "failures", failures)
    monkeypatch.setattr(FirstOpFails, "message", message)
    os.environ["HOME"] = str(tmp_path)
    session = FirstOpFails(tmp_path / "run", "probe", RC_TO_ONE, 2.0, retry_text=retry_text)
    try:
        session.advance(1.0)
        session.advance(2.0)
        return session.snapshot()
    finally:
        session.close()


def test_a_failed_operating_point_starts_again_from_the_retry_deck(tmp_path, monkeypatch, capsys):
    wave = run_failing(tmp_path, monkeypatch, RC_TO_HALF)
    assert wave["time"][-1] == pytest.approx(2 * NS, rel=1e-3)
    assert wave["v(out)"][-1] == pytest.approx(0.5, abs=1e-3)
    assert "probe_retry.sp" in capsys.readouterr().err


def test_a_failure_that_is_not_the_operating_point_is_not_retried(tmp_path, monkeypatch):
    with pytest.raises(macro.BenchError):
        run_failing(tmp_path, monkeypatch, RC_TO_HALF, message="ngspice: Error: unknown subckt")


def test_without_a_retry_deck_a_failed_operating_point_fails(tmp_path, monkeypatch):
    with pytest.raises(macro.BenchError):
        run_failing(tmp_path, monkeypatch, None)


def test_a_retry_deck_whose_operating_point_fails_too_fails(tmp_path, monkeypatch):
    with pytest.raises(macro.BenchError):
        run_failing(tmp_path, monkeypatch, RC_TO_HALF, failures=2)


def test_operating_point_failures_are_told_from_other_errors():
    assert macro.operating_point_failed("ngspice: Error: Transient op failed, timestep too small")
    assert macro.operating_point_failed("doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble")
    assert not macro.operating_point_failed("ngspice: Error: Transient solution failed at 3e-9")


def test_retry_deck_holds_each_latch_by_its_bit_node_alone(tmp_path):
    netlist = tmp_path / "slice.spice"
    netlist.write_text(".SUBCKT colslice WL0 Q\nX0 xcell0_q xcell0_qb VSS VSS sg13_lv_nmos\n.ENDS\n")
    corner = macro.Corner("tt", 1.2, 1.2, tmp_path / "header.spice", netlist, tmp_path)
    program, _ = sequences.search_program(1.2)
    both = macro.deck(corner, program, "both", q_start=0x0001)
    alone = macro.retry_deck(corner, program, "alone", q_start=0x0001)
    assert ".ic v(xdut.xcol0.xsense_bit)=1.2 v(xdut.xcol0.xsense_bitn)=0" in both
    assert ".ic v(xdut.xcol0.xsense_bit)=1.2\n" in alone
    assert ".ic v(xdut.xcol1.xsense_bit)=0\n" in alone
    assert "xsense_bitn" not in alone
    assert macro.retry_deck(corner, program, "none") is None
    assert "rshunt" not in both
    assert ".options rshunt=1e12" in alone
    assert "rshunt" not in macro.retry_deck(corner, program, "alone", shunt=False, q_start=0x0001)


def sessions_made(tmp_path, monkeypatch):
    """A corner on a stub flat slice, the search program, and the list that a stand-in
    Session fills with (text, retry_text, step_ps) for each session made."""
    netlist = tmp_path / "slice.spice"
    netlist.write_text(".SUBCKT colslice WL0 Q\nX0 xcell0_q xcell0_qb VSS VSS sg13_lv_nmos\n.ENDS\n")
    corner = macro.Corner("tt", 1.2, 1.2, tmp_path / "header.spice", netlist, tmp_path)
    program, _ = sequences.search_program(1.2)
    made = []
    monkeypatch.setattr(macro, "Session", lambda folder, name, text, stop, step_ps, saves, retry_text:
                        made.append((text, retry_text, step_ps)))
    return corner, program, made


def test_macro_session_shunts_both_decks_unless_told_not_to(tmp_path, monkeypatch):
    corner, program, made = sessions_made(tmp_path, monkeypatch)
    macro.macro_session(corner, program, "shunted", q_start=0x0001)
    macro.macro_session(corner, program, "bare", q_start=0x0001, shunt=False)
    (first, retry, _), (bare_first, bare_retry, _) = made
    assert macro.SHUNT in first and macro.SHUNT in retry
    assert macro.SHUNT not in bare_first and macro.SHUNT not in bare_retry
    assert "xsense_bitn" in first and "xsense_bitn" not in retry


def test_macro_session_passes_the_step_on(tmp_path, monkeypatch):
    corner, program, made = sessions_made(tmp_path, monkeypatch)
    macro.macro_session(corner, program, "default", q_start=0x0001)
    macro.macro_session(corner, program, "fine", q_start=0x0001, step_ps=20)
    assert [step for _, _, step in made] == [50, 20]


# CYCLES AND THE MEASURING SEQUENCE

def test_read_period_follows_the_search_access():
    assert sequences.read_period(1.2, {"access": 2.21}) == pytest.approx(2.9)
    assert sequences.read_period(1.2, {"access": 3.36}) == pytest.approx(4.1)
    assert sequences.read_period(1.2, {"access": None}) == pytest.approx(4.0)
    assert sequences.read_period(1.08, None) == pytest.approx(4.9)


def test_write_width_is_the_minimum_in_range_and_stretches_below_it():
    assert sequences.write_width(1.32) == pytest.approx(sequences.WE_HIGH_MIN)
    assert sequences.write_width(1.08) == pytest.approx(sequences.WE_HIGH_MIN)
    assert sequences.write_width(0.9) == pytest.approx(sequences.WE_HIGH_MIN * 1.44, abs=0.01)


def test_trim_sweep_runs_past_its_last_read():
    program, groups = trim_sweep.sweep_program(1.2)
    last = groups[7][-1]
    assert last.end == program.ops[-1].end
    assert program.stop >= last.end + 0.1


def writes_of(program):
    """(word, data) at each WE rising edge of a program, in time order."""
    rises = sorted(when for when, level in program.levels["WE"] if level == 1)
    return [(program.word_at(rise + 0.01),
             sum(program.level(f"D{bit}", rise + 0.01) << bit for bit in range(16)))
            for rise in rises]


def test_search_reads_the_held_words_at_each_code_with_every_bit_moving():
    program, pairs = sequences.search_program(1.2, codes=range(3))
    held = sequences.search_background()
    assert writes_of(program) == []
    previous = program.ops[0].expected
    assert previous == held[program.word_at(1.01)] and previous != sequences.SEARCH_Q_START
    for code, first, second in pairs:
        assert program.level("T0", first.start) == code & 1
        assert program.level("T1", second.start) == (code >> 1) & 1
        for op in (first, second):
            assert op.expected == held[op.address]
            assert op.expected ^ previous == 0xFFFF, op.label
            assert len(op.pins) == 4
            previous = op.expected


def test_measuring_writes_overturn_their_words():
    program = sequences.measure_program(1.2, 1, 0.8, 1.5, period=3.0)
    held = sequences.measure_background()
    writes = writes_of(program)
    assert len(writes) == 5
    for word, data in writes:
        assert held[word] ^ data == 0xFFFF, f"word {word}"
        held[word] = data


def test_late_read_moves_one_bit_behind_the_others():
    program = sequences.measure_program(1.2, 1, 0.8, 1.5, period=3.0)
    late = next(op for op in program.ops if "after A1 to A3" in op.label)
    assert program.word_at(late.start - 0.01) == 0
    assert program.word_at(late.start + 0.1) == 14
    assert program.word_at(late.start + sequences.LATE_EDGE + 0.01) == 15
    assert late.expected == sequences.INVERSE


def test_late_a3_read_falls_from_word_15_through_word_8_to_word_0():
    program = sequences.measure_program(1.2, 1, 0.8, 1.5, period=3.0)
    late = next(op for op in program.ops if "after A0 to A2" in op.label)
    assert late.pins == ("A3",)
    assert program.word_at(late.start - 0.01) == 15
    assert program.word_at(late.start + 0.1) == 8
    assert program.word_at(late.start + sequences.LATE_A3 - 0.01) == 8
    assert program.word_at(late.start + sequences.LATE_A3 + 0.06) == 0
    assert late.expected == sequences.CHECKERBOARD
    assert sequences.measure_background()[8] == sequences.INVERSE   # word 15 as written
    after = program.ops[program.ops.index(late) + 1]
    assert after.start - late.start == pytest.approx(sequences.LATE_A3 + 3.0)


def test_write_whose_address_moves_as_we_falls_reads_the_new_word():
    program = sequences.measure_program(1.2, 1, 0.8, 1.5, period=3.0)
    op = next(op for op in program.ops if "moves to 1 as WE falls" in op.label)
    fall = max(when for when, level in program.levels["WE"] if level == 0 and when < op.end)
    assert op.after == pytest.approx(fall)
    assert program.word_at(fall - 0.01) == 5 and program.word_at(fall + 0.06) == 1
    assert program.level("WE", fall - 2.0 + 0.01) == 1
    assert op.pins == ("A2",) and op.expected == sequences.measure_background()[1]


def test_energy_read_is_one_spacing_after_the_read_before_it():
    program = sequences.measure_program(1.2, 1, 0.8, 1.5, period=3.0, energy_spacing=10.0)
    before, energy = program.ops[-2], program.ops[-1]
    edge_before = max(when for when, _ in program.levels["A0"] if when < energy.start)
    assert energy.start - edge_before == pytest.approx(10.0)
    assert program.energy_start == pytest.approx(energy.start)
    assert program.energy_stop - program.energy_start == pytest.approx(10.0)
    assert (before.expected, energy.expected) == (sequences.INVERSE, sequences.CHECKERBOARD)


def test_measuring_reads_change_q_each_time():
    program = sequences.measure_program(1.2, 1, 0.8, 1.5, period=3.0)
    previous = sequences.MEASURE_Q_START
    for op in program.ops:
        if op.glitch_free:
            continue
        assert op.expected != previous, op.label
        previous = op.expected


# FORCED CODE

@pytest.mark.parametrize("text, code", [(None, None), ("", None), ("0", 0), ("7", 7)])
def test_forced_code_reads_the_environment(text, code):
    environ = {} if text is None else {"FESRAM_CODE": text}
    assert search.forced_code(environ) == code


@pytest.mark.parametrize("text", ["8", "-1", "x", "1.5"])
def test_forced_code_refuses_a_garbled_code(text):
    with pytest.raises(macro.BenchError):
        search.forced_code({"FESRAM_CODE": text})


def test_pattern_writes_overturn_every_cell_in_both_passes():
    held = sequences.pattern_background(inverted=False)
    for inverted in (False, True):
        assert sequences.pattern_background(inverted) == held
        writes = writes_of(sequences.pattern_program(1.2, 1, period=3.0, inverted=inverted))
        assert len(writes) == 16
        for word, data in writes:
            assert held[word] ^ data == 0xFFFF, f"word {word}"
            held[word] = data
    assert held == [sequences.checkerboard(word) ^ 0xFFFF for word in range(16)]


# NODES INSIDE THE SLICE

def test_slice_nodes_follow_the_netlist_style(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt colslice WL0 Q\nxcell0 BL BLB WL0 VDDA VSS bitcell\n.ends\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".SUBCKT colslice WL0 Q\nX0 xcell0_q xcell0_qb VSS VSS sg13_lv_nmos\n.ENDS\n")
    assert not macro.slice_is_flat(schematic)
    assert macro.slice_is_flat(extracted)
    assert macro.slice_node(False, 3, "xcell7", "q") == "xdut.xcol3.xcell7.q"
    assert macro.slice_node(True, 3, "xcell7", "q") == "xdut.xcol3.xcell7_q"


def test_slice_style_of_a_missing_or_foreign_netlist_fails(tmp_path):
    with pytest.raises(macro.BenchError):
        macro.slice_is_flat(tmp_path / "none.spice")
    other = tmp_path / "other.spice"
    other.write_text(".subckt rowdec A0\n.ends\n")
    with pytest.raises(macro.BenchError):
        macro.slice_is_flat(other)
