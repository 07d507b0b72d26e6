"""Behavioural model of the converter's errors and noise, with parameters from block simulations.

Sampling. Each side's top plate tracks its pin through the sampling network, whose resistance R(v) depends on the
pin level, so the charge that the top plate keeps when its switch opens is that of the input at t - R(v) C:

    v_sampled = v(t) - tau(v) dv/dt,    tau(v) = R(v) C

to first order in tau dv/dt, with kT/C of the top plate's total capacitance on the sampled charge.

Conversion. With the bottom plates i of one side at levels V_i (vref or vss) and the sampled pin level v, charge
on the floating top plate sets

    v_top = vcm + sum_i C_i (V_i - v) / C_T,    C_T = sum_i C_i + C_p

over every bottom plate (the dummy at vss), C_p the top plate's parasitic capacitance to ground. The comparator
sees v_top,n - v_top,p and decides 1 above its trip point (after trim), with Gaussian noise each decision. The
decisions follow the logic's split switching: from the mid state (upper halves at vref, lower halves and b0 at
vss), a 1 raises the p side's lower half and lowers the n side's upper half of the pair under test, a 0 lowers the
p side's upper half and raises the n side's lower half; then b0 of the p side (1) or the n side (0) is raised, and
the last decision is d0. The code is the ten decisions, most significant first.

Trim. In test mode both top plates sit at vcm, so the comparator decides on its trip point alone; the product
procedure (sar10.trim) runs on a model comparator whose trip point at each code is the measured one, with the
same decision noise.
"""

import math
from dataclasses import dataclass, fields

import numpy as np

from sar10 import trim

BITS = 10
BOLTZMANN = 1.380649e-23

# bottom plates of one side, in the order of the logic's control word (ctl_p[16:0], ctl_n[16:0])
PLATES = ("8u", "8l", "7u", "7l", "6u", "6l", "5u", "5l", "4u", "4l", "3u", "3l", "2u", "2l", "1u", "1l", "0")
PAIRS = 8
UNITS = {name: (1 << (int(name[0]) - 1) if name != "0" else 1) for name in PLATES}
# mid state: every upper half at vref
MID = tuple(int(name.endswith("u")) for name in PLATES)


class ParameterError(ValueError):
    pass


@dataclass
class Parameters:
    """Everything the model takes from the block simulations, in SI units."""

    weights_p: np.ndarray  # F, each bottom plate's capacitance to its top plate, in PLATES order
    weights_n: np.ndarray
    dummy_p: float  # F, the dummy unit, on the pin while tracking and at vss while converting
    dummy_n: float
    parasitic_p: float  # F, the rest of each top plate's capacitance, to ground
    parasitic_n: float
    tau_levels: np.ndarray  # V, pin levels at which the tracking lag was measured, rising
    tau_values: np.ndarray  # s, the lag tau(v) at those levels
    trip_points: np.ndarray  # V, comparator trip point (top n - top p) at each trim code
    comparator_noise: float  # V rms, input-referred, each decision
    vref: float
    vcm: float
    kelvin: float

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if value is None:
                raise ParameterError(f"{item.name} is missing")
            if item.type is np.ndarray or item.type == "np.ndarray":
                array = np.asarray(value, dtype=float)
                if array.ndim != 1:
                    raise ParameterError(f"{item.name} must be a list of numbers")
                setattr(self, item.name, array)
                value = array
            elif isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
                raise ParameterError(f"{item.name} = {value!r} is not a number")
            if not np.all(np.isfinite(value)):
                raise ParameterError(f"{item.name} is not finite: {value!r}")
        for name in ("weights_p", "weights_n"):
            if len(getattr(self, name)) != len(PLATES):
                raise ParameterError(f"{name} has {len(getattr(self, name))} weights, expected {len(PLATES)}")
            if np.any(getattr(self, name) <= 0):
                raise ParameterError(f"{name} has a capacitance that is not positive")
        for name in ("dummy_p", "dummy_n"):
            if getattr(self, name) <= 0:
                raise ParameterError(f"{name} = {getattr(self, name)!r} is not a positive capacitance")
        for name in ("parasitic_p", "parasitic_n", "comparator_noise"):
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} = {getattr(self, name)!r} is negative")
        if len(self.tau_levels) < 2 or len(self.tau_levels) != len(self.tau_values):
            raise ParameterError("tau needs at least two levels, each with a value")
        if np.any(np.diff(self.tau_levels) <= 0):
            raise ParameterError("tau levels must rise")
        if np.any(self.tau_values < 0):
            raise ParameterError("a tracking lag is negative")
        if len(self.trip_points) != trim.CODES:
            raise ParameterError(f"trip_points has {len(self.trip_points)} codes, expected {trim.CODES}")
        if self.vref <= 0 or self.kelvin <= 0:
            raise ParameterError("vref and kelvin must be positive")

    def total(self, side: str) -> float:
        weights = self.weights_p if side == "p" else self.weights_n
        dummy = self.dummy_p if side == "p" else self.dummy_n
        parasitic = self.parasitic_p if side == "p" else self.parasitic_n
        return float(weights.sum() + dummy + parasitic)


