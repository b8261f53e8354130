# ============================================================================
# test_measure.py        known-answer tests of the loop measurements
# ============================================================================

from pathlib import Path

import numpy as np
import pytest
from scipy.special import jv

from bausel.measure import (MeasurementError, average_power, correction, count_error,
                            crossings, cycle_counts, drift, frequency, output_phase,
                            phase_errors, read_waves, settling, sideband_dbc, tail_limit,
                            tone_amplitude)

CASES = Path(__file__).parent / "cases"
T_REF = 4e-9
T_OUT = 200e-12
PS = 1e-12


def square(phase, amplitude=0.7, sharpness=0.05):
    """Square wave of phase in radians with smooth edges, rising at phase 0."""
    return amplitude / 2 * (1 + np.tanh(np.sin(phase) / sharpness))


def edge_train(start, period, count):
    return start + period * np.arange(count)

# ----------------------------------------------------------------------------
# crossings
# ----------------------------------------------------------------------------


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 4.0, 0.0, 2.0, 0.0])
    assert crossings(t, v, 1.0) == pytest.approx([0.25, 2.5])
    assert crossings(t, v, 1.0, "fall") == pytest.approx([1.75, 3.5])
    assert crossings(t, v, 1.0, "both") == pytest.approx([0.25, 1.75, 2.5, 3.5])


def test_crossings_of_sampled_sine():
    t = np.linspace(0, 1e-9, 2001)
    v = np.sin(2 * np.pi * 5e9 * t - 0.3)
    rise = crossings(t, v, 0.0)
    fall = crossings(t, v, 0.0, "fall")
    expected_rise = (0.3 / (2 * np.pi) + np.arange(5)) / 5e9
    assert rise == pytest.approx(expected_rise, abs=1e-15)
    assert fall == pytest.approx(expected_rise[:5] + 100e-12, abs=1e-15)


def test_crossings_sample_on_level_counts_once():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.5, 1.0, 1.0])
    assert crossings(t, v, 0.5) == pytest.approx([1.0])
    assert crossings(t, v, 0.5, "fall").size == 0


def test_crossings_none():
    assert crossings([0, 1, 2], [0.1, 0.2, 0.3], 0.5).size == 0


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0], [1.0]),
    ([0, 1, np.nan], [0, 1, 0]),
    ([0, 1, 2], [0, np.nan, 0]),
    ([0, 2, 1], [0, 1, 0]),
    ([0, 1, 1], [0, 1, 0]),
    ([0, 1, 2], [0, 1]),
    ([[0, 1], [2, 3]], [[0, 1], [0, 1]]),
    (["a", "b"], [0, 1]),
])
def test_crossings_reject_garbled(t, v):
    with pytest.raises(MeasurementError):
        crossings(t, v, 0.5)


def test_crossings_reject_bad_edge_and_level():
    with pytest.raises(MeasurementError):
        crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(MeasurementError):
        crossings([0, 1], [0, 1], np.nan)

# ----------------------------------------------------------------------------
# frequency
# ----------------------------------------------------------------------------


def test_frequency_of_square_wave():
    t = np.arange(0, 4e-9, 1e-12)
    v = square(2 * np.pi * 4.8e9 * t + 1.0)
    assert frequency(t, v, 0.35) == pytest.approx(4.8e9, rel=1e-6)


def test_frequency_after_start():
    t = np.arange(0, 8e-9, 1e-12)
    phase = np.where(t < 4e-9, 2 * np.pi * 2.5e9 * t,
                     2 * np.pi * 2.5e9 * 4e-9 + 2 * np.pi * 5e9 * (t - 4e-9))
    v = square(phase + 0.5)
    assert frequency(t, v, 0.35, t_start=4.05e-9) == pytest.approx(5e9, rel=1e-6)
    assert frequency(t, v, 0.35) < 4e9


def test_frequency_needs_three_edges():
    t = np.arange(0, 0.4e-9, 1e-12)
    v = square(2 * np.pi * 5e9 * t - 0.5)
    assert crossings(t, v, 0.35).size == 2
    with pytest.raises(MeasurementError):
        frequency(t, v, 0.35)
    with pytest.raises(MeasurementError):
        frequency(np.arange(0, 4e-9, 1e-12), square(2 * np.pi * 5e9 * np.arange(0, 4e-9, 1e-12)),
                  0.35, t_start=3.7e-9)

