"""Liberty library of one corner from the characterisation JSON, and reading it back."""

from __future__ import annotations

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group

from hatch_sizer import sim

ROOT = Path(__file__).resolve().parent.parent.parent
CHAR = ROOT / "build" / "char"
OUT = ROOT / "build" / "lib"
CELLS = ["tap_1", "inv_1", "tgff_1", "acff_1", "acssff_1"]
KINDS = ("flop", "combinational", "tap")

DELAY_TYPES = ("combinational", "rising_edge", "falling_edge", "clear", "preset")
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "setup_falling", "hold_falling", "recovery_rising",
                    "removal_rising")
SENSES = ("positive_unate", "negative_unate", "non_unate")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power")
TABLES = DELAY_TABLES + CONSTRAINT_TABLES + POWER_TABLES

# a clear only pulls its output low and a preset only high; recovery and removal time the release
ARC_TABLES = {
    "clear": ("cell_fall", "fall_transition"),
    "preset": ("cell_rise", "rise_transition"),
    "recovery_rising": ("rise_constraint",),
    "removal_rising": ("rise_constraint",),
}


def arc_tables(timing_type: str) -> tuple[str, ...]:
    default = CONSTRAINT_TABLES if timing_type in CONSTRAINT_TYPES else DELAY_TABLES
    return ARC_TABLES.get(timing_type, default)


# variables of each kind of table template
TEMPLATES = {
    "delay": ("lu_table_template", "input_net_transition", "total_output_net_capacitance"),
    "constraint": ("lu_table_template", "constrained_pin_transition", "related_pin_transition"),
    "power": ("power_lut_template", "input_transition_time", "total_output_net_capacitance"),
    "passive": ("power_lut_template", "input_transition_time", None),
}

NAME = re.compile(r"[A-Za-z_]\w*")
INDENT = "  "


class LibertyError(RuntimeError):
    """Characterisation data that can't make a library, or a library that can't be read back."""


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float

    @property
    def conditions(self) -> str:
        return f"{self.name}_{self.vdd:.2f}V_{self.temp:g}C".replace(".", "p")


def corner(name: str) -> Corner:
    if name not in sim.CORNERS:
        raise LibertyError(f"unknown corner '{name}', expected one of {', '.join(sim.CORNERS)}")
    found = sim.CORNERS[name]
    return Corner(found.name, found.vdd, found.temp)


# reading and checking the JSON

def number(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where}: {value!r} is not a finite number")
    return float(value)


def axis(values, where: str) -> list[float]:
    if not isinstance(values, list) or not values:
        raise LibertyError(f"{where}: expected a non-empty list of numbers")
    found = [number(value, where) for value in values]
    if any(later <= earlier for earlier, later in zip(found, found[1:])):
        raise LibertyError(f"{where}: the index must rise strictly, got {found}")
    return found


def grid(entry: dict, name: str, where: str, two_d: bool) -> list:
    """One table of an entry, checked against its indices."""
    if name not in entry:
        raise LibertyError(f"{where}: no {name} table")
    rows = entry[name]
    length_1 = len(entry["index_1"])
    if not two_d:
        if not isinstance(rows, list) or len(rows) != length_1:
            raise LibertyError(f"{where}: {name} must hold {length_1} values, one for each index_1 entry")
        return [number(value, f"{where} {name}") for value in rows]
    length_2 = len(entry["index_2"])
    if not isinstance(rows, list) or len(rows) != length_1:
        raise LibertyError(f"{where}: {name} must have {length_1} rows, one for each index_1 entry")
    table = []
    for count, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != length_2:
            raise LibertyError(f"{where}: row {count} of {name} must hold {length_2} values, one for each index_2 entry")
        table.append([number(value, f"{where} {name}") for value in row])
    return table


def names_in(expression: str) -> set[str]:
    return set(NAME.findall(expression))


