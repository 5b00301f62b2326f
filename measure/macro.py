"""Read errors and wake-up time of the macro checkerboard."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, crossings, read  # noqa: E402

ROWS = 16
BITS = 16
READS = 2 * ROWS
OPERATION = 4.8e-9
MARGIN = 0.1e-9
HIGH = 0.7
LOW = 0.3
MASKED_ROW = 6
MASK = 0xF0F0
SETTLED = 0.02
RAILS = ["v(xmacro.vddp)"]
GROUNDS = ["v(xmacro.xcol0.vssa)", "v(xmacro.xcol15.vssa)"]
BIT_LINES = ["v(xmacro.bl0)", "v(xmacro.blb0)", "v(xmacro.bl15)", "v(xmacro.blb15)"]
COLUMNS = (["time", "v(vdd)", "v(sae)", "v(pre_n)", "v(stby)"] + [f"v(q{bit})" for bit in range(BITS)]
           + RAILS + GROUNDS + BIT_LINES)


def checkerboard(row):
    return 0xAAAA if row % 2 else 0x5555


def expected_words():
    """Every read in order: the checkerboard, then its inverse with one row partly kept."""
    words = [checkerboard(row) for row in range(ROWS)]
    for row in range(ROWS):
        inverse = checkerboard(row) ^ 0xFFFF
        if row == MASKED_ROW:
            inverse = (inverse & MASK) | (checkerboard(row) & ~MASK & 0xFFFF)
        words.append(inverse)
    return words


def sample_reads(table):
    """Each read's Q levels, taken just before the next operation's SAE would rise, or before STBY rises."""
    time = table["time"]
    supply = float(np.median(table["v(vdd)"]))
    if supply <= 0:
        raise WaveformError(f"the supply reads {supply:g} V")

    starts = crossings(time, table["v(sae)"], supply / 2)
    if len(starts) > READS:
        raise WaveformError(f"{len(starts)} SAE pulses, but the pattern has {READS} reads")
    standby = crossings(time, table["v(stby)"], supply / 2)

    reads = []
    for start in starts:
        moment = start + OPERATION - MARGIN
        entering = [edge for edge in standby if start < edge < moment + MARGIN]
        if entering:
            moment = entering[0] - MARGIN
        if moment > time[-1]:
            break
        reads.append([float(np.interp(moment, time, table[f"v(q{bit})"])) for bit in range(BITS)])
    return supply, reads


def count_errors(supply, reads):
    """Wrong or undecided bits of every read, and a whole word for every read that is missing."""
    errors = BITS * (READS - len(reads))
    for number, (levels, word) in enumerate(zip(reads, expected_words())):
        wrong = 0
        for bit, level in enumerate(levels):
            if (word >> bit) & 1:
                wrong += level < HIGH * supply
            else:
                wrong += level > LOW * supply
        if wrong:
            shown = "".join("1" if level > HIGH * supply else "0" if level < LOW * supply else "x" for level in reversed(levels))
            print(f"read {number + 1} (row {number % ROWS}): expected {word:016b}, read {shown}")
        errors += wrong
    return errors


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


def main():
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "macro.dat"
    print(f"macro: reading {path}")
    try:
        table = read(path, COLUMNS)
        supply, reads = sample_reads(table)
        wake = wake_up(table, supply)
    except WaveformError as error:
        print(f"error: {error}")
        return 1
    print(f"macro: {len(reads)} of {READS} reads sampled at {supply:.3f} V")
    print(f"errors = {count_errors(supply, reads)}")
    if wake is not None:
        print(f"wakeup_ns = {wake * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
