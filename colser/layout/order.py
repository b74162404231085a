"""Gate order and cut count."""

import itertools
import math
import random
from dataclasses import dataclass, field

from colser.netlist import SUPPLIES
from .fold import FoldError, fold
from .route import Pin, chain, collect, contact_pad, jogged, metal, pad_rows, spans_between, tracks_of
from .rules import contact_end, contacted_gate_pitch, metal1_clear, rule, series_gate_pitch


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
    breaks: frozenset = frozenset()
    # In a crossed pass-gate pair: "n_up" on the column whose N gate poly runs up to the jog, "p_down" on
    # the column whose P gate poly comes down to it and has no pad
    jog: str = ""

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


@dataclass
class Sequence:
    columns: list
    slots: list
    stages: list = field(default_factory=list)
    jogs: list = field(default_factory=list)
    fingers: list = field(default_factory=list)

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


def make_columns(group, pairing="gate", split_limits=None):
    """Pair N and P fingers into gate columns; the rest stand alone.

    With "gate", a shared gate net counts before shared source and drain nets. With "diffusion", a
    pass-gate pair (same source and drain nets, different gates) takes one column with a split gate
    first. With "apart", no N and P finger share a column. A split gate puts its pads on the low and
    high gate rows, so with split_limits (N, P) given, two fingers wider than those never split a column.
    """
    n_list = [f for f in group if f.kind == "n"]
    p_list = [f for f in group if f.kind == "p"]
    candidates = []
    for i, n in enumerate(n_list):
        for j, p in enumerate(p_list):
            same_gate = n.gate == p.gate
            same_diffusion = {n.drain, n.source} == {p.drain, p.source}
            if pairing == "apart" or not (same_gate or same_diffusion):
                continue
            if not same_gate and split_limits and (n.width > split_limits[0] + 1e-9 or p.width > split_limits[1] + 1e-9):
                continue
            first, second = (same_diffusion, same_gate) if pairing == "diffusion" else (same_gate, same_diffusion)
            candidates.append((not first, not second, i, j))
    used_n, used_p, pairs = set(), set(), []
    for _, _, i, j in sorted(candidates):
        if i in used_n or j in used_p:
            continue
        used_n.add(i)
        used_p.add(j)
        pairs.append((i, j))

    # Keep the fingers of a device in index order
    columns = [(n_list[i], p_list[j]) for i, j in sorted(pairs)]
    columns += [(f, None) for i, f in enumerate(n_list) if i not in used_n]
    columns += [(None, f) for j, f in enumerate(p_list) if j not in used_p]
    return columns


def has_pass_pairs(group):
    """Whether pairing by source and drain nets first would pair the group differently."""
    return make_columns(group) != make_columns(group, "diffusion")


def orientations(finger):
    if finger is None:
        return [None]
    return [Placed(finger, finger.source, finger.drain), Placed(finger, finger.drain, finger.source)]


def extend(state, placed):
    """A row's strip state after a finger: (net at its right end, finger width, narrower than the one before).

    Returns the new state, the strips it starts (0 or 1) and whether it had to break a strip that shares
    its net, because continuing would leave the last finger as a notch narrower than both neighbours.
    """
    if placed is None:
        return None, 0, False
    width = placed.finger.width
    if state is not None and placed.left == state[0]:
        last_net, last_width, falling = state
        if not (falling and width > last_width + 1e-9):
            return (placed.right, width, width < last_width - 1e-9), 0, False
        return (placed.right, width, False), 1, True
    return (placed.right, width, False), 1, False


# Bound on the order search of one group: the number of ways its columns can be left over
ORDER_STATES = 1 << 16


