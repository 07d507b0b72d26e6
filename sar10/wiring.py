"""Balance of the drawn comparator's wiring, read from its extracted netlist.

Magic gives each piece of wiring capacitance as a capacitor Cw<n> between two nets. A net's wiring total is the
sum of every such capacitor on it, and a coupling is the sum of those between two nets. Each p net is compared
with its n twin, and each switching net's coupling to lp with its coupling to ln; the imbalance of a pair is

    100 (p - n) / ((p + n) / 2)  percent,

positive where the p side (or lp) carries more.

Run as a bench's post script: it reads $SIGNOFF_DIR/cells.spice (or the file given as its argument) and prints
"name = number" lines in fF and percent. A netlist whose comparator has no wiring capacitors is a schematic run,
and gets a '#' line and no figure; a missing file, a garbled line or a missing net is an error.
"""

import math
import os
import re
import sys
from pathlib import Path

CELL = "comparator"

# net names in the flat extraction, as the schematic's hierarchy gives them
PAIRS = (
    ("lp", "lp", "ln"),
    ("sp", "xpreamp_sp", "xpreamp_sn"),
    ("in", "inp", "inn"),
    ("vtr", "vtrp", "vtrn"),
)

# nets that switch while the latch nodes integrate or regenerate
SWITCHING = (
    ("htail", "xlatch_htail"),
    ("reset", "xlatch_reset"),
    ("tail", "xlatch_tail"),
    ("window", "xlatch_window"),
)

# the summing nodes into each correction input: the neutralisation devices make a summing-node swing reach vtrp
# and vtrn alike, and the wiring must not undo it
SUMMING = ("xpreamp_sp", "xpreamp_sn")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


class WiringInputError(ValueError):
    pass


def spice_number(text: str) -> float:
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def read_cell(path: Path, cell: str = CELL) -> tuple[set[str], list[tuple[str, str, float]]]:
    """The nets of one subcircuit and its wiring capacitors (a, b, farads)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WiringInputError(f"{path}: {error.strerror}") from None
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((number, line.split("$")[0]))
    nets, wires = set(), []
    inside = found = False
    for number, line in lines:
        words = line.split()
        if not words:
            continue
        card = words[0].lower()
        if card == ".subckt":
            if inside:
                raise WiringInputError(f"{path}:{number}: .subckt inside {cell}")
            if len(words) > 1 and words[1].lower() == cell:
                if found:
                    raise WiringInputError(f"{path}:{number}: {cell} defined twice")
                inside = found = True
                nets.update(w for w in words[2:] if "=" not in w)
        elif card == ".ends":
            inside = False
        elif not inside:
            continue
        elif card.startswith("cw"):
            if len(words) != 4:
                raise WiringInputError(f"{path}:{number}: not a capacitor between two nets: {line.strip()[:60]!r}")
            try:
                value = spice_number(words[3])
            except ValueError:
                raise WiringInputError(f"{path}:{number}: not a value: {words[3][:30]!r}") from None
            if not math.isfinite(value) or value < 0 or value > 1e-9:
                raise WiringInputError(f"{path}:{number}: wiring capacitance out of range: {words[3]}")
            wires.append((words[1], words[2], value))
            nets.update(words[1:3])
        elif card[0] == ".":
            continue
        elif card[0].isalpha() and len(words) >= 3:
            nets.update(w for w in words[1:] if "=" not in w and not NUMBER.match(w))
        else:
            raise WiringInputError(f"{path}:{number}: unknown card: {line.strip()[:60]!r}")
    if not found:
        raise WiringInputError(f"{path}: no subcircuit {cell}")
    if inside:
        raise WiringInputError(f"{path}: {cell} has no .ends")
    return nets, wires


class Wiring:
    def __init__(self, nets: set[str], wires: list[tuple[str, str, float]]):
        self.nets = nets
        self.totals: dict[str, float] = {}
        self.between: dict[frozenset, float] = {}
        for a, b, value in wires:
            for n in {a, b}:
                self.totals[n] = self.totals.get(n, 0.0) + value
            key = frozenset((a, b))
            self.between[key] = self.between.get(key, 0.0) + value

    def need(self, net: str) -> None:
        if net not in self.nets:
            raise WiringInputError(f"net {net} is not in the extraction")

    def total(self, net: str) -> float:
        self.need(net)
        return self.totals.get(net, 0.0) * 1e15

    def coupling(self, a: str, b: str) -> float:
        self.need(a)
        self.need(b)
        return self.between.get(frozenset((a, b)), 0.0) * 1e15


def imbalance(p: float, n: float) -> float | None:
    """Percent of the pair's mean, positive where p is larger; none for a pair with nothing on either side."""
    if p + n <= 0:
        return None
    return 100.0 * (p - n) / ((p + n) / 2)


def figures(wiring: Wiring) -> list[tuple[str, float | None]]:
    out = []
    for name, p, n in PAIRS:
        out.append((f"wiring_{p.split('_')[-1]}_ff", wiring.total(p)))
        out.append((f"wiring_{n.split('_')[-1]}_ff", wiring.total(n)))
        out.append((f"wiring_{name}_imbalance_pct", imbalance(wiring.total(p), wiring.total(n))))
    for name, net in SWITCHING:
        p, n = wiring.coupling(net, "lp"), wiring.coupling(net, "ln")
        out += [(f"coupling_{name}_lp_ff", p), (f"coupling_{name}_ln_ff", n),
                (f"coupling_{name}_imbalance_pct", imbalance(p, n))]
    p = sum(wiring.coupling(net, "vtrp") for net in SUMMING)
    n = sum(wiring.coupling(net, "vtrn") for net in SUMMING)
    out += [("coupling_summing_vtrp_ff", p), ("coupling_summing_vtrn_ff", n),
            ("coupling_summing_imbalance_pct", imbalance(p, n))]
    return out


def report(path: Path, cell: str = CELL) -> list[str]:
    nets, wires = read_cell(path, cell)
    if not wires:
        return [f"# {cell} is a schematic here (no wiring capacitors): no wiring balance figures"]
    lines = []
    for name, value in figures(Wiring(nets, wires)):
        if value is None:
            lines.append(f"# {name}: no wiring on either side")
        else:
            lines.append(f"{name} = {value:.4f}" if name.endswith("_ff") else f"{name} = {value:.2f}")
    return lines


def main(argv: list[str]) -> int:
    if len(argv) > 1:
        path = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "cells.spice"
    else:
        print("wiring: give a netlist or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        lines = report(path)
    except WiringInputError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
