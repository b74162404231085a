"""Cell logic descriptions"""

import itertools
import re
import tomllib

from colser.netlist import SUPPLIES

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class LogicError(Exception):
    pass


class Expression:
    """A Liberty function string: ! & | ^, parentheses, 0 and 1."""

    def __init__(self, text):
        self.text = text
        self.tokens = self._split(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise LogicError(f"'{text}': unexpected '{self.tokens[self.position][1]}'")

    @staticmethod
    def _split(text):
        tokens = []
        for name, constant, other in TOKEN.findall(text.strip()):
            if name:
                tokens.append(("name", name))
            elif constant:
                tokens.append(("constant", int(constant)))
            elif other in "!&|^()":
                tokens.append(("operator", other))
            else:
                raise LogicError(f"'{text}': cannot read '{other}'")
        if not tokens:
            raise LogicError("empty function")
        return tokens

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _take(self, operator):
        if self._peek() == ("operator", operator):
            self.position += 1
            return True
        return False

    def _or(self):
        node = self._xor()
        while self._take("|"):
            node = ("|", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._take("^"):
            node = ("^", node, self._and())
        return node

    def _and(self):
        node = self._not()
        while self._take("&"):
            node = ("&", node, self._not())
        return node

    def _not(self):
        if self._take("!"):
            return ("!", self._not())
        kind, value = self._peek()
        if kind in ("name", "constant"):
            self.position += 1
            return (kind, value)
        if self._take("("):
            node = self._or()
            if not self._take(")"):
                raise LogicError(f"'{self.text}': missing ')'")
            return node
        raise LogicError(f"'{self.text}': expression ends early")

    def names(self):
        found = []

        def walk(node):
            if node[0] == "name":
                found.append(node[1])
            elif node[0] != "constant":
                for child in node[1:]:
                    walk(child)

        walk(self.tree)
        return list(dict.fromkeys(found))

    def value(self, levels):
        def walk(node):
            kind = node[0]
            if kind == "constant":
                return node[1]
            if kind == "name":
                if node[1] not in levels:
                    raise LogicError(f"'{self.text}': no level for {node[1]}")
                return int(bool(levels[node[1]]))
            if kind == "!":
                return 1 - walk(node[1])
            left, right = walk(node[1]), walk(node[2])
            return {"&": left & right, "|": left | right, "^": left ^ right}[kind]

        return walk(self.tree)

    def verilog(self):
        def walk(node):
            kind = node[0]
            if kind == "constant":
                return f"1'b{node[1]}"
            if kind == "name":
                return node[1]
            if kind == "!":
                return f"~{walk(node[1])}"
            return f"({walk(node[1])} {kind} {walk(node[2])})"

        return walk(self.tree)


class Output:
    def __init__(self, name, function, three_state=None):
        self.name = name
        self.function = Expression(function)
        self.three_state = Expression(three_state) if three_state else None

    def level(self, levels):
        """0, 1, or None where the output floats."""
        if self.three_state is not None and self.three_state.value(levels):
            return None
        return self.function.value(levels)


class Latch:
    """A latch whose enable and data pins come in copies that always carry equal values."""

    kind = "latch"

    def __init__(self, state, enable, data):
        self.state, self.enable, self.data = tuple(state), tuple(enable), tuple(data)

    def transparent(self, levels):
        return all(levels[pin] for pin in self.enable)

    def next(self, levels, stored):
        return levels[self.data[0]] if self.transparent(levels) else stored

    def step(self, before, after, stored):
        """The value held after an input change."""
        return self.next(after, stored)

    def levels(self, stored):
        return {self.state[0]: stored, self.state[1]: 1 - stored}

    def write_path(self, vector, stored):
        """Vectors from a transparent start to the state, so that the DC point holds no doubt."""
        if self.transparent(vector):
            return [dict(vector)]
        start = dict(vector)
        start.update({pin: 1 for pin in self.enable})
        start.update({pin: stored for pin in self.data})
        closed = {**start, **{pin: 0 for pin in self.enable}}
        return [start, closed] + ([dict(vector)] if closed != vector else [])


class Flop(Latch):
    """A rising-edge flip-flop whose clock and data pins come in copies; enable names the clock copies."""

    kind = "flop"

    def transparent(self, levels):
        return False

    def step(self, before, after, stored):
        rose = all(not before[pin] and after[pin] for pin in self.enable)
        return after[self.data[0]] if rose else stored

    def write_path(self, vector, stored):
        """Vectors from a capturing clock edge to the state: the clock falls first, then the data moves."""
        start = {**vector, **{pin: 0 for pin in self.enable}, **{pin: stored for pin in self.data}}
        path = [start, {**start, **{pin: 1 for pin in self.enable}}]
        clock = {pin: vector[pin] for pin in self.enable}
        for target in ({**path[-1], **clock}, dict(vector)):
            if target != path[-1]:
                path.append(target)
        return path


class CellLogic:
    def __init__(self, cell, inputs, outputs, latch=None, ports=None):
        self.cell = cell
        self.inputs = inputs
        self.outputs = outputs
        self.latch = latch
        self.ports = ports
        known = set(inputs)
        if latch is not None:
            self._check_latch()
            known |= set(latch.state)
        for output in outputs:
            for expression in (output.function, output.three_state):
                if expression is None:
                    continue
                for name in expression.names():
                    if name not in known:
                        raise LogicError(f"{cell}: {output.name} uses {name}, which is not an input")

    def _check_latch(self):
        latch, cell = self.latch, self.cell
        pins = latch.enable + latch.data
        if len(latch.enable) != len(latch.data):
            raise LogicError(f"{cell}: the {latch.kind} has {len(latch.enable)} enable and {len(latch.data)} data copies")
        if len(set(pins)) != len(pins) or sorted(pins) != sorted(self.inputs):
            raise LogicError(f"{cell}: the {latch.kind}'s clock or enable and data must name every input once")
        if len(set(latch.state)) != 2 or set(latch.state) & (set(self.inputs) | {output.name for output in self.outputs}):
            raise LogicError(f"{cell}: the {latch.kind} needs two state names of its own")
        if any(output.three_state is not None for output in self.outputs):
            raise LogicError(f"{cell}: a {latch.kind} output cannot be three-state")

    @property
    def groups(self):
        """Input pins that switch together, in the order of the inputs."""
        if self.latch is None:
            return [(pin,) for pin in self.inputs]
        return sorted([self.latch.data, self.latch.enable], key=lambda group: self.inputs.index(group[0]))

    def vectors(self):
        """Every input vector in which the copies of each group agree."""
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            vector = dict(zip(self.inputs, bits))
            if all(len({vector[pin] for pin in group}) == 1 for group in self.groups):
                yield vector

    def states(self):
        """Each input vector with each value that the latch can hold in it, or None without a latch."""
        for vector in self.vectors():
            if self.latch is None:
                yield vector, None
            elif self.latch.transparent(vector):
                yield vector, self.latch.next(vector, None)
            else:
                yield vector, 0
                yield vector, 1

    def levels(self, vector, stored):
        return dict(vector) if stored is None else {**vector, **self.latch.levels(stored)}

    def write_path(self, vector, stored):
        if self.latch is None:
            return [dict(vector)]
        return self.latch.write_path(vector, stored)

    def changes(self):
        """Every group edge from every state, with the outputs before and after, once for each pin of the group."""
        for before, stored in self.states():
            for group in self.groups:
                after = dict(before)
                for pin in group:
                    after[pin] = 1 - before[pin]
                kept = None if self.latch is None else self.latch.step(before, after, stored)
                role = None if self.latch is None else "enable" if group == self.latch.enable else "data"
                side = {name: level for name, level in before.items() if name not in group}
                edge = "rise" if after[group[0]] else "fall"
                for output in self.outputs:
                    was = output.level(self.levels(before, stored))
                    now = output.level(self.levels(after, kept))
                    for pin in group:
                        yield Change(pin, edge, side, output, was, now, group, stored, role)


class Change:
    def __init__(self, pin, edge, side, output, before, after, pins=None, stored=None, role=None):
        self.pin, self.edge, self.side, self.output = pin, edge, side, output
        self.before, self.after = before, after
        self.pins = pins or (pin,)
        self.stored, self.role = stored, role

    @property
    def kind(self):
        if self.role is not None:
            if self.before == self.after:
                return None
            if self.role == "data":
                return "combinational"
            return "rising_edge" if self.edge == "rise" else "falling_edge"
        if self.before is None and self.after is None:
            return None
        if self.before is None:
            return "three_state_enable"
        if self.after is None:
            return "three_state_disable"
        if self.before != self.after:
            return "combinational"
        return None

    @property
    def output_edge(self):
        """The output's edge in Liberty's terms: a disable from 1 is a fall."""
        if self.kind == "three_state_disable":
            return "fall" if self.before else "rise"
        return "rise" if self.after else "fall"

    def when(self):
        # A latch's arcs need no condition: its clock edge or its open state is the arc itself
        if self.role is not None:
            return ""
        return "&".join(name if level else f"!{name}" for name, level in self.side.items())


def _pin_list(path, value, what):
    if not isinstance(value, list) or not value or not all(isinstance(name, str) for name in value):
        raise LogicError(f"{path}: {what} must be a list of pin names")
    return value


def read_storage(path, kind, entry):
    """A [latch] table (state, enable, data) or a [flop] table (state, clock, data)."""
    control = "enable" if kind == "latch" else "clock"
    if not isinstance(entry, dict):
        raise LogicError(f"{path}: {kind} must be a table")
    extra = set(entry) - {"state", control, "data"}
    if extra:
        raise LogicError(f"{path}: {kind} has unknown keys {sorted(extra)}")
    for key in ("state", control, "data"):
        if key not in entry:
            raise LogicError(f"{path}: {kind} needs {key}")
    state = _pin_list(path, entry["state"], f"{kind} state")
    if len(state) != 2:
        raise LogicError(f"{path}: {kind} state names the stored value and its inverse")
    made = Latch if kind == "latch" else Flop
    return made(state, _pin_list(path, entry[control], f"{kind} {control}"), _pin_list(path, entry["data"], f"{kind} data"))


def read_ports(path, entry, pins):
    """Port descriptions, one for each input, output and supply."""
    if not isinstance(entry, dict):
        raise LogicError(f"{path}: ports must be a table of port descriptions")
    expected = list(pins) + list(SUPPLIES)
    unknown = [name for name in entry if name not in expected]
    if unknown:
        raise LogicError(f"{path}: ports names {', '.join(unknown)}, which the cell does not have")
    missing = [name for name in expected if name not in entry]
    if missing:
        raise LogicError(f"{path}: ports lacks {', '.join(missing)}")
    for name, text in entry.items():
        if not isinstance(text, str) or not text.strip():
            raise LogicError(f"{path}: port {name} needs a description in quotes")
    return {name: entry[name].strip() for name in expected}


def read_logic(path, cell):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise LogicError(f"cannot read {path}: {error.strerror}")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LogicError(f"{path}: {error}")
    unknown = set(data) - {"cell", "inputs", "outputs", "latch", "flop", "ports"}
    if unknown:
        raise LogicError(f"{path}: unknown keys {sorted(unknown)}")
    if data.get("cell") != cell:
        raise LogicError(f"{path} does not describe {cell}")
    inputs = data.get("inputs")
    if not isinstance(inputs, list) or not inputs or not all(isinstance(name, str) for name in inputs):
        raise LogicError(f"{path}: inputs must be a list of pin names")
    table = data.get("outputs")
    if not isinstance(table, dict) or not table:
        raise LogicError(f"{path}: outputs must be a table of pins")
    outputs = []
    for name, entry in table.items():
        if not isinstance(entry, dict) or not isinstance(entry.get("function"), str):
            raise LogicError(f"{path}: output {name} needs a function")
        extra = set(entry) - {"function", "three_state"}
        if extra:
            raise LogicError(f"{path}: output {name} has unknown keys {sorted(extra)}")
        outputs.append(Output(name, entry["function"], entry.get("three_state")))
    if "latch" in data and "flop" in data:
        raise LogicError(f"{path}: a cell holds either a latch or a flop")
    kind = next((name for name in ("latch", "flop") if name in data), None)
    latch = read_storage(path, kind, data[kind]) if kind else None
    ports = read_ports(path, data["ports"], inputs + [output.name for output in outputs]) if "ports" in data else None
    return CellLogic(cell, inputs, outputs, latch, ports)
