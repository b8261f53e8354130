# ============================================================================
# pfd.py                 pfd block bench, loaded by the pump pair
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from bausel import measure, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

PERIOD       = 4e-9
EDGE         = 20e-12
SOURCE_OHM   = 100
FIRST_EDGE   = 1e-9
HOLD_CYCLES  = 10
HOLD_SKEW    = 200e-12
SKEWS        = (0.0, 0.0, -5e-12, 0.0, 5e-12)
VBN_LOAD     = 0.5e-12
VBP_OHM      = 300
C1           = 24e-12
BAND         = 4
VCTL         = 0.354
FREEZE_SHIFT = -0.08           # vctl start under freeze, from the window centre
REF_CYCLES   = 4               # ref_clk cycles under freeze before it stops
LEAK_SHUNT   = 1e13
WINDOW_ENDS  = 0.25
LAG_LEAD     = 10e-12          # a lag then a lead, two fb edges between ref edges
LOCK_CYCLES  = 3               # aligned cycles before ref stops
STOP_CYCLES  = 6               # fb cycles after ref stops
OFF_SHARE    = 0.30            # fb frequency error of the acquisition runs
OFF_CYCLES   = 8
START_SKEW   = 200e-12         # first fb edge after the first ref edge, slow fb


def clock(name, vdd, rises):
    """A clock through SOURCE_OHM, rising at the given times, high for half a period."""
    points = ["0 0"]
    for rise in rises:
        fall = rise + PERIOD / 2
        points += [f"{rise} 0", f"{rise + EDGE} {vdd}", f"{fall} {vdd}", f"{fall + EDGE} 0"]
    return (f"v{name} src_{name} 0 pwl({' '.join(points)})\n"
            f"r{name} src_{name} {name} {SOURCE_OHM}\n")


def deck(corner, bias, ref_rises, fb_rises, hold_until, stop, step):
    vdd = corner.vdd
    band, vctl = bias
    bits = "".join(f"vband{k} band{k} 0 {vdd if (band >> k) & 1 else 0}\n" for k in range(3))
    release = (f"pwl(0 {vdd} {hold_until} {vdd} {hold_until + EDGE} 0)" if hold_until < stop
               else f"dc {vdd}")
    return f"""* pfd bench
.include {corner.header}
.include {corner.netlist}
.options method=trap

vdd vdd 0 {vdd}
vpfd vdd_pfd 0 {vdd}
vss vss 0 0
{clock("ref", vdd, ref_rises)}{clock("fb", vdd, fb_rises)}
vhold src_hold 0 {release}
rhold src_hold hold {SOURCE_OHM}
xpfd ref fb hold up upb dn dnb vdd_pfd vss pfd

* pump pair as the load, biased from biasgen at the loop's band and vctl
ven en 0 {vdd}
vctl_bias vctl_bias 0 {vctl}
xbias vctl_bias vbp_bias vbn band0 band1 band2 en vdd vss biasgen
cbias vbn 0 {VBN_LOAD}
cbias_vbp vbp_bias 0 {VBN_LOAD}
{bits}xpump up upb dn dnb vctl vbp vbn hold band0 band1 band2 vdd vss pump
c1 vctl 0 {{{C1}*cap_scale}}
.ic v(vctl)={vdd / 2}
rbp vbp vbp_source {VBP_OHM}
vbp vbp_source 0 {vdd / 2}

.control
tran {step / 5} {stop} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(up) v(dn) v(upb) v(dnb) i(vpfd)
echo bench_done = 1
.endc
.end
"""


def pulses(time, wave, threshold):
    """Start and end times of every high pulse, by linear interpolation."""
    high = wave > threshold
    edges = np.nonzero(high[1:] != high[:-1])[0]
    crossings = []
    for k in edges:
        share = (threshold - wave[k]) / (wave[k + 1] - wave[k])
        crossings.append((time[k] + share * (time[k + 1] - time[k]), bool(high[k + 1])))
    starts = [t for t, rising in crossings if rising]
    ends = [t for t, rising in crossings if not rising]
    return [(start, min((end for end in ends if end > start), default=np.inf)) for start in starts]


def width_in(found, start, stop):
    inside = [end - begin for begin, end in found if start <= begin < stop]
    return sum(inside)

# ----------------------------------------------------------------------------
# Hold test
# ----------------------------------------------------------------------------
# ref leads fb by HOLD_SKEW, which would give wide up pulses without hold.


