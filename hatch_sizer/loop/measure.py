"""The sizing loop's own timing, energy, pin and leakage benches of one extracted flop."""

from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hatch_sizer import sim
from hatch_sizer.loop import deck

KEYS = ("c2q_rise_ps", "c2q_fall_ps", "setup_rise_ps", "setup_fall_ps", "hold_rise_ps", "hold_fall_ps",
        "hold_ps", "dq_ps", "dq_min_ps", "energy_fj", "energy0_fj", "energy100_fj", "clk_pin_ff", "d_pin_ff",
        "leak_nw")
CHECKS = ("setup", "hold")
EDGES = ("rise", "fall")

# shares of the supply and of the settled clock-to-Q
PUSH_OUT = 0.10
SETTLED = 0.10
GLITCH = 0.10
ENTRY = 0.05

# searches
RESOLUTION_PS = 2.0
SETTLED_PS = 2000.0
COPIES = 4
PASSES = 8
COARSE_PS = {"setup": (-200.0, 300.0, 800.0, 1400.0), "hold": (-500.0, -100.0, 300.0, 700.0)}

# timing timeline (s)
RAMP = 20e-12
PRESET = 0.1e-9
CLOCK_LOW = 0.6e-9
CLOCK = 2.3e-9
BEFORE = 100e-12
STOP = 3.3e-9
LOAD = 5e-15

# energy timeline (s)
PERIOD = 2e-9
FIRST_RISE = 1e-9
# first D edge at each data activity (%), 0.5 ns after a rising CLK
FIRST_DATA = {10: 13.5e-9, 100: 3.5e-9}
WINDOW = (4.5e-9, 204.5e-9)
CYCLES = 100
ENERGY_STOP = 205e-9
# Q toggles in the window at each data activity (%)
ACTIVITIES = {0: 0, 10: 10, 100: 100}
ENERGY_GAIN = 1e12

# pin and leakage timeline (s)
PIN_WINDOW = (-50e-12, 0.9e-9)
PIN_STOP = 10e-9
CLOCK_PIN_RISES = (3e-9, 8e-9)
CLOCK_PIN_FALLS = (4e-9, 9e-9)
DATA_PIN_RISES = (2e-9, 7e-9)
DATA_PIN_FALLS = (4e-9, 9e-9)
LEAK_WINDOW = (3e-6, 5e-6)
LEAK_STOP = 5e-6
STATIC_GAIN = 1e15

TIMING = "measure_timing_{pass_number}.txt"
ENERGY = "measure_energy_{activity}.txt"
PINS = "measure_pins.txt"
LEAKAGE = "measure_leakage.txt"


class MeasureError(RuntimeError):
    """A figure that could not be measured: missing or garbled input or output, a failed run, or an
    undecided search."""


# waveforms

@dataclass
class Waveform:
    path: Path
    time: np.ndarray
    columns: dict[str, np.ndarray]

    def __getitem__(self, name: str) -> np.ndarray:
        if name not in self.columns:
            raise MeasureError(f"{self.path} has no column {name}")
        return self.columns[name]


