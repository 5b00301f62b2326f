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
    print("read: Q disturbed as SAE falls, a hold error and a failed read")
    found = figures("read_precharge_glitch.dat", q_glitch=(read_cases.WLEN[0] + 2.5e-9, 0.1e-9))
    assert found["hold_errors"] == 1
    assert math.isnan(found["access_ns"])


def test_glitch_during_write_is_counted():
    print("read: Q disturbed by the following write")
    found = figures("read_write_glitch.dat", q_glitch=(read_cases.WLEN[1] + 0.5e-9, 0.2e-9))
    assert found["hold_errors"] == 1


def test_output_that_falls_back_fails():
    print("read: Q crosses half supply and falls back for good, in either read")
    found = figures("read_fall_back_first.dat", fall_back=(0, 0.1e-9, None))
    assert math.isnan(found["access_ns"])
    assert found["hold_errors"] == 2
    found = figures("read_fall_back_second.dat", fall_back=(1, 0.1e-9, None))
    assert math.isnan(found["access_ns"])
    assert found["hold_errors"] == 2


def test_output_that_bounces_inside_sense_fails():
    print("read: Q crosses, falls back and crosses again before SAE falls")
    found = figures("read_bounce.dat", fall_back=(0, 0.1e-9, 0.15e-9))
    assert math.isnan(found["access_ns"])
    assert found["hold_errors"] == 0
    assert found["split_mv"] == pytest.approx(150, abs=1)


def test_late_bounce_of_the_faster_read_fails():
    print("read: the faster read bounces after SAE, so the slower one's access is not the answer")
    found = figures("read_late_bounce.dat", fall_back=(0, 0.7e-9, 0.2e-9))
    assert math.isnan(found["access_ns"])
    assert found["hold_errors"] == 1


def test_access_is_timed_from_the_wordline_rise():
    print("read: known access of each read alone, against the wordline's rise")
    found = figures("read_slow_first.dat", accesses=(2.3e-9, 1.2e-9))
    assert found["access_ns"] == pytest.approx(2.3, abs=0.01)
    found = figures("read_slow_second.dat", accesses=(1.2e-9, 1.3e-9))
    assert found["access_ns"] == pytest.approx(1.3, abs=0.01)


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
