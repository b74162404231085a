"""Skew between the copies"""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from colser.views.characterise import (EDGE_START, JUDGE_TIME, SEARCH_ROUNDS, WRITE_SLEW, WRITE_STEP, Cell, deck_header,
                                 holds, ramp_length, transient)
from colser.logic import LogicError, read_logic
from colser.measure import MeasureError, crossing
from colser.pool import run_batches
from colser.spice import SpiceError, control, prepare, read_corners, run

# Skews between the copies, and the point of the Liberty tables where they are compared, ns and pF
SKEWS = (0.0, 0.05, 0.1, 0.2)
SLEW = 0.1
LOAD = 0.005

# The measured edge starts after the writes; the setup search spans this lead of D1 before CLK1, ns
SETTLE = 1.0
LEAD_RANGE = (-0.4, 1.0)
PERIOD = 10.0


class SkewError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    """One comparison: the figure, the pair whose copy 'late' is delayed by skew ns, and the output or data edge."""

    figure: str
    pair: str
    late: int
    skew: float
    edge: str

    @property
    def label(self):
        if self.skew == 0:
            return f"{self.figure} {self.edge}, copies together"
        return f"{self.figure} {self.edge}, {self.pair} copy {self.late} late by {self.skew * 1000:.0f} ps"


def cases_for(logic):
    """Clock-to-output delays with the clock copies apart, and for a flip-flop the setup with either pair apart."""
    found = []
    flop = logic.latch.kind == "flop"
    for skew in SKEWS:
        lates = (1, 2) if skew else (2,)
        for late in lates:
            for edge in ("rise", "fall"):
                found.append(Case("delay", "clock", late, skew, edge))
                if flop:
                    found += [Case("setup", pair, late, skew, edge) for pair in ("data", "clock")
                              if skew or pair == "data"]
    return found


# ngspice

def offsets(case):
    """Delay of copy 1 and copy 2 of the skewed pair, ns."""
    return (case.skew if case.late == 1 else 0.0, case.skew if case.late == 2 else 0.0)


def source(node, level, points, vdd):
    """A PWL source that starts at LEVEL and takes each (time ns, level) point."""
    text = " ".join(f"{time:.6g}n {vdd * value:g}" for time, value in points)
    return f"V{node} {node} 0 PWL(0 {vdd * level:g} {text})"


def ramp(center, length, before):
    """Points of one straight edge from BEFORE to the other level, centred on CENTER."""
    return [(center - length / 2, before), (center + length / 2, 1 - before)]


