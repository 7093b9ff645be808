"""The specification's own flops, write and fall benches on a chosen vector, before it is committed."""

from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

from hatch_sizer.loop import log

BENCHES = ("flops", "write", "fall")
ROW = re.compile(r"^row (\w+), (met|missed|not measured)\b(.*)$")
# building the cells takes seconds; the flops bench about 3 minutes a corner, the 30 write samples more
BUILD_TIMEOUT = 600
SIM_TIMEOUT = 3600


class VerifyError(RuntimeError):
    """A check of the chosen vector that could not be run or read."""


def rows(output: str) -> dict[str, tuple[str, str]]:
    """Every `row NAME, verdict: ...` line that signoff sim printed, by name."""
    found = {}
    for line in output.splitlines():
        match = ROW.match(line.strip())
        if match:
            name, verdict, rest = match.groups()
            if name in found:
                raise VerifyError(f"signoff sim printed row {name} twice")
            found[name] = (verdict, rest.lstrip(": ").strip())
    return found


def own_rows(found: dict[str, tuple[str, str]], cell: str) -> dict[str, tuple[str, str]]:
    """The binding rows of the cell; stretch rows gate nothing."""
    return {name: verdict for name, verdict in found.items()
            if name.startswith(f"{cell}_") and not name.endswith("_stretch")}


def judge(output: str, cell: str, expected: tuple[str, ...]) -> list[str]:
    """The cell's rows that are not met, or that signoff sim did not print at all."""
    mine = own_rows(rows(output), cell)
    problems = [f"{name}: {verdict} {detail}".strip() for name, (verdict, detail) in sorted(mine.items())
                if verdict != "met"]
    problems += [f"{name}: not printed" for name in expected if name not in mine]
    return problems


def expected_rows(cell: str, config: Path) -> tuple[str, ...]:
    """The rows of the cell in the configuration (and what it includes) that the three benches judge."""
    import tomllib

    names = []
    for path in (config, config.parent / "hatch.limits.toml"):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            figure = str(row.get("figure", ""))
            if row.get("name", "").startswith(f"{cell}_") and figure.split(".")[0] in BENCHES \
                    and not row.get("stretch"):
                names.append(row["name"])
    return tuple(names)


def project_copy(target: Path, cell: str, vector: dict, note: str) -> Path:
    """The project's tracked files in TARGET, with the cell's sizes.toml set to the vector."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=log.ROOT, capture_output=True, check=True).stdout
    shutil.rmtree(target, ignore_errors=True)
    for name in listed.decode().split("\0"):
        if not name:
            continue
        source = log.ROOT / name
        if source.is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)
    # the benches' post scripts run from the project's .venv
    (target / ".venv").symlink_to(log.ROOT / ".venv")
    lines = [f"# {note}"] + [f"{name} = {value:.2f}" for name, value in vector.items()]
    (target / "cells" / cell / "sizes.toml").write_text("\n".join(lines) + "\n")
    return target


def verify(cell: str, vector: dict, jobs: int, folder: Path | None = None, out=sys.stdout) -> list[str]:
    """Build the library with the vector in a copy of the project and run the three benches with their
    rows' samples and corners; the cell's rows that fail (none for a vector that may be committed)."""
    root = project_copy(Path(folder) if folder is not None else log.LOOP / cell / "verify", cell, vector,
                        "candidate under hatch_sizer.loop.verify")
    try:
        # run as a module from the copy, so that the copy's own package draws it
        built = subprocess.run([sys.executable, "-m", "hatch_sizer", "build"], cwd=root, capture_output=True,
                               text=True, timeout=BUILD_TIMEOUT)
        if built.returncode != 0:
            raise VerifyError(f"the copy's cells did not build:\n{built.stdout[-1500:]}{built.stderr[-1500:]}")
        simulated = subprocess.run(["signoff", "sim", "signoff/hatch.toml", *BENCHES, "-j", str(jobs)], cwd=root,
                                   capture_output=True, text=True, timeout=SIM_TIMEOUT)
    except FileNotFoundError as exc:
        raise VerifyError(f"{exc.filename} is not on PATH") from None
    except subprocess.TimeoutExpired as exc:
        raise VerifyError(f"{' '.join(exc.cmd[:3])} ran over {exc.timeout} s") from None
    (root / "verify.out").write_text(simulated.stdout + simulated.stderr)
    print(f"verify: {cell}: signoff sim of {', '.join(BENCHES)} in {root}", file=out, flush=True)
    return judge(simulated.stdout, cell, expected_rows(cell, root / "signoff" / "hatch.toml"))
