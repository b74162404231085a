"""Order and cut count."""

import pytest

from colser.layout.fold import Finger, fold
from colser.netlist import Transistor, read_cdl
from colser.layout.order import (Column, OrderError, Placed, Sequence, Slot, best_order, blockers, channel_groups,
                          conflicts, count_cuts, cut_counts, estimate, most_tracks, order, overflow, wires)
from colser.layout.route import Pin, RouteError, Track, collect
from colser.layout.rules import rule
from colser.layout.template import Rows
from conftest import CASES, ROOT

ROWS = Rows()


def hzinv():
    circuit = read_cdl(ROOT / "cells" / "hzinv_1.cdl", "hzinv_1")
    return circuit, fold(circuit.devices, Rows())


def test_groups_split_the_copies():
    circuit, fingers = hzinv()
    groups = channel_groups(fingers)
    assert sorted(len(g) for g in groups) == [4, 4]
    assert {frozenset(f.device for f in g) for g in groups} == {
        frozenset({"MP11", "MP12", "MN11", "MN12"}), frozenset({"MP21", "MP22", "MN21", "MN22"})}


def test_copies_meet_at_a_shared_supply():
    circuit, fingers = hzinv()
    sequence = order(fingers, circuit, [("Y1", "Y2")])
    assert [s["strips"] for s in sequence.stages] == [2, 2]
    assert all(s["facing"] for s in sequence.stages)
    middle = sequence.slots[2]
    assert (middle.n_left, middle.n_shared, middle.p_left, middle.p_right) == ("VSS", True, "Y1", "Y2")
    assert [c.copy for c in sequence.columns] == [1, 1, 2, 2]


def test_stack_nodes_take_no_contact():
    circuit, fingers = hzinv()
    sequence = order(fingers, circuit, [("Y1", "Y2")])
    inner = [s for s in sequence.slots if s.n_shared and s.n_left not in ("VDD", "VSS")]
    assert {s.n_left for s in inner} == {"nn1", "nn2"}
    assert not any(s.n_contacted or s.p_contacted for s in inner)


def test_order_is_the_same_from_either_input_order():
    circuit, fingers = hzinv()
    group = [f for f in fingers if f.device.startswith(("MN1", "MP1"))]
    columns = [(f, next(p for p in group if p.kind == "p" and p.gate == f.gate)) for f in group if f.kind == "n"]
    forward, _ = best_order(columns, frozenset({"Y1"}))
    backward, _ = best_order(list(reversed(columns)), frozenset({"Y1"}))
    assert forward == backward == (2, 0)


def test_a_group_with_both_copies_is_refused():
    circuit, fingers = hzinv()
    with pytest.raises(OrderError, match="both copies"):
        order(fingers, circuit, [("Y1", "nn1")])


def nested(count):
    """Gate columns g1..gN then gN..g1: every net crosses the middle cut."""
    names = [f"g{i}" for i in range(1, count + 1)]
    columns = []
    for index, gate in enumerate(names + names[::-1]):
        finger = Finger(f"M{index}", 0, "n", gate, f"d{index}", f"s{index}", 0.5, 0.13)
        columns.append(Column(Placed(finger, finger.source, finger.drain), None))
    slots = [Slot(n_contacted=False, p_contacted=False) for _ in range(len(columns) + 1)]
    return Sequence(columns, slots)


def crossing(sequence, cut):
    """The wires over a cut and every track that one of them may take."""
    found = [(net, allowed) for net, first, last, allowed in wires(sequence, ROWS)
             if first.position <= cut < last.position]
    return found, frozenset().union(*[allowed for _, allowed in found])


def test_count_at_the_track_count_passes():
    from colser.layout.route import Router

    # A pad may sit on any gate row and blocks no run, so the middle cut holds nine wires over the six
    # trunks and the three runs
    sequence = nested(9)
    for cut, count in ((15, 8), (17, 9)):
        found, tracks = crossing(sequence, cut)
        assert (len(found), len(tracks)) == (count, 9)
    counts = count_cuts(sequence, ROWS)
    assert max(counts) == 9 and counts[15] == 8

    # The router finds them their tracks, the three innermost nets on the runs
    routes = Router(sequence, ROWS, []).route().routes()
    print(routes)
    assert [routes[f"g{index}"][0].split(" from")[0] for index in (7, 8, 9)] == [
        "Metal1 2.10", "Metal1 1.26", "Metal1 1.68"]