def read_waveform(path: Path, names: list[str], stop: float) -> Waveform:
    """A wrdata file with one time column and the given vectors, reaching at least stop."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds {max(len(lines) - 1, 0)} rows, too few for a waveform")
    header = lines[0].split()
    if header != ["time", *names]:
        raise MeasureError(f"{path} has columns {' '.join(header)}, not time {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} fields, not {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: '{line.strip()}' is not a row of numbers") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    if time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"{path} stops at {time[-1]:.6g} s, short of {stop:.6g} s")
    return Waveform(path, time, {name: data[:, index + 1] for index, name in enumerate(names)})


def crossings(time: np.ndarray, values: np.ndarray, level: float, direction: str | None = None) -> np.ndarray:
    """Times at which values pass level (rising, falling or either), interpolated between samples."""
    rising = (values[:-1] < level) & (values[1:] >= level)
    falling = (values[:-1] > level) & (values[1:] <= level)
    if direction == "rise":
        chosen = rising
    elif direction == "fall":
        chosen = falling
    elif direction is None:
        chosen = rising | falling
    else:
        raise ValueError(f"direction must be rise, fall or None, not {direction}")
    index = np.nonzero(chosen)[0]
    low, high = values[index], values[index + 1]
    return time[index] + (level - low) * (time[index + 1] - time[index]) / (high - low)


def at(time: np.ndarray, values: np.ndarray, moment: float) -> float:
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.6g} s lies outside the waveform ({time[0]:.6g} to {time[-1]:.6g} s)")
    return float(np.interp(moment, time, values))


# setup and hold copies

@dataclass(frozen=True)
class Copy:
    check: str
    edge: str
    offset: float
    reference: bool = False

    @property
    def q_rises(self) -> bool:
        """Setup takes the new D; hold keeps the D sampled before its late change back."""
        return (self.edge == "rise") == (self.check == "setup")

    @property
    def q_edge(self) -> str:
        return "rise" if self.q_rises else "fall"

    def stimulus(self, supply: float) -> str:
        """PWL points of D. Setup: D moves to its new value offset ps before CLK. Hold: D settles
        SETTLED_PS ahead of CLK and moves back offset ps after it."""
        start = 0.0 if self.q_rises else supply
        new = supply - start
        settle = CLOCK - SETTLED_PS * 1e-12
        if self.check == "setup":
            change = CLOCK - self.offset * 1e-12
            if change - RAMP / 2 <= PRESET + RAMP:
                raise MeasureError(f"setup offset {self.offset:g} ps puts D ahead of the preset edge")
            points = [(0.0, start), (change - RAMP / 2, start), (change + RAMP / 2, new)]
        else:
            change = CLOCK + self.offset * 1e-12
            if change - RAMP / 2 <= settle + RAMP / 2:
                raise MeasureError(f"hold offset {self.offset:g} ps moves D back before it settles")
            points = [(0.0, start), (settle - RAMP / 2, start), (settle + RAMP / 2, new),
                      (change - RAMP / 2, new), (change + RAMP / 2, start)]
        return pwl(points)


@dataclass(frozen=True)
class Outcome:
    copy: Copy
    took: bool
    delay_ps: float | None
    excursion: float | None
    works: bool


def clock_edge(time: np.ndarray, clock: np.ndarray, supply: float) -> float:
    """The measured rising CLK edge at half the supply, after the preset edge."""
    found = crossings(time, clock, supply / 2, "rise")
    if len(found) != 2:
        raise MeasureError(f"CLK rises {len(found)} times, not twice (preset and measured edge)")
    return float(found[1])


def judge(copy: Copy, time: np.ndarray, q: np.ndarray, edge_time: float, supply: float,
          reference_ps: float | None) -> Outcome:
    """Whether Q took its new value by the end with at most PUSH_OUT more clock-to-Q than the
    reference and, for hold, no move past GLITCH of the swing once within ENTRY of it. With no
    reference (the reference copies themselves) only the delay is found."""
    new = supply if copy.q_rises else 0.0
    old = supply - new
    before = at(time, q, edge_time - BEFORE)
    if abs(before - old) > SETTLED * supply:
        raise MeasureError(f"{copy.check} {copy.edge} copy at {copy.offset:g} ps: Q is at {before:.3f} V "
                           f"before CLK, not at {old:.2f} V, so the preset edge did not set it")
    after = time > edge_time
    took = abs(q[-1] - new) <= SETTLED * supply
    found = crossings(time, q, supply / 2)
    found = found[found > edge_time]
    delay_ps = float(found[-1] - edge_time) * 1e12 if took and len(found) else None
    if delay_ps is None:
        return Outcome(copy, False, None, None, False)

    excursion = None
    if copy.check == "hold":
        near = np.nonzero(after & (np.abs(q - new) <= ENTRY * supply))[0]
        if len(near):
            excursion = float(np.max(np.abs(q[near[0]:] - new)))
    works = reference_ps is not None and delay_ps <= reference_ps * (1 + PUSH_OUT)
    if copy.check == "hold":
        works = works and excursion is not None and excursion <= GLITCH * supply
    return Outcome(copy, True, delay_ps, excursion, works)


@dataclass(frozen=True)
class Bracket:
    failing: float
    working: float

    @property
    def gap(self) -> float:
        return self.working - self.failing

    def offsets(self, count: int = COPIES) -> list[float]:
        """count offsets spread evenly inside the bracket."""
        step = self.gap / (count + 1)
        return [self.failing + step * index for index in range(1, count + 1)]


def bracket(outcomes: list[Outcome], name: str) -> Bracket:
    """The greatest failing offset of one search and the least working one above it.

    A working copy up to RESOLUTION_PS below a failing one is taken as solver noise and the bracket
    stays above both, so the figure is never the optimistic one; a wider inversion is an error."""
    working = [outcome.copy.offset for outcome in outcomes if outcome.works]
    failing = [outcome.copy.offset for outcome in outcomes if not outcome.works]
    if not working or not failing:
        raise MeasureError(f"{name}: the copies don't bracket the change "
                           f"({'none works' if not working else 'none fails'} "
                           f"from {min(working + failing):g} to {max(working + failing):g} ps)")
    greatest = max(failing)
    above = [offset for offset in working if offset > greatest]
    if not above:
        raise MeasureError(f"{name}: the copies don't bracket the change (none works above {greatest:g} ps)")
    below = [offset for offset in working if offset < greatest - RESOLUTION_PS]
    if below:
        raise MeasureError(f"{name}: the copy at {greatest:g} ps fails above the one at {min(below):g} ps "
                           f"that works")
    return Bracket(greatest, min(above))


def next_offsets(found: list[Outcome], reference_ps: float, name: str, count: int = COPIES) -> list[float]:
    """Offsets of the next pass of one search, none once it is resolved.

    Clock-to-Q falls off convexly with the offset, so when the greatest failing copy failed on
    push-out alone, the chord from it to the least working copy meets the limit above the boundary
    and the line through the two least working copies meets it below. The copies then span those
    two points, ends included. Otherwise, or when that span is not under half the bracket, they are
    spread evenly inside it."""
    limits = bracket(found, name)
    if limits.gap <= RESOLUTION_PS:
        return []
    spread = limits.offsets(count)
    if limits.gap <= (count + 1) * RESOLUTION_PS:
        return spread
    failing = next(outcome for outcome in found if outcome.copy.offset == limits.failing)
    working = sorted((outcome for outcome in found if outcome.works and outcome.copy.offset >= limits.working),
                     key=lambda outcome: outcome.copy.offset)
    limit = reference_ps * (1 + PUSH_OUT)
    if failing.delay_ps is None or not failing.delay_ps > limit or len(working) < 2:
        return spread
    least, next_least = working[0], working[1]
    upper = least.copy.offset - (least.copy.offset - failing.copy.offset) * (limit - least.delay_ps) / (
        failing.delay_ps - least.delay_ps)
    slope = (next_least.delay_ps - least.delay_ps) / (next_least.copy.offset - least.copy.offset)
    lower = least.copy.offset + (limit - least.delay_ps) / slope if slope < 0 else limits.failing
    low = max(lower - RESOLUTION_PS / 2, limits.failing + RESOLUTION_PS / 2)
    high = min(upper + RESOLUTION_PS / 2, limits.working - RESOLUTION_PS / 2)
    if not low < high or high - low > limits.gap / 2:
        return spread
    return [low + (high - low) * index / (count - 1) for index in range(count)]


def least_d_to_q(outcomes: list[Outcome], name: str) -> float:
    """Least offset plus clock-to-Q over the setup copies whose Q took its new value."""
    values = [outcome.copy.offset + outcome.delay_ps for outcome in outcomes
              if outcome.took and outcome.delay_ps is not None and not outcome.copy.reference]
    if not values:
        raise MeasureError(f"{name}: no setup copy took its new value")
    return min(values)


def larger(values: dict[str, float]) -> float:
    if not values:
        raise MeasureError("no edge to choose from")
    return max(values.values())


def timing_figures(outcomes: dict[tuple[str, str], list[Outcome]], references: dict[str, float]) -> dict[str, float]:
    """Clock-to-Q, setup, hold and D-to-Q from the judged copies of every pass; references holds the
    settled clock-to-Q of the rising and the falling Q."""
    result = {f"c2q_{edge}_ps": references[edge] for edge in EDGES}
    found = {}
    for check in CHECKS:
        for edge in EDGES:
            name = f"{check} {edge}"
            if not outcomes.get((check, edge)):
                raise MeasureError(f"{name}: no copies")
            limits = bracket(outcomes[(check, edge)], name)
            if limits.gap > RESOLUTION_PS:
                raise MeasureError(f"{name}: {limits.gap:.3g} ps is left between failing and working copies, "
                                   f"more than {RESOLUTION_PS:g} ps")
            found[(check, edge)] = limits.working
            result[f"{check}_{edge}_ps"] = limits.working
    result["hold_ps"] = larger({edge: found[("hold", edge)] for edge in EDGES})
    # D rising gives the rising Q in setup
    result["dq_ps"] = larger({edge: found[("setup", edge)] + references[edge] for edge in EDGES})
    result["dq_min_ps"] = larger({edge: least_d_to_q(outcomes[("setup", edge)], f"setup {edge}")
                                  for edge in EDGES})
    return result


# energy, pins and leakage

def charge(time: np.ndarray, counter: np.ndarray, start: float, end: float) -> float:
    """What a running charge counter gained from start to end."""
    return at(time, counter, end) - at(time, counter, start)


def toggles(time: np.ndarray, q: np.ndarray, supply: float, start: float, end: float) -> int:
    found = crossings(time, q, supply / 2)
    return int(np.count_nonzero((found >= start) & (found <= end)))


def energy_fj(time: np.ndarray, flop: np.ndarray, drivers: np.ndarray, bare: np.ndarray, supply: float,
              window: tuple[float, float] = WINDOW, cycles: int = CYCLES) -> float:
    """Energy per cycle (fJ) from counters of the charge (C) that the flop's supply, its drivers'
    supply and the bare drivers' supply delivered."""
    start, end = window
    total = (charge(time, flop, start, end) + charge(time, drivers, start, end)
             - charge(time, bare, start, end))
    return supply * total / cycles * 1e15


