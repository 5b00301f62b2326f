import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model
from model import BenchError, expected, figures, flatten_probes, read_table, run_model, table_row, through, write_table

ROWS = [
    {"vdd_v": 1.0, "write_ns": 0.95, "write_noassist_ns": 1.2, "access_ns": 2.0, "c_bl_ff": 30.0, "c_boost_ff": 3.4, "kick_mv": 30.0, "undershoot_mv": -110.0},
    {"vdd_v": 1.16, "write_ns": 0.85, "write_noassist_ns": 1.0, "access_ns": 1.85, "c_bl_ff": 30.5, "c_boost_ff": 3.4, "kick_mv": 35.0, "undershoot_mv": -125.0},
    {"vdd_v": 1.32, "write_ns": 0.8, "write_noassist_ns": 0.9, "access_ns": 1.75, "c_bl_ff": 31.0, "c_boost_ff": 3.4, "kick_mv": 40.0, "undershoot_mv": -140.0},
]


def test_quadratic_through_three_points():
    print("model: interpolation meets its points and a known parabola")
    points = [(1.0, 3.0), (1.16, 2.0), (1.32, 5.0)]
    for supply, value in points:
        assert through(points, supply) == pytest.approx(value)
    parabola = [(x, 2 * x * x - 3 * x + 1) for x in (1.0, 1.16, 1.32)]
    assert through(parabola, 1.08) == pytest.approx(2 * 1.08**2 - 3 * 1.08 + 1)
    assert through(parabola, 1.24) == pytest.approx(2 * 1.24**2 - 3 * 1.24 + 1)


def test_interpolation_needs_three_points():
    print("model: two points are refused")
    with pytest.raises(BenchError):
        through([(1.0, 1.0), (1.32, 2.0)], 1.1)


def test_table_round_trip(tmp_path):
    print("model: a table written is read back")
    path = tmp_path / "tables.txt"
    write_table(path, reversed(ROWS))
    rows = read_table(path)
    assert [row["vdd_v"] for row in rows] == [1.0, 1.16, 1.32]
    assert rows[1] == pytest.approx(ROWS[1])
    assert expected(rows, "write_ns", 1.16) == pytest.approx(0.85)


def test_missing_table_fails(tmp_path):
    print("model: a missing table")
    with pytest.raises(BenchError):
        read_table(tmp_path / "none.txt")


@pytest.mark.parametrize("text", [
    "1.0 0.95 1.2 2.0 30 3.4 30\n1.16 0.85 1.0 1.85 30.5 3.4 35 -125\n1.32 0.8 0.9 1.75 31 3.4 40 -140\n",
    "1.0 0.95 1.2 2.0 30 3.4 30 -110\n1.16 0.85 1.0 x 30.5 3.4 35 -125\n1.32 0.8 0.9 1.75 31 3.4 40 -140\n",
    "1.0 0.95 1.2 2.0 30 3.4 30 -110\n1.16 0.85 1.0 nan 30.5 3.4 35 -125\n1.32 0.8 0.9 1.75 31 3.4 40 -140\n",
    "1.0 0.95 1.2 2.0 30 3.4 30 -110\n1.32 0.8 0.9 1.75 31 3.4 40 -140\n",
    "1.32 0.95 1.2 2.0 30 3.4 30 -110\n1.16 0.85 1.0 1.85 30.5 3.4 35 -125\n1.0 0.8 0.9 1.75 31 3.4 40 -140\n",
])
def test_garbled_table_fails(tmp_path, text):
    print("model: a short, garbled, unordered or incomplete table")
    path = tmp_path / "tables.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_table(path)


def test_figures_parse_and_missing_figure_fails():
    print("model: figures from a measure script's output")
    text = "read: measuring x\naccess_ns = 1.9500\nsplit_mv = 180.2\nhold_errors = 0\n"
    assert figures(text, ("access_ns",))["split_mv"] == pytest.approx(180.2)
    with pytest.raises(BenchError):
        figures(text, ("write_time_ns",))
    with pytest.raises(BenchError):
        figures("write_time_ns = nan\n", ("write_time_ns",))


def test_table_row_from_figures():
    print("model: a table row from write and read figures")
    write = {"write_time_ns": 0.9, "write_time_noassist_ns": float("nan"), "c_bl_ff": 27.0, "ratio": 0.1, "bl_at_release_mv": -30.0, "undershoot_mv": -120.0}
    row = table_row(1.0, write, {"access_ns": 2.0})
    assert row["c_boost_ff"] == pytest.approx(3.0)
    assert row["kick_mv"] == pytest.approx(30.0)
    assert row["write_noassist_ns"] == model.NO_WRITE
    with pytest.raises(BenchError):
        table_row(1.0, write | {"write_time_ns": float("nan")}, {"access_ns": 2.0})
    with pytest.raises(BenchError):
        table_row(1.0, write, {"access_ns": float("nan")})


def test_probes_follow_a_flat_extraction():
    print("model: probes of the column renamed for the extraction")
    flat = {"xcell15_q", "xdriver_pass", "bl"}
    assert flatten_probes("let q = v(xcol.xcell15.q)", flat) == "let q = v(xcol.xcell15_q)"
    assert flatten_probes("let pg = v(xcol.xdriver.pass)", flat) == "let pg = v(xcol.xdriver_pass)"
    assert flatten_probes("let q = v(xcol.xcell15.q)", {"xcell15.q"}) == "let q = v(xcol.xcell15.q)"
    assert flatten_probes("let n = v(xn1.q)", flat) == "let n = v(xn1.q)"


def test_model_follows_its_tables(tmp_path):
    print("model: Icarus run of the model testbench at 1.08 V against the tables")
    path = tmp_path / "tables.txt"
    write_table(path, ROWS)
    found = run_model(1.08, path, tmp_path)
    rows = read_table(path)
    assert found["model_write_time_ns"] == pytest.approx(expected(rows, "write_ns", 1.08), abs=1e-4)
    boost, bit_line, kick = (expected(rows, name, 1.08) for name in ("c_boost_ff", "c_bl_ff", "kick_mv"))
    assert found["model_undershoot_mv"] == pytest.approx(-(boost / (boost + bit_line)) * 1080 - kick, abs=1e-2)


def test_model_stops_without_good_tables(tmp_path):
    print("model: Icarus run with a missing and a garbled table")
    with pytest.raises(BenchError):
        run_model(1.08, tmp_path / "none.txt", tmp_path)
    path = tmp_path / "tables.txt"
    path.write_text("1.0 0.95 1.2 2.0 30 3.4 30 -110\n1.16 0.85 1.0 x 30.5 3.4 35 -125\n1.32 0.8 0.9 1.75 31 3.4 40 -140\n")
    with pytest.raises(BenchError):
        run_model(1.08, path, tmp_path)
