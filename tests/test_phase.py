# ============================================================================
# test_phase.py          sampled loop with C_2's pole and the corner fit
# ============================================================================

import copy
import math

import numpy as np
import pytest
from scipy.signal import lfilter

from bausel.loopdesign import LoopDesignError, SampledLoop
from bausel.phase import FitError, LoopModel

MHZ = 2 * math.pi * 1e6


def corner_fit(**changes):
    fit = {
        "corner": "tt", "run": "made-up fit for the tests", "f_ref_hz": 250e6, "vdd": 0.700,
        "i_int_a": 6e-6, "i_prop_a": 25e-6,
        "k_p_cycles_per_c": {"10": 5e13, "20": 6e13},
        "k_vco_hz_per_v": {"10": -1.5e10, "20": -3e10},
        "c_1_f": 24e-12, "c_2_f": 1e-12, "r_vbp_ohm": 1350,
    }
    fit.update(changes)
    return fit

# ----------------------------------------------------------------------------
# Continuous limit
# ----------------------------------------------------------------------------
# A loop a thousand times slower than its reference must follow
# G(s) = omega_c / (s (1 + s / p)) + omega_n^2 / s^2.


def continuous(omega_c, omega_n, pole_hz, f):
    s = 2j * math.pi * np.asarray(f)
    gain = omega_c / (s * (1 + s / (2 * math.pi * pole_hz))) + omega_n ** 2 / s ** 2
    return gain / (1 + gain)


@pytest.mark.parametrize("pole_ratio", [math.inf, 6.0, 2.0])
def test_continuous_limit_with_pole(pole_ratio):
    omega_c, omega_n = 9.8 * MHZ, 3.58 * MHZ
    pole_hz = pole_ratio * omega_c / (2 * math.pi)
    loop = LoopModel(omega_c, omega_n, f_ref=1000 * omega_c, pole_hz=pole_hz)
    grid = np.geomspace(1e4, 1e9, 200001)
    level = 20 * np.log10(np.abs(continuous(omega_c, omega_n, pole_hz, grid)))
    expected_bw = grid[np.nonzero(level < -10 * math.log10(2))[0][0]]
    assert loop.bandwidth_hz() == pytest.approx(expected_bw, rel=2e-3)
    assert loop.peaking_db() == pytest.approx(max(level.max(), 0.0), abs=0.01)


def test_continuous_zeta():
    omega_c, omega_n = 9.8 * MHZ, 3.58 * MHZ
    loop = LoopModel(omega_c, omega_n, f_ref=1000 * omega_c)
    assert loop.zeta == pytest.approx(1.3687, rel=1e-4)

    # an overdamped second-order step, error (f e^-f t - s e^-s t) / (f - s)
    t = np.arange(3000) / loop.f_ref
    root = math.sqrt(loop.zeta ** 2 - 1)
    fast, slow = omega_n * (loop.zeta + root), omega_n * (loop.zeta - root)
    expected = (fast * np.exp(-fast * t) - slow * np.exp(-slow * t)) / (fast - slow)
    assert np.max(np.abs(loop.step_errors(1.0, len(t)) - expected)) < 2e-3


def test_pole_lowers_the_kick_only():
    near = LoopModel(9.8 * MHZ, 3.58 * MHZ, pole_hz=40e6)
    far = LoopModel(9.8 * MHZ, 3.58 * MHZ)
    assert near.bandwidth_hz() > far.bandwidth_hz()
    assert near.peaking_db() > far.peaking_db()
    assert near.step_errors(1.0, 2)[1] > far.step_errors(1.0, 2)[1]

# ----------------------------------------------------------------------------
# Sampled case worked by hand
# ----------------------------------------------------------------------------
# kp = 0.2, ki = 0.01 and a = 0.5:
#   e1 = 1 - 0.5 * 0.2 - 0.01                               = 0.89
#   e2 = 0.89 - 0.5 * (0.5 * 0.2 + 0.2 * 0.89) - 0.0189     = 0.7321
# At z = -1, G = -kp (1 - a) / (2 (1 + a)) - ki / 4 = -0.0358333


def hand_loop():
    f_ref = 250e6
    return LoopModel(0.2 * f_ref, 0.1 * f_ref, f_ref=f_ref,
                     pole_hz=f_ref * math.log(2) / (2 * math.pi))


