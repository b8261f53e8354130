# ============================================================================
# yieldspur.py           mismatch yield and reference spur from the seeds
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import RectBivariateSpline
from scipy.stats import chi2

from bausel.loopdesign import LoopDesignError
from bausel.measure import MeasurementError, checked_number, checked_positive

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

CONFIDENCE   = 0.90           # two-sided interval of each sigma
PARTS        = 20000
PART_SEED    = 1
GRID_POINTS  = 33             # table nodes along each scale axis
GRID_PAD     = 0.02           # beyond the widest part on each axis
LEAST_SCALE  = 0.05           # below it a part is evaluated directly
BW_LIMITS_HZ = (10e6, 17e6)   # bandwidth rows of the specification
PEAK_MAX_DB  = 1.5

# ----------------------------------------------------------------------------
# Spread of the pump currents
# ----------------------------------------------------------------------------


def upper_sigma_factor(count, confidence=CONFIDENCE):
    """Upper end of the two-sided chi-square interval of a sigma, over the sample sigma."""
    if isinstance(count, bool) or int(count) != count or count < 2:
        raise MeasurementError(f"a sigma needs at least 2 samples, got {count!r}")
    confidence = checked_number("confidence", confidence)
    if not 0 < confidence < 1:
        raise MeasurementError(f"confidence must lie between 0 and 1, got {confidence!r}")
    dof = int(count) - 1
    return math.sqrt(dof / chi2.ppf((1 - confidence) / 2, dof))


@dataclass(frozen=True)
class PartSpread:
    """Relative one-sigma spreads of a part's pump currents.

    shared is biasgen's part, common to both pumps, and own_int and own_prop
    each pump's own part.
    """
    shared: float
    own_int: float
    own_prop: float

    def __post_init__(self):
        for name in ("shared", "own_int", "own_prop"):
            value = checked_number(name, getattr(self, name))
            if value < 0:
                raise MeasurementError(f"{name} spread must not be negative, got {value!r}")

    def scaled(self, factor):
        factor = checked_number("factor", factor)
        return PartSpread(self.shared * factor, self.own_int * factor, self.own_prop * factor)

    @property
    def total_int(self):
        return math.hypot(self.shared, self.own_int)

    @property
    def total_prop(self):
        return math.hypot(self.shared, self.own_prop)


def record_current(record, key):
    """Mean of a record's sink and source currents under key (i_int or i_prop)."""
    try:
        sink, source = record[key]
    except (KeyError, TypeError, ValueError):
        raise MeasurementError(f"record without its {key} sink and source: {record!r}") from None
    return (checked_positive(f"{key} sink", sink) + checked_positive(f"{key} source", source)) / 2


def seed_currents(rows, n):
    """I_i and I_p (A) of each seed at N from the bench's seed records."""
    i_int, i_prop = [], []
    for row in rows:
        try:
            at = row["n"]
        except (KeyError, TypeError):
            raise MeasurementError(f"seed record without its N: {row!r}") from None
        if at == n:
            i_int.append(record_current(row, "i_int"))
            i_prop.append(record_current(row, "i_prop"))
    if len(i_int) < 3:
        raise MeasurementError(f"N {n}: {len(i_int)} seed records, needs at least 3")
    return np.array(i_int), np.array(i_prop)


def split_spread(i_int, i_prop):
    """Shared and own spreads of two currents over the same seeds, and their correlation.

    Each current's error over its mean is taken as s_b g_b plus its own
    s g, so the covariance of the two errors is s_b^2. A negative
    covariance leaves no shared part, and a covariance beyond the smaller
    variance leaves the smaller current no part of its own.
    """
    i_int = np.asarray([checked_positive("I_i", value) for value in i_int])
    i_prop = np.asarray([checked_positive("I_p", value) for value in i_prop])
    if len(i_int) != len(i_prop) or len(i_int) < 3:
        raise MeasurementError(f"{len(i_int)} I_i and {len(i_prop)} I_p values, needs at "
                               "least 3 of each from the same seeds")
    x = i_int / i_int.mean() - 1
    y = i_prop / i_prop.mean() - 1
    covariance = np.cov(x, y, ddof=1)
    var_int, var_prop, cross = covariance[0, 0], covariance[1, 1], covariance[0, 1]
    shared_var = min(max(cross, 0.0), var_int, var_prop)
    correlation = cross / math.sqrt(var_int * var_prop) if var_int * var_prop > 0 else 0.0
    spread = PartSpread(math.sqrt(shared_var), math.sqrt(max(var_int - shared_var, 0.0)),
                        math.sqrt(max(var_prop - shared_var, 0.0)))
    return spread, float(correlation)

# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------
# One draw of (g_b, g_i, g_p) is one part, and it keeps its draw at every N,
# since the same devices serve both.


