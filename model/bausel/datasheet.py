# ============================================================================
# datasheet.py           datasheet electrical table from a signoff run
# ============================================================================

import argparse
import csv
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .docblock import replace_between

CORNERS   = ("tt", "ss", "ff")
BEGIN     = "<!-- electrical table begin -->"
END       = "<!-- electrical table end -->"
GENERATOR = "model/bausel/datasheet.py (make datasheet)"
UNJUDGED  = "†"
WIDTH     = 106

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER  = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NETLISTS      = ("schematic", "configured", "extracted")

# ============================================================================
# How each figure is made
# ============================================================================
# Bench defaults first, then figures of benches that mix runs. The loop bench
# has no default, so a new loop figure must be given its run here.

BENCH_SOURCES = {
    "osc":      ("schematic", "osc bench"),
    "slices":   ("schematic", "slices bench"),
    "startup":  ("schematic", "startup bench"),
    "spe":      ("schematic", "spe bench"),
    "duty":     ("schematic", "duty bench"),
    "duty_hot": ("schematic", "duty bench, 64 draws at the hot crossing"),
    "vctl_mon": ("schematic", "vctl_mon bench"),
    "model":    ("model", "model bench"),
    "logic":    ("logic", "logic bench"),
    "flow":     ("flow", "flow bench"),
    "pump":     ("schematic", "pump bench"),
    "lock_det": ("schematic", "lock_det bench"),
}

FIGURE_SOURCES = {
    "spe.bw_min_mhz":      ("model", "spe bench, each seed's pump currents"),
    "spe.bw_max_mhz":      ("model", "spe bench, each seed's pump currents"),
    "spe.peak_max_db":     ("model", "spe bench, each seed's pump currents"),
    "model.lock_time_ns":  ("model", "model bench, sequencer RTL around the fitted plant"),
    "model.rj_ps":         ("model, estimate", "model bench, .noise and impulse sensitivity"),
    "model.rj_biasgen_ps": ("model, estimate", "model bench, .noise and impulse sensitivity"),
    "spe.yield_loss_pct":  ("model", "spe bench, 20,000 model parts at the seeds' spread"),
    "spe.spur_dbc":        ("model", "spe bench, worst seed's net pulse through C_2's pole"),
    "loop.phase_ok_low_cycles": ("schematic", "loop bench, transistor run"),
    "loop.settled_ns":     ("behavioural", "loop bench, settling run"),
    "loop.offset_ps":      ("behavioural", "loop bench, settling run"),
    "loop.count_error":    ("schematic", "loop bench, transistor run"),
    "loop.correction_ps":  ("schematic", "loop bench, transistor run"),
    "loop.drift_size_ps":  ("schematic", "loop bench, transistor run"),
    "loop.spur_dbc":       ("schematic", "loop bench, transistor run"),
    "loop.power_mw":       ("schematic", "loop bench, transistor run"),
    "loop.model_error_pct": ("model against behavioural and schematic",
                             "loop bench, settling and transistor runs"),
    "loop.kp_error_pct":   ("model against schematic", "loop bench, transistor run"),
}


class DatasheetError(Exception):
    """A run, configuration or document that cannot be read as expected."""

# ============================================================================
# Rows and their limits
# ============================================================================


@dataclass
class Row:
    name: str
    figure: str
    about: str
    low: float | None
    high: float | None
    unit: str
    corners: tuple
    stretch: bool
    at: tuple = ()

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def place(self, where):
        """The corner of a where label such as 'ss temp=-40.0', or None.

        A row without at takes bare corner names. A row with at takes a
        corner followed by exactly its own keys, each at one of its values.
        """
        corner, *items = where.split()
        if corner not in self.corners:
            return None
        given = {}
        for item in items:
            key, sign, text = item.partition("=")
            try:
                given[key] = float(text) if sign else None
            except ValueError:
                return None
        if set(given) != {key for key, _ in self.at}:
            return None
        if any(given[key] not in values for key, values in self.at):
            return None
        return corner

    def limit_text(self, all_corners=CORNERS, cornered=True):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            text = f"{self.low:g} to {self.high:g}{unit}"
        elif self.high is not None:
            text = f"at most {self.high:g}{unit}"
        else:
            text = f"at least {self.low:g}{unit}"
        if cornered and tuple(self.corners) != tuple(all_corners):
            text += " at " + ", ".join(self.corners)
        if self.at:
            text += " with " + ", ".join(f"{key} = " + " or ".join(f"{value:g}" for value in values)
                                         for key, values in self.at)
        if self.stretch:
            text += " (stretch)"
        return text

    def margin(self, value):
        """Distance inside the nearer limit, negative outside it."""
        sides = []
        if self.low is not None:
            sides.append(value - self.low)
        if self.high is not None:
            sides.append(self.high - value)
        return min(sides)


