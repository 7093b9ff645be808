"""Parameter space of a flop's size vector (cells/<cell>/space.toml) and its fixed list of plan vectors.

A space names every width and length of the cell's CDL template:

    [width.wn_in]           # wn_* widths lie in the NMOS row, wp_* in the PMOS row
    least = 0.30
    greatest = 1.42
    step = 0.01
    fingers = 2             # most fingers the plan draws; a width past one finger takes two
    neighbours = ["wn_master"]   # widths drawn beside it (default: the names beside it in the file)

    [length.l_ac]
    lengths = [0.13, 0.18, 0.26, 0.39]

    [ties]                  # a name that always takes another's value
    wp_ac = "wn_ac"
"""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import jinja2.meta

from hatch_sizer import template as T

# widths at which a contact takes its second and third cut (hatch_sizer.layout.draw.cuts_across)
CUT_STEPS = (0.64, 0.98)
EPS = 1e-9


class SpaceError(ValueError):
    """A space or a vector that can't be used."""


def on_grid(value: float, grid: float = 0.005) -> bool:
    return abs(value / grid - round(value / grid)) < 1e-6


@dataclass(frozen=True)
class Width:
    name: str
    least: float
    greatest: float
    step: float
    fingers: int = 1
    neighbours: tuple[str, ...] | None = None  # widths drawn beside it; None takes the names beside it in the file

    @property
    def row(self) -> str:
        return self.name[1]

    def values(self) -> list[float]:
        count = round((self.greatest - self.least) / self.step)
        return [round(self.least + i * self.step, 4) for i in range(count + 1)]

    def holds(self, value: float) -> bool:
        if value < self.least - EPS or value > self.greatest + EPS:
            return False
        return abs((value - self.least) / self.step - round((value - self.least) / self.step)) < 1e-6


@dataclass(frozen=True)
class Length:
    name: str
    lengths: tuple[float, ...]

    @property
    def least(self) -> float:
        return min(self.lengths)

    @property
    def greatest(self) -> float:
        return max(self.lengths)

    def values(self) -> list[float]:
        return sorted(self.lengths)

    def holds(self, value: float) -> bool:
        return any(abs(value - v) < EPS for v in self.lengths)


