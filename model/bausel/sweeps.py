# ============================================================================
# sweeps.py              temperature and N sweep tables from their runs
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
from .phase import LoopModel
from .wirestudy import CPU_PATTERNS, Limit, margin

TEMPERATURES  = (-40.0, 0.0, 25.0, 85.0, 125.0)
TEMP_BENCHES  = ("osc", "startup", "spe", "duty", "model")
N_VALUES      = (10, 12, 14, 16, 18, 20)
N_MEASURED    = (10, 20)
LOOP_WHOLE    = (10, 20)
PER_N_KEYS    = ("i_int_by_n_a", "i_prop_by_n_a", "r_vbp_by_n_ohm", "k_p_cycles_per_c",
                 "k_vco_hz_per_v")
SETTLING_FIGURES = ("settled_ns", "offset_ps", "settling_model_pct", "lowest_vbp_v")
WHOLE_FIGURES    = SETTLING_FIGURES + ("count_error", "correction_ps", "drift_size_ps", "spur_dbc",
                                       "power_mw", "model_error_pct", "kp_error_pct")
MARKERS       = {"temp": ("<!-- temperature sweep begin -->", "<!-- temperature sweep end -->"),
                 "n":    ("<!-- N sweep begin -->", "<!-- N sweep end -->")}
GENERATOR     = "model/bausel/sweeps.py"
WIDTH         = 106


class SweepError(Exception):
    """A run, stamp, values file or log that cannot be read as expected."""


@dataclass
class Failure:
    point: str
    what: str
    log: str
    reason: str

    def line(self):
        return f"- {self.point}, {self.what}: {self.reason} (log {self.log})"

# ============================================================================
# Limits
# ============================================================================


def read_rows(*paths):
    """Every [[spec]] row of the limits file and the configuration, by name."""
    rows = {}
    for path in paths:
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SweepError(f"{path}: {error}") from None
        for spec in data.get("spec", []):
            low, high = spec.get("min"), spec.get("max")
            if "name" not in spec or "figure" not in spec or (low is None and high is None):
                raise SweepError(f"{path}: row {spec.get('name')} lacks a name, figure or limit")
            rows[spec["name"]] = Limit(row=spec["name"], figure=spec["figure"],
                                       low=None if low is None else float(low),
                                       high=None if high is None else float(high),
                                       unit=spec.get("unit", ""),
                                       corners=tuple(spec.get("corners", ("tt", "ss", "ff"))),
                                       stretch=bool(spec.get("stretch", False)))
    if not rows:
        raise SweepError("no rows in " + ", ".join(str(path) for path in paths))
    return rows


def limit_for(rows, figure):
    """The row judging a figure, the tt row first where two share it."""
    found = [row for row in rows.values() if row.figure == figure]
    found.sort(key=lambda row: row.corners != ("tt",))
    return found[0] if found else None


def limit_text(limit):
    return limit.text() if limit is not None else "no row"


def verdict(limit, value):
    if value is None:
        return "failed"
    if limit is None:
        return ""
    if margin(limit, value)[0] >= 0:
        return "met"
    return "missed (stretch)" if limit.stretch else "missed"

# ============================================================================
# Run stamps and logs
# ============================================================================
# make writes the stamp lines around each run's own output, so the commit,
# the times and the exit status travel with the log.


@dataclass
class Stamp:
    commit: str
    started: str
    ended: str
    status: int
    command: str


