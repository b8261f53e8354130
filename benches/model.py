# ============================================================================
# model.py               corner fit and phase-domain model bench
# ============================================================================

import json
import math
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from bausel import blocks, cornerfit, noise, plotdata              # noqa: E402
from bausel.phase import LoopModel                                  # noqa: E402
from bausel.spice import SimulationError, bench_corner, log_cpu, run_deck  # noqa: E402

# ----------------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------------

F_REF         = 250e6
N_POINTS      = (10, 20)
N_LOCK        = range(10, 21, 2)
C_1           = 24e-12
C_2           = 1e-12
WINDOW_EDGE   = 0.25           # window is 0.25 V to vdd - 0.25 V
TABLE_SPANS   = (0.45e-9, 0.8e-9, 1.5e-9)     # band 0 at the window's low, centre, high
TABLE_STEP    = 4e-12          # 1.3 % slow on a ring period, for the band table only
TABLE_SETTLE  = 0.3e-9
KVCO_DELTA    = 5e-3
KVCO_SPAN     = 0.45e-9
KICKS         = 20
KICK_CHARGE   = 1e-15
KICK_WIDTH    = 10e-12
KICK_SPACING  = 4              # ring cycles from one kick to the next
KICK_SETTLE   = 2              # cycles left out after a kick
KICK_SPAN     = 2              # edges in each straight line
KICK_START    = 0.6e-9
GAIN_STEP     = 5e-3           # vbp and vbn steps after the kicks
CHARGE_STEP   = 1e-12          # 2 ps moved the ISF by 4 %
NOISE_POINTS  = 16
RIPPLE        = 0.010
RIPPLE_HZ     = 10e6
OMEGA_C_TARGET = 2 * math.pi * 9.8e6
CELLS         = ["pfd", "pump", "biasgen", "vco_cell", "div2", "divp", "buffer"]


def run(deck_lines, label, steps=None):
    result = run_deck("\n".join(deck_lines) + "\n", blocks.run_dir(label), label)
    log_cpu(label, result, steps=steps)
    return result


def ring_with_loads(vctl_node="vctl"):
    """biasgen, ring and the ring's own loads (div2, buffer and clk_out's 20 fF)."""
    return [f"xbias {vctl_node} vbp vbn band0 band1 band2 en vdd 0 biasgen",
            "xring vbp vbn band0 band1 band2 outp outn vdd 0 ring",
            "xdiv2 outp outn d2 d2b vdd 0 div2",
            "xbuf outp outn oe clk_out vdd 0 buffer",
            "cload clk_out 0 20f"]


def band_levels(band, vdd):
    return {f"v_band{k}": vdd if (band >> k) & 1 else 0.0 for k in range(3)}

# ----------------------------------------------------------------------------
# Oscillator runs
# ----------------------------------------------------------------------------
# Every point is its own short run from an operating point. A second run in
# one deck would start its operating point from the last run's end, where
# ngspice warns of a singular matrix before it steps gmin.


def ring_run(corner, band, vctl, span, label, step=1e-12, vdd=None, c_2=False):
    """Frequency, vbp and vbn of biasgen and ring with their loads, vctl held from vdd.

    A run too short for a half period after the settling time is repeated
    with twice the span, twice at most.
    """
    for attempt in range(3):
        try:
            return ring_attempt(corner, band, vctl, TABLE_SETTLE + span * 2 ** attempt,
                                label, step, vdd, c_2)
        except cornerfit.ShortRecord as short:
            print(f"{label}: {short}, repeated with twice the span")
    raise SimulationError(f"{label}: no half period in {span * 4 * 1e9:.2f} ns")


