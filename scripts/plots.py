"""Draws the datasheet's plots from the logs of one `signoff run signoff/adc.toml`.

usage: python3 scripts/plots.py [--ramp] BUILD_FOLDER OUTPUT_FOLDER
BUILD_FOLDER is the run's build/signoff/adc; the comparator in that run is its extraction, the other blocks schematics.
--ramp draws only the ramp's code error, from a `signoff sim signoff/adc.toml ramp --corner tt --out BUILD_FOLDER`.
"""

import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CONVERSION = re.compile(r"^# conversion \d+: input ([-+0-9.]+) V, code (\d+), error ([-+0-9.]+) LSB, model code (\d+)$")
CODE = re.compile(r"^# code (\d+): trim voltage ([-+0-9.]+) mV, trip point ([-+0-9.]+) mV$")
FIGURE = re.compile(r"^(offset_before_trim_mv|offset_after_trim_mv) = ([-+0-9.eE]+)$")
SAMPLE = re.compile(r"^(tt|slow|fast) sample (\d+)$")
CORNERS = ("tt", "slow", "fast")
SAMPLES = 40


def lines(path: Path) -> list[str]:
    if not path.is_file():
        sys.exit(f"plots: {path} missing")
    return path.read_text().splitlines()


def matches(path: Path, pattern: re.Pattern) -> list[tuple[str, ...]]:
    found = [m.groups() for m in map(pattern.match, lines(path)) if m]
    if not found:
        sys.exit(f"plots: nothing matching {pattern.pattern!r} in {path}")
    return found


def finish(figure, axis, labels: tuple[str, str], title: str, path: Path) -> None:
    axis.set_xlabel(labels[0])
    axis.set_ylabel(labels[1])
    axis.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path)


def ramp(build: Path, out: Path) -> None:
    rows = matches(build / "spec" / "ramp" / "tt" / "command.log", CONVERSION)
    volts = [float(r[0]) for r in rows]
    errors = [float(r[2]) for r in rows]
    # the model's codes against the transistors' best-fit line
    model_errors = [error + int(r[3]) - int(r[1]) for error, r in zip(errors, rows)]
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    axis.plot(volts, errors, "o-", label="transistors")
    axis.plot(volts, model_errors, "x", label="model")
    axis.legend(fontsize=8)
    axis.axhline(2, color="r", ls="--")
    axis.axhline(-2, color="r", ls="--")
    finish(figure, axis, ("differential input (V)", "code error (LSB)"),
           "Ramp codes from the best-fit line, tt, extracted comparator", out / "ramp_error.png")


def trim_codes(build: Path, out: Path) -> None:
    rows = matches(build / "spec" / "trimrange" / "tt" / "command.log", CODE)
    codes = [int(r[0]) for r in rows]
    trips = [float(r[2]) for r in rows]
    if codes != list(range(64)):
        sys.exit(f"plots: trim codes {codes} are not 0..63")
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    axis.step(codes, trips, where="mid")
    finish(figure, axis, ("trim code", "trip point (mV)"),
           "Trip point against trim code, tt, extracted comparator", out / "trim_codes.png")


def trim_offsets(build: Path, out: Path) -> None:
    figure, axes = plt.subplots(1, 2, figsize=(7, 3), dpi=100, sharey=True)
    for axis, corner in zip(axes, ("slow", "fast")):
        runs = sorted((build / "spec" / "trim").glob(f"{corner}_sample_*"))
        if len(runs) != 40:
            sys.exit(f"plots: {len(runs)} trim runs at {corner}, expected 40")
        before, after = [], []
        for run in runs:
            values = dict(matches(run / "command.log", FIGURE))
            if set(values) != {"offset_before_trim_mv", "offset_after_trim_mv"}:
                sys.exit(f"plots: {run} lacks a trim figure")
            before.append(float(values["offset_before_trim_mv"]))
            after.append(float(values["offset_after_trim_mv"]))
        axis.plot(before, after, "o", ms=3)
        axis.axhline(1, color="r", ls="--")
        axis.axhline(-1, color="r", ls="--")
        axis.set_xlabel("offset before trim (mV)")
        axis.set_title(f"{corner}, 40 samples")
    axes[0].set_ylabel("offset after trim (mV)")
    figure.suptitle("Comparator offset, extracted comparator", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "trim_offsets.png")