def pin_ff(time: np.ndarray, counter: np.ndarray, supply: float, rises: tuple[float, ...],
           falls: tuple[float, ...], window: tuple[float, float] = PIN_WINDOW) -> float:
    """Pin capacitance (fF): charge into the pin over each edge's window, rising and falling edges
    weighted equally, over the swing."""
    if not rises or not falls:
        raise MeasureError("pin capacitance needs rising and falling edges")
    into = [charge(time, counter, moment + window[0], moment + window[1]) for moment in rises]
    out = [charge(time, counter, moment + window[0], moment + window[1]) for moment in falls]
    return (sum(into) / len(into) - sum(out) / len(out)) / 2 / supply * 1e15


def leak_nw(time: np.ndarray, counters: list[np.ndarray], supply: float,
            window: tuple[float, float] = LEAK_WINDOW) -> float:
    """Supply power (nW) averaged over the states, from each state's supply charge counter."""
    if not counters:
        raise MeasureError("leakage needs at least one state")
    currents = [charge(time, counter, *window) / (window[1] - window[0]) for counter in counters]
    return supply * sum(currents) / len(currents) * 1e9


# stimulus

def pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{moment:.6e} {value:.6g}" for moment, value in points)


def steps(start: float, edges: list[tuple[float, float]]) -> str:
    """PWL from start through 20 ps ramps centred on each (time, new value)."""
    points = [(0.0, start), (RAMP, start)]
    value = start
    for moment, new in edges:
        points += [(moment - RAMP / 2, value), (moment + RAMP / 2, new)]
        value = new
    return pwl(points)


