"""SNDR, ENOB and SFDR of a coherent sine record of output codes.

The record holds an odd number of whole cycles in a power-of-two length, so every sample falls on its own phase and
the sine lies exactly in one bin of a rectangular-window FFT. That bin is the signal; DC is excluded; every other bin
up to Nyquist is noise and distortion, with the harmonics already folded into the first Nyquist zone. SFDR is the
signal over the largest of those bins, harmonic or not.

    SNDR = 10 log10(P_signal / sum of the other bins),  ENOB = (SNDR - 1.76) / 6.02

ENOB is as measured, not normalised to full scale. spectrum_dbfs is each bin's power against that of a full-scale
sine, 2^(bits-1) codes in amplitude, so a full-scale sine reads 0 dBFS in its bin.
"""

import math
import numbers
from dataclasses import dataclass

import numpy as np

SHORTEST = 256
HARMONICS = (2, 3, 4, 5)

# a skirt beside the signal bin this far above the median bin is leakage, not noise
LEAKAGE_DB = 30.0

# an end code holding this many times the samples that a full-scale sine puts there is clipping
CLIP_RATIO = 2.0


class RecordError(ValueError):
    pass


@dataclass
class Measurement:
    sndr_db: float
    enob: float
    sfdr_db: float
    signal_bin: int
    spur_bin: int
    signal_dbfs: float
    harmonics_dbc: dict[int, float]
    spectrum_dbfs: np.ndarray


def check_length(length) -> int:
    if isinstance(length, bool) or not isinstance(length, numbers.Integral):
        raise TypeError(f"record length {length!r} is not an integer")
    length = int(length)
    if length < SHORTEST:
        raise RecordError(f"a record of {length} samples is shorter than {SHORTEST}")
    if length & (length - 1):
        raise RecordError(f"a record of {length} samples is not a power of two")
    return length


def check_bits(bits) -> int:
    if isinstance(bits, bool) or not isinstance(bits, numbers.Integral):
        raise TypeError(f"bits {bits!r} is not an integer")
    if not 1 <= bits <= 24:
        raise RecordError(f"bits {bits} is not in 1..24")
    return int(bits)


def check_cycles(cycles, length: int) -> int:
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Real):
        raise TypeError(f"cycles {cycles!r} is not a number")
    if not (math.isfinite(cycles) and cycles == int(cycles)):
        raise RecordError(f"cycles {cycles!r} is not a whole number of cycles: the record is not coherent")
    cycles = int(cycles)
    if not 0 < cycles < length // 2:
        raise RecordError(f"cycles {cycles} is not between 0 and Nyquist ({length // 2}) for {length} samples")
    if math.gcd(cycles, length) != 1:
        raise RecordError(f"cycles {cycles} shares a factor with the length {length}: samples repeat phases")
    return cycles


