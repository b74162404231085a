"""Upset bench."""

import concurrent.futures
import math
import os
import re
import resource
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from colser import spice
from colser.netlist import NetlistError, read_subcircuit
from colser.strikes import (FALL, RECT_AMPS, RECT_PS, RISE, TOP_FC, Outcome, StrikesError, direction,
                            result_row, write_results)
from colser.benches.bench import kit_stdcells, locked_max, signoff_corner

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "colser.limits.toml"
CELLS = ROOT / "cells"
RESULTS = ROOT / "build" / "upset"
RAILS = {"vdd", "vss", "0", "gnd"}
SUPPLY_TOLERANCE = 1e-3

# Write, hold and strike times
RAMP = 50e-12
CLOSE = 1.0e-9
MOVE = 1.5e-9
STRIKE = 3.0e-9
READ_DELAY = 10e-9
MARGIN = 0.1e-9
STEP = 10e-12
LOAD = 2e-15

# Clock edges and data move of the flip-flop writes
CAPTURE = 0.5e-9
RELEASE = 1.5e-9
SHIFT = 2.0e-9

# Charge search in fC
FLOOR_FC = 1.0
ROUNDS = 10

# Edges of a rectangular hit
RECT_EDGE = 50e-12

# A node between these fractions of VDD reads as no value, which counts as a flip
LOW_LEVEL, HIGH_LEVEL = 0.3, 0.7

OPTIONS = ".options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-18 noinit"
SAFE_NAME = re.compile(r"^[^\s(){}=,;'\"]+$")


class UpsetError(Exception):
    pass


# A cell without a generator input names its storage nodes in storage, and each node is judged alone
@dataclass(frozen=True)
class Fixture:
    bench: str
    ports: tuple
    drives: dict
    outputs: tuple
    states: dict
    storage: tuple = ()


# Move D to the other level once the gate has closed, so that a hit which opens one copy's pass
# gate lets the wrong value in rather than the stored one.
def latch_state(stored):
    """Output level and drive waveforms of a latch holding the value stored."""
    waveforms = {
        "gate": ((0.0, 1), (CLOSE, 1), (CLOSE + RAMP, 0)),
        "data": ((0.0, stored), (MOVE, stored), (MOVE + RAMP, 1 - stored)),
    }
    return stored, waveforms


# Write the flip-flop with the clock rising at CAPTURE and, in the clock-low states, falling at RELEASE.
# The high phase is as long as the latch's open gate, because the slave takes about 0.4 ns to capture
# from the opposite value. D moves at SHIFT in every state, so that the master of a clock-low state
# holds the other value at the strike.
def flop_state(stored, clock):
    """Output level and drive waveforms of a flip-flop holding the value stored with its clock held at clock."""
    waveforms = {
        "clock": ((0.0, 0), (CAPTURE, 0), (CAPTURE + RAMP, 1), (RELEASE, 1), (RELEASE + RAMP, clock)),
        "data": ((0.0, stored), (SHIFT, stored), (SHIFT + RAMP, 1 - stored)),
    }
    return stored, waveforms


FIXTURES = {
    "hzlat_1": Fixture(
        bench="upset_hzlat",
        ports=("D1", "D2", "GATE1", "GATE2", "Q1", "Q2", "VDD", "VSS"),
        drives={"D1": "data", "D2": "data", "GATE1": "gate", "GATE2": "gate"},
        outputs=("Q1", "Q2"),
        states={f"stored{stored}": latch_state(stored) for stored in (0, 1)},
    ),
    "hzdff_1": Fixture(
        bench="upset_hzdff",
        ports=("D1", "D2", "CLK1", "CLK2", "Q1", "Q2", "VDD", "VSS"),
        drives={"D1": "data", "D2": "data", "CLK1": "clock", "CLK2": "clock"},
        outputs=("Q1", "Q2"),
        states={f"stored{stored}_clk{phase}": flop_state(stored, clock)
                for stored in (0, 1) for phase, clock in (("low", 0), ("high", 1))},
    ),
}

# Kit cells, left off the command because signoff has no upset row for them
KIT_FIXTURES = {
    "sg13g2_dlhq_1": Fixture(
        bench="upset_dlhq",
        ports=("Q", "D", "GATE", "VDD", "VSS"),
        drives={"D": "data", "GATE": "gate"},
        outputs=("Q",),
        states={"stored0": latch_state(0), "stored1": latch_state(1)},
        storage=("qint",),
    ),
}


