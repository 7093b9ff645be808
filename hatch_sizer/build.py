"""Build every view of a cell from its sources: CDL, Magic Tcl, GDS and LEF."""

from __future__ import annotations

import importlib.util
from dataclasses import dataclass
from pathlib import Path

from hatch_sizer import netlist, space
from hatch_sizer.layout import band, draw, lef, magic, tcl
from hatch_sizer.layout.plan import Plan, PlanError

ROOT = Path(__file__).resolve().parent.parent
WELLTAPS = {"tap_1"}


class BuildError(RuntimeError):
    """A cell whose views could not be built."""


@dataclass
class Cell:
    name: str
    root: Path = ROOT

    @property
    def folder(self) -> Path:
        return self.root / "cells" / self.name

    def sizes(self, path: Path | None = None) -> dict:
        try:
            return space.read_vector(path or self.folder / "sizes.toml")
        except space.SpaceError as exc:
            raise BuildError(f"{self.name}: {exc}") from exc

    def plan(self, sizes: dict) -> Plan:
        source = self.folder / "layout.py"
        if not source.is_file():
            raise BuildError(f"{self.name}: no layout plan at {source}")
        spec = importlib.util.spec_from_file_location(f"hatch_cells.{self.name}", source)
        module = importlib.util.module_from_spec(spec)
        try:
            spec.loader.exec_module(module)
            plan = module.plan(sizes)
        except PlanError:
            raise
        except Exception as exc:
            raise BuildError(f"{source}: {type(exc).__name__}: {exc}") from exc
        if not isinstance(plan, Plan) or plan.name != self.name:
            raise BuildError(f"{source}: plan() must return the Plan of {self.name}")
        return plan


def placed_sites(cell: Cell, sizes: Path | None = None) -> tuple[int, int]:
    """Placed width in sites of the cell's sizes.toml (or the file given) and of its start.toml, from the
    plan alone; both vectors are held against the space first."""
    folder_space = space.load(cell.folder)
    out = []
    for path in (sizes or cell.folder / "sizes.toml", cell.folder / "start.toml"):
        try:
            vector = folder_space.check(space.read_vector(path), str(path))
        except space.SpaceError as exc:
            raise BuildError(str(exc)) from exc
        out.append(cell.plan(vector).width_sites())
    return out[0], out[1]


def check_no_wider(cell: Cell, sizes: Path | None = None) -> int:
    """The sizing loop never commits a vector wider than the start: the placed sites of sizes.toml, or
    BuildError where they pass the start's."""
    placed, start = placed_sites(cell, sizes)
    if placed > start:
        raise BuildError(f"{cell.name}: {sizes or 'sizes.toml'} places in {placed} sites, wider than its start "
                         f"({start} sites)")
    return placed


def build_cell(cell: Cell, build: Path, sizes: dict | None = None, vector: str = "sizes.toml") -> dict:
    """Render the CDL and the Tcl, run Magic, add the band and write the LEF under build/.

    sizes replaces the cell's sizes.toml (vector names it in the views' generated-by lines); a flop with a
    space.toml has its vector held against the space before anything is drawn."""
    views = [build / "cdl" / f"{cell.name}.cdl", build / "tcl" / f"{cell.name}.tcl",
             build / "gds" / f"{cell.name}.gds", build / "lef" / f"{cell.name}.lef"]
    for stale in views:
        stale.unlink(missing_ok=True)

    if sizes is None:
        sizes = cell.sizes()
    if (cell.folder / "space.toml").is_file():
        try:
            sizes = space.load(cell.folder).check(sizes, vector)
        except space.SpaceError as exc:
            raise BuildError(str(exc)) from exc
    source = f"cells/{cell.name}/layout.py and cells/{cell.name}/{vector}"

    cdl = netlist.render_cdl(cell.folder / f"{cell.name}.cdl.j2", sizes,
                             f"cells/{cell.name}/{cell.name}.cdl.j2 and cells/{cell.name}/{vector}")
    tcl.write_atomic(build / "cdl" / f"{cell.name}.cdl", cdl)

    plan = cell.plan(sizes)
    drawing = draw.draw(plan)
    script = build / "tcl" / f"{cell.name}.tcl"
    tcl.write_atomic(script, tcl.render(drawing, source))

    # the band goes in before the GDS takes its name, so a failed step leaves no GDS behind
    gds = build / "gds" / f"{cell.name}.gds"
    unbanded = gds.with_name(f"{cell.name}.magic.gds")
    try:
        magic.run_script(script, unbanded)
        band.add_band(unbanded, cell.name, drawing.width, ties=plan.ties)
        unbanded.replace(gds)
    finally:
        unbanded.unlink(missing_ok=True)

    directions = {pin.net: pin.direction for pin in plan.pins}
    text = lef.cell_lef(gds, cell.name, drawing.width, directions, welltap=cell.name in WELLTAPS)
    # neither drc nor lvs sees a pin that the router can't land on, and the block's router stalls there
    short = lef.pins_without_access(text, drawing.width)
    if short:
        raise BuildError(f"{cell.name}: no Metal2 landing for pin {', '.join(short)}")
    tcl.write_atomic(build / "lef" / f"{cell.name}.lef", text)
    return {"cell": cell.name, "width_um": drawing.width, "sites": plan.width_sites(), "gds": str(gds),
            "plan": plan}
