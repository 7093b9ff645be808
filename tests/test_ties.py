import math
from pathlib import Path

import pytest

from hatch_sizer import ties
from hatch_sizer.ties import TieError

CASES = Path(__file__).resolve().parent / "cases" / "block"
TWO_ROWS = CASES / "two_rows.def"


def write_def(folder: Path, components: list[str], name: str = "case.def") -> Path:
    lines = ["VERSION 5.8 ;", "DESIGN case ;", "UNITS DISTANCE MICRONS 1000 ;", f"COMPONENTS {len(components)} ;"]
    lines += [f"    - {component} ;" for component in components]
    lines += ["END COMPONENTS", "END DESIGN"]
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(path: Path) -> ties.Worst:
    return ties.worst(ties.placed_cells(path))


def test_distance_of_a_worked_example():
    # inv_1 spans x 10.08 to 11.52 in the N row at y 0. Its NMOS band's far edge is y 1.19 and
    # the only p-tie on its VSS rail is tap_a's, x 0.11 to 0.85 and y -0.15 to 0.15:
    # sqrt((11.52 - 0.85)^2 + (1.19 - 0.15)^2) = sqrt(113.8489 + 1.0816) = 10.7206 um.
    # Its PMOS is near tap_b's n-tie in the FS row that shares VDD: sqrt(2.03^2 + 1.40^2) = 2.466 um.
    found = measure(TWO_ROWS)
    assert (found.cell, found.kind) == ("inv_a", "NMOS")
    assert found.distance == pytest.approx(10.7206, abs=1e-4)
    assert (found.x, found.y) == pytest.approx((11.52, 1.19))


def test_tie_of_the_row_sharing_the_rail_counts(tmp_path):
    # without tap_b the PMOS has only tap_a's n-tie: sqrt(10.67^2 + (3.21 - 1.81)^2) = 10.7615 um
    text = TWO_ROWS.read_text().replace("COMPONENTS 3 ;", "COMPONENTS 2 ;")
    text = text.replace("    - tap_b tap_1 + PLACED ( 12000 3360 ) FS ;\n", "")
    path = tmp_path / "one_tap.def"
    path.write_text(text)
    found = measure(path)
    assert (found.cell, found.kind) == ("inv_a", "PMOS")
    assert found.distance == pytest.approx(math.hypot(10.67, 1.40), abs=1e-6)


def test_tie_of_the_row_across_the_other_rail_does_not_count(tmp_path):
    # an FS row at y 3.36 has its VSS at 6.72, so its p-tie serves nothing in the N row below
    path = write_def(tmp_path, ["inv inv_1 + PLACED ( 0 0 ) N", "tap tap_1 + PLACED ( 1440 3360 ) FS"])
    with pytest.raises(TieError, match="NMOS has no tie on its rail"):
        measure(path)


@pytest.mark.parametrize("x, passes", [(19360, True), (19365, False)])
def test_just_past_the_limit(tmp_path, x, passes):
    # the PMOS end at x + 1.44 um and 1.40 um below the n-tie: 19.9991 um and 20.0040 um
    path = write_def(tmp_path, ["tap tap_1 + PLACED ( 0 0 ) N", f"inv inv_1 + PLACED ( {x} 0 ) N"])
    found = measure(path)
    assert (found.distance <= ties.LIMIT) is passes
    assert abs(found.distance - ties.LIMIT) < 0.005
    assert (ties.main([str(path)]) == 0) is passes


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_distances_in_either_order(tmp_path, order):
    components = ["near inv_1 + PLACED ( 4800 0 ) N", "far inv_1 + PLACED ( 9600 0 ) N",
                  "tap tap_1 + PLACED ( 0 0 ) N"][::order]
    assert measure(write_def(tmp_path, components)).cell == "far"


@pytest.mark.parametrize("order", [1, -1])
def test_nearer_of_two_ties_in_either_order(tmp_path, order):
    # ties at 0 and 20.16 um, flipped FN on the right; inv_1 at 15.36 is nearer the right tie
    components = ["left tap_1 + PLACED ( 0 0 ) N", "right tap_1 + PLACED ( 20160 0 ) FN",
                  "inv inv_1 + PLACED ( 15360 0 ) N"][::order]
    found = measure(write_def(tmp_path, components))
    assert found.x == pytest.approx(15.36)
    assert found.distance == pytest.approx(math.hypot(20.16 + 0.11 - 15.36, 1.40))


