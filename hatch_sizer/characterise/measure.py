"""Timing, pin capacitance, energy and leakage of the drawn cells, measured on their extracted netlists."""

from __future__ import annotations

import argparse
import hashlib
import itertools
import json
import os
import queue
import shutil
import sys
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import jinja2

from hatch_sizer import netlist, sim
from hatch_sizer.characterise import liberty, search, waveform
from hatch_sizer.characterise.search import Bracket, SearchError
from hatch_sizer.characterise.waveform import Waveform, WaveformError

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "char_points.sp"
EXTRACTED = ROOT / "build" / "extracted"
LEF = ROOT / "lef"
OUT = ROOT / "build" / "char"
KIT_OUT = OUT / "kit"
KIT_LIBS = ROOT / "build" / "lib"

CELLS = ("tap_1", "inv_1", "tgff_1", "acff_1", "acssff_1")
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_buf_2", "sg13g2_dfrbpq_1", "sg13g2_dfrbp_1")

# index grids (ns, pF)
SLEWS = (0.01, 0.04, 0.1, 0.25, 0.6)
LOADS = (0.0005, 0.002, 0.005, 0.012, 0.03)
CONSTRAINT_SLEWS = (0.01, 0.1, 0.4)
MOST_POINTS = 7

# single points: pin capacitance, and the Q load of the constraint and input-pin runs
PIN_SLEW = 0.1
PIN_LOAD = 0.005
# Setup and hold are taken with the lightest characterised load on Q. A heavier load stretches
# the output edge, and a hold probe then reads the slow rise as push-out that signoff's arcs check,
# which times constraints at that light load, does not see.
CONSTRAINT_LOAD = LOADS[0]

# thresholds as shares of the supply
DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
SETTLED = 0.02
CORRECT = 0.1
GLITCH = 0.1
PUSH_OUT = 0.10
RESOLUTION = 0.001

# the input ramp is straight, so its full length is the 20-80% slew over 0.6
RAMP_PER_SLEW = 1 / (SLEW_HIGH - SLEW_LOW)

# A bend is an interval whose midpoint misses the straight line between its ends by more than
# 70% of what signoff allows (5% or 2 ps). Its midpoint joins the index, two at most an index.
BEND_SHARE = 0.035
BEND_FLOOR = 0.0014

# ngspice takes tstep as its largest step as well, and the PSP models need small steps through
# an edge for a 20-80% time within 1%, so arcs use fine steps and searches coarser ones.
ARC_STEP = {"combinational": 0.002, "flop": 0.005}
CONSTRAINT_STEP = 0.02

# Leakage is read from a transient held for microseconds, because the latches have no unique
# operating point. Trapezoidal steps ring there by far more than the leakage, so those runs use gear.
LEAKAGE_STEP = 1000.0

# timeline (ns)
FIRST_EDGE = 0.1
INVERTER_SETTLE = 1.5
CLOCK_SETTLE = 1.5
DATA_SETTLE = 2.0
DATA_SLEW = 0.1
PRESET_SLEW = 0.02
PRESET_HIGH = 1.0
DWELL = 5000.0
DWELL_AVERAGE = 2000.0
CONSTRAINT_SETTLE = 1.2
GLITCH_WATCH = 1.0
QUIET_SETTLE = 1.0

# D changed this long before CLK counts as long settled (the slowest setup is near 1 ns)
LONG_SETTLED = 2.0

# constraint brackets (passing, failing), D's or RESET_B's 50% point before (setup, recovery)
# or after (hold, removal) CLK's
SETUP_BRACKET = (LONG_SETTLED, -0.5)
HOLD_BRACKET = (1.0, -LONG_SETTLED)
BRACKETS = {"setup": SETUP_BRACKET, "recovery": SETUP_BRACKET, "hold": HOLD_BRACKET, "removal": HOLD_BRACKET}


class CharacteriseError(RuntimeError):
    """A cell that could not be characterised."""


@dataclass(frozen=True)
class Kind:
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    function: str = ""
    sense: str = ""
    reset: str = ""
    inverted: str = ""

    @property
    def held(self) -> dict[str, int]:
        """Inputs that stay at one level through every arc, pin and D constraint point."""
        return {self.reset: 1} if self.reset else {}


# A reset flop's RESET_B is active low and clears Q; an output named by inverted carries !Q.
KINDS = {
    "tap": Kind("tap", (), ()),
    "combinational": Kind("combinational", ("A",), ("Y",), "!A", "negative_unate"),
    "buffer": Kind("combinational", ("A",), ("X",), "A", "positive_unate"),
    "flop": Kind("flop", ("D", "CLK"), ("Q",)),
    "reset_flop": Kind("flop", ("D", "CLK", "RESET_B"), ("Q",), reset="RESET_B"),
    "reset_flop_inverted": Kind("flop", ("D", "CLK", "RESET_B"), ("Q", "Q_N"), reset="RESET_B", inverted="Q_N"),
}
CELL_KINDS = {"tap_1": "tap", "inv_1": "combinational", "tgff_1": "flop", "acff_1": "flop", "acssff_1": "flop",
              "sg13g2_inv_1": "combinational", "sg13g2_buf_2": "buffer", "sg13g2_dfrbpq_1": "reset_flop",
              "sg13g2_dfrbp_1": "reset_flop_inverted"}
POWER = ("VDD", "VSS")


# stimulus

@dataclass(frozen=True)
class Edge:
    pin: str
    direction: str
    start: float
    ramp: float
    end: float


class Stimulus:
    """PWL inputs built edge by edge, each edge followed by its settling window."""

    def __init__(self, levels: dict[str, int], vdd: float):
        self.vdd = vdd
        self.levels = dict(levels)
        self.corners = {pin: [(0.0, level * vdd)] for pin, level in levels.items()}
        self.now = FIRST_EDGE

    def edge(self, pin: str, slew: float, settle: float, at: float | None = None) -> Edge:
        """A full-swing ramp of one input, from now or from the given time."""
        start = self.now if at is None else at
        if start <= self.corners[pin][-1][0]:
            raise CharacteriseError(f"an edge of {pin} at {start:.4f} ns overlaps the one before")
        ramp = slew * RAMP_PER_SLEW
        old = self.levels[pin]
        self.levels[pin] = 1 - old
        self.corners[pin] += [(start, old * self.vdd), (start + ramp, (1 - old) * self.vdd)]
        edge = Edge(pin, "fall" if old else "rise", start, ramp, start + ramp + settle)
        if at is None:
            self.now = edge.end
        return edge

    def wait(self, duration: float) -> float:
        self.now += duration
        return self.now


@dataclass
class Point:
    name: str
    corners: dict[str, list[tuple[float, float]]]
    loads: dict[str, float]
    stop: float
    step: float
    edges: dict[str, Edge] = field(default_factory=dict)
    windows: dict[str, tuple[float, float]] = field(default_factory=dict)
    method: str = "trap"


# a cell at a corner

@dataclass
class Job:
    cell: str
    corner: sim.Corner
    kind: Kind
    netlist: Path
    text: str
    ports: list[str]
    devices: int
    processes: int = 0
    seconds: float = 0.0
    notes: str = ""
    lock: threading.Lock = field(default_factory=threading.Lock, repr=False)

    @property
    def vdd(self) -> float:
        return self.corner.vdd


