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
from bausel.plant import bias_at, k_p_at

RESET_CYCLES   = 4
WRITE_CYCLE    = 8
LOCK_BUDGET    = 500
SEARCH_CYCLES  = 128
RESET_SYNC     = 2
LOCK_WINDOW    = 32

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
            "band": value >> 3 & 7, "bad_write": value >> 6 & 1}


def target_hz(fit, n):
    return n * fit["f_ref_hz"]


def band_reach(fit, band, scale=1.0):
    entry = next(item for item in fit["bands"] if item["band"] == band)
    return scale * min(entry["freq_hz"]), scale * max(entry["freq_hz"])


async def start(dut, fit, n, seed=1, fb_mode="plant", fb_period_ps=None, **options):
    plant = make_plant(fit, n, seed=seed, **options) if fb_mode == "plant" else None
    harness = Harness(dut, plant, fb_mode=fb_mode, fb_period_ps=fb_period_ps)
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


async def case_fail(dut, case, fit, n, scale, cycles, expect_band=7):
    """Target beyond every band's reach: cal_fail at the search's end, never locked."""
    harness, plant = await start(dut, fit, n, scale=scale)
    await harness.run(cycles)
    since = harness.release_cycle + RESET_SYNC if n == 20 else WRITE_CYCLE + 1
    release = first_after(harness.fall_cycles("hold"), since)
    fail = first_after(harness.rise_cycles("cal_fail"), since)
    case.check("cal_fail set", fail is not None)
    case.check(f"cal_fail {SEARCH_CYCLES} cycles after the start, hold never released",
               release is None and fail is not None and fail - since == SEARCH_CYCLES,
               f"cal_fail at {fail - since if fail is not None else None}, "
               f"release at {release - since if release is not None else None}")
    case.check("never locked", not harness.rise_cycles("locked", since))
    last = harness.history[-1]
    case.check("cal_fail held", last["cal_fail"] == "1")
    case.check(f"band {expect_band} at the end", int(last["band"], 2) == expect_band, int(last["band"], 2))
    status = status_fields(await harness.read(ADDR_STATUS))
    case.check("STATUS shows cal_fail", status["cal_fail"] == 1 and status["locked"] == 0, status)
    case.note(f"COUNT {await harness.read(ADDR_COUNT)} at the end")
    return harness


async def case_fb(dut, case, fit, mode, period_ps, expect_count, expect_band):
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
    if expect_band == 7:
        # a band 7 count under the floor fails the search itself
        case.check(f"cal_fail {SEARCH_CYCLES} cycles after the start, hold never released",
                   release is None and fail is not None and fail - since == SEARCH_CYCLES,
                   f"cal_fail at {fail - since if fail is not None else None}, "
                   f"release at {release - since if release is not None else None}")
    else:
        case.check(f"hold released {SEARCH_CYCLES} cycles after the start", release is not None
                   and release - since == SEARCH_CYCLES, f"{release - since if release is not None else None}")
        case.check("cal_fail 500 cycles after release",
                   release is not None and fail is not None and fail - release == LOCK_BUDGET,
                   f"{fail - release if fail is not None and release is not None else None} cycles")
    window = await harness.read(ADDR_COUNT)
    case.note(f"COUNT {count} in the search, {window} in the last window")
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
    case.check("hold released without a search", release is not None and release - write_cycle <= 20,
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
        elif kind == "far":
            harness = await case_fail(dut, case, fit, 20, 0.45, 800)
        elif kind == "short":
            harness = await case_fail(dut, case, fit, 20, scale_short_of(fit, 20, 7, spec["margin"]), 800)
        elif kind == "scaled":
            harness = await case_fail(dut, case, fit, 20, spec["scale"], 800)
        elif kind == "dip_once":
            harness = await case_dip_once(dut, case, fit, spec["delay"])
        elif kind == "stopped":
            harness = await case_fb(dut, case, fit, "none", None, 0, 7)
        elif kind == "double":
            harness = await case_fb(dut, case, fit, "clock", 2000, 64, 0)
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
    fits = {corner: json.loads(open(path).read()) for corner, path in config["fits"].items()}
    results = []
    for spec in config["cases"]:
        results.append(await run_case(dut, spec, fits))
    with open(os.path.join(os.environ["BAUSEL_LOGIC_RESULTS"], "bench.json"), "w") as stream:
        json.dump({"cases": results}, stream, indent=1)
