import math

import numpy as np
import pytest

from sar10 import blocks, model, rampfit, sndr, trim
from sar10.spice import Session, SimulationError

UNIT = 6.3e-15
LSB = 2.0 / 1024
STEP = 0.9e-3


def differential(params, volts, slope=0.0, code=0, random=None):
    volts = np.asarray(volts, dtype=float)
    return model.convert(params, 0.5 + volts / 2, 0.5 - volts / 2, slope / 2, -slope / 2, code, random)


def sweep(low=-1.0, high=1.0):
    # a grid that never lands on a transition, which would tie
    return np.arange(low + LSB / 7, high, LSB / 5.3)


def test_ideal_weights_and_no_noise_make_an_ideal_quantiser():
    volts = sweep()
    assert np.array_equal(differential(model.ideal(), volts), rampfit.ideal_code(volts))


def test_the_msb_lower_half_one_unit_short_drops_code_512_and_lifts_every_code_above_it():
    # the unit is kept on the top plate, so each side samples on the same capacitance and only the step of the
    # first decision changes: 255 units for a 1, so one LSB more is left for the rest of the search
    short = model.ideal(UNIT)
    short.weights_p[model.PLATES.index("8l")] -= UNIT
    short.dummy_p += UNIT
    volts = sweep()
    moved = differential(short, volts) - differential(model.ideal(UNIT), volts)
    above = (volts > 0) & (volts < 1 - LSB)
    assert np.all(moved[volts < 0] == 0)
    assert np.all(moved[above] == 1)
    assert 512 not in differential(short, volts)


def test_the_last_pair_half_a_unit_short_moves_only_codes_with_its_bit():
    # pair 1 steps two LSB after the decision of bit 2; its p lower half short by half a unit, the half kept on the
    # top plate, leaves half an LSB more after each 1 in that cycle
    short = model.ideal(UNIT)
    short.weights_p[model.PLATES.index("1l")] -= UNIT / 2
    short.dummy_p += UNIT / 2
    volts = sweep()
    ideal = differential(model.ideal(UNIT), volts)
    moved = differential(short, volts) - ideal
    assert set(np.unique(moved)) == {0, 1}
    assert np.all(moved[(ideal >> 2) & 1 == 0] == 0)
    # the upper half of each of the codes 4, 5 and 6 of every eight reads one higher; 7 has no higher code left to
    # reach in the last two decisions, so 3/8 of those inputs move
    assert np.mean(moved[(ideal >> 2) & 1 == 1]) == pytest.approx(3 / 8, abs=0.01)
    assert np.all(moved[ideal % 8 == 7] == 0)


def test_a_top_plate_parasitic_alike_on_both_sides_leaves_the_codes():
    loaded = model.ideal(UNIT)
    loaded.parasitic_p = loaded.parasitic_n = 100 * UNIT
    volts = sweep()
    assert np.array_equal(differential(loaded, volts), differential(model.ideal(UNIT), volts))


def test_the_sampling_lag_holds_the_input_of_tau_earlier():
    lagged = model.ideal()
    lagged.tau_values = np.array([60e-9, 60e-9])
    slope = 2 * 0.985 / (180 / 2.4e6)
    volts = sweep(-0.9, 0.9)
    assert np.array_equal(differential(lagged, volts, slope), rampfit.ideal_code(volts - 60e-9 * slope))
    # falling, it reads high
    assert np.array_equal(differential(lagged, volts, -slope), rampfit.ideal_code(volts + 60e-9 * slope))


def test_the_lag_follows_the_pin_level():
    lagged = model.ideal()
    lagged.tau_levels = np.array([0.0, 0.5, 1.0])
    lagged.tau_values = np.array([0.0, 0.0, 100e-9])
    slope = 1e5
    # pin p at 0.75 V lags 50 ns, pin n at 0.25 V not at all
    held = model.sampled(lagged, np.array([0.75, 0.25]), np.array([slope, -slope]))
    assert held == pytest.approx([0.75 - 50e-9 * slope, 0.25])


def test_the_trip_point_after_trim_shifts_the_codes_by_it():
    offset = model.ideal()
    offset.trip_points = np.full(trim.CODES, 2.5 * LSB)
    volts = sweep(-0.5, 0.5)
    assert np.array_equal(differential(offset, volts), rampfit.ideal_code(volts - 2.5 * LSB))


def part(offset):
    params = model.ideal()
    volts = (np.arange(trim.CODES) - 31.5) * STEP
    params.trip_points = offset - volts
    return params


