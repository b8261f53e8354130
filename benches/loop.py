# ============================================================================
# loop.py                closed-loop settling and transistor runs at N = 20
# ============================================================================

import argparse
import dataclasses
import json
import math
import resource
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from bausel import measure                                        # noqa: E402
from bausel.blocks import (C_1, C_2, F_REF, START_NS, START_PULSE,  # noqa: E402
                           chain_run, lock_trim, run_stepping,
                           control_block, deck_head, gate_loads, kick, logic_sources,
                           loop_gains, reference_pwl, ring_kick, run_dir)
from bausel.loopdesign import LoopDesignError                     # noqa: E402
from bausel.phase import LoopModel                                # noqa: E402
from bausel.spice import ROOT, SimulationError, bench_corner, log_cpu, run_deck  # noqa: E402

# ----------------------------------------------------------------------------
# Loop constants
# ----------------------------------------------------------------------------

N_DIV      = 20
F_TARGET   = N_DIV * F_REF
STEP_PS    = 100e-12           # settling run's phase step
MOVE       = 30e-12            # reference move of the transistor run
TRIM_TOL   = 2e-4              # trimmed frequency error
TRIM_RUNS  = 6                 # trim runs after the band choice, at most
TRIM_NEAR  = 3e-3              # error under which the trim's runs are long
CELLS      = ["hold_gate", "pfd", "lock_det", "pump", "biasgen", "vco_cell", "div2", "divp",
              "buffer", "vctl_mon"]
PLL_SPICE  = ROOT / "spice" / "pll.spice"
BEHAV      = ROOT / "spice" / "behavioural.spice"
OMEGA_C    = 2 * math.pi * 9.8e6

SETTLE_CYCLES   = 62           # 248 ns of reference after the preset
SETTLE_STEP     = 4e-12        # settling run's largest step (loop bench notes, section 11)
RELEASE_READ    = 0.6e-9       # after hold's release, before the first pfd edge
COMPARE_CYCLES  = 40           # settling cycles compared with the model
DRIFT_LIMIT     = 2e-12        # phase error drift across the spur window
MOVE_BEFORE     = 1            # settling continuation: cycles before the move
TRAN_SETTLE     = 6            # transistor run: cycles before the spur window (loop bench notes, section 13)
TRAN_WINDOW     = 4            # cycles for spur and power
TRAN_AFTER      = 6            # cycles after the move
LOCK_FIRST      = 2            # transistor run: first cycle whose phase_ok counts
TRAN_TAIL       = 0.5e-9       # run on past the last reference edge
Y_HALF_BUFFER   = 4            # half-buffer gm is a ring stage's over y
BAND_STOP       = 0.9e-9       # band choice and short trim runs
BAND_START      = 0.25e-9
TRIM_STEP       = 2e-12        # band and short trim runs
TRAN_STEP       = 2e-12        # transistor run and its placement (loop bench notes, section 11)
CHAIN_STOP      = 6.8e-9       # trim runs, long enough for the first fb edge
# divp loads P on a div2 edge while div_rstb is low, so the reset is held
# over the ring's first div2 edges, as the sequencer holds it (0.42 ns at N = 10)
DIV_RELEASE     = 1.0e-9
# At ss both gmin steppings fail on every deck with the transistor ring, for
# about 50 s of a full deck's operating point, before source stepping finds
# the same point, so these decks go straight to source stepping. Where that
# fails (a few chain decks at tt and ff) the deck runs again with gmin stepping.
GMIN_STEPS      = 0
LOOP_NODES      = ["vctl", "vbp", "vbn", "up", "upb", "dn", "dnb"]
LOOP_BLOCKS     = ["xpfd.", "xpump.", "xbias."]
TAIL_FIT        = 20           # settling cycles that fit the slow tail
TAIL_CREEP      = 0.1e-12      # phase error step a cycle of a tail that only creeps
NODE_CREEP      = 1e-6         # vctl and vbp step a cycle of the same
TRIM_NODES      = ["xpump.trim_int", "xpump.trim_prop"]
PLACE_MARGIN    = 0.1e-9       # placement run past the expected first fb edge
SYNC_LOAD       = 2e-15        # the sequencer's synchroniser input on vctl_hi and vctl_lo
CORRECTION_SPAN = (1e-3, 1.5)  # search range of the correction a cycle
CORRECTION_GRID = 300

# ----------------------------------------------------------------------------
# Band choice and trim
# ----------------------------------------------------------------------------


def short_run(corner, band, vctl, label, n=N_DIV):
    """Frequency-only chain run at the trim's step, doubled once when too short to read."""
    for stop in (BAND_STOP, 2 * BAND_STOP):
        try:
            return chain_run(corner, band, vctl, stop, label, p_code=n // 2,
                             t_start=BAND_START, step=TRIM_STEP, gmin_steps=GMIN_STEPS,
                             div_release=DIV_RELEASE)
        except measure.MeasurementError as failure:
            if stop > BAND_STOP:
                raise
            print(f"{label}: {failure}, run again at {2 * stop * 1e9:.1f} ns")


def choose_band(corner, n=N_DIV):
    """Sequencer-like binary search at the window centre, then the nearer neighbour."""
    target = n * F_REF
    centre = corner.vdd / 2
    cache = {}

    def freq(band):
        if band not in cache:
            cache[band] = short_run(corner, band, centre, f"band{band}", n)
        return cache[band]["freq"]

    band = 0
    for bit in (4, 2, 1):
        if freq(band | bit) <= target:
            band |= bit
    if band < 7 and abs(freq(band + 1) - target) < abs(freq(band) - target):
        band += 1
    for code, run in sorted(cache.items()):
        print(f"band {code} at the window centre: {run['freq'] / 1e9:.4f} GHz")
    return band, cache[band]


