# ============================================================================
# loop.py                closed-loop settling and transistor runs at N = 20
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from bausel import loopdesign, measure                           # noqa: E402
from bausel.spice import (ROOT, SimulationError, bench_corner,   # noqa: E402
                          log_cpu, run_deck)
from bausel import spice                                          # noqa: E402

# ----------------------------------------------------------------------------
# Loop constants
# ----------------------------------------------------------------------------

F_REF      = 250e6
N_DIV      = 20
P_CODE     = 10
F_TARGET   = N_DIV * F_REF
C_1        = 24e-12
STEP_PS    = 100e-12           # settling run's phase step
MOVE       = 30e-12            # transistor run's reference move
TRIM_TOL   = 2e-4              # trimmed frequency error
CELLS      = ["pfd", "pump", "biasgen", "vco_cell", "div2", "divp", "buffer"]
RING_SPICE = ROOT / "spice" / "ring.spice"
PLL_SPICE  = ROOT / "spice" / "pll.spice"
BEHAV      = ROOT / "spice" / "behavioural.spice"

SETTLE_CYCLES   = 62           # 248 ns of reference after the preset
TRAN_SETTLE     = 2            # transistor run: cycles before the spur window
TRAN_WINDOW     = 8            # cycles for spur and power
TRAN_AFTER      = 6            # cycles after the move
START_NS        = 2.0          # ring start-up before the first reference edge
Y_HALF_BUFFER   = 4            # half-buffer gm is a ring stage's over y
CHAIN_STOP      = 6e-9         # open-loop chain runs
SETTLE_STEP     = 2e-12        # settling run's largest step
START_PULSE     = {"hold": 0.10e-9, "div_rstb": 0.20e-9}



def run_dir(label):
    corner = os.environ.get("SIGNOFF_CORNER") or os.environ.get("BAUSEL_CORNER", "tt")
    return spice.run_dir(f"loop_{corner}/{label}")

# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------


def deck_head(title, corner, extra=()):
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}",
             f".include {RING_SPICE}"]
    lines += [f".include {path}" for path in extra]
    lines += [".options method=trap rshunt=1e10",
              "vsupply vdd 0 {vdd}"]
    return lines


def ring_kick(ring, top):
    """Initial state with one edge travelling the ring, so it starts in its fundamental mode.

    Each stage follows its input and the crossed return inverts. The first
    stage has just switched low and the second is switching, so no second
    edge can start elsewhere.
    """
    high, low = "{vdd}", "{vdd/2}"
    levels = {f"{ring}p2": low, f"{ring}n2": high, f"{ring}p3": high, f"{ring}n3": low,
              f"{ring}p4": high, f"{ring}n4": low, f"{top}outp": high, f"{top}outn": low}
    return " ".join(f"v({node})={level}" for node, level in levels.items())


def logic_sources(band, hold=0, en=1, div_rstb=1, p_code=P_CODE):
    """Static control pins, each through 1 kohm like a sequencer output."""
    bits = {f"band{k}": (band >> k) & 1 for k in range(3)}
    bits.update({f"p{k}": (p_code >> k) & 1 for k in range(4)})
    bits.update(hold=hold, en=en, div_rstb=div_rstb)
    lines = []
    for name, level in bits.items():
        value = "{vdd}" if level else "0"
        if name in START_PULSE:
            # TSPC nodes float at DC, so the operating point is taken with
            # hold high and the divider in reset, as after the sequencer's start
            release = START_PULSE[name]
            first, last = ("{vdd}", value) if name == "hold" else ("0", value)
            value = f"pwl(0 {first} {release:.3e} {first} {release + 20e-12:.3e} {last})"
        lines += [f"v_{name} {name}_drv 0 {value}", f"r_{name} {name}_drv {name} 1k"]
    return lines


