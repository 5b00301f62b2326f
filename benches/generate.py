"""Repeated deck lines: per-row and per-column instances, initial conditions and saved nodes."""

import sys
from pathlib import Path

ROWS = COLUMNS = 16
FOLDER = Path(__file__).resolve().parent / "generated"


def header(name):
    return [f"* written by benches/generate.py (edit the generator, not this file): {name}"]


def checkerboard_high(row, column):
    """The storage node that holds 1 in the checkerboard that the standby benches start from."""
    return "qb" if (row + column) % 2 == 0 else "q"


def cell_node(column, row, side):
    return f"xmacro.xcol{column}.xcell{row}_{side}"


def leakage():
    lines = header("standby leakage bench: pins, loads, stored checkerboard and saved nodes")

    lines += ["", "* data pins held low, and one kit inverter on each output"]
    lines += [f"Xbuf_d{bit} d{bit} 0 vpin 0 sg13g2_buf_4" for bit in range(COLUMNS)]
    lines += [f"Xload{bit} qn{bit} q{bit} vpin 0 sg13g2_inv_1" for bit in range(COLUMNS)]

    lines += ["", "* checkerboard, high nodes held through the operating point"]
    for row in range(ROWS):
        nodes = [cell_node(column, row, checkerboard_high(row, column)) for column in range(COLUMNS)]
        lines.append(".ic " + " ".join(f"v({node})={{vdd}}" for node in nodes))

    lines += ["", "* rails near their settled levels"]
    lines.append(".ic " + " ".join(f"v(xmacro.xcol{column}.vssa)=0.33" for column in range(COLUMNS)) + " v(xmacro.vddp)=0.016")

    lines += ["", "* rails and every cell's high node, for measure/leakage.py"]
    lines.append(".save v(vdd) v(xmacro.vddp) " + " ".join(f"v(xmacro.xcol{column}.vssa)" for column in range(COLUMNS)))
    for row in range(ROWS):
        lines.append(".save " + " ".join(f"v({cell_node(column, row, checkerboard_high(row, column))})" for column in range(COLUMNS)))
    return lines


def macro():
    lines = header("macro bench: pin buffers, output loads and the stored pattern of the standby start")

    lines += ["", "* address, data and write-enable pins through kit buffers"]
    lines += [f"Xbuffer_a{bit} a{bit} bridge_a{bit} vdd 0 sg13g2_buf_2" for bit in range(4)]
    lines += [f"Xbuffer_d{bit} d{bit} bridge_d{bit} vdd 0 sg13g2_buf_2" for bit in range(COLUMNS)]
    lines += [f"Xbuffer_nsel{bit} nsel{bit} bridge_nsel{bit} vdd 0 sg13g2_buf_2" for bit in range(COLUMNS)]

    lines += ["", "* one gate on each Q"]
    lines += [f"Xload_q{bit} load_q{bit} q{bit} vdd 0 sg13g2_inv_1" for bit in range(COLUMNS)]

    lines += ["", "* the inverse checkerboard, high nodes held through the operating point"]
    for row in range(ROWS):
        nodes = [cell_node(column, row, checkerboard_high(row, column)) for column in range(COLUMNS)]
        lines.append(".ic " + " ".join(f"v({node})={{vdd}}" for node in nodes))
    return lines


def read_row():
    lines = header("read bench: the rest of the selected row, each cell its own mismatch sample")
    lines += [f"Xrow{column} vdd vdd wl15 row{column}_q row{column}_qb vdd 0 0 bitcell" for column in range(1, COLUMNS)]
    lines.append(".ic " + " ".join(f"v(row{column}_q)=0" for column in range(1, COLUMNS)))
    return lines


def write():
    lines = header("write bench: the rest of the word, the column's stored ones and the saved cells")

    lines += ["", "* the other 15 columns of row 15, written with the rest of the word"]
    lines += [f"Xn{column} wl15 pre_n d_word nsel_word rel bit_en vdd vddp 0 neighbour" for column in range(1, COLUMNS)]

    lines += ["", "* every cell of the written column holds 1, every neighbour 0"]
    lines.append(".ic " + " ".join(f"v(xcol.xcell{row}_q)={{vdd}}" for row in range(ROWS)))
    lines.append(".ic " + " ".join(f"v(xcol.xcell{row}_qb)=0" for row in range(ROWS)))
    lines.append(".ic " + " ".join(f"v(xn{column}.q)=0" for column in range(1, COLUMNS)))
    lines.append(".ic " + " ".join(f"v(xn{column}.qb)={{vdd}}" for column in range(1, COLUMNS)))

    lines += ["", "* unselected cells and neighbours, for measure/write.py"]
    lines.append(".save " + " ".join(f"v(xcol.xcell{row}_q) v(xcol.xcell{row}_qb)" for row in range(ROWS - 1)))
    lines.append(".save " + " ".join(f"v(xn{column}.q) v(xn{column}.qb)" for column in range(1, COLUMNS)))
    return lines


# rows that the energy bench writes
ENERGY_ROWS = (5, 10)


def energy():
    lines = header("energy bench: output loads, stored checkerboard, output latches and the written rows")

    lines += ["", "* output loads, one kit inverter each"]
    lines += [f"Xload{bit} qn{bit} q{bit} vpin 0 sg13g2_inv_1" for bit in range(COLUMNS)]

    lines += ["", "* output latches hold 0, so that none starts metastable and draws crowbar current"]
    lines.append(".ic " + " ".join(f"v(q{bit})=0 v(xmacro.xcol{bit}.xsense.q_n)={{vdd}}" for bit in range(COLUMNS)))

    lines += ["", "* checkerboard in every cell"]
    for side in ("q", "qb"):
        for row in range(ROWS):
            levels = ["{vdd}" if checkerboard_high(row, column) == side else "{0}" for column in range(COLUMNS)]
            lines.append(".ic " + " ".join(f"v({cell_node(column, row, side)})={level}" for column, level in enumerate(levels)))

    lines += ["", "* the written rows, for measure/energy.py"]
    for row in ENERGY_ROWS:
        lines.append(".save " + " ".join(f"v({cell_node(column, row, 'q')})" for column in range(COLUMNS)))
    return lines


FILES = {"energy.inc": energy, "leakage.inc": leakage, "macro.inc": macro, "read_row.inc": read_row, "write.inc": write}


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    for name, make in FILES.items():
        path = folder / name
        path.write_text("\n".join(make()) + "\n")
        print(f"generate: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
