import sys
from pathlib import Path

from sar10 import trim
from sar10.spice import SimulationError, environment
from sar10.testbench import (PERIOD, OffsetBench, attempts, comparator_body, integration_rise, latch_nets,
                             open_session, save_line)

# two dies whose threshold lies between codes 31 and 32: the residual offset that code 31 leaves, and code 32 one
# step more; the first keeps 31 (-0.30 and +0.60 mV), the second 32 (-0.60 and +0.30 mV)
DIES = (-0.30e-3, -0.60e-3)
LOWER = 31
FIRST_SPANS = (1e-3, 4e-3, 0.02)
NEXT_SPANS = (1e-4, 4e-4, 2e-3)


def measure(trtol: float | None) -> tuple[dict[int, float], list[trim.TrimResult]]:
    name = "trimchoice" if trtol is None else f"trimchoice_trtol{trtol:g}"
    nets = latch_nets(Path(environment()["SIGNOFF_NETLIST"]).read_text(), "xcomp")
    session, env = open_session(name, comparator_body(trtol) + [save_line(nets)])
    try:
        vdd = float(env["SIGNOFF_VDD"])
        bench = OffsetBench(session, vdd, "outp")
        bench.shorted()
        trips = {LOWER: bench.threshold(LOWER, FIRST_SPANS)}
        trips[LOWER + 1] = bench.threshold(LOWER + 1, NEXT_SPANS)

        def rise(code: int) -> float:
            bench.settle()
            bench.advance(1)
            return integration_rise(session, nets, (bench.cycle - 0.5) * PERIOD, vdd)

        results = []
        for residual in DIES:
            # the residual a code leaves is the input less its trip point
            volts = trips[LOWER] + residual
            session.alter("vinp", volts / 2)
            session.alter("vinn", -volts / 2)
            results.append(trim.search(bench, count=trim.SIMULATION_COUNT, trip_point=rise))
    finally:
        session.close()
    return trips, results


def main() -> int:
    trips, results = attempts(measure)
    step = trips[LOWER] - trips[LOWER + 1]
    print(f"# trip points: code {LOWER} {trips[LOWER] * 1e3:+.4f} mV, "
          f"code {LOWER + 1} {trips[LOWER + 1] * 1e3:+.4f} mV")
    kept = 0
    for number, (residual, result) in enumerate(zip(DIES, results), start=1):
        if sorted(result.trip_points) != [LOWER, LOWER + 1]:
            raise SimulationError(f"die {number}: the search ended on codes {sorted(result.trip_points)}")
        nearer = LOWER if abs(residual) < abs(residual + step) else LOWER + 1
        for code, volts in sorted(result.trip_points.items()):
            print(f"# die {number}: code {code} leaves {(residual + (code - LOWER) * step) * 1e3:+.3f} mV, "
                  f"integration rise {volts * 1e3:+.4f} mV")
        # the rise is gain * (residual + bias): what is left at zero residual, referred to the input
        rises = [result.trip_points[code] for code in (LOWER, LOWER + 1)]
        gain = (rises[1] - rises[0]) / step
        bias = rises[0] / gain - residual
        print(f"# die {number}: gain {gain:.3f}, input-referred bias of the rise {bias * 1e3:+.4f} mV")
        print(f"die{number}_code = {result.code}")
        print(f"nearer_code_kept_die{number} = {int(result.code == nearer)}")
        kept += int(result.code == nearer)
    print(f"nearer_codes_kept = {kept}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
