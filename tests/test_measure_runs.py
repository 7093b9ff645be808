import hashlib
import json
import shutil
from pathlib import Path

import pytest

from hatch_sizer import sim
from hatch_sizer.characterise import liberty, measure, table

ROOT = Path(__file__).resolve().parent.parent
SCHEMA = ["cell", "corner", "vdd", "temp", "netlist", "netlist_sha256", "area_um2", "kind", "function", "flop",
          "pins", "timing", "internal_power", "leakage", "leakage_average", "runs"]


def close(value: float, expected: float, floor: float = 0.0) -> bool:
    """Within 5% or, for times in ns, 2 ps."""
    return abs(value - expected) <= max(0.05 * abs(expected), floor)


def bench(deck: str, cell: str, tmp_path: Path, names: list[str]) -> dict[str, float]:
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"no {netlist}: run signoff extract first")
    folder = sim.run_folder(Path(deck).stem, tmp_path)
    sim.write_spiceinit(folder)
    shutil.copyfile(ROOT / "benches" / deck, folder / deck)
    shutil.copyfile(netlist, folder / f"{cell}.spice")
    return sim.figures(sim.run(folder / deck), names)


def characterised(cell: str, corner: str = "tt") -> dict:
    path = ROOT / "build" / "char" / corner / f"{cell}.json"
    if not path.is_file():
        pytest.fail(f"no {path}: run python3 -m hatch_sizer.characterise first")
    data = json.loads(path.read_text())
    netlist = ROOT / data["netlist"]
    if hashlib.sha256(netlist.read_bytes()).hexdigest() != data["netlist_sha256"]:
        pytest.fail(f"{path} was characterised on another {netlist}: characterise again")
    return data


def entry(data: dict, timing_type: str) -> dict:
    return next(arc for arc in data["timing"] if arc["timing_type"] == timing_type)


def at(table: dict, name: str, first: float, second: float | None = None) -> float:
    row = table[name][table["index_1"].index(first)]
    return row if second is None else row[table["index_2"].index(second)]


INVERTER = ["inv_1_cell_fall_ns", "inv_1_cell_rise_ns", "inv_1_fall_power_fj", "inv_1_rise_power_fj",
            "inv_1_a_rise_capacitance_pf", "inv_1_a_fall_capacitance_pf", "inv_1_leakage_a0_nw",
            "inv_1_leakage_a1_nw"]


def test_one_inverter_point_at_tt(tmp_path):
    job = measure.make_job("inv_1", "tt")
    runner = measure.Runner(tmp_path / "runs", 1)
    point = measure.inverter_point(0.1, 0.005, job.vdd)
    with runner.worker() as folder:
        waves = runner.simulate(job, folder, "one", [point])
    found = measure.arc_figures(job, waves[point.name], point, 0.0)
    assert job.processes == 1
    plain = bench("char_check_inv_1.sp", "inv_1", tmp_path, INVERTER)
    assert close(found["fall"].delay, plain["inv_1_cell_fall_ns"], 0.002)
    assert close(found["rise"].delay, plain["inv_1_cell_rise_ns"], 0.002)
    assert 0 < found["fall"].transition < found["rise"].transition < 0.2


def test_inverter_against_a_plain_deck(tmp_path):
    data = characterised("inv_1")
    plain = bench("char_check_inv_1.sp", "inv_1", tmp_path, INVERTER)
    arc = entry(data, "combinational")
    power = data["internal_power"][0]
    assert close(at(arc, "cell_fall", 0.1, 0.005), plain["inv_1_cell_fall_ns"], 0.002)
    assert close(at(arc, "cell_rise", 0.1, 0.005), plain["inv_1_cell_rise_ns"], 0.002)
    assert close(at(power, "fall_power", 0.1, 0.005), plain["inv_1_fall_power_fj"])
    assert close(at(power, "rise_power", 0.1, 0.005), plain["inv_1_rise_power_fj"])
    assert close(data["pins"]["A"]["rise_capacitance"], plain["inv_1_a_rise_capacitance_pf"])
    assert close(data["pins"]["A"]["fall_capacitance"], plain["inv_1_a_fall_capacitance_pf"])
    leakage = {row["when"]: row["value"] for row in data["leakage"]}
    assert close(leakage["!A"], plain["inv_1_leakage_a0_nw"])
    assert close(leakage["A"], plain["inv_1_leakage_a1_nw"])


def test_acff_setup_against_a_plain_deck(tmp_path):
    data = characterised("acff_1")
    names = ["acff_1_setup_rise_ns", "acff_1_works_end_q_v", "acff_1_fails_end_q_v"]
    plain = bench("char_check_acff_1_setup.sp", "acff_1", tmp_path, names)
    assert plain["acff_1_works_end_q_v"] > 1.08 and plain["acff_1_fails_end_q_v"] < 0.12
    setup = entry(data, "setup_rising")
    assert close(at(setup, "rise_constraint", 0.1, 0.1), plain["acff_1_setup_rise_ns"], 0.002)


