import math
import re

import numpy as np
import pytest

from sar10 import testbench, trim
from sar10.spice import Session, SimulationError

STEP = 0.889e-3


class SyntheticPart:
    """A comparator with a known offset, trimmed 1:1 by a string of 0.889 mV steps centred between codes 31 and 32.

    After a code change the trim voltage settles with a lag of tau cycles, and a share of the step with a slower
    tail, as the string's common mode does; each decision may carry seeded Gaussian noise.
    """

    def __init__(self, offset, tau_cycles=0.0, noise=0.0, seed=1, tail_share=0.0, tail_cycles=1.0):
        self.offset = offset
        self.tau = tau_cycles
        self.tail_share = tail_share
        self.tail_tau = tail_cycles
        self.noise = noise
        self.random = np.random.default_rng(seed)
        self.target = self.volts(32)
        # what is still to settle, in the fast lag and in the tail
        self.fast = 0.0
        self.slow = 0.0
        self.log = []

    @property
    def applied(self):
        return self.target - self.fast - self.slow

    @staticmethod
    def volts(code):
        return (code - 31.5) * STEP

    def apply(self, code):
        self.log.append(("apply", code))
        step = self.volts(code) - self.target
        self.target = self.volts(code)
        self.fast += step * (1 - self.tail_share)
        self.slow += step * self.tail_share

    def advance(self, cycles):
        self.fast = 0.0 if self.tau == 0 else self.fast * math.exp(-cycles / self.tau)
        self.slow *= math.exp(-cycles / self.tail_tau)

    def wait(self, cycles):
        self.log.append(("wait", cycles))
        self.advance(cycles)

    def decisions(self, count):
        result = []
        for _ in range(count):
            self.advance(1)
            total = self.offset + self.applied + self.random.normal(0.0, self.noise)
            result.append(int(total > 0))
        return result

    def residual(self, code):
        return self.offset + self.volts(code)


# the trim DAC at slow after a 28 mV step: 2.7 % left after one cycle, and a 1 % tail of 0.9 us
SLOW_DAC = {"tau_cycles": 0.28, "tail_share": 0.01, "tail_cycles": 2.2}


def expected_code(offset):
    return min(max(math.floor(31.5 - offset / STEP), 0), 63)


@pytest.mark.parametrize("offset", [-20.3e-3, -10.05e-3, -0.2e-3, 0.3e-3, 7.77e-3, 24.1e-3])
def test_noiseless_search_lands_on_the_code_below_the_threshold(offset):
    part = SyntheticPart(offset)
    result = trim.search(part, count=1)
    assert result.code == expected_code(offset)
    assert -STEP < part.residual(result.code) <= 0


def test_offsets_of_either_sign_move_the_code_the_opposite_way():
    assert trim.search(SyntheticPart(+10e-3), count=1).code == 20
    assert trim.search(SyntheticPart(-10e-3), count=1).code == 42


def test_offsets_beyond_the_reach_pin_the_code_at_an_end():
    assert trim.search(SyntheticPart(+40e-3), count=1).code == 0
    assert trim.search(SyntheticPart(-40e-3), count=1).code == 63


def test_every_trial_waits_the_settle_count_before_deciding():
    part = SyntheticPart(3e-3)
    trim.search(part, count=4, settle_cycles=trim.SETTLE_CYCLES)
    waits = [value for kind, value in part.log if kind == "wait"]
    applies = [value for kind, value in part.log if kind == "apply"]
    assert waits and all(value == trim.SETTLE_CYCLES for value in waits)
    assert len(applies) == len(waits) + 1


def test_settle_wait_covers_the_filter_lag():
    # a decision goes wrong only near a trip point, so the code lands just outside the band below the threshold;
    # after three cycles by under 20 uV on this grid of dies, after one by more
    offsets = np.linspace(-25e-3, 25e-3, 401)
    for settle, good in ((trim.SETTLE_CYCLES, True), (1, False)):
        residuals = np.array(
            [SyntheticPart(o, **SLOW_DAC).residual(trim.search(SyntheticPart(o, **SLOW_DAC), count=1,
                                                                settle_cycles=settle).code) for o in offsets]
        )
        inside = np.all((residuals > -STEP - 20e-6) & (residuals <= 20e-6))
        assert inside == good


