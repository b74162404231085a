"""Timing of a flip-flop with its data settled before the measured clock edge

Each row of a rows file is a hold or a clock-to-Q figure at one grid point of the Liberty tables. The
bench writes its own decks of the extracted cell, with trapezoidal steps of at most 2 ps, and gives
the old level on D a settling time of its own before the capturing clock edge. It then compares every
table of the Liberty file that holds the figure, one per data and clock copy, with the ngspice figure.
"""

import argparse
import itertools
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from colser import libread
from colser.benches.skew import ramp, source
from colser.logic import LogicError, read_logic
from colser.measure import MeasureError, crossing
from colser.pool import run_batches
from colser.spice import SpiceError, control, prepare, read_corners, run, subckt_ports

# The Liberty figure must lie within this share of the ngspice figure, or within FLOOR ns of it
TOLERANCE = 0.05
FLOOR = 0.002

# The specification's thresholds and search, from its Characterisation section: slews from 20 % to
# 80 % of VDD, offsets and delays at 50 %, a bracket 0.5 ns beyond both ramps halved 12 times, and
# outputs judged 1 ns after the later ramp ends, within 10 % of VDD of the level they should hold
SLEW_SPAN = 0.6
ROUNDS = 12
MARGIN = 0.5
JUDGE_TIME = 1.0
BAND = 0.1

# The bench's own history, ns: a first clock pulse at PULSE_AT, PULSE long, with WRITE_SLEW edges;
# the data takes the level that stands before the measured edge at DATA_AT
PULSE_AT = 0.1
PULSE = 0.5
WRITE_SLEW = 0.05
DATA_AT = 1.0
STEP = 0.002

# The clock-to-Q run lasts this long after the measured clock edge, ns
DELAY_WINDOW = 3.0

ROW_KEYS = {"hold": {"corner", "edge", "data_slew", "clock_slew"}, "delay": {"corner", "edge", "clock_slew", "load"}}


class SettledError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    """A hold of a data edge, or the clock-to-Q delay of both outputs towards EDGE."""

    figure: str
    corner: str
    edge: str
    clock_slew: float
    data_slew: float = 0.0
    load: float = 0.0

    @property
    def label(self):
        if self.figure == "hold":
            return (f"hold of a {self.edge} of D at {self.corner}, data slew {self.data_slew:g} ns, "
                    f"clock slew {self.clock_slew:g} ns")
        return f"clock to Q {self.edge} at {self.corner}, clock slew {self.clock_slew:g} ns, load {self.load * 1000:g} fF"


