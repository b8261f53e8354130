# ============================================================================
# blocks.py              open-loop block runs shared by the benches
# ============================================================================

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bausel import measure, spice
from bausel.spice import ROOT, SimulationError, log_cpu, run_deck

# ----------------------------------------------------------------------------
# Block constants
# ----------------------------------------------------------------------------

F_REF       = 250e6
P_CODE      = 10
C_1         = 24e-12
C_2         = 2e-12
DECAP       = 1e-9             # the IP's own decoupling, as in pll.spice
R_SUPPLY    = 1.0              # grid and package
L_SUPPLY    = 1e-9
START_NS    = 2.0              # ring start-up before the first reference edge
RING_SPICE  = ROOT / "spice" / "ring.spice"
START_PULSE = {"hold": 0.10e-9, "div_rstb": 0.20e-9}
KICK_START  = 3.0e-9           # after the ring has started
KICK_WIDTH  = 100e-12          # about a 30 ps error plus the pfd's reset overlap
KICK_STOP   = 9.0e-9           # kick runs without a base run
PAIR_STEP   = 2e-12            # k_p within 0.5 % of 1 ps (model notes, section 7)
PAIR_DIVP   = False            # divp loads only d2
GAINS_STEP  = 2e-12            # pump currents within 0.01 % of 1 ps (model notes, section 7)
TAIL_STEP   = 0.6e-9           # spacing of the three shifts that extrapolate the tail
TAIL_FIT    = 1.5e-9           # last span of a kick pair fitted by kick_limit
TRIM_GAIN   = 6.0              # |d ln f / d vctl| in 1/V, the first step of a trim


def run_dir(label):
    """One folder a run, under the calling bench's name and corner."""
    bench = Path(sys.argv[0]).stem or "blocks"
    corner = os.environ.get("SIGNOFF_CORNER") or os.environ.get("BAUSEL_CORNER", "tt")
    return spice.run_dir(f"{bench}_{corner}/{label}")

# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------


def deck_head(title, corner, extra=(), package=False, decap=False, shunt=1e10, gmin_steps=None):
    """Title, corner, cells and the supply, ideal or through the grid and package.

    gmin_steps 0 sends an operating point that direct Newton misses straight
    to source stepping.
    """
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}",
             f".include {RING_SPICE}"]
    lines += [f".include {path}" for path in extra]
    options = f"method=trap rshunt={shunt:g}"
    if gmin_steps is not None:
        options += f" gminsteps={gmin_steps:d}"
    lines += [f".options {options}"]
    if not package:
        return lines + ["vsupply vdd 0 {vdd}"]
    lines += ["vsupply supply 0 {vdd}",
              f"rsupply supply supply_l {R_SUPPLY:g}",
              f"lsupply supply_l vdd {L_SUPPLY:g}"]
    if decap:
        lines += [f"cdecap vdd 0 {{{DECAP:g}*cap_scale}}"]
    return lines


def run_stepping(make_deck, workdir, name, gmin_steps=None, **options):
    """run_deck on make_deck(gmin_steps), and once more with gmin stepping where source stepping failed.

    Returns the result and the gmin_steps of the run that was kept.
    """
    try:
        return run_deck(make_deck(gmin_steps), workdir, name, **options), gmin_steps
    except SimulationError:
        log = Path(workdir) / f"{name}.log"
        if gmin_steps is None or not log.exists() or "source stepping failed" not in log.read_text():
            raise
    print(f"{Path(workdir).name}: source stepping failed, run again with gmin stepping")
    return run_deck(make_deck(None), workdir, name, **options), None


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


def buffer_state(buffer, enabled=True):
    """.ic text of an output buffer whose oe has long been high, or low.

    One of the retimer's two latches is shut in any operating point, and a
    shut latch is bistable, so the operating point alone leaves it undefined.
    """
    high, low = ("{vdd}", "0") if enabled else ("0", "{vdd}")
    return (f"v({buffer}first)={high} v({buffer}second)={low} v({buffer}disable)={low} "
            f"v({buffer}enable)={high}")


def ring_gate_load(level_p, level_n, stages=4):
    """The ring's four stages as the load of vbp and vbn, their signal pins held.

    Every input and output sits on a source at the cycle's mean level, so
    the stages load the bias lines with their own gates at a balanced point
    and cannot oscillate in an operating point or a noise run.
    """
    lines = [f"vload_p load_p 0 {level_p:.5f}", f"vload_n load_n 0 {level_n:.5f}"]
    lines += [f"xload{index} load_p load_n load_p load_n vbp vbn band0 band1 band2 vdd 0 vco_cell"
              for index in range(1, stages + 1)]
    return lines


