import math
from pathlib import Path

import numpy as np
import pytest

from hatch_sizer import sim
from hatch_sizer.characterise import measure, search, waveform
from hatch_sizer.characterise.measure import Arc, CharacteriseError, Search
from hatch_sizer.characterise.search import Bracket, SearchError
from hatch_sizer.characterise.waveform import Waveform, WaveformError

CASES = Path(__file__).resolve().parent / "cases" / "char"
VDD = 1.2
SCHEMA = ["cell", "corner", "vdd", "temp", "netlist", "netlist_sha256", "area_um2", "kind", "function", "flop",
          "pins", "timing", "internal_power", "leakage", "leakage_average", "runs"]


def sampled(stop: float, **corners: list[tuple[float, float]]) -> Waveform:
    """Piecewise-linear voltages given in ns and V, sampled every picosecond."""
    time = np.arange(0, math.ceil(stop * 1000) + 1) * 1e-12
    signals = {f"v({name})": np.interp(time, [t * 1e-9 for t, _ in points], [v for _, v in points])
               for name, points in corners.items()}
    return Waveform("sampled", time, signals)


# crossings

def test_crossing_interpolates_between_samples():
    time = np.array([0.0, 1e-9, 2e-9])
    values = np.array([0.0, 0.4, 1.2])
    assert waveform.crossing(time, values, 0.6, "rise") == pytest.approx(1.25e-9)


def test_crossing_that_never_happens_fails():
    time = np.array([0.0, 1e-9, 2e-9])
    values = np.array([0.0, 0.59, 0.0])
    with pytest.raises(WaveformError, match="no rise through 0.6"):
        waveform.crossing(time, values, 0.6, "rise")


def test_crossing_picks_direction_first_and_last():
    time = np.arange(5) * 1e-9
    values = np.array([0.0, 1.2, 0.0, 1.2, 1.2])
    assert waveform.crossing(time, values, 0.6, "rise") == pytest.approx(0.5e-9)
    assert waveform.crossing(time, values, 0.6, "rise", last=True) == pytest.approx(2.5e-9)
    assert waveform.crossing(time, values, 0.6, "fall") == pytest.approx(1.5e-9)
    with pytest.raises(WaveformError):
        waveform.crossing(time, values, 0.6, "fall", start=2e-9)


def test_integral_of_a_ramp_is_exact():
    time = np.array([0.0, 1e-9, 3e-9])
    values = np.array([0.0, 1.0, 3.0])
    assert waveform.integral(time, values, 0.5e-9, 2e-9) == pytest.approx((2e-9 ** 2 - 0.5e-9 ** 2) / 2 * 1e9)


def test_value_outside_the_run_fails():
    with pytest.raises(WaveformError, match="outside the waveform"):
        waveform.value_at(np.array([0.0, 1e-9]), np.array([0.0, 1.0]), 2e-9)


@pytest.mark.parametrize("at, clamped", [(-0.9 * waveform.SLACK, 0.0), (1e-9 + 0.9 * waveform.SLACK, 1e-9)])
def test_time_just_inside_the_slack_is_clamped(at, clamped):
    assert waveform.inside(np.array([0.0, 1e-9]), at) == clamped


@pytest.mark.parametrize("at", [-1.1 * waveform.SLACK, 1e-9 + 1.1 * waveform.SLACK])
def test_time_just_past_the_slack_fails(at):
    with pytest.raises(WaveformError, match="outside the waveform"):
        waveform.inside(np.array([0.0, 1e-9]), at)


# waveform tables

def test_table_is_read():
    table = waveform.read_table(CASES / "tables" / "good.txt")
    assert list(table.time) == [0.0, 1e-10]
    assert list(table["v(y)"]) == [1.2, 0.0]
    with pytest.raises(WaveformError, match="no vector v\\(q\\)"):
        table["v(q)"]


@pytest.mark.parametrize("name, message", [
    ("short_row", "has 2 columns, not 3"),
    ("words", "something other than numbers"),
    ("backwards", "time runs backwards"),
    ("no_time", "does not start with a header"),
    ("nan", "not finite"),
    ("one_row", "fewer than two time points"),
    ("empty", "is empty"),
    ("absent", "no waveform table"),
])
def test_garbled_or_missing_table_fails(name, message):
    with pytest.raises(WaveformError, match=message):
        waveform.read_table(CASES / "tables" / f"{name}.txt")


# push-out and bisection

@pytest.mark.parametrize("share, pushed", [(0.099, False), (0.101, True), (-0.05, False)])
def test_push_out_just_past_the_limit(share, pushed):
    assert search.pushed_out(0.3 * (1 + share), 0.3, 0.10) is pushed


