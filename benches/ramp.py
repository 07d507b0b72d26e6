import sys
from pathlib import Path

import numpy as np

from sar10 import rampfit, trim
from sar10.spice import SimulationError, environment
from sar10.testbench import PERIOD, ClockedTester, clock_lines, open_session, trim_lines

VVP = Path("build/rtl/sar_logic_cosim.vvp")
CONVERSIONS = 16
FULL_SCALE = 0.985
# vcm's decoupling charges with tau of about 2 us after power-up
RESET_CYCLES = 24
TRIM_START = 28
# six bit trials and one neighbour, each a settle wait and one decision
TRIM_CYCLES = 7 * (trim.SETTLE_CYCLES + trim.SIMULATION_COUNT) + trim.SETTLE_CYCLES
# the first conversion after test mode samples the flat start, the other fifteen the ramp
RAMP_START = TRIM_START + TRIM_CYCLES + 6
RAMP_CYCLES = (CONVERSIONS - 1) * 12
STOP = RAMP_START + RAMP_CYCLES + 12

LOGIC_IN = ["clk", "rst_n", "tm", "cmp"]
CONTROL = [f"ctl{bit}" for bit in range(33, -1, -1)]
DOUT = [f"dout{bit}" for bit in range(9, -1, -1)]
LOGIC_OUT = ["s_in", "s_top", "cen", *CONTROL, *DOUT, "valid"]


def digital(names: list[str]) -> str:
    return " ".join(f"d_{name}" for name in names)


def body(vdd: float) -> list[str]:
    start = RAMP_START * PERIOD
    stop = (RAMP_START + RAMP_CYCLES) * PERIOD
    ramp = f"pwl(0 {{v0}} {start:.6e} {{v0}} {stop:.6e} {{v1}})"
    outputs = " ".join(LOGIC_OUT)
    return [
        # power-up from zero, so the bootstrap capacitors start empty
        "vss vss 0 0",
        "vdd vdd 0 pwl(0 0 100n {vdd})",
        "vref vref 0 pwl(0 0 100n {vref})",
        "ibias vdd ibias {ibias}",
        *clock_lines(),
        *trim_lines(),
        "vreset rst_n_source 0 dc 0",
        "rreset rst_n_source rst_n 1k",
        f"vtest tm_source 0 dc {vdd}",
        "rtest tm_source tm 1k",

        # full-scale ramp through 1 kohm on each pin, common mode 0.5 V
        f".param vcm_in=0.5 v0={-FULL_SCALE} v1={FULL_SCALE}",
        "vinp vinp_source 0 " + ramp.replace("{v0}", "{vcm_in+v0/2}").replace("{v1}", "{vcm_in+v1/2}"),
        "vinn vinn_source 0 " + ramp.replace("{v0}", "{vcm_in-v0/2}").replace("{v1}", "{vcm_in-v1/2}"),
        "rinp vinp_source vinp 1k",
        "rinn vinn_source vinn 1k",
        "cinp vinp 0 2p",
        "cinn vinn 0 2p",

        # logic in d_cosim
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}",
        ".model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n",
        f'.model sar d_cosim simulation="ivlng" sim_args=["{VVP.name}"]',
        f"abridge_in [{' '.join(LOGIC_IN)}] [{digital(LOGIC_IN)}] to_logic",
        f"alogic [{digital(LOGIC_IN)}] [{digital(LOGIC_OUT)}] sar",
        f"abridge_out [{digital(LOGIC_OUT)}] [{outputs}] from_logic",

        "xadc vinp vinn vref ibias clk s_in s_top cen " + " ".join(CONTROL)
        + " trim5 trim4 trim3 trim2 trim1 trim0 cmp vdd vss sar10_analog",

        ".save v(cmp) v(s_top) v(valid) " + " ".join(f"v({name})" for name in DOUT)
        + " v(vinp_source) v(vinn_source) i(vdd) i(vref) v(xadc.topp) v(xadc.topn)",
        ".tran 20n 1m uic",
    ]