def test_counting_keeps_every_noisy_die_within_one_millivolt():
    random = np.random.default_rng(7)
    residuals = []
    for die in range(300):
        part = SyntheticPart(random.uniform(-25e-3, 25e-3), noise=0.27e-3, seed=die, **SLOW_DAC)
        result = trim.search(part, count=trim.TESTER_COUNT)
        residuals.append(part.residual(result.code))
    residuals = np.abs(residuals)
    assert residuals.max() < 1.0e-3
    assert np.mean(residuals) < 0.4e-3


def test_single_decisions_on_a_noisy_die_do_worse_than_counting():
    random = np.random.default_rng(7)
    single, counted = [], []
    for die in range(300):
        offset = random.uniform(-25e-3, 25e-3)
        part = SyntheticPart(offset, noise=0.27e-3, seed=die)
        single.append(abs(part.residual(trim.search(part, count=1).code)))
        part = SyntheticPart(offset, noise=0.27e-3, seed=die)
        counted.append(abs(part.residual(trim.search(part, count=trim.TESTER_COUNT).code)))
    assert max(single) > max(counted)


class ScriptedPart:
    """Returns fixed counts of ones for given codes, for the final choice between two neighbours."""

    def __init__(self, ones_by_code, count):
        self.ones = ones_by_code
        self.count = count
        self.code = None

    def apply(self, code):
        self.code = code

    def wait(self, cycles):
        pass

    def decisions(self, count):
        ones = self.ones(self.code)
        return [1] * ones + [0] * (count - ones)


@pytest.mark.parametrize("below, above, chosen", [(15, 31, 20), (1, 17, 21), (12, 19, 21), (12, 20, 20), (14, 18, 20)])
def test_final_choice_takes_the_neighbour_whose_count_is_nearer_half(below, above, chosen):
    # codes up to 20 give few ones, 21 and up many; the threshold lies between 20 and 21
    def ones(code):
        if code <= 19:
            return 0
        if code == 20:
            return below
        if code == 21:
            return above
        return 32

    result = trim.search(ScriptedPart(ones, 32), count=32)
    assert result.code == chosen
    assert result.counts[20] == below and result.counts[21] == above


class GarbledPart(SyntheticPart):
    def __init__(self, reply):
        super().__init__(0.0)
        self.reply = reply

    def decisions(self, count):
        return self.reply(count)


@pytest.mark.parametrize(
    "reply",
    [lambda count: [], lambda count: [1] * (count + 1), lambda count: [2] * count, lambda count: [None] * count],
)
def test_garbled_decisions_fail(reply):
    with pytest.raises(ValueError):
        trim.search(GarbledPart(reply), count=4)


def test_bad_settings_fail():
    with pytest.raises(ValueError):
        trim.search(SyntheticPart(0.0), count=0)
    with pytest.raises(ValueError):
        trim.search(SyntheticPart(0.0), count=1, settle_cycles=0)
    with pytest.raises(ValueError):
        trim.count_ones(SyntheticPart(0.0), 64, 1, 1)


def trip_of(part):
    # the input difference at which the part's decision turns at a code
    return lambda code: -part.residual(code)


@pytest.mark.parametrize("offset", [-20.3e-3, -10.05e-3, -0.2e-3, 0.3e-3, 7.77e-3, 24.1e-3, 0.4e-3, -0.5e-3])
def test_noiseless_choice_by_trip_point_leaves_at_most_half_a_step(offset):
    part = SyntheticPart(offset)
    result = trim.search(part, count=1, trip_point=trip_of(part))
    assert abs(part.residual(result.code)) <= STEP / 2
    assert result.trip_points[result.code] == pytest.approx(-part.residual(result.code))
    assert result.in_reach