def subcircuit_ports(text: str, cell: str) -> list[str]:
    for _, line in netlist.joined_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    raise CharacteriseError(f"the netlist has no subcircuit {cell}")


def make_job(cell: str, corner: str, folder: Path = EXTRACTED) -> Job:
    if cell not in CELL_KINDS:
        raise CharacteriseError(f"{cell} is not a drawn cell ({', '.join(CELLS)}) or a characterised kit cell "
                                f"({', '.join(KIT_CELLS)})")
    kind = KINDS[CELL_KINDS[cell]]
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise CharacteriseError(f"no extracted netlist at {path}; run signoff extract first")
    text = path.read_bytes().decode()
    ports = subcircuit_ports(text, cell)
    expected = kind.inputs + kind.outputs + POWER
    if sorted(port.upper() for port in ports) != sorted(expected):
        raise CharacteriseError(f"{cell} has the ports {' '.join(ports)}, not {' '.join(expected)}")
    devices = sum(netlist.count_transistors(path, cell).values())
    if kind.name != "tap" and devices == 0:
        raise CharacteriseError(f"{path} holds no transistors")
    return Job(cell, sim.corner(corner), kind, path, text, ports, devices)


# runs

def lasting(corners: list[tuple[float, float]], stop: float) -> list[tuple[float, float]]:
    """A PWL needs two corners, so a pin that never moves gets its level again at the stop."""
    return corners if len(corners) > 1 else corners + [(stop, corners[0][1])]


def render(job: Job, include: str, points: list[Point], tables: dict[str, str]) -> str:
    if not DECK.is_file():
        raise CharacteriseError(f"no deck template at {DECK}")
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                     trim_blocks=True)
    inputs = [pin.lower() for pin in job.kind.inputs]
    outputs = [pin.lower() for pin in job.kind.outputs]
    vectors = [f"v({net})" for net in inputs + outputs] + ["i(vvdd)"] + [f"i(v{net})" for net in inputs]
    rendered = [{
        "name": point.name,
        "sources": {pin.lower(): " ".join(f"{t:.6f}n {v:.6g}" for t, v in lasting(corners, point.stop))
                    for pin, corners in point.corners.items()},
        "loads": {pin.lower(): f"{load:g}p" for pin, load in point.loads.items()},
        "step": f"{point.step:g}n",
        "method": point.method,
        "stop": f"{point.stop:.6f}n",
        "table": tables[point.name],
    } for point in points]
    return environment.from_string(DECK.read_text()).render(
        cell=job.cell, corner=job.corner.name, library=job.corner.library, vdd=f"{job.vdd:.2f}",
        temp=f"{job.corner.temp:g}", include=include, inputs=inputs, outputs=outputs,
        ports=" ".join(port.lower() for port in job.ports), points=rendered, vectors=" ".join(vectors),
    )


class Runner:
    """One run folder a worker under build/char/runs, and a count of the ngspice processes."""

    def __init__(self, base: Path, jobs: int, binary: str = "ngspice"):
        if jobs < 1:
            raise CharacteriseError(f"{jobs} workers")
        self.binary = binary
        self.free: queue.Queue[Path] = queue.Queue()
        for index in range(jobs):
            folder = Path(base) / f"worker_{index}"
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir(parents=True)
            sim.write_spiceinit(folder)
            self.free.put(folder)
        self.numbers = itertools.count()

    @contextmanager
    def worker(self):
        folder = self.free.get()
        try:
            yield folder
        finally:
            self.free.put(folder)

    def simulate(self, job: Job, folder: Path, task: str, points: list[Point]) -> dict[str, Waveform]:
        """Run every point in one ngspice process and read back each point's waveforms."""
        if len({point.name for point in points}) != len(points):
            raise CharacteriseError(f"{task}: two points share a name")
        include = folder / f"{job.cell}.spice"
        include.write_text(job.text)
        stem = f"{job.cell}_{job.corner.name}_{task}_{next(self.numbers)}"
        tables = {point.name: f"{stem}_{index}.txt" for index, point in enumerate(points)}
        for table in tables.values():
            (folder / table).unlink(missing_ok=True)
        deck = folder / f"{stem}.sp"
        deck.write_text(render(job, include.name, points, tables))
        with job.lock:
            job.processes += 1
        sim.run(deck, self.binary)

        waves = {}
        for point in points:
            path = folder / tables[point.name]
            waves[point.name] = waveform.read_table(path)
            path.unlink()
        return waves


# what a waveform shows

def volts(wave: Waveform, pin: str) -> tuple:
    return wave.time, wave[f"v({pin.lower()})"]


def level_near(wave: Waveform, pin: str, at: float, level: int, vdd: float, share: float, what: str) -> None:
    value = waveform.value_at(*volts(wave, pin), at * 1e-9)
    if abs(value - level * vdd) > share * vdd:
        raise CharacteriseError(f"{what}: {pin} is at {value:.3f} V at {at:.3f} ns, "
                                f"not within {share:.0%} of {level * vdd:.2f} V")


def supplied(wave: Waveform, vdd: float, start: float, end: float) -> float:
    """Energy drawn from VDD between two times in ns, in J."""
    return -vdd * waveform.integral(wave.time, wave["i(vvdd)"], start * 1e-9, end * 1e-9)


@dataclass(frozen=True)
class Arc:
    delay: float
    transition: float
    energy: float


def output_edge(wave: Waveform, vdd: float, edge: Edge, output: str, direction: str,
                load: float, leakage: float, charged: float | None = None) -> Arc:
    """Delay, 20-80% transition and internal energy (fJ) of one output edge caused by an input edge.
    charged is the load that the edge charges from VDD, by default the output's own when it rises."""
    what = f"{output} {direction} after {edge.pin} {edge.direction} at {edge.start:.3f} ns"
    rising = direction == "rise"
    level_near(wave, output, edge.start, 0 if rising else 1, vdd, SETTLED, what)
    level_near(wave, output, edge.end, 1 if rising else 0, vdd, SETTLED, what)
    start, end = edge.start * 1e-9, edge.end * 1e-9
    time_in = waveform.crossing(*volts(wave, edge.pin), DELAY_LEVEL * vdd, edge.direction,
                                start, (edge.start + edge.ramp) * 1e-9)
    time, out = volts(wave, output)
    time_out = waveform.crossing(time, out, DELAY_LEVEL * vdd, direction, start, end)
    low = waveform.crossing(time, out, SLEW_LOW * vdd, direction, start, end)
    high = waveform.crossing(time, out, SLEW_HIGH * vdd, direction, start, end)
    energy = supplied(wave, vdd, edge.start, edge.end) - leakage * 1e-9 * (end - start)
    if charged is None:
        charged = load if rising else 0.0
    energy -= charged * 1e-12 * vdd ** 2
    return Arc((time_out - time_in) * 1e9, abs(high - low) * 1e9, energy * 1e15)


