import json
import os
import re
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path("ihp-sg13g2") / "sar_logic" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# one flow on two cores takes about a minute; a hung tool fails loudly
TIMEOUT_S = 1800

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowReportError(Exception):
    pass


def read(path: Path) -> str:
    if not path.is_file():
        raise FlowReportError(f"{path}: no such report")
    return path.read_text()


def corner_slacks(text: str) -> dict[str, dict[str, float]]:
    """Worst slack over all path groups, {check: {corner: ns}}, from flow/corners.tcl's report."""
    slacks: dict[str, dict[str, float]] = {check: {} for check in CHECKS}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or re.fullmatch(r"-+", line.strip()) or words == ["Group", "Slack"]:
            continue
        heading = re.fullmatch(r"corner (\S+) (setup|hold)", line.strip())
        row = re.fullmatch(rf"(\S.*?)\s+({NUMBER})", line.strip())
        if heading:
            corner, check = heading.groups()
            if corner not in CORNERS:
                raise FlowReportError(f"line {number}: corner {corner} is none of {', '.join(CORNERS)}")
            if corner in slacks[check]:
                raise FlowReportError(f"line {number}: corner {corner} {check} twice")
            section = (corner, check)
            slacks[check][corner] = float("inf")
        elif row and section:
            corner, check = section
            slacks[check][corner] = min(slacks[check][corner], float(row.group(2)))
        else:
            raise FlowReportError(f"line {number}: unparsed: {line!r}")
    for check in CHECKS:
        for corner in CORNERS:
            if slacks[check].get(corner, float("inf")) == float("inf"):
                raise FlowReportError(f"no {check} slack at corner {corner}")
    return slacks


def worst(slacks: dict[str, float]) -> tuple[float, str]:
    corner = min(CORNERS, key=lambda name: slacks[name])
    return slacks[corner], corner


def route_violations(metrics: dict, drc_text: str) -> int:
    """Detailed router's violations and antenna nets; the router's report must count the same violations."""
    try:
        drc = metrics["detailedroute__route__drc_errors"]
        antenna = metrics["detailedroute__antenna__violating__nets"]
    except KeyError as missing:
        raise FlowReportError(f"route metrics have no {missing}") from None
    if not all(type(value) is int and value >= 0 for value in (drc, antenna)):
        raise FlowReportError(f"route metrics are no counts: {drc!r}, {antenna!r}")
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if listed != drc:
        raise FlowReportError(f"the router's report lists {listed} violations, its metrics {drc}")
    return drc + antenna


# window and whole-chip densities: met by the chip's fill around the macro, never by a block alone
CHIP_DENSITY = re.compile(r"\bglobal\b|coverage ratio for any", re.IGNORECASE)


def drc_markers(text: str) -> tuple[int, int]:
    """KLayout markers of the routed GDS: (of block rules, of chip density rules)."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowReportError(f"drc report: {error}") from None
    categories, items = root.find("categories"), root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise FlowReportError("drc report has no categories or items")
    rules = {category.findtext("name"): category.findtext("description") or "" for category in categories}
    if not rules:
        raise FlowReportError("drc report lists no rules")
    block = density = 0
    for item in items:
        name = (item.findtext("category") or "").strip("'")
        if name not in rules:
            raise FlowReportError(f"drc marker of an unknown rule {name!r}")
        if CHIP_DENSITY.search(rules[name]):
            density += 1
        else:
            block += 1
    return block, density


def logic_power_w(text: str) -> float:
    """Total power from report_activity_annotation and report_power; every pin's activity from the VCD."""
    annotated = {}
    total = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or re.fullmatch(r"-+", line.strip()):
            continue
        if words[0] == "Group" or words[-1] == "(Watts)" or all(re.fullmatch(rf"{NUMBER}%", w) for w in words):
            continue
        if len(words) == 2 and re.fullmatch(r"\d+", words[1]):
            annotated[words[0]] = int(words[1])
        elif len(words) == 6 and all(re.fullmatch(NUMBER, w) for w in words[1:5]) and words[5].endswith("%"):
            if words[0] == "Total":
                total = float(words[4])
        else:
            raise FlowReportError(f"line {number}: unparsed: {line!r}")
    if annotated.get("vcd", 0) == 0:
        raise FlowReportError("no pin activity read from the VCD")
    if annotated.get("unannotated", -1) != 0:
        raise FlowReportError(f"pins without activity: {annotated.get('unannotated', 'not reported')}")
    if total is None:
        raise FlowReportError("no Total row in the power report")
    return total


def activity(text: str) -> int:
    """Conversions of the gate-level run, which must all give the ideal code."""
    values = {}
    for name in ("conversions", "code_errors"):
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowReportError(f"the activity run printed {name} {len(found)} times")
        values[name] = int(found[0])
    if values["code_errors"] or not values["conversions"]:
        raise FlowReportError(f"gate-level run: {values['conversions']} conversions, {values['code_errors']} wrong")
    return values["conversions"]


def metric(metrics: dict, name: str) -> float:
    value = metrics.get(name)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowReportError(f"final metrics have no number {name}")
    return value


def load_json(path: Path) -> dict:
    try:
        return json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: {error}") from None


def run_flow(work: Path) -> tuple[float, float]:
    work.mkdir(parents=True, exist_ok=True)
    log = work / "run.log"
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with log.open("w") as output:
            result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        sys.exit(f"flow: timed out after {TIMEOUT_S} s, log in {log}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        sys.stdout.write(log.read_text()[-4000:])
        sys.exit(f"flow: flow/run.sh exit code {result.returncode}, log in {log}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return time.monotonic() - start, cpu


def main() -> int:
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
    wall, cpu = run_flow(work)
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    try:
        violations = route_violations(load_json(logs / "5_2_route.json"), read(reports / "5_route_drc.rpt"))
        drc, density = drc_markers(read(reports / "6_drc.lyrdb"))
        slacks = corner_slacks(read(reports / "6_corners.rpt"))
        power = logic_power_w(read(reports / "6_power.rpt"))
        conversions = activity(read(reports / "6_activity.rpt"))
        final = load_json(logs / "6_report.json")
        area = metric(final, "finish__design__die__area")
        cells = metric(final, "finish__design__instance__count__stdcell")
    except FlowReportError as error:
        sys.exit(f"flow: {error}")

    setup, setup_corner = worst(slacks["setup"])
    hold, hold_corner = worst(slacks["hold"])
    print(f"# flow: {wall:.0f} s wall, {cpu:.0f} s cpu, in {work}")
    for check in CHECKS:
        for corner in CORNERS:
            print(f"{check}_slack_{corner}_ns = {slacks[check][corner]:.3f}")
    print(f"# worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"router_violations = {violations}")
    print(f"drc_violations = {drc}")
    print(f"drc_chip_density_rules = {density}")
    # the router's, its antenna nets and klayout's block rules; chip density rules apart
    print(f"route_violations = {violations + drc}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    # typical liberty, 1.2 V 25 C; activity of a zero-delay gate-level run of sine conversions
    print(f"# power: activity of {conversions} conversions of a 19 kHz sine, typical corner")
    print(f"logic_power_uw = {power * 1e6:.2f}")
    # die area: the core and the margin that holds the supply rings
    print(f"area_um2 = {area:.1f}")
    print(f"cell_count = {cells:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
