"""Read figures of the column."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, read  # noqa: E402

COLUMNS = ["supply", "wl", "sae", "pre_n", "nsel", "q", "cell", "bl", "blb"]


def edges(time, values, level, rising):
    """Times at which values cross level in one direction, interpolated between points."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return list(time[index] + share * (time[index + 1] - time[index]))


def first_after(times, moment):
    later = [time for time in times if time > moment]
    return later[0] if later else None


def last_before(times, moment):
    earlier = [time for time in times if time < moment]
    return earlier[-1] if earlier else None


def held(data, begin, end, expected, half):
    """Whether Q stays on the side of the expected value over [begin, end]."""
    inside = (data["time"] >= begin) & (data["time"] <= end)
    q = data["q"][inside]
    return bool(np.all(q > half)) if expected else bool(np.all(q < half))


def read_figures(data, start, stop, end, wordline_rises, half):
    """One read between SAE rising at start and falling at stop, whose Q must hold until end.

    Returns (expected Q, access in s or nan, split in V). An output that reaches the stored value and then
    crosses back before end is a failed read, so its access is nan."""
    time = data["time"]
    wordline = last_before(wordline_rises, start)
    if wordline is None:
        raise WaveformError(f"no wordline rises before SAE at {start:.3e} s")
    expected = np.interp(wordline, time, data["cell"]) > half

    # time the edge of Q towards the stored value, and refuse one that falls back
    access = math.nan
    if (np.interp(wordline, time, data["q"]) > half) != expected:
        valid = first_after(edges(time, data["q"], half, expected), wordline)
        back = first_after(edges(time, data["q"], half, not expected), wordline)
        if valid is not None and valid < stop and (back is None or back > end):
            access = valid - wordline

    # measure the split towards the stored value at SAE rise
    difference = np.interp(start, time, data["bl"]) - np.interp(start, time, data["blb"])
    return expected, access, difference if expected else -difference


def measure(data):
    time = data["time"]
    half = float(np.median(data["supply"])) / 2
    sense_rises = edges(time, data["sae"], half, True)
    sense_falls = edges(time, data["sae"], half, False)
    if len(sense_rises) != 2 or len(sense_falls) != 2 or sense_falls[0] < sense_rises[0]:
        raise WaveformError(f"the read bench needs two SAE pulses, and the waveform holds {len(sense_rises)} rising edges")
    precharge_ends = edges(time, data["pre_n"], half, True)
    write_ends = edges(time, data["nsel"], half, False)
    wordline_rises = edges(time, data["wl"], half, True)

    accesses, splits, errors = [], [], 0
    for start, stop in zip(sense_rises, sense_falls):
        # check Q through the next precharge, then through the following write
        first_check = first_after(precharge_ends, stop)
        write_end = first_after(write_ends, stop)
        second_check = first_after(precharge_ends, write_end) if write_end is not None else None
        if first_check is None or second_check is None:
            raise WaveformError(f"the read at {start:.3e} s is not followed by a precharge and a write with its precharge")

        expected, access, split = read_figures(data, start, stop, second_check, wordline_rises, half)
        if math.isnan(access):
            print(f"read: the read at {start * 1e9:.2f} ns never reaches {int(expected)}, or does not hold it to {second_check * 1e9:.2f} ns")
        accesses.append(access)
        splits.append(split)
        errors += not held(data, stop, first_check, expected, half)
        errors += not held(data, first_check, second_check, expected, half)

    worst = math.nan if any(map(math.isnan, accesses)) else max(accesses)
    return {"access_ns": worst * 1e9, "split_mv": min(splits) * 1e3, "hold_errors": errors}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"read: measuring {folder / 'read.dat'}")
    try:
        figures = measure(read(folder / "read.dat", ["time"] + COLUMNS))
    except WaveformError as error:
        print(f"error: {error}")
        return 1
    print(f"access_ns = {figures['access_ns']:.4f}")
    print(f"split_mv = {figures['split_mv']:.2f}")
    print(f"hold_errors = {figures['hold_errors']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
