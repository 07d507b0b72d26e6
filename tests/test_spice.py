import math
import shutil

import pytest

from sar10.spice import Session, SimulationError, parse_value

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

RC = """rc step
v1 a 0 dc 0
r1 a b 1k
c1 b 0 1n
.tran 10n 100u
.end
"""


def session(tmp_path, text):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    return Session(deck, tmp_path, tmp_path / "deck.log")


def test_paused_transient_follows_an_altered_source(tmp_path):
    rc = session(tmp_path, RC)
    try:
        rc.run_until(5e-6)
        assert abs(rc.value_at("v(b)", 4.9e-6)) < 1e-9
        rc.alter("v1", 1.0)
        rc.run_until(10e-6)
        assert rc.value_at("v(b)", 5.5e-6) == pytest.approx(1 - math.exp(-0.5), abs=5e-3)
        assert rc.value_at("v(b)", 9.9e-6) == pytest.approx(1 - math.exp(-4.9), abs=5e-3)
        assert rc.average("v(a)", 6e-6, 8e-6) == pytest.approx(1.0, abs=1e-6)
    finally:
        rc.close()


def test_a_probe_past_the_simulated_time_fails(tmp_path):
    rc = session(tmp_path, RC)
    try:
        rc.run_until(1e-6)
        with pytest.raises(SimulationError):
            rc.value_at("v(b)", 2e-6)
        with pytest.raises(SimulationError):
            rc.run_until(0.5e-6)
    finally:
        rc.close()


def test_a_deck_with_an_unknown_model_fails(tmp_path):
    with pytest.raises(SimulationError):
        broken = session(tmp_path, RC.replace("c1 b 0 1n", "x1 b 0 no_such_cell"))
        try:
            broken.run_until(1e-6)
        finally:
            broken.close()


def test_a_missing_vector_fails(tmp_path):
    rc = session(tmp_path, RC)
    try:
        rc.run_until(1e-6)
        with pytest.raises(SimulationError):
            rc.value_at("v(nowhere)", 0.5e-6)
    finally:
        rc.close()


@pytest.mark.parametrize("lines", [[], ["x = "], ["y = 1.0"], ["x = 1.0.0"], ["x = nan"]])
def test_garbled_or_missing_values_fail(lines):
    with pytest.raises((SimulationError, ValueError)):
        parse_value(lines, "x")


def test_a_value_is_read_by_its_name():
    assert parse_value(["noise", "y = 2", "x   =  -1.5e-03"], "x") == -1.5e-3
