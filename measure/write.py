"""Write figures of the column"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, crossings, first_crossing, read, window  # noqa: E402

# operations of the write bench, in order: the far cell written to 0 and back to 1 with the assist,
# then to 0 without it
ASSISTED, UNASSISTED = (0, 1), 2

# the bench runs the unassisted write only below this supply
FULL_RUN_BELOW = 1.1

# the supply droop is taken from this long before the wordline's 50 % point, to catch its rise
DROOP_LEAD = 0.3e-9

# saved storage nodes: the written column's cells, of which row 15 is the one written, and the
# neighbours' cells of the word
COLUMN_CELL = re.compile(r"^xcol\.xcell(\d+)_q$")
NEIGHBOUR_CELL = re.compile(r"^xn(\d+)\.q$")
WRITTEN_ROW = 15


def write_time(data, start, stop, half):
    """Wordline rise to the storage-node crossing, or None when the cell does not flip and stay flipped in [start, stop)."""
    difference = data["q"] - data["qb"]
    wordline = first_crossing(data["time"], data["wl"], half, True, start, stop)
    if wordline is None:
        raise WaveformError(f"the wordline does not rise between {start:.3e} and {stop:.3e} s")
    before = np.sign(difference[_index(data, wordline)])
    moment = first_crossing(data["time"], difference * before, 0.0, False, wordline, stop)
    held = np.sign(difference[_index(data, stop) - 1]) != before
    return wordline, None if moment is None or not held else moment - wordline


def boost_edge(data, wordline, stop, supply):
    """BIT_EN's fall after the wordline: (90 %, 50 %, 10 %) crossing times."""
    levels = [first_crossing(data["time"], data["bit_en"], share * supply, False, wordline, stop) for share in (0.9, 0.5, 0.1)]
    if None in levels:
        raise WaveformError("the boost edge does not cross 90 %, 50 % and 10 % in the assisted write")
    return levels


def release(data, wordline, stop, supply):
    """Assist timing against the boost edge: (BIT_EN delay, release lead, release gap, low bit line at release)."""
    time = data["time"]
    edge_start, edge, _ = boost_edge(data, wordline, stop, supply)
    gate_half = first_crossing(time, data["pg"], supply / 2, False, wordline, stop)
    gate_off = first_crossing(time, data["pg"], 0.3, False, wordline, stop)
    if None in (gate_half, gate_off):
        raise WaveformError("the write driver's release is missing from the assisted write")
    low = np.minimum(data["bl"], data["blb"])
    return edge - wordline, edge_start - gate_off, edge - gate_half, float(np.interp(gate_half, time, low))


def coupling(data, wordline, stop, supply):
    """Share of the BIT_EN swing that reaches the low bit line, over the edge from 90 % to 10 %."""
    start, _, end = boost_edge(data, wordline, stop, supply)
    time = data["time"]
    low = np.minimum(data["bl"], data["blb"])
    return float(np.interp(start, time, low) - np.interp(end, time, low)) / (0.8 * supply)


def closing(data, wordline, stop, supply):
    """(boost edge's end to the wordline's fall at 90 %, wordline under 10 % to PRE_N's fall), both in seconds."""
    time = data["time"]
    _, _, edge_end = boost_edge(data, wordline, stop, supply)
    falling = first_crossing(time, data["wl"], 0.9 * supply, False, wordline, stop)
    closed = first_crossing(time, data["wl"], 0.1 * supply, False, wordline, stop)
    precharge = first_crossing(time, data["pre_n"], supply / 2, False, wordline, stop)
    if None in (falling, closed, precharge):
        raise WaveformError("the wordline does not close, or PRE_N does not fall, in the assisted write")
    return falling - edge_end, precharge - closed


def droop(data, wordline, stop, supply):
    """Largest fall of VDDP below the supply from the wordline's rise to PRE_N's fall."""
    precharge = first_crossing(data["time"], data["pre_n"], supply / 2, False, wordline, stop)
    if precharge is None:
        raise WaveformError("PRE_N does not fall in the assisted write")
    inside = window(data["time"], wordline - DROOP_LEAD, precharge)
    return float((data["supply"][inside] - data["vddp"][inside]).max())


def cells(data, pattern, skip=()):
    """Cells whose q matches pattern and whose qb is saved beside it, as (number, q, qb), skipping the numbers in skip."""
    found = []
    for name in data:
        match = pattern.match(name)
        if match and int(match[1]) not in skip and name + "b" in data:
            found.append((int(match[1]), data[name], data[name + "b"]))
    return sorted(found, key=lambda cell: cell[0])


def unwritten(data, start, stop, supply):
    """Neighbour cells of the word that do not flip between start and stop."""
    neighbours = cells(data, NEIGHBOUR_CELL)
    if not neighbours:
        raise WaveformError("no neighbour cell of the word is in the waveform")
    first, last = _index(data, start), _index(data, stop) - 1
    failed = 0
    for number, q, qb in neighbours:
        difference = q - qb
        if abs(difference[first]) < supply / 2:
            raise WaveformError(f"neighbour cell {number} holds no state when the word is written")
        failed += np.sign(difference[last]) == np.sign(difference[first])
    return int(failed)


def disturb(data, supply):
    """(largest dip of an unselected cell's high node, number of unselected cells that flipped)."""
    unselected = cells(data, COLUMN_CELL, skip=(WRITTEN_ROW,))
    if not unselected:
        raise WaveformError("no unselected cell is in the waveform")
    dips, flips = [], 0
    for number, q, qb in unselected:
        high = q if q[0] > qb[0] else qb
        if abs(q[0] - qb[0]) < supply / 2:
            raise WaveformError(f"unselected cell {number} holds no state at the start")
        dips.append(high[0] - high.min())
        flips += (q[-1] > qb[-1]) != (q[0] > qb[0])
    return max(dips), flips


