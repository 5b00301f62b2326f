import subprocess
import sys
from pathlib import Path

import pytest

import leakage
import standby_cases
from waveform import WaveformError, read

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "measure" / "leakage.py"


def test_known_rails():
    print("leakage: settled rails and their drift over the last microsecond")
    data = read(standby_cases.standby_case(CASES / "standby_known.dat"))
    low, high, drift, vddp, vddp_drift = leakage.rails(data)
    assert low == pytest.approx(0.31 + 0.002 * 3 / 4, abs=1e-6)
    assert high == pytest.approx(0.35 + 0.002 * 2 / 4, abs=1e-6)
    assert drift == pytest.approx(0.002, abs=1e-5)
    assert vddp == pytest.approx(0.021, abs=1e-6)
    assert vddp_drift == pytest.approx(0.001, abs=1e-5)
    assert leakage.flipped(data) == (0, 16)


def test_lost_cells_counted():
    print("leakage: every cell whose high node fell is counted, wherever it is")
    first = read(standby_cases.standby_case(CASES / "standby_lost_first.dat", lost=((0, 0),)))
    both = read(standby_cases.standby_case(CASES / "standby_lost_two.dat", lost=((3, 3), (1, 2))))
    assert leakage.flipped(first)[0] == 1
    assert leakage.flipped(both)[0] == 2


def test_short_run_fails():
    print("leakage: a run that ends before the drift window is refused")
    with pytest.raises(WaveformError):
        leakage.rails(read(standby_cases.standby_case(CASES / "standby_short.dat", end=0.8e-6)))


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    print("leakage: the script prints every figure from a good waveform")
    standby_cases.standby_case(tmp_path / "leakage.dat", lost=((2, 1),))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stdout
    assert "flipped_cells = 1" in result.stdout
    assert "vssa_max_mv = 351" in result.stdout


def test_script_fails_on_truncated_and_garbled(tmp_path):
    print("leakage: a cut or garbled waveform and a missing one fail")
    text = standby_cases.standby_case(tmp_path / "good.dat").read_text()
    (tmp_path / "leakage.dat").write_text(text[:-40])
    assert run_script(tmp_path).returncode != 0
    lines = text.splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    (tmp_path / "leakage.dat").write_text("\n".join(lines) + "\n")
    assert run_script(tmp_path).returncode != 0
    (tmp_path / "leakage.dat").unlink()
    assert run_script(tmp_path).returncode != 0
