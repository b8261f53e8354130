# ============================================================================
# lock_det.py            lock_det threshold under mismatch
# ============================================================================

import argparse
import dataclasses
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from bausel import measure                                        # noqa: E402
from bausel.blocks import F_REF, control_block, deck_head, run_dir  # noqa: E402
from bausel.mismatch import SIGMA_ONE_FIN_V, seed_option, with_mismatch  # noqa: E402
from bausel.spice import (SimulationError, bench_corner, log_cpu, run_deck,  # noqa: E402
                          run_retrying)

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

SEEDS       = tuple(range(1, 17))
COPIES      = 1                # pairs a run; four in one deck cost more than four decks
CELLS       = ["pfd", "lock_det", "pump", "biasgen"]
PERIOD      = 1 / F_REF
EDGE        = 20e-12
SOURCE_OHM  = 100
SYNC_LOAD   = 2e-15            # the sequencer's synchroniser input on phase_ok
FIRST_EDGE  = 1e-9
HOLD_UNTIL  = 0.5e-9
WARM_CYCLES = 1
SKEWS       = tuple(1e-12 * k for k in (25, 32.5, 40, 47.5, 55))  # the row's limits at both ends
READ_AT     = 0.9              # share of a cycle after ref's edge where phase_ok is read
STEP        = 10e-12           # halved where ASAP7 loses the time step (tool notes, section 2)
BAND        = 4
VCTL        = 0.354
PUMP_PINS   = ("up", "upb", "dn", "dnb")
LOAD_EDGE   = 1e-9             # first pin edge of the load run

# ----------------------------------------------------------------------------
# Thresholds from phase_ok
# ----------------------------------------------------------------------------


def skew_plan(skews=SKEWS):
    """Signed skews of the measured cycles, fb after ref positive, each sign rising in size."""
    skews = measure.checked_increasing("skews", skews, 2)
    if skews[0] <= 0:
        raise measure.MeasurementError("skews must be positive sizes")
    return [float(s) for s in skews] + [-float(s) for s in skews]


def cycle_levels(t, phase_ok, refs, vdd, read_at=READ_AT):
    """phase_ok of each reference cycle, read late in the cycle, as booleans.

    A level that is not within a tenth of vdd of a rail fails.
    """
    t, phase_ok = measure.checked_waveform(t, phase_ok, "phase_ok")
    vdd = measure.checked_positive("vdd", vdd)
    refs = measure.checked_increasing("ref edges", refs, 2)
    when = refs[:-1] + read_at * np.diff(refs)
    if when[-1] > t[-1]:
        raise measure.MeasurementError("phase_ok ends before its last reading")
    levels = np.interp(when, t, phase_ok)
    loose = (levels > 0.1 * vdd) & (levels < 0.9 * vdd)
    if np.any(loose):
        first = int(np.flatnonzero(loose)[0])
        raise measure.MeasurementError(f"phase_ok sits at {levels[first]:.3f} V at "
                                       f"{when[first]:.4e} s, not a logic level")
    return levels > vdd / 2


def threshold(sizes, oks):
    """Threshold and half its bracket from skew sizes in rising order and phase_ok at each.

    phase_ok must read high at the smallest size, low at the largest, and
    change once between them. The threshold is the bracket's middle.
    """
    sizes = measure.checked_increasing("skew sizes", sizes, 2)
    oks = np.asarray(oks)
    if oks.dtype != bool or oks.shape != sizes.shape:
        raise measure.MeasurementError(f"phase_ok readings must be {sizes.size} booleans")
    if not oks[0] or oks[-1]:
        raise measure.MeasurementError(f"phase_ok reads {oks[0]} to {oks[-1]}, so the skews do "
                                       f"not pass the threshold")
    changes = np.flatnonzero(oks[1:] != oks[:-1])
    if changes.size != 1:
        raise measure.MeasurementError(f"phase_ok changes {changes.size} times along the skews")
    below, above = sizes[changes[0]], sizes[changes[0] + 1]
    return (below + above) / 2, (above - below) / 2


