# ============================================================================
# test_osc_centre.py     band pick of the band centre bench
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import osc_centre  # noqa: E402
from bausel.measure import MeasurementError  # noqa: E402

CENTRES = [1.9e9, 2.4e9, 3.0e9, 3.5e9, 4.1e9, 4.6e9, 5.2e9, 5.7e9]


def test_sequencer_pick_known_targets():
    assert osc_centre.sequencer_pick(CENTRES, 2.5e9) == 1
    assert osc_centre.sequencer_pick(CENTRES, 5.0e9) == 6
    assert osc_centre.sequencer_pick(CENTRES, 1.0e9) == 0
    assert osc_centre.sequencer_pick(CENTRES, 9.0e9) == 7


def test_sequencer_pick_either_side_of_a_midpoint():
    assert osc_centre.sequencer_pick(CENTRES, 2.69e9) == 1
    assert osc_centre.sequencer_pick(CENTRES, 2.71e9) == 2


def test_sequencer_pick_tie_goes_low():
    assert osc_centre.sequencer_pick([1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0], 2.5) == 1
    assert osc_centre.sequencer_pick([1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0], 6.5) == 5


@pytest.mark.parametrize("centres, target", [
    (CENTRES[:1], 2.5e9),
    (CENTRES[:7], 2.5e9),
    ([], 2.5e9),
    (CENTRES[::-1], 2.5e9),
    ([1.9e9, 2.4e9, 2.4e9], 2.5e9),
    ([1.9e9, np.nan, 3.0e9], 2.5e9),
    ([-1.9e9, 2.4e9], 2.5e9),
    ([[1.9e9, 2.4e9]], 2.5e9),
    (CENTRES, np.nan),
    (CENTRES, 0.0),
])
def test_sequencer_pick_garbled(centres, target):
    with pytest.raises(MeasurementError):
        osc_centre.sequencer_pick(centres, target)
