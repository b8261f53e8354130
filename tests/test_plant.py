# ============================================================================
# test_plant.py          known-answer tests of the loop plant
# ============================================================================

import copy
import json
from pathlib import Path

import numpy as np
import pytest

from bausel.plant import Plant, PlantError

CASES = Path(__file__).parent / "cases"
FIT = json.loads((CASES / "band_table_tt.json").read_text())
PERIOD = 4e-9


def run(plant, cycles, band, hold=False, p_sel=None):
    toggles = []
    for _ in range(cycles):
        toggles += plant.cycle(band, p_sel, hold=hold)
    return toggles


def centre_frequency(band):
    entry = FIT["bands"][band]
    return float(np.interp(FIT["vctl_hold_v"], entry["vctl_v"], entry["freq_hz"]))

# ----------------------------------------------------------------------------
# Open loop under hold
# ----------------------------------------------------------------------------


def test_hold_count_follows_the_band_table():
    plant = Plant(FIT, 20, start_vctl=0.30)
    run(plant, 200, 6, hold=True)
    expected = 200 * centre_frequency(6) / (20 * FIT["f_ref_hz"])
    assert plant.vctl == FIT["vctl_hold_v"]
    assert abs(len(plant.fb_rises) - expected) <= 1
    assert 200 < expected < 215


def test_count_scales_with_n():
    counts = {}
    for n in (10, 20):
        plant = Plant(FIT, n)
        run(plant, 100, 2, hold=True)
        counts[n] = len(plant.fb_rises)
    assert abs(counts[10] - 2 * counts[20]) <= 2


def test_toggles_alternate_and_rises_are_recorded():
    plant = Plant(FIT, 20)
    toggles = run(plant, 20, 4, hold=True)
    levels = [level for _, level in toggles]
    assert levels[:4] == [1, 0, 1, 0]
    assert [time for time, level in toggles if level] == plant.fb_rises


def test_divider_reset_stops_fb_clk():
    plant = Plant(FIT, 20)
    toggles = []
    for _ in range(20):
        toggles += plant.cycle(4, hold=True, div_rstb=False)
    assert toggles == []

# ----------------------------------------------------------------------------
# Pumps
# ----------------------------------------------------------------------------


def test_single_up_pulse_moves_vctl_down_and_phase_ahead():
    plant = Plant(FIT, 20)
    plant.up = True
    width = 100e-12
    frequency = plant.ring_frequency(4, plant.vctl)
    drive = plant.k_p * plant.i_prop
    plant._advance(width, frequency, drive, hold=False)
    plant.up = False
    plant._advance(20 * plant.tau, frequency, 0.0, hold=False)
    charge_v = FIT["i_int_a"] * width / FIT["c_1_f"]
    assert plant.vctl == pytest.approx(FIT["vctl_hold_v"] - charge_v, rel=1e-9)
    excess = plant.phase - frequency * (width + 20 * plant.tau)
    assert excess == pytest.approx(plant.k_p * FIT["i_prop_a"] * width, rel=1e-6)
    assert excess > 0


def test_c2_pole_spreads_the_kick():
    plant = Plant(FIT, 20)
    plant.up = True
    plant._advance(50e-12, 0.0, plant.k_p * plant.i_prop, hold=False)
    plant.up = False
    early = plant.phase
    plant._advance(plant.tau, 0.0, 0.0, hold=False)
    total = plant.k_p * FIT["i_prop_a"] * 50e-12
    assert early < 0.1 * total
    assert plant.phase - early == pytest.approx((total - early) * (1 - np.exp(-1)), rel=0.05)

# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------


def test_locked_plant_stays_locked():
    plant = Plant(FIT, 20, start_phase=7.0)
    run(plant, 16, 7, hold=True)
    run(plant, 600, 7)
    _, errors = plant.phase_errors()
    assert np.max(np.abs(errors[-100:])) < 1e-12
    rises = np.asarray(plant.fb_rises)
    assert np.allclose(np.diff(rises[-100:]), PERIOD, atol=1e-13)
    assert 0.25 < plant.vctl < 0.45


def test_swapped_pump_sign_diverges():
    plant = Plant(FIT, 20, start_phase=7.0, pump_sign=-1.0)
    run(plant, 16, 7, hold=True)
    run(plant, 600, 7)
    assert plant.vctl in (0.0, FIT["vdd"])
    rises = np.asarray(plant.fb_rises)
    assert abs(np.sum(np.diff(rises[-101:])) / 100 - PERIOD) > 0.05 * PERIOD