# ----------------------------------------------------------------------------
# output phase and counts
# ----------------------------------------------------------------------------


def test_output_phase_interpolates():
    out = edge_train(50 * PS, T_OUT, 10)
    ref = np.array([50 * PS, 1000 * PS, 1850 * PS])
    assert output_phase(ref, out) == pytest.approx([0.0, 4.75, 9.0])


def test_output_phase_on_uneven_edges():
    out = np.array([0.0, 100.0, 300.0, 600.0])
    assert output_phase([50.0, 200.0, 450.0], out) == pytest.approx([0.5, 1.5, 2.5])


@pytest.mark.parametrize("ref", [[-1 * PS, 1000 * PS], [1000 * PS, 1851 * PS]])
def test_output_phase_rejects_edges_outside_span(ref):
    with pytest.raises(MeasurementError):
        output_phase(ref, edge_train(50 * PS, T_OUT, 10))


@pytest.mark.parametrize("ref, out", [
    ([], [0.0, 1.0]),
    ([0.5], [0.0]),
    ([0.5, np.nan], [0.0, 1.0]),
    ([0.6, 0.5], [0.0, 1.0]),
    ([0.5], [1.0, 0.0]),
])
def test_output_phase_rejects_garbled(ref, out):
    with pytest.raises(MeasurementError):
        output_phase(ref, out)


def moved_run(out_offset, move):
    """Out edges locked at N = 20, ref edges from index 5 on moved by move."""
    ref = edge_train(0.0, T_REF, 10)
    ref[5:] += move
    out = edge_train(out_offset - 2 * T_OUT, T_OUT, 20 * 11)
    return ref, out


def naive_counts(ref, out):
    return np.array([np.sum((out >= a) & (out < b)) for a, b in zip(ref[:-1], ref[1:])])


@pytest.mark.parametrize("out_offset, move", [(10 * PS, 30 * PS), (-10 * PS, -30 * PS)])
def test_edge_swept_across_reference_is_not_miscounted(out_offset, move):
    ref, out = moved_run(out_offset, move)
    assert np.max(np.abs(naive_counts(ref, out) - 20)) == 1
    counts = cycle_counts(output_phase(ref, out))
    assert np.all(counts == 20)
    assert count_error(output_phase(ref, out), 20) == 0


@pytest.mark.parametrize("extra, count", [(1, 21), (-1, 19)])
def test_slipped_cycle_is_counted(extra, count):
    ref = edge_train(0.0, T_REF, 8)
    period = np.full(20 * 9, T_OUT)
    period[60:80] = T_REF / (20 + extra)
    out = np.concatenate(([-T_OUT / 2], -T_OUT / 2 + np.cumsum(period)))
    phi = output_phase(ref, out)
    counts = cycle_counts(phi)
    assert counts[3] == count
    assert np.all(np.delete(counts, 3) == 20)
    assert count_error(phi, 20) == 1
    assert count_error(phi, 10) == 10 + max(extra, 0)


@pytest.mark.parametrize("phi", [[], [3.0], [0.0, np.nan], [0.0, 20.0, 19.0], [0.0, 0.0]])
def test_cycle_counts_reject_garbled(phi):
    with pytest.raises(MeasurementError):
        cycle_counts(phi)


@pytest.mark.parametrize("n", [0, -20, 20.5, "20", True])
def test_count_error_rejects_bad_n(n):
    with pytest.raises(MeasurementError):
        count_error([0.0, 20.0, 40.0], n)

# ----------------------------------------------------------------------------
# phase errors
# ----------------------------------------------------------------------------


def test_phase_errors_sign():
    ref = edge_train(1e-9, T_REF, 6)
    assert phase_errors(ref, ref + 12 * PS) == pytest.approx(np.full(6, 12 * PS), abs=1e-18)
    assert phase_errors(ref, ref - 7 * PS) == pytest.approx(np.full(6, -7 * PS), abs=1e-18)


def test_phase_errors_follow_each_edge():
    ref = edge_train(1e-9, T_REF, 4)
    shift = np.array([100, 50, -20, 5]) * PS
    assert phase_errors(ref, ref + shift) == pytest.approx(shift, abs=1e-18)
    assert phase_errors(ref[1:3], ref + shift) == pytest.approx(shift[1:3], abs=1e-18)


