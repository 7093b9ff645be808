"""Post script of the rerun bench: the flops bench's D-to-Q and energy on each chosen layout against
the loop's logged figures of the same vector."""

from __future__ import annotations

import os
import sys
from pathlib import Path

from hatch_sizer import flops, sim, space
from hatch_sizer.loop import evaluate, log, worker

CELLS = flops.RATIO_CELLS
NETLIST = "cells.spice"


class RerunError(RuntimeError):
    """A bench run or a log entry that the comparison can't use."""


def entry_for(cell: str, vector: dict, fingerprint: str, folder: Path) -> dict:
    """The last passing evaluate line of the vector, made by the sources of this moment."""
    path = folder / cell / log.LOG
    entries = log.read(path)
    key = log.vector_key(vector)
    found = [entry for entry in entries if entry["step"] == "evaluate" and entry["result"] == "pass"
             and log.vector_key(entry["vector"]) == key]
    if not found:
        raise RerunError(f"{path} has no passing entry for the vector of cells/{cell}/sizes.toml")
    current = [entry for entry in found if entry["fingerprint"] == fingerprint]
    if not current:
        raise RerunError(f"{path}: the entry of cells/{cell}/sizes.toml was made by other sources "
                         f"(fingerprint {found[-1]['fingerprint'][:16]}, now {fingerprint[:16]})")
    return current[-1]


def percent(logged: float, bench: float, what: str) -> float:
    if not bench > 0:
        raise RerunError(f"the flops bench gives {what} {bench:g}, not a positive figure")
    return abs(logged - bench) / bench * 100


def compare(cell: str, corner: str, bench: dict[str, float], simulated: Path, entry: dict) -> dict[str, float]:
    figures = entry.get("figures", {}).get(corner)
    if not isinstance(figures, dict) or "dq_ps" not in figures or "energy_fj" not in figures:
        raise RerunError(f"the log entry of {cell} has no D-to-Q or energy at {corner}")
    same = worker.netlist_hash(simulated, cell) == entry.get("netlist_sha256")
    return {
        f"{cell}_delay_err_pct": percent(figures["dq_ps"], bench[f"{cell}_dq_ps"], f"{cell}_dq_ps"),
        f"{cell}_energy_err_pct": percent(figures["energy_fj"], bench[f"{cell}_energy_fj"], f"{cell}_energy_fj"),
        f"{cell}_netlist_same": 1.0 if same else 0.0,
    }


def post(folder: Path, corner: str, root: Path = log.ROOT, cells=CELLS) -> tuple[dict[str, float], list[str]]:
    """Figures of every cell whose entry is found, and a message for each one that isn't. The cells
    are judged apart, so a missing entry fails only its own rows."""
    if corner not in evaluate.CORNERS:
        raise RerunError(f"unknown corner '{corner}'")
    try:
        bench = flops.post(folder)
        bench.update(sim.figures((folder / flops.LOG).read_text(), flops.deck_figures()))
    except (flops.FlopsError, sim.SimError, OSError) as exc:
        raise RerunError(f"the flops bench's figures can't be read: {exc}") from None
    simulated = folder / NETLIST
    found, problems = {}, []
    for cell in cells:
        try:
            vector = space.read_vector(root / "cells" / cell / "sizes.toml")
            entry = entry_for(cell, vector, evaluate.cell_fingerprint(cell), root / "build" / "loop")
            found.update(compare(cell, corner, bench, simulated, entry))
        except (RerunError, log.LogError, space.SpaceError, worker.WorkerError) as exc:
            problems.append(f"{cell}: {exc}")
    return found, problems


def main() -> int:
    folder, corner = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_CORNER")
    if not folder or not corner:
        print("rerun_post: SIGNOFF_DIR and SIGNOFF_CORNER must be set", file=sys.stderr)
        return 2
    try:
        found, problems = post(Path(folder), corner)
    except RerunError as exc:
        print(f"rerun_post: {exc}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"rerun_post: no figures for {problem}", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
