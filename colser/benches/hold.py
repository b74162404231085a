"""Hold bench of hzinv_1."""

import bisect
import os
import re
import sys
from pathlib import Path

from colser.benches.bench import kit_stdcells, locked_max, signoff_corner
from colser.netlist import NetlistError, read_subcircuit
from colser.spice import SpiceError, read_data, run_ngspice

BENCH = "hzinv_hold"
CELL = "hzinv_1"
PORTS = ["A1", "A2", "Y1", "Y2", "VDD", "VSS"]
FIGURE = "drift_pct"
ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "colser.limits.toml"

# Write the held level from the opposite one. A real write leaves the floating stack node near the
# opposite rail, which is the worst start for charge sharing when the second input moves first.
WRITE = 0.5e-9
EDGE = 3.0e-9
HOLD = 10e-9
STOP = 13.5e-9
RAMP = 50e-12
STEP = 5e-12
SETTLE_WINDOW = 0.5e-9
SETTLE_PCT = 0.1
LEVEL_PCT = 10.0
SUPPLY_TOLERANCE = 1e-3

# Output level held (1 high, 0 low) and the input that moves first
CASES = {
    "high_a1": (1, "a1"),
    "high_a2": (1, "a2"),
    "low_a1": (0, "a1"),
    "low_a2": (0, "a2"),
}
INPUTS = ["a1", "a2"]
OUTPUTS = ["y1", "y2"]


class HoldError(Exception):
    pass


def settings(environment=os.environ):
    return signoff_corner(BENCH, HoldError, environment)


def check_netlist(path):
    """Refuses a netlist that is not text or lacks the cell with its ports and devices."""
    try:
        found = read_subcircuit(path, CELL)
    except NetlistError as error:
        raise HoldError(str(error))
    if [port.upper() for port in found.ports] != PORTS:
        raise HoldError(f"{CELL} in {path} has the ports {' '.join(found.ports)}, not {' '.join(PORTS)}")
    if not any(card.kind == "x" for card in found.cards):
        raise HoldError(f"{CELL} in {path} holds no transistors")


def stimulus(held, moving, name, vdd):
    """PWL points of one buffer input: the write, then the edge on the moving input."""
    after = 0.0 if held else vdd
    before = vdd - after
    points = [(0.0, before), (WRITE, before), (WRITE + RAMP, after)]
    if name == moving:
        points += [(EDGE, after), (EDGE + RAMP, before)]
    return " ".join(f"{time:.4g} {value:.6g}" for time, value in points)


