import os
import subprocess
import sys
from pathlib import Path

import pytest

from sar10.wiring import WiringInputError, imbalance, report

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def figures(name):
    values = {}
    for line in report(CASES / name):
        if not line.startswith("#"):
            key, value = line.split(" = ")
            values[key] = float(value)
    return values


def test_known_totals_and_couplings():
    f = figures("wiring_known.spice")
    assert f["wiring_lp_ff"] == pytest.approx(8.65, abs=1e-4)
    assert f["wiring_ln_ff"] == pytest.approx(6.45, abs=1e-4)
    assert f["wiring_sp_ff"] == pytest.approx(33.25, abs=1e-4)
    assert f["wiring_sn_ff"] == pytest.approx(37.5, abs=1e-4)
    assert f["wiring_inp_ff"] == pytest.approx(1.0, abs=1e-4)
    assert f["wiring_inn_ff"] == pytest.approx(3.0, abs=1e-4)
    assert f["wiring_vtrp_ff"] == pytest.approx(2.0, abs=1e-4)
    assert f["wiring_vtrn_ff"] == pytest.approx(1.75, abs=1e-4)
    # two capacitors between one pair of nets add, whichever way round
    assert f["coupling_htail_lp_ff"] == pytest.approx(0.4, abs=1e-4)
    assert f["coupling_htail_ln_ff"] == pytest.approx(0.1, abs=1e-4)
    assert f["coupling_reset_lp_ff"] == pytest.approx(0.05, abs=1e-4)
    assert f["coupling_reset_ln_ff"] == pytest.approx(0.15, abs=1e-4)
    assert f["coupling_tail_imbalance_pct"] == pytest.approx(0.0, abs=1e-2)
    assert f["coupling_summing_vtrp_ff"] == pytest.approx(2.0, abs=1e-4)
    assert f["coupling_summing_vtrn_ff"] == pytest.approx(1.75, abs=1e-4)


def test_imbalance_is_percent_of_the_mean_and_signed():
    f = figures("wiring_known.spice")
    assert f["wiring_lp_imbalance_pct"] == pytest.approx(100 * 2.2 / 7.55, abs=0.01)
    assert f["wiring_sp_imbalance_pct"] == pytest.approx(-100 * 4.25 / 35.375, abs=0.01)
    assert f["coupling_htail_imbalance_pct"] == pytest.approx(120.0, abs=0.01)
    assert f["coupling_reset_imbalance_pct"] == pytest.approx(-100.0, abs=0.01)
    assert imbalance(3.0, 1.0) == pytest.approx(100.0)
    assert imbalance(1.0, 3.0) == pytest.approx(-100.0)


def test_swapped_pair_turns_the_sign():
    known, swapped = figures("wiring_known.spice"), figures("wiring_swapped.spice")
    assert swapped["wiring_lp_ff"] == pytest.approx(known["wiring_ln_ff"], abs=1e-4)
    assert swapped["wiring_sn_ff"] == pytest.approx(known["wiring_sp_ff"], abs=1e-4)
    for name in ("wiring_lp_imbalance_pct", "wiring_sp_imbalance_pct", "coupling_htail_imbalance_pct",
                 "coupling_reset_imbalance_pct"):
        assert known[name] != 0
        assert swapped[name] == pytest.approx(-known[name], abs=0.01)


def test_neighbours_capacitors_are_not_counted():
    # the file's second subcircuit puts 1 pF between lp and ln
    assert figures("wiring_known.spice")["wiring_lp_ff"] < 10


def test_no_coupling_on_either_side_gives_no_percentage():
    lines = report(CASES / "wiring_known.spice")
    assert "coupling_window_lp_ff = 0.0000" in lines
    assert not any(line.startswith("coupling_window_imbalance_pct") for line in lines)
    assert any(line.startswith("# coupling_window_imbalance_pct") for line in lines)


def test_schematic_prints_no_figure():
    lines = report(CASES / "wiring_schematic.spice")
    assert len(lines) == 1 and lines[0].startswith("#") and "schematic" in lines[0]


@pytest.mark.parametrize("name", ["wiring_missing.spice", "wiring_garbled.spice", "wiring_truncated.spice",
                                  "no_such_file.spice"])
def test_bad_input_fails(name):
    with pytest.raises(WiringInputError):
        report(CASES / name)


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "sar10.wiring"], cwd=ROOT, env=env, capture_output=True, text=True)


def test_post_script_reads_the_run_folder(tmp_path):
    (tmp_path / "cells.spice").write_text((CASES / "wiring_known.spice").read_text())
    done = run_post(tmp_path)
    assert done.returncode == 0
    assert "wiring_lp_ff = 8.6500" in done.stdout.splitlines()


@pytest.mark.parametrize("name", ["wiring_missing.spice", "wiring_garbled.spice", None])
def test_post_script_exits_non_zero_on_bad_input(tmp_path, name):
    if name:
        (tmp_path / "cells.spice").write_text((CASES / name).read_text())
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "= " not in done.stdout


def test_post_script_on_a_schematic_exits_zero_with_a_comment(tmp_path):
    (tmp_path / "cells.spice").write_text((CASES / "wiring_schematic.spice").read_text())
    done = run_post(tmp_path)
    assert done.returncode == 0
    assert all(line.startswith("#") for line in done.stdout.splitlines())
