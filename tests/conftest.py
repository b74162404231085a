"""Shared test fixtures."""

import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def hzinv_layout():
    from colser.generate import layout

    return layout("hzinv_1", ROOT / "cells")


def require_kit():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        pytest.fail("PDK_ROOT does not hold ihp-sg13g2")


def run_sweep(deck, folder, substitutions, states):
    """The held and the flipped charge that a sweep deck prints for each stored state."""
    import re

    from colser import spice

    text = deck.read_text()
    for key, value in substitutions.items():
        text = text.replace(key, value)
    circuit = folder / "sweep.cir"
    circuit.write_text(text)
    log = spice.run_ngspice(circuit, folder / "sweep.log")

    # Refuse a sweep that found no bracket
    for line in log.splitlines():
        if line.startswith("stored"):
            print(f"sweep: {line.strip()}")
    failed = [line.strip() for line in log.splitlines() if "no flip found" in line or "already flips" in line]
    if failed:
        pytest.fail(f"{deck.name}: {'; '.join(failed)}")

    # Read the bracket of each state
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)}
    brackets = {}
    for state in states:
        names = (f"held_{state}", f"flipped_{state}")
        if not all(name in figures for name in names):
            pytest.fail(f"{deck.name} printed no {' or '.join(names)}; see {folder / 'sweep.log'}")
        brackets[state] = tuple(figures[name] for name in names)
    return brackets
