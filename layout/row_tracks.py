"""Row-wire tracks of one drawn column, from its Magic extraction."""

import sys
from collections import Counter
from pathlib import Path

ROWS = 16


def tracks(path):
    """Wire capacitance of each net (sum of every extracted capacitor on it), in farads."""
    total = Counter()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc":
            value = float(words[3])
            total[words[1]] += value
            total[words[2]] += value
    wordlines = [total[f"WL{row}"] for row in range(ROWS)]
    if not all(wordlines) or not total["REL"] or not total["BIT_EN"]:
        raise SystemExit(f"{path}: the wordlines, REL or BIT_EN carry no extracted capacitance")
    return {"track_wl": max(wordlines), "track_rel": total["REL"], "track_bit_en": total["BIT_EN"]}


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: row_tracks.py EXTRACTED_COLUMN.spice")
    values = tracks(sys.argv[1])
    print("* rionblsram row-wire tracks, written by layout/row_tracks.py from the drawn column's extraction")
    print("* One column's share of each row wire: every extracted capacitor on the net, the largest wordline.")
    print(".param " + " ".join(f"{name}={value * 1e15:.3f}f" for name, value in values.items()))


if __name__ == "__main__":
    main()
