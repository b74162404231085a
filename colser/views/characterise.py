"""Cell characterisation"""

import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy

from colser.views import liberty
from colser.logic import LogicError, read_logic
from colser.measure import MeasureError, crossing, integral, last_above, transition
from colser.pool import run_batches
from colser.spice import SpiceError, control, prepare, read_corners, read_data, run, subckt_ports

# Table axes, ns and pF
SLEWS = (0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6)
LOADS = (0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1)
CONSTRAINT_SLEWS = (0.02, 0.2, 1.6)

# Thresholds, as fractions of VDD
DELAY_LEVEL = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# A disable ends when the stack's current into an output held at half VDD falls to a tenth.
# Held nearer the rail, the stack's current is so small that the input's coupling through the
# output capacitance outlasts it, and the delay becomes the input ramp's.
DISABLE_CURRENT = 0.1
DISABLE_HOLD = 0.5

# Input edge start and the slowest output the settle time allows for, in ohms
EDGE_START = 0.05
SETTLE_RESISTANCE = 15e3

# Standing current, read this long before the edge, ns
STANDING_LEAD = 0.005

CAPACITANCE_SLEW = 0.1

# Edges that write a latch before the measured one, ns apart
WRITE_STEP = 0.5
WRITE_SLEW = 0.05

# Six time constants of the slowest output into the heaviest load, ns. An output settles this long
# after a measured edge, and a flip-flop's measured clock edge comes this much later than one more
# step after its last write
SETTLE = 6 * SETTLE_RESISTANCE * max(LOADS) * 1e-3

# Latch cells run gear with a tight truncation tolerance under a 20 ps step cap. Against runs with
# the 2 ps cap that combinational cells keep, delays move by under 0.2 ps, slews by about 1 % and
# energies by up to 3 %, in a tenth of the time that four times the devices would otherwise take.
LATCH_OPTIONS = ".option method=gear trtol=0.15"
LATCH_STEP = 0.02

# Setup and hold search: the bracket reaches this far past both ramps, and the outputs are read
# this long after the later ramp ends, within this share of VDD of the level they should hold
SEARCH_ROUNDS = 12
SEARCH_MARGIN = 0.5
JUDGE_TIME = 1.0
JUDGE_BAND = 0.1


class CharacteriseError(Exception):
    pass


def holds(volts, level, vdd):
    """Whether every voltage lies within JUDGE_BAND of VDD of the logic level."""
    return all(abs(value - vdd * level) <= JUDGE_BAND * vdd for value in volts)


class Cell:
    def __init__(self, name, netlist, logic):
        self.name, self.netlist, self.logic = name, str(netlist), logic
        self.ports = subckt_ports(netlist, name)
        expected = set(logic.inputs) | {output.name for output in logic.outputs} | {"VDD", "VSS"}
        if set(self.ports) != expected:
            raise CharacteriseError(f"{netlist}: ports {self.ports} differ from the logic's {sorted(expected)}")

    def instance(self, index, nodes):
        connections = " ".join(nodes.get(port, port) for port in self.ports)
        return f"X{index} {connections} {self.name}"


def ramp_length(slew):
    return slew / (SLEW_HIGH - SLEW_LOW)


def turns(level, edges, vdd):
    """(time ns, volts) points of a wave that starts at LEVEL and is turned over by each (start, length) edge."""
    volts = (0.0, vdd)
    points = [(0.0, volts[level])]
    for start, length in edges:
        points.append((start, volts[level]))
        level = 1 - level
        points.append((start + length, volts[level]))
    return points


def pwl(node, level, edges, vdd):
    """A source that starts at LEVEL and is turned over by each (start, length) edge."""
    (_, first), *rest = turns(level, edges, vdd)
    points = [f"0 {first}"] + [f"{time:.6g}n {volts}" for time, volts in rest]
    return f"V{node} {node} 0 PWL({' '.join(points)})"


