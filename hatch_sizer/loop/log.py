"""The candidate log: one JSON line per evaluated vector, with the fingerprint of what produced it."""

from __future__ import annotations

import fcntl
import hashlib
import json
import os
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
LOOP = ROOT / "build" / "loop"
LOG = "candidates.jsonl"

# fields every line must carry
FIELDS = ("step", "cell", "label", "vector", "fingerprint", "result")
STEPS = ("evaluate", "mismatch")
RESULTS = ("pass", "fail", "error")

# sources whose change must not reuse old figures, relative to the project's root
GENERATOR = ("hatch_sizer/build.py", "hatch_sizer/netlist.py", "hatch_sizer/template.py", "hatch_sizer/space.py",
             "hatch_sizer/sim.py", "hatch_sizer/layout/*.py", "hatch_sizer/layout/templates/*")
# the evaluator and its benches; the search, the selector and the reports make no figure
LOOP_SOURCES = ("hatch_sizer/loop/evaluate.py", "hatch_sizer/loop/worker.py", "hatch_sizer/loop/measure.py",
                "hatch_sizer/loop/validity.py", "hatch_sizer/loop/deck.py", "hatch_sizer/loop/log.py",
                "hatch_sizer/loop/spice/*.sp")
CELL_SOURCES = ("cells/{cell}/layout.py", "cells/{cell}/{cell}.cdl.j2", "cells/{cell}/space.toml")
# the drivers of the energy bench and the tap beside the flop in drc
PARTS = ("cells/inv_1/*", "cells/tap_1/*")
MODELS = ("libs.tech/ngspice/models/cornerMOSlv.lib", "libs.tech/ngspice/models/sg13g2_moslv_*.lib",
          "libs.tech/ngspice/osdi/*.osdi", "libs.tech/ngspice/.spiceinit")
KIT = "ihp-sg13g2"


class LogError(RuntimeError):
    """A candidate log that can't be read, or a loop that can't take it."""