def crossings(time: np.ndarray, level: np.ndarray, threshold: float, rising: bool) -> np.ndarray:
    above = level > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (threshold - level[index]) / (level[index + 1] - level[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def main() -> int:
    if not VVP.is_file():
        raise SimulationError(f"{VVP} missing: run make rtl first")
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    folder = Path(env["SIGNOFF_DIR"])

    # ngspice lowers the case of sim_args paths, so the logic is linked in under a plain name
    link = folder / VVP.name
    link.unlink(missing_ok=True)
    link.symlink_to(VVP.resolve())

    analog = Path("blocks/sar10_analog.spice").resolve()
    session, env = open_session("ramp", [f".include {analog}"] + body(vdd))
    try:
        tester = ClockedTester(session, vdd, "cmp")

        # power-up in reset charges the bootstrap capacitors, then test mode
        tester.advance(RESET_CYCLES)
        session.alter("vreset", vdd)
        tester.advance(TRIM_START - RESET_CYCLES)
        result = trim.search(tester, count=trim.SIMULATION_COUNT)
        tester.advance(TRIM_START + TRIM_CYCLES - tester.cycle)

        # leave test mode a quarter cycle after an edge, away from the logic's clock
        released = (tester.cycle + 0.25) * PERIOD
        session.run_until(released)
        session.alter("vtest", 0.0)
        session.run_until(STOP * PERIOD)

        table = folder / "ramp.data"
        names = ["v(s_top)", "v(valid)", *[f"v({name})" for name in DOUT],
                 "v(vinp_source)", "v(vinn_source)", "i(vdd)", "i(vref)"]
        session.command(f"wrdata {table.name} " + " ".join(names))
    finally:
        session.close()

    data = np.loadtxt(table)
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise SimulationError(f"{table} has shape {data.shape}, expected {2 * len(names)} columns")
    time = data[:, 0]
    column = {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
    differential = column["v(vinp_source)"] - column["v(vinn_source)"]

    samples = crossings(time, column["v(s_top)"], vdd / 2, rising=False)
    strobes = crossings(time, column["v(valid)"], vdd / 2, rising=True)
    # every conversion after test mode counts, the first one sampled on the flat start of the ramp
    inputs, codes = [], []
    ramp_start, ramp_stop = RAMP_START * PERIOD, (RAMP_START + RAMP_CYCLES) * PERIOD
    for strobe in strobes:
        earlier = samples[samples < strobe]
        if not earlier.size or earlier[-1] < released:
            continue
        instant = strobe + PERIOD / 2
        bits = [int(np.interp(instant, time, column[f"v({name})"]) > vdd / 2) for name in DOUT]
        codes.append(int("".join(map(str, bits)), 2))
        inputs.append(float(np.interp(earlier[-1], time, differential)))
    if len(codes) < CONVERSIONS:
        raise SimulationError(f"only {len(codes)} conversions on the ramp, expected {CONVERSIONS}")
    inputs, codes = inputs[:CONVERSIONS], codes[:CONVERSIONS]
    fit = rampfit.fit(inputs, codes)

    window = (time >= ramp_start) & (time <= ramp_stop)
    supply = -np.trapezoid(column["i(vdd)"][window], time[window]) / (time[window][-1] - time[window][0])
    reference = -np.trapezoid(column["i(vref)"][window], time[window]) / (time[window][-1] - time[window][0])
    power = supply * vdd + reference * float(env["SIGNOFF_VREF"])

    for index, (volts, code) in enumerate(zip(inputs, codes)):
        print(f"# conversion {index}: input {volts:+.5f} V, code {code}, error {fit.errors_lsb[index]:+.3f} LSB")
    print(f"trim_code = {result.code}")
    print(f"ramp_err_lsb = {fit.max_error_lsb:.4f}")
    print(f"gain_err_pct = {fit.gain_error_pct:.4f}")
    print(f"offset_err_lsb = {fit.offset_error_lsb:.4f}")
    print(f"power_uw = {power * 1e6:.3f}")
    print(f"supply_power_uw = {supply * vdd * 1e6:.3f}")
    print(f"reference_power_uw = {reference * float(env['SIGNOFF_VREF']) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
