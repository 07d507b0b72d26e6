import re
from pathlib import Path
from typing import Callable, TypeVar

from sar10 import trim, tripsearch
from sar10.spice import Session, SimulationError, environment, write_spiceinit

T = TypeVar("T")

PERIOD = 1 / 2.4e6
EDGE = 1e-9
# decisions are read this long before the rising edge that ends their cycle
READ_AHEAD = 5e-9


# flat corners in the clock, each a breakpoint that ngspice steps onto and restarts from with a short step: every
# 0.5 ns for 12 ns after each falling edge, through the latch's decision
BREAK_SPACING = 0.5e-9
DECISION_BREAKS = (0.0, 12e-9)
# and over the restoring latch's reset after each rising edge, or None: corners 14-48 ns after each rising edge
# gave the same four fast trim samples at 1.45 times the CPU, so none are set
RESET_BREAKS = None


def clock_lines(node: str = "clk") -> list[str]:
    """2.4 MHz clock, high (comparator reset) in the first half of each cycle, through 100 ohm and a wire.

    A PULSE source here can lose the breakpoint at an edge's end, so that one step crosses the whole edge; this
    repeating PWL has the same edges, and its period starts in the high phase, with no edge on its boundary."""
    start = PERIOD / 4
    falling = PERIOD / 2
    points = [(0.0, "{vdd}"), (start, "{vdd}"), (falling, "{vdd}"), (falling + EDGE, "0")]
    points += [(falling + EDGE + delay, "0") for delay in breaks(*DECISION_BREAKS)]
    points += [(PERIOD, "0"), (PERIOD + EDGE, "{vdd}")]
    if RESET_BREAKS is not None:
        points += [(PERIOD + EDGE + delay, "{vdd}") for delay in breaks(*RESET_BREAKS)]
    points.append((start + PERIOD, "{vdd}"))
    pairs = [f"{time:.12e} {level}" for time, level in points]
    rows = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return [
        f"vclock {node}_source 0 pwl(",
        *[f"+ {row}" for row in rows],
        f"+ ) r={start:.12e}",
        f"rclock {node}_source {node} 100",
        f"cclock {node} 0 50f",
    ]


def breaks(first: float, last: float) -> list[float]:
    """Delays from first to last, BREAK_SPACING apart, the zero delay left out (it is the edge's own corner)."""
    count = round((last - first) / BREAK_SPACING)
    return [first + index * BREAK_SPACING for index in range(count + 1) if first + index * BREAK_SPACING > 0]


def trim_lines(code: int = 32) -> list[str]:
    lines = []
    for bit in range(6):
        lines.append(f"vtrim{bit} trim{bit}_source 0 dc {{vdd*{(code >> bit) & 1}}}")
        lines.append(f"rtrim{bit} trim{bit}_source trim{bit} 1k")
    return lines


def open_session(name: str, body: list[str]) -> tuple[Session, dict]:
    """Write NAME.sp in the run folder around signoff's header and cells, and start ngspice on it.

    The simulator options are signoff's header's, from the configuration's [spice] table."""
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    write_spiceinit(folder)
    lines = [
        f"{name} bench",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        *body,
        ".end",
    ]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return Session(deck, folder, folder / f"{name}.ngspice.log"), env


class ClockedTester:
    """Drives the trim pins of a simulated part and reads one comparator decision each clock cycle."""

    def __init__(self, session: Session, vdd: float, output: str, start_cycle: int = 0):
        self.session = session
        self.vdd = vdd
        self.output = output
        self.cycle = start_cycle
        # the code on the trim pins and the cycle it was set in; None until the first apply
        self.code = None
        self.changed = start_cycle

    def advance(self, cycles: int) -> None:
        if cycles < 0:
            raise SimulationError(f"cannot wait {cycles} cycles")
        if cycles:
            self.cycle += cycles
            self.session.run_until(self.cycle * PERIOD)

    def apply(self, code: int) -> None:
        if code == self.code:
            return
        for bit in range(6):
            self.session.alter(f"vtrim{bit}", self.vdd * ((code >> bit) & 1))
        self.code = code
        self.changed = self.cycle

    def settle(self) -> None:
        """Wait until the applied code has stood for the procedure's settle wait."""
        self.advance(max(0, trim.SETTLE_CYCLES - (self.cycle - self.changed)))

    def wait(self, cycles: int) -> None:
        self.advance(cycles)

    def decisions(self, count: int) -> list[int]:
        first = self.cycle
        self.advance(count)
        result = []
        for cycle in range(first + 1, first + count + 1):
            level = self.session.value_at(f"v({self.output})", cycle * PERIOD - READ_AHEAD)
            result.append(1 if level > self.vdd / 2 else 0)
        return result


