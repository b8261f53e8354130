# ============================================================================
# loopdesign.py          sampled loop model and pump current design
# ============================================================================

import argparse
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, minimize_scalar

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------
# The integral gain I_i K_VCO / N grows with N, so that x_i stays fixed over
# N. It is 7.5 uA*GHz/V at N = 10 and 15 at N = 20 with the nominal C_1.

F_REF           = 250e6
C1_NOMINAL      = 24e-12
OMEGA_C_TARGET  = 2 * math.pi * 10.2e6
INTEGRAL_PER_N  = 0.75e-6 * 1e9
N_RANGE         = (10, 20)
SPREAD_OMEGA_C  = 0.15
SPREAD_C1       = 0.10


class LoopDesignError(ValueError):
    pass


def positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise LoopDesignError(f"{name} must be a positive finite number, got {value!r}")
    return value


def divide_ratio(n):
    if isinstance(n, bool) or int(n) != n or not N_RANGE[0] <= n <= N_RANGE[1] or n % 2:
        raise LoopDesignError(f"N must be even, from {N_RANGE[0]} to {N_RANGE[1]}, got {n!r}")
    return int(n)


def omega_n_target(n):
    """Natural frequency target at N, with the nominal C_1."""
    return math.sqrt(INTEGRAL_PER_N * divide_ratio(n) / C1_NOMINAL)

# ----------------------------------------------------------------------------
# Sampled loop
# ----------------------------------------------------------------------------
# Phase error e[k] = t_fb[k] - t_ref[k] at reference edge k. The pulse of
# width |e[k]| kicks vbp with the charge of the proportional step kp e[k] and
# moves the integral state u, which shifts the following edge from the same
# cycle on. C_2 at vbp spreads the kick over the cycles that follow with
# a = exp(-T / (R C_2)), so that a share (1 - a) of what is still pending
# lands in each cycle:
#     u[k+1] = u[k] + ki e[k]
#     w[k+1] = a w[k] + kp e[k]
#     e[k+1] = e[k] - (1 - a) w[k+1] - u[k+1]      (reference fixed)
# so G(z) = kp (1 - a) z / ((z - 1)(z - a)) + ki z / (z - 1)^2 with
# kp = omega_c T and ki = (omega_n T)^2. Without the pole a = 0 and the
# proportional term is kp / (z - 1).


@dataclass(frozen=True)
class SampledLoop:
    omega_c: float
    omega_n: float
    f_ref: float = F_REF
    pole_hz: float = math.inf

    def __post_init__(self):
        positive("omega_c", self.omega_c)
        positive("omega_n", self.omega_n)
        positive("f_ref", self.f_ref)
        if not isinstance(self.pole_hz, (int, float)) or not self.pole_hz > 0:
            raise LoopDesignError(f"pole_hz must be positive or infinite, got {self.pole_hz!r}")
        if max(abs(pole) for pole in self.poles()) >= 1:
            raise LoopDesignError(f"sampled loop is unstable: kp = {self.kp:.3g}, ki = {self.ki:.3g}")

    @classmethod
    def from_circuit(cls, k_vco, g_p, i_p, i_i, n, c_1, f_ref=F_REF, pole_hz=math.inf):
        """Loop from K_VCO (Hz/V), G_p (Hz/A), pump currents, N and C_1."""
        k_vco, g_p = same_sign_gains(k_vco, g_p)
        i_p, i_i = positive("I_p", i_p), positive("I_i", i_i)
        n, c_1 = positive("N", n), positive("C_1", c_1)
        return cls(g_p * i_p / n, math.sqrt(k_vco * i_i / (n * c_1)), f_ref, pole_hz)

    @property
    def kp(self):
        return self.omega_c / self.f_ref

    @property
    def ki(self):
        return (self.omega_n / self.f_ref) ** 2

    @property
    def zeta(self):
        return self.omega_c / (2 * self.omega_n)

    @property
    def spread(self):
        """Share a of a pending proportional kick that is still pending one cycle later."""
        return math.exp(-2 * math.pi * self.pole_hz / self.f_ref)

    def denominator(self):
        """(z - 1)^2 (z - a) + numerator, highest power first."""
        a, landed = self.spread, self.kp * (1 - self.spread)
        return np.array([1.0, landed + self.ki - 2 - a, 1 + 2 * a - landed - self.ki * a, -a])

    def numerator(self):
        a, landed = self.spread, self.kp * (1 - self.spread)
        return np.array([0.0, landed + self.ki, -(landed + self.ki * a), 0.0])

    def poles(self):
        return np.roots(self.denominator())

    def proportional_gain(self, z):
        a = self.spread
        return self.kp * (1 - a) * z / ((z - 1) * (z - a))

    def integral_gain(self, z):
        return self.ki * z / (z - 1) ** 2

    def open_loop(self, z):
        return self.proportional_gain(z) + self.integral_gain(z)

    def unit_circle(self, f):
        return np.exp(2j * np.pi * np.asarray(f, dtype=float) / self.f_ref)

    def closed_loop(self, f):
        """Reference phase to divider phase, H = G / (1 + G), on the unit circle."""
        gain = self.open_loop(self.unit_circle(f))
        return gain / (1 + gain)

    def magnitude_db(self, f):
        return 20 * np.log10(np.abs(self.closed_loop(f)))

    def peaking_db(self):
        grid = np.geomspace(self.f_ref * 1e-6, self.f_ref / 2, 4001)
        level = self.magnitude_db(grid)
        best = int(np.argmax(level))
        low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
        refined = minimize_scalar(lambda f: -self.magnitude_db(f), bounds=(low, high),
                                  method="bounded", options=dict(xatol=low * 1e-9))
        return max(0.0, float(level[best]), -float(refined.fun))

    def bandwidth(self):
        """-3 dB frequency of the closed loop in Hz."""
        grid = np.geomspace(self.f_ref * 1e-6, self.f_ref / 2, 4001)
        excess = self.magnitude_db(grid) + 10 * math.log10(2)
        below = np.nonzero(excess < 0)[0]
        if len(below) == 0:
            raise LoopDesignError("closed loop stays above -3 dB up to half the reference")
        if below[0] == 0:
            raise LoopDesignError("closed loop is below -3 dB at the lowest frequency")
        index = below[0]
        return brentq(lambda f: self.magnitude_db(f) + 10 * math.log10(2),
                      grid[index - 1], grid[index], xtol=1e-3)

    def step_response(self, step, cycles, drift=0.0):
        """Phase error at each reference edge after the error is set to step at edge 0.

        drift is the frequency error the loop starts with, as the divider
        phase it gains a cycle (positive when fb_clk runs early). A loop
        released off its lock point carries it, and only the integral path
        removes it.
        """
        cycles = int(cycles)
        if cycles < 1:
            raise LoopDesignError(f"cycles must be at least 1, got {cycles}")
        if not (math.isfinite(step) and math.isfinite(drift)):
            raise LoopDesignError(f"step and drift must be finite, got {step!r} and {drift!r}")
        a = self.spread
        errors = np.empty(cycles)
        error, drift, pending = float(step), float(drift), 0.0
        for k in range(cycles):
            errors[k] = error
            drift += self.ki * error
            pending = a * pending + self.kp * error
            error -= (1 - a) * pending + drift
        return errors


