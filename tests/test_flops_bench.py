"""The flops bench run once through signoff at tt, its figures set against hand calculations and the
characterised Liberty. The run (tests/conftest.py) takes about four minutes on one core."""

import re
from pathlib import Path

import pytest

from hatch_sizer import netlist, sim
from hatch_sizer.characterise import liberty

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("tgff_1", "acff_1", "acssff_1")
AC = ("acff_1", "acssff_1")
VDD = 1.2
RAILS = {"VDD", "VSS"}

# E0 over (C_CLK + C_int) VDD^2. The estimate leaves out the drains of the clock inverters, their
# short-circuit current and the doubled swing across the coupling between cn and cp, all of which
# add energy, so the band reaches further up than down.
ENERGY0_BAND = (0.9, 1.4)
# the 10% figure against 0.9 E0 + 0.1 E100
MIX_TOLERANCE = 0.03
# Setup against the Liberty's setup_rising at 0.01 ns on both slews. The Liberty takes constraints
# with 0.5 fF on Q, so its 10% push-out allows fewer ps than the bench's with 5 fF, and it lies a
# little above the bench. A swapped edge is caught by the bench value lying nearer the other edge's.
SETUP_TOLERANCE_PS = 20.0
# clock-to-Q against cell_rise and cell_fall at 0.01 ns and 0.005 pF, leakage against the average
DELAY_TOLERANCE = 0.05
LEAKAGE_TOLERANCE = 0.05
# pin capacitance: the Liberty's is taken over 0.1 ns ramps
PIN_TOLERANCE = 0.05


@pytest.fixture(scope="module")
def run(flops_bench_tt):
    return flops_bench_tt


@pytest.fixture(scope="module")
def figures(run):
    printed = sim.figures((run / "run.log").read_text(), [])
    posted = sim.figures((run / "post.log").read_text(), [])
    return printed | posted


@pytest.fixture(scope="module")
def library():
    return liberty.read_library(ROOT / "lib" / "hatch_tt.lib")


def subcircuits(text):
    found, name = {}, None
    for _, line in netlist.joined_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = {"ports": words[2:], "devices": [], "capacitors": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0] in "Xx":
            width = float(re.search(r"\bw=([0-9.e+-]+)u", line).group(1))
            found[name]["devices"].append((words[1], words[2], words[3], width))
        elif name and words[0][0] in "Cc":
            found[name]["capacitors"].append((words[1], words[2], float(words[3])))
    return found


def clock_nets(cell):
    """Outputs of inverters fed from CLK or from such an output."""
    found, grown = {"CLK"}, True
    while grown:
        grown = False
        for drain, gate, source, _ in cell["devices"]:
            for out, rail in ((drain, source), (source, drain)):
                if gate in found and rail in RAILS and out not in RAILS | found:
                    found.add(out)
                    grown = True
    return found - {"CLK"}


def gate_capacitance_per_um(cells, library):
    """Gate capacitance (F/um) of inv_1's input: its Liberty pin capacitance less its wiring."""
    inverter = cells["inv_1"]
    wiring = sum(value for one, other, value in inverter["capacitors"] if "A" in (one, other))
    width = sum(width for _, gate, _, width in inverter["devices"] if gate == "A")
    return (library.cell("inv_1").pins["A"].capacitance * 1e-12 - wiring) / width


def internal_clock_capacitance(cell, per_um):
    nets = clock_nets(cell)
    wiring = sum(value for one, other, value in cell["capacitors"] if one in nets or other in nets)
    gates = sum(width for _, gate, _, width in cell["devices"] if gate in nets)
    return wiring + gates * per_um


def test_internal_clock_nets(run):
    cells = subcircuits((run / "cells.spice").read_text())
    assert clock_nets(cells["tgff_1"]) == {"cn", "cp"}
    assert clock_nets(cells["acff_1"]) == set()
    assert clock_nets(cells["acssff_1"]) == set()


