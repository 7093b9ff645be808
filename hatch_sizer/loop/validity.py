"""Validity of one candidate at one corner: Q takes 1 and 0 and holds both through the slowest CLK fall."""

from __future__ import annotations

import math
import re
from collections.abc import Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path

from hatch_sizer import netlist as netlists
from hatch_sizer import sim
from hatch_sizer.characterise.liberty import LibertyError, read_library
from hatch_sizer.loop import deck

ROOT = Path(__file__).resolve().parent.parent.parent
LIBERTY = ROOT / "lib"
TEMPLATE = "validity_write_hold.sp"
PORTS = ("D", "CLK", "Q", "VDD", "VSS")
RULES = ("write1", "write0", "hold1", "hold0")
LEVELS = ("one", "one_low", "one_high", "zero", "zero_low", "zero_high")

# limits as shares of VDD, as in the specification's write and fall rows
WRITE_MIN = 0.9
MOVE_MAX = 0.1

# stimulus in ns
# CLK stays high for HIGH_NS after each edge, where the write is checked and D turns over. The slow
# fall starts SETTLE_NS later, and CLK then stays low for LOW_NS before the next edge.
RAMP_NS = 0.02
PRESET_NS = 0.1
HIGH_NS = 1.0
SETTLE_NS = 0.5
LOW_NS = 1.0
LOAD_FF = 5

# A 50 ps step limit moved no level by more than 0.2 mV against 10 ps on 30 samples of acff_1 at ss,
# in a third of the time. At 200 ps the write levels were 30 mV off.
STEP_NS = 0.005
MAX_STEP_NS = 0.05

TIME_UNITS_NS = {"1ns": 1.0, "100ps": 0.1, "10ps": 0.01, "1ps": 0.001}
# ngspice warns and draws an unseeded set when it can't read the seed
SEED_SKIPPED = re.compile(r"cannot convert .*seed", re.IGNORECASE)


class ValidityError(RuntimeError):
    """A validity bench that could not be run or read."""


@dataclass(frozen=True)
class Validity:
    passed: bool
    rule: str | None
    write: float
    move: float
    samples: int
    worst_sample: int | None
    clk_fall_ns: float


@dataclass(frozen=True)
class Measured:
    """Write shares and hold moves of every copy of one run, by rule."""
    copies: tuple[dict[str, float], ...]
    samples: int
    clk_fall_ns: float
    folder: Path


# judging

def passes(rule: str, value: float) -> bool:
    return value >= WRITE_MIN if rule.startswith("write") else value <= MOVE_MAX


def margin(rule: str, value: float) -> float:
    return value - WRITE_MIN if rule.startswith("write") else MOVE_MAX - value


def judge(copies: Sequence[Mapping[str, float]], samples: int, clk_fall_ns: float) -> Validity:
    """The first failed rule over all copies, the worst write and move, and the copy nearest to failing."""
    if not copies:
        raise ValidityError("no copy to judge")
    if samples and len(copies) != samples:
        raise ValidityError(f"{len(copies)} copies for {samples} samples")
    for number, copy in enumerate(copies):
        missing = [rule for rule in RULES if rule not in copy]
        if missing:
            raise ValidityError(f"copy {number} has no {', '.join(missing)}")
        if not all(math.isfinite(copy[rule]) for rule in RULES):
            raise ValidityError(f"copy {number} has a figure that is not a finite number")

    failed = next((rule for rule in RULES if not all(passes(rule, copy[rule]) for copy in copies)), None)
    if failed is not None:
        worst = min(range(len(copies)), key=lambda number: margin(failed, copies[number][failed]))
    else:
        worst = min(range(len(copies)),
                    key=lambda number: min(margin(rule, copies[number][rule]) for rule in RULES))

    return Validity(
        passed=failed is None,
        rule=failed,
        write=min(min(copy["write1"], copy["write0"]) for copy in copies),
        move=max(max(copy["hold1"], copy["hold0"]) for copy in copies),
        samples=samples,
        worst_sample=worst if samples else None,
        clk_fall_ns=clk_fall_ns,
    )


