from pathlib import Path

import pytest

from hatch_sizer import flops
from hatch_sizer.study import dq_reach
from hatch_sizer.study.dq_reach import Record, StudyError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "dq_reach"
# the deck's table on the extracted tgff_1, acff_1 and acssff_1 at tt, in that order
EXTRACTED = CASES / "extracted_tt.txt"
CELLS = ("tgff_1", "acff_1", "acssff_1")


def table_lines():
    return [line for line in EXTRACTED.read_text().splitlines() if not line.startswith("*")]


def parse(lines):
    return dq_reach.parse_table("\n".join(lines) + "\n", 3, "acff_1")


# table of the deck

def test_table_gives_setup_and_d_to_q():
    found = [dq_reach.judge(run) for run in parse(table_lines())]
    assert [round(timing.dq_ps, 1) for timing in found] == [357.5, 780.3, 757.6]
    acff = found[1]
    assert acff.dq_ps == pytest.approx(max(acff.setup_rise_ps + acff.c2q_rise_ps, acff.setup_fall_ps + acff.c2q_fall_ps))


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "before 'done'"),
    (lambda lines: ["table flops"] + lines[1:], "does not start"),
    (lambda lines: [line.replace("reference 1 rise 1 266.894", "reference 1 rise 1 2x6.8") for line in lines],
     "not a number"),
    (lambda lines: [line.replace("reference 1 rise 1 266.894", "reference 1 rise 1 nan") for line in lines],
     "not finite"),
    (lambda lines: [line for line in lines if not line.startswith("copy 1 fall 2 3 ")], "copies"),
    (lambda lines: [line for line in lines if not line.startswith("reference 2 rise 1 ")], "no rise reference"),
    (lambda lines: [line for line in lines if not line.startswith("supply 0 ")], "no positive supply"),
    (lambda lines: lines[:5] + ["copy 0 rise 1 0 -400 0"] + lines[5:], "fields"),
    (lambda lines: lines[:5] + ["figure 0 rise"] + lines[5:], "unknown line"),
    (lambda lines: lines[:5] + ["supply 3 1.2"] + lines[5:], "no vector 3"),
    (lambda lines: lines[:5] + ["reference 0 up 1 300"] + lines[5:], "unknown edge"),
])
def test_garbled_or_missing_table_fails(change, message):
    with pytest.raises(StudyError, match=message):
        parse(change(table_lines()))


def test_reference_that_does_not_switch_is_no_timing():
    # as the deck writes it: the search of the vector stops once a reference fails
    lines = table_lines()
    first = lines.index("supply 1 1.2")
    last = lines.index("supply 2 1.2")
    lines = lines[:first + 1] + ["reference 1 rise 1 none", "reference 1 fall 1 332.438"] + lines[last:]
    assert dq_reach.judge(parse(lines)[1]) == "the rise reference does not switch on the CLK edge"


def test_missing_table_fails(tmp_path):
    binary = tmp_path / "ngspice"
    binary.write_text("#!/bin/sh\nexit 0\n")
    binary.chmod(0o755)
    include = ".subckt acff_1 D CLK Q VDD VSS\n.ends\n"
    with pytest.raises(StudyError, match="wrote no"):
        dq_reach.timing("acff_1", "tt", include, ["acff_1"], tmp_path, str(binary))


def test_missing_ngspice_fails(tmp_path):
    include = ".subckt acff_1 D CLK Q VDD VSS\n.ends\n"
    with pytest.raises(StudyError, match="not on PATH"):
        dq_reach.timing("acff_1", "tt", include, ["acff_1"], tmp_path, "no-such-ngspice")


def test_ports_out_of_order_fail():
    with pytest.raises(StudyError, match="not D CLK Q VDD VSS"):
        dq_reach.check_ports(".subckt acff_1 CLK D Q VDD VSS\n.ends\n", ["acff_1"])


# wiring and templates

