"""Cell generator."""

import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from colser.netlist import NetlistError, read_cdl
from colser.spec import SPEC, SpecError, pair_distance
from .cellinput import InputError, read_input
from .draw import assemble, write_gds
from .fold import FoldError
from .lef import LefError, write_lef
from .order import ORDERS_ROUTED, ROUTES_COMPARED, OrderError, candidates
from .place import Apart, Builder, PlaceError, Spacing, centre, compact, outline_width
from .report import ReportError, cell_rows, pair_line, report
from .route import RouteError, Router
from .template import Rows

ROOT = Path(__file__).resolve().parents[2]
ERRORS = (InputError, NetlistError, FoldError, OrderError, RouteError, PlaceError, ReportError, LefError,
          SpecError)


def heights(options):
    """Track counts to try, least first: a row cell has 9, a block up to the height its input allows."""
    if options["kind"] == "row":
        return [options["tracks"]]
    return list(range(9, options["tracks"] + 1))


def layout(cell, cells=ROOT / "cells", spec=SPEC):
    """Everything up to the drawing, in memory.

    At the least height where an order routes, the counted orders are routed in the order of their
    estimated width, at most ORDERS_ROUTED of them, and the narrowest of the first ROUTES_COMPARED
    that route is drawn.
    """
    circuit = read_cdl(cells / f"{cell}.cdl", cell)
    options = read_input(cells / f"{cell}.toml", cell, circuit)
    apart = Apart(cell_rows(cell, options, spec), pair_distance(spec))
    signals = [p for p in circuit.ports if p not in ("VDD", "VSS")]
    tried = []
    for tracks in heights(options):
        rows = Rows(tracks)
        fixed = {}
        for port, index in options["pins"].items():
            if not 0 <= index < len(rows.trunks):
                raise InputError(f"pin {port} asks for track {index}, and the cell has {len(rows.trunks)}")
            fixed[port] = rows.trunks[index]
        passed, failures, counted = candidates(circuit, options["pairs"], rows, apart)
        found, routed, refused = [], 0, []
        for guess, number, sequence, cuts in passed[:ORDERS_ROUTED]:
            if len(found) == ROUTES_COMPARED:
                break
            routed += 1
            try:
                plan = Router(sequence, rows, signals, fixed).route()
                features = Builder(sequence, plan, rows).features()
                right = compact(features, Spacing(apart))
                width = outline_width(right)
                centre(features, right, width)
                drawing = assemble(cell, features, plan, rows, width, signals, sequence)
            except (RouteError, PlaceError) as error:
                refused.append(error)
                continue
            found.append((width, number, sequence, cuts, plan, features, drawing))
        search = {"tracks": tracks, "orders_counted": counted, "counts_passed": len(passed), "orders_routed": routed,
                  "routes_found": len(found), "widths_routed": [item[0] for item in found]}
        tried.append(search)
        if found:
            break
        last_failures, last_refused = failures, refused
    if not found:
        # Give the search figures of every height, the first count failure and the first route failure
        figures = "; ".join(f"{item['tracks']} tracks: {item['orders_counted']} orders counted, "
                            f"{item['counts_passed']} passed the count, {item['orders_routed']} routed"
                            for item in tried)
        causes = []
        if last_failures:
            causes.append(f"first count failure: {last_failures[0]}")
        if last_refused:
            causes.append(f"first route failure: {last_refused[0]}")
        error = (last_refused or last_failures or [OrderError("no order")])[0]
        raise type(error)(f"no order routes ({figures}); {'; '.join(causes)}")
    width, _, sequence, cuts, plan, features, drawing = min(found, key=lambda item: item[:2])
    search["heights"] = tried[:-1]
    return {"circuit": circuit, "cdl": cells / f"{cell}.cdl", "options": options, "rows": rows,
            "fingers": sequence.fingers, "sequence": sequence, "cuts": cuts, "plan": plan, "drawing": drawing,
            "search": search, "apart": apart, "features": features}


