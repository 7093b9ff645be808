from pathlib import Path

import pytest

from hatch_sizer.netlist import NetlistError, count_transistors, joined_lines, render_cdl

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def test_count_with_multipliers_and_continuation():
    # nmos: MN0 1 + MN1 ng=2 m=2 4 = 5
    # pmos: MP0 ng=2 m=2 on '+' lines 4 + XP1 m=2 2 + MP2 1 = 7, MP3 is a comment
    assert count_transistors(CASES / "counted.cdl", "counted") == {"sg13_lv_nmos": 5, "sg13_lv_pmos": 7}
    assert count_transistors(CASES / "counted.cdl", "other") == {"sg13_lv_nmos": 1, "sg13_lv_pmos": 1}


def test_rendered_inv_1_has_two_devices():
    assert count_transistors(ROOT / "cells" / "inv_1" / "inv_1.cdl", "inv_1") == {"sg13_lv_nmos": 1, "sg13_lv_pmos": 1}


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="no netlist"):
        count_transistors(tmp_path / "absent.cdl", "counted")


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError, match="no subcircuit count"):
        count_transistors(CASES / "counted.cdl", "count")


def test_continuation_of_nothing_fails(tmp_path):
    with pytest.raises(NetlistError, match="line 2 continues nothing"):
        joined_lines("* header\n+ m=2\n")
    netlist = tmp_path / "orphan.cdl"
    netlist.write_text("+ ng=2\n.SUBCKT counted A\n.ENDS\n")
    with pytest.raises(NetlistError, match="line 1 continues nothing"):
        count_transistors(netlist, "counted")


def test_unreadable_multiplier_fails(tmp_path):
    netlist = tmp_path / "garbled.cdl"
    netlist.write_text(".SUBCKT counted A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=0.52u m=two\n.ENDS\n")
    with pytest.raises(NetlistError, match="unreadable m=two"):
        count_transistors(netlist, "counted")


@pytest.mark.parametrize("multiplier", ["m=1.5", "ng=0"])
def test_fractional_or_zero_multiplier_fails(tmp_path, multiplier):
    netlist = tmp_path / "fractional.cdl"
    netlist.write_text(f".SUBCKT counted A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=0.52u {multiplier}\n.ENDS\n")
    with pytest.raises(NetlistError, match="whole count"):
        count_transistors(netlist, "counted")


@pytest.mark.parametrize("line", [
    "MN1 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u",
    "XI0 A Y VDD VSS inv_1",
    "MN1 Y A VSS VSS w=0.52u l=0.13u",
])
def test_unknown_device_fails(tmp_path, line):
    netlist = tmp_path / "unknown.cdl"
    netlist.write_text(f".SUBCKT counted A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=0.52u\n{line}\n.ENDS\n")
    with pytest.raises(NetlistError, match=f"unknown.cdl:3: device {line.split()[0]} has none of the models"):
        count_transistors(netlist, "counted")


def test_unknown_device_in_another_subcircuit_is_not_read(tmp_path):
    netlist = tmp_path / "beside.cdl"
    netlist.write_text(".SUBCKT other A Y VDD VSS\nXI0 A Y VDD VSS inv_1\n.ENDS\n"
                       ".SUBCKT counted A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=0.52u\n.ENDS\n")
    assert count_transistors(netlist, "counted") == {"sg13_lv_nmos": 1, "sg13_lv_pmos": 0}


def test_subcircuit_and_model_names_ignore_case(tmp_path):
    netlist = tmp_path / "upper.cdl"
    netlist.write_text(".SUBCKT COUNTED A Y VDD VSS\nMN0 Y A VSS VSS SG13_LV_NMOS w=0.52u\n.ENDS\n")
    assert count_transistors(netlist, "counted") == {"sg13_lv_nmos": 1, "sg13_lv_pmos": 0}


def test_render_without_a_size_fails():
    with pytest.raises(NetlistError, match="wp"):
        render_cdl(ROOT / "cells" / "inv_1" / "inv_1.cdl.j2", {"wn": 0.52}, "test")


def test_render_of_missing_template_fails(tmp_path):
    with pytest.raises(NetlistError, match="no CDL template"):
        render_cdl(tmp_path / "absent.cdl.j2", {"wn": 0.52, "wp": 0.78}, "test")


@pytest.mark.parametrize("cell, nmos, pmos", [("tgff_1", 12, 12), ("acff_1", 11, 11), ("acssff_1", 13, 13)])
def test_flop_schematics_have_the_planned_counts(cell, nmos, pmos):
    # 24, 22 and 26 transistors; lvs holds each layout to this schematic
    netlist = Path(__file__).resolve().parent.parent / "cells" / cell / f"{cell}.cdl"
    assert count_transistors(netlist, cell) == {"sg13_lv_nmos": nmos, "sg13_lv_pmos": pmos}


@pytest.mark.parametrize("cell, nmos, pmos", [("tgff_1", 12, 12), ("acff_1", 11, 11), ("acssff_1", 13, 13)])
def test_extracted_flops_have_the_planned_counts(cell, nmos, pmos):
    # the netlists that `signoff extract` writes (make extract), which the characteriser simulates
    netlist = Path(__file__).resolve().parent.parent / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing, run 'make extract' first"
    assert count_transistors(netlist, cell) == {"sg13_lv_nmos": nmos, "sg13_lv_pmos": pmos}