@dataclass
class Space:
    cell: str
    names: dict[str, Width | Length]
    ties: dict[str, str] = field(default_factory=dict)

    @property
    def free(self) -> list[str]:
        """Names that a vector sets; tied names follow their leader."""
        return [n for n in self.names if n not in self.ties]

    def complete(self, vector: dict) -> dict:
        """The vector with every tied name set from its leader."""
        out = dict(vector)
        for follower, leader in self.ties.items():
            if leader in out:
                out[follower] = out[leader]
        return out

    def check(self, vector: dict, what: str = "vector") -> dict:
        """The vector as floats, or SpaceError naming every value that lies outside the space."""
        problems = []
        values: dict[str, float] = {}
        for name, value in vector.items():
            if name not in self.names:
                problems.append(f"{name} is not a name of the space")
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                problems.append(f"{name} = {value!r} is not a number")
                continue
            values[name] = float(value)
        for name in self.names:
            if name not in vector:
                problems.append(f"{name} is missing")
        for name, value in values.items():
            entry = self.names[name]
            if not entry.holds(value):
                if isinstance(entry, Width):
                    problems.append(f"{name} = {value} is not in {entry.least} to {entry.greatest} "
                                    f"in steps of {entry.step}")
                else:
                    problems.append(f"{name} = {value} is not one of {', '.join(map(str, entry.values()))}")
        for follower, leader in self.ties.items():
            if follower in values and leader in values and abs(values[follower] - values[leader]) > EPS:
                problems.append(f"{follower} = {values[follower]} is tied to {leader} = {values[leader]}")
        if problems:
            raise SpaceError(f"{self.cell}: {what} outside the space: " + "; ".join(problems))
        return values

    # the fixed list of vectors that every plan is drawn at

    def vectors(self, start: dict) -> list[tuple[str, dict]]:
        """The start; every free name at its least and greatest with the rest at the start; all least; all
        greatest; and every width either side of each step of the plan (contact cuts at 0.64 and 0.98 um,
        a second finger past 0.71 um NMOS and 1.07 um PMOS), once with the names beside it in the vector
        equal to it and once with them at the start."""
        start = self.check(start, "start")
        out: list[tuple[str, dict]] = [("start", start)]
        free = self.free
        for name in free:
            entry = self.names[name]
            out.append((f"{name}_least", self.complete(start | {name: entry.least})))
            out.append((f"{name}_greatest", self.complete(start | {name: entry.greatest})))
        out.append(("all_least", self.complete({n: self.names[n].least for n in free})))
        out.append(("all_greatest", self.complete({n: self.names[n].greatest for n in free})))
        for index, name in enumerate(free):
            entry = self.names[name]
            if not isinstance(entry, Width):
                continue
            if entry.neighbours is not None:
                neighbours = [n for n in entry.neighbours if n in free]
            else:
                neighbours = [n for n in free[max(0, index - 1):index + 2]
                              if n != name and isinstance(self.names[n], Width)]
            for value in self.step_values(entry):
                tag = f"{value:.2f}".replace(".", "p")
                equal = {n: value for n in neighbours if self.names[n].holds(value)}
                if equal:
                    out.append((f"{name}_{tag}_equal", self.complete(start | equal | {name: value})))
                unequal = self.complete(start | {name: value})
                if all(abs(unequal[n] - value) < EPS for n in neighbours):
                    # the start gives the neighbours this very value: take the nearest other one
                    for n in neighbours:
                        unequal[n] = min((v for v in self.names[n].values() if abs(v - value) > EPS),
                                         key=lambda v: abs(v - value))
                    unequal = self.complete(unequal)
                out.append((f"{name}_{tag}_unequal", unequal))
        seen: set[tuple] = set()
        unique = []
        for label, vector in out:
            key = tuple(sorted(vector.items()))
            if key in seen:
                continue
            seen.add(key)
            unique.append((label, self.check(vector, label)))
        return unique

    @staticmethod
    def step_values(entry: Width) -> list[float]:
        """Both sides of every step of the plan that the width's range reaches."""
        edges = [round(count * cut, 4) for count in range(1, entry.fingers + 1) for cut in CUT_STEPS]
        for count in range(1, entry.fingers):
            edges.append(round(count * T.MAX_FINGER[entry.row] + 0.01, 4))
        found = []
        for edge in edges:
            for value in (round(edge - 0.01, 4), edge):
                if entry.holds(value) and value not in found:
                    found.append(value)
        return sorted(found)


def template_names(path: Path) -> set[str]:
    if not path.is_file():
        raise SpaceError(f"no CDL template at {path}")
    environment = jinja2.Environment()
    try:
        return set(jinja2.meta.find_undeclared_variables(environment.parse(path.read_text())))
    except jinja2.TemplateSyntaxError as exc:
        raise SpaceError(f"{path}: {exc}") from exc


