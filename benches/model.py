import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from sar10 import blocks, model, sndr
from sar10.spice import environment

FREQUENCY = 19e3
SAMPLE_RATE = 200e3
LENGTH = 4096
COMMON_MODE = 0.5
# a sample is good after trim with this SNDR and this offset
GOOD_SNDR_DB = 56.0
GOOD_OFFSET = 1e-3


def seed() -> int:
    """The run's mismatch seed, 0 for the corner without mismatch: it seeds the model's noise too."""
    text = os.environ.get("SIGNOFF_SEED", "")
    return int(text) if text else 0


def cpu_seconds() -> float:
    """This process's and its finished ngspice runs' cpu time."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime


def main() -> int:
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    started = cpu_seconds()
    found = blocks.characterise()
    simulated = cpu_seconds() - started
    params = found.params

    random = np.random.default_rng(seed())
    result = model.trimmed(params, random)
    after = params.trip_points[result.code]
    cycles = sndr.coherent_cycles(FREQUENCY, SAMPLE_RATE, LENGTH)
    frequency = cycles * SAMPLE_RATE / LENGTH
    codes = model.sine(params, params.vref, frequency, SAMPLE_RATE, LENGTH, COMMON_MODE, result.code, random)
    measured = sndr.measure(codes, cycles, bits=model.BITS)

    spectrum = folder / "spectrum.txt"
    bins = np.arange(measured.spectrum_dbfs.size) * SAMPLE_RATE / LENGTH
    np.savetxt(spectrum, np.column_stack([bins, measured.spectrum_dbfs]), fmt="%.6e")

    unit = (params.weights_p.sum() + params.weights_n.sum()) / (2 * sum(model.UNITS.values()))
    print("# capacitor dac, each bottom plate's capacitance to its top plate (fF), and its error in units")
    for index, name in enumerate(model.PLATES):
        weights = [params.weights_p[index], params.weights_n[index]]
        errors = [weight / unit - model.UNITS[name] for weight in weights]
        print(f"# plate {name}: p {weights[0] * 1e15:.3f}, n {weights[1] * 1e15:.3f} fF; "
              f"error p {errors[0]:+.4f}, n {errors[1]:+.4f} units")
    print(f"unit_ff = {unit * 1e15:.4f}")
    for side in ("p", "n"):
        print(f"dummy_{side}_ff = {found.dac.dummy[side] * 1e15:.4f}")
        print(f"top_parasitic_{side}_ff = {found.dac.parasitic[side] * 1e15:.3f}")
        print(f"top_total_{side}_pf = {params.total(side) * 1e12:.5f}")

    print("# sampling network, tracking lag tau(v) = R(v) C, R(v) the loop's resistance on the array's capacitance "
          "(1 kohm source, bootstrapped switch, input switches, top-plate switch)")
    array = params.weights_p.sum() + params.dummy_p
    for level, tau in zip(found.lag.levels, found.lag.tau):
        print(f"# pin at {level:.2f} V: tau {tau * 1e9:.3f} ns, R {tau / array / 1e3:.3f} kohm")
    middle = float(np.interp(COMMON_MODE, found.lag.levels, found.lag.tau))
    print(f"tau_mid_ns = {middle * 1e9:.4f}")
    print(f"tau_spread_ns = {np.ptp(found.lag.tau) * 1e9:.4f}")
    print(f"sampling_ohms_mid = {middle / array:.1f}")
    print(f"ktc_uv_rms = {math.sqrt(model.BOLTZMANN * params.kelvin / params.total('p')) * 1e6:.2f}")

    comparator = found.comparator
    steps = np.diff(comparator.trim_volts)
    print(f"trim_step_min_mv = {steps.min() * 1e3:.4f}")
    print(f"trim_step_max_mv = {steps.max() * 1e3:.4f}")
    print(f"trim_gain = {comparator.gain:.4f}")
    print(f"pregain = {comparator.pregain:.3f}")
    print(f"integration_ns = {comparator.window * 1e9:.4f}")
    print("* comparator noise, an estimate from .noise (preamp schematic, integration window of the comparator's "
          "transient, regeneration left out)")
    print(f"noise_preamp_mv = {found.noise.preamp * 1e3:.4f}")
    print(f"noise_latch_mv = {found.noise.latch * 1e3:.4f}")
    print(f"noise_mv_rms = {found.noise.noise * 1e3:.4f}")
    print(f"offset_before_trim_mv = {comparator.offset * 1e3:.4f}")
    print(f"trim_code = {result.code}")
    print(f"trim_in_reach = {int(result.in_reach)}")
    print(f"offset_after_trim_mv = {after * 1e3:.4f}")

    print(f"# model: {LENGTH} samples of a full-scale {frequency:.1f} Hz sine ({cycles} cycles) at {SAMPLE_RATE:g} S/s")
    for order, level in measured.harmonics_dbc.items():
        print(f"# harmonic {order}: {level:.2f} dBc")
    print(f"sndr_db = {measured.sndr_db:.3f}")
    print(f"sfdr_db = {measured.sfdr_db:.3f}")
    print(f"enob = {measured.enob:.4f}")
    print(f"hd3_dbc = {measured.harmonics_dbc[3]:.2f}")
    good = measured.sndr_db >= GOOD_SNDR_DB and abs(after) <= GOOD_OFFSET and result.in_reach
    print(f"good_after_trim = {int(good)}")
    print(f"# cpu: block simulations {simulated:.1f} s, model {cpu_seconds() - started - simulated:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
