import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sa_offset.sp"
POST = ROOT / "benches" / "sa_offset_post.py"
SPICEINIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
FAILURE = "sa_offset: no decision at the search bounds or Q left between the rails"
sys.path.insert(0, str(ROOT / "benches"))

import sa_offset_post  # noqa: E402

VDD = 1.2
NS = 1e-9


def run_deck(folder, edits=()):
    text = DECK.read_text().replace(".include cells/", f".include {ROOT}/cells/")
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    (folder / "deck.sp").write_text(text)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, env=env, timeout=900)
    return result.stdout


def figures(stdout, name="offset_mv"):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)$", stdout, re.M)]


def shifted(folder, volts):
    # A source in series with the BL gate moves the flip point by exactly its value.
    edit = ("xsense bl blb seq sae vb q vdd 0 sense_amp",
            f"vshift bl blshift {volts}\nxsense blshift blb seq sae vb q vdd 0 sense_amp")
    found = figures(run_deck(folder, [edit]))
    assert len(found) == 1
    return found[0]


def run_post(path):
    return subprocess.run([sys.executable, str(POST), str(path)], capture_output=True, text=True)


# DECK: KNOWN ANSWERS

@pytest.fixture(scope="module")
def unshifted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("unshifted")
    found = figures(run_deck(folder))
    assert len(found) == 1
    return found[0], folder


def test_positive_shift_reads_positive(tmp_path, unshifted):
    assert shifted(tmp_path, 0.012) - unshifted[0] == pytest.approx(12.0, abs=1.0)


def test_negative_shift_reads_negative(tmp_path, unshifted):
    assert shifted(tmp_path, -0.02) - unshifted[0] == pytest.approx(-20.0, abs=1.0)


def test_deck_writes_a_kick_file_the_post_reads(unshifted):
    result = run_post(unshifted[1] / sa_offset_post.KICK_FILE)
    assert result.returncode == 0, result.stderr
    assert len(figures(result.stdout, "kick_mv")) == 1
    assert 0.0 < figures(result.stdout, "sense_ns")[0] < 1.0


# DECK: FAILED MEASUREMENTS

def test_no_bias_prints_no_figure(tmp_path):
    stdout = run_deck(tmp_path, [("vce cein 0 {vdd}", "vce cein 0 0")])
    assert figures(stdout) == []
    assert FAILURE in stdout


def test_failed_measure_prints_no_figure(tmp_path):
    stdout = run_deck(tmp_path, [("meas tran qup find v(q) at=5.4n", "meas tran qup find v(q) at=20n")])
    assert figures(stdout) == []
    assert FAILURE in stdout


# POST: SYNTHETIC RELEASES

def synthetic(kicks, after=0.08, decide=0.3, q_delays=(0.4, None, 0.55, None)):
    """Four releases at 1, 3, 5 and 7 ns. Release k moves BL - BLB linearly by kicks[k] (V)
    until the decision, then by `after` more, which must not count."""
    time = np.arange(0.0, 9.0, 0.002) * NS
    seq = np.full_like(time, VDD)
    split = np.full_like(time, 0.1)
    rdec = np.zeros_like(time)
    sdec = np.zeros_like(time)
    q = np.zeros_like(time)
    for k, (kick, q_delay) in enumerate(zip(kicks, q_delays)):
        release = (1.0 + 2.0 * k) * NS
        seq[(time >= release) & (time < release + 0.6 * NS)] = 0.0
        ramp = np.clip((time - release) / (decide * NS), 0.0, 1.0)
        tail = np.clip((time - release - decide * NS) / (0.2 * NS), 0.0, 1.0)
        window = (time >= release) & (time < release + 1.5 * NS)
        split[window] = 0.1 + kick * ramp[window] + after * np.sign(kick) * tail[window]
        decider = rdec if k % 2 else sdec
        decider[(time >= release + decide * NS) & (time < release + 0.6 * NS)] = VDD
        if q_delay is not None:
            flip = time >= release + q_delay * NS
            q[flip] = VDD - q[flip]
    bl = VDD - 0.06 + split / 2
    blb = VDD - 0.06 - split / 2
    return {"time": time, "seq": seq, "bl": bl, "blb": blb, "rdec": rdec, "sdec": sdec, "q": q}


