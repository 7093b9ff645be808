"""Pin access: the Metal2 landing that a cell leaves the router on each pin (hatch_sizer.layout.lef).

tests/cases/access/crowded_pin.lef is a 3-site cell with input A on the crossing of Metal2 track 1
(x 0.72) and Metal1 track 4 (y 1.68), and two Metal2 wires of other nets across that track at
y 0.95..1.15 and 2.29..2.49. The free track between them, Mn.b (0.21 um) kept from each, runs from
1.36 to 2.08: 0.72 um, exactly the 0.72 um that M2.d (0.144 um2 at 0.20 um width) asks."""

from pathlib import Path

import pytest

from hatch_sizer.layout.lef import LANDING, LefError, access_points, pins_without_access

CASES = Path(__file__).resolve().parent / "cases" / "access"
ROOT = Path(__file__).resolve().parent.parent
CROWDED = (CASES / "crowded_pin.lef").read_text()
WIDTH = 1.44


def test_landing_length_is_the_worked_value():
    assert LANDING == pytest.approx(0.72)
    assert access_points(CROWDED, WIDTH, "A") == [(0.72, 1.68, 0.72, True)]
    assert pins_without_access(CROWDED, WIDTH) == []


def test_wire_5_nm_closer_leaves_no_access():
    text = CROWDED.replace("RECT 0.2 2.29 1.3 2.49 ;", "RECT 0.2 2.285 1.3 2.49 ;")
    assert access_points(text, WIDTH, "A") == [(0.72, 1.68, 0.715, True)]
    assert pins_without_access(text, WIDTH) == ["A (0.715 um of Metal2 track, 0.72 needed)"]


def test_wire_just_outside_the_reach_of_the_track_does_not_count():
    # a vertical wire whose left edge is 0.21 um from the landing's right edge (0.82) leaves the track free
    text = CROWDED.replace("RECT 0.2 2.29 1.3 2.49 ;", "RECT 1.03 1.0 1.23 2.4 ;")
    assert access_points(text, WIDTH, "A")[0][2] == pytest.approx(3.36 - 1.36)
    text = CROWDED.replace("RECT 0.2 2.29 1.3 2.49 ;", "RECT 1.025 1.0 1.225 2.4 ;")
    assert access_points(text, WIDTH, "A")[0][2] == 0.0


def test_best_of_two_crossings_in_either_order():
    # A over Metal1 tracks 2 and 4 (y 0.84 and 1.68), with a wire of another net between them at
    # y 1.20..1.40: 0.99 um of track below it (0 to 1.20 - 0.21) and 0.47 above (1.61 to 2.29 - 0.21)
    lower, upper = "RECT 0.575 0.735 0.865 0.945 ;", "RECT 0.575 1.575 0.865 1.785 ;"
    split = CROWDED.replace("RECT 0.2 0.95 1.3 1.15 ;", "RECT 0.2 1.2 1.3 1.4 ;")
    for first, second in ((lower, upper), (upper, lower)):
        text = split.replace(upper, f"{first}\n        {second}")
        points = access_points(text, WIDTH, "A")
        assert sorted(point.landing for point in points) == [0.47, 0.99]
        assert pins_without_access(text, WIDTH) == []
    # the worse crossing alone fails
    assert pins_without_access(split, WIDTH) == ["A (0.470 um of Metal2 track, 0.72 needed)"]


def own_landing(rect: str) -> str:
    tight = CROWDED.replace("RECT 0.2 2.29 1.3 2.49 ;", "RECT 0.2 2.2 1.3 2.49 ;")
    return tight.replace("        RECT 0.575 1.575 0.865 1.785 ;\n",
                         f"        RECT 0.575 1.575 0.865 1.785 ;\n      LAYER Metal2 ;\n        {rect}\n")


def test_own_landing_of_m2d_gives_access():
    # 0.72 by 0.20 um = 0.144 um2 over the crossing, where the free track is only 0.63 um
    assert access_points(own_landing("RECT 0.36 1.58 1.08 1.78 ;"), WIDTH, "A") == [(0.72, 1.68, float("inf"), True)]
    assert pins_without_access(own_landing("RECT 0.36 1.58 1.08 1.78 ;"), WIDTH) == []


def test_own_landing_under_m2d_does_not():
    text = own_landing("RECT 0.365 1.58 1.08 1.78 ;")
    assert pins_without_access(text, WIDTH) == ["A (0.630 um of Metal2 track, 0.72 needed)"]


