"""Write check of a flop, and how far one of its widths can move before the check fails."""

from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2

from hatch_sizer import netlist, sim
from hatch_sizer.build import Cell

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "write.sp"

# check points of the deck and the value Q must hold at each
POINTS = {
    "start_10": 0,
    "write1_11": 1,
    "hold1_01": 1,
    "hold1_00": 1,
    "hold1_10": 1,
    "ready0_00": 1,
    "write0_01": 0,
    "hold0_11": 0,
    "hold0_10": 0,
    "hold0_00": 0,
}
GROUPS = {
    "Preset 0": ("start_10",),
    "Write 1": ("write1_11",),
    "Hold 1": ("hold1_01", "hold1_00", "hold1_10", "ready0_00"),
    "Write 0": ("write0_01",),
    "Hold 0": ("hold0_11", "hold0_10", "hold0_00"),
}
HIGH = 0.9
LOW = 0.1

# testbench net of each flop port
NETS = {"D": "d", "CLK": "clk", "Q": "q", "VDD": "vdd", "VSS": "vss"}

# size keys swept together in a margin run
PASS_DEVICES = {
    "tgff_1": ("wn_tg", "wp_tg"),
    "acff_1": ("wp_write",),
    "acssff_1": ("wp_write",),
}
AC_ELEMENTS = ("wn_ac", "wp_ac")

# widths in 0.01 um steps: the kit's narrowest device, and one NMOS finger of the row
NARROWEST_STEP = 15
AC_TOP_STEP = 71
PLACEHOLDER = "SWEPTWIDTH"


class WriteError(RuntimeError):
    """A write check that could not be run or read."""


@dataclass(frozen=True)
class Point:
    name: str
    expected: int
    q_v: float
    fraction: float
    correct: bool


@dataclass(frozen=True)
class Margin:
    cell: str
    corner: str
    keys: tuple[str, ...]
    chosen: tuple[float, ...]
    chosen_step: int
    narrowest_step: int | None
    widest_step: int | None
    passed: dict[int, bool]
    folder: Path


def correct(q_v: float, vdd: float, expected: int) -> bool:
    fraction = q_v / vdd
    return fraction >= HIGH if expected else fraction <= LOW


def worst(points: list[Point]) -> Point:
    """The point furthest from its expected value."""
    if not points:
        raise WriteError("no check points to judge")
    return max(points, key=lambda point: abs(point.expected - point.fraction))


def connections(include: str, cell: str) -> str:
    """The testbench nets in the order of the cell's ports, which an extracted netlist may shuffle."""
    for _, line in netlist.joined_lines(include):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = [word for word in words[2:] if "=" not in word]
            break
    else:
        raise WriteError(f"the netlist has no subcircuit {cell}")
    if sorted(port.upper() for port in ports) != sorted(NETS):
        raise WriteError(f"{cell} has the ports {' '.join(ports)}, not {' '.join(NETS)}")
    return " ".join(NETS[port.upper()] for port in ports)


def render_deck(cell: str, corner: sim.Corner, include: str, ports: str,
                steps: list[int] | None = None) -> str:
    if not DECK.is_file():
        raise WriteError(f"no write deck at {DECK}")
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                     trim_blocks=True)
    return environment.from_string(DECK.read_text()).render(
        cell=cell, corner=corner.name, library=corner.library, vdd=f"{corner.vdd:.2f}",
        temp=f"{corner.temp:g}", include=include, ports=ports, steps=steps or [],
        suffix="_s$step" if steps else "",
    )


def expected_figures(suffix: str = "") -> list[str]:
    return [f"vdd_v{suffix}"] + [f"{name}_q_v{suffix}" for name in POINTS]


def judge(values: dict[str, float], corner: sim.Corner, suffix: str = "") -> dict[str, Point]:
    missing = [name for name in expected_figures(suffix) if name not in values]
    if missing:
        raise WriteError(f"figures missing from the write check: {', '.join(missing)}")
    vdd = values[f"vdd_v{suffix}"]
    if abs(vdd - corner.vdd) > 1e-3:
        raise WriteError(f"the deck ran at {vdd} V, not at the {corner.name} supply of {corner.vdd} V")
    points = {}
    for name, expected in POINTS.items():
        q_v = values[f"{name}_q_v{suffix}"]
        points[name] = Point(name, expected, q_v, q_v / vdd, correct(q_v, vdd, expected))
    return points


def write_check(cdl: Path, cell: str, corner: str, base: Path | None = None,
                binary: str = "ngspice") -> dict[str, Point]:
    """Run the deck on one netlist and judge the settled Q at every check point."""
    settings = sim.corner(corner)
    cdl = Path(cdl)
    if not cdl.is_file():
        raise WriteError(f"no netlist at {cdl}")
    include = sim.spice_include(cdl.read_text())
    deck = render_deck(cell, settings, f"{cell}.inc", connections(include, cell))
    values, _ = sim.simulate(f"write_{cell}_{corner}", deck, {f"{cell}.inc": include},
                             expected_figures(), base, binary)
    return judge(values, settings)


def window(passed: dict[int, bool], chosen_step: int) -> tuple[int | None, int | None]:
    """First and last step of the unbroken run of passing steps that holds the chosen one."""
    if not passed.get(chosen_step, False):
        return None, None
    low = high = chosen_step
    while passed.get(low - 1, False):
        low -= 1
    while passed.get(high + 1, False):
        high += 1
    return low, high


