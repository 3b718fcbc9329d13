import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import we_pulse  # noqa: E402


# LEAST PASSING WIDTH

def test_least_width_is_the_first_that_writes():
    assert we_pulse.least_passing([1.0, 1.5, 2.0, 2.5], [16, 3, 0, 0]) == 2.0


def test_least_width_does_not_depend_on_the_order():
    assert we_pulse.least_passing([2.5, 2.0, 1.5, 1.0], [0, 0, 3, 16]) == 2.0
    assert we_pulse.least_passing([1.5, 2.5, 1.0, 2.0], [3, 0, 16, 0]) == 2.0


def test_a_narrow_pass_below_a_failure_does_not_count():
    assert we_pulse.least_passing([1.0, 1.5, 2.0, 2.5], [0, 5, 0, 0]) == 2.0


def test_every_width_writing_gives_the_narrowest():
    assert we_pulse.least_passing([1.0, 1.5, 2.0], [0, 0, 0]) == 1.0


def test_widest_failing_gives_none():
    assert we_pulse.least_passing([1.0, 1.5, 2.0], [0, 0, 1]) is None


@pytest.mark.parametrize("widths, errors", [([1.0, 2.0], [0]), ([], []), ([1.0, 2.0], [0, -1])])
def test_garbled_counts_fail(widths, errors):
    with pytest.raises(ValueError):
        we_pulse.least_passing(widths, errors)


# PROGRAM

def test_each_write_overturns_its_word_at_its_width():
    program = we_pulse.program_for(1.2)
    writes = [op for op in program.ops if op.kind == "write"]
    assert len(writes) == len(we_pulse.WIDTHS)
    for op, width in zip(writes, we_pulse.WIDTHS):
        assert op.expected == we_pulse.background()[op.address] ^ 0xFFFF
        rise = [when for when, level in program.levels["WE"] if level == 1 and when <= op.after]
        assert op.after - max(rise) == pytest.approx(width)
    assert len({op.address for op in writes}) == len(writes)
