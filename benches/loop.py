# ============================================================================
# loop.py                closed-loop settling and transistor runs at N = 20
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from bausel import measure                                        # noqa: E402
from bausel.blocks import (C_1, F_REF, START_NS, chain_run,       # noqa: E402
                           control_block, deck_head, gate_loads, logic_sources,
                           loop_gains, reference_pwl, ring_gains, ring_kick, run_dir)
from bausel.spice import ROOT, SimulationError, bench_corner, log_cpu, run_deck  # noqa: E402

# ----------------------------------------------------------------------------
# Loop constants
# ----------------------------------------------------------------------------

N_DIV      = 20
F_TARGET   = N_DIV * F_REF
STEP_PS    = 100e-12           # settling run's phase step
MOVE       = 30e-12            # transistor run's reference move
TRIM_TOL   = 2e-4              # trimmed frequency error
CELLS      = ["pfd", "pump", "biasgen", "vco_cell", "div2", "divp", "buffer"]
PLL_SPICE  = ROOT / "spice" / "pll.spice"
BEHAV      = ROOT / "spice" / "behavioural.spice"

SETTLE_CYCLES   = 62           # 248 ns of reference after the preset
TRAN_SETTLE     = 2            # transistor run: cycles before the spur window
TRAN_WINDOW     = 8            # cycles for spur and power
TRAN_AFTER      = 6            # cycles after the move
Y_HALF_BUFFER   = 4            # half-buffer gm is a ring stage's over y
CHAIN_STOP      = 6e-9         # open-loop chain runs
SETTLE_STEP     = 2e-12        # settling run's largest step

# ----------------------------------------------------------------------------
# Band choice and trim
# ----------------------------------------------------------------------------


def choose_band(corner, window):
    """Sequencer-like binary search at the window centre, then the nearer neighbour."""
    centre = corner.vdd / 2
    cache = {}

    def freq(band):
        if band not in cache:
            cache[band] = chain_run(corner, band, centre, CHAIN_STOP, f"band{band}")
        return cache[band]

    band = 0
    for bit in (4, 2, 1):
        if freq(band | bit)["freq"] <= F_TARGET:
            band |= bit
    if band < 7 and abs(freq(band + 1)["freq"] - F_TARGET) < abs(freq(band)["freq"] - F_TARGET):
        band += 1
    for code, run in sorted(cache.items()):
        print(f"band {code} at the window centre: {run['freq'] / 1e9:.4f} GHz")
    return band, cache[band]


def trim(corner, band, window, centre_run):
    """Secant search of vctl until the chain runs within TRIM_TOL of N f_REF."""
    low, high = window
    points = []
    vctl = corner.vdd / 2
    for attempt in range(5):
        run = centre_run if attempt == 0 else chain_run(corner, band, vctl, CHAIN_STOP,
                                                        f"trim{attempt}")
        error = run["freq"] / F_TARGET - 1
        points.append((vctl, error, run))
        print(f"trim {attempt}: vctl {vctl:.5f} V, frequency error {1e2 * error:+.4f} %")
        if abs(error) < TRIM_TOL:
            if run["divider_delay"] is None:
                raise SimulationError(f"trim {attempt}: no feedback edge after the ring started")
            if len(points) > 1:
                (v1, e1, _), (v2, e2, _) = points[-2], points[-1]
                print(f"K_VCO near the preset: {F_TARGET * (e2 - e1) / (v2 - v1) / 1e9:.2f} GHz/V")
            return vctl, error, run
        if len(points) == 1:
            # frequency falls as vctl rises, because vctl gates the loads
            step = 0.01 if error > 0 else -0.01
            vctl = vctl + step
            vctl = float(np.clip(vctl, low, high))
            continue
        (v1, e1, _), (v2, e2, _) = points[-2], points[-1]
        if e2 == e1:
            break
        vctl = float(np.clip(v2 - e2 * (v2 - v1) / (e2 - e1), low, high))
    raise SimulationError(f"trim did not reach {TRIM_TOL:.0e}: best {min(abs(p[1]) for p in points):.2e}")


