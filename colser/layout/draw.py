"""Final shapes and GDS writing."""

from dataclasses import dataclass, field

from . import rules
from .place import PlaceError
from .rules import rule, snap, snap_up
from .template import (LAYERS, NWELL_ABOVE_TOP, NWELL_BESIDE, PSD_BESIDE, RAIL_WIDTH, TAP_CONTACT_OFFSET,
                       TAP_CONTACT_PITCH, TAP_HALF)

LAYER_OF = {"activ": "Activ", "poly": "GatPoly", "cont_act": "Cont", "cont_poly": "Cont", "m1": "Metal1",
            "v1": "Via1", "m2": "Metal2"}


@dataclass
class Drawing:
    name: str
    width: float
    height: float
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)

    def add(self, layer, x0, y0, x1, y1, net=None):
        if x1 - x0 < 1e-9 or y1 - y0 < 1e-9:
            return
        self.shapes.append((layer, snap(x0), snap(y0), snap(x1), snap(y1), net))

    def on(self, layer):
        return [s for s in self.shapes if s[0] == layer]


def fill_strips(drawing, features, rows):
    """Join the diffusion of each strip and refuse notches narrower than Act.b.

    Beside a gate the fill is as high as the gate's channel; where two gates of different widths meet
    across an uncontacted diffusion, the wider diffusion starts Gat.d from the narrower gate's poly.
    """
    strips = {}
    for feature in features:
        for rect in feature.rects:
            if rect.layer == "activ":
                strips.setdefault(rect.strip, []).append((feature.x + rect.x0, feature.x + rect.x1, rect.y1 - rect.y0,
                                                          feature.kind))
    for strip, parts in strips.items():
        parts.sort()
        row = strip[0]

        def box(x0, x1, height):
            y0, y1 = (rows.n_bottom, rows.n_bottom + height) if row == "n" else (rows.p_top - height, rows.p_top)
            drawing.add("Activ", x0, y0, x1, y1)

        for left, right in zip(parts, parts[1:]):
            kinds = (left[3], right[3])
            if kinds == ("gate", "gate") and abs(left[2] - right[2]) > 1e-9:
                # Step up Gat.d away from the narrower gate's poly
                step = left[1] + rule("Gat.d") if left[2] < right[2] else right[0] - rule("Gat.d")
                box(left[1], step, left[2])
                box(step, right[0], right[2])
                continue
            gates = [part[2] for part in (left, right) if part[3] == "gate"]
            box(left[1], right[0], min(gates) if gates else max(left[2], right[2]))
        for index, part in enumerate(parts[1:-1], 1):
            before, after = max(parts[index - 1][2], part[2]), max(parts[index + 1][2], part[2])
            if part[3] == "gate" and before > part[2] + 1e-9 and after > part[2] + 1e-9:
                raise PlaceError(f"a gate of {part[2]} um between wider diffusion leaves a notch at x = {part[0]:.3f}")


def via_places(features):
    """x of every via, by net, track and the position of its feature."""
    places = {}
    for feature in features:
        for rect in feature.rects:
            if rect.layer == "v1":
                centre = round((rect.y0 + rect.y1) / 2, 3)
                places.setdefault((rect.net, centre), []).append((feature.position, feature.x + (rect.x0 + rect.x1) / 2))
    return places


def trunks(drawing, features, plan):
    """Metal2 between the first and last via of each wire on a trunk, and the stubs."""
    vias = via_places(features)
    end = rule("V1.a") / 2 + rule("M2.c1")
    shortest = rules.metal2_min_length()
    width = rule("M2.a") / 2
    pieces = [(s.net, s.track.y, s.low, s.high, False) for s in plan.segments if s.track.layer == "m2"]
    pieces += [(net, y, None, None, True) for net, y in plan.stubs.items()]
    wires = []
    for net, track, low, high, stub in pieces:
        xs = [x for position, x in vias.get((net, round(track, 3)), [])
              if stub or low <= position <= high]
        if len(xs) < (1 if stub else 2):
            raise PlaceError(f"the Metal2 wire of {net} on {track} um reaches fewer vias than its pins")
        if stub:
            wires.append([net, track, min(xs) - shortest / 2, max(xs) + shortest / 2])
        else:
            wires.append([net, track, min(xs) - end, max(xs) + end])

    # Join wires of one net on one track that end closer than M2.b, as a net that leaves its trunk for
    # a short run and comes back does
    wires = join(wires)

    # Lengthen short wires to the area rule, into the room their track leaves on either side
    for wire in sorted(wires, key=lambda w: (w[1], w[2])):
        need = shortest - (wire[3] - wire[2])
        if need <= 1e-9:
            continue
        others = [w for w in wires if w is not wire and abs(w[1] - wire[1]) < 1e-6 and w[0] != wire[0]]
        left_limit = max([w[3] + rule("M2.b") for w in others if w[3] <= wire[2] + 1e-9] + [rule("M2.b") / 2])
        right_limit = min([w[2] - rule("M2.b") for w in others if w[2] >= wire[3] - 1e-9] +
                          [drawing.width - rule("M2.b") / 2])
        left_room, right_room = max(0.0, wire[2] - left_limit), max(0.0, right_limit - wire[3])
        grow_left = min(left_room, max(need / 2, need - right_room))
        grow_right = min(right_room, need - grow_left)
        wire[2], wire[3] = snap(wire[2] - grow_left), snap_up(wire[3] + grow_right)
        if wire[3] - wire[2] < shortest - 1e-9:
            raise PlaceError(f"Metal2 of {wire[0]} on track {wire[1]} has no room for the area rule")
    wires = [tuple(w[:2]) + (snap(w[2]), snap(w[3])) for w in join(wires)]
    for net, track, left, right in wires:
        drawing.add("Metal2", left, track - width, right, track + width, net)
    for a in wires:
        for b in wires:
            if a[0] < b[0] and abs(a[1] - b[1]) < 1e-6 and a[2] < b[3] + rule("M2.b") - 1e-9 and b[2] < a[3] + rule("M2.b") - 1e-9:
                raise PlaceError(f"Metal2 of {a[0]} and {b[0]} come closer than M2.b on track {a[1]}")
        if a[2] < rule("M2.b") / 2 - 1e-9 or a[3] > drawing.width - rule("M2.b") / 2 + 1e-9:
            raise PlaceError(f"Metal2 of {a[0]} reaches the cell edge")
    return wires


