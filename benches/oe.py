# ============================================================================
# oe.py                  output enable bench of the buffer
# ============================================================================

import itertools
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from bausel import measure, spice  # noqa: E402
from bausel.blocks import buffer_state  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus and load
# ----------------------------------------------------------------------------
# The ring stand-in of the buffer bench drives the buffer at the two ends of
# the output range. oe comes through 1 kohm like a sequencer output and
# changes at eight phases of the output period, so that every part of the
# retimer's cycle is met. Between the two phases where the start moves by a
# whole period, oe is then placed by bisection to within APERTURE of the
# retimer's sampling edge, where a late decision would cut a pulse, and the
# same is done for the stop, whose falling oe meets the edge elsewhere. The
# search runs its bands with oe low at up to 1.9 times the target, which the
# 10 GHz run stands for.

FREQUENCIES   = (5.0e9, 2.5e9)
SEARCH_FREQ   = 10.0e9
PHASES        = 8
APERTURE      = 0.5e-12
SOURCE_OHM    = 100
LOGIC_OHM     = 1000
RING_NODE     = 10e-15
EDGE_SHARE    = 0.25
OE_EDGE       = 20e-12
LOAD          = 20e-15
MAX_STEP      = 1e-12
CYCLES_OFF    = 5
CYCLES_ON     = 8
CYCLES_AFTER  = 4
SEARCH_CYCLES = 20
WIDTH_LIMIT   = 5.0            # first and last pulse against the steady width, %
GLITCH_SHARE  = 0.1            # highest clk_out while disabled, share of vdd
RUNT_SHARE    = 0.4            # narrowest pulse from any start state, share of the period

# Each latch of the retimer is shut in some operating point and can power up
# either way, so the start-state runs set both by initial condition: the
# master's first node and the slave's disable node, each low or high. en is
# low for the first EN_CYCLES, as the sequencer holds it through reset, while
# the ring stand-in already runs, which is harder on the reset than the
# stopped ring of the loop.
START_STATES  = [(first, disable) for first in (False, True) for disable in (False, True)]
EN_CYCLES     = 2

# The stand-in starts with inp rising, or swapped with inp falling, so that
# the first half period meets the slave open in one and shut in the other.
START_PHASES  = (False, True)


def retimer_state(buffer, first_high, disable_high):
    """.ic text of the retimer with each latch's node set either way."""
    def level(high):
        return "{vdd}" if high else "0"
    return (f"v({buffer}first)={level(first_high)} v({buffer}second)={level(not first_high)} "
            f"v({buffer}disable)={level(disable_high)} v({buffer}enable)={level(not disable_high)}")


def deck(corner, frequency, oe_points, stop, enabled, step=MAX_STEP, state=None, en_points=None,
         swapped=False):
    period = 1 / frequency
    edge = EDGE_SHARE * period
    flat = period / 2 - edge
    low = corner.vdd / 2
    first, second = (corner.vdd, low) if swapped else (low, corner.vdd)
    oe = " ".join(f"{time:.6e} {level:.4g}" for time, level in oe_points)
    en = " ".join(f"{time:.6e} {level:.4g}" for time, level in (en_points or [(0.0, corner.vdd)]))
    return f"""* output enable bench
.include {corner.header}
.include {corner.netlist}
.options method=trap

vdd vdd 0 {corner.vdd}
vss vss 0 0
vrp srcp 0 pulse({first} {second} 0 {edge} {edge} {flat} {period})
vrn srcn 0 pulse({second} {first} 0 {edge} {edge} {flat} {period})
rrp srcp inp {SOURCE_OHM}
rrn srcn inn {SOURCE_OHM}
crp inp 0 {RING_NODE}
crn inn 0 {RING_NODE}
voe src_oe 0 pwl({oe})
roe src_oe oe {LOGIC_OHM}
ven src_en 0 pwl({en})
ren src_en en {LOGIC_OHM}

xbuf inp inn oe en out vdd vss buffer
cload out 0 {LOAD:g}
.ic {state or buffer_state("xbuf.", enabled)}

.control
tran {step / 4} {stop:.6e} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out) v(oe)
echo bench_done = 1
.endc
.end
"""