def test_own_landing_of_two_joined_pieces_counts_whole():
    text = own_landing("RECT 0.36 1.58 0.72 1.78 ;\n        RECT 0.62 1.58 1.08 1.78 ;")
    assert pins_without_access(text, WIDTH) == []


def test_via2_pad_just_clear_of_a_strap_beside_the_track():
    # The Via2 pad on the crossing spans x 0.615..0.825 and y 1.535..1.825. A strap of another net from
    # x 1.035 keeps Mn.b (0.21 um) from it; from x 1.03 it is 5 nm short, though the 0.20 um landing
    # (to x 0.82) still keeps Mn.b.
    clear = CROWDED.replace("RECT 0.2 2.29 1.3 2.49 ;", "RECT 0.2 2.29 1.3 2.49 ;\n      RECT 1.035 0.3 1.235 3.0 ;")
    assert access_points(clear, WIDTH, "A") == [(0.72, 1.68, 0.72, True)]
    assert pins_without_access(clear, WIDTH) == []
    short = clear.replace("RECT 1.035 0.3 1.235 3.0 ;", "RECT 1.03 0.3 1.23 3.0 ;")
    assert access_points(short, WIDTH, "A") == [(0.72, 1.68, 0.72, False)]
    assert pins_without_access(short, WIDTH) == ["A (no crossing with a landing leaves Mn.b around a Via2 pad)"]


def test_via2_pad_corner_to_corner():
    # a wire whose corner lies 0.15 um right and 0.15 um above the pad's corner: 0.212 um apart, clear;
    # 0.145 um each way: 0.205 um, too close
    base = CROWDED.replace("RECT 0.2 2.29 1.3 2.49 ;", "RECT 0.2 2.29 0.3 2.49 ;")
    clear = base.replace("RECT 0.2 2.29 0.3 2.49 ;", "RECT 0.2 2.29 0.3 2.49 ;\n      RECT 0.975 1.975 1.3 2.2 ;")
    assert access_points(clear, WIDTH, "A")[0].via2 is True
    close = clear.replace("RECT 0.975 1.975 1.3 2.2 ;", "RECT 0.97 1.97 1.3 2.2 ;")
    assert access_points(close, WIDTH, "A")[0].via2 is False


def test_missing_pin_fails():
    with pytest.raises(LefError, match="no pin B"):
        access_points(CROWDED, WIDTH, "B")


def test_garbled_rect_fails():
    with pytest.raises(LefError, match="RECT"):
        pins_without_access(CROWDED.replace("RECT 0.2 0.95 1.3 1.15 ;", "RECT 0.2 0.95 1.3 ;"), WIDTH)
    with pytest.raises(LefError, match="lower left"):
        pins_without_access(CROWDED.replace("RECT 0.2 0.95 1.3 1.15 ;", "RECT 1.3 1.15 0.2 0.95 ;"), WIDTH)


def test_empty_lef_fails():
    with pytest.raises(LefError, match="no PIN"):
        pins_without_access("VERSION 5.8 ;\nMACRO empty\nEND empty\n", WIDTH)


@pytest.mark.parametrize("cell, width", [("inv_1", 1.44), ("tgff_1", 11.04), ("acff_1", 9.12), ("acssff_1", 9.12)])
def test_committed_cells_leave_a_landing_on_every_pin(cell, width):
    assert pins_without_access((ROOT / "lef" / f"{cell}.lef").read_text(), width) == []


def test_flops_before_the_landing_were_short():
    """acff_1 as committed at d0c883c, before D got its own landing and the LEF its pins' Metal2: the
    free track on D (0.61 um) and CLK (0.565 um, its own Metal2 then an obstruction) that design review
    row 21 gives. acssff_1 of that commit had the same, and its strap of mb 0.31 um from the CLK track."""
    text = (CASES / "acff_1_d0c883c.lef").read_text()
    assert pins_without_access(text, 9.12) == ["D (0.610 um of Metal2 track, 0.72 needed)",
                                                "CLK (0.565 um of Metal2 track, 0.72 needed)"]


def test_acssff_1_before_the_landing_had_no_room_for_a_via2_either():
    text = (CASES / "acssff_1_d0c883c.lef").read_text()
    clock = access_points(text, 9.12, "CLK")
    assert [(p.landing, p.via2) for p in clock] == [(0.565, False), (0.565, False)]
    assert pins_without_access(text, 9.12) == ["D (0.610 um of Metal2 track, 0.72 needed)",
                                                "CLK (0.565 um of Metal2 track, 0.72 needed)"]