def test_phase_errors_pair_nearest_and_tie_goes_early():
    ref = edge_train(10e-9, T_REF, 3)
    fb = edge_train(0.1e-9, T_REF, 6)
    assert phase_errors(ref, fb) == pytest.approx(np.full(3, -1.9e-9))
    fb = edge_train(-0.1e-9, T_REF, 6)
    assert phase_errors(ref, fb) == pytest.approx(np.full(3, 1.9e-9))
    assert phase_errors([10.0, 14.0], [4.0, 8.0, 12.0, 16.0]) == pytest.approx([-2.0, -2.0])


def test_phase_errors_show_missing_feedback_edge():
    ref = edge_train(0.0, T_REF, 6)
    fb = np.delete(ref + 5 * PS, 3)
    errors = phase_errors(ref, fb)
    assert errors[3] == pytest.approx(5 * PS - T_REF)
    assert np.delete(errors, 3) == pytest.approx(np.full(5, 5 * PS), abs=1e-18)


def test_phase_errors_beyond_feedback_span():
    fb = edge_train(10e-9, T_REF, 4)
    assert phase_errors([9e-9], fb) == pytest.approx([1e-9])
    assert phase_errors([23e-9], fb) == pytest.approx([-1e-9])
    with pytest.raises(MeasurementError):
        phase_errors([7.9e-9, 10e-9], fb)
    with pytest.raises(MeasurementError):
        phase_errors([22e-9, 24.1e-9], fb)


@pytest.mark.parametrize("ref, fb", [
    ([], [0.0, 1.0]),
    ([0.5], [0.0]),
    ([np.nan], [0.0, 1.0]),
    ([0.5], [1.0, 0.0]),
    ([0.6, 0.4], [0.0, 1.0]),
])
def test_phase_errors_reject_garbled(ref, fb):
    with pytest.raises(MeasurementError):
        phase_errors(ref, fb)

# ----------------------------------------------------------------------------
# settling
# ----------------------------------------------------------------------------


def settling_record(count=80, offset=8 * PS):
    times = edge_train(0.0, T_REF, count)
    errors = offset + 92 * PS * 0.8 ** np.arange(count)
    return times, errors


def test_settling_about_final_offset():
    times, errors = settling_record()
    settled, offset = settling(times, errors)
    assert offset == pytest.approx(8 * PS, abs=1e-16)
    assert settled == pytest.approx(10 * T_REF)


def test_settling_band_and_ringing():
    times, errors = settling_record(offset=0.0)
    errors *= np.where(np.arange(80) % 2, -1, 1)
    assert settling(times, errors)[0] == pytest.approx(10 * T_REF)
    assert settling(times, errors, band=5e-12)[0] == pytest.approx(14 * T_REF)


def test_settling_late_excursion():
    times, errors = settling_record()
    errors[30] += 15 * PS
    assert settling(times, errors)[0] == pytest.approx(31 * T_REF)


def test_settling_counts():
    times, errors = settling_record()
    counts = np.full(79, 20)
    assert settling(times, errors, counts=counts, n=20)[0] == pytest.approx(10 * T_REF)
    counts[35] = 21
    assert settling(times, errors, counts=counts, n=20)[0] == pytest.approx(36 * T_REF)


def test_settling_from_first_edge():
    times = edge_train(0.0, T_REF, 30)
    errors = np.full(30, -3 * PS)
    assert settling(times, errors) == pytest.approx((0.0, -3 * PS))


def test_settling_raises_when_tail_moves():
    times = edge_train(0.0, T_REF, 40)
    errors = 100 * PS * 0.95 ** np.arange(40)
    with pytest.raises(MeasurementError):
        settling(times, errors)


def test_settling_raises_on_short_run():
    times, errors = settling_record(count=15)
    with pytest.raises(MeasurementError):
        settling(times, errors)
    with pytest.raises(MeasurementError):
        settling(times[:-1], errors[:-1], tail=15)


def test_settling_raises_on_miscount_in_tail():
    times, errors = settling_record()
    counts = np.full(79, 20)
    counts[-1] = 19
    with pytest.raises(MeasurementError):
        settling(times, errors, counts=counts, n=20)


@pytest.mark.parametrize("changes", [
    dict(counts=np.full(79, 20)),
    dict(n=20),
    dict(counts=np.full(80, 20), n=20),
    dict(counts=np.full(79, 20), n=0),
    dict(band=0.0),
    dict(band=np.nan),
    dict(tail=1),
    dict(tail=20.0),
])
def test_settling_rejects_bad_arguments(changes):
    times, errors = settling_record()
    with pytest.raises(MeasurementError):
        settling(times, errors, **changes)