def side_sources(side, vdd):
    return [f"V{pin} {pin.lower()} 0 {vdd * level:g}" for pin, level in side.items()]


def deck_header(cell, corner, title):
    options = [LATCH_OPTIONS] if cell.logic.latch is not None else []
    return [f"* {cell.name} {title}", *corner.header(), *options, f".include {cell.netlist}"]


def transient(cell, length, stop):
    step = min(length / 40, 0.002)
    limit = step if cell.logic.latch is None else LATCH_STEP
    return f"tran {step:.4g}n {stop:.4g}n 0 {limit:.4g}n"


class Writes:
    """The edges that take a cell from a transparent start to a stored state, WRITE_STEP apart.

    A flip-flop starts with its outputs unknown and writes them on its first clock edge. Its measured
    edge comes SETTLE later than one more step after the last write, so that the heaviest load has
    followed the write and the data has stood at its level before that edge.
    """

    def __init__(self, cell, vector, stored, settle=0.0):
        self.path = cell.logic.write_path(vector, stored)
        flop = cell.logic.latch is not None and cell.logic.latch.kind == "flop"
        self.starts = [EDGE_START + (step - 1) * WRITE_STEP for step in range(len(self.path) + 1)]
        if flop:
            self.starts[-1] += settle
        self.begin = self.starts[-1]

    def edges(self, pin):
        length = ramp_length(WRITE_SLEW)
        return [(self.starts[step], length) for step in range(1, len(self.path))
                if self.path[step][pin] != self.path[step - 1][pin]]

    def sources(self, pins, vdd, moving=(), length=0.0):
        """Pins that hold still first, then those that move; the MOVING pins take one more edge at the end."""
        still, moved = [], []
        for pin in pins:
            edges = self.edges(pin) + ([(self.begin, length)] if pin in moving else [])
            if edges:
                moved.append(pwl(pin.lower(), self.path[0][pin], edges, vdd))
            else:
                still.append(side_sources({pin: self.path[0][pin]}, vdd)[0])
        return still + moved


# Task kinds

class Task:
    """One ngspice run. Results go back as a dict of figures."""

    def __init__(self, cell, corner):
        self.cell, self.corner = cell, corner

    def nodes(self):
        """Port nodes of a single instance."""
        found = {pin: pin.lower() for pin in self.cell.logic.inputs}
        found.update({output.name: output.name.lower() for output in self.cell.logic.outputs})
        found["VDD"], found["VSS"] = "vdd", "0"
        return found

    def run(self, folder, name):
        deck, vectors, analysis = self.deck()
        data = run(folder, name, deck + "\n" + control(vectors, analysis))
        try:
            return self.evaluate(data)
        except MeasureError as error:
            raise CharacteriseError(f"{folder}/{name}.cir: {error}")


class InputEdge(Task):
    """One edge of an input group from one input state, after the writes that lead there."""

    def __init__(self, cell, corner, pins, edge, side, slew, changes, stored=None):
        super().__init__(cell, corner)
        self.pins, self.edge, self.side, self.slew, self.changes, self.stored = pins, edge, side, slew, changes, stored
        self.pin = pins[0]

        # Simulate each output once; its arcs from every pin of the group share the run
        self.switched = list({change.output.name: change for change in changes}.values())
        self.length = ramp_length(slew)
        vector = {**side, **{pin: int(edge == "fall") for pin in pins}}
        self.writes = Writes(cell, {name: vector[name] for name in cell.logic.inputs}, stored, SETTLE)
        self.begin = self.writes.begin

    def start(self, title):
        lines = deck_header(self.cell, self.corner, f"{self.pin} {self.edge} {title}".strip())
        lines += self.writes.sources(self.cell.logic.inputs, self.corner.vdd, self.pins, self.length)
        return lines

    def transient(self, stop):
        return transient(self.cell, self.length, stop)


