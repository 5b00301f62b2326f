"""Sequencer timing and reset in Icarus."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_sequencer_table_and_reset(tmp_path):
    image = tmp_path / "sequencer_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT), "-o", str(image), str(ROOT / "tests" / "sequencer_tb.sv"),
                    str(ROOT / "rtl" / "sequencer.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout
    print(output)
    figures = {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", output)}
    assert figures.get("failures") == 0, output
    assert figures.get("unknown_outputs") == 0, output