def input_edge(wave: Waveform, vdd: float, edge: Edge, quiet: str, level: int,
               leakage: float) -> tuple[float, float]:
    """Internal energy (fJ) and charge into the pin (fC) of an input edge that must leave an output alone."""
    low, high = waveform.span(*volts(wave, quiet), edge.start * 1e-9, edge.end * 1e-9)
    if max(abs(low - level * vdd), abs(high - level * vdd)) > GLITCH * vdd:
        raise CharacteriseError(f"{quiet} moves to {low:.3f} .. {high:.3f} V while {edge.pin} "
                                f"{edge.direction}s at {edge.start:.3f} ns")
    energy = supplied(wave, vdd, edge.start, edge.end) - leakage * 1e-18 * (edge.end - edge.start)
    return energy * 1e15, pin_charge(wave, edge)


def static_power(wave: Waveform, vdd: float, window: tuple[float, float]) -> float:
    """Mean power drawn from VDD over a window in ns, in nW."""
    start, end = window
    return supplied(wave, vdd, start, end) / ((end - start) * 1e-9) * 1e9


# points

def inverter_point(slew: float, load: float, vdd: float, kind: Kind = KINDS["combinational"]) -> Point:
    """A rises and then falls, and the edges are named by the output's direction."""
    stimulus = Stimulus({"A": 0}, vdd)
    first = stimulus.edge("A", slew, INVERTER_SETTLE)
    second = stimulus.edge("A", slew, INVERTER_SETTLE)
    edges = {"rise": first, "fall": second} if kind.sense == "positive_unate" else {"fall": first, "rise": second}
    return Point(f"arc_{slew:g}_{load:g}", stimulus.corners, {kind.outputs[0]: load}, stimulus.now,
                 ARC_STEP["combinational"], edges)


# side states (CLK, D) of the clear arc, each entered with Q at 1
CLEAR_STATES = ("c1d1", "c1d0", "c0d1", "c0d0")


def side_state(stimulus: Stimulus, state: str) -> None:
    """Move CLK and D to a side state named as in CLEAR_STATES, CLK first."""
    clock, data = int(state[1]), int(state[3])
    if stimulus.levels["CLK"] != clock:
        stimulus.edge("CLK", PRESET_SLEW, QUIET_SETTLE)
    if stimulus.levels["D"] != data:
        stimulus.edge("D", PRESET_SLEW, DATA_SETTLE)


def clear_edges(stimulus: Stimulus, slew: float) -> dict[str, Edge]:
    """RESET_B falls once in each side state, from D 0, CLK 1 and Q 0, and is released after."""

    def capture_one() -> None:
        if stimulus.levels["CLK"]:
            stimulus.edge("CLK", PRESET_SLEW, QUIET_SETTLE)
        if not stimulus.levels["D"]:
            stimulus.edge("D", PRESET_SLEW, DATA_SETTLE)
        stimulus.edge("CLK", PRESET_SLEW, CLOCK_SETTLE)

    edges = {}
    for state in CLEAR_STATES:
        capture_one()
        side_state(stimulus, state)
        edges[f"clear_{state}"] = stimulus.edge("RESET_B", slew, CLOCK_SETTLE)
        stimulus.edge("RESET_B", PRESET_SLEW, QUIET_SETTLE)
    return edges


def flop_point(slew: float, load: float, vdd: float, kind: Kind = KINDS["flop"]) -> Point:
    """Q rises on one CLK edge and falls on the next, each with D settled and Q at the other rail.
    A reset flop then clears Q in every side state, at the same slew."""
    stimulus = Stimulus({"D": 0, "CLK": 0, **kind.held}, vdd)
    stimulus.edge("CLK", PRESET_SLEW, QUIET_SETTLE)
    stimulus.edge("CLK", slew, QUIET_SETTLE)
    stimulus.edge("D", DATA_SLEW, DATA_SETTLE)
    rise = stimulus.edge("CLK", slew, CLOCK_SETTLE)
    stimulus.edge("CLK", slew, QUIET_SETTLE)
    stimulus.edge("D", DATA_SLEW, DATA_SETTLE)
    fall = stimulus.edge("CLK", slew, CLOCK_SETTLE)
    edges = {"rise": rise, "fall": fall}
    if kind.reset:
        edges |= clear_edges(stimulus, slew)
    loads = {output: load for output in kind.outputs}
    return Point(f"arc_{slew:g}_{load:g}", stimulus.corners, loads, stimulus.now, ARC_STEP["flop"], edges)


def reset_pin_point(slew: float, vdd: float) -> Point:
    """RESET_B falls and rises with Q already cleared, in every (CLK, D) state."""
    stimulus = Stimulus({"D": 0, "CLK": 0, "RESET_B": 0}, vdd)
    stimulus.wait(QUIET_SETTLE)
    edges = {}
    for state in CLEAR_STATES:
        side_state(stimulus, state)
        edges[f"reset_rise_{state}"] = stimulus.edge("RESET_B", slew, DATA_SETTLE)
        edges[f"reset_fall_{state}"] = stimulus.edge("RESET_B", slew, DATA_SETTLE)
    return Point(f"reset_pins_{slew:g}", stimulus.corners, {"Q": PIN_LOAD}, stimulus.now, ARC_STEP["flop"], edges)


def flop_pin_point(slew: float, vdd: float, kind: Kind = KINDS["flop"]) -> Point:
    """CLK toggles with D equal to Q, and D toggles with CLK high and with CLK low, Q never moving."""
    stimulus = Stimulus({"D": 0, "CLK": 0, **kind.held}, vdd)
    edges = {}
    stimulus.edge("CLK", PRESET_SLEW, QUIET_SETTLE)
    edges["clk_fall_d0"] = stimulus.edge("CLK", slew, QUIET_SETTLE)
    edges["clk_rise_d0"] = stimulus.edge("CLK", slew, QUIET_SETTLE)
    edges["d_rise_clk1"] = stimulus.edge("D", slew, DATA_SETTLE)
    edges["d_fall_clk1"] = stimulus.edge("D", slew, DATA_SETTLE)
    stimulus.edge("CLK", PRESET_SLEW, QUIET_SETTLE)
    edges["d_rise_clk0"] = stimulus.edge("D", slew, DATA_SETTLE)
    stimulus.edge("CLK", PRESET_SLEW, QUIET_SETTLE)
    edges["clk_fall_d1"] = stimulus.edge("CLK", slew, QUIET_SETTLE)
    edges["clk_rise_d1"] = stimulus.edge("CLK", slew, QUIET_SETTLE)
    stimulus.edge("CLK", PRESET_SLEW, QUIET_SETTLE)
    edges["d_fall_clk0"] = stimulus.edge("D", slew, DATA_SETTLE)
    loads = {output: PIN_LOAD for output in kind.outputs}
    return Point(f"pins_{slew:g}", stimulus.corners, loads, stimulus.now, ARC_STEP["flop"], edges)


# Q level of each input-pin edge of flop_pin_point
PIN_EDGE_Q = {"clk_fall_d0": 0, "clk_rise_d0": 0, "d_rise_clk1": 0, "d_fall_clk1": 0,
              "d_rise_clk0": 0, "clk_fall_d1": 1, "clk_rise_d1": 1, "d_fall_clk0": 1}


# static input states in the order of the JSON, each with the output level it implies
STATES = {
    "flop": [("!D & !CLK", {"Q": 0}), ("!D & CLK", {"Q": 0}), ("D & !CLK", {"Q": 1}), ("D & CLK", {"Q": 1})],
    "combinational": [("!A", {"Y": 1}), ("A", {"Y": 0})],
    "tap": [("", {})],
}


