import math
from pathlib import Path

import numpy as np
import pytest

from hatch_sizer import sim
from hatch_sizer.loop import measure
from hatch_sizer.loop.measure import Copy, MeasureError, Outcome

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = 1.2

# A stand-in cell whose pins are plain capacitors, whose supply leaks through a resistor and whose
# Q follows D, with our own two-device inv_1.
STAND_IN = """* stand-in cell for the measurement tests
.subckt standin D CLK Q VDD VSS
CCLK CLK VSS 40f
CD D VSS 20f
EQ Q VSS D VSS 1
RLEAK VDD VSS 1g
.ends standin
.subckt inv_1 A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.52u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=0.78u l=0.13u
.ends inv_1
"""


def ramp(time, start, end, rising=True):
    """0 to SUPPLY (or back) over a 20 ps ramp centred on start, then back over one centred on end."""
    up = np.clip((time - start) / 20e-12 + 0.5, 0, 1) - np.clip((time - end) / 20e-12 + 0.5, 0, 1)
    return SUPPLY * (up if rising else 1 - up)


def copy_wave(copy: Copy, delay_ps: float | None, glitch: float = 0.0):
    """Q of one copy on the measured CLK edge at 2.3 ns: its old value, then its new one delay_ps
    later (never when None), with a glitch of the given share of the supply 200 ps after that."""
    time = np.linspace(0, measure.STOP, 3301)
    clock = ramp(time, measure.PRESET, measure.CLOCK_LOW) + ramp(time, measure.CLOCK, 1.0)
    q = np.zeros_like(time)
    if delay_ps is not None:
        q = ramp(time, measure.CLOCK + delay_ps * 1e-12, 1.0)
        moment = measure.CLOCK + (delay_ps + 200) * 1e-12
        q = q - glitch * SUPPLY * np.exp(-(((time - moment) / 30e-12) ** 2))
    if not copy.q_rises:
        q = SUPPLY - q
    edge = measure.clock_edge(time, clock, SUPPLY)
    return time, q, edge


def outcome(check, edge, offset, works, delay_ps=100.0, took=True):
    return Outcome(Copy(check, edge, offset), took, delay_ps if took else None, 0.0, works)


# clock-to-Q crossing on a synthetic ramp

def test_clock_to_q_is_the_crossing_at_half_the_supply():
    for edge in ("rise", "fall"):
        copy = Copy("setup", edge, 2000.0, reference=True)
        time, q, edge_time = copy_wave(copy, 300.0)
        assert edge_time == pytest.approx(2.3e-9, abs=1e-15)
        found = measure.judge(copy, time, q, edge_time, SUPPLY, None)
        assert found.took and found.delay_ps == pytest.approx(300.0, abs=0.01)
        assert not found.works


def test_q_that_does_not_change_takes_nothing():
    copy = Copy("setup", "rise", 100.0)
    time, q, edge_time = copy_wave(copy, None)
    found = measure.judge(copy, time, q, edge_time, SUPPLY, 300.0)
    assert not found.took and not found.works and found.delay_ps is None


def test_q_away_from_its_old_value_before_clk_is_an_error():
    copy = Copy("setup", "rise", 100.0)
    time, q, edge_time = copy_wave(copy, 300.0)
    with pytest.raises(MeasureError, match="preset edge"):
        measure.judge(copy, time, SUPPLY - q, edge_time, SUPPLY, 300.0)


def test_a_clock_without_its_second_rising_edge_is_an_error():
    time = np.linspace(0, measure.STOP, 3301)
    with pytest.raises(MeasureError, match="rises 1 times"):
        measure.clock_edge(time, ramp(time, measure.PRESET, 1.0), SUPPLY)


def test_copy_stimulus_and_q_sense():
    # setup: D moves 300 ps before CLK; hold: D settles 2 ns ahead and moves back 50 ps after CLK
    def points(copy):
        words = [float(word) for word in copy.stimulus(SUPPLY).split()]
        return [(round(moment * 1e12, 3), value) for moment, value in zip(words[::2], words[1::2])]

    assert points(Copy("setup", "rise", 300.0)) == [(0, 0), (1990, 0), (2010, 1.2)]
    assert points(Copy("hold", "rise", 50.0)) == [(0, 1.2), (290, 1.2), (310, 0), (2340, 0), (2360, 1.2)]
    assert [Copy(check, edge, 0.0).q_rises for check in ("setup", "hold") for edge in ("rise", "fall")] == [
        True, False, False, True]


