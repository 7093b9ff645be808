import json
from pathlib import Path

import pytest

from hatch_sizer.characterise import liberty
from hatch_sizer.characterise.liberty import LibertyError

CASES = Path(__file__).resolve().parent / "cases" / "liberty"
CELL = "sg13g2_dfrbp_1"


def library(tmp_path: Path, edit=None) -> Path:
    data = json.loads((CASES / "tt" / f"{CELL}.json").read_text())
    if edit:
        edit(data)
    path = tmp_path / "char" / "tt" / f"{CELL}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(data))
    out = tmp_path / "kit_tt.lib"
    out.write_text(liberty.write_library("tt", [path], "kit"))
    return out


def timing(data: dict, timing_type: str, pin: str = "Q") -> dict:
    return next(arc for arc in data["timing"] if (arc["timing_type"], arc["pin"]) == (timing_type, pin))


def test_reset_flop_reads_back_with_only_its_tables(tmp_path):
    read = liberty.read_library(library(tmp_path))
    assert read.name == "kit_tt"
    flop = read.cell(CELL)
    assert flop.ff == {"names": "IQ, IQN", "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}
    assert (flop.pins["Q"].function, flop.pins["Q_N"].function) == ("IQ", "IQN")
    expected = {
        ("Q", "CLK", "rising_edge"): ("non_unate", set(liberty.DELAY_TABLES)),
        ("Q_N", "CLK", "rising_edge"): ("non_unate", set(liberty.DELAY_TABLES)),
        ("Q", "RESET_B", "clear"): ("positive_unate", {"cell_fall", "fall_transition"}),
        ("Q_N", "RESET_B", "preset"): ("negative_unate", {"cell_rise", "rise_transition"}),
        ("D", "CLK", "setup_rising"): (None, set(liberty.CONSTRAINT_TABLES)),
        ("D", "CLK", "hold_rising"): (None, set(liberty.CONSTRAINT_TABLES)),
        ("RESET_B", "CLK", "recovery_rising"): (None, {"rise_constraint"}),
        ("RESET_B", "CLK", "removal_rising"): (None, {"rise_constraint"}),
    }
    assert {(arc.pin, arc.related_pin, arc.timing_type): (arc.timing_sense, set(arc.tables))
            for arc in flop.arcs} == expected
    assert "CLK & D & RESET_B & Q & !Q_N" in flop.leakage
    assert flop.pins["RESET_B"].capacitance > 0


def drop_arc(timing_type: str, pin: str):
    def edit(data):
        data["timing"].remove(timing(data, timing_type, pin))
    return edit


def drop_table(data):
    del timing(data, "clear")["cell_fall"]


def clear_by_output(data):
    data["flop"]["clear"] = "!Q_N"


def leakage_of_unknown_pin(data):
    data["leakage"][0]["when"] = "!CLK & !SET_B"


@pytest.mark.parametrize("edit, message", [
    (drop_arc("clear", "Q"), "no clear arc from RESET_B to Q$"),
    (drop_arc("preset", "Q_N"), "no preset arc from RESET_B to Q_N"),
    (drop_arc("recovery_rising", "RESET_B"), "no recovery_rising arc from CLK to RESET_B"),
    (drop_arc("removal_rising", "RESET_B"), "no removal_rising arc from CLK to RESET_B"),
    (drop_table, "no cell_fall table"),
    (clear_by_output, "clear names a pin that is no input"),
    (leakage_of_unknown_pin, "names a pin that is no input or output"),
])
def test_garbled_reset_flop_is_refused(tmp_path, edit, message):
    with pytest.raises(LibertyError, match=message):
        library(tmp_path, edit)