def state_name(kind: Kind, clock: int, data: int, reset: int, q: int) -> str:
    """A reset flop's state as the kit's Liberty writes it, with the stored value."""
    names = [("CLK", clock), ("D", data), (kind.reset, reset), ("Q", q)]
    if kind.inverted:
        names.append((kind.inverted, 1 - q))
    return " & ".join(name if level else f"!{name}" for name, level in names)


# (CLK, D, RESET_B, Q) of each reset flop state in the order that the leakage run enters it
RESET_STATES = ((0, 0, 0, 0), (0, 1, 0, 0), (1, 1, 0, 0), (1, 0, 0, 0), (1, 0, 1, 0), (1, 1, 1, 0),
                (0, 1, 1, 0), (1, 1, 1, 1), (1, 0, 1, 1), (0, 0, 1, 1), (0, 1, 1, 1), (0, 0, 1, 0))


def states(kind: Kind) -> list[tuple[str, dict[str, int]]]:
    if kind.name == "combinational":
        low = int(kind.sense == "negative_unate")
        return [("!A", {kind.outputs[0]: low}), ("A", {kind.outputs[0]: 1 - low})]
    if not kind.reset:
        return STATES[kind.name]
    found = []
    for clock, data, reset, q in RESET_STATES:
        levels = {"Q": q} | ({kind.inverted: 1 - q} if kind.inverted else {})
        found.append((state_name(kind, clock, data, reset, q), levels))
    return found


def reset_leakage_stimulus(kind: Kind, vdd: float) -> tuple[Stimulus, dict[str, float]]:
    """Every state of RESET_STATES in turn. The step from the one before is a single input edge,
    except for the last, which takes Q to 0 through a rising CLK with D at 0."""
    stimulus = Stimulus({"D": 0, "CLK": 0, kind.reset: 0}, vdd)
    ends = {state_name(kind, *RESET_STATES[0]): stimulus.wait(DWELL)}
    pins = ("CLK", "D", kind.reset)
    for before, after in zip(RESET_STATES, RESET_STATES[1:]):
        changed = [pin for pin, old, new in zip(pins, before, after) if old != new]
        if changed != ["CLK"] and before[3] != after[3]:
            stimulus.edge("D", PRESET_SLEW, DATA_SETTLE)
            stimulus.edge("CLK", PRESET_SLEW, CLOCK_SETTLE)
            changed = ["CLK"]
        stimulus.edge(changed[0], PRESET_SLEW, DWELL)
        ends[state_name(kind, *after)] = stimulus.now
    return stimulus, ends


def leakage_point(kind: Kind, vdd: float) -> Point:
    """Every static input state held for DWELL ns, read over the last DWELL_AVERAGE ns of each."""
    ends = {}
    if kind.reset:
        stimulus, ends = reset_leakage_stimulus(kind, vdd)
    elif kind.name == "flop":
        stimulus = Stimulus({"D": 0, "CLK": 0}, vdd)
        stimulus.edge("CLK", PRESET_SLEW, DWELL)
        ends["!D & CLK"] = stimulus.now
        stimulus.edge("CLK", PRESET_SLEW, DWELL)
        ends["!D & !CLK"] = stimulus.now
        stimulus.edge("D", PRESET_SLEW, DATA_SETTLE)
        stimulus.edge("CLK", PRESET_SLEW, DWELL)
        ends["D & CLK"] = stimulus.now
        stimulus.edge("CLK", PRESET_SLEW, DWELL)
        ends["D & !CLK"] = stimulus.now
    elif kind.name == "combinational":
        stimulus = Stimulus({"A": 0}, vdd)
        ends["!A"] = stimulus.wait(DWELL)
        stimulus.edge("A", PRESET_SLEW, DWELL)
        ends["A"] = stimulus.now
    else:
        stimulus = Stimulus({}, vdd)
        ends[""] = stimulus.wait(DWELL)
    loads = {pin: PIN_LOAD for pin in kind.outputs}
    point = Point("leakage", stimulus.corners, loads, stimulus.now, LEAKAGE_STEP, method="gear")
    point.windows = {when: (end - DWELL_AVERAGE, end) for when, end in ends.items()}
    return point


def leakage(wave: Waveform, point: Point, kind: Kind, vdd: float) -> list[dict]:
    rows = []
    for when, outputs in states(kind):
        start, end = point.windows[when]
        for pin, level in outputs.items():
            level_near(wave, pin, start, level, vdd, SETTLED, f"leakage state '{when}'")
            level_near(wave, pin, end, level, vdd, SETTLED, f"leakage state '{when}'")
        rows.append({"when": when, "value": static_power(wave, vdd, (start, end))})
    return rows


# tables

def arc_point(job: Job, slew: float, load: float) -> Point:
    if job.kind.name == "combinational":
        return inverter_point(slew, load, job.vdd, job.kind)
    return flop_point(slew, load, job.vdd, job.kind)


def slowest_arc(arcs: dict[str, Arc]) -> Arc:
    """The arc of the side state with the largest delay."""
    if not arcs:
        raise CharacteriseError("no side state to choose from")
    return max(arcs.values(), key=lambda arc: arc.delay)


def arc_figures(job: Job, wave: Waveform, point: Point, leak: float) -> dict[str, Arc]:
    """Every arc of a point by output direction: rise and fall of the first output, inverted_rise and
    inverted_fall of the complement, and the clear (and preset) edges of RESET_B."""
    kind, vdd = job.kind, job.vdd
    output = kind.outputs[0]
    load = point.loads[output]
    # with a complement one of the two outputs always rises, and both carry the same load
    charged = load if kind.inverted else None
    found = {direction: output_edge(wave, vdd, point.edges[direction], output, direction, load, leak, charged)
             for direction in ("rise", "fall")}
    if kind.inverted:
        for direction, edge in (("rise", "fall"), ("fall", "rise")):
            found[f"inverted_{direction}"] = output_edge(wave, vdd, point.edges[edge], kind.inverted, direction,
                                                         load, leak, charged)
    if kind.reset:
        found["clear"] = slowest_arc({state: output_edge(wave, vdd, point.edges[f"clear_{state}"], output, "fall",
                                                         load, leak, charged) for state in CLEAR_STATES})
        if kind.inverted:
            found["preset"] = slowest_arc({state: output_edge(wave, vdd, point.edges[f"clear_{state}"],
                                                              kind.inverted, "rise", load, leak, charged)
                                           for state in CLEAR_STATES})
    return found


TABLE_FIGURES = {
    "cell_rise": ("rise", "delay"),
    "cell_fall": ("fall", "delay"),
    "rise_transition": ("rise", "transition"),
    "fall_transition": ("fall", "transition"),
}


def midpoint(low: float, high: float) -> float:
    return float(f"{(low + high) / 2:.4g}")


