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
    print("write: known crossings, undershoots and release")
    found = figures("write_known.dat")
    assert found["write_time_ns"] == pytest.approx(0.9, abs=0.01)
    assert found["write_time_noassist_ns"] == pytest.approx(1.1, abs=0.01)
    assert found["write_fail"] == 0
    assert found["write_fail_noassist"] == 0
    assert found["undershoot_noassist_mv"] == pytest.approx(0, abs=1)
    assert found["undershoot_mv"] == pytest.approx(-150, abs=1)
    assert found["undershoot_blb_mv"] == pytest.approx(-170, abs=1)
    assert found["bit_en_delay_ns"] == pytest.approx(0.8, abs=0.01)
    assert found["release_gap_ps"] == pytest.approx(30, abs=2)
    assert found["release_lead_ps"] > 0
    assert found["bl_at_release_mv"] == pytest.approx(0, abs=5)
    assert found["dip_mv"] == pytest.approx(50, abs=1)
    assert found["flips"] == 0
    assert found["stress_v"] == pytest.approx(1.17, abs=0.01)
    assert found["ratio"] == pytest.approx(0.15, abs=0.005)
    assert found["ratio_blb"] == pytest.approx(0.17, abs=0.005)
    assert found["c_bl_ff"] == pytest.approx(17.0, abs=0.6)
    assert found["c_blb_ff"] == pytest.approx(14.6, abs=0.6)
    assert found["bit_en_fall_ps"] == pytest.approx(32, abs=2)
    assert found["edge_margin_ns"] == pytest.approx(0.764, abs=0.01)
    assert found["wl_close_ns"] == pytest.approx(0.68, abs=0.01)
    assert found["vddp_droop_mv"] == pytest.approx(25, abs=1)


def test_slower_assisted_write_in_either_order():
    print("write: the slower of the two assisted writes, whichever it is")
    assert figures("write_slow_zero.dat", write_times=(0.9e-9, 0.6e-9, 1.1e-9))["write_time_ns"] == pytest.approx(0.9, abs=0.01)
    assert figures("write_slow_one.dat", write_times=(0.6e-9, 0.9e-9, 1.1e-9))["write_time_ns"] == pytest.approx(0.9, abs=0.01)


def test_late_release_in_either_order():
    print("write: the shorter release gap and lead, whichever write has it")
    first = figures("write_gap_first.dat", gaps=(20e-12, 45e-12))
    second = figures("write_gap_second.dat", gaps=(45e-12, 20e-12))
    assert first["release_gap_ps"] == pytest.approx(20, abs=2)
    assert second["release_gap_ps"] == pytest.approx(20, abs=2)
    assert first["release_lead_ps"] == pytest.approx(second["release_lead_ps"], abs=1)


def test_worst_droop_in_either_order():
    print("write: the deepest VDDP sag in the window, whichever comes first")
    assert figures("write_droops.dat", droops=(0.025, 0.040))["vddp_droop_mv"] == pytest.approx(40, abs=1)
    assert figures("write_droops_reversed.dat", droops=(0.040, 0.025))["vddp_droop_mv"] == pytest.approx(40, abs=1)


def test_unwritten_neighbour_fails():
    print("write: a neighbour of the word that keeps its old value is a write failure")
    assert figures("write_neighbour_once.dat", neighbours=(True, 1))["write_fail"] == 1
    assert figures("write_neighbour_first.dat", neighbours=(False, True))["write_fail"] == 2
    assert figures("write_neighbour_second.dat", neighbours=(True, False))["write_fail"] == 2
    found = figures("write_neighbours_stall.dat", neighbours=(False, False), stalls=(0,))
    assert found["write_fail"] == 6
    assert "write_time_ns" not in found


def test_cells_found_by_name():
    print("write: cells are found under their node names, and the written cell is not an unselected one")
    path = synthetic.write_case(CASES / "write_names.dat")
    data = read(path)
    assert [number for number, _, _ in write.cells(data, write.COLUMN_CELL, skip=(write.WRITTEN_ROW,))] == [0, 1]
    assert [number for number, _, _ in write.cells(data, write.NEIGHBOUR_CELL)] == [1, 2]
    for name in ("xn1.q", "xn1.qb", "xn2.q", "xn2.qb"):
        del data[name]
    with pytest.raises(WaveformError):
        write.measure(data, 3.0)


def test_worst_dip_in_either_order():
    print("write: the worst dip, whichever cell has it")
    assert figures("write_dips_reversed.dat", dips=(0.050, 0.030))["dip_mv"] == pytest.approx(50, abs=1)


def test_undershoots_keep_their_lines():
    print("write: each boost capacitor's undershoot, in either order of depth")
    found = figures("write_undershoots_reversed.dat", undershoots=(-0.170, -0.150))
    assert found["undershoot_mv"] == pytest.approx(-170, abs=1)
    assert found["undershoot_blb_mv"] == pytest.approx(-150, abs=1)


def test_flipped_unselected_cell():
    print("write: a flipped unselected cell is counted")
    assert figures("write_flip.dat", flip_second=True)["flips"] == 1


def test_stalled_writes_fail():
    print("write: a write of 0 or of 1 that never crosses leaves no write time")
    # A cell that misses the write of 0 shows no crossing in the write of 1 either, so both count.
    for operation, failures in ((0, 2), (1, 1)):
        found = figures(f"write_stall_{operation}.dat", stalls=(operation,))
        assert found["write_fail"] == failures
        assert "write_time_ns" not in found
        assert all(not (isinstance(value, float) and math.isnan(value)) for value in found.values())


def test_stalled_write_at_high_supply_fails():
    print("write: a write that stalls at 1.32 V, where the bench runs two operations")
    found = figures("write_stall_1v32.dat", supply=1.32, pulses=2, stalls=(0,))
    assert found["write_fail"] >= 1
    assert "write_time_ns" not in found
    assert "write_time_noassist_ns" not in found and "write_fail_noassist" not in found
    assert figures("write_known_1v32.dat", supply=1.32, pulses=2)["write_fail"] == 0


def test_stalled_unassisted_write():
    print("write: an unassisted write that stalls is counted apart")
    found = figures("write_stall_noassist.dat", stalls=(2,))
    assert found["write_fail_noassist"] == 1
    assert "write_time_noassist_ns" not in found
    assert found["write_fail"] == 0


def test_truncated_waveform_fails():
    print("write: runs cut short at 1.0 and 1.32 V")
    with pytest.raises(WaveformError):
        figures("write_short.dat", pulses=2)
    with pytest.raises(WaveformError):
        figures("write_short_1v32.dat", supply=1.32, pulses=1)


def test_script_on_a_run_folder(tmp_path):
    print("write: the script prints the probes' figures, and fails without them")
    synthetic.write_case(tmp_path / "write.dat")
    run = subprocess.run([sys.executable, SCRIPT], cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert run.returncode != 0 and run.stdout.startswith("error:")
    synthetic.write_wrdata(tmp_path / "probes.dat", {"time": [0.0, 1e-9], "c_boost_ff": [3.0, 3.0], "write_path_ohm": [2800.0, 2800.0]})
    run = subprocess.run([sys.executable, SCRIPT], cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout
    assert "write_path_ohm = 2800" in run.stdout and "write_time_ns = 0.9" in run.stdout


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
