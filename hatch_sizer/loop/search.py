"""Search over area classes for the smallest vector of a flop that meets the delay and energy aims."""

from __future__ import annotations

import json
import os
import random
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from hatch_sizer import plans, space as S
from hatch_sizer.build import BuildError, Cell
from hatch_sizer.layout.plan import PlanError
from hatch_sizer.loop import evaluate as E
from hatch_sizer.loop import log, select, verify

REFERENCE = "tgff_1"
# the specification's 1.6 and 0.75 less the rerun bench's 5%
AIM = {"dq_ratio": 1.52, "energy_ratio": 0.71}
# costs of candidates that give no ratios: out of the class (never simulated), invalid, failing mismatch
OUTSIDE = 100.0
INVALID = 10.0
MISMATCH = 5.0
# in-class vectors drawn for a class's first population, and draws allowed to find them
POPULATION = 12
DRAWS = 4000
GENERATIONS = 60
SUMMARY = "search.json"
SUMMARY_PAST = "search_past.json"


class SearchError(RuntimeError):
    """A search that can't start or go on."""


class Spent(Exception):
    """The budget of new candidates is used up, or a class has met the aims."""


@dataclass
class Variables:
    """The free names of a space as indices into their grids, so every point is a vector of the space."""
    space: S.Space
    names: list[str] = field(init=False)
    grids: list[list[float]] = field(init=False)

    def __post_init__(self):
        self.names = self.space.free
        self.grids = [self.space.names[name].values() for name in self.names]

    def bounds(self) -> list[tuple[float, float]]:
        return [(0.0, len(grid) - 1.0) for grid in self.grids]

    def vector(self, point) -> dict:
        values = {}
        for name, grid, x in zip(self.names, self.grids, point):
            values[name] = grid[int(round(min(max(float(x), 0.0), len(grid) - 1.0)))]
        return self.space.complete(values)

    def point(self, vector: dict) -> np.ndarray:
        out = []
        for name, grid in zip(self.names, self.grids):
            out.append(min(range(len(grid)), key=lambda index: abs(grid[index] - vector[name])))
        return np.array(out, dtype=float)


def sites(cell: str, vector: dict) -> int | None:
    """Placed width in sites from the plan alone, or None where the plan can't draw the vector."""
    try:
        return Cell(cell).plan(vector).width_sites()
    except (PlanError, BuildError):
        return None


def ratios(entry: dict, reference: dict) -> dict[str, float] | None:
    """The worse corner's D-to-Q and energy ratios against tgff_1, or None for a candidate without figures."""
    if entry.get("result") != "pass":
        return None
    found = {"dq_ratio": 0.0, "energy_ratio": 0.0}
    for corner in E.CORNERS:
        mine, theirs = entry["figures"][corner], reference["figures"][corner]
        found["dq_ratio"] = max(found["dq_ratio"], mine["dq_ps"] / theirs["dq_ps"])
        found["energy_ratio"] = max(found["energy_ratio"], mine["energy_fj"] / theirs["energy_fj"])
    return found


def cost(found: dict[str, float] | None) -> float:
    if found is None:
        return INVALID
    return max(found[name] / AIM[name] for name in AIM)


def meets(found: dict[str, float] | None) -> bool:
    return found is not None and all(found[name] <= AIM[name] for name in AIM)


def label(vector: dict) -> str:
    return "v" + log.digest(json.dumps(log.vector_key(vector)).encode())[:10]


