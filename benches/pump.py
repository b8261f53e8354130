# ============================================================================
# pump.py                pump pair block bench
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from bausel import spice  # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
# vbn comes from biasgen at the loop's band and vctl, with the ring's tail
# gates as its load, and vbp through the half-buffer's output resistance.

BAND          = 4
VCTL          = 0.354
VBN_LOAD      = 0.5e-12
VBP_OHM       = 300
C1            = 24e-12
LOGIC_OHM     = 100
EDGE          = 20e-12
PERIOD        = 4e-9
WINDOW_MARGIN = 0.25
PULSE_START   = 0.5e-9
PULSE         = 1e-9
SKIP          = 0.3e-9
SETTLE_SPAN   = 150e-9
SETTLE_BAND   = 0.01
STEP          = 5e-12


def logic(name, node, vdd, edges=(), start_high=False):
    """A logic source through LOGIC_OHM, toggling at the given times."""
    level = vdd if start_high else 0.0
    points = [f"0 {level}"]
    for time in edges:
        points.append(f"{time} {level}")
        level = vdd - level
        points.append(f"{time + EDGE} {level}")
    return (f"v{name} src_{node} 0 pwl({' '.join(points)})\n"
            f"r{name} src_{node} {node} {LOGIC_OHM}\n")


def band_bits(code, vdd):
    return "".join(f"vband{k} band{k} 0 {vdd if (code >> k) & 1 else 0}\n" for k in range(3))


def common(corner, code, vctl):
    return f""".include {corner.header}
.include {corner.netlist}
* 1 Tohm on every node: the operating point fails at slow cold without it
.options method=trap rshunt=1e12

vdd vdd 0 {corner.vdd}
vss vss 0 0
ven en 0 {corner.vdd}
vctl_bias vctl_bias 0 {vctl}
xbias vctl_bias vbp_bias vbn band0 band1 band2 en vdd vss biasgen
cbias vbn 0 {VBN_LOAD}
cbias_vbp vbp_bias 0 {VBN_LOAD}
{band_bits(code, corner.vdd)}"""


def outputs(level, vdd):
    """C_1 on vctl, the half-buffer on vbp, and ammeters at both pump pins."""
    return (f"vmi vctl_pin vctl 0\n"
            f"c1 vctl 0 {{{C1}*cap_scale}}\n"
            f".ic v(vctl)={level}\n"
            f"vmp vbp_pin vbp 0\n"
            f"rbp vbp vbp_source {VBP_OHM}\n"
            f"vbp vbp_source 0 {level}\n")


# ----------------------------------------------------------------------------
# Pump currents at one end of the window
# ----------------------------------------------------------------------------
# Each of up alone, dn alone and both together is a fresh run from the idle
# operating point, because a one-sided pulse displaces the replica node for
# longer than the trim loop's settling time.

def current_deck(corner, code, vctl, level, kind):
    vdd = corner.vdd
    edges = (PULSE_START, PULSE_START + PULSE)
    up_edges = edges if kind in ("up", "both") else ()
    dn_edges = edges if kind in ("dn", "both") else ()
    measures = "\n".join(
        f"meas tran q_{pin} integ i(vm{pin[0]}) from={PULSE_START + SKIP} to={PULSE_START + PULSE}"
        for pin in ("int", "prop"))
    return f"""* pump current, {kind}
{common(corner, code, vctl)}
{logic("up", "up", vdd, up_edges)}{logic("upb", "upb", vdd, up_edges, True)}\
{logic("dn", "dn", vdd, dn_edges)}{logic("dnb", "dnb", vdd, dn_edges, True)}\
{logic("hold", "hold", vdd)}
xpump up upb dn dnb vctl_pin vbp_pin vbn hold band0 band1 band2 vdd vss pump
{outputs(level, vdd)}
.control
tran {STEP / 5} {PULSE_START + PULSE + 0.2e-9} 0 {STEP}
{measures}
echo bench_done = 1
.endc
.end
"""


