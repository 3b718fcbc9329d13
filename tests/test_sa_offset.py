import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sa_offset.sp"
SPICEINIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
FAILURE = "sa_offset: no decision at the search bounds or Q left between the rails"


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


def figures(stdout):
    return [float(value) for value in re.findall(r"^offset_mv = (\S+)$", stdout, re.M)]


def shifted(folder, volts):
    # A source in series with the BL gate moves the flip point by exactly its value.
    edit = ("xsense bl blb seq sae vb q vdd 0 sense_amp",
            f"vshift bl blshift {volts}\nxsense blshift blb seq sae vb q vdd 0 sense_amp")
    found = figures(run_deck(folder, [edit]))
    assert len(found) == 1
    return found[0]


# KNOWN ANSWERS

@pytest.fixture(scope="module")
def unshifted(tmp_path_factory):
    found = figures(run_deck(tmp_path_factory.mktemp("unshifted")))
    assert len(found) == 1
    return found[0]


def test_positive_shift_reads_positive(tmp_path, unshifted):
    assert shifted(tmp_path, 0.012) - unshifted == pytest.approx(12.0, abs=1.0)


def test_negative_shift_reads_negative(tmp_path, unshifted):
    assert shifted(tmp_path, -0.02) - unshifted == pytest.approx(-20.0, abs=1.0)


# FAILED MEASUREMENTS

def test_no_bias_prints_no_figure(tmp_path):
    stdout = run_deck(tmp_path, [("vce cein 0 {vdd}", "vce cein 0 0")])
    assert figures(stdout) == []
    assert FAILURE in stdout


def test_failed_measure_prints_no_figure(tmp_path):
    stdout = run_deck(tmp_path, [("meas tran qup find v(q) at=5.4n", "meas tran qup find v(q) at=20n")])
    assert figures(stdout) == []
    assert FAILURE in stdout
