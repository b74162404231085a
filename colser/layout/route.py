"""Track assignment and wiring."""

from dataclasses import dataclass, field
from functools import lru_cache

from colser.netlist import SUPPLIES
from .rules import metal1_clear, rule, strap_width


SIDES = ("left", "mid", "right")


class RouteError(Exception):
    pass


@dataclass
class Pin:
    """A place where a net's metal can take a via: a contact strap, a crossing strap or a gate pad.

    heights holds the (y, via) places that its Metal1 reaches once routed, vias the Metal2 tracks
    on which it takes a via.
    """
    net: str
    kind: str
    position: int
    row: str = ""
    side: str = "mid"
    column: object = None
    pad: str = ""
    heights: tuple = ()

    def __post_init__(self):
        self.spot = (self.position, SIDES.index(self.side))

    def key(self):
        return (self.kind, self.position, self.row, self.side)

    def place(self):
        return self.spot

    @property
    def vias(self):
        return sorted({y for y, via in self.heights if via})


@dataclass(frozen=True)
class Track:
    """A horizontal wire: a Metal2 trunk ("m2") or a Metal1 run along a band track ("m1")."""
    layer: str
    y: float

    def label(self):
        return f"{'Metal2' if self.layer == 'm2' else 'Metal1'} {self.y:.2f}"


@dataclass
class Segment:
    """Part of a net on one track, from its first pin to its last."""
    net: str
    track: Track
    pins: list

    @property
    def low(self):
        return min(pin.position for pin in self.pins)

    @property
    def high(self):
        return max(pin.position for pin in self.pins)


@dataclass
class Plan:
    pins: list
    segments: list = field(default_factory=list)
    stubs: dict = field(default_factory=dict)
    contacts: list = field(default_factory=list)

    def routes(self):
        """Each net's wires as text, left to right, for the report."""
        found = {}
        for segment in sorted(self.segments, key=lambda s: (s.net, s.low, s.track.layer, s.track.y)):
            found.setdefault(segment.net, []).append(f"{segment.track.label()} from {segment.low} to {segment.high}")
        for net, y in self.stubs.items():
            found.setdefault(net, []).append(f"Metal2 {y:.2f} stub")
        return dict(sorted(found.items()))

    def doglegs(self):
        """Pins at which a net changes track."""
        count = 0
        for pin in self.pins:
            tracks = {(s.track.layer, s.track.y) for s in self.segments if s.net == pin.net and pin in s.pins}
            count += len(tracks) > 1
        return count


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
        for side in SIDES:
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


def in_band(y, rows):
    return rows.gate_low - 1e-9 <= y <= rows.gate_high + 1e-9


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


def jogged(pin):
    return pin.kind == "gate" and pin.row == "n" and getattr(pin.column, "jog", "") == "p_down"


def contact_pad(name, rows):
    """Metal1 that encloses a gate contact on its row and nothing more; it stands alone only where other
    metal of its net meets the area rule."""
    half = rule("Cnt.a") / 2 + rule("M1.c")
    y = rows.gate_row(name)
    return (round(y - half, 4), round(y + half, 4))


def facing_pad(pin, rows):
    """The pad of the other gate of a split column, which a pad stretching toward it must keep M1.b from."""
    if pin.kind != "gate" or pin.row == "np":
        return None
    if pin.row == "n" and pin.column.p is not None and not jogged(pin):
        return contact_pad("high", rows)
    if pin.row == "p" and pin.column.n is not None:
        return contact_pad("low", rows)
    return None