class Bench:
    def __init__(self, cell, corner):
        self.cell, self.corner = cell, corner
        self.latch = cell.logic.latch
        self.flop = self.latch.kind == "flop"
        self.length = ramp_length(SLEW)
        self.write = ramp_length(WRITE_SLEW)

        # A flip-flop takes the old level on a first clock pulse; a latch starts open and closes
        if self.flop:
            self.clock_start = 0
            self.clock_write = [(EDGE_START, 0), (EDGE_START + self.write, 1), (EDGE_START + WRITE_STEP, 1),
                                (EDGE_START + WRITE_STEP + self.write, 0)]
        else:
            self.clock_start = 1
            self.clock_write = [(EDGE_START, 1), (EDGE_START + self.write, 0)]
        self.ready = EDGE_START + 2 * WRITE_STEP

    def deck(self, title, old, data_points, clock_points):
        """A deck of one instance driven by a source on each copy, with 5 fF on each output."""
        vdd = self.corner.vdd
        lines = deck_header(self.cell, self.corner, title)
        lines.append(f"Vdd vdd 0 {vdd:g}")
        nodes = {"VDD": "vdd", "VSS": "0"}
        for index, (data, clock) in enumerate(zip(self.latch.data, self.latch.enable)):
            lines.append(source(data.lower(), old, data_points[index], vdd))
            lines.append(source(clock.lower(), self.clock_start, self.clock_write + clock_points[index], vdd))
            nodes[data], nodes[clock] = data.lower(), clock.lower()
        for output in self.cell.logic.outputs:
            nodes[output.name] = output.name.lower()
            lines.append(f"C{output.name} {output.name.lower()} 0 {LOAD:g}p")
        lines.append(self.cell.instance(0, nodes))
        return "\n".join(lines)

    def delay_deck(self, case):
        """The data moves to the new level while the cell is closed, then the clock copies rise, skewed."""
        old = 1 - int(case.edge == "rise")
        data = [(self.ready, old), (self.ready + self.write, 1 - old)]
        center = self.ready + self.write + SETTLE + self.length / 2
        clocks = [ramp(center + offset, self.length, 0) for offset in offsets(case)]
        stop = center + case.skew + self.length + 2.0
        return self.deck(case.label, old, [data, data], clocks), center - self.length, stop

    def measure_delay(self, folder, name, case):
        deck, start, stop = self.delay_deck(case)
        vectors = ["v(q1)", "v(q2)"] + [f"v({pin.lower()})" for pin in self.latch.enable]
        data = run(folder, name, deck + "\n" + control(vectors, transient(self.cell, self.length, stop)))
        time = data["time"] * 1e9
        level = self.corner.vdd / 2
        clock_at = crossing(time, data[f"v({self.latch.enable[0].lower()})"], level, "rise", start)
        output_at = crossing(time, data["v(q1)"], level, case.edge, start)
        return output_at - clock_at

    def setup_deck(self, case, lead):
        """D1 crosses half VDD LEAD ns before CLK1 does, and each pair's copies are apart as the case has them."""
        if not self.flop:
            raise SkewError("the setup comparison is written for a flip-flop")
        old = 1 - int(case.edge == "rise")
        data_offsets = offsets(case) if case.pair == "data" else (0.0, 0.0)
        clock_offsets = offsets(case) if case.pair == "clock" else (0.0, 0.0)

        # Keep CLK1 where the earliest data edge of the search starts once the write has ended
        data_shift = [offset - data_offsets[0] for offset in data_offsets]
        clock_shift = [offset - clock_offsets[0] for offset in clock_offsets]
        clock_one = self.ready + self.length / 2 + max(LEAD_RANGE[1] - min(data_shift), -min(clock_shift), 0.0)
        data = [ramp(clock_one - lead + shift, self.length, old) for shift in data_shift]
        clocks = [ramp(clock_one + shift, self.length, 0) for shift in clock_shift]
        later = max(points[-1][0] for points in data + clocks)
        return self.deck(f"{case.label}, lead {lead:.4f} ns", old, data, clocks), later + JUDGE_TIME

    def captures(self, folder, name, case, lead):
        deck, judged = self.setup_deck(case, lead)
        analysis = transient(self.cell, self.length, judged + 0.05)
        data = run(folder, name, deck + "\n" + control(["v(q1)", "v(q2)"], analysis))
        time = data["time"] * 1e9
        volts = [float(numpy.interp(judged, time, data[vector])) for vector in ("v(q1)", "v(q2)")]
        return holds(volts, int(case.edge == "rise"), self.corner.vdd)

    def measure_setup(self, folder, name, case):
        """The least lead of D1 before CLK1 that still captures, by bisection from a checked bracket."""
        low, high = LEAD_RANGE
        if self.captures(folder, f"{name}lo", case, low) or not self.captures(folder, f"{name}hi", case, high):
            raise SkewError(f"the setup search is undecided at leads {low} and {high} ns")
        for number in range(SEARCH_ROUNDS):
            middle = (low + high) / 2
            if self.captures(folder, f"{name}r{number:02d}", case, middle):
                high = middle
            else:
                low = middle
        return high


def simulate(arguments):
    cell, corner, folder, batch = arguments
    prepare(folder)
    bench = Bench(cell, corner)
    found = []
    for number, case in batch:
        name = f"case{number:03d}"
        try:
            if case.figure == "delay":
                value = bench.measure_delay(folder, name, case)
            else:
                value = bench.measure_setup(folder, name, case)
            found.append((number, value, None))
        except (SpiceError, MeasureError, SkewError) as error:
            found.append((number, None, f"{case.label}: {error}"))
    return found


def simulate_all(cell, corner, cases, build, workers):
    values, errors = run_batches(simulate, cases, build, workers, (cell, corner))
    if errors:
        raise SkewError(errors[0])
    return values


# OpenSTA

def top_verilog(cell, logic):
    pins = logic.latch.data + logic.latch.enable + tuple(output.name for output in logic.outputs)
    ports = ", ".join(pin.lower() for pin in pins)
    lines = [f"module top ({ports});", f"  input {', '.join(pin.lower() for pin in logic.latch.data + logic.latch.enable)};",
             f"  output {', '.join(output.name.lower() for output in logic.outputs)};",
             f"  {cell} u ({', '.join(f'.{pin}({pin.lower()})' for pin in pins)});", "endmodule", ""]
    return "\n".join(lines)


