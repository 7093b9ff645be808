"""Reading signoff sim's row verdicts for the vector the loop would commit."""

from pathlib import Path

import pytest

from hatch_sizer.loop import verify as V

ROOT = Path(__file__).resolve().parent.parent
PRINTED = """flops tt: acff_1_dq_ps=700
row acff_1_dq_ratio, met: 1.55 (at most 1.6) at tt
row acff_1_energy_ratio, met: 0.6 (at most 0.75) at tt
row acff_1_dq_ratio_stretch, missed: 1.55 (at most 1.3) at tt
row acssff_1_dq_ratio, missed: 2.14 (at most 1.6) at tt
row acff_1_write, met: 0.99 (at least 0.9) in 30 samples
row acff_1_fall_hold, met: 0.002 (at most 0.1) at tt
Not a sign-off.
"""
EXPECTED = ("acff_1_dq_ratio", "acff_1_energy_ratio", "acff_1_write", "acff_1_fall_hold")


def test_every_own_row_met_passes():
    assert V.judge(PRINTED, "acff_1", EXPECTED) == []


def test_a_missed_row_of_the_cell_fails_and_others_do_not_count():
    printed = PRINTED.replace("row acff_1_dq_ratio, met: 1.55", "row acff_1_dq_ratio, missed: 1.61")
    assert V.judge(printed, "acff_1", EXPECTED) == ["acff_1_dq_ratio: missed 1.61 (at most 1.6) at tt"]


def test_a_row_not_printed_or_not_measured_fails():
    printed = PRINTED.replace("row acff_1_fall_hold, met: 0.002 (at most 0.1) at tt\n", "")
    printed = printed.replace("row acff_1_write, met:", "row acff_1_write, not measured:")
    problems = V.judge(printed, "acff_1", EXPECTED)
    assert any(p.startswith("acff_1_write: not measured") for p in problems)
    assert "acff_1_fall_hold: not printed" in problems


def test_a_row_printed_twice_is_an_error():
    with pytest.raises(V.VerifyError, match="twice"):
        V.rows(PRINTED + "row acff_1_write, met: 1.0\n")


def test_the_rows_of_the_three_benches_from_the_configuration():
    names = V.expected_rows("acff_1", ROOT / "signoff" / "hatch.toml")
    assert set(names) == set(EXPECTED)
