"""Cell characterisation"""

import argparse
import multiprocessing
import os
import sys
import time
from pathlib import Path

import numpy

from colser import liberty
from colser.logic import LogicError, read_logic
from colser.measure import MeasureError, crossing, integral, last_above, transition
from colser.spice import SpiceError, control, prepare, read_corners, run, subckt_ports

# Table axes, ns and pF
SLEWS = (0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6)
LOADS = (0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1)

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

CAPACITANCE_SLEW = 0.1


class CharacteriseError(Exception):
    pass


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


def ramp(node, start, length, rising, vdd):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return f"V{node} {node} 0 PWL(0 {low} {start:.6g}n {low} {start + length:.6g}n {high})"


def side_sources(side, vdd):
    return [f"V{pin} {pin.lower()} 0 {vdd * level:g}" for pin, level in side.items()]


def deck_header(cell, corner, title):
    return [f"* {cell.name} {title}", *corner.header(), f".include {cell.netlist}"]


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
    """One input edge from one input state."""

    def __init__(self, cell, corner, pin, edge, side, slew, changes):
        super().__init__(cell, corner)
        self.pin, self.edge, self.side, self.slew, self.changes = pin, edge, side, slew, changes
        self.length = ramp_length(slew)

    def start(self, title):
        lines = deck_header(self.cell, self.corner, f"{self.pin} {self.edge} {title}".strip())
        lines += side_sources(self.side, self.corner.vdd)
        lines.append(ramp(self.pin.lower(), EDGE_START, self.length, self.edge == "rise", self.corner.vdd))
        return lines

    def transient(self, stop):
        step = min(self.length / 40, 0.002)
        return f"tran {step:.4g}n {stop:.4g}n 0 {step:.4g}n"


class EdgeTask(InputEdge):
    """An input edge that switches or enables outputs, one instance per load."""

    def deck(self):
        vdd, cell = self.corner.vdd, self.cell
        stop = EDGE_START + self.length + 0.5 + 6 * SETTLE_RESISTANCE * max(LOADS) * 1e-3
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
            for change in self.changes:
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
        input_at = crossing(time_ns, source, level, self.edge)
        start, stop = EDGE_START, time_ns[-1]
        results = []
        for index, load in enumerate(LOADS):
            current = -data[f"i(vdd{index})"]
            leakage = current[-1]
            energy = integral(time_ns, current - leakage, start, stop) * vdd * 1e-9
            charged = 0.0
            for change in self.changes:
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
            share = (energy - charged) / len(self.changes)
            for item in results[-len(self.changes):]:
                item["energy"] = share * 1e12
        return results


class DisableTask(InputEdge):
    """An input edge that lets outputs float. Outputs are held at half VDD by ideal sources."""

    def deck(self):
        vdd, cell = self.corner.vdd, self.cell
        lines = self.start("disable")
        lines.append(f"Vdd vdd 0 {vdd:g}")
        vectors = [f"v({self.pin.lower()})"]
        for change in self.changes:
            held = DISABLE_HOLD if change.before else 1 - DISABLE_HOLD
            lines.append(f"Vhold{change.output.name} {change.output.name.lower()} 0 {vdd * held:g}")
            vectors.append(f"i(vhold{change.output.name.lower()})")
        for output in cell.logic.outputs:
            if output.name not in {change.output.name for change in self.changes}:
                lines.append(f"C{output.name} {output.name.lower()} 0 {LOADS[0]:g}p")
        lines.append(cell.instance(0, self.nodes()))
        return "\n".join(lines), vectors, self.transient(EDGE_START + self.length + 1.0)

    def evaluate(self, data):
        time_ns = data["time"] * 1e9
        input_at = crossing(time_ns, data[f"v({self.pin.lower()})"], self.corner.vdd * DELAY_LEVEL, self.edge)
        results = []
        for change in self.changes:
            current = abs(data[f"i(vhold{change.output.name.lower()})"])
            held = float(numpy.interp(EDGE_START * 0.9, time_ns, current))
            if held <= 0:
                raise MeasureError(f"{change.output.name} draws no current while driven")
            end = last_above(time_ns, current, DISABLE_CURRENT * held, EDGE_START)
            fall = last_above(time_ns, current, SLEW_LOW * held, EDGE_START) - last_above(time_ns, current, SLEW_HIGH * held, EDGE_START)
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
        return "\n".join(lines), ["i(vdd)"], self.transient(EDGE_START + self.length + 1.0)

    def evaluate(self, data):
        time_ns = data["time"] * 1e9
        current = -data["i(vdd)"]
        before = float(numpy.interp(EDGE_START * 0.9, time_ns, current))
        energy = integral(time_ns, current - before, EDGE_START, time_ns[-1]) * self.corner.vdd * 1e-9
        return {"energy": energy * 1e12}


