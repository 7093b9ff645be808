import shutil
from pathlib import Path

import numpy as np
import pytest

from hatch_sizer import flops
from hatch_sizer.flops import Copy, FlopsError

# flops_table.txt and run_log.txt, the figure lines of run.log, come from one run of the bench at tt
CASES = Path(__file__).resolve().parent / "cases" / "flops"
SUPPLY = 1.2
REFERENCE = 300.0


def copy(offset, delay=300.0, end=SUPPLY, before=0.0, check="setup", edge="rise", pass_number=1, excursion=None):
    return Copy("acff_1", check, edge, pass_number, 0, offset, before, end, delay, excursion)


def hold_copy(offset, excursion, delay=300.0):
    # hold rise: Q starts high and must fall
    return copy(offset, delay=delay, end=0.0, before=SUPPLY, check="hold", edge="rise", excursion=excursion)


def energy_table(path, toggled=None, window=(4.5e-9, 204.5e-9)):
    """Q of the nine energy flops, each toggling on its activity's cycles, as wrdata writes them."""
    time = np.linspace(0, 205e-9, 20501)
    columns = {}
    for activity in (0, 10, 100):
        for cell in flops.CELLS:
            count = flops.TOGGLES[activity] if toggled is None else toggled.get((activity, cell), flops.TOGGLES[activity])
            edges = [window[0] + 0.5e-9 + index * (window[1] - window[0]) / max(count, 1) for index in range(count)]
            level = np.zeros_like(time)
            for edge in edges:
                level = np.where(time >= edge, 1 - level, level)
            columns[f"v(q{activity}{cell})"] = level * SUPPLY
    header = "time " + " ".join(columns)
    rows = np.column_stack([time, *columns.values()])
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


@pytest.fixture
def folder(tmp_path):
    shutil.copyfile(CASES / "flops_table.txt", tmp_path / flops.TABLE)
    shutil.copyfile(CASES / "run_log.txt", tmp_path / flops.LOG)
    energy_table(tmp_path / flops.ENERGY_Q)
    return tmp_path


# judging one copy

@pytest.mark.parametrize("delay, good", [(REFERENCE * 1.1, True), (REFERENCE * 1.1 + 1e-6, False)])
def test_push_out_limit(delay, good):
    assert flops.works(copy(100, delay=delay), REFERENCE, SUPPLY) is good


@pytest.mark.parametrize("end, good", [(SUPPLY * 0.9, True), (SUPPLY * 0.9 - 1e-6, False)])
def test_end_value_limit(end, good):
    assert flops.works(copy(100, end=end), REFERENCE, SUPPLY) is good


@pytest.mark.parametrize("excursion, good", [(0.1 * SUPPLY, True), (0.1 * SUPPLY + 1e-6, False), (None, False)])
def test_hold_glitch_limit(excursion, good):
    assert flops.works(hold_copy(50, excursion), REFERENCE, SUPPLY) is good


def test_q_without_a_crossing_fails():
    assert not flops.works(copy(100, delay=None), REFERENCE, SUPPLY)


@pytest.mark.parametrize("before, fails", [(0.1 * SUPPLY, False), (0.1 * SUPPLY + 1e-6, True)])
def test_preset_limit(before, fails):
    if fails:
        with pytest.raises(FlopsError, match="before CLK"):
            flops.works(copy(100, before=before), REFERENCE, SUPPLY)
    else:
        assert flops.works(copy(100, before=before), REFERENCE, SUPPLY)


@pytest.mark.parametrize("check, edge, expected", [("setup", "rise", (0, 1)), ("setup", "fall", (1, 0)),
                                                   ("hold", "rise", (1, 0)), ("hold", "fall", (0, 1))])
def test_levels(check, edge, expected):
    assert flops.levels(check, edge) == expected


# the search over all passes

def passes(offsets_and_good):
    return [copy(offset, delay=REFERENCE if good else None, end=SUPPLY if good else 0.0)
            for offset, good in offsets_and_good]


