#!/usr/bin/env python3
import argparse
import os
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import figures

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "ihp-sg13g2/trim_search/base"
CORES = 2
LOG_TAIL = 40


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def work_area(flow_home):
    """The run's own folder: $SIGNOFF_DIR under signoff, else a new one in /tmp."""
    if not os.environ.get("SIGNOFF_DIR"):
        return Path(tempfile.mkdtemp(prefix="trim_search_flow_", dir="/tmp"))
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    if flow_home in work.parents:
        fail(f"{work} is inside FLOW_HOME")

    # A result left by an earlier run must never be read as this one's.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    return work


def flow_environment(environ):
    """The flow's environment: abc's temporary files in /tmp, and no job server or flags
    inherited from a make that called this script, since ORFS's own targets broke under the
    -j2 -O of make check ('No rule to make target 2_1_floorplan.sdc')."""
    env = {key: value for key, value in environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env["TMPDIR"] = "/tmp"
    return env


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "trim_search.sv"))
    args = parser.parse_args()

    # TOOLS AND SOURCES
    if not os.environ.get("FLOW_HOME"):
        fail("FLOW_HOME is unset")
    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"missing tool: {tool}")
    rtl = Path(args.rtl).resolve()
    if not rtl.is_file():
        fail(f"missing RTL: {rtl}")
    work = work_area(flow_home)
    print(f"flow: working in {work}", file=sys.stderr)

    # STOCK FLOW
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"FLOW_HOME={flow_home}", f"WORK_HOME={work}", f"VERILOG_FILES={rtl}",
               f"NUM_CORES={CORES}", "finish"]
    env = flow_environment(os.environ)
    log = work / "flow.log"
    start = time.monotonic()
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=work, env=env, stdout=stream, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    if status != 0:
        sys.stderr.writelines(log.read_text(errors="replace").splitlines(keepends=True)[-LOG_TAIL:])
        fail(f"the flow stopped with status {status}; log in {log}")

    # FIGURES
    results = work / "results" / DESIGN
    for name in ("6_final.odb", "6_final.gds", "6_final.sdc"):
        if not (results / name).is_file():
            fail(f"missing {results / name}")
    try:
        figures.check_derate(results / "6_final.sdc")
        found = figures.read(work / "logs" / DESIGN)
    except figures.FlowError as error:
        fail(str(error))
    print(f"violations = {found['violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"wall_min = {wall / 60:.2f}")
    print(f"cpu_min = {cpu / 60:.2f}")


if __name__ == "__main__":
    main()