# A push of 0 drives the net toward the rail opposite the level it holds in the level run
@dataclass(frozen=True)
class Case:
    state: str
    nets: tuple
    pushes: tuple

    @property
    def net(self):
        return "+".join(self.nets)

    def label(self):
        return f"{self.net} in {self.state}"


def as_case(key):
    """The case of a search key: a Case, or (net, state) with an optional push."""
    if isinstance(key, Case):
        return key
    net, state, *push = key
    return Case(state, (net,), tuple(push) or (0,))


@dataclass(frozen=True)
class Strike:
    case: Case
    pulse: str = "none"
    size: float = 0.0

    @property
    def net(self):
        return self.case.net

    @property
    def state(self):
        return self.case.state

    def hits(self):
        return () if self.pulse == "none" else tuple(zip(self.case.nets, self.case.pushes))

    def label(self):
        if self.pulse == "dexp":
            return f"{self.size:.4g} fC"
        if self.pulse == "rect":
            return f"rect {self.size:g} ps"
        return "no hit"


def level_strike(state):
    return Strike(Case(state, (), ()))


@dataclass
class Setup:
    cell: str
    fixture: Fixture
    nets: list
    pairs: list
    outputs: list
    corner: str
    vdd: float
    header: str
    netlist: str
    stdcells: str
    folder: Path
    workers: int
    kinds: dict = field(default_factory=dict)
    pulses: tuple = ("dexp", "rect")
    push: dict = field(default_factory=dict)
    reference: dict = field(default_factory=dict)
    transients: int = 0
    processes: int = 0


# Environment and inputs

def settings(environment=os.environ, bench="upset_hzlat"):
    return signoff_corner(bench, UpsetError, environment)


def choose(arguments):
    if len(arguments) != 1 or arguments[0] not in FIXTURES:
        raise UpsetError(f"give one cell out of {', '.join(FIXTURES)}, for example: python3 -m colser.upset hzlat_1")
    return arguments[0], FIXTURES[arguments[0]]


def subcircuit(path, cell, ports):
    """The cell's subcircuit, with its ports checked against the fixture's."""
    try:
        found = read_subcircuit(path, cell)
    except NetlistError as error:
        raise UpsetError(str(error))
    if [port.upper() for port in found.ports] != list(ports):
        raise UpsetError(f"{cell} in {path} has the ports {' '.join(found.ports)}, not {' '.join(ports)}")
    return found


def transistor(path, card):
    """Diffusion kind (n or p) and drain and source of a transistor card."""
    model = card.values[0]
    kinds = [kind for kind in "np" if f"{kind}mos" in model.lower()]
    if len(kinds) != 1:
        raise UpsetError(f"{path}:{card.line}: {card.name} is a {model}, and only nmos and pmos devices are read")
    if len(card.nodes) != 4:
        raise UpsetError(f"{path}:{card.line}: {card.name} has {len(card.nodes)} terminals, "
                         f"not drain, gate, source and bulk")
    return kinds[0], (card.nodes[0], card.nodes[2])


def read_cell(path, cell, ports):
    """Every net of the cell's flat subcircuit except the rails, the ports first, with its diffusion kinds."""
    found = subcircuit(path, cell, ports)

    # Collect the nodes of every card and the drains and sources of the transistors
    nodes, diffusions = [], []
    for card in found.cards:
        nodes += card.nodes
        if card.kind in "xm":
            diffusion, terminals = transistor(path, card)
            diffusions += [(node, diffusion) for node in terminals]
        elif card.kind == "d":
            raise UpsetError(f"{path}:{card.line}: {card.name} is a diode, and only nmos and pmos devices are read")
    if not diffusions:
        raise UpsetError(f"{cell} in {path} holds no transistors")

    # Keep each net once, compared in ngspice's lower case
    nets, seen = [], {}
    for name in found.ports + nodes:
        lower = name.lower()
        if lower in RAILS:
            continue
        if not SAFE_NAME.match(name):
            raise UpsetError(f"{cell} in {path} has a net named '{name}', which a deck cannot reach")
        if lower in seen and seen[lower] != name:
            raise UpsetError(f"{cell} in {path} has the nets {seen[lower]} and {name}, which ngspice would join")
        if lower not in seen:
            seen[lower] = name
            nets.append(name)
    kinds = {net: frozenset(kind for node, kind in diffusions if node.lower() == net.lower()) for net in nets}
    return nets, kinds


