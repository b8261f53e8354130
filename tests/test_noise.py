# ============================================================================
# test_noise.py          impulse sensitivity, phase noise and ripple jitter
# ============================================================================

import math

import numpy as np
import pytest

from bausel.noise import (NodeNoise, NoiseError, device_groups, frequency_to_output,
                          group_psd, integrated_rms, kick_delays, offsets, periodic_mean,
                          phase_noise_dbc, pump_to_output, ring_phase_psd, ring_to_output,
                          ripple_jitter, ripple_lines, sensitivity)
from bausel.phase import LoopModel

PERIOD = 200e-12
CHARGE = 0.5e-15
MHZ = 2 * math.pi * 1e6

# ----------------------------------------------------------------------------
# Made-up kicked ring
# ----------------------------------------------------------------------------
# h(x) = H0 (sin 2 pi x + 0.2) rad/C, so the cycle mean of h^2 is 0.54 H0^2
# and that of h is 0.2 H0.

H0 = 2e13


def isf(x):
    return H0 * (np.sin(2 * math.pi * x) + 0.2)


def kicked_edges(phases, spacing=6, wobble=3e-12):
    """Rising edges of a ring kicked once every spacing cycles at the given phases."""
    edges, kicks = [], []
    time, shift = 0.0, 0.0
    for phase in phases:
        for k in range(spacing):
            edges.append(time + k * PERIOD + shift)
        kick = time + (spacing - 1 + phase) * PERIOD + shift
        kicks.append(kick)
        delay = -isf(phase) * CHARGE * PERIOD / (2 * math.pi)
        shift += delay
        time += spacing * PERIOD
        # the first edge after a kick is disturbed, then the ring settles
        edges.append(time + shift + wobble)
        time += PERIOD
    for k in range(spacing):
        edges.append(time + k * PERIOD + shift)
    return np.array(edges), np.array(kicks)


PHASES = (np.arange(24) + 0.5) / 24


def test_kick_delays_known_shifts():
    edges, kicks = kicked_edges(PHASES)
    phases, delays = kick_delays(edges, kicks, settle=2, span=3)
    assert phases == pytest.approx(PHASES, abs=1e-9)
    expected = -isf(PHASES) * CHARGE * PERIOD / (2 * math.pi)
    assert delays == pytest.approx(expected, abs=1e-17)


def test_sensitivity_sign_and_scale():
    edges, kicks = kicked_edges(PHASES)
    phases, delays = kick_delays(edges, kicks)
    assert sensitivity(delays, CHARGE, PERIOD) == pytest.approx(isf(PHASES), rel=1e-6)
    assert sensitivity(delays, 2 * CHARGE, PERIOD) == pytest.approx(isf(PHASES) / 2, rel=1e-6)

    # a later edge is a phase lag, read as a negative sensitivity
    assert sensitivity([1e-12], CHARGE, PERIOD)[0] < 0


def test_isf_known_integral():
    edges, kicks = kicked_edges(PHASES)
    phases, delays = kick_delays(edges, kicks)
    h = sensitivity(delays, CHARGE, PERIOD)
    assert periodic_mean(phases, h ** 2) == pytest.approx(0.54 * H0 ** 2, rel=0.01)
    assert periodic_mean(phases, h) == pytest.approx(0.2 * H0, rel=0.01)


def test_periodic_mean_uneven_phases():
    phases = np.sort(np.random.default_rng(3).uniform(0, 1, 400))
    assert periodic_mean(phases, np.sin(2 * math.pi * phases) ** 2) == pytest.approx(0.5, abs=2e-3)
    assert periodic_mean(phases, np.full(400, 7.0)) == pytest.approx(7.0)


@pytest.mark.parametrize("phases, values", [
    ([0.0, 0.1, 0.2, 0.3], [1, 1, 1]),
    ([0.0, 0.1, 0.5, 0.6], [1, 1, 1, 1]),
    ([0.0, 0.3, 0.3, 0.6, 0.8], [1, 1, 1, 1, 1]),
    ([0.0, 0.2, 0.4, 0.6, 1.0], [1, 1, 1, 1, 1]),
    ([0.0, 0.2, 0.4, 0.6, 0.8], [1, 1, float("nan"), 1, 1]),
    (["a", 0.2, 0.4, 0.6, 0.8], [1, 1, 1, 1, 1]),
])
def test_periodic_mean_rejects(phases, values):
    with pytest.raises(NoiseError):
        periodic_mean(phases, values)


