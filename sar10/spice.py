import os
import re
import subprocess
from pathlib import Path

KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# lines that void a run, whatever follows them
FATAL = re.compile(
    r"^\s*(error|fatal)\b|\berror:|timestep too small|simulation\(s\) aborted|no such vector|"
    r"could not find|unknown (subckt|model|device)|singular matrix|gmin stepping failed",
    re.IGNORECASE,
)
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(\s+from=\s*\S+\s+to=\s*\S+)?\s*$")


class SimulationError(RuntimeError):
    pass


def environment() -> dict[str, str]:
    """The corner and files that signoff hands a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VREF"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def write_spiceinit(folder: Path) -> None:
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in KIT_OSDI:
        if not (osdi / name).is_file():
            raise SimulationError(f"kit model {osdi / name} missing")
        lines.append(f"osdi {osdi / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def parse_value(lines: list[str], name: str) -> float:
    for line in lines:
        match = VALUE.match(line)
        if match and match.group(1).lower() == name.lower():
            return float(match.group(2))
    raise SimulationError(f"no value for {name} in {lines!r}")


class Session:
    """One ngspice process in pipe mode: one mismatch draw, one transient that can be paused and resumed."""

    def __init__(self, deck: Path, folder: Path, log: Path):
        self.folder = folder
        self.log = open(log, "w")
        self.count = 0
        self.time = 0.0
        self.process = subprocess.Popen(
            ["ngspice", "-p"],
            cwd=folder,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            bufsize=1,
        )
        self.command(f"source {deck.name}")

    def command(self, text: str) -> list[str]:
        self.count += 1
        marker = f"@@done{self.count}"
        self.log.write(f"> {text}\n")
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise SimulationError(f"ngspice died before '{text}'") from error
        lines = []
        for line in self.process.stdout:
            line = line.rstrip("\n")
            if line.strip() == marker:
                break
            if line.startswith(" Reference value"):
                continue
            self.log.write(line + "\n")
            lines.append(line)
        else:
            raise SimulationError(f"ngspice ended during '{text}'")
        self.log.flush()
        bad = [line for line in lines if FATAL.search(line)]
        if bad:
            raise SimulationError(f"'{text}': {bad[0].strip()}")
        return lines

    def run_until(self, time: float) -> None:
        """Advance the transient to time; the first call starts it."""
        if time <= self.time:
            raise SimulationError(f"cannot run back to {time!r} from {self.time!r}")
        self.command("delete all")
        self.command(f"stop when time > {time:.6e}")
        lines = self.command("run" if self.time == 0.0 else "resume")
        if not any("condition met" in line for line in lines):
            raise SimulationError(f"transient did not reach {time:.6e}: {lines[-3:]!r}")
        self.time = time

    def alter(self, source: str, value: float) -> None:
        self.command(f"alter {source} dc={value:.9g}")

    def value_at(self, expression: str, time: float) -> float:
        if time > self.time:
            raise SimulationError(f"{time!r} is past the simulated {self.time!r}")
        self.count += 1
        name = f"probe{self.count}"
        return parse_value(self.command(f"meas tran {name} find {expression} at={time:.9e}"), name)

    def average(self, expression: str, start: float, stop: float) -> float:
        self.count += 1
        name = f"average{self.count}"
        return parse_value(self.command(f"meas tran {name} avg {expression} from={start:.9e} to={stop:.9e}"), name)

    def crossing_time(self, expression: str, level: float, edge: str, start: float, stop: float) -> float:
        """First time between start and stop that expression crosses level on edge (rise or fall); no crossing is
        an error."""
        self.count += 1
        name = f"crossing{self.count}"
        return parse_value(self.command(
            f"meas tran {name} when {expression}={level:.6g} {edge}=1 from={start:.9e} to={stop:.9e}"), name)

    def close(self) -> None:
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()
