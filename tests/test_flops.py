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


def energy_tables(folder, toggled=None, window=(4.5e-9, 204.5e-9)):
    """Q of the five flops in each activity's run, toggling on that activity's cycles, as wrdata
    writes them."""
    time = np.linspace(0, 205e-9, 20501)
    for activity in flops.TOGGLES:
        columns = {}
        for cell in flops.CELLS:
            count = flops.TOGGLES[activity] if toggled is None else toggled.get((activity, cell), flops.TOGGLES[activity])
            edges = [window[0] + 0.5e-9 + index * (window[1] - window[0]) / max(count, 1) for index in range(count)]
            level = np.zeros_like(time)
            for edge in edges:
                level = np.where(time >= edge, 1 - level, level)
            columns[f"v(q{cell})"] = level * SUPPLY
        header = "time " + " ".join(columns)
        rows = np.column_stack([time, *columns.values()])
        path = folder / flops.ENERGY_Q.format(activity=activity)
        path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


@pytest.fixture
def folder(tmp_path):
    shutil.copyfile(CASES / "flops_table.txt", tmp_path / flops.TABLE)
    shutil.copyfile(CASES / "run_log.txt", tmp_path / flops.LOG)
    energy_tables(tmp_path)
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
    result = flops.search(copies, REFERENCE, SUPPLY)
    assert result.value == 2.0
    assert result.gap == pytest.approx(1.0)


@pytest.mark.parametrize("gap, fails", [(flops.RESOLUTION_PS, False), (flops.RESOLUTION_PS + 1e-3, True)])
def test_search_resolution_limit(gap, fails):
    copies = passes([(100.0, False), (100.0 + gap, True)])
    if fails:
        with pytest.raises(FlopsError, match="left between"):
            flops.search(copies, REFERENCE, SUPPLY)
    else:
        assert flops.search(copies, REFERENCE, SUPPLY).value == 100.0 + gap


def test_search_judges_every_pass_against_the_reference():
    # 320 ps is pushed out against a reference of 290 ps and not against one of 300 ps
    copies = [copy(100.0, delay=320.0, pass_number=3), copy(101.0, delay=300.0, pass_number=2),
              copy(99.5, delay=None, end=0.0)]
    assert flops.search(copies, 290.0, SUPPLY).value == 101.0
    assert flops.search(copies, 300.0, SUPPLY).value == 100.0


@pytest.mark.parametrize("offsets, message", [
    ([(0, True), (1, True)], "none fails"),
    ([(0, False), (1, False)], "none works"),
    ([(0, False), (1, True), (2, False)], "fails above"),
])
def test_search_that_is_not_decided_fails(offsets, message):
    with pytest.raises(FlopsError, match=message):
        flops.search(passes(offsets), REFERENCE, SUPPLY)


@pytest.mark.parametrize("cell", ["acff_1", "sg13g2_dfrbp_1"])
def test_search_without_reference_fails(folder, cell):
    lines = (folder / flops.TABLE).read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(f"reference {cell} hold fall ")]
    assert len(kept) == len(lines) - 1
    (folder / flops.TABLE).write_text("".join(kept))
    with pytest.raises(FlopsError, match=f"{cell} hold fall has no reference"):
        flops.post(folder)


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
@pytest.mark.parametrize("cell", ["acff_1", "sg13g2_dfrbpq_1"])
def test_wrong_toggle_count_fails(folder, count, cell):
    energy_tables(folder, {(10, cell): count})
    with pytest.raises(FlopsError, match=f"{cell} at 10% activity: Q toggles {count} times, not 10"):
        flops.post(folder)


@pytest.mark.parametrize("activity, count", [(0, 1), (100, 99)])
def test_toggles_of_other_activities(folder, activity, count):
    energy_tables(folder, {(activity, "sg13g2_dfrbp_1"): count})
    expected = flops.TOGGLES[activity]
    with pytest.raises(FlopsError, match=f"sg13g2_dfrbp_1 at {activity}% activity: Q toggles {count} times, not {expected}"):
        flops.post(folder)


