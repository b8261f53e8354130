# ============================================================================
# kick_step.py           kick at two steps and spans, for the record
# ============================================================================

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from bausel import blocks                                           # noqa: E402
from bausel.spice import ROOT, bench_corner                         # noqa: E402

CELLS = ["pump", "biasgen", "vco_cell", "div2", "divp", "buffer"]


def cut(waves, stop):
    """The waves read to stop, which is the run to stop, since a transient does not look ahead."""
    keep = waves["time"] <= stop
    return {name: values[keep] for name, values in waves.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--n", type=int, required=True)
    parser.add_argument("--step", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--cuts", type=float, nargs="*", default=())
    parser.add_argument("--no-divp", action="store_true")
    args = parser.parse_args()

    corner = bench_corner(cells=CELLS)
    table = ROOT / "tests" / "cases" / f"band_table_{corner.name}.json"
    point = json.loads(table.read_text())["operating_points"][str(args.n)]
    tag = f"_s{args.step * 1e12:g}_a{args.start * 1e9:g}_z{args.stop * 1e9:g}"
    tag += "_nodivp" if args.no_divp else ""
    waves, start, cpu = blocks.kick_pair(corner, point["band"], point["vctl_v"], args.n,
                                         step=args.step, start=args.start, tstop=args.stop,
                                         divp=not args.no_divp, tag=tag)
    print(f"kick pair at {corner.name}, N {args.n}, band {point['band']}, "
          f"vctl {point['vctl_v']} V, step {args.step * 1e12:g} ps, kick at "
          f"{args.start * 1e9:g} ns, stop {args.stop * 1e9:g} ns"
          f"{', no divp' if args.no_divp else ''}: {cpu:.1f} s cpu")
    for stop in sorted(set(args.cuts) | {args.stop}):
        response = blocks.kick_response(cut(waves["up"], stop), cut(waves["dn"], stop),
                                        start=start)
        print(f"  to {stop * 1e9:5.2f} ns: k_p {response['k_p']:.5e} cycles/C, "
              f"charge {response['charge'] * 1e15:.4f} fC, shift {response['shift']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