def bend_checks(slews: list[float], loads: list[float]) -> list[tuple[str, float, float, tuple[float, float]]]:
    """Midpoints of every interval of each index, along both ends of the other index."""
    checks = []
    for load in (loads[0], loads[-1]):
        checks += [("slew", midpoint(low, high), load, (low, high)) for low, high in zip(slews, slews[1:])]
    for slew in (slews[0], slews[-1]):
        checks += [("load", slew, midpoint(low, high), (low, high)) for low, high in zip(loads, loads[1:])]
    return checks


def misses(grid: dict[tuple[float, float], dict[str, Arc]], checked: dict[tuple[float, float], dict[str, Arc]],
           checks: list[tuple[str, float, float, tuple[float, float]]]) -> dict[str, dict[tuple[float, float], float]]:
    """How far each interval's midpoints miss the straight line between its ends, as a multiple of
    the allowance, worst of its lines and tables."""
    worst: dict[str, dict[tuple[float, float], float]] = {"slew": {}, "load": {}}
    for axis, slew, load, interval in checks:
        low, high = interval
        ends = ([grid[(low, load)], grid[(high, load)]] if axis == "slew"
                else [grid[(slew, low)], grid[(slew, high)]])
        for direction, figure in itertools.product(checked[(slew, load)], ("delay", "transition")):
            value = getattr(checked[(slew, load)][direction], figure)
            line = (getattr(ends[0][direction], figure) + getattr(ends[1][direction], figure)) / 2
            ratio = abs(value - line) / max(BEND_SHARE * abs(value), BEND_FLOOR)
            worst[axis][interval] = max(worst[axis].get(interval, 0.0), ratio)
    return worst


def bends(found: dict[str, dict[tuple[float, float], float]]) -> dict[str, list[tuple[float, tuple[float, float]]]]:
    """The intervals that miss by more than the allowance, worst first."""
    return {axis: sorted(((ratio, interval) for interval, ratio in intervals.items() if ratio > 1), reverse=True)
            for axis, intervals in found.items()}


def pin_charge(wave: Waveform, edge: Edge) -> float:
    """Charge into an input over its edge's window, in fC."""
    return -waveform.integral(wave.time, wave[f"i(v{edge.pin.lower()})"],
                              edge.start * 1e-9, edge.end * 1e-9) * 1e15


