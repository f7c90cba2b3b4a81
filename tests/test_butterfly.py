import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from darsa.butterfly import SweepError, check_curve, largest_squares, snm

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


# IDEAL CURVES

def ramp_inverter(vin, low, high, vdd=VDD):
    """Rail-to-rail inverter that falls linearly from low to high."""
    return np.clip(vdd * (high - vin) / (high - low), 0.0, vdd)


def sweep(points=721, vdd=VDD):
    return np.linspace(0.0, vdd, points)


def smooth_inverter(vin, threshold, gain, vdd=VDD):
    return 0.5 * vdd * (1.0 - np.tanh(gain * (vin - threshold) / vdd))


def brute_force_squares(curve_a, curve_b, vdd, steps=241):
    """Largest square in each lobe by search over lower-left corners."""
    a_in, a_out = curve_a
    b_in, b_out = curve_b

    def upper_ok(x0, y0, side):
        # right of curve B and below curve A; both curves fall
        return x0 >= np.interp(y0, b_in, b_out) and y0 + side <= np.interp(x0 + side, a_in, a_out)

    def lower_ok(x0, y0, side):
        return y0 >= np.interp(x0, a_in, a_out) and x0 + side <= np.interp(y0 + side, b_in, b_out)

    def largest(fits, x0, y0):
        if not fits(x0, y0, 0.0):
            return 0.0
        low, high = 0.0, vdd
        for _ in range(40):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if fits(x0, y0, middle) else (low, middle)
        return low

    grid = np.linspace(0.0, vdd, steps)
    lower = max(largest(lower_ok, x, y) for x in grid for y in grid)
    upper = max(largest(upper_ok, x, y) for x in grid for y in grid)
    return lower, upper


# KNOWN SQUARES

def test_steep_inverters_give_hand_computed_squares():
    # A (Q forced) switches at 0.6 V, B (QB forced) at 1.0 V, each over 10 mV.
    # Upper lobe is close to the box 0..0.6 by 1.0..1.8 and the lower lobe to
    # 0.6..1.8 by 0..1.0; the slopes add 1.1 mV to each side.
    x = sweep()
    curve_a = (x, ramp_inverter(x, 0.595, 0.605))
    curve_b = (x, ramp_inverter(x, 0.995, 1.005))
    lower, upper = largest_squares(curve_a, curve_b, VDD)
    assert upper == pytest.approx(0.5961, abs=1e-3)
    assert lower == pytest.approx(0.9961, abs=1e-3)
    assert snm(curve_a, curve_b, VDD) == pytest.approx(0.5961, abs=1e-3)


def test_symmetric_ramps_give_half_supply_less_half_width():
    # Both curves fall from 0.7 V to 1.1 V: each lobe holds a square of 0.7 V
    # with corners at (0, 1.1) and (0.7, 1.8).
    x = sweep()
    curve = (x, ramp_inverter(x, 0.7, 1.1))
    lower, upper = largest_squares(curve, curve, VDD)
    assert lower == pytest.approx(0.7, abs=1e-6)
    assert upper == pytest.approx(0.7, abs=1e-6)


def test_smooth_unequal_lobes_match_brute_force():
    x = sweep(361)
    curve_a = (x, smooth_inverter(x, 0.8, 12.0))
    curve_b = (x, smooth_inverter(x, 1.05, 8.0))
    lower, upper = largest_squares(curve_a, curve_b, VDD)
    expected_lower, expected_upper = brute_force_squares(curve_a, curve_b, VDD)
    assert lower == pytest.approx(expected_lower, abs=0.01)
    assert upper == pytest.approx(expected_upper, abs=0.01)
    assert lower >= expected_lower - 1e-9
    assert upper >= expected_upper - 1e-9


def test_collapsed_lobe_gives_zero():
    # QB never falls below 1.2 V: only the state Q low is stable
    x = sweep()
    curve_a = (x, 1.2 + (VDD - 1.2) * ramp_inverter(x, 0.7, 1.1) / VDD)
    curve_b = (x, ramp_inverter(x, 0.7, 1.1))
    lower, upper = largest_squares(curve_a, curve_b, VDD)
    assert lower == 0.0
    assert upper > 0.3
    assert snm(curve_a, curve_b, VDD) == 0.0