def test_worst_point_between_two_ties(tmp_path):
    # a flop between ties at 0 and 30 um: the worst point is midway between the tie edges
    components = ["left tap_1 + PLACED ( 0 0 ) N", "right tap_1 + PLACED ( 30000 0 ) N",
                  "flop tgff_1 + PLACED ( 9600 0 ) N"]
    found = measure(write_def(tmp_path, components))
    middle = (0.85 + 30.11) / 2
    assert found.x == pytest.approx(middle)
    assert found.distance == pytest.approx(math.hypot(middle - 0.85, 1.40))


def test_flipped_cell_takes_its_rails_from_the_row(tmp_path):
    # S places VDD at the bottom and mirrors x; the PMOS far edge is then 3.36 - 1.81 above y
    components = ["tap tap_1 + PLACED ( 0 3360 ) FS", "inv inv_1 + PLACED ( 960 3360 ) S"]
    found = measure(write_def(tmp_path, components))
    assert found.kind == "PMOS"
    assert found.y == pytest.approx(3.36 + 3.36 - 1.81)
    assert found.distance == pytest.approx(math.hypot(0.96 + 1.44 - 0.85, 1.40))


def test_missing_def_fails(tmp_path):
    with pytest.raises(TieError, match="no DEF"):
        measure(tmp_path / "absent.def")
    assert ties.main([str(tmp_path / "absent.def")]) == 1


@pytest.mark.parametrize("text, message", [
    ("VERSION 5.8 ;\nCOMPONENTS 1 ;\n - tap tap_1 + PLACED ( 0 0 ) N ;\nEND COMPONENTS\n", "no UNITS"),
    ("UNITS DISTANCE MICRONS 1000 ;\n", "no COMPONENTS"),
    ("UNITS DISTANCE MICRONS 1000 ;\nCOMPONENTS 2 ;\n - tap tap_1 + PLACED ( 0 0 ) N ;\nEND COMPONENTS\n",
     "says 2, but 1"),
    ("UNITS DISTANCE MICRONS 1000 ;\nCOMPONENTS 1 ;\n - tap tap_1 + PLACED ( 0 zero ) N ;\nEND COMPONENTS\n",
     "not placed"),
    ("UNITS DISTANCE MICRONS 1000 ;\nCOMPONENTS 1 ;\n tap tap_1 + PLACED ( 0 0 ) N ;\nEND COMPONENTS\n",
     "unparsed component"),
    ("UNITS DISTANCE MICRONS 1000 ;\nCOMPONENTS 1 ;\n - tap tap_1 + UNPLACED ;\nEND COMPONENTS\n", "not placed"),
    ("UNITS DISTANCE MICRONS 1000 ;\nCOMPONENTS 1 ;\n - tap tap_1 + PLACED ( 0 0 ) E ;\nEND COMPONENTS\n",
     "placed E"),
    ("UNITS DISTANCE MICRONS 1000 ;\nCOMPONENTS 1 ;\n - x nand_1 + PLACED ( 0 0 ) N ;\nEND COMPONENTS\n",
     "no LEF for nand_1"),
    ("UNITS DISTANCE MICRONS 1000 ;\nCOMPONENTS 1 ;\n - tap tap_1 + PLACED ( 0 0 ) N ;\nEND COMPONENTS\n",
     "places no device"),
])
def test_garbled_def_fails(tmp_path, text, message):
    path = tmp_path / "garbled.def"
    path.write_text(text)
    with pytest.raises(TieError, match=message):
        measure(path)
    assert ties.main([str(path)]) == 1


def test_cell_with_no_tie_fails(tmp_path):
    with pytest.raises(TieError, match="no tie on its rail"):
        measure(write_def(tmp_path, ["inv inv_1 + PLACED ( 0 0 ) N"]))