def shares(levels: Mapping[str, float], vdd: float) -> dict[str, float]:
    """Write shares and hold moves of one copy from its levels of Q (V)."""
    one, zero = levels["one"], levels["zero"]
    return {
        "write1": one / vdd,
        "write0": (vdd - zero) / vdd,
        "hold1": max(one - levels["one_low"], levels["one_high"] - one) / vdd,
        "hold0": max(zero - levels["zero_low"], levels["zero_high"] - zero) / vdd,
    }


# inputs

def clk_fall_ns(cell: str, corner: str, liberty: Path | None = None) -> float:
    """The full CLK ramp of the slowest transition that the corner's Liberty gives the cell's CLK pin."""
    path = Path(liberty) if liberty is not None else LIBERTY / f"hatch_{corner}.lib"
    try:
        library = read_library(path)
    except LibertyError as error:
        raise ValidityError(str(error)) from error

    if cell not in library.cells:
        raise ValidityError(f"{path} has no cell {cell}")
    pin = library.cells[cell].pins.get("CLK")
    if pin is None:
        raise ValidityError(f"{path}: cell {cell} has no pin CLK")
    if pin.max_transition is None:
        raise ValidityError(f"{path}: pin CLK of {cell} has no max_transition")
    if not pin.max_transition > 0:
        raise ValidityError(f"{path}: pin CLK of {cell} has max_transition {pin.max_transition}")

    unit = str(library.attributes.get("time_unit", "")).replace(" ", "").lower()
    if unit not in TIME_UNITS_NS:
        raise ValidityError(f"{path}: time_unit '{unit}' is not one of {', '.join(TIME_UNITS_NS)}")
    thresholds = []
    for name in ("slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
        if name not in library.attributes:
            raise ValidityError(f"{path} has no {name}")
        try:
            thresholds.append(float(library.attributes[name]))
        except (TypeError, ValueError):
            raise ValidityError(f"{path}: {name} is not a number") from None
    lower, upper = thresholds
    if not 0 <= lower < upper <= 100:
        raise ValidityError(f"{path}: fall slew thresholds {lower} and {upper} are not in order")
    # a derate other than 1 would scale every table, which this reading does not do
    derate = float(library.attributes.get("slew_derate_from_library", 1.0))
    if derate != 1.0:
        raise ValidityError(f"{path}: slew_derate_from_library is {derate}, only 1.0 is read")

    return pin.max_transition * TIME_UNITS_NS[unit] * 100.0 / (upper - lower)


def check_netlist(path: Path, cell: str) -> None:
    if not path.is_file():
        raise ValidityError(f"no netlist at {path}")
    try:
        lines = netlists.joined_lines(path.read_text())
    except (netlists.NetlistError, UnicodeDecodeError) as error:
        raise ValidityError(f"{path} can't be read: {error}") from error
    for number, line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports = tuple(word.upper() for word in words[2:] if "=" not in word)
            if ports != PORTS:
                raise ValidityError(f"{path}:{number}: {cell} has ports {' '.join(words[2:])}, "
                                    f"expected {' '.join(PORTS)}")
            return
    raise ValidityError(f"{path} has no subcircuit {cell}")


def stimulus(vdd: float, fall_ns: float) -> dict[str, str]:
    """CLK and D waveforms and the check times (ns) of one write-and-hold sequence."""
    def points(pairs: list[tuple[float, float]]) -> str:
        return " ".join(f"{time:.4f}n {level:g}" for time, level in pairs)

    ramp, preset = RAMP_NS, PRESET_NS
    preset_fall = preset + HIGH_NS
    edge_one = preset_fall + ramp + LOW_NS
    check_one = edge_one + HIGH_NS
    fall_one = check_one + SETTLE_NS
    edge_zero = fall_one + fall_ns + LOW_NS
    check_zero = edge_zero + HIGH_NS
    fall_zero = check_zero + SETTLE_NS
    stop = fall_zero + fall_ns + LOW_NS
    turn = preset + HIGH_NS / 2

    clk = [(0, 0), (preset, 0), (preset + ramp, vdd), (preset_fall, vdd), (preset_fall + ramp, 0),
           (edge_one, 0), (edge_one + ramp, vdd), (fall_one, vdd), (fall_one + fall_ns, 0),
           (edge_zero, 0), (edge_zero + ramp, vdd), (fall_zero, vdd), (fall_zero + fall_ns, 0)]
    data = [(0, 0), (turn, 0), (turn + ramp, vdd), (check_one, vdd), (check_one + ramp, 0),
            (check_zero, 0), (check_zero + ramp, vdd)]
    return {
        "clk": points(clk), "d": points(data),
        "check_one": f"{check_one:.4f}n", "end_one": f"{edge_zero:.4f}n",
        "check_zero": f"{check_zero:.4f}n", "end_zero": f"{stop:.4f}n",
        "stop": f"{stop:.4f}n",
    }


# runs

def measure(cell: str, corner: str, netlist: Path, folder: Path, samples: int = 0, seed: int = 1,
            binary: str = "ngspice") -> Measured:
    """One ngspice run of the write-and-hold sequence: one nominal copy, or one copy per mismatch sample."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
        raise ValidityError(f"samples must be a count from 0, not {samples!r}")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise ValidityError(f"seed must be a whole number from 1, not {seed!r}")
    try:
        conditions = sim.corner(corner)
    except sim.SimError as error:
        raise ValidityError(str(error)) from error
    netlist = Path(netlist).resolve()
    check_netlist(netlist, cell)
    fall_ns = clk_fall_ns(cell, corner)

    copies = samples or 1
    name = f"validity_{corner}" if samples == 0 else f"validity_{corner}_{samples}x{seed}"
    run_folder = Path(folder) / name
    run_folder.mkdir(parents=True, exist_ok=True)
    text = deck.render(
        TEMPLATE, cell=cell, corner=corner, vdd=f"{conditions.vdd:g}", temp=f"{conditions.temp:g}",
        library=conditions.library + ("_mismatch" if samples else ""), netlist=netlist,
        mismatch=bool(samples), seed=seed, copies=copies, fall=f"{fall_ns:g}", load=f"{LOAD_FF}f",
        step=f"{STEP_NS}n", max_step=f"{MAX_STEP_NS}n", meas="validity_meas.txt",
        **stimulus(conditions.vdd, fall_ns),
    )
    path = run_folder / "validity.sp"
    path.write_text(text)

    names = [f"q{k}_{level}" for k in range(copies) for level in LEVELS]
    try:
        sim.write_spiceinit(run_folder)
        log = sim.run(path, binary)
        found = sim.figures(log, names)
    except sim.SimError as error:
        raise ValidityError(f"{cell} at {corner}: {error}") from error
    log_path = path.with_suffix(".log")
    if SEED_SKIPPED.search(log_path.read_text()):
        raise ValidityError(f"{cell} at {corner}: ngspice did not take seed {seed} (log {log_path})")
    extra = sorted(set(found) - set(names))
    if extra:
        raise ValidityError(f"{cell} at {corner}: unexpected figures {', '.join(extra[:5])}")

    measured = tuple(shares({level: found[f"q{k}_{level}"] for level in LEVELS}, conditions.vdd)
                     for k in range(copies))
    return Measured(measured, samples, fall_ns, run_folder)


def check(cell: str, corner: str, netlist: Path, folder: Path, samples: int = 0, seed: int = 1,
          binary: str = "ngspice") -> Validity:
    """Writes and holds of one flop at one corner, nominal (samples 0) or in every mismatch sample."""
    measured = measure(cell, corner, netlist, folder, samples, seed, binary)
    return judge(measured.copies, measured.samples, measured.clk_fall_ns)
