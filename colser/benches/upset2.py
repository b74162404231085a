"""Two-node upset study."""

import argparse
import csv
import functools
import hashlib
import itertools
import math
import os
import re
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from colser import spice
from colser.benches import upset
from colser.layout.report import ReportError, closer, measure_rows
from colser.spec import SPEC, SpacedRow, SpecError, pair_distance, spaced_rows
from colser.benches.upset import Case, UpsetError, physical_push
from colser.strikes import TOP_FC, direction, read_outcome

ROOT = upset.ROOT
CORNER = "tt"
RESULTS = ROOT / "build" / "upset2"

COLUMNS = ["corner", "state", "net_a", "diffusion_a", "push_a", "net_b", "diffusion_b", "push_b",
           "qcrit_fc", "qcrit_bound", "hit_1000fc", "flip"]
KIND_NAMES = {frozenset("n"): "N", frozenset("p"): "P", frozenset(): "none"}
KINDS = {name: kinds for kinds, name in KIND_NAMES.items()}
PUSHES = {"down": -1, "up": 1}
STAMP = re.compile(r"# (python -m colser\.upset2 .+) on (\S+) with sha256 ([0-9a-f]{64})")
PENDING_PREFIX = "upset2:"
REASON = re.compile(r"least charge \d+\.\d\d fC on the extracted cell, (.+)")


@dataclass
class Study:
    command: str
    netlist: str
    sha256: str
    rows: list
    flips: list


# Cases

def strike_push(kinds, toward):
    """Push of a struck net: its own sense for one diffusion kind, else toward the other rail."""
    return physical_push(kinds) or toward


def driven(kinds, push):
    """The diffusion that a push drives: N when pulled low, P when pulled high, none without diffusion."""
    if not kinds:
        return frozenset()
    return frozenset("n") if push < 0 else frozenset("p")


def pair_cases(setup):
    """Every unordered pair of nets in every state."""
    cases = []
    for state in setup.fixture.states:
        for first, second in itertools.combinations(setup.nets, 2):
            pushes = tuple(strike_push(setup.kinds[net], setup.push[(net, state)]) for net in (first, second))
            cases.append(Case(state, (first, second), pushes))
    return cases


# Near combinations

def struck_sides(kinds):
    """The diffusions that a strike on a net can drive, one kind at a time, or none."""
    return [frozenset(kind) for kind in sorted(kinds)] or [frozenset()]


def drawn_rows(cell, nets, kinds):
    """Every pair of nets with every pair of diffusions that the study can drive on them."""
    rows = []
    for first, second in itertools.combinations(nets, 2):
        for first_kinds in struck_sides(kinds[first]):
            for second_kinds in struck_sides(kinds[second]):
                rows.append(SpacedRow(cell, first, first_kinds, second, second_kinds, "any"))
    return rows


def drawn_distances(cell, nets, kinds, gds, cdl):
    """{(net, diffusion) pair: distance} on the drawn layout, None where a net has no diffusion in the cell."""
    rows = drawn_rows(cell, nets, kinds)
    return {row.key()[1]: value for row, value in zip(rows, measure_rows(cell, gds, cdl, rows))}


def case_row(cell, case, kinds):
    """The spaced row of a case, each net with the diffusion that its push drives."""
    (first, second), (first_push, second_push) = case.nets, case.pushes
    return SpacedRow(cell, first, driven(kinds[first], first_push), second, driven(kinds[second], second_push),
                     case.state)


def case_key(case, kinds):
    return case_row("", case, kinds).key()


def near_cases(cases, kinds, distances, limit):
    """The cases to strike, drawn closer than limit or with a net without diffusion, and {case: distance} of the
    cases left out."""
    struck, left = [], {}
    for case in cases:
        _, sides = case_key(case, kinds)
        if sides not in distances:
            raise UpsetError(f"{case.label()} has no drawn distance")
        value = distances[sides]
        if value is None or closer(value, limit):
            struck.append(case)
        else:
            left[case] = value
    return struck, left


