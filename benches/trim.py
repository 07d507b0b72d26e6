import sys

from sar10 import trim
from sar10.testbench import OffsetBench, comparator_body, open_session


def main() -> int:
    session, env = open_session("trim", comparator_body())
    try:
        bench = OffsetBench(session, float(env["SIGNOFF_VDD"]), "outp")
        bench.wait(2)

        # untrimmed: the threshold at mid code plus the trim voltage that code applies
        before = bench.threshold(32, 0.04)
        before += session.value_at("v(vtrp)", session.time) - session.value_at("v(vtrn)", session.time)

        bench.shorted()
        result = trim.search(bench, count=trim.SIMULATION_COUNT)
        after = bench.threshold(result.code, 0.005)
    finally:
        session.close()

    print(f"trim_code = {result.code}")
    print(f"offset_before_trim_mv = {before * 1e3:.4f}")
    print(f"offset_after_trim_mv = {after * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
