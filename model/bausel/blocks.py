# ============================================================================
# blocks.py              open-loop block runs shared by the benches
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from bausel import measure, spice
from bausel.spice import ROOT, log_cpu, run_deck

# ----------------------------------------------------------------------------
# Block constants
# ----------------------------------------------------------------------------

F_REF       = 250e6
P_CODE      = 10
C_1         = 24e-12
START_NS    = 2.0              # ring start-up before the first reference edge
RING_SPICE  = ROOT / "spice" / "ring.spice"
START_PULSE = {"hold": 0.10e-9, "div_rstb": 0.20e-9}


def run_dir(label):
    """One folder a run, under the calling bench's name and corner."""
    bench = Path(sys.argv[0]).stem or "blocks"
    corner = os.environ.get("SIGNOFF_CORNER") or os.environ.get("BAUSEL_CORNER", "tt")
    return spice.run_dir(f"{bench}_{corner}/{label}")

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
# Open-loop chain
# ----------------------------------------------------------------------------


def chain_deck(corner, band, vctl, tstop, p_code=P_CODE):
    """biasgen, ring, dividers and buffer open loop, vctl held on C_1."""
    lines = deck_head("open-loop chain", corner)
    lines += logic_sources(band, p_code=p_code)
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


def chain_run(corner, band, vctl, tstop, label, p_code=P_CODE):
    result = run_deck(chain_deck(corner, band, vctl, tstop, p_code), run_dir(label), "chain")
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

# ----------------------------------------------------------------------------
# Ring and pump gains at the bias point
# ----------------------------------------------------------------------------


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
