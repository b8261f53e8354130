# ============================================================================
# staticphase.py         zero-charge skew and static phase error
# ============================================================================
# Signs: skew is the ref edge's time less the fb edge's time, so a positive
# skew has fb early and widens dn. A charge is positive into the node (vctl
# or vbp). up draws charge out of both nodes and speeds the ring.

import re

import numpy as np

from bausel.measure import MeasurementError, checked_number, checked_positive, checked_waveform, checked_window, crossings

# ----------------------------------------------------------------------------
# Window sums
# ----------------------------------------------------------------------------


def window_charge(t, current, t_start, t_stop):
    """Charge (C) of a current over a window, with the window's ends interpolated."""
    t, current = checked_waveform(t, current, "current")
    t_start, t_stop = checked_window(t, t_start, t_stop)
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    return float(np.trapezoid(np.interp(times, t, current), times))


def meter_charge(t, level, scale, t_start, t_stop):
    """Charge over a window from a charge meter's level, scale coulombs a volt.

    ngspice cuts to backward Euler for the first step after each breakpoint,
    so a trapezoidal sum of a probe current drifts from the charge that the
    circuit's own capacitors took. A capacitor fed by the probe current
    keeps the same account, and the charge is its change in level.
    """
    t, level = checked_waveform(t, level, "meter level")
    scale = checked_positive("meter scale", scale)
    t_start, t_stop = checked_window(t, t_start, t_stop)
    start, stop = np.interp([t_start, t_stop], t, level)
    return float(scale * (stop - start))


def pulse_charge(t, level, scale, cycle, quiet):
    """Charge of a meter over a cycle less its steady current, and that current.

    The steady current is the meter's slope over a quiet span. It is a DC
    load that the loop takes out with the integral path, so only the rest
    of the cycle's charge acts as a pulse.
    """
    total = meter_charge(t, level, scale, *cycle)
    steady = meter_charge(t, level, scale, *quiet) / (quiet[1] - quiet[0])
    return total - steady * (cycle[1] - cycle[0]), steady


def window_mean(t, values, t_start, t_stop, name="signal"):
    """Time average of a signal over a window."""
    t, values = checked_waveform(t, values, name)
    return window_charge(t, values, t_start, t_stop) / (t_stop - t_start)


def tail_currents(sink, source):
    """Magnitudes of a pump's sink and source currents from device ids sums.

    BSIM-CMG gives ids from drain to source, so a sink tail reads positive
    and a source tail negative. Any other sign means the sums picked the
    wrong devices.
    """
    sink = checked_number("sink current", sink)
    source = checked_number("source current", source)
    if sink <= 0 or source >= 0:
        raise MeasurementError(f"tail currents of the wrong sign: sink {sink:.3e} A, "
                               f"source {source:.3e} A")
    return sink, -source


def check_pulses(t, up, dn, level, t_start, t_stop):
    """Fails unless exactly one up and one dn pulse start inside the window."""
    for name, signal in (("up", up), ("dn", dn)):
        times, values = checked_waveform(t, signal, name)
        t_start, t_stop = checked_window(times, t_start, t_stop)
        rises = crossings(times, values, level, "rise")
        count = int(np.count_nonzero((rises > t_start) & (rises < t_stop)))
        if count != 1:
            raise MeasurementError(f"{count} {name} pulses in the measured cycle, needs 1")

# ----------------------------------------------------------------------------
# Zero-charge skew
# ----------------------------------------------------------------------------


def balance_skew(charge, up_current, dn_current):
    """Skew at which a pump's net charge over a cycle is zero.

    A skew widens dn when positive and up when negative, so the slope is
    the source current on one side of zero and the sink current on the
    other: Q(s) = Q_0 + I_dn s for s > 0 and Q_0 + I_up s for s < 0.
    """
    charge = checked_number("charge", charge)
    up_current = checked_positive("up current", up_current)
    dn_current = checked_positive("dn current", dn_current)
    return -charge / (dn_current if charge < 0 else up_current)


def charge_at(charge, up_current, dn_current, skew):
    """Net charge of a pump over a cycle at a skew, on the same two slopes."""
    charge = checked_number("charge", charge)
    skew = checked_number("skew", skew)
    slope = checked_positive("dn current", dn_current) if skew > 0 else checked_positive("up current", up_current)
    return charge + slope * skew

# ----------------------------------------------------------------------------
# Static phase error
# ----------------------------------------------------------------------------


def static_error(skew, prop_charge, prop_up, prop_dn, k_p, f_out):
    """Error of the mean output edge against ref, and pump_prop's net pulse, at a skew.

    pump_prop's net charge Q_p into vbp kicks the output by -k_p Q_p cycles
    each reference cycle, and the integral path takes the kick back evenly
    over the cycle. The kick is taken as acting at once, so the output
    edges sit on average half a kick from the fb-sampled phase; a kick
    spread over vbp's recovery gives less. The error counts positive when
    the output leads ref, as the skew does.
    """
    skew = checked_number("skew", skew)
    k_p = checked_number("k_p", k_p)
    f_out = checked_positive("output frequency", f_out)
    charge = charge_at(prop_charge, prop_up, prop_dn, skew)
    kick = -k_p * charge / f_out
    net_pulse = charge / (prop_dn if charge > 0 else prop_up)
    return dict(error=skew + kick / 2, kick=kick, prop_charge=charge, prop_net=net_pulse)


def worst_magnitude(values):
    """The value of largest magnitude, with its sign, failing on a missing or undecided one."""
    values = list(values)
    if not values:
        raise MeasurementError("no figure to take the worst of")
    numbers = [checked_number("figure", value) for value in values]
    return max(numbers, key=abs)


def check_spread(charges, label):
    """Fails when every seed gave the same charge, as when no draw reached the devices."""
    numbers = [checked_number("charge", value) for value in charges]
    if len(numbers) < 2:
        raise MeasurementError(f"{label}: {len(numbers)} seeds, a spread needs 2")
    scale = max(abs(value) for value in numbers)
    if scale == 0 or max(numbers) - min(numbers) <= 1e-6 * scale:
        raise MeasurementError(f"{label}: every seed gave the same charge, so the mismatch "
                               "draws did not change with the seed")

# ----------------------------------------------------------------------------
# Pump tail devices
# ----------------------------------------------------------------------------


def drain_devices(netlist, cell, node):
    """Names of a cell's FinFETs whose drain is node, in lower case as ngspice keeps them.

    A cell missing from the netlist, or a node that no device drains, fails.
    """
    text = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b", text, flags=re.M | re.S | re.I)
    if not match:
        raise MeasurementError(f"no .subckt {cell} in the cell netlist")
    names = []
    for line in match.group(0).splitlines():
        fields = line.split()
        device = len(fields) > 4 and re.match(r"^N", fields[0], re.I)
        if device and fields[1].lower() == node.lower():
            names.append(fields[0].lower())
    if not names:
        raise MeasurementError(f"no device of {cell} has its drain on {node}")
    return names


def ids_sum(instance, devices):
    """ngspice expression summing the ids of devices in a subcircuit instance."""
    if not devices:
        raise MeasurementError("no device to sum")
    return " + ".join(f"@n.{instance}.{device}[ids]" for device in devices)

