# ============================================================================
# test_lock_det_bench.py  lock_det thresholds from phase_ok readings
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import lock_det  # noqa: E402
from bausel.measure import MeasurementError  # noqa: E402

VDD    = 0.7
PERIOD = 4e-9
PS     = 1e-12

# ----------------------------------------------------------------------------
# phase_ok levels
# ----------------------------------------------------------------------------


def phase_ok_wave(levels, start=1e-9, settle=0.3e-9):
    """phase_ok that takes each cycle's level settle after the cycle's ref edge."""
    refs = start + PERIOD * np.arange(len(levels) + 1)
    t = np.arange(0.0, refs[-1] + 1e-12, 5 * PS)
    v = np.full_like(t, VDD)
    for k, level in enumerate(levels):
        inside = (t >= refs[k] + settle) & (t < refs[k + 1] + settle)
        v[inside] = VDD if level else 0.0
    return t, v, refs


def test_levels_read_late_in_each_cycle():
    pattern = [True, False, False, True, False]
    t, v, refs = phase_ok_wave(pattern)
    assert list(lock_det.cycle_levels(t, v, refs, VDD)) == pattern


def test_a_level_that_is_not_a_logic_level_fails():
    t, v, refs = phase_ok_wave([True, True, True])
    v[(t > refs[1]) & (t < refs[2])] = VDD / 2
    with pytest.raises(MeasurementError, match="not a logic level"):
        lock_det.cycle_levels(t, v, refs, VDD)


def test_a_wave_short_of_its_last_reading_fails():
    t, v, refs = phase_ok_wave([True, True])
    keep = t < refs[-1] - PERIOD / 2
    with pytest.raises(MeasurementError, match="ends before"):
        lock_det.cycle_levels(t[keep], v[keep], refs, VDD)

# ----------------------------------------------------------------------------
# Thresholds
# ----------------------------------------------------------------------------


def test_threshold_is_the_middle_of_its_bracket():
    sizes = np.array([24, 32, 40, 48, 56]) * PS
    value, half = lock_det.threshold(sizes, np.array([True, True, False, False, False]))
    assert value == pytest.approx(36 * PS)
    assert half == pytest.approx(4 * PS)


def test_threshold_outside_the_skews_fails():
    sizes = np.array([24, 32, 40]) * PS
    with pytest.raises(MeasurementError, match="do not pass"):
        lock_det.threshold(sizes, np.array([True, True, True]))
    with pytest.raises(MeasurementError, match="do not pass"):
        lock_det.threshold(sizes, np.array([False, False, False]))


def test_threshold_with_two_changes_fails():
    sizes = np.array([24, 32, 40, 48]) * PS
    with pytest.raises(MeasurementError, match="changes 3 times"):
        lock_det.threshold(sizes, np.array([True, False, True, False]))


def test_threshold_needs_one_boolean_a_size():
    sizes = np.array([24, 32, 40]) * PS
    with pytest.raises(MeasurementError, match="booleans"):
        lock_det.threshold(sizes, np.array([1, 1, 0]))
    with pytest.raises(MeasurementError, match="booleans"):
        lock_det.threshold(sizes, np.array([True, False]))


def test_plan_runs_each_sign_upwards():
    plan = lock_det.skew_plan((10 * PS, 20 * PS))
    assert plan == pytest.approx([10 * PS, 20 * PS, -10 * PS, -20 * PS])
    with pytest.raises(MeasurementError):
        lock_det.skew_plan((20 * PS, 10 * PS))


def test_seed_thresholds_split_lag_and_lead():
    plan = lock_det.skew_plan((24 * PS, 32 * PS, 40 * PS, 48 * PS))
    oks = np.array([True, False, False, False, True, True, True, False])
    found = lock_det.seed_thresholds(plan, oks)
    assert found["lag"][0] == pytest.approx(28 * PS)
    assert found["lead"][0] == pytest.approx(44 * PS)


def test_seed_thresholds_with_missing_readings_fail():
    plan = lock_det.skew_plan((24 * PS, 32 * PS))
    with pytest.raises(MeasurementError, match="readings"):
        lock_det.seed_thresholds(plan, np.array([True, False, True]))


def thresholds(seeds, lag, lead):
    return {seed: {"lag": (lag(seed), 4 * PS), "lead": (lead(seed), 4 * PS)} for seed in seeds}


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_over_seeds_and_signs(order):
    seeds = (1, 2, 3)
    lags = {1: 36 * PS, 2: 28 * PS, 3: 44 * PS}
    leads = {1: 52 * PS, 2: 40 * PS, 3: 32 * PS}
    if order < 0:
        lags, leads = leads, lags
    found = thresholds(seeds, lags.get, leads.get)
    low, high = lock_det.extremes(found, seeds)
    assert low[0] == pytest.approx(28 * PS) and low[1] == 2
    assert high[0] == pytest.approx(52 * PS) and high[1] == 1
    assert low[2] == ("lag" if order > 0 else "lead")


def test_extremes_with_a_missing_seed_fail():
    found = thresholds((1, 2), lambda seed: 40 * PS, lambda seed: 40 * PS)
    with pytest.raises(MeasurementError, match="expected"):
        lock_det.extremes(found, (1, 2, 3))


def test_extremes_with_a_garbled_entry_fail():
    found = thresholds((1, 2), lambda seed: 40 * PS, lambda seed: 40 * PS)
    found[2] = {"lag": (40 * PS, 4 * PS)}
    with pytest.raises(MeasurementError, match="garbled"):
        lock_det.extremes(found, (1, 2))
    found[2] = {"lag": (float("nan"), 4 * PS), "lead": (40 * PS, 4 * PS)}
    with pytest.raises(MeasurementError):
        lock_det.extremes(found, (1, 2))

# ----------------------------------------------------------------------------
# Pump input loads
# ----------------------------------------------------------------------------


def test_swing_capacitance_of_a_known_capacitor():
    t = np.linspace(0.0, 200 * PS, 401)
    v = np.clip((t - 50 * PS) / (20 * PS), 0, 1) * VDD
    capacitance = 0.8e-15
    current = -capacitance * np.gradient(v, t)
    assert lock_det.swing_capacitance(t, current, v, 0.0, 200 * PS) == \
        pytest.approx(capacitance, rel=1e-3)

    # a falling pin gives the same capacitance, and a swapped sign fails
    assert lock_det.swing_capacitance(t, -current, VDD - v, 0.0, 200 * PS) == \
        pytest.approx(capacitance, rel=1e-3)
    with pytest.raises(MeasurementError, match="not positive"):
        lock_det.swing_capacitance(t, -current, v, 0.0, 200 * PS)


def test_swing_capacitance_without_a_swing_fails():
    t = np.linspace(0.0, 200 * PS, 401)
    with pytest.raises(MeasurementError, match="swings"):
        lock_det.swing_capacitance(t, np.zeros_like(t), np.zeros_like(t), 0.0, 200 * PS)
