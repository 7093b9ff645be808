"""Bisection of setup and hold, the push-out rule, and the slowest side state of an arc."""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable, Sequence


class SearchError(RuntimeError):
    """A search that can't be started or decided."""


@dataclass
class Bracket:
    name: str
    passing: float
    failing: float

    @property
    def width(self) -> float:
        return abs(self.passing - self.failing)


def pushed_out(delay: float, reference: float, limit: float) -> bool:
    """True when a clock-to-Q exceeds the settled one by more than the limit (0.10 for 10%)."""
    if not reference > 0:
        raise SearchError(f"a reference clock-to-Q of {reference} can't be pushed out")
    return delay > reference * (1 + limit)


def step_count(width: float, resolution: float) -> int:
    if not resolution > 0:
        raise SearchError(f"resolution {resolution} must be positive")
    return max(0, math.ceil(math.log2(width / resolution))) if width > resolution else 0


def bisect(brackets: Sequence[Bracket], resolution: float,
           judge: Callable[[list[float]], list[bool]]) -> list[float]:
    """Narrow every bracket to the resolution, all of them in step, and return the passing ends.

    judge takes one probe a bracket (or both ends of every bracket at the start) and returns
    whether the cell works at each, so each call can be one simulator run.
    """
    if not brackets:
        return []
    count = len(brackets)

    def ask(probes: list[float]) -> list[bool]:
        answers = list(judge(probes))
        if len(answers) != len(probes):
            raise SearchError(f"{len(answers)} verdicts for {len(probes)} probes")
        return answers

    ends = ask([bracket.passing for bracket in brackets] + [bracket.failing for bracket in brackets])
    unbracketed = [f"{bracket.name} ({'fails' if not ends[index] else 'works'} at "
                   f"{bracket.passing if not ends[index] else bracket.failing:g})"
                   for index, bracket in enumerate(brackets)
                   if not ends[index] or ends[count + index]]
    if unbracketed:
        raise SearchError("the bounds don't bracket the change: " + ", ".join(unbracketed))

    current = [Bracket(bracket.name, bracket.passing, bracket.failing) for bracket in brackets]
    for _ in range(max(step_count(bracket.width, resolution) for bracket in current)):
        middles = [(bracket.passing + bracket.failing) / 2 for bracket in current]
        for bracket, middle, works in zip(current, middles, ask(middles)):
            if works:
                bracket.passing = middle
            else:
                bracket.failing = middle
    return [bracket.passing for bracket in current]


def slowest(delays: dict[str, list[list[float]]], transitions: dict[str, list[list[float]]]
            ) -> tuple[list[list[float]], list[list[float]], list[list[str]]]:
    """At each grid point, the delay and transition of the side state with the largest delay."""
    if not delays:
        raise SearchError("no side state to choose from")
    if set(delays) != set(transitions):
        raise SearchError("delays and transitions are of different side states")
    states = sorted(delays)
    shape = [len(row) for row in delays[states[0]]]
    for state in states:
        for table in (delays[state], transitions[state]):
            if [len(row) for row in table] != shape:
                raise SearchError(f"side state {state} has a table of another shape")
    delay, transition, chosen = [], [], []
    for row, width in enumerate(shape):
        delay.append([])
        transition.append([])
        chosen.append([])
        for column in range(width):
            state = max(states, key=lambda name: delays[name][row][column])
            delay[row].append(delays[state][row][column])
            transition[row].append(transitions[state][row][column])
            chosen[row].append(state)
    return delay, transition, chosen
