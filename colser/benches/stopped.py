"""Stopped-clock bench."""

import math
import os
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from colser import spice
from colser.benches import upset
from colser.benches.bench import kit_stdcells, locked_max, signoff_corner

BENCH = "stopped_hzdff"
FIGURE = "lost"
ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "colser.limits.toml"
FIXTURE = upset.FIXTURES["hzdff_1"]
CELLS = ("hzdff_1",)
SUPPLY_TOLERANCE = 1e-3

# Write at the upset bench's step, then hold with a coarse one
SETTLED = 5e-9
WRITE_STEP = upset.STEP
HOLD = 1e-3
HOLD_STEP = 1e-6

TITLES = {False: "written", True: "held"}
OPTIONS = ".options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-18"


class StoppedError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    stored: int
    clock: int
    waveforms: dict


@dataclass(frozen=True)
class Result:
    kept: bool
    changes: tuple
    leakage_nw: float


def cases(fixture=FIXTURE):
    """Each state of the upset fixture, with the clock level at which it stops."""
    found = []
    for name, (stored, waveforms) in fixture.states.items():
        found.append(Case(name, stored, waveforms["clock"][-1][1], waveforms))
    return found


# Environment and inputs

def settings(environment=os.environ):
    return signoff_corner(BENCH, StoppedError, environment)


def choose(arguments):
    if len(arguments) != 1 or arguments[0] not in CELLS:
        raise StoppedError(f"give one cell out of {', '.join(CELLS)}, for example: python3 -m colser.stopped hzdff_1")
    return arguments[0]


def read_storage(cell, netlist, fixture=FIXTURE, folder=upset.CELLS):
    """The storage pairs of the generator input, spelled as in the netlist, which must hold the cell."""
    try:
        nets, _ = upset.read_cell(netlist, cell, fixture.ports)
        pairs = upset.read_pairs(cell, nets, folder)
    except upset.UpsetError as error:
        raise StoppedError(str(error))
    outputs = [net for port in fixture.outputs for net in nets if net.upper() == port]
    return pairs, outputs


def lost_limit(path=LIMITS):
    return locked_max(f"{BENCH}.{FIGURE}", StoppedError, path)


# Decks

def probe(case, net, fixture=FIXTURE):
    if net.upper() in fixture.ports:
        return f"{net.lower()}_{case.name}"
    return f"xdut_{case.name}.{net.lower()}"


def watched(pairs, outputs):
    return [net for pair in pairs for net in pair] + list(outputs)


def circuit(cell, case, vdd, held, fixture=FIXTURE):
    """Drivers, cell and loads of one case. The cell has its own supply, vdd_CASE, so that its current is apart."""
    tag = case.name
    lines = [f"* {tag}", f"vdd_{tag} vdd_{tag} 0 {{vdd}}"]

    # Drive each input through a kit buffer on the drivers' own supply, held at the last level of the write
    for source, points in case.waveforms.items():
        if held:
            lines.append(f"v{source}_{tag} {source}_{tag} 0 {points[-1][1] * vdd:.6g}")
        else:
            lines.append(f"v{source}_{tag} {source}_{tag} 0 pwl({upset.pwl(points, vdd)})")
    for port, source in fixture.drives.items():
        lines.append(f"xbuf_{port.lower()}_{tag} {port.lower()}_{tag} {source}_{tag} vdrive vss sg13g2_buf_1")

    # Place the cell and load its outputs as the upset bench does
    nodes = [f"vdd_{tag}" if port == "VDD" else "vss" if port == "VSS" else f"{port.lower()}_{tag}"
             for port in fixture.ports]
    lines.append(f"xdut_{tag} {' '.join(nodes)} {cell}")
    for port in fixture.outputs:
        lines.append(f"cload_{port.lower()}_{tag} {port.lower()}_{tag} vss {upset.LOAD:.3e}")
    return lines


