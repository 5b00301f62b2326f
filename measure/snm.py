"""Read static noise margin from the two halves of a butterfly."""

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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        first = read(folder / "snm_q.dat", ["v(q)", "v(qb)"])
        second = read(folder / "snm_qb.dat", ["v(q)", "v(qb)"])
        value = snm((first["v(q)"], first["v(qb)"]), (second["v(q)"], second["v(qb)"]))
    except WaveformError as error:
        print(f"error: {error}")
        return 1
    print(f"snm_mv = {value * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
