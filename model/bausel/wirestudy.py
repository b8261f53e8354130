# ============================================================================
# wirestudy.py           wire-load study table from signoff runs
# ============================================================================

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .docblock import fill, replace_between

BENCHES     = ("osc", "startup", "spe", "duty", "model", "loop")
CORNERS     = ("tt", "ss", "ff")
BASE_LOAD   = "0.15"
DOUBLE_LOAD = "0.30"
LOADS       = (BASE_LOAD, DOUBLE_LOAD)
BEGIN       = "<!-- wire-study table begin -->"
END         = "<!-- wire-study table end -->"
GENERATOR   = "model/bausel/wirestudy.py (make wire-study)"
WIDTH       = 106


class StudyError(Exception):
    """A run folder, values file or log that cannot be read as expected."""

# ============================================================================
# Limits and values
# ============================================================================


@dataclass
class Limit:
    row: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    corners: tuple
    stretch: bool

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.high is not None:
            return f"at most {self.high:g}{unit}"
        return f"at least {self.low:g}{unit}"


def read_limits(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    names = tuple(corner["name"] for corner in data.get("corner", []))
    if not names:
        raise StudyError(f"{path}: no corners")
    limits = []
    for spec in data.get("spec", []):
        low, high = spec.get("min"), spec.get("max")
        if low is None and high is None:
            raise StudyError(f"{path}: row {spec.get('name')} has no limit")
        limits.append(Limit(row=spec["name"], figure=spec["figure"],
                            low=None if low is None else float(low),
                            high=None if high is None else float(high),
                            unit=spec.get("unit", ""),
                            corners=tuple(spec.get("corners", names)),
                            stretch=bool(spec.get("stretch", False))))
    return limits


def read_values(path, corners=CORNERS, cwire=None):
    """Figures of one run's spec/values.csv, keyed by (row, corner).

    With cwire given, every line must name that wire load in its where field
    (signoff writes "tt cwire=3e-16" under --at), so a run filed under the
    wrong load fails.
    """
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise StudyError(f"{path}: header is not row,where,value")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) < 3:
            raise StudyError(f"{path}:{number}: too few fields")
        row, where, text = line[:3]
        if not row:
            raise StudyError(f"{path}:{number}: no row name")
        corner = where.split()[0] if where.split() else ""
        if corner not in corners:
            raise StudyError(f"{path}:{number}: unknown corner in '{where}'")
        if cwire is not None:
            found = re.findall(r"\bcwire=(\S+)", where)
            try:
                named = [float(text) for text in found]
            except ValueError:
                named = []
            if len(named) != 1 or not math.isclose(named[0], cwire, rel_tol=1e-6):
                raise StudyError(f"{path}:{number}: '{where}' is not a run at cwire = {cwire:g} F")
        # signoff leaves the value empty for a figure the bench did not print
        if text == "":
            values[row, corner] = None
            continue
        try:
            value = float(text)
        except ValueError:
            raise StudyError(f"{path}:{number}: value '{text}' is not a number") from None
        if not math.isfinite(value):
            raise StudyError(f"{path}:{number}: value '{text}' is not finite")
        values[row, corner] = value
    if not values:
        raise StudyError(f"{path}: no figures")
    return values


def margin(limit, value):
    """Distance inside the limit, as a share of the limit; negative when broken.

    A two-sided row takes the nearer side. A limit of zero has no share, so
    the margin is returned in the row's own unit with share False.
    """
    sides = []
    if limit.high is not None:
        sides.append((limit.high - value, limit.high))
    if limit.low is not None:
        sides.append((value - limit.low, limit.low))
    distance, bound = min(sides)
    if bound == 0:
        return distance, False
    return distance / abs(bound), True

# ============================================================================
# Command logs
# ============================================================================

CPU_PATTERNS = {
    "osc":     (r"^osc_cpu_s = ([0-9.]+)$", 1.0),
    "startup": (r"^cpu startup bench: ([0-9.]+) s", 1.0),
    "model":   (r"^cpu model bench: ([0-9.]+) s", 1.0),
    "loop":    (r"^cpu_total_min = ([0-9.]+)$", 60.0),
    "spe":     (r"^cpu spe bench: ([0-9.]+) s", 1.0),
    "duty":    (r"^duty_cpu_s = ([0-9.]+)$", 1.0),
}


def command_log(folder, bench, corner):
    """The bench's log; signoff names the folder tt, or tt_cwire_3e-16 under --at."""
    runs = Path(folder) / "spec" / bench
    found = [path for path in runs.glob(f"{corner}*/command.log")
             if path.parent.name == corner or path.parent.name.startswith(corner + "_")]
    if len(found) != 1:
        raise StudyError(f"{runs}: {len(found)} command logs for {corner}, expected one")
    return found[0]


def cpu_seconds(bench, text):
    pattern, scale = CPU_PATTERNS[bench]
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise StudyError(f"{bench} log: {len(found)} CPU time lines, expected one")
    return float(found[0]) * scale


