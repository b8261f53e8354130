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
INT_SINK_FINS    = 304
INT_DIODE_FINS   = 6144
PROP_LEGS        = 5
PROP_SINK_FINS   = 192
PROP_FIXED_FINS  = 24
PROP_TRIM_FINS   = 6
PROP_PRESET_LEGS = 8
INT_PRESET_SCALE = 16
PREF_DENSITY     = 4           # MP1's fins over the leg current, against the first pump
BAND_FEED_GAIN   = 1.25        # feed in bands 0 to 3 over bands 4 to 7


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


def feeds(devices, base, extra):
    """Feed fins in bands 4 to 7 and in bands 0 to 3."""
    return stack(devices, base), stack(devices, base) + stack(devices, extra)


def test_band_switched_feeds(devices):
    for base, extra in (("MP11", "MP25"), ("MP31", "MP45")):
        high, low = feeds(devices, base, extra)
        assert low / high == pytest.approx(BAND_FEED_GAIN, rel=0.02)


def test_integral_sources_follow_the_sink(devices):
    # currents in feed fins; the trim share's load a fin keeps trim_int in range
    fixed = stack(devices, "MP12")
    for feed in feeds(devices, "MP11", "MP25"):
        sink = feed * INT_SINK_FINS / INT_DIODE_FINS
        assert 0.40 <= fixed / sink <= 0.55
        assert 0.25 <= (sink - fixed) / PREF_DENSITY / stack(devices, "MP13") <= 0.50


def test_integral_preset_scales_with_the_pump(devices):
    assert stack(devices, "MP18") == INT_PRESET_SCALE * stack(devices, "MP12")

    # the preset sink has its own diode, fed at the pump's feed density
    assert (stack(devices, "MP28") / stack(devices, "MP27")
            == stack(devices, "MP25") / stack(devices, "MP11"))
    sink = stack(devices, "MP11") * INT_SINK_FINS / INT_DIODE_FINS
    preset = stack(devices, "MP27") * stack(devices, "MN18") / stack(devices, "MN27")
    assert 1.0 <= preset / (INT_PRESET_SCALE * sink) <= 1.15
    assert stack(devices, "MP19") * 24 == INT_PRESET_SCALE * 27 * stack(devices, "MP13")

# ----------------------------------------------------------------------------
# Proportional pump
# ----------------------------------------------------------------------------


def test_proportional_legs(devices):
    legs = sorted(int(name[5:-1]) for name in devices if re.fullmatch(r"MN32_\d+A", name))
    assert legs == list(range(1, PROP_LEGS + 1))
    for leg in legs:
        assert stack(devices, f"MN32_{leg}") == PROP_SINK_FINS
        assert stack(devices, f"MP32_{leg}") == PROP_FIXED_FINS
        assert stack(devices, f"MP33_{leg}") == PROP_TRIM_FINS


def test_proportional_fixed_source_is_about_half_a_leg(devices):
    for feed in feeds(devices, "MP31", "MP45"):
        sink = feed * PROP_SINK_FINS / stack(devices, "MN31")
        assert 0.40 <= PROP_FIXED_FINS / sink <= 0.60


def test_proportional_preset_is_per_leg(devices):
    assert stack(devices, "MP38") == PROP_PRESET_LEGS * PROP_FIXED_FINS
    assert stack(devices, "MN38") == PROP_PRESET_LEGS * PROP_SINK_FINS
    assert stack(devices, "MP39") * 48 == PROP_PRESET_LEGS * PROP_TRIM_FINS * 50


def models(text):
    return {name: model for name, model, _ in DEVICE.findall(text)}


def test_proportional_switched_node_stays_small():
    # the cascode's drain swings with rep_prop - vbp at every up edge
    text = PUMP.read_text()
    assert fins(text)["MN30"] < PROP_SINK_FINS
    assert models(text)["MN30"] == "nmos_slvt"
