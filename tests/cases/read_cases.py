"""Synthetic read-bench waveforms with known answers"""

import numpy as np

from synthetic import ramp, write_wrdata

# read bench: WLEN of four 4.8 ns operations (read, write 1, read, write 0), wordline far end at 50 % 50 ps later
WLEN = (2.0e-9, 6.8e-9, 11.6e-9, 16.4e-9)
WORDLINE_DELAY = 50e-12
READS = (0, 2)
EDGE = 40e-12


def pulse(time, rise, fall, level):
    return ramp(time, rise, EDGE, 0, level) - ramp(time, fall, EDGE, 0, level)


def read_case(path, supply=1.0, accesses=(1.9e-9, 2.1e-9), splits=(0.15, 0.30), wrong_split=None,
              q_glitch=None, q_flip=None, stuck_read=None, fall_back=None, operations=4):
    """A read bench waveform. The far cell holds 0, is written to 1, then to 0.

    q_glitch = (start, width) pulls Q to the wrong side for a while, q_flip = time flips it for good,
    stuck_read = read index whose Q never moves, wrong_split = read index whose low bit line is the wrong one,
    fall_back = (read index, delay, width) returns Q to its old level that long after it crossed half supply,
    for width seconds or, with None, until the next read moves it.
    """
    time = np.arange(0.0, WLEN[operations - 1] + 4.5e-9, 5e-12)
    wordline = sum(pulse(time, start + WORDLINE_DELAY, start + 1.6e-9 + WORDLINE_DELAY, supply) for start in WLEN[:operations])
    sense = sum(pulse(time, WLEN[number] + 1.65e-9, WLEN[number] + 2.45e-9, supply) for number in READS if number < operations)
    precharge_n = ramp(time, WLEN[0] - 0.8e-9, EDGE, 0, supply)
    for start in WLEN[:operations]:
        precharge_n -= pulse(time, start + 2.4e-9, start + 4.0e-9, supply)
    select = sum(pulse(time, WLEN[number] - 0.8e-9, WLEN[number] + 1.6e-9, supply) for number in (1, 3) if number < operations)

    # far cell: 0, written to 1 in the second operation and to 0 in the fourth
    cell = ramp(time, WLEN[1] + 0.5e-9, EDGE, 0, supply)
    if operations > 3:
        cell -= ramp(time, WLEN[3] + 0.5e-9, EDGE, 0, supply)

    # bit lines: the side of the stored 0 falls by the split until SAE, then precharge restores it
    bl, blb = np.full_like(time, supply), np.full_like(time, supply)
    for index, number in enumerate(READS):
        if number >= operations:
            continue
        start, sense_time = WLEN[number] + WORDLINE_DELAY, WLEN[number] + 1.65e-9
        share = np.clip((time - start) / (sense_time - start), 0.0, 1.0) * (time < WLEN[number] + 2.45e-9)
        low_is_bl = (number == 0) != (wrong_split == index)
        (bl if low_is_bl else blb)[:] -= splits[index] * share
    for number, data in ((1, 1), (3, 0)):
        if number < operations:
            (blb if data else bl)[:] -= pulse(time, WLEN[number] - 0.8e-9, WLEN[number] + 2.4e-9, supply)

    # sense-amplifier output: 1 before the first read, 0 after it, 1 after the second
    q = np.full_like(time, supply)
    for index, number in enumerate(READS):
        if number < operations and stuck_read != index:
            target = supply if index == 1 else 0.0
            q = np.where(time >= WLEN[number] + WORDLINE_DELAY + accesses[index] - EDGE,
                         ramp(time, WLEN[number] + WORDLINE_DELAY + accesses[index], EDGE, supply - target, target), q)
    if fall_back is not None:
        index, delay, width = fall_back
        crossed = WLEN[READS[index]] + WORDLINE_DELAY + accesses[index]
        if width is not None:
            end = crossed + delay + width
        elif index + 1 < len(READS):
            end = WLEN[READS[index + 1]] + WORDLINE_DELAY + accesses[index + 1] - EDGE
        else:
            end = np.inf
        q = np.where((time > crossed + delay) & (time < end), supply - q, q)
    if q_glitch is not None:
        start, width = q_glitch
        q = np.where((time > start) & (time < start + width), supply - q, q)
    if q_flip is not None:
        q = np.where(time > q_flip, supply - q, q)

    columns = {"time": time, "supply": np.full_like(time, supply), "wl": wordline, "sae": sense, "pre_n": precharge_n,
               "nsel": select, "q": q, "cell": cell, "bl": bl, "blb": blb}
    return write_wrdata(path, columns)