class EdgeTask(InputEdge):
    """An input edge that switches or enables outputs, one instance per load."""

    def deck(self):
        vdd, cell = self.corner.vdd, self.cell
        stop = self.begin + self.length + 0.5 + SETTLE
        lines = self.start("")
        vectors = [f"v({self.pin.lower()})"]
        initial = []
        for index, load in enumerate(LOADS):
            nodes = {pin: pin.lower() for pin in cell.logic.inputs}
            nodes["VDD"], nodes["VSS"] = f"vdd{index}", "0"
            for output in cell.logic.outputs:
                nodes[output.name] = f"{output.name.lower()}_{index}"
                lines.append(f"C{output.name}_{index} {nodes[output.name]} 0 {load:g}p")
            lines.append(f"Vdd{index} vdd{index} 0 {vdd:g}")
            lines.append(cell.instance(index, nodes))
            vectors.append(f"i(vdd{index})")
            for change in self.switched:
                node = nodes[change.output.name]
                vectors.append(f"v({node})")
                if change.before is None:
                    initial.append(f"v({node})={vdd * (1 - change.after):g}")
        if initial:
            lines.append(".ic " + " ".join(initial))
        return "\n".join(lines), vectors, self.transient(stop)

    def evaluate(self, data):
        vdd = self.corner.vdd
        time_ns = data["time"] * 1e9
        source = data[f"v({self.pin.lower()})"]
        level = vdd * DELAY_LEVEL
        input_at = crossing(time_ns, source, level, self.edge, self.begin)
        start, stop = self.begin, time_ns[-1]
        results = []
        for index, load in enumerate(LOADS):
            current = -data[f"i(vdd{index})"]
            leakage = current[-1]
            energy = integral(time_ns, current - leakage, start, stop) * vdd * 1e-9
            charged = 0.0
            for change in self.switched:
                wave = data[f"v({change.output.name.lower()}_{index})"]
                rising = change.after == 1
                edge = "rise" if rising else "fall"
                delay = crossing(time_ns, wave, level, edge, start) - input_at
                slew = transition(time_ns, wave, vdd * SLEW_LOW, vdd * SLEW_HIGH, edge, start)
                final = wave[-1] if rising else vdd - wave[-1]
                if final < 0.98 * vdd:
                    raise MeasureError(f"{change.output.name} at load {load} pF ends at {wave[-1]:.3f} V")
                if rising:
                    charged += load * 1e-12 * vdd * vdd
                results.append({"output": change.output.name, "load": load, "delay": delay, "slew": slew})
            share = (energy - charged) / len(self.switched)
            for item in results[-len(self.switched):]:
                item["energy"] = share * 1e12
        return results


class DisableTask(InputEdge):
    """An input edge that lets outputs float. Outputs are held at half VDD by ideal sources."""

    def deck(self):
        vdd, cell = self.corner.vdd, self.cell
        lines = self.start("disable")
        lines.append(f"Vdd vdd 0 {vdd:g}")
        vectors = [f"v({self.pin.lower()})"]
        for change in self.switched:
            held = DISABLE_HOLD if change.before else 1 - DISABLE_HOLD
            lines.append(f"Vhold{change.output.name} {change.output.name.lower()} 0 {vdd * held:g}")
            vectors.append(f"i(vhold{change.output.name.lower()})")
        for output in cell.logic.outputs:
            if output.name not in {change.output.name for change in self.switched}:
                lines.append(f"C{output.name} {output.name.lower()} 0 {LOADS[0]:g}p")
        lines.append(cell.instance(0, self.nodes()))
        return "\n".join(lines), vectors, self.transient(self.begin + self.length + 1.0)

    def evaluate(self, data):
        time_ns = data["time"] * 1e9
        input_at = crossing(time_ns, data[f"v({self.pin.lower()})"], self.corner.vdd * DELAY_LEVEL, self.edge, self.begin)
        results = []
        for change in self.switched:
            current = abs(data[f"i(vhold{change.output.name.lower()})"])
            held = float(numpy.interp(self.begin - STANDING_LEAD, time_ns, current))
            if held <= 0:
                raise MeasureError(f"{change.output.name} draws no current while driven")
            end = last_above(time_ns, current, DISABLE_CURRENT * held, self.begin)
            fall = last_above(time_ns, current, SLEW_LOW * held, self.begin) - last_above(time_ns, current, SLEW_HIGH * held, self.begin)
            results.append({"output": change.output.name, "delay": end - input_at, "slew": fall})
        return results


