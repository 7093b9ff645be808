"""Setup, hold, D-to-Q and the ratios against tgff_1 and the kit's flop, from what the flops bench wrote."""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from hatch_sizer import sim
from hatch_sizer.characterise import waveform

CELLS = ("tgff_1", "acff_1", "acssff_1", "sg13g2_dfrbpq_1", "sg13g2_dfrbp_1")
REFERENCE = "tgff_1"
KIT = ("sg13g2_dfrbpq_1", "sg13g2_dfrbp_1")
KIT_REFERENCE = "sg13g2_dfrbpq_1"
# flops judged against tgff_1; the kit's flops are measured beside them and get no ratios
RATIO_CELLS = ("acff_1", "acssff_1")
CHECKS = ("setup", "hold")
EDGES = ("rise", "fall")

# shares of the supply and of the settled clock-to-Q
PUSH_OUT = 0.10
CORRECT = 0.10
GLITCH = 0.10

# largest gap (ps) left between the least working and the greatest failing D offset
RESOLUTION_PS = 2.0

# Q toggles expected over the energy window at each data activity (%)
TOGGLES = {0: 0, 10: 10, 100: 100}

TABLE = "flops_table.txt"
ENERGY_Q = "flops_energy_q{activity}.txt"
LOG = "run.log"


class FlopsError(RuntimeError):
    """Output of the flops deck that is missing, garbled or undecided."""


@dataclass(frozen=True)
class Copy:
    cell: str
    check: str
    edge: str
    pass_number: int
    index: int
    offset: float
    before: float
    end: float
    delay: float | None
    excursion: float | None


@dataclass
class Table:
    supply: float | None = None
    window: tuple[float, float] | None = None
    references: dict[tuple[str, str, str], float] = field(default_factory=dict)
    copies: list[Copy] = field(default_factory=list)
    unbracketed: list[str] = field(default_factory=list)


@dataclass(frozen=True)
class Result:
    value: float
    gap: float


def number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise FlopsError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlopsError(f"{where}: '{text}' is not finite")
    return value


def optional(text: str, where: str) -> float | None:
    return None if text == "none" else number(text, where)


def search_words(words: list[str], where: str) -> tuple[str, str, str]:
    cell, check, edge = words
    if cell not in CELLS or check not in CHECKS or edge not in EDGES:
        raise FlopsError(f"{where}: unknown search {cell} {check} {edge}")
    return cell, check, edge


def group_words(words: list[str], where: str) -> tuple[str, str, str, int]:
    cell, check, edge = search_words(words[:3], where)
    pass_text = words[3]
    pass_number = number(pass_text, where)
    if pass_number != int(pass_number) or pass_number < 1:
        raise FlopsError(f"{where}: pass '{pass_text}' is not a count")
    return cell, check, edge, int(pass_number)


