# ============================================================================
# test_biasgen_noise.py  model bench log and netlist read by the group run
# ============================================================================

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import biasgen_noise                                              # noqa: E402
from bausel.spice import SimulationError                          # noqa: E402

FIT = {"corner": "tt", "operating_points": {"10": {"band": 2, "vctl_v": 0.35529},
                                            "20": {"band": 7, "vctl_v": 0.3508}}}
KICK = "kick run: 5.0110 GHz, df/dvbp -22.51 GHz/V, df/dvbn 13.08 GHz/V, ISF rms 4.075e+13 rad/C"


def log(fit=FIT, kick=KICK):
    lines = ["corner tt: vdd 0.7 V", kick, "rj_ps = 4.858"]
    if fit is not None:
        lines.insert(1, "corner fit: " + (fit if isinstance(fit, str) else json.dumps(fit)))
    return "\n".join(line for line in lines if line is not None)


def test_bench_log_gives_the_n20_point_and_gains():
    fit, kick = biasgen_noise.read_bench_log(log())
    assert fit["corner"] == "tt"
    assert kick["band"] == 7 and kick["vctl"] == pytest.approx(0.3508)
    assert kick["f_out"] == pytest.approx(5.011e9)
    assert kick["k_vbp"] == pytest.approx(-22.51e9)
    assert kick["k_vbn"] == pytest.approx(13.08e9)


@pytest.mark.parametrize("text", [
    log(fit=None),
    log(kick=None),
    log(fit='{"corner": "tt", "operating'),
    log(fit={"corner": "tt", "operating_points": {"10": {"band": 2, "vctl_v": 0.35}}}),
    log(kick="kick run: 5.0110 GHz, df/dvbp nan GHz/V, df/dvbn 13.08 GHz/V"),
    log(kick="kick run: 5.0110 GHz, df/dvbp -2x.5 GHz/V, df/dvbn 13.08 GHz/V"),
])
def test_bench_log_rejects_a_missing_or_garbled_line(text):
    with pytest.raises(ValueError):
        biasgen_noise.read_bench_log(text)


NETLIST = """.subckt pump a b
NM1 a b vss vss nmos_lvt l=20n nfin=2
.ends
.subckt biasgen vctl vbp vbn band0 band1 band2 en vdd vss
NMA1_1 am vctl a1_1 vdd pmos_slvt l=20n nfin=192 asej={ 192 * 27e-9 * 34e-9 }
+ pdej={ 192 * 27e-9 + 68e-9 }
CC vbn vss {3.2e-12*cap_scale}
NMRT_B_1 rcs_b vbn rt_b_1 vss nmos_lvt l=20n nfin=24
.ends
"""


def test_devices_come_from_the_biasgen_subcircuit_alone():
    assert biasgen_noise.biasgen_devices(NETLIST) == ["MA1_1", "MRT_B_1"]


def test_a_netlist_without_biasgen_fails():
    with pytest.raises(SimulationError):
        biasgen_noise.biasgen_devices(NETLIST.replace("biasgen", "other"))
