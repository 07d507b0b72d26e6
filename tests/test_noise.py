import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sar10.noise import BOLTZMANN, NoiseInputError, estimate, read_density, read_figures, weighted_current

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

T_INT = 2.5e-9
TAU = 0.6e-9
GM = 80e-6
C_L = 25e-15
PREGAIN = 8.0
NFACTOR = 1.4
WHITE = 4e-24  # A^2/Hz
CELSIUS = 25.0


def white_window(t_int, tau):
    """Closed form of the integral of sinc^2(f t_int) / (1 + (2 pi f tau)^2) from 0 to infinity."""
    return (t_int - tau * (1 - math.exp(-t_int / tau))) / (2 * t_int**2)


def spectrum(level):
    frequency = np.geomspace(100, 1e11, 361)
    return frequency, np.full_like(frequency, level)


def write_run(folder, total=WHITE, quiet=WHITE, figures=None):
    figures = figures or run_figures()
    for name, level in (("noise_density.txt", total), ("noise_density_quiet.txt", quiet)):
        frequency, density = spectrum(level)
        np.savetxt(folder / name, np.column_stack([frequency, np.sqrt(density)]))
    (folder / "noise_figures.txt").write_text("".join(f"{name} {value:.6e}\n" for name, value in figures.items()))


def test_white_noise_through_the_integration_window_alone():
    frequency, density = spectrum(WHITE)
    assert weighted_current(frequency, density, T_INT, 1e-15) == pytest.approx(WHITE / (2 * T_INT), rel=0.01)


def test_white_noise_through_integration_and_regeneration():
    frequency, density = spectrum(WHITE)
    expected = WHITE * white_window(T_INT, TAU)
    assert weighted_current(frequency, density, T_INT, TAU) == pytest.approx(expected, rel=0.01)
    swapped = WHITE * white_window(TAU, T_INT)
    assert abs(weighted_current(frequency, density, TAU, T_INT) - swapped) < 0.01 * swapped
    assert abs(expected - swapped) > 0.2 * expected


def test_estimate_refers_to_the_input_and_adds_the_latch(tmp_path):
    write_run(tmp_path, total=2 * WHITE, quiet=WHITE)
    parts = estimate(tmp_path, CELSIUS)
    preamp = WHITE * white_window(T_INT, TAU) / GM**2
    latch = (NFACTOR + 2) * BOLTZMANN * (CELSIUS + 273.15) / C_L / PREGAIN**2
    assert parts["noise_preamp_mv"] == pytest.approx(1e3 * math.sqrt(preamp), rel=0.01)
    assert parts["noise_trim_mv"] == pytest.approx(1e3 * math.sqrt(preamp), rel=0.02)
    assert parts["noise_latch_mv"] == pytest.approx(1e3 * math.sqrt(latch), rel=0.001)
    assert parts["noise_mv_rms"] == pytest.approx(1e3 * math.sqrt(2 * preamp + latch), rel=0.01)


def run_figures(**changes):
    return {"gm": GM, "c_l": C_L, "t_int": T_INT, "pregain": PREGAIN, "tau": TAU, "nfactor": NFACTOR} | changes


def test_gm_and_pregain_are_not_swapped(tmp_path):
    write_run(tmp_path)
    base = estimate(tmp_path, CELSIUS)
    write_run(tmp_path, figures=run_figures(gm=2 * GM, c_l=2 * C_L))
    doubled = estimate(tmp_path, CELSIUS)
    assert doubled["noise_preamp_mv"] == pytest.approx(base["noise_preamp_mv"] / 2, rel=0.001)
    assert doubled["noise_latch_mv"] == pytest.approx(base["noise_latch_mv"] / math.sqrt(2), rel=0.001)


def test_the_latch_part_takes_the_measured_pregain(tmp_path):
    write_run(tmp_path)
    base = estimate(tmp_path, CELSIUS)
    write_run(tmp_path, figures=run_figures(pregain=1.14 * PREGAIN))
    assert estimate(tmp_path, CELSIUS)["noise_latch_mv"] == pytest.approx(base["noise_latch_mv"] / 1.14, rel=0.001)


