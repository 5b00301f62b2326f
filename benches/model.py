"""Real-number model against the column."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

TABLE_SUPPLIES = (1.0, 1.16, 1.32)
CHECK_SUPPLIES = (1.08, 1.24)
UNDERSHOOT_SUPPLIES = {"1v0": 1.0, "1v32": 1.32}

# table columns, in the order that the model reads them
COLUMNS = ("vdd_v", "write_ns", "write_noassist_ns", "access_ns", "c_bl_ff", "c_boost_ff", "kick_mv", "undershoot_mv")

# The model takes a negative unassisted write time as a write that never completes.
NO_WRITE = -1.0

SIMULATORS = 2

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|failed\s*$", re.I | re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", re.M)


class BenchError(Exception):
    pass


def figures(text, names=()):
    """Figures printed as 'name = number'; every name asked for must be there and be a finite number."""
    found = {}
    for name, word in FIGURE.findall(text):
        try:
            found[name] = float(word)
        except ValueError:
            continue
    for name in names:
        if name not in found:
            raise BenchError(f"no figure {name} in the output")
        if not math.isfinite(found[name]):
            raise BenchError(f"figure {name} is {found[name]}")
    return found


def through(points, supply):
    """Quadratic through three (supply, value) points, evaluated at supply."""
    if len(points) != 3:
        raise BenchError(f"interpolation needs three points, not {len(points)}")
    total = 0.0
    for i, (x_i, y_i) in enumerate(points):
        term = y_i
        for j, (x_j, _) in enumerate(points):
            if j != i:
                term *= (supply - x_j) / (x_i - x_j)
        total += term
    return total


def write_table(path, rows):
    """The tables file that the model reads, one line per supply."""
    lines = ["# " + " ".join(COLUMNS)]
    for row in sorted(rows, key=lambda row: row["vdd_v"]):
        lines.append(" ".join(f"{row[name]:.6g}" for name in COLUMNS))
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """Rows of a tables file, which must hold exactly three rising supplies."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such table")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: garbled line {line.strip()[:60]!r}") from None
        if len(values) != len(COLUMNS) or not all(map(math.isfinite, values)):
            raise BenchError(f"{path}:{number}: garbled line {line.strip()[:60]!r}")
        rows.append(dict(zip(COLUMNS, values)))
    if len(rows) != len(TABLE_SUPPLIES):
        raise BenchError(f"{path}: {len(rows)} supplies, not {len(TABLE_SUPPLIES)}")
    if any(later["vdd_v"] <= earlier["vdd_v"] for earlier, later in zip(rows, rows[1:])):
        raise BenchError(f"{path}: supplies must rise")
    return rows


def expected(rows, name, supply):
    """A table column at a supply, as the model interpolates it."""
    return through([(row["vdd_v"], row[name]) for row in rows], supply)


def boost_side():
    """The boost capacitor's side from the column netlist, where it is given once."""
    text = (ROOT / "spice/column.spice").read_text()
    match = re.search(r"(?m)^\.param\s+boost_side\s*=\s*(\S+)", text)
    if not match:
        raise BenchError("spice/column.spice gives no boost_side")
    return match[1]


def column_nets(netlist):
    """Net names inside the column's subcircuit, in lower case."""
    match = re.search(r"(?ims)^\.subckt\s+column\s(.*?)^\.ends", netlist)
    if not match:
        raise BenchError("the netlist holds no column")
    return {word.lower() for word in re.findall(r"[A-Za-z0-9_.]+", match[1])}


def flatten_probes(text, nets):
    """Probes of the column's inner nets, renamed as in a flat extraction.

    Magic's extraction joins instance and net with an underscore (xcell15.q becomes xcell15_q),
    so a probe that names a net missing from the netlist is moved to its flat name when that exists.
    """
    def rename(match):
        inner, net = match[1], match[2]
        if f"{inner}.{net}".lower() in nets or f"{inner}_{net}".lower() not in nets:
            return match[0]
        return f"xcol.{inner}_{net}"

    return re.sub(r"\bxcol\.([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)", rename, text, flags=re.I)


def deck(template, title, supply):
    """A bench deck with its own title and includes, at one supply."""
    lines = (ROOT / template).read_text().splitlines()
    nets = column_nets(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    stdcells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

    # The header sets the corner's vdd, and the later .param replaces it.
    head = [
        title,
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f".param vdd={supply}",
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{ROOT / "spice/row_decoder.spice"}"',
        f'.include "{ROOT / "spice/row_tracks.spice"}"',
        f'.include "{stdcells}"',
        f".param boost_side={boost_side()}",
    ]
    threads = any("num_threads" in line for line in lines)
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".include"):
            # keep the bench's generated lines, and drop its own copies of the netlists
            name = line.split(None, 1)[1].strip().strip('"')
            if name.startswith("generated/"):
                body.append(f'.include "{ROOT / "benches" / name}"')
            continue
        body.append(flatten_probes(line, nets))
        if line.lower().startswith(".control") and not threads:
            body.append("set num_threads=1")
    return "\n".join(head + body) + "\n"


def label(supply):
    return f"{supply:.2f}".replace(".", "v")


