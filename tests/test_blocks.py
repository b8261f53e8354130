# ============================================================================
# test_blocks.py         known-answer tests of the kick measurement
# ============================================================================

import numpy as np
import pytest

from bausel import blocks
from bausel.measure import MeasurementError

F0      = 5e9
KP      = -30e9                # Hz/V, a lower vbp speeds the ring
TAU     = 1.4e-9
DIP     = 1e-3                 # vbp excursion of one kick, V
CURRENT = 12e-6
START   = blocks.KICK_START
STOP    = blocks.KICK_STOP


def kicked(sign, tau=TAU, kp=KP, current=CURRENT, early=0.0):
    """One kick run: vbp dips (sign 1) or rises (sign -1) and decays with tau."""
    t = np.arange(0, STOP, 1e-12)
    after = np.clip(t - START, 0, None)
    dvbp = -sign * DIP * np.exp(-after / tau) * (t >= START)
    phase = F0 * t + kp * (-sign * DIP) * tau * (1 - np.exp(-after / tau)) + early * F0 * t
    probe = np.where((t >= START) & (t < START + 100e-12), sign * current, 0.0) + 1e-7
    return {"time": t, "diff": np.sin(2 * np.pi * phase), "vbp": 0.35 + dvbp,
            "vbn": np.full_like(t, 0.33), "i(vprop)": probe}


def expected_k_p(kp=KP, current=CURRENT):
    shift = 2 * abs(kp) * DIP * TAU
    return shift / (2 * current * 100e-12)


def test_kick_of_a_known_ring():
    response = blocks.kick_response(kicked(1), kicked(-1))
    assert response["k_p"] == pytest.approx(expected_k_p(), rel=0.01)
    assert response["charge"] == pytest.approx(2 * CURRENT * 100e-12, rel=0.01)
    assert response["dfdvbp"] == pytest.approx(KP, rel=0.02)
    assert response["gained"] / response["area_vbp"] == pytest.approx(KP, rel=0.02)


def test_kick_scales_with_gain_and_charge():
    doubled = blocks.kick_response(kicked(1, kp=2 * KP), kicked(-1, kp=2 * KP))
    assert doubled["k_p"] == pytest.approx(expected_k_p(kp=2 * KP), rel=0.01)
    more_charge = blocks.kick_response(kicked(1, current=2 * CURRENT),
                                       kicked(-1, current=2 * CURRENT))
    assert more_charge["k_p"] == pytest.approx(expected_k_p(current=2 * CURRENT), rel=0.01)


def test_swapped_kicks_fail():
    with pytest.raises(MeasurementError):
        blocks.kick_response(kicked(-1), kicked(1))


def test_runs_that_differ_before_the_kick_fail():
    with pytest.raises(MeasurementError):
        blocks.kick_response(kicked(1), kicked(-1, early=1e-3))


def test_missing_probe_fails():
    up = kicked(1)
    del up["i(vprop)"]
    with pytest.raises(KeyError):
        blocks.kick_response(up, kicked(-1))


def test_tail_limit_of_a_geometric_series():
    values = [1 - 0.6 ** k for k in (3, 4, 5)]
    assert blocks.tail_limit(values) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("values", [[0.1, 0.2, 0.35], [0.1, 0.2, 0.1], [0.1, 0.2, 0.295]])
def test_tail_that_does_not_settle_fails(values):
    with pytest.raises(MeasurementError):
        blocks.tail_limit(values)
