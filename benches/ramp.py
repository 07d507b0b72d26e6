import sys
from pathlib import Path

import numpy as np

from sar10 import blocks, model, rampfit, trim
from sar10.spice import SimulationError, environment
from sar10.testbench import (PERIOD, ClockedTester, clock_lines, integration_rise, latch_nets, open_session,
                             save_line, trim_lines)

VVP = Path("build/rtl/sar_logic_cosim.vvp")
CONVERSIONS = 16
FULL_SCALE = 0.985
COMMON_MODE = 0.5
# vcm's decoupling charges with tau of about 2 us after power-up
RESET_CYCLES = 24
TRIM_START = 28
# the code on the trim pins from power-up
START_CODE = 32
# the ramp starts this long after test mode is left, so the first conversion samples the flat start and
# the other fifteen the ramp; the last code is read half a cycle before the stop
RAMP_DELAY = 5.75
RAMP_CYCLES = (CONVERSIONS - 1) * 12
STOP_AFTER_RAMP = 10
# no decision here is resolved to microvolts: at 1e-3 the top plates move by at most 9 uV and the run takes
# half the time
RELTOL = 1e-3
COMPARATOR = "xadc.xcomparator"

LOGIC_IN = ["clk", "rst_n", "tm", "cmp"]
CONTROL = [f"ctlb{bit}" for bit in range(33, -1, -1)]
DOUT = [f"dout{bit}" for bit in range(9, -1, -1)]
LOGIC_OUT = ["s_in", "s_top", "cen", *CONTROL, *DOUT, "valid"]


def digital(names: list[str]) -> str:
    return " ".join(f"d_{name}" for name in names)


class Tester(ClockedTester):
    """Waits only for what is left of a code's settle time, so the code standing since power-up needs none."""

    def wait(self, cycles: int) -> None:
        self.advance(max(0, cycles - (self.cycle - self.changed)))


def ramp_input(time: np.ndarray, start: float) -> np.ndarray:
    """vinp - vinn of the ramp that starts at start."""
    share = np.clip((time - start) / (RAMP_CYCLES * PERIOD), 0.0, 1.0)
    return -FULL_SCALE + 2 * FULL_SCALE * share


def body(vdd: float, nets: dict[str, str]) -> list[str]:
    # the ramp starts at v(ramp_start) in seconds, set once test mode is left
    share = f"min(max((time-v(ramp_start))/{RAMP_CYCLES * PERIOD:.6e},0),1)"
    level = f"({-FULL_SCALE}+{2 * FULL_SCALE}*{share})"
    outputs = " ".join(LOGIC_OUT)
    return [
        # power-up from zero, so the bootstrap capacitors start empty
        "vss vss 0 0",
        "vdd vdd 0 pwl(0 0 100n {vdd})",
        "vref vref 0 pwl(0 0 100n {vref})",
        "ibias vdd ibias {ibias}",
        *clock_lines(),
        *trim_lines(START_CODE),
        "vreset rst_n_source 0 dc 0",
        "rreset rst_n_source rst_n 1k",
        f"vtest tm_source 0 dc {vdd}",
        "rtest tm_source tm 1k",

        # full-scale ramp through 1 kohm on each pin, common mode 0.5 V
        "vramp ramp_start 0 dc 1",
        f"binp vinp_source 0 v={COMMON_MODE}+{level}/2",
        f"binn vinn_source 0 v={COMMON_MODE}-{level}/2",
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

        ".save v(cmp) v(s_top) v(valid) " + " ".join(f"v({name})" for name in DOUT) + " i(vdd) i(vref)",
        save_line(nets),
        f".option reltol={RELTOL:g}",
        ".tran 20n 1m uic",
    ]