def hold_test(corner, bias, workdir):
    rises = [FIRST_EDGE + k * PERIOD for k in range(HOLD_CYCLES)]
    stop = FIRST_EDGE + HOLD_CYCLES * PERIOD
    text = deck(corner, bias, rises, [t + HOLD_SKEW for t in rises], stop, stop, 10e-12)
    result = spice.run_deck(text, workdir / "hold", "hold")
    spice.log_cpu("hold test", result)
    waves = result.waves()
    half = corner.vdd / 2
    count = sum(len(pulses(waves["time"], waves[name], half)) for name in ("v(up)", "v(dn)"))
    peak = max(waves["v(up)"].max(), waves["v(dn)"].max())
    return dict(hold_pulses=count, hold_peak_mv=1e3 * peak, hold_cycles=HOLD_CYCLES)

# ----------------------------------------------------------------------------
# Reset width and dead zone
# ----------------------------------------------------------------------------


def skew_test(corner, bias, workdir):
    rises = [FIRST_EDGE + k * PERIOD for k in range(len(SKEWS))]
    fb_rises = [t + skew for t, skew in zip(rises, SKEWS)]
    stop = FIRST_EDGE + len(SKEWS) * PERIOD
    text = deck(corner, bias, rises, fb_rises, 0.5e-9, stop, 1e-12)
    result = spice.run_deck(text, workdir / "skew", "skew")
    spice.log_cpu("skew test", result, steps=int(stop / 1e-12))
    waves = result.waves()
    half = corner.vdd / 2
    up = pulses(waves["time"], waves["v(up)"], half)
    dn = pulses(waves["time"], waves["v(dn)"], half)
    values = {}
    for k, (rise, skew) in enumerate(zip(rises, SKEWS)):
        if k == 0:
            continue
        start, stop_cycle = rise - PERIOD / 4, rise + 3 * PERIOD / 4
        up_width = width_in(up, start, stop_cycle)
        dn_width = width_in(dn, start, stop_cycle)
        label = {0: "0", 5e-12: "p5", -5e-12: "m5"}[skew]
        values[f"net_ps_{label}"] = 1e12 * (up_width - dn_width)
        if skew == 0:
            values["reset_ps"] = 1e12 * 0.5 * (up_width + dn_width)
    values["deadzone_gain"] = (values["net_ps_p5"] - values["net_ps_m5"]) / 10
    window = (waves["time"] > rises[1]) & (waves["time"] < rises[-1])
    time = waves["time"][window]
    current = np.trapezoid(waves["i(vpfd)"][window], time) / (time[-1] - time[0])
    values["p_pfd_uw"] = -1e6 * corner.vdd * current
    return values

# ----------------------------------------------------------------------------
# Reference loss and two fb edges between ref edges
# ----------------------------------------------------------------------------


def stop_figures(up, dn, last_ref):
    """Pulse count and longest width of up and dn pulses that start after the last ref edge.

    A pulse still high at the end of the run has an infinite width, so a dn
    left on fails any width limit.
    """
    last_ref = measure.checked_number("last ref edge", last_ref)
    values = {}
    for name, found in (("up", up), ("dn", dn)):
        widths = [end - start for start, end in found if start > last_ref]
        values[f"stop_{name}_pulses"] = len(widths)
        values[f"stop_{name}_ps"] = 1e12 * max(widths, default=0.0)
    return values


def stop_test(corner, bias, workdir):
    """ref and fb aligned for LOCK_CYCLES, then ref stops low and fb runs on."""
    rises = [FIRST_EDGE + k * PERIOD for k in range(LOCK_CYCLES + STOP_CYCLES)]
    stop = rises[-1] + PERIOD
    text = deck(corner, bias, rises[:LOCK_CYCLES], rises, 0.5e-9, stop, 5e-12)
    result = spice.run_deck(text, workdir / "stop", "stop")
    spice.log_cpu("reference stop test", result)
    waves = result.waves()
    half = corner.vdd / 2
    up = pulses(waves["time"], waves["v(up)"], half)
    dn = pulses(waves["time"], waves["v(dn)"], half)
    return stop_figures(up, dn, rises[LOCK_CYCLES - 1] + PERIOD / 4)


def net_widths(up, dn, windows):
    """up less dn pulse width in each (start, stop) window, in s.

    A pulse counts in the window where it starts, and only up to the
    window's end, so a pulse still high at the end of the run counts.
    """
    def width(found, start, stop):
        return sum(min(end, stop) - begin for begin, end in found if start <= begin < stop)
    return [width(up, start, stop) - width(dn, start, stop) for start, stop in windows]


