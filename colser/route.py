"""Track assignment and wiring."""

import copy
from dataclasses import dataclass, field

from .netlist import SUPPLIES
from .rules import metal1_clear


# Bound on the options tried over all nets before the router gives up
ATTEMPTS = 20000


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
                # A P gate that comes down to a poly jog has no pad of its own
                if p_gate and item.jog != "p_down":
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


# Feature of a Metal1 run along a band track
RUN = "run"


def claim(pin, span):
    """A pin's Metal1 span in its band column, with the feature that draws it."""
    feature = ("gate", pin.position) if pin.kind == "gate" else (pin.kind, pin.position, pin.row, pin.side)
    return (pin.position, pin.side, span, feature)


def at(y, value):
    return abs(y - value) < 1e-9


def reach(pin, y, rows, via=True):
    """Metal1 spans that a pin draws in its band column to reach height y, or None if it can't.

    Gate pads sit on their row, and a pad of a full column may stretch into the band. A source or
    drain strap may stretch into the band from its own row; it draws nothing in the band for a trunk
    over its own row. via says whether a via ends the stretch (a trunk) or a Metal1 run meets it.
    """
    if pin.kind == "cross":
        return [rows.band_metal("cross")]
    if pin.kind == "contact":
        own = rows.n_trunks if pin.row == "n" else rows.p_trunks
        if any(at(y, t) for t in own):
            return []
        if not rows.gate_low - 1e-9 <= y <= rows.gate_high + 1e-9:
            return None
        return [rows.band_metal(f"{pin.row}_{'via' if via else 'run'}", y)]
    allowed = pad_rows(pin, rows)
    for name in allowed:
        if at(y, row_height(name, rows)):
            return [rows.band_metal(f"{name}_pad")]
    stretch = stretching(pin, allowed)
    if stretch and rows.gate_low - 1e-9 <= y <= rows.gate_high + 1e-9:
        return [rows.band_metal(f"{stretch}_pad", y)]
    return None


def row_height(name, rows):
    return {"low": rows.gate_low, "mid": rows.gate_mid, "high": rows.gate_high}[name]


def pad_rows(pin, rows):
    """Gate rows on which a gate pin's pad may sit.

    A split gate has its N pad on the low row and its P pad on the high one. A full column, or a finger
    alone in its column, has its pad on the middle row, or on the low or high row where its fingers are
    narrow enough for the pad beside them.
    """
    n, p = pin.column.n, pin.column.p
    if pin.row == "n" and p is not None:
        return ["low"]
    if pin.row == "p" and n is not None:
        return ["high"]
    found = ["mid"]
    if n is None or n.finger.width <= rows.n_split_max + 1e-9:
        found.append("low")
    if p is None or p.finger.width <= rows.p_split_max + 1e-9:
        found.append("high")
    return found


def stretching(pin, allowed):
    """The pad whose Metal1 may stretch across the band to a via or a run: the middle pad of a full
    column, and the low pad of a column whose P gate goes to a jog (which has no pad above it)."""
    if jogged(pin):
        return "low"
    return "mid" if "mid" in allowed else None


def jogged(pin):
    return pin.kind == "gate" and pin.row == "n" and getattr(pin.column, "jog", "") == "p_down"


def landing(pin, track, rows):
    """Cost of a via at this track on this pin: 0 as drawn, 1 with the metal extended, None if it can't."""
    spans = reach(pin, track, rows)
    if spans is None:
        return None
    if pin.kind == "cross":
        return 0
    if pin.kind == "contact":
        return 1 if spans else 0
    return 0 if pad_for(pin, track, rows)[1] is None else 1


def pad_for(pin, track, rows):
    """The row of a gate pin's pad for a via or run at this height, and the height it stretches to."""
    allowed = pad_rows(pin, rows)
    for name in allowed:
        if at(track, row_height(name, rows)):
            return name, None
    return stretching(pin, allowed), track


def spans_between(pins):
    """Every (position, side) along a run from the leftmost pin to the rightmost one."""
    order = ("left", "mid", "right")
    first = min(pins, key=lambda p: (p.position, order.index(p.side)))
    last = max(pins, key=lambda p: (p.position, order.index(p.side)))
    places = []
    for position in range(first.position, last.position + 1):
        for index, side in enumerate(order):
            if position == first.position and index < order.index(first.side):
                continue
            if position == last.position and index > order.index(last.side):
                continue
            places.append((position, side))
    return places