def ramp_slope(time: float, start: float) -> float:
    """d(vinp - vinn)/dt of the ramp at time."""
    inside = start < time < start + RAMP_CYCLES * PERIOD
    return 2 * FULL_SCALE / (RAMP_CYCLES * PERIOD) if inside else 0.0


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
    nets = latch_nets(Path(env["SIGNOFF_NETLIST"]).read_text(), COMPARATOR)
    session, env = open_session("ramp", [f".include {analog}"] + body(vdd, nets))
    try:
        tester = Tester(session, vdd, "cmp")
        tester.code = START_CODE

        # power-up in reset charges the bootstrap capacitors, then test mode
        tester.advance(RESET_CYCLES)
        session.alter("vreset", vdd)
        tester.advance(TRIM_START - RESET_CYCLES)

        def residual(code: int) -> float:
            # what the latch nodes' difference gains in the integration window is the residual offset times one
            # gain for both candidates, so the nearer code shows the smaller one
            tester.settle()
            tester.advance(1)
            return integration_rise(session, nets, (tester.cycle - 0.5) * PERIOD, vdd)

        result = trim.search(tester, count=trim.SIMULATION_COUNT, trip_point=residual)
        tester.settle()

        # leave test mode a quarter cycle after an edge, away from the logic's clock
        released = (tester.cycle + 0.25) * PERIOD
        ramp_start = released + RAMP_DELAY * PERIOD
        ramp_stop = ramp_start + RAMP_CYCLES * PERIOD
        session.run_until(released)
        session.alter("vtest", 0.0)
        session.alter("vramp", ramp_start)
        session.run_until(ramp_stop + STOP_AFTER_RAMP * PERIOD)

        table = folder / "ramp.data"
        names = ["v(s_top)", "v(valid)", *[f"v({name})" for name in DOUT], "i(vdd)", "i(vref)"]
        session.command(f"wrdata {table.name} " + " ".join(names))
    finally:
        session.close()

    data = np.loadtxt(table)
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise SimulationError(f"{table} has shape {data.shape}, expected {2 * len(names)} columns")
    time = data[:, 0]
    column = {name: data[:, 2 * index + 1] for index, name in enumerate(names)}

    samples = crossings(time, column["v(s_top)"], vdd / 2, rising=False)
    strobes = crossings(time, column["v(valid)"], vdd / 2, rising=True)
    # every conversion after test mode counts, the first one sampled on the flat start of the ramp
    inputs, slopes, codes = [], [], []
    for strobe in strobes:
        earlier = samples[samples < strobe]
        if not earlier.size or earlier[-1] < released:
            continue
        instant = strobe + PERIOD / 2
        bits = [int(np.interp(instant, time, column[f"v({name})"]) > vdd / 2) for name in DOUT]
        codes.append(int("".join(map(str, bits)), 2))
        inputs.append(float(ramp_input(earlier[-1], ramp_start)))
        slopes.append(ramp_slope(earlier[-1], ramp_start))
    if len(codes) < CONVERSIONS:
        raise SimulationError(f"only {len(codes)} conversions on the ramp, expected {CONVERSIONS}")
    inputs, slopes, codes = inputs[:CONVERSIONS], slopes[:CONVERSIONS], codes[:CONVERSIONS]
    fit = rampfit.fit(inputs, codes)

    # the model on the same inputs, its parameters from its own block simulations at this corner, with the trim
    # code that this run chose and no noise, as the transistors have none in a transient; the top plates lag the
    # recorded input by tau(v), which the model's sampling takes
    found = blocks.characterise()
    levels, rates = np.array(inputs), np.array(slopes)
    predicted = model.convert(found.params, COMMON_MODE + levels / 2, COMMON_MODE - levels / 2, rates / 2, -rates / 2,
                              result.code)

    window = (time >= ramp_start) & (time <= ramp_stop)
    supply = -np.trapezoid(column["i(vdd)"][window], time[window]) / (time[window][-1] - time[window][0])
    reference = -np.trapezoid(column["i(vref)"][window], time[window]) / (time[window][-1] - time[window][0])
    power = supply * vdd + reference * float(env["SIGNOFF_VREF"])

    for index, (volts, code) in enumerate(zip(inputs, codes)):
        print(f"# conversion {index}: input {volts:+.5f} V, code {code}, error {fit.errors_lsb[index]:+.3f} LSB, "
              f"model code {predicted[index]}")
    print(f"trim_code = {result.code}")
    print(f"trim_in_reach = {int(result.in_reach)}")
    print(f"ramp_err_lsb = {fit.max_error_lsb:.4f}")
    print(f"gain_err_pct = {fit.gain_error_pct:.4f}")
    print(f"offset_err_lsb = {fit.offset_error_lsb:.4f}")
    print(f"power_uw = {power * 1e6:.3f}")
    print(f"supply_power_uw = {supply * vdd * 1e6:.3f}")
    print(f"reference_power_uw = {reference * float(env['SIGNOFF_VREF']) * 1e6:.3f}")
    print(f"model_tau_mid_ns = {np.interp(COMMON_MODE, found.lag.levels, found.lag.tau) * 1e9:.3f}")
    print(f"model_mad_lsb = {np.mean(np.abs(predicted - np.array(codes))):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