def test_hand_case_steps():
    loop = hand_loop()
    assert loop.spread == pytest.approx(0.5)
    errors = loop.step_errors(1.0, 3)
    assert errors == pytest.approx([1.0, 0.89, 0.7321], abs=1e-12)


def test_hand_case_drift():
    loop = hand_loop()
    assert loop.step_errors(0.0, 3, drift_s=1.0) == pytest.approx([0.0, -1.0, -1.89], abs=1e-12)
    assert loop.step_errors(0.0, 3, drift_s=-1.0) == pytest.approx([0.0, 1.0, 1.89], abs=1e-12)
    assert loop.step_errors(1.0, 3, drift_s=1.0) == pytest.approx([1.0, -0.11, -1.1579], abs=1e-12)


def test_drift_dies_out_and_zero_drift_is_the_plain_step():
    loop = LoopModel.from_fit(corner_fit(), 20)
    assert np.array_equal(loop.step_errors(1e-10, 60), loop.step_response(1e-10, 60))
    errors = loop.step_errors(0.0, 2000, drift_s=1e-12)
    assert errors[1] == pytest.approx(-1e-12)
    assert abs(errors[-1]) < 1e-16


@pytest.mark.parametrize("step, drift, cycles", [(math.nan, 0.0, 3), (0.0, math.inf, 3), (1.0, 0.0, 0)])
def test_step_errors_reject(step, drift, cycles):
    with pytest.raises(LoopDesignError):
        LoopModel.from_fit(corner_fit(), 20).step_errors(step, cycles, drift_s=drift)


def test_hand_case_transfer():
    loop = hand_loop()
    gain = -0.2 * 0.5 / 3 - 0.01 / 4
    assert loop.closed_loop(loop.f_ref / 2) == pytest.approx(gain / (1 + gain), rel=1e-9)


def test_steps_match_transfer():
    loop = LoopModel(9.8 * MHZ, 3.58 * MHZ, pole_hz=118e6)
    output = lfilter(loop.numerator(), loop.denominator(), np.ones(80))
    assert np.allclose(loop.step_errors(-30e-12, 80), -30e-12 * (1 - output), atol=1e-18)


def test_no_pole_matches_sampled_loop():
    with_model = LoopModel(9.8 * MHZ, 3.58 * MHZ)
    plain = SampledLoop(9.8 * MHZ, 3.58 * MHZ)
    assert with_model.bandwidth_hz() == pytest.approx(plain.bandwidth())
    assert np.allclose(with_model.step_errors(1.0, 40), plain.step_response(1.0, 40))

# ----------------------------------------------------------------------------
# The architecture's loop table
# ----------------------------------------------------------------------------
# omega_c / 2 pi = 9.8 MHz and the pole of 1350 ohm and 1 pF give 12.3 and
# 13.2 MHz, 0.44 and 0.80 dB (architecture, section 2).


@pytest.mark.parametrize("n, omega_n_mhz, bandwidth_mhz, peaking_db",
                         [(10, 2.53, 12.3, 0.44), (20, 3.58, 13.2, 0.80)])
def test_architecture_table(n, omega_n_mhz, bandwidth_mhz, peaking_db):
    i_prop = 25e-6
    k_p = 9.8e6 * 2 * math.pi * n / i_prop
    k_vco = -(omega_n_mhz * MHZ) ** 2 * n * 24e-12 / 6e-6
    fit = corner_fit(k_p_cycles_per_c={str(n): k_p}, k_vco_hz_per_v={str(n): k_vco})
    loop = LoopModel.from_fit(fit, n)
    assert loop.omega_c == pytest.approx(9.8 * MHZ)
    assert loop.omega_n == pytest.approx(omega_n_mhz * MHZ)
    assert loop.pole_hz == pytest.approx(117.9e6, rel=1e-3)
    assert loop.bandwidth_hz() / 1e6 == pytest.approx(bandwidth_mhz, rel=0.01)
    assert loop.peaking_db() == pytest.approx(peaking_db, abs=0.01)

# ----------------------------------------------------------------------------
# Fit reading
# ----------------------------------------------------------------------------


