# ============================================================================
# settle.py              settling against an operating-point final value
# ============================================================================

import numpy as np

from bausel.measure import MeasurementError, checked_number, checked_positive, checked_waveform

TOLERANCE     = 0.01
DRIFT_SPAN    = 10e-9
DRIFT_LIMIT   = 0.001
DRIFT_POINTS  = 1001


class Unsettled(MeasurementError):
    """A waveform outside its band at the end, or still drifting."""

# ----------------------------------------------------------------------------
# One waveform
# ----------------------------------------------------------------------------


def _final(final):
    final = checked_number("final value", final)
    if final == 0:
        raise MeasurementError("final value is zero, so a relative band has no width")
    return final


def settle_time(t, v, final, t_start, tolerance=TOLERANCE):
    """Time from t_start until v stays within tolerance of final, relative to |final|.

    The band is judged at every sample from t_start on. A waveform still
    outside the band at its last sample has not settled, and raises.
    """
    t, v = checked_waveform(t, v)
    final = _final(final)
    t_start = checked_number("t_start", t_start)
    tolerance = checked_positive("tolerance", tolerance)
    if not t[0] <= t_start < t[-1]:
        raise MeasurementError(f"start {t_start:.4e} s lies outside the data, "
                               f"{t[0]:.4e} to {t[-1]:.4e} s")

    after = t >= t_start
    times, values = t[after], v[after]
    outside = np.flatnonzero(np.abs(values - final) > tolerance * abs(final))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == values.size - 1:
        raise Unsettled(f"not settled: {values[-1]:.6g} at the end, final value {final:.6g}")

    # interpolate the last entry into the band
    edge = final + np.sign(values[last] - final) * tolerance * abs(final)
    share = (edge - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + share * (times[last + 1] - times[last]) - t_start)


def drift(t, v, final, span=DRIFT_SPAN):
    """Movement of v over the last span, as a share of |final|.

    The movement is the slope of a least-squares line through the span,
    sampled evenly, times the span, so ripple about a steady value does not
    count and a slow slew does.
    """
    t, v = checked_waveform(t, v)
    final = _final(final)
    span = checked_positive("span", span)
    if t[-1] - t[0] < span:
        raise MeasurementError(f"data span {t[-1] - t[0]:.4e} s is shorter than {span:.4e} s")

    grid = np.linspace(t[-1] - span, t[-1], DRIFT_POINTS)
    slope = np.polyfit(grid, np.interp(grid, t, v), 1)[0]
    return float(abs(slope) * span / abs(final))


def check_still(t, v, final, name, span=DRIFT_SPAN, limit=DRIFT_LIMIT):
    """Raise when v still moves by more than limit over the last span."""
    moved = drift(t, v, final, span)
    if moved > limit:
        raise Unsettled(f"{name} still moves by {100 * moved:.3f} % over the last "
                        f"{span * 1e9:.0f} ns, above {100 * limit:.1f} %")
    return moved

# ----------------------------------------------------------------------------
# Several runs
# ----------------------------------------------------------------------------


def worst_settling(runs, finals, t_start, tolerance=TOLERANCE):
    """Largest settling time over every run and signal, with where it was found.

    runs maps a run's name to its waveforms (a dict of arrays holding "time"),
    finals maps each judged signal to its final value. Every run must hold
    every signal, and each is checked for drift before its settling is read.
    """
    if not runs:
        raise MeasurementError("no runs to judge")
    if not finals:
        raise MeasurementError("no signals to judge")
    worst = (-1.0, None, None)
    times = {}
    for run, waves in runs.items():
        if "time" not in waves:
            raise MeasurementError(f"run {run} has no time column")
        for signal, final in finals.items():
            if signal not in waves:
                raise MeasurementError(f"run {run} has no signal {signal}")
            check_still(waves["time"], waves[signal], final, f"{signal} in run {run}")
            found = settle_time(waves["time"], waves[signal], final, t_start, tolerance)
            times[run, signal] = found
            if found > worst[0]:
                worst = (found, run, signal)
    return worst[0], worst[1], worst[2], times
