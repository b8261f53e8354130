# ============================================================================
# osc.py                 ring and biasgen band and window bench
# ============================================================================

import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from bausel import cornerfit, measure, spice  # noqa: E402
from bausel.blocks import buffer_state  # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

RING_DECK     = spice.ROOT / "spice" / "ring.spice"
CELLS         = ["vco_cell", "biasgen", "div2", "buffer"]
WINDOW_EDGE   = 0.25
VCTL_OHM      = 1e3
VCTL_CAP      = 1e-12
LOGIC_OHM     = 200
BUFFER_LOAD   = 20e-15
DIV_LOAD      = 1e-15
SETTLE        = 0.3e-9
MIN_EDGES     = 3
MAX_STOP      = 8e-9
BANDS         = range(8)

# Step and length of a run follow the period expected there. The runs start
# in full swing from the kick, so MIN_EDGES rising edges after SETTLE give
# the frequency. A step of 2 ps moved a 5 GHz ring's period by 0.3 %.
STEPS_A_CYCLE = 64
MIN_STEP      = 2e-12
MAX_STEP      = 5e-12
COARSE        = 1.5

# First guesses at the fast end of band 0, at band 7's over band 0's, and
# at band 0's span over the window. A wrong guess costs a second run, never
# a wrong figure. The ratios sit below and above all three corners (2.79 to
# 2.91, and spans of 2.2 to 8.3), so a first run is long enough.
FAST_GUESS    = {0: 2.5e9}
OUTER_RATIO   = 2.7
SPAN_GUESS    = 8.5

# Supply pushing at the 5 GHz band, and at the 2.5 GHz band beside it with
# no row. The supply and the loop capacitors are those of pll.spice, and the
# logic pins keep the sequencer's quiet level. Both points take a 4 ps step,
# because 5 ps lost its step at ff and 8 ps at 2.5 GHz lost it at tt.
PUSH_POINTS   = {"push": (5.0e9, 4e-12), "push_low": (2.5e9, 4e-12)}
PUSH_TARGET   = PUSH_POINTS["push"][0]
PUSH_TMAX     = PUSH_POINTS["push"][1]
PUSH_STEP     = 0.010
PUSH_EDGE     = 50e-12
PUSH_AT       = 1.0e-9
PUSH_WINDOW   = (7.0e-9, 9.0e-9)
R_SUPPLY      = 1.0
L_SUPPLY      = 1e-9
DECAP         = 1e-9
C_1           = 24e-12
C_2           = 2e-12

# vco_cell DC transfer at band 0
RAILS         = ("vdd", "vss")
BAND_PORTS    = ("band0", "band1", "band2")
CM_GUESS      = 0.15
CM_PASSES     = 4
SWEEP_POINTS  = 200
SLOPE_SPAN    = 0.01


def window(vdd):
    return WINDOW_EDGE, vdd - WINDOW_EDGE

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------


def logic_level(name, node, high, vdd):
    return (f"v{name} src_{node} 0 {vdd if high else 0}\n"
            f"r{name} src_{node} {node} {LOGIC_OHM}\n")


def output_loads(vdd):
    """div2 and the output buffer on the last stage, the buffer enabled."""
    return ("xdiv2 outp outn div_out div_outb vddl 0 div2\n"
            f"cdiv1 div_out 0 {DIV_LOAD}\n"
            f"cdiv2 div_outb 0 {DIV_LOAD}\n"
            f"{logic_level('oe', 'oe', 1, vdd)}"
            "xbuf outp outn oe vddl clk_out vddl 0 buffer\n"
            f"cbuf clk_out 0 {BUFFER_LOAD:g}\n"
            f".ic {buffer_state('xbuf.')}\n")


