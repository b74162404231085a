"""Feature placement by one-dimensional compaction."""

import math
from dataclasses import dataclass, field

from . import rules
from .route import drawn_spans
from .rules import rule, snap, snap_up
from .template import PSD_BESIDE, SITE_WIDTH, STRAP_JOIN


def gate_pad_half():
    """Half the side of a gate's poly pad: half a contact and its poly enclosure."""
    return rule("Cnt.a") / 2 + rule("Cnt.d")


class PlaceError(Exception):
    pass


@dataclass
class Rect:
    layer: str
    x0: float
    x1: float
    y0: float
    y1: float
    net: str = None
    strip: object = None
    owner: frozenset = frozenset()
    channels: tuple = ()


@dataclass(frozen=True)
class Mark:
    """Where a net's source or drain diffusion ends, for the least distances between nodes."""
    net: str
    row: str
    x0: float
    x1: float
    y0: float
    y1: float


@dataclass
class Feature:
    name: str
    position: int
    kind: str
    rects: list = field(default_factory=list)
    x: float = None
    net: str = None
    marks: list = field(default_factory=list)


class Apart:
    """Least distances between the diffusions of node pairs, as (net, row) pairs in either order."""

    def __init__(self, rows=(), distance=0.0):
        self.distance = distance
        self.table = {}
        for row in rows:
            for first in row.first_kinds:
                for second in row.second_kinds:
                    self.table[frozenset(((row.first, first), (row.second, second)))] = distance
        self.nets = {net for key in self.table for net, _ in key}

    def __bool__(self):
        return bool(self.table)

    def between(self, net_a, row_a, net_b, row_b):
        if net_a is None or net_b is None or net_a == net_b:
            return None
        return self.table.get(frozenset(((net_a, row_a), (net_b, row_b))))

    def across(self, net_a, row_a, net_b, row_b, gap):
        """Least horizontal gap between two diffusions that stand gap apart vertically, or None."""
        least = self.between(net_a, row_a, net_b, row_b)
        if least is None or gap >= least - 1e-9:
            return None
        return snap_up(math.sqrt(least * least - max(gap, 0.0) ** 2))


def half_space(layer):
    """Least distance from a shape to the cell edge, half its spacing rule so that abutted cells meet it.

    Diffusion also keeps pSD.c inside the pSD that the template draws PSD_BESIDE beyond the edge.
    """
    spacing = {"activ": rule("Act.b"), "poly": rule("Gat.b"), "m1": rule("M1.b"), "m2": rule("M2.b"),
               "cont_act": rule("Cnt.b"), "cont_poly": rule("Cnt.b"), "v1": rule("V1.b")}[layer]
    if layer == "activ":
        return max(snap_up(spacing / 2), snap_up(rule("pSD.c") - PSD_BESIDE))
    return snap_up(spacing / 2)


class Spacing:
    def __init__(self, apart=None):
        self.apart = apart or Apart()

    def between(self, a, b):
        layers = tuple(sorted((a.layer, b.layer)))
        if layers == ("activ", "activ"):
            return None if a.strip == b.strip else rule("Act.b")
        if layers == ("poly", "poly"):
            return rule("Gat.b")
        if layers == ("activ", "poly"):
            # A gate's poly may touch diffusion of its own strip only as high as its own channel
            activ, poly = (a, b) if a.layer == "activ" else (b, a)
            inside = any(y0 - 1e-9 <= activ.y0 and activ.y1 <= y1 + 1e-9 for y0, y1 in poly.channels)
            return None if activ.strip in poly.owner and inside else rule("Gat.d")
        if layers == ("cont_act", "poly"):
            return rule("Cnt.f")
        if layers in (("cont_act", "cont_act"), ("cont_act", "cont_poly"), ("cont_poly", "cont_poly")):
            return rule("Cnt.b")
        if layers == ("activ", "cont_poly"):
            return rule("Cnt.e")
        if layers == ("m1", "m1"):
            return rule("M1.b")
        if layers == ("v1", "v1"):
            return rule("V1.b")
        if layers == ("m2", "m2"):
            return None if a.net == b.net else rule("M2.b")
        return None


def required(previous, feature, spacing):
    """Least x of feature after a placed feature."""
    least = None
    for a in previous.rects:
        for b in feature.rects:
            space = spacing.between(a, b)
            if space is None:
                continue
            gap = max(a.y0 - b.y1, b.y0 - a.y1)
            if gap >= space - 1e-9:
                continue
            x = previous.x + a.x1 - b.x0 + space
            least = x if least is None else max(least, x)
    if not spacing.apart:
        return least

    # Keep spaced nodes apart, diagonally where they sit in different rows
    for a in previous.marks:
        for b in feature.marks:
            gap = max(a.y0 - b.y1, b.y0 - a.y1)
            space = spacing.apart.across(a.net, a.row, b.net, b.row, gap)
            if space is None:
                continue
            x = previous.x + a.x1 - b.x0 + space
            least = x if least is None else max(least, x)
    return least


