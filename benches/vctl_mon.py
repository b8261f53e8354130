# ============================================================================
# vctl_mon.py            vctl window monitor thresholds under mismatch
# ============================================================================

import dataclasses
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from bausel import measure                                        # noqa: E402
from bausel.blocks import C_1, F_REF, control_block, deck_head, run_dir  # noqa: E402
from bausel.mismatch import SIGMA_ONE_FIN_V, seed_option, with_mismatch  # noqa: E402
from bausel.spice import (NUMBER, SimulationError, bench_corner, log_cpu,  # noqa: E402
                          run_deck, run_retrying)

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

SEEDS        = tuple(range(1, 17))
CELLS        = ["vctl_mon"]
PERIOD       = 1 / F_REF
EDGE         = 20e-12
CLOCK_OHM    = 50
SOURCE_OHM   = 100             # vctl driver into C_1, 2.4 ns
LOAD         = 1e-15           # the synchroniser flip-flop's D input
MARGIN       = 0.20            # thresholds at 0.20 V and vdd - 0.20 V
WINDOW       = 0.030           # slow ramp either side of each threshold
RAMP_STEP    = 5e-3            # vctl rise a reference cycle in the slow ramps
WARM_CYCLES  = 2
MOVE_CYCLES  = 2
STEP         = 30e-12
GUARD_STEP   = 10e-12
GUARD_POINTS = 8
LOST_BEFORE  = 1e-9            # local breakpoints before a lost time step
LOST_AFTER   = 0.5e-9
LOST_RUNS    = 3
CURRENT_TOL  = 1e-10           # ngspice abstol of the ramp runs
RUN_TIMEOUT  = 120             # seconds, against 5 to 15 for a ramp run
DYNAMIC      = ("hfa", "hfb", "hfqb", "lfa", "lfb", "lfqb")
SETTLE       = 0.5e-9          # outputs may move only this long after a rising edge
FULL_SHARE   = 0.1             # a held output lies within this share of vdd of a rail
MAX_BRACKET  = 6e-3            # widest vctl step allowed across a threshold
KICK_CYCLES  = 4
SHUNT_OHM    = 1e10            # on every node, taken out of the pin current

# ----------------------------------------------------------------------------
# Thresholds from the sampled outputs
# ----------------------------------------------------------------------------


def rising_edges(t, clk, vdd):
    """Times of ref_clk's rising crossings of vdd/2 at the cell's pin."""
    vdd = measure.checked_positive("vdd", vdd)
    edges = measure.crossings(t, clk, vdd / 2, "rise")
    if edges.size < 2:
        raise measure.MeasurementError(f"{edges.size} rising clk edges, needs 2 at least")
    return edges


def held_levels(t, out, edges, vdd, name):
    """The output's level in each cycle after a rising edge, as booleans.

    The output may move only within SETTLE after a rising edge, and must sit
    within FULL_SHARE of vdd of a rail both once it has settled and at the
    end of the cycle, so an output that droops while the flip-flop's output
    node floats, or that is not a logic level, fails.
    """
    t, out = measure.checked_waveform(t, out, name)
    vdd = measure.checked_positive("vdd", vdd)
    edges = np.asarray(edges, dtype=float)
    moves = measure.crossings(t, out, vdd / 2, "both")
    for move in moves:
        before = edges[edges <= move]
        if before.size == 0 or move - before[-1] > SETTLE:
            raise measure.MeasurementError(f"{name} moves at {move:.4e} s, not within "
                                           f"{SETTLE:.1e} s of a rising clk edge")
    if edges[-1] > t[-1]:
        raise measure.MeasurementError(f"{name} ends before the last rising edge")
    flags = None
    for when in (edges[:-1] + SETTLE, edges[1:] - EDGE):
        levels = np.interp(when, t, out)
        loose = (levels > FULL_SHARE * vdd) & (levels < (1 - FULL_SHARE) * vdd)
        if np.any(loose):
            first = int(np.flatnonzero(loose)[0])
            raise measure.MeasurementError(f"{name} sits at {levels[first]:.3f} V at "
                                           f"{when[first]:.4e} s, not a logic level")
        flags = levels > vdd / 2
    return flags


