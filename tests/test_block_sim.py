import re
import shutil
import subprocess
from pathlib import Path

import pytest

from hatch_sizer import block
from hatch_sizer.block import BlockError
from hatch_sizer.ties import Placed

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "block" / "hatch_block.v"
BENCH = Path(__file__).resolve().parent / "cases" / "block" / "block_tb.v"
MODELS = [ROOT / "verilog" / f"{cell}.v" for cell in ("inv_1", "tgff_1", "acff_1", "acssff_1")]
LINE = re.compile(r"cycle=(\d+) in=([01xz]) out=([01xz]) count=([01xz]{6})")
LENGTH = 12
LOAD = 6
CYCLES = 40


def simulate(tmp_path: Path, start: str, netlist: Path = NETLIST) -> list[tuple[str, str, str]]:
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    image = tmp_path / "block.vvp"
    subprocess.run([iverilog, f"-DSTART=6'b{start}", f"-DCYCLES={CYCLES}", "-o", str(image),
                    str(BENCH), str(netlist), *map(str, MODELS)],
                   check=True, capture_output=True, text=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True, timeout=120)

    samples = []
    for line in result.stdout.splitlines():
        if line.startswith("cycle="):
            found = LINE.fullmatch(line)
            assert found, f"unparsed line from the bench: {line}"
            assert int(found[1]) == len(samples) + 1
            samples.append(found.group(2, 3, 4))
    assert len(samples) == CYCLES
    return samples


def johnson_next(state: str) -> str:
    # count[5] is the first character
    return state[1:] + ("0" if state[0] == "1" else "1")


def test_shift_register_delays_its_input_by_its_length(tmp_path):
    samples = simulate(tmp_path, "000000")
    inputs = [shift_in for shift_in, _, _ in samples]
    outputs = [shift_out for _, shift_out, _ in samples]
    assert set(inputs) == {"0", "1"}
    # the register is unknown until the first input has passed all twelve stages
    expected = ["x"] * LENGTH + inputs[:-LENGTH]
    assert outputs == expected


def test_counter_steps_through_the_johnson_sequence(tmp_path):
    counts = [count for _, _, count in simulate(tmp_path, "000000")][LOAD:]
    expected = ["000000"]
    while len(expected) < len(counts):
        expected.append(johnson_next(expected[-1]))
    assert counts == expected
    assert expected[:7] == ["000000", "000001", "000011", "000111", "001111", "011111", "111111"]
    assert len(set(counts[:12])) == 12 and counts[12] == counts[0]


def test_counter_goes_on_from_a_state_in_the_sequence(tmp_path):
    counts = [count for _, _, count in simulate(tmp_path, "111000")][LOAD:]
    assert counts[:4] == ["111000", "110000", "100000", "000000"]
    assert counts[12] == "111000"


def test_counter_is_unknown_until_loaded(tmp_path):
    counts = [count for _, _, count in simulate(tmp_path, "000000")]
    assert counts[0] == "xxxxxx"
    assert counts[LOAD - 1] == "x00000"


def test_bench_tells_a_short_register(tmp_path):
    # stage 5 replaced by a wire: the output then follows the input one cycle early
    text = NETLIST.read_text()
    stage = "acssff_1 shift_05 (.D(stage[4]),  .CLK(clk), .Q(stage[5]));"
    assert stage in text
    short = tmp_path / "short.v"
    short.write_text(text.replace(stage, "assign stage[5] = stage[4];"))
    samples = simulate(tmp_path, "000000", short)
    inputs = [shift_in for shift_in, _, _ in samples]
    outputs = [shift_out for _, shift_out, _ in samples]
    assert outputs != ["x"] * LENGTH + inputs[:-LENGTH]
    assert outputs == ["x"] * (LENGTH - 1) + inputs[:-(LENGTH - 1)]


def test_missing_model_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        subprocess.run(["iverilog", "-DSTART=6'b000000", "-DCYCLES=4", "-o", str(tmp_path / "block.vvp"),
                        str(BENCH), str(NETLIST), str(ROOT / "verilog" / "inv_1.v")],
                       check=True, capture_output=True, text=True, timeout=120)


def test_shift_register_mixes_four_of_each_flop():
    instances = block.netlist_instances(NETLIST)
    chain = [instances[f"shift_{index:02d}"] for index in range(LENGTH)]
    assert all(chain.count(flop) == 4 for flop in block.FLOPS)
    # every kind drives every kind, itself included
    pairs = set(zip(chain, chain[1:]))
    assert pairs == {(driver, load) for driver in block.FLOPS for load in block.FLOPS}


def test_counter_has_six_flops_and_the_inverter():
    instances = block.netlist_instances(NETLIST)
    counter = {name: master for name, master in instances.items() if name.startswith("count_")}
    assert sorted(counter.values()) == sorted(["inv_1"] + 2 * block.FLOPS)
    assert len(instances) == LENGTH + len(counter)


def place(name: str, master: str) -> Placed:
    return Placed(name, master, 0.0, 0.0, "N", 1.0)


def test_changed_instances_lists_swaps_drops_and_additions():
    netlist = {"a": "acff_1", "b": "tgff_1", "c": "inv_1"}
    layout = [place("a", "acssff_1"), place("c", "inv_1"), place("d", "inv_1"), place("tap", "tap_1")]
    assert block.changed_instances(netlist, layout) == ["a is acssff_1, not acff_1", "b (tgff_1) is missing",
                                                       "d (inv_1) was added"]
    assert block.changed_instances(netlist, [place("a", "acff_1"), place("b", "tgff_1"), place("c", "inv_1")]) == []


def test_netlist_without_instances_fails(tmp_path):
    empty = tmp_path / "empty.v"
    empty.write_text("module empty (a);\n    input a;\nendmodule\n")
    with pytest.raises(BlockError, match="no cell instance"):
        block.netlist_instances(empty)
    with pytest.raises(BlockError, match="no netlist"):
        block.netlist_instances(tmp_path / "absent.v")


def test_platform_needs_the_committed_tracks(tmp_path, monkeypatch):
    flow = tmp_path / "flow"
    flow.mkdir()
    (flow / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(flow))
    (tmp_path / "platform").mkdir()
    (tmp_path / "platform" / "make_tracks.tcl").write_text("make_tracks Metal1\n")
    with pytest.raises(BlockError, match="make_tracks.tcl is missing"):
        block.assemble(tmp_path)
    built = tmp_path / "build" / "platform" / "make_tracks.tcl"
    built.parent.mkdir(parents=True)
    built.write_text("make_tracks Metal2\n")
    with pytest.raises(BlockError, match="run 'make views'"):
        block.assemble(tmp_path)


def test_platform_without_the_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nothing"))
    with pytest.raises(BlockError, match="FLOW_HOME"):
        block.assemble(tmp_path)
