# ============================================================================
# noise.py               jitter estimate from sensitivities and device noise
# ============================================================================

import math

import numpy as np

BAND_LOW  = 10e3
BAND_HIGH = 125e6
WHITE_AT  = 1e9                # white floor read here, far above every flicker corner


class NoiseError(ValueError):
    pass


def vector(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < minimum:
        raise NoiseError(f"{name} needs at least {minimum} values in one dimension")
    if not np.all(np.isfinite(array)):
        raise NoiseError(f"{name} holds NaN or infinite values")
    return array


def positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise NoiseError(f"{name} must be positive and finite, got {value!r}")
    return value

# ----------------------------------------------------------------------------
# Impulse sensitivity from charge kicks
# ----------------------------------------------------------------------------
# Each kick is followed by a quiet stretch. Straight lines through the
# edges just before the kick and through those after the settling cycles,
# both read at the kick, give the delay the kick left behind.


def kick_delays(edges, kicks, settle=2, span=3):
    """Phase within the cycle (0 to 1, from the last rising edge) and delay (s) of each kick."""
    edges = vector("edges", edges, 2)
    kicks = vector("kick times", kicks, 1)
    if np.any(np.diff(edges) <= 0):
        raise NoiseError("edges are not strictly increasing")
    if np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times are not strictly increasing")

    phases, delays = [], []
    index_before = np.arange(span)
    index_after = span + settle + np.arange(span)
    for number, kick in enumerate(kicks):
        first_after = int(np.searchsorted(edges, kick, side="right"))
        before = edges[max(first_after - span, 0):first_after]
        after = edges[first_after + settle:first_after + settle + span]
        limit = kicks[number + 1] if number + 1 < len(kicks) else math.inf
        if len(before) < span or len(after) < span or after[-1] >= limit:
            raise NoiseError(f"kick {number} at {kick:.4e} s lacks {span} quiet edges on a side")
        if number and np.count_nonzero((edges > kicks[number - 1]) & (edges < before[0])) < settle:
            raise NoiseError(f"kick {number} follows the one before too closely")

        line_before = np.polyfit(index_before, before, 1)
        line_after = np.polyfit(index_after, after, 1)
        phase = (kick - before[-1]) / line_before[0]
        at = span - 1 + phase
        delays.append(float(np.polyval(line_after, at) - np.polyval(line_before, at)))
        phases.append(float(phase % 1.0))
    return np.array(phases), np.array(delays)


def sensitivity(delays, charge, period):
    """Phase advance per coulomb (rad/C) from the delays a charge left."""
    delays = vector("delays", delays)
    charge = float(charge)
    if not math.isfinite(charge) or charge == 0:
        raise NoiseError(f"kick charge must be finite and nonzero, got {charge!r}")
    return -2 * math.pi * delays / (positive("period", period) * charge)


def periodic_mean(phases, values):
    """Mean over one cycle of samples at phases 0 to 1, joined by straight lines."""
    phases = vector("phases", phases, 3)
    values = vector("values", values, 3)
    if phases.size != values.size:
        raise NoiseError("phases and values differ in length")
    if np.any((phases < 0) | (phases >= 1)):
        raise NoiseError("phases must lie in [0, 1)")
    order = np.argsort(phases)
    x, y = phases[order], values[order]
    if np.any(np.diff(x) <= 0):
        raise NoiseError("two samples at the same phase")
    if np.max(np.diff(np.concatenate([x, [x[0] + 1]]))) > 0.25:
        raise NoiseError("samples leave a gap of more than a quarter cycle")
    x = np.concatenate([x, [x[0] + 1]])
    y = np.concatenate([y, [y[0]]])
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)))


def periodic_interp(phases, values, at):
    phases = vector("phases", phases, 2)
    values = vector("values", values, 2)
    return np.interp(np.asarray(at, dtype=float) % 1.0, phases, values, period=1.0)

# ----------------------------------------------------------------------------
# Ring phase noise
# ----------------------------------------------------------------------------
# With h(x) in rad/C and a node current noise S(x, f) in A^2/Hz, the white
# part W(x) turns into phase as the cycle mean of h^2 W, and the flicker
# part F(x, f) only through the cycle mean of h sqrt(F):
#     S_phi(f) = nodes (mean(h^2 W) + mean(h sqrt(F))^2) / (2 pi f)^2


