"""Write check of a flop: Q after rising edges and in every static (D, CLK) state, and the pass device margin."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import jinja2

from hatch_sizer import netlist, sim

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
HIGH = 0.9
LOW = 0.1

# size keys of the device that writes the master, swept together in the margin run
PASS_DEVICES = {
    "tgff_1": ("wn_tg", "wp_tg"),
    "acff_1": ("wp_write",),
    "acssff_1": ("wp_write",),
}
# the kit's narrowest device, 0.15 um, in 0.01 um steps
NARROWEST_STEP = 15
PLACEHOLDER = "PASSWIDTH"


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
    chosen_step: int
    narrowest_step: int | None
    widest_step: int | None
    passed: dict[int, bool]
    folder: Path


def correct(q_v: float, vdd: float, expected: int) -> bool:
    fraction = q_v / vdd
    return fraction >= HIGH if expected else fraction <= LOW


def render_deck(cell: str, corner: sim.Corner, include: str, steps: list[int] | None = None) -> str:
    if not DECK.is_file():
        raise WriteError(f"no write deck at {DECK}")
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                     trim_blocks=True)
    return environment.from_string(DECK.read_text()).render(
        cell=cell, corner=corner.name, library=corner.library, vdd=f"{corner.vdd:.2f}",
        temp=f"{corner.temp:g}", include=include, steps=steps or [],
        suffix="_s$step" if steps else "",
    )


def judge(values: dict[str, float], corner: sim.Corner, suffix: str = "") -> dict[str, Point]:
    vdd = values[f"vdd_v{suffix}"]
    if abs(vdd - corner.vdd) > 1e-3:
        raise WriteError(f"the deck ran at {vdd} V, not at the {corner.name} supply of {corner.vdd} V")
    points = {}
    for name, expected in POINTS.items():
        q_v = values[f"{name}_q_v{suffix}"]
        points[name] = Point(name, expected, q_v, q_v / vdd, correct(q_v, vdd, expected))
    return points


def expected_figures(suffix: str = "") -> list[str]:
    return [f"vdd_v{suffix}"] + [f"{name}_q_v{suffix}" for name in POINTS]


def write_check(cdl: Path, cell: str, corner: str, base: Path | None = None,
                binary: str = "ngspice") -> dict[str, Point]:
    """Run the deck on one netlist and judge the settled Q at every check point."""
    settings = sim.corner(corner)
    cdl = Path(cdl)
    if not cdl.is_file():
        raise WriteError(f"no netlist at {cdl}")
    include = sim.spice_include(cdl.read_text())
    deck = render_deck(cell, settings, f"{cell}.inc")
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
    """Sweep one width from 0.15 um up in 0.01 um steps, every step in one ngspice process.

    The keys default to the master pass device of the cell and are all set to the swept width.
    The sweep ends at top_step, or at the widest chosen value of the keys.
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

    deck = render_deck(cell, settings, f"{cell}.inc", steps)
    expected = [name for step in steps for name in expected_figures(f"_s{step}")]
    values, folder = sim.simulate(f"margin_{cell}_{corner}", deck, {f"{cell}.inc": include},
                                  expected, base, binary)
    passed = {step: all(point.correct for point in judge(values, settings, f"_s{step}").values())
              for step in steps}
    low, high = window(passed, chosen_step)
    return Margin(cell, corner, tuple(keys), chosen_step, low, high, passed, folder)
