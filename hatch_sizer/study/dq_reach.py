"""How low D-to-Q of acff_1 and acssff_1 can go against tgff_1's, over their whole size vectors.

Candidates are the rendered schematics with the committed layout's wiring added as capacitors
between the nets that the extracted netlists name. Setup and clock-to-Q follow the flops bench
(hatch_sizer.flops judges the copies), validity is the write check at tt and ss, and scipy's
differential evolution searches the vector with a fixed seed and count of evaluations.
"""

from __future__ import annotations

import argparse
import json
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Callable

import jinja2
import numpy as np
from scipy.optimize import differential_evolution
from scipy.stats import qmc

from hatch_sizer import flops, netlist, sim, write
from hatch_sizer.build import BuildError, Cell

ROOT = Path(__file__).resolve().parent.parent.parent
DECK = ROOT / "benches" / "dq_reach.sp"
FLOPS_DECK = ROOT / "benches" / "flops.sp"
EXTRACTED = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "study" / "dq_reach"

CELLS = ("acff_1", "acssff_1")
REFERENCE = flops.REFERENCE
EDGES = flops.EDGES
PORTS = ("D", "CLK", "Q", "VDD", "VSS")
CORNERS = ("tt", "ss")

# space in 0.01 um steps: the kit's narrowest device, one finger of the row, two fingers for the
# input buffer and the output, and the lengths of the AC elements and slave keepers
NARROWEST = 15
ONE_FINGER = {"n": 71, "p": 107}
TWO_FINGERS = 140
SHORTEST = 13
LONGEST = 39
TWO_FINGER_NAMES = ("wn_in", "wp_in", "wn_out", "wp_out")

# setup search: six copies per D edge from -400 ps in 400 ps steps, then three passes that
# spread them over the last gap, which ends 1.2 ps wide (within flops.RESOLUTION_PS)
COPIES = 6
FIRST_OFFSET_PS = -400
FIRST_STEP_PS = 400
PASSES = 4

TABLE = "dq_reach_table.txt"
MEAS = "dq_reach_meas.log"

# score of a vector that fails the write check or whose setup search has no answer
INVALID = 10.0
# least agreement asked of this study's D-to-Q with the flops bench on the same netlist
AGREEMENT = 0.05

SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
WIDTH = re.compile(r"\bw=\{\{\s*(\w+)\s*\}\}u")


class StudyError(RuntimeError):
    """A study run that could not be made or read."""


# space and netlists

def space(sizes: dict) -> dict[str, tuple[int, int]]:
    """Least and greatest step of every name of a size vector."""
    bounds = {}
    for name in sizes:
        if name.startswith("l_"):
            bounds[name] = (SHORTEST, LONGEST)
        elif name.startswith(("wn_", "wp_")):
            bounds[name] = (NARROWEST, TWO_FINGERS if name in TWO_FINGER_NAMES else ONE_FINGER[name[1]])
        else:
            raise StudyError(f"no range is known for the size '{name}'")
    return bounds


def steps(sizes: dict, bounds: dict[str, tuple[int, int]]) -> list[int]:
    found = []
    for name, (low, high) in bounds.items():
        step = round(sizes[name] * 100)
        if not low <= step <= high:
            raise StudyError(f"{name} = {sizes[name]} um lies outside {low / 100:.2f} to {high / 100:.2f} um")
        found.append(step)
    return found


def spice_number(text: str, where: str) -> float:
    scale = 1.0
    if text and text[-1].lower() in SUFFIXES:
        text, scale = text[:-1], SUFFIXES[text[-1].lower()]
    try:
        value = float(text) * scale
    except ValueError:
        raise StudyError(f"{where}: '{text}' is not a number") from None
    if not np.isfinite(value):
        raise StudyError(f"{where}: '{text}' is not finite")
    return value