def load_cell(path: Path, lib_corner: Corner) -> dict:
    """The JSON of one cell at one corner, with every table checked."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such characterisation file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: not JSON ({error})") from error
    where = str(path)
    if not isinstance(data, dict):
        raise LibertyError(f"{where}: expected one JSON object")

    for key in ("cell", "corner", "vdd", "temp", "area_um2", "kind", "pins", "timing", "internal_power",
                "leakage", "leakage_average"):
        if key not in data:
            raise LibertyError(f"{where}: no '{key}'")
    if data["cell"] != path.stem:
        raise LibertyError(f"{where}: holds cell '{data['cell']}', not {path.stem}")
    if data["corner"] != lib_corner.name:
        raise LibertyError(f"{where}: corner '{data['corner']}' in a library of corner '{lib_corner.name}'")
    if abs(number(data["vdd"], f"{where} vdd") - lib_corner.vdd) > 1e-6:
        raise LibertyError(f"{where}: vdd {data['vdd']} V, but corner {lib_corner.name} is {lib_corner.vdd} V")
    if abs(number(data["temp"], f"{where} temp") - lib_corner.temp) > 1e-6:
        raise LibertyError(f"{where}: temp {data['temp']} C, but corner {lib_corner.name} is {lib_corner.temp} C")
    if number(data["area_um2"], f"{where} area_um2") <= 0:
        raise LibertyError(f"{where}: area_um2 must be positive")
    if data["kind"] not in KINDS:
        raise LibertyError(f"{where}: kind '{data['kind']}' is none of {', '.join(KINDS)}")
    number(data["leakage_average"], f"{where} leakage_average")

    pins = data["pins"]
    if not isinstance(pins, dict) or not all(isinstance(attributes, dict) for attributes in pins.values()):
        raise LibertyError(f"{where}: pins must be an object of objects")
    for key in ("timing", "internal_power", "leakage"):
        if not isinstance(data[key], list) or not all(isinstance(entry, dict) for entry in data[key]):
            raise LibertyError(f"{where}: {key} must be a list of objects")
    for pin, attributes in pins.items():
        direction = attributes.get("direction")
        if direction not in ("input", "output"):
            raise LibertyError(f"{where}: pin {pin} has direction {direction!r}")
        if direction == "input":
            if "capacitance" not in attributes:
                raise LibertyError(f"{where}: input {pin} has no capacitance")
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if key in attributes and number(attributes[key], f"{where} {pin} {key}") <= 0:
                    raise LibertyError(f"{where}: {key} of {pin} must be positive")
    inputs = {pin for pin, attributes in pins.items() if attributes["direction"] == "input"}
    outputs = {pin for pin, attributes in pins.items() if attributes["direction"] == "output"}

    # function or flop
    if data["kind"] == "combinational":
        functions = data.get("function")
        if not isinstance(functions, dict) or set(functions) != outputs:
            raise LibertyError(f"{where}: function must give exactly the outputs {sorted(outputs)}")
        for output, expression in functions.items():
            if not names_in(expression) <= inputs:
                raise LibertyError(f"{where}: function of {output} names a pin that is no input: {expression}")
    elif data["kind"] == "flop":
        flop = data.get("flop")
        if not isinstance(flop, dict) or not {"clocked_on", "next_state"} <= set(flop):
            raise LibertyError(f"{where}: a flop needs clocked_on and next_state")
        if not (names_in(flop["clocked_on"]) | names_in(flop["next_state"]) | names_in(flop.get("clear", ""))
                ) <= inputs:
            raise LibertyError(f"{where}: clocked_on, next_state or clear names a pin that is no input")
        if set(flop) - {"clocked_on", "next_state", "clear"} != outputs:
            raise LibertyError(f"{where}: the flop must give a function for exactly the outputs {sorted(outputs)}")
        if not pins[flop["clocked_on"].lstrip("!")].get("clock"):
            raise LibertyError(f"{where}: clock pin {flop['clocked_on']} is not marked clock")
    elif pins or data["timing"] or data["internal_power"]:
        raise LibertyError(f"{where}: a tap cell has no signal pins, timing or internal power")

    # timing arcs
    for count, arc in enumerate(data["timing"]):
        label = f"{where} timing {count}"
        if not {"pin", "related_pin", "timing_type", "index_1", "index_2"} <= set(arc):
            raise LibertyError(f"{label}: needs pin, related_pin, timing_type, index_1 and index_2")
        label = f"{where} timing {arc['related_pin']}->{arc['pin']} {arc['timing_type']}"
        if arc["timing_type"] in DELAY_TYPES:
            if arc["pin"] not in outputs or arc["related_pin"] not in inputs:
                raise LibertyError(f"{label}: a delay arc runs from an input to an output")
            if arc.get("timing_sense") not in SENSES:
                raise LibertyError(f"{label}: timing_sense {arc.get('timing_sense')!r} is none of {', '.join(SENSES)}")
            names = arc_tables(arc["timing_type"])
        elif arc["timing_type"] in CONSTRAINT_TYPES:
            if arc["pin"] not in inputs or arc["related_pin"] not in inputs:
                raise LibertyError(f"{label}: a constraint is between two inputs")
            names = arc_tables(arc["timing_type"])
        else:
            raise LibertyError(f"{label}: timing_type is none of {', '.join(DELAY_TYPES + CONSTRAINT_TYPES)}")
        arc["index_1"] = axis(arc["index_1"], f"{label} index_1")
        arc["index_2"] = axis(arc["index_2"], f"{label} index_2")
        for name in names:
            arc[name] = grid(arc, name, label, two_d=True)

    # every arc that the function and the flop need
    needed = []
    if data["kind"] == "combinational":
        for output, expression in data["function"].items():
            needed += [(output, pin, "combinational") for pin in sorted(names_in(expression))]
    elif data["kind"] == "flop":
        clock = data["flop"]["clocked_on"]
        edge = "falling" if clock.startswith("!") else "rising"
        clock = clock.lstrip("!")
        needed += [(output, clock, f"{edge}_edge") for output in sorted(outputs)]
        needed += [(pin, clock, f"{check}_{edge}") for pin in sorted(names_in(data["flop"]["next_state"]))
                   for check in ("setup", "hold")]
        for reset in sorted(names_in(data["flop"].get("clear", ""))):
            needed += [(output, reset, "clear" if data["flop"][output] == "IQ" else "preset")
                       for output in sorted(outputs)]
            needed += [(reset, clock, f"{check}_{edge}") for check in ("recovery", "removal")]
    present = {(arc["pin"], arc["related_pin"], arc["timing_type"]) for arc in data["timing"]}
    for pin, related, timing_type in needed:
        if (pin, related, timing_type) not in present:
            raise LibertyError(f"{where}: no {timing_type} arc from {related} to {pin}")

    # internal energy
    for count, entry in enumerate(data["internal_power"]):
        label = f"{where} internal_power {count}"
        if "pin" not in entry or "index_1" not in entry:
            raise LibertyError(f"{label}: needs pin and index_1")
        two_d = "related_pin" in entry
        if two_d:
            if entry["pin"] not in outputs or entry["related_pin"] not in inputs:
                raise LibertyError(f"{label}: energy with a related pin belongs to an output")
            if "index_2" not in entry:
                raise LibertyError(f"{label}: needs index_2 (loads)")
            entry["index_2"] = axis(entry["index_2"], f"{label} index_2")
        elif entry["pin"] not in inputs:
            raise LibertyError(f"{label}: energy without a related pin belongs to an input")
        entry["index_1"] = axis(entry["index_1"], f"{label} index_1")
        for name in POWER_TABLES:
            entry[name] = grid(entry, name, label, two_d=two_d)

    # leakage states
    for state in data["leakage"]:
        if not {"when", "value"} <= set(state):
            raise LibertyError(f"{where}: each leakage state needs when and value")
        if not names_in(state["when"]) <= inputs | outputs:
            raise LibertyError(f"{where}: leakage state {state['when']} names a pin that is no input or output")
        number(state["value"], f"{where} leakage {state['when']}")
    if data["kind"] != "tap" and not data["leakage"]:
        raise LibertyError(f"{where}: no leakage states")
    return data


# writing

def text(value: float) -> str:
    return f"{value:.6g}"


def row(values: list[float]) -> str:
    return '"' + ", ".join(text(value) for value in values) + '"'


class Templates:
    """Table templates, one for each kind and grid met while the cells are written."""

    def __init__(self) -> None:
        self.names: dict[tuple, str] = {}

    def name(self, kind: str, index_1: list[float], index_2: list[float] | None) -> str:
        key = (kind, tuple(index_1), tuple(index_2) if index_2 else None)
        if key not in self.names:
            shape = f"{len(index_1)}x{len(index_2)}" if index_2 else f"{len(index_1)}"
            base = f"{kind}_{shape}"
            taken = sum(1 for name in self.names.values() if name == base or name.startswith(base + "_"))
            self.names[key] = base if not taken else f"{base}_{taken + 1}"
        return self.names[key]

    def lines(self) -> list[str]:
        lines = []
        for (kind, index_1, index_2), name in self.names.items():
            group, variable_1, variable_2 = TEMPLATES[kind]
            lines.append(f"{group} ({name}) {{")
            lines.append(f"{INDENT}variable_1 : {variable_1};")
            if index_2:
                lines.append(f"{INDENT}variable_2 : {variable_2};")
            lines.append(f"{INDENT}index_1 ({row(list(index_1))});")
            if index_2:
                lines.append(f"{INDENT}index_2 ({row(list(index_2))});")
            lines.append("}")
        return lines


def table_lines(name: str, template: str, index_1: list[float], index_2: list[float] | None, values,
                scale: float = 1.0) -> list[str]:
    lines = [f"{name} ({template}) {{", f"{INDENT}index_1 ({row(index_1)});"]
    if index_2 is None:
        lines.append(f"{INDENT}values ({row([value * scale for value in values])});")
    else:
        lines.append(f"{INDENT}index_2 ({row(index_2)});")
        lines.append(f"{INDENT}values ( \\")
        for count, values_row in enumerate(values):
            end = ", \\" if count < len(values) - 1 else " \\"
            lines.append(f"{INDENT * 2}{row([value * scale for value in values_row])}{end}")
        lines.append(f"{INDENT});")
    lines.append("}")
    return lines


def group(header: str, body: list[str]) -> list[str]:
    return [f"{header} {{"] + [INDENT + line for line in body] + ["}"]


def input_slews(data: dict, pin: str) -> list[float]:
    """Every slew at which the pin was driven in a table."""
    slews = []
    for arc in data["timing"]:
        if arc["related_pin"] == pin:
            slews += arc["index_2"] if arc["timing_type"] in CONSTRAINT_TYPES else arc["index_1"]
        if arc["pin"] == pin and arc["timing_type"] in CONSTRAINT_TYPES:
            slews += arc["index_1"]
    for entry in data["internal_power"]:
        if entry.get("related_pin", entry["pin"]) == pin:
            slews += entry["index_1"]
    return slews


def pin_lines(data: dict, pin: str, templates: Templates, max_transition: float | None) -> list[str]:
    attributes = data["pins"][pin]
    body = [f'direction : {attributes["direction"]};']
    if attributes["direction"] == "input":
        if attributes.get("clock"):
            body.append("clock : true;")
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if key in attributes:
                body.append(f"{key} : {text(attributes[key])};")
        body.append(f"max_transition : {text(max_transition)};")
    else:
        if data["kind"] == "flop":
            function = data["flop"][pin]
        else:
            function = data["function"][pin]
        body.append(f'function : "{function}";')
        loads = [load for arc in data["timing"] if arc["pin"] == pin and arc["timing_type"] in DELAY_TYPES
                 for load in arc["index_2"]]
        if not loads and "max_capacitance" not in attributes:
            raise LibertyError(f"{data['cell']}: output {pin} has neither a delay table nor a max_capacitance")
        largest = max(loads) if loads else math.inf
        limit = number(attributes.get("max_capacitance", largest), f"{data['cell']} {pin} max_capacitance")
        # Limits beyond the largest characterised load would let a tool extrapolate the tables.
        if limit <= 0 or limit > largest * (1 + 1e-9):
            raise LibertyError(f"{data['cell']}: max_capacitance {limit} pF of {pin} is not within the "
                               f"characterised loads (up to {largest} pF)")
        body.append(f"max_capacitance : {text(limit)};")
    body += ['related_power_pin : "VDD";', 'related_ground_pin : "VSS";']

    for arc in data["timing"]:
        if arc["pin"] != pin:
            continue
        constraint = arc["timing_type"] in CONSTRAINT_TYPES
        timing = [f'related_pin : "{arc["related_pin"]}";']
        if not constraint:
            timing.append(f"timing_sense : {arc['timing_sense']};")
        timing.append(f"timing_type : {arc['timing_type']};")
        kind = "constraint" if constraint else "delay"
        template = templates.name(kind, arc["index_1"], arc["index_2"])
        for name in arc_tables(arc["timing_type"]):
            timing += table_lines(name, template, arc["index_1"], arc["index_2"], arc[name])
        body += group("timing ()", timing)

    # energies go from fJ in the JSON to pJ, the library's unit of pF times V squared
    for entry in data["internal_power"]:
        if entry["pin"] != pin:
            continue
        power = []
        index_2 = entry.get("index_2") if "related_pin" in entry else None
        if "related_pin" in entry:
            power.append(f'related_pin : "{entry["related_pin"]}";')
        template = templates.name("power" if index_2 else "passive", entry["index_1"], index_2)
        for name in POWER_TABLES:
            power += table_lines(name, template, entry["index_1"], index_2, entry[name], scale=1e-3)
        body += group("internal_power ()", power)
    return group(f"pin ({pin})", body)


def cell_lines(data: dict, templates: Templates, transitions: dict[str, float]) -> list[str]:
    body = [f"area : {text(data['area_um2'])};", f"cell_leakage_power : {text(data['leakage_average'])};"]
    if data["kind"] == "tap":
        body += ["dont_touch : true;", "dont_use : true;"]
    body += group("pg_pin (VDD)", ["pg_type : primary_power;", "voltage_name : VDD;"])
    body += group("pg_pin (VSS)", ["pg_type : primary_ground;", "voltage_name : VSS;"])
    for state in data["leakage"]:
        body += group("leakage_power ()", [f'when : "{state["when"]}";', f"value : {text(state['value'])};"])
    if data["kind"] == "flop":
        flop = data["flop"]
        lines = [f'clocked_on : "{flop["clocked_on"]}";', f'next_state : "{flop["next_state"]}";']
        if "clear" in flop:
            lines.append(f'clear : "{flop["clear"]}";')
        body += group("ff (IQ, IQN)", lines)
    for pin in data["pins"]:
        body += pin_lines(data, pin, templates, transitions.get(pin))
    return group(f"cell ({data['cell']})", body)


def shown(path: Path) -> str:
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def write_library(corner_name: str, json_files: list[Path], prefix: str = "hatch") -> str:
    """The whole Liberty text of one corner from one JSON file a cell, named PREFIX_CORNER."""
    lib_corner = corner(corner_name)
    if not json_files:
        raise LibertyError("no characterisation files given")
    cells = [load_cell(path, lib_corner) for path in json_files]
    names = [data["cell"] for data in cells]
    if len(set(names)) != len(names):
        raise LibertyError(f"a cell is given twice: {names}")

    transitions = {}
    for data in cells:
        for pin, attributes in data["pins"].items():
            if attributes["direction"] == "input":
                slews = input_slews(data, pin)
                if not slews:
                    raise LibertyError(f"{data['cell']}: input {pin} was never driven in a table")
                transitions[(data["cell"], pin)] = max(slews)
    if not transitions:
        raise LibertyError("no cell has an input, so the library has no characterised slew")

    templates = Templates()
    body = []
    for data in cells:
        own = {pin: slew for (cell, pin), slew in transitions.items() if cell == data["cell"]}
        body += cell_lines(data, templates, own)

    header = [
        "delay_model : table_lookup;",
        'time_unit : "1ns";',
        'voltage_unit : "1V";',
        'current_unit : "1mA";',
        'pulling_resistance_unit : "1kohm";',
        'leakage_power_unit : "1nW";',
        "capacitive_load_unit (1, pf);",
        "input_threshold_pct_rise : 50;",
        "input_threshold_pct_fall : 50;",
        "output_threshold_pct_rise : 50;",
        "output_threshold_pct_fall : 50;",
        "slew_lower_threshold_pct_rise : 20;",
        "slew_lower_threshold_pct_fall : 20;",
        "slew_upper_threshold_pct_rise : 80;",
        "slew_upper_threshold_pct_fall : 80;",
        "slew_derate_from_library : 1.0;",
        "nom_process : 1;",
        f"nom_voltage : {text(lib_corner.vdd)};",
        f"nom_temperature : {text(lib_corner.temp)};",
        f"default_max_transition : {text(max(transitions.values()))};",
        "default_cell_leakage_power : 0;",
        "default_fanout_load : 1;",
        "default_inout_pin_cap : 0;",
        "default_input_pin_cap : 0;",
        "default_output_pin_cap : 0;",
        "default_leakage_power_density : 0;",
        f"voltage_map (VDD, {text(lib_corner.vdd)});",
        "voltage_map (VSS, 0);",
    ]
    header += group(f"operating_conditions ({lib_corner.conditions})",
                    ["process : 1;", f"voltage : {text(lib_corner.vdd)};", f"temperature : {text(lib_corner.temp)};"])
    header.append(f"default_operating_conditions : {lib_corner.conditions};")
    header += templates.lines()

    sources = ", ".join(shown(path) for path in json_files)
    lines = [f"/* Generated by hatch_sizer.characterise.liberty from {sources}. Do not edit. */"]
    lines += group(f"library ({prefix}_{lib_corner.name})", header + body)
    return "\n".join(lines) + "\n"


# reading back

@dataclass
class Table:
    index_1: list[float]
    index_2: list[float] | None
    values: list          # rows over index_1, or a flat list for a table of one index


@dataclass
class Arc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str | None
    tables: dict[str, Table]


@dataclass
class Energy:
    pin: str
    related_pin: str | None
    tables: dict[str, Table]


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    clock: bool = False
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_transition: float | None = None
    max_capacitance: float | None = None


@dataclass
class CellView:
    name: str
    area: float
    leakage_power: float
    leakage: dict[str, float]
    pins: dict[str, Pin]
    arcs: list[Arc]
    energies: list[Energy]
    ff: dict[str, str] | None
    pg_pins: dict[str, str]

    def arc(self, pin: str, related_pin: str, timing_type: str) -> Arc:
        found = [arc for arc in self.arcs
                 if (arc.pin, arc.related_pin, arc.timing_type) == (pin, related_pin, timing_type)]
        if len(found) != 1:
            raise LibertyError(f"cell {self.name}: {len(found)} {timing_type} arcs from {related_pin} to {pin}, "
                               "expected exactly one")
        return found[0]


@dataclass
class Library:
    name: str
    path: Path
    first_line: str
    attributes: dict[str, object]
    voltages: dict[str, float]
    conditions: dict[str, float]
    cells: dict[str, CellView] = field(default_factory=dict)

    def cell(self, name: str) -> CellView:
        if name not in self.cells:
            raise LibertyError(f"{self.path}: no cell {name}")
        return self.cells[name]


def plain(value) -> object:
    return value.value if isinstance(value, EscapedString) else value


def floats(value, where: str) -> list[float]:
    try:
        return [float(part) for part in str(plain(value)).split(",")]
    except ValueError as error:
        raise LibertyError(f"{where}: {plain(value)!r} is not a list of numbers") from error


def scalar(group_: Group, key: str, where: str) -> float | None:
    value = group_.get(key)
    if value is None:
        return None
    try:
        return float(plain(value))
    except (TypeError, ValueError) as error:
        raise LibertyError(f"{where}: {key} is {value!r}, not a number") from error


def read_table(table: Group, templates: dict[str, dict[str, list[float]]], where: str) -> Table:
    template = templates.get(str(table.args[0]) if table.args else "", {})
    index_1 = floats(table["index_1"][0], where) if "index_1" in table else template.get("index_1")
    index_2 = floats(table["index_2"][0], where) if "index_2" in table else template.get("index_2")
    if index_1 is None or "values" not in table:
        raise LibertyError(f"{where}: a table without index_1 or values")
    rows = [floats(values_row, where) for values_row in table["values"]]
    if index_2 is None:
        if len(rows) != 1 or len(rows[0]) != len(index_1):
            raise LibertyError(f"{where}: {len(index_1)} values expected")
        return Table(index_1, None, rows[0])
    if len(rows) != len(index_1) or any(len(values_row) != len(index_2) for values_row in rows):
        raise LibertyError(f"{where}: a {len(index_1)} by {len(index_2)} table expected")
    return Table(index_1, index_2, rows)


def read_library(path: Path) -> Library:
    """The library as liberty-parser reads it, with the values that the models and tests use."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    source = path.read_text()
    try:
        library = parse_liberty(source)
    except Exception as error:
        raise LibertyError(f"{path}: liberty-parser could not read it ({error})") from error
    if library.group_name != "library":
        raise LibertyError(f"{path}: the top group is {library.group_name}, not library")

    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for template in library.get_groups(kind):
            templates[str(template.args[0])] = {
                key: floats(template[key][0], f"{path} {kind} {template.args[0]}")
                for key in ("index_1", "index_2") if key in template
            }

    voltages = {}
    for pair in library.get_attributes("voltage_map"):
        voltages[str(plain(pair[0]))] = float(plain(pair[1]))
    conditions = {}
    for found in library.get_groups("operating_conditions"):
        conditions = {key: scalar(found, key, f"{path} operating_conditions")
                      for key in ("process", "voltage", "temperature")}
    attributes = {attribute.name: plain(attribute.value) for attribute in library.attributes}

    result = Library(str(library.args[0]), path, source.splitlines()[0], attributes, voltages, conditions)
    for cell in library.get_groups("cell"):
        name = str(cell.args[0])
        where = f"{path} cell {name}"
        leakage = {}
        for state in cell.get_groups("leakage_power"):
            leakage[str(plain(state.get("when", "")))] = scalar(state, "value", where)
        ff = None
        if cell.get_groups("ff"):
            found = cell.get_group("ff")
            ff = {"names": ", ".join(str(arg) for arg in found.args),
                  "clocked_on": str(plain(found["clocked_on"])), "next_state": str(plain(found["next_state"]))}
            if "clear" in found:
                ff["clear"] = str(plain(found["clear"]))
        pg_pins = {str(pg.args[0]): str(plain(pg["pg_type"])) for pg in cell.get_groups("pg_pin")}

        pins, arcs, energies = {}, [], []
        for pin_group in cell.get_groups("pin"):
            pin_name = str(pin_group.args[0])
            label = f"{where} pin {pin_name}"
            pin = Pin(pin_name, str(plain(pin_group["direction"])))
            pin.function = str(plain(pin_group["function"])) if "function" in pin_group else None
            pin.clock = str(plain(pin_group.get("clock", "false"))) == "true"
            for key in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance"):
                setattr(pin, key, scalar(pin_group, key, label))
            pins[pin_name] = pin
            for timing in pin_group.get_groups("timing"):
                related = str(plain(timing["related_pin"]))
                timing_type = str(plain(timing["timing_type"]))
                sense = plain(timing.get("timing_sense"))
                tables = {table.group_name: read_table(table, templates, f"{label} {timing_type} {table.group_name}")
                          for table in timing.groups if table.group_name in TABLES}
                arcs.append(Arc(pin_name, related, timing_type, str(sense) if sense else None, tables))
            for power in pin_group.get_groups("internal_power"):
                related = plain(power.get("related_pin"))
                tables = {table.group_name: read_table(table, templates, f"{label} internal_power {table.group_name}")
                          for table in power.groups if table.group_name in POWER_TABLES}
                energies.append(Energy(pin_name, str(related) if related else None, tables))

        result.cells[name] = CellView(name, scalar(cell, "area", where), scalar(cell, "cell_leakage_power", where),
                                      leakage, pins, arcs, energies, ff, pg_pins)
    return result


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m hatch_sizer.characterise.liberty",
                                     description="Write the Liberty library of one corner from build/char/CORNER/*.json.")
    parser.add_argument("--corner", required=True, choices=sorted(sim.CORNERS))
    parser.add_argument("--char", type=Path, default=CHAR, help="folder of the corner folders (default build/char)")
    parser.add_argument("--cells", default=",".join(CELLS), help="cells in library order, split by commas")
    parser.add_argument("--prefix", default="hatch", help="library name before _CORNER (default hatch)")
    parser.add_argument("out", type=Path, nargs="?", help="default build/lib/PREFIX_CORNER.lib")
    args = parser.parse_args(argv)

    out = args.out or OUT / f"{args.prefix}_{args.corner}.lib"
    files = [args.char / args.corner / f"{cell}.json" for cell in args.cells.split(",")]
    try:
        text_out = write_library(args.corner, files, args.prefix)
    except LibertyError as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text_out)
    print(f"liberty: wrote {out} ({len(files)} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
