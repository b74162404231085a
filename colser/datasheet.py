"""Cell datasheets"""

import argparse
import csv
import json
import os
import sys
from pathlib import Path

from colser.libread import LibertyReadError, read, table_value
from colser.liberty import LibertyError, lef_area
from colser.logic import LogicError, read_logic

# Table point of the quoted delays, ns and pF
SLEW = 0.1
LOAD = 0.005

KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
KIT_CELLS = {"gate": ("sg13g2_inv_1", "sg13g2_einvn_2"), "latch": ("sg13g2_dlhq_1",)}

# Rows of the specification that a cell's own bench gives
SPEC_ROWS = {"hzinv_1": ("hzinv_hold",), "hzlat_1": ("hzlat_flips", "hzlat_rect_flips")}


class DatasheetError(Exception):
    pass


def figure(value, unit=""):
    return f"{value:.3g}{' ' + unit if unit else ''}"


def read_values(path, cell_rows):
    """Worst value per row and corner from a signoff run's values.csv."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}")
    found = {}
    for row in rows:
        if set(row) != {"row", "where", "value", "unit", "netlist"}:
            raise DatasheetError(f"{path}: unexpected columns {sorted(row)}")
        if row["row"] not in cell_rows:
            continue
        try:
            value = float(row["value"])
        except ValueError:
            raise DatasheetError(f"{path}: row {row['row']} has the value '{row['value']}'")
        corner = row["where"].split()[0] if row["where"] else ""
        key = (row["row"], corner)
        found[key] = (max(found[key][0], value), row["unit"], row["netlist"]) if key in found else (value, row["unit"], row["netlist"])
    for name in cell_rows:
        if not any(key[0] == name for key in found):
            raise DatasheetError(f"{path} holds no value for the row {name}")
    return found


def leakage_states(cell):
    states = {entry.attributes["when"]: float(entry.attributes["value"]) for entry in cell.children("leakage_power")}
    if not states or "cell_leakage_power" not in cell.attributes:
        raise DatasheetError(f"{cell.name} has no leakage")
    return float(cell.attributes["cell_leakage_power"]), states


def arcs(cell, output):
    found = []
    for timing in cell.child("pin", output).children("timing"):
        attributes = timing.attributes
        for table in timing.groups:
            if table.kind in ("cell_rise", "cell_fall"):
                load = LOAD if "index_2" in table.complex else None
                found.append((attributes["related_pin"], attributes.get("timing_type", "combinational"),
                              attributes.get("when", ""), table.kind[5:], table_value(table, SLEW, load)))
    return found


def constraints(cell, pin):
    """(related pin, kind, data edge, ns) of each setup and hold table of a pin, at SLEW on both pins."""
    found = []
    for timing in cell.child("pin", pin).children("timing"):
        attributes = timing.attributes
        if not attributes.get("timing_type", "").startswith(("setup_", "hold_")):
            continue
        for table in timing.groups:
            if table.kind in ("rise_constraint", "fall_constraint"):
                edge = table.kind.split("_")[0]
                found.append((attributes["related_pin"], attributes["timing_type"], edge, table_value(table, SLEW, SLEW)))
    return found


def kit_figures(corner, names):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DatasheetError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIBERTY[corner]
    library = read(path)
    figures = {}
    for name in names:
        cell = library.child("cell", name)
        figures[name] = (float(cell.attributes["area"]), float(cell.attributes["cell_leakage_power"]))
    return figures


def write(cell_name, libraries, values_path, report_path, lef_path, logic_path):
    logic = read_logic(logic_path, cell_name)
    area = lef_area(lef_path, cell_name)
    try:
        report = json.loads(Path(report_path).read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"cannot read the layout report {report_path}: {error}")
    if "width_um" not in report or "height_um" not in report or "pairs" not in report:
        raise DatasheetError(f"{report_path} lacks the size or the pairs")
    cells = {corner: read(path).child("cell", cell_name) for corner, path in libraries.items()}
    corners = list(cells)
    rows = list(SPEC_ROWS.get(cell_name, ()))
    values = read_values(values_path, rows) if rows else {}
    outputs = [output.name for output in logic.outputs]
    kit_cells = KIT_CELLS["latch" if logic.latch is not None else "gate"]

    lines = [f"# {cell_name}", "",
             f"This datasheet is written by `python -m colser.datasheet {cell_name}` from the files named under each table.",
             "Delays are quoted at an input slew of 0.1 ns and a load of 5 fF.", ""]

    # Size
    lines += ["## Size", "", "| Figure | Value |", "|---|---|",
              f"| Width x height | {report['width_um']:.2f} um x {report['height_um']:.2f} um |",
              f"| Area | {area:.2f} um2 |"]
    for pair in report["pairs"]:
        lines.append(f"| Distance {pair['nets'][0]} to {pair['nets'][1]} | {pair['distance_um']:.3f} um |")
    lines += ["", f"Source: `{Path(lef_path).as_posix()}` and `{Path(report_path).as_posix()}`, written by "
              f"`python -m colser.generate {cell_name}`.", ""]

    # Pins
    lines += ["## Pin capacitance", "", "| Pin | " + " | ".join(f"{corner} (fF)" for corner in corners) + " |",
              "|---|" + "---|" * len(corners)]
    for pin in logic.inputs + outputs:
        found = []
        for corner in corners:
            attributes = cells[corner].child("pin", pin).attributes
            if "capacitance" not in attributes:
                found.append("")
                continue
            found.append(figure(float(attributes["capacitance"]) * 1000))
        if pin in outputs and not any(found):
            continue
        note = " (driver off)" if pin in outputs else ""
        lines.append(f"| {pin}{note} | " + " | ".join(found) + " |")
    lines += ["", "Source: " + " and ".join(f"`{Path(path).as_posix()}`" for path in libraries.values())
              + f", written by `python -m colser.characterise {cell_name}`.", ""]

    # Delays
    lines += ["## Delays", "", "| From | To | Kind | When | Edge | " + " | ".join(f"{corner} (ps)" for corner in corners) + " |",
              "|---|---|---|---|---|" + "---|" * len(corners)]
    for output in outputs:
        per_corner = {corner: arcs(cells[corner], output) for corner in corners}
        for index, (pin, kind, when, edge, _) in enumerate(per_corner[corners[0]]):
            shown = []
            for corner in corners:
                other = per_corner[corner][index]
                if other[:4] != (pin, kind, when, edge):
                    raise DatasheetError(f"{cell_name}: the arcs of {output} differ between corners")
                shown.append(f"{other[4] * 1000:.1f}")
            edge_text = {"rise": "rise", "fall": "fall"}[edge]
            if kind == "three_state_disable":
                edge_text = "0 to Z" if edge == "rise" else "1 to Z"
            lines.append(f"| {pin} | {output} | {kind.replace('_', ' ')} | {when} | {edge_text} | " + " | ".join(shown) + " |")
    lines += ["", "Source: the Liberty files above.", ""]

    # Setup and hold
    timed = [pin for pin in logic.inputs if constraints(cells[corners[0]], pin)]
    if timed:
        lines += ["## Setup and hold", "", "Both the data and the clock pin have a slew of 0.1 ns.", "",
                  "| Pin | Against | Kind | Data edge | " + " | ".join(f"{corner} (ps)" for corner in corners) + " |",
                  "|---|---|---|---|" + "---|" * len(corners)]
        for pin in timed:
            per_corner = {corner: constraints(cells[corner], pin) for corner in corners}
            for index, (related, kind, edge, _) in enumerate(per_corner[corners[0]]):
                shown = []
                for corner in corners:
                    other = per_corner[corner][index] if index < len(per_corner[corner]) else None
                    if other is None or other[:3] != (related, kind, edge):
                        raise DatasheetError(f"{cell_name}: the setup and hold tables of {pin} differ between corners")
                    shown.append(f"{other[3] * 1000:.1f}")
                lines.append(f"| {pin} | {related} | {kind.replace('_', ' ')} | {edge} | " + " | ".join(shown) + " |")
        lines += ["", "Source: the Liberty files above.", ""]

    # Leakage
    kit = {corner: kit_figures(corner, kit_cells) for corner in corners if corner in KIT_LIBERTY}
    lines += ["## Leakage", "", "| State | " + " | ".join(f"{corner} (pW)" for corner in corners) + " |",
              "|---|" + "---|" * len(corners)]
    per_corner = {corner: leakage_states(cells[corner]) for corner in corners}
    for state in per_corner[corners[0]][1]:
        lines.append(f"| {state} | " + " | ".join(figure(per_corner[corner][1][state]) for corner in corners) + " |")
    lines.append(f"| Mean | " + " | ".join(figure(per_corner[corner][0]) for corner in corners) + " |")
    for name in kit_cells:
        lines.append(f"| Kit {name}, mean | " + " | ".join(figure(kit[corner][name][1]) if corner in kit else ""
                                                            for corner in corners) + " |")
    lines += ["", "Source: the Liberty files above, and the kit's sg13g2_stdcell Liberty files "
              + " and ".join(KIT_LIBERTY[corner] for corner in corners if corner in KIT_LIBERTY)
              + f" for its cells (areas {', '.join(f'{name} {kit[corners[0]][name][0]:.2f} um2' for name in kit_cells)}).", ""]

    # Specification rows
    if rows:
        lines += ["## Specification rows", "", "| Row | " + " | ".join(corners) + " | Unit |", "|---|" + "---|" * (len(corners) + 1)]
        for row in rows:
            shown, unit = [], ""
            for corner in corners:
                if (row, corner) in values:
                    value, unit, _ = values[(row, corner)]
                    shown.append(figure(value))
                else:
                    shown.append("not run")
            lines.append(f"| {row} | " + " | ".join(shown) + f" | {unit} |")
        lines += ["", f"Source: `{Path(values_path).as_posix()}`, written by `signoff run signoff/colser.toml`, "
                  "on the extracted netlist.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m colser.datasheet")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", default="lib")
    parser.add_argument("--values", default="build/signoff/colser/spec/values.csv")
    parser.add_argument("--report", default="build/report")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--out", default="build/datasheets")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.out)
    for cell in arguments.cells:
        libraries = {corner: Path(arguments.lib) / f"colser_{corner}.lib" for corner in ("tt", "ss")}
        try:
            text = write(cell, libraries, arguments.values, Path(arguments.report) / f"{cell}.json",
                         Path(arguments.lef) / f"{cell}.lef", Path(arguments.cells_dir) / f"{cell}.logic.toml")
        except (DatasheetError, LibertyReadError, LibertyError, LogicError) as error:
            print(f"datasheet: {error}", file=sys.stderr)
            return 1
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{cell}.md"
        path.write_text(text)
        print(f"datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