# ----------------------------------------------------------------------------
# Pulse measurement
# ----------------------------------------------------------------------------


def high_pulses(rises, falls):
    """Rise and fall of every high pulse, from a wave that starts and ends low."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if not (np.all(np.isfinite(rises)) and np.all(np.isfinite(falls))):
        raise measure.MeasurementError("edge times hold NaN or infinite values")
    if rises.size != falls.size:
        raise measure.MeasurementError(f"{rises.size} rising and {falls.size} falling edges; "
                                       "the output must start and end low")
    edges = np.empty(2 * rises.size)
    edges[0::2], edges[1::2] = rises, falls
    if np.any(np.diff(edges) <= 0):
        raise measure.MeasurementError("rising and falling edges do not alternate")
    return np.column_stack((rises, falls))


def edge_widths(pulses):
    """First and last pulse widths against the median of the pulses between, in %."""
    pulses = np.asarray(pulses, dtype=float).reshape(-1, 2)
    if pulses.shape[0] < 3:
        raise measure.MeasurementError(f"{pulses.shape[0]} pulses, the steady width needs 3")
    widths = pulses[:, 1] - pulses[:, 0]
    steady = float(np.median(widths[1:-1]))
    if not steady > 0:
        raise measure.MeasurementError("no steady pulse width")
    shares = 100 * (widths / steady - 1)
    return float(shares[0]), float(shares[-1]), float(shares.min()), steady


def worst_share(shares):
    """The share farthest from 0, with its sign."""
    shares = [float(share) for share in shares]
    if not shares or not np.all(np.isfinite(shares)):
        raise measure.MeasurementError(f"no usable width in {shares}")
    return max(shares, key=abs)


def peak_outside(time, wave, pulses, guard):
    """Highest level of the wave away from every pulse by guard."""
    time = measure.checked_increasing("time", time, 2)
    wave = np.asarray(wave, dtype=float)
    if wave.shape != time.shape or not np.all(np.isfinite(wave)):
        raise measure.MeasurementError("wave does not match its time axis")
    outside = np.ones(time.size, dtype=bool)
    for rise, fall in np.asarray(pulses, dtype=float).reshape(-1, 2):
        outside &= (time < rise - guard) | (time > fall + guard)
    if not np.any(outside):
        raise measure.MeasurementError("no time outside the pulses")
    return float(wave[outside].max())

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------


def oe_points(vdd, edges, start_high=False):
    """oe as pwl points, toggling at each of the given times."""
    level = vdd if start_high else 0.0
    points = [(0.0, level)]
    for time in edges:
        points += [(time, level), (time + OE_EDGE, vdd - level)]
        level = vdd - level
    return points


def toggle_run(corner, frequency, phase):
    """oe rises after CYCLES_OFF and falls CYCLES_ON later, each at the given share of a period."""
    period = 1 / frequency
    rise = (CYCLES_OFF + phase) * period
    fall = rise + CYCLES_ON * period
    stop = fall + CYCLES_AFTER * period
    label = f"{corner.name}_{frequency / 1e9:g}ghz_phase{phase:.5f}"
    result, step = spice.run_retrying(
        lambda step: deck(corner, frequency, oe_points(corner.vdd, (rise, fall)), stop, False,
                          step),
        spice.run_dir(f"oe/{label}"), label, MAX_STEP)
    spice.log_cpu(label, result, steps=int(stop / step))
    t, out = measure.read_waves(result.workdir / "waves.txt", ["time", "v(out)"])
    half = corner.vdd / 2
    pulses = high_pulses(measure.crossings(t, out, half, "rise"),
                         measure.crossings(t, out, half, "fall"))
    first, last, narrowest, steady = edge_widths(pulses)
    glitch = peak_outside(t, out, pulses, period / 4)
    return dict(first=first, last=last, narrowest=narrowest, steady=steady, glitch=glitch,
                start=(pulses[0, 0] - rise) / period, stop=(pulses[-1, 1] - fall) / period,
                count=pulses.shape[0], cpu=result.cpu_s)


def start_run(corner, frequency, first_high, disable_high, swapped=False):
    """en and oe low from power-up with the retimer in a given start state, en high, then one oe pulse.

    clk_out must stay low until oe rises, and no pulse may fall under
    RUNT_SHARE of the period.
    """
    period = 1 / frequency
    rise = CYCLES_OFF * period
    fall = rise + CYCLES_ON * period
    stop = fall + CYCLES_AFTER * period
    label = (f"{corner.name}_{frequency / 1e9:g}ghz_first{int(first_high)}_disable{int(disable_high)}"
             f"{'_swapped' if swapped else ''}")
    state = retimer_state("xbuf.", first_high, disable_high)
    result, step = spice.run_retrying(
        lambda step: deck(corner, frequency, oe_points(corner.vdd, (rise, fall)), stop, False, step,
                          state=state, en_points=oe_points(corner.vdd, (EN_CYCLES * period,)),
                          swapped=swapped),
        spice.run_dir(f"oe/{label}"), label, MAX_STEP)
    spice.log_cpu(label, result, steps=int(stop / step))
    t, out = measure.read_waves(result.workdir / "waves.txt", ["time", "v(out)"])
    half = corner.vdd / 2
    rises = measure.crossings(t, out, half, "rise")
    falls = measure.crossings(t, out, half, "fall")

    # A start state with the slave enabled and inp high puts out high at
    # time zero. That level is no pulse, since it has no rising edge, but it
    # must end within a period.
    initial_high = 0.0
    if out[0] > half:
        if not falls.size:
            raise measure.MeasurementError("clk_out never falls from its initial state")
        initial_high, falls = float(falls[0]), falls[1:]
    pulses = high_pulses(rises, falls)
    if not pulses.shape[0]:
        raise measure.MeasurementError("no pulse after oe rose")
    widths = (pulses[:, 1] - pulses[:, 0]) / period
    return dict(early=int(np.sum(rises < rise)), narrowest=float(widths.min()), count=int(rises.size),
                initial_high=initial_high / period, cpu=result.cpu_s)


def search_run(corner):
    """oe low throughout at the search's highest frequency."""
    period = 1 / SEARCH_FREQ
    stop = SEARCH_CYCLES * period
    label = f"{corner.name}_search"
    result, step = spice.run_retrying(
        lambda step: deck(corner, SEARCH_FREQ, oe_points(corner.vdd, ()), stop, False, step),
        spice.run_dir(f"oe/{label}"), label, MAX_STEP)
    spice.log_cpu(label, result, steps=int(stop / step))
    t, out = measure.read_waves(result.workdir / "waves.txt", ["time", "v(out)"])
    pulses = measure.crossings(t, out, corner.vdd / 2, "rise").size
    return pulses, float(np.max(out)), result.cpu_s


