"""hzxor2_1 function."""

import re
from dataclasses import dataclass

import pytest

from colser import spice
from colser.benches import upset2
from colser.logic import read_logic
from colser.netlist import read_cdl
from conftest import ROOT, require_kit, run_function

DECK = ROOT / "benches" / "hzxor2_function.sp"
SCHEMATIC = ROOT / "cells" / "hzxor2_1.cdl"
LOGIC = ROOT / "cells" / "hzxor2_1.logic.toml"
RAIL_FRACTION = 0.1
DRIFT_FRACTION = 0.01
RELEASED = 9.9e-9
LOAD = 5e-15
ESTIMATE_SPREAD = 1.5

# Per um of width, each drain or source: the bottom junction at zero bias over the 0.34 um contact length, the
# sidewall and gate edge, and the gate overlap, from the kit's lv model parameters
TERMINAL = {"n": 0.87e-15, "p": 0.83e-15}

# Gate oxide per um2, 3.9 eps0 over 2.24 nm (N) and 1.97 nm (P)
OXIDE = {"n": 15.4e-15, "p": 17.5e-15}

PINS = ["A1", "A2", "B1", "B2"]
STATES = [f"{code:04b}" for code in range(16)]
PRECHARGES = {"h": 1, "l": 0}
NUMBER = r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)"
OUTPUT = re.compile(rf"^output ([hl])([12])_([01]{{4}})\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s*$")

# X1's output stage on copy 1 alone, a plain exclusive OR of A1 and B1 that drives in every state
PLAIN_STACK = """\
MPL11 pl11 nb11 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPL14 X1 A1 pl13 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPH11 ph11 na11 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPH14 X1 B1 ph13 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNH12 nh11 A1 nh12 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MNH14 nh13 B1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MNL12 nl11 nb11 nl12 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MNL14 nl13 na11 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
"""


@dataclass
class Reading:
    held: float
    start: float
    end: float
    rise: float
    fall: float


def read_outputs(log):
    """The deck's reading of every output, keyed by precharge (h or l), copy and input state."""
    readings = {}
    for line in log.splitlines():
        if not line.startswith("output "):
            continue
        found = OUTPUT.match(line.strip())
        if found is None:
            raise ValueError(f"cannot read '{line.strip()}'")
        precharge, copy, state, *values = found.groups()
        readings[precharge, int(copy), state] = Reading(*(float(value) for value in values))
    missing = [key for key in ((p, c, s) for p in PRECHARGES for c in (1, 2) for s in STATES) if key not in readings]
    if missing:
        raise ValueError(f"no reading of {len(missing)} outputs, the first {missing[0]}")
    return readings


def expected_levels():
    """0, 1 or None (floating) for each output copy in each input state, from the logic file."""
    logic = read_logic(LOGIC, "hzxor2_1")
    levels = {}
    for state in STATES:
        vector = dict(zip(PINS, (int(bit) for bit in state)))
        for output in logic.outputs:
            levels[int(output.name[1]), state] = output.level(vector)
    return levels


def judge(readings, levels, vdd):
    """Every output that does not drive its level, or that moves while it should float."""
    failures = []
    for (precharge, copy, state), reading in sorted(readings.items()):
        level, rail = levels[copy, state], PRECHARGES[precharge]
        where = f"X{copy} in {state} precharged {'high' if rail else 'low'}"
        if level is not None:
            if abs(reading.end - level * vdd) > RAIL_FRACTION * vdd:
                failures.append((precharge, copy, state, f"{where} ends at {reading.end:.4f} V, not at {level}"))
            continue
        if abs(reading.start - rail * vdd) > RAIL_FRACTION * vdd:
            failures.append((precharge, copy, state, f"{where} starts at {reading.start:.4f} V"))
        elif max(reading.rise, reading.fall) > DRIFT_FRACTION * vdd:
            failures.append((precharge, copy, state, f"{where} rises {reading.rise * 1e3:.3f} mV and falls "
                             f"{reading.fall * 1e3:.3f} mV"))
    return failures