def read_netlist(path, cell, ports):
    return read_cell(path, cell, ports)[0]


def read_pairs(cell, nets, folder=CELLS):
    path = Path(folder) / f"{cell}.toml"
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise UpsetError(f"cannot read the generator input {path}: {error.strerror}")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise UpsetError(f"the generator input {path} is not TOML: {error}")
    pairs = data.get("pairs")
    readable = isinstance(pairs, list) and all(
        isinstance(pair, list) and len(pair) == 2 and all(isinstance(name, str) for name in pair) for pair in pairs)
    if not readable or not pairs:
        raise UpsetError(f"{path} lists no storage pairs")
    spelled = {net.lower(): net for net in nets}
    missing = [name for pair in pairs for name in pair if name.lower() not in spelled]
    if missing:
        raise UpsetError(f"the netlist lacks the storage nodes {', '.join(missing)} that {path} pairs")
    return [tuple(spelled[name.lower()] for name in pair) for pair in pairs]


def named_storage(fixture, nets):
    """The storage nodes that the fixture names, each as a group of one."""
    spelled = {net.lower(): net for net in nets}
    missing = [name for name in fixture.storage if name.lower() not in spelled]
    if missing:
        raise UpsetError(f"the netlist lacks the storage nodes {', '.join(missing)} that {fixture.bench} names")
    return [(spelled[name.lower()],) for name in fixture.storage]


def read_limits(bench, path=LIMITS):
    """The max of each locked row that judges this bench's counts."""
    return {figure: locked_max(f"{bench}.{figure}", UpsetError, path) for figure in ("flips", "rect_flips")}


# Deck

def probe(setup, net):
    return net.lower() if net.upper() in setup.fixture.ports else f"xdut.{net.lower()}"


def pwl(points, vdd):
    return " ".join(f"{moment:.6e} {level * vdd:.6g}" for moment, level in points)


def read_time(strike):
    length = 2 * RECT_EDGE + strike.size * 1e-12 if strike.pulse == "rect" else 0.0
    return STRIKE + length + READ_DELAY


def numbers(values):
    return " ".join(f"{value:.9e}" for value in values)


def hit_shape(pulse, amplitude, duration=RECT_PS[0]):
    """Source parameters of a hit of the given amplitude in amperes."""
    if pulse == "dexp":
        return (0, amplitude, STRIKE, RISE, STRIKE, FALL)
    return (0, amplitude, STRIKE, RECT_EDGE, RECT_EDGE, duration * 1e-12, 1)


def hit_amplitude(strike, sign):
    if strike.pulse == "dexp":
        return sign * strike.size * 1e-15 / (FALL - RISE)
    return sign * RECT_AMPS


def watched(setup, strike):
    """Nodes read before the hit and after it."""
    kept = [net for pair in setup.pairs for net in pair] + list(setup.outputs)
    if strike.pulse == "none":
        return ["vdd"] + [probe(setup, net) for net in setup.nets], [probe(setup, net) for net in kept]
    nodes = [probe(setup, net) for net in kept]
    return nodes, nodes


def readings_of(setup, strike):
    """Count of the values that a strike echoes: the stop time, a peak per struck net and the nodes."""
    return 1 + len(strike.hits()) + sum(len(nodes) for nodes in watched(setup, strike))


def sign_of(setup, strike, net, push):
    return push or setup.push[(net, strike.state)]


