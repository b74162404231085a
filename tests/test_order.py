"""Order and cut count."""

import pytest

from colser.fold import Finger, fold
from colser.netlist import Transistor
from colser.template import Rows
from colser.netlist import read_cdl
from colser.order import (Column, OrderError, Placed, Sequence, Slot, best_order, channel_groups, conflicts,
                          count_cuts, estimate, order, overflow)
from colser.rules import rule
from colser.template import Rows
from conftest import ROOT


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


def test_count_at_the_track_count_passes():
    counts = count_cuts(nested(6), 6)
    assert max(counts) == 6


def test_count_one_net_over_names_the_cut():
    with pytest.raises(OrderError) as caught:
        count_cuts(nested(7), 6)
    message = str(caught.value)
    assert "cut 13" in message and "7 nets cross" in message and "6 tracks" in message
    assert "gate M6.0" in message


def test_band_count_at_its_tracks_passes():
    counts = count_cuts(nested(5), 8, band=5)
    assert max(counts) == 5


def test_band_count_one_net_over_names_the_cut():
    with pytest.raises(OrderError) as caught:
        count_cuts(nested(6), 8, band=5)
    message = str(caught.value)
    assert "cut 11" in message and "6 nets need the gate band" in message and "holds 5 tracks" in message


def test_nets_that_change_rows_need_the_band():
    from colser.order import needs_band

    assert needs_band({"gate"}) and needs_band({"n", "p"}) and needs_band({"np", "gate"})
    assert not needs_band({"n"}) and not needs_band({"np"}) and not needs_band({"np", "p"})


def test_clock_and_output_inverters_sit_beside_their_stages():
    from pathlib import Path

    from colser.cellinput import read_input
    from colser.fold import fold
    from colser.netlist import read_cdl
    from colser.template import Rows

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
    from colser.order import extend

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
    from colser.order import mend_notches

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
    from colser.order import has_pass_pairs, make_columns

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
    from colser.order import has_pass_pairs

    assert not has_pass_pairs([Finger("MN", 0, "n", "A", "Y", "VSS", 0.5, 0.13),
                               Finger("MP", 0, "p", "A", "Y", "VDD", 0.9, 0.13)])


def test_most_runs_takes_a_net_for_each_row():
    from colser.order import most_runs

    assert most_runs({}) == 0
    assert most_runs({"a": {"low", "high"}, "b": {"low"}}) == 2
    assert most_runs({"a": {"low"}, "b": {"low", "high"}}) == 2
    assert most_runs({"a": {"low"}, "b": {"low"}}) == 1
    assert most_runs({"a": set(), "b": {"high"}, "c": {"high"}}) == 1


def tgmux():
    from colser.cellinput import read_input
    from colser.netlist import read_cdl
    from colser.template import Rows
    from conftest import ROOT

    cells = ROOT / "tests" / "cases" / "cells"
    circuit = read_cdl(cells / "tgmux2_case.cdl", "tgmux2_case")
    options = read_input(cells / "tgmux2_case.toml", "tgmux2_case", circuit)
    rows = Rows()
    return circuit, options, rows, fold(circuit.devices, rows)


def test_the_count_sees_straps_that_block_the_gate_rows():
    circuit, options, rows, _ = tgmux()
    # The pass gates folded for split gates and paired by gate net: the older count passes this
    # order, which the router cannot route
    fingers = fold(circuit.devices, rows, frozenset({"MN0", "MP0", "MN1", "MP1"}))
    sequence = order(fingers, circuit, options["pairs"])
    count_cuts(sequence, 8, 5)
    with pytest.raises(OrderError, match=r"let 0 of them run in Metal1, and the other 4 need Metal2 "
                                         r"where the band holds 3"):
        count_cuts(sequence, 8, 5, rows)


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


def test_the_count_refuses_a_gate_net_on_split_gates_of_both_rows():
    from colser.order import cross_pairs
    from colser.template import Rows

    sequence = split_columns_apart()
    # Not neighbours, so no jog joins them
    assert cross_pairs(sequence.columns) == []
    with pytest.raises(OrderError, match="net a: no one track reaches all its pins"):
        count_cuts(sequence, 8, 6, Rows())


def test_neighbouring_crossed_columns_share_a_gate_through_a_jog():
    from colser.order import cross_pairs
    from colser.template import Rows

    sequence = split_columns_apart()
    sequence.columns = [sequence.columns[0], sequence.columns[2]]
    sequence.slots = sequence.slots[:3]
    sequence.jogs = cross_pairs(sequence.columns)
    assert sequence.jogs == [(0, 1)]
    assert [c.jog for c in sequence.columns] == ["n_up", "p_down"]
    count_cuts(sequence, 8, 6, Rows())


def test_the_column_that_keeps_both_pads_agrees_with_earlier_split_columns():
    from colser.order import cross_pairs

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
    from colser.cellinput import read_input
    from colser.order import OrderSearch
    from colser.place import Apart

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
    from colser.order import OrderSearch
    from colser.place import Apart

    circuit, fingers = hzinv()
    search = OrderSearch(circuit, [("Y1", "Y2")], Rows(), Apart())
    assert search.space() == 8
    search.run(100, 7)
    assert len(search.scores) == 8 and next(iter(search.scores)) == search.default()


def test_overflow_adds_the_nets_beyond_each_cut():
    assert overflow(nested(6), 6, None, None) == 0
    # Seven nets cross the two cuts beside the middle diffusion
    assert overflow(nested(7), 6, None, None) == 2
    counts = count_cuts(nested(7), 100)
    assert overflow(nested(7), 4, None, None) == sum(max(0, count - 4) for count in counts) > 2
    with pytest.raises(OrderError, match="cut 13"):
        count_cuts(nested(7), 6)


def spaced(first, first_kinds, second, second_kinds, distance=2.0):
    from colser.place import Apart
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
    from colser.order import make_columns

    columns = make_columns(circuit_fingers)
    assert len(columns) == 22
    cost, path = best_order(columns, frozenset())
    assert cost[0] == 2 and len({id(n.finger) for n, p, b in path}) == 22


def test_fingers_wider_than_the_split_rows_never_split_a_column():
    from colser.order import make_columns

    def pass_pair(n_width, p_width):
        return [Finger("MN", 0, "n", "s", "y", "a", n_width, 0.13),
                Finger("MP", 0, "p", "sb", "y", "a", p_width, 0.13)]

    # At the split rows' widths one column, 5 nm past them in either row two lone fingers
    limits = (0.56, 0.98)
    assert len(make_columns(pass_pair(0.56, 0.98), "diffusion", limits)) == 1
    assert len(make_columns(pass_pair(0.565, 0.98), "diffusion", limits)) == 2
    assert len(make_columns(pass_pair(0.56, 0.985), "diffusion", limits)) == 2
