"""Datasheet plots"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
from waveform import WaveformError, crossings, read  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan)\s*$")
RUN = re.compile(r"^(?P<corner>[a-z_]+)_vdd_(?P<vdd>[0-9.]+)$")
COLORS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:purple", "fs": "tab:orange"}

# 800 px wide at this resolution
DPI = 100


def figures(folder):
    """Figures printed by one run, from the deck's log and its post script's log.

    The runs' logs are read rather than spec/values.csv, which holds one figure a row and corner
    and so has no curve against supply.
    """
    values = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


def runs(output, bench):
    """{(corner, vdd): figures} for every run of one bench in a signoff output folder."""
    found = {}
    for folder in sorted((output / "spec" / bench).glob("*_vdd_*")):
        match = RUN.match(folder.name)
        if match:
            found[(match["corner"], float(match["vdd"]))] = figures(folder)
    return found


def supply_curves(axis, table, name):
    """One line a corner of figure name against supply."""
    if not any(name in values for values in table.values()):
        raise WaveformError(f"no run in the folder prints {name}")
    for corner in COLORS:
        points = sorted((vdd, values[name]) for (run_corner, vdd), values in table.items() if run_corner == corner and name in values)
        if points:
            supply, value = zip(*points)
            axis.plot(supply, value, "o-", color=COLORS[corner], label=corner)
    axis.set_xlabel("VDD (V)")
    axis.grid(alpha=0.3)


def plot_write(output, run, target):
    """Assisted and unassisted write of one write-bench run against time."""
    # find the two operations by their wordline pulses
    data = read(output / "spec" / "write" / run / "write.dat", ["time", "supply", "wl", "q", "qb", "bl", "blb", "bit_en"])
    time = data["time"]
    supply = float(np.median(data["supply"]))
    rises = crossings(time, data["wl"], supply / 2, True)
    if len(rises) < 2:
        raise WaveformError(f"{run}: the write bench holds {len(rises)} wordline pulses, not 2")

    # draw each operation from just before its wordline rises
    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.4), sharey=True)
    for axis, start, title in zip(axes, rises[:2], ("assist on", "assist off")):
        inside = (time > start - 0.3e-9) & (time < start + 2.0e-9)
        moment = (time[inside] - start) * 1e9
        axis.plot(moment, data["wl"][inside], color="0.5", label="WL15")
        axis.plot(moment, data["bit_en"][inside], color="tab:orange", label="BIT_EN")
        axis.plot(moment, data["bl"][inside], color="tab:blue", label="BL")
        axis.plot(moment, data["blb"][inside], color="tab:blue", linestyle="--", label="BLB")
        axis.plot(moment, data["q"][inside], color="tab:red", label="Q")
        axis.plot(moment, data["qb"][inside], color="tab:red", linestyle="--", label="QB")
        axis.axhline(0.0, color="black", linewidth=0.5)
        axis.set_title(title, fontsize=10)
        axis.set_xlabel("time from wordline rise (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[1].legend(fontsize=7, loc="center right")
    figure.suptitle(f"far cell written to 0 and back to 1, {run.replace('_vdd_', ' ')} V", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def plot_undershoot(output, target):
    """Far bit-line undershoot against supply at each corner, with the limits of the specification."""
    table = runs(output, "write")
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    supply_curves(axis, table, "undershoot_mv")
    for limit in (-80, -300):
        axis.axhline(limit, color="black", linestyle=":", linewidth=1)
    axis.set_ylabel("undershoot (mV)")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def plot_timing(output, target):
    """Write time and read access against supply at each corner."""
    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.4))
    supply_curves(axes[0], runs(output, "write"), "write_time_ns")
    supply_curves(axes[1], runs(output, "read"), "access_ns")
    axes[0].set_ylabel("write time (ns)")
    axes[1].set_ylabel("read access (ns)")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path, help="signoff output folder, as given to --out")
    parser.add_argument("--run", default="tt_vdd_1.0", help="write-bench run for the waveform plot")
    parser.add_argument("--into", type=Path, default=Path(__file__).resolve().parent, help="folder for the PNGs")
    parser.add_argument("--only", choices=["write", "undershoot", "timing"], action="append", help="plots to make (default: all)")
    arguments = parser.parse_args()

    plots = {
        "write": (lambda target: plot_write(arguments.output, arguments.run, target), "write_waveform.png"),
        "undershoot": (lambda target: plot_undershoot(arguments.output, target), "undershoot_supply.png"),
        "timing": (lambda target: plot_timing(arguments.output, target), "timing_supply.png"),
    }
    # make each plot in turn
    for name in arguments.only or plots:
        make, file_name = plots[name]
        target = arguments.into / file_name
        print(f"plots: {name} from {arguments.output} into {target}")
        try:
            make(target)
        except (WaveformError, OSError) as error:
            print(f"plots: error: {error}")
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
