"""ngspice helpers."""

import pytest

from colser.spice import SpiceError, prepare, read_corners, read_data, run, subckt_ports
from conftest import CASES, ROOT, require_kit


def test_locked_corners():
    corners = {corner.name: corner for corner in read_corners(ROOT / "signoff" / "colser.limits.toml")}
    assert sorted(corners) == ["ss", "tt"]
    assert (corners["tt"].vdd, corners["tt"].temp, corners["tt"].process) == (1.2, 25, "tt")
    assert (corners["ss"].vdd, corners["ss"].temp, corners["ss"].process) == (1.08, 125, "ss")
    assert ".lib cornerMOSlv.lib mos_ss" in corners["ss"].header()


def test_corner_without_supply_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(SpiceError, match="no vdd"):
        read_corners(path)


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\n")
    with pytest.raises(SpiceError):
        read_corners(path)


def test_ports_with_continuation():
    assert subckt_ports(CASES / "spice" / "two_cells.spice", "second") == ["A", "B", "Y", "VDD", "VSS"]
    assert subckt_ports(CASES / "spice" / "two_cells.spice", "first") == ["A", "Y", "VDD", "VSS"]


def test_missing_subcircuit_fails():
    with pytest.raises(SpiceError, match="no subcircuit third"):
        subckt_ports(CASES / "spice" / "two_cells.spice", "third")


def test_garbled_data_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a)\n 0 1\n 1 nan-ish\n")
    with pytest.raises(SpiceError, match="not numbers"):
        read_data(path)


def test_failing_deck_fails(tmp_path):
    require_kit()
    folder = prepare(tmp_path / "run")
    deck = "* broken\nR1 a 0 1k\nXnone a 0 no_such_cell\n.control\ntran 1n 10n\nwrdata {data} v(a)\n.endc\n.end\n"
    with pytest.raises(SpiceError):
        run(folder, "broken", deck)
