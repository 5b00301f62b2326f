import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import chain
from chain import Cell, ChainError, Stage, delays, parse_function, sensitising, worst_path

REPORT = """Startpoint: PRE_N$_DFF_NP0_ (rising edge-triggered flip-flop clocked by clock')
Endpoint: SAE (output port clocked by clock)
Path Group: clock

Fanout       Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------------
                              0.8000    0.8000   clock clock' (rise edge)
     1    0.0136    0.0000    0.0000    0.8000 v clock (in)
                    0.0011    0.0006    0.8006 v clkbuf_0_clock/A (sg13g2_buf_4)
    16    0.0949    0.1364    0.1901    0.9907 v clkbuf_0_clock/X (sg13g2_buf_4)
                    0.0506    0.0012    1.1831 v _198_/A (sg13g2_inv_1)
     1    0.0036    0.0393    0.0545    1.2375 ^ _198_/Y (sg13g2_inv_1)
                    0.0393    0.0002    1.2377 ^ PRE_N$_DFF_NP0_/CLK (sg13g2_dfrbpq_2)
     2    0.0112    0.0570    0.3102    1.5479 ^ PRE_N$_DFF_NP0_/Q (sg13g2_dfrbpq_2)
                    0.0570    0.0008    1.5487 ^ _188_/A (sg13g2_and2_1)
     1    0.0035    0.0443    0.1396    1.6882 ^ _188_/X (sg13g2_and2_1)
                    0.0569    0.0006    1.8219 ^ SAE (out)
                                        1.8219   data arrival time

                                        1.8726   data required time
                                       -1.8219   data arrival time
-------------------------------------------------------------------------------------
                                        0.0507   slack (MET)
"""


def test_liberty_functions():
    print("chain: Liberty functions against their truth tables")
    assert parse_function("(A*B)")({"A": 1, "B": 1}) and not parse_function("(A*B)")({"A": 1, "B": 0})
    assert parse_function("!((A1*A2)+B1)")({"A1": 0, "A2": 1, "B1": 0})
    assert not parse_function("!(A+!B_N)")({"A": 0, "B_N": 0})
    assert parse_function("RESET_B'")({"RESET_B": 0}) and not parse_function("RESET_B'")({"RESET_B": 1})
    assert parse_function("(A^B)")({"A": 1, "B": 0}) and not parse_function("(A^B)")({"A": 1, "B": 1})
    with pytest.raises(ChainError):
        parse_function("(A*B")


def test_path_keeps_cells_edges_and_fanout():
    print("chain: a register-launched path read from its report")
    path = worst_path(REPORT)
    assert [stage.cell for stage in path.stages] == ["sg13g2_buf_4", "sg13g2_inv_1", "sg13g2_dfrbpq_2", "sg13g2_and2_1"]
    assert [stage.fanout for stage in path.stages] == [16, 1, 2, 1]
    assert path.source_rises is False and path.stages[1].output_rises is True
    assert path.end_cell == "out" and path.slack == pytest.approx(0.0507)


def test_truncated_report_fails():
    print("chain: a report cut before its slack")
    with pytest.raises(ChainError):
        worst_path(REPORT[:REPORT.index("data required")])
    with pytest.raises((ChainError, ValueError)):
        worst_path(REPORT.replace("PRE_N$_DFF_NP0_/Q", "other/Q"))


def test_side_inputs_sensitise_the_path():
    print("chain: side inputs of an AND and a NOR, and a register's data")
    assert sensitising(Cell("and2", ["A", "B"], {"X": "(A*B)"}), Stage("u", "and2", "A", "X", True, True))[0] == {"B": True}
    assert sensitising(Cell("nor2", ["A", "B"], {"Y": "!(A+B)"}), Stage("u", "nor2", "A", "Y", True, False))[0] == {"B": False}
    register = Cell("dfrbpq", ["CLK", "D", "RESET_B"], {"Q": "IQ"}, clock="CLK", next_state="D", clear="RESET_B'")
    levels, data, after = sensitising(register, Stage("r", "dfrbpq", "CLK", "Q", True, False))
    assert levels == {"RESET_B": True} and data == "D" and after is False
    with pytest.raises(ChainError):
        sensitising(Cell("and2", ["A", "B"], {"X": "(A*B)"}), Stage("u", "and2", "A", "X", True, False))


def test_delays_from_logs():
    print("chain: delays from a log, a missing measure and a failed run")
    log = "stage1 = 1.0e-10 targ=1\nstage2 = 2.5e-10 targ=2\nchain = 3.5e-10 targ=3\n"
    assert delays(log, 2) == pytest.approx({"stage1": 0.1, "stage2": 0.25, "chain": 0.35})
    with pytest.raises(ChainError):
        delays(log.replace("stage2 = 2.5e-10", "stage2 = failed"), 2)
    with pytest.raises(ChainError):
        delays("stage1 = 1.0e-10\n", 2)
    with pytest.raises(ChainError):
        delays(log + "doAnalyses: TRAN:  Timestep too small\n", 2)