class InputEnergyTask(InputEdge):
    """Supply energy of an input edge that switches no output, at the lightest load."""

    def deck(self):
        vdd, cell = self.corner.vdd, self.cell
        lines = self.start("input energy")
        for output in cell.logic.outputs:
            lines.append(f"C{output.name} {output.name.lower()} 0 {LOADS[0]:g}p")
        lines.append(f"Vdd vdd 0 {vdd:g}")
        lines.append(cell.instance(0, self.nodes()))
        return "\n".join(lines), ["i(vdd)"], self.transient(self.begin + self.length + 1.0)

    def evaluate(self, data):
        time_ns = data["time"] * 1e9
        current = -data["i(vdd)"]
        before = float(numpy.interp(self.begin - STANDING_LEAD, time_ns, current))
        energy = integral(time_ns, current - before, self.begin, time_ns[-1]) * self.corner.vdd * 1e-9
        return {"energy": energy * 1e12}


class CapacitanceTask(Task):
    """Charge over swing at each pin of a group, for a rising and then a falling ramp on all of them."""

    def __init__(self, cell, corner, pins, side, output, stored=None):
        super().__init__(cell, corner)
        self.pins, self.side, self.output = pins, side, output
        self.pin = pins[0]
        if output is None:
            vector = {**side, **{pin: 0 for pin in pins}}
            self.writes = Writes(cell, {name: vector[name] for name in cell.logic.inputs}, stored)
        else:
            self.writes = Writes(cell, side, None)

    def deck(self):
        vdd, cell = self.corner.vdd, self.cell
        length = ramp_length(CAPACITANCE_SLEW)
        begin = self.writes.begin
        self.fall_at = begin + length + 1.0
        stop = self.fall_at + length + 1.0
        lines = deck_header(cell, self.corner, f"{self.pin} capacitance")
        lines += self.writes.sources([pin for pin in cell.logic.inputs if pin not in self.pins], vdd)
        for pin in self.pins:
            written = self.writes.edges(pin) if pin in cell.logic.inputs else []
            level = self.writes.path[0].get(pin, 0)
            lines.append(pwl(pin.lower(), level, written + [(begin, length), (self.fall_at, length)], vdd))
        for output in cell.logic.outputs:
            if output.name not in self.pins:
                lines.append(f"C{output.name} {output.name.lower()} 0 {LOADS[0]:g}p")
        lines.append(f"Vdd vdd 0 {vdd:g}")
        lines.append(cell.instance(0, self.nodes()))
        vectors = [f"i(v{pin.lower()})" for pin in self.pins]
        return "\n".join(lines), vectors, transient(cell, length, stop)

    def evaluate(self, data):
        time_ns = data["time"] * 1e9
        vdd = self.corner.vdd
        begin = self.writes.begin
        results = {}
        for pin in self.pins:
            current = -data[f"i(v{pin.lower()})"]
            rise = integral(time_ns, current, begin - EDGE_START * 0.5, self.fall_at - 0.02) * 1e-9
            fall = -integral(time_ns, current, self.fall_at - 0.02, time_ns[-1]) * 1e-9
            results[pin] = {"rise": rise / vdd * 1e12, "fall": fall / vdd * 1e12}
        return results


