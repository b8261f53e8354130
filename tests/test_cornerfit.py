# ============================================================================
# test_cornerfit.py      band table, operating point and waveform reading
# ============================================================================

import json
import math

import numpy as np
import pytest

from bausel.cornerfit import (CornerFitError, band_frequency, band_vctl, check_bands,
                              differential_crossings, fit_text, operating_point, pulse_widths,
                              ring_frequency, sequencer_band, worst)

# ----------------------------------------------------------------------------
# Made-up band table
# ----------------------------------------------------------------------------
# Band b runs (3 + 0.5 b) GHz at the centre, 1.5 GHz/V... falling with vctl:
# f = (3 + 0.5 b) - 10 (vctl - 0.35) GHz over 0.25 to 0.45 V.


def table():
    levels = [0.25, 0.35, 0.45]
    return [{"band": b, "vctl_v": levels,
             "freq_hz": [(3 + 0.5 * b - 10 * (v - 0.35)) * 1e9 for v in levels]}
            for b in range(8)]


def test_band_frequency_and_inverse():
    bands = table()
    assert band_frequency(bands[2], 0.30) == pytest.approx(4.5e9)
    assert band_vctl(bands[2], 4.5e9) == pytest.approx(0.30)
    assert band_vctl(bands[2], 6.0e9) is None


def test_sequencer_search():
    bands = table()
    # centre frequencies 3.0, 3.5, ... 6.5 GHz; 5.0 GHz is band 4 exactly
    assert sequencer_band(bands, 5.0e9, 0.35) == 4
    # 4.8 GHz: the search stops at band 3 (4.5), band 4 (5.0) is nearer
    assert sequencer_band(bands, 4.8e9, 0.35) == 4
    # 4.7 GHz: band 3 (4.5) is nearer than band 4 (5.0)
    assert sequencer_band(bands, 4.7e9, 0.35) == 3
    assert sequencer_band(bands, 2.5e9, 0.35) == 0
    assert sequencer_band(bands, 9.0e9, 0.35) == 7


def test_operating_point():
    band, vctl = operating_point(table(), 4.7e9, 0.35)
    assert band == 3
    assert vctl == pytest.approx(0.35 - 0.2 / 10)


def test_operating_point_out_of_reach():
    with pytest.raises(CornerFitError):
        operating_point(table(), 9.0e9, 0.35)


def garbled(**change):
    bands = table()
    bands[3].update(change)
    return bands


@pytest.mark.parametrize("bands", [
    table()[:7],
    garbled(band=4),
    garbled(freq_hz=[4e9, 4.5e9, 3e9]),
    garbled(vctl_v=[0.25, 0.25, 0.45]),
    garbled(freq_hz=[5e9, float("nan"), 3e9]),
    garbled(freq_hz=[5e9, 4e9]),
    "bands",
])
def test_band_table_rejects(bands):
    with pytest.raises(CornerFitError):
        check_bands(bands)


def test_fit_text_round_trip():
    fit = {"corner": "tt", "bands": table(), "i_int_a": 6e-6}
    assert json.loads(fit_text(fit)) == fit

# ----------------------------------------------------------------------------
# Waveform reading
# ----------------------------------------------------------------------------


def test_ring_frequency_half_period():
    t = np.linspace(0, 1e-9, 10001)
    v = np.sin(2 * math.pi * 3.7e9 * t + 0.3)
    assert ring_frequency(t, v, 0.0) == pytest.approx(3.7e9, rel=1e-5)
    # crossings near 0.792 and 0.927 ns leave one half period
    assert ring_frequency(t, v, 0.75e-9) == pytest.approx(3.7e9, rel=1e-5)
    with pytest.raises(CornerFitError):
        ring_frequency(t, v, 0.93e-9)


def test_ring_frequency_uneven_duty():
    # 3 whole periods and a half: the odd half is dropped, so the offset cancels
    t = np.linspace(0, 1.85e-9, 20001)
    v = np.sin(2 * math.pi * 2e9 * t - 0.4) + 0.5
    assert ring_frequency(t, v, 0.0) == pytest.approx(2e9, rel=1e-4)


def test_crossings_sign():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([-1.0, 1.0, 1.0, -1.0])
    assert differential_crossings(t, v, "rise") == pytest.approx([0.5])
    assert differential_crossings(t, v, "fall") == pytest.approx([2.5])
    with pytest.raises(CornerFitError):
        differential_crossings(t[::-1], v)
    with pytest.raises(CornerFitError):
        differential_crossings(t, v[:3])


def test_pulse_widths():
    t = np.linspace(0, 10, 10001)
    v = ((t > 2) & (t < 2.03)) * 0.7 + ((t > 6) & (t < 6.05)) * 0.7
    assert pulse_widths(t, v, 0.35) == pytest.approx([0.03, 0.05], abs=2e-3)
    with pytest.raises(CornerFitError):
        pulse_widths(t, np.zeros_like(t), 0.35)

# ----------------------------------------------------------------------------
# Worst over N
# ----------------------------------------------------------------------------


def test_worst_either_order():
    assert worst([812.0, 1460.5]) == 1460.5
    assert worst([1460.5, 812.0]) == 1460.5


@pytest.mark.parametrize("values", [[], [800.0, None], [800.0, float("nan")]])
def test_worst_rejects(values):
    with pytest.raises(CornerFitError):
        worst(values)
