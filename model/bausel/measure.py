# ============================================================================
# measure.py             loop figures from simulated waveforms
# ============================================================================

from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass

# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------


def checked_vector(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{name} has {array.size} values, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return array


def checked_increasing(name, values, minimum=1):
    array = checked_vector(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise MeasurementError(f"{name} is not strictly increasing")
    return array


def checked_waveform(t, v, name="signal"):
    t = checked_increasing("time", t, 2)
    v = checked_vector(name, v, 2)
    if t.size != v.size:
        raise MeasurementError(f"time has {t.size} samples but {name} has {v.size}")
    return t, v


def checked_number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise MeasurementError(f"{name} is not finite")
    return number


def checked_positive(name, value):
    number = checked_number(name, value)
    if number <= 0:
        raise MeasurementError(f"{name} must be positive, got {number}")
    return number


def checked_whole(name, value, minimum):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise MeasurementError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise MeasurementError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def checked_window(t, t_start, t_stop):
    t_start = checked_number("t_start", t_start)
    t_stop = checked_number("t_stop", t_stop)
    if t_stop <= t_start:
        raise MeasurementError(f"empty window {t_start:.4e} to {t_stop:.4e} s")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasurementError(f"window {t_start:.4e} to {t_stop:.4e} s lies outside the "
                               f"data, {t[0]:.4e} to {t[-1]:.4e} s")
    return t_start, t_stop

# ----------------------------------------------------------------------------
# Edges and frequency
# ----------------------------------------------------------------------------


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, interpolated linearly between samples.

    A sample exactly at level counts as above it. A waveform that never
    crosses gives an empty array.
    """
    t, v = checked_waveform(t, v)
    level = checked_number("level", level)
    if edge not in ("rise", "fall", "both"):
        raise MeasurementError(f"edge must be rise, fall or both, got {edge!r}")

    above = v >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    picked = {"rise": rising, "fall": falling, "both": rising | falling}[edge]

    index = np.flatnonzero(picked)
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level, t_start=None):
    """Mean frequency over the rising crossings at or after t_start."""
    edges = crossings(t, v, level, "rise")
    if t_start is not None:
        edges = edges[edges >= checked_number("t_start", t_start)]
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} rising edges, frequency needs at least 3")
    return (edges.size - 1) / (edges[-1] - edges[0])

# ----------------------------------------------------------------------------
# Output phase and cycle counts
# ----------------------------------------------------------------------------


def output_phase(ref_edges, out_edges):
    """Output phase phi(k) in output cycles at each reference edge.

    phi is the index of the last output edge at or before the reference edge
    plus the fraction of the way to the next one. A reference edge outside the
    span of the output edges raises, because its phase would be extrapolated.
    Trim the reference edges to that span first.
    """
    ref = checked_increasing("reference edges", ref_edges, 1)
    out = checked_increasing("output edges", out_edges, 2)
    if ref[0] < out[0] or ref[-1] > out[-1]:
        raise MeasurementError(f"reference edges {ref[0]:.4e} to {ref[-1]:.4e} s reach outside "
                               f"the output edges {out[0]:.4e} to {out[-1]:.4e} s")

    last = np.searchsorted(out, ref, side="right") - 1
    last = np.minimum(last, out.size - 2)
    return last + (ref - out[last]) / (out[last + 1] - out[last])


def cycle_counts(phi):
    """Output cycles in each reference cycle, round(phi(k+1) - phi(k))."""
    phi = checked_increasing("output phase", phi, 2)
    return np.rint(np.diff(phi)).astype(int)


def count_error(phi, n):
    """Largest |count - n| over the reference cycles of phi."""
    n = checked_whole("n", n, 1)
    return int(np.max(np.abs(cycle_counts(phi) - n)))

# ----------------------------------------------------------------------------
# Phase error, settling and correction
# ----------------------------------------------------------------------------


def phase_errors(ref_edges, fb_edges):
    """fb_edge - ref_edge in seconds at each reference edge, positive when fb is late.

    Each reference edge pairs with the nearest feedback edge in time, and an
    exact tie goes to the earlier feedback edge. A feedback edge can serve two
    reference edges when the loop slips, which shows as a jump of one period.
    A reference edge beyond either end of the feedback edges pairs only within
    half of the neighbouring feedback period, and raises otherwise, because
    its own partner may be missing from the run.
    """
    ref = checked_increasing("reference edges", ref_edges, 1)
    fb = checked_increasing("feedback edges", fb_edges, 2)

    # nearest feedback edge
    later = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1)
    earlier = later - 1
    late = fb[later] - ref
    early = fb[earlier] - ref
    errors = np.where(late < -early, late, early)

    # partners beyond the feedback edges
    first_half = (fb[1] - fb[0]) / 2
    last_half = (fb[-1] - fb[-2]) / 2
    if np.any(fb[0] - ref > first_half) or np.any(ref - fb[-1] > last_half):
        raise MeasurementError("a reference edge lies over half a feedback period beyond the "
                               f"feedback edges {fb[0]:.4e} to {fb[-1]:.4e} s")
    return errors


def settling(times, errors, band=10e-12, tail=20, counts=None, n=None):
    """Settled time and final offset of a phase error record.

    offset is the mean error over the last tail reference edges. The settled
    time is the first reference edge from which every error stays within
    band of offset and, when counts are given, every cycle from that edge on
    counts n. counts[k] is the cycle that starts at times[k], so there is one
    count fewer than edges. A record whose tail is not settled raises.
    """
    times = checked_increasing("reference edge times", times, 2)
    errors = checked_vector("phase errors", errors, 2)
    if errors.size != times.size:
        raise MeasurementError(f"{times.size} edge times but {errors.size} phase errors")
    band = checked_positive("band", band)
    tail = checked_whole("tail", tail, 2)
    if tail > errors.size:
        raise MeasurementError(f"tail of {tail} cycles but only {errors.size} phase errors")

    # edges off the final mean or miscounted
    outside = np.abs(errors - np.mean(errors[-tail:])) > band
    if counts is not None or n is not None:
        if counts is None or n is None:
            raise MeasurementError("counts and n go together")
        n = checked_whole("n", n, 1)
        counts = checked_vector("counts", counts, 1)
        if counts.size != errors.size - 1:
            raise MeasurementError(f"{counts.size} counts for {errors.size} edges, "
                                   f"needs {errors.size - 1}")
        outside[:-1] |= counts != n

    # tail must be settled
    offset = float(np.mean(errors[-tail:]))
    if np.any(outside[-tail:]):
        raise MeasurementError(f"not settled: the last {tail} cycles leave +-{band:.3g} s "
                               f"of their mean {offset:.4g} s or miscount")
    bad = np.flatnonzero(outside)
    first = bad[-1] + 1 if bad.size else 0
    return float(times[first]), offset


def correction(errors, move_index, step, cycles=5, threshold=10e-12):
    """Drop of the phase error over cycles after a reference move, signed.

    e0 is the first error at or after move_index that differs from the last
    error before move_index by more than threshold, so an index one cycle
    early still finds the first error the pfd sees after the move. The result
    is (e0 - e[cycles later]) times the sign of step, the error change the
    move must make (minus the reference's move, as errors are fb - ref), so
    it is positive when the loop pulls the error back toward where it sat
    before the move, whatever static offset it holds. A first error that
    stepped the other way means a wrong index or move, and raises.
    """
    errors = checked_vector("phase errors", errors, 2)
    move_index = checked_whole("move_index", move_index, 1)
    cycles = checked_whole("cycles", cycles, 1)
    threshold = checked_positive("threshold", threshold)
    step = checked_number("step", step)
    if step == 0:
        raise MeasurementError("the move's step must not be zero")
    if move_index >= errors.size:
        raise MeasurementError(f"move_index {move_index} is past the {errors.size} errors")

    # first error showing the move
    before = errors[move_index - 1]
    shown = np.flatnonzero(np.abs(errors[move_index:] - before) > threshold)
    if shown.size == 0:
        raise MeasurementError(f"no error after index {move_index} shows a move beyond "
                               f"{threshold:.3g} s")
    first = move_index + shown[0]
    if first + cycles >= errors.size:
        raise MeasurementError(f"the move shows at index {first}, but {cycles} more cycles "
                               f"are not in the {errors.size} errors")

    start = errors[first]
    if np.sign(start - before) != np.sign(step):
        raise MeasurementError(f"the error stepped from {before:.4g} s to {start:.4g} s, against "
                               f"the move's step of {step:.4g} s")
    return float((start - errors[first + cycles]) * np.sign(step))

# ----------------------------------------------------------------------------
# Spectrum and power
# ----------------------------------------------------------------------------


def _bin_amplitude(samples, k):
    phase = -2j * np.pi * k * np.arange(samples.size) / samples.size
    return 2 * np.abs(np.sum(samples * np.exp(phase))) / samples.size


def _whole_periods(span, frequency, name):
    periods = span * frequency
    if abs(periods - round(periods)) > 1e-6:
        raise MeasurementError(f"window of {span:.6e} s holds {periods:.6f} {name} periods, "
                               "not a whole number")
    return round(periods)


def _uniform(t, v, t_start, t_stop, points, warp=1.0):
    """v on a uniform grid over the window, read at t_start + warp (u - t_start)."""
    span = t_stop - t_start
    inside = t[(t >= t_start) & (t <= t_stop)]
    count = max(points, int(np.ceil(2 * span / np.median(np.diff(inside)))))
    grid = t_start + span * np.arange(count) / count
    return np.interp(t_start + warp * (grid - t_start), t, v)


def sideband_dbc(t, v, f_carrier, f_offset, t_start, t_stop, detrend=False, level=None):
    """Larger sideband at f_carrier +- f_offset, in dBc, by coherent single-bin DFT.

    The window must hold a whole number of periods of both frequencies. The
    waveform is resampled linearly onto at least twice the density of its
    median time step in the window, and no coarser than 64 points a carrier
    period. A window whose carrier is under a quarter of half the peak-to-peak
    swing is taken as the wrong carrier and raises.

    With detrend, the window's linear phase trend is removed first: a line
    is fitted to the rising crossings of level inside the window, and the
    waveform is read on a time axis stretched so that the fitted period
    becomes exactly 1 / f_carrier. A frequency offset then leaks into no
    sideband, while phase modulation within the window is kept.
    """
    t, v = checked_waveform(t, v)
    f_carrier = checked_positive("f_carrier", f_carrier)
    f_offset = checked_positive("f_offset", f_offset)
    t_start, t_stop = checked_window(t, t_start, t_stop)
    span = t_stop - t_start

    # whole periods of both
    carrier_bin = _whole_periods(span, f_carrier, "carrier")
    offset_bin = _whole_periods(span, f_offset, "offset")
    if offset_bin >= carrier_bin:
        raise MeasurementError("f_offset must be below f_carrier")
    inside = t[(t >= t_start) & (t <= t_stop)]
    if inside.size < 8 * carrier_bin:
        raise MeasurementError(f"{inside.size} samples in the window are too few for "
                               f"{carrier_bin} carrier periods")

    # linear phase trend
    warp = 1.0
    if detrend:
        if level is None:
            raise MeasurementError("detrend needs the crossing level")
        edges = crossings(t, v, level, "rise")
        edges = edges[(edges >= t_start) & (edges <= t_stop)]
        if edges.size < max(8, carrier_bin // 2):
            raise MeasurementError(f"{edges.size} edges in the window, too few to detrend")
        period = np.polyfit(np.arange(edges.size), edges, 1)[0]
        warp = period * f_carrier
        if abs(warp - 1) > 0.01:
            raise MeasurementError(f"carrier period {period:.6e} s is over 1 % off {f_carrier:.6g} Hz")

    # carrier and sidebands
    samples = _uniform(t, v, t_start, t_stop, 64 * carrier_bin, warp)
    carrier = _bin_amplitude(samples, carrier_bin)
    swing = np.ptp(samples) / 2
    if swing == 0 or carrier < 0.25 * swing:
        raise MeasurementError(f"no carrier at {f_carrier:.6g} Hz in the window")
    upper = _bin_amplitude(samples, carrier_bin + offset_bin)
    lower = _bin_amplitude(samples, carrier_bin - offset_bin)
    return float(20 * np.log10(max(upper, lower) / carrier))


def tone_amplitude(t, v, frequency, t_start, t_stop):
    """Peak amplitude of v at frequency over a window of whole periods, by single-bin DFT."""
    t, v = checked_waveform(t, v)
    frequency = checked_positive("frequency", frequency)
    t_start, t_stop = checked_window(t, t_start, t_stop)
    index = _whole_periods(t_stop - t_start, frequency, "tone")
    inside = t[(t >= t_start) & (t <= t_stop)]
    if inside.size < 8 * index:
        raise MeasurementError(f"{inside.size} samples in the window are too few")
    samples = _uniform(t, v, t_start, t_stop, 64 * index)
    return float(_bin_amplitude(samples, index))


def drift(errors):
    """Phase error drift over a window: the fitted slope times the number of cycles."""
    errors = checked_vector("phase errors", errors, 3)
    slope = np.polyfit(np.arange(errors.size), errors, 1)[0]
    return float(slope * errors.size)


def tail_limit(values, minimum=4, creep=None):
    """Limit of a record that decays geometrically, and the ratio of its steps.

    The ratio comes from a straight-line fit of the log of the step sizes, and
    the limit adds the rest of the series to the last value. A record whose
    steps change sign or stop has no one-sided tail, and its mean is the
    limit, with a ratio of 0. A tail that does not shrink raises, unless no
    step of the record exceeds creep, where the record only creeps and its
    last value is the limit.
    """
    values = checked_vector("tail", values, minimum)
    steps = np.diff(values)
    if np.any(steps == 0) or np.any(np.sign(steps) != np.sign(steps[-1])):
        return float(np.mean(values)), 0.0

    index = np.arange(steps.size)
    slope, intercept = np.polyfit(index, np.log(np.abs(steps)), 1)
    ratio = float(np.exp(slope))
    if not ratio < 1:
        if creep is not None and np.max(np.abs(steps)) <= creep:
            return float(values[-1]), ratio
        raise MeasurementError(f"tail does not decay: ratio {ratio:.4f} a step")
    last_step = np.copysign(np.exp(intercept + slope * index[-1]), steps[-1])
    return float(values[-1] + last_step * ratio / (1 - ratio)), ratio


def average_power(t, i_supply, vdd, t_start, t_stop):
    """Supply power in W over the window, vdd times the mean current drawn.

    i_supply is ngspice's i(vdd), the current into the source's + node, so a
    drawn current is negative and gives positive power. A source that takes
    current in gives negative power.
    """
    t, current = checked_waveform(t, i_supply, "supply current")
    vdd = checked_positive("vdd", vdd)
    t_start, t_stop = checked_window(t, t_start, t_stop)

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(times, t, current)
    mean = np.trapezoid(values, times) / (t_stop - t_start)
    return float(-vdd * mean)

# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------


def read_waves(path, names):
    """Named columns of an ngspice wrdata file with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing waveform file {path}")
    with open(path) as handle:
        header = [name.lower() for name in handle.readline().split()]
        rows = [line for line in handle if line.strip()]
    if not header or not rows:
        raise MeasurementError(f"empty waveform file {path}")
    try:
        data = np.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"garbled waveform file {path}: {error}") from None
    if data.shape[1] != len(header):
        raise MeasurementError(f"garbled waveform file {path}")

    columns = []
    for name in names:
        if name.lower() not in header:
            raise MeasurementError(f"{path} has no column {name}, only {' '.join(header)}")
        column = data[:, header.index(name.lower())]
        columns.append(checked_vector(f"{name} in {path.name}", column, 2))
    return columns