def generate(cell, build=ROOT / "build", cells=ROOT / "cells", spec=SPEC):
    """Draw, report and abstract a cell, and put its outputs in place only when every stage passes."""
    parts = {"gds": f"gds/{cell}.gds", "lef": f"lef/{cell}.lef", "report": f"report/{cell}.json"}
    outputs = {kind: build / part for kind, part in parts.items()}
    rejected = {kind: build / "rejected" / part for kind, part in parts.items()}
    for path in [*outputs.values(), *rejected.values()]:
        path.unlink(missing_ok=True)
    for path in rejected.values():
        path.parent.mkdir(parents=True, exist_ok=True)

    # Stop before drawing when the netlist, fold, order, count or route fails
    print(f"{cell}: reading, folding, ordering and routing")
    made = layout(cell, cells, spec)
    drawing = made["drawing"]
    print(f"{cell}: {drawing.width:.2f} x {drawing.height:.2f} um, cuts up to {max(made['cuts'])} nets")

    # Draw and judge under build/rejected, which no later step reads
    write_gds(drawing, rejected["gds"])
    result = report(cell, rejected["gds"], made, spec)
    rejected["report"].write_text(json.dumps(result, indent=2) + "\n")
    kinds = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
    directions = {port: kinds[kind] for port, kind in made["circuit"].directions.items()}
    write_lef(drawing, made["options"], rejected["lef"], directions, made["circuit"].ports)
    for pair in result["pairs"]:
        print(pair_line(cell, pair))
    if not result["ok"]:
        raise ReportError(f"{cell}: {'; '.join(result['problems'])}; the drawing is kept in {build / 'rejected'}")

    # Move the outputs into place
    for kind, path in outputs.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        rejected[kind].replace(path)
        print(f"{cell}: wrote {path}")
    return result


def listed_misses(path):
    """Generator misses on the pending list: rows 'generate:CELL' whose reason is the cell's error."""
    misses = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.startswith("generate:"):
            continue
        key, _, reason = line.partition(" ")
        cell, reason = key.split(":", 1)[1], reason.strip()
        if not cell or not reason:
            raise ValueError(f"{path}, line {number}: a generate row needs a cell and the error it stops with")
        misses[cell] = reason
    return misses


def attempt(cell, build, cells, spec):
    """Generate one cell, and return its error as text, or None."""
    try:
        generate(cell, build, cells, spec)
    except ERRORS as error:
        return str(error)
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m colser.generate")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--cells-dir", default=str(ROOT / "cells"))
    parser.add_argument("--spec", default=str(SPEC))
    parser.add_argument("--misses", help="a pending list whose generate:CELL rows name the errors expected")
    parser.add_argument("--jobs", type=int, default=1, help="cells generated at once, each in its own process")
    args = parser.parse_args(argv)
    try:
        misses = listed_misses(args.misses) if args.misses else {}
        if args.jobs < 1:
            raise ValueError(f"--jobs reads {args.jobs}, and at least one is needed")
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Generate the cells, several at once where asked
    places = (Path(args.build), Path(args.cells_dir), Path(args.spec))
    if args.jobs == 1 or len(args.cells) == 1:
        errors = [attempt(cell, *places) for cell in args.cells]
    else:
        with ProcessPoolExecutor(max_workers=min(args.jobs, len(args.cells))) as pool:
            errors = list(pool.map(attempt, args.cells, *[[place] * len(args.cells) for place in places]))

    # Hold each result against the pending list
    failed = 0
    for cell, error in zip(args.cells, errors):
        if error is not None:
            if misses.get(cell) == error:
                print(f"{cell}: listed miss, still open: {error}")
                continue
            print(f"{cell}: error: {error}", file=sys.stderr)
            if cell in misses:
                print(f"{cell}: error: the pending list expects another error: {misses[cell]}", file=sys.stderr)
            failed += 1
            continue
        if cell in misses:
            print(f"{cell}: error: passes, so its generate row on the pending list must go", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


def report_main(argv=None):
    """Report an existing drawing of a cell without drawing it again."""
    parser = argparse.ArgumentParser(prog="python -m colser.report")
    parser.add_argument("cell")
    parser.add_argument("--gds", help="default: build/gds/CELL.gds")
    parser.add_argument("--cells-dir", default=str(ROOT / "cells"))
    parser.add_argument("--spec", default=str(SPEC))
    args = parser.parse_args(argv)
    gds = Path(args.gds or ROOT / "build" / "gds" / f"{args.cell}.gds")
    try:
        if not gds.exists():
            raise ReportError(f"{gds} does not exist; run python -m colser.generate {args.cell}")
        result = report(args.cell, gds, layout(args.cell, Path(args.cells_dir), Path(args.spec)), Path(args.spec))
    except ERRORS as error:
        print(f"{args.cell}: error: {error}", file=sys.stderr)
        return 1
    print(json.dumps(result, indent=2))
    for pair in result["pairs"]:
        print(pair_line(args.cell, pair))
    for problem in result["problems"]:
        print(f"{args.cell}: error: {problem}", file=sys.stderr)
    return 0 if result["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
