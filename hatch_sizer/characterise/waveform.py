"""Waveforms that ngspice writes with wrdata, and what we read off them."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


# times written to a deck with six decimals of a ns may miss the simulator's own by rounding
SLACK = 1e-15


class WaveformError(RuntimeError):
    """A waveform table that is missing or garbled, or a waveform that lacks what we look for."""


@dataclass(frozen=True)
class Waveform:
    source: str
    time: np.ndarray
    signals: dict[str, np.ndarray]

    def __getitem__(self, name: str) -> np.ndarray:
        if name not in self.signals:
            raise WaveformError(f"{self.source} has no vector {name}")
        return self.signals[name]


def read_table(path: Path) -> Waveform:
    """A wrdata table written with wr_singlescale and wr_vecnames: a header, then one row a time point."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform table at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path} is empty")
    names = lines[0].split()
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise WaveformError(f"{path} does not start with a header of distinct vector names after time")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise WaveformError(f"{path}:{number} has {len(words)} columns, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path}:{number} holds something other than numbers") from None
    if len(rows) < 2:
        raise WaveformError(f"{path} holds fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return Waveform(str(path), time, {name: data[:, index] for index, name in enumerate(names) if index})


def crossings(time: np.ndarray, values: np.ndarray, level: float, direction: str) -> np.ndarray:
    """Every time at which values pass level in the given direction, interpolated between samples."""
    if direction == "rise":
        before, after = values[:-1] < level, values[1:] >= level
    elif direction == "fall":
        before, after = values[:-1] > level, values[1:] <= level
    else:
        raise ValueError(f"direction must be rise or fall, not {direction}")
    index = np.nonzero(before & after)[0]
    low, high = values[index], values[index + 1]
    return time[index] + (level - low) * (time[index + 1] - time[index]) / (high - low)


def crossing(time: np.ndarray, values: np.ndarray, level: float, direction: str,
             start: float = -math.inf, end: float = math.inf, last: bool = False) -> float:
    """The first (or last) crossing between start and end, which must exist."""
    found = [t for t in crossings(time, values, level, direction) if start <= t <= end]
    if not found:
        raise WaveformError(f"no {direction} through {level:.4g} between {start:.4g} and {end:.4g} s")
    return found[-1] if last else found[0]


def inside(time: np.ndarray, at: float) -> float:
    if not time[0] - SLACK <= at <= time[-1] + SLACK:
        raise WaveformError(f"{at:.6g} s lies outside the waveform ({time[0]:.6g} to {time[-1]:.6g} s)")
    return min(max(at, time[0]), time[-1])


def value_at(time: np.ndarray, values: np.ndarray, at: float) -> float:
    return float(np.interp(inside(time, at), time, values))


def integral(time: np.ndarray, values: np.ndarray, start: float, end: float) -> float:
    """Trapezoidal integral from start to end, with both ends interpolated."""
    start, end = inside(time, start), inside(time, end)
    if not start < end:
        raise WaveformError(f"{start:.6g} to {end:.6g} s is not a span")
    between = (time > start) & (time < end)
    t = np.concatenate(([start], time[between], [end]))
    y = np.concatenate(([value_at(time, values, start)], values[between], [value_at(time, values, end)]))
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2)


def span(time: np.ndarray, values: np.ndarray, start: float, end: float) -> tuple[float, float]:
    """Least and greatest value from start to end, ends included."""
    between = (time >= start) & (time <= end)
    ends = [value_at(time, values, start), value_at(time, values, end)]
    chosen = np.concatenate((values[between], ends))
    return float(chosen.min()), float(chosen.max())
