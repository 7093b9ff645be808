import re
from pathlib import Path

import pytest

from hatch_sizer.loop import validity
from hatch_sizer.loop.validity import MOVE_MAX, WRITE_MIN, Validity, ValidityError, check, judge, measure

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
FLOPS = ("tgff_1", "acff_1", "acssff_1")

# a switch that closes while CLK is below 0.3 V
CLK_LOW_SWITCH = ".model clk_low sw vt=-0.3 vh=0.05 ron=1k roff=1e12\n"


def extracted(cell: str) -> Path:
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"no {path}: run 'make extract' first")
    return path


def changed_acff(source: Path, tmp_path: Path, name: str, sizes: dict[str, str] | None = None, added: str = "",
                 model: str = "") -> Path:
    """A copy of acff_1's extracted start with some devices resized or an element added."""
    sizes = sizes or {}
    lines = []
    for line in source.read_text().splitlines():
        words = line.split()
        if words and words[0] in sizes:
            line = re.sub(r"\bw=\S+ l=\S+", sizes[words[0]], line)
        if words and words[0].lower() == ".ends":
            lines.append(added)
        lines.append(line)
    path = tmp_path / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n" + model)
    return path


def copies(*rows: tuple[float, float, float, float]) -> list[dict[str, float]]:
    return [dict(zip(validity.RULES, row)) for row in rows]


GOOD = (1.0, 1.0, 0.0, 0.0)


# judging on synthetic figures

@pytest.mark.parametrize("rule", validity.RULES)
def test_each_rule_just_past_its_limit(rule):
    index = validity.RULES.index(rule)
    failing, passing = list(GOOD), list(GOOD)
    if rule.startswith("write"):
        failing[index], passing[index] = 0.899, 0.901
    else:
        failing[index], passing[index] = 0.101, 0.099
    assert judge(copies(tuple(failing)), 0, 1.0).rule == rule
    assert not judge(copies(tuple(failing)), 0, 1.0).passed
    assert judge(copies(tuple(passing)), 0, 1.0).passed


def test_limits_themselves_pass():
    result = judge(copies((WRITE_MIN, WRITE_MIN, MOVE_MAX, MOVE_MAX)), 0, 1.0)
    assert result.passed and result.rule is None


