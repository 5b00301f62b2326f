"""Write energy of the macro"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, read  # noqa: E402

BITS = 16

# words that the energy bench writes, by row, bit 0 in column 0
WRITTEN = {5: 0xAAAA, 10: 0x5555}

ENERGIES = ("write_energy_pj", "write_energy_noassist_pj", "assist_energy_pj")
CELL = re.compile(r"^xmacro\.xcol(\d+)\.xcell(\d+)_q$")


def write_errors(data, supply):
    """Cells of the written rows that do not hold their new bit at the end of the run."""
    final = {}
    for name in data:
        match = CELL.match(name)
        if match:
            final[int(match[2]), int(match[1])] = data[name][-1]
    errors = 0
    for row, word in WRITTEN.items():
        for column in range(BITS):
            if (row, column) not in final:
                raise WaveformError(f"the cell of row {row}, column {column} is not in the waveform")
            errors += (final[row, column] > supply / 2) != bool(word >> column & 1)
    return errors


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        cells = read(folder / "cells.dat", ["time"])
        energies = read(folder / "energies.dat", ["supply", *ENERGIES], points=1)
        supply = float(energies["supply"][0])
        if not supply > 0:
            raise WaveformError(f"the supply reads {supply} V")
        errors = write_errors(cells, supply)
    except WaveformError as error:
        print(f"error: {error}")
        return 1

    print(f"energy: {len(WRITTEN) * BITS} cells of rows {' and '.join(map(str, WRITTEN))} read, {errors} not written")
    print(f"write_errors = {errors}")

    # Leave the energies out when a cell was not written, so that the energy rows fail.
    if errors == 0:
        for name in ENERGIES:
            print(f"{name} = {float(energies[name][0]):.11g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
