import importlib.util
import shutil
import tomllib
from pathlib import Path

import pytest

from hatch_sizer.build import BuildError, Cell, build_cell
from hatch_sizer.layout import draw, magic, tcl
from hatch_sizer.layout.magic import MagicError
from hatch_sizer.layout.plan import Box, Plan, PlanError
from hatch_sizer.netlist import NetlistError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def load_plan(path: Path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.plan


def project(tmp_path: Path) -> Path:
    shutil.copytree(ROOT / "cells" / "inv_1", tmp_path / "cells" / "inv_1")
    return tmp_path / "cells" / "inv_1"


def assert_no_views(tmp_path: Path) -> None:
    for view in ("tcl/inv_1.tcl", "gds/inv_1.gds", "lef/inv_1.lef"):
        assert not (tmp_path / "build" / view).exists()
    assert list(tmp_path.rglob("*.partial*")) == []


# committed case

def test_small_plan_renders_to_committed_tcl():
    plan = load_plan(CASES / "small_plan.py")
    sizes = tomllib.loads((CASES / "small_plan.toml").read_text())
    source = "tests/cases/small_plan.py and tests/cases/small_plan.toml with tests/cases/make_small_plan.py"
    assert tcl.render(draw.draw(plan(sizes)), source) == (CASES / "small_plan.tcl").read_text()


def test_build_cell_writes_every_view(tmp_path):
    project(tmp_path)
    result = build_cell(Cell("inv_1", tmp_path), tmp_path / "out")
    assert result["width_um"] == 1.44
    for view in ("cdl/inv_1.cdl", "tcl/inv_1.tcl", "gds/inv_1.gds", "lef/inv_1.lef"):
        assert (tmp_path / "out" / view).stat().st_size > 0
    lef = (tmp_path / "out" / "lef" / "inv_1.lef").read_text()
    assert "  SIZE 1.44 BY 3.36 ;" in lef.splitlines()
    for pin in ("A", "Y", "VDD", "VSS"):
        assert f"  PIN {pin}" in lef.splitlines()


# garbled sources

def test_garbled_plan_fails(tmp_path):
    folder = project(tmp_path)
    (folder / "layout.py").write_text("def plan(sizes:\n    return None\n")
    with pytest.raises(BuildError, match=r"layout\.py: SyntaxError"):
        build_cell(Cell("inv_1", tmp_path), tmp_path / "build")
    assert_no_views(tmp_path)


def test_plan_of_another_cell_fails(tmp_path):
    folder = project(tmp_path)
    text = (folder / "layout.py").read_text().replace('Plan("inv_1"', 'Plan("inv_2"')
    (folder / "layout.py").write_text(text)
    with pytest.raises(BuildError, match="must return the Plan of inv_1"):
        Cell("inv_1", tmp_path).plan({"wn": 0.52, "wp": 0.78})


def test_garbled_sizes_fail(tmp_path):
    folder = project(tmp_path)
    (folder / "sizes.toml").write_text("wn = = 0.52\nwp = 0.78\n")
    with pytest.raises(BuildError, match=r"sizes\.toml"):
        build_cell(Cell("inv_1", tmp_path), tmp_path / "build")
    assert_no_views(tmp_path)


def test_missing_size_fails(tmp_path):
    folder = project(tmp_path)
    (folder / "sizes.toml").write_text("wn = 0.52\n")
    with pytest.raises(NetlistError, match="wp"):
        build_cell(Cell("inv_1", tmp_path), tmp_path / "build")
    assert_no_views(tmp_path)


def test_unknown_layer_fails(tmp_path):
    with pytest.raises(PlanError, match="metal9"):
        Box("metal9", 0.0, 0.0, 1.0, 1.0)
    folder = project(tmp_path)
    text = (folder / "layout.py").read_text().replace('p.wire("metal1", "A"', 'p.wire("metal9", "A"')
    (folder / "layout.py").write_text(text)
    with pytest.raises(PlanError, match="metal9"):
        build_cell(Cell("inv_1", tmp_path), tmp_path / "build")
    assert_no_views(tmp_path)


# finger widths

@pytest.mark.parametrize("sizes, cause", [
    ("wn = 0.72\nwp = 0.78\n", "wider than the band"),
    ("wn = 0.14\nwp = 0.78\n", "under Act.a"),
    # a finger under 0.30 um takes a pad of Activ for its contacts, 0.03 um farther from the gate
    ("wn = 0.29\nwp = 0.78\n", "columns need 4 sites, the plan gives 3"),
    ("wn = 0.52\nwp = 1.08\n", "wider than the band"),
    ("wn = 0.52\nwp = 0.14\n", "under Act.a"),
])
def test_width_outside_the_band_fails(tmp_path, sizes, cause):
    folder = project(tmp_path)
    (folder / "sizes.toml").write_text(sizes)
    with pytest.raises(PlanError, match=cause):
        build_cell(Cell("inv_1", tmp_path), tmp_path / "build")
    assert_no_views(tmp_path)


@pytest.mark.parametrize("wn, wp", [(0.71, None), (0.15, None), (None, 1.07), (None, 0.15)])
def test_width_at_the_band_edge_draws(wn, wp):
    plan = Plan("gate_only", sites=2)
    plan.gate("A", wn=wn, wp=wp)
    fet = [b for b in draw.draw(plan).boxes if b.layer in ("nfet", "pfet")]
    assert [b.height for b in fet] == [wn or wp]


@pytest.mark.parametrize("wn, wp", [(0.30, 0.30), (0.71, 1.07)])
def test_contacted_width_at_the_limit_draws(wn, wp):
    plan = Plan("contacted", sites=3)
    plan.contact(n="VSS", p="VDD")
    plan.gate("A", wn=wn, wp=wp)
    plan.contact(n="Y", p="Y")
    boxes = draw.draw(plan).boxes
    assert len([b for b in boxes if b.layer == "ndc"]) >= 2
    assert len([b for b in boxes if b.layer == "pdc"]) >= 2


# column sequences

def sequence(*columns) -> Plan:
    plan = Plan("sequence", sites=6)
    for column in columns:
        if column == "contact":
            plan.contact(n="VSS")
        elif column == "gate":
            plan.gate("A", wn=0.52)
        else:
            plan.diffusion_break()
    return plan


@pytest.mark.parametrize("columns, cause", [
    (("contact", "contact", "gate"), "two contact columns in a row"),
    (("break", "contact", "gate"), "a break must follow a device column"),
    (("gate", "break", "break", "gate"), "a break must follow a device column"),
    (("contact", "gate", "break"), "the last column is a break"),
])
def test_unplaceable_sequence_fails(columns, cause):
    with pytest.raises(PlanError, match=cause):
        draw.draw(sequence(*columns))


def test_too_few_sites_fail():
    # 0.11 + 0.07 + 0.16 + 0.11 + 0.13 + 0.11 + 0.16 + 0.07 + 0.11 = 1.03 um
    plan = sequence("contact", "gate", "contact")
    plan.sites = 2
    with pytest.raises(PlanError, match="columns need 3 sites, the plan gives 2"):
        draw.draw(plan)
    plan.sites = 3
    assert draw.draw(plan).width == 1.44


def test_unequal_fingers_in_one_diffusion_fail():
    plan = Plan("unequal", sites=3)
    plan.gate("A", wn=0.52)
    plan.gate("B", wn=0.40)
    with pytest.raises(PlanError, match="differ in width"):
        draw.draw(plan)


# Magic runs

def test_missing_magic_fails(tmp_path):
    gds = tmp_path / "gds" / "small_inv.gds"
    with pytest.raises(MagicError, match="no-such-magic"):
        magic.run_script(CASES / "small_plan.tcl", gds, magic="no-such-magic")
    assert not gds.exists()
    assert list(tmp_path.rglob("*.partial*")) == []


@pytest.mark.parametrize("command, cause", [("paint notalayer", "notalayer"), ("notacommand", "notacommand")])
def test_magic_error_fails(tmp_path, command, cause):
    script = tmp_path / "bad.tcl"
    script.write_text(f"drc off\nunits microns\nload bad -silent\nbox values 0 0 1 1\n{command}\n"
                      "save bad\ngds write bad.gds\nquit -noprompt\n")
    gds = tmp_path / "gds" / "bad.gds"
    with pytest.raises(MagicError, match=cause):
        magic.run_script(script, gds)
    assert not gds.exists()
    assert list(tmp_path.rglob("*.partial*")) == []


def test_magic_without_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    gds = tmp_path / "gds" / "small_inv.gds"
    with pytest.raises(MagicError, match="no magicrc"):
        magic.run_script(CASES / "small_plan.tcl", gds)
    assert not gds.exists()


@pytest.mark.parametrize("track", [1, 7])
def test_pin_beside_a_rail_fails(track):
    # a 0.21 um landing on track 1 or 7 is 0.165 um from the rail, under M1.b (0.18)
    plan = Plan("railpin", sites=3, left=0.495)
    plan.contact(n="VSS", p="VDD")
    plan.gate("A", wn=0.52, wp=0.78)
    plan.contact(n="Y", p="Y")
    plan.pin("Y", m2=2, m1=track)
    with pytest.raises(PlanError, match="M1.b to a rail"):
        draw.draw(plan)


def test_pin_on_track_two_draws():
    plan = Plan("railpin", sites=3, left=0.495)
    plan.contact(n="VSS", p="VDD")
    plan.gate("A", wn=0.52, wp=0.78)
    plan.contact(n="Y", p="Y")
    plan.pin("Y", m2=2, m1=2)
    assert draw.draw(plan).labels[0].text == "Y"


def test_unequal_fingers_step_at_a_contact():
    plan = Plan("jog", sites=6, left=0.6)
    plan.contact(n="VSS")
    plan.gate("A", wn=0.60)
    middle = plan.contact(n="X")
    narrow = plan.gate("B", wn=0.35)
    plan.contact(n="Y")
    drawing = draw.draw(plan)
    activ = sorted((b.x0, b.x1, b.height) for b in drawing.boxes if b.layer == "ndiff")
    # the wide finger stops Gat.d (0.07) short of the narrow gate, the narrow one covers the shared contact
    assert activ[0][1] == round(narrow.x - 0.07, 4) and activ[0][2] == 0.60
    assert activ[1][0] == round(middle.x - 0.07, 4) and activ[1][2] == 0.35
    cuts = [b for b in drawing.boxes if b.layer == "ndc" and b.x0 == middle.x]
    assert all(b.y1 <= 0.48 + 0.35 - 0.07 for b in cuts) and len(cuts) == 1


def test_stacked_gates_share_their_series_diffusion():
    plan = Plan("stack", sites=4)
    plan.contact(n="VSS")
    upper = plan.gate("A", wn=0.40)
    lower = plan.gate("A", wn=0.40)
    plan.contact(n="Y")
    drawing = draw.draw(plan)
    activ = sorted((b.x0, b.x1) for b in drawing.boxes if b.layer == "ndiff")
    # the two rectangles meet, so the series node between the gates is one piece of Activ
    assert any(right[0] <= left[1] for left, right in zip(activ, activ[1:]))
    assert upper.x + upper.length < lower.x
    assert min(x0 for x0, _ in activ) < upper.x and max(x1 for _, x1 in activ) > lower.x + lower.length


@pytest.mark.parametrize("gap, fails", [(0.22, True), (0.225, False)])
def test_vias_of_two_nets_keep_more_than_v1b(gap, fails):
    plan = Plan("vias", sites=3, left=0.495)
    plan.contact(n="VSS", p="VDD")
    plan.gate("A", wn=0.52, wp=0.78)
    plan.contact(n="Y", p="Y")
    plan.via("A", 0.40, 2.10)
    plan.via("Y", round(0.40 + 0.19 + gap, 4), 2.10)
    if fails:
        with pytest.raises(PlanError, match="Via1 of A"):
            draw.draw(plan)
    else:
        draw.draw(plan)


# a split gate's contacts exactly Gat.b from the gate, where x 3.24 + 0.15 + 0.18 is 3.5700000000000003 in floats

def split_at(contact_p: float):
    from hatch_sizer.layout.plan import Gate
    gate = Gate("cn", wn=0.30, wp=0.45, contact=2.78, net_p="cp", contact_p=contact_p)
    gate.x = 3.11
    heights = {"n": draw.band_y("n", 0.30), "p": draw.band_y("p", 0.45)}
    return draw.split_gate_boxes(Plan("split"), gate, heights)


def test_split_gate_contact_exactly_gat_b_away_draws():
    assert [b for b in split_at(3.57) if b.layer == "pc"]


def test_split_gate_contact_5nm_inside_gat_b_fails():
    with pytest.raises(PlanError, match="within Gat.b of its gate"):
        split_at(3.565)
