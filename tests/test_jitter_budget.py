# ============================================================================
# test_jitter_budget.py  model log, event checks and cycle charge of the budget
# ============================================================================

import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import jitter_budget                                              # noqa: E402
from bausel.spice import SimulationError                          # noqa: E402

FIT = {"corner": "tt", "operating_points": {"20": {"band": 6, "vctl_v": 0.3561}},
       "i_int_by_n_a": {"10": 5.5e-6, "20": 9.351e-6}}
LINES = {
    "fit": "corner fit: " + json.dumps(FIT),
    "point": "N 20: band 6, table vctl 0.3559 V runs 5.0057 GHz, K_VCO -30.70 GHz/V (-6.13 /V), "
             "vctl for 5.00 GHz 0.3561 V, vbp 0.3558 V, vbn 0.3337 V",
    "kick": "kick run: 5.0061 GHz, df/dvbp -21.34 GHz/V, df/dvbn 16.89 GHz/V, ISF rms 4.6e+13 rad/C",
    "ring": "  ring         1.688 ps rms, L -123.7, -105.6, -102.8 dBc/Hz at 0.1, 1, 10 MHz",
    "biasgen": "  biasgen      2.730 ps rms, L -114.0, -100.3, -98.4 dBc/Hz at 0.1, 1, 10 MHz",
    "pump_int": "  pump_int     1.873 ps rms, L -90.8, -92.4, -109.6 dBc/Hz at 0.1, 1, 10 MHz",
    "pump_prop": "  pump_prop    0.335 ps rms, L -138.1, -119.8, -116.9 dBc/Hz at 0.1, 1, 10 MHz",
    "supply": "supply: ring and biasgen -0.803 GHz/V, pump_int net 387.732 uA/V, pump_prop net "
              "-586.478 uA/V; peak parts ring and biasgen 19.282 ps, pump_int 1.863 ps, "
              "pump_prop 4.681 ps",
    "rj": "rj_ps = 3.731",
    "dj": "dj_ps = 25.826",
}


def log(**changes):
    lines = dict(LINES, **changes)
    return "\n".join(line for line in lines.values() if line is not None)


