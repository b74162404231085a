"""Data slice function."""

import re

import pytest

from colser import spice
from colser.benches import upset2
from colser.netlist import read_cdl
from conftest import ROOT, require_kit, run_filled

CELLS = ROOT / "cells"
CHECKS = {"hzser_1": 16, "hzdes_1": 16, "hzprbs_1": 14}

# Until cells/hzxor2_1.cdl exists, the PRBS slice runs on this paired xor. It selects B or its complement with
# the serialiser's multiplexer, so one wrong copy of A or B never drives X wrong.
STAND_IN = """\
* Stand-in exclusive OR, X = A xor B
.SUBCKT hzxor2_1 A1 A2 B1 B2 X1 X2 VDD VSS
Xinvert B1 B2 bn1 bn2 VDD VSS hzinv_1
Xselect B1 B2 bn1 bn2 A1 A2 X1 X2 VDD VSS hzmux2_1
.ENDS
"""


def copy_cells(folder, simulate=False, edits=None):
    """The cell and slice CDLs under folder, as ngspice reads them if simulate, with text edits of a slice."""
    target = folder / "cells"
    (target / "slices").mkdir(parents=True, exist_ok=True)
    sources = sorted(CELLS.glob("*.cdl")) + sorted((CELLS / "slices").glob("*.cdl"))
    for source in sources:
        text = source.read_text()
        for old, new in (edits or {}).get(source.name, []):
            assert old in text, f"{old!r} is not in {source.name}"
            text = text.replace(old, new)
        path = target / source.relative_to(CELLS)
        if simulate:
            upset2.simulation_netlist(text, path)
        else:
            path.write_text(text)

    # Stand in for the xor slice while its CDL is missing
    if not (CELLS / "hzxor2_1.cdl").is_file():
        print("hzxor2_1: stand-in of the test, cells/hzxor2_1.cdl is missing")
        (target / "hzxor2_1.cdl").write_text(STAND_IN)
    return target


def run_deck(folder, cell, edits=None):
    """Checks and wrong checks of the slice's function deck."""
    deck = ROOT / "benches" / f"{cell.removesuffix('_1')}_function.sp"
    corner = upset2.read_corner()
    folder = spice.prepare(folder)
    netlist = copy_cells(folder, simulate=True, edits=edits) / "slices" / f"{cell}.cdl"
    log = run_filled(deck, folder, {"@PROCESS@": corner.process, "@TEMP@": f"{corner.temp:g}",
                                    "@VDD@": f"{corner.vdd:g}", "@NETLIST@": str(netlist)}, "function")
    for line in log.splitlines():
        if line.startswith("check"):
            print(line.strip())
    found = re.search(r"^checks (\d+) wrong (\d+)\s*$", log, re.M)
    if found is None:
        pytest.fail(f"{deck.name} printed no verdict; see {folder / 'function.log'}")
    return int(found.group(1)), int(found.group(2))


def swap_gates(text, device, swaps):
    """The CDL text with the gates of the devices whose names match device swapped."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and re.fullmatch(device, words[0]) and words[2] in swaps:
            words[2] = swaps[words[2]]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


# Netlists

def test_slices_read(tmp_path):
    cells = copy_cells(tmp_path)
    circuits = {cell: read_cdl(cells / "slices" / f"{cell}.cdl", cell) for cell in CHECKS}
    for cell, circuit in circuits.items():
        print(f"{cell}: {len(circuit.devices)} devices, ports {' '.join(circuit.ports)}")
    assert len(circuits["hzser_1"].devices) == len(circuits["hzdes_1"].devices) == 100

    # The PRBS slice is the serialiser slice and the xor
    stages = {}
    for device in circuits["hzprbs_1"].devices:
        stage = device.name.split("_")[0]
        stages[stage] = stages.get(stage, 0) + 1
    print(f"hzprbs_1 stages: {stages}")
    assert stages.keys() == {"Xbit", "Xxor"} and stages["Xbit"] == 100


# Serialiser

def test_serialiser_loads_and_shifts(tmp_path):
    require_kit()
    assert run_deck(tmp_path, "hzser_1") == (CHECKS["hzser_1"], 0)


# Copy 1 of the multiplexer selects with LOAD2 alone, so it drives while the LOAD copies differ
def test_multiplexer_copy_on_load2_caught(tmp_path):
    require_kit()
    text = (CELLS / "slices" / "hzser_1.cdl").read_text()
    edited = swap_gates(text, r"M[NP]1[SBCA]\d", {"S1": "S2", "sn1": "sn2"})
    checks, wrong = run_deck(tmp_path, "hzser_1", {"hzser_1.cdl": [(text, edited)]})
    assert checks == CHECKS["hzser_1"] and wrong > 0


# Deserialiser

def test_deserialiser_holds_the_word(tmp_path):
    require_kit()
    assert run_deck(tmp_path, "hzdes_1") == (CHECKS["hzdes_1"], 0)


# Copy 2 of the hold latch opens on EN1, so the latch takes SO while EN2 alone is low
def test_hold_copy_on_en1_caught(tmp_path):
    require_kit()
    text = (CELLS / "slices" / "hzdes_1.cdl").read_text()
    edited = swap_gates(text, r"M[NP]E2", {"EN2": "EN1"})
    checks, wrong = run_deck(tmp_path, "hzdes_1", {"hzdes_1.cdl": [(text, edited)]})
    assert checks == CHECKS["hzdes_1"] and wrong > 0


# PRBS

def test_prbs_shifts_si_xor_fb(tmp_path):
    require_kit()
    assert run_deck(tmp_path, "hzprbs_1") == (CHECKS["hzprbs_1"], 0)


# The register shifts SI past the xor
def test_prbs_without_the_xor_caught(tmp_path):
    require_kit()
    edits = {"hzprbs_1.cdl": [("Xbit sum1 sum2 ", "Xbit SI1 SI2 ")]}
    checks, wrong = run_deck(tmp_path, "hzprbs_1", edits)
    assert checks == CHECKS["hzprbs_1"] and wrong > 0
