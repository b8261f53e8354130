# ============================================================================
# startup.py             bias, hold and pump trim start-up from en low
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from bausel import settle, spice  # noqa: E402
from bausel import measure  # noqa: E402
from bausel.measure import MeasurementError, crossings  # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

ROOT          = Path(__file__).resolve().parents[1]
RING_SPICE    = ROOT / "spice" / "ring.spice"
CELLS         = ["pfd", "pump", "biasgen", "vco_cell"]
BAND          = 4
C_1           = 24e-12
SOURCE_OHM    = 1000
CLOCK_OHM     = 50
EDGE          = 20e-12
EN_RISE       = 1e-9
SPAN          = 70e-9
STEP          = 20e-12
PERIOD        = 4e-9
FIRST_CLOCK   = 2e-9
CLOCK_SKEW    = 200e-12
HOLD_CYCLES   = 10
LEAK_LIMIT    = 3e-9         # the startup_leak row
WINDOW_MARGIN = 0.25
LEAK_SHUNT    = 1e13
C_2           = 1e-12
RELEASE       = 0.3e-9
RELEASE_SPAN  = 2.0e-9
RELEASE_STEP  = 2e-12
RELEASE_NODES = {"vctl": "v(vctl)", "vbp": "v(vbp)"}
RELEASE_SHOWN = {"trim_int": "v(xpump.trim_int)", "trim_prop": "v(xpump.trim_prop)",
                 "centre": "v(xpump.centre)", "hold": "v(hold)", "holdb": "v(xpump.holdb)"}

# judged signals and the vectors that carry them
SIGNALS = {
    "vctl":       "v(vctl)",
    "trim_int":   "v(xpump.trim_int)",
    "trim_prop":  "v(xpump.trim_prop)",
    "i_biasgen":  "i(vmeter_bias)",
    "i_pump":     "i(vmeter_pump)",
}
SHOWN = {"vbn": "v(vbn)", "vbp": "v(vbp)"}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------


def band_sources(band):
    lines = []
    for k in range(3):
        level = "{vdd}" if (band >> k) & 1 else "0"
        lines += [f"v_band{k} band{k}_drv 0 {level}", f"r_band{k} band{k}_drv band{k} {SOURCE_OHM}"]
    return lines


def clock(name, first):
    """A 250 MHz clock through CLOCK_OHM with EDGE-long ramps."""
    points = ["0 0"]
    rise = first
    while rise < EN_RISE + SPAN:
        fall = rise + PERIOD / 2
        points += [f"{rise:.4e} 0", f"{rise + EDGE:.4e} {{vdd}}",
                   f"{fall:.4e} {{vdd}}", f"{fall + EDGE:.4e} 0"]
        rise += PERIOD
    return [f"v_{name} {name}_drv 0 pwl({' '.join(points)})",
            f"r_{name} {name}_drv {name} {CLOCK_OHM}"]


def circuit(corner, band):
    """biasgen, ring, pfd, pump pair and C_1, hold high.

    div2 and the buffer are left off the ring's outputs, because their
    converters stop a run with 'Timestep too small' at any step above 2 ps,
    and only bias nodes are judged here.
    """
    lines = [f"* start-up from en low, band {band}",
             f".include {corner.header}", f".include {corner.netlist}", f".include {RING_SPICE}",
             # The middle nodes of off stacks float, so every node gets a shunt.
             # The operating point goes straight to gmin stepping, because a first
             # Newton pass can stop on a singular ring load capacitor before it.
             ".options method=trap rshunt=1e10 noopiter",
             "vsupply vdd 0 {vdd}",
             "vmeter_bias vdd vdd_bias 0",
             "vmeter_pump vdd vdd_pump 0"]

    # en steps through its own source so that the final operating point can raise it
    lines += [f"v_en_step en_mid 0 pwl(0 0 {EN_RISE:.4e} 0 {EN_RISE + EDGE:.4e} {{vdd}})",
              "v_en_final en_drv en_mid 0",
              f"r_en en_drv en {SOURCE_OHM}",
              "v_hold hold_drv 0 {vdd}", f"r_hold hold_drv hold {SOURCE_OHM}"]
    lines += band_sources(band)
    lines += clock("ref", FIRST_CLOCK) + clock("fb", FIRST_CLOCK + CLOCK_SKEW)

    lines += ["xbias vctl vbp vbn band0 band1 band2 en vdd_bias 0 biasgen",
              "xring vbp vbn band0 band1 band2 outp outn vdd 0 ring",
              "xpfd ref fb hold up upb dn dnb vdd 0 pfd",
              "xpump up upb dn dnb vctl vbp vbn hold band0 band1 band2 vdd_pump 0 pump",
              f"c1 vctl vdd {{{C_1}*cap_scale}}"]
    return lines