def test_count_one_wire_over_names_the_cut():
    sequence = nested(10)
    found, tracks = crossing(sequence, 18)
    assert (len(found), len(tracks)) == (9, 9)
    found, tracks = crossing(sequence, 19)
    assert (len(found), len(tracks)) == (10, 9)
    with pytest.raises(OrderError) as caught:
        count_cuts(sequence, ROWS)
    message = str(caught.value)
    print(message)
    assert message == ("cut 19 between gate M9.0 and diffusion gap: 10 wires cross (g1, g10, g2, g3, g4, g5, g6, "
                       "g7, g8, g9) and the tracks that their pins reach hold 9 of them")


def test_most_tracks_matches_wires_to_tracks():
    low, middle, high = Track("m2", 1.26), Track("m2", 1.68), Track("m1", 2.1)
    assert most_tracks([]) == 0
    assert most_tracks([frozenset()]) == 0
    # A wire with one track first, then last: the other moves aside either way
    assert most_tracks([{low}, {low, middle}]) == 2
    assert most_tracks([{low, middle}, {low}]) == 2
    # Taking the first free track greedily would strand the last wire
    assert most_tracks([{low, middle}, {middle, high}, {low}]) == 3
    assert most_tracks([{low}, {middle, high}, {low, middle}]) == 3
    # As many wires as tracks, and one more
    assert most_tracks([{low, middle}, {low, middle}]) == 2
    assert most_tracks([{low, middle}, {low, middle}, {low, middle}]) == 2
    assert most_tracks([{low}, {low}, {high}]) == 2


def hzinv_default():
    circuit, fingers = hzinv()
    return order(fingers, circuit, [("Y1", "Y2")])


def test_wires_take_the_tracks_both_pins_reach():
    found = {(net, first.position, last.position): allowed
             for net, first, last, allowed in wires(hzinv_default(), ROWS, ["A1", "A2", "Y1", "Y2"])}
    trunks = {Track("m2", y) for y in ROWS.trunks}
    band = {Track("m2", y) for y in ROWS.run_rows}
    # Each input passes pads of the other, which block no run, and the output straps at position 4,
    # which block the high one
    assert found[("A1", 1, 5)] == found[("A2", 3, 7)] == trunks | {Track("m1", 1.26), Track("m1", 1.68)}
    # An output joins an N strap to a P strap, which meet only in the band
    assert found[("Y1", 0, 4)] == found[("Y2", 4, 8)] == band | {Track("m1", y) for y in ROWS.run_rows}
    assert len(found) == 4


def test_a_strap_that_must_reach_the_band_blocks_the_run_beside_it():
    # The pads may sit on any gate row, and the contact of one of them always leaves a run free
    pins, _ = collect(hzinv_default())
    assert blockers(pins, ROWS) == {(1, "mid"): [("A1", frozenset())], (3, "mid"): [("A2", frozenset())],
                                    (5, "mid"): [("A1", frozenset())], (7, "mid"): [("A2", frozenset())]}

    # Y1 has no trunk over both rows, so its P strap at position 4 reaches down into the band at least
    # to the high row, and A1's run past it keeps off that row
    found = {(net, first.position): allowed for net, first, last, allowed in wires(hzinv_default(), ROWS)}
    assert Track("m1", 2.1) not in found[("A1", 1)] and Track("m1", 1.26) in found[("A1", 1)]
    assert Track("m1", 2.1) in found[("Y1", 0)]