def test_push_out_needs_a_reference():
    with pytest.raises(SearchError):
        search.pushed_out(0.3, 0.0, 0.10)


def test_bisection_stops_at_the_push_out_limit():
    # push-out falls as D moves away from the clock: 10% at exactly 0.1 ns
    def share(offset: float) -> float:
        return 0.01 / offset if offset > 0 else math.inf

    calls = []

    def judge(offsets):
        calls.append(len(offsets))
        return [not search.pushed_out(0.3 * (1 + share(offset)), 0.3, 0.10) for offset in offsets]

    found = search.bisect([Bracket("setup", 2.5, -0.5)], 0.001, judge)[0]
    assert share(found) <= 0.10 < share(found - 0.001)
    assert calls == [2] + [1] * 12


@pytest.mark.parametrize("passing, failing", [(1.0, -2.5), (-2.5, 1.0)])
def test_bisection_ends_on_the_passing_side_either_way(passing, failing):
    threshold = 0.0427

    def judge(offsets):
        return [(offset >= threshold) == (passing > failing) for offset in offsets]

    found = search.bisect([Bracket("hold", passing, failing)], 0.001, judge)[0]
    assert judge([found]) == [True]
    assert abs(found - threshold) <= 0.001


def test_searches_run_side_by_side():
    seen = []

    def judge(offsets):
        seen.append(list(offsets))
        return [offset >= limit for offset, limit in zip(offsets, [0.2, 0.6] * 2)]

    found = search.bisect([Bracket("a", 1.0, 0.0), Bracket("b", 1.0, 0.0)], 0.01, judge)
    assert [len(probes) for probes in seen] == [4] + [2] * 7
    assert found[0] == pytest.approx(0.2, abs=0.01) and found[1] == pytest.approx(0.6, abs=0.01)


@pytest.mark.parametrize("threshold, message", [(5.0, r"fails at 2\.5"), (-1.0, r"works at -0\.5")])
def test_search_whose_bounds_do_not_bracket_fails(threshold, message):
    def judge(offsets):
        return [offset >= threshold for offset in offsets]

    with pytest.raises(SearchError, match=message):
        search.bisect([Bracket("setup rise", 2.5, -0.5)], 0.001, judge)


def test_judge_with_the_wrong_count_fails():
    with pytest.raises(SearchError, match="1 verdicts for 2 probes"):
        search.bisect([Bracket("setup rise", 2.5, -0.5)], 0.001, lambda offsets: [True])


# slowest side state

def test_slowest_side_state_in_either_order():
    delays = {"a": [[1.0, 3.0]], "b": [[2.0, 2.5]]}
    transitions = {"a": [[10.0, 30.0]], "b": [[20.0, 25.0]]}
    expected = ([[2.0, 3.0]], [[20.0, 30.0]], [["b", "a"]])
    assert search.slowest(delays, transitions) == expected
    reversed_delays = dict(reversed(list(delays.items())))
    reversed_transitions = dict(reversed(list(transitions.items())))
    assert search.slowest(reversed_delays, reversed_transitions) == expected


@pytest.mark.parametrize("delays, transitions, message", [
    ({}, {}, "no side state"),
    ({"a": [[1.0]]}, {"b": [[1.0]]}, "different side states"),
    ({"a": [[1.0]], "b": [[1.0, 2.0]]}, {"a": [[1.0]], "b": [[1.0, 2.0]]}, "another shape"),
])
def test_side_states_that_cannot_be_compared_fail(delays, transitions, message):
    with pytest.raises(SearchError, match=message):
        search.slowest(delays, transitions)


# settled levels

@pytest.mark.parametrize("level, share, settled", [
    (0, 0.019, True), (0, 0.021, False), (0, -0.021, False),
    (1, -0.019, True), (1, -0.021, False), (1, 0.021, False),
])
def test_settle_band_just_past_the_limit(level, share, settled):
    wave = sampled(2.0, y=[(0, (level + share) * VDD), (2.0, (level + share) * VDD)])
    if settled:
        measure.level_near(wave, "Y", 1.0, level, VDD, measure.SETTLED, "settle")
    else:
        with pytest.raises(CharacteriseError, match="not within 2% of"):
            measure.level_near(wave, "Y", 1.0, level, VDD, measure.SETTLED, "settle")


