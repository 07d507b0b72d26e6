import math

import numpy as np
import pytest

from sar10 import sndr
from sar10.sndr import RecordError

LENGTH = 4096
CYCLES = 389
IDEAL_SNDR = 6.02 * 10 + 1.76


def tone(cycles, amplitude, length=LENGTH, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(length) / length + phase)


def quantise(signal, bits=10):
    top = (1 << bits) - 1
    return np.clip(np.floor(signal + (1 << (bits - 1))), 0, top)


def full_scale(bits=10):
    return float(1 << (bits - 1))


def sine_codes(amplitude=1.0, cycles=CYCLES, length=LENGTH, bits=10):
    return quantise(tone(cycles, amplitude * full_scale(bits), length), bits)


def test_ideal_quantiser_on_a_full_scale_sine():
    result = sndr.measure(sine_codes(), CYCLES)
    assert result.sndr_db == pytest.approx(IDEAL_SNDR, abs=0.3)
    assert result.enob == pytest.approx(10.0, abs=0.05)
    assert result.signal_bin == CYCLES
    assert result.signal_dbfs == pytest.approx(0.0, abs=0.01)
    assert result.spectrum_dbfs.shape == (LENGTH // 2 + 1,)
    assert result.spectrum_dbfs[CYCLES] == pytest.approx(0.0, abs=0.01)


def test_half_scale_sine_reads_6_db_lower():
    full = sndr.measure(sine_codes(1.0), CYCLES)
    half = sndr.measure(sine_codes(0.5), CYCLES)
    assert half.sndr_db == pytest.approx(IDEAL_SNDR - 6.02, abs=0.3)
    assert full.sndr_db - half.sndr_db == pytest.approx(6.02, abs=0.3)
    assert half.spectrum_dbfs[CYCLES] == pytest.approx(-6.02, abs=0.01)
    assert half.enob == pytest.approx(9.0, abs=0.05)


def test_dc_offset_is_excluded():
    centred = sndr.measure(sine_codes(0.5), CYCLES)
    shifted = sndr.measure(sine_codes(0.5) + 150, CYCLES)
    assert shifted.sndr_db == pytest.approx(centred.sndr_db, abs=0.2)
    assert shifted.spectrum_dbfs[0] > centred.spectrum_dbfs[0] + 20


@pytest.mark.parametrize("sigma", [1.0, 4.0])
def test_white_noise_of_known_power(sigma):
    length = 8192
    cycles = sndr.coherent_cycles(19e3, 200e3, length)
    amplitude = 0.9 * full_scale()
    noise = np.random.default_rng(20261224).normal(0.0, sigma, length)
    codes = quantise(tone(cycles, amplitude, length) + noise)
    expected = 10 * math.log10(amplitude**2 / 2 / (sigma**2 + 1 / 12))
    result = sndr.measure(codes, cycles)
    assert result.sndr_db == pytest.approx(expected, abs=0.2)
    assert result.enob == pytest.approx((expected - 1.76) / 6.02, abs=0.04)


# 14-bit codes keep the quantiser's own spurs near -110 dBc, below the spurs under test
BITS = 14
SPUR_CYCLES = 1001


def harmonic(order, level_dbc, amplitude):
    return tone(order * SPUR_CYCLES, amplitude * 10 ** (level_dbc / 20), phase=0.3 * order + 1.1)


def spur_codes(*parts):
    amplitude = 0.9 * full_scale(BITS)
    signal = tone(SPUR_CYCLES, amplitude) + sum(part(amplitude) for part in parts)
    return quantise(signal, BITS)


def folded(bin_index):
    alias = bin_index % LENGTH
    return min(alias, LENGTH - alias)


def test_third_harmonic_folds_and_sets_sfdr():
    result = sndr.measure(spur_codes(lambda a: harmonic(3, -70.0, a)), SPUR_CYCLES, bits=BITS)
    assert 3 * SPUR_CYCLES > LENGTH // 2
    assert result.spur_bin == folded(3 * SPUR_CYCLES) == 1093
    assert result.sfdr_db == pytest.approx(70.0, abs=0.1)
    assert result.harmonics_dbc[3] == pytest.approx(-70.0, abs=0.1)
    assert result.sndr_db == pytest.approx(70.0, abs=0.3)


@pytest.mark.parametrize("second, fifth", [(-75.0, -66.0), (-66.0, -75.0)])
def test_worst_of_two_harmonics_is_picked(second, fifth):
    codes = spur_codes(lambda a: harmonic(2, second, a), lambda a: harmonic(5, fifth, a))
    result = sndr.measure(codes, SPUR_CYCLES, bits=BITS)
    worst = 2 if second > fifth else 5
    assert result.spur_bin == folded(worst * SPUR_CYCLES)
    assert result.sfdr_db == pytest.approx(66.0, abs=0.1)
    assert result.harmonics_dbc[2] == pytest.approx(second, abs=0.1)
    assert result.harmonics_dbc[5] == pytest.approx(fifth, abs=0.1)


@pytest.mark.parametrize("third, other", [(-72.0, -68.0), (-68.0, -72.0)])
def test_a_spur_off_the_harmonics_counts_for_sfdr(third, other):
    codes = spur_codes(lambda a: harmonic(3, third, a), lambda a: tone(1500, a * 10 ** (other / 20), phase=0.7))
    result = sndr.measure(codes, SPUR_CYCLES, bits=BITS)
    assert result.spur_bin == (1500 if other > third else folded(3 * SPUR_CYCLES))
    assert result.sfdr_db == pytest.approx(68.0, abs=0.1)


def test_a_spur_at_nyquist_is_counted_once():
    # a(-1)^n has power a^2, twice that of a sine of amplitude a
    def nyquist(amplitude):
        return amplitude * 10 ** (-70 / 20) / math.sqrt(2) * (-1.0) ** np.arange(LENGTH)

    result = sndr.measure(spur_codes(nyquist), SPUR_CYCLES, bits=BITS)
    assert result.spur_bin == LENGTH // 2
    assert result.sfdr_db == pytest.approx(70.0, abs=0.1)


@pytest.mark.parametrize(
    "frequency, rate, length, cycles",
    [
        (19e3, 200e3, 4096, 389),
        (388.2 / 4096 * 200e3, 200e3, 4096, 389),
        (387.9 / 4096 * 200e3, 200e3, 4096, 387),
        (20 / 1024 * 200e3, 200e3, 1024, 21),
        (10.0, 200e3, 4096, 1),
        (2047.9 / 4096 * 200e3, 200e3, 4096, 2047),
    ],
)
def test_coherent_cycles_is_the_nearest_odd_count(frequency, rate, length, cycles):
    assert sndr.coherent_cycles(frequency, rate, length) == cycles


@pytest.mark.parametrize(
    "frequency, rate, length, error",
    [
        (100e3, 200e3, 4096, RecordError),
        (-19e3, 200e3, 4096, RecordError),
        (float("nan"), 200e3, 4096, RecordError),
        (19e3, 0.0, 4096, RecordError),
        (19e3, 200e3, 1000, RecordError),
        (19e3, 200e3, 128, RecordError),
        ("19e3", 200e3, 4096, TypeError),
        (19e3, 200e3, 4096.0, TypeError),
    ],
)
def test_coherent_cycles_rejects_garbled_input(frequency, rate, length, error):
    with pytest.raises(error):
        sndr.coherent_cycles(frequency, rate, length)


def with_sample(codes, index, value):
    changed = np.array(codes, dtype=float)
    changed[index] = value
    return changed


GOOD = sine_codes(0.9)


@pytest.mark.parametrize(
    "codes, cycles, match",
    [
        (with_sample(GOOD, 17, np.nan), CYCLES, "NaN"),
        (with_sample(GOOD, 17, np.inf), CYCLES, "NaN or infinite"),
        (sine_codes(0.9, 11, 128), 11, "shorter"),
        (sine_codes(0.9, 89, 1000), 89, "power of two"),
        (GOOD, 389.5, "whole number"),
        (GOOD, 388, "shares a factor"),
        (GOOD, 0, "Nyquist"),
        (GOOD, LENGTH // 2 + 1, "Nyquist"),
        (GOOD, 391, "largest bin is 389"),
        (quantise(tone(389.3, 0.9 * 512)), CYCLES, "leaks"),
        (sine_codes(1.05), CYCLES, "clipped"),
        (sine_codes(1.3), CYCLES, "clipped"),
        (np.clip(sine_codes(1.0) + 12, 0, 1023), CYCLES, "code 1023"),
        (np.clip(sine_codes(1.0) - 12, 0, 1023), CYCLES, "code 0"),
        (np.full(LENGTH, 511.0), CYCLES, "constant"),
        (with_sample(GOOD, 5, -1), CYCLES, "leave 0..1023"),
        (with_sample(GOOD, 5, 1024), CYCLES, "leave 0..1023"),
        (with_sample(GOOD, 5, 511.5), CYCLES, "whole numbers"),
        (np.random.default_rng(7).integers(0, 1024, LENGTH), CYCLES, "not coherent"),
    ],
)
def test_garbled_record_fails(codes, cycles, match):
    with pytest.raises(RecordError, match=match):
        sndr.measure(codes, cycles)


@pytest.mark.parametrize(
    "codes, cycles, bits",
    [
        ("1 2 3", CYCLES, 10),
        ([str(code) for code in GOOD], CYCLES, 10),
        (GOOD.reshape(64, 64), CYCLES, 10),
        (None, CYCLES, 10),
        (GOOD, "389", 10),
        (GOOD, True, 10),
        (GOOD, None, 10),
        (GOOD, CYCLES, 10.0),
        (GOOD, CYCLES, True),
    ],
)
def test_wrong_types_fail(codes, cycles, bits):
    with pytest.raises(TypeError):
        sndr.measure(codes, cycles, bits=bits)


def test_codes_beyond_the_bits_fail():
    with pytest.raises(RecordError, match="leave 0..255"):
        sndr.measure(GOOD, CYCLES, bits=8)
