import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import demo  # noqa: E402
import loads_hold  # noqa: E402
import macro  # noqa: E402
import plot_read  # noqa: E402
from test_benches import NS, VDD, ramp  # noqa: E402


# DEMO SEQUENCE

def test_demo_runs_at_code_one_without_a_search():
    program = demo.demo_program(1.2)
    assert [program.level(f"T{bit}", 0.0) for bit in range(3)] == [1, 0, 0]
    assert all(len(program.levels[f"T{bit}"]) == 1 for bit in range(3))


def test_demo_writes_over_opposite_data_and_reads_it_back():
    program = demo.demo_program(1.2)
    kinds = [(op.kind, op.address, op.expected) for op in program.ops]
    assert kinds == [("ce", 5, 0xEDCB), ("write", 5, 0x1234), ("read", 10, 0xABCD)]
    assert demo.background()[demo.WORD] ^ demo.DATA == 0xFFFF
    assert demo.background()[demo.OTHER_WORD] == demo.OTHER_DATA
    rise = [when for when, level in program.levels["WE"] if level == 1]
    assert len(rise) == 1 and program.word_at(rise[0] + 0.01) == demo.WORD


def test_demo_changes_q_at_every_read():
    previous = demo.Q_START
    for op in demo.demo_program(1.2).ops:
        assert op.expected != previous, op.label
        previous = op.expected
    assert demo.Q_START & 1 != demo.OLD_DATA & 1 != demo.DATA & 1 != demo.OTHER_DATA & 1


def test_demo_saves_the_word_lines_beside_the_macro_probes():
    names = demo.probes()
    assert names[:len(macro.probes())] == macro.probes()
    assert "v(xdut.wl5)" in names and "v(xdut.wl10)" in names


# PLOT

def plot_wave(word_lines=True):
    t = np.linspace(0, 10 * NS, 101)
    names = plot_read.ADDRESS + plot_read.Q + ["v(ce)", "v(we)", "v(xdut.atr)", "v(xdut.wlen)",
                                               "v(xdut.xcol0.bl)", "v(xdut.xcol0.blb)"]
    if word_lines:
        names += plot_read.WORD_LINES
    return dict({"time": t}, **{name: np.zeros_like(t) for name in names})


def test_plot_shows_word_lines_when_saved_and_their_enable_otherwise():
    labels = [label for label, _ in plot_read.panels(plot_wave())]
    assert labels == ["A[3:0]", "CE", "WE", "ATR", "WL", "BL0, BLB0", "Q[15:0]"]
    labels = [label for label, _ in plot_read.panels(plot_wave(word_lines=False))]
    assert "WLEN" in labels and "WL" not in labels


def test_plot_of_a_transient_without_q_fails():
    wave = plot_wave()
    del wave["v(q7)"]
    with pytest.raises(ValueError):
        plot_read.panels(wave)


def test_plot_of_a_truncated_raw_file_fails(tmp_path):
    raw = Path(__file__).parent / "cases" / "doc" / "truncated.raw"
    with pytest.raises(ValueError):
        plot_read.main(raw, tmp_path / "read.png")
    assert not (tmp_path / "read.png").exists()


# LOADS BENCH DECK

class Corner:
    name = "ff_hot"
    vdd = 1.32
    vdda = 1.32
    header = Path("/header.spice")
    netlist = Path("/cells.spice")


PIN_FF = {"wl": 2.0, "pre": 7.0, "ofq": 10.0, "seq": 8.0, "sae": 10.0, "vb": 6.0, "wen": 4.0}