def threshold(vctl, flags, set_below):
    """Threshold and half its bracket, from vctl at each rising edge and the flag it set.

    vctl must rise across the one change of the flag. A flag set below the
    threshold (lo) reads True first, one set above it (hi) False first.
    """
    vctl = measure.checked_vector("vctl samples", vctl, 2)
    flags = np.asarray(flags)
    if flags.dtype != bool or flags.shape != vctl.shape:
        raise measure.MeasurementError(f"flags must be {vctl.size} booleans")
    if not np.all(np.isfinite(vctl)):
        raise measure.MeasurementError("vctl samples are not all finite")
    first = bool(set_below)
    changes = np.flatnonzero(flags[1:] != flags[:-1])
    if flags[0] != first or flags[-1] == first:
        raise measure.MeasurementError(f"the flag reads {flags[0]} to {flags[-1]}, so the ramp "
                                       f"did not pass its threshold")
    if changes.size != 1:
        raise measure.MeasurementError(f"the flag changes {changes.size} times along the ramp")
    below, above = vctl[changes[0]], vctl[changes[0] + 1]
    if not above > below:
        raise measure.MeasurementError(f"vctl falls from {below:.4f} to {above:.4f} V across "
                                       f"the threshold")
    if above - below > MAX_BRACKET:
        raise measure.MeasurementError(f"vctl steps by {1e3 * (above - below):.2f} mV across "
                                       f"the threshold, more than {1e3 * MAX_BRACKET:g} mV")
    return (below + above) / 2, (above - below) / 2


def worst_error(errors, seeds=SEEDS):
    """Largest error bound over the seeds, in V, and its seed.

    Each entry is (signed error, half bracket), and the bound is the
    magnitude of the error plus the half bracket. Every seed must be there.
    """
    if sorted(errors) != sorted(seeds):
        raise measure.MeasurementError(f"errors of seeds {sorted(errors)}, expected "
                                       f"{sorted(seeds)}")
    bounds = {}
    for seed in seeds:
        try:
            error, half = errors[seed]
        except (TypeError, ValueError):
            raise measure.MeasurementError(f"seed {seed}: garbled entry {errors[seed]!r}") \
                from None
        error = measure.checked_number(f"error of seed {seed}", error)
        half = measure.checked_number(f"bracket of seed {seed}", half)
        if half < 0:
            raise measure.MeasurementError(f"seed {seed}: negative bracket {half}")
        bounds[seed] = abs(error) + half
    seed = max(bounds, key=bounds.get)
    return bounds[seed], seed

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------


def clock_source(vdd, stop):
    """ref_clk through 50 ohm, 20 ps edges, first rising edge at one period.

    Each edge is followed by breakpoints every 10 ps for 80 ps, because
    ASAP7 through OSDI lost its time step in the flip-flops when the step
    grew to 30 ps there. With the falling edges left unguarded, 10 of 16
    seeds at ff lost it in the comparator's crossing after a falling edge.
    """
    points = [(0.0, 0.0)]
    start = PERIOD
    while start < stop:
        for time, low, high in ((start, 0.0, vdd), (start + PERIOD / 2, vdd, 0.0)):
            if time < stop:
                points += [(time - EDGE / 2, low), (time + EDGE / 2, high)]
                points += [(time + EDGE / 2 + k * GUARD_STEP, high)
                           for k in range(1, GUARD_POINTS + 1)]
        start += PERIOD
    text = " ".join(f"{time:.6e} {level:.4g}" for time, level in points)
    return [f"vclk clk_src 0 pwl({text})", f"rclk clk_src clk {CLOCK_OHM}"]


