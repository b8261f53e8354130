# ============================================================================
# osc.py                 ring and biasgen band and window bench
# ============================================================================

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from bausel import measure, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

RING_DECK    = spice.ROOT / "spice" / "ring.spice"
WINDOW_EDGE  = 0.25
VCTL_OHM     = 1e3
VCTL_CAP     = 1e-12
LOGIC_OHM    = 200
BUFFER_LOAD  = 20e-15
DIV_LOAD     = 1e-15
SETTLE       = 0.3e-9
MIN_EDGES    = 3
MAX_STOP     = 8e-9
BANDS        = range(8)

# Step and length at each window end. The runs start in full swing from
# the kick, so two or three periods after SETTLE give the frequency.
RUNS = {"lo": (2e-12, 1.0e-9), "hi": (2e-12, 2.2e-9)}


def has_buffer():
    return (spice.ROOT / "cells" / "buffer.sch").exists() or "SIGNOFF_HEADER" in os.environ


BUFFER = has_buffer()


def window(vdd):
    return WINDOW_EDGE, vdd - WINDOW_EDGE

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------


def logic_level(name, node, high, vdd):
    return (f"v{name} src_{node} 0 {vdd if high else 0}\n"
            f"r{name} src_{node} {node} {LOGIC_OHM}\n")


def output_loads():
    """div2 on the last stage, and the output buffer or a stand-in of its input."""
    text = ("xdiv2 outp outn div_out div_outb vddl 0 div2\n"
            f"cdiv1 div_out 0 {DIV_LOAD}\n"
            f"cdiv2 div_outb 0 {DIV_LOAD}\n")
    if BUFFER:
        return text + ("xbuf outp outn clk_out vddl 0 buffer\n"
                       f"cbuf clk_out 0 {{{BUFFER_LOAD}*cap_scale}}\n")

    # Two minimum inverters stand in for the buffer input until it is built.
    return text + ("nbp1 bufp outp vddl vddl pmos_lvt l=20n nfin=2\n"
                   "nbn1 bufp outp 0 0 nmos_lvt l=20n nfin=2\n"
                   "nbp2 bufn outn vddl vddl pmos_lvt l=20n nfin=2\n"
                   "nbn2 bufn outn 0 0 nmos_lvt l=20n nfin=2\n"
                   "cbw1 bufp 0 {cwire}\n"
                   "cbw2 bufn 0 {cwire}\n")


def deck(corner, band, vctl, step, stop, extra="", enable=None, kick=True):
    """biasgen and ring at one band and vctl, kicked from one stage at t = 0.

    The operating point fails at ff without rshunt, in div2 and in the ring
    with its bias. 1 Gohm on each node draws under 1 nA.
    """
    vdd = corner.vdd
    bits = "".join(logic_level(f"b{k}", f"band{k}", (band >> k) & 1, vdd) for k in range(3))
    kick_line = f".ic v(xring.p3)={vdd} v(xring.n3)={vctl}" if kick else ""
    return f"""* osc bench
.include {corner.header}
.include {corner.netlist}
.include {RING_DECK}
.options method=trap rshunt=1e9

vddr vddr 0 {vdd}
vddb vddb 0 {vdd}
vddl vddl 0 {vdd}
{bits}{enable or logic_level("en", "en", 1, vdd)}
* loop filter node
vctl src_vctl 0 {vctl}
rctl src_vctl vctl {VCTL_OHM}
cctl vctl 0 {{{VCTL_CAP}*cap_scale}}

xbias vctl vbp vbn band0 band1 band2 en vddb 0 biasgen
xring vbp vbn band0 band1 band2 outp outn vddr 0 ring
{output_loads()}{extra}
{kick_line}

.control
save time v(outp) v(outn) v(vbp) v(vbn) i(vddr) i(vddb)
tran {step} {stop} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(outp) v(outn) v(vbp) v(vbn) i(vddr) i(vddb)
echo bench_done = 1
.endc
.end
"""

# ----------------------------------------------------------------------------
# One operating point
# ----------------------------------------------------------------------------


def simulate(corner, name, band, vctl, step, stop, extra):
    """Waveforms, rising edges after SETTLE, and the period that all crossings suggest."""
    workdir = spice.run_dir(f"osc/{corner.name}/{name}")
    result, step = spice.run_retrying(
        lambda step: deck(corner, band, vctl, step, stop, extra),
        workdir, name, step)
    spice.log_cpu(name, result, steps=int(stop / step))
    names = ["time", "v(outp)", "v(outn)", "v(vbp)", "v(vbn)", "i(vddr)", "i(vddb)"]
    columns = measure.read_waves(workdir / "waves.txt", names)
    difference = columns[1] - columns[2]
    both = measure.crossings(columns[0], difference, 0.0, "both")
    period = 2 * (both[-1] - both[-2]) if both.size >= 2 else None
    edges = measure.crossings(columns[0], difference, 0.0, "rise")
    return result, columns, edges[edges >= SETTLE], period