def read_stamp(path):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: missing")
    text = path.read_text(errors="replace")
    keys = {}
    for key in ("sweep commit", "sweep started", "sweep ended", "exit status", "command"):
        found = re.findall(rf"^{key} = (.+)$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise SweepError(f"{path}: {len(found)} '{key}' lines, expected one")
        keys[key] = found[0].strip()
    try:
        status = int(keys["exit status"])
    except ValueError:
        raise SweepError(f"{path}: exit status '{keys['exit status']}' is not a number") from None
    return Stamp(keys["sweep commit"], keys["sweep started"], keys["sweep ended"], status,
                 keys["command"])


def failure_reason(text, status=None):
    """The line that says why a bench stopped, else what is known."""
    for pattern in (r"^.*bench failed: .*$", r"^[\w./-]+: error: .*$", r"^\w*(?:Error|Exception): .*$",
                    r"^.*simulation\(s\) aborted.*$"):
        found = re.findall(pattern, text, flags=re.MULTILINE)
        if found:
            return found[-1].strip()
    if status:
        return f"exit status {status}"
    return None


def figures_in(text, names):
    """Figures printed as 'name = value', the last of each; a garbled value fails."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.MULTILINE)
        if not found:
            continue
        try:
            value = float(found[-1])
        except ValueError:
            raise SweepError(f"figure {name} = '{found[-1]}' is not a number") from None
        if not math.isfinite(value):
            raise SweepError(f"figure {name} = '{found[-1]}' is not finite")
        values[name] = value
    return values


def cpu_minutes(bench, text):
    pattern, scale = CPU_PATTERNS[bench]
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        return None
    return float(found[0]) * scale / 60

# ============================================================================
# Values of a signoff sim run
# ============================================================================


def read_values(path):
    """Figures of spec/values.csv keyed by (row, where); an unprinted figure is None."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise SweepError(f"{path}: header is not row,where,value")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) < 3 or not line[0] or not line[1]:
            raise SweepError(f"{path}:{number}: garbled line {line}")
        row, where, text = line[:3]
        if text == "":
            values[row, where] = None
            continue
        try:
            value = float(text)
        except ValueError:
            raise SweepError(f"{path}:{number}: value '{text}' is not a number") from None
        if not math.isfinite(value):
            raise SweepError(f"{path}:{number}: value '{text}' is not finite")
        values[row, where] = value
    if not values:
        raise SweepError(f"{path}: no figures")
    return values


def where_temp(where):
    """Temperature of a 'tt temp=-40.0' field; a corner other than tt fails."""
    words = where.split()
    found = re.findall(r"\btemp=(\S+)", where)
    if not words or words[0] != "tt" or len(found) != 1:
        raise SweepError(f"'{where}' is not a point of the tt sweep of temperature")
    try:
        return float(found[0])
    except ValueError:
        raise SweepError(f"'{where}': temperature '{found[0]}' is not a number") from None

# ============================================================================
# Temperature sweep
# ============================================================================


@dataclass
class TempSweep:
    rows: list
    values: dict = field(default_factory=dict)
    cpu: dict = field(default_factory=dict)
    stamps: list = field(default_factory=list)
    failures: list = field(default_factory=list)


def temp_folder(run, bench, temp):
    folder = Path(run) / "spec" / bench / f"tt_temp_{temp!r}"
    return folder if folder.is_dir() else None


def load_temp(runs, rows, benches=TEMP_BENCHES, temperatures=TEMPERATURES):
    judged = sorted((row for row in rows.values() if row.figure.split(".")[0] in benches
                     and "tt" in row.corners), key=lambda row: benches.index(row.figure.split(".")[0]))
    sweep = TempSweep(rows=judged)
    logs = {}
    for run in runs:
        run = Path(run)
        stamp_path = run.parent / f"{run.name}.log"
        try:
            stamp = read_stamp(stamp_path)
        except SweepError as error:
            sweep.failures.append(Failure(str(run), "run record", str(stamp_path), str(error)))
            stamp = None
        try:
            values = read_values(run / "spec" / "values.csv")
        except SweepError as error:
            sweep.failures.append(Failure(str(run), "values", str(run / "spec" / "values.csv"),
                                          str(error)))
            values = {}
        points = set()
        for (row, where), value in values.items():
            try:
                temp = where_temp(where)
            except SweepError as error:
                sweep.failures.append(Failure(str(run), row, str(run / "spec" / "values.csv"),
                                              str(error)))
                continue
            if (row, temp) in sweep.values:
                sweep.failures.append(Failure(f"{temp:g} °C", row, str(run),
                                              "the figure comes from two runs"))
            sweep.values[row, temp] = value
            points.add(temp)
        if stamp is not None:
            sweep.stamps.append((run, stamp, sorted(points)))
        for bench in benches:
            for temp in temperatures:
                folder = temp_folder(run, bench, temp)
                if folder is not None:
                    logs[bench, temp] = folder / "command.log"

    for bench in benches:
        for temp in temperatures:
            log = logs.get((bench, temp))
            text = log.read_text(errors="replace") if log is not None and log.is_file() else None
            if text is not None:
                sweep.cpu[bench, temp] = cpu_minutes(bench, text)
            for row in (row for row in judged if row.figure.split(".")[0] == bench):
                if sweep.values.get((row.row, temp)) is not None:
                    continue
                sweep.values[row.row, temp] = None
                if log is None or text is None:
                    reason = "no run of the bench at this point"
                else:
                    reason = (failure_reason(text)
                              or f"the bench printed no {row.figure.split('.')[1]}")
                sweep.failures.append(Failure(f"{temp:g} °C", f"{bench} {row.row}",
                                              str(log) if log else "none", reason))
    return sweep


def number(value, digits=4):
    return "failed" if value is None else f"{value:.{digits}g}"


def cell(limit, value, form=None):
    text = number(value) if form is None or value is None else f"{value:{form}}"
    if verdict(limit, value).startswith("missed"):
        return f"**{text}**"
    return text


def temp_tables(sweep, temperatures=TEMPERATURES):
    heads = " | ".join(f"{temp:g} °C" for temp in temperatures)
    lines = ["The runs that made the figures follow in this table.", "",
             "| Run | Temperatures | Commit | Started | Ended | Exit status | Command |",
             "|---|---|---|---|---|---|---|"]
    for run, stamp, points in sweep.stamps:
        lines.append(f"| {run.name} | {', '.join(f'{temp:g}' for temp in points) or 'none'} °C "
                     f"| {stamp.commit} | {stamp.started} | {stamp.ended} | {stamp.status} "
                     f"| `{stamp.command}` |")
    lines += ["", "Each row's figure at each temperature follows in this table (tt process, "
              "0.7 V). A figure in bold misses the row's limit, and 'failed' marks a point "
              "whose bench printed no figure, listed below with its log.", "",
              f"| Row | Figure | Limit | {heads} | Status |",
              "|---|---|---|" + "---|" * len(temperatures) + "---|"]
    for row in sweep.rows:
        values = [sweep.values.get((row.row, temp)) for temp in temperatures]
        marks = {verdict(row, value) for value in values}
        status = ("failed at every point" if marks == {"failed"} else
                  "failed at some points" if "failed" in marks else
                  "missed at every point" if marks == {"missed"} else
                  "missed at some points" if "missed" in marks else
                  "stretch, missed at every point" if marks == {"missed (stretch)"} else
                  "stretch, missed at some points" if "missed (stretch)" in marks else "met")
        lines.append(f"| {row.row} | {row.figure} | {row.text()} | "
                     + " | ".join(cell(row, value) for value in values) + f" | {status} |")
    lines += ["", "The CPU time that each bench logged at each temperature follows in this table.",
              "", f"| Bench | {heads} |", "|---|" + "---|" * len(temperatures)]
    total = 0.0
    for bench in dict.fromkeys(row.figure.split(".")[0] for row in sweep.rows):
        minutes = [sweep.cpu.get((bench, temp)) for temp in temperatures]
        total += sum(value for value in minutes if value is not None)
        lines.append(f"| {bench} | " + " | ".join(
            "not logged" if value is None else f"{value:.1f}" for value in minutes) + " |")
    lines += ["", f"The benches logged {total:.1f} CPU-minutes in all."]
    return lines

# ============================================================================
# N sweep
# ============================================================================


def fit_at(fit, n):
    """The fit with its per-N values carried to N, linear in N between 10 and 20.

    Only N = 10 and 20 are measured, so every value between is an
    interpolation and not a run of that N's band.
    """
    if n in N_MEASURED:
        return fit
    if not N_MEASURED[0] < n < N_MEASURED[1]:
        raise SweepError(f"N = {n} is outside 10 to 20")
    share = (n - N_MEASURED[0]) / (N_MEASURED[1] - N_MEASURED[0])
    carried = dict(fit)
    for key in PER_N_KEYS:
        table = fit.get(key)
        try:
            low, high = (float(table[str(end)]) for end in N_MEASURED)
        except (KeyError, TypeError, ValueError):
            raise SweepError(f"fit {key} lacks a number at N = 10 or 20") from None
        carried[key] = {**table, str(n): low + share * (high - low)}
    return carried


@dataclass
class NSweep:
    rows: dict
    model: dict = field(default_factory=dict)
    loop: dict = field(default_factory=dict)
    stamps: list = field(default_factory=list)
    failures: list = field(default_factory=list)


TYPICAL_FOLDERS = ("tt", "tt_temp_25.0")
TYPICAL_WHERE   = ("tt", "tt temp=25.0")


def typical_folder(run):
    """The model bench's folder at tt, which a sweep of temperature names tt_temp_25.0."""
    found = [Path(run) / "spec" / "model" / name for name in TYPICAL_FOLDERS
             if (Path(run) / "spec" / "model" / name).is_dir()]
    if len(found) != 1:
        raise SweepError(f"{run}: {len(found)} runs of the model bench at tt, expected one")
    return found[0]


def model_fit_path(folder):
    found = sorted(Path(folder).glob("model_tt/record/fit.json"))
    if len(found) != 1:
        raise SweepError(f"{folder}: {len(found)} fit records of the model bench, expected one")
    return found[0]


def lock_lines(text):
    found = re.findall(r"^lock at N = (\d+): ([0-9.]+) ns in band (\S+)$", text, flags=re.MULTILINE)
    return {int(n): (float(time), band) for n, time, band in found}


def load_model(sweep, run):
    run = Path(run)
    stamp_path = run.parent / f"{run.name}.log"
    try:
        sweep.stamps.append(("model", run, read_stamp(stamp_path)))
    except SweepError as error:
        sweep.failures.append(Failure("model", "run record", str(stamp_path), str(error)))
    fit, text, log = None, "", run / "spec" / "model" / "tt" / "command.log"
    try:
        folder = typical_folder(run)
        log = folder / "command.log"
        if not log.is_file():
            raise SweepError(f"{log} is missing")
        text = log.read_text(errors="replace")
        reason = failure_reason(text)
        fit = json.loads(model_fit_path(folder).read_text())
    except (SweepError, OSError, ValueError) as error:
        reason = reason if text and failure_reason(text) else str(error)
        sweep.failures.append(Failure("N = 10 to 20", "model fit", str(run), reason))
    locks = lock_lines(text)
    printed = {}
    try:
        values = read_values(run / "spec" / "values.csv")
        for n in N_MEASURED:
            found = [values[row, where] for row, where in values
                     if row == f"bandwidth_n{n}" and where in TYPICAL_WHERE]
            printed[n] = found[0] if len(found) == 1 else None
    except SweepError as error:
        sweep.failures.append(Failure("N = 10 and 20", "model values", str(run), str(error)))

    for n in N_VALUES:
        point = {"lock": locks.get(n), "source": "measured" if n in N_MEASURED else "interpolated"}
        if point["lock"] is None:
            sweep.failures.append(Failure(f"N = {n}", "model lock time", str(log),
                                          reason or f"the bench printed no lock time at N = {n}"))
        if fit is not None:
            try:
                model = LoopModel.from_fit(fit_at(fit, n), n)
                point.update(model=model, bandwidth=model.bandwidth_hz() / 1e6,
                             peaking=model.peaking_db())
            except Exception as error:          # the fit's own checks raise several kinds
                sweep.failures.append(Failure(f"N = {n}", "model", str(run), str(error)))
        # the model rebuilt here must read what the bench itself printed
        bench = printed.get(n)
        if "bandwidth" in point and bench is not None and abs(point["bandwidth"] - bench) > 0.01:
            sweep.failures.append(Failure(f"N = {n}", "model", str(run),
                                          f"the fit gives {point['bandwidth']:.3f} MHz, the bench "
                                          f"printed {bench:.3f} MHz"))
        sweep.model[n] = point
    sweep.model_cpu = cpu_minutes("model", text) if text else None


def load_loop(sweep, folder, whole=LOOP_WHOLE):
    for n in N_VALUES:
        names = WHOLE_FIGURES if n in whole else SETTLING_FIGURES
        log = Path(folder) / f"loop_n{n}.log"
        point = {"whole": n in whole, "figures": {}, "cpu": None, "log": str(log)}
        sweep.loop[n] = point
        try:
            stamp = read_stamp(log)
        except SweepError as error:
            sweep.failures.append(Failure(f"N = {n}", "loop bench", str(log), str(error)))
            continue
        sweep.stamps.append((f"loop at N = {n}", log, stamp))
        text = log.read_text(errors="replace")
        corner = re.findall(r"^corner tt: .*, N (\d+)$", text, flags=re.MULTILINE)
        if corner and int(corner[0]) != n:
            sweep.failures.append(Failure(f"N = {n}", "loop bench", str(log),
                                          f"the run is at N = {corner[0]}"))
            continue
        try:
            point["figures"] = figures_in(text, names + ("cpu_total_min",))
        except SweepError as error:
            sweep.failures.append(Failure(f"N = {n}", "loop bench", str(log), str(error)))
            continue
        point["cpu"] = point["figures"].pop("cpu_total_min", None)
        absent = [name for name in names if name not in point["figures"]]
        if stamp.status or absent:
            reason = failure_reason(text, stamp.status) or "no reason printed"
            if absent:
                reason += "; no " + ", ".join(absent)
            sweep.failures.append(Failure(f"N = {n}", "loop bench", str(log), reason))


def n_tables(sweep):
    lines = ["The runs that made the figures follow in this table.", "",
             "| Run | Commit | Started | Ended | Exit status | Command |", "|---|---|---|---|---|---|"]
    for name, _, stamp in sweep.stamps:
        lines.append(f"| {name} | {stamp.commit} | {stamp.started} | {stamp.ended} | {stamp.status} "
                     f"| `{stamp.command}` |")
    bw = limit_for(sweep.rows, "model.bw_n10_mhz")
    peak = limit_for(sweep.rows, "model.peak_n10_db")
    lock = limit_for(sweep.rows, "model.lock_time_ns")
    lines += ["", "The model at each N follows in this table. Bandwidth and peaking at N = 12 to 18 "
              "come from the model bench's fit with the pump currents, R, k_p and K_VCO carried "
              "linearly in N between their values at N = 10 and 20, so they are interpolations. "
              "The lock time at every N is the bench's own run of the sequencer's RTL around the "
              "fitted plant. Bold marks a figure outside its row's limit.", "",
              f"| N | Output | Source | ω_c / 2π | ω_n / 2π | ζ | Bandwidth ({limit_text(bw)}) "
              f"| Peaking ({limit_text(peak)}) | Lock time ({limit_text(lock)}) | Band at lock |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for n, point in sweep.model.items():
        model = point.get("model")
        loop = (f"{model.omega_c / 2 / math.pi / 1e6:.2f} MHz | {model.omega_n / 2 / math.pi / 1e6:.2f} MHz "
                f"| {model.zeta:.2f}") if model else "failed | failed | failed"
        time, band = point["lock"] if point["lock"] else (None, "failed")
        lines.append(f"| {n} | {n * 0.25:.1f} GHz | {point['source']} | {loop} "
                     f"| {cell(bw, point.get('bandwidth'), '.2f')} MHz | {cell(peak, point.get('peaking'), '.2f')} dB "
                     f"| {cell(lock, time, '.0f')} ns | {band} |")
    if getattr(sweep, "model_cpu", None) is not None:
        lines += ["", f"The model bench logged {sweep.model_cpu:.1f} CPU-minutes."]

    lines += ["", "The loop bench at each N follows in this table. N = 12 to 18 run the settling "
              "run alone (pfd, pumps and biasgen as transistors, ring and dividers fitted), and "
              "N = 10 and 20 run the whole bench, the transistor run included. The limits are "
              "the rows', though the specification states the spur and the power at 5 GHz.", "",
              "| Figure | Limit | " + " | ".join(f"N = {n}" for n in sweep.loop) + " |",
              "|---|---|" + "---|" * len(sweep.loop)]
    lines.append("| run | | " + " | ".join("whole bench" if point["whole"] else "settling run"
                                           for point in sweep.loop.values()) + " |")
    for name in WHOLE_FIGURES:
        head = limit_for(sweep.rows, f"loop.{name}")
        cells = [cell(head, point["figures"].get(name))
                 if point["whole"] or name in SETTLING_FIGURES else "not in the run"
                 for point in sweep.loop.values()]
        lines.append(f"| {name} | {limit_text(head) if head else ''} | " + " | ".join(cells) + " |")
    lines.append("| CPU-minutes | | " + " | ".join(
        "not logged" if point["cpu"] is None else f"{point['cpu']:.1f}"
        for point in sweep.loop.values()) + " |")
    return lines

# ============================================================================
# Document
# ============================================================================


def render(kind, lines, failures, sources):
    begin, end = MARKERS[kind]
    parts = [begin, f"The part between these markers is generated by {GENERATOR} from {sources}. "
             "It is not edited by hand.", "", *lines, ""]
    if failures:
        parts += ["These points failed or printed no figure, each with its run's log:", ""]
        parts += [failure.line() for failure in failures]
    else:
        parts.append("Every point printed its figures.")
    parts.append(end)
    return fill(parts, WIDTH)


def write_doc(path, kind, block):
    begin, end = MARKERS[kind]
    replace_between(path, begin, end, block.rstrip("\n"), SweepError)

# ============================================================================
# Command line
# ============================================================================


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep tables of N and temperature")
    parser.add_argument("kind", choices=("temp", "n"))
    parser.add_argument("--runs", nargs="+", default=["build/sweep/temp"],
                        help="signoff sim folders of the temperature sweep")
    parser.add_argument("--model-run", default="build/sweep/n/model")
    parser.add_argument("--loop-runs", default="build/sweep/n")
    parser.add_argument("--limits", default="signoff/bausel.limits.toml")
    parser.add_argument("--config", default="signoff/bausel.toml")
    parser.add_argument("--doc", default="doc/sweeps.md")
    args = parser.parse_args(argv)

    rows = read_rows(args.limits, args.config)
    if args.kind == "temp":
        sweep = load_temp(args.runs, rows)
        lines, sources = temp_tables(sweep), "the runs " + ", ".join(args.runs)
    else:
        sweep = NSweep(rows=rows)
        load_model(sweep, args.model_run)
        load_loop(sweep, args.loop_runs)
        lines, sources = n_tables(sweep), f"the runs {args.model_run} and {args.loop_runs}/loop_n*"
    block = render(args.kind, lines, sweep.failures, sources)
    write_doc(args.doc, args.kind, block)
    print(block)
    if sweep.failures:
        print(f"{args.kind} sweep: {len(sweep.failures)} points failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
