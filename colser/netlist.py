"""Netlist reader."""

import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SUPPLIES = ("VDD", "VSS")
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}

# A "$" or ";" that begins a word starts a comment, so a net name may still hold one
INLINE_COMMENT = re.compile(r"(?:^|\s)[$;]")

# Nodes, least and most words after them, and what a short card lacks
ELEMENTS = {
    "m": (4, 1, 1, "drain, gate, source, bulk and a model"),
    "c": (2, 1, 2, "two nodes and a value"),
    "r": (2, 1, 2, "two nodes and a value"),
    "d": (2, 1, 2, "two nodes and a model"),
}


class NetlistError(Exception):
    pass


@dataclass
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    fingers: int = 1
    model: str = ""

    def terminals(self):
        return (self.drain, self.source)


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source, device.bulk))
        return found


# An X card keeps its subcircuit, and an M or D card its model, as the first word of values
@dataclass
class Card:
    line: int
    name: str
    nodes: tuple
    values: tuple
    params: dict

    @property
    def kind(self):
        return self.name[0].lower()


@dataclass
class Subcircuit:
    name: str
    ports: list
    params: dict
    first: int
    last: int = 0
    cards: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    source: str = ""


def parse_value(text, where):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(meg|[fpnumk]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: cannot read the value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    """Cards as (line number, words), with continuation lines joined and comments dropped."""
    cards = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = INLINE_COMMENT.split(raw, 1)[0].strip()

        # Keep pin directions, which CDL writes as a comment card
        if line.upper().startswith("*.PININFO"):
            line = line[1:]
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            cards[-1][1].extend(line[1:].split())
            continue
        cards.append((number, line.split()))
    return cards


def split_parameters(words, where):
    """The positional words of a card and the name=value parameters after them."""
    count = next((index for index, word in enumerate(words) if "=" in word or word.lower() == "params:"), len(words))
    positional, rest = words[:count], words[count:]
    if rest and rest[0].lower() == "params:":
        rest = rest[1:]
    params = {}
    for word in rest:
        name, equals, value = word.partition("=")
        if not name or not equals or not value:
            raise NetlistError(f"{where}: cannot read the parameter '{word}'")
        if name.lower() in (known.lower() for known in params):
            raise NetlistError(f"{where}: the parameter {name} is given twice")
        params[name] = value
    return positional, params


def read_card(number, words):
    where = f"line {number}"
    name, kind = words[0], words[0][0].lower()
    positional, params = split_parameters(words[1:], where)
    if kind == "x":
        if len(positional) < 2:
            raise NetlistError(f"{where}: {name} needs its nodes and a subcircuit")
        return Card(number, name, tuple(positional[:-1]), tuple(positional[-1:]), params)
    if kind not in ELEMENTS:
        raise NetlistError(f"{where}: cannot read the line starting '{' '.join(words[:3])}'")
    nodes, least, most, needs = ELEMENTS[kind]
    if not nodes + least <= len(positional) <= nodes + most:
        raise NetlistError(f"{where}: {name} needs {needs}")
    return Card(number, name, tuple(positional[:nodes]), tuple(positional[nodes:]), params)


def same_file(first, second):
    return bool(first) and bool(second) and Path(first).resolve() == Path(second).resolve()


def read_subcircuits(text, include=None):
    """Every subcircuit of a SPICE or CDL netlist, by name, with those of the files that include(name, where) reads."""
    subcircuits, bodies, current, included = {}, {}, None, []

    # Match each .subckt with its .ends before reading any card, so that a cut file says so
    for number, words in logical_lines(text):
        head, where = words[0].lower(), f"line {number}"
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current.name}")
            if len(words) < 2 or "=" in words[1] or words[1].lower() == "params:":
                raise NetlistError(f"{where}: .subckt without a name")
            if words[1] in subcircuits:
                raise NetlistError(f"{where}: {words[1]} is defined a second time")
            ports, params = split_parameters(words[2:], where)
            if len(set(ports)) != len(ports):
                raise NetlistError(f"{where}: a port is listed twice in {words[1]}")
            current = Subcircuit(words[1], ports, params, number)
            bodies[current.name] = []
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            if words[1:] not in ([], [current.name]):
                raise NetlistError(f"{where}: .ends {' '.join(words[1:])} closes {current.name}")
            current.last = number
            subcircuits[current.name] = current
            current = None
        elif head == ".pininfo":
            if current is not None:
                current.pins.append((number, words[1:]))
        elif head == ".include" and current is None:
            if include is None:
                raise NetlistError(f"{where}: .include in a netlist that is not read from its file")
            if len(words) != 2:
                raise NetlistError(f"{where}: .include needs exactly one file name")
            included.append((where, words[1].strip("\"'")))
        elif head.startswith("."):
            if head not in (".global", ".param", ".end"):
                raise NetlistError(f"{where}: cannot read the line starting '{' '.join(words[:3])}'")
        elif current is None:
            raise NetlistError(f"{where}: element outside a subcircuit")
        else:
            bodies[current.name].append((number, words))
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")

    # Read the element cards
    for name, subcircuit in subcircuits.items():
        subcircuit.cards = [read_card(number, words) for number, words in bodies[name]]

    # Add the subcircuits of each included file, once where two includes reach the same file
    for where, name in included:
        for subcircuit in include(name, where).values():
            known = subcircuits.setdefault(subcircuit.name, subcircuit)
            if known is not subcircuit and not same_file(known.source, subcircuit.source):
                raise NetlistError(f"{where}: {name} defines {subcircuit.name} a second time")
    if not subcircuits:
        raise NetlistError("no subcircuit found")
    return subcircuits


