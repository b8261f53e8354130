# ============================================================================
# test_osc_bands.py      band figures of the oscillator bench
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import osc  # noqa: E402
from bausel.measure import MeasurementError  # noqa: E402


# ----------------------------------------------------------------------------
# Band extremes and gain
# ----------------------------------------------------------------------------

def test_band_figures_known_band():
    f_low, f_high, ratio = osc.band_figures(4e9, 2e9, 0.2)
    assert (f_low, f_high) == (2e9, 4e9)
    assert ratio == pytest.approx((2e9 / 0.2) / 3e9, rel=1e-12)


def test_band_figures_either_end_order():
    assert osc.band_figures(2e9, 4e9, 0.2) == osc.band_figures(4e9, 2e9, 0.2)


@pytest.mark.parametrize("ends", [(np.nan, 4e9, 0.2), (2e9, 4e9, 0.0), (-2e9, 4e9, 0.2),
                                  (2e9, None, 0.2)])
def test_band_figures_garbled(ends):
    with pytest.raises((MeasurementError, TypeError)):
        osc.band_figures(*ends)

# ----------------------------------------------------------------------------
# Least overlap
# ----------------------------------------------------------------------------


def test_overlap_worst_last():
    bands = [(1.0, 2.0), (1.5, 3.0), (2.9, 4.0)]
    assert osc.least_overlap(bands) == pytest.approx(100 * 0.1 / 1.5)


def test_overlap_worst_first():
    bands = [(1.0, 2.0), (1.9, 3.0), (2.0, 4.0)]
    assert osc.least_overlap(bands) == pytest.approx(10.0)


def test_overlap_gap_is_negative():
    assert osc.least_overlap([(1.0, 2.0), (2.5, 3.0)]) == pytest.approx(-50.0)


@pytest.mark.parametrize("bands", [[(1.0, 2.0)], [], [(1.0, 2.0), (2.0, 1.5)],
                                   [(1.0, np.nan), (1.5, 3.0)], [(1.0, 2.0, 3.0)]])
def test_overlap_garbled(bands):
    with pytest.raises(MeasurementError):
        osc.least_overlap(bands)
