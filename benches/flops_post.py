"""Post script of the flops bench: setup, hold, D-to-Q and the ratios against tgff_1 and the kit's flop."""

import os
import sys
from pathlib import Path

from hatch_sizer import flops


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flops_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        found = flops.post(Path(folder))
    except flops.FlopsError as exc:
        print(f"flops_post: {exc}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
