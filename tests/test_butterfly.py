"""Tests of the hold noise margin script."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "butterfly"
SCRIPT = ROOT / "scripts" / "butterfly.py"
sys.path.insert(0, str(ROOT / "scripts"))

import butterfly  # noqa: E402

VDD = 1.8


def linear_inverter(x, trip, gain):
    return np.clip(VDD / 2 - gain * (x - trip), 0.0, VDD)


def logistic_inverter(x, trip, slope):
    return VDD / (1 + np.exp(slope * (x - trip)))


def sweep(points=1801):
    return np.linspace(0.0, VDD, points)


def write_curves(path, in_a, out_a, in_b, out_b):
    header = "v-sweep v(in_true) v(out_true) v(in_comp) v(out_comp)"
    rows = np.column_stack((in_a, in_a, out_a, in_b, out_b))
    np.savetxt(path, rows, fmt="%.10e", header=header, comments=" ")


def run_script(*args, env=None):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *args], capture_output=True, text=True, env=env
    )


def brute_force_upper_left(trip_a, trip_b, slope):
    # Place the lower left corner on curve B and grow the square until its
    # upper right corner meets curve A, for every corner along curve B.
    best = 0.0
    for x0 in np.linspace(1e-4, VDD - 1e-4, 4001):
        y0 = trip_b + np.log(VDD / x0 - 1) / slope
        if y0 < 0 or y0 > VDD:
            continue
        low, high = 0.0, VDD
        for _ in range(60):
            side = (low + high) / 2
            if logistic_inverter(x0 + side, trip_a, slope) >= y0 + side:
                low = side
            else:
                high = side
        best = max(best, low)
    return best


# symmetric ideal pair
@pytest.mark.parametrize("gain", [2.0, 4.0, 20.0])
def test_symmetric_linear_pair(gain):
    x = sweep()
    y = linear_inverter(x, VDD / 2, gain)
    expected = VDD * (gain - 1) / (2 * gain)
    assert butterfly.hold_margin(x, y, x, y) == pytest.approx(expected, abs=1e-3)
    upper_left, lower_right = butterfly.lobe_sides(x, y, x, y)
    assert upper_left == pytest.approx(lower_right, abs=1e-3)


def test_step_pair_gives_half_supply():
    x = sweep()
    y = linear_inverter(x, VDD / 2, 1e4)
    assert butterfly.hold_margin(x, y, x, y) == pytest.approx(VDD / 2, abs=2e-3)


# asymmetric pairs, both orders
def test_asymmetric_step_pair_returns_smaller_lobe():
    x = sweep()
    early = linear_inverter(x, 0.35 * VDD, 1e4)
    centred = linear_inverter(x, 0.5 * VDD, 1e4)
    assert butterfly.lobe_sides(x, early, x, centred) == pytest.approx(
        (0.35 * VDD, 0.5 * VDD), abs=2e-3
    )
    assert butterfly.lobe_sides(x, centred, x, early) == pytest.approx(
        (0.5 * VDD, 0.35 * VDD), abs=2e-3
    )
    assert butterfly.hold_margin(x, early, x, centred) == pytest.approx(0.35 * VDD, abs=2e-3)
    assert butterfly.hold_margin(x, centred, x, early) == pytest.approx(0.35 * VDD, abs=2e-3)


def test_asymmetric_smooth_pair_matches_brute_force():
    slope = 12.0
    trip_a, trip_b = 0.8, 1.0
    x = sweep(3601)
    curve_a = logistic_inverter(x, trip_a, slope)
    curve_b = logistic_inverter(x, trip_b, slope)
    upper_left = brute_force_upper_left(trip_a, trip_b, slope)
    lower_right = brute_force_upper_left(trip_b, trip_a, slope)
    assert abs(upper_left - lower_right) > 0.1
    smaller = min(upper_left, lower_right)
    assert butterfly.lobe_sides(x, curve_a, x, curve_b) == pytest.approx(
        (upper_left, lower_right), abs=2e-3
    )
    assert butterfly.hold_margin(x, curve_a, x, curve_b) == pytest.approx(smaller, abs=2e-3)
    assert butterfly.hold_margin(x, curve_b, x, curve_a) == pytest.approx(smaller, abs=2e-3)


# pairs that hold no state
def test_low_gain_pair_is_not_bistable():
    x = sweep()
    y = linear_inverter(x, VDD / 2, 0.5)
    with pytest.raises(ValueError):
        butterfly.hold_margin(x, y, x, y)


def test_stuck_half_is_not_bistable():
    x = sweep()
    working = linear_inverter(x, VDD / 2, 4.0)
    stuck = np.full_like(x, VDD)
    with pytest.raises(ValueError):
        butterfly.hold_margin(x, stuck, x, working)
    with pytest.raises(ValueError):
        butterfly.hold_margin(x, working, x, stuck)


# files
def test_main_reads_run_folder(tmp_path):
    x = sweep()
    y = linear_inverter(x, VDD / 2, 4.0)
    write_curves(tmp_path / butterfly.CURVE_FILE, x, y, x, y)
    result = run_script(env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.split("=")
    assert name.strip() == "hnm_mv"
    assert float(value) == pytest.approx(675.0, abs=1.0)


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "garbled.txt"])
def test_bad_file_fails(name):
    result = run_script(str(CASES / name))
    assert result.returncode != 0
    assert "hnm_mv" not in result.stdout


def test_truncated_sweep_fails(tmp_path):
    x = sweep()
    y = linear_inverter(x, VDD / 2, 4.0)
    path = tmp_path / "truncated.txt"
    write_curves(path, x[:900], y[:900], x[:900], y[:900])
    result = run_script(str(path))
    assert result.returncode != 0
    assert "hnm_mv" not in result.stdout