def compact(features, spacing):
    """Place features left to right at the least x that every rule allows."""
    placed = []
    last_gate = None
    for feature in features:
        x = max(half_space(r.layer) - r.x0 for r in feature.rects)
        if feature.kind == "gate":
            anchors = placed
        else:
            anchors = [last_gate] if last_gate else []
        for anchor in anchors:
            x = max(x, anchor.x)
        for other in placed:
            least = required(other, feature, spacing)
            if least is not None:
                x = max(x, least)
        feature.x = snap_up(x)
        placed.append(feature)
        if feature.kind == "gate":
            last_gate = feature
    right = max(f.x + r.x1 + half_space(r.layer) for f in features for r in f.rects)
    return right


def outline_width(right):
    sites = int(round(right / SITE_WIDTH, 6))
    if sites * SITE_WIDTH < right - 1e-9:
        sites += 1
    return round(sites * SITE_WIDTH, 4)


def centre(features, right, width):
    shift = snap((width - right) / 2)
    for feature in features:
        feature.x = round(feature.x + shift, 4)
    return shift


def strips_of(sequence):
    """Strip number of every gate and contact in each row."""
    gate_strip = {}
    contact_strip = {}
    count = 0
    for row in ("n", "p"):
        current = None
        for position, (kind, item) in enumerate(sequence.positions()):
            if kind == "gate":
                if getattr(item, row) is not None:
                    if current is None:
                        count += 1
                        current = (row, count)
                    gate_strip[(position, row)] = current
                else:
                    current = None
                continue
            shared = getattr(item, f"{row}_shared")
            if shared:
                contact_strip[(position, row, "mid")] = current
            else:
                contact_strip[(position, row, "left")] = current
                if getattr(item, f"{row}_right"):
                    count += 1
                    current = (row, count)
                    contact_strip[(position, row, "right")] = current
                else:
                    current = None
    return gate_strip, contact_strip


def region_height(sequence, position, row, side="mid"):
    """Diffusion height of a contact in a slot: its own strip's gate, or the wider of the two gates that
    share it. An end of a strip takes the height of its own gate only, so a strip that stops beside a
    wider one keeps its own width."""
    items = sequence.positions()
    widths = []
    neighbours = {"left": (position - 1,), "right": (position + 1,), "mid": (position - 1, position + 1)}[side]
    for neighbour in neighbours:
        if 0 <= neighbour < len(items):
            placed = getattr(items[neighbour][1], row)
            if placed is not None:
                widths.append(placed.finger.width)
    return max(widths)


