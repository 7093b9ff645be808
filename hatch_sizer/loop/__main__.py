"""python -m hatch_sizer.loop evaluate|mismatch: see doc/loop.rst."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from hatch_sizer import space
from hatch_sizer.build import Cell
from hatch_sizer.loop import evaluate as E
from hatch_sizer.loop import log
from hatch_sizer.loop import select as S


def read_vectors(cell: str, paths: list[Path] | None) -> list[tuple[str, str, dict | None, str | None]]:
    """(cell, label, vector, reason) of each file; a file that can't be read becomes a job with no
    vector, so it is logged as a failure instead of stopping the others."""
    folder = Cell(cell).folder
    if not folder.is_dir():
        raise E.EvaluateError(f"no cell {cell} under {folder.parent}")
    jobs = []
    for path in paths or [folder / "sizes.toml"]:
        label = path.stem if path.resolve().parent == folder.resolve() else str(path)
        try:
            jobs.append((cell, label, space.read_vector(path), None))
        except space.SpaceError as exc:
            jobs.append((cell, label, None, str(exc)))
    return jobs


def run_evaluate(args) -> int:
    if args.vector and len(args.cells) > 1:
        raise E.EvaluateError("--vector goes with one cell")
    jobs = []
    for cell in args.cells:
        jobs += read_vectors(cell, args.vector)
    results = E.evaluate(jobs, args.workers, args.seed)
    passed = sum(entry["result"] == "pass" for entry in results)
    failed = [f"{entry.get('cell', '')} {entry['label']} ({entry['result']}: {entry.get('rule')})"
              for entry in results if entry["result"] != "pass"]
    print(f"loop: {passed} of {len(results)} candidates pass" + (f"; not passing: {', '.join(failed)}" if failed else ""))
    return 0 if not failed else 1


def run_mismatch(args) -> int:
    jobs = read_vectors(args.cells[0], args.vector)
    if len(args.cells) > 1 or len(jobs) != 1:
        raise E.EvaluateError("mismatch takes one cell and one --vector")
    entry = E.mismatch(*jobs[0], samples=args.samples, seed=args.seed)
    print(f"loop: mismatch {args.cells[0]} {entry['label']}: {entry['result']}"
          + (f", {entry['rule']}: {entry.get('reason')}" if entry.get("rule") else ""))
    return 0 if entry["result"] == "pass" else 1


def run_select(args) -> int:
    entries = log.read(args.log or log.LOOP / args.cell / log.LOG)
    references = log.read(args.reference or log.LOOP / S.REFERENCE / log.LOG)
    try:
        vector = space.read_vector(Cell(S.REFERENCE).folder / "sizes.toml")
        reference = S.reference_entry(references, vector)
        winner = S.select(entries, reference, S.bounds(args.cell))
    except (S.SelectError, space.SpaceError) as exc:
        print(f"loop: select {args.cell}: {exc}", file=sys.stderr)
        return 1
    found = S.ratios(winner, reference)
    print(f"loop: select {args.cell}: {winner['label']}, {winner['sites']} sites, {winner['area_um2']:.2f} um2")
    for corner in S.CORNERS:
        print(f"  {corner}: D-to-Q {found[corner]['dq_ratio']:.3f}, energy {found[corner]['energy_ratio']:.3f} "
              f"times {S.REFERENCE}'s")
    print("  " + " ".join(f"{name}={value:g}" for name, value in sorted(winner["vector"].items())))
    return 0


def run_search(args) -> int:
    from hatch_sizer.loop import search

    try:
        summary = search.Search(args.cells[0], args.budget, args.workers, args.seed, past=args.past).run()
    except search.SearchError as exc:
        print(f"loop: {exc}", file=sys.stderr)
        return 2
    winner = summary["winner"]
    print(f"search: {summary['evaluated']} candidates ({summary['new']} new), {summary['valid']} valid, "
          + (f"{'met by' if args.past else 'winner'} {winner['label']}" if winner else "nothing met the aims"))
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hatch_sizer.loop")
    commands = parser.add_subparsers(dest="command", required=True)
    evaluating = commands.add_parser("evaluate", help="evaluate vectors of one or more flops and log them")
    evaluating.add_argument("cells", nargs="+", metavar="CELL")
    evaluating.add_argument("--vector", type=Path, action="append", help="a size vector (TOML); default sizes.toml")
    evaluating.add_argument("--workers", type=int, default=1)
    evaluating.add_argument("--seed", type=int, default=E.SEED)
    evaluating.set_defaults(run=run_evaluate)
    checking = commands.add_parser("mismatch", help="writes and holds of one vector over mismatch samples")
    checking.add_argument("cells", nargs=1, metavar="CELL")
    checking.add_argument("--vector", type=Path, action="append", required=True)
    checking.add_argument("--samples", type=int, default=E.SAMPLES)
    checking.add_argument("--seed", type=int, default=E.SEED)
    checking.set_defaults(run=run_mismatch)
    choosing = commands.add_parser("select", help="the least-area candidate of a log that meets the bounds")
    choosing.add_argument("cell", metavar="CELL")
    choosing.add_argument("--log", type=Path, help="default build/loop/CELL/candidates.jsonl")
    choosing.add_argument("--reference", type=Path, help="tgff_1's log; default build/loop/tgff_1/candidates.jsonl")
    choosing.set_defaults(run=run_select)
    searching = commands.add_parser("search", help="walk the area classes of a flop up to its start's width")
    searching.add_argument("cells", nargs=1, metavar="CELL")
    searching.add_argument("--budget", type=int, required=True, help="candidates of the search, not seconds")
    searching.add_argument("--workers", type=int, default=1)
    searching.add_argument("--seed", type=int, default=E.SEED)
    searching.add_argument("--past", type=int, default=0,
                           help="an exploratory walk over this many classes past the start's width; commits nothing")
    searching.set_defaults(run=run_search)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (E.EvaluateError, log.LogError) as exc:
        print(f"loop: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