def trim_slopes(points):
    """K_VCO, dvbp/dvctl and dvbn/dvctl from the newest two long trim runs, else short ones."""
    for long in (True, False):
        pair = [point for point in points if point.long == long][-2:]
        if len(pair) == 2 and pair[0].vctl != pair[1].vctl:
            (v1, r1), (v2, r2) = [(point.vctl, point.run) for point in pair]
            return dict(k_vco=(r2["freq"] - r1["freq"]) / (v2 - v1),
                        a_p=(r2["vbp"] - r1["vbp"]) / (v2 - v1),
                        a_n=(r2["vbn"] - r1["vbn"]) / (v2 - v1),
                        kind="long" if long else "short")
    raise measure.MeasurementError("trim: no two runs of one kind give the slopes")


def trim(corner, band, window, centre_run, n=N_DIV, step=TRIM_STEP):
    """Lock-point trim from the band choice run, ending on a long run within TRIM_TOL.

    The long runs are made at the step of the run that starts from the trim
    (design review, R33), and the short ones at TRIM_STEP, since they only steer.
    """
    target = n * F_REF
    centre = corner.vdd / 2
    print(f"trim 0: vctl {centre:.5f} V, frequency error "
          f"{1e2 * (centre_run['freq'] / target - 1):+.4f} % (band choice run)")

    def run(vctl, long):
        label = f"trim_{'long' if long else 'short'}{len(made) + 1}"
        made.append(label)
        if long:
            return chain_run(corner, band, vctl, CHAIN_STOP, label, p_code=n // 2, step=step,
                             gmin_steps=GMIN_STEPS, div_release=DIV_RELEASE)
        return short_run(corner, band, vctl, label, n)

    made = []
    found = lock_trim(run, target, [(centre, centre_run)], window, TRIM_TOL, TRIM_RUNS,
                      near=TRIM_NEAR)
    trimmed = found["run"]
    if trimmed["divider_delay"] is None:
        raise SimulationError("trim: no feedback edge after the ring started")
    slopes = trim_slopes(found["points"])
    return found["vctl"], found["error"], trimmed, slopes

# ----------------------------------------------------------------------------
# Fitted ring
# ----------------------------------------------------------------------------


def ring_fit(trimmed, slopes, response):
    """kp and kn of the fitted ring from the kick and the trim's K_VCO.

    The kick fixes the phase gained for the vbp and vbn excursions it made,
    and the trim points fix the slow gain through vctl:
        kp A_p + kn A_n = gained
        kp a_p + kn a_n = K_VCO
    """
    matrix = np.array([[response["area_vbp"], response["area_vbn"]],
                       [slopes["a_p"], slopes["a_n"]]])
    target = np.array([response["gained"], slopes["k_vco"]])
    scale = np.abs(matrix).max(axis=1, keepdims=True)
    if abs(np.linalg.det(matrix / scale)) < 1e-3:
        raise measure.MeasurementError(f"ring fit is singular: {matrix.tolist()}")
    kp, kn = np.linalg.solve(matrix, target)
    return dict(f0=trimmed["freq"], kp=float(kp), kn=float(kn), vbp0=trimmed["vbp"],
                vbn0=trimmed["vbn"], vdd0=trimmed["vdd"], tdiv=trimmed["divider_delay"],
                supply=trimmed["supply"])

# ----------------------------------------------------------------------------
# Settling run: pfd, pump and biasgen transistors, ring and dividers fitted
# ----------------------------------------------------------------------------