class NodeNoise:
    """Short-circuit noise current of one ring node at bias points over a cycle."""

    def __init__(self, phases, freqs, psd):
        self.phases = vector("noise phases", phases, 3)
        self.freqs = vector("noise frequencies", freqs, 2)
        self.psd = np.asarray(psd, dtype=float)
        if self.psd.shape != (self.phases.size, self.freqs.size):
            raise NoiseError(f"noise table is {self.psd.shape}, expected "
                             f"{(self.phases.size, self.freqs.size)}")
        if not np.all(np.isfinite(self.psd)) or np.any(self.psd <= 0):
            raise NoiseError("noise table holds a value that is not positive and finite")
        if np.any(np.diff(self.freqs) <= 0) or self.freqs[0] <= 0:
            raise NoiseError("noise frequencies must be positive and increasing")
        if self.freqs[0] > BAND_LOW or self.freqs[-1] < 10 * BAND_HIGH:
            raise NoiseError(f"noise frequencies {self.freqs[0]:.3g} to {self.freqs[-1]:.3g} Hz "
                             f"do not span {BAND_LOW:.0e} to {10 * BAND_HIGH:.0e} Hz")

    @property
    def white(self):
        return np.array([spectrum_at(self.freqs, row, WHITE_AT) for row in self.psd])

    def flicker(self, f):
        """Excess over the white floor at f, for each bias point."""
        level = np.array([spectrum_at(self.freqs, row, f) for row in self.psd])
        return np.maximum(level - self.white, 0.0)


def spectrum_at(freqs, psd, f):
    """A spectrum read between its points on log scales."""
    return np.exp(np.interp(np.log(f), np.log(freqs), np.log(psd)))


def check_spectrum(freqs, psd):
    freqs = vector("noise frequencies", freqs, 2)
    psd = vector("noise spectrum", psd, 2)
    if freqs.size != psd.size or np.any(psd <= 0) or np.any(np.diff(freqs) <= 0) or freqs[0] <= 0:
        raise NoiseError("noise spectrum must be positive on positive, rising frequencies")
    if freqs[0] > BAND_LOW or freqs[-1] < 10 * BAND_HIGH:
        raise NoiseError(f"noise frequencies {freqs[0]:.3g} to {freqs[-1]:.3g} Hz "
                         f"do not span {BAND_LOW:.0e} to {10 * BAND_HIGH:.0e} Hz")
    return freqs, psd


def ring_phase_psd(f, isf_phases, isf, node_noise, nodes):
    """Free-running ring phase noise S_phi (rad^2/Hz, single-sided) at offsets f."""
    f = vector("offsets", f)
    h = periodic_interp(isf_phases, isf, node_noise.phases)
    white = periodic_mean(node_noise.phases, h ** 2 * node_noise.white)
    result = np.empty_like(f)
    for index, offset in enumerate(f):
        flicker = periodic_mean(node_noise.phases, h * np.sqrt(node_noise.flicker(offset)))
        result[index] = nodes * (white + flicker ** 2) / (2 * math.pi * offset) ** 2
    return result

# ----------------------------------------------------------------------------
# Loop shaping
# ----------------------------------------------------------------------------
# Every source is carried as output time error (s^2/Hz). The ring and the
# bias generator are high-passed by 1 - H. A pump's noise is referred to a
# phase error through the charge it adds in a reference cycle T while it is
# on for a share d of the cycle, e = T i / I, and
# then passed by its own path, G_path / (1 + G). Gating keeps d of the white
# floor W, folded from every harmonic of the reference, but only d^2 of the
# flicker excess F, which lies below the reference:
#     S_e = (d W + d^2 F) T^2 / I^2


def offsets(points=400):
    return np.geomspace(BAND_LOW, BAND_HIGH, points)


def ring_to_output(loop, f, phase_psd, f_out):
    return phase_psd / (2 * math.pi * f_out) ** 2 * np.abs(1 - loop.closed_loop(f)) ** 2


def frequency_to_output(loop, f, frequency_psd, f_out):
    """Frequency noise (Hz^2/Hz) of the oscillator to output time error."""
    phase_psd = frequency_psd / np.asarray(f) ** 2
    return ring_to_output(loop, f, phase_psd, f_out)


def pump_to_output(loop, f, freqs, current_psd, current, duty, path):
    """Pump output current noise (A^2/Hz at freqs) to output time error at offsets f."""
    freqs, current_psd = check_spectrum(freqs, current_psd)
    duty = positive("duty", duty)
    if duty > 1:
        raise NoiseError(f"duty must be at most 1, got {duty}")
    f = np.asarray(f, dtype=float)
    white = spectrum_at(freqs, current_psd, WHITE_AT)
    excess = np.maximum(spectrum_at(freqs, current_psd, f) - white, 0.0)
    gated = duty * white + duty ** 2 * excess

    z = loop.unit_circle(f)
    gain = {"integral": loop.integral_gain, "proportional": loop.proportional_gain}[path](z)
    error_psd = gated / (loop.f_ref * positive("pump current", current)) ** 2
    return error_psd * np.abs(gain / (1 + loop.open_loop(z))) ** 2