def wiring(path: Path, cell: str) -> dict[tuple[str, str], float]:
    """Capacitance between every pair of nets of one extracted subcircuit, summed per pair (F)."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no extracted netlist at {path}")
    found: dict[tuple[str, str], float] = {}
    inside = seen = False
    for number, line in netlist.joined_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            seen = seen or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "c":
            if len(words) < 4:
                raise StudyError(f"{path}:{number}: capacitor without two nets and a value")
            value = spice_number(words[3], f"{path}:{number}")
            if value < 0:
                raise StudyError(f"{path}:{number}: negative capacitance")
            if words[1] != words[2]:
                pair = tuple(sorted(words[1:3]))
                found[pair] = found.get(pair, 0.0) + value
    if not seen:
        raise StudyError(f"{path} has no subcircuit {cell}")
    if not found:
        raise StudyError(f"{path}: {cell} has no wiring capacitance")
    return found


def study_template(cell: str, capacitors: dict[tuple[str, str], float], two_fingers=TWO_FINGER_NAMES) -> str:
    """The cell's CDL template with the wiring capacitors before .ENDS, and two fingers on the
    input buffer and output devices whose width passes one finger."""
    path = ROOT / "cells" / cell / f"{cell}.cdl.j2"
    if not path.is_file():
        raise StudyError(f"no CDL template at {path}")
    nets: set[str] = set()
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            nets.update(words[2:])
        elif words and words[0][0] in "Mm":
            nets.update(words[1:5])
            match = WIDTH.search(line)
            if match and match.group(1) in two_fingers:
                if " ng=1 " not in f"{line} ":
                    raise StudyError(f"{path}: {words[0]} has no ng=1 to replace")
                kind = "p" if "pmos" in line else "n"
                limit = ONE_FINGER[kind] / 100
                line = line.replace("ng=1", f"ng={{{{ 2 if {match.group(1)} > {limit} else 1 }}}}")
        elif words and words[0].upper() == ".ENDS":
            unknown = sorted({net for pair in capacitors for net in pair} - nets)
            if unknown:
                raise StudyError(f"the wiring of {cell} names nets the schematic lacks: {', '.join(unknown)}")
            lines.append("* wiring of the committed layout, from its extracted netlist")
            for index, (pair, value) in enumerate(sorted(capacitors.items())):
                lines.append(f"CW{index} {pair[0]} {pair[1]} {value:.6g}")
        lines.append(line)
    return "\n".join(lines) + "\n"


def render(template: Path, sizes: dict, name: str) -> str:
    """The candidate as an ngspice include, its subcircuit renamed."""
    cdl = netlist.render_cdl(template, sizes, f"{template.name} for the dq_reach study")
    text = sim.spice_include(cdl)
    renamed, count = re.subn(r"(?im)^(\.subckt\s+)\S+", rf"\g<1>{name}", text)
    if count != 1:
        raise StudyError(f"{template}: {count} subcircuits, not one")
    return renamed


def check_ports(include: str, names: list[str]) -> None:
    """Every subcircuit the deck instantiates must take D CLK Q VDD VSS in that order."""
    found = {}
    for _, line in netlist.joined_lines(include):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            found[words[1].lower()] = tuple(word.upper() for word in words[2:] if "=" not in word)
    for name in names:
        if name.lower() not in found:
            raise StudyError(f"the include has no subcircuit {name}")
        if found[name.lower()] != PORTS:
            raise StudyError(f"{name} has the ports {' '.join(found[name.lower()])}, not {' '.join(PORTS)}")


# setup and clock-to-Q

@dataclass
class Run:
    supply: float | None = None
    references: dict[str, dict[int, float | None]] = field(default_factory=dict)
    copies: list[flops.Copy] = field(default_factory=list)
    unbracketed: list[str] = field(default_factory=list)


@dataclass(frozen=True)
class Timing:
    setup_rise_ps: float
    setup_fall_ps: float
    c2q_rise_ps: float
    c2q_fall_ps: float
    dq_ps: float
    dq_min_ps: float


def timing_deck(cell: str, corner: sim.Corner, include: str, subcircuits: list[str]) -> str:
    if not DECK.is_file():
        raise StudyError(f"no deck at {DECK}")
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                     trim_blocks=True)
    return environment.from_string(DECK.read_text()).render(
        cell=cell, corner=corner.name, library=corner.library, vdd=f"{corner.vdd:.2f}",
        temp=f"{corner.temp:g}", include=include, subcircuits=subcircuits, copies=COPIES,
        passes=PASSES, base=FIRST_OFFSET_PS, step=FIRST_STEP_PS, table=TABLE, meas=MEAS)


def parse_table(text: str, count: int, cell: str, source: str = TABLE) -> list[Run]:
    """The deck's table, one Run per subcircuit. A line out of place, a missing reference or copy,
    or a table that stops before 'done' fails."""
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    if not lines or lines[0] != ["table", "dq_reach"]:
        raise StudyError(f"{source} does not start with 'table dq_reach'")
    if lines[-1] != ["done"]:
        raise StudyError(f"{source} stops before 'done'")
    runs = [Run() for _ in range(count)]
    sizes = {"supply": 3, "reference": 5, "copy": 9, "unbracketed": 4}
    for line_number, words in enumerate(lines[1:-1], start=2):
        where = f"{source}:{line_number}"
        kind = words[0]
        if kind not in sizes:
            raise StudyError(f"{where}: unknown line '{' '.join(words)}'")
        if len(words) != sizes[kind]:
            raise StudyError(f"{where}: {kind} has {len(words) - 1} fields, not {sizes[kind] - 1}")
        try:
            index = flops.number(words[1], where)
            if index != int(index) or not 0 <= index < count:
                raise StudyError(f"{where}: no vector {words[1]}")
            run = runs[int(index)]
            if kind == "supply":
                run.supply = flops.number(words[2], where)
                continue
            if words[2] not in EDGES:
                raise StudyError(f"{where}: unknown edge '{words[2]}'")
            edge = words[2]
            pass_number = flops.number(words[3], where)
            if pass_number != int(pass_number) or pass_number < 1:
                raise StudyError(f"{where}: pass '{words[3]}' is not a count")
            pass_number = int(pass_number)
            if kind == "reference":
                passes = run.references.setdefault(edge, {})
                if pass_number in passes:
                    raise StudyError(f"{where}: second reference of vector {int(index)} {edge} pass {pass_number}")
                passes[pass_number] = flops.optional(words[4], where)
            elif kind == "copy":
                copy_index = flops.number(words[4], where)
                run.copies.append(flops.Copy(cell, "setup", edge, pass_number, int(copy_index),
                                             flops.number(words[5], where), flops.number(words[6], where),
                                             flops.number(words[7], where), flops.optional(words[8], where),
                                             None))
            else:
                run.unbracketed.append(f"{edge} pass {pass_number}")
        except flops.FlopsError as exc:
            raise StudyError(str(exc)) from None
    for index, run in enumerate(runs):
        where = f"{source}: vector {index}"
        if run.supply is None or not run.supply > 0:
            raise StudyError(f"{where} has no positive supply")
        for edge in EDGES:
            if 1 not in run.references.get(edge, {}):
                raise StudyError(f"{where} has no {edge} reference in pass 1")

        # a reference that did not switch ends the vector's search before its copies
        if any(value is None for passes in run.references.values() for value in passes.values()):
            continue
        for edge in EDGES:
            passes = run.references[edge]
            for pass_number in passes:
                found = sorted(copy.index for copy in run.copies if (copy.edge, copy.pass_number) == (edge, pass_number))
                if found != list(range(COPIES)):
                    raise StudyError(f"{where} {edge} pass {pass_number}: copies {found}, not 0 to {COPIES - 1}")
        for copy in run.copies:
            if copy.pass_number not in run.references.get(copy.edge, {}):
                raise StudyError(f"{where}: a {copy.edge} copy in pass {copy.pass_number}, which has no reference")
    return runs


def judge(run: Run) -> Timing | str:
    """Setup, clock-to-Q and D-to-Q as the flops bench defines them, or why there are none. Every
    pass is judged against the first pass's reference, as the bench measures one per search."""
    for edge in EDGES:
        if any(value is None for value in run.references[edge].values()):
            return f"the {edge} reference does not switch on the CLK edge"
    if run.unbracketed:
        return "no bracket for " + ", ".join(run.unbracketed)
    setup, least = {}, {}
    for edge in EDGES:
        copies = [copy for copy in run.copies if copy.edge == edge]
        try:
            setup[edge] = flops.search(copies, run.references[edge][1], run.supply).value
            least[edge] = flops.least_d_to_q(copies, run.supply)
        except flops.FlopsError as exc:
            return str(exc)
    c2q = {edge: run.references[edge][1] for edge in EDGES}
    return Timing(setup["rise"], setup["fall"], c2q["rise"], c2q["fall"],
                  flops.worse({edge: setup[edge] + c2q[edge] for edge in EDGES})[1], flops.worse(least)[1])


