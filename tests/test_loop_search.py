"""The search's walk over area classes, with the evaluator replaced by a quick stand-in that logs."""

import io
import json
import shutil

import pytest

from hatch_sizer.loop import evaluate as E
from hatch_sizer.loop import log
from hatch_sizer.loop import search as Q


def figures(dq, energy):
    return {corner: {"dq_ps": dq, "energy_fj": energy} for corner in E.CORNERS}


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """Logged stand-in figures: tgff_1 at 400 ps and 20 fJ; a flop's D-to-Q falls with wn_in, and a
    vector meets the aims when wn_in is at least the threshold."""
    monkeypatch.setattr(log, "LOOP", tmp_path / "loop")
    monkeypatch.setattr(E, "cell_fingerprint", lambda cell: "f" * 64)
    state = {"threshold": 99.0, "mismatch": "pass", "simulated": [], "mismatched": []}

    def evaluate(jobs, workers=1, seed=E.SEED, base=None, out=None):
        results = []
        for cell, label, vector, reason in jobs:
            with log.Log(cell, "f" * 64, log.LOOP / cell) as opened:
                done = opened.done()
                key = log.vector_key(vector)
                if key in done:
                    results.append(done[key])
                    continue
                if cell == "tgff_1":
                    found = figures(400.0, 20.0)
                else:
                    if state.get("stop_after") is not None and len(state["simulated"]) == state["stop_after"]:
                        raise KeyboardInterrupt
                    state["simulated"].append(vector)
                    ratio = 1.5 if vector["wn_in"] >= state["threshold"] else 2.0 - vector["wn_in"] / 10
                    found = figures(400.0 * ratio, 10.0)
                results.append(opened.append({"step": "evaluate", "label": label, "vector": vector,
                                              "result": "pass", "figures": found, "area_um2": 1.0}))
        return results

    def mismatch(cell, label, vector, reason, samples=30, seed=1, base=None, out=None):
        state["mismatched"].append(vector)
        return {"result": state["mismatch"]}

    monkeypatch.setattr(E, "evaluate", evaluate)
    monkeypatch.setattr(E, "mismatch", mismatch)
    return state


def run(cell="acff_1", budget=12, seed=3):
    out = io.StringIO()
    summary = Q.Search(cell, budget, 2, seed, out).run()
    return summary, out.getvalue()


def test_a_fixed_seed_gives_the_same_first_ten_vectors(stand_in):
    run(budget=10)
    first = list(stand_in["simulated"])
    stand_in["simulated"].clear()
    log.LOOP.joinpath("acff_1", log.LOG).unlink()
    run(budget=10)
    assert first == stand_in["simulated"] and len(first) == 10


def test_the_start_is_evaluated_first(stand_in):
    run(budget=3)
    search = Q.Search("acff_1", 1, 1, 1)
    assert stand_in["simulated"][0] == search.start


def test_a_budget_of_n_evaluates_exactly_n_new_candidates(stand_in):
    summary, _ = run(budget=17)
    assert summary["evaluated"] == summary["new"] == 17 == len(stand_in["simulated"])
    assert len(log.read(log.LOOP / "acff_1" / log.LOG)) == 17


def test_a_resumed_run_continues_from_the_log(stand_in):
    run(budget=14)
    whole = list(stand_in["simulated"])
    log.LOOP.joinpath("acff_1", log.LOG).unlink()
    stand_in["simulated"].clear()
    stand_in["stop_after"] = 6
    with pytest.raises(KeyboardInterrupt):
        run(budget=14)
    stand_in["stop_after"] = None
    summary, _ = run(budget=14)
    assert (summary["evaluated"], summary["new"]) == (14, 8)
    assert stand_in["simulated"] == whole
    entries = log.read(log.LOOP / "acff_1" / log.LOG)
    assert len(entries) == 14 and len({log.vector_key(e["vector"]) for e in entries}) == 14


def test_a_class_stops_at_a_candidate_that_meets_the_aims_and_its_samples(stand_in):
    stand_in["threshold"] = 0.9
    summary, _ = run(budget=60)
    assert summary["winner"] is not None and summary["winner"]["dq_ratio"] <= Q.AIM["dq_ratio"]
    assert stand_in["mismatched"][-1] == summary["winner"]["vector"]
    assert summary["evaluated"] < 60


def test_failing_samples_let_the_class_go_on(stand_in):
    stand_in["threshold"] = 0.9
    stand_in["mismatch"] = "fail"
    summary, _ = run(budget=30)
    assert summary["winner"] is None and len(stand_in["mismatched"]) >= 1
    assert summary["evaluated"] == 30


def test_the_reference_is_not_resized():
    with pytest.raises(Q.SearchError, match="reference"):
        Q.Search("tgff_1", 10, 1, 1)


def test_budget_and_workers_must_be_positive():
    with pytest.raises(Q.SearchError):
        Q.Search("acff_1", 0, 1, 1)
    with pytest.raises(Q.SearchError):
        Q.Search("acff_1", 5, 0, 1)


def test_the_summary_names_its_run(stand_in):
    summary, _ = run(budget=5, seed=7)
    written = json.loads((log.LOOP / "acff_1" / Q.SUMMARY).read_text())
    assert written == summary
    assert written["command"] == "python3 -m hatch_sizer.loop search acff_1 --budget 5 --workers 2 --seed 7"
    assert [c["sites"] for c in written["classes"]] and written["start"]["vector"]


def test_the_exploratory_walk_takes_the_classes_past_the_start(stand_in):
    out = io.StringIO()
    summary = Q.Search("acff_1", 8, 2, 3, out, past=2).run()
    start_sites = Q.sites("acff_1", Q.Search("acff_1", 1, 1, 1).start)
    assert [c["sites"] for c in summary["classes"]][0] == start_sites + 1
    assert summary["exploratory"] is True and summary["command"].endswith("--past 2")
    assert (log.LOOP / "acff_1" / Q.SUMMARY_PAST).is_file() and not (log.LOOP / "acff_1" / Q.SUMMARY).exists()
    for vector in stand_in["simulated"][1:]:
        assert Q.sites("acff_1", vector) in (start_sites + 1, start_sites + 2)


def test_the_winner_goes_to_sizes_toml_only_when_signoff_sim_meets_every_row(stand_in, monkeypatch, tmp_path):
    from hatch_sizer.loop import select, verify
    from hatch_sizer.build import Cell
    stand_in["threshold"] = 0.9
    monkeypatch.setattr(Q, "Cell", lambda cell: type("C", (), {"folder": tmp_path / cell, "plan": Cell(cell).plan})())
    for cell in ("acff_1", "tgff_1"):
        shutil.copytree(Cell(cell).folder, tmp_path / cell)
    verdicts = iter([["acff_1_write: missed 0.5"], []])
    monkeypatch.setattr(verify, "verify", lambda cell, vector, jobs, out=None: next(verdicts))
    monkeypatch.setattr(select, "ranked", lambda entries, reference, bounds: [
        {"label": "first", "vector": {"wn_in": 1.0}}, {"label": "second", "vector": {"wn_in": 1.1}}])
    summary = Q.Search("acff_1", 60, 2, 3).run()
    assert summary["committed"]["label"] == "second"
    written = (tmp_path / "acff_1" / "sizes.toml").read_text()
    assert written.startswith("# generated by python3 -m hatch_sizer.loop search acff_1 --budget 60")
    assert "wn_in = 1.10" in written
