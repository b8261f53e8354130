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
C_2           = 2e-12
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
CHARGE_STEP   = 1.5e-12        # 2 ps moved the ISF by 4 %, 1.5 ps moves rj_ps by under 1 %
PAIR_STEP     = {10: 4e-12, 20: 2e-12}    # about 100 points a cycle at 2.5 and 5 GHz
PAIR_STOP     = {10: 7.0e-9, 20: 6.0e-9}  # kick at 3 ns, tails of 2 to 4.2 ns and 1.1 to 2.4 ns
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
            "xbuf outp outn oe vdd clk_out vdd 0 buffer",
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


def chain_delays(corner, f_out, vdd=None, label="divider_delay"):
    """Delays from the input's rising crossing to fb_clk and to clk_out, at vdd.

    The input swings to the supply, as the ring's outputs do.
    """
    vdd = corner.vdd if vdd is None else vdd
    period = 1 / f_out
    edge = 50e-12
    cycles = 14
    points_p, points_n = ["0 0"], [f"0 {vdd:.5f}"]
    for k in range(cycles):
        start = 0.3e-9 + k * period
        points_p += [f"{start:.5e} 0", f"{start + edge:.5e} {vdd:.5f}",
                     f"{start + period / 2:.5e} {vdd:.5f}",
                     f"{start + period / 2 + edge:.5e} 0"]
        points_n += [f"{start:.5e} {vdd:.5f}", f"{start + edge:.5e} 0",
                     f"{start + period / 2:.5e} 0",
                     f"{start + period / 2 + edge:.5e} {vdd:.5f}"]
    tstop = 0.3e-9 + cycles * period
    lines = blocks.deck_head("divider delay", corner)
    lines = [f"vsupply vdd 0 {vdd:.5f}" if line.startswith("vsupply") else line
             for line in lines]
    lines += blocks.logic_sources(0, p_code=5)
    lines += [f"vinp inp_s 0 pwl({' '.join(points_p)})", "rinp inp_s outp 50",
              f"vinn inn_s 0 pwl({' '.join(points_n)})", "rinn inn_s outn 50",
              "xdiv2 outp outn d2 d2b vdd 0 div2",
              "xdivp d2 p0 p1 p2 p3 div_rstb fb vdd 0 divp",
              "xbuf outp outn oe vdd clk_out vdd 0 buffer", "cload clk_out 0 20f",
              "cfb fb 0 2f", f".ic {blocks.buffer_state('xbuf.')}"]
    lines += blocks.control_block("waves.txt", tstop, 1e-12,
                                  ["v(outp)", "v(outn)", "v(fb)", "v(clk_out)"])
    result = run(lines, label, int(tstop / 1e-12))
    waves = result.waves()
    t = waves["time"]
    inputs = cornerfit.differential_crossings(t, waves["v(outp)"] - waves["v(outn)"], "rise")
    fbs = cornerfit.differential_crossings(t, waves["v(fb)"] - vdd / 2, "rise")
    fbs = fbs[fbs > inputs[0]]
    if fbs.size == 0:
        raise SimulationError("divider gave no fb_clk edge")
    outs = cornerfit.differential_crossings(t, waves["v(clk_out)"] - vdd / 2, "rise")
    outs = outs[outs > inputs[min(4, inputs.size - 1)]]
    if outs.size < 3:
        raise SimulationError(f"{outs.size} clk_out edges after the fifth input edge")

    def delay(edges):
        return edges - inputs[np.searchsorted(inputs, edges) - 1]

    return dict(divider=float(delay(fbs[:1])[0]), buffer=float(np.mean(delay(outs))))


def divider_delay(corner, f_out):
    return chain_delays(corner, f_out)["divider"]

# ----------------------------------------------------------------------------
# pfd reset width
# ----------------------------------------------------------------------------
# ref and fb rise together, so each up and dn pulse is the reset width alone.
# The pump's switches load the pfd as in the loop.