def test_unreachable_target_rails_vctl():
    # band 7's top at 0.35 of the table plus pump_prop's full reach stays short of 5 GHz
    plant = Plant(FIT, 20, scale=0.35)
    run(plant, 16, 7, hold=True)
    run(plant, 400, 7)
    middle = plant.vctl
    run(plant, 400, 7)
    assert plant.vctl <= middle < FIT["window_v"][0]
    rises = np.asarray(plant.fb_rises)
    assert np.sum(np.diff(rises[-101:])) / 100 > 1.02 * PERIOD

# ----------------------------------------------------------------------------
# Bad fits
# ----------------------------------------------------------------------------


def test_missing_key_fails():
    fit = copy.deepcopy(FIT)
    del fit["i_int_a"]
    with pytest.raises(PlantError, match="i_int_a"):
        Plant(fit, 20)


def test_missing_band_fails():
    fit = copy.deepcopy(FIT)
    fit["bands"] = fit["bands"][:7]
    with pytest.raises(PlantError, match="bands 0 to 7"):
        Plant(fit, 20)


def test_rising_band_table_fails():
    fit = copy.deepcopy(FIT)
    fit["bands"][3]["freq_hz"] = fit["bands"][3]["freq_hz"][::-1]
    with pytest.raises(PlantError, match="fall"):
        Plant(fit, 20)


def test_garbled_value_fails():
    fit = copy.deepcopy(FIT)
    fit["c_1_f"] = "24p"
    with pytest.raises(PlantError, match="c_1_f"):
        Plant(fit, 20)


def test_odd_n_fails():
    with pytest.raises(PlantError):
        Plant(FIT, 15)


def test_p_outside_divp_range_fails():
    plant = Plant(FIT, 20)
    with pytest.raises(PlantError, match="P = 4"):
        plant.cycle(4, 4, hold=True)


# ----------------------------------------------------------------------------
# Pump currents at N
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("low, high", [(2e-6, 6e-6), (6e-6, 2e-6)])
def test_pump_currents_follow_n(low, high):
    fit = copy.deepcopy(FIT)
    fit["i_int_by_n_a"] = {"10": low, "20": high}
    fit["i_prop_by_n_a"] = {"10": 10 * low, "20": 10 * high}
    fit["r_vbp_by_n_ohm"] = {"10": 3000.0, "20": 1500.0}
    plant = Plant(fit, 14)
    assert plant.i_int == pytest.approx(low + 0.4 * (high - low), rel=1e-9)
    assert plant.i_prop == pytest.approx(10 * (low + 0.4 * (high - low)), rel=1e-9)
    assert plant.tau == pytest.approx(2400.0 * fit["c_2_f"], rel=1e-9)


def test_single_pump_current_stands_without_values_at_n():
    fit = copy.deepcopy(FIT)
    for key in ("i_int_by_n_a", "i_prop_by_n_a", "r_vbp_by_n_ohm"):
        fit.pop(key, None)
    assert Plant(fit, 10).i_int == pytest.approx(fit["i_int_a"], rel=1e-12)


def test_garbled_current_at_n_fails():
    fit = copy.deepcopy(FIT)
    fit["i_int_by_n_a"] = {"10": -1e-6, "20": 6e-6}
    with pytest.raises(PlantError):
        Plant(fit, 12)

# ----------------------------------------------------------------------------
# vctl_mon, freeze and the clk_out log
# ----------------------------------------------------------------------------


def test_monitor_thresholds_and_offset():
    plant = Plant(FIT, 20)
    plant.vctl = 0.21
    assert plant.monitor() == (False, False)
    assert plant.monitor(0.025) == (False, True)
    plant.vctl = 0.19
    assert plant.monitor() == (False, True)
    assert plant.monitor(-0.025) == (False, False)
    plant.vctl = FIT["vdd"] - 0.19
    assert plant.monitor() == (True, False)
    assert plant.monitor(0.025) == (False, False)
    plant.vctl = FIT["vctl_hold_v"]
    assert plant.monitor(-0.025) == (False, False) == plant.monitor(0.025)


def test_freeze_holds_vctl_and_the_frequency():
    plant = Plant(FIT, 20, start_vctl=0.33)
    run(plant, 50, 6)
    held = plant.vctl
    for _ in range(100):
        plant.cycle(6, freeze=True, ref_edge=False)
    assert plant.vctl == held
    assert not plant.up and not plant.dn
    last = plant.frequency_log[-1]
    assert last[2] == pytest.approx(plant.ring_frequency(6, held), rel=1e-6)


def test_missing_reference_without_latch_pulls_vctl_to_the_slow_end():
    plant = Plant(FIT, 20, ref_latch=False)
    run(plant, 200, 6)
    before = plant.vctl
    for _ in range(10):
        plant.cycle(6, ref_edge=False)
    rise = plant.i_int * 10 * PERIOD / plant.c_1
    assert plant.dn and not plant.up
    assert plant.vctl - before == pytest.approx(rise, rel=0.15)