@pytest.mark.parametrize("order", [1, -1])
def test_search_takes_the_least_working_offset(order):
    copies = passes([(-400, False), (0, False), (400, True), (1.0, False), (2.5, True), (2.0, True)])[::order]
    result = flops.search(copies, {1: REFERENCE}, SUPPLY)
    assert result.value == 2.0
    assert result.gap == pytest.approx(1.0)


@pytest.mark.parametrize("gap, fails", [(flops.RESOLUTION_PS, False), (flops.RESOLUTION_PS + 1e-3, True)])
def test_search_resolution_limit(gap, fails):
    copies = passes([(100.0, False), (100.0 + gap, True)])
    if fails:
        with pytest.raises(FlopsError, match="left between"):
            flops.search(copies, {1: REFERENCE}, SUPPLY)
    else:
        assert flops.search(copies, {1: REFERENCE}, SUPPLY).value == 100.0 + gap


def test_search_against_each_pass_reference():
    # 320 ps is pushed out against a reference of 290 ps and not against one of 300 ps
    copies = [copy(100.0, delay=320.0, pass_number=2), copy(101.0, delay=320.0, pass_number=1),
              copy(99.5, delay=None, end=0.0)]
    with pytest.raises(FlopsError, match="fails above"):
        flops.search(copies, {1: 290.0, 2: 300.0}, SUPPLY)
    assert flops.search(copies, {1: 300.0, 2: 300.0}, SUPPLY).value == 100.0


@pytest.mark.parametrize("offsets, message", [
    ([(0, True), (1, True)], "none fails"),
    ([(0, False), (1, False)], "none works"),
    ([(0, False), (1, True), (2, False)], "fails above"),
])
def test_search_that_is_not_decided_fails(offsets, message):
    with pytest.raises(FlopsError, match=message):
        flops.search(passes(offsets), {1: REFERENCE}, SUPPLY)


def test_search_without_reference_fails():
    with pytest.raises(FlopsError, match="no reference"):
        flops.search(passes([(0, False), (1, True)]), {2: REFERENCE}, SUPPLY)


# least D-to-Q and the worse edge

@pytest.mark.parametrize("order", [1, -1])
def test_least_d_to_q(order):
    copies = [copy(500, delay=280), copy(450, delay=320), copy(400, delay=None, end=0.0), copy(430, delay=360)][::order]
    assert flops.least_d_to_q(copies, SUPPLY) == 770


def test_least_d_to_q_without_a_capture_fails():
    with pytest.raises(FlopsError, match="no setup copy"):
        flops.least_d_to_q([copy(0, delay=None, end=0.0)], SUPPLY)


@pytest.mark.parametrize("values, expected", [({"rise": 779.0, "fall": 740.0}, ("rise", 779.0)),
                                              ({"rise": 740.0, "fall": 779.0}, ("fall", 779.0))])
def test_worse_edge(values, expected):
    assert flops.worse(values) == expected


# Q toggles of the energy run

def test_toggles_inside_the_window_only():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    q = np.array([0.0, 1.2, 0.0, 1.2, 1.2, 0.0])
    assert flops.toggles(time, q, SUPPLY, 0.0, 5.0) == 4
    # crossings at 0.5, 1.5, 2.5 and 4.5
    assert flops.toggles(time, q, SUPPLY, 0.6, 4.4) == 2


@pytest.mark.parametrize("count", [9, 11])
def test_wrong_toggle_count_fails(folder, count):
    energy_table(folder / flops.ENERGY_Q, {(10, "acff_1"): count})
    with pytest.raises(FlopsError, match=f"acff_1 at 10% activity: Q toggles {count} times, not 10"):
        flops.post(folder)