def capacitance(rise_charges: list[float], fall_charges: list[float], vdd: float) -> dict[str, float]:
    """Charge over swing (pF), each edge averaged over its states."""
    rise = sum(rise_charges) / len(rise_charges) / vdd / 1000
    fall = -sum(fall_charges) / len(fall_charges) / vdd / 1000
    if not rise > 0 or not fall > 0:
        raise CharacteriseError(f"pin charge of {rise * vdd * 1000:.4g} and {-fall * vdd * 1000:.4g} fC "
                                "is not a capacitance")
    return {"capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall}


def tables_task(runner: Runner, job: Job, folder: Path) -> dict:
    """NLDM tables with points added at bends, arc energy, input pins and leakage."""
    vdd = job.vdd
    leak_point = leakage_point(job.kind, vdd)
    if job.kind.name == "tap":
        rows = leakage(runner.simulate(job, folder, "leakage", [leak_point])["leakage"], leak_point, job.kind, vdd)
        return {"leakage": rows, "leakage_average": rows[0]["value"]}
    grid_points = {(slew, load): arc_point(job, slew, load) for slew in SLEWS for load in LOADS}
    pin_points = {slew: flop_pin_point(slew, vdd, job.kind) for slew in SLEWS} if job.kind.name == "flop" else {}
    reset_points = {slew: reset_pin_point(slew, vdd) for slew in SLEWS} if job.kind.reset else {}
    waves = runner.simulate(job, folder, "tables", [leak_point, *grid_points.values(), *pin_points.values(),
                                                    *reset_points.values()])

    rows = leakage(waves["leakage"], leak_point, job.kind, vdd)
    average = sum(row["value"] for row in rows) / len(rows)
    grid = {key: arc_figures(job, waves[point.name], point, average) for key, point in grid_points.items()}
    result = {"leakage": rows, "leakage_average": average}

    # input pins
    if job.kind.name == "combinational":
        point = grid_points[(PIN_SLEW, PIN_LOAD)]
        wave = waves[point.name]
        rising, falling = sorted(point.edges.values(), key=lambda edge: edge.direction != "rise")
        result["pins"] = {"A": capacitance([pin_charge(wave, rising)], [pin_charge(wave, falling)], vdd)}
        result["pin_power"] = {}
    else:
        figures = {slew: {name: input_edge(waves[point.name], vdd, edge, "Q", PIN_EDGE_Q[name], average)
                          for name, edge in point.edges.items()}
                   for slew, point in pin_points.items()}
        for slew, point in reset_points.items():
            figures[slew] |= {name: input_edge(waves[point.name], vdd, edge, "Q", 0, average)
                              for name, edge in point.edges.items()}

        def mean_energy(slew: float, names: tuple[str, str]) -> float:
            return sum(figures[slew][name][0] for name in names) / len(names)

        def charges(names: tuple[str, str]) -> list[float]:
            return [figures[PIN_SLEW][name][1] for name in names]

        edges = {"CLK": {"rise": ("clk_rise_d0", "clk_rise_d1"), "fall": ("clk_fall_d0", "clk_fall_d1")},
                 "D": {"rise": ("d_rise_clk0", "d_rise_clk1"), "fall": ("d_fall_clk0", "d_fall_clk1")}}
        if job.kind.reset:
            edges[job.kind.reset] = {direction: tuple(f"reset_{direction}_{state}" for state in CLEAR_STATES)
                                     for direction in ("rise", "fall")}
        result["pins"] = {pin: capacitance(charges(names["rise"]), charges(names["fall"]), vdd)
                          for pin, names in edges.items()}
        result["pin_power"] = {pin: {f"{direction}_power": [mean_energy(slew, names[direction]) for slew in SLEWS]
                                     for direction in ("rise", "fall")}
                               for pin, names in edges.items()}

    # points at bends
    slews, loads = list(SLEWS), list(LOADS)
    checks = bend_checks(slews, loads)
    check_points = {(slew, load): arc_point(job, slew, load) for _, slew, load, _ in checks}
    waves = runner.simulate(job, folder, "bends", list(check_points.values()))
    checked = {key: arc_figures(job, waves[point.name], point, average) for key, point in check_points.items()}
    missed = misses(grid, checked, checks)
    found = bends(missed)
    added, unresolved = {}, {}
    for axis, index in (("slew", slews), ("load", loads)):
        room = MOST_POINTS - len(index)
        added[axis] = sorted(midpoint(*interval) for _, interval in found[axis][:room])
        unresolved[axis] = [interval for _, interval in found[axis][room:]]
    slews = sorted(slews + added["slew"])
    loads = sorted(loads + added["load"])
    known = grid | checked
    missing = {(slew, load): arc_point(job, slew, load)
               for slew in slews for load in loads if (slew, load) not in known}
    if missing:
        waves = runner.simulate(job, folder, "added", list(missing.values()))
        known |= {key: arc_figures(job, waves[point.name], point, average) for key, point in missing.items()}
    result |= {"slews": slews, "loads": loads, "grid": {key: known[key] for key in itertools.product(slews, loads)},
               "added": added, "unresolved": unresolved,
               "largest_miss": max(ratio for intervals in missed.values() for ratio in intervals.values())}
    return result


# setup and hold, recovery and removal

RESET_CHECKS = ("recovery", "removal")


@dataclass(frozen=True)
class Search:
    check: str
    edge: str
    data_slew: float
    clock_slew: float

    @property
    def value(self) -> int:
        """The value Q must take: the new D for setup, the D sampled before it changes for hold,
        1 from D at 1 for recovery and the cleared 0 for removal."""
        rising = self.edge == "rise"
        if self.check in RESET_CHECKS:
            return int(self.check == "recovery")
        return int(rising) if self.check == "setup" else int(not rising)

    @property
    def pin(self) -> str:
        return "RESET_B" if self.check in RESET_CHECKS else "D"

    @property
    def name(self) -> str:
        return f"{self.check} {self.edge} {self.pin} {self.data_slew:g} CLK {self.clock_slew:g}"


def release_point(constraint: Search, offset: float, vdd: float, name: str) -> Point:
    """Q is cleared with D at 1, then RESET_B rises offset ns before the rising CLK (recovery) or
    after it (removal)."""
    stimulus = Stimulus({"D": 1, "CLK": 0, constraint.pin: 0}, vdd)
    stimulus.edge("CLK", PRESET_SLEW, PRESET_HIGH)
    stimulus.edge("CLK", PRESET_SLEW, 0.1)
    clock_ramp = constraint.clock_slew * RAMP_PER_SLEW
    reset_ramp = constraint.data_slew * RAMP_PER_SLEW
    before = offset if constraint.check == "recovery" else -offset
    clock = stimulus.now + max(before + reset_ramp / 2, clock_ramp / 2)
    release = stimulus.edge(constraint.pin, constraint.data_slew, GLITCH_WATCH, at=clock - before - reset_ramp / 2)
    test = stimulus.edge("CLK", constraint.clock_slew, CONSTRAINT_SETTLE, at=clock - clock_ramp / 2)
    return Point(name, stimulus.corners, {"Q": CONSTRAINT_LOAD}, max(test.end, release.end), CONSTRAINT_STEP,
                 {"test": test})


def constraint_point(constraint: Search, offset: float, vdd: float, name: str,
                     kind: Kind = KINDS["flop"]) -> Point:
    """Q is preset to the other value, then CLK rises with D changing offset ns before it (setup)
    or after it (hold). Hold probes first take D to the sampled value LONG_SETTLED ns ahead."""
    if constraint.check in RESET_CHECKS:
        return release_point(constraint, offset, vdd, name)
    value = constraint.value
    stimulus = Stimulus({"D": 1 - value, "CLK": 0, **kind.held}, vdd)
    stimulus.edge("CLK", PRESET_SLEW, PRESET_HIGH)
    stimulus.edge("CLK", PRESET_SLEW, 0.1)
    clock_ramp = constraint.clock_slew * RAMP_PER_SLEW
    data_ramp = constraint.data_slew * RAMP_PER_SLEW
    if constraint.check == "setup":
        clock = stimulus.now + max(offset + data_ramp / 2, clock_ramp / 2)
        stimulus.edge("D", constraint.data_slew, 0, at=clock - offset - data_ramp / 2)
        test = stimulus.edge("CLK", constraint.clock_slew, CONSTRAINT_SETTLE, at=clock - clock_ramp / 2)
        stop = test.end
    else:
        settled = stimulus.edge("D", constraint.data_slew, 0)
        clock = settled.end + 0.05 + LONG_SETTLED + data_ramp / 2
        test = stimulus.edge("CLK", constraint.clock_slew, CONSTRAINT_SETTLE, at=clock - clock_ramp / 2)
        change = stimulus.edge("D", constraint.data_slew, GLITCH_WATCH, at=clock + offset - data_ramp / 2)
        stop = max(test.end, change.end)
    return Point(name, stimulus.corners, {"Q": CONSTRAINT_LOAD}, stop, CONSTRAINT_STEP, {"test": test})


def reference_point(clock_slew: float, value: int, vdd: float, kind: Kind = KINDS["flop"],
                    check: str = "setup") -> Point:
    constraint = Search(check, "rise" if value else "fall", DATA_SLEW, clock_slew)
    suffix = "" if check == "setup" else f"_{check}"
    return constraint_point(constraint, LONG_SETTLED, vdd, f"reference_{clock_slew:g}_{value}{suffix}", kind)


def clock_to_q(wave: Waveform, point: Point, value: int, vdd: float) -> float | None:
    """Clock-to-Q (ns) of the test edge, or None when Q does not end at the value."""
    test = point.edges["test"]
    level_near(wave, "Q", test.start, 1 - value, vdd, CORRECT, "preset before the test edge")
    time, q = volts(wave, "Q")
    if abs(waveform.value_at(time, q, point.stop * 1e-9) - value * vdd) > CORRECT * vdd:
        return None
    clock = waveform.crossing(*volts(wave, "CLK"), DELAY_LEVEL * vdd, "rise",
                              test.start * 1e-9, (test.start + test.ramp) * 1e-9)
    try:
        output = waveform.crossing(time, q, DELAY_LEVEL * vdd, "rise" if value else "fall",
                                   test.start * 1e-9, point.stop * 1e-9, last=True)
    except WaveformError:
        return None
    return (output - clock) * 1e9


def glitches(wave: Waveform, point: Point, value: int, vdd: float) -> bool:
    """Whether Q, once within half of GLITCH of its value, moves more than GLITCH away again. A Q
    that never comes that close counts as a glitch."""
    time, q = volts(wave, "Q")
    try:
        entry = waveform.crossing(time, q, (value + (0.5 - value) * GLITCH) * vdd, "rise" if value else "fall",
                                  point.edges["test"].start * 1e-9, point.stop * 1e-9)
    except WaveformError:
        return True
    low, high = waveform.span(time, q, entry, point.stop * 1e-9)
    return max(abs(low - value * vdd), abs(high - value * vdd)) > GLITCH * vdd


def stays(wave: Waveform, point: Point, value: int, vdd: float) -> bool:
    """Whether Q, at the value when the test edge starts, stays within GLITCH of it to the end."""
    test = point.edges["test"]
    level_near(wave, "Q", test.start, value, vdd, CORRECT, "level before the test edge")
    low, high = waveform.span(*volts(wave, "Q"), test.start * 1e-9, point.stop * 1e-9)
    return max(abs(low - value * vdd), abs(high - value * vdd)) <= GLITCH * vdd


def works(wave: Waveform, point: Point, constraint: Search, reference: float, vdd: float) -> bool:
    if constraint.check == "removal":
        return stays(wave, point, constraint.value, vdd)
    delay = clock_to_q(wave, point, constraint.value, vdd)
    if delay is None or search.pushed_out(delay, reference, PUSH_OUT):
        return False
    return not (constraint.check == "hold" and glitches(wave, point, constraint.value, vdd))


def constraints_task(runner: Runner, job: Job, folder: Path) -> dict[tuple[str, str], list[list[float]]]:
    """Setup and hold of both D edges over D and CLK slews, and recovery and removal of a reset over
    RESET_B and CLK slews, all searches bisected side by side."""
    vdd, kind = job.vdd, job.kind
    constraints = [Search(check, edge, data_slew, clock_slew)
                   for check in ("setup", "hold") for edge in ("rise", "fall")
                   for data_slew in CONSTRAINT_SLEWS for clock_slew in CONSTRAINT_SLEWS]
    if kind.reset:
        constraints += [Search(check, "rise", data_slew, clock_slew) for check in RESET_CHECKS
                        for data_slew in CONSTRAINT_SLEWS for clock_slew in CONSTRAINT_SLEWS]
    brackets = [Bracket(constraint.name, *BRACKETS[constraint.check]) for constraint in constraints]
    # clock-to-Q with D (setup) or RESET_B (recovery) long settled, by CLK slew and Q value
    references: dict[tuple[str, float, int], float] = {}
    wanted = [("setup", slew, value) for slew in CONSTRAINT_SLEWS for value in (0, 1)]
    if kind.reset:
        wanted += [("recovery", slew, 1) for slew in CONSTRAINT_SLEWS]
    steps = itertools.count()

    def judge(offsets: list[float]) -> list[bool]:
        probes = [(constraints[index % len(constraints)], offset) for index, offset in enumerate(offsets)]
        points = [constraint_point(constraint, offset, vdd, f"probe_{index}", kind)
                  for index, (constraint, offset) in enumerate(probes)]
        settled = {} if references else {key: reference_point(key[1], key[2], vdd, kind, key[0]) for key in wanted}
        waves = runner.simulate(job, folder, f"constraints_{next(steps):02d}", [*settled.values(), *points])
        for (check, slew, value), point in settled.items():
            delay = clock_to_q(waves[point.name], point, value, vdd)
            if delay is None:
                raise CharacteriseError(f"{job.cell} at {job.corner.name}: Q does not take {value} "
                                        f"with {'RESET_B' if check == 'recovery' else 'D'} long settled "
                                        f"and a CLK slew of {slew:g} ns")
            references[(check, slew, value)] = delay
        return [works(waves[point.name], point, constraint,
                      references.get(("recovery" if constraint.check == "recovery" else "setup",
                                      constraint.clock_slew, constraint.value), 0.0), vdd)
                for point, (constraint, _) in zip(points, probes)]

    try:
        values = search.bisect(brackets, RESOLUTION, judge)
    except SearchError as exc:
        raise CharacteriseError(f"{job.cell} at {job.corner.name}: {exc}") from exc
    found = dict(zip(constraints, values))
    tables = {}
    for check, edge in dict.fromkeys((constraint.check, constraint.edge) for constraint in constraints):
        tables[(check, edge)] = [[found[Search(check, edge, data_slew, clock_slew)]
                                  for clock_slew in CONSTRAINT_SLEWS] for data_slew in CONSTRAINT_SLEWS]
    return tables


# the JSON record

def rounded(value):
    if isinstance(value, float):
        return float(f"{value:.6g}")
    if isinstance(value, list):
        return [rounded(item) for item in value]
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    return value


def kit_lef() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError(f"PDK_ROOT is not set, so the {sim.KIT} LEF can't be found")
    return Path(root) / sim.KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"


def area(cell: str, folder: Path = LEF) -> float:
    """Width times height from the cell's LEF in a folder, or from its macro in one library LEF."""
    path = Path(folder)
    if not path.is_file():
        path = path / f"{cell}.lef"
    if not path.is_file():
        raise CharacteriseError(f"no LEF at {path}")
    inside = False
    for line in path.read_text().splitlines():
        words = line.replace(";", " ").split()
        if words[:2] in (["MACRO", cell], ["END", cell]):
            inside = words[0] == "MACRO"
        elif inside and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            return float(words[1]) * float(words[3])
    raise CharacteriseError(f"{path} has no SIZE line for {cell}")


def arc_tables(tables: dict) -> dict[str, list[list[float]]]:
    """The NLDM tables and the energy of every arc, each the slowest side state's at every point.
    The rise and fall of the first output are named as in Liberty, other arcs by their key.

    Every arc of the drawn cells has a single side state (no other input may change), which is
    the one the tables name by ''. The clear arc's side states are taken at each point."""
    grid, slews, loads = tables["grid"], tables["slews"], tables["loads"]
    out = {}
    for key in grid[(slews[0], loads[0])]:
        names = ((f"cell_{key}", f"{key}_transition", f"{key}_power") if key in ("rise", "fall")
                 else (f"{key}_delay", f"{key}_transition", f"{key}_power"))
        delays = {"": [[grid[(slew, load)][key].delay for load in loads] for slew in slews]}
        transitions = {"": [[grid[(slew, load)][key].transition for load in loads] for slew in slews]}
        delay, transition, _ = search.slowest(delays, transitions)
        out[names[0]] = delay
        out[names[1]] = transition
        out[names[2]] = [[grid[(slew, load)][key].energy for load in loads] for slew in slews]
    return out


def record(job: Job, tables: dict | None, constraints: dict | None) -> dict:
    data = {
        "cell": job.cell, "corner": job.corner.name, "vdd": job.vdd, "temp": job.corner.temp,
        "netlist": str(job.netlist.relative_to(ROOT)) if job.netlist.is_relative_to(ROOT) else str(job.netlist),
        "netlist_sha256": hashlib.sha256(job.text.encode()).hexdigest(),
        "area_um2": area(job.cell, kit_lef() if job.cell in KIT_CELLS else LEF),
        "kind": job.kind.name,
        "function": None, "flop": None, "pins": {}, "timing": [], "internal_power": [],
        "leakage": [], "leakage_average": 0.0,
    }
    if tables is not None:
        data["leakage"] = [row for row in tables["leakage"] if row["when"]]
        data["leakage_average"] = tables["leakage_average"]
    if job.kind.name == "tap":
        data["runs"] = {"ngspice_processes": job.processes, "seconds": job.seconds}
        return rounded(data)

    found = arc_tables(tables)
    index = {"index_1": tables["slews"], "index_2": tables["loads"]}
    kind = job.kind
    output = kind.outputs[0]
    related = "A" if kind.name == "combinational" else "CLK"
    arc = {"pin": output, "related_pin": related}
    for name, values in tables["pins"].items():
        data["pins"][name] = {"direction": "input", **({"clock": True} if name == "CLK" else {}), **values}
    for pin in kind.outputs:
        data["pins"][pin] = {"direction": "output", "max_capacitance": tables["loads"][-1]}
    constraint_index = {"index_1": list(CONSTRAINT_SLEWS), "index_2": list(CONSTRAINT_SLEWS)}
    if kind.name == "combinational":
        data["function"] = {output: kind.function}
        data["timing"].append({**arc, "timing_type": "combinational", "timing_sense": kind.sense, **index,
                               **{name: found[name] for name in TABLE_FIGURES}})
    else:
        data["flop"] = {"clocked_on": "CLK", "next_state": "D", "Q": "IQ"}
        data["timing"].append({**arc, "timing_type": "rising_edge", "timing_sense": "non_unate", **index,
                               **{name: found[name] for name in TABLE_FIGURES}})
        if kind.reset:
            data["flop"]["clear"] = f"!{kind.reset}"
            data["timing"].append({"pin": output, "related_pin": kind.reset, "timing_type": "clear",
                                   "timing_sense": "positive_unate", **index, "cell_fall": found["clear_delay"],
                                   "fall_transition": found["clear_transition"]})
        if kind.inverted:
            data["flop"][kind.inverted] = "IQN"
            data["timing"].append({"pin": kind.inverted, "related_pin": "CLK", "timing_type": "rising_edge",
                                   "timing_sense": "non_unate", **index,
                                   "cell_rise": found["inverted_rise_delay"],
                                   "cell_fall": found["inverted_fall_delay"],
                                   "rise_transition": found["inverted_rise_transition"],
                                   "fall_transition": found["inverted_fall_transition"]})
            data["timing"].append({"pin": kind.inverted, "related_pin": kind.reset, "timing_type": "preset",
                                   "timing_sense": "negative_unate", **index, "cell_rise": found["preset_delay"],
                                   "rise_transition": found["preset_transition"]})
        for check in ("setup", "hold"):
            data["timing"].append({
                "pin": "D", "related_pin": "CLK", "timing_type": f"{check}_rising",
                "index_1": list(CONSTRAINT_SLEWS), "index_2": list(CONSTRAINT_SLEWS),
                "rise_constraint": constraints[(check, "rise")], "fall_constraint": constraints[(check, "fall")],
            })
        for check in RESET_CHECKS if kind.reset else ():
            data["timing"].append({"pin": kind.reset, "related_pin": "CLK", "timing_type": f"{check}_rising",
                                   **constraint_index, "rise_constraint": constraints[(check, "rise")]})
    data["internal_power"].append({**arc, **index, "rise_power": found["rise_power"],
                                   "fall_power": found["fall_power"]})
    # the clear edge's energy goes with Q falling, and a rising Q never follows RESET_B
    if kind.reset:
        data["internal_power"].append({"pin": output, "related_pin": kind.reset, **index,
                                       "rise_power": [[0.0 for _ in row] for row in found["clear_power"]],
                                       "fall_power": found["clear_power"]})
    for pin, power in tables["pin_power"].items():
        data["internal_power"].append({"pin": pin, "index_1": list(SLEWS), **power})
    data["runs"] = {"ngspice_processes": job.processes, "seconds": job.seconds}
    return rounded(data)


def describe_bends(tables: dict) -> str:
    parts = [f"largest midpoint miss {tables['largest_miss']:.2f} of the allowance"]
    for axis in ("slew", "load"):
        if tables["added"][axis]:
            parts.append(f"{axis} points added at {', '.join(f'{value:g}' for value in tables['added'][axis])}")
        if tables["unresolved"][axis]:
            parts.append(f"{axis} bends left between " + ", ".join(f"{low:g} and {high:g}"
                                                                    for low, high in tables["unresolved"][axis]))
    return "; ".join(parts)


def write_atomic(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)


# command line

@dataclass
class Task:
    job: Job
    name: str
    function: Callable[[Runner, Job, Path], object]


def characterise(cells: list[str], corners: list[str], jobs: int, out: Path = OUT,
                 extracted: Path = EXTRACTED, binary: str = "ngspice") -> list[Job]:
    """Characterise every cell at every corner and write one JSON file each."""
    started = time.monotonic()
    work = [make_job(cell, corner, extracted) for corner in corners for cell in cells]
    tasks = []
    for job in work:
        if job.kind.name == "flop":
            tasks.append(Task(job, "constraints", constraints_task))
        if job.devices:
            tasks.append(Task(job, "tables", tables_task))
    # longest first, so that two workers finish together
    tasks.sort(key=lambda task: (task.name != "constraints", task.job.kind.name != "flop"))
    runner = Runner(out / "runs", jobs, binary)

    def perform(task: Task):
        with runner.worker() as folder:
            begun = time.monotonic()
            try:
                return task.function(runner, task.job, folder)
            finally:
                with task.job.lock:
                    task.job.seconds += time.monotonic() - begun

    results: dict[tuple[int, str], object] = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(perform, task): task for task in tasks}
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in pending:
            future.cancel()
        for future in done:
            if future.exception() is not None:
                task = futures[future]
                raise CharacteriseError(f"{task.job.cell} at {task.job.corner.name}, {task.name}: "
                                        f"{future.exception()}") from future.exception()
        for future, task in futures.items():
            results[(id(task.job), task.name)] = future.result()

    for job in work:
        tables = results.get((id(job), "tables"))
        data = record(job, tables, results.get((id(job), "constraints")))
        write_atomic(out / job.corner.name / f"{job.cell}.json", json.dumps(data, indent=1) + "\n")
        if tables and "added" in tables:
            job.notes = describe_bends(tables)
    total = sum(job.processes for job in work)
    seconds = time.monotonic() - started
    summary = {"cells": cells, "corners": corners, "jobs": jobs, "ngspice_processes": total,
               "seconds": round(seconds, 1)}
    write_atomic(out / "summary.json", json.dumps(summary, indent=1) + "\n")
    print(f"characterised {len(cells)} cells at {', '.join(corners)} in {seconds:.0f} s "
          f"with {jobs} workers and {total} ngspice processes")
    return work


