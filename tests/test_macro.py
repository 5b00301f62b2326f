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
EDGE = 50e-12
ROWS = 16
END = 397e-9
MASKED_ROW = 6
MASK = 0xF0F0
WAKE = FIRST_WORDLINE - 1.5 * PERIOD
# settled standby at the start: VSSA of column c at 0.30 + 0.01 c V, VDDP at 25 mV
VSSA = [0.30 + 0.01 * column for column in range(16)]
VDDP = 0.025


def wordline(operation):
    return FIRST_WORDLINE + operation * OPERATION


def read_starts(rows=ROWS):
    """SAE rising edges of the reads: the held pattern, the checkerboard and the inverse."""
    operations = [pass_number * rows + row for pass_number in (0, 2, 4) for row in range(rows)]
    return [wordline(operation) + PERIOD for operation in operations]


def words(rows=ROWS):
    checkerboard = [0xAAAA if row % 2 else 0x5555 for row in range(rows)]
    held = [word ^ 0xFFFF for word in checkerboard]
    inverse = [word ^ 0xFFFF for word in checkerboard]
    if MASKED_ROW < rows:
        inverse[MASKED_ROW] = (0xAAAA & MASK) | (0x5555 & ~MASK & 0xFFFF)
    return held + checkerboard + inverse


def ramp_points(changes, start_level, end=END):
    """Corner points of a signal that takes each (time, level) with one edge."""
    points, level = [(0.0, start_level)], start_level
    for time, new_level in sorted(changes):
        points += [(time, level), (time + EDGE, new_level)]
        level = new_level
    return points + [(end, level)]


def waveform(bit_changes=None, end=END, rows=ROWS, bit_line_wake=0.5e-9, rail_wake=0.9e-9, rail_top=SUPPLY - 0.01):
    """Columns as the bench writes them. bit_changes adds (time, bit, level) to Q."""
    last = END if rows == ROWS else read_starts(rows)[-1] + 6e-9
    sae, q = [], {bit: [] for bit in range(16)}
    for start, word in zip(read_starts(rows), words(rows)):
        sae += [(start, SUPPLY), (start + 0.8e-9, 0.0)]
        for bit in range(16):
            q[bit].append((start + 0.35e-9, SUPPLY * ((word >> bit) & 1)))
    for time, bit, level in bit_changes or []:
        q[bit].append((time, level))
    precharge = [(WAKE, 0.0)]
    for operation in range(5 * rows):
        precharge += [(wordline(operation) - 0.5 * PERIOD, SUPPLY), (wordline(operation) + 1.5 * PERIOD, 0.0)]

    signals = {
        "v(sae)": ramp_points(sae, 0.0, last),
        "v(pre_n)": ramp_points(precharge, SUPPLY, last),
        "v(stby)": ramp_points([(WAKE, 0.0)], SUPPLY, last),
        # VDDP starts 0.2 ns after STBY and climbs to rail_top, VSSA falls within 0.3 ns
        "v(xmacro.vddp)": [(0.0, VDDP), (WAKE + 0.2e-9, VDDP), (WAKE + rail_wake, rail_top), (last, rail_top)],
    }
    for column, level in enumerate(VSSA):
        signals[f"v(xmacro.xcol{column}.vssa)"] = [(0.0, level), (WAKE, level), (WAKE + 0.3e-9, 0.0), (last, 0.0)]
    for name in ("v(xmacro.bl0)", "v(xmacro.blb0)", "v(xmacro.bl15)", "v(xmacro.blb15)"):
        signals[name] = [(0.0, 1.1), (WAKE, 1.1), (WAKE + bit_line_wake, SUPPLY), (last, SUPPLY)]
    signals |= {f"v(q{bit})": ramp_points(q[bit], 0.0, last) for bit in range(16)}

    # round to the written precision, so that no two rows share a time stamp
    end = min(end, last)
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


def right_level(read, bit):
    return SUPPLY * ((words()[read] >> bit) & 1)


