# ============================================================================
# test_corner_at.py      corner crossings set through BAUSEL_AT
# ============================================================================

import pytest

from bausel import spice
from bausel.spice import SimulationError, corner_at, local_corner


@pytest.fixture
def built(monkeypatch, tmp_path):
    netlists = tmp_path / "netlist"
    netlists.mkdir()
    (netlists / "pfd.spice").write_text("**.subckt pfd a b\nr1 a b 1k\n**.ends\n.end\n")
    monkeypatch.setattr(spice, "NETLIST_DIR", netlists)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.delenv("BAUSEL_AT", raising=False)
    return monkeypatch


def header_lines(corner):
    return corner.header.read_text().splitlines()

# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------


def test_values_parse():
    assert corner_at("temp=-40,vdd=0.665,cap_scale=0.9") == dict(temp=-40.0, vdd=0.665,
                                                                 cap_scale=0.9)
    assert corner_at(" cap_scale = 1.1 ") == dict(cap_scale=1.1)


@pytest.mark.parametrize("text", [
    "", "temp", "temp=", "temp=cold", "temp=-40,,vdd=0.665", "process=ff",
    "temp=-40,temp=125", "vdd=nan", "cap_scale=inf", "temp:-40",
])
def test_garbled_values_fail(text):
    with pytest.raises(SimulationError):
        corner_at(text)

# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------


def test_plain_corner_is_unchanged(built, tmp_path):
    corner = local_corner("ss", tmp_path / "run", cells=["pfd"])
    lines = header_lines(corner)
    assert lines[0] == "* ss"
    assert ".temp 125" in lines and ".param vdd=0.665" in lines
    assert ".param cap_scale=1.1" in lines
    assert (corner.vdd, corner.temp, corner.params["cap_scale"]) == (0.665, 125, 1.1)


def test_crossing_reaches_header_and_corner(built, tmp_path):
    built.setenv("BAUSEL_AT", "temp=125,vdd=0.665")
    corner = local_corner("ff", tmp_path / "run", cells=["pfd"])
    lines = header_lines(corner)
    assert lines[0] == "* ff at temp=125,vdd=0.665"
    assert "7nm_FF.pm" in lines[1]
    assert ".temp 125.0" in lines and ".param vdd=0.665" in lines
    assert ".param cap_scale=0.9" in lines
    assert (corner.name, corner.vdd, corner.temp) == ("ff", 0.665, 125.0)
    assert spice.CORNERS["ff"]["vdd"] == 0.735


def test_crossing_moves_passives_alone(built, tmp_path):
    built.setenv("BAUSEL_AT", "cap_scale=0.9")
    corner = local_corner("ss", tmp_path / "run", cells=["pfd"])
    lines = header_lines(corner)
    assert ".param cap_scale=0.9" in lines and ".param cap_scale=1.1" not in lines
    assert ".temp 125" in lines and ".param vdd=0.665" in lines
    assert corner.params["cap_scale"] == 0.9


def test_garbled_crossing_fails_the_run(built, tmp_path):
    built.setenv("BAUSEL_AT", "temp=-40,vdd=low")
    with pytest.raises(SimulationError):
        local_corner("ss", tmp_path / "run", cells=["pfd"])
