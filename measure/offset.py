"""Sense-amplifier offset search."""

import os
import re
import subprocess
import sys
from pathlib import Path

# search range and resolution of the split V(BL) - V(BLB), in volts
LIMIT = 0.08
RESOLUTION = 0.5e-3

# Split the bit lines around a level 50 mV under the supply, as a read that just meets its 100 mV split leaves them.
DECK = """sense-amplifier offset, split {step_mv:+.4f} mV
.include "{header}"
.include "{netlist}"
.include "{stdcells}"

.param step={step:.7e}
Vdd vdd 0 {{vdd}}

* bit lines behind a source resistance, precharged and then split
Vbl bl_source 0 PWL(0 {{vdd}} 0.2n {{vdd}} 0.5n {{vdd - 0.05 + step / 2}})
Vblb blb_source 0 PWL(0 {{vdd}} 0.2n {{vdd}} 0.5n {{vdd - 0.05 - step / 2}})
XRbl bl_source bl 0 rppd w=0.5u l=4u
XRblb blb_source blb 0 rppd w=0.5u l=4u
Cbl bl 0 14f
Cblb blb 0 14f

* sense enable and output load as in the column
Vsae sae_in 0 PWL(0 0 0.975n 0 1.025n {{vdd}})
Xsae_buffer sae sae_in vdd 0 sg13g2_buf_2
Xsense bl blb sae q vdd vdd 0 sense_amp
Xq_buffer q_out q vdd 0 sg13g2_buf_2

* Start Q opposite to the side that the split favours, so that a decision must move it.
.ic {initial}

.control
set num_threads=1
tran 1p 3.5n
meas tran q_end find v(q) at=3.4n
meas tran sense_end find v(xsense.sense) at=3.4n
meas tran sense_b_end find v(xsense.sense_b) at=3.4n
meas tran supply find v(vdd) at=3.4n
.endc
.end
"""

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
    deck.write_text(DECK.format(
        step=step, step_mv=step * 1e3, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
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