@pytest.mark.parametrize("times, errors", [
    ([], []),
    (edge_train(0.0, T_REF, 30), np.zeros(29)),
    (edge_train(0.0, T_REF, 30)[::-1], np.zeros(30)),
    (edge_train(0.0, T_REF, 30), np.r_[np.zeros(29), np.nan]),
])
def test_settling_rejects_garbled(times, errors):
    with pytest.raises(MeasurementError):
        settling(times, errors)

# ----------------------------------------------------------------------------
# correction
# ----------------------------------------------------------------------------


def moved_errors(move, decay=0.7, before=2 * PS, count=16, move_index=8):
    errors = np.full(count, before)
    errors[move_index:] += move * decay ** np.arange(count - move_index)
    return errors


@pytest.mark.parametrize("move", [-30 * PS, 30 * PS])
def test_correction_both_signs(move):
    errors = moved_errors(move)
    expected = abs(move) * (1 - 0.7 ** 5)
    assert correction(errors, 8, move) == pytest.approx(expected, abs=1e-16)
    assert correction(errors, 8, move, cycles=2) == pytest.approx(abs(move) * (1 - 0.7 ** 2), abs=1e-16)


@pytest.mark.parametrize("move", [-30 * PS, 30 * PS])
def test_correction_wrong_direction_is_negative(move):
    errors = moved_errors(move, decay=1.1)
    assert correction(errors, 8, move) == pytest.approx(-abs(move) * (1.1 ** 5 - 1), abs=1e-16)


def test_correction_finds_first_error_showing_move():
    errors = moved_errors(-30 * PS)
    assert correction(errors, 6, -30 * PS) == pytest.approx(correction(errors, 8, -30 * PS))
    with pytest.raises(MeasurementError):
        correction(errors, 9, -30 * PS)
    with pytest.raises(MeasurementError):
        correction(errors, 8, 30 * PS)


def test_correction_rejects_unseen_move_and_short_record():
    with pytest.raises(MeasurementError):
        correction(np.full(16, 2 * PS), 8, -30 * PS)
    with pytest.raises(MeasurementError):
        correction(moved_errors(-30 * PS, count=12), 8, -30 * PS)
    assert correction(moved_errors(-30 * PS, count=14), 8, -30 * PS) > 0


@pytest.mark.parametrize("offset", [-40 * PS, 40 * PS])
@pytest.mark.parametrize("move", [-30 * PS, 30 * PS])
def test_correction_about_an_offset_larger_than_the_move(offset, move):
    errors = moved_errors(move, before=offset)
    assert correction(errors, 8, move) == pytest.approx(abs(move) * (1 - 0.7 ** 5), abs=1e-16)
    errors = moved_errors(move, decay=1.1, before=offset)
    assert correction(errors, 8, move) == pytest.approx(-abs(move) * (1.1 ** 5 - 1), abs=1e-16)


@pytest.mark.parametrize("errors, move_index, cycles", [
    ([], 1, 5),
    (moved_errors(30 * PS), 0, 5),
    (moved_errors(30 * PS), 16, 5),
    (moved_errors(30 * PS), 8, 0),
    (moved_errors(30 * PS), 8.0, 5),
    (np.r_[moved_errors(30 * PS)[:-1], np.nan], 8, 5),
])
def test_correction_rejects_garbled(errors, move_index, cycles):
    with pytest.raises(MeasurementError):
        correction(errors, move_index, 30 * PS, cycles)
    with pytest.raises(MeasurementError):
        correction(moved_errors(30 * PS), 8, 0.0)

# ----------------------------------------------------------------------------
# sideband
# ----------------------------------------------------------------------------

F_OUT = 5e9
F_REF = 250e6


def pm_square(t, beta):
    return square(2 * np.pi * F_OUT * t + beta * np.sin(2 * np.pi * F_REF * t))


@pytest.mark.parametrize("beta", [0.05, 0.1])
def test_sideband_of_phase_modulated_square(beta):
    t = np.arange(0, 48e-9, 1e-12)
    dbc = sideband_dbc(t, pm_square(t, beta), F_OUT, F_REF, 8e-9, 40e-9)
    assert dbc == pytest.approx(20 * np.log10(jv(1, beta) / jv(0, beta)), abs=0.02)
    assert dbc == pytest.approx(20 * np.log10(beta / 2), abs=0.05)


