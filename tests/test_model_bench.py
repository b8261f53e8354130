# ============================================================================
# test_model_bench.py    noise spectra read from the model bench's logs
# ============================================================================

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model                                                      # noqa: E402
from bausel.spice import SimulationError                          # noqa: E402


def printed(density, freqs=model.NOISE_FREQS, drop=None):
    values = {}
    for k, (f, level) in enumerate(zip(freqs, density)):
        values[f"frequency[{k}]"] = f
        values[f"onoise_spectrum[{k}]"] = level
    if drop:
        del values[drop]
    return SimpleNamespace(values=values, workdir=Path("run"))


def test_spectra_square_the_density():
    density = np.linspace(1e-11, 2e-11, model.NOISE_FREQS.size)
    freqs, table = model.spectra([printed(density), printed(2 * density)])
    assert np.array_equal(freqs, model.NOISE_FREQS)
    assert table[0] == pytest.approx(density ** 2)
    assert table[1] == pytest.approx(4 * density ** 2)


def test_noise_sweep_matches_its_points():
    assert model.NOISE_FREQS[0] == 1e3 and model.NOISE_FREQS[-1] == pytest.approx(1e10)
    assert np.allclose(np.diff(np.log10(model.NOISE_FREQS)), 0.25)
    lines = model.noise_commands("v(sense)", "vinp")
    assert lines[0] == f"noise v(sense) vinp {model.NOISE_SWEEP}"
    assert f"print onoise_spectrum[{model.NOISE_FREQS.size - 1}]" in lines


def test_spectra_reject_a_missing_point():
    density = np.full(model.NOISE_FREQS.size, 1e-11)
    with pytest.raises(SimulationError):
        model.spectra([printed(density, drop="onoise_spectrum[7]")])


def test_spectra_reject_another_sweep():
    density = np.full(model.NOISE_FREQS.size, 1e-11)
    with pytest.raises(SimulationError):
        model.spectra([printed(density, freqs=model.NOISE_FREQS * 1.1)])

# ----------------------------------------------------------------------------
# Pump decks at the locked operating point
# ----------------------------------------------------------------------------

CORNER = SimpleNamespace(header="header.spice", netlist="netlist.spice", vdd=0.7, params={})
BIAS = {"vbp": 0.3558, "vbn": 0.3337}
LEVELS = (0.52, 0.52)
TRIMS = {"xpump.trim_int": 0.41, "xpump.trim_prop": 0.38}


def source(lines, name):
    """The value text of the source named name."""
    found = [line for line in lines if line.split()[:1] == [name]]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    return " ".join(found[0].split()[3:])


def at_zero(text, vdd=0.7):
    """Level of a source at time zero, with {vdd} read as vdd."""
    text = text.replace("{vdd}", str(vdd))
    if text.startswith("pwl("):
        return float(text[4:].split()[1])
    return float(text.split()[-1] if text.split()[0] != "dc" else text.split()[1])


def test_noise_deck_holds_hold_low():
    lines = model.pump_deck("pump noise", CORNER, 6, 0.3561, BIAS, LEVELS, "on", TRIMS)
    hold = source(lines, "v_hold")
    assert "pwl" not in hold and at_zero(hold) == 0.0
    assert at_zero(source(lines, "v_en")) == pytest.approx(0.7)


def test_noise_deck_switches_on_with_trims_held():
    lines = model.pump_deck("pump noise", CORNER, 6, 0.3561, BIAS, LEVELS, "on", TRIMS)
    assert [at_zero(source(lines, f"v{pin}")) for pin in ("up", "upb", "dn", "dnb")] == \
        pytest.approx([0.7, 0.0, 0.7, 0.0])
    held = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("vtrim")}
    assert held == pytest.approx(TRIMS)


def test_noise_deck_loads_vbp_and_vbn_with_four_stages():
    lines = model.pump_deck("pump noise", CORNER, 6, 0.3561, BIAS, LEVELS, "on", TRIMS)
    stages = [line.split() for line in lines if line.startswith("xload")]
    assert len(stages) == 4
    assert all(stage[5:7] == ["vbp", "vbn"] and stage[-1] == "vco_cell" for stage in stages)