def lag_lead_test(corner, bias, workdir):
    """fb lags ref by LAG_LEAD in one cycle and leads it by LAG_LEAD in the next.

    The pair repeats twice, so the second pair starts from the state that
    the first left.
    """
    rises = [FIRST_EDGE + k * PERIOD for k in range(5)]
    fb_rises = [rises[0], rises[1] + LAG_LEAD, rises[2] - LAG_LEAD,
                rises[3] + LAG_LEAD, rises[4] - LAG_LEAD]
    stop = rises[-1] + PERIOD / 2
    text = deck(corner, bias, rises, fb_rises, 0.5e-9, stop, 1e-12)
    result = spice.run_deck(text, workdir / "lag_lead", "lag_lead")
    spice.log_cpu("lag and lead test", result, steps=int(stop / 1e-12))
    waves = result.waves()
    half = corner.vdd / 2
    up = pulses(waves["time"], waves["v(up)"], half)
    dn = pulses(waves["time"], waves["v(dn)"], half)
    windows = [(rise - PERIOD / 4, rise + PERIOD / 4) for rise in rises[1:]]
    nets = net_widths(up, dn, windows)
    counts = [sum(start <= begin < stop_window for begin, _ in up + dn)
              for start, stop_window in windows]
    return dict(lag_net_ps=1e12 * min(nets[0], nets[2]), lead_net_ps=1e12 * max(nets[1], nets[3]),
                lag_lead_pulses=min(counts))


def off_frequency_test(corner, bias, workdir, share):
    """fb at (1 + share) of ref's frequency from hold's release, the first edge ref's when fb is slow."""
    rises = [FIRST_EDGE + k * PERIOD for k in range(OFF_CYCLES)]
    fb_period = PERIOD / (1 + share)
    first = FIRST_EDGE + (START_SKEW if share < 0 else -START_SKEW)
    count = int((rises[-1] - first) / fb_period) + 1
    fb_rises = [first + k * fb_period for k in range(count)]
    stop = rises[-1] + PERIOD / 2
    text = deck(corner, bias, rises, fb_rises, 0.5e-9, stop, 5e-12)
    label = "fast" if share > 0 else "slow"
    result = spice.run_deck(text, workdir / f"fb_{label}", f"fb_{label}")
    spice.log_cpu(f"fb {label} test", result)
    waves = result.waves()
    half = corner.vdd / 2
    up = pulses(waves["time"], waves["v(up)"], half)
    dn = pulses(waves["time"], waves["v(dn)"], half)
    first_net = net_widths(up, dn, [(0.5e-9, FIRST_EDGE + PERIOD / 2)])[0]
    total = net_widths(up, dn, [(0.5e-9, stop)])[0]
    return {f"fb_{label}_first_ns": 1e9 * first_net, f"fb_{label}_net_ns": 1e9 * total}

# ----------------------------------------------------------------------------
# Holdover
# ----------------------------------------------------------------------------
# freeze reaches the pfd through hold_gate while the pump's hold stays low,
# as in pll.spice. ref leads fb by HOLD_SKEW for REF_CYCLES and then stops,
# while fb runs on. vctl starts off the window centre, so that a centre tie
# left on would pull it by tens of mV within the run.


def freeze_deck(corner, bias, ref_rises, fb_rises, stop, step):
    vdd = corner.vdd
    band, vctl = bias
    bits = "".join(f"vband{k} band{k} 0 {vdd if (band >> k) & 1 else 0}\n" for k in range(3))
    return f"""* pfd bench, freeze
.include {corner.header}
.include {corner.netlist}
.options method=trap

vdd vdd 0 {vdd}
vpfd vdd_pfd 0 {vdd}
vss vss 0 0
{clock("ref", vdd, ref_rises)}{clock("fb", vdd, fb_rises)}
vhold src_hold 0 0
rhold src_hold hold {SOURCE_OHM}
vfreeze src_freeze 0 {vdd}
rfreeze src_freeze freeze {SOURCE_OHM}
xgate hold freeze pfd_hold vdd_pfd vss hold_gate
xpfd ref fb pfd_hold up upb dn dnb vdd_pfd vss pfd

ven en 0 {vdd}
vctl_bias vctl_bias 0 {vctl}
xbias vctl_bias vbp_bias vbn band0 band1 band2 en vdd vss biasgen
cbias vbn 0 {VBN_LOAD}
cbias_vbp vbp_bias 0 {VBN_LOAD}
{bits}xpump up upb dn dnb vctl vbp vbn hold band0 band1 band2 vdd vss pump
c1 vctl 0 {{{C1}*cap_scale}}
.ic v(vctl)={vdd / 2 + FREEZE_SHIFT}
rbp vbp vbp_source {VBP_OHM}
vbp vbp_source 0 {vdd / 2}

.control
tran {step / 5} {stop} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(up) v(dn) v(vctl) v(pfd_hold)
echo bench_done = 1
.endc
.end
"""