# ----------------------------------------------------------------------------
# Settling run: pfd, pump and biasgen transistors, ring and dividers fitted
# ----------------------------------------------------------------------------


def settling_run(corner, band, vctl, vbp, fit, cycles=SETTLE_CYCLES, tmax=SETTLE_STEP, label="settling"):
    f0, kp, kn, vbp0, vbn0, cbp, cbn, tdiv = fit
    period = 1 / F_REF
    first = 1e-9
    # fb rises when f0 (t - tdiv) + phase0 crosses a multiple of N, so the
    # open-loop edges are known and the reference is placed after them
    phase0 = N_DIV / 4
    fb_first = tdiv + (N_DIV - phase0) / f0
    fb_edges = fb_first + np.arange(cycles + 2) * N_DIV / f0
    ref_edges = fb_edges + STEP_PS
    ref_edges = ref_edges[ref_edges > first]
    lines = deck_head("settling run", corner, [BEHAV])
    lines += logic_sources(band)
    lines += reference_pwl(ref_edges, corner.vdd)
    lines += ["xpfd ref_clk fb hold up upb dn dnb vdd 0 pfd",
              "xpump up upb dn dnb vctl vbp vbn hold band0 band1 band2 vdd 0 pump",
              f"c1 vctl 0 {{{C_1}*cap_scale}}",
              "xbias vctl vbp vbn band0 band1 band2 en vdd 0 biasgen",
              f"xvco vbp vbn fb vdd 0 vcodiv_b f0={f0:.6e} kp={kp:.6e} kn={kn:.6e} "
              f"vbp0={vbp0:.6f} vbn0={vbn0:.6f} ndiv={N_DIV} cvbp={cbp:.4e} cvbn={cbn:.4e} "
              f"tdiv={tdiv:.4e} phase0={phase0}",
              f".ic v(vctl)={vctl:.6f} v(vbp)={vbp:.6f}"]
    tstop = ref_edges[-1] + period / 2
    lines += control_block("waves.txt", tstop, tmax,
                           ["v(ref_clk)", "v(fb)", "v(vbp)", "v(vctl)", "v(xvco.dev)"])
    result = run_deck("\n".join(lines) + "\n", run_dir(label), "settling")
    log_cpu("settling run", result)
    waves = result.waves()
    t = waves["time"]
    refs = measure.crossings(t, waves["v(ref_clk)"], corner.vdd / 2, "rise")
    fbs = measure.crossings(t, waves["v(fb)"], corner.vdd / 2, "rise")
    errors = measure.phase_errors(refs, fbs)
    phase = f0 * refs + np.interp(refs, t, waves["v(xvco.dev)"])
    counts = measure.cycle_counts(phase)
    settled, offset = measure.settling(refs, errors, band=10e-12, tail=20, counts=counts, n=N_DIV)
    lowest_vbp = float(np.min(waves["v(vbp)"][t > refs[0]]))
    return dict(settled=settled - refs[0], offset=offset, errors=errors, refs=refs,
                lowest_vbp=lowest_vbp)

# ----------------------------------------------------------------------------
# Transistor run: every block as transistors, started in lock
# ----------------------------------------------------------------------------


def transistor_deck(corner, band, vctl, ref_edges, tstop, tmax=1e-12):
    lines = deck_head("transistor loop run", corner, [PLL_SPICE])
    lines += logic_sources(band)
    lines += reference_pwl(ref_edges, corner.vdd)
    lines += ["xpll ref_clk band0 band1 band2 p0 p1 p2 p3 hold div_rstb en clk_out fb_clk vdd 0 pll",
              "cload clk_out 0 20f",
              f".ic v(xpll.vctl)={vctl:.6f} {ring_kick('xpll.xring.', 'xpll.')}"]
    lines += control_block("waves.txt", tstop, tmax,
                           ["v(ref_clk)", "v(fb_clk)", "v(clk_out)", "i(vsupply)",
                            "v(xpll.vctl)", "v(xpll.vbp)"])
    return "\n".join(lines) + "\n"


