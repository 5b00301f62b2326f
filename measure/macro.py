"""Read errors, retention and wake-up time of the macro bench."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, crossings, read  # noqa: E402

ROWS = 16
BITS = 16
OPERATION = 4.8e-9
MARGIN = 0.1e-9
HIGH = 0.7
LOW = 0.3
MASKED_ROW = 6
MASK = 0xF0F0
SETTLED = 0.02
RAILS = ["v(xmacro.vddp)"]
GROUNDS = [f"v(xmacro.xcol{column}.vssa)" for column in range(BITS)]
BIT_LINES = ["v(xmacro.bl0)", "v(xmacro.blb0)", "v(xmacro.bl15)", "v(xmacro.blb15)"]
COLUMNS = (["time", "v(vdd)", "v(sae)", "v(pre_n)", "v(stby)"] + [f"v(q{bit})" for bit in range(BITS)]
           + RAILS + GROUNDS + BIT_LINES)

# ngspice's notes when the operating point needed help, or was replaced by a transient
OPERATING_POINT_NOTES = {
    "gmin stepping": re.compile(r"(?i)starting (dynamic |true )?gmin stepping"),
    "source stepping": re.compile(r"(?i)starting source stepping"),
    "transient operating point": re.compile(r"(?i)transient op started"),
}


def checkerboard(row):
    return 0xAAAA if row % 2 else 0x5555


def expected_words(rows=ROWS):
    """Every read in order: the pattern held in standby, the checkerboard, then its inverse with one row partly kept."""
    held = [checkerboard(row) ^ 0xFFFF for row in range(rows)]
    written = [checkerboard(row) for row in range(rows)]
    inverse = []
    for row in range(rows):
        word = checkerboard(row) ^ 0xFFFF
        if row == MASKED_ROW:
            word = (word & MASK) | (checkerboard(row) & ~MASK & 0xFFFF)
        inverse.append(word)
    return held + written + inverse


def sample_reads(table, count):
    """Each read's Q window, from SAE falling to the sample just before the next SAE would rise.

    A read is (levels at the sample, lowest and highest level of each bit over the window)."""
    time = table["time"]
    supply = float(np.median(table["v(vdd)"]))
    if supply <= 0:
        raise WaveformError(f"the supply reads {supply:g} V")

    starts = crossings(time, table["v(sae)"], supply / 2)
    ends = crossings(time, table["v(sae)"], supply / 2, rising=False)
    if len(starts) > count:
        raise WaveformError(f"{len(starts)} SAE pulses, but the pattern has {count} reads")

    reads = []
    for start in starts:
        moment = start + OPERATION - MARGIN
        falls = [edge for edge in ends if edge > start]
        if moment > time[-1] or not falls:
            break
        valid = falls[0]
        inside = (time >= valid) & (time <= moment)
        levels, lowest, highest = [], [], []
        for bit in range(BITS):
            values = table[f"v(q{bit})"]
            edges = np.interp([valid, moment], time, values)
            window = np.concatenate([edges, values[inside]])
            levels.append(float(edges[1]))
            lowest.append(float(window.min()))
            highest.append(float(window.max()))
        reads.append((levels, lowest, highest))
    return supply, reads


def count_errors(supply, reads, rows=ROWS):
    """Wrong, undecided or unheld bits of every read, and a whole word for every read that is missing.

    Returns the errors of all reads and those of the first pass, the read of the pattern held in standby."""
    words = expected_words(rows)
    errors = [BITS] * len(words)
    for number, ((levels, lowest, highest), word) in enumerate(zip(reads, words)):
        wrong = unheld = 0
        for bit, level in enumerate(levels):
            if (word >> bit) & 1:
                bad_sample = level < HIGH * supply
                bad_window = lowest[bit] < supply / 2
            else:
                bad_sample = level > LOW * supply
                bad_window = highest[bit] > supply / 2
            wrong += bad_sample or bad_window
            unheld += bad_window and not bad_sample
        if wrong:
            shown = "".join("1" if level > HIGH * supply else "0" if level < LOW * supply else "x" for level in reversed(levels))
            note = f", {unheld} of them right at the sample but not held since SAE fell" if unheld else ""
            print(f"read {number + 1} (row {number % rows}): expected {word:016b}, read {shown}, {wrong} wrong{note}")
        errors[number] = wrong
    missing = len(words) - len(reads)
    if missing > 0:
        print(f"macro: {missing} reads missing, counted as {missing * BITS} wrong bits")
    return sum(errors), sum(errors[:rows])


def settle_time(time, values, target, start, stop):
    """The time after which values stay within SETTLED of target up to stop, or None if they are out at stop."""
    target = np.broadcast_to(target, values.shape)
    inside = np.abs(values - target) <= SETTLED
    window = (time >= start) & (time <= stop)
    indices = np.nonzero(window)[0]
    if not len(indices) or not inside[indices[-1]]:
        return None
    outside = indices[~inside[indices]]
    if not len(outside):
        return start
    last = outside[-1]
    # interpolate the entry into the band between the last sample out and the next one in
    t0, t1 = time[last], time[last + 1]
    v0, v1 = values[last] - target[last], values[last + 1] - target[last + 1]
    edge = SETTLED if v0 > 0 else -SETTLED
    return t0 + (edge - v0) * (t1 - t0) / (v1 - v0)


def wake_up(table, supply):
    """Time from the first STBY fall to rails and bit lines settled, before PRE_N rises. None if unsettled."""
    time = table["time"]
    falls = crossings(time, table["v(stby)"], supply / 2, rising=False)
    if not falls:
        raise WaveformError("STBY never falls, so the macro never wakes")
    start = falls[0]
    # End the window where PRE_N starts to rise, since its edge kicks the floating bit lines
    rises = crossings(time, table["v(pre_n)"], 0.1 * supply, start=start)
    if not rises:
        raise WaveformError("PRE_N never rises after STBY falls")
    stop = rises[0]

    targets = [(name, table["v(vdd)"]) for name in RAILS + BIT_LINES] + [(name, 0.0) for name in GROUNDS]
    times = {}
    for name, target in targets:
        times[name] = settle_time(time, table[name], target, start, stop)
        if times[name] is None:
            print(f"wake-up: {name} is not within {SETTLED * 1e3:.0f} mV when PRE_N rises")
    if any(moment is None for moment in times.values()):
        return None
    slowest = max(times, key=times.get)
    print(f"wake-up: {slowest} settles last")
    return times[slowest] - start


def standby_state(table):
    """VSSA of the lowest and highest column and VDDP at the start, in volts."""
    grounds = [table[name][0] for name in GROUNDS]
    return min(grounds), max(grounds), table["v(xmacro.vddp)"][0]


def operating_point_notes(folder):
    """The helps that ngspice's log shows for the operating point, or None when no log is found."""
    log = folder / "run.log"
    if not log.is_file():
        return None
    text = log.read_text(errors="replace")
    return [name for name, pattern in OPERATING_POINT_NOTES.items() if pattern.search(text)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", nargs="?", type=Path)
    parser.add_argument("--rows", type=int, default=ROWS, help="rows of each pass, for a short pattern")
    options = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = options.waveform or folder / "macro.dat"
    print(f"macro: reading {path}")
    try:
        table = read(path, COLUMNS)
        count = 3 * options.rows
        supply, reads = sample_reads(table, count)
        wake = wake_up(table, supply)
    except WaveformError as error:
        print(f"error: {error}")
        return 1

    notes = operating_point_notes(path.parent)
    if notes:
        print(f"macro: the standby operating point needed {', '.join(notes)}")
    elif notes is not None:
        print("macro: the standby operating point converged directly")

    vssa_low, vssa_high, vddp = standby_state(table)
    print(f"macro: {len(reads)} of {count} reads sampled at {supply:.3f} V")
    errors, retention_errors = count_errors(supply, reads, options.rows)
    print(f"errors = {errors}")
    print(f"retention_errors = {retention_errors}")
    print(f"standby_vssa_min_mv = {vssa_low * 1e3:.1f}")
    print(f"standby_vssa_max_mv = {vssa_high * 1e3:.1f}")
    print(f"standby_vddp_mv = {vddp * 1e3:.1f}")
    if wake is not None:
        print(f"wakeup_ns = {wake * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