@pytest.mark.parametrize("cell", ["acssff_1", "sg13g2_dfrbp_1"])
def test_missing_energy_vector_fails(folder, cell):
    path = folder / flops.ENERGY_Q.format(activity=100)
    path.write_text(path.read_text().replace(f"v(q{cell})", "v(qother)"))
    with pytest.raises(FlopsError, match=rf"no vector v\(q{cell}\)"):
        flops.post(folder)


def test_energy_run_short_of_the_window_fails(folder):
    energy_tables(folder)
    path = folder / flops.ENERGY_Q.format(activity=0)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:20000]) + "\n")
    with pytest.raises(FlopsError, match="does not cover the energy window"):
        flops.post(folder)


# the whole post script on one run's output

def test_post_figures(folder):
    found = flops.post(folder)
    assert found["acff_1_setup_rise_ps"] == pytest.approx(497.656)
    assert found["tgff_1_setup_rise_ps"] == pytest.approx(75.7812)
    # the falling D edge is the worse one: 447.266 + 332.437 against 497.656 + 266.894
    assert found["acff_1_dq_ps"] == pytest.approx(447.266 + 332.437)
    assert found["acff_1_dq_ratio"] == pytest.approx(found["acff_1_dq_ps"] / found["tgff_1_dq_ps"])
    assert found["acff_1_energy_ratio"] == pytest.approx(11.3631 / 24.7138)
    assert "tgff_1_dq_ratio" not in found


def test_post_kit_figures(folder):
    found = flops.post(folder)
    assert found["sg13g2_dfrbpq_1_setup_rise_ps"] == pytest.approx(168.359)
    assert found["sg13g2_dfrbpq_1_setup_fall_ps"] == pytest.approx(147.266)
    # here the rising D edge is the worse one: 168.359 + 146.406 against 147.266 + 156.678
    assert found["sg13g2_dfrbpq_1_dq_ps"] == pytest.approx(168.359 + 146.406)
    assert found["sg13g2_dfrbpq_1_hold_ps"] == pytest.approx(-27.1484)
    assert found["sg13g2_dfrbpq_1_dq_min_ps"] == pytest.approx(324.912)
    assert found["sg13g2_dfrbp_1_dq_ps"] == pytest.approx(336.66)
    assert found["sg13g2_dfrbp_1_hold_ps"] == pytest.approx(-13.0859)
    for cell in flops.KIT:
        assert f"{cell}_dq_ratio" not in found
        assert f"{cell}_energy_ratio" not in found


def test_kit_ratio_is_tgff_1_over_the_kit_flop(folder):
    found = flops.post(folder)
    assert found["tgff_1_dq_kit_ratio"] == pytest.approx(357.458 / 314.765)
    assert found["tgff_1_dq_kit_ratio"] == pytest.approx(found["tgff_1_dq_ps"] / found["sg13g2_dfrbpq_1_dq_ps"])
    # not the reverse, and not against the flop with Q_N
    assert found["tgff_1_dq_kit_ratio"] > 1
    assert found["tgff_1_dq_kit_ratio"] != pytest.approx(found["tgff_1_dq_ps"] / found["sg13g2_dfrbp_1_dq_ps"])


@pytest.mark.parametrize("kit, tgff, expected", [(300.0, 360.0, 1.2), (360.0, 300.0, 300.0 / 360.0)])
def test_kit_ratio_sense(kit, tgff, expected):
    table = flops.Table(supply=SUPPLY, window=(4.5e-9, 204.5e-9))
    printed = {}
    for cell, dq in [("tgff_1", tgff), ("acff_1", 700.0), ("acssff_1", 700.0), ("sg13g2_dfrbpq_1", kit),
                     ("sg13g2_dfrbp_1", 400.0)]:
        printed |= {f"{cell}_c2q_rise_ps": 200.0, f"{cell}_c2q_fall_ps": 200.0, f"{cell}_energy_fj": 10.0}
        for check in flops.CHECKS:
            for edge in flops.EDGES:
                boundary = dq - 200.0 if check == "setup" else 20.0
                table.references[(cell, check, edge)] = 200.0
                start, new = flops.levels(check, edge)
                for offset, good in [(boundary - 1.0, False), (boundary, True)]:
                    table.copies.append(Copy(cell, check, edge, 1, 0, offset, start * SUPPLY,
                                             (new if good else start) * SUPPLY, 200.0 if good else None,
                                             0.0 if check == "hold" else None))
    assert flops.figures(table, printed)["tgff_1_dq_kit_ratio"] == pytest.approx(expected)


