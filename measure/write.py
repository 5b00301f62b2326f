"""Write figures of the column: undershoot, write time, release timing and disturb."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, crossings, first_crossing, read, window  # noqa: E402

# operations of the write bench, in order: the far cell written to 0 with the assist, then back to 1 without it
ASSISTED, UNASSISTED = 0, 1

# the supply droop is taken from this long before the wordline's 50 % point, to catch its rise
DROOP_LEAD = 0.3e-9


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


def cells(data, prefix):
    """Cells whose q and qb are both in the waveform under names that start with prefix."""
    return sorted({name[:-1] for name in data if name.startswith(prefix) and name.endswith("q") and name[:-1] + "qb" in data})


def unwritten(data, start, stop, supply):
    """Neighbour cells of the word that do not flip between start and stop."""
    first, last = _index(data, start), _index(data, stop) - 1
    failed = 0
    for cell in cells(data, "n"):
        difference = data[cell + "q"] - data[cell + "qb"]
        if abs(difference[first]) < supply / 2:
            raise WaveformError(f"neighbour cell {cell} holds no state when the word is written")
        failed += np.sign(difference[last]) == np.sign(difference[first])
    return int(failed)


def disturb(data, supply):
    """(largest dip of an unselected cell's high node, number of unselected cells that flipped)."""
    unselected = cells(data, "u")
    if not unselected:
        raise WaveformError("no unselected cell is in the waveform")
    dips, flips = [], 0
    for cell in unselected:
        q, qb = data[cell + "q"], data[cell + "qb"]
        high = q if q[0] > qb[0] else qb
        if abs(q[0] - qb[0]) < supply / 2:
            raise WaveformError(f"unselected cell {cell} holds no state at the start")
        dips.append(high[0] - high.min())
        flips += (q[-1] > qb[-1]) != (q[0] > qb[0])
    return max(dips), flips


def measure(data, boost_ff=None):
    """Figures of one write bench run; boost_ff is one boost capacitor, which turns the coupling into C_BL."""
    time, supply = data["time"], float(np.median(data["supply"]))
    half = supply / 2
    rises = crossings(time, data["wl"], half, True)
    if len(rises) < 2:
        raise WaveformError(f"the write bench needs two wordline pulses, and the waveform holds {len(rises)}")
    bounds = rises[:2] + [time[-1]]
    start, stop = bounds[ASSISTED], bounds[ASSISTED + 1]
    figures = {}

    wordline, assisted = write_time(data, start, stop, half)
    _, unassisted = write_time(data, bounds[UNASSISTED], bounds[UNASSISTED + 1], half)
    figures["write_time_ns"] = assisted * 1e9 if assisted is not None else float("nan")
    figures["write_time_noassist_ns"] = unassisted * 1e9 if unassisted is not None else float("nan")
    figures["write_fail"] = int(assisted is None) + unwritten(data, start, stop, supply)

    inside = window(time, start, stop)
    low = np.minimum(data["bl"], data["blb"])
    figures["undershoot_mv"] = low[inside].min() * 1e3

    delay, lead, gap, level = release(data, wordline, stop, supply)
    figures |= {"bit_en_delay_ns": delay * 1e9, "release_lead_ps": lead * 1e12, "release_gap_ps": gap * 1e12, "bl_at_release_mv": level * 1e3}
    edge_start, _, edge_end = boost_edge(data, wordline, stop, supply)
    figures["bit_en_fall_ps"] = (edge_end - edge_start) * 1e12
    margin, closed = closing(data, wordline, stop, supply)
    figures["edge_margin_ns"], figures["wl_close_ns"] = margin * 1e9, closed * 1e9
    figures["vddp_droop_mv"] = droop(data, wordline, stop, supply) * 1e3
    if assisted is not None:
        ratio = coupling(data, wordline, stop, supply)
        figures["ratio"] = ratio
        if boost_ff is not None:
            figures["c_bl_ff"] = boost_ff * (1 - ratio) / ratio

    dip, flips = disturb(data, supply)
    figures["dip_mv"], figures["flips"] = dip * 1e3, flips

    top = np.maximum(np.maximum(data["bl"], data["blb"]), data["supply"])
    figures["stress_v"] = float((top - np.minimum(low, 0.0)).max())
    return figures


def _index(data, moment):
    return int(np.searchsorted(data["time"], moment))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = read(folder / "write.dat", ["time", "supply", "vddp", "pre_n", "wl", "q", "qb", "bl", "blb", "bit_en", "pg"])
        boost = read(folder / "boost_cap.dat", ["c_boost_ff"], points=1)["c_boost_ff"]
        figures = measure(data, float(boost[0]))
    except WaveformError as error:
        print(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