def seed_thresholds(plan, oks):
    """Thresholds of fb lagging and fb leading from one run's readings in plan order."""
    plan = np.asarray(plan, dtype=float)
    oks = np.asarray(oks)
    if oks.shape != plan.shape or oks.dtype != bool:
        raise measure.MeasurementError(f"{oks.size} readings for {plan.size} skews")
    lag, lead = plan > 0, plan < 0
    if not (np.any(lag) and np.any(lead)):
        raise measure.MeasurementError("the plan lacks a sign")
    return dict(lag=threshold(plan[lag], oks[lag]), lead=threshold(-plan[lead], oks[lead]))


def extremes(found, seeds):
    """Smallest and largest threshold over the samples and both signs, each with its sample and sign.

    Every sample named in seeds must be there with both signs.
    """
    if sorted(found) != sorted(seeds):
        raise measure.MeasurementError(f"thresholds of seeds {sorted(found)}, expected "
                                       f"{sorted(seeds)}")
    values = []
    for seed in seeds:
        entry = found[seed]
        if not isinstance(entry, dict) or sorted(entry) != ["lag", "lead"]:
            raise measure.MeasurementError(f"seed {seed}: garbled entry {entry!r}")
        for sign in ("lag", "lead"):
            try:
                value = measure.checked_positive(f"seed {seed} {sign}", entry[sign][0])
            except (TypeError, IndexError):
                raise measure.MeasurementError(f"seed {seed}: garbled {sign} entry") from None
            values.append((value, seed, sign))
    return min(values), max(values)

# ----------------------------------------------------------------------------
# Pump input loads
# ----------------------------------------------------------------------------
# The pfd drives the pump pair's switches. The pair is run once at the loop's
# band and vctl with each pin swung through 100 ohm, and each pin's charge
# over the swing stands in as a capacitor, so the seed runs carry the pfd and
# lock_det alone.


def load_deck(corner, stop):
    vdd = corner.vdd
    bits = [f"vband{k} band{k} 0 {vdd if (BAND >> k) & 1 else 0}" for k in range(3)]
    lines = deck_head("lock_det bench, pump input loads", corner)
    rise = {"up": LOAD_EDGE, "dn": LOAD_EDGE + PERIOD / 4}
    for pin in PUMP_PINS:
        start = rise[pin.rstrip("b")]
        low, high = (vdd, 0.0) if pin.endswith("b") else (0.0, vdd)
        points = [(0.0, low), (start, low), (start + EDGE, high), (start + PERIOD / 8, high),
                  (start + PERIOD / 8 + EDGE, low)]
        text = " ".join(f"{time:.6e} {level:.4g}" for time, level in points)
        lines += [f"v{pin} src_{pin} 0 pwl({text})", f"r{pin} src_{pin} {pin} {SOURCE_OHM}"]
    lines += bits
    lines += ["ven en 0 {vdd}", f"vctl vctl_bias 0 {VCTL}",
              "xbias vctl_bias vbp_bias vbn band0 band1 band2 en vdd 0 biasgen",
              "cvbp vbp_bias 0 0.5p", "cvbn vbn 0 0.5p",
              "xpump up upb dn dnb vctl vbp vbn 0 band0 band1 band2 vdd 0 pump",
              f"vhold_vctl vctl 0 {VCTL}", "vbp vbp 0 {vdd/2}"]
    lines += control_block("waves.txt", stop, 2e-12,
                           [f"i(v{pin})" for pin in PUMP_PINS] + [f"v({pin})" for pin in PUMP_PINS])
    return "\n".join(lines) + "\n"


def swing_capacitance(t, current, voltage, start, stop):
    """Charge into a pin over a window, over the pin's swing in that window, in F.

    ngspice's source current flows into its + node, so the charge that the
    pin draws reads negative there.
    """
    t, current = measure.checked_waveform(t, current, "pin current")
    _, voltage = measure.checked_waveform(t, voltage, "pin voltage")
    start, stop = measure.checked_window(t, start, stop)
    inside = (t >= start) & (t <= stop)
    charge = -np.trapezoid(current[inside], t[inside])
    swing = np.interp(stop, t, voltage) - np.interp(start, t, voltage)
    if abs(swing) < 1e-3:
        raise measure.MeasurementError(f"the pin swings by {swing:.2e} V in the window")
    capacitance = charge / swing
    if not capacitance > 0:
        raise measure.MeasurementError(f"pin capacitance {capacitance:.3e} F is not positive")
    return capacitance


