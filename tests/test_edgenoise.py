# ============================================================================
# test_edgenoise.py      edge sensitivity, node noise and event jitter
# ============================================================================

import math

import numpy as np
import pytest

from bausel.edgenoise import (Kick, NodeSamples, event_psd, input_referred_to_output,
                              kick_offsets, kick_pwl, node_crossings, place_kicks,
                              sample_spectra, subckt_nodes)
from bausel.noise import NoiseError, integrated_rms
from bausel.phase import LoopModel

FREQS = np.geomspace(1e3, 1e10, 29)

# ----------------------------------------------------------------------------
# Cell nodes
# ----------------------------------------------------------------------------

NETLIST = """**.subckt inv2 in out vdd vss
NMP1 mid in vdd vdd pmos_lvt l=20n nfin=2 asej={ 2 * 27e-9 * 34e-9 }
+ pdej={ 2 * 27e-9 + 68e-9 }
NMN1 mid in vss vss nmos_lvt l=20n nfin=2
NMP2 out mid vdd vdd pmos_lvt l=20n nfin=2
NMN2 out mid stack vss nmos_lvt l=20n nfin=2
NMN3 stack vdd vss vss nmos_lvt l=20n nfin=2
CW1 mid vss {cwire}
**.ends
"""


def test_subckt_nodes_splits_ports_and_internal_nodes():
    ports, internal = subckt_nodes(NETLIST, "inv2")
    assert ports == ["in", "out", "vdd", "vss"]
    assert internal == ["mid", "stack"]


@pytest.mark.parametrize("text, cell", [
    (NETLIST, "inv3"),
    (NETLIST.replace("CW1 mid vss {cwire}", "XBAD mid vss sub"), "inv2"),
])
def test_subckt_nodes_rejects_a_missing_cell_or_unknown_element(text, cell):
    with pytest.raises(NoiseError):
        subckt_nodes(text, cell)

# ----------------------------------------------------------------------------
# Crossings and kick placement
# ----------------------------------------------------------------------------


def ramp(t, at, slope, low=0.0, high=0.7):
    return np.clip((high + low) / 2 + slope * (t - at), low, high)


def test_crossing_offset_and_edge_time_of_a_ramp():
    t = np.arange(0, 200e-12, 0.5e-12)
    v = ramp(t, 80e-12, 0.7 / 10e-12)
    found = node_crossings("n", t, v, event=100e-12, window=(-60e-12, 10e-12), vdd=0.7)
    assert len(found) == 1
    assert found[0].offset == pytest.approx(-20e-12, abs=0.05e-12)
    assert found[0].edge_time == pytest.approx(6e-12, rel=0.01, abs=0)


def test_falling_node_and_static_node():
    t = np.arange(0, 200e-12, 0.5e-12)
    falling = ramp(t, 70e-12, -0.7 / 20e-12)
    found = node_crossings("n", t, falling, 100e-12, (-60e-12, 10e-12), 0.7)
    assert found[0].offset == pytest.approx(-30e-12, abs=0.05e-12)
    assert found[0].edge_time == pytest.approx(12e-12, rel=0.01, abs=0)
    assert node_crossings("n", t, 0.3 + 0.01 * np.sin(t / 10e-12), 100e-12,
                          (-60e-12, 10e-12), 0.7) == []


def test_crossings_reject_garbled_waves():
    t = np.arange(0, 200e-12, 0.5e-12)
    with pytest.raises(NoiseError):
        node_crossings("n", t, np.ones(t.size - 1), 100e-12, (-60e-12, 10e-12), 0.7)
    with pytest.raises(NoiseError):
        node_crossings("n", t, np.full(t.size, np.nan), 100e-12, (-60e-12, 10e-12), 0.7)
    with pytest.raises(NoiseError):
        node_crossings("n", t, ramp(t, 80e-12, 1e11), 500e-12, (-60e-12, 10e-12), 0.7)


def test_kick_offsets_scale_with_the_edge_time():
    t = np.arange(0, 200e-12, 0.5e-12)
    crossing = node_crossings("n", t, ramp(t, 80e-12, 0.7 / 10e-12), 100e-12,
                              (-60e-12, 10e-12), 0.7)[0]
    offsets = kick_offsets(crossing, fractions=(-1.0, 0.0, 0.5))
    assert offsets == pytest.approx([-26e-12, -20e-12, -17e-12], abs=0.05e-12)


def test_kicks_take_separate_events():
    events = {"fast": 1e-9 + 200e-12 * np.arange(40), "slow": 1e-9 + 1e-9 * np.arange(10)}
    requests = [("slow", "a", -40e-12), ("slow", "a", -30e-12)] + \
        [("fast", "b", -20e-12)] * 6
    kicks = place_kicks(requests, events, start=1e-9)
    assert [kick.group for kick in kicks] == ["slow"] * 2 + ["fast"] * 6
    spans = sorted((min(k.time, k.time - k.offset) - 20e-12, k.time - k.offset + 20e-12)
                   if k.offset < 0 else (k.time - 20e-12, k.time + 20e-12) for k in kicks)
    assert all(low_next >= high for (_, high), (low_next, _) in zip(spans, spans[1:]))
    for kick in kicks:
        assert kick.time == pytest.approx(events[kick.group][kick.event] + kick.offset, abs=1e-18)

    # the slow events at 2 and 3 ns are taken, so the fast kicks skip them
    fast_events = [events["fast"][kick.event] for kick in kicks if kick.group == "fast"]
    assert not any(abs(event - slow) < 1e-15 for event in fast_events for slow in (2e-9, 3e-9))