def best_order(columns, facing):
    """Least strips over both rows, breaks at width steps included, then a facing net at the right end.

    Columns whose fingers come from the same devices at the same widths are interchangeable, so the
    search counts what is left of each kind rather than which column. Returns the cost and the path, a
    list of (n, p, breaks) where breaks names the rows in which the column starts a new strip although
    its left net continues the last one.
    """
    kinds = {}
    for index, column in enumerate(columns):
        kinds.setdefault(tuple((f.device, f.width) if f else None for f in column), []).append(index)
    members = list(kinds.values())
    states = 1
    for indices in members:
        states *= len(indices) + 1
    if states > ORDER_STATES:
        raise OrderError(f"a stage of {len(columns)} gate columns in {len(members)} kinds is too large to order")
    choices = [[(n, p) for n in orientations(columns[indices[0]][0]) for p in orientations(columns[indices[0]][1])]
               for indices in members]
    memo = {}

    # Keep only the best first step of each state, and walk the steps out afterwards
    def solve(left, last_n, last_p):
        key = (left, last_n, last_p)
        found = memo.get(key)
        if found is not None:
            return found[0]
        if not any(left):
            end = 0 if ((last_n and last_n[0] in facing) or (last_p and last_p[0] in facing)) else 1
            memo[key] = ((0, end), None)
            return (0, end)
        best, step = None, None
        for kind, remaining in enumerate(left):
            if not remaining:
                continue
            rest_left = left[:kind] + (remaining - 1,) + left[kind + 1:]
            for n, p in choices[kind]:
                state_n, strips_n, break_n = extend(last_n, n)
                state_p, strips_p, break_p = extend(last_p, p)
                cost = solve(rest_left, state_n, state_p)
                total = (cost[0] + strips_n + strips_p, cost[1])
                if best is None or total < best:
                    best = total
                    step = (kind, n, p, break_n, break_p, rest_left, state_n, state_p)
        memo[key] = (best, step)
        return best

    start = (tuple(len(indices) for indices in members), None, None)
    cost = solve(*start)
    steps, key = [], start
    while memo[key][1] is not None:
        kind, n, p, break_n, break_p, rest_left, state_n, state_p = memo[key][1]
        breaks = frozenset(row for row, flag in (("n", break_n), ("p", break_p)) if flag)
        steps.append((kind, n, p, breaks))
        key = (rest_left, state_n, state_p)

    # Give each step the next column of its kind
    taken = [0] * len(members)
    path = []
    for kind, n, p, breaks in steps:
        column = columns[members[kind][taken[kind]]]
        taken[kind] += 1
        placed_n = Placed(column[0], n.left, n.right) if n else None
        placed_p = Placed(column[1], p.left, p.right) if p else None
        path.append((placed_n, placed_p, breaks))
    return cost, path


def internal_nets(fingers, ports):
    """Nets seen only as the diffusion between two fingers: they need no contact."""
    terminals, gates = {}, set()
    for finger in fingers:
        gates.add(finger.gate)
        for net in (finger.drain, finger.source):
            terminals[net] = terminals.get(net, 0) + 1
    return {net for net, uses in terminals.items()
            if uses == 2 and net not in gates and net not in ports and net not in SUPPLIES}


def tag_groups(fingers, circuit, pairs):
    """Channel groups with the stage and copy that set their place, in their default order."""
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
    return [(stage, copy, group) for stage, copy, _, group in tagged]