def test_kick_delays_reject_crowded_kicks():
    edges, kicks = kicked_edges(PHASES, spacing=3)
    with pytest.raises(NoiseError):
        kick_delays(edges, kicks, settle=2, span=3)
    with pytest.raises(NoiseError):
        kick_delays(edges[:5], kicks[:1])
    with pytest.raises(NoiseError):
        kick_delays(edges[::-1], kicks)
    with pytest.raises(NoiseError):
        sensitivity([1e-12], 0.0, PERIOD)

# ----------------------------------------------------------------------------
# Ring phase noise
# ----------------------------------------------------------------------------


def node_noise(white, flicker_at_1mhz, points=16):
    phases = np.arange(points) / points
    freqs = np.geomspace(1e3, 1e10, 15)
    psd = white + flicker_at_1mhz * 1e6 / freqs
    return NodeNoise(phases, freqs, np.tile(psd, (points, 1)))


def test_white_noise_phase_psd():
    noise = node_noise(1e-22, 0.0)
    f = np.array([1e5, 1e6, 1e7])
    got = ring_phase_psd(f, PHASES, isf(PHASES), noise, nodes=8)
    expected = 8 * 0.54 * H0 ** 2 * 1e-22 / (2 * math.pi * f) ** 2
    assert got == pytest.approx(expected, rel=0.01)


def test_flicker_goes_through_the_mean():
    noise = node_noise(1e-30, 1e-21)
    f = np.array([1e5])
    got = ring_phase_psd(f, PHASES, isf(PHASES), noise, nodes=1)
    flicker = 1e-21 * 10
    expected = (0.2 * H0) ** 2 * flicker / (2 * math.pi * 1e5) ** 2
    assert got[0] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("freqs", [np.geomspace(1e5, 1e10, 6), np.geomspace(1e3, 1e8, 6)])
def test_node_noise_needs_the_band(freqs):
    with pytest.raises(NoiseError):
        NodeNoise([0, 0.3, 0.6], freqs, np.ones((3, 6)))


def test_node_noise_rejects_garbled_table():
    with pytest.raises(NoiseError):
        NodeNoise([0, 0.3, 0.6], np.geomspace(1e3, 1e10, 6), np.ones((3, 5)))
    with pytest.raises(NoiseError):
        NodeNoise([0, 0.3, 0.6], np.geomspace(1e3, 1e10, 6), -np.ones((3, 6)))

# ----------------------------------------------------------------------------
# Loop shaping and integration
# ----------------------------------------------------------------------------


def loop():
    return LoopModel(9.8 * MHZ, 3.58 * MHZ, pole_hz=118e6)


def test_flat_and_falling_integrals():
    f = offsets()
    assert integrated_rms(f, np.full(f.size, 1e-30)) == pytest.approx(
        math.sqrt(1e-30 * (125e6 - 10e3)), rel=1e-9)
    falling = 1e-24 * (1e6 / f) ** 2
    exact = math.sqrt(1e-24 * 1e12 * (1 / 10e3 - 1 / 125e6))
    assert integrated_rms(f, falling) == pytest.approx(exact, rel=1e-3)


def test_integration_rejects_short_band():
    f = np.geomspace(1e5, 125e6, 100)
    with pytest.raises(NoiseError):
        integrated_rms(f, np.ones(100))
    with pytest.raises(NoiseError):
        integrated_rms(offsets(), -np.ones(400))


def test_ring_noise_is_high_passed():
    # At 10 kHz the integral path dominates and 1 - H is near -(omega / omega_n)^2,
    # so |1 - H|^2 = 1 / ((1 - 128164)^2 + 980^2) = 6.088e-11. At half the
    # reference z = -1 and G = -kp (1 - a) / (2 (1 + a)) - ki / 4 = -0.11311
    # with kp 0.24630, ki 0.0080955 and a 0.051526, so |1 - H|^2 = 1.2713.
    f = np.array([1e4, 125e6])
    open_loop = np.array([1.0, 1.0])
    shaped = ring_to_output(loop(), f, open_loop, 5e9)
    scale = 1 / (2 * math.pi * 5e9) ** 2
    assert shaped[0] == pytest.approx(6.088e-11 * scale, rel=0.01)
    assert shaped[1] == pytest.approx(1.2713 * scale, rel=0.01)