def currents(corner, code, vctl, workdir):
    values = {}
    span = PULSE - SKIP
    for end, level in (("lo", WINDOW_MARGIN), ("hi", corner.vdd - WINDOW_MARGIN)):
        found = {}
        for kind in ("up", "dn", "both"):
            result = spice.run_deck(current_deck(corner, code, vctl, level, kind), workdir,
                                    f"current_{end}_{kind}")
            spice.log_cpu(f"{kind} current at {level:.3f} V", result)
            for pin in ("int", "prop"):
                found[pin, kind] = result.values[f"q_{pin}"] / span * 1e6
        for pin in ("int", "prop"):
            up = -found[pin, "up"]
            dn = found[pin, "dn"]
            values[f"i_{pin}_up_ua_{end}"] = up
            values[f"i_{pin}_dn_ua_{end}"] = dn
            values[f"i_{pin}_net_ua_{end}"] = found[pin, "both"]
            values[f"{pin}_mismatch_pct_{end}"] = -200 * found[pin, "both"] / (up + dn)
    for pin in ("int", "prop"):
        for way in ("up", "dn"):
            values[f"i_{pin}_{way}_ua"] = np.mean([values[f"i_{pin}_{way}_ua_{end}"]
                                                   for end in ("lo", "hi")])
        values[f"{pin}_mismatch_pct"] = max(abs(values[f"{pin}_mismatch_pct_{end}"])
                                            for end in ("lo", "hi"))
    return values

# ----------------------------------------------------------------------------
# Net charge with the pfd driving at zero skew
# ----------------------------------------------------------------------------
# hold is pulsed for the pfd alone, whose TSPC nodes float at DC. The pump
# starts from its operating point with hold low, because under hold its trims
# are preset and take about 150 ns to settle after release.


def charge_deck(corner, code, vctl):
    vdd = corner.vdd
    edges = [k * PERIOD / 2 + 0.5e-9 for k in range(8)]
    return f"""* pump net charge, pfd at zero skew
{common(corner, code, vctl)}
{logic("ref", "ref", vdd, edges)}{logic("fb", "fb", vdd, edges)}\
{logic("hold", "hold", vdd, (0.3e-9,), True)}
vhold_pump hold_pump 0 0
vpfd vdd_pfd 0 {vdd}
vpump vdd_pump 0 {vdd}
xpfd ref fb hold up upb dn dnb vdd_pfd vss pfd
xpump up upb dn dnb vctl_pin vbp_pin vbn hold_pump band0 band1 band2 vdd_pump vss pump
{outputs(vdd / 2, vdd)}
.control
tran {STEP / 5} {0.5e-9 + 4 * PERIOD} 0 1e-12
meas tran q_int integ i(vmi) from={0.5e-9 + 2 * PERIOD - 0.2e-9} to={0.5e-9 + 4 * PERIOD - 0.2e-9}
meas tran q_prop integ i(vmp) from={0.5e-9 + 2 * PERIOD - 0.2e-9} to={0.5e-9 + 4 * PERIOD - 0.2e-9}
meas tran i_pfd avg i(vpfd) from={0.5e-9 + 2 * PERIOD} to={0.5e-9 + 4 * PERIOD}
meas tran i_pump avg i(vpump) from={0.5e-9 + 2 * PERIOD} to={0.5e-9 + 4 * PERIOD}
set wr_singlescale
set wr_vecnames
wrdata charge.txt v(up) v(dn) i(vmi) i(vmp)
echo bench_done = 1
.endc
.end
"""


def charge(corner, code, vctl, workdir, currents_found):
    result = spice.run_deck(charge_deck(corner, code, vctl), workdir, "charge")
    spice.log_cpu("net charge", result)
    values = {}
    for pin in ("int", "prop"):
        per_cycle = result.values[f"q_{pin}"] / 2
        scale = 0.5 * (currents_found[f"i_{pin}_up_ua"] + currents_found[f"i_{pin}_dn_ua"]) * 1e-6
        values[f"q_{pin}_fc"] = per_cycle * 1e15
        values[f"{pin}_net_ps"] = per_cycle / scale * 1e12
    values["p_pfd_uw"] = -result.values["i_pfd"] * corner.vdd * 1e6
    values["p_pump_uw"] = -result.values["i_pump"] * corner.vdd * 1e6
    return values

