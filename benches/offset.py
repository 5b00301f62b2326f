"""Sense-amplifier offset search."""

import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

# search range and resolution of the split V(BL) - V(BLB), in volts
LIMIT = 0.08
RESOLUTION = 0.5e-3

DECK = Path(__file__).resolve().parent / "offset.sp"

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|failed\s*$", re.I | re.M)


class SimulationError(Exception):
    pass


def value(text, name):
    match = re.search(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
    if not match:
        raise SimulationError(f"the log has no value of {name}")
    try:
        return float(match[1])
    except ValueError:
        raise SimulationError(f"the value of {name} is not a number: {match[1]!r}") from None


def decision(text):
    """1 when the log shows Q high at the end of sensing, 0 when low, None when the latch is still balanced.

    The latch nodes must agree with Q.
    """
    if found := FAILURE.search(text):
        raise SimulationError(f"ngspice failed: {found[0].strip()}")
    supply = value(text, "supply")
    q, sense, sense_b = value(text, "q_end"), value(text, "sense_end"), value(text, "sense_b_end")
    if abs(sense - sense_b) < supply / 2:
        return None
    if abs(q - supply / 2) < supply / 4 or (q > supply / 2) != (sense > sense_b):
        raise SimulationError(f"Q at {q:.3f} V does not follow the latch")
    return int(q > supply / 2)


def search(decide, limit=LIMIT, resolution=RESOLUTION):
    """The split at which decide flips from 0 to 1, found by bisection between -limit and +limit.

    A split that leaves the latch balanced (decide gives None) is the flip point itself.
    """
    low, high = -limit, limit
    if decide(low) != 0 or decide(high) != 1:
        raise SimulationError(f"the decision does not flip between {-limit * 1e3:.0f} and {limit * 1e3:.0f} mV")
    while high - low > resolution:
        middle = (low + high) / 2
        result = decide(middle)
        if result is None:
            return middle
        if result:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def simulate(step, folder, number):
    """Run one deck with the given split and return its decision."""
    deck = folder / f"offset_{number:02d}.sp"
    deck.write_text(Template(DECK.read_text()).substitute(
        step=f"{step:.7e}", step_mv=f"{step * 1e3:+.4f}", header=os.environ["SIGNOFF_HEADER"],
        netlist=os.environ["SIGNOFF_NETLIST"],
        stdcells=Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"),
        initial="v(q)=0" if step > 0 else "v(xsense.q_n)=0"))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {deck.name}")
    return decision(log)


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        if not os.environ.get(name):
            print(f"error: {name} is not set; run this script as a signoff command bench")
            return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    runs = []

    def decide(step):
        result = simulate(step, folder, len(runs))
        runs.append(step)
        print(f"offset: split {step * 1e3:+8.3f} mV reads {'balanced' if result is None else result}", flush=True)
        return result

    try:
        offset = search(decide)
    except SimulationError as error:
        print(f"error: {error}")
        return 1
    print(f"offset_mv = {offset * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