@pytest.mark.parametrize("ratio", [0.84, 1.16, 0.4, 2.5])
def test_a_measured_pregain_beyond_15_percent_of_the_linear_one_fails(tmp_path, ratio):
    write_run(tmp_path, figures=run_figures(pregain=ratio * PREGAIN))
    with pytest.raises(NoiseInputError, match="pre-gain"):
        estimate(tmp_path, CELSIUS)


@pytest.mark.parametrize("ratio", [0.86, 1.14])
def test_a_measured_pregain_within_15_percent_stands(tmp_path, ratio):
    write_run(tmp_path, figures=run_figures(pregain=ratio * PREGAIN))
    assert estimate(tmp_path, CELSIUS)["noise_mv_rms"] > 0


@pytest.mark.parametrize("name", ["gm", "c_l", "t_int", "pregain", "tau", "nfactor"])
def test_a_missing_figure_fails(tmp_path, name):
    write_run(tmp_path)
    path = tmp_path / "noise_figures.txt"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if line.split()[0] != name))
    with pytest.raises(NoiseInputError, match=name):
        estimate(tmp_path, CELSIUS)


@pytest.mark.parametrize("line", [
    "pregain 8.O",
    "pregain nan",
    "pregain -8",
    "pregain 0",
    "pregain 8 9",
    "pregain",
    "pregain_measured 8",
    "tau 6e-10",
])
def test_a_garbled_figure_fails(tmp_path, line):
    write_run(tmp_path)
    path = tmp_path / "noise_figures.txt"
    name = line.split()[0]
    kept = [row for row in path.read_text().splitlines() if row.split()[0] != name or name == "tau"]
    path.write_text("\n".join(kept + [line]) + "\n")
    with pytest.raises(NoiseInputError):
        estimate(tmp_path, CELSIUS)


def test_a_missing_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "noise_density_quiet.txt").unlink()
    with pytest.raises(FileNotFoundError):
        estimate(tmp_path, CELSIUS)


def test_garbled_density_fails():
    with pytest.raises(NoiseInputError):
        read_density(CASES / "noise_density_garbled.txt")


def test_short_figures_fail():
    with pytest.raises(NoiseInputError):
        read_figures(CASES / "noise_figures_short.txt")


@pytest.mark.parametrize("rows", [
    "1e3 1e-12\n1e2 1e-12\n" * 6,  # frequencies falling
    "".join(f"{10**k} nan\n" for k in range(2, 14)),
    "".join(f"{10**k} 0\n" for k in range(2, 14)),
    "".join(f"{10**k} -1e-12\n" for k in range(2, 14)),
    "".join(f"{10**k} 1e-12 3\n" for k in range(2, 14)),
    "",
])
def test_bad_density_rows_fail(tmp_path, rows):
    (tmp_path / "density.txt").write_text(rows)
    with pytest.raises(NoiseInputError):
        read_density(tmp_path / "density.txt")


def test_post_exits_nonzero_and_prints_no_figure_without_its_files(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="25")
    done = subprocess.run([sys.executable, "-m", "sar10.noise"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "noise_mv_rms" not in done.stdout


def test_post_exits_nonzero_and_prints_no_figure_when_the_pregains_differ(tmp_path):
    write_run(tmp_path, figures=run_figures(pregain=1.2 * PREGAIN))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="25")
    done = subprocess.run([sys.executable, "-m", "sar10.noise"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert "pre-gain" in done.stderr


def test_post_prints_each_part(tmp_path):
    write_run(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="25")
    done = subprocess.run([sys.executable, "-m", "sar10.noise"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines() if " = " in line]
    assert names == ["noise_preamp_mv", "noise_trim_mv", "noise_latch_mv", "noise_mv_rms"]
    assert "estimate from .noise" in done.stdout
