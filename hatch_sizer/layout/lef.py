"""LEF abstracts read back from the built GDS."""

from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from hatch_sizer import template as T

METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
LEF_LAYERS = {METAL1: "Metal1", METAL2: "Metal2"}
RAIL_USE = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(ValueError):
    """The GDS can't be turned into an abstract."""


def site_lef() -> str:
    return (
        "VERSION 5.8 ;\n"
        f"SITE {T.SITE_NAME}\n"
        "  CLASS CORE ;\n"
        "  SYMMETRY Y ;\n"
        f"  SIZE {T.SITE_WIDTH:.2f} BY {T.ROW_HEIGHT:.2f} ;\n"
        f"END {T.SITE_NAME}\n"
        "END LIBRARY\n"
    )


def fmt(value: float) -> str:
    return f"{value:.3f}".rstrip("0").rstrip(".")


def rects(region: kdb.Region, dbu: float) -> list[str]:
    out = []
    for polygon in region.each_merged():
        for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            b = piece.bbox()
            out.append(f"RECT {fmt(b.left * dbu)} {fmt(b.bottom * dbu)} {fmt(b.right * dbu)} {fmt(b.top * dbu)} ;")
    return sorted(out)


def cell_lef(gds: Path, cell_name: str, width: float, directions: dict[str, str], welltap: bool = False) -> str:
    """Abstract of a row cell: Metal1 pieces that touch a port label become its pin, all else is OBS."""
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{gds} has no cell {cell_name}")
    dbu = layout.dbu

    metal1 = kdb.Region(cell.begin_shapes_rec(layout.layer(*METAL1))).merged()
    labels = {}
    for shape in cell.shapes(layout.layer(*METAL1_TEXT)).each():
        if shape.is_text():
            labels.setdefault(shape.text_string, []).append(shape.text_pos)
    missing = [name for name in list(directions) + list(RAIL_USE) if name not in labels]
    if missing:
        raise LefError(f"{gds}: no Metal1 label for port {', '.join(missing)}")

    pins: dict[str, kdb.Region] = {}
    claimed = kdb.Region()
    for name, points in labels.items():
        pieces = kdb.Region()
        for polygon in metal1.each():
            if any(polygon.inside(point) for point in points):
                pieces.insert(polygon)
        if pieces.is_empty():
            raise LefError(f"{gds}: label {name} lies on no Metal1")
        if not (pieces & claimed).is_empty():
            raise LefError(f"{gds}: label {name} shares its Metal1 with another port")
        pins[name] = pieces
        claimed += pieces
    obstruction = metal1 - claimed
    metal2 = kdb.Region(cell.begin_shapes_rec(layout.layer(*METAL2))).merged()

    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell_name}",
        "  CLASS CORE WELLTAP ;" if welltap else "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {fmt(width)} BY {fmt(T.ROW_HEIGHT)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {T.SITE_NAME} ;",
    ]
    order = list(directions) + [name for name in RAIL_USE if name not in directions]
    for name in sorted(pins, key=lambda n: order.index(n) if n in order else len(order)):
        if name in RAIL_USE:
            head = ["    DIRECTION INOUT ;", f"    USE {RAIL_USE[name]} ;", "    SHAPE ABUTMENT ;"]
        else:
            head = [f"    DIRECTION {directions[name].upper()} ;", "    USE SIGNAL ;"]
        lines += [f"  PIN {name}", *head, "    PORT", "      LAYER Metal1 ;"]
        lines += [f"        {r}" for r in rects(pins[name], dbu)]
        lines += ["    END", f"  END {name}"]
    if not obstruction.is_empty() or not metal2.is_empty():
        lines.append("  OBS")
        for layer_name, region in (("Metal1", obstruction), ("Metal2", metal2)):
            if not region.is_empty():
                lines.append(f"    LAYER {layer_name} ;")
                lines += [f"      {r}" for r in rects(region, dbu)]
        lines.append("  END")
    lines += [f"END {cell_name}", "END LIBRARY", ""]
    return "\n".join(lines)


def pin_rects(text: str) -> dict[str, list[tuple[float, float, float, float]]]:
    """Metal1 rectangles of each signal pin of one macro, read from LEF text that this module writes."""
    pins: dict[str, list] = {}
    current = None
    layer = None
    for number, raw in enumerate(text.splitlines(), start=1):
        words = raw.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN":
            current, layer = words[1], None
            pins[current] = []
        elif words[0] == "END" and current and len(words) > 1 and words[1] == current:
            current = None
        elif words[0] == "LAYER" and current:
            layer = words[1]
        elif words[0] == "RECT" and current and layer == "Metal1":
            try:
                x0, y0, x1, y1 = (float(w) for w in words[1:5])
            except ValueError as exc:
                raise LefError(f"line {number}: unreadable RECT '{raw.strip()}'") from exc
            if len(words) != 5:
                raise LefError(f"line {number}: a RECT takes four numbers, not '{raw.strip()}'")
            pins[current].append((x0, y0, x1, y1))
    if not pins:
        raise LefError("the LEF has no PIN")
    return pins


def pins_off_grid(text: str, width: float) -> list[str]:
    """Signal pins whose Metal1 covers no crossing of a Metal1 track and a Metal2 track."""
    columns = [T.m2_track(i) for i in range(T.sites_for(width) + 1) if T.m2_track(i) < width]
    rows = T.usable_m1_tracks() + list(T.GATE_CONTACT_TRACKS)
    rows = [T.m1_track(t) for t in sorted(rows)]
    off = []
    for name, shapes in pin_rects(text).items():
        if name in RAIL_USE:
            continue
        if not any(x0 <= x <= x1 and y0 <= y <= y1 for x0, y0, x1, y1 in shapes for x in columns for y in rows):
            off.append(name)
    return off
