# ============================================================================
# test_vctl_mon.py       vctl_mon thresholds, kickback, leakage and sizes
# ============================================================================

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import vctl_mon  # noqa: E402
from bausel.measure import MeasurementError  # noqa: E402

VDD    = 0.7
PERIOD = 4e-9
PS     = 1e-12

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
# Edges are 20 ps linear ramps, sampled every 5 ps.


def clock(cycles, start=PERIOD):
    t = np.arange(0.0, start + cycles * PERIOD, 5 * PS)
    phase = np.mod(t - start, PERIOD)
    v = np.where(phase < PERIOD / 2, VDD, 0.0)
    v = np.where(t < start, 0.0, v)
    rises = start + PERIOD * np.arange(cycles)
    return t, v, rises


def held(t, rises, levels, delay=100 * PS):
    """An output that takes levels[k] delay after rise k and holds it."""
    v = np.zeros_like(t)
    for rise, level in zip(rises, levels):
        v = np.where(t >= rise + delay, VDD if level else 0.0, v)
    return v

# ----------------------------------------------------------------------------
# Edges and held levels
# ----------------------------------------------------------------------------


def test_rising_edges_at_mid_supply():
    t, v, rises = clock(6)
    found = vctl_mon.rising_edges(t, v, VDD)
    assert found.size == 6
    assert np.allclose(found, rises, atol=5 * PS)


def test_one_edge_fails():
    t, v, _ = clock(1)
    with pytest.raises(MeasurementError):
        vctl_mon.rising_edges(t, v, VDD)


def test_held_levels_read_each_cycle():
    t, clk, rises = clock(6)
    levels = [True, True, False, True, False, False]
    out = held(t, rises, levels)
    assert list(vctl_mon.held_levels(t, out, rises, VDD, "lo")) == levels[:-1]


def test_output_moving_mid_cycle_fails():
    t, clk, rises = clock(6)
    out = held(t, rises, [True, False, False, False, False, False])
    out = np.where(t > rises[3] + PERIOD / 3, VDD, out)
    with pytest.raises(MeasurementError, match="not within"):
        vctl_mon.held_levels(t, out, rises, VDD, "hi")


def test_output_between_rails_fails():
    t, clk, rises = clock(6)
    out = held(t, rises, [True] * 6)
    out = np.where(t > rises[2] + 200 * PS, 0.6 * VDD, out)
    with pytest.raises(MeasurementError, match="not a logic level"):
        vctl_mon.held_levels(t, out, rises, VDD, "hi")


def test_output_drooping_late_in_the_cycle_fails():
    t, clk, rises = clock(6)
    out = held(t, rises, [True] * 6)
    late = (t > rises[3] + 0.7 * PERIOD) & (t < rises[4])
    out = np.where(late, 0.8 * VDD, out)
    with pytest.raises(MeasurementError, match="not a logic level"):
        vctl_mon.held_levels(t, out, rises, VDD, "hi")


def test_garbled_output_fails():
    t, clk, rises = clock(6)
    out = held(t, rises, [True] * 6)
    out[40] = np.nan
    with pytest.raises(MeasurementError):
        vctl_mon.held_levels(t, out, rises, VDD, "lo")
    with pytest.raises(MeasurementError):
        vctl_mon.held_levels(t, out[:-3], rises, VDD, "lo")

# ----------------------------------------------------------------------------
# Thresholds
# ----------------------------------------------------------------------------
# vctl rises 2.5 mV a cycle, so a threshold reads to within 1.25 mV.


def ramp(start, stop, step=2.5e-3):
    return np.arange(start, stop, step)


def test_lo_threshold_known_answer():
    vctl = ramp(0.172, 0.228)
    value, half = vctl_mon.threshold(vctl, vctl < 0.2071, set_below=True)
    assert value == pytest.approx(0.2071, abs=1.25e-3)
    assert half == pytest.approx(1.25e-3)


def test_hi_threshold_known_answer():
    vctl = ramp(0.472, 0.528)
    value, half = vctl_mon.threshold(vctl, vctl > 0.4863, set_below=False)
    assert value == pytest.approx(0.4863, abs=1.25e-3)


def test_flag_of_the_wrong_sense_fails():
    vctl = ramp(0.472, 0.528)
    with pytest.raises(MeasurementError, match="did not pass"):
        vctl_mon.threshold(vctl, vctl > 0.4863, set_below=True)


def test_ramp_that_misses_the_threshold_fails():
    vctl = ramp(0.172, 0.228)
    with pytest.raises(MeasurementError, match="did not pass"):
        vctl_mon.threshold(vctl, vctl < 0.25, set_below=True)


