"""CDL reader."""

import re
from dataclasses import dataclass, field

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SUPPLIES = ("VDD", "VSS")
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}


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

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source, device.bulk))
        return found


def parse_value(text, where):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(meg|[fpnumk]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: cannot read the value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    """Join continuation lines and drop comments, keeping line numbers."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].rstrip()

        # Keep pin directions, which CDL writes as a comment card
        if line.lstrip().upper().startswith("*.PININFO"):
            line = line.lstrip()[1:]
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line.lstrip()[1:])
            continue
        joined.append((number, line.strip()))
    return joined


def read_subcircuits(text):
    subcircuits = {}
    current = None
    for number, line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        where = f"line {number}"
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .SUBCKT inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .SUBCKT without a name")
            ports = [w for w in words[2:] if "=" not in w]
            for port in ports:
                if not NAME.match(port):
                    raise NetlistError(f"{where}: port name '{port}' is not an identifier")
            if len(set(ports)) != len(ports):
                raise NetlistError(f"{where}: a port is listed twice in {words[1]}")
            current = Circuit(words[1], ports)
            current.instances = []
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ENDS without .SUBCKT")
            subcircuits[current.name] = current
            current = None
        elif head == ".pininfo" and current is not None:
            for word in words[1:]:
                port, _, kind = word.partition(":")
                if port not in current.ports or kind.upper() not in ("I", "O", "B"):
                    raise NetlistError(f"{where}: cannot read the pin entry '{word}'")
                current.directions[port] = kind.upper()
        elif head.startswith("."):
            if head not in (".pininfo", ".global", ".param", ".end"):
                raise NetlistError(f"{where}: unknown card {words[0]}")
        elif current is None:
            raise NetlistError(f"{where}: element outside a subcircuit")
        elif head[0] == "m":
            current.devices.append(read_transistor(words, where))
        elif head[0] == "x":
            params = [w for w in words[1:] if "=" in w]
            if params:
                raise NetlistError(f"{where}: instance {words[0]} has parameters {params}; repeat the instance instead")
            if len(words) < 3:
                raise NetlistError(f"{where}: instance {words[0]} has no subcircuit")
            current.instances.append((words[0], words[1:-1], words[-1], where))
        else:
            raise NetlistError(f"{where}: unsupported element {words[0]}")
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ENDS")
    if not subcircuits:
        raise NetlistError("no subcircuit found")
    return subcircuits


def read_transistor(words, where):
    nodes = [w for w in words[1:] if "=" not in w]
    params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    if len(nodes) != 5:
        raise NetlistError(f"{where}: {words[0]} needs drain, gate, source, bulk and a model")
    drain, gate, source, bulk, model = nodes
    if model not in MODELS:
        raise NetlistError(f"{where}: {words[0]} uses model '{model}', not one of {sorted(MODELS)}")
    for node in nodes[:4]:
        if not NAME.match(node):
            raise NetlistError(f"{where}: net name '{node}' is not an identifier")
    known = {"w", "l", "nf", "ng", "m"}
    unknown = set(k.lower() for k in params) - known
    if unknown:
        raise NetlistError(f"{where}: {words[0]} has unknown parameters {sorted(unknown)}")
    lower = {k.lower(): v for k, v in params.items()}
    if "w" not in lower or "l" not in lower:
        raise NetlistError(f"{where}: {words[0]} needs w and l")
    w = parse_value(lower["w"], where) * 1e6
    l = parse_value(lower["l"], where) * 1e6
    fingers = int(parse_value(lower.get("nf", lower.get("ng", "1")), where))
    multiple = int(parse_value(lower.get("m", "1"), where))
    if w <= 0 or l <= 0 or fingers < 1 or multiple < 1:
        raise NetlistError(f"{where}: {words[0]} has a size that is not positive")
    return Transistor(words[0], MODELS[model], drain, gate, source, bulk, round(w * multiple, 4), round(l, 4),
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
    try:
        text = open(path).read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise NetlistError(f"{path} is not a text file")
    subcircuits = read_subcircuits(text)
    if top not in subcircuits:
        raise NetlistError(f"{path} has no subcircuit {top}")
    circuit = Circuit(top, subcircuits[top].ports, flatten(subcircuits, top), dict(subcircuits[top].directions))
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