def test_wiring_sums_each_pair(tmp_path):
    path = tmp_path / "acff_1.spice"
    path.write_text(".subckt acff_1 D CLK Q VDD VSS\nX0 Q D VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n"
                    "Cw0 CLK d1 1e-15\nCw1 d1 CLK 0.5f\nCw2 Q VSS 2e-16\n.ends acff_1\n")
    assert dq_reach.wiring(path, "acff_1") == pytest.approx({("CLK", "d1"): 1.5e-15, ("Q", "VSS"): 2e-16})


@pytest.mark.parametrize("body, message", [
    ("Cw0 CLK d1 1.2x\n", "not a number"),
    ("Cw0 CLK d1\n", "two nets and a value"),
    ("Cw0 CLK d1 -1e-15\n", "negative"),
    ("", "no wiring capacitance"),
])
def test_garbled_wiring_fails(tmp_path, body, message):
    path = tmp_path / "acff_1.spice"
    path.write_text(f".subckt acff_1 D CLK Q VDD VSS\n{body}.ends acff_1\n")
    with pytest.raises(StudyError, match=message):
        dq_reach.wiring(path, "acff_1")


def test_wiring_of_a_missing_cell_fails(tmp_path):
    with pytest.raises(StudyError, match="no extracted netlist"):
        dq_reach.wiring(tmp_path / "acff_1.spice", "acff_1")
    path = tmp_path / "acff_1.spice"
    path.write_text(".subckt tgff_1 D CLK Q VDD VSS\nCw0 D Q 1e-16\n.ends\n")
    with pytest.raises(StudyError, match="no subcircuit acff_1"):
        dq_reach.wiring(path, "acff_1")


def test_wiring_on_a_net_the_schematic_lacks_fails():
    with pytest.raises(StudyError, match="nokit_net"):
        dq_reach.study_template("acff_1", {("CLK", "nokit_net"): 1e-15})


def test_template_takes_two_fingers_past_one(tmp_path):
    template = tmp_path / "acff_1.cdl.j2"
    template.write_text(dq_reach.study_template("acff_1", {("CLK", "d1"): 1.2e-15}))
    sizes = dq_reach.Cell("acff_1").sizes() | {"wn_in": 0.71, "wp_in": 1.08}
    text = dq_reach.render(template, sizes, "acff_1_v0")
    assert ".SUBCKT acff_1_v0 D CLK Q VDD VSS" in text
    assert "XMNI1 d1 D VSS VSS sg13_lv_nmos w=0.71u l=0.13u ng=1" in text
    assert "XMPI1 d1 D VDD VDD sg13_lv_pmos w=1.08u l=0.13u ng=2" in text
    assert "CW0 CLK d1 1.2e-15" in text


@pytest.mark.parametrize("name, value, fits", [
    ("wn_master", 0.71, True), ("wn_master", 0.72, False), ("wp_master", 1.07, True), ("wp_master", 1.08, False),
    ("wn_in", 1.40, True), ("wn_in", 1.41, False), ("l_ac", 0.39, True), ("l_ac", 0.40, False),
    ("wn_ac", 0.15, True), ("wn_ac", 0.14, False),
])
def test_space_limits(name, value, fits):
    start = dq_reach.Cell("acff_1").sizes()
    bounds = dq_reach.space(start)
    if fits:
        dq_reach.steps(start | {name: value}, bounds)
    else:
        with pytest.raises(StudyError, match=name):
            dq_reach.steps(start | {name: value}, bounds)


# score

def test_ratio_is_the_ac_flop_over_tgff_1():
    assert dq_reach.ratio(700.0, 350.0) == pytest.approx(2.0)
    assert dq_reach.ratio(350.0, 700.0) == pytest.approx(0.5)
    with pytest.raises(StudyError):
        dq_reach.ratio(700.0, 0.0)


def entry(ratio, valid=True):
    return {"vector": {}, "valid": valid, "ratio": ratio, "score": ratio if valid else dq_reach.INVALID}


