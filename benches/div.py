# ============================================================================
# div.py                 div2 and divp block bench
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from bausel import measure, spice  # noqa: E402
from junction import junction_terms  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus and load
# ----------------------------------------------------------------------------
# The ring stand-in swings from vdd down to the middle of the control window
# with edges of a quarter period, like the ring's last stage. Its node
# carries 10 fF, a part of the ring output's own capacitance.

F_NOMINAL    = 5.0e9
SOURCE_OHM   = 100
RING_NODE    = 10e-15
EDGE_SHARE   = 0.25
LOGIC_EDGE   = 20e-12
LOGIC_OHM    = 200
MAX_STEP     = 2e-12
RESET_CYCLES = 4
LOW_GHZ      = 1.9
SWEEP_GHZ    = np.arange(6.0, 10.01, 0.5)
SWEEP_CYCLES = 16
TOLERANCE    = 0.01
FIRST_EXTRA  = 1

# The reset release passes a synchroniser flip-flop in divp, so the first
# fb_clk edge comes FIRST_EXTRA div2 cycles after P. div2_fmax_ghz stops at
# the top of SWEEP_GHZ.


def ring_stand_in(vdd, frequency):
    period = 1 / frequency
    edge = EDGE_SHARE * period
    low = vdd / 2
    flat = period / 2 - edge
    return (f"vrp srcp 0 pulse({low} {vdd} 0 {edge} {edge} {flat} {period})\n"
            f"vrn srcn 0 pulse({vdd} {low} 0 {edge} {edge} {flat} {period})\n"
            f"rrp srcp inp {SOURCE_OHM}\n"
            f"rrn srcn inn {SOURCE_OHM}\n"
            f"crp inp 0 {RING_NODE}\n"
            f"crn inn 0 {RING_NODE}\n")


def logic_level(name, node, high, vdd):
    return (f"v{name} src_{node} 0 {vdd if high else 0}\n"
            f"r{name} src_{node} {node} {LOGIC_OHM}\n")


# rshunt puts 10 Gohm on every node, at most 70 pA, because the operating
# point does not converge with the TSPC dynamic nodes floating.

def deck(corner, frequency, p, stop, release, step):
    """div2 and divp from the ring stand-in, fb_clk loaded by a pfd clock input copy."""
    bits = "".join(logic_level(f"p{k}", f"p{k}", (p >> k) & 1, corner.vdd) for k in range(4))
    rstb = (f"vrst src_rstb 0 pwl(0 0 {release} 0 {release + LOGIC_EDGE} {corner.vdd})\n"
            f"rrst src_rstb rstb {LOGIC_OHM}\n")
    return f"""* div2 and divp bench
.include {corner.header}
.include {corner.netlist}
.options method=trap rshunt=1e10

vdd vdd 0 {corner.vdd}
vss vss 0 0
{ring_stand_in(corner.vdd, frequency)}{bits}{rstb}
xdiv2 inp inn div2_out div2_outb vdd vss div2
xdivp div2_out p0 p1 p2 p3 rstb fb_clk vdd vss divp

* fb_clk load, a copy of the pfd's fb input pair
nlp fb_stack fb_clk vdd vdd pmos_lvt l=20n nfin=2 {junction_terms("pfet", 2)}
nln fb_foot fb_clk vss vss nmos_lvt l=20n nfin=2 {junction_terms("nfet", 2)}
cw1 fb_stack 0 {{cwire}}
cw2 fb_foot 0 {{cwire}}

.control
tran {step / 4} {stop} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(inp) v(inn) v(div2_out) v(fb_clk) i(vdd)
echo bench_done = 1
.endc
.end
"""

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------


def periods_ok(edges, period, count, tolerance=TOLERANCE):
    """True when there are count edge intervals or more and each is period within tolerance."""
    spans = np.diff(edges)
    return spans.size >= count and bool(np.all(np.abs(spans / period - 1) < tolerance))