def logic_sources(band, hold=0, en=1, div_rstb=1, p_code=P_CODE, pulses=START_PULSE,
                  freeze=0, oe=1):
    """Static control pins, each through 1 kohm like a sequencer output."""
    bits = {f"band{k}": (band >> k) & 1 for k in range(3)}
    bits.update({f"p{k}": (p_code >> k) & 1 for k in range(4)})
    bits.update(hold=hold, freeze=freeze, oe=oe, en=en, div_rstb=div_rstb)
    lines = []
    for name, level in bits.items():
        value = "{vdd}" if level else "0"
        if name in pulses:
            # TSPC nodes float at DC, so the operating point is taken with
            # hold high and the divider in reset, as after the sequencer's start
            release = pulses[name]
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


def pump_drive(sign, start=KICK_START, edge=20e-12):
    """up and dn pins of the pump, each through 500 ohm like a pfd output.

    sign 1 pulses up (charge drawn out of vbp), -1 pulses dn and 0 pulses
    neither, with the same breakpoints, so that the runs step alike until
    the kick.
    """
    on, off = start, start + KICK_WIDTH
    lines = []
    for pin, active in (("up", sign > 0), ("dn", sign < 0)):
        high = "{vdd}" if active else "0"
        low = "0" if active else "{vdd}"
        lines += [f"v_{pin} {pin}_drv 0 pwl(0 0 {on:.4e} 0 {on + edge:.4e} {high} "
                  f"{off:.4e} {high} {off + edge:.4e} 0)",
                  f"v_{pin}b {pin}b_drv 0 pwl(0 {{vdd}} {on:.4e} {{vdd}} {on + edge:.4e} {low} "
                  f"{off:.4e} {low} {off + edge:.4e} {{vdd}})",
                  f"r_{pin} {pin}_drv {pin} 500", f"r_{pin}b {pin}b_drv {pin}b 500"]
    return lines


def chain_deck(corner, band, vctl, tstop, p_code=P_CODE, sign=0, step=1e-12,
               kick_at=KICK_START, divp=True, gmin_steps=None, div_release=None):
    """biasgen, ring, dividers and buffer open loop, vctl held on C_1.

    The supply, loop capacitors, loads and wire loads are those of pll.spice,
    so that the trim and the loop run the same ring. pump_int's output sits
    on a source at vctl, so that a kick (sign 1 or -1) reaches only vbp,
    through the 0 V probe vprop. Without divp the ring keeps its own loads
    and only fb_clk is lost.
    """
    lines = deck_head("open-loop chain", corner, package=True, decap=True, gmin_steps=gmin_steps)
    pulses = START_PULSE if div_release is None else {**START_PULSE, "div_rstb": div_release}
    lines += logic_sources(band, p_code=p_code, pulses=pulses)
    lines += ["xbias vctl vbp vbn band0 band1 band2 en vdd 0 biasgen",
              "xring vbp vbn band0 band1 band2 outp outn vdd 0 ring",
              "xpump up upb dn dnb pump_int pump_prop vbn hold band0 band1 band2 vdd 0 pump",
              f"vint pump_int 0 {vctl:.6f}", "vprop vbp pump_prop 0",
              f"c1 vctl vdd {{{C_1}*cap_scale}}",
              f"c2 vbp vdd {{{C_2}*cap_scale}}",
              "xdiv2 outp outn d2 d2b vdd 0 div2",
              "xbuf outp outn oe vdd clk_out vdd 0 buffer",
              "cload clk_out 0 20f"]
    nodes = ["vctl", "vbp", "vbn", "d2", "d2b", "clk_out"]
    vectors = ["v(outp)", "v(outn)", "v(vbp)", "v(vbn)", "v(vctl)", "v(clk_out)",
               "i(vsupply)", "i(vprop)", "v(vdd)"]
    if divp:
        lines += ["xdivp d2 p0 p1 p2 p3 div_rstb fb vdd 0 divp"]
        nodes += ["fb"]
        vectors += ["v(fb)"]
    lines += pump_drive(sign, kick_at)
    lines += [f"cw_{node} {node} 0 {{cwire}}" for node in nodes]
    lines += [f".ic v(vctl)={vctl:.6f} {ring_kick('xring.', '')} {buffer_state('xbuf.')}"]
    lines += control_block("waves.txt", tstop, step, vectors)
    return "\n".join(lines) + "\n"


