"""Shared test fixtures."""

import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def hzinv_layout():
    from colser.layout.generate import layout

    return layout("hzinv_1", ROOT / "cells")


def require_kit():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        pytest.fail("PDK_ROOT does not hold ihp-sg13g2")


def flat_netlist(tmp_path, cell):
    """The CDL of a cell with its M cards as X cards, the form of an extracted netlist."""
    lines = []
    for line in (ROOT / "cells" / f"{cell}.cdl").read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Mm":
            words = ["X" + words[0][1:]] + [word for word in words[1:] if not word.startswith("ng=")]
        lines.append(" ".join(words))
    path = tmp_path / f"{cell}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_filled(deck, folder, substitutions, name):
    """Fill a deck's placeholders, run it in folder and return its log."""
    from colser import spice

    text = deck.read_text()
    for key, value in substitutions.items():
        text = text.replace(key, value)
    circuit = folder / f"{name}.cir"
    circuit.write_text(text)
    return spice.run_ngspice(circuit, folder / f"{name}.log")


def run_function(deck, folder, netlist):
    """Run a function deck on netlist at the two-node study's corner and return its log."""
    from colser.benches import upset2

    corner = upset2.read_corner()
    return run_filled(deck, folder, {"@PROCESS@": corner.process, "@TEMP@": f"{corner.temp:g}",
                                     "@VDD@": f"{corner.vdd:g}", "@NETLIST@": str(netlist)}, "function")


def function_verdict(deck, folder, log):
    """(checks, wrong checks) that a function deck prints, after its check lines."""
    import re

    for line in log.splitlines():
        if line.startswith("check"):
            print(line.strip())
    found = re.search(r"^checks (\d+) wrong (\d+)\s*$", log, re.M)
    if found is None:
        pytest.fail(f"{deck.name} printed no verdict; see {folder / 'function.log'}")
    return int(found.group(1)), int(found.group(2))


def run_sweep(deck, folder, substitutions, states):
    """The held and the flipped charge that a sweep deck prints for each stored state."""
    import re

    log = run_filled(deck, folder, substitutions, "sweep")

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


def bisect_beside_sweep(bisect, sweep, states):
    """Run a bisection and a sweep side by side, print their brackets and return both."""
    import concurrent.futures
    import resource
    import time

    def cpu_seconds():
        own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    started, clock = time.monotonic(), cpu_seconds()
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        swept = pool.submit(sweep)
        searches = bisect()
        brackets = swept.result()
    print(f"bisection and sweep: {time.monotonic() - started:.1f} s wall, {cpu_seconds() - clock:.1f} s CPU")
    for state in states:
        found, (held, flipped) = searches[state], brackets[state]
        print(f"{state}: bisection {found.qcrit:.2f} fC in [{found.low:.3f}, {found.high:.3f}] fC, "
              f"sweep held {held:.2f} fC and flipped {flipped:.2f} fC")
    return searches, brackets


def check_bisection_against_sweep(found, held, flipped, rounds, step, tolerance):
    """The bisection's charge within tolerance of the sweep's first flip, and the sweep's bracket inside its own."""
    assert found.qcrit is not None and found.rounds == rounds
    assert abs(found.qcrit - flipped) <= tolerance * flipped
    assert flipped - held == pytest.approx(step, abs=1e-6)
    assert found.low * (1 - tolerance) <= held and flipped <= found.high * (1 + tolerance)
    print(f"bisection {found.qcrit:.3f} fC in [{found.low:.3f}, {found.high:.3f}] fC, sweep [{held:.2f}, "
          f"{flipped:.2f}] fC, {(found.qcrit / flipped - 1) * 100:+.2f} %")
