# ============================================================================
# bench.py               self-checking sequencer cases around the plant
# ============================================================================

import json
import os
import time
import traceback

import cocotb

from bausel.harness import (ADDR_BAND, ADDR_COUNT, ADDR_CTRL, ADDR_STATUS, Harness,
                            make_plant)
from bausel.lockrun import LockRunError, lock_time_from
from bausel.plant import PHASE_LIMIT, bias_at, k_p_at

RESET_CYCLES   = 4
WRITE_CYCLE    = 8
LOCK_BUDGET    = 500
SEARCH_CYCLES  = 135
RESET_SYNC     = 2
LOCK_WINDOW    = 32
RELEASE_HOLD   = 8
RAIL_BUDGET    = 250
FREEZE_CYCLES  = 32
HELD_LIMIT     = 0.015
HELD_SETTLE_S  = 50e-9
PHASE_CYCLES   = 16
MONITOR_OFFSETS = {"m25": -0.025, "0": 0.0, "p25": 0.025}

# locked at cycle E saw phase_ok of cycles E - 19 to E - 4, through two
# synchroniser flip-flops and the run counter.
PHASE_LAG      = 4

# Plant options for every case, such as the pfd without its missing-reference
# latch, set from the bench's command line.
PLANT_OPTIONS  = {}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------


class Case:
    def __init__(self, name):
        self.name = name
        self.checks = []
        self.notes = []

    def check(self, label, passed, detail=""):
        self.checks.append((label, bool(passed), str(detail)))

    def note(self, text):
        self.notes.append(text)


def status_fields(value):
    return {"locked": value & 1, "cal_done": value >> 1 & 1, "cal_fail": value >> 2 & 1,
            "band": value >> 3 & 7, "bad_write": value >> 6 & 1, "ref_lost": value >> 7 & 1}


def target_hz(fit, n):
    return n * fit["f_ref_hz"]


def band_reach(fit, band, scale=1.0):
    entry = next(item for item in fit["bands"] if item["band"] == band)
    return scale * min(entry["freq_hz"]), scale * max(entry["freq_hz"])