def digest(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()


def source_files(cell: str, root: Path = ROOT) -> list[Path]:
    """Every file the fingerprint of CELL covers; a pattern that matches nothing is an error."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise LogError("PDK_ROOT is not set, so the model files can't be fingerprinted")
    groups = [(root, [p.format(cell=cell) for p in (*LOOP_SOURCES, *GENERATOR, *CELL_SOURCES, *PARTS)]),
              (Path(kit) / KIT, list(MODELS))]
    files = []
    for base, patterns in groups:
        for pattern in patterns:
            found = sorted(p for p in base.glob(pattern) if p.is_file() and "__pycache__" not in p.parts)
            if not found:
                raise LogError(f"nothing matches {pattern} under {base}")
            files += found
    return files


def fingerprint(cell: str, extra: dict | None = None, root: Path = ROOT) -> str:
    """SHA-256 over the named sources, the models and any extra inputs (such as the CLK slew that the
    hold check takes from the Liberty)."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / KIT
    lines = []
    for path in source_files(cell, root):
        name = str(path.relative_to(root)) if path.is_relative_to(root) else "kit/" + str(path.relative_to(kit))
        lines.append(f"{name} {digest(path.read_bytes())}")
    for key in sorted(extra or {}):
        lines.append(f"{key} {json.dumps(extra[key], sort_keys=True)}")
    return digest("\n".join(lines).encode())


def vector_key(vector: dict | None) -> tuple | None:
    if vector is None:
        return None
    return tuple(sorted((name, round(float(value), 6)) for name, value in vector.items()))


def parse_line(text: str, where: str) -> dict:
    try:
        entry = json.loads(text)
    except json.JSONDecodeError as exc:
        raise LogError(f"{where}: not a JSON line ({exc.msg} at column {exc.colno})") from None
    if not isinstance(entry, dict):
        raise LogError(f"{where}: not a JSON object")
    missing = [name for name in FIELDS if name not in entry]
    if missing:
        raise LogError(f"{where}: no {', '.join(missing)}")
    if entry["step"] not in STEPS:
        raise LogError(f"{where}: unknown step '{entry['step']}'")
    if entry["result"] not in RESULTS:
        raise LogError(f"{where}: unknown result '{entry['result']}'")
    if entry["vector"] is not None and not (isinstance(entry["vector"], dict)
                                            and all(isinstance(v, (int, float)) for v in entry["vector"].values())):
        raise LogError(f"{where}: the vector is not a table of numbers")
    return entry


def read(path: Path) -> list[dict]:
    """Every line of a log. A garbled, truncated or empty line is an error with its line number."""
    if not path.is_file():
        raise LogError(f"no candidate log at {path}")
    data = path.read_bytes()
    if data and not data.endswith(b"\n"):
        last = data.count(b"\n") + 1
        raise LogError(f"{path}:{last}: the last line is cut short")
    entries = []
    for number, line in enumerate(data.decode(errors="replace").splitlines(), start=1):
        if not line.strip():
            raise LogError(f"{path}:{number}: empty line")
        entries.append(parse_line(line, f"{path}:{number}"))
    return entries


class Log:
    """The append-only log of one cell, held by one loop run at a time."""

    def __init__(self, cell: str, fingerprint: str, folder: Path | None = None):
        self.cell = cell
        self.fingerprint = fingerprint
        self.folder = Path(folder) if folder is not None else LOOP / cell
        self.path = self.folder / LOG
        self.entries: list[dict] = []
        self.moved: Path | None = None
        self._lock = threading.Lock()
        self._held = None

    def open(self) -> "Log":
        """Take the cell's lock, read the log back and move it aside if another fingerprint wrote it."""
        self.folder.mkdir(parents=True, exist_ok=True)
        self._held = open(self.folder / "lock", "w")
        try:
            fcntl.flock(self._held, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            self._held.close()
            self._held = None
            raise LogError(f"another loop run holds {self.folder}") from None
        if not self.path.is_file():
            return self
        entries = read(self.path)
        cells = {entry["cell"] for entry in entries}
        if cells - {self.cell}:
            raise LogError(f"{self.path} holds lines of {', '.join(sorted(cells - {self.cell}))}")
        stale = {entry["fingerprint"] for entry in entries} - {self.fingerprint}
        if stale:
            # an old log stays readable beside the new one, under the first fingerprint it holds
            old = entries[0]["fingerprint"][:16]
            target = self.folder / f"candidates.{old}.jsonl"
            number = 1
            while target.exists():
                number += 1
                target = self.folder / f"candidates.{old}.{number}.jsonl"
            self.path.rename(target)
            self.moved = target
            return self
        self.entries = entries
        return self

    def close(self) -> None:
        if self._held is not None:
            self._held.close()
            self._held = None

    def __enter__(self) -> "Log":
        return self.open()

    def __exit__(self, *exc) -> None:
        self.close()

    def done(self, step: str = "evaluate") -> dict[tuple, dict]:
        """The last judged line of each vector; an error line (a run that could not judge) is tried again."""
        found = {}
        for entry in self.entries:
            key = vector_key(entry["vector"])
            if entry["step"] == step and key is not None and entry["result"] != "error":
                found[key] = entry
        return found

    def append(self, entry: dict) -> dict:
        entry = dict(entry, cell=self.cell, fingerprint=self.fingerprint)
        line = json.dumps(entry, sort_keys=True)
        parse_line(line, "new line")
        data = (line + "\n").encode()
        with self._lock:
            # one write of the whole line, so a run that is stopped leaves no half line behind
            handle = os.open(self.path, os.O_WRONLY | os.O_APPEND | os.O_CREAT, 0o644)
            try:
                written = os.write(handle, data)
                os.fsync(handle)
            finally:
                os.close(handle)
            if written != len(data):
                raise LogError(f"{self.path}: wrote {written} of {len(data)} bytes")
            self.entries.append(entry)
        return entry
