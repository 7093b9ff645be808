"""Regenerate small_plan.tcl from small_plan.py and small_plan.toml: python3 tests/cases/make_small_plan.py"""

import importlib.util
import sys
import tomllib
from pathlib import Path

CASES = Path(__file__).resolve().parent
sys.path.insert(0, str(CASES.parent.parent))

from hatch_sizer.layout import draw, tcl  # noqa: E402

SOURCE = "tests/cases/small_plan.py and tests/cases/small_plan.toml with tests/cases/make_small_plan.py"


def render() -> str:
    spec = importlib.util.spec_from_file_location("small_plan", CASES / "small_plan.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    sizes = tomllib.loads((CASES / "small_plan.toml").read_text())
    return tcl.render(draw.draw(module.plan(sizes)), SOURCE)


if __name__ == "__main__":
    tcl.write_atomic(CASES / "small_plan.tcl", render())
