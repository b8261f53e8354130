# ============================================================================
# cornerfit.py           band table, operating points and fit checks
# ============================================================================

import json
import math

import numpy as np

BANDS = 8


class CornerFitError(ValueError):
    pass


class ShortRecord(CornerFitError):
    pass

# ----------------------------------------------------------------------------
# Waveform reading
# ----------------------------------------------------------------------------


def differential_crossings(t, v, edge="rise"):
    """Zero crossings of a differential waveform, interpolated between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise CornerFitError("time and signal must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise CornerFitError("time must increase and every sample be finite")
    above = v >= 0
    picked = {"rise": ~above[:-1] & above[1:], "fall": above[:-1] & ~above[1:],
              "both": above[:-1] != above[1:]}[edge]
    index = np.flatnonzero(picked)
    fraction = -v[index] / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def ring_frequency(t, v, t_start):
    """Frequency from the crossings of a differential output after t_start.

    A differential ring crosses zero twice a period at even spacing, so one
    half period is enough. An even number of half periods is used where
    there are more, so that an uneven duty cycle cancels.
    """
    crossings = differential_crossings(t, v, "both")
    crossings = crossings[crossings >= t_start]
    if crossings.size < 2:
        raise ShortRecord(f"{crossings.size} crossings after {t_start:.3e} s, a half period needs 2")
    halves = crossings.size - 1
    if halves > 1 and halves % 2:
        halves -= 1
    return halves / (2.0 * float(crossings[halves] - crossings[0]))


def pulse_widths(t, v, level):
    """Width of every whole high pulse of v about level."""
    rises = differential_crossings(t, np.asarray(v) - level, "rise")
    falls = differential_crossings(t, np.asarray(v) - level, "fall")
    widths = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if not widths:
        raise CornerFitError("no whole pulse in the waveform")
    return np.array(widths)

# ----------------------------------------------------------------------------
# Band table
# ----------------------------------------------------------------------------
# Output frequency falls as vctl rises, and the table is read by straight
# lines between its points, as the loop plant reads it.


def check_band(entry):
    vctl = np.asarray(entry.get("vctl_v", []), dtype=float)
    freq = np.asarray(entry.get("freq_hz", []), dtype=float)
    if vctl.ndim != 1 or vctl.size < 2 or vctl.shape != freq.shape:
        raise CornerFitError(f"band {entry.get('band')}: needs two or more vctl and frequency points")
    if not (np.all(np.isfinite(vctl)) and np.all(np.isfinite(freq))) or np.any(freq <= 0):
        raise CornerFitError(f"band {entry.get('band')}: a point is not finite and positive")
    if np.any(np.diff(vctl) <= 0):
        raise CornerFitError(f"band {entry.get('band')}: vctl points must rise")
    if np.any(np.diff(freq) >= 0):
        raise CornerFitError(f"band {entry.get('band')}: frequency must fall as vctl rises")
    return vctl, freq


def check_bands(bands):
    if not isinstance(bands, list) or len(bands) != BANDS:
        raise CornerFitError(f"band table needs {BANDS} entries")
    for code, entry in enumerate(bands):
        if not isinstance(entry, dict) or entry.get("band") != code:
            raise CornerFitError(f"band table entry {code} is not band {code}")
        check_band(entry)
    return bands


def band_frequency(entry, vctl):
    points, freq = check_band(entry)
    if not points[0] <= vctl <= points[-1]:
        raise CornerFitError(f"vctl {vctl:.4f} V lies outside band {entry['band']}'s table")
    return float(np.interp(vctl, points, freq))


def band_vctl(entry, f_target):
    """vctl at which the band's table gives f_target, or None outside its span."""
    points, freq = check_band(entry)
    if not freq[-1] <= f_target <= freq[0]:
        return None
    return float(np.interp(f_target, freq[::-1], points[::-1]))


def search_band(centres, f_target):
    """Band the sequencer picks from each band's frequency at the window centre.

    A bit is kept while the band runs below the target. Band 7 has no band
    above to compare with, and a tie keeps the lower band. A band 7 that
    cannot reach the target ends in cal_fail through vctl_mon after the
    release rather than in another band, so it is not modelled here.
    """
    if len(centres) != BANDS:
        raise CornerFitError(f"the search needs {BANDS} band centres, got {len(centres)}")
    band = 0
    for bit in (4, 2, 1):
        if centres[band | bit] < f_target:
            band |= bit
    if band < BANDS - 1:
        if abs(centres[band + 1] - f_target) < abs(centres[band] - f_target):
            band += 1
    return band


def sequencer_band(bands, f_target, centre):
    """Band chosen as the sequencer does, from the band table at the window centre."""
    check_bands(bands)
    return search_band([band_frequency(entry, centre) for entry in bands], f_target)


def operating_point(bands, f_target, centre):
    """Sequencer's band and the vctl at which it runs at f_target."""
    band = sequencer_band(bands, f_target, centre)
    vctl = band_vctl(bands[band], f_target)
    if vctl is None:
        raise CornerFitError(f"band {band} cannot reach {f_target / 1e9:.3f} GHz inside the window")
    return band, vctl

# ----------------------------------------------------------------------------
# Fit output
# ----------------------------------------------------------------------------


def worst(values):
    """Largest of the given figures, failing on a missing or undecided one."""
    values = list(values)
    if not values:
        raise CornerFitError("no figure to take the worst of")
    for value in values:
        if value is None or not math.isfinite(float(value)):
            raise CornerFitError(f"undecided figure {value!r}")
    return max(float(value) for value in values)


def fit_text(fit):
    """The fit as one JSON line, so that a band table can be typed from the log."""
    check_bands(fit["bands"])
    return json.dumps(fit, sort_keys=True)
