# ============================================================================
# test_tuning.py         run planning of the tuning bench
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import tuning  # noqa: E402


def test_first_point_of_band_zero_is_the_osc_guess():
    assert tuning.guess({}, 0, 0) == tuning.osc.FAST_GUESS[0]


def test_band_zero_falls_along_its_own_line():
    frequency = {(0, 0): 3e9}
    assert tuning.guess(frequency, 0, 1) == pytest.approx(2.4e9)
    frequency[(0, 1)] = 2.5e9
    assert tuning.guess(frequency, 0, 2) == pytest.approx(2.0e9)
    # a steep fall is held at half the last point
    frequency[(0, 2)] = 1.0e9
    assert tuning.guess(frequency, 0, 3) == pytest.approx(0.5e9)


def test_higher_band_scales_the_band_below():
    frequency = {(0, 0): 3e9, (0, 3): 1.2e9, (1, 0): 3.6e9}
    assert tuning.guess(frequency, 1, 3) == pytest.approx(1.44e9)
    frequency[(2, 0)] = 4.2e9
    assert tuning.guess(frequency, 3, 0) == pytest.approx(4.2e9 ** 2 / 3.6e9)


def test_missing_point_fails():
    with pytest.raises(KeyError):
        tuning.guess({(0, 0): 3e9}, 1, 2)