def timing(cell: str, corner: str, include: str, subcircuits: list[str], base: Path,
           binary: str = "ngspice") -> list[Timing | str]:
    """Setup search of every subcircuit, all in one ngspice process."""
    check_ports(include, subcircuits)
    deck = timing_deck(cell, sim.corner(corner), f"{cell}.inc", subcircuits)
    try:
        _, folder = sim.simulate(f"dq_{cell}_{corner}", deck, {f"{cell}.inc": include}, [], base, binary)
    except sim.SimError as exc:
        raise StudyError(str(exc)) from None
    table = folder / TABLE
    if not table.is_file():
        raise StudyError(f"the deck wrote no {table}")
    return [judge(run) for run in parse_table(table.read_text(), len(subcircuits), cell, str(table))]


def ratio(dq_ps: float, reference_ps: float) -> float:
    """D-to-Q of the AC flop over tgff_1's."""
    if not (dq_ps > 0 and reference_ps > 0):
        raise StudyError(f"D-to-Q of {dq_ps} ps against {reference_ps} ps is no ratio")
    return dq_ps / reference_ps


def write_share(points: dict[str, write.Point]) -> float:
    """The worse of Q after a 1 and VDD less Q after a 0, as a share of VDD, over every check point."""
    return min(point.fraction if point.expected else 1 - point.fraction for point in points.values())


