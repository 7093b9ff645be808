"""The loop's candidate log, its evaluator's steps and failures, and the rerun bench's post script."""

import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from hatch_sizer import flops, sim
from hatch_sizer.loop import evaluate as E
from hatch_sizer.loop import log, rerun, validity, worker as W
from hatch_sizer.loop.__main__ import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "loop"
FIGURES = ("c2q_rise_ps", "c2q_fall_ps", "setup_rise_ps", "setup_fall_ps", "hold_rise_ps", "hold_fall_ps", "hold_ps",
           "dq_ps", "dq_min_ps", "energy_fj", "energy0_fj", "energy100_fj", "clk_pin_ff", "d_pin_ff", "leak_nw")
START = {"acff_1": None}


def line(vector, result="pass", fingerprint="f" * 64, step="evaluate", **more):
    return json.dumps({"step": step, "cell": "acff_1", "label": "x", "vector": vector, "fingerprint": fingerprint,
                       "result": result, **more}) + "\n"


# candidate log

def test_log_appends_and_reads_back(tmp_path):
    with log.Log("acff_1", "a" * 64, tmp_path) as opened:
        opened.append({"step": "evaluate", "label": "one", "vector": {"wn_in": 0.3}, "result": "pass"})
        opened.append({"step": "evaluate", "label": "two", "vector": {"wn_in": 0.4}, "result": "error"})
    with log.Log("acff_1", "a" * 64, tmp_path) as opened:
        assert [entry["label"] for entry in opened.entries] == ["one", "two"]
        # an error line is tried again, a judged line is not
        assert list(opened.done()) == [log.vector_key({"wn_in": 0.3})]


@pytest.mark.parametrize("text, message", [
    (line({"wn_in": 0.3}) + "{not json\n", ":2: not a JSON line"),
    (line({"wn_in": 0.3}) + line({"wn_in": 0.4})[:40], ":2: the last line is cut short"),
    (line({"wn_in": 0.3}) + "\n" + line({"wn_in": 0.4}), ":2: empty line"),
    ('{"step": "evaluate", "cell": "acff_1"}\n', ":1: no label, vector, fingerprint, result"),
    (line({"wn_in": 0.3}, result="maybe"), ":1: unknown result 'maybe'"),
    (line({"wn_in": "wide"}), ":1: the vector is not a table of numbers"),
    ("[1, 2]\n", ":1: not a JSON object"),
])
def test_a_garbled_log_is_an_error_with_its_line_number(tmp_path, text, message):
    (tmp_path / log.LOG).write_text(text)
    with pytest.raises(log.LogError, match=message):
        log.Log("acff_1", "f" * 64, tmp_path).open()


def test_a_log_of_other_sources_is_moved_aside(tmp_path):
    (tmp_path / log.LOG).write_text(line({"wn_in": 0.3}, fingerprint="b" * 64))
    with log.Log("acff_1", "a" * 64, tmp_path) as opened:
        assert opened.entries == [] and opened.done() == {}
        assert opened.moved == tmp_path / f"candidates.{'b' * 16}.jsonl"
    assert not (tmp_path / log.LOG).exists()
    assert json.loads(opened.moved.read_text())["fingerprint"] == "b" * 64


def test_a_mixed_log_is_moved_aside_whole(tmp_path):
    (tmp_path / log.LOG).write_text(line({"wn_in": 0.3}, fingerprint="a" * 64) + line({"wn_in": 0.4}, fingerprint="b" * 64))
    with log.Log("acff_1", "a" * 64, tmp_path) as opened:
        assert opened.moved is not None and opened.entries == []


def test_one_run_at_a_time_holds_a_cell(tmp_path):
    with log.Log("acff_1", "a" * 64, tmp_path):
        with pytest.raises(log.LogError, match="another loop run holds"):
            log.Log("acff_1", "a" * 64, tmp_path).open()


def test_the_log_refuses_lines_of_another_cell(tmp_path):
    (tmp_path / log.LOG).write_text(line({"wn_in": 0.3}).replace('"acff_1"', '"acssff_1"'))
    with pytest.raises(log.LogError, match="holds lines of acssff_1"):
        log.Log("acff_1", "f" * 64, tmp_path).open()


