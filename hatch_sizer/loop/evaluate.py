"""Evaluation of size vectors: draw, drc and lvs, extraction, validity and figures at tt and ss, one log
line per candidate."""

from __future__ import annotations

import queue
import shutil
import sys
import time
import os
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from hatch_sizer import build, sim, space, template as T
from hatch_sizer.layout.lef import LefError
from hatch_sizer.layout.magic import MagicError
from hatch_sizer.layout.plan import PlanError
from hatch_sizer.loop import log, measure, validity, worker as W

CORNERS = ("tt", "ss")
SEED = 1
SAMPLES = 30
ROW_HEIGHT = 3.36


class EvaluateError(RuntimeError):
    """A loop run that can't start."""


def area_um2(sites: int) -> float:
    return round(sites * T.SITE_WIDTH * ROW_HEIGHT, 4)


def inputs(cell: str) -> dict:
    """Inputs other than files that the figures depend on."""
    return {"clk_fall_ns": {corner: validity.clk_fall_ns(cell, corner) for corner in CORNERS}}


def cell_fingerprint(cell: str) -> str:
    return log.fingerprint(cell, inputs(cell))


def bench_netlist(work: W.Worker) -> Path:
    """The netlist the benches simulate: the extracted flop and driver."""
    return work.extract()


class Finished(Exception):
    """A candidate judged or stopped before its benches."""

    def __init__(self, result: str, rule: str, reason: str):
        super().__init__(reason)
        self.result, self.rule, self.reason = result, rule, reason


def drawn(work: W.Worker, label: str, vector: dict | None, reason: str | None, entry: dict) -> tuple[Path, str]:
    """Space, plan, drc and lvs, extraction: the netlist the benches take and its hash."""
    if vector is None:
        raise Finished("fail", "vector", reason or "no vector")
    try:
        vector = space.load(build.Cell(work.cell).folder).check(vector, label)
    except space.SpaceError as exc:
        raise Finished("fail", "space", str(exc)) from None
    entry["vector"] = vector

    try:
        if not work.prepared:
            work.prepare()
        built = build.build_cell(build.Cell(work.cell), work.views, vector, f"loop vector {label}")
    except (build.BuildError, PlanError) as exc:
        raise Finished("fail", "plan", f"the plan can't draw this vector: {exc}") from None
    except (MagicError, LefError, W.WorkerError, OSError) as exc:
        raise Finished("error", "tool", f"{type(exc).__name__}: {exc}") from None
    entry["sites"] = built["sites"]
    entry["area_um2"] = area_um2(built["sites"])

    try:
        checks = work.check()
    except W.WorkerError as exc:
        raise Finished("error", "tool", str(exc)) from None
    for name, check in checks.items():
        if check["status"] != "pass":
            # the space promises that every vector draws clean, so this is a bug of the plan
            failing = "; ".join(check["failing"][:5])
            raise Finished("fail", name, f"plan bug: {name} fails on a vector of the space: {failing}")

    netlists = work.root.parent / "netlists"
    try:
        extracted = bench_netlist(work)
        digest = W.netlist_hash(extracted, work.cell)
        netlists.mkdir(parents=True, exist_ok=True)
        netlist = netlists / f"{digest[:16]}.spice"
        shutil.copyfile(extracted, netlist)
    except (W.WorkerError, OSError) as exc:
        raise Finished("error", "tool", str(exc)) from None
    entry["netlist"] = str(netlist.relative_to(log.ROOT)) if netlist.is_relative_to(log.ROOT) else str(netlist)
    entry["netlist_sha256"] = digest
    return netlist, digest


def unchanged(netlist: Path, cell: str, digest: str) -> None:
    # taken again as each ngspice run starts, so a netlist changed under us is caught
    if W.netlist_hash(netlist, cell) != digest:
        raise Finished("error", "netlist", f"{netlist} changed during the evaluation")