def phase_runs(corner, frequency):
    """Runs at the grid of phases, then bisection onto the sampling edge of each oe edge."""
    runs = {phase / PHASES: toggle_run(corner, frequency, phase / PHASES) for phase in range(PHASES)}
    for key in ("start", "stop"):
        grid = sorted(runs)
        jumps = [(a, b) for a, b in zip(grid, grid[1:] + [grid[0] + 1])
                 if runs[b % 1][key] - runs[a][key] > 0.5]
        if len(jumps) != 1:
            raise measure.MeasurementError(f"the {key} moves by a period {len(jumps)} times "
                                           "over one period of oe phase")
        early, late = jumps[0]
        while (late - early) / frequency > APERTURE:
            middle = (early + late) / 2
            if middle % 1 not in runs:
                runs[middle % 1] = toggle_run(corner, frequency, middle % 1)
            if runs[middle % 1][key] > runs[early % 1][key] + 0.5:
                late = middle
            else:
                early = middle
    return runs


def main():
    local = os.environ.get("BAUSEL_CORNER", "tt")
    corner = spice.bench_corner(workdir=spice.run_dir(f"oe/{local}"), cells=["buffer"])
    cpu = 0.0
    firsts, lasts, narrowest, glitches, starts, stops = [], [], [], [], [], []
    for frequency in FREQUENCIES:
        runs = phase_runs(corner, frequency)
        for phase, run in sorted(runs.items()):
            cpu += run["cpu"]
            print(f"{frequency / 1e9:.1f} GHz, oe at {phase:.5f} of a period: {run['count']} pulses, "
                  f"steady {run['steady'] * 1e12:.2f} ps, first {run['first']:+.2f} %, "
                  f"last {run['last']:+.2f} %, start after {run['start']:.3f} and stop after "
                  f"{run['stop']:.3f} periods, {run['glitch'] * 1e3:.1f} mV while disabled")
            firsts.append(run["first"])
            lasts.append(run["last"])
            narrowest.append(run["narrowest"])
            glitches.append(run["glitch"])
            starts.append(run["start"])
            stops.append(run["stop"])
    search_pulses, search_peak, seconds = search_run(corner)
    cpu += seconds
    glitches.append(search_peak)

    # Start states of the retimer
    early, runts, initial = 0, [], []
    for frequency in FREQUENCIES:
        for (first_high, disable_high), swapped in itertools.product(START_STATES, START_PHASES):
            run = start_run(corner, frequency, first_high, disable_high, swapped)
            cpu += run["cpu"]
            early += run["early"]
            runts.append(run["narrowest"])
            initial.append(run["initial_high"])
            print(f"{frequency / 1e9:.1f} GHz, master first {'high' if first_high else 'low'}, slave disable "
                  f"{'high' if disable_high else 'low'}, inp {'falling' if swapped else 'rising'} first: "
                  f"{run['early']} pulses before oe rose, {run['count']} in all, "
                  f"narrowest {run['narrowest'] * 100:.1f} % of the period, "
                  f"high from the start for {run['initial_high']:.2f} periods")

    print(f"oe_first_pct     = {worst_share(firsts):.2f}")
    print(f"oe_last_pct      = {worst_share(lasts):.2f}")
    print(f"oe_narrowest_pct = {min(narrowest):.2f}")
    print(f"oe_start_periods = {max(starts):.2f}")
    print(f"oe_stop_periods  = {max(stops):.2f}")
    print(f"oe_glitch_mv     = {1e3 * max(glitches):.1f}")
    print(f"oe_search_pulses = {search_pulses}")
    print(f"oe_start_early_pulses = {early}")
    print(f"oe_start_narrowest_pct = {100 * min(runts):.1f}")
    print(f"oe_start_high_periods = {max(initial):.2f}")
    print(f"oe_cpu_s         = {cpu:.1f}")

    failures = []
    if abs(worst_share(firsts)) > WIDTH_LIMIT or abs(worst_share(lasts)) > WIDTH_LIMIT:
        failures.append(f"a first or last pulse is more than {WIDTH_LIMIT:g} % off the steady width")
    if min(narrowest) < -WIDTH_LIMIT:
        failures.append("a pulse is narrower than the steady width allows")
    if max(glitches) > GLITCH_SHARE * corner.vdd:
        failures.append("clk_out rose while disabled")
    if search_pulses:
        failures.append(f"{search_pulses} pulses with oe low at {SEARCH_FREQ / 1e9:g} GHz")
    if early:
        failures.append(f"{early} pulses before oe rose from the retimer's start states")
    if max(initial) > 1:
        failures.append("clk_out stays high from a start state for over a period")
    if min(runts) < RUNT_SHARE:
        failures.append(f"a pulse from a start state is under {RUNT_SHARE * 100:g} % of the period")
    if failures:
        raise SystemExit("oe bench failed: " + "; ".join(failures))


if __name__ == "__main__":
    main()
