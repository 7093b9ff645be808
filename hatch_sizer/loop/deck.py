"""The loop's own ngspice decks, rendered from hatch_sizer/loop/spice/."""

from __future__ import annotations

from pathlib import Path

import jinja2

FOLDER = Path(__file__).resolve().parent / "spice"

_ENVIRONMENT = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(FOLDER)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


def render(name: str, **values) -> str:
    """Render hatch_sizer/loop/spice/NAME; a value the template names but isn't given is an error."""
    return _ENVIRONMENT.get_template(name).render(**values)


def sources() -> list[Path]:
    return sorted(FOLDER.glob("*.sp"))