def write_case(name, columns, log=None):
    folder = CASES / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "macro.dat"
    names = list(columns)
    lines = [" ".join(f"{name:<24s}" for name in names)]
    for row in zip(*columns.values()):
        lines.append(" ".join(f"{value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    if log is None:
        (folder / "run.log").unlink(missing_ok=True)
    else:
        (folder / "run.log").write_text(log)
    return path


def measure(path, *options):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (-?[\d.]+)$", done.stdout)}
    return done.returncode, figures, done.stdout


def rail_entry(rail_wake, rail_top):
    """When the synthetic VDDP ramp comes within 20 mV of the supply, counted from STBY at 50 %."""
    share = (SUPPLY - 0.02 - VDDP) / (rail_top - VDDP)
    return 0.2e-9 + (rail_wake - 0.2e-9) * share - EDGE / 2


def test_correct_run_has_no_errors():
    print("macro: a clean run, with its wake-up time and standby state")
    code, figures, output = measure(write_case("macro_correct", waveform()))
    assert code == 0, output
    assert figures["errors"] == 0 and figures["retention_errors"] == 0, output
    assert figures["wakeup_ns"] == pytest.approx(rail_entry(0.9e-9, SUPPLY - 0.01) * 1e9, abs=0.005), output
    assert figures["standby_vssa_min_mv"] == pytest.approx(300, abs=0.1)
    assert figures["standby_vssa_max_mv"] == pytest.approx(450, abs=0.1)
    assert figures["standby_vddp_mv"] == pytest.approx(25, abs=0.1)


def test_wake_up_takes_the_slowest_signal():
    print("macro: the wake-up ends with the last signal to settle, in either order")
    code, figures, output = measure(write_case("macro_wake_rail_last", waveform(bit_line_wake=0.4e-9, rail_wake=1.1e-9)))
    assert code == 0 and figures["errors"] == 0, output
    assert figures["wakeup_ns"] == pytest.approx(rail_entry(1.1e-9, SUPPLY - 0.01) * 1e9, abs=0.005), output
    code, figures, output = measure(write_case("macro_wake_bit_line_last", waveform(bit_line_wake=1.2e-9, rail_wake=0.6e-9)))
    assert code == 0 and figures["errors"] == 0, output
    # the bit line climbs 0.1 V in 1.2 ns, so it is within 20 mV 0.96 ns after STBY starts to fall
    assert figures["wakeup_ns"] == pytest.approx(0.96 - EDGE / 2 * 1e9, abs=0.005), output


def test_unsettled_rail_gives_no_wake_up():
    print("macro: VDDP still 50 mV low when PRE_N rises")
    code, figures, output = measure(write_case("macro_wake_short", waveform(rail_top=SUPPLY - 0.05)))
    assert code == 0, output
    assert figures["errors"] == 0 and "wakeup_ns" not in figures, output
    assert "not within 20 mV" in output


def test_wrong_bit_of_the_held_pattern_counts_apart():
    print("macro: one wrong bit in the read of the pattern held in standby")
    start = read_starts()[5]
    code, figures, output = measure(write_case("macro_retention_bit", waveform([(start + 0.4e-9, 3, wrong_level(5, 3))])))
    assert code == 0, output
    assert figures["errors"] == 1 and figures["retention_errors"] == 1, output


def test_one_wrong_bit_after_the_writes_counts_one():
    print("macro: one wrong bit in one read of the written pattern")
    start = read_starts()[20]
    code, figures, output = measure(write_case("macro_one_bit", waveform([(start + 0.4e-9, 7, wrong_level(20, 7))])))
    assert code == 0, output
    assert figures["errors"] == 1 and figures["retention_errors"] == 0, output


def test_masked_write_is_checked():
    print("macro: masked bits that changed, and unmasked bits that did not, count")
    start = read_starts()[32 + MASKED_ROW]
    # bit 0 is masked and must keep the checkerboard's 1; bit 4 is written and must become 0
    code, figures, output = measure(write_case("macro_masked_changed", waveform([(start + 0.4e-9, 0, 0.0)])))
    assert code == 0, output
    assert figures["errors"] == 1, output
    code, figures, output = measure(write_case("macro_unmasked_kept", waveform([(start + 0.4e-9, 4, SUPPLY)])))
    assert code == 0, output
    assert figures["errors"] == 1, output


def test_flip_during_the_next_precharge_counts():
    print("macro: a late flip before the next read is caught")
    start = read_starts()[3]
    code, figures, output = measure(write_case("macro_late_flip", waveform([(start + 3.0e-9, 0, wrong_level(3, 0))])))
    assert code == 0, output
    assert figures["errors"] == 1 and figures["retention_errors"] == 1, output


def test_bit_that_is_not_held_until_its_sample_counts():
    print("macro: a bit right at the sample but across half supply for a while after SAE fell")
    start = read_starts()[40]
    glitch = [(start + 2.0e-9, 9, wrong_level(40, 9)), (start + 2.3e-9, 9, right_level(40, 9))]
    code, figures, output = measure(write_case("macro_glitch", waveform(glitch)))
    assert code == 0, output
    assert figures["errors"] == 1 and "not held" in output, output


def test_dip_that_stays_on_its_side_is_no_error():
    print("macro: a dip to 60 % of the swing that returns is no error")
    start = read_starts()[40]
    level = 0.6 * SUPPLY if right_level(40, 9) else 0.4 * SUPPLY
    dip = [(start + 2.0e-9, 9, level), (start + 2.3e-9, 9, right_level(40, 9))]
    code, figures, output = measure(write_case("macro_dip", waveform(dip)))
    assert code == 0, output
    assert figures["errors"] == 0, output


def test_bit_that_settles_after_sae_falls_counts():
    print("macro: a bit that reaches its value only after SAE has fallen")
    start = read_starts()[17]
    late = [(start + 0.35e-9, 2, wrong_level(17, 2)), (start + 1.2e-9, 2, right_level(17, 2))]
    code, figures, output = measure(write_case("macro_late_output", waveform(late)))
    assert code == 0, output
    assert figures["errors"] == 1, output


def test_undecided_bit_counts():
    print("macro: a bit left at mid-supply")
    start = read_starts()[9]
    code, figures, output = measure(write_case("macro_undecided", waveform([(start + 0.4e-9, 12, SUPPLY / 2)])))
    assert code == 0, output
    assert figures["errors"] == 1, output


def test_short_pattern():
    print("macro: the short pattern of two rows a pass")
    code, figures, output = measure(write_case("macro_short", waveform(rows=2)), "--rows", "2")
    assert code == 0, output
    assert figures["errors"] == 0, output
    # read as the full pattern, rows 2 and 3 of the held pattern are the checkerboard's rows 0 and 1
    code, figures, output = measure(write_case("macro_short", waveform(rows=2)))
    assert code == 0, output
    assert figures["errors"] == (48 - 6) * 16 + 2 * 16, output


def test_truncated_run_counts_every_missing_read():
    print("macro: a run cut after the second read pass, and one cut inside a read")
    code, figures, output = measure(write_case("macro_truncated", waveform(end=245e-9)))
    assert code == 0, output
    sampled = sum(start + OPERATION - 0.1e-9 <= 245e-9 for start in read_starts())
    assert sampled == 32
    assert figures["errors"] == 16 * 16, output

    cut = read_starts()[15] + 2e-9
    code, figures, output = measure(write_case("macro_cut_in_read", waveform(end=cut)))
    assert code == 0, output
    assert figures["errors"] == 33 * 16 and figures["retention_errors"] == 16, output


def test_transient_operating_point_is_reported():
    print("macro: the log shows that the standby point needed source stepping")
    log = "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"
    code, figures, output = measure(write_case("macro_transient_op", waveform(), log=log))
    assert "transient operating point" in output, output


def test_run_that_never_wakes_fails():
    print("macro: STBY that never falls")
    columns = waveform()
    columns["v(stby)"] = np.full(columns["time"].shape, SUPPLY)
    code, figures, output = measure(write_case("macro_never_wakes", columns))
    assert code != 0
    assert "error:" in output


def test_garbled_file_fails():
    print("macro: a garbled line")
    path = write_case("macro_garbled", waveform())
    lines = path.read_text().split("\n")
    lines[len(lines) // 2] = lines[len(lines) // 2][:40] + " #garbled"
    path.write_text("\n".join(lines))
    code, figures, output = measure(path)
    assert code != 0
    assert "errors" not in figures
    assert "error:" in output


def test_missing_column_fails():
    print("macro: a missing Q column and a missing VSSA column")
    columns = waveform()
    del columns["v(q15)"]
    code, figures, output = measure(write_case("macro_no_q15", columns))
    assert code != 0
    assert "error:" in output
    columns = waveform()
    del columns["v(xmacro.xcol7.vssa)"]
    code, figures, output = measure(write_case("macro_no_vssa7", columns))
    assert code != 0
    assert "error:" in output


def test_missing_file_fails():
    print("macro: no waveform at all")
    code, figures, output = measure(CASES / "macro_absent" / "macro.dat")
    assert code != 0
    assert "errors" not in figures
    assert "error:" in output