def test_chattering_flag_fails():
    vctl = ramp(0.172, 0.228)
    flags = vctl < 0.2
    flags[flags.size - 3] = True
    with pytest.raises(MeasurementError, match="changes 3 times"):
        vctl_mon.threshold(vctl, flags, set_below=True)


def test_falling_vctl_across_the_threshold_fails():
    vctl = ramp(0.172, 0.228)
    flags = vctl < 0.2
    change = int(np.flatnonzero(~flags)[0])
    vctl[change] = vctl[change - 1] - 1e-3
    with pytest.raises(MeasurementError, match="falls"):
        vctl_mon.threshold(vctl, flags, set_below=True)


def test_coarse_step_across_the_threshold_fails():
    vctl = ramp(0.172, 0.228, 7e-3)
    with pytest.raises(MeasurementError, match="steps by"):
        vctl_mon.threshold(vctl, vctl < 0.2, set_below=True)


@pytest.mark.parametrize("flags", [np.ones(5), [True, True, False], np.array([], dtype=bool)])
def test_garbled_flags_fail(flags):
    vctl = ramp(0.172, 0.228)[:5]
    with pytest.raises(MeasurementError):
        vctl_mon.threshold(vctl, flags, set_below=True)


def test_nan_vctl_fails():
    vctl = ramp(0.172, 0.228)
    flags = vctl < 0.2
    vctl[2] = np.nan
    with pytest.raises(MeasurementError):
        vctl_mon.threshold(vctl, flags, set_below=True)

# ----------------------------------------------------------------------------
# Worst over the seeds
# ----------------------------------------------------------------------------


def errors(values):
    return {seed: value for seed, value in zip(vctl_mon.SEEDS, values)}


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_seed_in_either_order(reverse):
    values = [(1e-3 * k, 1.25e-3) for k in range(16)]
    values[4] = (-0.019, 1.25e-3)
    if reverse:
        values = values[::-1]
    bound, seed = vctl_mon.worst_error(errors(values))
    assert bound == pytest.approx(0.02025)
    assert seed == (12 if reverse else 5)


def test_negative_error_counts_by_magnitude():
    values = [(0.003, 1e-3)] * 16
    values[7] = (-0.004, 1e-3)
    bound, seed = vctl_mon.worst_error(errors(values))
    assert bound == pytest.approx(0.005)
    assert seed == 8


def test_missing_seed_fails():
    table = errors([(0.001, 1e-3)] * 16)
    del table[9]
    with pytest.raises(MeasurementError, match="seeds"):
        vctl_mon.worst_error(table)


@pytest.mark.parametrize("entry", [None, (np.nan, 1e-3), (0.001, -1e-3), ("x", 1e-3)])
def test_garbled_entry_fails(entry):
    table = errors([(0.001, 1e-3)] * 16)
    table[3] = entry
    with pytest.raises(MeasurementError):
        vctl_mon.worst_error(table)

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------


def test_ramp_crosses_both_windows_slowly():
    points = vctl_mon.ramp_points(0.665)
    times = np.array([time for time, _ in points])
    levels = np.array([level for _, level in points])
    assert np.all(np.diff(times) > 0) and np.all(np.diff(levels) >= 0)
    assert levels[0] < 0.2 - 0.025 and levels[-1] > 0.465 + 0.025
    slopes = np.diff(levels) / np.diff(times) * PERIOD
    for target in (0.2, 0.465):
        segment = int(np.flatnonzero((levels[:-1] < target) & (levels[1:] > target))[0])
        assert slopes[segment] == pytest.approx(vctl_mon.RAMP_STEP)


def test_low_supply_leaves_no_room():
    with pytest.raises(MeasurementError):
        vctl_mon.ramp_points(0.45)


def test_guard_points_leave_the_ramp_unchanged():
    points = vctl_mon.ramp_points(VDD)
    loss = 61.93e-9
    guarded = vctl_mon.guarded(points, [loss])
    times = np.array([time for time, _ in guarded])
    levels = np.array([level for _, level in guarded])
    assert np.all(np.diff(times) > 0)
    inside = (times > loss - vctl_mon.LOST_BEFORE) & (times < loss + vctl_mon.LOST_AFTER)
    assert np.max(np.diff(times[inside])) <= vctl_mon.GUARD_STEP * 1.001
    original = np.array(points)
    assert np.allclose(levels, np.interp(times, original[:, 0], original[:, 1]), atol=1e-12)
    assert vctl_mon.guarded(points, []) == [(float(a), float(b)) for a, b in points]


