"""The sizing loop's choice: the least area among the logged candidates that meet both bounds against
tgff_1 and pass the mismatch samples."""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from hatch_sizer.loop import log

LIMITS = log.ROOT / "signoff" / "hatch.limits.toml"
REFERENCE = "tgff_1"
CORNERS = ("tt", "ss")
SAMPLES = 30
SHOWN = 5

# float slack on "at most": a ratio that is the bound itself must not fail on its last bit
SLACK = 1e-9


class SelectError(RuntimeError):
    """No winner: nothing qualifies, or a log or bound that the choice can't use."""


@dataclass(frozen=True)
class Bounds:
    dq_ratio: float
    energy_ratio: float


def bounds(cell: str, limits: Path = LIMITS) -> Bounds:
    """The max of the specification rows <cell>_dq_ratio and <cell>_energy_ratio."""
    try:
        rows = tomllib.loads(limits.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise SelectError(f"the limits can't be read: {exc}") from None
    found = {}
    for name in ("dq_ratio", "energy_ratio"):
        matches = [row for row in rows if row.get("name") == f"{cell}_{name}"]
        if len(matches) != 1:
            raise SelectError(f"{limits} has {len(matches)} rows named {cell}_{name}, not one")
        bound = matches[0].get("max")
        if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not bound > 0:
            raise SelectError(f"{limits}: the row {cell}_{name} has no positive max")
        found[name] = float(bound)
    return Bounds(**found)


def describe(entry: dict) -> str:
    return f"{entry.get('cell', '?')} {entry.get('label', '?')}"


def figure(entry: dict, corner: str, name: str) -> float:
    figures = entry.get("figures")
    if not isinstance(figures, dict) or not isinstance(figures.get(corner), dict):
        raise SelectError(f"{describe(entry)} has no figures at {corner}")
    value = figures[corner].get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SelectError(f"{describe(entry)} has no positive {name} at {corner} (found {value!r})")
    return float(value)


def ratios(entry: dict, reference: dict) -> dict[str, dict[str, float]]:
    """D-to-Q and energy per cycle over the reference's, by corner."""
    return {corner: {"dq_ratio": figure(entry, corner, "dq_ps") / figure(reference, corner, "dq_ps"),
                     "energy_ratio": figure(entry, corner, "energy_fj") / figure(reference, corner, "energy_fj")}
            for corner in CORNERS}


def worst(found: dict[str, dict[str, float]], name: str) -> float:
    return max(found[corner][name] for corner in CORNERS)


def area(entry: dict) -> float:
    value = entry.get("area_um2")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise SelectError(f"{describe(entry)} passes with no area")
    return float(value)


def mismatch_passed(line: dict) -> bool:
    valid = line.get("valid") or {}
    return (line.get("step") == "mismatch" and line.get("result") == "pass"
            and isinstance(line.get("samples"), int) and line["samples"] >= SAMPLES
            and all(isinstance(valid.get(corner), dict) and valid[corner].get("passed") is True
                    for corner in CORNERS))


def mismatch_reason(entry: dict, mismatch: list[dict]) -> str | None:
    key = log.vector_key(entry.get("vector"))
    same = [line for line in mismatch if line.get("step") == "mismatch" and log.vector_key(line.get("vector")) == key
            and line.get("fingerprint") == entry.get("fingerprint")]
    # a failed sample run refuses the vector even beside a passing one of other samples
    failed = [line for line in same if line.get("result") == "fail"]
    if failed:
        return f"the mismatch samples fail ({failed[-1].get('rule')})"
    if not any(mismatch_passed(line) for line in same):
        return f"no passing mismatch line of {SAMPLES} samples at tt and ss for this vector"
    return None


def qualifies(entry: dict, reference: dict, mismatch: list[dict], bounds: Bounds) -> str | None:
    """None for a candidate that qualifies, else the first reason it doesn't."""
    if entry.get("step") != "evaluate" or entry.get("result") != "pass":
        return f"not a passing evaluate line ({entry.get('step')} {entry.get('result')}, {entry.get('rule')})"
    reason = mismatch_reason(entry, mismatch)
    if reason:
        return reason
    found = ratios(entry, reference)
    for name, bound, what in (("dq_ratio", bounds.dq_ratio, "D-to-Q"),
                              ("energy_ratio", bounds.energy_ratio, "energy")):
        for corner in CORNERS:
            if found[corner][name] > bound * (1 + SLACK):
                return f"{what} {found[corner][name]:.4f} times tgff_1's at {corner}, over {bound:g}"
    return None


def order(entry: dict, reference: dict) -> tuple[float, float, float]:
    found = ratios(entry, reference)
    return area(entry), worst(found, "energy_ratio"), worst(found, "dq_ratio")


def check_reference(reference: dict) -> None:
    if reference.get("cell") != REFERENCE or reference.get("step") != "evaluate" or reference.get("result") != "pass":
        raise SelectError(f"the reference must be a passing evaluate line of {REFERENCE}, "
                          f"not {describe(reference)} ({reference.get('step')}, {reference.get('result')})")


def evaluated(entries: list[dict]) -> list[dict]:
    lines = [entry for entry in entries if entry.get("step") == "evaluate"]
    cells = {entry.get("cell") for entry in entries}
    if len(cells) > 1:
        raise SelectError(f"the log holds lines of more than one cell ({', '.join(sorted(map(str, cells)))})")
    prints = {entry.get("fingerprint") for entry in entries}
    if len(prints) > 1:
        raise SelectError(f"the log holds lines of {len(prints)} fingerprints, so its figures are not comparable")
    return lines


def ranked(entries: list[dict], reference: dict, bounds: Bounds) -> list[dict]:
    """The qualifying evaluate lines, least area first, then lower energy ratio, then lower D-to-Q ratio
    (each the worse of tt and ss)."""
    check_reference(reference)
    mismatch = [entry for entry in entries if entry.get("step") == "mismatch"]
    chosen = [entry for entry in evaluated(entries) if qualifies(entry, reference, mismatch, bounds) is None]
    return sorted(chosen, key=lambda entry: order(entry, reference))


def refusals(entries: list[dict], reference: dict, bounds: Bounds) -> list[str]:
    """Why the smallest candidates were refused, smallest first; lines without an area go last."""
    mismatch = [entry for entry in entries if entry.get("step") == "mismatch"]

    def size(entry: dict) -> float:
        value = entry.get("area_um2")
        return float(value) if isinstance(value, (int, float)) and not isinstance(value, bool) else math.inf

    lines = sorted(evaluated(entries), key=size)
    return [f"{describe(entry)} ({entry.get('sites', '?')} sites): {qualifies(entry, reference, mismatch, bounds)}"
            for entry in lines[:SHOWN]]


def select(entries: list[dict], reference: dict, bounds: Bounds) -> dict:
    """The winner of the log; SelectError when there is none."""
    found = ranked(entries, reference, bounds)
    if found:
        return found[0]
    lines = evaluated(entries)
    if not lines:
        raise SelectError("no winner: the log holds no evaluate line")
    why = refusals(entries, reference, bounds)
    more = f" (the {len(why)} smallest shown)" if len(lines) > len(why) else ""
    raise SelectError(f"no winner: none of {len(lines)} candidates qualifies{more}:\n  " + "\n  ".join(why))


def reference_entry(entries: list[dict], vector: dict) -> dict:
    """The last passing evaluate line of tgff_1's committed vector."""
    key = log.vector_key(vector)
    found = [entry for entry in entries if entry.get("cell") == REFERENCE and entry.get("step") == "evaluate"
             and entry.get("result") == "pass" and log.vector_key(entry.get("vector")) == key]
    if not found:
        raise SelectError(f"the reference log has no passing evaluate line of {REFERENCE}'s sizes.toml")
    return found[-1]
