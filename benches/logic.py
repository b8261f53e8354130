# ============================================================================
# logic.py               sequencer bench around the plant, and reset test
# ============================================================================

import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from bausel.lockrun import RTL, LockRunError, run_cocotb  # noqa: E402

CASES_DIR = ROOT / "tests" / "cases"
BENCH_DIR = ROOT / "tests" / "logic"
CORNERS   = ("tt", "ss", "ff")

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------


def cases():
    listed = [{"name": f"lock_{corner}_n{n}", "kind": "lock", "corner": corner, "n": n}
              for corner in CORNERS for n in range(10, 21, 2)]
    listed += [{"name": f"{shape}_mon_{offset}", "kind": "reach", "corner": corner, "offset": offset, **scale}
               for shape, corner, scale in (("ss_scale_0p802", "ss", {"scale": 0.802}),
                                            ("tt_top_5p25ghz", "tt", {"top_hz": 5.25e9}))
               for offset in ("m25", "0", "p25")]
    listed += [
        {"name": "target_far_out_of_range", "kind": "far", "corner": "tt"},
        {"name": "target_0p5pct_beyond_band7", "kind": "short", "corner": "tt", "margin": 0.005},
        {"name": "target_1p2pct_beyond_band7", "kind": "short", "corner": "tt", "margin": 0.012},
        {"name": "target_20pct_beyond_reach", "kind": "short", "corner": "tt", "margin": 0.20},
        {"name": "ss_band7_top_7pct_short", "kind": "scaled", "corner": "ss", "scale": 0.710},
        {"name": "ss_band7_top_3pct_short", "kind": "scaled", "corner": "ss", "scale": 0.742},
        {"name": "ss_band7_top_0p3pct_short", "kind": "scaled", "corner": "ss", "scale": 0.762},
        {"name": "band_override_short_of_target", "kind": "override_short", "corner": "tt"},
        {"name": "dip_100_cycles_after_lock", "kind": "dip_once", "corner": "tt", "delay": 100},
        {"name": "dip_250_cycles_after_lock", "kind": "dip_once", "corner": "tt", "delay": 250},
        {"name": "lost_twice_soon_after_lock", "kind": "repeat_loss", "corner": "tt"},
        {"name": "three_dips_record_cleared", "kind": "three_dips", "corner": "tt"},
        {"name": "hold_after_final_band", "kind": "release_timing", "corner": "tt"},
        {"name": "phase_ok_dropout_before_lock", "kind": "phase_dropout", "corner": "tt"},
        {"name": "target_0p5pct_beyond_band7_top_tt", "kind": "phase_short", "corner": "tt", "margin": 0.005},
        {"name": "target_0p5pct_beyond_band7_top_ss", "kind": "phase_short", "corner": "ss", "margin": 0.005},
        {"name": "ref_clk_stopped_1us_tt_n10", "kind": "ref_stopped", "corner": "tt"},
        {"name": "ref_clk_stopped_1us_ss_n10", "kind": "ref_stopped", "corner": "ss"},
        {"name": "ref_clk_stopped_1us_ff_n10", "kind": "ref_stopped", "corner": "ff"},
        {"name": "ref_clk_stopped_band_falls_short", "kind": "ref_stopped_drift", "corner": "tt"},
        {"name": "oe_through_two_searches", "kind": "oe", "corner": "tt"},
        {"name": "fb_clk_stopped", "kind": "stopped", "corner": "tt"},
        {"name": "fb_clk_twice_rate", "kind": "double", "corner": "tt"},
        {"name": "fb_edges_on_clk_edges_fb_first", "kind": "coincident", "corner": "tt", "fb_after_clk": False},
        {"name": "fb_edges_on_clk_edges_clk_first", "kind": "coincident", "corner": "tt", "fb_after_clk": True},
        {"name": "railed_1pct_short_after_lock", "kind": "rail", "corner": "tt", "n": 20},
        {"name": "railed_with_relock_off", "kind": "rail", "corner": "tt", "n": 20, "relock": False},
        {"name": "p_written_while_locked", "kind": "write_p", "corner": "tt"},
        {"name": "p_written_in_search", "kind": "write_in_search", "corner": "tt"},
        {"name": "p_in_use_written", "kind": "write_same_p", "corner": "tt"},
        {"name": "back_to_back_writes", "kind": "back_to_back", "corner": "tt"},
        {"name": "p_4_and_11_refused", "kind": "bad_p", "corner": "tt"},
        {"name": "reset_mid_search", "kind": "reset_mid_search", "corner": "tt"},
        {"name": "band_override", "kind": "override", "corner": "tt"},
    ]
    return listed


def main(arguments=None):
    parser = argparse.ArgumentParser(description="sequencer bench around the plant, and reset test")
    parser.add_argument("--rtl", default=str(RTL), help="sequencer source to run (default: the tree's own)")
    parser.add_argument("--pfd-without-latch", action="store_true",
                        help="plant pfd without its missing-reference latch, as before design review R80")
    options = parser.parse_args(arguments)
    rtl = Path(options.rtl).resolve()
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")) / "logic"
    fits = {corner: str(CASES_DIR / f"band_table_{corner}.json") for corner in CORNERS}
    missing = [path for path in fits.values() if not Path(path).exists()]
    if missing:
        print(f"logic bench: missing band tables {missing}", file=sys.stderr)
        return 1
    try:
        results = run_cocotb(["reset", "bench"], BENCH_DIR, workdir / "bench",
                             {"fits": fits, "cases": cases(), "start": "unknown",
                              "plant": {"ref_latch": not options.pfd_without_latch}}, rtl=rtl)
        zero = run_cocotb(["reset"], BENCH_DIR, workdir / "reset_zero", {"start": "zero"}, rtl=rtl,
                          toplevel="reset_top", sources=[BENCH_DIR / "reset_top.sv"])["reset"]
    except LockRunError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    # Cases
    failures = 0
    listed = results["bench"]["cases"]
    if len(listed) != len(cases()):
        print(f"logic bench: {len(listed)} of {len(cases())} cases reported", file=sys.stderr)
        return 1
    for case in listed:
        failed = [check for check in case["checks"] if not check[1]]
        failures += len(failed)
        verdict = "pass" if not failed else f"FAIL ({len(failed)} of {len(case['checks'])} checks)"
        notes = "; ".join(case["notes"])
        print(f"case {case['name']}: {verdict}, {len(case['checks'])} checks"
              + (f", {notes}" if notes else ""))
        for label, _, detail in failed:
            print(f"    failed: {label} ({detail})")

    # Reset test, from an unknown rst_n and from rst_n low at time zero
    unknown = 0
    for label, reset in (("rst_n unknown, then low", results["reset"]), ("rst_n low from time zero", zero)):
        unknown += reset["unknown_outputs"]
        print(f"reset {label}: {reset['unknown_outputs']} unknown output bits in {reset['checks']} checks")
        for line in reset["record"]:
            print(f"    unknown: {line}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cases = {len(listed)}")
    print(f"checks = {sum(len(case['checks']) for case in listed)}")
    print(f"logic_cpu_s = {usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime:.1f}")
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