def parse_table(text: str, source: str = TABLE) -> Table:
    """The deck's table: a header, then one reference per search, copies, unbracketed searches,
    window and supply."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["table", "flops"]:
        raise FlopsError(f"{source} does not start with 'table flops'")
    table = Table()
    sizes = {"reference": 5, "copy": 11, "unbracketed": 5, "window": 3, "supply": 2}
    for line_number, words in enumerate(lines[1:], start=2):
        where = f"{source}:{line_number}"
        kind = words[0]
        if kind not in sizes:
            raise FlopsError(f"{where}: unknown line '{' '.join(words)}'")
        if len(words) != sizes[kind]:
            raise FlopsError(f"{where}: {kind} has {len(words) - 1} fields, not {sizes[kind] - 1}")
        if kind == "reference":
            key = search_words(words[1:4], where)
            if key in table.references:
                raise FlopsError(f"{where}: second reference of {' '.join(words[1:4])}")
            table.references[key] = number(words[4], where)
        elif kind == "copy":
            cell, check, edge, pass_number = group_words(words[1:5], where)
            index = number(words[5], where)
            table.copies.append(Copy(cell, check, edge, pass_number, int(index), number(words[6], where),
                                     number(words[7], where), number(words[8], where),
                                     optional(words[9], where), optional(words[10], where)))
        elif kind == "unbracketed":
            table.unbracketed.append(" ".join(words[1:]))
        elif kind == "window":
            table.window = (number(words[1], where), number(words[2], where))
        else:
            table.supply = number(words[1], where)
    if table.supply is None or not table.supply > 0:
        raise FlopsError(f"{source} gives no positive supply")
    if table.window is None or not table.window[0] < table.window[1]:
        raise FlopsError(f"{source} gives no energy window")
    return table


def levels(check: str, edge: str) -> tuple[int, int]:
    """The value Q starts at and the value it must take: the new D for setup, the D sampled before
    it changes back for hold."""
    rising = edge == "rise"
    new = int(rising) if check == "setup" else int(not rising)
    return 1 - new, new


def works(copy: Copy, reference: float, supply: float) -> bool:
    """Whether Q took its new value at the end with at most PUSH_OUT more clock-to-Q than the
    reference, and for hold, no move past GLITCH once close to it."""
    start, new = levels(copy.check, copy.edge)
    if abs(copy.before - start * supply) > CORRECT * supply:
        raise FlopsError(f"{copy.cell} {copy.check} {copy.edge} pass {copy.pass_number} copy {copy.index}: "
                         f"Q is at {copy.before:.3f} V before CLK, not at {start * supply:.2f} V")
    if abs(copy.end - new * supply) > CORRECT * supply or copy.delay is None:
        return False
    if copy.delay > reference * (1 + PUSH_OUT):
        return False
    if copy.check == "hold":
        return copy.excursion is not None and copy.excursion <= GLITCH * supply
    return True


def search(copies: list[Copy], reference: float, supply: float) -> Result:
    """The least working offset of one search over all its passes, each judged against the one
    reference clock-to-Q. Every failing offset must lie below every working one, and the two sides
    must meet within RESOLUTION_PS."""
    if not copies:
        raise FlopsError("a search with no copies")
    name = f"{copies[0].cell} {copies[0].check} {copies[0].edge}"
    judged = [(copy.offset, works(copy, reference, supply)) for copy in copies]
    working = [offset for offset, good in judged if good]
    failing = [offset for offset, good in judged if not good]
    if not working or not failing:
        raise FlopsError(f"{name}: the copies don't bracket the change "
                         f"({'none works' if not working else 'none fails'})")
    value, below = min(working), max(failing)
    if not below < value:
        raise FlopsError(f"{name}: the copy at {below:g} ps fails above the one at {value:g} ps that works")
    if value - below > RESOLUTION_PS:
        raise FlopsError(f"{name}: {value - below:.3g} ps is left between failing and working copies, "
                         f"more than {RESOLUTION_PS:g} ps")
    return Result(value, value - below)


def least_d_to_q(copies: list[Copy], supply: float) -> float:
    """Least D-to-Q (offset plus clock-to-Q) over the setup copies whose Q took its new value."""
    values = []
    for copy in copies:
        _, new = levels(copy.check, copy.edge)
        if copy.delay is not None and abs(copy.end - new * supply) <= CORRECT * supply:
            values.append(copy.offset + copy.delay)
    if not values:
        raise FlopsError("no setup copy took its new value")
    return min(values)


def worse(values: dict[str, float]) -> tuple[str, float]:
    """The edge with the larger value."""
    if not values:
        raise FlopsError("no edge to choose from")
    edge = max(values, key=lambda name: values[name])
    return edge, values[edge]


def toggles(time, values, supply: float, start: float, end: float) -> int:
    """Crossings of half the supply, either way, from start to end."""
    count = 0
    for direction in ("rise", "fall"):
        found = waveform.crossings(time, values, supply / 2, direction)
        count += sum(1 for moment in found if start <= moment <= end)
    return count


def energy_paths(folder: Path) -> dict[int, Path]:
    return {activity: folder / ENERGY_Q.format(activity=activity) for activity in TOGGLES}


def check_toggles(paths: dict[int, Path], table: Table) -> None:
    """Q of every flop in each activity's run toggles exactly as often as that activity asks."""
    start, end = table.window
    for activity, expected in TOGGLES.items():
        path = paths[activity]
        try:
            wave = waveform.read_table(path)
        except waveform.WaveformError as exc:
            raise FlopsError(str(exc)) from None
        if wave.time[0] > start or wave.time[-1] < end:
            raise FlopsError(f"{path} does not cover the energy window")
        for cell in CELLS:
            name = f"v(q{cell})"
            try:
                values = wave[name]
            except waveform.WaveformError as exc:
                raise FlopsError(str(exc)) from None
            found = toggles(wave.time, values, table.supply, start, end)
            if found != expected:
                raise FlopsError(f"{cell} at {activity}% activity: Q toggles {found} times, not {expected}")


