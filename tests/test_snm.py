import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "snm_post.py"
sys.path.insert(0, str(ROOT / "benches"))

import snm_post  # noqa: E402

SWEEP = np.arange(-0.1, 1.1 + 1e-9, 1e-3)


def inverter(threshold, gain):
    """Piecewise-linear VTC from 1 V to 0 V, crossing 0.5 V at the threshold."""
    return np.clip(0.5 - gain * (SWEEP - threshold), 0.0, 1.0)


def write_sweep(path, left, right, sweep=SWEEP):
    rows = [f"{s:.6e} {a:.6e} {s:.6e} {b:.6e}" for s, a, b in zip(sweep, left, right)]
    path.write_text("\n".join(rows) + "\n")
    return path


def run_script(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


# KNOWN ANSWERS

def test_symmetric_linear_cell():
    # Gain g between the rails gives a square of 0.5 * (1 - 1/g) in each lobe.
    curve = inverter(0.5, 4.0)
    q_high, q_low = snm_post.lobe_margins(SWEEP, curve, curve)
    assert q_high == pytest.approx(0.375, abs=2e-3)
    assert q_low == pytest.approx(0.375, abs=2e-3)


def test_skewed_thresholds_take_smaller_lobe():
    # Near-step VTCs: each lobe is a rectangle, so the squares are 0.4 V and 0.5 V.
    q_high, q_low = snm_post.lobe_margins(SWEEP, inverter(0.4, 1000.0), inverter(0.5, 1000.0))
    assert q_high == pytest.approx(0.4, abs=3e-3)
    assert q_low == pytest.approx(0.5, abs=3e-3)
    assert snm_post.snm(SWEEP, inverter(0.4, 1000.0), inverter(0.5, 1000.0)) == pytest.approx(0.4, abs=3e-3)


def test_skewed_thresholds_other_order():
    q_high, q_low = snm_post.lobe_margins(SWEEP, inverter(0.5, 1000.0), inverter(0.4, 1000.0))
    assert q_high == pytest.approx(0.5, abs=3e-3)
    assert q_low == pytest.approx(0.4, abs=3e-3)
    assert snm_post.snm(SWEEP, inverter(0.5, 1000.0), inverter(0.4, 1000.0)) == pytest.approx(0.4, abs=3e-3)


def test_lobes_skip_tails_and_exact_zeros():
    gap = np.array([-0.1, 0.0, 0.2, 0.3, 0.0, -0.4, -0.2, 0.05, 0.5])
    assert snm_post.widest_lobes(gap) == (0.3, 0.4)
    assert snm_post.widest_lobes(-gap) == (0.4, 0.3)


def test_monostable_cell_has_no_margin():
    curve = inverter(0.5, 0.5)
    assert snm_post.snm(SWEEP, curve, curve) == 0.0


def test_script_prints_millivolts(tmp_path):
    path = write_sweep(tmp_path / "snm_sweep.txt", inverter(0.4, 1000.0), inverter(0.5, 1000.0))
    result = run_script(path)
    assert result.returncode == 0
    lines = [line for line in result.stdout.splitlines() if line.startswith("snm_mv")]
    assert len(lines) == 1
    assert float(lines[0].split("=")[1]) == pytest.approx(400.0, abs=3.0)


def test_script_reads_run_folder(tmp_path):
    write_sweep(tmp_path / snm_post.SWEEP_FILE, inverter(0.5, 4.0), inverter(0.5, 4.0))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0
    assert "snm_mv = 374." in result.stdout


# BROKEN INPUT

def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "snm_sweep.txt")
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_no_run_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0


@pytest.mark.parametrize("text", [
    "",
    "garbage\n" * 100,
    "-1.0e-01 1.08 -1.0e-01\n" * 100,
    "".join(f"{s} nan {s} 1.0\n" for s in SWEEP),
    "".join(f"{s} 1.0 {s} 1.0\n" for s in SWEEP[:10]),
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "snm_sweep.txt"
    path.write_text(text)
    result = run_script(path)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_truncated_ngspice_file_fails():
    result = run_script(ROOT / "tests" / "cases" / "snm" / "truncated_sweep.txt")
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_mismatched_inputs_fail(tmp_path):
    curve = inverter(0.5, 4.0)
    path = tmp_path / "snm_sweep.txt"
    rows = [f"{s} {a} {s + 0.01} {a}" for s, a in zip(SWEEP, curve)]
    path.write_text("\n".join(rows) + "\n")
    assert run_script(path).returncode != 0


def test_short_sweep_fails(tmp_path):
    curve = inverter(0.5, 4.0)
    stop = np.searchsorted(SWEEP, 0.6)
    path = write_sweep(tmp_path / "snm_sweep.txt", curve[:stop], curve[:stop], SWEEP[:stop])
    assert run_script(path).returncode != 0


def test_rising_curve_fails(tmp_path):
    path = write_sweep(tmp_path / "snm_sweep.txt", 1.0 - inverter(0.5, 4.0), inverter(0.5, 4.0))
    assert run_script(path).returncode != 0
