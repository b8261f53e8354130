# ============================================================================
# test_mismatch.py       threshold mismatch on netlist lines
# ============================================================================

import math
import os
import shutil
import subprocess

import pytest

from bausel.mismatch import MismatchError, seed_option, with_mismatch

CELL = """.subckt pair a b vss
NM1 a b vss vss nmos_lvt l=20n nfin=4 asej={ 4 * 27e-9 * 34e-9 }
NM2 b a vss vss nmos_lvt l=20n nfin=16
CW1 a vss {cwire}
.ends
"""


def test_sigma_scales_with_fins():
    text, devices = with_mismatch(CELL)
    assert devices == 2
    first, second = [line for line in text.splitlines() if line.startswith("NM")]
    assert first.endswith(f"delvtrand={{agauss(0, {0.015 / 2:.6g}, 1)}}")
    assert second.endswith(f"delvtrand={{agauss(0, {0.015 / 4:.6g}, 1)}}")
    assert "CW1 a vss {cwire}" in text


def test_other_lines_untouched():
    text, _ = with_mismatch(CELL)
    assert [line for line in text.splitlines() if not line.startswith("NM")] == \
        [line for line in CELL.splitlines() if not line.startswith("NM")]


def test_device_without_fins_fails():
    with pytest.raises(MismatchError):
        with_mismatch("NM1 a b 0 0 nmos_lvt l=20n\n")


def test_second_delvtrand_fails():
    with pytest.raises(MismatchError):
        with_mismatch("NM1 a b 0 0 nmos_lvt l=20n nfin=2 delvtrand=0.01\n")


def test_empty_netlist_fails():
    with pytest.raises(MismatchError):
        with_mismatch("* nothing here\n")


def test_bad_seed_fails():
    assert seed_option(3) == ".options seed=3\n"
    for seed in (0, -1, 1.5):
        with pytest.raises(MismatchError):
            seed_option(seed)


DECK = """* three mismatched instances
.include {model}
{seed}.subckt dev d g
{device}
.ends
vg g 0 0.35
v1 d1 0 0.7
v2 d2 0 0.7
v3 d3 0 0.7
x1 d1 g dev
x2 d2 g dev
x3 d3 g dev
.control
op
print i(v1) i(v2) i(v3)
.endc
.end
"""


def run_deck(tmp_path, text):
    """ngspice's output for a deck, on the kit's FinFET models."""
    root = os.environ.get("PDK_ROOT")
    if not root or not shutil.which("ngspice"):
        pytest.fail("ngspice and PDK_ROOT are needed for the deck tests")
    (tmp_path / ".spiceinit").write_text(
        f"set num_threads=1\nosdi {root}/asap7/models/osdi/bsimcmg.osdi\n")
    model = f"{root}/asap7/models/ngspice/7nm_TT.pm"
    (tmp_path / "deck.sp").write_text(text.replace("{model}", model))
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                          text=True, check=True).stdout


def currents(tmp_path, seed):
    device, _ = with_mismatch("N1 d g 0 0 nmos_lvt l=20n nfin=1")
    log = run_deck(tmp_path, DECK.replace("{seed}", seed_option(seed)).replace("{device}", device))
    return [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("i(v")]


def test_instances_differ_and_seed_repeats(tmp_path):
    first = currents(tmp_path, 5)
    again = currents(tmp_path, 5)
    other = currents(tmp_path, 6)
    assert len(first) == 3 and first == again
    assert len(set(first)) == 3
    assert other != first
    spread = max(map(abs, first)) / min(map(abs, first))
    assert 1.001 < spread < 3 and math.isfinite(spread)


# ----------------------------------------------------------------------------
# Seed ahead of a header that carries its own
# ----------------------------------------------------------------------------

HEADER_DECK = """* seed order
{seed}.include {model}
.option seed=1
.subckt dev d g
{device}
.ends
vg g 0 0.35
vd d 0 0.7
x1 d g dev
.control
op
print i(vd)
.endc
.end
"""


def drain_current(tmp_path, seed):
    device, _ = with_mismatch("N1 d g 0 0 nmos_lvt l=20n nfin=1")
    seed_line = "" if seed is None else seed_option(seed)
    log = run_deck(tmp_path, HEADER_DECK.replace("{seed}", seed_line).replace("{device}", device))
    return [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("i(vd)")]


def test_seed_ahead_of_the_header_takes(tmp_path):
    header_only = drain_current(tmp_path, None)
    five, six = drain_current(tmp_path, 5), drain_current(tmp_path, 6)
    assert len(header_only) == len(five) == len(six) == 1
    assert len({header_only[0], five[0], six[0]}) == 3
    assert drain_current(tmp_path, 5) == five