# evaluation of a batch

@dataclass
class Record:
    vector: dict[str, float]
    valid: bool
    reason: str = ""
    write: dict[str, float] = field(default_factory=dict)
    timing: dict[str, float] | None = None
    ratio: float | None = None
    score: float = INVALID


class Study:
    """Candidates of one AC flop against tgff_1, on schematics with the layout's wiring."""

    def __init__(self, cell: str, folder: Path, jobs: int = 1, extracted: Path = EXTRACTED,
                 binary: str = "ngspice"):
        if cell not in CELLS:
            raise StudyError(f"'{cell}' is none of {', '.join(CELLS)}")
        self.cell, self.jobs, self.binary = cell, max(1, jobs), binary
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        try:
            self.start = Cell(cell).sizes()
            self.reference_sizes = Cell(REFERENCE).sizes()
        except BuildError as exc:
            raise StudyError(str(exc)) from None
        self.bounds = space(self.start)
        self.names = list(self.bounds)
        self.templates = {}
        for name in (cell, REFERENCE):
            path = self.folder / f"{name}.cdl.j2"
            path.write_text(study_template(name, wiring(Path(extracted) / f"{name}.spice", name)))
            self.templates[name] = path
        self.references: dict[str, Timing] = {}

    def include(self, name: str, sizes: dict, subcircuit: str) -> str:
        return render(self.templates[name], sizes, subcircuit)

    def reference(self, corner: str) -> Timing:
        if corner not in self.references:
            found = timing(REFERENCE, corner, self.include(REFERENCE, self.reference_sizes, REFERENCE),
                           [REFERENCE], self.folder / "runs", self.binary)[0]
            if isinstance(found, str):
                raise StudyError(f"{REFERENCE} at {corner}: {found}")
            self.references[corner] = found
        return self.references[corner]

    def writes(self, sizes: dict, corner: str, index: int) -> dict[str, write.Point]:
        folder = sim.run_folder(f"cdl_{index}", self.folder / "runs")
        cdl = folder / f"{self.cell}.cdl"
        cdl.write_text(netlist.render_cdl(self.templates[self.cell], sizes, "the dq_reach study"))
        try:
            return write.write_check(cdl, self.cell, corner, self.folder / "runs", self.binary)
        except (write.WriteError, sim.SimError) as exc:
            raise StudyError(str(exc)) from None

    def evaluate(self, vectors: list[dict], corner: str = "tt") -> list[Record]:
        """Write checks at tt and ss of every vector, then setup searches of those that write,
        split over the jobs, each a single ngspice process."""
        reference = self.reference(corner)
        records = [Record(dict(sizes), True) for sizes in vectors]
        tasks = [(index, name) for index in range(len(vectors)) for name in CORNERS]
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            found = list(pool.map(lambda task: self.writes(vectors[task[0]], task[1], task[0]), tasks))
            for (index, name), points in zip(tasks, found):
                records[index].write[name] = round(write_share(points), 4)
                if not all(point.correct for point in points.values()) and records[index].valid:
                    records[index].valid = False
                    records[index].reason = f"fails the write check at {name}"

            writing = [index for index, record in enumerate(records) if record.valid]
            chunks = [writing[start::self.jobs] for start in range(self.jobs)]
            chunks = [chunk for chunk in chunks if chunk]

            def search(chunk):
                include = "".join(self.include(self.cell, vectors[index], f"{self.cell}_v{index}") for index in chunk)
                return timing(self.cell, corner, include, [f"{self.cell}_v{index}" for index in chunk],
                              self.folder / "runs", self.binary)

            for chunk, results in zip(chunks, pool.map(search, chunks)):
                for index, result in zip(chunk, results):
                    record = records[index]
                    if isinstance(result, str):
                        record.valid, record.reason = False, result
                        continue
                    record.timing = {name: round(value, 3) for name, value in asdict(result).items()}
                    record.ratio = round(ratio(result.dq_ps, reference.dq_ps), 5)
                    record.score = record.ratio
        return records