class Search:
    """One run of the walk over the area classes of a flop, with a budget of new candidates."""

    def __init__(self, cell: str, budget: int, workers: int, seed: int, out=sys.stdout, past: int = 0):
        if budget < 1 or workers < 1:
            raise SearchError(f"the budget ({budget}) and workers ({workers}) must be at least 1")
        if cell == REFERENCE:
            raise SearchError(f"{REFERENCE} is the reference and is not resized")
        if past < 0:
            raise SearchError(f"--past must not be negative, not {past}")
        self.cell, self.budget, self.workers, self.seed, self.out = cell, budget, workers, seed, out
        # an exploratory walk over the classes past the start's width, which commits nothing
        self.past = past
        folder = Cell(cell).folder
        if not (folder / "space.toml").is_file():
            raise SearchError(f"{cell} has no space.toml")
        self.space = S.load(folder)
        self.variables = Variables(self.space)
        self.start = self.space.check(S.read_vector(folder / "start.toml"), "start.toml")
        self.evaluated = 0
        self.new = 0
        self.seen: dict[tuple, dict] = {}
        self.order: list[dict] = []
        self.reference: dict | None = None
        self.classes: list[dict] = []

    # evaluation

    def evaluate(self, vectors: list[dict], limit: int | None = None) -> list[dict]:
        """Log lines of the vectors until LIMIT candidates of the search (the budget unless given). A vector
        that the log judged before counts as spent but is not simulated again, so a resumed run takes the
        same path as one that was never stopped; the vectors past the limit get no line."""
        limit = self.budget if limit is None else min(limit, self.budget)
        fresh = []
        for vector in vectors:
            key = log.vector_key(vector)
            if key not in self.seen and key not in {log.vector_key(v) for v in fresh}:
                fresh.append(vector)
        fresh = fresh[:max(limit - self.evaluated, 0)]
        if not fresh:
            return [self.seen.get(log.vector_key(v)) for v in vectors]
        judged = self.judged()
        jobs = [(self.cell, label(v), v, None) for v in fresh]
        for entry in E.evaluate(jobs, self.workers, self.seed, out=self.out):
            key = log.vector_key(entry["vector"])
            self.evaluated += 1
            if key not in judged:
                self.new += 1
            self.seen[key] = entry
            self.order.append(entry)
        return [self.seen.get(log.vector_key(v)) for v in vectors]

    def judged(self) -> set:
        path = log.LOOP / self.cell / log.LOG
        if not path.is_file():
            return set()
        fingerprint = E.cell_fingerprint(self.cell)
        return {log.vector_key(entry["vector"]) for entry in log.read(path)
                if entry["step"] == "evaluate" and entry["result"] != "error" and entry["fingerprint"] == fingerprint}

    def mismatch_passes(self, entry: dict) -> bool:
        checked = E.mismatch(self.cell, entry["label"], entry["vector"], None, seed=self.seed, out=self.out)
        return checked["result"] == "pass"

    # the walk

    def run(self) -> dict:
        started = time.monotonic()
        self.sources = plans.commit()  # at the start: the run searches with the sources of this moment
        reference_vector = S.read_vector(Cell(REFERENCE).folder / "sizes.toml")
        found = E.evaluate([(REFERENCE, "sizes", reference_vector, None)], 1, self.seed, out=self.out)[0]
        if found["result"] != "pass":
            raise SearchError(f"{REFERENCE}'s committed vector does not pass the evaluator: {found.get('rule')}")
        self.reference = found

        start_sites = sites(self.cell, self.start)
        least = {name: self.space.names[name].values()[0] for name in self.space.names}
        least_sites = sites(self.cell, self.space.complete(least))
        if start_sites is None or least_sites is None:
            raise SearchError(f"{self.cell}: the plan can't draw the start or the all-least vector")
        first, last = (least_sites, start_sites) if not self.past else (start_sites + 1, start_sites + self.past)
        print(f"search: {self.cell}, classes {first} to {last} sites" + (" (exploratory, past the start)"
              if self.past else "") + f", budget {self.budget}, {self.workers} workers, seed {self.seed}",
              file=self.out, flush=True)

        winner = None
        try:
            start_entry = self.evaluate([self.start])[0]
            print(f"search: start {start_entry['result']}, ratios {ratios(start_entry, self.reference)}",
                  file=self.out, flush=True)
            for sites_now in range(first, last + 1):
                left = self.budget - self.evaluated
                share = left // (last + 1 - sites_now)
                result = self.walk_class(sites_now, max(share, 1) if left > 0 else 0)
                self.classes.append(result)
                if result.get("met"):
                    winner = result["met"]
                    break
        except Spent:
            pass
        summary = self.summary(winner, time.monotonic() - started)
        if winner is not None and not self.past:
            summary["committed"] = self.commit(summary)
        name = SUMMARY_PAST if self.past else SUMMARY
        (log.LOOP / self.cell / name).write_text(json.dumps(summary, indent=1) + "\n")
        return summary

    def walk_class(self, target: int, count: int) -> dict:
        """Differential evolution inside one area class until a candidate meets the aims and its mismatch
        samples, or COUNT new candidates are spent."""
        result: dict = {"sites": target, "evaluated": 0, "best": None, "met": None}
        if count <= 0:
            return result
        rng = random.Random(f"{self.seed}:{self.cell}:{target}")
        population = []
        bounds = self.variables.bounds()
        for draw in range(DRAWS):
            # every other draw leans to the narrow end, where the small classes lie
            power = 1.0 if draw % 2 == 0 else 3.0
            point = np.array([round(low + (high - low) * rng.random() ** power) for low, high in bounds], dtype=float)
            if sites(self.cell, self.variables.vector(point)) == target:
                population.append(point)
                if len(population) == POPULATION:
                    break
        if target == sites(self.cell, self.start):
            population[:1] = [self.variables.point(self.start)]
        if len(population) < 5:
            print(f"search: class {target} sites: only {len(population)} vectors of {DRAWS} draws place there, "
                  "skipped", file=self.out, flush=True)
            return result
        limit = self.evaluated + count

        def batch(function, points):
            points = list(points)
            vectors = [self.variables.vector(p) for p in points]
            inside = [v for v in vectors if sites(self.cell, v) == target]
            before = self.evaluated
            self.evaluate(inside, limit)
            result["evaluated"] += self.evaluated - before
            costs = []
            for vector in vectors:
                entry = self.seen.get(log.vector_key(vector)) if sites(self.cell, vector) == target else None
                if entry is None:
                    costs.append(OUTSIDE if sites(self.cell, vector) != target else INVALID)
                    continue
                found = ratios(entry, self.reference)
                value = cost(found)
                # the report gives the least D-to-Q reached in each class
                if found is not None and (result["best"] is None or found["dq_ratio"] < result["best"]["dq_ratio"]):
                    result["best"] = {"label": entry["label"], "vector": entry["vector"], **found}
                if meets(found):
                    if self.mismatch_passes(entry):
                        result["met"] = {"label": entry["label"], "vector": entry["vector"], **found}
                    else:
                        value = MISMATCH
                costs.append(value)
            if result["met"] is not None or self.evaluated >= limit:
                raise Spent
            return costs

        try:
            differential_evolution(lambda point: 0.0, bounds, init=np.array(population), seed=self.seed,
                                   maxiter=GENERATIONS, popsize=len(population), polish=False, tol=0, atol=0,
                                   updating="deferred", workers=batch, integrality=[True] * len(bounds))
        except Spent:
            pass
        if self.evaluated >= self.budget and result["met"] is None:
            self.classes.append(result)
            raise Spent
        return result

    def commit(self, summary: dict) -> dict | None:
        """The selector's candidates in order, each through the specification's own benches, until one meets
        every row of its cell; that one goes to sizes.toml."""
        entries = log.read(log.LOOP / self.cell / log.LOG)
        committed = S.read_vector(Cell(self.cell).folder / "sizes.toml")
        for entry in select.ranked(entries, self.reference, select.bounds(self.cell)):
            if log.vector_key(entry["vector"]) == log.vector_key(committed):
                print(f"search: {entry['label']} is sizes.toml already", file=self.out)
                return {"label": entry["label"], "vector": entry["vector"]}
            problems = verify.verify(self.cell, entry["vector"], self.workers, out=self.out)
            if problems:
                print(f"search: {entry['label']} misses in signoff sim: {'; '.join(problems)}", file=self.out)
                continue
            counts = f"{summary['evaluated']} candidates, {summary['valid']} valid"
            lines = [f"# generated by {summary['command']} ({counts}, log {log.LOOP.name}/{self.cell}/{log.LOG}); "
                     "start.toml keeps the hand-sized start"]
            lines += [f"{name} = {value:.2f}" for name, value in entry["vector"].items()]
            (Cell(self.cell).folder / "sizes.toml").write_text("\n".join(lines) + "\n")
            print(f"search: {entry['label']} meets every row in signoff sim and is now sizes.toml", file=self.out)
            return {"label": entry["label"], "vector": entry["vector"]}
        print("search: no candidate met every row in signoff sim; sizes.toml is unchanged", file=self.out)
        return None

    def summary(self, winner: dict | None, seconds: float) -> dict:
        valid = sum(1 for entry in self.order if entry["result"] == "pass")
        words = ["python3 -m hatch_sizer.loop search", self.cell, f"--budget {self.budget}",
                 f"--workers {self.workers}", f"--seed {self.seed}"] + ([f"--past {self.past}"] if self.past else [])
        return {"command": " ".join(words),
                "seed": self.seed, "budget": self.budget, "workers": self.workers, "cores": len(os.sched_getaffinity(0)),
                "commit": self.sources, "seconds": round(seconds, 1), "evaluated": self.evaluated, "new": self.new,
                "candidate_seconds": round(sum(entry.get("seconds", 0.0) for entry in self.order), 1),
                "valid": valid,
                "classes": [{"sites": c["sites"], "evaluated": c["evaluated"], "best": c["best"]}
                            for c in self.classes],
                "start": {"label": label(self.start), "vector": self.start},
                "winner": winner, "exploratory": bool(self.past)}