def test_sideband_on_uneven_time_steps():
    steps = 1e-12 * (0.5 + np.random.default_rng(7).random(70000))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    dbc = sideband_dbc(t, pm_square(t, 0.05), F_OUT, F_REF, 4e-9, 36e-9)
    assert dbc == pytest.approx(20 * np.log10(0.025), abs=0.05)


def test_sideband_of_amplitude_modulated_square():
    t = np.arange(0, 32e-9, 1e-12)
    v = (1 + 0.1 * np.cos(2 * np.pi * F_REF * t)) * square(2 * np.pi * F_OUT * t)
    assert sideband_dbc(t, v, F_OUT, F_REF, 0.0, 32e-9) == pytest.approx(20 * np.log10(0.05),
                                                                        abs=0.02)


@pytest.mark.parametrize("upper, lower", [(0.1, 0.03), (0.03, 0.1)])
def test_sideband_takes_larger_of_unequal_pair(upper, lower):
    t = np.arange(0, 32e-9, 1e-12)
    v = (np.cos(2 * np.pi * F_OUT * t) + upper * np.cos(2 * np.pi * (F_OUT + F_REF) * t)
         + lower * np.cos(2 * np.pi * (F_OUT - F_REF) * t))
    assert sideband_dbc(t, v, F_OUT, F_REF, 0.0, 32e-9) == pytest.approx(-20.0, abs=0.01)


def test_sideband_rejects_bad_window_and_carrier():
    t = np.arange(0, 48e-9, 1e-12)
    v = pm_square(t, 0.05)
    for start, stop in [(8e-9, 40.1e-9), (8.1e-9, 40e-9), (20e-9, 60e-9), (-4e-9, 28e-9),
                        (40e-9, 8e-9)]:
        with pytest.raises(MeasurementError):
            sideband_dbc(t, v, F_OUT, F_REF, start, stop)
    with pytest.raises(MeasurementError):
        sideband_dbc(t, v, 2.5e9, F_REF, 8e-9, 40e-9)
    with pytest.raises(MeasurementError):
        sideband_dbc(t, v, F_OUT, F_OUT, 8e-9, 40e-9)
    with pytest.raises(MeasurementError):
        sideband_dbc(t, np.full(t.size, 0.35), F_OUT, F_REF, 8e-9, 40e-9)
    coarse = np.arange(0, 48e-9, 50e-12)
    with pytest.raises(MeasurementError):
        sideband_dbc(coarse, pm_square(coarse, 0.05), F_OUT, F_REF, 8e-9, 40e-9)


@pytest.mark.parametrize("t, v", [
    ([], []),
    (np.arange(0, 32e-9, 1e-12), np.zeros(10)),
    (np.arange(0, 32e-9, 1e-12)[::-1], np.zeros(32000)),
])
def test_sideband_rejects_garbled(t, v):
    with pytest.raises(MeasurementError):
        sideband_dbc(t, v, F_OUT, F_REF, 0.0, 31e-9)

# ----------------------------------------------------------------------------
# power
# ----------------------------------------------------------------------------


def test_power_of_drawn_current_is_positive():
    t = np.linspace(0, 10e-9, 11)
    assert average_power(t, np.full(11, -1e-3), 0.7, 0.0, 10e-9) == pytest.approx(0.7e-3)
    assert average_power(t, np.full(11, 1e-3), 0.7, 0.0, 10e-9) == pytest.approx(-0.7e-3)


def test_power_of_ramp_over_part_window():
    t = np.array([0.0, 0.13, 0.5, 0.55, 1.0]) * 10e-9
    current = -1e-3 * t / 10e-9
    assert average_power(t, current, 0.7, 2e-9, 4e-9) == pytest.approx(0.7 * 0.3e-3)
    assert average_power(t, current, 0.7, 0.0, 10e-9) == pytest.approx(0.7 * 0.5e-3)


def test_power_trapezoid_of_pulse():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    current = np.array([0.0, -4e-3, 0.0, 0.0, 0.0])
    assert average_power(t, current, 0.5, 0.0, 4e-9) == pytest.approx(0.5 * 1e-3)