def arrange(tagged, fingers, circuit, pairs, modes=None, mirrors=None, rows=None, cache=None):
    """Columns and slots of the groups in the given order.

    modes[i] is how group i pairs its fingers (see make_columns), and mirrors[i] reverses group i.
    Copy 2 is mirrored by default, so that its pair nets face copy 1. cache keeps each group's own
    order between calls.
    """
    modes = modes or ["gate"] * len(tagged)
    mirrors = mirrors or [False] * len(tagged)
    cache = {} if cache is None else cache
    pair_nets = {a for a, b in pairs} | {b for a, b in pairs}
    columns, stages = [], []
    for (stage, copy, group), mode, mirror in zip(tagged, modes, mirrors):
        nets = {f.drain for f in group} | {f.source for f in group}
        limits = (rows.n_split_max, rows.p_split_max) if rows is not None else None
        key = (tuple((f.device, f.index, f.kind, f.gate, f.drain, f.source, f.width, f.length) for f in group), mode)
        if key not in cache:
            cache[key] = (group, best_order(make_columns(group, mode, limits), frozenset(nets & pair_nets)))
        cost, path = cache[key][1]
        placed = [Column(n, p, stage, copy, breaks) for n, p, breaks in path]
        if (copy == 2) != mirror:
            # Mirrored, a break at a column's left falls at the left of the column before it
            shifted = [placed[i + 1].breaks if i + 1 < len(placed) else frozenset() for i in range(len(placed))]
            placed = [Column(c.n.flipped() if c.n else None, c.p.flipped() if c.p else None, stage, copy, b)
                      for c, b in zip(reversed(placed), reversed(shifted))]
        stages.append({"stage": stage, "copy": copy, "strips": cost[0], "facing": cost[1] == 0,
                       "devices": sorted({f.device for f in group}),
                       "pairing": mode,
                       "mirrored": bool(mirror)})
        columns.extend(placed)

    internal = internal_nets(fingers, set(circuit.ports))
    slots = [make_slot(columns[i - 1] if i else None, columns[i] if i < len(columns) else None, internal)
             for i in range(len(columns) + 1)]
    mend_notches(columns, slots)
    return Sequence(columns, slots, stages, cross_pairs(columns), fingers)


def order(fingers, circuit, pairs):
    """The default order: groups by stage, each paired by gate net first."""
    return arrange(tag_groups(fingers, circuit, pairs), fingers, circuit, pairs)


def pass_devices(group):
    """Devices of a group whose N and P share source and drain nets but not their gate."""
    found = set()
    for n in group:
        for p in group:
            if n.kind == "n" and p.kind == "p" and n.gate != p.gate and {n.drain, n.source} == {p.drain, p.source}:
                found |= {n.device, p.device}
    return found


# Bounds on the order search: its seed, the orders counted in all, the steps of one climb, the counted
# orders routed and the routed orders compacted and compared
SEARCH_SEED = 2026
ORDERS_COUNTED = 3000
CLIMB_STEPS = 150
ORDERS_ROUTED = 60
ROUTES_COMPARED = 12

# Cost of a spaced-node clash against a net beyond its tracks, while climbing
CLASH_COST = 4


def choices(circuit, pairs, rows):
    """The cell's groups and the ways each group can pair its fingers."""
    base = fold(circuit.devices, rows)
    tagged = tag_groups(base, circuit, pairs)
    modes = [["gate", "diffusion", "apart"] if has_pass_pairs(group) else ["gate"] for _, _, group in tagged]
    return tagged, modes


