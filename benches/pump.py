# ============================================================================
# pump.py                pump up and dn currents across the window
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from bausel import spice  # noqa: E402
from bausel.measure import (MeasurementError, checked_number, checked_waveform,  # noqa: E402
                            checked_window)

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
# biasgen takes its vctl from the pump's own vctl node, so vbn and vbp follow
# every point. vbp carries a capacitor as large as C_1, so that pump_prop's
# pulse moves it by under 2 mV and both of its currents are read at one point.

CELLS         = ["pump", "biasgen"]
BANDS         = (0, 7)
WINDOW_END    = 0.20
C_1           = 24e-12
C_VBP         = 24e-12
VBN_LOAD      = 0.5e-12
LOGIC_OHM     = 100
EDGE          = 20e-12
PULSE_START   = 0.3e-9
PULSE         = 1.0e-9
SKIP          = 0.3e-9
IDLE          = (0.1e-9, 0.3e-9)
STEP          = 5e-12
PUMPS         = ("int", "prop")
WAYS          = ("up", "dn")
KINDS         = ("up", "dn", "both")
# idle offsets of the replica nodes and drops across the sink cascodes (V)
PROBES = {
    "rep_int":   ("v(xpump.rep_int)", "v(vctl)"),
    "rep_prop":  ("v(xpump.rep_prop)", "v(vbp)"),
    "casc_int":  ("v(xpump.sink_int)", "v(xpump.sink_int_low)"),
    "casc_prop": ("v(xpump.sink_prop)", "v(xpump.sink_prop_low)"),
}


def window_points(vdd):
    """The window's ends and centre, named as they are printed."""
    return {"low": WINDOW_END, "centre": vdd / 2, "high": vdd - WINDOW_END}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------


def logic(name, vdd, edges=(), start_high=False):
    """A logic pin through LOGIC_OHM, toggling with EDGE-long ramps at the given times."""
    level = vdd if start_high else 0.0
    points = [f"0 {level}"]
    for time in edges:
        points.append(f"{time:.4e} {level}")
        level = vdd - level
        points.append(f"{time + EDGE:.4e} {level}")
    return [f"v_{name} {name}_drv 0 pwl({' '.join(points)})",
            f"r_{name} {name}_drv {name} {LOGIC_OHM}"]


def current_deck(corner, band, level, kind):
    """One pulse of up, dn or both from the idle operating point at vctl = level."""
    vdd = corner.vdd
    edges = (PULSE_START, PULSE_START + PULSE)
    up_edges = edges if kind in ("up", "both") else ()
    dn_edges = edges if kind in ("dn", "both") else ()
    lines = [f"* pump {kind} current, band {band}, vctl {level:.4f} V",
             f".include {corner.header}", f".include {corner.netlist}",
             # The middle nodes of the off band legs float at DC. The operating point goes
             # straight to gmin stepping, because at ff, band 0, vdd - 0.20 V a first Newton
             # pass left a singular matrix that neither stepping then resolved.
             ".options method=trap rshunt=1e12 noopiter",
             "vsupply vdd 0 {vdd}", "v_en en 0 {vdd}"]
    for k in range(3):
        lines.append(f"v_band{k} band{k} 0 {'{vdd}' if (band >> k) & 1 else 0}")
    lines += logic("up", vdd, up_edges)
    lines += logic("upb", vdd, up_edges, start_high=True)
    lines += logic("dn", vdd, dn_edges)
    lines += logic("dnb", vdd, dn_edges, start_high=True)
    lines += logic("hold", vdd)
    lines += ["xpump up upb dn dnb vctl_pin vbp_pin vbn hold band0 band1 band2 vdd 0 pump",
              "xbias vctl vbp vbn band0 band1 band2 en vdd 0 biasgen",
              "v_meter_int vctl_pin vctl 0",
              "v_meter_prop vbp_pin vbp 0",
              f"c1 vctl vdd {{{C_1}*cap_scale}}",
              f"c_vbp vbp vdd {C_VBP}",
              f"c_vbn vbn 0 {VBN_LOAD}",
              f".ic v(vctl)={level:.5f}",
              ".control"]
    nodes = sorted({node for pair in PROBES.values() for node in pair})
    lines += [f"tran {STEP / 5:.4e} {PULSE_START + PULSE:.4e} 0 {STEP:.4e}",
              "set wr_singlescale", "set wr_vecnames", "set numdgt=9",
              "wrdata pulse.txt i(v_meter_int) i(v_meter_prop) " + " ".join(nodes),
              "echo bench_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------


def mean_current(time, current, start, stop):
    """Mean of a current over a window, trapezoidal between interpolated ends."""
    time, current = checked_waveform(time, current, "current")
    start, stop = checked_window(time, start, stop)
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(times, time, current), times) / (stop - start))