def quiet_edge(q: list[tuple[float, float]]) -> tuple[measure.Edge, Waveform]:
    """A D rise with a steady 1 uA from VDD and into D, and Q drawn as given."""
    edge = measure.Stimulus({"D": 0}, VDD).edge("D", 0.1, measure.DATA_SETTLE)
    wave = sampled(edge.end + 0.5, d=[(0, 0), (edge.start, 0), (edge.start + edge.ramp, VDD)], q=q)
    wave.signals["i(vvdd)"] = np.full(len(wave.time), -1e-6)
    wave.signals["i(vd)"] = np.full(len(wave.time), -1e-6)
    return edge, wave


@pytest.mark.parametrize("level, bump, quiet", [
    (0, 0.09, True), (0, 0.11, False), (0, -0.11, False),
    (1, -0.09, True), (1, -0.11, False), (1, 0.11, False),
])
def test_input_edge_glitch_just_past_the_limit(level, bump, quiet):
    rail = level * VDD
    edge, wave = quiet_edge([(0, rail), (1.0, rail), (1.05, rail + bump * VDD), (1.1, rail), (3.0, rail)])
    if quiet:
        energy, charge = measure.input_edge(wave, VDD, edge, "Q", level, 100.0)
        length = edge.end - edge.start
        assert energy == pytest.approx(VDD * length - 100.0 * length * 1e-3)
        assert charge == pytest.approx(length)
    else:
        with pytest.raises(CharacteriseError, match="Q moves to"):
            measure.input_edge(wave, VDD, edge, "Q", level, 100.0)


@pytest.mark.parametrize("rise, quiet", [(-0.02, False), (0.001, True)])
def test_input_edge_glitch_at_the_end_of_its_window(rise, quiet):
    edge, wave = quiet_edge([(0, 0)])
    bump = [(0, 0), (edge.end + rise, 0), (edge.end + rise + 0.02, 0.5 * VDD), (edge.end + rise + 0.04, 0)]
    wave.signals["v(q)"][:] = np.interp(wave.time, [t * 1e-9 for t, _ in bump], [v for _, v in bump])
    if quiet:
        measure.input_edge(wave, VDD, edge, "Q", 0, 0.0)
    else:
        with pytest.raises(CharacteriseError, match="Q moves to"):
            measure.input_edge(wave, VDD, edge, "Q", 0, 0.0)


# setup and hold probes on drawn waveforms

def probe(check: str, edge: str, delay: float, bump: float = 0.0) -> tuple[measure.Point, Waveform, Search]:
    """A probe whose Q moves delay ns after CLK's 50% point, and for hold comes back up by bump V."""
    constraint = Search(check, edge, 0.1, 0.1)
    point = measure.constraint_point(constraint, 0.5, VDD, "probe")
    test = point.edges["test"]
    clock = test.start + test.ramp / 2
    start, end = (0.0, VDD) if constraint.value else (VDD, 0.0)
    q = [(0, start), (clock + delay - 0.05, start), (clock + delay + 0.05, end)]
    if bump:
        q += [(clock + delay + 0.3, end), (clock + delay + 0.35, end + bump), (clock + delay + 0.4, end)]
    wave = sampled(point.stop, clk=[(0, 0), (test.start, 0), (test.start + test.ramp, VDD)], q=q)
    return point, wave, constraint


@pytest.mark.parametrize("share, works", [(0.099, True), (0.101, False)])
@pytest.mark.parametrize("check", ["setup", "hold"])
def test_probe_pushed_out_just_past_the_limit(check, share, works):
    point, wave, constraint = probe(check, "rise", 0.3 * (1 + share))
    assert measure.works(wave, point, constraint, 0.3, VDD) is works


@pytest.mark.parametrize("bump, works", [(0.09 * VDD, True), (0.11 * VDD, False)])
def test_hold_glitch_just_past_the_limit(bump, works):
    point, wave, constraint = probe("hold", "rise", 0.3, bump)
    assert measure.works(wave, point, constraint, 0.3, VDD) is works


def test_hold_probe_whose_q_stops_short_of_the_rail_fails():
    point, wave, constraint = probe("hold", "rise", 0.3)
    wave.signals["v(q)"][:] = np.maximum(wave["v(q)"], 0.07 * VDD)
    assert measure.clock_to_q(wave, point, constraint.value, VDD) == pytest.approx(0.3, abs=0.002)
    assert measure.works(wave, point, constraint, 0.3, VDD) is False


