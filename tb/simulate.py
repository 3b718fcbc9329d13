import json
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT / "benches", ROOT / "tb"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

RTL = ROOT / "rtl" / "trim_search.sv"
BENCH_MODULE = "search_bench"


class SimulationError(Exception):
    """A build or simulation that failed, or results that can't be read."""


def tail(path, lines=30):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return f"(no log at {path})"


def simulate(tests, folder):
    """Build the logic in Icarus, run the named tests of search_bench.py in folder under cocotb,
    and return each test's saved results by name (reset, cases, rule)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on PATH")
    try:
        from cocotb_tools.check_results import get_results
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise SimulationError(f"cocotb is not installed in {sys.executable} ({error})") from error

    folder = Path(folder).resolve()
    results = folder / "results"
    results.mkdir(parents=True, exist_ok=True)
    for name in tests:
        (results / f"{name}.json").unlink(missing_ok=True)
    build_log = folder / "build.log"
    sim_log = folder / "sim.log"
    xml = folder / "results.xml"
    xml.unlink(missing_ok=True)

    # BUILD AND RUN
    # The runner passes sys.path on as PYTHONPATH, so the bench finds tb/ and benches/.
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel="trim_search", build_dir=folder / "sim_build",
                     timescale=("1ns", "1ps"), always=True, log_file=build_log)
    except (Exception, SystemExit) as error:
        raise SimulationError(f"build failed ({error}):\n{tail(build_log)}") from error
    try:
        runner.test(test_module=BENCH_MODULE, hdl_toplevel="trim_search",
                    testcase=[f"test_{name}" for name in tests], seed=1, test_dir=folder,
                    results_xml=str(xml), extra_env={"LOGIC_RESULTS": str(results)},
                    log_file=sim_log)
    except (Exception, SystemExit) as error:
        raise SimulationError(f"simulation failed ({error}):\n{tail(sim_log)}") from error

    # RESULTS
    try:
        total, failed = get_results(xml)
    except (Exception, SystemExit) as error:
        raise SimulationError(f"{xml}: can't be read ({error})") from error
    if total != len(tests) or failed:
        raise SimulationError(f"{failed} of {total} cocotb tests failed, {len(tests)} run:\n{tail(sim_log)}")
    saved = {}
    for name in tests:
        path = results / f"{name}.json"
        try:
            saved[name] = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise SimulationError(f"{path}: can't be read ({error})") from error
    return saved
