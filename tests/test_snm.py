import numpy as np
import pytest

import synthetic
from pathlib import Path
from snm import snm
from waveform import read

CASES = Path(__file__).resolve().parent / "cases"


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
