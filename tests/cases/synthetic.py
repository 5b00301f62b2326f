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


# write bench: three operations of 4.8 ns, wordline far end at 50 % at these times; the far cell is
# written to 0 and to 1 with the assist, then to 0 without it
WORDLINE = (1.0e-9, 5.8e-9, 10.6e-9)
WRITE_TIMES = (0.9e-9, 0.7e-9, 1.1e-9)
BIT_EN_DELAY = 0.8e-9
RELEASE_GAPS = (30e-12, 30e-12)
UNDERSHOOTS = (-0.150, -0.170)
DIPS = (0.030, 0.050)
SUPPLY = 1.0
# PRE_N falls this long after the wordline's rise, and VDDP sags at the boost edge and again in precharge
PRECHARGE = 2.3e-9
DROOP = 0.025
RESET_DROOP = 0.060


def write_case(path, dips=DIPS, undershoots=UNDERSHOOTS, write_times=WRITE_TIMES, gaps=RELEASE_GAPS, flip_second=False,
               stalls=(), pulses=3, neighbours=(True, True), droops=(DROOP,), supply=SUPPLY):
    """A write bench waveform: assisted writes of 0 and 1, then an unassisted write of 0.

    stalls lists the operations whose far-cell write never crosses. neighbours says, for each
    neighbour cell of the word, whether the first write flips it (False leaves it at 0 throughout),
    or else gives the one operation that leaves it as it was. droops are VDDP sags, one every
    100 ps from the boost edge on."""
    time = np.arange(0.0, WORDLINE[pulses - 1] + 3.6e-9, 5e-12)
    starts = WORDLINE[:pulses]
    wl, pre_n, pg = (np.zeros_like(time) for _ in range(3))
    bit_en = np.full_like(time, supply)
    for number, start in enumerate(starts):
        wl += ramp(time, start, 50e-12, 0, supply) - ramp(time, start + 1.6e-9, 50e-12, 0, supply)
        pre_n += ramp(time, start - 0.9e-9, 50e-12, 0, supply) - ramp(time, start + PRECHARGE, 50e-12, 0, supply)
        pg += ramp(time, start - 0.7e-9, 50e-12, 0, supply)
        if number < 2:
            edge = start + BIT_EN_DELAY
            bit_en += ramp(time, start + 2.5e-9, 50e-12, 0, supply) - ramp(time, edge, 40e-12, 0, supply)
            pg -= ramp(time, edge - gaps[number], 40e-12, 0, supply)
        else:
            pg -= ramp(time, start + 1.6e-9, 50e-12, 0, supply)

    # storage nodes: 1 -> 0 -> 1 -> 0
    q = np.full_like(time, supply)
    for number, (start, delay) in enumerate(zip(starts, write_times)):
        if number in stalls:
            continue
        target = (0.0, supply, 0.0)[number]
        q = np.where(time >= start + delay - 100e-12, ramp(time, start + delay, 200e-12, q[np.searchsorted(time, start)], target), q)
    qb = supply - q

    # the written line of each operation falls and returns in precharge, boosted below ground in the assisted ones
    bl, blb = np.full_like(time, supply), np.full_like(time, supply)
    for number, start in enumerate(starts):
        low = -ramp(time, start + 0.1e-9, 100e-12, 0, supply) + ramp(time, start + 2.4e-9, 100e-12, 0, supply)
        if number < 2:
            edge = start + BIT_EN_DELAY
            low += ramp(time, edge, 40e-12, 0, undershoots[number]) - ramp(time, edge + 300e-12, 400e-12, 0, undershoots[number])
        if number == 1:
            blb += low
        else:
            bl += low

    # periphery supply: sags inside the first wordline window, and a deeper one in precharge that is not counted
    vddp = np.full_like(time, supply)
    first_edge = WORDLINE[0] + BIT_EN_DELAY
    for number, sag in enumerate(droops):
        middle = first_edge + number * 100e-12
        vddp -= ramp(time, middle, 20e-12, 0, sag) - ramp(time, middle + 40e-12, 20e-12, 0, sag)
    reset = WORDLINE[0] + PRECHARGE + 0.1e-9
    vddp -= ramp(time, reset, 20e-12, 0, RESET_DROOP) - ramp(time, reset + 40e-12, 20e-12, 0, RESET_DROOP)

    columns = {"time": time, "supply": np.full_like(time, supply), "vddp": vddp, "pre_n": pre_n, "wl": wl, "q": q, "qb": qb,
               "bl": bl, "blb": blb, "bit_en": bit_en, "pg": pg}
    # the written cell under its own name too, as the deck saves every cell of the column
    columns["xcol.xcell15_q"], columns["xcol.xcell15_qb"] = q, qb
    for row, dip in enumerate(dips):
        sag = ramp(time, first_edge, 40e-12, 0, dip) - ramp(time, first_edge + 500e-12, 200e-12, 0, dip)
        cell_q = supply - sag
        if flip_second and row == 1:
            cell_q = supply - ramp(time, first_edge, 40e-12, 0, supply)
        columns[f"xcol.xcell{row}_q"], columns[f"xcol.xcell{row}_qb"] = cell_q, supply - cell_q

    # the rest of the word, written to the opposite data in each operation
    for number, flips in enumerate(neighbours, 1):
        cell_q = np.zeros_like(time)
        for operation, start in enumerate(starts):
            if operation == 0 and flips is False:
                break
            if flips is not True and operation == flips:
                continue
            target = (supply, 0.0, supply)[operation]
            cell_q = np.where(time >= start, ramp(time, start + 0.1e-9, 100e-12, cell_q[np.searchsorted(time, start)], target), cell_q)
        columns[f"xn{number}.q"], columns[f"xn{number}.qb"] = cell_q, supply - cell_q
    return write_wrdata(path, columns)