def deck(corner, band, vctl, step, stop, extra="", enable=None, kick=True):
    """biasgen and ring at one band and vctl, kicked from one stage at t = 0.

    The operating point fails at ff without rshunt, in div2 and in the ring
    with its bias. 1 Gohm on each node draws under 1 nA. vbp starts at vctl,
    where the replica loop puts it, because at ff the operating point
    otherwise needs source stepping after a failed gmin stepping, and the
    runner fails a run on any failed stepping.
    """
    vdd = corner.vdd
    bits = "".join(logic_level(f"b{k}", f"band{k}", (band >> k) & 1, vdd) for k in range(3))
    kick_line = f".ic v(xring.p3)={vdd} v(xring.n3)={vctl}" if kick else ""
    return f"""* osc bench
.include {corner.header}
.include {corner.netlist}
.include {RING_DECK}
.options method=trap rshunt=1e9
.nodeset v(vbp)={vctl}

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
{output_loads(vdd)}{extra}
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


def run_plan(period):
    """Largest step and stop time of a run expected to oscillate with this period.

    Both are rounded to whole tenths of a picosecond and whole picoseconds,
    because wrdata prints seven digits and the runner checks that the
    waveform reaches the stop time it reads from the deck.
    """
    step = float(np.clip(period / STEPS_A_CYCLE, MIN_STEP, MAX_STEP))
    stop = min(SETTLE + (MIN_EDGES + 1) * period, MAX_STOP)
    return round(step * 1e13) / 1e13, np.ceil(stop * 1e12 - 1e-6) / 1e12


def measure_point(corner, name, band, vctl, guess, extra=""):
    """Frequency, supply currents and bias of one run, averaged after start-up.

    The run is planned for the guessed frequency. It is repeated once, planned
    for the period it showed, when it was too short for MIN_EDGES rising
    edges or its step was too coarse for that period.
    """
    step, stop = run_plan(1 / guess)
    result, columns, edges, period = simulate(corner, name, band, vctl, step, stop, extra)
    if period is None:
        period = (MAX_STOP - SETTLE) / (MIN_EDGES + 1)
    coarse = step > MIN_STEP and step > COARSE * period / STEPS_A_CYCLE
    if edges.size < MIN_EDGES or coarse:
        step, longer = run_plan(period)
        if edges.size >= MIN_EDGES or stop < longer:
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
# vco_cell DC gain and swing at band 0
# ----------------------------------------------------------------------------


def subckt_block(netlist, name):
    """Lines of one .subckt block, with continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text, flags=re.M | re.S | re.I)
    if not match:
        raise measure.MeasurementError(f"no .subckt {name} in the cell netlist")
    return match.group(0).splitlines()


def without_slices(netlist, name="vco_cell", copy="vco_base"):
    """A copy of the cell with every element that the band controls reach taken out.

    The band ports reach a device through its gate, and a net through a
    channel or a capacitor. Ports and rails stop the search, so the base
    slice, which meets the band slices only at the outputs, stays whole.
    """
    lines = subckt_block(netlist, name)
    ports = lines[0].split()[2:]
    stop = set(ports) | set(RAILS)
    elements = []
    for line in lines[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].upper()
        if kind == "N" and len(fields) >= 6:
            elements.append((line, fields[1], fields[2], fields[3]))
        elif kind == "C" and len(fields) >= 4:
            elements.append((line, fields[1], None, fields[2]))
        else:
            raise measure.MeasurementError(f"unexpected line in {name}: {line}")

    reached = set(BAND_PORTS)
    taken = set()
    while True:
        before = len(taken)
        for index, (line, first, gate, second) in enumerate(elements):
            channel = {first, second}
            if gate in reached or channel & (reached - stop):
                taken.add(index)
                reached |= channel - stop
        if len(taken) == before:
            break
    if not taken or len(taken) == len(elements):
        raise measure.MeasurementError(f"found {len(taken)} band slice elements of "
                                       f"{len(elements)} in {name}")
    kept = [element[0] for index, element in enumerate(elements) if index not in taken]
    return "\n".join([f".subckt {copy} {' '.join(ports)}"] + kept + [f".ends {copy}"]) + "\n", \
        len(taken)


def read_table(path, names):
    """Named columns of a table that ngspice's print wrote to a file."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"missing table {path}")
    header, rows = None, []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["Index"]:
            if header is not None and fields != header:
                raise measure.MeasurementError(f"{path} changes its columns")
            header = fields
        elif fields and fields[0].isdigit():
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise measure.MeasurementError(f"garbled row in {path}: {line}") from None
    if header is None or not rows or any(len(row) != len(header) for row in rows):
        raise measure.MeasurementError(f"no table or a garbled one in {path}")
    data = np.array(rows)
    missing = [name for name in names if name not in header]
    if missing:
        raise measure.MeasurementError(f"{path} has no column {', '.join(missing)}")
    return [data[:, header.index(name)] for name in names]


def gain_and_swing(vin, vod, centre, reach):
    """Slope of vod against vin at centre, and half the change of vod from centre - reach to centre + reach."""
    vin, vod = np.asarray(vin, dtype=float), np.asarray(vod, dtype=float)
    if vin.ndim != 1 or vin.shape != vod.shape or vin.size < 5:
        raise measure.MeasurementError("needs a sweep of five points or more")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vod)) and np.all(np.diff(vin) > 0)):
        raise measure.MeasurementError("the sweep must be finite and rising")
    if not (vin[0] <= centre - reach and centre + reach <= vin[-1]) or reach <= SLOPE_SPAN:
        raise measure.MeasurementError(f"sweep {vin[0]:.4f} to {vin[-1]:.4f} V does not reach "
                                       f"{centre:.4f} ± {reach:.4f} V")
    near = np.abs(vin - centre) <= SLOPE_SPAN
    if near.sum() < 3:
        raise measure.MeasurementError("too few sweep points near the centre")
    gain = np.polyfit(vin[near], vod[near], 1)[0]
    ends = np.interp([centre - reach, centre + reach], vin, vod)
    return float(gain), float((ends[1] - ends[0]) / 2)


def losses(cell, base):
    """Shares of the copy's gain and swing, in percent, that the cell falls short of it."""
    values = np.array([*cell, *base], dtype=float)
    if values.shape != (4,) or not np.all(np.isfinite(values)) or np.any(values[2:] <= 0):
        raise measure.MeasurementError(f"needs a positive gain and swing of the copy, got {base}")
    return tuple(float(100 * (1 - mine / theirs)) for mine, theirs in zip(cell, base))