class OrderSearch:
    """Orders of a cell's groups as (permutation, mirrors, modes), each built and counted once."""

    def __init__(self, circuit, pairs, rows, apart):
        self.circuit, self.pairs, self.rows, self.apart = circuit, pairs, rows, apart
        self.ports = frozenset(port for port in circuit.ports if port not in SUPPLIES)
        self.tagged, self.modes = choices(circuit, pairs, rows)
        self.folded, self.cache = {frozenset(): self.tagged}, {}
        self.scores, self.passed, self.failures = {}, {}, []

    def default(self):
        count = len(self.tagged)
        return (tuple(range(count)), (False,) * count, tuple(m[0] for m in self.modes))

    def space(self):
        count = len(self.tagged)
        return math.factorial(count) * 2 ** count * math.prod(len(m) for m in self.modes)

    def build(self, order):
        permutation, mirrors, chosen = order

        # Fold the pass devices of groups paired by diffusion for split gates
        split = frozenset().union(*[pass_devices(group) for (_, _, group), mode in zip(self.tagged, chosen)
                                    if mode == "diffusion"])
        if split not in self.folded:
            try:
                self.folded[split] = tag_groups(fold(self.circuit.devices, self.rows, split), self.circuit, self.pairs)
            except FoldError:
                self.folded[split] = None
        groups = self.folded[split]
        if groups is None:
            raise OrderError("the pass devices are too wide for one split finger and too narrow for two")
        fingers = [f for _, _, group in groups for f in group]
        return arrange([groups[i] for i in permutation], fingers, self.circuit, self.pairs,
                       [chosen[i] for i in permutation], [mirrors[i] for i in permutation], self.rows, self.cache)

    def score(self, order):
        """(nets beyond their tracks and spaced clashes, estimated width); each order is counted once."""
        if order in self.scores:
            return self.scores[order]
        try:
            sequence = self.build(order)
            clash = conflicts(sequence, self.apart, self.rows)
            excess = overflow(sequence, self.rows, self.ports) + (CLASH_COST if clash else 0)
            width = estimate(sequence, self.apart, self.rows)
            if not excess:
                cuts = count_cuts(sequence, self.rows, self.ports)
                self.passed[order] = (width, len(self.scores), sequence, cuts)
            elif not self.failures:
                # Name only the first failing order's cut, which the error of a cell that fits nowhere gives
                self.failures.append(OrderError(clash or first_error(sequence, self.rows, self.ports)))
            found = (excess, width)
        except OrderError as error:
            if not self.failures:
                self.failures.append(error)
            found = (math.inf, math.inf)
        self.scores[order] = found
        return found

    def neighbour(self, order, generator):
        """The order with two groups swapped, one group moved, one mirrored or one paired another way."""
        permutation, mirrors, chosen = list(order[0]), list(order[1]), list(order[2])
        count = len(permutation)
        move = generator.randrange(4)
        if move == 0 and count > 1:
            i, j = generator.sample(range(count), 2)
            permutation[i], permutation[j] = permutation[j], permutation[i]
        elif move == 1 and count > 1:
            i, j = generator.sample(range(count), 2)
            permutation.insert(j, permutation.pop(i))
        elif move == 2:
            i = generator.randrange(count)
            mirrors[i] = not mirrors[i]
        else:
            flexible = [i for i, m in enumerate(self.modes) if len(m) > 1]
            if flexible:
                i = generator.choice(flexible)
                chosen[i] = generator.choice([m for m in self.modes[i] if m != chosen[i]])
            else:
                i = generator.randrange(count)
                mirrors[i] = not mirrors[i]
        return (tuple(permutation), tuple(mirrors), tuple(chosen))

    def random_order(self, generator):
        permutation = list(range(len(self.tagged)))
        generator.shuffle(permutation)
        return (tuple(permutation), tuple(generator.random() < 0.5 for _ in permutation),
                tuple(generator.choice(m) for m in self.modes))

    def run(self, limit, seed):
        """Count every order where the space is small, else climb from the default and from random starts."""
        if self.space() <= limit:
            count = len(self.tagged)
            every = itertools.product(itertools.permutations(range(count)),
                                      itertools.product((False, True), repeat=count), itertools.product(*self.modes))
            self.score(self.default())
            for order in every:
                self.score(order)
            return
        generator = random.Random(seed)
        start = self.default()

        # Bound the climbs as well, since a step may land on an order counted before
        for _ in range(limit):
            if len(self.scores) >= limit:
                break
            current, best = start, self.score(start)
            for _ in range(CLIMB_STEPS):
                if len(self.scores) >= limit:
                    break
                trial = self.neighbour(current, generator)
                found = self.score(trial)
                if found <= best:
                    current, best = trial, found
            start = self.random_order(generator)


def first_error(sequence, rows, ports=()):
    try:
        count_cuts(sequence, rows, ports)
    except OrderError as error:
        return str(error)
    return "the count overflows"


