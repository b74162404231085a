"""Cell generator."""

import argparse
import json
import sys
from pathlib import Path

from .cellinput import InputError, read_input
from .draw import assemble, write_gds
from .fold import FoldError, fold
from .lef import LefError, write_lef
from .netlist import NetlistError, read_cdl
from .order import OrderError, count_cuts, order
from .place import Builder, PlaceError, Spacing, centre, compact, outline_width
from .report import ReportError, report
from .route import RouteError, Router
from .spec import SPEC, SpecError
from .template import Rows

ROOT = Path(__file__).resolve().parent.parent
ERRORS = (InputError, NetlistError, FoldError, OrderError, RouteError, PlaceError, ReportError, LefError,
          SpecError)


def layout(cell, cells=ROOT / "cells"):
    """Everything up to the drawing, in memory."""
    circuit = read_cdl(cells / f"{cell}.cdl", cell)
    options = read_input(cells / f"{cell}.toml", cell, circuit)
    rows = Rows(options["tracks"])
    fingers = fold(circuit.devices, rows)
    sequence = order(fingers, circuit, options["pairs"])
    band = [track for track in rows.trunks if rows.gate_low <= track <= rows.gate_high]
    cuts = count_cuts(sequence, len(rows.trunks) + len(rows.gate_rows), len(band) + len(rows.gate_rows))
    fixed = {}
    for port, index in options["pins"].items():
        if not 0 <= index < len(rows.trunks):
            raise InputError(f"pin {port} asks for track {index}, and the cell has {len(rows.trunks)}")
        fixed[port] = rows.trunks[index]
    signals = [p for p in circuit.ports if p not in ("VDD", "VSS")]
    plan = Router(sequence, rows, signals, fixed).route()
    builder = Builder(sequence, plan, rows)
    features = builder.features()
    right = compact(features, Spacing(options["pair_gap"], builder.paired))
    width = outline_width(right)
    centre(features, right, width)
    drawing = assemble(cell, features, plan, rows, width, signals)
    return {"circuit": circuit, "cdl": cells / f"{cell}.cdl", "options": options, "rows": rows, "fingers": fingers, "sequence": sequence,
            "cuts": cuts, "plan": plan, "drawing": drawing}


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
    made = layout(cell, cells)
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
        verdict = "ok" if pair["ok"] else "BELOW THE LIMIT"
        print(f"{cell}: pair {pair['nets'][0]}/{pair['nets'][1]} {pair['distance_um']:.3f} um "
              f"(limit {pair['limit_um']:.3f} um) {verdict}")
    if not result["ok"]:
        raise ReportError(f"{cell}: {'; '.join(result['problems'])}; the drawing is kept in {build / 'rejected'}")

    # Move the outputs into place
    for kind, path in outputs.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        rejected[kind].replace(path)
        print(f"{cell}: wrote {path}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m colser.generate")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--cells-dir", default=str(ROOT / "cells"))
    parser.add_argument("--spec", default=str(SPEC))
    args = parser.parse_args(argv)
    failed = 0
    for cell in args.cells:
        try:
            generate(cell, Path(args.build), Path(args.cells_dir), Path(args.spec))
        except ERRORS as error:
            print(f"{cell}: error: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
