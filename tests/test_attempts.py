import pytest

from sar10.spice import SimulationError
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
