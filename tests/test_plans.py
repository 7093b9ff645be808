"""The plan vector runner: reading signoff's report, the listed misses and the GDS boundary. The
all-least and all-greatest vectors of every flop go through `signoff run --only drc,lvs` in `make loop`."""

import json
from pathlib import Path

import pytest

from hatch_sizer import plans
from hatch_sizer.plans import PlansError

ROOT = Path(__file__).resolve().parent.parent


def report(tmp_path: Path, checks) -> Path:
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "PARTIAL", "checks": checks}))
    return path


def check(status: str, *items) -> dict:
    return {"status": status, "items": [{"name": n, "status": s, "text": t} for n, s, t in items]}


def test_judge_reads_pass_and_failing_items(tmp_path):
    path = report(tmp_path, {
        "drc": check("fail", ("acff_1", "fail", "M1.b: 2 places"), ("tap_1", "pass", "no violation")),
        "lvs": check("pass", ("acff_1", "pass", "22 devices and 5 ports match")),
    })
    judged = plans.judge(path)
    assert judged["drc"] == {"status": "fail", "failing": ["acff_1: fail: M1.b: 2 places"]}
    assert judged["lvs"] == {"status": "pass", "failing": []}


@pytest.mark.parametrize("body, message", [
    (None, "wrote no"),
    ("{not json", "Expecting"),
    ({"checks": []}, "has no checks"),
    ({"checks": {"drc": check("pass", ("a", "pass", ""))}}, "has no lvs check"),
    ({"checks": {"drc": {"items": []}, "lvs": check("pass", ("a", "pass", ""))}}, "has no drc check"),
    ({"checks": {"drc": {"status": "pass", "items": []}, "lvs": check("pass", ("a", "pass", ""))}}, "lists no items"),
])
def test_judge_refuses_a_missing_or_garbled_report(tmp_path, body, message):
    path = tmp_path / "report.json"
    if body is not None:
        path.write_text(body if isinstance(body, str) else json.dumps(body))
    with pytest.raises(PlansError, match=message):
        plans.judge(path)


def test_listed_misses_read_their_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# rows\nplan:vectors:acff_1:all_greatest  Gat.b at the split gate\n"
                       "plan:vectors:acff_10:start  another cell\nplan:loop  not written\n")
    assert plans.listed_misses(pending, "acff_1") == {"all_greatest"}
    with pytest.raises(PlansError, match="no pending list"):
        plans.listed_misses(tmp_path / "missing", "acff_1")


def test_boundary_sites_read_from_the_gds(tmp_path):
    import klayout.db as kdb

    def gds(width_dbu: int, left: int = 0, boundary: bool = True) -> Path:
        layout = kdb.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell("cut")
        layer = layout.layer(189, 4) if boundary else layout.layer(8, 0)
        cell.shapes(layer).insert(kdb.Box(left, 0, left + width_dbu, 3360))
        path = tmp_path / f"cut_{width_dbu}_{left}_{boundary}.gds"
        layout.write(str(path))
        return path

    assert plans.boundary_sites(gds(9120), "cut") == 19
    with pytest.raises(PlansError, match="not a whole number of sites"):
        plans.boundary_sites(gds(9125), "cut")
    with pytest.raises(PlansError, match="not a whole number of sites"):
        plans.boundary_sites(gds(9120, left=480), "cut")
    with pytest.raises(PlansError, match="no prBoundary"):
        plans.boundary_sites(gds(9120, boundary=False), "cut")
    with pytest.raises(PlansError, match="has no cell other"):
        plans.boundary_sites(gds(9120), "other")


def test_unknown_vector_and_cell_are_errors(capsys):
    assert plans.main(["acff_1", "--only", "nosuch", "--root", "/nonexistent/plans"]) == 2
    assert "no vector nosuch" in capsys.readouterr().err
    assert plans.main(["inv_1", "--list"]) == 2
    assert "inv_1 has no space" in capsys.readouterr().err


def fake_report(cell: str, rows) -> dict:
    return {"cell": cell, "command": "python -m hatch_sizer.plans --jobs 8", "commit": "abc1234",
            "vectors": [{"vector": v, "verdict": verdict, "sites": placed, "estimate_sites": estimate}
                        for v, verdict, placed, estimate in rows]}


def test_widths_table_counts_the_estimate_under_and_over_the_placed_width():
    report = fake_report("tgff_1", [("start", "pass", 23, 23), ("all_least", "pass", 23, 22),
                                    ("all_greatest", "fail", 27, 24), ("wn_in_0p72_equal", "pass", 24, 25)])
    text = plans.render_widths([report])
    row = text.split("   * - tgff_1\n")[1].split("\n\n")[0].split("\n")
    assert [cell.strip("- ").strip() for cell in row] == ["4", "3", "23", "23", "27", "23 to 27", "1", "1", "1", "1"]
    assert "on commit abc1234" in text


def test_widths_doc_needs_its_report_and_markers(tmp_path):
    with pytest.raises(PlansError, match="no report"):
        plans.write_doc(["tgff_1"], tmp_path, tmp_path / "doc.rst", None)
    (tmp_path / "tgff_1.json").write_text(json.dumps(fake_report("tgff_1", [("start", "pass", 23, 23)])))
    (tmp_path / "doc.rst").write_text("no markers\n")
    with pytest.raises(PlansError, match="no generated widths table"):
        plans.write_doc(["tgff_1"], tmp_path, tmp_path / "doc.rst", None)
    (tmp_path / "tgff_1.json").write_text("{garbled")
    with pytest.raises(PlansError, match="tgff_1.json"):
        plans.write_doc(["tgff_1"], tmp_path, tmp_path / "doc.rst", None)
    (tmp_path / "tgff_1.json").write_text(json.dumps({"cell": "tgff_1"}))
    with pytest.raises(PlansError, match="has no command"):
        plans.write_doc(["tgff_1"], tmp_path, tmp_path / "doc.rst", None)


def test_widths_doc_is_written_between_its_markers(tmp_path):
    (tmp_path / "tgff_1.json").write_text(json.dumps(fake_report("tgff_1", [("start", "pass", 23, 23)])))
    (tmp_path / "doc.rst").write_text(f"head\n{plans.BEGIN}\nold\n{plans.END}\ntail\n")
    assert plans.write_doc(["tgff_1"], tmp_path, tmp_path / "doc.rst", None) == 0
    text = (tmp_path / "doc.rst").read_text()
    assert text.startswith("head\n") and text.endswith("tail\n") and "old" not in text and "23 to 23" in text
