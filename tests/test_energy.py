import subprocess
import sys
from pathlib import Path

import pytest

import energy
import synthetic
from waveform import WaveformError, read

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "measure" / "energy.py"


def run_script(folder):
    return subprocess.run([sys.executable, SCRIPT], cwd=folder, env={"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def case(name, **options):
    folder = CASES / name
    folder.mkdir(exist_ok=True)
    return synthetic.energy_case(folder, **options)


def test_written_words_print_the_energies():
    print("energy: both words written, every energy printed")
    run = run_script(case("energy_written"))
    assert run.returncode == 0, run.stdout
    assert "write_errors = 0" in run.stdout
    assert "write_energy_pj = 2.3070816" in run.stdout
    assert "write_energy_noassist_pj = 1.24554" in run.stdout
    assert "assist_energy_pj = 1.0615416" in run.stdout


def test_unwritten_cell_prints_no_energy():
    print("energy: one cell of the second word keeps its old bit, so no energy is printed")
    run = run_script(case("energy_unwritten", unwritten=((10, 3),)))
    assert run.returncode == 0, run.stdout
    assert "write_errors = 1" in run.stdout
    assert "_pj =" not in run.stdout


def test_cells_of_either_row_counted():
    print("energy: unwritten cells counted in both rows")
    folder = case("energy_two_rows", unwritten=((5, 0), (5, 15), (10, 8)))
    assert energy.write_errors(read(folder / "cells.dat"), 1.2) == 3


def test_missing_cell_and_file():
    print("energy: a missing cell or file is an error")
    folder = case("energy_missing_cell")
    data = read(folder / "cells.dat")
    del data["xmacro.xcol7.xcell10_q"]
    with pytest.raises(WaveformError):
        energy.write_errors(data, 1.2)
    (folder / "energies.dat").unlink()
    run = run_script(folder)
    assert run.returncode != 0 and run.stdout.startswith("error:")