def same_sign_gains(k_vco, g_p):
    """Magnitudes of K_VCO and G_p, which must share a sign.

    A lower vbp speeds the ring, so both gains come out negative from the
    oscillator bench. Opposite signs would set the two pumps against each
    other.
    """
    k_vco, g_p = float(k_vco), float(g_p)
    for name, value in (("K_VCO", k_vco), ("G_p", g_p)):
        if not math.isfinite(value) or value == 0:
            raise LoopDesignError(f"{name} must be finite and nonzero, got {value!r}")
    if (k_vco > 0) != (g_p > 0):
        raise LoopDesignError(f"K_VCO ({k_vco:.3g}) and G_p ({g_p:.3g}) differ in sign")
    return abs(k_vco), abs(g_p)

# ----------------------------------------------------------------------------
# Pump design
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class PumpDesign:
    n: int
    i_p: float
    i_i: float
    c_1: float
    omega_c: float
    omega_n: float
    zeta: float
    bandwidth: float
    peaking_db: float
    bandwidth_low: float
    bandwidth_high: float
    peaking_worst_db: float


def spread(omega_c, omega_n, f_ref=F_REF):
    """Bandwidth range and worst peaking over the omega_c and C_1 spread."""
    bandwidths, peaks = [], []
    for scale_c in (1 - SPREAD_OMEGA_C, 1, 1 + SPREAD_OMEGA_C):
        for scale_c1 in (1 - SPREAD_C1, 1, 1 + SPREAD_C1):
            loop = SampledLoop(omega_c * scale_c, omega_n / math.sqrt(scale_c1), f_ref)
            bandwidths.append(loop.bandwidth())
            peaks.append(loop.peaking_db())
    return min(bandwidths), max(bandwidths), max(peaks)


def design_pumps(k_vco, g_p, n, c_1=C1_NOMINAL, f_ref=F_REF):
    """I_p and I_i that place omega_c and omega_n on target at N."""
    k_vco, g_p = same_sign_gains(k_vco, g_p)
    n = divide_ratio(n)
    c_1 = positive("C_1", c_1)
    omega_c = OMEGA_C_TARGET
    omega_n = omega_n_target(n)

    i_p = omega_c * n / g_p
    i_i = omega_n ** 2 * n * c_1 / k_vco

    loop = SampledLoop.from_circuit(k_vco, g_p, i_p, i_i, n, c_1, f_ref)
    low, high, worst = spread(loop.omega_c, loop.omega_n, f_ref)
    return PumpDesign(n, i_p, i_i, c_1, loop.omega_c, loop.omega_n, loop.zeta,
                      loop.bandwidth(), loop.peaking_db(), low, high, worst)

# ----------------------------------------------------------------------------
# Table of the targets
# ----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(description="sampled loop design at the targets")
    parser.add_argument("--kvco", type=float, default=15e9, help="K_VCO in Hz/V")
    parser.add_argument("--gp", type=float, default=5.6e12, help="G_p in Hz/A")
    parser.add_argument("--c1", type=float, default=C1_NOMINAL, help="C_1 in F")
    args = parser.parse_args(argv)

    print(f"{'N':>3} {'I_p uA':>8} {'I_i uA':>8} {'zeta':>6} {'bw MHz':>7} {'peak dB':>8}"
          f" {'bw range MHz':>14} {'worst dB':>9}")
    for n in range(N_RANGE[0], N_RANGE[1] + 1, 2):
        d = design_pumps(args.kvco, args.gp, n, args.c1)
        print(f"{n:3d} {d.i_p * 1e6:8.1f} {d.i_i * 1e6:8.2f} {d.zeta:6.2f} {d.bandwidth / 1e6:7.2f}"
              f" {d.peaking_db:8.2f} {d.bandwidth_low / 1e6:6.2f} - {d.bandwidth_high / 1e6:5.2f}"
              f" {d.peaking_worst_db:9.2f}")


if __name__ == "__main__":
    main()