def test_blockers_of_each_kind_of_pin():
    def pin(net, kind, row, gate_column=None, side="mid"):
        return Pin(net, kind, 1, row, side, column=gate_column)

    split = Column(Placed(Finger("MN", 0, "n", "a", "x", "y", 0.5, 0.13), "x", "y"),
                   Placed(Finger("MP", 0, "p", "b", "x", "y", 0.9, 0.13), "x", "y"))
    narrow = Column(Placed(Finger("MN", 0, "n", "c", "x", "y", 0.5, 0.13), "x", "y"),
                    Placed(Finger("MP", 0, "p", "c", "x", "y", 0.9, 0.13), "x", "y"))
    wide = Column(Placed(Finger("MN", 0, "n", "c", "x", "y", 0.565, 0.13), "x", "y"),
                  Placed(Finger("MP", 0, "p", "c", "x", "y", 0.985, 0.13), "x", "y"))
    every = frozenset(ROWS.run_rows)
    assert blockers([pin("x", "cross", "np", side="left")], ROWS) == {(1, "left"): [("x", every)]}
    assert blockers([pin("x", "contact", "n"), pin("y", "contact", "p")], ROWS) == {}
    # A split column's pads sit on their own rows, and each contact keeps runs off its own row only
    assert blockers([pin("a", "gate", "n", split), pin("b", "gate", "p", split)], ROWS) == {
        (1, "mid"): [("a", frozenset({1.26})), ("b", frozenset({2.1}))]}
    # A pad that may take any row blocks no run, and one held to the middle row blocks its own row,
    # its contact 0.235 um from the outer runs
    assert blockers([pin("c", "gate", "np", narrow)], ROWS) == {(1, "mid"): [("c", frozenset())]}
    assert blockers([pin("c", "gate", "np", wide)], ROWS) == {(1, "mid"): [("c", frozenset({1.68}))]}


def test_a_single_pin_port_counts_a_stub_either_side():
    from colser.layout.cellinput import read_input

    cells = CASES / "cells"
    circuit = read_cdl(cells / "nand2_case.cdl", "nand2_case")
    options = read_input(cells / "nand2_case.toml", "nand2_case", circuit)
    sequence = order(fold(circuit.devices, ROWS), circuit, options["pairs"])
    # Y runs from position 2 to 4; the ports A and B have one gate pad each, at positions 1 and 3
    assert count_cuts(sequence, ROWS) == [0, 0, 1, 1]
    assert count_cuts(sequence, ROWS, ["A"]) == [1, 1, 1, 1]
    assert count_cuts(sequence, ROWS, ["A", "B", "Y"]) == [1, 1, 2, 2]
    stub = next(allowed for net, first, last, allowed in wires(sequence, ROWS, ["A"]) if net == "A")
    assert stub == {Track("m2", y) for y in ROWS.trunks}


def single_split():
    column = Column(Placed(Finger("MN", 0, "n", "a", "x", "y", 0.5, 0.13), "x", "y"),
                    Placed(Finger("MP", 0, "p", "b", "x", "y", 0.9, 0.13), "x", "y"))
    return Sequence([column], [Slot(n_right="x", p_right="x"), Slot(n_left="y", p_left="y")])


def test_a_stub_at_an_end_of_the_cell_covers_one_cut():
    assert count_cuts(single_split(), ROWS) == [0, 0]
    assert count_cuts(single_split(), ROWS, ["x"]) == [1, 0]
    assert count_cuts(single_split(), ROWS, ["y"]) == [0, 1]
    # A split N pad reaches the lower three trunks only
    stub = next(allowed for net, first, last, allowed in wires(single_split(), ROWS, ["a"]) if net == "a")
    assert stub == {Track("m2", 0.84), Track("m2", 1.26), Track("m2", 1.68)}


def test_a_gate_tied_to_a_supply_stops_the_count():
    sequence = single_split()
    sequence.columns[0].n.finger.gate = "VSS"
    with pytest.raises(RouteError, match="tied to VSS"):
        count_cuts(sequence, ROWS)


def test_clock_and_output_inverters_sit_beside_their_stages():
    from pathlib import Path

    from colser.layout.cellinput import read_input
    from colser.layout.fold import fold
    from colser.netlist import read_cdl
    from colser.layout.template import Rows

    cells = Path(__file__).resolve().parent.parent / "cells"
    circuit = read_cdl(cells / "hzlat_1.cdl", "hzlat_1")
    options = read_input(cells / "hzlat_1.toml", "hzlat_1", circuit)
    sequence = order(fold(circuit.devices, Rows(13)), circuit, options["pairs"])
    labels = [column.label() for column in sequence.columns]
    print(labels)
    assert labels[:2] == ["MNG1.0/MPG1.0", "MNG2.0/MPG2.0"]
    assert labels[-2:] == ["MNO1.0/MPO1.0", "MNO2.0/MPO2.0"]


# Widths in one strip (failure class 3)

