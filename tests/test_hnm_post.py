"""Hold noise margin tests."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from regfile.hnm_post import FORCED_Q, FORCED_QB, noise_margin
from regfile.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


def inverter(middle, half_width, vdd=VDD):
    """Ideal piecewise-linear inverter: VDD below the transition, 0 above it."""
    return lambda x: np.interp(x, [middle - half_width, middle + half_width], [vdd, 0.0])


def step_butterfly(trip_q, trip_qb, vdd=VDD):
    """Curves of two step inverters, with their vertical segments as sample pairs.

    The inverter driven by Q trips at trip_q and the one driven by QB at
    trip_qb. The upper-left lobe is trip_q by vdd - trip_qb, the lower-right
    lobe vdd - trip_q by trip_qb."""
    forced_q = (np.array([0, trip_q, trip_q, vdd]), np.array([vdd, vdd, 0, 0]))
    forced_qb = (np.array([vdd, vdd, 0, 0]), np.array([0, trip_qb, trip_qb, vdd]))
    return forced_q, forced_qb


def swept_butterfly(q_inverter, qb_inverter, vdd=VDD, step=5e-3):
    """Curves as the bench writes them, in 5 mV steps of the forced node."""
    sweep = np.linspace(0, vdd, int(round(vdd / step)) + 1)
    return (sweep, qb_inverter(sweep)), (q_inverter(sweep), sweep)


def write_curves(folder, forced_q, forced_qb):
    for name, (q, qb) in ((FORCED_Q, forced_q), (FORCED_QB, forced_qb)):
        with open(folder / name, "w") as stream:
            stream.write(" v-sweep          v(x1.q)          v(x1.qb)\n")
            for index in range(len(q)):
                sweep = q[index] if name == FORCED_Q else qb[index]
                stream.write(f" {sweep: .9e} {q[index]: .9e} {qb[index]: .9e}\n")


def run_post(folder, vdd=VDD):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd), SIGNOFF_CORNER="tt",
               SIGNOFF_TEMP="27", SIGNOFF_SEED="1")
    return subprocess.run([sys.executable, "-m", "regfile.hnm_post"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


# check known answers

@pytest.mark.parametrize("trip_q, trip_qb, margin", [
    (0.7, 0.8, 0.7),   # upper-left lobe smaller, 0.7 by 1.0 against 1.1 by 0.8
    (1.1, 0.6, 0.6),   # lower-right lobe smaller, 1.1 by 1.2 against 0.7 by 0.6
    (0.9, 0.9, 0.9),
])
def test_step_inverters(trip_q, trip_qb, margin):
    assert noise_margin(*step_butterfly(trip_q, trip_qb)) == pytest.approx(margin, abs=1e-9)


def test_symmetric_linear_inverters():
    # transitions from 0.8 to 1.0 V, the squares reach from 0 to 0.8 V
    curves = swept_butterfly(inverter(0.9, 0.1), inverter(0.9, 0.1))
    assert noise_margin(*curves) == pytest.approx(0.8, abs=1e-6)


@pytest.mark.parametrize("q_middle, qb_middle", [(0.9, 0.8), (0.8, 0.9)])
def test_unequal_linear_inverters(q_middle, qb_middle):
    # With transitions 0.7 to 0.9 V and 0.8 to 1.0 V, one lobe's square has
    # its corner on a transition slope (side 0.71 V) and the other's on a
    # slope as well (side 0.81 V). Both orders must give the smaller.
    curves = swept_butterfly(inverter(q_middle, 0.1), inverter(qb_middle, 0.1))
    assert noise_margin(*curves) == pytest.approx(0.71, abs=1e-6)


def test_one_lobe_missing_gives_no_margin():
    # the inverter driven by Q never pulls down, so only one state holds
    sweep = np.linspace(0, VDD, 361)
    curves = (sweep, np.full_like(sweep, VDD)), (inverter(0.9, 0.1)(sweep), sweep)
    assert noise_margin(*curves) == pytest.approx(0, abs=1e-9)


def test_folded_curve_fails():
    forced_q, forced_qb = swept_butterfly(inverter(0.9, 0.1), inverter(0.9, 0.1))
    forced_q[1][100] += 0.2
    with pytest.raises(MeasureError, match="folds back"):
        noise_margin(forced_q, forced_qb)


# run the command

def test_prints_margin_in_millivolts(tmp_path):
    write_curves(tmp_path, *swept_butterfly(inverter(0.8, 0.1), inverter(0.9, 0.1)))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.split(" = ")
    assert name == "hnm_mv"
    assert float(value) == pytest.approx(710, abs=0.01)


def test_missing_file_fails(tmp_path):
    write_curves(tmp_path, *swept_butterfly(inverter(0.9, 0.1), inverter(0.9, 0.1)))
    (tmp_path / FORCED_QB).unlink()
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert FORCED_QB in result.stderr and len(result.stderr.splitlines()) == 1


@pytest.mark.parametrize("old, new, reason", [
    (" 9.000000000e-01", " 9.0000x0000e-01", "not a number"),
    ("v(x1.qb)", "v(x1.qx)", "no column v\\(x1.qb\\)"),
    ("v-sweep", "", "header has 2"),
])
def test_garbled_file_fails(tmp_path, old, new, reason):
    write_curves(tmp_path, *swept_butterfly(inverter(0.9, 0.1), inverter(0.9, 0.1)))
    path = tmp_path / FORCED_Q
    path.write_text(path.read_text().replace(old, new))
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert FORCED_Q in result.stderr and len(result.stderr.splitlines()) == 1
    assert re.search(reason, result.stderr)


def test_short_sweep_fails(tmp_path):
    write_curves(tmp_path, *swept_butterfly(inverter(0.9, 0.1), inverter(0.9, 0.1)))
    result = run_post(tmp_path, vdd=1.98)
    assert result.returncode == 1
    assert "not 0 to 1.980 V" in result.stderr


def test_missing_supply_fails(tmp_path):
    write_curves(tmp_path, *swept_butterfly(inverter(0.9, 0.1), inverter(0.9, 0.1)))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    env.pop("SIGNOFF_VDD", None)
    result = subprocess.run([sys.executable, "-m", "regfile.hnm_post"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_VDD" in result.stderr

