"""Input-referred noise of the comparator from the current noise that .noise gives into its held latch nodes.

The preamp current integrates on the latch nodes for t_int, then the latch regenerates with time constant tau.
A current density S(f) into the nodes becomes, referred to the input,

    sigma^2 = integral of S(f) sinc^2(f t_int) / (1 + (2 pi f tau)^2) df / gm^2

and the latch's own devices and the reset add (n + 2) kT / C_L, divided by the pre-gain squared.

The window and C_L describe a linear integration, whose pre-gain is gm t_int / C_L. The pre-gain is the one that
the transient measures, and the estimate stands only while the two agree within 15 %; beyond that the
integration is not the one that the weighting assumes, and there is no estimate.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
FIGURES = ("gm", "c_l", "t_int", "pregain", "tau", "nfactor")

# largest relative difference of the measured pre-gain from gm t_int / C_L
PREGAIN_AGREEMENT = 0.15

# fine linear grid for the integral, so that the sinc's lobes are resolved whatever the ngspice points are
POINTS = 400_001


class NoiseInputError(ValueError):
    pass


def read_columns(path: Path, columns: int) -> np.ndarray:
    """Rows of numbers from an ngspice wrdata file; anything else in it is an error."""
    text = Path(path).read_text()
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise NoiseInputError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if len(values) != columns:
            raise NoiseInputError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if not rows:
        raise NoiseInputError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise NoiseInputError(f"{path}: a value is not finite")
    return table


def read_density(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency (Hz) and one-sided current noise density (A^2/Hz) from a file of frequency and A/sqrt(Hz)."""
    table = read_columns(path, 2)
    frequency, amplitude = table[:, 0], table[:, 1]
    if len(frequency) < 10:
        raise NoiseInputError(f"{path}: only {len(frequency)} frequencies")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseInputError(f"{path}: frequencies are not positive and rising")
    if np.any(amplitude < 0) or not np.any(amplitude > 0):
        raise NoiseInputError(f"{path}: densities are negative or all zero")
    return frequency, amplitude**2


def read_figures(path: Path) -> dict[str, float]:
    """gm (S), C_L (F), t_int (s), the measured pre-gain, tau (s) and n, one "name value" line each."""
    figures = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in FIGURES or words[0] in figures:
            raise NoiseInputError(f"{path}:{number}: not one new figure and its value: {line.strip()[:60]!r}")
        try:
            figures[words[0]] = float(words[1])
        except ValueError:
            raise NoiseInputError(f"{path}:{number}: {words[1]!r} is not a number") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise NoiseInputError(f"{path}: {', '.join(missing)} missing")
    bad = [name for name, value in figures.items() if not (math.isfinite(value) and value > 0)]
    if bad:
        raise NoiseInputError(f"{path}: {', '.join(bad)} not positive")
    return figures


def check_pregain(figures: dict[str, float], path: Path) -> None:
    """The measured pre-gain must agree with that of a linear integration over t_int on C_L."""
    linear = figures["gm"] * figures["t_int"] / figures["c_l"]
    difference = figures["pregain"] / linear - 1
    if not abs(difference) <= PREGAIN_AGREEMENT:
        raise NoiseInputError(
            f"{path}: the measured pre-gain {figures['pregain']:.4g} differs from gm t_int / C_L = {linear:.4g} by "
            f"{100 * difference:+.0f} %, beyond {100 * PREGAIN_AGREEMENT:.0f} %: the integration is not the linear one "
            "that the weighting assumes"
        )


def window(frequency: np.ndarray, t_int: float, tau: float) -> np.ndarray:
    """Power weight of the integration window and of the regeneration."""
    return np.sinc(frequency * t_int) ** 2 / (1 + (2 * math.pi * frequency * tau) ** 2)


def weighted_current(frequency: np.ndarray, density: np.ndarray, t_int: float, tau: float) -> float:
    """Integral of density times window over the simulated band (A^2); density is interpolated log-log."""
    grid = np.linspace(frequency[0], frequency[-1], POINTS)
    grid = np.union1d(grid, np.geomspace(frequency[0], frequency[-1], 20_001))
    floor = density[density > 0].min() * 1e-12
    level = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, floor))))
    return float(np.trapezoid(level * window(grid, t_int, tau), grid))


def latch_variance(c_l: float, pregain: float, nfactor: float, kelvin: float) -> float:
    """(n + 2) kT/C_L of the latch devices and the reset, referred to the input (V^2)."""
    return (nfactor + 2) * BOLTZMANN * kelvin / c_l / pregain**2


def estimate(folder: Path, celsius: float) -> dict[str, float]:
    """Each part and the total, rms in mV, of the comparator's input-referred noise."""
    figures = read_figures(folder / "noise_figures.txt")
    check_pregain(figures, folder / "noise_figures.txt")
    gm, t_int, tau = figures["gm"], figures["t_int"], figures["tau"]
    total = weighted_current(*read_density(folder / "noise_density.txt"), t_int, tau) / gm**2
    quiet = weighted_current(*read_density(folder / "noise_density_quiet.txt"), t_int, tau) / gm**2
    if quiet > total * 1.001:
        raise NoiseInputError(f"{folder}: the preamp alone is noisier than with the trim dac")
    latch = latch_variance(figures["c_l"], figures["pregain"], figures["nfactor"], celsius + 273.15)
    return {
        "noise_preamp_mv": 1e3 * math.sqrt(quiet),
        "noise_trim_mv": 1e3 * math.sqrt(max(total - quiet, 0.0)),
        "noise_latch_mv": 1e3 * math.sqrt(latch),
        "noise_mv_rms": 1e3 * math.sqrt(total + latch),
    }


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    celsius = os.environ.get("SIGNOFF_TEMP")
    if not folder or celsius is None:
        print("noise: SIGNOFF_DIR and SIGNOFF_TEMP must name the run folder and its temperature", file=sys.stderr)
        return 2
    try:
        parts = estimate(Path(folder), float(celsius))
    except (NoiseInputError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("* comparator input-referred noise, an estimate from .noise (not a periodic noise analysis)")
    for name, value in parts.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