RESOLUTION = 20e-6


def comparator_body(trtol: float | None = None) -> list[str]:
    """The comparator among its neighbours in test mode: each input is a DAC top plate (the array's 3.2 pF as one
    cap_cmim) held at vcm by its own top-plate switch, the trim DAC on vtrp, vtrn and vcm, and the logic's input
    on the decision. The input difference is a source in series at each switch's far side."""
    return [
        "vss vss 0 0",
        "vdd vdd 0 {vdd}",
        "vref vref 0 {vref}",
        "ibias vdd ibias {ibias}",
        *clock_lines(),
        # the logic raises cen after reset, so the comparator's output latch starts set
        f"vcen cen_source 0 pwl(0 0 {PERIOD / 4:.4e} 0 {PERIOD / 4 + EDGE:.4e} {{vdd}})",
        "rcen cen_source cen 1k",
        *trim_lines(),
        "xdac trim5 trim4 trim3 trim2 trim1 trim0 vtrp vtrn vcm vref vdd vss trimdac",

        # top plates held at vcm
        "vtop s_top_source 0 {vdd}",
        "rtop s_top_source s_top 1k",
        "vinp vcmp vcm dc 0",
        "vinn vcmn vcm dc 0",
        "xswitchp inp vcmp s_top vdd vss cdac_topswitch",
        "xswitchn inn vcmn s_top vdd vss cdac_topswitch",
        "xplatep inp vss cap_cmim w=46u l=46u",
        "xplaten inn vss cap_cmim w=46u l=46u",

        "xcomp inp inn vtrp vtrn clk cen ibias outp outn vdd vss comparator",

        # next stage: wire and a logic input on each output
        "xwirep outp vss cparasitic c=5f",
        "xwiren outn vss cparasitic c=5f",
        "xloadp outp vss cap_cmim w=2u l=2u",
        "xloadn outn vss cap_cmim w=2u l=2u",

        ".save v(outp) v(vtrp) v(vtrn) v(inp) v(inn)",
        *([f".option trtol={trtol:g}"] if trtol is not None else []),
        ".tran 20n 1m",
    ]


# the comparator's own events that bound its integration window: its reset switch's gate falls past the switch's
# clock feedthrough, and its window node falls through half the supply as the tail turns on
RELEASE_LEVEL = 0.05
CLOSE_LEVEL = 0.5
# both lie within this time after the clock's falling edge at every corner
WINDOW_SEARCH = 20e-9


