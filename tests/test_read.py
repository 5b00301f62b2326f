import math
import subprocess
import sys
from pathlib import Path

import pytest

import read_cases
import read as read_figures
from waveform import WaveformError, read

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "measure" / "read.py"


def figures(name, **options):
    path = read_cases.read_case(CASES / name, **options)
    return read_figures.measure(read(path))


def test_known_answers():
    print("read: known access, split and hold")
    found = figures("read_known.dat")
    assert found["access_ns"] == pytest.approx(2.1, abs=0.01)
    assert found["split_mv"] == pytest.approx(150, abs=1)
    assert found["hold_errors"] == 0


def test_worst_read_in_either_order():
    print("read: the slower access and the smaller split, whichever read has them")
    found = figures("read_reversed.dat", accesses=(2.1e-9, 1.9e-9), splits=(0.30, 0.15))
    assert found["access_ns"] == pytest.approx(2.1, abs=0.01)
    assert found["split_mv"] == pytest.approx(150, abs=1)


def test_thresholds_follow_the_supply():
    print("read: the same answers at 1.2 V")
    found = figures("read_supply.dat", supply=1.2)
    assert found["access_ns"] == pytest.approx(2.1, abs=0.01)
    assert found["split_mv"] == pytest.approx(150, abs=1)


def test_split_on_the_wrong_bit_line_is_negative():
    print("read: a split against the stored value keeps its sign")
    assert figures("read_wrong_split.dat", wrong_split=1)["split_mv"] == pytest.approx(-300, abs=1)


def test_glitch_in_precharge_is_counted():
    print("read: Q disturbed as SAE falls")
    found = figures("read_precharge_glitch.dat", q_glitch=(read_cases.WLEN[0] + 2.5e-9, 0.1e-9))
    assert found["hold_errors"] == 1
    assert found["access_ns"] == pytest.approx(2.1, abs=0.01)


def test_glitch_during_write_is_counted():
    print("read: Q disturbed by the following write")
    found = figures("read_write_glitch.dat", q_glitch=(read_cases.WLEN[1] + 0.5e-9, 0.2e-9))
    assert found["hold_errors"] == 1


def test_stuck_output_fails():
    print("read: a read whose Q never moves")
    found = figures("read_stuck.dat", stuck_read=1)
    assert math.isnan(found["access_ns"])
    assert found["hold_errors"] == 2


def test_truncated_waveform_fails():
    print("read: a run cut before the last write")
    with pytest.raises(WaveformError):
        figures("read_short.dat", operations=3)


def test_missing_and_garbled_files(tmp_path):
    print("read: missing and garbled waveforms")
    with pytest.raises(WaveformError):
        read(tmp_path / "absent.dat")
    lines = read_cases.read_case(CASES / "read_garbled.dat").read_text().split("\n")
    lines[300] = lines[300][:40]
    (CASES / "read_garbled.dat").write_text("\n".join(lines))
    with pytest.raises(WaveformError):
        read(CASES / "read_garbled.dat")
    run = subprocess.run([sys.executable, SCRIPT], cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert run.returncode != 0 and "error:" in run.stdout
