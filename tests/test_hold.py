"""Hold bench."""

import os
import re
import subprocess
import sys

import pytest

from colser.benches import hold
from colser.benches.hold import CASES, EDGE, HOLD, INPUTS, OUTPUTS, STOP, HoldError, drift_limit, drifts, verdict, worst
from conftest import ROOT, require_kit

VDD = 1.2
SAMPLE = 10e-12
NAMES = [f"{output}_{case}" for case in CASES for output in OUTPUTS]


def waveforms(bumps, start=EDGE + 1e-9, width=1e-9, vdd=VDD):
    """A run in which each output holds its level except for a bump of the given percent of VDD."""
    times = [index * SAMPLE for index in range(round(STOP / SAMPLE) + 1)]
    columns = {"time": times, "vdd": [vdd] * len(times)}
    for case, (held, moving) in CASES.items():
        inputs = 0.0 if held else vdd
        for name in INPUTS:
            columns[f"{name}_{case}"] = [vdd - inputs if name == moving and time > EDGE + 2 * SAMPLE else inputs
                                         for time in times]
        for output in OUTPUTS:
            level = vdd if held else 0.0
            step = (-1 if held else 1) * bumps.get(f"{output}_{case}", 0.0) * vdd / 100
            columns[f"{output}_{case}"] = [level + step if start <= time < start + width else level for time in times]
    return columns


def unequal(worst_name):
    """Drifts that differ in every case, the largest on worst_name."""
    bumps = {name: 1.0 + 0.5 * index for index, name in enumerate(NAMES)}
    bumps[worst_name] = 9.0
    return bumps


# Worst case

@pytest.mark.parametrize("worst_name", NAMES)
def test_worst_found_wherever_it_stands(worst_name):
    bumps = unequal(worst_name)
    found = drifts(waveforms(bumps), VDD)
    assert found == pytest.approx(bumps)
    assert worst(found) == (worst_name, pytest.approx(9.0))
    assert worst(dict(reversed(found.items()))) == (worst_name, pytest.approx(9.0))
    print(f"{worst_name}: found among {len(found)} cases")


@pytest.mark.parametrize("order", ["a1", "a2"])
def test_both_orders_measured(order):
    bumps = {f"y1_high_{order}": 4.0, f"y2_low_{order}": 7.0}
    found = drifts(waveforms(bumps), VDD)
    assert found[f"y1_high_{order}"] == pytest.approx(4.0)
    assert worst(found) == (f"y2_low_{order}", pytest.approx(7.0))
    other = "a2" if order == "a1" else "a1"
    assert found[f"y2_low_{other}"] == 0.0


def test_no_cases_refused():
    with pytest.raises(HoldError, match="no case"):
        worst({})


# Hold window

def test_departure_above_the_rail_counts():
    columns = waveforms({})
    columns["y1_high_a2"] = [VDD + 0.05 * VDD if EDGE + 1e-9 <= time < EDGE + 2e-9 else VDD for time in columns["time"]]
    assert drifts(columns, VDD)["y1_high_a2"] == pytest.approx(5.0)


def test_bump_after_the_hold_is_ignored():
    found = drifts(waveforms({"y2_low_a1": 50.0}, start=EDGE + HOLD + 0.2e-9, width=0.2e-9), VDD)
    assert found["y2_low_a1"] == 0.0


def test_bump_at_the_end_of_the_hold_counts():
    found = drifts(waveforms({"y2_low_a1": 3.0}, start=EDGE + HOLD - 0.1e-9, width=0.05e-9), VDD)
    assert found["y2_low_a1"] == pytest.approx(3.0)


def test_unsettled_output_refused():
    with pytest.raises(HoldError, match="still moves"):
        drifts(waveforms({"y1_high_a1": 5.0}, start=EDGE - 0.3e-9, width=0.2e-9), VDD)


def test_output_off_its_level_refused():
    with pytest.raises(HoldError, match="not at the low level"):
        drifts(waveforms({"y1_low_a2": 40.0}, start=0.0, width=STOP + 1e-9), VDD)


def test_short_run_refused():
    columns = {name: values[:round((EDGE + HOLD - 1e-9) / SAMPLE)] for name, values in waveforms({}).items()}
    with pytest.raises(HoldError, match="the run covers"):
        drifts(columns, VDD)


def test_supply_other_than_the_corner_refused():
    with pytest.raises(HoldError, match="SIGNOFF_VDD is 1.0800 V"):
        drifts(waveforms({}), 1.08)


# Limit

def test_limit_is_the_locked_row():
    assert drift_limit() == 10.0


@pytest.mark.parametrize("drift, expected", [(10.0001, "over"), (10.01, "over"), (10.0, "within"),
                                             (9.9999, "within"), (9.99, "within")])
def test_limit_edges(drift, expected):
    found = {name: round(value, 4) for name, value in drifts(waveforms(unequal("y2_high_a2") | {"y2_high_a2": drift}),
                                                                VDD).items()}
    name, value = worst(found)
    assert name == "y2_high_a2"
    assert verdict(value, drift_limit()) == expected
    print(f"{drift} %: {expected} the limit")


