"""Production offset trim: a binary search of trim[5:0] on comparator decisions in test mode.

A positive trim difference acts like a positive input difference, so the share of ones grows with the code.
"""

import math
from dataclasses import dataclass, field
from typing import Callable, Protocol

BITS = 6
CODES = 1 << BITS

# after a 28 mV step at slow, vtrp - vtrn is within 0.9 mV after one cycle and within 40 uV after three, the rest
# a tail that follows the string's common mode (0.9 us); three cycles leave a decision wrong only within 40 uV of
# a code's trip point, where either side of it trims as well
SETTLE_CYCLES = 3

# one decision a trial is enough in a noiseless simulation; a tester counts at least 32
TESTER_COUNT = 32
SIMULATION_COUNT = 1


class Tester(Protocol):
    def apply(self, code: int) -> None: ...

    def wait(self, cycles: int) -> None: ...

    def decisions(self, count: int) -> list[int]: ...


@dataclass
class TrimResult:
    code: int
    counts: dict[int, int] = field(default_factory=dict)
    count: int = 0
    # input trip point of each final candidate, where the search was given a way to measure it
    trip_points: dict[int, float] = field(default_factory=dict)
    # False when the threshold lies beyond code 0 or code 63: the die is binned, not trimmed
    in_reach: bool = True


def count_ones(tester: Tester, code: int, count: int, settle_cycles: int) -> int:
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} out of range")
    tester.apply(code)
    tester.wait(settle_cycles)
    decisions = tester.decisions(count)
    if len(decisions) != count or any(d not in (0, 1) for d in decisions):
        raise ValueError(f"expected {count} decisions of 0 or 1, got {decisions!r}")
    return sum(decisions)


def search(
    tester: Tester,
    count: int = TESTER_COUNT,
    settle_cycles: int = SETTLE_CYCLES,
    trip_point: Callable[[int], float] | None = None,
) -> TrimResult:
    """Binary search of the trim code, then the final choice between the two codes around the threshold.

    A tester keeps the code whose count of ones is nearer half. A noiseless simulation, where one decision a trial
    leaves the two counts tied, passes trip_point(code), the input at which that code's decision turns (measured
    after its own settle wait), or any quantity proportional to it with one factor for both codes, and keeps the
    code whose trip point is nearer zero: what a tester's count picks on average."""
    if count < 1:
        raise ValueError("count must be at least 1")
    if settle_cycles < 1:
        raise ValueError("settle_cycles must be at least 1")
    result = TrimResult(code=0, count=count)

    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        ones = count_ones(tester, trial, count, settle_cycles)
        result.counts[trial] = ones

        # mostly zeros: the threshold lies at a higher code
        if 2 * ones <= count:
            code = trial

    # the threshold lies between code and code + 1; a choice by trip points needs a count only at code 0, to
    # tell a die beyond the reach
    candidates = [code] + ([code + 1] if code + 1 < CODES else [])
    for candidate in candidates:
        if candidate not in result.counts and (trip_point is None or candidate == 0):
            result.counts[candidate] = count_ones(tester, candidate, count, settle_cycles)

    # mostly ones at code 0, or mostly zeros at code 63: no code brackets the threshold
    low_end = code == 0 and 2 * result.counts[0] > count
    high_end = code == CODES - 1 and 2 * result.counts[CODES - 1] <= count
    result.in_reach = not (low_end or high_end)

    if trip_point is None:
        result.code = min(candidates, key=lambda c: (abs(2 * result.counts[c] - count), c))
    else:
        for candidate in candidates:
            tester.apply(candidate)
            volts = trip_point(candidate)
            if not isinstance(volts, (int, float)) or not math.isfinite(volts):
                raise ValueError(f"trip point {volts!r} at code {candidate} is not a number")
            result.trip_points[candidate] = float(volts)
        result.code = min(candidates, key=lambda c: (abs(result.trip_points[c]), c))

    tester.apply(result.code)
    return result
