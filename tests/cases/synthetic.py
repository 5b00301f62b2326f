"""Synthetic waveforms with known answers"""

import numpy as np


def ramp(time, start, width, low, high):
    """A straight edge from low to high that crosses the midpoint at start."""
    share = np.clip((time - start) / width + 0.5, 0.0, 1.0)
    return low + (high - low) * share


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as file:
        file.write(" ".join(names) + "\n")
        for row in rows:
            file.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


# write bench: two operations of 4.8 ns, wordline far end at 50 % at these times
WORDLINE = (1.0e-9, 5.8e-9)
WRITE_TIMES = (0.9e-9, 1.1e-9)
BIT_EN_DELAY = 0.8e-9
RELEASE_GAP = 30e-12
UNDERSHOOT = -0.150
DIPS = (0.030, 0.050)
SUPPLY = 1.0
# PRE_N falls this long after the wordline's rise, and VDDP sags at the boost edge and again in precharge
PRECHARGE = 2.3e-9
DROOP = 0.025
RESET_DROOP = 0.060


def write_case(path, dips=DIPS, undershoot_on="bl", flip_second=False, stall=False, pulses=2, neighbours=(True, True), droops=(DROOP,)):
    """A write bench waveform: assisted write of 0, then an unassisted write back to 1.

    neighbours says, for each neighbour cell of the word, whether the assisted write flips it;
    droops are VDDP sags, one every 100 ps from the boost edge on."""
    time = np.arange(0.0, 10.0e-9, 5e-12)
    wl = np.zeros_like(time)
    for start in WORDLINE[:pulses]:
        wl += ramp(time, start, 50e-12, 0, SUPPLY) - ramp(time, start + 1.6e-9, 50e-12, 0, SUPPLY)
    pre_n = np.zeros_like(time)
    for start in WORDLINE[:pulses]:
        pre_n += ramp(time, start - 0.9e-9, 50e-12, 0, SUPPLY) - ramp(time, start + PRECHARGE, 50e-12, 0, SUPPLY)

    # storage nodes: 1 -> 0, 0 -> 1
    q = np.full_like(time, SUPPLY)
    for number, (start, delay) in enumerate(zip(WORDLINE, WRITE_TIMES)):
        if stall and number == 0:
            continue
        target = (0.0, SUPPLY)[number]
        q = np.where(time >= start + delay - 100e-12, ramp(time, start + delay, 200e-12, q[np.searchsorted(time, start)], target), q)
    qb = SUPPLY - q

    # the low bit line of the assisted write, boosted below ground
    edge = WORDLINE[0] + BIT_EN_DELAY
    low = SUPPLY - ramp(time, WORDLINE[0] + 0.1e-9, 100e-12, 0, SUPPLY) + ramp(time, WORDLINE[0] + 2.4e-9, 100e-12, 0, SUPPLY)
    low += ramp(time, edge, 40e-12, 0, UNDERSHOOT) - ramp(time, edge + 300e-12, 400e-12, 0, UNDERSHOOT)
    high = np.full_like(time, SUPPLY)
    bit_en = SUPPLY - ramp(time, edge, 40e-12, 0, SUPPLY) + ramp(time, WORDLINE[0] + 2.5e-9, 50e-12, 0, SUPPLY)
    pg = ramp(time, WORDLINE[0] - 0.7e-9, 50e-12, 0, SUPPLY) - ramp(time, edge - RELEASE_GAP, 40e-12, 0, SUPPLY)
    for start in WORDLINE[1:]:
        pg += ramp(time, start - 0.7e-9, 50e-12, 0, SUPPLY) - ramp(time, start + 1.6e-9, 50e-12, 0, SUPPLY)

    # periphery supply: sags inside the wordline window, and a deeper one in precharge that is not counted
    vddp = np.full_like(time, SUPPLY)
    for number, sag in enumerate(droops):
        middle = edge + number * 100e-12
        vddp -= ramp(time, middle, 20e-12, 0, sag) - ramp(time, middle + 40e-12, 20e-12, 0, sag)
    reset = WORDLINE[0] + PRECHARGE + 0.1e-9
    vddp -= ramp(time, reset, 20e-12, 0, RESET_DROOP) - ramp(time, reset + 40e-12, 20e-12, 0, RESET_DROOP)

    columns = {"time": time, "supply": np.full_like(time, SUPPLY), "vddp": vddp, "pre_n": pre_n, "wl": wl, "q": q, "qb": qb,
               "bl": low if undershoot_on == "bl" else high, "blb": high if undershoot_on == "bl" else low, "bit_en": bit_en, "pg": pg}
    for number, dip in enumerate(dips, 1):
        sag = ramp(time, edge, 40e-12, 0, dip) - ramp(time, edge + 500e-12, 200e-12, 0, dip)
        cell_q = SUPPLY - sag
        if flip_second and number == 2:
            cell_q = SUPPLY - ramp(time, edge, 40e-12, 0, SUPPLY)
        columns[f"u{number}q"], columns[f"u{number}qb"] = cell_q, SUPPLY - cell_q

    # the rest of the word, written from 0 to 1 in the assisted write
    for number, flips in enumerate(neighbours, 1):
        cell_q = ramp(time, WORDLINE[0] + 0.1e-9, 100e-12, 0, SUPPLY) if flips else np.zeros_like(time)
        columns[f"n{number}q"], columns[f"n{number}qb"] = cell_q, SUPPLY - cell_q
    keep = time < (WORDLINE[pulses - 1] + 4.4e-9 if pulses < 2 else 1)
    return write_wrdata(path, {name: values[keep] for name, values in columns.items()})


def butterfly_case(first_path, second_path, trip_q=0.4, trip_qb=0.5, steps=601):
    """Two steep inverter curves; the smaller lobe is min(trip_q, 1 - trip_qb, 1 - trip_q, trip_qb) on a side."""
    forced = np.linspace(0.0, SUPPLY, steps)

    def inverter(x, trip):
        return SUPPLY - ramp(x, trip, 1e-3, 0, SUPPLY)

    write_wrdata(first_path, {"v(q)": forced, "v(qb)": inverter(forced, trip_q)})
    write_wrdata(second_path, {"v(q)": inverter(forced, trip_qb), "v(qb)": forced})
