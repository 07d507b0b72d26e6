import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic"
RTL = [ROOT / "rtl" / "sar_logic.sv"]
COSIM = ROOT / "rtl" / "sar_logic_cosim.sv"
BENCH = ROOT / "tests" / "logic" / "sar_logic_tb.sv"
RESET_BENCH = ROOT / "tests" / "logic" / "sar_logic_reset_tb.sv"


def run(command, timeout, cwd=ROOT):
    try:
        result = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True,
                                timeout=timeout)
    except FileNotFoundError as error:
        sys.exit(f"logic: {error}")
    except subprocess.TimeoutExpired:
        sys.exit(f"logic: timed out after {timeout} s: {' '.join(map(str, command))}")
    if result.returncode != 0:
        sys.stdout.write(result.stdout[-4000:])
        sys.stderr.write(result.stderr[-4000:])
        sys.exit(f"logic: exit code {result.returncode}: {' '.join(map(str, command))}")
    return result.stdout


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        sys.stdout.write(text[-4000:])
        sys.exit(f"logic: the bench printed {name} {len(found)} times, expected once")
    return int(found[0])


def self_checking_bench():
    folder = BUILD / "verilator"
    shutil.rmtree(folder, ignore_errors=True)
    # Verilator does not make a missing -Mdir path, and a clean clone has no build/logic yet
    folder.mkdir(parents=True)
    run(["verilator", "--binary", "--timing", "-j", "2",
         "-Wno-WIDTHEXPAND", "-Wno-WIDTHTRUNC", "-Wno-ZERODLY", "--top-module", "sar_logic_tb",
         "-Mdir", folder, "-o", "sar_logic_tb", f"-I{BENCH.parent}", BENCH, *RTL], timeout=600)
    text = run([folder / "sar_logic_tb"], timeout=300)
    return figure(text, "conversions_checked"), figure(text, "bench_failures"), text


def reset_test():
    folder = BUILD / "icarus"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    image = folder / "sar_logic_reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", image, RESET_BENCH, COSIM, *RTL], timeout=120)
    text = run(["vvp", "-n", image], timeout=300)
    return figure(text, "reset_checks"), figure(text, "reset_unknown_outputs"), text


conversions, failures, bench_log = self_checking_bench()
checks, unknown, reset_log = reset_test()

for line in (bench_log + reset_log).splitlines():
    if line.startswith("FAIL") or line.startswith("unknown output"):
        print(line)

print(f"conversions_checked = {conversions}")
print(f"bench_failures = {failures}")
print(f"reset_checks = {checks}")
print(f"reset_unknown_outputs = {unknown}")
