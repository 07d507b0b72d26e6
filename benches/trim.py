import sys

from sar10 import trim
from sar10.testbench import READ_AHEAD, OffsetBench, attempts, comparator_body, open_session

# a trimmed part is within one 0.89 mV step; the search widens fourfold if not
AFTER_SPAN = 0.002


def measure(trtol: float | None) -> tuple[trim.TrimResult, float, float]:
    # each attempt keeps its own deck and log
    name = "trim" if trtol is None else f"trim_trtol{trtol:g}"
    session, env = open_session(name, comparator_body(trtol))
    try:
        bench = OffsetBench(session, float(env["SIGNOFF_VDD"]), "outp")
        bench.shorted()
        result = trim.search(
            bench, count=trim.SIMULATION_COUNT, trip_point=lambda code: bench.threshold(code, AFTER_SPAN)
        )
        after = result.trip_points[result.code]
        bench.settle()

        # the correction pair moves the trip point by the trim voltage, one to one, so the untrimmed offset is
        # the trimmed trip point plus the trim voltage of the chosen code
        instant = session.time - READ_AHEAD
        before = after + session.value_at("v(vtrp)", instant) - session.value_at("v(vtrn)", instant)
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
