# ============================================================================
# test_trim.py           known-answer tests of the lock-point trim
# ============================================================================

import math

import numpy as np
import pytest

from bausel import blocks
from bausel.measure import MeasurementError

TARGET = 5e9
WINDOW = (0.25, 0.45)
CENTRE = 0.35
TOL    = 2e-4


def straight(lock=0.3532, gain=4.1):
    """ln f falling on a line through the target at lock."""
    return lambda vctl: TARGET * math.exp(-gain * (vctl - lock))


def curved(lock=0.40, edge=0.46, power=2.0):
    """f as (edge - vctl)^power, steepening toward edge as near a threshold."""
    return lambda vctl: TARGET * ((edge - vctl) / (edge - lock)) ** power


class Runs:
    """A synthetic run whose short form reads the frequency high by a fixed share."""

    def __init__(self, curve, short_offset=0.0):
        self.curve = curve
        self.short_offset = short_offset
        self.made = []

    def __call__(self, vctl, long):
        self.made.append((vctl, long))
        freq = self.curve(vctl) * (1 if long else 1 + self.short_offset)
        return {"freq": freq, "vctl": vctl}

    def start(self, vctl=CENTRE, long=False):
        return [(vctl, self(vctl, long))]


# ----------------------------------------------------------------------------
# Reaching the lock point
# ----------------------------------------------------------------------------


def test_straight_line_locks_in_two_runs():
    runs = Runs(straight())
    found = blocks.lock_trim(runs, TARGET, runs.start(), WINDOW, TOL, 4)
    assert found["vctl"] == pytest.approx(0.3532, abs=1e-6)
    assert abs(found["error"]) < TOL
    assert len(runs.made) - 1 <= 2


def test_strongly_curved_crossing_locks_within_tolerance():
    curve = curved()
    runs = Runs(curve)
    found = blocks.lock_trim(runs, TARGET, runs.start(), WINDOW, TOL, 8)
    assert found["vctl"] == pytest.approx(0.40, abs=TOL / 40)
    assert abs(found["error"]) < TOL
    assert found["run"]["vctl"] == found["vctl"]


def test_two_fixed_runs_leave_the_curved_crossing_off():
    """Two runs do not reach the curved crossing, and the trim fails rather than keep the nearer."""
    runs = Runs(curved())
    with pytest.raises(MeasurementError, match="2 runs left"):
        blocks.lock_trim(runs, TARGET, runs.start(), WINDOW, TOL, 2)


def test_short_runs_while_far_and_long_runs_end_it():
    runs = Runs(straight(), short_offset=0.009)
    found = blocks.lock_trim(runs, TARGET, runs.start(0.33), WINDOW, TOL, 6, near=5e-3)
    kinds = [long for _, long in runs.made[1:]]
    assert kinds[0] is False and kinds[-1] is True
    assert kinds == sorted(kinds)
    assert found["vctl"] == pytest.approx(0.3532, abs=1e-5)
    assert found["points"][-1].long


def test_band_table_line_as_start():
    curve = straight()
    runs = Runs(curve)
    start = [(0.30, {"freq": curve(0.30)}), (0.40, {"freq": curve(0.40)})]
    found = blocks.lock_trim(runs, TARGET, start, WINDOW, TOL, 3)
    assert len(runs.made) == 1
    assert found["vctl"] == pytest.approx(0.3532, abs=1e-6)

# ----------------------------------------------------------------------------
# Slope and bracket
# ----------------------------------------------------------------------------


def point(vctl, error, long):
    return blocks.TrimPoint(vctl, error, long, {})


def test_slope_passes_over_a_mixed_pair():
    points = [point(0.350, 0.010, False), point(0.352, 0.002, False), point(0.354, -0.007, True)]
    assert blocks.trim_slope(points) == pytest.approx(-4.0)


def test_slope_of_newest_kind_first():
    points = [point(0.350, 0.010, False), point(0.352, 0.002, False), point(0.353, -0.001, True),
              point(0.354, -0.006, True)]
    assert blocks.trim_slope(points) == pytest.approx(-5.0)


def test_rising_pair_falls_back_to_the_guess():
    points = [point(0.350, 0.010, False), point(0.352, 0.012, False)]
    assert blocks.trim_slope(points, gain=6.0) == pytest.approx(-6.0)


def test_bracket_in_both_orders():
    points = [point(0.36, -0.02, False), point(0.34, 0.03, False), point(0.35, 0.01, False)]
    assert blocks.trim_bracket(points) == (0.35, 0.36)
    assert blocks.trim_bracket(points[::-1]) == (0.35, 0.36)
    assert blocks.trim_bracket(points[1:2]) is None

# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------


def test_target_out_of_reach_fails():
    runs = Runs(lambda vctl: 1.5 * TARGET * math.exp(-2 * (vctl - CENTRE)))
    with pytest.raises(MeasurementError, match="outside the window"):
        blocks.lock_trim(runs, TARGET, runs.start(), WINDOW, TOL, 8)
    assert len(runs.made) < 8


def test_runs_used_up_fails():
    runs = Runs(straight(), short_offset=0.009)
    with pytest.raises(MeasurementError, match="1 runs left"):
        blocks.lock_trim(runs, TARGET, runs.start(0.30), WINDOW, TOL, 1, near=5e-3)


@pytest.mark.parametrize("result", [
    {"freq": math.nan},
    {"freq": -5e9},
    {"freq": 0.0},
    {"freq": "fast"},
    {"frequency": 5e9},
    None,
])
def test_garbled_run_fails(result):
    with pytest.raises(MeasurementError):
        blocks.lock_trim(lambda vctl, long: result, TARGET, Runs(straight()).start(), WINDOW,
                         TOL, 4)


@pytest.mark.parametrize("start", [[], [("centre", {"freq": TARGET})], [(CENTRE, {"freq": np.inf})]])
def test_garbled_start_fails(start):
    with pytest.raises(MeasurementError):
        blocks.lock_trim(Runs(straight()), TARGET, start, WINDOW, TOL, 4)
