# ============================================================================
# tuning.py              frequency against vctl in every band
# ============================================================================

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import osc  # noqa: E402
from bausel import measure, plotdata, spice  # noqa: E402

POINTS     = 5
FIRST_STEP = 0.8        # f of a band's second point over its first, a guess only


def guess(frequency, band, index):
    """Expected frequency of one point from the points already run.

    A higher band repeats the band below it, scaled by the ratio of their
    first points. The guess only plans the run, which osc.measure_point
    repeats when it was wrong.
    """
    if index == 0:
        if band == 0:
            return osc.FAST_GUESS[0]
        if band == 1:
            return frequency[(0, 0)] * 1.25
        return frequency[(band - 1, 0)] ** 2 / frequency[(band - 2, 0)]
    if band > 0:
        return frequency[(band - 1, index)] * frequency[(band, 0)] / frequency[(band - 1, 0)]
    if index == 1:
        return frequency[(band, 0)] * FIRST_STEP
    return max(2 * frequency[(band, index - 1)] - frequency[(band, index - 2)],
               0.5 * frequency[(band, index - 1)])


def main():
    if len(sys.argv) != 2:
        print("usage: tuning.py POINTS_CSV", file=sys.stderr)
        return 2
    local = os.environ.get("BAUSEL_CORNER", "tt")
    corner = spice.bench_corner(workdir=spice.run_dir(f"tuning/{local}"), cells=osc.CELLS)
    levels = np.linspace(*osc.window(corner.vdd), POINTS)
    commit = plotdata.source_commit()

    frequency, points = {}, []
    for band in osc.BANDS:
        for index, vctl in enumerate(levels):
            result = osc.measure_point(corner, f"tune_b{band}_{index}", band, vctl,
                                       guess(frequency, band, index))
            frequency[(band, index)] = result["f"]
            points.append((band, vctl, result["f"]))
            print(f"band {band} at {vctl:.4f} V: {result['f'] / 1e9:.4f} GHz", flush=True)

    path = plotdata.write_tuning(sys.argv[1], corner.name, commit, corner.vdd, points)
    fmin, fmax = plotdata.band_ends(plotdata.read_tuning(path)["bands"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"points: {path}, commit {commit}")
    print(f"tuning_fmin_ghz = {fmin / 1e9:.4f}")
    print(f"tuning_fmax_ghz = {fmax / 1e9:.4f}")
    print(f"tuning_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, plotdata.PlotDataError) as failure:
        print(f"tuning bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
