# ============================================================================
# edgenoise.py           edge jitter of logic blocks from kicks and .noise
# ============================================================================

import math
import re
from dataclasses import dataclass

import numpy as np

from .noise import BAND_LOW, WHITE_AT, NoiseError, positive, spectrum_at, vector

KICK_FRACTIONS = (-2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5)   # of the node's edge time
EDGE_TIME_MIN  = 2e-12
EDGE_TIME_MAX  = 40e-12
STATIC_SWING   = 0.05         # of vdd, below which a node is taken as static
SUPPLIES       = ("vdd", "vss", "0")

# ----------------------------------------------------------------------------
# Cell nodes
# ----------------------------------------------------------------------------


def subckt_nodes(netlist_text, cell):
    """Ports (supplies included) and internal nodes of a cell, in netlist order."""
    lines, inside, ports = [], False, None
    for raw in netlist_text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.lower().lstrip("*").split()
        if words[:2] == [".subckt", cell.lower()]:
            inside, ports = True, words[2:]
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and line and not line.startswith("*"):
            lines.append(line.lower())
    if ports is None:
        raise NoiseError(f"no subcircuit {cell} in the netlist")

    internal = []
    for line in lines:
        words = line.split()
        if words[0].startswith("n"):
            terminals = words[1:5]
        elif words[0].startswith(("c", "r")):
            terminals = words[1:3]
        else:
            raise NoiseError(f"unexpected element in {cell}: {words[0]}")
        for node in terminals:
            if node not in ports and node not in SUPPLIES and node not in internal:
                internal.append(node)
    return ports, internal

# ----------------------------------------------------------------------------
# Node crossings before an event
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Crossing:
    node: str
    offset: float              # from the event (s)
    edge_time: float           # 20 to 80 % of the swing at the crossing slope (s)


def node_crossings(node, t, v, event, window, vdd):
    """Mid-swing crossings of a node inside (event + window[0], event + window[1]).

    A node that swings less than STATIC_SWING of vdd inside the window gives none.
    """
    t = vector("time", t, 3)
    v = vector(f"{node} voltage", v, 3)
    if t.size != v.size:
        raise NoiseError(f"{node}: time and voltage differ in length")
    inside = (t >= event + window[0]) & (t <= event + window[1])
    if np.count_nonzero(inside) < 3:
        raise NoiseError(f"{node}: fewer than 3 points in the window")
    low, high = float(np.min(v[inside])), float(np.max(v[inside]))
    if high - low < STATIC_SWING * vdd:
        return []
    middle = (low + high) / 2
    tw, vw = t[inside], v[inside] - middle
    crossings = []
    # a sample exactly at the middle counts once, with the pair that ends on it
    rising = (vw[:-1] < 0) & (vw[1:] >= 0)
    falling = (vw[:-1] > 0) & (vw[1:] <= 0)
    for index in np.nonzero(rising | falling)[0]:
        slope = (vw[index + 1] - vw[index]) / (tw[index + 1] - tw[index])
        at = tw[index] - vw[index] / slope
        edge = float(np.clip(0.6 * (high - low) / abs(slope), EDGE_TIME_MIN, EDGE_TIME_MAX))
        crossings.append(Crossing(node, float(at - event), edge))
    return crossings


def kick_offsets(crossing, fractions=KICK_FRACTIONS):
    return [crossing.offset + fraction * crossing.edge_time for fraction in fractions]

# ----------------------------------------------------------------------------
# Kick placement
# ----------------------------------------------------------------------------
# Each kick gets an event of its own, and the span from the kick to its
# event (with a guard) may overlap no other kick's span, so no event sees
# two kicks.


@dataclass(frozen=True)
class Kick:
    group: str
    node: str
    offset: float
    event: int                 # index into the group's base events
    time: float


def place_kicks(requests, events, start, guard=20e-12):
    """Kicks for (group, node, offset) requests on the given base events of each group.

    events maps a group to its sorted base event times. A request takes the
    first event of its group after start whose span is free.
    """
    taken, kicks = [], []
    cursor = {group: 0 for group in events}
    for group, node, offset in requests:
        if group not in events:
            raise NoiseError(f"no events for group {group}")
        times = vector(f"{group} events", events[group], 1)
        while True:
            index = cursor[group]
            if index >= times.size:
                raise NoiseError(f"{group}: too few events for its kicks")
            cursor[group] += 1
            event = times[index]
            if event + min(offset, 0.0) - guard < start:
                continue
            span = (event + min(offset, 0.0) - guard, event + max(offset, 0.0) + guard)
            if all(span[1] <= other[0] or span[0] >= other[1] for other in taken):
                taken.append(span)
                kicks.append(Kick(group, node, offset, index, float(event + offset)))
                break
    return kicks


def kick_pwl(times, charge, width=2e-12):
    """PWL points of triangular current kicks of the given charge, one at each time."""
    times = np.sort(vector("kick times", times, 1))
    if np.any(np.diff(times) <= width):
        raise NoiseError("kicks on one node overlap")
    peak = 2 * charge / positive("kick width", width)
    points = ["0 0"]
    for time in times:
        points += [f"{time - width / 2:.7e} 0", f"{time:.7e} {peak:.5e}",
                   f"{time + width / 2:.7e} 0"]
    return f"pwl({' '.join(points)})"

# ----------------------------------------------------------------------------
# Event shifts
# ----------------------------------------------------------------------------


