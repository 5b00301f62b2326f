import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import synthetic
from snm import snm, write_trip
from waveform import WaveformError, read

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "measure" / "snm.py"


def butterfly(trip_q, trip_qb):
    synthetic.butterfly_case(CASES / "snm_q.dat", CASES / "snm_qb.dat", trip_q, trip_qb)
    first, second = read(CASES / "snm_q.dat"), read(CASES / "snm_qb.dat")
    return snm((first["v(q)"], first["v(qb)"]), (second["v(q)"], second["v(qb)"]))


def test_symmetric_butterfly():
    print("snm: two steep inverters tripping at mid-supply")
    assert butterfly(0.5, 0.5) == pytest.approx(0.5, abs=0.005)


def test_smaller_lobe_in_either_order():
    print("snm: the smaller lobe, on either side")
    assert butterfly(0.4, 0.5) == pytest.approx(0.4, abs=0.005)
    assert butterfly(0.6, 0.5) == pytest.approx(0.4, abs=0.005)
    assert butterfly(0.5, 0.35) == pytest.approx(0.35, abs=0.005)


def test_narrow_lobe():
    print("snm: one narrow lobe sets the margin")
    assert butterfly(0.1, 0.9) == pytest.approx(0.1, abs=0.005)


def test_monostable_cell_has_no_margin():
    print("snm: two shallow curves that cross once")
    forced = np.linspace(0.0, 1.0, 201)
    shallow = 0.75 - 0.5 * forced
    assert snm((forced, shallow), (shallow, forced)) <= 0.002


def steep_curves(ground, supply, trip_q, trip_qb, steps=601):
    """Halves of a butterfly between ground and supply, from two steep inverters."""
    forced = np.linspace(ground, supply, steps)

    def inverter(x, trip):
        return supply - synthetic.ramp(x, trip, 1e-3, 0, supply - ground)

    return (forced, inverter(forced, trip_q)), (inverter(forced, trip_qb), forced)


def test_hold_butterfly_above_virtual_ground():
    print("snm: hold lobes measured from a 0.3 V virtual ground")
    first, second = steep_curves(0.3, 1.0, 0.6, 0.65)
    assert snm(first, second) == pytest.approx(0.30, abs=0.005)
    first, second = steep_curves(0.3, 1.0, 0.75, 0.6)
    assert snm(first, second) == pytest.approx(0.25, abs=0.005)


def trip_sweep(trip, supply=1.0, low=-0.4, step=2e-3):
    bit_line = np.arange(supply, low - step / 2, -step)
    q = synthetic.ramp(bit_line, trip, 0.02, 0.0, supply)
    return bit_line, q, supply - q


def test_write_trip_positive_and_negative():
    print("snm: write trip at a known bit-line level, above and below ground")
    assert write_trip(*trip_sweep(0.123)) == pytest.approx(0.123, abs=0.002)
    assert write_trip(*trip_sweep(-0.150)) == pytest.approx(-0.150, abs=0.002)


def test_write_trip_missing_flip():
    print("snm: a cell that never flips gives no trip level")
    assert write_trip(*trip_sweep(-0.6)) is None


def test_write_trip_refuses_bad_sweeps():
    print("snm: a sweep that rises, or a cell that starts flipped, is refused")
    bit_line, q, qb = trip_sweep(0.2)
    with pytest.raises(WaveformError):
        write_trip(bit_line[::-1], q[::-1], qb[::-1])
    with pytest.raises(WaveformError):
        write_trip(bit_line, qb, q)


def run_folder(name, trip=0.25, cut=None, drop=None):
    """A run folder as the bench leaves it, and the script's exit code and output."""
    folder = CASES / name
    folder.mkdir(parents=True, exist_ok=True)
    for path in folder.iterdir():
        path.unlink()
    (read_q, read_qb), (read_q2, read_qb2) = steep_curves(0.0, 1.0, 0.4, 0.5)
    synthetic.write_wrdata(folder / "snm_q.dat", {"v(q)": read_q, "v(qb)": read_qb})
    synthetic.write_wrdata(folder / "snm_qb.dat", {"v(q)": read_q2, "v(qb)": read_qb2})
    (hold_q, hold_qb), (hold_q2, hold_qb2) = steep_curves(0.3, 1.0, 0.6, 0.65)
    synthetic.write_wrdata(folder / "hold_q.dat", {"v(hold_q)": hold_q, "v(hold_qb)": hold_qb})
    synthetic.write_wrdata(folder / "hold_qb.dat", {"v(hold_q)": hold_q2, "v(hold_qb)": hold_qb2})
    bit_line, q, qb = trip_sweep(trip)
    synthetic.write_wrdata(folder / "write_trip.dat", {"v(write_bl)": bit_line, "v(write_q)": q, "v(write_qb)": qb})
    if cut:
        path = folder / cut
        path.write_text(path.read_text()[:-7])
    if drop:
        (folder / drop).unlink()
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    figures = dict(re.findall(r"(?m)^(\w+) = (-?[\d.]+)$", done.stdout))
    return done.returncode, {name: float(value) for name, value in figures.items()}, done.stdout


def test_script_prints_every_figure():
    print("snm: the script on a whole run folder")
    code, figures, output = run_folder("snm_run_good", trip=-0.08)
    assert code == 0, output
    assert figures["snm_mv"] == pytest.approx(400, abs=5)
    assert figures["hold_mv"] == pytest.approx(300, abs=5)
    assert figures["write_trip_mv"] == pytest.approx(-80, abs=2)


def test_script_leaves_out_a_trip_that_never_came():
    print("snm: no write trip figure when the cell never flips")
    code, figures, output = run_folder("snm_run_no_flip", trip=-0.7)
    assert code == 0, output
    assert "write_trip_mv" not in figures and "did not flip" in output
    assert figures["hold_mv"] == pytest.approx(300, abs=5)


def test_script_fails_on_cut_or_missing_files():
    print("snm: a cut hold file or a missing write sweep fails the run")
    code, figures, output = run_folder("snm_run_cut_hold", cut="hold_qb.dat")
    assert code != 0 and "error:" in output and not figures
    code, figures, output = run_folder("snm_run_no_trip", drop="write_trip.dat")
    assert code != 0 and "error:" in output and not figures
