"""Standby figures of the macro: settled rails and cells lost in standby."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, read  # noqa: E402

# the rails' drift is read over the last microsecond of the run
DRIFT_FROM = 1e-6


def rails(data):
    """(lowest VSSA, highest VSSA, largest VSSA drift, VDDP, VDDP drift), in volts, at the run's end."""
    time = data["time"]
    columns = sorted(name for name in data if name.endswith(".vssa"))
    if not columns:
        raise WaveformError("no column's VSSA is in the waveform")
    if time[-1] <= DRIFT_FROM:
        raise WaveformError(f"the run ends at {time[-1]:.3e} s, before the drift window")
    ends = [data[name][-1] for name in columns]
    drifts = [abs(data[name][-1] - np.interp(DRIFT_FROM, time, data[name])) for name in columns]
    vddp = data["xmacro.vddp"]
    return min(ends), max(ends), max(drifts), vddp[-1], vddp[-1] - np.interp(DRIFT_FROM, time, vddp)


def flipped(data):
    """Cells whose saved high node has fallen below half the supply by the run's end."""
    nodes = [name for name in data if ".xcell" in name]
    if not nodes:
        raise WaveformError("no storage node is in the waveform")
    half = data["vdd"][-1] / 2
    return sum(int(data[name][-1] < half) for name in nodes), len(nodes)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = read(folder / "leakage.dat", ["time", "vdd", "xmacro.vddp"])
        low, high, drift, vddp, vddp_drift = rails(data)
        lost, cells = flipped(data)
    except WaveformError as error:
        print(f"error: {error}")
        return 1
    print(f"leakage: {cells} storage nodes and the rails read")
    figures = {
        "vssa_min_mv": low * 1e3,
        "vssa_max_mv": high * 1e3,
        "vssa_drift_mv": drift * 1e3,
        "vddp_mv": vddp * 1e3,
        "vddp_drift_mv": vddp_drift * 1e3,
        "flipped_cells": lost,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