def event_shifts(base, kicked, indices, quiet_limit):
    """Shift of each kicked event against the base, and the largest shift of the rest.

    A rest shift over quiet_limit means a kick reached an event not its own,
    or the two runs lost step with each other.
    """
    base = vector("base events", base, 1)
    kicked = vector("kicked events", kicked, 1)
    if kicked.size < base.size:
        raise NoiseError(f"kicked run has {kicked.size} events, base run {base.size}")
    indices = np.asarray(indices, dtype=int)
    if indices.size and (indices.min() < 0 or indices.max() >= base.size):
        raise NoiseError("kick event index outside the base events")
    shifts = kicked[:base.size] - base
    rest = np.delete(shifts, indices)
    largest = float(np.max(np.abs(rest))) if rest.size else 0.0
    if largest > quiet_limit:
        raise NoiseError(f"an event without a kick moved by {largest:.3e} s")
    return shifts[indices], largest

# ----------------------------------------------------------------------------
# Edge jitter
# ----------------------------------------------------------------------------
# With h(t) the event shift per coulomb put into a node at t, and a short-
# circuit noise current of white floor W(t) and flicker excess F(t, f) at
# that node, one event carries
#     white variance     (1/2) integral h^2 W dt
#     flicker amplitude  integral h sqrt(F) dt
# The nodes are taken as independent. Events at rate f_e give a time error
# spectrum S_t(f) = sum A^2 + 2 var / f_e below f_e / 2.


@dataclass
class NodeSamples:
    node: str
    offsets: np.ndarray        # s, from the event
    sensitivity: np.ndarray    # s/C
    freqs: np.ndarray          # Hz
    psd: np.ndarray            # A^2/Hz, one row an offset

    def __post_init__(self):
        self.offsets = vector(f"{self.node} offsets", self.offsets, 2)
        self.sensitivity = vector(f"{self.node} sensitivity", self.sensitivity, 2)
        self.freqs = vector(f"{self.node} noise frequencies", self.freqs, 2)
        self.psd = np.asarray(self.psd, dtype=float)
        if self.sensitivity.size != self.offsets.size:
            raise NoiseError(f"{self.node}: sensitivity and offsets differ in length")
        if self.psd.shape != (self.offsets.size, self.freqs.size):
            raise NoiseError(f"{self.node}: noise table is {self.psd.shape}, expected "
                             f"{(self.offsets.size, self.freqs.size)}")
        if not np.all(np.isfinite(self.psd)) or np.any(self.psd <= 0):
            raise NoiseError(f"{self.node}: noise table holds a value that is not positive")
        if np.any(np.diff(self.freqs) <= 0):
            raise NoiseError(f"{self.node}: noise frequencies must rise")
        if self.freqs[0] > BAND_LOW or self.freqs[-1] < WHITE_AT:
            raise NoiseError(f"{self.node}: noise frequencies do not span {BAND_LOW:.0e} to "
                             f"{WHITE_AT:.0e} Hz")
        order = np.argsort(self.offsets)
        if np.any(np.diff(self.offsets[order]) <= 0):
            raise NoiseError(f"{self.node}: two samples at one offset")
        self.offsets, self.sensitivity, self.psd = (self.offsets[order],
                                                    self.sensitivity[order], self.psd[order])

    def white(self):
        return np.array([spectrum_at(self.freqs, row, WHITE_AT) for row in self.psd])

    def variance(self):
        """White variance of the event time (s^2)."""
        return float(np.trapezoid(self.sensitivity ** 2 * self.white() / 2, self.offsets))

    def flicker_amplitude(self, f):
        """Event time amplitude (s/sqrt(Hz)) of the flicker excess at offsets f."""
        f = vector("offsets", f, 1)
        white = self.white()
        result = np.empty(f.size)
        for index, offset in enumerate(f):
            level = np.array([spectrum_at(self.freqs, row, offset) for row in self.psd])
            excess = np.sqrt(np.maximum(level - white, 0.0))
            result[index] = np.trapezoid(self.sensitivity * excess, self.offsets)
        return result


def event_psd(f, samples, event_rate):
    """Single-sided time error spectrum (s^2/Hz) of events at event_rate, at offsets f."""
    f = vector("offsets", f, 1)
    event_rate = positive("event rate", event_rate)
    if np.max(f) > event_rate / 2 * (1 + 1e-9):
        raise NoiseError(f"offsets reach past half the event rate {event_rate:.3g} Hz")
    if not samples:
        raise NoiseError("no node samples")
    variance = sum(node.variance() for node in samples)
    flicker = sum(node.flicker_amplitude(f) ** 2 for node in samples)
    return flicker + 2 * variance / event_rate


def input_referred_to_output(loop, f, psd):
    """Time error at the pfd's inputs to output time error, through H."""
    return np.asarray(psd) * np.abs(loop.closed_loop(f)) ** 2

# ----------------------------------------------------------------------------
# Noise deck values
# ----------------------------------------------------------------------------

VALUE_NAME = re.compile(r"^s(\d+)\[(\d+)\]$")


def sample_spectra(values, points, freqs):
    """Table (points x freqs) of PSD from printed densities s<point>[<k>] and f<point>[<k>]."""
    freqs = vector("noise frequencies", freqs, 2)
    table = np.empty((points, freqs.size))
    for point in range(points):
        for k in range(freqs.size):
            try:
                printed_f = values[f"f{point}[{k}]"]
                density = values[f"s{point}[{k}]"]
            except KeyError as missing:
                raise NoiseError(f"noise value {missing} missing") from None
            if not math.isclose(printed_f, freqs[k], rel_tol=1e-5):
                raise NoiseError(f"noise point {point} is at {printed_f:.4g} Hz, not "
                                 f"{freqs[k]:.4g} Hz")
            table[point, k] = density ** 2
    return table