@pytest.mark.parametrize("vdd, start, stop", [
    (0.0, 0.0, 10e-9), (-0.7, 0.0, 10e-9), (np.nan, 0.0, 10e-9),
    (0.7, 5e-9, 5e-9), (0.7, 6e-9, 4e-9), (0.7, -1e-9, 5e-9), (0.7, 0.0, 11e-9),
])
def test_power_rejects_bad_arguments(vdd, start, stop):
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError):
        average_power(t, np.full(11, -1e-3), vdd, start, stop)


@pytest.mark.parametrize("t, current", [
    ([], []),
    (np.linspace(0, 10e-9, 11), np.full(10, -1e-3)),
    (np.linspace(0, 10e-9, 11), np.r_[np.full(10, -1e-3), np.nan]),
    (np.linspace(10e-9, 0, 11), np.full(11, -1e-3)),
])
def test_power_rejects_garbled(t, current):
    with pytest.raises(MeasurementError):
        average_power(t, current, 0.7, 0.0, 5e-9)

# ----------------------------------------------------------------------------
# Detrended spur, supply tone and drift
# ----------------------------------------------------------------------------

SPAN = 16e-9


def offset_clock(offset, beta=0.0, step=1e-12):
    """5 GHz clock off by a relative frequency offset, with optional 250 MHz phase modulation."""
    t = np.arange(0, SPAN + 50e-12, step)
    phase = 2 * np.pi * 5e9 * (1 + offset) * t + beta * np.sin(2 * np.pi * 250e6 * t)
    return t, square(phase)


def test_frequency_offset_reads_no_spur_once_detrended():
    t, v = offset_clock(1e-3)
    raw = sideband_dbc(t, v, 5e9, 250e6, 0.0, SPAN)
    clean = sideband_dbc(t, v, 5e9, 250e6, 0.0, SPAN, detrend=True, level=0.35)
    assert raw > -45
    assert clean < -70


# A line fitted over whole modulation periods takes up a little of the
# modulation itself, about 0.35 dB here, so the bound is 0.5 dB.
@pytest.mark.parametrize("offset", [0.0, -1e-3])
def test_detrend_keeps_a_known_modulation(offset):
    beta = 0.02
    t, v = offset_clock(offset, beta=beta)
    spur = sideband_dbc(t, v, 5e9, 250e6, 0.0, SPAN, detrend=True, level=0.35)
    assert spur == pytest.approx(20 * np.log10(beta / 2), abs=0.5)


def test_detrend_needs_a_level():
    t, v = offset_clock(0.0)
    with pytest.raises(MeasurementError):
        sideband_dbc(t, v, 5e9, 250e6, 0.0, SPAN, detrend=True)


def test_tone_amplitude_of_a_known_ripple():
    t = np.arange(0, SPAN + 10e-12, 1e-12)
    v = 0.69 + 1e-3 * np.sin(2 * np.pi * 250e6 * t + 0.4) + 5e-3 * np.sin(2 * np.pi * 5e9 * t)
    assert tone_amplitude(t, v, 250e6, 0.0, SPAN) == pytest.approx(1e-3, rel=0.01)
    assert tone_amplitude(t, v, 5e9, 0.0, SPAN) == pytest.approx(5e-3, rel=0.01)


def test_tone_amplitude_rejects_a_broken_window():
    t = np.arange(0, SPAN + 10e-12, 1e-12)
    v = np.sin(2 * np.pi * 250e6 * t)
    with pytest.raises(MeasurementError):
        tone_amplitude(t, v, 250e6, 0.0, SPAN * 0.9)
    with pytest.raises(MeasurementError):
        tone_amplitude(t, v, 250e6, 0.0, 2 * SPAN)


@pytest.mark.parametrize("slope", [0.5 * PS, -0.7 * PS])
def test_drift_of_a_linear_error(slope):
    errors = 3 * PS + slope * np.arange(4)
    assert drift(errors) == pytest.approx(4 * slope, rel=1e-9)


def test_drift_ignores_a_constant_offset_and_needs_three_points():
    assert drift([5 * PS] * 4) == pytest.approx(0, abs=1e-18)
    with pytest.raises(MeasurementError):
        drift([1 * PS, 2 * PS])

# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------


def test_rc_pulse_file():
    t, v, current = read_waves(CASES / "rc_pulse.txt", ["time", "V(out)", "i(vdd)"])
    assert t.size == v.size == current.size == 284
    assert frequency(t, v, 0.35) == pytest.approx(2.5e9, rel=1e-5)
    assert crossings(t, v, 0.35)[0] == pytest.approx(124.7e-12, abs=2e-12)
    assert average_power(t, current, 0.7, 0.0, 1.2e-9) == pytest.approx(0.7e-3, rel=1e-6)


