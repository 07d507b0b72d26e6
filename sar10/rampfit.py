from dataclasses import dataclass

import numpy as np

BITS = 10
VREF = 1.0


@dataclass
class RampFit:
    slope: float
    intercept: float
    errors_lsb: np.ndarray
    max_error_lsb: float
    gain_error_pct: float
    offset_error_lsb: float


def lsb(vref: float = VREF, bits: int = BITS) -> float:
    return 2.0 * vref / (1 << bits)


def ideal_code(inputs, vref: float = VREF, bits: int = BITS) -> np.ndarray:
    """Offset binary, transitions at multiples of 1 LSB above -vref."""
    step = lsb(vref, bits)
    codes = np.floor((np.asarray(inputs, dtype=float) + vref) / step)
    return np.clip(codes, 0, (1 << bits) - 1).astype(int)


def fit(inputs, codes, vref: float = VREF, bits: int = BITS) -> RampFit:
    """Best-fit straight line of codes against the differential input, and each code's distance from it.

    The ideal converter's line is code = (v + vref) / LSB - 1/2, so gain error is the fitted slope against
    1/LSB and offset error is the fitted code at zero input less 2^(bits-1) - 1/2.
    """
    volts = np.asarray(inputs, dtype=float)
    values = np.asarray(codes, dtype=float)
    if volts.ndim != 1 or volts.shape != values.shape:
        raise ValueError(f"inputs {volts.shape} and codes {values.shape} differ")
    if volts.size < 3:
        raise ValueError("a ramp fit needs at least 3 codes")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(values))):
        raise ValueError("inputs or codes are not finite")
    if np.any(values != np.round(values)) or values.min() < 0 or values.max() > (1 << bits) - 1:
        raise ValueError(f"codes must be integers in 0..{(1 << bits) - 1}")
    step = lsb(vref, bits)
    if np.ptp(volts) < 2 * step:
        raise ValueError("the inputs span less than 2 LSB")

    slope, intercept = np.polyfit(volts, values, 1)
    errors = values - (intercept + slope * volts)
    return RampFit(
        slope=float(slope),
        intercept=float(intercept),
        errors_lsb=errors,
        max_error_lsb=float(np.max(np.abs(errors))),
        gain_error_pct=float((slope * step - 1.0) * 100.0),
        offset_error_lsb=float(intercept - ((1 << (bits - 1)) - 0.5)),
    )
