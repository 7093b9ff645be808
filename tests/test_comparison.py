"""The comparison of our flops with the kit's (hatch_sizer.comparison), on written bench logs."""

import shutil
from pathlib import Path

import pytest

from hatch_sizer import comparison
from hatch_sizer.comparison import ComparisonError

CASES = Path(__file__).resolve().parent / "cases" / "comparison"
ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def run_folder(tmp_path):
    """The written bench logs, named as signoff names its run logs."""
    for corner in ("tt", "ss"):
        (tmp_path / "run" / corner).mkdir(parents=True)
        shutil.copyfile(CASES / corner / "run.txt", tmp_path / "run" / corner / "run.log")
    return tmp_path / "run"


def test_figures_are_read_per_corner(run_folder):
    run = comparison.read_run(run_folder)
    assert comparison.figure(run, "tt", "acff_1", "c2q_rise_ps") == 110
    assert comparison.figure(run, "ss", "acff_1", "c2q_rise_ps") == 165
    assert comparison.figure(run, "tt", "sg13g2_dfrbp_1", "energy_fj") == pytest.approx(0.9 * 9 + 0.1 * 29)


def test_areas_from_the_lefs():
    assert comparison.our_area("acff_1") == pytest.approx(8.64 * 3.36)
    assert comparison.kit_area("sg13g2_dfrbpq_1", Path(__import__("os").environ["PDK_ROOT"])) == \
        pytest.approx(12.96 * 3.78)


def test_garbled_figure_fails():
    with pytest.raises(ComparisonError, match="not a number"):
        comparison.read_figures("acff_1_dq_ps = 7O0\n", "log")
    with pytest.raises(ComparisonError, match="is nan"):
        comparison.read_figures("acff_1_dq_ps = nan\n", "log")


def test_figure_printed_twice_with_two_values_fails():
    assert comparison.read_figures("acff_1_dq_ps = 1\nacff_1_dq_ps = 1\n", "log") == {"acff_1_dq_ps": 1.0}
    with pytest.raises(ComparisonError, match="printed twice"):
        comparison.read_figures("acff_1_dq_ps = 1\nacff_1_dq_ps = 2\n", "log")


def test_lines_of_other_names_are_passed_over():
    text = "delay = 1.0e-10\ndelay = 2.0e-10\nacff_1_dq_ps = 700\nx = garbled\n"
    assert comparison.read_figures(text, "log") == {"acff_1_dq_ps": 700.0}


def test_missing_figure_or_corner_fails(run_folder):
    log = run_folder / "ss" / "run.log"
    log.write_text(log.read_text().replace("acssff_1_hold_ps", "acssff_1_hold_xx"))
    run = comparison.read_run(run_folder)
    with pytest.raises(ComparisonError, match="no acssff_1_hold_ps"):
        comparison.render(run, {cell: 1.0 for cell in comparison.FLOPS})
    log.unlink()
    with pytest.raises(ComparisonError, match="no bench log"):
        comparison.read_run(run_folder)


def test_table_and_plot_are_written(tmp_path, run_folder):
    document = tmp_path / "flops.rst"
    document.write_text(f"Head\n\n{comparison.BEGIN}\n{comparison.END}\n\nTail\n")
    png = tmp_path / "energy.png"
    assert comparison.main([str(run_folder), "--doc", str(document), "--plot", str(png)]) == 0
    text = document.read_text()
    assert text.startswith("Head\n\n") and text.endswith("\n\nTail\n")
    tt = text[text.index(".. list-table:: tt"):text.index(".. list-table:: ss")]
    assert "   * - Figure\n     - tgff_1\n     - acff_1\n" in tt
    assert "   * - Area (um2)\n     - 37.09\n     - 29.03\n" in tt
    assert "   * - Clock-to-Q rise (ps)\n     - 100.0\n     - 110.0\n" in tt
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_document_without_markers_fails(tmp_path, run_folder):
    document = tmp_path / "flops.rst"
    document.write_text("no table here\n")
    assert comparison.main([str(run_folder), "--doc", str(document), "--plot", str(tmp_path / "e.png")]) == 1
