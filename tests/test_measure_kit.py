import numpy as np
import pytest

from hatch_sizer.characterise import measure
from hatch_sizer.characterise.measure import Arc, CharacteriseError, Search

from test_measure import CASES, VDD, sampled

RESET = measure.KINDS["reset_flop"]
INVERTED = measure.KINDS["reset_flop_inverted"]


def level(stimulus_corners: list[tuple[float, float]], at: float) -> int:
    """The logic level of a PWL at a time, which must not be inside a ramp."""
    times, volts = zip(*stimulus_corners)
    value = float(np.interp(at, times, volts))
    assert value in (0.0, VDD), f"{value} V at {at} ns"
    return int(value == VDD)


# kinds of the kit cells

def test_kit_cells_have_their_pins():
    kinds = {cell: measure.KINDS[measure.CELL_KINDS[cell]] for cell in measure.KIT_CELLS}
    assert kinds["sg13g2_buf_2"].outputs == ("X",) and kinds["sg13g2_buf_2"].sense == "positive_unate"
    assert kinds["sg13g2_inv_1"] == measure.KINDS["combinational"]
    assert kinds["sg13g2_dfrbpq_1"].inputs == ("D", "CLK", "RESET_B") and kinds["sg13g2_dfrbpq_1"].outputs == ("Q",)
    assert kinds["sg13g2_dfrbp_1"].outputs == ("Q", "Q_N")


@pytest.mark.parametrize("kind, first", [("combinational", "fall"), ("buffer", "rise")])
def test_input_edges_are_named_by_the_output(kind, first):
    point = measure.inverter_point(0.1, 0.005, VDD, measure.KINDS[kind])
    assert min(point.edges, key=lambda name: point.edges[name].start) == first
    assert point.edges[first].direction == "rise"


def test_a_pin_that_never_moves_gets_two_corners():
    assert measure.lasting([(0.0, VDD)], 7.0) == [(0.0, VDD), (7.0, VDD)]
    assert measure.lasting([(0.0, 0.0), (1.0, VDD)], 7.0) == [(0.0, 0.0), (1.0, VDD)]


# clear and preset

def test_reset_is_held_high_through_the_clock_arcs():
    point = measure.flop_point(0.1, 0.005, VDD, RESET)
    first_clear = min(edge.start for name, edge in point.edges.items() if name.startswith("clear"))
    assert point.corners["RESET_B"][0] == (0.0, VDD)
    assert all(time >= first_clear for time, _ in point.corners["RESET_B"][1:])
    assert point.edges["fall"].end < first_clear


@pytest.mark.parametrize("kind", [RESET, INVERTED])
def test_clear_edges_start_from_a_captured_one_in_each_side_state(kind):
    point = measure.flop_point(0.25, 0.005, VDD, kind)
    assert set(point.loads) == set(kind.outputs)
    for state in measure.CLEAR_STATES:
        edge = point.edges[f"clear_{state}"]
        assert (edge.pin, edge.direction) == ("RESET_B", "fall")
        assert edge.ramp == pytest.approx(0.25 / 0.6)
        assert level(point.corners["CLK"], edge.start) == int(state[1])
        assert level(point.corners["D"], edge.start) == int(state[3])
        before = max(other.start for other in point.edges.values() if other.start < edge.start)
        ramps = zip(point.corners["CLK"][1::2], point.corners["CLK"][2::2])
        captures = [start for (start, volts), _ in ramps if volts == 0.0 and before < start < edge.start]
        assert captures and level(point.corners["D"], captures[-1]) == 1


def test_clear_is_the_slowest_side_state_in_either_order():
    fast, slow = Arc(0.2, 0.03, 5.0), Arc(0.3, 0.02, 4.0)
    assert measure.slowest_arc({"c1d1": fast, "c0d0": slow}) == slow
    assert measure.slowest_arc({"c1d1": slow, "c0d0": fast}) == slow
    with pytest.raises(CharacteriseError, match="no side state"):
        measure.slowest_arc({})


@pytest.mark.parametrize("charged", [None, 0.005])
def test_a_falling_output_is_charged_only_when_asked(charged):
    edge = measure.Stimulus({"A": 0}, VDD).edge("A", 0.1, 1.0)
    wave = sampled(edge.end + 0.1, a=[(0, 0), (edge.start, 0), (edge.start + edge.ramp, VDD)],
                   y=[(0, VDD), (edge.start + 0.1, VDD), (edge.start + 0.2, 0)])
    wave.signals["i(vvdd)"] = np.zeros(len(wave.time))
    found = measure.output_edge(wave, VDD, edge, "Y", "fall", 0.005, 0.0, charged)
    assert found.energy == pytest.approx(-(charged or 0.0) * VDD ** 2 * 1000)


# leakage states

