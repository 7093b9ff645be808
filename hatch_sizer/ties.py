"""Largest distance from a device to a well or substrate tie in a placed DEF: python3 -m hatch_sizer.ties DEF."""

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from hatch_sizer import template as T
from hatch_sizer.build import ROOT, WELLTAPS

LIMIT = T.TAP_PITCH_LIMIT
ORIENTATIONS = {"N", "S", "FN", "FS"}


class TieError(RuntimeError):
    """A DEF or LEF that can't be read, or a band with no tie to measure against."""


@dataclass(frozen=True)
class Placed:
    name: str
    master: str
    x: float
    y: float
    orient: str
    width: float


@dataclass(frozen=True)
class Band:
    """Devices of one kind in one placed cell, as a rectangle in um."""

    cell: str
    kind: str
    x: tuple[float, float]
    y: tuple[float, float]
    rail: int


@dataclass(frozen=True)
class Tie:
    kind: str
    x: tuple[float, float]
    y: tuple[float, float]
    rail: int


@dataclass(frozen=True)
class Worst:
    cell: str
    kind: str
    x: float
    y: float
    distance: float


# DEF reading

def read_def(path: Path) -> tuple[int, list[tuple[str, str, int, int, str]]]:
    """DEF units per um and every component as (name, master, x, y, orientation) in DEF units."""
    if not path.is_file():
        raise TieError(f"no DEF at {path}")
    text = path.read_text(errors="replace")

    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.MULTILINE)
    if not units:
        raise TieError(f"{path}: no UNITS DISTANCE MICRONS line")
    section = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS\b", text, re.MULTILINE | re.DOTALL)
    if not section:
        raise TieError(f"{path}: no COMPONENTS section")

    entries = [entry.strip() for entry in section.group(2).split(";")]
    entries = [entry for entry in entries if entry]
    components = []
    for entry in entries:
        fields = entry.split()
        if len(fields) < 3 or fields[0] != "-":
            raise TieError(f"{path}: unparsed component: {' '.join(fields)}")
        placement = re.search(r"\+\s*(PLACED|FIXED|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)", entry)
        if not placement:
            raise TieError(f"{path}: {fields[1]} is not placed")
        components.append((fields[1], fields[2], int(placement[2]), int(placement[3]), placement[4]))
    if len(components) != int(section.group(1)):
        raise TieError(f"{path}: COMPONENTS says {section.group(1)}, but {len(components)} are listed")
    return int(units.group(1)), components


def cell_widths(lef_folder: Path, masters: set[str]) -> dict[str, float]:
    widths = {}
    for master in sorted(masters):
        path = lef_folder / f"{master}.lef"
        if not path.is_file():
            raise TieError(f"no LEF for {master} at {path}")
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.MULTILINE)
        if not size:
            raise TieError(f"{path}: no SIZE line")
        if not math.isclose(float(size.group(2)), T.ROW_HEIGHT):
            raise TieError(f"{path}: {master} is {size.group(2)} um high, not one {T.ROW_HEIGHT} um row")
        widths[master] = float(size.group(1))
    return widths


def placed_cells(def_path: Path, lef_folder: Path = ROOT / "lef") -> list[Placed]:
    units, components = read_def(def_path)
    widths = cell_widths(lef_folder, {master for _, master, _, _, _ in components})
    cells = []
    for name, master, x, y, orient in components:
        if orient not in ORIENTATIONS:
            raise TieError(f"{def_path}: {name} is placed {orient}, which no row allows")
        cells.append(Placed(name, master, x / units, y / units, orient, widths[master]))
    return cells


# shapes in placed coordinates

def place(cell: Placed, x: tuple[float, float], y: tuple[float, float]) -> tuple[tuple[float, float], tuple[float, float]]:
    """Map a rectangle from cell coordinates into the block by the cell's orientation."""
    if cell.orient in ("S", "FN"):
        x = (cell.width - x[1], cell.width - x[0])
    if cell.orient in ("S", "FS"):
        y = (T.ROW_HEIGHT - y[1], T.ROW_HEIGHT - y[0])
    return (cell.x + x[0], cell.x + x[1]), (cell.y + y[0], cell.y + y[1])