def kit_libraries(corners: list[str], out: Path, libs: Path = KIT_LIBS) -> list[Path]:
    """kit_CORNER.lib of every corner in libs (build/lib by default) from the kit cells' JSON."""
    written = []
    for corner in corners:
        text = liberty.write_library(corner, [out / corner / f"{cell}.json" for cell in KIT_CELLS], "kit")
        path = libs / f"kit_{corner}.lib"
        write_atomic(path, text)
        written.append(path)
    return written


def main(argv: list[str] | None = None) -> int:
    workers = len(os.sched_getaffinity(0))
    parser = argparse.ArgumentParser(prog="python3 -m hatch_sizer.characterise",
                                     description="characterise the drawn cells from their extracted netlists")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--kit", action="store_true",
                        help=f"the kit cells ({', '.join(KIT_CELLS)}) into build/char/kit and build/lib/kit_*.lib")
    parser.add_argument("--jobs", type=int, default=workers, help=f"workers, at most {workers}")
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--out", type=Path)
    parser.add_argument("--libs", type=Path, default=KIT_LIBS,
                        help="folder of kit_*.lib with --kit (default build/lib)")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= workers:
        parser.error(f"--jobs must lie between 1 and {workers}")
    if args.kit and args.cells:
        parser.error("--kit characterises every kit cell and takes no cell names")
    if args.libs != KIT_LIBS and not args.kit:
        parser.error("--libs is for the kit's libraries and needs --kit")
    cells = list(KIT_CELLS) if args.kit else args.cells or list(CELLS)
    out = args.out or (KIT_OUT if args.kit else OUT)
    corners = args.corners.split(",")
    try:
        work = characterise(cells, corners, args.jobs, out)
        libraries = kit_libraries(corners, out, args.libs) if args.kit else []
    except (CharacteriseError, sim.SimError, WaveformError, netlist.NetlistError, liberty.LibertyError) as exc:
        print(f"characterise: {exc}", file=sys.stderr)
        return 1
    for job in work:
        print(f"  {job.cell} {job.corner.name}: {job.processes} ngspice processes, {job.seconds:.0f} s"
              + (f", {job.notes}" if job.notes else ""))
    for path in libraries:
        print(f"  wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
