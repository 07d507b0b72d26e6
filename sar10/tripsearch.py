import math
from typing import Callable


def threshold(decide: Callable[[float], int], low: float, high: float, resolution: float) -> float:
    """Input at which decide() turns from 0 to 1, by bisection between low and high."""
    low, high = bracket(decide, low, high, resolution)
    return 0.5 * (low + high)


def bracket(decide: Callable[[float], int], low: float, high: float, resolution: float) -> tuple[float, float]:
    """The last inputs that decided 0 and 1, no further apart than resolution, by bisection."""
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise ValueError(f"bad bracket {low!r} .. {high!r}")
    if not (math.isfinite(resolution) and resolution > 0):
        raise ValueError(f"bad resolution {resolution!r}")

    def checked(value: float) -> int:
        decision = decide(value)
        if decision not in (0, 1):
            raise ValueError(f"decision {decision!r} at {value!r} is neither 0 nor 1")
        return decision

    if checked(low) != 0 or checked(high) != 1:
        raise ValueError(f"threshold not bracketed by {low!r} .. {high!r}")

    steps = math.ceil(math.log2((high - low) / resolution))
    for _ in range(max(steps, 0)):
        middle = 0.5 * (low + high)
        if checked(middle):
            high = middle
        else:
            low = middle
    return low, high