def strip_of(widths, net="x"):
    """N-only columns of the given widths, all in series on one net pair so any order shares diffusion."""
    columns = []
    for index, width in enumerate(widths):
        columns.append((Finger(f"M{index}", 0, "n", f"g{index}", net, net, width, 0.13), None))
    return columns


def strip_widths(path):
    return [n.finger.width for n, p, breaks in path]


def notch_in(widths, breaks):
    return any(widths[i - 1] > widths[i] < widths[i + 1] and not ({"n"} & breaks[i] or {"n"} & breaks[i + 1])
               for i in range(1, len(widths) - 1))


def test_a_narrow_finger_goes_to_the_end_of_its_strip():
    # A 0.30 um keeper among 0.37 um fingers: one strip, with the keeper at an end
    cost, path = best_order(strip_of([0.37, 0.30, 0.37]), frozenset())
    widths = strip_widths(path)
    assert cost[0] == 1
    assert widths[0] == 0.30 or widths[-1] == 0.30
    assert not notch_in(widths, [b for _, _, b in path])


def test_equal_widths_share_one_strip():
    cost, path = best_order(strip_of([0.37, 0.37, 0.37]), frozenset())
    assert cost[0] == 1 and not any(b for _, _, b in path)


def test_a_step_of_one_grid_is_a_step():
    # 5 nm narrower between wider fingers is still a notch; the order moves it to an end
    for widths in ([0.5, 0.495, 0.5], [0.495, 0.5, 0.5]):
        cost, path = best_order(strip_of(widths), frozenset())
        found = strip_widths(path)
        assert cost[0] == 1 and not notch_in(found, [b for _, _, b in path])


def test_a_strip_breaks_only_where_a_finger_would_be_a_notch():
    from colser.layout.order import extend

    def finger(width):
        return Placed(Finger("M", 0, "n", "g", "x", "x", width, 0.13), "x", "x")

    # After a wider finger, a narrower one continues the strip and is falling
    after_narrow, strips, broke = extend(("x", 0.5, False), finger(0.3))
    assert after_narrow == ("x", 0.3, True) and strips == 0 and not broke
    # A wider finger next would leave the narrow one a notch: a new strip, counted
    assert extend(after_narrow, finger(0.5)) == (("x", 0.5, False), 1, True)
    assert extend(after_narrow, finger(0.305)) == (("x", 0.305, False), 1, True)
    # An equal one continues
    assert extend(after_narrow, finger(0.3)) == (("x", 0.3, False), 0, False)
    # A different net always starts a strip
    assert extend(("y", 0.5, False), finger(0.5))[1:] == (1, False)


def test_a_supply_shared_across_groups_is_broken_at_a_notch():
    from colser.layout.order import mend_notches

    def col(width, stage):
        finger = Finger(f"M{stage}{width}", 0, "n", "g", "VSS", "VSS", width, 0.13)
        return Column(Placed(finger, "VSS", "VSS"), None, stage, 0)

    columns = [col(0.5, 0), col(0.3, 1), col(0.5, 2)]
    slots = [Slot(n_left=None, n_right="VSS"), Slot(n_left="VSS", n_shared=True), Slot(n_left="VSS", n_shared=True),
             Slot(n_left="VSS")]
    mend_notches(columns, slots)
    assert not slots[1].n_shared and slots[1].n_right == "VSS" and slots[2].n_shared


# Pass-gate pairs (failure class 4)

def pass_pair_group():
    """Two pass gates on Y, each an N and a P with opposite selects."""
    return [Finger("MN0", 0, "n", "SB", "Y", "A0", 0.5, 0.13), Finger("MP0", 0, "p", "S", "Y", "A0", 0.9, 0.13),
            Finger("MN1", 0, "n", "S", "Y", "A1", 0.5, 0.13), Finger("MP1", 0, "p", "SB", "Y", "A1", 0.9, 0.13)]


