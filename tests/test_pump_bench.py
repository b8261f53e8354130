# ============================================================================
# test_pump_bench.py     pump bench decks and mismatch figure
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import pump  # noqa: E402

from bausel.measure import MeasurementError  # noqa: E402
from bausel.spice import Corner  # noqa: E402

VDD = 0.7


def corner():
    return Corner("tt", VDD, 25, Path("header.spice"), Path("cells.spice"))


def pulse_waves(int_level, prop_level, int_idle=0.0, prop_idle=0.0, step=1e-12):
    """Meter currents that sit at their idle value and step to a level while the pulse is on."""
    time = np.arange(0, pump.PULSE_START + pump.PULSE + step / 2, step)
    on = (time >= pump.PULSE_START + pump.EDGE) & (time <= pump.PULSE_START + pump.PULSE)
    return {"time": time,
            "i(v_meter_int)": np.where(on, int_level, int_idle),
            "i(v_meter_prop)": np.where(on, prop_level, prop_idle)}


def currents(values):
    """(point, pump, kind) map from {point: {pump: (up, dn, net)}}."""
    found = {}
    for point, pumps in values.items():
        for name, triple in pumps.items():
            for kind, value in zip(pump.KINDS, triple):
                found[point, name, kind] = value
    return found

# ----------------------------------------------------------------------------
# Window and decks
# ----------------------------------------------------------------------------


def test_window_points_are_the_ends_and_centre():
    points = pump.window_points(VDD)
    assert points == pytest.approx({"low": 0.20, "centre": 0.35, "high": 0.50})


@pytest.mark.parametrize("kind, up_moves, dn_moves", [("up", True, False), ("dn", False, True),
                                                     ("both", True, True)])
def test_deck_pulses_only_the_named_pins(kind, up_moves, dn_moves):
    text = pump.current_deck(corner(), 0, 0.2, kind)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("v_")}
    assert (f"{pump.PULSE_START:.4e}" in lines["v_up"]) is up_moves
    assert (f"{pump.PULSE_START:.4e}" in lines["v_upb"]) is up_moves
    assert (f"{pump.PULSE_START:.4e}" in lines["v_dn"]) is dn_moves
    assert (f"{pump.PULSE_START:.4e}" in lines["v_dnb"]) is dn_moves
    assert lines["v_upb"].startswith(f"v_upb upb_drv 0 pwl(0 {VDD}")
    assert lines["v_hold"] == "v_hold hold_drv 0 pwl(0 0.0)"


def test_deck_biasgen_follows_the_pump_vctl():
    text = pump.current_deck(corner(), 7, 0.5, "up")
    assert "xbias vctl vbp vbn band0 band1 band2 en vdd 0 biasgen" in text
    assert "v_meter_int vctl_pin vctl 0" in text
    assert "v_meter_prop vbp_pin vbp 0" in text
    assert ".ic v(vctl)=0.50000" in text
    for k in range(3):
        assert f"v_band{k} band{k} 0 {{vdd}}" in text

# ----------------------------------------------------------------------------
# Currents
# ----------------------------------------------------------------------------


def test_mean_current_of_a_ramp():
    time = np.linspace(0, 1e-9, 1001)
    assert pump.mean_current(time, 1e-6 * time / 1e-9, 0.2e-9, 0.6e-9) == pytest.approx(0.4e-6)


def test_mean_current_outside_the_run_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError, match="outside"):
        pump.mean_current(time, 0 * time, 0.5e-9, 1.5e-9)


def test_up_pulse_reads_the_sunk_current_of_each_pump():
    found, idle = pump.pulse_currents(pulse_waves(-10e-6, -50e-6), "up")
    assert found == pytest.approx({"int": 10e-6, "prop": 50e-6})
    assert idle == pytest.approx({"int": 0.0, "prop": 0.0})


def test_dn_pulse_reads_the_sourced_current_and_scales():
    found, _ = pump.pulse_currents(pulse_waves(20e-6, 100e-6), "dn")
    assert found == pytest.approx({"int": 20e-6, "prop": 100e-6})


def test_idle_leakage_is_taken_off_the_pulse():
    found, idle = pump.pulse_currents(pulse_waves(-10e-6, -50.15e-6, prop_idle=-0.15e-6), "up")
    assert idle == pytest.approx({"int": 0.0, "prop": -0.15e-6})
    assert found == pytest.approx({"int": 10e-6, "prop": 50e-6})