async def start(dut, fit, n, seed=1, fb_mode="plant", fb_period_ps=None, monitor_offset=0.0,
                fb_after_clk=False, **options):
    plant = make_plant(fit, n, seed=seed, **{**PLANT_OPTIONS, **options}) if fb_mode == "plant" else None
    harness = Harness(dut, plant, fb_mode=fb_mode, fb_period_ps=fb_period_ps,
                      monitor_offset=monitor_offset, fb_after_clk=fb_after_clk)
    await harness.start()
    harness.reset(RESET_CYCLES)
    await harness.run(WRITE_CYCLE)
    if n != 20:
        harness.write(ADDR_CTRL, (n // 2) << 4 | 0x3)
    return harness, plant


def common_checks(case, harness):
    case.check("p_sel moves only under hold", harness.psel_changes_unheld == 0,
               f"{harness.psel_changes_unheld} changes")
    case.check("no unknown output after reset", harness.unknown_cycles == 0,
               f"{harness.unknown_cycles} cycles")
    since = harness.release_cycle or 0
    states = [state for state in harness.history[since:] if state["known"]]
    searching = [state["cycle"] for state in states if state["hold"] == "1" and state["oe"] != "0"]
    case.check("oe low whenever hold is asserted", not searching, searching[:3])
    unlit = [state["cycle"] for state in states if state["locked"] == "1" and state["oe"] != "1"]
    case.check("oe high whenever locked", not unlit, unlit[:3])
    early = [gap for gap in release_gaps(harness) if gap < RELEASE_HOLD]
    case.check(f"hold falls {RELEASE_HOLD} or more cycles after the last band change", not early, early[:3])


def release_gaps(harness):
    """Cycles from the last band change to each fall of hold."""
    gaps = []
    changed = None
    for before, after in zip(harness.history, harness.history[1:]):
        if before["band"] != after["band"]:
            changed = after["cycle"]
        if before["hold"] == "1" and after["hold"] == "0" and changed is not None:
            gaps.append(after["cycle"] - changed)
    return gaps


def max_frequency(plant, begin_s, end_s):
    """Highest clk_out frequency over the plant's steps inside begin_s to end_s, and its step's start."""
    inside = [(frequency, start) for start, stop, frequency, _ in plant.frequency_log
              if start >= begin_s - 1e-15 and stop <= end_s + 1e-15]
    if not inside:
        raise ValueError("no plant step between the two times")
    return max(inside)


def phase_before(harness, plant, rise):
    """Largest |phase error| of the reference cycles whose phase_ok the rise of locked saw."""
    first = rise - PHASE_LAG - PHASE_CYCLES + 1
    if first < 0:
        return None
    begin = harness.history[first]["time_ps"] * 1e-12
    end = harness.history[rise - PHASE_LAG]["time_ps"] * 1e-12
    references, errors = plant.phase_errors()
    period = 1 / plant.f_ref
    inside = (references >= begin - period / 4) & (references <= end + period / 4)
    if not inside.any():
        return None
    return float(abs(errors[inside]).max())


def held_frequency(plant, freeze_ps, end_ps):
    """clk_out frequency of each plant step from HELD_SETTLE_S after freeze to end_ps.

    The wait lets pump_prop's offset on vbp decay with R C_2 once freeze has
    stopped the pfd.
    """
    begin = freeze_ps * 1e-12 + HELD_SETTLE_S
    end = end_ps * 1e-12
    return [frequency for start, stop, frequency, _ in plant.frequency_log
            if start >= begin - 1e-15 and stop <= end + 1e-15]


def first_after(cycles, start):
    later = [cycle for cycle in cycles if cycle >= start]
    return later[0] if later else None


def lock_checks(case, harness, plant, fit, n, since, label=""):
    """Lock reached within 2 us of since and held, with a count of 32."""
    rise = first_after(harness.rise_cycles("locked"), since)
    case.check(f"locked{label} within {LOCK_BUDGET} cycles", rise is not None and rise - since <= LOCK_BUDGET,
               f"rose at {rise - since if rise is not None else None} cycles")
    if rise is not None:
        falls = [cycle for cycle in harness.fall_cycles("locked") if cycle > rise]
        case.check(f"locked{label} held", not falls, f"fell at {falls[:3]}")
        worst = phase_before(harness, plant, rise)
        case.check(f"phase error{label} within {PHASE_LIMIT * 1e12:.0f} ps over the {PHASE_CYCLES} cycles "
                   "before the lock", worst is not None and worst <= PHASE_LIMIT,
                   f"{worst * 1e12:.1f} ps" if worst is not None else "no fb edge")
    last = harness.history[-1]
    case.check(f"cal_fail low{label}", last["cal_fail"] == "0")
    band = int(last["band"], 2)
    low, high = band_reach(fit, band, plant.band_scale[band])
    case.check(f"band {band} reaches the target{label}", low <= target_hz(fit, n) <= high,
               f"{low / 1e9:.3f} to {high / 1e9:.3f} GHz")
    return rise


def settle_checks(case, harness, plant, since_ps):
    """Lock time from reset release, the spec's 2 us included."""
    references, errors = plant.phase_errors()
    try:
        total, locked, mean = lock_time_from(
            since_ps * 1e-12,
            next((state["time_ps"] * 1e-12 for state in harness.history[1:]
                  if state["locked"] == "1"), None),
            plant.fb_rises, errors)
    except LockRunError as error:
        case.check("phase error settles", False, str(error))
        return None
    case.check("lock time at most 2 us", total <= 2e-6, f"{total * 1e9:.0f} ns")
    case.check("final phase error within 10 ps", abs(mean) <= 10e-12, f"{mean * 1e12:.2f} ps")
    return total

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------


async def case_lock(dut, case, fit, n):
    harness, plant = await start(dut, fit, n)
    await harness.run(1200)
    rise = lock_checks(case, harness, plant, fit, n, harness.release_cycle)
    total = settle_checks(case, harness, plant, harness.release_ps)
    count = await harness.read(ADDR_COUNT)
    case.check("COUNT reads 32 in lock", count == 32, count)
    status = status_fields(await harness.read(ADDR_STATUS))
    case.check("STATUS agrees with the ports",
               status["locked"] == 1 and status["cal_done"] == 1 and status["cal_fail"] == 0
               and status["band"] == int(harness.history[-1]["band"], 2) and status["bad_write"] == 0,
               status)
    band = int(harness.history[-1]["band"], 2)
    since = harness.release_cycle + RESET_SYNC if n == 20 else WRITE_CYCLE + 1
    release = first_after(harness.fall_cycles("hold"), since)
    case.check(f"hold released {SEARCH_CYCLES} cycles after the start",
               release is not None and release - since == SEARCH_CYCLES,
               f"{release - since if release is not None else None}")
    case.note(f"band {band}")
    if rise is not None:
        case.note(f"locked at {(rise - harness.release_cycle) * 4} ns")
    if total is not None:
        case.note(f"lock time {total * 1e9:.0f} ns")
    return harness


async def case_reach(dut, case, fit, n, scale, offset):
    """Band 7 scaled so that the target sits just inside its reach, with the monitor offset."""
    harness, plant = await start(dut, fit, n, scale=scale, monitor_offset=offset)
    await harness.run(750)
    rise = lock_checks(case, harness, plant, fit, n, harness.release_cycle)
    total = settle_checks(case, harness, plant, harness.release_ps)
    band = int(harness.history[-1]["band"], 2)
    case.check("band 7 chosen", band == 7, band)
    case.note(f"band {band}, vctl {plant.vctl:.3f} V, thresholds moved {offset * 1e3:+.0f} mV")
    if rise is not None:
        case.note(f"locked at {(rise - harness.release_cycle) * 4} ns")
    if total is not None:
        case.note(f"lock time {total * 1e9:.0f} ns")
    return harness


def short_locks(harness, since):
    """(lock, loss) pairs from since on, the loss None while still locked."""
    rises = harness.rise_cycles("locked", since)
    falls = harness.fall_cycles("locked", since)
    return [(rise, first_after(falls, rise)) for rise in rises]


async def case_fail(dut, case, fit, n, scale, cycles, expect_band=7, budget=RAIL_BUDGET, held_lock=False):
    """Target beyond band 7's reach: released, vctl rails low, cal_fail.

    With held_lock the proportional path may hold the target after the
    integral path has left the table, until vctl drifts past vctl_mon's
    threshold at the proportional path's duty, so a lock is allowed as long
    as the rail ends it with cal_fail.
    """
    harness, plant = await start(dut, fit, n, scale=scale)
    await harness.run(cycles)
    since = harness.release_cycle + RESET_SYNC if n == 20 else WRITE_CYCLE + 1
    release = first_after(harness.fall_cycles("hold"), since)
    fail = first_after(harness.rise_cycles("cal_fail"), since)
    case.check(f"hold released {SEARCH_CYCLES} cycles after the start",
               release is not None and release - since == SEARCH_CYCLES,
               f"{release - since if release is not None else None}")
    case.check(f"cal_fail within {budget} cycles of the release",
               release is not None and fail is not None and 0 < fail - release <= budget,
               f"{fail - release if fail is not None and release is not None else None} cycles")
    locks = short_locks(harness, since)
    if held_lock:
        case.check("every lock ended by the rail, with cal_fail",
                   all(loss is not None for _, loss in locks)
                   and (not locks or (fail is not None and abs(fail - locks[-1][1]) <= 1)), locks)
        if locks:
            case.note(f"held by pump_prop for {', '.join(str((loss - rise) * 4) for rise, loss in locks if loss)} ns")
    else:
        case.check("never locked", not locks, locks)
    last = harness.history[-1]
    case.check("cal_fail held with hold asserted", last["cal_fail"] == "1" and last["hold"] == "1")
    case.check(f"band {expect_band} at the end", int(last["band"], 2) == expect_band, int(last["band"], 2))
    status = status_fields(await harness.read(ADDR_STATUS))
    case.check("STATUS shows cal_fail", status["cal_fail"] == 1 and status["locked"] == 0, status)
    if fail is not None and release is not None:
        case.note(f"cal_fail {(fail - release) * 4} ns after the release")
    return harness


async def case_phase_short(dut, case, fit, n, margin, cycles=800):
    """Target just beyond band 7's table top, inside pump_prop's reach.

    pump_prop holds the frequency with a standing phase error while the
    integrator creeps toward vctl_mon's threshold, so the count test passes
    and only the phase test can refuse the lock. The 2 us timer then sets
    cal_fail.
    """
    scale = target_hz(fit, n) / (1 + margin) / band_reach(fit, 7)[1]
    harness, plant = await start(dut, fit, n, scale=scale)
    vctl = {}

    async def record(harness, state):
        vctl[state["cycle"]] = plant.vctl

    await harness.run(cycles, record)
    since = harness.release_cycle + RESET_SYNC if n == 20 else WRITE_CYCLE + 1
    release = first_after(harness.fall_cycles("hold"), since)
    fail = first_after(harness.rise_cycles("cal_fail"), since)
    case.check("never locked", not harness.rise_cycles("locked", since), harness.rise_cycles("locked", since)[:3])
    case.check("oe never high", all(state["oe"] == "0" for state in harness.history[since:]))
    case.check(f"cal_fail {LOCK_BUDGET} cycles after the release",
               release is not None and fail is not None and fail - release == LOCK_BUDGET,
               f"{fail - release if fail is not None and release is not None else None} cycles")
    last = harness.history[-1]
    case.check("cal_fail held with hold asserted, band 7",
               last["cal_fail"] == "1" and last["hold"] == "1" and int(last["band"], 2) == 7, last)

    # The case stands only if the loop sat on frequency with the error beyond the limit
    if fail is not None and release is not None:
        begin = harness.history[fail - 4 * LOCK_WINDOW]["time_ps"] * 1e-12
        end = harness.history[fail]["time_ps"] * 1e-12
        rises = [time for time in plant.fb_rises if begin <= time < end]
        references, errors = plant.phase_errors()
        inside = (references >= begin) & (references < end)
        spread = abs(errors[inside])
        case.check("on frequency before cal_fail", abs(len(rises) - 4 * LOCK_WINDOW) <= 1,
                   f"{len(rises)} fb_clk rises in {4 * LOCK_WINDOW} cycles")
        case.check(f"phase error beyond {PHASE_LIMIT * 1e12:.0f} ps before cal_fail",
                   spread.size > 0 and spread.min() > PHASE_LIMIT,
                   f"{spread.min() * 1e12:.0f} to {spread.max() * 1e12:.0f} ps" if spread.size else "no edge")
        if spread.size:
            case.note(f"held by pump_prop with {spread.min() * 1e12:.0f} to {spread.max() * 1e12:.0f} ps of "
                      f"error at vctl {vctl.get(fail - 1, float('nan')):.4f} V, cal_fail {(fail - release) * 4} ns after the release")
    return harness


async def case_phase_dropout(dut, case, fit):
    """phase_ok forced low for one reference cycle just inside, then just outside, the 16 that a lock sees.

    A lock seen at cycle E takes phase_ok of cycles E - 19 to E - 4, so a
    drop at E - 19 must put the lock off to the next window end, with the
    count's sum kept, and a drop at E - 20 must leave it at E.
    """
    harness, plant = await start(dut, fit, 20)
    await harness.run(700)
    rise = first_after(harness.rise_cycles("locked"), harness.release_cycle)
    case.check("undisturbed lock", rise is not None, rise)
    if rise is None:
        return harness
    for offset, expect in ((PHASE_LAG + PHASE_CYCLES - 1, rise + LOCK_WINDOW),
                           (PHASE_LAG + PHASE_CYCLES, rise)):
        dropped = rise - offset

        async def drop(harness, state):
            if state["cycle"] == dropped:
                harness.dut.phase_ok.value = 0

        harness, plant = await start(dut, fit, 20)
        await harness.run(700, drop)
        again = first_after(harness.rise_cycles("locked"), harness.release_cycle)
        case.check(f"phase_ok low at E - {offset}: lock at {expect - rise:+d} cycles", again == expect,
                   f"{again - rise if again is not None else None} cycles")
    case.note(f"undisturbed lock at cycle {rise}")
    return harness


async def case_fb(dut, case, fit, mode, period_ps, expect_count, expect_band):
    """fb_clk from a source of its own, vctl_mon quiet: the 2 us timer ends the attempt."""
    harness, _ = await start(dut, fit, 20, fb_mode=mode, fb_period_ps=period_ps)
    await harness.run(SEARCH_CYCLES + 8)
    count = await harness.read(ADDR_COUNT)
    case.check(f"COUNT reads {expect_count}", count == expect_count, count)
    await harness.run(LOCK_BUDGET + 40)
    last = harness.history[-1]
    release = first_after(harness.fall_cycles("hold"), harness.release_cycle)
    fail = first_after(harness.rise_cycles("cal_fail"), harness.release_cycle)
    case.check(f"band {expect_band}", int(last["band"], 2) == expect_band, int(last["band"], 2))
    case.check("never locked", not harness.rise_cycles("locked"))
    since = harness.release_cycle + RESET_SYNC
    case.check(f"hold released {SEARCH_CYCLES} cycles after the start", release is not None
               and release - since == SEARCH_CYCLES, f"{release - since if release is not None else None}")
    case.check("cal_fail 500 cycles after release",
               release is not None and fail is not None and fail - release == LOCK_BUDGET,
               f"{fail - release if fail is not None and release is not None else None} cycles")
    window = await harness.read(ADDR_COUNT)
    case.note(f"COUNT {count} in the search, {window} in the last window")
    return harness


async def case_coincident(dut, case, fit, fb_after_clk):
    """fb_clk at the reference rate with its rising edges on clk's, in one order."""
    harness, _ = await start(dut, fit, 20, fb_mode="clock", fb_period_ps=4000, fb_after_clk=fb_after_clk)
    await harness.run(SEARCH_CYCLES + 6 * LOCK_WINDOW)
    counts = set()
    for _ in range(4):
        counts.add(await harness.read(ADDR_COUNT))
        await harness.run(LOCK_WINDOW)
    case.check("COUNT reads 32 in every window", counts == {32}, sorted(counts))
    rise = first_after(harness.rise_cycles("locked"), harness.release_cycle)
    case.check("locked", rise is not None and harness.history[-1]["locked"] == "1")
    case.check("never lost", not harness.fall_cycles("locked", harness.release_cycle))
    case.note(f"fb_clk edges {'after' if fb_after_clk else 'before'} clk edges at the same time step")
    return harness


async def case_override_short(dut, case, fit):
    """A band written through BAND that cannot reach the target: a loss, never a lock."""
    harness, plant = await start(dut, fit, 20)
    write_cycle = harness.cycle
    harness.write(ADDR_BAND, 0x80 | 2)
    await harness.run(1200)
    _, top = band_reach(fit, 2)
    case.check("band 2 tops below the target", top < target_hz(fit, 20), f"{top / 1e9:.3f} GHz")
    locks = short_locks(harness, write_cycle)
    case.check("every lock ended by vctl_mon within 16 windows",
               all(loss is not None and loss - rise <= 16 * LOCK_WINDOW for rise, loss in locks), locks)
    releases = harness.fall_cycles("hold", write_cycle)
    fail = first_after(harness.rise_cycles("cal_fail"), write_cycle)
    case.check("two attempts, then cal_fail", len(releases) == 2 and fail is not None and fail > releases[-1],
               f"releases {releases}, cal_fail {fail}")
    # With no lock the 2 us timer runs on from the first release through the
    # second search, so it can end the second attempt before its rail does.
    from_timer = fail is not None and bool(releases) and fail - releases[0] == LOCK_BUDGET
    case.check("cal_fail at the second failed attempt or 2 us after the first release",
               fail is not None and len(releases) == 2 and fail - releases[1] < LOCK_BUDGET
               and (from_timer or not locks or locks[-1][1] is None or abs(fail - locks[-1][1]) <= 1),
               f"{fail - releases[-1] if fail is not None and releases else None} cycles after the last release")
    case.note("cal_fail from the 2 us timer" if from_timer else "cal_fail at the second failed attempt")
    if locks:
        case.note(f"held by pump_prop for {', '.join(str((loss - rise) * 4) for rise, loss in locks if loss)} ns")
    bands = {state["band"] for state in harness.history[write_cycle + 2:]}
    case.check("band held at 2", bands == {"010"}, sorted(bands))
    last = harness.history[-1]
    case.check("hold asserted at the end", last["hold"] == "1" and last["cal_fail"] == "1")
    if fail is not None and releases:
        case.note(f"cal_fail {(fail - releases[0]) * 4} ns after the first release")
    return harness


async def case_three_dips(dut, case, fit):
    """Single-window 50 % dips after lock, after 3000 cycles of lock, and 100 cycles after the next lock."""
    harness, plant = await start(dut, fit, 20)
    dips = []
    locks = []

    async def dip(harness, state):
        if harness.rise_cycles("locked", max(0, len(harness.history) - 2)):
            locks.append(harness.cycle)
            if len(locks) == 1:
                dips.append(harness.cycle)
            elif len(locks) == 2:
                dips.append(harness.cycle + 3000)
            elif len(locks) == 3:
                dips.append(harness.cycle + 100)
        inside = any(0 <= harness.cycle - begin < LOCK_WINDOW for begin in dips)
        plant.band_scale = [0.5 if inside else 1.0] * 8

    await harness.run(6200, dip)
    since = harness.release_cycle
    falls = harness.fall_cycles("locked", since)
    fail = first_after(harness.rise_cycles("cal_fail"), since)
    case.check("three dips applied", len(dips) == 3 and dips[-1] < harness.cycle - LOCK_WINDOW, dips)
    case.check("three losses", len(falls) == 3, falls)
    case.check("no cal_fail", fail is None, fail)
    last = harness.history[-1]
    case.check("locked at the end", last["locked"] == "1" and last["cal_fail"] == "0")
    case.note(f"locks at {locks}, dips at {dips}")
    return harness


async def case_release_timing(dut, case, fit):
    """Cycles from the final band to hold's fall, after a search at N = 14 and with BAND."""
    harness, plant = await start(dut, fit, 14)
    await harness.run(700)
    lock_checks(case, harness, plant, fit, 14, WRITE_CYCLE)
    write_cycle = harness.cycle
    harness.write(ADDR_BAND, 0x80 | 4)
    await harness.run(700)
    gaps = release_gaps(harness)
    case.check("two releases", len(gaps) == 2, gaps)
    case.check(f"hold falls exactly {RELEASE_HOLD} cycles after the final band after a search",
               bool(gaps) and gaps[0] == RELEASE_HOLD, gaps)
    start_band = first_after([after["cycle"] for before, after in zip(harness.history, harness.history[1:])
                              if before["band"] != after["band"]], write_cycle)
    restart = first_after(harness.rise_cycles("hold"), write_cycle)
    case.check("override band applied as the start window begins",
               start_band is not None and restart is not None and 0 <= start_band - restart <= 1,
               f"band at {start_band}, hold at {restart}")
    case.check("override band held through the start window", len(gaps) == 2 and gaps[1] >= 16, gaps)
    plant.n_request = 14
    lock_checks(case, harness, plant, fit, 14, write_cycle, " with BAND")
    case.note(f"hold fell {', '.join(str(gap) for gap in gaps)} cycles after the last band change")
    return harness


async def case_ref_stopped(dut, case, fit, n=10, stop_cycles=250):
    """ref_clk stopped for 1 us after lock: holdover, no frequency rise, relock."""
    harness, plant = await start(dut, fit, n)
    await harness.run(700)
    lock_checks(case, harness, plant, fit, n, WRITE_CYCLE)
    band = int(harness.history[-1]["band"], 2)
    stop_ps = harness.next_edge_ps
    last_edge_s = (stop_ps - 4000) * 1e-12
    fb_before = len(plant.fb_rises)
    await harness.run_stopped(stop_cycles * 4000)
    stopped = harness.stopped
    freeze_at = next((entry["time_ps"] for entry in stopped if entry["freeze"] == "1"), None)
    rises = [time for time in plant.fb_rises[fb_before:] if time >= last_edge_s]
    fb_cycles = (sum(1 for time in rises if time <= freeze_at * 1e-12) if freeze_at is not None else None)
    case.check(f"freeze within {FREEZE_CYCLES} fb_clk cycles of the last reference edge",
               fb_cycles is not None and fb_cycles <= FREEZE_CYCLES, f"{fb_cycles} fb_clk cycles")
    low = freeze_at is not None and all(entry["locked"] == "0" for entry in stopped
                                        if entry["time_ps"] >= freeze_at)
    case.check("locked low and ref_lost high through the loss", low and stopped[-1]["ref_lost"] == "1",
               stopped[-1])
    case.check("div_rstb high, hold low and oe high through the loss",
               all(entry["div_rstb"] == "1" and entry["hold"] == "0" and entry["oe"] == "1"
                   for entry in stopped))
    held = held_frequency(plant, freeze_at, stop_ps + stop_cycles * 4000) if freeze_at is not None else None
    target = target_hz(fit, n)
    case.check(f"held clk_out within {HELD_LIMIT * 100:.1f} % of the target",
               bool(held) and all(abs(value / target - 1) <= HELD_LIMIT for value in held),
               f"{(min(held) / target - 1) * 100:+.2f} to {(max(held) / target - 1) * 100:+.2f} %"
               if held else "no step")
    if held:
        case.note(f"held clk_out {(min(held) / target - 1) * 100:+.2f} to {(max(held) / target - 1) * 100:+.2f} % "
                  "of the target")
    back = harness.cycle
    await harness.run(700)
    relock = first_after(harness.rise_cycles("locked"), back)
    case.check(f"relocked within {LOCK_BUDGET} cycles of the return", relock is not None
               and relock - back <= LOCK_BUDGET, f"{relock - back if relock is not None else None} cycles")
    searches = harness.rise_cycles("hold", back)
    case.check("relocked from the held frequency, without a search", not searches, searches[:3])
    freeze_fall = first_after(harness.fall_cycles("freeze"), back)
    case.check("freeze falls after the return", freeze_fall is not None, freeze_fall)
    if relock is not None:
        highest, when = max_frequency(plant, stop_ps * 1e-12, harness.history[relock]["time_ps"] * 1e-12)
        target = target_hz(fit, n)
        return_s = harness.history[back]["time_ps"] * 1e-12
        case.check("highest clk_out frequency within 1 % of the target from loss to relock",
                   highest <= 1.01 * target, f"{(highest / target - 1) * 100:+.2f} %")
        case.note(f"highest clk_out {(highest / target - 1) * 100:+.2f} % of the target "
                  f"{(when - return_s) * 1e9:.0f} ns after the return, "
                  f"relocked {(relock - back) * 4} ns after the return")
        if os.environ.get("BAUSEL_LOGIC_TRACE"):
            with open(os.environ["BAUSEL_LOGIC_TRACE"], "w") as stream:
                json.dump({"frequency": plant.frequency_log, "return_s": return_s, "stop_s": stop_ps * 1e-12,
                           "history": harness.history[back - 10:], "stopped": harness.stopped}, stream)
    last = harness.history[-1]
    case.check("locked at the end, cal_fail low", last["locked"] == "1" and last["cal_fail"] == "0")
    case.check(f"band {band} kept", int(last["band"], 2) == band, int(last["band"], 2))
    status = status_fields(await harness.read(ADDR_STATUS))
    case.check("STATUS records ref_lost", status["ref_lost"] == 1, status)
    case.note(f"band {band}, freeze after {fb_cycles} fb_clk cycles")
    return harness


async def case_ref_stopped_drift(dut, case, fit, n=20, stop_cycles=250):
    """The held band falls 1 % short of the target during a stop of ref_clk: re-acquisition fails.

    The band moves 100 ns into the stop, after freeze, because a band that
    collapses while the pfd still holds dn on can stop fb_clk, and with it
    the loss detector.
    """
    harness, plant = await start(dut, fit, n)
    await harness.run(700)
    lock_checks(case, harness, plant, fit, n, harness.release_cycle)
    band = int(harness.history[-1]["band"], 2)
    await harness.run_stopped(25 * 4000)
    case.check("freeze during the stop", any(entry["freeze"] == "1" for entry in harness.stopped))
    plant.band_scale[band] = scale_short_of(fit, n, band, 0.01)
    await harness.run_stopped((stop_cycles - 25) * 4000)
    back = harness.cycle
    await harness.run(1000)
    searches = harness.rise_cycles("hold", back)
    case.check("one search after the failed re-acquisition", len(searches) == 1, searches)
    relock = first_after(harness.rise_cycles("locked"), back)
    case.check("locked again after the search", relock is not None and bool(searches) and relock > searches[0],
               f"search {searches[:1]}, lock {relock}")
    last = harness.history[-1]
    case.check("locked in another band, cal_fail low", last["locked"] == "1" and last["cal_fail"] == "0"
               and int(last["band"], 2) != band, f"band {band} then {int(last['band'], 2)}")
    if searches:
        case.note(f"search {(searches[0] - back) * 4} ns after the return, band {band} then {int(last['band'], 2)}")
    return harness


async def case_oe(dut, case, fit):
    """oe through two searches: low in each, high after each lock."""
    harness, plant = await start(dut, fit, 20)
    marks = []

    async def dip(harness, state):
        if not marks and harness.rise_cycles("locked", max(0, len(harness.history) - 2)):
            marks.append(harness.cycle + 100)
        inside = bool(marks) and 0 <= harness.cycle - marks[0] < LOCK_WINDOW
        plant.band_scale = [0.5 if inside else 1.0] * 8

    await harness.run(1500, dip)
    since = harness.release_cycle
    searches = harness.rise_cycles("hold", since)
    oe_rises = harness.rise_cycles("oe", since)
    lock_rises = harness.rise_cycles("locked", since)
    case.check("two searches", len(searches) == 1 and len(lock_rises) == 2, f"{searches} {lock_rises}")
    case.check("oe low from reset to the first lock",
               all(state["oe"] == "0" for state in harness.history[since:lock_rises[0] if lock_rises else None]))
    case.check("oe rises with each lock", oe_rises == lock_rises, f"{oe_rises} {lock_rises}")
    case.check("oe high at the end", harness.history[-1]["oe"] == "1")
    return harness


async def case_write_in_search(dut, case, fit):
    """P written in the middle of the search: the search starts again at the new P."""
    harness, plant = await start(dut, fit, 20)
    await harness.run(60)
    write_cycle = harness.cycle
    harness.write(ADDR_CTRL, 7 << 4 | 0x3)
    await harness.run(800)
    restart = first_after(harness.fall_cycles("div_rstb", write_cycle), write_cycle)
    case.check("divider reset by the write", restart is not None and restart - write_cycle <= 2, restart)
    release = first_after(harness.fall_cycles("hold"), write_cycle)
    case.check(f"hold released {SEARCH_CYCLES} cycles after the write",
               release is not None and release - (write_cycle + 1) == SEARCH_CYCLES,
               f"{release - write_cycle - 1 if release is not None else None}")
    plant.n_request = 14
    lock_checks(case, harness, plant, fit, 14, write_cycle)
    case.check("p_sel is 7", harness.history[-1]["p_sel"] == "0111", harness.history[-1]["p_sel"])
    return harness


async def case_write_same_p(dut, case, fit):
    """The P in use written while locked: a whole new search at the same P."""
    harness, plant = await start(dut, fit, 20)
    await harness.run(700)
    lock_checks(case, harness, plant, fit, 20, harness.release_cycle)
    write_cycle = harness.cycle
    harness.write(ADDR_CTRL, 10 << 4 | 0x3)
    await harness.run(700)
    hold_rise = first_after(harness.rise_cycles("hold"), write_cycle)
    case.check("hold asserted by the write", hold_rise is not None and hold_rise - write_cycle <= 2,
               f"{hold_rise - write_cycle if hold_rise is not None else None} cycles")
    case.check("p_sel stays 10", all(state["p_sel"] == "1010" for state in harness.history[write_cycle:]))
    lock_checks(case, harness, plant, fit, 20, write_cycle, " after the write")
    return harness


async def case_back_to_back(dut, case, fit):
    """CTRL written on two cycles running, then BAND and CTRL: the last values hold."""
    harness, plant = await start(dut, fit, 20)
    await harness.run(700)
    write_cycle = harness.cycle
    harness.write(ADDR_CTRL, 6 << 4 | 0x3)
    harness.write(ADDR_CTRL, 9 << 4 | 0x3)
    await harness.run(700)
    case.check("CTRL holds the second write", await harness.read(ADDR_CTRL) == (9 << 4 | 0x3))
    case.check("p_sel is 9", harness.history[-1]["p_sel"] == "1001", harness.history[-1]["p_sel"])
    plant.n_request = 18
    lock_checks(case, harness, plant, fit, 18, write_cycle, " at N = 18")
    second = harness.cycle
    harness.write(ADDR_BAND, 0x80 | 5)
    harness.write(ADDR_CTRL, 10 << 4 | 0x3)
    await harness.run(700)
    register = await harness.read(ADDR_BAND)
    case.check("BAND and CTRL both taken", register == 0x85 and harness.history[-1]["p_sel"] == "1010"
               and harness.history[-1]["band"] == "101", f"BAND {register:#04x}, {harness.history[-1]}")
    plant.n_request = 20
    lock_checks(case, harness, plant, fit, 20, second, " in band 5 at N = 20")
    return harness


async def case_rail(dut, case, fit, n, relock=True):
    """The locked band drifts until its top is 1 % short of the target."""
    harness, plant = await start(dut, fit, n)
    if not relock:
        harness.write(ADDR_CTRL, (n // 2) << 4 | 0x1)
    await harness.run(700)
    rise = lock_checks(case, harness, plant, fit, n, harness.release_cycle)
    railed = int(harness.history[-1]["band"], 2)
    final_scale = scale_short_of(fit, n, railed, 0.01)
    drift_start = harness.cycle

    async def drift(harness, state):
        progress = min(1.0, (harness.cycle - drift_start) / 300)
        plant.band_scale[railed] = 1 + progress * (final_scale - 1)

    await harness.run(1600, drift)
    loss = first_after(harness.fall_cycles("locked"), drift_start)
    case.check("loss of lock after the drift", loss is not None)
    if not relock:
        searches = [cycle for cycle in harness.rise_cycles("hold") if cycle >= drift_start]
        last = harness.history[-1]
        case.check("no search with relock off", not searches, searches[:3])
        case.check("locked and cal_fail low", last["locked"] == "0" and last["cal_fail"] == "0")
        return harness
    if loss is not None:
        case.note(f"loss {(loss - drift_start) * 4} ns after the drift began")
        again = first_after(harness.rise_cycles("locked"), loss)
        case.check("relocked within 2 us of the loss", again is not None and again - loss <= LOCK_BUDGET,
                   f"{again - loss if again is not None else None} cycles")
    last = harness.history[-1]
    case.check("locked at the end", last["locked"] == "1")
    case.check("cal_fail low", last["cal_fail"] == "0")
    case.check("relocked in another band", int(last["band"], 2) != railed,
               f"band {railed} then {int(last['band'], 2)}")
    return harness


async def case_repeat_loss(dut, case, fit):
    """Every lock is followed by a 50 % frequency dip over the next window.

    Each loss then falls within 16 windows of its lock, so the second one at
    the same band and P must set cal_fail before the 2 us timer does.
    """
    harness, plant = await start(dut, fit, 20)
    dips = []

    async def dip(harness, state):
        rises = harness.rise_cycles("locked", max(0, len(harness.history) - 2))
        if rises:
            dips.append(harness.cycle)
        inside = any(0 <= harness.cycle - begin < LOCK_WINDOW for begin in dips)
        plant.band_scale = [0.5 if inside else 1.0] * 8

    await harness.run(800, dip)
    since = harness.release_cycle
    rises = harness.rise_cycles("locked", since)
    falls = harness.fall_cycles("locked", since)
    fail = first_after(harness.rise_cycles("cal_fail"), since)
    release = first_after(harness.fall_cycles("hold"), since)
    case.check("two locks and two losses", len(rises) == 2 and len(falls) == 2, f"{rises} {falls}")
    case.check("cal_fail at the second loss", fail is not None and len(falls) == 2 and abs(fail - falls[1]) <= 1,
               f"cal_fail {fail}, losses {falls}")
    case.check("before the 2 us timer", fail is not None and release is not None
               and fail - release < LOCK_BUDGET, f"{fail - release if fail and release else None} cycles")
    last = harness.history[-1]
    case.check("locked low and cal_fail held", last["locked"] == "0" and last["cal_fail"] == "1")
    if fail is not None and release is not None:
        case.note(f"cal_fail {(fail - release) * 4} ns after the first release")
    return harness


async def case_dip_once(dut, case, fit, delay):
    """One 50 % frequency dip over a window, delay cycles after the first lock.

    The loss is a first failed attempt, so the search runs again and the loop
    must lock a second time, with the 2 us timer started afresh at the release.
    """
    harness, plant = await start(dut, fit, 20)
    marks = []

    async def dip(harness, state):
        if not marks and harness.rise_cycles("locked", max(0, len(harness.history) - 2)):
            marks.append(harness.cycle + delay)
        inside = bool(marks) and 0 <= harness.cycle - marks[0] < LOCK_WINDOW
        plant.band_scale = [0.5 if inside else 1.0] * 8

    await harness.run(1700, dip)
    since = harness.release_cycle
    rises = harness.rise_cycles("locked", since)
    falls = harness.fall_cycles("locked", since)
    case.check("one loss after the dip", len(falls) == 1 and bool(marks) and falls[0] > marks[0],
               f"losses {falls}, dip at {marks}")
    again = first_after(rises, falls[0]) if falls else None
    case.check("locked again within 2 us of the loss", again is not None and again - falls[0] <= LOCK_BUDGET,
               f"{again - falls[0] if again is not None and falls else None} cycles")
    last = harness.history[-1]
    case.check("locked at the end and cal_fail low", last["locked"] == "1" and last["cal_fail"] == "0",
               f"locked {last['locked']}, cal_fail {last['cal_fail']}")
    if falls and again is not None:
        case.note(f"loss at {(falls[0] - since) * 4} ns, locked again {(again - falls[0]) * 4} ns later")
    return harness


async def case_write_p(dut, case, fit):
    harness, plant = await start(dut, fit, 20)
    await harness.run(700)
    lock_checks(case, harness, plant, fit, 20, harness.release_cycle, " at N = 20")
    write_cycle = harness.cycle
    harness.write(ADDR_CTRL, 5 << 4 | 0x3)
    await harness.run(900)
    hold_rise = first_after(harness.rise_cycles("hold"), write_cycle)
    case.check("hold asserted by the write", hold_rise is not None and hold_rise - write_cycle <= 2,
               f"{hold_rise - write_cycle if hold_rise is not None else None} cycles")
    case.check("p_sel is 5", harness.history[-1]["p_sel"] == "0101", harness.history[-1]["p_sel"])
    plant.n_request = 10
    lock_checks(case, harness, plant, fit, 10, write_cycle, " at N = 10")
    count = await harness.read(ADDR_COUNT)
    case.check("COUNT reads 32 at N = 10", count == 32, count)
    return harness


async def case_bad_p(dut, case, fit):
    harness, plant = await start(dut, fit, 20)
    await harness.run(700)
    lock_checks(case, harness, plant, fit, 20, harness.release_cycle)
    for value in (4, 11):
        before = await harness.read(ADDR_CTRL)
        write_cycle = harness.cycle
        harness.write(ADDR_CTRL, value << 4 | 0x3)
        await harness.run(64)
        after = await harness.read(ADDR_CTRL)
        status = status_fields(await harness.read(ADDR_STATUS))
        case.check(f"P = {value} refused", after == before, f"CTRL {before:#04x} then {after:#04x}")
        case.check(f"P = {value} sets bad write", status["bad_write"] == 1, status)
        held = all(state["hold"] == "0" and state["locked"] == "1" and state["p_sel"] == "1010"
                   for state in harness.history[write_cycle:])
        case.check(f"P = {value} leaves the loop locked", held)
        harness.write(ADDR_STATUS, 0x40)
        await harness.run(2)
        status = status_fields(await harness.read(ADDR_STATUS))
        case.check(f"bad write cleared after P = {value}", status["bad_write"] == 0, status)
    return harness


async def case_reset_mid_search(dut, case, fit):
    harness, plant = await start(dut, fit, 20)
    await harness.run(60)
    case.check("search under way", harness.history[-1]["hold"] == "1"
               and harness.history[-1]["div_rstb"] == "1")
    harness.reset(3)
    await harness.run(3)
    state = harness.history[-1]
    case.check("reset values during reset",
               (state["hold"], state["div_rstb"], state["en"], state["locked"], state["cal_fail"],
                state["p_sel"]) == ("1", "0", "0", "0", "0", "1010"), state)
    await harness.run(800)
    lock_checks(case, harness, plant, fit, 20, harness.release_cycle)
    return harness


async def case_override(dut, case, fit):
    harness, plant = await start(dut, fit, 20)
    write_cycle = harness.cycle
    harness.write(ADDR_BAND, 0x80 | 5)
    await harness.run(700)
    release = first_after(harness.fall_cycles("hold"), write_cycle)
    case.check("hold released without a search", release is not None and release - write_cycle <= 26,
               f"{release - write_cycle if release is not None else None} cycles")
    bands = {state["band"] for state in harness.history[write_cycle + 18:]}
    case.check("band held at 5", bands == {"101"}, sorted(bands))
    lock_checks(case, harness, plant, fit, 20, write_cycle)
    register = await harness.read(ADDR_BAND)
    status = status_fields(await harness.read(ADDR_STATUS))
    case.check("BAND and STATUS read back", register == 0x85 and status["band"] == 5,
               f"BAND {register:#04x}, STATUS band {status['band']}")
    return harness

# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------


def proportional_reach(fit, n):
    """Frequency that pump_prop adds with up held on for good."""
    return k_p_at(fit, n) * bias_at(fit, "i_prop_a", n)


def scale_short_of(fit, n, band, margin):
    """Table scale that leaves the band short of the target by margin.

    The reach counts the proportional path at full duty, because pump_prop's
    current holds vbp off its bias for as long as up stays on, so a loop whose
    integral path is railed still gains that much.
    """
    _, top = band_reach(fit, band)
    return (target_hz(fit, n) / (1 + margin) - proportional_reach(fit, n)) / top


async def run_case(dut, spec, fits):
    case = Case(spec["name"])
    fit = fits[spec["corner"]]
    kind = spec["kind"]
    started = time.process_time()
    try:
        if kind == "lock":
            harness = await case_lock(dut, case, fit, spec["n"])
        elif kind == "reach":
            scale = spec["scale"] if "scale" in spec else spec["top_hz"] / band_reach(fit, 7)[1]
            harness = await case_reach(dut, case, fit, 20, scale, MONITOR_OFFSETS[spec["offset"]])
        elif kind == "far":
            harness = await case_fail(dut, case, fit, 20, 0.45, 600)
        elif kind == "short":
            harness = await case_fail(dut, case, fit, 20, scale_short_of(fit, 20, 7, spec["margin"]), 600)
        elif kind == "phase_dropout":
            harness = await case_phase_dropout(dut, case, fit)
        elif kind == "phase_short":
            harness = await case_phase_short(dut, case, fit, 20, spec["margin"])
        elif kind == "scaled":
            harness = await case_fail(dut, case, fit, 20, spec["scale"], 4500, budget=4300, held_lock=True)
        elif kind == "dip_once":
            harness = await case_dip_once(dut, case, fit, spec["delay"])
        elif kind == "three_dips":
            harness = await case_three_dips(dut, case, fit)
        elif kind == "stopped":
            harness = await case_fb(dut, case, fit, "none", None, 0, 7)
        elif kind == "double":
            harness = await case_fb(dut, case, fit, "clock", 2000, 64, 0)
        elif kind == "coincident":
            harness = await case_coincident(dut, case, fit, spec["fb_after_clk"])
        elif kind == "override_short":
            harness = await case_override_short(dut, case, fit)
        elif kind == "release_timing":
            harness = await case_release_timing(dut, case, fit)
        elif kind == "ref_stopped":
            harness = await case_ref_stopped(dut, case, fit)
        elif kind == "ref_stopped_drift":
            harness = await case_ref_stopped_drift(dut, case, fit)
        elif kind == "oe":
            harness = await case_oe(dut, case, fit)
        elif kind == "write_in_search":
            harness = await case_write_in_search(dut, case, fit)
        elif kind == "write_same_p":
            harness = await case_write_same_p(dut, case, fit)
        elif kind == "back_to_back":
            harness = await case_back_to_back(dut, case, fit)
        elif kind == "rail":
            harness = await case_rail(dut, case, fit, spec["n"], spec.get("relock", True))
        elif kind == "repeat_loss":
            harness = await case_repeat_loss(dut, case, fit)
        elif kind == "write_p":
            harness = await case_write_p(dut, case, fit)
        elif kind == "bad_p":
            harness = await case_bad_p(dut, case, fit)
        elif kind == "reset_mid_search":
            harness = await case_reset_mid_search(dut, case, fit)
        elif kind == "override":
            harness = await case_override(dut, case, fit)
        else:
            raise ValueError(f"unknown case kind {kind!r}")
        common_checks(case, harness)
    except Exception as error:
        case.check("case ran to its end", False,
                   f"{type(error).__name__}: {error} | {traceback.format_exc(limit=3)!r}")
    return {"name": case.name, "checks": case.checks, "notes": case.notes,
            "cpu_s": time.process_time() - started}


@cocotb.test()
async def sequencer_cases(dut):
    config = json.loads(open(os.environ["BAUSEL_LOGIC_CONFIG"]).read())
    PLANT_OPTIONS.clear()
    PLANT_OPTIONS.update(config.get("plant", {}))
    fits = {corner: json.loads(open(path).read()) for corner, path in config["fits"].items()}
    results = []
    for spec in config["cases"]:
        results.append(await run_case(dut, spec, fits))
    with open(os.path.join(os.environ["BAUSEL_LOGIC_RESULTS"], "bench.json"), "w") as stream:
        json.dump({"cases": results}, stream, indent=1)
