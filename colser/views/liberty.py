"""Liberty writer"""

import re
from pathlib import Path


class LibertyError(Exception):
    pass


def lef_area(path, cell):
    """Width times height of CELL's MACRO in a LEF file, in um2."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}")
    macro = re.search(rf"MACRO\s+{re.escape(cell)}\b(.*?)END\s+{re.escape(cell)}\b", text, re.S)
    if not macro:
        raise LibertyError(f"{path} has no MACRO {cell}")
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro.group(1))
    if not size:
        raise LibertyError(f"{path}: MACRO {cell} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def number(value):
    return f"{value:.6g}"


def row(values):
    return ", ".join(number(value) for value in values)


class CellData:
    """Measured figures of one cell at one corner."""

    def __init__(self, name, logic, corner, slews, loads):
        self.name, self.logic, self.corner = name, logic, corner
        self.slews, self.loads = tuple(slews), tuple(loads)
        self.edges = {}
        self.disables = {}
        self.input_energy = {}
        self.capacitance = {}
        self.leakage = {}
        self.constraints = {}

    def add_edge(self, change, slew, load, delay, transition, energy):
        key = (change.output.name, change.pin, change.kind, change.when())
        entry = self.edges.setdefault(key, {"senses": set(), "tables": {}})
        # A three-state arc's sense names the input edge that enables, as OpenSTA reads it
        if change.kind in ("combinational", "rising_edge", "falling_edge"):
            entry["senses"].add(change.edge == change.output_edge)
        else:
            entry["senses"].add(change.edge == "rise")
        entry["tables"][(change.output_edge, slew, load)] = (delay, transition, energy)

    def add_disable(self, change, slew, delay, transition):
        key = (change.output.name, change.pin, change.when())
        entry = self.disables.setdefault(key, {"senses": set(), "tables": {}})
        entry["senses"].add(change.edge == "rise")
        entry["tables"][(change.output_edge, slew)] = (delay, transition)

    def add_input_energy(self, pin, edge, side, slew, energy):
        when = "&".join(name if level else f"!{name}" for name, level in side.items())
        self.input_energy.setdefault((pin, when), {})[(edge, slew)] = energy

    def add_capacitance(self, pin, rise, fall):
        self.capacitance.setdefault(pin, []).append((rise, fall))

    def add_leakage(self, vector, power):
        self.leakage[tuple(vector.items())] = power

    def add_constraint(self, pin, related, kind, edge, slew, related_slew, value):
        self.constraints.setdefault((pin, related, kind), {})[(edge, slew, related_slew)] = value

    def constraint_slews(self):
        """The data and the enable slews of the constraint tables, the same in every table."""
        axes = set()
        for tables in self.constraints.values():
            slews = tuple(sorted({key[1] for key in tables}))
            related = tuple(sorted({key[2] for key in tables}))
            axes.add((slews, related))
        if len(axes) != 1:
            raise LibertyError(f"{self.name}: the constraint tables do not share their slews")
        return axes.pop()

    def constraint_table(self, tables, edge):
        slews, related = self.constraint_slews()
        values = []
        for slew in slews:
            line = []
            for other in related:
                if (edge, slew, other) not in tables:
                    raise LibertyError(f"{self.name}: a {edge} constraint lacks slews {slew} and {other}")
                line.append(tables[(edge, slew, other)])
            values.append(line)
        return values

    def pin_capacitance(self, pin):
        found = self.capacitance.get(pin)
        if not found:
            raise LibertyError(f"{self.name}: no capacitance measured at {pin}")
        rise = sum(value for value, _ in found) / len(found)
        fall = sum(value for _, value in found) / len(found)
        return (rise + fall) / 2, rise, fall

    def table(self, tables, edge, column):
        values = []
        for slew in self.slews:
            line = []
            for load in self.loads:
                if (edge, slew, load) not in tables:
                    raise LibertyError(f"{self.name}: a {edge} table lacks slew {slew} and load {load}")
                line.append(tables[(edge, slew, load)][column])
            values.append(line)
        return values


def sense(senses):
    if senses == {True}:
        return "positive_unate"
    if senses == {False}:
        return "negative_unate"
    return "non_unate"


def table_group(kind, template, index_1, index_2, values, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{", f'{pad}  index_1 ("{row(index_1)}");']
    if index_2 is not None:
        lines.append(f'{pad}  index_2 ("{row(index_2)}");')
        body = [f'{pad}    "{row(line)}"' for line in values]
    else:
        body = [f'{pad}    "{row(values)}"']
    lines.append(f"{pad}  values ( \\")
    lines.append(", \\\n".join(body) + " \\")
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")
    return lines


def vector_when(vector):
    return "&".join(name if level else f"!{name}" for name, level in vector)


def cell_group(data, area):
    slews, loads = data.slews, data.loads
    lines = [f"  cell ({data.name}) {{", f"    area : {number(area)};"]

    # Leakage
    if not data.leakage:
        raise LibertyError(f"{data.name}: no leakage measured")
    average = sum(data.leakage.values()) / len(data.leakage)
    lines.append(f"    cell_leakage_power : {number(average)};")
    for vector, power in data.leakage.items():
        lines += ["    leakage_power () {", f"      value : {number(power)};", f'      when : "{vector_when(vector)}";', "    }"]

    # Inputs
    for pin in data.logic.inputs:
        total, rise, fall = data.pin_capacitance(pin)
        lines += [f"    pin ({pin}) {{", "      direction : input;"]
        if data.logic.latch is not None and pin in data.logic.latch.enable:
            lines.append("      clock : true;")
        lines += [f"      capacitance : {number(total)};", f"      rise_capacitance : {number(rise)};",
                  f"      fall_capacitance : {number(fall)};", f"      max_transition : {number(slews[-1])};"]
        for (owner, related, kind), tables in sorted(data.constraints.items()):
            if owner != pin:
                continue
            lines += ["      timing () {", f'        related_pin : "{related}";', f"        timing_type : {kind};"]
            constrained, others = data.constraint_slews()
            for edge in ("rise", "fall"):
                if any(key[0] == edge for key in tables):
                    lines += table_group(f"{edge}_constraint", "constraint_table", constrained, others,
                                         data.constraint_table(tables, edge), 8)
            lines.append("      }")
        for (owner, when), energies in sorted(data.input_energy.items()):
            if owner != pin:
                continue
            lines += ["      internal_power () {"]
            if when:
                lines.append(f'        when : "{when}";')
            for edge in ("rise", "fall"):
                if any(key[0] == edge for key in energies):
                    values = [energies[(edge, slew)] for slew in slews]
                    lines += table_group(f"{edge}_power", "energy_slew", slews, None, values, 8)
            lines.append("      }")
        lines.append("    }")

    # Outputs
    for output in data.logic.outputs:
        lines += [f"    pin ({output.name}) {{", "      direction : output;", f'      function : "{output.function.text}";']
        if output.three_state is not None:
            total, _, _ = data.pin_capacitance(output.name)
            lines += [f'      three_state : "{output.three_state.text}";', f"      capacitance : {number(total)};"]
        lines.append(f"      max_capacitance : {number(loads[-1])};")
        arcs = sorted(key for key in data.edges if key[0] == output.name)
        if not arcs:
            raise LibertyError(f"{data.name}: {output.name} has no measured arc")
        for key in arcs:
            _, pin, kind, when = key
            entry = data.edges[key]
            lines += ["      timing () {", f'        related_pin : "{pin}";', f"        timing_type : {kind};",
                      f"        timing_sense : {sense(entry['senses'])};"]
            if when:
                lines.append(f'        when : "{when}";')
            for edge in ("rise", "fall"):
                if any(item[0] == edge for item in entry["tables"]):
                    lines += table_group(f"cell_{edge}", "delay_table", slews, loads, data.table(entry["tables"], edge, 0), 8)
                    lines += table_group(f"{edge}_transition", "delay_table", slews, loads, data.table(entry["tables"], edge, 1), 8)
            lines.append("      }")
        for key in sorted(key for key in data.disables if key[0] == output.name):
            _, pin, when = key
            entry = data.disables[key]
            lines += ["      timing () {", f'        related_pin : "{pin}";', "        timing_type : three_state_disable;",
                      f"        timing_sense : {sense(entry['senses'])};"]
            if when:
                lines.append(f'        when : "{when}";')
            for edge in ("rise", "fall"):
                if any(item[0] == edge for item in entry["tables"]):
                    delays = [entry["tables"][(edge, slew)][0] for slew in slews]
                    transitions = [entry["tables"][(edge, slew)][1] for slew in slews]
                    lines += table_group(f"cell_{edge}", "disable_table", slews, None, delays, 8)
                    lines += table_group(f"{edge}_transition", "disable_table", slews, None, transitions, 8)
            lines.append("      }")
        for key in arcs:
            _, pin, kind, when = key
            entry = data.edges[key]
            lines += ["      internal_power () {", f'        related_pin : "{pin}";']
            if when:
                lines.append(f'        when : "{when}";')
            for edge in ("rise", "fall"):
                if any(item[0] == edge for item in entry["tables"]):
                    lines += table_group(f"{edge}_power", "energy_table", slews, loads, data.table(entry["tables"], edge, 2), 8)
            lines.append("      }")
        lines.append("    }")
    latch = data.logic.latch
    if latch is not None and latch.kind == "flop":
        lines += [f"    ff ({', '.join(latch.state)}) {{", f'      clocked_on : "{" & ".join(latch.enable)}";',
                  f'      next_state : "{" & ".join(latch.data)}";', "    }"]
    elif latch is not None:
        lines += [f"    latch ({', '.join(latch.state)}) {{", f'      enable : "{" & ".join(latch.enable)}";',
                  f'      data_in : "{" & ".join(latch.data)}";', "    }"]
    lines.append("  }")
    return lines


def library(name, corner, entries, slews, loads):
    lines = [
        f"/* {name}, written by colser.characterise from ngspice runs on the netlists of signoff extract */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1uA\";",
        "  capacitive_load_unit (1, pf);",
        "  leakage_power_unit : \"1pW\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        "  default_max_transition : " + number(slews[-1]) + ";",
        "  nom_process : 1;",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  nom_temperature : {number(corner.temp)};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    voltage : {number(corner.vdd)};",
        f"    temperature : {number(corner.temp)};",
        "  }",
        f"  default_operating_conditions : {name};",
        "  lu_table_template (delay_table) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{row(slews)}");',
        f'    index_2 ("{row(loads)}");',
        "  }",
        "  lu_table_template (disable_table) {",
        "    variable_1 : input_net_transition;",
        f'    index_1 ("{row(slews)}");',
        "  }",
        "  power_lut_template (energy_table) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{row(slews)}");',
        f'    index_2 ("{row(loads)}");',
        "  }",
        "  power_lut_template (energy_slew) {",
        "    variable_1 : input_transition_time;",
        f'    index_1 ("{row(slews)}");',
        "  }",
    ]
    constrained = [data for data, _ in entries if data.constraints]
    if constrained:
        slews, related = constrained[0].constraint_slews()
        if any(data.constraint_slews() != (slews, related) for data in constrained):
            raise LibertyError(f"{name}: the cells' constraint tables differ in their slews")
        lines += [
            "  lu_table_template (constraint_table) {",
            "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;",
            f'    index_1 ("{row(slews)}");',
            f'    index_2 ("{row(related)}");',
            "  }",
        ]
    for data, area in entries:
        lines += cell_group(data, area)
    lines.append("}")
    return "\n".join(lines) + "\n"
