# ============================================================================
# spe_sources.py         static phase error of one seed by device group
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import spe  # noqa: E402
from bausel import blocks, measure, mismatch, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Device groups
# ----------------------------------------------------------------------------
# Each group is a cell and a pattern on the device names as netlisted.

GROUPS = {
    "every device":                     "pfd,pump,biasgen",
    "none":                             "",
    "pfd":                              "pfd",
    "biasgen":                          "biasgen",
    "pump":                             "pump",
    "pump_int trim amplifier":          r"pump:^nmn1[56]|^nmp1[67]|^nmn17",
    "pump_int tails and mirrors":       r"pump:^nmn1[12]|^nmp1[123]|^nmp25|^nmn9$",
    "band legs and reference mirror":   r"pump:^nmn[1-8][a-d]?$|^nmp1[ab]$",
    "pump_int output switches":         r"pump:^nm[np]1[3-5]$",
    "pump_prop and its preset":         r"pump:^nm[np][34]\d",
}

DRAW = re.compile(r"(agauss\(0, [^,]+, 1\))")


def kept(cell, device, keep):
    for item in filter(None, keep.split(",")):
        name, _, pattern = item.partition(":")
        if cell == name and (not pattern or re.search(pattern, device)):
            return True
    return False


def zero_draws(netlist, keep):
    """Mismatched netlist text with every draw outside keep multiplied by zero.

    A zeroed draw is still taken, so every kept device draws what it draws
    with all devices mismatched.
    """
    cell, lines, zeroed = None, [], 0
    for line in netlist.splitlines():
        start = re.match(r"^\.subckt\s+(\S+)", line, re.I)
        if start:
            cell = start.group(1).lower()
        if re.match(r"^N", line, re.I) and not kept(cell, line.split()[0].lower(), keep):
            line, count = DRAW.subn(r"\1*0", line)
            if count != 1:
                raise measure.MeasurementError(f"no single draw on {line.split()[0]}")
            zeroed += 1
        lines.append(line)
    return "\n".join(lines) + "\n", zeroed

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(description="static phase error of one seed by device group")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--n", type=int, required=True)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctl", type=float, required=True)
    parser.add_argument("--kp", type=float, required=True, help="k_p in cycles/C")
    parser.add_argument("--loads", type=float, nargs=2, required=True, metavar=("VBP", "VBN"),
                        help="ring gate loads in F")
    args = parser.parse_args(argv)

    corner = spice.bench_corner(cells=spe.CELLS)
    text, devices = mismatch.with_mismatch(corner.netlist.read_text())
    point = dict(band=args.band, vctl=args.vctl, n=args.n)
    print(f"corner {corner.name}, seed {args.seed}, N {args.n}, band {args.band}, "
          f"vctl {args.vctl:.5f} V, k_p {args.kp:.4e} cycles/C, {devices} FinFETs")
    print(f"{'draws kept':34s}  Q_0 aC   skew ps  error ps")
    for label, keep in GROUPS.items():
        tag = re.sub(r"[^a-z0-9]+", "_", label)
        zeroed, count = zero_draws(text, keep)
        netlist = blocks.run_dir(f"sources_{tag}") / "cells.spice"
        netlist.write_text(zeroed)
        row = spe.spe_run(corner, netlist, args.seed, point, tuple(args.loads), args.kp,
                          spe.COARSE_STEP, spe.FINE_STEP)
        print(f"{label:34s} {row['q_int'] * 1e18:+7.1f} {row['skew'] * 1e12:+9.2f} "
              f"{row['error'] * 1e12:+9.2f}   ({count} draws zeroed)", flush=True)
    return 0


if __name__ == "__main__":
    try:
        code = main()
    except (spice.SimulationError, measure.MeasurementError, mismatch.MismatchError) as failure:
        print(f"spe_sources failed: {failure}", file=sys.stderr)
        code = 1
    sys.exit(code)