def test_missing_reference_latch_stops_dn_after_one_cycle():
    # dn runs from the first fb edge after the stop to the next, which the
    # slowing ring puts a little over one period later
    plant = Plant(FIT, 20)
    run(plant, 200, 6)
    before, stopped = plant.vctl, plant.time
    for _ in range(10):
        plant.cycle(6, ref_edge=False)
    rises = [time for time in plant.fb_rises if time > stopped - PERIOD / 2]
    assert len(rises) >= 9
    dn_on = rises[1] - rises[0]
    assert PERIOD < dn_on < 1.5 * PERIOD
    assert plant.latched and not plant.dn and not plant.up
    assert plant.vctl - before == pytest.approx(plant.i_int * dn_on / plant.c_1, rel=0.02)


def test_latch_eats_the_next_ref_edge_and_clears():
    plant = Plant(FIT, 20)
    run(plant, 200, 6)
    for _ in range(3):
        plant.cycle(6, ref_edge=False)
    assert plant.latched
    plant.cycle(6, span=1e-12)
    assert not plant.latched and not plant.up
    plant.cycle(6, freeze=True, ref_edge=False, ref_present=False)
    assert not plant.latched


def test_ref_edge_under_freeze_clears_the_latch():
    plant = Plant(FIT, 20)
    run(plant, 200, 6)
    for _ in range(3):
        plant.cycle(6, ref_edge=False)
    plant.cycle(6, freeze=True, ref_edge=False, ref_present=False)
    assert plant.latched
    plant.cycle(6, freeze=True, ref_edge=False, ref_present=True)
    assert not plant.latched


def quiet_divider():
    """A plant whose fb_clk edges are placed by hand: the ring's own toggle is out of reach."""
    plant = Plant(FIT, 20)
    plant.cycle(6, hold=True, div_rstb=False, en=False)
    plant.next_toggle = 1e12
    return plant


def test_lag_then_lead_gives_two_pulses_without_the_latch():
    # fb 20 ps after one ref edge and 20 ps before the next: two fb edges
    # between ref edges, each pulse ended by its own reset
    plant = quiet_divider()
    plant.pending = [(plant.time + 20e-12, 1), (plant.time + 2e-9, 0), (plant.time + PERIOD - 20e-12, 1)]
    plant.cycle(6)
    assert not plant.latched and plant.dn
    assert plant.phase_ok
    plant.cycle(6, span=1e-9)
    assert not plant.dn and not plant.latched

# ----------------------------------------------------------------------------
# lock_det
# ----------------------------------------------------------------------------


def lone_pulse(error):
    """phase_ok of a cycle whose fb edge trails the ref edge by error seconds."""
    plant = quiet_divider()
    plant.pending = [(plant.time + error, 1), (plant.time + 2e-9, 0)]
    plant.cycle(6)
    return plant.phase_ok


def leading_pulse(error):
    """phase_ok of the cycle whose ref edge trails an fb edge by error seconds."""
    plant = quiet_divider()
    plant.pending = [(plant.time + PERIOD - error, 1)]
    plant.cycle(6, ref_edge=False)
    plant.cycle(6)
    return plant.phase_ok


@pytest.mark.parametrize("verdict", [lone_pulse, leading_pulse])
def test_phase_ok_threshold_either_sign(verdict):
    assert verdict(10e-12)
    assert verdict(35e-12)
    assert not verdict(45e-12)
    assert not verdict(80e-12)


def test_phase_ok_low_with_dn_held_on():
    plant = Plant(FIT, 20, ref_latch=False)
    run(plant, 200, 6)
    assert plant.phase_ok
    plant.cycle(6, ref_edge=False)
    plant.cycle(6, ref_edge=False)
    assert not plant.phase_ok


def test_phase_ok_high_under_hold_and_in_lock():
    plant = Plant(FIT, 20, start_phase=7.0)
    run(plant, 16, 7, hold=True)
    assert plant.phase_ok
    run(plant, 600, 7)
    assert plant.phase_ok


def test_frequency_log_gives_the_table_under_hold():
    plant = Plant(FIT, 20)
    plant.cycle(3, hold=True, oe=False)
    plant.cycle(3, hold=True, span=1e-9)
    (start, stop, frequency, oe), (start_2, stop_2, frequency_2, oe_2) = plant.frequency_log
    assert stop - start == pytest.approx(PERIOD) and stop_2 - start_2 == pytest.approx(1e-9)
    assert frequency == pytest.approx(centre_frequency(3), rel=1e-9)
    assert frequency_2 == pytest.approx(centre_frequency(3), rel=1e-9)
    assert (oe, oe_2) == (False, True)
