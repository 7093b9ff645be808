"""Render a drawing into the Magic Tcl script that paints it."""

from __future__ import annotations

from pathlib import Path

import jinja2

from hatch_sizer import template as T
from hatch_sizer.layout.draw import Drawing
from hatch_sizer.layout.plan import PAINT_ORDER

ENVIRONMENT = jinja2.Environment(
    loader=jinja2.PackageLoader("hatch_sizer.layout", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
)


def render(drawing: Drawing, source: str) -> str:
    layers = []
    for layer in PAINT_ORDER:
        shapes = [b for b in drawing.boxes if b.layer == layer]
        if shapes:
            layers.append((layer, shapes))
    return ENVIRONMENT.get_template("cell.tcl.j2").render(
        name=drawing.name,
        source=source,
        layers=layers,
        labels=drawing.labels,
        width=drawing.width,
        height=T.ROW_HEIGHT,
        gds=f"{drawing.name}.gds",
    )


def write_atomic(path: Path, text: str) -> None:
    """Write through a temporary file so that a failed run leaves no half-written view."""
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)