def candidates(circuit, pairs, rows, apart, limit=None, seed=SEARCH_SEED):
    """Orders that pass the exact cut count and keep spaced nodes apart, the narrowest estimate first.

    Returns the candidates as (estimate, count number, sequence, cut counts), the error of the first order
    that failed, the default one where it fails, and the number of orders counted.
    """
    search = OrderSearch(circuit, pairs, rows, apart)
    search.run(limit or ORDERS_COUNTED, seed)
    passed = sorted(search.passed.values(), key=lambda item: item[:2])
    return passed, search.failures, len(search.scores)


def regions(sequence, rows):
    """Source and drain diffusions as (row, net, left column, left offset, right column, right offset, height).

    Each edge lies at an offset from the centre of a gate column: half a gate length beside a channel,
    and the end contact's reach at the end of a strip.
    """
    end = contact_end()
    found = []
    for index, slot in enumerate(sequence.slots):
        for row in ("n", "p"):
            left, right = getattr(slot, f"{row}_left"), getattr(slot, f"{row}_right")
            before = getattr(sequence.columns[index - 1], row) if index > 0 else None
            after = getattr(sequence.columns[index], row) if index < len(sequence.columns) else None
            widths = [placed.finger.width for placed in (before, after) if placed is not None]
            height = max(widths) if widths else 0.0
            if getattr(slot, f"{row}_shared"):
                half_before, half_after = before.finger.length / 2, after.finger.length / 2
                found.append((row, left, index - 1, half_before, index, -half_after, height))
                continue
            if left is not None:
                found.append((row, left, index - 1, before.finger.length / 2, index - 1,
                              before.finger.length / 2 + end, before.finger.width))
            if right is not None:
                found.append((row, right, index, -after.finger.length / 2 - end, index, -after.finger.length / 2,
                              after.finger.width))
    return found


def row_gap(first, second, rows):
    """Vertical gap between two diffusions of the given rows and heights."""
    if first[0] == second[0]:
        return 0.0
    n, p = (first, second) if first[0] == "n" else (second, first)
    return round((rows.p_top - p[6]) - (rows.n_bottom + n[6]), 6)


def conflicts(sequence, apart, rows):
    """The first pair of spaced diffusions that the gates between them hold closer than the table allows."""
    if not apart:
        return ""
    found = [region for region in regions(sequence, rows) if region[1] in apart.nets]
    for i, a in enumerate(found):
        for b in found[i + 1:]:
            if apart.between(a[1], a[0], b[1], b[0]) is None:
                continue
            if a[4] < b[2] or b[4] < a[2]:
                continue
            if a[4] == b[2]:
                across = max(0.0, b[3] - a[5])
            elif b[4] == a[2]:
                across = max(0.0, a[3] - b[5])
            else:
                across = 0.0
            need = apart.across(a[1], a[0], b[1], b[0], row_gap(a, b, rows))
            if need is not None and across < need - 1e-9:
                gate = sequence.columns[min(a[4], b[4])].label()
                return (f"{a[1]} ({a[0].upper()}) and {b[1]} ({b[0].upper()}) stand {across:.3f} um apart beside "
                        f"gate {gate}, under the {apart.distance:.2f} um that the spaced-node table asks")
    return ""