def deck_figures() -> list[str]:
    names = []
    for cell in CELLS:
        names += [f"{cell}_c2q_rise_ps", f"{cell}_c2q_fall_ps", f"{cell}_energy_fj", f"{cell}_energy0_fj",
                  f"{cell}_energy100_fj", f"{cell}_clk_pin_ff", f"{cell}_d_pin_ff", f"{cell}_leak_nw"]
    return names


def figures(table: Table, printed: dict[str, float]) -> dict[str, float]:
    """Setup, hold, D-to-Q and the ratios against tgff_1 and the kit's flop, from the table and the
    deck's figures."""
    if table.unbracketed:
        raise FlopsError("the deck found no bracket for " + ", ".join(table.unbracketed))
    result: dict[str, float] = {}
    for cell in CELLS:
        found: dict[tuple[str, str], Result] = {}
        for check in CHECKS:
            for edge in EDGES:
                copies = [copy for copy in table.copies if (copy.cell, copy.check, copy.edge) == (cell, check, edge)]
                if (cell, check, edge) not in table.references:
                    raise FlopsError(f"{cell} {check} {edge} has no reference clock-to-Q")
                found[(check, edge)] = search(copies, table.references[(cell, check, edge)], table.supply)
        for edge in EDGES:
            result[f"{cell}_setup_{edge}_ps"] = found[("setup", edge)].value
        result[f"{cell}_hold_ps"] = worse({edge: found[("hold", edge)].value for edge in EDGES})[1]
        result[f"{cell}_dq_ps"] = worse({edge: found[("setup", edge)].value + printed[f"{cell}_c2q_{edge}_ps"]
                                         for edge in EDGES})[1]
        least = {}
        for edge in EDGES:
            copies = [copy for copy in table.copies if (copy.cell, copy.check, copy.edge) == (cell, "setup", edge)]
            least[edge] = least_d_to_q(copies, table.supply)
        result[f"{cell}_dq_min_ps"] = worse(least)[1]
    for cell in RATIO_CELLS:
        result[f"{cell}_dq_ratio"] = result[f"{cell}_dq_ps"] / result[f"{REFERENCE}_dq_ps"]
        result[f"{cell}_energy_ratio"] = printed[f"{cell}_energy_fj"] / printed[f"{REFERENCE}_energy_fj"]
    result[f"{REFERENCE}_dq_kit_ratio"] = result[f"{REFERENCE}_dq_ps"] / result[f"{KIT_REFERENCE}_dq_ps"]
    return result


def post(folder: Path) -> dict[str, float]:
    """Everything the post script prints, from one run folder of the deck."""
    folder = Path(folder)
    paths = {name: folder / name for name in (TABLE, LOG)}
    energy = energy_paths(folder)
    for path in [*paths.values(), *energy.values()]:
        if not path.is_file():
            raise FlopsError(f"no {path}")
    table = parse_table(paths[TABLE].read_text(), str(paths[TABLE]))
    try:
        printed = sim.figures(paths[LOG].read_text(), deck_figures())
    except sim.SimError as exc:
        raise FlopsError(f"{paths[LOG]}: {exc}") from None
    for name in deck_figures():
        if "_energy" in name and not printed[name] > 0:
            raise FlopsError(f"{name} is {printed[name]:g}, not a positive energy")
    check_toggles(energy, table)
    return figures(table, printed)