# search

def unused(vector):
    raise StudyError("the population is evaluated in batches, never one vector at a time")


class Batches:
    """The map that differential evolution hands each population to. Vectors seen before are
    taken from the log rather than simulated again."""

    def __init__(self, names: list[str], evaluate: Callable[[list[dict]], list[Record]],
                 log: Callable[[list[dict]], None] | None = None):
        self.names, self.evaluate, self.log = names, evaluate, log
        self.seen: dict[tuple[int, ...], Record] = {}
        self.entries: list[dict] = []

    def __call__(self, func, population) -> list[float]:
        keys = [tuple(int(round(value)) for value in vector) for vector in population]
        fresh = list(dict.fromkeys(key for key in keys if key not in self.seen))
        results = self.evaluate([self.sizes(key) for key in fresh]) if fresh else []
        if len(results) != len(fresh):
            raise StudyError(f"{len(results)} results for {len(fresh)} vectors")
        self.seen.update(zip(fresh, results))
        batch = []
        for key in keys:
            entry = {"evaluation": len(self.entries), "repeat": key not in fresh or key in {k for k, _ in batch}}
            entry |= asdict(self.seen[key])
            self.entries.append(entry)
            batch.append((key, entry))
        if self.log is not None:
            self.log([entry for _, entry in batch])
        return [self.seen[key].score for key in keys]

    def sizes(self, key: tuple[int, ...]) -> dict[str, float]:
        return {name: round(step / 100, 2) for name, step in zip(self.names, key)}


def search(names: list[str], bounds: dict[str, tuple[int, int]], start: list[int], count: int,
           population: int, seed: int, batches: Batches) -> list[dict]:
    """Differential evolution over the steps of every name, the start first in the population.
    The count of evaluations is exactly population times generations."""
    if population < 5:
        raise StudyError("differential evolution needs a population of at least 5")
    if count < population or count % population:
        raise StudyError(f"the count {count} is no whole number of populations of {population}")
    low = np.array([bounds[name][0] for name in names], dtype=float)
    high = np.array([bounds[name][1] for name in names], dtype=float)
    initial = np.round(qmc.scale(qmc.LatinHypercube(d=len(names), seed=seed).random(population), low, high))
    initial[0] = start
    differential_evolution(unused, list(zip(low, high)), init=initial, seed=seed, maxiter=count // population - 1,
                           tol=0, atol=0, polish=False, integrality=[True] * len(names), updating="deferred",
                           workers=batches)
    if len(batches.entries) != count:
        raise StudyError(f"the search stopped after {len(batches.entries)} of {count} evaluations")
    return batches.entries


def least(entries: list[dict]) -> dict:
    """The valid entry with the least ratio, the earliest of equals."""
    valid = [entry for entry in entries if entry["valid"]]
    if not valid:
        raise StudyError("no vector writes and has a D-to-Q")
    return min(valid, key=lambda entry: entry["ratio"])


# flops bench on the study's netlists

def flops_bench(includes: dict[str, str], corner: str, base: Path, binary: str = "ngspice") -> dict[str, float]:
    """benches/flops.sp under the header that signoff gives it, on the given cells, and its post."""
    settings = sim.corner(corner)
    if not FLOPS_DECK.is_file():
        raise StudyError(f"no deck at {FLOPS_DECK}")
    body = FLOPS_DECK.read_text().split("\n", 1)[1]
    header = (f"flops bench on the dq_reach study netlists at {settings.name}\n"
              f".lib cornerMOSlv.lib {settings.library}\n.temp {settings.temp:g}\n"
              f".param vdd={settings.vdd:.2f}\n.include cells.spice\n")
    try:
        printed, folder = sim.simulate("run", header + body, {"cells.spice": "".join(includes.values())},
                                       flops.deck_figures(), base, binary)
        return printed | flops.post(folder)
    except (sim.SimError, flops.FlopsError) as exc:
        raise StudyError(str(exc)) from None