def test_a_pump_that_only_leaks_fails():
    with pytest.raises(MeasurementError, match="against"):
        pump.pulse_currents(pulse_waves(-10e-6, -0.15e-6, prop_idle=-0.15e-6), "up")


@pytest.mark.parametrize("kind, level", [("up", 10e-6), ("dn", -10e-6)])
def test_a_pump_that_moves_the_wrong_way_fails(kind, level):
    with pytest.raises(MeasurementError, match="against"):
        pump.pulse_currents(pulse_waves(level, -level if kind == "dn" else -level), kind)


def test_both_pulse_keeps_the_sign_of_the_net():
    found, _ = pump.pulse_currents(pulse_waves(-40e-9, 25e-9), "both")
    assert found == pytest.approx({"int": -40e-9, "prop": 25e-9})


def test_missing_meter_fails():
    waves = pulse_waves(-10e-6, -50e-6)
    del waves["i(v_meter_prop)"]
    with pytest.raises(MeasurementError, match="lacks"):
        pump.pulse_currents(waves, "up")


def test_garbled_meter_fails():
    waves = pulse_waves(-10e-6, -50e-6)
    waves["i(v_meter_int)"][500] = np.nan
    with pytest.raises(MeasurementError):
        pump.pulse_currents(waves, "up")


def test_unknown_pulse_fails():
    with pytest.raises(MeasurementError, match="unknown"):
        pump.pulse_currents(pulse_waves(-10e-6, -50e-6), "hold")

# ----------------------------------------------------------------------------
# Mismatch figure
# ----------------------------------------------------------------------------


def test_mismatch_known_answer():
    share, where = pump.mismatch_pct(currents({"a": {"int": (10e-6, 10.1e-6, 0.1e-6),
                                                     "prop": (50e-6, 50e-6, 0.0)}}), ["a"])
    assert share == pytest.approx(200 * 0.1 / 20.1)
    assert where == ("a", "int")


@pytest.mark.parametrize("first, second", [(0.05e-6, 0.20e-6), (0.20e-6, 0.05e-6)])
def test_mismatch_takes_the_worst_in_either_order(first, second):
    values = {"a": {"int": (10e-6, 10e-6, first), "prop": (50e-6, 50e-6, 0.0)},
              "b": {"int": (10e-6, 10e-6, -second), "prop": (50e-6, 50e-6, 0.0)}}
    share, where = pump.mismatch_pct(currents(values), ["a", "b"])
    assert share == pytest.approx(2.0)
    assert where == ("a" if first > second else "b", "int")


def test_mismatch_names_the_pump_and_reads_each_alone():
    values = {"a": {"int": (10e-6, 10e-6, 0.01e-6), "prop": (50e-6, 50e-6, 0.2e-6)}}
    share, where = pump.mismatch_pct(currents(values), ["a"])
    assert share == pytest.approx(0.4)
    assert where == ("a", "prop")
    share, where = pump.mismatch_pct(currents(values), ["a"], ("int",))
    assert share == pytest.approx(0.1)


def test_mismatch_without_a_point_fails():
    values = {"a": {"int": (10e-6, 10e-6, 0.0), "prop": (50e-6, 50e-6, 0.0)}}
    with pytest.raises(MeasurementError, match="no up current"):
        pump.mismatch_pct(currents(values), ["a", "b"])


def test_mismatch_without_the_net_fails():
    found = currents({"a": {"int": (10e-6, 10e-6, 0.0), "prop": (50e-6, 50e-6, 0.0)}})
    del found["a", "prop", "both"]
    with pytest.raises(MeasurementError, match="no both current"):
        pump.mismatch_pct(found, ["a"])


@pytest.mark.parametrize("bad", [float("nan"), "0.1u", None])
def test_mismatch_of_a_garbled_current_fails(bad):
    found = currents({"a": {"int": (10e-6, 10e-6, 0.0), "prop": (50e-6, 50e-6, 0.0)}})
    found["a", "int", "dn"] = bad
    with pytest.raises(MeasurementError):
        pump.mismatch_pct(found, ["a"])


def test_mismatch_of_a_dead_pump_fails():
    found = currents({"a": {"int": (0.0, 10e-6, 0.0), "prop": (50e-6, 50e-6, 0.0)}})
    with pytest.raises(MeasurementError, match="not positive"):
        pump.mismatch_pct(found, ["a"])


def test_mismatch_of_no_points_fails():
    with pytest.raises(MeasurementError, match="no points"):
        pump.mismatch_pct({}, [])