def join(wires):
    """Wires with those of one net on one track that end closer than M2.b joined into one."""
    joined = []
    for wire in sorted(wires, key=lambda w: (w[1], w[0], w[2])):
        last = joined[-1] if joined else None
        if last and last[0] == wire[0] and abs(last[1] - wire[1]) < 1e-6 and wire[2] < last[3] + rule("M2.b") - 1e-9:
            last[3] = max(last[3], wire[3])
        else:
            joined.append(list(wire))
    return joined


def runs(drawing, features, plan):
    """Metal1 along a gate row between the pads and straps of each wire routed there."""
    half = rules.band_strap_width() / 2
    for segment in plan.segments:
        if segment.track.layer != "m1":
            continue
        net, y = segment.net, segment.track.y
        xs = [feature.x + (rect.x0 + rect.x1) / 2 for feature in features for rect in feature.rects
              if rect.layer == "m1" and rect.net == net and segment.low <= feature.position <= segment.high
              and rect.y0 <= y - half + 1e-9 and rect.y1 >= y + half - 1e-9]
        if len(xs) < 2:
            raise PlaceError(f"the Metal1 run of {net} reaches fewer than two of its pins")
        drawing.add("Metal1", min(xs), y - half, max(xs), y + half, net)


def frame(drawing, rows):
    """Rails, taps, wells and implants of the template."""
    width, height = drawing.width, drawing.height
    half_rail = RAIL_WIDTH / 2
    drawing.add("Metal1", 0, -half_rail, width, half_rail, "VSS")
    drawing.add("Metal1", 0, height - half_rail, width, height + half_rail, "VDD")
    drawing.add("Activ", 0, -TAP_HALF, width, TAP_HALF)
    drawing.add("Activ", 0, height - TAP_HALF, width, height + TAP_HALF)
    half_cut = rule("Cnt.a") / 2
    x = TAP_CONTACT_OFFSET
    while x + half_cut <= width:
        drawing.add("Cont", x - half_cut, -half_cut, x + half_cut, half_cut)
        drawing.add("Cont", x - half_cut, height - half_cut, x + half_cut, height + half_cut)
        x += TAP_CONTACT_PITCH
    drawing.add("pSD", -PSD_BESIDE, rows.psd_tap[0], width + PSD_BESIDE, rows.psd_tap[1])
    drawing.add("pSD", -PSD_BESIDE, rows.psd[0], width + PSD_BESIDE, rows.psd[1])
    drawing.add("NWell", -NWELL_BESIDE, rows.nwell[0], width + NWELL_BESIDE, rows.nwell[1])
    drawing.add("prBoundary", 0, 0, width, height)


def jogs(drawing, features, sequence, rows):
    """Poly across the band between the gates of each crossed pass-gate pair."""
    gates = {feature.position: feature for feature in features if feature.kind == "gate"}
    bottom, top = rows.jog_span()
    for first, second in sequence.jogs:
        left, right = sorted((gates[2 * first + 1], gates[2 * second + 1]), key=lambda f: f.x)
        finger = sequence.columns[first].n.finger
        half = finger.length / 2
        drawing.add("GatPoly", left.x - half, bottom, right.x + half, top, finger.gate)


def assemble(name, features, plan, rows, width, ports, sequence):
    drawing = Drawing(name, width, rows.height)
    for feature in features:
        for rect in feature.rects:
            drawing.add(LAYER_OF[rect.layer], feature.x + rect.x0, rect.y0, feature.x + rect.x1, rect.y1, rect.net)
    jogs(drawing, features, sequence, rows)
    fill_strips(drawing, features, rows)
    wires = trunks(drawing, features, plan)
    runs(drawing, features, plan)
    frame(drawing, rows)

    # Label every port on its pin metal
    for net, track, left, right in wires:
        if net in ports:
            half = rule("M2.a") / 2
            drawing.add("Metal2.pin", left, track - half, right, track + half, net)
            drawing.pins.setdefault(net, []).append(("Metal2", left, snap(track - half), right, snap(track + half)))
            drawing.labels.append(("Metal2.text", net, snap((left + right) / 2), track))
    half_rail = RAIL_WIDTH / 2
    for net, y in (("VSS", 0.0), ("VDD", rows.height)):
        drawing.add("Metal1.pin", 0, y - half_rail, width, y + half_rail, net)
        drawing.pins[net] = [("Metal1", 0.0, snap(y - half_rail), width, snap(y + half_rail))]
        drawing.labels.append(("Metal1.text", net, snap(width / 2), y))
    missing = set(ports) - set(drawing.pins)
    if missing:
        raise PlaceError(f"ports {sorted(missing)} have no pin metal")
    return drawing


def write_gds(drawing, path):
    import gdstk

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(drawing.name)
    for layer, x0, y0, x1, y1, net in drawing.shapes:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    for layer, text, x, y in drawing.labels:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))
    library.write_gds(str(path))
