import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def flops_bench_tt(tmp_path_factory):
    """The flops bench through signoff at tt on the extracted cells, once a session (three to four
    minutes on one core)."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    out = tmp_path_factory.mktemp("flops")
    result = subprocess.run(["signoff", "sim", "signoff/hatch.toml", "flops", "--corner", "tt", "-j", "1",
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=1200)
    folder = out / "spec" / "flops" / "tt"
    for name in ("run.log", "post.log", "cells.spice"):
        if not (folder / name).is_file():
            pytest.fail(f"signoff sim left no {name} (exit {result.returncode}):\n"
                        f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return folder