class LeakageTask(Task):
    """Supply current at the DC operating point of one input vector and stored value.

    A latch that is not transparent has two operating points, so a transient first writes the
    stored value and the operating point starts from its node voltages.
    """

    def __init__(self, cell, corner, vector, stored=None):
        super().__init__(cell, corner)
        self.vector, self.stored = vector, stored
        self.writes = Writes(cell, vector, stored)
        self.levels = dict(vector)
        if cell.logic.latch is not None:
            state = cell.logic.levels(vector, stored)
            self.levels.update({output.name: output.level(state) for output in cell.logic.outputs})

    def deck(self, nodesets=()):
        vdd, cell = self.corner.vdd, self.cell
        lines = deck_header(cell, self.corner, "leakage")
        lines += side_sources(self.vector, vdd)
        lines.append(f"Vdd vdd 0 {vdd:g}")
        lines.append(cell.instance(0, self.nodes()))
        lines += [f".nodeset v({node})={volts}" for node, volts in nodesets]
        high = [f"i(v{pin.lower()})" for pin, level in self.vector.items() if level]
        held = [f"v({output.name.lower()})" for output in cell.logic.outputs] if cell.logic.latch is not None else []
        return "\n".join(lines), ["i(vdd)"] + high + held, "op"

    def written(self, folder, name):
        """Node voltages after the writes, from ngspice's wrnodev."""
        vdd, cell = self.corner.vdd, self.cell
        lines = deck_header(cell, self.corner, "leakage write")
        lines += self.writes.sources(cell.logic.inputs, vdd)
        for output in cell.logic.outputs:
            lines.append(f"C{output.name} {output.name.lower()} 0 {LOADS[0]:g}p")
        lines.append(f"Vdd vdd 0 {vdd:g}")
        lines.append(cell.instance(0, self.nodes()))
        analysis = transient(cell, ramp_length(WRITE_SLEW), self.writes.begin + WRITE_STEP) + f"\nwrnodev {name}.nodes"
        run(folder, name, "\n".join(lines) + "\n" + control(["i(vdd)"], analysis))
        path = Path(folder) / f"{name}.nodes"
        try:
            text = path.read_text()
        except OSError:
            raise CharacteriseError(f"{path} was not written")
        outputs = {output.name.lower() for output in cell.logic.outputs}
        found = [(node, volts) for node, volts in re.findall(r"^\.ic v\((\S+)\)\s*=\s*(\S+)", text, re.M)
                 if node.startswith("x0.") or node in outputs]
        if not any(node.startswith("x0.") for node, _ in found):
            raise CharacteriseError(f"{path} holds no node of the cell")
        return found

    def run(self, folder, name):
        nodesets = self.written(folder, f"{name}w") if len(self.writes.path) > 1 else ()
        deck, vectors, analysis = self.deck(nodesets)
        data = run(folder, name, deck + "\n" + control(vectors, analysis))
        try:
            return self.evaluate(data)
        except MeasureError as error:
            raise CharacteriseError(f"{folder}/{name}.cir: {error}")

    def evaluate(self, data):
        # Refuse an operating point that lost the stored value
        vdd = self.corner.vdd
        for output in self.cell.logic.outputs if self.cell.logic.latch is not None else []:
            level = float(data[f"v({output.name.lower()})"][0])
            if not holds([level], self.levels[output.name], vdd):
                raise MeasureError(f"{output.name} settles at {level:.3f} V, not at its stored level")

        # Count what the high inputs deliver too, since gate leakage flows from them
        delivered = -float(data["i(vdd)"][0])
        delivered -= sum(float(data[f"i(v{pin.lower()})"][0]) for pin, level in self.vector.items() if level)
        return {"power": delivered * self.corner.vdd * 1e12}


