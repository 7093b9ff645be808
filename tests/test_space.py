"""Spaces of the size vector: reading, refusal of garbled or inconsistent spaces and vectors, and the
fixed vector list."""

import re
import shutil
from pathlib import Path

import pytest

from hatch_sizer import space
from hatch_sizer.build import BuildError, Cell, build_cell
from hatch_sizer.space import SpaceError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "space"
NAMES = {"wn_a", "wp_a", "wn_b", "l_b"}
FLOPS = ("tgff_1", "acff_1", "acssff_1")


def text() -> str:
    return (CASES / "two.toml").read_text()


def parse(body: str) -> space.Space:
    return space.parse(body, "two", NAMES, "two.toml")


def start() -> dict:
    return space.read_vector(CASES / "two_start.toml")


def test_case_space_reads():
    s = parse(text())
    assert s.free == ["wn_a", "wp_a", "wn_b", "l_b"]
    assert s.names["wn_a"].fingers == 2 and s.names["wn_a"].row == "n"
    assert s.names["l_b"].values() == [0.13, 0.26]
    assert s.check(start()) == start()


def test_template_names_are_read_from_the_case():
    assert space.template_names(CASES / "two.cdl.j2") == NAMES


@pytest.mark.parametrize("old, new, message", [
    ("least = 0.30\ngreatest = 1.00", "least = 1.10\ngreatest = 1.00", "above greatest"),
    ("greatest = 0.70\nstep = 0.01", "greatest = 0.70\nstep = 0.03", "does not divide"),
    ("greatest = 0.70\nstep = 0.01", "greatest = 0.70\nstep = 0", "not positive"),
    ("greatest = 0.70\nstep = 0.01", "greatest = 0.70\nstep = \"a\"", "not a number"),
    ("greatest = 1.00\nstep = 0.01\nfingers = 2", "greatest = 1.00\nstep = 0.01\nfingers = 3", "1 or 2"),
    ("greatest = 1.00\nstep = 0.01\nfingers = 2", "greatest = 1.00\nstep = 0.01", "more than 1 finger"),
    ("least = 0.30\ngreatest = 0.70", "least = 0.303\ngreatest = 0.70", "off the 0.005 um grid"),
    ("least = 0.30\ngreatest = 0.70", "least = 0.10\ngreatest = 0.70", "under Act.a"),
    ("lengths = [0.13, 0.26]", "lengths = [0.12, 0.26]", "under Gat.a"),
    ("lengths = [0.13, 0.26]", "lengths = [0.13, 0.13]", "listed twice"),
    ("lengths = [0.13, 0.26]", "lengths = []", "not a list"),
    ("[width.wn_b]", "[width.wx_b]", "starts with wn_"),
    ("[width.wn_b]", "[width.wn_c]", "neighbour wn_b is not another width"),
    ("[ties]", "[ties]\nwp_a = \"wn_a\"", "ranges differ"),
    ("[ties]", "[ties]\nwp_a = \"wn_q\"", "not a name of the space"),
    ("[ties]", "[ties]\nwp_a = 3", "names no other name"),
    ("neighbours = [\"wn_b\"]", "neighbours = [\"l_b\"]", "not another width"),
    ("[ties]", "[extra]", "unknown table"),
    ("step = 0.01\nfingers = 2", "step = 0.01\nfingers = 2\nmost = 1", "unknown key"),
    ("[ties]", "[ties", "two.toml"),
])
def test_garbled_or_inconsistent_space_is_refused(old, new, message):
    assert old in text()
    with pytest.raises(SpaceError, match=re.escape(message)):
        parse(text().replace(old, new, 1))


def test_a_name_of_the_template_that_the_space_misses_is_refused():
    body = text().replace("neighbours = [\"wn_b\"]\n", "").replace("[width.wn_b]", "[width.wn_c]")
    with pytest.raises(SpaceError, match="uses wn_b, which the space does not name"):
        parse(body)


def test_a_name_the_template_does_not_use_is_refused():
    body = text() + "\n[width.wn_extra]\nleast = 0.30\ngreatest = 0.40\nstep = 0.01\n"
    with pytest.raises(SpaceError, match="wn_extra is not used by the CDL template"):
        parse(body)


def test_tied_names_take_the_leaders_value():
    body = text().replace("[width.wn_b]\nleast = 0.30\ngreatest = 0.70",
                          "[width.wn_b]\nleast = 0.30\ngreatest = 1.00\nfingers = 2")
    s = parse(body.replace("[ties]", "[ties]\nwn_b = \"wn_a\""))
    assert s.free == ["wn_a", "wp_a", "l_b"]
    assert s.complete({"wn_a": 0.5})["wn_b"] == 0.5
    with pytest.raises(SpaceError, match="tied to wn_a"):
        s.check(start() | {"wn_b": 0.41})


@pytest.mark.parametrize("change, message", [
    ({"wn_a": 0.29}, "wn_a = 0.29 is not in 0.3 to 1.0"),
    ({"wn_a": 1.01}, "wn_a = 1.01 is not in 0.3 to 1.0"),
    ({"wn_a": 0.405}, "steps of 0.01"),
    ({"l_b": 0.18}, "not one of 0.13, 0.26"),
    ({"wn_a": "0.4"}, "is not a number"),
    ({"wn_a": float("nan")}, "is not a number"),
    ({"wq": 0.4}, "wq is not a name of the space"),
])
def test_vector_outside_or_garbled_is_refused(change, message):
    with pytest.raises(SpaceError, match=re.escape(message)):
        parse(text()).check(start() | change)


