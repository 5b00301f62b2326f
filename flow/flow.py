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
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import chain

ROOT = Path.cwd()
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM_DIR = FLOW_HOME / "platforms" / "ihp-sg13g2"
SLOW_LIB = PLATFORM_DIR / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIB = PLATFORM_DIR / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib"
THREADS = "2"

# The macro's lowest supply, at both ends of the temperature range, on the kit's slow models
LOW_SUPPLY = 1.0
LOW_CORNER = "mos_ss"
LOW_TEMPERATURES = (-40.0, 85.0)


def fail(message):
    print(f"flow: error: {message}", flush=True)
    sys.exit(1)


def read(path):
    if not path.is_file():
        fail(f"missing report {path}")
    return path.read_text(errors="replace")


def timing_session(name, work, environment):
    """One OpenSTA session in openroad on the routed design, with its log kept."""
    timing = subprocess.run(["openroad", "-exit", "-no_init", "-threads", THREADS, str(FLOW / f"{name}.tcl")],
                            cwd=work, env=environment, capture_output=True, text=True)
    (work / f"{name}.log").write_text(timing.stdout + timing.stderr)
    if timing.returncode != 0 or "corner end" not in timing.stdout:
        print(timing.stdout[-4000:], timing.stderr[-4000:])
        fail(f"the {name} session failed")
    if re.search(r"(?m)^(Error|\[ERROR)", timing.stdout + timing.stderr):
        fail(f"the {name} session reported an error")
    return timing.stdout


def corner_sections(output):
    """The report of each corner and check, keyed by (corner, check)."""
    parts = re.split(r"(?m)^corner (\w+) ?(\w*)$", output)
    return {(corner, check): text for corner, check, text in zip(parts[1::3], parts[2::3], parts[3::3])
            if corner != "end"}


def slacks(text, where):
    found = [float(value) for value in re.findall(r"(?m)^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)", text)]
    if not found:
        fail(f"no slack reported for {where}")
    return found


def worst_setup_path(text):
    """The path of least slack among the groups of a setup report."""
    paths = [chain.worst_path(part) for part in re.split(r"(?m)^(?=Startpoint: )", text) if part.startswith("Startpoint")]
    if not paths:
        fail("no setup path in the slow corner's report")
    return min(paths, key=lambda path: path.slack)


def run_chain(folder, name, text):
    """One chain deck in ngspice, one thread."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2"})
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    if done.returncode != 0:
        raise chain.ChainError(f"ngspice exited with {done.returncode} on {deck}")
    return log


def chain_ratio(path, folder):
    """The worst ratio of the chain's delay at 1.0 V to its delay at the slow Liberty's own corner."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    models = pdk / "libs.tech" / "ngspice" / "models"
    stdcells = pdk / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    liberty = SLOW_LIB.read_text()
    library, process, voltage, temperature = chain.operating_conditions(liberty)
    corner = chain.model_corner(library)
    print(f"flow: worst setup path {path.startpoint} to {path.endpoint}, slack {path.slack:.4f} ns, cells "
          + " ".join(f"{stage.cell}({stage.input_pin}-{stage.output_pin})" for stage in path.stages), flush=True)
    print(f"flow: {library} is characterised at process {process:g}, {voltage:g} V and {temperature:g} C, "
          f"simulated on {corner}", flush=True)

    # Write one deck for each condition
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir()
    shutil.copy(pdk / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    names = {stage.cell for stage in path.stages} | {chain.DRIVER, chain.PIN_LOAD}
    if path.end_cell != "out":
        names.add(path.end_cell)
    cells = chain.read_cells(liberty, names)
    order = chain.subcircuit_pins(stdcells, names)
    conditions = {"liberty": (corner, voltage, temperature)}
    for low in LOW_TEMPERATURES:
        conditions[f"{LOW_SUPPLY:.1f}".replace(".", "v") + f"_{low:g}c".replace("-", "m")] = (LOW_CORNER, LOW_SUPPLY, low)
    decks = {name: chain.deck(path, cells, order, *condition, models, stdcells,
                              f"rionblsram sequencer path chain, {condition[0]} {condition[1]:g} V {condition[2]:g} C")
             for name, condition in conditions.items()}

    # Simulate two at a time
    with ThreadPoolExecutor(2) as pool:
        logs = dict(zip(decks, pool.map(lambda name: run_chain(folder, name, decks[name]), decks)))
    delays = {name: chain.delays(log, len(path.stages)) for name, log in logs.items()}
    for name, (model, supply, celsius) in conditions.items():
        stages = " ".join(f"{delays[name][f'stage{index + 1}']:.4f}" for index in range(len(path.stages)))
        print(f"flow: chain at {model} {supply:g} V {celsius:g} C: {delays[name]['chain']:.4f} ns (stages {stages})",
              flush=True)

    reference = delays["liberty"]["chain"]
    ratios = {name: delays[name]["chain"] / reference for name in conditions if name != "liberty"}
    for name, value in ratios.items():
        print(f"flow: chain ratio at {name} over the Liberty's corner {value:.4f}", flush=True)
    return max(ratios.values()), {name: delays[name]["chain"] for name in conditions}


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
    environment = dict(os.environ, SEQUENCER_RESULTS=str(results), SEQUENCER_SDC=str(FLOW / "constraint.sdc"),
                       SLOW_LIB=str(SLOW_LIB), FAST_LIB=str(FAST_LIB))
    environment.pop("SEQUENCER_REPAIR_RATIO", None)
    output = timing_session("timing", work, environment)
    sections = corner_sections(output)
    worst = {}
    for (corner, check), text in sections.items():
        worst[(corner, check)] = min(slacks(text, f"{check} at the {corner} corner"))
        print(f"flow: {corner} corner, worst {check} slack {worst[(corner, check)]:.4f} ns", flush=True)
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            if (corner, check) not in worst:
                fail(f"no {check} report at the {corner} corner")

    # Simulate the worst setup path's cells at the Liberty's corner and at 1.0 V
    try:
        ratio, chain_delays = chain_ratio(worst_setup_path(sections["slow", "setup"]), work / "chain")
    except chain.ChainError as error:
        fail(str(error))

    # Time the slow corner again with the cells slowed by the ratio
    output = timing_session("timing_1v0", work, environment | {"SEQUENCER_RATIO_1V0": f"{ratio:.4f}"})
    sections_1v0 = corner_sections(output)
    for check in ("setup", "hold"):
        if ("1v0", check) not in sections_1v0:
            fail(f"no {check} report at 1.0 V")
        worst[("1v0", check)] = min(slacks(sections_1v0["1v0", check], f"{check} at 1.0 V"))
        print(f"flow: 1.0 V, cells {ratio:.4f} times the slow corner, worst {check} slack "
              f"{worst[('1v0', check)]:.4f} ns", flush=True)

    print(f"setup_slack_ns = {min(worst[(c, 'setup')] for c in ('slow', 'fast')):.4f}")
    print(f"hold_slack_ns = {min(worst[(c, 'hold')] for c in ('slow', 'fast')):.4f}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_1v0_ns = {worst[('1v0', 'setup')]:.4f}")
    print(f"delay_ratio_1v0 = {ratio:.4f}")
    for name, delay in chain_delays.items():
        print(f"chain_delay_{name}_ns = {delay:.4f}")


if __name__ == "__main__":
    main()
