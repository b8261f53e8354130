# ============================================================================
# test_pfd_bench.py      pfd bench pulse figures of the latch tests
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import pfd  # noqa: E402
from bausel.measure import MeasurementError  # noqa: E402

VDD = 0.7
PS  = 1e-12
NS  = 1e-9


def wave(spans, stop=40 * NS, step=1 * PS):
    """A 0 to VDD wave, high over each (start, end) span, with 2 ps ramps."""
    t = np.arange(0.0, stop, step)
    v = np.zeros_like(t)
    for start, end in spans:
        v = np.maximum(v, VDD * np.clip(np.minimum(t - start, end - t) / (2 * PS) + 0.5, 0, 1))
    return t, v


def found(spans, stop=40 * NS):
    t, v = wave(spans, stop)
    return pfd.pulses(t, v, VDD / 2)

# ----------------------------------------------------------------------------
# Reference stop
# ----------------------------------------------------------------------------


def test_stop_counts_only_pulses_after_the_last_ref_edge():
    up = found([(5 * NS, 5.04 * NS)])
    dn = found([(5.01 * NS, 5.04 * NS), (9 * NS, 13.03 * NS)])
    values = pfd.stop_figures(up, dn, 6 * NS)
    assert values["stop_up_pulses"] == 0
    assert values["stop_dn_pulses"] == 1
    assert values["stop_dn_ps"] == pytest.approx(4030, abs=1)


def test_stop_reports_a_dn_left_on_as_infinite():
    dn = found([(9 * NS, 45 * NS)], stop=40 * NS)
    values = pfd.stop_figures([], dn, 6 * NS)
    assert values["stop_dn_pulses"] == 1
    assert math.isinf(values["stop_dn_ps"])


def test_stop_with_a_garbled_edge_fails():
    with pytest.raises(MeasurementError):
        pfd.stop_figures([], [], float("nan"))

# ----------------------------------------------------------------------------
# Net pulse widths
# ----------------------------------------------------------------------------


def test_net_widths_of_a_lag_then_a_lead():
    up = found([(5 * NS, 5.05 * NS), (9.01 * NS, 9.05 * NS)])
    dn = found([(5.01 * NS, 5.05 * NS), (8.99 * NS, 9.05 * NS)])
    nets = pfd.net_widths(up, dn, [(4 * NS, 6 * NS), (8 * NS, 10 * NS)])
    assert nets[0] == pytest.approx(10 * PS, abs=0.5 * PS)
    assert nets[1] == pytest.approx(-20 * PS, abs=0.5 * PS)


def test_net_widths_clip_a_pulse_at_the_window_end():
    up = found([(5 * NS, 45 * NS)])
    nets = pfd.net_widths(up, [], [(4 * NS, 7 * NS)])
    assert nets[0] == pytest.approx(2 * NS, abs=1 * PS)
