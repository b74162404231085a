"""Cell datasheets"""

import argparse
import csv
import json
import os
import sys
from pathlib import Path

from colser import strikes
from colser.libread import LibertyReadError, read, table_value
from colser.views.liberty import LibertyError, lef_area
from colser.logic import LogicError, read_logic
from colser.netlist import NetlistError, read_cdl

# Table point of the quoted delays, ns and pF
SLEW = 0.1
LOAD = 0.005

KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
KIT_CELLS = {"gate": ("sg13g2_inv_1", "sg13g2_einvn_2"), "latch": ("sg13g2_dlhq_1",), "flop": ("sg13g2_dfrbp_1",)}

# Clock pin and output of the kit cell that a storage cell's clock-to-output is quoted beside
KIT_CLOCKED = {"sg13g2_dlhq_1": ("GATE", "Q"), "sg13g2_dfrbp_1": ("CLK", "Q")}

# Rows of the specification that a cell's own bench gives
SPEC_ROWS = {"hzinv_1": ("hzinv_hold",), "hzlat_1": ("hzlat_flips", "hzlat_rect_flips"),
             "hzdff_1": ("hzdff_flips", "hzdff_rect_flips", "hzdff_stopped")}

DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}
SUPPLY_DIRECTIONS = {"VDD": "supply", "VSS": "ground"}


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


def port_rows(cell_name, logic, logic_path, cdl_path):
    """(port, direction, function) for each port of the CDL subcircuit, in its order."""
    circuit = read_cdl(cdl_path, cell_name)
    if logic.ports is None:
        raise DatasheetError(f"{logic_path} has no [ports] table to describe the ports")
    extra = [port for port in circuit.ports if port not in logic.ports]
    if extra:
        raise DatasheetError(f"{cdl_path} has the ports {', '.join(extra)}, which {logic_path} does not describe")
    absent = [port for port in logic.ports if port not in circuit.ports]
    if absent:
        raise DatasheetError(f"{logic_path} describes the ports {', '.join(absent)}, which {cdl_path} lacks")
    outputs = {output.name: output for output in logic.outputs}
    found = []
    for port in circuit.ports:
        code = circuit.directions.get(port)
        if code is None:
            raise DatasheetError(f"{cdl_path} gives no direction for {port}")
        wanted = "I" if port in logic.inputs else "O" if port in outputs else code
        if code != wanted:
            raise DatasheetError(f"{cdl_path} gives {port} the direction {code}, but {logic_path} makes it "
                                 f"{DIRECTIONS[wanted]}")
        function = logic.ports[port]
        if port in outputs:
            output = outputs[port]
            logic_text = f"function `{output.function.text}`"
            if output.three_state is not None:
                logic_text += f", high impedance while `{output.three_state.text}`"
            function += f" ({logic_text})"
        found.append((port, SUPPLY_DIRECTIONS.get(port, DIRECTIONS[code]), function))
    return found


def upset_rows(cell_name, folder, corners):
    """(net, least charge per corner, rectangular flips per corner) of every struck net, with the files read."""
    states = strikes.STATES[cell_name]
    paths = [Path(folder) / f"{cell_name}_{corner}.csv" for corner in corners]
    results = {}
    for corner, path in zip(corners, paths):
        results[corner] = {}
        for result in strikes.read_results(path, corner, states):
            results[corner].setdefault(result.node, []).append(result)
    nets = list(results[corners[0]])
    for corner in corners[1:]:
        for first, second in ((corners[0], corner), (corner, corners[0])):
            missing = [net for net in results[first] if net not in results[second]]
            if missing:
                raise DatasheetError(f"{cell_name}: {', '.join(missing)} struck at {first} but not at {second}")

    # Take the least charge and the rectangular flips of each net over its states and pushes
    table = []
    for net in nets:
        charges, rects = [], []
        for corner in corners:
            struck = results[corner][net]
            flipped = [result.charge for result in struck if result.charge is not None]
            charges.append(min(flipped) if flipped else None)
            hit = {(result.state, duration) for result in struck for duration in strikes.RECT_PS
                   if result.rects[duration].flip}
            rects.append({duration: [state for state in states if (state, duration) in hit]
                          for duration in strikes.RECT_PS})
        table.append((net, charges, rects))
    return table, paths


def charge_text(charge):
    return f"> {strikes.TOP_FC:g} fC" if charge is None else f"{charge:.2f} fC"


def rect_text(flips):
    parts = [f"{duration} ps ({', '.join(states)})" for duration, states in flips.items() if states]
    return "flipped by " + ", ".join(parts) if parts else "held"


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
    library = kit_library(corner)
    figures = {}
    for name in names:
        cell = library.child("cell", name)
        figures[name] = (float(cell.attributes["area"]), float(cell.attributes["cell_leakage_power"]))
    return figures