def ramp_points(vdd):
    """Source breakpoints of one vctl ramp through both thresholds.

    Each slow part rises RAMP_STEP a cycle over WINDOW either side of its
    threshold, and vctl moves fast between them.
    """
    vdd = measure.checked_positive("vdd", vdd)
    low, high = MARGIN, vdd - MARGIN
    if high - low < 4 * WINDOW:
        raise measure.MeasurementError(f"vdd {vdd} V leaves no room between the windows")
    slow = 2 * WINDOW / RAMP_STEP * PERIOD
    time = WARM_CYCLES * PERIOD
    points = [(0.0, low - WINDOW), (time, low - WINDOW)]
    time += slow
    points.append((time, low + WINDOW))
    time += MOVE_CYCLES * PERIOD
    points.append((time, high - WINDOW))
    time += MOVE_CYCLES * PERIOD
    points.append((time, high - WINDOW))
    time += slow
    points.append((time, high + WINDOW))
    points.append((time + PERIOD, high + WINDOW))
    return points


def guarded(points, losses):
    """Ramp breakpoints with collinear points every GUARD_STEP around each lost time step."""
    times = np.array([time for time, _ in points], dtype=float)
    levels = np.array([level for _, level in points], dtype=float)
    extra = [np.arange(max(loss - LOST_BEFORE, times[0]), min(loss + LOST_AFTER, times[-1]),
                       GUARD_STEP) for loss in losses]
    merged = np.unique(np.concatenate([times] + extra))
    return list(zip(merged, np.interp(merged, times, levels)))


def lost_time(log):
    """Time of a lost time step in an ngspice log, or None."""
    match = re.search(rf"Timestep too small; time = ({NUMBER})", log)
    return float(match.group(1)) if match else None


def dynamic_start(cell="xmon"):
    """Initial levels of the flip-flops' dynamic nodes.

    They float at DC, and from the levels that the operating point left
    them at, seed 5 at ss stepped at the first clk edge for minutes. They
    start at vdd, as with clk low and vctl below both thresholds.
    """
    return ".ic " + " ".join(f"v({cell}.{node})={{vdd}}" for node in DYNAMIC)


def ramp_deck(corner, seed, step, losses=()):
    """The seed goes ahead of the corner header, because ngspice keeps the first seed option."""
    vdd = corner.vdd
    points = guarded(ramp_points(vdd), losses)
    stop = points[-1][0]
    lines = deck_head("vctl_mon bench", corner, package=True, decap=True)
    lines.insert(1, seed_option(seed).strip())

    # With the default 1 pA current tolerance, seed 9 at tt stepped at
    # femtoseconds for minutes while vctl crossed the lo threshold and no
    # node moved by 1 mV. 100 pA is under 1e-4 of any branch current here.
    lines.append(f".options abstol={CURRENT_TOL:g}")
    text = " ".join(f"{time:.6e} {level:.6f}" for time, level in points)
    lines += clock_source(vdd, stop)
    lines += [f"vramp vctl_src 0 pwl({text})",
              f"rramp vctl_src vctl {SOURCE_OHM}",
              f"c1 vctl vdd {{{C_1}*cap_scale}}",
              "xmon vctl clk hi lo vdd 0 vctl_mon",
              f"chi hi 0 {LOAD:g}", f"clo lo 0 {LOAD:g}"]
    lines += [f"cw_{node} {node} 0 {{cwire}}" for node in ("vctl", "clk", "hi", "lo")]
    lines += [dynamic_start()]
    lines += control_block("waves.txt", stop, step,
                           ["v(vctl)", "v(clk)", "v(hi)", "v(lo)", "v(vdd)"])
    return "\n".join(lines) + "\n"