def metal(pin, needs, rows):
    """The ways a pin's Metal1 reaches every (y, via) of needs in its band column, best first.

    Each way is (pad row, spans, cost). A source or drain strap reaches the trunks over its own row as
    drawn and stretches into the band from its row; a crossing strap reaches every height. A gate pad
    sits on one of its rows, encloses its contact and stretches up or down to the heights; stretching
    out of the band costs more, because its metal then meets the straps beside the gate. A pad that no
    run meets is grown to the area rule on its own row's pad.
    """
    side = rule("V1.a") / 2 + rule("V1.c")
    end = rule("V1.a") / 2 + rule("V1.c1")
    if pin.kind == "cross":
        return [("", [rows.band_metal("cross")], 0)]
    if pin.kind == "contact":
        own = rows.n_trunks if pin.row == "n" else rows.p_trunks
        farthest = None
        for y, via in needs:
            if via and any(at(y, t) for t in own):
                continue
            if not in_band(y, rows):
                return None

            # A via at the end of the narrow band strap has side enclosures only, so its end is an endcap
            edge = y + (end if via else side) if pin.row == "n" else y - (end if via else side)
            farthest = edge if farthest is None else (max(farthest, edge) if pin.row == "n" else min(farthest, edge))
        if farthest is None:
            return [("", [], 0)]
        span = (rows.n_strap_top, farthest) if pin.row == "n" else (farthest, rows.p_strap_bottom)
        return [("", [(round(span[0], 4), round(span[1], 4))], 1)]

    found = []
    facing = facing_pad(pin, rows)
    width = strap_width()
    for name in pad_rows(pin, rows):
        grown = rows.band_metal(f"{name}_pad")
        low, high = contact_pad(name, rows)
        for y, via in needs:
            low, high = min(low, y - side), max(high, y + side)
        if all(via for _, via in needs) and (high - low) * width < rule("M1.d") - 1e-9:
            low, high = min(low, grown[0]), max(high, grown[1])
        span = (round(low, 4), round(high, 4))
        if facing is not None and not metal1_clear(span, facing):
            continue
        if grown[0] - 1e-9 <= span[0] and span[1] <= grown[1] + 1e-9:
            cost = 0
        elif span[0] < rows.low_pad[0] - 1e-9 or span[1] > rows.high_pad[1] + 1e-9:
            cost = 3
        else:
            cost = 1
        found.append((name, [span], cost))
    found.sort(key=lambda item: item[2])
    return found or None


def reach(pin, y, rows, via=True):
    """Metal1 spans that a pin draws in its band column to reach height y by its cheapest way, or None."""
    ways = metal(pin, [(y, via)], rows)
    return ways[0][1] if ways else None


def landing(pin, track, rows):
    """Cost of a via at this track on this pin: 0 as drawn, more with the metal stretched, None if it can't."""
    ways = metal(pin, [(track, True)], rows)
    return ways[0][2] if ways else None


def spans_between(first, last):
    """Every (position, side) along a run from one pin to another."""
    return places_between(*sorted((first.place(), last.place())))


@lru_cache(maxsize=None)
def places_between(first, last):
    places = []
    for position in range(first[0], last[0] + 1):
        for index, side in enumerate(SIDES):
            if first <= (position, index) <= last:
                places.append((position, side))
    return tuple(places)


def chain(pins):
    """A net's pins left to right, one for each place."""
    ordered, seen = [], set()
    for pin in sorted(pins, key=lambda p: (p.place(), p.row)):
        if pin.place() not in seen:
            seen.add(pin.place())
            ordered.append(pin)
    return ordered


def tracks_of(rows):
    return [Track("m2", y) for y in rows.trunks] + [Track("m1", y) for y in rows.run_rows]


# Bounds of the negotiation: rounds of rip-up and reroute, rounds without fewer clashes before it gives
# up, the price of metal that two nets share in the first round and its growth from round to round,
# and the history added where nets still clash
ROUNDS = 40
STALLED = 12
SHARE_PRICE = 4.0
SHARE_GROWTH = 1.4
HISTORY_STEP = 1.0

# Weights of the costs of a route: crowded metal, stretched metal, a change of track, a wire on Metal2
CROWD, STRETCH, DOGLEG, METAL2 = 8.0, 2.0, 2.0, 1.0