@pytest.mark.parametrize("cell", CELLS)
def test_energy_at_no_activity_is_the_clock_charge(run, figures, library, cell):
    cells = subcircuits((run / "cells.spice").read_text())
    per_um = gate_capacitance_per_um(cells, library)
    clock = library.cell(cell).pins["CLK"].capacitance * 1e-12 + internal_clock_capacitance(cells[cell], per_um)
    expected = clock * VDD ** 2 * 1e15
    ratio = figures[f"{cell}_energy0_fj"] / expected
    assert ENERGY0_BAND[0] <= ratio <= ENERGY0_BAND[1], \
        f"{cell}: E0 {figures[f'{cell}_energy0_fj']:.3g} fJ against {expected:.3g} fJ from {clock * 1e15:.3g} fF"


@pytest.mark.parametrize("cell", CELLS)
def test_energy_at_ten_percent_mixes_none_and_all(figures, cell):
    mixed = 0.9 * figures[f"{cell}_energy0_fj"] + 0.1 * figures[f"{cell}_energy100_fj"]
    assert figures[f"{cell}_energy_fj"] == pytest.approx(mixed, rel=MIX_TOLERANCE)


def liberty_setup(library, cell, edge):
    table = library.cell(cell).arc("D", "CLK", "setup_rising").tables[f"{edge}_constraint"]
    return table.values[table.index_1.index(0.01)][table.index_2.index(0.01)] * 1000


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_setup_against_liberty(figures, library, cell, edge, other):
    bench = figures[f"{cell}_setup_{edge}_ps"]
    own, swapped = liberty_setup(library, cell, edge), liberty_setup(library, cell, other)
    assert abs(bench - own) <= SETUP_TOLERANCE_PS, f"{cell} setup {edge}: {bench:.1f} ps against {own:.1f} ps"
    assert abs(bench - own) < abs(bench - swapped)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_clock_to_q_against_liberty(figures, library, cell, edge):
    table = library.cell(cell).arc("Q", "CLK", "rising_edge").tables[f"cell_{edge}"]
    expected = table.values[table.index_1.index(0.01)][table.index_2.index(0.005)] * 1000
    assert figures[f"{cell}_c2q_{edge}_ps"] == pytest.approx(expected, rel=DELAY_TOLERANCE)


@pytest.mark.parametrize("cell", CELLS)
def test_leakage_against_liberty(figures, library, cell):
    assert figures[f"{cell}_leak_nw"] == pytest.approx(library.cell(cell).leakage_power, rel=LEAKAGE_TOLERANCE)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("pin", ["CLK", "D"])
def test_pin_capacitance_against_liberty(figures, library, cell, pin):
    expected = library.cell(cell).pins[pin].capacitance * 1000
    assert figures[f"{cell}_{pin.lower()}_pin_ff"] == pytest.approx(expected, rel=PIN_TOLERANCE)


def test_kit_ratio_is_tgff_1_over_the_kit_flop(figures):
    ratio = figures["tgff_1_dq_ps"] / figures["sg13g2_dfrbpq_1_dq_ps"]
    assert figures["tgff_1_dq_kit_ratio"] == pytest.approx(ratio, rel=1e-4)
    # the two D-to-Q figures differ, so the reverse ratio can't pass for it
    assert abs(ratio - 1 / ratio) > 0.05
    assert figures["tgff_1_dq_kit_ratio"] != pytest.approx(1 / ratio, rel=1e-2)


@pytest.mark.parametrize("cell", AC)
def test_ratios_are_ac_flop_over_tgff_1(figures, cell):
    dq = figures[f"{cell}_dq_ps"] / figures["tgff_1_dq_ps"]
    energy = figures[f"{cell}_energy_fj"] / figures["tgff_1_energy_fj"]
    assert figures[f"{cell}_dq_ratio"] == pytest.approx(dq, rel=1e-4)
    assert figures[f"{cell}_energy_ratio"] == pytest.approx(energy, rel=1e-4)
    # the AC flops are slower and take less energy than tgff_1, so the reverse ratios differ
    assert figures[f"{cell}_dq_ratio"] > 1 > figures[f"{cell}_energy_ratio"]
