# ============================================================================
# junction.py            drain capacitance with and without junction terms
# ============================================================================

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from bausel import measure, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
# Each device is off, with its drain at mid-supply, so the AC current into
# the drain is the overlap and junction charge alone.

SYMBOLS   = spice.ROOT / "symbols"
TERMS     = ("asej", "adej", "psej", "pdej")
FREQUENCY = 1e9
NFIN      = (2, 12, 48)
DEVICES   = {"nfet": "nmos_lvt", "pfet": "pmos_lvt"}

# ----------------------------------------------------------------------------
# Junction terms from the symbols
# ----------------------------------------------------------------------------


def junction_terms(symbol, nfin):
    """The symbol's junction terms for one device, as they appear on a netlist line."""
    path = SYMBOLS / f"{symbol}.sym"
    if not path.exists():
        raise measure.MeasurementError(f"missing symbol {path}")
    match = re.search(r'format="([^"]*)"', path.read_text())
    if not match:
        raise measure.MeasurementError(f"{path} has no format line")
    text = match.group(1).replace("\\{", "{").replace("\\}", "}")
    found = {name: re.search(rf"\b{name}=(\{{[^}}]*\}})", text, flags=re.I) for name in TERMS}
    missing = [name for name, hit in found.items() if hit is None]
    if missing:
        raise measure.MeasurementError(f"{path} lacks {', '.join(missing)}")
    if int(nfin) != nfin or nfin < 1:
        raise measure.MeasurementError(f"nfin must be a whole number of fins, got {nfin}")
    return " ".join(f"{name}={hit.group(1).replace('@nfin', str(int(nfin)))}"
                    for name, hit in found.items())


def capacitance(current_imag, frequency, amplitude=1.0):
    """Capacitance seen by an AC source from the imaginary part of its own branch current.

    ngspice's branch current flows into the source's positive node, so a
    capacitor on that node draws a negative imaginary current.
    """
    value = -current_imag / (2 * math.pi * frequency * amplitude)
    if not math.isfinite(value) or value <= 0:
        raise measure.MeasurementError(f"no capacitive current: {current_imag} A at "
                                       f"{frequency} Hz")
    return value

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------


def deck(corner):
    vdd = corner.vdd
    lines = []
    for symbol, model in DEVICES.items():
        rail, gate = ("0", "0") if symbol == "nfet" else ("vdd", "vdd")
        for nfin in NFIN:
            for kind, terms in (("bare", ""), ("jn", junction_terms(symbol, nfin))):
                node = f"{symbol}{nfin}_{kind}"
                lines.append(f"v{node} {node} 0 dc {vdd / 2} ac 1\n"
                             f"n{node} {node} {gate} {rail} {rail} {model} l=20n "
                             f"nfin={nfin} {terms}\n")
    prints = "".join(f"let c_{node} = imag(i(v{node}))\nprint c_{node}\n"
                     for node in (f"{symbol}{nfin}_{kind}" for symbol in DEVICES
                                  for nfin in NFIN for kind in ("bare", "jn")))
    return f"""* junction bench
.include {corner.header}

vdd vdd 0 {vdd}
{"".join(lines)}
.control
ac lin 1 {FREQUENCY} {FREQUENCY}
{prints}echo bench_done = 1
.endc
.end
"""


def main():
    local = os.environ.get("BAUSEL_CORNER", "tt")
    workdir = spice.run_dir(f"junction/{local}")
    corner = spice.bench_corner(workdir=workdir, cells=[])
    result = spice.run_deck(deck(corner), workdir, "junction")
    spice.log_cpu("junction", result)

    print(f"{'device':8} {'nfin':>4} {'bare fF':>9} {'with fF':>9} {'added fF':>9} "
          f"{'per fin fF':>10}")
    for symbol, model in DEVICES.items():
        for nfin in NFIN:
            bare, total = (capacitance(result.values[f"c_{symbol}{nfin}_{kind}"], FREQUENCY)
                           for kind in ("bare", "jn"))
            added = total - bare
            print(f"{model:8} {nfin:4d} {1e15 * bare:9.4f} {1e15 * total:9.4f} "
                  f"{1e15 * added:9.4f} {1e15 * added / nfin:10.4f}")
            print(f"junction_{symbol}{nfin}_added_ff = {1e15 * added:.4f}")


if __name__ == "__main__":
    main()