def test_lost_time_is_read_from_the_log():
    log = ("doAnalyses: TRAN:  Timestep too small; time = 6.19303e-08, timestep = 3.75e-23: "
           "trouble with node \"supply_l\"")
    assert vctl_mon.lost_time(log) == pytest.approx(61.9303e-9)
    assert vctl_mon.lost_time("Timestep too small; initial timepoint: trouble") is None
    assert vctl_mon.lost_time("") is None


def test_clock_source_guards_each_edge():
    lines = vctl_mon.clock_source(VDD, 3 * PERIOD)
    assert lines[1].split()[-1] == "50"
    values = [float(x) for x in lines[0][lines[0].index("(") + 1:-1].split()]
    times = np.array(values[0::2])
    assert np.all(np.diff(times) > 0)
    assert times.size == 1 + 4 * (2 + vctl_mon.GUARD_POINTS)

# ----------------------------------------------------------------------------
# Kickback and leakage
# ----------------------------------------------------------------------------


def test_charge_swing_of_known_pulses():
    t = np.arange(0.0, 8e-9, 1 * PS)
    current = np.full_like(t, -3e-12)
    current[(t > 1e-9) & (t < 1.01e-9)] += 2e-6
    current[(t > 3e-9) & (t < 3.01e-9)] -= 2e-6
    swing = vctl_mon.charge_swing(t, current, 0.5e-9, 4.5e-9)
    assert swing == pytest.approx(2e-17, rel=0.05)


def test_charge_swing_window_outside_fails():
    t = np.arange(0.0, 8e-9, 1 * PS)
    with pytest.raises(MeasurementError):
        vctl_mon.charge_swing(t, np.zeros_like(t), 1e-9, 9e-9)


def test_leakage_less_the_shunts():
    t = np.arange(0.0, 8e-9, 1 * PS)
    shunted = np.full_like(t, 0.4)
    current = np.full_like(t, -(7e-12 + 0.4 / 1e10))
    leak = vctl_mon.pin_leakage(t, current, shunted, 1e-9, 7e-9, shunt=1e10)
    assert leak == pytest.approx(7e-12, rel=1e-6)
    sourced = vctl_mon.pin_leakage(t, -current - 2 * 0.4 / 1e10, shunted, 1e-9, 7e-9, shunt=1e10)
    assert sourced == pytest.approx(-7e-12, rel=1e-6)


def test_garbled_leakage_input_fails():
    t = np.arange(0.0, 8e-9, 1 * PS)
    with pytest.raises(MeasurementError):
        vctl_mon.pin_leakage(t, np.zeros(5), np.zeros_like(t), 1e-9, 7e-9)

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

CELL   = ROOT / "cells" / "vctl_mon.sch"
DEVICE = re.compile(r"\{name=(\w+) model=(\w+) l=(\w+) nfin=(\d+)\}")


@pytest.fixture(scope="module")
def devices():
    return {name: (model, length, int(fins))
            for name, model, length, fins in DEVICE.findall(CELL.read_text())}


def test_ports_in_order():
    pins = re.findall(r"\{(?:i|o|io)pin\.sym\} .*?lab=(\w+)\}", CELL.read_text())
    assert pins == ["vctl", "clk", "hi", "lo", "vdd", "vss"]


def test_every_gate_is_20_nm(devices):
    assert devices and all(length == "20n" for _, length, _ in devices.values())


def test_dynamic_nodes_are_nets_of_the_cell():
    nets = set(re.findall(r"lab=(\w+)\}", CELL.read_text()))
    assert set(vctl_mon.DYNAMIC) <= nets
    line = vctl_mon.dynamic_start()
    assert line.startswith(".ic ") and line.count("={vdd}") == len(vctl_mon.DYNAMIC)


@pytest.mark.parametrize("side, diode, stage, tail, load", [
    ("hi", "MPH3", "MPH5", "MNHT", "MNH6"),
    ("lo", "MNL3", "MNL5", "MPLT", "MPL6"),
])
def test_second_stage_balances(devices, side, diode, stage, tail, load):
    """The second stage carries its share of the tail at balance, as its load sinks."""
    def fins(prefix, count):
        values = {devices[f"{prefix}_{k}"][2] for k in range(1, count + 1)}
        assert len(values) == 1, f"{prefix} stack halves differ on the {side} side"
        return values.pop()
    share = fins(stage, 2) / fins(diode, 2) / 2
    assert share == pytest.approx(fins(load, 4) / fins(tail, 4))
