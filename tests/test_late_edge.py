import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import late_edge  # noqa: E402
import macro  # noqa: E402
import sequences  # noqa: E402

VDD = 1.2


def edge_times(program, pin, start, stop):
    """Times of the level changes on pin in [start, stop) ns."""
    points = sorted(program.levels[pin])
    return [when for (when, level), (_, before) in zip(points[1:], points)
            if start <= when < stop and level != before]


# PROGRAM

def test_late_reads_move_the_early_bits_then_the_late_bit():
    program, late, _ = late_edge.program_for(VDD)
    assert [lateness for lateness, _ in late] == list(late_edge.A0_LATENESS + late_edge.A3_LATENESS)
    for lateness, op in late:
        late_bit = 0 if op.address == 15 else 3
        start = 15 - op.address
        assert op.pins == (f"A{late_bit}",)
        assert program.word_at(op.start - 0.01) == start
        for bit in range(4):
            expected = [op.start + lateness] if bit == late_bit else [op.start]
            assert edge_times(program, f"A{bit}", op.start - 0.01, op.end) == pytest.approx(expected)
        between = 14 if late_bit == 0 else 8
        assert program.word_at(op.start + 0.01) == between
        assert program.word_at(op.start + lateness - 0.01) == between
        assert program.word_at(op.start + lateness + 0.01) == op.address
        assert op.end - (op.start + lateness) == pytest.approx(sequences.cycle(VDD))


def test_the_address_returns_to_the_start_word_with_an_ordinary_read():
    program, late, _ = late_edge.program_for(VDD)
    late_ops = [op for _, op in late]
    kinds = []
    for op in late_ops:
        before = program.ops[program.ops.index(op) - 1]
        assert before.address == 15 - op.address and before.end == op.start
        if before.kind == "ce" or before in late_ops:
            kinds.append(before.kind)      # already on the start word
        else:
            assert before.pins == ("A0", "A1", "A2", "A3")
            kinds.append("ordinary")
    assert kinds == ["ce"] + ["ordinary"] * 11 + ["read"] + ["ordinary"] * (len(late_edge.A3_LATENESS) - 1)


def test_words_one_address_bit_apart_differ_in_eight_bits_or_more():
    rows = late_edge.background()
    assert len(set(rows)) == 16
    for word in range(16):
        for bit in range(4):
            assert bin(rows[word] ^ rows[word ^ (1 << bit)]).count("1") >= 8


def test_the_word_between_the_edges_holds_every_changing_bit_at_its_start():
    rows = late_edge.background()
    for start, between, end in ((0, 14, 15), (15, 8, 0)):
        changing = rows[start] ^ rows[end]
        assert (rows[between] ^ rows[start]) & changing == 0
        assert bin(rows[between] ^ rows[end]).count("1") >= 12   # a wrong row shows


def test_writes_move_the_address_at_we_falling_plus_the_delay():
    program, _, writes = late_edge.program_for(VDD)
    rows = late_edge.background()
    held = rows[late_edge.WRITE_WORD]
    assert len(writes) == 2 * len(late_edge.WRITE_DELAYS)
    for delay, op, back in zip(late_edge.WRITE_DELAYS, writes[::2], writes[1::2]):
        rise, fall = edge_times(program, "WE", op.start, op.end)
        assert fall == pytest.approx(op.after)
        assert fall - rise == pytest.approx(sequences.write_width(VDD))
        assert rise - op.start == pytest.approx(sequences.A_SETUP_MIN)
        data = sum(program.level(f"D{bit}", rise) << bit for bit in range(16))
        assert program.word_at(rise) == late_edge.WRITE_WORD
        assert data == held ^ 0xFFFF
        held = data
        assert edge_times(program, "A2", fall - 0.01, op.end) == pytest.approx([fall + delay])
        assert program.level("WE", fall + 0.01) == 0
        assert (op.address, op.expected, op.pins) == (1, rows[1], ("A2",))
        assert (back.address, back.expected, back.start) == (late_edge.WRITE_WORD, held, op.end)


# FIGURES

def judged(op, errors, access_ns):
    return {"op": op, "errors": errors, "access": None if access_ns is None else access_ns * 1e-9,
            "split": [], "glitches": 0}