def read_netlist(path, outer=()):
    """Every subcircuit of a netlist file and of the files it includes, by name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the netlist {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise NetlistError(f"the netlist {path} is not a text file")

    # Resolve an .include from the including file's folder, as ngspice and Netgen do
    chain = outer + (path.resolve(),)

    def include(name, where):
        target = path.parent / name
        if target.resolve() in chain:
            raise NetlistError(f"{where}: .include {name} closes a loop")
        try:
            return read_netlist(target, chain)
        except NetlistError as error:
            raise NetlistError(f"{where}: {error}") from None

    try:
        subcircuits = read_subcircuits(text, include)
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from None
    for subcircuit in subcircuits.values():
        subcircuit.source = subcircuit.source or str(path)
    return subcircuits


def read_subcircuit(path, name):
    subcircuits = read_netlist(path)
    if name not in subcircuits:
        raise NetlistError(f"{path} holds no subcircuit {name}")
    return subcircuits[name]


# CDL

def cdl_circuit(subcircuit, path):
    """The transistors and instances of one CDL subcircuit, with its names checked."""
    circuit = Circuit(subcircuit.name, subcircuit.ports)
    for port in subcircuit.ports:
        if not NAME.match(port):
            raise NetlistError(f"{path}: line {subcircuit.first}: port name '{port}' is not an identifier")

    # Take the pin directions, which SPICE reads as a comment
    for number, entries in subcircuit.pins:
        for entry in entries:
            port, _, kind = entry.partition(":")
            if port not in subcircuit.ports or kind.upper() not in ("I", "O", "B"):
                raise NetlistError(f"{path}: line {number}: cannot read the pin entry '{entry}'")
            circuit.directions[port] = kind.upper()
    for card in subcircuit.cards:
        where = f"{path}: line {card.line}"
        if card.kind == "m":
            circuit.devices.append(read_transistor(card, where))
        elif card.kind == "x":
            if card.params:
                params = [f"{name}={value}" for name, value in card.params.items()]
                raise NetlistError(f"{where}: instance {card.name} has parameters {params}; "
                                   f"repeat the instance instead")
            circuit.instances.append((card.name, list(card.nodes), card.values[0], where))
        else:
            raise NetlistError(f"{where}: unsupported element {card.name}")
    return circuit


def read_transistor(card, where):
    drain, gate, source, bulk = card.nodes
    model = card.values[0]
    if model not in MODELS:
        raise NetlistError(f"{where}: {card.name} uses model '{model}', not one of {sorted(MODELS)}")
    for node in card.nodes:
        if not NAME.match(node):
            raise NetlistError(f"{where}: net name '{node}' is not an identifier")
    known = {"w", "l", "nf", "ng", "m"}
    unknown = set(k.lower() for k in card.params) - known
    if unknown:
        raise NetlistError(f"{where}: {card.name} has unknown parameters {sorted(unknown)}")
    lower = {k.lower(): v for k, v in card.params.items()}
    if "w" not in lower or "l" not in lower:
        raise NetlistError(f"{where}: {card.name} needs w and l")
    w = parse_value(lower["w"], where) * 1e6
    l = parse_value(lower["l"], where) * 1e6
    fingers = int(parse_value(lower.get("nf", lower.get("ng", "1")), where))
    multiple = int(parse_value(lower.get("m", "1"), where))
    if w <= 0 or l <= 0 or fingers < 1 or multiple < 1:
        raise NetlistError(f"{where}: {card.name} has a size that is not positive")
    return Transistor(card.name, MODELS[model], drain, gate, source, bulk, round(w * multiple, 4), round(l, 4),
                      fingers * multiple, model)


def flatten(subcircuits, name, prefix="", mapping=None, depth=0):
    if depth > 20:
        raise NetlistError(f"subcircuit {name} nests too deep")
    if name not in subcircuits:
        raise NetlistError(f"subcircuit {name} is not defined")
    circuit = subcircuits[name]
    mapping = mapping or {p: p for p in circuit.ports}

    def net(local):
        if local in mapping:
            return mapping[local]
        if local in SUPPLIES:
            return local
        return prefix + local

    devices = []
    for device in circuit.devices:
        devices.append(Transistor(prefix + device.name, device.kind, net(device.drain), net(device.gate),
                                  net(device.source), net(device.bulk), device.w, device.l, device.fingers, device.model))
    for instance, nodes, child, where in circuit.instances:
        inner = subcircuits.get(child)
        if inner is None:
            raise NetlistError(f"{where}: {instance} uses undefined subcircuit {child}")
        if len(nodes) != len(inner.ports):
            raise NetlistError(f"{where}: {instance} connects {len(nodes)} nets to {len(inner.ports)} ports of {child}")
        inner_map = {port: net(node) for port, node in zip(inner.ports, nodes)}
        devices.extend(flatten(subcircuits, child, f"{prefix}{instance}_", inner_map, depth + 1))
    return devices


def read_cdl(path, top):
    subcircuits = read_netlist(path)
    if top not in subcircuits:
        raise NetlistError(f"{path} has no subcircuit {top}")
    circuits = {name: cdl_circuit(subcircuit, subcircuit.source) for name, subcircuit in subcircuits.items()}
    circuit = Circuit(top, circuits[top].ports, flatten(circuits, top), dict(circuits[top].directions))
    check(circuit)
    return circuit


def check(circuit):
    for supply in SUPPLIES:
        if supply not in circuit.ports:
            raise NetlistError(f"{circuit.name} has no {supply} port")
    if not circuit.devices:
        raise NetlistError(f"{circuit.name} has no transistor")
    names = [d.name for d in circuit.devices]
    if len(set(names)) != len(names):
        raise NetlistError(f"{circuit.name} has two devices with one name")
    for device in circuit.devices:
        want = "VSS" if device.kind == "n" else "VDD"
        if device.bulk != want:
            raise NetlistError(f"{device.name} has its bulk on {device.bulk}, not {want}")
    used = set()
    for device in circuit.devices:
        used.update((device.drain, device.gate, device.source))
    for port in circuit.ports:
        if port not in used and port not in SUPPLIES:
            raise NetlistError(f"port {port} of {circuit.name} connects to no device")