def draw_factors(parts=PARTS, seed=PART_SEED):
    """Standard normal (g_b, g_i, g_p) of each part, rows in that order."""
    if isinstance(parts, bool) or int(parts) != parts or parts < 1:
        raise MeasurementError(f"parts must be a positive count, got {parts!r}")
    return np.random.default_rng(seed).standard_normal((3, int(parts)))


def part_scales(spread, factors):
    """Scale factors of I_i and I_p of each part."""
    g_b, g_i, g_p = factors
    return (1 + spread.shared * g_b + spread.own_int * g_i,
            1 + spread.shared * g_b + spread.own_prop * g_p)

# ----------------------------------------------------------------------------
# Loop table
# ----------------------------------------------------------------------------
# loop(scale_int, scale_prop) returns the sampled model of a part, or raises
# LoopDesignError where the part has no loop (no current, unstable). Such a
# part fails every row.


def loop_figures(loop, scale_int, scale_prop):
    """Bandwidth (Hz) and peaking (dB) of one part, or None where it has no loop."""
    if scale_int <= 0 or scale_prop <= 0:
        return None
    try:
        model = loop(float(scale_int), float(scale_prop))
        return model.bandwidth_hz(), model.peaking_db()
    except LoopDesignError:
        return None


def direct_figures(loop, scale_int, scale_prop):
    """Bandwidth and peaking of each part evaluated one by one, NaN where it has no loop."""
    bandwidth = np.full(len(scale_int), np.nan)
    peaking = np.full(len(scale_int), np.nan)
    for index, (x, y) in enumerate(zip(scale_int, scale_prop)):
        figures = loop_figures(loop, x, y)
        if figures is not None:
            bandwidth[index], peaking[index] = figures
    return bandwidth, peaking


@dataclass
class LoopTable:
    """Bandwidth and peaking on a grid of scale factors, interpolated by bicubic splines."""
    axis_int: np.ndarray
    axis_prop: np.ndarray
    bandwidth: np.ndarray
    peaking: np.ndarray

    @classmethod
    def build(cls, loop, scale_int, scale_prop, points=GRID_POINTS):
        axes = []
        for values in (scale_int, scale_prop):
            values = np.asarray(values, dtype=float)
            if not np.all(np.isfinite(values)):
                raise MeasurementError("part scale factors must be finite")
            low = max(float(values.min()) - GRID_PAD, LEAST_SCALE)
            high = max(float(values.max()) + GRID_PAD, low + 2 * GRID_PAD)
            axes.append(np.linspace(low, high, points))
        grid_int, grid_prop = np.meshgrid(*axes, indexing="ij")
        bandwidth, peaking = direct_figures(loop, grid_int.ravel(), grid_prop.ravel())
        return cls(axes[0], axes[1], bandwidth.reshape(grid_int.shape),
                   peaking.reshape(grid_int.shape))

    def covers(self, scale_int, scale_prop):
        """Parts inside the table, none where any node of the table has no loop.

        A spline through a gap would bend the cells around it, so a table
        with a node that has no loop leaves every part to direct evaluation.
        """
        scale_int, scale_prop = np.asarray(scale_int), np.asarray(scale_prop)
        if not (np.all(np.isfinite(self.bandwidth)) and np.all(np.isfinite(self.peaking))):
            return np.zeros(scale_int.shape, dtype=bool)
        return ((scale_int >= self.axis_int[0]) & (scale_int <= self.axis_int[-1])
                & (scale_prop >= self.axis_prop[0]) & (scale_prop <= self.axis_prop[-1]))

    def figures(self, scale_int, scale_prop):
        """Interpolated bandwidth and peaking where covers() holds, NaN elsewhere."""
        scale_int = np.asarray(scale_int, dtype=float)
        scale_prop = np.asarray(scale_prop, dtype=float)
        bandwidth = np.full(scale_int.shape, np.nan)
        peaking = np.full(scale_int.shape, np.nan)
        covered = self.covers(scale_int, scale_prop)
        if covered.any():
            for target, table in ((bandwidth, self.bandwidth), (peaking, self.peaking)):
                spline = RectBivariateSpline(self.axis_int, self.axis_prop, table, kx=3, ky=3)
                target[covered] = spline.ev(scale_int[covered], scale_prop[covered])
        return bandwidth, peaking, covered


def part_figures(loop, scale_int, scale_prop, points=GRID_POINTS):
    """Bandwidth and peaking of every part, from the table or one by one, and the direct count."""
    table = LoopTable.build(loop, scale_int, scale_prop, points)
    bandwidth, peaking, covered = table.figures(scale_int, scale_prop)
    left = np.nonzero(~covered)[0]
    if len(left):
        bandwidth[left], peaking[left] = direct_figures(loop, np.asarray(scale_int)[left],
                                                        np.asarray(scale_prop)[left])
    return bandwidth, peaking, len(left)


