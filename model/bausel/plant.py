# ============================================================================
# plant.py               cycle-by-cycle loop plant around the sequencer
# ============================================================================

import math

import numpy as np


P_RANGE     = (5, 10)
MAX_EVENTS  = 10000
MON_MARGIN  = 0.20

# lock_det drops phase_ok for a reference cycle in which up or dn stays high
# this long beyond the pfd's reset pulse. It lies above the 15 ps of static
# phase error that the specification allows and below the 80 ps of a loop
# that pump_prop holds just short of its target (architecture, section 3).
PHASE_LIMIT = 40e-12


class PlantError(ValueError):
    pass

# ----------------------------------------------------------------------------
# Corner fit
# ----------------------------------------------------------------------------

FIT_KEYS = ("f_ref_hz", "vdd", "window_v", "vctl_hold_v", "bands", "i_int_a", "i_prop_a",
            "k_p_cycles_per_c", "c_1_f", "c_2_f", "r_vbp_ohm", "reset_width_s",
            "divider_delay_s")


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise PlantError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise PlantError(f"{name} must be positive and finite, got {value!r}")
    return value


def band_tables(fit):
    """(vctl, freq) arrays for bands 0 to 7, vctl ascending."""
    bands = fit.get("bands")
    if not isinstance(bands, list) or sorted(entry.get("band") for entry in bands) != list(range(8)):
        raise PlantError("the fit needs band tables for bands 0 to 7")
    tables = [None] * 8
    for entry in bands:
        vctl = np.asarray(entry.get("vctl_v"), dtype=float)
        freq = np.asarray(entry.get("freq_hz"), dtype=float)
        if vctl.ndim != 1 or vctl.shape != freq.shape or vctl.size < 2:
            raise PlantError(f"band {entry['band']}: vctl_v and freq_hz need two or more matching points")
        if not (np.all(np.isfinite(vctl)) and np.all(np.isfinite(freq)) and np.all(freq > 0)):
            raise PlantError(f"band {entry['band']}: non-finite or non-positive values")
        order = np.argsort(vctl)
        if np.any(np.diff(vctl[order]) <= 0):
            raise PlantError(f"band {entry['band']}: repeated vctl points")
        if np.any(np.diff(freq[order]) >= 0):
            raise PlantError(f"band {entry['band']}: frequency must fall as vctl rises")
        tables[entry["band"]] = (vctl[order], freq[order])
    return tables


def _at_n(table, name, n):
    points = sorted((int(key), _positive(f"{name} at N = {key}", value)) for key, value in table.items())
    if not points:
        raise PlantError(f"the fit has no {name}")
    return float(np.interp(n, [p[0] for p in points], [p[1] for p in points]))


def k_p_at(fit, n):
    """The kick gain at N, interpolated between the fitted N values."""
    return _at_n(fit["k_p_cycles_per_c"], "k_p", n)


def bias_at(fit, key, n):
    """A pump current or the vbp impedance at N.

    Both pumps are mirrored from the selected band's tail, so a fit that
    carries values at each operating point (key with _by_n) is interpolated
    over N, and the single value stands only where it does not.
    """
    table = fit.get(key.replace("_a", "_by_n_a").replace("_ohm", "_by_n_ohm"))
    if table:
        return _at_n(table, key, n)
    return _positive(key, fit[key])

# ----------------------------------------------------------------------------
# Plant
# ----------------------------------------------------------------------------