def test_acff_hold_against_a_plain_deck(tmp_path):
    data = characterised("acff_1")
    names = ["acff_1_hold_rise_ns", "acff_1_works_end_q_v", "acff_1_fails_end_q_v"]
    plain = bench("char_check_acff_1_hold.sp", "acff_1", tmp_path, names)
    assert plain["acff_1_works_end_q_v"] < 0.12 and plain["acff_1_fails_end_q_v"] > 1.08
    hold = entry(data, "hold_rising")
    assert close(at(hold, "rise_constraint", 0.1, 0.1), plain["acff_1_hold_rise_ns"], 0.002)


def test_acff_input_pins_against_a_plain_deck(tmp_path):
    data = characterised("acff_1")
    names = ["acff_1_clk_rise_power_fj", "acff_1_clk_fall_power_fj", "acff_1_d_rise_power_fj",
             "acff_1_d_fall_power_fj", "acff_1_clk_rise_capacitance_pf", "acff_1_clk_fall_capacitance_pf",
             "acff_1_d_rise_capacitance_pf", "acff_1_d_fall_capacitance_pf", "acff_1_q_low_max_v",
             "acff_1_q_high_min_v"]
    plain = bench("char_check_acff_1_pins.sp", "acff_1", tmp_path, names)
    assert plain["acff_1_q_low_max_v"] < 0.12 and plain["acff_1_q_high_min_v"] > 1.08
    power = {row["pin"]: row for row in data["internal_power"] if "related_pin" not in row}
    for pin in ("CLK", "D"):
        prefix = f"acff_1_{pin.lower()}"
        assert close(at(power[pin], "rise_power", 0.1), plain[f"{prefix}_rise_power_fj"])
        assert close(at(power[pin], "fall_power", 0.1), plain[f"{prefix}_fall_power_fj"])
        assert close(data["pins"][pin]["rise_capacitance"], plain[f"{prefix}_rise_capacitance_pf"])
        assert close(data["pins"][pin]["fall_capacitance"], plain[f"{prefix}_fall_capacitance_pf"])


# The kit cells are held to the committed Liberty, so that these tests need only the kit's netlists
# from signoff extract and not a characterisation run of their own.

def kit_table(pin: str, related: str, timing_type: str, name: str, first: float, second: float) -> float:
    library = liberty.read_library(ROOT / "lib" / "kit_tt.lib")
    arc = library.cell("sg13g2_dfrbpq_1").arc(pin, related, timing_type)
    return table.at(arc.tables[name], first, second, f"sg13g2_dfrbpq_1 {timing_type} {name}")


def test_kit_clear_against_a_plain_deck(tmp_path):
    names = ["dfrbpq_1_clear_slowest_ns", "dfrbpq_1_clear_fastest_ns", "dfrbpq_1_q_before_v"]
    plain = bench("char_check_dfrbpq_1_clear.sp", "sg13g2_dfrbpq_1", tmp_path, names)
    assert plain["dfrbpq_1_q_before_v"] > 1.08
    assert plain["dfrbpq_1_clear_slowest_ns"] > plain["dfrbpq_1_clear_fastest_ns"] + 0.002
    found = kit_table("Q", "RESET_B", "clear", "cell_fall", 0.1, 0.005)
    assert close(found, plain["dfrbpq_1_clear_slowest_ns"], 0.002)


def test_kit_recovery_against_a_plain_deck(tmp_path):
    names = ["dfrbpq_1_recovery_ns", "dfrbpq_1_works_end_q_v", "dfrbpq_1_fails_end_q_v"]
    plain = bench("char_check_dfrbpq_1_recovery.sp", "sg13g2_dfrbpq_1", tmp_path, names)
    assert plain["dfrbpq_1_works_end_q_v"] > 1.08 and plain["dfrbpq_1_fails_end_q_v"] < 0.12
    found = kit_table("RESET_B", "CLK", "recovery_rising", "rise_constraint", 0.1, 0.1)
    assert close(found, plain["dfrbpq_1_recovery_ns"], 0.002)


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", measure.CELLS)
def test_records_follow_the_schema(cell, corner):
    data = characterised(cell, corner)
    assert list(data) == SCHEMA
    assert (data["cell"], data["corner"], data["vdd"]) == (cell, corner, sim.corner(corner).vdd)
    assert data["runs"]["ngspice_processes"] >= (0 if cell == "tap_1" else 1)
    for arc in data["timing"]:
        rows = [name for name in arc if name.startswith(("cell_", "rise_", "fall_"))]
        for name in rows:
            assert len(arc[name]) == len(arc["index_1"])
            assert all(len(row) == len(arc["index_2"]) for row in arc[name])
        assert 5 <= len(arc["index_1"]) <= 7 or len(arc["index_1"]) == 3
