# ============================================================================
# buffer.py              output buffer duty cycle and power bench
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from bausel import measure, spice  # noqa: E402
from bausel.blocks import buffer_state  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus and load
# ----------------------------------------------------------------------------
# The ring stand-in swings from vdd down to a point of the control window
# with edges of a quarter period, and its node carries 10 fF, a part of the
# ring output's own capacitance. The duty figure is the worst over the
# window's two ends and its middle. The 20 fF load is the specification's,
# so it does not spread with cap_scale.

FREQUENCY  = 5.0e9
WINDOW     = 0.25
SOURCE_OHM = 100
LOGIC_OHM  = 1000
RING_NODE  = 10e-15
EDGE_SHARE = 0.25
LOAD       = 20e-15
MAX_STEP   = 1e-12
SETTLE     = 4
CYCLES     = 10


# The stop time is printed to seven digits, as wrdata prints it, because the
# runner checks that the waveform reaches the stop time of the deck.

def deck(corner, low, step=MAX_STEP):
    period = 1 / FREQUENCY
    edge = EDGE_SHARE * period
    flat = period / 2 - edge
    stop = (SETTLE + CYCLES + 0.5) * period
    return f"""* buffer bench
.include {corner.header}
.include {corner.netlist}
.options method=trap

vdd vdd 0 {corner.vdd}
vss vss 0 0
vrp srcp 0 pulse({low} {corner.vdd} 0 {edge} {edge} {flat} {period})
vrn srcn 0 pulse({corner.vdd} {low} 0 {edge} {edge} {flat} {period})
rrp srcp inp {SOURCE_OHM}
rrn srcn inn {SOURCE_OHM}
crp inp 0 {RING_NODE}
crn inn 0 {RING_NODE}

voe src_oe 0 {corner.vdd}
roe src_oe oe {LOGIC_OHM}
xbuf inp inn oe vdd out vdd vss buffer
cload out 0 {LOAD:g}
.ic {buffer_state("xbuf.")}

.control
tran {step / 4} {stop:.6e} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out) i(vdd)
echo bench_done = 1
.endc
.end
"""

# ----------------------------------------------------------------------------
# Duty cycle
# ----------------------------------------------------------------------------


def duty_cycle(rises, falls):
    """Mean high time over period, in percent, over the whole cycles from the first rise."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if not (np.all(np.isfinite(rises)) and np.all(np.isfinite(falls))):
        raise measure.MeasurementError("edge times hold NaN or infinite values")
    if rises.size < 2:
        raise measure.MeasurementError(f"{rises.size} rising edges, duty needs at least 2")
    shares = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise measure.MeasurementError(f"{inside.size} falling edges in the cycle from "
                                           f"{start:.4e} s")
        shares.append((inside[0] - start) / (end - start))
    return 100 * float(np.mean(shares))


def worst_duty(duties):
    """The duty cycle farthest from 50 %."""
    duties = [float(duty) for duty in duties]
    if not duties or not np.all(np.isfinite(duties)):
        raise measure.MeasurementError(f"no usable duty cycle in {duties}")
    return max(duties, key=lambda duty: abs(duty - 50))


def run(corner, name, low):
    result, step = spice.run_retrying(lambda step: deck(corner, low, step),
                                spice.run_dir(f"buffer/{corner.name}_{name}"), name, MAX_STEP)
    spice.log_cpu(name, result, steps=int((SETTLE + CYCLES) / FREQUENCY / step))
    t, out, supply = measure.read_waves(result.workdir / "waves.txt",
                                        ["time", "v(out)", "i(vdd)"])
    start = SETTLE / FREQUENCY
    half = corner.vdd / 2
    rises = measure.crossings(t, out, half, "rise")
    falls = measure.crossings(t, out, half, "fall")
    rises = rises[rises > start]
    duty = duty_cycle(rises, falls)
    power = measure.average_power(t, supply, corner.vdd, rises[0], rises[-1])
    return duty, power, result.cpu_s


def main():
    local = os.environ.get("BAUSEL_CORNER", "tt")
    corner = spice.bench_corner(workdir=spice.run_dir(f"buffer/{local}"), cells=["buffer"])
    lows = {"low": WINDOW, "mid": corner.vdd / 2, "high": corner.vdd - WINDOW}

    cpu = 0
    duties = []
    for name, low in lows.items():
        duty, power, seconds = run(corner, name, low)
        cpu += seconds
        duties.append(duty)
        print(f"buffer_duty_{name}_pct = {duty:.2f}")
        if name == "mid":
            print(f"buffer_power_uw = {power * 1e6:.1f}")
    print(f"buffer_duty_pct = {worst_duty(duties):.2f}")
    print(f"buffer_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