def estimate(sequence, apart, rows):
    """Width of the gate columns from the gate pitches and the spaced nodes, before routing."""
    end = contact_end()
    found = [region for region in regions(sequence, rows) if region[1] in apart.nets] if apart else []
    pulls = {}
    for a in found:
        for b in found:
            if a[4] < b[2]:
                need = apart.across(a[1], a[0], b[1], b[0], row_gap(a, b, rows))
                if need is not None:
                    pulls.setdefault(b[2], []).append((a[4], a[5] + need - b[3]))
    x, last = [], {"n": None, "p": None}
    for index, column in enumerate(sequence.columns):
        here = 0.0 if index == 0 else x[-1] + column_length(column) / 2 + rule("Gat.b") + column_length(sequence.columns[index - 1]) / 2
        for row in ("n", "p"):
            if getattr(column, row) is None:
                continue
            previous = last[row]
            if previous is not None:
                slot = sequence.slots[index]
                if previous == index - 1 and getattr(slot, f"{row}_shared"):
                    pitch = contacted_gate_pitch() if getattr(slot, f"{row}_contacted") else series_gate_pitch()
                else:
                    pitch = column_length(sequence.columns[previous]) / 2 + 2 * end + rule("Act.b") + column_length(column) / 2
                here = max(here, x[previous] + pitch)
            last[row] = index
        for source, offset in pulls.get(index, []):
            here = max(here, x[source] + offset)
        x.append(here)
    if not x:
        return 0.0
    edges = column_length(sequence.columns[0]) / 2 + column_length(sequence.columns[-1]) / 2
    return round(x[-1] + edges + 2 * (end + rule("Act.b") / 2), 4)


def column_length(column):
    return (column.n or column.p).finger.length


def make_slot(left, right, internal):
    slot = Slot()
    for row in ("n", "p"):
        a = getattr(left, row).right if left and getattr(left, row) else None
        b = getattr(right, row).left if right and getattr(right, row) else None
        same_group = left is not None and right is not None and (left.stage, left.copy) == (right.stage, right.copy)
        shared = a is not None and a == b and (same_group or a in SUPPLIES) and row not in right.breaks
        setattr(slot, f"{row}_shared", shared)
        setattr(slot, f"{row}_left", a)
        setattr(slot, f"{row}_right", None if shared else b)
        setattr(slot, f"{row}_contacted", not (shared and a in internal))
    return slot


def split_gates(column):
    return column.n is not None and column.p is not None and column.n.finger.gate != column.p.finger.gate


def cross_pairs(columns):
    """Join the crossed gates of neighbouring pass-gate columns with a poly jog across the band.

    Two neighbouring split columns whose N gate on one is the P gate on the other (a pass-gate pair
    whose selects swap) can share one gate net through poly. One column keeps both pads, its N net on
    the low gate row and its P net on the high one; the other keeps only its N pad, on the low row,
    whose Metal1 may then stretch across the band, and its P gate poly comes down to a jog that meets
    the N gate poly of the first. Pairs are taken left to right, and the column that keeps both pads
    is the one that agrees with the rows the pads of earlier split columns hold.

    Returns the jogs as (column with both pads, column with the jog and one pad).
    """
    def crossed(left, right):
        return (split_gates(left) and split_gates(right) and left.n.finger.gate == right.p.finger.gate
                and left.p.finger.gate == right.n.finger.gate)

    pairs, index = [], 0
    while index + 1 < len(columns):
        if crossed(columns[index], columns[index + 1]):
            pairs.append(index)
            index += 2
        else:
            index += 1
    # The rows that the pads of split columns outside the pairs hold
    paired = {i for first in pairs for i in (first, first + 1)}
    held = {}
    for index, column in enumerate(columns):
        if split_gates(column) and index not in paired:
            held.setdefault(column.n.finger.gate, "low")
            held.setdefault(column.p.finger.gate, "high")
    jogs = []
    for index in pairs:
        left, right = columns[index], columns[index + 1]
        order = [(left, right, index, index + 1), (right, left, index + 1, index)]
        fits = [item for item in order
                if held.get(item[0].n.finger.gate, "low") == "low" and held.get(item[0].p.finger.gate, "high") == "high"]
        both, single, both_index, single_index = (fits or order)[0]
        held[both.n.finger.gate], held[both.p.finger.gate] = "low", "high"
        both.jog, single.jog = "n_up", "p_down"
        jogs.append((both_index, single_index))
    return jogs