def kit_library(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DatasheetError("PDK_ROOT is not set")
    return read(Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIBERTY[corner])


def kit_delay(corner, name, pin, output, edge):
    """A kit cell's delay from PIN to OUTPUT at the quoted point, in ns."""
    found = [delay for related, _, _, kind, delay in arcs(kit_library(corner).child("cell", name), output)
             if related == pin and kind == edge]
    if not found:
        raise DatasheetError(f"the kit's {name} has no {edge} arc from {pin} to {output}")
    return max(found)


def write(cell_name, libraries, values_path, report_path, lef_path, logic_path, cdl_path, upset_folder):
    logic = read_logic(logic_path, cell_name)
    ports = port_rows(cell_name, logic, logic_path, cdl_path)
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
    kit_cells = KIT_CELLS["gate" if logic.latch is None else logic.latch.kind]

    lines = [f"# {cell_name}", "",
             f"This datasheet is written by `python -m colser.datasheet {cell_name}` from the files named under each table.",
             "Delays are quoted at an input slew of 0.1 ns and a load of 5 fF.", ""]

    # Ports
    lines += ["## Ports", "", "| Port | Direction | Function |", "|---|---|---|"]
    lines += [f"| {port} | {direction} | {function} |" for port, direction, function in ports]
    lines.append("")
    if logic.latch is not None:
        holder = "latch" if logic.latch.kind == "latch" else "flip-flop"
        lines += [f"In the functions, {logic.latch.state[0]} is the value that the {holder} holds.", ""]
    lines += [f"Source: `{Path(cdl_path).as_posix()}` for the ports and their directions, "
              f"and `{Path(logic_path).as_posix()}` for the functions.", ""]

    # Size
    lines += ["## Size", "", "| Figure | Value |", "|---|---|",
              f"| Width x height | {report['width_um']:.2f} um x {report['height_um']:.2f} um |",
              f"| Area | {area:.2f} um2 |"]
    measured = [pair for pair in report["pairs"] if pair["distance_um"] is not None]
    if measured:
        least = min(measured, key=lambda pair: pair["distance_um"])
        lines.append(f"| Least spaced-node distance | {least['distance_um']:.3f} um, {least['label']} |")
        lines.append(f"| Spaced-node rows measured | {len(measured)} |")
    unmeasured = len(report["pairs"]) - len(measured)
    if unmeasured:
        lines.append(f"| Spaced-node rows with a node that has no diffusion in the cell | {unmeasured} |")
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
    clocked = [name for name in kit_cells if name in KIT_CLOCKED]
    for name in clocked:
        pin, output = KIT_CLOCKED[name]
        for edge in ("rise", "fall"):
            shown = [f"{kit_delay(corner, name, pin, output, edge) * 1000:.1f}" if corner in KIT_LIBERTY else ""
                     for corner in corners]
            lines.append(f"| Kit {name} {pin} | {output} | rising edge | | {edge} | " + " | ".join(shown) + " |")
    source = "Source: the Liberty files above"
    if clocked:
        source += ", and the kit's sg13g2_stdcell Liberty files for " + ", ".join(clocked)
    lines += ["", source + ".", ""]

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

    # Critical charge
    lines += ["## Critical charge", ""]
    if cell_name in strikes.STATES:
        table, paths = upset_rows(cell_name, upset_folder, corners)
        durations = ", ".join(str(duration) for duration in strikes.RECT_PS[:-1]) + f" and {strikes.RECT_PS[-1]} ps"
        lines += [f"Each net is struck in each stored state by a double-exponential current of "
                  f"{strikes.RISE * 1e12:g} ps rise and {strikes.FALL * 1e12:g} ps fall time, and by rectangular "
                  f"currents of {strikes.RECT_AMPS * 1e3:g} mA that last {durations}. Every net is pushed toward the "
                  "rail opposite its level. A net with only N diffusion is also pulled low in the states where it is "
                  "low, and a net with only P diffusion is also pulled high where it is high. The critical charge of a "
                  "net is the least charge that flipped the cell in any stored state and push. It reads "
                  f"> {strikes.TOP_FC:g} fC where no hit up to {strikes.TOP_FC:g} fC flipped the cell.", "",
                  "| Net | " + " | ".join(f"Critical charge, {corner}" for corner in corners) + " | "
                  + " | ".join(f"Rectangular hits, {corner}" for corner in corners) + " |",
                  "|---|" + "---|" * (2 * len(corners))]
        for net, charges, rects in table:
            lines.append(f"| {net} | " + " | ".join(charge_text(charge) for charge in charges) + " | "
                         + " | ".join(rect_text(flips) for flips in rects) + " |")
        lines += ["", "Source: " + " and ".join(f"`{path.as_posix()}`" for path in paths)
                  + f", written by `python -m colser.upset {cell_name}` under `signoff run signoff/colser.toml`, "
                  "on the extracted netlist.", ""]
    else:
        lines += [f"No upset bench strikes {cell_name}.", ""]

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
    parser.add_argument("--upset", default="build/upset")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--out", default="build/datasheets")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.out)
    for cell in arguments.cells:
        libraries = {corner: Path(arguments.lib) / f"colser_{corner}.lib" for corner in ("tt", "ss")}
        try:
            text = write(cell, libraries, arguments.values, Path(arguments.report) / f"{cell}.json",
                         Path(arguments.lef) / f"{cell}.lef", Path(arguments.cells_dir) / f"{cell}.logic.toml",
                         Path(arguments.cells_dir) / f"{cell}.cdl", arguments.upset)
        except (DatasheetError, LibertyReadError, LibertyError, LogicError, NetlistError,
                strikes.StrikesError) as error:
            print(f"datasheet: {error}", file=sys.stderr)
            return 1
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{cell}.md"
        path.write_text(text)
        print(f"datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
