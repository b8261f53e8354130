# ============================================================================
# lockrun.py             sequencer lock time around the fitted plant
# ============================================================================

import json
import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np

from bausel.plotdata import PlotDataError, TRACE_COLUMNS, lock_trace, write_json

ROOT        = Path(__file__).resolve().parents[2]
RTL         = ROOT / "rtl" / "sequencer.sv"
MODEL_DIR   = ROOT / "model"
TOPLEVEL    = "sequencer"
TIMESCALE   = ("1ps", "1ps")

SETTLE_BAND_S = 10e-12
FINAL_EDGES   = 50
SETTLED_TAIL  = 100
LOCK_CYCLES   = 1200


class LockRunError(RuntimeError):
    pass

# ----------------------------------------------------------------------------
# Lock time
# ----------------------------------------------------------------------------


def settled_time(times, errors, band=SETTLE_BAND_S, final=FINAL_EDGES, tail=SETTLED_TAIL):
    """First edge after the last excursion beyond band about the final mean.

    final edges at the end give the mean, and at least tail edges must stay
    inside the band at the end of the record, or the record is too short to
    decide.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise LockRunError("edge times and phase errors must be matching vectors")
    if times.size < max(final, tail) + 1:
        raise LockRunError(f"{times.size} edges are too few to judge settling")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise LockRunError("edge times or phase errors hold NaN or infinite values")
    if np.any(np.diff(times) <= 0):
        raise LockRunError("edge times are not increasing")
    mean = float(np.mean(errors[-final:]))
    outside = np.flatnonzero(np.abs(errors - mean) > band)
    if outside.size == 0:
        return float(times[0]), mean
    last = int(outside[-1])
    if last >= times.size - tail:
        raise LockRunError(f"phase error still leaves +-{band * 1e12:.0f} ps within the last {tail} edges")
    return float(times[last + 1]), mean


def lock_time_from(release_s, locked_s, times, errors):
    """Later of the rise of locked and the settling of the phase error, from reset release."""
    if locked_s is None or not math.isfinite(locked_s):
        raise LockRunError("locked never rose")
    settled_s, mean = settled_time(times, errors)
    return max(locked_s, settled_s) - release_s, locked_s - release_s, mean

# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------


def require_icarus():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise LockRunError(f"Icarus Verilog is missing ({', '.join(missing)} not on PATH); "
                           "install the iverilog package")


def run_cocotb(test_modules, test_dir, workdir, config, rtl=RTL, toplevel=TOPLEVEL, sources=()):
    """Compile the sequencer, run cocotb modules with config, and return each one's results.

    Each module writes MODULE.json into the folder named by BAUSEL_LOGIC_RESULTS.
    sources are compiled after the sequencer, for a toplevel that wraps it.
    """
    require_icarus()
    try:
        from cocotb_tools.runner import get_results, get_runner
    except ImportError as error:
        raise LockRunError(f"cocotb is not installed: {error}") from None
    if isinstance(test_modules, str):
        test_modules = [test_modules]
    workdir = Path(workdir).resolve()
    results_dir = workdir / "results"
    results_dir.mkdir(parents=True, exist_ok=True)
    for old in results_dir.glob("*.json"):
        old.unlink()
    config_path = workdir / "config.json"
    config_path.write_text(json.dumps(config, indent=1))

    # The runner hands its own sys.path to the simulator's Python.
    if str(MODEL_DIR) not in sys.path:
        sys.path.insert(0, str(MODEL_DIR))
    runner = get_runner("icarus")
    build_dir = workdir / "sim_build"
    try:
        runner.build(sources=[rtl, *sources], hdl_toplevel=toplevel, build_dir=build_dir,
                     timescale=TIMESCALE, always=True, log_file=workdir / "build.log")
    except (SystemExit, Exception) as error:
        raise LockRunError(f"Icarus could not build {rtl} ({error}, log: {workdir / 'build.log'})") from None
    # The runner exits when a test fails, which must not end the caller.
    try:
        xml = runner.test(test_module=list(test_modules), hdl_toplevel=toplevel, build_dir=build_dir,
                          test_dir=test_dir, results_xml=str(workdir / "results.xml"),
                          extra_env={"BAUSEL_LOGIC_CONFIG": str(config_path),
                                     "BAUSEL_LOGIC_RESULTS": str(results_dir)},
                          log_file=workdir / "sim.log", seed=1)
    except SystemExit as error:
        raise LockRunError(f"the cocotb run failed ({error}, log: {workdir / 'sim.log'})") from None
    tests, failed = get_results(xml)
    if failed:
        raise LockRunError(f"{failed} of {tests} cocotb tests failed (log: {workdir / 'sim.log'})")
    results = {}
    for module in test_modules:
        path = results_dir / f"{module.rsplit('.', 1)[-1]}.json"
        if not path.exists():
            raise LockRunError(f"{module} wrote no results (log: {workdir / 'sim.log'})")
        results[module] = json.loads(path.read_text())
    return results


def lock_time(fit, n, workdir, seed=1):
    """Lock time at N from reset, with the sequencer in Icarus around the plant."""
    config = {"fit": fit, "n": int(n), "seed": int(seed), "cycles": LOCK_CYCLES}
    results = run_cocotb("bausel.lockcase", MODEL_DIR / "bausel", workdir, config)["bausel.lockcase"]
    if "error" in results:
        raise LockRunError(results["error"])
    if results["cal_fail"]:
        raise LockRunError(f"cal_fail at N = {n} in band {results['band']}")
    if results["locked_falls"]:
        raise LockRunError(f"locked fell after lock at N = {n}")
    if results["freeze_cycles"]:
        raise LockRunError(f"freeze was asserted for {results['freeze_cycles']} cycles with the reference running")
    if results["oe_in_search"] or not results["oe_at_end"]:
        raise LockRunError(f"oe high in {results['oe_in_search']} search cycles, "
                           f"{'high' if results['oe_at_end'] else 'low'} at the end")
    total, locked, mean = lock_time_from(results["release_s"], results["locked_s"],
                                         results["edge_s"], results["error_s"])
    write_trace(Path(workdir) / "lock_trace.json", fit, n, results, total)
    return {"lock_time_ns": total * 1e9, "locked_ns": locked * 1e9, "band": results["band"],
            "cal_fail": results["cal_fail"], "final_error_ps": mean * 1e12,
            "cycles": results["cycles"], "cpu_s": results["cpu_s"]}


def write_trace(path, fit, n, results, total_s):
    """The run's per-cycle trace and phase errors, kept for the lock plot."""
    try:
        lock_trace(results.get("trace", []))
    except PlotDataError as error:
        raise LockRunError(f"lock trace at N = {n}: {error}") from None
    return write_json(path, {"n": int(n), "f_ref_hz": fit["f_ref_hz"],
                             "release_s": results["release_s"], "lock_time_ns": total_s * 1e9,
                             "columns": list(TRACE_COLUMNS), "trace": results["trace"],
                             "edge_s": results["edge_s"], "error_s": results["error_s"]})


if __name__ == "__main__":
    import argparse
    parser = argparse.ArgumentParser(description="lock time of the sequencer around a fit")
    parser.add_argument("fit")
    parser.add_argument("n", type=int, nargs="+")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "lockrun"))
    arguments = parser.parse_args()
    fit = json.loads(Path(arguments.fit).read_text())
    for n in arguments.n:
        result = lock_time(fit, n, os.path.join(arguments.workdir, f"n{n}"))
        print(f"N = {n}: lock_time_ns = {result['lock_time_ns']:.1f}, locked_ns = "
              f"{result['locked_ns']:.1f}, band {result['band']}, final error "
              f"{result['final_error_ps']:.2f} ps")