def inverted(supply: float, rises: list[float], falls: list[float]) -> str:
    """Input of an inverter whose output starts low and rises and falls at the given times."""
    edges = sorted([(moment, 0.0) for moment in rises] + [(moment, supply) for moment in falls])
    return steps(supply, edges)


def pulse(supply: float, delay: float, width: float, period: float) -> str:
    """PULSE of an inverter input: high, so the output is low, until delay."""
    return (f"{supply:.6g} 0 {delay - RAMP / 2:.6e} {RAMP:.6e} {RAMP:.6e} "
            f"{width - RAMP:.6e} {period:.6e}")


def data_pulse(supply: float, activity: int) -> str:
    """D toggling every cycle (100%) or every tenth cycle (10%) from its first edge, or, with that
    edge past the run, never (0%)."""
    if activity == 0:
        return pulse(supply, 1e-6, 1e-6, 2e-6)
    every = PERIOD * 100 / activity
    return pulse(supply, FIRST_DATA[activity], every, 2 * every)


# runs

def models() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set, so the kit's MOS corner library can't be found")
    path = Path(root) / sim.KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not path.is_file():
        raise MeasureError(f"no MOS corner library at {path}")
    return path


def check_netlist(netlist: Path, cell: str) -> None:
    if not netlist.is_file():
        raise MeasureError(f"no netlist at {netlist}")
    text = netlist.read_text(errors="replace")
    for name, pins in ((cell, "D CLK Q VDD VSS"), ("inv_1", "A Y VDD VSS")):
        spaced = r"\s+".join(pins.split())
        pattern = rf"^\s*\.subckt\s+{re.escape(name)}\s+{spaced}\s*$"
        if not re.search(pattern, text, re.IGNORECASE | re.MULTILINE):
            raise MeasureError(f"{netlist} holds no '.subckt {name} {pins}'")


