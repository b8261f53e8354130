# ============================================================================
# gains_step.py          pump currents and charge kicks at two steps
# ============================================================================

import argparse
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import model                                                        # noqa: E402
from bausel import blocks, noise                                    # noqa: E402
from bausel.spice import ROOT, bench_corner                         # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("part", choices=("gains", "kicks"))
    parser.add_argument("--steps", type=float, nargs="+", default=(1e-12, 2e-12))
    args = parser.parse_args()

    corner = bench_corner(cells=model.CELLS)
    table = ROOT / "tests" / "cases" / f"band_table_{corner.name}.json"
    points = json.loads(table.read_text())["operating_points"]

    if args.part == "gains":
        for n in (10, 20):
            point = points[str(n)]
            for step in args.steps:
                gains = blocks.loop_gains(corner, point["band"], point["vctl_v"], p_code=n // 2,
                                          step=step)
                print(f"N {n}, step {step * 1e12:g} ps: I_D {gains['tail'] * 1e6:.4f} uA, "
                      f"I_i {gains['i_int'] * 1e6:.4f} uA, I_p {gains['i_prop'] * 1e6:.4f} uA, "
                      f"R {gains['r_vbp']:.1f} ohm", flush=True)
        return 0

    point = points["20"]
    bias = model.oscillator_gain(corner, point["band"], point["vctl_v"], "kvco_n20")
    for step in args.steps:
        kicked = model.kick_run(corner, point["band"], bias, bias["freq"], step=step)
        rms = math.sqrt(noise.periodic_mean(kicked["phases"], kicked["isf"] ** 2))
        print(f"charge kicks, step {step * 1e12:g} ps: {kicked['f'] / 1e9:.5f} GHz, "
              f"df/dvbp {kicked['gains']['k_vbp'] / 1e9:.4f} GHz/V, "
              f"df/dvbn {kicked['gains']['k_vbn'] / 1e9:.4f} GHz/V, ISF rms {rms:.5e} rad/C, "
              f"{kicked['cpu']:.1f} s cpu", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
