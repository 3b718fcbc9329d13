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
