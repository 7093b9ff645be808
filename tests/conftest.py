import shutil
import subprocess
from pathlib import Path

import pytest

from hatch_sizer.loop import worker

ROOT = Path(__file__).resolve().parent.parent
# the flops bench of the last whole `signoff run`, which `make test` runs before the unit tests
SIGNED = ROOT / "build" / "signoff" / "hatch" / "spec" / "flops" / "tt"
BENCH_SOURCES = ("benches/flops.sp", "benches/flops_post.py", "hatch_sizer/flops.py", "hatch_sizer/sim.py")
BENCH_CELLS = ("tgff_1", "acff_1", "acssff_1", "inv_1")
OUTPUTS = ("run.log", "post.log", "cells.spice")


def signed_run_is_current(folder: Path) -> bool:
    """True when the folder holds a finished flops run on the netlists now under build/extracted/, made
    after the bench's sources last changed."""
    if not all((folder / name).is_file() for name in OUTPUTS):
        return False
    simulated = (folder / "cells.spice").read_text()
    for cell in BENCH_CELLS:
        extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
        try:
            if worker.subcircuit(extracted.read_text(), cell) != worker.subcircuit(simulated, cell):
                return False
        except (OSError, worker.WorkerError):
            return False
    changed = max((ROOT / name).stat().st_mtime for name in BENCH_SOURCES)
    return (folder / "post.log").stat().st_mtime > changed


@pytest.fixture(scope="session")
def flops_bench_tt(tmp_path_factory):
    """The flops bench at tt on the extracted cells: the whole sign-off run's own, when it is current,
    else through `signoff sim` once a session (three to four minutes on one core)."""
    if signed_run_is_current(SIGNED):
        return SIGNED
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    out = tmp_path_factory.mktemp("flops")
    result = subprocess.run(["signoff", "sim", "signoff/hatch.toml", "flops", "--corner", "tt", "-j", "1",
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=1200)
    folder = out / "spec" / "flops" / "tt"
    for name in OUTPUTS:
        if not (folder / name).is_file():
            pytest.fail(f"signoff sim left no {name} (exit {result.returncode}):\n"
                        f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return folder


@pytest.fixture(scope="session")
def acff_1_start(tmp_path_factory):
    """acff_1 at its hand-sized start, drawn and extracted by signoff in a root of its own, so that tests
    which change named devices of a known netlist don't follow sizes.toml."""
    from hatch_sizer import build, space

    base = tmp_path_factory.mktemp("acff_1_start")
    work = worker.Worker("acff_1", 0, worker.Parts(base / "parts"), base)
    try:
        work.prepare()
        build.build_cell(build.Cell("acff_1"), work.views, space.read_vector(ROOT / "cells" / "acff_1" / "start.toml"),
                         "start.toml")
        return work.extract()
    except (worker.WorkerError, build.BuildError) as exc:
        pytest.fail(f"acff_1's start could not be drawn and extracted: {exc}")