@pytest.mark.parametrize("name", [flops.TABLE, flops.LOG, *(flops.ENERGY_Q.format(activity=activity)
                                                              for activity in flops.TOGGLES)])
def test_missing_output_fails(folder, name):
    (folder / name).unlink()
    with pytest.raises(FlopsError, match=f"no .*{name}"):
        flops.post(folder)


@pytest.mark.parametrize("line", ["acff_1_energy_fj = 11.3631", "sg13g2_dfrbp_1_energy0_fj = 26.9763",
                                  "sg13g2_dfrbpq_1_c2q_fall_ps = 156.678"])
def test_missing_figure_fails(folder, line):
    text = (folder / flops.LOG).read_text()
    assert line + "\n" in text
    (folder / flops.LOG).write_text(text.replace(line + "\n", ""))
    with pytest.raises(FlopsError, match=f"missing from the run: {line.split()[0]}"):
        flops.post(folder)


def test_garbled_figure_fails(folder):
    text = (folder / flops.LOG).read_text().replace("acff_1_energy_fj = 11.3631", "acff_1_energy_fj = 11.3.631")
    (folder / flops.LOG).write_text(text)
    with pytest.raises(FlopsError, match="not a number"):
        flops.post(folder)


def test_kit_energy_that_is_not_positive_fails(folder):
    text = (folder / flops.LOG).read_text().replace("sg13g2_dfrbpq_1_energy100_fj = ", "sg13g2_dfrbpq_1_energy100_fj = -")
    (folder / flops.LOG).write_text(text)
    with pytest.raises(FlopsError, match="sg13g2_dfrbpq_1_energy100_fj is -.*not a positive energy"):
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
    ("reference acff_1 setup rise 280\n", "does not start"),
    (TABLE_HEAD + "copy acff_1 setup rise 1 0 100 0 1.2 280\n", "copy has 9 fields, not 10"),
    (TABLE_HEAD + "reference acff_1 setup rise 1 280\n", "reference has 5 fields, not 4"),
    (TABLE_HEAD + "copy acff_1 setup rise 1 0 100 0 1.2 2.8O none\n", "'2.8O' is not a number"),
    (TABLE_HEAD + "copy acff_1 setup rise 1 0 100 0 nan 280 none\n", "'nan' is not finite"),
    (TABLE_HEAD + "copy nokit_1 setup rise 1 0 100 0 1.2 280 none\n", "unknown search"),
    (TABLE_HEAD + "reference nokit_dfrbpq_1 setup rise 280\n", "unknown search"),
    (TABLE_HEAD + "copy sg13g2_dfrbp_1 setup rise 1.5 0 100 0 1.2 280 none\n", "not a count"),
    (TABLE_HEAD + "reference acff_1 setup rise 280\nreference acff_1 setup rise 281\n", "second reference"),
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
    # per cell: setup with two coarse copies and five passes of three, hold with five passes of three
    assert len(table.copies) == 5 * (2 * (2 + 5 * 3) + 2 * 5 * 3)
    assert table.references[("acff_1", "setup", "rise")] == pytest.approx(266.894)
    # hold is judged against the setup reference with the same Q edge
    assert table.references[("sg13g2_dfrbpq_1", "hold", "rise")] == table.references[("sg13g2_dfrbpq_1", "setup", "fall")]