@dataclass(frozen=True)
class Setting:
    cell: str
    corner: sim.Corner
    netlist: Path
    folder: Path
    binary: str

    def common(self) -> dict:
        return dict(cell=self.cell, corner=self.corner.name, models=str(models()), library=self.corner.library,
                    netlist=str(self.netlist), temp=f"{self.corner.temp:g}", vdd=f"{self.corner.vdd:.6g}",
                    load=f"{LOAD:g}")

    def run(self, name: str, text: str) -> None:
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        try:
            sim.run(path, self.binary)
        except sim.SimError as exc:
            raise MeasureError(str(exc)) from None


def timing(setting: Setting) -> dict[str, float]:
    supply = setting.corner.vdd
    clock = pwl([(0.0, 0.0), (PRESET - RAMP / 2, 0.0), (PRESET + RAMP / 2, supply),
                 (CLOCK_LOW - RAMP / 2, supply), (CLOCK_LOW + RAMP / 2, 0.0),
                 (CLOCK - RAMP / 2, 0.0), (CLOCK + RAMP / 2, supply)])
    references = {edge: Copy("setup", edge, SETTLED_PS, reference=True) for edge in EDGES}
    pending = {(check, edge): list(COARSE_PS[check]) for check in CHECKS for edge in EDGES}
    outcomes: dict[tuple[str, str], list[Outcome]] = {key: [] for key in pending}
    delays: dict[str, float] = {}
    for stale in setting.folder.glob("measure_timing_*"):
        stale.unlink()

    for pass_number in range(1, PASSES + 1):
        copies = [] if delays else list(references.values())
        copies += [Copy(check, edge, offset) for (check, edge), offsets in pending.items() for offset in offsets]
        output = TIMING.format(pass_number=pass_number)
        (setting.folder / output).unlink(missing_ok=True)
        setting.run(f"measure_timing_{pass_number}", deck.render(
            "measure_timing.sp", **setting.common(), pass_number=pass_number, clock=clock,
            copies=[copy.stimulus(supply) for copy in copies], step="10p", stop=f"{STOP:g}",
            max_step="20p", output=output))
        names = ["v(clk)"] + [f"v(q{index})" for index in range(len(copies))]
        wave = read_waveform(setting.folder / output, names, STOP)
        edge_time = clock_edge(wave.time, wave["v(clk)"], supply)

        if not delays:
            for edge, copy in references.items():
                outcome = judge(copy, wave.time, wave[f"v(q{copies.index(copy)})"], edge_time, supply, None)
                if outcome.delay_ps is None:
                    raise MeasureError(f"Q never {edge}s with D settled {SETTLED_PS:g} ps ahead of CLK")
                delays[edge] = outcome.delay_ps
        for index, copy in enumerate(copies):
            outcome = judge(copy, wave.time, wave[f"v(q{index})"], edge_time, supply, delays[copy.q_edge])
            outcomes[(copy.check, copy.edge)].append(outcome)

        pending = {}
        for (check, edge), found in outcomes.items():
            offsets = next_offsets(found, delays[Copy(check, edge, 0.0).q_edge], f"{check} {edge}")
            if offsets:
                pending[(check, edge)] = offsets
        if not pending:
            break
    else:
        raise MeasureError(f"{', '.join(' '.join(key) for key in pending)} still wider than "
                           f"{RESOLUTION_PS:g} ps after {PASSES} passes")
    return timing_figures(outcomes, delays)


