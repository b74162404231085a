"""Verilog models"""

import argparse
import math
import sys
from pathlib import Path

from colser.libread import LibertyReadError, read, table_value
from colser.logic import LogicError, read_logic

# Table point of the specify delays, ns and pF
SPECIFY_SLEW = 0.1
SPECIFY_LOAD = 0.005


class VerilogError(Exception):
    pass


def arc_delays(cell_group, output, pin):
    """Enable and disable delays of one path, from the Liberty tables."""
    found = {}
    for timing in cell_group.child("pin", output).children("timing"):
        if timing.attributes.get("related_pin") != pin:
            continue
        kind = timing.attributes.get("timing_type", "combinational")
        for table in timing.groups:
            if table.kind in ("cell_rise", "cell_fall"):
                edge = table.kind[5:]
                load = SPECIFY_LOAD if "index_2" in table.complex else None
                value = table_value(table, SPECIFY_SLEW, load)
                key = (kind, edge)
                found[key] = max(found.get(key, value), value)
    return found


def constraint_limits(cell_group, pin, related):
    """{(kind, data edge): ns} of a pin's setup and hold against RELATED, from the Liberty tables."""
    found = {}
    for timing in cell_group.child("pin", pin).children("timing"):
        kind = timing.attributes.get("timing_type", "")
        if timing.attributes.get("related_pin") != related or not kind.startswith(("setup_", "hold_")):
            continue
        for table in timing.groups:
            if table.kind in ("rise_constraint", "fall_constraint"):
                value = table_value(table, SPECIFY_SLEW, SPECIFY_SLEW)
                key = (kind, table.kind.split("_")[0])
                found[key] = max(found.get(key, value), value)
    return found


def limit(value):
    """A setup or hold in ns, rounded up so that the Verilog check is never the looser one."""
    return f"{math.ceil(value * 1e4 - 1e-6) / 1e4:.4f}"


def latch_lines(logic):
    latch = logic.latch
    data, enable = ", ".join(latch.data), ", ".join(latch.enable)
    count = len(latch.data)
    closed = " && ".join(f"{pin} !== 1'b0" for pin in latch.enable)
    lines = [f"  reg {latch.state[0]};"]
    if any(latch.state[1] in output.function.names() for output in logic.outputs):
        lines.append(f"  wire {latch.state[1]} = ~{latch.state[0]};")
    lines += ["",
              "  // Copies that disagree leave the HZ stages floating, so the latch keeps its value",
              f"  always @({' or '.join(latch.data + latch.enable)})",
              f"    if ({{{enable}}} === {count}'b{'1' * count})",
              f"      case ({{{data}}})",
              f"        {count}'b{'0' * count}: {latch.state[0]} = 1'b0;",
              f"        {count}'b{'1' * count}: {latch.state[0]} = 1'b1;",
              f"        default: if (^{{{data}}} === 1'bx) {latch.state[0]} = 1'bx;",
              "      endcase",
              f"    else if ({closed} && {{{data}}} !== {{{count}{{{latch.state[0]}}}}})",
              f"      {latch.state[0]} = 1'bx;",
              ""]
    for output in logic.outputs:
        lines.append(f"  assign {output.name} = {output.function.verilog()};")
    return lines


def flop_lines(logic):
    flop = logic.latch
    data, clock = ", ".join(flop.data), ", ".join(flop.enable)
    count = len(flop.data)
    stored, master = flop.state[0], f"{flop.state[0]}_MASTER"
    low, high = f"{count}'b{'0' * count}", f"{count}'b{'1' * count}"
    not_high = " && ".join(f"{pin} !== 1'b1" for pin in flop.enable)
    not_low = " && ".join(f"{pin} !== 1'b0" for pin in flop.enable)
    lines = [f"  reg {stored}, {master};"]
    if any(flop.state[1] in output.function.names() for output in logic.outputs):
        lines.append(f"  wire {flop.state[1]} = ~{stored};")
    lines += ["",
              "  // Master open while both clock copies are low, slave while both are high",
              "  // Copies that disagree leave the HZ stages floating, so each latch keeps its value",
              f"  always @({' or '.join(flop.data + flop.enable)}) begin",
              f"    if ({{{clock}}} === {low})",
              f"      case ({{{data}}})",
              f"        {low}: {master} = 1'b0;",
              f"        {high}: {master} = 1'b1;",
              f"        default: if (^{{{data}}} === 1'bx) {master} = 1'bx;",
              "      endcase",
              f"    else if ({not_high} && {{{data}}} !== {{{count}{{{master}}}}})",
              f"      {master} = 1'bx;",
              f"    if ({{{clock}}} === {high})",
              f"      {stored} = {master};",
              f"    else if ({not_low} && {master} !== {stored})",
              f"      {stored} = 1'bx;",
              "  end",
              ""]
    for output in logic.outputs:
        lines.append(f"  assign {output.name} = {output.function.verilog()};")
    return lines