def test_frequency_noise_is_phase_noise_over_f_squared():
    f = np.array([1e6, 2e6])
    by_frequency = frequency_to_output(loop(), f, np.array([4.0, 4.0]), 5e9)
    by_phase = ring_to_output(loop(), f, np.array([4.0, 1.0]) / 1e12, 5e9)
    assert by_frequency == pytest.approx(by_phase)


FLAT = (np.geomspace(1e3, 1e10, 8), np.full(8, 1e-24))


def test_pump_noise_is_low_passed():
    f = np.array([1e4, 1e8])
    shaped = pump_to_output(loop(), f, *FLAT, 6e-6, 0.01, "integral")
    # 4 ns of 1 pA/rtHz on for 1 % against 6 uA: 0.01 1e-24 (4e-9)^2 / 36e-12
    assert shaped[0] == pytest.approx(4.444e-33, rel=1e-3)
    assert shaped[1] < 0.05 * shaped[0]
    prop = pump_to_output(loop(), f, *FLAT, 25e-6, 0.01, "proportional")
    assert prop[0] < 0.01 * 0.01 * 1e-24 * 16e-18 / 25e-6 ** 2


def test_pump_flicker_is_gated_twice():
    freqs = np.geomspace(1e3, 1e10, 29)
    psd = 1e-24 + 1e-21 * (1e3 / freqs)
    f = np.array([1e4])
    shaped = pump_to_output(loop(), f, freqs, psd, 6e-6, 0.01, "integral")
    white_only = pump_to_output(loop(), f, *FLAT, 6e-6, 0.01, "integral")
    # the flicker excess at 10 kHz is 1e-22, a hundred times the floor, but it
    # is gated by d^2, so it adds as much as the floor does
    assert shaped[0] == pytest.approx(2 * white_only[0], rel=0.02)


@pytest.mark.parametrize("freqs, psd, duty", [
    (np.geomspace(1e5, 1e10, 8), np.full(8, 1e-24), 0.01),
    (FLAT[0], np.full(8, -1e-24), 0.01),
    (FLAT[0], FLAT[1], 0.0),
    (FLAT[0], FLAT[1], 1.5),
])
def test_pump_noise_rejects(freqs, psd, duty):
    with pytest.raises(NoiseError):
        pump_to_output(loop(), np.array([1e6]), freqs, psd, 6e-6, duty, "integral")


def test_phase_noise_level():
    # 1 fs^2/Hz at 5 GHz is (2 pi 5e9)^2 1e-30 rad^2/Hz, halved
    level = phase_noise_dbc(np.array([1e-30]), 5e9)[0]
    assert level == pytest.approx(10 * math.log10((2 * math.pi * 5e9) ** 2 * 1e-30 / 2))

# ----------------------------------------------------------------------------
# Supply ripple
# ----------------------------------------------------------------------------


def test_ripple_open_loop_answer():
    # 1 GHz/V at 10 mV and 10 MHz moves a 5 GHz output by 31.83 ps peak with
    # the loop far below the ripple; dj is the peak, half of 63.66 ps peak-to-peak
    slow = LoopModel(2 * math.pi * 1e3, 2 * math.pi * 100.0)
    peak, parts = ripple_jitter(slow, 10e6, 0.01, 5e9, -1e9, {})
    assert parts["ring and biasgen"] == pytest.approx(31.83e-12, rel=1e-3)
    assert peak == pytest.approx(31.83e-12, rel=1e-3)
    assert peak != pytest.approx(63.66e-12, rel=0.1)


def test_ripple_adds_every_source():
    pumps_a = {"pump_int": (1e-6, 6e-6, 30e-12, "integral"),
               "pump_prop": (4e-6, 25e-6, 30e-12, "proportional")}
    pumps_b = dict(reversed(list(pumps_a.items())))
    total_a, parts_a = ripple_jitter(loop(), 10e6, 0.01, 5e9, 2e8, pumps_a)
    total_b, parts_b = ripple_jitter(loop(), 10e6, 0.01, 5e9, 2e8, pumps_b)
    assert total_a == pytest.approx(total_b)
    assert total_a == pytest.approx(sum(parts_a.values()))
    assert parts_a["pump_int"] > 0 and parts_a["pump_prop"] > 0
    with pytest.raises(NoiseError):
        ripple_jitter(loop(), 10e6, 0.01, 5e9, 2e8, {"pump_int": (1e-6, 0.0, 30e-12, "integral")})