@pytest.mark.parametrize("fraction, pick_upper", [(0.2, False), (0.8, True)])
def test_trip_point_choice_goes_either_way(fraction, pick_upper):
    # threshold a fraction of a step above code 20: the nearer neighbour is 20 for 0.2 and 21 for 0.8
    offset = -(20 - 31.5 + fraction) * STEP
    part = SyntheticPart(offset)
    result = trim.search(part, count=1, trip_point=trip_of(part))
    assert sorted(result.trip_points) == [20, 21]
    assert result.code == (21 if pick_upper else 20)


@pytest.mark.parametrize("offset, in_reach", [
    (+30e-3, False), (-30e-3, False),
    (+27.9e-3, True), (-27.9e-3, True),
    (+28.1e-3, False), (-28.1e-3, False),
])
def test_a_die_beyond_the_reach_is_reported(offset, in_reach):
    # the outermost codes sit 31.5 steps, 28.0 mV, from the centre
    part = SyntheticPart(offset)
    assert trim.search(part, count=1).in_reach is in_reach
    part = SyntheticPart(offset)
    assert trim.search(part, count=1, trip_point=trip_of(part)).in_reach is in_reach


def test_a_noisy_die_far_beyond_the_reach_is_reported_by_the_count():
    assert not trim.search(SyntheticPart(+30e-3, noise=0.27e-3), count=trim.TESTER_COUNT).in_reach
    assert not trim.search(SyntheticPart(-30e-3, noise=0.27e-3), count=trim.TESTER_COUNT).in_reach
    assert trim.search(SyntheticPart(-20e-3, noise=0.27e-3), count=trim.TESTER_COUNT).in_reach


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "0.1"])
def test_a_garbled_trip_point_fails(bad):
    with pytest.raises(ValueError):
        trim.search(SyntheticPart(3e-3), count=1, trip_point=lambda code: bad)


class WaveformSession:
    """Stands in for an ngspice session over stored waveforms: answers the crossing and value measurements that the
    integration probe asks for."""

    # the session's own crossing measurement, which sends its meas command to command() below
    crossing_time = Session.crossing_time

    def __init__(self, time, waves):
        self.time_points = time
        self.waves = waves
        self.count = 0
        self.time = time[-1]

    def command(self, text):
        match = re.match(r"meas tran (\w+) when v\((\S+)\)=(\S+) fall=1 from=(\S+) to=(\S+)$", text)
        name, net, level, start, stop = match.groups()
        level, start, stop = float(level), float(start), float(stop)
        wave = self.waves[net]
        for index in range(len(self.time_points) - 1):
            t0, t1 = self.time_points[index], self.time_points[index + 1]
            if t0 >= start and t1 <= stop and wave[index] > level >= wave[index + 1]:
                instant = t0 + (wave[index] - level) / (wave[index] - wave[index + 1]) * (t1 - t0)
                return [f"{name}  =  {instant:.9e}"]
        return [f"Error: measure  {name}  when(WHEN) : out of interval"]

    def value_at(self, expression, time):
        return float(np.interp(time, self.time_points, self.waves[expression[2:-1]]))


NETS = {"lp": "x.lp", "ln": "x.ln", "reset": "x.xlatch_reset", "window": "x.xlatch_window"}
VDD = 1.2
FALLING = 100e-9