class ConstraintTask(Task):
    """Setup and hold of the data against the closing enable edge of a latch or the clock edge of a flop.

    Each grid point takes two bisections, whose trials of a round run one after another in one
    ngspice session. The setup is the least time by which the data edge may lead the enable edge,
    both at half VDD, with the outputs holding the new level JUDGE_TIME after the later ramp ends.
    The hold is the least time by which the data edge may follow it with the outputs still
    holding the old level then.
    """

    def __init__(self, cell, corner, edge):
        super().__init__(cell, corner)
        self.edge = edge
        self.points = [(data, enable) for data in CONSTRAINT_SLEWS for enable in CONSTRAINT_SLEWS]

        # A latch starts open on the old level. A flip-flop takes the old level on a first clock pulse
        # for setup and the new one for hold, so that its outputs must move in both, and the data then
        # stands at the old level; the writes are those of a delay arc
        latch = cell.logic.latch
        self.flop = latch.kind == "flop"
        old = int(edge == "fall")
        vector = {**{pin: old for pin in latch.data}, **{pin: int(not self.flop) for pin in latch.enable}}
        self.writes = {kind: Writes(cell, vector, stored, SETTLE) for kind, stored in (("setup", old), ("hold", 1 - old))}
        self.timing_edge = "rising" if self.flop else "falling"

    def reach(self, point):
        return (ramp_length(point[0]) + ramp_length(point[1])) / 2 + SEARCH_MARGIN

    def timing(self, kind, point, offset):
        """(data edge start, enable edge start, judging time) of a trial; an offset counts towards the safe side."""
        data_length, enable_length = ramp_length(point[0]), ramp_length(point[1])
        lead = offset if kind == "setup" else -offset
        closing = self.writes[kind].begin + max(lead + data_length / 2, enable_length / 2)
        judged = max(closing - lead + data_length / 2, closing + enable_length / 2) + JUDGE_TIME
        return closing - lead - data_length / 2, closing - enable_length / 2, judged

    def deck(self):
        vdd, cell, latch = self.corner.vdd, self.cell, self.cell.logic.latch
        nodes = {"VDD": "vdd", "VSS": "0"}
        nodes.update({pin: "data" for pin in latch.data})
        nodes.update({pin: "enable" for pin in latch.enable})
        nodes.update({output.name: output.name.lower() for output in cell.logic.outputs})
        lines = deck_header(cell, self.corner, f"{self.edge} setup and hold")
        lines += [f"Vdd vdd 0 {vdd:g}", pwl("data", int(self.edge == "fall"), [], vdd), pwl("enable", int(not self.flop), [], vdd)]
        lines += [f"C{output.name} {output.name.lower()} 0 {LOADS[0]:g}p" for output in cell.logic.outputs]
        lines.append(cell.instance(0, nodes))
        return "\n".join(lines), [f"v({output.name.lower()})" for output in cell.logic.outputs]

    def alters(self, kind, point, offset):
        """Source shapes of one trial, in seconds, as ngspice's alter takes them."""
        latch, writes = self.cell.logic.latch, self.writes[kind]
        data_start, enable_start, _ = self.timing(kind, point, offset)
        moves = {latch.data[0]: (data_start, ramp_length(point[0])), latch.enable[0]: (enable_start, ramp_length(point[1]))}
        lines = []
        for source, pin in (("vdata", latch.data[0]), ("venable", latch.enable[0])):
            points = turns(writes.path[0][pin], writes.edges(pin) + [moves[pin]], self.corner.vdd)
            scaled = " ".join(f"{time * 1e-9:.9g} {volts:.9g}" for time, volts in points)
            lines.append(f"alter @{source}[pwl] = [ {scaled} ]")
        return lines

    def passes(self, folder, name, trials):
        """Whether each trial's outputs hold the level that its kind wants, at its judging time."""
        deck, vectors = self.deck()
        folder = Path(folder)
        steps = []
        for index, trial in enumerate(trials):
            judged = self.timing(*trial)[2]
            analysis = transient(self.cell, ramp_length(min(trial[1])), judged + LATCH_STEP)
            written = [] if index == len(trials) - 1 else [f"wrdata {name}.{index}.dat {' '.join(vectors)}", "destroy all"]
            steps += self.alters(*trial) + [analysis] + written
            (folder / f"{name}.{index}.dat").unlink(missing_ok=True)
        last = run(folder, name, deck + "\n" + control(vectors, "\n".join(steps)))
        runs = [read_data(folder / f"{name}.{index}.dat") for index in range(len(trials) - 1)] + [last]
        new = int(self.edge == "rise")
        found = []
        for (kind, point, offset), data in zip(trials, runs):
            judged = self.timing(kind, point, offset)[2]
            volts = [float(numpy.interp(judged, data["time"] * 1e9, data[vector])) for vector in vectors]
            found.append(holds(volts, new if kind == "setup" else 1 - new, self.corner.vdd))
        return found

    def run(self, folder, name):
        searches = [(kind, point) for kind in ("setup", "hold") for point in self.points]

        # Check both ends of every bracket
        brackets = {search: [-self.reach(search[1]), self.reach(search[1])] for search in searches}
        ends = [(kind, point, end) for kind, point in searches for end in brackets[(kind, point)]]
        outcome = self.passes(folder, f"{name}e", ends)
        for index, search in enumerate(searches):
            if outcome[2 * index] or not outcome[2 * index + 1]:
                raise CharacteriseError(f"{folder}/{name}e.cir: the {search[0]} search of a {self.edge} at slews "
                                        f"{search[1]} is undecided at its ends {brackets[search]}")

        # Halve every bracket each round
        for number in range(SEARCH_ROUNDS):
            middles = [(kind, point, sum(brackets[(kind, point)]) / 2) for kind, point in searches]
            for (kind, point, middle), good in zip(middles, self.passes(folder, f"{name}r{number:02d}", middles)):
                brackets[(kind, point)][1 if good else 0] = middle
        return {point: {kind: brackets[(kind, point)][1] for kind in ("setup", "hold")} for point in self.points}