def write_kick(path, waves):
    columns = []
    for name in sa_offset_post.SIGNALS:
        columns += [waves["time"], waves[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")
    return path


def test_known_kick_and_sense_time():
    kick_mv, sense_ns = sa_offset_post.figures(sa_offset_post.sense_events(
        synthetic([-0.010, 0.025, -0.040, 0.005])))
    assert kick_mv == pytest.approx(40.0, abs=0.5)
    assert sense_ns == pytest.approx(0.55, abs=0.01)


def test_worst_kick_in_either_order_and_sign():
    forward = sa_offset_post.figures(sa_offset_post.sense_events(synthetic([0.030, -0.012, 0.0, 0.004])))
    backward = sa_offset_post.figures(sa_offset_post.sense_events(synthetic([0.004, 0.0, -0.012, 0.030])))
    assert forward[0] == pytest.approx(30.0, abs=0.5)
    assert backward[0] == pytest.approx(30.0, abs=0.5)


def test_slowest_sense_in_either_order():
    early = synthetic([0.01] * 4, q_delays=(0.7, None, 0.45, None))
    late = synthetic([0.01] * 4, q_delays=(0.45, None, 0.7, None))
    assert sa_offset_post.figures(sa_offset_post.sense_events(early))[1] == pytest.approx(0.7, abs=0.01)
    assert sa_offset_post.figures(sa_offset_post.sense_events(late))[1] == pytest.approx(0.7, abs=0.01)


def test_move_after_the_decision_does_not_count():
    events = sa_offset_post.sense_events(synthetic([0.02] * 4, after=0.2))
    assert [event["kick"] for event in events] == pytest.approx([0.02] * 4, abs=2e-3)


def test_common_mode_move_does_not_count():
    waves = synthetic([0.01] * 4)
    lift = 0.07 * np.clip((waves["time"] - 1.0 * NS) / (0.2 * NS), 0.0, 1.0)
    waves["bl"] = waves["bl"] + lift
    waves["blb"] = waves["blb"] + lift
    assert sa_offset_post.figures(sa_offset_post.sense_events(waves))[0] == pytest.approx(10.0, abs=0.5)


def test_script_prints_figures(tmp_path):
    path = write_kick(tmp_path / "kick.txt", synthetic([-0.010, 0.025, -0.040, 0.005]))
    result = run_post(path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout, "kick_mv") == pytest.approx([40.0], abs=0.5)
    assert figures(result.stdout, "sense_ns") == pytest.approx([0.55], abs=0.01)


# POST: MISSING OR GARBLED INPUT

def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "kick_mv" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = write_kick(tmp_path / "kick.txt", synthetic([0.01] * 4))
    path.write_text(path.read_text().replace("e-", "x-", 5))
    result = run_post(path)
    assert result.returncode != 0
    assert "kick_mv" not in result.stdout


def test_missing_column_fails(tmp_path):
    waves = synthetic([0.01] * 4)
    table = np.column_stack([waves["time"], waves["seq"], waves["time"], waves["bl"]])
    np.savetxt(tmp_path / "kick.txt", table)
    result = run_post(tmp_path / "kick.txt")
    assert result.returncode != 0
    assert "kick_mv" not in result.stdout


def test_release_without_decision_fails():
    waves = synthetic([0.01] * 4)
    waves["sdec"][waves["time"] > 4.5 * NS] = 0.0
    with pytest.raises(sa_offset_post.KickError):
        sa_offset_post.sense_events(waves)


def test_missing_release_fails():
    waves = synthetic([0.01] * 4)
    waves["seq"][waves["time"] > 6.5 * NS] = VDD
    with pytest.raises(sa_offset_post.KickError):
        sa_offset_post.figures(sa_offset_post.sense_events(waves))


def test_q_that_never_moves_fails():
    waves = synthetic([0.01] * 4)
    waves["q"][:] = 0.0
    with pytest.raises(sa_offset_post.KickError):
        sa_offset_post.figures(sa_offset_post.sense_events(waves))
