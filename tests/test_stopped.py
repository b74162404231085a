"""Stopped-clock bench."""

import os
import re
import subprocess
import sys

import pytest

from colser import spice
from colser.benches import stopped
from colser.benches.stopped import HOLD, StoppedError, cases, judge, lost, lost_limit, readings, results, verdict, watched
from conftest import ROOT, require_kit, run_filled

PAIRS = [("mq1", "mq2"), ("mq3", "mq4"), ("mq11", "mq22"), ("sq1", "sq2"), ("sq3", "sq4"), ("sq11", "sq22")]
OUTPUTS = ["Q1", "Q2"]
NETS = watched(PAIRS, OUTPUTS)
VDD = 1.2
CASES = {case.name: case for case in cases()}

# Levels of mq1, mq3, mq11, sq1, sq3 and sq11 after each write: a master on the clock-low side follows the moved D
WRITTEN = {
    "stored0_clklow": (1, 0, 1, 0, 1, 0),
    "stored0_clkhigh": (0, 1, 0, 0, 1, 0),
    "stored1_clklow": (0, 1, 0, 1, 0, 1),
    "stored1_clkhigh": (1, 0, 1, 1, 0, 1),
}


def voltages(state, **changed):
    """Node voltages of a state as written, with some nodes moved to the given fractions of VDD."""
    levels = {net: level for pair, level in zip(PAIRS, WRITTEN[state]) for net in pair}
    levels.update({net: CASES[state].stored for net in OUTPUTS})
    levels.update(changed)
    return [levels[net] * VDD for net in NETS]


def echoed(title, stop=HOLD, supply=VDD, charge=-5e-13, skip=(), **changed):
    """Lines that a run echoes for every case, with some nodes of every case moved."""
    lines = ["Circuit: stopped_hzdff", "Doing analysis at TEMP = 25.000000"]
    for state in WRITTEN:
        if state in skip:
            continue
        values = [stop, supply] + ([charge] if title == "held" else []) + voltages(state, **changed)
        lines.append(f"{title} {state} " + " ".join(f"{value:.6g}" for value in values))
    return "\n".join(lines) + "\n"


def held_run(charges=None, moved=None):
    """Readings of a write and a hold in which the nodes of each state in moved go to new fractions of VDD."""
    written = {state: (None, voltages(state)) for state in WRITTEN}
    held = {state: ((charges or {}).get(state, -5e-13), voltages(state, **(moved or {}).get(state, {})))
            for state in WRITTEN}
    return written, held


# States

def test_cases_follow_the_upset_fixture():
    found = {case.name: (case.stored, case.clock) for case in cases()}
    assert found == {"stored0_clklow": (0, 0), "stored0_clkhigh": (0, 1), "stored1_clklow": (1, 0),
                     "stored1_clkhigh": (1, 1)}
    for case in cases():
        assert case.waveforms["data"][-1][1] == 1 - case.stored and case.waveforms["clock"][-1][0] < stopped.SETTLED
        assert case.waveforms["data"][-1][0] < stopped.SETTLED
    print(f"cases {list(found)}, write settled by {stopped.SETTLED * 1e9:g} ns, hold {HOLD * 1e3:g} ms")


def test_hold_steps_are_counted_not_timed():
    assert HOLD / stopped.HOLD_STEP == pytest.approx(1000)
    assert stopped.WRITE_STEP <= 10e-12


# Reading the runs

def test_hold_readings_parsed():
    found = readings(echoed("held"), True, len(NETS), VDD, "hold.log")
    assert set(found) == set(WRITTEN)
    charge, values = found["stored1_clkhigh"]
    assert charge == pytest.approx(-5e-13) and values == pytest.approx(voltages("stored1_clkhigh"), abs=1e-6)


def test_write_readings_parsed():
    found = readings(echoed("written", stop=stopped.SETTLED), False, len(NETS), VDD, "write.log")
    assert found["stored0_clklow"][0] is None
    assert found["stored0_clklow"][1] == pytest.approx(voltages("stored0_clklow"), abs=1e-6)


@pytest.mark.parametrize("garble, message", [
    (lambda text: "", "wrote no readings"),
    (lambda text: text.replace("held stored1_clklow", "held stored1_clk"), "names no case"),
    (lambda text: text + text.splitlines()[-1] + "\n", "is read twice"),
    (lambda text: text.replace(" 1.2\n", " abc\n", 1), "cannot read the line"),
    (lambda text: text.replace(" 1.2\n", " nan\n", 1), "not finite"),
    (lambda text: re.sub(r"^(held .*) \S+$", r"\1", text, count=1, flags=re.M), "reads 16 values, not 17"),
    (lambda text: re.sub(r"^(held \S+) 0\.001", r"\1 0.000999", text, count=1, flags=re.M), "stopped at 0.000999 s"),
    (lambda text: re.sub(r"^(held \S+ 0\.001) 1\.2", r"\1 1.1", text, count=1, flags=re.M), "the cell's supply is"),
], ids=["empty", "unknown_case", "twice", "word", "nan", "short", "stopped_early", "supply"])
def test_garbled_output_fails(garble, message):
    text = echoed("held")
    garbled = garble(text)
    assert garbled != text
    with pytest.raises(StoppedError, match=re.escape(message)):
        readings(garbled, True, len(NETS), VDD, "hold.log")


