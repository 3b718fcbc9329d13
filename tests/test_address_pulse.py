import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import address_pulse  # noqa: E402

PULSES = (("a0_100ps", (0,), 0.1), ("all_300ps", (0, 1, 2, 3), 0.3))


def test_each_pulse_leaves_word_0_and_returns_inside_its_width():
    program, windows = address_pulse.program_for(1.2, pulses=PULSES)
    assert [(name, pin) for name, pin, _, _ in windows] == [("a0_100ps", "a0"), ("all_300ps", "a0")]
    for (_, bits, width), (_, _, start, _) in zip(PULSES, windows):
        moved = sum(1 << bit for bit in bits)
        assert program.word_at(start - 0.01) == 0
        assert program.word_at(start + 0.01) == moved
        assert program.word_at(start + width - 0.01) == moved
        assert program.word_at(start + width + 0.01) == 0


def test_every_read_is_of_word_0_and_must_not_move_q():
    program, _ = address_pulse.program_for(1.2, pulses=PULSES)
    reads = program.ops[1:-2]
    assert [op.pins for op in reads] == [("A0",), ("A0", "A1", "A2", "A3")]
    assert all(op.address == 0 and op.expected == 0x5555 and op.glitch_free for op in reads)


def test_the_words_a_pulse_reaches_hold_the_inverse():
    rows = address_pulse.background()
    assert rows[0] == 0x5555
    assert rows[1] == rows[15] == 0xAAAA


def test_the_words_the_pulses_reached_are_read_back_last():
    program, windows = address_pulse.program_for(1.2, pulses=PULSES)
    last_two = program.ops[-2:]
    assert [(op.address, op.expected, op.glitch_free) for op in last_two] == [(15, 0xAAAA, False), (1, 0xAAAA, False)]
    assert last_two[0].start == windows[-1][3]
    assert program.stop >= program.ops[-1].end + 0.1