# Task list

def tasks_for(cell, corner):
    tasks = []
    logic = cell.logic
    edges, quiet = {}, set()
    for change in logic.changes():
        key = (change.pins, change.edge, tuple(change.side.items()), change.stored)
        edges.setdefault(key, []).append(change)
    for (pins, edge, side, stored), changes in edges.items():
        switching = [change for change in changes if change.kind not in (None, "three_state_disable")]
        disabling = [change for change in changes if change.kind == "three_state_disable"]

        # Book a quiet edge once for each input state, from the first stored value that leaves the outputs still
        if not switching and not disabling:
            if (pins, edge, side) in quiet:
                continue
            quiet.add((pins, edge, side))
        for slew in SLEWS:
            if switching:
                tasks.append(EdgeTask(cell, corner, pins, edge, dict(side), slew, switching, stored))
            if disabling:
                tasks.append(DisableTask(cell, corner, pins, edge, dict(side), slew, disabling, stored))
            if not switching:
                tasks.append(InputEnergyTask(cell, corner, pins, edge, dict(side), slew, disabling, stored))
    for group in logic.groups:
        for vector, stored in logic.states():
            if all(vector[pin] == 0 for pin in group):
                side = {name: level for name, level in vector.items() if name not in group}
                tasks.append(CapacitanceTask(cell, corner, group, side, None, stored))
    for output in logic.outputs:
        if output.three_state is None:
            continue
        for vector in logic.vectors():
            if output.level(vector) is None:
                tasks.append(CapacitanceTask(cell, corner, (output.name,), vector, output))
    for vector, stored in logic.states():
        tasks.append(LeakageTask(cell, corner, vector, stored))
    if logic.latch is not None:
        tasks += [ConstraintTask(cell, corner, edge) for edge in ("rise", "fall")]
    return tasks


# Worker pool

def work(arguments):
    folder, batch = arguments
    prepare(folder)
    results = []
    for number, task in batch:
        try:
            results.append((number, task.run(folder, f"run{number:04d}"), None))
        except (SpiceError, CharacteriseError, MeasureError) as error:
            results.append((number, None, str(error)))
    return results


def run_all(tasks, build, workers):
    results, errors = run_batches(work, tasks, Path(build) / "characterise", workers)
    if errors:
        raise CharacteriseError(f"{len(errors)} runs failed, first: {errors[0]}")
    return results