def dc_deck(corner, cell, extra):
    """One cell at band 0, with vbp and vbn from biasgen at the window middle.

    The common input level is set to the cell's own balanced output level by
    a few operating points, then inp sweeps with inn held there.
    """
    vdd = corner.vdd
    middle = sum(window(vdd)) / 2
    bits = "".join(logic_level(f"b{k}", f"band{k}", 0, vdd) for k in range(3))
    return f"""* vco_cell DC transfer
.include {corner.header}
.include {corner.netlist}
{extra}
.options rshunt=1e9
.nodeset v(vbp)={middle}

vdd vdd 0 {vdd}
{bits}{logic_level("en", "en", 1, vdd)}
vctl src_vctl 0 {middle}
rctl src_vctl vctl {VCTL_OHM}

xbias vctl vbp vbn band0 band1 band2 en vdd 0 biasgen
xcell inp inn outp outn vbp vbn band0 band1 band2 vdd 0 {cell}
vin inp 0 dc {vdd - CM_GUESS}
vcm inn 0 dc {vdd - CM_GUESS}

.control
let level = {vdd - CM_GUESS}
repeat {CM_PASSES}
alter vcm dc = level
alter vin dc = level
op
let level = v(outp)
end
let centre = level
let reach = {vdd} - level
let low = centre - reach - 0.02
let high = centre + reach + 0.02
let step = (high - low) / {SWEEP_POINTS}
print centre reach
dc vin $&low $&high $&step
set width=200
set height=100000
print v(outp) v(outn) > dc.txt
echo bench_done = 1
.endc
.end
"""


def cell_dc(corner):
    """DC gain and swing of vco_cell at band 0, and of its copy without the band slices."""
    copy, removed = without_slices(Path(corner.netlist).read_text())
    figures = {}
    for label, cell, extra in (("cell", "vco_cell", ""), ("base", "vco_base", copy)):
        workdir = spice.run_dir(f"osc/{corner.name}/dc_{label}")
        result = spice.run_deck(dc_deck(corner, cell, extra), workdir, "dc")
        spice.log_cpu(f"dc_{label}", result)
        vin, outp, outn = read_table(workdir / "dc.txt", ["v-sweep", "v(outp)", "v(outn)"])
        figures[label] = gain_and_swing(vin, outp - outn, result.values["centre"],
                                        result.values["reach"])
    return figures, removed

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


def interpolate(frequency, band, end):
    """Frequency of a band at one window end, linear between the outer bands."""
    first, last = BANDS[0], BANDS[-1]
    share = (band - first) / (last - first)
    return (1 - share) * frequency[(first, end)] + share * frequency[(last, end)]


# ----------------------------------------------------------------------------
# Supply pushing
# ----------------------------------------------------------------------------
# The still run drifts by about 1 MHz a ns for several ns after start-up,
# as much as the step moves it, so the step run is compared with a still
# run over the same window instead of with its own start.


class Centres:
    """Band centres run on demand, so the search's pick costs only the bands it compares."""

    def __init__(self, measure_centre):
        self.measure_centre = measure_centre
        self.known = {}

    def __len__(self):
        return len(BANDS)

    def __getitem__(self, band):
        if band not in self.known:
            self.known[band] = self.measure_centre(band)
        return self.known[band]