def pulse_currents(waves, kind):
    """Both pumps' switched currents in one pulse, and their idle currents.

    A switched current is the pin's current in the pulse less its current
    before it. up and dn give each pump's current, positive for a working
    pump. both gives the net current with up and dn on together, dn's
    current less up's, at the trim state of the idle point. The idle current
    is the pin's leakage, which flows whether or not a pulse is on. The
    meters read the current out of each pump pin, so up (sinking) reads
    negative and dn (sourcing) positive.
    """
    if kind not in KINDS:
        raise MeasurementError(f"unknown pulse {kind!r}")
    found, idle = {}, {}
    for pump in PUMPS:
        vector = f"i(v_meter_{pump})"
        if vector not in waves or "time" not in waves:
            raise MeasurementError(f"pulse run lacks {vector}")
        idle[pump] = mean_current(waves["time"], waves[vector], *IDLE)
        pulse = mean_current(waves["time"], waves[vector], PULSE_START + SKIP,
                             PULSE_START + PULSE)
        value = pulse - idle[pump]
        if kind == "up":
            value = -value
        if kind != "both" and value <= 0:
            raise MeasurementError(f"pump_{pump} delivers {value:.4g} A on {kind}, "
                                   f"against the pulse's direction")
        found[pump] = value
    return found, idle


def mismatch_pct(currents, points, pumps=PUMPS):
    """Worst |net| / mean of up and dn of the given pumps over the given points.

    currents maps (point, pump, kind) to a current, with kind up, dn (each
    positive) and both (the net of up and dn on together). Returns the
    figure in percent and the (point, pump) that sets it.
    """
    worst, where = None, None
    for point in points:
        for pump in pumps:
            values = {}
            for kind in KINDS:
                if (point, pump, kind) not in currents:
                    raise MeasurementError(f"no {kind} current of pump_{pump} at {point}")
                values[kind] = checked_number(f"{kind} current of pump_{pump} at {point}",
                                              currents[point, pump, kind])
            for kind in WAYS:
                if values[kind] <= 0:
                    raise MeasurementError(f"{kind} current of pump_{pump} at {point} is "
                                           f"{values[kind]:.4g}, not positive")
            share = 200 * abs(values["both"]) / (values["up"] + values["dn"])
            if worst is None or share > worst:
                worst, where = share, (point, pump)
    if worst is None:
        raise MeasurementError("no points to judge")
    return worst, where

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------


def run(corner, workdir, bands=BANDS):
    currents, idles, points, cpu = {}, {}, [], 0.0
    for band in bands:
        for name, level in window_points(corner.vdd).items():
            point = f"band {band}, vctl {name}"
            points.append(point)
            for kind in KINDS:
                label = f"band{band}_{name}_{kind}"
                result = spice.run_deck(current_deck(corner, band, level, kind), workdir / label,
                                        "pulse")
                spice.log_cpu(f"{kind} pulse, {point}", result)
                cpu += result.cpu_s
                waves = result.waves("pulse.txt")
                found, idle = pulse_currents(waves, kind)
                for pump in PUMPS:
                    currents[point, pump, kind] = found[pump]
                    idles[point, pump, kind] = idle[pump]

            # idle point and currents
            probes = "  ".join(f"{probe} {1e3 * (waves[high][0] - waves[low][0]):+.2f} mV"
                               for probe, (high, low) in PROBES.items())
            leaks = "  ".join(f"{pump} {1e9 * idles[point, pump, 'both']:+.3f} nA"
                              for pump in PUMPS)
            print(f"{point} ({level:.4f} V), idle: {probes}  {leaks}")
            for pump in PUMPS:
                up, dn, net = (currents[point, pump, kind] for kind in KINDS)
                print(f"  pump_{pump:<5} up {1e6 * up:9.4f} uA  dn {1e6 * dn:9.4f} uA  "
                      f"net {1e9 * net:+9.3f} nA  dn - up {1e9 * (dn - up):+9.3f} nA",
                      flush=True)
    print(f"cpu pump bench: {cpu:.1f} s cpu in ngspice", flush=True)

    values = {}
    for pump in PUMPS:
        share, (point, _) = mismatch_pct(currents, points, (pump,))
        values[f"{pump}_mismatch_pct"] = share
        print(f"pump_{pump} worst at {point}: {share:.4f} %")
    values["mismatch_pct"], _ = mismatch_pct(currents, points)
    for pump in PUMPS:
        values[f"idle_{pump}_na"] = max(1e9 * abs(value) for key, value in idles.items()
                                        if key[1] == pump)
    return values

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("BAUSEL_CORNER", "tt")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, action="append", help="band to run, repeatable")
    args = parser.parse_args()
    workdir = spice.run_dir(f"pump_{corner_name()}")
    corner = spice.bench_corner(workdir=workdir, cells=CELLS)
    print(f"corner {corner.name}", flush=True)
    values = run(corner, workdir, tuple(args.band) if args.band else BANDS)
    for name, value in values.items():
        print(f"{name:<16} = {value:.6g}")


if __name__ == "__main__":
    main()