def nearest(left):
    """The case left out at the least distance, the first of equals, with its distance, or None."""
    return min(left.items(), key=lambda item: item[1]) if left else None


# Inputs

def read_corner(name=CORNER, path=upset.LIMITS):
    try:
        corners = spice.read_corners(path)
    except spice.SpiceError as error:
        raise UpsetError(str(error))
    found = [corner for corner in corners if corner.name == name]
    if len(found) != 1:
        raise UpsetError(f"{path} names the corner {name} {len(found)} times")
    return found[0]


def write_header(corner, folder):
    path = Path(folder) / "header.spice"
    lines = [f"* {corner.name}"] + corner.header() + [f".param vdd={corner.vdd:g}"]
    path.write_text("\n".join(lines) + "\n")
    return path


# The kit's ngspice models define sg13_lv_nmos and sg13_lv_pmos as subcircuits, which M cards cannot call
def simulation_netlist(text, target):
    """A copy of the netlist with every M card turned into an X card of the same name."""
    lines = ["X" + line if line[:1] in ("M", "m") else line for line in text.splitlines()]
    Path(target).write_text("\n".join(lines) + "\n")
    return Path(target)


def sha256_of(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise UpsetError(f"cannot read the netlist {path}: {error.strerror}")


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else str(path)


def study_setup(cell, netlist, folder, workers, corner):
    """Setup of the study on a netlist, which runs from a simulation copy in the run folder."""
    fixture = upset.FIXTURES[cell]
    upset.read_cell(netlist, cell, fixture.ports)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = write_header(corner, folder)
    copy = simulation_netlist(Path(netlist).read_text(), folder / f"{cell}.spice")
    setup = upset.build_setup(cell, fixture, corner.name, corner.vdd, header, copy, folder, workers)
    setup.pulses = ("dexp",)
    return setup


# Study

def study(setup, progress, choose=None):
    """Searches of every pair case, or of those that choose keeps, and {case: distance} of the cases left out."""
    upset.measure_levels(setup)
    cases, left = pair_cases(setup), {}
    if choose is not None:
        cases, left = choose(cases)
    progress(f"levels taken, {len(cases)} cases on {setup.workers} workers, {len(left)} left out")
    searches, _ = upset.search(cases, upset.spice_outcomes(setup), progress, durations=())
    return searches, left


def study_rows(corner, searches, kinds):
    table = []
    for case, found in searches.items():
        top = found.outcomes[TOP_FC]
        row = {"corner": corner, "state": case.state}
        for suffix, net, push in zip("ab", case.nets, case.pushes):
            row[f"net_{suffix}"] = net
            row[f"diffusion_{suffix}"] = KIND_NAMES[driven(kinds[net], push)]
            row[f"push_{suffix}"] = direction(push)
        row.update({
            "qcrit_fc": f"{found.qcrit if found.qcrit is not None else TOP_FC:.2f}",
            "qcrit_bound": "0" if found.qcrit is not None else "1",
            "hit_1000fc": top.describe(),
            "flip": "yes" if found.qcrit is not None else "no",
        })
        table.append(row)
    return table


def spaced(cell, row):
    """The spaced row of a study row, with its least charge and its 1000 fC outcome as the reason."""
    return SpacedRow(cell, row["net_a"], KINDS[row["diffusion_a"]], row["net_b"], KINDS[row["diffusion_b"]],
                     row["state"], float(row["qcrit_fc"]), row["hit_1000fc"])


def least(flips):
    """The flipping row of the least charge, the first of equals."""
    return min(flips, key=lambda row: row.charge_fc) if flips else None


# Results

def write_study(path, table, command, netlist, digest):
    """Write the rows under a comment that names the command and the netlist, replacing the file at the end."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    written = path.with_name(path.name + ".part")
    with written.open("w", newline="") as handle:
        handle.write(f"# {command} on {netlist} with sha256 {digest}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(table)
    written.replace(path)


def read_study(path, cell):
    """The study written to path, with every row checked."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise UpsetError(f"cannot read the study {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise UpsetError(f"the study {path} is not a text file")
    stamp = STAMP.fullmatch(lines[0]) if lines else None
    if stamp is None:
        raise UpsetError(f"{path}: the first line does not name the command, the netlist and its sha256")
    reader = csv.DictReader(lines[1:])
    table = list(reader)
    if reader.fieldnames != COLUMNS:
        raise UpsetError(f"{path}: the columns {reader.fieldnames} are not {', '.join(COLUMNS)}")
    if not table:
        raise UpsetError(f"{path} holds no case")

    states = upset.FIXTURES[cell].states
    seen, flips = set(), []
    for number, row in enumerate(table, 3):
        where = f"{path}, line {number}"
        if None in row or None in row.values():
            raise UpsetError(f"{where}: the row does not have the {len(COLUMNS)} fields of the header")
        if row["state"] not in states:
            raise UpsetError(f"{where}: the state '{row['state']}' is not one of {', '.join(states)}")
        if not row["corner"] or not row["net_a"] or not row["net_b"] or row["net_a"] == row["net_b"]:
            raise UpsetError(f"{where}: the row needs a corner and two different nets")
        for suffix in "ab":
            kinds, push = row[f"diffusion_{suffix}"], row[f"push_{suffix}"]
            if kinds not in KINDS or push not in PUSHES:
                raise UpsetError(f"{where}: net {suffix} reads the diffusion '{kinds}' and the push '{push}'")
            if kinds != "none" and kinds != ("N" if push == "down" else "P"):
                raise UpsetError(f"{where}: net {suffix} is pushed {push}, which does not drive its {kinds} diffusion")

        # Read the charge and check it against the bound, the 1000 fC outcome and the flip
        try:
            charge = float(row["qcrit_fc"])
        except ValueError:
            charge = math.nan
        if not 0 < charge <= TOP_FC:
            raise UpsetError(f"{where}: qcrit_fc reads '{row['qcrit_fc']}', not a charge up to {TOP_FC:g} fC")
        top = read_outcome(row["hit_1000fc"])
        if top is None or row["flip"] not in ("yes", "no"):
            raise UpsetError(f"{where}: hit_1000fc reads '{row['hit_1000fc']}' and flip '{row['flip']}'")
        flipped = top.flip
        consistent = {True: ("0", "yes"), False: ("1", "no")}[flipped]
        if (row["qcrit_bound"], row["flip"]) != consistent or (not flipped and charge != TOP_FC):
            raise UpsetError(f"{where}: qcrit_fc {row['qcrit_fc']}, qcrit_bound {row['qcrit_bound']} and flip "
                             f"{row['flip']} do not agree with the 1000 fC hit '{row['hit_1000fc']}'")

        row_spaced = spaced(cell, row)
        if row_spaced.key() in seen:
            raise UpsetError(f"{where}: {row_spaced.label()} is listed twice")
        seen.add(row_spaced.key())
        if flipped:
            flips.append(row_spaced)
    return Study(stamp.group(1), stamp.group(2), stamp.group(3), table, flips)


# Specification table

def same_charge(first, second):
    return first is not None and second is not None and f"{first:.2f}" == f"{second:.2f}"


def table_misses(flips, table):
    """Each flipping row that the table lacks or gives another least charge, and each table row that no flipping
    row has, with or without a least charge."""
    rows = {row.key(): row for row in table}
    flipping = {row.key() for row in flips}
    lines = []
    for row in flips:
        listed = rows.get(row.key())
        if listed is None:
            lines.append(f"{row.label()} flips at {row.charge_fc:.2f} fC and has no row in the table")
        elif not same_charge(listed.charge_fc, row.charge_fc):
            given = "no least charge" if listed.charge_fc is None else f"{listed.charge_fc:.2f} fC"
            lines.append(f"{row.label()} flips at {row.charge_fc:.2f} fC, and the table gives {given}")
    for row in table:
        if row.key() not in flipping:
            given = "no least charge" if row.charge_fc is None else f"a least charge of {row.charge_fc:.2f} fC"
            lines.append(f"the table gives {row.label()} {given}, and the study does not flip it")
    return lines


# Pending rows of the extracted cell

def row_name(row):
    sides = [f"{net}-{KIND_NAMES[kinds]}" for net, kinds in ((row.first, row.first_kinds),
                                                             (row.second, row.second_kinds))]
    return f"{PENDING_PREFIX}{row.cell}:{'/'.join(sides)}:{row.state}"


def placement(distance, limit):
    """Where a pending row's diffusions lie, as its reason gives it after the charge."""
    if distance is None:
        return "no diffusion in the cell"
    if closer(distance, limit):
        return f"drawn {distance:.3f} um apart"
    return f"drawn {distance:.3f} um apart, struck only in the full study"


def pending_reason(row, distance, limit):
    return f"least charge {row.charge_fc:.2f} fC on the extracted cell, {placement(distance, limit)}"


def parse_name(name):
    """The spaced row that a pending name gives, or None where it cannot be read."""
    parts = name[len(PENDING_PREFIX):].split(":")
    if len(parts) != 3 or not parts[0]:
        return None
    cell, sides, state = parts
    found = []
    for side in sides.split("/"):
        net, _, kinds = side.rpartition("-")
        if not net or kinds not in KINDS:
            return None
        found.append((net, KINDS[kinds]))
    if len(found) != 2 or found[0][0] == found[1][0] or not state:
        return None
    return SpacedRow(cell, found[0][0], found[0][1], found[1][0], found[1][1], state)


def read_pending(path, cell):
    """{key: (name, reason)} of the pending list's upset2 rows of one cell."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise UpsetError(f"cannot read the pending list {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise UpsetError(f"the pending list {path} is not a text file")
    listed = {}
    for number, line in enumerate(lines, 1):
        if not line.startswith(PENDING_PREFIX):
            continue
        name, reason = (line.split(None, 1) + [""])[:2]
        row = parse_name(name)
        if row is None or not reason.strip():
            raise UpsetError(f"{path}, line {number}: an upset2 row reads "
                             f"'upset2:CELL:NET-KIND/NET-KIND:STATE  reason', with KIND N, P or none")
        if row.cell != cell:
            continue
        if row.key() in listed:
            raise UpsetError(f"{path}, line {number}: {name} is listed twice")
        listed[row.key()] = (name, reason.strip())
    return listed


@dataclass
class Comparison:
    confirmed: list
    unstruck: list
    failures: list


def compare_pending(flips, table, listed, distances, limit, left=None):
    """The listed flips confirmed by the run, the listed rows that it did not strike, and failures with the rows
    expected for the rest. left maps the key of each combination left out of the run to its drawn distance."""
    left = left or {}
    tabled = {row.key() for row in table}
    expected = {row.key(): (row_name(row), pending_reason(row, distances[row.key()], limit))
                for row in flips if row.key() not in tabled}
    result = Comparison([], [], [])
    for key, (name, reason) in expected.items():
        if key not in listed:
            result.failures.append(f"{name} flips and is neither in the specification's table nor pending, "
                                   f"expected row: {name}  {reason}")
        elif listed[key][1] != reason:
            result.failures.append(f"{listed[key][0]} is pending as '{listed[key][1]}', "
                                   f"expected row: {name}  {reason}")
        else:
            result.confirmed.append(f"pending, still open: {name}  {reason}")
    for key, (name, reason) in listed.items():
        if key in expected:
            continue
        if key in tabled:
            result.failures.append(f"{name} is in the specification's table now, so its pending row must go")
            continue
        if key not in left:
            result.failures.append(f"{name} no longer flips, so its pending row must go")
            continue

        # Check only the drawn distance of a combination left out, since its charge stands on the full study
        where = placement(left[key], limit)
        found = REASON.fullmatch(reason)
        if found is None or found.group(1) != where:
            result.failures.append(f"{name} is pending as '{reason}', and on this layout its reason must end "
                                   f"'{where}', so the full study must run again to give the row")
        else:
            result.unstruck.append(f"pending, not struck: {name} is drawn {left[key]:.3f} um apart, at or beyond "
                                   f"{limit:.3f} um, so this run neither confirms nor refutes it: {reason}")
    return result


def check_pending(cell, flips, spec, gds, cdl, pending, drawn=None, left=None):
    """Compare the flips with the specification's table and the pending list. The drawn distances are measured
    on the layout, or looked up in drawn where the run has measured them already."""
    table = spaced_rows(cell, spec)
    limit = pair_distance(spec)
    listed = read_pending(pending, cell)
    tabled = {row.key() for row in table}
    lacking = [row for row in flips if row.key() not in tabled]
    if drawn is None:
        measured = measure_rows(cell, gds, cdl, lacking)
    else:
        measured = [drawn[row.key()[1]] for row in lacking]
    distances = dict(zip([row.key() for row in lacking], measured))
    return compare_pending(flips, table, listed, distances, limit, left)


# Command

def reason_text(outcome):
    """The reason of a table row: what 1000 fC on both nets flipped."""
    words = outcome.split()
    pairs = [word for word in words if "/" in word]
    flipped = ", ".join(pairs[:-1]) + " and " + pairs[-1] if len(pairs) > 1 else pairs[0]
    return f"1000 fC flips {flipped}" + (" and the outputs" if "output" in words else "")


def table_lines(flips):
    """Rows of the specification's spaced-node table for the flips of a study, the least charge first."""
    lines = []
    for row in sorted(flips, key=lambda row: (row.charge_fc, row.state, row.first, row.second)):
        kinds = [KIND_NAMES[kind] for kind in (row.first_kinds, row.second_kinds)]
        lines.append(f"| {row.cell} | {row.first} | {kinds[0]} | {row.second} | {kinds[1]} | {row.state} | "
                     f"{row.charge_fc:.2f} fC | {reason_text(row.reason)} |")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m colser.upset2")
    parser.add_argument("cell", choices=sorted(upset.FIXTURES))
    parser.add_argument("--netlist", help="the cell's netlist, by default cells/CELL.cdl")
    parser.add_argument("--out", help="the results, by default build/upset2/CELL_tt.csv, or CELL_tt_near.csv")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--gds", help="the drawn layout, which --near and --pending measure")
    parser.add_argument("--cdl", help="the schematic that names the layout's nets, by default cells/CELL.cdl")
    parser.add_argument("--near", action="store_true",
                        help="strike only the combinations drawn closer than the redundant pair distance, and those "
                             "with a net that has no diffusion in the cell")
    parser.add_argument("--pending", help="a pending list whose upset2 rows name the flips that the table lacks")
    parser.add_argument("--spec", default=str(SPEC))
    parser.add_argument("--table", help="print the spaced-node table rows of a committed study, and run nothing")
    options = parser.parse_args(sys.argv[1:] if arguments is None else arguments)
    cell = options.cell
    if options.table:
        try:
            print("\n".join(table_lines(read_study(options.table, cell).flips)))
        except UpsetError as error:
            print(f"upset2: error: {error}", file=sys.stderr)
            return 1
        return 0
    netlist = Path(options.netlist or upset.CELLS / f"{cell}.cdl")
    cdl = Path(options.cdl or upset.CELLS / f"{cell}.cdl")
    started, clock = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)

    def progress(text):
        print(f"upset2 {CORNER}: {text}", file=sys.stderr, flush=True)

    try:
        if options.workers < 1:
            raise UpsetError(f"--workers reads {options.workers}, and the study needs at least one")
        for flag, given in (("--near", options.near), ("--pending", options.pending)):
            if given and not options.gds:
                raise UpsetError(f"{flag} measures the drawn distances, so it needs --gds")
        corner = read_corner()
        form = "_near" if options.near else ""
        out = Path(options.out or RESULTS / f"{cell}_{corner.name}{form}.csv")
        command = f"python -m colser.upset2 {cell} --netlist {shown(netlist)}" + \
                  (" --near" if options.near else "") + (f" --out {shown(out)}" if options.out else "")
        digest = sha256_of(netlist)

        # Run from a folder of the netlist's own, so that the schematic and the extracted study can run together
        folder = RESULTS / f"{cell}_{corner.name}_{netlist.parent.name}{form}"
        setup = study_setup(cell, netlist, folder, options.workers, corner)

        # Measure every combination on the layout before any run, so that a bad layout stops the study early
        drawn, choose, limit = None, None, None
        if options.near:
            limit = pair_distance(options.spec)
            drawn = drawn_distances(cell, setup.nets, setup.kinds, options.gds, cdl)
            choose = functools.partial(near_cases, kinds=setup.kinds, distances=drawn, limit=limit)
        searches, left = study(setup, progress, choose)
        if sha256_of(netlist) != digest:
            raise UpsetError(f"the netlist {netlist} changed during the run")
        table = study_rows(corner.name, searches, setup.kinds)
        write_study(out, table, command, shown(netlist), digest)
    except (UpsetError, SpecError, ReportError) as error:
        print(f"upset2: error: {error}", file=sys.stderr)
        return 1

    # Print every flip, the cases left out, the least charge and the effort
    flips = [spaced(cell, row) for row in table if row["flip"] == "yes"]
    for row in flips:
        print(f"upset2 {corner.name}: flip of {row.label()} at {row.charge_fc:.2f} fC, 1000 fC: {row.reason}")
    if options.near:
        found = nearest(left)
        beyond = ""
        if found is not None:
            beyond = f", the nearest {found[1]:.3f} um ({case_row(cell, found[0], setup.kinds).label()})"
        print(f"upset2 {corner.name}: struck {len(table)} of {len(table) + len(left)} cases, {len(left)} drawn at "
              f"or beyond {limit:.3f} um left out{beyond}")
    found = least(flips)
    summary = f"least {found.charge_fc:.2f} fC on {found.label()}" if found else "none flips at 1000 fC"
    print(f"upset2 {corner.name}: {len(table)} cases, {len(flips)} flip, {summary}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime - clock.ru_utime - clock.ru_stime
    print(f"upset2 {corner.name}: {setup.transients} transient runs in {setup.processes} ngspice processes, "
          f"{time.monotonic() - started:.1f} s wall, {cpu / 60:.2f} CPU minutes, results in {shown(out)}")
    if not options.pending:
        return 0

    # Hold the flips that the table lacks against the pending list
    try:
        left_keys = {case_key(case, setup.kinds): value for case, value in left.items()}
        result = check_pending(cell, flips, options.spec, options.gds, cdl, options.pending, drawn, left_keys)
    except (UpsetError, SpecError, ReportError) as error:
        print(f"upset2: error: {error}", file=sys.stderr)
        return 1
    for line in result.confirmed + result.unstruck:
        print(f"upset2 {corner.name}: {line}")
    for line in result.failures:
        print(f"upset2: error: {line}", file=sys.stderr)
    print(f"upset2 {corner.name}: {len(result.confirmed)} pending flips still open, {len(result.unstruck)} pending "
          f"rows not struck in this run, {len(result.failures)} rows wrong")
    return 1 if result.failures else 0


if __name__ == "__main__":
    sys.exit(main())
