import math
import subprocess
import sys
from pathlib import Path

import pytest

import synthetic
from waveform import WaveformError, read
import write

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "measure" / "write.py"


def figures(name, **options):
    path = synthetic.write_case(CASES / name, **options)
    return write.measure(read(path), 3.0)


def test_known_answers():
    print("write: known crossing, undershoot and release")
    found = figures("write_known.dat")
    assert found["write_time_ns"] == pytest.approx(0.9, abs=0.01)
    assert found["write_time_noassist_ns"] == pytest.approx(1.1, abs=0.01)
    assert found["undershoot_mv"] == pytest.approx(-150, abs=1)
    assert found["bit_en_delay_ns"] == pytest.approx(0.8, abs=0.01)
    assert found["release_gap_ps"] == pytest.approx(30, abs=2)
    assert found["release_lead_ps"] > 0
    assert found["bl_at_release_mv"] == pytest.approx(0, abs=5)
    assert found["dip_mv"] == pytest.approx(50, abs=1)
    assert found["flips"] == 0
    assert found["write_fail"] == 0
    assert found["stress_v"] == pytest.approx(1.15, abs=0.01)
    assert found["ratio"] == pytest.approx(0.15, abs=0.005)
    assert found["c_bl_ff"] == pytest.approx(17.0, abs=0.6)
    assert found["bit_en_fall_ps"] == pytest.approx(32, abs=2)
    assert found["edge_margin_ns"] == pytest.approx(0.764, abs=0.01)
    assert found["wl_close_ns"] == pytest.approx(0.68, abs=0.01)
    assert found["vddp_droop_mv"] == pytest.approx(25, abs=1)


def test_worst_droop_in_either_order():
    print("write: the deepest VDDP sag in the window, whichever comes first")
    assert figures("write_droops.dat", droops=(0.025, 0.040))["vddp_droop_mv"] == pytest.approx(40, abs=1)
    assert figures("write_droops_reversed.dat", droops=(0.040, 0.025))["vddp_droop_mv"] == pytest.approx(40, abs=1)


def test_unwritten_neighbour_fails():
    print("write: a neighbour of the word that keeps its old value is a write failure")
    assert figures("write_neighbour_first.dat", neighbours=(False, True))["write_fail"] == 1
    assert figures("write_neighbour_second.dat", neighbours=(True, False))["write_fail"] == 1
    assert figures("write_neighbours_stall.dat", neighbours=(False, False), stall=True)["write_fail"] == 3


def test_worst_dip_in_either_order():
    print("write: the worst dip, whichever cell has it")
    assert figures("write_dips_reversed.dat", dips=(0.050, 0.030))["dip_mv"] == pytest.approx(50, abs=1)


def test_undershoot_on_the_other_bit_line():
    print("write: undershoot on BLB keeps its sign")
    assert figures("write_blb.dat", undershoot_on="blb")["undershoot_mv"] == pytest.approx(-150, abs=1)


def test_flipped_unselected_cell():
    print("write: a flipped unselected cell is counted")
    assert figures("write_flip.dat", flip_second=True)["flips"] == 1


def test_stalled_write_fails():
    print("write: a write that never crosses")
    found = figures("write_stall.dat", stall=True)
    assert found["write_fail"] == 1
    assert math.isnan(found["write_time_ns"])


def test_truncated_waveform_fails(tmp_path):
    print("write: a run cut after the first operation")
    with pytest.raises(WaveformError):
        figures("write_short.dat", pulses=1)


def test_missing_and_garbled_files(tmp_path):
    print("write: missing and garbled waveforms")
    with pytest.raises(WaveformError):
        read(tmp_path / "absent.dat")
    good = synthetic.write_case(CASES / "write_garbled.dat").read_text().split("\n")
    good[200] = good[200][:30]
    (CASES / "write_garbled.dat").write_text("\n".join(good))
    with pytest.raises(WaveformError):
        read(CASES / "write_garbled.dat")
    run = subprocess.run([sys.executable, SCRIPT], cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert run.returncode != 0 and run.stdout.startswith("error:")
