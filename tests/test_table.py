"""The results table of doc/characterisation.rst against the committed Liberty."""

import shutil
from pathlib import Path

import pytest

from hatch_sizer.characterise import table
from hatch_sizer.characterise.liberty import LibertyError, read_library
from hatch_sizer.characterise.table import TableError

ROOT = Path(__file__).resolve().parent.parent
DOCUMENT = ROOT / "doc" / "characterisation.rst"


def test_document_agrees_with_the_library():
    assert table.main([str(DOCUMENT), "--check"]) == 0


def test_acff_1_setup_rise_is_its_table_value_at_100_ps():
    # lib/hatch_tt.lib, acff_1 D setup_rising rise_constraint, row D slew 0.1, column CLK slew 0.1
    cell = read_library(ROOT / "lib" / "hatch_tt.lib").cells["acff_1"]
    value = cell.arc("D", "CLK", "setup_rising").tables["rise_constraint"].values[1][1]
    row = table.cell_row(cell, "tt")
    assert row.figures[2] == f"{value * 1000:.1f}"
    assert row.figures[6] == f"{cell.pins['CLK'].capacitance * 1000:.2f}"


def test_changed_figure_is_caught(tmp_path):
    text = DOCUMENT.read_text()
    row = table.rows()[1]
    old = f"   * - {row.cell}\n     - {row.corner}\n     - {row.figures[0]}\n"
    assert old in text
    document = tmp_path / "characterisation.rst"
    document.write_text(text.replace(old, old[:-1] + "1\n"))
    assert table.main([str(document), "--check"]) == 1
    assert table.main([str(document)]) == 0
    assert document.read_text() == text


def test_index_point_off_the_table_fails():
    cell = read_library(ROOT / "lib" / "hatch_tt.lib").cells["acff_1"]
    grid = cell.arc("Q", "CLK", "rising_edge").tables["cell_rise"]
    assert table.at(grid, 0.01, 0.005, "acff_1") == grid.values[0][2]
    with pytest.raises(TableError, match="no index point"):
        table.at(grid, 0.011, 0.005, "acff_1")


def test_document_without_markers_fails(tmp_path):
    document = tmp_path / "plain.rst"
    document.write_text("Results\n=======\n")
    assert table.main([str(document), "--check"]) == 1
    with pytest.raises(TableError, match="no generated table"):
        table.replace(DOCUMENT.read_text().replace(table.END, ""), "")


def test_missing_or_garbled_library_fails(tmp_path):
    folder = tmp_path / "lib"
    folder.mkdir()
    shutil.copy(ROOT / "lib" / "hatch_tt.lib", folder)
    with pytest.raises(LibertyError, match="no such Liberty file"):
        table.rows(folder)
    shutil.copy(ROOT / "lib" / "hatch_ss.lib", folder)
    garbled = folder / "hatch_ss.lib"
    garbled.write_text(garbled.read_text().replace("cell (acssff_1)", "cell (acssff_9)"))
    with pytest.raises(TableError, match="no cell acssff_1"):
        table.rows(folder)
    assert table.main([str(DOCUMENT), "--check", "--lib", str(folder)]) == 1