def test_model_log_values_and_units():
    found = jitter_budget.read_model_log(log())
    assert found["shares"] == pytest.approx(dict(ring=1.688e-12, biasgen=2.730e-12,
                                                 pump_int=1.873e-12, pump_prop=0.335e-12), rel=1e-9, abs=0)
    assert found["rj_ps"] == pytest.approx(3.731e-12, rel=1e-9, abs=0)
    assert found["dj_ps"] == pytest.approx(25.826e-12, rel=1e-9, abs=0)
    assert found["f_out"] == pytest.approx(5.0061e9)
    assert found["point"] == pytest.approx(dict(band=6, vbp=0.3558, vbn=0.3337, vctl=0.3561))
    assert found["i_int"] == pytest.approx(9.351e-6)
    assert found["supply"]["k_supply"] == pytest.approx(-0.803e9)
    assert found["supply"]["pump_prop"] == pytest.approx(4.681e-12, rel=1e-9, abs=0)
    assert found["supply"]["ring_biasgen"] == pytest.approx(19.282e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("changes", [
    dict(fit=None), dict(point=None), dict(kick=None), dict(biasgen=None), dict(supply=None),
    dict(rj=None), dict(dj=None), dict(fit="corner fit: {\"corner\": \"tt\", "),
    dict(fit="corner fit: " + json.dumps({"corner": "tt", "operating_points": {}})),
    dict(point=LINES["point"].replace("band 6", "band 5")),
    dict(rj="rj_ps = 3.7x1"),
])
def test_model_log_rejects_a_missing_or_garbled_line(changes):
    with pytest.raises(ValueError):
        jitter_budget.read_model_log(log(**changes))

# ----------------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------------


def test_periodic_events_extend_a_settled_run():
    events = np.array([0.1e-9, 1.2e-9, 1.6e-9, 2.0e-9, 2.4e-9])
    got = jitter_budget.periodic(events, 0.4e-9, 1e-9, 4.1e-9)
    assert got == pytest.approx(1.2e-9 + 0.4e-9 * np.arange(8), abs=1e-18)
    with pytest.raises(SimulationError):
        jitter_budget.periodic(events + np.array([0, 0, 0, 1e-14, 0]), 0.4e-9, 1e-9, 4e-9)
    with pytest.raises(SimulationError):
        jitter_budget.periodic(events, 0.4e-9, 2.2e-9, 4e-9)


def test_shifts_of_kicked_events_and_the_quiet_check():
    expected = 1e-9 + 0.2e-9 * np.arange(10)
    got = expected.copy()
    got[[2, 5]] += [-300e-15, 120e-15]
    got[7] += 4e-15
    shifts, quiet = jitter_budget.shifts_checked("g", expected, got, [2, 5], [])
    assert shifts == pytest.approx([-300e-15, 120e-15], abs=1e-18)
    assert quiet == pytest.approx(4e-15, abs=1e-18)

    # a quiet event over 5 % of the largest kicked shift fails, unless a kick span holds it
    got[7] += 20e-15
    with pytest.raises(SimulationError):
        jitter_budget.shifts_checked("g", expected, got, [2, 5], [])
    _, quiet = jitter_budget.shifts_checked("g", expected, got, [2, 5],
                                            [(expected[7] - 1e-12, expected[7] + 1e-12)])
    assert quiet == 0.0
    with pytest.raises(SimulationError):
        jitter_budget.shifts_checked("g", expected, got[:4], [2, 5], [])


def test_cycle_charge_of_a_known_pulse():
    t = np.linspace(0, 1.2e-9, 12001)
    edges = np.array([0.3e-9, 0.6e-9, 0.9e-9])
    current = np.zeros_like(t)
    for k, edge in enumerate(edges):
        current[(t >= edge + 20e-12) & (t < edge + 60e-12)] = 10e-6 * (k + 1)
    charges = jitter_budget.cycle_charges({"time": t, "i(vint)": current}, edges)
    assert charges == pytest.approx(np.array([1, 2, 3]) * 10e-6 * 40e-12, rel=0.01, abs=0)
    with pytest.raises(SimulationError):
        jitter_budget.cycle_charges({"time": t, "i(vint)": current}, np.array([2e-9]))


def test_kick_spans_cover_kick_and_event():
    from bausel.edgenoise import Kick
    spans = jitter_budget.kick_spans([Kick("g", "n", -30e-12, 0, 1e-9),
                                      Kick("g", "n", 40e-12, 1, 2e-9)])
    assert spans[0] == pytest.approx((1e-9 - 20e-12, 1.03e-9 + 20e-12), abs=1e-18)
    assert spans[1] == pytest.approx((1.96e-9 - 20e-12, 2e-9 + 20e-12), abs=1e-18)

# ----------------------------------------------------------------------------
# Instances
# ----------------------------------------------------------------------------

NETLIST = """.subckt buffer inp inn oe en out vdd vss
NMNA1 da inn ta vss nmos_lvt l=20n nfin=10
NMP3A out qa vdd vdd pmos_lvt l=20n nfin=34
NMN3A out qa vss vss nmos_lvt l=20n nfin=28
.ends
"""


def test_instance_nets_and_kicked_nodes():
    block = jitter_budget.CHAIN["buffer"]
    nets = jitter_budget.instance_nets(NETLIST, block)
    assert nets == {"inp": "inp", "inn": "inn", "oe": "oe", "out": "clk_out", "da": "xbuf.da",
                    "ta": "xbuf.ta", "qa": "xbuf.qa"}
    assert jitter_budget.kicked_nodes(nets, block) == {"out": "clk_out", "da": "xbuf.da",
                                                       "ta": "xbuf.ta", "qa": "xbuf.qa"}
    with pytest.raises(SimulationError):
        jitter_budget.instance_nets(NETLIST, jitter_budget.CHAIN["divp"] | {"cell": "buffer"})
    with pytest.raises(SimulationError):
        jitter_budget.kicked_nodes(nets, dict(block, nodes=["pa"]))


def test_restrict_names_nodes_of_a_group(monkeypatch):
    monkeypatch.setattr(jitter_budget, "CHAIN", {group: dict(block) for group, block
                                                 in jitter_budget.CHAIN.items()})
    monkeypatch.setattr(jitter_budget, "PFD", dict(jitter_budget.PFD))
    jitter_budget.restrict(["buffer:pa", "pfd:foot_up", "buffer:qa"])
    assert jitter_budget.CHAIN["buffer"]["nodes"] == ["pa", "qa"]
    assert jitter_budget.PFD["nodes"] == ["foot_up"]
    assert "nodes" not in jitter_budget.CHAIN["div2"]
    for item in ("pump:mn1", "buffer", "buffer:"):
        with pytest.raises(ValueError):
            jitter_budget.restrict([item])


def test_carried_shifts_take_off_the_cycle_before():
    # each kick leaves 2 % of its shift in every later cycle
    cycles = np.array([3, 5, 7])
    own = np.array([-400e-15, 250e-15, -100e-15])
    shifts = np.zeros(9)
    for cycle, shift in zip(cycles, own):
        shifts[cycle] += shift
        shifts[cycle + 1:] += 0.02 * shift
    got, carry = jitter_budget.carried_shifts(shifts, cycles)
    assert got == pytest.approx(own, abs=1e-18)
    assert carry == pytest.approx(0.02 * 400e-15, rel=1e-6, abs=0)

    # a carry that moves by more than 5 % of the largest shift fails
    shifts[6] += 30e-15
    with pytest.raises(SimulationError):
        jitter_budget.carried_shifts(shifts, cycles)


@pytest.mark.parametrize("cycles", [np.array([0, 3]), np.array([3, 8]), np.array([3, 4]),
                                    np.array([], dtype=int)])
def test_carried_shifts_need_a_free_cycle_on_each_side(cycles):
    with pytest.raises(SimulationError):
        jitter_budget.carried_shifts(np.zeros(9), cycles)
