import json
import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")
ROUTE_METRICS = "5_2_route.json"
FINAL_METRICS = "6_report.json"
AGREEMENT_NS = 0.001   # the flow's own worst slack against ours over the corners
UNCONSTRAINED_NS = 1e3   # OpenSTA gives about 1e30 where no path is timed

# detailed-route DRC and antenna violations, then the final report's slew, load and fanout ones
VIOLATION_KEYS = (
    (ROUTE_METRICS, "detailedroute__route__drc_errors"),
    (ROUTE_METRICS, "detailedroute__antenna__violating__nets"),
    (FINAL_METRICS, "finish__timing__drv__max_slew"),
    (FINAL_METRICS, "finish__timing__drv__max_cap"),
    (FINAL_METRICS, "finish__timing__drv__max_fanout"),
)

DERATE = re.compile(r"^set_timing_derate\s+(-early|-late)\s+([0-9.]+)\s*$", re.MULTILINE)


class FlowError(Exception):
    pass


def load_metrics(path):
    path = Path(path)
    try:
        metrics = json.loads(path.read_text())
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not valid JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics object")
    return metrics


def number(metrics, key, source):
    if key not in metrics:
        raise FlowError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{source}: {key} is {value!r}, not a number")
    return float(value)


def count(metrics, key, source):
    value = number(metrics, key, source)
    if value < 0 or value != int(value):
        raise FlowError(f"{source}: {key} is {value}, not a count")
    return int(value)


def violations(files):
    """Total and per key of the violation counts, from {file name: metrics}."""
    parts = {key: count(files[name], key, name) for name, key in VIOLATION_KEYS}
    return sum(parts.values()), parts


def worst_slack(final, check):
    """Worst slack in ns over the corners, for check "setup" or "hold"."""
    slacks = {corner: number(final, f"finish__timing__{check}__ws__corner:{corner}", FINAL_METRICS)
              for corner in CORNERS}
    worst = min(slacks.values())
    if abs(worst) > UNCONSTRAINED_NS:
        raise FlowError(f"{check} slack {worst} ns: no path is timed")
    overall = number(final, f"finish__timing__{check}__ws", FINAL_METRICS)
    if abs(overall - worst) > AGREEMENT_NS:
        raise FlowError(f"{check} slack over the corners is {worst} ns, the flow's own is {overall} ns")
    return worst


def check_derate(sdc_path, early=0.95, late=1.05):
    """Refuse a final SDC that lost the derate."""
    try:
        text = Path(sdc_path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {sdc_path}: {error.strerror}") from error
    found = {side: float(value) for side, value in DERATE.findall(text)}
    for side, wanted in (("-early", early), ("-late", late)):
        if side not in found or abs(found[side] - wanted) > 1e-6:
            raise FlowError(f"{sdc_path}: set_timing_derate {side} is {found.get(side)}, not {wanted}")


def read(log_dir):
    """The bench's figures from an ORFS log folder."""
    files = {name: load_metrics(Path(log_dir) / name) for name in (ROUTE_METRICS, FINAL_METRICS)}
    total, _ = violations(files)
    return {
        "violations": total,
        "setup_slack_ns": worst_slack(files[FINAL_METRICS], "setup"),
        "hold_slack_ns": worst_slack(files[FINAL_METRICS], "hold"),
    }
