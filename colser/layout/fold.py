"""Transistor folding."""

from dataclasses import dataclass

from .rules import GRID, rule, snap


class FoldError(Exception):
    pass


@dataclass
class Finger:
    device: str
    index: int
    kind: str
    gate: str
    drain: str
    source: str
    width: float
    length: float


def contact_width_min():
    """Least finger width that holds a source/drain contact."""
    return snap(rule("Cnt.a") + 2 * rule("Cnt.c"))


def nanometres(value, name):
    """A width in whole grid steps, or an error when it is off the grid."""
    steps = round(value / GRID, 6)
    if abs(steps - round(steps)) > 1e-6:
        raise FoldError(f"{name}: w = {value} um is off the {GRID * 1000:.0f} nm grid")
    return int(round(steps))


def split(name, width, count, limit=None):
    """Widths of count fingers on the grid that add up to width exactly.

    The fingers are equal, rounded down to the grid, and the last one takes what the rounding left.
    Where that would make the last finger wider than limit, the rest is spread one grid step at a time
    over the last fingers instead.
    """
    steps = nanometres(width, name)
    base = steps // count
    if base < 1:
        raise FoldError(f"{name}: w = {width} um does not split into {count} fingers")
    widths = [base] * (count - 1) + [steps - base * (count - 1)]
    if limit is not None and widths[-1] * GRID > limit + 1e-9:
        extra = steps - base * count
        widths = [base] * (count - extra) + [base + 1] * extra
    return [round(w * GRID, 4) for w in widths]


def fewest(device, limit):
    """The fewest fingers, at least the netlist's own count, whose widths all fit the row."""
    if limit < contact_width_min():
        raise FoldError(f"{device.name}: the row takes {limit} um, under a contacted diffusion")
    count = max(device.fingers, 1)
    while max(split(device.name, device.w, count, limit)) > limit + 1e-9:
        count += 1
    return count


def fold(devices, rows, split_gates=frozenset()):
    """Split every transistor into the fewest fingers that fit its row.

    A device named in split_gates is to share a column with a finger of another gate, so its pad sits on
    the low or high gate row and its fingers take that row's narrower limit. Where a gate net drives
    exactly one N and one P device, both take the larger of their two counts, so that every N finger has
    a P finger to share its gate column.
    """
    def limit(device):
        if device.name in split_gates:
            return rows.n_split_max if device.kind == "n" else rows.p_split_max
        return rows.n_width_max if device.kind == "n" else rows.p_width_max

    limits = {device.name: limit(device) for device in devices}
    counts = {device.name: fewest(device, limits[device.name]) for device in devices}
    by_gate = {}
    for device in devices:
        by_gate.setdefault(device.gate, {"n": [], "p": []})[device.kind].append(device)
    for kinds in by_gate.values():
        if len(kinds["n"]) == 1 and len(kinds["p"]) == 1:
            n, p = kinds["n"][0], kinds["p"][0]
            both = max(counts[n.name], counts[p.name])
            if all(min(split(d.name, d.w, both, limits[d.name])) >= contact_width_min() - 1e-9 for d in (n, p)):
                counts[n.name] = counts[p.name] = both

    fingers = []
    for device in devices:
        if device.l < rule("Gat.a") - 1e-9:
            raise FoldError(f"{device.name}: l = {device.l} um is under Gat.a")
        widths = split(device.name, device.w, counts[device.name], limits[device.name])
        if min(widths) < contact_width_min() - 1e-9:
            raise FoldError(f"{device.name}: finger of {min(widths)} um is narrower than a contacted diffusion "
                            f"({contact_width_min()} um)")
        for index, width in enumerate(widths):
            # Alternate source and drain so fingers of one device share diffusion
            drain, source = (device.drain, device.source) if index % 2 == 0 else (device.source, device.drain)
            fingers.append(Finger(device.name, index, device.kind, device.gate, drain, source, width, device.l))
    return fingers