def energy(setting: Setting) -> dict[str, float]:
    supply = setting.corner.vdd
    runs = [{"activity": activity, "pulse": data_pulse(supply, activity),
             "output": ENERGY.format(activity=activity)} for activity in ACTIVITIES]
    for run in runs:
        (setting.folder / run["output"]).unlink(missing_ok=True)
    # A 250 ps step limit moved the bare drivers' charge by 1.4% at ss, and 100 ps stays within
    # 0.1% of 20 ps.
    setting.run("measure_energy", deck.render(
        "measure_energy.sp", **setting.common(), clock=pulse(supply, FIRST_RISE, PERIOD / 2, PERIOD), data=runs,
        gain=f"{ENERGY_GAIN:g}", unit="pC", step="100p", stop=f"{ENERGY_STOP:g}", max_step="100p"))

    result = {}
    for run in runs:
        activity = run["activity"]
        wave = read_waveform(setting.folder / run["output"], ["v(q)", "v(flopcount)", "v(drivecount)",
                                                             "v(barecount)"], WINDOW[1])
        found = toggles(wave.time, wave["v(q)"], supply, *WINDOW)
        if found != ACTIVITIES[activity]:
            raise MeasureError(f"at {activity}% activity Q toggles {found} times, not {ACTIVITIES[activity]}")
        value = energy_fj(wave.time, wave["v(flopcount)"] / ENERGY_GAIN, wave["v(drivecount)"] / ENERGY_GAIN,
                          wave["v(barecount)"] / ENERGY_GAIN, supply)
        if not value > 0:
            raise MeasureError(f"energy per cycle at {activity}% activity is {value:.4g} fJ, not positive")
        result["energy_fj" if activity == 10 else f"energy{activity}_fj"] = value
    return result