def test_limit_row_missing(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\n[[spec]]\nname = "other"\nfigure = "other.figure"\nmax = 1\n')
    with pytest.raises(HoldError, match="have 0 rows"):
        drift_limit(path)


# Netlist

def test_ports_on_continuation_lines(tmp_path):
    path = tmp_path / "hzinv_1.spice"
    path.write_text(".subckt hzinv_1 A1 A2\n+ Y1 Y2\n+ VDD VSS\n"
                    "X0 Y1 A2 np1 VDD sg13_lv_pmos\n+ w=0.9u l=0.13u\n.ends\n")
    hold.check_netlist(path)


@pytest.mark.parametrize("body, says", [
    ("C1 Y1 Y2 1f\n", "holds no transistors"),
    ("X0 Y1\n", "X0 needs its nodes and a subcircuit"),
], ids=["no_transistor", "short_call"])
def test_netlist_refused(tmp_path, body, says):
    path = tmp_path / "hzinv_1.spice"
    path.write_text(f".subckt hzinv_1 A1 A2 Y1 Y2 VDD VSS\n{body}.ends\n")
    with pytest.raises(HoldError, match=says):
        hold.check_netlist(path)


# Command

@pytest.fixture
def corner(tmp_path):
    """The environment that signoff gives the command at tt, with the schematic as the netlist."""
    require_kit()
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
    init = tmp_path / "init"
    init.mkdir()
    osdi = "\n".join(f"osdi {kit}/libs.tech/ngspice/osdi/{name}.osdi"
                     for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"))
    (init / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\n{osdi}\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.2\n")

    # Turn the CDL devices into kit subcircuit calls
    lines = (ROOT / "cells" / "hzinv_1.cdl").read_text().splitlines()
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join("X" + line if line.startswith("M") else line for line in lines) + "\n")

    run = tmp_path / "run"
    run.mkdir()
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="25",
                       SIGNOFF_SEED="", SIGNOFF_DIR=str(run), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SPICE_USERINIT_DIR=str(init), PDK="ihp-sg13g2")
    return environment


def command(environment):
    result = subprocess.run([sys.executable, "-m", "colser.benches.hold"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    lines = (result.stdout if result.returncode == 0 else result.stderr).strip().splitlines() or ["no output"]
    print(f"exit {result.returncode}: {lines[0] if result.returncode == 0 else lines[-1]}")
    return result


def test_schematic_run_prints_the_figure(corner):
    result = command(corner)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert set(figures) == {"drift_pct"} | {f"drift_{name}_pct" for name in NAMES}
    assert float(figures["drift_pct"]) == max(float(value) for value in figures.values())


def test_outside_signoff_fails(corner):
    environment = {name: value for name, value in corner.items() if not name.startswith("SIGNOFF_")}
    result = command(environment)
    assert result.returncode != 0
    assert "not set" in result.stderr and "signoff sim" in result.stderr


def test_missing_netlist_fails(corner, tmp_path):
    result = command(corner | {"SIGNOFF_NETLIST": str(tmp_path / "absent.spice")})
    assert result.returncode != 0
    assert "cannot read the netlist" in result.stderr


@pytest.mark.parametrize("garble, message", [
    (lambda text: text[:len(text) // 2], "has no .ends"),
    (lambda text: text.replace("sg13_lv_nmos", "sg13_lv_nmoz", 1), "ngspice exited with 1"),
    (lambda text: re.sub(r"^(XMN11 \S+ \S+ \S+) \S+", r"\1", text, count=1, flags=re.M), "ngspice exited with 1"),
    (lambda text: text.replace("A1 A2 Y1 Y2 VDD VSS", "A1 A2 Y1 VDD VSS", 1), "has the ports"),
], ids=["truncated", "unknown_model", "missing_node", "missing_port"])
def test_garbled_netlist_fails(corner, garble, message):
    netlist = corner["SIGNOFF_NETLIST"]
    with open(netlist) as handle:
        text = handle.read()
    garbled = garble(text)
    assert garbled != text
    with open(netlist, "w") as handle:
        handle.write(garbled)
    result = command(corner)
    assert result.returncode != 0
    assert message in result.stderr


def test_binary_netlist_fails(corner):
    with open(corner["SIGNOFF_NETLIST"], "wb") as handle:
        handle.write(bytes(range(256)))
    result = command(corner)
    assert result.returncode != 0
    assert "not a text file" in result.stderr


@pytest.mark.parametrize("text, says", [
    (" time v(y1_high_a1)\n 0 1.2\n 1e-9 nan\n", "not finite"),
    (" time v(y1_high_a1)\n 0 1.2\n 0 1.2\n", "no rising time column"),
    (" v(y1_high_a1)\n 1.2\n 1.2\n", "no rising time column"),
], ids=["nan", "time_stands", "no_time"])
def test_garbled_waveforms_fail(tmp_path, text, says):
    from colser.benches.hold import read_waveforms

    path = tmp_path / "hold.dat"
    path.write_text(text)
    with pytest.raises(HoldError, match=says):
        read_waveforms(path)
    with pytest.raises(HoldError, match="was not written"):
        read_waveforms(tmp_path / "absent.dat")
