"""Synthetic standby waveforms with known rails and lost cells"""

import numpy as np

from synthetic import write_wrdata

SUPPLY = 1.32
COLUMNS = 4
ROWS = 4


def standby_case(path, vssa=(0.33, 0.35, 0.31, 0.34), drift=0.002, vddp=0.020, lost=(), end=2e-6):
    """Rails that settle and then drift linearly by drift over the last microsecond; lost cells fall to 0."""
    time = np.linspace(0, end, 201)
    tail = np.clip((time - 1e-6) / 1e-6, 0.0, None)
    columns = {"time": time, "vdd": np.full_like(time, SUPPLY), "xmacro.vddp": vddp + 0.5 * drift * tail}
    for column, level in enumerate(vssa):
        columns[f"xmacro.xcol{column}.vssa"] = level + drift * tail * (column + 1) / len(vssa)
    for row in range(ROWS):
        for column in range(COLUMNS):
            side = "qb" if (row + column) % 2 == 0 else "q"
            node = np.full_like(time, SUPPLY)
            if (row, column) in lost:
                node = np.where(time > end / 2, 0.05, SUPPLY)
            columns[f"xmacro.xcol{column}.xcell{row}_{side}"] = node
    return write_wrdata(path, columns)