def test_rules_in_order_of_precedence():
    assert judge(copies((0.5, 0.5, 0.5, 0.5)), 0, 1.0).rule == "write1"
    assert judge(copies((1.0, 0.5, 0.5, 0.5)), 0, 1.0).rule == "write0"
    assert judge(copies((1.0, 1.0, 0.5, 0.5)), 0, 1.0).rule == "hold1"
    assert judge(copies((1.0, 1.0, 0.0, 0.5)), 0, 1.0).rule == "hold0"
    # a hold failure of one copy comes after a write failure of another
    assert judge(copies((1.0, 1.0, 0.5, 0.0), (1.0, 0.5, 0.0, 0.0)), 2, 1.0).rule == "write0"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_copy_in_both_orders(order):
    rows = [(0.95, 0.97, 0.02, 0.01), (0.99, 0.93, 0.06, 0.03)]
    result = judge(copies(*(rows[k] for k in order)), 2, 1.0)
    assert result.passed
    assert result.write == 0.93 and result.move == 0.06
    # the second row comes within 0.03 of a limit (write0), the first only within 0.05
    assert result.worst_sample == order.index(1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_failing_copy_in_both_orders(order):
    rows = [(1.0, 1.0, 0.12, 0.0), (1.0, 1.0, 0.35, 0.0)]
    result = judge(copies(*(rows[k] for k in order)), 2, 1.0)
    assert (result.passed, result.rule, result.move) == (False, "hold1", 0.35)
    assert result.worst_sample == order.index(1)


def test_nominal_has_no_worst_sample():
    result = judge(copies(GOOD), 0, 1.25)
    assert result == Validity(True, None, 1.0, 0.0, 0, None, 1.25)


@pytest.mark.parametrize("rows, samples", [([], 0), (copies(GOOD), 2), ([{"write1": 1.0}], 0),
                                           (copies((1.0, float("nan"), 0.0, 0.0)), 0)])
def test_incomplete_figures_fail(rows, samples):
    with pytest.raises(ValidityError):
        judge(rows, samples, 1.0)


def test_shares_from_levels():
    levels = {"one": 1.08, "one_low": 0.97, "one_high": 1.09, "zero": 0.054, "zero_low": 0.0, "zero_high": 0.27}
    found = validity.shares(levels, 1.08)
    assert found == pytest.approx({"write1": 1.0, "write0": 0.95, "hold1": 0.11 / 1.08, "hold0": 0.216 / 1.08})


# the slow CLK fall from the Liberty

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_clk_fall_from_the_committed_liberty(corner):
    # 0.6 ns from 20% to 80% is a 1 ns ramp
    for cell in FLOPS:
        assert validity.clk_fall_ns(cell, corner) == pytest.approx(1.0)


def liberty_without(tmp_path: Path, pattern: str, replacement: str = "", cell: str = "acff_1") -> Path:
    """The committed tt Liberty with the first match of pattern from the cell's own group on removed."""
    text = (ROOT / "lib" / "hatch_tt.lib").read_text()
    start = text.index(f"cell ({cell})")
    changed, count = re.subn(pattern, replacement, text[start:], count=1)
    assert count == 1
    path = tmp_path / "hatch_tt.lib"
    path.write_text(text[:start] + changed)
    return path


def test_liberty_thresholds_set_the_ramp(tmp_path):
    text = (ROOT / "lib" / "hatch_tt.lib").read_text()
    text = text.replace("slew_lower_threshold_pct_fall : 20;", "slew_lower_threshold_pct_fall : 10;")
    text = text.replace("slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : 90;")
    path = tmp_path / "hatch_tt.lib"
    path.write_text(text)
    assert validity.clk_fall_ns("acff_1", "tt", path) == pytest.approx(0.6 / 0.8)


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"(pin \(CLK\) \{[^}]*?)\n\s*max_transition : [\d.]+;", r"\1", "pin CLK of acff_1 has no max_transition"),
    (r"pin \(CLK\)", "pin (CK)", "acff_1 has no pin CLK"),
    (r"cell \(acff_1\)", "cell (acff_2)", "no cell acff_1"),
    (r"(pin \(CLK\) \{[^}]*?max_transition : )[\d.]+;", r"\1fast;", "not a number"),
])
def test_liberty_without_the_pin_fails(tmp_path, pattern, replacement, message):
    path = liberty_without(tmp_path, pattern, replacement)
    with pytest.raises(ValidityError, match=message):
        validity.clk_fall_ns("acff_1", "tt", path)


def test_check_reads_the_corner_liberty(tmp_path, monkeypatch):
    liberty_without(tmp_path, r"(pin \(CLK\) \{[^}]*?)\n\s*max_transition : [\d.]+;", r"\1")
    monkeypatch.setattr(validity, "LIBERTY", tmp_path)
    with pytest.raises(ValidityError, match="no max_transition"):
        check("acff_1", "tt", extracted("acff_1"), tmp_path / "runs")


# inputs that can't be run

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ValidityError, match="no netlist"):
        check("acff_1", "tt", tmp_path / "acff_1.spice", tmp_path)


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(extracted("acff_1").read_text().replace("acff_1", "acff_2"))
    with pytest.raises(ValidityError, match="no subcircuit acff_1"):
        check("acff_1", "tt", path, tmp_path)


def test_netlist_with_other_ports_fails(tmp_path):
    path = tmp_path / "swapped.spice"
    path.write_text(extracted("acff_1").read_text().replace(".subckt acff_1 D CLK Q", ".subckt acff_1 CLK D Q"))
    with pytest.raises(ValidityError, match="expected D CLK Q VDD VSS"):
        check("acff_1", "tt", path, tmp_path)


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(ValidityError, match="'nongspice' is not on PATH"):
        check("acff_1", "tt", extracted("acff_1"), tmp_path, binary="nongspice")


@pytest.mark.parametrize("printed, message", [
    ("q0_one = 1.2\nq0_one_low = high\n", "not a number"),
    ("q0_one = 1.2\n", "missing from the run"),
    ("", "missing from the run"),
])
def test_garbled_output_fails(tmp_path, printed, message):
    fake = tmp_path / "fake_ngspice"
    fake.write_text(f"#!/bin/sh\nprintf '{printed}'\n")
    fake.chmod(0o755)
    with pytest.raises(ValidityError, match=message):
        check("acff_1", "tt", extracted("acff_1"), tmp_path, binary=str(fake))


