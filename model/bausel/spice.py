# ============================================================================
# spice.py               ngspice runs for benches and block designs
# ============================================================================

import os
import re
import resource
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
NETLIST_DIR = ROOT / "build" / "netlist"

# ----------------------------------------------------------------------------
# Corners used outside signoff
# ----------------------------------------------------------------------------
# The same values as the locked corner table, for block design runs.

CORNERS = {
    "tt": dict(process="TT", vdd=0.700, temp=25, cap_scale=1.0, cwire=0.15e-15),
    "ss": dict(process="SS", vdd=0.665, temp=125, cap_scale=1.1, cwire=0.15e-15),
    "ff": dict(process="FF", vdd=0.735, temp=-40, cap_scale=0.9, cwire=0.15e-15),
}


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    params: dict = field(default_factory=dict)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return Path(root)


def osdi_path():
    path = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not path.exists():
        raise SimulationError(f"missing {path}")
    return path


def restore_subckt(text):
    """Uncomment the top cell's .subckt and .ends lines that xschem leaves as **."""
    text = re.sub(r"^\*\*(\.subckt\b)", r"\1", text, flags=re.M)
    return re.sub(r"^\*\*(\.ends\b)", r"\1", text, flags=re.M)


AT_KEYS = ("vdd", "temp", "cap_scale", "cwire")


def corner_at(text):
    """Corner values set by BAUSEL_AT, written as 'temp=-40,vdd=0.665,cap_scale=0.9'."""
    values = {}
    for item in text.split(","):
        key, sign, value = item.partition("=")
        key = key.strip()
        if not sign or key not in AT_KEYS or key in values:
            raise SimulationError(f"BAUSEL_AT: bad or repeated item {item!r} in {text!r}")
        try:
            number = float(value)
        except ValueError:
            number = None
        if number is None or not np.isfinite(number):
            raise SimulationError(f"BAUSEL_AT: {value!r} is not a number in {text!r}")
        values[key] = number
    return values


def local_corner(name, workdir, cells=None):
    """Header and cell netlist for a run outside signoff, from build/netlist."""
    values = dict(CORNERS[name])
    title = name

    # crossing of the corner's process with other values
    at = os.environ.get("BAUSEL_AT", "").strip()
    if at:
        values.update(corner_at(at))
        title = f"{name} at {at}"

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    model = pdk_root() / "asap7" / "models" / "ngspice" / f"7nm_{values['process']}.pm"
    header = workdir / "header.spice"
    header.write_text(
        f"* {title}\n.include {model}\n.temp {values['temp']}\n"
        f".param vdd={values['vdd']}\n.param cap_scale={values['cap_scale']}\n"
        f".param cwire={values['cwire']}\n")
    files = sorted(NETLIST_DIR.glob("*.spice"))
    if cells is not None:
        files = [NETLIST_DIR / f"{cell}.spice" for cell in cells]
    missing = [str(path) for path in files if not path.exists()]
    if missing or (not files and cells is None):
        raise SimulationError(f"netlists not built: {missing or NETLIST_DIR}")
    netlist = workdir / "cells.spice"
    netlist.write_text("".join(restore_subckt(path.read_text()).replace("\n.end\n", "\n")
                               for path in files))
    return Corner(name, values["vdd"], values["temp"], header, netlist,
                  dict(cap_scale=values["cap_scale"], cwire=values["cwire"]))


def signoff_corner():
    """The corner that signoff hands a command bench through its environment."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        name = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise SimulationError(f"signoff variable {missing} is not set") from None
    params = {key[len("SIGNOFF_"):].lower(): os.environ[key] for key in os.environ
              if key.startswith("SIGNOFF_") and key[len("SIGNOFF_"):].lower()
              in ("cap_scale", "cwire")}
    return Corner(name, vdd, temp, header, netlist, params)


def bench_corner(default="tt", workdir=None, cells=None):
    """signoff's corner when run by signoff, else a local one."""
    if "SIGNOFF_HEADER" in os.environ:
        return signoff_corner()

    # one folder a corner, because runs of several corners go on at once
    name = os.environ.get("BAUSEL_CORNER", default)
    return local_corner(name, workdir or ROOT / "build" / "runs" / f"corner_{name}", cells)


def run_dir(name):
    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs"))
    path = base / name
    path.mkdir(parents=True, exist_ok=True)
    return path

# ----------------------------------------------------------------------------
# Running a deck
# ----------------------------------------------------------------------------


@dataclass
class Result:
    log: str
    cpu_s: float
    wall_s: float
    values: dict
    workdir: Path

    def waves(self, name="waves.txt"):
        return read_wrdata(self.workdir / name)


ANALYSIS = re.compile(r"^\s*(tran|op|ac|dc|noise|tf|pz|sens)\b", re.I)
FAILURES = (r"simulation\(s\) aborted", r"simulation not started", r"Timestep too small",
            r"simulation interrupted", r"doAnalyses: .*abort", r"incomplete or empty netlist",
            r"^Error")
STATUS = re.compile(r"^\s*sim_status\s*=\s*(\S+)", re.M)


def control_plan(deck_text):
    """Deck with sim_status echoed after each analysis, the analysis count and the waveform stops.

    The stops map each wrdata file to the stop time of the last tran before it.
    """
    lines, count, stops = [], 0, {}
    inside, tstop = False, None
    for line in deck_text.splitlines():
        lines.append(line)
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif inside and ANALYSIS.match(line):
            count += 1
            lines.append("echo sim_status = $sim_status")
            if word.startswith("tran"):
                fields = line.split()
                tstop = spice_number(fields[2]) if len(fields) > 2 else None
        elif inside and word.startswith("wrdata"):
            fields = line.split()
            if len(fields) < 2 or tstop is None:
                raise SimulationError(f"wrdata without a tran before it: {line.strip()}")
            stops[fields[1]] = tstop
    return "\n".join(lines) + "\n", count, stops