def storage_paths(logic, cell_group):
    """Paths from every copy of the data and the clock or enable to every output, and the checks of every pair."""
    latch, lines = logic.latch, []
    flop = latch.kind == "flop"
    for index, output in enumerate(logic.outputs):
        own = latch.data[index % len(latch.data)]
        sources = [(pin, "rising_edge") for pin in latch.enable]
        if not flop:
            sources = [(pin, "combinational") for pin in latch.data] + sources
        for pin, kind in sources:
            found = arc_delays(cell_group, output.name, pin)
            if (kind, "rise") not in found or (kind, "fall") not in found:
                raise VerilogError(f"{logic.cell}: no {kind} arc from {pin} to {output.name} in the Liberty file")
            delays = f"({found[(kind, 'rise')]:.4f}, {found[(kind, 'fall')]:.4f})"
            source = pin if kind == "combinational" else f"posedge {pin}"
            target = output.name if kind == "combinational" else f"({output.name} : {own})"
            lines.append(f"    ({source} => {target}) = {delays};")
    timing, word = ("rising", "posedge") if flop else ("falling", "negedge")
    for data in latch.data:
        for enable in latch.enable:
            found = constraint_limits(cell_group, data, enable)
            for edge, data_word in (("rise", "posedge"), ("fall", "negedge")):
                setup, hold = found.get((f"setup_{timing}", edge)), found.get((f"hold_{timing}", edge))
                if setup is None or hold is None:
                    raise VerilogError(f"{logic.cell}: no setup and hold of a {edge} at {data} against {enable} "
                                       "in the Liberty file")
                lines.append(f"    $setuphold({word} {enable}, {data_word} {data}, {limit(setup)}, {limit(hold)});")
    return lines


def delays_text(found, three_state):
    def pick(*keys):
        for key in keys:
            if key in found:
                return found[key]
        raise VerilogError(f"no delay for {keys[0][1]} among {sorted(found)}")

    if not three_state:
        return f"({pick(('combinational', 'rise')):.4f}, {pick(('combinational', 'fall')):.4f})"

    # 0-1, 1-0, 0-z, z-1, 1-z, z-0; the driven edges take the enable delays, as both inputs must move
    rise = pick(("combinational", "rise"), ("three_state_enable", "rise"))
    fall = pick(("combinational", "fall"), ("three_state_enable", "fall"))
    to_z_from_0 = pick(("three_state_disable", "rise"))
    to_z_from_1 = pick(("three_state_disable", "fall"))
    enable_rise = pick(("three_state_enable", "rise"))
    enable_fall = pick(("three_state_enable", "fall"))
    values = (rise, fall, to_z_from_0, enable_rise, to_z_from_1, enable_fall)
    return "(" + ", ".join(f"{value:.4f}" for value in values) + ")"


def module(logic, cell_group, source):
    outputs = [output.name for output in logic.outputs]
    lines = [f"// {logic.cell}, written by colser.verilog from {source}", "`timescale 1ns/1ps", "`celldefine",
             f"module {logic.cell} ({', '.join(outputs + logic.inputs)});", f"  input {', '.join(logic.inputs)};",
             f"  output {', '.join(outputs)};", ""]

    # Function
    if logic.latch is not None and logic.latch.kind == "flop":
        lines += flop_lines(logic)
    elif logic.latch is not None:
        lines += latch_lines(logic)
    else:
        for output in logic.outputs:
            if output.three_state is None:
                lines.append(f"  assign {output.name} = {output.function.verilog()};")
            else:
                lines.append(f"  assign {output.name} = {output.three_state.verilog()} ? 1'bz : {output.function.verilog()};")
    lines.append("")

    # Paths
    lines.append("  specify")
    if logic.latch is not None:
        lines += storage_paths(logic, cell_group)
    else:
        for output in logic.outputs:
            used = output.function.names() + (output.three_state.names() if output.three_state else [])
            for pin in logic.inputs:
                if pin not in used:
                    continue
                found = arc_delays(cell_group, output.name, pin)
                if not found:
                    raise VerilogError(f"{logic.cell}: no arc from {pin} to {output.name} in the Liberty file")
                lines.append(f"    ({pin} => {output.name}) = {delays_text(found, output.three_state is not None)};")
    lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m colser.verilog")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--liberty", default="build/lib/colser_tt.lib")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--out", default="build/verilog")
    arguments = parser.parse_args(argv)

    try:
        library = read(arguments.liberty)
    except LibertyReadError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in arguments.cells:
        try:
            logic = read_logic(Path(arguments.cells_dir) / f"{cell}.logic.toml", cell)
            text = module(logic, library.child("cell", cell), Path(arguments.liberty).name)
        except (LogicError, LibertyReadError, VerilogError) as error:
            print(f"verilog: {error}", file=sys.stderr)
            return 1
        path = folder / f"{cell}.v"
        path.write_text(text)
        print(f"verilog: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
