#!/usr/bin/env python3
# ============================================================================
# loop_behavioural.py    phase step on the behavioural loop at N = 20
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from bausel import measure, spice                      # noqa: E402
from bausel.loopdesign import SampledLoop, design_pumps  # noqa: E402

# ----------------------------------------------------------------------------
# Loop and placeholder oscillator
# ----------------------------------------------------------------------------
# Placeholder gains until the oscillator bench measures them. kp on vbp with
# R = 400 ohm gives G_p = -5.6 THz/A, and with kn gn on vbn the ring's
# K_VCO is -15 GHz/V. I_p R is then 92 mV at 5 GHz.

N           = 20
F_REF       = 250e6
F_OUT       = N * F_REF
C1          = 24e-12
KP          = -14e9
KN          = 2e9
GN          = -0.5
ROUT        = 400.0
K_VCO       = KP + KN * GN
G_P         = KP * ROUT
VBN0        = 0.45
CVBP        = 50e-15
CVBN        = 100e-15
TDIV        = 60e-12

STEP        = 100e-12
T_FB_FIRST  = 3e-9
T_STOP      = 400e-9
T_MAX       = 2e-12
EDGE        = 18e-12
R_SOURCE    = 100.0
COMPARED    = 40


def deck(corner, i_p, i_i, vctl0):
    # first fb edge at T_FB_FIRST, the reference STEP later
    t_ref_first = T_FB_FIRST + STEP
    phase0 = N - F_OUT * (T_FB_FIRST - TDIV)
    return f"""* loop_behavioural  N = {N} phase step
.include {corner.header}
.include {ROOT / 'spice' / 'behavioural.spice'}

* supply and reference
vsup    vdd     0       {{vdd}}
vgnd    vss     0       0
vref    ref_src vss     pulse(0 {{vdd}} {t_ref_first - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e}
+                             {0.5 / F_REF - EDGE:.6e} {1 / F_REF:.6e})
rref    ref_src ref_clk {R_SOURCE}

* loop
xpfd    ref_clk fb hold up upb dn dnb vdd vss pfd_b
xpump   up upb dn dnb vctl vbp vbn hold band0 band1 band2 vdd vss pump_b
+       ii={i_i:.6e} ip={i_p:.6e}
c1      vctl    vss     {{{C1:.3e}*cap_scale}}
xbias   vctl vbp vbn band0 band1 band2 en vdd vss biasgen_b
+       rout={ROUT} vctl0={vctl0} vbn0={VBN0} gn={GN}
xvco    vbp vbn fb vdd vss vcodiv_b
+       f0={F_OUT:.6e} kp={KP:.6e} kn={KN:.6e} vbp0={vctl0} vbn0={VBN0} ndiv={N}
+       cvbp={CVBP:.3e} cvbn={CVBN:.3e} tdiv={TDIV:.3e} phase0={phase0:.9f}

* controls
rhold   hold    vss     100
ren     en      vdd     100
rband0  band0   vdd     100
rband1  band1   vdd     100
rband2  band2   vdd     100

.ic v(vctl)={vctl0}
.options method=trap
.tran 1p {T_STOP:.6e} 0 {T_MAX:.3e}

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(ref_clk) v(fb) v(vbp) v(vctl) v(xvco.dev)
meas tran vbp_min min v(vbp)
echo bench_done = 1
.endc
.end
"""


def main():
    name = os.environ.get("SIGNOFF_CORNER") or os.environ.get("BAUSEL_CORNER", "tt")
    workdir = spice.run_dir("behav") / name
    corner = spice.bench_corner(workdir=workdir, cells=[])
    cap_scale = float(corner.params.get("cap_scale", 1.0))
    vctl0 = round(corner.vdd / 2, 4)

    # pump currents for the nominal C_1
    design = design_pumps(K_VCO, G_P, N, C1)
    loop = SampledLoop.from_circuit(K_VCO, G_P, design.i_p, design.i_i, N, C1 * cap_scale, F_REF)

    result = spice.run_deck(deck(corner, design.i_p, design.i_i, vctl0), workdir, "loop_behavioural")
    spice.log_cpu("loop_behavioural", result)
    waves = result.waves()
    t = waves["time"]

    # edges at the pfd inputs
    level = corner.vdd / 2
    ref_edges = measure.crossings(t, waves["v(ref_clk)"], level, "rise")
    fb_edges = measure.crossings(t, waves["v(fb)"], level, "rise")
    errors = measure.phase_errors(ref_edges, fb_edges)
    if abs(errors[0] + STEP) > 5e-12:
        raise measure.MeasurementError(f"first phase error {errors[0] * 1e12:.1f} ps, "
                                       f"expected {-STEP * 1e12:.0f} ps")

    # output cycles from the oscillator phase
    phase = F_OUT * ref_edges + np.interp(ref_edges, t, waves["v(xvco.dev)"])
    counts = measure.cycle_counts(phase)

    # settling counted from the step at the first reference edge
    settled, offset = measure.settling(ref_edges, errors, 10e-12, 20, counts, N)

    # sampled model over the first cycles
    model = loop.step_response(-STEP, COMPARED)
    model_error = np.max(np.abs(errors[:COMPARED] - model)) / STEP

    print(f"i_p_ua = {design.i_p * 1e6:.2f}")
    print(f"i_i_ua = {design.i_i * 1e6:.3f}")
    print(f"ip_r_mv = {design.i_p * ROUT * 1e3:.1f}")
    print(f"model_bw_mhz = {loop.bandwidth() / 1e6:.2f}")
    print(f"model_peak_db = {loop.peaking_db():.2f}")
    print(f"first_error_ps = {errors[0] * 1e12:.2f}")
    print(f"vbp_min_mv = {result.values['vbp_min'] * 1e3:.1f}")
    print(f"cycles = {len(errors)}")
    print(f"count_error = {int(np.max(np.abs(counts - N)))}")
    print(f"settled_ns = {(settled - ref_edges[0]) * 1e9:.2f}")
    print(f"offset_ps = {offset * 1e12:.3f}")
    print(f"model_error_pct = {model_error * 100:.2f}")
    print(f"cpu_s = {result.cpu_s:.1f}")

    table = np.column_stack([np.arange(COMPARED), errors[:COMPARED] * 1e12, model * 1e12])
    np.savetxt(workdir / "step_errors.txt", table, fmt=["%4d", "%10.3f", "%10.3f"],
               header="cycle  run_ps  model_ps")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError, OSError) as failure:
        print(f"loop_behavioural failed: {failure}", file=sys.stderr)
        sys.exit(1)