def fit_gains(text):
    """K_VCO (Hz/V) and k_p (cycles/C) at N = 10 and 20 from the model bench's fit line."""
    lines = [line for line in text.splitlines() if line.startswith("corner fit: ")]
    if len(lines) != 1:
        raise StudyError(f"model log: {len(lines)} fit lines, expected one")
    try:
        fit = json.loads(lines[0][len("corner fit: "):])
        return {n: (float(fit["k_vco_hz_per_v"][str(n)]), float(fit["k_p_cycles_per_c"][str(n)]))
                for n in (10, 20)}
    except (ValueError, KeyError, TypeError) as error:
        raise StudyError(f"model log: fit line unreadable ({error})") from None


def loop_gains(text):
    """K_VCO (Hz/V) and the kick's k_p (cycles/C) at N = 20 from the loop bench's log."""
    kvco = re.findall(r"^K_VCO (-?[0-9.]+) GHz/V", text, flags=re.MULTILINE)
    kick = re.findall(r"^k_p_kick = (-?[0-9.eE+-]+)$", text, flags=re.MULTILINE)
    if len(kvco) != 1 or len(kick) != 1:
        raise StudyError(f"loop log: {len(kvco)} K_VCO and {len(kick)} k_p_kick lines, expected one each")
    return float(kvco[0]) * 1e9, float(kick[0])

# ============================================================================
# Study
# ============================================================================


@dataclass
class Run:
    bench: str
    corner: str
    load: str
    values: dict | None = None
    log: str | None = None
    cpu_s: float | None = None


@dataclass
class Study:
    limits: list
    corners: tuple = CORNERS
    runs: dict = field(default_factory=dict)
    missing: list = field(default_factory=list)

    def value(self, limit, corner, load):
        run = self.runs[limit.bench, corner, load]
        if run.values is None:
            return None
        return run.values.get((limit.row, corner))


def load_study(root, limits, benches=BENCHES, corners=CORNERS):
    study = Study(limits=[limit for limit in limits if limit.bench in benches], corners=tuple(corners))
    for load in LOADS:
        for bench in benches:
            for corner in corners:
                run = Run(bench, corner, load)
                study.runs[bench, corner, load] = run
                name = f"{load} fF {bench} at {corner}"
                folder = Path(root) / f"{load}fF" / f"{bench}_{corner}"
                failed = folder.parent / f"{folder.name}.failed.log"
                if failed.is_file() and not (folder / "spec" / "values.csv").is_file():
                    study.missing.append(f"{name}: the run left no figures, see {failed}")
                    continue
                if not folder.is_dir():
                    study.missing.append(f"{name}: no run folder {folder}")
                    continue
                try:
                    run.values = read_values(folder / "spec" / "values.csv", corners, float(load) * 1e-15)
                except StudyError as error:
                    study.missing.append(f"{name}: {error}")
                try:
                    run.log = command_log(folder, bench, corner).read_text(errors="replace")
                except StudyError as error:
                    study.missing.append(f"{name}: {error}")
                    continue
                try:
                    run.cpu_s = cpu_seconds(bench, run.log)
                except StudyError as error:
                    study.missing.append(f"{name}: {error}")

    for limit in study.limits:
        for corner in study.corners:
            if corner not in limit.corners:
                continue
            for load in LOADS:
                run = study.runs[limit.bench, corner, load]
                if run.values is not None and run.values.get((limit.row, corner)) is None:
                    study.missing.append(f"{load} fF {limit.bench} at {corner}: no figure for row {limit.row}")
    return study

# ============================================================================
# Tables
# ============================================================================


def number(value, digits=4):
    return "missing" if value is None else f"{value:.{digits}g}"


def share_text(limit, value):
    if value is None:
        return "missing"
    distance, is_share = margin(limit, value)
    if is_share:
        return f"{100 * distance:+.1f} %"
    unit = f" {limit.unit}" if limit.unit else ""
    return f"{distance:+g}{unit}"


def status(limit, value):
    if value is None:
        return "missing"
    if margin(limit, value)[0] >= 0:
        return "met"
    return "missed (stretch)" if limit.stretch else "broken"


def rows_table(study):
    lines = ["| Row | Corner | Limit | 0.15 fF | 0.30 fF | Margin at 0.15 fF | Margin at 0.30 fF | Status at 0.30 fF |",
             "|---|---|---|---|---|---|---|---|"]
    for limit in study.limits:
        for corner in (corner for corner in study.corners if corner in limit.corners):
            base = study.value(limit, corner, BASE_LOAD)
            double = study.value(limit, corner, DOUBLE_LOAD)
            lines.append(f"| {limit.row} | {corner} | {limit.text()} | {number(base)} | {number(double)} "
                         f"| {share_text(limit, base)} | {share_text(limit, double)} | {status(limit, double)} |")
    return lines


def drop(base, double):
    if base is None or double is None:
        return None
    return 100 * (base - double) / base


def percent(value):
    return "missing" if value is None else f"{value:+.1f} %"


