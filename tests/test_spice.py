"""ngspice helpers."""

import os
import stat

import pytest

from colser.spice import SpiceError, prepare, read_corners, read_data, run, run_ngspice, subckt_ports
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


def test_ports_continued_past_a_comment(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A\n* outputs next\n  +Y VDD VSS $ supplies\nC1 A Y 1f\n.ends\n")
    assert subckt_ports(path, "cell") == ["A", "Y", "VDD", "VSS"]


@pytest.mark.parametrize("text, says", [
    ("+ A Y VDD VSS\n.subckt cell A Y VDD VSS\n.ends\n", "line 1: continuation with nothing to continue"),
    (".subckt cell A Y VDD VSS\nX1 Y\n.ends\n", "line 2: X1 needs its nodes and a subcircuit"),
    (".subckt cell\n.ends\n", "cell has no ports"),
], ids=["continuation_first", "short_call", "no_ports"])
def test_garbled_netlist_fails(tmp_path, text, says):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(SpiceError, match=says) as caught:
        subckt_ports(path, "cell")
    print(caught.value)


def test_garbled_data_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a)\n 0 1\n 1 nan-ish\n")
    with pytest.raises(SpiceError, match="not numbers"):
        read_data(path)


# Runner, with a stand-in ngspice that prints a given log, writes given data and exits with a given code

GOOD_LOG = "Circuit: * stand-in\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\nNo. of Data Rows : 3\n"
GOOD_DATA = " time v(a)\n 0 0\n 1e-9 0.6\n 2e-9 1.2\n"


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text('#!/bin/sh\ncat "$STAND_IN_LOG"\n'
                      'if [ -f "$STAND_IN_DATA" ]; then cp "$STAND_IN_DATA" run.dat; fi\n'
                      'exit "$STAND_IN_EXIT"\n')
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()

    def simulate(log=GOOD_LOG, data=GOOD_DATA, code=0):
        (tmp_path / "log.txt").write_text(log)
        monkeypatch.setenv("STAND_IN_LOG", str(tmp_path / "log.txt"))
        monkeypatch.setenv("STAND_IN_DATA", str(tmp_path / "data.txt") if data is not None else "")
        monkeypatch.setenv("STAND_IN_EXIT", str(code))
        if data is not None:
            (tmp_path / "data.txt").write_bytes(data if isinstance(data, bytes) else data.encode())
        return run(folder, "run", "* stand-in\n.end\n")

    return simulate


def test_clean_run_returns_its_columns(stand_in):
    columns = stand_in()
    assert list(columns) == ["time", "v(a)"] and columns["v(a)"][-1] == 1.2


@pytest.mark.parametrize("log, code, says", [
    (GOOD_LOG, 1, "exited with 1"),
    (GOOD_LOG + "Error: unknown subckt: xnone a 0 no_such_cell\n", 0, "unknown subckt"),
    (GOOD_LOG + "Fatal error: gmin stepping failed\n", 0, "gmin stepping failed"),
    (GOOD_LOG + "doAnalyses: TRAN:  Timestep too small; time = 1e-09\n", 0, "Timestep too small"),
    (GOOD_LOG + "tran simulation(s) aborted\n", 0, "aborted"),
], ids=["exit_code", "error", "fatal", "timestep", "aborted"])
def test_failed_run_fails(stand_in, log, code, says):
    with pytest.raises(SpiceError, match=says):
        stand_in(log=log, code=code)


@pytest.mark.parametrize("data, says", [
    (None, "was not written"),
    ("", "holds no data"),
    (" time v(a)\n", "holds no data"),
    ("\n 0 0\n", "no header line"),
    (" time v(a)\n 0 0\n 1e-9\n", "1 values under 2 names"),
    (" time v(a)\n 0 0\n 1e-9 0.6 0.7\n", "3 values under 2 names"),
    (" time v(a)\n 0 0\n 1e-9 nan\n", "not finite"),
    (" time v(a)\n 0 0\n 1e-9 1.2V\n", "not numbers"),
    (bytes(range(256)), "not a text file"),
], ids=["missing", "empty", "header_only", "no_header", "short_row", "long_row", "nan", "unit", "binary"])
def test_garbled_data_of_a_clean_run_fails(stand_in, data, says):
    with pytest.raises(SpiceError, match=says):
        stand_in(data=data)


def test_data_of_an_earlier_run_is_not_read(stand_in, tmp_path):
    stand_in()
    with pytest.raises(SpiceError, match="was not written"):
        stand_in(data=None)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    (tmp_path / "deck.cir").write_text("* nothing\n.end\n")
    with pytest.raises(SpiceError, match="not on PATH"):
        run_ngspice(tmp_path / "deck.cir", tmp_path / "deck.log")


def test_failing_deck_fails(tmp_path):
    require_kit()
    folder = prepare(tmp_path / "run")
    deck = "* broken\nR1 a 0 1k\nXnone a 0 no_such_cell\n.control\ntran 1n 10n\nwrdata {data} v(a)\n.endc\n.end\n"
    with pytest.raises(SpiceError):
        run(folder, "broken", deck)