def test_q_must_end_within_ten_percent_of_its_new_value():
    copy = Copy("setup", "rise", 300.0)
    for share, took in ((0.899, False), (0.901, True)):
        time, q, edge_time = copy_wave(copy, 300.0)
        found = measure.judge(copy, time, q * share, edge_time, SUPPLY, 300.0)
        assert found.took is took and found.works is took


# push-out and glitch limits

@pytest.mark.parametrize("check,edge", [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")])
def test_push_out_limit_is_ten_percent(check, edge):
    copy = Copy(check, edge, 50.0)
    for share, works in ((1.099, True), (1.101, False)):
        time, q, edge_time = copy_wave(copy, 300.0 * share)
        assert measure.judge(copy, time, q, edge_time, SUPPLY, 300.0).works is works


def test_hold_glitch_limit_is_ten_percent_of_the_swing():
    copy = Copy("hold", "rise", 50.0)
    for glitch, works in ((0.099, True), (0.101, False)):
        time, q, edge_time = copy_wave(copy, 300.0, glitch)
        found = measure.judge(copy, time, q, edge_time, SUPPLY, 300.0)
        assert found.excursion == pytest.approx(glitch * SUPPLY, rel=1e-3)
        assert found.works is works


def test_setup_ignores_a_glitch_once_q_has_its_new_value():
    copy = Copy("setup", "fall", 50.0)
    time, q, edge_time = copy_wave(copy, 300.0, 0.3)
    assert measure.judge(copy, time, q, edge_time, SUPPLY, 300.0).works


# setup and hold searches on synthetic copies

def test_bracket_is_the_greatest_failing_and_least_working_offset():
    found = [outcome("setup", "rise", offset, offset >= 487.0) for offset in (-200, 300, 486.5, 487.5, 800, 1400)]
    limits = measure.bracket(found, "setup rise")
    assert (limits.failing, limits.working, limits.gap) == (486.5, 487.5, 1.0)


@pytest.mark.parametrize("works", [True, False])
def test_an_unbracketed_search_is_an_error(works):
    found = [outcome("hold", "fall", offset, works) for offset in (-500, -100, 300, 700)]
    with pytest.raises(MeasureError, match="don't bracket"):
        measure.bracket(found, "hold fall")


def test_a_failing_copy_above_a_working_one_is_an_error():
    found = [outcome("setup", "rise", 300, True), outcome("setup", "rise", 800, False)]
    with pytest.raises(MeasureError, match="none works above 800"):
        measure.bracket(found, "setup rise")
    found.append(outcome("setup", "rise", 900, True))
    with pytest.raises(MeasureError, match="fails above the one at 300"):
        measure.bracket(found, "setup rise")


def test_an_inversion_within_the_resolution_keeps_the_bracket_above_it():
    # 487.5 works, 488 fails, 488.5 works: setup is 488.5, not 487.5
    found = [outcome("setup", "rise", offset, works)
             for offset, works in ((480, False), (487.5, True), (488, False), (488.5, True), (490, True))]
    limits = measure.bracket(found, "setup rise")
    assert (limits.failing, limits.working) == (488, 488.5)
    # 2.1 ps below the failing copy is past the resolution
    found[1] = outcome("setup", "rise", 485.9, True)
    with pytest.raises(MeasureError, match="fails above the one at 485.9"):
        measure.bracket(found, "setup rise")


def test_next_offsets_spread_inside_the_bracket_and_stop_at_the_resolution():
    found = [outcome("setup", "rise", 300, False, took=False), outcome("setup", "rise", 800, True)]
    assert measure.next_offsets(found, 300.0, "setup rise") == [400, 500, 600, 700]
    found = [outcome("setup", "rise", 486.0, False, took=False), outcome("setup", "rise", 488.0, True)]
    assert measure.next_offsets(found, 300.0, "setup rise") == []
    found[0] = outcome("setup", "rise", 485.9, False, took=False)
    assert len(measure.next_offsets(found, 300.0, "setup rise")) == measure.COPIES


def test_next_offsets_span_the_chord_and_the_line_through_the_working_copies():
    # limit 330 ps: the chord from (400, 600) to (500, 320) meets it at 496.43 ps, the line through
    # (500, 320) and (520, 310) at 480 ps
    found = [outcome("setup", "fall", 400, False, delay_ps=600.0), outcome("setup", "fall", 500, True, delay_ps=320.0),
             outcome("setup", "fall", 520, True, delay_ps=310.0)]
    assert measure.next_offsets(found, 300.0, "setup fall") == pytest.approx([479, 485.143, 491.286, 497.429],
                                                                             abs=1e-3)
    # one working copy only, or a span past half the bracket, gives the even spread
    assert measure.next_offsets(found[:2], 300.0, "setup fall") == [420, 440, 460, 480]
    found[2] = outcome("setup", "fall", 520, True, delay_ps=319.9)
    assert measure.next_offsets(found, 300.0, "setup fall") == [420, 440, 460, 480]


def test_timing_figures_from_resolved_searches():
    references = {"rise": 240.0, "fall": 320.0}
    boundaries = {("setup", "rise"): 490.0, ("setup", "fall"): 460.0, ("hold", "rise"): 52.0, ("hold", "fall"): 7.0}
    outcomes = {}
    for (check, edge), value in boundaries.items():
        outcomes[(check, edge)] = [outcome(check, edge, value - 1.5, False, delay_ps=900.0),
                                   outcome(check, edge, value, True, delay_ps=references[edge] * 1.05)]
    result = measure.timing_figures(outcomes, references)
    assert result["setup_rise_ps"] == 490.0 and result["hold_fall_ps"] == 7.0
    assert result["c2q_rise_ps"] == 240.0 and result["c2q_fall_ps"] == 320.0
    assert result["hold_ps"] == 52.0
    # D falling gives the falling Q: 460 + 320 beats 490 + 240
    assert result["dq_ps"] == 780.0
    # least offset plus delay: 488.5 + 900 and 490 + 252 for rise, 458.5 + 900 and 460 + 336 for fall
    assert result["dq_min_ps"] == pytest.approx(796.0)


def test_timing_figures_pick_the_larger_edge_in_either_order():
    references = {"rise": 240.0, "fall": 240.0}
    for first, second in ((100.0, 300.0), (300.0, 100.0)):
        boundaries = {("setup", "rise"): first, ("setup", "fall"): second, ("hold", "rise"): second,
                      ("hold", "fall"): first}
        outcomes = {key: [outcome(*key, value - 1.0, False, took=False), outcome(*key, value, True, delay_ps=250.0)]
                    for key, value in boundaries.items()}
        result = measure.timing_figures(outcomes, references)
        assert result["dq_ps"] == 540.0
        assert result["hold_ps"] == 300.0
        assert result["dq_min_ps"] == 550.0


def test_an_unresolved_search_is_an_error():
    references = {"rise": 240.0, "fall": 240.0}
    outcomes = {(check, edge): [outcome(check, edge, 100.0, False), outcome(check, edge, 101.0, True)]
                for check in ("setup", "hold") for edge in ("rise", "fall")}
    outcomes[("hold", "rise")][0] = outcome("hold", "rise", 98.9, False)
    with pytest.raises(MeasureError, match="hold rise: 2.1 ps"):
        measure.timing_figures(outcomes, references)


def test_no_setup_copy_taking_d_is_an_error():
    with pytest.raises(MeasureError, match="no setup copy"):
        measure.least_d_to_q([outcome("setup", "rise", 100.0, False, took=False)], "setup rise")


# charge analysis on known currents

def test_energy_per_cycle_of_known_supply_currents():
    time = np.linspace(0, 205e-9, 2051)
    # 10 uA into the flop, 4 uA into the drivers, 1 uA into the bare drivers
    flop, drivers, bare = 10e-6 * time, 4e-6 * time, 1e-6 * time
    # 13 uA over 200 ns at 1.2 V, over 100 cycles
    assert measure.energy_fj(time, flop, drivers, bare, SUPPLY) == pytest.approx(31.2, rel=1e-9)


def test_pin_capacitance_of_a_known_capacitor():
    time = np.linspace(0, 10e-9, 10001)
    rises, falls = (3e-9, 8e-9), (4e-9, 9e-9)
    counter = 2e-15 * SUPPLY * sum(np.clip((time - moment) / 20e-12, 0, 1) for moment in rises)
    counter -= 2e-15 * SUPPLY * sum(np.clip((time - moment) / 20e-12, 0, 1) for moment in falls)
    assert measure.pin_ff(time, counter, SUPPLY, rises, falls) == pytest.approx(2.0, rel=1e-9)


def test_leakage_of_a_known_resistor():
    time = np.linspace(0, 5e-6, 501)
    counters = [SUPPLY / resistance * time for resistance in (1e9, 2e9, 4e9, 4e9)]
    # 1.44, 0.72, 0.36 and 0.36 nW
    assert measure.leak_nw(time, counters, SUPPLY) == pytest.approx(0.72, rel=1e-9)


def test_toggles_count_crossings_inside_the_window():
    time = np.linspace(0, 10e-9, 1001)
    q = SUPPLY * (np.sin(2 * np.pi * time / 2e-9) > 0)
    assert measure.toggles(time, q, SUPPLY, 1.5e-9, 8.5e-9) == 7


# garbled and missing output

def write_table(path: Path, rows: list[str], header: str = "time v(q)") -> Path:
    path.write_text(" " + header + "\n" + "\n".join(rows) + "\n")
    return path


def test_a_missing_waveform_file_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        measure.read_waveform(tmp_path / "none.txt", ["v(q)"], 1e-9)


def test_a_truncated_waveform_file_is_an_error(tmp_path):
    path = write_table(tmp_path / "cut.txt", ["0 0", "1e-10 0.5", "2e-10"])
    with pytest.raises(MeasureError, match="1 fields, not 2"):
        measure.read_waveform(path, ["v(q)"], 2e-10)


def test_a_waveform_short_of_its_window_is_an_error(tmp_path):
    path = write_table(tmp_path / "short.txt", ["0 0", "1e-10 0.5", "2e-10 1.2"])
    assert measure.read_waveform(path, ["v(q)"], 2e-10).time[-1] == 2e-10
    with pytest.raises(MeasureError, match="short of"):
        measure.read_waveform(path, ["v(q)"], 204.5e-9)


def test_a_garbled_waveform_file_is_an_error(tmp_path):
    path = write_table(tmp_path / "text.txt", ["0 0", "1e-10 nan", "2e-10 1.2"])
    with pytest.raises(MeasureError, match="not finite"):
        measure.read_waveform(path, ["v(q)"], 2e-10)
    path = write_table(tmp_path / "word.txt", ["0 0", "1e-10 high", "2e-10 1.2"])
    with pytest.raises(MeasureError, match="not a row of numbers"):
        measure.read_waveform(path, ["v(q)"], 2e-10)
    path = write_table(tmp_path / "names.txt", ["0 0", "1e-10 0", "2e-10 1.2"], "time v(d)")
    with pytest.raises(MeasureError, match="not time v\\(q\\)"):
        measure.read_waveform(path, ["v(q)"], 2e-10)


def stand_in(tmp_path: Path) -> Path:
    path = tmp_path / "standin.spice"
    path.write_text(STAND_IN)
    return path


def test_a_netlist_without_the_cell_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="no '.subckt acff_1 D CLK Q VDD VSS'"):
        measure.measure("acff_1", "tt", stand_in(tmp_path), tmp_path / "run")
    path = tmp_path / "bare.spice"
    path.write_text(STAND_IN.split(".subckt inv_1")[0])
    with pytest.raises(MeasureError, match="no '.subckt inv_1 A Y VDD VSS'"):
        measure.measure("standin", "tt", path, tmp_path / "run")
    with pytest.raises(MeasureError, match="no netlist"):
        measure.measure("standin", "tt", tmp_path / "none.spice", tmp_path / "run")


def test_an_unknown_corner_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="unknown corner"):
        measure.measure("standin", "ff", stand_in(tmp_path), tmp_path / "run")