@pytest.mark.parametrize("offset", [-20.3e-3, -0.2e-3, 0.7e-3, 7.77e-3])
def test_the_noiseless_trim_keeps_the_code_nearest_zero(offset):
    params = part(offset)
    result = model.trimmed(params, None)
    assert result.code == int(np.argmin(np.abs(params.trip_points)))
    assert abs(params.trip_points[result.code]) <= STEP / 2


def test_the_tester_trim_with_noise_leaves_every_die_within_1_mv():
    random = np.random.default_rng(5)
    residuals = []
    for offset in random.uniform(-25e-3, 25e-3, 60):
        params = part(offset)
        params.comparator_noise = 0.3e-3
        result = model.trimmed(params, random)
        residuals.append(params.trip_points[result.code])
    assert np.max(np.abs(residuals)) < 1e-3


def test_a_die_beyond_the_reach_is_out_of_reach():
    assert not model.trimmed(part(30e-3), None).in_reach
    assert not model.trimmed(part(-30e-3), None).in_reach


def sine_sndr(params, random=None):
    cycles = sndr.coherent_cycles(19e3, 200e3, 4096)
    codes = model.sine(params, 1.0, cycles * 200e3 / 4096, 200e3, 4096, 0.5, 0, random)
    return sndr.measure(codes, cycles).sndr_db


def test_an_ideal_full_scale_sine_reads_the_quantisation_limit():
    assert sine_sndr(model.ideal()) == pytest.approx(6.02 * 10 + 1.76, abs=0.3)


def test_comparator_noise_flips_the_two_decisions_half_an_lsb_from_the_input():
    # an input in the middle of code 401 (4 m + 1) lies half an LSB from the thresholds of bits 1 and 0 and at
    # least 1.5 LSB from the others', so with 0.2 LSB rms a code is wrong with probability 2 Phi(-2.5)
    noisy = model.ideal()
    noisy.comparator_noise = 0.2 * LSB
    count = 200_000
    volts = np.full(count, -1 + 401.5 * LSB)
    wrong = np.mean(differential(noisy, volts, random=np.random.default_rng(3)) != 401)
    assert wrong == pytest.approx(math.erfc(2.5 / math.sqrt(2)), abs=0.0008)


def test_comparator_noise_lowers_the_sndr_more_than_it_would_at_the_input():
    noisy = model.ideal()
    noisy.comparator_noise = LSB
    found = sine_sndr(noisy, np.random.default_rng(3))
    # the first decisions see it too far from their thresholds to matter
    assert 6.02 * 10 + 1.76 - 10 * math.log10(13) < found < 6.02 * 10 + 1.76 - 3


def test_ktc_noise_is_drawn_from_the_top_plates_capacitance():
    cold = model.ideal(UNIT)
    cold.kelvin = 1e-6
    hot = model.ideal(UNIT)
    hot.kelvin = 1e9
    volts = sweep(-0.5, 0.5)
    assert np.array_equal(differential(cold, volts, random=np.random.default_rng(1)), rampfit.ideal_code(volts))
    # at 1e9 K, sqrt(kT/C) on 512 units is about 2 mV a side, so 2.9 mV differential: about 1.5 LSB rms
    errors = differential(hot, volts, random=np.random.default_rng(1)) - rampfit.ideal_code(volts)
    predicted = math.sqrt(2 * model.BOLTZMANN * 1e9 / (512 * UNIT)) / LSB
    assert np.std(errors) == pytest.approx(math.sqrt(predicted**2 + 1 / 12), rel=0.1)


def valid():
    params = model.ideal()
    return {name: getattr(params, name) for name in model.Parameters.__dataclass_fields__}


@pytest.mark.parametrize("name, value, words", [
    ("weights_p", np.r_[np.full(16, UNIT), np.nan], "not finite"),
    ("weights_n", np.r_[np.full(16, UNIT), -UNIT], "not positive"),
    ("weights_p", np.full(16, UNIT), "16 weights"),
    ("dummy_n", -UNIT, "not a positive capacitance"),
    ("parasitic_p", -1e-15, "negative"),
    ("comparator_noise", float("nan"), "not finite"),
    ("trip_points", np.zeros(63), "63 codes"),
    ("tau_levels", np.array([1.0, 0.0]), "must rise"),
    ("tau_values", np.array([-1e-9, 1e-9]), "negative"),
    ("vref", "1.0", "not a number"),
    ("kelvin", None, "missing"),
])
def test_a_garbled_parameter_fails_clearly(name, value, words):
    fields = valid()
    fields[name] = value
    with pytest.raises(model.ParameterError, match=words):
        model.Parameters(**fields)