class Builder:
    def __init__(self, sequence, plan, rows):
        self.sequence = sequence
        self.plan = plan
        self.rows = rows
        self.gate_strip, self.contact_strip = strips_of(sequence)
        self.roles = self.via_roles()

    def via_roles(self):
        """How far each via's Metal2 reaches on either side: to the trunk where the wire goes on, to an
        endcap where it ends, or the length of a stub."""
        roles = {}
        for segment in self.plan.segments:
            if segment.track.layer != "m2":
                continue
            ordered = sorted(segment.pins, key=lambda p: p.place())
            for index, pin in enumerate(ordered):
                roles[(id(pin), segment.track.y)] = (index > 0, index < len(ordered) - 1)
        for net, track in self.plan.stubs.items():
            for pin in self.plan.pins:
                if pin.net == net and any(abs(y - track) < 1e-9 for y in pin.vias):
                    roles[(id(pin), track)] = "stub"
        return roles

    def via_rects(self, pin, track):
        half = rule("V1.a") / 2
        rects = [Rect("v1", -half, half, snap(track - half), snap(track + half), pin.net)]
        end = snap(half + rule("M2.c1"))
        role = self.roles.get((id(pin), track))
        if role is None:
            raise PlaceError(f"the via of {pin.net} at position {pin.position} on {track} um belongs to no wire")
        if role == "stub":
            extent = (-rules.metal2_min_length() / 2, rules.metal2_min_length() / 2)
        else:
            extent = (-half if role[0] else -end, half if role[1] else end)
        width = rule("M2.a") / 2
        rects.append(Rect("m2", snap(extent[0]), snap(extent[1]), snap(track - width), snap(track + width), pin.net))
        return rects

    def features(self):
        pins_at = {}
        for pin in self.plan.pins:
            pins_at.setdefault(pin.position, []).append(pin)
        features = []
        order = {"left": 0, "mid": 1, "right": 2}
        for position, (kind, item) in enumerate(self.sequence.positions()):
            if kind == "gate":
                features.append(self.gate(position, item, pins_at.get(position, [])))
                continue
            contacts = [c for c in self.plan.contacts if c[2] == position]
            contacts.sort(key=lambda c: (order[c[1]], c[0]))
            for row, side, _, net in contacts:
                pin = next((p for p in pins_at.get(position, []) if p.row == row and p.side == side and p.kind != "gate"), None)
                features.append(self.contact(position, row, side, net, pin))
        return features

    def contact_rows(self, row, height):
        """Contact y ranges inside the diffusion of a row, away from the gate pads."""
        size, pitch = rule("Cnt.a"), rule("Cnt.a") + rule("Cnt.b")
        found = []
        if row == "n":
            bottom = snap(self.rows.n_bottom + rule("Cnt.c"))
            limit = min(self.rows.n_bottom + height - rule("Cnt.c"), self.rows.n_strap_top - rule("M1.c1"))
            while bottom + size <= limit + 1e-9:
                found.append((bottom, snap(bottom + size)))
                bottom = snap(bottom + pitch)
        else:
            top = snap(self.rows.p_top - rule("Cnt.c"))
            limit = max(self.rows.p_top - height + rule("Cnt.c"), self.rows.p_strap_bottom + rule("M1.c1"))
            while top - size >= limit - 1e-9:
                found.append((snap(top - size), top))
                top = snap(top - pitch)
        return found

    def row_part(self, position, row, side, net, tracks):
        """Diffusion, contacts and strap of one row; returns rects and the strap's y range."""
        height = region_height(self.sequence, position, row, side)
        strip = self.contact_strip[(position, row, side)]
        half = rule("Cnt.a") / 2
        enclosure = half + rule("Cnt.c")
        rects = []
        if row == "n":
            rects.append(Rect("activ", -enclosure, enclosure, self.rows.n_bottom, snap(self.rows.n_bottom + height), net, strip))
        else:
            rects.append(Rect("activ", -enclosure, enclosure, snap(self.rows.p_top - height), self.rows.p_top, net, strip))
        cuts = self.contact_rows(row, height)
        if not cuts:
            raise PlaceError(f"no contact fits the {row.upper()} diffusion of {net} at position {position}")
        for y0, y1 in cuts:
            rects.append(Rect("cont_act", -half, half, y0, y1, net))
        low = min(y0 for y0, _ in cuts) - rule("M1.c1")
        high = max(y1 for _, y1 in cuts) + rule("M1.c1")
        reach = rule("V1.a") / 2 + rule("V1.c")
        for track in tracks:
            low, high = min(low, track - reach), max(high, track + reach)
        if net == "VSS":
            low = 0.0
        elif net == "VDD":
            high = self.rows.height
        else:
            # Grow the strap to the Metal1 area rule away from the gate band
            need = rules.metal1_min_length(rules.strap_width())
            if high - low < need:
                if row == "n":
                    low = max(self.rows.vss_top + rule("M1.b"), high - need)
                    high = max(high, low + need)
                else:
                    high = min(self.rows.vdd_bottom - rule("M1.b"), low + need)
                    low = min(low, high - need)
        return rects, (snap(low), snap(high))

    def contact(self, position, row, side, net, pin):
        feature = Feature(f"{net}@{position}{row}{side}", position, "contact", net=net)
        half_strap = rules.strap_width() / 2
        half_band = rules.band_strap_width() / 2
        vias = pin.vias if pin else []
        rows_here = ("n", "p") if row == "np" else (row,)
        spans = {}
        for part in rows_here:
            own = self.rows.n_trunks if part == "n" else self.rows.p_trunks
            tracks = [y for y in vias if any(abs(y - t) < 1e-9 for t in own)]
            rects, spans[part] = self.row_part(position, part, side, net, tracks)
            feature.rects += rects
            feature.marks += [Mark(net, part, r.x0, r.x1, r.y0, r.y1) for r in rects if r.layer == "activ"]
            feature.rects.append(Rect("m1", -half_strap, half_strap, spans[part][0], spans[part][1], net))
        if row == "np":
            feature.rects.append(Rect("m1", -half_band, half_band, spans["n"][1] - STRAP_JOIN, spans["p"][0] + STRAP_JOIN,
                                      net))
        elif pin is not None:
            for low, high in drawn_spans(pin, self.rows):
                if row == "n":
                    feature.rects.append(Rect("m1", -half_band, half_band, spans["n"][1] - STRAP_JOIN, high, net))
                else:
                    feature.rects.append(Rect("m1", -half_band, half_band, low, spans["p"][0] + STRAP_JOIN, net))
        for track in vias:
            feature.rects += self.via_rects(pin, track)
        return feature

    def gate(self, position, column, pins):
        feature = Feature(f"gate@{position}", position, "gate")
        length = self.channels(feature, column)
        self.gate_marks(feature, column, length)
        pads = self.gate_pads(feature, pins)
        self.poly_lines(feature, column, length, pads)
        if not pins:
            raise PlaceError(f"gate {column.label()} has no contact")
        return feature

    def channels(self, feature, column):
        """Draw the channel diffusion of each row the gate crosses; return the gate length."""
        length = None
        for row in ("n", "p"):
            placed = getattr(column, row)
            if placed is None:
                continue
            finger = placed.finger
            length = finger.length if length is None else length
            if abs(finger.length - length) > 1e-9:
                raise PlaceError(f"gate {column.label()} joins two gate lengths")
            strip = self.gate_strip[(feature.position, row)]
            if row == "n":
                y0, y1 = self.rows.n_bottom, snap(self.rows.n_bottom + finger.width)
            else:
                y0, y1 = snap(self.rows.p_top - finger.width), self.rows.p_top
            feature.rects.append(Rect("activ", -length / 2, length / 2, y0, y1, None, strip))
        return length

    def gate_marks(self, feature, column, length):
        """Mark the diffusion on either side of each channel, as high as the wider gate beside it."""
        rows = self.rows
        for row in ("n", "p"):
            placed = getattr(column, row)
            if placed is None:
                continue
            for net, x, slot in ((placed.left, -length / 2, feature.position - 1),
                                 (placed.right, length / 2, feature.position + 1)):
                height = region_height(self.sequence, slot, row)
                y0, y1 = (rows.n_bottom, snap(rows.n_bottom + height)) if row == "n" else (snap(rows.p_top - height), rows.p_top)
                feature.marks.append(Mark(net, row, x, x, y0, y1))

    def gate_poly(self, feature, half, low, high, net):
        """Poly of a gate, which may touch the diffusion of its own strips within its channels."""
        owner = frozenset(self.gate_strip[(feature.position, row)] for row in ("n", "p")
                          if (feature.position, row) in self.gate_strip)
        channels = tuple((r.y0, r.y1) for r in feature.rects if r.layer == "activ")
        return Rect("poly", -half, half, low, high, net, owner=owner, channels=channels)

    def gate_pads(self, feature, pins):
        """Draw the poly pad, contact, Metal1 and vias of each gate pin; return (pin, y) by pin row."""
        rows = self.rows
        pad_size = gate_pad_half()
        half_cut = rule("Cnt.a") / 2
        half_pad = rules.strap_width() / 2
        pads = {}
        for pin in pins:
            y = rows.gate_row(pin.pad)
            pads[pin.row] = (pin, y)
            feature.rects.append(self.gate_poly(feature, pad_size, snap(y - pad_size), snap(y + pad_size), pin.net))
            feature.rects.append(Rect("cont_poly", -half_cut, half_cut, snap(y - half_cut), snap(y + half_cut), pin.net))
            (low, high), = drawn_spans(pin, rows)
            if pin.pad == "mid" and (low, high) == rows.band_metal("mid_pad"):
                # A short, wide pad on the middle row leaves the runs of the other gate rows room to pass
                half_wide = rows.mid_pad_width / 2
                feature.rects.append(Rect("m1", -half_wide, half_wide, rows.mid_pad[0], rows.mid_pad[1], pin.net))
            else:
                feature.rects.append(Rect("m1", -half_pad, half_pad, snap(low), snap(high), pin.net))
            for track in pin.vias:
                feature.rects += self.via_rects(pin, track)
        return pads

    def poly_lines(self, feature, column, length, pads):
        """Draw the poly lines from the row ends to their pads."""
        rows = self.rows
        pad_size = gate_pad_half()
        half_line = length / 2
        bottom = snap(rows.n_bottom - rule("Gat.c"))
        top = snap(rows.p_top + rule("Gat.c"))
        if "np" in pads:
            y = pads["np"][1]
            low = bottom if column.n else snap(y - pad_size)
            high = top if column.p else snap(y + pad_size)
            feature.rects.append(self.gate_poly(feature, half_line, low, high, pads["np"][0].net))
        jog = rows.jog_span() if column.jog else None
        for row in ("n", "p"):
            if row not in pads:
                if row == "p" and column.jog == "p_down":
                    # The P gate of a crossed pair comes down to the jog, which joins it to its net
                    net = column.p.finger.gate
                    feature.rects.append(self.gate_poly(feature, half_line, jog[0], top, net))
                continue
            pin, y = pads[row]
            if row == "n":
                line_top = snap(y + pad_size) if column.jog != "n_up" else max(snap(y + pad_size), jog[1])
                feature.rects.append(self.gate_poly(feature, half_line, bottom, line_top, pin.net))
            else:
                feature.rects.append(self.gate_poly(feature, half_line, snap(y - pad_size), top, pin.net))