def push_vctl(points, target=PUSH_TARGET):
    """vctl at which a band runs at target, linear in f between its measured (vctl, f) points."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or points.shape[0] < 2:
        raise measure.MeasurementError(f"needs two or more (vctl, f) points, got {points.shape}")
    if not np.all(np.isfinite(points)) or np.any(points[:, 1] <= 0):
        raise measure.MeasurementError("every point must be finite with a positive frequency")
    vctl, f = points[np.argsort(points[:, 0])].T
    if np.any(np.diff(vctl) <= 0) or np.any(np.diff(f) >= 0):
        raise measure.MeasurementError("f must fall as vctl rises")
    if not (np.isfinite(target) and f[-1] <= target <= f[0]):
        raise measure.MeasurementError(f"the band ({f[-1] / 1e9:.3f} to {f[0] / 1e9:.3f} GHz) "
                                       f"does not reach {target / 1e9:.3f} GHz")
    return float(np.interp(target, f[::-1], vctl[::-1]))


def window_frequency(edges, start, stop):
    """Mean frequency over the rising edges from start to stop."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < MIN_EDGES:
        raise measure.MeasurementError(f"{inside.size} rising edges from {start:.3e} to "
                                       f"{stop:.3e} s, needs {MIN_EDGES}")
    return (inside.size - 1) / (inside[-1] - inside[0])


def pushing(step_edges, still_edges, step_volts, window=PUSH_WINDOW):
    """Frequency change per volt of supply step, in Hz/V, sign kept."""
    step_volts = float(step_volts)
    if not np.isfinite(step_volts) or step_volts == 0:
        raise measure.MeasurementError(f"supply step must be finite and non-zero, got {step_volts}")
    moved = window_frequency(step_edges, *window) - window_frequency(still_edges, *window)
    return moved / step_volts


def push_deck(corner, band, vctl, step, stop, rise):
    """biasgen, ring and its loads behind the supply impedance, the source rising by rise at PUSH_AT."""
    vdd = corner.vdd
    bits = "".join(logic_level(f"b{k}", f"band{k}", (band >> k) & 1, vdd) for k in range(3))
    edge_end = PUSH_AT + PUSH_EDGE
    return f"""* osc bench supply step
.include {corner.header}
.include {corner.netlist}
.include {RING_DECK}
.options method=trap rshunt=1e9
.nodeset v(vbp)={vctl}

* supply through the grid and package, with the IP's decoupling
vsupply supply 0 pwl(0 {vdd} {PUSH_AT:.4e} {vdd} {edge_end:.4e} {vdd + rise:.5f})
rsupply supply supply_l {R_SUPPLY:g}
lsupply supply_l vdd {L_SUPPLY:g}
cdecap vdd 0 {{{DECAP:g}*cap_scale}}
{bits}{logic_level("en", "en", 1, vdd)}
* loop filter node, held from vdd as C_1 holds it
vctl vdd src_vctl {vdd - vctl:.5f}
rctl src_vctl vctl {VCTL_OHM}
c1 vctl vdd {{{C_1:g}*cap_scale}}
c2 vbp vdd {{{C_2:g}*cap_scale}}

xbias vctl vbp vbn band0 band1 band2 en vdd 0 biasgen
xring vbp vbn band0 band1 band2 outp outn vdd 0 ring
{output_loads(vdd).replace("vddl", "vdd")}
.ic v(xring.p3)={vdd} v(xring.n3)={vctl}

.control
save time v(outp) v(outn) v(vdd)
tran {step} {stop} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(outp) v(outn) v(vdd)
echo bench_done = 1
.endc
.end
"""


def push_run(corner, name, band, vctl, rise, step=PUSH_TMAX):
    """Rising edges of outp - outn, the mean IP vdd over the window, and the step of one supply run."""
    stop = np.ceil(PUSH_WINDOW[1] * 1e12 - 1e-6) / 1e12
    workdir = spice.run_dir(f"osc/{corner.name}/{name}")
    result, step = spice.run_retrying(
        lambda step: push_deck(corner, band, vctl, step, stop, rise), workdir, name, step)
    spice.log_cpu(name, result, steps=int(stop / step))
    t, outp, outn, vdd = measure.read_waves(workdir / "waves.txt",
                                            ["time", "v(outp)", "v(outn)", "v(vdd)"])
    inside = (t >= PUSH_WINDOW[0]) & (t <= PUSH_WINDOW[1])
    return measure.crossings(t, outp - outn, 0.0, "rise"), float(np.mean(vdd[inside])), step