def deck(cell, corner, stdcells, pairs, outputs, held, initial=None):
    """The write deck, or with held the hold deck that starts from the node voltages in initial."""
    vdd, title = corner["vdd"], TITLES[held]
    lines = [
        f"* {BENCH} {corner['SIGNOFF_CORNER']}, {title}",
        f".include {Path(corner['SIGNOFF_HEADER']).resolve()}",
        f".include {Path(corner['SIGNOFF_NETLIST']).resolve()}",
        f".include {stdcells}",
        "",
        "vdrive vdrive 0 {vdd}",
        "vss vss 0 0",
    ]
    for case in cases():
        lines += [""] + circuit(cell, case, vdd, held)
    if held:
        lines += ["", f".include {initial}"]
    lines += ["", OPTIONS, ".control", "set num_threads=1", "set numdgt=10"]

    # Run the write finely or the hold coarsely
    moment = HOLD if held else SETTLED
    if held:
        lines.append(f"tran {HOLD_STEP:.6e} {HOLD:.6e} 0 {HOLD_STEP:.6e}")
    else:
        lines.append(f"tran 1p {SETTLED:.6e} 0 {WRITE_STEP:.6e}")

    # Read every watched node at the end, and the charge that each cell's supply delivered
    lines.append("let stop = time[length(time) - 1]")
    for case in cases():
        names = []
        lines.append(f"meas tran s_{case.name} find v(vdd_{case.name}) at={moment:.6e}")
        names.append(f"s_{case.name}")
        if held:
            lines.append(f"meas tran q_{case.name} integ i(vdd_{case.name}) from=0 to={HOLD:.6e}")
            names.append(f"q_{case.name}")
        for number, net in enumerate(watched(pairs, outputs)):
            name = f"n{number}_{case.name}"
            lines.append(f"meas tran {name} find v({probe(case, net)}) at={moment:.6e}")
            names.append(name)
        lines.append(f"echo {title} {case.name} $&stop " + " ".join(f"$&{name}" for name in names))
    if not held:
        lines.append("wrnodev written.ic")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Simulation

def read_run(text, title, expected, log):
    """Stop time and readings of each case from the echoed lines of one run."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != title:
            continue
        if len(words) < 2 or words[1] not in expected:
            raise StoppedError(f"{log}: the line '{line.strip()}' names no case")
        if words[1] in found:
            raise StoppedError(f"{log}: {words[1]} is read twice")
        try:
            values = [float(word) for word in words[2:]]
        except ValueError:
            raise StoppedError(f"{log}: cannot read the line '{line.strip()}'")
        if len(values) != expected[words[1]]:
            raise StoppedError(f"{log}: {words[1]} reads {len(values)} values, not {expected[words[1]]}")
        if not all(math.isfinite(value) for value in values):
            raise StoppedError(f"{log}: {words[1]} reads a value that is not finite")
        found[words[1]] = values
    missing = [name for name in expected if name not in found]
    if missing:
        raise StoppedError(f"{log}: {', '.join(missing)} wrote no readings")
    return found


def readings(text, held, count, vdd, log):
    """Node voltages of each case at the end of a run and, for the hold, the charge its cell's supply gave."""
    moment = HOLD if held else SETTLED
    found = read_run(text, TITLES[held], {case.name: 2 + held + count for case in cases()}, log)
    result = {}
    for name, values in found.items():
        stop, supply = values[0], values[1]
        if stop < moment * (1 - 1e-9):
            raise StoppedError(f"{log}: {name} stopped at {stop:.6g} s, before {moment:.6g} s")
        if abs(supply - vdd) > SUPPLY_TOLERANCE:
            raise StoppedError(f"{log}: the cell's supply is {supply:.4f} V and SIGNOFF_VDD is {vdd:.4f} V")
        result[name] = (values[2] if held else None, values[2 + held:])
    return result


def run_deck(folder, name, text, check):
    circuit_path, log = Path(folder) / f"{name}.cir", Path(folder) / f"{name}.log"
    try:
        spice.prepare(folder)
        circuit_path.write_text(text)
        output = spice.run_ngspice(circuit_path, log)
    except spice.SpiceError as error:
        raise StoppedError(str(error))
    return check(output, log)


