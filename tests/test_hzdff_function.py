"""hzdff_1 function."""

import re

from colser import spice
from colser.benches import upset2
from conftest import ROOT, function_verdict, require_kit, run_function

DECK = ROOT / "benches" / "hzdff_function.sp"
SCHEMATIC = ROOT / "cells" / "hzdff_1.cdl"
CHECKS = 14


def run_deck(folder, netlist_text):
    folder = spice.prepare(folder)
    netlist = upset2.simulation_netlist(netlist_text, folder / "hzdff_1.spice")
    return function_verdict(DECK, folder, run_function(DECK, folder, netlist))


def test_captures_on_the_rising_edge_and_holds(tmp_path):
    require_kit()
    assert run_deck(tmp_path, SCHEMATIC.read_text()) == (CHECKS, 0)


# Swap the slave's clock copies, so that both latches are open while the clock is low
def test_slave_on_the_wrong_phase_caught(tmp_path):
    require_kit()
    swapped = {"CLK1": "cn1", "cn1": "CLK1", "CLK2": "cn2", "cn2": "CLK2"}
    lines = []
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if words and re.fullmatch(r"M[NP]S[IF][12]", words[0]):
            words[2] = swapped[words[2]]
            line = " ".join(words)
        lines.append(line)
    checks, wrong = run_deck(tmp_path, "\n".join(lines) + "\n")
    assert checks == CHECKS and wrong > 0