@pytest.mark.parametrize("kind", [RESET, INVERTED])
def test_every_reset_state_is_entered_once(kind):
    point = measure.leakage_point(kind, VDD)
    found = measure.states(kind)
    assert len(found) == len({when for when, _ in found}) == 12
    for (clock, data, reset, q), (when, outputs) in zip(measure.RESET_STATES, found):
        start, end = point.windows[when]
        assert end - start == measure.DWELL_AVERAGE
        for at in (start, end):
            assert level(point.corners["CLK"], at) == clock
            assert level(point.corners["D"], at) == data
            assert level(point.corners["RESET_B"], at) == reset
        assert outputs["Q"] == q and outputs.get("Q_N", 1 - q) == 1 - q
    assert found[0][0] == ("!CLK & !D & !RESET_B & !Q" + (" & Q_N" if kind.inverted else ""))


@pytest.mark.parametrize("kind, output, low", [("combinational", "Y", 1), ("buffer", "X", 0)])
def test_combinational_states_follow_the_sense(kind, output, low):
    assert measure.states(measure.KINDS[kind]) == [("!A", {output: low}), ("A", {output: 1 - low})]


# recovery and removal

def test_reset_searches_take_their_values():
    assert Search("recovery", "rise", 0.1, 0.1).value == 1
    assert Search("removal", "rise", 0.1, 0.1).value == 0
    assert Search("removal", "rise", 0.1, 0.1).pin == "RESET_B"
    assert Search("setup", "rise", 0.1, 0.1).pin == "D"


@pytest.mark.parametrize("check, offset, before", [
    ("recovery", 0.3, 0.3), ("recovery", -0.2, -0.2), ("removal", 0.3, -0.3), ("removal", -0.2, 0.2),
])
def test_release_lies_offset_from_the_clock(check, offset, before):
    point = measure.constraint_point(Search(check, "rise", 0.1, 0.4), offset, VDD, "probe", RESET)
    test = point.edges["test"]
    release = point.corners["RESET_B"][1:]
    assert [volts for _, volts in release] == [0.0, VDD]
    middle = sum(time for time, _ in release) / 2
    assert test.start + test.ramp / 2 - middle == pytest.approx(before)
    assert level(point.corners["D"], test.start) == 1
    assert point.stop >= max(test.end, release[1][0])


def removal_probe(bump: float) -> tuple[measure.Point, object, Search]:
    constraint = Search("removal", "rise", 0.1, 0.1)
    point = measure.constraint_point(constraint, 0.1, VDD, "probe", RESET)
    test = point.edges["test"]
    q = [(0, 0), (test.start + 0.3, 0), (test.start + 0.35, bump), (test.start + 0.4, 0), (point.stop, 0)]
    return point, sampled(point.stop, q=q), constraint


@pytest.mark.parametrize("bump, works", [(0.099 * VDD, True), (0.101 * VDD, False)])
def test_removal_glitch_just_past_the_limit(bump, works):
    point, wave, constraint = removal_probe(bump)
    assert measure.works(wave, point, constraint, 0.0, VDD) is works


def test_removal_probe_whose_q_was_not_cleared_fails():
    point, wave, constraint = removal_probe(0.0)
    wave.signals["v(q)"][:] = VDD
    with pytest.raises(CharacteriseError, match="level before the test edge"):
        measure.works(wave, point, constraint, 0.0, VDD)


# area and the command line

def test_area_of_a_macro_in_a_library_lef():
    lef = CASES / "kit" / "cells.lef"
    assert measure.area("second_1", lef) == pytest.approx(13.92 * 3.78)
    assert measure.area("first_1", lef) == pytest.approx(1.92 * 3.78)
    with pytest.raises(CharacteriseError, match="no SIZE line for nosize_1"):
        measure.area("nosize_1", lef)
    with pytest.raises(CharacteriseError, match="no SIZE line for nokit_1"):
        measure.area("nokit_1", lef)


def test_kit_run_takes_no_cell_names(capsys):
    with pytest.raises(SystemExit):
        measure.main(["--kit", "--jobs", "1", "sg13g2_inv_1"])
    assert "takes no cell names" in capsys.readouterr().err


def test_kit_cell_without_a_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        measure.make_job("sg13g2_dfrbp_1", "tt", tmp_path)


def test_kit_libraries_go_to_the_folder_given(tmp_path, monkeypatch):
    monkeypatch.setattr(measure, "KIT_CELLS", ["sg13g2_dfrbp_1"])
    out = tmp_path / "char"
    (out / "tt").mkdir(parents=True)
    source = CASES.parent / "liberty" / "tt" / "sg13g2_dfrbp_1.json"
    (out / "tt" / "sg13g2_dfrbp_1.json").write_text(source.read_text())
    libs = tmp_path / "outside" / "lib"
    assert measure.kit_libraries(["tt"], out, libs) == [libs / "kit_tt.lib"]
    assert "cell (sg13g2_dfrbp_1)" in (libs / "kit_tt.lib").read_text()


def test_libs_folder_needs_kit(tmp_path, capsys):
    with pytest.raises(SystemExit):
        measure.main(["--jobs", "1", "--libs", str(tmp_path), "inv_1"])
    assert "needs --kit" in capsys.readouterr().err