def simulate(cell, corner, pairs, outputs, progress=lambda text: None):
    """Readings after the write and after the hold, with the charge each cell's supply gave during the hold."""
    folder = Path(corner["SIGNOFF_DIR"]).resolve()
    stdcells = kit_stdcells(StoppedError)
    vdd, count = corner["vdd"], len(watched(pairs, outputs))
    initial = folder / "written.ic"
    initial.unlink(missing_ok=True)

    # Write each case and save every node voltage
    progress(f"writing {len(cases())} cases")
    written = run_deck(folder, "write", deck(cell, corner, stdcells, pairs, outputs, False),
                       lambda text, log: readings(text, False, count, vdd, log))
    if not initial.is_file():
        raise StoppedError(f"the write run left no node voltages in {initial}")

    # Hold from those voltages with the clock stopped. ngspice keeps one step limit for a whole transient, so
    # the hold is a second run that starts from the written node voltages.
    progress(f"holding for {HOLD * 1e3:g} ms")
    held = run_deck(folder, "hold", deck(cell, corner, stdcells, pairs, outputs, True, initial),
                    lambda text, log: readings(text, True, count, vdd, log))
    return written, held


# Judgement

def levels(values, nets, vdd):
    return {net: upset.level(value, vdd) for net, value in zip(nets, values)}


def judge(case, written, held, pairs, outputs, vdd):
    """Whether a case kept its state over the hold, and the groups that did not."""
    nets = watched(pairs, outputs)
    before, after = levels(written, nets, vdd), levels(held, nets, vdd)

    # Refuse a write that left a pair or an output without the stored value
    for pair in pairs:
        if None in (before[net] for net in pair) or len({before[net] for net in pair}) != 1:
            shown = " and ".join(f"{value:.3f} V" for net, value in zip(nets, written) if net in pair)
            raise StoppedError(f"{case.name}: {'/'.join(pair)} read {shown} after the write, not one value")
    if any(before[net] != case.stored for net in outputs):
        raise StoppedError(f"{case.name}: the outputs read "
                           f"{', '.join(f'{before[net]}' for net in outputs)} after the write, not {case.stored}")

    # Compare every pair and the outputs with their levels after the write
    changes = []
    for group in list(pairs) + [tuple(outputs)]:
        if any(after[net] != before[net] for net in group):
            was = "/".join(str(before[net]) for net in group)
            now = "/".join("none" if after[net] is None else str(after[net]) for net in group)
            changes.append(f"{'/'.join(group)} from {was} to {now}")
    return tuple(changes)


def results(written, held, pairs, outputs, vdd):
    found = {}
    for case in cases():
        charge, values = held[case.name]
        changes = judge(case, written[case.name][1], values, pairs, outputs, vdd)
        found[case.name] = Result(not changes, changes, -charge * vdd / HOLD * 1e9)
    return found


def lost(found):
    return sum(1 for result in found.values() if not result.kept)


def verdict(value, limit):
    return "within" if value <= limit else "over"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    started, clock = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        cell = choose(arguments)
        corner = settings()
        name = corner["SIGNOFF_CORNER"]
        limit = lost_limit()
        pairs, outputs = read_storage(cell, corner["SIGNOFF_NETLIST"])

        def progress(text):
            print(f"{BENCH} {name}: {text}", file=sys.stderr, flush=True)

        written, held = simulate(cell, corner, pairs, outputs, progress)
        found = results(written, held, pairs, outputs, corner["vdd"])
    except StoppedError as error:
        print(f"{BENCH}: error: {error}", file=sys.stderr)
        return 1

    # Print each case, the verdict, the effort and the figures
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime - clock.ru_utime - clock.ru_stime
    for case, result in found.items():
        state = "kept" if result.kept else "lost, " + ", ".join(result.changes)
        print(f"{BENCH} {name}: {case} {state}, leakage {result.leakage_nw:.4g} nW")
    count = lost(found)
    print(f"{BENCH} {name}: lost {count}, {verdict(count, limit)} the limit of {limit:g}")
    print(f"{BENCH} {name}: 2 ngspice runs, {time.monotonic() - started:.1f} s wall, {cpu / 60:.2f} CPU minutes")
    print(f"lost = {count}")
    for case, result in found.items():
        print(f"leakage_{case}_nw = {result.leakage_nw:.6g}")
    for case, result in found.items():
        print(f"state_kept_{case} = {int(result.kept)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