def strike_lines(setup, index, strike):
    _, waveforms = setup.fixture.states[strike.state]
    before, after = watched(setup, strike)
    moment = read_time(strike)
    lines = ["", f"* {index}: {strike.net or 'levels'} in {strike.state}, {strike.label()}"]

    # Set the state's drives and arm the hit on each struck net
    for source, points in waveforms.items():
        lines.append(f"alter @v{source}[pwl] = [ {pwl(points, setup.vdd)} ]")
    kind = "exp" if strike.pulse == "dexp" else "pulse"
    sources = []
    for net, push in strike.hits():
        sign = sign_of(setup, strike, net, push)
        source = f"i{strike.pulse}{setup.nets.index(net)}"
        shape = hit_shape(strike.pulse, hit_amplitude(strike, sign), strike.size)
        lines.append(f"alter @{source}[{kind}] = [ {numbers(shape)} ]")
        sources.append((source, net, sign))

    # Run and read the nodes and the peak of each struck net
    lines.append(f"tran 1p {moment + MARGIN:.6e} 0 {STEP:.6e}")
    names = []
    for number, (_, net, sign) in enumerate(sources):
        extreme = "max" if sign > 0 else "min"
        lines.append(f"meas tran p{number} {extreme} v({probe(setup, net)}) from={STRIKE:.6e} to={moment:.6e}")
        names.append(f"p{number}")
    for number, node in enumerate(before):
        lines.append(f"meas tran b{number} find v({node}) at={STRIKE:.6e}")
        names.append(f"b{number}")
    for number, node in enumerate(after):
        lines.append(f"meas tran a{number} find v({node}) at={moment:.6e}")
        names.append(f"a{number}")
    lines.append("let stop = time[length(time) - 1]")
    lines.append(f"echo strike {index} $&stop " + " ".join(f"$&{name}" for name in names))

    # Disarm the hits and free the run
    for source, _, _ in sources:
        lines.append(f"alter @{source}[{kind}] = [ {numbers(hit_shape(strike.pulse, 0))} ]")
    lines.append("destroy all")
    return lines


