# ============================================================================
# test_loopdesign.py     sampled loop model and pump design
# ============================================================================

import math

import numpy as np
import pytest
from scipy.signal import lfilter

from bausel.loopdesign import (C1_NOMINAL, LoopDesignError, SampledLoop, design_pumps,
                               omega_n_target, spread)

MHZ = 2 * math.pi * 1e6

# ----------------------------------------------------------------------------
# Continuous limit
# ----------------------------------------------------------------------------
# With omega_c a thousandth of the reference the sampled loop must give the
# continuous type-2 loop H(s) = (omega_c s + omega_n^2) / (s^2 + omega_c s + omega_n^2).


def continuous_bandwidth(omega_c, omega_n):
    a = 1 + 2 * (omega_c / (2 * omega_n)) ** 2
    return omega_n * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)


def continuous_peaking_db(omega_c, omega_n):
    s = 2j * math.pi * np.geomspace(1e3, 1e9, 200001)
    h = (omega_c * s + omega_n ** 2) / (s ** 2 + omega_c * s + omega_n ** 2)
    return 20 * math.log10(np.abs(h).max())


@pytest.mark.parametrize("omega_c, omega_n", [(10.2 * MHZ, 2.81 * MHZ), (10.2 * MHZ, 3.98 * MHZ),
                                              (4 * MHZ, 4 * MHZ)])
def test_continuous_limit(omega_c, omega_n):
    loop = SampledLoop(omega_c, omega_n, f_ref=1000 * omega_c)
    assert loop.bandwidth() == pytest.approx(continuous_bandwidth(omega_c, omega_n), rel=2e-3)
    assert loop.peaking_db() == pytest.approx(continuous_peaking_db(omega_c, omega_n), abs=0.01)


def test_continuous_step_response():
    omega_c, omega_n = 10.2 * MHZ, 3.98 * MHZ
    loop = SampledLoop(omega_c, omega_n, f_ref=1000 * omega_c)
    t = np.arange(4000) / loop.f_ref
    zeta = omega_c / (2 * omega_n)
    root = math.sqrt(zeta ** 2 - 1)
    fast, slow = omega_n * (zeta + root), omega_n * (zeta - root)
    expected = (fast * np.exp(-fast * t) - slow * np.exp(-slow * t)) / (fast - slow)
    assert np.max(np.abs(loop.step_response(1.0, len(t)) - expected)) < 2e-3

# ----------------------------------------------------------------------------
# The plan's loop table
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("n, omega_n, bandwidth_mhz, peaking_db", [(10, 2.81 * MHZ, 12.9, 0.49),
                                                                   (20, 3.98 * MHZ, 13.8, 0.89)])
def test_table(n, omega_n, bandwidth_mhz, peaking_db):
    loop = SampledLoop(10.2 * MHZ, omega_n)
    assert loop.bandwidth() / 1e6 == pytest.approx(bandwidth_mhz, rel=0.01)
    assert loop.peaking_db() == pytest.approx(peaking_db, abs=0.02)
    assert omega_n_target(n) == pytest.approx(omega_n, rel=2e-3)


def test_table_spread():
    low10, high10, worst10 = spread(10.2 * MHZ, omega_n_target(10))
    low20, high20, worst20 = spread(10.2 * MHZ, omega_n_target(20))
    assert min(low10, low20) / 1e6 == pytest.approx(10.8, abs=0.1)
    assert max(high10, high20) / 1e6 == pytest.approx(16.0, abs=0.1)
    assert max(worst10, worst20) == pytest.approx(1.24, abs=0.02)
    assert worst20 > worst10


def test_sampling_widens_bandwidth():
    omega_c, omega_n = 10.2 * MHZ, 3.98 * MHZ
    ratio = SampledLoop(omega_c, omega_n).bandwidth() / continuous_bandwidth(omega_c, omega_n)
    assert 1.1 < ratio < 1.25

# ----------------------------------------------------------------------------
# Step response and transfer agree
# ----------------------------------------------------------------------------


