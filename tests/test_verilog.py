import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = Path(__file__).resolve().parent / "cases" / "verilog" / "flop_tb.v"


def simulate(cell: str, tmp_path: Path) -> list[str]:
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    image = tmp_path / f"{cell}.vvp"
    subprocess.run([iverilog, f"-DFLOP={cell}", "-o", str(image), str(BENCH), str(ROOT / "verilog" / f"{cell}.v")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    return [line for line in result.stdout.splitlines() if line.startswith("Q=")]


@pytest.mark.parametrize("cell", ["tgff_1", "acff_1", "acssff_1"])
def test_flop_model_samples_on_rising_edge(cell, tmp_path):
    lines = simulate(cell, tmp_path)
    assert len(lines) == 8
    # D changes to its opposite while CLK is low, so a model that samples on the falling edge
    # prints Q unequal to D
    assert all(line.split()[0][2:] == line.split()[1][2:] for line in lines)
