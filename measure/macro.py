"""Read errors of the macro checkerboard."""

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
COLUMNS = ["time", "v(vdd)", "v(sae)"] + [f"v(q{bit})" for bit in range(BITS)]


def expected_words():
    """Every read in order: the checkerboard, then its inverse."""
    return [(0xAAAA if row % 2 else 0x5555) ^ inverse for inverse in (0, 0xFFFF) for row in range(ROWS)]


def sample_reads(table):
    """Each read's Q levels, taken just before the next operation's SAE would rise."""
    time = table["time"]
    supply = float(np.median(table["v(vdd)"]))
    if supply <= 0:
        raise WaveformError(f"the supply reads {supply:g} V")

    starts = crossings(time, table["v(sae)"], supply / 2)
    if len(starts) > READS:
        raise WaveformError(f"{len(starts)} SAE pulses, but the pattern has {READS} reads")

    reads = []
    for start in starts:
        moment = start + OPERATION - MARGIN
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


def main():
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "macro.dat"
    print(f"macro: reading {path}")
    try:
        supply, reads = sample_reads(read(path, COLUMNS))
    except WaveformError as error:
        print(f"error: {error}")
        return 1
    print(f"macro: {len(reads)} of {READS} reads sampled at {supply:.3f} V")
    print(f"errors = {count_errors(supply, reads)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