def run(corner, name, frequency, p, stop, release):
    result, step = spice.run_retrying(lambda step: deck(corner, frequency, p, stop, release, step),
                                spice.run_dir(f"div/{corner.name}_{name}"), name, MAX_STEP)
    spice.log_cpu(name, result, steps=int(stop / step))
    t, inp, inn, div2_out, fb_clk, supply = measure.read_waves(
        result.workdir / "waves.txt",
        ["time", "v(inp)", "v(inn)", "v(div2_out)", "v(fb_clk)", "i(vdd)"])
    half = corner.vdd / 2
    edges = dict(ring=measure.crossings(t, inp - inn, 0.0),
                 div2=measure.crossings(t, div2_out, half),
                 fb=measure.crossings(t, fb_clk, half))
    return t, edges, supply, result.cpu_s


def latency(edges, release):
    """div2 rising edges from reset release to the first fb_clk edge."""
    fb = edges["fb"][edges["fb"] > release]
    div2 = edges["div2"]
    return int(np.sum((div2 > release) & (div2 < fb[0]))) if fb.size else -1


def delay(edges, release):
    """Mean time from the ring edge that starts each fb_clk edge to that edge.

    The starting ring edge is the one before the div2 edge that precedes the
    fb_clk edge.
    """
    delays = []
    for edge in edges["fb"][edges["fb"] > release]:
        div2 = edges["div2"][edges["div2"] < edge]
        ring = edges["ring"][edges["ring"] < div2[-1]] if div2.size else div2
        if ring.size == 0:
            raise measure.MeasurementError(f"no div2 and ring edge before fb_clk at {edge:.4e} s")
        delays.append(edge - ring[-1])
    if not delays:
        raise measure.MeasurementError(f"no fb_clk edge after {release:.4e} s")
    return float(np.mean(delays))


def check_p(corner, p):
    """P + FIRST_EXTRA div2 edges from release to fb_clk, then a period of 2P input periods."""
    period = 1 / F_NOMINAL
    release = RESET_CYCLES * period
    stop = release + (4 * p + 5) * period
    t, edges, supply, cpu = run(corner, f"p{p}", F_NOMINAL, p, stop, release)
    fb_edges = edges["fb"][edges["fb"] > release]
    ok = periods_ok(fb_edges, 2 * p * period, 1) and latency(edges, release) == p + FIRST_EXTRA
    power = lag = None
    if ok:
        power = measure.average_power(t, supply, corner.vdd, fb_edges[0], fb_edges[-1])
        lag = delay(edges, release)
    return ok, power, lag, cpu


def check_div2(corner, ghz):
    """div2 divides by two over the run's last 8 input cycles, divp running at P = 5."""
    frequency = ghz * 1e9
    period = 1 / frequency
    release = 2 * period
    stop = SWEEP_CYCLES * period
    name = f"f{ghz:.1f}".replace(".", "g")
    t, edges, supply, cpu = run(corner, name, frequency, 5, stop, release)
    div2_edges = edges["div2"][edges["div2"] > stop - 9 * period]
    return periods_ok(div2_edges, 2 * period, 3), cpu


def main():
    local = os.environ.get("BAUSEL_CORNER", "tt")
    corner = spice.bench_corner(workdir=spice.run_dir(f"div/{local}"), cells=["div2", "divp"])
    cpu = 0

    delays = []
    for p in range(5, 11):
        ok, power, lag, seconds = check_p(corner, p)
        cpu += seconds
        print(f"div_p{p}_ok = {int(ok)}")
        if lag is not None:
            delays.append(lag)
        if p == 10 and power is not None:
            print(f"div_power_uw = {power * 1e6:.1f}")
    if len(delays) == 6:
        print(f"div_delay_ps = {np.mean(delays) * 1e12:.2f}")
        print(f"div_delay_spread_ps = {np.ptp(delays) * 1e12:.2f}")

    ok, seconds = check_div2(corner, LOW_GHZ)
    cpu += seconds
    print(f"div2_low_ok = {int(ok)}")

    highest = 0
    for ghz in SWEEP_GHZ:
        ok, seconds = check_div2(corner, ghz)
        cpu += seconds
        if not ok:
            break
        highest = ghz
    print(f"div2_fmax_ghz = {highest:.1f}")
    print(f"div_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