@pytest.mark.parametrize("share, measured", [(0.09, True), (0.11, False)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_clock_to_q_end_level_just_past_the_limit(edge, share, measured):
    point, wave, constraint = probe("setup", edge, 0.3)
    if constraint.value:
        wave.signals["v(q)"][:] = np.minimum(wave["v(q)"], (1 - share) * VDD)
    else:
        wave.signals["v(q)"][:] = np.maximum(wave["v(q)"], share * VDD)
    delay = measure.clock_to_q(wave, point, constraint.value, VDD)
    if measured:
        assert delay == pytest.approx(0.3, abs=0.002)
    else:
        assert delay is None


def test_probe_whose_q_never_moves_fails_rather_than_measuring():
    point, wave, constraint = probe("setup", "fall", 50.0)
    assert measure.clock_to_q(wave, point, constraint.value, VDD) is None
    assert measure.works(wave, point, constraint, 0.3, VDD) is False


def test_probe_without_a_preset_fails():
    point, _, constraint = probe("setup", "rise", 0.3)
    wave = sampled(point.stop, clk=[(0, 0)], q=[(0, VDD)])
    with pytest.raises(CharacteriseError, match="preset before the test edge"):
        measure.works(wave, point, constraint, 0.3, VDD)


def test_search_values_of_each_edge():
    assert [Search(check, edge, 0.1, 0.1).value
            for check in ("setup", "hold") for edge in ("rise", "fall")] == [1, 0, 0, 1]


# bends

def arcs(delay: float) -> dict[str, Arc]:
    return {"rise": Arc(delay, 0.05, 1.0), "fall": Arc(delay, 0.05, 1.0)}


@pytest.mark.parametrize("ends, miss, bent", [
    ((0.9, 1.1), 0.0355, False), ((0.9, 1.1), 0.0365, True),
    ((0.009, 0.011), 0.00139, False), ((0.009, 0.011), 0.00141, True),
])
def test_bend_just_past_the_allowance(ends, miss, bent):
    grid = {(0.1, 0.005): arcs(ends[0]), (0.25, 0.005): arcs(ends[1])}
    checked = {(0.175, 0.005): arcs(sum(ends) / 2 + miss)}
    found = measure.bends(measure.misses(grid, checked, [("slew", 0.175, 0.005, (0.1, 0.25))]))
    assert bool(found["slew"]) is bent
    assert found["load"] == []


@pytest.mark.parametrize("rise, fall", [(0.02, 0.03), (0.03, 0.02)])
def test_miss_is_the_worse_of_rise_and_fall_in_either_order(rise, fall):
    grid = {(0.1, 0.005): arcs(1.0), (0.25, 0.005): arcs(1.0)}
    checked = {(0.175, 0.005): {"rise": Arc(1.0 + rise, 0.05, 1.0), "fall": Arc(1.0 + fall, 0.05, 1.0)}}
    found = measure.misses(grid, checked, [("slew", 0.175, 0.005, (0.1, 0.25))])
    assert found["slew"] == {(0.1, 0.25): pytest.approx(0.03 / (measure.BEND_SHARE * 1.03))}


@pytest.mark.parametrize("light, heavy", [(0.02, 0.03), (0.03, 0.02)])
def test_miss_is_the_worse_of_both_lines_in_either_order(light, heavy):
    grid = {(slew, load): arcs(1.0) for slew in (0.1, 0.25) for load in (0.0005, 0.03)}
    checked = {(0.175, 0.0005): arcs(1.0 + light), (0.175, 0.03): arcs(1.0 + heavy)}
    checks = [("slew", 0.175, 0.0005, (0.1, 0.25)), ("slew", 0.175, 0.03, (0.1, 0.25))]
    found = measure.misses(grid, checked, checks)
    assert found["slew"] == {(0.1, 0.25): pytest.approx(0.03 / (measure.BEND_SHARE * 1.03))}


def test_worst_bend_first_in_either_order():
    missed = {"slew": {(0.01, 0.04): 1.5, (0.25, 0.6): 2.0, (0.04, 0.1): 0.5}, "load": {}}
    expected = [(2.0, (0.25, 0.6)), (1.5, (0.01, 0.04))]
    assert measure.bends(missed)["slew"] == expected
    missed["slew"] = dict(reversed(list(missed["slew"].items())))
    assert measure.bends(missed)["slew"] == expected


def test_bend_checks_cover_both_ends_of_the_other_index():
    checks = measure.bend_checks([0.01, 0.04, 0.1], [0.001, 0.01])
    assert checks == [
        ("slew", 0.025, 0.001, (0.01, 0.04)), ("slew", 0.07, 0.001, (0.04, 0.1)),
        ("slew", 0.025, 0.01, (0.01, 0.04)), ("slew", 0.07, 0.01, (0.04, 0.1)),
        ("load", 0.01, 0.0055, (0.001, 0.01)), ("load", 0.1, 0.0055, (0.001, 0.01)),
    ]


# stimulus, pins, jobs and records

def test_edges_of_one_pin_must_not_overlap():
    stimulus = measure.Stimulus({"D": 0}, VDD)
    stimulus.edge("D", 0.1, 0.0, at=1.0)
    with pytest.raises(CharacteriseError, match="overlaps"):
        stimulus.edge("D", 0.1, 0.0, at=1.1)


def test_ramp_lasts_the_slew_over_0_6():
    edge = measure.Stimulus({"A": 0}, VDD).edge("A", 0.06, 1.0)
    assert edge.ramp == pytest.approx(0.1)
    assert edge.end == pytest.approx(measure.FIRST_EDGE + 1.1)


def test_capacitance_is_charge_over_swing():
    found = measure.capacitance([2.4, 2.6], [-2.4], VDD)
    assert found["rise_capacitance"] == pytest.approx(0.0025 / 1.2)
    assert found["fall_capacitance"] == pytest.approx(0.002)
    assert found["capacitance"] == pytest.approx((0.0025 / 1.2 + 0.002) / 2)


def test_charge_of_the_wrong_sign_fails():
    with pytest.raises(CharacteriseError, match="not a capacitance"):
        measure.capacitance([2.4], [2.4], VDD)


def test_netlist_with_other_ports_fails():
    with pytest.raises(CharacteriseError, match="has the ports A Z VDD VSS"):
        measure.make_job("inv_1", "tt", CASES / "wrong_ports")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        measure.make_job("inv_1", "tt", tmp_path)


def test_unknown_cell_and_corner_fail():
    with pytest.raises(CharacteriseError, match="not a drawn cell"):
        measure.make_job("nand2_1", "tt", CASES)
    with pytest.raises(sim.SimError, match="unknown corner"):
        measure.make_job("tap_1", "ff", CASES)


def test_tap_without_devices_carries_area_and_zero_leakage():
    job = measure.make_job("tap_1", "ss", CASES)
    data = measure.record(job, None, None)
    assert list(data) == SCHEMA
    assert data["kind"] == "tap" and data["vdd"] == 1.08 and data["temp"] == 125
    assert data["area_um2"] == pytest.approx(0.96 * 3.36)
    assert data["leakage"] == [] and data["leakage_average"] == 0.0
    assert data["pins"] == {} and data["timing"] == [] and data["internal_power"] == []
    assert data["runs"] == {"ngspice_processes": 0, "seconds": 0.0}


def test_missing_lef_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no LEF"):
        measure.area("inv_1", tmp_path)
    (tmp_path / "inv_1.lef").write_text("MACRO inv_1\nEND inv_1\n")
    with pytest.raises(CharacteriseError, match="no SIZE"):
        measure.area("inv_1", tmp_path)


def test_more_workers_than_cores_are_refused(capsys):
    with pytest.raises(SystemExit):
        measure.main(["--jobs", "100000", "inv_1"])
    assert "--jobs must lie between" in capsys.readouterr().err


# runs with a stand-in ngspice

def stub(tmp_path: Path, body: str) -> str:
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(0o755)
    return str(program)


def stub_run(tmp_path: Path, body: str) -> None:
    job = measure.Job("inv_1", sim.corner("tt"), measure.KINDS["combinational"], CASES / "inv_1.spice",
                      ".subckt inv_1 A Y VDD VSS\n.ends inv_1\n", ["A", "Y", "VDD", "VSS"], 2)
    runner = measure.Runner(tmp_path / "runs", 1, stub(tmp_path, body))
    with runner.worker() as folder:
        runner.simulate(job, folder, "stub", [measure.inverter_point(0.1, 0.005, VDD)])


def test_run_that_writes_no_table_fails(tmp_path):
    with pytest.raises(WaveformError, match="no waveform table"):
        stub_run(tmp_path, "exit 0")


def test_run_that_writes_a_garbled_table_fails(tmp_path):
    body = ("for table in $(sed -n 's/^wrdata \\([^ ]*\\).*/\\1/p' \"$2\"); do\n"
            "  printf 'time v(a)\\n0 zero\\n' > \"$table\"\ndone")
    with pytest.raises(WaveformError, match="something other than numbers"):
        stub_run(tmp_path, body)


def test_run_with_an_ngspice_error_fails(tmp_path):
    with pytest.raises(sim.SimError, match="Error: unknown subckt"):
        stub_run(tmp_path, "echo 'Error: unknown subckt inv_1'")
