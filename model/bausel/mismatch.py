# ============================================================================
# mismatch.py            seeded threshold mismatch on every FinFET
# ============================================================================

import math
import re

SIGMA_ONE_FIN_V = 0.015

DEVICE = re.compile(r"^N\S*\s", re.I)
FINS   = re.compile(r"\bnfin\s*=\s*([0-9.]+)\b", re.I)


class MismatchError(ValueError):
    pass


def with_mismatch(netlist, sigma_v=SIGMA_ONE_FIN_V):
    """Netlist text with delvtrand on every FinFET line, and the device count.

    ngspice evaluates agauss once for each expanded device, so every instance
    of a subcircuit draws its own threshold shift, and the deck's
    .options seed fixes the draws.
    """
    if not sigma_v > 0:
        raise MismatchError(f"sigma must be positive, got {sigma_v!r}")
    lines = []
    devices = 0
    for number, line in enumerate(netlist.splitlines(), 1):
        if DEVICE.match(line):
            if re.search(r"\bdelvtrand\s*=", line, re.I):
                raise MismatchError(f"line {number} already carries delvtrand: {line.strip()}")
            fins = FINS.search(line)
            if not fins or float(fins.group(1)) <= 0:
                raise MismatchError(f"line {number} is a FinFET without nfin: {line.strip()}")
            sigma = sigma_v / math.sqrt(float(fins.group(1)))
            line = f"{line} delvtrand={{agauss(0, {sigma:.6g}, 1)}}"
            devices += 1
        lines.append(line)
    if devices == 0:
        raise MismatchError("the netlist holds no FinFET")
    return "\n".join(lines) + "\n", devices


def seed_option(seed):
    """The deck line that fixes every draw of a run.

    ngspice keeps the first seed option of a deck, and signoff's corner
    header carries one, so this line must come before the header's include.
    """
    if int(seed) != seed or seed < 1:
        raise MismatchError(f"a seed is a positive integer, got {seed!r}")
    return f".options seed={int(seed)}\n"