def simulate(kind, supply, top):
    """One write or read run at a supply, measured by its own script."""
    folder = top / f"{kind}_{label(supply)}"
    folder.mkdir(exist_ok=True)
    template, script = {"write": ("benches/write.sp", "measure/write.py"), "read": ("benches/read.sp", "measure/read.py")}[kind]
    path = folder / f"{kind}.sp"
    path.write_text(deck(template, f"rionblsram model table, {kind} at {supply:.2f} V", supply))

    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{kind}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {path}")
    if found := FAILURE.search(log):
        raise BenchError(f"ngspice failed on {path}: {found[0].strip()}")

    measured = subprocess.run([sys.executable, script], cwd=ROOT, env=os.environ | {"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    (folder / "measure.log").write_text(measured.stdout + measured.stderr)
    if measured.returncode != 0:
        raise BenchError(f"{script} failed on {folder}: {measured.stdout.strip()[-200:]}")
    print(f"model: {kind} at {supply:.2f} V measured", flush=True)
    return figures(measured.stdout)


def table_row(supply, write, read):
    """One line of the tables from the write and read figures at a supply."""
    needed = ("write_time_ns", "c_bl_ff", "ratio", "bl_at_release_mv", "undershoot_mv")
    for name in needed:
        if name not in write or not math.isfinite(write[name]):
            raise BenchError(f"the write at {supply:.2f} V gives no {name}")
    if not math.isfinite(read.get("access_ns", math.nan)):
        raise BenchError(f"the read at {supply:.2f} V gives no access_ns")
    noassist = write.get("write_time_noassist_ns", math.nan)
    boost = write["c_bl_ff"] * write["ratio"] / (1 - write["ratio"])

    # The kick is taken where the pass gates cross 50 %, 20 to 40 ps before BIT_EN starts to fall.
    return {
        "vdd_v": supply,
        "write_ns": write["write_time_ns"],
        "write_noassist_ns": noassist if math.isfinite(noassist) else NO_WRITE,
        "access_ns": read["access_ns"],
        "c_bl_ff": write["c_bl_ff"],
        "c_boost_ff": boost,
        "kick_mv": -write["bl_at_release_mv"],
        "undershoot_mv": write["undershoot_mv"],
    }


def run_model(supply, tables, top):
    """Compile and run the model testbench at one supply."""
    image = top / f"model_{label(supply)}.vvp"
    sources = [str(ROOT / "model/model_tb.sv"), str(ROOT / "model/rionblsram_model.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", f"-Pmodel_tb.VDD={supply}", "-o", str(image)] + sources, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {(compiled.stdout + compiled.stderr).strip()[-300:]}")
    done = subprocess.run(["vvp", "-n", str(image), f"+tables={tables}"], cwd=top, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (top / f"model_{label(supply)}.log").write_text(log)
    if done.returncode != 0 or "FATAL" in log:
        raise BenchError(f"the model failed at {supply:.2f} V: {log.strip()[-300:]}")
    if "model: error" in log:
        raise BenchError(f"the model flagged its own testbench at {supply:.2f} V")
    found = figures(log, ("model_write_time_ns", "model_undershoot_mv", "model_mismatches", "model_errors"))
    if found["model_mismatches"] or found["model_errors"]:
        raise BenchError(f"the model testbench read back the wrong word at {supply:.2f} V")
    return found


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        if not os.environ.get(name):
            print(f"error: {name} is not set; run this script as a signoff command bench")
            return 1
    top = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()

    try:
        # simulate the column, two runs at a time
        jobs = [("write", supply) for supply in TABLE_SUPPLIES + CHECK_SUPPLIES] + [("read", supply) for supply in TABLE_SUPPLIES]
        with ThreadPoolExecutor(SIMULATORS) as pool:
            results = dict(zip(jobs, pool.map(lambda job: simulate(*job, top), jobs)))

        # write the tables
        rows = [table_row(supply, results["write", supply], results["read", supply]) for supply in TABLE_SUPPLIES]
        tables = top / "model_tables.txt"
        write_table(tables, rows)
        rows = read_table(tables)
        for row in rows:
            print("model: table " + " ".join(f"{name}={row[name]:.5g}" for name in COLUMNS), flush=True)

        # compare the model's write time with the column's
        errors = []
        for supply in CHECK_SUPPLIES:
            model = run_model(supply, tables, top)["model_write_time_ns"]
            if abs(model - expected(rows, "write_ns", supply)) > 1e-4:
                raise BenchError(f"the model's write time at {supply:.2f} V does not follow its tables")
            transistor = results["write", supply].get("write_time_ns", math.nan)
            if not math.isfinite(transistor):
                raise BenchError(f"the column does not write at {supply:.2f} V")
            errors.append(abs(model - transistor) / transistor * 100)
            print(f"model_write_{label(supply)}_ns = {model:.5f}")
            print(f"transistor_write_{label(supply)}_ns = {transistor:.5f}")

        # compare the undershoot at the ends of the supply range
        undershoot = {}
        for name, supply in UNDERSHOOT_SUPPLIES.items():
            undershoot[name] = run_model(supply, tables, top)["model_undershoot_mv"]
            print(f"transistor_undershoot_{name}_mv = {results['write', supply]['undershoot_mv']:.3f}")
    except BenchError as error:
        print(f"error: {error}")
        return 1

    print(f"write_error_pct = {max(errors):.3f}")
    for name, value in undershoot.items():
        print(f"undershoot_{name}_mv = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