@pytest.fixture
def deck(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text, next_edge = loads_hold.deck(Corner(), PIN_FF)
    return text.splitlines(), next_edge


def test_loads_are_held_off_in_slices_c_and_d_only(deck):
    lines, _ = deck
    slices = {line.split()[0]: line.split() for line in lines if line.endswith(" colslice")}
    assert sorted(slices) == ["xa", "xb", "xc", "xd"]
    for name, ofq in (("xa", "ofq"), ("xb", "ofq"), ("xc", "vdd"), ("xd", "vdd")):
        assert slices[name][1 + 16 + 1] == ofq                # WL0..WL15, PRE_N, then OFQ
        assert slices[name][1 + 16] == "pre_n"


def test_other_slices_load_ofq_for_fourteen_and_the_rest_for_twelve(deck):
    lines, _ = deck
    caps = {line.split()[1]: line.split()[-1] for line in lines if line.startswith("xc")}
    assert caps["ofq"] == "c=142.000f"                        # 14 x 10 fF and 2 fF of wire
    assert caps["pre_n"] == "c=86.000f"
    assert caps["wl0"] == caps["wl15"] == "c=26.000f"


def test_cells_start_with_row_zero_low_and_the_others_by_slice(deck):
    lines, _ = deck
    text = "\n".join(lines)
    for name, others in (("a", 0), ("b", 1), ("c", 0), ("d", 1)):
        assert f"v(x{name}.xcell0_q)=0 v(x{name}.xcell0_qb)=1.32" in text
        for row in range(1, 16):
            level = f"{others * Corner.vdda:g}"
            assert f"v(x{name}.xcell{row}_q)={level} " in text


def test_next_read_is_one_address_edge_after_the_idle(deck):
    lines, next_edge = deck
    assert next_edge == pytest.approx(loads_hold.CE_RISE + loads_hold.IDLE)
    sources = {line.split()[0]: line.split(" ", 3)[3] for line in lines if line.endswith(")")
               and line.startswith("v")}
    assert sources["va0_source"] == "pwl(0 0 1000.5000n 0 1000.5500n 1.32)"
    assert sources["vce_source"] == "pwl(0 0 0.5000n 0 0.5500n 1.32)"
    assert sources["va1_source"] == sources["vwe_source"] == "pwl(0 0)"
    assert [sources[f"vt{bit}_source"] for bit in range(3)] == ["pwl(0 1.32)", "pwl(0 0)", "pwl(0 0)"]


# RECOVERY AND DROOP

def test_recovery_of_an_exponential_return():
    t = np.linspace(0, 100 * NS, 20001)
    line = VDD - 0.4 * np.exp(-t / (5 * NS))        # within 10 mV after 5 ns x ln(40) = 18.4 ns
    assert loads_hold.recovery(t, line, VDD, 0.0, t[-1]) == pytest.approx(18.44 * NS, rel=2e-3)
    assert loads_hold.recovery(t, line, VDD, 10 * NS, t[-1]) == pytest.approx(8.44 * NS, rel=2e-3)


def test_recovery_is_zero_for_a_line_already_at_vdd_and_none_for_one_that_stays_low():
    t = np.linspace(0, 100 * NS, 101)
    assert loads_hold.recovery(t, np.full_like(t, VDD - 0.005), VDD, 0.0, t[-1]) == 0.0
    assert loads_hold.recovery(t, np.full_like(t, VDD - 0.3), VDD, 0.0, t[-1]) is None
    falling = VDD - 0.005 - 1e6 * t                   # falls away from VDD, never returns
    assert loads_hold.recovery(t, falling, VDD, 10 * NS, t[-1]) is None


def test_below_is_positive_under_vdd_and_negative_above():
    t = np.linspace(0, 10 * NS, 11)
    assert loads_hold.below(t, np.full_like(t, VDD - 0.25), VDD, 5 * NS) == pytest.approx(0.25)
    assert loads_hold.below(t, np.full_like(t, VDD + 0.01), VDD, 5 * NS) == pytest.approx(-0.01)


# Per slice: time constant of the read line's return (ns, with the loads), split at the first
# release and at the next one (V). Order reversed swaps a with b and c with d.
SHAPES = {"a": (5.0, 0.180, 0.200), "b": (2.0, 0.170, 0.150), "c": (None, 0.210, 0.260),
          "d": (None, 0.190, 0.120)}
SWAPPED = {"a": "b", "b": "a", "c": "d", "d": "c"}


def idle_wave(order="forward"):
    """A read of row 0 released at 2 ns with its window ending at 3 ns, an idle to 1000.5 ns and
    a read of row 1 released at 1002 ns, which holds 0 in a and c and 1 in b and d.

    With the loads (a, b) the read line returns as 0.4 V exp(-t / tau) after the window, and
    the idle line of b ends 3 mV under VDD. Without them (c, d) the read line holds 0.3 V under
    VDD and the idle line of d falls 40 mV in the idle.
    """
    t = np.concatenate([np.linspace(0, 40 * NS, 8001), np.linspace(40.1 * NS, 990 * NS, 200),
                        np.linspace(990.1 * NS, 1006 * NS, 3200)])
    wave = {"time": t}
    wave["v(seq)"] = ramp(t, 1, [2.0, 3.0, 1002.0, 1003.0])
    wave["v(ofq)"] = 0.8 * ramp(t, 0, [2.1, 2.9]) / VDD
    after = np.clip(t - 3 * NS, 0, None)
    developing = (t > 1.5 * NS) & (t < 2.5 * NS)
    reading = t >= 1001 * NS
    for name in loads_hold.SLICES:
        tau, first, second = SHAPES[name if order == "forward" else SWAPPED[name]]
        bl = np.full_like(t, VDD - 0.3) if tau is None else VDD - 0.4 * np.exp(-after / (tau * NS))
        bl[t < 1.5 * NS] = VDD
        bl[developing] = VDD - first
        blb = np.full_like(t, VDD)
        if name in ("b", "d"):
            blb = VDD - (0.003 if name == "b" else 0.040) * np.clip(t / (1000 * NS), 0, 1)
        if name in ("a", "c"):
            bl[reading], blb[reading] = VDD - second, VDD
            wave[f"v(q{name})"] = ramp(t, 1, [2.5])
        else:
            bl[reading], blb[reading] = VDD, VDD - second
            wave[f"v(q{name})"] = ramp(t, 1, [2.5, 1003.0])
        wave[f"v(x{name}.bl)"] = bl
        wave[f"v(x{name}.blb)"] = blb
    return wave


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_measure_takes_the_slower_recovery_and_the_smaller_split(order):
    figures = loads_hold.measure(idle_wave(order), VDD, 1000.5)
    assert figures["idle_ns"] == pytest.approx(997.5, abs=0.01)
    assert figures["recovery_ns"] == pytest.approx(5 * np.log(40), abs=0.02)
    assert figures["recovered_off"] == 0
    assert figures["read_line_start_mv"] == pytest.approx(400, abs=0.5)
    assert figures["read_line_end_mv"] == pytest.approx(0, abs=0.01)
    assert figures["read_line_end_mv_off"] == pytest.approx(300, abs=0.01)
    assert figures["idle_line_end_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["idle_line_end_mv_off"] == pytest.approx(40, abs=0.1)
    assert figures["split_first_mv"] == pytest.approx(170, abs=0.01)
    assert figures["split_first_mv_off"] == pytest.approx(190, abs=0.1)
    assert figures["split_next_mv"] == pytest.approx(150, abs=0.01)
    assert figures["split_next_mv_off"] == pytest.approx(120, abs=0.1)
    assert figures["ofq_peak_v"] == pytest.approx(0.8, abs=0.01)
    assert figures["errors"] == 0


def test_a_line_with_loads_that_never_returns_has_no_recovery_figure():
    wave = idle_wave()
    wave["v(xb.bl)"] = np.where(wave["time"] < 2 * NS, VDD, VDD - 0.3)
    figures = loads_hold.measure(wave, VDD, 1000.5)
    assert "recovery_ns" not in figures


def test_a_wrong_q_counts():
    wave = idle_wave()
    wave["v(qc)"] = np.full_like(wave["time"], VDD)
    assert loads_hold.measure(wave, VDD, 1000.5)["errors"] == 2
    wave = idle_wave()
    wave["v(qd)"] = np.zeros_like(wave["time"])              # row 1 of d holds 1
    assert loads_hold.measure(wave, VDD, 1000.5)["errors"] == 1


def test_split_of_the_next_read_follows_each_slice_row_one():
    wave = idle_wave()
    for name in ("b", "d"):                                  # lines swapped: row 1 read as 0
        wave[f"v(x{name}.bl)"], wave[f"v(x{name}.blb)"] = wave[f"v(x{name}.blb)"], wave[f"v(x{name}.bl)"]
    figures = loads_hold.measure(wave, VDD, 1000.5)
    assert figures["split_next_mv"] == pytest.approx(-150, abs=0.01)
    assert figures["split_next_mv_off"] == pytest.approx(-120, abs=0.01)


def test_a_transient_without_the_next_release_fails():
    wave = idle_wave()
    wave["v(seq)"] = ramp(wave["time"], 1, [2.0, 3.0])
    with pytest.raises(macro.BenchError):
        loads_hold.measure(wave, VDD, 1000.5)


def test_a_transient_without_a_slice_fails():
    wave = idle_wave()
    del wave["v(xd.blb)"]
    with pytest.raises(KeyError):
        loads_hold.measure(wave, VDD, 1000.5)