def failing_parts(bandwidth, peaking, bw_limits=BW_LIMITS_HZ, peak_max=PEAK_MAX_DB):
    """Masks of the parts that miss each row; a part without a loop misses all three."""
    bandwidth, peaking = np.asarray(bandwidth, dtype=float), np.asarray(peaking, dtype=float)
    broken = ~(np.isfinite(bandwidth) & np.isfinite(peaking))
    with np.errstate(invalid="ignore"):
        return {"bandwidth low": broken | (bandwidth < bw_limits[0]),
                "bandwidth high": broken | (bandwidth > bw_limits[1]),
                "peaking": broken | (peaking > peak_max)}


def yield_loss(loops, spreads, parts=PARTS, seed=PART_SEED, points=GRID_POINTS):
    """Percent of parts that miss any row at any N, and the counts behind it.

    loops maps N to loop(scale_int, scale_prop), and spreads maps N to the
    PartSpread drawn at that N.
    """
    if not loops or set(loops) != set(spreads):
        raise MeasurementError(f"loops at N {sorted(loops)} and spreads at N {sorted(spreads)} "
                               "differ")
    factors = draw_factors(parts, seed)
    failed = np.zeros(factors.shape[1], dtype=bool)
    counts = {}
    for n in sorted(loops):
        scale_int, scale_prop = part_scales(spreads[n], factors)
        bandwidth, peaking, direct = part_figures(loops[n], scale_int, scale_prop, points)
        rows = failing_parts(bandwidth, peaking)
        for name, mask in rows.items():
            counts[(n, name)] = int(mask.sum())
            failed |= mask
        counts[(n, "direct")] = direct
        finite = np.isfinite(bandwidth) & np.isfinite(peaking)
        counts[(n, "without a loop")] = int((~finite).sum())
        counts[(n, "least bandwidth")] = float(bandwidth[finite].min()) if finite.any() else math.nan
        counts[(n, "greatest bandwidth")] = float(bandwidth[finite].max()) if finite.any() \
            else math.nan
        counts[(n, "greatest peaking")] = float(peaking[finite].max()) if finite.any() else math.nan
    return 100 * float(failed.mean()), counts

# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------
# A net pulse t of pump_prop draws I_p t out of vbp once a reference cycle
# and kicks the output by K = k_p I_p t cycles. The integral path takes the
# kick back evenly over the cycle, so on the impulse form the output phase is
# a sawtooth of 2 pi K radians peak to peak, whose fundamental is 2 K radians,
# and each sideband of that phase modulation stands K below the carrier.
# vbp's pole 1 / (2 pi R C_2) passes the fundamental at |1 / (1 + j f_ref / pole)|.


def spur_dbc(kick_cycles, pole_hz=math.inf, f_ref=250e6):
    """Reference sideband in dBc of a kick of kick_cycles output cycles each reference cycle."""
    kick = abs(checked_number("kick", kick_cycles))
    try:
        pole_hz = float(pole_hz)
    except (TypeError, ValueError):
        raise MeasurementError(f"pole is not a number: {pole_hz!r}") from None
    if not pole_hz > 0:
        raise MeasurementError(f"pole must be positive or infinite, got {pole_hz!r}")
    f_ref = checked_positive("reference frequency", f_ref)
    if kick == 0:
        raise MeasurementError("a kick of zero leaves no spur to judge")
    return 20 * math.log10(kick / math.hypot(1.0, f_ref / pole_hz))


def model_spur_dbc(model, net_s, pole=True):
    """Spur of a net pulse net_s (s) through a LoopModel, with or without its C_2 pole.

    The model's omega_c is I_p k_p / N, so the kick is omega_c N net_s.
    """
    net_s = checked_number("net pulse", net_s)
    kick = model.omega_c * model.n * net_s
    return spur_dbc(kick, model.pole_hz if pole else math.inf, model.f_ref)


def worst_spur(rows, models, n=20):
    """The seed record at N with the largest spur, and that spur and its impulse form.

    models maps each seed to its LoopModel at N. A seed whose net pulse is
    exactly zero has no spur, but not every seed may have none.
    """
    worst = None
    for row in rows:
        try:
            if row["n"] != n:
                continue
            seed, net = row["seed"], row["prop_net"]
        except (KeyError, TypeError):
            raise MeasurementError(f"seed record without its net pulse: {row!r}") from None
        if seed not in models:
            raise MeasurementError(f"seed {seed} at N {n} has no loop model")
        if checked_number(f"net pulse of seed {seed}", net) == 0:
            continue
        spur = model_spur_dbc(models[seed], net)
        if worst is None or spur > worst[1]:
            worst = (row, spur, model_spur_dbc(models[seed], net, pole=False))
    if worst is None:
        raise MeasurementError(f"no seed record at N {n} with a net pulse")
    return worst
