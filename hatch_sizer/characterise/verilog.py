"""Behavioural Verilog models with specify blocks, written from a Liberty library read back."""

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from hatch_sizer.characterise.liberty import CellView, LibertyError, Table, read_library, shown

ROOT = Path(__file__).resolve().parent.parent.parent
LIB = ROOT / "build" / "lib" / "hatch_tt.lib"
OUT = ROOT / "build" / "verilog"
POINT = "entry n // 2 (from 0) of each table index of n points, the middle one where n is odd"

NAME = re.compile(r"[A-Za-z_]\w*")
FUNCTION = re.compile(r"[\w\s!&|^*+()]+")


def middle(table: Table) -> tuple[float, float, float | None]:
    """Value, index_1 and index_2 of the table at its middle entry."""
    first = len(table.index_1) // 2
    if table.index_2 is None:
        return table.values[first], table.index_1[first], None
    second = len(table.index_2) // 2
    return table.values[first][second], table.index_1[first], table.index_2[second]


def text(value: float) -> str:
    return f"{value:.6g}"


def expression(function: str) -> str:
    """A Liberty function as a Verilog expression."""
    if not FUNCTION.fullmatch(function):
        raise LibertyError(f"function {function!r} holds an operator that the models don't translate")
    translated = function.replace("!", "~").replace("*", "&").replace("+", "|")
    translated = re.sub(r"(?<=[\w)])\s+(?=[\w(~])", " & ", translated.strip())
    return re.sub(r"\b[01]\b", lambda match: "1'b" + match.group(0), translated)


def table_value(cell: CellView, pin: str, related: str, timing_type: str, name: str) -> tuple[float, float, float]:
    arc = cell.arc(pin, related, timing_type)
    if name not in arc.tables:
        raise LibertyError(f"cell {cell.name}: the {timing_type} arc from {related} to {pin} has no {name} table")
    return middle(arc.tables[name])


def combinational(cell: CellView) -> list[str]:
    inputs = [pin for pin in cell.pins.values() if pin.direction == "input"]
    outputs = [pin for pin in cell.pins.values() if pin.direction == "output"]
    if not outputs or any(pin.function is None for pin in outputs):
        raise LibertyError(f"cell {cell.name}: every output of a gate needs a function")
    ports = [pin.name for pin in inputs + outputs]
    lines = [f"module {cell.name} ({', '.join(ports)});"]
    if inputs:
        lines.append(f"    input {', '.join(pin.name for pin in inputs)};")
    lines += [f"    output {', '.join(pin.name for pin in outputs)};", ""]
    lines += [f"    assign {pin.name} = {expression(pin.function)};" for pin in outputs]

    paths, where = [], []
    for output in outputs:
        for related in sorted(set(NAME.findall(output.function))):
            rise, slew, load = table_value(cell, output.name, related, "combinational", "cell_rise")
            fall, _, _ = table_value(cell, output.name, related, "combinational", "cell_fall")
            paths.append(f"        ({related} => {output.name}) = ({text(rise)}, {text(fall)});")
            where.append(f"{related} slew {text(slew)} ns, {output.name} load {text(load)} pF")
    if paths:
        lines += ["", "    specify", f"        // delays at {'; '.join(where)}"] + paths + ["    endspecify"]
    return lines


def flop(cell: CellView) -> list[str]:
    clock, data = cell.ff["clocked_on"], cell.ff["next_state"]
    if not NAME.fullmatch(clock) or not NAME.fullmatch(data):
        raise LibertyError(f"cell {cell.name}: only a rising-edge flop with one data pin is modelled, "
                           f"not clocked_on {clock}, next_state {data}")
    outputs = [pin for pin in cell.pins.values() if pin.direction == "output"]
    if not outputs or any(pin.function not in ("IQ", "IQN") for pin in outputs):
        raise LibertyError(f"cell {cell.name}: every output of a flop must be IQ or IQN")

    ports = [data, clock] + [pin.name for pin in outputs]
    lines = [
        f"module {cell.name} ({', '.join(ports)});",
        f"    input {data}, {clock};",
        f"    output {', '.join(pin.name for pin in outputs)};",
        "    reg IQ;",
        "    reg notifier;",
        f"    wire delayed_{data}, delayed_{clock};",
        "",
        f"    always @(posedge delayed_{clock})",
        f"        IQ <= delayed_{data};",
        "",
        "    // a setup or hold violation makes the state unknown",
        "    always @(notifier)",
        "        IQ <= 1'bx;",
        "",
    ]
    for pin in outputs:
        lines.append(f"    {'buf' if pin.function == 'IQ' else 'not'} ({pin.name}, IQ);")

    paths, where = [], []
    for pin in outputs:
        rise, slew, load = table_value(cell, pin.name, clock, "rising_edge", "cell_rise")
        fall, _, _ = table_value(cell, pin.name, clock, "rising_edge", "cell_fall")
        paths.append(f"        (posedge {clock} => ({pin.name} : {data})) = ({text(rise)}, {text(fall)});")
        where.append(f"{clock} slew {text(slew)} ns, {pin.name} load {text(load)} pF")

    checks = []
    for edge, name in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        setup, data_slew, clock_slew = table_value(cell, data, clock, "setup_rising", name)
        hold, _, _ = table_value(cell, data, clock, "hold_rising", name)
        checks.append(f"        $setuphold (posedge {clock}, {edge} {data}, {text(setup)}, {text(hold)}, notifier, , , "
                      f"delayed_{clock}, delayed_{data});")
    check_point = f"setup and hold at {data} slew {text(data_slew)} ns, {clock} slew {text(clock_slew)} ns"

    lines += ["", "    specify", f"        // delays at {'; '.join(where)}; {check_point}"] + paths + checks
    lines.append("    endspecify")
    return lines


def model(cell: CellView, source: str) -> str:
    """The whole model file of one cell."""
    if cell.ff is not None:
        body = flop(cell)
    elif cell.pins:
        body = combinational(cell)
    else:
        # a cell with no signal pin, such as the tap, is an empty module as Yosys reads it
        body = [f"module {cell.name} ();"]
    lines = [
        f"// Generated by hatch_sizer.characterise.verilog from {source}; specify values are table "
        f"entries at {POINT}",
        "`timescale 1ns/1ps",
        "`celldefine",
    ] + body + ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def write_models(lib_path: Path, out_dir: Path, cells: list[str] | None = None) -> list[Path]:
    library = read_library(lib_path)
    names = cells if cells is not None else list(library.cells)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name in names:
        path = out_dir / f"{name}.v"
        path.write_text(model(library.cell(name), shown(lib_path)))
        written.append(path)
    return written


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m hatch_sizer.characterise.verilog",
                                     description="Write verilog/CELL.v models from a Liberty library.")
    parser.add_argument("--lib", type=Path, default=LIB, help="default build/lib/hatch_tt.lib")
    parser.add_argument("--cells", help="cells to write, split by commas (default: every cell of the library)")
    parser.add_argument("out", type=Path, nargs="?", default=OUT, help="folder (default build/verilog)")
    args = parser.parse_args(argv)
    try:
        written = write_models(args.lib, args.out, args.cells.split(",") if args.cells else None)
    except LibertyError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    print(f"verilog: wrote {len(written)} models in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
