# ============================================================================
# test_settle.py         settling and drift against a final value
# ============================================================================

import math

import numpy as np
import pytest

from bausel.measure import MeasurementError
from bausel.settle import Unsettled, check_still, drift, settle_time, worst_settling

START = 1e-9
SPAN  = 70e-9


def exponential(tau, final=0.4, begin=0.0, span=SPAN, points=20001):
    t = np.linspace(0, START + span, points)
    v = np.where(t < START, begin, final + (begin - final) * np.exp(-(t - START) / tau))
    return t, v

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------


def test_exponential_settles_at_tau_ln_100():
    t, v = exponential(5e-9)
    assert settle_time(t, v, 0.4, START) == pytest.approx(5e-9 * math.log(100), rel=1e-3)


def test_falling_exponential_from_the_high_rail():
    t, v = exponential(4e-9, final=0.38, begin=0.7)
    assert settle_time(t, v, 0.38, START) == pytest.approx(4e-9 * math.log(32 / 0.38), rel=1e-3)


def test_wave_already_inside_band_reads_zero():
    t = np.linspace(0, 10e-9, 101)
    assert settle_time(t, np.full(t.size, 0.401), 0.4, 0.0) == 0.0


def test_negative_final_value_uses_its_magnitude():
    t, v = exponential(5e-9, final=-2e-4)
    assert settle_time(t, v, -2e-4, START) == pytest.approx(5e-9 * math.log(100), rel=1e-3)


def test_one_microsecond_exponential_is_unsettled():
    t, v = exponential(1e-6)
    with pytest.raises(Unsettled, match="not settled"):
        settle_time(t, v, 0.4, START)
    with pytest.raises(Unsettled, match="still moves"):
        check_still(t, v, 0.4, "trim")


def test_slow_slew_ending_inside_band_fails_drift():
    # 0.17 mV/ns ends within 1 % of a final value placed near it
    t = np.linspace(0, 71e-9, 7101)
    v = 0.388 + 0.17e-3 * (t * 1e9)
    final = v[-1] + 0.002
    assert drift(t, v, final) == pytest.approx(0.17e-3 * 10 / final, rel=1e-3)
    with pytest.raises(Unsettled, match="still moves"):
        check_still(t, v, final, "trim")


def test_ripple_about_steady_value_is_not_drift():
    t = np.linspace(0, 71e-9, 71001)
    v = 0.35 * (1 + 0.005 * np.sin(2 * np.pi * 5e9 * t))
    assert drift(t, v, 0.35) < 2e-4

# ----------------------------------------------------------------------------
# Worst over runs
# ----------------------------------------------------------------------------


def runs_of(first, second):
    waves = {}
    for name, tau in (("low", first), ("high", second)):
        t, v = exponential(tau)
        waves[name] = {"time": t, "trim": v}
    return waves


def test_worst_run_in_either_order():
    slow = 6e-9 * math.log(100)
    worst, run, signal, _ = worst_settling(runs_of(3e-9, 6e-9), {"trim": 0.4}, START)
    assert (worst, run, signal) == (pytest.approx(slow, rel=1e-3), "high", "trim")
    worst, run, signal, _ = worst_settling(runs_of(6e-9, 3e-9), {"trim": 0.4}, START)
    assert (worst, run, signal) == (pytest.approx(slow, rel=1e-3), "low", "trim")


def test_worst_signal_in_either_order():
    t, fast = exponential(2e-9)
    _, slow = exponential(8e-9)
    for first, second in ((fast, slow), (slow, fast)):
        waves = {"run": {"time": t, "a": first, "b": second}}
        worst, _, signal, times = worst_settling(waves, {"a": 0.4, "b": 0.4}, START)
        assert worst == pytest.approx(8e-9 * math.log(100), rel=1e-3)
        assert signal == ("b" if second is slow else "a")
        assert len(times) == 2


def test_one_unsettled_run_fails_the_whole():
    waves = runs_of(3e-9, 1e-6)
    with pytest.raises(Unsettled):
        worst_settling(waves, {"trim": 0.4}, START)


def test_garbled_input_is_not_read_as_unsettled():
    waves = runs_of(3e-9, 3e-9)
    waves["low"]["trim"] = waves["low"]["trim"][:-1]
    with pytest.raises(MeasurementError) as caught:
        worst_settling(waves, {"trim": 0.4}, START)
    assert not isinstance(caught.value, Unsettled)

# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------


def test_missing_signal_fails():
    with pytest.raises(MeasurementError, match="no signal"):
        worst_settling(runs_of(3e-9, 3e-9), {"vctl": 0.35}, START)


def test_missing_time_fails():
    waves = {"low": {"trim": np.zeros(10)}}
    with pytest.raises(MeasurementError, match="no time"):
        worst_settling(waves, {"trim": 0.4}, START)


def test_no_runs_or_signals_fail():
    with pytest.raises(MeasurementError):
        worst_settling({}, {"trim": 0.4}, START)
    with pytest.raises(MeasurementError):
        worst_settling(runs_of(3e-9, 3e-9), {}, START)


@pytest.mark.parametrize("final", [0.0, float("nan"), "garbled", None])
def test_bad_final_value_fails(final):
    t, v = exponential(5e-9)
    with pytest.raises(MeasurementError):
        settle_time(t, v, final, START)


def test_garbled_waveform_fails():
    t, v = exponential(5e-9)
    v = v.copy()
    v[100] = np.nan
    with pytest.raises(MeasurementError):
        settle_time(t, v, 0.4, START)
    with pytest.raises(MeasurementError):
        settle_time(t[::-1], v, 0.4, START)
    with pytest.raises(MeasurementError):
        settle_time(t, v[:-1], 0.4, START)


def test_start_outside_data_fails():
    t, v = exponential(5e-9)
    with pytest.raises(MeasurementError):
        settle_time(t, v, 0.4, 1.0)


def test_run_shorter_than_drift_span_fails():
    t = np.linspace(0, 5e-9, 51)
    with pytest.raises(MeasurementError, match="shorter"):
        drift(t, np.full(t.size, 0.4), 0.4)