def test_missing_case_fails():
    with pytest.raises(StoppedError, match="stored0_clkhigh wrote no readings"):
        readings(echoed("held", skip=("stored0_clkhigh",)), True, len(NETS), VDD, "hold.log")


def test_write_lines_are_not_hold_lines():
    with pytest.raises(StoppedError, match="wrote no readings"):
        readings(echoed("written"), True, len(NETS), VDD, "hold.log")


# Judging a case

@pytest.mark.parametrize("state, net, fraction, kept", [
    ("stored1_clklow", "sq1", 0.7001, True),
    ("stored1_clklow", "sq1", 0.6999, False),
    ("stored1_clklow", "mq1", 0.2999, True),
    ("stored1_clklow", "mq1", 0.3001, False),
    ("stored0_clkhigh", "Q2", 0.2999, True),
    ("stored0_clkhigh", "Q2", 0.3001, False),
])
def test_level_just_past_each_threshold(state, net, fraction, kept):
    case = CASES[state]
    changes = judge(case, voltages(state), voltages(state, **{net: fraction}), PAIRS, OUTPUTS, VDD)
    assert (not changes) == kept
    print(f"{state}, {net} at {fraction} of VDD: {changes or 'kept'}")


@pytest.mark.parametrize("state, moved", [
    ("stored0_clklow", {"sq11": 1, "sq22": 1}),
    ("stored1_clklow", {"sq3": 1, "sq4": 1, "Q1": 0, "Q2": 0}),
    ("stored0_clkhigh", {"mq1": 1, "mq2": 1}),
    ("stored1_clkhigh", {"sq1": 0, "sq2": 0}),
])
def test_lost_case_in_each_phase(state, moved):
    found = results(*held_run(moved={state: moved}), PAIRS, OUTPUTS, VDD)
    assert lost(found) == 1 and not found[state].kept
    assert all(result.kept for name, result in found.items() if name != state)
    print(f"{state}: {', '.join(found[state].changes)}")


def test_lost_cases_add_up():
    moved = {"stored0_clklow": {"mq1": 0, "mq2": 0}, "stored1_clkhigh": {"Q1": 0}}
    found = results(*held_run(moved=moved), PAIRS, OUTPUTS, VDD)
    assert lost(found) == 2
    assert found["stored1_clkhigh"].changes == ("Q1/Q2 from 1/1 to 0/1",)


@pytest.mark.parametrize("net", ["mq11", "sq4", "Q2"])
def test_copies_that_disagree_are_lost(net):
    state = "stored1_clkhigh"
    written = voltages(state)
    flipped = 1 - dict(zip(NETS, written))[net] / VDD
    changes = judge(CASES[state], written, voltages(state, **{net: flipped}), PAIRS, OUTPUTS, VDD)
    assert len(changes) == 1 and net in changes[0]


def test_copy_between_the_levels_is_lost():
    changes = judge(CASES["stored0_clklow"], voltages("stored0_clklow"), voltages("stored0_clklow", sq2=0.5),
                    PAIRS, OUTPUTS, VDD)
    assert changes == ("sq1/sq2 from 0/0 to 0/none",)


@pytest.mark.parametrize("moved, message", [
    ({"mq22": 0}, "mq11/mq22 read 1.200 V and 0.000 V after the write"),
    ({"sq3": 0.5, "sq4": 0.5}, "sq3/sq4 read 0.600 V and 0.600 V after the write"),
    ({"Q1": 1, "Q2": 1}, "the outputs read 1, 1 after the write, not 0"),
], ids=["copies", "no_level", "outputs"])
def test_failed_write_refused(moved, message):
    with pytest.raises(StoppedError, match=re.escape(message)):
        judge(CASES["stored0_clklow"], voltages("stored0_clklow", **moved), voltages("stored0_clklow"),
              PAIRS, OUTPUTS, VDD)


# Leakage and limit

def test_leakage_of_each_case_from_its_own_supply():
    charges = {"stored0_clklow": -5e-13, "stored0_clkhigh": -1e-12, "stored1_clklow": -2.5e-13, "stored1_clkhigh": 0.0}
    found = results(*held_run(charges=charges), PAIRS, OUTPUTS, VDD)
    assert found["stored0_clklow"].leakage_nw == pytest.approx(0.6)
    assert found["stored0_clkhigh"].leakage_nw == pytest.approx(1.2)
    assert found["stored1_clklow"].leakage_nw == pytest.approx(0.3)
    assert found["stored1_clkhigh"].leakage_nw == 0


def test_limit_is_the_locked_row():
    assert lost_limit() == 0


@pytest.mark.parametrize("count, expected", [(0, "within"), (1, "over")])
def test_lost_just_past_the_limit(count, expected):
    moved = {"stored1_clklow": {"sq1": 0, "sq2": 0}} if count else {}
    assert verdict(lost(results(*held_run(moved=moved), PAIRS, OUTPUTS, VDD)), lost_limit()) == expected


