#!/usr/bin/env python3
"""Sequencer around the macro model, and its reset test, in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()

# The slowest macro that the write time and read access rows allow, at every
# supply of the tables. The sequencer is judged against it, so a sequencer that
# passes serves any macro that meets the specification. The capacitance, kick
# and undershoot columns do not bear on the pins' timing.
TABLES = """\
# vdd_v write_ns write_noassist_ns access_ns c_bl_ff c_boost_ff kick_mv undershoot_mv
1.00 1.3 1.3 3.5 14.0 3.2 0.0 -185.0
1.16 1.3 1.3 3.5 14.0 3.2 0.0 -214.6
1.32 1.3 1.3 3.5 14.0 3.2 0.0 -244.2
"""

BENCHES = [
    ("logic_tb", ["benches/logic_tb.sv", "rtl/sequencer.sv", "model/rionblsram_model.sv"], "failures"),
    ("reset_tb", ["benches/reset_tb.sv", "rtl/sequencer.sv"], "unknown_outputs"),
]


def fail(message):
    print(f"logic: error: {message}", flush=True)
    sys.exit(1)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    tables = work / "slowest.tables"
    tables.write_text(TABLES)

    figures = {}
    for name, sources, figure in BENCHES:
        # Compile and run one bench
        image = work / f"{name}.vvp"
        print(f"logic: compiling {name}", flush=True)
        compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT), "-o", str(image),
                                   *[str(ROOT / source) for source in sources]],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            print(compiled.stdout + compiled.stderr)
            fail(f"{name} did not compile")

        print(f"logic: running {name}", flush=True)
        run = subprocess.run(["vvp", "-n", str(image), f"+tables={tables}"], cwd=work,
                             capture_output=True, text=True)
        output = run.stdout + run.stderr
        (work / f"{name}.log").write_text(output)
        for line in output.splitlines():
            if not re.match(rf"^{figure} = ", line):
                print(line)
        if run.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)", output):
            fail(f"{name} stopped with status {run.returncode}")

        # Take the bench's own figure
        found = re.findall(rf"(?m)^{figure} = (\d+)$", output)
        if len(found) != 1:
            fail(f"{name} printed {len(found)} lines '{figure} = N'")
        figures[figure] = int(found[0])

    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
