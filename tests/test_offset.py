import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import offset
from offset import SimulationError, decision, search

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "offset.py"


def comparator(flip, calls=None):
    """A sense amplifier whose decision flips at the split flip."""

    def decide(step):
        if calls is not None:
            calls.append(step)
        return int(step > flip)

    return decide


def log(name):
    return (CASES / f"offset_{name}.log").read_text()


def test_known_offsets_keep_their_sign():
    print("offset: bisection finds +12.3 mV and -7.7 mV")
    assert search(comparator(12.3e-3)) == pytest.approx(12.3e-3, abs=0.5e-3)
    assert search(comparator(-7.7e-3)) == pytest.approx(-7.7e-3, abs=0.5e-3)


def test_bisection_stops_at_its_resolution():
    print("offset: no more runs than the resolution needs")
    calls = []
    search(comparator(30e-3, calls))
    assert len(calls) <= 2 + 9
    assert calls[:2] == [-offset.LIMIT, offset.LIMIT]


def test_balanced_latch_is_the_flip_point():
    print("offset: a split that leaves the latch balanced ends the search")
    assert search(lambda step: None if abs(step) < 1e-9 else int(step > 0)) == 0.0


def test_no_flip_in_range_fails():
    print("offset: a decision that never flips")
    with pytest.raises(SimulationError):
        search(lambda step: 1)
    with pytest.raises(SimulationError):
        search(comparator(0.2))


def test_decisions_from_logs():
    print("offset: decisions read from ngspice logs")
    assert decision(log("high")) == 1
    assert decision(log("low")) == 0
    assert decision(log("balanced")) is None


@pytest.mark.parametrize("name", ["disagree", "aborted", "garbled", "truncated"])
def test_bad_logs_fail(name):
    print(f"offset: the {name} log is refused")
    with pytest.raises(SimulationError):
        decision(log(name))


def test_script_fails_without_signoff(tmp_path):
    print("offset: run outside signoff")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, SCRIPT], cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert run.returncode != 0 and "error:" in run.stdout


def test_script_fails_when_ngspice_fails(tmp_path):
    print("offset: a simulator that exits with an error")
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Error: no such file'\nexit 1\n")
    fake.chmod(0o755)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    environment = os.environ | {"PATH": f"{fake.parent}:{os.environ['PATH']}", "SIGNOFF_DIR": str(tmp_path), "PDK_ROOT": str(tmp_path),
                                "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    run = subprocess.run([sys.executable, SCRIPT], cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert run.returncode != 0 and "error:" in run.stdout