@dataclass
class Config:
    name: str
    corners: tuple
    benches: dict
    rows: list


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: missing")
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}")


def read_config(path, root=None):
    """Corners, benches and rows of a signoff configuration and its includes."""
    path = Path(path)
    root = Path(root) if root is not None else Path.cwd()
    top = load_toml(path)
    includes = top.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    parts = [load_toml(root / include) for include in includes] + [top]

    corners, benches, rows = [], {}, []
    for part in parts:
        corners += [corner["name"] for corner in part.get("corner", [])]
        for bench in part.get("bench", []):
            benches[bench["name"]] = "no_corners" not in bench
        for spec in part.get("spec", []):
            low, high = spec.get("min"), spec.get("max")
            if low is None and high is None:
                raise DatasheetError(f"{path}: row {spec.get('name')} has no limit")
            rows.append(spec)
    if not corners:
        raise DatasheetError(f"{path}: no corners")

    built = []
    for spec in rows:
        at = []
        for key, values in spec.get("at", {}).items():
            values = values if isinstance(values, list) else [values]
            try:
                at.append((key, tuple(float(value) for value in values)))
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: row {spec['name']} has a garbled at: {values!r}")
        low, high = spec.get("min"), spec.get("max")
        built.append(Row(name=spec["name"], figure=spec["figure"],
                         about=spec.get("about", spec["name"]),
                         low=None if low is None else float(low),
                         high=None if high is None else float(high),
                         unit=spec.get("unit", ""),
                         corners=tuple(spec.get("corners", corners)),
                         stretch=bool(spec.get("stretch", False)),
                         at=tuple(at)))
    names = [row.name for row in built]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path}: a row is named twice")
    return Config(name=top.get("name", path.stem), corners=tuple(corners),
                  benches=benches, rows=built)


def source(row, netlist=None):
    """Label and run of a row's figure."""
    if row.figure in FIGURE_SOURCES:
        label, run = FIGURE_SOURCES[row.figure]
    elif row.bench in BENCH_SOURCES:
        label, run = BENCH_SOURCES[row.bench]
    else:
        raise DatasheetError(f"row {row.name}: no source is known for {row.figure}")
    if label == "schematic" and netlist == "extracted":
        label = "extracted"
    return label, run

# ============================================================================
# Run files
# ============================================================================


def spec_folder(run):
    """The folder holding values.csv and table.md in a run or build folder."""
    run = Path(run)
    for folder in (run / "spec", run):
        if (folder / "values.csv").is_file():
            return folder
    raise DatasheetError(f"{run}: no values.csv in it or in its spec folder")


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


def read_values(path, config):
    """Judged figures keyed by (row, corner), with each row's netlist."""
    rows = {row.name: row for row in config.rows}
    values, netlists = {}, {}
    try:
        handle = open(path, newline="")
    except FileNotFoundError:
        raise DatasheetError(f"{path}: missing")
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header {header}, expected {VALUES_HEADER}")
        for number, line in enumerate(reader, start=2):
            where = f"{path}:{number}"
            if not line:
                continue
            if len(line) != len(VALUES_HEADER):
                raise DatasheetError(f"{where}: {len(line)} fields")
            name, corner, text, unit, netlist = line
            if name not in rows:
                raise DatasheetError(f"{where}: unknown row {name}")
            place = rows[name].place(corner) if rows[name].at else corner
            if place not in config.corners:
                raise DatasheetError(f"{where}: unknown corner {corner}")
            corner = place
            if unit != rows[name].unit:
                raise DatasheetError(f"{where}: unit '{unit}', the row's is '{rows[name].unit}'")
            if netlist not in NETLISTS:
                raise DatasheetError(f"{where}: unknown netlist '{netlist}'")
            if (name, corner) in values:
                raise DatasheetError(f"{where}: {name} at {corner} given twice")
            values[(name, corner)] = parse_number(text, where)
            netlists[name] = netlist
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values, netlists


