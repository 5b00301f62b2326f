"""Macro bench measurement on synthetic waveforms."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "measure" / "macro.py"

SUPPLY = 1.2
PERIOD = 1.6e-9
OPERATION = 3 * PERIOD
FIRST_WORDLINE = 10.4e-9
PAUSE = 5 * PERIOD
EDGE = 50e-12
END = 329e-9
MASKED_ROW = 6
MASK = 0xF0F0


def wordline(operation):
    """WLEN rise of an operation, with the standby pause after the first read-back pass."""
    return FIRST_WORDLINE + operation * OPERATION + (PAUSE if operation >= 32 else 0.0)


WAKE = FIRST_WORDLINE - 1.5 * PERIOD
PAUSE_ENTRY = wordline(31) + 2.5 * PERIOD
PAUSE_EXIT = wordline(31) + 6.5 * PERIOD


def read_starts():
    """SAE rising edges of the 32 reads."""
    return [wordline(operation) + PERIOD for operation in list(range(16, 32)) + list(range(48, 64))]


def words():
    checkerboard = [0xAAAA if row % 2 else 0x5555 for row in range(16)]
    inverse = [word ^ 0xFFFF for word in checkerboard]
    inverse[MASKED_ROW] = (0xAAAA & MASK) | (0x5555 & ~MASK & 0xFFFF)
    return checkerboard + inverse


def ramp_points(changes, start_level):
    """Corner points of a signal that takes each (time, level) with one edge."""
    points, level = [(0.0, start_level)], start_level
    for time, new_level in sorted(changes):
        points += [(time, level), (time + EDGE, new_level)]
        level = new_level
    return points + [(END, level)]


def precharge_changes():
    changes = [(WAKE, 0.0), (PAUSE_ENTRY, SUPPLY), (PAUSE_EXIT, 0.0)]
    for operation in range(64):
        changes += [(wordline(operation) - 0.5 * PERIOD, SUPPLY), (wordline(operation) + 1.5 * PERIOD, 0.0)]
    return changes


def waveform(bit_changes=None, end=END, rails=None, bit_line_wake=0.5e-9, rail_wake=0.9e-9, rail_top=SUPPLY - 0.01):
    """Columns as the bench writes them. bit_changes adds (time, bit, level) to Q."""
    sae, q = [], {bit: [] for bit in range(16)}
    for start, word in zip(read_starts(), words()):
        sae += [(start, SUPPLY), (start + 0.8e-9, 0.0)]
        for bit in range(16):
            q[bit].append((start + 0.35e-9, SUPPLY * ((word >> bit) & 1)))
    for time, bit, level in bit_changes or []:
        q[bit].append((time, level))

    signals = {
        "v(sae)": ramp_points(sae, 0.0),
        "v(pre_n)": ramp_points(precharge_changes(), SUPPLY),
        "v(stby)": ramp_points([(WAKE, 0.0), (PAUSE_ENTRY, SUPPLY), (PAUSE_EXIT, 0.0)], SUPPLY),
        # VDDP starts 0.2 ns after STBY and climbs to rail_top, VSSA falls within 0.3 ns
        "v(xmacro.vddp)": [(0.0, 0.0), (WAKE + 0.2e-9, 0.0), (WAKE + rail_wake, rail_top), (END, rail_top)],
        "v(xmacro.xcol0.vssa)": [(0.0, 0.25), (WAKE, 0.25), (WAKE + 0.3e-9, 0.0), (END, 0.0)],
        "v(xmacro.xcol15.vssa)": [(0.0, 0.25), (WAKE, 0.25), (WAKE + 0.3e-9, 0.0), (END, 0.0)],
    }
    for name in ("v(xmacro.bl0)", "v(xmacro.blb0)", "v(xmacro.bl15)", "v(xmacro.blb15)"):
        signals[name] = [(0.0, 1.1), (WAKE, 1.1), (WAKE + bit_line_wake, SUPPLY), (END, SUPPLY)]
    signals |= {f"v(q{bit})": ramp_points(q[bit], 0.0) for bit in range(16)}
    signals |= rails or {}

    # round to the written precision, so that no two rows share a time stamp
    grid = np.unique(np.round(np.concatenate([[time for time, _ in points] for points in signals.values()] + [[end]]), 14))
    grid = grid[grid <= end]
    columns = {"time": grid, "v(vdd)": np.full(grid.shape, SUPPLY)}
    for name, points in signals.items():
        times, levels = zip(*points)
        columns[name] = np.interp(grid, times, levels)
    return columns


def wrong_level(read, bit):
    """The level opposite to the one that a read should return on a bit."""
    return SUPPLY * (1 - ((words()[read] >> bit) & 1))


def write_case(name, columns):
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / f"{name}.dat"
    names = list(columns)
    lines = [" ".join(f"{name:<24s}" for name in names)]
    for row in zip(*columns.values()):
        lines.append(" ".join(f"{value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    found = re.search(r"(?m)^errors = (\d+)$", done.stdout)
    wake = re.search(r"(?m)^wakeup_ns = ([\d.]+)$", done.stdout)
    return done.returncode, int(found[1]) if found else None, float(wake[1]) if wake else None, done.stdout


def rail_entry(rail_wake, rail_top):
    """When the synthetic VDDP ramp comes within 20 mV of the supply, counted from STBY at 50 %."""
    return 0.2e-9 + (rail_wake - 0.2e-9) * (SUPPLY - 0.02) / rail_top - EDGE / 2


def test_correct_run_has_no_errors():
    print("macro: a clean run, with its wake-up time")
    code, errors, wake, output = measure(write_case("macro_correct", waveform()))
    assert code == 0, output
    assert errors == 0, output
    assert wake == pytest.approx(rail_entry(0.9e-9, SUPPLY - 0.01) * 1e9, abs=0.005), output


def test_wake_up_takes_the_slowest_signal():
    print("macro: the wake-up ends with the last signal to settle, in either order")
    code, errors, wake, output = measure(write_case("macro_wake_rail_last", waveform(bit_line_wake=0.4e-9, rail_wake=1.1e-9)))
    assert code == 0 and errors == 0, output
    assert wake == pytest.approx(rail_entry(1.1e-9, SUPPLY - 0.01) * 1e9, abs=0.005), output
    code, errors, wake, output = measure(write_case("macro_wake_bit_line_last", waveform(bit_line_wake=1.2e-9, rail_wake=0.6e-9)))
    assert code == 0 and errors == 0, output
    # the bit line climbs 0.1 V in 1.2 ns, so it is within 20 mV 0.96 ns after STBY starts to fall
    assert wake == pytest.approx(0.96 - EDGE / 2 * 1e9, abs=0.005), output


def test_unsettled_rail_gives_no_wake_up():
    print("macro: VDDP still 50 mV low when PRE_N rises")
    code, errors, wake, output = measure(write_case("macro_wake_short", waveform(rail_top=SUPPLY - 0.05)))
    assert code == 0, output
    assert errors == 0 and wake is None, output
    assert "not within 20 mV" in output


def test_one_wrong_bit_counts_one():
    print("macro: one wrong bit in one read")
    start = read_starts()[20]
    wrong = wrong_level(20, 7)
    code, errors, wake, output = measure(write_case("macro_one_bit", waveform([(start + 0.4e-9, 7, wrong)])))
    assert code == 0, output
    assert errors == 1, output


def test_masked_write_is_checked():
    print("macro: masked bits that changed, and unmasked bits that did not, count")
    start = read_starts()[16 + MASKED_ROW]
    # bit 0 is masked and must keep the checkerboard's 1; bit 4 is written and must become 0
    code, errors, wake, output = measure(write_case("macro_masked_changed", waveform([(start + 0.4e-9, 0, 0.0)])))
    assert code == 0, output
    assert errors == 1, output
    code, errors, wake, output = measure(write_case("macro_unmasked_kept", waveform([(start + 0.4e-9, 4, SUPPLY)])))
    assert code == 0, output
    assert errors == 1, output


def test_flip_during_the_next_precharge_counts():
    print("macro: a late flip before the next read is caught")
    start = read_starts()[3]
    wrong = wrong_level(3, 0)
    code, errors, wake, output = measure(write_case("macro_late_flip", waveform([(start + 3.0e-9, 0, wrong)])))
    assert code == 0, output
    assert errors == 1, output


def test_last_read_before_standby_is_taken_before_stby_rises():
    print("macro: Q is not held through standby, so the read before it is sampled first")
    start = read_starts()[15]
    wrong = wrong_level(15, 2)
    code, errors, wake, output = measure(write_case("macro_lost_in_standby", waveform([(PAUSE_ENTRY + 0.5e-9, 2, wrong)])))
    assert code == 0, output
    assert errors == 0, output
    code, errors, wake, output = measure(write_case("macro_flip_before_standby", waveform([(PAUSE_ENTRY - 0.5e-9, 2, wrong)])))
    assert code == 0, output
    assert errors == 1, output
    assert start < PAUSE_ENTRY - 0.5e-9


def test_undecided_bit_counts():
    print("macro: a bit left at mid-supply")
    start = read_starts()[9]
    code, errors, wake, output = measure(write_case("macro_undecided", waveform([(start + 0.4e-9, 12, SUPPLY / 2)])))
    assert code == 0, output
    assert errors == 1, output


def test_truncated_run_counts_every_missing_read():
    print("macro: a run cut after the first read-back pass, and one cut inside a read")
    code, errors, wake, output = measure(write_case("macro_truncated", waveform(end=200e-9)))
    assert code == 0, output
    assert errors == 16 * 16, output

    cut = read_starts()[15] + 2e-9
    code, errors, wake, output = measure(write_case("macro_cut_in_read", waveform(end=cut)))
    assert code == 0, output
    assert errors == 17 * 16, output


def test_run_that_never_wakes_fails():
    print("macro: STBY that never falls")
    columns = waveform()
    columns["v(stby)"] = np.full(columns["time"].shape, SUPPLY)
    code, errors, wake, output = measure(write_case("macro_never_wakes", columns))
    assert code != 0
    assert "error:" in output


def test_garbled_file_fails():
    print("macro: a garbled line")
    path = write_case("macro_garbled", waveform())
    lines = path.read_text().split("\n")
    lines[len(lines) // 2] = lines[len(lines) // 2][:40] + " #garbled"
    path.write_text("\n".join(lines))
    code, errors, wake, output = measure(path)
    assert code != 0
    assert errors is None
    assert "error:" in output


def test_missing_column_fails():
    print("macro: a missing Q column")
    columns = waveform()
    del columns["v(q15)"]
    code, errors, wake, output = measure(write_case("macro_no_q15", columns))
    assert code != 0
    assert "error:" in output


def test_missing_file_fails():
    print("macro: no waveform at all")
    code, errors, wake, output = measure(CASES / "macro_absent.dat")
    assert code != 0
    assert errors is None
    assert "error:" in output