class Router:
    """Routes each net as a chain of wires between its pins, left to right.

    Each wire between two neighbouring pins of a net takes one track, a Metal2 trunk or a Metal1 run
    along a band track, and a net changes track at a pin whose Metal1 reaches both (a dogleg). The
    nets are routed by negotiation: each round rips up every net in turn and routes it again at the
    least cost, where metal that another net holds costs a price that grows from round to round, and
    places where nets still clash after a round cost more in every round after it. The route stands
    when a round ends with no clash.
    """

    def __init__(self, sequence, rows, ports, fixed=None):
        self.rows = rows
        self.ports = ports
        self.fixed = fixed or {}
        self.pins, self.contacts = collect(sequence)
        self.last = len(sequence.positions()) - 1
        self.tracks = tracks_of(rows)
        self.busy = {track: [] for track in rows.trunks}
        self.band = {}
        self.held = {}
        self.history = {}
        self.price = SHARE_PRICE
        self.rounds = 0
        self.strapped = {(position, part) for row, side, position, net in self.contacts
                         for part in ("n", "p") if part in row}
        for net, track in self.fixed.items():
            if not any(at(track, t) for t in rows.trunks):
                raise RouteError(f"pin {net} asks for track {track} um, which is not a trunk track")

        # Claim what cannot move: crossing straps and pads with one row
        self.standing = {}
        for pin in self.pins:
            if pin.kind == "cross":
                spans = metal(pin, [], rows)[0][1]
            elif pin.kind == "gate" and len(pad_rows(pin, rows)) == 1:
                spans = [contact_pad(pad_rows(pin, rows)[0], rows)]
            else:
                continue
            for span in spans:
                position, side, span, feature = claim(pin, span)
                self.standing.setdefault((position, side), []).append((span, pin.net, feature))

    def nets(self):
        found = {}
        for pin in self.pins:
            found.setdefault(pin.net, []).append(pin)
        return found

    # Occupancy

    def others(self, net, place):
        for held in (self.standing.get(place, ()), self.band.get(place, ())):
            for span, owner, feature in held:
                if owner != net:
                    yield span, owner, feature

    def open(self, net, claims):
        """Whether Metal1 spans keep M1.b from other nets' spans that share their column.

        A claim is (position, side, span, feature). Runs are drawn after the compaction across every
        column they pass, so every span in one column keeps the space in y.
        """
        return self.clashes(net, claims) == 0

    def clashes(self, net, claims):
        return sum(1 for position, side, span, feature in claims
                   for other, owner, where in self.others(net, (position, side)) if not metal1_clear(span, other))

    def crowded(self, net, claims):
        """Metal1 of this net that comes within M1.b in y of another net's metal one column over, which
        the compaction then sets apart in x at a cost in width: a gate pad beside the pad of the next
        gate or the band strap of the contact between, and a pad stretched beside the straps of a row."""
        count = 0
        for position, side, span, feature in claims:
            if feature[0] == "gate":
                near = [(position + step, "mid") for step in (-2, 2)] + \
                       [(position + step, name) for step in (-1, 1) for name in SIDES]
                for place in near:
                    count += sum(1 for other, owner, where in self.others(net, place)
                                 if where != RUN and not metal1_clear(span, other))
                for row, beyond in (("n", span[0] < self.rows.low_pad[0] - 1e-9),
                                    ("p", span[1] > self.rows.high_pad[1] + 1e-9)):
                    if beyond:
                        count += sum(1 for step in (-1, 1) if (position + step, row) in self.strapped)
            elif feature != RUN:
                for step in (-1, 1):
                    count += sum(1 for other, owner, where in self.others(net, (position + step, "mid"))
                                 if where[0] == "gate" and not metal1_clear(span, other))
        return count

    def ends_near(self, net, track, low, high, reach=2):
        """Other nets' Metal2 on a track that ends within reach positions of a wire's ends, which the
        compaction then sets M2.b apart from it at a cost in width."""
        return sum(1 for a, b, owner in self.busy[track] if owner != net
                   and (low - reach <= b < low or high < a <= high + reach))

    def holding(self, net):
        """What a net holds: its Metal1 claims, its Metal2 spans, its wires and its stub."""
        return self.held.setdefault(net, {"claims": [], "busy": [], "wires": []})

    def take(self, net, claims):
        for position, side, span, feature in claims:
            self.band.setdefault((position, side), []).append((span, net, feature))
        self.holding(net)["claims"] += claims

    def hold(self, net, track, low, high):
        self.busy[track].append((low, high, net))
        self.holding(net)["busy"].append((track, low, high))

    def rip_up(self, net, pins):
        held = self.held.pop(net, None)
        if held is not None:
            for position, side, span, feature in held["claims"]:
                place = (position, side)
                self.band[place] = [item for item in self.band[place] if item[1] != net]
            for track, low, high in held["busy"]:
                self.busy[track] = [item for item in self.busy[track] if item[2] != net]
        for pin in pins:
            pin.pad, pin.heights = "", ()

    # Costs

    def history_of(self, places):
        return sum(self.history.get(("band",) + place, 0.0) for place in places)

    def claim_cost(self, net, claims):
        """History and the price of clashes of a set of Metal1 claims."""
        places = {(position, side) for position, side, span, feature in claims}
        return self.history_of(places) + self.price * self.clashes(net, claims)

    def metal2_cost(self, net, track, low, high):
        """History and the price of clashes of Metal2 on a track over positions low to high."""
        shared = sum(1 for a, b, owner in self.busy[track] if owner != net and not (high < a or low > b))
        history = sum(self.history.get(("m2", track, position), 0.0) for position in range(low, high + 1))
        return history + self.price * shared

    def wire_cost(self, net, track, first, last):
        """Cost of a wire on a track between two pins, with the claims of a run, or None."""
        fixed = self.fixed.get(net)
        if fixed is not None and not (track.layer == "m2" and at(track.y, fixed)):
            return None
        low, high = first.position, last.position
        if track.layer == "m2":
            return METAL2 + CROWD * self.ends_near(net, track.y, low, high) + self.metal2_cost(net, track.y, low, high), []
        run = self.rows.band_metal("run", track.y)
        claims = [(position, side, run, RUN) for position, side in spans_between(first, last)]
        return self.claim_cost(net, claims), claims

    def pin_way(self, net, pin, tracks):
        """The cheapest way for a pin to reach the tracks of the wires beside it, or None."""
        needs = sorted({(track.y, track.layer == "m2") for track in tracks})
        best = None
        for pad, spans, cost in metal(pin, needs, self.rows) or []:
            claims = [claim(pin, span) for span in spans]
            total = (CROWD * self.crowded(net, claims) + STRETCH * cost + DOGLEG * (len(tracks) - 1)
                     + self.claim_cost(net, claims))
            if best is None or total < best[0]:
                best = (total, pad, needs, claims)
        return best

    # Search

    def options(self, net, ordered):
        """The cheapest chain of tracks for a net as (cost, wires, ways), or None where its pins share no track."""
        gaps = []
        for first, last in zip(ordered, ordered[1:]):
            found = []
            for track in self.tracks:
                priced = self.wire_cost(net, track, first, last)
                if priced is not None:
                    found.append((track, priced[0], priced[1]))
            gaps.append(found)
        memo = {}

        def way(index, tracks):
            key = (index, tracks)
            if key not in memo:
                memo[key] = self.pin_way(net, ordered[index], tracks)
            return memo[key]

        # Keep the cheapest chain that ends on each track of each wire
        layer = {}
        for track, cost, claims in gaps[0]:
            first = way(0, (track,))
            if first is not None:
                layer[track] = (cost + first[0], [(track, claims)], [first])
        for index in range(1, len(gaps)):
            following = {}
            for track, cost, claims in gaps[index]:
                for before, (total, wires, ways) in layer.items():
                    pin = way(index, tuple(sorted({before, track}, key=lambda t: (t.layer, t.y))))
                    if pin is None:
                        continue
                    value = total + cost + pin[0]
                    if track not in following or value < following[track][0] - 1e-9:
                        following[track] = (value, wires + [(track, claims)], ways + [pin])
            layer = following
        best = None
        for track in self.tracks:
            if track not in layer:
                continue
            last = way(len(ordered) - 1, (track,))
            if last is None:
                continue
            total, wires, ways = layer[track]
            if best is None or total + last[0] < best[0] - 1e-9:
                best = (total + last[0], wires, ways + [last])
        return best

    def route(self):
        """Negotiate until a round ends with no clash, at most ROUNDS rounds."""

        # Widest nets first, then by name for a fixed result
        def width(item):
            net, pins = item
            positions = [p.position for p in pins]
            return (-(max(positions) - min(positions)), net)

        self.nets_in_order = sorted(self.nets().items(), key=width)
        fewest, best_round = None, 0
        for self.rounds in range(1, ROUNDS + 1):
            for net, pins in self.nets_in_order:
                self.rip_up(net, pins)
                self.route_net(net, pins)
            clashes = self.clash_places()
            if not clashes:
                return self.plan()
            if fewest is None or len(clashes) < fewest:
                fewest, best_round = len(clashes), self.rounds
            if self.rounds - best_round >= STALLED:
                break
            for place in clashes:
                self.history[place] = self.history.get(place, 0.0) + HISTORY_STEP
            self.price *= SHARE_GROWTH
        first = sorted(clashes, key=str)[0]
        where = (f"Metal2 {first[1]:.2f} um at position {first[2]}" if first[0] == "m2"
                 else f"Metal1 at position {first[1]} {first[2]}")
        raise RouteError(f"no route after {self.rounds} rounds: nets still meet at {len(clashes)} places, "
                         f"the first {where} ({', '.join(self.clash_nets(first))})")

    def route_net(self, net, pins):
        ordered = chain(pins)
        if len(ordered) > 1:
            best = self.options(net, ordered)
            if best is None:
                raise RouteError(f"net {net} finds no track over positions {ordered[0].position} "
                                 f"to {ordered[-1].position}")
            self.commit(net, ordered, best)
        if net in self.ports and not any(track.layer == "m2" for track, _, _ in self.holding(net)["wires"]):
            self.stub(net, ordered)
        for pin in pins:
            if pin.kind == "gate" and not pin.pad:
                self.settle_pad(pin)

    def commit(self, net, ordered, choice):
        _, wires, ways = choice
        for pin, (_, pad, needs, claims) in zip(ordered, ways):
            self.take(net, claims)
            if pin.kind == "gate":
                pin.pad = pad
            pin.heights = tuple(needs)
        for index, (track, claims) in enumerate(wires):
            self.take(net, claims)
            self.holding(net)["wires"].append((track, ordered[index], ordered[index + 1]))
            if track.layer == "m2":
                self.hold(net, track.y, ordered[index].position, ordered[index + 1].position)

    def settle_pad(self, pin):
        """Put a pad that no route placed on the gate row that costs least."""
        found = []
        for order, name in enumerate(("low", "high", "mid")):
            if name not in pad_rows(pin, self.rows):
                continue
            claims = [claim(pin, self.rows.band_metal(f"{name}_pad"))]
            found.append((CROWD * self.crowded(pin.net, claims) + self.claim_cost(pin.net, claims), order, name,
                          claims))
        _, _, pin.pad, claims = min(found, key=lambda item: item[:2])
        self.take(pin.net, claims)

    def stub(self, net, ordered):
        """A short Metal2 pin on a port that has no trunk, at the place that costs least."""
        fixed = self.fixed.get(net)
        tracks = [fixed] if fixed is not None else self.rows.trunks
        found = []
        for pin in ordered:
            low = high = pin.position
            for track in tracks:
                occupied = self.metal2_cost(net, track, low, high)
                needs = sorted(set(pin.heights) | {(track, True)})
                for pad, spans, cost in metal(pin, needs, self.rows) or []:
                    if pin.kind == "gate" and pin.pad and pad != pin.pad:
                        continue
                    claims = [claim(pin, span) for span in spans]
                    total = (CROWD * (self.crowded(net, claims) + self.ends_near(net, track, low, high, 3))
                             + STRETCH * cost + self.claim_cost(net, claims) + occupied)
                    found.append((total, len(found), pin, track, pad, needs, claims, low, high))
        if not found:
            raise RouteError(f"port {net} finds no track for its pin")

        # The first place in pin and track order among those that cost least
        _, _, pin, track, pad, needs, claims, low, high = min(found, key=lambda item: item[:2])
        self.take(net, claims)
        if pin.kind == "gate":
            pin.pad = pad
        pin.heights = tuple(needs)
        self.hold(net, track, low, high)
        self.holding(net)["stub"] = track

    # Clashes and the result

    def clash_places(self):
        """Every place where two nets' metal clashes: Metal2 positions and band places."""
        found = set()
        for track, held in self.busy.items():
            for i, (a, b, first) in enumerate(held):
                for c, d, second in held[i + 1:]:
                    if first != second and not (b < c or a > d):
                        found |= {("m2", track, position) for position in range(max(a, c), min(b, d) + 1)}
        for place in set(self.band) | set(self.standing):
            items = list(self.standing.get(place, ())) + list(self.band.get(place, ()))
            for i, (span, first, _) in enumerate(items):
                if any(first != second and not metal1_clear(span, other) for other, second, _ in items[i + 1:]):
                    found.add(("band",) + place)
                    break
        return found

    def clash_nets(self, place):
        if place[0] == "m2":
            return sorted({owner for a, b, owner in self.busy[place[1]] if a <= place[2] <= b})
        key = place[1:]
        return sorted({owner for _, owner, _ in list(self.standing.get(key, ())) + list(self.band.get(key, ()))})

    def plan(self):
        plan = Plan(self.pins, contacts=self.contacts)
        for net, held in sorted(self.held.items()):
            for track, first, last in held["wires"]:
                previous = plan.segments[-1] if plan.segments else None
                if previous is not None and previous.net == net and previous.track == track and previous.pins[-1] is first:
                    previous.pins.append(last)
                else:
                    plan.segments.append(Segment(net, track, [first, last]))
            if "stub" in held:
                plan.stubs[net] = held["stub"]
        return plan


def drawn_spans(pin, rows):
    """The Metal1 spans that a routed pin draws in its band column, on the pad row the route chose."""
    ways = metal(pin, list(pin.heights), rows) or []
    for pad, spans, cost in ways:
        if pin.kind != "gate" or pad == pin.pad:
            return spans
    raise RouteError(f"the {pin.kind} of {pin.net} at position {pin.position} cannot reach its heights "
                     f"{[y for y, _ in pin.heights]} from its {pin.pad or 'strap'}")