def ring_attempt(corner, band, vctl, stop, label, step, vdd, c_2):
    lines = blocks.deck_head("ring run", corner)
    if vdd is not None:
        lines = [f"vsupply vdd 0 {vdd:.5f}" if line.startswith("vsupply") else line
                 for line in lines]
    lines += blocks.logic_sources(band)
    lines += [f"vctl_src vdd vctl {corner.vdd - vctl:.5f}"]
    if c_2:
        lines += [f"c2 vbp vdd {{{C_2}*cap_scale}}"]
    lines += ring_with_loads()
    lines += [f".ic {blocks.ring_kick('xring.', '')}"]
    vectors = ["v(outp)", "v(outn)", "v(vbp)", "v(vbn)"]

    # ASAP7 has lost 2 ps and 4 ps steps in the converters of div2 and the
    # buffer, and passed at half the step
    for attempt in range(3):
        try:
            result = run(lines + blocks.control_block("waves.txt", stop, step, vectors), label,
                         int(stop / step))
            break
        except SimulationError as failure:
            if attempt == 2 or "Timestep too small" not in str(failure):
                raise
            print(f"{label}: step lost at {step * 1e12:.1f} ps, repeated at half the step")
            step /= 2
    waves = result.waves()
    late = waves["time"] >= TABLE_SETTLE
    freq = cornerfit.ring_frequency(waves["time"], waves["v(outp)"] - waves["v(outn)"],
                                    TABLE_SETTLE)
    return dict(freq=freq, vbp=float(np.mean(waves["v(vbp)"][late])),
                vbn=float(np.mean(waves["v(vbn)"][late])))

# ----------------------------------------------------------------------------
# Band table
# ----------------------------------------------------------------------------
# A half period after the settling time is enough. Band 0 starts from a
# guess and repeats a run that holds none, and every higher band spans one
# period of the band below at the same vctl, which always holds a half
# period of its own.


def band_table(corner, window):
    levels = np.linspace(window[0], window[1], len(TABLE_SPANS))
    spans = list(TABLE_SPANS)
    bands = []
    for band in range(cornerfit.BANDS):
        freqs = []
        for index, vctl in enumerate(levels):
            freqs.append(ring_run(corner, band, vctl, spans[index], f"band{band}_{index}",
                                  step=TABLE_STEP)["freq"])
        spans = [1.0 / freq for freq in freqs]
        bands.append({"band": band, "vctl_v": [round(float(v), 5) for v in levels],
                      "freq_hz": [float(f"{f:.6e}") for f in freqs]})
        print(f"band {band}: " + ", ".join(f"{f / 1e9:.3f} GHz at {v:.3f} V"
                                           for v, f in zip(levels, freqs)))
    return cornerfit.check_bands(bands)

# ----------------------------------------------------------------------------
# Oscillator gain at an operating point
# ----------------------------------------------------------------------------


def oscillator_gain(corner, band, vctl, label):
    """K_VCO from runs at vctl -/+ KVCO_DELTA, and the mean vbp and vbn the ring sees."""
    runs = [ring_run(corner, band, level, KVCO_SPAN, f"{label}_{index}")
            for index, level in enumerate((vctl - KVCO_DELTA, vctl + KVCO_DELTA))]
    k_vco = (runs[1]["freq"] - runs[0]["freq"]) / (2 * KVCO_DELTA)
    return dict(freq=float(np.mean([r["freq"] for r in runs])), k_vco=k_vco,
                vbp=float(np.mean([r["vbp"] for r in runs])),
                vbn=float(np.mean([r["vbn"] for r in runs])))

# ----------------------------------------------------------------------------
# Divider delay
# ----------------------------------------------------------------------------
# div2 and divp at P = 5 run from a differential source with the ring's
# 50 ps edges through 50 ohm, loaded like the ring's outputs. The delay is
# from the input's rising crossing to fb_clk, modulo an input period.