def integrated_rms(f, time_psd, low=BAND_LOW, high=BAND_HIGH):
    """rms (s) of a time error PSD over low to high."""
    f = vector("offsets", f, 2)
    time_psd = vector("time error PSD", time_psd, 2)
    if f.size != time_psd.size or np.any(time_psd < 0):
        raise NoiseError("time error PSD must match the offsets and be non-negative")
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise NoiseError(f"offsets {f[0]:.3g} to {f[-1]:.3g} Hz do not span {low:.3g} to {high:.3g}")
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    x, y = f[inside], time_psd[inside]
    return math.sqrt(float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x))))


def phase_noise_dbc(time_psd, f_out):
    """L(f) in dBc/Hz from output time error."""
    return 10 * np.log10(np.asarray(time_psd) * (2 * math.pi * f_out) ** 2 / 2)

# ----------------------------------------------------------------------------
# Supply ripple
# ----------------------------------------------------------------------------
# A sinusoidal ripple of amplitude A at f_m moves the output by a peak of
#     ring and bias    |K_dd| A / (2 pi f_m f_out) |1 - H|
#     each pump        |dI_net/dvdd| A t_on / I |G_path / (1 + G)|
#     pfd, dividers    |dt/dvdd| A |H|, referred to the input
#     buffer           |dt/dvdd| A, at the output
# The parts are added in magnitude because their phases are not known. The
# result is the peak deviation, half its peak-to-peak.

RIPPLE_BUDGET = {"ring and biasgen": 1.5e-12, "pumps": 1.0e-12, "delays": 0.5e-12}
DELAY_PATHS   = ("input", "output")


def ripple_jitter(loop, f_ripple, amplitude, f_out, k_supply, pumps, delays=None):
    """Peak output time deviation (s) and the part from each source."""
    z = loop.unit_circle(f_ripple)
    closed = loop.closed_loop(f_ripple)
    parts = {"ring and biasgen": abs(k_supply) * amplitude / (2 * math.pi * f_ripple * f_out)
             * abs(1 - closed)}
    for name, (slope, current, on_time, path) in pumps.items():
        gain = {"integral": loop.integral_gain, "proportional": loop.proportional_gain}[path](z)
        error = abs(slope) * amplitude * on_time / positive(f"{name} current", current)
        parts[name] = error * abs(gain / (1 + loop.open_loop(z)))
    for name, (slope, path) in (delays or {}).items():
        if path not in DELAY_PATHS:
            raise NoiseError(f"{name} path must be one of {DELAY_PATHS}, got {path!r}")
        slope = float(slope)
        if not math.isfinite(slope):
            raise NoiseError(f"{name} delay slope is not finite")
        parts[name] = abs(slope) * amplitude * (abs(closed) if path == "input" else 1.0)
    return sum(parts.values()), parts


def ripple_lines(parts, pumps=("pump_int", "pump_prop"), delays=("pfd", "divider", "buffer")):
    """Each budget line of the ripple: its peak (s), its budget (s) and the parts it holds."""
    groups = {"ring and biasgen": ["ring and biasgen"], "pumps": list(pumps),
              "delays": list(delays)}
    lines = {}
    for line, names in groups.items():
        missing = [name for name in names if name not in parts]
        if missing:
            raise NoiseError(f"ripple parts lack {', '.join(missing)}")
        lines[line] = (sum(parts[name] for name in names), RIPPLE_BUDGET[line], names)
    return lines

# ----------------------------------------------------------------------------
# Contributions by device group
# ----------------------------------------------------------------------------
# Device noise sources are uncorrelated, so their output powers add within a
# group. Each device joins the group of its longest matching name prefix, so
# MRP can sit apart from the MR replica legs.


def device_groups(devices, prefixes):
    """Group name -> device names, from a prefix -> group table."""
    groups = {}
    for device in devices:
        matches = [prefix for prefix in prefixes if device.upper().startswith(prefix.upper())]
        if not matches:
            raise NoiseError(f"device {device} matches no group prefix")
        groups.setdefault(prefixes[max(matches, key=len)], []).append(device)
    return groups


def group_psd(device_psd, groups):
    """Summed output noise PSD of each group, from each device's own PSD."""
    result = {}
    for group, devices in groups.items():
        missing = [device for device in devices if device not in device_psd]
        if missing:
            raise NoiseError(f"no noise spectrum for {', '.join(missing)}")
        spectra = [vector(f"{device} spectrum", device_psd[device]) for device in devices]
        if len({spectrum.size for spectrum in spectra}) != 1:
            raise NoiseError(f"spectra of group {group} differ in length")
        if any(np.any(spectrum < 0) for spectrum in spectra):
            raise NoiseError(f"negative noise power in group {group}")
        result[group] = np.sum(spectra, axis=0)
    return result