def fake_ngspice(tmp_path: Path, body: str) -> str:
    path = tmp_path / "fake-ngspice"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return str(path)


def test_an_ngspice_failure_is_an_error(tmp_path):
    binary = fake_ngspice(tmp_path, "echo 'Error: no such model'\nexit 1")
    with pytest.raises(MeasureError, match="ngspice failed"):
        measure.measure("standin", "tt", stand_in(tmp_path), tmp_path / "run", binary)


def test_a_run_that_writes_no_waveform_is_an_error(tmp_path):
    binary = fake_ngspice(tmp_path, "exit 0")
    with pytest.raises(MeasureError, match="no waveform file"):
        measure.measure("standin", "tt", stand_in(tmp_path), tmp_path / "run", binary)


def test_a_missing_ngspice_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="not on PATH"):
        measure.measure("standin", "tt", stand_in(tmp_path), tmp_path / "run", "no-such-ngspice")


# decks on the stand-in cell: hand calculations through ngspice

@pytest.fixture
def stand_in_setting(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    sim.write_spiceinit(folder)
    return measure.Setting("standin", sim.corner("tt"), stand_in(tmp_path), folder, "ngspice")


def test_energy_deck_on_plain_capacitors(stand_in_setting):
    result = measure.energy(stand_in_setting)
    clock, data = 40e-15 * SUPPLY ** 2 * 1e15, 20e-15 * SUPPLY ** 2 * 1e15
    leak = SUPPLY ** 2 / 1e9 * measure.PERIOD * 1e15
    # CLK charges once a cycle; D five times (10%) or fifty times (100%) in 100 cycles
    assert result["energy0_fj"] == pytest.approx(clock + leak, rel=0.03)
    assert result["energy_fj"] == pytest.approx(clock + 0.05 * data + leak, rel=0.03)
    assert result["energy100_fj"] == pytest.approx(clock + 0.5 * data + leak, rel=0.03)


def test_static_deck_on_plain_capacitors_and_a_resistor(stand_in_setting):
    result = measure.static(stand_in_setting)
    assert result["clk_pin_ff"] == pytest.approx(40.0, rel=0.02)
    assert result["d_pin_ff"] == pytest.approx(20.0, rel=0.02)
    assert result["leak_nw"] == pytest.approx(SUPPLY ** 2 / 1e9 * 1e9, rel=0.01)


def test_energy_with_q_short_of_its_toggles_is_an_error(stand_in_setting, tmp_path):
    path = tmp_path / "stuck.spice"
    path.write_text(STAND_IN.replace("EQ Q VSS D VSS 1", "RQ Q VSS 1k"))
    with pytest.raises(MeasureError, match="at 10% activity Q toggles 0 times, not 10"):
        measure.energy(measure.Setting("standin", sim.corner("tt"), path, stand_in_setting.folder, "ngspice"))


def test_a_supply_that_takes_charge_back_is_an_error(stand_in_setting, tmp_path):
    path = tmp_path / "back.spice"
    path.write_text(STAND_IN.replace("RLEAK VDD VSS 1g", "IBACK VSS VDD 1m"))
    setting = measure.Setting("standin", sim.corner("tt"), path, stand_in_setting.folder, "ngspice")
    with pytest.raises(MeasureError, match="energy per cycle at 0% activity is .* not positive"):
        measure.energy(setting)
    with pytest.raises(MeasureError, match="leak_nw is .* not positive"):
        measure.static(setting)


def test_a_flop_whose_q_never_switches_is_an_error(tmp_path):
    path = tmp_path / "stuck.spice"
    path.write_text(STAND_IN.replace("EQ Q VSS D VSS 1", "RQ Q VSS 1k"))
    with pytest.raises(MeasureError, match="Q never rises"):
        measure.measure("standin", "tt", path, tmp_path / "run")


# one real run against the flops bench

def test_extracted_acff_1_at_tt_agrees_with_the_flops_bench(flops_bench_tt, tmp_path):
    """The loop's figures on the netlist that the flops bench simulated, against the bench's own."""
    printed = sim.figures((flops_bench_tt / "run.log").read_text(), [])
    posted = sim.figures((flops_bench_tt / "post.log").read_text(), [])
    bench = {**printed, **posted}
    result = measure.measure("acff_1", "tt", flops_bench_tt / "cells.spice", tmp_path / "run")
    assert list(result) == list(measure.KEYS)
    assert all(math.isfinite(value) for value in result.values())
    for name in ("dq_ps", "energy_fj", "c2q_rise_ps", "c2q_fall_ps", "setup_rise_ps", "setup_fall_ps",
                 "clk_pin_ff", "d_pin_ff"):
        assert result[name] == pytest.approx(bench[f"acff_1_{name}"], rel=0.05), name
