#!/usr/bin/env python3
"""Sequencer through the stock OpenROAD flow on ihp-sg13g2.

The flow's own `make lvs` fails as installed, so the flow stops at its final
report, and the layout is not compared with the netlist here.
"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM_DIR = FLOW_HOME / "platforms" / "ihp-sg13g2"
THREADS = "2"


def fail(message):
    print(f"flow: error: {message}", flush=True)
    sys.exit(1)


def read(path):
    if not path.is_file():
        fail(f"missing report {path}")
    return path.read_text(errors="replace")


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    work = (Path(run_dir) / "flow") if run_dir else ROOT / "build" / "flow"
    work = work.resolve()

    # Start from an empty work folder
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    print(f"flow: work folder {work}", flush=True)

    # Run the stock flow to its final report
    variables = [
        f"FLOW_HOME={FLOW_HOME}",
        f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"WORK_HOME={work}",
        f"NUM_CORES={THREADS}",
    ]
    started = time.time()
    with open(work / "make.log", "w") as log:
        status = subprocess.run(["make", "-f", str(FLOW_HOME / "Makefile"), *variables, "finish"],
                                cwd=work, stdout=log, stderr=subprocess.STDOUT).returncode
    print(f"flow: make finish ended with {status} after {time.time() - started:.0f} s", flush=True)
    if status != 0:
        print(read(work / "make.log")[-4000:])
        fail("the flow failed")

    results = work / "results" / "ihp-sg13g2" / "sequencer" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "sequencer" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "sequencer" / "base"

    # Count the detailed router's last violations
    route_log = read(logs / "5_2_route.log")
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        fail("no violation count in the detailed-routing log")
    violations = int(counts[-1])
    drc = read(reports / "5_route_drc.rpt")
    listed = len(re.findall(r"(?m)^\s*violation type", drc))
    if listed != violations:
        fail(f"the routing log counts {violations} violations, its report lists {listed}")
    print(f"flow: detailed routing left {violations} violations", flush=True)

    # Time both corners on the extracted layout
    environment = dict(os.environ,
                       SEQUENCER_RESULTS=str(results),
                       SEQUENCER_SDC=str(FLOW / "constraint.sdc"),
                       SLOW_LIB=str(PLATFORM_DIR / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"),
                       FAST_LIB=str(PLATFORM_DIR / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib"))
    timing = subprocess.run(["openroad", "-exit", "-no_init", "-threads", THREADS, str(FLOW / "timing.tcl")],
                            cwd=work, env=environment, capture_output=True, text=True)
    (work / "timing.log").write_text(timing.stdout + timing.stderr)
    if timing.returncode != 0 or "corner end" not in timing.stdout:
        print(timing.stdout[-4000:], timing.stderr[-4000:])
        fail("the timing session failed")
    if re.search(r"(?m)^(Error|\[ERROR)", timing.stdout + timing.stderr):
        fail("the timing session reported an error")

    # Take the worst slack of each corner and check
    sections = re.split(r"(?m)^corner (\w+) ?(\w*)$", timing.stdout)
    worst = {}
    for corner, check, text in zip(sections[1::3], sections[2::3], sections[3::3]):
        if corner == "end":
            continue
        slacks = [float(value) for value in re.findall(r"(?m)^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)", text)]
        if not slacks:
            fail(f"no slack reported for {check} at the {corner} corner")
        worst[(corner, check)] = min(slacks)
        print(f"flow: {corner} corner, worst {check} slack {min(slacks):.4f} ns", flush=True)
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            if (corner, check) not in worst:
                fail(f"no {check} report at the {corner} corner")

    print(f"setup_slack_ns = {min(worst[(c, 'setup')] for c in ('slow', 'fast')):.4f}")
    print(f"hold_slack_ns = {min(worst[(c, 'hold')] for c in ('slow', 'fast')):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