def test_idle_deck_leaves_the_trims_free():
    lines = model.pump_deck("pump trims", CORNER, 6, 0.3561, BIAS, LEVELS, "idle")
    assert [at_zero(source(lines, f"v{pin}")) for pin in ("up", "upb", "dn", "dnb")] == \
        pytest.approx([0.0, 0.7, 0.0, 0.7])
    assert not any(line.startswith("vtrim") for line in lines)


def test_supply_deck_idles_before_the_step():
    lines = model.pump_supply_deck(CORNER, 6, 0.3561, BIAS, LEVELS, 0.01)
    assert at_zero(source(lines, "v_hold")) == 0.0
    # the drives hang from vdd, so the pin sits at vdd less the source
    for pin, idle in (("up", 0.0), ("upb", 0.7), ("dn", 0.0), ("dnb", 0.7)):
        assert 0.7 - at_zero(source(lines, f"v{pin}")) == pytest.approx(idle)
    supply = source(lines, "vsupply").replace("pwl(", "").rstrip(")").split()
    levels = [float(value) for value in supply[1::2]]
    times = [float(value) for value in supply[0::2]]
    assert levels == pytest.approx([0.7, 0.7, 0.71])
    assert times[-1] < model.SUPPLY_ON_AT < model.SUPPLY_READ[0]


@pytest.mark.parametrize("trims", [
    {"xpump.trim_int": 0.41, "xpump.trim_prop": 0.03},       # railed low, as the old deck read
    {"xpump.trim_int": 0.68, "xpump.trim_prop": 0.38},       # railed high
    {"xpump.trim_int": 0.41},                                 # missing
    {"xpump.trim_int": 0.41, "xpump.trim_prop": "low"},      # garbled
    {"xpump.trim_int": math.nan, "xpump.trim_prop": 0.38},
])
def test_railed_or_missing_trims_fail(trims):
    assert model.trims_failure(trims, 0.7) is not None


def test_settled_trims_pass():
    assert model.trims_failure(TRIMS, 0.7) is None
    assert model.trims_failure({"xpump.trim_int": 0.06, "xpump.trim_prop": 0.64}, 0.7) is None

# ----------------------------------------------------------------------------
# Pump devices and their groups
# ----------------------------------------------------------------------------

PUMP = """.subckt pump up upb dn dnb vctl vbp vbn hold band0 band1 band2 vdd vss
NMN1A leg0 vbn mn1_mid vss nmos_lvt l=20n nfin=4
NMN12A sink_int nref_int mn12_mid vss nmos_lvt l=20n nfin=19
NMP13A source_int trim_int mp13_mid vdd pmos_lvt l=20n nfin=8
NMP33_4B mp33_4_mid trim_prop vdd vdd pmos_lvt l=20n nfin=1
NMN56 vctl hold centre vss nmos_slvt l=20n nfin=80
C11 trim_int vdd {3p*cap_scale}
.ends
.subckt other a b
NMX1 a b b b nmos_lvt l=20n nfin=1
.ends
"""


def test_pump_devices_and_groups():
    devices = model.cell_devices(PUMP, "pump")
    assert devices == ["MN1A", "MN12A", "MP13A", "MP33_4B", "MN56"]
    floors = {"MN1A": 4e-24, "MN12A": 9e-24, "MP13A": 1e-24, "MP33_4B": 2e-24, "MN56": 0.5e-24}
    groups = model.floor_groups(floors, devices)
    assert groups == pytest.approx({"int sink": 9e-24, "bias reference": 4e-24,
                                    "prop source": 2e-24, "int source": 1e-24,
                                    "hold and centre": 0.5e-24})
    assert list(groups)[0] == "int sink"


def test_pump_groups_reject_a_device_of_no_group():
    with pytest.raises(model.noise.NoiseError):
        model.floor_groups({"MX9": 1e-24}, ["MX9"])
    with pytest.raises(SimulationError):
        model.cell_devices(PUMP, "nocell")