def sta_script(liberty, logic, case):
    """An OpenSTA script that reports what the case needs: Q1's arrival or the setup slacks at the data pins."""
    latch = logic.latch
    clocks = " ".join(pin.lower() for pin in latch.enable)
    lines = [f"read_liberty {liberty}", "read_verilog top.v", "link_design top",
             f"create_clock -name clk -period {PERIOD:g} [get_ports {{{clocks}}}]",
             f"set_clock_transition {SLEW:g} [all_clocks]",
             f"set_input_transition {SLEW:g} [all_inputs]",
             f"set_load {LOAD:g} [all_outputs]"]
    skewed = offsets(case)
    if case.pair == "clock":
        for pin, offset in zip(latch.enable, skewed):
            lines.append(f"set_clock_latency {offset:g} [get_ports {pin.lower()}]")
    if case.figure == "delay":
        lines.append(f"report_checks -path_delay max -unconstrained -{case.edge}_to [get_ports q1] -digits 4 -format full")
        return "\n".join(lines) + "\n"

    # D1 reaches the cell a whole period after the launching edge, less the lead of 1 ns
    data_offsets = skewed if case.pair == "data" else (0.0, 0.0)
    for pin, offset in zip(latch.data, data_offsets):
        lines.append(f"set_input_delay {PERIOD - 1.0 + offset:g} -clock clk [get_ports {pin.lower()}]")
    pins = " ".join(f"u/{pin}" for pin in latch.data)
    lines.append(f"report_checks -path_delay max -{case.edge}_to [get_pins {{{pins}}}] -group_path_count 16 "
                 "-endpoint_path_count 16 -digits 4 -format end")
    return "\n".join(lines) + "\n"


ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$", re.M)
END_ROW = re.compile(r"^u/(\S+) \(\S+\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)\s*$", re.M)


def read_prediction(text, case):
    """The predicted CLK1-to-Q1 delay, or the least lead of D1 before CLK1, from the report of sta_script."""
    if re.search(r"^(Error|Warning)", text, re.M):
        raise SkewError("sta: " + next(line for line in text.splitlines() if line.startswith(("Error", "Warning"))))
    clock_one = offsets(case)[0] if case.pair == "clock" else 0.0
    if case.figure == "delay":
        found = ARRIVAL.findall(text)
        if len(found) != 1:
            raise SkewError(f"sta gave {len(found)} data arrival times for Q1, not one")
        return float(found[0]) - clock_one
    rows = END_ROW.findall(text)
    if len(rows) < 2:
        raise SkewError(f"sta gave {len(rows)} setup rows at the data pins, not at least two")
    slack = min(float(row[3]) for row in rows)
    data_one = offsets(case)[0] if case.pair == "data" else 0.0
    return PERIOD + clock_one - (PERIOD - 1.0 + data_one) - slack


def predict(cell, logic, liberty, case, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "top.v").write_text(top_verilog(cell, logic))
    (folder / "run.tcl").write_text(sta_script(Path(liberty).resolve(), logic, case))
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder,
                                capture_output=True, text=True)
    except OSError as error:
        raise SkewError(f"cannot run sta: {error.strerror}")
    (folder / "sta.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SkewError(f"sta exited with {result.returncode}, see {folder / 'sta.log'}")
    return read_prediction(result.stdout + result.stderr, case)


def table_lines(logic, rows):
    data, clock = logic.latch.data[0], logic.latch.enable[0]
    output = logic.outputs[0].name
    names = {"delay": f"{clock} to {output}", "setup": f"{data} setup to {clock}"}
    lines = ["| Figure | Skewed pair | Late copy | Skew (ps) | Edge | OpenSTA (ps) | ngspice (ps) | Difference (ps) |",
             "|---|---|---|---|---|---|---|---|"]
    for case, predicted, measured in rows:
        late = f"{case.late}" if case.skew else "none"
        lines.append(f"| {names[case.figure]} | {case.pair} | {late} | {case.skew * 1000:.0f} | {case.edge} | "
                     f"{predicted * 1000:.1f} | {measured * 1000:.1f} | {(predicted - measured) * 1000:+.1f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m colser.skew")
    parser.add_argument("cell")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--limits", default="signoff/colser.limits.toml")
    parser.add_argument("--liberty", help="by default build/lib/colser_CORNER.lib")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--build", default="build/skew")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)

    try:
        corner = next((c for c in read_corners(arguments.limits) if c.name == arguments.corner), None)
        if corner is None:
            raise SkewError(f"{arguments.limits} has no corner {arguments.corner}")
        logic = read_logic(Path(arguments.cells_dir) / f"{arguments.cell}.logic.toml", arguments.cell)
        if logic.latch is None:
            raise SkewError(f"{arguments.cell} has no clock or enable pair")
        cell = Cell(arguments.cell, Path(arguments.extracted).resolve() / f"{arguments.cell}.spice", logic)
        liberty = arguments.liberty or f"build/lib/colser_{corner.name}.lib"
        cases = cases_for(logic)
        build = Path(arguments.build) / f"{arguments.cell}_{corner.name}"
        print(f"skew: {arguments.cell} at {corner.name}: {len(cases)} cases on {arguments.workers} workers", flush=True)
        predicted = [predict(arguments.cell, logic, liberty, case, build / "sta" / f"case{number:03d}")
                     for number, case in enumerate(cases)]
        measured = simulate_all(cell, corner, cases, build, max(1, arguments.workers))
    except (SkewError, SpiceError, LogicError) as error:
        print(f"skew: error: {error}", file=sys.stderr)
        return 1

    rows = list(zip(cases, predicted, measured))
    lines = table_lines(logic, rows)
    (build / "comparison.md").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)
    print(f"skew: wrote {build / 'comparison.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