def reference_pwl(edges, vdd, period=1 / F_REF, edge=20e-12):
    """ref_clk rising at each given time, half a period high, 20 ps edges."""
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + period / 2
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd),
                   (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    text = " ".join(f"{time:.6e} {level:.4g}" for time, level in points)
    return [f"vref ref_src 0 pwl({text})", "rref ref_src ref_clk 50"]


def control_block(waves, tstop, tmax, vectors, prints=()):
    lines = [".control", f"tran {tmax:.6e} {tstop:.6e} 0 {tmax:.6e}",
             "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             f"wrdata {waves} " + " ".join(vectors)]
    lines += list(prints)
    lines += ["echo bench_done = 1", ".endc", ".end"]
    return lines

# ----------------------------------------------------------------------------
# Open-loop chain: band choice, trim and gains
# ----------------------------------------------------------------------------


def chain_deck(corner, band, vctl, tstop, with_loads=True):
    """biasgen, ring, dividers and buffer open loop, vctl held on C_1."""
    lines = deck_head("open-loop chain", corner)
    lines += logic_sources(band)
    lines += ["xbias vctl vbp vbn band0 band1 band2 en vdd 0 biasgen",
              "xring vbp vbn band0 band1 band2 outp outn vdd 0 ring",
              "xpump upq upbq dnq dnbq vctl vbp vbn hold band0 band1 band2 vdd 0 pump",
              "vupq upq 0 0", "vupbq upbq 0 {vdd}", "vdnq dnq 0 0", "vdnbq dnbq 0 {vdd}",
              f"c1 vctl 0 {{{C_1}*cap_scale}}",
              "xdiv2 outp outn d2 d2b vdd 0 div2",
              "xdivp d2 p0 p1 p2 p3 div_rstb fb vdd 0 divp",
              "xbuf outp outn clk_out vdd 0 buffer",
              "cload clk_out 0 20f",
              f".ic v(vctl)={vctl:.6f} {ring_kick('xring.', '')}"]
    lines += control_block("waves.txt", tstop, 1e-12,
                           ["v(outp)", "v(outn)", "v(fb)", "v(vbp)", "v(vbn)", "v(vctl)",
                            "v(clk_out)"])
    return "\n".join(lines) + "\n"


def chain_run(corner, band, vctl, tstop, label):
    result = run_deck(chain_deck(corner, band, vctl, tstop), run_dir(label), "chain")
    log_cpu(label, result, steps=int(tstop / 1e-12))
    waves = result.waves()
    t = waves["time"]
    diff = waves["v(outp)"] - waves["v(outn)"]
    t0 = START_NS * 1e-9
    freq = measure.frequency(t, diff, 0.0, t_start=t0)
    late = t > t0
    ring_edges = measure.crossings(t, diff, 0.0, "rise")
    fb_edges = measure.crossings(t, waves["v(fb)"], corner.vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > ring_edges[0]]
    delay = None
    if fb_edges.size:
        delay = float(fb_edges[0] - ring_edges[np.searchsorted(ring_edges, fb_edges[0]) - 1])
    return dict(freq=freq, divider_delay=delay, vbp=float(np.mean(waves["v(vbp)"][late])),
                vbn=float(np.mean(waves["v(vbn)"][late])),
                fb_edges=fb_edges, result=result)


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


def ring_gain_deck(corner, band, vbp, vbn, tstop):
    lines = deck_head("ring gain", corner)
    lines += logic_sources(band)
    lines += [f"vbp_src vbp_s 0 {vbp:.6f}", "rbp vbp_s vbp 100",
              f"vbn_src vbn_s 0 {vbn:.6f}", "rbn vbn_s vbn 100",
              "xring vbp vbn band0 band1 band2 outp outn vdd 0 ring",
              "xdiv2 outp outn d2 d2b vdd 0 div2",
              "xbuf outp outn clk_out vdd 0 buffer", "cload clk_out 0 20f",
              f".ic {ring_kick('xring.', '')}"]
    lines += control_block("waves.txt", tstop, 1e-12, ["v(outp)", "v(outn)", "i(vbp_src)",
                                                       "i(vbn_src)"])
    return "\n".join(lines) + "\n"


def ring_gains(corner, band, vbp, vbn, delta=5e-3):
    """f0 and the partial gains df/dvbp, df/dvbn of the ring with its loads."""
    freqs = {}
    for label, bp, bn in (("base", vbp, vbn), ("vbp", vbp + delta, vbn), ("vbn", vbp, vbn + delta)):
        tstop = 6e-9
        result = run_deck(ring_gain_deck(corner, band, bp, bn, tstop), run_dir(f"gain_{label}"),
                          "gain")
        log_cpu(f"gain_{label}", result, steps=int(tstop / 1e-12))
        waves = result.waves()
        freqs[label] = measure.frequency(waves["time"], waves["v(outp)"] - waves["v(outn)"], 0.0,
                                         t_start=START_NS * 1e-9)
    kp = (freqs["vbp"] - freqs["base"]) / delta
    kn = (freqs["vbn"] - freqs["base"]) / delta
    return freqs["base"], kp, kn


def gate_loads(corner, band, vbp, vbn):
    """Ring input capacitance on vbp and vbn, from a 100 MHz AC run at the bias point."""
    lines = deck_head("ring gate load", corner)
    lines += logic_sources(band)
    lines += [f"vbp_src vbp 0 dc {vbp:.6f} ac 1", f"vbn_src vbn 0 dc {vbn:.6f}",
              "xring vbp vbn band0 band1 band2 outp outn vdd 0 ring",
              ".control", "ac lin 1 100meg 100meg",
              "let cbp = abs(imag(i(vbp_src)))/(2*pi*100e6)",
              "print cbp", "alter vbp_src ac = 0", "alter vbn_src ac = 1",
              "ac lin 1 100meg 100meg",
              "let cbn = abs(imag(i(vbn_src)))/(2*pi*100e6)",
              "print cbn", "echo bench_done = 1", ".endc", ".end"]
    result = run_deck("\n".join(lines) + "\n", run_dir("gate_load"), "gate")
    log_cpu("gate_load", result)
    return result.values["cbp"], result.values["cbn"]

def loop_gains(corner, band, vctl):
    """Pump currents, a ring stage's tail current and the vbp impedance at the preset.

    vctl is held and the pump outputs sit on 0 V sources at vctl and vbp.
    up and then dn are asserted for 1 ns each through the pump's own switches,
    and each current is the mean over the pulse's last 0.6 ns. The ring has
    its own supply source, so a stage's tail current is a quarter of it at
    the operating point, and R is the change of vbp for 1 uA drawn out of it.
    """
    edge = 20e-12
    up_on, dn_on, width = 0.5e-9, 2.0e-9, 1e-9

    def pulse(start, high):
        low = "0" if high else "{vdd}"
        top = "{vdd}" if high else "0"
        return (f"pwl(0 {low} {start:.4e} {low} {start + edge:.4e} {top} "
                f"{start + width:.4e} {top} {start + width + edge:.4e} {low})")

    lines = deck_head("loop gains", corner)
    lines += logic_sources(band)
    lines += [f"vctl_src vctl 0 {vctl:.6f}",
              "xbias vctl vbp vbn band0 band1 band2 en vdd 0 biasgen",
              "vring vdd vdd_ring 0",
              "xring vbp vbn band0 band1 band2 outp outn vdd_ring 0 ring",
              "vint vctl pump_int 0", "vprop vbp pump_prop 0",
              "xpump up upb dn dnb pump_int pump_prop vbn hold band0 band1 band2 vdd 0 pump",
              f"vup up 0 {pulse(up_on, True)}", f"vupb upb 0 {pulse(up_on, False)}",
              f"vdn dn 0 {pulse(dn_on, True)}", f"vdnb dnb 0 {pulse(dn_on, False)}",
              "iprobe vbp 0 0",
              ".control",
              "op", "let vbp_idle = v(vbp)", "let tail_ua = 1e6*i(vring)/4",
              "print vbp_idle tail_ua",
              "alter iprobe dc = 1e-6", "op", "let vbp_drawn = v(vbp)", "print vbp_drawn",
              "alter iprobe dc = 0",
              "tran 1e-12 3.2e-9 0 1e-12"]
    for name, start in (("up", up_on), ("dn", dn_on)):
        window = f"from={start + 0.4e-9:.4e} to={start + width:.4e}"
        lines += [f"meas tran int_{name} avg i(vint) {window}",
                  f"meas tran prop_{name} avg i(vprop) {window}"]
    lines += ["echo bench_done = 1", ".endc", ".end"]
    result = run_deck("\n".join(lines) + "\n", run_dir("gains"), "gains")
    log_cpu("loop gains", result)
    values = result.values
    i_int = (abs(values["int_up"]) + abs(values["int_dn"])) / 2
    i_prop = (abs(values["prop_up"]) + abs(values["prop_dn"])) / 2
    return dict(tail=values["tail_ua"] * 1e-6,
                r_vbp=(values["vbp_idle"] - values["vbp_drawn"]) / 1e-6,
                i_int=i_int, i_prop=i_prop, up=values["int_up"], dn=values["int_dn"])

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