def read_rows(path):
    """The cell, the settling time and the rows of a rows file, refusing anything it cannot use."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise SettledError(f"cannot read {path}: {error.strerror}")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SettledError(f"{path} is not TOML: {error}")
    unknown = set(data) - {"cell", "settle_ns", *ROW_KEYS}
    if unknown:
        raise SettledError(f"{path}: unknown keys {sorted(unknown)}")
    cell, settle = data.get("cell"), data.get("settle_ns")
    if not isinstance(cell, str) or not cell:
        raise SettledError(f"{path} names no cell")
    if not isinstance(settle, (int, float)) or isinstance(settle, bool) or settle <= 0:
        raise SettledError(f"{path}: settle_ns must be a positive number of ns")
    rows = []
    for figure, keys in ROW_KEYS.items():
        entries = data.get(figure, [])
        if not isinstance(entries, list):
            raise SettledError(f"{path}: {figure} must be a list of rows")
        for number, entry in enumerate(entries, 1):
            where = f"{path}: {figure} row {number}"
            if not isinstance(entry, dict) or set(entry) != keys:
                found = sorted(entry) if isinstance(entry, dict) else entry
                raise SettledError(f"{where} has {found}, not the keys {sorted(keys)}")
            if entry["edge"] not in ("rise", "fall"):
                raise SettledError(f"{where}: edge is '{entry['edge']}', not rise or fall")
            if not isinstance(entry["corner"], str):
                raise SettledError(f"{where}: corner is not a name")
            for key in keys - {"corner", "edge"}:
                value = entry[key]
                if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
                    raise SettledError(f"{where}: {key} is {value!r}, not a positive number")
            rows.append(Row(figure, **{key: (float(value) if key not in ("corner", "edge") else value)
                                       for key, value in entry.items()}))
    if not rows:
        raise SettledError(f"{path} holds no row")
    return cell, float(settle), rows


# Search

def near(volts, level, vdd):
    """Whether every voltage lies within BAND of VDD of the logic LEVEL."""
    if not volts:
        raise SettledError("no output to judge")
    return all(abs(value - level * vdd) <= BAND * vdd for value in volts)


def bisect(passes, low, high, rounds=ROUNDS):
    """The passing end of the bracket [LOW, HIGH] after ROUNDS halvings. LOW must fail and HIGH pass."""
    if passes(low) or not passes(high):
        raise SettledError(f"the search is undecided at its ends {low:.4f} and {high:.4f} ns")
    for _ in range(rounds):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


# Decks

def ramp_length(slew):
    return slew / SLEW_SPAN


class Bench:
    def __init__(self, cell, netlist, logic, corner, settle):
        self.cell, self.netlist, self.logic, self.corner, self.settle = cell, str(netlist), logic, corner, settle
        latch = logic.latch
        if latch is None or latch.kind != "flop":
            raise SettledError(f"{cell} is not a flip-flop")
        self.data, self.clocks = latch.data, latch.enable
        self.outputs = [output.name for output in logic.outputs]
        self.ports = subckt_ports(netlist, cell)
        expected = set(self.data) | set(self.clocks) | set(self.outputs) | {"VDD", "VSS"}
        if set(self.ports) != expected:
            raise SettledError(f"{netlist}: ports {self.ports} differ from the logic's {sorted(expected)}")
        write = ramp_length(WRITE_SLEW)
        self.pulse = [(PULSE_AT, 0), (PULSE_AT + write, 1), (PULSE_AT + PULSE, 1), (PULSE_AT + PULSE + write, 0)]
        self.ready = DATA_AT + write + settle

    def capture(self, row):
        """The 50 % point of the capturing clock edge: the data has stood SETTLE ns when that edge starts."""
        return self.ready + ramp_length(row.clock_slew) / 2

    def deck(self, title, first, data, clock, load):
        vdd = self.corner.vdd
        nodes = {"VDD": "vdd", "VSS": "0"}
        nodes.update({pin: "d" for pin in self.data})
        nodes.update({pin: "clk" for pin in self.clocks})
        nodes.update({pin: pin.lower() for pin in self.outputs})
        lines = [f"* {self.cell} {title}", *self.corner.header(), f".include {self.netlist}", f"Vdd vdd 0 {vdd:g}",
                 source("d", first, data, vdd), source("clk", 0, self.pulse + clock, vdd)]
        lines += [f"C{pin} {pin.lower()} 0 {load:g}p" for pin in self.outputs]
        lines.append(f"X0 {' '.join(nodes[port] for port in self.ports)} {self.cell}")
        return "\n".join(lines)

    def hold_trial(self, row, offset):
        """(deck, judging time) of one hold trial: D crosses 50 % OFFSET ns after the clock does."""
        old = 1 - int(row.edge == "rise")
        capture = self.capture(row)
        data_length, clock_length = ramp_length(row.data_slew), ramp_length(row.clock_slew)
        write = ramp_length(WRITE_SLEW)

        # The first pulse writes the new level, and the old one then stands until the data edge
        data = [(DATA_AT, 1 - old), (DATA_AT + write, old)] + ramp(capture + offset, data_length, old)
        clock = ramp(capture, clock_length, 0)
        judged = max(capture + offset + data_length / 2, capture + clock_length / 2) + JUDGE_TIME
        title = f"{row.label}, offset {offset * 1000:.2f} ps"
        return self.deck(title, 1 - old, data, clock, 0.0005), judged

    def holds_old(self, folder, name, row, offset):
        deck, judged = self.hold_trial(row, offset)
        analysis = f"tran {STEP / 2:g}n {judged + 0.05:.6g}n 0 {STEP:g}n"
        vectors = [f"v({pin.lower()})" for pin in self.outputs]
        data = run(folder, name, deck + "\n" + control(vectors, analysis))
        volts = [float(numpy.interp(judged, data["time"] * 1e9, data[vector])) for vector in vectors]
        return near(volts, 1 - int(row.edge == "rise"), self.corner.vdd)

    def hold(self, folder, name, row):
        reach = (ramp_length(row.data_slew) + ramp_length(row.clock_slew)) / 2 + MARGIN
        trials = itertools.count()
        return bisect(lambda offset: self.holds_old(folder, f"{name}t{next(trials):02d}", row, offset), -reach, reach)

    def delay_deck(self, row):
        """(deck, measured clock edge's start, stop) of a clock-to-Q run: D moves SETTLE ns before the clock edge."""
        new = int(row.edge == "rise")
        capture = self.capture(row)
        clock_length = ramp_length(row.clock_slew)
        write = ramp_length(WRITE_SLEW)
        data = [(DATA_AT, 1 - new), (DATA_AT + write, new)]
        deck = self.deck(row.label, 1 - new, data, ramp(capture, clock_length, 0), row.load)
        return deck, capture - clock_length / 2, capture + clock_length / 2 + DELAY_WINDOW

    def delays(self, folder, name, row):
        """The delay from the clock at 50 % to each output at 50 %, ns."""
        deck, start, stop = self.delay_deck(row)
        vectors = ["v(clk)"] + [f"v({pin.lower()})" for pin in self.outputs]
        data = run(folder, name, deck + "\n" + control(vectors, f"tran {STEP / 2:g}n {stop:.6g}n 0 {STEP:g}n"))
        time, vdd = data["time"] * 1e9, self.corner.vdd
        clock_at = crossing(time, data["v(clk)"], vdd / 2, "rise", start)
        found = {}
        for pin in self.outputs:
            wave = data[f"v({pin.lower()})"]
            final = wave[-1] if row.edge == "rise" else vdd - wave[-1]
            if final < (1 - BAND) * vdd:
                raise MeasureError(f"{pin} ends at {wave[-1]:.3f} V, short of the new level")
            found[pin] = crossing(time, wave, vdd / 2, row.edge, start) - clock_at
        return found


# Liberty

def grid_value(table, first, second):
    """The table's value at a point of its two axes; a point between the axes is refused."""
    axes = [table.floats("index_1"), table.floats("index_2")]
    values = table.floats("values")
    if len(values) != len(axes[0]) * len(axes[1]):
        raise SettledError(f"{table.kind}: {len(values)} values for {len(axes[0])} x {len(axes[1])} points")
    places = []
    for axis, value in zip(axes, (first, second)):
        place = [index for index, point in enumerate(axis) if abs(point - value) <= 1e-9]
        if len(place) != 1:
            raise SettledError(f"{table.kind}: {value:g} is not a point of its axis {axis}")
        places.append(place[0])
    return values[places[0] * len(axes[1]) + places[1]]


def timing_table(pin, related, kind, table):
    groups = [group for group in pin.children("timing")
              if group.attributes.get("related_pin") == related and group.attributes.get("timing_type") == kind]
    if len(groups) != 1:
        raise SettledError(f"pin {pin.name}: {len(groups)} {kind} timing groups related to {related}, not one")
    return groups[0].child(table)


def liberty_figures(library, bench, row):
    """(data or output pin, clock pin, figure) of every table that holds the row's figure, ns."""
    cell = library.child("cell", bench.cell)
    found = []
    for clock in bench.clocks:
        if row.figure == "hold":
            for pin in bench.data:
                table = timing_table(cell.child("pin", pin), clock, "hold_rising", f"{row.edge}_constraint")
                found.append((pin, clock, grid_value(table, row.data_slew, row.clock_slew)))
        else:
            for pin in bench.outputs:
                table = timing_table(cell.child("pin", pin), clock, "rising_edge", f"cell_{row.edge}")
                found.append((pin, clock, grid_value(table, row.clock_slew, row.load)))
    return found


def agrees(measured, table):
    """Whether a Liberty figure lies within TOLERANCE of the ngspice figure, or within FLOOR ns."""
    return abs(table - measured) <= max(FLOOR, TOLERANCE * abs(measured))


def judge(row, measured, figures):
    """Result lines of a row: one per output for a delay, one for a hold, each with its worst table."""
    results = []
    for output, value in sorted(measured.items()):
        mine = [figure for figure in figures if row.figure == "hold" or figure[0] == output]
        if not mine:
            raise SettledError(f"the Liberty has no table for {output} in the {row.label}")
        worst = max(mine, key=lambda figure: abs(figure[2] - value))
        passed = all(agrees(value, figure[2]) for figure in mine)
        results.append({"row": row, "pin": output, "measured": value, "table": worst[2],
                        "tables": f"{worst[0]}/{worst[1]}", "passed": passed})
    return results


def report_lines(results):
    lines = ["| Figure | Corner | Edge | Data slew (ns) | Clock slew (ns) | Load (fF) | Output | ngspice (ps) | "
             "Liberty, farthest table (ps) | Table | Within 5 % or 2 ps |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        row = result["row"]
        data_slew = f"{row.data_slew:g}" if row.figure == "hold" else "-"
        load = f"{row.load * 1000:g}" if row.figure == "delay" else "-"
        output = result["pin"] if row.figure == "delay" else "Q1, Q2"
        lines.append(f"| {row.figure} | {row.corner} | {row.edge} | {data_slew} | {row.clock_slew:g} | {load} | "
                     f"{output} | {result['measured'] * 1000:.1f} | {result['table'] * 1000:.1f} | "
                     f"{result['tables']} | {'yes' if result['passed'] else 'no'} |")
    return lines


# Runs

def simulate(arguments):
    cell, netlist, logic, corners, settle, folder, batch = arguments
    prepare(folder)
    found = []
    for number, row in batch:
        try:
            bench = Bench(cell, netlist, logic, corners[row.corner], settle)
            name = f"row{number:02d}"
            if row.figure == "hold":
                found.append((number, {"Q1, Q2": bench.hold(folder, name, row)}, None))
            else:
                found.append((number, bench.delays(folder, name, row), None))
        except (SpiceError, MeasureError, SettledError) as error:
            found.append((number, None, f"{row.label}: {error}"))
    return found


def simulate_all(cell, netlist, logic, corners, settle, rows, build, workers):
    """The ngspice figures of every row; each worker runs its rows in its own folder."""
    measured, errors = run_batches(simulate, rows, build, workers, (cell, netlist, logic, corners, settle))
    if errors:
        raise SettledError(errors[0])
    return measured


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m colser.settled")
    parser.add_argument("rows", help="a rows file, such as benches/hzdff_settled.toml")
    parser.add_argument("--limits", default="signoff/colser.limits.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--lib-dir", default="build/lib", help="holds colser_CORNER.lib for each corner")
    parser.add_argument("--build", default="build/settled")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)

    try:
        cell, settle, rows = read_rows(arguments.rows)
        corners = {corner.name: corner for corner in read_corners(arguments.limits)}
        unknown = sorted({row.corner for row in rows} - set(corners))
        if unknown:
            raise SettledError(f"{arguments.rows}: corners {unknown} are not in {arguments.limits}")
        logic = read_logic(Path(arguments.cells_dir) / f"{cell}.logic.toml", cell)
        netlist = Path(arguments.extracted).resolve() / f"{cell}.spice"
        bench = Bench(cell, netlist, logic, next(iter(corners.values())), settle)
        libraries = {name: libread.read(Path(arguments.lib_dir) / f"colser_{name}.lib")
                     for name in sorted({row.corner for row in rows})}
        figures = [liberty_figures(libraries[row.corner], bench, row) for row in rows]
        build = Path(arguments.build) / cell
        print(f"settled: {cell}: {len(rows)} rows on {arguments.workers} workers", flush=True)
        measured = simulate_all(cell, netlist, logic, corners, settle, rows, build, arguments.workers)
        results = [line for row, value, found in zip(rows, measured, figures) for line in judge(row, value, found)]
    except (SettledError, SpiceError, LogicError, libread.LibertyReadError) as error:
        print(f"settled: error: {error}", file=sys.stderr)
        return 1

    lines = report_lines(results)
    (build / "comparison.md").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)
    failed = [result for result in results if not result["passed"]]
    print(f"settled: {len(results) - len(failed)} of {len(results)} figures within 5 % or 2 ps; "
          f"wrote {build / 'comparison.md'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