def ideal(unit: float = 6.3e-15, vref: float = 1.0, vcm: float = 0.5) -> Parameters:
    """Exact binary weights, no parasitic, lag, offset or noise."""
    weights = np.array([UNITS[name] * unit for name in PLATES])
    return Parameters(
        weights_p=weights.copy(), weights_n=weights.copy(), dummy_p=unit, dummy_n=unit, parasitic_p=0.0,
        parasitic_n=0.0, tau_levels=np.array([0.0, 1.0]), tau_values=np.zeros(2),
        trip_points=np.zeros(trim.CODES), comparator_noise=0.0, vref=vref, vcm=vcm, kelvin=300.0)


def sampled(params: Parameters, level: np.ndarray, slope: np.ndarray) -> np.ndarray:
    """Pin level held by the top plate: the input at t - tau(v), to first order."""
    tau = np.interp(level, params.tau_levels, params.tau_values)
    return level - tau * slope


def top_plate(weights: np.ndarray, dummy: float, total: float, levels: np.ndarray, pin: np.ndarray, vcm: float,
              charge: np.ndarray) -> np.ndarray:
    """v_top = vcm + (sum_i C_i (V_i - v) - C_dummy v + q) / C_T; levels is (samples, plates)."""
    return vcm + (levels @ weights - (weights.sum() + dummy) * pin + charge) / total


def convert(params: Parameters, pin_p, pin_n, slope_p, slope_n, code: int, random: np.random.Generator | None = None
            ) -> np.ndarray:
    """Codes of conversions whose pins read pin_p, pin_n at their sampling instants, moving at slope_p, slope_n
    (V/s), with the comparator at trim code code. Without random, no noise."""
    pin_p, pin_n, slope_p, slope_n = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in
                                                           (pin_p, pin_n, slope_p, slope_n)))
    if not (np.all(np.isfinite(pin_p)) and np.all(np.isfinite(pin_n))):
        raise ValueError("an input is not finite")
    if not 0 <= code < trim.CODES:
        raise ValueError(f"trim code {code} out of range")
    count = pin_p.size
    held_p = sampled(params, pin_p.ravel(), slope_p.ravel())
    held_n = sampled(params, pin_n.ravel(), slope_n.ravel())
    total_p, total_n = params.total("p"), params.total("n")

    # kT/C of each top plate, as charge
    charge_p = np.zeros(count)
    charge_n = np.zeros(count)
    if random is not None:
        charge_p = random.normal(0.0, math.sqrt(BOLTZMANN * params.kelvin * total_p), count)
        charge_n = random.normal(0.0, math.sqrt(BOLTZMANN * params.kelvin * total_n), count)

    state_p = np.tile(np.array(MID, dtype=float), (count, 1))
    state_n = state_p.copy()
    trip = params.trip_points[code]
    decisions = []

    def decide() -> np.ndarray:
        top_p = top_plate(params.weights_p, params.dummy_p, total_p, state_p * params.vref, held_p, params.vcm,
                          charge_p)
        top_n = top_plate(params.weights_n, params.dummy_n, total_n, state_n * params.vref, held_n, params.vcm,
                          charge_n)
        noise = 0.0 if random is None else random.normal(0.0, params.comparator_noise, count)
        return top_n - top_p + noise > trip

    # pairs 8 to 1: plates 2 (8 - pair) (upper) and 2 (8 - pair) + 1 (lower)
    for pair in range(PAIRS, 0, -1):
        upper = 2 * (PAIRS - pair)
        lower = upper + 1
        one = decide()
        decisions.append(one)
        state_p[one, lower] = 1
        state_n[one, upper] = 0
        state_p[~one, upper] = 0
        state_n[~one, lower] = 1

    # b0, then the last decision
    one = decide()
    decisions.append(one)
    state_p[one, -1] = 1
    state_n[~one, -1] = 1
    decisions.append(decide())

    weights = 1 << np.arange(BITS - 1, -1, -1)
    return (np.array(decisions, dtype=int).T @ weights).reshape(pin_p.shape)


class ModelComparator:
    """The comparator in test mode, for the trim procedure: top plates at vcm, so it decides on its trip point."""

    def __init__(self, params: Parameters, random: np.random.Generator | None):
        self.params = params
        self.random = random
        self.code = None

    def apply(self, code: int) -> None:
        self.code = code

    def wait(self, cycles: int) -> None:
        pass

    def decisions(self, count: int) -> list[int]:
        noise = np.zeros(count) if self.random is None else self.random.normal(0.0, self.params.comparator_noise,
                                                                              count)
        return [int(value) for value in noise > self.params.trip_points[self.code]]


def trimmed(params: Parameters, random: np.random.Generator | None) -> trim.TrimResult:
    """The product trim on the model comparator: a tester's count of decisions with noise, or, noiseless, the
    choice by trip point."""
    part = ModelComparator(params, random)
    if random is None:
        return trim.search(part, count=trim.SIMULATION_COUNT, trip_point=lambda code: params.trip_points[code])
    return trim.search(part, count=trim.TESTER_COUNT)


def sine(params: Parameters, amplitude: float, frequency: float, sample_rate: float, length: int,
         common_mode: float, code: int, random: np.random.Generator | None) -> np.ndarray:
    """Codes of a differential sine, amplitude A (V, differential peak), sampled at n / sample_rate."""
    time = np.arange(length) / sample_rate
    phase = 2 * math.pi * frequency * time
    difference = amplitude * np.sin(phase)
    slope = amplitude * 2 * math.pi * frequency * np.cos(phase)
    return convert(params, common_mode + difference / 2, common_mode - difference / 2, slope / 2, -slope / 2,
                   code, random)