def pfd_widths(corner, band, vctl, vdd=None, label="reset_width"):
    """Mean up and dn pulse widths when ref and fb rise together, at vdd."""
    vdd = corner.vdd if vdd is None else vdd
    edges = [0.6e-9, 1.6e-9]
    lines = blocks.deck_head("pfd reset width", corner)
    lines = [f"vsupply vdd 0 {vdd:.5f}" if line.startswith("vsupply") else line
             for line in lines]
    lines += blocks.logic_sources(band)
    reference = blocks.reference_pwl(edges, vdd, period=1e-9)
    lines += reference + [reference[0].replace("vref ref_src", "vfb fb_src"), "rfb fb_src fb 50"]
    lines += [f"vctl_src vctl 0 {vctl:.5f}",
              "xbias vctl vbp vbn band0 band1 band2 en vdd 0 biasgen",
              "xpfd ref_clk fb hold up upb dn dnb vdd 0 pfd",
              "vint vctl pump_int 0", "vprop vbp pump_prop 0",
              "xpump up upb dn dnb pump_int pump_prop vbn hold band0 band1 band2 vdd 0 pump"]
    lines += blocks.control_block("waves.txt", 2e-9, 1e-12, ["v(up)", "v(dn)"])
    result = run(lines, label, 2000)
    waves = result.waves()
    widths = {}
    for name in ("v(up)", "v(dn)"):
        pulses = cornerfit.pulse_widths(waves["time"], waves[name], vdd / 2)
        if pulses.size != len(edges):
            raise SimulationError(f"pfd gave {pulses.size} {name} pulses for {len(edges)} edges")
        widths[name] = float(np.mean(pulses))
    return widths["v(up)"], widths["v(dn)"]


def reset_width(corner, band, vctl):
    return float(np.mean(pfd_widths(corner, band, vctl)))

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
              "xbuf outp outn oe vdd clk_out vdd 0 buffer", "cload clk_out 0 20f",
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


def noise_commands(output, source, summary=False):
    """Noise run and its points; summary keeps each device's part in noise1 as well."""
    lines = [f"noise {output} {source} {NOISE_SWEEP}" + (" 1" if summary else ""), "setplot noise1"]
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


# ----------------------------------------------------------------------------
# Pump at the locked operating point
# ----------------------------------------------------------------------------
# hold is low and the pfd idles, so both trim amplifiers settle against
# their replicas, and biasgen drives the ring's gates as in the loop.
# pump_int's output sits on vctl and pump_prop's on a source at vbp, each
# through a 0 V probe. With up and dn on, the replicas are off and the trim
# amplifiers would rail, so the noise decks hold both trim nodes at the
# values of an idle operating point. The trim amplifiers' own noise is then
# left out. Their loops settle within the 16-cycle start window, so that
# noise lies far below the reference, where a 1 % duty passes only d^2 of it.

TRIM_NODES  = ("xpump.trim_int", "xpump.trim_prop")
TRIM_MARGIN = 0.05             # closer to a rail than this is railed
SWITCHES    = {"idle": {"up": "0", "upb": "{vdd}", "dn": "0", "dnb": "{vdd}"},
               "on":   {"up": "{vdd}", "upb": "0", "dn": "{vdd}", "dnb": "0"}}
PUMP_GROUPS = {
    "MN1": "bias reference",  "MN2": "bias reference",  "MN3": "bias reference",
    "MN4": "bias reference",  "MN5": "bias reference",  "MN6": "bias reference",
    "MN7": "bias reference",  "MN8": "bias reference",  "MP1": "bias reference",
    "MN11": "int reference",  "MP11": "int reference",
    "MN12": "int sink",       "MP12": "int source",     "MP13": "int source",
    "MN13": "int switches",   "MN14": "int switches",   "MP14": "int switches",
    "MP15": "int switches",
    "MN15": "int trim",       "MN16": "int trim",       "MN17": "int trim",
    "MP16": "int trim",       "MP17": "int trim",
    "MN18": "int preset",     "MN19": "int preset",     "MN20": "int preset",
    "MP18": "int preset",     "MP19": "int preset",     "MP20": "int preset",
    "MP21": "int preset",
    "MN31": "prop reference", "MP31": "prop reference",
    "MN32": "prop sink",      "MP32": "prop source",    "MP33": "prop source",
    "MN33": "prop switches",  "MN34": "prop switches",  "MP34": "prop switches",
    "MP35": "prop switches",
    "MN35": "prop trim",      "MN36": "prop trim",      "MN37": "prop trim",
    "MP36": "prop trim",      "MP37": "prop trim",
    "MN38": "prop preset",    "MN39": "prop preset",    "MN40": "prop preset",
    "MP38": "prop preset",    "MP39": "prop preset",    "MP40": "prop preset",
    "MP41": "prop preset",
    "MP25": "int reference",  "MP26": "int reference",  "MN9": "int sink",
    "MP27": "int preset",     "MP28": "int preset",     "MP29": "int preset",
    "MN27": "int preset",
    "MP45": "prop reference", "MP46": "prop reference", "MN30": "prop sink",
    "MN50": "hold and centre", "MN51": "hold and centre", "MN52": "hold and centre",
    "MN53": "hold and centre", "MN54": "hold and centre", "MN55": "hold and centre",
    "MN56": "hold and centre", "MP50": "hold and centre", "MP56": "hold and centre",
}