def test_fit_equations():
    loop = LoopModel.from_fit(corner_fit(), 20)
    assert loop.omega_c == pytest.approx(25e-6 * 6e13 / 20)
    assert loop.omega_n == pytest.approx(math.sqrt(6e-6 * 3e10 / (20 * 24e-12)))
    assert loop.pole_hz == pytest.approx(1 / (2 * math.pi * 1350 * 1e-12))
    assert loop.n == 20


def test_fit_picks_its_own_n():
    low = LoopModel.from_fit(corner_fit(), 10)
    high = LoopModel.from_fit(corner_fit(), 20)
    assert low.omega_c == pytest.approx(25e-6 * 5e13 / 10)
    assert high.omega_c == pytest.approx(25e-6 * 6e13 / 20)
    assert low.omega_n == pytest.approx(math.sqrt(6e-6 * 1.5e10 / (10 * 24e-12)))


def test_fit_scales():
    base = LoopModel.from_fit(corner_fit(), 20)
    double = LoopModel.from_fit(corner_fit(i_prop_a=50e-6), 20)
    wide = LoopModel.from_fit(corner_fit(c_2_f=2e-12), 20)
    assert double.omega_c == pytest.approx(2 * base.omega_c)
    assert double.omega_n == base.omega_n
    assert wide.pole_hz == pytest.approx(base.pole_hz / 2)


def garbled(key, value):
    fit = corner_fit()
    if value is KeyError:
        del fit[key]
    else:
        fit[key] = value
    return fit


@pytest.mark.parametrize("fit", [
    garbled("i_prop_a", KeyError),
    garbled("i_int_a", 0.0),
    garbled("c_1_f", -24e-12),
    garbled("c_2_f", float("nan")),
    garbled("r_vbp_ohm", "1350 ohm"),
    garbled("f_ref_hz", True),
    garbled("k_p_cycles_per_c", {"10": 5e13}),
    garbled("k_p_cycles_per_c", {"10": 5e13, "20": -6e13}),
    garbled("k_vco_hz_per_v", {"10": -1.5e10, "20": 3e10}),
    garbled("k_vco_hz_per_v", [-1.5e10, -3e10]),
    None,
])
def test_fit_rejects(fit):
    with pytest.raises(FitError):
        LoopModel.from_fit(fit, 20)


@pytest.mark.parametrize("n", [15, 22, 8, "20"])
def test_fit_rejects_n(n):
    with pytest.raises(LoopDesignError):
        LoopModel.from_fit(corner_fit(), n)


def test_fit_unchanged():
    fit = corner_fit()
    before = copy.deepcopy(fit)
    LoopModel.from_fit(fit, 10)
    assert fit == before


@pytest.mark.parametrize("pole_hz", [0.0, -1e8, float("nan")])
def test_pole_rejects(pole_hz):
    with pytest.raises(LoopDesignError):
        LoopModel(9.8 * MHZ, 3.58 * MHZ, pole_hz=pole_hz)


def test_fit_currents_by_n():
    fit = corner_fit(i_prop_by_n_a={"10": 20e-6, "20": 30e-6},
                     i_int_by_n_a={"10": 4e-6, "20": 8e-6})
    low = LoopModel.from_fit(fit, 10)
    high = LoopModel.from_fit(fit, 20)
    assert low.omega_c == pytest.approx(20e-6 * 5e13 / 10)
    assert high.omega_c == pytest.approx(30e-6 * 6e13 / 20)
    assert low.omega_n == pytest.approx(math.sqrt(4e-6 * 1.5e10 / (10 * 24e-12)))
    with pytest.raises(FitError):
        LoopModel.from_fit(corner_fit(i_prop_by_n_a={"10": 20e-6}), 20)


def test_fit_pole_by_n():
    fit = corner_fit(r_vbp_by_n_ohm={"10": 2400.0, "20": 1350.0})
    assert LoopModel.from_fit(fit, 10).pole_hz == pytest.approx(1 / (2 * math.pi * 2400 * 1e-12))
    assert LoopModel.from_fit(fit, 20).pole_hz == pytest.approx(1 / (2 * math.pi * 1350 * 1e-12))
    with pytest.raises(FitError):
        LoopModel.from_fit(corner_fit(r_vbp_by_n_ohm={"10": 2400.0, "20": -1.0}), 20)
