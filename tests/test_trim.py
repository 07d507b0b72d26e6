import math

import numpy as np
import pytest

from sar10 import trim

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
