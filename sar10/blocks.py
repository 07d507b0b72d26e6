"""Short block simulations that give the behavioural model its parameters, at the corner and seed of the run.

Each runs its blocks through signoff's header and netlist in the run folder, in one ngspice session, so every
analysis of a deck sees the same mismatch draw.
"""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sar10 import model, noise, trim
from sar10.spice import Session, SimulationError, environment, parse_value
from sar10.testbench import (PERIOD, WINDOW_SEARCH, comparator_body, latch_nets, open_session, save_line,
                             trim_lines)

# one frequency for every capacitance: the drivers' and switches' resistances are far below the plates' reactance
FREQUENCY = 1e6
COMMON_MODE = 0.5

# the ramp and pin load of the conversion benches
SOURCE_OHMS = 1e3
PIN_FARADS = 2e-12


def capacitances(session: Session, sources: list[str]) -> dict[str, float]:
    """Capacitance that one ac analysis sees through each voltage source (its ac current over j 2 pi f)."""
    session.command(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    found = {}
    for source in sources:
        session.command(f"let farads = abs(imag(i({source}))) / (2 * pi * {FREQUENCY:g})")
        found[source] = parse_value(session.command("print farads"), "farads")
    return found


def dac_controls(side: str) -> list[str]:
    return [f"vc{side}{name} c{side}{name} 0 dc {{vdd}}" for name in model.PLATES]


def dac_body() -> list[str]:
    """Both capacitor DACs, each top plate on its own source and each reference on its own, converting (input and
    top-plate switches open) with every bottom plate at vss; the controls are the plates' complemented bits."""
    lines = ["vss vss 0 0", "vdd vdd 0 {vdd}", "vs_in s_in 0 0", "vs_top s_top 0 0", f"vcm vcm 0 {COMMON_MODE}"]
    for side in ("p", "n"):
        controls = " ".join(f"c{side}{name}" for name in model.PLATES)
        lines += [
            f"vtop{side} top{side} 0 dc {COMMON_MODE} ac 0",
            f"vbus{side} bus{side} 0 dc {COMMON_MODE} ac 0",
            f"vref{side} vref{side} 0 dc {{vref}} ac 0",
            *dac_controls(side),
            f"xdac{side} top{side} bus{side} vcm s_in s_top {controls} vref{side} vdd vss cdac",
        ]
    return lines


@dataclass
class DacFigures:
    weights: dict[str, np.ndarray]
    dummy: dict[str, float]
    parasitic: dict[str, float]


def dac_weights() -> DacFigures:
    """Each bottom plate's capacitance to its top plate (the plate alone at vref, ac on that side's reference),
    the dummy's (every plate on the bus while tracking, less the others) and the top plate's remainder (ac on the
    top plate while converting, less every plate)."""
    # direct newton never converges from zero here, and gmin stepping does, so the first is skipped
    session, env = open_session("weights", dac_body() + [".option noopiter"])
    vdd = float(env["SIGNOFF_VDD"])
    weights = {"p": np.zeros(len(model.PLATES)), "n": np.zeros(len(model.PLATES))}
    try:
        for side in ("p", "n"):
            session.command(f"alter @vref{side}[acmag] = 1")
        for index, name in enumerate(model.PLATES):
            for side in ("p", "n"):
                session.alter(f"vc{side}{name}", 0.0)
            both = capacitances(session, ["vtopp", "vtopn"])
            for side in ("p", "n"):
                weights[side][index] = both[f"vtop{side}"]
            for side in ("p", "n"):
                session.alter(f"vc{side}{name}", vdd)
        for side in ("p", "n"):
            session.command(f"alter @vref{side}[acmag] = 0")

        # every plate on the bus
        session.alter("vs_in", vdd)
        for side in ("p", "n"):
            session.command(f"alter @vbus{side}[acmag] = 1")
        both = capacitances(session, ["vtopp", "vtopn"])
        tracking = {side: both[f"vtop{side}"] for side in ("p", "n")}
        for side in ("p", "n"):
            session.command(f"alter @vbus{side}[acmag] = 0")
        session.alter("vs_in", 0.0)

        # the whole top plate while converting
        for side in ("p", "n"):
            session.command(f"alter @vtop{side}[acmag] = 1")
        both = capacitances(session, ["vtopp", "vtopn"])
        whole = {side: both[f"vtop{side}"] for side in ("p", "n")}
    finally:
        session.close()

    dummy = {side: tracking[side] - weights[side].sum() for side in ("p", "n")}
    parasitic = {side: whole[side] - tracking[side] for side in ("p", "n")}
    for side in ("p", "n"):
        if not dummy[side] > 0 or not parasitic[side] >= 0:
            raise SimulationError(f"side {side}: dummy {dummy[side]!r} F, parasitic {parasitic[side]!r} F")
    return DacFigures(weights, dummy, parasitic)


# tracking run: the pin ramps across the input range, up and then down, at about five times the full-scale
# sine's steepest slope, and 0.2 V beyond it, so the lag has settled to 1e-3 at slow (85 ns) where it is read
RAMP_LOW = -0.2
RAMP_HIGH = 1.2
RAMP_TIME = 4.8e-6
HOLD_TIME = 0.4e-6
# the bootstrap capacitor charges while s_in is low
CHARGE_TIME = 0.2e-6
LAG_LEVELS = np.linspace(0.0, 1.0, 11)


def tracking_body() -> list[str]:
    """One side's sampling network tracking: a 1 kohm source and the pin's load, the bootstrapped switch, and the
    capacitor DAC with its input switches closed and its top plate held at vcm by its own switch."""
    start = HOLD_TIME
    top = start + RAMP_TIME
    down = top + HOLD_TIME
    bottom = down + RAMP_TIME
    controls = " ".join(f"c{name}" for name in model.PLATES)
    plates = " ".join(f"v(xdac.plate{name})" for name in model.PLATES)
    return [
        "vss vss 0 0",
        "vdd vdd 0 {vdd}",
        "vref vref 0 {vref}",
        f"vcm vcm 0 {COMMON_MODE}",
        f"vs_in s_in_source 0 pwl(0 0 {CHARGE_TIME:.4e} 0 {CHARGE_TIME + 1e-9:.4e} {{vdd}})",
        "rs_in s_in_source s_in 1k",
        "vs_top s_top 0 {vdd}",
        *[f"vc{name} c{name} 0 dc {{vdd*{1 - bit}}}" for name, bit in zip(model.PLATES, model.MID)],
        f"vsource source 0 pwl(0 {RAMP_LOW} {start:.4e} {RAMP_LOW} {top:.4e} {RAMP_HIGH} {down:.4e} {RAMP_HIGH} "
        f"{bottom:.4e} {RAMP_LOW})",
        f"rsource source pin {SOURCE_OHMS:g}",
        f"cpin pin 0 {PIN_FARADS:g}",
        "xswitch pin bus s_in vdd vss bootswitch",
        f"xdac top bus vcm s_in s_top {controls} vref vdd vss cdac",
        f".save v(source) v(top) v(xdac.plate_dummy) {plates}",
        f".tran 20n {bottom + 0.1e-6:.4e} 0 20n",
    ]


@dataclass
class LagFigures:
    levels: np.ndarray
    tau: np.ndarray
    # what the held charge misses at rest, the mean of both ramps, at each level
    static: np.ndarray


def tracking_lag() -> LagFigures:
    """tau(v) = R(v) C of the sampling network: the pin level that the top plate's charge holds lags the source
    by tau dv/dt on the ramp, measured at each level on the way up and on the way down, so what is not lag (a
    leak) cancels."""
    session, env = open_session("tracking", tracking_body())
    folder = Path(env["SIGNOFF_DIR"])
    table = folder / "tracking.data"
    names = ["v(source)", "v(top)", "v(xdac.plate_dummy)", *[f"v(xdac.plate{name})" for name in model.PLATES]]
    try:
        session.command("run")
        session.command(f"wrdata {table.name} " + " ".join(names))
    finally:
        session.close()
    data = np.loadtxt(table)
    if data.ndim != 2 or data.shape[1] != 2 * len(names) or len(data) < 100:
        raise SimulationError(f"{table} has shape {data.shape}, expected {2 * len(names)} columns")
    time = data[:, 0]
    column = [data[:, 2 * index + 1] for index in range(len(names))]
    source, top, dummy, plates = column[0], column[1], column[2], column[3:]

    # the pin level that the charge on the array stands for
    units = np.array([model.UNITS[name] for name in model.PLATES], dtype=float)
    charge = sum(unit * (plate - top) for unit, plate in zip(units, plates)) + (dummy - top)
    held = COMMON_MODE + charge / (units.sum() + 1)
    return ramp_lag(time, source, held, LAG_LEVELS, RAMP_LOW, RAMP_HIGH, HOLD_TIME, RAMP_TIME)


def ramp_lag(time: np.ndarray, source: np.ndarray, held: np.ndarray, levels: np.ndarray, low: float,
             high: float, hold: float, ramp: float) -> LagFigures:
    """tau at each level from a record that rests at low, ramps to high over ramp from hold, rests for hold and
    ramps back: held lags source by tau dv/dt on either ramp, while a static error has one sign on both."""
    time, source, held = (np.asarray(x, dtype=float) for x in (time, source, held))
    if not (time.shape == source.shape == held.shape) or time.ndim != 1:
        raise SimulationError("time, source and held differ in shape")
    if not (np.all(np.isfinite(source)) and np.all(np.isfinite(held))) or np.any(np.diff(time) <= 0):
        raise SimulationError("the tracking record is not finite or its time does not rise")
    lag = source - held
    slope = (high - low) / ramp
    rising = (time > hold) & (time < hold + ramp)
    falling = (time > 2 * hold + ramp) & (time < 2 * hold + 2 * ramp)
    if np.count_nonzero(rising) < 20 or np.count_nonzero(falling) < 20:
        raise SimulationError("the tracking record holds too few points on its ramps")
    spans = (source[rising].min(), source[rising].max(), source[falling].min(), source[falling].max())
    if min(spans[0], spans[2]) > levels.min() or max(spans[1], spans[3]) < levels.max():
        raise SimulationError(f"the ramps ({spans}) do not span the levels {levels.min()}..{levels.max()} V")
    up = np.interp(levels, source[rising], lag[rising])
    order = np.argsort(source[falling])
    down = np.interp(levels, source[falling][order], lag[falling][order])
    tau = (up - down) / (2 * slope)
    if not np.all(np.isfinite(tau)) or np.any(tau <= 0):
        raise SimulationError(f"tracking lag not positive at every level: {tau!r}")
    return LagFigures(np.asarray(levels, dtype=float).copy(), tau, 0.5 * (up + down))


def trim_body() -> list[str]:
    """The trim DAC on the pins, as it comes first in the comparator's deck, so both decks draw it alike."""
    return ["vss vss 0 0", "vdd vdd 0 {vdd}", "vref vref 0 {vref}",
            *trim_lines(0),
            "xdac trim5 trim4 trim3 trim2 trim1 trim0 vtrp vtrn vcm vref vdd vss trimdac"]


def set_code(session: Session, code: int, vdd: float) -> None:
    for bit in range(trim.BITS):
        session.alter(f"vtrim{bit}", vdd * ((code >> bit) & 1))


def trim_voltages() -> np.ndarray:
    """vtrp - vtrn at every code, from a dc sweep of the code on the trim DAC's pins (each point starts from the
    last one's solution, where separate operating points would each need gmin stepping)."""
    body = [line for line in trim_body() if not line.startswith(("vtrim", "rtrim"))]
    for bit in range(trim.BITS):
        level = f"floor(v(code)/{1 << bit}+0.01)-2*floor(v(code)/{2 << bit}+0.01)"
        body += [f"btrim{bit} trim{bit}_source 0 v={{vdd}}*({level})", f"rtrim{bit} trim{bit}_source trim{bit} 1k"]
    # the string's nodes can meet a singular matrix on the way to a solution without a shunt; at the run's reltol of
    # 1e-4 each tap would be solved only to about 50 uV, a twentieth of a step
    body += ["vcode code 0 0", ".option rshunt=1e12 reltol=1e-7"]
    session, env = open_session("trimcodes", body)
    try:
        session.command(f"dc vcode 0 {trim.CODES - 1} 1")
        session.command("let trim_volts = v(vtrp) - v(vtrn)")
        lines = session.command("print trim_volts")
    finally:
        session.close()
    volts = np.array([float(match.group(1)) for line in lines
                      if (match := re.match(r"^\s*\d+\s+[-+0-9.eE]+\s+([-+0-9.eE]+)\s*$", line))])
    if len(volts) != trim.CODES:
        raise SimulationError(f"{len(volts)} trim voltages from the sweep, expected {trim.CODES}")
    if np.any(np.diff(volts) <= 0):
        raise SimulationError("the trim voltage does not rise with every code")
    return volts


@dataclass
class ComparatorFigures:
    trim_volts: np.ndarray  # vtrp - vtrn at each code, from the trim DAC's deck
    offset: float  # untrimmed: the trip point that a zero trim voltage would leave
    gain: float  # trip point moved against each volt of trim
    measured: dict[int, float]  # trip point at each code simulated in the comparator's deck
    pregain: float  # the integration's, input-referred
    window: float  # integration time (s)

    @property
    def trip_points(self) -> np.ndarray:
        trips = self.offset - self.gain * self.trim_volts
        for code, trip in self.measured.items():
            trips[code] = trip
        return trips


def unbalance(session: Session, nets: dict[str, str]) -> tuple[float, float]:
    """ln - lp and vtrp - vtrn at an operating point."""
    session.command("op")
    session.command(f"let unbalance = v({nets['ln']}) - v({nets['lp']})")
    session.command("let trim_volts = v(vtrp) - v(vtrn)")
    return (parse_value(session.command("print unbalance"), "unbalance"),
            parse_value(session.command("print trim_volts"), "trim_volts"))


# input step for the reset state's sensitivity, well inside its linear range
PROBE = 0.5e-3


@dataclass
class Integration:
    rise: float  # what ln - lp gains over the window (V)
    window: float  # from the reset's fall to the tail's return (s)
    trim_volts: float


def integration(code: int, nets: dict[str, str]) -> Integration:
    """The comparator's first integration window from an operating point at code code with shorted inputs, from
    the reset's fall to the tail's return through half the supply, as the noise bench takes it: what ln - lp
    stands at when it closes is the residual offset times the pre-gain."""
    # the tail's control sits beside the window node, in the latch's instance or flat in the extraction
    tail = nets["window"][: -len("window")] + "tailon"
    body = [line for line in comparator_body() if not line.startswith(("vtrim", "rtrim"))]
    session, env = open_session(f"integration{code}", trim_lines(code) + body + [save_line(nets), f".save v({tail})"])
    vdd = float(env["SIGNOFF_VDD"])
    try:
        falling = PERIOD / 2
        session.run_until(falling + WINDOW_SEARCH)
        opened = session.crossing_time(f"v({nets['reset']})", vdd / 2, "fall", falling, falling + WINDOW_SEARCH)
        closed = session.crossing_time(f"v({tail})", vdd / 2, "rise", opened, falling + WINDOW_SEARCH)
        rise = session.value_at(f"v({nets['ln']})", closed) - session.value_at(f"v({nets['lp']})", closed)
        volts = session.value_at("v(vtrp)", falling) - session.value_at("v(vtrn)", falling)
    finally:
        session.close()
    return Integration(rise, closed - opened, volts)


def comparator_trips(volts: np.ndarray) -> ComparatorFigures:
    """Trip point of the comparator among its neighbours, in the deck of the trim benches, at every code.

    Operating points in reset give the trim gain, the ratio of the latch nodes' unbalance to the trim voltage and
    to the input, and the codes about the reset state's balance. That balance is not the trip point: the latch
    pair's mismatch moves it by its weight in reset, not over the pre-gain. The trip point comes from the first
    integration window at those two codes, where the latch nodes' difference is the residual times the
    pre-gain. volts, the trim DAC's voltage at every code from its own deck, places the other codes."""
    nets = latch_nets(Path(environment()["SIGNOFF_NETLIST"]).read_text(), "xcomp")
    body = [line for line in comparator_body() if not line.startswith(".tran")] + [save_line(nets)]
    session, env = open_session("comparator", body)
    vdd = float(env["SIGNOFF_VDD"])
    middle = trim.CODES // 2
    try:
        set_code(session, middle, vdd)
        level, trim_middle = unbalance(session, nets)
        ends = []
        for volts_in in (PROBE, -PROBE):
            session.alter("vinp", volts_in / 2)
            session.alter("vinn", -volts_in / 2)
            ends.append(unbalance(session, nets)[0])
        session.alter("vinp", 0.0)
        session.alter("vinn", 0.0)
        set_code(session, middle + 1, vdd)
        level_next, trim_next = unbalance(session, nets)
    finally:
        session.close()
    sensitivity = (ends[0] - ends[1]) / (2 * PROBE)
    if not sensitivity > 0:
        raise SimulationError(f"ln - lp does not rise with the input: {sensitivity!r} V/V")
    gain = (level_next - level) / (trim_next - trim_middle) / sensitivity
    if not 0.5 < gain < 1.5:
        raise SimulationError(f"trim gain {gain!r} is far from the correction pair's one to one")

    # the two codes about the reset state's balance
    predicted = -level / sensitivity - gain * (volts - trim_middle)
    below = int(np.clip(np.searchsorted(-predicted, 0.0) - 1, 0, trim.CODES - 2))
    low, high = integration(below, nets), integration(below + 1, nets)
    offset, pregain = trimmed_offset(low, high, gain)
    trips = {below: offset - gain * low.trim_volts, below + 1: offset - gain * high.trim_volts}
    return ComparatorFigures(volts, offset, float(gain), trips, pregain, 0.5 * (low.window + high.window))


def trimmed_offset(low: Integration, high: Integration, gain: float) -> tuple[float, float]:
    """The untrimmed offset and the input-referred pre-gain from the integration at two codes: the rise is zero at
    the trim voltage that cancels the offset, and the offset is that voltage times the trim gain."""
    step = high.trim_volts - low.trim_volts
    if not step > 0 or not high.rise > low.rise:
        raise SimulationError(f"the integration rise ({low.rise!r}, {high.rise!r} V) does not grow with the trim "
                              f"voltage ({low.trim_volts!r}, {high.trim_volts!r} V)")
    balanced = low.trim_volts - low.rise * step / (high.rise - low.rise)
    return float(gain * balanced), float((high.rise - low.rise) / (gain * step))


NOISE_HOLD = 0.3
NOISE_START = 100.0
NOISE_STOP = 10e9
NOISE_POINTS_PER_DECADE = 10


def noise_body() -> list[str]:
    """The noise bench's held preamp (its schematic, as there: the drawn comparator is one flat cell) on the trim
    DAC at mid code and the top-plate switches holding its inputs at vcm, the ac input in series at their far
    side; sensep - sensen is the differential current into the held latch nodes."""
    preamp = Path("blocks/preamp.spice").resolve()
    return [
        f".include {preamp}",
        "vss vss 0 0", "vsup vdd 0 {vdd}", "vsupx vddx 0 {vdd}", "vref vref 0 {vref}", "ibiasn vddx ibiasn {ibias}",
        *trim_lines(),
        "xtrim trim5 trim4 trim3 trim2 trim1 trim0 vtrp vtrn vcm vref vddx vss trimdac",
        "vtop s_tops 0 {vdd}", "rtop s_tops s_top 1k",
        "vinp vcmp vcm dc 0 ac 0.5", "vinn vcmn vcm dc 0 ac -0.5",
        "xswitchp inp vcmp s_top vddx vss cdac_topswitch", "xswitchn inn vcmn s_top vddx vss cdac_topswitch",
        "xplatep inp vss cap_cmim w=46u l=46u", "xplaten inn vss cap_cmim w=46u l=46u",
        "xpre inp inn vtrp vtrn lpn lnn ibiasn vdd vss preamp",
        f"vholdp lpn 0 {NOISE_HOLD}", f"vholdn lnn 0 {NOISE_HOLD}",
        "hsensep sensep 0 vholdp 1", "hsensen sensen 0 vholdn 1",
    ]


@dataclass
class NoiseFigures:
    noise: float  # V rms, input-referred
    preamp: float
    latch: float
    gm: float


def comparator_noise(window: float, pregain: float) -> NoiseFigures:
    """A cheaper estimate than the noise bench's, by its method with two parts left out: the differential current
    noise that .noise gives into the preamp's held latch nodes (trim DAC included) is weighted by the integration
    window alone, without the regeneration's roll-off, and referred to the input by the low-frequency
    transconductance; (n + 2) kT/C_L over the pre-gain squared is added, with C_L = gm t_int / pregain of a
    linear integration. t_int and the pre-gain come from the comparator's integration runs. Leaving the
    regeneration out reads high, by about 7 % at the three corners."""
    session, env = open_session("noise", noise_body())
    folder = Path(env["SIGNOFF_DIR"])
    try:
        session.command("ac lin 1 1k 1k")
        session.command("let gm = mag(v(sensep) - v(sensen))")
        gm = parse_value(session.command("print gm"), "gm")
        session.command(f"noise v(sensep, sensen) vinp dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}")
        session.command("setplot previous")
        session.command("wrdata noise_density.txt onoise_spectrum")
    finally:
        session.close()
    if not gm > 0:
        raise SimulationError(f"transconductance {gm!r} S")
    frequency, density = noise.read_density(folder / "noise_density.txt")
    preamp = noise.weighted_current(frequency, density, window, 0.0) / gm**2
    c_l = gm * window / pregain
    latch = noise.latch_variance(c_l, pregain, NFACTOR, environment_temperature() + 273.15)
    return NoiseFigures(math.sqrt(preamp + latch), math.sqrt(preamp), math.sqrt(latch), gm)


# the latch pair's slope factor, as in the noise bench
NFACTOR = 1.4


def environment_temperature() -> float:
    celsius = os.environ.get("SIGNOFF_TEMP")
    if celsius is None:
        raise SimulationError("SIGNOFF_TEMP unset")
    return float(celsius)


@dataclass
class Characterisation:
    params: model.Parameters
    dac: DacFigures
    lag: LagFigures
    comparator: ComparatorFigures
    noise: NoiseFigures


def characterise() -> Characterisation:
    """Every block simulation of the model, at the run's corner and seed."""
    env = environment()
    dac = dac_weights()
    lag = tracking_lag()
    comparator = comparator_trips(trim_voltages())
    estimate = comparator_noise(comparator.window, comparator.pregain)
    vref = float(env["SIGNOFF_VREF"])
    params = model.Parameters(
        weights_p=dac.weights["p"], weights_n=dac.weights["n"], dummy_p=dac.dummy["p"], dummy_n=dac.dummy["n"],
        parasitic_p=dac.parasitic["p"], parasitic_n=dac.parasitic["n"], tau_levels=lag.levels,
        tau_values=lag.tau, trip_points=comparator.trip_points, comparator_noise=estimate.noise, vref=vref,
        vcm=vref / 2, kelvin=environment_temperature() + 273.15)
    return Characterisation(params, dac, lag, comparator, estimate)
