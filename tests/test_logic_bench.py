# ============================================================================
# test_logic_bench.py    record queries and decoders of the logic bench
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "logic"))

import bench  # noqa: E402
from bausel.harness import Harness, number  # noqa: E402


class Record:
    """A harness with a made-up history and no simulator."""

    def __init__(self, levels):
        self.harness = Harness(dut=None)
        self.harness.history = [{"cycle": cycle, "locked": level} for cycle, level in enumerate(levels)]


def test_rises_and_falls_in_order():
    harness = Record("0011100110").harness
    assert harness.rise_cycles("locked") == [2, 7]
    assert harness.fall_cycles("locked") == [5, 9]
    assert harness.rise_cycles("locked", start=3) == [7]


def test_unknown_levels_are_no_edges():
    harness = Record("0x1z10").harness
    assert harness.rise_cycles("locked") == []
    assert harness.fall_cycles("locked") == [5]


def test_status_decode_each_field():
    assert bench.status_fields(0x01) == dict(locked=1, cal_done=0, cal_fail=0, band=0, bad_write=0,
                                             ref_lost=0)
    assert bench.status_fields(0x02)["cal_done"] == 1
    assert bench.status_fields(0x04)["cal_fail"] == 1
    assert bench.status_fields(0x30)["band"] == 6
    assert bench.status_fields(0x40) == dict(locked=0, cal_done=0, cal_fail=0, band=0, bad_write=1,
                                             ref_lost=0)
    assert bench.status_fields(0x80)["ref_lost"] == 1


def test_first_after_picks_the_next_cycle():
    assert bench.first_after([3, 9, 20], 4) == 9
    assert bench.first_after([3, 9, 20], 21) is None


def test_short_of_reach_counts_the_proportional_path():
    import json
    fit = json.loads((Path(__file__).parent / "cases" / "band_table_tt.json").read_text())
    scale = bench.scale_short_of(fit, 20, 7, 0.01)
    top = max(fit["bands"][7]["freq_hz"])
    reach = scale * top + bench.proportional_reach(fit, 20)
    assert reach * 1.01 == pytest.approx(5e9, rel=1e-9)
    assert bench.proportional_reach(fit, 20) == pytest.approx(
        fit["k_p_cycles_per_c"]["20"] * fit["i_prop_by_n_a"]["20"], rel=1e-9)


class Handle:
    def __init__(self, text):
        self.value = text
        self._name = "rdata"


def test_number_rejects_unknown_bits():
    assert number(Handle("00100000")) == 32
    with pytest.raises(ValueError, match="unknown"):
        number(Handle("0010x000"))


def history(bands, holds):
    return [{"cycle": cycle, "band": band, "hold": hold} for cycle, (band, hold) in enumerate(zip(bands, holds))]


def test_release_gap_counts_from_the_last_band_change():
    harness = Harness(dut=None)
    harness.history = history(["100", "110", "110", "111", "111", "111", "111", "111"],
                              ["1", "1", "1", "1", "1", "1", "0", "0"])
    assert bench.release_gaps(harness) == [3]
    harness.history = history(["100", "100", "100"], ["1", "0", "0"])
    assert bench.release_gaps(harness) == []


class LoggedPlant:
    def __init__(self, log):
        self.frequency_log = log


def test_max_frequency_picks_the_highest_step_inside_in_either_order():
    log = [(0.0, 1.0, 5.0e9, True), (1.0, 2.0, 5.1e9, True), (2.0, 3.0, 4.9e9, True), (3.0, 4.0, 9e9, True)]
    assert bench.max_frequency(LoggedPlant(log), 0.0, 3.0) == (5.1e9, 1.0)
    assert bench.max_frequency(LoggedPlant(log[::-1]), 0.0, 3.0) == (5.1e9, 1.0)
    assert bench.max_frequency(LoggedPlant(log), 0.0, 4.0) == (9e9, 3.0)
    with pytest.raises(ValueError, match="no plant step"):
        bench.max_frequency(LoggedPlant(log), 5.0, 6.0)


def test_short_locks_pairs_each_lock_with_its_loss():
    harness = Record("0011100110").harness
    assert bench.short_locks(harness, 0) == [(2, 5), (7, 9)]
    harness = Record("0011").harness
    assert bench.short_locks(harness, 0) == [(2, None)]


class PhasePlant:
    """Feedback edges with a given error at each reference edge of a 4 ns grid."""

    def __init__(self, errors):
        self.f_ref = 250e6
        self.references = np.arange(len(errors)) * 4e-9
        self.errors = np.asarray(errors, dtype=float)

    def phase_errors(self):
        return self.references, self.errors


def timed_record(cycles):
    harness = Harness(dut=None)
    harness.history = [{"cycle": cycle, "time_ps": cycle * 4000} for cycle in range(cycles)]
    return harness


def test_phase_before_reads_the_cycles_that_the_lock_saw():
    errors = [300e-12] * 10 + [20e-12] * 16 + [90e-12] * 4
    harness = timed_record(len(errors))
    rise = 10 + bench.PHASE_CYCLES - 1 + bench.PHASE_LAG
    assert bench.phase_before(harness, PhasePlant(errors), rise) == pytest.approx(20e-12)
    assert bench.phase_before(harness, PhasePlant(errors), rise - 1) == pytest.approx(300e-12)
    negative = [-error for error in errors]
    assert bench.phase_before(harness, PhasePlant(negative), rise - 1) == pytest.approx(300e-12)
    assert bench.phase_before(harness, PhasePlant(errors), 5) is None


def test_held_frequency_skips_the_settling_and_the_return():
    log = [(0.0, 1e-9, 2.6e9, True), (60e-9, 61e-9, 2.45e9, True), (70e-9, 71e-9, 2.47e9, True),
           (200e-9, 201e-9, 2.52e9, True)]
    assert bench.held_frequency(LoggedPlant(log), 0, 100_000) == [2.45e9, 2.47e9]
    assert bench.held_frequency(LoggedPlant(log), 0, 10_000) == []


class Pin:
    def __init__(self):
        self.value = None


class MonitorDut:
    def __init__(self):
        self.vctl_hi, self.vctl_lo, self.phase_ok = Pin(), Pin(), Pin()


class MonitorPlant:
    def __init__(self, vctl, phase_ok):
        self.vctl = vctl
        self.phase_ok = phase_ok

    def monitor(self, offset=0.0):
        return self.vctl > 0.5 + offset, self.vctl < 0.2 + offset


def test_monitor_and_lock_det_pins_follow_the_plant():
    for vctl, phase_ok, expect in ((0.1, True, (0, 1, 1)), (0.6, False, (1, 0, 0)), (0.3, False, (0, 0, 0))):
        dut = MonitorDut()
        harness = Harness(dut, MonitorPlant(vctl, phase_ok))
        harness._drive_monitor()
        assert (dut.vctl_hi.value, dut.vctl_lo.value, dut.phase_ok.value) == expect