def static(setting: Setting) -> dict[str, float]:
    supply = setting.corner.vdd
    nanosecond = 1e-9
    clock_pin = {"clock": inverted(supply, [1 * nanosecond, 3 * nanosecond, 6 * nanosecond, 8 * nanosecond],
                                   [2 * nanosecond, 4 * nanosecond, 7 * nanosecond, 9 * nanosecond]),
                 "data": steps(0.0, [(5 * nanosecond, supply)])}
    data_pin = {"clock": steps(0.0, [(1 * nanosecond, supply), (6 * nanosecond, 0.0)]),
                "data": inverted(supply, list(DATA_PIN_RISES), list(DATA_PIN_FALLS))}
    states = []
    for data in (0.0, supply):
        for clock_high in (True, False):
            edges = [(1 * nanosecond, supply)] + ([] if clock_high else [(2 * nanosecond, 0.0)])
            states.append({"data": steps(data, []), "clock": steps(0.0, edges)})
    pins = {"step": "10p", "stop": f"{PIN_STOP:g}", "max_step": "100p", "output": PINS}
    leakage = {"step": "10n", "stop": f"{LEAK_STOP:g}", "max_step": "100n", "output": LEAKAGE}
    for name in (PINS, LEAKAGE):
        (setting.folder / name).unlink(missing_ok=True)
    setting.run("measure_static", deck.render(
        "measure_static.sp", **setting.common(), clock_pin=clock_pin, data_pin=data_pin, states=states,
        gain=f"{STATIC_GAIN:g}", unit="fC", pins=pins, leakage=leakage))

    wave = read_waveform(setting.folder / PINS, ["v(clkpin)", "v(dpin)", "v(clkcount)", "v(dcount)"], PIN_STOP)
    for pin, edges in (("clkpin", CLOCK_PIN_RISES + CLOCK_PIN_FALLS), ("dpin", DATA_PIN_RISES + DATA_PIN_FALLS)):
        for moment in edges:
            level = at(wave.time, wave[f"v({pin})"], moment + PIN_WINDOW[1])
            if min(level, supply - level) > SETTLED * supply:
                raise MeasureError(f"{pin} is at {level:.3f} V {PIN_WINDOW[1] * 1e9:g} ns after its edge at "
                                   f"{moment * 1e9:g} ns, not settled")
    clk_pin = pin_ff(wave.time, wave["v(clkcount)"] / STATIC_GAIN, supply, CLOCK_PIN_RISES, CLOCK_PIN_FALLS)
    d_pin = pin_ff(wave.time, wave["v(dcount)"] / STATIC_GAIN, supply, DATA_PIN_RISES, DATA_PIN_FALLS)

    names = []
    for index in range(len(states)):
        names += [f"v(lq{index})", f"v(lcount{index})"]
    wave = read_waveform(setting.folder / LEAKAGE, names, LEAK_STOP)
    leak = leak_nw(wave.time, [wave[f"v(lcount{index})"] / STATIC_GAIN for index in range(len(states))], supply)
    for name, value in (("clk_pin_ff", clk_pin), ("d_pin_ff", d_pin), ("leak_nw", leak)):
        if not value > 0:
            raise MeasureError(f"{name} is {value:.4g}, not positive")
    return {"clk_pin_ff": clk_pin, "d_pin_ff": d_pin, "leak_nw": leak}


def measure(cell: str, corner: str, netlist: Path, folder: Path, binary: str = "ngspice") -> dict[str, float]:
    """Every figure of KEYS for one cell at one corner, on the netlist that holds the cell and inv_1."""
    try:
        settings = sim.corner(corner)
    except sim.SimError as exc:
        raise MeasureError(str(exc)) from None
    netlist = Path(netlist).resolve()
    check_netlist(netlist, cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        sim.write_spiceinit(folder)
    except sim.SimError as exc:
        raise MeasureError(str(exc)) from None
    setting = Setting(cell, settings, netlist, folder.resolve(), binary)

    result = timing(setting) | energy(setting) | static(setting)
    missing = [key for key in KEYS if key not in result]
    if missing or len(result) != len(KEYS):
        raise MeasureError(f"figures missing: {', '.join(missing)}")
    for key, value in result.items():
        if not math.isfinite(value):
            raise MeasureError(f"{key} is {value}, not a finite number")
    return {key: result[key] for key in KEYS}
