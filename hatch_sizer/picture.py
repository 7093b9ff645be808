"""Draw two flipped rows of tap_1 and inv_1 from the built GDS: python3 -m hatch_sizer.picture OUT.png."""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.lay as lay

from hatch_sizer import template as T
from hatch_sizer.build import ROOT

ROW = ["tap_1", "inv_1", "inv_1", "tap_1"]
SHOWN = {
    (31, 0): "NWell",
    (14, 0): "pSD",
    (1, 0): "Activ",
    (5, 0): "GatPoly",
    (6, 0): "Cont",
    (8, 0): "Metal1",
    (189, 4): "prBoundary",
}
BOUNDARY = (189, 4)
TOP = "row_inv_1_tap_1"
# cell, rail and row names go on a layer that the kit's layer properties don't list
LABELS = (255, 0)
IMAGE_WIDTH = 1200
BACKGROUND = "#000000"
FOREGROUND = 0xFFFFFF
MARGIN = 0.45
TEXT_ROOM = 0.60
LABEL_GAP = 0.40


class PictureError(RuntimeError):
    """The picture can't be drawn from what is built."""


def layer_properties() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PictureError("PDK_ROOT is not set, so the ihp-sg13g2 layer properties can't be found")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise PictureError(f"no layer properties at {path}")
    return path


def boundary_width(layout: kdb.Layout, cell: kdb.Cell) -> float:
    index = layout.find_layer(*BOUNDARY)
    if index is None:
        raise PictureError(f"{cell.name} has no prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]})")
    box = cell.dbbox_per_layer(index)
    if box.empty():
        raise PictureError(f"{cell.name} has no prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]})")
    return box.width()


def two_rows(gds_folder: Path) -> kdb.Layout:
    """Read the cells and place them abutted in a row and, flipped about VDD, in the row above."""
    layout = kdb.Layout()
    for name in sorted(set(ROW)):
        gds = gds_folder / f"{name}.gds"
        if not gds.is_file():
            raise PictureError(f"{gds} is missing, run 'python3 -m hatch_sizer build' first")
        layout.read(str(gds))
        if layout.cell(name) is None:
            raise PictureError(f"{gds} has no cell {name}")

    top = layout.create_cell(TOP)
    labels = layout.layer(kdb.LayerInfo(*LABELS, "labels"))
    x = 0.0
    for name in ROW:
        cell = layout.cell(name)
        width = boundary_width(layout, cell)
        top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(kdb.DVector(x, 0))))
        # the row above is mirrored about the shared VDD line, as a placer's MX
        top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(kdb.DTrans.M0, kdb.DVector(x, 2 * T.ROW_HEIGHT))))
        centre = x + width / 2
        top.shapes(labels).insert(label(name, centre, -LABEL_GAP, kdb.HAlign.HAlignCenter))
        top.shapes(labels).insert(label(name, centre, 2 * T.ROW_HEIGHT + LABEL_GAP, kdb.HAlign.HAlignCenter))
        x += width

    left, right = -T.NWELL_SIDE_OVERHANG - LABEL_GAP, x + T.NWELL_SIDE_OVERHANG + LABEL_GAP
    for rail, y in (("VSS", 0.0), ("VDD", T.ROW_HEIGHT), ("VSS", 2 * T.ROW_HEIGHT)):
        top.shapes(labels).insert(label(rail, left, y, kdb.HAlign.HAlignRight))
    for orientation, y in (("R0", 0.5 * T.ROW_HEIGHT), ("MX", 1.5 * T.ROW_HEIGHT)):
        top.shapes(labels).insert(label(orientation, right, y, kdb.HAlign.HAlignLeft))
    return layout


def label(text: str, x: float, y: float, align: kdb.HAlign) -> kdb.DText:
    shape = kdb.DText(text, kdb.DTrans(kdb.DVector(x, y)))
    shape.halign = align
    shape.valign = kdb.VAlign.VAlignCenter
    return shape


def kit_view(layout: kdb.Layout, top: str, shown: set[tuple[int, int]]) -> lay.LayoutView:
    """A headless view of top in the kit's layer colours, showing only the layers in shown."""
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    # no grid, but keep its scale bar
    for style in ("grid-style0", "grid-style1", "grid-style2"):
        view.set_config(style, "invisible")
    view.show_layout(layout, False)
    view.active_cellview().cell_name = top
    view.load_layer_props(str(layer_properties()))
    view.max_hier()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        iterator.next()
    return view


def draw(layout: kdb.Layout, out: Path, width_px: int = IMAGE_WIDTH, shown: dict = SHOWN) -> None:
    view = kit_view(layout, TOP, set(shown))
    view.set_config("default-font-size", "2")

    # the boundary is dashed and thin in the kit's file
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if (node.source_layer, node.source_datatype) == BOUNDARY:
            node.line_style = 0
            node.width = 3
            node.frame_color = FOREGROUND
        iterator.next()
    text = lay.LayerProperties()
    text.source = f"{LABELS[0]}/{LABELS[1]}@1"
    text.frame_color = FOREGROUND
    text.fill_color = FOREGROUND
    view.insert_layer(view.end_layers(), text)

    target = layout.cell(TOP).dbbox().enlarged(TEXT_ROOM, MARGIN)
    height_px = round(width_px * target.height() / target.width())
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), width_px, height_px, 0, 2, 0, target, False)


STACK_GAP = 1.2


def stacked(cell: str, shown: list[tuple[str, Path]]) -> kdb.Layout:
    """One copy of the cell from each GDS, one above the other with a caption beside each."""
    layout = kdb.Layout()
    top = layout.create_cell(TOP)
    labels = layout.layer(kdb.LayerInfo(*LABELS, "labels"))
    y = 0.0
    for index, (caption, gds) in enumerate(reversed(shown)):
        if not gds.is_file():
            raise PictureError(f"{gds} is missing")
        source = kdb.Layout()
        source.read(str(gds))
        if source.cell(cell) is None:
            raise PictureError(f"{gds} has no cell {cell}")
        copy = layout.create_cell(f"{cell}_{index}")
        copy.copy_tree(source.cell(cell))
        top.insert(kdb.DCellInstArray(copy.cell_index(), kdb.DTrans(kdb.DVector(0, y))))
        top.shapes(labels).insert(label(caption, 0.0, y + T.ROW_HEIGHT + LABEL_GAP, kdb.HAlign.HAlignLeft))
        y += T.ROW_HEIGHT + STACK_GAP
    return layout


def draw_stacked(cell: str, shown: list[tuple[str, Path]], out: Path, width_px: int = IMAGE_WIDTH) -> None:
    """PNG of the cell at several vectors, the first one on top, with Via1 and Metal2 too."""
    draw(stacked(cell, shown), out, width_px, SHOWN | {(19, 0): "Via1", (10, 0): "Metal2"})


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m hatch_sizer.picture")
    parser.add_argument("out", type=Path, help="PNG to write")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds", help="folder of the built GDS")
    parser.add_argument("--width", type=int, default=IMAGE_WIDTH, help="image width in pixels")
    args = parser.parse_args(argv)
    try:
        draw(two_rows(args.gds), args.out, args.width)
    except PictureError as exc:
        print(exc, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
