"""Track assignment and wiring."""

from dataclasses import dataclass, field

from .netlist import SUPPLIES


class RouteError(Exception):
    pass


@dataclass
class Pin:
    """A place where a net's metal can take a via: a contact strap, a crossing strap or a gate pad."""
    net: str
    kind: str
    position: int
    row: str = ""
    side: str = "mid"
    column: object = None
    track: float = None
    extend: float = None
    pad: str = ""

    def key(self):
        return (self.kind, self.position, self.row, self.side)


@dataclass
class Plan:
    pins: list
    trunks: dict = field(default_factory=dict)
    runs: dict = field(default_factory=dict)
    stubs: dict = field(default_factory=dict)
    contacts: list = field(default_factory=list)


def collect(sequence):
    """Contacts, crossing straps and gate pads in sequence order."""
    pins, contacts = [], []
    for position, (kind, item) in enumerate(sequence.positions()):
        if kind == "gate":
            n_gate, p_gate = item.gate("n"), item.gate("p")
            for net in {n_gate, p_gate} - {None}:
                if net in SUPPLIES:
                    raise RouteError(f"gate {item.label()} is tied to {net}; tie cells are not drawn inside a cell")
            if n_gate and n_gate == p_gate:
                pins.append(Pin(n_gate, "gate", position, "np", column=item))
            else:
                if n_gate:
                    pins.append(Pin(n_gate, "gate", position, "n", column=item))
                if p_gate:
                    pins.append(Pin(p_gate, "gate", position, "p", column=item))
            continue

        ends = {}
        for row in ("n", "p"):
            shared = getattr(item, f"{row}_shared")
            left, right = getattr(item, f"{row}_left"), getattr(item, f"{row}_right")
            if shared:
                if getattr(item, f"{row}_contacted"):
                    ends[(row, "mid")] = left
            else:
                if left:
                    ends[(row, "left")] = left
                if right:
                    ends[(row, "right")] = right
        for (row, side), net in ends.items():
            wrong = (row == "n" and net == "VDD") or (row == "p" and net == "VSS")
            if wrong:
                raise RouteError(f"{net} reaches the {row.upper()} row at position {position}")
        # Same net on both rows at one side: one strap through the band
        for side in ("left", "mid", "right"):
            n_net, p_net = ends.get(("n", side)), ends.get(("p", side))
            if n_net and n_net == p_net and n_net not in SUPPLIES:
                pins.append(Pin(n_net, "cross", position, "np", side))
                contacts.append(("np", side, position, n_net))
                ends.pop(("n", side))
                ends.pop(("p", side))
        for (row, side), net in ends.items():
            contacts.append((row, side, position, net))
            if net not in SUPPLIES:
                pins.append(Pin(net, "contact", position, row, side))
    return pins, contacts


def landing(pin, track, rows):
    """Cost of a via at this track on this pin: 0 as drawn, 1 with the metal extended, None if it can't."""
    band = [t for t in rows.trunks if rows.gate_low <= t <= rows.gate_high]
    middle = [t for t in band if rows.gate_low < t < rows.gate_high]
    if pin.kind == "cross":
        return 0
    if pin.kind == "contact":
        if pin.row == "n":
            return 0 if track in rows.n_trunks else (1 if track in band else None)
        return 0 if track in rows.p_trunks else (1 if track in band else None)
    single = pin.row in ("n", "p") and getattr(pin.column, "p" if pin.row == "n" else "n") is None
    if track == rows.gate_low and (pin.row in ("np", "n") or single):
        return 0
    if track == rows.gate_high and (pin.row in ("np", "p") or single):
        return 0
    if track in middle and (pin.row == "np" or single):
        return 1
    return None


def pad_for(pin, track, rows):
    if track == rows.gate_low:
        return "low", None
    if track == rows.gate_high:
        return "high", None
    return ("low" if pin.row in ("np", "n") else "high"), track


class Router:
    def __init__(self, sequence, rows, ports, fixed=None):
        self.rows = rows
        self.ports = ports
        self.fixed = fixed or {}
        self.pins, self.contacts = collect(sequence)
        self.last = len(sequence.positions()) - 1
        self.busy = {track: [] for track in rows.trunks}
        self.extended = set()

    def nets(self):
        found = {}
        for pin in self.pins:
            found.setdefault(pin.net, []).append(pin)
        return found

    def free(self, track, low, high):
        return all(high < a or low > b for a, b, net in self.busy[track])

    def route(self):
        plan = Plan(self.pins, contacts=self.contacts)
        nets = self.nets()

        # Widest nets first, then by name for a fixed result
        def span(item):
            net, pins = item
            positions = [p.position for p in pins]
            return (-(max(positions) - min(positions)), net)

        for net, pins in sorted(nets.items(), key=span):
            positions = [p.position for p in pins]
            low, high = min(positions), max(positions)
            spread = len(pins) > 1
            needs_pin = net in self.ports
            if not spread and not needs_pin:
                for pin in pins:
                    if pin.kind == "gate":
                        pin.pad = "low" if pin.row in ("np", "n") else "high"
                continue
            if not spread:
                # One place only: a short Metal2 stub for the port
                low, high = self.stub_extent(pins[0].position)
            choice = self.choose(net, pins, low, high)
            if choice is None:
                raise RouteError(f"net {net} finds no track over positions {min(positions)} to {max(positions)}")
            track, cost = choice
            for pin in pins:
                pin.track = track
                if pin.kind == "gate":
                    pin.pad, pin.extend = pad_for(pin, track, self.rows)
                elif pin.kind == "contact" and landing(pin, track, self.rows):
                    pin.extend = track
                    self.extended.add(pin.position)
            self.busy[track].append((low, high, net))
            if spread:
                plan.trunks[net] = track
            else:
                plan.stubs[net] = track
        return plan

    def stub_extent(self, position):
        # A stub is about as long as two columns, so it holds the neighbouring positions
        return max(0, position - 1), min(self.last, position + 1)

    def choose(self, net, pins, low, high):
        tracks = [self.fixed[net]] if net in self.fixed else self.rows.trunks
        best = None
        for track in tracks:
            if track not in self.busy:
                raise RouteError(f"pin {net} asks for track {track} um, which is not a trunk track")
            if not self.free(track, low, high):
                continue
            costs = [landing(pin, track, self.rows) for pin in pins]
            if any(c is None for c in costs):
                continue
            # One extended strap per diffusion slot keeps the rows apart
            stretched = [p.position for p, c in zip(pins, costs) if c and p.kind == "contact"]
            if any(position in self.extended for position in stretched) or len(set(stretched)) != len(stretched):
                continue
            cost = sum(costs)
            if best is None or cost < best[1]:
                best = (track, cost)
        return best