def candidate(work: W.Worker, label: str, vector: dict | None, seed: int = SEED, reason: str | None = None) -> dict:
    """Evaluate one vector in one worker root and return its log line (without cell and fingerprint)."""
    entry: dict = {"step": "evaluate", "label": label, "vector": vector, "seed": seed, "worker": work.name}
    started = time.monotonic()
    try:
        netlist, digest = drawn(work, label, vector, reason, entry)
        runs = work.root / "runs"
        shutil.rmtree(runs, ignore_errors=True)
        entry["valid"] = {}
        entry["figures"] = {}
        try:
            for corner in CORNERS:
                unchanged(netlist, work.cell, digest)
                verdict = validity.check(work.cell, corner, netlist, runs / f"valid_{corner}")
                entry["valid"][corner] = verdict_entry(verdict)
                if not verdict.passed:
                    raise Finished("fail", f"{verdict.rule}_{corner}",
                                   f"write share {verdict.write:.3f}, hold move {verdict.move:.3f} of VDD at {corner}")
            for corner in CORNERS:
                unchanged(netlist, work.cell, digest)
                entry["figures"][corner] = measure.measure(work.cell, corner, netlist, runs / f"measure_{corner}")
        except (validity.ValidityError, measure.MeasureError, sim.SimError, W.WorkerError) as exc:
            raise Finished("error", "ngspice", f"{type(exc).__name__}: {exc}") from None
        entry.update(result="pass", rule=None, reason=None)
    except Finished as stop:
        entry.update(result=stop.result, rule=stop.rule, reason=stop.reason)
    entry["seconds"] = round(time.monotonic() - started, 1)
    return entry


def verdict_entry(verdict) -> dict:
    return {"passed": verdict.passed, "rule": verdict.rule, "write": verdict.write, "move": verdict.move,
            "samples": verdict.samples, "worst_sample": verdict.worst_sample, "clk_fall_ns": verdict.clk_fall_ns}


def mismatch(cell: str, label: str, vector: dict | None, reason: str | None, samples: int = SAMPLES,
             seed: int = SEED, base: Path | None = None, out=sys.stdout) -> dict:
    """Writes and holds of one vector over SAMPLES fixed-seed mismatch samples at tt and ss, logged as a
    mismatch line of the cell's log."""
    folder = (Path(base) if base is not None else log.LOOP) / cell
    with log.Log(cell, cell_fingerprint(cell), folder) as opened:
        if opened.moved:
            print(f"loop: {cell}: the log was made by other sources and is now {opened.moved}", file=out)
        key = log.vector_key(vector)
        done = opened.done("mismatch")
        if key is not None and key in done:
            print(f"loop: {cell} {label}: mismatch judged before, not run again", file=out)
            return done[key]
        parts = W.Parts(folder.parent / f"parts.{os.getpid()}")
        work = W.Worker(cell, 0, parts, folder)
        entry: dict = {"step": "mismatch", "label": label, "vector": vector, "seed": seed, "worker": work.name,
                       "samples": samples}
        started = time.monotonic()
        try:
            netlist, digest = drawn(work, label, vector, reason, entry)
            entry["valid"] = {}
            try:
                for corner in CORNERS:
                    unchanged(netlist, cell, digest)
                    verdict = validity.check(cell, corner, netlist, work.root / "runs" / f"mismatch_{corner}",
                                             samples=samples, seed=seed)
                    entry["valid"][corner] = verdict_entry(verdict)
                    print(f"loop: {cell} {label} {corner}: {samples} samples, "
                          + ("pass" if verdict.passed else f"{verdict.rule} fails in sample {verdict.worst_sample}")
                          + f", worst write share {verdict.write:.3f}, worst hold move {verdict.move:.3f}",
                          file=out, flush=True)
                    if not verdict.passed:
                        raise Finished("fail", f"{verdict.rule}_{corner}",
                                       f"sample {verdict.worst_sample} of {samples} fails at {corner}")
            except (validity.ValidityError, sim.SimError, W.WorkerError) as exc:
                raise Finished("error", "ngspice", f"{type(exc).__name__}: {exc}") from None
            entry.update(result="pass", rule=None, reason=None)
        except Finished as stop:
            entry.update(result=stop.result, rule=stop.rule, reason=stop.reason)
        finally:
            parts.remove()
        entry["seconds"] = round(time.monotonic() - started, 1)
        return opened.append(entry)