def coherent_cycles(frequency_hz: float, sample_rate_hz: float, length: int) -> int:
    """The odd number of cycles nearest frequency_hz in length samples, which a power-of-two length is coprime with.

    The test frequency is then cycles * sample_rate_hz / length; a tie between two odd counts takes the higher.
    """
    length = check_length(length)
    for name, value in (("frequency", frequency_hz), ("sample rate", sample_rate_hz)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise TypeError(f"{name} {value!r} is not a number")
        if not (math.isfinite(value) and value > 0):
            raise RecordError(f"{name} {value!r} is not positive and finite")
    ideal = frequency_hz * length / sample_rate_hz
    if ideal >= length / 2:
        raise RecordError(f"{frequency_hz} Hz is at or above Nyquist of {sample_rate_hz} Hz")
    cycles = max(2 * math.floor((ideal - 1) / 2 + 0.5) + 1, 1)
    if cycles >= length // 2:
        cycles -= 2
    return check_cycles(cycles, length)


def read_codes(codes, bits: int) -> np.ndarray:
    if codes is None or isinstance(codes, (str, bytes)):
        raise TypeError(f"codes must be a 1-D sequence of numbers, not {type(codes).__name__}")
    values = np.asarray(codes)
    if values.dtype.kind not in "iuf":
        raise TypeError(f"codes must be numbers, not {values.dtype}")
    if values.ndim != 1:
        raise TypeError(f"codes must be 1-D, not of shape {values.shape}")
    values = values.astype(float)
    check_length(values.size)
    if not np.all(np.isfinite(values)):
        raise RecordError(f"{np.count_nonzero(~np.isfinite(values))} codes are NaN or infinite")
    if np.any(values != np.round(values)):
        raise RecordError("codes are not whole numbers")
    top = (1 << bits) - 1
    if values.min() < 0 or values.max() > top:
        raise RecordError(f"codes {values.min():.0f}..{values.max():.0f} leave 0..{top}")
    if values.min() == values.max():
        raise RecordError(f"every code is {values[0]:.0f}: the record is constant")
    return values


def check_clipping(values: np.ndarray, bits: int) -> None:
    """A full-scale sine, its samples spread evenly in phase, holds an end code over 2 acos(1 - 2^(1-bits))."""
    expected = values.size * math.acos(1 - 2.0 ** (1 - bits)) / math.pi
    for code in (0, (1 << bits) - 1):
        held = int(np.count_nonzero(values == code))
        if held > CLIP_RATIO * expected + 2:
            raise RecordError(
                f"the record is clipped: {held} samples at code {code}, where a full-scale sine puts {expected:.0f}"
            )


def bin_powers(values: np.ndarray, bits: int) -> np.ndarray:
    """One-sided power of each bin 0..N/2, in units of a full-scale sine's power."""
    length = values.size
    spectrum = np.fft.rfft(values - ((1 << (bits - 1)) - 0.5))
    power = np.abs(spectrum) ** 2 / length**2
    power[1:-1] *= 2
    return power / (0.5 * (2.0 ** (bits - 1)) ** 2)


def folded(order: int, cycles: int, length: int) -> int:
    alias = order * cycles % length
    return min(alias, length - alias)


def check_coherence(power: np.ndarray, cycles: int) -> None:
    largest = int(np.argmax(power[1:])) + 1
    if largest != cycles:
        raise RecordError(f"the largest bin is {largest}, not the signal bin {cycles}: the record is not coherent "
                          "with that many cycles")
    beside = [index for index in (cycles - 1, cycles + 1) if 0 < index < power.size]
    rest = np.delete(power, [0, cycles, *beside])
    floor = max(float(np.median(rest)), power[cycles] * 1e-24)
    skirt = float(power[beside].max())
    if skirt > floor * 10 ** (LEAKAGE_DB / 10):
        raise RecordError(
            f"the bins beside the signal stand {10 * math.log10(skirt / floor):.0f} dB above the median bin: the sine "
            "leaks, so its frequency is not coherent"
        )


def measure(codes, cycles, bits: int = 10) -> Measurement:
    """SNDR, ENOB and SFDR of a record of codes that holds a sine of exactly cycles cycles."""
    bits = check_bits(bits)
    values = read_codes(codes, bits)
    cycles = check_cycles(cycles, values.size)
    check_clipping(values, bits)
    power = bin_powers(values, bits)
    check_coherence(power, cycles)

    signal = power[cycles]
    others = power.copy()
    others[[0, cycles]] = 0.0
    spur_bin = int(np.argmax(others))
    sndr = 10 * math.log10(signal / others.sum())
    floor = signal * 1e-20
    return Measurement(
        sndr_db=sndr,
        enob=(sndr - 1.76) / 6.02,
        sfdr_db=10 * math.log10(signal / others[spur_bin]),
        signal_bin=cycles,
        spur_bin=spur_bin,
        signal_dbfs=10 * math.log10(signal),
        harmonics_dbc={
            order: 10 * math.log10(max(power[folded(order, cycles, values.size)], floor) / signal)
            for order in HARMONICS
        },
        spectrum_dbfs=10 * np.log10(np.maximum(power, floor)),
    )