def test_vector_just_inside_the_ends_is_taken():
    s = parse(text())
    assert s.check(start() | {"wn_a": 0.30, "wp_a": 1.07})["wp_a"] == 1.07


def test_missing_name_is_refused():
    vector = start()
    del vector["wn_b"]
    with pytest.raises(SpaceError, match="wn_b is missing"):
        parse(text()).check(vector)


def test_vector_list_holds_ends_steps_and_neighbours():
    s = parse(text())
    vectors = dict(s.vectors(start()))
    assert vectors["start"] == start()
    assert vectors["all_least"] == {"wn_a": 0.30, "wp_a": 0.30, "wn_b": 0.30, "l_b": 0.13}
    assert vectors["all_greatest"] == {"wn_a": 1.00, "wp_a": 1.07, "wn_b": 0.70, "l_b": 0.26}
    assert vectors["wn_a_greatest"] == start() | {"wn_a": 1.00}
    assert vectors["l_b_greatest"] == start() | {"l_b": 0.26}
    # a two-finger NMOS width: cuts at 0.64 and 0.98, the second finger at 0.72
    steps = sorted({v["wn_a"] for k, v in vectors.items() if k.startswith("wn_a_0p")})
    assert steps == [0.63, 0.64, 0.71, 0.72, 0.97, 0.98]
    # wp_a has one neighbour by its own list: equal once, unequal once
    assert vectors["wp_a_0p64_equal"]["wn_b"] == 0.64
    assert vectors["wp_a_0p64_unequal"]["wn_b"] == start()["wn_b"]
    # wn_b (greatest 0.70) has no 0.71/0.72 step and no 0.97/0.98
    assert not [k for k in vectors if k.startswith("wn_b_0p7") or k.startswith("wn_b_0p9")]
    # wn_b takes the name beside it in the file, wp_a: its equal vector is wp_a's own and is listed once
    assert "wn_b_0p63_equal" not in vectors
    assert vectors["wp_a_0p63_equal"] == start() | {"wp_a": 0.63, "wn_b": 0.63}
    assert vectors["wn_b_0p63_unequal"] == start() | {"wn_b": 0.63}


def test_unequal_vector_moves_a_neighbour_that_the_start_makes_equal():
    s = parse(text())
    vectors = dict(s.vectors(start() | {"wn_b": 0.64}))
    assert vectors["wp_a_0p64_unequal"]["wn_b"] != 0.64


def test_vector_list_has_no_duplicates():
    vectors = parse(text()).vectors(start())
    keys = [tuple(sorted(v.items())) for _, v in vectors]
    assert len(keys) == len(set(keys))


def test_start_outside_the_space_is_refused(tmp_path):
    folder = tmp_path / "two"
    folder.mkdir()
    shutil.copyfile(CASES / "two.cdl.j2", folder / "two.cdl.j2")
    shutil.copyfile(CASES / "two.toml", folder / "space.toml")
    (folder / "start.toml").write_text((CASES / "two_start.toml").read_text().replace("0.40", "0.20", 1))
    with pytest.raises(SpaceError, match="start vector .* wn_a = 0.2 is not in"):
        space.load(folder)


def test_missing_space_and_start_are_errors(tmp_path):
    folder = tmp_path / "two"
    folder.mkdir()
    with pytest.raises(SpaceError, match="no space"):
        space.load(folder)
    shutil.copyfile(CASES / "two.toml", folder / "space.toml")
    shutil.copyfile(CASES / "two.cdl.j2", folder / "two.cdl.j2")
    with pytest.raises(SpaceError, match="no size vector"):
        space.load(folder)


@pytest.mark.parametrize("cell", FLOPS)
def test_flop_space_reads_and_holds_its_start(cell):
    s = space.load(ROOT / "cells" / cell)
    assert s.vectors(space.read_vector(ROOT / "cells" / cell / "start.toml"))[0][0] == "start"


@pytest.mark.parametrize("cell", FLOPS)
def test_flop_spaces_reach_two_fingers_where_the_issue_asks(cell):
    """The input buffer, the master inverters (tgff_1: the latch) and the output reach 1.4 um."""
    s = space.load(ROOT / "cells" / cell)
    master = "latch" if cell == "tgff_1" else "master"
    for group in ("in", master, "out"):
        for row in "np":
            entry = s.names[f"w{row}_{group}"]
            assert entry.greatest >= 1.4 and entry.fingers == 2
    for name, entry in s.names.items():
        if name.startswith("l_"):
            assert {0.13, 0.18, 0.26, 0.39} <= set(entry.values())


def test_vector_outside_the_space_is_refused_before_anything_is_drawn(tmp_path):
    cell = Cell("acff_1")
    vector = space.read_vector(ROOT / "cells" / "acff_1" / "start.toml") | {"wn_in": 1.43}
    with pytest.raises(BuildError, match="wn_in = 1.43 is not in"):
        build_cell(cell, tmp_path / "build", vector, "a case")
    assert not list((tmp_path / "build").rglob("*.*"))
    with pytest.raises(BuildError, match="is not a number"):
        build_cell(cell, tmp_path / "build", vector | {"wn_in": "wide"}, "a case")