def leak_deck(corner, bias):
    """vctl held at the window ends and centre, freeze high, clocks still.

    biasgen takes its vctl from the held node and feeds the pump's vbp and
    vbn, as in pll.spice.
    """
    vdd = corner.vdd
    band, _ = bias
    bits = "".join(f"vband{k} band{k} 0 {vdd if (band >> k) & 1 else 0}\n" for k in range(3))
    levels = (WINDOW_ENDS, vdd / 2, vdd - WINDOW_ENDS)
    steps = "".join(f"alter v_vctl dc = {level:.4f}\nop\nlet leak_{k} = i(v_vctl)\nprint leak_{k}\n"
                    for k, level in enumerate(levels))
    return f"""* pfd bench, vctl leakage under freeze
.include {corner.header}
.include {corner.netlist}
.options method=trap rshunt={LEAK_SHUNT:g}

vdd vdd 0 {vdd}
vss vss 0 0
vref ref 0 0
vfb fb 0 0
vhold hold 0 0
vfreeze freeze 0 {vdd}
ven en 0 {vdd}
{bits}xgate hold freeze pfd_hold vdd vss hold_gate
xpfd ref fb pfd_hold up upb dn dnb vdd vss pfd
xbias vctl vbp vbn band0 band1 band2 en vdd vss biasgen
xpump up upb dn dnb vctl vbp vbn hold band0 band1 band2 vdd vss pump
v_vctl vctl 0 {vdd / 2}

.control
{steps}echo bench_done = 1
.endc
.end
"""


def worst_leak(leaks):
    """The leakage of largest magnitude, with its sign."""
    if not leaks or any(value is None or not np.isfinite(value) for value in leaks):
        raise spice.SimulationError(f"freeze leakage run gave {leaks}")
    return max(leaks, key=abs)


def droop_mv_per_us(leak, c1):
    """vctl's droop on C_1 for a leakage current, in mV/us."""
    if not (np.isfinite(leak) and c1 > 0):
        raise ValueError(f"bad leakage {leak!r} or C_1 {c1!r}")
    return 1e3 * abs(leak) / c1 * 1e-6


def freeze_test(corner, bias, workdir):
    rises = [FIRST_EDGE + k * PERIOD for k in range(HOLD_CYCLES)]
    stop = FIRST_EDGE + HOLD_CYCLES * PERIOD
    text = freeze_deck(corner, bias, rises[:REF_CYCLES],
                       [t + HOLD_SKEW for t in rises], stop, 10e-12)
    result = spice.run_deck(text, workdir / "freeze", "freeze")
    spice.log_cpu("freeze test", result)
    waves = result.waves()
    half = corner.vdd / 2
    count = sum(len(pulses(waves["time"], waves[name], half)) for name in ("v(up)", "v(dn)"))
    peak = max(waves["v(up)"].max(), waves["v(dn)"].max())
    vctl = waves["v(vctl)"]

    result = spice.run_deck(leak_deck(corner, bias), workdir / "freeze_leak", "freeze_leak")
    spice.log_cpu("freeze leakage", result)
    leak = worst_leak([result.values.get(f"leak_{k}") for k in range(3)])
    c1 = C1 * float(corner.params.get("cap_scale", 1))
    return dict(freeze_pulses=count, freeze_peak_mv=1e3 * peak,
                freeze_move_mv=1e3 * (vctl[-1] - vctl[0]), freeze_leak_na=1e9 * abs(leak),
                freeze_droop_mv_us=droop_mv_per_us(leak, c1))

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("BAUSEL_CORNER", "tt")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, default=BAND)
    parser.add_argument("--vctl", type=float, default=VCTL)
    parser.add_argument("--freeze-only", action="store_true",
                        help="run the holdover test alone")
    parser.add_argument("--latch-only", action="store_true",
                        help="run the reference-loss latch tests and the reset width alone")
    args = parser.parse_args()
    bias = (args.band, args.vctl)
    workdir = spice.run_dir(f"pump/pfd_{corner_name()}")
    corner = spice.bench_corner(workdir=workdir, cells=["hold_gate", "pfd", "pump", "biasgen"])
    print(f"corner {corner.name}, band {args.band}, biasgen vctl {args.vctl:.4f} V", flush=True)
    values = {}
    if not args.freeze_only:
        values.update(skew_test(corner, bias, workdir))
        values.update(stop_test(corner, bias, workdir))
        values.update(lag_lead_test(corner, bias, workdir))
        for share in (OFF_SHARE, -OFF_SHARE):
            values.update(off_frequency_test(corner, bias, workdir, share))
    if not (args.freeze_only or args.latch_only):
        values.update(hold_test(corner, bias, workdir))
    if not args.latch_only:
        values.update(freeze_test(corner, bias, workdir))
    for name, value in values.items():
        print(f"{name:<16} = {value:.4g}")


if __name__ == "__main__":
    main()
