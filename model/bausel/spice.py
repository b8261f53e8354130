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


def local_corner(name, workdir, cells=None):
    """Header and cell netlist for a run outside signoff, from build/netlist."""
    values = CORNERS[name]
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    model = pdk_root() / "asap7" / "models" / "ngspice" / f"7nm_{values['process']}.pm"
    header = workdir / "header.spice"
    header.write_text(
        f"* {name}\n.include {model}\n.temp {values['temp']}\n"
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


def run_deck(deck_text, workdir, name="deck", timeout_s=3600, end_time=None):
    """Run one ngspice deck in batch mode on one thread.

    The deck's .control block must print 'bench_done = 1' as its last action,
    because ASAP7 runs can abort with exit code 0; without that line the run
    fails. Values printed as 'name = number' are returned.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi_path()}\n")
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                              text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran over {timeout_s} s") from None
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    values = parse_values(log)
    if proc.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {proc.returncode}, see {workdir}/{name}.log")
    for pattern in (r"^Error", r"simulation interrupted", r"Timestep too small",
                    r"doAnalyses: .*abort", r"incomplete or empty netlist"):
        hit = re.search(pattern, log, flags=re.M | re.I)
        if hit:
            raise SimulationError(f"{name}: '{hit.group(0)}' in {workdir}/{name}.log")
    if values.get("bench_done") != 1.0:
        raise SimulationError(f"{name}: run did not reach its end, see {workdir}/{name}.log")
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
        data = np.loadtxt(handle, ndmin=2)
    if not names or data.size == 0 or data.shape[1] != len(names):
        raise SimulationError(f"garbled waveform file {path}")

    # ngspice writes a breakpoint's time twice; keep the later row of each
    time = data[:, 0]
    keep = np.append(np.diff(time) > 0, True)
    if np.any(np.diff(time) < 0):
        raise SimulationError(f"time runs backwards in {path}")
    data = data[keep]
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def log_cpu(label, result, steps=None):
    """One line for a bench log: CPU time, and time per step where known."""
    text = f"cpu {label}: {result.cpu_s:.1f} s cpu, {result.wall_s:.1f} s wall"
    if steps:
        text += f", {1e3 * result.cpu_s / steps:.2f} ms a step over {steps} steps"
    print(text, flush=True)
