"""Cell logic descriptions"""

import itertools
import re
import tomllib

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


class CellLogic:
    def __init__(self, cell, inputs, outputs):
        self.cell = cell
        self.inputs = inputs
        self.outputs = outputs
        for output in outputs:
            for expression in (output.function, output.three_state):
                if expression is None:
                    continue
                for name in expression.names():
                    if name not in inputs:
                        raise LogicError(f"{cell}: {output.name} uses {name}, which is not an input")

    def vectors(self):
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))

    def changes(self):
        """Every single-input edge from every vector, with the outputs before and after."""
        for before in self.vectors():
            for pin in self.inputs:
                after = dict(before)
                after[pin] = 1 - before[pin]
                side = {name: level for name, level in before.items() if name != pin}
                edge = "rise" if after[pin] else "fall"
                for output in self.outputs:
                    yield Change(pin, edge, side, output, output.level(before), output.level(after))


class Change:
    def __init__(self, pin, edge, side, output, before, after):
        self.pin, self.edge, self.side, self.output = pin, edge, side, output
        self.before, self.after = before, after

    @property
    def kind(self):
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
        return "&".join(name if level else f"!{name}" for name, level in self.side.items())


def read_logic(path, cell):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise LogicError(f"cannot read {path}: {error.strerror}")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LogicError(f"{path}: {error}")
    unknown = set(data) - {"cell", "inputs", "outputs"}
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
    return CellLogic(cell, inputs, outputs)