def final_deck(corner, band):
    """Operating point with en and hold high."""
    lines = circuit(corner, band)
    lines += [".control", f"alter v_en_final dc = {corner.vdd}", "op"]
    for name, vector in {**SIGNALS, **SHOWN}.items():
        lines += [f"let final_{name} = {vector}", f"print final_{name}"]
    lines += ["echo bench_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start_deck(corner, band, level, step=STEP):
    """en rising at EN_RISE with vctl and both trim nodes starting at level.

    The largest step is 20 ps, not the 10 ps of the budget, to stay inside
    3 CPU-minutes a corner. At tt the two gave settled_ns of 45.154 and
    45.156 ns, in 149 and 245 CPU-seconds.
    """
    lines = circuit(corner, band)
    lines += [f".ic v(vctl)={level} v(xpump.trim_int)={level} v(xpump.trim_prop)={level}"]
    vectors = list(SIGNALS.values()) + list(SHOWN.values()) + ["v(up)", "v(dn)", "v(en)"]
    lines += [".control",
              f"tran {step:.4e} {EN_RISE + SPAN:.4e} 0 {step:.4e}",
              "set wr_singlescale", "set wr_vecnames", "set numdgt=9",
              "wrdata start.txt " + " ".join(vectors),
              "echo bench_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leak_deck(corner, band):
    """vctl held at each window point with hold low and both pumps idle."""
    vdd = corner.vdd
    lines = [f"* vctl leakage, band {band}",
             f".include {corner.header}", f".include {corner.netlist}",
             # A net that nothing drives gets the DC path that leakage gives it
             # on silicon, so the operating point still solves. 10 Tohm moved
             # leak_na by under 1 pA, the current tolerance of the solution.
             f".options method=trap rshunt={LEAK_SHUNT:g}",
             "vsupply vdd 0 {vdd}",
             "v_en en 0 {vdd}", "v_hold hold 0 0",
             "v_up up 0 0", "v_upb upb 0 {vdd}"]
    lines += band_sources(band)
    lines += ["v_vctl vctl 0 0.35",
              "xbias vctl vbp vbn band0 band1 band2 en vdd 0 biasgen",
              "xpump up upb up upb vctl vbp vbn hold band0 band1 band2 vdd 0 pump",
              ".control"]
    for k, level in enumerate((WINDOW_MARGIN, vdd / 2, vdd - WINDOW_MARGIN)):
        lines += [f"alter v_vctl dc = {level:.4f}", "op", f"let leak_{k} = i(v_vctl)",
                  f"print leak_{k}"]
    lines += ["echo bench_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def release_deck(corner, band, step=RELEASE_STEP, released=True):
    """hold falling at RELEASE from the operating point with en and hold high.

    vctl sits at the hold centre, as it does at every release. vbp carries
    C_2 to vdd as in the loop. ref and fb stay low, so both pumps stay idle
    and only the release moves vctl and vbp. The ring has no start kick, so
    it leaves its balanced operating point only slowly. The base run
    (released False) keeps hold high.
    """
    lines = [f"* hold release, band {band}",
             f".include {corner.header}", f".include {corner.netlist}", f".include {RING_SPICE}",
             ".options method=trap rshunt=1e10 noopiter",
             "vsupply vdd 0 {vdd}",
             "v_en en_drv 0 {vdd}", f"r_en en_drv en {SOURCE_OHM}",
             (f"v_hold hold_drv 0 pwl(0 {{vdd}} {RELEASE:.4e} {{vdd}} {RELEASE + EDGE:.4e} 0)"
              if released else "v_hold hold_drv 0 {vdd}"),
             f"r_hold hold_drv hold {SOURCE_OHM}",
             "v_ref ref 0 0", "v_fb fb 0 0"]
    lines += band_sources(band)
    lines += ["xbias vctl vbp vbn band0 band1 band2 en vdd 0 biasgen",
              "xring vbp vbn band0 band1 band2 outp outn vdd 0 ring",
              "xpfd ref fb hold up upb dn dnb vdd 0 pfd",
              "xpump up upb dn dnb vctl vbp vbn hold band0 band1 band2 vdd 0 pump",
              f"c1 vctl vdd {{{C_1}*cap_scale}}",
              f"c2 vbp vdd {{{C_2}*cap_scale}}"]
    vectors = list(RELEASE_NODES.values()) + list(RELEASE_SHOWN.values()) + ["v(up)", "v(dn)"]
    lines += [".control",
              f"tran {step / 5:.4e} {RELEASE + RELEASE_SPAN:.4e} 0 {step:.4e}",
              "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              "wrdata release.txt " + " ".join(vectors),
              "echo bench_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------


def release_moves(waves, base, release=RELEASE):
    """Largest move (V) of each node against the base run, from hold's release to the end.

    The base run starts from the same operating point with hold kept high,
    so whatever the deck does by itself (the ring leaving its balanced
    point, at ff about 0.4 mV on vbp over 12 ns) drops out.
    """
    time = measure.checked_increasing("time", waves.get("time"), 2)
    base_time = measure.checked_increasing("base time", base.get("time"), 2)
    if not time[0] < release < time[-1]:
        raise MeasurementError(f"release at {release:.4e} s lies outside the run, "
                               f"{time[0]:.4e} to {time[-1]:.4e} s")
    if base_time[0] > time[0] or base_time[-1] < time[-1] * (1 - 1e-6):
        raise MeasurementError("the base run does not span the release run")
    moves = {}
    for name, vector in RELEASE_NODES.items():
        if vector not in waves or vector not in base:
            raise MeasurementError(f"release or base run lacks {vector}")
        _, wave = measure.checked_waveform(time, waves[vector], vector)
        _, held = measure.checked_waveform(base_time, base[vector], vector)
        after = time >= release
        moves[name] = float(np.max(np.abs(wave[after] - np.interp(time[after], base_time, held))))
    return moves


def hold_pulses(waves, vdd, hold_cycles=HOLD_CYCLES):
    """up and dn pulses seen over the reference cycles of a run with hold high."""
    time = waves["time"]
    cycles = int((time[-1] - FIRST_CLOCK) // PERIOD)
    if cycles < hold_cycles:
        raise MeasurementError(f"run holds {cycles} reference cycles, fewer than {hold_cycles}")
    count = sum(crossings(time, waves[name], vdd / 2, "rise").size for name in ("v(up)", "v(dn)"))
    peak = max(waves["v(up)"].max(), waves["v(dn)"].max())
    return count, peak, cycles


def run(corner, band, workdir, step=STEP):
    vdd = corner.vdd
    cpu = 0.0

    # final values
    result = spice.run_deck(final_deck(corner, band), workdir / "final", "final")
    spice.log_cpu("final operating point", result)
    cpu += result.cpu_s
    finals = {}
    for name in list(SIGNALS) + list(SHOWN):
        key = f"final_{name}"
        if key not in result.values:
            raise MeasurementError(f"operating point printed no {key}")
        finals[name] = result.values[key]
    for name, value in finals.items():
        print(f"final {name:<10} {value:.6g}")

    # start from each rail
    runs = {}
    for label, level in (("low", 0.0), ("high", vdd)):
        result = spice.run_deck(start_deck(corner, band, level, step), workdir / label, "start")
        spice.log_cpu(f"start from {label} rail", result)
        cpu += result.cpu_s
        waves = result.waves("start.txt")
        if waves["time"][-1] < EN_RISE + SPAN * (1 - 1e-6):
            raise MeasurementError(f"start from {label} rail stopped at {waves['time'][-1]:.4e} s")
        runs[label] = {name: waves[vector] for name, vector in {**SIGNALS, **SHOWN}.items()}
        runs[label].update(time=waves["time"], up=waves["v(up)"], dn=waves["v(dn)"])

    # every run and signal, printed before any of them can fail the bench
    for label, waves in runs.items():
        for name in list(SIGNALS) + list(SHOWN):
            moved = settle.drift(waves["time"], waves[name], finals[name])
            try:
                found = f"{1e9 * settle.settle_time(waves['time'], waves[name], finals[name], EN_RISE):7.2f} ns"
            except MeasurementError:
                found = "unsettled"
            end = waves[name][-1] / finals[name] - 1
            print(f"{label:<5} {name:<10} settles {found:>10}, end {100 * end:+7.3f} %, "
                  f"drift {100 * moved:6.3f} %")

    pulses = []
    for label, waves in runs.items():
        pulses.append(hold_pulses({"time": waves["time"], "v(up)": waves["up"],
                                   "v(dn)": waves["dn"]}, vdd))
    # hold is high from the start of each run
    try:
        hold_settle = max(settle.settle_time(waves["time"], waves["vctl"], finals["vctl"], 0.0)
                          for waves in runs.values())
    except settle.Unsettled as error:
        print(f"unsettled: {error}; hold_settle_ns is the span of the run, a lower bound")
        hold_settle = EN_RISE + SPAN

    # release of hold
    moves, seconds = release(corner, band, workdir)
    cpu += seconds

    # leakage
    result = spice.run_deck(leak_deck(corner, band), workdir / "leak", "leak")
    spice.log_cpu("leakage", result)
    cpu += result.cpu_s
    print(f"cpu startup bench: {cpu:.1f} s cpu in ngspice", flush=True)
    leaks = [result.values.get(f"leak_{k}") for k in range(3)]
    if any(value is None for value in leaks):
        raise MeasurementError("leakage run printed too few values")

    values = dict(hold_settle_ns=hold_settle * 1e9,
                  hold_pulses=sum(count for count, _, _ in pulses),
                  hold_cycles=min(cycles for _, _, cycles in pulses),
                  hold_peak_mv=1e3 * max(peak for _, peak, _ in pulses),
                  leak_na=1e9 * max(abs(value) for value in leaks),
                  release_vctl_mv=1e3 * moves["vctl"],
                  release_vbp_mv=1e3 * moves["vbp"])
    for name, value in values.items():
        print(f"{name:<16} = {value:.6g}", flush=True)

    return dict(settled_ns=settled_ns(runs, {name: finals[name] for name in SIGNALS}))


def release(corner, band, workdir):
    """Moves of vctl and vbp at hold's release, and the CPU seconds of both runs."""
    waves, cpu = {}, 0.0
    for label, released in (("release", True), ("base", False)):
        result = spice.run_deck(release_deck(corner, band, released=released), workdir / label,
                                "release")
        spice.log_cpu(f"hold {label} run", result)
        cpu += result.cpu_s
        waves[label] = result.waves("release.txt")
    for name, vector in {**RELEASE_NODES, **RELEASE_SHOWN}.items():
        time, wave = waves["release"]["time"], waves["release"][vector]
        moved = wave - np.interp(time, waves["base"]["time"], waves["base"][vector])
        print(f"release {name:<10} {np.interp(RELEASE, time, wave):.6f} V at release, "
              f"{moved[-1]:+.6f} V at the end, {moved.min():+.6f} to {moved.max():+.6f} V")
    return release_moves(waves["release"], waves["base"]), cpu


def settled_ns(runs, finals):
    """Worst settling over the runs, from en rising.

    An unsettled or drifting run settles after its end at the earliest, so
    the run's span is given as a lower bound, which is above the limit.
    """
    try:
        worst, worst_run, worst_signal, _ = settle.worst_settling(runs, finals, EN_RISE)
    except settle.Unsettled as error:
        print(f"unsettled: {error}; settled_ns is the span of the run, a lower bound")
        return SPAN * 1e9
    print(f"slowest: {worst_signal} from the {worst_run} rail")
    return worst * 1e9

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("BAUSEL_CORNER", "tt")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, default=BAND)
    parser.add_argument("--step", type=float, default=STEP, help="largest step of the starts")
    parser.add_argument("--release", action="store_true", help="the release run alone")
    args = parser.parse_args()
    folder = f"startup_{corner_name()}"
    if args.step != STEP:
        folder += f"_{args.step * 1e12:g}ps"
    workdir = spice.run_dir(folder)
    corner = spice.bench_corner(workdir=workdir, cells=CELLS)
    print(f"corner {corner.name}, band {args.band}, largest step {args.step * 1e12:g} ps",
          flush=True)
    if args.release:
        moves, _ = release(corner, args.band, workdir)
        for name, value in moves.items():
            print(f"release_{name}_mv = {1e3 * value:.6g}")
        return
    values = run(corner, args.band, workdir, args.step)
    for name, value in values.items():
        print(f"{name:<16} = {value:.6g}")


if __name__ == "__main__":
    main()
