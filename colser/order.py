"""Gate order and cut count."""

from dataclasses import dataclass, field
from functools import lru_cache

from .netlist import SUPPLIES


class OrderError(Exception):
    pass


@dataclass
class Placed:
    finger: object
    left: str
    right: str

    def flipped(self):
        return Placed(self.finger, self.right, self.left)


@dataclass
class Column:
    n: Placed = None
    p: Placed = None
    stage: int = 0
    copy: int = 0

    def gate(self, row):
        placed = getattr(self, row)
        return placed.finger.gate if placed else None

    def label(self):
        parts = [f"{getattr(self, row).finger.device}.{getattr(self, row).finger.index}" for row in ("n", "p") if getattr(self, row)]
        return "/".join(parts)


@dataclass
class Slot:
    """Diffusion between two gate columns, per row: a shared net or the ends of two strips."""
    n_left: str = None
    n_right: str = None
    p_left: str = None
    p_right: str = None
    n_shared: bool = False
    p_shared: bool = False
    n_contacted: bool = True
    p_contacted: bool = True
    pair_gap: bool = False


@dataclass
class Sequence:
    columns: list
    slots: list
    stages: list = field(default_factory=list)

    def positions(self):
        """Slots at even positions and columns at odd ones."""
        items = []
        for index, column in enumerate(self.columns):
            items.append(("slot", self.slots[index]))
            items.append(("gate", column))
        items.append(("slot", self.slots[-1]))
        return items