def test_a_missing_field_fails():
    fields = valid()
    del fields["weights_n"]
    with pytest.raises(TypeError, match="weights_n"):
        model.Parameters(**fields)


def test_a_bad_trim_code_or_input_fails():
    with pytest.raises(ValueError, match="out of range"):
        differential(model.ideal(), [0.0], code=64)
    with pytest.raises(ValueError, match="not finite"):
        differential(model.ideal(), [np.nan])


def ramp_record(tau, leak=0.0, points=4000):
    low, high = blocks.RAMP_LOW, blocks.RAMP_HIGH
    hold, ramp = blocks.HOLD_TIME, blocks.RAMP_TIME
    time = np.linspace(0, 2 * hold + 2 * ramp + 0.1e-6, points)
    source = np.interp(time, [0, hold, hold + ramp, 2 * hold + ramp, 2 * hold + 2 * ramp],
                       [low, low, high, high, low])
    # first-order tracking, by exact steps of the held level toward the source
    held = np.empty_like(source)
    held[0] = source[0]
    for index in range(1, points):
        share = math.exp(-(time[index] - time[index - 1]) / tau)
        ramp_part = (source[index] - source[index - 1]) / (time[index] - time[index - 1])
        held[index] = source[index] - ramp_part * tau + share * (held[index - 1] - source[index - 1] + ramp_part * tau)
    return time, source, held - leak, (low, high, hold, ramp)


@pytest.mark.parametrize("tau", [10e-9, 60e-9])
def test_ramp_lag_recovers_a_first_order_lag_and_cancels_a_static_error(tau):
    time, source, held, (low, high, hold, ramp) = ramp_record(tau, leak=0.2e-3)
    found = blocks.ramp_lag(time, source, held, np.linspace(0, 1, 11), low, high, hold, ramp)
    assert found.tau == pytest.approx(np.full(11, tau), rel=0.01)
    assert found.static == pytest.approx(np.full(11, 0.2e-3), abs=0.02e-3)


def test_ramp_lag_fails_on_a_record_that_misses_the_levels_or_lags_backwards():
    time, source, held, (low, high, hold, ramp) = ramp_record(20e-9)
    with pytest.raises(SimulationError, match="do not span"):
        blocks.ramp_lag(time, source, held, np.linspace(0, 1.5, 11), low, high, hold, ramp)
    with pytest.raises(SimulationError, match="not positive"):
        blocks.ramp_lag(time, source, 2 * source - held, np.linspace(0, 1, 11), low, high, hold, ramp)
    with pytest.raises(SimulationError, match="not finite"):
        blocks.ramp_lag(time, source, np.where(time > 1e-6, np.nan, held), np.linspace(0, 1, 11), low, high,
                        hold, ramp)


def test_the_offset_is_where_the_integration_rise_crosses_zero():
    # pre-gain 10: residuals of +0.3 and -0.6 mV at trim voltages of -0.45 and +0.45 mV, gain 1
    low = blocks.Integration(rise=-10 * 0.3e-3, window=3e-9, trim_volts=-0.45e-3)
    high = blocks.Integration(rise=10 * 0.6e-3, window=3e-9, trim_volts=0.45e-3)
    offset, pregain = blocks.trimmed_offset(low, high, 1.0)
    assert offset == pytest.approx(-0.15e-3)
    assert pregain == pytest.approx(10.0)
    with pytest.raises(SimulationError, match="does not grow"):
        blocks.trimmed_offset(high, low, 1.0)


def test_capacitances_read_known_capacitors_through_their_sources_in_one_analysis(tmp_path):
    deck = tmp_path / "deck.sp"
    # 1.5 pF and 0.5 pF from the driven node to two meters, 10 pF from that node to ground, which no meter must see
    deck.write_text("capacitance\nvdrive a 0 dc 0.5 ac 1\nr1 a b 10\nc1 b top 1.5p\nc2 b 0 10p\nc3 b other 0.5p\n"
                    "vmeter top 0 dc 0.5 ac 0\nvother other 0 dc 0.5 ac 0\n.end\n")
    session = Session(deck, tmp_path, tmp_path / "deck.log")
    try:
        found = blocks.capacitances(session, ["vmeter", "vother"])
        assert found["vmeter"] == pytest.approx(1.5e-12, rel=1e-3, abs=0)
        assert found["vother"] == pytest.approx(0.5e-12, rel=1e-3, abs=0)
    finally:
        session.close()
