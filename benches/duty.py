# ============================================================================
# duty.py                clk_out duty cycle under mismatch at 5 GHz
# ============================================================================

import argparse
import dataclasses
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from bausel import cornerfit, measure                             # noqa: E402
from bausel.blocks import (C_1, C_2, buffer_state, control_block, deck_head,  # noqa: E402
                           lock_trim, ring_kick, run_dir)
from bausel.mismatch import SIGMA_ONE_FIN_V, seed_option, with_mismatch  # noqa: E402
from bausel.spice import SimulationError, bench_corner, log_cpu, run_retrying  # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

F_TARGET     = 5.0e9
DRAWS        = 16              # the specification's seed count at each corner
SEEDS        = tuple(range(1, DRAWS + 1))
CELLS        = ["biasgen", "vco_cell", "div2", "buffer"]
WINDOW_EDGE  = 0.25
LOAD         = 20e-15
DIV_LOAD     = 1e-15           # divp's clock input on each div2 output
LOGIC_OHM    = 1e3
SHUNT_OHM    = 1e9             # shunt on every node, for the operating point
STEP         = 2e-12           # duty within 0.01 % of a 1 ps run at tt
START        = 0.25e-9         # ring start-up after the kick
WINDOW       = 1.5e-9
SEARCH_STOP  = 0.9e-9          # band and trim runs, doubled once when short
TRIM_RUNS    = 5
TRIM_TOL     = 2e-3
MIN_PERIODS  = 5
PERIOD_SPREAD = 0.02           # largest period off the window's mean
RAIL_SHARE   = 0.1             # clk_out must come this close to each rail
LEVEL_SHARE  = 0.5

# ----------------------------------------------------------------------------
# Duty cycle from a waveform
# ----------------------------------------------------------------------------


def whole_periods(t, v, level, t_start, t_stop):
    """Rising edges that bound the whole periods inside the window, and the fall in each."""
    t, v = measure.checked_waveform(t, v, "clk_out")
    t_start, t_stop = measure.checked_window(t, t_start, t_stop)
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    rises = rises[(rises >= t_start) & (rises <= t_stop)]
    if rises.size < MIN_PERIODS + 1:
        raise measure.MeasurementError(f"{max(rises.size - 1, 0)} whole periods in the window, "
                                       f"needs {MIN_PERIODS}")
    inside = []
    for start, end in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < end)]
        if fall.size != 1:
            raise measure.MeasurementError(f"{fall.size} falling edges in the period from "
                                           f"{start:.4e} s")
        inside.append(fall[0])
    return rises, np.array(inside)


def duty_cycle(t, v, level, t_start, t_stop):
    """Mean share of a period above level, in percent, over the window's whole periods."""
    rises, falls = whole_periods(t, v, level, t_start, t_stop)
    shares = (falls - rises[:-1]) / np.diff(rises)
    return 100 * float(np.mean(shares))


def check_running(t, v, vdd, t_start, t_stop):
    """Mean frequency of a window that holds whole periods of a steady, full-swing clock.

    Every period must lie within PERIOD_SPREAD of the window's mean and
    reach within RAIL_SHARE of vdd of both rails, so a ring that is still
    starting or has stopped fails.
    """
    vdd = measure.checked_positive("vdd", vdd)
    rises, _ = whole_periods(t, v, LEVEL_SHARE * vdd, t_start, t_stop)
    periods = np.diff(rises)
    spread = float(np.max(np.abs(periods / np.mean(periods) - 1)))
    if spread > PERIOD_SPREAD:
        raise measure.MeasurementError(f"a period lies {1e2 * spread:.2f} % off the window's "
                                       f"mean, more than {1e2 * PERIOD_SPREAD:g} %")
    t, v = measure.checked_waveform(t, v, "clk_out")
    for start, end in zip(rises[:-1], rises[1:]):
        inside = v[(t >= start) & (t <= end)]
        if inside.max() < (1 - RAIL_SHARE) * vdd or inside.min() > RAIL_SHARE * vdd:
            raise measure.MeasurementError(f"clk_out swings {inside.min():.3f} to "
                                           f"{inside.max():.3f} V in the period from "
                                           f"{start:.4e} s")
    return float(periods.size / (rises[-1] - rises[0]))


def extremes(duties, seeds=SEEDS):
    """Least and greatest duty over the seeds, which must all be there and finite.

    Two seeds that read the same duty to 1e-9 % mean that the draws did not
    change with the seed, so the run fails.
    """
    if sorted(duties) != sorted(seeds):
        raise measure.MeasurementError(f"duty of seeds {sorted(duties)}, expected "
                                       f"{sorted(seeds)}")
    values = [measure.checked_number(f"duty of seed {seed}", duties[seed]) for seed in seeds]
    if len(np.unique(np.round(values, 9))) < len(values):
        raise measure.MeasurementError("two seeds read the same duty, so the seed did not "
                                       "reach the draws")
    return min(values), max(values)



