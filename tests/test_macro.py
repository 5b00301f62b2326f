"""Macro bench measurement on synthetic Q waveforms."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "measure" / "macro.py"

SUPPLY = 1.2
FIRST_WORDLINE = 4.0e-9
OPERATION = 4.8e-9
EDGE = 50e-12
END = 314e-9


def read_starts():
    """SAE rising edges of the 32 reads, as the bench places them."""
    operations = list(range(16, 32)) + list(range(48, 64))
    return [FIRST_WORDLINE + operation * OPERATION + 1.6e-9 for operation in operations]


def words():
    return [(0xAAAA if row % 2 else 0x5555) ^ inverse for inverse in (0, 0xFFFF) for row in range(16)]


def ramp_points(changes, start_level):
    """Corner points of a signal that takes each (time, level) with one edge."""
    points, level = [(0.0, start_level)], start_level
    for time, new_level in changes:
        points += [(time, level), (time + EDGE, new_level)]
        level = new_level
    return points + [(END, level)]


def waveform(bit_changes=None, end=END):
    """Columns as the bench writes them. bit_changes adds (time, bit, level) to Q."""
    sae, q = [], {bit: [] for bit in range(16)}
    for start, word in zip(read_starts(), words()):
        sae += [(start, SUPPLY), (start + 0.8e-9, 0.0)]
        for bit in range(16):
            q[bit].append((start + 0.35e-9, SUPPLY * ((word >> bit) & 1)))
    for time, bit, level in bit_changes or []:
        q[bit] = sorted(q[bit] + [(time, level)])

    signals = {"v(sae)": ramp_points(sae, 0.0)} | {f"v(q{bit})": ramp_points(q[bit], 0.0) for bit in range(16)}
    # round to the written precision, so that no two rows share a time stamp
    grid = np.unique(np.round(np.concatenate([[time for time, _ in points] for points in signals.values()] + [[end]]), 15))
    grid = grid[grid <= end]
    columns = {"time": grid, "v(vdd)": np.full(grid.shape, SUPPLY)}
    for name, points in signals.items():
        times, levels = zip(*points)
        columns[name] = np.interp(grid, times, levels)
    return columns


def write_case(name, columns):
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / f"{name}.dat"
    names = list(columns)
    lines = [" ".join(f"{name:<15s}" for name in names)]
    for row in zip(*columns.values()):
        lines.append(" ".join(f"{value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    found = re.search(r"(?m)^errors = (\d+)$", done.stdout)
    return done.returncode, int(found[1]) if found else None, done.stdout


def test_correct_run_has_no_errors():
    code, errors, output = measure(write_case("macro_correct", waveform()))
    assert code == 0, output
    assert errors == 0, output


def test_one_wrong_bit_counts_one():
    start = read_starts()[20]
    wrong = SUPPLY * (1 - ((words()[20] >> 7) & 1))
    code, errors, output = measure(write_case("macro_one_bit", waveform([(start + 0.4e-9, 7, wrong)])))
    assert code == 0, output
    assert errors == 1, output


def test_flip_during_the_next_precharge_counts():
    start = read_starts()[3]
    wrong = SUPPLY * (1 - ((words()[3] >> 0) & 1))
    code, errors, output = measure(write_case("macro_late_flip", waveform([(start + 3.0e-9, 0, wrong)])))
    assert code == 0, output
    assert errors == 1, output


def test_undecided_bit_counts():
    start = read_starts()[9]
    code, errors, output = measure(write_case("macro_undecided", waveform([(start + 0.4e-9, 12, SUPPLY / 2)])))
    assert code == 0, output
    assert errors == 1, output


def test_truncated_run_counts_every_missing_read():
    # Cut after the first read-back pass, then between a read and its sample time.
    code, errors, output = measure(write_case("macro_truncated", waveform(end=200e-9)))
    assert code == 0, output
    assert errors == 16 * 16, output

    cut = read_starts()[15] + 2e-9
    code, errors, output = measure(write_case("macro_cut_in_read", waveform(end=cut)))
    assert code == 0, output
    assert errors == 17 * 16, output


def test_garbled_file_fails():
    path = write_case("macro_garbled", waveform())
    lines = path.read_text().split("\n")
    lines[len(lines) // 2] = lines[len(lines) // 2][:40] + " #garbled"
    path.write_text("\n".join(lines))
    code, errors, output = measure(path)
    assert code != 0
    assert errors is None
    assert "error:" in output


def test_missing_column_fails():
    columns = waveform()
    del columns["v(q15)"]
    code, errors, output = measure(write_case("macro_no_q15", columns))
    assert code != 0
    assert "error:" in output


def test_missing_file_fails():
    code, errors, output = measure(CASES / "macro_absent.dat")
    assert code != 0
    assert errors is None
    assert "error:" in output
