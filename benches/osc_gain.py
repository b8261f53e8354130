# ============================================================================
# osc_gain.py            oscillator gains at 5 GHz for the loop design
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import osc  # noqa: E402
from bausel import measure, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

TARGET       = 5.0e9
TOLERANCE    = 0.002
MAX_TRIES    = 6
VCTL_STEP    = 0.010
INJECT       = 10e-6
Y_RATIO      = 4
START_AT     = 0.2e-9
START_STOP   = 40e-9
START_STEP   = 4e-12
LOGIC_EDGE   = 20e-12
SETTLED_MV   = 5e-3


def point(corner, name, band, vctl, extra=""):
    return osc.measure_point(corner, name, band, vctl, TARGET, extra)

# ----------------------------------------------------------------------------
# Band and vctl for the target
# ----------------------------------------------------------------------------


def pick_band(corner, middle):
    """Band whose window middle is nearest the target, from bands 0 and 7 and a check."""
    f0 = point(corner, "mid_b0", 0, middle)["f"]
    f7 = point(corner, "mid_b7", 7, middle)["f"]
    band = int(np.clip(round(7 * (TARGET - f0) / (f7 - f0)), 0, 7))
    return band


def find_vctl(corner, band, low, high):
    """vctl giving the target, by secant steps on log f; f falls as vctl rises."""
    tries = [(v, point(corner, f"find_{index}", band, v)["f"])
             for index, v in enumerate((low + 0.3 * (high - low), low + 0.7 * (high - low)))]
    for index in range(2, MAX_TRIES + 2):
        (v1, f1), (v2, f2) = tries[-2], tries[-1]
        if abs(f2 / TARGET - 1) < TOLERANCE:
            return v2, f2
        slope = (np.log(f2) - np.log(f1)) / (v2 - v1)
        v = float(np.clip(v2 + (np.log(TARGET) - np.log(f2)) / slope, low, high))
        tries.append((v, point(corner, f"find_{index}", band, v)["f"]))
    v, f = tries[-1]
    if abs(f / TARGET - 1) >= TOLERANCE:
        raise spice.SimulationError(f"band {band}: no vctl within the window gives "
                                    f"{TARGET / 1e9:.2f} GHz, last {f / 1e9:.4f} GHz at {v:.4f} V")
    return v, f

# ----------------------------------------------------------------------------
# Start-up from the disabled state
# ----------------------------------------------------------------------------


def startup(corner, band, vctl):
    """Time from the rise of en until vbn is within SETTLED_MV of its final value and the ring runs.

    No kick is applied, so the ring has to start from the bias alone.
    """
    vdd = corner.vdd
    enable = (f"ven src_en 0 pwl(0 0 {START_AT} 0 {START_AT + LOGIC_EDGE} {vdd})\n"
              f"ren src_en en {osc.LOGIC_OHM}\n")
    workdir = spice.run_dir(f"osc/{corner.name}/gain_start")
    result, step = spice.run_retrying(
        lambda step: osc.deck(corner, band, vctl, step, START_STOP, enable=enable, kick=False),
        workdir, "start", START_STEP)
    spice.log_cpu("start", result, steps=int(START_STOP / step))
    t, outp, outn, vbn = measure.read_waves(workdir / "waves.txt",
                                             ["time", "v(outp)", "v(outn)", "v(vbn)"])
    final = np.mean(vbn[t > START_STOP - 2e-9])
    away = np.flatnonzero(np.abs(vbn - final) > SETTLED_MV)
    settled = t[away[-1] + 1] if away.size else t[0]
    edges = measure.crossings(t, outp - outn, 0.0, "rise")
    running = edges[edges > settled]
    if running.size < 3:
        raise spice.SimulationError(f"no oscillation after the bias settled at {settled:.3e} s, "
                                    f"see {workdir}")
    return settled - START_AT, running[0] - START_AT, result.cpu_s


def main():
    local = os.environ.get("BAUSEL_CORNER", "tt")
    corner = spice.bench_corner(workdir=spice.run_dir(f"osc/{local}"), cells=osc.CELLS)
    low, high = osc.window(corner.vdd)

    band = pick_band(corner, (low + high) / 2)
    vctl, f = find_vctl(corner, band, low, high)
    at = point(corner, "at", band, vctl)

    # K_VCO
    up = point(corner, "vctl_up", band, vctl + VCTL_STEP)
    down = point(corner, "vctl_down", band, vctl - VCTL_STEP)
    kvco = (up["f"] - down["f"]) / (2 * VCTL_STEP)

    # Proportional path, current into vbp
    probe = ("iinj_p 0 vbp dc {0}\n")
    push = point(corner, "inject_in", band, vctl, probe.format(INJECT))
    pull = point(corner, "inject_out", band, vctl, probe.format(-INJECT))
    gain_p = (push["f"] - pull["f"]) / (2 * INJECT)
    resistance = (push["vbp"] - pull["vbp"]) / (2 * INJECT)
    df_dvbp = (push["f"] - pull["f"]) / (push["vbp"] - pull["vbp"])
    vbn_shift = push["vbn"] - pull["vbn"]

    # Stage current and load gm
    i_d = at["ring_w"] / corner.vdd / 4
    gm = Y_RATIO / resistance

    settled, first_edge, start_cpu = startup(corner, 0, high)

    print(f"gain_band = {band}")
    print(f"vctl_5g_v = {vctl:.4f}")
    print(f"f_at_vctl_ghz = {at['f'] / 1e9:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.3f}")
    print(f"kvco_per_v = {kvco / at['f']:.3f}")
    print(f"gp_ghz_per_ma = {gain_p * 1e-12:.4f}")
    print(f"r_vbp_ohm = {resistance:.1f}")
    print(f"df_dvbp_ghz_per_v = {df_dvbp / 1e9:.3f}")
    print(f"vbn_shift_mv = {1e3 * vbn_shift:.3f}")
    print(f"id_ma = {1e3 * i_d:.4f}")
    print(f"gm_ms = {1e3 * gm:.3f}")
    print(f"vbp_v = {at['vbp']:.4f}")
    print(f"vbn_v = {at['vbn']:.4f}")
    print(f"ring_mw = {1e3 * at['ring_w']:.3f}")
    print(f"bias_mw = {1e3 * at['bias_w']:.3f}")
    print(f"power_mw = {1e3 * (at['ring_w'] + at['bias_w']):.3f}")
    print(f"startup_bias_ns = {1e9 * settled:.2f}")
    print(f"startup_first_edge_ns = {1e9 * first_edge:.2f}")
    print(f"start_cpu_s = {start_cpu:.1f}")


if __name__ == "__main__":
    main()
