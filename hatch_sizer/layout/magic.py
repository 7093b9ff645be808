"""Batch Magic runs with the kit's technology."""

from __future__ import annotations

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

TIMEOUT_S = 300
ERROR_MARK = "HATCH-MAGIC-ERROR:"
# Magic reports some faults without raising a Tcl error, so these lines fail the run too
ERROR_WORDS = ("Error", "error:", "Unknown layer", "not a valid layer", "Unrecognized layer")


class MagicError(RuntimeError):
    """Magic could not be run or reported an error."""


def magicrc() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set, so the ihp-sg13g2 magicrc can't be found")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise MagicError(f"no magicrc at {path}")
    return path


def run_script(script: Path, gds_out: Path, magic: str = "magic") -> str:
    """Run a cell script in a scratch folder and move the GDS it writes to gds_out."""
    binary = shutil.which(magic)
    if binary is None:
        raise MagicError(f"the magic binary '{magic}' is not on PATH")
    rc = magicrc()
    script = script.resolve()
    if any(character in str(script) for character in "{}\\"):
        raise MagicError(f"the script path {script} holds a brace or a backslash, which Tcl can't source")
    with tempfile.TemporaryDirectory(prefix="hatch-magic-") as scratch:
        wrapper = Path(scratch) / "wrapper.tcl"
        wrapper.write_text(
            f'if {{[catch {{source {{{script}}}}} message]}} {{\n'
            f'    puts "{ERROR_MARK} $message"\n'
            f'    quit -noprompt\n'
            f'}}\n'
        )
        try:
            result = subprocess.run(
                [binary, "-dnull", "-noconsole", "-rcfile", str(rc), str(wrapper)],
                cwd=scratch, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIMEOUT_S,
            )
        except subprocess.TimeoutExpired as exc:
            raise MagicError(f"magic did not finish {script.name} within {TIMEOUT_S} s") from exc
        log = result.stdout + result.stderr
        problems = [line for line in log.splitlines()
                    if line.startswith(ERROR_MARK) or any(word in line for word in ERROR_WORDS)]
        if result.returncode != 0 or problems:
            detail = "\n".join(problems[:10]) or f"exit code {result.returncode}"
            raise MagicError(f"magic failed on {script}:\n{detail}")
        written = list(Path(scratch).glob("*.gds"))
        if len(written) != 1 or written[0].stat().st_size == 0:
            raise MagicError(f"magic wrote no GDS for {script}")
        gds_out.parent.mkdir(parents=True, exist_ok=True)
        partial = gds_out.with_name(gds_out.name + ".partial")
        shutil.copyfile(written[0], partial)
        partial.replace(gds_out)
        return log