def operations(data, supply):
    """(start, stop) of each operation, from one wordline rise to the next or to the end of the run."""
    time = data["time"]
    expected = len(ASSISTED) + (supply < FULL_RUN_BELOW)
    rises = crossings(time, data["wl"], supply / 2, True)
    if len(rises) < expected:
        raise WaveformError(f"the write bench at {supply:.2f} V needs {expected} wordline pulses, and the waveform holds {len(rises)}")
    bounds = rises[:expected] + [time[-1]]
    return list(zip(bounds[:-1], bounds[1:]))


def assisted(data, start, stop, supply, boost_ff):
    """Figures of one assisted write: its write time (None if it stalls), failures and boost timing."""
    time = data["time"]
    wordline, taken = write_time(data, start, stop, supply / 2)
    delay, lead, gap, level = release(data, wordline, stop, supply)
    edge_start, _, edge_end = boost_edge(data, wordline, stop, supply)
    inside = window(time, start, stop)
    found = {"taken": taken, "fail": int(taken is None) + unwritten(data, start, stop, supply),
             "undershoot": float(np.minimum(data["bl"], data["blb"])[inside].min()),
             "delay": delay, "lead": lead, "gap": gap, "level": level, "fall": edge_end - edge_start,
             "ratio": None, "c_bl": None}
    if taken is not None:
        found["ratio"] = coupling(data, wordline, stop, supply)
        if boost_ff is not None:
            found["c_bl"] = boost_ff * (1 - found["ratio"]) / found["ratio"]
    return wordline, found


def measure(data, boost_ff=None):
    """Figures of one write bench run; boost_ff is one boost capacitor, which turns the coupling into C_BL.

    A write that stalls leaves its write time out and counts in write_fail."""
    time, supply = data["time"], float(np.median(data["supply"]))
    spans = operations(data, supply)
    figures = {}

    # assisted writes of 0 (BL boosted) and of 1 (BLB boosted)
    writes = []
    for number in ASSISTED:
        wordline, found = assisted(data, *spans[number], supply, boost_ff)
        writes.append(found)
        if number == ASSISTED[0]:
            first_wordline = wordline
    figures["write_fail"] = sum(found["fail"] for found in writes)
    if all(found["taken"] is not None for found in writes):
        figures["write_time_ns"] = max(found["taken"] for found in writes) * 1e9
    figures["undershoot_mv"] = writes[0]["undershoot"] * 1e3
    figures["undershoot_blb_mv"] = writes[1]["undershoot"] * 1e3

    # unassisted write, run below FULL_RUN_BELOW only
    if len(spans) > len(ASSISTED):
        _, taken = write_time(data, *spans[UNASSISTED], supply / 2)
        figures["write_fail_noassist"] = int(taken is None)
        inside = window(data["time"], *spans[UNASSISTED])
        figures["undershoot_noassist_mv"] = float(np.minimum(data["bl"], data["blb"])[inside].min()) * 1e3
        if taken is not None:
            figures["write_time_noassist_ns"] = taken * 1e9

    # boost timing, worst of the two assisted writes
    latest = min(writes, key=lambda found: found["lead"])
    figures["bit_en_delay_ns"] = max(found["delay"] for found in writes) * 1e9
    figures["release_lead_ps"] = latest["lead"] * 1e12
    figures["release_gap_ps"] = min(found["gap"] for found in writes) * 1e12
    figures["bl_at_release_mv"] = latest["level"] * 1e3
    figures["bit_en_fall_ps"] = max(found["fall"] for found in writes) * 1e12

    # wordline closing and VDDP droop in the first operation, the only one that always sees PRE_N fall
    stop = spans[ASSISTED[0]][1]
    margin, closed = closing(data, first_wordline, stop, supply)
    figures["edge_margin_ns"], figures["wl_close_ns"] = margin * 1e9, closed * 1e9
    figures["vddp_droop_mv"] = droop(data, first_wordline, stop, supply) * 1e3

    # coupling of each boost capacitor, from a write that completed
    for found, suffix in zip(writes, ("", "_blb")):
        if found["ratio"] is not None:
            figures["ratio" + suffix] = found["ratio"]
        if found["c_bl"] is not None:
            figures[("c_bl" if not suffix else "c_blb") + "_ff"] = found["c_bl"]

    dip, flips = disturb(data, supply)
    figures["dip_mv"], figures["flips"] = dip * 1e3, flips

    low = np.minimum(data["bl"], data["blb"])
    top = np.maximum(np.maximum(data["bl"], data["blb"]), data["supply"])
    figures["stress_v"] = float((top - np.minimum(low, 0.0)).max())
    return figures


def _index(data, moment):
    return int(np.searchsorted(data["time"], moment))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = read(folder / "write.dat", ["time", "supply", "vddp", "pre_n", "wl", "q", "qb", "bl", "blb", "bit_en", "pg"])
        probes = read(folder / "probes.dat", ["c_boost_ff", "write_path_ohm"], points=1)
        boost = float(probes["c_boost_ff"][0])
        if not boost > 0:
            raise WaveformError(f"the boost capacitor probe reads {boost} fF, so its ramp ended before the run")
        figures = measure(data, boost)
        figures["write_path_ohm"] = float(probes["write_path_ohm"][0])
    except WaveformError as error:
        print(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
