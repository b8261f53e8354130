# ============================================================================
# phase.py               sampled phase-domain loop from a corner fit
# ============================================================================

import math
from dataclasses import dataclass

from .loopdesign import LoopDesignError, SampledLoop, divide_ratio


class FitError(LoopDesignError):
    pass

# ----------------------------------------------------------------------------
# Fit fields
# ----------------------------------------------------------------------------
# Output frequency falls as vctl rises, so K_VCO is negative, while k_p is
# the output phase advance per coulomb drawn out of vbp and is positive. A
# sign the other way round means the kick or the band table was read wrongly.


def fit_number(fit, key, sign=+1):
    try:
        value = fit[key]
    except (KeyError, TypeError):
        raise FitError(f"fit has no {key}") from None
    if isinstance(value, bool):
        raise FitError(f"fit {key} is not a number: {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FitError(f"fit {key} is not a number: {value!r}") from None
    if not math.isfinite(value) or value * sign <= 0:
        wanted = "positive" if sign > 0 else "negative"
        raise FitError(f"fit {key} must be finite and {wanted}, got {value!r}")
    return value


def fit_per_n(fit, key, n, sign=+1):
    try:
        table = fit[key]
    except (KeyError, TypeError):
        raise FitError(f"fit has no {key}") from None
    if not isinstance(table, dict) or str(n) not in table:
        raise FitError(f"fit {key} has no entry for N = {n}")
    return fit_number(table, str(n), sign)

def fit_at_n(fit, name, unit, n):
    """A value at N's own bias where the fit has it, else at the loop's bias at 5 GHz."""
    if isinstance(fit, dict) and f"{name}_by_n_{unit}" in fit:
        return fit_per_n(fit, f"{name}_by_n_{unit}", n)
    return fit_number(fit, f"{name}_{unit}")

# ----------------------------------------------------------------------------
# Loop model
# ----------------------------------------------------------------------------
#     omega_c   = I_p k_p / N
#     omega_n^2 = I_i |K_VCO| / (N C_1)
#     pole      = 1 / (2 pi R C_2)
#
# Each reference edge k, with error e, pending kick p and drift d:
#     d <- d + (omega_n T)^2 e
#     p <- a p + omega_c T e
#     e <- e - (1 - a) p - d


@dataclass(frozen=True)
class LoopModel(SampledLoop):
    n: int = 20

    @classmethod
    def from_fit(cls, fit, n):
        n = divide_ratio(n)
        i_prop = fit_at_n(fit, "i_prop", "a", n)
        i_int = fit_at_n(fit, "i_int", "a", n)
        k_p = fit_per_n(fit, "k_p_cycles_per_c", n)
        k_vco = fit_per_n(fit, "k_vco_hz_per_v", n, sign=-1)
        c_1 = fit_number(fit, "c_1_f")
        c_2 = fit_number(fit, "c_2_f")
        r_vbp = fit_at_n(fit, "r_vbp", "ohm", n)
        f_ref = fit_number(fit, "f_ref_hz")

        omega_c = i_prop * k_p / n
        omega_n = math.sqrt(i_int * abs(k_vco) / (n * c_1))
        pole_hz = 1 / (2 * math.pi * r_vbp * c_2)
        return cls(omega_c, omega_n, f_ref, pole_hz, n)

    def bandwidth_hz(self):
        return self.bandwidth()

    def step_errors(self, step_s, cycles, drift_s=0.0):
        """Phase error (s) at each reference edge, the first being the step itself."""
        return self.step_response(step_s, cycles, drift=drift_s)

    def describe(self):
        return (f"N {self.n}: omega_c/2pi {self.omega_c / 2 / math.pi / 1e6:.2f} MHz, "
                f"omega_n/2pi {self.omega_n / 2 / math.pi / 1e6:.2f} MHz, zeta {self.zeta:.2f}, "
                f"C_2 pole {self.pole_hz / 1e6:.1f} MHz, bandwidth {self.bandwidth_hz() / 1e6:.2f} MHz, "
                f"peaking {self.peaking_db():.2f} dB")