def table_cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path):
    """Status and worst figure of each row of table.md, keyed by description."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: missing")
    lines = [line for line in lines if line.strip()]
    if len(lines) < 2 or table_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: header is not {TABLE_HEADER}")
    entries = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = table_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: not a table row")
        about, worst, status = cells[0], cells[2], cells[7]
        if about in entries:
            raise DatasheetError(f"{path}:{number}: '{about}' given twice")
        entries[about] = {
            "status": status,
            "worst": parse_number(worst, f"{path}:{number}") if worst else None,
        }
    return entries


def read_pending(path):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: missing")
    return {line.split()[0] for line in lines if line.strip()}


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$")


def logged_figure(folder, row, corner):
    """A figure that a bench printed at a corner where its row is not judged.

    "not run" when the bench has no folder at that corner and "not printed"
    when its log lacks the figure, since a bench that failed a judged row may
    stop before it. A garbled or twice-different figure fails.
    """
    log = folder / row.bench / corner / "command.log"
    if not log.parent.is_dir():
        return "not run"
    if not log.is_file():
        raise DatasheetError(f"{log}: missing")
    name = row.figure.split(".", 1)[1]
    found = set()
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == name:
            found.add(parse_number(match.group(2), f"{log}:{number}"))
    if not found:
        return "not printed"
    if len(found) > 1:
        raise DatasheetError(f"{log}: {name} printed {len(found)} different values, expected one")
    return f"{figure_text(found.pop())} {UNJUDGED}"

# ============================================================================
# Judgement
# ============================================================================


def worst(row, figures):
    """Corner and value nearest to or furthest past a limit, in corner order."""
    picked = None
    for corner, value in figures:
        if picked is None or row.margin(value) < row.margin(picked[1]):
            picked = (corner, value)
    return picked


def judge(row, values):
    """'met', 'missed' or 'not measured', from the judged corners' values."""
    figures = [(corner, values[(row.name, corner)]) for corner in row.corners
               if (row.name, corner) in values]
    if not figures:
        return "not measured", None
    missing = [corner for corner in row.corners if (row.name, corner) not in values]
    picked = worst(row, figures)
    if picked[1] is not None and row.margin(picked[1]) < 0:
        return "missed", picked
    if missing:
        return "not measured at " + ", ".join(missing), picked
    return "met", picked


def cross_check(row, verdict, picked, table):
    """table.md must give the same verdict and worst figure as values.csv."""
    if row.about not in table:
        raise DatasheetError(f"table.md has no row '{row.about}' ({row.name})")
    entry = table[row.about]
    word = entry["status"].split(" ")[0] if entry["status"] else ""
    if verdict == "met" and word != "met":
        raise DatasheetError(f"{row.name}: met by its values, '{entry['status']}' in table.md")
    if verdict == "missed" and word != "missed":
        raise DatasheetError(f"{row.name}: missed by its values, '{entry['status']}' in table.md")
    if verdict == "not measured" and not entry["status"].startswith("not measured"):
        raise DatasheetError(f"{row.name}: no values, '{entry['status']}' in table.md")
    if verdict.startswith("not measured at") and word == "met":
        raise DatasheetError(f"{row.name}: {verdict}, '{entry['status']}' in table.md")
    if picked is not None and verdict in ("met", "missed"):
        if entry["worst"] is None or not math.isclose(entry["worst"], picked[1],
                                                      rel_tol=1e-4, abs_tol=1e-9):
            raise DatasheetError(f"{row.name}: worst {picked[1]:g} at {picked[0]}, "
                                 f"{entry['worst']} in table.md")

# ============================================================================
# Table
# ============================================================================


