"""LEF abstracts read back from the built GDS."""

from __future__ import annotations

from pathlib import Path
from typing import NamedTuple

import klayout.db as kdb

from hatch_sizer import template as T

METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
VIA1 = (19, 0)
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


def joined_metal2(metal1: kdb.Region, metal2: kdb.Region, via1: kdb.Region,
                  start: kdb.Region) -> tuple[kdb.Region, kdb.Region]:
    """Metal1 and Metal2 of the net that holds the Metal1 pieces in start, joined through Via1."""
    net1, net2 = start.merged(), kdb.Region()
    while True:
        grown2 = metal2.interacting(via1.interacting(net1)).merged()
        grown1 = (metal1.interacting(via1.interacting(grown2)) + net1).merged()
        if grown1.area() == net1.area() and grown2.area() == net2.area():
            return net1, net2
        net1, net2 = grown1, grown2


def cell_lef(gds: Path, cell_name: str, width: float, directions: dict[str, str], welltap: bool = False) -> str:
    """Abstract of a row cell, read from the GDS.

    A signal pin is the Metal1 under its label and all Metal1 and Metal2 joined to it through Via1, so
    that the router may land on the net's own Metal2. A rail is the Metal1 under its label. All other
    metal is OBS."""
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

    metal2 = kdb.Region(cell.begin_shapes_rec(layout.layer(*METAL2))).merged()
    via1 = kdb.Region(cell.begin_shapes_rec(layout.layer(*VIA1))).merged()

    pins: dict[str, kdb.Region] = {}
    pins2: dict[str, kdb.Region] = {}
    claimed, claimed2 = kdb.Region(), kdb.Region()
    for name, points in labels.items():
        pieces = kdb.Region()
        for polygon in metal1.each():
            if any(polygon.inside(point) for point in points):
                pieces.insert(polygon)
        if pieces.is_empty():
            raise LefError(f"{gds}: label {name} lies on no Metal1")
        pieces2 = kdb.Region()
        if name not in RAIL_USE:
            pieces, pieces2 = joined_metal2(metal1, metal2, via1, pieces)
        if not (pieces & claimed).is_empty() or not (pieces2 & claimed2).is_empty():
            raise LefError(f"{gds}: label {name} shares its metal with another port")
        pins[name], pins2[name] = pieces, pieces2
        claimed += pieces
        claimed2 += pieces2
    obstruction = metal1 - claimed
    metal2 = metal2 - claimed2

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
        if not pins2[name].is_empty():
            lines.append("      LAYER Metal2 ;")
            lines += [f"        {r}" for r in rects(pins2[name], dbu)]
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


Rect = tuple[float, float, float, float]


def shapes(text: str) -> dict[str, dict[str, list[Rect]]]:
    """Rectangles of each pin of one macro by layer, and of its obstructions under 'OBS', read from LEF
    text that this module writes."""
    found: dict[str, dict[str, list[Rect]]] = {}
    current = None
    layer = None
    for number, raw in enumerate(text.splitlines(), start=1):
        words = raw.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN" and len(words) == 2:
            current, layer = words[1], None
            found[current] = {}
        elif words[0] == "OBS" and len(words) == 1:
            current, layer = "OBS", None
            found.setdefault(current, {})
        elif words[0] == "END" and current and (len(words) == 1 and current == "OBS" or words[1:] == [current]):
            current = None
        elif words[0] == "LAYER" and current:
            layer = words[1]
        elif words[0] == "RECT" and current:
            if layer is None:
                raise LefError(f"line {number}: a RECT before any LAYER")
            try:
                x0, y0, x1, y1 = (float(w) for w in words[1:5])
            except ValueError as exc:
                raise LefError(f"line {number}: unreadable RECT '{raw.strip()}'") from exc
            if len(words) != 5 or x0 >= x1 or y0 >= y1:
                raise LefError(f"line {number}: a RECT takes four numbers, lower left first, not '{raw.strip()}'")
            found[current].setdefault(layer, []).append((x0, y0, x1, y1))
    if not any(name != "OBS" for name in found):
        raise LefError("the LEF has no PIN")
    return found


def pin_rects(text: str) -> dict[str, list[Rect]]:
    """Metal1 rectangles of each pin of one macro, read from LEF text that this module writes."""
    return {name: layers.get("Metal1", []) for name, layers in shapes(text).items() if name != "OBS"}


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