def describe(cell: str, entry: dict) -> str:
    head = f"{cell} {entry['label']}: {entry['result']}"
    if "sites" in entry:
        head += f", {entry['sites']} sites"
    for corner, found in entry.get("figures", {}).items():
        head += (f", {corner} D-to-Q {found['dq_ps']:.0f} ps, clock-to-Q {found['c2q_rise_ps']:.0f}/"
                 f"{found['c2q_fall_ps']:.0f} ps, setup {found['setup_rise_ps']:.0f}/{found['setup_fall_ps']:.0f} ps, "
                 f"{found['energy_fj']:.2f} fJ, CLK {found['clk_pin_ff']:.2f} fF")
    if entry.get("rule"):
        head += f", {entry['rule']}: {entry.get('reason') or ''}"
    return head + f" ({entry['seconds']:.0f} s on {entry['worker']})"


def evaluate(jobs: list[tuple[str, str, dict | None, str | None]], workers: int = 1, seed: int = SEED,
             base: Path | None = None, out=sys.stdout) -> list[dict]:
    """Evaluate (cell, label, vector, reason) jobs with WORKERS roots per cell at once. Vectors that their
    cell's log already judged are skipped; every new line is appended as soon as it is made."""
    if workers < 1:
        raise EvaluateError(f"--workers must be at least 1, not {workers}")
    cells = sorted({cell for cell, *_ in jobs})
    logs = {}
    try:
        for cell in cells:
            folder = (Path(base) if base is not None else log.LOOP) / cell
            logs[cell] = log.Log(cell, cell_fingerprint(cell), folder).open()
            if logs[cell].moved:
                print(f"loop: {cell}: the log was made by other sources and is now {logs[cell].moved}", file=out)
        pending = []
        seen = {cell: set(logs[cell].done()) for cell in cells}
        results = []
        for cell, label, vector, reason in jobs:
            key = log.vector_key(vector)
            if key is not None and key in seen[cell]:
                entry = logs[cell].done()[key]
                print(f"loop: {cell} {label}: judged before ({entry['result']}"
                      + (f", {entry['rule']}" if entry.get("rule") else "") + "), not evaluated again", file=out)
                results.append(entry)
                continue
            if key is not None:
                seen[cell].add(key)
            pending.append((cell, label, vector, reason))
        if not pending:
            return results

        parts = W.Parts((Path(base) if base is not None else log.LOOP) / f"parts.{os.getpid()}")
        slots: queue.Queue = queue.Queue()
        for index in range(min(workers, len(pending))):
            slots.put(index)
        roots: dict[tuple[str, int], W.Worker] = {}
        total = len(pending)
        print(f"loop: {total} candidates of {', '.join(cells)}, {min(workers, total)} at a time", file=out, flush=True)

        def one(job):
            cell, label, vector, reason = job
            index = slots.get()
            try:
                key = (cell, index)
                if key not in roots:
                    roots[key] = W.Worker(cell, index, parts, logs[cell].folder)
                entry = candidate(roots[key], label, vector, seed, reason)
                return cell, logs[cell].append(entry)
            finally:
                slots.put(index)

        try:
            with ThreadPoolExecutor(max_workers=min(workers, total)) as pool:
                futures = [pool.submit(one, job) for job in pending]
                for done, future in enumerate(as_completed(futures), start=1):
                    cell, entry = future.result()
                    print(f"[{done}/{total}] {describe(cell, entry)}", file=out, flush=True)
                    results.append(entry)
        finally:
            parts.remove()
        return results
    finally:
        for opened in logs.values():
            opened.close()