def chain_run(corner, band, vctl, tstop, label, p_code=P_CODE, t_start=START_NS * 1e-9,
              step=1e-12, gmin_steps=None, div_release=None):
    result, gmin_steps = run_stepping(
        lambda steps: chain_deck(corner, band, vctl, tstop, p_code, step=step, gmin_steps=steps,
                                 div_release=div_release),
        run_dir(label), "chain", gmin_steps)
    log_cpu(label, result, steps=int(round(tstop / step)))
    waves = result.waves()
    t = waves["time"]
    diff = waves["v(outp)"] - waves["v(outn)"]
    freq = measure.frequency(t, diff, 0.0, t_start=t_start)
    late = t > t_start
    ring_edges = measure.crossings(t, diff, 0.0, "rise")
    fb_edges = measure.crossings(t, waves["v(fb)"], corner.vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > ring_edges[0]]
    delay = None
    if fb_edges.size:
        delay = float(fb_edges[0] - ring_edges[np.searchsorted(ring_edges, fb_edges[0]) - 1])
    supply = measure.average_power(t, waves["i(vsupply)"], 1.0, t_start, t[-1])
    return dict(freq=freq, divider_delay=delay, vbp=float(np.mean(waves["v(vbp)"][late])),
                vbn=float(np.mean(waves["v(vbn)"][late])), supply=supply,
                vdd=float(np.mean(waves["v(vdd)"][late])),
                fb_edges=fb_edges, result=result, band=band, vctl=vctl, p_code=p_code,
                tstop=tstop, step=step, kick_at=KICK_START, gmin_steps=gmin_steps,
                div_release=div_release)


# ----------------------------------------------------------------------------
# Trim to the lock point
# ----------------------------------------------------------------------------


@dataclass
class TrimPoint:
    vctl: float
    error: float               # ln(f / target)
    long: bool
    run: dict


def trim_slope(points, gain=TRIM_GAIN):
    """d ln f / d vctl from the newest pair of runs of one kind, the newest's kind first.

    Short and long runs differ by a nearly constant frequency offset, so a
    pair of mixed kinds would take that offset for a slope. A pair whose
    slope is not negative is passed over, since frequency falls as vctl rises.
    """
    newest = points[-1]
    for long in (newest.long, not newest.long):
        same = [point for point in points if point.long == long][-2:]
        if len(same) == 2 and same[0].vctl != same[1].vctl:
            slope = (same[1].error - same[0].error) / (same[1].vctl - same[0].vctl)
            if slope < 0:
                return slope
    return -gain


def trim_bracket(points):
    """Nearest vctl on each side of the lock point from the newest's kind, or None."""
    newest = points[-1]
    same = [point for point in points if point.long == newest.long]
    fast = [point.vctl for point in same if point.error > 0]
    slow = [point.vctl for point in same if point.error < 0]
    if not fast or not slow:
        return None
    return max(fast), min(slow)


