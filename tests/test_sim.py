import shutil
from pathlib import Path

import pytest

from hatch_sizer import sim
from hatch_sizer.sim import SimError

CASES = Path(__file__).resolve().parent / "cases" / "write"


def simulate(deck, tmp_path, expected=("tap_v",), **options):
    return sim.simulate(deck, (CASES / f"{deck}.sp").read_text(), {}, expected, base=tmp_path, **options)


def stub(tmp_path, body):
    """A stand-in ngspice on its own PATH, for exit codes and hangs that the real one won't produce."""
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(0o755)
    return folder


def test_run_prints_figures(tmp_path):
    figures, folder = simulate("divider", tmp_path)
    assert figures == {"tap_v": pytest.approx(0.6)}
    assert folder.parent == tmp_path
    assert (folder / ".spiceinit").read_text().endswith("set num_threads=1\n")


def test_missing_figure_fails(tmp_path):
    with pytest.raises(SimError, match="missing from the run: bottom_v"):
        simulate("divider", tmp_path, ("tap_v", "bottom_v"))


def test_failed_meas_fails(tmp_path):
    with pytest.raises(SimError, match="out of interval|failed!"):
        simulate("failed_meas", tmp_path)


def test_unparsed_figure_fails(tmp_path):
    with pytest.raises(SimError, match="tap_v is not a number: 'half'"):
        simulate("unparsed", tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimError, match="not on PATH"):
        simulate("divider", tmp_path)


def test_nonzero_exit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(stub(tmp_path, 'echo "tap_v = 0.6"\nexit 3')))
    with pytest.raises(SimError, match="exit code 3"):
        simulate("divider", tmp_path)


def test_hung_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(stub(tmp_path, "exec sleep 30")) + ":/usr/bin:/bin")
    folder = sim.run_folder("hung", tmp_path)
    sim.write_spiceinit(folder)
    shutil.copyfile(CASES / "divider.sp", folder / "divider.sp")
    with pytest.raises(SimError, match="did not finish"):
        sim.run(folder / "divider.sp", timeout=0.5)


def test_run_without_spiceinit_fails(tmp_path):
    shutil.copyfile(CASES / "divider.sp", tmp_path / "divider.sp")
    with pytest.raises(SimError, match="no .spiceinit"):
        sim.run(tmp_path / "divider.sp")


def test_kit_without_spiceinit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimError, match="no .spiceinit at"):
        sim.write_spiceinit(tmp_path)


@pytest.mark.parametrize("line", ["tap_v = 0.6\ntap_v = 0.6", "tap_v = nan", "tap_v =", "tap_v = 0.6 V"])
def test_bad_figure_lines_fail(line):
    with pytest.raises(SimError, match="tap_v"):
        sim.figures(line + "\n", ["tap_v"])


def test_figures_skip_meas_lines():
    log = "late                =  6.000000e-01\ntap_v = 6.0E-01\n"
    assert sim.figures(log, ["tap_v"]) == {"tap_v": 0.6}


def test_include_turns_kit_devices_into_instances():
    cdl = (".SUBCKT cell A Y VDD VSS\n"
           "MN0 Y A VSS VSS sg13_lv_nmos w=0.30u\n"
           "+ l=0.13u ng=1 m=1\n"
           "* MP9 Y A VDD VDD sg13_lv_pmos w=0.45u\n"
           "MP0 Y A VDD VDD sg13_lv_pmos w=0.45u l=0.13u\n"
           "M1 Y A VSS VSS nch w=1u l=1u\n"
           "R1 A Y 1k\n"
           ".ENDS\n")
    assert sim.spice_include(cdl).splitlines() == [
        ".SUBCKT cell A Y VDD VSS",
        "XMN0 Y A VSS VSS sg13_lv_nmos w=0.30u  l=0.13u ng=1 m=1",
        "XMP0 Y A VDD VDD sg13_lv_pmos w=0.45u l=0.13u",
        "M1 Y A VSS VSS nch w=1u l=1u",
        "R1 A Y 1k",
        ".ENDS",
    ]


def test_unknown_corner_fails():
    with pytest.raises(SimError, match="unknown corner 'ff'"):
        sim.corner("ff")


def test_corners_come_from_the_specification(tmp_path):
    assert {name: (c.library, c.vdd, c.temp) for name, c in sim.CORNERS.items()} == {
        "tt": ("mos_tt", 1.2, 25.0), "ss": ("mos_ss", 1.08, 125.0)}
    empty = tmp_path / "empty.limits.toml"
    empty.write_text('kind = "cells"\n')
    with pytest.raises(sim.SimError, match="names no corner"):
        sim.specification_corners(empty)