@pytest.mark.parametrize("order", [1, -1])
def test_least_takes_the_least_valid_ratio(order):
    entries = [entry(1.7), entry(1.5), entry(1.2, valid=False)][::order]
    assert dq_reach.least(entries)["ratio"] == 1.5


def test_no_valid_entry_fails():
    with pytest.raises(StudyError, match="no vector"):
        dq_reach.least([entry(1.2, valid=False)])


# search

NAMES = ["wn_a", "wp_b", "wn_c", "wp_d", "l_e"]
BOUNDS = {"wn_a": (15, 71), "wp_b": (15, 107), "wn_c": (15, 71), "wp_d": (15, 107), "l_e": (13, 39)}


def stub(vectors):
    records = []
    for sizes in vectors:
        value = 1 + abs(sizes["wn_a"] - 0.5) + abs(sizes["wp_b"] - 0.9) + sizes["l_e"]
        valid = sizes["wn_c"] > 0.2
        records.append(Record(sizes, valid, ratio=value if valid else None, score=value if valid else dq_reach.INVALID))
    return records


def test_search_is_repeated_exactly():
    runs = [dq_reach.search(NAMES, BOUNDS, [30, 45, 30, 45, 26], 48, 8, 3, dq_reach.Batches(NAMES, stub))
            for _ in range(2)]
    assert len(runs[0]) == 48
    assert runs[0] == runs[1]
    assert runs[0][0]["vector"] == {"wn_a": 0.3, "wp_b": 0.45, "wn_c": 0.3, "wp_d": 0.45, "l_e": 0.26}
    other = dq_reach.search(NAMES, BOUNDS, [30, 45, 30, 45, 26], 48, 8, 4, dq_reach.Batches(NAMES, stub))
    assert other != runs[0]


def test_vectors_seen_before_are_not_simulated_again():
    asked = []

    def counting(vectors):
        asked.extend(vectors)
        return stub(vectors)

    batches = dq_reach.Batches(NAMES, counting)
    population = [[30, 45, 30, 45, 26], [31, 45, 30, 45, 26], [30, 45, 30, 45, 26]]
    assert batches(None, population) == batches(None, population[::-1])[::-1]
    assert len(asked) == 2
    assert [entry["repeat"] for entry in batches.entries] == [False, False, True, True, True, True]


@pytest.mark.parametrize("count, population", [(50, 8), (4, 8), (12, 4)])
def test_count_must_be_whole_populations(count, population):
    with pytest.raises(StudyError):
        dq_reach.search(NAMES, BOUNDS, [30, 45, 30, 45, 26], count, population, 1, dq_reach.Batches(NAMES, stub))


# against the flops bench

@pytest.fixture(scope="module")
def bench(flops_bench_tt):
    return flops_bench_tt


def test_d_to_q_agrees_with_the_flops_bench(bench, tmp_path):
    names = [f"{cell}_{figure}" for cell in CELLS for figure in ("dq_ps", "dq_min_ps")]
    posted = dq_reach.sim.figures((bench / "post.log").read_text(), names)
    found = dq_reach.timing("flops", "tt", (bench / "cells.spice").read_text(), list(CELLS), tmp_path)
    for cell, timing in zip(CELLS, found):
        assert timing.dq_ps == pytest.approx(posted[f"{cell}_dq_ps"], rel=dq_reach.AGREEMENT), cell
        # the least D-to-Q over D arrival, which no other check of the bench reads
        assert timing.dq_min_ps == pytest.approx(posted[f"{cell}_dq_min_ps"], rel=dq_reach.AGREEMENT), cell
    ratio = dq_reach.ratio(found[1].dq_ps, found[0].dq_ps)
    assert ratio == pytest.approx(posted["acff_1_dq_ps"] / posted["tgff_1_dq_ps"], rel=dq_reach.AGREEMENT)