def test_pass_gates_pair_by_gate_or_by_diffusion():
    from colser.layout.order import has_pass_pairs, make_columns

    group = pass_pair_group()
    by_gate = {(n.device, p.device) for n, p in make_columns(group)}
    by_diffusion = {(n.device, p.device) for n, p in make_columns(group, "diffusion")}
    assert by_gate == {("MN0", "MP1"), ("MN1", "MP0")}
    assert by_diffusion == {("MN0", "MP0"), ("MN1", "MP1")}
    assert has_pass_pairs(group)
    # Either input order gives the same pairs
    assert {(n.device, p.device) for n, p in make_columns(group[::-1], "diffusion")} == by_diffusion
    assert {(n.device, p.device) for n, p in make_columns(group[::-1])} == by_gate


def test_an_inverter_has_no_pass_pairs():
    from colser.layout.order import has_pass_pairs

    assert not has_pass_pairs([Finger("MN", 0, "n", "A", "Y", "VSS", 0.5, 0.13),
                               Finger("MP", 0, "p", "A", "Y", "VDD", 0.9, 0.13)])


def tgmux():
    from colser.layout.cellinput import read_input
    from colser.netlist import read_cdl
    from colser.layout.template import Rows
    from conftest import ROOT

    cells = ROOT / "tests" / "cases" / "cells"
    circuit = read_cdl(cells / "tgmux2_case.cdl", "tgmux2_case")
    options = read_input(cells / "tgmux2_case.toml", "tgmux2_case", circuit)
    rows = Rows()
    return circuit, options, rows, fold(circuit.devices, rows)


def tgmux_split_by_gate():
    circuit, options, rows, _ = tgmux()
    # The pass gates folded for split gates and paired by gate net. A0 and A1 each join an N strap
    # to a P strap at position 2 and again at position 6, where their straps share a column: the
    # one that reaches the band from below must stay under the other, so each of the two wires
    # needs the low trunk at one end and the high one at the other.
    fingers = fold(circuit.devices, rows, frozenset({"MN0", "MP0", "MN1", "MP1"}))
    ports = [port for port in circuit.ports if port not in ("VDD", "VSS")]
    return order(fingers, circuit, options["pairs"]), rows, ports


@pytest.mark.xfail(strict=True, reason="listed miss: the count matches wires to tracks cut by cut and passes "
                                       "this order, whose straps of A0 and A1 at positions 2 and 6 the router "
                                       "cannot set apart")
def test_the_count_sees_straps_that_block_the_gate_rows():
    sequence, rows, ports = tgmux_split_by_gate()
    with pytest.raises(OrderError):
        count_cuts(sequence, rows, ports)


def test_the_router_refuses_the_straps_that_share_a_column():
    from colser.layout.route import Router

    sequence, rows, ports = tgmux_split_by_gate()
    with pytest.raises(RouteError, match=r"no route after \d+ rounds: .* Metal1 at position 6 mid \(A0, A1\)"):
        Router(sequence, rows, ports).route()


def split_columns_apart():
    """Two split columns with a full column between them: a is the N gate of one and the P gate of the other."""
    def col(n_gate, p_gate, n_nets, p_nets):
        n = Finger("MN" + n_gate, 0, "n", n_gate, *n_nets, 0.5, 0.13)
        p = Finger("MP" + p_gate, 0, "p", p_gate, *p_nets, 0.9, 0.13)
        return Column(Placed(n, n.source, n.drain), Placed(p, p.source, p.drain))

    columns = [col("a", "b", ("y", "u"), ("y", "u")), col("c", "c", ("w", "VSS"), ("w", "VDD")),
               col("b", "a", ("y", "v"), ("y", "v"))]
    slots = [Slot(n_left=None, n_right=None, p_left=None, p_right=None, n_contacted=False, p_contacted=False)
             for _ in range(4)]
    return Sequence(columns, slots)


@pytest.mark.xfail(strict=True, reason="listed miss: each split pad of a column reaches the 1.68 um track, kept "
                                       "from the other's contact only, so the count gives a and b that track at "
                                       "both ends; the two pads of a column then meet, and the router refuses")
def test_the_count_refuses_a_gate_net_on_split_gates_of_both_rows():
    from colser.layout.order import cross_pairs
    from colser.layout.template import Rows

    sequence = split_columns_apart()
    # Not neighbours, so no jog joins them
    assert cross_pairs(sequence.columns) == []
    with pytest.raises(OrderError):
        count_cuts(sequence, Rows())


