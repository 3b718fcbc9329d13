import os
import sys
import tempfile
from pathlib import Path

from simulate import SimulationError, simulate

from corners import corner_tables


def report(cases, reset):
    """Print each case to stderr and return the failed checks and unknown reset outputs."""
    failures = 0
    for case in cases:
        failed = case["failures"]
        failures += len(failed)
        print(f"{case['name']}: first pass {case['first_pass']}, code {case['code']}, "
              f"fail {case['fail']}, busy low after {case['cycles']} cycles, "
              f"{len(failed)} failed checks", file=sys.stderr)
        for line in failed:
            print(f"  {line}", file=sys.stderr)
    print(f"reset test: {len(reset['failures'])} failed checks, {len(reset['unknowns'])} unknown "
          f"outputs", file=sys.stderr)
    for line in reset["failures"] + reset["unknowns"]:
        print(f"  {line}", file=sys.stderr)
    return failures + len(reset["failures"]), len(reset["unknowns"])


def run(folder):
    results = simulate(["reset", "cases"], folder)
    cases = results["cases"]["cases"]
    names = [case["name"] for case in cases]
    if sorted(names) != sorted(corner_tables()):
        raise SimulationError(f"cases run {names} are not the tables of corners.py")
    failures, unknowns = report(cases, results["reset"])
    pin_unknowns = results["cases"]["unknown_pin_changes"]
    if pin_unknowns:
        print(f"{pin_unknowns} macro pin changes to an unknown level", file=sys.stderr)
    return failures + pin_unknowns, unknowns


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            failures, unknowns = run(Path(os.environ["SIGNOFF_DIR"]) / "logic")
        else:
            with tempfile.TemporaryDirectory(prefix="logic.") as folder:
                failures, unknowns = run(folder)
    except SimulationError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}", flush=True)
    print(f"reset_unknowns = {unknowns}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