def deck(corner, stdcells, data):
    vdd = corner["vdd"]

    # Include the corner, the cell and the kit buffers
    lines = [
        f"* {BENCH}, corner {corner['SIGNOFF_CORNER']}",
        f".include {corner['SIGNOFF_HEADER']}",
        f".include {corner['SIGNOFF_NETLIST']}",
        f".include {stdcells}",
        "",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
    ]

    # Drive each case through buffers and load it with a second stage
    for case, (held, moving) in CASES.items():
        lines += ["", f"* {case}"]
        for name in INPUTS:
            lines += [f"v{name}_{case} s{name}_{case} 0 pwl({stimulus(held, moving, name, vdd)})",
                      f"xbuf_{name}_{case} {name}_{case} s{name}_{case} vdd vss sg13g2_buf_1"]
        lines += [f"xdut_{case} a1_{case} a2_{case} y1_{case} y2_{case} vdd vss {CELL}",
                  f"xload_{case} y1_{case} y2_{case} z1_{case} z2_{case} vdd vss {CELL}"]

    # Fix the solver settings and save every case
    vectors = ["v(vdd)"] + [f"v({node}_{case})" for case in CASES for node in INPUTS + OUTPUTS]
    lines += [
        "",
        ".options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-18",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {STOP:.4g} 0 {STEP:.4g}",
        f"wrdata {data} {' '.join(vectors)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(corner):
    stdcells = kit_stdcells(HoldError)

    # Write the deck into the run folder
    workdir = Path(corner["SIGNOFF_DIR"])
    circuit, data, log = workdir / "hold.cir", workdir / "hold.dat", workdir / "hold.log"
    data.unlink(missing_ok=True)
    circuit.write_text(deck(corner, stdcells, data))

    # Run one ngspice on one thread
    print(f"{BENCH} {corner['SIGNOFF_CORNER']}: simulating {len(CASES)} cases in {circuit}", file=sys.stderr)
    try:
        run_ngspice(circuit, log)
    except SpiceError as error:
        raise HoldError(str(error))
    return read_waveforms(data)


def read_waveforms(path):
    """Vectors of a wrdata file with a header line and one time column, keyed by node."""
    try:
        found = read_data(path)
    except SpiceError as error:
        raise HoldError(str(error))
    columns = {re.sub(r"^v\((.*)\)$", r"\1", name): values.tolist() for name, values in found.items()}
    times = columns.get("time")
    if times is None or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise HoldError(f"{path} has no rising time column")
    return columns


def value_at(times, values, instant):
    if not times[0] <= instant <= times[-1]:
        raise HoldError(f"the run covers {times[0] * 1e9:.3f} ns to {times[-1] * 1e9:.3f} ns, "
                        f"not {instant * 1e9:.3f} ns")
    index = max(1, bisect.bisect_left(times, instant))
    share = (instant - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def crossing(times, values, level, start):
    """First time after start at which values pass level, or None."""
    for index in range(max(1, bisect.bisect_right(times, start)), len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0):
            share = before / (before - after)
            return times[index - 1] + share * (times[index] - times[index - 1])
    return None


def case_drift(case, times, output, moving, held, vdd):
    """Largest departure of a held output from its level at the edge, in percent of VDD."""
    reference = value_at(times, output, EDGE)

    # Refuse a level that was never reached or had not settled
    level = 100 * reference / vdd
    if (held and level < 100 - LEVEL_PCT) or (not held and level > LEVEL_PCT):
        raise HoldError(f"{case}: the output stands at {reference:.4f} V before the edge, "
                        f"not at the {'high' if held else 'low'} level")
    settling = [abs(value - reference) for time, value in zip(times, output) if EDGE - SETTLE_WINDOW <= time <= EDGE]
    if 100 * max(settling, default=0.0) / vdd > SETTLE_PCT:
        raise HoldError(f"{case}: the output still moves by {max(settling) * 1e3:.2f} mV in the "
                        f"{SETTLE_WINDOW * 1e9:.1f} ns before the edge")

    # Hold for the full time after the cell's own input passes mid-supply
    edge = crossing(times, moving, vdd / 2, EDGE)
    if edge is None:
        raise HoldError(f"{case}: the moving input never passes {vdd / 2:.3f} V after the edge")
    end = edge + HOLD
    window = [value for time, value in zip(times, output) if EDGE <= time <= end]
    window.append(value_at(times, output, end))
    return 100 * max(abs(value - reference) for value in window) / vdd


def drifts(columns, vdd):
    """Drift of each output in each case, keyed as y1_high_a1."""
    wanted = ["time", "vdd"] + [f"{node}_{case}" for case in CASES for node in INPUTS + OUTPUTS]
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise HoldError(f"the waveforms lack {', '.join(missing)}")
    times = columns["time"]
    supply = value_at(times, columns["vdd"], EDGE)
    if abs(supply - vdd) > SUPPLY_TOLERANCE:
        raise HoldError(f"the deck's supply is {supply:.4f} V and SIGNOFF_VDD is {vdd:.4f} V")
    found = {}
    for case, (held, moving) in CASES.items():
        for output in OUTPUTS:
            name = f"{output}_{case}"
            found[name] = case_drift(name, times, columns[name], columns[f"{moving}_{case}"], held, vdd)
    return found


def worst(found):
    """Name and value of the largest drift."""
    if not found:
        raise HoldError("no case was measured")
    name = max(found, key=found.get)
    return name, found[name]


def drift_limit(path=LIMITS):
    """The max of the locked row that judges this bench's figure."""
    return float(locked_max(f"{BENCH}.{FIGURE}", HoldError, path))


def verdict(drift, limit):
    return "within" if drift <= limit else "over"


def main():
    try:
        corner = settings()
        check_netlist(corner["SIGNOFF_NETLIST"])
        limit = drift_limit()
        found = {name: round(value, 4) for name, value in drifts(simulate(corner), corner["vdd"]).items()}
        name, value = worst(found)
    except HoldError as error:
        print(f"{BENCH}: error: {error}", file=sys.stderr)
        return 1

    # Print the judged figure, then each case
    print(f"{BENCH} {corner['SIGNOFF_CORNER']}: worst case {name} at {value:.4f} % of VDD, "
          f"{verdict(value, limit)} the {limit:g} % limit")
    print(f"{FIGURE} = {value:.4f}")
    for case, drift in found.items():
        print(f"drift_{case}_pct = {drift:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
