"""The pSD band that every row cell carries, added to Magic's GDS with KLayout."""

from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from hatch_sizer import template as T

PSD = (14, 0)


def add_band(gds: Path, cell_name: str, width: float, ties: bool = False) -> None:
    """Merge the full-width pSD band, and the tie band of a tap, into the top cell of gds, in place."""
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"{gds} has no cell {cell_name}")
    dbu = layout.dbu
    layer = layout.layer(*PSD)
    bands = [T.PSD_BAND_Y, T.PTIE_PSD_Y] if ties else [T.PSD_BAND_Y]
    band = kdb.Region()
    for y0, y1 in bands:
        band.insert(kdb.Box(0, round(y0 / dbu), round(width / dbu), round(y1 / dbu)))
    merged = (kdb.Region(cell.begin_shapes_rec(layer)) + band).merged()
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(merged)
    partial = gds.with_name(gds.stem + ".partial.gds")
    layout.write(str(partial))
    partial.replace(gds)