def three_sigma(duties, seeds=SEEDS):
    """Mean less and plus three standard deviations of the duty over the seeds.

    The least and greatest of 64 draws sit about 2.4 sigma from the mean, so
    this bound sees a tail that the extremes can miss.
    """
    extremes(duties, seeds)
    values = np.array([duties[seed] for seed in seeds], dtype=float)
    mean, spread = float(np.mean(values)), float(np.std(values, ddof=1))
    return mean - 3 * spread, mean + 3 * spread

# ----------------------------------------------------------------------------
# Mismatch on chosen cells
# ----------------------------------------------------------------------------


def mismatched(netlist, cells=None):
    """Cell netlist with delvtrand on the FinFETs of the named cells, or of all cells.

    Returns the text and the number of devices drawn. A named cell that the
    netlist does not hold fails.
    """
    if cells is None:
        return with_mismatch(netlist)
    lines, block, name, devices, found = [], [], None, 0, set()
    for line in netlist.splitlines():
        opening = re.match(r"^\.subckt\s+(\S+)", line, re.I)
        if opening:
            name = opening.group(1)
        if name in cells:
            block.append(line)
        else:
            lines.append(line)
        if re.match(r"^\.ends\b", line, re.I) and name is not None:
            if name in cells:
                text, count = with_mismatch("\n".join(block))
                lines += text.splitlines()
                devices += count
                found.add(name)
                block = []
            name = None
    missing = set(cells) - found
    if missing or block:
        raise measure.MeasurementError(f"no whole .subckt for {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n", devices

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------


def deck(corner, band, vctl, tstop, seed=None, step=STEP):
    """biasgen, ring, div2 and buffer at one band, with vctl held on C_1.

    The supply, C_1, C_2 and the wire loads are those of pll.spice. The ring
    starts from one travelling edge.

    The seed goes ahead of the corner header, because signoff's header
    carries a seed option of its own and ngspice keeps the first one.
    """
    # The operating point of seed 2 at tt with 0.30 fF wires failed at every
    # step with 10 Gohm shunts and converges with 1 Gohm, as in the osc bench.
    # The shunts draw under 1 nA a node over a 1.75 ns run.
    lines = deck_head("duty bench", corner, package=True, decap=True, shunt=SHUNT_OHM)
    if seed is not None:
        lines.insert(1, seed_option(seed).strip())
    bits = {f"band{k}": (band >> k) & 1 for k in range(3)}
    bits["en"] = 1
    bits["oe"] = 1
    for name, level in bits.items():
        lines += [f"v_{name} {name}_drv 0 {'{vdd}' if level else 0}",
                  f"r_{name} {name}_drv {name} {LOGIC_OHM:g}"]
    lines += ["xbias vctl vbp vbn band0 band1 band2 en vdd 0 biasgen",
              "xring vbp vbn band0 band1 band2 outp outn vdd 0 ring",
              f"c1 vctl vdd {{{C_1}*cap_scale}}",
              f"c2 vbp vdd {{{C_2}*cap_scale}}",
              "xdiv2 outp outn d2 d2b vdd 0 div2",
              f"cd2 d2 0 {DIV_LOAD}",
              f"cd2b d2b 0 {DIV_LOAD}",
              "xbuf outp outn oe vdd clk_out vdd 0 buffer",
              f"cload clk_out 0 {LOAD:g}"]
    lines += [f"cw_{node} {node} 0 {{cwire}}" for node in ("vctl", "vbp", "vbn", "d2", "d2b",
                                                            "clk_out")]
    lines += [f".ic v(vctl)={vctl:.6f} {ring_kick('xring.', '')} {buffer_state('xbuf.')}"]
    lines += control_block("waves.txt", tstop, step,
                           ["v(outp)", "v(outn)", "v(clk_out)", "v(vdd)"])
    return "\n".join(lines) + "\n"


def simulate(corner, label, band, vctl, tstop, seed=None):
    result, step = run_retrying(lambda step: deck(corner, band, vctl, tstop, seed, step),
                                run_dir(label), "duty", STEP)
    log_cpu(label, result, steps=int(round(tstop / step)))
    return result.waves(), result.cpu_s


def ring_frequency(corner, label, band, vctl):
    """Frequency of the ring without mismatch, from a run that is doubled once when short."""
    cpu = 0.0
    for stop in (SEARCH_STOP, 2 * SEARCH_STOP):
        waves, seconds = simulate(corner, label, band, vctl, stop)
        cpu += seconds
        diff = waves["v(outp)"] - waves["v(outn)"]
        try:
            return cornerfit.ring_frequency(waves["time"], diff, START), cpu
        except cornerfit.ShortRecord:
            if stop > SEARCH_STOP:
                raise

# ----------------------------------------------------------------------------
# Band and vctl for 5 GHz
# ----------------------------------------------------------------------------


class BandCentres:
    """Band frequencies at the window centre, each simulated when the search first reads it."""

    def __init__(self, corner):
        self.corner = corner
        self.centre = corner.vdd / 2
        self.frequency = {}
        self.cpu = 0.0

    def __len__(self):
        return cornerfit.BANDS

    def __getitem__(self, band):
        if band not in self.frequency:
            self.frequency[band], cpu = ring_frequency(self.corner, f"band{band}", band,
                                                       self.centre)
            self.cpu += cpu
            print(f"band {band} at vctl {self.centre:.4f} V: "
                  f"{self.frequency[band] / 1e9:.4f} GHz")
        return self.frequency[band]


def trim(corner, band, centre_frequency):
    """Lock-point trim from the band's centre run, every run a short one, TRIM_RUNS at most."""
    window = (WINDOW_EDGE, corner.vdd - WINDOW_EDGE)
    cpu = []

    def run(vctl, long):
        frequency, seconds = ring_frequency(corner, f"trim{len(cpu) + 1}", band, vctl)
        cpu.append(seconds)
        return {"freq": frequency}

    found = lock_trim(run, F_TARGET, [(corner.vdd / 2, {"freq": centre_frequency})], window,
                      TRIM_TOL, TRIM_RUNS)
    return found["vctl"], found["error"], sum(cpu)

# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------


def seed_run(corner, band, vctl, seed):
    """Duty of clk_out and of the ring's differential output over the window of one seed."""
    waves, cpu = simulate(corner, f"seed{seed:02d}", band, vctl, START + WINDOW, seed)
    t, clk = waves["time"], waves["v(clk_out)"]
    stop = t[-1]

    # the IP's vdd sits a few mV under the source, behind the package
    vdd = float(np.mean(waves["v(vdd)"][t >= START]))
    frequency = check_running(t, clk, vdd, START, stop)
    duty = duty_cycle(t, clk, LEVEL_SHARE * vdd, START, stop)
    ring = duty_cycle(t, waves["v(outp)"] - waves["v(outn)"], 0.0, START, stop)
    return dict(frequency=frequency, duty=duty, ring=ring, vdd=vdd, cpu=cpu)


def main(argv=None):
    parser = argparse.ArgumentParser(description="clk_out duty cycle under mismatch")
    parser.add_argument("--cells", nargs="+", choices=CELLS,
                        help="draw mismatch on these cells alone (analysis, prints no row)")
    parser.add_argument("--seeds", nargs="+", type=int, help="run these seeds alone (analysis)")
    parser.add_argument("--draws", type=int, default=DRAWS,
                        help="draw seeds 1 to this count (the hot crossings take 64, since the "
                             "extremes of 16 draws sit only about 1.8 sigma from the mean)")
    args = parser.parse_args(argv)
    if args.draws < 2:
        parser.error("--draws needs at least 2 seeds, so that their spread shows")
    partial = args.cells is not None or args.seeds is not None
    seeds = tuple(args.seeds or range(1, args.draws + 1))

    local = os.environ.get("BAUSEL_CORNER", "tt")
    corner = bench_corner(workdir=run_dir(f"corner_{local}"), cells=CELLS)

    # band and vctl without mismatch
    centres = BandCentres(corner)
    band = cornerfit.search_band(centres, F_TARGET)
    vctl, error, trim_cpu = trim(corner, band, centres[band])
    print(f"band = {band}")
    print(f"vctl_v = {vctl:.5f}")
    print(f"trim_error_pct = {1e2 * error:+.3f}")

    # mismatched copy of the cells
    text, devices = mismatched(Path(corner.netlist).read_text(), args.cells)
    copy = run_dir("mismatch") / "cells_mismatch.spice"
    copy.write_text(text)
    seeded = dataclasses.replace(corner, netlist=copy)
    print(f"mismatch: delvtrand of {1e3 * SIGMA_ONE_FIN_V:g} mV / sqrt(nfin) sigma on "
          f"{devices} FinFET lines of {', '.join(args.cells or CELLS)}")

    duties = {}
    seed_cpu = 0.0
    for seed in seeds:
        run = seed_run(seeded, band, vctl, seed)
        duties[seed] = run["duty"]
        seed_cpu += run["cpu"]
        print(f"seed {seed:2d}: {run['frequency'] / 1e9:.4f} GHz, vdd {run['vdd']:.4f} V, "
              f"clk_out duty {run['duty']:.3f} %, ring duty {run['ring']:.3f} %")

    low, high = extremes(duties, seeds)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu search: {centres.cpu + trim_cpu:.1f} s, seeds: {seed_cpu:.1f} s")
    print(f"duty_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    bound_low, bound_high = three_sigma(duties, seeds)
    print(f"spread_pct = {(bound_high - bound_low) / 6:.3f}")
    if partial:
        print(f"analysis run: least {low:.3f} %, greatest {high:.3f} %, no row figures")
        return
    print(f"min_pct = {low:.3f}")
    print(f"max_pct = {high:.3f}")
    print(f"low_3sigma_pct = {bound_low:.3f}")
    print(f"high_3sigma_pct = {bound_high:.3f}")
    print(f"samples = {len(duties)}")
    print(f"sigma_mv = {1e3 * SIGMA_ONE_FIN_V:g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError, cornerfit.CornerFitError) as error:
        sys.exit(f"duty bench failed: {error}")