class Plant:
    """Ring, dividers, pfd and both pumps, advanced one reference cycle at a time.

    phase is in ring cycles and vctl in volts. The divider toggles fb_clk at
    every N/2 ring cycles, and the pfd sees each edge divider_delay_s later.
    """

    def __init__(self, fit, n, *, start_time=0.0, start_phase=0.0, start_vctl=None, scale=1.0,
                 pump_sign=1.0, ref_latch=True):
        missing = [key for key in FIT_KEYS if key not in fit]
        if missing:
            raise PlantError(f"the fit lacks {', '.join(missing)}")
        if int(n) != n or not 2 <= n <= 64 or n % 2:
            raise PlantError(f"N must be even, got {n!r}")
        self.n_request = int(n)
        self.tables = band_tables(fit)
        self.f_ref = _positive("f_ref_hz", fit["f_ref_hz"])
        self.vdd = _positive("vdd", fit["vdd"])
        self.centre = _positive("vctl_hold_v", fit["vctl_hold_v"])
        self.i_int = bias_at(fit, "i_int_a", n)
        self.i_prop = bias_at(fit, "i_prop_a", n)
        self.c_1 = _positive("c_1_f", fit["c_1_f"])
        self.tau = bias_at(fit, "r_vbp_ohm", n) * _positive("c_2_f", fit["c_2_f"])
        self.reset_width = _positive("reset_width_s", fit["reset_width_s"])
        self.divider_delay = float(fit["divider_delay_s"])
        if not 0 <= self.divider_delay < 1 / self.f_ref:
            raise PlantError(f"divider_delay_s out of range: {self.divider_delay!r}")
        self.k_p = k_p_at(fit, n)
        self.pump_sign = float(pump_sign)
        self.band_scale = [float(scale)] * 8
        self.ref_latch = bool(ref_latch)

        # Loop state
        self.start_time = float(start_time)
        self.time = self.start_time
        self.phase = float(start_phase)
        self.vctl = self.centre if start_vctl is None else float(start_vctl)
        self.prop_hz = 0.0
        self.up = False
        self.dn = False
        self.reset_at = None
        self.latched = False
        self.pulse_start = None
        self.widest = 0.0
        self.phase_ok = True
        self.pending = []
        self.next_toggle = None
        self.fb_level = 0
        self.n = self.n_request

        # Record
        self.fb_rises = []
        self.frequency_log = []

    # Band table at the present vctl
    def ring_frequency(self, band, vctl):
        vctl_points, freq_points = self.tables[band]
        return self.band_scale[band] * float(np.interp(vctl, vctl_points, freq_points))

    def monitor(self, offset=0.0):
        """vctl_mon's (hi, lo) at the present vctl, thresholds moved by offset volts."""
        high = self.vctl > self.vdd - MON_MARGIN + offset
        low = self.vctl < MON_MARGIN + offset
        return high, low

    # ------------------------------------------------------------------------
    # One reference cycle
    # ------------------------------------------------------------------------

    def cycle(self, band, p_sel=None, hold=False, div_rstb=True, en=True, freeze=False,
              ref_edge=True, span=None, oe=True, ref_present=None):
        """Reference edge at self.time, then one period. Returns fb_clk toggles (time, level).

        freeze holds the pfd in reset with the pump's centre tie off, so vctl
        stays on C_1. Without ref_edge the pfd sees no reference edge, and
        span (seconds) replaces the reference period. ref_present tells
        whether ref_clk had an edge at all (default ref_edge): an edge that
        freeze keeps from the pfd still clears its missing-reference latch.
        phase_ok is lock_det's verdict on the cycle when it returns.
        """
        period = 1 / self.f_ref
        end = self.time + (period if span is None else float(span))
        begin, begin_phase = self.time, self.phase
        if p_sel is not None and not P_RANGE[0] <= int(p_sel) <= P_RANGE[1]:
            raise PlantError(f"divp cannot load P = {p_sel}")
        self.n = 2 * int(p_sel) if p_sel is not None else self.n_request

        # Divider reset and release
        if not div_rstb or not en:
            self.next_toggle = None
            self.pending = [entry for entry in self.pending if entry[1] == 0]
            if self.fb_level:
                self.pending.append((self.time + self.divider_delay, 0))
                self.fb_level = 0
        elif self.next_toggle is None:
            self.next_toggle = self.phase + self.n / 2

        # Reference edge. The missing-reference latch holds the up flip-flop
        # reset through this edge and is cleared by it.
        held_up = self.latched
        if hold or (ref_edge if ref_present is None else ref_present):
            self.latched = False
        self.widest = 0.0
        if hold:
            self.vctl = self.centre
            self._clear()
        elif freeze:
            self._clear()
        elif ref_edge and self.reset_at is None and not held_up:
            self._set("up")

        toggles = []
        for _ in range(MAX_EVENTS):
            if self.time >= end:
                break
            step_end = end
            if self.up != self.dn:
                step_end = min(step_end, self.time + period / 32)
            if self.reset_at is not None:
                step_end = min(step_end, self.reset_at)
            if self.pending:
                step_end = min(step_end, self.pending[0][0])
            frequency = self.ring_frequency(band, self.vctl) if en else 0.0
            drive = self.pump_sign * self.k_p * self.i_prop * (int(self.up) - int(self.dn))

            # Divider edge inside this step
            crossing = False
            if self.next_toggle is not None:
                if self._phase_after(step_end - self.time, frequency, drive) >= self.next_toggle:
                    step_end = self.time + self._solve(step_end - self.time, frequency, drive)
                    crossing = True

            self._advance(step_end - self.time, frequency, drive, hold)

            # Events at step_end
            if crossing:
                self.fb_level ^= 1
                self.pending.append((self.time + self.divider_delay, self.fb_level))
                self.pending.sort()
                self.next_toggle += self.n / 2
            while self.pending and self.pending[0][0] <= self.time + 1e-18:
                edge_time, level = self.pending.pop(0)
                toggles.append((edge_time, level))
                if level:
                    self.fb_rises.append(edge_time)
                    if hold or freeze or self.reset_at is not None or self.latched:
                        pass
                    elif self.dn and self.ref_latch:
                        # A second fb edge with no ref edge between: reset
                        # until ref_clk returns
                        self.latched = True
                        self._clear()
                    else:
                        self._set("dn")
            if self.reset_at is not None and self.reset_at <= self.time + 1e-18:
                self.up = self.dn = False
                self.reset_at = None
        else:
            raise PlantError(f"more than {MAX_EVENTS} events in one reference cycle")
        self.time = end
        if self.pulse_start is not None and self.reset_at is None:
            self.widest = max(self.widest, self.time - self.pulse_start)
        self.phase_ok = self.widest <= PHASE_LIMIT
        if end > begin:
            self.frequency_log.append((begin, end, (self.phase - begin_phase) / (end - begin), bool(oe)))
        return toggles

    # ------------------------------------------------------------------------
    # Segment arithmetic
    # ------------------------------------------------------------------------
    # Within a step the pumps are constant, so the proportional offset relaxes
    # toward the drive with C_2's time constant:
    #     prop(s)  = drive + (prop_0 - drive) exp(-s / tau)
    #     phase(s) = phase_0 + (f + drive) s + (prop_0 - drive) tau (1 - exp(-s / tau))

    def _phase_after(self, span, frequency, drive):
        relax = (self.prop_hz - drive) * self.tau * (1 - math.exp(-span / self.tau))
        return self.phase + (frequency + drive) * span + relax

    def _solve(self, span, frequency, drive):
        low, high = 0.0, span
        for _ in range(48):
            middle = 0.5 * (low + high)
            if self._phase_after(middle, frequency, drive) >= self.next_toggle:
                high = middle
            else:
                low = middle
        return high

    def _advance(self, span, frequency, drive, hold):
        if span <= 0:
            return
        self.phase = self._phase_after(span, frequency, drive)
        self.prop_hz = drive + (self.prop_hz - drive) * math.exp(-span / self.tau)
        if not hold:
            net = (int(self.up) - int(self.dn)) * span
            self.vctl -= self.pump_sign * self.i_int * net / self.c_1
            self.vctl = min(max(self.vctl, 0.0), self.vdd)
        self.time += span

    def _set(self, name):
        """One pfd flip-flop set, and the reset started when both are."""
        if not (self.up or self.dn):
            self.pulse_start = self.time
        setattr(self, name, True)
        if self.up and self.dn and self.reset_at is None:
            self.reset_at = self.time + self.reset_width
            self.widest = max(self.widest, self.time - self.pulse_start)
            self.pulse_start = None

    def _clear(self):
        """Both flip-flops held reset, ending a lone pulse."""
        if self.pulse_start is not None:
            self.widest = max(self.widest, self.time - self.pulse_start)
        self.up = self.dn = False
        self.reset_at = None
        self.pulse_start = None

    # ------------------------------------------------------------------------
    # Phase error
    # ------------------------------------------------------------------------

    def phase_errors(self):
        """(reference edge, fb edge - reference edge) for each fb rise, in seconds."""
        period = 1 / self.f_ref
        rises = np.asarray(self.fb_rises, dtype=float)
        nearest = self.start_time + np.round((rises - self.start_time) / period) * period
        return nearest, rises - nearest