def lock_trim(run, target, start, window, tolerance, runs, near=None, gain=TRIM_GAIN,
              label="trim"):
    """vctl at which run gives the target frequency, to within tolerance in ln f.

    run(vctl, long) makes one run and returns a dict that holds its frequency
    as "freq". While the error is above near the runs are short; from then
    on every run is long, and only a long run ends the trim. With near None
    every run is long. start holds (vctl, run) pairs already made, such as
    the band choice run or points on the band table's line, taken as short
    when near is set. Each step is Newton's on ln f with the slope of
    trim_slope, kept inside the lock point's bracket once there is one, and
    inside the window. More than runs runs, or a step held at the window's
    edge, fails.
    """
    target = measure.checked_positive("target frequency", target)
    low, high = (measure.checked_number("window edge", edge) for edge in window)
    points = []

    def add(vctl, result, long):
        if not isinstance(result, dict) or "freq" not in result:
            raise measure.MeasurementError(f"{label}: the run at vctl {vctl:.5f} V gave no "
                                           "frequency")
        freq = measure.checked_positive(f"{label} frequency at vctl {vctl:.5f} V", result["freq"])
        points.append(TrimPoint(vctl, math.log(freq / target), long, result))

    for vctl, result in start:
        add(measure.checked_number(f"{label} start vctl", vctl), result, near is None)
    if not points:
        raise measure.MeasurementError(f"{label}: no starting point")

    for count in range(1, runs + 1):
        newest = points[-1]
        vctl = newest.vctl - newest.error / trim_slope(points, gain)
        bracket = trim_bracket(points)
        if bracket and not min(bracket) < vctl < max(bracket):
            vctl = sum(bracket) / 2
        vctl = float(np.clip(vctl, low, high))
        if vctl == newest.vctl:
            raise measure.MeasurementError(
                f"{label}: the lock point lies outside the window {low:.3f} to {high:.3f} V, "
                f"{1e2 * math.expm1(newest.error):+.3f} % off at {vctl:.5f} V")
        long = near is None or newest.long or abs(newest.error) <= near
        add(vctl, run(vctl, long), long)
        error = points[-1].error
        kind = "" if near is None else f" ({'long' if long else 'short'} run)"
        print(f"{label} {count}: vctl {vctl:.5f} V, frequency error "
              f"{1e2 * math.expm1(error):+.4f} %{kind}")
        if long and abs(error) < tolerance:
            return dict(vctl=vctl, error=math.expm1(error), run=points[-1].run, points=points)

    best = min((point for point in points if point.long), key=lambda point: abs(point.error),
               default=points[-1])
    raise measure.MeasurementError(
        f"{label}: {runs} runs left the frequency {1e2 * math.expm1(best.error):+.4f} % off at "
        f"vctl {best.vctl:.5f} V, against {1e2 * tolerance:.3f} %")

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
              "xbuf outp outn oe vdd clk_out vdd 0 buffer", "cload clk_out 0 20f",
              f".ic {ring_kick('xring.', '')} {buffer_state('xbuf.')}"]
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

def loop_gains(corner, band, vctl, p_code=P_CODE, step=GAINS_STEP):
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
    lines += logic_sources(band, p_code=p_code)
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
              f"tran {step:.4e} 3.2e-9 0 {step:.4e}"]
    for name, start in (("up", up_on), ("dn", dn_on)):
        window = f"from={start + 0.4e-9:.4e} to={start + width:.4e}"
        lines += [f"meas tran int_{name} avg i(vint) {window}",
                  f"meas tran prop_{name} avg i(vprop) {window}"]
    lines += ["echo bench_done = 1", ".endc", ".end"]
    result = run_deck("\n".join(lines) + "\n", run_dir("gains"), "gains")
    log_cpu("loop gains", result, steps=int(3.2e-9 / step))
    values = result.values
    i_int = (abs(values["int_up"]) + abs(values["int_dn"])) / 2
    i_prop = (abs(values["prop_up"]) + abs(values["prop_dn"])) / 2
    return dict(tail=values["tail_ua"] * 1e-6,
                r_vbp=(values["vbp_idle"] - values["vbp_drawn"]) / 1e-6,
                i_int=i_int, i_prop=i_prop, up=values["int_up"], dn=values["int_dn"])

# ----------------------------------------------------------------------------
# Proportional kick
# ----------------------------------------------------------------------------


def tail_limit(values):
    """Limit of a geometric tail from its last three samples (Aitken)."""
    first, second, third = values
    step, last_step = second - first, third - second
    ratio = last_step / step if step else 0.0
    if not 0 <= ratio < 0.9:
        raise measure.MeasurementError(f"kick response does not settle: steps {step:.3e}, "
                                       f"{last_step:.3e}")
    return third + last_step * ratio / (1 - ratio)


