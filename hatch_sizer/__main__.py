"""Command line: python -m hatch_sizer build [CELL ...]."""

from __future__ import annotations

import argparse
import shutil
import sys
import time
from pathlib import Path

from hatch_sizer import build, netlist, template
from hatch_sizer.layout import lef, tcl

DRAWN = ["tap_1", "inv_1", "tgff_1", "acff_1", "acssff_1"]


def views(root: Path, build_dir: Path, cells: list[str]) -> None:
    """Copy the freshly built Tcl, CDL and LEF over the committed views."""
    for name in cells:
        shutil.copyfile(build_dir / "tcl" / f"{name}.tcl", root / "cells" / name / f"{name}.tcl")
        shutil.copyfile(build_dir / "cdl" / f"{name}.cdl", root / "cells" / name / f"{name}.cdl")
        shutil.copyfile(build_dir / "lef" / f"{name}.lef", root / "lef" / f"{name}.lef")
    shutil.copyfile(build_dir / "lef" / "hatch_site.lef", root / "lef" / "hatch_site.lef")
    (root / "platform").mkdir(exist_ok=True)
    shutil.copyfile(build_dir / "platform" / "make_tracks.tcl", root / "platform" / "make_tracks.tcl")


# transistor counts of Table I (section II.C) of
# "A Non-Redundant Low-Power Flip Flop with Stacked Transistors in a 65 nm Thin BOX FDSOI Process"
PAPER_COUNTS = {"tgff_1": 24, "acff_1": 22, "acssff_1": 26, "acasff_1": 28}


def print_counts(folder: Path, cells: list[str]) -> int:
    print("| Cell | NMOS | PMOS | Total | Paper |")
    print("|---|---|---|---|---|")
    for name in cells:
        found = netlist.count_transistors(folder / f"{name}.spice", name)
        nmos, pmos = found["sg13_lv_nmos"], found["sg13_lv_pmos"]
        print(f"| {name} | {nmos} | {pmos} | {nmos + pmos} | {PAPER_COUNTS.get(name, '')} |")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="hatch_sizer")
    sub = parser.add_subparsers(dest="command", required=True)
    make = sub.add_parser("build", help="build the views of drawn cells under build/")
    make.add_argument("cells", nargs="*", default=DRAWN)
    make.add_argument("--root", type=Path, default=build.ROOT)
    make.add_argument("--views", action="store_true", help="also copy the built Tcl, CDL and LEF over the committed ones")
    counts = sub.add_parser("counts", help="transistor counts of extracted netlists, as a table")
    counts.add_argument("cells", nargs="+")
    counts.add_argument("--folder", type=Path, default=build.ROOT / "build" / "extracted")
    args = parser.parse_args(argv)

    if args.command == "counts":
        return print_counts(args.folder, args.cells)

    build_dir = args.root / "build"
    tcl.write_atomic(build_dir / "lef" / "hatch_site.lef", lef.site_lef())
    tcl.write_atomic(build_dir / "platform" / "make_tracks.tcl", template.make_tracks())
    failed = 0
    for index, name in enumerate(args.cells, start=1):
        start = time.monotonic()
        try:
            result = build.build_cell(build.Cell(name, args.root), build_dir)
        except Exception as exc:  # every failure is reported and counted
            failed += 1
            print(f"[{index}/{len(args.cells)}] {name}: FAILED\n{exc}", file=sys.stderr)
            continue
        sites = round(result["width_um"] / template.SITE_WIDTH)
        print(f"[{index}/{len(args.cells)}] {name}: {sites} sites, {result['width_um']:.2f} um, "
              f"{time.monotonic() - start:.1f} s")
    if failed:
        print(f"{failed} of {len(args.cells)} cells failed", file=sys.stderr)
        return 1
    if args.views:
        views(args.root, build_dir, args.cells)
    return 0


if __name__ == "__main__":
    sys.exit(main())