def divider_delay(corner, f_out):
    period = 1 / f_out
    edge = 50e-12
    cycles = 14
    points_p, points_n = ["0 0"], ["0 {vdd}"]
    for k in range(cycles):
        start = 0.3e-9 + k * period
        points_p += [f"{start:.5e} 0", f"{start + edge:.5e} {corner.vdd:.4f}",
                     f"{start + period / 2:.5e} {corner.vdd:.4f}",
                     f"{start + period / 2 + edge:.5e} 0"]
        points_n += [f"{start:.5e} {corner.vdd:.4f}", f"{start + edge:.5e} 0",
                     f"{start + period / 2:.5e} 0",
                     f"{start + period / 2 + edge:.5e} {corner.vdd:.4f}"]
    tstop = 0.3e-9 + cycles * period
    lines = blocks.deck_head("divider delay", corner)
    lines += blocks.logic_sources(0, p_code=5)
    lines += [f"vinp inp_s 0 pwl({' '.join(points_p)})", "rinp inp_s outp 50",
              f"vinn inn_s 0 pwl({' '.join(points_n)})", "rinn inn_s outn 50",
              "xdiv2 outp outn d2 d2b vdd 0 div2",
              "xdivp d2 p0 p1 p2 p3 div_rstb fb vdd 0 divp",
              "xbuf outp outn oe clk_out vdd 0 buffer", "cload clk_out 0 20f",
              "cfb fb 0 2f", f".ic {blocks.buffer_state('xbuf.')}"]
    lines += blocks.control_block("waves.txt", tstop, 1e-12, ["v(outp)", "v(outn)", "v(fb)"])
    result = run(lines, "divider_delay", int(tstop / 1e-12))
    waves = result.waves()
    t = waves["time"]
    inputs = cornerfit.differential_crossings(t, waves["v(outp)"] - waves["v(outn)"], "rise")
    fbs = cornerfit.differential_crossings(t, waves["v(fb)"] - corner.vdd / 2, "rise")
    fbs = fbs[fbs > inputs[0]]
    if fbs.size == 0:
        raise SimulationError("divider gave no fb_clk edge")
    last = inputs[np.searchsorted(inputs, fbs[0]) - 1]
    return float(fbs[0] - last)

# ----------------------------------------------------------------------------
# pfd reset width
# ----------------------------------------------------------------------------
# ref and fb rise together, so each up and dn pulse is the reset width alone.
# The pump's switches load the pfd as in the loop.


def reset_width(corner, band, vctl):
    edges = [0.6e-9, 2.6e-9]
    lines = blocks.deck_head("pfd reset width", corner)
    lines += blocks.logic_sources(band)
    reference = blocks.reference_pwl(edges, corner.vdd, period=2e-9)
    lines += reference + [reference[0].replace("vref ref_src", "vfb fb_src"), "rfb fb_src fb 50"]
    lines += [f"vctl_src vctl 0 {vctl:.5f}",
              "xbias vctl vbp vbn band0 band1 band2 en vdd 0 biasgen",
              "xpfd ref_clk fb hold up upb dn dnb vdd 0 pfd",
              "vint vctl pump_int 0", "vprop vbp pump_prop 0",
              "xpump up upb dn dnb pump_int pump_prop vbn hold band0 band1 band2 vdd 0 pump"]
    lines += blocks.control_block("waves.txt", 3e-9, 1e-12, ["v(up)", "v(dn)"])
    result = run(lines, "reset_width", 3000)
    waves = result.waves()
    widths = []
    for name in ("v(up)", "v(dn)"):
        pulses = cornerfit.pulse_widths(waves["time"], waves[name], corner.vdd / 2)
        if pulses.size != len(edges):
            raise SimulationError(f"pfd gave {pulses.size} {name} pulses for {len(edges)} edges")
        widths.extend(pulses)
    return float(np.mean(widths))

# ----------------------------------------------------------------------------
# Charge kicks: impulse sensitivity and the ring's bias gains
# ----------------------------------------------------------------------------
# The ring runs from held vbp and vbn. Each kick pushes KICK_CHARGE into
# outp as a 10 ps triangle. After the last kick vbp and then vbn step up.


