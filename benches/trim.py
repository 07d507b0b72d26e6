import sys

from sar10 import trim
from sar10.testbench import OffsetBench, attempts, comparator_body, open_session

# the first candidate's trip point lies within a 0.9 mV step of zero; the second is searched about the trip point
# that its trim voltage predicts
FIRST_SPANS = (1e-3, 4e-3)
NEXT_SPANS = (1e-4, 4e-4, 2e-3)


def measure(trtol: float | None) -> tuple[trim.TrimResult, float, float]:
    # each attempt keeps its own deck and log
    name = "trim" if trtol is None else f"trim_trtol{trtol:g}"
    session, env = open_session(name, comparator_body(trtol))
    try:
        bench = OffsetBench(session, float(env["SIGNOFF_VDD"]), "outp")
        bench.shorted()
        result = trim.search(
            bench,
            count=trim.SIMULATION_COUNT,
            trip_point=lambda code: bench.threshold(code, NEXT_SPANS if bench.trips else FIRST_SPANS),
        )

        # the correction pair moves the trip point by the trim voltage, one to one, so the untrimmed offset is
        # the trimmed trip point plus the trim voltage of the chosen code
        after, volts = bench.trips[result.code]
        before = after + volts
    finally:
        session.close()
    return result, before, after


def main() -> int:
    result, before, after = attempts(measure)
    for code, volts in sorted(result.trip_points.items()):
        print(f"# candidate {code}: trip point {volts * 1e3:+.4f} mV")
    print(f"trim_code = {result.code}")
    print(f"trim_in_reach = {int(result.in_reach)}")
    print(f"offset_before_trim_mv = {before * 1e3:.4f}")
    print(f"offset_after_trim_mv = {after * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