def test_step_response_matches_transfer():
    loop = SampledLoop(10.2 * MHZ, 3.98 * MHZ)
    output = lfilter(loop.numerator(), loop.denominator(), np.ones(60))
    assert np.allclose(loop.step_response(-100e-12, 60), -100e-12 * (1 - output), atol=1e-18)


def test_step_response_first_cycles():
    loop = SampledLoop(10.2 * MHZ, 3.98 * MHZ)
    errors = loop.step_response(100e-12, 3)
    assert errors[0] == 100e-12
    assert errors[1] == pytest.approx(100e-12 * (1 - loop.kp - loop.ki))
    assert errors[2] == pytest.approx(errors[1] * (1 - loop.kp - loop.ki) - loop.ki * 100e-12)


def test_transfer_at_one_frequency():
    loop = SampledLoop(10.2 * MHZ, 3.98 * MHZ)
    z = np.exp(2j * math.pi * 13e6 / loop.f_ref)
    gain = loop.kp / (z - 1) + loop.ki * z / (z - 1) ** 2
    assert loop.closed_loop(13e6) == pytest.approx(gain / (1 + gain))
    assert abs(loop.closed_loop(1e3)) == pytest.approx(1, abs=1e-6)

# ----------------------------------------------------------------------------
# Pump design
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("n", [10, 20])
def test_design_hits_targets(n):
    k_vco, g_p = 15e9, 5.6e12
    design = design_pumps(k_vco, g_p, n)
    assert design.omega_c == pytest.approx(10.2 * MHZ)
    assert design.i_i * k_vco / n == pytest.approx(0.75e3 * n)
    assert design.i_p == pytest.approx(10.2 * MHZ * n / g_p)
    loop = SampledLoop.from_circuit(k_vco, g_p, design.i_p, design.i_i, n, C1_NOMINAL)
    assert design.bandwidth == pytest.approx(loop.bandwidth())
    assert design.peaking_db == pytest.approx(loop.peaking_db())


def test_design_takes_negative_gains():
    positive = design_pumps(15e9, 5.6e12, 20)
    negative = design_pumps(-15e9, -5.6e12, 20)
    assert negative.i_p == positive.i_p and negative.i_i == positive.i_i


def test_design_scales_with_gain():
    base = design_pumps(15e9, 5.6e12, 20)
    double = design_pumps(30e9, 11.2e12, 20)
    assert double.i_p == pytest.approx(base.i_p / 2)
    assert double.i_i == pytest.approx(base.i_i / 2)
    assert double.bandwidth == pytest.approx(base.bandwidth)

# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("k_vco, g_p, n, c_1", [
    (0, 5.6e12, 20, 24e-12),
    (float("nan"), 5.6e12, 20, 24e-12),
    (15e9, float("inf"), 20, 24e-12),
    (15e9, -5.6e12, 20, 24e-12),
    (15e9, 5.6e12, 19, 24e-12),
    (15e9, 5.6e12, 22, 24e-12),
    (15e9, 5.6e12, 20.5, 24e-12),
    (15e9, 5.6e12, 20, 0),
    (15e9, 5.6e12, 20, -24e-12),
    (15e9, 5.6e12, "twenty", 24e-12),
])
def test_design_rejects(k_vco, g_p, n, c_1):
    with pytest.raises(ValueError):
        design_pumps(k_vco, g_p, n, c_1)


@pytest.mark.parametrize("omega_c, omega_n", [(0, 1e7), (1e7, -1), (float("nan"), 1e7),
                                              (2 * math.pi * 250e6, 1e7)])
def test_loop_rejects(omega_c, omega_n):
    with pytest.raises(LoopDesignError):
        SampledLoop(omega_c, omega_n)


def test_step_response_rejects():
    loop = SampledLoop(10.2 * MHZ, 3.98 * MHZ)
    with pytest.raises(LoopDesignError):
        loop.step_response(100e-12, 0)
    with pytest.raises(LoopDesignError):
        loop.step_response(float("nan"), 10)