def test_the_router_refuses_split_gates_of_both_rows():
    from colser.layout.route import Router

    with pytest.raises(RouteError, match=r"no route after \d+ rounds: .* Metal1 at position 1 mid \(a, b\)"):
        Router(split_columns_apart(), ROWS, []).route()


def test_the_count_refuses_a_wire_that_no_track_serves(monkeypatch):
    import colser.layout.order

    # Held to its own row and above, a split P pad shares no track with the N pad of the other column
    reach = colser.layout.order.reachable

    def held(pin, rows):
        found = reach(pin, rows)
        if pin.kind == "gate" and pin.row == "p":
            return frozenset(track for track in found if track.y >= rows.gate_high)
        return found

    monkeypatch.setattr(colser.layout.order, "reachable", held)
    with pytest.raises(OrderError, match="net a: no one track reaches both its gate n at position 1 and its "
                                         "gate p at position 5"):
        count_cuts(split_columns_apart(), ROWS)


def test_neighbouring_crossed_columns_share_a_gate_through_a_jog():
    from colser.layout.order import cross_pairs
    from colser.layout.template import Rows

    sequence = split_columns_apart()
    sequence.columns = [sequence.columns[0], sequence.columns[2]]
    sequence.slots = sequence.slots[:3]
    sequence.jogs = cross_pairs(sequence.columns)
    assert sequence.jogs == [(0, 1)]
    assert [c.jog for c in sequence.columns] == ["n_up", "p_down"]
    # Only b takes a wire, from the P pad of one column to the N pad of the other
    assert count_cuts(sequence, Rows()) == [0, 1, 1, 0]


def test_the_column_that_keeps_both_pads_agrees_with_earlier_split_columns():
    from colser.layout.order import cross_pairs

    sequence = split_columns_apart()
    first, _, second = sequence.columns
    # b is already held on the low row by a split column before the pair, so the right-hand column
    # (b on its N gate) keeps both pads, in either input order of the pair
    lone = Column(Placed(Finger("MNb2", 0, "n", "b", "k", "VSS", 0.5, 0.13), "k", "VSS"),
                  Placed(Finger("MPd", 0, "p", "d", "k", "VDD", 0.9, 0.13), "k", "VDD"))
    assert cross_pairs([lone, first, second]) == [(2, 1)]
    lone.jog = first.jog = second.jog = ""
    assert cross_pairs([lone, second, first]) == [(1, 2)]


def hzlat():
    from colser.layout.cellinput import read_input
    from colser.layout.order import OrderSearch
    from colser.layout.place import Apart

    circuit = read_cdl(ROOT / "cells" / "hzlat_1.cdl", "hzlat_1")
    options = read_input(ROOT / "cells" / "hzlat_1.toml", "hzlat_1", circuit)
    return circuit, options, OrderSearch(circuit, options["pairs"], Rows(10), Apart())


def test_search_counts_its_limit_and_starts_with_the_default():
    circuit, options, search = hzlat()
    assert search.space() > 40
    search.run(40, 7)
    assert len(search.scores) == 40
    first = next(iter(search.scores))
    assert first == search.default()
    default = order(fold(circuit.devices, Rows(10)), circuit, options["pairs"])
    assert [c.label() for c in search.build(first).columns] == [c.label() for c in default.columns]


def test_search_is_fixed_by_its_seed():
    runs = []
    for seed in (7, 7, 8):
        circuit, options, search = hzlat()
        search.run(30, seed)
        runs.append(list(search.scores))
    assert runs[0] == runs[1]
    assert runs[0] != runs[2]


def test_a_small_space_is_counted_whole():
    from colser.layout.order import OrderSearch
    from colser.layout.place import Apart

    circuit, fingers = hzinv()
    search = OrderSearch(circuit, [("Y1", "Y2")], Rows(), Apart())
    assert search.space() == 8
    search.run(100, 7)
    assert len(search.scores) == 8 and next(iter(search.scores)) == search.default()


def test_overflow_adds_the_wires_beyond_each_cut():
    assert overflow(nested(9), ROWS) == 0
    # One wire too many over the two cuts either side of the middle slot
    excess = [extra for _, extra, _ in cut_counts(nested(10), ROWS)]
    assert [cut for cut, extra in enumerate(excess) if extra] == [19, 20]
    assert overflow(nested(10), ROWS) == sum(excess) == 2
    with pytest.raises(OrderError, match="cut 19"):
        count_cuts(nested(10), ROWS)