def supply_push(corner, results, low, high, jobs):
    """Band the search picks for each target of PUSH_POINTS, its vctl, frequency, IP vdd step and pushing."""
    middle = (low + high) / 2
    centres = Centres(lambda band: measure_point(
        corner, f"mid_b{band}", band, middle,
        (results[(band, low)]["f"] + results[(band, high)]["f"]) / 2)["f"])
    points = {}
    for point, (target, step) in PUSH_POINTS.items():
        band = cornerfit.search_band(centres, target)
        vctl = push_vctl([(low, results[(band, low)]["f"]), (middle, centres[band]),
                          (high, results[(band, high)]["f"])], target)
        points[point] = (band, vctl, step)

    runs = {(point, kind): rise for point in points
            for kind, rise in (("still", 0.0), ("step", PUSH_STEP))}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {run: pool.submit(push_run, corner, f"{run[0]}_{run[1]}", *points[run[0]][:2],
                                    rise, points[run[0]][2])
                   for run, rise in runs.items()}
        done = {run: future.result() for run, future in futures.items()}

    # Both runs of a point must take one step, so that its period error
    # cancels in the difference. A run that lost its step is matched by the
    # other at the finer step.
    figures = {}
    for point, (band, vctl, _) in points.items():
        pair = [(point, "still"), (point, "step")]
        finer = min(done[run][2] for run in pair)
        for run in pair:
            if done[run][2] > finer:
                print(f"{run[0]}_{run[1]}: repeated at {finer * 1e12:g} ps to match the other "
                      "supply run")
                done[run] = push_run(corner, f"{run[0]}_{run[1]}", band, vctl, runs[run],
                                     step=finer)
        if len({done[run][2] for run in pair}) != 1:
            raise measure.MeasurementError(f"the {point} supply runs took different steps")
        (still, vdd_still, step), (stepped, vdd_step, _) = done[pair[0]], done[pair[1]]
        figures[point] = dict(band=band, vctl=vctl, f=window_frequency(still, *PUSH_WINDOW),
                              step=step, vdd_step=vdd_step - vdd_still,
                              push=pushing(stepped, still, PUSH_STEP))
    return figures


def main():
    local = os.environ.get("BAUSEL_CORNER", "tt")
    corner = spice.bench_corner(workdir=spice.run_dir(f"osc/{local}"), cells=CELLS)
    low, high = window(corner.vdd)
    jobs = max(1, min(int(os.environ.get("BAUSEL_JOBS", "1")), 2))
    ends = {"lo": low, "hi": high}
    frequency = {}

    def run(points, guesses):
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {point: pool.submit(measure_point, corner, f"b{point[0]}_{point[1]}",
                                          point[0], ends[point[1]], guesses[point])
                       for point in points}
            try:
                done = {point: future.result() for point, future in futures.items()}
            except Exception:
                for future in futures.values():
                    future.cancel()
                raise
        frequency.update({point: result["f"] for point, result in done.items()})
        return done

    # outer bands first, each planned from the runs before it, then the rest
    first, last = BANDS[0], BANDS[-1]
    results = run([(first, "lo")], {(first, "lo"): FAST_GUESS[first]})
    results |= run([(last, "lo")], {(last, "lo"): frequency[(first, "lo")] * OUTER_RATIO})
    results |= run([(first, "hi")], {(first, "hi"): frequency[(first, "lo")] / SPAN_GUESS})
    span = frequency[(first, "lo")] / frequency[(first, "hi")]
    results |= run([(last, "hi")], {(last, "hi"): frequency[(last, "lo")] / span})
    rest = [(band, end) for band in BANDS[1:-1] for end in ends]
    results |= run(rest, {point: interpolate(frequency, *point) for point in rest})
    results = {(band, ends[end]): result for (band, end), result in results.items()}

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

    push = supply_push(corner, results, low, high, jobs)
    for point, figures in push.items():
        print(f"{point}_band = {figures['band']}")
        print(f"{point}_vctl_v = {figures['vctl']:.4f}")
        print(f"{point}_f_ghz = {figures['f'] / 1e9:.4f}")
        print(f"{point}_vdd_mv = {figures['vdd_step'] * 1e3:.3f}")
        print(f"{point}_step_ps = {figures['step'] * 1e12:g}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"osc_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"fmin_ghz = {bands[0][0] / 1e9:.4f}")
    print(f"fmax_ghz = {bands[-1][1] / 1e9:.4f}")
    print(f"overlap_pct = {least_overlap(bands):.2f}")
    print(f"push_ghz_per_v = {push['push']['push'] / 1e9:.4f}")
    print(f"push_low_ghz_per_v = {push['push_low']['push'] / 1e9:.4f}")


if __name__ == "__main__":
    main()