def kick_run(corner, band, bias, f_guess, step=CHARGE_STEP):
    period = 1 / f_guess
    kicks = KICK_START + (np.arange(KICKS) * KICK_SPACING + 2) * period \
        + (np.arange(KICKS) + 0.5) / KICKS * period
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for time in kicks:
        points += [f"{time:.6e} 0", f"{time + KICK_WIDTH / 2:.6e} {peak:.4e}",
                   f"{time + KICK_WIDTH:.6e} 0"]
    gains_at = kicks[-1] + (KICK_SPACING + 4) * period
    settle, hold = 0.4e-9, 0.4e-9 + 4 * period
    vbp_at, vbn_at = gains_at, gains_at + hold
    tstop = vbn_at + hold

    def stepped(name, value, at):
        return (f"v{name}_src {name}_s 0 pwl(0 {value:.5f} {at:.5e} {value:.5f} "
                f"{at + 20e-12:.5e} {value + GAIN_STEP:.5f})")

    lines = blocks.deck_head("charge kicks", corner)
    lines += blocks.logic_sources(band)
    lines += [stepped("vbp", bias["vbp"], vbp_at), "rbp vbp_s vbp 100",
              stepped("vbn", bias["vbn"], vbn_at), "rbn vbn_s vbn 100",
              "xring vbp vbn band0 band1 band2 outp outn vdd 0 ring",
              "xdiv2 outp outn d2 d2b vdd 0 div2",
              "xbuf outp outn oe clk_out vdd 0 buffer", "cload clk_out 0 20f",
              f"ikick 0 outp pwl({' '.join(points)})",
              f".ic {blocks.ring_kick('xring.', '')} {blocks.buffer_state('xbuf.')}"]
    lines += blocks.control_block("waves.txt", tstop, step,
                                  ["v(outp)", "v(outn)", "v(xring.p4)", "v(xring.n4)"])
    result = run(lines, f"kicks_{step * 1e12:g}ps", int(tstop / step))
    waves = result.waves()
    t, diff = waves["time"], waves["v(outp)"] - waves["v(outn)"]

    edges = cornerfit.differential_crossings(t, diff, "rise")
    phases, delays = noise.kick_delays(edges[edges < gains_at], kicks + KICK_WIDTH / 2,
                                       settle=KICK_SETTLE, span=KICK_SPAN)
    quiet = edges[(edges > kicks[-1] + 3 * period) & (edges < gains_at)]
    period = float(np.mean(np.diff(quiet)))
    isf = noise.sensitivity(delays, KICK_CHARGE, period)

    def freq_between(start, stop):
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < 3:
            raise SimulationError(f"{inside.size} edges from {start:.3e} to {stop:.3e} s")
        return (inside.size - 1) / (inside[-1] - inside[0])

    f_base = 1 / period
    f_vbp = freq_between(vbp_at + settle, vbn_at)
    f_both = freq_between(vbn_at + settle, tstop)
    gains = dict(k_vbp=(f_vbp - f_base) / GAIN_STEP, k_vbn=(f_both - f_vbp) / GAIN_STEP)

    # bias points of the last stage over the cycle before the first kick
    start = edges[edges < kicks[0]][-2]
    times = start + np.arange(NOISE_POINTS) / NOISE_POINTS * period
    nodes = {name: np.interp(times, t, waves[f"v({name})"])
             for name in ("outp", "outn", "xring.p4", "xring.n4")}
    return dict(f=f_base, period=period, phases=phases, isf=isf, gains=gains, bias_times=times,
                bias_phases=(times - start) / period, nodes=nodes, cpu=result.cpu_s)

# ----------------------------------------------------------------------------
# Device noise
# ----------------------------------------------------------------------------
# Each deck holds one noise run, whose spectrum is the plot noise1. The
# points are printed one by one, because the runner checks every wrdata
# file against a transient's stop time.

NOISE_SWEEP = "dec 4 1e3 1e10"
NOISE_FREQS = np.geomspace(1e3, 1e10, 29)


def noise_commands(output, source):
    lines = [f"noise {output} {source} {NOISE_SWEEP}", "setplot noise1"]
    for k in range(NOISE_FREQS.size):
        lines += [f"print frequency[{k}]", f"print onoise_spectrum[{k}]"]
    return lines