# ----------------------------------------------------------------------------
# Hold settling from either rail
# ----------------------------------------------------------------------------


def hold_deck(corner, code, vctl):
    vdd = corner.vdd
    pumps = ""
    for start, level in (("low", 0.0), ("high", vdd)):
        pumps += (f"xpump_{start} idle vdd idle vdd vctl_{start} vbp_{start} vbn hold "
                  f"band0 band1 band2 vdd vss pump\n"
                  f"c1_{start} vctl_{start} 0 {{{C1}*cap_scale}}\n"
                  f".ic v(vctl_{start})={level}\n"
                  f"rbp_{start} vbp_{start} vbp_source {VBP_OHM}\n")
    return f"""* hold settling
{common(corner, code, vctl)}
vidle idle 0 0
vbp vbp_source 0 {vdd / 2}
{logic("hold", "hold", vdd, (0.1e-9,))}
{pumps}
.control
tran 10p {SETTLE_SPAN} 0 50p
set wr_singlescale
set wr_vecnames
wrdata hold.txt v(vctl_low) v(vctl_high)
echo bench_done = 1
.endc
.end
"""


def settle_time(time, wave):
    final = wave[-1]
    outside = np.nonzero(np.abs(wave - final) > SETTLE_BAND * final)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == len(wave) - 1:
        return float("inf")
    return time[outside[-1] + 1]


def hold(corner, code, vctl, workdir):
    result = spice.run_deck(hold_deck(corner, code, vctl), workdir, "hold")
    spice.log_cpu("hold settling", result)
    waves = result.waves("hold.txt")
    time = waves["time"] - 0.1e-9
    low = settle_time(time, waves["v(vctl_low)"])
    high = settle_time(time, waves["v(vctl_high)"])
    return dict(hold_settle_ns=max(low, high) * 1e9, hold_settle_low_ns=low * 1e9,
                hold_settle_high_ns=high * 1e9, centre_v=waves["v(vctl_low)"][-1],
                centre_error_mv=1e3 * (waves["v(vctl_low)"][-1] - waves["v(vctl_high)"][-1]))

# ----------------------------------------------------------------------------
# vctl leakage with hold released and the pumps idle
# ----------------------------------------------------------------------------


def leak_deck(corner, code, vctl):
    vdd = corner.vdd
    return f"""* vctl leakage
{common(corner, code, vctl)}
vup up 0 0
vupb upb 0 {vdd}
vhold hold 0 0
xpump up upb up upb vctl vbp vbn hold band0 band1 band2 vdd vss pump
vctl vctl 0 {vdd / 2}
rbp vbp vbp_source {VBP_OHM}
vbp vbp_source 0 {vdd / 2}
.control
foreach level {WINDOW_MARGIN} {vdd / 2} {vdd - WINDOW_MARGIN}
  alter vctl = $level
  alter vbp = $level
  op
  let leak = i(vctl)
  echo leak_at_$level = $&leak
end
echo bench_done = 1
.endc
.end
"""


def leak(corner, code, vctl, workdir):
    result = spice.run_deck(leak_deck(corner, code, vctl), workdir, "leak")
    spice.log_cpu("leakage", result)
    found = [abs(value) for key, value in result.values.items() if key.startswith("leak_at_")]
    return dict(leak_na=max(found) * 1e9)

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("BAUSEL_CORNER", "tt")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, default=BAND)
    parser.add_argument("--vctl", type=float, default=VCTL)
    args = parser.parse_args()
    workdir = spice.run_dir(f"pump/pump_{corner_name()}")
    corner = spice.bench_corner(workdir=workdir, cells=["pfd", "pump", "biasgen"])
    print(f"corner {corner.name}, band {args.band}, biasgen vctl {args.vctl:.4f} V", flush=True)

    values = dict(band=args.band)
    values.update(currents(corner, args.band, args.vctl, workdir))
    values.update(charge(corner, args.band, args.vctl, workdir, values))
    values.update(hold(corner, args.band, args.vctl, workdir))
    values.update(leak(corner, args.band, args.vctl, workdir))
    for name, value in values.items():
        print(f"{name:<24} = {value:.4g}")


if __name__ == "__main__":
    main()