def notches(columns, slots, row):
    """Slots beside a gate that is narrower than the gates on both sides of it in one strip."""
    found = []
    for index in range(1, len(columns) - 1):
        left, middle, right = (getattr(columns[i], row) for i in (index - 1, index, index + 1))
        if left is None or middle is None or right is None:
            continue
        joined = getattr(slots[index], f"{row}_shared") and getattr(slots[index + 1], f"{row}_shared")
        width = middle.finger.width
        if joined and left.finger.width > width + 1e-9 and right.finger.width > width + 1e-9:
            found.append(index)
    return found


def mend_notches(columns, slots):
    """Break a shared supply slot between two groups where the join leaves a notch (Act.b).

    The order keeps the fingers of one group free of notches; only a supply shared across a group
    boundary can join a narrow finger to wider ones on both sides.
    """
    for row in ("n", "p"):
        for index in notches(columns, slots, row):
            # Break on the side where the groups meet
            for slot_index in (index, index + 1):
                a, b = columns[slot_index - 1], columns[slot_index]
                if (a.stage, a.copy) != (b.stage, b.copy):
                    slot = slots[slot_index]
                    setattr(slot, f"{row}_shared", False)
                    setattr(slot, f"{row}_right", getattr(slot, f"{row}_left"))
                    setattr(slot, f"{row}_contacted", True)
                    break
            else:
                raise OrderError(f"gate {columns[index].label()} is a notch inside its group")
    return slots


# Tracks that each shape of pin reaches, by template height
REACHABLE = {}


def reachable(pin, rows):
    """The tracks that a pin reaches on its own, whatever else the column holds."""
    column = pin.column
    shape = None
    if pin.kind == "gate":
        shape = (tuple(pad_rows(pin, rows)), jogged(pin), column.n is not None, column.p is not None)
    key = (rows.tracks, rows.gate_low, rows.gate_high, pin.kind, pin.row, shape)
    if key not in REACHABLE:
        REACHABLE[key] = frozenset(track for track in tracks_of(rows)
                                   if metal(pin, [(track.y, track.layer == "m2")], rows) is not None)
    return REACHABLE[key]


def runs_blocked(spans, rows):
    """The run rows that every one of the spans, the metal a pin may draw, comes within M1.b of."""
    return frozenset(y for y in rows.run_rows
                     if not any(metal1_clear(rows.band_metal("run", y), span) for span in spans))


def blockers(pins, rows):
    """The run rows that each pin blocks in its band column wherever its metal goes: every row at a
    crossing strap, and at a gate the rows that the contact of each of its pad rows comes within M1.b of."""
    found = {}
    for pin in pins:
        if pin.kind == "cross":
            blocked = frozenset(rows.run_rows)
        elif pin.kind == "gate":
            blocked = runs_blocked([contact_pad(name, rows) for name in pad_rows(pin, rows)], rows)
        else:
            continue
        found.setdefault((pin.position, pin.side), []).append((pin.net, blocked))
    return found