def run_deck(folder, netlist_text):
    corner = upset2.read_corner()
    folder = spice.prepare(folder)
    netlist = upset2.simulation_netlist(netlist_text, folder / "hzxor2_1.spice")
    log = run_function(DECK, folder, netlist)
    if "outputs done" not in log:
        pytest.fail(f"{DECK.name} stopped before its last reading; see {folder / 'function.log'}")
    return read_outputs(log), corner.vdd


@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    require_kit()
    return run_deck(tmp_path_factory.mktemp("hzxor2_function"), SCHEMATIC.read_text())


def test_drives_when_the_pairs_agree_and_floats_otherwise(schematic_run):
    readings, vdd = schematic_run
    levels = expected_levels()

    # Report the worst driven level and the largest drift of a floating output
    driven, floating = [], []
    for (precharge, copy, state), reading in readings.items():
        level = levels[copy, state]
        if level is None:
            floating.append((max(reading.rise, reading.fall), precharge, copy, state))
        else:
            driven.append((abs(reading.end - level * vdd), precharge, copy, state))
    print(f"driven outputs: {len(driven)}, farthest from its rail {max(driven)[0] * 1e3:.4f} mV ({max(driven)[1:]})")
    print(f"floating outputs: {len(floating)}, largest drift {max(floating)[0] * 1e3:.4f} mV ({max(floating)[1:]}) "
          f"in {RELEASED * 1e9:.1f} ns")
    assert len(driven) == 16 and len(floating) == 48
    failures = judge(readings, levels, vdd)
    for failure in failures:
        print(failure[3])
    assert not failures


def on(device, levels):
    return levels[device.gate] == (1 if device.kind == "n" else 0)


def estimated_capacitance(circuit, copy, state, precharge):
    """Hand estimate of a floating output's capacitance with the stack nodes that on devices join to it."""
    levels = dict(zip(PINS, (int(bit) for bit in state)))

    # Give each inverter output the inverse of its input
    drivers = {}
    for device in circuit.devices:
        if device.gate in PINS and device.source in ("VDD", "VSS"):
            drivers.setdefault((device.drain, device.gate), set()).add(device.kind)
    for (net, gate), kinds in drivers.items():
        if kinds == {"n", "p"}:
            levels[net] = 1 - levels[gate]

    # Join through N devices to an output held low and through P devices to one held high, since an on device
    # passes the other level only as far as its threshold
    passing = "n" if precharge == "l" else "p"
    group, grown = {f"X{copy}"}, True
    while grown:
        grown = False
        for device in circuit.devices:
            ends = {device.drain, device.source}
            if device.kind == passing and on(device, levels) and ends & group and not ends <= group:
                joined = (ends - group).pop()
                assert joined not in ("VDD", "VSS"), f"X{copy} in {state} is driven through {device.name}"
                group.add(joined)
                grown = True

    capacitance = LOAD
    for device in circuit.devices:
        capacitance += TERMINAL[device.kind] * device.w * ((device.drain in group) + (device.source in group))
        if device.kind == passing and on(device, levels) and {device.drain, device.source} <= group:
            capacitance += OXIDE[device.kind] * device.w * device.l
    return capacitance


# A floating output drifts by its leakage, read as the current that held it, times the time over its capacitance
def test_floating_drift_follows_the_leakage(schematic_run):
    readings, vdd = schematic_run
    levels = expected_levels()
    circuit = read_cdl(SCHEMATIC, "hzxor2_1")
    ratios = []
    for (precharge, copy, state), reading in sorted(readings.items()):
        if levels[copy, state] is not None:
            continue
        drift = reading.rise - reading.fall
        assert drift * reading.held > 0, f"X{copy} in {state} ({precharge}) drifts against its leakage"
        estimate = reading.held * RELEASED / estimated_capacitance(circuit, copy, state, precharge)
        ratios.append((drift / estimate, precharge, copy, state))
    print(f"drift over its estimate: {min(ratios)[0]:.3f} ({min(ratios)[1:]}) to {max(ratios)[0]:.3f} "
          f"({max(ratios)[1:]})")
    assert len(ratios) == 48
    assert 1 / ESTIMATE_SPREAD < min(ratios)[0] and max(ratios)[0] < ESTIMATE_SPREAD