def test_limit_row_missing(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\n[[spec]]\nname = "other"\nfigure = "stopped_hzdff.kept"\nmax = 0\n')
    with pytest.raises(StoppedError, match="stopped_hzdff.lost, and have 0 rows"):
        lost_limit(path)


# Simulation

def schematic(folder, drop=()):
    """The CDL of hzdff_1 with its devices turned into kit subcircuit calls, less the devices in drop."""
    lines = (ROOT / "cells" / "hzdff_1.cdl").read_text().splitlines()
    kept = [line for line in lines if not line.split() or line.split()[0] not in drop]
    path = folder / "hzdff_1.spice"
    path.write_text("\n".join("X" + line if line.startswith("M") else line for line in kept) + "\n")
    return path


@pytest.fixture
def corner(tmp_path):
    """The settings that signoff gives the command, at tt with the schematic as the netlist."""
    require_kit()
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.2\n")
    run = tmp_path / "run"
    run.mkdir()
    return {"SIGNOFF_CORNER": "unit", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
            "SIGNOFF_SEED": "", "SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(schematic(tmp_path))}


def environment(corner):
    kept = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return kept | corner


def command(environment, cell="hzdff_1"):
    result = subprocess.run([sys.executable, "-m", "colser.benches.stopped"] + ([cell] if cell else []), cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    lines = (result.stdout if result.returncode == 0 else result.stderr).strip().splitlines() or ["no output"]
    print(f"exit {result.returncode}: {lines[-1]}")
    return result


def printed(result):
    assert result.returncode == 0, result.stderr
    print(result.stdout)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def test_held_on_the_schematic_and_leakage_against_an_operating_point(corner, tmp_path):
    figures = printed(command(environment(corner)))
    assert figures["lost"] == 0
    assert all(figures[f"state_kept_{state}"] == 1 for state in WRITTEN)

    # Take the leakage of each state again at a DC operating point with ideal inputs and the nodes set by hand
    folder = spice.prepare(tmp_path / "operating_point")
    log = run_filled(ROOT / "benches" / "crosscheck" / "hzdff_leakage.sp", folder,
                     {"@PROCESS@": "tt", "@TEMP@": "25", "@VDD@": "1.2", "@NETLIST@": corner["SIGNOFF_NETLIST"]},
                     "leakage")
    point = {name: float(value) * 1e9 for name, value in re.findall(r"^power_(\w+) = (\S+)$", log, re.M)}
    assert set(point) == set(WRITTEN)
    for state in WRITTEN:
        print(f"{state}: bench {figures[f'leakage_{state}_nw']:.4f} nW, operating point {point[state]:.4f} nW")
        assert figures[f"leakage_{state}_nw"] == pytest.approx(point[state], rel=0.02)


# Without its feedback pass gates a latch holds on its node capacitance alone, so it must lose its value within
# the hold while it is closed: the slave while the clock is low and the master while it is high.
@pytest.mark.parametrize("latch, dropped", [
    ("slave", ("MNSF1", "MPSF1", "MNSF2", "MPSF2")),
    ("master", ("MNMF1", "MPMF1", "MNMF2", "MPMF2")),
])
def test_dynamic_latch_loses_its_state(corner, tmp_path, latch, dropped):
    netlist = schematic(tmp_path, dropped)
    figures = printed(command(environment(corner) | {"SIGNOFF_NETLIST": str(netlist)}))
    phase = "clklow" if latch == "slave" else "clkhigh"
    assert figures["lost"] == 2
    for state in WRITTEN:
        assert figures[f"state_kept_{state}"] == (0 if state.endswith(phase) else 1)


def test_outside_signoff_fails():
    result = command({name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")})
    assert result.returncode != 0
    assert "not set" in result.stderr and "signoff sim" in result.stderr


@pytest.mark.parametrize("cell", [None, "hzlat_1"])
def test_unknown_cell_fails(corner, cell):
    result = command(environment(corner), cell)
    assert result.returncode != 0 and "give one cell" in result.stderr


def test_missing_netlist_fails(corner, tmp_path):
    result = command(environment(corner) | {"SIGNOFF_NETLIST": str(tmp_path / "absent.spice")})
    assert result.returncode != 0 and "cannot read the netlist" in result.stderr


@pytest.mark.parametrize("garble, message", [
    (lambda text: text[:len(text) // 2], "has no .ends"),
    (lambda text: text.replace("sg13_lv_nmos", "sg13_lv_nmos_x", 1), "ngspice exited with"),
    (lambda text: text.replace("sq22", "sq5"), "lacks the storage nodes sq22"),
    (lambda text: text.replace("Q1 Q2 VDD VSS", "Q1 VDD VSS", 1), "has the ports"),
], ids=["truncated", "undefined_model", "missing_pair", "missing_port"])
def test_garbled_netlist_fails(corner, garble, message):
    path = corner["SIGNOFF_NETLIST"]
    with open(path) as handle:
        text = handle.read()
    garbled = garble(text)
    assert garbled != text
    with open(path, "w") as handle:
        handle.write(garbled)
    result = command(environment(corner))
    assert result.returncode != 0 and message in result.stderr