def cell_devices(netlist_text, cell):
    """Device names inside a subcircuit, without the N that ASAP7 needs."""
    inside, devices = False, []
    for line in netlist_text.splitlines():
        word = line.strip().lower()
        if word.startswith(f".subckt {cell} "):
            inside = True
        elif inside and word.startswith(".ends"):
            break
        elif inside and word[:1] == "n":
            devices.append(line.split()[0][1:])
    if not devices:
        raise SimulationError(f"no {cell} devices in the netlist")
    return devices


def pump_deck(title, corner, band, vctl, bias, levels, switches, trims=None):
    """biasgen, pump and the ring's gates at the loop's bias, without the control block."""
    lines = blocks.deck_head(title, corner)
    lines += blocks.logic_sources(band, pulses={})
    lines += [f"vctl_src vctl 0 dc {vctl:.5f} ac 1",
              "xbias vctl vbp vbn band0 band1 band2 en vdd 0 biasgen",
              f"c2 vbp vdd {{{C_2}*cap_scale}}"]
    lines += blocks.ring_gate_load(*levels)
    lines += [f"v{pin} {pin} 0 {level}" for pin, level in SWITCHES[switches].items()]
    lines += ["vsint vctl pump_int 0", "vsprop vbp_hold pump_prop 0",
              f"vbp_hold vbp_hold 0 {bias['vbp']:.5f}",
              "hint sint 0 vsint 1", "hprop sprop 0 vsprop 1",
              "xpump up upb dn dnb pump_int pump_prop vbn hold band0 band1 band2 vdd 0 pump"]
    if trims is not None:
        lines += [f"vtrim{index} {node} 0 {trims[node]:.6f}"
                  for index, node in enumerate(TRIM_NODES)]
    return lines


def trims_failure(trims, vdd):
    """Why the trim nodes are unusable (missing, garbled or railed), or None."""
    for node in TRIM_NODES:
        try:
            value = float(trims[node])
        except (KeyError, TypeError, ValueError):
            return f"no value for {node}"
        if not math.isfinite(value):
            return f"{node} is not finite"
        if not TRIM_MARGIN < value < vdd - TRIM_MARGIN:
            return f"{node} is railed at {value:.4f} V"
    return None


def idle_trims(corner, band, vctl, bias, levels):
    lines = pump_deck("pump trims at the pfd idle", corner, band, vctl, bias, levels, "idle")
    lines += [".control", "op"]
    lines += [f"let trim{index} = v({node})" for index, node in enumerate(TRIM_NODES)]
    lines += [f"print trim{index}" for index in range(len(TRIM_NODES))]
    lines += ["echo bench_done = 1", ".endc", ".end"]
    result = run(lines, "pump_trims")
    try:
        trims = {node: result.values[f"trim{index}"] for index, node in enumerate(TRIM_NODES)}
    except KeyError as missing:
        raise SimulationError(f"trim value {missing} missing in {result.workdir}") from None
    failure = trims_failure(trims, corner.vdd)
    if failure:
        raise SimulationError(f"pump trims at the pfd idle: {failure}")
    return trims