def test_plain_stack_caught(tmp_path):
    require_kit()
    replaced = {line.split()[0]: line for line in PLAIN_STACK.splitlines()}
    lines = [replaced.get(line.split()[0], line) for line in SCHEMATIC.read_text().splitlines()]
    assert sum(line in replaced.values() for line in lines) == len(replaced)
    readings, vdd = run_deck(tmp_path, "\n".join(lines) + "\n")
    failures = judge(readings, expected_levels(), vdd)
    for failure in failures:
        print(failure[3])

    # X1 now drives A1 xor B1 in each of the twelve disagreeing states, so it fails once there, precharged to the
    # other level
    wanted = set()
    for state in STATES:
        a1, a2, b1, b2 = (int(bit) for bit in state)
        if a1 != a2 or b1 != b2:
            wanted.add(("l" if a1 ^ b1 else "h", 1, state))
    assert {failure[:3] for failure in failures} == wanted


# Judge and reader, on made-up readings

def passing_readings(vdd=1.2):
    levels = expected_levels()
    readings = {}
    for precharge, rail in PRECHARGES.items():
        for (copy, state), level in levels.items():
            end = rail * vdd if level is None else level * vdd
            readings[precharge, copy, state] = Reading((1 - 2 * rail) * 5e-11, rail * vdd, end, 0.0, 0.0)
    return readings, levels


@pytest.mark.parametrize("offset, fails", [(0.119, False), (0.121, True)])
def test_driven_level_limit(offset, fails):
    readings, levels = passing_readings()
    readings["h", 1, "1111"].end = offset
    readings["l", 2, "0011"].end = 1.2 - offset
    found = judge(readings, levels, 1.2)
    print(found)
    assert [failure[:3] for failure in found] == ([("h", 1, "1111"), ("l", 2, "0011")] if fails else [])


@pytest.mark.parametrize("offset, fails", [(0.119, False), (0.121, True)])
def test_precharge_limit(offset, fails):
    readings, levels = passing_readings()
    readings["h", 2, "0001"].start = 1.2 - offset
    readings["l", 1, "1110"].start = offset
    found = judge(readings, levels, 1.2)
    print(found)
    assert [failure[:3] for failure in found] == ([("h", 2, "0001"), ("l", 1, "1110")] if fails else [])


@pytest.mark.parametrize("drift, fails", [(0.0119, False), (0.0121, True)])
@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_drift_limit(drift, fails, sense):
    readings, levels = passing_readings()
    other = "fall" if sense == "rise" else "rise"
    setattr(readings["l", 1, "0110"], sense, drift)
    setattr(readings["l", 1, "0110"], other, 0.01)
    setattr(readings["h", 2, "1001"], other, 0.0119)
    found = judge(readings, levels, 1.2)
    print(found)
    assert [failure[:3] for failure in found] == ([("l", 1, "0110")] if fails else [])


def log_of(readings):
    return "\n".join(f"output {p}{c}_{s} {r.held:g} {r.start:g} {r.end:g} {r.rise:g} {r.fall:g}"
                     for (p, c, s), r in readings.items()) + "\noutputs done\n"


def test_reader_takes_back_its_log():
    readings, _ = passing_readings()
    assert read_outputs(log_of(readings)) == readings


def test_missing_reading_fails():
    readings, _ = passing_readings()
    del readings["l", 2, "1010"]
    with pytest.raises(ValueError, match="no reading of 1 outputs"):
        read_outputs(log_of(readings))


def test_garbled_reading_fails():
    readings, _ = passing_readings()
    text = log_of(readings).replace("output h1_0000 ", "output h1_0000 1.2V ", 1)
    with pytest.raises(ValueError, match="cannot read 'output h1_0000 1.2V"):
        read_outputs(text)