def settling_deck(corner, band, fit, ref_edges, tstop, ic, phase0, tmax, save_state, n=N_DIV):
    lines = deck_head("settling run", corner, [BEHAV], package=True, decap=True)
    # a continued run starts settled, so it takes no start pulses
    lines += logic_sources(band, p_code=n // 2, pulses={} if not save_state else START_PULSE)
    lines += reference_pwl(ref_edges, corner.vdd)
    lines += ["xpfd ref_clk fb hold up upb dn dnb vdd 0 pfd",
              "xpump up upb dn dnb vctl vbp vbn hold band0 band1 band2 vdd 0 pump",
              f"c1 vctl vdd {{{C_1}*cap_scale}}",
              f"c2 vbp vdd {{{C_2}*cap_scale}}",
              "xbias vctl vbp vbn band0 band1 band2 en vdd 0 biasgen",
              f"xvco vbp vbn fb vdd 0 vcodiv_b f0={fit['f0']:.9e} kp={fit['kp']:.6e} "
              f"kn={fit['kn']:.6e} vbp0={fit['vbp0']:.6f} vbn0={fit['vbn0']:.6f} "
              f"vdd0={fit['vdd0']:.6f} ndiv={n} "
              f"cvbp={fit['cbp']:.4e} cvbn={fit['cbn']:.4e} tdiv={fit['tdiv']:.4e} "
              f"phase0={phase0:.9f}",
              # the fitted blocks draw their supply current here, so that vdd
              # sits where it does in the transistor run
              f"iblocks vdd 0 dc {fit['supply']:.6e}"]
    lines += [f"cw_{node} {node} 0 {{cwire}}" for node in LOOP_NODES]
    lines += [f".ic {ic}"]
    prints = ["wrnodev final.ic"] if save_state else []
    lines += control_block("waves.txt", tstop, tmax,
                           ["v(ref_clk)", "v(fb)", "v(vbp)", "v(vctl)", "v(xvco.dev)", "v(vdd)"]
                           + [f"v({node})" for node in TRIM_NODES], prints)
    return "\n".join(lines) + "\n"


def read_state(path):
    """Node voltages written by wrnodev, as a dict of node name to volts."""
    state = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith(".ic"):
            name, _, value = line[3:].partition("=")
            name = name.strip()
            if not (name.startswith("v(") and name.endswith(")")):
                raise measure.MeasurementError(f"unparsed state line: {line}")
            state[name[2:-1]] = float(value)
    if not state:
        raise measure.MeasurementError(f"no node voltages in {path}")
    return state


def loop_state(state, prefix=""):
    """.ic text of the pfd, pump and biasgen nodes, device-internal nodes left out.

    vdd is held at its settled value too, because C_1 and C_2 hang from vdd
    and must start with the charge they had, whatever the new operating
    point draws from the supply.
    """
    picked = {name: value for name, value in state.items() if "#" not in name
              and (name in LOOP_NODES or name.startswith(tuple(LOOP_BLOCKS)))}
    missing = [name for name in LOOP_NODES + ["vdd"] if name not in state]
    if missing:
        raise measure.MeasurementError(f"settled state lacks {missing}")
    text = " ".join(f"v({prefix}{name})={value:.6f}" for name, value in sorted(picked.items()))
    return f"{text} v(vdd)={state['vdd']:.6f}"


def cycle_means(t, values, refs):
    return np.array([np.mean(values[(t >= start) & (t < stop)])
                     for start, stop in zip(refs[:-1], refs[1:])])


def tail_start(waves, refs, errors, state):
    """Phase error and state at the end of the settling run's slow tail.

    The 100 ps step leaves a tail with the integral path's time constant
    that is still several ps at the end of the run. vctl and vbp are moved
    to the limits of their cycle means, and the phase error to its own.
    """
    t = waves["time"]
    window = refs[-TAIL_FIT - 1:]
    # a tail that only creeps with the trims has no geometric limit, so its
    # last value stands; 0.1 ps a cycle is 0.4 ps over the spur window
    limit, ratio = measure.tail_limit(errors[-TAIL_FIT:], creep=TAIL_CREEP)
    print(f"settling tail: last error {errors[-1] * 1e12:+.2f} ps, limit {limit * 1e12:+.2f} ps, "
          f"ratio {ratio:.4f} a cycle")
    start_state = dict(state)
    for node in ["vctl", "vbp", "vdd"] + TRIM_NODES:
        means = cycle_means(t, waves[f"v({node})"], window)
        print(f"settling tail: {node} moved {(means[-1] - means[0]) * 1e6:+.1f} uV over the last "
              f"{TAIL_FIT} cycles, last cycle {np.diff(means)[-1] * 1e6:+.2f} uV")
        if node in ("vctl", "vbp"):
            node_limit, _ = measure.tail_limit(means, creep=NODE_CREEP)
            start_state[node] = state[node] + node_limit - means[-1]
            print(f"settling tail: {node} limit {node_limit:.6f} V, start moved by "
                  f"{(node_limit - means[-1]) * 1e6:+.1f} uV")
    return limit, start_state


def control_offset(waves, refs, errors):
    """vctl - vdd before the first pfd edge, and its settled limit over the tail.

    The ring's speed follows vdd - vctl, so this pair gives the frequency the
    loop was released with against the one it settles to. The first value
    is read 20 ps before the earlier of the first reference and fb edges, so
    that no pump pulse has begun.
    """
    missing = [name for name in ("time", "v(vctl)", "v(vdd)") if name not in waves]
    if missing:
        raise measure.MeasurementError(f"settling waveforms lack {missing}")
    t = waves["time"]
    control = waves["v(vctl)"] - waves["v(vdd)"]
    before = refs[0] + min(errors[0], 0.0) - 20e-12
    if before <= t[0]:
        raise measure.MeasurementError("the settling run's first edge comes before its data")
    first = float(np.interp(before, t, control))
    limit, _ = measure.tail_limit(cycle_means(t, control, refs[-TAIL_FIT - 1:]), creep=NODE_CREEP)
    return first, limit


def settling_errors(corner, waves, f0, fb_offset=0.0):
    t = waves["time"]
    refs = measure.crossings(t, waves["v(ref_clk)"], corner.vdd / 2, "rise")
    fbs = measure.crossings(t, waves["v(fb)"], corner.vdd / 2, "rise")
    errors = measure.phase_errors(refs, fbs)
    phase = f0 * refs + np.interp(refs, t, waves["v(xvco.dev)"]) + fb_offset
    return refs, errors, measure.cycle_counts(phase)


def settling_preset(vctl, vbp, fit):
    """.ic text of the settling run's start, vctl and vbp at the fitted lock point.

    vdd is preset at the trim run's level too. The ring's speed follows
    vdd - vctl and vdd - vbp, and C_1 and C_2 carry those differences when
    vdd moves after the operating point, which is taken with hold's centre
    generator on and the fitted blocks' current drawn on top of biasgen's
    and the pump's own.
    """
    return f"v(vctl)={vctl:.6f} v(vbp)={vbp:.6f} v(vdd)={fit['vdd0']:.6f}"


def release_shift(waves, target, at=RELEASE_READ):
    """Preset move (V) that brings vctl - vdd to target at time at of a release run."""
    missing = [name for name in ("time", "v(vctl)", "v(vdd)") if name not in waves]
    if missing:
        raise measure.MeasurementError(f"release run lacks {missing}")
    t = measure.checked_increasing("time", waves["time"], 2)
    if not t[0] < at <= t[-1]:
        raise measure.MeasurementError(f"the release run ends at {t[-1] * 1e9:.3f} ns, before "
                                       f"{at * 1e9:.3f} ns")
    target = measure.checked_number("target vctl - vdd", target)
    return target - float(np.interp(at, t, waves["v(vctl)"] - waves["v(vdd)"]))


def settling_run(corner, band, vctl, fit, vbp, cycles=SETTLE_CYCLES, tmax=SETTLE_STEP,
                 n=N_DIV):
    """100 ps step at the preset, then the same loop continued across a 30 ps move.

    The fitted ring's divider phase is f0 (t - tdiv) + dev + phase0 output
    cycles, so its open-loop fb edges are known and the reference is placed
    a step after them, at the reference's own period.
    """
    f0, tdiv, period = fit["f0"], fit["tdiv"], 1 / F_REF
    first = 1e-9
    phase0 = n / 4
    fb_first = tdiv + (n - phase0) / f0
    ref_edges = fb_first + STEP_PS + np.arange(cycles + 2) * period
    ref_edges = ref_edges[ref_edges > first]
    tstop = ref_edges[-1] + period / 2

    # hold's release kicks vctl - vdd before the first edge, so a short run
    # of the same start measures the kick and the preset takes it back
    deck = settling_deck(corner, band, fit, ref_edges, RELEASE_READ,
                         settling_preset(vctl, vbp, fit), phase0, tmax, True, n)
    release = run_deck(deck, run_dir("settling_release"), "settling")
    log_cpu("settling release run", release, steps=int(RELEASE_READ / tmax))
    shift = release_shift(release.waves(), vctl - fit["vdd0"])
    print(f"hold's release leaves vctl - vdd {-shift * 1e3:+.4f} mV off the fitted lock point; "
          f"vctl and vbp preset {shift * 1e3:+.4f} mV")
    vctl, vbp = vctl + shift, vbp + shift

    deck = settling_deck(corner, band, fit, ref_edges, tstop, settling_preset(vctl, vbp, fit),
                         phase0, tmax, True, n)
    result = run_deck(deck, run_dir("settling"), "settling")
    log_cpu("settling run", result, steps=int(tstop / tmax))
    waves = result.waves()
    refs, errors, counts = settling_errors(corner, waves, f0)
    try:
        settled, offset = measure.settling(refs, errors, band=10e-12, tail=20, counts=counts,
                                           n=n)
    except measure.MeasurementError as failure:
        # the later runs still start from the final state, and the bench fails at its end
        settled, offset = None, float(np.mean(errors[-20:]))
        print(f"settling run: {failure}")
    lowest_vbp = float(np.min(waves["v(vbp)"][waves["time"] > refs[0]]))
    state = read_state(result.workdir / "final.ic")

    for k, error in enumerate(errors):
        print(f"settling cycle {k:2d}: phase error {error * 1e12:+7.2f} ps")
    limit, start_state = tail_start(waves, refs, errors, state)
    control = control_offset(waves, refs, errors)

    # continuation across the move, with the fitted ring's phase carried over
    carried = (phase0 + f0 * tstop + state["xvco.dev_d"]) % n
    next_edges = ref_edges[-1] + period * np.arange(1, MOVE_BEFORE + TRAN_AFTER + 2) - tstop
    next_edges[MOVE_BEFORE:] += MOVE
    move_stop = next_edges[-1] + period / 2
    deck = settling_deck(corner, band, fit, next_edges, move_stop, loop_state(state), carried,
                         tmax, False, n)
    moved = run_deck(deck, run_dir("settling_move"), "settling")
    log_cpu("settling move run", moved, steps=int(move_stop / tmax))
    _, move_errors, _ = settling_errors(corner, moved.waves(), f0)
    correction = measure.correction(move_errors, MOVE_BEFORE, -MOVE, cycles=5)
    return dict(settled=None if settled is None else settled - refs[0], offset=offset, errors=errors, refs=refs,
                lowest_vbp=lowest_vbp, state=state, correction=correction, limit=limit,
                start_state=start_state, control=control,
                move_errors=move_errors, cpu_s=result.cpu_s + moved.cpu_s)

# ----------------------------------------------------------------------------
# Transistor run: every block as transistors, started in lock
# ----------------------------------------------------------------------------


def transistor_deck(corner, band, vctl, ref_edges, tstop, tmax=1e-12, state=None, n=N_DIV,
                    gmin_steps=GMIN_STEPS):
    lines = deck_head("transistor loop run", corner, [PLL_SPICE], package=True,
                      gmin_steps=gmin_steps)
    if state is None:
        lines += logic_sources(band, p_code=n // 2, pulses={**START_PULSE, "div_rstb": DIV_RELEASE})
        ic = f"v(xpll.vctl)={vctl:.6f}"
    else:
        # pfd, pumps and biasgen start settled, so only the dividers need
        # their reset at the start
        lines += logic_sources(band, p_code=n // 2, pulses={"div_rstb": DIV_RELEASE})
        ic = loop_state(state, "xpll.")
    lines += reference_pwl(ref_edges, corner.vdd)
    lines += ["xpll ref_clk band0 band1 band2 p0 p1 p2 p3 hold freeze oe div_rstb en clk_out fb_clk",
              "+ vctl_hi vctl_lo phase_ok vdd 0 pll",
              "cload clk_out 0 20f",
              f"chi vctl_hi 0 {SYNC_LOAD:g}",
              f"clo vctl_lo 0 {SYNC_LOAD:g}",
              f"cok phase_ok 0 {SYNC_LOAD:g}",
              # The output retimer is left to en and oe, because forcing its latches as
              # well made the operating point of this deck fail at tt.
              f".ic {ic} {ring_kick('xpll.xring.', 'xpll.')}"]
    lines += control_block("waves.txt", tstop, tmax,
                           ["v(ref_clk)", "v(fb_clk)", "v(clk_out)", "i(vsupply)", "v(vdd)",
                            "v(xpll.vctl)", "v(xpll.vbp)", "v(vctl_hi)", "v(vctl_lo)",
                            "v(phase_ok)"])
    return "\n".join(lines) + "\n"


def first_edge(corner, band, vctl, guess, state, tmax, label, n=N_DIV):
    """First fb_clk edge of the transistor deck from the settled state, with ref_clk idle.

    A trim short of its tolerance misplaces the scaled edge of the trim run
    by more than 10 ps, which the loop then corrects across the spur window.
    """
    tstop = guess + PLACE_MARGIN
    result, _ = run_stepping(
        lambda steps: transistor_deck(corner, band, vctl, [tstop + 1e-9], tstop, tmax, state, n,
                                      steps),
        run_dir(f"{label}_place"), "loop", GMIN_STEPS)
    log_cpu(f"{label} placement", result, steps=int(tstop / tmax))
    waves = result.waves()
    fbs = measure.crossings(waves["time"], waves["v(fb_clk)"], corner.vdd / 2, "rise")
    fbs = fbs[fbs > START_NS * 1e-9]
    if fbs.size < 1:
        raise SimulationError(f"placement run: no feedback edge by {tstop * 1e9:.2f} ns")
    print(f"first fb_clk edge {fbs[0] * 1e9:.4f} ns, scaled trim edge {guess * 1e9:.4f} ns")
    return fbs[0]


def transistor_run(corner, band, vctl, trimmed, cycles_before, cycles_after, label,
                   step=0.0, move_at=None, move=0.0, tmax=1e-12, state=None, tail=None, n=N_DIV):
    """Reference edges from the first fb edge at the start state, less the settled error.

    From the settled state that edge comes from a placement run, and from
    the preset it is the trim run's own.
    """
    period = 1 / F_REF
    fb = trimmed["fb_edges"]
    fb = fb[fb > START_NS * 1e-9]
    if fb.size < 1:
        raise SimulationError("trim run gave no feedback edge after the ring started")
    count = cycles_before + cycles_after

    first = fb[0]
    if state is not None:
        first = first_edge(corner, band, vctl, fb[0] * trimmed["freq"] / (n * F_REF), state,
                           tmax, label, n)
    edges = first + np.arange(count + 1) * period + step
    if move_at is not None:
        edges[move_at:] += move
    tstop = edges[-1] + (period / 2 if tail is None else tail)
    result, _ = run_stepping(
        lambda steps: transistor_deck(corner, band, vctl, edges, tstop, tmax, state, n, steps),
        run_dir(label), "loop", GMIN_STEPS, timeout_s=4 * 3600)
    log_cpu(label, result, steps=int(tstop / tmax))
    waves = result.waves()
    t = waves["time"]
    half = corner.vdd / 2
    return dict(t=t, waves=waves, edges=edges, refs=measure.crossings(t, waves["v(ref_clk)"], half, "rise"),
                fbs=measure.crossings(t, waves["v(fb_clk)"], half, "rise"),
                outs=measure.crossings(t, waves["v(clk_out)"], half, "rise"), result=result)


def phase_ok_low_cycles(t, phase_ok, refs, first, stop, vdd):
    """Reference cycles first to stop - 1 whose phase_ok reads low late in the cycle.

    lock_det's own first cycles start from its operating point, so the
    window starts LOCK_FIRST cycles in. A reading that is not a logic level
    fails.
    """
    t, phase_ok = measure.checked_waveform(t, phase_ok, "phase_ok")
    refs = measure.checked_increasing("ref edges", refs, 2)
    if not 0 <= first < stop < refs.size:
        raise measure.MeasurementError(f"cycles {first} to {stop} need {stop + 1} ref edges, "
                                       f"got {refs.size}")
    when = refs[first:stop] + 0.9 * np.diff(refs[first:stop + 1])
    levels = np.interp(when, t, phase_ok)
    loose = (levels > 0.1 * vdd) & (levels < 0.9 * vdd)
    if np.any(loose):
        raise measure.MeasurementError(f"phase_ok sits at {levels[loose][0]:.3f} V, not a logic "
                                       f"level")
    return int(np.sum(levels < vdd / 2))


def transistor_figures(corner, run, n=N_DIV):
    refs, outs, fbs, t, waves = run["refs"], run["outs"], run["fbs"], run["t"], run["waves"]
    move_index = TRAN_SETTLE + TRAN_WINDOW
    errors = measure.phase_errors(refs, fbs)
    inside = (refs > outs[0]) & (refs < outs[-1])
    phi = measure.output_phase(refs[inside], outs)

    # whole reference periods from the source's own edge, ending at the move
    start = run["edges"][TRAN_SETTLE]
    stop = start + TRAN_WINDOW / F_REF
    spur = measure.sideband_dbc(t, waves["v(clk_out)"], n * F_REF, F_REF, start, stop,
                                detrend=True, level=corner.vdd / 2)
    power = measure.average_power(t, waves["i(vsupply)"], corner.vdd, start, stop)
    ripple = None
    if "v(vdd)" in waves:
        ripple = measure.tone_amplitude(t, waves["v(vdd)"], F_REF, start, stop)
    drift = measure.drift(errors[TRAN_SETTLE:move_index])
    correction = measure.correction(errors, move_index, -MOVE, cycles=5)
    for k, error in enumerate(errors):
        print(f"transistor cycle {k:2d}: phase error {error * 1e12:+7.2f} ps")
    return dict(count_error=measure.count_error(phi, n), spur=spur, power=power,
                correction=correction, drift=drift, ripple=ripple, errors=errors,
                move_index=move_index)


def full_settling(corner, band, vctl, trimmed, step, n=N_DIV):
    """The settling run with every block as transistors, from the same preset."""
    run = transistor_run(corner, band, vctl, trimmed, SETTLE_CYCLES, 0, "full_settling",
                         step=STEP_PS, tmax=step, n=n)
    refs, outs = run["refs"], run["outs"]
    inside = (refs > outs[0]) & (refs < outs[-1])
    errors = measure.phase_errors(refs, run["fbs"])[inside]
    phi = measure.output_phase(refs[inside], outs)
    counts = measure.cycle_counts(phi)
    for k, error in enumerate(errors):
        print(f"full settling cycle {k:2d}: phase error {error * 1e12:+7.2f} ps")
    settled, offset = measure.settling(refs[inside], errors, 10e-12, 20, counts, n)
    print(f"run: full transistor settling run, largest step {step * 1e12:.1f} ps")
    print(f"full_settled_ns = {(settled - refs[0]) * 1e9:.2f}")
    print(f"full_offset_ps = {offset * 1e12:.2f}")
    print(f"full_cpu_s = {run['result'].cpu_s:.1f}")
    return 0

# ----------------------------------------------------------------------------
# Model comparison
# ----------------------------------------------------------------------------


def model_fit(corner, gains, response, slopes, n=N_DIV):
    """The corner fit of the loop model, from this bench's own runs at one N."""
    scale = float(corner.params.get("cap_scale", 1))
    return {"corner": corner.name, "run": f"loop bench at {corner.name} (benches/loop.py)",
            "f_ref_hz": F_REF, "vdd": corner.vdd,
            "i_int_a": gains["i_int"], "i_prop_a": gains["i_prop"],
            "k_p_cycles_per_c": {str(n): response["k_p"]},
            "k_vco_hz_per_v": {str(n): slopes["k_vco"]},
            "c_1_f": C_1 * scale, "c_2_f": C_2 * scale, "r_vbp_ohm": gains["r_vbp"]}


def model_error(model, measured, step, drift=0.0):
    """Largest |model - measured| over a step response, as a share of the step.

    measured holds the error at each reference edge less its final offset,
    the first entry being the first edge that shows the step. drift is the
    frequency error the loop was released with, as phase gained a cycle.
    """
    measured = np.asarray(measured, dtype=float)
    predicted = model.step_errors(float(measured[0]), measured.size, drift_s=drift)
    return float(np.max(np.abs(predicted - measured)) / abs(step))


def correction_fit(model, measured, drift=0.0):
    """Proportional correction a cycle, a = I_p k_p / (N f_REF), that fits a measured move.

    measured holds the errors from the first edge that shows the move, less
    the error before it. The model's integral gain and C_2 pole are kept,
    and drift is the divider phase (s) the loop gained a cycle before the
    move, as in model_error. A coarse grid finds the best a before it is
    refined, so a second, poorer minimum is never taken.
    """
    measured = measure.checked_vector("errors after the move", measured, 3)
    step = float(measured[0])
    if step == 0:
        raise measure.MeasurementError("the first error after the move shows no step")
    drift = measure.checked_number("drift", drift)

    def cost(a):
        try:
            trial = dataclasses.replace(model, omega_c=a * model.f_ref)
        except LoopDesignError:
            return math.inf
        predicted = trial.step_errors(step, measured.size, drift_s=drift)
        return float(np.sum((predicted - measured) ** 2))

    grid = np.linspace(*CORRECTION_SPAN, CORRECTION_GRID)
    costs = np.array([cost(a) for a in grid])
    best = int(np.argmin(costs))
    if not math.isfinite(costs[best]):
        raise measure.MeasurementError("no stable loop fits the move")
    if best in (0, grid.size - 1):
        raise measure.MeasurementError(f"the correction a cycle lies at the search's end, "
                                       f"{grid[best]:.4g}")
    found = minimize_scalar(cost, bounds=(grid[best - 1], grid[best + 1]), method="bounded",
                            options=dict(xatol=1e-7))
    return float(found.x) if found.fun <= costs[best] else float(grid[best])


def kp_error(model_a, fitted_a):
    """Gap of the model's correction a cycle from the fitted one, as a share of the fitted."""
    model_a = measure.checked_positive("model's correction a cycle", model_a)
    fitted_a = measure.checked_positive("fitted correction a cycle", fitted_a)
    return abs(model_a - fitted_a) / fitted_a


def drift_failure(drift):
    """Why the spur window's drift fails the bench, or None within its limit."""
    drift = measure.checked_number("drift", drift)
    if abs(drift) > DRIFT_LIMIT:
        return (f"the phase error drifts {drift * 1e12:+.2f} ps across the spur window, "
                f"over {DRIFT_LIMIT * 1e12:.0f} ps")
    return None


def release_drift(control, k_vco, n=N_DIV):
    """Phase (s) gained a reference cycle from vctl - vdd off its settled value at release."""
    first, limit = control
    return k_vco * (first - limit) / (n * F_REF) / F_REF


def record_comparison(corner, fit, settle, figures, drift, correction=None):
    """The fit and both runs' phase errors, kept in the run folder for a later look."""
    record = dict(fit=fit, correction_a=correction,
                  settling_errors_s=np.asarray(settle["errors"]).tolist(),
                  settling_offset_s=settle["offset"], settling_limit_s=settle["limit"],
                  release_control_v=list(settle["control"]), release_drift_s=drift,
                  settling_move_errors_s=np.asarray(settle["move_errors"]).tolist(),
                  transistor_errors_s=np.asarray(figures["errors"]).tolist(),
                  move_index=figures["move_index"])
    path = run_dir("comparison") / "comparison.json"
    path.write_text(json.dumps(record, indent=1, default=float) + "\n")
    print(f"comparison record: {path}")

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bausel loop bench")
    parser.add_argument("--n", type=int, default=N_DIV, choices=range(10, 21, 2), metavar="N",
                        help="division ratio, 10 to 20 and even; the p code is N/2")
    parser.add_argument("--settling-only", action="store_true",
                        help="stop after the settling run and print its figures")
    parser.add_argument("--full-settling", action="store_true",
                        help="run the 250 ns settling run with every block as transistors")
    parser.add_argument("--band", type=int, choices=range(8), metavar="BAND",
                        help="run in this band in place of the band choice, as in a near tie")
    parser.add_argument("--preset", nargs=2, type=float, metavar=("BAND", "VCTL"),
                        help="skip the band search and trim, and start from this preset")
    parser.add_argument("--step", type=float, default=1e-12,
                        help="largest step of the full settling run and of its trim")
    parser.add_argument("--settling-step", type=float, default=SETTLE_STEP,
                        help="largest step of the settling run")
    parser.add_argument("--tran-step", type=float, default=TRAN_STEP,
                        help="largest step of the transistor run, its placement and the trim")
    args = parser.parse_args(argv)
    n = args.n
    target = n * F_REF

    corner = bench_corner(cells=CELLS)
    window = (0.25, corner.vdd - 0.25)
    print(f"corner {corner.name}: vdd {corner.vdd} V, {corner.temp} C, window {window[0]:.3f} "
          f"to {window[1]:.3f} V, C_1 {C_1 * 1e12:.0f} pF and C_2 {C_2 * 1e12:.0f} pF times "
          f"cap_scale, N {n}")

    # preset band and trim
    if args.preset:
        band, vctl = int(args.preset[0]), args.preset[1]
        trimmed = chain_run(corner, band, vctl, CHAIN_STOP, "preset", p_code=n // 2,
                            step=args.step, gmin_steps=GMIN_STEPS, div_release=DIV_RELEASE)
        error = trimmed["freq"] / target - 1
        if trimmed["divider_delay"] is None:
            raise SimulationError("preset run: no feedback edge after the ring started")
        if args.full_settling:
            return full_settling(corner, band, vctl, trimmed, args.step, n)
        raise SimulationError("--preset serves the full settling run only")
    if args.band is None:
        band, centre_run = choose_band(corner, n)
    else:
        band = args.band
        centre_run = short_run(corner, band, corner.vdd / 2, f"band{band}", n)
    vctl, error, trimmed, slopes = trim(corner, band, window, centre_run, n,
                                        args.step if args.full_settling else args.tran_step)
    print(f"preset_band = {band}")
    print(f"preset_vctl = {vctl:.5f}")
    print(f"trim_error_pct = {1e2 * error:.5f}")
    print(f"slopes from the last two {slopes['kind']} trim runs")
    print(f"K_VCO {slopes['k_vco'] / 1e9:.2f} GHz/V (K_VCO / f_out "
          f"{slopes['k_vco'] / trimmed['freq']:.2f} per V), dvbp/dvctl {slopes['a_p']:.3f}, "
          f"dvbn/dvctl {slopes['a_n']:.3f}, supply {trimmed['supply'] * 1e3:.3f} mA")
    if args.full_settling:
        return full_settling(corner, band, vctl, trimmed, args.step, n)

    # loop gains as built
    gains = loop_gains(corner, band, vctl, p_code=n // 2)
    print(f"I_D {gains['tail'] * 1e6:.1f} uA a stage, I_i {gains['i_int'] * 1e6:.2f} uA "
          f"(x_i {gains['i_int'] / gains['tail']:.4f}), I_p {gains['i_prop'] * 1e6:.2f} uA "
          f"(x_p {gains['i_prop'] / gains['tail']:.4f}), R {gains['r_vbp']:.0f} ohm "
          f"(g_m {Y_HALF_BUFFER / gains['r_vbp'] * 1e3:.2f} mS for y = {Y_HALF_BUFFER}), "
          f"I_p R {gains['i_prop'] * gains['r_vbp'] * 1e3:.1f} mV, up {gains['up'] * 1e6:+.2f} uA "
          f"into vctl, dn {gains['dn'] * 1e6:+.2f} uA")

    # proportional kick
    response = kick(corner, band, vctl, n, r_vbp=gains["r_vbp"], base=trimmed)
    i_needed = OMEGA_C * n / response["k_p"]
    print(f"kick: {response['charge'] * 1e15:.3f} fC against the trim run, "
          f"{response['shift']:.5f} output cycles")
    print(f"k_p_kick = {response['k_p']:.4e}")
    print(f"k_p_static = {response['k_p_static']:.4e}")
    print(f"k_p_ratio = {response['ratio']:.3f}")
    print(f"c2_pole_mhz = {response['pole_hz'] / 1e6:.1f}")
    print(f"omega_c / 2 pi from the kick: {gains['i_prop'] * response['k_p'] / n / 2 / math.pi / 1e6:.2f} MHz; "
          f"I_p for 9.8 MHz {i_needed * 1e6:.2f} uA")
    print(f"ip_scale = {i_needed / gains['i_prop']:.3f}")

    # fitted ring for the settling run
    fit = ring_fit(trimmed, slopes, response)
    fit["cbp"], fit["cbn"] = gate_loads(corner, band, trimmed["vbp"], trimmed["vbn"])
    print(f"fit: f0 {fit['f0'] / 1e9:.5f} GHz, kp {fit['kp'] / 1e9:.3f} GHz/V (quasi-static "
          f"{response['dfdvbp'] / 1e9:.3f}), kn {fit['kn'] / 1e9:.3f} GHz/V, vbp0 {fit['vbp0']:.4f} V, "
          f"vbn0 {fit['vbn0']:.4f} V, cvbp {fit['cbp'] * 1e15:.1f} fF, cvbn {fit['cbn'] * 1e15:.1f} fF, "
          f"divider delay {fit['tdiv'] * 1e12:.1f} ps")

    # start at the fitted lock point, so that only the step is left to settle
    shift = (target - fit["f0"]) / slopes["k_vco"]
    print(f"settling run starts at vctl {vctl + shift:.5f} V")
    settle = settling_run(corner, band, vctl + shift, fit, fit["vbp0"] + slopes["a_p"] * shift,
                          tmax=args.settling_step, n=n)
    print(f"run: settling run (pfd, pump, biasgen transistors; ring and dividers fitted; "
          f"{args.settling_step * 1e12:g} ps largest step)")
    print(f"lowest_vbp_v = {settle['lowest_vbp']:.4f}")
    failures = []
    if settle["settled"] is None:
        failures.append("the settling run did not settle")
    else:
        print(f"offset_ps = {settle['offset'] * 1e12:.2f}")
        print(f"settled_ns = {settle['settled'] * 1e9:.2f}")
    print(f"settled vctl {settle['state']['vctl']:.5f} V, vbp {settle['state']['vbp']:.5f} V")
    print(f"settling_correction_ps = {settle['correction'] * 1e12:.2f}")

    # model against the settling run
    model = LoopModel.from_fit(model_fit(corner, gains, response, slopes, n), n)
    print(f"model: {model.describe()}")
    # the settling run's start pulses and supply settle vctl - vdd away from
    # its lock point before the first edge, so the model is released with
    # that frequency error, and the errors are taken about the tail's limit
    drift = release_drift(settle["control"], slopes["k_vco"], n)
    print(f"settling run released with vctl - vdd {(settle['control'][0] - settle['control'][1]) * 1e3:+.4f} mV "
          f"off its settled limit, {drift * 1e12:+.2f} ps a cycle")
    settling_share = model_error(model, settle["errors"][:COMPARE_CYCLES] - settle["limit"],
                                 STEP_PS, drift)
    print(f"model against the settling run's first {COMPARE_CYCLES} cycles: "
          f"{1e2 * settling_share:.1f} %")
    print(f"settling_model_pct = {1e2 * settling_share:.1f}")
    if args.settling_only:
        if failures:
            raise measure.MeasurementError(", and ".join(failures))
        return 0

    run = transistor_run(corner, band, vctl, trimmed, TRAN_SETTLE + TRAN_WINDOW, TRAN_AFTER,
                         "transistor", step=-settle["limit"], move_at=TRAN_SETTLE + TRAN_WINDOW,
                         move=MOVE, state=settle["start_state"], tail=TRAN_TAIL,
                         tmax=args.tran_step, n=n)
    figures = transistor_figures(corner, run, n)
    print(f"run: transistor run (every block as transistors, {args.tran_step * 1e12:g} ps step, "
          "started from the settling run's final state)")
    # a drifting loop voids the spur and the correction, so the bench fails on it too
    print(f"drift_ps = {figures['drift'] * 1e12:.2f}")
    print(f"drift_size_ps = {abs(figures['drift']) * 1e12:.2f}")
    failure = drift_failure(figures["drift"])
    if failure:
        failures.append(failure)
    print(f"count_error = {figures['count_error']}")
    low = phase_ok_low_cycles(run["t"], run["waves"]["v(phase_ok)"], run["refs"], LOCK_FIRST,
                              TRAN_SETTLE + TRAN_WINDOW, corner.vdd)
    print(f"phase_ok_low_cycles = {low}")
    print(f"correction_ps = {figures['correction'] * 1e12:.2f}")
    print(f"spur_dbc = {figures['spur']:.2f}")
    print(f"power_mw = {figures['power'] * 1e3:.3f}")
    print(f"ripple_250m_mv = {figures['ripple'] * 1e3:.4f}")
    agreement = abs(settle["correction"] / figures["correction"] - 1)
    print(f"correction_agreement_pct = {1e2 * agreement:.1f}")

    # model against the transistor run's move
    errors, first = figures["errors"], figures["move_index"]
    shown = first + int(np.flatnonzero(np.abs(errors[first:] - errors[first - 1]) > 10e-12)[0])
    before = errors[first - 1]
    transistor_share = model_error(model, errors[shown:shown + TRAN_AFTER] - before, MOVE)
    print(f"model against the transistor run's {TRAN_AFTER} cycles after the move: "
          f"{1e2 * transistor_share:.1f} %")
    print(f"model_error_pct = {1e2 * max(transistor_share, settling_share):.1f}")

    # proportional correction a cycle after the move
    moved = errors[shown:shown + TRAN_AFTER] - before
    fitted = correction_fit(model, moved, -figures["drift"] / TRAN_WINDOW)
    print(f"correction a cycle, I_p k_p / (N f_REF): transistor run {fitted:.4f}, "
          f"model {model.kp:.4f}")
    print(f"kp_error_pct = {1e2 * kp_error(model.kp, fitted):.1f}")
    record_comparison(corner, model_fit(corner, gains, response, slopes, n), settle, figures, drift,
                      dict(fitted=fitted, model=model.kp))

    if failures:
        raise measure.MeasurementError(", and ".join(failures))
    return 0


if __name__ == "__main__":
    try:
        code = main()
    except (SimulationError, measure.MeasurementError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        code = 1
    print(f"cpu_total_min = {cpu_minutes():.1f}")
    sys.exit(code)