def write_margin(cell: str, corner: str, sizes: dict, keys: tuple[str, ...] | None = None,
                 top_step: int | None = None, template: Path | None = None,
                 base: Path | None = None, binary: str = "ngspice") -> Margin:
    """Sweep one width from 0.15 um up in 0.01 um steps, all steps in one ngspice process.

    The keys default to the master pass device and all take the swept width. The sweep
    ends at top_step, or at the widest chosen value of the keys.
    """
    settings = sim.corner(corner)
    if keys is None:
        if cell not in PASS_DEVICES:
            raise WriteError(f"no master pass device is known for {cell}")
        keys = PASS_DEVICES[cell]
    missing = [key for key in keys if key not in sizes]
    if missing:
        raise WriteError(f"{cell}: the size vector has no {', '.join(missing)}")
    chosen_step = round(min(sizes[key] for key in keys) * 100)
    top_step = top_step or round(max(sizes[key] for key in keys) * 100)
    if top_step < chosen_step:
        raise WriteError(f"{cell}: the sweep ends at step {top_step}, below the chosen {chosen_step}")
    steps = list(range(NARROWEST_STEP, top_step + 1))

    # the swept keys render as a placeholder that becomes a deck parameter
    template = template or ROOT / "cells" / cell / f"{cell}.cdl.j2"
    swept = dict(sizes, **{key: PLACEHOLDER for key in keys})
    cdl = netlist.render_cdl(template, swept, f"{template.name} with {', '.join(keys)} swept")
    include = sim.spice_include(cdl)
    marked = f"w={PLACEHOLDER}u"
    if marked not in include:
        raise WriteError(f"{template}: no device width takes {', '.join(keys)}")
    include = include.replace(marked, "w={swept_width}")
    if PLACEHOLDER in include:
        raise WriteError(f"{template}: {', '.join(keys)} is used for more than a device width")

    deck = render_deck(cell, settings, f"{cell}.inc", connections(include, cell), steps)
    expected = [name for step in steps for name in expected_figures(f"_s{step}")]
    values, folder = sim.simulate(f"margin_{cell}_{corner}", deck, {f"{cell}.inc": include},
                                  expected, base, binary)
    passed = {step: all(point.correct for point in judge(values, settings, f"_s{step}").values())
              for step in steps}
    low, high = window(passed, chosen_step)
    chosen = tuple(sizes[key] for key in keys)
    return Margin(cell, corner, tuple(keys), chosen, chosen_step, low, high, passed, folder)


# command line

def describe(margin: Margin) -> str:
    chosen = "/".join(f"{width:.2f}" for width in margin.chosen)
    if margin.narrowest_step is not None:
        return f"{margin.narrowest_step / 100:.2f} to {margin.widest_step / 100:.2f} ({chosen})"
    spans = []
    for step, ok in sorted(margin.passed.items()):
        if ok and spans and spans[-1][1] == step - 1:
            spans[-1][1] = step
        elif ok:
            spans.append([step, step])
    if not spans:
        return f"none from 0.15 to {max(margin.passed) / 100:.2f} ({chosen})"
    return f"fails ({chosen}), writes " + ", ".join(f"{low / 100:.2f} to {high / 100:.2f}" for low, high in spans)


def verdict(points: dict[str, Point], names: tuple[str, ...]) -> str:
    point = worst([points[name] for name in names])
    return f"{'yes' if all(points[name].correct for name in names) else 'no'} ({point.fraction:.3f})"


def evaluate(cell: str, corner: str, sizes: dict, base: Path | None) -> list[str]:
    folder = sim.run_folder(f"cdl_{cell}_{corner}", base)
    template = ROOT / "cells" / cell / f"{cell}.cdl.j2"
    cdl = folder / f"{cell}.cdl"
    cdl.write_text(netlist.render_cdl(template, sizes, f"cells/{cell}/{cell}.cdl.j2 and the write check's sizes"))
    points = write_check(cdl, cell, corner, base)
    row = [cell, corner] + [verdict(points, names) for names in GROUPS.values()]
    row.append(describe(write_margin(cell, corner, sizes, base=base)))
    if all(key in sizes for key in AC_ELEMENTS):
        row.append(describe(write_margin(cell, corner, sizes, AC_ELEMENTS, AC_TOP_STEP, base=base)))
    else:
        row.append("no AC element")
    return row


def list_table(rows: list[list[str]]) -> str:
    header = ["Cell", "Corner", *GROUPS, "Pass device (um)", "AC element (um)"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {entry}" for entry in row[1:]]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m hatch_sizer.write",
                                     description="write check and width margins of flops, printed as a table")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--set", action="append", default=[], metavar="KEY=UM",
                        help="replace one size of every cell's committed vector")
    parser.add_argument("--jobs", type=int, default=1, help="cells and corners run side by side")
    parser.add_argument("--base", type=Path, default=None, help="folder for the run folders")
    args = parser.parse_args(argv)

    overrides = {}
    for text in args.set:
        key, _, value = text.partition("=")
        try:
            overrides[key] = float(value)
        except ValueError:
            parser.error(f"--set {text} is not KEY=UM")
    tasks = []
    for cell in args.cells:
        sizes = Cell(cell).sizes()
        unknown = [key for key in overrides if key not in sizes]
        if unknown:
            parser.error(f"{cell} has no size {', '.join(unknown)}")
        for corner in args.corners.split(","):
            tasks.append((cell, corner, dict(sizes, **overrides)))

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        rows = list(pool.map(lambda task: evaluate(*task, args.base), tasks))
    print(list_table(rows), end="")
    return 0 if all(entry.startswith("yes") for row in rows for entry in row[2:2 + len(GROUPS)]) else 1


if __name__ == "__main__":
    sys.exit(main())
