import numpy as np
import pytest

from sar10.spice import SimulationError
from sar10 import testbench
from sar10.testbench import TRTOL_ATTEMPTS, attempts

STOP = "'resume': doAnalyses: TRAN:  Timestep too small; time = 6.253e-07, timestep = 2.5e-20: trouble with node \"ibias\""


def test_first_attempt_uses_the_configuration():
    seen = []
    assert attempts(lambda trtol: seen.append(trtol) or 1.5) == 1.5
    assert seen == [None]


def test_a_timestep_stop_is_retried_tighter_and_printed(capsys):
    seen = []

    def measure(trtol):
        seen.append(trtol)
        if len(seen) == 1:
            raise SimulationError(STOP)
        return 2.0

    assert attempts(measure) == 2.0
    assert seen == [None, 3]
    assert "attempt 1 stopped" in capsys.readouterr().out


def test_other_errors_are_not_retried():
    seen = []

    def measure(trtol):
        seen.append(trtol)
        raise SimulationError("no threshold within +-0.008 V at code 15")

    with pytest.raises(SimulationError, match="no threshold"):
        attempts(measure)
    assert seen == [None]


def test_the_last_stop_is_raised():
    seen = []

    def measure(trtol):
        seen.append(trtol)
        raise SimulationError(STOP)

    with pytest.raises(SimulationError, match="Timestep too small"):
        attempts(measure)
    assert seen == list(TRTOL_ATTEMPTS)


def clock_points():
    """The clock source's corners as (time, level) at vdd = 1, and its repeat time."""
    lines = testbench.clock_lines()
    source = " ".join(line.lstrip("+") for line in lines[:-2]).replace("{vdd}", "1")
    inside = source[source.index("pwl(") + 4:source.index(")")].split()
    points = [(float(inside[index]), float(inside[index + 1])) for index in range(0, len(inside), 2)]
    return points, float(source.split("r=")[1])


def clock_level(time):
    points, repeat = clock_points()
    last = points[-1][0]
    if time > last:
        time = repeat + (time - repeat) % (last - repeat)
    times, levels = zip(*points)
    return float(np.interp(time, times, levels))


def pulse_level(time):
    # the old PULSE source: high, falling at half a period, rising at each period's start, 1 ns edges
    period, edge = testbench.PERIOD, testbench.EDGE
    if time < period / 2:
        return 1.0
    phase = (time - period / 2) % period
    if phase < edge:
        return 1 - phase / edge
    if phase < period / 2:
        return 0.0
    if phase < period / 2 + edge:
        return (phase - period / 2) / edge
    return 1.0


@pytest.mark.parametrize("cycle", [0, 1, 7, 2399])
def test_clock_has_the_pulse_edges_in_every_cycle(cycle):
    period = testbench.PERIOD
    offsets = np.concatenate([np.linspace(-2e-9, 3e-9, 51), period / 2 + np.linspace(-2e-9, 3e-9, 51)])
    for offset in offsets:
        time = cycle * period + offset
        if time >= 0:
            assert clock_level(time) == pytest.approx(pulse_level(time), abs=1e-6)


def test_clock_period_starts_in_the_high_phase_away_from_an_edge():
    points, repeat = clock_points()
    assert points[-1][0] - repeat == pytest.approx(testbench.PERIOD, rel=1e-12)
    phase = repeat % testbench.PERIOD
    assert clock_level(repeat) == 1.0
    assert testbench.EDGE + 10e-9 < phase < testbench.PERIOD / 2 - 10e-9


def test_clock_has_breakpoints_through_the_decision():
    points, _ = clock_points()
    falling = testbench.PERIOD / 2 + testbench.EDGE
    after = [time - falling for time, _ in points if falling < time < falling + 20e-9]
    assert np.allclose(np.diff([0.0, *after]), 0.5e-9)
    assert after[-1] == pytest.approx(12e-9)