class Router:
    def __init__(self, sequence, rows, ports, fixed=None):
        self.rows = rows
        self.ports = ports
        self.fixed = fixed or {}
        self.pins, self.contacts = collect(sequence)
        self.last = len(sequence.positions()) - 1
        self.busy = {track: [] for track in rows.trunks}
        self.band = {}
        for pin in self.pins:
            if pin.kind == "cross":
                self.take(pin.net, [claim(pin, span) for span in reach(pin, 0.0, rows)])

    def nets(self):
        found = {}
        for pin in self.pins:
            found.setdefault(pin.net, []).append(pin)
        return found

    def free(self, track, low, high):
        return all(high < a or low > b for a, b, net in self.busy[track])

    def open(self, net, claims):
        """Whether Metal1 spans keep M1.b from other nets' spans that share their column.

        A claim is (position, side, span, feature). Runs are drawn after the compaction across every
        column they pass, so every span in one column keeps the space in y.
        """
        return all(metal1_clear(span, other) for position, side, span, feature in claims
                   for other, owner, where in self.band.get((position, side), []) if owner != net)

    def crowded(self, net, claims):
        """Gate pads of this net that come within M1.b in y of another net's pad on the next gate
        column, which the compaction then sets apart in x at a cost in width."""
        count = 0
        for position, side, span, feature in claims:
            if feature[0] != "gate":
                continue
            for place in ((position - 2, "mid"), (position + 2, "mid")):
                count += sum(1 for other, owner, where in self.band.get(place, [])
                             if owner != net and where[0] == "gate" and not metal1_clear(span, other))
        return count

    def take(self, net, claims):
        for position, side, span, feature in claims:
            self.band.setdefault((position, side), []).append((span, net, feature))

    def route(self):
        """Try each net's options in cost order, and back up when a later net finds no room."""

        # Widest nets first, then by name for a fixed result
        def span(item):
            net, pins = item
            positions = [p.position for p in pins]
            return (-(max(positions) - min(positions)), net)

        self.nets_in_order = sorted(self.nets().items(), key=span)
        self.attempts = 0
        self.failure = (-1, "")
        plan = Plan(self.pins, contacts=self.contacts)
        if not self.search(0, plan):
            raise RouteError(self.failure[1])
        return plan

    def search(self, index, plan):
        if index == len(self.nets_in_order):
            return True
        net, pins = self.nets_in_order[index]
        positions = [p.position for p in pins]
        low, high = min(positions), max(positions)
        if len(pins) > 1:
            found = self.options(net, pins, low, high)
            choices = sorted(found, key=lambda option: (option[0], option[2]))
            if not choices:
                self.fail(index, f"net {net} finds no track over positions {low} to {high}")
                return False
        else:
            choices = [None]
        for choice in choices:
            self.attempts += 1
            if self.attempts > ATTEMPTS:
                raise RouteError(f"no route after {ATTEMPTS} attempts; last failure: {self.failure[1]}")
            saved = self.save(plan)
            try:
                if choice is not None:
                    self.commit(net, pins, choice, plan, low, high)
                if net in self.ports:
                    self.stub(net, pins, plan)
                for pin in pins:
                    if pin.kind == "gate" and not pin.pad:
                        self.settle_pad(pin)
            except RouteError as error:
                self.fail(index, str(error))
                self.restore(saved, plan)
                continue
            if self.search(index + 1, plan):
                return True
            self.restore(saved, plan)
        return False

    def fail(self, index, text):
        if index >= self.failure[0]:
            self.failure = (index, text)

    def save(self, plan):
        return (copy.deepcopy(self.busy), {key: list(spans) for key, spans in self.band.items()},
                [dict(vars(pin)) for pin in self.pins],
                dict(plan.trunks), dict(plan.runs), dict(plan.stubs))

    def restore(self, saved, plan):
        busy, band, pins, trunks, runs, stubs = saved
        self.busy, self.band = copy.deepcopy(busy), {key: list(spans) for key, spans in band.items()}
        for pin, values in zip(self.pins, pins):
            vars(pin).update(values)
        plan.trunks, plan.runs, plan.stubs = dict(trunks), dict(runs), dict(stubs)

    def settle_pad(self, pin):
        """Put a pad that no route placed on the free gate row that crowds its neighbours least."""
        found = []
        for order, y in enumerate((self.rows.gate_low, self.rows.gate_high, self.rows.gate_mid)):
            spans = reach(pin, y, self.rows)
            if spans is not None:
                claims = [claim(pin, span) for span in spans]
                if self.open(pin.net, claims):
                    found.append((self.crowded(pin.net, claims), order, y, claims))
        if not found:
            raise RouteError(f"gate of {pin.net} at position {pin.position} finds no free gate row")
        _, _, y, claims = min(found, key=lambda item: item[:2])
        pin.pad, extend = pad_for(pin, y, self.rows)
        pin.extend = extend if extend is not None else pin.extend
        self.take(pin.net, claims)

    def options(self, net, pins, low, high):
        """Every way to join the pins: a Metal1 run along a band track or a Metal2 trunk.

        Options are ranked by the pads they crowd (each costs width), then by the metal they stretch,
        and at equal cost a run wins, because Metal2 left free in a row cell is room for the block's router.
        """
        found = []
        tracks = [self.fixed[net]] if net in self.fixed and len(pins) > 1 else self.rows.trunks
        for track in tracks:
            if track not in self.busy:
                raise RouteError(f"pin {net} asks for track {track} um, which is not a trunk track")
            if not self.free(track, low, high):
                continue
            spans = [reach(pin, track, self.rows) for pin in pins]
            if any(p is None for p in spans):
                continue
            claimed = [claim(pin, span) for pin, group in zip(pins, spans) for span in group]
            if not self.open(net, claimed):
                continue
            cost = sum(landing(pin, track, self.rows) for pin in pins)
            found.append(((self.crowded(net, claimed), cost, 1), "trunk", track, claimed))
        if net in self.fixed:
            return found
        for y in self.rows.run_rows:
            spans = [reach(pin, y, self.rows, via=False) for pin in pins]
            if any(p is None for p in spans):
                continue
            claimed = [claim(pin, span) for pin, group in zip(pins, spans) for span in group]
            run = self.rows.band_metal("run", y)
            claimed += [(position, side, run, RUN) for position, side in spans_between(pins)]
            if not self.open(net, claimed):
                continue
            cost = sum(landing(pin, y, self.rows) for pin in pins)
            found.append(((self.crowded(net, claimed), cost, 0), "run", y, claimed))
        return found

    def commit(self, net, pins, choice, plan, low, high):
        _, kind, y, claimed = choice
        self.take(net, claimed)
        for pin in pins:
            if pin.kind == "gate":
                pin.pad, pin.extend = pad_for(pin, y, self.rows)
            elif pin.kind == "contact" and landing(pin, y, self.rows):
                pin.extend = y
            if kind == "trunk":
                pin.track = y
        if kind == "trunk":
            self.busy[y].append((low, high, net))
            plan.trunks[net] = y
        else:
            plan.runs[net] = (y, low, high)

    def stub(self, net, pins, plan):
        """A short Metal2 pin on a net that has no trunk."""
        if net in plan.trunks:
            return
        tracks = [self.fixed[net]] if net in self.fixed else self.rows.trunks
        found = []
        for pin in sorted(pins, key=lambda p: p.position):
            low, high = max(0, pin.position - 1), min(self.last, pin.position + 1)
            for track in tracks:
                if track not in self.busy:
                    raise RouteError(f"pin {net} asks for track {track} um, which is not a trunk track")
                if not self.free(track, low, high):
                    continue
                spans = reach(pin, track, self.rows)
                if spans is None or (pin.kind == "gate" and pin.pad and pad_for(pin, track, self.rows)[0] != pin.pad):
                    continue
                if pin.kind == "contact" and pin.extend is not None and spans:
                    continue
                claimed = [claim(pin, span) for span in spans]
                if self.open(net, claimed):
                    found.append((self.crowded(net, claimed), len(found), pin, track, spans, claimed, low, high))
        if found:
            # The first place in pin and track order among those that crowd least
            _, _, pin, track, spans, claimed, low, high = min(found, key=lambda item: item[:2])
            self.take(net, claimed)
            if pin.kind == "gate":
                pin.pad, extend = pad_for(pin, track, self.rows)
                pin.extend = extend if extend is not None else pin.extend
            elif pin.kind == "contact" and spans:
                pin.extend = track
            pin.track = track
            self.busy[track].append((low, high, net))
            plan.stubs[net] = track
            return
        raise RouteError(f"port {net} finds no track for its pin")