@pytest.mark.parametrize("options", [{"corner": "ff"}, {"samples": -1}, {"seed": 0}])
def test_bad_arguments_fail(tmp_path, options):
    arguments = {"cell": "acff_1", "corner": "tt", "netlist": extracted("acff_1"), "folder": tmp_path} | options
    with pytest.raises(ValidityError):
        check(**arguments)


def test_seed_that_ngspice_skips_fails(tmp_path):
    # ngspice reads no seed from 2**31 up and would draw new samples on every run
    with pytest.raises(ValidityError, match="did not take seed"):
        check("acff_1", "tt", extracted("acff_1"), tmp_path, samples=1, seed=2**31)


# runs on the extracted flops

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return tmp_path_factory.mktemp("validity")


@pytest.fixture(scope="module")
def nominal(runs):
    return {(cell, corner): measure(cell, corner, extracted(cell), runs / cell)
            for cell in FLOPS for corner in ("tt", "ss")}


def test_flops_pass_nominal(nominal):
    for (cell, corner), found in nominal.items():
        result = judge(found.copies, found.samples, found.clk_fall_ns)
        assert result.passed, (cell, corner, result)
        assert result.write > 0.99 and result.move < 0.01 and result.clk_fall_ns == 1.0
    deck = (nominal["acff_1", "tt"].folder / "validity.sp").read_text()
    assert deck.startswith("validity writes and holds of acff_1 at tt")
    assert ".lib cornerMOSlv.lib mos_tt\n" in deck


def test_acff_passes_thirty_samples_at_ss(runs, nominal):
    found = measure("acff_1", "ss", extracted("acff_1"), runs / "mismatch", samples=30, seed=1)
    result = judge(found.copies, found.samples, found.clk_fall_ns)
    assert result.passed, result
    assert result.samples == 30 and 0 <= result.worst_sample < 30
    assert "mos_ss_mismatch" in (found.folder / "validity.sp").read_text()

    figures = [tuple(copy.values()) for copy in found.copies]
    assert len(set(figures)) == 30
    assert tuple(nominal["acff_1", "ss"].copies[0].values()) not in figures


def test_same_seed_same_samples(runs):
    first, again, other = (measure("acff_1", "tt", extracted("acff_1"), runs / name, samples=3, seed=seed)
                           for name, seed in (("first", 1), ("again", 1), ("other", 2)))
    assert first.copies == again.copies
    assert first.copies != other.copies


def test_failing_writes(acff_1_start, tmp_path):
    # a master pass device of 0.15 by 1 um can't pull m up against the AC element
    weak = changed_acff(acff_1_start, tmp_path, "weak_m_pass", {"X11": "w=0.15u l=1u"})
    result = check("acff_1", "tt", weak, tmp_path / "runs")
    assert (result.passed, result.rule) == (False, "write1")
    assert result.write < WRITE_MIN

    # the same on the mb side is enough at tt, not at ss
    weak = changed_acff(acff_1_start, tmp_path, "weak_mb_pass", {"X7": "w=0.15u l=1u"})
    result = check("acff_1", "ss", weak, tmp_path / "runs")
    assert (result.passed, result.rule) == (False, "write0")


@pytest.mark.parametrize("rail, rule", [("VDD", "hold1"), ("VSS", "hold0")])
def test_failing_holds(acff_1_start, tmp_path, rail, rule):
    # sb is pulled to a rail once CLK has fallen, which flips Q from the held value
    leaky = changed_acff(acff_1_start, tmp_path, f"sb_to_{rail}", added=f"Sleak sb {rail} VSS CLK clk_low", model=CLK_LOW_SWITCH)
    result = check("acff_1", "tt", leaky, tmp_path / "runs")
    assert (result.passed, result.rule) == (False, rule)
    assert result.write >= WRITE_MIN and result.move > MOVE_MAX


def test_samples_catch_a_marginal_write(acff_1_start, tmp_path):
    # a 0.15 by 0.5 um pass device on mb still writes 0 at ss, but not in every sample
    marginal = changed_acff(acff_1_start, tmp_path, "marginal_mb_pass", {"X7": "w=0.15u l=0.5u"})
    assert check("acff_1", "ss", marginal, tmp_path / "runs").passed
    result = check("acff_1", "ss", marginal, tmp_path / "runs", samples=30, seed=1)
    assert (result.passed, result.rule) == (False, "write0")
    assert result.worst_sample is not None and result.write < WRITE_MIN