def wires(sequence, rows, ports=()):
    """Every wire between neighbouring pins of a net, as (net, first pin, last pin, tracks it may take).

    A wire may take a track that both its pins reach, and a run only where no other net's crossing
    strap, pad or band strap blocks its row on the way. A source or drain strap blocks the band where
    every wire of its net that reaches it needs the band. A port with one pin takes a Metal2 stub,
    written here as a wire from the position before the pin to the one after. Refuses a wire that no
    track serves.
    """
    pins, _ = collect(sequence)
    by_net = {}
    for pin in pins:
        by_net.setdefault(pin.net, []).append(pin)
    chains = {net: chain(own) for net, own in sorted(by_net.items())}

    # Tracks each wire's pins reach, and the band straps that such wires force
    reached = {}
    for net, ordered in chains.items():
        reached[net] = [reachable(first, rows) & reachable(last, rows) for first, last in zip(ordered, ordered[1:])]
    blocked = blockers(pins, rows)
    least = {"n": rows.band_metal("n_run", rows.gate_low), "p": rows.band_metal("p_run", rows.gate_high)}
    for net, ordered in chains.items():
        for index, pin in enumerate(ordered):
            if pin.kind != "contact":
                continue
            own = set(rows.n_trunks if pin.row == "n" else rows.p_trunks)
            beside = [reached[net][i] for i in (index - 1, index) if 0 <= i < len(reached[net])]
            if beside and all(not any(t.layer == "m2" and t.y in own for t in allowed) for allowed in beside):
                stopped = runs_blocked([least[pin.row]], rows)
                blocked.setdefault((pin.position, pin.side), []).append((net, stopped))

    found = []
    for net, ordered in chains.items():
        for (first, last), allowed in zip(zip(ordered, ordered[1:]), reached[net]):
            stopped = set()
            for place in spans_between(first, last):
                for other, rows_blocked in blocked.get(place, []):
                    if other != net:
                        stopped |= rows_blocked
            allowed = frozenset(t for t in allowed if t.layer == "m2" or t.y not in stopped)
            if not allowed:
                raise OrderError(f"net {net}: no one track reaches both its {first.kind} {first.row} at position "
                                 f"{first.position} and its {last.kind} {last.row} at position {last.position}")
            found.append((net, first, last, allowed))
        if len(ordered) == 1 and net in ports:
            pin = ordered[0]
            allowed = frozenset(t for t in reachable(pin, rows) if t.layer == "m2")
            before = Pin(net, "stub", max(0, pin.position - 1))
            after = Pin(net, "stub", pin.position + 1)
            found.append((net, before, after, allowed))
    return found


def count_cuts(sequence, rows, ports=()):
    """Nets over each cut, after checking that every cut finds each of its wires a track of its own.

    Stops at the first cut that overflows, naming it and its nets.
    """
    report = []
    for counted, excess, error in cut_counts(sequence, rows, ports):
        if error:
            raise OrderError(error)
        report.append(counted)
    return report


def overflow(sequence, rows, ports=()):
    """Wires over all cuts beyond what the tracks can hold, 0 where the count passes."""
    return sum(excess for counted, excess, error in cut_counts(sequence, rows, ports))


def cut_counts(sequence, rows, ports=()):
    """Each cut's net count, the wires that find no track of their own there and the error that names them.

    The wires over a cut are matched to the tracks that each may take, so that two wires never share
    a track; a cut passes when every wire over it finds one.
    """
    items = sequence.positions()
    found = wires(sequence, rows, ports)
    for cut in range(len(items) - 1):
        crossing = [(net, allowed) for net, first, last, allowed in found if first.position <= cut < last.position]
        matched = most_tracks([allowed for _, allowed in crossing])
        nets = sorted({net for net, _ in crossing})
        if matched < len(crossing):
            where = f"cut {cut} between {describe(items[cut])} and {describe(items[cut + 1])}"
            yield len(nets), len(crossing) - matched, (
                f"{where}: {len(crossing)} wires cross ({', '.join(nets)}) and the tracks that their pins "
                f"reach hold {matched} of them")
            continue
        yield len(nets), 0, ""


def most_tracks(allowed):
    """The most wires that can each take a different track: a matching of wires to tracks."""
    owner = {}

    def place(index, seen):
        for track in sorted(allowed[index], key=lambda t: (t.layer, t.y)):
            if track in seen:
                continue
            seen.add(track)
            if track not in owner or place(owner[track], seen):
                owner[track] = index
                return True
        return False

    return sum(1 for index in range(len(allowed)) if place(index, set()))


def describe(item):
    kind, value = item
    if kind == "gate":
        return f"gate {value.label()}"
    nets = [n for n in (value.n_left, value.n_right, value.p_left, value.p_right) if n]
    return f"diffusion {'/'.join(dict.fromkeys(nets)) or 'gap'}"