def rail_line(cell: Placed, net: str) -> int:
    """The rail's y in nm, so that rows sharing a rail compare equal."""
    low = "VSS" if cell.orient in ("N", "FN") else "VDD"
    y = cell.y if net == low else cell.y + T.ROW_HEIGHT
    return round(y * 1000)


def bands_and_ties(cells: list[Placed]) -> tuple[list[Band], list[Tie]]:
    bands, ties = [], []
    for cell in cells:
        if cell.master in WELLTAPS:
            for kind, net, y in (("n-tie", "VDD", T.NTIE_ACTIV_Y), ("p-tie", "VSS", T.PTIE_ACTIV_Y)):
                ties.append(Tie(kind, *place(cell, T.TIE_ACTIV_X, y), rail_line(cell, net)))
            continue
        # The devices are taken to fill their band from edge to edge of the cell, which errs long
        # by the Activ margin at most.
        for kind, net, y in (("PMOS", "VDD", T.PMOS_BAND), ("NMOS", "VSS", T.NMOS_BAND)):
            bands.append(Band(cell.name, kind, *place(cell, (0.0, cell.width), y), rail_line(cell, net)))
    return bands, ties


# distance

def gap(value: float, span: tuple[float, float]) -> float:
    return max(0.0, span[0] - value, value - span[1])


def farthest(band: Band, ties: list[Tie]) -> Worst:
    """The point of the band that is farthest from its nearest tie, with that distance.

    Every tie counted here straddles the band's own rail line, so the band's edge away from the
    rail is the far one for all of them. Along that edge each tie's distance is a flat or a branch
    of sqrt((x - c)^2 + g^2), so the worst point is an end of the band, an end of a flat, or where
    two of those pieces cross.
    """
    if not ties:
        raise TieError(f"{band.cell}: its {band.kind} has no tie on its rail")
    rail_y = band.rail / 1000
    y = band.y[0] if abs(band.y[0] - rail_y) > abs(band.y[1] - rail_y) else band.y[1]

    pieces = []
    for tie in ties:
        lift = gap(y, tie.y)
        pieces += [(tie.x[0], lift), (tie.x[1], lift)]

    candidates = {band.x[0], band.x[1]}
    for index, (centre, lift) in enumerate(pieces):
        candidates.add(centre)
        for other, other_lift in pieces[index + 1:]:
            if not math.isclose(centre, other, abs_tol=1e-9):
                candidates.add((other ** 2 - centre ** 2 + other_lift ** 2 - lift ** 2) / (2 * (other - centre)))
            for level in (lift, other_lift):
                for start, base in ((centre, lift), (other, other_lift)):
                    if level > base:
                        rise = math.sqrt(level ** 2 - base ** 2)
                        candidates.update((start - rise, start + rise))

    def nearest(x: float) -> float:
        return min(math.hypot(gap(x, tie.x), gap(y, tie.y)) for tie in ties)

    inside = [x for x in candidates if band.x[0] <= x <= band.x[1]]
    x = max(inside, key=nearest)
    return Worst(band.cell, band.kind, x, y, nearest(x))


def worst(cells: list[Placed]) -> Worst:
    bands, ties = bands_and_ties(cells)
    if not bands:
        raise TieError("the DEF places no device")
    kinds = {"PMOS": "n-tie", "NMOS": "p-tie"}
    found = [farthest(band, [tie for tie in ties if tie.kind == kinds[band.kind] and tie.rail == band.rail])
             for band in bands]
    return max(found, key=lambda item: item.distance)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m hatch_sizer.ties")
    parser.add_argument("def_path", type=Path, metavar="DEF", help="placed or routed DEF")
    parser.add_argument("--lef", type=Path, default=ROOT / "lef", help="folder of <cell>.lef")
    args = parser.parse_args(argv)
    try:
        cells = placed_cells(args.def_path, args.lef)
        found = worst(cells)
    except TieError as exc:
        print(f"ties: FAIL: {exc}", file=sys.stderr)
        return 1
    taps = sum(cell.master in WELLTAPS for cell in cells)
    verdict = "PASS" if found.distance <= LIMIT else "FAIL"
    print(f"ties: {len(cells) - taps} cells, {taps} taps")
    print(f"ties: {verdict}: {found.distance:.3f} um from {found.cell} {found.kind} at "
          f"({found.x:.3f}, {found.y:.3f}) to its nearest tie, limit {LIMIT:g} um")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