# The router reaches a pin with a Via1 on its Metal1 and a vertical Metal2 landing on the Metal2 track
# of that point, which must meet M2.d: 0.72 um of a 0.20 um wire, with Mn.b to the cell's other
# Metal2 above and below (1.14 um of free track), or merge with the pin's own Metal2. From there it
# goes up to Metal3 through a Via2, whose Metal2 pad is 0.21 by 0.29 um in the kit's OpenROAD
# technology LEF (Via2_YX and Via2_YY of platforms/ihp-sg13g2/lef/sg13g2_tech.lef), 5 nm wider than
# the landing. Metal1 and Metal3 tracks have the same pitch and offset, so the Via2 may sit on the crossing.
LANDING = T.RULES.m2_area / T.RULES.m2_width
VIA2_PAD = (0.21, 0.29)


class Access(NamedTuple):
    x: float
    y: float
    landing: float  # free Metal2 track in um, inf where the pin's own Metal2 is the landing
    via2: bool  # the router's Via2 pad fits on the crossing


def access_points(text: str, width: float, pin: str) -> list[Access]:
    """Every crossing of tracks on the pin's Metal1, with the Metal2 landing length that the cell leaves
    there (the free length of the Metal2 track between other nets' Metal2, Mn.b kept, inside the cell,
    or infinite where the pin's own Metal2 of at least M2.d covers the crossing) and whether a Via2 pad
    on the crossing keeps Mn.b from other nets' Metal2."""
    found = shapes(text)
    if pin not in found or pin == "OBS":
        raise LefError(f"the LEF has no pin {pin}")
    own1 = found[pin].get("Metal1", [])
    own2 = found[pin].get("Metal2", [])
    others = [r for name, layers in found.items() if name != pin for r in layers.get("Metal2", [])]
    space = T.RULES.m2_space
    half = T.RULES.m2_width / 2
    columns = [T.m2_track(i) for i in range(T.sites_for(width) + 1) if T.m2_track(i) < width]
    rows = [T.m1_track(t) for t in sorted(T.usable_m1_tracks() + list(T.GATE_CONTACT_TRACKS))]
    points = []
    for x in columns:
        for y in rows:
            if not any(x0 <= x <= x1 and y0 <= y <= y1 for x0, y0, x1, y1 in own1):
                continue
            pad = (x - VIA2_PAD[0] / 2, y - VIA2_PAD[1] / 2, x + VIA2_PAD[0] / 2, y + VIA2_PAD[1] / 2)
            via2 = not any(closer_than(r, pad, space) for r in others)
            if any(x0 <= x - half and x + half <= x1 and y0 <= y <= y1 for x0, y0, x1, y1 in own2) \
                    and joined_area(own2, x, y) >= T.RULES.m2_area - 1e-9:
                points.append(Access(x, y, float("inf"), via2))
                continue
            low, high = 0.0, T.ROW_HEIGHT
            for x0, y0, x1, y1 in others:
                if x0 >= x + half + space - 1e-9 or x1 <= x - half - space + 1e-9:
                    continue
                if y1 <= y:
                    low = max(low, y1 + space)
                elif y0 >= y:
                    high = min(high, y0 - space)
                else:
                    low, high = y, y
            points.append(Access(x, y, round(max(0.0, high - low), 4), via2))
    return points


def closer_than(a: Rect, b: Rect, space: float) -> bool:
    """Two rectangles less than space apart, measured along x or y where they face each other, or
    corner to corner."""
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5 < space - 1e-9


def joined_area(rects: list[Rect], x: float, y: float) -> float:
    """Area of the rectangles that touch, one through another, the one holding (x, y)."""
    group = [r for r in rects if r[0] <= x <= r[2] and r[1] <= y <= r[3]][:1]
    rest = [r for r in rects if r not in group]
    grown = True
    while grown:
        grown = False
        for r in list(rest):
            if any(r[0] <= g[2] and g[0] <= r[2] and r[1] <= g[3] and g[1] <= r[3] for g in group):
                group.append(r)
                rest.remove(r)
                grown = True
    return sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in group)


def pins_without_access(text: str, width: float) -> list[str]:
    """Signal pins where no crossing on their Metal1 leaves both a Metal2 landing of M2.d and room for
    the router's Via2, each with what its best crossing leaves."""
    short = []
    for name in pin_rects(text):
        if name in RAIL_USE:
            continue
        points = access_points(text, width, name)
        if any(p.landing >= LANDING - 1e-9 and p.via2 for p in points):
            continue
        best = max((p.landing for p in points), default=0.0)
        if best < LANDING - 1e-9:
            short.append(f"{name} ({best:.3f} um of Metal2 track, {LANDING:.2f} needed)")
        else:
            short.append(f"{name} (no crossing with a landing leaves Mn.b around a Via2 pad)")
    return short