def figure_text(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


@dataclass
class Line:
    row: Row
    limit: str
    cells: dict
    status: str
    label: str
    run: str


def build(config, folder, values, netlists, table, pending):
    lines = []
    for row in config.rows:
        verdict, picked = judge(row, values)
        cross_check(row, verdict, picked, table)

        cells = {}
        for corner in CORNERS:
            if (row.name, corner) in values:
                cells[corner] = figure_text(values[(row.name, corner)])
            elif corner in row.corners:
                cells[corner] = "not measured"
            elif not config.benches.get(row.bench, True) or row.at:
                cells[corner] = "—"
            else:
                cells[corner] = logged_figure(folder, row, corner)

        status = verdict
        if row.stretch:
            status = "stretch, " + status
        if f"{config.name}:spec:{row.name}" in pending:
            status += ", pending"
        label, run = source(row, netlists.get(row.name))
        limit = row.limit_text(config.corners, cornered=config.benches.get(row.bench, True))
        lines.append(Line(row=row, limit=limit, cells=cells, status=status, label=label, run=run))
    return lines


def render(lines):
    header = ["Row", "Parameter", "Limit", "tt", "ss", "ff", "Status", "Made by"]
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for line in lines:
        cells = [line.row.name, line.row.about, line.limit,
                 line.cells["tt"], line.cells["ss"], line.cells["ff"],
                 line.status, f"{line.label} ({line.run})"]
        out.append("| " + " | ".join(cells) + " |")
    return "\n".join(out)


def wrap(text):
    return textwrap.fill(text, WIDTH, break_long_words=False, break_on_hyphens=False)


def notes(lines, run_name):
    text = [f"Every figure in this table is from the {run_name}."]
    if any(UNJUDGED in cell for line in lines for cell in line.cells.values()):
        text.append(f"A figure marked {UNJUDGED} was printed by its bench at a corner where the "
                    "row is not judged.")
    if any(cell in ("not run", "not printed") for line in lines for cell in line.cells.values()):
        text.append("At a corner where the row is not judged, not run means that the bench left no "
                    "folder there and not printed that its log lacks the figure.")
    once = sorted({line.row.bench for line in lines
                   if "—" in line.cells.values() and not line.row.at})
    if any(line.row.at for line in lines):
        text.append("A row whose limit names a temperature or another value beside its corner is "
                    "judged at that crossing alone, and its figure stands in its corner's column.")
    if once:
        names = " and ".join(once) if len(once) < 3 else ", ".join(once[:-1]) + " and " + once[-1]
        text.append(f"The {names} benches run once, on no corner of the transistor models, "
                    "so their figures stand in the tt column.")
    return wrap(" ".join(text))


def section(lines, run_name):
    """The generated part of the datasheet, markers included."""
    return "\n".join([
        BEGIN,
        wrap(f"The part between these markers is generated by {GENERATOR} from the {run_name}, "
             "the configuration signoff/bausel.toml with its locked limits, and signoff/pending. "
             "It is not edited by hand."),
        "",
        wrap("The electrical characteristics against the specification's rows and the project's "
             "own rows follow in this table."),
        "",
        render(lines),
        "",
        notes(lines, run_name),
        END,
    ])


def readme_table(lines, run_name):
    return "\n".join([
        wrap(f"The results of the {run_name} against the specification's rows and the project's "
             f"own rows follow in this table, generated by {GENERATOR} as in the datasheet."),
        "",
        render(lines),
        "",
        notes(lines, run_name),
    ])


def write_doc(path, text):
    replace_between(path, BEGIN, END, text, DatasheetError)

# ============================================================================
# Command line
# ============================================================================


def load(run, config_path, pending_path, root=None):
    config = read_config(config_path, root)
    folder = spec_folder(run)
    values, netlists = read_values(folder / "values.csv", config)
    table = read_table(folder / "table.md")
    pending = read_pending(pending_path)
    known = {row.about for row in config.rows}
    extra = sorted(set(table) - known)
    if extra:
        raise DatasheetError(f"table.md rows not in the configuration: {extra}")
    return build(config, folder, values, netlists, table, pending)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet electrical table from a signoff run")
    parser.add_argument("--run", required=True, help="signoff build folder or run folder")
    parser.add_argument("--run-name", required=True, help="the run's name, as the datasheet gives it")
    parser.add_argument("--config", default="signoff/bausel.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--root", default=".", help="project root for the configuration's includes")
    parser.add_argument("--doc", help="datasheet to write between its markers")
    parser.add_argument("--readme", action="store_true", help="print the README's results table")
    args = parser.parse_args(argv)
    if not args.run_name.strip():
        parser.error("--run-name is empty")

    try:
        lines = load(args.run, args.config, args.pending, args.root)
        if args.doc:
            write_doc(args.doc, section(lines, args.run_name))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    if args.readme:
        print(readme_table(lines, args.run_name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