def pump_noise(corner, band, vctl, bias, levels, trims, devices):
    """Output noise current of each pump with both switches on, and each device's white floor."""
    white_at = int(np.argmin(np.abs(NOISE_FREQS - noise.WHITE_AT)))
    results, floors = [], {}
    for name in ("int", "prop"):
        lines = pump_deck("pump noise", corner, band, vctl, bias, levels, "on", trims)
        lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=8"]
        lines += noise_commands(f"v(s{name})", "vctl_src", summary=True)
        vectors = {device: f"onoise_n.xpump.n{device.lower()}" for device in devices}
        lines += [f"print {vector}[{white_at}]" for vector in vectors.values()]
        lines += ["echo bench_done = 1", ".endc", ".end"]
        result = run(lines, f"pump_noise_{name}")
        results.append(result)
        try:
            floors[f"pump_{name}"] = {device: result.values[f"{vector}[{white_at}]"] ** 2
                                      for device, vector in vectors.items()}
        except KeyError as missing:
            raise SimulationError(f"device noise {missing} missing in {result.workdir}") from None
    freqs, table = spectra(results)
    return freqs, table[0], table[1], floors


def floor_groups(floors, devices):
    """White floor power (A^2/Hz) of each device group, largest first."""
    groups = noise.group_psd({device: np.array([power]) for device, power in floors.items()},
                             noise.device_groups(devices, PUMP_GROUPS))
    return dict(sorted(((group, float(power[0])) for group, power in groups.items()),
                       key=lambda item: -item[1]))

# ----------------------------------------------------------------------------
# Supply sensitivity
# ----------------------------------------------------------------------------
# C_1 and C_2 sit on vdd, so vctl is held from vdd and C_2 ties vbp to it.
# The ring runs twice from an operating point, at vdd and 10 mV above, so
# its start-up drift cancels. The pump trims would settle again in a second
# operating point, and they are far slower than 10 MHz, so the pumps settle
# at the pfd idle and see the supply step inside the run. The pfd, divider
# and buffer delays are read at vdd and 10 mV above.


def ring_supply(corner, band, vctl):
    runs = [ring_run(corner, band, vctl, KVCO_SPAN, f"supply{index}", vdd=level, c_2=True)
            for index, level in enumerate((corner.vdd, corner.vdd + RIPPLE))]
    return (runs[1]["freq"] - runs[0]["freq"]) / RIPPLE


SUPPLY_STEP_AT = 0.3e-9
SUPPLY_ON_AT   = 0.6e-9        # both switches on, as in the pfd's reset overlap
SUPPLY_READ    = (0.8e-9, 1.1e-9)


def pump_supply_deck(corner, band, vctl, bias, levels, step):
    """The pump from an idle operating point, vdd stepped by step, then up and dn on.

    The switch drives are returned to vdd, as the pfd's outputs are, so that
    upb and dnb idle at the supply and up and dn switch on to it.
    """
    lines = pump_deck("pump supply sensitivity", corner, band, vctl, bias, levels, "idle")
    replaced = {"vsupply": f"vsupply vdd 0 pwl(0 {corner.vdd:.4f} {SUPPLY_STEP_AT:.3e} "
                           f"{corner.vdd:.4f} {SUPPLY_STEP_AT + 50e-12:.3e} "
                           f"{corner.vdd + step:.4f})",
                "vctl_src": f"vctl_src vdd vctl {corner.vdd - vctl:.5f}",
                "vbp_hold": f"vbp_hold vdd vbp_hold {corner.vdd - bias['vbp']:.5f}"}
    edge = f"{SUPPLY_ON_AT:.3e} {{vdd}} {SUPPLY_ON_AT + 20e-12:.3e}"
    replaced.update({"vup": f"vup vdd up pwl(0 {{vdd}} {edge} 0)",
                     "vupb": f"vupb vdd upb pwl(0 0 {SUPPLY_ON_AT:.3e} 0 "
                             f"{SUPPLY_ON_AT + 20e-12:.3e} {{vdd}})",
                     "vdn": f"vdn vdd dn pwl(0 {{vdd}} {edge} 0)",
                     "vdnb": f"vdnb vdd dnb pwl(0 0 {SUPPLY_ON_AT:.3e} 0 "
                             f"{SUPPLY_ON_AT + 20e-12:.3e} {{vdd}})"})
    lines = [replaced.get(line.split()[0], line) if line.strip() else line for line in lines]
    missing = [name for name in replaced if not any(line.split()[:1] == [name] for line in lines)]
    if missing:
        raise SimulationError(f"pump supply deck lacks {', '.join(missing)}")
    return lines