def spectra(results):
    table = []
    for result in results:
        try:
            freqs = np.array([result.values[f"frequency[{k}]"] for k in range(NOISE_FREQS.size)])
            density = np.array([result.values[f"onoise_spectrum[{k}]"]
                                for k in range(NOISE_FREQS.size)])
        except KeyError as missing:
            raise SimulationError(f"noise point {missing} missing in {result.workdir}") from None
        if not np.allclose(freqs, NOISE_FREQS, rtol=1e-5):
            raise SimulationError(f"noise frequencies in {result.workdir} are not the sweep's")
        table.append(density ** 2)
    return NOISE_FREQS, np.array(table)


def node_noise(corner, band, bias, kicked):
    """Short-circuit noise current into outp at each bias point of the cycle."""
    nodes = kicked["nodes"]
    results = []
    for index in range(NOISE_POINTS):
        lines = blocks.deck_head("ring node noise", corner)
        lines += blocks.logic_sources(band)
        lines += [f"vbp_src vbp 0 {bias['vbp']:.5f}", f"vbn_src vbn 0 {bias['vbn']:.5f}",
                  f"vinp inp 0 dc {nodes['xring.p4'][index]:.5f} ac 1",
                  f"vinn inn 0 {nodes['xring.n4'][index]:.5f}",
                  f"voutp outp_s 0 {nodes['outp'][index]:.5f}", "vsense outp_s outp 0",
                  f"voutn outn 0 {nodes['outn'][index]:.5f}", "hsense sense 0 vsense 1",
                  "xstage inp inn outp outn vbp vbn band0 band1 band2 vdd 0 vco_cell",
                  ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=8"]
        lines += noise_commands("v(sense)", "vinp")
        lines += ["echo bench_done = 1", ".endc", ".end"]
        results.append(run(lines, f"node_noise{index}"))
    freqs, table = spectra(results)
    return noise.NodeNoise(kicked["bias_phases"], freqs, table)


def bias_noise(corner, band, vctl, gains):
    """Frequency noise (Hz^2/Hz) of the ring through biasgen's vbp and vbn noise."""
    lines = blocks.deck_head("biasgen noise", corner)
    lines += blocks.logic_sources(band)
    lines += [f"vctl_src vctl 0 dc {vctl:.5f} ac 1",
              "xbias vctl vbp vbn band0 band1 band2 en vdd 0 biasgen",
              f"c2 vbp vdd {{{C_2}*cap_scale}}",
              f"efreq fnoise 0 poly(2) vbp 0 vbn 0 0 {gains['k_vbp']:.5e} {gains['k_vbn']:.5e}",
              ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=8"]
    lines += noise_commands("v(fnoise)", "vctl_src")
    lines += ["echo bench_done = 1", ".endc", ".end"]
    freqs, table = spectra([run(lines, "bias_noise")])
    return freqs, table[0]


def pump_noise(corner, band, vctl, bias):
    """Output noise current of pump_int and pump_prop with both switches on."""
    results = []
    for name in ("int", "prop"):
        lines = blocks.deck_head("pump noise", corner)
        lines += blocks.logic_sources(band)
        lines += [f"vctl_src vctl 0 dc {vctl:.5f} ac 1",
                  "xbias vctl vbp vbn band0 band1 band2 en vdd 0 biasgen",
                  "vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 {vdd}", "vdnb dnb 0 0",
                  "vsint vctl pump_int 0", "vsprop vbp_hold pump_prop 0",
                  f"vbp_hold vbp_hold 0 {bias['vbp']:.5f}",
                  "hint sint 0 vsint 1", "hprop sprop 0 vsprop 1",
                  "xpump up upb dn dnb pump_int pump_prop vbn hold band0 band1 band2 vdd 0 pump",
                  ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=8"]
        lines += noise_commands(f"v(s{name})", "vctl_src")
        lines += ["echo bench_done = 1", ".endc", ".end"]
        results.append(run(lines, f"pump_noise_{name}"))
    freqs, table = spectra(results)
    return freqs, table[0], table[1]


# ----------------------------------------------------------------------------
# Supply sensitivity
# ----------------------------------------------------------------------------
# C_1 and C_2 sit on vdd, so vctl is held from vdd and C_2 ties vbp to it.
# The ring runs twice from an operating point, at vdd and 10 mV above, so
# its start-up drift cancels. The pump trims would settle again in a second
# operating point, and they are far slower than 10 MHz, so the pumps see a
# supply step inside one run instead.


def ring_supply(corner, band, vctl):
    runs = [ring_run(corner, band, vctl, KVCO_SPAN, f"supply{index}", vdd=level, c_2=True)
            for index, level in enumerate((corner.vdd, corner.vdd + RIPPLE))]
    return (runs[1]["freq"] - runs[0]["freq"]) / RIPPLE


def pump_supply(corner, band, vctl, bias):
    step_at, tstop = 0.5e-9, 2.5e-9
    lines = blocks.deck_head("pump supply sensitivity", corner)
    lines += blocks.logic_sources(band)
    lines = [line for line in lines if not line.startswith("vsupply")]
    lines += [f"vsupply vdd 0 pwl(0 {corner.vdd:.4f} {step_at:.3e} {corner.vdd:.4f} "
              f"{step_at + 50e-12:.3e} {corner.vdd + RIPPLE:.4f})",
              f"vctl_src vdd vctl {corner.vdd - vctl:.5f}",
              f"vbp_src vdd vbp_hold {corner.vdd - bias['vbp']:.5f}",
              "xbias vctl vbp vbn band0 band1 band2 en vdd 0 biasgen",
              f"c2 vbp vdd {{{C_2}*cap_scale}}",
              "vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 {vdd}", "vdnb dnb 0 0",
              "vsint vctl pump_int 0", "vsprop vbp_hold pump_prop 0",
              "xpump up upb dn dnb pump_int pump_prop vbn hold band0 band1 band2 vdd 0 pump"]
    lines += blocks.control_block("waves.txt", tstop, 2e-12, ["i(vsint)", "i(vsprop)"])
    result = run(lines, "pump_supply", int(tstop / 2e-12))
    waves = result.waves()
    t = waves["time"]
    before = (t > step_at - 0.2e-9) & (t < step_at)
    after = t > tstop - 0.5e-9
    slopes = {}
    for name, key in (("pump_int", "i(vsint)"), ("pump_prop", "i(vsprop)")):
        slopes[name] = float(np.mean(waves[key][after]) - np.mean(waves[key][before])) / RIPPLE
    return slopes

# ----------------------------------------------------------------------------
# Lock time
# ----------------------------------------------------------------------------


def lock_times(fit):
    try:
        from bausel import lockrun
    except ImportError:
        print("lock time: model/bausel/lockrun.py is not in this tree, so lock_time_ns is not printed")
        return None
    times = {}
    for n in N_LOCK:
        outcome = lockrun.lock_time(fit, n, blocks.run_dir(f"lock_n{n}"), seed=1)
        times[n] = outcome["lock_time_ns"]
        print(f"lock at N = {n}: {times[n]:.1f} ns in band {outcome.get('band')}")
    return cornerfit.worst(times.values())

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------


def main():
    commit = plotdata.source_commit()
    corner = bench_corner(cells=CELLS)
    window = (WINDOW_EDGE, corner.vdd - WINDOW_EDGE)
    centre = (window[0] + window[1]) / 2
    print(f"corner {corner.name}: vdd {corner.vdd} V, {corner.temp} C, "
          f"window {window[0]:.3f} to {window[1]:.3f} V")
    params = corner.params
    cap_scale = float(params.get("cap_scale", 1.0))

    # band table and operating points
    bands = band_table(corner, window)
    points = {}
    for n in N_POINTS:
        band, vctl = cornerfit.operating_point(bands, n * F_REF, centre)
        gain = oscillator_gain(corner, band, vctl, f"kvco_n{n}")

        # one Newton step from the table's straight-line vctl to the target
        corrected = vctl + (n * F_REF - gain["freq"]) / gain["k_vco"]
        points[n] = dict(band=band, vctl=corrected, **gain)
        print(f"N {n}: band {band}, table vctl {vctl:.4f} V runs {gain['freq'] / 1e9:.4f} GHz, "
              f"K_VCO {gain['k_vco'] / 1e9:.2f} GHz/V ({gain['k_vco'] / gain['freq']:.2f} /V), "
              f"vctl for {n * F_REF / 1e9:.2f} GHz {corrected:.4f} V, "
              f"vbp {gain['vbp']:.4f} V, vbn {gain['vbn']:.4f} V")

    # pump currents and the kick at each operating point
    for n in N_POINTS:
        point = points[n]
        gains = blocks.loop_gains(corner, point["band"], point["vctl"], p_code=n // 2)
        kick = blocks.kick(corner, point["band"], point["vctl"], n, r_vbp=gains["r_vbp"])
        point.update(i_int=gains["i_int"], i_prop=gains["i_prop"], r_vbp=gains["r_vbp"],
                     tail=gains["tail"], k_p=kick["k_p"])
        print(f"N {n}: I_D {gains['tail'] * 1e6:.2f} uA, I_i {gains['i_int'] * 1e6:.3f} uA "
              f"(x_i {gains['i_int'] / gains['tail']:.4f}), I_p {gains['i_prop'] * 1e6:.3f} uA "
              f"(x_p {gains['i_prop'] / gains['tail']:.4f}), R {gains['r_vbp']:.0f} ohm, "
              f"I_p R {gains['i_prop'] * gains['r_vbp'] * 1e3:.1f} mV, k_p {kick['k_p']:.4e} cycles/C "
              f"(kick over static {kick.get('ratio', float('nan')):.3f})")

    high = points[20]
    width = reset_width(corner, high["band"], high["vctl"])
    delay = divider_delay(corner, 20 * F_REF)
    print(f"pfd reset width {width * 1e12:.1f} ps, divider delay {delay * 1e12:.1f} ps")

    # corner fit
    fit = {
        "corner": corner.name, "run": f"model bench at {corner.name} (benches/model.py)",
        "f_ref_hz": F_REF, "vdd": corner.vdd, "window_v": [window[0], round(window[1], 4)],
        "vctl_hold_v": round(centre, 4), "bands": bands,
        "i_int_a": high["i_int"], "i_prop_a": high["i_prop"],
        "i_int_by_n_a": {str(n): points[n]["i_int"] for n in N_POINTS},
        "i_prop_by_n_a": {str(n): points[n]["i_prop"] for n in N_POINTS},
        "r_vbp_by_n_ohm": {str(n): points[n]["r_vbp"] for n in N_POINTS},
        "k_p_cycles_per_c": {str(n): points[n]["k_p"] for n in N_POINTS},
        "k_vco_hz_per_v": {str(n): points[n]["k_vco"] for n in N_POINTS},
        "operating_points": {str(n): {"band": points[n]["band"], "vctl_v": round(points[n]["vctl"], 5)}
                             for n in N_POINTS},
        "c_1_f": C_1 * cap_scale, "c_2_f": C_2 * cap_scale, "r_vbp_ohm": high["r_vbp"],
        "reset_width_s": width, "divider_delay_s": delay,
    }
    print("corner fit: " + cornerfit.fit_text(fit))
    plotdata.write_json(blocks.run_dir("record") / "fit.json", {"commit": commit, **fit})

    # loop model
    models = {n: LoopModel.from_fit(fit, n) for n in N_POINTS}
    for n, model in models.items():
        needed = OMEGA_C_TARGET * n / points[n]["k_p"]
        print("model " + model.describe())
        print(f"N {n}: omega_c/2pi = {OMEGA_C_TARGET / 2 / math.pi / 1e6:.1f} MHz needs I_p "
              f"{needed * 1e6:.2f} uA, {needed / points[n]['i_prop']:.2f} times the measured I_p")

    # random jitter at N = 20, an estimate
    kicked = kick_run(corner, high["band"], high, high["freq"])
    f_out = kicked["f"]
    print(f"kick run: {f_out / 1e9:.4f} GHz, df/dvbp {kicked['gains']['k_vbp'] / 1e9:.2f} GHz/V, "
          f"df/dvbn {kicked['gains']['k_vbn'] / 1e9:.2f} GHz/V, ISF rms "
          f"{math.sqrt(noise.periodic_mean(kicked['phases'], kicked['isf'] ** 2)):.3e} rad/C")
    nodes = node_noise(corner, high["band"], high, kicked)
    bias_freqs, bias_psd = bias_noise(corner, high["band"], high["vctl"], kicked["gains"])
    pump_freqs, int_psd, prop_psd = pump_noise(corner, high["band"], high["vctl"], high)

    loop = models[20]
    f = noise.offsets()
    duty = width * F_REF
    ring_open = noise.ring_phase_psd(f, kicked["phases"], kicked["isf"], nodes, nodes=8)

    sources = {
        "ring": noise.ring_to_output(loop, f, ring_open, f_out),
        "biasgen": noise.frequency_to_output(
            loop, f, noise.spectrum_at(*noise.check_spectrum(bias_freqs, bias_psd), f), f_out),
        "pump_int": noise.pump_to_output(loop, f, pump_freqs, int_psd, high["i_int"], duty,
                                         "integral"),
        "pump_prop": noise.pump_to_output(loop, f, pump_freqs, prop_psd, high["i_prop"], duty,
                                          "proportional"),
    }
    total = sum(sources.values())
    plotdata.write_json(blocks.run_dir("record") / "noise.json",
                        plotdata.noise_record(f, sources, f_out, corner.name, 20, commit))
    print("random jitter estimate from .noise and the impulse sensitivity (ngspice has no "
          "periodic noise analysis), 10 kHz to 125 MHz at N = 20:")
    for name, psd in sources.items():
        levels = noise.phase_noise_dbc(np.interp([1e5, 1e6, 1e7], f, psd), f_out)
        print(f"  {name:10s} {noise.integrated_rms(f, psd) * 1e12:7.3f} ps rms, L "
              + ", ".join(f"{level:.1f}" for level in levels) + " dBc/Hz at 0.1, 1, 10 MHz")
    rj = noise.integrated_rms(f, total)

    # supply ripple
    k_supply = ring_supply(corner, high["band"], high["vctl"])
    slopes = pump_supply(corner, high["band"], high["vctl"], high)
    pumps = {"pump_int": (slopes["pump_int"], high["i_int"], width, "integral"),
             "pump_prop": (slopes["pump_prop"], high["i_prop"], width, "proportional")}
    dj, parts = noise.ripple_jitter(loop, RIPPLE_HZ, RIPPLE, f_out, k_supply, pumps)
    print(f"supply: ring and biasgen {k_supply / 1e9:.3f} GHz/V, pump_int net "
          f"{slopes['pump_int'] * 1e6:.3f} uA/V, pump_prop net {slopes['pump_prop'] * 1e6:.3f} uA/V; "
          "peak-to-peak parts " + ", ".join(f"{name} {2 * value * 1e12:.3f} ps"
                                            for name, value in parts.items()))

    lock = lock_times(fit)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
    print(f"cpu model bench: {cpu:.1f} s")

    print(f"bw_n10_mhz = {models[10].bandwidth_hz() / 1e6:.3f}")
    print(f"bw_n20_mhz = {models[20].bandwidth_hz() / 1e6:.3f}")
    print(f"peak_n10_db = {models[10].peaking_db():.3f}")
    print(f"peak_n20_db = {models[20].peaking_db():.3f}")
    if lock is not None:
        print(f"lock_time_ns = {lock:.1f}")
    print(f"rj_ps = {rj * 1e12:.3f}")
    print(f"dj_ps = {dj * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, cornerfit.CornerFitError, noise.NoiseError, ValueError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
