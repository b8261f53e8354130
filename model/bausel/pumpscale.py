# ============================================================================
# pumpscale.py           pump current scaling on the corner fits
# ============================================================================

import argparse
import copy
import json
import math
import os
import tomllib
from pathlib import Path

from .phase import LoopModel

ROOT         = Path(__file__).resolve().parents[2]
LIMITS       = ROOT / "signoff" / "bausel.limits.toml"
FIT_MARK     = "corner fit:"
LOOP_N       = (10, 20)
LOCK_N       = (10, 12, 14, 16, 18, 20)
ROWS         = {"bw_n10_mhz": "bandwidth", "bw_n20_mhz": "bandwidth",
                "peak_n10_db": "peaking", "peak_n20_db": "peaking"}
SCALED_KEYS  = {"int": ("i_int_a", "i_int_by_n_a"), "prop": ("i_prop_a", "i_prop_by_n_a")}


class PumpScaleError(ValueError):
    pass

# ----------------------------------------------------------------------------
# Fits and limits
# ----------------------------------------------------------------------------


def read_fit(path):
    """A corner fit from a JSON file, or from the last 'corner fit:' line of a model bench log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PumpScaleError(f"cannot read {path}: {error}") from None
    # a fit's own run field may quote the mark
    if not text.lstrip().startswith("{"):
        lines = [line for line in text.splitlines() if line.startswith(FIT_MARK)]
        if not lines:
            raise PumpScaleError(f"{path} holds no '{FIT_MARK}' line")
        text = lines[-1].split(FIT_MARK, 1)[1]
    try:
        fit = json.loads(text)
    except json.JSONDecodeError as error:
        raise PumpScaleError(f"{path}: the fit is not valid JSON ({error})") from None
    if not isinstance(fit, dict) or "corner" not in fit:
        raise PumpScaleError(f"{path}: the fit names no corner")
    return fit


def row_limits(path=LIMITS):
    """(min, max) of each loop row, by the model bench's figure name."""
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise PumpScaleError(f"cannot read the loop rows from {path}: {error}") from None
    limits = {}
    for row in rows:
        figure = row.get("figure", "").removeprefix("model.")
        if figure in ROWS:
            limits[figure] = (row.get("min"), row.get("max"))
    missing = sorted(set(ROWS) - set(limits))
    if missing:
        raise PumpScaleError(f"{path} has no row for {', '.join(missing)}")
    return limits

# ----------------------------------------------------------------------------
# Scaling
# ----------------------------------------------------------------------------
# Both pump currents are mirrored from the selected band's tail, so a change
# of a pump's mirror ratio scales its current by the same factor at every N
# and corner. k_p, K_VCO and R stay as measured.


def scaled_fit(fit, int_scale=1.0, prop_scale=1.0):
    """A copy of fit with I_i and I_p scaled, at every N."""
    scales = {"int": int_scale, "prop": prop_scale}
    scaled = copy.deepcopy(fit)
    for pump, (single, by_n) in SCALED_KEYS.items():
        scale = scales[pump]
        if isinstance(scale, bool) or not isinstance(scale, (int, float)) or not (
                math.isfinite(scale) and scale > 0):
            raise PumpScaleError(f"the {pump} scale must be positive and finite, got {scale!r}")
        if single not in scaled:
            raise PumpScaleError(f"the fit has no {single}")
        scaled[single] = float(scaled[single]) * scale
        for n, value in scaled.get(by_n, {}).items():
            scaled[by_n][n] = float(value) * scale
    scaled["pump_scale"] = {"int": int_scale, "prop": prop_scale}
    return scaled


def loop_rows(fit):
    """Bandwidth (MHz) and peaking (dB) of the sampled model at N = 10 and 20."""
    rows = {}
    for n in LOOP_N:
        model = LoopModel.from_fit(fit, n)
        rows[f"bw_n{n}_mhz"] = model.bandwidth_hz() / 1e6
        rows[f"peak_n{n}_db"] = model.peaking_db()
    return rows


def margin(rows, limits):
    """Smallest share of a limit left by any row, and that row. Negative when a row misses."""
    worst = None
    for name, value in rows.items():
        low, high = limits[name]
        shares = []
        if low is not None:
            shares.append((value - low) / abs(low))
        if high is not None:
            shares.append((high - value) / abs(high))
        if not shares:
            raise PumpScaleError(f"row {name} has no limit")
        share = min(shares)
        if worst is None or share < worst[0]:
            worst = (share, name)
    if worst is None:
        raise PumpScaleError("no rows to judge")
    return worst


def lock_times(fit, workdir, n_values=LOCK_N):
    """lockrun at each N, in ns. A run that raises stops the study."""
    from . import lockrun
    times = {}
    for n in n_values:
        outcome = lockrun.lock_time(fit, n, os.path.join(workdir, f"n{n}"), seed=1)
        times[n] = (outcome["lock_time_ns"], outcome["band"])
    return times

# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop rows and lock time with scaled pump currents")
    parser.add_argument("fits", nargs="+", help="fit JSON files or model bench logs")
    parser.add_argument("--int", dest="int_scale", type=float, nargs="+", default=[1.0])
    parser.add_argument("--prop", dest="prop_scale", type=float, nargs="+", default=[1.0])
    parser.add_argument("--lock", action="store_true", help="run lockrun at N = 10 to 20")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "pumpscale"))
    args = parser.parse_args(argv)

    limits = row_limits()
    fits = [read_fit(path) for path in args.fits]
    for int_scale in args.int_scale:
        for prop_scale in args.prop_scale:
            worst = None
            for fit in fits:
                scaled = scaled_fit(fit, int_scale, prop_scale)
                rows = loop_rows(scaled)
                share, name = margin(rows, limits)
                if worst is None or share < worst[0]:
                    worst = (share, f"{fit['corner']} {name}")
                line = " ".join(f"{key} {value:6.2f}" for key, value in rows.items())
                if args.lock:
                    workdir = os.path.join(args.workdir, f"{fit['corner']}_{int_scale}_{prop_scale}")
                    times = lock_times(scaled, workdir)
                    line += " lock " + " ".join(f"{n}:{ns:.0f}" for n, (ns, _) in times.items())
                    line += f" worst {max(ns for ns, _ in times.values()):.0f}"
                print(f"int {int_scale:.3f} prop {prop_scale:.3f} {fit['corner']}: {line}", flush=True)
            print(f"int {int_scale:.3f} prop {prop_scale:.3f}: smallest margin "
                  f"{worst[0] * 100:.1f} % ({worst[1]})", flush=True)


if __name__ == "__main__":
    main()
