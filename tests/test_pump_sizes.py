# ============================================================================
# test_pump_sizes.py     pump ratios, trim presets and the pump_prop fault
# ============================================================================

import re
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
PUMP   = ROOT / "cells" / "pump.sch"
DEVICE = re.compile(r"\{name=(\w+) model=(\w+) l=20n nfin=(\d+)\}")

# Designed values of the pump pair
INT_SINK_FINS    = 19
INT_DIODE_FINS   = 12
PROP_LEGS        = 15
INT_PRESET_SCALE = 16


def fins(text):
    return {name: int(count) for name, _, count in DEVICE.findall(text)}


def stack(devices, name):
    """Fin count of a two-device stack, whose halves must match."""
    assert devices[f"{name}A"] == devices[f"{name}B"], f"{name} halves differ"
    return devices[f"{name}A"]


@pytest.fixture(scope="module")
def devices():
    return fins(PUMP.read_text())

# ----------------------------------------------------------------------------
# Integrating pump
# ----------------------------------------------------------------------------


def test_integral_ratio(devices):
    assert stack(devices, "MN11") == INT_DIODE_FINS
    assert stack(devices, "MN12") == INT_SINK_FINS


def test_integral_sources_follow_the_sink(devices):
    # currents in feed fins; the trim share's load a fin keeps trim_int mid-range
    sink = stack(devices, "MP11") * INT_SINK_FINS / INT_DIODE_FINS
    fixed = stack(devices, "MP12")
    assert 0.45 <= fixed / sink <= 0.55
    assert 0.40 <= (sink - fixed) / stack(devices, "MP13") <= 0.45


def test_integral_preset_scales_with_the_pump(devices):
    assert stack(devices, "MP18") == INT_PRESET_SCALE * stack(devices, "MP12")
    assert stack(devices, "MN18") == INT_PRESET_SCALE * stack(devices, "MN12")
    assert stack(devices, "MP19") * 24 == INT_PRESET_SCALE * 27 * stack(devices, "MP13")

# ----------------------------------------------------------------------------
# Proportional pump
# ----------------------------------------------------------------------------


def test_proportional_legs(devices):
    legs = sorted(int(name[5:-1]) for name in devices if re.fullmatch(r"MN32_\d+A", name))
    assert legs == list(range(1, PROP_LEGS + 1))
    for leg in legs:
        assert stack(devices, f"MN32_{leg}") == 2
        assert stack(devices, f"MP32_{leg}") == 1
        assert stack(devices, f"MP33_{leg}") == 1


def test_proportional_preset_is_per_leg(devices):
    assert stack(devices, "MP38") == 48
    assert stack(devices, "MN38") == 48 * 2
    assert stack(devices, "MP39") == 50