def seed_run(corner, seed):
    """Signed threshold errors and half brackets of one seed, in V."""
    label = f"seed{seed:02d}"
    workdir = run_dir(label)

    # ASAP7 through OSDI can lose its time step where a comparator's output
    # crosses the next gate's threshold, at any step. The run is repeated
    # with breakpoints every 10 ps around each loss, which passed it.
    losses = []
    for attempt in range(LOST_RUNS + 1):
        (workdir / "ramp.log").unlink(missing_ok=True)
        try:
            result = run_deck(ramp_deck(corner, seed, STEP, losses), workdir, "ramp",
                              timeout_s=RUN_TIMEOUT)
            break
        except SimulationError:
            log = workdir / "ramp.log"
            loss = lost_time(log.read_text()) if log.exists() else None
            if attempt == LOST_RUNS or loss is None or loss in losses:
                raise
            losses.append(loss)
            print(f"{label}: time step lost at {1e9 * loss:.4f} ns, repeated with "
                  f"breakpoints around it")
    log_cpu(label, result)
    waves = result.waves()
    t = waves["time"]
    vdd = float(np.mean(waves["v(vdd)"]))
    edges = rising_edges(t, waves["v(clk)"], vdd)
    samples = np.interp(edges[:-1], t, waves["v(vctl)"])
    supply = np.interp(edges[:-1], t, waves["v(vdd)"])
    lo = held_levels(t, waves["v(lo)"], edges, vdd, "lo")
    hi = held_levels(t, waves["v(hi)"], edges, vdd, "hi")

    # split the ramp between the windows so each flag sees one threshold
    middle = samples < vdd / 2
    low, low_half = threshold(samples[middle], lo[middle], set_below=True)
    high, high_half = threshold(samples[~middle], hi[~middle], set_below=False)
    if np.any(lo[~middle]) or np.any(hi[middle]):
        raise measure.MeasurementError(f"seed {seed}: lo set above the window centre or hi "
                                       f"set below it")
    at_high = supply[~middle][np.argmin(np.abs(samples[~middle] - high))]
    return dict(low=(low - MARGIN, low_half), high=(high - (at_high - MARGIN), high_half),
                cpu=result.cpu_s, losses=len(losses))

# ----------------------------------------------------------------------------
# Kickback, power and leakage without mismatch
# ----------------------------------------------------------------------------


def kick_deck(corner, level, step):
    """vctl held at one level through SOURCE_OHM without C_1, so the pin's charge flows in vsrc.

    The flip-flops' stack nodes float at DC, so every node carries a shunt
    for the operating point, weak enough to leave the pin's leakage readable.
    """
    stop = (KICK_CYCLES + 1) * PERIOD
    lines = deck_head("vctl_mon kickback", corner, package=True, decap=True, shunt=SHUNT_OHM)
    lines += clock_source(corner.vdd, stop)
    lines += [f"vsrc vctl_src 0 {level:.6f}", f"rsrc vctl_src vctl {SOURCE_OHM}",
              "xmon vctl clk hi lo vdd 0 vctl_mon",
              f"chi hi 0 {LOAD:g}", f"clo lo 0 {LOAD:g}"]
    lines += [f"cw_{node} {node} 0 {{cwire}}" for node in ("vctl", "clk", "hi", "lo")]
    lines += [dynamic_start()]
    lines += control_block("waves.txt", stop, step,
                           ["v(clk)", "v(vctl)", "v(vctl_src)", "i(vsrc)", "i(vsupply)",
                            "v(vdd)"])
    return "\n".join(lines) + "\n"


def charge_swing(t, current, t_start, t_stop):
    """Peak-to-peak charge that the pin exchanges with its source over the window, in C.

    The window's mean current (leakage and shunt) is taken out first, so
    what is left is the charge that the clock kicks in and takes back.
    """
    t, current = measure.checked_waveform(t, current, "source current")
    t_start, t_stop = measure.checked_window(t, t_start, t_stop)
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(times, t, current)
    steps = np.diff(times) * (values[1:] + values[:-1]) / 2
    charge = np.concatenate(([0.0], np.cumsum(steps)))
    charge -= (times - t_start) * charge[-1] / (t_stop - t_start)
    return float(np.max(charge) - np.min(charge))