def test_vector_keys_ignore_order_and_float_noise():
    assert log.vector_key({"a": 0.3, "b": 0.45}) == log.vector_key({"b": 0.4500000001, "a": 0.3})
    assert log.vector_key({"a": 0.3}) != log.vector_key({"a": 0.31})


def test_the_fingerprint_follows_every_source(tmp_path, monkeypatch):
    for name in ("hatch_sizer/loop/a.py", "cells/acff_1/layout.py", "kit/ihp-sg13g2/models/m.lib"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("one\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.setattr(log, "LOOP_SOURCES", ("hatch_sizer/loop/*.py",))
    monkeypatch.setattr(log, "GENERATOR", ())
    monkeypatch.setattr(log, "CELL_SOURCES", ("cells/{cell}/layout.py",))
    monkeypatch.setattr(log, "PARTS", ())
    monkeypatch.setattr(log, "MODELS", ("models/*.lib",))
    first = log.fingerprint("acff_1", {"clk_fall_ns": 1.0}, tmp_path)
    assert log.fingerprint("acff_1", {"clk_fall_ns": 1.0}, tmp_path) == first
    assert log.fingerprint("acff_1", {"clk_fall_ns": 1.5}, tmp_path) != first
    for name in ("hatch_sizer/loop/a.py", "cells/acff_1/layout.py", "kit/ihp-sg13g2/models/m.lib"):
        (tmp_path / name).write_text("two\n")
        changed = log.fingerprint("acff_1", {"clk_fall_ns": 1.0}, tmp_path)
        assert changed != first
        first = changed
    (tmp_path / "cells/acff_1/layout.py").unlink()
    with pytest.raises(log.LogError, match="nothing matches cells/acff_1/layout.py"):
        log.fingerprint("acff_1", {}, tmp_path)


def test_the_fingerprint_needs_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(log.LogError, match="PDK_ROOT is not set"):
        log.fingerprint("acff_1")


# netlist hash

def test_the_hash_covers_the_cells_subcircuit_only(tmp_path):
    body = ".subckt acff_1 D CLK Q VDD VSS\nX0 a b c d sg13_lv_nmos w=0.3u l=0.13u\n.ends acff_1\n"
    one = tmp_path / "one.spice"
    two = tmp_path / "two.spice"
    one.write_text("* extracted\n" + body + ".subckt inv_1 A Y VDD VSS\n.ends inv_1\n")
    two.write_text("* bench cells\n.subckt tgff_1 D CLK Q VDD VSS\n.ends tgff_1\n" + body)
    assert W.netlist_hash(one, "acff_1") == W.netlist_hash(two, "acff_1")
    two.write_text(body.replace("w=0.3u", "w=0.31u"))
    assert W.netlist_hash(one, "acff_1") != W.netlist_hash(two, "acff_1")
    with pytest.raises(W.WorkerError, match="no subcircuit acssff_1"):
        W.netlist_hash(one, "acssff_1")
    with pytest.raises(W.WorkerError, match="no netlist"):
        W.netlist_hash(tmp_path / "none.spice", "acff_1")


# evaluator steps, with the drawing and benches replaced where a test needs no real run

class FakeWorker:
    def __init__(self, root, cell="acff_1"):
        self.cell, self.name, self.root, self.prepared = cell, "w0", root, True
        self.views = root / "build"


@pytest.fixture
def quiet_benches(monkeypatch):
    monkeypatch.setattr(E.validity, "check", lambda cell, corner, netlist, folder, samples=0, seed=1:
                        validity.Validity(True, None, 1.0, 0.0, samples, None, 1.0))
    monkeypatch.setattr(E.measure, "measure", lambda cell, corner, netlist, folder: {name: 1.0 for name in FIGURES})


def test_a_vector_outside_the_space_is_a_logged_failure(tmp_path):
    entry = E.candidate(FakeWorker(tmp_path), "wide", {**start("acff_1"), "wn_in": 9.0})
    assert entry["result"] == "fail" and entry["rule"] == "space" and "wn_in" in entry["reason"]


def test_a_garbled_vector_file_is_a_logged_failure(tmp_path, capsys):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("wn_in = [\n")
    jobs = []
    from hatch_sizer.loop.__main__ import read_vectors
    jobs = read_vectors("acff_1", [garbled])
    assert jobs[0][2] is None and jobs[0][3]
    results = E.evaluate(jobs, 1, base=tmp_path / "loop")
    assert results[0]["result"] == "fail" and results[0]["rule"] == "vector"
    lines = log.read(tmp_path / "loop" / "acff_1" / log.LOG)
    assert lines[0]["rule"] == "vector" and lines[0]["vector"] is None


def test_drc_failure_is_a_logged_plan_bug(tmp_path, monkeypatch, quiet_benches):
    monkeypatch.setattr(E.build, "build_cell", lambda *args, **kwargs: {"sites": 19})
    work = FakeWorker(tmp_path)
    work.check = lambda: {"drc": {"status": "fail", "failing": ["acff_1: fail: M1.b 2 markers"]},
                          "lvs": {"status": "pass", "failing": []}}
    entry = E.candidate(work, "sizes", start("acff_1"))
    assert (entry["result"], entry["rule"]) == ("fail", "drc")
    assert entry["reason"].startswith("plan bug") and "M1.b" in entry["reason"]


def test_a_missing_tool_is_a_logged_error(tmp_path, monkeypatch, quiet_benches):
    monkeypatch.setattr(E.build, "build_cell", lambda *args, **kwargs: {"sites": 19})
    monkeypatch.setenv("PATH", str(tmp_path))
    work = W.Worker("acff_1", 0, tmp_path / "parts", tmp_path)
    work.prepared = True
    entry = E.candidate(work, "sizes", start("acff_1"))
    assert (entry["result"], entry["rule"]) == ("error", "tool")
    assert "signoff is not on PATH" in entry["reason"]


def test_a_failed_ngspice_run_is_a_logged_error(tmp_path, monkeypatch):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt acff_1 D CLK Q VDD VSS\n.ends acff_1\n")
    monkeypatch.setattr(E, "drawn", lambda work, label, vector, reason, entry: (netlist, W.netlist_hash(netlist, "acff_1")))

    def broken(*args, **kwargs):
        raise sim.SimError("ngspice failed on run.sp: timestep too small")
    monkeypatch.setattr(E.validity, "check", broken)
    entry = E.candidate(FakeWorker(tmp_path), "sizes", start("acff_1"))
    assert (entry["result"], entry["rule"]) == ("error", "ngspice")
    assert "timestep too small" in entry["reason"] and "figures" not in entry or entry["figures"] == {}


def test_a_write_failure_names_its_rule_and_corner(tmp_path, monkeypatch):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt acff_1 D CLK Q VDD VSS\n.ends acff_1\n")
    monkeypatch.setattr(E, "drawn", lambda work, label, vector, reason, entry: (netlist, W.netlist_hash(netlist, "acff_1")))
    monkeypatch.setattr(E.validity, "check", lambda cell, corner, *args, **kwargs: validity.Validity(
        corner == "tt", None if corner == "tt" else "write0", 1.0 if corner == "tt" else 0.42, 0.0, 0, None, 1.0))
    entry = E.candidate(FakeWorker(tmp_path), "sizes", start("acff_1"))
    assert (entry["result"], entry["rule"]) == ("fail", "write0_ss")
    assert entry["valid"]["tt"]["passed"] and not entry["valid"]["ss"]["passed"]


def test_a_netlist_changed_under_the_benches_is_caught(tmp_path, monkeypatch):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt acff_1 D CLK Q VDD VSS\n.ends acff_1\n")
    monkeypatch.setattr(E, "drawn", lambda work, label, vector, reason, entry: (netlist, "0" * 64))
    entry = E.candidate(FakeWorker(tmp_path), "sizes", start("acff_1"))
    assert (entry["result"], entry["rule"]) == ("error", "netlist")


def test_workers_must_be_positive():
    with pytest.raises(E.EvaluateError):
        E.evaluate([("acff_1", "sizes", start("acff_1"), None)], 0)


def start(cell):
    from hatch_sizer import space
    return space.read_vector(ROOT / "cells" / cell / "start.toml")


# rerun post script

def write_log(folder, cell, vector, figures, digest, fingerprint):
    (folder / cell).mkdir(parents=True, exist_ok=True)
    entry = {"step": "evaluate", "cell": cell, "label": "sizes", "vector": vector, "fingerprint": fingerprint,
             "result": "pass", "figures": figures, "netlist_sha256": digest}
    (folder / cell / log.LOG).write_text(json.dumps(entry) + "\n")


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A rerun run folder with the flops bench's figures replaced by fixed numbers."""
    run = tmp_path / "run"
    run.mkdir()
    (run / "cells.spice").write_text(".subckt acff_1 D CLK Q VDD VSS\nX0 a\n.ends acff_1\n"
                                     ".subckt acssff_1 D CLK Q VDD VSS\nX0 b\n.ends acssff_1\n")
    (run / flops.LOG).write_text("")
    monkeypatch.setattr(rerun.flops, "post", lambda folder: {"acff_1_dq_ps": 781.0, "acssff_1_dq_ps": 768.0})
    monkeypatch.setattr(rerun.sim, "figures", lambda text, names: {"acff_1_energy_fj": 8.0, "acssff_1_energy_fj": 8.0})
    monkeypatch.setattr(rerun.evaluate, "cell_fingerprint", lambda cell: "c" * 64)
    root = tmp_path / "root"
    for cell in ("acff_1", "acssff_1"):
        (root / "cells" / cell).mkdir(parents=True)
        (root / "cells" / cell / "sizes.toml").write_text("wn_in = 0.3\n")
    return run, root


def test_rerun_prints_both_differences_and_the_netlist_flag(bench):
    run, root = bench
    digest = W.netlist_hash(run / "cells.spice", "acff_1")
    # hand figures: |800 - 781| / 781 = 2.433%, |7.6 - 8| / 8 = 5.000%; acssff_1 below and above the bench
    write_log(root / "build" / "loop", "acff_1", {"wn_in": 0.3}, {"tt": {"dq_ps": 800.0, "energy_fj": 7.6}}, digest, "c" * 64)
    write_log(root / "build" / "loop", "acssff_1", {"wn_in": 0.3}, {"tt": {"dq_ps": 700.0, "energy_fj": 8.8}}, "0" * 64, "c" * 64)
    found, problems = rerun.post(run, "tt", root)
    assert problems == []
    assert found["acff_1_delay_err_pct"] == pytest.approx(2.4328, abs=1e-3)
    assert found["acff_1_energy_err_pct"] == pytest.approx(5.0, abs=1e-9)
    assert found["acff_1_netlist_same"] == 1.0
    assert found["acssff_1_delay_err_pct"] == pytest.approx(8.8542, abs=1e-3)
    assert found["acssff_1_energy_err_pct"] == pytest.approx(10.0, abs=1e-9)
    assert found["acssff_1_netlist_same"] == 0.0


def test_rerun_misses_fail_only_their_own_cell(bench):
    run, root = bench
    write_log(root / "build" / "loop", "acff_1", {"wn_in": 0.31}, {"tt": {"dq_ps": 800.0, "energy_fj": 8.0}}, "0" * 64, "c" * 64)
    (root / "build" / "loop" / "acssff_1").mkdir(parents=True)
    (root / "build" / "loop" / "acssff_1" / log.LOG).write_text("{garbled\n")
    found, problems = rerun.post(run, "tt", root)
    assert found == {}
    assert "acff_1: " in problems[0] and "no passing entry" in problems[0]
    assert "acssff_1: " in problems[1] and ":1: not a JSON line" in problems[1]


def test_rerun_refuses_an_entry_of_other_sources_and_a_missing_log(bench):
    run, root = bench
    write_log(root / "build" / "loop", "acff_1", {"wn_in": 0.3}, {"tt": {"dq_ps": 781.0, "energy_fj": 8.0}}, "0" * 64, "d" * 64)
    found, problems = rerun.post(run, "tt", root)
    assert found == {}
    assert "made by other sources" in problems[0]
    assert "acssff_1: no candidate log" in problems[1]


def test_rerun_needs_the_corner_in_the_entry_and_a_bench(bench, monkeypatch):
    run, root = bench
    write_log(root / "build" / "loop", "acff_1", {"wn_in": 0.3}, {"tt": {"dq_ps": 781.0, "energy_fj": 8.0}}, "0" * 64, "c" * 64)
    found, problems = rerun.post(run, "ss", root, cells=("acff_1",))
    assert found == {} and "no D-to-Q or energy at ss" in problems[0]
    with pytest.raises(rerun.RerunError, match="unknown corner"):
        rerun.post(run, "ff", root)

    def missing(folder):
        raise flops.FlopsError("no flops_table.txt")
    monkeypatch.setattr(rerun.flops, "post", missing)
    with pytest.raises(rerun.RerunError, match="no flops_table.txt"):
        rerun.post(run, "tt", root)


# runs

def vectors(tmp_path, count):
    paths = []
    for index in range(count):
        path = tmp_path / f"v{index}.toml"
        vector = dict(start("acff_1"), wn_slave=round(0.30 + 0.01 * index, 2))
        path.write_text("".join(f"{name} = {value}\n" for name, value in vector.items()))
        paths.append(path)
    return paths


def test_a_stopped_run_resumes_without_evaluating_a_vector_twice(tmp_path):
    paths = vectors(tmp_path, 4)
    record = tmp_path / "evaluated.txt"
    command = [sys.executable, str(ROOT / "tests" / "loop_stub.py"), str(tmp_path / "loop"), str(record),
               "evaluate", "acff_1", *[a for p in paths for a in ("--vector", str(p))]]
    logged = tmp_path / "loop" / "acff_1" / log.LOG
    first = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    for _ in range(600):
        if logged.is_file() and logged.read_text().count("\n") >= 1:
            break
        time.sleep(0.05)
    first.send_signal(signal.SIGKILL)
    first.wait()
    assert 1 <= len(log.read(logged)) < 4
    second = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert second.returncode == 0, second.stdout + second.stderr
    assert "judged before" in second.stdout
    labels = record.read_text().split()
    assert sorted(labels) == sorted(str(p) for p in paths)
    assert len(log.read(logged)) == 4


def test_two_workers_log_each_candidates_own_netlist(tmp_path, monkeypatch):
    """Two vectors of acff_1 drawn, checked and extracted at once in two worker roots; the benches are
    replaced by a stand-in that returns a figure made from the hash of the netlist it was given."""
    def stand_in(cell, corner, netlist, folder):
        return {name: float(int(W.netlist_hash(netlist, cell)[:8], 16)) for name in FIGURES}
    monkeypatch.setattr(E.validity, "check", lambda cell, corner, netlist, folder, samples=0, seed=1:
                        validity.Validity(True, None, 1.0, 0.0, samples, None, 1.0))
    monkeypatch.setattr(E.measure, "measure", stand_in)
    jobs = [("acff_1", p.stem, v, None) for p in vectors(tmp_path, 8)[1::6] for v in [read(p)]]
    results = E.evaluate(jobs, 2, base=tmp_path / "loop")
    assert [r["result"] for r in results] == ["pass", "pass"], results
    assert {r["worker"] for r in results} == {"w0", "w1"}
    assert results[0]["netlist_sha256"] != results[1]["netlist_sha256"]
    for entry in results:
        netlist = ROOT / entry["netlist"] if not Path(entry["netlist"]).is_absolute() else Path(entry["netlist"])
        assert W.netlist_hash(netlist, "acff_1") == entry["netlist_sha256"]
        for corner in E.CORNERS:
            assert entry["figures"][corner]["dq_ps"] == int(entry["netlist_sha256"][:8], 16)
        # the slave's NMOS pair has the vector's width in the netlist of the line
        width = f"w={entry['vector']['wn_slave']:g}u l={entry['vector']['l_slave']:g}u"
        assert W.subcircuit(netlist.read_text(), "acff_1").count(width) == 2, width


def read(path):
    from hatch_sizer import space
    return space.read_vector(path)


def test_a_run_without_magic_logs_every_candidate_as_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    results = E.evaluate([("acff_1", "sizes", start("acff_1"), None)], 1, base=tmp_path / "loop")
    assert (results[0]["result"], results[0]["rule"]) == ("error", "tool")
    assert "tap_1 and inv_1 can't be built" in results[0]["reason"]
    assert log.read(tmp_path / "loop" / "acff_1" / log.LOG)[0]["result"] == "error"
    assert not list((tmp_path / "loop").glob("parts.*"))
