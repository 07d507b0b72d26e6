"""Production offset trim: a binary search of trim[5:0] on comparator decisions in test mode.

A positive trim difference acts like a positive input difference, so the share of ones grows with the code.
"""

from dataclasses import dataclass, field
from typing import Protocol

BITS = 6
CODES = 1 << BITS

# the vtrp filter settles with tau of about 0.26 us at slow; 6 cycles of 416.7 ns are over 9 tau
SETTLE_CYCLES = 6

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


def count_ones(tester: Tester, code: int, count: int, settle_cycles: int) -> int:
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} out of range")
    tester.apply(code)
    tester.wait(settle_cycles)
    decisions = tester.decisions(count)
    if len(decisions) != count or any(d not in (0, 1) for d in decisions):
        raise ValueError(f"expected {count} decisions of 0 or 1, got {decisions!r}")
    return sum(decisions)


def search(tester: Tester, count: int = TESTER_COUNT, settle_cycles: int = SETTLE_CYCLES) -> TrimResult:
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

    # the threshold lies between code and code + 1: keep the one whose count is nearer half
    candidates = [code] + ([code + 1] if code + 1 < CODES else [])
    for candidate in candidates:
        if candidate not in result.counts:
            result.counts[candidate] = count_ones(tester, candidate, count, settle_cycles)
    result.code = min(candidates, key=lambda c: (abs(2 * result.counts[c] - count), c))

    tester.apply(result.code)
    return result