def pump_supply(corner, band, vctl, bias, levels):
    """Net current change per volt of each pump, with its trims settled at the pfd idle.

    Two runs differ only in the step of vdd, so the trims' slow drift while
    the switches are on is common to both and drops out.
    """
    tstop = SUPPLY_READ[1]
    currents, trims = [], None
    for index, step in enumerate((0.0, RIPPLE)):
        lines = pump_supply_deck(corner, band, vctl, bias, levels, step)
        lines += blocks.control_block("waves.txt", tstop, 2e-12,
                                      ["i(vsint)", "i(vsprop)"]
                                      + [f"v({node})" for node in TRIM_NODES])
        waves = run(lines, f"pump_supply{index}", int(tstop / 2e-12)).waves()
        t = waves["time"]
        read = (t >= SUPPLY_READ[0]) & (t <= SUPPLY_READ[1])
        currents.append({name: float(np.mean(waves[key][read]))
                         for name, key in (("pump_int", "i(vsint)"), ("pump_prop", "i(vsprop)"))})
        if index == 0:
            trims = {node: float(np.interp(SUPPLY_ON_AT, t, waves[f"v({node})"]))
                     for node in TRIM_NODES}
    failure = trims_failure(trims, corner.vdd)
    if failure:
        raise SimulationError(f"pump supply deck: {failure}")
    slopes = {name: (currents[1][name] - currents[0][name]) / RIPPLE for name in currents[0]}
    return slopes, trims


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
        waves, start, _ = blocks.kick_pair(corner, point["band"], point["vctl"], n,
                                           step=PAIR_STEP[n], tstop=PAIR_STOP[n])
        kick = blocks.kick_limit(waves["up"], waves["dn"], start=start)
        point.update(i_int=gains["i_int"], i_prop=gains["i_prop"], r_vbp=gains["r_vbp"],
                     tail=gains["tail"], k_p=kick["k_p"])
        print(f"N {n}: I_D {gains['tail'] * 1e6:.2f} uA, I_i {gains['i_int'] * 1e6:.3f} uA "
              f"(x_i {gains['i_int'] / gains['tail']:.4f}), I_p {gains['i_prop'] * 1e6:.3f} uA "
              f"(x_p {gains['i_prop'] / gains['tail']:.4f}), R {gains['r_vbp']:.0f} ohm, "
              f"I_p R {gains['i_prop'] * gains['r_vbp'] * 1e3:.1f} mV, k_p {kick['k_p']:.4e} cycles/C "
              f"(tail {kick['tau'] * 1e9:.2f} ns, R C_2 "
              f"{gains['r_vbp'] * C_2 * cap_scale * 1e9:.2f} ns)")

    high = points[20]
    widths = pfd_widths(corner, high["band"], high["vctl"])
    width = float(np.mean(widths))
    delays = chain_delays(corner, 20 * F_REF)
    delay = delays["divider"]
    print(f"pfd reset width {width * 1e12:.1f} ps, divider delay {delay * 1e12:.1f} ps, "
          f"buffer delay {delays['buffer'] * 1e12:.1f} ps")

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
    gate_levels = (float(np.mean(kicked["nodes"]["outp"])),
                   float(np.mean(kicked["nodes"]["outn"])))
    trims = idle_trims(corner, high["band"], high["vctl"], high, gate_levels)
    print("pump trims at the pfd idle: " + ", ".join(f"{node} {value:.4f} V"
                                                    for node, value in trims.items())
          + f"; ring gates held at {gate_levels[0]:.4f} and {gate_levels[1]:.4f} V")
    devices = cell_devices(corner.netlist.read_text(), "pump")
    pump_freqs, int_psd, prop_psd, floors = pump_noise(corner, high["band"], high["vctl"], high,
                                                       gate_levels, trims, devices)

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

    # pump floors by device group
    for name, psd, current, path in (("pump_int", int_psd, high["i_int"], "integral"),
                                     ("pump_prop", prop_psd, high["i_prop"], "proportional")):
        floor = noise.spectrum_at(pump_freqs, psd, noise.WHITE_AT)

        def white_share(power):
            flat = np.full(pump_freqs.size, max(power, 1e-60))
            return noise.integrated_rms(f, noise.pump_to_output(loop, f, pump_freqs, flat, current,
                                                                duty, path))

        groups = floor_groups(floors[name], devices)
        print(f"{name}: white floor {math.sqrt(floor) * 1e12:.2f} pA/sqrt(Hz) at "
              f"{noise.WHITE_AT / 1e9:.0f} GHz against {current * 1e6:.3f} uA, on for "
              f"{width * 1e12:.1f} ps a cycle, {white_share(floor) * 1e12:.3f} ps of it white; "
              f"devices sum to {math.sqrt(sum(groups.values())) * 1e12:.2f} pA/sqrt(Hz)")
        for group, power in groups.items():
            print(f"  {name} {group:16s} {math.sqrt(power) * 1e12:7.2f} pA/sqrt(Hz), "
                  f"{white_share(power) * 1e12:6.3f} ps rms")

    # supply ripple
    k_supply = ring_supply(corner, high["band"], high["vctl"])
    slopes, supply_trims = pump_supply(corner, high["band"], high["vctl"], high, gate_levels)
    raised_widths = pfd_widths(corner, high["band"], high["vctl"], vdd=corner.vdd + RIPPLE,
                               label="reset_width_supply")
    raised = chain_delays(corner, 20 * F_REF, vdd=corner.vdd + RIPPLE,
                          label="divider_delay_supply")
    pfd_slope = ((raised_widths[0] - raised_widths[1]) - (widths[0] - widths[1])) / RIPPLE
    pumps = {"pump_int": (slopes["pump_int"], high["i_int"], width, "integral"),
             "pump_prop": (slopes["pump_prop"], high["i_prop"], width, "proportional")}
    delay_slopes = {"pfd": (pfd_slope, "input"),
                    "divider": ((raised["divider"] - delays["divider"]) / RIPPLE, "input"),
                    "buffer": ((raised["buffer"] - delays["buffer"]) / RIPPLE, "output")}
    dj, parts = noise.ripple_jitter(loop, RIPPLE_HZ, RIPPLE, f_out, k_supply, pumps, delay_slopes)
    print(f"supply: ring and biasgen {k_supply / 1e9:.3f} GHz/V, pump_int net "
          f"{slopes['pump_int'] * 1e6:.3f} uA/V, pump_prop net {slopes['pump_prop'] * 1e6:.3f} uA/V; "
          "peak parts " + ", ".join(f"{name} {parts[name] * 1e12:.3f} ps"
                                    for name in ("ring and biasgen", "pump_int", "pump_prop")))
    print("supply: pump trims at the pfd idle " + ", ".join(
              f"{node} {value:.4f} V" for node, value in supply_trims.items())
          + "; delays " + ", ".join(f"{name} {slope * 1e12:.2f} ps/V"
                                    for name, (slope, _) in delay_slopes.items()))
    print(f"ripple of {RIPPLE * 1e3:.0f} mV at {RIPPLE_HZ / 1e6:.0f} MHz, peak at the output "
          f"(|1 - H| {abs(1 - loop.closed_loop(RIPPLE_HZ)):.3f}, |H| "
          f"{abs(loop.closed_loop(RIPPLE_HZ)):.3f}):")
    for line, (peak, budget, names) in noise.ripple_lines(parts).items():
        held = ", ".join(f"{name} {parts[name] * 1e12:.3f}" for name in names)
        verdict = "within" if peak <= budget else "over"
        print(f"  {line:16s} {peak * 1e12:7.3f} ps against {budget * 1e12:.1f} ps, {verdict} "
              f"({held} ps)")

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
    print(f"rj_biasgen_ps = {noise.integrated_rms(f, sources['biasgen']) * 1e12:.3f}")
    print(f"dj_ps = {dj * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, cornerfit.CornerFitError, noise.NoiseError, ValueError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
