"""Place and route hatch_block with OpenROAD-flow-scripts: python3 -m hatch_sizer.block run|picture."""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as kdb

from hatch_sizer import ties
from hatch_sizer.build import ROOT, WELLTAPS
from hatch_sizer.picture import kit_view

CELLS = ["tap_1", "inv_1", "tgff_1", "acff_1", "acssff_1"]
FLOPS = ["tgff_1", "acff_1", "acssff_1"]
DESIGN = "hatch_block"
PLATFORM = "ihp-sg13g2"
SEED = 5
# Only a guard against a hung tool. The flow itself is bounded by its step counts.
TIMEOUT_S = 3600

# kit files that the flow reads, by their place in the kit's platform and in ours
KIT_FILES = {
    "lef/sg13g2_tech.lef": "lef/sg13g2_tech.lef",
    "setRC.tcl": "setRC.tcl",
    "fastroute.tcl": "fastroute.tcl",
    "sg13g2.lyt": "sg13g2.lyt",
    "sg13g2.lyp": "sg13g2.lyp",
    "sg13g2.map": "sg13g2.map",
    "IHP_rcx_patterns.rules": "IHP_rcx_patterns.rules",
}
OWN_FILES = ["config.mk", "tapcell.tcl", "pdn.tcl"]


class BlockError(RuntimeError):
    """A platform that can't be assembled, or a flow that did not finish."""


def results(run: Path) -> Path:
    return run / "results" / PLATFORM / DESIGN / "base"


# platform

def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise BlockError("FLOW_HOME does not hold OpenROAD-flow-scripts' flow folder")
    return Path(home)


def assemble(root: Path = ROOT) -> dict:
    """Fill build/platform/ with the kit's technology files and our own views."""
    platform = root / "build" / "platform"
    kit = flow_home() / "platforms" / PLATFORM

    # make_tracks.tcl is written by `python3 -m hatch_sizer build` and must equal the committed one
    tracks = platform / "make_tracks.tcl"
    committed = root / "platform" / "make_tracks.tcl"
    if not tracks.is_file():
        raise BlockError(f"{tracks} is missing, run 'python3 -m hatch_sizer build' first")
    if tracks.read_text() != committed.read_text():
        raise BlockError(f"{tracks} differs from {committed}, run 'make views'")

    for folder in ("lef", "lib", "gds"):
        shutil.rmtree(platform / folder, ignore_errors=True)
        (platform / folder).mkdir(parents=True)
    for source, target in KIT_FILES.items():
        if not (kit / source).is_file():
            raise BlockError(f"the kit's platform has no {source} in {kit}")
        shutil.copyfile(kit / source, platform / target)
    for name in OWN_FILES:
        shutil.copyfile(root / "block" / "platform" / name, platform / name)

    shutil.copyfile(root / "lef" / "hatch_site.lef", platform / "lef" / "hatch_site.lef")
    for name in CELLS:
        lef = root / "lef" / f"{name}.lef"
        gds = root / "build" / "gds" / f"{name}.gds"
        if not gds.is_file():
            raise BlockError(f"{gds} is missing, run 'python3 -m hatch_sizer build' first")
        shutil.copyfile(lef, platform / "lef" / lef.name)
        shutil.copyfile(gds, platform / "gds" / gds.name)

    liberty = root / "lib" / "hatch_tt.lib"
    if not liberty.is_file():
        raise BlockError(f"no Liberty at {liberty}")
    shutil.copyfile(liberty, platform / "lib" / liberty.name)
    return {"platform": platform, "liberty": liberty}


# flow

