from pathlib import Path

import pytest

from hatch_sizer.layout.lef import LefError, pins_off_grid

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("cell, width", [("inv_1", 1.44), ("tap_1", 0.96)])
def test_committed_pins_cover_a_crossing(cell, width):
    assert pins_off_grid((ROOT / "lef" / f"{cell}.lef").read_text(), width) == []


def test_pin_between_tracks_is_reported():
    # A moved to x 0.40..0.60, y 1.30..1.60: between Metal2 tracks 0.24 and 0.72 and Metal1 tracks 1.26 and 1.68
    assert pins_off_grid((CASES / "inv_1_pin_off_grid.lef").read_text(), 1.44) == ["A"]


def test_pin_just_reaching_a_crossing_passes():
    text = (CASES / "inv_1_pin_off_grid.lef").read_text().replace("RECT 0.4 1.3 0.6 1.6 ;", "RECT 0.4 1.26 0.72 1.6 ;")
    assert pins_off_grid(text, 1.44) == []
    text = text.replace("RECT 0.4 1.26 0.72 1.6 ;", "RECT 0.4 1.265 0.715 1.6 ;")
    assert pins_off_grid(text, 1.44) == ["A"]


def test_garbled_rect_fails():
    with pytest.raises(LefError, match="RECT"):
        pins_off_grid((CASES / "inv_1_garbled.lef").read_text(), 1.44)


def test_lef_without_pins_fails():
    with pytest.raises(LefError, match="no PIN"):
        pins_off_grid("VERSION 5.8 ;\nMACRO empty\nEND empty\n", 1.44)