def channel_groups(fingers):
    """Fingers joined through source and drain, supplies aside."""
    parent = list(range(len(fingers)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    owner = {}
    for index, finger in enumerate(fingers):
        for net in (finger.drain, finger.source):
            if net in SUPPLIES:
                continue
            if net in owner:
                parent[find(index)] = find(owner[net])
            else:
                owner[net] = index
    groups = {}
    for index in range(len(fingers)):
        groups.setdefault(find(index), []).append(fingers[index])
    return list(groups.values())


def make_columns(group):
    """Pair N and P fingers on one gate net, then transmission pairs, then singles."""
    n_list = [f for f in group if f.kind == "n"]
    p_list = [f for f in group if f.kind == "p"]
    columns = []
    for finger in list(n_list):
        match = next((p for p in p_list if p.gate == finger.gate), None)
        if match:
            p_list.remove(match)
            n_list.remove(finger)
            columns.append((finger, match))
    for finger in list(n_list):
        match = next((p for p in p_list if {p.drain, p.source} == {finger.drain, finger.source}), None)
        if match:
            p_list.remove(match)
            n_list.remove(finger)
            columns.append((finger, match))
    columns += [(f, None) for f in n_list] + [(None, f) for f in p_list]
    return columns


def orientations(finger):
    if finger is None:
        return [None]
    return [Placed(finger, finger.source, finger.drain), Placed(finger, finger.drain, finger.source)]


def best_order(columns, facing):
    """Least strips over both rows, then a facing net at the right end."""
    count = len(columns)
    if count > 16:
        raise OrderError(f"a stage of {count} gate columns is too large to order")
    choices = [[(n, p) for n in orientations(column[0]) for p in orientations(column[1])] for column in columns]

    @lru_cache(maxsize=None)
    def solve(used, last_n, last_p):
        if used == (1 << count) - 1:
            end = 0 if (last_n in facing or last_p in facing) else 1
            return (0, end), ()
        best = None
        for index in range(count):
            if used & (1 << index):
                continue
            for n, p in choices[index]:
                strips = 0
                if n is not None and (last_n is None or n.left != last_n):
                    strips += 1
                if p is not None and (last_p is None or p.left != last_p):
                    strips += 1
                cost, rest = solve(used | (1 << index), n.right if n else None, p.right if p else None)
                total = (cost[0] + strips, cost[1])
                if best is None or total < best[0]:
                    best = (total, ((n, p),) + rest)
        return best

    cost, path = solve(0, None, None)
    return cost, list(path)


def internal_nets(fingers, ports):
    """Nets seen only as the diffusion between two fingers: they need no contact."""
    terminals, gates = {}, set()
    for finger in fingers:
        gates.add(finger.gate)
        for net in (finger.drain, finger.source):
            terminals[net] = terminals.get(net, 0) + 1
    return {net for net, uses in terminals.items()
            if uses == 2 and net not in gates and net not in ports and net not in SUPPLIES}


def order(fingers, circuit, pairs):
    groups = channel_groups(fingers)
    first = {a: index for index, (a, b) in enumerate(pairs)}
    second = {b: index for index, (a, b) in enumerate(pairs)}

    # Stage and copy of each channel group
    device_index = {device.name: index for index, device in enumerate(circuit.devices)}
    tagged, unpaired = [], []
    for group in groups:
        nets = {f.drain for f in group} | {f.source for f in group}
        copies = {1 for net in nets if net in first} | {2 for net in nets if net in second}
        stages = {first[net] for net in nets if net in first} | {second[net] for net in nets if net in second}
        if len(copies) > 1:
            raise OrderError(f"the group of {group[0].device} holds nets of both copies: {sorted(nets)}")
        if stages:
            tagged.append((min(stages), copies.pop(), min(device_index[f.device] for f in group), group))
        else:
            unpaired.append(group)

    # Put a group with no pair net just before the first stage it drives, or else just after the
    # last stage that drives it, so that clock and output inverters sit next to their stages
    for group in unpaired:
        nets = ({f.drain for f in group} | {f.source for f in group}) - set(SUPPLIES)
        gates = {f.gate for f in group}
        driven = [stage for stage, _, _, other in tagged if nets & {f.gate for f in other}]
        driving = [stage for stage, _, _, other in tagged
                   if gates & ({f.drain for f in other} | {f.source for f in other})]
        if driven:
            stage = min(driven) - 0.5
        elif driving:
            stage = max(driving) + 0.5
        else:
            stage = len(pairs) + min(device_index[f.device] for f in group)
        tagged.append((stage, 0, min(device_index[f.device] for f in group), group))
    tagged.sort(key=lambda item: item[:3])
    tagged = [(stage, copy, group) for stage, copy, _, group in tagged]

    # Order each group, copy 2 mirrored so that its pair nets face copy 1
    pair_nets = {a for a, b in pairs} | {b for a, b in pairs}
    columns, stages = [], []
    for stage, copy, group in tagged:
        nets = {f.drain for f in group} | {f.source for f in group}
        cost, path = best_order(make_columns(group), frozenset(nets & pair_nets))
        placed = [Column(n, p, stage, copy) for n, p in path]
        if copy == 2:
            placed = [Column(c.n.flipped() if c.n else None, c.p.flipped() if c.p else None, stage, copy)
                      for c in reversed(placed)]
        stages.append({"stage": stage, "copy": copy, "strips": cost[0], "facing": cost[1] == 0,
                       "devices": sorted({f.device for f in group})})
        columns.extend(placed)

    internal = internal_nets(fingers, set(circuit.ports))
    slots = [make_slot(columns[i - 1] if i else None, columns[i] if i < len(columns) else None, internal)
             for i in range(len(columns) + 1)]
    return Sequence(columns, slots, stages)


def make_slot(left, right, internal):
    slot = Slot()
    for row in ("n", "p"):
        a = getattr(left, row).right if left and getattr(left, row) else None
        b = getattr(right, row).left if right and getattr(right, row) else None
        same_group = left is not None and right is not None and (left.stage, left.copy) == (right.stage, right.copy)
        pair_boundary = left is not None and right is not None and left.stage == right.stage and left.copy != right.copy
        if pair_boundary:
            slot.pair_gap = True
        shared = a is not None and a == b and not pair_boundary and (same_group or a in SUPPLIES)
        setattr(slot, f"{row}_shared", shared)
        setattr(slot, f"{row}_left", a)
        setattr(slot, f"{row}_right", None if shared else b)
        setattr(slot, f"{row}_contacted", not (shared and a in internal))
    return slot


def pins_by_position(sequence):
    """Positions at which each signal net needs a connection, and the rows it is seen in."""
    pins, kinds = {}, {}
    for position, (kind, item) in enumerate(sequence.positions()):
        found = {}
        if kind == "gate":
            for net in (item.gate("n"), item.gate("p")):
                found[net] = "gate"
        else:
            for row in ("n", "p"):
                if getattr(item, f"{row}_contacted"):
                    for net in (getattr(item, f"{row}_left"), getattr(item, f"{row}_right")):
                        found[net] = found.get(net, row) if found.get(net, row) == row else "np"
        for net, seen in found.items():
            if net is None or net in SUPPLIES:
                continue
            pins.setdefault(net, []).append(position)
            kinds.setdefault(net, set()).add(seen)
    return pins, kinds


def needs_band(seen):
    """A net with a gate, or with N and P contacts at different places, can only use the gate band."""
    return "gate" in seen or {"n", "p"} <= seen


def count_cuts(sequence, tracks, band=None):
    """Nets over each cut against the tracks, and band nets against the band's tracks.

    Stops at the first cut that overflows.
    """
    pins, kinds = pins_by_position(sequence)
    items = sequence.positions()
    report = []
    for cut in range(len(items) - 1):
        crossing = sorted(net for net, where in pins.items() if min(where) <= cut < max(where))
        report.append(len(crossing))
        where = f"cut {cut} between {describe(items[cut])} and {describe(items[cut + 1])}"
        if len(crossing) > tracks:
            raise OrderError(f"{where}: {len(crossing)} nets cross ({', '.join(crossing)}) and {tracks} tracks are free")
        banded = [net for net in crossing if needs_band(kinds[net])]
        if band is not None and len(banded) > band:
            raise OrderError(f"{where}: {len(banded)} nets need the gate band ({', '.join(banded)}) "
                             f"and it holds {band} tracks")
    return report


def describe(item):
    kind, value = item
    if kind == "gate":
        return f"gate {value.label()}"
    nets = [n for n in (value.n_left, value.n_right, value.p_left, value.p_right) if n]
    return f"diffusion {'/'.join(dict.fromkeys(nets)) or 'gap'}"
