# ============================================================================
# osc_centre.py          band centres and the search's band pick
# ============================================================================

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import osc  # noqa: E402
from bausel import cornerfit, measure, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

TARGETS      = (2.5e9, 5.0e9)
CENTRE_GUESS = {0: 1.8e9, 7: 5.6e9}


def sequencer_pick(centres, target):
    """Band the sequencer's search picks from the measured band centres."""
    centres = np.asarray(centres, dtype=float)
    if centres.ndim != 1 or centres.size != len(osc.BANDS):
        raise measure.MeasurementError(f"needs {len(osc.BANDS)} band centres, got {centres.shape}")
    if not np.all(np.isfinite(centres)) or np.any(centres <= 0):
        raise measure.MeasurementError("every band centre must be finite and positive")
    if np.any(np.diff(centres) <= 0):
        raise measure.MeasurementError("band centres must rise with the band")
    if not (np.isfinite(target) and target > 0):
        raise measure.MeasurementError(f"target must be finite and positive, got {target}")
    return cornerfit.search_band(list(centres), target)


def main():
    local = os.environ.get("BAUSEL_CORNER", "tt")
    corner = spice.bench_corner(workdir=spice.run_dir(f"osc_centre/{local}"), cells=osc.CELLS)
    middle = sum(osc.window(corner.vdd)) / 2
    jobs = max(1, min(int(os.environ.get("BAUSEL_JOBS", "1")), 2))
    centres = {}

    def run(guesses):
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {band: pool.submit(osc.measure_point, corner, f"mid_b{band}", band,
                                         middle, guess)
                       for band, guess in guesses.items()}
            centres.update({band: future.result()["f"] for band, future in futures.items()})

    # outer bands first, the rest on a line between them
    first, last = osc.BANDS[0], osc.BANDS[-1]
    run(CENTRE_GUESS)
    run({band: centres[first] + (centres[last] - centres[first]) * (band - first) / (last - first)
         for band in osc.BANDS[1:-1]})

    ordered = [centres[band] for band in osc.BANDS]
    print(f"vctl_centre_v = {middle:.4f}")
    for band, frequency in zip(osc.BANDS, ordered):
        print(f"band_{band}_centre_ghz = {frequency / 1e9:.4f}")
    for target in TARGETS:
        print(f"band_for_{target / 1e9:g}_ghz = {sequencer_pick(ordered, target)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"osc_centre_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