def transistor_run(corner, band, vctl, trimmed, cycles_before, cycles_after, label,
                   step=0.0, move_at=None, move=0.0, tmax=1e-12):
    """Reference edges follow the trimmed open-loop run's fb edges, plus a step or a move."""
    period = 1 / F_REF
    fb = trimmed["fb_edges"]
    fb = fb[fb > START_NS * 1e-9]
    if fb.size < 1:
        raise SimulationError("trim run gave no feedback edge after the ring started")
    count = cycles_before + cycles_after
    edges = fb[0] + np.arange(count + 1) * period + step
    if move_at is not None:
        edges[move_at:] += move
    tstop = edges[-1] + period / 2
    result = run_deck(transistor_deck(corner, band, vctl, edges, tstop, tmax), run_dir(label),
                      "loop", timeout_s=4 * 3600)
    log_cpu(label, result, steps=int(tstop / tmax))
    waves = result.waves()
    t = waves["time"]
    half = corner.vdd / 2
    return dict(t=t, waves=waves, edges=edges, refs=measure.crossings(t, waves["v(ref_clk)"], half, "rise"),
                fbs=measure.crossings(t, waves["v(fb_clk)"], half, "rise"),
                outs=measure.crossings(t, waves["v(clk_out)"], half, "rise"), result=result)


def transistor_figures(corner, run):
    refs, outs, fbs, t, waves = run["refs"], run["outs"], run["fbs"], run["t"], run["waves"]
    move_index = TRAN_SETTLE + TRAN_WINDOW
    errors = measure.phase_errors(refs, fbs)
    phi = measure.output_phase(refs[(refs > outs[0]) & (refs < outs[-1])], outs)
    # whole reference periods from the source's own edge, ending before the move
    start = run["edges"][TRAN_SETTLE]
    stop = start + TRAN_WINDOW / F_REF
    spur = measure.sideband_dbc(t, waves["v(clk_out)"], F_TARGET, F_REF, start, stop)
    power = measure.average_power(t, waves["i(vsupply)"], corner.vdd, start, stop)
    correction = measure.correction(errors, move_index, cycles=5)
    for k, error in enumerate(errors):
        print(f"transistor cycle {k:2d}: phase error {error * 1e12:+7.2f} ps")
    return dict(count_error=measure.count_error(phi, N_DIV), spur=spur, power=power,
                correction=correction)

