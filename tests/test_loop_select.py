"""The loop's selector on hand-written candidate logs."""

import json
from pathlib import Path

import pytest

from hatch_sizer.loop import log, select as S
from hatch_sizer.loop.__main__ import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "loop"
LOG = CASES / "acff_1.jsonl"
REFERENCE_LOG = CASES / "tgff_1.jsonl"
REFERENCE = log.read(REFERENCE_LOG)[0]
BOUNDS = S.Bounds(dq_ratio=1.6, energy_ratio=0.75)
PRINT = "a" * 64


def candidate(label, sites, dq=(1.4, 1.4), energy=(0.6, 0.6), result="pass", vector=None):
    """An evaluate line with its ratios against REFERENCE at tt and ss."""
    figures = {corner: {"dq_ps": dq[index] * REFERENCE["figures"][corner]["dq_ps"],
                        "energy_fj": energy[index] * REFERENCE["figures"][corner]["energy_fj"]}
               for index, corner in enumerate(S.CORNERS)}
    return {"step": "evaluate", "cell": "acff_1", "label": label, "result": result, "rule": None,
            "fingerprint": PRINT, "sites": sites, "area_um2": round(sites * 0.48 * 3.36, 4),
            "vector": vector or {"wn_in": sites / 100, "wp_in": dq[0], "wp_write": energy[0]}, "figures": figures}


def mismatch(entry, result="pass", samples=30):
    passed = result == "pass"
    return {"step": "mismatch", "cell": "acff_1", "label": entry["label"], "result": result,
            "rule": None if passed else "hold1_ss", "fingerprint": PRINT, "samples": samples,
            "vector": entry["vector"], "valid": {"tt": {"passed": True}, "ss": {"passed": passed}}}


def checked(*entries):
    """The entries, each followed by its passing mismatch line."""
    return [line for entry in entries for line in (entry, mismatch(entry))]


def labels(entries):
    return [entry["label"] for entry in entries]


# bounds

@pytest.mark.parametrize("name, corner, value, refused", [
    ("dq", "tt", 1.601, True), ("dq", "tt", 1.599, False), ("dq", "ss", 1.601, True), ("dq", "ss", 1.599, False),
    ("energy", "tt", 0.751, True), ("energy", "tt", 0.749, False),
    ("energy", "ss", 0.751, True), ("energy", "ss", 0.749, False),
    ("dq", "ss", 1.6, False), ("energy", "tt", 0.75, False),
])
def test_each_bound_just_past_and_just_inside(name, corner, value, refused):
    ratios = {"dq": [1.4, 1.4], "energy": [0.6, 0.6]}
    ratios[name][S.CORNERS.index(corner)] = value
    entry = candidate("edge", 14, dq=ratios["dq"], energy=ratios["energy"])
    reason = S.qualifies(entry, REFERENCE, [mismatch(entry)], BOUNDS)
    if refused:
        assert reason and corner in reason and ("D-to-Q" if name == "dq" else "energy") in reason
    else:
        assert reason is None


def test_the_committed_bounds_are_read_from_the_limits():
    assert S.bounds("acff_1") == BOUNDS
    assert S.bounds("acssff_1") == BOUNDS


@pytest.mark.parametrize("text, message", [
    ('[[spec]]\nname = "acff_1_energy_ratio"\nmax = 0.75\n', "0 rows named acff_1_dq_ratio"),
    ('[[spec]]\nname = "acff_1_dq_ratio"\nmin = 1.6\n[[spec]]\nname = "acff_1_energy_ratio"\nmax = 0.75\n',
     "acff_1_dq_ratio has no positive max"),
    ('[[spec]]\nname = "acff_1_dq_ratio"\nmax = 1.6\n[[spec]]\nname = "acff_1_energy_ratio"\nmax = "low"\n',
     "acff_1_energy_ratio has no positive max"),
    ("[[spec]\n", "can't be read"),
])
def test_a_missing_row_or_bound_is_an_error(tmp_path, text, message):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(S.SelectError, match=message):
        S.bounds("acff_1", limits)


# the committed case log

def test_least_area_wins_in_either_order():
    entries = log.read(LOG)
    for ordered in (entries, entries[::-1]):
        winner = S.select(ordered, REFERENCE, BOUNDS)
        assert winner["label"] == "tie_energy_low", \
            f"the selector keeps a larger candidate: {winner['label']} of {winner['sites']} sites"


def test_the_case_log_is_refused_and_ranked_as_written():
    entries = log.read(LOG)
    found = {entry["label"]: S.qualifies(entry, REFERENCE, entries, BOUNDS) for entry in entries
             if entry["step"] == "evaluate"}
    assert found["dq_over_tt"].startswith("D-to-Q 1.6010 times tgff_1's at tt")
    assert found["dq_over_ss"].startswith("D-to-Q 1.6010 times tgff_1's at ss")
    assert found["energy_over_tt"].startswith("energy 0.7510 times tgff_1's at tt")
    assert found["energy_over_ss"].startswith("energy 0.7510 times tgff_1's at ss")
    assert found["no_mismatch"].startswith("no passing mismatch line")
    assert found["mismatch_fails"] == "the mismatch samples fail (hold1_ss)"
    assert found["write_fails"].startswith("not a passing evaluate line")
    order = labels(S.ranked(entries, REFERENCE, BOUNDS))
    assert order[:4] == ["tie_energy_low", "tie_energy_high", "tie_dq_low", "tie_dq_high"]
    assert set(order[4:8]) == {"dq_inside_tt", "dq_inside_ss", "energy_inside_tt", "energy_inside_ss"}
    assert order[8:] == ["large_last", "sizes"]


# order