def butterfly_case(first_path, second_path, trip_q=0.4, trip_qb=0.5, steps=601):
    """Two steep inverter curves; the smaller lobe is min(trip_q, 1 - trip_qb, 1 - trip_q, trip_qb) on a side."""
    forced = np.linspace(0.0, SUPPLY, steps)

    def inverter(x, trip):
        return SUPPLY - ramp(x, trip, 1e-3, 0, SUPPLY)

    write_wrdata(first_path, {"v(q)": forced, "v(qb)": inverter(forced, trip_q)})
    write_wrdata(second_path, {"v(q)": inverter(forced, trip_qb), "v(qb)": forced})


# energy bench: rows 5 and 10 written with 0xAAAA and 0x5555, from the checkerboard's opposite words
ENERGY_WORDS = {5: 0xAAAA, 10: 0x5555}
ENERGIES = {"write_energy_pj": 2.3070816, "write_energy_noassist_pj": 1.24554, "assist_energy_pj": 1.0615416}


def energy_case(folder, unwritten=(), supply=1.2):
    """cells.dat and energies.dat of an energy run; unwritten lists (row, column) cells that keep their old bit."""
    time = np.arange(0.0, 12.8e-9, 20e-12)
    columns = {"time": time, "vdd#branch": np.full_like(time, -1e-4)}
    for row, word in ENERGY_WORDS.items():
        start = 4e-9 if row == 5 else 8.8e-9
        for column in range(16):
            new = supply * (word >> column & 1)
            old = supply - new
            target = old if (row, column) in unwritten else new
            columns[f"xmacro.xcol{column}.xcell{row}_q"] = ramp(time, start + 0.3e-9, 100e-12, old, target)
    write_wrdata(folder / "cells.dat", columns)
    write_wrdata(folder / "energies.dat", {"time": time[:3], "supply": np.full(3, supply),
                                           **{name: np.full(3, value) for name, value in ENERGIES.items()}})
    return folder