# UNEQUAL LOBES, BOTH ORDERS

def test_unequal_lobes_in_both_orders():
    x = sweep()
    weak = (x, ramp_inverter(x, 0.595, 0.605))
    strong = (x, ramp_inverter(x, 0.995, 1.005))

    lower, upper = largest_squares(weak, strong, VDD)
    assert (lower, upper) == (pytest.approx(0.9961, abs=1e-3), pytest.approx(0.5961, abs=1e-3))
    assert snm(weak, strong, VDD) == pytest.approx(upper)

    # exchanging the curves mirrors the butterfly about the diagonal
    lower, upper = largest_squares(strong, weak, VDD)
    assert (lower, upper) == (pytest.approx(0.5961, abs=1e-3), pytest.approx(0.9961, abs=1e-3))
    assert snm(strong, weak, VDD) == pytest.approx(lower)


# BAD SWEEPS

def test_truncated_sweep_raises():
    x = sweep()
    curve = (x, ramp_inverter(x, 0.7, 1.1))
    stop = x <= 0.6 * VDD
    with pytest.raises(SweepError, match="not 0 to"):
        largest_squares((x[stop], curve[1][stop]), curve, VDD)
    with pytest.raises(SweepError, match="not 0 to"):
        largest_squares(curve, (x[stop], curve[1][stop]), VDD)


def test_sweep_starting_late_raises():
    x = sweep()
    start = x >= 0.1
    with pytest.raises(SweepError):
        check_curve(x[start], ramp_inverter(x[start], 0.7, 1.1), VDD)


def test_unsorted_input_raises():
    x = sweep()
    shuffled = x.copy()
    shuffled[[100, 101]] = shuffled[[101, 100]]
    with pytest.raises(SweepError, match="monotonically"):
        check_curve(shuffled, ramp_inverter(x, 0.7, 1.1), VDD)


def test_nan_raises():
    x = sweep()
    y = ramp_inverter(x, 0.7, 1.1)
    y[300] = math.nan
    with pytest.raises(SweepError, match="finite"):
        check_curve(x, y, VDD)


def test_too_few_points_raise():
    x = sweep(10)
    with pytest.raises(SweepError, match="points"):
        check_curve(x, ramp_inverter(x, 0.7, 1.1), VDD)


def test_supply_mismatch_raises():
    x = sweep()
    curve = (x, ramp_inverter(x, 0.7, 1.1))
    with pytest.raises(SweepError):
        largest_squares(curve, curve, 1.5)


# POST SCRIPT

def run_post(folder, vdd=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, "-m", "darsa.snm"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=False)


def figures(output):
    return [line for line in output.splitlines() if "=" in line]


def case_folder(tmp_path, overlay=None, drop=None):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "snm_tt", folder)
    if overlay:
        for path in (CASES / overlay).iterdir():
            shutil.copy(path, folder / path.name)
    if drop:
        (folder / drop).unlink()
    return folder


def test_post_prints_both_figures(tmp_path):
    result = run_post(case_folder(tmp_path), vdd="1.8")
    assert result.returncode == 0, result.stderr
    names = dict(line.split(" = ") for line in figures(result.stdout))
    assert set(names) == {"rsnm_mv", "hsnm_mv"}
    assert 0 < float(names["rsnm_mv"]) < float(names["hsnm_mv"]) < 900


@pytest.mark.parametrize("drop", ["snm_read_q.dat", "snm_read_qb.dat", "snm_hold_q.dat", "snm_hold_qb.dat"])
def test_post_fails_on_missing_file(tmp_path, drop):
    result = run_post(case_folder(tmp_path, drop=drop))
    assert result.returncode != 0
    assert figures(result.stdout) == []
    assert drop in result.stderr


@pytest.mark.parametrize("case", ["snm_short_row", "snm_bad_number", "snm_truncated"])
def test_post_fails_on_bad_file(tmp_path, case):
    result = run_post(case_folder(tmp_path, overlay=case))
    assert result.returncode != 0
    assert figures(result.stdout) == []


def test_post_fails_on_wrong_supply(tmp_path):
    result = run_post(case_folder(tmp_path), vdd="1.5")
    assert result.returncode != 0
    assert figures(result.stdout) == []


def test_post_fails_without_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "darsa.snm"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert figures(result.stdout) == []