def unresolved_singular(log):
    """First singular-matrix or stepping-failure warning that no completed stepping followed.

    ngspice warns of a singular matrix on its first Newton attempt and then
    steps gmin, and when gmin stepping fails it steps the sources. Either is
    routine once a stepping completes, which must happen before the analysis
    reports its status.
    """
    pending = None
    for line in log.splitlines():
        if re.search(r"stepping completed", line, flags=re.I):
            pending = None
        elif re.search(r"singular matrix|stepping failed", line, flags=re.I):
            pending = pending or line.strip()
        elif STATUS.match(line) and pending:
            return pending
    return pending


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise SimulationError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def last_time(path):
    with open(path, "rb") as handle:
        handle.seek(0, 2)
        handle.seek(max(0, handle.tell() - 4096))
        rows = handle.read().decode(errors="replace").split("\n")
    rows = [row for row in rows if row.strip()]
    try:
        return float(rows[-1].split()[0])
    except (IndexError, ValueError):
        raise SimulationError(f"garbled last row in {path}") from None


def run_deck(deck_text, workdir, name="deck", timeout_s=3600, end_time=None):
    """Run one ngspice deck in batch mode on one thread.

    ngspice can abort an analysis, print so, carry on with the control block
    and exit 0. A run therefore fails on any abort or stepping message, on a
    singular matrix that stepping did not resolve, on a sim_status other than
    0 after any analysis, on a waveform file that stops short of its tran's
    stop time (or end_time), and when the deck's last line 'bench_done = 1'
    is missing. Values printed as 'name = number' are returned.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi_path()}\n")
    deck_text, analyses, stops = control_plan(deck_text)
    for wave in stops:
        for path in (workdir / wave, workdir / f"{wave}.data"):
            path.unlink(missing_ok=True)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                              text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran over {timeout_s} s") from None
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = proc.stdout + proc.stderr
    where = f"{workdir}/{name}.log"
    (workdir / f"{name}.log").write_text(log)
    values = parse_values(log)
    if proc.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {proc.returncode}, see {where}")

    # messages
    for pattern in FAILURES:
        hit = re.search(pattern, log, flags=re.M | re.I)
        if hit:
            raise SimulationError(f"{name}: '{hit.group(0)}' in {where}")
    singular = unresolved_singular(log)
    if singular:
        raise SimulationError(f"{name}: '{singular}' in {where}")

    # status after each analysis
    status = STATUS.findall(log)
    if len(status) < analyses:
        raise SimulationError(f"{name}: {len(status)} sim_status lines for {analyses} "
                              f"analyses in {where}")
    bad = [text for text in status if text != "0"]
    if bad:
        raise SimulationError(f"{name}: sim_status = {bad[0]} in {where}")
    if values.get("bench_done") != 1.0:
        raise SimulationError(f"{name}: run did not reach its end, see {where}")

    # waveforms reach their stop
    for wave, tstop in stops.items():
        path = workdir / wave
        if not path.exists():
            raise SimulationError(f"{name}: missing waveform file {path}")
        wanted = end_time if end_time is not None else tstop
        reached = last_time(path)
        # wrdata prints about seven digits, so the last time may round below the stop
        if reached < wanted * (1 - 1e-6):
            raise SimulationError(f"{name}: {wave} stops at {reached:.6e} s, short of "
                                  f"{wanted:.6e} s")
    return Result(log, cpu, wall, values, workdir)


def run_retrying(make_deck, workdir, name, step):
    """Run make_deck(step), repeated at half the step, twice at most, when ngspice loses the step.

    ASAP7 through OSDI has stopped with 'Timestep too small' at a 2 ps or
    4 ps step in the converters of div2 and the buffer, with no change of
    tolerance curing it, and passed at half the step.
    """
    workdir = Path(workdir)
    for attempt in range(3):
        try:
            return run_deck(make_deck(step), workdir, name), step
        except SimulationError:
            log = workdir / f"{name}.log"
            if attempt == 2 or not log.exists() or "Timestep too small" not in log.read_text():
                raise
            print(f"{name}: step lost at {step:.1e} s, repeated at {step / 2:.1e} s")
            step = step / 2


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_values(log):
    values = {}
    for line in log.splitlines():
        match = re.match(rf"^\s*([A-Za-z_][\w.\[\]@]*)\s*=\s*({NUMBER})\b", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"missing waveform file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line for line in handle if line.strip()]
    if not rows:
        raise SimulationError(f"empty waveform file {path}")
    try:
        data = np.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"garbled waveform file {path}: {error}") from None
    if not names or data.size == 0 or data.shape[1] != len(names) or len(data) < 2:
        raise SimulationError(f"garbled waveform file {path}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"NaN or infinite value in {path}")

    # ngspice writes a breakpoint's time twice; keep the later row of each
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise SimulationError(f"time runs backwards in {path}")
    keep = np.append(np.diff(time) > 0, True)
    data = data[keep]
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def log_cpu(label, result, steps=None):
    """One line for a bench log: CPU time, and time per step where known."""
    text = f"cpu {label}: {result.cpu_s:.1f} s cpu, {result.wall_s:.1f} s wall"
    if steps:
        text += f", {1e3 * result.cpu_s / steps:.2f} ms a step over {steps} steps"
    print(text, flush=True)