def full_settling(corner, band, vctl, trimmed, step):
    """The settling run with every block as transistors, from the same preset."""
    run = transistor_run(corner, band, vctl, trimmed, SETTLE_CYCLES, 0, "full_settling",
                         step=STEP_PS, tmax=step)
    refs, outs = run["refs"], run["outs"]
    inside = (refs > outs[0]) & (refs < outs[-1])
    errors = measure.phase_errors(refs, run["fbs"])[inside]
    phi = measure.output_phase(refs[inside], outs)
    counts = measure.cycle_counts(phi)
    for k, error in enumerate(errors):
        print(f"full settling cycle {k:2d}: phase error {error * 1e12:+7.2f} ps")
    settled, offset = measure.settling(refs[inside], errors, 10e-12, 20, counts, N_DIV)
    print(f"run: full transistor settling run, largest step {step * 1e12:.1f} ps")
    print(f"full_settled_ns = {(settled - refs[0]) * 1e9:.2f}")
    print(f"full_offset_ps = {offset * 1e12:.2f}")
    print(f"full_cpu_s = {run['result'].cpu_s:.1f}")
    return 0

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--full-settling", action="store_true",
                        help="run the 250 ns settling run with every block as transistors")
    parser.add_argument("--preset", nargs=2, type=float, metavar=("BAND", "VCTL"),
                        help="skip the band search and trim, and start from this preset")
    parser.add_argument("--step", type=float, default=1e-12,
                        help="largest step of the full settling run")
    args = parser.parse_args(argv)

    corner = bench_corner(cells=CELLS)
    window = (0.25, corner.vdd - 0.25)
    print(f"corner {corner.name}: vdd {corner.vdd} V, {corner.temp} C, window {window[0]:.3f} "
          f"to {window[1]:.3f} V, C_1 {C_1 * 1e12:.0f} pF times cap_scale, N {N_DIV}")

    # preset band and trim
    if args.preset:
        band, vctl = int(args.preset[0]), args.preset[1]
        trimmed = chain_run(corner, band, vctl, CHAIN_STOP, "preset")
        error = trimmed["freq"] / F_TARGET - 1
        if trimmed["divider_delay"] is None:
            raise SimulationError("preset run: no feedback edge after the ring started")
    else:
        band, centre_run = choose_band(corner, window)
        vctl, error, trimmed = trim(corner, band, window, centre_run)
    print(f"preset_band = {band}")
    print(f"preset_vctl = {vctl:.5f}")
    print(f"trim_error_pct = {1e2 * error:.5f}")

    if args.full_settling:
        return full_settling(corner, band, vctl, trimmed, args.step)

    # loop gains as built
    gains = loop_gains(corner, band, vctl)
    print(f"I_D {gains['tail'] * 1e6:.1f} uA a stage, I_i {gains['i_int'] * 1e6:.2f} uA "
          f"(x_i {gains['i_int'] / gains['tail']:.4f}), I_p {gains['i_prop'] * 1e6:.2f} uA "
          f"(x_p {gains['i_prop'] / gains['tail']:.4f}), R {gains['r_vbp']:.0f} ohm "
          f"(g_m {Y_HALF_BUFFER / gains['r_vbp'] * 1e3:.2f} mS for y = {Y_HALF_BUFFER}), "
          f"I_p R {gains['i_prop'] * gains['r_vbp'] * 1e3:.1f} mV, up {gains['up'] * 1e6:+.2f} uA "
          f"into vctl, dn {gains['dn'] * 1e6:+.2f} uA")

    # fitted ring for the settling run
    f0, kp, kn = ring_gains(corner, band, trimmed["vbp"], trimmed["vbn"])
    cbp, cbn = gate_loads(corner, band, trimmed["vbp"], trimmed["vbn"])
    print(f"fit: f0 {f0 / 1e9:.4f} GHz, kp {kp / 1e9:.3f} GHz/V, kn {kn / 1e9:.3f} GHz/V, "
          f"vbp0 {trimmed['vbp']:.4f} V, vbn0 {trimmed['vbn']:.4f} V, "
          f"cvbp {cbp * 1e15:.1f} fF, cvbn {cbn * 1e15:.1f} fF")
    f_scale = trimmed["freq"] / f0
    fit = (trimmed["freq"], kp * f_scale, kn * f_scale, trimmed["vbp"], trimmed["vbn"], cbp, cbn,
           trimmed["divider_delay"])
    g_p = abs(kp) * gains["r_vbp"]
    omega_c = g_p * gains["i_prop"] / N_DIV
    print(f"proportional gain through the fitted ring: G_p {g_p / 1e12:.2f} GHz/mA, "
          f"omega_c / 2 pi {omega_c / 2 / np.pi / 1e6:.2f} MHz")
    print(f"divider delay: {trimmed['divider_delay'] * 1e12:.1f} ps from a ring edge to fb_clk, modulo an output period")


    settle = settling_run(corner, band, vctl, trimmed["vbp"], fit)
    print("run: settling run (pfd, pump, biasgen transistors; ring and dividers fitted)")
    print(f"lowest_vbp_v = {settle['lowest_vbp']:.4f}")
    print(f"offset_ps = {settle['offset'] * 1e12:.2f}")
    print(f"settled_ns = {settle['settled'] * 1e9:.2f}")

    run = transistor_run(corner, band, vctl, trimmed, TRAN_SETTLE + TRAN_WINDOW, TRAN_AFTER,
                         "transistor", move_at=TRAN_SETTLE + TRAN_WINDOW, move=MOVE)
    figures = transistor_figures(corner, run)
    print("run: transistor run (every block as transistors, 1 ps step)")
    print(f"count_error = {figures['count_error']}")
    print(f"correction_ps = {figures['correction'] * 1e12:.2f}")
    print(f"spur_dbc = {figures['spur']:.2f}")
    print(f"power_mw = {figures['power'] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasurementError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
