"""Data slice function."""

import re

import pytest

from colser import spice
from colser.benches import upset2
from colser.netlist import SUPPLIES, read_cdl
from conftest import ROOT, function_verdict, require_kit, run_function

CELLS = ROOT / "cells"
CHECKS = {"hzser_1": 22, "hzdes_1": 16, "hzprbs_1": 14}
CONTROLS = re.compile(r"(CLK|LOAD|EN)([12])")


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
    return target


def run_deck(folder, cell, edits=None):
    """Checks and wrong checks of the slice's function deck."""
    deck = ROOT / "benches" / f"{cell.removesuffix('_1')}_function.sp"
    folder = spice.prepare(folder)
    netlist = copy_cells(folder, simulate=True, edits=edits) / "slices" / f"{cell}.cdl"
    return function_verdict(deck, folder, run_function(deck, folder, netlist))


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


def mixed_stages(circuit):
    """The channel-connected groups of a flat circuit whose gates take both copies of the clock and control pairs."""
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    # Join the nets that a channel connects, apart from the supplies
    channels = [(device, [net for net in device.terminals() if net not in SUPPLIES]) for device in circuit.devices]
    for device, ends in channels:
        for net in ends:
            parent[root(net)] = root(ends[0])
    groups = {}
    for device, ends in channels:
        if ends:
            nets, gates = groups.setdefault(root(ends[0]), (set(), set()))
            nets.update(ends)
            gates.add(device.gate)

    # Give each net that only control nets drive the copies it derives from
    copies = {port: {CONTROLS.fullmatch(port).group(2)} for port in circuit.ports if CONTROLS.fullmatch(port)}
    changed = True
    while changed:
        changed = False
        for nets, gates in groups.values():
            if nets.isdisjoint(circuit.ports) and gates <= copies.keys() and not nets <= copies.keys():
                derived = set().union(*(copies[gate] for gate in gates))
                copies.update((net, derived) for net in nets)
                changed = True

    # Find the groups gated by both copies
    mixed = []
    for nets, gates in groups.values():
        found = set().union(*(copies.get(gate, set()) for gate in gates))
        if len(found) > 1:
            mixed.append((sorted(nets), sorted(gate for gate in gates if gate in copies)))
    return mixed, copies


# Netlists

def test_slices_read(tmp_path):
    cells = copy_cells(tmp_path)
    circuits = {cell: read_cdl(cells / "slices" / f"{cell}.cdl", cell) for cell in CHECKS}
    for cell, circuit in circuits.items():
        print(f"{cell}: {len(circuit.devices)} devices, ports {' '.join(circuit.ports)}")
    assert (len(circuits["hzser_1"].devices), len(circuits["hzdes_1"].devices)) == (92, 100)

    # The PRBS slice is the serialiser slice and the xor
    stages = {}
    for device in circuits["hzprbs_1"].devices:
        stage = device.name.split("_")[0]
        stages[stage] = stages.get(stage, 0) + 1
    print(f"hzprbs_1 stages: {stages}")
    assert stages.keys() == {"Xbit", "Xxor"} and stages["Xbit"] == 92


# Copy 1 of every stage takes only CLK1, LOAD1, EN1 and the nets made from them
def test_each_copy_takes_its_own_controls(tmp_path):
    cells = copy_cells(tmp_path)
    for cell in CHECKS:
        circuit = read_cdl(cells / "slices" / f"{cell}.cdl", cell)
        mixed, copies = mixed_stages(circuit)
        derived = {net: "".join(sorted(found)) for net, found in copies.items() if net not in circuit.ports}
        print(f"{cell}: control nets {' '.join(f'{net}:{found}' for net, found in sorted(derived.items()))}")
        print(f"{cell}: stages on both copies {mixed or 'none'}")
        assert mixed == [] and set(derived.values()) == {"1", "2"}


# A copy 1 stack with one LOAD2 gate, a copy 1 select inverter on LOAD2 and a copy 1 hold gate on EN2
PLANTED = {"stack": ("hzser_1", "MN1B1", {"S1": "S2"}, "Xmux_yn1"),
           "inverter": ("hzser_1", "MNI1", {"S1": "S2"}, "Xmux_sn1"),
           "hold": ("hzdes_1", "MPG12", {"ne1": "ne2"}, "Xhold_g1")}


@pytest.mark.parametrize("case", sorted(PLANTED))
def test_stage_on_both_copies_caught(tmp_path, case):
    cell, device, swaps, net = PLANTED[case]
    text = (CELLS / "slices" / f"{cell}.cdl").read_text()
    cells = copy_cells(tmp_path, edits={f"{cell}.cdl": [(text, swap_gates(text, device, swaps))]})
    mixed, _ = mixed_stages(read_cdl(cells / "slices" / f"{cell}.cdl", cell))
    print(f"{case}: stages on both copies {mixed}")
    assert any(net in nets for nets, _ in mixed)


# Serialiser

def test_serialiser_loads_and_shifts(tmp_path):
    require_kit()
    assert run_deck(tmp_path, "hzser_1") == (CHECKS["hzser_1"], 0)


# Copy 1 of the multiplexer selects on LOAD2, so both copies pass LOAD2's choice while the LOAD copies differ
def test_multiplexer_copy_on_load2_caught(tmp_path):
    require_kit()
    text = (CELLS / "slices" / "hzser_1.cdl").read_text()
    edited = swap_gates(text, r"M[NP]1[AB]\d", {"S1": "S2", "sn1": "sn2"})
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
