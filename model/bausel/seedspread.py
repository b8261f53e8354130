# ============================================================================
# seedspread.py          pump current spread and loop figures per seed
# ============================================================================

import math

import numpy as np

from bausel.measure import MeasurementError, checked_number, checked_positive
from bausel.phase import LoopModel

# Spread budgets of architecture, section 5 (one sigma over the seeds)
SIGMA_BUDGET_PCT = {"I_p": 2.5, "I_i": 4.0}

# ----------------------------------------------------------------------------
# Spread over the seeds
# ----------------------------------------------------------------------------


def numbers(name, values, least=2):
    values = [checked_number(name, value) for value in values]
    if len(values) < least:
        raise MeasurementError(f"{name}: {len(values)} values, needs at least {least}")
    return np.array(values)


def relative_sigma_pct(currents, name="current"):
    """Sample standard deviation over the mean, in percent."""
    values = numbers(name, currents)
    mean = float(np.mean(values))
    if mean <= 0:
        raise MeasurementError(f"{name}: the mean over the seeds is {mean:.3e}, not positive")
    return 100 * float(np.std(values, ddof=1)) / mean


def mean_plus_three_sigma(errors, name="error"):
    """|mean| + 3 sigma of signed errors, the sample sigma taken over the seeds."""
    values = numbers(name, errors)
    return abs(float(np.mean(values))) + 3 * float(np.std(values, ddof=1))


def worse_share(sigmas, budgets=SIGMA_BUDGET_PCT):
    """The current whose sigma takes the larger share of its budget, and that sigma."""
    if not sigmas or set(sigmas) - set(budgets):
        raise MeasurementError(f"sigmas {sorted(sigmas)} do not match the budgets "
                               f"{sorted(budgets)}")
    shares = {name: checked_number(name, value) / budgets[name] for name, value in sigmas.items()}
    name = max(shares, key=shares.get)
    return name, float(sigmas[name])

# ----------------------------------------------------------------------------
# Sampled loop of one seed
# ----------------------------------------------------------------------------
# The bench's own K_VCO, k_p and R at the corner, with one seed's pump
# currents, through the project's sampled model.


def log_line_gain(points, target):
    """K_VCO (Hz/V) at target on the straight line in ln f through two (vctl, f) points."""
    (v1, f1), (v2, f2) = points
    v1, v2 = checked_number("vctl", v1), checked_number("vctl", v2)
    f1, f2 = checked_positive("frequency", f1), checked_positive("frequency", f2)
    target = checked_positive("target frequency", target)
    if v1 == v2 or f1 == f2:
        raise MeasurementError("the two band points do not differ")
    return target * (math.log(f2) - math.log(f1)) / (v2 - v1)


def seed_loop(n, i_int, i_prop, k_vco, k_p, r_vbp, c_1, c_2, f_ref):
    """LoopModel of one seed at N."""
    fit = {"i_int_a": i_int, "i_prop_a": i_prop,
           "k_p_cycles_per_c": {str(n): k_p}, "k_vco_hz_per_v": {str(n): k_vco},
           "r_vbp_ohm": r_vbp, "c_1_f": c_1, "c_2_f": c_2, "f_ref_hz": f_ref}
    return LoopModel.from_fit(fit, n)


def loop_extremes(rows):
    """Least and greatest bandwidth and greatest peaking over rows, each with its row.

    Each row holds bw (Hz) and peak (dB) with whatever labels it carries.
    """
    rows = list(rows)
    if not rows:
        raise MeasurementError("no seed loops to judge")
    for row in rows:
        for key in ("bw", "peak"):
            checked_number(key, row.get(key) if isinstance(row, dict) else None)
    low = min(rows, key=lambda row: row["bw"])
    high = max(rows, key=lambda row: row["bw"])
    peak = max(rows, key=lambda row: row["peak"])
    return low, high, peak