# command line

def read_vector(path: Path, start: dict) -> dict:
    try:
        found = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise StudyError(f"{path}: {exc}") from None
    if set(found) != set(start):
        raise StudyError(f"{path} names {', '.join(sorted(found))}, not {', '.join(sorted(start))}")
    return found


def vector_toml(sizes: dict, note: str) -> str:
    return f"# {note}\n" + "".join(f"{name} = {value:.2f}\n" for name, value in sizes.items())


def run_search(args) -> int:
    folder = args.out / args.cell
    study = Study(args.cell, folder, args.jobs)
    log_path = folder / "candidates.jsonl"
    started = time.time()
    header = {"command": " ".join(sys.argv), "cell": args.cell, "seed": args.seed, "count": args.count,
              "population": args.population, "jobs": args.jobs,
              "reference_dq_ps": study.reference("tt").dq_ps, "bounds": study.bounds}
    log_path.write_text(json.dumps(header) + "\n")

    def log(entries):
        with log_path.open("a") as handle:
            for entry in entries:
                handle.write(json.dumps(entry) + "\n")
        done = entries[-1]["evaluation"] + 1
        best = min((entry["ratio"] for entry in batches.entries if entry["valid"]), default=None)
        print(f"{done} of {args.count} evaluations, {time.time() - started:.0f} s, least ratio "
              f"{best if best is None else f'{best:.3f}'}", file=sys.stderr, flush=True)

    batches = Batches(study.names, study.evaluate, log)
    entries = search(study.names, study.bounds, steps(study.start, study.bounds), args.count, args.population,
                     args.seed, batches)
    elapsed = time.time() - started
    best = least(entries)
    under = sum(1 for key, record in batches.seen.items() if record.valid and record.ratio <= args.bound)
    valid = sum(1 for record in batches.seen.values() if record.valid)
    (folder / "best.toml").write_text(vector_toml(
        best["vector"], f"generated by hatch_sizer.study.dq_reach: least D-to-Q ratio {best['ratio']:.3f} "
                        f"of {args.count} evaluations, seed {args.seed}"))
    summary = {"elapsed_s": round(elapsed), "simulated": len(batches.seen), "valid": valid,
               f"valid_at_most_{args.bound}": under, "best": best}
    (folder / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(json.dumps(summary, indent=1))
    return 0


def check_vectors(args) -> tuple[dict[str, Study], dict[str, dict]]:
    studies, vectors = {}, {}
    for cell in CELLS:
        studies[cell] = Study(cell, args.out / args.command / cell)
        path = getattr(args, cell)
        vectors[cell] = read_vector(path, studies[cell].start) if path else dict(studies[cell].start)
    for text in args.set:
        cell, _, rest = text.partition(":")
        key, _, value = rest.partition("=")
        if cell not in CELLS or key not in vectors[cell]:
            raise StudyError(f"--set {text} is not CELL:KEY=UM")
        vectors[cell][key] = round(spice_number(value, "--set"), 2)
    return studies, vectors


def flops_includes(studies: dict[str, Study], vectors: dict[str, dict]) -> dict[str, str]:
    """The study's netlists of tgff_1 and the AC flops, and the extracted ones of every other cell
    the flops bench instantiates."""
    first = studies[CELLS[0]]
    includes = {REFERENCE: first.include(REFERENCE, first.reference_sizes, REFERENCE)}
    includes |= {cell: studies[cell].include(cell, vectors[cell], cell) for cell in CELLS}
    for cell in (*flops.CELLS, "inv_1"):
        if cell not in includes:
            path = EXTRACTED / f"{cell}.spice"
            if not path.is_file():
                raise StudyError(f"no extracted netlist at {path}")
            includes[cell] = path.read_text()
    return includes


def run_check(args) -> int:
    """tt and ss figures of one vector per AC flop: D-to-Q ratio, write shares and margins, and the
    flops bench on the same netlists, whose D-to-Q must agree within AGREEMENT. Every task is one
    ngspice process at a time, at most --jobs side by side."""
    studies, vectors = check_vectors(args)
    includes = flops_includes(studies, vectors)
    margin_keys = {"pass device": None, "AC element": write.AC_ELEMENTS}

    def task(work):
        kind, cell, corner, extra = work
        if kind == "reference":
            return work, asdict(studies[cell].reference(corner))
        if kind == "evaluate":
            return work, asdict(studies[cell].evaluate([vectors[cell]], corner)[0])
        if kind == "flops":
            return work, flops_bench(includes, corner, args.out / args.command / f"flops_{corner}")
        top = None if margin_keys[extra] is None else write.AC_TOP_STEP
        found = write.write_margin(cell, corner, vectors[cell], margin_keys[extra], top,
                                   studies[cell].templates[cell], args.out / args.command / cell / "runs")
        return work, write.describe(found)

    report: dict = {"vectors": vectors}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for (_, _, corner, _), found in pool.map(task, [("reference", CELLS[0], corner, None) for corner in CORNERS]):
            for cell in CELLS:
                studies[cell].references[corner] = Timing(**found)
        work = [("flops", None, corner, None) for corner in CORNERS]
        work += [("evaluate", cell, corner, None) for cell in CELLS for corner in CORNERS]
        work += [("margin", cell, corner, extra) for cell in CELLS for corner in CORNERS for extra in margin_keys]
        results = list(pool.map(task, work))

    for (kind, cell, corner, extra), value in results:
        place = report.setdefault(corner, {"reference_dq_ps": studies[CELLS[0]].references[corner].dq_ps})
        if kind == "flops":
            place["flops"] = value
        elif kind == "evaluate":
            place[cell] = value
        else:
            place.setdefault("margins", {})[f"{cell} {extra}"] = value

    failed = []
    for corner in CORNERS:
        place = report[corner]
        for cell in (REFERENCE, *CELLS):
            bench = place["flops"][f"{cell}_dq_ps"]
            ours = place["reference_dq_ps"] if cell == REFERENCE else (place[cell]["timing"] or {}).get("dq_ps")
            difference = None if ours is None else ours / bench - 1
            place[f"{cell}_dq_difference"] = difference
            if difference is None or abs(difference) > AGREEMENT:
                failed.append(f"{cell} at {corner}")
    out = args.out / args.command / "report.json"
    out.write_text(json.dumps(report, indent=1) + "\n")
    print(json.dumps(report, indent=1))
    if failed:
        print(f"dq_reach: D-to-Q differs from the flops bench by more than {AGREEMENT:.0%} for "
              + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


def run_sensitivity(args) -> int:
    """The ratio at tt with one name of the vector put back to its start value, for every name."""
    studies, vectors = check_vectors(args)
    report = {}
    for cell in CELLS:
        study, vector = studies[cell], vectors[cell]
        study.jobs = args.jobs
        names = [name for name in study.names if vector[name] != study.start[name]]
        records = study.evaluate([vector] + [dict(vector, **{name: study.start[name]}) for name in names])
        report[cell] = {"vector": records[0].ratio} | {
            name: record.ratio if record.valid else record.reason for name, record in zip(names, records[1:])}
    (args.out / args.command / "report.json").write_text(json.dumps(report, indent=1) + "\n")
    print(json.dumps(report, indent=1))
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m hatch_sizer.study.dq_reach",
                                     description="least D-to-Q of the AC flops against tgff_1 over their size vectors")
    parser.add_argument("--out", type=Path, default=RUNS, help="folder for logs and run folders")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice processes side by side")
    commands = parser.add_subparsers(dest="command", required=True)
    searching = commands.add_parser("search", help="differential evolution over one flop's vector")
    searching.add_argument("cell", choices=CELLS)
    searching.add_argument("--count", type=int, required=True, help="evaluations, a whole number of populations")
    searching.add_argument("--population", type=int, required=True)
    searching.add_argument("--seed", type=int, default=1)
    searching.add_argument("--bound", type=float, default=1.6, help="ratio counted in the summary")
    for name, text in (("check", "tt and ss figures and the flops bench on given vectors"),
                       ("sensitivity", "the ratio with each name put back to its start value")):
        checking = commands.add_parser(name, help=text)
        for cell in CELLS:
            checking.add_argument(f"--{cell}", type=Path, help=f"vector of {cell} (TOML), else its sizes.toml")
        checking.add_argument("--set", action="append", default=[], metavar="CELL:KEY=UM")
    args = parser.parse_args(argv)
    commands = {"search": run_search, "check": run_check, "sensitivity": run_sensitivity}
    try:
        return commands[args.command](args)
    except StudyError as exc:
        print(f"dq_reach: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
