import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "tb"), str(ROOT / "benches")]

from corners import model_tables, check_table, corner_tables, first_pass  # noqa: E402
from standin import CHECKERBOARD, Macro  # noqa: E402

ACCESS = [2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 4.2, 4.4]
IDLE = {"a": 0, "d": 0, "ce": 1, "we": 0, "t": 0}


def macro_at(passes=None, **pins):
    macro = Macro({"passes": passes or [True] * 8, "access_ns": ACCESS})
    macro.observe(0.0, dict(IDLE, **pins))
    return macro


def step(macro, time, **changes):
    return macro.observe(time, dict(macro.pins, **changes))


def rules(macro):
    return [rule for _, rule in macro.violations]


def write(macro, start, word, data, setup, width):
    step(macro, start, a=word, d=data)
    step(macro, start + setup, we=1)
    step(macro, start + setup + width, we=0)


# WRITES

def test_legal_write_stores_the_word():
    macro = macro_at()
    write(macro, 10.0, 15, CHECKERBOARD, setup=0.1, width=2.0)
    assert rules(macro) == []
    assert macro.words[15] == CHECKERBOARD


def test_short_we_is_counted_and_writes_nothing():
    macro = macro_at()
    write(macro, 10.0, 15, 0x1234, setup=0.3, width=1.9)
    assert rules(macro) == ["WE high width"]
    assert macro.words[15] != 0x1234


def test_address_set_up_under_minimum_is_counted():
    macro = macro_at()
    write(macro, 10.0, 3, 0x1234, setup=0.05, width=2.0)
    assert rules(macro) == ["a set-up to WE rising", "d set-up to WE rising"]


def test_address_with_we_rising_is_counted():
    macro = macro_at()
    step(macro, 10.0, a=3, we=1)
    assert rules(macro) == ["a set-up to WE rising"]


def test_address_moving_while_we_high_is_counted():
    macro = macro_at()
    write(macro, 10.0, 3, 0x1234, setup=0.3, width=2.0)
    step(macro, 20.0, we=1)
    step(macro, 21.0, a=4)
    step(macro, 23.0, d=0x4321)
    assert rules(macro) == ["a moved while WE high", "d moved while WE high"]


def test_address_moving_with_or_after_we_falling_is_legal():
    macro = macro_at()
    step(macro, 10.0, a=3)
    step(macro, 10.5, we=1)
    step(macro, 12.5, we=0, a=4)
    step(macro, 20.0, a=5)
    step(macro, 20.5, we=1)
    step(macro, 22.5, we=0)
    step(macro, 22.51, a=6)
    assert rules(macro) == []
    assert macro.words[3] == 0 and macro.words[5] == 0


def test_short_ce_low_is_counted_and_a_legal_one_is_not():
    macro = macro_at()
    step(macro, 10.0, ce=0)
    step(macro, 10.2, ce=1)
    step(macro, 20.0, ce=0)
    step(macro, 20.3, ce=1)
    assert rules(macro) == ["CE low width"]


# READS AND TRIM

def test_read_updates_q_after_access_of_the_code_at_its_start():
    macro = macro_at(t=2)
    macro.words[9] = 0x0F0F
    token, due = step(macro, 10.0, a=9)
    assert due == pytest.approx(10.0 + ACCESS[2] + 1.0)
    assert macro.complete(token) == 0x0F0F
    assert macro.q == 0x0F0F


def test_failing_code_leaves_q_as_it_was():
    passes = [True, False] + [True] * 6
    macro = macro_at(passes, t=1)
    macro.q = 0xAAAA
    assert step(macro, 10.0, a=9) is None
    assert macro.q == 0xAAAA


def test_new_edge_cancels_the_pending_update():
    macro = macro_at()
    macro.words[9] = 0x0F0F
    token, _ = step(macro, 10.0, a=9)
    step(macro, 11.0, a=10)
    assert macro.complete(token) is None
    assert macro.q == 0x0000


def test_we_falling_and_ce_rising_start_reads():
    macro = macro_at(ce=0, a=7)
    assert step(macro, 10.0, ce=1) is not None
    assert step(macro, 20.0, we=1) is None
    assert step(macro, 22.0, we=0) is not None


def test_trim_moving_during_a_read_is_counted():
    macro = macro_at()
    step(macro, 10.0, a=9)
    step(macro, 10.0 + ACCESS[0] + 0.9, t=1)
    assert rules(macro) == ["T moved during a read"]


def test_trim_moving_after_the_read_is_legal():
    macro = macro_at()
    step(macro, 10.0, a=9)
    step(macro, 10.0 + ACCESS[0] + 1.0, t=1)
    step(macro, 20.0, a=3)
    assert rules(macro) == []


def test_trim_close_ahead_of_an_address_edge_is_counted():
    macro = macro_at()
    step(macro, 10.0, t=1)
    step(macro, 10.4, a=9)
    step(macro, 20.0, t=2)
    step(macro, 20.5, a=3)
    assert rules(macro) == ["T lead to an address edge"]


def test_trim_with_an_address_edge_is_counted_both_ways():
    macro = macro_at()
    step(macro, 10.0, t=1, a=9)
    assert rules(macro) == ["T lead to an address edge", "T moved during a read"]


# TABLES

def test_tables_cover_the_search_branches():
    tables = corner_tables()
    synthetic = {name: table for name, table in tables.items() if name.startswith("synthetic_")}
    model = {name: table for name, table in tables.items() if name.startswith("model_")}
    assert len(synthetic) + len(model) == len(tables)
    assert sorted(first_pass(table) for table in synthetic.values() if first_pass(table) is not None) == [0, 2, 3, 7]
    assert any(first_pass(table) is None for table in synthetic.values())
    assert sorted(model) == ["model_ff_hot", "model_fs_hot", "model_sf_cold", "model_ss_cold", "model_tt"]
    assert all(1.0 <= access <= 6.0 for table in tables.values() for access in table["access_ns"])


@pytest.mark.parametrize("text", [
    "corner,code,passes,access_ns\ntt,0,1,2.7\n",
    "corner,code,passes,access_ns\n" + "".join(f"{c},{k},1,2.7\n" for c in
        ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot") for k in (0, 2, 1, 3, 4, 5, 6, 7)),
    "corner,code,passes,access_ns\n" + "".join(f"{c},{k},yes,2.7\n" for c in
        ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot") for k in range(8)),
])
def test_garbled_model_tables_raise(tmp_path, text):
    path = tmp_path / "tables.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        model_tables(path)
    with pytest.raises(ValueError):
        model_tables(tmp_path / "missing.csv")


@pytest.mark.parametrize("table", [
    {"passes": [True] * 7, "access_ns": ACCESS},
    {"passes": [True] * 8, "access_ns": ACCESS[:7]},
    {"passes": [1] * 8, "access_ns": ACCESS},
    {"passes": [True] * 8, "access_ns": ACCESS[:7] + [0.0]},
    {"passes": [True] * 8, "access_ns": ACCESS[:7] + [float("nan")]},
    {"passes": [True] * 8, "access_ns": ACCESS[:7] + ["4.4"]},
    {"passes": [True] * 8},
    None,
])
def test_garbled_table_raises(table):
    with pytest.raises(ValueError):
        check_table("garbled", table)
    with pytest.raises(ValueError):
        Macro(table)