def test_read_waves_missing_file_and_column(tmp_path):
    with pytest.raises(MeasurementError):
        read_waves(tmp_path / "waves.txt", ["time"])
    with pytest.raises(MeasurementError):
        read_waves(CASES / "rc_pulse.txt", ["time", "v(in)"])


@pytest.mark.parametrize("text", [
    "",
    " time v(out)\n",
    " time v(out)\n 0.0 0.1\n 1.0 0.2 0.3\n",
    " time v(out)\n 0.0 0.1\n 1.0\n",
    " time v(out)\n 0.0 0.1\n 1.0 garbage\n",
    " time v(out)\n 0.0 0.1\n 1.0 nan\n",
    " time v(out)\n 0.0 0.1\n",
])
def test_read_waves_rejects_garbled(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_waves(path, ["time", "v(out)"])

# ----------------------------------------------------------------------------
# tail_limit
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("limit, first, ratio", [(4 * PS, 20 * PS, 0.9), (-6 * PS, -3 * PS, 0.8),
                                                  (38 * PS, 60 * PS, 0.95)])
def test_tail_limit_of_a_geometric_series(limit, first, ratio):
    values = limit + (first - limit) * ratio ** np.arange(20)
    found, found_ratio = tail_limit(values)
    assert found == pytest.approx(limit, abs=1e-4 * PS)
    assert found_ratio == pytest.approx(ratio, rel=1e-9)


def test_tail_limit_lies_beyond_the_last_value():
    rising = 10 * PS - 8 * PS * 0.85 ** np.arange(20)
    falling = 10 * PS + 8 * PS * 0.85 ** np.arange(20)
    assert tail_limit(rising)[0] > rising[-1]
    assert tail_limit(falling)[0] < falling[-1]
    assert tail_limit(rising)[0] == pytest.approx(tail_limit(falling)[0], abs=1e-4 * PS)


def test_tail_limit_of_a_record_without_a_tail_is_its_mean():
    values = np.array([1.0, -1.0, 2.0, -2.0, 0.5]) * PS
    assert tail_limit(values) == (pytest.approx(np.mean(values)), 0.0)


def test_tail_limit_fails_on_a_growing_tail():
    with pytest.raises(MeasurementError, match="does not decay"):
        tail_limit(1.1 ** np.arange(10) * PS)


def bending_tail(scale):
    """Steps that grow by 1.1 a cycle from 0.01 ps times scale, to 0.056 ps at scale 1."""
    steps = -0.01 * PS * scale * 1.1 ** np.arange(19)
    return 1.9 * PS + np.concatenate(([0.0], np.cumsum(steps)))


def test_tail_limit_of_a_creeping_record_is_its_last_value():
    values = bending_tail(1)
    assert values[0] - values[-1] == pytest.approx(0.51 * PS, abs=0.01 * PS)
    with pytest.raises(MeasurementError, match="does not decay"):
        tail_limit(values)
    found, ratio = tail_limit(values, creep=0.1 * PS)
    assert found == values[-1]
    assert ratio == pytest.approx(1.1, rel=1e-9)


def test_tail_limit_fails_on_a_record_faster_than_creep():
    with pytest.raises(MeasurementError, match="does not decay"):
        tail_limit(bending_tail(4), creep=0.1 * PS)
    with pytest.raises(MeasurementError, match="does not decay"):
        tail_limit(-bending_tail(4), creep=0.1 * PS)


def test_tail_limit_extrapolates_a_decaying_record_slower_than_creep():
    values = 1 * PS + 0.5 * PS * 0.9 ** np.arange(20)
    assert tail_limit(values, creep=0.1 * PS)[0] == pytest.approx(1 * PS, abs=1e-4 * PS)


@pytest.mark.parametrize("values", [[3 * PS, 2 * PS, 1.5 * PS], [1.0, np.nan, 0.5, 0.25],
                                    [1.0, np.inf, 0.5, 0.25], "garbled", [[1.0, 0.5], [0.25, 0.1]]])
def test_tail_limit_fails_on_short_or_garbled_input(values):
    with pytest.raises(MeasurementError):
        tail_limit(values)