def run_flow(root: Path, run: Path, cores: int, seed: int = SEED) -> float:
    """Run the whole flow in a fresh run folder and return its time in seconds."""
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    command = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={root / 'block' / 'config.mk'}",
               f"WORK_HOME={run}", f"NUM_CORES={cores}", f"OR_SEED={seed}"]
    # The flow's Makefile fails on its floorplan step when it runs in parallel, so it must not join the
    # job server of a make -j that started us.
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment["TMPDIR"] = "/tmp"
    start = time.monotonic()
    with open(run / "flow.log", "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        try:
            finished = subprocess.run(command, cwd=run, stdout=log, stderr=subprocess.STDOUT,
                                      env=environment, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired as exc:
            raise BlockError(f"the flow did not finish in {TIMEOUT_S} s, see {run / 'flow.log'}") from exc
    elapsed = time.monotonic() - start
    if finished.returncode != 0:
        raise BlockError(f"the flow failed (exit {finished.returncode}), see {run / 'flow.log'} and {run / 'logs'}")
    for name in ("6_final.odb", "6_final.gds", "6_final.def"):
        if not (results(run) / name).is_file():
            raise BlockError(f"the flow finished without {results(run) / name}")
    return elapsed


INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\(\s*\.", re.MULTILINE)


def netlist_instances(path: Path) -> dict[str, str]:
    """Instance name to cell name, for every cell instance of a structural netlist."""
    if not path.is_file():
        raise BlockError(f"no netlist at {path}")
    found = {}
    for master, name in INSTANCE.findall(path.read_text()):
        if name in found:
            raise BlockError(f"{path}: {name} is instantiated twice")
        found[name] = master
    if not found:
        raise BlockError(f"{path}: no cell instance")
    return found


def changed_instances(netlist: dict[str, str], placed: list[ties.Placed]) -> list[str]:
    """What the flow added, dropped or swapped, taps aside."""
    layout = {cell.name: cell.master for cell in placed if cell.master not in WELLTAPS}
    problems = [f"{name} ({master}) is missing" for name, master in netlist.items() if name not in layout]
    problems += [f"{name} is {layout[name]}, not {master}" for name, master in netlist.items()
                 if name in layout and layout[name] != master]
    problems += [f"{name} ({master}) was added" for name, master in layout.items() if name not in netlist]
    return sorted(problems)


def write_placed_def(run: Path) -> Path:
    """DEF of the detail-placed block, with the taps of tapcell.tcl and no fill."""
    run = run.resolve()
    placed = results(run) / "3_place.def"
    script = run / "write_placed_def.tcl"
    script.write_text(f"read_db {results(run) / '3_place.odb'}\nwrite_def {placed}\n")
    finished = subprocess.run(["openroad", "-exit", "-no_init", str(script)], cwd=run, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    if finished.returncode != 0 or not placed.is_file():
        raise BlockError(f"openroad could not write {placed}:\n{finished.stdout[-2000:]}{finished.stderr[-2000:]}")
    return placed


def summary(def_path: Path, lef_folder: Path) -> dict:
    cells = ties.placed_cells(def_path, lef_folder)
    text = def_path.read_text()
    die = re.search(r"DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", text)
    units = re.search(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)", text)
    if not die or not units:
        raise BlockError(f"{def_path}: no DIEAREA or UNITS")
    scale = int(units.group(1))
    counts = {name: sum(cell.master == name for cell in cells) for name in CELLS}
    return {
        "die_um": ((int(die[3]) - int(die[1])) / scale, (int(die[4]) - int(die[2])) / scale),
        "counts": counts,
        "rows": len({cell.y for cell in cells}),
    }


def run(root: Path, cores: int, seed: int = SEED) -> int:
    assembled = assemble(root)
    print(f"block: platform in {assembled['platform']}, Liberty {assembled['liberty']}")

    folder = root / "build" / "block"
    elapsed = run_flow(root, folder, cores, seed)
    print(f"block: flow finished in {elapsed:.0f} s on {cores} cores, seed {seed}")

    final = results(folder)
    changed = changed_instances(netlist_instances(root / "block" / f"{DESIGN}.v"),
                                ties.placed_cells(final / "6_final.def", root / "lef"))
    if changed:
        raise BlockError("the routed block differs from its netlist: " + "; ".join(changed))
    figures = summary(final / "6_final.def", root / "lef")
    width, height = figures["die_um"]
    counts = ", ".join(f"{count} {name}" for name, count in figures["counts"].items())
    print(f"block: die {width:.2f} x {height:.2f} um, {figures['rows']} rows, {counts}")

    # taps of tapcell.tcl alone, before the fill adds more
    verdict = ties.main([str(write_placed_def(folder)), "--lef", str(root / "lef")])
    print(f"block: routed views {final / '6_final.odb'} and {final / '6_final.gds'}")
    return verdict


# picture

# drawing layers of the kit, and the block's own pin labels; the cells' labels are left out
SHOWN = {
    (31, 0), (1, 0), (5, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0),
    (125, 0), (126, 0), (10, 25), (30, 25), (126, 25), (189, 4),
}
MARGIN_UM = 1.5


def picture(gds: Path, out: Path, width_px: int = 1200) -> None:
    """Draw the routed block from its GDS with the kit's layer colours."""
    if not gds.is_file():
        raise BlockError(f"no routed GDS at {gds}, run 'python3 -m hatch_sizer.block run' first")
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top is None or top.name != DESIGN:
        raise BlockError(f"{gds} has no top cell {DESIGN}")

    view = kit_view(layout, DESIGN, SHOWN)

    box = top.dbbox().enlarged(MARGIN_UM, MARGIN_UM)
    height_px = round(width_px * box.height() / box.width())
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), width_px, height_px, 0, 2, 0, box, False)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m hatch_sizer.block")
    sub = parser.add_subparsers(dest="command", required=True)
    flow = sub.add_parser("run", help="assemble build/platform/ and place and route the block in build/block/")
    flow.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)))
    draw = sub.add_parser("picture", help="draw the routed block into a PNG")
    draw.add_argument("out", type=Path)
    draw.add_argument("--gds", type=Path, default=results(ROOT / "build" / "block") / "6_final.gds")
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            return run(ROOT, args.cores)
        picture(args.gds, args.out)
        return 0
    except (BlockError, ties.TieError) as exc:
        print(f"block: FAIL: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
