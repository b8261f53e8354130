# ============================================================================
# test_seedspread.py     known answers for the spread and seed loops
# ============================================================================

import math

import pytest

from bausel.loopdesign import LoopDesignError
from bausel.measure import MeasurementError
from bausel.seedspread import (log_line_gain, loop_extremes, mean_plus_three_sigma,
                               relative_sigma_pct, seed_loop, worse_share)

UA = 1e-6
PS = 1e-12

# ----------------------------------------------------------------------------
# Spread
# ----------------------------------------------------------------------------


def test_relative_sigma_of_a_known_set():
    # mean 2, sample sigma 1
    assert relative_sigma_pct([1 * UA, 2 * UA, 3 * UA]) == pytest.approx(50.0)
    assert relative_sigma_pct([10 * UA, 10.5 * UA, 9.5 * UA]) == pytest.approx(5.0)


def test_relative_sigma_uses_the_sample_sigma():
    # population sigma would give 40.8 %
    assert relative_sigma_pct([1, 3]) == pytest.approx(100 * math.sqrt(2) / 2)


@pytest.mark.parametrize("values", [[], [1 * UA], [1 * UA, float("nan")], [1 * UA, "x"],
                                    [-1 * UA, -2 * UA], [1 * UA, None]])
def test_relative_sigma_of_missing_or_garbled_fails(values):
    with pytest.raises(MeasurementError):
        relative_sigma_pct(values)


def test_mean_plus_three_sigma_of_a_known_set():
    assert mean_plus_three_sigma([1 * PS, 2 * PS, 3 * PS]) == pytest.approx(5 * PS)


def test_mean_plus_three_sigma_takes_the_mean_magnitude():
    assert mean_plus_three_sigma([-1 * PS, -2 * PS, -3 * PS]) == pytest.approx(5 * PS)
    assert mean_plus_three_sigma([-1 * PS, 1 * PS]) == pytest.approx(3 * math.sqrt(2) * PS)


@pytest.mark.parametrize("values", [[], [4 * PS], [1 * PS, float("inf")], [1 * PS, "bad"]])
def test_mean_plus_three_sigma_of_missing_or_garbled_fails(values):
    with pytest.raises(MeasurementError):
        mean_plus_three_sigma(values)


@pytest.mark.parametrize("sigmas, worse", [
    ({"I_i": 3.0, "I_p": 2.0}, ("I_p", 2.0)),      # 0.80 of 2.5 against 0.75 of 4
    ({"I_p": 2.0, "I_i": 3.0}, ("I_p", 2.0)),
    ({"I_i": 3.6, "I_p": 2.0}, ("I_i", 3.6)),      # 0.90 of 4 against 0.80 of 2.5
    ({"I_p": 2.0, "I_i": 3.6}, ("I_i", 3.6)),
])
def test_worse_share_in_either_order(sigmas, worse):
    assert worse_share(sigmas) == worse


@pytest.mark.parametrize("sigmas", [{}, {"I_x": 1.0}, {"I_i": "nan", "I_p": 1.0},
                                    {"I_i": None, "I_p": 1.0}])
def test_worse_share_of_missing_or_garbled_fails(sigmas):
    with pytest.raises(MeasurementError):
        worse_share(sigmas)

# ----------------------------------------------------------------------------
# Seed loops
# ----------------------------------------------------------------------------


def test_log_line_gain_of_a_known_line():
    # f = 5 GHz exp(-6 (v - 0.35)), so df/dv = -6 f at every point
    points = [(0.30, 5e9 * math.exp(0.3)), (0.40, 5e9 * math.exp(-0.3))]
    assert log_line_gain(points, 5e9) == pytest.approx(-30e9)
    assert log_line_gain(points[::-1], 2.5e9) == pytest.approx(-15e9)


@pytest.mark.parametrize("points", [[(0.3, 5e9), (0.3, 4e9)], [(0.3, 5e9), (0.4, 5e9)],
                                    [(0.3, -5e9), (0.4, 4e9)], [(0.3, None), (0.4, 4e9)]])
def test_log_line_gain_of_bad_points_fails(points):
    with pytest.raises(MeasurementError):
        log_line_gain(points, 5e9)


def test_seed_loop_follows_the_charge_pump_equations():
    # omega_c = I_p k_p / N and omega_n^2 = I_i |K_VCO| / (N C_1)
    model = seed_loop(20, 8 * UA, 25 * UA, -30e9, 3.4e13, 1500.0, 24e-12, 1e-12, 250e6)
    assert model.omega_c == pytest.approx(25e-6 * 3.4e13 / 20)
    assert model.omega_n == pytest.approx(math.sqrt(8e-6 * 30e9 / (20 * 24e-12)))
    assert model.pole_hz == pytest.approx(1 / (2 * math.pi * 1500 * 1e-12))


def test_seed_loop_bandwidth_rises_with_its_own_i_p():
    low = seed_loop(10, 6 * UA, 30 * UA, -15e9, 2e13, 2500.0, 24e-12, 1e-12, 250e6)
    high = seed_loop(10, 6 * UA, 33 * UA, -15e9, 2e13, 2500.0, 24e-12, 1e-12, 250e6)
    assert 1.05 < high.bandwidth_hz() / low.bandwidth_hz() < 1.11
    assert high.peaking_db() < low.peaking_db()


@pytest.mark.parametrize("args", [
    (20, 8 * UA, 25 * UA, 30e9, 3.4e13, 1500.0, 24e-12, 1e-12, 250e6),      # K_VCO of wrong sign
    (20, 8 * UA, -25 * UA, -30e9, 3.4e13, 1500.0, 24e-12, 1e-12, 250e6),
    (20, float("nan"), 25 * UA, -30e9, 3.4e13, 1500.0, 24e-12, 1e-12, 250e6),
    (20, 8 * UA, 25 * UA, -30e9, "k", 1500.0, 24e-12, 1e-12, 250e6),
    (15, 8 * UA, 25 * UA, -30e9, 3.4e13, 1500.0, 24e-12, 1e-12, 250e6),
])
def test_seed_loop_of_bad_input_fails(args):
    with pytest.raises(LoopDesignError):
        seed_loop(*args)


def test_extremes_in_either_order():
    rows = [dict(seed=1, n=10, bw=11e6, peak=0.9), dict(seed=2, n=20, bw=15e6, peak=1.2),
            dict(seed=3, n=10, bw=10.5e6, peak=1.0)]
    for order in (rows, rows[::-1]):
        low, high, peak = loop_extremes(order)
        assert (low["seed"], high["seed"], peak["seed"]) == (3, 2, 2)


@pytest.mark.parametrize("rows", [[], [dict(bw=11e6)], [dict(bw=11e6, peak=float("nan"))],
                                  [dict(bw="x", peak=1.0)], [None]])
def test_extremes_of_missing_or_garbled_fail(rows):
    with pytest.raises(MeasurementError):
        loop_extremes(rows)
