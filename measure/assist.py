"""The assist's worth: write Vmin with and without it, and the write margin at 1.0 V."""

import re
import sys
from collections import defaultdict
from pathlib import Path

RUN = re.compile(r"^(?P<corner>[a-z]+)_vdd_(?P<vdd>[0-9.]+)(?:_window_[0-9.]+n)?_sample_(?P<sample>\d+)$")
MODES = {"assist": "write_fail", "no assist": "write_fail_noassist"}


def figures(path):
    """name -> value from a post.log, or an empty dict when the run left none."""
    found = {}
    if path.is_file():
        for line in path.read_text().splitlines():
            words = line.split(" = ")
            if len(words) == 2:
                try:
                    found[words[0].strip()] = float(words[1])
                except ValueError:
                    pass
    return found


def runs(top, bench):
    """(corner, vdd) -> list of figure dicts, one a sample, from every run folder of bench under top."""
    table = defaultdict(list)
    for folder in sorted(Path(top).glob(f"*/spec/{bench}/*")):
        match = RUN.match(folder.name)
        if match:
            table[match["corner"], float(match["vdd"])].append(figures(folder / "post.log"))
    return table


def failures(samples, figure):
    """Samples that failed the write, counting a run that printed no count as failed."""
    return sum(1 for found in samples if found.get(figure, 1) > 0)


def vmin(table, corner, figure):
    """The lowest supply at which every sample writes, with every higher supply tried passing too."""
    passing = None
    for vdd in sorted((v for c, v in table if c == corner), reverse=True):
        if failures(table[corner, vdd], figure):
            break
        passing = vdd
    return passing


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: assist.py RUN_FOLDER")
    top = sys.argv[1]
    writes, cells = runs(top, "write"), runs(top, "snm")
    if not writes:
        raise SystemExit(f"{top}: no write runs")
    corners = sorted({corner for corner, _ in writes})

    print("Write failures of 40 samples, window stretched from 0.9 V down")
    print("| Corner | Supply (V) | Samples | Failed with the assist | Failed without |")
    print("|---|---|---|---|---|")
    for corner, vdd in sorted(writes, key=lambda key: (key[0], -key[1])):
        samples = writes[corner, vdd]
        print(f"| {corner} | {vdd:.2f} | {len(samples)} | {failures(samples, MODES['assist'])} | {failures(samples, MODES['no assist'])} |")

    print()
    for corner in corners:
        for mode, figure in MODES.items():
            found = vmin(writes, corner, figure)
            lowest = min(vdd for c, vdd in writes if c == corner)
            if found is None:
                text = "not reached at the supplies tried"
            elif found == lowest:
                text = f"{found:.2f} V or lower (the lowest supply tried)"
            else:
                text = f"{found:.2f} V"
            print(f"{corner}: write Vmin {mode}: {text}")

    for corner in corners:
        samples, trips = writes.get((corner, 1.0)), [found.get("write_trip_mv") for found in cells.get((corner, 1.0), [])]
        if not samples or not trips or None in trips:
            print(f"{corner}: write margin at 1.0 V not measured (write or snm runs missing)")
            continue
        trip = min(trips)
        assisted = max(found["undershoot_mv"] for found in samples)
        plain = max(found["undershoot_noassist_mv"] for found in samples)
        print(f"{corner}: write margin at 1.0 V, lowest write trip {trip:.1f} mV less the shallowest bit line: "
              f"{trip - assisted:.1f} mV with the assist ({assisted:.1f} mV), {trip - plain:.1f} mV without ({plain:.1f} mV)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
