import sys

import numpy as np

from sar10 import trim
from sar10.spice import parse_value
from sar10.testbench import OffsetBench, attempts, comparator_body, open_session


def trim_voltages(session, vdd: float) -> np.ndarray:
    """vtrp - vtrn at every code, from operating points."""
    volts = []
    for code in range(trim.CODES):
        for bit in range(6):
            session.alter(f"vtrim{bit}", vdd * ((code >> bit) & 1))
        session.command("op")
        session.command("let trim_volts = v(vtrp) - v(vtrn)")
        volts.append(parse_value(session.command("print trim_volts"), "trim_volts"))
    return np.array(volts)


def end_thresholds(trtol: float | None) -> tuple[dict[int, float], dict]:
    """Trip points at both ends and the middle two codes, from one transient."""
    name = "trimrange" if trtol is None else f"trimrange_trtol{trtol:g}"
    session, env = open_session(name, comparator_body(trtol))
    try:
        bench = OffsetBench(session, float(env["SIGNOFF_VDD"]), "outp")
        # each later code is searched about the trip point that the last one and the trim voltage predict
        spans = {0: (0.04,), 31: (2e-3, 8e-3, 0.04), 32: (1e-4, 4e-4, 2e-3), 63: (2e-3, 8e-3, 0.04)}
        return {code: bench.threshold(code, spans[code]) for code in spans}, env
    finally:
        session.close()


def main() -> int:
    thresholds, env = attempts(end_thresholds)
    vdd = float(env["SIGNOFF_VDD"])

    static, _ = open_session("trimcodes", [line for line in comparator_body() if not line.startswith(".tran")])
    try:
        volts = trim_voltages(static, vdd)
    finally:
        static.close()

    middle = 0.5 * (thresholds[31] + thresholds[32])
    up = middle - thresholds[63]
    down = thresholds[0] - middle
    steps = np.diff(volts)
    gain = (thresholds[0] - thresholds[63]) / (volts[63] - volts[0])

    if env["SIGNOFF_CORNER"] == "tt":
        # every code's trip point once: its trim voltage from the operating point, moved by the measured gain
        for code, volts_code in enumerate(volts):
            trip = middle - gain * (volts_code - 0.5 * (volts[31] + volts[32]))
            print(f"# code {code}: trim voltage {volts_code * 1e3:+.4f} mV, trip point {trip * 1e3:+.4f} mV")
    for code, value in thresholds.items():
        print(f"threshold_code{code}_mv = {value * 1e3:.4f}")
    print(f"trim_reach_up_mv = {up * 1e3:.4f}")
    print(f"trim_reach_down_mv = {down * 1e3:.4f}")
    print(f"trim_range_mv = {min(up, down) * 1e3:.4f}")
    print(f"trim_gain = {gain:.4f}")
    print(f"trim_step_min_mv = {steps.min() * 1e3:.4f}")
    print(f"trim_step_max_mv = {steps.max() * 1e3:.4f}")
    print(f"trim_monotonic = {int(np.all(steps > 0))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
