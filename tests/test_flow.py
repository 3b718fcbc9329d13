import importlib.util
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def copy_case(name, folder):
    shutil.copytree(CASES / name, folder / name)
    return folder / name


def edit_final(folder, **changes):
    path = folder / figures.FINAL_METRICS
    metrics = json.loads(path.read_text())
    metrics.update(changes)
    path.write_text(json.dumps(metrics))


# KNOWN ANSWERS

def test_clean_route_reads_its_figures():
    found = figures.read(CASES / "clean")
    assert found["violations"] == 0
    assert found["setup_slack_ns"] == pytest.approx(0.513299, abs=1e-6)
    assert found["hold_slack_ns"] == pytest.approx(0.0787757, abs=1e-7)


def test_failing_route_sums_every_violation():
    total, parts = figures.violations({name: figures.load_metrics(CASES / "failing" / name)
                                       for name in (figures.ROUTE_METRICS, figures.FINAL_METRICS)})
    assert total == 7
    assert parts["detailedroute__route__drc_errors"] == 3
    assert parts["detailedroute__antenna__violating__nets"] == 1
    assert parts["finish__timing__drv__max_slew"] == 2
    assert parts["finish__timing__drv__max_fanout"] == 1


def test_negative_slack_reads_negative():
    found = figures.read(CASES / "failing")
    assert found["setup_slack_ns"] == pytest.approx(-0.123, abs=1e-9)
    assert found["hold_slack_ns"] == pytest.approx(-0.034, abs=1e-9)


# WORST OVER THE CORNERS

def test_worst_setup_at_slow_and_hold_at_fast():
    final = figures.load_metrics(CASES / "clean" / figures.FINAL_METRICS)
    assert figures.worst_slack(final, "setup") == pytest.approx(0.513299)
    assert figures.worst_slack(final, "hold") == pytest.approx(0.0787757)


def test_worst_setup_at_fast_and_hold_at_slow():
    final = figures.load_metrics(CASES / "failing" / figures.FINAL_METRICS)
    assert figures.worst_slack(final, "setup") == pytest.approx(-0.123)
    assert figures.worst_slack(final, "hold") == pytest.approx(-0.034)


def test_flow_worst_that_disagrees_with_the_corners_fails(tmp_path):
    folder = copy_case("clean", tmp_path)
    edit_final(folder, **{"finish__timing__setup__ws": 1.2873})
    with pytest.raises(figures.FlowError, match="flow's own"):
        figures.read(folder)


def test_untimed_design_fails(tmp_path):
    folder = copy_case("clean", tmp_path)
    edit_final(folder, **{"finish__timing__hold__ws": 1e30,
                          "finish__timing__hold__ws__corner:slow": 1e30,
                          "finish__timing__hold__ws__corner:fast": 1e30})
    with pytest.raises(figures.FlowError, match="no path"):
        figures.read(folder)


# MISSING AND GARBLED INPUT

def test_missing_final_metrics_fail(tmp_path):
    folder = copy_case("clean", tmp_path)
    (folder / figures.FINAL_METRICS).unlink()
    with pytest.raises(figures.FlowError, match="cannot read"):
        figures.read(folder)


def test_missing_route_metrics_fail(tmp_path):
    folder = copy_case("clean", tmp_path)
    (folder / figures.ROUTE_METRICS).unlink()
    with pytest.raises(figures.FlowError, match="cannot read"):
        figures.read(folder)


def test_truncated_metrics_fail():
    with pytest.raises(figures.FlowError, match="not valid JSON"):
        figures.read(CASES / "garbled")


def test_missing_corner_fails(tmp_path):
    folder = copy_case("clean", tmp_path)
    path = folder / figures.FINAL_METRICS
    metrics = json.loads(path.read_text())
    del metrics["finish__timing__hold__ws__corner:fast"]
    path.write_text(json.dumps(metrics))
    with pytest.raises(figures.FlowError, match="corner:fast"):
        figures.read(folder)


@pytest.mark.parametrize("value", ["N/A", None, True, 1.5, -1])
def test_count_that_is_not_a_count_fails(tmp_path, value):
    folder = copy_case("clean", tmp_path)
    edit_final(folder, **{"finish__timing__drv__max_cap": value})
    with pytest.raises(figures.FlowError, match="max_cap"):
        figures.read(folder)


def test_slack_that_is_text_fails(tmp_path):
    folder = copy_case("clean", tmp_path)
    edit_final(folder, **{"finish__timing__setup__ws__corner:slow": "-0.2"})
    with pytest.raises(figures.FlowError, match="not a number"):
        figures.read(folder)


# DERATE IN THE FINAL CONSTRAINTS

def test_derate_is_found():
    figures.check_derate(CASES / "derated.sdc")


@pytest.mark.parametrize("name", ["early_only.sdc", "half_derate.sdc", "missing.sdc"])
def test_lost_or_wrong_derate_fails(name):
    with pytest.raises(figures.FlowError):
        figures.check_derate(CASES / name)


# THE SCRIPT

def test_script_without_rtl_fails_and_prints_no_figure(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), FLOW_HOME=os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), "--rtl", str(tmp_path / "none.sv")],
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_flow_runs_without_the_calling_make_s_flags():
    sys.path.insert(0, str(ROOT / "flow"))
    run_spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
    run = importlib.util.module_from_spec(run_spec)
    run_spec.loader.exec_module(run)
    env = run.flow_environment({"MAKEFLAGS": "-j2 -O --jobserver-auth=fifo:/tmp/x", "MFLAGS": "-j2",
                                "MAKELEVEL": "1", "PATH": "/bin", "TMPDIR": "/var/tmp"})
    assert env == {"PATH": "/bin", "TMPDIR": "/tmp"}