def hand_made():
    """CE read, four late reads, one write and its read-back. The first late read in program
    order with a wrong bit is the 1.4 ns one, neither the least nor the most late that failed."""
    ops = [macro.Op("read", 0.0, 0, 0, f"op {index}") for index in range(7)]
    late = [(0.6, ops[1]), (1.4, ops[2]), (1.2, ops[3]), (2.0, ops[4])]
    writes = [ops[5], ops[6]]
    results = [judged(ops[0], 0, 2.25), judged(ops[1], 0, 3.1), judged(ops[2], 16, None),
               judged(ops[3], 12, None), judged(ops[4], 1, None), judged(ops[5], 3, None),
               judged(ops[6], 0, 2.5)]
    return results, late, writes


def test_figures_of_hand_made_results():
    results, late, writes = hand_made()
    figures = late_edge.summarize(results, late, writes)
    assert figures == pytest.approx({"errors": 32, "late_errors": 29, "write_errors": 3,
                                     "worst_late_ns": 1.4, "t_access_ns": 3.1})


def test_the_slowest_access_does_not_depend_on_the_order():
    results, late, writes = hand_made()
    assert late_edge.summarize(results[::-1], late, writes)["t_access_ns"] == pytest.approx(3.1)
    results[1]["access"], results[6]["access"] = 2.5e-9, 3.1e-9
    assert late_edge.summarize(results, late, writes)["t_access_ns"] == pytest.approx(3.1)


def test_a_wrong_read_does_not_count_in_the_access():
    results, late, writes = hand_made()
    results[2]["access"] = 9e-9
    assert late_edge.summarize(results, late, writes)["t_access_ns"] == pytest.approx(3.1)


def test_no_wrong_late_read_gives_zero():
    results, late, writes = hand_made()
    for result in results[2:5]:
        result["errors"] = 0
    figures = late_edge.summarize(results, late, writes)
    assert figures["worst_late_ns"] == 0 and figures["late_errors"] == 0


# MISSING OR GARBLED

def test_a_late_read_that_was_not_judged_fails():
    results, late, writes = hand_made()
    with pytest.raises(macro.BenchError):
        late_edge.summarize(results[:2] + results[3:], late, writes)


def test_no_timed_read_fails():
    results, late, writes = hand_made()
    for result in results:
        result["access"] = None
    with pytest.raises(macro.BenchError):
        late_edge.summarize(results, late, writes)


@pytest.mark.parametrize("key, value", [("errors", -1), ("errors", None), ("errors", "3"),
                                        ("access", math.nan), ("access", -1e-9), ("access", 0.0)])
def test_a_garbled_result_fails(key, value):
    results, late, writes = hand_made()
    results[0][key] = value
    with pytest.raises(ValueError):
        late_edge.summarize(results, late, writes)


def test_a_result_without_its_errors_fails():
    results, late, writes = hand_made()
    del results[0]["errors"]
    with pytest.raises(ValueError):
        late_edge.summarize(results, late, writes)


# READS FROM CHIP ENABLE

@pytest.mark.parametrize("lateness", late_edge.CE_A3_LATENESS)
def test_read_from_ce_falls_through_word_8_then_a3_follows(lateness):
    program, op = late_edge.ce_program(1.08, lateness)
    ce, late = program.ops
    assert (ce.kind, ce.address, ce.expected, ce.pins) == ("ce", 15, 0xAAAA, ("CE",))
    assert edge_times(program, "CE", 0.0, 100.0) == pytest.approx([1.0])
    assert op is late and op.pins == ("A3",) and op.expected == 0x5555
    start = 1.0 + late_edge.CE_IDLE
    for bit in range(3):
        assert edge_times(program, f"A{bit}", 0.5, 100.0) == pytest.approx([start])
    assert edge_times(program, "A3", 0.5, 100.0) == pytest.approx([start + lateness])
    assert program.word_at(start - 0.01) == 15
    assert program.word_at(start + lateness - 0.01) == 8
    assert program.word_at(start + lateness + 0.01) == 0
    assert op.end == pytest.approx(start + lateness + sequences.cycle(1.08))
    assert program.level("T0", 0.0) == 1 and program.level("T1", 0.0) == 0


