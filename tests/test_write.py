import tomllib
from pathlib import Path

import pytest

from hatch_sizer import netlist, sim, write
from hatch_sizer.sim import SimError
from hatch_sizer.write import Point, WriteError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "write"
TT = sim.CORNERS["tt"]


@pytest.mark.parametrize("fraction, expected, right", [
    (0.899, 1, False), (0.901, 1, True),
    (0.099, 0, True), (0.101, 0, False),
    (0.55, 1, False), (0.55, 0, False),
])
def test_q_just_past_each_limit(fraction, expected, right):
    assert write.correct(fraction * 1.08, 1.08, expected) is right


def test_judge_reads_every_point():
    values = {"vdd_v": 1.2} | {f"{name}_q_v": 1.2 * expected for name, expected in write.POINTS.items()}
    values["hold1_00_q_v"] = 0.55 * 1.2
    points = write.judge(values, TT)
    assert [name for name, point in points.items() if not point.correct] == ["hold1_00"]


def test_judge_at_the_wrong_supply_fails():
    values = {"vdd_v": 1.08} | {f"{name}_q_v": 0.0 for name in write.POINTS}
    with pytest.raises(WriteError, match="1.08 V"):
        write.judge(values, TT)


def test_worst_point_in_either_order():
    low = Point("hold1_01", 1, 1.1, 0.92, True)
    lower = Point("hold1_00", 1, 1.0, 0.91, True)
    assert write.worst([low, lower]) is lower
    assert write.worst([lower, low]) is lower
    high = Point("hold0_11", 0, 0.1, 0.08, True)
    higher = Point("hold0_10", 0, 0.11, 0.09, True)
    assert write.worst([high, higher]) is higher
    assert write.worst([higher, high]) is higher


@pytest.mark.parametrize("order", [1, -1])
def test_window_stops_at_the_first_failing_step(order):
    passed = {step: step not in (17, 27) for step in range(15, 31)[::order]}
    assert write.window(passed, 20) == (18, 26)
    assert write.window(passed, 28) == (28, 30)


def test_window_of_a_failing_choice_is_empty():
    assert write.window({15: True, 16: False, 17: True}, 16) == (None, None)


def test_ports_follow_the_subcircuit():
    include = ".subckt flop VSS Q vdd CLK D\n.ends\n"
    assert write.connections(include, "flop") == "vss q vdd clk d"


@pytest.mark.parametrize("include, message", [
    (".subckt other D CLK Q VDD VSS\n.ends\n", "no subcircuit flop"),
    (".subckt flop D CLK QN VDD VSS\n.ends\n", "has the ports D CLK QN VDD VSS"),
])
def test_wrong_subcircuit_fails(include, message):
    with pytest.raises(WriteError, match=message):
        write.connections(include, "flop")


def test_judge_without_a_figure_fails():
    values = {"vdd_v": 1.2} | {f"{name}_q_v": 0.0 for name in write.POINTS if name != "hold0_10"}
    with pytest.raises(WriteError, match="missing from the write check: hold0_10_q_v"):
        write.judge(values, TT)


@pytest.mark.parametrize("cell", ["acff_1", "acssff_1"])
def test_cases_render_from_the_first_start_vectors(cell):
    sizes = tomllib.loads((CASES / f"{cell}_first_start.toml").read_text())
    source = f"cells/{cell}/{cell}.cdl.j2 and tests/cases/write/{cell}_first_start.toml"
    rendered = netlist.render_cdl(ROOT / "cells" / cell / f"{cell}.cdl.j2", sizes, source)
    assert (CASES / f"{cell}.cdl").read_text() == rendered


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(WriteError, match="no netlist"):
        write.write_check(tmp_path / "absent.cdl", "acssff_1", "tt", base=tmp_path)


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(SimError, match="ngspice failed"):
        write.write_check(CASES / "garbled.cdl", "acssff_1", "tt", base=tmp_path)


def test_acssff_1_writes_both_values_at_tt(tmp_path):
    points = write.write_check(CASES / "acssff_1.cdl", "acssff_1", "tt", base=tmp_path)
    assert list(points) == list(write.POINTS)
    assert all(point.correct for point in points.values())


def test_acff_1_first_start_vector_does_not_write_0_at_tt(tmp_path):
    # the slave overwrites the master on the rising edge, so Q keeps the 1 of the operating point
    points = write.write_check(CASES / "acff_1.cdl", "acff_1", "tt", base=tmp_path)
    failing = [name for name, point in points.items() if not point.correct]
    assert failing == ["start_10", "write0_01", "hold0_11", "hold0_10", "hold0_00"]
    assert points["write0_01"].fraction > write.HIGH


def test_sweep_takes_the_swept_width(tmp_path):
    sizes = tomllib.loads((ROOT / "cells" / "acssff_1" / "start.toml").read_text()) | {"wp_write": 0.16}
    margin = write.write_margin("acssff_1", "tt", sizes, base=tmp_path)
    assert margin.passed == {15: True, 16: True}
    assert (margin.narrowest_step, margin.widest_step) == (15, 16)
    assert "XMPW1 m CLK d2 VDD sg13_lv_pmos w={swept_width}" in (margin.folder / "acssff_1.inc").read_text()


def test_sweep_of_a_size_that_is_no_width_fails(tmp_path):
    sizes = tomllib.loads((ROOT / "cells" / "acssff_1" / "start.toml").read_text())
    with pytest.raises(WriteError, match="no device width takes l_ac"):
        write.write_margin("acssff_1", "tt", sizes, ("l_ac",), 30, base=tmp_path)