def measure_point(corner, name, band, vctl, step, stop, extra=""):
    """Frequency, supply currents and bias of one run, averaged after start-up.

    A run too short for MIN_EDGES rising edges is repeated once, long enough
    for them at the period it showed.
    """
    result, columns, edges, period = simulate(corner, name, band, vctl, step, stop, extra)
    if edges.size < MIN_EDGES:
        longer = MAX_STOP if period is None else SETTLE + (MIN_EDGES + 0.5) * period
        if stop < longer <= MAX_STOP:
            result, columns, edges, period = simulate(corner, name, band, vctl, step, longer,
                                                      extra)
    if edges.size < MIN_EDGES:
        raise spice.SimulationError(f"{name}: {edges.size} rising edges after start-up, "
                                    f"needs {MIN_EDGES}, see {result.workdir}")

    t, outp, outn, vbp, vbn, iring, ibias = columns
    start, end = edges[0], edges[-1]
    inside = (t >= start) & (t <= end)
    return dict(
        f=(edges.size - 1) / (end - start),
        ring_w=measure.average_power(t, iring, corner.vdd, start, end),
        bias_w=measure.average_power(t, ibias, corner.vdd, start, end),
        vbp=float(np.mean(vbp[inside])),
        vbp_min=float(np.min(vbp[inside])),
        vbn=float(np.mean(vbn[inside])),
        vbn_ripple=float(np.ptp(vbn[inside])))

# ----------------------------------------------------------------------------
# Band figures
# ----------------------------------------------------------------------------


def band_figures(low_end, high_end, span):
    """Lowest and highest frequency of a band and K_VCO / f_out at its middle.

    f falls as vctl rises, but the band is judged by its extremes whichever
    end gives them. K_VCO is the secant over the window, divided by the mean
    of the two ends, and given as a magnitude.
    """
    values = np.array([low_end, high_end, span], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise measure.MeasurementError(f"band ends and span must be positive, got {values}")
    f_low, f_high = sorted((low_end, high_end))
    kvco = abs(high_end - low_end) / span
    return f_low, f_high, kvco / ((low_end + high_end) / 2)


def least_overlap(bands):
    """Least (fmax_k - fmin_k+1) / (fmax_k - fmin_k) over adjacent bands, in percent."""
    bands = np.asarray(bands, dtype=float)
    if bands.ndim != 2 or bands.shape[0] < 2 or bands.shape[1] != 2:
        raise measure.MeasurementError(f"needs two or more (fmin, fmax) bands, got {bands.shape}")
    if not np.all(np.isfinite(bands)) or np.any(bands[:, 1] <= bands[:, 0]):
        raise measure.MeasurementError("every band needs a finite fmax above its fmin")
    shares = (bands[:-1, 1] - bands[1:, 0]) / (bands[:-1, 1] - bands[:-1, 0])
    return float(100 * np.min(shares))


def main():
    local = os.environ.get("BAUSEL_CORNER", "tt")
    corner = spice.bench_corner(workdir=spice.run_dir(f"osc/{local}"),
                                cells=["vco_cell", "biasgen", "div2"]
                                + (["buffer"] if BUFFER else []))
    low, high = window(corner.vdd)
    if not BUFFER:
        print("buffer stand-in: two minimum inverters on outp and outn")

    points = [(band, vctl) for band in BANDS for vctl in (low, high)]
    jobs = int(os.environ.get("BAUSEL_JOBS", "1"))
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        futures = {}
        for band, vctl in points:
            end = "lo" if vctl == low else "hi"
            futures[(band, vctl)] = pool.submit(measure_point, corner, f"b{band}_{end}", band,
                                                vctl, *RUNS[end])
        try:
            results = {point: future.result() for point, future in futures.items()}
        except Exception:
            for future in futures.values():
                future.cancel()
            raise

    bands = []
    for band in BANDS:
        at_low, at_high = results[(band, low)], results[(band, high)]
        f_low, f_high, kvco_ratio = band_figures(at_low["f"], at_high["f"], high - low)
        bands.append((f_low, f_high))
        print(f"band_{band}_lo_ghz = {f_low / 1e9:.4f}")
        print(f"band_{band}_hi_ghz = {f_high / 1e9:.4f}")
        print(f"band_{band}_kvco_per_v = {kvco_ratio:.3f}")
        print(f"band_{band}_span = {f_high / f_low:.3f}")

    vbp_min = min(result["vbp_min"] for result in results.values())
    power = max(result["ring_w"] + result["bias_w"] for result in results.values())
    print(f"vbp_min_v = {vbp_min:.4f}")
    print(f"vbn_ripple_mv = {1e3 * max(result['vbn_ripple'] for result in results.values()):.2f}")
    print(f"power_max_mw = {power * 1e3:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"osc_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"fmin_ghz = {bands[0][0] / 1e9:.4f}")
    print(f"fmax_ghz = {bands[-1][1] / 1e9:.4f}")
    print(f"overlap_pct = {least_overlap(bands):.2f}")


if __name__ == "__main__":
    main()
