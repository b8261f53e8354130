# ============================================================================
# plotdata.py            run records read and written for the plots
# ============================================================================

import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]

NOISE_SOURCES = ("ring", "biasgen", "pump_int", "pump_prop")
TRACE_COLUMNS = ("time_s", "band", "hold", "oe", "locked", "vctl_v", "freq_hz")
TUNING_COLUMNS = ("band", "vctl_v", "freq_hz")


class PlotDataError(ValueError):
    pass

# ----------------------------------------------------------------------------
# Source commit
# ----------------------------------------------------------------------------


def source_commit(root=ROOT):
    """Short hash of HEAD, with '+changes' when tracked files differ from it.

    A run outside git records 'unknown', which every plot refuses.
    """
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short=7", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "-uno"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + ("+changes" if changes else "")


def checked_commit(text):
    text = str(text).strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}(\+changes)?", text):
        raise PlotDataError(f"the run names no commit (got {text!r})")
    return text

# ----------------------------------------------------------------------------
# JSON records
# ----------------------------------------------------------------------------


def write_json(path, record):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1, default=float) + "\n")
    return path


def read_json(path, keys):
    path = Path(path)
    if not path.is_file():
        raise PlotDataError(f"missing run record {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PlotDataError(f"garbled run record {path}: {error}") from None
    if not isinstance(record, dict):
        raise PlotDataError(f"{path} holds no record")
    missing = [key for key in keys if key not in record]
    if missing:
        raise PlotDataError(f"{path} lacks {', '.join(missing)}")
    return record


def finite_vector(name, values, size=None, minimum=2):
    try:
        vector = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise PlotDataError(f"{name} is not a list of numbers") from None
    if vector.ndim != 1 or vector.size < minimum or (size is not None and vector.size != size):
        raise PlotDataError(f"{name} needs {size or f'{minimum} or more'} values, got shape "
                            f"{vector.shape}")
    if not np.all(np.isfinite(vector)):
        raise PlotDataError(f"{name} holds NaN or infinite values")
    return vector

# ----------------------------------------------------------------------------
# Noise by source
# ----------------------------------------------------------------------------


def noise_record(offsets, sources, f_out, corner, n, commit):
    """Output time error PSD (s^2/Hz) of each source and their sum."""
    record = {"corner": corner, "commit": commit, "n": int(n), "f_out_hz": float(f_out),
              "offset_hz": [float(value) for value in offsets], "time_psd_s2_per_hz": {}}
    for name in NOISE_SOURCES:
        record["time_psd_s2_per_hz"][name] = [float(value) for value in sources[name]]
    record["time_psd_s2_per_hz"]["total"] = [float(value) for value in
                                             sum(np.asarray(sources[name]) for name in NOISE_SOURCES)]
    return record


def read_noise(path):
    record = read_json(path, ("corner", "commit", "n", "f_out_hz", "offset_hz",
                              "time_psd_s2_per_hz"))
    offsets = finite_vector("offset_hz", record["offset_hz"])
    if np.any(np.diff(offsets) <= 0) or offsets[0] <= 0:
        raise PlotDataError(f"{path}: offsets must be positive and rising")
    spectra = {}
    for name in (*NOISE_SOURCES, "total"):
        if name not in record["time_psd_s2_per_hz"]:
            raise PlotDataError(f"{path} has no {name} spectrum")
        psd = finite_vector(name, record["time_psd_s2_per_hz"][name], offsets.size)
        if np.any(psd < 0):
            raise PlotDataError(f"{path}: the {name} spectrum is negative")
        spectra[name] = psd
    total = sum(spectra[name] for name in NOISE_SOURCES)
    if not np.allclose(total, spectra["total"], rtol=1e-6, atol=0):
        raise PlotDataError(f"{path}: the total is not the sum of the sources")
    f_out = float(record["f_out_hz"])
    if not math.isfinite(f_out) or f_out <= 0:
        raise PlotDataError(f"{path}: f_out_hz must be positive")
    return dict(corner=str(record["corner"]), commit=checked_commit(record["commit"]),
                n=int(record["n"]), f_out=f_out, offsets=offsets, spectra=spectra)

# ----------------------------------------------------------------------------
# Lock trace
# ----------------------------------------------------------------------------


def lock_trace(rows):
    """Columns of a per-cycle lock trace, each row (time, band, hold, oe, locked, vctl, f)."""
    table = np.asarray(rows, dtype=float) if len(rows) else np.empty((0, len(TRACE_COLUMNS)))
    if table.ndim != 2 or table.shape[1] != len(TRACE_COLUMNS) or table.shape[0] < 2:
        raise PlotDataError(f"a lock trace needs two or more rows of {len(TRACE_COLUMNS)} values")
    if not np.all(np.isfinite(table)):
        raise PlotDataError("the lock trace holds NaN or infinite values")
    columns = dict(zip(TRACE_COLUMNS, table.T))
    if np.any(np.diff(columns["time_s"]) <= 0):
        raise PlotDataError("the lock trace's time does not rise")
    for name in ("hold", "oe", "locked"):
        if not np.all(np.isin(columns[name], (0, 1))):
            raise PlotDataError(f"{name} in the lock trace must be 0 or 1")
    if not np.all(np.isin(columns["band"], np.arange(-1, 8))):
        raise PlotDataError("band in the lock trace must be 0 to 7, or -1 while unknown")
    return columns


def read_lock(path):
    record = read_json(path, ("n", "f_ref_hz", "release_s", "lock_time_ns", "columns", "trace",
                              "edge_s", "error_s"))
    if list(record["columns"]) != list(TRACE_COLUMNS):
        raise PlotDataError(f"{path}: trace columns {record['columns']} are not {TRACE_COLUMNS}")
    trace = lock_trace(record["trace"])
    edges = finite_vector("edge_s", record["edge_s"])
    errors = finite_vector("error_s", record["error_s"], edges.size)
    return dict(n=int(record["n"]), f_ref=float(record["f_ref_hz"]),
                release=float(record["release_s"]), lock_time_ns=float(record["lock_time_ns"]),
                trace=trace, edges=edges, errors=errors)

# ----------------------------------------------------------------------------
# Tuning points
# ----------------------------------------------------------------------------


def write_tuning(path, corner, commit, vdd, points):
    """Comment lines for the run, then band, vctl_v and freq_hz of each point."""
    lines = [f"# corner = {corner}", f"# commit = {commit}", f"# vdd = {vdd:.4f}",
             ",".join(TUNING_COLUMNS)]
    lines += [f"{band},{vctl:.5f},{freq:.6e}" for band, vctl, freq in points]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_tuning(path):
    path = Path(path)
    if not path.is_file():
        raise PlotDataError(f"missing tuning points {path}")
    meta, header, rows = {}, None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("#"):
            key, sign, value = line[1:].partition("=")
            if not sign:
                raise PlotDataError(f"{path}:{number}: unparsed comment {line!r}")
            meta[key.strip()] = value.strip()
        elif header is None:
            header = [field.strip() for field in line.split(",")]
            if header != list(TUNING_COLUMNS):
                raise PlotDataError(f"{path}: columns {header} are not {TUNING_COLUMNS}")
        else:
            try:
                band, vctl, freq = (float(field) for field in line.split(","))
            except ValueError:
                raise PlotDataError(f"{path}:{number}: unparsed row {line!r}") from None
            rows.append((band, vctl, freq))
    for key in ("corner", "commit", "vdd"):
        if key not in meta:
            raise PlotDataError(f"{path} names no {key}")
    if not rows:
        raise PlotDataError(f"{path} holds no points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(table[:, 2] <= 0):
        raise PlotDataError(f"{path}: a point is not finite or its frequency is not positive")
    bands = {}
    for band in range(8):
        chosen = table[table[:, 0] == band]
        if chosen.shape[0] < 2:
            raise PlotDataError(f"{path}: band {band} has {chosen.shape[0]} points, needs 2 or more")
        chosen = chosen[np.argsort(chosen[:, 1])]
        if np.any(np.diff(chosen[:, 1]) <= 0):
            raise PlotDataError(f"{path}: band {band} repeats a vctl point")
        bands[band] = (chosen[:, 1], chosen[:, 2])
    if set(table[:, 0]) - set(range(8)):
        raise PlotDataError(f"{path}: a band outside 0 to 7")
    return dict(corner=meta["corner"], commit=checked_commit(meta["commit"]),
                vdd=float(meta["vdd"]), bands=bands)


def band_ends(bands):
    """fmin (band 0's lowest point) and fmax (band 7's highest)."""
    return float(np.min(bands[0][1])), float(np.max(bands[7][1]))

# ----------------------------------------------------------------------------
# Transistor settling log
# ----------------------------------------------------------------------------

SETTLING_LINE = re.compile(r"^full settling cycle\s+(\d+): phase error\s+([-+]?\d+\.\d+) ps$")
CORNER_LINE = re.compile(r"^corner (\w+): ")
COMMIT_LINE = re.compile(r"^run commit = (\S+)$")


def read_settling(path):
    """Corner, commit, settled time and the phase error of each cycle from a full-settling log."""
    path = Path(path)
    if not path.is_file():
        raise PlotDataError(f"missing full-settling log {path}")
    corner = commit = settled = None
    cycles, errors = [], []
    for line in path.read_text().splitlines():
        line = line.strip()
        if match := SETTLING_LINE.match(line):
            cycles.append(int(match.group(1)))
            errors.append(float(match.group(2)) * 1e-12)
        elif line.startswith("full settling cycle"):
            raise PlotDataError(f"{path}: unparsed line {line!r}")
        elif corner is None and (match := CORNER_LINE.match(line)):
            corner = match.group(1)
        elif match := COMMIT_LINE.match(line):
            commit = match.group(1)
        elif line.startswith("full_settled_ns ="):
            settled = float(line.split("=", 1)[1])
    if corner is None or commit is None:
        raise PlotDataError(f"{path} names no {'corner' if corner is None else 'commit'}")
    if settled is None:
        raise PlotDataError(f"{path} has no full_settled_ns, so the run did not finish")
    if len(cycles) < 2 or cycles != list(range(len(cycles))):
        raise PlotDataError(f"{path}: the cycles are not 0, 1, 2 and so on")
    return dict(corner=corner, commit=checked_commit(commit), settled_ns=settled,
                cycles=np.array(cycles), errors=np.array(errors))