def paired_runs(up, dn, start):
    """Both kick runs with their edges matched one to one, the charge each drew, and the period."""
    runs = []
    for waves in (up, dn):
        t = measure.checked_increasing("time", waves["time"], 2)
        edges = measure.crossings(t, waves["diff"], 0.0, "rise")
        if edges.size < 8:
            raise measure.MeasurementError(f"{edges.size} output edges in a kick run")
        idle = (t > start - 1.0e-9) & (t < start - 0.1e-9)
        if not np.any(idle):
            raise measure.MeasurementError("no idle time before the kick")
        current = waves["i(vprop)"] - np.mean(waves["i(vprop)"][idle])
        after = t > start - 0.1e-9
        charge = float(np.trapezoid(current[after], t[after]))
        runs.append(dict(t=t, edges=edges, charge=charge, vbp=waves["vbp"], vbn=waves["vbn"]))
    up_run, dn_run = runs
    count = min(up_run["edges"].size, dn_run["edges"].size)
    edges_up, edges_dn = up_run["edges"][:count], dn_run["edges"][:count]
    before = edges_up < start
    if before.sum() < 3 or abs(edges_up[before][-1] - edges_dn[before][-1]) > 1e-14:
        raise measure.MeasurementError("the two kick runs differ before the kick")
    period = float(np.mean(np.diff(edges_up[before])))
    return up_run, dn_run, edges_up, edges_dn, period


def kick_response(up, dn, start=KICK_START, span=TAIL_STEP):
    """k_p and the ring's own gains from an up kick and a dn kick of the same chain.

    Each argument holds time, the differential output and vbp, vbn and the
    probe current i(vprop) (positive out of vbp). Output edges of the two
    runs are compared one to one, so the start-up drift common to both drops
    out. The phase gained by the up run over the dn run is extrapolated to
    its limit, over the charge drawn out of vbp in the up run less that in
    the dn run. The ring's gain seen by the kick, kp_ring (Hz/V), is the phase
    gained over the integral of the vbp difference up to the last edge, less
    what vbn moved. dF/dvbp is the ring's gain over the slow tail, where vbp
    drifts back over many output cycles.
    """
    up_run, dn_run, edges_up, edges_dn, period = paired_runs(up, dn, start)
    gained = (edges_dn - edges_up) / period

    # limit of the phase gained
    last = edges_up[-1]
    samples = [float(np.interp(last - k * span, edges_up, gained)) for k in (2, 1, 0)]
    shift = tail_limit(samples)
    charge = up_run["charge"] - dn_run["charge"]
    if charge <= 0:
        raise measure.MeasurementError(f"the up kick drew no more charge than the dn kick "
                                       f"({charge:.3e} C)")

    # vbp and vbn differences on a common grid
    grid = np.linspace(start - 0.1e-9, last, 4000)
    dvbp = np.interp(grid, up_run["t"], up_run["vbp"]) - np.interp(grid, dn_run["t"], dn_run["vbp"])
    dvbn = np.interp(grid, up_run["t"], up_run["vbn"]) - np.interp(grid, dn_run["t"], dn_run["vbn"])
    area_bp = float(np.trapezoid(dvbp, grid))
    area_bn = float(np.trapezoid(dvbn, grid))

    # slow tail: cycle frequency difference against the cycle's mean vbp difference
    tail = (edges_up[:-1] > last - 3 * span)
    freq_gap = 1 / np.diff(edges_up) - 1 / np.diff(edges_dn)
    mean_dvbp = np.array([np.mean(dvbp[(grid >= a) & (grid < b)]) if np.any((grid >= a) & (grid < b))
                          else np.nan for a, b in zip(edges_up[:-1], edges_up[1:])])
    use = tail & np.isfinite(mean_dvbp)
    if use.sum() < 3:
        raise measure.MeasurementError("too few output cycles in the kick's tail")
    dfdvbp = float(np.sum(freq_gap[use] * mean_dvbp[use]) / np.sum(mean_dvbp[use] ** 2))
    return dict(k_p=shift / charge, shift=shift, charge=charge, gained=float(gained[-1]),
                area_vbp=area_bp, area_vbn=area_bn, period=period, dfdvbp=dfdvbp)