def test_ripple_delays_by_their_paths():
    # 100 ps/V at 10 mV is 1 ps, passed by |H| at the input and whole at the output
    closed = abs(loop().closed_loop(10e6))
    delays_a = {"divider": (-100e-12, "input"), "buffer": (40e-12, "output")}
    delays_b = {"divider": (40e-12, "input"), "buffer": (-100e-12, "output")}
    _, parts_a = ripple_jitter(loop(), 10e6, 0.01, 5e9, 0.0, {}, delays_a)
    _, parts_b = ripple_jitter(loop(), 10e6, 0.01, 5e9, 0.0, {}, delays_b)
    assert parts_a["divider"] == pytest.approx(1e-12 * closed)
    assert parts_a["buffer"] == pytest.approx(0.4e-12)
    assert parts_b["divider"] == pytest.approx(0.4e-12 * closed)
    assert parts_b["buffer"] == pytest.approx(1e-12)
    assert 0.8 < closed < 1.0


@pytest.mark.parametrize("delays", [{"pfd": (1e-12, "sideways")}, {"pfd": (math.nan, "input")},
                                    {"pfd": ("slow", "input")}])
def test_ripple_rejects_a_garbled_delay(delays):
    with pytest.raises((NoiseError, ValueError)):
        ripple_jitter(loop(), 10e6, 0.01, 5e9, 0.0, {}, delays)


def test_ripple_lines_against_their_budgets():
    parts = {"ring and biasgen": 1.2e-12, "pump_int": 0.3e-12, "pump_prop": 0.9e-12,
             "pfd": 0.1e-12, "divider": 0.2e-12, "buffer": 0.05e-12}
    lines = ripple_lines(parts)
    assert lines["ring and biasgen"][:2] == pytest.approx((1.2e-12, 1.5e-12))
    assert lines["pumps"][:2] == pytest.approx((1.2e-12, 1.0e-12))
    assert lines["delays"][:2] == pytest.approx((0.35e-12, 0.5e-12))
    del parts["pfd"]
    with pytest.raises(NoiseError):
        ripple_lines(parts)

# ----------------------------------------------------------------------------
# Device groups
# ----------------------------------------------------------------------------

PREFIXES = {"MR": "replica", "MRP": "reference", "MA1": "input", "MAM": "mirror"}


def test_device_groups_take_the_longest_prefix():
    groups = device_groups(["MRLD_B_1", "MRP_1", "MRP_2", "MA1_1", "MAM3_2", "mrt_4_1"], PREFIXES)
    assert groups == {"replica": ["MRLD_B_1", "mrt_4_1"], "reference": ["MRP_1", "MRP_2"],
                      "input": ["MA1_1"], "mirror": ["MAM3_2"]}


def test_device_groups_reject_an_unknown_device():
    with pytest.raises(NoiseError):
        device_groups(["MA1_1", "MX9"], PREFIXES)


def test_group_psd_adds_powers():
    psd = {"a": np.array([1.0, 4.0]), "b": np.array([3.0, 0.5]), "c": np.array([2.0, 2.0])}
    result = group_psd(psd, {"one": ["a", "b"], "two": ["c"]})
    assert result["one"] == pytest.approx([4.0, 4.5])
    assert result["two"] == pytest.approx([2.0, 2.0])


@pytest.mark.parametrize("psd", [
    {"a": np.array([1.0, 4.0])},                                   # b missing
    {"a": np.array([1.0, 4.0]), "b": np.array([1.0])},             # lengths differ
    {"a": np.array([1.0, 4.0]), "b": np.array([1.0, -2.0])},       # negative power
    {"a": np.array([1.0, 4.0]), "b": np.array([1.0, np.nan])},     # NaN
])
def test_group_psd_rejects_bad_spectra(psd):
    with pytest.raises(NoiseError):
        group_psd(psd, {"one": ["a", "b"]})