class CapacitanceTask(Task):
    """Charge over swing at one pin, for a rising and then a falling ramp."""

    def __init__(self, cell, corner, pin, side, output):
        super().__init__(cell, corner)
        self.pin, self.side, self.output = pin, side, output

    def deck(self):
        vdd, cell = self.corner.vdd, self.cell
        length = ramp_length(CAPACITANCE_SLEW)
        self.fall_at = EDGE_START + length + 1.0
        stop = self.fall_at + length + 1.0
        lines = deck_header(cell, self.corner, f"{self.pin} capacitance")
        lines += side_sources(self.side, vdd)
        node = self.pin.lower()
        lines.append(f"V{node} {node} 0 PWL(0 0 {EDGE_START:g}n 0 {EDGE_START + length:.6g}n {vdd:g} "
                     f"{self.fall_at:.6g}n {vdd:g} {self.fall_at + length:.6g}n 0)")
        for output in cell.logic.outputs:
            if output.name != self.pin:
                lines.append(f"C{output.name} {output.name.lower()} 0 {LOADS[0]:g}p")
        lines.append(f"Vdd vdd 0 {vdd:g}")
        lines.append(cell.instance(0, self.nodes()))
        step = min(length / 40, 0.002)
        return "\n".join(lines), [f"i(v{node})"], f"tran {step:.4g}n {stop:.4g}n 0 {step:.4g}n"

    def evaluate(self, data):
        time_ns = data["time"] * 1e9
        current = -data[f"i(v{self.pin.lower()})"]
        rise = integral(time_ns, current, EDGE_START * 0.5, self.fall_at - 0.02) * 1e-9
        fall = -integral(time_ns, current, self.fall_at - 0.02, time_ns[-1]) * 1e-9
        vdd = self.corner.vdd
        return {"rise": rise / vdd * 1e12, "fall": fall / vdd * 1e12}


class LeakageTask(Task):
    """Supply current at the DC operating point of one input vector."""

    def __init__(self, cell, corner, vector):
        super().__init__(cell, corner)
        self.vector = vector

    def deck(self):
        vdd, cell = self.corner.vdd, self.cell
        lines = deck_header(cell, self.corner, "leakage")
        lines += side_sources(self.vector, vdd)
        lines.append(f"Vdd vdd 0 {vdd:g}")
        lines.append(cell.instance(0, self.nodes()))
        high = [f"i(v{pin.lower()})" for pin, level in self.vector.items() if level]
        return "\n".join(lines), ["i(vdd)"] + high, "op"

    def evaluate(self, data):
        # Count what the high inputs deliver too, since gate leakage flows from them
        delivered = -float(data["i(vdd)"][0])
        delivered -= sum(float(data[f"i(v{pin.lower()})"][0]) for pin, level in self.vector.items() if level)
        return {"power": delivered * self.corner.vdd * 1e12}


# Task list

def tasks_for(cell, corner):
    tasks = []
    groups = {}
    for change in cell.logic.changes():
        if change.kind is None:
            continue
        key = (change.pin, change.edge, tuple(change.side.items()), change.kind == "three_state_disable")
        groups.setdefault(key, []).append(change)
    for (pin, edge, side, disable), changes in groups.items():
        for slew in SLEWS:
            kind = DisableTask if disable else EdgeTask
            tasks.append(kind(cell, corner, pin, edge, dict(side), slew, changes))
            if disable:
                tasks.append(InputEnergyTask(cell, corner, pin, edge, dict(side), slew, changes))
    for pin in cell.logic.inputs:
        others = [name for name in cell.logic.inputs if name != pin]
        for vector in cell.logic.vectors():
            if vector[pin] == 0:
                tasks.append(CapacitanceTask(cell, corner, pin, {name: vector[name] for name in others}, None))
    for output in cell.logic.outputs:
        if output.three_state is None:
            continue
        for vector in cell.logic.vectors():
            if output.level(vector) is None:
                tasks.append(CapacitanceTask(cell, corner, output.name, vector, output))
    for vector in cell.logic.vectors():
        tasks.append(LeakageTask(cell, corner, vector))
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
    batches = [[] for _ in range(workers)]
    for number, task in enumerate(tasks):
        batches[number % workers].append((number, task))
    jobs = [(Path(build) / "characterise" / f"worker{index}", batch) for index, batch in enumerate(batches) if batch]
    with multiprocessing.Pool(len(jobs)) as pool:
        parts = pool.map(work, jobs)
    results = [None] * len(tasks)
    errors = []
    for part in parts:
        for number, result, error in part:
            if error:
                errors.append(error)
            results[number] = result
    if errors:
        raise CharacteriseError(f"{len(errors)} runs failed, first: {errors[0]}")
    return results


# Figures into Liberty

def collect(cell, corner, tasks, results):
    data = liberty.CellData(cell.name, cell.logic, corner, SLEWS, LOADS)
    for task, result in zip(tasks, results):
        if isinstance(task, EdgeTask):
            for item in result:
                change = next(change for change in task.changes if change.output.name == item["output"])
                data.add_edge(change, task.slew, item["load"], item["delay"], item["slew"], item["energy"])
        elif isinstance(task, DisableTask):
            for item in result:
                change = next(change for change in task.changes if change.output.name == item["output"])
                data.add_disable(change, task.slew, item["delay"], item["slew"])
        elif isinstance(task, InputEnergyTask):
            data.add_input_energy(task.pin, task.edge, task.side, task.slew, result["energy"])
        elif isinstance(task, CapacitanceTask):
            data.add_capacitance(task.pin, result["rise"], result["fall"])
        elif isinstance(task, LeakageTask):
            data.add_leakage(task.vector, result["power"])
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
    start = time.monotonic()
    tasks = [(corner, cell, task) for corner in corners for cell in cells for task in tasks_for(cell, corner)]
    print(f"characterise: {len(tasks)} ngspice runs on {arguments.workers} workers", flush=True)
    try:
        results = run_all([task for _, _, task in tasks], arguments.build, arguments.workers)
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"characterise: runs took {time.monotonic() - start:.1f} s", flush=True)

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