def latch_waves(residual_rate, kick=0.4e-3, reset_falls=True):
    """Reset falls 1.5-1.9 ns after the clock edge and kicks ln - lp by -kick as it falls; the difference then grows
    at residual_rate (V/s) until the window closes at 5 ns, and regenerates after."""
    time = FALLING + np.linspace(0, 10e-9, 10001)
    after = time - FALLING
    fall = np.clip((after - 1.5e-9) / 0.4e-9, 0, 1) if reset_falls else np.zeros_like(after)
    reset = VDD * (1 - fall)
    window = VDD * (1 - np.clip((after - 4.5e-9) / 1e-9, 0, 1))
    released = 1.5e-9 + 0.4e-9 * (1 - testbench.RELEASE_LEVEL)
    integrated = residual_rate * np.clip(after - released, 0, 5e-9 - released)
    regenerated = 1e-3 * (np.exp(np.clip(after - 5e-9, 0, None) / 0.3e-9) - 1)
    difference = -kick * np.clip(fall / (1 - testbench.RELEASE_LEVEL), 0, 1) + integrated + regenerated
    return time, {"x.lp": 0.3 - difference / 2, "x.ln": 0.3 + difference / 2, "x.xlatch_reset": reset,
                  "x.xlatch_window": window}


@pytest.mark.parametrize("rate", [1e6, -1e6, 0.25e6])
def test_integration_rise_is_the_residual_ramp_over_the_window(rate):
    # released at 1.88 ns, closed at 5.0 ns: 3.12 ns of the ramp, none of the kick or the regeneration
    session = WaveformSession(*latch_waves(rate))
    rise = testbench.integration_rise(session, NETS, FALLING, VDD)
    assert rise == pytest.approx(rate * 3.12e-9, rel=2e-3, abs=2e-7)


def test_integration_rise_leaves_out_the_reset_kick():
    rises = [testbench.integration_rise(WaveformSession(*latch_waves(0.5e6, kick=kick)), NETS, FALLING, VDD)
             for kick in (0.0, 0.4e-3, -0.4e-3)]
    assert max(rises) - min(rises) < 1e-6


def test_integration_rise_keeps_the_nearer_code():
    # codes leaving -0.30 and +0.60 mV, and -0.60 and +0.30 mV, at one gain and one kick
    for residuals, kept in (((-0.30e-3, 0.60e-3), 0), ((-0.60e-3, 0.30e-3), 1)):
        rises = [testbench.integration_rise(WaveformSession(*latch_waves(r * 1e9)), NETS, FALLING, VDD)
                 for r in residuals]
        assert min(range(2), key=lambda index: abs(rises[index])) == kept


def test_integration_rise_without_a_reset_release_fails():
    session = WaveformSession(*latch_waves(1e6, reset_falls=False))
    with pytest.raises(SimulationError):
        testbench.integration_rise(session, NETS, FALLING, VDD)


EXTRACTED = """.subckt comparator inp inn vtrp vtrn clk cen ibias outp outn vdd vss
X17 lp xlatch_reset ln vss sg13_lv_nmos w=0.5u l=0.13u
X25 vdd xlatch_eval xlatch_window vdd sg13_lv_pmos w=0.3u l=0.13u
.ends
"""
SCHEMATIC = """.subckt latch lp ln clk cen outp outn vdd vss
xreset lp reset ln vss sg13_lv_nmos w=1u l=0.13u
.ends latch
.subckt comparator inp inn vtrp vtrn clk cen ibias outp outn vdd vss
xpreamp inp inn vtrp vtrn lp ln ibias vdd vss preamp
xlatch lp ln clk cen outp outn vdd vss latch
.ends comparator
"""


def test_latch_nets_follow_the_netlist():
    assert testbench.latch_nets(EXTRACTED, "xadc.xcomparator")["reset"] == "xadc.xcomparator.xlatch_reset"
    assert testbench.latch_nets(SCHEMATIC, "xcomp")["window"] == "xcomp.xlatch.window"
    assert testbench.latch_nets(SCHEMATIC, "xcomp")["lp"] == "xcomp.lp"


@pytest.mark.parametrize("netlist", ["", ".subckt trimdac a b\n.ends\n",
                                     ".subckt comparator a b\nxpreamp a b preamp\n.ends\n"])
def test_latch_nets_of_a_garbled_netlist_fail(netlist):
    with pytest.raises(SimulationError):
        testbench.latch_nets(netlist, "xcomp")