def pin_leakage(t, current, shunted, t_start, t_stop, shunt=SHUNT_OHM):
    """Mean current into the vctl pin over the window, in A, less the shunts' own.

    shunted is the sum of the voltages of the nodes between the source and
    the pin, each of which carries a shunt to ground. ngspice's source
    current flows into its + node, so current that the pin draws reads
    negative there and positive here.
    """
    t, current = measure.checked_waveform(t, current, "source current")
    _, shunted = measure.checked_waveform(t, shunted, "shunted voltage")
    shunt = measure.checked_positive("shunt", shunt)
    t_start, t_stop = measure.checked_window(t, t_start, t_stop)
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    drawn = -np.interp(times, t, current) - np.interp(times, t, shunted) / shunt
    return float(np.trapezoid(drawn, times) / (t_stop - t_start))


def kick_run(corner, level, label):
    result, _ = run_retrying(lambda step: kick_deck(corner, level, step), run_dir(label),
                             "kick", STEP)
    log_cpu(label, result)
    waves = result.waves()
    t = waves["time"]
    vdd = float(np.mean(waves["v(vdd)"]))
    rises = rising_edges(t, waves["v(clk)"], vdd)
    start, stop = rises[1] - EDGE, rises[-1] - EDGE
    kick = charge_swing(t, waves["i(vsrc)"], start, stop)
    leak = pin_leakage(t, waves["i(vsrc)"], waves["v(vctl)"] + waves["v(vctl_src)"], start, stop)
    power = measure.average_power(t, waves["i(vsupply)"], corner.vdd, start, stop)
    return dict(kick=kick, leak=leak, power=power, cpu=result.cpu_s)

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------


def main():
    corner = bench_corner(cells=CELLS)
    print(f"corner {corner.name}: vdd {corner.vdd} V, {corner.temp} degC")

    # kickback, power and leakage without mismatch
    runs = []
    for name, level in (("low", MARGIN), ("centre", corner.vdd / 2),
                        ("high", corner.vdd - MARGIN)):
        run = kick_run(corner, level, f"kick_{name}")
        runs.append(run)
        print(f"vctl at {level:.3f} V: kickback {1e18 * run['kick']:.3f} aC peak to peak, "
              f"leakage {1e12 * run['leak']:+.3f} pA, power {1e6 * run['power']:.2f} uW")
    kick = max(run["kick"] for run in runs)
    leak = max(abs(run["leak"]) for run in runs)
    power = max(run["power"] for run in runs)
    print(f"kickback of {1e18 * kick:.3f} aC moves C_1 by {1e6 * kick / C_1:.5f} uV")

    # mismatched copy of the cell
    text, devices = with_mismatch(Path(corner.netlist).read_text())
    copy = run_dir("mismatch") / "cells_mismatch.spice"
    copy.write_text(text)
    seeded = dataclasses.replace(corner, netlist=copy)
    print(f"mismatch: delvtrand of {1e3 * SIGMA_ONE_FIN_V:g} mV / sqrt(nfin) sigma on "
          f"{devices} FinFET lines of vctl_mon")

    lows, highs = {}, {}
    for seed in SEEDS:
        run = seed_run(seeded, seed)
        lows[seed], highs[seed] = run["low"], run["high"]
        print(f"seed {seed:2d}: lo threshold error {1e3 * run['low'][0]:+.2f} mV "
              f"(bracket +-{1e3 * run['low'][1]:.2f}), hi threshold error "
              f"{1e3 * run['high'][0]:+.2f} mV (bracket +-{1e3 * run['high'][1]:.2f})")

    low, low_seed = worst_error(lows)
    high, high_seed = worst_error(highs)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"worst lo error bound at seed {low_seed}, worst hi error bound at seed {high_seed}")
    print(f"leak_na = {1e9 * leak:.4f}")
    print(f"kick_ac = {1e18 * kick:.3f}")
    print(f"power_uw = {1e6 * power:.2f}")
    print(f"vctl_mon_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"low_mv = {1e3 * low:.2f}")
    print(f"high_mv = {1e3 * high:.2f}")
    print(f"samples = {len(SEEDS)}")
    print(f"sigma_mv = {1e3 * SIGMA_ONE_FIN_V:g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError) as error:
        sys.exit(f"vctl_mon bench failed: {error}")