def kick_limit(up, dn, start=KICK_START, window=TAIL_FIT):
    """k_p from an up and a dn kick, the tail after the last edge fitted as one exponential.

    The vbp difference of the two runs over the last window gives the decay
    time tau, and the phase gained over the same window is fitted as
    A + B exp(-t / tau), whose A is the limit. An Aitken limit of three
    samples wandered by 1 to 4 % with the run's length at N = 10, where
    R C_2 is 3 to 4 ns, and this fit moved by 0.2 % or less from 7 to 9 ns
    (model notes, section 7.1).
    """
    up_run, dn_run, edges_up, edges_dn, period = paired_runs(up, dn, start)
    charge = up_run["charge"] - dn_run["charge"]
    if charge <= 0:
        raise measure.MeasurementError(f"the up kick drew no more charge than the dn kick "
                                       f"({charge:.3e} C)")
    gained = (edges_dn - edges_up) / period
    last = edges_up[-1]
    if last - window < start:
        raise measure.MeasurementError(f"the kick runs end {(last - start) * 1e9:.2f} ns after "
                                       f"the kick, inside the {window * 1e9:.2f} ns fit")

    # decay of the vbp difference
    grid = np.linspace(last - window, last, 1000)
    dvbp = np.interp(grid, up_run["t"], up_run["vbp"]) - np.interp(grid, dn_run["t"], dn_run["vbp"])
    if not np.all(dvbp < 0):
        raise measure.MeasurementError("the up kick's vbp does not stay below the dn kick's "
                                       "over the tail")
    slope = float(np.polyfit(grid - last, np.log(-dvbp), 1)[0])
    if slope >= 0:
        raise measure.MeasurementError("the vbp difference grows over the tail")
    tau = -1 / slope

    # limit of the phase gained
    use = edges_up >= last - window
    if use.sum() < 4:
        raise measure.MeasurementError(f"{use.sum()} output edges in the kick's tail")
    basis = np.column_stack([np.ones(use.sum()), np.exp(-(edges_up[use] - last) / tau)])
    shift = float(np.linalg.lstsq(basis, gained[use], rcond=None)[0][0])
    return dict(k_p=shift / charge, shift=shift, charge=charge, tau=tau,
                gained=float(gained[-1]), period=period)


def kick_waves(result):
    data = result.waves()
    return {"time": data["time"], "diff": data["v(outp)"] - data["v(outn)"],
            "vbp": data["v(vbp)"], "vbn": data["v(vbn)"], "i(vprop)": data["i(vprop)"]}


def kick_pair(corner, band, vctl, n, step=PAIR_STEP, start=KICK_START, tstop=KICK_STOP,
              divp=PAIR_DIVP, base=None, tag=""):
    """Waves of an up kick and a dn kick, or of an up kick against base."""
    p_code = n // 2
    runs = [(1, "up"), (-1, "dn")]
    waves = {}
    cpu = 0.0
    gmin_steps = div_release = None
    if base is not None:
        if (base["band"], base["vctl"], base["p_code"]) != (band, vctl, p_code):
            raise measure.MeasurementError("the base run is not at the kick's band, vctl and N")
        step, start, tstop, divp = base["step"], base["kick_at"], base["tstop"], True
        gmin_steps = base.get("gmin_steps")
        div_release = base.get("div_release")
        runs = runs[:1]
        waves["dn"] = kick_waves(base["result"])
    for sign, name in runs:
        label = f"kick_n{n}{tag}_{name}"
        result, _ = run_stepping(
            lambda steps: chain_deck(corner, band, vctl, tstop, p_code, sign, step=step,
                                     kick_at=start, divp=divp, gmin_steps=steps,
                                     div_release=div_release),
            run_dir(label), "kick", gmin_steps)
        log_cpu(label, result, steps=int(tstop / step))
        cpu += result.cpu_s
        waves[name] = kick_waves(result)
    return waves, start, cpu


def kick(corner, band, vctl, n, r_vbp=None, base=None, dfdvbn=0.0):
    """k_p in output cycles per coulomb, open loop with C_2.

    An up kick is compared with a dn kick, or with base, a chain_run at the
    same band, vctl and N that takes the place of the dn kick and sets the
    step and timing. k_p_static is R dF/dvbp, with R from loop_gains when
    not given. kp_ring is the ring gain (Hz/V) that a fitted ring needs,
    under the same vbp and vbn, for the kick's own phase shift.
    """
    if r_vbp is None:
        r_vbp = loop_gains(corner, band, vctl, p_code=n // 2)["r_vbp"]
    waves, start, cpu = kick_pair(corner, band, vctl, n, base=base)
    response = kick_response(waves["up"], waves["dn"], start=start)
    k_static = abs(r_vbp * response["dfdvbp"])
    pole = 1 / (2 * np.pi * r_vbp * C_2 * float(corner.params.get("cap_scale", 1)))
    kp_ring = (response["gained"] - dfdvbn * response["area_vbn"]) / response["area_vbp"]
    return dict(response, k_p_static=k_static, ratio=response["k_p"] / k_static,
                pole_hz=pole, r_vbp=r_vbp, kp_ring=kp_ring, cpu_s=cpu)
