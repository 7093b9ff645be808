import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_is_listed():
    config = (ROOT / "signoff" / "hatch.toml").read_text()
    assert PATCHES
    for patch in PATCHES:
        assert f'patch = "tests/faults/{patch.name}"' in config


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_fault_applies_and_says_so(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