@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_unequal_areas_in_both_orders(first, second):
    pair = [candidate("small", 15, dq=(1.55, 1.55), energy=(0.7, 0.7)), candidate("large", 16)]
    entries = checked(pair[first], pair[second])
    assert S.select(entries, REFERENCE, BOUNDS)["label"] == "small"
    assert labels(S.ranked(entries, REFERENCE, BOUNDS)) == ["small", "large"]


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_a_tie_in_area_goes_to_the_lower_worse_energy(first, second):
    # the winner has the higher D-to-Q and the higher energy at ss, so only the worse corner decides
    pair = [candidate("low", 15, dq=(1.5, 1.5), energy=(0.65, 0.68)),
            candidate("high", 15, dq=(1.2, 1.2), energy=(0.70, 0.60))]
    assert S.select(checked(pair[first], pair[second]), REFERENCE, BOUNDS)["label"] == "low"


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_a_tie_in_area_and_energy_goes_to_the_lower_worse_dq(first, second):
    pair = [candidate("low", 15, dq=(1.45, 1.3)), candidate("high", 15, dq=(1.2, 1.5))]
    assert S.select(checked(pair[first], pair[second]), REFERENCE, BOUNDS)["label"] == "low"


# no winner

def test_an_empty_log_has_no_winner():
    with pytest.raises(S.SelectError, match="no evaluate line"):
        S.select([], REFERENCE, BOUNDS)


def test_an_all_invalid_log_says_why():
    entries = [candidate("slow", 14, dq=(1.7, 1.5)), mismatch(candidate("slow", 14, dq=(1.7, 1.5))),
               candidate("lonely", 15), candidate("broken", 13, result="fail")]
    with pytest.raises(S.SelectError) as caught:
        S.select(entries, REFERENCE, BOUNDS)
    text = str(caught.value)
    assert "none of 3 candidates qualifies" in text
    assert text.index("broken") < text.index("slow") < text.index("lonely")
    assert "D-to-Q 1.7000 times tgff_1's at tt" in text and "no passing mismatch line" in text


@pytest.mark.parametrize("line", [
    lambda entry: mismatch(entry, result="fail"),
    lambda entry: mismatch(entry, samples=2),
    lambda entry: dict(mismatch(entry), fingerprint="c" * 64),
    lambda entry: dict(mismatch(entry), vector={"wn_in": 0.99}),
], ids=["failed", "two_samples", "other_sources", "other_vector"])
def test_a_candidate_needs_its_own_passing_mismatch_line(line):
    entry = candidate("one", 14)
    assert S.qualifies(entry, REFERENCE, [line(entry)], BOUNDS) is not None
    assert S.qualifies(entry, REFERENCE, [], BOUNDS) is not None
    assert S.qualifies(entry, REFERENCE, [mismatch(entry)], BOUNDS) is None


def test_a_missing_figure_or_corner_is_an_error():
    entry = candidate("one", 14)
    del entry["figures"]["ss"]["energy_fj"]
    with pytest.raises(S.SelectError, match="no positive energy_fj at ss"):
        S.ratios(entry, REFERENCE)
    short = dict(REFERENCE, figures={"tt": REFERENCE["figures"]["tt"]})
    with pytest.raises(S.SelectError, match="tgff_1 sizes has no figures at ss"):
        S.select(checked(candidate("two", 14)), short, BOUNDS)


def test_a_log_of_two_fingerprints_is_refused():
    entries = checked(candidate("one", 14)) + [dict(candidate("two", 15), fingerprint="c" * 64)]
    with pytest.raises(S.SelectError, match="2 fingerprints"):
        S.select(entries, REFERENCE, BOUNDS)


def test_the_reference_must_be_a_passing_tgff_1_line():
    with pytest.raises(S.SelectError, match="passing evaluate line of tgff_1"):
        S.select(checked(candidate("one", 14)), candidate("one", 14), BOUNDS)


# command line

def test_the_command_prints_the_winner(capsys):
    assert main(["select", "acff_1", "--log", str(LOG), "--reference", str(REFERENCE_LOG)]) == 0
    out = capsys.readouterr().out
    assert "tie_energy_low, 15 sites, 24.19 um2" in out
    assert "ss: D-to-Q 1.450, energy 0.660" in out and "wp_in=0.9" in out


def test_a_garbled_line_exits_2_with_its_number(tmp_path, capsys):
    lines = LOG.read_text().splitlines(keepends=True)
    garbled = tmp_path / "candidates.jsonl"
    garbled.write_text("".join(lines[:2]) + lines[2][:60] + "\n" + "".join(lines[3:]))
    assert main(["select", "acff_1", "--log", str(garbled), "--reference", str(REFERENCE_LOG)]) == 2
    assert f"{garbled}:3: not a JSON line" in capsys.readouterr().err


def test_a_missing_reference_exits_non_zero(tmp_path, capsys):
    other = tmp_path / "tgff_1.jsonl"
    entry = json.loads(REFERENCE_LOG.read_text())
    other.write_text(json.dumps(dict(entry, vector=dict(entry["vector"], wn_out=0.5))) + "\n")
    assert main(["select", "acff_1", "--log", str(LOG), "--reference", str(other)]) == 1
    assert "no passing evaluate line of tgff_1's sizes.toml" in capsys.readouterr().err
    assert main(["select", "acff_1", "--log", str(LOG), "--reference", str(tmp_path / "none.jsonl")]) == 2
    assert "no candidate log" in capsys.readouterr().err


def test_no_winner_exits_1(tmp_path, capsys):
    refused = tmp_path / "candidates.jsonl"
    refused.write_text("".join(line for line in LOG.read_text().splitlines(keepends=True)
                               if '_over_' in line))
    assert main(["select", "acff_1", "--log", str(refused), "--reference", str(REFERENCE_LOG)]) == 1
    assert "none of 4 candidates qualifies" in capsys.readouterr().err