def sndr_samples(build: Path) -> dict[str, dict[int, float]]:
    """model.sndr_db of every corner and sample, from the rows of the binding row sndr in spec/values.csv."""
    path = build / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"plots: {path} missing")
    found = {corner: {} for corner in CORNERS}
    with path.open(newline="") as table:
        for row in csv.DictReader(table):
            if row["row"] != "sndr":
                continue
            where = SAMPLE.match(row["where"])
            if not where or row["unit"] != "dB":
                sys.exit(f"plots: {path}: sndr row {row['where']!r} in {row['unit']!r} is not a corner's sample in dB")
            try:
                value = float(row["value"])
            except ValueError:
                sys.exit(f"plots: {path}: sndr at {row['where']} is {row['value']!r}, not a number")
            if not math.isfinite(value):
                sys.exit(f"plots: {path}: sndr at {row['where']} is {value}")
            found[where[1]][int(where[2])] = value
    for corner, values in found.items():
        if sorted(values) != list(range(1, SAMPLES + 1)):
            sys.exit(f"plots: {path}: {len(values)} sndr samples at {corner}, expected samples 1..{SAMPLES}")
    return found


def model_sndr(found: dict[str, dict[int, float]], out: Path) -> None:
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    for corner, values in found.items():
        samples = sorted(values)
        axis.plot(samples, [values[s] for s in samples], "o", ms=3, label=corner)
    axis.axhline(56, color="r", ls="--")
    axis.axhline(59, color="r", ls=":")
    axis.legend(fontsize=8)
    finish(figure, axis, ("capacitor-mismatch sample", "SNDR (dB)"),
           "SNDR, full-scale 19 kHz sine at 200 kS/s, model", out / "model_sndr.png")


def model_spectrum(build: Path, found: dict[str, dict[int, float]], out: Path) -> None:
    corner, sample = min(((c, s) for c in found for s in found[c]), key=lambda key: found[key[0]][key[1]])
    path = build / "spec" / "model" / f"{corner}_sample_{sample}" / "spectrum.txt"
    rows = []
    for number, line in enumerate(lines(path), 1):
        try:
            hertz, dbfs = (float(word) for word in line.split())
        except ValueError:
            sys.exit(f"plots: {path}:{number}: not a frequency and a level: {line.strip()[:60]!r}")
        if not (math.isfinite(hertz) and math.isfinite(dbfs)):
            sys.exit(f"plots: {path}:{number}: a frequency or level is not finite: {line.strip()[:60]!r}")
        rows.append((hertz, dbfs))
    hertz = [r[0] for r in rows]
    if len(rows) < 128 or any(b <= a for a, b in zip(hertz, hertz[1:])):
        sys.exit(f"plots: {path}: {len(rows)} rows, expected at least 128 with rising frequencies")
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    axis.plot([h / 1e3 for h in hertz], [r[1] for r in rows], lw=0.6)
    finish(figure, axis, ("frequency (kHz)", "level (dBFS)"),
           f"Model spectrum, {corner} sample {sample}, the lowest SNDR ({found[corner][sample]:.1f} dB)",
           out / "model_spectrum.png")


def main() -> int:
    arguments = sys.argv[1:]
    ramp_only = arguments[:1] == ["--ramp"]
    if ramp_only:
        arguments = arguments[1:]
    if len(arguments) != 2:
        sys.exit(__doc__)
    build, out = Path(arguments[0]), Path(arguments[1])
    out.mkdir(parents=True, exist_ok=True)
    ramp(build, out)
    if ramp_only:
        print(f"plot: {out / 'ramp_error.png'}")
        return 0
    trim_codes(build, out)
    trim_offsets(build, out)
    found = sndr_samples(build)
    model_sndr(found, out)
    model_spectrum(build, found, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