def test_the_sweep_from_ce_steps_by_at_most_0_05_ns_across_2_0_to_2_4():
    sweep = late_edge.CE_A3_LATENESS
    assert sweep[0] == pytest.approx(2.0) and sweep[-1] == pytest.approx(2.4)
    assert all(0 < b - a <= 0.05 + 1e-9 for a, b in zip(sweep, sweep[1:]))


def test_the_words_from_ce_keep_q_still_until_the_late_edge():
    rows = late_edge.ce_background()
    assert (rows[15], rows[8], rows[0]) == (0xAAAA, 0xAAAA, 0x5555)
    assert late_edge.CE_Q_START ^ rows[15] == 0xFFFF
    assert rows[8] == rows[15] and rows[0] ^ rows[15] == 0xFFFF


def ce_run(lateness, ce_access_ns, errors, access_ns, split_mv):
    ce = macro.Op("ce", 1.0, 15, 0xAAAA, "ce")
    late = macro.Op("read", 9.0, 0, 0x5555, f"late {lateness}")
    results = [dict(judged(ce, 0, ce_access_ns), split=[0.5]),
               dict(judged(late, errors, access_ns), split=[value * 1e-3 for value in split_mv])]
    return lateness, late, results


def ce_runs():
    """Four reads from CE: the 2.15 and 2.2 ns ones read wrong, the 2.1 ns one right with
    78.9 mV of split at its second release; the slowest right read is the 2.3 ns one."""
    return [ce_run(2.1, 4.0, 0, 4.2, [494.0, 78.9]), ce_run(2.15, 4.0, 8, None, [494.0, 9.4]),
            ce_run(2.2, 4.0, 8, None, [494.0, 2.0]), ce_run(2.3, 4.6, 0, 4.3, [205.0])]


def test_figures_of_hand_made_reads_from_ce():
    figures = late_edge.summarize_ce(ce_runs())
    assert figures == pytest.approx({"errors": 16, "worst_late_ns": 2.15, "t_access_ns": 4.3,
                                     "split_mv": 2.0})


def test_the_reads_from_ce_do_not_depend_on_the_order():
    runs = ce_runs()
    reversed_figures = late_edge.summarize_ce(runs[::-1])
    assert reversed_figures["t_access_ns"] == pytest.approx(4.3)
    assert reversed_figures["split_mv"] == pytest.approx(2.0)
    assert reversed_figures["worst_late_ns"] == pytest.approx(2.2)   # first in the order given


def test_a_right_sweep_from_ce_gives_zero_and_its_least_split():
    runs = [ce_run(2.0, 4.0, 0, 4.25, [391.0]), ce_run(2.05, 4.0, 0, 4.1, [480.0, 520.0])]
    figures = late_edge.summarize_ce(runs)
    assert figures == pytest.approx({"errors": 0, "worst_late_ns": 0.0, "t_access_ns": 4.25,
                                     "split_mv": 391.0})


def test_a_sweep_from_ce_without_runs_or_timed_reads_fails():
    with pytest.raises(macro.BenchError):
        late_edge.summarize_ce([])
    with pytest.raises(macro.BenchError):
        late_edge.summarize_ce([ce_run(2.2, 4.0, 8, None, [2.0])])
    with pytest.raises(macro.BenchError):
        late_edge.summarize_ce([ce_run(2.2, 4.0, 0, 4.2, [])])


def test_a_late_read_from_ce_that_was_not_judged_fails():
    lateness, late, results = ce_run(2.2, 4.0, 0, 4.2, [300.0])
    with pytest.raises(macro.BenchError):
        late_edge.summarize_ce([(lateness, late, results[:1])])


@pytest.mark.parametrize("split", [None, [math.nan], ["0.3"]])
def test_a_garbled_split_from_ce_fails(split):
    lateness, late, results = ce_run(2.2, 4.0, 0, 4.2, [300.0])
    results[1]["split"] = split
    with pytest.raises(ValueError):
        late_edge.summarize_ce([(lateness, late, results)])
