# ============================================================================
# test_oe.py             pulse checks of the output enable bench
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import oe  # noqa: E402
import pfd  # noqa: E402
from bausel.measure import MeasurementError, crossings  # noqa: E402
from bausel.spice import SimulationError  # noqa: E402

PS = 1e-12
PERIOD = 200 * PS


def square(widths, starts, step=0.5 * PS, stop=4e-9, vdd=0.7):
    """Wave with a 10 ps edge pulse of each width at each start."""
    time = np.arange(0, stop, step)
    wave = np.zeros_like(time)
    for start, width in zip(starts, widths):
        rise = np.clip((time - start) / (10 * PS), 0, 1)
        fall = np.clip((time - start - width) / (10 * PS), 0, 1)
        wave += vdd * (rise - fall)
    return time, wave


def pulses_of(time, wave, vdd=0.7):
    return oe.high_pulses(crossings(time, wave, vdd / 2, "rise"),
                          crossings(time, wave, vdd / 2, "fall"))

# ----------------------------------------------------------------------------
# Pulses
# ----------------------------------------------------------------------------


def test_whole_pulses_read_zero():
    starts = 1e-9 + np.arange(6) * PERIOD
    time, wave = square([100 * PS] * 6, starts)
    first, last, narrowest, steady = oe.edge_widths(pulses_of(time, wave))
    assert steady == pytest.approx(100 * PS, abs=0.2 * PS)
    assert first == pytest.approx(0, abs=0.3) and last == pytest.approx(0, abs=0.3)
    assert narrowest == pytest.approx(0, abs=0.3)


def test_runt_first_pulse_is_seen():
    starts = 1e-9 + np.arange(6) * PERIOD
    widths = [50 * PS] + [100 * PS] * 5
    time, wave = square(widths, starts)
    first, last, narrowest, _ = oe.edge_widths(pulses_of(time, wave))
    assert first == pytest.approx(-50, abs=0.5)
    assert last == pytest.approx(0, abs=0.3)
    assert narrowest == pytest.approx(-50, abs=0.5)
    assert abs(oe.worst_share([first, last])) > oe.WIDTH_LIMIT


def test_runt_last_pulse_is_seen():
    starts = 1e-9 + np.arange(6) * PERIOD
    widths = [100 * PS] * 5 + [30 * PS]
    time, wave = square(widths, starts)
    first, last, _, _ = oe.edge_widths(pulses_of(time, wave))
    assert first == pytest.approx(0, abs=0.3)
    assert last == pytest.approx(-70, abs=0.5)


def test_stretched_pulse_reads_positive():
    starts = 1e-9 + np.arange(5) * PERIOD
    widths = [100 * PS] * 4 + [150 * PS]
    time, wave = square(widths, starts)
    _, last, _, _ = oe.edge_widths(pulses_of(time, wave))
    assert last == pytest.approx(50, abs=0.5)


def test_worst_share_keeps_sign_in_both_orders():
    assert oe.worst_share([-3.0, 2.0]) == -3.0
    assert oe.worst_share([2.0, -3.0]) == -3.0
    assert oe.worst_share([4.0, -1.0]) == 4.0
    assert oe.worst_share([-1.0, 4.0]) == 4.0


def test_too_few_pulses_fail():
    time, wave = square([100 * PS] * 2, [1e-9, 1.2e-9])
    with pytest.raises(MeasurementError):
        oe.edge_widths(pulses_of(time, wave))
    with pytest.raises(MeasurementError):
        oe.edge_widths(np.empty((0, 2)))


def test_wave_ending_high_fails():
    time, wave = square([100 * PS] * 4, 1e-9 + np.arange(4) * PERIOD)
    wave[-50:] = 0.7
    with pytest.raises(MeasurementError):
        pulses_of(time, wave)


def test_garbled_edges_fail():
    with pytest.raises(MeasurementError):
        oe.high_pulses(None, None)
    with pytest.raises(MeasurementError):
        oe.high_pulses([1e-9, 2e-9], [1.5e-9, 1.4e-9])
    with pytest.raises(MeasurementError):
        oe.high_pulses([1e-9, np.nan], [1.1e-9, 2.1e-9])
    with pytest.raises(MeasurementError):
        oe.worst_share([])
    with pytest.raises(MeasurementError):
        oe.worst_share([1.0, np.nan])


def test_glitch_outside_pulses_is_found():
    starts = 1e-9 + np.arange(4) * PERIOD
    time, wave = square([100 * PS] * 4, starts)
    pulses = pulses_of(time, wave)
    assert oe.peak_outside(time, wave, pulses, PERIOD / 4) == pytest.approx(0, abs=1e-9)
    wave[(time > 3e-9) & (time < 3.01e-9)] = 0.2
    assert oe.peak_outside(time, wave, pulses, PERIOD / 4) == pytest.approx(0.2)
    with pytest.raises(MeasurementError):
        oe.peak_outside(time, wave[:-1], pulses, PERIOD / 4)


def test_oe_points_toggle():
    points = oe.oe_points(0.7, (1e-9, 2e-9))
    assert points[0] == (0.0, 0.0)
    assert points[1:3] == [(1e-9, 0.0), (1e-9 + oe.OE_EDGE, 0.7)]
    assert points[3:] == [(2e-9, 0.7), (2e-9 + oe.OE_EDGE, 0.0)]

# ----------------------------------------------------------------------------
# Holdover droop
# ----------------------------------------------------------------------------


def test_droop_known_answer():
    # 24 nA on 24 pF is 1 mV/us, whichever way it flows
    assert pfd.droop_mv_per_us(24e-9, 24e-12) == pytest.approx(1.0)
    assert pfd.droop_mv_per_us(-24e-9, 24e-12) == pytest.approx(1.0)
    assert pfd.droop_mv_per_us(24e-9, 12e-12) == pytest.approx(2.0)


def test_droop_bad_input_fails():
    with pytest.raises(ValueError):
        pfd.droop_mv_per_us(float("nan"), 24e-12)
    with pytest.raises(ValueError):
        pfd.droop_mv_per_us(1e-9, 0.0)


def test_worst_leak_in_both_orders():
    assert pfd.worst_leak([0.1e-9, -0.3e-9, 0.2e-9]) == -0.3e-9
    assert pfd.worst_leak([0.2e-9, -0.3e-9, 0.1e-9]) == -0.3e-9
    assert pfd.worst_leak([-0.1e-9, 0.4e-9]) == 0.4e-9
    assert pfd.worst_leak([0.4e-9, -0.1e-9]) == 0.4e-9


def test_worst_leak_missing_value_fails():
    with pytest.raises(SimulationError):
        pfd.worst_leak([0.1e-9, None, 0.2e-9])
    with pytest.raises(SimulationError):
        pfd.worst_leak([])
    with pytest.raises(SimulationError):
        pfd.worst_leak([float("nan")])
