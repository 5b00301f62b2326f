"""Static noise margins from butterfly halves, and the cell's write trip level."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, read  # noqa: E402


def snm(forced_q, forced_qb):
    """The smaller lobe's largest square, in volts. Each argument is (q, qb); zero or less when a lobe is missing."""
    q1, qb1 = forced_q
    q2, qb2 = forced_qb
    # rotate so that lines of slope +1 become u = constant
    u1, v1 = (qb1 - q1) / math.sqrt(2), (q1 + qb1) / math.sqrt(2)
    u2, v2 = (qb2 - q2) / math.sqrt(2), (q2 + qb2) / math.sqrt(2)
    order1, order2 = np.argsort(u1), np.argsort(u2)
    low, high = max(u1.min(), u2.min()), min(u1.max(), u2.max())
    if high <= low:
        raise WaveformError("the two halves of the butterfly do not overlap")
    grid = np.linspace(low, high, 4001)
    gap = np.interp(grid, u1[order1], v1[order1]) - np.interp(grid, u2[order2], v2[order2])
    # the lobes lie on either side of the metastable point, the middle crossing
    turns = np.nonzero(np.diff(np.sign(gap)) != 0)[0]
    if not len(turns):
        raise WaveformError("the two halves of the butterfly never cross")
    middle = turns[len(turns) // 2]
    upper, lower = gap[middle:].max(), -gap[: middle + 1].min()
    return min(upper, lower) / math.sqrt(2)


def write_trip(bit_line, q, qb):
    """The bit-line level, in volts, at which a cell storing 1 on Q flips as the line is swept down.

    None when it never flips within the sweep.
    """
    if len(bit_line) < 2 or np.any(np.diff(bit_line) >= 0):
        raise WaveformError("the write sweep does not run down from the supply")
    gap = q - qb
    if gap[0] <= 0:
        raise WaveformError("the write cell does not hold 1 at the start of the sweep")
    flipped = np.nonzero(gap <= 0)[0]
    if not len(flipped):
        return None
    index = flipped[0]
    share = gap[index - 1] / (gap[index - 1] - gap[index])
    return bit_line[index - 1] + share * (bit_line[index] - bit_line[index - 1])


def butterfly(folder, first, second, q, qb):
    one = read(folder / first, [q, qb])
    two = read(folder / second, [q, qb])
    return snm((one[q], one[qb]), (two[q], two[qb]))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        read_margin = butterfly(folder, "snm_q.dat", "snm_qb.dat", "v(q)", "v(qb)")
        hold_margin = butterfly(folder, "hold_q.dat", "hold_qb.dat", "v(hold_q)", "v(hold_qb)")
        sweep = read(folder / "write_trip.dat", ["v(write_bl)", "v(write_q)", "v(write_qb)"])
        trip = write_trip(sweep["v(write_bl)"], sweep["v(write_q)"], sweep["v(write_qb)"])
    except WaveformError as error:
        print(f"error: {error}")
        return 1
    print(f"snm_mv = {read_margin * 1e3:.2f}")
    print(f"hold_mv = {hold_margin * 1e3:.2f}")
    if trip is None:
        low = sweep["v(write_bl)"][-1]
        print(f"snm: the write cell did not flip with the bit line down to {low * 1e3:.0f} mV, so write_trip_mv is left out")
    else:
        print(f"write_trip_mv = {trip * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
