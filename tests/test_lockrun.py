# ============================================================================
# test_lockrun.py        lock time measurement and one Icarus lock
# ============================================================================

import json
import math
from pathlib import Path

import numpy as np
import pytest

from bausel import lockrun
from bausel.lockrun import LockRunError, lock_time_from, settled_time
from bausel.plotdata import read_lock

CASES = Path(__file__).parent / "cases"
PERIOD = 4e-9
PS = 1e-12


def decay(amplitude, offset=0.0, count=400, constant=20):
    times = PERIOD * np.arange(count)
    return times, offset + amplitude * np.exp(-np.arange(count) / constant)

# ----------------------------------------------------------------------------
# Settling about the final mean
# ----------------------------------------------------------------------------
# 100 ps * exp(-k / 20) leaves +-10 ps last at k = 46 (20 ln 10 = 46.05).


def test_settled_known_answer():
    times, errors = decay(100 * PS)
    settled, mean = settled_time(times, errors)
    assert settled == pytest.approx(47 * PERIOD)
    assert abs(mean) < 1e-15


def test_settled_tracks_amplitude():
    times, errors = decay(200 * PS)
    settled, _ = settled_time(times, errors)
    assert settled == pytest.approx(math.ceil(20 * math.log(20)) * PERIOD)


def test_settled_about_a_static_offset():
    times, errors = decay(-100 * PS, offset=30 * PS)
    settled, mean = settled_time(times, errors)
    assert settled == pytest.approx(47 * PERIOD)
    assert mean == pytest.approx(30 * PS, rel=1e-6)


def test_lock_time_takes_the_later_event():
    times, errors = decay(100 * PS)
    late_lock = 80 * PERIOD
    total, locked, _ = lock_time_from(PERIOD, late_lock, times, errors)
    assert total == pytest.approx(79 * PERIOD)
    assert locked == pytest.approx(79 * PERIOD)
    total, locked, _ = lock_time_from(PERIOD, 10 * PERIOD, times, errors)
    assert total == pytest.approx(46 * PERIOD)
    assert locked == pytest.approx(9 * PERIOD)

# ----------------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------------


def test_never_locked_fails():
    times, errors = decay(100 * PS)
    with pytest.raises(LockRunError, match="never"):
        lock_time_from(0.0, None, times, errors)


def test_still_moving_at_the_end_fails():
    times, errors = decay(100 * PS)
    errors[-5] += 50 * PS
    with pytest.raises(LockRunError, match="last"):
        settled_time(times, errors)


def test_short_record_fails():
    times, errors = decay(100 * PS, count=60)
    with pytest.raises(LockRunError, match="too few"):
        settled_time(times, errors)


def test_garbled_record_fails():
    times, errors = decay(100 * PS)
    errors[10] = np.nan
    with pytest.raises(LockRunError, match="NaN"):
        settled_time(times, errors)
    with pytest.raises(LockRunError, match="matching"):
        settled_time(times, errors[:-1])
    with pytest.raises(LockRunError, match="increasing"):
        settled_time(times[::-1], decay(100 * PS)[1])


def test_missing_icarus_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    fit = json.loads((CASES / "band_table_tt.json").read_text())
    with pytest.raises(LockRunError, match="iverilog"):
        lockrun.lock_time(fit, 20, tmp_path / "run")

def recorded_lock(**changes):
    times, errors = decay(100 * PS)
    trace = [[time, 6, 0, 1, int(time >= 79 * PERIOD), 0.35, 5e9] for time in times]
    record = {"release_s": 0.0, "locked_s": 79 * PERIOD, "locked_falls": 0, "cal_fail": False, "band": 6,
              "oe_in_search": 0, "oe_at_end": True, "freeze_cycles": 0, "edge_s": list(times),
              "error_s": list(errors), "cycles": 400, "period_s": PERIOD, "trace": trace, "cpu_s": 0.1}
    record.update(changes)
    return record


@pytest.mark.parametrize("changes, message", [
    ({"freeze_cycles": 3}, "freeze"),
    ({"oe_in_search": 2}, "oe high in 2 search cycles"),
    ({"oe_at_end": False}, "low at the end"),
])
def test_freeze_or_oe_out_of_place_fails(monkeypatch, tmp_path, changes, message):
    monkeypatch.setattr(lockrun, "run_cocotb",
                        lambda *args, **kwargs: {"bausel.lockcase": recorded_lock(**changes)})
    with pytest.raises(LockRunError, match=message):
        lockrun.lock_time({"f_ref_hz": 250e6}, 20, tmp_path)


def test_clean_record_gives_the_later_event(monkeypatch, tmp_path):
    monkeypatch.setattr(lockrun, "run_cocotb", lambda *args, **kwargs: {"bausel.lockcase": recorded_lock()})
    assert lockrun.lock_time({"f_ref_hz": 250e6}, 20, tmp_path)["lock_time_ns"] == pytest.approx(79 * PERIOD * 1e9)
    assert (tmp_path / "lock_trace.json").is_file()


@pytest.mark.parametrize("trace", [[], [[0.0, 6, 0, 1, 0, 0.35]] * 3, [[0.0, 9, 0, 1, 0, 0.35, 5e9]] * 3])
def test_missing_or_garbled_trace_fails(monkeypatch, tmp_path, trace):
    monkeypatch.setattr(lockrun, "run_cocotb",
                        lambda *args, **kwargs: {"bausel.lockcase": recorded_lock(trace=trace)})
    with pytest.raises(LockRunError, match="lock trace"):
        lockrun.lock_time({"f_ref_hz": 250e6}, 20, tmp_path)

# ----------------------------------------------------------------------------
# One lock in Icarus
# ----------------------------------------------------------------------------


def test_lock_time_at_n20_on_the_tt_table(tmp_path):
    fit = json.loads((CASES / "band_table_tt.json").read_text())
    result = lockrun.lock_time(fit, 20, tmp_path / "run")
    assert result["band"] == fit["operating_points"]["20"]["band"]
    assert not result["cal_fail"]
    # The earliest lock the rules allow: 2 cycles of reset synchroniser, the
    # 135-cycle start and search, one entry cycle and four 32-cycle windows.
    earliest_ns = (2 + 135 + 1 + 4 * 32) * PERIOD * 1e9
    assert result["lock_time_ns"] == pytest.approx(earliest_ns, rel=0.10)
    assert result["locked_ns"] <= result["lock_time_ns"]
    assert abs(result["final_error_ps"]) < 1

    # trace: hold at the start, then the operating band at 5 GHz with oe and locked
    record = read_lock(tmp_path / "run" / "lock_trace.json")
    trace = record["trace"]
    assert record["n"] == 20 and record["lock_time_ns"] == pytest.approx(result["lock_time_ns"])
    assert trace["hold"][5] == 1 and trace["oe"][5] == 0
    assert trace["band"][-1] == result["band"]
    assert trace["hold"][-1] == 0 and trace["oe"][-1] == 1 and trace["locked"][-1] == 1
    assert trace["freq_hz"][-1] == pytest.approx(20 * 250e6, rel=1e-3)
    assert trace["vctl_v"][-1] == pytest.approx(fit["operating_points"]["20"]["vctl_v"], abs=0.02)
