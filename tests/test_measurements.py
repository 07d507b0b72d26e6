import numpy as np
import pytest

from sar10 import rampfit, tripsearch

LSB = 2.0 / 1024


def test_threshold_finds_a_known_trip_point():
    trip = 1.234e-3
    found = tripsearch.threshold(lambda v: int(v > trip), -0.04, 0.04, 20e-6)
    assert abs(found - trip) <= 20e-6


def test_threshold_of_a_negative_trip_point_keeps_its_sign():
    trip = -7.5e-3
    found = tripsearch.threshold(lambda v: int(v > trip), -0.04, 0.04, 20e-6)
    assert abs(found - trip) <= 20e-6


@pytest.mark.parametrize("trip", [2.345e-3, -0.61e-3])
def test_bracket_ends_on_the_last_zero_and_the_last_one(trip):
    seen = {}

    def decide(volts):
        seen[volts] = int(volts > trip)
        return seen[volts]

    low, high = tripsearch.bracket(decide, -0.004, 0.004, 20e-6)
    assert seen[low] == 0 and seen[high] == 1
    assert low < trip <= high and high - low <= 20e-6


def test_threshold_of_an_inverted_decision_fails():
    with pytest.raises(ValueError):
        tripsearch.threshold(lambda v: int(v < 0.0), -0.04, 0.04, 20e-6)


def test_threshold_outside_the_bracket_fails():
    with pytest.raises(ValueError):
        tripsearch.threshold(lambda v: int(v > 0.05), -0.04, 0.04, 20e-6)


@pytest.mark.parametrize("bad", [2, None, 0.5])
def test_threshold_of_a_garbled_decision_fails(bad):
    with pytest.raises(ValueError):
        tripsearch.threshold(lambda v: bad, -0.04, 0.04, 20e-6)


@pytest.mark.parametrize("low, high, resolution", [(0.04, -0.04, 1e-5), (-0.04, 0.04, 0.0), (float("nan"), 0.04, 1e-5)])
def test_threshold_rejects_a_bad_bracket(low, high, resolution):
    with pytest.raises(ValueError):
        tripsearch.threshold(lambda v: int(v > 0), low, high, resolution)


RAMP = np.linspace(-0.985, 0.985, 16)


def test_ideal_converter_fits_within_half_an_lsb_with_no_gain_or_offset_error():
    fit = rampfit.fit(RAMP, rampfit.ideal_code(RAMP))
    assert fit.max_error_lsb <= 0.5 + 1e-9
    assert abs(fit.gain_error_pct) < 0.1
    assert abs(fit.offset_error_lsb) < 0.5


def test_ideal_code_transitions_at_multiples_of_an_lsb():
    assert list(rampfit.ideal_code([-1.0, -1.0 + 0.999 * LSB, -1.0 + 1.001 * LSB, -0.5 * LSB, 0.5 * LSB, 0.999999])) == [
        0, 0, 1, 511, 512, 1023]


@pytest.mark.parametrize("gain, offset", [(1.008, 2.0), (0.98, -4.0)])
def test_gain_and_offset_errors_are_recovered_with_their_signs(gain, offset):
    codes = np.floor((RAMP * gain + 1.0) / LSB + offset)
    fit = rampfit.fit(RAMP, codes)
    assert fit.gain_error_pct == pytest.approx((gain - 1) * 100, abs=0.1)
    assert fit.offset_error_lsb == pytest.approx(offset, abs=0.6)
    assert fit.max_error_lsb <= 0.6


@pytest.mark.parametrize("index", [2, 13])
def test_one_wrong_code_is_the_worst_wherever_it_lies(index):
    codes = rampfit.ideal_code(RAMP).astype(float)
    codes[index] += 5
    fit = rampfit.fit(RAMP, codes)
    assert int(np.argmax(np.abs(fit.errors_lsb))) == index
    assert 3.5 < fit.max_error_lsb < 5.0


@pytest.mark.parametrize(
    "inputs, codes",
    [
        (RAMP[:10], rampfit.ideal_code(RAMP)),
        (RAMP[:2], rampfit.ideal_code(RAMP[:2])),
        (np.where(RAMP > 0, np.nan, RAMP), rampfit.ideal_code(RAMP)),
        (RAMP, rampfit.ideal_code(RAMP) + 0.5),
        (RAMP, rampfit.ideal_code(RAMP) - 600),
        (RAMP, rampfit.ideal_code(RAMP) + 600),
        (np.full(16, 0.1), np.full(16, 563)),
    ],
)
def test_garbled_ramp_fails(inputs, codes):
    with pytest.raises(ValueError):
        rampfit.fit(inputs, codes)