def deck(setup, strikes, title):
    fixture = setup.fixture
    _, waveforms = next(iter(fixture.states.values()))

    # Include the corner, the cell and the kit buffers
    lines = [
        f"* {title}",
        f".include {setup.header}",
        f".include {setup.netlist}",
        f".include {setup.stdcells}",
        "",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
    ]

    # Drive the inputs through buffers and load the outputs
    for source, points in waveforms.items():
        lines.append(f"v{source} drive_{source} 0 pwl({pwl(points, setup.vdd)})")
    for port, source in fixture.drives.items():
        lines.append(f"xbuf_{port.lower()} {port.lower()} drive_{source} vdd vss sg13g2_buf_1")
    lines.append(f"xdut {' '.join(port.lower() for port in fixture.ports)} {setup.cell}")
    for port in fixture.outputs:
        lines.append(f"cload_{port.lower()} {port.lower()} vss {LOAD:.3e}")

    # Put a quiet source of each shape on every net
    lines.append("")
    for number, net in enumerate(setup.nets):
        node = probe(setup, net)
        if "dexp" in setup.pulses:
            lines.append(f"idexp{number} 0 {node} exp({numbers(hit_shape('dexp', 0))})")
        if "rect" in setup.pulses:
            lines.append(f"irect{number} 0 {node} pulse({numbers(hit_shape('rect', 0))})")

    lines += ["", OPTIONS, ".control", "set num_threads=1", "set numdgt=10"]
    for index, strike in enumerate(strikes):
        lines += strike_lines(setup, index, strike)
    lines += ["", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Simulation

def run_batch(setup, folder, strikes, title):
    """Run one ngspice process over a batch of strikes and return each one's readings."""
    circuit, log = Path(folder) / f"{title}.cir", Path(folder) / f"{title}.log"
    try:
        spice.prepare(folder)
        circuit.write_text(deck(setup, strikes, f"{setup.fixture.bench} {setup.corner}, {title}"))
        text = spice.run_ngspice(circuit, log)
    except spice.SpiceError as error:
        raise UpsetError(str(error))
    sizes = [readings_of(setup, strike) for strike in strikes]
    return read_batch(text, strikes, sizes, log)


def read_batch(text, strikes, sizes, log):
    """Peaks and node readings of each strike, from the lines that the deck echoes."""
    readings = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "strike":
            continue
        try:
            index = int(words[1])
            values = [float(word) for word in words[2:]]
        except ValueError:
            raise UpsetError(f"{log}: cannot read the line '{line.strip()}'")
        if not 0 <= index < len(strikes) or index in readings:
            raise UpsetError(f"{log}: strike {index} is not expected there")
        if not all(math.isfinite(value) for value in values):
            raise UpsetError(f"{log}: strike {index} reads a value that is not finite")
        if len(values) != sizes[index]:
            raise UpsetError(f"{log}: strike {index} reads {len(values)} values, not {sizes[index]}")
        hits = len(strikes[index].hits())
        stop, peaks, nodes = values[0], tuple(values[1:1 + hits]), values[1 + hits:]
        if stop < read_time(strikes[index]):
            raise UpsetError(f"{log}: strike {index} stopped at {stop * 1e9:.3f} ns, "
                             f"before its read at {read_time(strikes[index]) * 1e9:.3f} ns")
        readings[index] = (peaks, nodes)
    missing = [index for index in range(len(strikes)) if index not in readings]
    if missing:
        raise UpsetError(f"{log}: strikes {', '.join(map(str, missing))} wrote no readings")
    return [readings[index] for index in range(len(strikes))]


def deal(strikes, count):
    """Batches of about equal simulated time, the longest strikes placed first."""
    batches, loads = [[] for _ in range(count)], [0.0] * count
    for strike in sorted(strikes, key=read_time, reverse=True):
        worker = loads.index(min(loads))
        batches[worker].append(strike)
        loads[worker] += read_time(strike)
    return batches


def run_round(setup, strikes, title):
    """Run the strikes on the worker pool, one ngspice process per worker, each in its own folder."""
    batches = deal(strikes, min(setup.workers, len(strikes)))
    with concurrent.futures.ThreadPoolExecutor(len(batches)) as pool:
        futures = [pool.submit(run_batch, setup, setup.folder / f"worker{worker}", batch, title)
                   for worker, batch in enumerate(batches)]
        results = [future.result() for future in futures]
    setup.transients += len(strikes)
    setup.processes += len(batches)
    readings = {}
    for batch, result in zip(batches, results):
        readings.update(zip(batch, result))
    return readings


# Judgement

def level(value, vdd):
    if value < LOW_LEVEL * vdd:
        return 0
    if value > HIGH_LEVEL * vdd:
        return 1
    return None


def judge(before, after, pairs, outputs, vdd):
    """Flipped storage groups of one hit and whether an output moved, from node voltages before it and 10 ns after it.

    A group is a pair of copies of one value or a single storage node. It flips when any of its nodes reads
    another level after the hit or no valid level.
    """
    flipped = []
    for pair in pairs:
        old = [level(before[net], vdd) for net in pair]
        new = [level(after[net], vdd) for net in pair]
        if None in old or len(set(old)) != 1:
            readings = " and ".join(f"{before[net]:.3f} V" for net in pair)
            raise UpsetError(f"{'/'.join(pair)} read {readings} before the hit, not one stored value")
        if new != old:
            flipped.append(pair)
    output = any(level(after[net], vdd) != level(before[net], vdd) for net in outputs)
    return tuple(flipped), output


def measure_levels(setup, run=run_round):
    """Hold each state once without a hit, check it and take every net's level at the strike time."""
    strikes = [level_strike(state) for state in setup.fixture.states]
    readings = run(setup, strikes, "levels")
    kept = [net for pair in setup.pairs for net in pair] + list(setup.outputs)
    for strike in strikes:
        _, nodes = readings[strike]
        supply, values = nodes[0], dict(zip(setup.nets, nodes[1:len(setup.nets) + 1]))
        after = dict(zip(kept, nodes[len(setup.nets) + 1:]))
        if abs(supply - setup.vdd) > SUPPLY_TOLERANCE:
            raise UpsetError(f"the deck's supply is {supply:.4f} V and SIGNOFF_VDD is {setup.vdd:.4f} V")
        stored, _ = setup.fixture.states[strike.state]
        written = [level(values[net], setup.vdd) for net in setup.outputs]
        if written != [stored] * len(written):
            raise UpsetError(f"{strike.state}: the outputs read "
                             f"{', '.join(f'{values[net]:.3f} V' for net in setup.outputs)} after the write")
        pairs, output = judge(values, after, setup.pairs, setup.outputs, setup.vdd)
        if pairs or output:
            raise UpsetError(f"{strike.state}: the cell loses its state without a hit")
        setup.reference[strike.state] = values
        for net in setup.nets:
            setup.push[(net, strike.state)] = -1 if values[net] > setup.vdd / 2 else 1


def spice_outcomes(setup):
    """A run function for the searches that simulates each strike and judges it."""
    kept = [net for pair in setup.pairs for net in pair] + list(setup.outputs)

    def run(strikes, title):
        readings = run_round(setup, strikes, title)
        outcomes = {}
        for strike, (peaks, nodes) in readings.items():
            before, after = dict(zip(kept, nodes[:len(kept)])), dict(zip(kept, nodes[len(kept):]))
            reference = setup.reference[strike.state]
            if any(level(before[net], setup.vdd) != level(reference[net], setup.vdd) for net in kept):
                raise UpsetError(f"{strike.case.label()}: the cell held another state before the hit "
                                 f"than in the level run")
            pairs, output = judge(before, after, setup.pairs, setup.outputs, setup.vdd)
            outcomes[strike] = Outcome(pairs, output, peaks)
        return outcomes

    return run


# Search

class Search:
    """Critical charge of one net in one state: the top charge, then the floor, then bisection."""

    def __init__(self):
        self.outcomes = {}
        self.low, self.high, self.rounds = FLOOR_FC, TOP_FC, 0

    def next_charge(self):
        if TOP_FC not in self.outcomes:
            return TOP_FC
        if not self.outcomes[TOP_FC].flip:
            return None
        if FLOOR_FC not in self.outcomes:
            return FLOOR_FC
        if self.outcomes[FLOOR_FC].flip or self.rounds == ROUNDS:
            return None
        return math.sqrt(self.low * self.high)

    def record(self, charge, outcome):
        self.outcomes[charge] = outcome
        if charge in (TOP_FC, FLOOR_FC):
            return
        self.rounds += 1
        if outcome.flip:
            self.high = charge
        else:
            self.low = charge

    @property
    def qcrit(self):
        """Least charge seen to flip, or None when the top charge holds."""
        if TOP_FC not in self.outcomes or not self.outcomes[TOP_FC].flip:
            return None
        if self.outcomes.get(FLOOR_FC, Outcome()).flip:
            return FLOOR_FC
        return self.high


def search(cases, run, report=lambda text: None, durations=RECT_PS):
    """Searches and rectangular outcomes of every case, keyed as given. run maps strikes to outcomes."""
    searches = {key: Search() for key in cases}
    rects = {}
    pending = {Strike(as_case(key), "rect", duration): (key, duration) for key in cases for duration in durations}
    for number in range(1, ROUNDS + 3):
        strikes = {Strike(as_case(key), "dexp", found.next_charge()): key for key, found in searches.items()
                   if found.next_charge() is not None}
        if not strikes and not pending:
            break
        report(f"round {number}, {len(strikes) + len(pending)} strikes")
        outcomes = run(list(strikes) + list(pending), f"round{number}")
        for strike, key in strikes.items():
            searches[key].record(strike.size, outcomes[strike])
        for strike, rect in pending.items():
            rects[rect] = outcomes[strike]
        pending = {}
    undecided = [key for key, found in searches.items() if found.next_charge() is not None]
    if undecided:
        raise UpsetError(f"the search of {len(undecided)} cases did not end within {ROUNDS + 2} rounds")
    return searches, rects


def figures(searches, rects):
    flips = sum(1 for found in searches.values() if found.qcrit is not None)
    rect_flips = sum(1 for key in searches if any(rects[(key, duration)].flip for duration in RECT_PS))
    charges = [found.qcrit for found in searches.values() if found.qcrit is not None]
    least = min(charges) if charges else TOP_FC
    return {"flips": flips, "rect_flips": rect_flips, "qcrit_min_fc": least, "qcrit_bound": 0 if charges else 1}


def verdict(value, limit):
    return "within" if value <= limit else "over"


# Results

def single(key, push):
    """Net, state and sign of a single-node case, with a push of 0 taken from the level run."""
    case = as_case(key)
    net, sign = case.nets[0], case.pushes[0]
    return net, case.state, sign or push[(net, case.state)]


def rows(corner, searches, rects, reference, push):
    table = []
    for key, found in searches.items():
        net, state, sign = single(key, push)
        outcomes = {duration: rects[(key, duration)] for duration in RECT_PS}
        table.append(result_row(corner, state, net, reference[state][net], sign, found.qcrit,
                                found.outcomes[TOP_FC], outcomes))
    return table


def misses(searches, rects, push):
    lines = []
    for key, found in searches.items():
        net, state, sign = single(key, push)
        failed = [f"rect {duration} ps: {rects[(key, duration)].describe()}" for duration in RECT_PS
                  if rects[(key, duration)].flip]
        if found.qcrit is not None:
            failed.insert(0, f"qcrit {found.qcrit:.2f} fC, 1000 fC: {found.outcomes[TOP_FC].describe()}")
        if failed:
            lines.append(f"miss on {net} in {state} pushed {direction(sign)}, {'; '.join(failed)}")
    return lines


def physical_push(kinds):
    """The push of a net with one diffusion kind: down for N only, up for P only, else 0."""
    if kinds == {"n"}:
        return -1
    if kinds == {"p"}:
        return 1
    return 0


def single_cases(setup):
    """Every net in every state pushed toward the other rail, and N-only or P-only nets also in their own sense."""
    cases = []
    for state in setup.fixture.states:
        for net in setup.nets:
            toward = setup.push[(net, state)]
            cases.append((net, state, toward))
            own = physical_push(setup.kinds[net])
            if own and own != toward:
                cases.append((net, state, own))
    return cases


def upset(setup, progress):
    measure_levels(setup)
    cases = single_cases(setup)
    progress(f"levels taken, {len(cases)} cases on {setup.workers} workers")
    return search(cases, spice_outcomes(setup), progress)


def prepare(cell, fixture, corner, workers=None):
    """Setup of one corner's run from the signoff settings, with the netlist and storage nodes checked."""
    return build_setup(cell, fixture, corner["SIGNOFF_CORNER"], corner["vdd"], corner["SIGNOFF_HEADER"],
                       corner["SIGNOFF_NETLIST"], corner["SIGNOFF_DIR"], workers)


# Count the cores that the process may run on, so that taskset limits the pool under signoff too
def cores():
    return len(os.sched_getaffinity(0)) or 1


def build_setup(cell, fixture, name, vdd, header, netlist, folder, workers=None):
    nets, kinds = read_cell(netlist, cell, fixture.ports)
    pairs = named_storage(fixture, nets) if fixture.storage else read_pairs(cell, nets)
    stdcells = kit_stdcells(UpsetError)
    outputs = [net for port in fixture.outputs for net in nets if net.upper() == port]
    return Setup(cell, fixture, nets, pairs, outputs, name, vdd, str(Path(header).resolve()),
                 str(Path(netlist).resolve()), str(stdcells), Path(folder).resolve(), workers or cores(),
                 kinds)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    bench = "upset"
    started, clock = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        cell, fixture = choose(arguments)
        bench = fixture.bench
        corner = settings(bench=bench)
        name = corner["SIGNOFF_CORNER"]
        limits = read_limits(bench)
        setup = prepare(cell, fixture, corner)

        # Clear the corner's old results, so that a failed run leaves none
        results = RESULTS / f"{cell}_{name}.csv"
        results.unlink(missing_ok=True)

        def progress(text):
            print(f"{bench} {name}: {text}", file=sys.stderr, flush=True)

        searches, rects = upset(setup, progress)
        found = figures(searches, rects)
        write_results(results, rows(name, searches, rects, setup.reference, setup.push))
    except (UpsetError, StrikesError) as error:
        print(f"{bench}: error: {error}", file=sys.stderr)
        return 1

    # Print the misses, the verdicts, the effort and the figures
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime - clock.ru_utime - clock.ru_stime
    for line in misses(searches, rects, setup.push):
        print(f"{bench} {name}: {line}")
    for figure in ("flips", "rect_flips"):
        print(f"{bench} {name}: {figure} {found[figure]}, {verdict(found[figure], limits[figure])} "
              f"the limit of {limits[figure]:g}")
    print(f"{bench} {name}: {setup.transients} transient runs in {setup.processes} ngspice processes, "
          f"{time.monotonic() - started:.1f} s wall, {cpu / 60:.2f} CPU minutes, results in {results}")
    print(f"flips = {found['flips']}")
    print(f"rect_flips = {found['rect_flips']}")
    print(f"qcrit_min_fc = {found['qcrit_min_fc']:.2f}")
    print(f"qcrit_bound = {found['qcrit_bound']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