def spaced(first, first_kinds, second, second_kinds, distance=2.0):
    from colser.layout.place import Apart
    from colser.spec import SpacedRow

    return Apart([SpacedRow("hzinv_1", first, frozenset(first_kinds), second, frozenset(second_kinds), "any")],
                 distance)


def test_spaced_nodes_across_one_gate_conflict():
    circuit, fingers = hzinv()
    sequence = order(fingers, circuit, [("Y1", "Y2")])
    message = conflicts(sequence, spaced("nn1", "n", "Y1", "n"), Rows())
    assert message.startswith("Y1 (N) and nn1 (N) stand 0.130 um apart beside gate MN11.0/MP11.0")
    assert conflicts(sequence, spaced("nn1", "p", "Y1", "n"), Rows()) == ""
    assert conflicts(sequence, spaced("Y1", "n", "Y2", "n"), Rows()) == ""


def test_spaced_rows_of_one_slot_conflict_just_past_their_gap():
    # nn1 (N) and np1 (P) share a slot, one above the other
    circuit, fingers = hzinv()
    sequence = order(fingers, circuit, [("Y1", "Y2")])
    rows = Rows()
    gap = round((rows.p_top - 0.9) - (rows.n_bottom + 0.55), 4)
    assert conflicts(sequence, spaced("nn1", "n", "np1", "p", gap), rows) == ""
    assert "nn1 (N) and np1 (P) stand 0.000 um apart" in conflicts(sequence, spaced("nn1", "n", "np1", "p", gap + 0.005), rows)


def test_estimate_grows_by_what_a_spaced_pair_asks():
    # Y1 and Y2 meet across a P strip break, 2 x 0.405 um of end contacts and Act.b apart
    circuit, fingers = hzinv()
    sequence = order(fingers, circuit, [("Y1", "Y2")])
    plain = estimate(sequence, spaced("a", "n", "b", "n"), Rows())
    assert plain == 2.66
    assert round(estimate(sequence, spaced("Y1", "p", "Y2", "p"), Rows()) - plain, 4) == round(2.0 - rule("Act.b"), 4)
    # Y1 and Y2 (N) stand at the two ends, four gates and three pitches (1.64 um) apart between centres
    assert round(estimate(sequence, spaced("Y1", "n", "Y2", "n"), Rows()) - plain, 4) == round(2.0 - 1.64 - 0.13, 4)


def test_a_stage_too_large_to_order_is_refused():
    # 16 columns of their own kinds are 2^16 ways to be left over, at the bound; 17 are past it
    best_order(strip_of([0.5] * 16), frozenset())
    with pytest.raises(OrderError, match="17 gate columns in 17 kinds is too large"):
        best_order(strip_of([0.5] * 17), frozenset())


def test_many_fingers_of_one_device_order_as_one_kind():
    # A 16x inverter folded for split gates, 22 N and P fingers, the width of a clock-buffer output stage
    devices = [Transistor("MN", "n", "Y", "A", "VSS", "VSS", 11.84, 0.13),
               Transistor("MP", "p", "Y", "A", "VDD", "VDD", 17.92, 0.13)]
    circuit_fingers = fold(devices, Rows(), frozenset({"MN", "MP"}))
    from colser.layout.order import make_columns

    columns = make_columns(circuit_fingers)
    assert len(columns) == 22
    cost, path = best_order(columns, frozenset())
    assert cost[0] == 2 and len({id(n.finger) for n, p, b in path}) == 22


def test_fingers_wider_than_the_split_rows_never_split_a_column():
    from colser.layout.order import make_columns

    def pass_pair(n_width, p_width):
        return [Finger("MN", 0, "n", "s", "y", "a", n_width, 0.13),
                Finger("MP", 0, "p", "sb", "y", "a", p_width, 0.13)]

    # At the split rows' widths one column, 5 nm past them in either row two lone fingers
    limits = (0.56, 0.98)
    assert len(make_columns(pass_pair(0.56, 0.98), "diffusion", limits)) == 1
    assert len(make_columns(pass_pair(0.565, 0.98), "diffusion", limits)) == 2
    assert len(make_columns(pass_pair(0.56, 0.985), "diffusion", limits)) == 2