def runs_of(task):
    """ngspice runs that a task makes."""
    if isinstance(task, ConstraintTask):
        return 1 + SEARCH_ROUNDS
    if isinstance(task, LeakageTask) and len(task.writes.path) > 1:
        return 2
    return 1


# Figures into Liberty

def collect(cell, corner, tasks, results):
    data = liberty.CellData(cell.name, cell.logic, corner, SLEWS, LOADS)
    for task, result in zip(tasks, results):
        if isinstance(task, EdgeTask):
            # Share an output's energy among the arcs from the pins of the group, as the input energy is shared
            for item in result:
                arcs = [change for change in task.changes if change.output.name == item["output"]]
                for change in arcs:
                    data.add_edge(change, task.slew, item["load"], item["delay"], item["slew"], item["energy"] / len(arcs))
        elif isinstance(task, DisableTask):
            for item in result:
                for change in task.changes:
                    if change.output.name == item["output"]:
                        data.add_disable(change, task.slew, item["delay"], item["slew"])
        elif isinstance(task, InputEnergyTask):
            for pin in task.pins:
                data.add_input_energy(pin, task.edge, task.side, task.slew, result["energy"] / len(task.pins))
        elif isinstance(task, CapacitanceTask):
            for pin, figures in result.items():
                data.add_capacitance(pin, figures["rise"], figures["fall"])
        elif isinstance(task, LeakageTask):
            data.add_leakage(task.levels, result["power"])
        elif isinstance(task, ConstraintTask):
            latch = cell.logic.latch
            for (data_slew, enable_slew), figures in result.items():
                for pin in latch.data:
                    for related in latch.enable:
                        for kind, value in figures.items():
                            data.add_constraint(pin, related, f"{kind}_{task.timing_edge}", task.edge, data_slew,
                                                enable_slew, value)
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m colser.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--limits", default="signoff/colser.limits.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--build", default="build")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)

    try:
        corners = read_corners(arguments.limits)
        cells = []
        for name in arguments.cells:
            logic = read_logic(Path(arguments.cells_dir) / f"{name}.logic.toml", name)
            cells.append(Cell(name, Path(arguments.extracted).resolve() / f"{name}.spice", logic))
        areas = {cell.name: liberty.lef_area(Path(arguments.lef) / f"{cell.name}.lef", cell.name) for cell in cells}
    except (SpiceError, LogicError, CharacteriseError, liberty.LibertyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    # Run every corner's tasks in one pool
    start, before = time.monotonic(), os.times()
    tasks = [(corner, cell, task) for corner in corners for cell in cells for task in tasks_for(cell, corner)]
    for corner in corners:
        for cell in cells:
            count = sum(runs_of(task) for c, owner, task in tasks if c is corner and owner is cell)
            print(f"characterise: {cell.name} at {corner.name}: {count} ngspice runs", flush=True)
    print(f"characterise: {len(tasks)} tasks on {arguments.workers} workers", flush=True)
    try:
        results = run_all([task for _, _, task in tasks], arguments.build, arguments.workers)
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    after = os.times()
    used = sum(after[:4]) - sum(before[:4])
    print(f"characterise: runs took {time.monotonic() - start:.1f} s, {used:.1f} s of CPU", flush=True)

    # Write one library per corner
    folder = Path(arguments.build) / "lib"
    folder.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        entries = []
        for cell in cells:
            chosen = [(task, result) for (c, owner, task), result in zip(tasks, results) if c is corner and owner is cell]
            try:
                data = collect(cell, corner, [task for task, _ in chosen], [result for _, result in chosen])
                entries.append((data, areas[cell.name]))
            except (liberty.LibertyError, MeasureError) as error:
                print(f"characterise: {cell.name} at {corner.name}: {error}", file=sys.stderr)
                return 1
        path = folder / f"colser_{corner.name}.lib"
        path.write_text(liberty.library(f"colser_{corner.name}", corner, entries, SLEWS, LOADS))
        print(f"characterise: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
