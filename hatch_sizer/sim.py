"""ngspice runs for our own benches: run folders, the kit's set-up, includes and printed figures."""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

from hatch_sizer import netlist

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "sim"
KIT = "ihp-sg13g2"

# Only a guard against a hung process. Every bench is bounded by its own step counts.
TIMEOUT_S = 900

FIGURE = re.compile(r"^([A-Za-z_]\w*) =(?: (.*))?$")
PROBLEM = re.compile(
    r"^\s*(error|fatal)\b|failed!\s*$|simulation interrupted|aborted|timestep too small|no such (vector|variable)",
    re.IGNORECASE,
)


class SimError(RuntimeError):
    """An ngspice run that could not be made, failed, or printed figures we can't use."""


@dataclass(frozen=True)
class Corner:
    name: str
    library: str
    vdd: float
    temp: float


def specification_corners(limits: Path = ROOT / "signoff" / "hatch.limits.toml") -> dict[str, Corner]:
    """The corners of the locked specification, with the kit's MOS library of each process."""
    found = {entry["name"]: Corner(entry["name"], f"mos_{entry['process']}", float(entry["vdd"]), float(entry["temp"]))
             for entry in tomllib.loads(limits.read_text()).get("corner", [])}
    if not found:
        raise SimError(f"{limits} names no corner")
    return found


CORNERS = specification_corners()


def corner(name: str) -> Corner:
    if name not in CORNERS:
        raise SimError(f"unknown corner '{name}', expected one of {', '.join(CORNERS)}")
    return CORNERS[name]


def run_folder(name: str, base: Path | None = None) -> Path:
    base = Path(base) if base is not None else RUNS
    base.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{name}-", dir=base))


def write_spiceinit(folder: Path) -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError(f"PDK_ROOT is not set, so the {KIT} .spiceinit can't be found")
    source = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise SimError(f"no .spiceinit at {source}")
    target = folder / ".spiceinit"
    target.write_text(source.read_text().rstrip("\n") + "\nset num_threads=1\n")
    return target


def spice_include(cdl: str) -> str:
    """The kit's MOS models are subcircuits in ngspice, so their M-lines become X-lines."""
    lines = []
    for _, line in netlist.joined_lines(cdl):
        words = line.split()
        if words[0][0] in "Mm" and len(words) > 5 and words[5] in netlist.DEVICE_MODELS:
            line = "X" + line
        lines.append(line)
    return "\n".join(lines) + "\n"


def run(deck: Path, binary: str = "ngspice", timeout: float = TIMEOUT_S) -> str:
    """Run one deck in batch mode in its own folder and return what it printed."""
    program = shutil.which(binary)
    if program is None:
        raise SimError(f"the ngspice binary '{binary}' is not on PATH")
    if not deck.is_file():
        raise SimError(f"no deck at {deck}")
    if not (deck.parent / ".spiceinit").is_file():
        raise SimError(f"no .spiceinit in {deck.parent}")

    # the kit's .spiceinit finds its models through $PDK, so a caller's PDK must not leak in
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    log = deck.with_suffix(".log")
    try:
        result = subprocess.run(
            [program, "-b", deck.name], cwd=deck.parent, env=environment,
            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout,
        )
    except subprocess.TimeoutExpired as exc:
        raise SimError(f"ngspice did not finish {deck} within {timeout} s") from exc
    log.write_text(result.stdout + "\n* stderr\n" + result.stderr)

    problems = [line.strip() for line in (result.stdout + "\n" + result.stderr).splitlines()
                if PROBLEM.search(line)]
    if result.returncode != 0 or problems:
        detail = "\n".join(problems[:10]) or f"exit code {result.returncode}"
        raise SimError(f"ngspice failed on {deck} (log {log}):\n{detail}")
    return result.stdout


def figures(log: str, expected: list[str] | tuple[str, ...]) -> dict[str, float]:
    """Every `name = number` line of a run, which must include each expected name once."""
    found: dict[str, float] = {}
    for line in log.splitlines():
        match = FIGURE.match(line.rstrip())
        if match is None:
            continue
        name, text = match.group(1), (match.group(2) or "").strip()
        try:
            value = float(text)
        except ValueError:
            raise SimError(f"figure {name} is not a number: '{text}'") from None
        if not math.isfinite(value):
            raise SimError(f"figure {name} is not a finite number: '{text}'")
        if name in found:
            raise SimError(f"figure {name} is printed twice")
        found[name] = value
    missing = [name for name in expected if name not in found]
    if missing:
        raise SimError(f"figures missing from the run: {', '.join(missing)}")
    return found


def simulate(name: str, deck: str, includes: dict[str, str], expected: list[str] | tuple[str, ...],
             base: Path | None = None, binary: str = "ngspice") -> tuple[dict[str, float], Path]:
    """Write a deck and its includes into a fresh run folder, run it and read its figures."""
    if shutil.which(binary) is None:
        raise SimError(f"the ngspice binary '{binary}' is not on PATH")
    folder = run_folder(name, base)
    write_spiceinit(folder)
    for file, text in includes.items():
        (folder / file).write_text(text)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    return figures(run(path, binary), expected), folder