def number(where: str, key: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpaceError(f"{where}: {key} = {value!r} is not a number")
    return float(value)


def parse(text: str, cell: str, names: set[str], where: str = "space.toml") -> Space:
    """Read a space from TOML text; names are those that the CDL template uses."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as exc:
        raise SpaceError(f"{where}: {exc}") from exc
    unknown = set(data) - {"width", "length", "ties"}
    if unknown:
        raise SpaceError(f"{where}: unknown table {', '.join(sorted(unknown))} (width, length and ties are read)")
    entries: dict[str, Width | Length] = {}
    for name, table in data.get("width", {}).items():
        at = f"{where}: width.{name}"
        if not isinstance(table, dict):
            raise SpaceError(f"{at} is not a table")
        if name[:3] not in ("wn_", "wp_"):
            raise SpaceError(f"{at}: a width's name starts with wn_ (NMOS) or wp_ (PMOS)")
        extra = set(table) - {"least", "greatest", "step", "fingers", "neighbours"}
        if extra:
            raise SpaceError(f"{at}: unknown key {', '.join(sorted(extra))}")
        for key in ("least", "greatest", "step"):
            if key not in table:
                raise SpaceError(f"{at}: no {key}")
        least, greatest, step = (number(at, k, table[k]) for k in ("least", "greatest", "step"))
        fingers = table.get("fingers", 1)
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers not in (1, 2):
            raise SpaceError(f"{at}: fingers = {fingers!r}; the plans draw 1 or 2")
        if least > greatest:
            raise SpaceError(f"{at}: least {least} is above greatest {greatest}")
        if step <= 0:
            raise SpaceError(f"{at}: step {step} is not positive")
        for key, value in (("least", least), ("greatest", greatest), ("step", step)):
            if not on_grid(value):
                raise SpaceError(f"{at}: {key} {value} is off the 0.005 um grid")
        span = (greatest - least) / step
        if abs(span - round(span)) > 1e-6:
            raise SpaceError(f"{at}: step {step} does not divide {least} to {greatest}")
        neighbours = table.get("neighbours")
        if neighbours is not None:
            if not isinstance(neighbours, list) or not all(isinstance(n, str) for n in neighbours):
                raise SpaceError(f"{at}: neighbours is not a list of names")
            neighbours = tuple(neighbours)
        entry = Width(name, least, greatest, step, fingers, neighbours)
        if least < T.RULES.act_width - EPS:
            raise SpaceError(f"{at}: least {least} is under Act.a ({T.RULES.act_width} um)")
        if greatest > fingers * T.MAX_FINGER[entry.row] + EPS:
            raise SpaceError(f"{at}: greatest {greatest} needs more than {fingers} finger(s) of "
                             f"{T.MAX_FINGER[entry.row]} um")
        entries[name] = entry
    for name, table in data.get("length", {}).items():
        at = f"{where}: length.{name}"
        if name in entries:
            raise SpaceError(f"{at}: {name} is also a width")
        if not isinstance(table, dict) or set(table) != {"lengths"}:
            raise SpaceError(f"{at}: a length is a table with one key, lengths")
        lengths = table["lengths"]
        if not isinstance(lengths, list) or not lengths:
            raise SpaceError(f"{at}: lengths is not a list of numbers")
        values = tuple(number(at, "lengths", v) for v in lengths)
        if len(set(values)) != len(values):
            raise SpaceError(f"{at}: a length is listed twice")
        for value in values:
            if value < T.RULES.gat_width - EPS:
                raise SpaceError(f"{at}: {value} is under Gat.a ({T.RULES.gat_width} um)")
            if not on_grid(value):
                raise SpaceError(f"{at}: {value} is off the 0.005 um grid")
        entries[name] = Length(name, values)
    ties = data.get("ties", {})
    if not isinstance(ties, dict):
        raise SpaceError(f"{where}: ties is not a table")
    for follower, leader in ties.items():
        if not isinstance(leader, str):
            raise SpaceError(f"{where}: ties.{follower} names no other name")
        for name in (follower, leader):
            if name not in entries:
                raise SpaceError(f"{where}: ties.{follower} = {leader!r}: {name} is not a name of the space")
        if leader in ties:
            raise SpaceError(f"{where}: ties.{follower} follows {leader}, which follows another name")
        a, b = entries[follower], entries[leader]
        if type(a) is not type(b) or a.values() != b.values():
            raise SpaceError(f"{where}: ties.{follower} = {leader!r}, but the two ranges differ")
    for entry in entries.values():
        if isinstance(entry, Width) and entry.neighbours:
            for other in entry.neighbours:
                if not isinstance(entries.get(other), Width) or other == entry.name:
                    raise SpaceError(f"{where}: width.{entry.name}: neighbour {other} is not another width of the space")
    missing = names - set(entries)
    if missing:
        raise SpaceError(f"{where}: the CDL template of {cell} uses {', '.join(sorted(missing))}, "
                         f"which the space does not name")
    unused = set(entries) - names
    if unused:
        raise SpaceError(f"{where}: {', '.join(sorted(unused))} is not used by the CDL template of {cell}")
    return Space(cell, entries, dict(ties))


def load(folder: Path) -> Space:
    """The space of the cell in folder (cells/<cell>), held against its CDL template and start vector."""
    cell = folder.name
    path = folder / "space.toml"
    if not path.is_file():
        raise SpaceError(f"{cell}: no space at {path}")
    space = parse(path.read_text(), cell, template_names(folder / f"{cell}.cdl.j2"), str(path))
    start = read_vector(folder / "start.toml")
    space.check(start, f"start vector {folder / 'start.toml'}")
    return space


def read_vector(path: Path) -> dict:
    if not path.is_file():
        raise SpaceError(f"no size vector at {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise SpaceError(f"{path}: {exc}") from exc