def test_missing_energy_vector_fails(folder):
    text = (folder / flops.ENERGY_Q).read_text().replace("v(q100acssff_1)", "v(q100other)")
    (folder / flops.ENERGY_Q).write_text(text)
    with pytest.raises(FlopsError, match=r"no vector v\(q100acssff_1\)"):
        flops.post(folder)


# the whole post script on one run's output

def test_post_figures(folder):
    found = flops.post(folder)
    assert found["acff_1_setup_rise_ps"] == pytest.approx(497.959)
    assert found["tgff_1_setup_rise_ps"] == pytest.approx(75.8017)
    # the falling D edge is the worse one: 447.813 + 332.439 against 497.959 + 266.894
    assert found["acff_1_dq_ps"] == pytest.approx(447.813 + 332.439)
    assert found["acff_1_dq_ratio"] == pytest.approx(found["acff_1_dq_ps"] / found["tgff_1_dq_ps"])
    assert found["acff_1_energy_ratio"] == pytest.approx(11.3005 / 24.8637)
    assert "tgff_1_dq_ratio" not in found


@pytest.mark.parametrize("name", [flops.TABLE, flops.ENERGY_Q, flops.LOG])
def test_missing_output_fails(folder, name):
    (folder / name).unlink()
    with pytest.raises(FlopsError, match=f"no .*{name}"):
        flops.post(folder)


def test_missing_figure_fails(folder):
    text = (folder / flops.LOG).read_text().replace("acff_1_energy_fj = 11.3005\n", "")
    (folder / flops.LOG).write_text(text)
    with pytest.raises(FlopsError, match="missing from the run: acff_1_energy_fj"):
        flops.post(folder)


def test_garbled_figure_fails(folder):
    text = (folder / flops.LOG).read_text().replace("acff_1_energy_fj = 11.3005", "acff_1_energy_fj = 11.3.005")
    (folder / flops.LOG).write_text(text)
    with pytest.raises(FlopsError, match="not a number"):
        flops.post(folder)


def test_unbracketed_search_fails(folder):
    with (folder / flops.TABLE).open("a") as table:
        table.write("unbracketed acff_1 setup rise 1\n")
    with pytest.raises(FlopsError, match="no bracket for acff_1 setup rise 1"):
        flops.post(folder)


# the table

TABLE_HEAD = "table flops\nwindow 4.5E-09 2.045E-07\nsupply 1.2\n"


@pytest.mark.parametrize("text, message", [
    ("", "does not start"),
    ("reference acff_1 setup rise 1 280\n", "does not start"),
    (TABLE_HEAD + "copy acff_1 setup rise 1 0 100 0 1.2 280\n", "copy has 9 fields, not 10"),
    (TABLE_HEAD + "copy acff_1 setup rise 1 0 100 0 1.2 2.8O none\n", "'2.8O' is not a number"),
    (TABLE_HEAD + "copy acff_1 setup rise 1 0 100 0 nan 280 none\n", "'nan' is not finite"),
    (TABLE_HEAD + "copy nokit_1 setup rise 1 0 100 0 1.2 280 none\n", "unknown search"),
    (TABLE_HEAD + "reference acff_1 setup rise 1.5 280\n", "not a count"),
    (TABLE_HEAD + "reference acff_1 setup rise 1 280\nreference acff_1 setup rise 1 281\n", "second reference"),
    (TABLE_HEAD + "Error: measure failed\n", "unknown line"),
    ("table flops\nwindow 4.5E-09 2.045E-07\n", "no positive supply"),
    ("table flops\nsupply 1.2\n", "no energy window"),
])
def test_garbled_table_fails(text, message):
    with pytest.raises(FlopsError, match=message):
        flops.parse_table(text)


def test_table_case_reads():
    table = flops.parse_table((CASES / "flops_table.txt").read_text())
    assert table.supply == 1.2
    assert len(table.copies) == 3 * 4 * 4 * 6
    assert table.references[("acff_1", "setup", "rise", 1)] == pytest.approx(266.894)