def latch_nets(netlist: str, comparator: str) -> dict[str, str]:
    """Names of the latch nodes and the window's bounding nets of the comparator instance at path comparator: in
    the extraction the latch's nets are flat in the comparator (xlatch_reset), in the schematic under its latch
    instance (xlatch.reset)."""
    body = re.search(r"^\.subckt\s+comparator\b(.*?)^\.ends", netlist, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if body is None:
        raise SimulationError("no comparator subcircuit in the netlist")
    if re.search(r"\sxlatch_reset\s", body.group(1), re.IGNORECASE):
        inner = f"{comparator}.xlatch_"
    elif re.search(r"^xlatch\s", body.group(1), re.IGNORECASE | re.MULTILINE):
        inner = f"{comparator}.xlatch."
    else:
        raise SimulationError("the comparator has neither a latch instance nor the extraction's latch nets")
    return {
        "lp": f"{comparator}.lp",
        "ln": f"{comparator}.ln",
        "reset": f"{inner}reset",
        "window": f"{inner}window",
    }


def save_line(nets: dict[str, str]) -> str:
    return ".save " + " ".join(f"v({name})" for name in nets.values())


def integration_rise(session: Session, nets: dict[str, str], falling: float, vdd: float) -> float:
    """What ln - lp gains over the comparator's integration window in the cycle whose clock fell at falling: from
    the release of its reset to the close of its window, so neither the reset nor the regeneration is in it. It is
    the residual offset times one gain for neighbouring trim codes."""
    released = session.crossing_time(f"v({nets['reset']})", RELEASE_LEVEL * vdd, "fall", falling,
                                     falling + WINDOW_SEARCH)
    closed = session.crossing_time(f"v({nets['window']})", CLOSE_LEVEL * vdd, "fall", released,
                                   falling + WINDOW_SEARCH)

    def difference(instant: float) -> float:
        return session.value_at(f"v({nets['ln']})", instant) - session.value_at(f"v({nets['lp']})", instant)

    return difference(closed) - difference(released)


# ngspice's truncation-error factor for each attempt: the configuration's (default 7), then tighter ones
TRTOL_ATTEMPTS = (None, 3, 1)


def attempts(measure: Callable[[float | None], T]) -> T:
    """measure(trtol) with the configuration's options; again with a tighter truncation check only when ngspice
    stopped with 'timestep too small', which it does at the latch's clock edges in some runs whatever the circuit's
    state (see the design failures). Each retry is printed; any other error, or the last attempt's, is raised."""
    for number, trtol in enumerate(TRTOL_ATTEMPTS, start=1):
        try:
            return measure(trtol)
        except SimulationError as error:
            if "timestep too small" not in str(error).lower() or number == len(TRTOL_ATTEMPTS):
                raise
            print(f"# attempt {number} stopped ({error}); again with trtol = {TRTOL_ATTEMPTS[number]}")
    raise AssertionError("unreachable")


class OffsetBench(ClockedTester):
    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        # plate difference at each trial's sampling instant, by the source setting that made it
        self.plates: dict[float, float] = {}
        # trip point and trim voltage of each code measured, in the order measured
        self.trips: dict[int, tuple[float, float]] = {}

    def differential(self, volts: float) -> int:
        self.session.alter("vinp", volts / 2)
        self.session.alter("vinn", -volts / 2)
        decision = self.decisions(1)[0]

        # the plates settle through the top-plate switches and may still carry part of the last step at slow, so
        # the trip point is taken from what the comparator saw when its clock fell
        instant = (self.cycle - 0.5) * PERIOD
        self.plates[volts] = self.session.value_at("v(inp)", instant) - self.session.value_at("v(inn)", instant)
        return decision

    def trim_voltage(self) -> float:
        instant = self.session.time - READ_AHEAD
        return self.session.value_at("v(vtrp)", instant) - self.session.value_at("v(vtrn)", instant)

    def threshold(self, code: int, spans: tuple[float, ...]) -> float:
        """Trip point at code, searched within each span in turn about a centre. The centre is zero for the first
        code, and for a later one the last trip point moved against the change of trim voltage, since a positive
        trim voltage acts like a positive input, one to one."""
        self.apply(code)
        self.settle()
        volts = self.trim_voltage()
        centre = 0.0
        if self.trips:
            last_trip, last_volts = list(self.trips.values())[-1]
            centre = last_trip - (volts - last_volts)
        for span in spans:
            try:
                low, high = tripsearch.bracket(self.differential, centre - span, centre + span, RESOLUTION)
            except ValueError:
                continue
            trip = 0.5 * (self.plates[low] + self.plates[high])
            self.trips[code] = (trip, volts)
            return trip
        raise SimulationError(f"no threshold within {centre:+.6f} +- {spans[-1]} V at code {code}")

    def shorted(self) -> None:
        self.session.alter("vinp", 0.0)
        self.session.alter("vinn", 0.0)