def test_kicks_need_enough_events():
    with pytest.raises(NoiseError):
        place_kicks([("slow", "a", -10e-12)] * 3, {"slow": np.array([1e-9, 2e-9])}, start=0.5e-9)
    with pytest.raises(NoiseError):
        place_kicks([("other", "a", -10e-12)], {"slow": np.array([1e-9])}, start=0.5e-9)


def test_kick_pwl_carries_the_charge():
    text = kick_pwl([1e-9, 2e-9], 0.02e-15, width=2e-12)
    points = np.array([float(x) for x in text[4:-1].split()]).reshape(-1, 2)
    assert np.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(2 * 0.02e-15, rel=1e-4, abs=0)
    assert np.max(points[:, 1]) == pytest.approx(2e-5)
    with pytest.raises(NoiseError):
        kick_pwl([1e-9, 1.001e-9], 0.02e-15)

# ----------------------------------------------------------------------------
# Event jitter
# ----------------------------------------------------------------------------
# A sensitivity of H0 over a window T with a white floor W gives a variance
# of H0^2 W T / 2, and a flicker excess K / f an amplitude of H0 T sqrt(K / f).

H0 = 2e3                       # s/C
W = 4e-24                      # A^2/Hz
K = 1e-18                      # A^2, flicker excess times f
T = 12e-12


def samples(flicker=0.0, sensitivity=H0):
    offsets = np.linspace(-T, 0, 7)
    psd = np.tile(W + flicker / FREQS, (offsets.size, 1))
    return NodeSamples("n", offsets, np.full(offsets.size, sensitivity), FREQS, psd)


def test_white_variance_known_answer():
    assert samples().variance() == pytest.approx(H0 ** 2 * W * T / 2, rel=1e-3, abs=0)
    assert samples(sensitivity=-H0).variance() == pytest.approx(H0 ** 2 * W * T / 2, rel=1e-3,
                                                              abs=0)


def test_flicker_amplitude_known_answer():
    got = samples(flicker=K).flicker_amplitude([1e5, 1e6])
    expected = H0 * T * np.sqrt(K / np.array([1e5, 1e6]))
    assert got == pytest.approx(expected, rel=0.02, abs=0)
    assert samples().flicker_amplitude([1e5])[0] == pytest.approx(0.0, abs=1e-30)


def test_event_psd_integrates_to_the_variance():
    rate = 250e6
    f = np.linspace(1.0, rate / 2, 1000)
    psd = event_psd(f, [samples(), samples()], rate)
    assert np.trapezoid(psd, f) == pytest.approx(2 * samples().variance(), rel=1e-3, abs=0)
    with pytest.raises(NoiseError):
        event_psd(np.array([1e3, rate]), [samples()], rate)
    with pytest.raises(NoiseError):
        event_psd(f, [], rate)


def test_loop_passes_input_noise_below_its_bandwidth():
    loop = LoopModel(2 * math.pi * 10e6, 2 * math.pi * 3e6, 250e6, 100e6, 20)
    f = np.array([1e4, 1e8])
    out = input_referred_to_output(loop, f, np.ones(2))
    assert out[0] == pytest.approx(1.0, rel=1e-3)
    assert out[1] < 0.1
    rms = integrated_rms(np.geomspace(1e4, 125e6, 400),
                         input_referred_to_output(loop, np.geomspace(1e4, 125e6, 400),
                                                  np.full(400, 1e-30)))
    assert 0.2e-15 * math.sqrt(10e6) < rms < 2e-15 * math.sqrt(20e6)


@pytest.mark.parametrize("build", [
    lambda: NodeSamples("n", [0, 1e-12], [1.0], FREQS, np.ones((2, 29))),
    lambda: NodeSamples("n", [0, 1e-12], [1.0, 1.0], FREQS, np.ones((2, 28))),
    lambda: NodeSamples("n", [0, 1e-12], [1.0, 1.0], FREQS, -np.ones((2, 29))),
    lambda: NodeSamples("n", [0, 0], [1.0, 1.0], FREQS, np.ones((2, 29))),
    lambda: NodeSamples("n", [0, 1e-12], [1.0, 1.0], FREQS[5:], np.ones((2, 24))),
])
def test_node_samples_reject_garbled_input(build):
    with pytest.raises(NoiseError):
        build()

# ----------------------------------------------------------------------------
# Printed noise values
# ----------------------------------------------------------------------------


def printed(points, density, drop=None, shift=1.0):
    values = {}
    for point in range(points):
        for k, f in enumerate(FREQS):
            values[f"f{point}[{k}]"] = f * shift
            values[f"s{point}[{k}]"] = density * (point + 1)
    if drop:
        del values[drop]
    return values


def test_sample_spectra_square_each_point():
    table = sample_spectra(printed(2, 3e-12), 2, FREQS)
    assert table.shape == (2, FREQS.size)
    assert table[0] == pytest.approx(np.full(FREQS.size, 9e-24), rel=1e-9, abs=0)
    assert table[1] == pytest.approx(np.full(FREQS.size, 36e-24), rel=1e-9, abs=0)


@pytest.mark.parametrize("values", [printed(2, 3e-12, drop="s1[4]"),
                                    printed(2, 3e-12, shift=1.1)])
def test_sample_spectra_reject_missing_or_wrong_points(values):
    with pytest.raises(NoiseError):
        sample_spectra(values, 2, FREQS)


def test_kick_record_holds_its_event_time():
    kick = Kick("g", "n", -10e-12, 3, 1e-9)
    assert kick.time - kick.offset == pytest.approx(1.01e-9, abs=1e-18)