def ring_table(study):
    lines = ["| Corner | range_low at 0.15, 0.30 fF | range_high at 0.15, 0.30 fF | Drop of range_low | "
             "Drop of range_high | range_high margin at 0.15 fF | range_low margin at 0.15 fF |",
             "|---|---|---|---|---|---|---|"]
    limits = {limit.row: limit for limit in study.limits}
    if "osc" not in {limit.bench for limit in study.limits}:
        return lines
    low, high = limits["range_low"], limits["range_high"]
    for corner in study.corners:
        lows = [study.value(low, corner, load) for load in LOADS]
        highs = [study.value(high, corner, load) for load in LOADS]
        lines.append(f"| {corner} | {number(lows[0])}, {number(lows[1])} GHz | {number(highs[0])}, "
                     f"{number(highs[1])} GHz | {percent(drop(*lows))} | {percent(drop(*highs))} "
                     f"| {share_text(high, highs[0])} | {share_text(low, lows[0])} |")
    return lines


def gains(study, bench, corner, load, reader):
    run = study.runs[bench, corner, load]
    if run.log is None:
        return None
    try:
        return reader(run.log)
    except StudyError as error:
        study.missing.append(f"{load} fF {bench} at {corner}: {error}")
        return None


def change(base, double):
    if base is None or double is None:
        return "missing"
    return f"{100 * (double - base) / base:+.1f} %"


def gains_table(study):
    lines = ["| Corner | Source | K_VCO at 0.15, 0.30 fF (GHz/V) | Change | k_p at 0.15, 0.30 fF (1e13 /C) | Change |",
             "|---|---|---|---|---|---|"]
    benches = {bench for bench, _, _ in study.runs}
    for corner in study.corners:
        if "model" in benches:
            fits = [gains(study, "model", corner, load, fit_gains) for load in LOADS]
            for n in (10, 20):
                pairs = [None if fit is None else fit[n] for fit in fits]
                lines.append(gains_line(corner, f"model bench fit, N = {n}", pairs))
        if "loop" in benches:
            pairs = [gains(study, "loop", corner, load, loop_gains) for load in LOADS]
            lines.append(gains_line(corner, "loop bench, N = 20 (kick)", pairs))
    return lines


def gains_line(corner, source, pairs):
    kvco = [None if pair is None else pair[0] / 1e9 for pair in pairs]
    kick = [None if pair is None else pair[1] / 1e13 for pair in pairs]
    return (f"| {corner} | {source} | {number(kvco[0])}, {number(kvco[1])} | {change(*kvco)} "
            f"| {number(kick[0])}, {number(kick[1])} | {change(*kick)} |")


def cpu_table(study):
    lines = ["| Bench | Corner | CPU-minutes at 0.15 fF | CPU-minutes at 0.30 fF |", "|---|---|---|---|"]
    totals = dict.fromkeys(LOADS, 0.0)
    for bench in dict.fromkeys(bench for bench, _, _ in study.runs):
        for corner in study.corners:
            minutes = []
            for load in LOADS:
                run = study.runs[bench, corner, load]
                minutes.append(None if run.cpu_s is None else run.cpu_s / 60)
                totals[load] += (run.cpu_s or 0.0) / 60
            if any(value is not None for value in minutes):
                lines.append(f"| {bench} | {corner} | {number(minutes[0], 3)} | {number(minutes[1], 3)} |")
    lines.append(f"| total logged | | {totals[BASE_LOAD]:.1f} | {totals[DOUBLE_LOAD]:.1f} |")
    return lines


def render(study):
    parts = [BEGIN,
             f"The part between these markers is generated by {GENERATOR} from the runs under "
             "build/wire and the limits in signoff/bausel.limits.toml. It is not edited by hand.",
             "",
             "Each row's figure at the locked 0.15 fF and with every wire load doubled to 0.30 fF "
             "follows in this table. The margin is the distance inside the limit as a share of it, "
             "negative where the row is broken.",
             "", *rows_table(study), "",
             "The ring's frequency drop with doubled wires, against the range margin at 0.15 fF, "
             "follows in this table (osc bench).",
             "", *ring_table(study), "",
             "The loop gains measured at both loads follow in this table.",
             "", *gains_table(study), "",
             "The CPU time that each run logged follows in this table.",
             "", *cpu_table(study), ""]
    if study.missing:
        parts += ["These items are missing, so their rows are not judged at that load:", ""]
        parts += [f"- {item}" for item in study.missing]
    else:
        parts.append("No run, figure or log line is missing.")
    parts.append(END)
    return fill(parts, WIDTH)


def write_doc(path, block):
    replace_between(path, BEGIN, END, block.rstrip("\n"), StudyError)

# ============================================================================
# Command line
# ============================================================================


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wire-load study table")
    parser.add_argument("--runs", default="build/wire", help="folder holding 0.15fF and 0.30fF")
    parser.add_argument("--limits", default="signoff/bausel.limits.toml")
    parser.add_argument("--doc", default="doc/wire_load_study.md")
    args = parser.parse_args(argv)

    study = load_study(args.runs, read_limits(args.limits))
    block = render(study)
    write_doc(args.doc, block)
    print(block)
    if study.missing:
        print(f"wire study incomplete: {len(study.missing)} missing items", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