def pump_loads(corner):
    stop = LOAD_EDGE + PERIOD / 2
    result = run_deck(load_deck(corner, stop), run_dir("pump_loads"), "loads")
    log_cpu("pump loads", result)
    waves = result.waves()
    t = waves["time"]
    loads = {}
    for pin in PUMP_PINS:
        start = LOAD_EDGE + (PERIOD / 4 if pin.startswith("dn") else 0.0) - 0.1e-9
        loads[pin] = swing_capacitance(t, waves[f"i(v{pin})"], waves[f"v({pin})"], start,
                                       start + 0.1e-9 + PERIOD / 16)
    return loads

# ----------------------------------------------------------------------------
# Seed runs
# ----------------------------------------------------------------------------


def clock_source(name, vdd, rises):
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + PERIOD / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                   (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    text = " ".join(f"{time:.6e} {level:.4g}" for time, level in points)
    return [f"v{name} src_{name} 0 pwl({text})", f"r{name} src_{name} {name} {SOURCE_OHM}"]


def seed_deck(corner, seed, loads, plan, step, copies=COPIES):
    """COPIES pairs of pfd and lock_det, each fed from the same sources through its own resistors.

    ngspice draws every instance's mismatch apart, so each copy is a sample
    of its own. The seed goes ahead of the corner header, because ngspice
    keeps the first seed option.
    """
    skews = [0.0] * WARM_CYCLES + list(plan)
    refs = FIRST_EDGE + PERIOD * np.arange(len(skews) + 1)
    stop = refs[-1] - (1 - READ_AT) * PERIOD / 2
    lines = deck_head("lock_det bench", corner)
    if seed is not None:
        lines.insert(1, seed_option(seed).strip())
    lines += clock_source("ref", corner.vdd, refs)[:1]
    lines += clock_source("fb", corner.vdd, refs[:-1] + np.array(skews))[:1]
    lines += [f"vhold src_hold 0 pwl(0 {{vdd}} {HOLD_UNTIL:.4e} {{vdd}} "
              f"{HOLD_UNTIL + EDGE:.4e} 0)"]
    vectors = ["v(vdd)"]
    for copy in range(copies):
        nodes = {name: f"{name}{copy}" for name in ("ref", "fb", "hold", "phase_ok") + PUMP_PINS}
        lines += [f"r{nodes[name]} src_{name} {nodes[name]} {SOURCE_OHM}"
                  for name in ("ref", "fb", "hold")]
        lines += [f"xpfd{copy} {nodes['ref']} {nodes['fb']} {nodes['hold']} {nodes['up']} "
                  f"{nodes['upb']} {nodes['dn']} {nodes['dnb']} vdd 0 pfd",
                  f"vdet{copy} vdd vdd_det{copy} 0",
                  f"xdet{copy} {nodes['up']} {nodes['dn']} {nodes['ref']} {nodes['phase_ok']} "
                  f"vdd_det{copy} 0 lock_det",
                  f"cok{copy} {nodes['phase_ok']} 0 {SYNC_LOAD:g}"]
        lines += [f"cpump_{nodes[pin]} {nodes[pin]} 0 {loads[pin]:.4e}" for pin in PUMP_PINS]
        lines += [f"cw_{node} {node} 0 {{cwire}}" for node in nodes.values()]
        vectors += [f"v({nodes['ref']})", f"v({nodes['phase_ok']})", f"i(vdet{copy})"]
    # Every node starts at 0 V, since the operating point of some seeds failed
    # gmin and source stepping alike. hold keeps the pfd reset through the
    # first 0.5 ns, and the warm cycle clears lock_det's latches.
    lines += control_block("waves.txt", stop, step, vectors)
    lines = [line + " uic" if line.startswith("tran ") else line for line in lines]
    return "\n".join(lines) + "\n", refs


def seed_run(corner, seed, loads, plan=None, step=STEP, label=None, copies=COPIES):
    """Thresholds and lock_det power of each copy in one run."""
    plan = skew_plan() if plan is None else plan
    label = label or (f"seed{seed:02d}" if seed is not None else "nominal")
    result, step = run_retrying(lambda tmax: seed_deck(corner, seed, loads, plan, tmax, copies)[0],
                                run_dir(label), "run", step)
    refs = seed_deck(corner, seed, loads, plan, step, copies)[1]
    log_cpu(f"{label} at a {1e12 * step:g} ps step", result)
    waves = result.waves()
    t = waves["time"]
    vdd = float(np.mean(waves["v(vdd)"]))
    found, powers = [], []
    for copy in range(copies):
        edges = measure.crossings(t, waves[f"v(ref{copy})"], vdd / 2, "rise")
        if edges.size != refs.size - 1:
            raise measure.MeasurementError(f"copy {copy}: {edges.size} ref edges at the pin, "
                                           f"{refs.size - 1} driven in the run")
        oks = cycle_levels(t, waves[f"v(phase_ok{copy})"], refs, vdd)[WARM_CYCLES:]
        found.append(seed_thresholds(plan, oks))
        # ngspice's current flows from vdd into vdd_det through vdet
        powers.append(measure.average_power(t, -waves[f"i(vdet{copy})"], vdd, refs[WARM_CYCLES],
                                            refs[-2]))
    return found, powers, step

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--nominal", action="store_true", help="one run without mismatch alone")
    parser.add_argument("--step", type=float, default=STEP)
    args = parser.parse_args()
    corner = bench_corner(cells=CELLS)
    print(f"corner {corner.name}: vdd {corner.vdd} V, {corner.temp} degC")

    loads = pump_loads(corner)
    print("pump input loads: " + ", ".join(f"{pin} {1e15 * value:.3f} fF"
                                            for pin, value in loads.items()))
    if args.nominal:
        found, powers, _ = seed_run(corner, None, loads, step=args.step, copies=1)
        for sign, (value, half) in found[0].items():
            print(f"nominal {sign}: threshold {1e12 * value:.1f} ps (bracket +-{1e12 * half:.1f})")
        print(f"nominal lock_det power {1e6 * powers[0]:.2f} uW")
        return

    # mismatched copy of the cells
    text, devices = with_mismatch(Path(corner.netlist).read_text())
    copy = run_dir("mismatch") / "cells_mismatch.spice"
    copy.write_text(text)
    seeded = dataclasses.replace(corner, netlist=copy)
    print(f"mismatch: delvtrand of {1e3 * SIGMA_ONE_FIN_V:g} mV / sqrt(nfin) sigma on "
          f"{devices} FinFET lines")

    # a seed starts at the step that the last one needed
    found, powers, step = {}, [], args.step
    for seed in SEEDS:
        runs, run_powers, step = seed_run(seeded, seed, loads, step=step)
        powers += run_powers
        for copy, run in enumerate(runs):
            found[(seed, copy)] = run
            lag, lead = run["lag"], run["lead"]
            print(f"seed {seed}, copy {copy}: lag threshold {1e12 * lag[0]:.1f} ps, lead "
                  f"threshold {1e12 * lead[0]:.1f} ps (bracket +-{1e12 * lag[1]:.1f})")

    low, high = extremes(found, sorted(found))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"smallest threshold at seed {low[1][0]}, copy {low[1][1]} ({low[2]}), largest at "
          f"seed {high[1][0]}, copy {high[1][1]} ({high[2]})")
    print(f"lock_det_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"power_uw = {1e6 * max(powers):.2f}")
    print(f"threshold_min_ps = {1e12 * low[0]:.2f}")
    print(f"threshold_max_ps = {1e12 * high[0]:.2f}")
    print(f"samples = {len(found)}")
    print(f"sigma_mv = {1e3 * SIGMA_ONE_FIN_V:g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError) as error:
        sys.exit(f"lock_det bench failed: {error}")
